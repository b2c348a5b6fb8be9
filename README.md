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

The squarer and the duty trim's starving reference run from a quiet rail, an RC low-pass from vdrv. rf_detect senses both half-cycles of the carrier at rf_in through its own coupling capacitors and gives run = en and RF present, which enables the squarer and the duty trim. It drops run within a period of RF going missing and raises it again about 10 ns after RF returns, so every restart, after en, a loss of RF or a gap of a single period, starts from the squarer's bias at vss. The output stage is drawn in Magic (layout/output_stage.tcl) and every bench simulates its extracted netlist.

## Results

Figures come from the signoff run in .ci/run on a clean clone of c9c3c3b (2026-12-25), with the output stage extracted from its layout (capacitance only, parallel fingers merged) and every other block simulated as its schematic with estimated wire loads. The trims are found at 3.3 V, 1.5 V and 27 C and held at each corner. The skew and duty rows take 20 fixed-seed mismatch samples at every corner, the two duty rows at vdrv 3.6 V 20 on ss at -40 C and 85 C, the rest rows 20 at ss_hot and ff_hot, and the timer's mismatch row 10 at ss_hot, and give the worst sample. Rows at vdrain 1.65 V are marked so. The two rows for the ends of the trim's span come from the clean clone of 11d8887, on the same circuits.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Output power, nominal supplies (function_typical) | at least 7 dBm | 8.57 dBm | | met |
| Output power, each corner's supplies (function_corners) | at least 7 dBm | 8.57 dBm | 7.54 dBm, ss_hot | met |
| Output power at vdrain 1.35 V (pout_low_drain) | at least 7 dBm | 7.66 dBm | 7.54 dBm, ss_hot | met |
| Drain efficiency | at least 55% | 67.5% | 66.2%, ss_hot | met |
| Turn-on voltage | at most 10% | 0.4% | 6.4%, ss_cold | met |
| Peak drain voltage, vdrain 1.65 V | at most 6.6 V | 6.14 V | 6.19 V, ss_cold | met |
| Total supply power (tt only) | at most 40 mW | 36.5 mW | | met |
| Gate skew, 20 samples | at most 8 ps | 1.11 ps | 1.79 ps, ss_hot | met |
| Duty error after trim, 20 samples | at most 1.5 points | 0.73 points | 1.37 points, ss_hot | met |
| Duty error on any code within 0.4 points of the nearest at test, 20 samples (duty_error_tied) | at most 1.5 points | 0.85 points | 1.37 points, ss_hot | met |
| Duty error after trim, ss with vdrv at 3.6 V and vdrain 1.65 V, 20 samples at -40 C and 85 C (duty_error_ss_high_supply) | at most 1.5 points | | 1.34 points, ss_cold at 3.6 V | met |
| The same on any code within 0.4 points of the nearest at test (duty_error_tied_ss_high_supply) | at most 1.5 points | | 1.34 points, ss_cold at 3.6 V | met |
| Duty error at reset code 4, 20 samples (printed) | | 1.39 points | 2.74 points, ss_hot | |
| Duty trim span, codes 0 to 7 (tt only) | at least 10 points | 12.6 points | | met |
| Mean gate duty at code 0, nominal die at the test condition (duty_trim_low_end) | at most 45% | 42.39% | | met |
| Mean gate duty at code 7, nominal die at the test condition (duty_trim_high_end) | at least 55% | 54.95% | | open |
| Squarer start-up | at most 2 us | 0.28 us | 0.33 us, ss_cold | met |
| Squarer self-bias loop phase margin | at least 60 deg | 120 deg | 115 deg, ff_hot | met |
| Trim reference start-up | at most 2 us | 0.18 us | 0.21 us, ss_hot | met |
| Trim reference phase margin, from the step overshoot (a lower bound) | at least 60 deg | 71.8 deg | 62.2 deg, ss_cold | met |
| Peak drain voltage over mode changes, vdrain 1.65 V | at most 6.6 V | 6.15 V | 6.20 V, ss_cold | met |
| Peak drain voltage against the switch's rating, vdrain 1.65 V | at most 10.5 V | 6.15 V | 6.20 V, ss_cold | met |
| vdrain current with RF absent, vdrain 1.65 V | at most 0.1 mA | 17.7 uA | 29.2 uA, ff_hot | met |
| Peak drain voltage over power-up with en tied to vdrv, vdrain 1.65 V (powerup_peak_drain) | at most 6.6 V | 6.14 V | 6.19 V, ff_hot | met |
| Highest gate level before run over power-up, vdrain 1.65 V (powerup_gate) | at most 0.3 V | 0.33 V | 0.39 V, ss_cold | open, 3 corners over |
| Longest gate pulse over power-up beyond a settled one, vdrain 1.65 V (powerup_pulse) | at most 50 ps | -17 ps | -1.2 ps, ff_hot | met |
| Switch gates after RF loss, 20 samples (ss_hot and ff_hot) | at most 0.3 V | | 18 mV, ff_hot | met |
| Pulse in progress at RF loss beyond a settled pulse, 20 samples (ss_hot and ff_hot) | at most 50 ps | | -98 ps, ss_hot | met |
| run falling after RF loss | at most 10 ns | 1.5 ns | 1.8 ns, ss_hot | met |
| run low before RF returns after a one-period gap (rf_detect_gap_lead) | at least 0 ps | 603 ps | 261 ps, ss_hot | met |
| The same, 10 samples at ss_hot (rf_detect_gap_lead_mismatch) | at least 0 ps | | 48 ps, ss_hot | met |
| run held low after RF returns from a one-period gap (rf_detect_release) | at least 6 ns | 10.2 ns | 9.6 ns, ss_cold | met |
| rf_detect supply current | at most 30 uA | 21.4 uA | 22.8 uA, ff_hot | met |
| Duty error at -2 dBm with the 0 dBm code, nominal die (input_low_duty_error) | at most 1.5 points | 0.48 points, code 4 | 0.57 points, ff_hot | met |
| Duty error at +2 dBm with the 0 dBm code, nominal die (input_high_duty_error) | at most 1.5 points | 0.44 points, code 4 | 1.40 points, ss_hot | met as the bench reads it; 1.73 points at ss_hot once the squarer has settled (signoff/pending) |
| run's lowest level at -2 and +2 dBm (input_range_run) | at least 90% of vdrv | 96.2% | 95.4%, ff_hot | met |
| Drain peak over RF gaps, vdrain 1.65 V (gap_peak_drain) | at most 6.6 V | 6.15 V | 6.20 V, ff_hot | met |
| Output power back within 0.5 dB after each gap, vdrain 1.65 V (gap_power_return) | at most 80 periods | 49.2 periods | 62.3 periods, ss_hot | met |
| Largest voltage across any MIM, pa bench, vdrain 1.65 V | at most 5.0 V | 3.57 V | 4.12 V, ff_hot | met |
| Largest voltage across any MIM over mode changes and power-up, vdrain 1.65 V | at most 5.0 V | 4.03 V | 4.24 V, ff_hot | met |
| Largest voltage across any MIM over RF gaps, vdrain 1.65 V | at most 5.0 V | 4.03 V | 4.25 V, ff_hot | met |
| Largest gate-source voltage, pa bench, vdrain 1.65 V | at most 5.5 V | 3.48 V | 3.79 V, ff_hot | met |
| Largest gate-source voltage over mode changes and power-up, vdrain 1.65 V | at most 5.5 V | 3.48 V | 3.80 V, ff_hot | met |
| Largest gate-source voltage over RF gaps, vdrain 1.65 V | at most 5.5 V | 3.47 V | 3.81 V, ff_hot | met |
| Model output power against the extracted transistors | at most 0.5 dB | 0.020 dB | 0.049 dB, ss_cold | met |
| PAE (stretch, tt only) | at least 40% | 19.6% | | missed |
| Noise floor at 10 MHz, an estimate from .noise (stretch, tt only) | at most -140 dBc/Hz | -162 dBc/Hz | | met |
| Switch on-resistance, output stage alone (signoff/output_stage.toml) | at most 5 ohm | 3.60 ohm | 4.89 ohm, ss_hot | met |

