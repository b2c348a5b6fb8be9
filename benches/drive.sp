* drive chain: duty trim sweeps at the test condition and at the corner, gate duty and skew
.include ../circuits/pa_core.spice

.param vdd=3.3 vdrain=1.5
* KLU gives the default solver's figures to the printed digits (the shunt reading 2 fF higher); its time saving was within the run-to-run scatter
.options klu
.param period=2.30457n
.param hold={4*period}
* the squarer's bias settles from rest within about 0.3 points of duty in 300 ns on ss
.param search=300n
.csparam corner_supply={vdd}
.csparam corner_drain={vdrain}

* drive supply through the bond wire
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdrv 0.2

* 0 dBm available from 50 ohm
vrf source 0 sin(0 0.632 433.92meg)
rsource source rf_in 50

* static pins from 1 kohm
ven en_source 0 {vdd}
ren en_source en 1k
vctrim0 ctrim0_source 0 0
rctrim0 ctrim0_source ctrim0 1k
vctrim1 ctrim1_source 0 0
rctrim1 ctrim1_source ctrim1 1k
vctrim2 ctrim2_source 0 {vdd}
rctrim2 ctrim2_source ctrim2 1k

* duty codes 0 to 7, each held for four carrier periods, as a binary count
vtrim0 trim0_source 0 pulse(0 {vdd} {search+hold} 100p 100p {hold-100p} {2*hold} 4)
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 pulse(0 {vdd} {search+2*hold} 100p 100p {2*hold-100p} {4*hold} 2)
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 pulse(0 {vdd} {search+4*hold} 100p 100p {4*hold-100p} {8*hold} 1)
rtrim2 trim2_source trim2 1k

xcore rf_in trim0 trim1 trim2 ctrim0 ctrim1 ctrim2 en drain vdrv 0 pa_core

* drain held by the feed coil and the class-E load
vdrain vdrain 0 {vdrain}
lfeed vdrain feed 82.5n
rfeed feed drain 7.5
rload drain load 307.1
cload load 0 20p

* search ends at search + 8 hold = 373.75 ns
* A 20 ps largest step reads the duty within 0.02 points and the skew within 0.02 ps of a 5 ps
* step (ss_hot, extracted output stage) in a quarter of the time.
.tran 10p 373.75n 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save trim0 trim1 trim2 xcore.gate0 xcore.gate1 xcore.gate2 xcore.gate3
* reset evaluates .csparam again, so the corner's supplies are copied first
set corner_temp = $temp
let corner_vdd = corner_supply
let corner_vdrain = corner_drain
let at_test = (corner_vdd eq 3.3) and (corner_vdrain eq 1.5) and ($temp eq 27)

* The code is found once at the test condition (3.3 V, 1.5 V, 27 C) and then held, so the corner's own
* sweep is read at the test condition's code. Mismatch stays the same across reset.
if at_test
  run
else
  alterparam vdd=3.3
  alterparam vdrain=1.5
  reset
  option temp=27
  run
  rusage time tranpoints traniter trancuts
  let gate0 = v(xcore.gate0)
  let gate1 = v(xcore.gate1)
  let gate2 = v(xcore.gate2)
  let gate3 = v(xcore.gate3)
  wrdata drive_test.txt trim0 trim1 trim2 gate0 gate1 gate2 gate3
  alterparam vdd=$&corner_vdd
  alterparam vdrain=$&corner_vdrain
  reset
  option temp=$corner_temp
  run
end
rusage time tranpoints traniter trancuts
let gate0 = v(xcore.gate0)
let gate1 = v(xcore.gate1)
let gate2 = v(xcore.gate2)
let gate3 = v(xcore.gate3)
wrdata drive.txt trim0 trim1 trim2 gate0 gate1 gate2 gate3
if at_test
  wrdata drive_test.txt trim0 trim1 trim2 gate0 gate1 gate2 gate3
end
.endc
