"""Post scripts of the benches, printing 'name = value' from the waveforms in a run folder."""

import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, measure
from .measure import MeasureError
from .waveform import WaveformError, load

CARRIER = 433.92e6
PERIOD = 1 / CARRIER
LOAD_OHMS = 50.0
SOURCE_OHMS = 50.0
SWITCH_THRESHOLD = 0.8
TEST_SUPPLY = 3.3
GATES = ("gate0", "gate1", "gate2", "gate3")
RESET_CODE = 4
TEST_CONDITION = {"vdd": 3.3, "vdrain": 1.5, "temp": 27.0}


def code_segments(wave, bits, supply):
    """(code, start, stop) for each stretch of time over which the bit levels spell one code."""
    code = sum((wave[bit] > supply / 2).astype(int) << index for index, bit in enumerate(bits))
    edges = np.nonzero(np.diff(code))[0]
    starts = np.concatenate(([0], edges + 1))
    stops = np.concatenate((edges, [len(code) - 1]))
    return [(int(code[start]), wave.time[start], wave.time[stop]) for start, stop in zip(starts, stops)]


def last_periods(wave, stop, count):
    """The record's last count carrier periods before stop."""
    return wave.window(stop - count * PERIOD, stop)


def gate_duties(wave, supply):
    return [measure.duty(wave.time, wave[gate], supply / 2) for gate in GATES]


def searched(segments, least_periods):
    """The code stretches long enough to be readings of a search, in time order."""
    return [(code, start, stop) for code, start, stop in segments if stop - start >= least_periods * PERIOD]


def corner_codes(test_code):
    """Codes that the drive bench holds at a corner, from the lowest to the highest of the test code, its
    neighbours and the reset code 4."""
    needed = (max(test_code - 1, 0), test_code, min(test_code + 1, 7), RESET_CODE)
    return list(range(min(needed), max(needed) + 1))


def read_sweep(path, supply, codes=tuple(range(8))):
    """The waveform and the gate duties of each duty code in a sweep, read over the last two periods of its hold.

    The sweep must hold exactly the codes given.
    """
    wave = load(path, ("trim0", "trim1", "trim2", *GATES))
    readings = {}
    for code, start, stop in searched(code_segments(wave, ("trim0", "trim1", "trim2"), supply), 3):
        window = last_periods(wave, stop, 2)
        readings[code] = window, gate_duties(window, supply)
    if sorted(readings) != sorted(codes):
        raise MeasureError(f"{path}: the sweep read codes {sorted(readings)}, not {sorted(codes)}")
    return wave, readings


def duty_sweep(path, supply, codes=tuple(range(8))):
    """Gate duties of each duty code in a sweep, as read_sweep reads them."""
    return read_sweep(path, supply, codes)[1]


def nearest_half(readings):
    """The code whose mean gate duty is nearest 50%."""
    return min(readings, key=lambda code: abs(np.mean(readings[code][1]) - 0.5))


# The duty monitor's error is budgeted at 0.2 points, and an error common to two codes moves their
# distances from 50% apart by twice that. Any code within 0.4 points of the nearest can therefore be
# taken at test, and must meet the duty row.
TIE_WINDOW = 0.004


def tied_codes(readings):
    """The codes whose mean gate duty lies within TIE_WINDOW of the nearest code's distance from 50%."""
    errors = {code: abs(np.mean(readings[code][1]) - 0.5) for code in readings}
    least = min(errors.values())
    return sorted(code for code, error in errors.items() if error <= least + TIE_WINDOW)


def half_step(mean_duty, code):
    """Half the larger step, in points, between a code and its neighbours in a sweep of mean duties."""
    steps = [abs(mean_duty[other] - mean_duty[code]) for other in (code - 1, code + 1) if 0 <= other < len(mean_duty)]
    if not steps:
        raise MeasureError("a half step needs a code with a neighbour")
    return 50 * max(steps)


