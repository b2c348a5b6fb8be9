from pathlib import Path

import numpy as np
import pytest

from classe.waveform import WaveformError, load

CASES = Path(__file__).parent / "cases"


def test_reads_columns_by_name():
    wave = load(CASES / "short_good.txt", ("gate0",))
    assert list(wave.time) == [0.0, 1e-12, 2e-12]
    # the later sample at a repeated time point is kept
    assert list(wave["GATE1"]) == [0.0, 1.2, 2.3]


@pytest.mark.parametrize("case", ["garbled_row.txt", "no_header.txt", "cut_row.txt", "absent.txt"])
def test_refuses_a_bad_file(case):
    with pytest.raises(WaveformError):
        load(CASES / case)


def test_refuses_a_missing_column():
    with pytest.raises(WaveformError, match="no column drain"):
        load(CASES / "short_good.txt", ("gate0", "drain"))


def test_refuses_time_going_backwards(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text("time a\n0 0\n2e-12 1\n1e-12 2\n")
    with pytest.raises(WaveformError, match="backwards"):
        load(path)


def test_refuses_nan(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("time a\n0 0\n1e-12 nan\n2e-12 2\n")
    with pytest.raises(WaveformError, match="finite"):
        load(path)


def test_window_interpolates_its_ends():
    wave = load(CASES / "short_good.txt")
    part = wave.window(0.5e-12, 1.5e-12)
    assert part.time[0] == 0.5e-12 and part.time[-1] == 1.5e-12
    assert part["gate0"][0] == pytest.approx(0.65)
    assert part["gate0"][-1] == pytest.approx(1.85)


def test_window_outside_the_run_fails():
    wave = load(CASES / "short_good.txt")
    with pytest.raises(WaveformError):
        wave.window(1e-12, 3e-12)
