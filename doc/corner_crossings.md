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

Every figure below comes from `signoff sim benches/crossings.toml BENCH --corner ... --samples 0` runs of 2026-12-23 on nominal dies, with the output stage extracted from its layout. The trims are found at 3.3 V, 1.5 V and 27 C on each crossing's process and passives and then held, as in the pa bench. The pa rows read each crossing's own drain supply and also 1.35 V and 1.65 V.

## Whole core (pa bench)

| Crossing | Codes (duty, capacitance) | Shunt | Output power | At 1.35 V | Efficiency | Turn-on, worst | Peak at 1.65 V |
|---|---|---|---|---|---|---|---|
| ss_cold_high | 4, 2 | 0.81 pF | 9.45 dBm | 7.71 dBm | 68.7% | 6.4% | 6.14 V |
| ss_hot_high | 4, 2 | 0.81 pF | 9.31 dBm | 7.57 dBm | 67.2% | 1.1% | 6.05 V |
| ff_cold_low | 4, 4 | 0.76 pF | 7.83 dBm | 7.83 dBm | 68.6% | 5.6% | 6.38 V |
| ff_hot_low | 4, 4 | 0.76 pF | 7.67 dBm | 7.67 dBm | 66.9% | 2.4% | 6.27 V |
| sf | 2, 3 | 0.77 pF | 8.67 dBm | 7.76 dBm | 67.9% | 3.3% | 6.28 V |
| fs | 5, 3 | 0.80 pF | 8.53 dBm | 7.62 dBm | 67.8% | 1.2% | 6.10 V |
| ff_passives_high | 4, 1 | 0.76 pF | 9.48 dBm | 7.74 dBm | 67.3% | 5.8% | 6.32 V |
| ss_passives_low | 4, 5 | 0.79 pF | 7.52 dBm | 7.52 dBm | 66.6% | 6.9% | 6.07 V |

Output power, drain efficiency, turn-on voltage (worst of the three drain supplies) and the peak at 1.65 V meet the specification's limits at every crossing. The skewed corners move the landing code: sf dies take duty code 2 and fs dies code 5, against code 4 at every locked corner, because the chain's NMOS-to-PMOS strength sets its duty at a given code. The passives move the capacitance code from 1 (ff with high MIM) to 5 (ss with low MIM), inside the bank's range.

## Squarer and trim reference

| Crossing | Squarer start-up | Squarer loop margin | Reference start-up | Reference margin |
|---|---|---|---|---|
| ss_cold_high | 0.24 us | 112 deg | 0.22 us | 76 deg or more |
| ss_hot_high | 0.26 us | 113 deg | 0.25 us | 76 deg or more |
| ff_cold_low | 0.17 us | 112 deg | 0.21 us | 76 deg or more |
| ff_hot_low | 0.19 us | 112 deg | 0.24 us | 76 deg or more |
| sf | 0.20 us | 112 deg | 0.25 us | 76 deg or more |
| fs | 0.23 us | 112 deg | 0.22 us | 76 deg or more |
| ff_passives_high | 0.27 us | 113 deg | 0.26 us | 76 deg or more |
| ss_passives_low | | 112 deg | 0.23 us | 76 deg |

The reference's margin comes from the overshoot of a small current step. No step overshot except at ss_passives_low, where an overshoot of 2.5 millionths of the step gives 75.6 degrees.

## Not run

The drive bench (duty error, skew, trim span) was started at the crossings and stopped before any run finished, to free the machine for CI, so duty and skew have no figure at the crossings. The squarer start-up at ss_passives_low was still running then and has none either. The modes bench was not run at the crossings. These are listed in signoff/pending.
