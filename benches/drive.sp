* drive chain: duty trim sweep at the test condition, the corner at the codes its figures need, gate duty and skew
.include ../circuits/pa_core.spice

.param vdd=3.3 vdrain=1.5
.include drive_sweep.inc

.control
set num_threads=1
* At the test condition the sweep is the corner's own, and drive.txt is the same record.
if at_test eq 0

  * The corner needs the test code, its neighbours and the reset code 4. The bias is still
  * settling here (about 0.14 points of duty in the 28 ns between two codes at ss_hot), so each
  * of those codes keeps its own slot and time, and the first one is held from the start.
  let first_code = test_code - 1
  if first_code < 0
    let first_code = 0
  end
  if first_code > 4
    let first_code = 4
  end
  let last_code = test_code + 1
  if last_code > 7
    let last_code = 7
  end
  if last_code < 4
    let last_code = 4
  end
  let slot = 0
  while slot < 8
    let code = slot
    if slot < first_code
      let code = first_code
    end
    alterparam slot$&slot=$&code
    let slot = slot + 1
  end
  let corner_stop = search + (last_code + 1) * hold
  let corner_fine_from = search + (first_code + 1) * hold - 8 * period
  echo "corner codes: test code $&test_code, codes $&first_code to $&last_code"

  alterparam vdd=$&corner_vdd
  alterparam vdrain=$&corner_vdrain
  reset
  option temp=$corner_temp
  set nostepsizelimit
  stop when time = $&corner_fine_from
  tran 20p $&corner_stop
  unset nostepsizelimit
  resume
  delete all
  rusage time tranpoints traniter trancuts
  let gate0 = v(xcore.gate0)
  let gate1 = v(xcore.gate1)
  let gate2 = v(xcore.gate2)
  let gate3 = v(xcore.gate3)
end
wrdata drive.txt trim0 trim1 trim2 gate0 gate1 gate2 gate3
.endc
