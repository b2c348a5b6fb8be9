import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from classe import blocks, post
from classe.blocks import BlockError
from classe.measure import MeasureError
from classe.waveform import WaveformError, load
from signals import PERIOD

CASES = Path(__file__).parent / "cases"
BENCHES = Path(__file__).parent.parent / "benches"


def case(folder, name, as_name):
    shutil.copy(CASES / name, folder / as_name)
    return folder


def write(path, columns):
    table = np.column_stack(list(columns.values()))
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, table, fmt="%.10e")


# Switch table and on-resistance

def test_switch_table_reads_the_grid(tmp_path):
    gate_volts, drain_volts, current = blocks.switch_table(case(tmp_path, "model_switch.txt", "model_switch.txt"))
    assert gate_volts.tolist() == [0.0, 1.65, 3.3]
    assert drain_volts.tolist() == [-1.0, 0.0, 0.05, 0.1]
    assert current.shape == (3, 4)
    # 0.1 S a volt of gate over 3.3 V, current positive into the drain
    assert current[2, 2] == pytest.approx(5.0000005e-3, rel=1e-6)
    assert current[1, 3] == pytest.approx(5.0000001e-3, rel=1e-6)
    # the drain diode at -1 V gives current out of the drain
    assert current[0, 0] == pytest.approx(-0.300000001, rel=1e-6)
    assert current[2, 0] == pytest.approx(-0.400000001, rel=1e-6)


@pytest.mark.parametrize("name", ["model_switch_cut.txt", "model_switch_garbled.txt", "shunt_absent.txt"])
def test_switch_table_refuses_a_bad_file(tmp_path, name):
    if name != "shunt_absent.txt":
        case(tmp_path, name, "model_switch.txt")
    with pytest.raises(BlockError):
        blocks.switch_table(tmp_path)


def test_on_resistance(tmp_path):
    assert blocks.on_resistance(case(tmp_path, "model_switch_ron.txt", "model_switch_ron.txt")) == pytest.approx(3.59837)


def test_on_resistance_refuses_a_garbled_or_missing_file(tmp_path):
    with pytest.raises(BlockError, match="no such file"):
        blocks.on_resistance(tmp_path)
    case(tmp_path, "model_switch_ron_garbled.txt", "model_switch_ron.txt")
    with pytest.raises(BlockError, match="cannot read"):
        blocks.on_resistance(tmp_path)


# Shunt capacitance

def test_shunt_table(tmp_path):
    codes, drain_volts, farads = blocks.shunt_table(case(tmp_path, "model_shunt.txt", "model_shunt.txt"))
    assert codes.tolist() == list(range(8))
    assert drain_volts.tolist() == [-0.6, 1.4]
    # 0.70 pF, 32 fF a code, -20 fF a volt, read through a drain voltage of 0.8+0.6j
    picofarads = farads * 1e12
    assert picofarads[0, 0] == pytest.approx(0.712, rel=1e-5)
    assert picofarads[3, 1] == pytest.approx(0.768, rel=1e-5)
    assert picofarads[7, 0] == pytest.approx(0.936, rel=1e-5)


@pytest.mark.parametrize("name", ["model_shunt_short.txt", "model_shunt_garbled.txt", "shunt_absent.txt"])
def test_shunt_table_refuses_a_bad_file(tmp_path, name):
    if name != "shunt_absent.txt":
        case(tmp_path, name, "model_shunt.txt")
    with pytest.raises(BlockError):
        blocks.shunt_table(tmp_path)


# Jitter

def test_jitter(tmp_path):
    figures = blocks.jitter(case(tmp_path, "noise.txt", "noise.txt"))
    assert figures["density_s2_hz"] * 1e35 == pytest.approx(1.85937)
    assert figures["floor_dbc_hz"] == pytest.approx(-161.605)
    # square root of density times half the carrier frequency, in fs
    assert figures["rms_estimate_s"] * 1e15 == pytest.approx(63.514, rel=1e-4)


def test_jitter_refuses_a_floor_that_does_not_follow(tmp_path):
    # twice the density is 3 dB above the floor printed
    with pytest.raises(MeasureError, match="does not follow"):
        blocks.jitter(case(tmp_path, "noise_mismatch.txt", "noise.txt"))


