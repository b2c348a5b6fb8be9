# dufclassedrive

dufclassedrive is the power-amplifier core of a 433.92 MHz transmitter on SKY130. It takes a 0 dBm sine, squares it, trims it to 50% duty and drives a 600 um 5 V NMOS switch into a parallel-circuit class-E load network, delivering 10 mW into 50 ohm from a 1.5 V drain supply. The load network is the analytical class-E set at q = 1.412 and 50% duty (Acar, Annema and Nauta, "Analytical Design Equations for Class-E Power Amplifiers", Table I): a 307 ohm class-E load, an 82.5 nH feed coil and a shunt capacitance that the switch's own output capacitance is part of. Two static trims set the gate duty and the shunt capacitance. The coils, the resonator and the L-match are lumped board parts outside the core.

```
              vdrv 3.0 to 3.6 V                                            vdrain 1.35 to 1.65 V
                 |                                                                |
 rf_in --> squarer --> duty_trim --> driver_taper --+--> finger_driver x4 --> output_stage    feed coil 82.5 nH
 0 dBm     on the quiet   trim[2:0]                 |    in0..in3             4 last stages,      |
 50 ohm    rail           ^                         |                         4 switch groups, ---+-- drain -- resonator -- L-match -- 50 ohm
   |          ^ run       | run                     +-- supply_decap          neutralization,
   +--> rf_detect <-- en  +-- quiet_rail                                      MIM + ctrim[2:0] bank
```

The squarer and the duty trim's starving reference run from a quiet rail, an RC low-pass from vdrv. rf_detect senses RF at rf_in through its own coupling capacitor and gives run = en and RF present, which enables the squarer and the duty trim. The output stage is drawn in Magic (layout/output_stage.tcl) and every bench simulates its extracted netlist.

## Results

Figures come from the signoff run in .ci/run on a clean clone of this revision (2026-12-23), with the output stage extracted from its layout and every other block simulated as its schematic with estimated wire loads. The trims are found at 3.3 V, 1.5 V and 27 C and held at each corner. The skew and duty rows take 20 fixed-seed mismatch samples at every corner, and the rest rows 20 at ss_hot and ff_hot, and give the worst sample.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Output power, nominal supplies (function_typical) | at least 7 dBm | 8.60 dBm | | met |
| Output power, each corner's supplies (function_corners) | at least 7 dBm | 8.60 dBm | 7.49 dBm, ss_hot | met |
| Output power at vdrain 1.35 V (pout_low_drain) | at least 7 dBm | 7.68 dBm | 7.49 dBm, ss_hot | met |
| Drain efficiency | at least 55% | 67.9% | 66.4%, ss_hot | met |
| Turn-on voltage | at most 10% | 1.9% | 5.3%, ss_hot | met |
| Peak drain voltage at vdrain 1.65 V | at most 6.6 V | 6.19 V | 6.32 V, ff_hot | met |
| Total supply power (tt only) | at most 40 mW | 36.6 mW | | met |
| Gate skew, 20 samples | at most 8 ps | 1.13 ps | 1.65 ps, ss_hot | met |
| Duty error after trim, 20 samples | at most 1.5 points | 0.82 points | 1.23 points, ss_cold | met |
| Duty error at reset code 4, 20 samples (printed) | | 1.84 points | 2.31 points, ff_hot | |
| Duty trim span, codes 0 to 7 (tt only) | at least 10 points | 13.7 points | | met |
| Squarer start-up | at most 2 us | 0.27 us | 0.33 us, ss_hot | met |
| Squarer self-bias loop phase margin | at least 60 deg | 120 deg | 115 deg, ff_hot | met |
| Trim reference start-up | at most 2 us | 0.24 us | 0.27 us, ss_hot | met |
| Trim reference phase margin, from the step overshoot (a lower bound) | at least 60 deg | 71.6 deg | 68.2 deg, ss_hot | met |
| Peak drain voltage over mode changes, vdrain 1.65 V | at most 6.6 V | 6.20 V | 6.33 V, ff_hot | met |
| Peak drain voltage against the switch's rating, vdrain 1.65 V | at most 10.5 V | 6.20 V | 6.33 V, ff_hot | met |
| vdrain current with RF absent, vdrain 1.65 V | at most 0.1 mA | 0.02 uA | 0.06 uA, ff_hot | met |
| Switch gates after RF loss, 20 samples (ss_hot and ff_hot) | at most 0.3 V | | 12 mV, ss_hot | met |
| Pulse in progress at RF loss beyond a settled pulse, 20 samples (ss_hot and ff_hot) | at most 50 ps | | -62 ps, ss_hot | met |
| run falling after RF loss | at most 10 ns | 6.1 ns | 7.4 ns, ss_hot | met |
| rf_detect supply current | at most 30 uA | 20.0 uA | 28.3 uA, ff_hot | met |
| Model against transistors | at most 0.5 dB | | | not built |
| PAE (stretch, tt only) | at least 40% | 19.8% | | missed |
| Noise floor at 10 MHz, an estimate from .noise (stretch, tt only) | at most -140 dBc/Hz | -162 dBc/Hz | | met |
| Switch on-resistance, output stage alone (signoff/output_stage.toml) | at most 5 ohm | 3.60 ohm | 4.89 ohm, ss_hot | met |

