* output stage alone: switch current against gate and drain voltage, and on-resistance at 13 mA
.include ../circuits/output_stage.spice

.param vdd=3.3
.csparam supply={vdd}

vsupply vdrv 0 {vdd}

* inputs and trim pins low from 1 kohm, as in benches/switch.sp
vlow low 0 0
rin0 low in0 1k
rin1 low in1 1k
rin2 low in2 1k
rin3 low in3 1k
rctrim0 low ctrim0 1k
rctrim1 low ctrim1 1k
rctrim2 low ctrim2 1k

* the four gate groups on one node
xstage in0 in1 in2 in3 ctrim0 ctrim1 ctrim2 gate gate gate gate drain vdrv 0 output_stage

* Gate and drain forcing
* Both resistors are open for the on-resistance, where the last stages hold the gates at vdrv and
* idrain sets the drain, and are set to 1 mohm for the table. The table's gate then fights the last
* stages' PMOS, and its drain is off the grid by under 1 mV at -1 V (0.2% of the diode current).
vgate gate_force 0 0
rgate gate_force gate 1e12
vsweep drain_force 0 0
rdrain drain_force drain 1e12
idrain 0 drain 13m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save gate_force drain_force drain vsweep#branch

op
let ron_ohm = v(drain) / 13m
print ron_ohm
echo "ron_ohm = $&ron_ohm" > model_switch_ron.txt

* drain inner, gate outer; each stop sits half a step past the last point
alter rgate = 1m
alter rdrain = 1m
alter idrain dc = 0
let gate_stop = supply + 0.05
dc vsweep -1.0 7.025 0.05 vgate 0 $&gate_stop 0.1
let gate_volts = v(gate_force)
let drain_volts = v(drain_force)
let sweep_current = i(vsweep)
wrdata model_switch.txt gate_volts drain_volts sweep_current
.endc
.end
