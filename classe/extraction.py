"""The output stage's extracted netlist with Magic's merged fingers, for the models configuration.

Magic writes the same capacitance extraction twice, finger by finger and with parallel fingers
merged into one instance with M. A merged instance keeps the junction areas of its first finger,
and fingers whose source and drain were swapped to merge bring the wrong side's areas, so we sum
every finger's areas on the merged drain and source and give the instance their mean. The kit
scales its mismatch sigma by sqrt(l w mult) and never multiplies by mult, so every merged instance
carries mult (mf on a MIM) equal to m.
"""

import argparse
import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

HEADER = "* output_stage, extracted by Magic with parallel fingers merged (make merged, classe.extraction)"

# mismatch multiplier of each kit device family that can merge
SCALES = (("sky130_fd_pr__nfet_", "mult"), ("sky130_fd_pr__pfet_", "mult"),
          ("sky130_fd_pr__res_", "mult"), ("sky130_fd_pr__cap_mim_", "mf"))


class ExtractionError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)

    @property
    def mos(self):
        return self.model.startswith(("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_"))

    @property
    def count(self):
        return int(round(number(self.params.get("m", "1"))))


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list
    capacitors: list


UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise ExtractionError(f"{text!r} is not a number")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractionError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse(text, source="netlist"):
    """The one subcircuit of a flat Magic netlist."""
    name, ports, devices, capacitors, closed = None, None, [], [], False
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if name is not None:
                raise ExtractionError(f"{source}: more than one subcircuit")
            name, ports = words[1], words[2:]
        elif key == ".ends":
            closed = True
        elif name is None or closed:
            raise ExtractionError(f"{source}: {line!r} lies outside the subcircuit")
        elif key.startswith("x"):
            split = next((index for index, word in enumerate(words) if "=" in word), len(words))
            if split < 3:
                raise ExtractionError(f"{source}: {line!r} has no model")
            params = {}
            for word in words[split:]:
                parts = word.split("=")
                if len(parts) != 2 or not parts[0] or not parts[1]:
                    raise ExtractionError(f"{source}: {line!r} has a malformed parameter {word!r}")
                params[parts[0].lower()] = parts[1]
            devices.append(Device(words[0], words[1:split - 1], words[split - 1], params))
        elif key.startswith("c"):
            if len(words) != 4:
                raise ExtractionError(f"{source}: {line!r} is not a two-node capacitor")
            capacitors.append((words[1], words[2], number(words[3])))
        else:
            raise ExtractionError(f"{source}: {line!r} is no device that Magic writes here")
    if name is None or not closed:
        raise ExtractionError(f"{source}: no complete subcircuit")
    return Netlist(name, ports, devices, capacitors)


def capacitance(netlist):
    return Counter((min(a, b), max(a, b), round(value, 21)) for a, b, value in netlist.capacitors)


def group_key(device):
    """What a merge must keep: model, size, gate, bulk and the channel's two nets in either order."""
    size = tuple(sorted((key, value) for key, value in device.params.items() if key in ("w", "l")))
    if device.mos:
        drain, gate, source, bulk = device.nodes
        return device.model, size, gate, bulk, frozenset((drain, source))
    others = tuple(sorted((key, value) for key, value in device.params.items() if key != "m"))
    if device.model.startswith("sky130_fd_pr__res_"):
        return device.model, others, frozenset(device.nodes[:2]), tuple(device.nodes[2:])
    return device.model, others, tuple(device.nodes)


def junctions(merged, fingers):
    """Mean drain and source areas and perimeters over the fingers, taken on merged's own sides."""
    drain = merged.nodes[0]
    totals = dict.fromkeys(("ad", "as", "pd", "ps"), 0.0)
    for finger in fingers:
        values = {key: number(finger.params.get(key, "0")) for key in totals}
        swapped = finger.nodes[0] != drain
        totals["ad"] += values["as" if swapped else "ad"]
        totals["as"] += values["ad" if swapped else "as"]
        totals["pd"] += values["ps" if swapped else "pd"]
        totals["ps"] += values["pd" if swapped else "ps"]
    return {key: total / len(fingers) for key, total in totals.items()}


def scale_name(model):
    for prefix, name in SCALES:
        if model.startswith(prefix):
            return name
    raise ExtractionError(f"Magic merged {model}, whose mismatch multiplier is not known here")


