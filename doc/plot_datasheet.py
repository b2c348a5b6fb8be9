# This script made doc/datasheet_waveforms.png, datasheet_vdrain.png, datasheet_turn_on.png and datasheet_duty_trim.png.
# Run with the venv's Python after a signoff run: make plots, or python3 doc/plot_datasheet.py [SPEC_FOLDER] [SWEEP_FOLDER]
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# run as a script, Python puts doc/ on the path and not the project root that holds classe
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from classe import post  # noqa: E402
from classe.measure import MeasureError  # noqa: E402
from classe.waveform import WaveformError, load  # noqa: E402

LIMITS = ROOT / "signoff" / "dufclassedrive.limits.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SWEEP_COLUMNS = ("vdrain_v", "pout_dbm", "drain_efficiency_pct")
SOURCES = ("model", "extracted")
SIZE = (8, 4.5)
DPI = 100
CHAIN = "schematic chain, extracted output stage"


class PlotError(Exception):
    pass


# readers

def read_corners(path):
    """Process, vdd, vdrain and temperature of each corner, from the specification's corner table."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such corner table")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    corners = {}
    for entry in table.get("corner", []):
        try:
            corners[entry["name"]] = {"process": str(entry["process"]), "vdd": float(entry["vdd"]),
                                      "vdrain": float(entry["params"]["vdrain"]), "temp": float(entry["temp"])}
        except (KeyError, TypeError, ValueError) as error:
            raise PlotError(f"{path}: a corner without a readable process, vdd, vdrain or temp ({error!r})") from None
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise PlotError(f"{path}: no corner {', '.join(missing)}")
    return corners


def read_waveforms(path):
    wave = load(path, ("drain", *post.GATES))
    return post.last_periods(wave, wave.time[-1], 3)


def read_vdrain_sweep(path):
    """Rows of vdrain, output power and drain efficiency for each source, in rising vdrain."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such sweep file, which must hold the columns "
                        f"{', '.join(SWEEP_COLUMNS)}, source")
    lines = path.read_text(errors="replace").splitlines()
    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        start += 1
    rows = list(csv.reader(lines[start:]))
    if not rows:
        raise PlotError(f"{path}: no header after the comment lines")

    header = [name.strip() for name in rows[0]]
    missing = [name for name in (*SWEEP_COLUMNS, "source") if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")

    points = {source: {} for source in SOURCES}
    for number, row in enumerate(rows[1:], start + 2):
        if len(row) != len(header):
            raise PlotError(f"{path}, line {number}: {len(row)} fields for {len(header)} columns")
        fields = dict(zip(header, (field.strip() for field in row)))
        if fields["source"] not in SOURCES:
            raise PlotError(f"{path}, line {number}: source '{fields['source']}' is neither model nor extracted")
        try:
            values = [float(fields[name]) for name in SWEEP_COLUMNS]
        except ValueError:
            raise PlotError(f"{path}, line {number}: not a number in '{','.join(row)}'") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}, line {number}: a value that is not finite")
        if values[0] in points[fields["source"]]:
            raise PlotError(f"{path}, line {number}: a second {fields['source']} row at {values[0]:g} V")
        points[fields["source"]][values[0]] = values

    for source, rows_by_vdrain in points.items():
        if not rows_by_vdrain:
            raise PlotError(f"{path}: no {source} rows")
    return {source: np.array(sorted(rows_by_vdrain.values())) for source, rows_by_vdrain in points.items()}


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SEARCH_LINES = {
    "start": re.compile(rf"capacitance search: duty code (\d), shorter code (\d), longer code (\d), "
                        rf"peak bound ({NUMBER}) V"),
    "code": re.compile(rf"capacitance code (\d): peak ({NUMBER}) x vdrain, turn-on ({NUMBER}) % at the duty code, "
                       rf"({NUMBER}) % one shorter, ({NUMBER}) % one longer"),
    "fallback": re.compile(r"capacitance search: every code passes the peak bound, the least peak is taken"),
    "chosen": re.compile(r"capacitance search: code (\d) chosen"),
}


