import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent


def test_sim_draws_and_extracts_the_layout_before_it_simulates():
    dry = subprocess.run(["make", "-n", "sim"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    lines = dry.splitlines()
    drawn = [index for index, line in enumerate(lines) if "layout/output_stage.tcl" in line]
    merged = [index for index, line in enumerate(lines) if "layout/extract_merged.tcl" in line]
    simulated = [index for index, line in enumerate(lines) if "signoff sim" in line]
    assert drawn, "make sim does not draw the output stage"
    assert simulated, "make sim runs no signoff sim"
    assert merged, "make sim does not extract the netlist that the benches simulate"
    assert drawn[0] < merged[0] < simulated[0]
