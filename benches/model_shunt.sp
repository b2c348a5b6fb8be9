* output stage alone: drain capacitance at the carrier against drain bias, every ctrim code
.include ../circuits/output_stage.spice

.param vdd=3.3
.csparam supply={vdd}

vsupply vdrv 0 {vdd}

* inputs at vdd, so the last stages hold the gates low
vhigh high 0 {vdd}

* ctrim code, set by the control block
vctrim0 ctrim0 0 0
vctrim1 ctrim1 0 0
vctrim2 ctrim2 0 0

xstage high high high high ctrim0 ctrim1 ctrim2 gate0 gate1 gate2 gate3 drain vdrv 0 output_stage

* drain bias with 1 V of small signal; vprobe carries the current into the drain
vbias bias 0 dc 0 ac 1
vprobe bias drain 0

.control
set num_threads=1
save drain vprobe#branch
let top = supply
echo "code drain_volts frequency current_re current_im drain_re drain_im" > model_shunt.txt

let code = 0
while code < 8
  let level = top * (code - 2 * floor(code / 2))
  alter vctrim0 dc = $&level
  let level = top * (floor(code / 2) - 2 * floor(code / 4))
  alter vctrim1 dc = $&level
  let level = top * floor(code / 4)
  alter vctrim2 dc = $&level

  * -0.6 V to 7.0 V in 0.2 V steps
  let point = 0
  while point < 39
    let volts = -0.6 + 0.2 * point
    alter vbias dc = $&volts
    ac lin 1 433.92meg 433.92meg
    let current_re = real(i(vprobe))
    let current_im = imag(i(vprobe))
    let drain_re = real(v(drain))
    let drain_im = imag(v(drain))
    let hertz = real(frequency)
    echo "$&code $&volts $&hertz $&current_re $&current_im $&drain_re $&drain_im" >> model_shunt.txt
    destroy
    let point = point + 1
  end
  let code = code + 1
end
.endc
.end
