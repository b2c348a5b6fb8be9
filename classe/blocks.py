"""Block simulations that give the class-E model its parameters, and the readers of their files."""

import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, post
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CIRCUITS = ROOT / "circuits"
PA_CORE = CIRCUITS / "pa_core.spice"

# test condition, at the corner's own process
TEST = {"vdd": 3.3, "vdrain": 1.5, "temp": 27.0}

DECK_MINUTES = 30

# How a command bench sees its corner (scratch command bench, signoff sim at tt): $SIGNOFF_HEADER
# and $SIGNOFF_NETLIST are paths to files in $SIGNOFF_DIR, not text. The header includes the
# corner's models and sets .option seed, .temp and a .param for vdd and vdrain. The netlist holds
# the cells listed in the bench's `cell`, the output stage as extracted by Magic and the rest as
# schematics, each under a comment line that says which. signoff's own decks repeat the header's
# .param lines after the deck, so the corner wins over a deck's defaults, and run_deck does the
# same. ngspice finds signoff's .spiceinit (ngbehavior=hsa) through SPICE_USERINIT_DIR. The command
# starts in the project's root, and its "name = number" lines are its figures.

# ngspice reports trouble in several forms, and a batch run can still exit 0
TROUBLE = re.compile(r"error|aborted|timestep too small|singular matrix|cannot|could not|not found", re.I)


class BlockError(Exception):
    pass


