import numpy as np
import pytest

from classe import measure
from classe.measure import MeasureError

from signals import PERIOD, clock


def square(duty, count=6, delay=0.0):
    time = np.arange(0, count * PERIOD, 1e-12)
    return time, clock(time, duty, delay, edge=50e-12)


def test_crossings_of_a_sine():
    time = np.linspace(0, 1e-6, 100001)
    values = np.sin(2 * np.pi * 5e6 * time)
    assert measure.crossings(time, values, 0.5, "rise")[:2] == pytest.approx([200e-9 / 12, 200e-9 * 13 / 12], abs=1e-11)
    assert measure.crossings(time, values, 0.5, "fall")[:2] == pytest.approx([200e-9 * 5 / 12, 200e-9 * 17 / 12], abs=1e-11)


def test_crossings_take_only_rise_or_fall():
    with pytest.raises(ValueError):
        measure.crossings(np.arange(3.0), np.arange(3.0), 1.0, "both")


@pytest.mark.parametrize("share", [0.3, 0.5, 0.62])
def test_duty_of_a_known_clock(share):
    time, values = square(share)
    assert measure.duty(time, values, 1.65) == pytest.approx(share, abs=2e-3)


def test_duty_is_the_high_share_not_the_low():
    time, values = square(0.3)
    assert measure.duty(time, 3.3 - values, 1.65) == pytest.approx(0.7, abs=2e-3)


def test_duty_needs_a_whole_period():
    time = np.linspace(0, PERIOD / 2, 100)
    with pytest.raises(MeasureError):
        measure.duty(time, np.full(100, 3.3), 1.65)


def test_worst_duty_error_in_both_orders():
    low, high = square(0.48), square(0.535)
    assert measure.worst_duty_error([low, high], 1.65)[0] == pytest.approx(3.5, abs=0.2)
    assert measure.worst_duty_error([high, low], 1.65)[0] == pytest.approx(3.5, abs=0.2)


def test_skew_takes_the_worst_edge_and_pair():
    delays = [0.0, 3e-12, -2e-12, 5e-12]
    gates = [square(0.5, delay=delay) for delay in delays]
    assert measure.skew(gates, 1.65) == pytest.approx(7e-12, abs=0.3e-12)
    assert measure.skew(gates[::-1], 1.65) == pytest.approx(7e-12, abs=0.3e-12)


def test_skew_sees_a_falling_edge_alone():
    # same rising edges, one gate falls 6 ps later
    early, late = square(0.5), square(0.5 + 6e-12 / PERIOD)
    assert measure.skew([early, late], 1.65) == pytest.approx(6e-12, abs=0.3e-12)
    assert measure.skew([late, early], 1.65) == pytest.approx(6e-12, abs=0.3e-12)


def test_skew_refuses_a_missing_edge():
    time, values = square(0.5)
    flat = np.zeros_like(values)
    with pytest.raises(MeasureError):
        measure.skew([(time, values), (time, flat)], 1.65)


def test_turn_on_voltage_at_the_gate_edge():
    time, gate = square(0.5, delay=0.1 * PERIOD)
    drain = 1.5 * np.cos(2 * np.pi * time / PERIOD)
    rises = measure.crossings(time, gate, 0.8, "rise")
    expected = np.max(np.abs(1.5 * np.cos(2 * np.pi * rises / PERIOD)))
    assert measure.turn_on_voltage(time, drain, [gate], 0.8) == pytest.approx(expected, rel=1e-3)


def test_turn_on_voltage_is_a_magnitude_and_the_worst_gate():
    time, early = square(0.5, delay=0.0)
    _, late = square(0.5, delay=0.03 * PERIOD)
    # the drain passes zero at 0.02 of a period: the early gate sees -0.63 V, the late one +0.31 V
    drain = 5.0 * np.sin(2 * np.pi * (time / PERIOD - 0.02))
    found = [measure.turn_on_voltage(time, drain, gates, 1.65) for gates in ([early, late], [late, early])]
    assert found[0] == found[1]
    assert found[0] == pytest.approx(5.0 * np.sin(2 * np.pi * 0.02), rel=0.01)


