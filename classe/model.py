"""Class-E stage: the analytical design set and a periodic steady state of the lossy network.

The design set follows Acar, Annema and Nauta, "Analytical Design Equations for Class-E Power
Amplifiers", Section III and Appendix II. The steady state integrates the lumped network of the
core's drain over one carrier period and closes the period by shooting.
"""

import argparse
import sys
from dataclasses import dataclass, field, replace

import numpy as np
from scipy import optimize

# q -> 0 is the RF-choke limit, where the finite-q solution loses digits as 1/q^2. At this q the
# error of the limit is of order q^2.
RF_CHOKE_Q = 1e-4

# q = 1 makes the forced and free responses coincide in (7); the set is continuous through it
RESONANT_GUARD = 1e-6


class ModelError(ValueError):
    pass


# Design set

@dataclass(frozen=True)
class DesignSet:
    q: float
    duty: float
    p: float
    phi: float
    k_l: float
    k_c: float
    k_p: float
    k_x: float
    peak_voltage: float
    peak_current: float

    def elements(self, omega, power, supply):
        """R, L, C and X of the design at omega (rad/s), output power and drain supply."""
        if omega <= 0 or power <= 0 or supply <= 0:
            raise ModelError("omega, power and supply must be positive")
        resistance = self.k_p * supply ** 2 / power
        return {
            "resistance": resistance,
            "inductance": self.k_l * resistance / omega,
            "capacitance": self.k_c / (omega * resistance),
            "reactance": self.k_x * resistance,
        }


def _solution_terms(q, d):
    """Off-state conditions at theta0 = d pi as two equations linear in u = p sin(phi), w = p cos(phi).

    With theta = omega t and v = V_C / V_DD, equation (7) with C1 and C2 from (1) and (2) reads
    v = 1 - k (w cos(theta) - u sin(theta)) + (k w - 1) cos(q (theta - 2 pi)) - (k u / q) sin(q (theta - 2 pi)),
    k = q^2 / (1 - q^2). The switch opens with v(theta0) = 0, and the capacitor then takes the coil
    current plus the load current: v'(theta0) = q^2 (d pi + p sin(theta0 + phi) - p sin(phi)).
    """
    k = q ** 2 / (1 - q ** 2)
    theta0 = d * np.pi
    lag = q * (theta0 - 2 * np.pi)
    cq, sq = np.cos(lag), np.sin(lag)
    matrix = np.array([
        [k * np.sin(theta0) - k * sq / q, -k * np.cos(theta0) + k * cq],
        [k * np.cos(theta0) - k * cq - q ** 2 * (np.cos(theta0) - 1), k * np.sin(theta0) - q * k * sq - q ** 2 * np.sin(theta0)],
    ])
    right = np.array([cq - 1, q ** 2 * d * np.pi - q * sq])
    return k, matrix, right


def _off_voltage(theta, q, k, u, w):
    lag = q * (theta - 2 * np.pi)
    return 1 - k * (w * np.cos(theta) - u * np.sin(theta)) + (k * w - 1) * np.cos(lag) - (k * u / q) * np.sin(lag)


def normalized_waveforms(q, duty, points=4096):
    """(theta, V_C / V_DD, I_S / I_0) over one period of the ideal stage, the switch closed first."""
    design, (solved_q, k, u, w) = _solve(q, duty)
    d = 2 * duty
    theta = np.linspace(0, 2 * np.pi, points, endpoint=False)
    closed = theta < d * np.pi
    voltage = np.where(closed, 0.0, _off_voltage(theta, solved_q, k, u, w))
    current = np.where(closed, theta / design.p - np.sin(design.phi) + np.sin(theta + design.phi), 0.0)
    return theta, voltage, current / _dc_share(design.p, design.phi, d)


def _dc_share(p, phi, d):
    """I_0 / I_R, the mean switch current over the load current's amplitude, (15)."""
    return d ** 2 * np.pi / (4 * p) - d / 2 * np.sin(phi) + (np.cos(phi) - np.cos(d * np.pi + phi)) / (2 * np.pi)


