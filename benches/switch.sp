* output stage: switch on-resistance with the inputs low, so the last stages hold every gate at vdrv
.param vdd=3.3

vsupply vdrv 0 {vdd}

* inputs and trim pins low from 1 kohm
vlow low 0 0
rin0 low in0 1k
rin1 low in1 1k
rin2 low in2 1k
rin3 low in3 1k
rctrim0 low ctrim0 1k
rctrim1 low ctrim1 1k
rctrim2 low ctrim2 1k

xstage in0 in1 in2 in3 ctrim0 ctrim1 ctrim2 gate0 gate1 gate2 gate3 drain vdrv 0 output_stage

* 13 mA into the drain, twice the 6.7 mA drain supply current at 1.5 V, which is the switch's mean
* current over its on half-period
idrain 0 drain 13m

.control
set num_threads=1
save drain
op
let ron_ohm = v(drain) / 13m
print ron_ohm
.endc

.end
