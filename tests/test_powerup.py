import numpy as np
import pytest

from classe import post
from signals import PERIOD, clock
from test_stress import write

SUPPLY = 3.3
STEP = 5e-12
EDGE = 40e-12


def trapezoid(time, start, stop, high=SUPPLY):
    """A pulse with 40 ps edges whose half-height crossings are exactly start and stop."""
    rising = (time - start) / EDGE + 0.5
    falling = (stop - time) / EDGE + 0.5
    return high * np.clip(np.minimum(rising, falling), 0, 1)


def bump(time, at, height):
    return height * np.exp(-(((time - at) / 2e-9) ** 2))


def powerup_columns(stop, rf_at, run_at, bump_at, bump_height, drain_peak, parked=None, parked_gate="gate2"):
    """A power-up record: vdrv ramped in 100 ns, a small gate bump before run, settled pulses from run on."""
    time = np.arange(0, stop, STEP)
    columns = {
        "time": time,
        "envelope": (time >= rf_at).astype(float),
        "run": SUPPLY * np.clip((time - run_at) / 100e-12 + 0.5, 0, 1),
        "vdrv": SUPPLY * np.clip(time / 100e-9, 0, 1),
        "drain": drain_peak * np.sin(np.pi * time / stop) ** 2,
    }
    running = time > run_at + 5e-9
    for gate in post.GATES:
        columns[gate] = np.where(running, clock(time, 0.45), bump(time, bump_at, bump_height))
    if parked is not None:
        start, end = parked
        near = (time > start - 1e-9) & (time < end + 1e-9)
        columns[parked_gate] = np.where(near, trapezoid(time, start, end), columns[parked_gate])
    return columns


def settled_columns():
    """The mode sequence's gates: 40 periods of pulses half a period wide."""
    time = np.arange(0, 40 * PERIOD, 2e-12)
    return {"time": time, "vdrv": np.full_like(time, SUPPLY), **{gate: clock(time, 0.5) for gate in post.GATES}}


def write_folder(folder, absent, present):
    write(folder / "stress.txt", settled_columns())
    write(folder / "powerup_absent.txt", absent)
    write(folder / "powerup_present.txt", present)


def clean_absent():
    return powerup_columns(300e-9, rf_at=150e-9, run_at=160e-9, bump_at=50e-9, bump_height=0.2, drain_peak=5.0)


def clean_present():
    return powerup_columns(250e-9, rf_at=0.0, run_at=110e-9, bump_at=30e-9, bump_height=0.12, drain_peak=5.8)


def test_settled_pulse_is_half_a_period(tmp_path):
    write(tmp_path / "stress.txt", settled_columns())
    wave = post.load(tmp_path / "stress.txt", ("vdrv", *post.GATES))
    assert post.settled_pulse(wave) == pytest.approx(0.5 * PERIOD, abs=1e-12)


def test_clean_powerup(tmp_path):
    write_folder(tmp_path, clean_absent(), clean_present())
    figures = post.powerup(tmp_path, SUPPLY)
    # the bump before run, not the pulses after it
    assert figures["powerup_gate_v"] == pytest.approx(0.2, abs=1e-3)
    # every pulse is 0.45 periods against a settled 0.5
    assert figures["powerup_stretch_ps"] == pytest.approx(-0.05 * PERIOD * 1e12, abs=1.0)
    assert figures["powerup_peak_v"] == pytest.approx(5.8, abs=1e-3)


@pytest.mark.parametrize("order", ["absent first", "present first"])
def test_worst_of_either_record(tmp_path, order):
    high = powerup_columns(300e-9, rf_at=150e-9, run_at=160e-9, bump_at=50e-9, bump_height=0.7, drain_peak=9.1,
                           parked=(200e-9, 203e-9))
    low = clean_present()
    absent, present = (high, low) if order == "absent first" else (low, high)
    write_folder(tmp_path, absent, present)
    figures = post.powerup(tmp_path, SUPPLY)
    assert figures["powerup_gate_v"] == pytest.approx(0.7, abs=1e-3)
    assert figures["powerup_stretch_ps"] == pytest.approx((3e-9 - 0.5 * PERIOD) * 1e12, abs=1.0)
    assert figures["powerup_peak_v"] == pytest.approx(9.1, abs=1e-3)


def test_gate_rising_before_run_counts(tmp_path):
    # a gate that parks high 40 ns before run rises, with RF absent, is read at its full level
    absent = powerup_columns(300e-9, rf_at=150e-9, run_at=160e-9, bump_at=50e-9, bump_height=0.2, drain_peak=5.0,
                             parked=(110e-9, 120e-9), parked_gate="gate1")
    write_folder(tmp_path, absent, clean_present())
    figures = post.powerup(tmp_path, SUPPLY)
    assert figures["powerup_gate_v"] == pytest.approx(SUPPLY, abs=1e-3)
    assert figures["powerup_stretch_ps"] == pytest.approx((10e-9 - 0.5 * PERIOD) * 1e12, abs=1.0)