def read_capacitance_search(path):
    """The pa bench's capacitance search from its log: peak in times vdrain and turn-on in % of vdrain by code."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such log")
    found = {kind: [] for kind in SEARCH_LINES}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        if not line.startswith("capacitance "):
            continue
        for kind, pattern in SEARCH_LINES.items():
            match = pattern.fullmatch(line)
            if match:
                found[kind].append(match.groups())
                break
        else:
            raise PlotError(f"{path}, line {number}: cannot read '{line}'")

    for kind in ("start", "chosen"):
        if len(found[kind]) != 1:
            raise PlotError(f"{path}: {len(found[kind])} '{kind}' lines of the capacitance search, not one")
    codes = sorted(int(groups[0]) for groups in found["code"])
    if codes != list(range(8)):
        raise PlotError(f"{path}: the capacitance search reads codes {codes}, not 0 to 7 once each")

    table = np.array(sorted([float(value) for value in groups] for groups in found["code"]))
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: a capacitance search figure that is not finite")
    duty_code, shorter, longer, bound = found["start"][0]
    chosen = int(found["chosen"][0][0])
    if chosen not in codes:
        raise PlotError(f"{path}: the capacitance search takes code {chosen}, outside 0 to 7")
    return {
        "code": table[:, 0].astype(int),
        "peak": table[:, 1],
        "turn_on": table[:, 2],
        "turn_on_shorter": table[:, 3],
        "turn_on_longer": table[:, 4],
        "duty_codes": (int(duty_code), int(shorter), int(longer)),
        "bound_v": float(bound),
        "chosen": chosen,
    }


def read_duty_sweep(path, supply):
    """Mean gate duty in % for duty codes 0 to 7."""
    readings = post.duty_sweep(path, supply)
    return np.array([100 * np.mean(readings[code][1]) for code in range(8)])


# figures

def plot_waveforms(window, corner):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    time = (window.time - window.time[0]) * 1e9
    axes.plot(time, window["drain"], color="black", linewidth=1.6, label="drain")

    # the four gates lie within a few ps of each other, so the dashes let the lower ones show through
    for gate, dashes in zip(post.GATES, ("-", "--", "-.", ":")):
        axes.plot(time, window[gate], linestyle=dashes, linewidth=1.2, label=gate)
    axes.set_xlim(time[0], time[-1])
    axes.set_ylim(top=1.25 * np.max(window["drain"]))
    axes.set_xlabel("time over the last three carrier periods (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"pa bench at tt, vdrain {corner['vdrain']:g} V ({CHAIN})")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper center", ncol=5, fontsize="small")
    return figure


def plot_vdrain(sweep):
    figure, (power, efficiency) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI, layout="constrained")
    model, extracted = sweep["model"], sweep["extracted"]
    for axes, column, label in ((power, 1, "output power (dBm)"), (efficiency, 2, "drain efficiency (%)")):
        axes.plot(model[:, 0], model[:, column], color="tab:blue", label="model")
        axes.plot(extracted[:, 0], extracted[:, column], "o", color="tab:red",
                  label="transistors (extracted output stage)")
        axes.set_ylabel(label)
        axes.grid(alpha=0.3)
    power.legend(fontsize="small")
    efficiency.set_xlabel("vdrain (V)")
    power.set_title("output power and drain efficiency against vdrain (model and extracted output stage)")
    return figure


def plot_turn_on(search, corner):
    figure, (turn_on, peak) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI, layout="constrained")
    code = search["code"]
    duty_code, shorter, longer = search["duty_codes"]
    turn_on.plot(code, search["turn_on"], "o-", label=f"duty code {duty_code}")
    turn_on.plot(code, search["turn_on_shorter"], "s--", label=f"duty code {shorter}, one shorter")
    turn_on.plot(code, search["turn_on_longer"], "^--", label=f"duty code {longer}, one longer")
    turn_on.set_ylabel("turn-on (% of vdrain)")
    turn_on.legend(fontsize="small", ncol=3)

    # the log gives the bound in volts at the test condition's vdrain, which is also tt's
    peak.plot(code, search["peak"], "o-", color="black", label="peak drain")
    peak.axhline(search["bound_v"] / corner["vdrain"], color="tab:red", linestyle=":", label="peak bound")
    peak.set_ylabel("peak (x vdrain)")
    peak.set_xlabel("capacitance code ctrim[2:0]")

    for axes in (turn_on, peak):
        axes.axvline(search["chosen"], color="grey", linewidth=4, alpha=0.25, label="code taken")
        axes.grid(alpha=0.3)
    peak.legend(fontsize="small", ncol=3)
    peak.set_xticks(range(8))
    turn_on.set_title(f"pa bench at tt, capacitance search ({CHAIN})")
    return figure


def plot_duty_trim(duties, corners):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    for level in (45, 50, 55):
        axes.axhline(level, color="grey", linewidth=0.8, linestyle="-" if level == 50 else "--")
    for name, duty in duties.items():
        axes.plot(range(8), duty, "o-", label=f"{corners[name]['process']} process, 3.3 V, 27 C")
    axes.set_xticks(range(8))
    axes.set_xlabel("duty code trim[2:0]")
    axes.set_ylabel("mean gate duty (%)")
    axes.set_title(f"drive bench at the test condition, mismatch sample 1 ({CHAIN})")
    axes.grid(alpha=0.3)
    axes.legend(fontsize="small")
    return figure


def main(arguments):
    if len(arguments) > 2:
        print("usage: python3 doc/plot_datasheet.py [SPEC_FOLDER] [SWEEP_FOLDER]", file=sys.stderr)
        return 2
    spec = Path(arguments[0]) if arguments else ROOT / "build/signoff/dufclassedrive/spec"
    sweeps = Path(arguments[1]) if len(arguments) > 1 else ROOT / "doc/sweeps"

    # every input is read before any image is written, so a failed run leaves no mixed set
    try:
        corners = read_corners(LIMITS)
        window = read_waveforms(spec / "pa/tt/pa.txt")
        sweep = read_vdrain_sweep(sweeps / "vdrain.csv")
        search = read_capacitance_search(spec / "pa/tt/run.log")
        # the whole sweep runs at the test condition, on each corner's process
        duties = {name: read_duty_sweep(spec / f"drive/{name}_sample_1/drive_test.txt", post.TEST_SUPPLY)
                  for name in ("tt", "ss_hot", "ff_hot")}
    except (PlotError, WaveformError, MeasureError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    figures = {
        "datasheet_waveforms.png": plot_waveforms(window, corners["tt"]),
        "datasheet_vdrain.png": plot_vdrain(sweep),
        "datasheet_turn_on.png": plot_turn_on(search, corners["tt"]),
        "datasheet_duty_trim.png": plot_duty_trim(duties, corners),
    }
    for name, figure in figures.items():
        path = ROOT / "doc" / name
        figure.savefig(path, dpi=DPI, metadata={"Software": None})
        plt.close(figure)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
