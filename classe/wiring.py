"""Wiring resistance of the drawn output stage: RC against capacitance-only runs (make rc)."""

import argparse
import re
import sys
from pathlib import Path

# what the wiring may add
RON_SHARE = 0.10
SKEW_PS = 1.0

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class WiringError(Exception):
    pass


def figures(run):
    """The 'name = number' lines of one run folder's deck log and post log."""
    found = {}
    for name in ("run.log", "post.log"):
        path = run / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    found[match.group(1)] = float(match.group(2))
    return found


def reading(folder, bench, corner, name, needed=True):
    run = Path(folder) / "spec" / bench / corner
    if not run.is_dir():
        raise WiringError(f"{run}: no such run folder")
    value = figures(run).get(name)
    if value is None and needed:
        raise WiringError(f"{run}: no {name} in run.log or post.log")
    return value


def compare(rc_folder, c_folder, corners):
    """Rows of (corner, figure, with wiring, without, added, bound, met); met is None where no bound applies."""
    rows = []
    for corner in corners:
        with_r, without = (reading(folder, "switch", corner, "ron_ohm") for folder in (rc_folder, c_folder))
        if without <= 0:
            raise WiringError(f"{corner}: the capacitance-only on-resistance reads {without:g} ohm")
        added = (with_r - without) / without
        rows.append((corner, "ron_ohm", with_r, without, f"{added * 100:+.1f}%", f"at most +{RON_SHARE * 100:.0f}%",
                     added <= RON_SHARE))
        with_r, without = (reading(folder, "drive", corner, "skew_ps") for folder in (rc_folder, c_folder))
        rows.append((corner, "skew_ps", with_r, without, f"{with_r - without:+.2f} ps", f"at most +{SKEW_PS:g} ps",
                     with_r - without <= SKEW_PS))
        for name in ("gate_rise_ps", "gate_fall_ps"):
            values = [reading(folder, "drive", corner, name, needed=False) for folder in (rc_folder, c_folder)]
            if all(value is None for value in values):
                continue
            if any(value is None for value in values):
                raise WiringError(f"{corner}: {name} is printed by only one of the two runs")
            rows.append((corner, name, *values, f"{values[0] - values[1]:+.2f} ps", "printed", None))
    return rows


def table(rows):
    lines = ["| Corner | Figure | With wiring R | Capacitance only | Added | Bound | Status |",
             "|---|---|---|---|---|---|---|"]
    for corner, name, with_r, without, added, bound, met in rows:
        status = "" if met is None else ("met" if met else "missed")
        lines.append(f"| {corner} | {name} | {with_r:.4g} | {without:.4g} | {added} | {bound} | {status} |")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m classe.wiring", description=__doc__)
    parser.add_argument("rc", type=Path, help="signoff sim folder of the RC-extracted runs")
    parser.add_argument("c", type=Path, help="signoff sim folder of the capacitance-only runs")
    parser.add_argument("--corner", default="tt,ss_hot")
    options = parser.parse_args(arguments)
    try:
        rows = compare(options.rc, options.c, options.corner.split(","))
    except WiringError as error:
        print(f"classe.wiring: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    missed = [f"{corner} {name}" for corner, name, *_, met in rows if met is False]
    if missed:
        print(f"wiring resistance: missed at {', '.join(missed)}")
        return 1
    print("wiring resistance: every bound met")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
