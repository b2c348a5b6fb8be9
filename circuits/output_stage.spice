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
* Two 6.4 x 6.4 um MIMs in series (86 fF each, 43 fF as a pair), so that each half carries about
* half of the drain swing, with both top plates on fixed_mid. Sized on the extracted cell: the
* drain halves' bottom plates and the wider drain plates add about 70 fF to the drain, so a pair
* of 10.24 um halves (108 fF) moved the capacitance code from 3 to 1 at tt. With 6.4 um the
* extracted cell carries 0.78 pF at code 3 at tt (small-signal at the drain supply with the
* gates low), where the capacitance rule lands at tt with 1.5 codes of margin to either end
* over the corners.
xcfixa fixed_mid drain sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcfixb fixed_mid vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* bleeds
* The kit's MIM has no DC path, so every middle node goes to the drain through 184 kohm of
* res_high_po (two 5 x 19 um snakes of 0.35 um poly in series), which holds it at the drain's DC.
* That is about 40 times the reactance of a half at 433.92 MHz, and only half of the drain swing
* lies across it, so an on pair costs about 6 uW at tt. The lower half then carries the drain's
* DC and half its swing, 4.1 V at a 6.6 V peak with vdrain at 1.65 V.
xrfixa drain fixed_bleed vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xrfixb fixed_bleed fixed_mid vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36

* ctrim bank
* Seven identical units, each two 6.25 x 6.25 um MIMs in series (82 fF each, 41 fF as a pair) on
* a 24 um switch in 4 fingers: bit 0 switches one unit, bit 1 two and bit 2 four, so both the
* capacitance and the switch resistance are exactly 1:2:4. An off unit still adds its pair in
* series with the switch's drain junction, so a step is about 32 fF at tt.
* An off slice floats and follows the drain, so the trim switch's drain and a top plate face the
* slice node. The drain half's bottom plate sits on the drain, where its substrate capacitance
* is harmless. Each unit bleeds its middle node to the drain, as the fixed pair does: with the
* switch on the middle node sits at the drain's DC and each half takes half the swing, and with
* it off the pair carries only the small share of the drain that the junction leaves it, so the
* bleed sees almost no swing. A bleed to vss would put most of the drain swing across an off
* unit's resistor and pull its floating slice below vss onto the switch's drain diode.
xcs0a mid0 drain sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xcs0b slice0 mid0 sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xrs0a drain bleed0 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xrs0b bleed0 mid0 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xms0 slice0 ctrim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs1aa mid1a drain sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xcs1ab slice1a mid1a sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xrs1aa drain bleed1a vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xrs1ab bleed1a mid1a vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xms1a slice1a ctrim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs1ba mid1b drain sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xcs1bb slice1b mid1b sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xrs1ba drain bleed1b vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xrs1bb bleed1b mid1b vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xms1b slice1b ctrim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs2aa mid2a drain sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xcs2ab slice2a mid2a sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xrs2aa drain bleed2a vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xrs2ab bleed2a mid2a vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xms2a slice2a ctrim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs2ba mid2b drain sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xcs2bb slice2b mid2b sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xrs2ba drain bleed2b vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xrs2bb bleed2b mid2b vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xms2b slice2b ctrim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs2ca mid2c drain sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xcs2cb slice2c mid2c sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xrs2ca drain bleed2c vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xrs2cb bleed2c mid2c vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xms2c slice2c ctrim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs2da mid2d drain sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xcs2db slice2d mid2d sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xrs2da drain bleed2d vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xrs2db bleed2d mid2d vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=91.36
xms2d slice2d ctrim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

.ends output_stage
