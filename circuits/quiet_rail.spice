* Quiet rail for the squarer and the trim reference
.subckt quiet_rail vdrv quiet vss

* about 480 ohm at tt: 100 mV drop at the squarer's and reference's 0.2 mA
xr vdrv quiet vss sky130_fd_pr__res_high_po w=2.85 l=3
* 40 pF: corner near 8 MHz, so carrier ripple on vdrv is cut about 50 times
* 20 pF left 11 mV of ripple on quiet at ff_hot
xc quiet vss sky130_fd_pr__cap_mim_m3_1 w=141 l=141

.ends quiet_rail
