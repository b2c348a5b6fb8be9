* mode changes of a trimmed die: supply ramp, RF on, enable, RF lost, disable, RF back, enable, disable
.include ../circuits/pa_core.spice
.include load_network.spice

.param vdd=3.3 vdrain=1.5
.param rf_on=150n
.param enable_at=200n
.param rf_off=550n
.param disable_at=700n
.param rf_back=750n
.param enable_again=800n
.param disable_again=1100n

* drive supply ramped in 100 ns through the bond wire, drain supply present from the start.
* While the trims are searched the supply, RF and en are simply on.
vsupply supply 0 pwl(0 {searching*vdd} 100n {vdd})
lbond supply bond 1n
rbond bond vdrv 0.2
vdrain vdrain 0 {vdrain}

* 0 dBm available from 50 ohm, switched by a 1 ns envelope. RF is applied only while en is low,
* because RF returning with en high starts at full pulse width.
vcarrier carrier 0 sin(0 0.632 433.92meg)
venvelope envelope 0 pwl(0 {searching} {rf_on} {searching} {rf_on+1n} 1 {rf_off} 1 {rf_off+1n} {searching}
+ {rf_back} {searching} {rf_back+1n} 1)
brf source 0 v=v(carrier)*v(envelope)
rsource source rf_in 50

ven en_source 0 pwl(0 {searching*vdd} {enable_at} {searching*vdd} {enable_at+100p} {vdd} {disable_at} {vdd}
+ {disable_at+100p} {searching*vdd} {enable_again} {searching*vdd} {enable_again+100p} {vdd} {disable_again} {vdd}
+ {disable_again+100p} {searching*vdd})
ren en_source en 1k

xcore rf_in trim0 trim1 trim2 ctrim0 ctrim1 ctrim2 en drain vdrv 0 pa_core
xload drain vdrain out 0 load_network
rload out 0 50

.include trim_search.inc

.control
save drain i(vdrain)
tran 5p 1200n 0 20p
meas tran mode_peak_v max v(drain)
meas tran idle_drain_a avg i(vdrain) from=620n to=700n
let idle_drain_ma = abs(idle_drain_a) * 1e3
print idle_drain_ma
.endc
