* dufclassedrive input squarer
.subckt squarer in out en vdrv vss

* Coupling and self-bias
* 24.5 um square: 1.22 pF at tt
xc bias in sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
* l=85: 85.5 kohm at tt. After en or RF returning, the pulses widen over about 15 periods and
* the bias settles on its driven level in about 450 ns. With 37 kohm the pulses widened over 5
* periods and the first drain peaks at ff_hot rose 0.4 V above the settled ones.
xrf stage1 bias vss sky130_fd_pr__res_high_po w=0.35 l=85
* The leak holds bias below the slicing level at rest, so the idle chain rests with out high.
* The offset is the leak's share of the bias over the first stage's loop gain, so it is least
* on hot dies, where the rest margin is least.
* l=700: 8.2 times Rf. With 10.6 times Rf the pulse in progress at ss_hot still ran 95 to 214
* ps long once the bias had settled, and with 31 times Rf up to 1 ns.
xleak bias vss vss sky130_fd_pr__res_high_po w=0.35 l=700

* First stage
* Three inverter units loaded by a fourth one tied as a diode, all the same unit. The stage has
* a gain of about 2.5 and its fixed point at the unit's own trip, so the bias settles on the trip
* whatever the trip's distance from vdrv/2. A plain inverter settles at the mean of a rail-to-rail
* output instead, which turns its trip offset into duty drift.
* unit 1/2.5 um at l=0.5: n and p about equally strong, which keeps the stage linear. At l=1 the
* stage was too slow to follow a small offset when RF stopped, which stretched the last pulse.
xmp1a stage1 bias vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn1a stage1 bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1b stage1 bias vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn1b stage1 bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1c stage1 bias vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn1c stage1 bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1l stage1 stage1 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn1l stage1 stage1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gain stages
* Two more balanced stages of a small, fast unit amplify what is left on stage1 when RF stops,
* so the chain resolves the rest state within about 0.1 ns of a normal edge. Slicing stage1
* directly took up to 2 ns, since a slicer loads stage1 with its Miller capacitance.
* unit 0.42/1 um at l=0.5, the same unit for the slicer so that it slices at their fixed point
xmp2a stage2 stage1 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2a stage2 stage1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2b stage2 stage1 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2b stage2 stage1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2c stage2 stage1 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2c stage2 stage1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2l stage2 stage2 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2l stage2 stage2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3a stage3 stage2 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3a stage3 stage2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3b stage3 stage2 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3b stage3 stage2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3c stage3 stage2 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3c stage3 stage2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3l stage3 stage3 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3l stage3 stage3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Slicer
xmps slice stage3 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns slice stage3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output buffers
* The middle buffer is as small as the first, so that its slow edges cancel the first one's
* change of rise against fall with supply and temperature (0.25 points less drift at 3.0 V and
* -40 C in a squarer run).
xmpb1 buffer1 slice vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmnb1 buffer1 slice vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb2 buffer2 buffer1 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmnb2 buffer2 buffer1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 3.5/10 um into the trim's input
xmpb3 out buffer2 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb3 out buffer2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* Enable
xmpe en_n en vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmne en_n en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds bias near vss against Rf while en is low, so stage1 is high and out rests high
xmnpd bias en_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cw_stage1 stage1 vss 1f
cw_stage2 stage2 vss 1f
cw_stage3 stage3 vss 1f
cw_slice slice vss 1f
cw_buffer1 buffer1 vss 1f
cw_buffer2 buffer2 vss 1f
.ends squarer
