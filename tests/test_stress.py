import numpy as np
import pytest

from classe import post
from signals import PERIOD

NETS = sorted({net for pair in post.MIMS + post.OXIDES for net in pair if net != "vss"})


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.10e")


def stress_columns(**nets):
    """A settled class-E drain, each series pair's middle node at half of it, gates within vdrv."""
    time = np.arange(0, 10 * PERIOD, 2e-12)
    angle = 2 * np.pi * time / PERIOD
    drain = 1.5 * (1 - np.cos(angle)) + 0.3
    gate = 3.3 * (np.sin(angle) > 0)
    columns = {"time": time}
    for net in NETS:
        if net.startswith("mid") or net == "fixed_mid":
            columns[net] = drain / 2
        elif net.startswith("slice"):
            columns[net] = np.zeros_like(time)
        elif net.startswith("gate"):
            columns[net] = gate
        elif net.startswith("in"):
            columns[net] = 3.3 - gate
        elif net == "drain":
            columns[net] = drain
        elif net in ("vdrv", "quiet", "damp"):
            columns[net] = np.full_like(time, 3.3)
        elif net == "bias":
            columns[net] = np.full_like(time, 1.4)
        else:
            columns[net] = 0.5 * np.sin(angle)
    for net, values in nets.items():
        columns[net] = values(time, columns)
    return columns


def test_stress_of_balanced_pairs(tmp_path):
    write(tmp_path / "stress.txt", stress_columns())
    figures = post.stress(tmp_path)
    # the neutralizing MIMs carry the most: drain 3.3 V against an input at 0 V
    assert figures["mim_peak_v"] == pytest.approx(3.3, abs=0.01)
    assert figures["gate_source_peak_v"] == pytest.approx(3.3, abs=1e-6)


@pytest.mark.parametrize("middle", ["fixed_mid", "mid2c"])
def test_stress_reads_either_half_of_a_pair(tmp_path, middle):
    # a middle node stuck at 4.5 V puts 4.5 V on the lower half, 4.2 V on the upper one
    columns = stress_columns(**{middle: lambda time, columns: np.full_like(time, 4.5)})
    write(tmp_path / "stress.txt", columns)
    assert post.stress(tmp_path)["mim_peak_v"] == pytest.approx(4.5, abs=1e-6)
    columns = stress_columns(**{middle: lambda time, columns: np.full_like(time, -1.2)})
    write(tmp_path / "stress.txt", columns)
    # and at -1.2 V the upper half carries the drain's 3.3 V peak plus 1.2 V
    assert post.stress(tmp_path)["mim_peak_v"] == pytest.approx(4.5, abs=0.01)


def test_stress_reads_a_pmos_gate_driven_below_vss(tmp_path):
    # an input ringing 0.5 V below vss puts vdrv plus 0.5 V across its last stage's PMOS gate
    columns = stress_columns(in3=lambda time, columns: columns["in3"] - 0.5 * (columns["in3"] < 1))
    write(tmp_path / "stress.txt", columns)
    assert post.stress(tmp_path)["gate_source_peak_v"] == pytest.approx(3.8, abs=1e-6)


def test_stress_needs_every_net(tmp_path):
    columns = stress_columns()
    del columns["slice2d"]
    write(tmp_path / "stress.txt", columns)
    with pytest.raises(post.WaveformError, match="slice2d"):
        post.stress(tmp_path)


def test_stress_needs_its_file(tmp_path):
    with pytest.raises(post.WaveformError, match="stress.txt"):
        post.stress(tmp_path)
