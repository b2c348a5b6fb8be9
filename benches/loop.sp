* squarer self-bias loop phase margin
.param vdd=3.3 vdrain=1.5
.include ../circuits/squarer.spice
.include ../circuits/supply_decap.spice
.include ../circuits/quiet_rail.spice

* vdrv through the bond wire
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdrv 0.2
xdecouple vdrv 0 supply_decap

* rf_in port terminated, no RF
vrf source 0 0
rsource source rf_in 50

* The squarer runs from its quiet rail. Its enable is held high here, because with no RF
* rf_detect would hold run low and the bias at vss.
xrail vdrv quiet 0 quiet_rail
xsquarer rf_in out vdrv quiet 0 squarer

* test currents into the two loop nodes
* We inject a current into bias and then into stage1 by their hierarchical names and take the 2x2
* impedance matrix (z_xy is the response at x to a current at y). Every path between the two nets is
* reciprocal except the transconductance of the first stage's inverter units, so the loop gain of Rf
* around the first stage is the return ratio z_bs*(z_bs - z_sb)/(z_bb*z_ss - z_bs^2).
ibias 0 xsquarer.bias dc 0 ac 1
istage1 0 xsquarer.stage1 dc 0 ac 0

.control
set num_threads=1
save v(xsquarer.bias) v(xsquarer.stage1)

ac dec 50 10k 10g
let z_bb = v(xsquarer.bias)
let z_sb = v(xsquarer.stage1)

alter ibias acmag=0
alter istage1 acmag=1
ac dec 50 10k 10g
let z_bs = v(xsquarer.bias)
let z_ss = v(xsquarer.stage1)

let loop = z_bs*(z_bs - ac1.z_sb)/(ac1.z_bb*z_ss - z_bs*z_bs)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)

* unity crossing, interpolated on log frequency
let k = 0
let last = length(loop_mag) - 1
while (loop_mag[k] ge 1) and (k lt last)
  let k = k + 1
end
let m1 = ln(loop_mag[k-1])
let m2 = ln(loop_mag[k])
let x = m1/(m1 - m2)
let f1 = real(frequency[k-1])
let f2 = real(frequency[k])
let unity_gain_hz = exp(ln(f1) + x*(ln(f2) - ln(f1)))
let phase_margin_deg = 180 + loop_phase[k-1] + x*(loop_phase[k] - loop_phase[k-1])
print unity_gain_hz
print phase_margin_deg
.endc
.end
