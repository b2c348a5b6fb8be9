* dufclassedrive input squarer
.subckt squarer in out en vdrv vss

* coupling and self-bias
* 24.5 um square: 1.22 pF at tt, with Rf the bias settles from vss in about 130 ns
xc bias in sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
* l=85: 85.5 kohm at tt and 97 kohm at ss_hot
xrf stage1 bias vss sky130_fd_pr__res_high_po w=0.35 l=85
* The leak holds bias about 15 mV below the first stage's own fixed point, so the idle chain
* rests with out high. Its share of the bias is a resistor ratio, so it scales with the supply
* and not with the devices' headroom as a ratioed trip offset would.
* l=2600: 31 times Rf
xleak bias vss vss sky130_fd_pr__res_high_po w=0.35 l=2600

* First stage
* Three inverter units loaded by a fourth one tied as a diode, all the same unit. The stage has
* a gain of about 2.5 and a fixed point at the unit's own trip, so the bias settles on the trip
* whatever the trip's distance from vdrv/2. A plain inverter settles at the mean of a rail-to-rail
* output, which turns its trip offset into duty drift.
* unit 1/2.5 um at l=1: n and p equally strong, which keeps the stage linear; 28 uA at tt
xmp1a stage1 bias vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn1a stage1 bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1b stage1 bias vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn1b stage1 bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1c stage1 bias vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn1c stage1 bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpl stage1 stage1 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmnl stage1 stage1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Slicer
* two more units, so the slicing level tracks the first stage's fixed point over the corners
xmp2a stage2 stage1 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn2a stage2 stage1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2b stage2 stage1 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn2b stage2 stage1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output taper
* small first stage to keep stage2 light, then about three per stage into the trim's input
xmp3 stage3 stage2 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmn3 stage3 stage2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp4 stage4 stage3 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2.6 l=0.5 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmn4 stage4 stage3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.9 l=0.5 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp5 out stage4 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=5.8 l=0.5 nf=1 ad=1.682 as=1.682 pd=12.18 ps=12.18
xmn5 out stage4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Enable
xmpe en_n en vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmne en_n en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds bias at vss while en is low, so stage1 is high and out rests high
xmnpd bias en_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cw_stage1 stage1 vss 1f
cw_stage2 stage2 vss 1f
cw_stage3 stage3 vss 1f
cw_stage4 stage4 vss 1f
.ends squarer
