"""Model sweeps at one corner (make sweeps): supply modulation, duty and shunt capacitance."""

import sys
import time

import numpy as np

from . import blocks, post
from .model_bench import drive_of, run_command, shunts_of, state, switch_of, trimmed_codes

DRAIN_SWEEP = np.round(np.arange(0.30, 1.651, 0.15), 3)
TRANSISTOR_DRAINS = (0.30, 0.975, 1.65)
DUTY_SWEEP = np.round(np.arange(0.45, 0.5501, 0.01), 3)


def write_table(path, header, rows, note):
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(value if isinstance(value, str) else f"{value:.6g}" for value in row) + "\n")


def run(folder, log=print):
    found = blocks.measure_blocks(folder / "blocks")
    timing = found["gate_timing"].value
    duty_code, cap_code = trimmed_codes(found, log)
    switch = switch_of(found["switch_table"].value)
    shunts = shunts_of(found["shunt_table"].value)
    drive = drive_of(timing["corner"][duty_code], found["jitter"].value["rms_estimate_s"])
    corner = post.environment("corner")
    note = (f"made by make sweeps (classe/sweeps.py) at {corner} on {time.strftime('%Y-%m-%d')}: model from that "
            f"run's block simulations, duty code {duty_code}, capacitance code {cap_code}")

    rows = []
    for drain in DRAIN_SWEEP:
        result = state(float(drain), switch, shunts[cap_code], drive)
        rows.append((drain, result.output_dbm, 100 * result.drain_efficiency, "model"))
    for drain in TRANSISTOR_DRAINS:
        measured = blocks.held_pa(folder / f"pa_{drain:g}", duty_code, cap_code, vdrain=drain)
        rows.append((drain, measured["pout_dbm"], measured["drain_efficiency_pct"], "extracted"))
    write_table(folder / "vdrain.csv", ("vdrain_v", "pout_dbm", "drain_efficiency_pct", "source"), rows, note)

    supply = post.parameter("vdrain")
    measured_duty = float(np.mean(timing["corner"][duty_code]["duty"]))
    rows = []
    for duty in DUTY_SWEEP:
        result = state(supply, switch, shunts[cap_code], drive.shifted((duty - measured_duty) / post.CARRIER))
        rows.append((100 * duty, result.output_dbm, 100 * result.drain_efficiency, 100 * result.turn_on_share, result.peak, "model"))
    write_table(folder / "duty.csv", ("duty_pct", "pout_dbm", "drain_efficiency_pct", "turn_on_pct", "peak_v", "source"), rows, note)

    rows = []
    for code, shunt in sorted(shunts.items()):
        result = state(supply, switch, shunt, drive)
        rows.append((code, 1e12 * float(shunt.at(supply)), result.output_dbm, 100 * result.drain_efficiency,
                     100 * result.turn_on_share, result.peak, "model"))
    write_table(folder / "shunt.csv", ("ctrim_code", "shunt_pf", "pout_dbm", "drain_efficiency_pct", "turn_on_pct", "peak_v", "source"),
                rows, note)
    return {"trim_code": duty_code, "ctrim_code": cap_code}


def main():
    return run_command("sweeps", run)


if __name__ == "__main__":
    sys.exit(main())
