* Output stage: last gate drivers, class-E switch and shunt capacitance trim
.subckt output_stage in0 in1 in2 in3 ctrim0 ctrim1 ctrim2 gate0 gate1 gate2 gate3 drain vdrv vss

* last stages, one per finger group
* NMOS 40 um, PMOS 120 um: gate edges 92 ps rise, 90 ps fall at tt
xmp0 gate0 in0 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xmn0 gate0 in0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmp1 gate1 in1 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xmn1 gate1 in1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmp2 gate2 in2 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xmn2 gate2 in2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmp3 gate3 in3 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xmn3 gate3 in3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* switch, four groups
* 600 um in all: Ron 3.65 ohm at tt, 4.94 ohm at ss, 3.0 V, 85 C
xsw0 drain gate0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.5 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
xsw1 drain gate1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.5 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
xsw2 drain gate2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.5 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
xsw3 drain gate3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.5 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28

* neutralization
* One cap_mim_m3_1 from each last stage's input, which moves opposite to its gate, to the drain: it
* takes back the charge that the switch's gate-drain capacitance lifts the drain by while the gate
* rises to threshold. 30 fF each (3.72 x 3.72 um), top plate on the input, bottom plate on the drain.
xcn0 in0 drain sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
xcn1 in1 drain sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
xcn2 in2 drain sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
xcn3 in3 drain sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

* fixed shunt capacitance
* Two 3.5 x 3.5 um MIMs in series (27 fF each, 13 fF as a pair), with both top plates on
* fixed_mid, so that the middle node has no bottom-plate capacitance to unbalance it. The bottom
* plates of the trim units' drain halves, the bleeds' body capacitance and the drawn drain make
* up the rest, so the extracted cell carries about 0.79 pF at code 3 at tt (small-signal at the
* drain supply with the gates low), and the capacitance rule takes codes 1 to 4 over tt, ss_hot
* and ff_hot.
xcfix_drain fixed_mid drain sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfix_vss fixed_mid vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* bleeds across every half
* The kit's MIM has no DC path, so each half gets its own 187 kohm res_high_po (a 5 x 38 um
* snake of 0.35 um poly) in parallel. Equal resistors across equal halves make a compensated
* divider, so each half carries about half of the drain at DC and at the carrier alike. 187 kohm
* is 14 times the reactance of a fixed half and 42 times that of a trim half at 433.92 MHz, and
* an on pair costs about 17 uW at tt.
xrfix_drain drain fixed_mid vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=186.36
xrfix_vss fixed_mid vss vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=186.36

* ctrim bank
* Seven identical units, each two 6.25 x 6.25 um MIMs in series (82 fF each, 41 fF as a pair) on
* a 24 um switch in 4 fingers: bit 0 switches one unit, bit 1 two and bit 2 four, so both the
* capacitance and the switch resistance are exactly 1:2:4. An off unit still adds its pair in
* series with the switch's drain junction, so a step is about 30 fF at tt.
* An off slice floats and follows the drain, so the trim switch's drain and a top plate face the
* slice node. The drain half's bottom plate sits on the drain, where its substrate capacitance
* is harmless. The unit's bleeds run from the drain to the middle node and on to the slice
* rather than to vss. With the switch on they hold the middle node at half the drain, and with
* it off they hold the slice at the drain's DC, so the off slice stays above vss and the switch's
* drain diode never conducts, and the pair and its bleeds see only the small share of the swing
* that the junction leaves them. A bleed to vss would hold an off unit's middle node at 0 V while
* it follows most of the drain swing, so that unit's resistor would cost more than an on one,
* and the floating slice would swing below vss onto the diode every period.
xcs0_drain mid0 drain sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xcs0_slice slice0 mid0 sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xrs0_drain drain mid0 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=186.36
xrs0_slice mid0 slice0 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=186.36
xms0 slice0 ctrim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs1a_drain mid1a drain sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xcs1a_slice slice1a mid1a sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xrs1a_drain drain mid1a vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=186.36
xrs1a_slice mid1a slice1a vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=186.36
xms1a slice1a ctrim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs1b_drain mid1b drain sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xcs1b_slice slice1b mid1b sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xrs1b_drain drain mid1b vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=186.36
xrs1b_slice mid1b slice1b vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=186.36
xms1b slice1b ctrim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs2a_drain mid2a drain sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xcs2a_slice slice2a mid2a sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xrs2a_drain drain mid2a vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=186.36
xrs2a_slice mid2a slice2a vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=186.36
xms2a slice2a ctrim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs2b_drain mid2b drain sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xcs2b_slice slice2b mid2b sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xrs2b_drain drain mid2b vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=186.36
xrs2b_slice mid2b slice2b vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=186.36
xms2b slice2b ctrim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs2c_drain mid2c drain sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xcs2c_slice slice2c mid2c sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xrs2c_drain drain mid2c vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=186.36
xrs2c_slice mid2c slice2c vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=186.36
xms2c slice2c ctrim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs2d_drain mid2d drain sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xcs2d_slice slice2d mid2d sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xrs2d_drain drain mid2d vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=186.36
xrs2d_slice mid2d slice2d vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=186.36
xms2d slice2d ctrim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

.ends output_stage
