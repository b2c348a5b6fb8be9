* Quiet rail for the squarer and the trim reference
.subckt quiet_rail vdrv quiet vss

* about 480 ohm at tt: 70 mV drop at the squarer's 0.15 mA
xr vdrv quiet vss sky130_fd_pr__res_high_po w=2.85 l=3
* 20 pF: corner near 17 MHz, so carrier ripple on vdrv is cut about 26 times
xc quiet vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.ends quiet_rail
