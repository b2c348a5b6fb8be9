import pytest

from classe import wiring
from classe.wiring import WiringError


def run(folder, corner, ron, skew, edges=None):
    switch = folder / "spec" / "switch" / corner
    switch.mkdir(parents=True)
    (switch / "run.log").write_text(f"Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nron_ohm = {ron:e}\n")
    drive = folder / "spec" / "drive" / corner
    drive.mkdir(parents=True)
    (drive / "run.log").write_text("No. of Data Rows : 1\n")
    lines = ["trim_code = 4", f"skew_ps = {skew}"]
    if edges:
        lines += [f"gate_rise_ps = {edges[0]}", f"gate_fall_ps = {edges[1]}"]
    (drive / "post.log").write_text("\n".join(lines) + "\n")


def rows_by_name(rows):
    return {(corner, name): (with_r, without, met) for corner, name, with_r, without, _, _, met in rows}


def test_known_answer_and_bounds(tmp_path):
    run(tmp_path / "rc", "tt", 3.9, 1.40, (95.0, 91.0))
    run(tmp_path / "c", "tt", 3.6, 0.42, (92.0, 90.5))
    run(tmp_path / "rc", "ss_hot", 5.4, 1.10)
    run(tmp_path / "c", "ss_hot", 4.89, 1.00)
    rows = rows_by_name(wiring.compare(tmp_path / "rc", tmp_path / "c", ["tt", "ss_hot"]))
    # +8.3% and +0.98 ps at tt, +10.4% and +0.10 ps at ss_hot
    assert rows[("tt", "ron_ohm")] == (3.9, 3.6, True)
    assert rows[("tt", "skew_ps")] == (1.40, 0.42, True)
    assert rows[("ss_hot", "ron_ohm")] == (5.4, 4.89, False)
    assert rows[("ss_hot", "skew_ps")] == (1.10, 1.00, True)
    assert rows[("tt", "gate_rise_ps")] == (95.0, 92.0, None)
    assert ("ss_hot", "gate_rise_ps") not in rows


def test_skew_bound_and_the_order_of_the_folders(tmp_path):
    run(tmp_path / "rc", "tt", 3.6, 1.60)
    run(tmp_path / "c", "tt", 4.0, 0.50)
    rows = rows_by_name(wiring.compare(tmp_path / "rc", tmp_path / "c", ["tt"]))
    assert rows[("tt", "skew_ps")][2] is False
    assert rows[("tt", "ron_ohm")][2] is True
    # the same pair read the other way round: wiring that lowers a figure is no miss
    rows = rows_by_name(wiring.compare(tmp_path / "c", tmp_path / "rc", ["tt"]))
    assert rows[("tt", "skew_ps")][2] is True
    assert rows[("tt", "ron_ohm")][2] is False


def test_main_exit_status(tmp_path, capsys):
    run(tmp_path / "rc", "tt", 4.5, 0.5)
    run(tmp_path / "c", "tt", 3.6, 0.4)
    assert wiring.main([str(tmp_path / "rc"), str(tmp_path / "c"), "--corner", "tt"]) == 1
    output = capsys.readouterr().out
    assert "| tt | ron_ohm | 4.5 | 3.6 | +25.0% | at most +10% | missed |" in output
    assert "missed at tt ron_ohm" in output


def test_missing_run_or_figure_fails(tmp_path):
    run(tmp_path / "rc", "tt", 3.9, 0.5)
    run(tmp_path / "c", "tt", 3.6, 0.4)
    with pytest.raises(WiringError, match="no such run folder"):
        wiring.compare(tmp_path / "rc", tmp_path / "c", ["tt", "ss_hot"])
    (tmp_path / "c" / "spec" / "drive" / "tt" / "post.log").write_text("skew_ps = nan\n")
    with pytest.raises(WiringError, match="no skew_ps"):
        wiring.compare(tmp_path / "rc", tmp_path / "c", ["tt"])
    assert wiring.main([str(tmp_path / "rc"), str(tmp_path / "c"), "--corner", "tt"]) == 1


def test_edge_time_in_one_run_only_fails(tmp_path):
    run(tmp_path / "rc", "tt", 3.9, 0.5, (95.0, 91.0))
    run(tmp_path / "c", "tt", 3.6, 0.4)
    with pytest.raises(WiringError, match="gate_rise_ps is printed by only one"):
        wiring.compare(tmp_path / "rc", tmp_path / "c", ["tt"])
