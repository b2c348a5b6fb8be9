# Design notes

Failures met while building the core, each with its cause and the fix. Figures name the run that made them. "Scratch" runs are block-level ngspice decks run by hand at one corner and are not part of CI.

## Output stage

**The lossy optimum of the shunt capacitance is 0.655 pF, not 0.75 pF.** With the fixed MIM sized for a 0.75 pF total, every code left the turn-on voltage above 10% at tt. The switch's gate-drain capacitance (0.18 pF at 0 V gate, 0.38 pF at 0.5 V) lifts the drain by 15 to 22 mV/ps while the gate rises from 0.1 V to 1.0 V, so the drain has to swing below zero before the gate reaches its threshold. That needs less capacitance than the linear steady state of the design review predicted. The fixed MIM was cut to 9.9 x 9.9 um (202 fF), which puts the least turn-on voltage at code 4 at tt (8.5% at 50% duty, 655 fF in all, scratch ctrim sweep at tt with a 1.0 V threshold).

**A 0.03 pF trim unit ran out of range at ff_hot.** The low MIM and junctions at ff_hot wanted code 7 or more. The unit was raised to 43 fF (4.5 x 4.5 um slices of 1, 2 and 4 units), which covers -22% to +17% of the nominal total at tt.

**Narrow trim switches cost turn-on voltage.** A slice's switch resistance delays the slice's share of the discharge. At tt and 50% duty the best turn-on voltage was 12.7% with 12, 24 and 48 um switches and 7.6% with 24, 48 and 96 um ones, which were kept (about 94, 47 and 23 ohm).

**An off slice floats.** Its node follows the drain from about -0.45 V to 5.2 V at tt, so the trim switch's drain and the MIM's top plate face the slice node and the bottom plate sits on the drain, where its substrate capacitance adds to the shunt capacitance harmlessly. The lowest the node reaches is -0.73 V (ff_hot start-up), the same as the switch's own drain diode.

**Trim pins bounce through their gate-drain capacitance.** Driven from 1 kohm, an off trim switch's gate moves by up to 0.49 V as the drain swings (ff_hot, code 0). The effect on the figures at the chosen codes was under 0.3 points, so the benches keep a 1 kohm pin drive, as a logic output would give.

**A 5 V nfet of 18 um in 3 fingers stops ngspice.** The kit's continuous model gives a negative pclm for some widths with several fingers (seen at 16, 18 and 20 um). Each device size in the cells was simulated once to check that none lands there.

**Without neutralization no capacitance code met both the peak and the turn-on rule.** With the first cut's bank only code 7 stayed under 3.85 times vdrain (3.78), and its turn-on voltage was 13.4% at the duty code and 16.2% one code shorter (scratch ctrim sweep at tt). A finer bank of the same total left every code under the peak bound at 12.9% or more. The switch's gate-drain capacitance lifts the drain while the gate rises to threshold, so we added one 30 fF cap_mim_m3_1 from each last stage's input, which moves opposite to its gate, to the drain. At 0.764 pF in all the drain at turn-on moved by +0.20, +0.006 and -0.08 V with 0, 20 and 30 fF a finger, and with 30 fF the same code read 3.68 times vdrain and 1.5% (scratch runs at tt). 30 fF slightly over-neutralizes, which puts the shorter and the longer duty code on either side of zero.

**The bank is now seven identical units.** Each unit is a 41 fF MIM on a 24 um switch, bit 0 switches one unit, bit 1 two and bit 2 four, so both the capacitance and the switch resistance are exactly 1:2:4. An off unit still adds its MIM in series with the switch's drain junction, so a step is about 32 fF at tt, 3.5% of the peak.

**A longer duty raised the turn-on voltage faster than a shorter one.** The trim moves mostly the rising gate edge (5 to 8 degrees of carrier a code against about 1 degree for the falling edge), so a longer duty turns the switch on earlier, before the drain has come down. With the search reading the duty code and one code shorter, ss dies took one capacitance code more and read 21.8% at ss_hot with the gate duty at 53.3% (pa bench at ss_hot). The search now also reads one duty code longer and takes the least worst of the three, and ss_hot read 9.38% with the same drive chain (pa bench, first-cut squarer, schematic output stage).

**The drawn drain carries about 85 fF more than its wire estimate.** The extracted drain has 105 fF to vss against the 20 fF estimate, most of it between the kit's own source and drain stripes, so the search moved from code 3 to code 1 at tt. The fixed MIM was cut from 11.25 to 7.2 um, which brings the chosen code back to 3 at tt with 0.79 pF in all (pa bench at tt on the extracted cell).

**An undamped decoupling rang at 708 MHz.** The 51 pF of MIM behind the 1 nH bond wire had a Q of 21.5 (99 ohm peak). A res_generic_po of about 1.7 ohm in series with the MIM brings the Q to 1.8 to 2.7 over the passive corners (AC runs of the bond wire and the cell). res_high_po would need about 25 wide units in parallel for a few ohms, so the kit's generic poly is used there. The carrier ripple on vdrv stays at about 230 mV peak to peak at tt, with the 868 MHz part down from 98 to 76 mV.

**The shunt MIMs ran above the kit's 5.0 V model range.** The fixed MIM and every switched-in trim unit carried the whole drain, 5.63 V at tt with vdrain at 1.5 V and 6.32 V at ff_hot with vdrain at 1.65 V (pa bench, CI run of 2026-12-23), while the kit's cap_mim_m3_1 model is valid from 0 to 5.0 V across its plates (SKY130 device details, MiM capacitor). Each of them is now two MIMs in series of twice the capacitance, with an equal res_high_po bleed across each half, so that the pair is a compensated divider and each half carries about half of the drain. The largest voltage across any MIM, read from scratch copies of the pa deck that also write the middle nodes (settled periods, and in brackets from the start of the run):

| MIM | tt, vdrain 1.5 V | ff_hot, vdrain 1.65 V |
|---|---|---|
| Fixed pair, drain half | 3.25 V | 3.52 V |
| Fixed pair, vss half | 2.49 V | 2.68 V |
| Trim unit switched on, either half | 3.02 V | 3.28 V |
| Trim unit switched off, either half | 1.12 V | 1.24 V |
| Neutralizing MIM, input to drain | 2.96 V (3.69 V) | 3.19 V (3.97 V) |

The readings come from scratch copies of the pa runs at tt and at ff_hot (vdrain 1.65 V) of 2026-12-24 on this drawing, with the drain peaking at 5.73 and 6.19 V. The fixed pair's drain half carries 57% of the drain, because the two bleeds' body capacitance (6.5 fF) on fixed_mid is large against its 27 fF halves. Note that each scratch copy took a different capacitance code from the signoff run of the same deck (2 against 3 at tt, 5 against 4 at ff_hot). The copies differ only by a 0 V probe in the output stage's vdrv and the saved vectors, and the search's peaks agree within 0.2%, but its turn-on readings one duty code longer moved by up to 10 points of vdrain, so the table's trim units are at those codes. The neutralizing MIMs stay as they were. They see the drain less the last stage's input, which is high while the drain peaks.

**The pairs and their bleeds added capacitance to the drain twice.** With fixed halves of 10.24 um (108 fF as a pair, the old value) the search took code 1 at tt with 0.795 pF in all, because the trim units' drain halves put twice the old bottom-plate area on the drain (pa run at tt, first drawing of the pairs). Halves of 6.4 um brought tt back to code 3 with 0.783 pF. The kit's res_high_po model then puts the body's capacitance at the two ends of each bleed (3.3 fF an end for 187 kohm), so doubling the bleeds moved tt to code 2 with 0.795 pF, and the fixed halves are now 3.5 um (pa runs at tt of 2026-12-23 and 24).

**Bleeds of 92 kohm cost 0.9 points of drain efficiency.** A bleed across each half loads the pair with the drain's DC and its whole swing, about 35 uW for an on pair. The drawn core read 66.98% at tt against 67.9% before the pairs (pa run at tt, code 3), and the bleeds took 116 uW at tt in a scratch copy of the same deck at code 2. With 187 kohm the same drawing read 67.72% at code 2 (pa run at tt), and with the fixed halves cut to 3.5 um the bleeds take 60 uW at tt (scratch copy at code 2).

**One bleed per pair to the drain let the off slices reach the switch's diode.** A single 184 kohm bleed from each middle node to the drain takes only half of the drain swing (23 uW in all at tt), but an off unit's slice then floats again and swung from -0.56 V to 3.6 V at tt. The drain efficiency read 66.45% at tt at code 3 against 66.98% with a bleed across each half (pa runs at tt), so the bleed across each half was kept. With it, an off slice sits at the drain's DC and swings from about 0.3 V to 4.4 V. The lower half of a pair with one bleed would also carry the drain's DC, 3.5 V at tt against 3.0 V.

**What the pairs cost.** With the 3.5 um fixed halves, the 187 kohm bleeds, the wider drain plates and the vdrv straps, one pa run at each of three corners (signoff sim with nominal samples, 2026-12-24) read:

| Corner | Code | Shunt | Output power | Drain efficiency | Turn-on | Peak drain |
|---|---|---|---|---|---|---|
| tt, vdrain 1.5 V | 3 | 0.787 pF | 8.58 dBm | 67.5% | 0.90% | 5.59 V |
| ss_hot, vdrain 1.35 V | 1 | 0.793 pF | 7.55 dBm | 66.2% | 1.41% | 4.98 V |
| ff_hot, vdrain 1.65 V | 4 | 0.752 pF | 9.47 dBm | 66.9% | 2.17% | 6.32 V |

Before the pairs the CI run of 2026-12-23 read 8.60 dBm and 67.9% at tt, 7.49 dBm and 66.4% at ss_hot, and 6.32 V of peak at ff_hot with vdrain at 1.65 V, so the 7 dBm row keeps its margin. The ss_hot die now takes code 1, one code lower than the ss dies of that run.

## Output stage layout

**The kit's generators draw in Magic's current units.** With `units microns` set before a later `gencell_makecell`, an 8-finger NMOS came out 3 um wide with no guard ring. The script makes every device before it changes units. A Tcl procedure named `snap` did the same kind of damage, because it replaced a Magic command that the generators call.

