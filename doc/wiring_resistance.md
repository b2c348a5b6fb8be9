# Wiring resistance of the output stage

CI simulates the output stage extracted with capacitance only, so the resistance of its straps, plates and buses is in no signed-off figure. `make rc` measures what that resistance costs. It runs the switch bench (ron_ohm, the switch's on-resistance at 13 mA with the gates held at vdrv) and the drive bench (skew_ps, and gate_rise_ps and gate_fall_ps once the bench prints them) at tt and ss_hot twice, on the drawn cell as signoff extracts it with wiring resistance (`parasitics = "rc"`) and with capacitance only. The wiring may add at most 10% to the on-resistance and at most 1 ps to the skew. classe.wiring compares the two sets of runs and exits non-zero when either bound is missed.

The configuration is benches/rc.toml. It takes the limits file's corners and signoff's own extraction of build/layout/output_stage.gds, not the merged netlist of the models configuration, and `-D parasitics=c` gives the capacitance-only runs. The check stays outside CI because the RC netlist is large. The RC extraction of the first drawing has about 15,000 resistors, and a drive run on it took 38 to 52 minutes of CPU against about 80 s with capacitance only, so the drive bench's limit in benches/rc.toml is 120 minutes.

| Command | What it does |
|---|---|
| `make rc` | both sets of runs into build/rc/rc and build/rc/c, then the comparison |
| `python3 -m classe.wiring RC C` | the comparison alone, on two `signoff sim` folders |

## Runs

### First drawing

This run was made on 2026-12-23 at commit 929c931, on the first drawing of the output stage (vdrv fed from the left only, 1 um straps), with nominal dies. The switch runs with wiring resistance come from `make rc`, whose first drive run at tt was stopped by the bench's earlier 30-minute limit. The two drive runs with wiring resistance were then made on their own (`signoff sim benches/rc.toml drive --corner tt` and `--corner ss_hot`) with the 120-minute limit, and the capacitance-only runs by `make rc`'s second command. classe.wiring read the four sets.

| Corner | Figure | With wiring resistance | Capacitance only | Added | Bound | Status |
|---|---|---|---|---|---|---|
| tt | ron_ohm | 4.878 ohm | 3.598 ohm | +35.6% | at most +10% | missed |
| tt | skew_ps | 19.48 ps | 0.42 ps | +19.06 ps | at most +1 ps | missed |
| ss_hot | ron_ohm | 6.187 ohm | 4.891 ohm | +26.5% | at most +10% | missed |
| ss_hot | skew_ps | 19.21 ps | 0.54 ps | +18.67 ps | at most +1 ps | missed |

Every figure misses its bound on this drawing. With wiring resistance the on-resistance at ss_hot is also above the 5 ohm of the switch_on_resistance row. The skew comes from the rising edges of gates 2 and 3, which get vdrv through the long strap on the right. Against gate0, their mean crossing of vdrv/2 at the chosen code was late by 17.0 and 18.7 ps on the rising edge and by 2.9 and 3.4 ps on the falling edge at tt, and by 16.8 and 18.4 ps and 2.7 and 3.2 ps at ss_hot. With capacitance only every gate lies within 0.6 ps of gate0. The late rising edges also lengthen the mean gate duty, so the tt die took duty code 5 with wiring resistance (50.67%, 1.01 points of error) against code 4 with capacitance only (49.20%, 0.81 points).

The drive bench of this commit does not print gate_rise_ps or gate_fall_ps, so the edge times are not in the table.

CPU time, as the user time of `signoff sim` under /usr/bin/time:

| Runs | CPU time |
|---|---|
| drive at tt with wiring resistance | 2290 s |
| drive at ss_hot with wiring resistance | 3135 s |
| switch and drive at tt and ss_hot with capacitance only | 198 s |

The switch runs with wiring resistance were not timed on their own.

### Later drawings

The second drawing (series MIM pairs, a vdrv pin and a 3 um strap on each side, 2.4 um drain plates) and the third (metal3 and metal4 on both vss buses and the walls, vss pins on metal4) were read with the switch bench in the same way, `signoff sim benches/rc.toml switch --corner tt,ss_hot --samples 0`, with `-D parasitics=c` for capacitance only (runs of 2026-12-24).

| Drawing | tt, wiring resistance | ss_hot, wiring resistance | Added at tt | Added at ss_hot | Status |
|---|---|---|---|---|---|
| First (929c931) | 4.878 ohm | 6.187 ohm | +35.6% | +26.5% | missed |
| Second (d67de93, `make rc`) | 5.413 ohm | 6.724 ohm | +50.4% | +37.5% | missed |
| Third (c80b97b) | 4.789 ohm | 6.094 ohm | +33.1% | +24.6% | missed |
| Capacitance only, every drawing | 3.598 ohm | 4.891 ohm | | | |

An operating point of the second drawing's RC netlist at tt with 13 mA into the drain, reading every switch finger's terminals, put the fingers' drain terminals 0.43 ohm above the drain port, the fingers themselves at 3.61 ohm and their source terminals 1.37 ohm above the vss port. The third drawing takes the source side to 0.75 ohm. Part of that gain comes from the vss pins moving to metal4, since the extraction joins the bench's vss port to the rest of the net through one resistor from the pin's own layer. Most of what is left lies inside the devices as Magic extracts them, where each source terminal joins its metal1 stripe through about 173 ohm, so even ideal buses would leave about 4.5 ohm at tt. Lowering the drain side's 0.43 ohm would need a second via stack on every stripe, at a cost of several fF on the drain, and was not tried. The bound is not met after three drawings. The bench also joins vss at one pin of three, which a bonded part does not. The row stays in signoff/pending (output_stage_wiring).

The skew with wiring resistance is not read on the later drawings. In `make rc` on the second drawing (d67de93, 2026-12-24) both drive runs with wiring resistance were stopped by the bench's 120-minute limit, while two clean-clone CI runs and other simulations shared the machine, so classe.wiring failed on the missing skew and the make target exited non-zero. The capacitance-only drive runs of the same `make rc` read 0.42 ps of skew and 140 and 122 ps edges at tt, and 0.53 ps and 167 and 152 ps at ss_hot.
