Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation only. Each finding
below gives the case that broke the plan, how bad it was, what was changed, and the bench or run that
now covers it. Rows R1 to R7 come from the first review of the architecture. Rows S1 to S5 come from a
second reading of the plan and the specification, and each was checked with the shortest simulation
that could show it. Rows R8 to R12 come from the review of the architecture's second revision, which
read the first cut's netlists, results and waveforms. Rows T1 to T4 come from one outside reading of
the second revision as built (the duty trim with four always-on units, the capacitance search that
reads a shorter and a longer duty code, the neutralized output stage and its drawn drain), which
worked through hand calculation and eleven short simulations at fixed corners, with no mismatch.
Rows U1 to U5 come from one outside reading of the squarer's third attempt (a leak of 10.6 times Rf
and two gain stages) and the fifth pull-up unit of the duty trim. It read the changed cells and
benches and ran two plain ngspice decks on ss (a DC sweep of the squarer's fixed point and slicing
level over supply and temperature, and the start-up circuit at ss_cold), with no mismatch. Rows R13
to R17 come from one outside reading of the built second revision, by reading and a small Python
model of the lumped network, with the gap and strap findings then run on transistors (the
schematic chain with the extracted output stage, tt, vdrain at 1.65 V, codes 4 and 3). Rows R18 to
R20 come from one outside reading of the third revision, from the clean-clone CI's waveforms and
logs and by hand calculation, with no simulation. Rows V1 to V10 come from one outside reading of
the proposed changes for RF gaps and power-up (a two-polarity rf_detect with a short timer and a
release delay, and the duty trim's hold until its unit current is up), before they were built. It
read the proposal, its scratch netlists and gap runs, and ran three decks of the proposed rf_detect
alone with mismatch (ss_cold and ff_hot at -2 dBm, ff_hot at -3 dBm). Row W1 comes from the duty
error at ff_hot with the board network as the drive load. Its fix had one outside reading after it
was simulated in scratch copies and before it landed, by reading the change, the scratch runs'
records and logs and by hand calculation, with no simulation. That reading also found the tie window
at half the swap that a common monitor error allows (now 0.4 points), the trim's span under 55% on
many samples, the input range under mismatch and the ss process's rise of the duty at 3.6 V. The
last three stand in signoff/pending. Row W2 is a documents change with no new run. Row X1 comes
from one outside reading of the duty trim's supply-following leg current after its first attempt was
simulated and before it landed, by reading, hand calculation and four cell-level decks with no
mismatch. Row Y1 comes from one outside reading of the duty trim's reweighted pull-down units after
they were simulated and before they landed, by reading, DC operating points and drive sweeps of the
nominal dies at the corners, with no new mismatch run. The change was withdrawn after the clean-clone
CI failed the row that Y1 names. A second outside reading, of a code-7 decode
that was not built, found that its added devices redraw the mismatch samples (doc/design_notes.md,
Code 7 at tt). A row whose fix is not built yet says so, and stands in signoff/pending under its own key.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fixed shunt capacitance can't hold zero-voltage switching over the corners. The MIM moves
       about 12% and the drain junctions about 15%, while the usable window of total capacitance is
       only about 11% wide.
     - high
     - A 3-bit switched MIM bank on ctrim[2:0], found after the duty code by least turn-on voltage.
     - pa bench: turn_on_voltage and peak_drain_voltage at every corner
   * - R2
     - The power budget left out the feed coil's ripple current (10.5 mA rms against 6.7 mA DC), so an
       8 ohm switch gave 6.7 to 7.1 dBm at ss_hot and 1.35 V.
     - high
     - Switch widened to 600 um for at most 5 ohm at ss_hot.
     - pa bench: pout_low_drain and function_corners at ss_hot
   * - R3
     - Binary starving legs beside a fixed leg give a 1/(a+k) delay law, with steps from 3.1 to 0.6
       points and reset code 4 at 47%.
     - medium
     - Complementary legs: each bit moves its weight from the pull-down to the pull-up.
     - drive bench: duty_error under mismatch, trim_span_pts and trim_step_max_pts at every corner
   * - R4
     - With no RF the undriven chain can rest with the gates high, and the next turn-off drives the
       drain towards 35 V.
     - high
     - Polarity fixed so that an input below bias gives low gates, a trip offset in the squarer's
       second inverter, and en holding the gates low.
     - modes bench: mode_peak_drain and idle_drain_current at every corner
   * - R5
     - The duty code nearest 50% is not always the one that switches at zero voltage.
     - medium
     - The capacitance code is chosen after the duty code, by least turn-on voltage.
     - pa bench: turn_on_voltage at ff_hot
   * - R6
     - Separate runs for each trim code did not fit the CI time budget.
     - medium
     - One transient steps the codes with PWL sources inside each search.
     - CI wall time in the README
   * - R7
     - The PAE stretch goal of 40% is out of reach within the drive budget (about 35%).
     - low
     - Recorded as an expected miss. The switch is never shrunk to gain PAE.
     - pa bench: pae, printed
   * - S1
     - Each bench searched the trim codes at its own corner, while the product is trimmed once at
       test. A die that needs an extreme duty code at 3.3 V and 27 C can drift past 1.5 points at
       3.0 V and 85 C, and the benches would hide it by picking a new code.
     - high
     - The pa and modes benches search both codes at 3.3 V, 1.5 V and 27 C on the corner's own
       process and mismatch sample and hold them at the corner. The drive bench reads the corner's
       sweep at the test condition's code. The case held: the held code gives up to 4.75 points of
       duty error at ss_hot, which is listed in signoff/pending.
     - drive bench: duty_error; pa bench: turn_on_voltage
   * - S2
     - When RF stops with en high, the input bias sits above the rest bias on a die whose trip lies
       below vdrv/2, so the gates go high for about 10 ns and the next turn-off drives the drain
       towards 30 V.
     - high
     - The first cut tripped its first inverter above vdrv/2, which cost duty drift, and the pulse in
       progress still ran long (15.3 V at ss_cold). The squarer's bias now rests about 40 mV below
       the first stage's own fixed point, set by a leak of 10.6 times Rf, and two gain stages ahead
       of the slicer end the pulse in progress within about 30 ps of a settled one. rf_detect then
       drops run. The gates stay under 2 mV after RF loss over 20 mismatch samples at ss_cold.
     - modes bench: mode_peak_drain, switch_rating and idle_drain_current at every corner; rest
       bench: gate_rest under 20 samples at ss_cold and ss_hot
   * - S3
     - The gates are held low until the squarer has settled, so the first pulse after enable is a
       full half period and the first drain peak is about 8 V.
     - high
     - en low holds the squarer's bias at vss. When en rises the bias climbs through the feedback
       resistor, so the pulses widen over 18 to 34 periods (scratch runs). RF is applied only with en
       low, and the modes row is held to 6.6 V at vdrain 1.65 V. RF that returns with en high still
       starts at full width (8.6 V at tt in a modes run with reset codes, an earlier duty trim and RF
       applied after en), which is listed.
     - modes bench: mode_peak_drain with the drain at 1.65 V
   * - S4
     - Neither trim code can be found at test from the core's pins: the gates are inner nets and a
       drain probe moves the shunt capacitance by more than the trim range.
     - medium
     - Not fixed yet. Both searches need a quantity that can be measured at a pin (a filtered gate
       average on a test pin for duty, drain efficiency for capacitance). Listed.
     - none yet
   * - S5
     - Seven starved steps of 1.45 points span only about 7.6 points at ff_hot, and widening them makes
       the step at ss_hot too coarse.
     - medium
     - The starving current is set by a Vgs/R reference, so the span moves by only 1.12 times over
       the corners (13.0 points at ff_hot, 14.5 at ss_hot, largest step 2.16 points, scratch sweeps).
     - drive bench: trim_span_pts and trim_step_max_pts at every corner, duty_trim_span at tt
   * - R8
     - rf_detect read RF from edges at the squarer's output, while run low held the squarer's bias at
       vss, so the squarer never toggled and run never rose. RF returning after a loss could not
       restart the core either.
     - high
     - rf_detect senses RF at rf_in through its own coupling capacitor, ahead of the squarer's bias
       clamp, and never waits for the squarer.
     - modes bench: mode_peak_drain, switch_rating and the output power after RF returns with en
       high, at every corner
   * - R9
     - The first cut's peak spread at ss came from the capacitance code that the search picked
       (about 0.57 pF in all), not from the duty drift.
     - high
     - Neutralizing MIMs from each last stage's input to the drain, a bank of seven identical units,
       and a search that rejects codes whose peak passes 3.85 times vdrain. Every pa run prints the
       chosen total shunt capacitance (shunt_pf).
     - pa bench: peak_drain_voltage and pout_low_drain at every corner, shunt_pf printed
   * - R10
     - A 3-bit trim could not close the duty budget with every step under 1.45 points and the first
       cut's 1.34-point trim drift.
     - medium to high
     - Quantization counted at the codes where dies land, drift shares of 0.25, 0.3 and 0.15 points,
       0.1 point of margin. The trim stage was rebuilt for drift (four always-on units a side,
       balanced restoring inverter), which took its drift at code 4 from 1.06 to 0.07 points at
       ss_hot. One always-on unit later moved to the pull-up side to recentre the dies after the
       squarer's rest offset grew, and the worst duty error under mismatch is 1.42 points at ss_hot.
     - drive bench: duty_error under mismatch at every corner, half_step_pts and trim_code printed;
       the drift split in the design notes
   * - R11
     - Where the drain is still positive at turn-on a shorter duty raises the turn-on voltage, so the
       capacitance code chosen at 50% could fail the row after the duty drifts.
     - medium
     - The search also reads one duty code shorter. It reads one code longer as well, because in
       this chain the trim moves mostly the rising gate edge and a longer duty raised the turn-on
       voltage faster (21.8% at ss_hot with the shorter code alone).
     - pa bench: turn_on_voltage at ff_hot and ss_hot, codes printed
   * - R12
     - Carrier ripple on vdrv (about 0.2 V) moved the squarer's two crossings differently, about 1.3
       points of duty.
     - medium
     - The squarer and the trim's starving reference run from a quiet rail, res_high_po and 40 pF of
       MIM from vdrv.
     - drive bench: duty_error at ff_hot and ss_hot; ripple on the quiet rail in the design notes
   * - T1
     - With the first-cut squarer the chain carried about +2.5 points at reset code 4, so nominal
       dies landed at codes 1 to 3, where the 1/(4+k) trim law has its 1.2 to 2.4-point steps, and
       an ss die 1.4 points high would land at code 0 with no shorter code to read.
     - high
     - The second revision's squarer centred the chain, so nominal dies landed at code 4 at the four
       corners. The third attempt's rest offset shortens the squarer's duty by about 2.5 points, and
       a fifth always-on pull-up unit brings nominal dies back to code 4 (code 5 at ff_hot). A die
       still landing at an end code is read by the duty error row.
     - drive bench: trim_code and half_step_pts printed at every corner
   * - T2
     - One duty code is now only 1.0 to 1.3 points at the middle codes, so the shorter and longer
       readings do not cover a drift of 3.5 points. On the extracted core with the first-cut squarer
       ss_hot read 17.4% of turn-on voltage.
     - high
     - The drift itself is brought under one step (squarer and trim stage). The guard codes stay one
       code either side.
     - pa bench: turn_on_voltage at ss_hot on the extracted core
   * - T3
     - The drawn drain was said to add about 85 fF. An AC reading of the extracted cell put 160 fF on
       the drain (100 fF to vss, 37 fF to the gates, 18 fF to the trim units, 8 fF to the inputs),
       and after an 89 fF cut the drain was still about 55 fF heavier than the schematic.
     - low
     - The fixed MIM is sized from the pa bench on the extracted cell (7.2 um, code 3 and 0.79 pF at
       tt), and the note was corrected.
     - pa bench: ctrim_code and shunt_pf at every corner
   * - T4
     - The extracted output stage has 252 transistors against 23 in the schematic, and a pa run at
       ss_hot took 7 min 55 s against 3 min 14 s, which the CI budget did not hold.
     - low
     - The largest time step was raised to 20 ps in the drive bench and 10 ps in the pa bench, each
       compared with 5 ps first (duty within 0.02 points, turn-on within 0.3% of vdrain).
     - CI wall time in the README
   * - U1
     - The rest and modes benches stopped RF 140 and 205 ns after the squarer's bias was released,
       before it had settled, so they read a die with 1.4 to 2.4 times the settled rest margin.
     - high
     - Each loss now comes 450 ns after its start in both benches (RF stops at 475 ns in the rest
       bench and at 579 and 1161 ns in the modes bench). The case held: ss_hot then read 6.63 V and
       a stretch of 95 to 214 ps. The first stage now runs at l=0.5 um and the leak at 8.2 times Rf,
       which gives 6.00 V at ss_hot and a pulse in progress that ends 62 to 143 ps early.
     - rest bench: gate_rest and loss_stretch under 20 samples at ss_hot and ff_hot; modes bench at
       every corner
   * - U2
     - No row held the pulse in progress at RF loss, and the gate_rest window, which opens 4 ns after
       the stop, can't see a stretch that ends sooner.
     - medium
     - A loss_stretch row on the rest bench, at most 50 ps on the worst gate under 20 samples at
       ss_hot and ff_hot. The modes bench still prints loss_stretch_ps at every corner.
     - rest bench: loss_stretch
   * - U3
     - With 5+k units up and 10-k down the trim law is centred near code 2.5 while dies land on codes
       4 and 5, so the half step there is 0.74 to 1.16 points against the 0.7 points of the duty
       budget.
     - medium to high
     - The rest offset stays, because a leak of 31 times Rf let the pulse in progress run up to 1 ns
       long. The pools were reweighted later (W1).
     - drive bench: duty_error under mismatch at every corner, half_step_pts printed; corner
       crossings
   * - U4
     - The rest offset is not a resistor ratio. It barely moves from 3.0 to 3.6 V and falls 13% from
       -40 to 85 C, so the hot corners, not the 3.0 V ones, hold the least margin.
     - low
     - The squarer's comment was corrected, and the gate_rest and loss_stretch rows run at ss_hot and
       ff_hot.
     - rest bench: gate_rest at ss_hot and ff_hot
   * - U5
     - The squarer now draws 262 uA at tt against 131 uA before, and with RF at ss_cold the quiet rail
       carries 378 uA and drops about 0.2 V. The reference benches loaded the rail with the trim alone.
     - low to medium
     - Both reference benches load the quiet rail with the squarer driven by RF, and the loop bench
       steps 600 nA once the squarer has settled, subtracts a run without the step so that the
       squarer's slow wander drops out, and averages the carrier ripple over each period. What
       scatter is left counts as overshoot, so the margin is a lower bound.
     - reference_startup and reference_loop at every corner
   * - R13
     - An RF gap of one to three carrier periods is shorter than rf_detect's timeout, so run stays
       high and the pulses come back at full width onto a resonator that has partly rung down. Gaps
       of one to four periods at both phases read 9.72 V on the drain at tt, 9.62 V at ss_cold and
       7.51 V at ff_hot with vdrain at 1.65 V.
     - high
     - rf_detect senses both half-cycles of the carrier, so with RF present its timer node is held
       low except near the zero crossings, and run falls 0.63 to 0.86 of a period after the last
       peak (detector decks, every corner, -2 to +2 dBm). A latched release then holds run low for
       about 10 ns, so the squarer's bias reaches vss and every restart is the soft one. The gap
       bench read 6.07 to 6.31 V, the settled peak, at the four corners.
     - gaps bench: gap_peak_drain, gap_mim_voltage, gap_gate_oxide and gap_power_return at every
       corner with vdrain at 1.65 V; detect bench: rf_detect_gap_lead and rf_detect_release
   * - R14
     - vdrv reached the right-hand last stages through 1 um of met1 and a 1 um met2 bar about 180 um
       long (2 to 3 mA/um, about 26 ohm in series with two PMOS groups), the drain plates were 1.6 um
       wide, and the capacitance-only extraction hid the wiring's resistance.
     - high
     - vdrv and vss reach the last stages from both sides, and the straps and drain plates are
       sized to the kit's current-density figures at 90 C, each stated beside its strap in
       layout/output_stage.tcl. An RC extraction outside CI reads the switch's on-resistance and
       the gates' skew and edge times with wiring resistance. Measured from the pa deck, a last
       stage draws 0.58 mA average at tt, so the old straps were within the metal figures after all
       (the met2 tie at 4.8 mA/um rms against 6.1), but with no margin for one unbonded pin.
     - make rc (doc/wiring_resistance.md); switch_on_resistance in signoff/output_stage.toml;
       the current and figure beside each strap in the script
   * - R15
     - The fixed shunt MIM and every switched-in trim unit carried the whole drain, 5.63 V at tt and
       6.32 V at ff_hot with vdrain at 1.65 V, above the 5.0 V range of the kit's MiM model.
     - high
     - Each shunt MIM is a series pair of cap_mim_m3_1 of twice the capacitance, with a bleed on
       the middle node, so each half carries about half the drain.
     - pa bench: mim_voltage; modes bench: mode_mim_voltage; both at every corner with vdrain at
       1.65 V
   * - R16
     - The squarer's rest offset shortens the duty by about offset / (pi A), so -3 dBm moves a tt die
       trimmed at 0 dBm by about 1 point, and every bench drives exactly 0 dBm.
     - medium
     - A level bench finds the duty code at 0 dBm at the test condition with the drive bench's own
       sweep, then holds it at the corner with -2 and +2 dBm available. The datasheet states the
       input range from its runs. On the nominal die at tt, -2 dBm shortens the duty by 0.49 points
       and +2 dBm lengthens it by 0.42 points, and the rows hold at every corner. The case held
       under mismatch: at -2 dBm four samples of 20 at ss_cold and two at ff_hot pass 1.5 points
       (1.78 at worst), so the datasheet states -1 to +2 dBm.
     - level bench: input_low_duty_error, input_high_duty_error and input_range_run at every
       corner, nominal die; under mismatch outside CI only (signoff/pending, input_range)
   * - R17
     - Power-up with en tied high is never run, and while the trim's unit current is low the ramp can
       park high with the gates high and DC in the feed coil. The case held: run follows vdrv for
       about 13 ns during the ramp, the ramp crosses while the pull-down pool is nearly off, and the
       drain rang to 15.0 V at tt with vdrain at 1.65 V.
     - medium
     - The duty trim holds its ramp low until one pool unit carries about 5 uA, and the new
       rf_detect keeps run low until its release delay has run once RF is there. The modes bench
       ramps vdrv with en tied to it, with RF arriving 150 ns after the ramp and with RF present
       from the start. The gates still reach about 0.33 V while vdrv passes 1.2 V, before the chain's
       logic resolves, which misses the powerup_gate row.
     - modes bench: powerup_peak_drain, powerup_gate, powerup_pulse, mode_mim_voltage and
       mode_gate_oxide at every corner (signoff/pending, powerup_gate)
   * - R18
     - No single capacitance target lands tt, ss and ff on their best codes (an overlap of about
       8 fF), and drain efficiency is flat over the bank, so neither can pick the code at test.
     - high
     - Not built yet. The code comes from an on-chip reading that tracks the turn-on voltage,
       brought out on duty_mon in a test setting, with its window stated against a tester accuracy.
     - none yet (signoff/pending, trim_from_pins and capacitance_reading)
   * - R19
     - A clamp of the squarer's bias on a missing edge would hold itself through the soft start that
       it causes, since the soft start makes no edges for at least 35 ns.
     - medium
     - The gap is sensed at rf_in by rf_detect's own detectors, which do not depend on the squarer's
       bias, so the soft start cannot retrigger it. Its release is latched, so any trip holds run low
       for the whole release delay.
     - gaps bench: gap_power_return at every corner; detect bench: rf_detect_release
   * - R20
     - Waiting for the duty monitor to settle at every code would add about 326 ns to each drive, pa
       and modes run, and the device merge speeds up only the output stage.
     - medium
     - The output stage's extracted fingers are merged where they share all four nets, and the
       speed-up was measured on one pa run before the budget counted on it. The monitor is not
       built yet, and its benches are to take the settled value from the four gates' mean.
     - CI wall time and CPU-minutes in the README; the monitor error not built yet
       (signoff/pending, duty_monitor)
   * - V1
     - Gaps shorter than a period still restart at full width: with the proposed timer (0.49 to 0.90
       of a period) half a period read 7.2 to 8.2 V at tt and ss, and 0.75 period 8.46 V at
       ss_cold, and the proposed gap rows start at one period.
     - high
     - The final timer (0.63 to 0.86 of a period) and the latched release catch gaps of 0.75 period
       at all four corners. Most gaps of half a period still end before the timer trips, up to
       8.31 V at ff_hot. The architecture names gaps of one to four periods, so the bench keeps
       them, and the shorter gaps stand open.
     - scratch gap decks only (doc/design_notes.md, RF gaps); signoff/pending, rf_gaps_short
   * - V2
     - Under mismatch the proposed timer passed one period at ss_cold: 24 samples at -2 dBm read up
       to 1.10 and 1.14 periods at the two peaks, so one-period gaps raced RF coming back.
     - high
     - The pull-up reference is now V(nb)/R, which follows the NMOS threshold as the trip point
       does, and run falls two gates after the timer. Nominal 0.63 to 0.86 of a period at every
       corner and level; 12 samples read up to 0.96 at ss_hot +2 dBm and 0.76 at ss_cold -2 dBm.
     - detect bench: rf_detect_gap_lead at every corner and rf_detect_gap_lead_mismatch at ss_hot
       with 10 samples, both at 0 dBm; the +2 and -2 dBm samples in scratch decks only
   * - V3
     - The release delay was not a one-shot: a short trip discharged hold only part of the way, so
       run dipped for a few hundred ps, cut a gate pulse and left the squarer's bias in place.
     - high
     - A latch holds hold at vss until it has crossed its inverter, whatever the trip's length, and
       run falls only once the latch is set. Every trip in the detector decks held run low for 9.1
       to 13.9 ns.
     - detect bench: rf_detect_release at every corner; gaps bench
   * - V4
     - At ff_hot and -2 dBm the proposed timer node reached 0.97 V against a trip near 1.2 V under
       mismatch, and at -3 dBm one sample of 16 held run low for 41 ns.
     - medium
     - With the new reference the node stays under 0.52 V at ff_hot and 0.60 V at ss_cold at -2 dBm
       on the nominal die, and under 0.83 V in 12 samples at ss_cold -2 dBm. No hysteresis was added.
       -3 dBm was not run.
     - level bench: input_range_run at every corner, nominal die
   * - V5
     - The proposal quoted gap runs whose gaps were 100 ns apart, so after the first gap the chain
       had not settled when the next began, and it stated no limit for the power's return.
     - medium
     - The gaps bench leaves 85 periods between gaps and at least 81 after each, and holds the
       return to 80 periods, so a slower return reads over the bound.
     - gaps bench: gap_power_return
   * - V6
     - The duty trim's hold had only been run with the old rf_detect, its own gate row missed, and
       only 100 ns ramps were run.
     - medium
     - Both changes now run together in the modes bench at every corner, with the drain at 6.05 to
       6.38 V. The gates still reach 0.28 to 0.39 V near 1.2 V of vdrv, which misses powerup_gate.
       Slower ramps were not run.
     - modes bench power-ups; signoff/pending, powerup_gate and power_up_en_high
   * - V7
     - en did not clear the release delay, so a short en-low pulse with RF present could cut a gate
       pulse while the squarer's bias hardly moved.
     - medium
     - en low now sets the same latch as a missing carrier, so run stays low for the whole release
       delay after any en-low pulse. No en pulse case shorter than the modes bench's 30 ns is run.
     - modes bench (disable and enable); signoff/pending, power_up_en_high
   * - V8
     - During the release at +2 dBm the squarer's bias swings near its slicing level while run is
       low, so the restart starts from a higher bias.
     - low
     - Not run. The gates stay held by the ramp meanwhile.
     - none (signoff/pending, rf_gaps_short)
   * - V9
     - The proposed detector took 28 uA of the 30 uA budget at ff_hot and -2 dBm, and its 3:1 mirror's
       mismatch could take a die over.
     - low
     - The new reference brings rf_detect to 17 to 23 uA over the corners at 0 dBm, and 12 samples at
       ss_cold -2 dBm averaged 21 uA.
     - detect bench: rf_detect_current at every corner, nominal die
   * - V10
     - A fine sweep below one period would double the gap runs' CPU time.
     - low
     - CI runs the thirteen gaps that the architecture names at every corner. The shorter gaps ran in
       scratch decks only.
     - CI CPU-minutes in the README
   * - W1
     - With the board network as drive load, ff sample 7 sat mid-step between codes 5 and 6 and
       read 1.66 points at ff_hot.
     - high
     - Reweighted pools give 1.1 to 1.7-point steps where dies land.
     - drive bench: duty_error, duty_error_tied
   * - W2
     - No power-down order was stated, and vdrv falling with RF present drove the drain above 6.6 V.
     - medium
     - The datasheet and both pin tables ask for en low or RF removed first.
     - none, documents only
   * - X1
     - A supply-following leg current let ss_hot sample 18 read 1.80 points and started the trim
       before its reference.
     - high
     - Input inverter at 10 um. ready watches five reference units.
     - drive bench: duty rows; modes; reference_startup
   * - Y1
     - Lifting the odd codes left ss_cold sample 7 at 3.6 V 0.01 points inside the tied-code row.
     - low
     - Withdrawn after a clean clone read 1.51 points. Code 7 stays listed.
     - drive bench: duty_error_tied_ss_high_supply; signoff/pending

One lesser finding of the reading that gave R13 to R17 was that the rest bench read the last gate
pulse before run fell and the gates' rest level only from 4 ns after RF stopped, so a runt within
4 ns of the loss would have passed both rest rows. classe now reads the rest bench's record: the
pulse in progress is the first one to rise at the gates after RF stops (the chain takes about one
period), and the rest level is read from the foot of that pulse onward. Covered by: rest bench,
gate_rest and loss_stretch, with pulses_after_loss printed, and the runt cases of tests/test_post.py.