def test_turn_on_voltage_needs_a_rising_gate():
    time = np.linspace(0, 3 * PERIOD, 1000)
    with pytest.raises(MeasureError):
        measure.turn_on_voltage(time, np.ones(1000), [np.zeros(1000)], 0.8)


def test_carrier_amplitude_of_a_distorted_wave():
    time = np.linspace(0, 20 * PERIOD, 20001)
    angle = 2 * np.pi * time / PERIOD
    values = 0.7 + 2.0 * np.sin(angle + 0.4) + 0.5 * np.cos(2 * angle) + 0.3 * np.sin(3 * angle)
    assert measure.carrier_amplitude(time, values, 1 / PERIOD) == pytest.approx(2.0, rel=1e-3)


def test_carrier_amplitude_on_an_uneven_time_grid():
    time = np.sort(np.concatenate((np.linspace(0, 10 * PERIOD, 3001), np.random.default_rng(1).uniform(0, 10 * PERIOD, 500))))
    values = 1.25 * np.cos(2 * np.pi * time / PERIOD)
    assert measure.carrier_amplitude(time, values, 1 / PERIOD) == pytest.approx(1.25, rel=2e-3)


def test_carrier_amplitude_needs_whole_periods():
    time = np.linspace(0, 10.5 * PERIOD, 2001)
    with pytest.raises(MeasureError):
        measure.carrier_amplitude(time, np.sin(2 * np.pi * time / PERIOD), 1 / PERIOD)


def test_mean_and_dbm():
    time = np.linspace(0, 1, 1001)
    assert measure.mean(time, 2 * time) == pytest.approx(1.0)
    assert measure.dbm(10e-3) == pytest.approx(10.0)
    assert measure.dbm(5e-3) == pytest.approx(6.99, abs=0.01)
    with pytest.raises(MeasureError):
        measure.dbm(0.0)


def test_settle_time_finds_the_last_bad_period():
    pieces, start = [], 0.0
    for share in [0.1, 0.2, 0.3, 0.44, 0.52, 0.46] + [0.5] * 12:
        time, values = square(share, count=1)
        pieces.append((time + start, values))
        start += PERIOD
    time = np.concatenate([piece[0] for piece in pieces])
    values = np.concatenate([piece[1] for piece in pieces])
    # the period with 0.44 is the last one outside 45 to 55%; the next starts at its end
    assert measure.settle_time(time, values, 1.65) == pytest.approx(4 * PERIOD, abs=30e-12)


def test_settle_time_fails_when_never_settled():
    time, values = square(0.4, count=20)
    with pytest.raises(MeasureError):
        measure.settle_time(time, values, 1.65)


def test_trim_span_and_step():
    duties = [0.445, 0.46, 0.474, 0.49, 0.505, 0.52, 0.536, 0.551]
    span, step = measure.trim_span(duties)
    assert span == pytest.approx(10.6)
    assert step == pytest.approx(1.6)
    span, step = measure.trim_span(duties[::-1])
    assert span == pytest.approx(-10.6)
    assert step == pytest.approx(1.6)


def second_order_step(damping, natural=2 * np.pi * 1e6, size=0.2, start=1.0, delay=1e-6):
    time = np.linspace(0, 20e-6, 40001)
    after = np.clip(time - delay, 0, None)
    if damping < 1:
        damped = natural * np.sqrt(1 - damping ** 2)
        phase = np.arccos(damping)
        shape = 1 - np.exp(-damping * natural * after) * np.sin(damped * after + phase) / np.sqrt(1 - damping ** 2)
    else:
        shape = 1 - (1 + natural * after) * np.exp(-natural * after)
    return time, start + size * np.where(time >= delay, shape, 0.0)


def test_overshoot_of_a_known_second_order_step():
    time, values = second_order_step(0.5)
    share, step = measure.overshoot(time, values, 1e-6)
    assert share == pytest.approx(np.exp(-np.pi * 0.5 / np.sqrt(0.75)), rel=0.01)
    assert step == pytest.approx(0.2, rel=1e-3)