def _solve(q, duty):
    if not np.isfinite(q) or q < 0:
        raise ModelError(f"q must be zero or positive, not {q}")
    if not 0 < duty < 1:
        raise ModelError(f"duty must lie between 0 and 1, not {duty}")
    d = 2 * duty
    solved_q = max(q, RF_CHOKE_Q)
    if abs(solved_q - 1) < RESONANT_GUARD:
        solved_q = 1 + RESONANT_GUARD
    k, matrix, right = _solution_terms(solved_q, d)
    if abs(np.linalg.det(matrix)) < 1e-12 * np.max(np.abs(matrix)) ** 2:
        raise ModelError(f"no zero-voltage, zero-slope solution at q = {q:g}, duty {duty:g}: the conditions are singular")
    u, w = np.linalg.solve(matrix, right)
    p, phi = float(np.hypot(u, w)), float(np.arctan2(u, w))

    # (16) to (18), from I_R^2 R / 2 = I_0 V_DD with an ideal switch
    k_l = p / (2 * _dc_share(p, phi, d))
    theta = np.linspace(d * np.pi, 2 * np.pi, 8192)
    voltage = _off_voltage(theta, solved_q, k, u, w)
    if not k_l > 0 or np.min(voltage) < -1e-6:
        raise ModelError(f"no zero-voltage, zero-slope solution at q = {q:g}, duty {duty:g}: "
                         f"the only solution has {'a negative feed inductance' if not k_l > 0 else 'the drain below zero while the switch is open'}")
    k_c = 1 / (solved_q ** 2 * k_l)
    k_p = p ** 2 / (2 * k_l ** 2)

    # (19): quadrature Fourier components of V_C against the load current
    grid = np.linspace(0, 2 * np.pi, 16384, endpoint=False)
    whole = np.where(grid < d * np.pi, 0.0, _off_voltage(grid, solved_q, k, u, w))
    in_phase = 2 * np.mean(whole * np.sin(grid + phi))
    quadrature = 2 * np.mean(whole * np.cos(grid + phi))
    k_x = quadrature / in_phase

    on = np.linspace(0, d * np.pi, 4096)
    current = on / p - np.sin(phi) + np.sin(on + phi)
    design = DesignSet(q=q, duty=duty, p=p, phi=phi, k_l=k_l if q > 0 else np.inf, k_c=k_c, k_p=k_p, k_x=k_x,
                       peak_voltage=float(np.max(voltage)),
                       peak_current=float(np.max(current) / _dc_share(p, phi, d)))
    return design, (solved_q, k, u, w)


def design_set(q, duty=0.5):
    """K_L, K_C, K_P and K_X of the ideal stage at q and switch duty (0.5 is 50%, d = 1 in the paper)."""
    return _solve(q, duty)[0]


# Lumped network of the drain

@dataclass(frozen=True)
class LoadNetwork:
    """Feed coil, series resonator and L-match of benches/load_network.spice, into the load.

    Without a match capacitance the series branch ends in the load resistance itself, with the
    match inductance and resistance (if any) in series.
    """
    feed_inductance: float = 82.5e-9
    feed_resistance: float = 7.50
    series_inductance: float = 563e-9
    series_resistance: float = 51.2
    series_capacitance: float = 0.239e-12
    match_capacitance: float = 2.79e-12
    match_inductance: float = 38.2e-9
    match_resistance: float = 3.47
    load_resistance: float = 50.0

    def with_coil_q(self, quality, frequency):
        """The same network with every coil's series resistance at omega L / Q."""
        if quality <= 0:
            raise ModelError("a coil's Q must be positive")
        omega = 2 * np.pi * frequency
        return replace(self, feed_resistance=omega * self.feed_inductance / quality,
                       series_resistance=omega * self.series_inductance / quality,
                       match_resistance=omega * self.match_inductance / quality)


