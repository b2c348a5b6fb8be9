import re
from pathlib import Path

import numpy as np
import pytest

from classe import measure, model
from classe.model import ModelError

CARRIER = 433.92e6
OMEGA = 2 * np.pi * CARRIER
ROOT = Path(__file__).resolve().parents[1]


# Published design sets (Acar, Annema and Nauta, Table I and the second design example)

def test_rf_choke_set():
    design = model.design_set(0.0, 0.5)
    assert design.k_c == pytest.approx(0.1836, rel=0.01)
    assert design.k_p == pytest.approx(0.5768, rel=0.01)
    assert design.k_x == pytest.approx(1.152, rel=0.01)
    assert design.k_l == np.inf


def test_even_harmonic_set():
    design = model.design_set(2.0, 0.5)
    assert design.k_l == pytest.approx(3.534, rel=0.01)
    assert design.k_c == pytest.approx(0.071, rel=0.01)
    assert design.k_p == pytest.approx(0.056, rel=0.01)
    assert design.k_x == pytest.approx(-4.903, rel=0.01)


def test_parallel_circuit_set():
    design = model.design_set(1.412, 0.5)
    assert design.k_l == pytest.approx(0.732, rel=0.01)
    assert design.k_c == pytest.approx(0.685, rel=0.01)
    assert design.k_p == pytest.approx(1.365, rel=0.01)
    assert abs(design.k_x) < 0.01


def test_worked_example():
    elements = model.design_set(1.412, 0.5).elements(1e9, 1.0, 1.0)
    assert elements["resistance"] == pytest.approx(1.365, rel=0.01)
    assert elements["inductance"] == pytest.approx(1.00e-9, rel=0.01)
    assert elements["capacitance"] == pytest.approx(0.502e-9, rel=0.01)
    assert abs(elements["reactance"]) < 0.01 * elements["resistance"]


def test_element_values_scale_with_power():
    low = model.design_set(1.412).elements(OMEGA, 10e-3, 1.5)
    high = model.design_set(1.412).elements(OMEGA, 20e-3, 1.5)
    assert low["resistance"] == pytest.approx(307.1, rel=0.01)
    assert high["resistance"] == pytest.approx(low["resistance"] / 2)
    assert high["capacitance"] == pytest.approx(2 * low["capacitance"])


def test_set_through_q_of_one_is_continuous():
    below, at, above = (model.design_set(q) for q in (0.999, 1.0, 1.001))
    assert below.k_p < at.k_p < above.k_p
    assert at.k_l == pytest.approx((below.k_l + above.k_l) / 2, rel=1e-3)


def test_waveforms_meet_the_class_e_conditions():
    theta, voltage, current = model.normalized_waveforms(1.412, 0.5, points=8192)
    design = model.design_set(1.412)
    assert voltage[theta < np.pi].max() == 0
    assert voltage[-1] == pytest.approx(0, abs=2e-3)
    assert voltage[-1] - voltage[-2] == pytest.approx(0, abs=1e-5)
    assert voltage.max() == pytest.approx(design.peak_voltage, rel=1e-3)
    assert current.max() == pytest.approx(design.peak_current, rel=1e-3)
    assert np.mean(current) == pytest.approx(1.0, rel=1e-3)
    # the drain's mean is the supply: the feed coil holds no DC voltage
    assert np.mean(voltage) == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("q", [2.5, 3.0])
def test_q_without_a_solution_is_refused(q):
    with pytest.raises(ModelError, match="no zero-voltage, zero-slope solution"):
        model.design_set(q, 0.5)


@pytest.mark.parametrize("q, duty", [(-0.1, 0.5), (1.412, 0.0), (1.412, 1.0), (float("nan"), 0.5)])
def test_bad_arguments_are_refused(q, duty):
    with pytest.raises(ModelError):
        model.design_set(q, duty)


# Steady state with an ideal switch against the design set

def ideal_network(q, loaded_q=20):
    design = model.design_set(q, 0.5)
    elements = design.elements(OMEGA, 10e-3, 1.5)
    resistance = elements["resistance"]
    series_inductance = loaded_q * resistance / OMEGA
    network = model.LoadNetwork(
        feed_inductance=elements["inductance"], feed_resistance=0.0,
        series_inductance=series_inductance + elements["reactance"] / OMEGA, series_resistance=0.0,
        series_capacitance=1 / (OMEGA ** 2 * series_inductance),
        match_capacitance=0.0, match_inductance=0.0, match_resistance=0.0, load_resistance=resistance)
    return design, elements, network


