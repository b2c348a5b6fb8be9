* Trim search at the test condition, shared by the pa and modes benches
* The including deck instantiates the core as xcore with its drain on net drain, feeds it from
* sources at {vdd} and {vdrain}, and keeps RF on and en high while {searching} is 1. When this
* control block ends, both codes are held, the corner's supplies and temperature are back and the
* circuit is reset, so the deck's own control block runs its analysis on the trimmed die.

.param period=2.30457n
.param duty_hold={4*period}
.param duty_search=150n
.param cap_hold=40n
.param cap_search=226n
.param switch_threshold=0.8
.param searching=1
.param trim0_level=0 trim1_level=0 trim2_level=0
.param cap0_level=0 cap1_level=0 cap2_level={vdd}

.csparam corner_supply={vdd}
.csparam corner_drain={vdrain}
.csparam threshold={switch_threshold}
.csparam period={period}
.csparam duty_hold={duty_hold}
.csparam duty_search={duty_search}
.csparam cap_hold={cap_hold}
.csparam cap_search={cap_search}

* Each trim pin is a search count in series with a level that is set once the search is read.
* The 1 kohm and 0.1 pF give a level set during the run a real edge.
vtrim0 trim0_search 0 pulse(0 {searching*vdd} {duty_search+duty_hold} 100p 100p {duty_hold-100p} {2*duty_hold} 4)
vtrim0_set trim0_source trim0_search {trim0_level}
rtrim0 trim0_source trim0 1k
cpin_trim0 trim0 0 0.1p
vtrim1 trim1_search 0 pulse(0 {searching*vdd} {duty_search+2*duty_hold} 100p 100p {2*duty_hold-100p} {4*duty_hold} 2)
vtrim1_set trim1_source trim1_search {trim1_level}
rtrim1 trim1_source trim1 1k
cpin_trim1 trim1 0 0.1p
vtrim2 trim2_search 0 pulse(0 {searching*vdd} {duty_search+4*duty_hold} 100p 100p {4*duty_hold-100p} {8*duty_hold} 1)
vtrim2_set trim2_source trim2_search {trim2_level}
rtrim2 trim2_source trim2 1k
cpin_trim2 trim2 0 0.1p

* capacitance code 4 until the duty search is read
vcap0 cap0_search 0 pulse(0 {searching*vdd} {cap_search+cap_hold} 100p 100p {cap_hold-100p} {2*cap_hold} 4)
vcap0_set cap0_source cap0_search {cap0_level}
rcap0 cap0_source ctrim0 1k
cpin_ctrim0 ctrim0 0 0.1p
vcap1 cap1_search 0 pulse(0 {searching*vdd} {cap_search+2*cap_hold} 100p 100p {2*cap_hold-100p} {4*cap_hold} 2)
vcap1_set cap1_source cap1_search {cap1_level}
rcap1 cap1_source ctrim1 1k
cpin_ctrim1 ctrim1 0 0.1p
vcap2 cap2_search 0 pulse(0 {searching*vdd} {cap_search+4*cap_hold} 100p 100p {4*cap_hold-100p} {8*cap_hold} 1)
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
alterparam vdd=3.3
alterparam vdrain=1.5
reset
option temp=27
save drain xcore.gate0 xcore.gate1 xcore.gate2 xcore.gate3
stop when time = 224n
tran 2p 546.5n 0 5p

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
let level0 = 3.3 * (duty_code - 2 * floor(duty_code / 2))
let level1 = 3.3 * (floor(duty_code / 2) - 2 * floor(duty_code / 4))
let level2 = 3.3 * floor(duty_code / 4)
alter vtrim0_set dc = $&level0
alter vtrim1_set dc = $&level1
alter vtrim2_set dc = $&level2
alter vcap2_set dc = 0
resume

* capacitance code: least turn-on voltage, worst gate over each code's last four periods
let best_voltage = 1e3
let cap_code = 0
let code = 0
while code < 8
  let window_start = cap_search + (code + 1) * cap_hold - 4 * period
  let worst = 0
  foreach gate xcore.gate0 xcore.gate1 xcore.gate2 xcore.gate3
    foreach edge 1 2 3 4
      meas tran drain_at_turn_on find v(drain) when v($gate)=$&threshold rise=$edge from=$&window_start
      if abs(drain_at_turn_on) > worst
        let worst = abs(drain_at_turn_on)
      end
    end
  end
  if worst < best_voltage
    let best_voltage = worst
    let cap_code = code
  end
  let code = code + 1
end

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
