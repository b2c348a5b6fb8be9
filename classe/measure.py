"""Figures of the class-E core taken from sampled waveforms."""

import numpy as np


class MeasureError(Exception):
    pass


def crossings(time, values, level, edge):
    """Times at which values cross level on a rising or falling edge, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = values[index], values[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def high_stretches(time, values, level):
    """(start, stop) of every stretch over which values lie above level, linearly interpolated.

    A stretch that is open at either end of the record runs to that end, so a signal parked above
    level is read as one long stretch.
    """
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    if values[0] > level:
        rises = np.concatenate(([time[0]], rises))
    if values[-1] > level:
        falls = np.concatenate((falls, [time[-1]]))
    return list(zip(rises.tolist(), falls.tolist()))


def periods(time, values, level, count):
    """The rising crossings that open each of the last count whole periods."""
    rises = crossings(time, values, level, "rise")
    if len(rises) < count + 1:
        raise MeasureError(f"only {max(len(rises) - 1, 0)} whole periods crossing {level:g} V, {count} needed")
    return rises[-count - 1:]


def duty_cycles(time, values, level):
    """(start time, duty) of every whole period, a period running from one rising crossing to the next."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    found = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling crossings between rises at {start:.4g} and {stop:.4g} s")
        found.append((start, (inside[0] - start) / (stop - start)))
    return found


def duty(time, values, level):
    """Mean duty (0 to 1) over the whole periods of the waveform given."""
    found = duty_cycles(time, values, level)
    if not found:
        raise MeasureError(f"no whole period crossing {level:g} V")
    return float(np.mean([share for _, share in found]))


def worst_duty_error(gates, level):
    """Largest distance of any gate's duty from 50%, in points, with the gates' duties."""
    duties = [duty(time, values, level) for time, values in gates]
    return max(abs(share - 0.5) for share in duties) * 100, duties


def skew(gates, level):
    """Largest spread of the gates' crossings of level on either edge, edge by edge, in seconds.

    Each crossing of the first gate is matched with the nearest crossing of every other gate. Crossings
    within a quarter period of the record's ends are left out, since a window can cut one gate's edge.
    """
    if len(gates) < 2:
        raise MeasureError("skew needs two gates or more")
    start, stop = gates[0][0][0], gates[0][0][-1]
    worst = None
    for edge in ("rise", "fall"):
        times = [crossings(time, values, level, edge) for time, values in gates]
        period = np.median(np.diff(times[0])) if len(times[0]) > 1 else None
        if period is None or any(len(found) == 0 for found in times):
            raise MeasureError(f"a gate has fewer than two {edge} crossings of {level:g} V")
        guard = period / 4
        reference = times[0][(times[0] > start + guard) & (times[0] < stop - guard)]
        if len(reference) == 0:
            raise MeasureError(f"no {edge} crossing inside the record")
        matched = [reference]
        for found in times[1:]:
            nearest = found[np.argmin(np.abs(found[None, :] - reference[:, None]), axis=1)]
            if np.any(np.abs(nearest - reference) > guard):
                raise MeasureError(f"a gate has no {edge} crossing within a quarter period of another's")
            matched.append(nearest)
        spread = float(np.max(np.max(matched, axis=0) - np.min(matched, axis=0)))
        worst = spread if worst is None else max(worst, spread)
    return worst


def turn_on_voltage(time, drain, gates, threshold):
    """Largest |drain| at any gate's rising crossing of the switch threshold."""
    worst = None
    for gate in gates:
        rises = crossings(time, gate, threshold, "rise")
        if len(rises) == 0:
            raise MeasureError(f"a gate never rises through {threshold:g} V")
        level = float(np.max(np.abs(np.interp(rises, time, drain))))
        worst = level if worst is None else max(worst, level)
    return worst


def carrier_amplitude(time, values, frequency):
    """Peak amplitude of the component at frequency, over the whole periods that the record spans."""
    span = time[-1] - time[0]
    count = int(round(span * frequency))
    if count < 1 or abs(span * frequency - count) > 1e-3:
        raise MeasureError(f"the record spans {span * frequency:.4f} periods, not a whole number")
    samples = 256 * count
    grid = time[0] + np.arange(samples) * span / samples
    sampled = np.interp(grid, time, values)
    phase = 2 * np.pi * frequency * (grid - time[0])
    cosine = 2 * np.mean(sampled * np.cos(phase))
    sine = 2 * np.mean(sampled * np.sin(phase))
    return float(np.hypot(cosine, sine))


def mean(time, values):
    """Time average over the record, by the trapezoid rule."""
    if time[-1] <= time[0]:
        raise MeasureError("an average needs a record of some length")
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def dbm(watts):
    if watts <= 0:
        raise MeasureError(f"power {watts:g} W has no level in dBm")
    return 10 * np.log10(watts / 1e-3)