def ideal_state(network, capacitance, duty=0.5, skew=0.0, steps=2048):
    switch = model.Switch.ohmic(0.3, threshold=0.5, high=1.0, drain_span=(-3.0, 9.0))
    drive = model.Drive.from_duty(duty, CARRIER, 1.0, edge=1e-12, skew=skew)
    return model.steady_state(1.5, CARRIER, network, switch, model.Shunt.constant(capacitance), drive,
                              steps=steps, threshold=0.5)


def test_steady_state_meets_the_parallel_circuit_set():
    design, elements, network = ideal_network(1.412)
    state = ideal_state(network, elements["capacitance"])
    assert state.output_power == pytest.approx(10e-3, rel=0.02)
    assert state.drain_efficiency > 0.99
    assert state.turn_on_share < 0.02
    assert state.peak / 1.5 == pytest.approx(design.peak_voltage, rel=0.02)


def test_duty_error_raises_the_turn_on_voltage_both_ways():
    _, elements, network = ideal_network(1.412)
    centred = ideal_state(network, elements["capacitance"])
    short = ideal_state(network, elements["capacitance"], duty=0.45)
    long = ideal_state(network, elements["capacitance"], duty=0.55)
    assert short.turn_on_share > centred.turn_on_share + 0.05
    assert long.turn_on_share > centred.turn_on_share + 0.05
    assert short.drain_efficiency < centred.drain_efficiency
    assert long.drain_efficiency < centred.drain_efficiency


# Loss terms against hand-computed cases

def always_on(resistance):
    drain = np.linspace(-2.0, 4.0, 61)
    return model.Switch(np.array([0.0, 5.0]), drain, np.vstack([drain, drain]) / resistance)


@pytest.mark.parametrize("switch_ohms, coil_ohms", [(2.0, 8.0), (8.0, 2.0)])
def test_switch_and_coil_dissipation_of_a_closed_switch(switch_ohms, coil_ohms):
    # DC only: the supply drives the coil's resistance and the switch in series
    network = model.LoadNetwork(feed_resistance=coil_ohms)
    drive = model.Drive.from_duty(0.5, CARRIER, 3.3)
    state = model.steady_state(1.5, CARRIER, network, always_on(switch_ohms), model.Shunt.constant(0.8e-12), drive,
                               steps=512)
    current = 1.5 / (switch_ohms + coil_ohms)
    assert state.losses["switch"] == pytest.approx(switch_ohms * current ** 2, rel=1e-4)
    assert state.losses["feed"] == pytest.approx(coil_ohms * current ** 2, rel=1e-4)
    assert state.drain_power == pytest.approx(1.5 * current, rel=1e-4)
    assert state.output_power == pytest.approx(0, abs=1e-12)


def test_dissipations_add_up_to_the_drain_power():
    state = model.steady_state(1.5, CARRIER, model.LoadNetwork(), model.Switch.ohmic(3.6),
                               model.Shunt.constant(0.78e-12), model.Drive.from_duty(0.5, CARRIER, 3.3))
    assert sum(state.losses.values()) == pytest.approx(state.drain_power, rel=1e-6)
    assert state.losses["load"] >= state.output_power


def test_coil_loss_follows_the_coils_q():
    switch, shunt = model.Switch.ohmic(3.6), model.Shunt.constant(0.78e-12)
    drive = model.Drive.from_duty(0.5, CARRIER, 3.3)
    low = model.steady_state(1.5, CARRIER, model.LoadNetwork().with_coil_q(15, CARRIER), switch, shunt, drive)
    high = model.steady_state(1.5, CARRIER, model.LoadNetwork().with_coil_q(60, CARRIER), switch, shunt, drive)
    assert low.output_power < high.output_power
    feed_low = low.losses["feed"] / np.mean(low.feed_current ** 2)
    feed_high = high.losses["feed"] / np.mean(high.feed_current ** 2)
    assert feed_low == pytest.approx(4 * feed_high, rel=1e-9)
    assert feed_high == pytest.approx(OMEGA * 82.5e-9 / 60, rel=1e-9)