Nominal dies take duty code 4 at tt, ss_cold and ss_hot and code 5 at ff_hot. Over the mismatch samples, 4 and 5 are the only codes taken. The capacitance code is 3 at tt (0.79 pF in all), 2 on ss (0.81 to 0.82 pF) and 4 at ff_hot (0.76 pF). The half step at the chosen code is 0.78 to 1.35 points over the samples, above the 0.7 points of the duty budget, because the squarer's rest offset, which keeps the gates low when RF is lost, moved the dies off the trim law's finest steps (doc/design_notes.md, Whole core). The duty error row holds all the same, at 1.23 points at worst. A negative stretch means that the pulse in progress ends early. The open items are in signoff/pending.

The whole of CI (.ci/run on a clean clone of this revision, with ../shared beside it, CI=true and an empty HOME) ended with SIGNOFF OPEN for dufclassedrive, 21 of its 22 rows met and model_agreement open on signoff/pending, and SIGNOFF PASS for output_stage. It took 2156 s on 8 cores, longer than the 30 minutes aimed at, because the extracted output stage has 252 transistors and the drive, modes and rest benches wait for the squarer's bias to settle.

## Getting started

The project needs ngspice 45, the SKY130 kit in `$PDK_ROOT/sky130A`, Python 3.11 with `venv`, GNU make and `signoff`, the sign-off command that judges every figure below. The Python packages (numpy, scipy and pytest, pinned in requirements.txt) are installed by make into build/venv.

| Command | What it does |
|---|---|
| `make sim` | runs the pa bench at tt, prints its figures and says where the waveforms are (build/sim/pa/spec/pa/tt) |
| `make layout` | draws the output stage in Magic into build/layout/output_stage.gds |
| `make test` | pytest, then the layout, then `signoff run` on every configuration in signoff/ |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI (doc/corner_crossings.md) |

`make sim` exits with signoff's status. That is non-zero when any row of the pa bench misses at tt, and the figures printed above it are complete all the same; at present no pa row misses at tt.

`signoff run` ends with one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending, which lists each unmet row with its best figure and every part of the specification that is not built yet.

## Pins

| Pin | Kind | Description |
|---|---|---|
| rf_in | input | 433.92 MHz, 0 dBm available from 50 ohm, AC-coupled on chip |
| trim[2:0] | input | static duty code in the vdrv domain, reset value 4, higher code gives a longer switch-on time |
| ctrim[2:0] | input | static shunt-capacitance code in the vdrv domain, reset value 4, higher code gives more capacitance |
| en | input | vdrv-domain enable; low holds the switch off and the squarer's bias at vss |
| drain | output | switch drain, to the off-core feed coil and resonator |
| vdrv | supply | 3.0 to 3.6 V, through 1 nH and 0.2 ohm of bond wire, decoupled on the core |
| vss | ground | common ground |

RF must be present before en rises. The squarer's bias then climbs from vss through its feedback resistor, so the switch pulses widen over a few tens of carrier periods and the first drain peaks stay near the steady-state level. When RF stops, rf_detect drops run within about three carrier periods, which holds the squarer's bias at vss and the gates low. RF that returns while en is high raises run again, and the pulses widen as after en.

