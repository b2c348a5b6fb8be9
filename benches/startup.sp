* squarer start-up from zero bias
.param vdd=3.3 vdrain=1.5
.include ../circuits/squarer.spice
.include ../circuits/duty_trim.spice
.include ../circuits/supply_decap.spice
.include ../circuits/quiet_rail.spice
.include ../circuits/rf_detect.spice

* vdrv ramp through the bond wire
vsupply supply 0 pwl(0 0 100n {vdd})
lbond supply bond 1n
rbond bond vdrv 0.2
xdecouple vdrv 0 supply_decap

* 0 dBm from 50 ohm, on from t=0
vrf source 0 sin(0 0.632 433.92meg)
rsource source rf_in 50

* en and the high trim bit follow the supply, reset code 4. The squarer and the trim take run
* from rf_detect, as in the core.
xrail vdrv quiet 0 quiet_rail
xdetect rf_in vdrv run vdrv 0 rf_detect
xsquarer rf_in square run quiet 0 squarer
xtrim square trimmed 0 0 vdrv run quiet vdrv 0 duty_trim
cw_square square 0 4f
cw_trimmed trimmed 0 4f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save square
* With no step limit the settle time reads the same to 0.1 ns as with a 5 ps step, in a tenth of the time.
set nostepsizelimit
tran 20p 500n uic
let out = v(square)
wrdata startup.txt out
.endc
.end