def test_on_resistance_reading_of_a_table():
    switch = model.Switch.ohmic(3.6)
    assert switch.on_resistance(3.3) == pytest.approx(3.6, rel=1e-6)
    assert model.Switch.ohmic(5.0).on_resistance(3.0) == pytest.approx(5.0, rel=1e-6)
    with pytest.raises(ModelError):
        switch.on_resistance(0.0)


def test_on_resistance_loss_in_the_stage():
    shunt, drive = model.Shunt.constant(0.78e-12), model.Drive.from_duty(0.5, CARRIER, 3.3)
    low = model.steady_state(1.5, CARRIER, model.LoadNetwork(), model.Switch.ohmic(2.0), shunt, drive)
    high = model.steady_state(1.5, CARRIER, model.LoadNetwork(), model.Switch.ohmic(6.0), shunt, drive)
    assert high.losses["switch"] > 1.5 * low.losses["switch"]
    assert high.output_power < low.output_power


@pytest.mark.parametrize("below, above, half_volt", [(1e-12, 2e-12, 0.5e-12), (2e-12, 1e-12, 1e-12)])
def test_charge_of_a_stepped_capacitance(below, above, half_volt):
    volts = np.array([-1.0, 0.999, 1.001, 3.0])
    shunt = model.Shunt(volts, np.array([below, below, above, above]))
    assert shunt.charge(0.5) == pytest.approx(half_volt, rel=1e-3)
    assert shunt.charge(2.0) == pytest.approx(below + above, rel=1e-3)
    assert shunt.charge(-1.5) == pytest.approx(-1.5 * below, rel=1e-3)
    assert shunt.charge(4.0) == pytest.approx(below + 3 * above, rel=1e-3)


def test_falling_capacitance_raises_the_peak():
    # the drain junctions' capacitance falls with voltage, so the same charge swings further
    network, switch = model.LoadNetwork(), model.Switch.ohmic(3.6)
    drive = model.Drive.from_duty(0.5, CARRIER, 3.3)
    linear = model.steady_state(1.5, CARRIER, network, switch, model.Shunt.constant(0.78e-12), drive)
    volts = np.array([-1.0, 0.0, 1.5, 3.0, 6.0, 9.0])
    falling = model.Shunt(volts, 0.78e-12 * np.array([1.3, 1.2, 1.0, 0.9, 0.8, 0.8]))
    nonlinear = model.steady_state(1.5, CARRIER, network, switch, falling, drive)
    assert nonlinear.peak > linear.peak + 0.1


def test_skew_raises_the_worst_turn_on_in_either_order():
    _, elements, network = ideal_network(1.412)
    aligned = ideal_state(network, elements["capacitance"])
    skewed = ideal_state(network, elements["capacitance"], skew=100e-12)
    switch = model.Switch.ohmic(0.3, threshold=0.5, high=1.0, drain_span=(-3.0, 9.0))
    forward = model.Drive.from_duty(0.5, CARRIER, 1.0, edge=1e-12, skew=100e-12)
    backward = model.Drive(tuple(reversed(forward.fingers)))
    reversed_state = model.steady_state(1.5, CARRIER, network, switch, model.Shunt.constant(elements["capacitance"]),
                                        backward, steps=2048, threshold=0.5)
    assert skewed.turn_on_share > aligned.turn_on_share + 0.01
    assert reversed_state.turn_on == pytest.approx(skewed.turn_on, rel=1e-6)


def test_jitter_averages_three_on_times():
    network, switch, shunt = model.LoadNetwork(), model.Switch.ohmic(3.6), model.Shunt.constant(0.78e-12)
    drive = model.Drive.from_duty(0.5, CARRIER, 3.3)
    quiet = model.steady_state(1.5, CARRIER, network, switch, shunt, drive)
    jitter = 20e-12
    noisy = model.steady_state(1.5, CARRIER, network, switch, shunt, model.Drive(drive.fingers, jitter))
    spread = np.sqrt(3) * np.sqrt(2) * jitter
    shorter = model.steady_state(1.5, CARRIER, network, switch, shunt, drive.shifted(-spread))
    longer = model.steady_state(1.5, CARRIER, network, switch, shunt, drive.shifted(spread))
    expected = (shorter.output_power + 4 * quiet.output_power + longer.output_power) / 6
    assert noisy.output_power == pytest.approx(expected, rel=1e-9)
    assert noisy.jitter_cost_db == pytest.approx(10 * np.log10(quiet.output_power / expected), abs=1e-9)
    assert quiet.jitter_cost_db == 0


