import numpy as np
import pytest

from classe import measure, post
from classe.measure import MeasureError
from classe.waveform import WaveformError
from test_stress import write

STEP = 0.5e-9


def step_response(time, overshoot_share, size=10e-3):
    """A second-order step at post.STEP_TIME whose peak overshoots by overshoot_share."""
    zeta = -np.log(overshoot_share) / np.sqrt(np.pi ** 2 + np.log(overshoot_share) ** 2)
    omega = 2 * np.pi * 50e6
    after = np.clip(time - post.STEP_TIME, 0, None)
    damped = omega * np.sqrt(1 - zeta ** 2)
    shape = 1 - np.exp(-zeta * omega * after) * (np.cos(damped * after) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * after))
    return size * np.where(time >= post.STEP_TIME, shape, 0.0)


def wander(time):
    """A slow drift of a few mV that peaks late in the record, as the squarer's bias does on the rail."""
    return 1.25 + 2e-3 * np.sin(2 * np.pi * time / 1.3e-6) ** 8


def write_runs(folder, overshoot_share, still_stop=2000e-9):
    time = np.linspace(0, 2000e-9, 4001)
    write(folder / "reference_loop.txt", {"time": time, "vref": wander(time) + step_response(time, overshoot_share)})
    still = np.linspace(0, still_stop, int(still_stop / (1.3 * STEP)) + 1)
    write(folder / "reference_still.txt", {"time": still, "vref": wander(still)})


@pytest.mark.parametrize("share", [0.05, 0.20])
def test_reference_loop_known_overshoot(tmp_path, share):
    write_runs(tmp_path, share)
    figures = post.reference_loop(tmp_path)
    assert figures["overshoot_pct"] == pytest.approx(100 * share, abs=1.0)
    assert figures["step_mv"] == pytest.approx(10.0, abs=0.2)
    assert figures["phase_margin_deg"] == pytest.approx(measure.phase_margin_from_overshoot(share), abs=2.0)


def test_wander_alone_would_read_as_overshoot(tmp_path):
    # without the run that has no step, the late drift reads as overshoot of the 5% response
    write_runs(tmp_path, 0.05)
    wave = post.load(tmp_path / "reference_loop.txt", ("vref",))
    time, vref = measure.period_average(wave.time, wave["vref"], 1 / post.CARRIER)
    share, _ = measure.overshoot(time, vref, post.STEP_TIME)
    assert share > 0.15


def test_still_run_too_short_or_missing_fails(tmp_path):
    write_runs(tmp_path, 0.05, still_stop=1500e-9)
    with pytest.raises(MeasureError):
        post.reference_loop(tmp_path)
    (tmp_path / "reference_still.txt").unlink()
    with pytest.raises(WaveformError):
        post.reference_loop(tmp_path)
