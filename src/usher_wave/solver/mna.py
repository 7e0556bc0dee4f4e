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
# The step grows, by whole divisors of the shortest line's delay, where the sources are still, the lines bring
# no wave and no node moved by more than this share of the largest source level in the last step. A deck
# without a line grows its step up to MAX_STRIDE grid steps.
QUIET_SHARE = 1e-4
MAX_STRIDE = 64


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
    largest_step_s: float = 0.0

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
        (found,) = _newton_batch([self], matrix[None], rhs[None], guess[None], [charge_scale], [time_s])
        if isinstance(found, SolverError):
            raise found
        return found

    def same_structure(self, other: "_Circuit") -> bool:
        """True when other has the same unknowns and the same devices on the same rows, so that the two can
        be stacked."""
        return (self.size == other.size and self.names == other.names and len(self.devices) == len(other.devices)
                and all(np.array_equal(mine.scatter, theirs.scatter)
                        for mine, theirs in zip(self.devices, other.devices)))


def _device_terms(circuits: list, index: int, volts: np.ndarray, times: list):
    """Device `index` of each case at its port voltages, stacked: (current, conductance, charge, capacitance,
    failures), where failures maps a case's row to its SolverError. A device model with evaluate_batch takes
    the whole stack in one call."""
    devices = [circuit.devices[index] for circuit in circuits]
    batch = getattr(devices[0].element, "evaluate_batch", None)
    if batch is not None and len(devices) > 1:
        try:
            return (*batch(volts), {})
        except SolverError:
            pass
    ports = volts.shape[1]
    current = np.zeros((len(devices), ports))
    conductance = np.zeros((len(devices), ports, ports))
    charge = np.zeros((len(devices), ports))
    capacitance = np.zeros((len(devices), ports, ports))
    failures = {}
    for row, device in enumerate(devices):
        try:
            current[row], conductance[row], charge[row], capacitance[row] = _evaluate(device, volts[row], times[row])
        except SolverError as error:
            failures[row] = error
    return current, conductance, charge, capacitance, failures


def _evaluate(device: _Device, port_volts, time_s):
    try:
        return device.element.evaluate(port_volts)
    except SolverError as error:
        raise SolverError(f"{device.name} {_when(time_s)}: {error}") from error
    except Exception as error:
        error.add_note(f"raised by {device.name} {_when(time_s)}")
        raise


