* squarer phase-noise floor at 10 MHz offset, an estimate from .noise
* ngspice has no periodic noise analysis, so we hold the chain at its switching threshold and run
* .noise there. The output noise of the duty_trim stand-in is referred to the bias node, divided by
* the squared slope of the carrier on bias at the crossing (a timing jitter density), and multiplied
* by the squared carrier frequency in rad/s. The floor is half of that phase density, in dBc/Hz.
* We read the noise 10 MHz above the carrier, because that is what the crossings turn into phase
* at a 10 MHz offset. Noise near DC on bias moves the two edges apart and mostly changes the duty.
.param vdd=3.3 vdrain=1.5
.include ../circuits/squarer.spice
.include ../circuits/supply_decap.spice

* duty_trim input stand-in
.subckt trim_stub in out vdrv vss
xmn out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp out in vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends trim_stub

* vdrv through the bond wire
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdrv 0.2
xdecouple vdrv 0 supply_decap

* rf_in from 50 ohm, noise input
vrf source 0 dc 0 ac 1
rsource source rf_in 50

xsquarer rf_in out vdrv vdrv 0 squarer
xtrim out trim_out vdrv 0 trim_stub
cw_out out 0 5f

* threshold servo
* A DC servo into bias holds the stub output at vdd/2, so every stage of the squarer and the stub
* sit at their own thresholds. Its elements are noiseless, and the inductor and capacitor open it
* far below the noise band.
vmid mid 0 {vdd/2}
lhold trim_out hold 1meg
chold hold 0 1
gservo 0 xsquarer.bias mid hold 100u

.control
set num_threads=1
* KLU breaks .noise
option sparse
op

* output noise at 10 MHz and at the upper 10 MHz sideband
noise v(trim_out) vrf lin 2 10meg 443.92meg 1
setplot previous
let density = onoise_spectrum[1]
set out_density = $&density

* feedback resistor share of the output noise power, a check that the poly model is noisy
let resistor = onoise_r.xsquarer.xrf.rbody^2 + onoise_r.xsquarer.xrf.rhead^2
let share_low = 100*resistor[0]/onoise_spectrum[0]^2
let share_high = 100*resistor[1]/onoise_spectrum[1]^2
echo "feedback resistor share of output noise power in percent at 10 MHz and 443.92 MHz: $&share_low $&share_high"

* carrier amplitude on bias, and gain from bias to the stub output
* Control variables carry the results across plots.
ac lin 1 433.92meg 433.92meg
let amplitude = 0.632*mag(v(xsquarer.bias))
set bias_amplitude = $&amplitude
ac lin 1 443.92meg 443.92meg
let gain = mag(v(trim_out)/v(xsquarer.bias))
set bias_gain = $&gain

let omega = 2*pi*433.92e6
let bias_density = $out_density/$bias_gain
let slope = omega*$bias_amplitude
let jitter_density = (bias_density/slope)^2
let phase_density = omega^2*jitter_density
let floor_dbc_hz = 10*log10(phase_density/2)
print floor_dbc_hz
.endc
.end