The same run printed, with no row, the second and third harmonics in the 50 ohm load at -35.7 to -35.8 dBc and -58.8 to -59.2 dBc over the four corners, and the worst gate's 10% to 90% edge times at 137 ps rising and 121 ps falling at tt and up to 164 ps and 150 ps at ss_hot over the samples. These edges are slower than the 100 ps that the architecture budgets for the drawn output stage, which is listed in signoff/pending.

The nominal tt die reads 50.02% on duty code 4 at the test condition in the mean of the four gates, and 48.59% and 51.36% on codes 3 and 5. Every tt figure above is read on code 4. The nominal ss die also takes code 4 and the nominal ff die code 5, and the samples take codes 3 to 6. The capacitance code is 3 at tt, 1 on ss and 5 at ff_hot. The half step at the chosen code is 0.59 to 0.89 points over the samples. A die near a tie at the test condition can take either code, so duty_error_tied holds the duty row on every code within 0.4 points of the nearest, twice the duty monitor's error budget. The duty trim's leg current follows the supply, so on the nominal dies the trimmed duty moves by at most about 0.5 points from the test condition to the four corners and to ss at 3.6 V (scratch sweeps, doc/design_notes.md, Duty at 3.6 V on slow dies). Code 7 reads 54.95% on the nominal tt die, 0.05 points short of 55%, which stays listed in signoff/pending. A negative stretch means that the pulse in progress ends early. The vdrain current with RF absent is the DC current of the shunt pairs' bleeds.