# Gate drive

def test_gate_trapezoids_keep_duty_skew_and_edges():
    period = 1 / CARRIER
    drive = model.Drive.from_duty(0.47, CARRIER, 3.3, edge=90e-12, skew=12e-12)
    time = np.linspace(0, 4 * period, 40001)
    gates = drive.gate_voltages(time, period)
    duties = [measure.duty(time, gate, 1.65) for gate in gates]
    assert duties == pytest.approx([0.47] * 4, abs=1e-3)
    assert measure.skew([(time, gate) for gate in gates], 1.65) == pytest.approx(12e-12, abs=0.5e-12)
    late = time > period / 2
    rise = (measure.crossings(time[late], gates[3][late], 0.9 * 3.3, "rise")[0]
            - measure.crossings(time[late], gates[3][late], 0.1 * 3.3, "rise")[0])
    assert rise == pytest.approx(90e-12, rel=0.02)


def test_edges_longer_than_the_pulse_are_refused():
    drive = model.Drive.from_duty(0.5, CARRIER, 3.3, edge=1.5e-9)
    with pytest.raises(ModelError):
        drive.gate_voltages(np.linspace(0, 1 / CARRIER, 100), 1 / CARRIER)


# Tables

def test_switch_table_must_be_whole():
    with pytest.raises(ModelError):
        model.Switch(np.array([0.0, 1.0]), np.array([0.0, 1.0, 2.0]), np.zeros((2, 2)))
    with pytest.raises(ModelError):
        model.Switch(np.array([0.0, 1.0]), np.array([0.0, 1.0, 2.0]), np.array([[0, 0, 0], [0, np.nan, 1.0]]))


def test_shunt_table_file(tmp_path):
    good = tmp_path / "shunt.txt"
    good.write_text("# volts farads\n0 1e-12\n2 0.8e-12\n")
    assert model.read_shunt_table(good).at(1.0) == pytest.approx(0.9e-12)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1e-12\n2 eight\n")
    with pytest.raises(ModelError):
        model.read_shunt_table(garbled)
    with pytest.raises(ModelError):
        model.read_shunt_table(tmp_path / "missing.txt")


def test_default_network_is_the_benches_network():
    text = (ROOT / "benches" / "load_network.spice").read_text()
    values = {name: value for name, value in re.findall(r"^([lrc]\w+) \S+ \S+ (\S+)", text, flags=re.MULTILINE)}
    scale = {"n": 1e-9, "p": 1e-12}
    number = {name: float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value) for name, value in values.items()}
    network = model.LoadNetwork()
    assert number == pytest.approx({
        "lfeed": network.feed_inductance, "rfeed": network.feed_resistance,
        "lseries": network.series_inductance, "rseries": network.series_resistance,
        "cseries": network.series_capacitance, "cmatch": network.match_capacitance,
        "lmatch": network.match_inductance, "rmatch": network.match_resistance,
    })


# Command line

def test_design_command(capsys):
    assert model.main(["design", "--q", "1.412", "--omega", "1e9", "--power", "1", "--supply", "1"]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"K_P = 1\.36", printed)
    assert re.search(r"R = 1\.36\d ohm", printed)
    assert re.search(r"L = (0\.99\d*|1\.00\d*) nH", printed)


def test_design_command_refuses_a_q_without_solution(capsys):
    assert model.main(["design", "--q", "2.5"]) == 1
    assert "no zero-voltage, zero-slope solution" in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [["design"], ["design", "--q", "-1"], ["design", "--q", "one"], ["network", "--ron", "0"], ["curve"]])
def test_bad_command_lines_exit_non_zero(arguments):
    with pytest.raises(SystemExit) as stop:
        model.main(arguments)
    assert stop.value.code != 0


def test_network_command(capsys):
    assert model.main(["network", "--supply", "1.35", "--ron", "4.9", "--shunt-pf", "0.8"]) == 0
    printed = capsys.readouterr().out
    power = float(re.search(r"output power = (\S+) dBm", printed).group(1))
    assert 6.0 < power < 9.0
