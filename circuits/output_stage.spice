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
* 7.2 x 7.2 um, about 108 fF. The drawn drain adds about 85 fF of wiring and finger-to-finger
* capacitance, so the extracted cell carries about 0.79 pF at code 3 at tt (small-signal at the
* drain supply with the gates low), where the capacitance rule lands at tt with 1.5 codes of margin
* to either end over the corners.
xcfix drain vss sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2

* ctrim bank
* An off slice floats and follows the drain, so the trim switch's drain and the MIM top plate face
* the slice node. The bottom plate sits on the drain, where its substrate capacitance is harmless.
* Seven identical units, each a 41 fF MIM (4.38 x 4.38 um) and a 24 um switch in 4 fingers: bit 0
* switches one unit, bit 1 two and bit 2 four, so both the capacitance and the switch resistance are
* exactly 1:2:4. An off unit still adds its MIM in series with the switch's drain junction, so a
* step is 32 fF at tt, about 3.5% of the peak.
xcs0 slice0 drain sky130_fd_pr__cap_mim_m3_1 w=4.38 l=4.38
xms0 slice0 ctrim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs1a slice1a drain sky130_fd_pr__cap_mim_m3_1 w=4.38 l=4.38
xms1a slice1a ctrim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs1b slice1b drain sky130_fd_pr__cap_mim_m3_1 w=4.38 l=4.38
xms1b slice1b ctrim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs2a slice2a drain sky130_fd_pr__cap_mim_m3_1 w=4.38 l=4.38
xms2a slice2a ctrim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs2b slice2b drain sky130_fd_pr__cap_mim_m3_1 w=4.38 l=4.38
xms2b slice2b ctrim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs2c slice2c drain sky130_fd_pr__cap_mim_m3_1 w=4.38 l=4.38
xms2c slice2c ctrim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs2d slice2d drain sky130_fd_pr__cap_mim_m3_1 w=4.38 l=4.38
xms2d slice2d ctrim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

.ends output_stage
