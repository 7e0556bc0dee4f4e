"""Transient of a line deck by modified nodal analysis: Newton on the drivers, trapezoidal charges, a fixed grid
step taken in parts where a driver moves fast."""
from __future__ import annotations

import bisect
import difflib
import math
import time
from dataclasses import dataclass

import numpy as np

from . import line
from .elements import (GROUND, Capacitor, Deck, Inductor, Instance, LosslessLine, Resistor, SolverError, TLine,
                       VoltageSource)

# every node sees this conductance to ground, so a floating node (an open line end, an unused pin) stays defined
GMIN_S = 1e-12
# .ic holds its nodes through this conductance, during the operating point only
IC_CONDUCTANCE_S = 1.0
VOLTAGE_TOL_V = 1e-6
CURRENT_TOL_A = 1e-9
MAX_NEWTON_ITERATIONS = 100
# damping: a Newton step is scaled down so that no node moves more than this, which keeps a steep driver
# curve from throwing the iterate far outside the driver's tables
MAX_CHANGE_V = 0.2
MAX_STEPS = 1_000_000
# A grid step that moves a driver's node by more than this is taken again in parts, because the grid follows
# the input ramp and a two-stage cell's inner node switches several times faster. The limit lies above the
# 36 mV by which the input ramp moves in one grid step, so the ramp alone splits no step.
MAX_DRIVER_CHANGE_V = 0.05
# the shortest part as a share of the grid step, kept whatever its change, so that a jump cannot stall the run
LEAST_PART = 1.0 / 1024


@dataclass
class Transient:
    time_s: np.ndarray
    voltages: dict
    currents: dict
    monitors: dict
    step_s: float
    steps: int
    newton_iterations: int
    wall_s: float
    least_step_s: float

    def names(self) -> list[str]:
        return ([f"v({node})" for node in self.voltages] + [f"i({source})" for source in self.currents]
                + list(self.monitors))

    def vector(self, name: str) -> np.ndarray:
        """A vector by its ngspice name, v(node) or i(source), or by a monitor's name."""
        key = name.strip()
        lowered = key.lower()
        if lowered.startswith("v(") and lowered.endswith(")"):
            found = _lookup(self.voltages, key[2:-1].strip())
        elif lowered.startswith("i(") and lowered.endswith(")"):
            found = _lookup(self.currents, key[2:-1].strip())
        else:
            found = _lookup(self.monitors, key)
        if found is None:
            near = difflib.get_close_matches(lowered, [known.lower() for known in self.names()], n=5)
            raise SolverError(f"no vector {name!r} in the transient (near names: {', '.join(near) or 'none'})")
        return found


def _lookup(table: dict, key: str):
    if key in table:
        return table[key]
    for known, vector in table.items():
        if known.lower() == key.lower():
            return vector
    return None


@dataclass
class _Device:
    name: str
    element: object
    scatter: np.ndarray


@dataclass
class _Line:
    name: str
    ports: tuple
    rows: tuple
    z0_ohm: float
    td_s: float


def _when(time_s) -> str:
    return "at the operating point" if time_s is None else f"at t = {time_s * 1e12:.4f} ps"