def test_overshoot_of_a_falling_step():
    time, values = second_order_step(0.3, size=-0.5)
    share, step = measure.overshoot(time, values, 1e-6)
    assert share == pytest.approx(np.exp(-np.pi * 0.3 / np.sqrt(0.91)), rel=0.01)
    assert step == pytest.approx(-0.5, rel=1e-3)


def test_overshoot_needs_a_step():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        measure.overshoot(time, np.full(1001, 1.2), 0.5e-6)


def test_period_average_removes_a_carrier_ripple():
    time, values = second_order_step(0.5)
    ripple = 0.05 * np.sin(2 * np.pi * time / 10e-9)
    averaged_time, averaged = measure.period_average(time, values + ripple, 10e-9)
    share, step = measure.overshoot(averaged_time, averaged, 1e-6)
    assert share == pytest.approx(np.exp(-np.pi * 0.5 / np.sqrt(0.75)), abs=0.01)
    assert step == pytest.approx(0.2, rel=1e-3)


def test_period_average_of_a_ramp_lags_half_a_period():
    time = np.linspace(0, 100e-9, 2001)
    averaged_time, averaged = measure.period_average(time, time * 1e6, 10e-9)
    assert averaged_time[0] == pytest.approx(10e-9 * 63 / 64)
    lag = averaged_time - averaged / 1e6
    assert np.allclose(lag, 10e-9 * 63 / 128, rtol=1e-6)


def test_period_average_drops_repeated_points():
    time = np.array([0.0, 1e-9, 1e-9, 2e-9, 3e-9, 4e-9])
    values = np.array([0.0, 1.0, 1.0, 2.0, 3.0, 4.0])
    averaged_time, averaged = measure.period_average(time, values, 1e-9)
    assert np.allclose(averaged, averaged_time * 1e9 - 63 / 128)


@pytest.mark.parametrize("time, values, period", [
    (np.array([0.0, 2e-9, 1e-9, 3e-9]), np.zeros(4), 1e-9),
    (np.linspace(0, 1e-9, 11), np.zeros(11), 1e-9),
    (np.linspace(0, 1e-6, 11), np.zeros(11), 0.0),
    (np.linspace(0, 1e-6, 11), np.zeros(10), 1e-9),
])
def test_period_average_refuses_a_bad_record(time, values, period):
    with pytest.raises(MeasureError):
        measure.period_average(time, values, period)


def test_phase_margin_from_overshoot():
    # damping 0.5 gives 51.8 degrees and 16.3% overshoot; damping 0.7 gives 65.2 degrees
    assert measure.phase_margin_from_overshoot(0.163) == pytest.approx(51.8, abs=0.3)
    assert measure.phase_margin_from_overshoot(np.exp(-np.pi * 0.7 / np.sqrt(0.51))) == pytest.approx(65.2, abs=0.3)
    assert measure.phase_margin_from_overshoot(0.0) == pytest.approx(76.3, abs=0.1)
    with pytest.raises(MeasureError):
        measure.phase_margin_from_overshoot(1.2)


def test_settle_to_final_of_an_exponential():
    time = np.linspace(0, 10e-6, 10001)
    values = 1.5 * (1 - np.exp(-time / 1e-6))
    # within 1% of the last value once exp(-t) < 0.01 (the last value is itself 4.5e-5 short)
    expected = -1e-6 * np.log(0.01 * (1 - np.exp(-10)) + np.exp(-10))
    assert measure.settle_to_final(time, values) == pytest.approx(expected, abs=2e-9)


def test_settle_to_final_refuses_what_never_starts_or_settles():
    time = np.linspace(0, 10e-6, 10001)
    with pytest.raises(MeasureError, match="nothing started"):
        measure.settle_to_final(time, np.zeros_like(time))
    with pytest.raises(MeasureError, match="last tenth"):
        measure.settle_to_final(time, 1 + 0.1 * np.sin(2 * np.pi * time / 1e-6))