def drive(folder, supply, at_test):
    test = duty_sweep(folder / "drive_test.txt", TEST_SUPPLY)
    chosen = nearest_half(test)
    test_duty = [float(np.mean(test[code][1])) for code in range(8)]
    # away from the test condition the deck holds only the codes that these figures read
    wave, readings = read_sweep(folder / "drive.txt", supply, range(8) if at_test else corner_codes(chosen))
    window, duties = readings[chosen]
    tied = tied_codes(test)
    missing = [code for code in tied if code not in readings]
    if missing:
        raise MeasureError(f"{folder / 'drive.txt'}: codes {missing} tie with code {chosen} at the test condition but are not held")
    gates = [(window.time, window[gate]) for gate in GATES]
    edges = blocks.edge_timing(wave, window.time[0], window.time[-1], supply)
    figures = {
        "trim_code": chosen,
        "duty_pct": float(np.mean(duties)) * 100,
        "duty_error_pts": max(abs(share - 0.5) for share in duties) * 100,
        "duty_error_tied_pts": max(abs(share - 0.5) for code in tied for share in readings[code][1]) * 100,
        "duty_untrimmed_pts": max(abs(share - 0.5) for share in readings[RESET_CODE][1]) * 100,
        "skew_ps": measure.skew(gates, supply / 2) * 1e12,
        "gate_rise_ps": max(edges["rise_time_s"]) * 1e12,
        "gate_fall_ps": max(edges["fall_time_s"]) * 1e12,
        "half_step_pts": half_step(test_duty, chosen),
    }
    # the full sweep runs at the test condition only, so the span is the one that the codes are found on
    figures["trim_span_pts"], figures["trim_step_max_pts"] = measure.trim_span(test_duty)
    figures["trim_low_pct"], figures["trim_high_pct"] = test_duty[0] * 100, test_duty[-1] * 100
    return figures


INPUT_LEVELS = {"low": -2.0, "high": 2.0}


def available_dbm(amplitude):
    """Power available from the 50 ohm source whose open-circuit sine has this peak, in dBm."""
    return measure.dbm(amplitude ** 2 / (8 * SOURCE_OHMS))


def level(folder, supply):
    """Duty error and run at each input level, with the code found at 0 dBm at the test condition."""
    test_code = nearest_half(duty_sweep(folder / "drive_test.txt", TEST_SUPPLY))
    figures = {"trim_code": test_code}
    run_lows = []
    for name, dbm in INPUT_LEVELS.items():
        path = folder / f"level_{name}.txt"
        wave = load(path, ("source", "trim0", "trim1", "trim2", "run_out", *GATES))
        held = {code for code, _, _ in code_segments(wave, ("trim0", "trim1", "trim2"), supply)}
        if held != {test_code}:
            raise MeasureError(f"{path}: holds codes {sorted(held)}, not the test code {test_code}")
        window = last_periods(wave, wave.time[-1], 2)
        source = measure.carrier_amplitude(window.time, window["source"], CARRIER)
        if abs(available_dbm(source) - dbm) > 0.05:
            raise MeasureError(f"{path}: the source gives {available_dbm(source):.2f} dBm, not {dbm:g} dBm")
        duties = gate_duties(window, supply)

        # run from 5 ns after its first rise to the end of the reading window
        rises = measure.crossings(wave.time, wave["run_out"], supply / 2, "rise")
        if len(rises) == 0:
            raise MeasureError(f"{path}: run never rises at {dbm:g} dBm")
        held_run = wave.window(rises[0] + 5e-9, wave.time[-1])
        run_lows.append(100 * float(np.min(held_run["run_out"])) / supply)

        figures[f"input_{name}_dbm"] = available_dbm(source)
        figures[f"duty_{name}_pct"] = float(np.mean(duties)) * 100
        figures[f"duty_error_{name}_pts"] = max(abs(share - 0.5) for share in duties) * 100
        figures[f"run_low_{name}_pct"] = run_lows[-1]
    figures["run_low_pct"] = min(run_lows)
    return figures