def test_gate_above_the_switch_threshold_early_in_the_ramp_counts(tmp_path):
    # 1.2 V from 30 to 35 ns is under half of the corner's 3.3 V but over the 0.8 V threshold, with vdrv
    # at 1.0 to 1.15 V
    absent = clean_absent()
    time = absent["time"]
    absent["gate0"] = np.where((time > 25e-9) & (time < 40e-9), trapezoid(time, 30e-9, 35e-9, high=1.2), absent["gate0"])
    write_folder(tmp_path, absent, clean_present())
    stretch = post.powerup(tmp_path, SUPPLY)["powerup_stretch_ps"]
    # the trapezoid crosses 0.8 V a third of an edge inside its half-height points
    assert stretch == pytest.approx((5e-9 - EDGE / 3 - 0.5 * PERIOD) * 1e12, abs=1.0)


def test_gate_under_the_switch_threshold_early_in_the_ramp_does_not_count(tmp_path):
    absent = clean_absent()
    time = absent["time"]
    absent["gate0"] = np.where((time > 15e-9) & (time < 40e-9), trapezoid(time, 20e-9, 35e-9, high=0.7), absent["gate0"])
    write_folder(tmp_path, absent, clean_present())
    figures = post.powerup(tmp_path, SUPPLY)
    assert figures["powerup_gate_v"] == pytest.approx(0.7, abs=1e-3)
    assert figures["powerup_stretch_ps"] == pytest.approx(-0.05 * PERIOD * 1e12, abs=1.0)


def test_gate_parked_at_the_end_runs_to_the_end(tmp_path):
    # parked from a moment when the clock is low, so no pulse in progress joins it
    present = clean_present()
    time = present["time"]
    start = (np.floor(240e-9 / PERIOD) + 0.7) * PERIOD
    present["gate3"] = np.where(time > start - 1e-10, np.clip((time - start) / EDGE + 0.5, 0, 1) * SUPPLY,
                                present["gate3"])
    write_folder(tmp_path, clean_absent(), present)
    stretch = post.powerup(tmp_path, SUPPLY)["powerup_stretch_ps"]
    assert stretch == pytest.approx((time[-1] - start - 0.5 * PERIOD) * 1e12, abs=1.0)


def test_run_that_never_rises_fails(tmp_path):
    absent = clean_absent()
    absent["run"] = np.zeros_like(absent["time"])
    write_folder(tmp_path, absent, clean_present())
    with pytest.raises(post.MeasureError, match="run never rises"):
        post.powerup(tmp_path, SUPPLY)


def test_run_risen_only_before_rf_fails(tmp_path):
    # run up during the ramp and never again is no start once RF is there
    absent = clean_absent()
    absent["envelope"] = (absent["time"] >= 200e-9).astype(float)
    write_folder(tmp_path, absent, clean_present())
    with pytest.raises(post.MeasureError, match="run never rises"):
        post.powerup(tmp_path, SUPPLY)


def test_rf_that_never_arrives_fails(tmp_path):
    present = clean_present()
    present["envelope"] = np.zeros_like(present["time"])
    write_folder(tmp_path, clean_absent(), present)
    with pytest.raises(post.MeasureError, match="RF never arrives"):
        post.powerup(tmp_path, SUPPLY)


def test_gates_that_never_pulse_fail(tmp_path):
    present = clean_present()
    for gate in post.GATES:
        present[gate] = np.zeros_like(present["time"])
    write_folder(tmp_path, clean_absent(), present)
    with pytest.raises(post.MeasureError, match="no gate rises above half"):
        post.powerup(tmp_path, SUPPLY)


def test_too_few_settled_pulses_fail(tmp_path):
    write_folder(tmp_path, clean_absent(), clean_present())
    columns = settled_columns()
    keep = columns["time"] < 10 * PERIOD
    write(tmp_path / "stress.txt", {name: values[keep] for name, values in columns.items()})
    with pytest.raises(post.MeasureError, match="whole gate pulses"):
        post.powerup(tmp_path, SUPPLY)


def test_missing_column_fails(tmp_path):
    absent = clean_absent()
    del absent["envelope"]
    write_folder(tmp_path, absent, clean_present())
    with pytest.raises(post.WaveformError, match="envelope"):
        post.powerup(tmp_path, SUPPLY)


def test_missing_record_fails(tmp_path):
    write_folder(tmp_path, clean_absent(), clean_present())
    (tmp_path / "powerup_present.txt").unlink()
    with pytest.raises(post.WaveformError, match="powerup_present.txt"):
        post.powerup(tmp_path, SUPPLY)


def test_garbled_record_fails(tmp_path):
    write_folder(tmp_path, clean_absent(), clean_present())
    path = tmp_path / "powerup_absent.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.WaveformError, match="not all numbers"):
        post.powerup(tmp_path, SUPPLY)
