* class-E core into its load network: trims found at the test condition, then settled periods at the corner
.include ../circuits/pa_core.spice
.include load_network.spice

.param vdd=3.3 vdrain=1.5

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
xload drain vdrain out 0 load_network
rload out 0 50

.include trim_search.inc

* 200 ns: the chain settles from rest, then the last 20 periods are read
.control
save drain out source rf_in trim0 trim1 trim2 ctrim0 ctrim1 ctrim2 xcore.gate0 xcore.gate1 xcore.gate2 xcore.gate3 i(vdrain) i(vsupply)
tran 2p 200n 0 5p
let gate0 = v(xcore.gate0)
let gate1 = v(xcore.gate1)
let gate2 = v(xcore.gate2)
let gate3 = v(xcore.gate3)
let idrain = i(vdrain)
let idrive = i(vsupply)
wrdata pa.txt drain out source rf_in idrain idrive trim0 trim1 trim2 ctrim0 ctrim1 ctrim2 gate0 gate1 gate2 gate3
.endc
