# Corner crossings

The locked corners hold each supply and temperature end to one process corner. We also ran the blocks' benches where the specification's ranges cross in other ways: slow transistors at the high supplies and both temperature ends, fast transistors at the low supplies and both temperature ends, the skewed process corners, and the passives against the transistors. These runs are outside CI. `make crossings` repeats them, and benches/crossings.toml defines the corners.

| Crossing | Process | vdrv | vdrain | Temperature | Passives |
|---|---|---|---|---|---|
| ss_cold_high | ss | 3.6 V | 1.65 V | -40 C | high |
| ss_hot_high | ss | 3.6 V | 1.65 V | 85 C | high |
| ff_cold_low | ff | 3.0 V | 1.35 V | -40 C | low |
| ff_hot_low | ff | 3.0 V | 1.35 V | 85 C | low |
| sf | sf | 3.3 V | 1.5 V | 27 C | typical |
| fs | fs | 3.3 V | 1.5 V | 27 C | typical |
| ff_passives_high | ff | 3.6 V | 1.65 V | 85 C | high |
| ss_passives_low | ss | 3.0 V | 1.35 V | 85 C | low |

Every figure below comes from one `make crossings` run of 2026-12-23 (`signoff sim benches/crossings.toml ... --samples 0`) on nominal dies, with the output stage extracted from its layout, on the revision whose CI run is in the README. The trims are found at 3.3 V, 1.5 V and 27 C on each crossing's process and passives and then held, as in the pa, drive and modes benches. The pa rows read each crossing's own drain supply and also 1.35 V and 1.65 V.

## Whole core (pa bench)

| Crossing | Codes (duty, capacitance) | Shunt | Output power | At 1.35 V | Efficiency | Turn-on, worst | Peak at 1.65 V |
|---|---|---|---|---|---|---|---|
| ss_cold_high | 4, 2 | 0.81 pF | 9.45 dBm | 7.71 dBm | 68.7% | 5.7% | 6.14 V |
| ss_hot_high | 4, 2 | 0.81 pF | 9.31 dBm | 7.57 dBm | 67.1% | 2.2% | 6.05 V |
| ff_cold_low | 5, 4 | 0.76 pF | 7.84 dBm | 7.84 dBm | 68.6% | 5.2% | 6.38 V |
| ff_hot_low | 5, 4 | 0.76 pF | 7.67 dBm | 7.67 dBm | 67.0% | 2.4% | 6.27 V |
| sf | 4, 3 | 0.77 pF | 8.67 dBm | 7.75 dBm | 67.9% | 3.5% | 6.28 V |
| fs | 5, 2 | 0.77 pF | 8.64 dBm | 7.72 dBm | 67.7% | 6.1% | 6.30 V |
| ff_passives_high | 4, 1 | 0.76 pF | 9.48 dBm | 7.73 dBm | 67.3% | 5.8% | 6.32 V |
| ss_passives_low | 5, 5 | 0.79 pF | 7.53 dBm | 7.53 dBm | 66.6% | 7.6% | 6.07 V |

Output power, drain efficiency, turn-on voltage (worst of the three drain supplies) and the peak at 1.65 V meet the specification's limits at every crossing. The passives move the capacitance code from 1 (ff with high MIM) to 5 (ss with low MIM), inside the bank's range. Supply power passes 40 mW at the three crossings with vdrv at 3.6 V (43.0 to 46.0 mW), which the specification limits at the typical corner only.

## Drive chain (drive bench)

The duty trim's pools were reweighted after the run above (doc/design_notes.md, Duty trim steps), so the drive bench was run again at the eight crossings on the new trim (`signoff sim benches/crossings.toml drive ... --samples 0`, 2026-12-24, circuit of c1e8d3a). The other sections of this page come from the run of 2026-12-23 on the previous trim and were not run again.