def settle_time(time, values, level, low=0.45, high=0.55, least_after=10):
    """First time after which every whole period's duty stays within [low, high] to the end."""
    found = duty_cycles(time, values, level)
    if len(found) < least_after:
        raise MeasureError(f"only {len(found)} whole periods, {least_after} needed")
    outside = [index for index, (_, share) in enumerate(found) if not low <= share <= high]
    first = outside[-1] + 1 if outside else 0
    if len(found) - first < least_after:
        raise MeasureError(f"the duty is outside {low:g} to {high:g} within the last {least_after} periods")
    return found[first][0]


def trim_span(duties):
    """Span from the lowest to the highest code, and the largest step between neighbouring codes, in points."""
    if len(duties) < 2:
        raise MeasureError("a trim span needs two codes or more")
    points = np.asarray(duties) * 100
    steps = np.diff(points)
    return float(points[-1] - points[0]), float(np.max(np.abs(steps)))


def settle_to_final(time, values, share=0.01, least_final=0.1):
    """First time after which values stay within share of their last value, to the end of the record.

    The last tenth of the record must already lie inside the band, so a record that ends still moving
    does not pass, and a final value under least_final (in the values' unit) is taken as no start-up.
    """
    final = float(values[-1])
    if abs(final) < least_final:
        raise MeasureError(f"the record ends at {final:g}, under {least_final:g}: nothing started")
    outside = np.nonzero(np.abs(values - final) > share * abs(final))[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if time[last] > time[0] + 0.9 * (time[-1] - time[0]):
        raise MeasureError(f"still outside {100 * share:g}% of the final value in the last tenth of the record")
    return float(time[last + 1])


def overshoot(time, values, step_time):
    """Peak overshoot of a step response after step_time, as a share of the step, with the step's size.

    The step runs from the mean of the record before step_time to its last value, and its sign is taken
    from those two, so a falling response is read as well as a rising one.
    """
    before = values[time < step_time]
    after = values[time >= step_time]
    if len(before) < 2 or len(after) < 2:
        raise MeasureError("a step response needs samples before and after the step")
    start, final = float(np.mean(before)), float(after[-1])
    step = final - start
    if abs(step) <= 1e-9 * max(abs(start), abs(final), 1.0):
        raise MeasureError("the response shows no step")
    beyond = (after - final) / step
    return max(float(np.max(beyond)), 0.0), step


def period_average(time, values, period):
    """Running mean of values over one period, on a uniform grid of 64 points a period.

    Each value is the mean of the period that ends at its time. Repeated time points, which ngspice
    writes at breakpoints, are dropped.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasureError("time and values differ in shape")
    if not period > 0:
        raise MeasureError(f"a period of {period:g} s")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasureError("time runs backwards")
    kept = np.concatenate(([True], steps > 0))
    time, values = time[kept], values[kept]
    if time[-1] - time[0] < 2 * period:
        raise MeasureError("the record is shorter than two periods")

    points = 64
    grid = np.arange(time[0], time[-1], period / points)
    resampled = np.interp(grid, time, values)
    running = np.concatenate(([0.0], np.cumsum(resampled)))
    averaged = (running[points:] - running[:-points]) / points
    return grid[points - 1:], averaged


def phase_margin_from_overshoot(share):
    """Phase margin, in degrees, of the two-pole loop whose closed-loop step overshoots by share.

    A response with no overshoot has a damping ratio of 1 or more, and its margin is given as the
    76.3 degrees of that ratio, a lower bound.
    """
    if share < 0 or share >= 1:
        raise MeasureError(f"an overshoot of {share:g} is outside 0 to 1")
    if share == 0:
        damping = 1.0
    else:
        damping = -np.log(share) / np.sqrt(np.pi ** 2 + np.log(share) ** 2)
        damping = min(damping, 1.0)
    margin = np.arctan(2 * damping / np.sqrt(np.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2))
    return float(np.degrees(margin))


def low_stretches(time, values, level):
    """(start, stop) of every stretch over which values lie below level, open ends running to the record's ends."""
    return high_stretches(time, -np.asarray(values, dtype=float), -level)


def return_time(time, power, settled, start, stop, tolerance_db):
    """Time from start after which power stays within tolerance_db of settled up to stop, or None
    if it is still outside at stop. power is a running mean over one period, sampled at time."""
    if not settled > 0:
        raise MeasureError(f"a settled power of {settled:g} W")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    window_time, window_power = time[inside], power[inside]
    with np.errstate(divide="ignore"):
        off = np.abs(10 * np.log10(np.maximum(window_power, 0) / settled)) > tolerance_db
    if off[-1]:
        return None
    outside = np.nonzero(off)[0]
    return 0.0 if len(outside) == 0 else float(window_time[outside[-1] + 1] - start)