@dataclass(frozen=True)
class Switch:
    """Drain current of the whole switch against its gate voltage (all groups together) and drain voltage.

    Each of the four groups carries a quarter of it at its own gate voltage.
    """
    gate_volts: np.ndarray
    drain_volts: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        gate, drain, current = (np.asarray(array, dtype=float) for array in (self.gate_volts, self.drain_volts, self.current))
        if current.shape != (len(gate), len(drain)) or len(gate) < 2 or len(drain) < 3:
            raise ModelError(f"a switch table needs gate by drain values, not {current.shape} for {len(gate)} by {len(drain)}")
        if np.any(np.diff(gate) <= 0) or np.any(np.diff(drain) <= 0):
            raise ModelError("the switch table's voltages must rise")
        if not np.all(np.isfinite(current)):
            raise ModelError("the switch table holds a value that is not a number")
        object.__setattr__(self, "gate_volts", gate)
        object.__setattr__(self, "drain_volts", drain)
        object.__setattr__(self, "current", current)

    @classmethod
    def ohmic(cls, resistance, threshold=0.8, high=3.3, drain_span=(-2.0, 12.0), diode=0.6):
        """An on-resistance above threshold, ramping in over 10 mV, and a body diode.

        The diode conducts below -diode volts through the same resistance.
        """
        if resistance <= 0:
            raise ModelError("the on-resistance must be positive")
        gate = np.array([0.0, threshold - 0.005, threshold + 0.005, max(high, threshold + 0.01) + 1.0])
        drain = np.linspace(drain_span[0], drain_span[1], 281)
        conductance = np.array([0.0, 0.0, 1.0, 1.0]) / resistance
        body = np.minimum(drain + diode, 0) / resistance
        current = np.where(conductance[:, None] > 0, conductance[:, None] * drain[None, :], body[None, :])
        return cls(gate, drain, current)

    def on_resistance(self, gate, current=13e-3):
        """Drain voltage over current at a gate voltage and a drain current, as the switch bench reads it."""
        row = np.array([np.interp(gate, self.gate_volts, column) for column in self.current.T])
        if not row[0] < current < row[-1]:
            raise ModelError(f"{current:g} A lies outside the table at {gate:g} V on the gate")
        return float(np.interp(current, row, self.drain_volts) / current)


@dataclass(frozen=True)
class Shunt:
    """Small-signal capacitance of the drain node against drain voltage."""
    drain_volts: np.ndarray
    farads: np.ndarray

    def __post_init__(self):
        volts, farads = np.asarray(self.drain_volts, dtype=float), np.asarray(self.farads, dtype=float)
        if volts.shape != farads.shape or len(volts) < 2 or np.any(np.diff(volts) <= 0):
            raise ModelError("a shunt table needs rising voltages and one capacitance for each")
        if not np.all(np.isfinite(farads)) or np.any(farads <= 0):
            raise ModelError("every shunt capacitance must be a positive number")
        object.__setattr__(self, "drain_volts", volts)
        object.__setattr__(self, "farads", farads)

    @classmethod
    def constant(cls, farads):
        return cls(np.array([-10.0, 20.0]), np.array([farads, farads]))

    def at(self, volts):
        return np.interp(volts, self.drain_volts, self.farads)

    def charge(self, volts):
        """Charge from 0 V, with the end capacitances held beyond the table."""
        volts = np.asarray(volts, dtype=float)
        table = np.concatenate(([0.0], np.cumsum(np.diff(self.drain_volts) * (self.farads[1:] + self.farads[:-1]) / 2)))

        def from_first(values):
            below = (values - self.drain_volts[0]) * self.farads[0]
            above = table[-1] + (values - self.drain_volts[-1]) * self.farads[-1]
            inside = np.interp(values, self.drain_volts, table)
            return np.where(values < self.drain_volts[0], below, np.where(values > self.drain_volts[-1], above, inside))

        return from_first(volts) - from_first(np.array(0.0))


