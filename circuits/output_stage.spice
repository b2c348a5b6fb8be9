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

* fixed shunt capacitance
* 202 fF: ctrim code 4 gives the least turn-on voltage at 50% duty, tt
xcfix drain vss sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9

* ctrim bank
* An off slice floats and follows the drain (about -0.45 V to 5.2 V at tt),
* so the trim switch's drain and the MIM top plate face the slice node. The
* bottom plate sits on the drain, where its substrate capacitance is harmless.
* 43, 86 and 173 fF slices on 24, 48 and 96 um switches (94, 47 and 23 ohm at tt)
xcs0 slice0 drain sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xms0 slice0 ctrim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcs1 slice1 drain sky130_fd_pr__cap_mim_m3_1 w=4.5 l=9.15
xms1 slice1 ctrim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xcs2 slice2 drain sky130_fd_pr__cap_mim_m3_1 w=9.15 l=9.15
xms2 slice2 ctrim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=96 l=0.5 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22

* wire estimates
cw_gate0 gate0 vss 5f
cw_gate1 gate1 vss 5f
cw_gate2 gate2 vss 5f
cw_gate3 gate3 vss 5f
cw_drain drain vss 20f

.ends output_stage
