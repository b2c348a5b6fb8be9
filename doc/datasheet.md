# dufclassedrive datasheet

dufclassedrive is a class-E power-amplifier core for a 433.92 MHz transmitter on SKY130. It takes a 0 dBm sine from a 50 ohm source, squares it, trims it to 50% duty and switches a 600 um 5 V NMOS into a parallel-circuit class-E load network (q = 1.412, 50% duty). With the board network described below it delivers about 7 mW (8.6 dBm) into 50 ohm from a 1.5 V drain supply at 67.5% drain efficiency. Two static 3-bit codes set the gate duty and the shunt capacitance at test. The feed coil, the series resonator and the L-match are board parts.

Unless stated otherwise, a figure below comes from the signoff run of the CI run of c9c3c3b (2026-12-25), in which every block but the output stage is simulated as its schematic with estimated wire loads and the output stage as extracted from its layout (capacitance only, parallel fingers merged). The source of each figure is given as schematic, extracted (the whole core with the extracted output stage) or model.

## Block diagram

```
              vdrv 3.0 to 3.6 V                                            vdrain 1.35 to 1.65 V
                 |                                                                |
 rf_in --> squarer --> duty_trim --> driver_taper --+--> finger_driver x4 --> output_stage    feed coil 82.5 nH
 0 dBm     on the quiet   trim[2:0]                 |    in0..in3             4 last stages,      |
 50 ohm    rail           ^                         |                         4 switch groups, ---+-- drain -- resonator -- L-match -- 50 ohm
   |          ^ run       | run                     +-- supply_decap          neutralization,
   +--> rf_detect <-- en  +-- quiet_rail                                      MIM + ctrim[2:0] bank
```

The squarer is an AC-coupled inverter chain self-biased through a res_high_po feedback resistor. The duty trim is a current-starved stage whose code moves starving units from the pull-down pool to the pull-up pool. Its starving current rises with the supply, as the ramp's swing does, so the trimmed duty holds over vdrv. A three-stage taper drives four matched finger drivers, one for each switch group, and the output stage holds the last gate stages, the switch, a neutralizing capacitor from each last stage's input to the drain, a fixed MIM and a bank of seven switched MIM units. rf_detect raises the internal enable run only while en is high and RF is present at rf_in.

## Pins

| Pin | Kind | Description |
|---|---|---|
| rf_in | input | 433.92 MHz, 0 dBm available from 50 ohm (0.632 V open-circuit peak), AC-coupled on chip |
| trim[2:0] | input | static duty code in the vdrv domain, reset value 4; a higher code gives a longer switch-on time |
| ctrim[2:0] | input | static shunt-capacitance code in the vdrv domain, reset value 4; a higher code gives more capacitance |
| en | input | vdrv-domain enable; low holds the switch off and the squarer's bias at vss. Take en low or remove RF before vdrv leaves its 3.0 V to 3.6 V range, at power-down and in a brown-out |
| drain | output | switch drain, to the off-core feed coil and resonator |
| vdrv | supply | 3.0 to 3.6 V, through 1 nH and 0.2 ohm of bond wire, decoupled on the core; the output stage's two vdrv pins must both be bonded |
| vss | ground | common ground |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Drive supply vdrv | 3.0 | 3.3 | 3.6 | V |
| Drain supply vdrain, within limits | 1.35 | 1.5 | 1.65 | V |
| Drain supply vdrain, supply modulation (model, see below) | 0.3 | | 1.65 | V |
| Temperature | -40 | 27 | 85 | C |
| Carrier frequency | | 433.92 | | MHz |
| RF input, available from 50 ohm, codes found at 0 dBm, nominal die | -2 | 0 | 2 | dBm |

The characterized corners are tt (3.3 V, 1.5 V, 27 C), ss_cold (ss, 3.0 V, 1.35 V, -40 C, passives high), ss_hot (ss, 3.0 V, 1.35 V, 85 C, passives high) and ff_hot (ff, 3.6 V, 1.65 V, 85 C, passives low). Rows that need a drain supply other than the corner's own are run at that supply too.

