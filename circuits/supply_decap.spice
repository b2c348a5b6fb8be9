* On-core vdrv decoupling
.subckt supply_decap vdrv vss

* 40 x 1.27 pF: holds the drive supply within about 0.1 V against the bond wire's 1 nH
xcap vdrv vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=40

.ends supply_decap