@dataclass(frozen=True)
class Finger:
    """Gate drive of one switch group: 50% crossings within the period, 10 to 90% edge times, high level."""
    rise_at: float
    fall_at: float
    rise_time: float
    fall_time: float
    high: float


@dataclass(frozen=True)
class Drive:
    fingers: tuple
    jitter_rms: float = 0.0

    @classmethod
    def from_duty(cls, duty, frequency, high, edge=90e-12, skew=0.0, jitter_rms=0.0):
        """Four groups at one duty, their edges spread evenly over the skew."""
        if not 0 < duty < 1:
            raise ModelError(f"duty must lie between 0 and 1, not {duty}")
        period = 1 / frequency
        offsets = np.linspace(-skew / 2, skew / 2, 4)
        return cls(tuple(Finger(offset, offset + duty * period, edge, edge, high) for offset in offsets), jitter_rms)

    def shifted(self, on_time):
        """The same drive with every falling edge moved by on_time."""
        return replace(self, fingers=tuple(replace(finger, fall_at=finger.fall_at + on_time) for finger in self.fingers))

    def gate_voltages(self, time, period):
        """Each group's gate voltage at the given times, a trapezoid through its 50% crossings."""
        voltages = []
        for finger in self.fingers:
            rise_span, fall_span = finger.rise_time / 0.8, finger.fall_time / 0.8
            since_rise = np.mod(time - finger.rise_at, period)
            on_time = np.mod(finger.fall_at - finger.rise_at, period)
            if rise_span / 2 + fall_span / 2 >= min(on_time, period - on_time):
                raise ModelError("a gate edge is longer than the pulse that it bounds")
            after_rise = np.clip(0.5 + since_rise / rise_span, 0, 1)
            before_fall = np.clip(0.5 - (since_rise - on_time) / fall_span, 0, 1)
            next_rise = np.clip(0.5 + (since_rise - period) / rise_span, 0, 1)
            level = np.maximum(np.minimum(after_rise, before_fall), next_rise)
            voltages.append(finger.high * level)
        return np.array(voltages)

    def turn_on_times(self, threshold, period):
        """Each group's rising crossing of the switch threshold, within the period."""
        times = []
        for finger in self.fingers:
            if not 0 < threshold < finger.high:
                raise ModelError(f"the threshold {threshold:g} V lies outside the gate swing")
            times.append(np.mod(finger.rise_at + (threshold / finger.high - 0.5) * finger.rise_time / 0.8, period))
        return np.array(times)


# Periodic steady state

@dataclass
class SteadyState:
    supply: float
    frequency: float
    time: np.ndarray
    drain: np.ndarray
    feed_current: np.ndarray
    switch_current: np.ndarray
    output: np.ndarray
    gates: np.ndarray
    output_power: float
    drain_power: float
    drain_efficiency: float
    turn_on: float
    peak: float
    losses: dict = field(default_factory=dict)
    jitter_cost_db: float = 0.0

    @property
    def output_dbm(self):
        return 10 * np.log10(self.output_power / 1e-3)

    @property
    def turn_on_share(self):
        return self.turn_on / self.supply


def _network_matrices(network, supply):
    """dx/dt = A x + b for every state but the drain, and the drain node's current a . x.

    States: feed current, drain voltage, series current, series capacitor voltage, then the match
    node voltage and the match current where the network has a match.
    """
    n = network
    if n.match_capacitance > 0:
        size = 6
        series_inductance, series_resistance = n.series_inductance, n.series_resistance
    else:
        size = 4
        series_inductance = n.series_inductance + n.match_inductance
        series_resistance = n.series_resistance + n.match_resistance + n.load_resistance
    a = np.zeros((size, size))
    b = np.zeros(size)
    a[0, 0], a[0, 1], b[0] = -n.feed_resistance / n.feed_inductance, -1 / n.feed_inductance, supply / n.feed_inductance
    a[2, 1], a[2, 2], a[2, 3] = 1 / series_inductance, -series_resistance / series_inductance, -1 / series_inductance
    a[3, 2] = 1 / n.series_capacitance
    if size == 6:
        a[2, 4] = -1 / series_inductance
        a[4, 2], a[4, 5] = 1 / n.match_capacitance, -1 / n.match_capacitance
        a[5, 4], a[5, 5] = 1 / n.match_inductance, -(n.match_resistance + n.load_resistance) / n.match_inductance
    drain_row = np.zeros(size)
    drain_row[0], drain_row[2] = 1.0, -1.0
    return a, b, drain_row