## Trim procedure

Both codes are found once at test, at 3.3 V, 1.5 V and 27 C, and then held. The duty code is the one whose mean gate duty is nearest 50%. At that duty code, every capacitance code whose drain peak passes 3.85 times vdrain is rejected, and of the rest the code with the least turn-on voltage is taken, worst of the duty code, one duty code shorter and one duty code longer. For example, a nominal tt die reads 49.2% and 50.9% at duty codes 4 and 5 (drive bench at tt, run of 2026-12-23) and takes code 4. At capacitance code 3 it then reads 3.75 times vdrain and 2.2%, 0.5% and 0.7% of turn-on voltage at duty codes 4, 3 and 5, against 4.7%, 4.7% and 8.0% at code 4, so it takes code 3 (pa bench at tt on the extracted output stage, CI run of 2026-12-23).

The pa and modes benches run this search at the test condition on the corner's own process and mismatch sample (benches/trim_search.inc), then read the corner's supplies and temperature with both codes held. The drive bench sweeps all eight duty codes at the test condition and at the corner, and reads the corner's sweep at the test condition's code. The trims are read once the squarer has settled, 300 ns after start.

## Benches

Each bench is a plain ngspice deck in benches/, run by signoff at every corner. The measurements are the Python package `classe`, run as each deck's post script on the waveforms that the deck writes into its run folder.

| Bench | Prints |
|---|---|
| pa | pout_dbm, drain_efficiency_pct, turn_on_pct, vdrain_peak_v, supply_power_mw, pae_pct, trim_code, ctrim_code, duty_pct, shunt_pf |
| drive | trim_code, duty_pct, duty_error_pts, duty_untrimmed_pts, skew_ps, trim_span_pts, trim_step_max_pts, half_step_pts |
| modes | mode_peak_v, idle_drain_ma, return_power_db, loss_stretch_ps |
| rest | gate_rest_v, loss_stretch_ps, run_fall_ns |
| detect | run_rise_ns, run_low_v, run_fall_ns, run_back_ns, detect_supply_ua |
| startup | settle_us |
| loop | phase_margin_deg, unity_gain_hz |
| reference_startup | settle_us |
| reference_loop | phase_margin_deg, overshoot_pct, step_mv |
| noise | floor_dbc_hz |
| switch (signoff/output_stage.toml) | ron_ohm |

Output power is the carrier in the 50 ohm load over the last 20 periods. Drain efficiency divides it by the vdrain source's mean power, and PAE takes off the power that rf_in takes and adds the vdrv source's mean power below. The turn-on voltage is |v(drain)| where a gate rises through 0.8 V (the switch's constant-current threshold at tt), as a share of vdrain, worst of the four gates. Duty is read at each gate at half of vdrv, and skew is the largest spread of the four gates' half-vdrv crossings on either edge. shunt_pf is the core's drain capacitance at the held codes, from one AC point at the carrier with en low after the transient. The reference loop bench steps 200 nA into the reference's loop node once the squarer on the same quiet rail has settled, averages the carrier ripple over each period, and gives the phase margin of the two-pole loop with the same overshoot. The squarer's slow wander on the rail counts as overshoot, so the margin is a lower bound. ngspice can't open that loop inside the cell without an ideal probe.

## Layout

layout/output_stage.tcl draws the output stage in Magic from the kit's device generators (`make layout` writes build/layout/output_stage.gds). The four switch groups stand in two rows of ABCD DCBA segments, each row the mirror of the other about the gate channel, so the four groups share one centroid. The four last stages feed their gate lines from both sides of the array over feeds of equal length (11.87 to 11.88 um), and the drain rises from each stripe through a short via stack to metal3 and metal4 plates. The seven ctrim units and the fixed MIM stand in a row above the switch, and one neutralizing MIM sits beside each last stage.

![Output stage layout](doc/output_stage_layout.png)

signoff/output_stage.toml checks the cell alone: DRC in the kit's KLayout deck and in Magic, LVS against circuits/output_stage.spice, and the switch's on-resistance on the extracted cell at every corner. Its planted fault (tests/faults/layout_gate_contact.patch) leaves one group's gate contacts out of the script. The extraction is of capacitance only, so wiring resistance is in no figure (see signoff/pending).
