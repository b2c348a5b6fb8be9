* drive chain phase-noise floor at 10 MHz offset and gate-edge jitter density, an estimate from .noise
* ngspice has no periodic noise analysis, so we hold the whole drive chain at its switching threshold
* and run .noise there. The noise at the finger drivers' outputs is referred to the squarer's bias
* node and divided by the slope of the carrier on bias at the crossing, which gives the timing jitter
* density that the chain carries to the gate edges. Times the squared carrier frequency in rad/s it
* is a phase density, and the floor is half of that, in dBc/Hz.
* We read the noise 10 MHz above the carrier, because that is what the crossings turn into phase
* at a 10 MHz offset. Noise near DC on bias moves the two edges apart and mostly changes the duty.
.param vdd=3.3 vdrain=1.5
.param servo_gain=100u feed_bias=0 feed_ramp=0
.include ../circuits/quiet_rail.spice
.include ../circuits/squarer.spice
.include ../circuits/duty_trim.spice
.include ../circuits/driver_taper.spice
.include ../circuits/finger_driver.spice
.include ../circuits/supply_decap.spice

* vdrv through the bond wire
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdrv 0.2
xdecouple vdrv 0 supply_decap

* rf_in from 50 ohm, noise input
vrf source 0 dc 0 ac 1
rsource source rf_in 50

* the chain as wired in pa_core, with run high and the reset duty code 4
xrail vdrv quiet 0 quiet_rail
xsquarer rf_in square vdrv quiet 0 squarer
xtrim square trimmed 0 0 vdrv vdrv quiet vdrv 0 duty_trim
xtaper trimmed split vdrv 0 driver_taper
xfinger0 split finger0 vdrv 0 finger_driver
xfinger1 split finger1 vdrv 0 finger_driver
xfinger2 split finger2 vdrv 0 finger_driver
xfinger3 split finger3 vdrv 0 finger_driver
cw_square square 0 4f
cw_trimmed trimmed 0 4f
cw_split split 0 12f
cw_finger0 finger0 0 6f
cw_finger1 finger1 0 6f
cw_finger2 finger2 0 6f
cw_finger3 finger3 0 6f

* last stages
* The chain stops here, because the switch would conduct at threshold and the kit gives a fully-on nfet_g5v0d10v5 negative noise.
* Each finger driver carries its last stage's input capacitance at vdrv/2 instead, 0.56 pF at tt
* (AC run of the extracted output stage).
cstage0 finger0 0 0.56p
cstage1 finger1 0 0.56p
cstage2 finger2 0 0.56p
cstage3 finger3 0 0.56p

* mean of the four finger outputs, noiseless
bmean fingers 0 v={(v(finger0) + v(finger1) + v(finger2) + v(finger3)) / 4}

* threshold servos
* Two DC servos hold the chain at its thresholds. The first pushes current into bias until the trim's
* input buffer (in_buf) sits at vdd/2, which holds the squarer and the buffer at their trips. The
* second pushes current into the starved ramp until the finger outputs sit at vdd/2, which holds the
* ramp, the restoring inverter, the taper and the fingers at theirs. A single servo around the whole
* chain loses the operating point at some corners (ss_hot among them), because the ramp, where the
* two pools meet, adds too much DC gain to one loop. Both paths invert, hence the signs. The servo
* elements are noiseless, and each inductor and capacitor opens its loop far below the noise band.
* ibias and iramp, set in the control section, carry the bulk of each servo's current, so the
* proportional servos are left with microvolt offsets.
vmid mid 0 {vdd/2}
lbuffer xtrim.in_buf buffer_hold 1meg
cbuffer buffer_hold 0 1
gbias 0 xsquarer.bias buffer_hold mid {servo_gain}
ibias 0 xsquarer.bias dc {feed_bias}
lfingers fingers fingers_hold 1meg
cfingers fingers_hold 0 1
gramp 0 xtrim.ramp fingers_hold mid {servo_gain}
iramp 0 xtrim.ramp dc {feed_ramp}

.control
set num_threads=1
* KLU breaks .noise
option sparse