class _Period:
    """One carrier period of the network by the trapezoid rule, charge-conserving at the drain."""

    def __init__(self, supply, frequency, network, switch, shunt, drive, steps):
        self.period = 1 / frequency
        self.steps = steps
        self.step = self.period / steps
        self.time = np.arange(steps + 1) * self.step
        self.gates = drive.gate_voltages(self.time, self.period)

        # switch current against drain voltage at every step, a quarter for each group
        volts = switch.drain_volts
        self.grid_start, self.grid_step = volts[0], (volts[-1] - volts[0]) / 800
        self.grid = self.grid_start + self.grid_step * np.arange(801)
        columns = np.array([np.interp(self.grid, volts, row) for row in switch.current])
        self.rows = np.zeros((steps + 1, len(self.grid)))
        for gate in self.gates:
            index = np.clip(np.searchsorted(switch.gate_volts, gate) - 1, 0, len(switch.gate_volts) - 2)
            low, high = switch.gate_volts[index], switch.gate_volts[index + 1]
            weight = np.clip((gate - low) / (high - low), 0, 1)[:, None]
            self.rows += ((1 - weight) * columns[index] + weight * columns[index + 1]) / len(self.gates)
        # the step loop reads single values, which Python lists give much faster than arrays
        self.row_lists = self.rows.tolist()
        # charge as the trapezoid sum of the same samples that _charge interpolates, so it is continuous
        capacitances = shunt.at(self.grid)
        self.charges = np.concatenate(([0.0], np.cumsum(self.grid_step * (capacitances[1:] + capacitances[:-1]) / 2))).tolist()
        self.capacitances = capacitances.tolist()
        self.last_index = len(self.grid) - 2

        a, b, drain_row = _network_matrices(network, supply)
        self.size = len(b)
        others = [index for index in range(self.size) if index != 1]
        half = self.step / 2
        inverse = np.linalg.inv(np.eye(self.size - 1) - half * a[np.ix_(others, others)])
        self.others = others
        self.carry = inverse @ (np.eye(self.size)[others] + half * a[others])
        self.forcing = inverse @ (self.step * b[others])
        self.coupling = inverse @ (half * a[others, 1])
        self.drain_row = drain_row
        self.drain_others = drain_row[others]
        self.half = half

    def _lookup(self, table, volts):
        place = (volts - self.grid_start) / self.grid_step
        index = min(max(int(place), 0), self.last_index)
        share = place - index
        value = table[index] + share * (table[index + 1] - table[index])
        return value, (table[index + 1] - table[index]) / self.grid_step

    def _charge(self, volts):
        place = (volts - self.grid_start) / self.grid_step
        index = min(max(int(place), 0), self.last_index)
        share = place - index
        capacitance = self.capacitances[index] + share * (self.capacitances[index + 1] - self.capacitances[index])
        charge = self.charges[index] + self.grid_step * share * (self.capacitances[index] + capacitance) / 2
        if place < 0 or place > self.last_index + 1:
            edge = 0 if place < 0 else self.last_index + 1
            capacitance = self.capacitances[edge]
            charge = self.charges[edge] + (volts - self.grid_start - edge * self.grid_step) * capacitance
        return charge, capacitance

    def _solve_drain(self, start, row, target, feedthrough):
        """Drain voltage at the step's end: Newton's method, kept inside a bracket that it narrows.

        The residual rises with the voltage, but the tables are piecewise linear, so a plain Newton
        step can cycle between two segments.
        """
        def residual(volts):
            charge, capacitance = self._charge(volts)
            current, slope = self._lookup(row, volts)
            return (charge + self.half * current - self.half * feedthrough * volts - target,
                    capacitance + self.half * slope - self.half * feedthrough)

        low, high = -np.inf, np.inf
        guess = start
        for _ in range(100):
            value, derivative = residual(guess)
            if value > 0:
                high = guess
            else:
                low = guess
            step = guess - value / derivative
            if abs(step - guess) < 1e-12 or high - low < 1e-12:
                return step if low <= step <= high else guess
            if low < step < high:
                guess = step
            elif np.isfinite(low) and np.isfinite(high):
                guess = (low + high) / 2
            else:
                guess = step
        raise ModelError("the drain node did not converge within a step")

    def run(self, state, keep=False):
        """State after one period, and every step's state if keep."""
        state = np.array(state, dtype=float)
        record = [state.copy()] if keep else None
        feedthrough = float(self.drain_others @ self.coupling)
        for step in range(self.steps):
            volts = float(state[1])
            charge, _ = self._charge(volts)
            current, _ = self._lookup(self.row_lists[step], volts)
            known = charge + self.half * (float(self.drain_row @ state) - current)
            base = self.carry @ state + self.forcing
            constant = self.half * float(self.drain_others @ base)
            row = self.row_lists[step + 1]
            guess = self._solve_drain(volts, row, constant + known, feedthrough)
            state = np.empty(self.size)
            state[1] = guess
            state[self.others] = base + self.coupling * guess
            if keep:
                record.append(state.copy())
        return state, (np.array(record) if keep else None)


