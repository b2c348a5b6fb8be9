* Three-stage inverting taper into the split node
.subckt driver_taper in out vdrv vss

* Stage 1
* 6/18 um: a light load on the trim NAND
xmn1 a in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp1 a in vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=18 l=0.5 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16

* Stage 2
* taper of 3.3; nf=2 because w=20 with nf=4 lands in a model bin that stops ngspice
xmn2 b a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmp2 b a vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48

* Stage 3
* 60/180 um: split-node edges of 136/141 ps at tt into four finger drivers and 12 fF of wire
xmn3 out b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xmp3 out b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=180 l=0.5 nf=30 ad=26.1 as=27.84 pd=188.7 ps=201.28

* Wire estimates
cw_a a vss 2f
cw_b b vss 3f
.ends driver_taper
