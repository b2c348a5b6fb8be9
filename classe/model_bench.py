"""Model bench: the class-E model from this corner's block simulations against a transistor run."""

import sys
from pathlib import Path

import numpy as np

from . import blocks, model, post
from .blocks import BlockError
from .measure import MeasureError
from .model import ModelError
from .waveform import WaveformError

PEAK_RATIO = 3.85
TEST_DRAIN = 1.5


def switch_of(table):
    gate_volts, drain_volts, current = table
    return model.Switch(gate_volts, drain_volts, current)


def shunts_of(table):
    codes, drain_volts, farads = table
    return {int(code): model.Shunt(drain_volts, row) for code, row in zip(codes, farads)}


def drive_of(timing, jitter_rms=0.0):
    """The four groups' trapezoids from the drive chain's edge phases, edge times and high levels."""
    period = 1 / post.CARRIER
    fingers = []
    for rise, fall, rise_time, fall_time, high in zip(timing["rise_phase_s"], timing["fall_phase_s"],
                                                      timing["rise_time_s"], timing["fall_time_s"], timing["high_v"]):
        fingers.append(model.Finger(rise % period, fall % period, rise_time, fall_time, high))
    return model.Drive(tuple(fingers), jitter_rms)


def state(supply, switch, shunt, drive):
    return model.steady_state(supply, post.CARRIER, model.LoadNetwork(), switch, shunt, drive,
                              threshold=post.SWITCH_THRESHOLD)


def capacitance_code(switch, shunts, drives, main, log):
    """The pa bench's capacitance rule, applied to the model at the test condition.

    A code whose peak at the duty code passes PEAK_RATIO times the drain supply is rejected. Of the
    rest, the code with the least turn-on voltage, worst of the duty code and its two neighbours,
    is taken; if every code is rejected, the code with the least peak.
    """
    readings = {}
    for code, shunt in sorted(shunts.items()):
        centre = state(TEST_DRAIN, switch, shunt, drives[main])
        worst = max(state(TEST_DRAIN, switch, shunt, drive).turn_on if duty != main else centre.turn_on
                    for duty, drive in drives.items())
        readings[code] = (centre.peak, worst)
        log(f"model at the test condition, capacitance code {code}: peak {centre.peak / TEST_DRAIN:.3f} x vdrain, "
            f"turn-on {100 * worst / TEST_DRAIN:.2f} % worst of duty codes {sorted(drives)}")
    allowed = [code for code, (peak, _) in readings.items() if peak <= PEAK_RATIO * TEST_DRAIN]
    if not allowed:
        return min(readings, key=lambda code: readings[code][0])
    return min(allowed, key=lambda code: readings[code][1])


def trimmed_codes(found, log):
    """The drive sweep's duty code and the model's capacitance code, both found at the test condition."""
    timing = found["gate_timing"].value
    test_drives = {code: drive_of(timing["test"][code]) for code in timing["codes"]}
    cap_code = capacitance_code(switch_of(found["switch_table_test"].value), shunts_of(found["shunt_table_test"].value),
                                test_drives, timing["code"], log)
    return timing["code"], cap_code


def compare(folder, log=print):
    """Figures of the model bench at the corner that the environment names."""
    found = blocks.measure_blocks(folder / "blocks")
    timing = found["gate_timing"].value
    jitter_rms = found["jitter"].value["rms_estimate_s"]
    duty_code, cap_code = trimmed_codes(found, log)

    supply = post.parameter("vdrain")
    corner_timing = timing["corner"][duty_code]
    corner_shunt = shunts_of(found["shunt_table"].value)[cap_code]
    predicted = state(supply, switch_of(found["switch_table"].value), corner_shunt, drive_of(corner_timing, jitter_rms))
    measured = blocks.held_pa(folder / "pa", duty_code, cap_code)

    rises = np.array(corner_timing["rise_phase_s"])
    falls = np.array(corner_timing["fall_phase_s"])
    return {
        "pout_error_db": abs(predicted.output_dbm - measured["pout_dbm"]),
        "pout_model_dbm": predicted.output_dbm,
        "pout_extracted_dbm": measured["pout_dbm"],
        "drain_efficiency_model_pct": 100 * predicted.drain_efficiency,
        "drain_efficiency_extracted_pct": measured["drain_efficiency_pct"],
        "turn_on_model_pct": 100 * predicted.turn_on_share,
        "turn_on_extracted_pct": measured["turn_on_pct"],
        "peak_model_v": predicted.peak,
        "peak_extracted_v": measured["vdrain_peak_v"],
        "trim_code": duty_code,
        "ctrim_code": cap_code,
        "ron_extracted_ohm": found["on_resistance"].value,
        "shunt_extracted_pf": 1e12 * float(corner_shunt.at(supply)),
        "gate_duty_schematic_pct": 100 * float(np.mean(corner_timing["duty"])),
        "skew_schematic_ps": 1e12 * float(max(np.ptp(rises), np.ptp(falls))),
        "rise_time_schematic_ps": 1e12 * float(np.mean(corner_timing["rise_time_s"])),
        "jitter_estimate_fs": 1e15 * jitter_rms,
        "jitter_cost_model_db": predicted.jitter_cost_db,
    }


def run_command(name, compute, preface=None):
    """A command bench's body: figures of compute(run folder), or a message and exit 1 on any failure."""
    try:
        folder = Path(post.environment("dir"))
        if preface:
            print(preface)
        figures = compute(folder)
    except (BlockError, MeasureError, ModelError, WaveformError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    post.print_figures(figures)
    return 0


def main():
    return run_command("model", compare,
                       "model bench: the output stage's figures come from its extracted layout, the gate timing and jitter "
                       "from the schematic chain (jitter an estimate from .noise), and the transistor run from the whole "
                       "core with the extracted output stage")


if __name__ == "__main__":
    sys.exit(main())
