* Duty code sweep at the test condition, shared by the drive and level benches
* The including deck includes pa_core.spice and sets vdd and vdrain. When this control block ends,
* drive_test.txt holds the sweep, test_code is the code whose mean gate duty is nearest 50%, and
* corner_vdd, corner_vdrain and $corner_temp keep the corner, while the circuit may still be at the
* test condition.
.include load_network.spice

* KLU gives the default solver's figures to the printed digits (the shunt reading 2 fF higher); its time saving was within the run-to-run scatter
.options klu
.param period=2.30457n
.param hold={4*period}
* the squarer's bias settles from rest within about 0.3 points of duty in 300 ns on ss
.param search=300n
.csparam corner_supply={vdd}
.csparam corner_drain={vdrain}
.csparam period={period}
.csparam hold={hold}
.csparam search={search}

* duty code of each hold, codes 0 to 7 for a whole sweep
.param slot0=0 slot1=1 slot2=2 slot3=3 slot4=4 slot5=5 slot6=6 slot7=7
.func bit0(code) {vdd*(code-2*floor(code/2))}
.func bit1(code) {vdd*(floor(code/2)-2*floor(code/4))}
.func bit2(code) {vdd*floor(code/4)}

* drive supply through the bond wire
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdrv 0.2

* 0 dBm available from 50 ohm unless the deck sets another level
.param input_dbm=0
vrf source 0 sin(0 {0.632*pwr(10, input_dbm/20)} 433.92meg)
rsource source rf_in 50

* static pins from 1 kohm
ven en_source 0 {vdd}
ren en_source en 1k
vctrim0 ctrim0_source 0 0
rctrim0 ctrim0_source ctrim0 1k
vctrim1 ctrim1_source 0 0
rctrim1 ctrim1_source ctrim1 1k
vctrim2 ctrim2_source 0 {vdd}
rctrim2 ctrim2_source ctrim2 1k

* the first slot's code through the settle and its own hold, then one slot per hold
vtrim0 trim0_source 0 pwl(0 {bit0(slot0)} {search+hold} {bit0(slot0)} {search+hold+100p} {bit0(slot1)}
+ {search+2*hold} {bit0(slot1)} {search+2*hold+100p} {bit0(slot2)} {search+3*hold} {bit0(slot2)} {search+3*hold+100p} {bit0(slot3)}
+ {search+4*hold} {bit0(slot3)} {search+4*hold+100p} {bit0(slot4)} {search+5*hold} {bit0(slot4)} {search+5*hold+100p} {bit0(slot5)}
+ {search+6*hold} {bit0(slot5)} {search+6*hold+100p} {bit0(slot6)} {search+7*hold} {bit0(slot6)} {search+7*hold+100p} {bit0(slot7)})
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 pwl(0 {bit1(slot0)} {search+hold} {bit1(slot0)} {search+hold+100p} {bit1(slot1)}
+ {search+2*hold} {bit1(slot1)} {search+2*hold+100p} {bit1(slot2)} {search+3*hold} {bit1(slot2)} {search+3*hold+100p} {bit1(slot3)}
+ {search+4*hold} {bit1(slot3)} {search+4*hold+100p} {bit1(slot4)} {search+5*hold} {bit1(slot4)} {search+5*hold+100p} {bit1(slot5)}
+ {search+6*hold} {bit1(slot5)} {search+6*hold+100p} {bit1(slot6)} {search+7*hold} {bit1(slot6)} {search+7*hold+100p} {bit1(slot7)})
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 pwl(0 {bit2(slot0)} {search+hold} {bit2(slot0)} {search+hold+100p} {bit2(slot1)}
+ {search+2*hold} {bit2(slot1)} {search+2*hold+100p} {bit2(slot2)} {search+3*hold} {bit2(slot2)} {search+3*hold+100p} {bit2(slot3)}
+ {search+4*hold} {bit2(slot3)} {search+4*hold+100p} {bit2(slot4)} {search+5*hold} {bit2(slot4)} {search+5*hold+100p} {bit2(slot5)}
+ {search+6*hold} {bit2(slot5)} {search+6*hold+100p} {bit2(slot6)} {search+7*hold} {bit2(slot6)} {search+7*hold+100p} {bit2(slot7)})
rtrim2 trim2_source trim2 1k

xcore rf_in trim0 trim1 trim2 ctrim0 ctrim1 ctrim2 en drain vdrv 0 pa_core

* board network into 50 ohm, as the pa bench loads the drain
vdrain vdrain 0 {vdrain}
xload drain vdrain out 0 load_network
rload out 0 50


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save trim0 trim1 trim2 xcore.gate0 xcore.gate1 xcore.gate2 xcore.gate3
* reset evaluates .csparam again, so the corner's supplies are copied first
set corner_temp = $temp
let corner_vdd = corner_supply
let corner_vdrain = corner_drain
let at_test = (corner_vdd eq 3.3) and (corner_vdrain eq 1.5) and ($temp eq 27)

* A 20 ps largest step reads the duty within 0.02 points and the skew within 0.02 ps of a 5 ps
* step (ss_hot, extracted output stage) in a quarter of the time.
let sweep_stop = search + 8 * hold

* The settle runs with no step limit, so only the truncation error sets the step there (about 50
* ps on average against 20 ps). ngspice takes the step limit again on resume, and the 20 ps limit
* holds from 6 periods before the first reading window, which leaves the duty within 0.01 points
* and the skew within 0.01 ps of a 20 ps settle (ss_hot, nominal die and two samples).
let fine_from = search + hold - 8 * period

* The code is found once at the test condition (3.3 V, 1.5 V, 27 C) and then held, so the corner
* is read at the test condition's code. Mismatch stays the same across reset.
if at_test eq 0
  alterparam vdd=3.3
  alterparam vdrain=1.5
  reset
  option temp=27
end
set nostepsizelimit
stop when time = $&fine_from
tran 20p $&sweep_stop
unset nostepsizelimit
resume
delete all
rusage time tranpoints traniter trancuts
let gate0 = v(xcore.gate0)
let gate1 = v(xcore.gate1)
let gate2 = v(xcore.gate2)
let gate3 = v(xcore.gate3)
wrdata drive_test.txt trim0 trim1 trim2 gate0 gate1 gate2 gate3

* test code: mean gate duty nearest 50%, each code read over one period in its last two, as
* classe.post reads it
let gate_level = 1.65
let best_error = 1
let test_code = 0
let code = 0
while code < 8
  let window_start = search + (code + 1) * hold - 2 * period
  let duty_sum = 0
  foreach gate xcore.gate0 xcore.gate1 xcore.gate2 xcore.gate3
    meas tran duty_rise when v($gate)=$&gate_level rise=1 from=$&window_start > /dev/null
    meas tran duty_fall when v($gate)=$&gate_level fall=1 from=$&duty_rise > /dev/null
    meas tran duty_next when v($gate)=$&gate_level rise=2 from=$&window_start > /dev/null
    let duty_sum = duty_sum + (duty_fall - duty_rise) / (duty_next - duty_rise)
  end
  if abs(duty_sum / 4 - 0.5) < best_error
    let best_error = abs(duty_sum / 4 - 0.5)
    let test_code = code
  end
  let code = code + 1
end
.endc