Every gap of one to four periods at either peak, and of 2.25 to 3.5 periods, restarts soft at every corner: the drain stays at the settled peak and the MIMs under 4.3 V. The one row that does not hold is powerup_gate. While vdrv passes about 1.2 V the gates follow about a quarter of vdrv, 0.28 to 0.39 V over the corners, until the chain's logic resolves, and the drain stays under 6.2 V meanwhile. It stands open in signoff/pending with its attempts. The timer's mismatch row reads 48 ps of lead at its worst sample, so a one-period gap at ss_hot is close to racing RF coming back. The open items are in signoff/pending.

The whole of CI (.ci/run on a clean clone of c9c3c3b, with ../shared beside it, CI=true and an empty HOME) ended with SIGNOFF OPEN for dufclassedrive (41 of 42 rows, the open one powerup_gate, and 2 of 2 faults) and SIGNOFF PASS for output_stage, with 244 tests passed. It took 1641 s (27 min) of wall time on 8 cores and 172.7 CPU-minutes, as .ci/run prints them, against the budget of 30 minutes on 8 cores and 150 CPU-minutes. The two duty rows at vdrv 3.6 V add 40 drive runs, 25.1 of the drive bench's 68.5 minutes of ngspice analysis. The clean clone of ac79716 had taken 2563 s and 263.4 CPU-minutes with two fewer rows, on a slower day for the machine (doc/design_notes.md, CI time). A 2-core machine of today's speed would need about 70 to 90 minutes, inside CI's 120-minute window. The CPU overrun stays listed in signoff/pending. The clean clone of 2dcedda, which adds two tests of the reference start-up reading, ended with the same verdicts and 246 tests passed in 1472 s of wall time and 157.5 CPU-minutes. Its figures match the table to the printed digits, except the tied-code error at tt (0.86 points), the +2 dBm error at tt (0.45 points) and the gaps' drain peak (6.21 V, ss_cold), because each clone's extraction lists the output stage's capacitors in its own order. The clean clone of f51a50d, which lifted the trim's odd codes, ended with SIGNOFF FAIL on the two duty rows at vdrv 3.6 V (1.51 points, ss_cold sample 7) in 1468 s and 158.7 CPU-minutes, and that change was withdrawn (doc/design_notes.md, Code 7 at tt). The clean clone of 11d8887, with the trim as in this table and two rows for the ends of the trim's span, ended with SIGNOFF OPEN for dufclassedrive (42 of 44 rows, the open ones powerup_gate and duty_trim_high_end, and 2 of 2 faults) and SIGNOFF PASS for output_stage, with 246 tests passed, in 1516 s of wall time and 162.0 CPU-minutes. It read the duty error after trim at 1.36 points (ss_hot) and the two 3.6 V rows at 1.33 points (ss_cold), 0.01 under the table.

## Getting started

The project needs ngspice 45, the SKY130 kit in `$PDK_ROOT/sky130A`, Python 3.11 with `venv`, GNU make and `signoff`, the sign-off command that judges every figure below. The Python packages (numpy, scipy, matplotlib and pytest, pinned in requirements.txt) are installed by make into build/venv.