def _newton_batch(circuits: list, matrices, rhs, guesses, scales, times) -> list:
    """Newton on a stack of circuits of one structure, one stacked solve an iteration. A case that has
    converged is held while the others iterate, and a case that fails gets its SolverError in its place."""
    first = circuits[0]
    nodes = first.node_count
    results: list = [None] * len(circuits)
    active = np.arange(len(circuits))
    x = np.array(guesses, dtype=float)
    matrices, rhs = np.asarray(matrices, dtype=float), np.asarray(rhs, dtype=float)
    scales = np.asarray(scales, dtype=float)
    times = list(times)
    live = [circuits[case] for case in active]
    change = kcl = None
    for iteration in range(1, MAX_NEWTON_ITERATIONS + 1):
        residual = np.matmul(matrices, x[:, :, None])[:, :, 0] - rhs
        jacobian = matrices.copy()
        charge = np.zeros_like(x)
        capacitances = []
        failures: dict = {}
        for index, device in enumerate(first.devices):
            current, conductance, device_charge, capacitance, failed = _device_terms(
                live, index, x @ device.scatter, times)
            failures.update(failed)
            scale = scales[:, None]
            residual += (current + scale * device_charge) @ device.scatter.T
            jacobian += device.scatter @ (conductance + scale[:, :, None] * capacitance) @ device.scatter.T
            charge += device_charge @ device.scatter.T
            capacitances.append(capacitance)

        singular = np.zeros(active.size, dtype=bool)
        try:
            step = np.linalg.solve(jacobian, -residual[:, :, None])[:, :, 0]
        except np.linalg.LinAlgError:
            step = np.full_like(residual, np.nan)
            for row in range(active.size):
                try:
                    step[row] = np.linalg.solve(jacobian[row], -residual[row])
                except np.linalg.LinAlgError:
                    singular[row] = True
        finite = np.isfinite(step).all(axis=1)
        for row in failures:
            finite[row] = False
        for row in np.flatnonzero(~finite):
            case = active[row]
            if row in failures:
                results[case] = failures[row]
                continue
            source = circuits[case].deck.source
            results[case] = SolverError(
                f"{source}: singular circuit matrix {_when(times[row])} (a loop of voltage sources and inductors?)"
                if singular[row] else f"{source}: the circuit equations are not finite {_when(times[row])}")

        # convergence
        change = np.abs(step[:, :nodes])
        kcl = np.abs(residual[:, :nodes])
        largest = change.max(axis=1)
        converged = finite & (largest < VOLTAGE_TOL_V) & (kcl.max(axis=1) < CURRENT_TOL_A)
        for row in np.flatnonzero(converged):
            # the last step is taken too, the devices' charges following it to first order
            final_charge = charge[row]
            for device, capacitance in zip(first.devices, capacitances):
                final_charge += device.scatter @ (capacitance[row] @ (device.scatter.T @ step[row]))
            results[active[row]] = (x[row] + step[row], final_charge, iteration)
        going = finite & ~converged
        damping = np.minimum(1.0, MAX_CHANGE_V / np.maximum(largest, 1e-300))
        x = x + step * damping[:, None]
        if not going.all():
            if not going.any():
                return results
            x, matrices, rhs, scales = x[going], matrices[going], rhs[going], scales[going]
            change, kcl = change[going], kcl[going]
            times = [time_s for time_s, keep in zip(times, going) if keep]
            live = [circuit for circuit, keep in zip(live, going) if keep]
            active = active[going]

    for row, case in enumerate(active):
        circuit = circuits[case]
        worst = int(np.argmax(np.maximum(change[row] / VOLTAGE_TOL_V, kcl[row] / CURRENT_TOL_A)))
        results[case] = SolverError(
            f"{circuit.deck.source}: Newton did not converge {_when(times[row])} in {MAX_NEWTON_ITERATIONS} "
            f"iterations, worst node {circuit.names[worst]} (change {change[row][worst]:.3g} V, residual "
            f"{kcl[row][worst]:.3g} A)")
    return results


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


def transient(deck: Deck, stop_s: float, max_step_s: float, instances=None, grow: bool = False) -> Transient:
    """The deck from its operating point to the first time point at or after stop_s. The grid step is no longer
    than max_step_s; a grid step that moves a driver's node by more than MAX_DRIVER_CHANGE_V is taken in parts.
    With grow, the step grows where nothing moves (QUIET_SHARE). `instances` gives the driver model (an
    elements.NonlinearElement) of each Instance."""
    (result,) = transient_batch([(deck, stop_s, max_step_s)], instances, grow)
    if isinstance(result, SolverError):
        raise result
    return result


def transient_batch(cases: list, instances=None, grow: bool = False) -> list:
    """transient() of several (deck, stop_s, max_step_s) cases of one circuit structure (one cell and line
    topology, values apart) as one stacked Newton solve a round. Each case keeps its own grid and parts and
    gives what it would give alone; a case that fails gets its SolverError in its place, the others go on.
    The cases' instances must come from one driver model per cell, because a model with evaluate_batch
    evaluates the whole stack."""
    if not cases:
        raise SolverError("a batch of no cases")
    results: list = [None] * len(cases)
    runs: dict = {}
    for index, (deck, stop_s, max_step_s) in enumerate(cases):
        try:
            runs[index] = _Run(deck, stop_s, max_step_s, instances, grow)
        except SolverError as error:
            results[index] = error
    if not runs:
        return results
    first = next(iter(runs.values())).circuit
    for run in runs.values():
        if not first.same_structure(run.circuit):
            raise SolverError(f"{run.circuit.deck.source}: its circuit differs from {first.deck.source}'s, so the "
                              "two cannot run in one batch")

    # operating points
    waiting = list(runs)
    found = _newton_batch([runs[index].circuit for index in waiting],
                          np.array([runs[index].circuit.dc_matrix for index in waiting]),
                          np.array([runs[index].dc_rhs() for index in waiting]),
                          np.zeros((len(waiting), first.size)), [0.0] * len(waiting), [None] * len(waiting))
    active = [index for index, solution in zip(waiting, found)
              if _advance(runs[index], solution, results, index, _Run.start)]

    # rounds: each running case tries its next step or part
    while active:
        trials = [runs[index].trial() for index in active]
        found = _newton_batch([runs[index].circuit for index in active], np.array([t[0] for t in trials]),
                              np.array([t[1] for t in trials]), np.array([runs[index].x for index in active]),
                              [t[2] for t in trials], [t[3] for t in trials])
        active = [index for index, solution in zip(active, found)
                  if _advance(runs[index], solution, results, index, _Run.settle)]
    if len(cases) > 1:
        # in a batch each failure names its case
        for index, found in enumerate(results):
            source = cases[index][0].source
            if isinstance(found, SolverError) and not str(found).startswith(source):
                results[index] = SolverError(f"{source}: {found}")
    return results


