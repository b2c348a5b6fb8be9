* duty trim starving reference: start-up from zero with vdrv ramped
.param vdd=3.3 vdrain=1.5
.include ../circuits/duty_trim.spice
.include ../circuits/quiet_rail.spice
.include ../circuits/supply_decap.spice
.include ../circuits/driver_taper.spice
.include ../circuits/squarer.spice

* vdrv ramped in 100 ns through the bond wire
vsupply supply 0 pwl(0 0 100n {vdd})
lbond supply bond 1n
rbond bond vdrv 0.2
xdecouple vdrv 0 supply_decap
xrail vdrv quiet 0 quiet_rail

* input at rest, en and the high trim bit follow the supply through 1 kohm (reset code 4)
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xtrim.vbn xtrim.vbp xtrim.vbr vdrv
tran 1n 1500n uic
let vbn = v(xtrim.vbn)
let vbp = v(vdrv) - v(xtrim.vbp)
let vbr = v(xtrim.vbr)
wrdata reference_startup.txt vbn vbp vbr
.endc
.end