def _scales(size):
    return np.array([1e-2, 1.0, 1e-2, 1.0, 1.0, 1e-2][:size])


def _periodic(period_map, size, supply):
    """Initial state whose period ends where it started, by shooting from a warmed-up start."""
    # the series capacitor holds the drain's mean, which is near the supply
    state = np.zeros(size)
    state[1], state[3] = supply, supply
    for _ in range(8):
        state, _ = period_map.run(state)
    scale = _scales(size)

    def mismatch(scaled):
        return (period_map.run(scaled * scale)[0] - scaled * scale) / scale

    # hybr can stop short of the closure wanted, so it restarts from there with a fresh Jacobian
    scaled = state / scale
    for _ in range(4):
        scaled = optimize.root(mismatch, scaled, method="hybr", options={"xtol": 1e-11}).x
        closure = np.max(np.abs(mismatch(scaled)))
        if closure < 1e-7:
            return scaled * scale
    raise ModelError(f"the steady state did not close: the period misses its start by {closure:.2g} (scaled)")


def _carrier(values, frequency, time):
    phase = 2 * np.pi * frequency * time
    return float(np.hypot(2 * np.mean(values * np.cos(phase)), 2 * np.mean(values * np.sin(phase))))


def _single_state(supply, frequency, network, switch, shunt, drive, steps, threshold):
    period_map = _Period(supply, frequency, network, switch, shunt, drive, steps)
    start = _periodic(period_map, period_map.size, supply)
    _, record = period_map.run(start, keep=True)
    time = period_map.time[:-1]
    record = record[:-1]
    drain = record[:, 1]
    if drain.min() < switch.drain_volts[0] or drain.max() > switch.drain_volts[-1]:
        raise ModelError(f"the drain swings from {drain.min():.3g} to {drain.max():.3g} V, outside the switch table")
    switch_current = np.array([period_map._lookup(period_map.row_lists[index], volts)[0] for index, volts in enumerate(drain)])
    if period_map.size == 6:
        load_current, match_current = record[:, 5], record[:, 5]
    else:
        load_current, match_current = record[:, 2], record[:, 2]
    output = network.load_resistance * load_current
    carrier = _carrier(output, frequency, time)
    output_power = carrier ** 2 / (2 * network.load_resistance)
    drain_power = supply * float(np.mean(record[:, 0]))
    if drain_power <= 0:
        raise ModelError(f"the drain supply delivers {drain_power:g} W")
    period = 1 / frequency
    turn_on_times = drive.turn_on_times(threshold, period)
    turn_on = float(np.max(np.abs(np.interp(turn_on_times, time, drain, period=period))))
    losses = {
        "switch": float(np.mean(drain * switch_current)),
        "feed": network.feed_resistance * float(np.mean(record[:, 0] ** 2)),
        "series": network.series_resistance * float(np.mean(record[:, 2] ** 2)),
        "match": network.match_resistance * float(np.mean(match_current ** 2)),
        "load": network.load_resistance * float(np.mean(load_current ** 2)),
    }
    return SteadyState(supply=supply, frequency=frequency, time=time, drain=drain, feed_current=record[:, 0],
                       switch_current=switch_current, output=output, gates=period_map.gates[:, :-1],
                       output_power=output_power, drain_power=drain_power,
                       drain_efficiency=output_power / drain_power, turn_on=turn_on,
                       peak=float(drain.max()), losses=losses)