| Crossing | Duty code | Duty | Duty error | Skew | Span | Half step |
|---|---|---|---|---|---|---|
| ss_cold_high | 3 | 51.1% | 1.12 points | 0.34 ps | 12.6 points | 0.76 points |
| ss_hot_high | 3 | 50.5% | 0.53 points | 0.43 ps | 12.6 points | 0.76 points |
| ff_cold_low | 4 | 49.9% | 0.09 points | 0.36 ps | 10.4 points | 0.58 points |
| ff_hot_low | 4 | 49.5% | 0.46 points | 0.45 ps | 10.4 points | 0.58 points |
| sf | 3 | 49.9% | 0.13 points | 0.38 ps | 12.8 points | 0.78 points |
| fs | 4 | 50.3% | 0.27 points | 0.41 ps | 10.8 points | 0.61 points |
| ff_passives_high | 3 | 50.6% | 0.62 points | 0.38 ps | 18.3 points | 1.20 points |
| ss_passives_low | 4 | 50.2% | 0.21 points | 0.52 ps | 6.9 points | 0.43 points |

Duty error and skew meet their limits on the nominal die at every crossing. The trim span is 6.9 points at ss_passives_low (45.5% to 52.5%), under the 10 points that the specification asks at tt, because the low resistors raise the starving current and shrink every step. On the ss process the steps grow with vdrv: from the test condition to ss_cold_high (3.6 V, -40 C) codes 2, 3 and 4 move by +0.79, +1.30 and +1.79 points, so the nominal die reads 1.12 points there against 0.90 on the previous trim. Both are listed in signoff/pending.

## Mode changes, rest state and rf_detect

| Crossing | Mode peak at 1.65 V | Gates after RF loss | Pulse in progress, beyond a settled one | run falls after | rf_detect current |
|---|---|---|---|---|---|
| ss_cold_high | 6.15 V | 1.5 mV | -193 ps | 5.3 ns | 22.3 uA |
| ss_hot_high | 6.06 V | 2.8 mV | -155 ps | 6.2 ns | 20.8 uA |
| ff_cold_low | 6.39 V | 0.7 mV | -214 ps | 6.0 ns | 19.1 uA |
| ff_hot_low | 6.28 V | 2.2 mV | -188 ps | 6.5 ns | 18.4 uA |
| sf | 6.29 V | 2.1 mV | -131 ps | 6.1 ns | 19.4 uA |
| fs | 6.30 V | 1.9 mV | -222 ps | 6.1 ns | 20.5 uA |
| ff_passives_high | 6.32 V | 2.4 mV | -231 ps | 5.6 ns | 23.0 uA |
| ss_passives_low | 6.08 V | 6.3 mV | -114 ps | 7.1 ns | 17.4 uA |

The mode peak stays under 6.6 V, the gates rest low and the pulse in progress ends early at every crossing.

## Squarer and trim reference

| Crossing | Squarer start-up | Squarer loop margin | Reference start-up | Reference margin, lower bound |
|---|---|---|---|---|
| ss_cold_high | 0.30 us | 119 deg | 0.23 us | 70.2 deg |
| ss_hot_high | 0.32 us | 117 deg | 0.26 us | 73.3 deg |
| ff_cold_low | 0.23 us | 121 deg | 0.21 us | 52.8 deg |
| ff_hot_low | 0.24 us | 118 deg | 0.24 us | 69.8 deg |
| sf | 0.25 us | 121 deg | 0.26 us | 72.0 deg |
| fs | 0.30 us | 118 deg | 0.22 us | 67.3 deg |
| ff_passives_high | 0.35 us | 115 deg | 0.26 us | 68.3 deg |
| ss_passives_low | 0.23 us | 120 deg | 0.23 us | 60.9 deg |

The reference's margin is read from the overshoot of a 200 nA step, with the squarer on the same quiet rail. At ff_cold_low the reading is 52.8 degrees. Its period-averaged response reaches its new level within 20 ns of the step and shows no ringing there. The 15% (2.2 mV on a 14 mV step) comes later, from the squarer's slow wander on the rail, about 1.4 mV peak to peak over the next microsecond, with the step's end taken at the last sample. The reading still fails the project's 60 degree row there, and it is listed in signoff/pending.

## Not run

The mismatch samples were not run at the crossings. The noise bench was not run there.
