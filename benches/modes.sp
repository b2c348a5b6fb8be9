* mode changes: supply ramp, enable, RF on, off and on again, disable
.include ../circuits/pa_core.spice
.include load_network.spice

.param vdd=3.3 vdrain=1.5
.param enable_at=150n
.param rf_on=300n
.param rf_off=600n
.param rf_back=900n
.param disable_at=1150n

* drive supply ramped in 100 ns through the bond wire, drain supply present from the start
vsupply supply 0 pwl(0 0 100n {vdd})
lbond supply bond 1n
rbond bond vdrv 0.2
vdrain vdrain 0 {vdrain}

* 0 dBm available from 50 ohm, switched by a 1 ns envelope
vcarrier carrier 0 sin(0 0.632 433.92meg)
venvelope envelope 0 pwl(0 0 {rf_on} 0 {rf_on+1n} 1 {rf_off} 1 {rf_off+1n} 0 {rf_back} 0 {rf_back+1n} 1)
brf source 0 v=v(carrier)*v(envelope)
rsource source rf_in 50

ven en_source 0 pwl(0 0 {enable_at} 0 {enable_at+100p} {vdd} {disable_at} {vdd} {disable_at+100p} 0)
ren en_source en 1k

* reset codes 4 and 4, the high bits following the drive supply
vtrim0 trim0 0 0
vtrim1 trim1 0 0
rtrim2 supply trim2 1k
vctrim0 ctrim0 0 0
vctrim1 ctrim1 0 0
rctrim2 supply ctrim2 1k

xcore rf_in trim0 trim1 trim2 ctrim0 ctrim1 ctrim2 en drain vdrv 0 pa_core
xload drain vdrain out 0 load_network
rload out 0 50

.tran 5p 1250n 0 20p

.control
set num_threads=1
save drain i(vdrain)
run
meas tran mode_peak_v max v(drain)
meas tran idle_drain_a avg i(vdrain) from=800n to=900n
let idle_drain_ma = abs(idle_drain_a) * 1e3
print idle_drain_ma
.endc