# three-point Gauss-Hermite rule for a normal spread of the on-time
JITTER_POINTS = (-np.sqrt(3), 0.0, np.sqrt(3))
JITTER_WEIGHTS = (1 / 6, 2 / 3, 1 / 6)


def steady_state(supply, frequency, network, switch, shunt, drive, steps=2048, threshold=0.8):
    """Periodic steady state of the drain network driven by the switch.

    Jitter is taken as a slow spread of the on-time, each edge independent, so the powers are
    averaged over three on-times; the waveforms and voltages are those of the mean on-time.
    """
    if supply <= 0 or frequency <= 0:
        raise ModelError("supply and frequency must be positive")
    state = _single_state(supply, frequency, network, switch, shunt, drive, steps, threshold)
    if drive.jitter_rms > 0:
        spread = np.sqrt(2) * drive.jitter_rms
        powers = []
        for point in JITTER_POINTS:
            shifted = state if point == 0 else _single_state(supply, frequency, network, switch, shunt,
                                                              drive.shifted(point * spread), steps, threshold)
            powers.append((shifted.output_power, shifted.drain_power))
        output_power = sum(weight * power[0] for weight, power in zip(JITTER_WEIGHTS, powers))
        drain_power = sum(weight * power[1] for weight, power in zip(JITTER_WEIGHTS, powers))
        state.jitter_cost_db = 10 * np.log10(state.output_power / output_power)
        state.output_power, state.drain_power = output_power, drain_power
        state.drain_efficiency = output_power / drain_power
    return state


# Command line

CARRIER = 433.92e6


def _print_design(arguments):
    given = [arguments.omega, arguments.power, arguments.supply]
    if any(value is not None for value in given) and any(value is None for value in given):
        raise ModelError("element values need --omega, --power and --supply together")
    design = design_set(arguments.q, arguments.duty)
    print(f"q = {arguments.q:g}{' (RF choke)' if arguments.q == 0 else ''}, duty = {100 * arguments.duty:g}%")
    print(f"K_L = {design.k_l:.4g}")
    print(f"K_C = {design.k_c:.4g}")
    print(f"K_P = {design.k_p:.4g}")
    print(f"K_X = {design.k_x:.4g}")
    print(f"peak switch voltage = {design.peak_voltage:.4g} x V_DD")
    print(f"peak switch current = {design.peak_current:.4g} x I_DC")
    if given[0] is not None:
        elements = design.elements(*given)
        print(f"R = {elements['resistance']:.4g} ohm")
        print(f"L = {elements['inductance'] * 1e9:.4g} nH")
        print(f"C = {elements['capacitance'] * 1e12:.4g} pF")
        print(f"X = {elements['reactance']:.4g} ohm")