**An odd finger count adds drain junction.** Segments of 5 fingers of 5 um end on a drain stripe, which gives each group 26.1 um2 of drain area against the schematic's 21.75. Segments of 6 fingers of 6.25 um end on sources on both sides, and the extracted on-resistance at ss_hot went from 4.93 to 4.89 ohm.

**A metal2 drain plate over the source stripes added about 53 fF.** The first drawing, with that plate and a wide metal3 spine under the trim units, had 158 fF from drain to vss. The drain now rises through one short via stack per stripe to narrow metal3 and metal4 plates, which gives 105 fF.

**Wiring resistance is not extracted.** The configurations extract capacitance only. In a scratch copy with `parasitics = "rc"` the on-resistance read 4.88 ohm at tt and 6.19 ohm at ss_hot against 3.60 and 4.89 ohm with capacitance only, with about 11 mV of the 17 mV at 13 mA on vss inside the rows. `make rc` now repeats that reading and adds the drive bench. On the same drawing it read the skew at 19.5 ps at tt and 19.2 ps at ss_hot against 0.42 and 0.54 ps with capacitance only, because gates 2 and 3 rise about 17 to 19 ps late on the long vdrv strap (doc/wiring_resistance.md). This is listed in signoff/pending.

**DRC and LVS faults met while drawing.** Via1 on the kit's 0.23 um stripes failed the one-direction enclosure rule, so the metal1 is widened to 0.26 um at each via stack. A 3.5 um source bus 0.21 um from a guard ring's metal1 broke the wide-metal spacing rule (met1.3b), so the buses now cover those strips. Metal3 within 1.34 um of a MIM in another cell broke capm.11 even where it was connected, and the gaps were widened. LVS once found the drain shorted to vss because the fixed MIM had been placed mirrored, which put its bottom-plate metal4 against the drain link.

**A pair's two halves need 1.34 um of space in Magic.** With 1.1 um of metal3 between a unit's drain half and slice half, Magic's capm.11 counted each half's bottom plate as unrelated metal3 beside the other half's MIM (14 errors in `signoff run` of signoff/output_stage.toml). The gap is now 1.25 um. The narrow notch between the last unit's drain half and the fixed pair's lower half broke Magic's wide-metal spacing (met3.3c), so the two are joined to their full height on metal3.

**The bleeds set the size of the shunt row.** Each 187 kohm bleed is a 5 x 38 um snake of 0.35 um res_high_po (extracted l = 186.36 um), and a pair's two bleeds stand side by side under its MIMs, so a unit's column is 12.6 um wide and 40 um tall. The row is 103 um wide and the cell grew from 132 x 55 um to 136 x 84 um. The row extends beyond the vss buses over the upper last stages, so the two walls that tie its top rail to row 1's bus stand between columns where no ctrim gate bar crosses. Note that netgen does compare the bleeds' lengths, so the schematic carries the extracted l.

**vdrv reached the right-hand last stages through one pin.** The single vdrv pin on the left fed the right-hand stages through a 1 um met2 tie about 180 um long. Each side now has its own vdrv pin and a 3 um met1 strap, and row 0's vss bus has a pin at each end and in the middle. The figures behind every strap are in the comments of layout/output_stage.tcl: a last stage draws 0.58 mA average and 2.4 mA rms from vdrv at tt and 0.67 and 2.7 mA at ff_hot, and the drain pin carries 7.9 mA average and 13.4 mA rms at ff_hot (scratch copies of the pa deck with a probe in the output stage's vdrv, tt and ff_hot with vdrain at 1.65 V). The old straps were within the kit's met1 and met2 figures too (2.8 mA/um average and 6.1 mA/um rms, sky130_fd_sc_hd technology LEF at Tj = 90 C), but the tie ran at 4.8 mA/um rms at tt. Wiring resistance is still not extracted, as noted above.

**Most of the wiring resistance was in the vss return.** We split the 5.41 ohm that the switch read at tt with wiring resistance on the drawing of d67de93 with an operating point of the RC netlist of build/rc_switch_base at 13 mA, reading the terminals of every switch finger. The fingers' drains sat 0.43 ohm below the drain pin (0.32 to 0.54 ohm over the 96 fingers), the fingers took 3.61 ohm, and their sources sat 1.37 ohm above vss (0.99 to 1.80 ohm). The bench ties vss to one port node, which Magic's extraction puts at the right-hand vss pin. Its label was on the bus's metal1, and the extraction joined it to the net through a single 0.45 ohm resistor along the metal2, so about 6 mV of the 18 mV sat in that one piece. Row 0's bus lost about 6 mV more along the array, and row 1's current also crossed its own bus and the walls.

Both buses now carry metal3 and metal4 over their whole length. Row 0's are 5.95 um wide and reach down over the vdrv tie. Row 1's are 4.45 um wide and open for 1 um on either side of the drain strap to the shunt row. The walls carry metal4 above and below the band of the gate feeds, and the three vss pins are on metal4. In the same reading of build/rc_switch the source side is now 0.75 ohm (0.51 to 1.15 ohm), after 1.20 ohm with the pins still on metal1. Row 0's bus stays within 3.2 mV of the pin at 13 mA, but its fingers' source terminals sit 8.4 to 10.2 mV above the pin. Most of that remainder is inside the devices as Magic extracts them. Each source terminal joins its metal1 stripe through about 173 ohm in the extracted netlist, close to the 185 ohm that the tech file gives one diffusion contact, and no routing reaches it. The drain side is unchanged at 0.43 ohm. The wiring still adds 33% at tt and 25% at ss_hot against the bound of 10%.

| Drawing | Run folder | tt | ss_hot |
|---|---|---|---|
| d67de93, wiring resistance | build/rc_switch_base | 5.413 ohm | 6.724 ohm |
| metal3 and metal4 on the buses and walls, pins on metal1, wiring resistance | build/rc_switch_a | 5.242 ohm | 6.552 ohm |
| as drawn now, wiring resistance | build/rc_switch | 4.789 ohm | 6.094 ohm |
| as drawn now, capacitance only | build/c_switch | 3.598 ohm | 4.891 ohm |

Every row is `signoff sim benches/rc.toml switch --corner tt,ss_hot --samples 0`, with `-D parasitics=c` for capacitance only. The capacitance-only figures match the 3.60 and 4.89 ohm that `make rc` read on the previous drawing. The drain net gained 2.5 fF (196.8 to 199.2 fF, of which 109.1 to 111.8 fF to vss) in a scratch Magic extraction of both drawings with signoff's capacitance settings.

One pa run at tt on each drawing through the merged netlist (`make merged`, then `signoff sim signoff/dufclassedrive.toml pa --corner tt --samples 0 --at vdrain=1.5`) shows that the capacitance codes held.

| Drawing | Run folder | pout_dbm | drain_efficiency_pct | turn_on_pct | ctrim_code | shunt_pf |
|---|---|---|---|---|---|---|
| d67de93 | build/pa_tt_base | 8.578 | 67.52 | 0.90 | 3 | 0.7872 |
| as drawn now | build/pa_tt | 8.570 | 67.53 | 0.48 | 3 | 0.7896 |

## Drive chain

**A series-switched starved inverter lost its trim.** With the current pools switched in series with the ramp node, each idle pool charged to its rail and dumped that charge onto the ramp at the next edge, which swamped the starved part of the delay (the span moved from 7 to 46 points when the unit current was halved, scratch runs at tt). Each pool is now steered between the ramp and a dump node by a differential pair. The pools then draw current all the time, so the duty trim takes about 220 uA from vdrv at idle (scratch runs at the four corners).

**A (vdrv - Vgs)/R starving bias spread the span by about 1.4 times over the corners.** It was replaced by a Vgs/R reference, whose span moves by 1.12 times from ss_hot to ff_hot (13.0 to 14.5 points, scratch trim sweeps at the four corners).

**Multi-finger devices do not carry nf times the current of one finger.** The kit picks a transistor's model bin from its total width, so an nfet of w=1 nf=8 carries 1.71 times the current of eight separate 1 um fingers at tt and 2.17 times at ss_cold (scratch DC runs). The duty trim's ratioed legs and mirrors are therefore built from repeated single-finger units. The ctrim switches of the output stage still use 4, 8 and 16 fingers, so their resistances are not exactly in the ratio 1:2:4.

**The split node was slow.** With a last taper stage of 36/108 um the split-node edges were 188/207 ps at tt. It was raised to 60/180 um, which gives 136/141 ps at tt and 174/181 ps at ss_hot.

## Duty drift

**The first cut's drift came from the squarer and from the trim stage's own threshold.** We ran the whole chain at trim code 4 with the drain held through the feed coil and 307 ohm, the bond wire and the quiet rail in place, and read the duty at the squarer output, at the trim output and at the gates (scratch deck run through `signoff sim` at tt, ss_cold and ff_hot with `--at vdd=3.0,3.3,3.6` and `--at temp=-40,85`, and at ss_cold, ss_hot and ff_hot as they stand). From the test condition on the same process to the corner, in points at the gates:

| Share | ss to ss_cold | ss to ss_hot | ff to ff_hot |
|---|---|---|---|
| Squarer output | +1.03 | +2.01 | -1.52 |
| Trim stage, measured in the chain | -0.10 | +0.88 | -0.31 |
| Taper, finger drivers and last stages | -0.26 | -0.07 | +0.19 |
| Gates, total | +0.67 | +2.82 | -1.64 |

The squarer moved about 1.8 points for each 0.3 V of vdrv (at tt, 47.8%, 49.6% and 51.4% at 3.0, 3.3 and 3.6 V).

**Within the chain the squarer's slow edge hid part of the trim stage's drift.** The squarer's output rose in 340 to 480 ps and fell in 170 to 240 ps, and the steering pairs switched on their own NMOS and PMOS thresholds. Driven instead from a clean 150 ps clock (scratch deck of the trim stage and the taper), the first cut's trim stage moved 0.55 points from 3.3 V to 3.0 V and 0.5 points from 27 C to 85 C at code 4 on ss, 1.02 points at ss_hot in all. An input buffer of two inverters in front of the steering pairs brought the in-chain figure at ss_hot from 0.88 to 0.38 points, but the clean-clock figure stayed at 1.06 points.