The codes are found at 0 dBm, and the duty then moves with the input level, because the squarer's rest offset shortens the duty by about offset / (pi A) for a carrier of amplitude A. At tt the nominal die, on code 4, reads 49.52% at -2 dBm and 50.44% at +2 dBm. rf_detect holds run high from -2 to +2 dBm at every corner. The level bench reads each level 46 ns after a 300 ns settle, before the squarer's bias has settled on ss dies, so it reads the ss corners' duty low. Read from 1 us, the nominal die fails the 1.5 points at +2 dBm at ss_hot (1.73 points) and holds them at the other corners and at -2 dBm (scratch level runs, doc/design_notes.md, Benches). Under mismatch the duty row is stated at 0 dBm. With the codes found at 0 dBm, 20 samples at every corner read up to 1.75 points at -2 dBm (ff_hot, sample 19) and up to 1.78 points at +2 dBm (ss_hot, sample 8), two and one samples of 80 over 1.5 points, on the level bench's reading.

| Corner | Duty code, nominal | Duty error at -2 dBm, nominal | Duty error at +2 dBm, nominal | Worst of 20 samples at -2 and +2 dBm | run's lowest level, share of vdrv |
|---|---|---|---|---|---|
| tt | 4 | 0.48 points | 0.44 points | 1.22, 1.16 points | 96.2% |
| ss_cold | 4 | 0.16 points | 1.24 points | 1.11, 1.37 points | 96.5% |
| ss_hot | 4 | 0.52 points | 1.40 points | 0.89, 1.78 points | 97.1% |
| ff_hot | 5 | 0.57 points | 0.83 points | 1.75, 0.93 points | 95.4% |