def test_jitter_refuses_a_garbled_or_missing_file(tmp_path):
    with pytest.raises(BlockError, match="no such file"):
        blocks.jitter(tmp_path)
    with pytest.raises(BlockError, match="cannot read"):
        blocks.jitter(case(tmp_path, "noise_garbled.txt", "noise.txt"))


# Gate timing from the drive bench's sweeps

HOLD = 4 * PERIOD
START = 2 * PERIOD
GATE_PHASE = PERIOD / 4


def gate(time, duty, delay, rise, fall, low, high):
    """Pulses with linear edges whose mid-swing crossings rise at n PERIOD + delay and fall duty periods later."""
    phase = (time - delay + PERIOD / 4) % PERIOD - PERIOD / 4
    share = np.minimum((phase + rise / 2) / rise, (duty * PERIOD + fall / 2 - phase) / fall)
    return low + (high - low) * np.clip(share, 0, 1)


def drive_columns(delays, rises, falls, offsets, low=0.0, high=3.3, first=0.454, codes=range(8)):
    codes = np.asarray(codes)
    time = np.arange(0, START + len(codes) * HOLD, 2e-12)
    code = codes[np.clip((time - START) // HOLD, 0, len(codes) - 1).astype(int)]
    columns = {"time": time}
    for bit in range(3):
        columns[f"trim{bit}"] = 3.3 * ((code >> bit) & 1)
    for index in range(4):
        duty = first + 0.0145 * code + offsets[index]
        columns[f"gate{index}"] = gate(time, duty, GATE_PHASE + delays[index], rises[index], falls[index], low, high)
    return columns


DELAYS = (0.0, 3e-12, -2e-12, 5e-12)
RISES = (60e-12, 70e-12, 80e-12, 90e-12)
FALLS = (100e-12, 110e-12, 120e-12, 130e-12)
OFFSETS = (0.0, 0.002, -0.003, 0.001)


def expected(code, delays, rises, falls, offsets, low, high, supply, first=0.454):
    """Crossings of supply/2 on gates swinging from low to high, relative to the gates' mean rising crossing."""
    shift = (supply / 2 - low) / (high - low) - 0.5
    rise = np.array(delays) + np.array(rises) * shift
    duty = first + 0.0145 * code + np.array(offsets)
    fall = np.array(delays) + duty * PERIOD - np.array(falls) * shift
    return {
        "duty": (fall - rise) / PERIOD,
        "rise_phase_s": rise - rise.mean(),
        "fall_phase_s": fall - rise.mean(),
        "rise_time_s": 0.8 * np.array(rises),
        "fall_time_s": 0.8 * np.array(falls),
    }


def check(reading, answer):
    assert reading["duty"] == pytest.approx(answer["duty"], abs=2e-5)
    # in ps
    for name in ("rise_phase_s", "fall_phase_s"):
        assert np.array(reading[name]) * 1e12 == pytest.approx(answer[name] * 1e12, abs=0.05)
    for name in ("rise_time_s", "fall_time_s"):
        assert np.array(reading[name]) * 1e12 == pytest.approx(answer[name] * 1e12, rel=1e-3)


def test_gate_timing(tmp_path):
    columns = drive_columns(DELAYS, RISES, FALLS, OFFSETS, low=0.2, high=3.2)
    write(tmp_path / "drive_test.txt", columns)
    write(tmp_path / "drive.txt", columns)
    timing = blocks.gate_timing(tmp_path, supply=3.3, at_test=True)
    # code 3 reads 49.9% on average at 1.65 V, code 4 51.3%
    assert timing["code"] == 3
    assert timing["codes"] == [2, 3, 4]
    for condition in ("test", "corner"):
        assert sorted(timing[condition]) == [2, 3, 4]
        for code in (2, 3, 4):
            check(timing[condition][code], expected(code, DELAYS, RISES, FALLS, OFFSETS, 0.2, 3.2, 3.3))
            assert timing[condition][code]["high_v"] == pytest.approx([3.2] * 4, abs=1e-6)


def test_gate_timing_follows_the_gates_in_either_order(tmp_path):
    forward = drive_columns(DELAYS, RISES, FALLS, OFFSETS)
    backward = drive_columns(DELAYS[::-1], RISES[::-1], FALLS[::-1], OFFSETS[::-1])
    write(tmp_path / "drive_test.txt", forward)
    write(tmp_path / "drive.txt", backward)
    timing = blocks.gate_timing(tmp_path, supply=3.3, at_test=True)
    check(timing["test"][3], expected(3, DELAYS, RISES, FALLS, OFFSETS, 0.0, 3.3, 3.3))
    check(timing["corner"][3], expected(3, DELAYS[::-1], RISES[::-1], FALLS[::-1], OFFSETS[::-1], 0.0, 3.3, 3.3))
    corner_rises = np.array(timing["corner"][3]["rise_time_s"]) * 1e12
    assert corner_rises == pytest.approx(np.array(timing["test"][3]["rise_time_s"][::-1]) * 1e12, rel=1e-3)


def test_gate_timing_reads_the_corner_at_the_test_code(tmp_path):
    # at the corner (3.0 V) every code runs 1.45 points longer and the gates swing to 2.9 V; the deck
    # holds only codes 2 to 4 there
    write(tmp_path / "drive_test.txt", drive_columns(DELAYS, RISES, FALLS, OFFSETS))
    corner = tuple(offset + 0.0145 for offset in OFFSETS)
    write(tmp_path / "drive.txt", drive_columns(DELAYS, RISES, FALLS, corner, high=2.9, codes=(2, 3, 4)))
    timing = blocks.gate_timing(tmp_path, supply=3.0, at_test=False)
    assert timing["code"] == 3
    assert sorted(timing["corner"]) == [2, 3, 4]
    for code in (2, 3, 4):
        check(timing["corner"][code], expected(code, DELAYS, RISES, FALLS, corner, 0.0, 2.9, 3.0))
    assert timing["corner"][3]["high_v"] == pytest.approx([2.9] * 4, abs=1e-6)


def test_gate_timing_leaves_out_a_pulse_cut_by_the_end_of_the_run(tmp_path):
    # the corner stops 0.2 periods after the last code's last rising edge, before its fall
    write(tmp_path / "drive_test.txt", drive_columns(DELAYS, RISES, FALLS, OFFSETS))
    corner = drive_columns(DELAYS, RISES, FALLS, OFFSETS, codes=(2, 3, 4))
    keep = corner["time"] < START + 3 * HOLD - PERIOD + GATE_PHASE + 0.2 * PERIOD
    write(tmp_path / "drive.txt", {name: values[keep] for name, values in corner.items()})
    timing = blocks.gate_timing(tmp_path, supply=3.3, at_test=False)
    check(timing["corner"][4], expected(4, DELAYS, RISES, FALLS, OFFSETS, 0.0, 3.3, 3.3))


def test_edge_timing_refuses_a_gate_that_stops_switching(tmp_path):
    # gate2 rises and then stays high, far from the end of the run
    rise = START + 5 * HOLD + 2 * PERIOD + GATE_PHASE + DELAYS[2]
    columns = drive_columns(DELAYS, RISES, FALLS, OFFSETS)
    columns["gate2"] = np.where(columns["time"] > rise + 0.1 * PERIOD, 3.3, columns["gate2"])
    write(tmp_path / "drive.txt", columns)
    wave = load(tmp_path / "drive.txt", post.GATES)
    with pytest.raises(MeasureError, match="no fall"):
        blocks.edge_timing(wave, rise - 0.3 * PERIOD, rise + 0.9 * PERIOD, 3.3)


@pytest.mark.parametrize("codes", [range(8), (3, 4, 5)])
def test_gate_timing_refuses_a_corner_with_other_codes(tmp_path, codes):
    write(tmp_path / "drive_test.txt", drive_columns(DELAYS, RISES, FALLS, OFFSETS))
    write(tmp_path / "drive.txt", drive_columns(DELAYS, RISES, FALLS, OFFSETS, codes=codes))
    with pytest.raises(MeasureError, match=r"not \[2, 3, 4\]"):
        blocks.gate_timing(tmp_path, supply=3.0, at_test=False)


def test_gate_timing_takes_the_test_condition_from_the_corner(tmp_path, monkeypatch):
    write(tmp_path / "drive_test.txt", drive_columns(DELAYS, RISES, FALLS, OFFSETS))
    write(tmp_path / "drive.txt", drive_columns(DELAYS, RISES, FALLS, OFFSETS, codes=(2, 3, 4)))
    for name, value in (("VDD", "3.0"), ("VDRAIN", "1.35"), ("TEMP", "85")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert sorted(blocks.gate_timing(tmp_path)["corner"]) == [2, 3, 4]
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(MeasureError, match="SIGNOFF_TEMP"):
        blocks.gate_timing(tmp_path)


@pytest.mark.parametrize("first, code, codes", [(0.5, 0, [0, 1]), (0.3985, 7, [6, 7])])
def test_gate_timing_clips_the_codes_at_the_ends(tmp_path, first, code, codes):
    columns = drive_columns(DELAYS, RISES, FALLS, OFFSETS, first=first)
    write(tmp_path / "drive_test.txt", columns)
    write(tmp_path / "drive.txt", columns)
    timing = blocks.gate_timing(tmp_path, supply=3.3, at_test=True)
    assert timing["code"] == code
    assert timing["codes"] == codes
    assert sorted(timing["corner"]) == codes


def test_gate_timing_takes_the_supply_from_the_corner(tmp_path, monkeypatch):
    columns = drive_columns(DELAYS, RISES, FALLS, OFFSETS)
    write(tmp_path / "drive_test.txt", columns)
    write(tmp_path / "drive.txt", columns)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        blocks.gate_timing(tmp_path)


def test_gate_timing_refuses_a_garbled_or_missing_file(tmp_path):
    write(tmp_path / "drive.txt", drive_columns(DELAYS, RISES, FALLS, OFFSETS))
    with pytest.raises(WaveformError, match="no such waveform file"):
        blocks.gate_timing(tmp_path, supply=3.3, at_test=True)
    case(tmp_path, "garbled_row.txt", "drive_test.txt")
    with pytest.raises(WaveformError, match="not all numbers"):
        blocks.gate_timing(tmp_path, supply=3.3, at_test=True)


# Decks and their corner

HEADER = """* ss_hot
.param MC_MM_SWITCH=0
.include /models/nokit.spice
.temp 85
.param vdd=3
.param vdrain=1.35
"""

NETLIST = """* The cells of bench model
* output_stage, extracted by Magic
.subckt output_stage in0 in1 in2 in3 ctrim0 ctrim1 ctrim2 gate0 gate1 gate2 gate3 drain vdrv vss
.ends output_stage

* squarer
.subckt squarer in out en vdrv vss
.ends squarer
"""

BODY = """* a deck
.include ../circuits/squarer.spice
.include ../circuits/pa_core.spice
.include load_network.spice
.param vdd=3.3
.control
set num_threads=1
.endc
.end
"""


@pytest.fixture
def corner(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(HEADER)
    netlist.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header, netlist


def test_assemble_takes_cells_from_the_netlist(corner):
    header, netlist = corner
    lines = blocks.assemble(BODY, header, netlist).splitlines()
    assert lines[:3] == ["* a deck", f".include {header}", f".include {netlist}"]
    assert not any("squarer.spice" in line or "pa_core.spice" in line for line in lines)
    assert ".subckt pa_core rf_in trim0 trim1 trim2 ctrim0 ctrim1 ctrim2 en drain vdrv vss" in lines
    assert f".include {BENCHES.resolve() / 'load_network.spice'}" in lines
    # the corner's parameters come after the deck's own, and the deck ends once
    assert lines.index(".param vdd=3") > lines.index(".param vdd=3.3")
    assert ".temp 85" in lines[lines.index(".param vdd=3.3"):]
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_assemble_moves_to_the_test_condition(corner):
    lines = blocks.assemble(BODY, *corner, condition=blocks.TEST).splitlines()
    # after the deck's own vdd, the corner's lines, then the test condition's
    tail = lines[lines.index(".param vdd=3.3") + 1:]
    assert tail.index(".param vdd=3.3") > tail.index(".param vdd=3")
    assert tail.index(".param vdrain=1.5") > tail.index(".param vdrain=1.35")
    assert tail.index(".temp 27") > tail.index(".temp 85")


def test_assemble_refuses_a_cell_that_the_netlist_lacks(corner):
    with pytest.raises(BlockError, match="duty_trim"):
        blocks.assemble(BODY.replace("squarer.spice", "duty_trim.spice"), *corner)


def test_assemble_needs_one_thread(corner):
    with pytest.raises(BlockError, match="num_threads"):
        blocks.assemble(BODY.replace("set num_threads=1\n", ""), *corner)


def fake_ngspice(folder, monkeypatch, script):
    tools = folder / "tools"
    tools.mkdir()
    tool = tools / "ngspice"
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def test_run_deck_writes_and_runs_the_deck(tmp_path, monkeypatch, corner):
    fake_ngspice(tmp_path, monkeypatch, 'echo "No. of Data Rows : 1"\necho "ron_ohm = 3.6" > out.txt\n')
    folder = blocks.run_deck("deck", BODY, tmp_path / "run", outputs=("out.txt",))
    assert (folder / "deck.sp").read_text().startswith("* a deck\n")
    assert (folder / "out.txt").read_text() == "ron_ohm = 3.6\n"
    assert "No. of Data Rows" in (folder / "deck.log").read_text()


@pytest.mark.parametrize("script, message", [
    ('echo "Error: unknown subckt: x1 squarer"\necho > out.txt\n', "ngspice reported"),
    ('echo "doAnalyses: TRAN:  Timestep too small"\necho > out.txt\n', "ngspice reported"),
    ("echo > out.txt\nexit 1\n", "exited with 1"),
    ('echo "No. of Data Rows : 1"\n', "wrote no out.txt"),
])
def test_run_deck_refuses_a_failed_run(tmp_path, monkeypatch, corner, script, message):
    fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(BlockError, match=message):
        blocks.run_deck("deck", BODY, tmp_path / "run", outputs=("out.txt",))


def test_run_deck_needs_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BlockError, match="SIGNOFF_HEADER"):
        blocks.run_deck("deck", BODY, tmp_path)


def test_cell_source(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    assert blocks.cell_source(netlist, "output_stage") == "extracted"
    assert blocks.cell_source(netlist, "squarer") == "schematic"
    with pytest.raises(BlockError):
        blocks.cell_source(netlist, "duty_trim")
    netlist.write_text(NETLIST.replace("extracted by Magic", "made somehow"))
    with pytest.raises(BlockError, match="cannot tell"):
        blocks.cell_source(netlist, "output_stage")


def test_held_pa_deck_holds_the_codes():
    body = blocks.held_pa_deck(5, 2)
    assert re.search(r"^\.param duty_code=5 cap_code=2$", body, re.M)
    for code in (8, -1, 2.0):
        with pytest.raises(BlockError):
            blocks.held_pa_deck(code, 3)


def wrdata_lines(deck):
    return [line.split() for line in (BENCHES / deck).read_text().splitlines() if line.startswith("wrdata ")]


def test_held_pa_writes_what_the_pa_bench_writes():
    # classe.post.pa reads both decks' pa.txt and shunt.txt
    assert wrdata_lines("model_pa.sp") == wrdata_lines("pa.sp")


def test_decks_write_what_the_readers_read():
    assert wrdata_lines("model_switch.sp") == [["wrdata", "model_switch.txt", "gate_volts", "drain_volts", "sweep_current"]]
    shunt = (BENCHES / "model_shunt.sp").read_text()
    assert 'echo "code drain_volts frequency current_re current_im drain_re drain_im" > model_shunt.txt' in shunt
    noise = (BENCHES / "noise.sp").read_text()
    assert noise.splitlines()[0].endswith("an estimate from .noise")
    assert 'echo "floor_dbc_hz = $&floor_dbc_hz" > noise.txt' in noise
    assert 'echo "jitter_density_s2_hz = $&jitter_density_s2_hz" >> noise.txt' in noise
    assert "print floor_dbc_hz" in noise
