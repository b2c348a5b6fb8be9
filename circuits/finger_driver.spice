* Finger pre-driver, one of four identical instances
.subckt finger_driver in out vdrv vss

* 24/72 um: drives one 40/120 um last stage
xmn out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmp out in vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=72 l=0.5 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06
.ends finger_driver
