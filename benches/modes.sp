* mode changes of a trimmed die: supply ramp, RF on, enable, RF lost and back twice, disable and enable, then power-up with en tied to vdrv
.include ../circuits/pa_core.spice
.include load_network.spice

.param vdd=3.3 vdrain=1.5
* KLU gives the default solver's figures to the printed digits (the shunt reading 2 fF higher); its time saving was within the run-to-run scatter
.options klu
.param rf_on=100n
.param enable_at=130n
* RF stops at the input's positive peak (251.25 periods), in the half-period that drives the gates
* high, and later at its negative peak (503.75 periods). The 200 ps envelope edge makes the phase of
* each loss definite. The squarer's bias takes about 450 ns to settle after en and after RF returns,
* and its rest margin is least once settled, so each loss comes 450 ns after its start.
.param loss_high=579.02n
.param back_high=710n
.param loss_low=1160.93n
.param back_low=1292n
.param disable_at=1370n
.param enable_again=1400n
.param stop=1570n
* power-up with en tied to the drive supply: RF arriving 150 ns after the ramp, or present from the start.
* The trim pins hold their codes from t=0, as in the mode sequence.
.param tied=0
.param rf_from_start=0
.param absent_rf_on=250n
.param absent_stop=450n
.param present_stop=300n

* drive supply ramped in 100 ns through the bond wire, drain supply present from the start.
* While the trims are searched the supply, RF and en are simply on.
vsupply supply 0 pwl(0 {searching*vdd} 100n {vdd})
lbond supply bond 1n
rbond bond vdrv 0.2
vdrain vdrain 0 {vdrain}

* 0 dBm available from 50 ohm, switched by an envelope
vcarrier carrier 0 sin(0 0.632 433.92meg)
venvelope envelope 0 pwl(0 {max(searching, rf_from_start)} {rf_on} {max(searching, rf_from_start)} {rf_on+1n} 1
+ {loss_high} 1 {loss_high+200p} {searching} {back_high} {searching} {back_high+1n} 1
+ {loss_low} 1 {loss_low+200p} {searching} {back_low} {searching} {back_low+1n} 1)
brf source 0 v=v(carrier)*v(envelope)
rsource source rf_in 50

* en follows its own sequence, or with tied at 1 the drive supply ahead of the bond wire
.param en_level={(1-tied)*vdd}
ven en_sequence 0 pwl(0 {searching*en_level} {enable_at} {searching*en_level} {enable_at+100p} {en_level}
+ {disable_at} {en_level} {disable_at+100p} {searching*en_level} {enable_again} {searching*en_level} {enable_again+100p} {en_level})
etie en_source en_sequence supply 0 {tied}
ren en_source en 1k

xcore rf_in trim0 trim1 trim2 ctrim0 ctrim1 ctrim2 en drain vdrv 0 pa_core
xload drain vdrain out 0 load_network
rload out 0 50

.csparam loss_high={loss_high}
.csparam loss_low={loss_low}
.csparam run_stop={stop}
.csparam absent_rf_on={absent_rf_on}
.csparam absent_stop={absent_stop}
.csparam present_stop={present_stop}

.include trim_search.inc

.control
save drain out xcore.gate0 i(vdrain)
.include stress_save.inc
tran 5p $&run_stop 0 20p
.include stress_write.inc
meas tran mode_peak_v max v(drain)

* vdrain current from 100 ns after each loss
let idle_from = loss_high + 100n
let idle_to = loss_high + 130n
meas tran idle_high avg i(vdrain) from=$&idle_from to=$&idle_to
let idle_from = loss_low + 100n
let idle_to = loss_low + 130n
meas tran idle_low avg i(vdrain) from=$&idle_from to=$&idle_to
let idle_drain_ma = 500 * (abs(idle_high) + abs(idle_low) + abs(abs(idle_high) - abs(idle_low)))
print idle_drain_ma

* output power settled before the first loss, and after RF came back with en high
let window_from = loss_high - 13 * period
meas tran settled_rms rms v(out) from=$&window_from to=$&loss_high
let window_from = loss_low - 13 * period
meas tran return_rms rms v(out) from=$&window_from to=$&loss_low
let return_power_db = 20 * log10(return_rms / settled_rms)
print return_power_db

* the gate pulse in progress at each loss against a settled one, at half the supply
let gate_level = corner_vdd / 2
let window_from = loss_high - 6 * period
meas tran settled_rise when v(xcore.gate0)=$&gate_level rise=1 from=$&window_from
meas tran settled_fall when v(xcore.gate0)=$&gate_level fall=1 from=$&settled_rise
let window_from = loss_high - period
let window_to = loss_high + 30n
meas tran high_fall when v(xcore.gate0)=$&gate_level fall=last from=$&window_from to=$&window_to
meas tran high_rise when v(xcore.gate0)=$&gate_level rise=last from=$&window_from to=$&high_fall
let window_from = loss_low - period
let window_to = loss_low + 30n
meas tran low_fall when v(xcore.gate0)=$&gate_level fall=last from=$&window_from to=$&window_to
meas tran low_rise when v(xcore.gate0)=$&gate_level rise=last from=$&window_from to=$&low_fall
let settled_width = settled_fall - settled_rise
let high_stretch = high_fall - high_rise - settled_width
let low_stretch = low_fall - low_rise - settled_width
let loss_stretch_ps = 5e11 * (high_stretch + low_stretch + abs(high_stretch - low_stretch))
print loss_stretch_ps

* power-up with en tied high, RF absent through the ramp and arriving 150 ns after it
alterparam tied=1
alterparam rf_on=$&absent_rf_on
reset
option temp=$corner_temp
delete all
save envelope xcore.run
.include stress_save.inc
tran 5p $&absent_stop 0 20p
set stress_record = stress_absent.txt
.include stress_write.inc
let envelope = v(envelope)
let run = v(xcore.run)
wrdata powerup_absent.txt envelope run vdrv drain gate0 gate1 gate2 gate3

* power-up with en tied high and RF present from the start
alterparam rf_from_start=1
reset
option temp=$corner_temp
delete all
save envelope xcore.run
.include stress_save.inc
tran 5p $&present_stop 0 20p
set stress_record = stress_present.txt
.include stress_write.inc
let envelope = v(envelope)
let run = v(xcore.run)
wrdata powerup_present.txt envelope run vdrv drain gate0 gate1 gate2 gate3
.endc