**The trim stage's drift came from its restoring threshold on a slow ramp.** With fifteen always-on units a side, each starved edge took about 380 ps to reach the restoring gate's threshold, so the duty moved about 0.05 points per millivolt of threshold shift against the ramp's midpoint. Going from a 7 um to a 10 um PMOS in the NAND moved the duty by 3.1 points at the test condition. The NAND's pull-down, two NMOS in series with en below the ramp input, slowed by 43 ps from the test condition to ss_hot against 32 ps for its pull-up. Three changes took the drift at code 4 from 1.06 to 0.07 points at ss_hot and 0.04 points at ff_hot (clean-clock runs of each step):

| Attempt | ss to ss_hot at code 4, points | Span at tt, points |
|---|---|---|
| First cut (15 always-on units, NAND) with the input buffer | +1.06 | 10.5 |
| 4 always-on units of four times the current | +0.54 | 7.8 |
| and a balanced restoring inverter (7/2.5 um), en holding the ramp low | +0.46 | 11.5 |
| and the inverter at 5/2.5 um, no dump on the bit units | +0.07 | 11.4 |

Fewer always-on units shorten the starved edges for the same span (the trim law is 1/(4+k), so the steps are about 1 point at the middle codes and 2 points at the ends). The balanced inverter has no series stack, and at 5/2.5 um its threshold keeps its place on the ramp over supply and temperature. The remaining drift follows the code, since the starved delay scales with vdrv at a fixed starving current: 0.02 to 0.07 points at codes 3 to 5, 0.2 to 0.4 points at codes 2 and 6 (ss_cold, ss_hot, ff_hot). The dies must therefore land on the middle codes. The trim now takes 0.54 mA from vdrv at rest (the always-on pools) against 0.22 mA before, and 52 uA from the quiet rail.

## Duty trim steps

**The drive and level benches loaded the drain with a plain resistor.** They held the drain with 307.1 ohm and 20 pF behind the feed coil, while pa_core drives the board network into 50 ohm. With the board network in both benches, ff sample 7 lands 0.08 points from a tie between codes 5 and 6 at the test condition (48.86% and 51.07%), takes code 6 and reads 1.66 points at ff_hot (drive bench at ff_hot with 36 samples, build/i20/drive_ff36). The other 35 ff samples read at most 0.98 points there. The drive bench now also prints the worst error over every code within 0.4 points of the nearest at the test condition, and its row duty_error_tied holds such dies on either code. A first window of 0.2 points, the duty monitor's error budget, was too narrow, because an error common to two codes moves their distances from 50% apart by twice itself. With it, ff sample 7 on the reweighted trim, whose codes 5 and 6 lie 0.25 points apart, was left out, and its code 6 reads 1.38 points at ff_hot (CI run of ac79716).

**Half a step plus the long codes' drift passed 1.5 points.** With 5+k units up and 10-k down the law was centred near code 2.5, while dies land on codes 3 to 6. On ff the step from code 5 to 6 was 2.1 to 2.3 points against 1.4 to 1.6 from 4 to 5, and each code drifts by a share of its own starved delay on the way to the corner. On ff sample 7, codes 4, 5, 6 and 7 moved by +0.08, +0.26, +0.58 and +1.03 points from the test condition to ff_hot (same run). A die in the middle of the 5-to-6 step is left with about 1.1 points at the test condition and then drifts another 0.58.

**The weights.** The bits now move unequal weights: bits 0, 1 and 2 add 3, 5 and 12 units to the pull-up pool and take 1, 2 and 4 from the pull-down pool, over eight always-on units up and seven down, at half the unit current (ten reference units). The ideal 1/n law fitted to the old sweep does not carry over. At lower currents and with few always-on units the starved delay grows much faster than 1/n as a pool shrinks, so the weights were chosen from a fit of duty = d0 + Kd / (nd - ad) - Ku / (nu - au) to the tt sweeps of the two candidates nearest the built one (0.11 points rms), and each candidate was then simulated. Test-condition sweeps of the nominal die at tt (drive bench, scratch copies of the project on the deck of df04bf8), units counted at full width:

| Reference units | Always-on up, down | Bit units up, down | Codes 0 and 7 | Steps from code 0 to 7, points |
|---|---|---|---|---|
| 20 (before) | 5, 3 | 1, 2, 4 and 1, 2, 4 | 44.0%, 57.8% | 1.58, 1.24, 1.21, 1.24, 1.66, 2.53, 4.33 |
| 8 | 8, 8 | 2, 4, 8 and 1, 2, 4 | 41.6%, 55.8% | 3.14, 2.22, 1.80, 1.65, 1.61, 1.75, 2.01 |
| 10 | 7, 6 | 2, 4, 8 and 1, 2, 4 | 42.4%, 57.3% | 3.04, 2.10, 1.69, 1.60, 1.77, 2.05, 2.66 |
| 8 | 6, 4 | 3, 5, 9 and 1, 2, 4 | 39.3%, 73.7% | 7.66, 3.64, 3.73, 2.97, 4.13, 5.05, 7.26 |
| 10 | 5, 3 | 2, 3, 7 and 1, 2, 4 | 38.6%, 75.6% | 6.38, 2.95, 3.92, 3.82, 4.41, 5.86, 9.65 |
| 20, half-width units | 3.5, 3.5 | 1.5, 3, 6 and 0.5, 1, 2 | 42.1%, 56.3% | 3.73, 2.12, 1.58, 1.39, 1.53, 1.68, 2.11 |
| 20, half-width units | 3.5, 3 | 1, 2, 4 and 0.5, 1, 2 | 42.5%, 58.0% | 3.03, 2.11, 1.76, 1.69, 1.90, 2.20, 2.78 |
| 10 | 7, 7 | 3, 6, 12 and 1, 2, 4 | 42.0%, 55.3% | 3.80, 2.04, 1.44, 1.26, 1.31, 1.58, 1.92 |
| 10 | 9, 7 | 4, 6, 10 and 1, 2, 5 | 44.7%, 55.5% | 2.67, 0.92, 1.21, 1.18, 1.38, 1.47, 1.96 |
| 10 (built) | 8, 7 | 3, 5, 12 and 1, 2, 4 | 43.7%, 55.4% | 2.89, 1.36, 1.42, 1.36, 1.28, 1.47, 1.91 |

The candidate with 7 and 7 always-on units ran under 20 samples at every corner. ss dies that land on code 2 met steps of 2.3 points between codes 1 and 2 there, and the tied-code figure read 1.34 points at ff_hot (sample 7 on code 6). The next one spanned only 9.5 points on ff. One more always-on pull-up unit and five units on bit 1 gave the built weights, whose steps on the ss and ff processes are 1.39 to 1.54 and 1.14 to 1.27 points from code 1 to code 6 (drive bench at the four corners, nominal dies). Under 20 samples at every corner the worst duty error was 1.21 points, on ss_hot sample 15, and the worst tied-code error 1.38 points, on ff_hot sample 7 (CI run of ac79716, README).

**What is left is the squarer's drift.** ss_hot sample 15 lands 0.02 points from a tie between codes 2 and 3, at 50.71% on code 3, and then drifts +0.50 points to ss_hot. The dies of its group drift the other way at the squarer's output. In scratch copies of the drive deck that also record the squarer's and the trim's outputs (old trim, build/diag), ss sample 18 moved by -0.24 points at the squarer's output from the test condition to ss_hot and by +0.81 points at the gates, against +0.32 and +0.28 points on the nominal die. The trim's steps now bound the first share, and the squarer's mismatch-dependent drift sets the rest.

**The leg current halved and the pools grew.** Each leg unit now carries 21 uA at tt against 42 uA (operating point), with 0.67 V of overdrive on the NMOS units and 0.77 V on the PMOS ones. The trim alone takes 0.59 mA from vdrv at tt with the whole pull-up pool on the hold at code 7, against 0.52 mA, and the hold keeps the ramp at 0.35 V there (scratch operating points of the cell). The reference loop's margin rose from 61.7 to 68.8 deg at ss_cold, since ten fewer reference units load its mirror node (reference loop at ss_cold, build/i20/refloop_ss_cold).

**The span at the passive crossings moved.** At ss_passives_low the span fell from 9.2 to 6.9 points (45.5% to 52.5%), and at ff_passives_high the middle steps are 1.9 to 2.4 points with the nominal die on code 3 at 0.62 points (drive bench at the eight crossings, build/i20/crossings_drive). These crossings are outside CI and listed in signoff/pending.

## Duty at 3.6 V on slow dies

**Slow dies drifted up by up to 2 points from the test condition to 3.6 V and -40 C.** Every corner of the specification crosses the supply range with the process, while the locked ss corners sit at 3.0 V. The row duty_error_ss_high_supply holds the duty row on the ss process with vdrv at 3.6 V and vdrain at 1.65 V, at -40 C and 85 C under 20 samples. On the trim with ten reference units it read 2.74 points (ss_cold, sample 12), with 11 of 40 samples over 1.5 (drive bench, circuits of 5eba3dc). The drift followed the code: from the test condition to 3.6 V and -40 C, dies on code 2 moved by +0.56 to +0.64 points, on code 3 by +1.00 to +1.46 and on code 4 by +1.79 to +2.00.

**Half of it came from the trim stage's pools running out of headroom.** Copies of the drive deck that sweep every code at the stated condition and also record the squarer's output, the trim's input buffer, the trim's output and the split node split the nominal ss die's +1.29 points on code 3 at 3.6 V and -40 C into these shares at the gates: +0.85 from the squarer and the trim's input buffer, +0.65 from the trim stage's rise-minus-fall delay (40 ps at the test condition, 55 ps there) and -0.21 from the taper, finger drivers and last stages (scratch decks, 2026-12-25). From the input buffer to the trim's output the stage takes 270 to 310 ps at code 3, and its output crosses half of vdrv about 40 ps after the ramp has come within 0.5 to 0.7 V of a rail. By hand, the pull-up units and their 4/0.5 um steering device stay saturated only while the ramp is under about 1.1 V at 3.3 V, so both ramps end on pools in triode, whose current follows the headroom. At a fixed leg current the delays therefore shrank with vdrv, the pull-up side faster, and the delay that each die's code holds at test grew by about a third.

