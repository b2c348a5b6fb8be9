* class-E core into its load network: trims found at the test condition, then settled periods at the corner
.include ../circuits/pa_core.spice
.include load_network.spice

.param vdd=3.3 vdrain=1.5
* KLU gives the default solver's figures to the printed digits (the shunt reading 2 fF higher); its time saving was within the run-to-run scatter
.options klu

* drive supply through the bond wire
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdrv 0.2

* 0 dBm available from 50 ohm
vrf source 0 sin(0 0.632 433.92meg)
rsource source rf_in 50

ven en_source 0 {vdd}
ren en_source en 1k

xcore rf_in trim0 trim1 trim2 ctrim0 ctrim1 ctrim2 en drain vdrv 0 pa_core

vdrain vdrain 0 {vdrain}
xload load_in vdrain out 0 load_network
rload out 0 50

* shunt-capacitance reading: a 1 A small-signal current into the drain, of which vsense carries the
* load network's share; both are zero in the transients
iprobe 0 drain dc 0 ac 1
vsense drain load_in 0

.include trim_search.inc

* 350 ns: the chain settles from rest, then the last 20 periods are read
.control
save drain out source rf_in trim0 trim1 trim2 ctrim0 ctrim1 ctrim2 xcore.gate0 xcore.gate1 xcore.gate2 xcore.gate3 i(vdrain) i(vsupply) i(vsense)
.include stress_save.inc
* 10 ps largest step in the read: 20 ps moved the turn-on reading by 0.3% of vdrain at tt
tran 5p 350n 0 10p
let gate0 = v(xcore.gate0)
let gate1 = v(xcore.gate1)
let gate2 = v(xcore.gate2)
let gate3 = v(xcore.gate3)
let idrain = i(vdrain)
let idrive = i(vsupply)
wrdata pa.txt drain out source rf_in idrain idrive trim0 trim1 trim2 ctrim0 ctrim1 ctrim2 gate0 gate1 gate2 gate3
.include stress_write.inc

* Shunt capacitance at the codes held: en low holds the gates low, RF is off at the operating point and
* the drain sits at vdrain through the feed coil. The core's share of the probe's current, over the
* drain voltage, is the admittance of the output stage's drain node (with the core's wires) at the carrier.
alter ven dc = 0
ac lin 1 433.92meg 433.92meg
let drain_re = real(v(drain))
let drain_im = imag(v(drain))
let load_re = real(i(vsense))
let load_im = imag(i(vsense))
wrdata shunt.txt drain_re drain_im load_re load_im
.endc