def _advance(run: "_Run", solution, results: list, index: int, take) -> bool:
    """take(run, *solution), then the case's result once it has finished or failed; True while it runs on."""
    try:
        if isinstance(solution, SolverError):
            raise solution
        take(run, *solution)
        if not run.finished:
            return True
        results[index] = run.result()
    except SolverError as error:
        results[index] = error
    return False


def _smooth(count: int) -> int:
    """The least whole number of at least count whose only prime factors are 2 and 3."""
    best = None
    power_2 = 1
    while power_2 < 2 * count:
        value = power_2
        while value < count:
            value *= 3
        best = value if best is None else min(best, value)
        power_2 *= 2
    return best


def _strides(delays: list) -> list:
    """The strides a step may grow to, in grid steps: the whole divisors of the shortest line's delay, or
    powers of two up to MAX_STRIDE without a line."""
    whole = [int(delay) for delay in delays if delay == int(delay) and delay >= 1]
    if not delays:
        return [2 ** k for k in range(1, int(math.log2(MAX_STRIDE)) + 1)]
    if not whole:
        return []
    shortest = min(whole)
    return [divisor for divisor in range(2, shortest + 1) if shortest % divisor == 0]


class _Run:
    """One case of a batch: its circuit, grid and the state of its step in parts."""

    def __init__(self, deck: Deck, stop_s: float, max_step_s: float, instances, grow: bool = False):
        self.started = time.perf_counter()
        _positive("stop_s", stop_s)
        _positive("max_step_s", max_step_s)
        self.deck = deck
        circuit = self.circuit = _Circuit(deck, instances)

        # the step divides the shortest line delay, so that line's history falls on the time grid; a step that
        # grows takes a count of steps a delay with many divisors
        shortest_s = min((item.td_s for item in circuit.lines), default=max_step_s)
        count = math.ceil(shortest_s / max_step_s)
        step_s = self.step_s = shortest_s / (_smooth(count) if grow and circuit.lines else count)
        if not stop_s / step_s <= MAX_STEPS:
            raise SolverError(f"{deck.source}: {stop_s:.4g} s at a step of {step_s:.4g} s is more than {MAX_STEPS} "
                              "steps")
        self.steps = math.ceil(stop_s / step_s - 1e-9)
        self.grid_s = np.arange(self.steps + 1) * step_s
        self.waves = np.array([source.waveform.value(self.grid_s) for source, _ in circuit.sources]).reshape(
            -1, self.steps + 1)
        self.source_rows = np.array([row for _, row in circuit.sources], dtype=int)
        self.delays = [_delay_in_steps(item.td_s, step_s) for item in circuit.lines]
        self.grid_matrix = circuit.transient_matrix + (2.0 / step_s) * circuit.storage
        self.strides = _strides(self.delays) if grow else []
        self.stride_matrices: dict = {1: self.grid_matrix}
        self.quiet_v = QUIET_SHARE * float(np.max(np.abs(self.waves), initial=0.0))
        self.finished = False

    def dc_rhs(self) -> np.ndarray:
        circuit = self.circuit
        rhs = np.zeros(circuit.size)
        rhs[self.source_rows] = self.waves[:, 0]
        rhs[circuit.ic_rows] += IC_CONDUCTANCE_S * circuit.ic_volts
        return rhs

    def start(self, x, device_charge, iterations: int):
        """The operating point, from which the transient starts with trapezoidal integration on every charge,
        the inductors' flux -L i among them."""
        circuit = self.circuit
        self.iterations = iterations
        self.record = _Record(circuit, self.steps)
        self.record.add(None, x, 0, 1.0)
        self.x = x
        self.charge = circuit.storage @ x + device_charge
        self.flow = np.zeros(circuit.size)
        self.part = 1.0
        self.taken = 0
        self.least_s = self.step_s
        self.point = 1
        self.done = 0.0
        self.stride = 1
        self.largest_stride = 1
        self.finished = self.steps < 1

    def trial(self) -> tuple:
        """(matrix, rhs, charge scale, time) of the next step or part."""
        circuit, point = self.circuit, self.point
        if self.stride > 1:
            return self.stride_trial()
        size = min(self.part, 1.0 - self.done)
        if 1.0 - self.done - size < 0.25 * size:
            size = 1.0 - self.done
        end = 1.0 if size == 1.0 - self.done else self.done + size
        at_s = float(self.grid_s[point]) if end == 1.0 else float(self.grid_s[point - 1]) + end * self.step_s
        scale = 2.0 / (size * self.step_s)
        rhs = scale * self.charge + self.flow
        if end == 1.0:
            rhs[self.source_rows] = self.waves[:, point]
        else:
            rhs[self.source_rows] = [float(source.waveform.value(at_s)) for source, _ in circuit.sources]
        for index, (item, delay) in enumerate(zip(circuit.lines, self.delays)):
            rhs[item.rows[0]], rhs[item.rows[1]] = line.history(*self.record.history(index, point - 1 + end - delay),
                                                                item.z0_ohm)
        matrix = self.grid_matrix if size == 1.0 else circuit.transient_matrix + scale * circuit.storage
        self.trying = (size, end, at_s, scale)
        return matrix, rhs, scale, at_s

    def stride_trial(self) -> tuple:
        """A step of self.stride grid steps from grid point self.point - 1."""
        circuit = self.circuit
        target = self.point - 1 + self.stride
        at_s = float(self.grid_s[target])
        scale = 2.0 / (self.stride * self.step_s)
        rhs = scale * self.charge + self.flow
        rhs[self.source_rows] = self.waves[:, target]
        for index, (item, delay) in enumerate(zip(circuit.lines, self.delays)):
            rhs[item.rows[0]], rhs[item.rows[1]] = line.history(*self.record.history(index, target - delay),
                                                                item.z0_ohm)
        if self.stride not in self.stride_matrices:
            self.stride_matrices[self.stride] = circuit.transient_matrix + scale * circuit.storage
        self.trying = (float(self.stride), 1.0, at_s, scale)
        return self.stride_matrices[self.stride], rhs, scale, at_s

    def settle(self, new_x, device_charge, used: int):
        """Takes the trial's solution, or sets a shorter part when a driver's node moved too far."""
        circuit = self.circuit
        size, end, at_s, scale = self.trying
        self.iterations += used
        self.taken += 1
        if self.taken > MAX_STEPS:
            raise SolverError(f"{self.deck.source}: more than {MAX_STEPS} steps, parts and retries included, by "
                              f"t = {at_s * 1e12:.4f} ps")
        change = float(np.max(np.abs(new_x[circuit.driver_rows] - self.x[circuit.driver_rows]), initial=0.0))
        if self.stride > 1:
            if change > MAX_DRIVER_CHANGE_V:
                self.stride = 1
                return
            self.accept(new_x, device_charge, scale, at_s, self.point - 1 + self.stride, 1.0)
            self.record.fill(self.point - 1, self.point - 1 + self.stride)
            self.point += self.stride
            self.grow(new_x)
            return
        if change > MAX_DRIVER_CHANGE_V and size > LEAST_PART:
            self.part = max(size * max(0.8 * MAX_DRIVER_CHANGE_V / change, 0.1), LEAST_PART)
            return
        self.accept(new_x, device_charge, scale, at_s, self.point, end)
        self.least_s = min(self.least_s, size * self.step_s)
        self.done = end
        self.part = min(1.0, size * min(2.0, 0.8 * MAX_DRIVER_CHANGE_V / change if change > 0 else 2.0))
        if self.done >= 1.0:
            self.point += 1
            self.done = 0.0
            if self.part == 1.0:
                self.grow(new_x)
        self.finished = self.point > self.steps

    def accept(self, new_x, device_charge, scale: float, at_s: float, point: int, end: float):
        new_charge = self.circuit.storage @ new_x + device_charge
        self.flow = scale * (new_charge - self.charge) - self.flow
        self.charge = new_charge
        self.moved_v = float(np.max(np.abs(new_x[:self.circuit.node_count] - self.x[:self.circuit.node_count]),
                                    initial=0.0))
        self.x = new_x
        self.record.add(at_s, new_x, point, end)

    def grow(self, new_x):
        """The stride of the next step: the next whole divisor where all is quiet, else one grid step."""
        self.finished = self.point > self.steps
        if self.finished:
            return
        start = self.point - 1
        stride = 1
        if self.moved_v < self.quiet_v * self.stride:
            bigger = [candidate for candidate in self.strides
                      if candidate > self.stride and start + candidate <= self.steps]
            if bigger and self.still(start, bigger[0]):
                stride = bigger[0]
            elif self.stride > 1 and start + self.stride <= self.steps and self.still(start, self.stride):
                stride = self.stride
        self.stride = stride
        self.largest_stride = max(self.largest_stride, stride)

    def still(self, start: int, stride: int) -> bool:
        """True when the sources hold their level and every line brings no wave from grid point start over
        stride grid steps."""
        waves = self.waves[:, start:start + stride + 1]
        if waves.size and np.ptp(waves, axis=1).max() > 0.0:
            return False
        for index, (item, delay) in enumerate(zip(self.circuit.lines, self.delays)):
            before = np.asarray(self.record.history(index, start - delay))
            after = np.asarray(self.record.history(index, start + stride - delay))
            ports = self.record.ports[index]
            low, high = max(int(math.floor(start - delay)), 0), max(int(math.ceil(start + stride - delay)), 0)
            span = ports[low:high + 1] if high >= low else ports[:1]
            moved = np.max(np.abs(span - before), axis=0) if span.size else np.abs(after - before)
            if max(moved[0], moved[2], item.z0_ohm * moved[1], item.z0_ohm * moved[3]) > self.quiet_v:
                return False
        return True

    def result(self) -> Transient:
        circuit, record = self.circuit, self.record
        rows = np.array(record.rows)
        voltages = {node: rows[:, index].copy() for node, index in circuit.index.items()}
        currents = {source.name: rows[:, row].copy() for source, row in circuit.sources}
        monitors = record.device_monitors(rows)
        return Transient(np.array(record.times), voltages, currents, monitors, self.step_s, rows.shape[0] - 1,
                         self.iterations, time.perf_counter() - self.started, self.least_s,
                         self.largest_stride * self.step_s)