**The leg current now follows the supply.** xr2, a res_high_po from the quiet rail to the leg diode, supplies (quiet - Vgs) / R, 20.8 uA at tt, and one reference unit supplies 2.2 uA more (operating point of the cell). The first input inverter runs from the quiet rail, as the squarer does, so its threshold follows the squarer's swing. Nominal dies, drift in points from the process's own test condition at codes 3 and 4 (scratch decks as above, before the ready check below, which moved the built figures at 3.6 V and -40 C and at ss_hot by at most 0.03 points):

| Condition | Ten reference units | Built |
|---|---|---|
| ss, 3.6 V, -40 C | +1.29, +1.78 | +0.40, +0.46 |
| ss, 3.0 V, -40 C (ss_cold) | -0.32, -0.40 | -0.02, +0.09 |
| ss, 3.6 V, 27 C | +0.63, +1.01 | +0.09, +0.10 |
| ss, 3.6 V, 85 C | +0.69, +1.01 | +0.28, +0.27 |
| ss, 3.0 V, 85 C (ss_hot) | +0.07, -0.13 | +0.34, +0.25 |
| tt, 3.6 V and 3.0 V | +0.56, +0.98 and -0.48, -0.72 | -0.04, +0.00 and -0.10, -0.11 |
| ff, 3.6 V, 85 C (ff_hot) | +0.02, +0.30 | -0.26, -0.26 |

**What the trim held, the rest of the chain shows.** With the trim stage's own drift gone, the squarer and the input buffer still move the gates up by about 0.5 points at 3.6 V and -40 C, and the taper, finger drivers and last stages by about 0.4 points at 3.0 V and 85 C. The old trim's supply slope had cancelled the second. The squarer's drift at 85 C also varies from die to die by about 0.5 points either way (ss sample 18: -0.53 points at the input buffer, against +0.06 on the nominal die). The input inverter's PMOS trades the two ends against each other, nominal die on ss at codes 3 and 4:

| PMOS width | 3.6 V, -40 C | 3.0 V, 85 C (ss_hot) |
|---|---|---|
| 9 um | +0.49, +0.61 | +0.28, +0.23 |
| 10 um (built) | +0.40, +0.46 | +0.34, +0.25 |
| 11 um | +0.28, +0.43 | +0.41, +0.36 |
| 12 um | +0.24, +0.33 | +0.49, +0.41 |

Five attempts ran under 20 samples on ss at 3.0 V and 3.6 V at both temperature ends, and the third to fifth also at tt and ff_hot (drive bench in scratch copies of the project, 2026-12-25, the first three before the ready check below). The worst sample in points:

| Attempt | Leg feed | Input PMOS | 3.6 V row | duty_error at ss_hot | duty_error_tied at ss_hot |
|---|---|---|---|---|---|
| 1 | xr2 of l=85 and one reference unit | 11 um | 1.37 (ss_cold, sample 11) | 1.80 (sample 18) | 1.80 (sample 18) |
| 2 | xr2 of l=107 and three reference units | 9 um | 1.56 (ss_cold, sample 7), 2 of 40 over | 1.06 (sample 3) | 1.33 (sample 14) |
| 3 (built) | xr2 of l=85 and one reference unit | 10 um | 1.37 (ss_cold, sample 9) | 1.37 (sample 8) | 1.37 (sample 8) |
| 4 | as 3 | 10.5 um | 1.45 (ss_cold, sample 9) | 1.39 (sample 18) | 1.58 (sample 8) |
| 5 | xr2 of l=90 and one reference unit | 10 um | 1.56 (ss_cold, sample 9), 1 of 40 over | 1.26 (sample 18) | 1.54 (sample 8) |

Attempt 1 failed the locked duty rows at ss_hot. Sample 18 landed 0.79 points long on code 3 and then drifted +0.97 points. The third attempt also held the rows at tt and ff_hot, with 0.73 points for the duty error and 1.15 points for the tied codes (ff_hot, sample 7). With the ready check added, the CI run of c9c3c3b reads 1.37 points at ss_hot (sample 8) on both locked rows and 1.34 points at 3.6 V (ss_cold, sample 7) on both new rows. Its nominal tt die spans 42.4% to 54.95%, so code 7 falls 0.05 points short of 55%. Attempts 4 and 5 lifted code 7 there to 55.13% and 55.53%, by shifting the window and by widening every step. Both failed duty_error_tied at ss_hot, and on the tied codes at 3.6 V they read 1.51 and 1.70 points, against 1.45 for attempt 3. The trim is built as attempt 3, and the shortfall is listed in signoff/pending (duty_trim_high_end, section Code 7 at tt). Other changes tried on nominal dies: wider steering devices (12 and 6 um) doubled the span and still left the landing code 1.2 points up at 3.6 V and -40 C, two buffers after the restoring inverter left the drift as it was, and wider squarer output buffers cut the drift at 3.6 V and -40 C but moved ff_hot by -0.65 points and put code 7 under 55% at tt.

**ready watches the reference.** ready used to rise once a leg unit sank more than xrready passes. With xr2 the leg has current as soon as the quiet rail rises, before the reference starts. In a cell-level power-up with a 600 ns ramp at ss and -40 C, the first attempt parked its output low at 1.7 V of vdrv for 6.7 ns and then gave 30 pulses longer than 1.5 ns against 1.27 ns settled (scratch decks of the outside reading, 2026-12-25). xmstarved now mirrors five reference units of their own (vbr), and the reference start-up bench settles vbr as well as vbn and vbp. In the same decks the built cell starts at 2.2 V of vdrv on that ramp, and its longest pulse is 1.41 ns against 1.40 ns for the trim with ten reference units. At ff, -40 C and 3.0 V with a 600 ns ramp it reads 1.40 against 1.37 ns, and at ss and -40 C with a 100 ns ramp 1.28 against 1.33 ns.

## Code 7 at tt

**Code 7 read 54.95% on the nominal tt die.** The supply-following leg current moved the whole window down, by 1.3 points at code 0, 0.7 at the middle codes and 0.4 at code 7, and duty_trim_span, which holds only the width of the span, still read 12.55 points. The rows duty_trim_low_end and duty_trim_high_end now hold code 0 at most at 45% and code 7 at least at 55% on the nominal tt die at the test condition (drive bench, circuits of c506bef: 42.40% and 54.95%).

**The pull-down pool sets the top of the window.** At code 7 all 28 pull-up units are on and their steering device limits them, so more pull-up current barely moves the high codes. Test-condition sweeps of the nominal tt die (drive bench, scratch copies of the project, 2026-12-25):

| Change | Codes 0, 4 and 7 | What it did |
|---|---|---|
| none (c506bef) | 42.40%, 50.02%, 54.95% | |
| 13 pull-up units on bit 2 | 42.41%, 50.13%, 55.03% | code 4 moves as much as code 7 |
| 4 pull-up units on bit 0 | 42.40%, 50.02%, 55.03% | steps of 0.92 and 1.73 points at codes 1 to 3 |
| 6 always-on pull-down units | 42.77%, 51.07%, 57.62% | every code above 3 moves by a point or more |
| input NMOS at 2.85 um | 42.62%, 50.20%, 55.11% | the whole window moves, as with the input PMOS at 10.5 um |
| restoring PMOS at 6 um, or its NMOS at 2.2 um | 40.41%, 48.67%, 53.80%, or 41.43%, 48.97%, 53.71% | the whole window moves down |