def corner_file(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BlockError(f"SIGNOFF_{name} is not set; run this from a signoff command bench")
    path = Path(value)
    if not path.is_file():
        raise BlockError(f"SIGNOFF_{name} names {path}, which is not a file")
    return path


def pa_core_subcircuit():
    return "\n".join(line for line in PA_CORE.read_text().splitlines()
                     if not line.strip().lower().startswith(".include"))


def netlist_cells(netlist):
    return {match.group(1).lower() for match in re.finditer(r"^\s*\.subckt\s+(\S+)", netlist.read_text(), re.I | re.M)}


def assemble(body, header, netlist, condition=None):
    """The deck body with the corner's header and cells in place of its own includes.

    Leaf cells come from the netlist, pa_core from circuits/pa_core.spice without its includes, and
    other includes are taken relative to benches/. The corner's parameters follow the body, so they
    win over the deck's defaults; condition then moves vdd, vdrain and temp.
    """
    lines = body.splitlines()
    if not lines or not lines[0].strip():
        raise BlockError("a deck needs a title line")
    if not re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", body, re.M):
        raise BlockError("the deck does not set num_threads=1")
    cells = netlist_cells(netlist)

    deck = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".end":
            continue
        if not words or words[0].lower() != ".include":
            deck.append(line)
            continue
        if len(words) != 2:
            raise BlockError(f"an include line that is not one path: {line!r}")
        target = (BENCHES / words[1].strip("'\"")).resolve()
        if target == PA_CORE:
            deck.append(pa_core_subcircuit())
        elif target.parent == CIRCUITS:
            if target.stem.lower() not in cells:
                raise BlockError(f"the deck needs cell {target.stem}, which {netlist} does not hold")
        elif target.is_file():
            deck.append(f".include {target}")
        else:
            raise BlockError(f"the deck includes {target}, which is not a file")

    deck += [line for line in header.read_text().splitlines() if line.startswith((".param", ".temp"))]
    if condition:
        deck += [f".param {name}={value:g}" for name, value in condition.items() if name != "temp"]
        if "temp" in condition:
            deck.append(f".temp {condition['temp']:g}")
    deck.append(".end")
    return "\n".join(deck) + "\n"


def run_deck(name, body, folder, outputs=(), condition=None, minutes=DECK_MINUTES):
    """Write folder/NAME.sp for the corner and run it in ngspice; NAME.log keeps the run's output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(assemble(body, corner_file("HEADER"), corner_file("NETLIST"), condition))
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, env=environment, timeout=60 * minutes)
    except FileNotFoundError:
        raise BlockError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BlockError(f"{deck}: ngspice ran past {minutes} minutes") from None

    trouble = [line.strip() for line in log.read_text(errors="replace").splitlines() if TROUBLE.search(line)]
    if result.returncode != 0:
        raise BlockError(f"{deck}: ngspice exited with {result.returncode}; see {log}")
    if trouble:
        raise BlockError(f"{deck}: ngspice reported {trouble[0]!r}; see {log}")
    for output in outputs:
        path = folder / output
        if not path.is_file() or path.stat().st_size == 0:
            raise BlockError(f"{deck}: ngspice wrote no {output}; see {log}")
    return folder


# Readers

def read_table(path, names):
    """Named columns of a table with a header line, as ngspice's wrdata or the decks' echo lines write it."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise BlockError(f"{path}: holds {len(lines)} lines, too few for a table")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name not in header]
    if missing or len(set(header)) != len(header):
        raise BlockError(f"{path}: the header {' '.join(header)} lacks {', '.join(missing) or 'unique names'}")
    if any(len(row) != len(header) for row in lines[1:]):
        raise BlockError(f"{path}: rows do not all have {len(header)} values")
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise BlockError(f"{path}: a row is not all numbers ({error})") from None
    if not np.all(np.isfinite(table)):
        raise BlockError(f"{path}: holds a value that is not finite")
    return {name: table[:, header.index(name)] for name in names}


def read_figures(path, names):
    """Figures from lines of the form 'name = number', each given exactly once."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        try:
            number = float(value)
        except ValueError:
            number = None
        if not equals or number is None or not np.isfinite(number) or name in found:
            raise BlockError(f"{path}: cannot read {line.strip()!r}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{path}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


def grid(path, outer, inner):
    """Outer and inner axes of a table swept inner-first, each checked to repeat exactly."""
    outer, inner = np.round(outer, 9), np.round(inner, 9)
    outer_axis = np.unique(outer)
    count = len(inner) // len(outer_axis)
    if count < 2 or count * len(outer_axis) != len(inner):
        raise BlockError(f"{path}: {len(inner)} rows do not make a grid of {len(outer_axis)} outer points")
    outer_rows, inner_rows = outer.reshape(-1, count), inner.reshape(-1, count)
    if (np.any(outer_rows != outer_rows[:, :1]) or np.any(np.diff(outer_rows[:, 0]) <= 0)
            or np.any(inner_rows != inner_rows[:1]) or np.any(np.diff(inner_rows[0]) <= 0)):
        raise BlockError(f"{path}: the rows are not a rising sweep repeated at each outer point")
    return outer_rows[:, 0], inner_rows[0]


def switch_table(folder):
    """(gate volts, drain volts, drain current in A[gate, drain]), current positive into the drain."""
    path = Path(folder) / "model_switch.txt"
    columns = read_table(path, ("gate_volts", "drain_volts", "sweep_current"))
    gate_volts, drain_volts = grid(path, columns["gate_volts"], columns["drain_volts"])
    # ngspice gives a source's current flowing into its positive node, here the drain side
    current = -columns["sweep_current"].reshape(len(gate_volts), len(drain_volts))
    return gate_volts, drain_volts, current


def on_resistance(folder):
    path = Path(folder) / "model_switch_ron.txt"
    ohms = read_figures(path, ("ron_ohm",))["ron_ohm"]
    if ohms <= 0:
        raise MeasureError(f"{path}: an on-resistance of {ohms:g} ohm")
    return ohms


def shunt_table(folder):
    """(codes, drain volts, capacitance in F[code, volts]) of the drain node at the carrier."""
    path = Path(folder) / "model_shunt.txt"
    columns = read_table(path, ("code", "drain_volts", "frequency", "current_re", "current_im", "drain_re", "drain_im"))
    codes, drain_volts = grid(path, columns["code"], columns["drain_volts"])
    if list(codes) != list(range(8)):
        raise BlockError(f"{path}: holds codes {codes.tolist()}, not 0 to 7")
    drain = columns["drain_re"] + 1j * columns["drain_im"]
    if np.any(columns["frequency"] <= 0) or np.any(drain == 0):
        raise MeasureError(f"{path}: a reading at no frequency or with no drain voltage")
    admittance = (columns["current_re"] + 1j * columns["current_im"]) / drain
    farads = admittance.imag / (2 * np.pi * columns["frequency"])
    return codes.astype(int), drain_volts, farads.reshape(len(codes), len(drain_volts))


def edge_timing(wave, start, stop, supply):
    """Per-gate edge phases, edge times and high level over the gate pulses that start in [start, stop].

    A pulse counts when its fall lies inside the window too. Phases are taken against the mean of
    the four gates' rising crossings of that pulse. Edge times run from 10% to 90% of each gate's
    own swing, between its low level (middle half of the low phase before) and its high level
    (middle half of the pulse).
    """
    half = supply / 2
    rises = [measure.crossings(wave.time, wave[gate], half, "rise") for gate in post.GATES]
    falls = [measure.crossings(wave.time, wave[gate], half, "fall") for gate in post.GATES]
    mean_gate = np.mean([wave[gate] for gate in post.GATES], axis=0)
    anchors = measure.crossings(wave.time, mean_gate, half, "rise")

    pulses = []
    for anchor in anchors[(anchors >= start) & (anchors <= stop)]:
        pulse = []
        for gate_rises, gate_falls in zip(rises, falls):
            rise = gate_rises[np.argmin(np.abs(gate_rises - anchor))]
            if abs(rise - anchor) > post.PERIOD / 4:
                raise MeasureError(f"a gate has no rising edge within a quarter period of {anchor:.4g} s")
            later, earlier = gate_falls[gate_falls > rise], gate_falls[gate_falls < rise]
            # a run that stops at the end of a code's hold can cut its last pulse
            if len(later) == 0 and wave.time[-1] - rise < post.PERIOD:
                pulse = None
                break
            if len(later) == 0 or len(earlier) == 0 or later[0] - rise > post.PERIOD:
                raise MeasureError(f"the gate pulse rising at {rise:.4g} s has no fall on either side")
            pulse.append((earlier[-1], rise, later[0]))
        if pulse and all(fall <= stop for _, _, fall in pulse):
            pulses.append(pulse)
    if not pulses:
        raise MeasureError(f"no whole gate pulse from {start:.4g} to {stop:.4g} s")

    figures = {name: [] for name in ("rise_phase_s", "fall_phase_s", "rise_time_s", "fall_time_s", "high_v")}
    for index, gate in enumerate(post.GATES):
        samples = []
        for pulse in pulses:
            reference = np.mean([rise for _, rise, _ in pulse])
            before, rise, fall = pulse[index]
            high = level(wave, gate, rise, fall)
            low = level(wave, gate, before, rise)
            ten, ninety = low + 0.1 * (high - low), low + 0.9 * (high - low)
            rise_time = crossing_near(wave, gate, ninety, "rise", rise, 1) - crossing_near(wave, gate, ten, "rise", rise, -1)
            fall_time = crossing_near(wave, gate, ten, "fall", fall, 1) - crossing_near(wave, gate, ninety, "fall", fall, -1)
            samples.append((rise - reference, fall - reference, rise_time, fall_time, high))
        for name, value in zip(figures, np.mean(samples, axis=0)):
            figures[name].append(float(value))
    return figures


def level(wave, gate, start, stop):
    """Mean of a gate over the middle half of [start, stop]."""
    quarter = (stop - start) / 4
    inside = wave.window(start + quarter, stop - quarter)
    return measure.mean(inside.time, inside[gate])


def crossing_near(wave, gate, threshold, edge, moment, side):
    """The crossing nearest moment within a quarter period after it (side 1) or before it (side -1)."""
    found = measure.crossings(wave.time, wave[gate], threshold, edge)
    found = found[(side * (found - moment) >= 0) & (side * (found - moment) < post.PERIOD / 4)]
    if len(found) == 0:
        raise MeasureError(f"{gate} has no {edge} crossing of {threshold:.3g} V within a quarter period of {moment:.4g} s")
    return found[0] if side > 0 else found[-1]


def gate_timing(folder, supply=None, at_test=None):
    """Gate timing of the drive bench's sweeps at the test condition's code and its two neighbours.

    Returns the code and, under "test" and "corner", a dict for each code of per-gate lists: duty
    (share of the period at vdrv/2), rise_phase_s and fall_phase_s (half-vdrv crossings against the
    mean rising crossing of the four gates), rise_time_s and fall_time_s (10% to 90%) and high_v,
    each the mean over the last two periods of the code's hold. supply and at_test default to the
    corner's.
    """
    folder = Path(folder)
    supply = post.parameter("vdd") if supply is None else supply
    at_test = post.at_test_condition() if at_test is None else at_test
    result = {}
    for condition, name, volts in (("test", "drive_test.txt", post.TEST_SUPPLY), ("corner", "drive.txt", supply)):
        if condition == "test":
            wave, readings = post.read_sweep(folder / name, volts)
            chosen = post.nearest_half(readings)
            codes = sorted({max(chosen - 1, 0), chosen, min(chosen + 1, 7)})
            result["code"] = chosen
            result["codes"] = codes
        else:
            wave, readings = post.read_sweep(folder / name, volts, range(8) if at_test else post.corner_codes(chosen))
        result[condition] = {}
        for code in codes:
            window, duties = readings[code]
            timing = edge_timing(wave, window.time[0], window.time[-1], volts)
            result[condition][code] = {"duty": [float(share) for share in duties], **timing}
    return result


def jitter(folder):
    """Gate-edge jitter density (s^2/Hz) and floor (dBc/Hz) from the noise deck, and an rms estimate.

    The rms edge jitter takes the density as white over the band that edges at the carrier rate
    sample, half the carrier frequency. Like the density, it is an estimate from .noise.
    """
    path = Path(folder) / "noise.txt"
    figures = read_figures(path, ("floor_dbc_hz", "jitter_density_s2_hz"))
    density = figures["jitter_density_s2_hz"]
    if density <= 0:
        raise MeasureError(f"{path}: a jitter density of {density:g} s^2/Hz")
    floor = 10 * np.log10((2 * np.pi * post.CARRIER) ** 2 * density / 2)
    if abs(floor - figures["floor_dbc_hz"]) > 0.01:
        raise MeasureError(f"{path}: the floor {figures['floor_dbc_hz']:g} dBc/Hz does not follow from the density ({floor:.4g})")
    return {
        "density_s2_hz": density,
        "floor_dbc_hz": figures["floor_dbc_hz"],
        "rms_estimate_s": float(np.sqrt(density * post.CARRIER / 2)),
    }


# Held pa

def held_pa_deck(duty_code, cap_code):
    for code in (duty_code, cap_code):
        if not isinstance(code, (int, np.integer)) or not 0 <= code <= 7:
            raise BlockError(f"a code is a whole number from 0 to 7, not {code!r}")
    body = (BENCHES / "model_pa.sp").read_text()
    body, count = re.subn(r"^\.param duty_code=\S+ cap_code=\S+$", f".param duty_code={duty_code} cap_code={cap_code}",
                          body, flags=re.M)
    if count != 1:
        raise BlockError("benches/model_pa.sp has no single line setting duty_code and cap_code")
    return body


def held_pa(folder, duty_code, cap_code, vdrain=None):
    """classe.post.pa's figures of the core at the corner with both codes held, from rest.

    vdrain, when given, replaces the corner's drain supply.
    """
    folder = Path(folder)
    condition = None if vdrain is None else {"vdrain": vdrain}
    run_deck("model_pa", held_pa_deck(duty_code, cap_code), folder, outputs=("pa.txt", "shunt.txt"), condition=condition)
    drain = post.parameter("vdrain") if vdrain is None else vdrain
    figures = post.pa(folder, post.parameter("vdd"), drain)
    if (figures["trim_code"], figures["ctrim_code"]) != (duty_code, cap_code):
        raise MeasureError(f"{folder}: the pins read codes {figures['trim_code']} and {figures['ctrim_code']}, "
                           f"not {duty_code} and {cap_code}")
    return figures


# Every block at one corner

@dataclass(frozen=True)
class Reading:
    value: object
    source: str         # "extracted" or "schematic"
    condition: str      # "corner", "test" or "test and corner"
    folder: Path
    seconds: float      # ngspice's wall time


def cell_source(netlist, cell):
    """Whether signoff put a cell into the netlist as extracted or as its schematic."""
    found = re.search(rf"^\*\s*(.*)\n\.subckt\s+{cell}\s", netlist.read_text(), re.M | re.I)
    if not found:
        raise BlockError(f"{netlist}: no subcircuit {cell} under a comment line")
    label = found.group(1).strip().lower()
    if label.startswith(f"{cell}, extracted"):
        return "extracted"
    if label == cell:
        return "schematic"
    raise BlockError(f"{netlist}: cannot tell how {cell} was made from {found.group(0).splitlines()[0]!r}")


def at_test_condition():
    return all(abs(post.parameter(name) - value) < 1e-9 for name, value in TEST.items())


def timed(name, folder, outputs, condition=None):
    """Runs benches/NAME.sp and gives ngspice's wall time."""
    start = time.monotonic()
    run_deck(name, (BENCHES / f"{name}.sp").read_text(), folder, outputs, condition)
    return time.monotonic() - start


def output_stage(folder, condition, labels, source):
    switch, shunt = folder / "switch", folder / "shunt"
    switch_seconds = timed("model_switch", switch, ("model_switch.txt", "model_switch_ron.txt"), condition)
    shunt_seconds = timed("model_shunt", shunt, ("model_shunt.txt",), condition)
    table, ohms, capacitance = switch_table(switch), on_resistance(switch), shunt_table(shunt)
    readings = {}
    for label in labels:
        suffix = "" if label == "corner" else "_test"
        readings[f"switch_table{suffix}"] = Reading(table, source, label, switch, switch_seconds)
        readings[f"on_resistance{suffix}"] = Reading(ohms, source, label, switch, switch_seconds)
        readings[f"shunt_table{suffix}"] = Reading(capacitance, source, label, shunt, shunt_seconds)
    return readings


def measure_blocks(folder):
    """Every block reading at the corner, and the output stage's also at the test condition.

    Keys: switch_table, on_resistance, shunt_table and the same with _test, gate_timing and jitter.
    Each deck runs in its own sub-folder of folder. At a corner that is the test condition, its
    output stage runs stand for both.
    """
    folder = Path(folder)
    netlist = corner_file("NETLIST")
    stage = cell_source(netlist, "output_stage")
    chain = {cell_source(netlist, cell) for cell in ("squarer", "duty_trim", "driver_taper", "finger_driver")}
    if len(chain) != 1:
        raise BlockError(f"{netlist}: the drive chain is partly extracted")
    chain = chain.pop()

    if at_test_condition():
        readings = output_stage(folder / "corner", None, ("corner", "test"), stage)
    else:
        readings = output_stage(folder / "corner", None, ("corner",), stage)
        readings.update(output_stage(folder / "test", TEST, ("test",), stage))

    # gate timing comes through the extracted last stages, but the chain sets it
    drive = folder / "drive"
    seconds = timed("drive", drive, ("drive.txt", "drive_test.txt"))
    readings["gate_timing"] = Reading(gate_timing(drive), chain, "test and corner", drive, seconds)

    noise = folder / "noise"
    seconds = timed("noise", noise, ("noise.txt",))
    readings["jitter"] = Reading(jitter(noise), chain, "corner", noise, seconds)
    return readings