class _Circuit:
    """The deck's unknowns (node voltages, then branch currents) and its linear matrices, ground in the last
    row and column."""

    def __init__(self, deck: Deck, instances):
        self.deck = deck
        if not deck.elements:
            raise SolverError(f"{deck.source}: the deck has no elements")

        # checks, nodes and branches
        self.nodes: dict = {}
        branches = []
        resolved = []
        seen = set()
        for element in deck.elements:
            resolved.append(self._register(element, instances))
            if element.name.lower() in seen:
                raise SolverError(f"{deck.source} line {element.line}: a second element named {element.name}")
            seen.add(element.name.lower())
            if isinstance(element, (VoltageSource, Inductor)):
                branches.append(element.name)
            elif isinstance(element, (TLine, LosslessLine)):
                branches += [f"{element.name}:a", f"{element.name}:b"]
        if not self.nodes:
            raise SolverError(f"{deck.source}: the deck has no node besides ground")
        for node in deck.ic:
            if node not in self.nodes:
                raise SolverError(f"{deck.source}: .ic names {node!r}, which is not a node of the deck")
            if not (isinstance(deck.ic[node], (int, float)) and math.isfinite(deck.ic[node])):
                raise SolverError(f"{deck.source}: .ic of {node!r} is not a number")

        # stamps
        self.node_count = len(self.nodes)
        self.size = self.node_count + len(branches)
        ground = self.size
        self.index = dict(self.nodes)
        self.index[GROUND] = ground
        extended = self.size + 1
        common = np.zeros((extended, extended))
        storage = np.zeros((extended, extended))
        dc_rows = np.zeros((extended, extended))
        transient_rows = np.zeros((extended, extended))
        self.sources: list = []
        self.lines: list = []
        self.devices: list = []
        row = self.node_count

        for node in range(self.node_count):
            common[node, node] += GMIN_S

        for element, extra in zip(deck.elements, resolved):
            if isinstance(element, Resistor):
                _stamp_pair(common, self.index[element.a], self.index[element.b], 1.0 / element.ohm)
            elif isinstance(element, Capacitor):
                _stamp_pair(storage, self.index[element.a], self.index[element.b], element.farad)
            elif isinstance(element, VoltageSource):
                _stamp_branch(common, self.index[element.plus], self.index[element.minus], row)
                self.sources.append((element, row))
                row += 1
            elif isinstance(element, Inductor):
                _stamp_branch(common, self.index[element.a], self.index[element.b], row)
                storage[row, row] = -element.henry
                row += 1
            elif isinstance(element, (TLine, LosslessLine)):
                z0_ohm, td_s = extra
                a_plus, a_minus, b_plus, b_minus = (self.index[node] for node in
                                                    (element.a_plus, element.a_minus, element.b_plus, element.b_minus))
                row_a, row_b = row, row + 1
                row += 2
                for plus, minus, branch in ((a_plus, a_minus, row_a), (b_plus, b_minus, row_b)):
                    common[plus, branch] += 1.0
                    common[minus, branch] -= 1.0
                    transient_rows[branch, plus] += 1.0
                    transient_rows[branch, minus] -= 1.0
                    transient_rows[branch, branch] = -z0_ohm

                # DC through-connection, v_a = v_b and i_a = -i_b
                dc_rows[row_a, a_plus] += 1.0
                dc_rows[row_a, a_minus] -= 1.0
                dc_rows[row_a, b_plus] -= 1.0
                dc_rows[row_a, b_minus] += 1.0
                dc_rows[row_b, row_a] = 1.0
                dc_rows[row_b, row_b] = 1.0
                self.lines.append(_Line(element.name, (a_plus, a_minus, b_plus, b_minus), (row_a, row_b), z0_ohm,
                                        td_s))
            elif isinstance(element, Instance):
                scatter = np.zeros((extended, len(extra.nodes)))
                for column, node in enumerate(extra.nodes):
                    scatter[self.index[node], column] = 1.0
                self.devices.append(_Device(element.name, extra, scatter[:ground]))

        # operating point and transient systems
        self.ic_rows = [self.index[node] for node in deck.ic]
        self.ic_volts = np.array([float(deck.ic[node]) for node in deck.ic])
        dc_rows[self.ic_rows, self.ic_rows] += IC_CONDUCTANCE_S
        self.dc_matrix = (common + dc_rows)[:ground, :ground]
        self.transient_matrix = (common + transient_rows)[:ground, :ground]
        self.storage = storage[:ground, :ground]
        self.names = list(self.nodes) + branches
        self.driver_rows = np.array(sorted({int(row) for device in self.devices
                                            for row in np.flatnonzero(device.scatter.any(axis=1))}), dtype=int)

    def _register(self, element, instances):
        """Checks one element and enters its nodes; returns what stamping it needs besides its fields."""
        where = f"{self.deck.source} line {getattr(element, 'line', '?')}: {getattr(element, 'name', element)}"
        if isinstance(element, Resistor):
            _require(element.ohm, where, "resistance", lambda value: value != 0.0, "a nonzero number")
            self._enter(element.a, element.b)
        elif isinstance(element, Capacitor):
            _require(element.farad, where, "capacitance", lambda value: True, "a number")
            self._enter(element.a, element.b)
        elif isinstance(element, Inductor):
            _require(element.henry, where, "inductance", lambda value: True, "a number")
            self._enter(element.a, element.b)
        elif isinstance(element, VoltageSource):
            self._enter(element.plus, element.minus)
        elif isinstance(element, TLine):
            _require(element.z0_ohm, where, "Z0", lambda value: value > 0, "a positive number")
            _require(element.td_s, where, "TD", lambda value: value > 0, "a positive number")
            self._enter(element.a_plus, element.a_minus, element.b_plus, element.b_minus)
            return element.z0_ohm, element.td_s
        elif isinstance(element, LosslessLine):
            self._enter(element.a_plus, element.a_minus, element.b_plus, element.b_minus)
            try:
                return line.characteristic(element.l_h_per_m, element.c_f_per_m, element.length_m)
            except SolverError as error:
                raise SolverError(f"{where}: {error}") from None
        elif isinstance(element, Instance):
            if instances is None:
                raise SolverError(f"{where}: an instance of {element.cell} needs a driver model, and none was given")
            device = instances(element)
            if not getattr(device, "nodes", None):
                raise SolverError(f"{where}: the driver model of {element.cell} names no nodes")
            self._enter(*device.nodes)
            return device
        else:
            raise SolverError(f"{where}: {type(element).__name__} is not an element the solver runs")
        return None

    def _enter(self, *nodes):
        for node in nodes:
            if node != GROUND and node not in self.nodes:
                self.nodes[node] = len(self.nodes)

    def newton(self, matrix, rhs, guess, charge_scale: float, time_s) -> tuple[np.ndarray, np.ndarray, int]:
        """Solves matrix @ x + device currents + charge_scale * device charges = rhs from guess; returns the
        solution, the devices' charges there, and the iterations used."""
        x = guess
        for iteration in range(1, MAX_NEWTON_ITERATIONS + 1):
            residual = matrix @ x - rhs
            jacobian = matrix.copy()
            charge = np.zeros(self.size)
            capacitances = []
            for device in self.devices:
                current, conductance, device_charge, capacitance = (
                    np.asarray(part, dtype=float) for part in _call(device, "evaluate", x, time_s))
                residual += device.scatter @ (current + charge_scale * device_charge)
                jacobian += device.scatter @ (conductance + charge_scale * capacitance) @ device.scatter.T
                charge += device.scatter @ device_charge
                capacitances.append(capacitance)
            try:
                step = np.linalg.solve(jacobian, -residual)
            except np.linalg.LinAlgError:
                raise SolverError(f"{self.deck.source}: singular circuit matrix {_when(time_s)} (a loop of voltage "
                                  f"sources and inductors?)") from None
            if not np.isfinite(step).all():
                raise SolverError(f"{self.deck.source}: the circuit equations are not finite {_when(time_s)}")

            # convergence
            change = np.abs(step[:self.node_count])
            kcl = np.abs(residual[:self.node_count])
            largest = float(change.max())
            if largest < VOLTAGE_TOL_V and float(kcl.max()) < CURRENT_TOL_A:
                # the last step is taken too, the devices' charges following it to first order
                for device, capacitance in zip(self.devices, capacitances):
                    charge += device.scatter @ (capacitance @ (device.scatter.T @ step))
                return x + step, charge, iteration
            x = x + step * min(1.0, MAX_CHANGE_V / largest) if largest > 0 else x + step

        worst = int(np.argmax(np.maximum(change / VOLTAGE_TOL_V, kcl / CURRENT_TOL_A)))
        raise SolverError(f"{self.deck.source}: Newton did not converge {_when(time_s)} in {MAX_NEWTON_ITERATIONS} "
                          f"iterations, worst node {self.names[worst]} (change {change[worst]:.3g} V, residual "
                          f"{kcl[worst]:.3g} A)")