| Command | What it does |
|---|---|
| `make sim` | draws and extracts the output stage, runs the pa bench at tt at the corner's own drain supply and at 1.35 and 1.65 V, prints its figures and says where the waveforms are (build/sim/pa/spec/pa/tt) |
| `make layout` | draws the output stage in Magic into build/layout/output_stage.gds |
| `make merged` | extracts the drawn output stage with its parallel fingers merged into build/merged/output_stage.spice, the netlist that the benches simulate |
| `make rc` | the switch and drive benches at tt and ss_hot on the output stage extracted with wiring resistance, against capacitance only, outside CI (doc/wiring_resistance.md) |
| `make test` | pytest, then the layout and the merged extraction, then `signoff run` on every configuration in signoff/ |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI (doc/corner_crossings.md) |
| `make sweeps` | the model sweeps at tt with three held transistor runs, outside CI (doc/sweeps/) |
| `make plots` | draws the datasheet figures in doc/ from the last signoff run (build/signoff) and the vdrain sweep in doc/sweeps/vdrain.csv |

`make sim` exits with signoff's status, which is non-zero when a row of the pa bench misses at tt or gives no value there. Its last line then counts the rows of each kind, and each row's own line above it says why. The pae stretch row misses but gates nothing, so `make sim` exits with status 0 today.

`signoff run` ends with one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending, which lists each unmet row with its best figure and every part of the specification that is not built yet.

## Pins

| Pin | Kind | Description |
|---|---|---|
| rf_in | input | 433.92 MHz, 0 dBm available from 50 ohm, AC-coupled on chip |
| trim[2:0] | input | static duty code in the vdrv domain, reset value 4, higher code gives a longer switch-on time |
| ctrim[2:0] | input | static shunt-capacitance code in the vdrv domain, reset value 4, higher code gives more capacitance |
| en | input | vdrv-domain enable; low holds the switch off and the squarer's bias at vss. Take en low or remove RF before vdrv leaves its 3.0 V to 3.6 V range, at power-down and in a brown-out |
| drain | output | switch drain, to the off-core feed coil and resonator |
| vdrv | supply | 3.0 to 3.6 V, through 1 nH and 0.2 ohm of bond wire, decoupled on the core; the output stage has a vdrv pin on each side, and both must be bonded |
| vss | ground | common ground |

en may be tied to vdrv. The duty trim holds its ramp low until its reference is up, and run rises only once RF is present and rf_detect's release delay has run, so the gates stay low through a vdrv ramp with or without RF. The squarer's bias then climbs from vss through its feedback resistor, so the switch pulses widen over a few tens of carrier periods and the first drain peaks stay near the steady-state level. When RF stops, or misses a single period, rf_detect drops run within about 0.9 of a period, which holds the squarer's bias at vss and the gates low, and holds it there for about 10 ns after RF returns. The output power is then back within 0.5 dB in at most 80 carrier periods. A gap of half a period can end before rf_detect trips, and then the pulses come back at full width (up to 8.3 V on the drain at ff_hot with vdrain at 1.65 V, scratch gap decks).

## Trim procedure

Both codes are found once at test, at 3.3 V, 1.5 V and 27 C, and then held. The duty code is the one whose mean gate duty is nearest 50%. At that duty code, every capacitance code whose drain peak passes 3.85 times vdrain is rejected, and of the rest the code with the least turn-on voltage is taken, worst of the duty code, one duty code shorter and one duty code longer. For example, the nominal tt die reads 50.02% at duty code 4, against 48.59% and 51.36% at codes 3 and 5, and takes code 4 (drive bench at tt, CI run of c9c3c3b). At capacitance code 3 the die then reads 3.72 times vdrain and 0.9%, 1.1% and 2.2% of turn-on voltage at duty codes 4, 3 and 5, against 5.6%, 4.1% and 3.9% at code 2 and 5.5%, 4.3% and 8.8% at code 4, so it takes code 3 (pa bench at tt on the extracted output stage, same run).

The pa and modes benches run this search at the test condition on the corner's own process and mismatch sample (benches/trim_search.inc), then read the corner's supplies and temperature with both codes held. The drive bench sweeps all eight duty codes at the test condition. At any other corner it finds the test condition's code in the deck and then holds, at the corner, only the codes from one below it to one above it and code 4, each at the time that the whole sweep would read it. The trims are read once the squarer has settled, 300 ns after start. Each bench settles with no limit on its time step and returns to its read step six periods before its first reading window.

