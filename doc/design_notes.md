# Design notes

Failures met while building the core, each with its cause and the fix. Figures name the run that made them. "Scratch" runs are block-level ngspice decks run by hand at one corner and are not part of CI.

## Output stage

**The lossy optimum of the shunt capacitance is 0.655 pF, not 0.75 pF.** With the fixed MIM sized for a 0.75 pF total, every code left the turn-on voltage above 10% at tt. The switch's gate-drain capacitance (0.18 pF at 0 V gate, 0.38 pF at 0.5 V) lifts the drain by 15 to 22 mV/ps while the gate rises from 0.1 V to 1.0 V, so the drain has to swing below zero before the gate reaches its threshold. That needs less capacitance than the linear steady state of the design review predicted. The fixed MIM was cut to 9.9 x 9.9 um (202 fF), which puts the least turn-on voltage at code 4 at tt (8.5% at 50% duty, 655 fF in all, scratch ctrim sweep at tt with a 1.0 V threshold).

**A 0.03 pF trim unit ran out of range at ff_hot.** The low MIM and junctions at ff_hot wanted code 7 or more. The unit was raised to 43 fF (4.5 x 4.5 um slices of 1, 2 and 4 units), which covers -22% to +17% of the nominal total at tt.

**Narrow trim switches cost turn-on voltage.** A slice's switch resistance delays the slice's share of the discharge. At tt and 50% duty the best turn-on voltage was 12.7% with 12, 24 and 48 um switches and 7.6% with 24, 48 and 96 um ones, which were kept (about 94, 47 and 23 ohm).

**An off slice floats.** Its node follows the drain from about -0.45 V to 5.2 V at tt, so the trim switch's drain and the MIM's top plate face the slice node and the bottom plate sits on the drain, where its substrate capacitance adds to the shunt capacitance harmlessly. The lowest the node reaches is -0.73 V (ff_hot start-up), the same as the switch's own drain diode.

**Trim pins bounce through their gate-drain capacitance.** Driven from 1 kohm, an off trim switch's gate moves by up to 0.49 V as the drain swings (ff_hot, code 0). The effect on the figures at the chosen codes was under 0.3 points, so the benches keep a 1 kohm pin drive, as a logic output would give.

**A 5 V nfet of 18 um in 3 fingers stops ngspice.** The kit's continuous model gives a negative pclm for some widths with several fingers (seen at 16, 18 and 20 um). Each device size in the cells was simulated once to check that none lands there.

## Drive chain

**A series-switched starved inverter lost its trim.** With the current pools switched in series with the ramp node, each idle pool charged to its rail and dumped that charge onto the ramp at the next edge, which swamped the starved part of the delay (the span moved from 7 to 46 points when the unit current was halved, scratch runs at tt). Each pool is now steered between the ramp and a dump node by a differential pair. The pools then draw current all the time, so the duty trim takes about 220 uA from vdrv at idle (scratch runs at the four corners).

**A (vdrv - Vgs)/R starving bias spread the span by about 1.4 times over the corners.** It was replaced by a Vgs/R reference, whose span moves by 1.12 times from ss_hot to ff_hot (13.0 to 14.5 points, scratch trim sweeps at the four corners).

**Multi-finger devices do not carry nf times the current of one finger.** The kit picks a transistor's model bin from its total width, so an nfet of w=1 nf=8 carries 1.71 times the current of eight separate 1 um fingers at tt and 2.17 times at ss_cold (scratch DC runs). The duty trim's ratioed legs and mirrors are therefore built from repeated single-finger units. The ctrim switches of the output stage still use 4, 8 and 16 fingers, so their resistances are not exactly in the ratio 1:2:4.

**The split node was slow.** With a last taper stage of 36/108 um the split-node edges were 188/207 ps at tt. It was raised to 60/180 um, which gives 136/141 ps at tt and 174/181 ps at ss_hot.

## Squarer

**The RF-loss margin is thin at ss_cold.** The first inverter's trip sits 0.26 V above vdrv/2 at tt but only 0.10 V at ss_cold, so after RF stops the input lies only about 14 mV below the trip there. Making inv1 smaller to cut its static current cost this margin, so it was kept at 10.5/1 um and the squarer draws 0.13 mA at tt instead of about 0.1 mA (scratch transient with en high and no RF).

## Whole core

**The trims found at the test condition drift away at the corners.** With both codes found at 3.3 V, 1.5 V and 27 C and then held, the gate duty at ss_hot (3.0 V, 85 C) was up to 4.89 points from 50% (drive bench, 20 mismatch samples, signoff run of 2026-12-22), and the turn-on voltage at ff_hot was 27.2% with the gate duty at 47.0% (pa bench, same run). The duty trim itself moves by at most 1.34 points from 3.3 V and 27 C to 3.0 V and 85 C (scratch runs at code 4), so most of the drift comes from the squarer. Its first inverter's trip lies above vdrv/2 to make RF loss safe, and that offset turns into an output duty that follows the ratio of the trip to vdrv, which moves with supply and temperature. This is not fixed yet. The way forward is a squarer that slices symmetrically about its own trip, with RF loss made safe by a limit on the switch's on-time instead of by the trip offset.

**Losing RF at ss_cold drove the drain to 15.3 V.** When RF stops within a pulse, the input comes to rest only 14 mV below the trip, the chain resolves slowly and the pulse in progress runs up to 2 ns long. The feed coil current grows meanwhile, and the turn-off rings the drain to 15.0 V, far above the 10.5 V device rating (modes bench at ss_cold, signoff run of 2026-12-22; a scratch run with reset codes gave 15.6 V 4 ns after the loss). The same run left 2.08 mA flowing from vdrain 70 ns after the loss. This is not fixed yet. The on-time limit named above would cut such a pulse.

**The lossy zero-voltage optimum puts the peak over 6.6 V at 1.65 V.** At the capacitance code with the least turn-on voltage the drain peaks at 4.1 to 4.7 times vdrain, so with the drain at 1.65 V the peak is 6.76 to 7.79 V over the corners (pa bench, signoff run of 2026-12-22). More capacitance lowers the peak but raises the turn-on voltage, and no code meets both at ff_hot. This is not fixed yet.

## Benches

**ngspice evaluates .csparam again on reset.** The pa bench first copied the corner's supplies with .csparam, then moved to the test condition with alterparam and reset, and so read the test condition back as the corner's. Every at-row ran at 1.5 V. The control block now copies the values into vectors before the first reset.

**A reset brings back the deck's .temp.** An `option temp` given before reset was lost. It is now given after each reset.
