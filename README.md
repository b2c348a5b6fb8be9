# dufclassedrive

dufclassedrive is the power-amplifier core of a 433.92 MHz transmitter on SKY130. It takes a 0 dBm sine, squares it, trims it to 50% duty and drives a 600 um 5 V NMOS switch into a parallel-circuit class-E load network, delivering 10 mW into 50 ohm from a 1.5 V drain supply. The load network is the analytical class-E set at q = 1.412 and 50% duty (Acar, Annema and Nauta, "Analytical Design Equations for Class-E Power Amplifiers", Table I): a 307 ohm class-E load, an 82.5 nH feed coil and a shunt capacitance that the switch's own output capacitance is part of. Two static trims set the gate duty and the shunt capacitance. The coils, the resonator and the L-match are lumped board parts outside the core.

```
              vdrv 3.0 to 3.6 V                                            vdrain 1.35 to 1.65 V
                 |                                                                |
 rf_in --> squarer --> duty_trim --> driver_taper --+--> finger_driver x4 --> output_stage    feed coil 82.5 nH
 0 dBm     MIM coupling,  trim[2:0], en              |    in0..in3             4 last stages,      |
 50 ohm    res_high_po                               |                         4 switch groups, ---+-- drain -- resonator -- L-match -- 50 ohm
           self-bias                                 +-- supply_decap          MIM + ctrim[2:0] bank
```

## Results

Every figure below comes from the signoff run of 2026-12-22 (`make test`, report in build/signoff/dufclassedrive/report.json), on schematics with estimated wire loads. Nothing is extracted yet. The trims are found at 3.3 V, 1.5 V and 27 C and held at each corner. Skew and duty take 20 fixed-seed mismatch samples at every corner, and the worst sample is given.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Output power, nominal supplies (function_typical) | at least 7 dBm | 8.86 dBm | | met |
| Output power, each corner's supplies (function_corners) | at least 7 dBm | 8.86 dBm | 8.12 dBm, ss_hot | met |
| Output power at vdrain 1.35 V (pout_low_drain) | at least 7 dBm | 7.94 dBm | 7.94 dBm, tt | met |
| Drain efficiency | at least 55% | 67.4% | 65.1%, ss_hot | met |
| Turn-on voltage | at most 10% | 0.97% | 27.2%, ff_hot | missed |
| Gate skew | at most 8 ps | 0.75 ps | 1.06 ps, ss_hot | met |
| Duty error after trim | at most 1.5 points | 0.79 points | 4.89 points, ss_hot | missed |
| Duty error at reset code 4 (printed) | | 2.45 points | 6.29 points, ss_hot | |
| Peak drain voltage at vdrain 1.65 V | at most 6.6 V | 6.76 V | 7.79 V, ss_cold | missed |
| Total supply power (tt only) | at most 40 mW | 33.6 mW | | met |
| Model against transistors | at most 0.5 dB | | | not built |
| Squarer start-up | at most 2 us | 0.18 us | 0.19 us, ss_hot | met |
| Squarer self-bias loop phase margin | at least 60 deg | 93 deg | 91 deg, ss_cold | met |
| Peak drain voltage over mode changes, vdrain 1.65 V | at most 6.6 V | 6.77 V | 15.0 V, ss_cold | missed |
| vdrain current with RF absent, vdrain 1.65 V | at most 0.1 mA | 0.13 nA | 2.08 mA, ss_cold | missed |
| Duty trim span, codes 0 to 7 (tt only) | at least 10 points | 13.0 points | | met |
| PAE (stretch, tt only) | at least 40% | 22.9% | | missed |
| Noise floor at 10 MHz, an estimate from .noise (stretch, tt only) | at most -140 dBc/Hz | -164 dBc/Hz | | met |

At tt the duty code is 5 and the capacitance code 5, and the gate duty is 50.7%. The misses, with their causes, are in signoff/pending and doc/design_notes.md. The largest is the drain spike when RF is lost at ss_cold, which exceeds the switch's 10.5 V rating.

In the signoff run a pa run took 1.9 to 2.9 minutes, a drive sample 0.5 to 1.6 minutes and a modes run 2 minutes, each on one core. The whole of CI (.ci/run on a clean clone, with pytest and signoff at 8 jobs) took 16 minutes on 8 cores.

## Getting started

The project needs ngspice 45, the SKY130 kit in `$PDK_ROOT/sky130A`, Python 3.11 with `venv`, GNU make and `signoff`, the sign-off command that judges every figure below. The Python packages (numpy, scipy and pytest, pinned in requirements.txt) are installed by make into build/venv.

| Command | What it does |
|---|---|
| `make sim` | runs the pa bench at tt and prints its figures |
| `make test` | pytest, then `signoff run` on every configuration in signoff/ |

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

RF must be present before en rises. The squarer's bias then climbs from vss through its feedback resistor and the switch pulses widen over 18 to 34 carrier periods, which keeps the first drain peaks at the steady-state level. RF that returns while en is high starts at full pulse width (see signoff/pending).

## Trim procedure

Both codes are found once at test, at 3.3 V, 1.5 V and 27 C, and then held. The duty code is the one whose mean gate duty is nearest 50%. At that duty code, the capacitance code is the one with the least drain voltage at the switch's turn-on. The pa and modes benches run this search at the test condition on the corner's own process and mismatch sample (benches/trim_search.inc), then read the corner's supplies and temperature with both codes held. The drive bench sweeps all eight duty codes at the test condition and at the corner, and reads the corner's sweep at the test condition's code.

## Benches

Each bench is a plain ngspice deck in benches/, run by signoff at every corner. The measurements are the Python package `classe`, run as each deck's post script on the waveforms that the deck writes into its run folder.

| Bench | Prints |
|---|---|
| pa | pout_dbm, drain_efficiency_pct, turn_on_pct, vdrain_peak_v, supply_power_mw, pae_pct, trim_code, ctrim_code, duty_pct |
| drive | trim_code, duty_pct, duty_error_pts, duty_untrimmed_pts, skew_ps, trim_span_pts, trim_step_max_pts |
| modes | mode_peak_v, idle_drain_ma |
| startup | settle_us |
| loop | phase_margin_deg, unity_gain_hz |
| noise | floor_dbc_hz |

Output power is the carrier in the 50 ohm load over the last 20 periods. Drain efficiency divides it by the vdrain source's mean power, and PAE takes off the power that rf_in takes and adds the vdrv source's mean power below. The turn-on voltage is |v(drain)| where a gate rises through 0.8 V (the switch's constant-current threshold at tt), as a share of vdrain, worst of the four gates. Duty is read at each gate at half of vdrv, and skew is the largest spread of the four gates' half-vdrv crossings on either edge.

## Layout

Nothing is drawn yet. The output stage is the cell to be drawn in Magic, and the models configuration simulates the schematics with estimated wire loads until then.
