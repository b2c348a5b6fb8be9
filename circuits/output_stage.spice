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
* Two 10.24 x 10.24 um MIMs in series (216 fF each, 108 fF as a pair) with both top plates on
* fixed_mid, so that each half carries half the drain and the middle node has no bottom-plate
* capacitance to unbalance it. The drawn drain adds about 85 fF of wiring and finger-to-finger
* capacitance, so the extracted cell carries about 0.79 pF at code 3 at tt (small-signal at the
* drain supply with the gates low), where the capacitance rule lands at tt with 1.5 codes of margin
* to either end over the corners.
xcfixa fixed_mid drain sky130_fd_pr__cap_mim_m3_1 w=10.24 l=10.24
xcfixb fixed_mid vss sky130_fd_pr__cap_mim_m3_1 w=10.24 l=10.24

* bleeds across every half
* The kit's MIM has no DC path, so each half gets its own 92 kohm res_high_po (5 x 19 um of
* 0.35 um poly) in parallel. Equal resistors across equal halves make a compensated divider, so
* the middle node sits at half the drain at DC and at the carrier alike. 92 kohm is 54 and 20
* times the reactance of a fixed and a trim half at 433.92 MHz, and a pair costs about 15 uW.
xrfixa drain fixed_mid vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xrfixb fixed_mid vss vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36

* ctrim bank
* Seven identical units, each two 6.25 x 6.25 um MIMs in series (82 fF each, 41 fF as a pair) on
* a 24 um switch in 4 fingers: bit 0 switches one unit, bit 1 two and bit 2 four, so both the
* capacitance and the switch resistance are exactly 1:2:4. An off unit still adds its pair in
* series with the switch's drain junction, so a step is 32 fF at tt, about 3.5% of the peak.
* An off slice floats and follows the drain, so the trim switch's drain and a top plate face the
* slice node. The drain half's bottom plate sits on the drain, where its substrate capacitance
* is harmless. The unit's bleeds run from the drain to the middle node and on to the slice
* rather than to vss: with the switch on they hold the middle node at half the drain, and with
* it off they hold the slice at the drain's DC, so the off slice never swings below vss onto
* the switch's drain diode and the pair carries only the small share of the drain that the
* junction leaves it. A bleed to vss would put the whole drain swing across the off unit's
* resistor and drive the floating slice through its diode every period.
xcs0a mid0 drain sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xcs0b slice0 mid0 sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xrs0a drain mid0 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xrs0b mid0 slice0 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xms0 slice0 ctrim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs1aa mid1a drain sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xcs1ab slice1a mid1a sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xrs1aa drain mid1a vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xrs1ab mid1a slice1a vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xms1a slice1a ctrim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs1ba mid1b drain sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xcs1bb slice1b mid1b sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xrs1ba drain mid1b vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xrs1bb mid1b slice1b vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xms1b slice1b ctrim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs2aa mid2a drain sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xcs2ab slice2a mid2a sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xrs2aa drain mid2a vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xrs2ab mid2a slice2a vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xms2a slice2a ctrim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs2ba mid2b drain sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xcs2bb slice2b mid2b sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xrs2ba drain mid2b vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xrs2bb mid2b slice2b vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xms2b slice2b ctrim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs2ca mid2c drain sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xcs2cb slice2c mid2c sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xrs2ca drain mid2c vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xrs2cb mid2c slice2c vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xms2c slice2c ctrim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs2da mid2d drain sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xcs2db slice2d mid2d sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xrs2da drain mid2d vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xrs2db mid2d slice2d vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xms2d slice2d ctrim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

.ends output_stage
