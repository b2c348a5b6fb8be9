* drive chain at -2 and +2 dBm available, held at the duty code found at 0 dBm at the test condition
.include ../circuits/pa_core.spice

.param vdd=3.3 vdrain=1.5
.include drive_sweep.inc

.control
* Each level holds the test code from the start and is read at the time at which the drive bench
* reads that code at the corner, so that both see the squarer's bias equally settled.
let level_stop = search + (test_code + 1) * hold
let level_fine_from = level_stop - 8 * period
let slot = 0
while slot < 8
  alterparam slot$&slot=$&test_code
  let slot = slot + 1
end
echo "level runs: test code $&test_code"

* Each level's transient makes a new current plot, where the sweep's vectors are out of reach, so
* the times are kept as variables.
set level_stop = "$&level_stop"
set level_fine_from = "$&level_fine_from"
alterparam vdd=$&corner_vdd
alterparam vdrain=$&corner_vdrain
foreach input -2 2
  alterparam input_dbm=$input
  reset
  option temp=$corner_temp
  save source trim0 trim1 trim2 xcore.gate0 xcore.gate1 xcore.gate2 xcore.gate3 xcore.run
  set nostepsizelimit
  stop when time = $level_fine_from
  tran 20p $level_stop
  unset nostepsizelimit
  resume
  delete all
  rusage time tranpoints traniter trancuts
  let gate0 = v(xcore.gate0)
  let gate1 = v(xcore.gate1)
  let gate2 = v(xcore.gate2)
  let gate3 = v(xcore.gate3)
  let run_out = v(xcore.run)
  if $input < 0
    wrdata level_low.txt source trim0 trim1 trim2 gate0 gate1 gate2 gate3 run_out
  else
    wrdata level_high.txt source trim0 trim1 trim2 gate0 gate1 gate2 gate3 run_out
  end
end
.endc
