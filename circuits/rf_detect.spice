* RF presence detector, run = en and RF present
.subckt rf_detect rf_in en run vdrv vss

* Pull-up reference
* I = V(nb)/R, about 6 uA at tt. xmr3 runs near the density of xmsa, so its source sits near nb and
* the current follows the NMOS threshold, as the timer's trip point does. With (vdrv - Vgs)/R the
* timer spread 1.9 times over the corners and took 27 uA at ff_hot.
xmpd vp vp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr3 vp nb2 ref_source vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra ref_source vss vss sky130_fd_pr__res_high_po w=0.35 l=150

* Sense reference
* l=675: 2.5 uA at tt through xmsa into four diode units, the unit of both detectors
xrb vdrv nb2 vss sky130_fd_pr__res_high_po w=0.35 l=675
xmsa nb2 nb2 nb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmba nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbb nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbc nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbd nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Positive half-cycle
* 10 um square: 0.2 pF, about 0.86 of the carrier reaches the detector's gate
xcs sense rf_in sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* l=150: sense settles within about 40 ns of power-up
xrg nb sense vss sky130_fd_pr__res_high_po w=0.35 l=150
xmdp det sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Negative half-cycle
* The source follows the carrier and the gate sits on nb, so the negative swing raises this
* detector's Vgs as the positive swing raises the other's. A gate on an inverted copy would need an
* amplifier of its own.
xcn sense_n rf_in sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* l=10: about 9 kohm, so the rectified current lifts sense_n by only tens of mV; the corner with
* 0.2 pF is at 90 MHz
xrn sense_n vss vss sky130_fd_pr__res_high_po w=0.35 l=10
xmdn det nb sense_n vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Timer
* With RF present one detector or the other holds det low except near the zero crossings. In a gap
* det charges, and run falls 0.63 to 0.86 of a period after the last peak over the corners at -2 to
* +2 dBm, before RF comes back after a gap of one period.
* 3/1 um: three reference units, 18 uA at tt
xmpu det vp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* strong n, weak p: trips near 1.2 V, and det stays under 0.6 V with RF present
xmq present det vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmqn present det vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Release delay
* Once RF goes missing or en falls, clearing holds hold at vss until it has crossed its inverter,
* however short the trip, and lets go only then. hold then recharges from one reference unit, so run
* stays low for 9 to 15 ns and the squarer's bias reaches vss before every restart. Without the
* latch a trip that raced RF coming back cut one gate pulse and left the bias where it was.
xmmp missing present vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmmn missing present vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmep en_b en vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen en_b en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Logic gates are 1/0.5 um n and 1 to 2/0.5 um p, wider (3 um) only on the path from the timer to
* run, which must act within a fraction of a period.
* clearing_n = not (missing or en_b or keep)
xmcp1 clear_top missing vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcp2 clear_mid en_b clear_top vdrv sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcp3 clearing_n keep clear_mid vdrv sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcn1 clearing_n missing vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcn2 clearing_n en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcn3 clearing_n keep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip clearing clearing_n vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin clearing clearing_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* keep = clearing and ready = not (clearing_n or ready_n)
xmkp1 keep_mid clearing_n vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkp2 keep ready_n keep_mid vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkn1 keep clearing_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkn2 keep ready_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold
xmhc hold clearing vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhs hold_source vp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhw hold clearing hold_source vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5/2 um of gate: sets the release delay with one reference unit
xmcap vss hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmrp1 ready_n hold vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn1 ready_n hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp2 ready ready_n vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn2 ready ready_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* run = en and not clearing and ready
* clearing_n takes run down two gates after the timer trips, and only once the latch is set
xmgp1 run_n ready vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgp2 run_n en vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgp3 run_n clearing_n vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmgn1 run_n ready nand_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmgn2 nand_mid en nand_low vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmgn3 nand_low clearing_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* drives the squarer's enable and the trim's ramp hold
xmon run run_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmop run run_n vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cw_sense sense vss 1f
cw_sense_n sense_n vss 1f
cw_det det vss 1f
cw_run run vss 4f
.ends rf_detect
