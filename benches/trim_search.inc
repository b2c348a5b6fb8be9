* Trim search at the test condition, shared by the pa and modes benches
* The including deck instantiates the core as xcore with its drain on net drain, feeds it from
* sources at {vdd} and {vdrain}, and keeps RF on and en high while {searching} is 1. When this
* control block ends, both codes are held, the corner's supplies and temperature are back and the
* circuit is reset, so the deck's own control block runs its analysis on the trimmed die.
*
* Capacitance rule: a code whose drain peak at the duty code passes peak_ratio times vdrain is
* rejected; of the rest, the code with the least turn-on voltage, worst of the duty code, one duty
* code shorter and one longer, is chosen. If every code passes the peak bound, the code with the
* least peak is chosen. The longer code is read as well because past the turn-on optimum a longer
* duty raises the turn-on voltage fastest (about 5% a point at ss_hot): with the shorter code alone
* ss dies took the next code up and reached 21.8% at ss_hot with the gate duty at 53.3%.

.param period=2.30457n
.param duty_hold={4*period}
* the squarer's bias settles from rest within about 0.3 points of duty in 300 ns on ss
.param duty_search=300n
* Each capacitance code: cap_main at the duty code, then cap_short one duty code shorter and cap_long
* one longer. After a capacitance step the turn-on voltage settles within about 6 periods (resonator
* time constant 3.7 ns); after a duty step the gate duty itself takes about 4 periods, then the
* resonator follows. Each part is read over its last periods (ss and ff search runs of 2026-12-23).
.param cap_main=20n
.param cap_short=16n
.param cap_long=16n
.param cap_window={cap_main+cap_short+cap_long}
.param cap_search=376n
.param switch_threshold=0.8
.param peak_ratio=3.85
.param searching=1
.param trim0_level=0 trim1_level=0 trim2_level=0
.param cap0_level=0 cap1_level=0 cap2_level={vdd}

.csparam corner_supply={vdd}
.csparam corner_drain={vdrain}
.csparam threshold={switch_threshold}
.csparam period={period}
.csparam duty_hold={duty_hold}
.csparam duty_search={duty_search}
.csparam cap_main={cap_main}
.csparam cap_short={cap_short}
.csparam cap_long={cap_long}
.csparam cap_window={cap_window}
.csparam cap_search={cap_search}
.csparam peak_ratio={peak_ratio}

* Each trim pin is a search count in series with a level that is set once the duty search is read
* and two steps that take the duty code one shorter, then one longer, in the last cap_short and
* cap_long of each capacitance window (amplitude 0 until set). The 1 kohm and 0.1 pF give a level
* set during the run a real edge.
vtrim0 trim0_search 0 pulse(0 {searching*vdd} {duty_search+duty_hold} 100p 100p {duty_hold-100p} {2*duty_hold} 4)
vtrim0_set trim0_level trim0_search {trim0_level}
vtrim0_step trim0_long trim0_level pulse(0 0 {cap_search+cap_main} 100p 100p {cap_short-100p} {cap_window} 8)
vtrim0_lstep trim0_source trim0_long pulse(0 0 {cap_search+cap_main+cap_short} 100p 100p {cap_long-100p} {cap_window} 8)
rtrim0 trim0_source trim0 1k
cpin_trim0 trim0 0 0.1p
vtrim1 trim1_search 0 pulse(0 {searching*vdd} {duty_search+2*duty_hold} 100p 100p {2*duty_hold-100p} {4*duty_hold} 2)
vtrim1_set trim1_level trim1_search {trim1_level}
vtrim1_step trim1_long trim1_level pulse(0 0 {cap_search+cap_main} 100p 100p {cap_short-100p} {cap_window} 8)
vtrim1_lstep trim1_source trim1_long pulse(0 0 {cap_search+cap_main+cap_short} 100p 100p {cap_long-100p} {cap_window} 8)
rtrim1 trim1_source trim1 1k
cpin_trim1 trim1 0 0.1p
vtrim2 trim2_search 0 pulse(0 {searching*vdd} {duty_search+4*duty_hold} 100p 100p {4*duty_hold-100p} {8*duty_hold} 1)
vtrim2_set trim2_level trim2_search {trim2_level}
vtrim2_step trim2_long trim2_level pulse(0 0 {cap_search+cap_main} 100p 100p {cap_short-100p} {cap_window} 8)
vtrim2_lstep trim2_source trim2_long pulse(0 0 {cap_search+cap_main+cap_short} 100p 100p {cap_long-100p} {cap_window} 8)
rtrim2 trim2_source trim2 1k
cpin_trim2 trim2 0 0.1p