Each always-on pull-down unit counts most at code 7, where the pool is smallest. Moving a share of a unit from the always-on pool to bit 0, whose units are on while the bit is clear, leaves the even codes as they were and lifts the odd codes, code 7 most. The share was drawn by length: one always-on unit at l=2.25 um carries 0.867 of the leg current and bit 0's unit at l=1.8 um 1.102, against 0.984 for a 2/2 unit, alike within 0.01 at tt, ss and ff (DC operating points at the leg bias). No device is added, so the mismatch samples keep their dice. An outside reading found the lift's sign and size alike at every corner and at 3.0 and 3.6 V on tt, +0.06 to +0.09 points at code 3, +0.11 to +0.16 at code 5 and +0.19 to +0.27 at code 7, with the even codes within 0.01 and every sweep monotonic (the reading's drive sweeps and DC operating points of nominal dies, 2026-12-25).

**Attempts.** The first two lifted code 7 on the nominal tt die and failed duty_error_tied at ss_hot (section above). The later ones ran under 20 samples at the four corners and on each process at 3.6 V (drive bench, scratch copies of the project, 2026-12-25). Worst sample in points:

| Attempt | Code 7 at tt | duty_error_tied at ss_hot | duty_error_tied_ss_high_supply | Result |
|---|---|---|---|---|
| Built, c506bef | 54.95% | 1.36 (sample 8) | 1.33 (ss_cold, sample 7) | code 7 short |
| 0.15 unit moved (l=2.3 and l=1.75 um) | 55.24% | 1.37 (sample 8) | 1.53 (ss_cold, sample 7) | fails the 3.6 V row |
| 0.12 unit moved (l=2.25 and l=1.8 um) | 55.20% | 1.37 (sample 8) | 1.49 (ss_cold, sample 7) | fails the 3.6 V row on a clean clone |
| 0.10 unit moved (l=2.2 and l=1.85 um) | 55.15% | 1.38 (sample 8) | 1.48 (ss_cold, sample 7) | run at ss_cold and ss_hot only |
| code 7 decoded, one always-on unit's gate to vss at code 7 | 57.66% | 1.36 (sample 8) | 1.54 (ss_cold, sample 7) | fails the 3.6 V row on a new draw |

Sample 7 lands on code 5 at ss_cold and drifts +0.8 points at 3.6 V and -40 C, so each share that lifts code 5 adds to its error. The 0.12 unit met every row in the scratch copy, with 0.01 points left on the 3.6 V rows, and went in as the third attempt. The clean-clone CI of f51a50d then read 55.20% at code 7 and 1.51 points on both 3.6 V rows (ss_cold, sample 7), because each clone's extraction lists the output stage's capacitors in its own order. So the third attempt failed as well, the trim is built as before, and duty_trim_high_end stays listed in signoff/pending with its three attempts. In that CI 0.68 of code 7's lift reached sample 7, so the row's 0.16 points of margin there leave room to lift code 7 by about 0.2 points at most, which was not run.

The code-7 decode takes one always-on unit's gate to vss through a NAND3 on the trim pins, which lifts code 7 by 2.7 points and leaves codes 0 to 6 within 0.02 points. It adds ten devices, and the kit's mismatch draws follow the netlist's order, so every later device drew new values. A second outside reading showed this with the same ten devices left inert, which reproduced the new draw's figures within 0.03 points. On that draw ss_cold sample 7 tied codes 4 and 5 at 49.40% and 50.83% and read 1.54 points on code 5 at 3.6 V, on codes that are the built trim's. The 3.6 V rows therefore hold on the present draw of the samples and not on every draw, which is listed in signoff/pending (duty_redraw).

## Squarer

**The RF-loss margin was thin at ss_cold (first cut).** The first inverter's trip sits 0.26 V above vdrv/2 at tt but only 0.10 V at ss_cold, so after RF stops the input lies only about 14 mV below the trip there. Making inv1 smaller to cut its static current cost this margin, so it was kept at 10.5/1 um and the squarer draws 0.13 mA at tt instead of about 0.1 mA (scratch transient with en high and no RF).

## Whole core

**The trims found at the test condition drifted away at the corners (first cut).** With both codes found at 3.3 V, 1.5 V and 27 C and then held, the gate duty at ss_hot (3.0 V, 85 C) was up to 4.89 points from 50% (drive bench, 20 mismatch samples, signoff run of 2026-12-22), and the turn-on voltage at ff_hot was 27.2% with the gate duty at 47.0% (pa bench, same run). The squarer's first inverter tripped above vdrv/2 to make RF loss safe, and that offset turned into an output duty that followed supply and temperature. The second revision's squarer settles its bias on the first stage's own fixed point, and with the rebuilt duty trim the held codes gave 49.8% to 50.5% at the gates at the four corners (drive bench, nominal samples, extracted output stage, run of 2026-12-23). With the fourth attempt's squarer and the fifth pull-up unit they give 49.2% to 50.3% (drive runs of 2026-12-23). The duty error under mismatch is in the README.

**The second revision's squarer settles in about 300 ns.** From rest the gate duty at code 4 read 47.0%, 49.4%, 50.1% and 50.3% at 150, 200, 250 and 300 ns at tt, and 43.7%, 48.0%, 49.5% and 50.1% on ss at the test condition, against 50.4% at 600 ns (scratch deck at code 4 through `signoff sim`). The benches had read the duty codes from 150 ns, so a tt die read 49.3% in the search and 48.6% once settled. Both searches and the pa bench's settled window now start at 300 ns, which costs about 40% more CPU in the drive and pa benches.

**Losing RF in the gate-high half stretched the pulse in progress (second revision).** When RF stops at the input's positive peak, the bias comes to rest near the squarer's fixed point, so the chain resolves slowly and the gate pulse in progress ran 680 to 780 ps long. The turn-off then rang the drain to 10.7 to 11.7 V at vdrain 1.65 V, above the switch's 10.5 V rating (modes bench at the four corners with vdrain 1.65 V, extracted output stage, run of 2026-12-23). rf_detect drops run within about three periods, too late for the pulse in progress.

The third attempt gave the rest state more offset and the chain more gain. The leak from bias to vss went from 31 to 10.6 times Rf, and two more diode-loaded stages of a small unit amplify what is left on stage1 before the slicer. The modes bench then read 6.00 to 6.32 V at the four corners, but it stopped RF only 205 ns after en, before the bias had settled on its driven level (about 450 ns), where the rest margin is least. With the losses moved to 450 ns after each start, ss_hot read 6.63 V, and the rest bench's pulse in progress at ss_hot ran 95 to 214 ps longer than a settled pulse over 20 mismatch samples.

Two more gain stages (scratch copies, rest bench at ss_hot, two samples) took the stretch from 118 to 199 ps down to 95 to 176 ps only, so the chain's gain was not the limit. The first stage, at l=1 um, was too slow to follow a 35 mV step. The fourth attempt runs the first stage at l=0.5 um with the same widths, which doubles its current, and takes the leak to 8.2 times Rf. At ss_hot the pulse in progress now ends 62 to 143 ps early over 20 samples, the gates rest under 13 mV, and the modes bench reads 6.00 V (runs of 2026-12-23).

| Attempt | Highest drain voltage over the mode changes, vdrain 1.65 V | Run |
|---|---|---|
| First cut, trip offset in the first inverter | 15.0 V at ss_cold | signoff run of 2026-12-22 |
| Bias on the first stage's fixed point, leak of 31 times Rf, rf_detect | 10.71 V (ss_cold) to 11.68 V (tt) | modes runs of 2026-12-23 |
| Leak of 10.6 times Rf and two gain stages ahead of the slicer | 6.20 V (tt) to 6.63 V (ss_hot) with the settled losses | modes runs of 2026-12-23 |
| First stage at l=0.5 um, leak of 8.2 times Rf | 6.00 V at ss_hot; the four corners in the README | modes runs of 2026-12-23 |

Leak ratios at ss_hot with the l=1 um first stage, for reference (rest bench, two samples each): 10.6 times Rf gave 118 to 199 ps of stretch, 8.2 times 32 to 90 ps, 6.5 times -49 to -4 ps and 5.3 times -116 to -78 ps. The stronger leaks cost about 1.5 points more of squarer duty and moved the dies to code 5. A leak with 37 kohm of Rf instead of 85 kohm settled the bias faster, but the pulses then widened over only 5 periods after en or RF returning and the first drain peaks at ff_hot rose 0.4 V above the settled ones, so Rf stayed at 85 kohm.

**The rest offset costs output duty.** Any static offset that sets the rest state also moves the sliced duty with RF present, by about offset / (pi A) for a carrier of amplitude A on bias. With the third attempt's squarer the output duty was about 2.5 points short, and the dies moved from code 4 to codes 5 and 6, where the steps are larger (drive runs at the four corners, 2026-12-23). One always-on unit moved from the pull-down pool to the pull-up pool, so code k has 5+k units up and 10-k down, and the span at tt is about 44% to 58%. With the fourth attempt the nominal dies land on code 4 (code 5 at ff_hot) at 49.2% to 50.3% (drive runs of 2026-12-23). The landing steps are about 1.6 points, against 1.1 to 1.3 points before, because the trim law is no longer centred where the dies land, and the top steps grow to about 4 points, where no die lands. The duty error under mismatch is in the README.

**-2 dBm puts the duty error over 1.5 points under mismatch.** The rest offset shortens the duty by about offset / (pi A), about 0.25 points a dB near 0 dBm, so a die that sits 1.2 to 1.3 points from 50% at 0 dBm with the code found there passes 1.5 points at -2 dBm. The level bench holds on the nominal die at every corner (1.30 points at worst, tt), but with 20 samples at every corner -2 dBm read up to 1.78 points at ss_cold (samples 3, 5, 7 and 11) and 1.51 points at ff_hot (samples 1 and 13), and +2 dBm up to 1.47 points at ff_hot (level bench with samples outside CI, build/level_level_mismatch and build/level_level_mismatch_hot). At -1 dBm those samples read 1.49 points at worst (ss_cold, sample 7, copy of the level bench at -1 dBm, build/level_minus1_run). The circuit is unchanged, since a smaller rest offset is what the rest state cannot give up (U3 of the design review), and the datasheet states -1 to +2 dBm.

**The squarer's current grew.** The gain stages took the squarer from 131 uA to 262 uA at tt at rest (DC run of the third attempt), and the fourth attempt's shorter first stage doubles that stage's current again, so the quiet rail drops more with RF present. Both reference benches now load the rail with the squarer driven by RF.

**The lossy zero-voltage optimum put the peak over 6.6 V at 1.65 V (first cut).** At the capacitance code with the least turn-on voltage the drain peaked at 4.1 to 4.7 times vdrain, 6.76 to 7.79 V at 1.65 V over the corners (pa bench, signoff run of 2026-12-22). With neutralization, the finer bank and the peak bound in the search, the peak at 1.65 V is 6.00 to 6.32 V at the four corners and the turn-on voltage 1.7% to 5.9% (pa bench, nominal samples, extracted output stage, run of 2026-12-23).

**Power-up with en tied to vdrv rang the drain to 15 V.** The modes bench now ramps vdrv from zero in 100 ns with en following it through 1 kohm, once with RF arriving 150 ns after the ramp and once with RF present from the start. At tt with vdrain at 1.65 V the drain peaked at 15.0 V with RF absent and 14.3 V with RF present, and the largest voltage across a MIM was 13.2 V (modes run build/powerup_tt_1). Two things meet during the ramp. rf_detect's det node has no capacitor and its pull-up conducts only once vdrv is past about 1.2 V, so det stays low and run follows vdrv from 37 to 50 ns at tt, with or without RF. At the same time the quiet rail lags vdrv by about 0.6 V, so the squarer's output reads low at the trim's input buffer and the pull-up pool charges the ramp, while the unit bias (vbn at 0.43 V) leaves the pull-down pool nearly off. The ramp crosses its threshold, the gates rise to 1.7 V for 2.4 to 2.8 ns, the feed coil takes about 1.65 V x 2.7 ns / 82.5 nH = 54 mA, and the turn-off breaks that current. At ss_cold run fell again before the ramp crossed, so the gates reached only 0.67 V and the drain 6.17 V (build/powerup_ss_cold_1).

A scratch copy of the two power-ups (build/scratch_powerup, codes held as the CI run found them, trim pins driven without their 1 kohm) tried holding the ramp low until the trim's unit current is up. One pull-down unit on vbn works against 330 kohm of res_high_po from vdrv, an inverter gives ready once the unit carries about 5 uA (a sixth of its 32 uA), and en_b becomes not (en and ready) in place of the inverter on en. It costs about 10 uA from vdrv and six devices, and leaves the ramp node as it is. The rest, drive and pa benches were not run with it.

| Corner, codes | Drain peak, now / held ramp | Highest gate before run | Longest gate stretch |
|---|---|---|---|
| tt, 4 and 3 | 14.88 V / 6.14 V | 1.85 V / 0.33 V | 3.31 ns / 1.11 ns |
| ss_cold, 4 and 1 | 6.17 V / 6.17 V | 0.67 V / 0.39 V | 1.10 ns / 1.10 ns |
| ss_hot, 4 and 1 | 14.31 V / 6.05 V | 1.80 V / 0.33 V | 5.29 ns / 1.09 ns |
| ff_hot, 5 and 4 | 15.20 V / 6.33 V | 1.71 V / 0.28 V | 4.72 ns / 1.16 ns |

The ss_cold figures for the present circuit come from the modes run, the others from the scratch copy. A settled gate pulse is about 1.13 ns. With the held ramp the gates still reach 0.28 to 0.39 V while vdrv passes 1.2 to 1.4 V, with the ramp already at 0 V, because the taper and the finger drivers are not yet defined at that supply. That is over the 0.3 V of the powerup_gate row, although the vdrain current from 30 to 45 ns averaged 11.6 uA at tt, under the 17.7 uA that the bleeds take at rest. run still rises for about 13 ns during the ramp with RF absent, which now only releases the squarer's bias for that time. Over both power-ups the held ramp left at most 3.85 V across any MIM and 3.47 V of gate-source voltage at tt, and 4.14 V and 3.78 V at ff_hot (scratch copies with the stress nets saved).

The held ramp is now in the duty trim, and with the new rf_detect below the modes bench reads 6.14 V at tt, 6.17 V at ss_cold, 6.05 V at ss_hot and 6.38 V at ff_hot over both power-ups, with the longest gate pulse within 0.2 ps of a settled one or shorter (modes runs build/modes_v3_tt, build/modes_v3_ss_cold, build/modes_v3_ss_hot and build/modes_v3_ff_hot, vdrain at 1.65 V). The gates still follow about a quarter of vdrv until the chain's logic resolves near 1.2 V, and read 0.333, 0.388, 0.329 and 0.279 V at those corners against the 0.3 V of powerup_gate. A MOS pull-down cannot act below its own threshold at that supply. A scratch copy with 100 kohm of res_high_po from each gate to vss (power-up with RF present and en tied to vdrv at ss_cold, codes 4 and 1, build/gapdev/pu_rpd against build/gapdev/pu_base) took the gates' bump from 0.387 V to 0.225 V, at a cost of about 0.22 mW from vdrv at tt while the gates switch. It is not built: the gates are nets of the drawn output stage, and resistors there change its layout and extraction, so the row stays open with the three attempts recorded.

## RF gaps

**A gap of a period or two restarted at full width.** rf_detect saw only the positive half-cycle and timed out after 2.3 to 3.2 periods, so through a shorter gap run stayed high, the gates rested low and the pulses came back at full width onto a resonator that had partly rung down. With the codes held as CI finds them and vdrain at 1.65 V, gaps of one to four periods at both peaks and 2.25 to 3.5 periods read up to 9.66 V at tt, 9.86 V at ss_cold, 9.73 V at ss_hot and 8.43 V at ff_hot, and a single missing period 7.1 to 8.4 V (scratch gap decks build/gapdev/base, the chain's schematics with the merged output stage). Where run did fall and the squarer's bias was clamped, the restart was the soft one and the drain stayed at the settled 6.1 to 6.3 V.

A gap that starts and ends at a peak moves the positive half-cycle's detector from its normal 0.55 period without conduction to only 1.0 period, too narrow a window for a timer that spreads over the corners. rf_detect now senses both half-cycles: a second 0.2 pF MIM feeds the source of an NMOS whose gate sits on nb, so the negative swing raises its Vgs as the positive swing raises the first detector's. With RF present the timer node then charges only near the zero crossings.

| Attempt | Timer, periods after the last peak (detector decks, -2 to +2 dBm) | rf_detect current | Gap runs |
|---|---|---|---|
| Pull-up from a (vdrv - Vgs)/R reference, 6/2 um | 0.46 (ff_hot) to 0.96 (ss_cold) | 29 to 35 uA at ff_hot | every gap of 1 to 4 periods at or under the settled peak (build/gapdev/fullB, gaps 100 ns apart) |
| The same reference, 3/1 um pull-up | 0.49 to 0.90; under 24 samples at ss_cold -2 dBm up to 1.14 (outside reading) | 27 to 28 uA at ff_hot | 6.05 to 6.31 V for 1 to 4 periods, but 7.2 to 8.5 V for gaps of 0.5 and 0.75 period (build/gapdev/fullF) |
| Reference I = V(nb)/R, latched release, faster logic to run | 0.63 to 0.86; 12 samples at ss_hot +2 dBm up to 0.96 at the negative peak, at ss_cold -2 dBm up to 0.76 | 17 to 23 uA (detect bench) | 6.07 to 6.31 V at the four corners (gaps bench) |

The outside reading found two more faults in the second attempt. A short trip that raced RF coming back pulled run low for only a few hundred ps, which cut a gate pulse and left the squarer's bias where it was, so the release is now latched: once RF goes missing or en falls, hold is cleared completely before it may recharge, and run stays low for 9.6 to 12.1 ns (detect bench). With (vdrv - Vgs)/R the pull-up current rose 1.9 times from ss_cold to ff_hot while the trip point fell, so the timer was slowest where the current was least. A reference of V(nb)/R follows the NMOS threshold, as the trip point does, and took the current at ff_hot from 27 to 23 uA.

The restart after every gap is the soft one, so the output power needs the squarer's bias to climb back from vss: it is within 0.5 dB of its settled value 41 to 64 periods after the gap at the four corners (gaps bench). Gaps shorter than a period are outside the cases that the architecture names. With the final circuits a gap of 0.75 period is caught at all four corners, but a gap of half a period mostly ends before the timer trips: 7.06 V at tt and 6.90 V at ss_cold at the negative peak, and 6.75 and 8.10 V at ss_hot and 8.31 and 7.44 V at ff_hot at the positive and negative peaks, while the positive peak at tt and ss_cold restarts soft (build/gapdev/shortF, vdrain 1.65 V).

**The duty code at tt moved from 4 to 5.** The new rf_detect moves the duty at code 4 by 0.03 points (49.19% to 49.16%, drive runs at tt), but codes 4 and 5 sit almost equally far from 50% at tt (0.81 and 0.82 points), so the nearest-to-50% rule now picks 5 on the nominal die. The duty error is the same, and the half step at code 5 is 1.27 points.


## Benches

**ngspice evaluates .csparam again on reset.** The pa bench first copied the corner's supplies with .csparam, then moved to the test condition with alterparam and reset, and so read the test condition back as the corner's. Every at-row ran at 1.5 V. The control block now copies the values into vectors before the first reset.

**The reference loop's reading took the squarer's wander for overshoot.** With the duty trim's power-up hold in place the reference loop bench read 50.7 deg at ss_cold against 60 (CI run of 7180f4e), where the run before had read 69.0 deg. The response itself was the same to 0.2 mV in both: a clean 10.5 mV step within 10 ns and no ringing. The quiet rail carries the squarer's slow wander of about 1.5 mV, and the overshoot was read against the record's last value, so it was chance whether the wander landed above or below the final value. The bench now runs a second time without the step and reads the difference, which took the wander out but left about 0.5 mV of carrier-related scatter, 47.3 deg on a 10 mV step at ss_cold (build/refloop_v3). With 600 nA instead of 200 nA the step is 27 to 94 mV over the corners and the reading is 61.7 deg at ss_cold and 70.6 to 72.1 deg elsewhere (build/refloop_v3b). The scatter still counts as overshoot, so the margin remains a lower bound.

**A reset brings back the deck's .temp.** An `option temp` given before reset was lost. It is now given after each reset.

**The detect bench read run low while RF was present at ss_cold.** Its window for the lowest run level opened 20 ns after RF, but at ss_cold run rises 24 ns after RF (detect run at ss_cold, 2026-12-23), so the window caught the rise. The window now opens 5 ns after run has risen.

**make sim failed on a fresh clone.** The README's first command ran the pa bench before anything had drawn the output stage, so every row gave no value ("there is no file build/layout/output_stage.gds"), and the target then blamed a missed row. `make sim` now draws and extracts the cell first, and its last line counts the rows that missed and those that gave no value, from signoff's own lines above it. tests/test_make.py reads `make -n sim` for that order. On a fresh clone of 1cbbc61 with an empty HOME, `make sim` installed the packages, drew and extracted the cell and ran the three pa runs at tt in 107 s, and exited 0 (2026-12-24).

**The idle drain current rose from 0.06 uA to 29 uA.** The shunt pairs' bleeds carry DC from the drain, about 4.4 uA at 1.65 V for the fixed pair and for each trim unit that is switched on, so the modes bench's current with RF absent is now 17.7 uA at tt and 29.2 uA at ff_hot (CI run of 6c49459), still under the 0.1 mA row.

**The rest bench could not see a runt after the pulse in progress.** It read the last gate pulse before run fell, and the gates' level only from 4 ns after RF stopped, so a runt within 4 ns of the loss would have been read as the pulse in progress or not at all. The deck now writes a short record of the four gates and run (from 8 periods before the stop to 20 ns after it, about 250 kB), and classe reads it. A first version took the pulse in progress to be the first pulse that ends after the loss. That was the pulse before it, because the chain takes about one carrier period from rf_in to the gates (the pulse in progress rises 1.9 ns after the loss at ss_hot), so the real pulse in progress was read as a runt, 3.1 V with one pulse after it (rest at ss_hot, samples 1 and 2). The pulse in progress is now the first one to rise after the stop, and the rest level is read from its foot, where the gate stops falling. The stretch and run's fall read exactly as before, and the rest level now takes in the undershoot at the foot:

| Deck | Run folder | gate_rest_v, samples 1 and 2 | loss_stretch_ps | run_fall_ns | pulses_after_loss |
|---|---|---|---|---|---|
| ss_hot, before | build/level_rest_ss_hot_base | 8.58, 11.68 mV | -122.9, -64.7 | 8.682, 8.705 | |
| ss_hot, read in classe from the foot | build/level_rest_ss_hot | 16.51, 17.85 mV | -122.9, -64.7 | 8.682, 8.705 | 0, 0 |
| ff_hot, before | build/level_rest_ff_hot_base | 1.28, 1.65 mV | -237.6, -214.2 | 5.268, 5.262 | |
| ff_hot, read in classe from the foot | build/level_rest_ff_hot | 17.00, 17.91 mV | -237.5, -214.2 | 5.268, 5.262 | 0, 0 |

Each row is `signoff sim ... rest --samples 2` at its corner, the rows before on a copy of the old deck through a scratch configuration, and each pair ran the same transients (10541 and 10379 points at ss_hot, 13174 and 13505 at ff_hot). signoff takes no single sample, so two were run. The new figure is the undershoot at the foot, -17.8 mV about 0.8 ns after the gates cross half of vdrv on sample 2 at ss_hot, where the highest positive level is 11.6 mV, as before. The pulse in progress rises 1.2 ns after the loss at ff_hot and 1.9 ns at ss_hot, and the reading holds while that delay stays under one period (2.3 ns). Beyond it, the pulse in progress would be counted as a pulse after the stop and the rows would fail.

**A start time on the tran line undid the 20 ps step.** With a start time given, ngspice does not take the 20 ps limit again on resume, and the first short record stepped about 100 ps through the reading (392 points in its last 38 ns). The rest deck keeps the whole transient and cuts its vectors by index into a new plot before it writes them.

**The level bench reads the ss corners before the squarer has settled.** It holds the 0 dBm code from rest and reads each level 46 ns after the 300 ns settle, as the drive bench reads that code at the corner. On ss dies the squarer's bias is still settling then, so the datasheet's claim that the nominal die holds the duty row from -2 to +2 dBm at every corner did not hold. A scratch copy of the level deck that reads from 1 us instead gives, for the nominal dies on the circuits of c506bef (level bench at the four corners, build/scr/var/lvlr, 2026-12-25):

| Corner | Code | -2 dBm, settled | +2 dBm, settled |
|---|---|---|---|
| tt | 4 | 0.46 points | 0.53 points |
| ss_cold | 4 | 0.23 points | 1.42 points |
| ss_hot | 4 | 0.70 points | 1.73 points |
| ff_hot | 5 | 0.57 points | 0.82 points |

So at +2 dBm the nominal ss die fails the duty row at ss_hot once settled, where the bench reads it at 1.40 points. The bench and its rows are as before, and the miss is listed in signoff/pending (input_range).

## CI time

KLU gave the default solver's figures to the printed digits in the pa, drive, modes and rest benches, with the pa bench's shunt reading 2 fF higher. Its time saving was within the scatter between runs on a loaded machine (pa at tt 1209 and 1035 s of CPU against 1324 s; drive at tt 69 s against 85 s; rest none), because the linear solve is only about a fifth of each run. The pa, drive, modes and model_pa decks keep it. A 20 ps largest step in the whole pa run moved the turn-on reading by 0.7 to 1.05% of vdrain at tt and ff_hot, and a 5 ps run showed that 10 ps reads within 0.25%, so the pa run keeps 10 ps. A 20 ps step in the trim search alone kept every code and figure at tt and ff_hot and took about 30% off a pa run (runs of 2026-12-23), and it was taken once the ss corners had been checked on the merged netlist (below).

**signoff's own extraction simulated every finger.** The output stage came out of signoff's extraction as 252 transistors and 12 MIMs against 23 devices in the schematic, and every bench simulated all of them. The models configuration now takes a netlist of our own through the cell's `extracted` key (`make merged`, before `make signoff`). Magic extracts the drawn cell once, with capacitance, and writes it twice: finger by finger, and with `ext2spice merge conservative`, which joins fingers that share all four nets into one instance with M. classe.extraction keeps Magic's instances and fixes two things. Magic gives a merged instance the junction areas of its first finger, and a finger whose source and drain were swapped to merge brings the wrong side's areas, which in a first trial moved the drain capacitance by 20 fF. Each instance therefore takes the mean of its fingers' areas and perimeters on its own drain and source sides. It also carries mult equal to m (mf on a MIM), because the kit scales its mismatch sigma by sqrt(l w mult) and never multiplies by mult. The 252 transistors become 19, and the 88 capacitances are Magic's own. signoff/output_stage.toml stays on signoff's extraction.

One pa run and one drive run at tt on each netlist, alone, gave these figures (signoff sim at tt with --samples 0 and the pa bench at vdrain 1.5 V, 2026-12-23, commit ad32d58 with the 10 ps search). CPU time is the user time of `signoff sim` under /usr/bin/time, with other runs sharing the machine.

| Bench | Figure | signoff's extraction | Merged |
|---|---|---|---|
| pa | trim_code, ctrim_code | 4, 3 | 4, 3 |
| pa | pout_dbm | 8.5989 | 8.5989 |
| pa | drain_efficiency_pct | 67.922 | 67.922 |
| pa | turn_on_pct | 1.8827 | 1.8827 |
| pa | vdrain_peak_v | 5.6225 | 5.6225 |
| pa | duty_pct | 49.334 | 49.334 |
| pa | shunt_pf | 0.78908 | 0.78705 |
| pa | CPU time | 346 s | 137 s |
| drive | trim_code | 4 | 4 |
| drive | duty_pct | 49.195 | 49.195 |
| drive | duty_error_pts | 0.80671 | 0.80671 |
| drive | skew_ps | 0.41982 | 0.41982 |
| drive | trim_span_pts | 13.743 | 13.730 |
| drive | CPU time | 79 s | 33 s |

The merge takes 2.5 times off a pa run and 2.4 times off a drive run, and every transient figure agrees to the printed digits.

**The shunt reading moves by 2 fF with the orientation of conducting fingers.** The pa bench's shunt reading fell by 2.0 fF on the merged netlist, although every net there carries exactly the junction area, perimeter and capacitance of signoff's netlist. In a scratch AC run of the output stage alone at the shunt reading's operating point (tt, ctrim code 3, gates low, drain at 1.5 V), swapping source and drain on the ctrim unit switches alone took the drain from 789.3 fF to 787.7 fF, and on the last stages alone to 789.8 fF, while swapping the off switch fingers changed nothing. Those devices conduct at a drain-source voltage of a few nV, where the kit's model does not give the same capacitances both ways round, and a merged instance has only one orientation. The reading is a small-signal one, a capacitance code is worth 32 fF and the transients do not move, so the merge is kept as it is.

**The trim search's 20 ps step held at every corner.** On the merged netlist, pa runs with the search at 10 ps and at 20 ps (the deck's own read at 10 ps in both) gave the same codes and the same printed figures at all four corners (signoff sim of 2026-12-23 with --samples 0 and the corner's own vdrain, commit ad32d58, with the search's step changed for the 20 ps runs). The search took 15 to 35% off each run.

| Corner | Codes | pout_dbm | drain_efficiency_pct | turn_on_pct | vdrain_peak_v | duty_pct | shunt_pf | CPU at 10 ps | CPU at 20 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4, 3 | 8.5989 | 67.922 | 1.8827 | 5.6225 | 49.334 | 0.78705 | 137 s | 117 s |
| ss_cold | 4, 2 | 7.6668 | 68.301 | 3.5213 | 4.9856 | 49.396 | 0.81197 | 157 s | 103 s |
| ss_hot | 4, 2 | 7.4941 | 66.372 | 5.3421 | 4.9029 | 50.064 | 0.81430 | 154 s | 101 s |
| ff_hot | 5, 4 | 9.4703 | 67.556 | 2.3847 | 6.3173 | 50.551 | 0.75860 | 135 s | 95 s |

The search's own readings moved more than the figures but left a wide margin. On ss (both ss corners search at the same test condition), the chosen code 2 read 2.82% at its worst duty code with 10 ps and 2.67% with 20 ps, against 9.30% and 8.94% for code 1, the next best. The search now takes 20 ps.

**The drive bench holds only the codes around the test code at a corner.** Away from the test condition the drive bench's figures read the corner at the test code and its two neighbours (the model bench's gate timing) and at code 4 (duty_untrimmed_pts). The deck now finds the test code itself from the test sweep, reading each code as classe.post does (the mean gate duty over one period in the last two of its hold, nearest 50%), and runs the corner from the lowest to the highest of those codes. The post script fails unless the corner holds exactly those codes. A first version packed the needed codes into the first holds after the settle, and the duty at the test code moved by 0.14 to 0.17 points at ss_hot (49.84% against 49.98% on the nominal die), because the duty there still drifts by about 0.5 points per 100 ns as the squarer's bias settles. Each code therefore keeps its own hold and time, and the codes below the first one needed hold that one from the start. A die on code 4 skips two holds of eight and one on code 5 skips one, so a corner run is only 2.5% to 5% shorter. The trim span needs a whole sweep, so it is printed at tt only, which is all that its row reads. The corner sweeps are gone from `make crossings` too, where the span had read 9.2 points at ss_passives_low (doc/corner_crossings.md), and doc/plot_datasheet.py, which draws the duty against the code from every corner's drive.txt, now stops with a MeasureError at ss_cold, ss_hot and ff_hot.

