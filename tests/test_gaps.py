import numpy as np
import pytest

from classe import measure, post
from classe.measure import MeasureError
from classe.waveform import WaveformError
from signals import PERIOD
from test_stress import write

STEP = PERIOD / 40
AMPLITUDE = 2.0


def gap_columns(gaps, stop_periods, back_periods, peaks):
    """A carrier on out whose amplitude drops to zero in each gap (start in periods, length in periods)
    and climbs back linearly over back_periods once the gap ends; the drain carries a 6 V bump a period
    after each gap's start, taller by the gap's entry in peaks."""
    time = np.arange(0, stop_periods * PERIOD, STEP)
    envelope = np.ones_like(time)
    amplitude = np.ones_like(time)
    drain = np.full_like(time, 1.65)
    for (start, length), back, extra in zip(gaps, back_periods, peaks):
        begin, end = start * PERIOD, (start + length) * PERIOD
        envelope[(time >= begin) & (time < end)] = 0.0
        amplitude = np.where((time >= begin) & (time < end), 0.0, amplitude)
        climbing = (time >= end) & (time < end + back * PERIOD)
        amplitude = np.where(climbing, (time - end) / (back * PERIOD), amplitude)
        drain = drain + (6.0 + extra - 1.65) * np.exp(-(((time - begin - PERIOD) / (0.1 * PERIOD)) ** 2))
    out = AMPLITUDE * amplitude * np.sin(2 * np.pi * time / PERIOD)
    return {"time": time, "envelope": envelope, "drain": drain, "out": out}


def readings(tmp_path, columns):
    write(tmp_path / post.GAP_RECORD, columns)
    return post.gaps(tmp_path)


def test_return_time_known_answer():
    time = np.linspace(0, 100e-9, 1001)
    power = np.where(time < 40e-9, 0.5, 1.0)
    assert measure.return_time(time, power, 1.0, 10e-9, 100e-9, 0.5) == pytest.approx(30e-9, abs=0.2e-9)


def test_return_time_not_back_and_bad_settled():
    time = np.linspace(0, 100e-9, 1001)
    power = np.where(time < 99.95e-9, 1.0, 0.5)
    assert measure.return_time(time, power, 1.0, 10e-9, 100e-9, 0.5) is None
    with pytest.raises(MeasureError):
        measure.return_time(time, power, 0.0, 10e-9, 100e-9, 0.5)


def test_gaps_known_answer(tmp_path):
    # a gap of one period at a positive peak whose power climbs back over 30 periods, and one of two
    # periods at a negative peak back over 10: 10 log10(a^2) reaches -0.5 dB at a = 0.944
    figures = readings(tmp_path, gap_columns([(40.25, 1), (120.75, 2)], 200, [30, 10], [0.2, 0.0]))
    assert figures["gap_count"] == 2
    assert figures["gap_peak_v"] == pytest.approx(6.2, abs=0.01)
    assert figures["gap_return_periods"] == pytest.approx(0.944 * 30 + 1, abs=1.5)
    table = (tmp_path / post.GAP_TABLE).read_text().splitlines()
    first, second = table[1].split(), table[2].split()
    assert (float(first[1]), first[2]) == (pytest.approx(1.0, abs=0.05), "positive")
    assert (float(second[1]), second[2]) == (pytest.approx(2.0, abs=0.05), "negative")


def test_gaps_worst_in_either_order(tmp_path):
    first = readings(tmp_path, gap_columns([(40.25, 1), (120.75, 2)], 200, [30, 10], [0.5, 0.0]))
    second = readings(tmp_path, gap_columns([(40.25, 1), (120.75, 2)], 200, [10, 30], [0.0, 0.5]))
    assert first["gap_peak_v"] == pytest.approx(6.5, abs=0.01)
    assert second["gap_peak_v"] == pytest.approx(6.5, abs=0.01)
    assert first["gap_return_periods"] == pytest.approx(second["gap_return_periods"], abs=1.5)
    assert first["gap_return_periods"] > 25


def test_gap_not_back_reads_its_whole_room(tmp_path):
    figures = readings(tmp_path, gap_columns([(40.25, 1), (120.75, 2)], 200, [10, 100], [0.0, 0.0]))
    assert figures["gap_return_periods"] == pytest.approx(200 - 122.75, abs=0.1)
    assert "not_back" in (tmp_path / post.GAP_TABLE).read_text()


def test_gaps_without_a_gap_or_settled_power_fail(tmp_path):
    with pytest.raises(MeasureError):
        readings(tmp_path, gap_columns([], 200, [], []))
    with pytest.raises(MeasureError):
        readings(tmp_path, gap_columns([(10.25, 1)], 200, [10], [0.0]))


def test_gaps_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(WaveformError):
        post.gaps(tmp_path)
    (tmp_path / post.GAP_RECORD).write_text("time envelope drain out\n0 1 1.65 0\n1e-9 1 x 0\n2e-9 1 1.65 0\n")
    with pytest.raises(WaveformError):
        post.gaps(tmp_path)
