* duty trim starving reference: loop phase margin from a small current step
* ngspice can't open the loop inside the cell without an ideal probe in it, so we step a small
* current into the loop's high-impedance node and read the closed-loop response of the reference
* voltage. Its overshoot gives the damping, and so the phase margin of an equivalent two-pole loop.
.param vdd=3.3 vdrain=1.5
.include ../circuits/duty_trim.spice
.include ../circuits/quiet_rail.spice
.include ../circuits/supply_decap.spice
.include ../circuits/driver_taper.spice
.include ../circuits/squarer.spice

vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdrv 0.2
xdecouple vdrv 0 supply_decap
xrail vdrv quiet 0 quiet_rail

rin in 0 1k
ren vdrv en 1k
rtrim2 vdrv trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
xtrim in trimmed trim0 trim1 trim2 en quiet vdrv 0 duty_trim
xtaper trimmed split vdrv 0 driver_taper

* the squarer shares the quiet rail and draws its current with RF present
vrf source 0 sin(0 0.632 433.92meg)
rsource source rf_in 50
xsquarer rf_in square vdrv quiet 0 squarer
cw_square square 0 4f

* 200 nA into the loop node at 1000 ns, once the squarer has settled, with a 1 ns edge
.param step_current=600n
istep 0 xtrim.vloop pwl(0 0 1000n 0 1001n {step_current})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xtrim.vref
tran 0.5n 2000n
let vref = v(xtrim.vref)
wrdata reference_loop.txt vref

* The same run without the step. The squarer's slow wander on the quiet rail is the same in both,
* so the difference is the loop's own response.
alterparam step_current=0
reset
delete all
save xtrim.vref
tran 0.5n 2000n
let vref = v(xtrim.vref)
wrdata reference_still.txt vref
.endc
.end