**The settle runs with no step limit.** ngspice 45 takes the transient's step limit again on every resume, and with `nostepsizelimit` set and no tmax on the tran line the limit becomes a fiftieth of the run, so only the truncation error sets the step. The drive deck sets it for the settle and unsets it 6 periods before its first reading window (290.8 ns in the test sweep, 318.4 ns at the corner of a code 4 die), so every reading is still taken with the 20 ps limit. The settle then steps about 50 ps on average. Starting the 20 ps limit at the corner's own first window (318.4 ns for a code 4 die) rather than at 290 ns took the corner transient from 8241 to 7420 points on the nominal die at ss_hot. Only the shorter corner allows that start, since a whole corner sweep reads code 0 first. The rest bench does the same up to 12 periods before RF stops (448 ns), 6 periods before its settled pulse. In a trial the 20 ps limit from 250 ns instead of 290 ns gave the same figures within 0.002 points.

Drive runs at ss_hot on the nominal die and mismatch samples 1 and 2 (runs of 2026-12-23). The transient points and the CPU time are ngspice's own (rusage), test sweep and corner together. The machine was shared with other simulation runs, which made the same transient take from 57 to 110 s, so the point counts are the firmer measure.

| Deck | Transient points, nominal die | CPU s, nominal, 1, 2 | duty_error_pts, nominal, 1, 2 | skew_ps, nominal, 1, 2 | Codes |
|---|---|---|---|---|---|
| Before, whole corner sweep with the 20 ps limit | 19339 + 19091 | 134, 116, 118 | 0.0224, 0.0404, 0.0307 | 0.5373, 1.0180, 1.1981 | 4, 5, 4 |
| Corner codes only | 19335 + 18122 | 140, 147, 172 | 0.0229, 0.0413, 0.0312 | 0.5374, 1.0180, 1.1985 | 4, 5, 4 |
| and the settle with no step limit | 10179 + 7420 | 65, 76, 72 | 0.0168, 0.0359, 0.0256 | 0.5376, 1.0187, 1.2031 | 4, 5, 4 |