* servo currents
* Every analysis starts from a reset circuit, so each one repeats the same operating point search.
* Now and then the search still ends at a false point (a rail, or a transient op that leaves the
* servo capacitors where they started). Such a point is not used, and the search is tried again at
* another servo gain.
set feed_bias = 0
set feed_ramp = 0
set held = 0
foreach gain 100u 70u 140u 50u 200u
  if $held = 0
    alterparam servo_gain = $gain
    repeat 4
      reset
      op
      let buffer_offset = v(xtrim.in_buf) - v(mid)
      let finger_offset = v(fingers) - v(mid)
      let ramp_share = v(xtrim.ramp)/(2*v(mid))
      let unsettled = abs(v(buffer_hold) - v(xtrim.in_buf)) + abs(v(fingers_hold) - v(fingers))
      if unsettled > 1u or abs(buffer_offset) > 0.1 or abs(finger_offset) > 0.5 or ramp_share < 0.25 or ramp_share > 0.75
        break
      end
      if abs(buffer_offset) < 1m and abs(finger_offset) < 1m
        set held = 1
        break
      end
      let next_bias = $feed_bias + $gain*(v(buffer_hold) - v(mid))
      let next_ramp = $feed_ramp + $gain*(v(fingers_hold) - v(mid))
      set feed_bias = $&next_bias
      set feed_ramp = $&next_ramp
      alterparam feed_bias = $feed_bias
      alterparam feed_ramp = $feed_ramp
    end
  end
end

* operating point check
* The starved ramp must sit in the middle half of the supply. Near either rail one pool stops feeding it.
reset
op
let buffer_offset = v(xtrim.in_buf) - v(mid)
let finger_offset = v(fingers) - v(mid)
let ramp = v(xtrim.ramp)
let ramp_share = ramp/(2*v(mid))
let unsettled = abs(v(buffer_hold) - v(xtrim.in_buf)) + abs(v(fingers_hold) - v(fingers))
echo "operating point: in_buf $&buffer_offset V and finger outputs $&finger_offset V from vdd/2, starved ramp at $&ramp V"
echo "servo feeds into bias and ramp in A: $feed_bias $feed_ramp"
if unsettled > 1u or abs(buffer_offset) > 20m or abs(finger_offset) > 20m or ramp_share < 0.25 or ramp_share > 0.75
  echo "error: the servos did not hold the chain at its thresholds, so no figures are given"
  quit 1
end

* The noise and AC runs find their own operating point. The MOSFET states below must come back
* (within 1 mV) after each run, which shows that it landed on the point checked above.
setplot const
let point_buffer = @m.xtrim.xmbn.msky130_fd_pr__nfet_g5v0d10v5[vds]
let point_ramp = @m.xtrim.xmgn.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let point_finger = @m.xfinger0.xmn.msky130_fd_pr__nfet_g5v0d10v5[vds]
alias moved let moved = abs(@m.xtrim.xmbn.msky130_fd_pr__nfet_g5v0d10v5[vds] - const.point_buffer) + abs(@m.xtrim.xmgn.msky130_fd_pr__nfet_g5v0d10v5[vgs] - const.point_ramp) + abs(@m.xfinger0.xmn.msky130_fd_pr__nfet_g5v0d10v5[vds] - const.point_finger)

* output noise at 10 MHz and at the upper 10 MHz sideband
reset
noise v(fingers) vrf lin 2 10meg 443.92meg 1
moved
if moved > 1m
  echo "error: the noise run left the checked operating point, so no figures are given"
  quit 1
end
setplot previous
let density = onoise_spectrum[1]
set out_density = $&density

* feedback resistor share of the output noise power, a check that the poly model is noisy
let resistor = onoise_r.xsquarer.xrf.rbody^2 + onoise_r.xsquarer.xrf.rhead^2
let share_low = 100*resistor[0]/onoise_spectrum[0]^2
let share_high = 100*resistor[1]/onoise_spectrum[1]^2
echo "feedback resistor share of output noise power in percent at 10 MHz and 443.92 MHz: $&share_low $&share_high"

* carrier amplitude on bias, and gain from bias to the finger outputs
* Control variables carry the results across plots.
reset
ac lin 1 433.92meg 433.92meg
moved
if moved > 1m
  echo "error: the AC run at the carrier left the checked operating point, so no figures are given"
  quit 1
end
let amplitude = 0.632*mag(v(xsquarer.bias))
set bias_amplitude = $&amplitude
reset
ac lin 1 443.92meg 443.92meg
moved
if moved > 1m
  echo "error: the AC run at the sideband left the checked operating point, so no figures are given"
  quit 1
end
let gain = mag(v(fingers)/v(xsquarer.bias))
set bias_gain = $&gain

let omega = 2*pi*433.92e6
let bias_density = $out_density/$bias_gain
let slope = omega*$bias_amplitude
let jitter_density_s2_hz = (bias_density/slope)^2
let phase_density = omega^2*jitter_density_s2_hz
let floor_dbc_hz = 10*log10(phase_density/2)
echo "floor and gate-edge jitter density: an estimate from .noise"
print floor_dbc_hz
print jitter_density_s2_hz
echo "floor_dbc_hz = $&floor_dbc_hz" > noise.txt
echo "jitter_density_s2_hz = $&jitter_density_s2_hz" >> noise.txt
.endc
.end
