* chain rest state after RF stops: the gates must stay low until run falls and after
.include ../circuits/pa_core.spice

.param vdd=3.3 vdrain=1.5
* RF stops at the input's positive peak (206.25 periods), in the half-period that drives the gates
* high. The bias is released when run rises, 3 to 25 ns after RF starts, and needs about 450 ns to
* settle on its driven level, which is where its rest margin is least. The gates are read from 4 ns
* after the stop, past the normal end of the pulse in progress at every corner, to 20 ns after it,
* past the fall of run.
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
.csparam supply={vdd}
.csparam period={period}

.control
set num_threads=1
save xcore.gate0 xcore.gate1 xcore.gate2 xcore.gate3 xcore.run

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

* highest gate level from 4 ns after the stop, as a magnitude
let window_from = loss + 4n
let gate_rest_v = 0
foreach gate xcore.gate0 xcore.gate1 xcore.gate2 xcore.gate3
  let gate_magnitude = abs(v($gate))
  meas tran gate_high max gate_magnitude from=$&window_from to=$&rest_stop
  if gate_high > gate_rest_v
    let gate_rest_v = gate_high
  end
end
print gate_rest_v

* the pulse in progress at the stop against a settled one, worst gate
let gate_level = supply / 2
let loss_stretch_ps = -1e6
foreach gate xcore.gate0 xcore.gate1 xcore.gate2 xcore.gate3
  let window_from = loss - 6 * period
  meas tran settled_rise when v($gate)=$&gate_level rise=1 from=$&window_from
  meas tran settled_fall when v($gate)=$&gate_level fall=1 from=$&settled_rise
  let window_from = loss - period
  meas tran last_fall when v($gate)=$&gate_level fall=last from=$&window_from to=$&rest_stop
  meas tran last_rise when v($gate)=$&gate_level rise=last from=$&window_from to=$&last_fall
  let stretch_ps = (last_fall - last_rise - settled_fall + settled_rise) * 1e12
  if stretch_ps > loss_stretch_ps
    let loss_stretch_ps = stretch_ps
  end
end
print loss_stretch_ps

* run falls once RF has been absent for about three periods
let run_level = supply / 2
meas tran run_fall when v(xcore.run)=$&run_level fall=1 from=$&loss
let run_fall_ns = (run_fall - loss - 200p) * 1e9
print run_fall_ns
.endc
