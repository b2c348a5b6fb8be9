* dufclassedrive core: blocks and the wires between them
.include squarer.spice
.include duty_trim.spice
.include driver_taper.spice
.include finger_driver.spice
.include output_stage.spice
.include supply_decap.spice
.include quiet_rail.spice
.include rf_detect.spice

.subckt pa_core rf_in trim0 trim1 trim2 ctrim0 ctrim1 ctrim2 en drain vdrv vss

xrail vdrv quiet vss quiet_rail
xdetect rf_in en run vdrv vss rf_detect
xsquarer rf_in square run quiet vss squarer
xtrim square trimmed trim0 trim1 trim2 run quiet vdrv vss duty_trim
xtaper trimmed split vdrv vss driver_taper

* finger drivers, one per switch group
xfinger0 split finger0 vdrv vss finger_driver
xfinger1 split finger1 vdrv vss finger_driver
xfinger2 split finger2 vdrv vss finger_driver
xfinger3 split finger3 vdrv vss finger_driver

xoutput finger0 finger1 finger2 finger3 ctrim0 ctrim1 ctrim2 gate0 gate1 gate2 gate3 drain vdrv vss output_stage
xdecap vdrv vss supply_decap

* wire estimates between blocks
cw_square square vss 4f
cw_trimmed trimmed vss 4f
cw_split split vss 12f
cw_finger0 finger0 vss 6f
cw_finger1 finger1 vss 6f
cw_finger2 finger2 vss 6f
cw_finger3 finger3 vss 6f

.ends pa_core