## Benches

Each bench is a plain ngspice deck in benches/, run by signoff at every corner. The measurements are the Python package `classe`, run as each deck's post script on the waveforms that the deck writes into its run folder.

| Bench | Prints |
|---|---|
| pa | pout_dbm, drain_efficiency_pct, turn_on_pct, vdrain_peak_v, supply_power_mw, pae_pct, trim_code, ctrim_code, duty_pct, shunt_pf, harmonic2_dbc, harmonic3_dbc, mim_peak_v, gate_source_peak_v |
| drive | trim_code, duty_pct, duty_error_pts, duty_error_tied_pts, duty_untrimmed_pts, skew_ps, gate_rise_ps, gate_fall_ps, trim_span_pts, trim_step_max_pts, half_step_pts |
| gaps | gap_peak_v, gap_return_periods, gap_count, mim_peak_v, gate_source_peak_v |
| level | trim_code, input_low_dbm, input_high_dbm, duty_low_pct, duty_high_pct, duty_error_low_pts, duty_error_high_pts, run_low_low_pct, run_low_high_pct, run_low_pct |
| modes | mode_peak_v, idle_drain_ma, return_power_db, loss_stretch_ps, powerup_gate_v, powerup_stretch_ps, powerup_peak_v, mim_peak_v, gate_source_peak_v |
| rest | gate_rest_v, loss_stretch_ps, pulses_after_loss, run_fall_ns |
| detect | run_rise_ns, run_low_v, gap_lead_ps, gap_release_ns, run_fall_ns, run_back_ns, detect_supply_ua |
| startup | settle_us |
| loop | phase_margin_deg, unity_gain_hz |
| reference_startup | settle_us |
| reference_loop | phase_margin_deg, overshoot_pct, step_mv |
| noise | floor_dbc_hz, jitter_density_s2_hz |
| switch (signoff/output_stage.toml) | ron_ohm |

