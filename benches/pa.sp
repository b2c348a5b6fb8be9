* class-E core into its load network: duty and capacitance trim searches, then settled periods
.include ../circuits/pa_core.spice
.include load_network.spice

.param vdd=3.3 vdrain=1.5
.param period=2.30457n
.param duty_hold={4*period}
.param duty_search=150n
.param cap_hold=40n
.param cap_search=226n
.param switch_threshold=0.8

.csparam supply={vdd}
.csparam gate_level={vdd/2}
.csparam threshold={switch_threshold}
.csparam period={period}
.csparam duty_hold={duty_hold}
.csparam duty_search={duty_search}
.csparam cap_hold={cap_hold}
.csparam cap_search={cap_search}

* drive supply through the bond wire
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdrv 0.2

* 0 dBm available from 50 ohm
vrf source 0 sin(0 0.632 433.92meg)
rsource source rf_in 50

ven en_source 0 {vdd}
ren en_source en 1k

* Each trim pin is a search count in series with a level that the control block sets once the search is read.
* The 1 kohm and 0.1 pF give the set level a real edge.
vtrim0 trim0_search 0 pulse(0 {vdd} {duty_search+duty_hold} 100p 100p {duty_hold-100p} {2*duty_hold} 4)
vtrim0_set trim0_source trim0_search 0
rtrim0 trim0_source trim0 1k
cpin_trim0 trim0 0 0.1p
vtrim1 trim1_search 0 pulse(0 {vdd} {duty_search+2*duty_hold} 100p 100p {2*duty_hold-100p} {4*duty_hold} 2)
vtrim1_set trim1_source trim1_search 0
rtrim1 trim1_source trim1 1k
cpin_trim1 trim1 0 0.1p
vtrim2 trim2_search 0 pulse(0 {vdd} {duty_search+4*duty_hold} 100p 100p {4*duty_hold-100p} {8*duty_hold} 1)
vtrim2_set trim2_source trim2_search 0
rtrim2 trim2_source trim2 1k
cpin_trim2 trim2 0 0.1p

* capacitance code 4 until the duty search is read
vcap0 cap0_search 0 pulse(0 {vdd} {cap_search+cap_hold} 100p 100p {cap_hold-100p} {2*cap_hold} 4)
vcap0_set cap0_source cap0_search 0
rcap0 cap0_source ctrim0 1k
cpin_ctrim0 ctrim0 0 0.1p
vcap1 cap1_search 0 pulse(0 {vdd} {cap_search+2*cap_hold} 100p 100p {2*cap_hold-100p} {4*cap_hold} 2)
vcap1_set cap1_source cap1_search 0
rcap1 cap1_source ctrim1 1k
cpin_ctrim1 ctrim1 0 0.1p
vcap2 cap2_search 0 pulse(0 {vdd} {cap_search+4*cap_hold} 100p 100p {4*cap_hold-100p} {8*cap_hold} 1)
vcap2_set cap2_source cap2_search 0 {vdd}
rcap2 cap2_source ctrim2 1k
cpin_ctrim2 ctrim2 0 0.1p

xcore rf_in trim0 trim1 trim2 ctrim0 ctrim1 ctrim2 en drain vdrv 0 pa_core

vdrain vdrain 0 {vdrain}
xload drain vdrain out 0 load_network
rload out 0 50

* duty search read at 224 ns, capacitance search at 546.5 ns, then 40 ns to settle and 20 periods
.tran 2p 632.6n 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save drain out source rf_in trim0 trim1 trim2 ctrim0 ctrim1 ctrim2 xcore.gate0 xcore.gate1 xcore.gate2 xcore.gate3 i(vdrain) i(vsupply)
stop when time = 224n
stop when time = 546.5n
run

* duty code: mean gate duty nearest 50%, each code read over its last two periods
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
let level0 = supply * (duty_code - 2 * floor(duty_code / 2))
let level1 = supply * (floor(duty_code / 2) - 2 * floor(duty_code / 4))
let level2 = supply * floor(duty_code / 4)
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
let level0 = supply * (cap_code - 2 * floor(cap_code / 2))
let level1 = supply * (floor(cap_code / 2) - 2 * floor(cap_code / 4))
let level2 = supply * floor(cap_code / 4)
alter vcap0_set dc = $&level0
alter vcap1_set dc = $&level1
alter vcap2_set dc = $&level2
resume

let gate0 = v(xcore.gate0)
let gate1 = v(xcore.gate1)
let gate2 = v(xcore.gate2)
let gate3 = v(xcore.gate3)
let idrain = i(vdrain)
let idrive = i(vsupply)
wrdata pa.txt drain out source rf_in idrain idrive trim0 trim1 trim2 ctrim0 ctrim1 ctrim2 gate0 gate1 gate2 gate3
.endc