def read_shunt_table(path):
    """Two columns, drain voltage and capacitance in farads; # starts a comment."""
    try:
        rows = [line.split("#")[0].split() for line in open(path, encoding="utf-8")]
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    rows = [row for row in rows if row]
    try:
        values = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise ModelError(f"{path}: a line is not two numbers") from None
    if values.ndim != 2 or values.shape[1] != 2:
        raise ModelError(f"{path}: every line must hold two numbers")
    return Shunt(values[:, 0], values[:, 1])


def _print_network(arguments):
    frequency = arguments.frequency
    network = LoadNetwork().with_coil_q(arguments.coil_q, CARRIER) if arguments.coil_q else LoadNetwork()
    shunt = read_shunt_table(arguments.shunt_table) if arguments.shunt_table else Shunt.constant(arguments.shunt_pf * 1e-12)
    switch = Switch.ohmic(arguments.ron, arguments.threshold, arguments.drive)
    drive = Drive.from_duty(arguments.duty, frequency, arguments.drive, arguments.edge_ps * 1e-12,
                            arguments.skew_ps * 1e-12, arguments.jitter_ps * 1e-12)
    state = steady_state(arguments.supply, frequency, network, switch, shunt, drive, threshold=arguments.threshold)
    print(f"output power = {state.output_dbm:.3f} dBm ({1e3 * state.output_power:.3f} mW)")
    print(f"drain efficiency = {100 * state.drain_efficiency:.2f} %")
    print(f"turn-on voltage = {100 * state.turn_on_share:.2f} % of the drain supply")
    print(f"peak drain voltage = {state.peak:.3f} V")
    for name, watts in state.losses.items():
        print(f"{name} dissipation = {1e3 * watts:.3f} mW")
    if drive.jitter_rms > 0:
        print(f"jitter cost = {state.jitter_cost_db:.4f} dB")


def _positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def _not_negative(text):
    value = float(text)
    if not value >= 0:
        raise argparse.ArgumentTypeError(f"{text} is not zero or positive")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m classe.model")
    commands = parser.add_subparsers(dest="command", required=True)

    design = commands.add_parser("design", help="design set and element values of the ideal stage")
    design.add_argument("--q", type=_not_negative, required=True, help="1 / (omega sqrt(L C)); 0 is the RF-choke case")
    design.add_argument("--duty", type=float, default=0.5, help="switch duty, 0.5 for 50%%")
    design.add_argument("--omega", type=_positive, help="rad/s")
    design.add_argument("--power", type=_positive, help="output power, W")
    design.add_argument("--supply", type=_positive, help="drain supply, V")

    network = commands.add_parser("network", help="steady state of the core's drain network")
    network.add_argument("--supply", type=_positive, default=1.5, help="drain supply, V")
    network.add_argument("--drive", type=_positive, default=3.3, help="gate high level, V")
    network.add_argument("--frequency", type=_positive, default=CARRIER, help="Hz")
    network.add_argument("--ron", type=_positive, default=3.6, help="switch on-resistance, ohm")
    network.add_argument("--threshold", type=_positive, default=0.8, help="switch threshold, V")
    network.add_argument("--shunt-pf", type=_positive, default=0.78, help="constant shunt capacitance, pF")
    network.add_argument("--shunt-table", help="file of drain voltage and capacitance (F) pairs")
    network.add_argument("--duty", type=float, default=0.5, help="gate duty at its 50%% level")
    network.add_argument("--edge-ps", type=_positive, default=90.0, help="10 to 90%% gate edges, ps")
    network.add_argument("--skew-ps", type=_not_negative, default=0.0, help="spread of the four groups' edges, ps")
    network.add_argument("--jitter-ps", type=_not_negative, default=0.0, help="rms edge jitter, ps")
    network.add_argument("--coil-q", type=_positive, help="Q of every coil (default: the bench's network, Q 30)")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "design":
            _print_design(arguments)
        else:
            _print_network(arguments)
    except ModelError as error:
        print(f"python3 -m classe.model {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