def _call(device: _Device, method: str, x, time_s):
    """A device's evaluate or monitors at the unknowns x, its errors told the time."""
    try:
        return getattr(device.element, method)(device.scatter.T @ x)
    except SolverError as error:
        raise SolverError(f"{device.name} {_when(time_s)}: {error}") from error
    except Exception as error:
        error.add_note(f"raised by {device.name} {_when(time_s)}")
        raise


def _require(value, where: str, what: str, test, wanted: str):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and test(value)):
        raise SolverError(f"{where}: {what} must be {wanted}, not {value!r}")


def _stamp_pair(matrix, a: int, b: int, value: float):
    matrix[a, a] += value
    matrix[b, b] += value
    matrix[a, b] -= value
    matrix[b, a] -= value


def _stamp_branch(matrix, plus: int, minus: int, row: int):
    """A branch current from plus through the element to minus, and the branch row's plus - minus voltage."""
    matrix[plus, row] += 1.0
    matrix[minus, row] -= 1.0
    matrix[row, plus] += 1.0
    matrix[row, minus] -= 1.0


def _positive(name: str, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise SolverError(f"{name} must be a positive number of seconds, not {value!r}")


def _delay_in_steps(td_s: float, step_s: float) -> float:
    """TD over the step, made whole where rounding alone kept it from being whole."""
    steps = td_s / step_s
    whole = round(steps)
    return float(whole) if abs(steps - whole) <= 1e-9 * steps else steps


def transient(deck: Deck, stop_s: float, max_step_s: float, instances=None) -> Transient:
    """The deck from its operating point to the first time point at or after stop_s. The grid step is no longer
    than max_step_s; a grid step that moves a driver's node by more than MAX_DRIVER_CHANGE_V is taken in parts.
    `instances` gives the driver model (an elements.NonlinearElement) of each Instance."""
    started = time.perf_counter()
    _positive("stop_s", stop_s)
    _positive("max_step_s", max_step_s)
    circuit = _Circuit(deck, instances)

    # the step divides the shortest line delay, so that line's history falls on the time grid
    shortest_s = min((item.td_s for item in circuit.lines), default=max_step_s)
    step_s = shortest_s / math.ceil(shortest_s / max_step_s)
    if not stop_s / step_s <= MAX_STEPS:
        raise SolverError(f"{deck.source}: {stop_s:.4g} s at a step of {step_s:.4g} s is more than {MAX_STEPS} steps")
    steps = math.ceil(stop_s / step_s - 1e-9)
    grid_s = np.arange(steps + 1) * step_s
    waves = np.array([source.waveform.value(grid_s) for source, _ in circuit.sources]).reshape(-1, steps + 1)
    source_rows = np.array([row for _, row in circuit.sources], dtype=int)
    delays = [_delay_in_steps(item.td_s, step_s) for item in circuit.lines]

    # operating point
    rhs = np.zeros(circuit.size)
    rhs[source_rows] = waves[:, 0]
    rhs[circuit.ic_rows] += IC_CONDUCTANCE_S * circuit.ic_volts
    x, device_charge, iterations = circuit.newton(circuit.dc_matrix, rhs, np.zeros(circuit.size), 0.0, None)
    record = _Record(circuit, steps)
    record.add(None, x, 0, 1.0)

    # trapezoidal on every charge, the inductors' flux -L i among them
    grid_matrix = circuit.transient_matrix + (2.0 / step_s) * circuit.storage
    charge = circuit.storage @ x + device_charge
    flow = np.zeros(circuit.size)
    part = 1.0
    taken = 0
    least_s = step_s
    for point in range(1, steps + 1):
        done = 0.0
        while done < 1.0:
            size = min(part, 1.0 - done)
            if 1.0 - done - size < 0.25 * size:
                size = 1.0 - done
            end = 1.0 if size == 1.0 - done else done + size
            at_s = float(grid_s[point]) if end == 1.0 else float(grid_s[point - 1]) + end * step_s
            scale = 2.0 / (size * step_s)
            rhs = scale * charge + flow
            if end == 1.0:
                rhs[source_rows] = waves[:, point]
            else:
                rhs[source_rows] = [float(source.waveform.value(at_s)) for source, _ in circuit.sources]
            for index, (item, delay) in enumerate(zip(circuit.lines, delays)):
                rhs[item.rows[0]], rhs[item.rows[1]] = line.history(*record.history(index, point - 1 + end - delay),
                                                                    item.z0_ohm)
            matrix = grid_matrix if size == 1.0 else circuit.transient_matrix + scale * circuit.storage
            new_x, device_charge, used = circuit.newton(matrix, rhs, x, scale, at_s)
            iterations += used
            taken += 1
            if taken > MAX_STEPS:
                raise SolverError(f"{deck.source}: more than {MAX_STEPS} steps, parts and retries included, by "
                                  f"t = {at_s * 1e12:.4f} ps")

            change = float(np.max(np.abs(new_x[circuit.driver_rows] - x[circuit.driver_rows]), initial=0.0))
            if change > MAX_DRIVER_CHANGE_V and size > LEAST_PART:
                part = max(size * max(0.8 * MAX_DRIVER_CHANGE_V / change, 0.1), LEAST_PART)
                continue
            new_charge = circuit.storage @ new_x + device_charge
            flow = scale * (new_charge - charge) - flow
            charge = new_charge
            x = new_x
            record.add(at_s, x, point, end)
            least_s = min(least_s, size * step_s)
            done = end
            part = min(1.0, size * min(2.0, 0.8 * MAX_DRIVER_CHANGE_V / change if change > 0 else 2.0))

    rows = np.array(record.rows)
    voltages = {node: rows[:, index].copy() for node, index in circuit.index.items()}
    currents = {source.name: rows[:, row].copy() for source, row in circuit.sources}
    monitors = {name: np.array(values) for name, values in record.monitors.items()}
    return Transient(np.array(record.times), voltages, currents, monitors, step_s, rows.shape[0] - 1, iterations,
                     time.perf_counter() - started, least_s)


class _Record:
    """The accepted time points: every unknown, the drivers' monitors, and each line's ports for its history, at
    the grid points and, where a grid step was taken in parts, at the parts by grid interval."""

    def __init__(self, circuit: _Circuit, steps: int):
        self.circuit = circuit
        self.times: list = []
        self.rows: list = []
        self.monitors: dict = {}
        self.ports = [np.zeros((steps + 1, 4)) for _ in circuit.lines]
        self.parts = [{} for _ in circuit.lines]

    def add(self, time_s, x, point: int, end: float):
        """The point at time_s (None at the operating point), at the share end of the grid step that ends at grid
        point `point`."""
        row = np.append(x, 0.0)
        self.times.append(0.0 if time_s is None else time_s)
        self.rows.append(row)
        for item, ports, parts in zip(self.circuit.lines, self.ports, self.parts):
            a_plus, a_minus, b_plus, b_minus = item.ports
            values = (row[a_plus] - row[a_minus], row[item.rows[0]], row[b_plus] - row[b_minus], row[item.rows[1]])
            if end == 1.0:
                ports[point] = values
            else:
                shares, found = parts.setdefault(point - 1, ([], []))
                shares.append(end)
                found.append(values)
        for device in self.circuit.devices:
            for key, value in _call(device, "monitors", x, time_s).items():
                self.monitors.setdefault(f"{device.name}:{key}", []).append(value)

    def history(self, index: int, position: float):
        """Line index's ports at a fractional grid position, linear between the points taken."""
        ports = self.ports[index]
        lower = math.floor(position)
        inside = self.parts[index].get(lower)
        if position <= 0 or inside is None:
            return line.delayed(ports, position)
        shares = [0.0, *inside[0], 1.0]
        found = [ports[lower], *inside[1], ports[lower + 1]]
        share = position - lower
        k = min(bisect.bisect_right(shares, share), len(shares) - 1)
        weight = (share - shares[k - 1]) / (shares[k] - shares[k - 1])
        return (1.0 - weight) * np.asarray(found[k - 1]) + weight * np.asarray(found[k])
