* class-E core into its load network with both codes held, settled periods at the corner
.include ../circuits/pa_core.spice
.include load_network.spice

.param vdd=3.3 vdrain=1.5
* KLU gives the default solver's figures to the printed digits (the shunt reading 2 fF higher); its time saving was within the run-to-run scatter
.options klu
.param duty_code=4 cap_code=3

* drive supply through the bond wire
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdrv 0.2

* 0 dBm available from 50 ohm
vrf source 0 sin(0 0.632 433.92meg)
rsource source rf_in 50

ven en_source 0 {vdd}
ren en_source en 1k

* both codes held from 1 kohm
vtrim0 trim0_source 0 {vdd * (duty_code - 2 * floor(duty_code / 2))}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 {vdd * (floor(duty_code / 2) - 2 * floor(duty_code / 4))}
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 {vdd * floor(duty_code / 4)}
rtrim2 trim2_source trim2 1k
vcap0 cap0_source 0 {vdd * (cap_code - 2 * floor(cap_code / 2))}
rcap0 cap0_source ctrim0 1k
vcap1 cap1_source 0 {vdd * (floor(cap_code / 2) - 2 * floor(cap_code / 4))}
rcap1 cap1_source ctrim1 1k
vcap2 cap2_source 0 {vdd * floor(cap_code / 4)}
rcap2 cap2_source ctrim2 1k

xcore rf_in trim0 trim1 trim2 ctrim0 ctrim1 ctrim2 en drain vdrv 0 pa_core

vdrain vdrain 0 {vdrain}
xload load_in vdrain out 0 load_network
rload out 0 50

* shunt-capacitance reading as in benches/pa.sp: a 1 A small-signal current into the drain, of which
* vsense carries the load network's share; both are zero in the transient
iprobe 0 drain dc 0 ac 1
vsense drain load_in 0

* 350 ns from rest: the chain settles, then the last 20 periods are read
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save drain out source rf_in trim0 trim1 trim2 ctrim0 ctrim1 ctrim2 xcore.gate0 xcore.gate1 xcore.gate2 xcore.gate3 i(vdrain) i(vsupply) i(vsense)
tran 5p 350n 0 10p
let gate0 = v(xcore.gate0)
let gate1 = v(xcore.gate1)
let gate2 = v(xcore.gate2)
let gate3 = v(xcore.gate3)
let idrain = i(vdrain)
let idrive = i(vsupply)
wrdata pa.txt drain out source rf_in idrain idrive trim0 trim1 trim2 ctrim0 ctrim1 ctrim2 gate0 gate1 gate2 gate3

* shunt capacitance at the held codes, with en low and RF off at the operating point
alter ven dc = 0
ac lin 1 433.92meg 433.92meg
let drain_re = real(v(drain))
let drain_im = imag(v(drain))
let load_re = real(i(vsense))
let load_im = imag(i(vsense))
wrdata shunt.txt drain_re drain_im load_re load_im
.endc
.end
