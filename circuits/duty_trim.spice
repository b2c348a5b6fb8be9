* Duty-cycle trim: current-steered starved ramp with a balanced restoring inverter
.subckt duty_trim in out trim0 trim1 trim2 en quiet vdrv vss

* Reference
* The current is Vgs(xm1)/R. The reference, its start-up and the unit bias run from the
* quiet rail, so carrier ripple on vdrv does not reach the starving current.
* l=205: 6.7 uA at tt
xr vref vss vss sky130_fd_pr__res_high_po w=0.35 l=205
* 1/5 um at 1.5 uA sits near its zero-temperature-coefficient density
xm1 vloop vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide, so xm2 stays saturated with vpc near 1.67 V at 3.0 V and -40 C
xm2 vpc vloop vref vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* xm4 is one of four equal units, so xm1 runs at a third of the resistor current
xm3a vpc vpc quiet quiet sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3b vpc vpc quiet quiet sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3c vpc vpc quiet quiet sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 vloop vpc quiet quiet sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dominant pole of the loop, small enough to settle start-up within 200 ns
xmcomp vss vloop vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Start-up
* While vref is low, xms3 passes current from the PMOS diode into the resistor and
* lets go once xms2 pulls start low. Returning it into vref rather than vss avoids
* a second stable state with vpc near ground.
xms1 start vss quiet quiet sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms2 start vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3 vpc start vref vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Unit bias
* Every ratioed device from here on repeats one single-finger unit. The kit picks
* the model bin from the total width, so an nf-finger device does not carry nf times
* the current of one finger (off by up to 2x at l=0.5, differently at each corner).
* Most of the leg current comes from xr2, (quiet - Vgs(xm6)) / R, so it rises with the supply
* as the ramp's swing does. Both pools end each edge short of headroom, so a fixed leg current
* would let the starved delays, and with them the trimmed duty, move with vdrv.
* l=85: 20.8 uA at tt, and 2.2 uA from the one reference unit
* 2/2 um leg units, 2/1 um on the PMOS side: 0.67 and 0.77 V of overdrive at tt
xm5_00 vbn vpc quiet quiet sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2 quiet vbn vss sky130_fd_pr__res_high_po w=0.35 l=85
xm6 vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7 vbp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 vbp vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Trim inverters
xmti0 trimb0 trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp0 trimb0 trim0 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmti1 trimb1 trim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp1 trimb1 trim1 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmti2 trimb2 trim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp2 trimb2 trim2 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Pull-up pool
* Eight always-on units up and seven down. Bit units are static, so a cleared bit simply
* leaves its units off, with no dump path. Bits 0, 1 and 2 add 3, 5 and 12 units to this
* pool and take 1, 2 and 4 from the pull-down pool. At these currents the starved delay
* grows faster than 1/n as a pool shrinks, and equal weights gave 2.5-point steps at
* codes 5 and 6. These weights hold the steps at 1.1 to 1.7 points from code 1 to code 6,
* where dies land, and leave the long steps at the two ends.
xmup0 pool_up vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup1 pool_up vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup2 pool_up vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup3 pool_up vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup4 pool_up vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup5 pool_up vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup6 pool_up vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup7 pool_up vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 0
xmub0_0 bit_up0 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmub0_1 bit_up0 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmub0_2 bit_up0 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmus0 pool_up trimb0 bit_up0 vdrv sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* bit 1
xmub1_0 bit_up1 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmub1_1 bit_up1 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmub1_2 bit_up1 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmub1_3 bit_up1 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmub1_4 bit_up1 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmus1 pool_up trimb1 bit_up1 vdrv sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* bit 2
xmub2_0 bit_up2 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmub2_1 bit_up2 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmub2_2 bit_up2 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmub2_3 bit_up2 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmub2_4 bit_up2 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmub2_5 bit_up2 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmub2_6 bit_up2 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmub2_7 bit_up2 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmub2_8 bit_up2 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmub2_9 bit_up2 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmub2_10 bit_up2 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmub2_11 bit_up2 vbp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmus2 pool_up trimb2 bit_up2 vdrv sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Pull-down pool
xmdn0 pool_dn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn1 pool_dn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn2 pool_dn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn3 pool_dn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn4 pool_dn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn5 pool_dn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn6 pool_dn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 0
xmdb0_0 bit_dn0 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmds0 pool_dn trimb0 bit_dn0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 1
xmdb1_0 bit_dn1 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdb1_1 bit_dn1 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmds1 pool_dn trimb1 bit_dn1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 2
xmdb2_0 bit_dn2 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdb2_1 bit_dn2 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdb2_2 bit_dn2 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdb2_3 bit_dn2 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmds2 pool_dn trimb2 bit_dn2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input buffer
* The steering pairs switch on sharp edges, so the squarer's slow output edge meets
* one inverter threshold and not the separate NMOS and PMOS thresholds of the pairs.
* The first inverter runs from the quiet rail, as the squarer does, so that its threshold
* follows the squarer's swing.
* 3/10 um: the threshold that balances the duty's drift at 3.6 V and -40 C against 3.0 V and 85 C
xmin in_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmip in_b in quiet quiet sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbn in_buf in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbp in_buf in_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Steering
* Each pool is steered between the ramp and a dump by a differential pair, so its
* voltage never collapses to a rail. With a plain series switch the idle pool charges
* to the rail and dumps that charge onto the ramp at turn-on, which swamps the starved
* part of the delay. The cost is that the idle pool current flows all the time.
* 4 and 2 um: up to 28 units up and 14 down
xmsu ramp in_buf pool_up vdrv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdu vss in_b pool_up vdrv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsd ramp in_buf pool_dn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdd vdrv in_b pool_dn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire estimate
cw_ramp ramp vss 2f

* Reference ready
* ready rises once five reference units sink more than the resistor passes. While vdrv ramps
* with en tied to it, a pool that is not yet up lets the other one park the ramp and hold the
* gates high. The leg diode has current from xr2 as soon as the quiet rail rises, so the check
* watches the reference itself.
xm5r_0 vbr vpc quiet quiet sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5r_1 vbr vpc quiet quiet sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5r_2 vbr vpc quiet quiet sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5r_3 vbr vpc quiet quiet sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5r_4 vbr vpc quiet quiet sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6r vbr vbr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrready vdrv starved vss sky130_fd_pr__res_high_po w=0.35 l=330
xmstarved starved vbr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrdn ready starved vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrdp ready starved vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Enable
* en_b = not (en and ready). en low holds the ramp low, so out rests high and the switch gates rest low.
xmen en_b en en_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmenr en_mid ready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmep en_b en vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmepr en_b ready vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3 um: sinks the whole pull-up pool at code 7 with the ramp under 0.5 V
xmhold ramp en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Restoring inverter
* 5/2.5 um: the ratio at which the threshold keeps its place on the ramp from 3.3 V and 27 C
* to 3.0 V at both temperature ends and to 3.6 V and 85 C. 7 um moved the duty 0.46 points.
xmgp out ramp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmgn out ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends duty_trim
