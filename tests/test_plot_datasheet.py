import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "doc" / "plot_datasheet.py")
plot_datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_datasheet)


def test_reads_the_capacitance_search():
    search = plot_datasheet.read_capacitance_search(CASES / "capacitance_search.log")
    assert list(search["code"]) == list(range(8))
    assert search["peak"][3] == pytest.approx(3.75166)
    assert search["turn_on"][4] == pytest.approx(4.74583)
    assert search["turn_on_shorter"][3] == pytest.approx(0.50918)
    assert search["turn_on_longer"][7] == pytest.approx(37.9316)
    assert search["duty_codes"] == (4, 3, 5)
    assert search["bound_v"] == pytest.approx(5.775)
    assert search["chosen"] == 3


def test_refuses_a_garbled_search_line():
    with pytest.raises(plot_datasheet.PlotError, match="line 13: cannot read"):
        plot_datasheet.read_capacitance_search(CASES / "capacitance_search_garbled.log")


def test_refuses_a_missing_code(tmp_path):
    lines = (CASES / "capacitance_search.log").read_text().splitlines()
    path = tmp_path / "run.log"
    path.write_text("\n".join(line for line in lines if not line.startswith("capacitance code 5")) + "\n")
    with pytest.raises(plot_datasheet.PlotError, match="not 0 to 7"):
        plot_datasheet.read_capacitance_search(path)


def test_refuses_a_missing_log(tmp_path):
    with pytest.raises(plot_datasheet.PlotError, match="no such log"):
        plot_datasheet.read_capacitance_search(tmp_path / "run.log")