class _Record:
    """The accepted time points: every unknown, the drivers' monitors, and each line's ports for its history, at
    the grid points and, where a grid step was taken in parts, at the parts by grid interval."""

    def __init__(self, circuit: _Circuit, steps: int):
        self.circuit = circuit
        self.times: list = []
        self.rows: list = []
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

    def device_monitors(self, rows: np.ndarray) -> dict:
        """Each device's monitors at every point taken, in one call where the model has monitors_batch."""
        found = {}
        for device in self.circuit.devices:
            volts = rows[:, :-1] @ device.scatter
            batch = getattr(device.element, "monitors_batch", None)
            values = None
            if batch is not None:
                try:
                    values = {key: np.asarray(vector, dtype=float) for key, vector in batch(volts).items()}
                except SolverError:
                    values = None
            if values is None:
                # one point at a time, so that an error names its time
                per_point: dict = {}
                for index, (time_s, x) in enumerate(zip(self.times, rows[:, :-1])):
                    for key, value in _call(device, "monitors", x, None if index == 0 else time_s).items():
                        per_point.setdefault(key, []).append(value)
                values = {key: np.array(vector) for key, vector in per_point.items()}
            found.update({f"{device.name}:{key}": vector for key, vector in values.items()})
        return found

    def fill(self, start: int, end: int):
        """Each line's ports at the grid points that a long step from start to end passed over, linear between
        the two."""
        for ports in self.ports:
            share = (np.arange(start + 1, end) - start)[:, None] / (end - start)
            ports[start + 1:end] = (1.0 - share) * ports[start] + share * ports[end]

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