* capacitance code 4 until the duty search is read, then codes 0 to 7 for one window each
vcap0 cap0_search 0 pulse(0 {searching*vdd} {cap_search+cap_window} 100p 100p {cap_window-100p} {2*cap_window} 4)
vcap0_set cap0_source cap0_search {cap0_level}
rcap0 cap0_source ctrim0 1k
cpin_ctrim0 ctrim0 0 0.1p
vcap1 cap1_search 0 pulse(0 {searching*vdd} {cap_search+2*cap_window} 100p 100p {2*cap_window-100p} {4*cap_window} 2)
vcap1_set cap1_source cap1_search {cap1_level}
rcap1 cap1_source ctrim1 1k
cpin_ctrim1 ctrim1 0 0.1p
vcap2 cap2_search 0 pulse(0 {searching*vdd} {cap_search+4*cap_window} 100p 100p {4*cap_window-100p} {8*cap_window} 1)
vcap2_set cap2_source cap2_search {cap2_level}
rcap2 cap2_source ctrim2 1k
cpin_ctrim2 ctrim2 0 0.1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* reset evaluates .csparam again, so the corner's supplies are copied first
set corner_temp = $temp
let corner_vdd = corner_supply
let corner_vdrain = corner_drain

* Both codes are found once at the test condition (3.3 V, 1.5 V, 27 C) and then held.
* Mismatch stays the same across reset.
let test_vdrain = 1.5
alterparam vdd=3.3
alterparam vdrain=$&test_vdrain
reset
option temp=27
save drain xcore.gate0 xcore.gate1 xcore.gate2 xcore.gate3
* end of the duty search: duty_search + 8 duty_hold
stop when time = 374n
let search_stop = cap_search + 8 * cap_window + 0.5n
* A 20 ps largest step picks the same codes as 10 ps at all four corners and saves about a third of a
* pa run; the including deck's own read keeps its 10 ps.
tran 5p $&search_stop 0 20p

* duty code: mean gate duty nearest 50%, each code read over its last two periods
let gate_level = 1.65
let best_error = 1
let duty_code = 0
let code = 0
while code < 8
  let window_start = duty_search + (code + 1) * duty_hold - 2 * period
  let duty_sum = 0
  foreach gate xcore.gate0 xcore.gate1 xcore.gate2 xcore.gate3
    meas tran duty_rise when v($gate)=$&gate_level rise=1 from=$&window_start
    meas tran duty_fall when v($gate)=$&gate_level fall=1 from=$&duty_rise
    meas tran duty_next when v($gate)=$&gate_level rise=2 from=$&window_start
    let duty_sum = duty_sum + (duty_fall - duty_rise) / (duty_next - duty_rise)
  end
  if abs(duty_sum / 4 - 0.5) < best_error
    let best_error = abs(duty_sum / 4 - 0.5)
    let duty_code = code
  end
  let code = code + 1
end
* one duty code shorter and one longer; codes 0 and 7 have none, and their own reading stands in
let short_code = duty_code - 1
if short_code < 0
  let short_code = 0
end
let level0 = 3.3 * (duty_code - 2 * floor(duty_code / 2))
let level1 = 3.3 * (floor(duty_code / 2) - 2 * floor(duty_code / 4))
let level2 = 3.3 * floor(duty_code / 4)
let step0 = 3.3 * (short_code - 2 * floor(short_code / 2)) - level0
let step1 = 3.3 * (floor(short_code / 2) - 2 * floor(short_code / 4)) - level1
let step2 = 3.3 * floor(short_code / 4) - level2
let step_at = cap_search + cap_main
let step_width = cap_short - 100p
let long_code = duty_code + 1
if long_code > 7
  let long_code = 7