The duty moved by at most 0.006 points, duty_untrimmed_pts by at most 0.006 points (1.5960 against 1.6017 on sample 1) and the skew by at most 0.005 ps. The model bench at ss_hot read the same figures as in the README on the new deck (7.563 against 7.623 dBm, codes 4 and 1, model bench at ss_hot, run of 2026-12-23). The new gate_rise_ps and gate_fall_ps (10% to 90% of the worst gate at the test code, read at the corner) are 167.7 and 151.2 ps on the nominal die at ss_hot. At tt, the test condition, the deck runs the test sweep alone. It took 10606 transient points and 37 s of CPU there, against 69 to 85 s in the solver trials above, with code 4 at 49.19%, a span of 13.75 points and edges of 139.9 and 120.6 ps (drive at tt, run of 2026-12-23). The nominal dies at ff_hot and ss_cold kept codes 5 and 4 at 50.32% and 49.35%, inside the README's 49.2% to 50.3% band to its rounding, in 20783 and 19179 transient points (drive at ff_hot and ss_cold, runs of 2026-12-23). Those two corners were not run on the old deck here.

Rest runs at ss_hot (runs of 2026-12-23):

| Deck | Transient points, nominal die | CPU s, nominal, 1, 2 | gate_rest_v, nominal, 1, 2 | loss_stretch_ps, nominal, 1, 2 |
|---|---|---|---|---|
| Before, 20 ps limit throughout | 25167 | 83, 153, 114 | 9.997, 8.664, 11.735 mV | -103.4, -122.8, -64.9 |
| Settle with no step limit | 10582 | 45, 43, 45 | 10.039, 8.676, 11.773 mV | -102.3, -122.7, -64.3 |