Output power is the carrier in the 50 ohm load over the last 20 periods. Drain efficiency divides it by the vdrain source's mean power, and PAE takes off the power that rf_in takes and adds the vdrv source's mean power below. The turn-on voltage is |v(drain)| where a gate rises through 0.8 V (the switch's constant-current threshold at tt), as a share of vdrain, worst of the four gates. Duty is read at each gate at half of vdrv, and skew is the largest spread of the four gates' half-vdrv crossings on either edge. shunt_pf is the core's drain capacitance at the held codes, from one AC point at the carrier with en low after the transient. harmonic2_dbc and harmonic3_dbc are the second and third harmonics in the 50 ohm load against the carrier, over the same 20 periods. mim_peak_v is the largest voltage across any MIM of the core over the whole transient (both halves of every shunt pair, the neutralizing MIMs, the squarer's and rf_detect's coupling MIMs, the quiet rail and the decoupling), and gate_source_peak_v the largest gate-source voltage of any output stage device, with vdrv itself standing for the chain's gates. gate_rise_ps and gate_fall_ps are the worst gate's 10% to 90% edge times at the test condition's code, read at the corner. The drive bench's span and largest step come from its test-condition sweep on the corner's process. duty_error_tied_pts is the worst gate's duty error at the corner over every code whose mean gate duty at the test condition lies within 0.4 points of the nearest code's distance from 50%. The drive and level benches load the drain with the board network into 50 ohm, as the pa bench does. The reference loop bench steps 600 nA into the reference's loop node once the squarer on the same quiet rail has settled, runs again without the step, and reads the difference of the two, averaged over each carrier period, so the squarer's slow wander on the rail drops out. It gives the phase margin of the two-pole loop with the same overshoot. What carrier-related scatter is left counts as overshoot, so the margin is a lower bound. ngspice can't open that loop inside the cell without an ideal probe.

After its mode sequence the modes bench powers the core up twice more with both codes held and en tied to vdrv through 1 kohm, as an integrator may wire it. vdrv ramps from zero in 100 ns through the bond wire, and RF either arrives 150 ns after the ramp or is present from the start. powerup_gate_v is the highest switch gate level until run rises once RF is there. powerup_stretch_ps is the longest time any gate stays above half of vdrv (above the switch's 0.8 V threshold while vdrv is under 1.6 V), less the median gate pulse of the mode sequence, so a gate parked high reads as one long pulse. powerup_peak_v is the drain's peak over both power-ups, and mim_peak_v and gate_source_peak_v cover both as well.

The gaps bench finds both codes at the test condition as the pa bench does, holds them, and with vdrain at 1.65 V takes the carrier away thirteen times, 85 periods apart: for one, two, three and four periods from the input's positive and from its negative peak, and for 2.25, 2.5, 2.75, 3.25 and 3.5 periods from alternate peaks. gap_peak_v is the drain's highest level from the start of each gap to the start of the next. gap_return_periods is the largest number of periods after the end of a gap before the output power, averaged over one period, stays within 0.5 dB of its mean over the 20 periods before the first gap, and a gap whose power is not back by the next one reads the whole room it had. The post script leaves gaps_table.txt in the run folder with each gap's figures. The detect bench also takes one period away from each peak: gap_lead_ps is the time by which run falls before RF returns, the smaller of the two, and gap_release_ns the time that run then stays low after RF is back, the shorter.

The level bench runs the drive bench's test-condition sweep (benches/drive_sweep.inc), takes the code nearest 50% at 0 dBm, and then holds that code at the corner with the source at -2 and at +2 dBm available. Each level is read over the same two periods at which the drive bench reads that code at the corner, and the post script checks the source's level in the record. On ss dies the squarer's bias is still settling then, so the bench reads the ss corners' duty low, by about 0.3 points at +2 dBm at ss_hot (doc/design_notes.md, Benches). run_low_pct is run's lowest level, as a share of vdrv, from 5 ns after it rises to the end of the reading, the lower of the two levels.

The rest bench stops RF at the input's positive peak. The chain takes about one carrier period, so the pulse of that half-period is the first one to rise at the gates after the stop. loss_stretch_ps is that pulse's width less a settled pulse's, gate_rest_v the highest gate magnitude from the foot of that pulse (where the gate stops falling) to 20 ns after the stop, and pulses_after_loss counts the pulses that cross half of vdrv after it. A runt after the pulse in progress therefore shows in gate_rest_v whether or not it crosses half of vdrv.

The noise bench holds the whole drive chain, the duty trim's starved ramp included, at its switching thresholds with two noiseless DC servos, one into the squarer's bias that holds the trim's input buffer at vdd/2 and one into the starved ramp that holds the finger driver outputs at vdd/2, and reads .noise at the mean of the four finger driver outputs. The output stage is left out, because its switch would conduct at threshold and the kit gives a fully-on nfet_g5v0d10v5 negative noise, so each finger driver carries a 0.56 pF capacitor for its last stage instead. The deck refuses to print a figure when a servo leaves its node more than 20 mV from vdd/2 or the ramp leaves the middle half of the supply. The floor and the gate-edge jitter density (s^2/Hz) are estimates from .noise.

## Class-E model

classe/model.py solves the class-E stage in two ways. The design set follows Acar, Annema and Nauta, "Analytical Design Equations for Class-E Power Amplifiers" (Section III and Appendix II). For any q and duty it solves the two off-state conditions for p and phi, and gives K_L, K_C, K_P and K_X, the normalized drain voltage and switch current, and their peaks. A q with no zero-voltage, zero-slope solution is refused (at 50% duty, q from about 2.44 to 3.58, where the drain would go below zero while the switch is open). q = 0 is the RF-choke limit.

```
$ python3 -m classe.model design --q 1.412 --duty 0.5 --omega 1e9 --power 1 --supply 1
K_L = 0.7332, K_C = 0.6841, K_P = 1.363, K_X = -0.0001716 (one per line)
peak switch voltage = 3.647 x V_DD, peak switch current = 2.647 x I_DC
R = 1.363 ohm, L = 0.9995 nH, C = 501.8 pF, X = -0.000234 ohm
```

The second part is a periodic steady state of the real drain network: the feed coil, the series resonator and the L-match of benches/load_network.spice (each coil with its series loss), a voltage-dependent shunt capacitance, and the switch as a table of drain current against gate and drain voltage, driven by four gate trapezoids with their own duty, skew and edge times. It integrates one carrier period by the trapezoid rule, charge-conserving at the drain, and closes the period by shooting. Jitter enters as a spread of the on-time, over which the powers are averaged. `python3 -m classe.model network --supply 1.35 --ron 4.9 --shunt-pf 0.8 --duty 0.49 --skew-ps 2` prints the output power, the drain efficiency, the turn-on and peak voltages and each dissipation for an ohmic switch; `--shunt-table FILE` takes a capacitance table instead. tests/test_model.py checks the published sets within 1%, the worked example, the refusals, the steady state against the design set with an ideal switch, and each loss against a hand-computed case.

The model bench (classe/model_bench.py, a command bench of signoff/dufclassedrive.toml) takes the model's parameters from block simulations at the same corner, through the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST:

| Deck | Reading | Source |
|---|---|---|
| model_switch | switch drain current against gate (0 to vdd) and drain (-1 to 7 V) with the four gate groups tied, and the on-resistance at 13 mA as the switch bench reads it | extracted output stage |
| model_shunt | drain capacitance at the carrier against drain bias (-0.6 to 7 V) for every ctrim code, gates held low | extracted output stage |
| drive | duty, edge phases, 10% to 90% edge times and high level of each gate at the test condition's duty code and its two neighbours | schematic chain, extracted last stages |
| noise | gate-edge jitter density and an rms edge jitter, an estimate from .noise | schematic chain |
| model_pa | classe.post.pa's figures with both codes held, 350 ns from rest | whole core, extracted output stage |

The output stage's decks run at the corner and at the test condition on the corner's process. The duty code is the drive sweep's code nearest 50% at the test condition. The capacitance code is chosen by the model with the pa bench's rule at the test condition, and model_pa then runs the transistors at the corner with both codes held. The bench prints pout_error_db, the magnitude of the model's output power less the transistors', for model_agreement, and next to it each figure with its source in its name (pout_model_dbm, pout_extracted_dbm, ron_extracted_ohm, gate_duty_schematic_pct, jitter_estimate_fs and so on). At tt the model read 8.55 dBm against 8.57 dBm on the transistors, and at ss_hot 7.51 against 7.54 dBm (model bench in the CI run of 1c440ad, codes 4 and 3 at tt, 4 and 1 at ss_hot).

`make sweeps` runs the same block simulations at tt, sweeps the model over the drain supply from 0.3 to 1.65 V (the supply-modulation curve, with held transistor runs at 0.3, 0.975 and 1.65 V beside it), over the gate duty from 45% to 55% and over the eight capacitance codes, and writes doc/sweeps/. doc/sweeps/runs.md records every run.

## Layout

layout/output_stage.tcl draws the output stage in Magic from the kit's device generators (`make layout` writes build/layout/output_stage.gds). The four switch groups stand in two rows of ABCD DCBA segments, each row the mirror of the other about the gate channel, so the four groups share one centroid. The four last stages feed their gate lines from both sides of the array over feeds of equal length (11.87 to 11.88 um), and the drain rises from each stripe through a short via stack to metal3 and metal4 plates. The seven ctrim units and the fixed MIM stand in a row above the switch, each a series pair of MIMs with a res_high_po bleed across each half under it, so that each half carries about half of the drain. One neutralizing MIM sits beside each last stage. vdrv comes in on a pin at each side and vss on three pins along the lower source bus, and every strap and plate carries a comment with its current and the kit's current-density figure at 90 C (sky130_fd_sc_hd technology LEF). The cell is 136 x 84 um.

![Output stage layout](doc/output_stage_layout.png)

signoff/output_stage.toml checks the cell alone: DRC in the kit's KLayout deck and in Magic, LVS against circuits/output_stage.spice, and the switch's on-resistance on the extracted cell at every corner. Its planted fault (tests/faults/layout_gate_contact.patch) leaves one group's gate contacts out of the script.

The benches of signoff/dufclassedrive.toml simulate the cell through its `extracted` key, a capacitance extraction by Magic in which the fingers that share all four nets are merged into one instance (`make merged`, layout/extract_merged.tcl and classe/extraction.py). Each merged instance carries m and an equal mult, because the kit scales a device's mismatch by its own size and mult, and it keeps the junction areas of its fingers on the sides where they sit. The 288 devices of the drawn cell become 55. signoff checks that this netlist matches the schematic and holds at least half of its own extraction's capacitance. Wiring resistance is read outside CI by `make rc` (doc/wiring_resistance.md). On the present drawing it adds 33% to the switch's on-resistance at tt and 25% at ss_hot, against the 10% allowed, which signoff/pending lists.
