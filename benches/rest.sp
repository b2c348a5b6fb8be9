* chain rest state after RF stops: the gates must stay low until run falls and after
.include ../circuits/pa_core.spice

.param vdd=3.3 vdrain=1.5
* RF stops at the input's positive peak (206.25 periods), in the half-period that drives the gates
* high. The bias is released when run rises, 3 to 25 ns after RF starts, and needs about 450 ns to
* settle on its driven level, which is where its rest margin is least. The chain takes about one
* period, so the pulse in progress reaches the gates after the stop. classe.post reads the gates from
* the foot of that pulse to 20 ns after the stop, past the fall of run.
.param loss=475.32n
.param stop=495.32n
.param period=2.30457n

* drive supply through the bond wire
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdrv 0.2

* 0 dBm available from 50 ohm, stopped by a 200 ps envelope edge
vcarrier carrier 0 sin(0 0.632 433.92meg)
venvelope envelope 0 pwl(0 1 {loss} 1 {loss+200p} 0)
brf source 0 v=v(carrier)*v(envelope)
rsource source rf_in 50

* static pins from 1 kohm, reset codes
ven en_source 0 {vdd}
ren en_source en 1k
vtrim0 trim0_source 0 0
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 0
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 {vdd}
rtrim2 trim2_source trim2 1k
vctrim0 ctrim0_source 0 0
rctrim0 ctrim0_source ctrim0 1k
vctrim1 ctrim1_source 0 0
rctrim1 ctrim1_source ctrim1 1k
vctrim2 ctrim2_source 0 {vdd}
rctrim2 ctrim2_source ctrim2 1k

xcore rf_in trim0 trim1 trim2 ctrim0 ctrim1 ctrim2 en drain vdrv 0 pa_core

* drain held by the feed coil and the class-E load
vdrain vdrain 0 {vdrain}
lfeed vdrain feed 82.5n
rfeed feed drain 7.5
rload drain load 307.1
cload load 0 20p

.csparam loss={loss}
.csparam rest_stop={stop}
.csparam period={period}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save envelope xcore.gate0 xcore.gate1 xcore.gate2 xcore.gate3 xcore.run

* The settle runs with no step limit, so only the truncation error sets the step there. ngspice
* takes the step limit again on resume, and the 20 ps limit holds from 6 periods before the
* settled pulse is read.
let fine_from = loss - 12 * period
set nostepsizelimit
stop when time = $&fine_from
tran 20p $&rest_stop
unset nostepsizelimit
resume
delete all
rusage time tranpoints traniter trancuts

* The record starts 8 periods before RF stops, which holds the settled pulse read 6 periods before
* the stop. A start time on the tran line would do the same, but ngspice then does not take the
* 20 ps limit again on resume.
let record_from = loss - 8 * period
let before = time lt record_from
let first = floor(mean(before) * length(before) + 0.5)
let last = length(time) - 1
let record_time = time[first,last]
let record_envelope = v(envelope)[first,last]
let record_gate0 = v(xcore.gate0)[first,last]
let record_gate1 = v(xcore.gate1)[first,last]
let record_gate2 = v(xcore.gate2)[first,last]
let record_gate3 = v(xcore.gate3)[first,last]
let record_run = v(xcore.run)[first,last]
set transient = $curplot
setplot new
let time = {$transient}.record_time
settype time time
setscale time
let envelope = {$transient}.record_envelope
let gate0 = {$transient}.record_gate0
let gate1 = {$transient}.record_gate1
let gate2 = {$transient}.record_gate2
let gate3 = {$transient}.record_gate3
let run_out = {$transient}.record_run
wrdata rest.txt envelope gate0 gate1 gate2 gate3 run_out
.endc
