* rf_detect from zero: run against RF applied, lost at either half-period and back, and its current
.param vdd=3.3 vdrain=1.5
.include ../circuits/rf_detect.spice
.include ../circuits/squarer.spice
.include ../circuits/duty_trim.spice
.include ../circuits/supply_decap.spice
.include ../circuits/quiet_rail.spice

* RF comes 20 ns after the supply ramp, stops at the input's positive peak (108.25 periods) and
* comes back, misses one period from its positive peak (140.25 periods) and one from its negative
* peak (151.75 periods), and stops at its negative peak (165.75 periods).
.param rf_on=120n
.param gap_high=323.22n
.param gap_low=349.72n
.param period=2.30457n
.param loss_high=249.47n
.param back=300n
.param loss_low=381.98n
.param stop=400n

* vdrv ramp through the bond wire, en following the supply
vsupply supply 0 pwl(0 0 100n {vdd})
lbond supply bond 1n
rbond bond vdrv 0.2
xdecouple vdrv 0 supply_decap

* 0 dBm available from 50 ohm, switched by an envelope
vcarrier carrier 0 sin(0 0.632 433.92meg)
venvelope envelope 0 pwl(0 0 {rf_on} 0 {rf_on+1n} 1 {loss_high} 1 {loss_high+200p} 0 {back} 0 {back+1n} 1
+ {gap_high} 1 {gap_high+200p} 0 {gap_high+period} 0 {gap_high+period+200p} 1
+ {gap_low} 1 {gap_low+200p} 0 {gap_low+period} 0 {gap_low+period+200p} 1
+ {loss_low} 1 {loss_low+200p} 0)
brf source 0 v=v(carrier)*v(envelope)
rsource source rf_in 50

* rf_detect on its own feed so that its current can be read, loaded by the squarer and the trim
vdetect vdrv detect_supply 0
xdetect rf_in vdrv run detect_supply 0 rf_detect
xrail vdrv quiet 0 quiet_rail
xsquarer rf_in square run quiet 0 squarer
xtrim square trimmed 0 0 vdrv run quiet vdrv 0 duty_trim
cw_square square 0 4f
cw_trimmed trimmed 0 4f

.csparam rf_on={rf_on}
.csparam gap_high={gap_high}
.csparam gap_low={gap_low}
.csparam period={period}
.csparam loss_high={loss_high}
.csparam back={back}
.csparam loss_low={loss_low}
.csparam detect_stop={stop}
.csparam supply={vdd}

.control
set num_threads=1
save run i(vdetect)
tran 5p $&detect_stop 0 20p uic
let run_level = supply / 2

* run rises once RF is on and stays high while RF is present
meas tran run_rise when v(run)=$&run_level rise=1 from=$&rf_on
let run_rise_ns = (run_rise - rf_on) * 1e9
print run_rise_ns
let window_from = run_rise + 5n
meas tran run_low_v min v(run) from=$&window_from to=$&loss_high
print run_low_v

* After a gap of one period run must be low before RF returns, so that the restart is the soft
* one, and must stay low long enough for the squarer's bias to reach vss.
meas tran gap_high_fall when v(run)=$&run_level fall=1 from=$&gap_high
meas tran gap_high_rise when v(run)=$&run_level rise=1 from=$&gap_high_fall
meas tran gap_low_fall when v(run)=$&run_level fall=1 from=$&gap_low
meas tran gap_low_rise when v(run)=$&run_level rise=1 from=$&gap_low_fall
let early_high = gap_high + period - gap_high_fall
let early_low = gap_low + period - gap_low_fall
let gap_lead_ps = 5e11 * (early_high + early_low - abs(early_high - early_low))
print gap_lead_ps
let held_high = gap_high_rise - gap_high - period - 200p
let held_low = gap_low_rise - gap_low - period - 200p
let gap_release_ns = 5e8 * (held_high + held_low - abs(held_high - held_low))
print gap_release_ns

* run falls after each loss, at most 10 ns after the envelope edge
meas tran fall_high when v(run)=$&run_level fall=1 from=$&loss_high
meas tran fall_low when v(run)=$&run_level fall=1 from=$&loss_low
let late_high = fall_high - loss_high - 200p
let late_low = fall_low - loss_low - 200p
let run_fall_ns = 5e8 * (late_high + late_low + abs(late_high - late_low))
print run_fall_ns
meas tran back_rise when v(run)=$&run_level rise=1 from=$&back
let run_back_ns = (back_rise - back) * 1e9
print run_back_ns

* supply current with RF present, and with RF absent
let window_from = rf_on + 60n
meas tran detect_on avg i(vdetect) from=$&window_from to=$&loss_high
let window_from = loss_high + 20n
meas tran detect_off avg i(vdetect) from=$&window_from to=$&back
let detect_supply_ua = 1e6 * (abs(detect_on) + abs(detect_off) + abs(abs(detect_on) - abs(detect_off))) / 2
print detect_supply_ua
.endc
.end