def shunt_capacitance(path):
    """Shunt capacitance of the core's drain node, in farads, from the bench's small-signal reading.

    The bench injects a 1 A small-signal current into the drain at the carrier. The load network's
    share flows through a sense source, so the core takes the rest; its admittance is that current
    over the drain voltage, and the capacitance is the admittance's imaginary part over omega.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such reading file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise WaveformError(f"{path}: holds {len(lines)} lines, too few for a reading")
    header = [name.lower() for name in lines[0]]
    try:
        row = [float(word) for word in lines[-1]]
    except ValueError as error:
        raise WaveformError(f"{path}: the reading is not all numbers ({error})") from None
    if len(row) != len(header):
        raise WaveformError(f"{path}: the reading has {len(row)} values for {len(header)} names")
    values = dict(zip(header, row))
    missing = [name for name in ("frequency", "drain_re", "drain_im", "load_re", "load_im") if name not in values]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    drain = complex(values["drain_re"], values["drain_im"])
    if values["frequency"] <= 0 or abs(drain) == 0:
        raise MeasureError(f"{path}: a reading at {values['frequency']:g} Hz with {abs(drain):g} V on the drain")
    core = (1 - complex(values["load_re"], values["load_im"])) / drain
    return core.imag / (2 * np.pi * values["frequency"])


def pa(folder, supply, drain_supply):
    wave = load(folder / "pa.txt", ("drain", "out", "source", "rf_in", "idrain", "idrive",
                                    "trim0", "trim1", "trim2", "ctrim0", "ctrim1", "ctrim2", *GATES))
    duty_code = code_segments(wave, ("trim0", "trim1", "trim2"), supply)[-1][0]
    cap_code = code_segments(wave, ("ctrim0", "ctrim1", "ctrim2"), supply)[-1][0]
    final = last_periods(wave, wave.time[-1], 20)

    # ngspice gives a source's current flowing into its positive node
    carrier = measure.carrier_amplitude(final.time, final["out"], CARRIER)
    output = carrier ** 2 / (2 * LOAD_OHMS)
    drain_power = measure.mean(final.time, -drain_supply * final["idrain"])
    drive_power = measure.mean(final.time, -supply * final["idrive"])
    input_current = (final["source"] - final["rf_in"]) / SOURCE_OHMS
    input_power = measure.mean(final.time, final["rf_in"] * input_current)
    if drain_power <= 0 or drive_power <= 0:
        raise MeasureError(f"supply powers {drain_power:g} W and {drive_power:g} W must both be positive")

    gates = [final[gate] for gate in GATES]
    turn_on = measure.turn_on_voltage(final.time, final["drain"], gates, SWITCH_THRESHOLD)
    shunt = shunt_capacitance(folder / "shunt.txt")
    harmonics = [measure.carrier_amplitude(final.time, final["out"], order * CARRIER) for order in (2, 3)]
    return {
        "pout_dbm": measure.dbm(output),
        "drain_efficiency_pct": 100 * output / drain_power,
        "turn_on_pct": 100 * turn_on / drain_supply,
        "vdrain_peak_v": float(np.max(final["drain"])),
        "supply_power_mw": 1e3 * (drain_power + drive_power),
        "pae_pct": 100 * (output - input_power) / (drain_power + drive_power),
        "trim_code": duty_code,
        "ctrim_code": cap_code,
        "duty_pct": 100 * float(np.mean(gate_duties(final, supply))),
        "shunt_pf": shunt * 1e12,
        "harmonic2_dbc": 20 * np.log10(harmonics[0] / carrier),
        "harmonic3_dbc": 20 * np.log10(harmonics[1] / carrier),
    }


# Every MIM of the core as the two nets across it, and the nets across the gate oxide of every
# output stage device. vdrv stands for the gates of the chain, which swing within it.
TRIM_UNITS = ("0", "1a", "1b", "2a", "2b", "2c", "2d")
MIMS = (
    ("drain", "fixed_mid"), ("fixed_mid", "vss"),
    *[pair for unit in TRIM_UNITS for pair in (("drain", f"mid{unit}"), (f"mid{unit}", f"slice{unit}"))],
    *[("drain", f"in{group}") for group in range(4)],
    ("quiet", "vss"), ("bias", "rf_in"), ("sense", "rf_in"), ("sense_n", "rf_in"), ("damp", "vss"),
)
OXIDES = (
    *[(gate, "vss") for gate in GATES],
    *[(f"in{group}", "vss") for group in range(4)],
    *[("vdrv", f"in{group}") for group in range(4)],
    ("vdrv", "vss"),
)


def largest_across(wave, pairs):
    """Largest magnitude over the record of the voltage between the two nets of any pair."""
    return max(float(np.max(np.abs(wave[top] - (0 if bottom == "vss" else wave[bottom])))) for top, bottom in pairs)


def stress(folder, records=("stress.txt",)):
    """The largest voltage across any MIM and across any gate oxide in the core over every record."""
    nets = sorted({net for pair in MIMS + OXIDES for net in pair if net != "vss"})
    waves = [load(folder / record, nets) for record in records]
    return {
        "mim_peak_v": max(largest_across(wave, MIMS) for wave in waves),
        "gate_source_peak_v": max(largest_across(wave, OXIDES) for wave in waves),
    }


# modes: the mode sequence, then power-up with en tied to vdrv, RF arriving after the ramp or present
# from the start
MODE_RECORDS = ("stress.txt", "stress_absent.txt", "stress_present.txt")
POWERUP_RECORDS = ("powerup_absent.txt", "powerup_present.txt")
LEAST_SETTLED_PULSES = 100


def gate_stretches(wave):
    """(start, stop) of every stretch of any gate above half of vdrv, or above the switch threshold while
    vdrv is under twice that, so that a gate left high early in a ramp counts too."""
    level = np.maximum(wave["vdrv"] / 2, SWITCH_THRESHOLD)
    return [stretch for gate in GATES for stretch in measure.high_stretches(wave.time, wave[gate] - level, 0.0)]


def settled_pulse(wave):
    """Median width of the gate pulses that lie wholly inside the record."""
    widths = [stop - start for start, stop in gate_stretches(wave) if start > wave.time[0] and stop < wave.time[-1]]
    if len(widths) < LEAST_SETTLED_PULSES:
        raise MeasureError(f"{wave.path}: {len(widths)} whole gate pulses, {LEAST_SETTLED_PULSES} needed")
    return float(np.median(widths))


def powerup_record(wave, run_level):
    """Highest gate level until run rises once RF is there, longest gate stretch, drain peak."""
    present = np.nonzero(wave["envelope"] > 0.5)[0]
    if len(present) == 0:
        raise MeasureError(f"{wave.path}: RF never arrives")
    arrival = wave.time[present[0]]
    rises = measure.crossings(wave.time, wave["run"], run_level, "rise")
    rises = rises[rises >= arrival]
    if len(rises) == 0:
        raise MeasureError(f"{wave.path}: run never rises through {run_level:g} V once RF is there")
    before = wave.time <= rises[0]
    idle = max(float(np.max(wave[gate][before])) for gate in GATES)
    stretches = gate_stretches(wave)
    if not stretches:
        raise MeasureError(f"{wave.path}: no gate rises above half of vdrv")
    return idle, max(stop - start for start, stop in stretches), float(np.max(wave["drain"]))


def powerup(folder, supply):
    """Worst of the power-up records: gate level before run, longest gate pulse beyond a settled one, drain peak."""
    needed = ("vdrv", *GATES)
    settled = settled_pulse(load(folder / "stress.txt", needed))
    readings = [powerup_record(load(folder / record, ("envelope", "run", "drain", *needed)), supply / 2)
                for record in POWERUP_RECORDS]
    return {
        "powerup_gate_v": max(idle for idle, _, _ in readings),
        "powerup_stretch_ps": 1e12 * (max(longest for _, longest, _ in readings) - settled),
        "powerup_peak_v": max(peak for _, _, peak in readings),
    }


ENVELOPE_EDGE = 200e-12
SETTLED_BEFORE_LOSS = 6


def first_after(times, moment):
    later = times[times > moment]
    return None if len(later) == 0 else float(later[0])


def loss_pulses(time, gate, loss, level):
    """Settled pulse, pulse in progress at the loss and what follows it, for one gate.

    The chain takes about one carrier period from rf_in to the gates, so the pulse of the half-period
    in progress when RF stops is the first one that rises after the loss. Its end is the first sample
    after its fall through level that is no lower than the one before it. Returns the stretch of that
    pulse beyond a settled one (s), the highest |gate| from its end onward, and the count of rising
    crossings of level after it.
    """
    rises = measure.crossings(time, gate, level, "rise")
    falls = measure.crossings(time, gate, level, "fall")
    settled_rise = first_after(rises, loss - SETTLED_BEFORE_LOSS * PERIOD)
    settled_fall = None if settled_rise is None else first_after(falls, settled_rise)
    if settled_fall is None or settled_fall > loss:
        raise MeasureError(f"no whole pulse crossing {level:g} V in the {SETTLED_BEFORE_LOSS} periods before the loss")
    start = first_after(rises, loss)
    if start is None:
        raise MeasureError(f"no pulse rises through {level:g} V after the loss")
    end = first_after(falls, start)
    if end is None:
        raise MeasureError(f"the pulse in progress does not fall through {level:g} V")
    stretch = (end - start) - (settled_fall - settled_rise)

    after = np.nonzero(time > end)[0]
    rising = np.nonzero(np.diff(gate[after]) >= 0)[0]
    if len(rising) == 0:
        raise MeasureError("the gate is still falling at the end of the record")
    foot = after[rising[0]]
    highest = float(np.max(np.abs(gate[foot:])))
    return stretch, highest, int(np.count_nonzero(rises > end))


def rest(folder, supply):
    wave = load(folder / "rest.txt", ("envelope", "run_out", *GATES))
    # the envelope falls linearly from 1 to 0 over ENVELOPE_EDGE
    middle = measure.crossings(wave.time, wave["envelope"], 0.5, "fall")
    if len(middle) != 1:
        raise MeasureError(f"the RF envelope falls {len(middle)} times, once expected")
    loss = middle[0] - ENVELOPE_EDGE / 2
    level = supply / 2
    stretches, rests, counts = [], [], []
    for gate in GATES:
        try:
            stretch, rest_level, count = loss_pulses(wave.time, wave[gate], loss, level)
        except MeasureError as error:
            raise MeasureError(f"{gate}: {error}") from None
        stretches.append(stretch)
        rests.append(rest_level)
        counts.append(count)
    run_fall = first_after(measure.crossings(wave.time, wave["run_out"], level, "fall"), loss)
    if run_fall is None:
        raise MeasureError(f"run does not fall through {level:g} V after the loss")
    return {
        "gate_rest_v": max(rests),
        "loss_stretch_ps": max(stretches) * 1e12,
        "pulses_after_loss": max(counts),
        "run_fall_ns": (run_fall - loss - ENVELOPE_EDGE) * 1e9,
    }


def startup(folder, supply):
    wave = load(folder / "startup.txt", ("out",))
    return {"settle_us": measure.settle_time(wave.time, wave["out"], supply / 2) * 1e6}


STEP_TIME = 1000e-9


def reference_startup(folder):
    # vbn takes most of its current from a resistor on the quiet rail, so vbr, which the reference
    # alone feeds, shows whether the reference has started
    biases = ("vbn", "vbp", "vbr")
    wave = load(folder / "reference_startup.txt", biases)
    settle = max(measure.settle_to_final(wave.time, wave[name]) for name in biases)
    return {"settle_us": settle * 1e6}


def loop_response(stepped, still):
    """The stepped run less the run without the step, from 100 ns before the step on."""
    start = stepped.window(STEP_TIME - 100e-9, stepped.time[-1])
    if still.time[0] > start.time[0] or still.time[-1] < start.time[-1]:
        raise MeasureError(f"{still.path}: does not span the stepped run")
    return start.time, start["vref"] - np.interp(start.time, still.time, still["vref"])


def reference_loop(folder):
    time, response = loop_response(load(folder / "reference_loop.txt", ("vref",)),
                                   load(folder / "reference_still.txt", ("vref",)))
    # the squarer's carrier ripple on the quiet rail is larger than the step's overshoot
    time, vref = measure.period_average(time, response, 1 / CARRIER)
    share, step = measure.overshoot(time, vref, STEP_TIME)
    return {
        "overshoot_pct": 100 * share,
        "step_mv": 1e3 * step,
        "phase_margin_deg": measure.phase_margin_from_overshoot(share),
    }


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if not value:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return value


def parameter(name):
    try:
        return float(environment(name))
    except ValueError:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not a number") from None


def at_test_condition():
    corner = {name: parameter(name) for name in TEST_CONDITION}
    return all(abs(corner[name] - value) < 1e-9 for name, value in TEST_CONDITION.items())


# gaps: RF gaps of one to four periods on a trimmed die, each followed by room for the power to return
GAP_RECORD = "gaps.txt"
GAP_TABLE = "gaps_table.txt"
SETTLED_PERIODS = 20
RETURN_TOLERANCE_DB = 0.5


def gap_readings(wave):
    """(start, periods, drain peak, return periods, not back) for each gap of the envelope. The drain peak is
    taken from the gap's start to the next one's, and the return is counted from the end of the gap
    until the power in the load stays within the tolerance of the settled power. A gap whose power
    is not back by the next gap reads the whole room it had."""
    gaps = [(start, stop) for start, stop in measure.low_stretches(wave.time, wave["envelope"], 0.5)
            if start > wave.time[0] and stop < wave.time[-1]]
    if not gaps:
        raise MeasureError(f"{wave.path}: the envelope shows no gap")
    power_time, power = measure.period_average(wave.time, wave["out"] ** 2 / LOAD_OHMS, PERIOD)
    first = gaps[0][0]
    settled_window = (power_time > first - SETTLED_PERIODS * PERIOD) & (power_time <= first)
    if power_time[0] > first - SETTLED_PERIODS * PERIOD:
        raise MeasureError(f"{wave.path}: fewer than {SETTLED_PERIODS} periods before the first gap")
    settled = float(np.mean(power[settled_window]))
    readings = []
    for index, (start, stop) in enumerate(gaps):
        following = gaps[index + 1][0] if index + 1 < len(gaps) else wave.time[-1]
        during = (wave.time >= start) & (wave.time < following)
        peak = float(np.max(wave["drain"][during]))
        back = measure.return_time(power_time, power, settled, stop, following, RETURN_TOLERANCE_DB)
        room = following - stop
        readings.append((start, (stop - start) / PERIOD, peak, (room if back is None else back) / PERIOD,
                         back is None))
    return readings


def gaps(folder):
    """Drain peak over every gap and the slowest return of the output power, with a table of each gap."""
    readings = gap_readings(load(folder / GAP_RECORD, ("envelope", "drain", "out")))
    lines = ["start_ns length_periods phase drain_peak_v return_periods"]
    for start, length, peak, back, missing in readings:
        phase = "positive" if (start / PERIOD) % 1 < 0.5 else "negative"
        lines.append(f"{start * 1e9:.3f} {length:.2f} {phase} {peak:.4f} {back:.1f}{' not_back' if missing else ''}")
    (folder / GAP_TABLE).write_text("\n".join(lines) + "\n")
    return {
        "gap_peak_v": max(peak for _, _, peak, _, _ in readings),
        "gap_return_periods": max(back for _, _, _, back, _ in readings),
        "gap_count": len(readings),
    }


BENCHES = {
    "drive": lambda folder: drive(folder, parameter("vdd"), at_test_condition()),
    "level": lambda folder: level(folder, parameter("vdd")),
    "pa": lambda folder: {**pa(folder, parameter("vdd"), parameter("vdrain")), **stress(folder)},
    "modes": lambda folder: {**stress(folder, MODE_RECORDS), **powerup(folder, parameter("vdd"))},
    "gaps": lambda folder: {**gaps(folder), **stress(folder)},
    "rest": lambda folder: rest(folder, parameter("vdd")),
    "startup": lambda folder: startup(folder, parameter("vdd")),
    "reference_startup": reference_startup,
    "reference_loop": reference_loop,
}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(arguments):
    if not arguments or arguments[0] not in BENCHES or len(arguments) > 2:
        print(f"usage: python3 -m classe.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    try:
        folder = Path(arguments[1]) if len(arguments) > 1 else Path(environment("dir"))
        figures = BENCHES[arguments[0]](folder)
    except (MeasureError, WaveformError) as error:
        print(f"{arguments[0]}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
