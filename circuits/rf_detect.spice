* RF presence detector, run = en and RF present
.subckt rf_detect rf_in en run vdrv vss

* Pull-up reference
* The pull-up current is (vdrv - Vgs)/R of this PMOS diode, and the threshold below trips near
* vdrv - Vgs of a matched PMOS, so the charge time of det follows R and C only.
* l=400: 4.9 uA at tt
xmpd vp vp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra vp vss vss sky130_fd_pr__res_high_po w=0.35 l=400

* Sense reference
* l=1070: 2.5 uA at tt into six diode units, the same units as the detector
xrb vdrv nb vss sky130_fd_pr__res_high_po w=0.35 l=1070
xmba nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbb nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbc nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbd nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbe nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbf nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sense
* The detector sits at the diodes' current density, so with no RF it sinks 2.5 uA against the
* 9.8 uA pull-up and det charges. The carrier's peaks rectify in the detector and hold det low
* from about 0.35 V of carrier on the pin at ff_hot and 0.25 V at ss_cold.
* 10 um square: 0.2 pF, about 0.86 of the carrier reaches the detector gates
xcs sense rf_in sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* l=150: sense settles within about 40 ns of power-up. nb carries no capacitor, since one
* charged through xrb delayed run by up to 110 ns after en at ss_cold.
xrg nb sense vss sky130_fd_pr__res_high_po w=0.35 l=150
xmda det sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdb det sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdc det sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdd det sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmde det sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdf det sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two units of the reference, 9.8 uA at tt
xmpua det vp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpub det vp vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Threshold
* det has no capacitor of its own: its drains and gates give about 6 ns at tt. A MIM of a few
* fF would add its width bias to the corner spread.
* strong p, weak n: trips near vdrv - Vgs(p), and draws little while det sits low
xmq present det vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqn present det vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* run = en and present
xmgp1 run_n present vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgp2 run_n en vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgn1 run_n present nand_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgn2 nand_mid en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the squarer's enable and the trim's ramp hold
xmon run run_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmop run run_n vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cw_sense sense vss 1f
cw_det det vss 1f
cw_run run vss 4f
.ends rf_detect