def scaled(device, count=None):
    """The device with m and the kit's mismatch multiplier set to its count of fingers."""
    count = device.count if count is None else count
    params = {key: value for key, value in device.params.items() if key != "m"}
    if count > 1:
        params["m"] = str(count)
        params[scale_name(device.model)] = str(count)
    return Device(device.name, device.nodes, device.model, params)


def merge(fingers, merged, ports):
    """The merged netlist checked against the fingers, with junctions, m and mult set.

    ports is the schematic's port order, which the result takes.
    """
    if sorted(fingers.ports) != sorted(merged.ports):
        raise ExtractionError("the two extractions have different ports")
    if sorted(ports) != sorted(merged.ports):
        missing = sorted(set(ports) - set(merged.ports))
        extra = sorted(set(merged.ports) - set(ports))
        raise ExtractionError(f"ports differ from the schematic: missing {missing}, extra {extra}")
    if capacitance(fingers) != capacitance(merged):
        raise ExtractionError("the merged extraction's capacitances differ from the fingers'")

    groups = defaultdict(list)
    for finger in fingers.devices:
        if finger.count != 1:
            raise ExtractionError(f"{finger.name} is already multiplied in the unmerged extraction")
        groups[group_key(finger)].append(finger)
    instances = defaultdict(list)
    for device in merged.devices:
        instances[group_key(device)].append(device)

    if set(groups) != set(instances):
        raise ExtractionError("the merged extraction has devices that no finger has, or lost some")
    devices = []
    for key, found in instances.items():
        members = groups[key]
        if sum(device.count for device in found) != len(members):
            raise ExtractionError(f"{found[0].name} stands for {sum(d.count for d in found)} fingers, "
                                  f"the extraction has {len(members)}")
        if found[0].mos and len(found) > 1:
            raise ExtractionError(f"Magic left parallel {found[0].model} fingers on {found[0].nodes} apart")
        if not found[0].mos:
            devices.extend(scaled(device) for device in found)
            continue
        device = found[0]
        params = {key: value for key, value in device.params.items() if key != "m"}
        params.update({key: f"{value:.10g}" for key, value in junctions(device, members).items()})
        devices.append(scaled(Device(device.name, device.nodes, device.model, params), len(members)))
    return Netlist(merged.name, list(ports), devices, merged.capacitors)


def node_names(netlist):
    """Magic's names for unlabelled nets (a_6501_7174#) made plain, and checked to stay distinct."""
    names = {}
    nodes = set(netlist.ports)
    for device in netlist.devices:
        nodes.update(device.nodes)
    for a, b, _ in netlist.capacitors:
        nodes.update((a, b))
    for node in sorted(nodes):
        plain = re.sub(r"[^A-Za-z0-9_]", "_", node).strip("_") or "net"
        if node != plain and not plain.startswith("net_"):
            plain = "net_" + plain
        names[node] = plain
    if len(set(names.values())) != len(names):
        raise ExtractionError("two nets take the same plain name")
    return names


def write(netlist, name):
    names = node_names(netlist)
    lines = [HEADER, f".subckt {name} {' '.join(names[port] for port in netlist.ports)}"]
    for device in netlist.devices:
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"{device.name} {' '.join(names[node] for node in device.nodes)} {device.model} {params}")
    for index, (a, b, value) in enumerate(netlist.capacitors):
        if value > 0:
            lines.append(f"Cw{index} {names[a]} {names[b]} {value:.6g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def schematic_ports(text, name):
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ExtractionError(f"the schematic has no subcircuit {name}")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m classe.extraction", description=__doc__.splitlines()[0])
    parser.add_argument("fingers", type=Path, help="Magic's netlist without merging")
    parser.add_argument("merged", type=Path, help="Magic's netlist with ext2spice merge")
    parser.add_argument("schematic", type=Path, help="the cell's schematic, for its name and port order")
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", default="output_stage")
    options = parser.parse_args(arguments)
    try:
        texts = [path.read_text() for path in (options.fingers, options.merged, options.schematic)]
        fingers = parse(texts[0], str(options.fingers))
        merged = parse(texts[1], str(options.merged))
        result = merge(fingers, merged, schematic_ports(texts[2], options.cell))
    except (OSError, ExtractionError) as error:
        print(f"classe.extraction: {error}", file=sys.stderr)
        return 1
    options.output.write_text(write(result, options.cell))
    print(f"{options.output}: {len(fingers.devices)} devices merged into {len(result.devices)}, "
          f"{sum(value > 0 for _, _, value in result.capacitors)} capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
