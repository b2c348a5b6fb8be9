import re
from pathlib import Path

import numpy as np
import pytest

from classe import post
from signals import PERIOD, clock

SUPPLY = 3.3


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.10e")


def bits(time, code_at, names):
    codes = np.array([code_at(moment) for moment in time])
    return {name: SUPPLY * ((codes >> index) & 1) for index, name in enumerate(names)}


# drive: codes held for four periods each, 0 to 7 in a whole sweep; gate duty rises 1.45 points a
# code from 45.4%
HOLD = 4 * PERIOD
DRIVE_START = 2 * PERIOD
GATE_PHASE = PERIOD / 4
EDGES = (40e-12,) * 4


def pulses(time, duty, delay, rise, fall):
    """Gate pulses with linear edges, rising through half height at n PERIOD + delay, duty periods wide there."""
    phase = (time - delay + PERIOD / 4) % PERIOD - PERIOD / 4
    share = np.minimum((phase + rise / 2) / rise, (duty * PERIOD + fall / 2 - phase) / fall)
    return SUPPLY * np.clip(share, 0, 1)


def drive_columns(offsets=(0.0, 0.002, -0.003, 0.001), delays=(0.0, 2e-12, -1e-12, 4e-12), codes=range(8),
                  rises=EDGES, falls=EDGES, slow=None, base=0.454, step=0.0145):
    """The drive bench's table for a run that holds codes in turn; slow = (code, factor) stretches that code's edges."""
    codes = np.asarray(codes)
    time = np.arange(0, DRIVE_START + len(codes) * HOLD, 1e-12)
    code = codes[np.clip((time - DRIVE_START) // HOLD, 0, len(codes) - 1).astype(int)]
    columns = {"time": time, **{f"trim{bit}": SUPPLY * ((code >> bit) & 1) for bit in range(3)}}
    duty = base + step * code
    stretch = 1.0 if slow is None else np.where(code == slow[0], slow[1], 1.0)
    for index, (offset, delay) in enumerate(zip(offsets, delays)):
        columns[f"gate{index}"] = pulses(time, duty + offset, GATE_PHASE + delay, rises[index] * stretch, falls[index] * stretch)
    return columns


def write_drive(folder, columns, test_columns=None):
    write(folder / "drive.txt", columns)
    write(folder / "drive_test.txt", columns if test_columns is None else test_columns)


def test_drive_figures(tmp_path):
    write_drive(tmp_path, drive_columns())
    figures = post.drive(tmp_path, SUPPLY, at_test=True)
    # code 3 gives 49.75% on average, code 4 51.2%
    assert figures["trim_code"] == 3
    assert figures["duty_pct"] == pytest.approx(49.75, abs=0.05)
    assert figures["duty_error_pts"] == pytest.approx(0.55, abs=0.05)
    assert figures["duty_untrimmed_pts"] == pytest.approx(1.4, abs=0.05)
    # falling edges carry each gate's duty offset as well as its delay
    assert figures["skew_ps"] == pytest.approx(6.6 + 7.9, abs=0.3)
    assert figures["trim_span_pts"] == pytest.approx(10.15, abs=0.05)
    assert figures["trim_step_max_pts"] == pytest.approx(1.45, abs=0.05)
    # the two ends: code 0's mean of 45.4% and code 7's of 55.55%
    assert figures["trim_low_pct"] == pytest.approx(45.4, abs=0.05)
    assert figures["trim_high_pct"] == pytest.approx(55.55, abs=0.05)
    assert figures["half_step_pts"] == pytest.approx(0.725, abs=0.03)
    # 10% to 90% of a 40 ps linear edge
    assert figures["gate_rise_ps"] == pytest.approx(32, abs=0.1)
    assert figures["gate_fall_ps"] == pytest.approx(32, abs=0.1)


def test_drive_worst_gate_in_either_order(tmp_path):
    offsets = (0.0, 0.009, -0.002, 0.001)
    write_drive(tmp_path, drive_columns(offsets=offsets))
    forward = post.drive(tmp_path, SUPPLY, at_test=True)
    write_drive(tmp_path, drive_columns(offsets=offsets[::-1]))
    backward = post.drive(tmp_path, SUPPLY, at_test=True)
    assert forward["trim_code"] == backward["trim_code"] == 3
    assert forward["duty_error_pts"] == pytest.approx(backward["duty_error_pts"], abs=0.01)
    assert forward["duty_error_pts"] == pytest.approx(0.65, abs=0.05)


RISES = (60e-12, 90e-12, 70e-12, 80e-12)
FALLS = (110e-12, 100e-12, 130e-12, 120e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_drive_edge_times_are_the_worst_gate_in_either_order(tmp_path, order):
    write_drive(tmp_path, drive_columns(rises=RISES[::order], falls=FALLS[::order]))
    figures = post.drive(tmp_path, SUPPLY, at_test=True)
    assert figures["gate_rise_ps"] == pytest.approx(0.8 * 90, abs=0.1)
    assert figures["gate_fall_ps"] == pytest.approx(0.8 * 130, abs=0.1)


def test_drive_edge_times_are_read_at_the_corner_at_the_test_code(tmp_path):
    # the corner's edges are 1.5 times slower, and code 4 twice as slow again
    corner = drive_columns(codes=(2, 3, 4), rises=[1.5 * rise for rise in RISES], falls=[1.5 * fall for fall in FALLS],
                           slow=(4, 2.0))
    write_drive(tmp_path, corner, test_columns=drive_columns(rises=RISES, falls=FALLS))
    figures = post.drive(tmp_path, SUPPLY, at_test=False)
    assert figures["trim_code"] == 3
    assert figures["gate_rise_ps"] == pytest.approx(1.2 * 90, abs=0.2)
    assert figures["gate_fall_ps"] == pytest.approx(1.2 * 130, abs=0.2)


@pytest.mark.parametrize("code, held", [(3, [2, 3, 4]), (4, [3, 4, 5]), (5, [4, 5, 6]), (6, [4, 5, 6, 7]),
                                        (2, [1, 2, 3, 4]), (0, [0, 1, 2, 3, 4]), (7, [4, 5, 6, 7])])
def test_corner_codes(code, held):
    assert post.corner_codes(code) == held


def test_drive_at_a_corner_reads_the_held_codes(tmp_path):
    # every code runs 1.45 points longer at the corner, and the deck holds codes 2, 3 and 4
    corner = drive_columns(offsets=(0.0145,) * 4, codes=(2, 3, 4))
    write_drive(tmp_path, corner, test_columns=drive_columns(offsets=(0.0,) * 4))
    figures = post.drive(tmp_path, SUPPLY, at_test=False)
    assert figures["trim_code"] == 3
    assert figures["duty_pct"] == pytest.approx(51.2, abs=0.05)
    assert figures["duty_error_pts"] == pytest.approx(1.2, abs=0.05)
    assert figures["duty_untrimmed_pts"] == pytest.approx(2.65, abs=0.05)
    assert figures["half_step_pts"] == pytest.approx(0.725, abs=0.03)
    # the span is the test condition's own, 7 steps of 1.45 points
    assert figures["trim_span_pts"] == pytest.approx(10.15, abs=0.05)
    assert figures["trim_step_max_pts"] == pytest.approx(1.45, abs=0.05)


# codes 3 and 4 an equal 0.725 points either side of 50%
TIE_BASE = 0.5 - 0.0145 * 3.5


@pytest.mark.parametrize("shift, tied_error, error", [(0.005, 1.425, 0.525), (-0.005, 1.525, 1.525)])
def test_drive_holds_both_codes_of_a_tie_in_either_order(tmp_path, shift, tied_error, error):
    # at the corner every code runs 0.5 points longer or shorter, so the longer or the shorter tied code is the worse
    corner = drive_columns(offsets=[offset + shift for offset in (0.0, 0.002, -0.003, 0.001)], codes=(2, 3, 4),
                           base=TIE_BASE)
    write_drive(tmp_path, corner, test_columns=drive_columns(base=TIE_BASE))
    figures = post.drive(tmp_path, SUPPLY, at_test=False)
    assert figures["trim_code"] == 3
    assert figures["duty_error_pts"] == pytest.approx(error, abs=0.05)
    assert figures["duty_error_tied_pts"] == pytest.approx(tied_error, abs=0.05)


@pytest.mark.parametrize("apart, tied", [(0.0035, [3, 4]), (0.0045, [4])])
def test_tied_codes_are_those_within_the_window(tmp_path, apart, tied):
    # code 3 lies (0.0145 + apart) / 2 under 50% and code 4 (0.0145 - apart) / 2 over it
    write(tmp_path / "sweep.txt", drive_columns(offsets=(0.0,) * 4, base=0.5 - 0.0145 * 3.5 - apart / 2))
    readings = post.duty_sweep(tmp_path / "sweep.txt", SUPPLY)
    assert post.tied_codes(readings) == tied


def test_drive_without_a_tie_reads_the_chosen_code(tmp_path):
    write_drive(tmp_path, drive_columns())
    figures = post.drive(tmp_path, SUPPLY, at_test=True)
    assert figures["duty_error_tied_pts"] == figures["duty_error_pts"]


def test_drive_refuses_a_tie_that_the_corner_does_not_hold(tmp_path):
    # steps of 0.1 point put every code within the window of code 3, and the corner holds 2 to 4 only
    test = drive_columns(offsets=(0.0,) * 4, base=0.497, step=0.001)
    write_drive(tmp_path, drive_columns(offsets=(0.0,) * 4, base=0.497, step=0.001, codes=(2, 3, 4)), test_columns=test)
    with pytest.raises(post.MeasureError, match="tie with code 3"):
        post.drive(tmp_path, SUPPLY, at_test=False)


@pytest.mark.parametrize("codes", [range(8), (3, 4, 5), (2, 3)])
def test_drive_at_a_corner_refuses_other_codes(tmp_path, codes):
    write_drive(tmp_path, drive_columns(codes=codes), test_columns=drive_columns())
    with pytest.raises(post.MeasureError, match=r"not \[2, 3, 4\]"):
        post.drive(tmp_path, SUPPLY, at_test=False)


def test_drive_needs_every_code(tmp_path):
    columns = drive_columns()
    keep = columns["time"] < DRIVE_START + 7 * HOLD
    write_drive(tmp_path, {name: values[keep] for name, values in columns.items()})
    with pytest.raises(post.MeasureError, match=r"not \[0, 1, 2, 3, 4, 5, 6, 7\]"):
        post.drive(tmp_path, SUPPLY, at_test=True)


def pa_columns(drain_supply=1.5, amplitude=0.8, duty_code=5, cap_code=2):
    time = np.arange(0, 30 * PERIOD, 2e-12)
    angle = 2 * np.pi * time / PERIOD
    columns = {
        "time": time,
        "out": amplitude * np.sin(angle) + 0.08 * np.cos(2 * angle) + 0.1 * np.sin(3 * angle),
        # the drain falls through 0.3 V as the gates rise
        "drain": drain_supply * (1 - np.cos(angle)) + 0.3,
        "source": 0.632 * np.sin(angle),
        "rf_in": 0.5 * np.sin(angle),
        "idrain": np.full_like(time, -8e-3),
        "idrive": np.full_like(time, -2e-3),
    }
    columns.update(bits(time, lambda moment: duty_code, ("trim0", "trim1", "trim2")))
    columns.update(bits(time, lambda moment: cap_code, ("ctrim0", "ctrim1", "ctrim2")))
    for index in range(4):
        columns[f"gate{index}"] = clock(time, 0.5, delay=-0.02 * PERIOD * index)
    return columns


def write_shunt(folder, capacitance=0.75e-12, conductance=2e-4, load=complex(1 / 307.1, -2e-3),
                frequency=433.92e6):
    """The probe's reading on a core of known admittance beside a load network of known admittance."""
    core = complex(conductance, 2 * np.pi * frequency * capacitance)
    drain = 1 / (core + load)
    current = drain * load
    with open(folder / "shunt.txt", "w") as handle:
        handle.write("frequency drain_re drain_im load_re load_im\n")
        handle.write(f"{frequency:.10e} {drain.real:.10e} {drain.imag:.10e} {current.real:.10e} {current.imag:.10e}\n")


def write_pa(folder, columns, **shunt):
    write(folder / "pa.txt", columns)
    write_shunt(folder, **shunt)


def test_pa_figures(tmp_path):
    write_pa(tmp_path, pa_columns())
    figures = post.pa(tmp_path, SUPPLY, 1.5)
    output = 0.8 ** 2 / 100
    input_power = np.mean(0.5 * np.sin(np.linspace(0, 2 * np.pi, 100001)) ** 2 * (0.632 - 0.5) / 50)
    assert figures["pout_dbm"] == pytest.approx(10 * np.log10(output / 1e-3), abs=0.01)
    assert figures["drain_efficiency_pct"] == pytest.approx(100 * output / 12e-3, rel=1e-3)
    assert figures["supply_power_mw"] == pytest.approx(12e-3 * 1e3 + 2e-3 * 3.3e3, rel=1e-3)
    assert figures["pae_pct"] == pytest.approx(100 * (output - input_power) / (12e-3 + 6.6e-3), rel=2e-3)
    assert figures["vdrain_peak_v"] == pytest.approx(3.3, abs=1e-3)
    assert figures["trim_code"] == 5
    assert figures["ctrim_code"] == 2
    assert figures["duty_pct"] == pytest.approx(50.0, abs=0.05)
    assert figures["shunt_pf"] == pytest.approx(0.75, rel=1e-6)
    assert figures["harmonic2_dbc"] == pytest.approx(20 * np.log10(0.08 / 0.8), abs=0.01)
    assert figures["harmonic3_dbc"] == pytest.approx(20 * np.log10(0.1 / 0.8), abs=0.01)


def test_shunt_capacitance_leaves_out_the_load(tmp_path):
    # a resonant load and a lossy core: only the core's susceptance counts
    write_shunt(tmp_path, capacitance=0.655e-12, conductance=1e-3, load=complex(2e-3, 5e-3))
    assert post.shunt_capacitance(tmp_path / "shunt.txt") == pytest.approx(0.655e-12, rel=1e-6)


def test_shunt_capacitance_at_another_frequency(tmp_path):
    write_shunt(tmp_path, capacitance=0.8e-12, frequency=1e6)
    assert post.shunt_capacitance(tmp_path / "shunt.txt") == pytest.approx(0.8e-12, rel=1e-6)


def test_shunt_capacitance_refuses_a_short_reading(tmp_path):
    (tmp_path / "shunt.txt").write_text("frequency drain_re drain_im load_re\n4.3392e8 1 0 0\n")
    with pytest.raises(post.WaveformError, match="load_im"):
        post.shunt_capacitance(tmp_path / "shunt.txt")


def test_pa_needs_the_shunt_reading(tmp_path):
    write(tmp_path / "pa.txt", pa_columns())
    with pytest.raises(post.WaveformError, match="shunt.txt"):
        post.pa(tmp_path, SUPPLY, 1.5)


def test_pa_turn_on_is_the_worst_gate_in_percent(tmp_path):
    write_pa(tmp_path, pa_columns())
    figures = post.pa(tmp_path, SUPPLY, 1.5)
    # gate k rises 0.02 k periods before the drain minimum; the last gate sees the most voltage
    rise = -0.06 + 40e-12 / PERIOD * (0.8 / SUPPLY - 0.5)
    expected = 1.5 * (1 - np.cos(2 * np.pi * rise)) + 0.3
    assert figures["turn_on_pct"] == pytest.approx(100 * expected / 1.5, rel=0.01)


def test_pa_refuses_a_supply_that_delivers_nothing(tmp_path):
    columns = pa_columns()
    columns["idrain"] = -columns["idrain"]
    write_pa(tmp_path, columns)
    with pytest.raises(post.MeasureError, match="positive"):
        post.pa(tmp_path, SUPPLY, 1.5)


def test_startup_settle(tmp_path):
    time = np.arange(0, 40 * PERIOD, 2e-12)
    duty = np.where(time < 12 * PERIOD, 0.2, 0.5)
    write(tmp_path / "startup.txt", {"time": time, "out": clock(time, duty)})
    figures = post.startup(tmp_path, SUPPLY)
    assert figures["settle_us"] == pytest.approx(12 * PERIOD * 1e6, abs=1e-5)


def test_drive_needs_the_test_sweep(tmp_path):
    write(tmp_path / "drive.txt", drive_columns())
    with pytest.raises(post.WaveformError, match="drive_test.txt"):
        post.drive(tmp_path, SUPPLY, at_test=True)


def test_drive_refuses_a_garbled_corner(tmp_path):
    write(tmp_path / "drive_test.txt", drive_columns())
    (tmp_path / "drive.txt").write_text((Path(__file__).parent / "cases" / "garbled_row.txt").read_text())
    with pytest.raises(post.WaveformError, match="not all numbers"):
        post.drive(tmp_path, SUPPLY, at_test=False)


def at_corner(monkeypatch, vdd="3.3", vdrain="1.5", temp="27"):
    for name, value in (("VDD", vdd), ("VDRAIN", vdrain), ("TEMP", temp)):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)


def test_main_fails_on_a_missing_file(tmp_path, capsys, monkeypatch):
    at_corner(monkeypatch)
    assert post.main(["drive", str(tmp_path)]) == 1
    assert "no such waveform file" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["VDD", "VDRAIN", "TEMP"])
def test_main_fails_without_the_corner(tmp_path, capsys, monkeypatch, name):
    at_corner(monkeypatch)
    monkeypatch.delenv(f"SIGNOFF_{name}")
    write_drive(tmp_path, drive_columns())
    assert post.main(["drive", str(tmp_path)]) == 1
    assert f"SIGNOFF_{name}" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    at_corner(monkeypatch)
    write_drive(tmp_path, drive_columns())
    assert post.main(["drive", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "trim_code = 3" in lines
    assert any(line.startswith("trim_span_pts = ") for line in lines)
    assert all(" = " in line for line in lines)


def test_main_holds_a_corner_to_its_codes(tmp_path, capsys, monkeypatch):
    # a whole sweep where the deck should have held codes 2 to 4 fails, at another supply or temperature
    at_corner(monkeypatch, temp="85")
    write_drive(tmp_path, drive_columns())
    assert post.main(["drive", str(tmp_path)]) == 1
    assert "not [2, 3, 4]" in capsys.readouterr().err
    write_drive(tmp_path, drive_columns(codes=(2, 3, 4)), test_columns=drive_columns())
    assert post.main(["drive", str(tmp_path)]) == 0


def test_main_refuses_an_unknown_bench():
    assert post.main(["nobench"]) == 2


def test_search_and_post_share_the_switch_threshold():
    # the capacitance search in the deck and the pa figures read turn-on at the same gate level
    deck = (Path(__file__).parent.parent / "benches" / "trim_search.inc").read_text()
    found = re.search(r"^\.param switch_threshold=(\S+)", deck, re.M)
    assert found, "trim_search.inc sets no switch_threshold"
    assert float(found.group(1)) == post.SWITCH_THRESHOLD


def test_half_step_takes_the_larger_neighbour_in_either_order():
    duties = [0.45, 0.47, 0.48, 0.495, 0.50, 0.52, 0.53, 0.56]
    assert post.half_step(duties, 3) == pytest.approx(0.75)
    assert post.half_step(duties[::-1], 4) == pytest.approx(0.75)
    assert post.half_step(duties, 0) == pytest.approx(1.0)
    assert post.half_step(duties, 7) == pytest.approx(1.5)
    with pytest.raises(post.MeasureError):
        post.half_step([0.5], 0)


# level: drive_columns' whole sweep finds code 3 (49.75% on average); each level holds it for 12
# periods with every gate moved by the level's shift
LEVEL_SPAN = 12 * PERIOD
RUN_RISE = 5e-9


def level_columns(shift, dbm, code=3, offsets=(0.0, 0.002, -0.003, 0.001), dip=3.3, run_rise=RUN_RISE):
    time = np.arange(0, LEVEL_SPAN, 1e-12)
    columns = {"time": time, **bits(time, lambda moment: code, ("trim0", "trim1", "trim2"))}
    columns["source"] = 0.632 * 10 ** (dbm / 20) * np.sin(2 * np.pi * time / PERIOD)
    duty = 0.454 + 0.0145 * code + shift
    for index, offset in enumerate(offsets):
        columns[f"gate{index}"] = pulses(time, duty + offset, GATE_PHASE, 40e-12, 40e-12)
    run = SUPPLY * np.clip((time - run_rise) / 100e-12 + 0.5, 0, 1)
    # a 1 ns dip to the given level 8 periods in
    columns["run_out"] = np.where(np.abs(time - 8 * PERIOD) < 0.5e-9, np.minimum(run, dip), run)
    return columns


def write_level(folder, low, high):
    write(folder / "drive_test.txt", drive_columns())
    write(folder / "level_low.txt", low)
    write(folder / "level_high.txt", high)


def test_level_figures(tmp_path):
    write_level(tmp_path, level_columns(-0.009, -2, dip=3.0), level_columns(0.008, 2, dip=3.2))
    figures = post.level(tmp_path, SUPPLY)
    assert figures["trim_code"] == 3
    assert figures["input_low_dbm"] == pytest.approx(-2.0, abs=0.01)
    assert figures["input_high_dbm"] == pytest.approx(2.0, abs=0.01)
    assert figures["duty_low_pct"] == pytest.approx(49.75 - 0.9, abs=0.05)
    assert figures["duty_high_pct"] == pytest.approx(49.75 + 0.8, abs=0.05)
    # gate 2 is the shortest, gate 1 the longest
    assert figures["duty_error_low_pts"] == pytest.approx(0.25 + 0.3 + 0.9, abs=0.05)
    assert figures["duty_error_high_pts"] == pytest.approx(-0.25 + 0.2 + 0.8, abs=0.05)
    assert figures["run_low_low_pct"] == pytest.approx(100 * 3.0 / 3.3, abs=0.01)
    assert figures["run_low_high_pct"] == pytest.approx(100 * 3.2 / 3.3, abs=0.01)
    assert figures["run_low_pct"] == pytest.approx(100 * 3.0 / 3.3, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_level_takes_the_worst_gate_and_the_lower_run_in_either_order(tmp_path, order):
    offsets = (0.0, 0.006, -0.002, 0.001)[::order]
    low, high = level_columns(-0.004, -2, offsets=offsets, dip=3.1), level_columns(0.004, 2, offsets=offsets, dip=2.9)
    write_level(tmp_path, low, high)
    figures = post.level(tmp_path, SUPPLY)
    assert figures["duty_error_low_pts"] == pytest.approx(0.25 + 0.2 + 0.4, abs=0.05)
    assert figures["duty_error_high_pts"] == pytest.approx(-0.25 + 0.6 + 0.4, abs=0.05)
    assert figures["run_low_pct"] == pytest.approx(100 * 2.9 / 3.3, abs=0.01)


def test_level_refuses_another_code(tmp_path):
    write_level(tmp_path, level_columns(0.0, -2), level_columns(0.0, 2, code=4))
    with pytest.raises(post.MeasureError, match="not the test code 3"):
        post.level(tmp_path, SUPPLY)


def test_level_refuses_the_wrong_input_level(tmp_path):
    # the low record driven at 0 dBm, as if the deck had not changed the source
    write_level(tmp_path, level_columns(0.0, 0), level_columns(0.0, 2))
    with pytest.raises(post.MeasureError, match="not -2 dBm"):
        post.level(tmp_path, SUPPLY)


def test_level_fails_when_run_never_rises(tmp_path):
    write_level(tmp_path, level_columns(0.0, -2, run_rise=2 * LEVEL_SPAN), level_columns(0.0, 2))
    with pytest.raises(post.MeasureError, match="run never rises at -2 dBm"):
        post.level(tmp_path, SUPPLY)


def test_level_needs_both_records(tmp_path):
    write_level(tmp_path, level_columns(0.0, -2), level_columns(0.0, 2))
    (tmp_path / "level_high.txt").unlink()
    with pytest.raises(post.WaveformError, match="level_high.txt"):
        post.level(tmp_path, SUPPLY)


def test_level_refuses_a_garbled_record(tmp_path):
    write_level(tmp_path, level_columns(0.0, -2), level_columns(0.0, 2))
    (tmp_path / "level_low.txt").write_text((Path(__file__).parent / "cases" / "garbled_row.txt").read_text())
    with pytest.raises(post.WaveformError, match="not all numbers"):
        post.level(tmp_path, SUPPLY)


# rest: RF stops at 8.25 periods; the chain's latency is about one period, so the pulse in progress
# rises at 9.1 periods, and the record runs to 20 periods
LOSS = 8.25 * PERIOD
IN_PROGRESS = 9.1 * PERIOD
REST_SPAN = 20 * PERIOD
RUN_FALL = 6e-9


def gate_pulse(time, start, width, height=SUPPLY, edge=40e-12):
    """A trapezoid whose half-height crossings are start and start + width."""
    rise = (time - start) / edge + 0.5
    fall = (start + width - time) / edge + 0.5
    return height * np.clip(np.minimum(rise, fall), 0, 1)


def rest_columns(stretches=(0.0,) * 4, bumps=(0.0,) * 4, runt=None):
    """The rest record; runt = (gate, delay after the pulse in progress ends, height)."""
    time = np.arange(0, REST_SPAN, 1e-12)
    columns = {"time": time, "envelope": np.clip(1 - (time - LOSS) / 200e-12, 0, 1)}
    for index, (stretch, bump) in enumerate(zip(stretches, bumps)):
        gate = sum(gate_pulse(time, (count + 0.1) * PERIOD, PERIOD / 2) for count in range(9))
        gate = gate + gate_pulse(time, IN_PROGRESS, PERIOD / 2 + stretch)
        # a small kick 5 ns after the loss
        gate = gate + bump * np.exp(-(((time - LOSS - 5e-9) / 0.3e-9) ** 2))
        if runt is not None and runt[0] == index:
            gate = gate + gate_pulse(time, IN_PROGRESS + PERIOD / 2 + stretch + runt[1], 0.4e-9, runt[2], 100e-12)
        columns[f"gate{index}"] = gate
    columns["run_out"] = SUPPLY * np.clip((LOSS + 200e-12 + RUN_FALL - time) / 100e-12 + 0.5, 0, 1)
    return columns


STRETCHES = (-60e-12, -20e-12, -90e-12, -40e-12)
BUMPS = (0.004, 0.012, 0.007, 0.009)


@pytest.mark.parametrize("order", [1, -1])
def test_rest_figures_take_the_worst_gate_in_either_order(tmp_path, order):
    write(tmp_path / "rest.txt", rest_columns(STRETCHES[::order], BUMPS[::order]))
    figures = post.rest(tmp_path, SUPPLY)
    assert figures["loss_stretch_ps"] == pytest.approx(-20, abs=0.5)
    assert figures["gate_rest_v"] == pytest.approx(0.012, abs=1e-4)
    assert figures["pulses_after_loss"] == 0
    assert figures["run_fall_ns"] == pytest.approx(6.0, abs=0.01)


def test_rest_reads_a_long_pulse_in_progress(tmp_path):
    write(tmp_path / "rest.txt", rest_columns((0.0, 0.0, 120e-12, 0.0)))
    assert post.rest(tmp_path, SUPPLY)["loss_stretch_ps"] == pytest.approx(120, abs=0.5)


@pytest.mark.parametrize("delay", [1e-9, 2e-9, 3e-9])
@pytest.mark.parametrize("height", [1.0, 2.5])
def test_rest_catches_a_runt_after_the_pulse_in_progress(tmp_path, delay, height):
    write(tmp_path / "rest.txt", rest_columns(STRETCHES, BUMPS, runt=(2, delay, height)))
    figures = post.rest(tmp_path, SUPPLY)
    assert figures["gate_rest_v"] == pytest.approx(height, abs=0.01)
    assert figures["pulses_after_loss"] == (1 if height > SUPPLY / 2 else 0)
    # the pulse in progress is still gate 1's, not the runt
    assert figures["loss_stretch_ps"] == pytest.approx(-20, abs=0.5)


def test_rest_catches_a_pulse_in_progress_that_rises_again(tmp_path):
    # gate 3 falls through half height, stops at 0.6 V and climbs back to 1.2 V before it rests
    columns = rest_columns(STRETCHES, BUMPS)
    time = columns["time"]
    end = IN_PROGRESS + PERIOD / 2 - 40e-12
    shelf = np.where((time > end) & (time < end + 1e-9), 0.6 + 0.6 * np.clip((time - end - 0.2e-9) / 0.2e-9, 0, 1), 0)
    columns["gate3"] = np.maximum(columns["gate3"], shelf)
    write(tmp_path / "rest.txt", columns)
    assert post.rest(tmp_path, SUPPLY)["gate_rest_v"] == pytest.approx(1.2, abs=0.01)


def test_rest_fails_without_a_pulse_after_the_loss(tmp_path):
    columns = rest_columns()
    columns["gate1"] = np.where(columns["time"] > LOSS, 0.0, columns["gate1"])
    write(tmp_path / "rest.txt", columns)
    with pytest.raises(post.MeasureError, match="gate1: no pulse rises"):
        post.rest(tmp_path, SUPPLY)


def test_rest_fails_when_run_stays_high(tmp_path):
    columns = rest_columns()
    columns["run_out"] = np.full_like(columns["time"], SUPPLY)
    write(tmp_path / "rest.txt", columns)
    with pytest.raises(post.MeasureError, match="run does not fall"):
        post.rest(tmp_path, SUPPLY)


def test_rest_fails_when_rf_never_stops(tmp_path):
    columns = rest_columns()
    columns["envelope"] = np.ones_like(columns["time"])
    write(tmp_path / "rest.txt", columns)
    with pytest.raises(post.MeasureError, match="envelope falls 0 times"):
        post.rest(tmp_path, SUPPLY)


def test_rest_needs_its_record(tmp_path):
    with pytest.raises(post.WaveformError, match="rest.txt: no such waveform file"):
        post.rest(tmp_path, SUPPLY)


def test_rest_refuses_a_garbled_record(tmp_path):
    (tmp_path / "rest.txt").write_text((Path(__file__).parent / "cases" / "garbled_row.txt").read_text())
    with pytest.raises(post.WaveformError, match="not all numbers"):
        post.rest(tmp_path, SUPPLY)


def test_rest_needs_run_in_its_record(tmp_path):
    columns = rest_columns()
    del columns["run_out"]
    write(tmp_path / "rest.txt", columns)
    with pytest.raises(post.WaveformError, match="no column run_out"):
        post.rest(tmp_path, SUPPLY)


def test_rest_post_and_deck_share_the_envelope_edge():
    deck = (Path(__file__).parent.parent / "benches" / "rest.sp").read_text()
    found = re.search(r"^venvelope envelope 0 pwl\(0 1 \{loss\} 1 \{loss\+(\d+)p\} 0\)", deck, re.M)
    assert found, "rest.sp has no envelope edge from {loss}"
    assert float(found.group(1)) * 1e-12 == pytest.approx(post.ENVELOPE_EDGE)


def startup_columns(reference_level=1.27):
    time = np.linspace(0, 1500e-9, 1501)
    rise = 1 - np.exp(-time / 40e-9)
    return {"time": time, "vbn": 1.5 * rise, "vbp": 1.2 * rise, "vbr": reference_level * rise}


def test_reference_startup_reads_the_latest_bias(tmp_path):
    columns = startup_columns()
    columns["vbr"] = 1.27 * (1 - np.exp(-columns["time"] / 80e-9))
    write(tmp_path / "reference_startup.txt", columns)
    settle = post.reference_startup(tmp_path)["settle_us"]
    assert settle == pytest.approx(0.080 * np.log(100), abs=0.002)


def test_reference_startup_fails_when_only_the_leg_resistor_biases_the_pools(tmp_path):
    write(tmp_path / "reference_startup.txt", startup_columns(reference_level=0.0))
    with pytest.raises(post.MeasureError, match="nothing started"):
        post.reference_startup(tmp_path)
