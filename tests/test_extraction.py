import pytest

from classe import extraction
from classe.extraction import ExtractionError

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# three switch fingers, the middle one drawn with source and drain swapped, and one ctrim unit
FINGERS = f"""* NGSPICE file created from cell_flat.ext - technology: sky130A

.subckt cell_flat gate drain vss
+ ctrim
X0 drain gate vss vss {NFET} ad=1 pd=6 as=2 ps=13 w=6.25 l=0.5
X1 vss gate drain vss {NFET} ad=0.5 pd=3 as=1.5 ps=9 w=6.25 l=0.5
X2 drain gate vss vss {NFET} ad=1.25 pd=7 as=4 ps=20 w=6.25 l=0.5
X3 a_10_20# ctrim vss vss {NFET} ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5
X4 a_10_20# drain {MIM} l=4.38 w=4.38
X5 a_10_20# drain {MIM} l=4.38 w=4.38
C0 drain vss 97.3f
C1 gate drain 9.1f
C2 a_10_20# vss 3.3f $ **FLOATING
C3 ctrim gate 0
.ends
"""

MERGED = f"""* NGSPICE file created from cell_flat.ext - technology: sky130A

.subckt cell_flat gate drain vss ctrim
X0 drain gate vss vss {NFET} ad=1 pd=6 as=2 ps=13 w=6.25 l=0.5 M=3
X1 a_10_20# ctrim vss vss {NFET} ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5
X2 a_10_20# drain {MIM} l=4.38 w=4.38 M=2
C0 gate drain 9.1f
C1 drain vss 97.3f
C2 ctrim gate 0
C3 a_10_20# vss 3.3f $ **FLOATING
.ends
"""

# the same merge with Magic's instance oriented like the swapped finger
MERGED_SWAPPED = MERGED.replace("X0 drain gate vss vss", "X0 vss gate drain vss")

PORTS = ["drain", "gate", "ctrim", "vss"]


def merged(fingers=FINGERS, magic=MERGED, ports=PORTS):
    return extraction.merge(extraction.parse(fingers), extraction.parse(magic), ports)


def switch(netlist):
    return next(device for device in netlist.devices if device.params["w"] == "6.25")


def test_junctions_are_summed_on_the_merged_sides():
    device = switch(merged())
    # drain side: 1 + 1.5 (the swapped finger's source) + 1.25, source side: 2 + 0.5 + 4
    assert device.nodes == ["drain", "gate", "vss", "vss"]
    assert float(device.params["ad"]) == pytest.approx(3.75 / 3)
    assert float(device.params["as"]) == pytest.approx(6.5 / 3)
    assert float(device.params["pd"]) == pytest.approx(22 / 3)
    assert float(device.params["ps"]) == pytest.approx(36 / 3)
    assert device.params["m"] == "3"
    assert device.params["mult"] == "3"


def test_junctions_follow_an_instance_turned_the_other_way():
    device = switch(merged(magic=MERGED_SWAPPED))
    assert device.nodes == ["vss", "gate", "drain", "vss"]
    assert float(device.params["ad"]) == pytest.approx(6.5 / 3)
    assert float(device.params["as"]) == pytest.approx(3.75 / 3)
    assert float(device.params["pd"]) == pytest.approx(36 / 3)
    assert float(device.params["ps"]) == pytest.approx(22 / 3)


def test_single_device_keeps_its_areas_and_takes_no_multiplier():
    unit = next(device for device in merged().devices if device.params.get("w") == "6")
    assert unit.params == {"ad": "0.87", "pd": "6.29", "as": "0.87", "ps": "6.29", "w": "6", "l": "0.5"}


def test_merged_mim_carries_mf():
    mim = next(device for device in merged().devices if device.model == MIM)
    assert mim.params["m"] == "2"
    assert mim.params["mf"] == "2"
    assert "mult" not in mim.params


def test_written_netlist_takes_the_schematic_order_and_plain_names():
    text = extraction.write(merged(), "cell")
    lines = text.splitlines()
    assert lines[1] == ".subckt cell drain gate ctrim vss"
    assert lines[-1] == ".ends cell"
    assert "#" not in text
    assert "net_a_10_20 drain" in text
    capacitors = [line.split() for line in lines if line.startswith("Cw")]
    assert [(a, b, float(value)) for _, a, b, value in capacitors] == [
        ("gate", "drain", 9.1e-15), ("drain", "vss", 97.3e-15), ("net_a_10_20", "vss", 3.3e-15)]


def test_lost_finger_fails():
    with pytest.raises(ExtractionError, match="stands for 3 fingers"):
        merged(fingers=FINGERS.replace(f"X2 drain gate vss vss {NFET} ad=1.25 pd=7 as=4 ps=20 w=6.25 l=0.5\n", ""))


def test_fingers_left_apart_fail():
    apart = MERGED.replace(" M=3", " M=2") + ""
    apart = apart.replace("X1 a_10_20#", f"X9 drain gate vss vss {NFET} ad=1 pd=6 as=2 ps=13 w=6.25 l=0.5\nX1 a_10_20#")
    with pytest.raises(ExtractionError, match="apart"):
        merged(magic=apart)


def test_changed_capacitance_fails():
    with pytest.raises(ExtractionError, match="capacitances"):
        merged(magic=MERGED.replace("97.3f", "77.3f"))


def test_port_missing_from_the_schematic_fails():
    with pytest.raises(ExtractionError, match="missing \\['vdrv'\\]"):
        merged(ports=PORTS + ["vdrv"])


def test_garbled_lines_fail():
    with pytest.raises(ExtractionError, match="malformed"):
        extraction.parse(MERGED.replace("M=3", "M="))
    with pytest.raises(ExtractionError, match="not a number"):
        extraction.parse(MERGED.replace("97.3f", "97.3q"))
    with pytest.raises(ExtractionError, match="no device"):
        extraction.parse(MERGED.replace("C1 drain vss", "R1 drain vss"))
    with pytest.raises(ExtractionError, match="no complete subcircuit"):
        extraction.parse(MERGED.replace(".ends", ""))


def test_unknown_merged_kind_fails():
    diode = "sky130_fd_pr__diode_pw2nd_05v5"
    fingers = FINGERS.replace(f"X5 a_10_20# drain {MIM}", f"X5 vss ctrim {diode} area=1\nX6 vss ctrim {diode} area=1\nX7 a_10_20# drain {MIM}")
    magic = MERGED.replace("C0 gate drain", f"X3 vss ctrim {diode} area=1 M=2\nC0 gate drain")
    with pytest.raises(ExtractionError, match="mismatch multiplier"):
        merged(fingers=fingers, magic=magic)


def test_main_writes_the_netlist_and_fails_on_a_missing_file(tmp_path, capsys):
    (tmp_path / "fingers.spice").write_text(FINGERS)
    (tmp_path / "merged.spice").write_text(MERGED)
    (tmp_path / "cell.spice").write_text(".subckt cell drain gate ctrim vss\n.ends cell\n")
    arguments = [str(tmp_path / name) for name in ("fingers.spice", "merged.spice", "cell.spice", "out.spice")]
    assert extraction.main(arguments + ["--cell", "cell"]) == 0
    assert "m=3 mult=3" in (tmp_path / "out.spice").read_text()

    (tmp_path / "fingers.spice").unlink()
    (tmp_path / "out.spice").unlink()
    assert extraction.main(arguments + ["--cell", "cell"]) == 1
    assert "fingers.spice" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
