* Duty-cycle trim: current-steered starved ramp with an en-gated restoring NAND
.subckt duty_trim in out trim0 trim1 trim2 en vdrv vss

* Reference
* The current is Vgs(xm1)/R, so the ramp delay scales with R x vdrv, which keeps the
* span within about 12% over the four corners.
* l=265: 4.6 uA at tt, which sets the 7.9 uA unit below and a 13.5-point span at tt
xr vref vss vss sky130_fd_pr__res_high_po w=0.35 l=265
* 1/5 um at 1.5 uA sits near its zero-temperature-coefficient density
xm1 vloop vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide, so xm2 stays saturated with vpc near 1.67 V at 3.0 V and -40 C
xm2 vpc vloop vref vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* xm4 is one of four equal units, so xm1 runs at a third of the resistor current
xm3a vpc vpc vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3b vpc vpc vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3c vpc vpc vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 vloop vpc vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dominant pole of the loop, small enough to settle start-up within 200 ns
xmcomp vss vloop vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Start-up
* While vref is low, xms3 passes current from the PMOS diode into the resistor and
* lets go once xms2 pulls start low. Returning it into vref rather than vss avoids
* a second stable state with vpc near ground.
xms1 start vss vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms2 start vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3 vpc start vref vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Unit bias
* Every ratioed device from here on repeats one single-finger unit. The kit picks
* the model bin from the total width, so an nf-finger device does not carry nf times
* the current of one finger (off by up to 2x at l=0.5, differently at each corner).
* five reference units: 7.9 uA into the NMOS leg diode at tt
xm5a vbn vpc vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5b vbn vpc vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5c vbn vpc vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5d vbn vpc vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5e vbn vpc vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm7 vbp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm8 vbp vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Trim inverters
xmti0 trimb0 trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp0 trimb0 trim0 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmti1 trimb1 trim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp1 trimb1 trim1 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmti2 trimb2 trim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp2 trimb2 trim2 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Pull-up pool
* 15 always-on units a side. A set bit moves its weight from the pull-down pool to
* this one, so code k gives 15+k units up and 22-k down. The units are short and
* narrow (high overdrive) to keep the pool capacitance low.
xmup00 pool_up vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmup01 pool_up vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmup02 pool_up vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmup03 pool_up vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmup04 pool_up vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmup05 pool_up vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmup06 pool_up vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmup07 pool_up vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmup08 pool_up vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmup09 pool_up vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmup10 pool_up vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmup11 pool_up vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmup12 pool_up vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmup13 pool_up vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmup14 pool_up vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit switches scale with the weight, so each bit adds capacitance in step with current
* bit 0
xmub0a bit_up0 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmus0 pool_up trimb0 bit_up0 vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmuk0 bit_up0 trimb0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 1
xmub1a bit_up1 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmub1b bit_up1 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmus1 pool_up trimb1 bit_up1 vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmuk1 bit_up1 trimb1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 2
xmub2a bit_up2 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmub2b bit_up2 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmub2c bit_up2 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmub2d bit_up2 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmus2 pool_up trimb2 bit_up2 vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuk2 bit_up2 trimb2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Pull-down pool
xmdn00 pool_dn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdn01 pool_dn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdn02 pool_dn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdn03 pool_dn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdn04 pool_dn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdn05 pool_dn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdn06 pool_dn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdn07 pool_dn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdn08 pool_dn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdn09 pool_dn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdn10 pool_dn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdn11 pool_dn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdn12 pool_dn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdn13 pool_dn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdn14 pool_dn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 0
xmdb0a bit_dn0 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmds0 pool_dn trimb0 bit_dn0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdk0 bit_dn0 trimb0 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 1
xmdb1a bit_dn1 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdb1b bit_dn1 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmds1 pool_dn trimb1 bit_dn1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdk1 bit_dn1 trimb1 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 2
xmdb2a bit_dn2 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdb2b bit_dn2 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdb2c bit_dn2 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdb2d bit_dn2 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmds2 pool_dn trimb2 bit_dn2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdk2 bit_dn2 trimb2 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Steering
* Each pool is steered between the ramp and a dump by a differential pair, so its
* voltage never collapses to a rail. With a plain series switch the idle pool charges
* to the rail and dumps that charge onto the ramp at turn-on, which swamps the starved
* part of the delay. The cost is that the idle pool current flows all the time.
xmin in_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip in_b in vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 4 and 2 um: up to 22 units (170 uA at tt) with a small drop
xmsu ramp in pool_up vdrv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdu vss in_b pool_up vdrv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsd ramp in pool_dn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdd vdrv in_b pool_dn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire estimate
cw_ramp ramp vss 2f

* Restoring NAND
* 7/4 um on the ramp input sets the threshold that centres code 3.5 at 50% at the gates
xmgp1 out ramp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmgp2 out en vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgn1 out ramp nand_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgn2 nand_mid en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends duty_trim
