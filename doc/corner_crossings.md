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

The figures below come from one `make crossings` run of 2026-12-23 (`signoff sim benches/crossings.toml ... --samples 0`) on nominal dies, with the output stage extracted from its layout, unless a section names a later run. The trims are found at 3.3 V, 1.5 V and 27 C on each crossing's process and passives and then held, as in the pa, drive and modes benches. The pa rows read each crossing's own drain supply and also 1.35 V and 1.65 V.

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

The duty trim's leg current was changed after the run above (doc/design_notes.md, Duty at 3.6 V on slow dies), so the drive bench was run again at the eight crossings on the present trim (`signoff sim benches/crossings.toml drive ... --samples 0`, 2026-12-25, the circuits of the commit that brought the supply-following leg current). The other sections of this page come from the run of 2026-12-23 on an earlier trim and were not run again.

| Crossing | Duty code | Duty | Duty error | Skew | Span | Half step |
|---|---|---|---|---|---|---|
| ss_cold_high | 4 | 51.1% | 1.14 points | 0.35 ps | 14.1 points | 0.82 points |
| ss_hot_high | 4 | 51.0% | 0.99 points | 0.43 ps | 14.1 points | 0.82 points |
| ff_cold_low | 5 | 50.9% | 0.86 points | 0.35 ps | 10.8 points | 0.66 points |
| ff_hot_low | 5 | 50.7% | 0.68 points | 0.45 ps | 10.8 points | 0.66 points |
| sf | 4 | 50.2% | 0.19 points | 0.38 ps | 11.9 points | 0.72 points |
| fs | 4 | 49.9% | 0.08 points | 0.41 ps | 13.2 points | 0.75 points |
| ff_passives_high | 4 | 50.3% | 0.27 points | 0.39 ps | 17.1 points | 1.03 points |
| ss_passives_low | 4 | 50.5% | 0.55 points | 0.52 ps | 8.9 points | 0.51 points |

Duty error and skew meet their limits on the nominal die at every crossing. The nominal ss die lands 0.68 points long on code 4 at the test condition and drifts +0.46 points to ss_cold_high. The ss crossings at 3.6 V are held under 20 samples in CI (duty_error_ss_high_supply and duty_error_tied_ss_high_supply). The trim span is 8.9 points at ss_passives_low (44.5% to 53.4%), under the 10 points that the specification asks at tt, because the low resistors raise the starving current and shrink every step. It is listed in signoff/pending.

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
| ss_cold_high | 0.30 us | 119 deg | 0.23 us | 71.8 deg |
| ss_hot_high | 0.32 us | 117 deg | 0.26 us | 72.0 deg |
| ff_cold_low | 0.23 us | 121 deg | 0.21 us | 60.7 deg |
| ff_hot_low | 0.24 us | 118 deg | 0.24 us | 72.3 deg |
| sf | 0.25 us | 121 deg | 0.26 us | 72.6 deg |
| fs | 0.30 us | 118 deg | 0.22 us | 71.4 deg |
| ff_passives_high | 0.35 us | 115 deg | 0.26 us | 73.5 deg |
| ss_passives_low | 0.23 us | 120 deg | 0.23 us | 63.7 deg |

The reference's margin was run again on the present trim (`signoff sim benches/crossings.toml reference_loop ... --samples 0`, 2026-12-25). The other three columns come from the run of 2026-12-23. The margin is read from the overshoot of a 600 nA step into the loop node, with the squarer on the same quiet rail, less the same run without the step. It is lowest at ff_cold_low, 60.7 degrees, where the earlier trim had read 52.8 degrees with a 200 nA step and the squarer's slow wander on the rail counted as overshoot.

## Not run

The mismatch samples were not run at the crossings. The noise bench was not run there.
