* dufclassedrive input squarer
.subckt squarer in out en vdrv vss

* coupling and self-bias
* 24.5 um square: 1.22 pF at tt, with Rf the bias settles from vss in 131 ns at ss_hot
xc bias in sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
* l=85: 85.5 kohm at tt and 97 kohm at ss_hot
xrf stage1 bias vss sky130_fd_pr__res_high_po w=0.35 l=85

* inv1
* 10.5 um against 1 um: trip 0.26 V above vdrv/2 at tt and 0.10 V at ss_cold, so the driven bias stays below it
* two fingers on one shared drain keep stage1 light, which the ss_cold margin needs
xmp1 stage1 bias vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=10.5 l=0.5 nf=2 ad=1.522 as=3.045 pd=11.08 ps=22.16
* 1 um: 119 uA through inv1 at rest at tt
xmn1 stage1 bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inv2
* 0.8 um against 0.42 um at l=1: trip 0.18 V below inv1 at tt and 0.10 V at ss_cold, so the idle chain rests with out high
xmp2 stage2 stage1 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
* long and narrow: light load on stage1 and little current at rest
xmn2 stage2 stage1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* inv3
* 2.2 um against 1.8 um: trip 0.26 V below vdrv/2, which pulls the output duty back toward 50 %
xmp3 out stage2 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=0.5 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmn3 out stage2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.8 l=0.5 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18

* enable
xmpe en_n en vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmne en_n en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds bias at vss while en is low, so stage1 is high and out rests high
xmnpd bias en_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimate
cw_stage1 stage1 vss 1f
.ends squarer
