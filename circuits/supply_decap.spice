* On-core vdrv decoupling
.subckt supply_decap vdrv vss

* 40 x 1.27 pF: vdrv stays within 3.18 to 3.41 V at tt behind the 1 nH bond wire
xcap vdrv vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=40

.ends supply_decap