The gates' rest level moved by at most 0.04 mV, the stretch by at most 1.1 ps (nominal die) and run_fall_ns by at most 0.008 ns. At ff_hot the nominal die read 1.447 mV, -231.0 ps and 5.354 ns against 1.449 mV, -231.6 ps and 5.352 ns, in 13168 transient points and 52 s of CPU against 25799 points and 96 s (rest at ff_hot, runs of 2026-12-23). Both benches now take about 55% fewer transient points at ss_hot. If the other corners gain alike, the drive bench's 81 runs take about 70 CPU-minutes instead of 143 and the rest bench's 40 about 30 instead of 69, which the next clean-clone CI has to confirm.

**The clean-clone CI fits the budget with all of it.** With the merged output stage, the 20 ps search step, the drive bench's shorter corner run and the settle with no step limit in the drive and rest benches, .ci/run on a clean clone of 6c49459 took 1099 s of wall time on 8 cores and 99.3 CPU-minutes (2026-12-24), against 2885 s and 335 CPU-minutes for 6707db5. The CPU time is what the shell that runs make reports for its children, so it counts the installs, pytest, Magic and KLayout as well as every simulation. A `make rc` run held two cores for the whole of it. ngspice's own analysis times in that run's logs add up to 43 minutes for the 141 drive transients and 16 minutes for the 40 rest transients. The mismatch rows ran on the merged netlist there for the first time: the worst skew read 2.46 ps at ss_hot against 1.65 ps on signoff's own extraction, and the worst duty error 1.25 points at ss_cold against 1.23 points, with the pairs and the redrawn straps in place as well. The clean-clone run of 1c440ad, with the wider vss buses, took 1229 s and 113.1 CPU-minutes with the same two `make rc` runs beside it. The run of 7ef0cc1, alone on the machine, took 1028 s and 113.3 CPU-minutes.

**The level bench adds about 3 CPU-minutes.** Its four runs on the nominal die took 45, 48, 40 and 53 s of CPU at tt, ss_cold, ss_hot and ff_hot, 3.1 minutes in all (user time of `signoff sim`, one other run beside each). Each is the drive bench's test sweep (10025 to 10730 transient points) and two held-code transients of 6415 to 8819 points. The drive deck itself reads as before after the sweep moved into benches/drive_sweep.inc: at tt drive.txt came out byte for byte the same as from the deck before (build/level_drive_tt_base against build/level_drive_tt, 21 s of CPU each). At the other corners it took codes 4, 4 and 5 at 49.34%, 49.99% and 50.30% on the nominal die at ss_cold, ss_hot and ff_hot (build/level_drive_corners, 108 s of CPU for the three). The rest bench's record and post script leave its transient as it was.

**The gap cases put CI over its budget.** The clean-clone CI of 7180f4e, with the gaps bench at a 20 ps largest step, the modes bench's power-ups, the level bench and the detect bench's mismatch row, took 151.0 CPU-minutes with the model bench failing early (it normally takes about 9), against 150. The gaps bench alone took 1268 s over its four runs. Two changes brought it back. The gaps deck takes a 35 ps largest step, which read the drain peaks within 0.03 V and the return within 0.4 periods of the 20 ps runs at tt and ss_hot in 167 and 149 s of analysis against 261 and 241 s (build/gaps_35_tt and build/gaps_35_ss_hot against build/gaps_v3_tt and build/gaps_v3_ss_hot); with no step limit at all they took 115 and 89 s but read the peaks up to 0.15 V high (build/gaps_ns_tt). The start-up bench had run at a 5 ps step throughout, because a tran line with a 5 ps step and no largest step limits the step to 5 ps; with no step limit it reads the same settle time to 0.1 ns (0.3364 against 0.33638 us at ss_hot) in 14 s against 133 s (build/startup_ns_ss_hot).

**CPU-minutes depend on the machine's speed on the day.** The clean-clone CI of 65f7531 took 165.4 CPU-minutes. The rest deck of the clean-clone run of 7ef0cc1 (ss_hot, sample 1), run again unchanged and alone afterwards, took 24.8 s of analysis, against 17.4 s inside that CI run with seven other decks beside it, and the present rest deck took 20.5 s alone with the new rf_detect and 23.0 s with the previous one swapped in. The circuits did not get slower; the machine did, by about 1.4 times on that deck. The budget's figure is kept as measured, and the estimate at the earlier speed (about 116 CPU-minutes) is given beside it.

**The machine's speed moved more than the benches.** The clean-clone CI of ac79716 took 263.4 CPU-minutes and 2563 s of wall time on 8 cores, and that of c1e8d3a, with the same circuits and benches and a narrower tie window, 248.0 CPU-minutes and 2353 s (2026-12-24). The drive bench's 81 runs took 5184 s of ngspice analysis in the run of c1e8d3a, against 43 minutes for the 141 drive transients in the run of 6c49459, while their transient points barely moved (10487 and 6976 on ss_hot sample 1, against 10179 and 7420 on the nominal ss_hot die before). Three drive runs at ss_hot took 149 CPU-seconds on 58394d5 and 161 on c1e8d3a, run side by side with two threads each, so the board network and the reweighted trim cost about 8% of the drive bench. The rest deck of ss_hot sample 1 from the run of c1e8d3a took 35.7 s of analysis alone afterwards and 30.2 s inside the run, where the previous rest deck had taken 20.5 s alone on the day of 65f7531. Inside the 8-way run a drive run averaged 64 s of analysis against about 50 s of CPU with two runs side by side.

**The rows at 3.6 V cost a third of the drive bench.** The clean-clone CI of c9c3c3b, with the two duty rows at vdrv 3.6 V, took 172.7 CPU-minutes and 1641 s of wall time on 8 cores (2026-12-25). The 40 drive runs at 3.6 V took 25.1 of the drive bench's 68.5 minutes of ngspice analysis in that run (the analysis times in the run logs). The run of ac79716 two commits earlier had taken 263.4 CPU-minutes without them, so the machine ran faster on this day again, and the budget of 150 CPU-minutes is still passed. The clean clone of 2dcedda took 157.5 CPU-minutes and 1472 s.

**The rows for the trim's ends cost nothing.** They read figures that the drive bench's tt run already prints. The clean-clone CI of 11d8887 took 162.0 CPU-minutes and 1516 s of wall time on 8 cores, and that of f51a50d 158.7 and 1468 s, against 157.5 and 1472 s for 2dcedda on the same benches (2026-12-25).

## Class-E model

**Newton's method cycled on the piecewise-linear tables.** The steady state solves the drain voltage at the end of each time step from the charge balance, with the switch current and the shunt capacitance interpolated from tables. A plain Newton step jumped between two table segments and never settled with a stepped capacitance (model test, falling capacitance). The step now keeps a bracket of the root and bisects when Newton's step leaves it.

**A loose step tolerance stopped the shooting.** With the drain solved to about 1e-10 V, the period map was too noisy for the shooting method's difference Jacobian, and no steady state closed. The step now runs Newton to a change under 1 pV.

**Resampled charge had no fixed point.** The charge table was the exact integral of the capacitance table, but the step interpolated the capacitance on a resampled grid, so the charge jumped where a bend of the table fell between grid points. The shooting then stopped with a residual of 0.6% (model test, falling capacitance). The charge is now the trapezoid sum of the same samples that the step reads.

**The chain's noise deck lost its operating point at ss_hot.** The whole chain in one servo loop failed gmin and source stepping, and the transient operating point ended with the finger outputs 1.5 V away from their threshold. The deck still printed a floor of -66 dBc/Hz, and the model bench read a jitter of 3.9 ns (model bench at ss_hot, 2026-12-23). Two servos now hold the chain, one into the bias that reads the trim's input buffer and one into the starved ramp that reads the finger outputs, each with a fixed current that carries most of its load. Every analysis starts from a reset, a false point is retried at another servo gain, and the deck refuses to print a figure when a servo's node is more than 20 mV off or the ramp leaves the middle half of the supply. The floor now reads -159.6 to -162.5 dBc/Hz over the four corners (noise deck through signoff at each corner, 2026-12-23).