end
let lstep0 = 3.3 * (long_code - 2 * floor(long_code / 2)) - level0
let lstep1 = 3.3 * (floor(long_code / 2) - 2 * floor(long_code / 4)) - level1
let lstep2 = 3.3 * floor(long_code / 4) - level2
let lstep_at = cap_search + cap_main + cap_short
let lstep_width = cap_long - 100p
alter vtrim0_set dc = $&level0
alter vtrim1_set dc = $&level1
alter vtrim2_set dc = $&level2
alter @vtrim0_step[pulse] = [ 0 $&step0 $&step_at 100p 100p $&step_width $&cap_window 8 ]
alter @vtrim1_step[pulse] = [ 0 $&step1 $&step_at 100p 100p $&step_width $&cap_window 8 ]
alter @vtrim2_step[pulse] = [ 0 $&step2 $&step_at 100p 100p $&step_width $&cap_window 8 ]
alter @vtrim0_lstep[pulse] = [ 0 $&lstep0 $&lstep_at 100p 100p $&lstep_width $&cap_window 8 ]
alter @vtrim1_lstep[pulse] = [ 0 $&lstep1 $&lstep_at 100p 100p $&lstep_width $&cap_window 8 ]
alter @vtrim2_lstep[pulse] = [ 0 $&lstep2 $&lstep_at 100p 100p $&lstep_width $&cap_window 8 ]
alter vcap2_set dc = 0
resume

* capacitance code: each code's drain peak and turn-on voltage (worst gate) over the last three
* periods at the duty code, and its turn-on voltage over the last two periods one code shorter and
* one code longer
let peak_limit = peak_ratio * test_vdrain
let best_voltage = 1e3
let least_peak = 1e3
let cap_code = -1
let peak_code = 0
let code = 0
echo "capacitance search: duty code $&duty_code, shorter code $&short_code, longer code $&long_code, peak bound $&peak_limit V"
while code < 8
  let main_stop = cap_search + code * cap_window + cap_main
  let main_start = main_stop - 3 * period
  let short_stop = main_stop + cap_short
  let short_start = short_stop - 2 * period
  let long_stop = cap_search + (code + 1) * cap_window
  let long_start = long_stop - 2 * period
  meas tran code_peak max v(drain) from=$&main_start to=$&main_stop
  let worst_main = 0
  let worst_short = 0
  let worst_long = 0
  foreach gate xcore.gate0 xcore.gate1 xcore.gate2 xcore.gate3
    foreach edge 1 2 3
      meas tran drain_at_turn_on find v(drain) when v($gate)=$&threshold rise=$edge from=$&main_start
      if abs(drain_at_turn_on) > worst_main
        let worst_main = abs(drain_at_turn_on)
      end
    end
    foreach edge 1 2
      meas tran drain_at_turn_on find v(drain) when v($gate)=$&threshold rise=$edge from=$&short_start
      if abs(drain_at_turn_on) > worst_short
        let worst_short = abs(drain_at_turn_on)
      end
      meas tran drain_at_turn_on find v(drain) when v($gate)=$&threshold rise=$edge from=$&long_start
      if abs(drain_at_turn_on) > worst_long
        let worst_long = abs(drain_at_turn_on)
      end
    end
  end
  let worst = worst_main
  if worst_short > worst
    let worst = worst_short
  end
  if worst_long > worst
    let worst = worst_long
  end
  let peak_times = code_peak / test_vdrain
  let main_pct = 100 * worst_main / test_vdrain
  let short_pct = 100 * worst_short / test_vdrain
  let long_pct = 100 * worst_long / test_vdrain
  echo "capacitance code $&code: peak $&peak_times x vdrain, turn-on $&main_pct % at the duty code, $&short_pct % one shorter, $&long_pct % one longer"
  if code_peak < least_peak
    let least_peak = code_peak
    let peak_code = code
  end
  if code_peak <= peak_limit
    if worst < best_voltage
      let best_voltage = worst
      let cap_code = code
    end
  end
  let code = code + 1
end
if cap_code < 0
  echo "capacitance search: every code passes the peak bound, the least peak is taken"
  let cap_code = peak_code
end
echo "capacitance search: code $&cap_code chosen"

* the corner, with both codes held and no search
delete all
alterparam vdd=$&corner_vdd
alterparam vdrain=$&corner_vdrain
alterparam searching=0
let level = corner_vdd * (duty_code - 2 * floor(duty_code / 2))
alterparam trim0_level=$&level
let level = corner_vdd * (floor(duty_code / 2) - 2 * floor(duty_code / 4))
alterparam trim1_level=$&level
let level = corner_vdd * floor(duty_code / 4)
alterparam trim2_level=$&level
let level = corner_vdd * (cap_code - 2 * floor(cap_code / 2))
alterparam cap0_level=$&level
let level = corner_vdd * (floor(cap_code / 2) - 2 * floor(cap_code / 4))
alterparam cap1_level=$&level
let level = corner_vdd * floor(cap_code / 4)
alterparam cap2_level=$&level
reset
option temp=$corner_temp
.endc
