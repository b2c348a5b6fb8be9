* On-core vdrv decoupling
.subckt supply_decap vdrv vss

* 40 x 1.27 pF of MIM behind a 1.7 ohm res_generic_po (28 x 1 um, 48 ohm/sq). Bare, the 1 nH,
* 0.2 ohm bond wire and the 51 pF rang at 708 MHz with a Q of 21 (99 ohm peak); the series resistor
* damps that to a Q of 2.3 at tt (1.8 with resistors and capacitors high, 2.7 low; 11 ohm peak),
* from an AC run of the bond wire and this cell. In the pa bench at tt vdrv stays within 3.15 to
* 3.39 V (231 mV peak to peak, as with the bare MIM; the 868 MHz part falls from 98 to 76 mV).
* Top plate on the resistor side, bottom plate on vss.
xrdamp vdrv damp sky130_fd_pr__res_generic_po w=28 l=1
xcap damp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=40

.ends supply_decap