The nominal figures come from the level bench in the CI run of c9c3c3b, with the board network as the drain load. The samples come from the same bench run with 20 samples at every corner outside CI, on the same circuits and benches (a scratch configuration that adds sampled rows on the level bench's figures, 2026-12-25). That run's own nominal dies read within 0.03 points of CI's, because its extracted netlist lists the same capacitors in another order. The bench reads each level before the squarer's bias has settled on ss dies, so the ss rows read low, and once settled the nominal die reads 1.73 points at +2 dBm at ss_hot. run's lowest level is read from 5 ns after it rises to the end of the duty reading, the lower of the two levels.

The board network is the one that the benches load the drain with (benches/load_network.spice), except the rest bench, which holds it with 307.1 ohm and 20 pF behind the feed coil. Every coil has a Q of 30, modelled as a series resistance.

| Element | Value |
|---|---|
| Feed coil, vdrain to drain | 82.5 nH, 7.50 ohm |
| Series resonator, drain to match node | 563 nH, 51.2 ohm, 0.239 pF |
| L-match shunt capacitor at the match node | 2.79 pF |
| L-match series coil to the 50 ohm load | 38.2 nH, 3.47 ohm |

## Start-up and mode changes

en may be tied to vdrv. While vdrv ramps, the duty trim holds its ramp low until its reference is up, and rf_detect raises run only once RF is present and its release delay has run, so the gates stay low with or without RF. The squarer's bias then climbs from vss through its feedback resistor, so the switch pulses widen over about 15 carrier periods and the bias settles in about 450 ns. When RF stops, or goes missing for a period or more, rf_detect drops run 0.63 to 0.86 of a period after the carrier's last peak, which holds the bias at vss and the gates low, and keeps run low for about 10 ns after RF returns. Every restart is then the soft one, and the output power is back within 0.5 dB of its settled value within 80 carrier periods (42 to 64 over the corners). The drain stays under 6.6 V through a vdrv ramp with en low or tied to vdrv, RF on, en rising, RF lost at any phase, gaps of one to four periods at either peak, RF returning and en falling, with vdrain at 1.65 V. A gap shorter than a period can end before rf_detect trips: a gap of half a period reads up to 8.3 V on the drain with vdrain at 1.65 V (ff_hot), while gaps of 0.75 period restart soft.

Take en low or remove RF before vdrv leaves its 3.0 V to 3.6 V range, at power-down and in a brown-out. With en tied to vdrv, that means removing RF first. With RF present and en high, vdrv falling below 3.0 V was seen to drive the drain above 6.6 V and the neutralizing MIMs above 5.0 V. Near 1.7 V of vdrv the last pulses widen to about 70% of the period, and near 1.4 V the gates park high and the feed coil's current flies back when the chain toggles once more. The same fall with RF removed, or with en taken low, 100 ns before vdrv starts to fall left the drain at its settled peak, the MIMs at 4.24 V and the gates low. These are scratch runs of the whole core outside CI, on the duty trim before its pools were reweighted (vdrv falling to 0 V in 100 ns, or sagging to 1.2 V for 200 ns, with vdrain at 1.65 V at tt and ff_hot).

## Trim procedure

Both codes are found once at test, at vdrv 3.3 V, vdrain 1.5 V and 27 C, and then held.

1. Step the duty code from 0 to 7 with ctrim at 4 and read the mean duty of the four switch gates at half of vdrv. Take the code nearest 50%.
2. At that duty code, step ctrim from 0 to 7. Reject every code whose drain peak passes 3.85 times vdrain. Of the rest, take the code with the least turn-on voltage (the drain voltage when a gate rises through 0.8 V), worst of the duty code, one duty code shorter and one longer. If every code is rejected, take the code with the least peak.

For example, the nominal tt die reads 50.02% at duty code 4, against 48.59% and 51.36% at codes 3 and 5, so it takes code 4, and every tt figure in this datasheet is read on code 4. At capacitance code 3 it then reads 3.72 times vdrain and 0.9%, 1.1% and 2.2% of turn-on voltage at duty codes 4, 3 and 5, against 5.6%, 4.1% and 3.9% at code 2 and 5.5%, 4.3% and 8.8% at code 4, so it takes code 3 (extracted, pa bench at tt). The nominal ss die also takes duty code 4 and the nominal ff die code 5, with capacitance code 1 on ss and 5 at ff_hot. A die within about 0.4 points of a tie between two duty codes can take either with a tester's reading error, and each such code holds the duty row (duty_error_tied).

![Duty against the trim code](datasheet_duty_trim.png)

![Turn-on voltage and peak against the capacitance code at tt](datasheet_turn_on.png)

## Electrical characteristics

At the trimmed codes. Min and max are over the four corners (and over 20 mismatch samples where stated); typ is tt.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output power into 50 ohm | each corner's own supplies | 7.54 | 8.57 | 9.39 | dBm | extracted |
| Output power into 50 ohm | vdrain 1.35 V | 7.54 | 7.66 | 7.72 | dBm | extracted |
| Drain efficiency | each corner's own supplies | 66.2 | 67.5 | 68.0 | % | extracted |
| Power-added efficiency | tt only | | 19.6 | | % | extracted |
| Total supply power, vdrain plus vdrv | tt only | | 36.5 | | mW | extracted |
| Turn-on voltage, share of vdrain | worst of the four gates | | 0.4 | 6.4 | % | extracted |
| Peak drain voltage | vdrain 1.65 V | 6.08 | 6.14 | 6.19 | V | extracted |
| Peak drain voltage over mode changes | vdrain 1.65 V | 6.08 | 6.14 | 6.19 | V | extracted |
| Second harmonic in the 50 ohm load | each corner's own supplies | -35.8 | -35.8 | -35.7 | dBc | extracted |
| Third harmonic in the 50 ohm load | each corner's own supplies | -59.2 | -59.1 | -58.8 | dBc | extracted |
| Largest voltage across any MIM | vdrain 1.65 V, from rest to settled | 3.43 | 3.57 | 4.12 | V | extracted |
| Largest voltage across any MIM over mode changes and power-up | vdrain 1.65 V | 3.65 | 4.03 | 4.24 | V | extracted |
| Largest voltage across any MIM over RF gaps | vdrain 1.65 V | 3.65 | 4.03 | 4.25 | V | extracted |
| Peak drain voltage over power-up, en tied to vdrv | vdrain 1.65 V, RF absent or present | 6.05 | 6.14 | 6.19 | V | extracted |
| Highest gate level over power-up before run | vdrain 1.65 V | 0.28 | 0.33 | 0.39 | V | extracted |
| Peak drain voltage over RF gaps of 1 to 4 periods | vdrain 1.65 V | 6.09 | 6.15 | 6.20 | V | extracted |
| Output power back within 0.5 dB after a gap | vdrain 1.65 V | 41 | 49 | 62 | periods | extracted |
| Largest gate-source voltage of a 5 V device | vdrain 1.65 V, over mode changes, power-up and gaps | 3.16 | 3.48 | 3.81 | V | extracted |
| vdrain current with RF absent, en high | vdrain 1.65 V, the shunt bleeds' DC | 7.8 | 17.7 | 29.2 | uA | extracted |
| Gate skew between the four groups | 20 samples each corner | 0.28 | 1.11 | 1.79 | ps | extracted last stages, schematic chain |
| Gate edge, 10% to 90%, worst gate, rising | 20 samples each corner | 124 | 137 | 164 | ps | extracted last stages, schematic chain |
| Gate edge, 10% to 90%, worst gate, falling | 20 samples each corner | 109 | 121 | 150 | ps | extracted last stages, schematic chain |
| Duty error after trim | 20 samples each corner | | 0.73 | 1.37 | points | extracted last stages, schematic chain |
| Duty error after trim, ss with vdrv at 3.6 V | 20 samples at -40 C and at 85 C, vdrain 1.65 V | | | 1.34 | points | extracted last stages, schematic chain |
| Duty error on any code within 0.4 points of the nearest at test | 20 samples each corner | | 0.85 | 1.37 | points | extracted last stages, schematic chain |
| The same, ss with vdrv at 3.6 V | 20 samples at -40 C and at 85 C, vdrain 1.65 V | | | 1.34 | points | extracted last stages, schematic chain |
| Duty error at reset code 4 | 20 samples each corner | | 1.39 | 2.74 | points | extracted last stages, schematic chain |
| Duty trim span, code 0 to code 7 | tt only | | 12.6 | | points | extracted last stages, schematic chain |
| Shunt capacitance at the chosen code | small-signal at vdrain | 0.78 | 0.79 | 0.80 | pF | extracted |
| Switch on-resistance at 13 mA | gates at vdrv | 3.19 | 3.60 | 4.89 | ohm | extracted |
| Squarer start-up from zero bias | | 0.24 | 0.28 | 0.33 | us | schematic |
| Squarer self-bias loop phase margin | | 115 | 120 | 124 | deg | schematic |
| Trim reference start-up | | 0.17 | 0.18 | 0.21 | us | schematic |
| Trim reference phase margin, from the step overshoot | a lower bound | 62.2 | 71.8 | | deg | schematic |
| Gate level after RF loss | 20 samples at ss_hot and ff_hot | | | 0.018 | V | extracted |
| Pulse in progress at RF loss beyond a settled pulse | 20 samples at ss_hot and ff_hot | | | -98 | ps | extracted |
| run falling after RF loss | | 1.46 | 1.49 | 1.84 | ns | schematic |
| run low before RF returns after a one-period gap | 10 samples at ss_hot | 48 | 603 | | ps | schematic |
| run held low after RF returns | | 9.6 | 10.2 | 12.1 | ns | schematic |
| rf_detect supply current | | 17.4 | 21.4 | 22.8 | uA | schematic |
| Far-out phase-noise floor at 10 MHz offset | an estimate from .noise | | -161.5 | | dBc/Hz | schematic |

The harmonics are taken over the last 20 carrier periods of the pa bench, after the resonator and the L-match, so a harmonic filter on the board starts from about -35 dBc at the second harmonic and -58 dBc at the third. The MIM figure covers both halves of every shunt pair, the neutralizing MIMs, the coupling MIMs, the quiet rail and the decoupling, against the 5.0 V range of the kit's MiM model. The gate-source figure covers every output stage device, and vdrv itself for the chain, against the 5.5 V rating of the 5 V devices.

![Drain and gate waveforms at tt](datasheet_waveforms.png)

## Class-E model

The Python model (classe/model.py) reproduces the analytical design sets and runs a periodic steady state of the drain network with the switch, shunt capacitance and gate timing read from block simulations at the same corner (README, Class-E model). Against the transistors it reads:

| Corner | Duty and capacitance codes | Model | Extracted | Difference |
|---|---|---|---|---|
| tt | 4 and 3 | 8.55 dBm | 8.57 dBm | 0.020 dB |
| ss_cold | 4 and 1 | 7.67 dBm | 7.71 dBm | 0.049 dB |
| ss_hot | 4 and 1 | 7.51 dBm | 7.54 dBm | 0.030 dB |
| ff_hot | 5 and 6 | 9.32 dBm | 9.32 dBm | 0.001 dB |

The corner figures come from the model bench in the CI run of c9c3c3b, with the transistors held at the codes that the model chose. The model picks its capacitance code with the same rule as the pa bench's search. It lands on the transistors' own code at tt and on ss, and one code above it at ff_hot (6 against 5). It does not hold the switch's gate-drain coupling or the neutralizing capacitors' charge at turn-on, so its turn-on voltage is not a prediction of the transistors': at ss_cold it read 1.5% where the transistors read 6.2% at the same codes.

Over the drain supply the model follows the transistors within 0.1 dB from 0.975 to 1.65 V and reads 0.58 dB low at 0.3 V, where the transistors' drain efficiency rises to 72.8% while the model's stays near 68.7% (make sweeps at tt on c916163, 2026-12-24, doc/sweeps/vdrain.csv). That run predates the wider vss buses of the last drawing, which moved the pa bench at tt by 0.01 dB (8.578 against 8.570 dBm, pa runs at tt of 2026-12-24 on each drawing), and the duty trim's later changes, after which the tt die sits on duty code 4 again. The sweeps were not run again. The output power falls as the square of the supply, about 6 dB per halving, so the supply can modulate the amplitude over about 15 dB.

![Output power and efficiency against vdrain](datasheet_vdrain.png)

## Layout

The output stage is drawn in Magic (layout/output_stage.tcl). The four switch groups stand in common-centroid order, with mirrored gate feeds of equal length, and the shunt-capacitance bank of series MIM pairs and their bleeds stands above the switch. vdrv enters on a pin at each side and vss on three pins along the lower source bus. The cell is 136 x 84 um.

![Output stage layout](output_stage_layout.png)

## Not met

- Power-added efficiency is 19.6% at tt against the 40% stretch goal. The drive chain takes about 25 mW from vdrv, and the switch is not shrunk to gain PAE.
- The output stage is signed off on a capacitance-only extraction. `make rc` reads the wiring's resistance outside CI (doc/wiring_resistance.md), and on the first drawing it added 27 to 36% to the switch's on-resistance and about 19 ps to the skew, against 10% and 1 ps allowed.
- The gate edges take 137 ps rising at tt and up to 164 ps at ss_hot, against 100 ps budgeted for the drawn output stage at tt.
- Neither trim code can be found from the core's pins. The trim procedure reads the switch gates and the drain, which are inner nets.
- At the corner crossings run outside CI the trim span is 8.9 points at ss_passives_low (drive bench at the crossings, 2026-12-25). Mismatch runs at the locked corners and on ss with vdrv at 3.6 V only.
- The duty trim spans 42.4% to 54.95% on the nominal tt die, so code 7 falls 0.05 points short of 55% there. Three attempts to lift it each broke a duty row under mismatch (doc/design_notes.md, Code 7 at tt). At the test condition code 7 stays under 55% on 10 of 20 tt samples, on 20 of 20 ff samples (down to 52.1%) and on 2 of 20 ss samples. The dies themselves land on codes 3 to 6.
- A gap of half a period can restart at full width and reads up to 8.3 V on the drain with vdrain at 1.65 V (ff_hot, scratch gap decks). Gaps of 0.75 period and of one to four periods are met.
- While vdrv passes about 1.2 V, before the chain's logic resolves, the gates reach 0.28 to 0.39 V against the 0.3 V of the power-up gate row. The drain stays under 6.2 V through both power-ups.
- The duty monitor and the capacitance reading at test are not built (signoff/pending).
- Under mismatch the duty row is stated at 0 dBm only. With the codes found at 0 dBm, two samples of 80 pass 1.5 points at -2 dBm and one at +2 dBm. CI runs the input levels on the nominal die only.
- Once the squarer's bias has settled, the nominal die reads 1.73 points at +2 dBm at ss_hot against 1.5. The level bench reads it before then.
- At vdrain 0.3 V the model reads the output power 0.58 dB below the transistors.
