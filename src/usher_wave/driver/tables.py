"""I-V surfaces and charges of every stage of a cell: the fitted driver that the own solver runs."""
from __future__ import annotations

import copy
import dataclasses
import hashlib
import io
import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import cumulative_trapezoid
from scipy.interpolate import RectBivariateSpline

from ..files import write_atomic
from ..kit import UsherError
from ..solver.elements import SolverError
from ..spice import cache as _cache
from ..spice import session as _session
from . import stages as _stages
from .dc_sweep import sweep_from_vectors, volts
from .levels import pin_levels

# the output runs past both rails, where an overdriven line takes the near end; the gate a quarter of
# VDD past them, because the output's swing couples back into an inner gate
IV_GATE_GRID = (-0.25, 1.25, 61)
IV_OUT_GRID = (-0.5, 1.5, 81)
CHARGE_GATE_GRID = (-0.25, 1.25, 31)
CHARGE_OUT_GRID = (-0.5, 1.5, 41)
AC_FREQUENCY_HZ = 1e6

# conduction tables: the current out of the stage into its output, and from or into each rail
CURRENTS = ("i_out_a", "i_vpwr_a", "i_vgnd_a", "i_vpb_a", "i_vnb_a")
# the terminals whose charge is tabulated, with the AC source that reads it
TERMINALS = {"gate": "vg", "out": "vo", "VPWR": "vpwr", "VGND": "vgnd", "VPB": "vpb", "VNB": "vnb"}
RAILS = ("VPWR", "VGND", "VPB", "VNB")


def grid(share: tuple, vdd_v: float) -> np.ndarray:
    start, stop, count = share
    return np.linspace(start * vdd_v, stop * vdd_v, count)


@dataclass(frozen=True)
class StageTables:
    """One stage's tables: currents on (iv_gate_v, iv_out_v), terminal charges on (charge_gate_v,
    charge_out_v), how far the two integration paths of the charges disagree, and each current's largest
    difference between its spline and ngspice at the midpoints of the I-V grid."""

    index: int
    gate_net: str
    output_net: str
    iv_gate_v: np.ndarray
    iv_out_v: np.ndarray
    currents: dict
    charge_gate_v: np.ndarray
    charge_out_v: np.ndarray
    charges: dict
    charge_path_error_c: float
    iv_residual_a: dict
    # the other gates at their levels, each a charge terminal h1, h2 ... with its own capacitance at the rail
    # corners of the grid, which the solver and the playback add as a fixed capacitor
    held: tuple = ()
    held_self_c: tuple = ()

    @property
    def terminals(self) -> tuple:
        return tuple(TERMINALS) + held_terminals(len(self.held))


def held_terminals(count: int) -> tuple:
    return tuple(_stages.held_node(position) for position in range(count))


@dataclass(frozen=True)
class DriverTables:
    cell: str
    corner: str
    pin: str
    vdd_v: float
    temp_c: float
    output_stage: int
    stages: tuple
    key: str
    path: str = ""


def inner_capacitors(stage: _stages.Stage) -> tuple:
    """The extracted capacitors at the stage's stack nodes, which its tables hold; each must end on a
    terminal of the stage."""
    inner = set(stage.inner_nets)
    terminals = set(stage.gate_nets) | {stage.output_net} | set(RAILS) | inner
    found = []
    for capacitor in stage.capacitors:
        if capacitor.a in inner or capacitor.b in inner:
            if capacitor.a not in terminals or capacitor.b not in terminals:
                raise UsherError(f"{stage.cell}: capacitor {capacitor.name} joins stack node of stage {stage.index} "
                                 f"to {capacitor.b if capacitor.a in terminals else capacitor.a}, which is no "
                                 "terminal of the stage")
            found.append(capacitor)
    return tuple(found)


def stage_alone(stage: _stages.Stage) -> _stages.Stage:
    """The stage's transistors and the capacitors at its stack nodes; the solver adds every other extracted
    capacitor as it is."""
    return dataclasses.replace(stage, capacitors=inner_capacitors(stage), outer_nets=())


def stage_block(stage: _stages.Stage, hold) -> str:
    alone = stage_alone(stage)
    k = stage.index
    suffix = f"_{k}"
    gates = _stages.instance_nodes(alone, f"g{k}", f"out{k}", hold, suffix=suffix).split()[:len(stage.gate_nets)]
    nodes = gates + [f"out{k}"] + [f"{rail.lower()}{k}" for rail in RAILS]
    lines = [_stages.stage_netlist(alone).rstrip("\n"), f"XS{k} {' '.join(nodes)} {alone.subckt}",
             f"VG{k} g{k} 0 DC 0 AC 0", f"VO{k} out{k} 0 DC 0 AC 0"]
    lines += [f"{rail}{k} {rail.lower()}{k} 0 {'{vdd}' if rail in ('VPWR', 'VPB') else 0}" for rail in RAILS]
    held = _stages.held_sources(hold, suffix)
    if held:
        lines += [f"{line} AC 0" for line in held.splitlines()]
    return "\n".join(lines)


def held_source(k: int, position: int) -> str:
    return _stages.held_source(position, f"_{k}")


def stage_vectors(k: int) -> dict:
    """The deck's vectors of stage k by the names of the one-stage sweep."""
    names = {"v(g)": f"v(g{k})", "v(out)": f"v(out{k})", "i(vo)": f"i(vo{k})"}
    names.update({f"i({rail.lower()})": f"i({rail.lower()}{k})" for rail in RAILS})
    return names


def tables_deck(kit, corner, header, cell: str, stages: list, levels) -> str:
    vectors = [name for stage in stages for name in stage_vectors(stage.index).values()]
    vectors += [f"i(vg{stage.index})" for stage in stages]
    vectors += [f"i({held_source(stage.index, position)})" for stage in stages
                for position in range(len(levels.stage(stage.index).held))]
    return _session.render(
        "tables_stages.sp", cell=cell, corner=corner.name, pin=levels.pin, models=kit.models,
        section=corner.model_section, options=_session.OPTIONS_FILE, temp_c=f"{header.temp_c:g}",
        vdd_v=f"{header.vdd_v:g}", stage_blocks="\n".join(stage_block(stage, levels.stage(stage.index))
                                                         for stage in stages), vectors=" ".join(vectors))


def iv_sweep(session, k: int, gate_v: np.ndarray, out_v: np.ndarray):
    """One dc of stage k over its output (inner) and gate (outer)."""
    session.analysis(f"dc vo{k} {volts(out_v[0])} {volts(out_v[-1])} {volts((out_v[-1] - out_v[0]) / (out_v.size - 1))} "
                     f"vg{k} {volts(gate_v[0])} {volts(gate_v[-1])} {volts((gate_v[-1] - gate_v[0]) / (gate_v.size - 1))}")
    names = stage_vectors(k)
    return sweep_from_vectors({ours: session.vector(theirs) for ours, theirs in names.items()}, gate_v, out_v)


def midpoints(axis: np.ndarray) -> np.ndarray:
    return 0.5 * (axis[1:] + axis[:-1])


def iv_residual(session, k: int, gate_v: np.ndarray, out_v: np.ndarray, currents: dict) -> dict:
    """Each current's largest |spline - ngspice| over the midpoints of the grid in both axes, where the
    spline is furthest from its data."""
    mid_gate, mid_out = midpoints(gate_v), midpoints(out_v)
    sweep = iv_sweep(session, k, mid_gate, mid_out)
    residual = {}
    for name in CURRENTS:
        spline = RectBivariateSpline(gate_v, out_v, currents[name], kx=3, ky=3, s=0)
        residual[name] = float(np.max(np.abs(spline(mid_gate, mid_out) - getattr(sweep, name))))
    return residual


def small_signal_capacitances(session, k: int, gate_v: np.ndarray, out_v: np.ndarray, held_count: int = 0) -> dict:
    """C[terminal][driven] of stage k on the grid: the charge that each terminal takes per volt on the gate
    or the output, from the imaginary part of its source's AC current."""
    omega = 2.0 * math.pi * AC_FREQUENCY_HZ
    shape = (gate_v.size, out_v.size)
    sources = {"gate": f"vg{k}", "out": f"vo{k}", **{rail: f"{rail.lower()}{k}" for rail in RAILS}}
    sources.update({terminal: held_source(k, position) for position, terminal in enumerate(held_terminals(held_count))})
    found = {terminal: {"gate": np.zeros(shape), "out": np.zeros(shape)} for terminal in sources}
    for i, gate in enumerate(gate_v):
        session.command(f"alter vg{k} dc = {volts(gate)}")
        for j, out in enumerate(out_v):
            session.command(f"alter vo{k} dc = {volts(out)}")
            for driven, source, other in (("gate", f"vg{k}", f"vo{k}"), ("out", f"vo{k}", f"vg{k}")):
                session.command(f"alter {source} acmag = 1")
                session.command(f"alter {other} acmag = 0")
                session.analysis(f"ac lin 1 {AC_FREQUENCY_HZ:g} {AC_FREQUENCY_HZ:g}")
                for terminal, name in sources.items():
                    # ngspice's source current flows from plus through the source, so the current into
                    # the stage's terminal is its negative
                    current = session.complex_vector(f"i({name})")[0]
                    found[terminal][driven][i, j] = -current.imag / omega
    return found


def integrate_charges(gate_v: np.ndarray, out_v: np.ndarray, capacitance: dict) -> tuple[dict, float]:
    """Each terminal's charge from its capacitances, as the mean of two paths from (gate_v[0], out_v[0]):
    gate first then output, and output first then gate. Returns the charges and the largest difference
    between the two paths."""
    charges = {}
    worst = 0.0
    for terminal, pair in capacitance.items():
        along_gate = cumulative_trapezoid(pair["gate"], gate_v, axis=0, initial=0.0)
        along_out = cumulative_trapezoid(pair["out"], out_v, axis=1, initial=0.0)
        gate_first = along_gate[:, :1] + (along_out - along_out[:, :1])
        out_first = along_out[:1, :] + (along_gate - along_gate[:1, :])
        charges[terminal] = 0.5 * (gate_first + out_first)
        worst = max(worst, float(np.max(np.abs(gate_first - out_first))))
    return charges, worst


def held_self_capacitance(session, k: int, held_count: int, vdd_v: float) -> tuple:
    """Each held gate's own capacitance, the mean over the four rail corners of gate and output, with the
    gate, the output and the other held gates still."""
    omega = 2.0 * math.pi * AC_FREQUENCY_HZ
    found = []
    for position in range(held_count):
        source = held_source(k, position)
        values = []
        for gate, out in ((0.0, 0.0), (0.0, vdd_v), (vdd_v, 0.0), (vdd_v, vdd_v)):
            session.command(f"alter vg{k} dc = {volts(gate)}")
            session.command(f"alter vo{k} dc = {volts(out)}")
            for other in [f"vg{k}", f"vo{k}"] + [held_source(k, j) for j in range(held_count)]:
                session.command(f"alter {other} acmag = {1 if other == source else 0}")
            session.analysis(f"ac lin 1 {AC_FREQUENCY_HZ:g} {AC_FREQUENCY_HZ:g}")
            values.append(-session.complex_vector(f"i({source})")[0].imag / omega)
        session.command(f"alter {source} acmag = 0")
        found.append(float(np.mean(values)))
    return tuple(found)


def stage_tables(session, stage: _stages.Stage, vdd_v: float, hold) -> StageTables:
    k = stage.index
    held_count = len(hold.held)
    iv_gate, iv_out = grid(IV_GATE_GRID, vdd_v), grid(IV_OUT_GRID, vdd_v)
    sweep = iv_sweep(session, k, iv_gate, iv_out)
    currents = {name: getattr(sweep, name) for name in CURRENTS}
    residual = iv_residual(session, k, iv_gate, iv_out, currents)
    charge_gate, charge_out = grid(CHARGE_GATE_GRID, vdd_v), grid(CHARGE_OUT_GRID, vdd_v)
    capacitance = small_signal_capacitances(session, k, charge_gate, charge_out, held_count)
    charges, path_error = integrate_charges(charge_gate, charge_out, capacitance)
    self_c = held_self_capacitance(session, k, held_count, vdd_v)
    return StageTables(k, hold.gate_net, stage.output_net, iv_gate, iv_out, currents, charge_gate,
                       charge_out, charges, path_error, residual, hold.held, self_c)


def tables_key(deck_text: str, netlist_file: Path) -> str:
    digest = hashlib.sha256(_cache.deck_digest(deck_text, _session.HERE).encode())
    digest.update(_session.file_digest(netlist_file).encode())
    digest.update(_cache.canonical([IV_GATE_GRID, IV_OUT_GRID, CHARGE_GATE_GRID, CHARGE_OUT_GRID,
                                    AC_FREQUENCY_HZ]).encode())
    digest.update(_session.file_digest(Path(__file__)).encode())
    return digest.hexdigest()


def tables_path(out_dir: Path, corner: str, cell: str, pin: str) -> Path:
    return Path(out_dir) / "drivers" / corner / f"{cell}.{pin}.tables.npz"


def to_bytes(tables: DriverTables) -> bytes:
    arrays = {"cell": tables.cell, "corner": tables.corner, "pin": tables.pin, "vdd_v": tables.vdd_v,
              "temp_c": tables.temp_c, "output_stage": tables.output_stage, "key": tables.key,
              "stage_count": len(tables.stages)}
    for stage in tables.stages:
        prefix = f"stage{stage.index}_"
        arrays.update({prefix + "held_nets": np.array([net for net, _ in stage.held], dtype=str),
                       prefix + "held_levels": np.array([level for _, level in stage.held], dtype=int),
                       prefix + "held_self_c": np.array(stage.held_self_c, dtype=float)})
        arrays.update({prefix + "gate_net": stage.gate_net, prefix + "output_net": stage.output_net,
                       prefix + "iv_gate_v": stage.iv_gate_v, prefix + "iv_out_v": stage.iv_out_v,
                       prefix + "charge_gate_v": stage.charge_gate_v, prefix + "charge_out_v": stage.charge_out_v,
                       prefix + "charge_path_error_c": stage.charge_path_error_c})
        arrays.update({prefix + name: values for name, values in stage.currents.items()})
        arrays.update({prefix + "q_" + terminal: values for terminal, values in stage.charges.items()})
        arrays.update({prefix + "iv_residual_" + name: value for name, value in stage.iv_residual_a.items()})
    buffer = io.BytesIO()
    np.savez(buffer, **arrays)
    return buffer.getvalue()


def build_tables(session, kit, corner, header, cell: str, pin: str, netlist_file: Path, out_dir: Path) -> DriverTables:
    """The tables of every stage with pin switching, written to OUT/drivers/CORNER/CELL.PIN.tables.npz; a
    file whose key matches the deck, the netlist and this module is used as it is."""
    all_stages = _stages.find_stages(_stages.read_netlist(netlist_file, cell))
    levels = pin_levels(all_stages, cell, pin)
    deck = tables_deck(kit, corner, header, cell, all_stages, levels)
    key = tables_key(deck, netlist_file)
    path = tables_path(out_dir, corner.name, cell, pin)
    if path.is_file():
        try:
            found = read_tables(path)
        except UsherError:
            found = None
        if found is not None and found.key == key:
            return found
    session.load(_cache.deck_digest(deck, _session.HERE), deck, f"{cell}.{pin}.{corner.name}.tables_stages.sp")
    built = tuple(stage_tables(session, stage, header.vdd_v, levels.stage(stage.index)) for stage in all_stages)
    output = _stages.output_stage(all_stages).index
    tables = DriverTables(cell, corner.name, pin, header.vdd_v, header.temp_c, output, built, key, str(path))
    write_atomic(path, to_bytes(tables))
    return tables


def read_tables(path: Path) -> DriverTables:
    """Tables written by build_tables; a missing or garbled file fails with one line."""
    path = Path(path)
    if not path.is_file():
        raise UsherError(f"no driver tables at {path}; run `usher-wave fit-driver` for the cell first")
    try:
        with np.load(path, allow_pickle=False) as data:
            arrays = {name: data[name] for name in data.files}
        stages = []
        for index in range(1, int(arrays["stage_count"]) + 1):
            prefix = f"stage{index}_"
            held = tuple((str(net), int(level)) for net, level in zip(arrays[prefix + "held_nets"],
                                                                      arrays[prefix + "held_levels"], strict=True))
            stages.append(StageTables(
                index, str(arrays[prefix + "gate_net"]), str(arrays[prefix + "output_net"]),
                arrays[prefix + "iv_gate_v"], arrays[prefix + "iv_out_v"],
                {name: arrays[prefix + name] for name in CURRENTS},
                arrays[prefix + "charge_gate_v"], arrays[prefix + "charge_out_v"],
                {terminal: arrays[prefix + "q_" + terminal] for terminal in tuple(TERMINALS) + held_terminals(len(held))},
                float(arrays[prefix + "charge_path_error_c"]),
                {name: float(arrays[prefix + "iv_residual_" + name]) for name in CURRENTS},
                held, tuple(float(value) for value in arrays[prefix + "held_self_c"])))
        tables = DriverTables(str(arrays["cell"]), str(arrays["corner"]), str(arrays["pin"]), float(arrays["vdd_v"]),
                              float(arrays["temp_c"]), int(arrays["output_stage"]), tuple(stages),
                              str(arrays["key"]), str(path))
    except (OSError, ValueError, KeyError, TypeError, EOFError, zipfile.BadZipFile) as exc:
        raise UsherError(f"driver tables {path} are garbled ({exc}); rerun fit-driver") from None
    for stage in tables.stages:
        check_stage(stage, path)
    return tables


def check_stage(stage: StageTables, path) -> None:
    if len(stage.held_self_c) != len(stage.held) or any(level not in (0, 1) for _, level in stage.held) \
            or not all(math.isfinite(value) and value >= 0 for value in stage.held_self_c):
        raise UsherError(f"driver tables {path}: stage {stage.index} has held gates {list(stage.held)} with own "
                         f"capacitances {list(stage.held_self_c)}, not one finite capacitance of 0 or more a gate "
                         "at level 0 or 1")
    iv_shape = (stage.iv_gate_v.size, stage.iv_out_v.size)
    charge_shape = (stage.charge_gate_v.size, stage.charge_out_v.size)
    for name, values in stage.currents.items():
        if values.shape != iv_shape or not np.all(np.isfinite(values)):
            raise UsherError(f"driver tables {path}: stage {stage.index} {name} is not a finite {iv_shape} table")
    for terminal, values in stage.charges.items():
        if values.shape != charge_shape or not np.all(np.isfinite(values)):
            raise UsherError(f"driver tables {path}: stage {stage.index} charge at {terminal} is not a finite "
                             f"{charge_shape} table")
    for name in CURRENTS:
        residual = stage.iv_residual_a.get(name)
        if residual is None or not math.isfinite(residual) or residual < 0:
            raise UsherError(f"driver tables {path}: stage {stage.index} has no finite I-V residual of {name}")
    for axis in (stage.iv_gate_v, stage.iv_out_v, stage.charge_gate_v, stage.charge_out_v):
        if axis.size < 4 or not np.all(np.diff(axis) > 0):
            raise UsherError(f"driver tables {path}: stage {stage.index} has an axis that is not increasing "
                             "with 4 points or more")


# bicubic Hermite basis: a cell's polynomial from the values and derivatives at its corners
HERMITE = np.array([[1.0, 0.0, 0.0, 0.0], [0.0, 0.0, 1.0, 0.0], [-3.0, 3.0, -2.0, -1.0], [2.0, -2.0, 1.0, 1.0]])
# rows [1, u, u, u] and [0, 1, 2u, 3u] as u * POWER_SCALE + POWER_SHIFT
POWER_SCALE = np.array([[0.0, 1.0, 1.0, 1.0], [0.0, 0.0, 2.0, 3.0]])
POWER_SHIFT = np.array([[1.0, 0.0, 0.0, 0.0], [0.0, 1.0, 0.0, 0.0]])


def locate(offset: np.ndarray, step: np.ndarray, last_cell: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """The cell that holds each point and the point's place in it, per axis, from the point less the grid's
    first corner. A point off the grid takes the nearest cell."""
    cell = np.minimum(np.maximum(offset // step, 0.0), last_cell)
    return cell, offset / step - cell


def powers(place: np.ndarray, step: np.ndarray, with_slopes: bool = True) -> np.ndarray:
    """For each place u, the rows [1, u, u^2, u^3] and [0, 1, 2u, 3u^2] / step, as (..., 2, 4) after the axes
    of place. Without with_slopes only the first row is finished."""
    found = place[..., None, None] * POWER_SCALE + POWER_SHIFT

    # the products are formed as u * u * u and 3 * u * u of one point, so that a batch gives the same bits
    np.multiply.accumulate(found[..., 0, :], axis=-1, out=found[..., 0, :])
    if with_slopes:
        found[..., 1, 3] *= place
        found[..., 1, :] /= step[..., None]
    return found


def polynomial_terms(block: np.ndarray, rows: np.ndarray) -> np.ndarray:
    """Cell polynomials block (..., tables, 4, 4) at the rows of powers for x and y (..., 2, 2, 4), as
    (..., 2, 2, tables): the values at [0, 0], d/dx at [0, 1], d/dy at [1, 0] and d2/dxdy at [1, 1]. Each
    product is the matrix-vector product of one point, stacked."""
    flat = block.reshape(block.shape[:-3] + (4 * block.shape[-3], 4))
    by_y = np.matmul(flat[..., None, :, :], rows[..., 1, :, :, None])
    by_y = by_y.reshape(block.shape[:-3] + (2,) + block.shape[-3:-1])
    return np.matmul(by_y[..., :, None, :, :], rows[..., 0, None, :, :, None])[..., 0]


def polynomial_values(block: np.ndarray, rows: np.ndarray) -> np.ndarray:
    flat = block.reshape(block.shape[:-3] + (4 * block.shape[-3], 4))
    along_y = np.matmul(flat, rows[..., 1, 0, :, None]).reshape(block.shape[:-1])
    return np.matmul(along_y, rows[..., 0, 0, :, None])[..., 0]


class SplineStack:
    """Bicubic splines of several tables on one uniform grid, evaluated together with their two
    derivatives. Each SciPy spline is a bicubic polynomial within a grid cell, so it is kept as one
    polynomial a cell, found from its values and derivatives at the cell's corners."""

    def __init__(self, x: np.ndarray, y: np.ndarray, tables: list[np.ndarray]):
        x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
        for axis in (x, y):
            step = np.diff(axis)
            if axis.size < 4 or not np.all(step > 0) or np.ptp(step) > 1e-9 * step.mean():
                raise UsherError("a spline table needs a uniform, increasing axis of 4 points or more")
        self.x0, self.y0 = float(x[0]), float(y[0])
        self.hx, self.hy = float(x[1] - x[0]), float(y[1] - y[0])
        self.cells = (x.size - 1, y.size - 1)
        self.x_range = (float(x[0]), float(x[-1]))
        self.y_range = (float(y[0]), float(y[-1]))
        self.origin = np.array([self.x0, self.y0])
        self.step = np.array([self.hx, self.hy])
        self.last_cell = np.array(self.cells, dtype=float) - 1.0
        self.low = np.array([self.x_range[0], self.y_range[0]])
        self.high = np.array([self.x_range[1], self.y_range[1]])
        stacked = []
        for table in tables:
            spline = RectBivariateSpline(x, y, table, kx=3, ky=3, s=0)
            value = spline(x, y)
            by_x = spline(x, y, dx=1) * self.hx
            by_y = spline(x, y, dy=1) * self.hy
            both = spline(x, y, dx=1, dy=1) * self.hx * self.hy
            corners = np.empty(self.cells + (4, 4))
            for a, (rows, columns) in enumerate(((value, by_y), (by_x, both))):
                corners[..., 2 * a, 0] = rows[:-1, :-1]
                corners[..., 2 * a, 1] = rows[:-1, 1:]
                corners[..., 2 * a + 1, 0] = rows[1:, :-1]
                corners[..., 2 * a + 1, 1] = rows[1:, 1:]
                corners[..., 2 * a, 2] = columns[:-1, :-1]
                corners[..., 2 * a, 3] = columns[:-1, 1:]
                corners[..., 2 * a + 1, 2] = columns[1:, :-1]
                corners[..., 2 * a + 1, 3] = columns[1:, 1:]
            stacked.append(HERMITE @ corners @ HERMITE.T)
        self.coefficients = np.stack(stacked, axis=2)

    def __call__(self, x, y) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
        """Values, d/dx and d/dy of every table at (x, y). With x and y arrays of B points, each result has a
        leading axis of B. A point off the grid takes the polynomial of the nearest cell."""
        points = np.stack(np.broadcast_arrays(np.asarray(x, dtype=float), np.asarray(y, dtype=float)), axis=-1)
        cell, place = locate(points - self.origin, self.step, self.last_cell)
        return self.at(cell.astype(np.intp), powers(place, self.step))

    def at(self, index: np.ndarray, rows: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
        found = polynomial_terms(self.coefficients[index[..., 0], index[..., 1]], rows)
        return found[..., 0, 0, :], found[..., 0, 1, :], found[..., 1, 0, :]


class SplineSet:
    """Several stacks, each at a point of its own, found with one lookup. Their polynomials are copied into one
    array, and a stack of fewer tables is padded with zero tables to the widest. A batch finds its cells with
    array operations; one case finds them with Python floats, which cost less for a few points and give the
    same bits."""

    def __init__(self, stacks: list[SplineStack]):
        width = max(stack.coefficients.shape[2] for stack in stacks)
        blocks = []
        for stack in stacks:
            flat = stack.coefficients.reshape((-1,) + stack.coefficients.shape[2:])
            blocks.append(np.pad(flat, ((0, 0), (0, width - flat.shape[1]), (0, 0), (0, 0))))
        self.coefficients = np.concatenate(blocks)
        self.start = np.cumsum([0] + [block.shape[0] for block in blocks[:-1]])
        self.weights = np.array([(stack.cells[1], 1) for stack in stacks])
        self.origin = np.array([stack.origin for stack in stacks])
        self.step = np.array([stack.step for stack in stacks])
        self.last_cell = np.array([stack.last_cell for stack in stacks])
        self.grids = [(stack.x0, stack.y0, stack.hx, stack.hy, stack.cells[0] - 1.0, stack.cells[1] - 1.0,
                       stack.cells[1], int(start)) for stack, start in zip(stacks, self.start)]

    def cells(self, points: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        """The index of each point's cell in the joint array and its place in the cell, from points
        (..., stacks, 2)."""
        cell, place = locate(points - self.origin, self.step, self.last_cell)
        return np.add.reduce(cell * self.weights, axis=-1).astype(np.intp) + self.start, place

    def cells_one(self, points: list) -> tuple[list, np.ndarray]:
        """cells of one case, from an (x, y) pair of floats for each stack."""
        index, places = [], []
        for (x, y), (x0, y0, hx, hy, last_x, last_y, columns, start) in zip(points, self.grids):
            cell_x = min(max((x - x0) // hx, 0.0), last_x)
            cell_y = min(max((y - y0) // hy, 0.0), last_y)
            index.append(int(cell_x) * columns + int(cell_y) + start)
            places.append(((x - x0) / hx - cell_x, (y - y0) / hy - cell_y))
        return index, np.array(places)

    def terms(self, index, place: np.ndarray) -> np.ndarray:
        """polynomial_terms of each stack at the cells found, (..., stacks, 2, 2, widest)."""
        return polynomial_terms(self.coefficients[index], powers(place, self.step))

    def values(self, index, place: np.ndarray) -> np.ndarray:
        return polynomial_values(self.coefficients[index], powers(place, self.step, with_slopes=False))

    def part(self, members: list[int]) -> "SplineSet":
        """The same polynomials with only the given stacks taking points."""
        found = copy.copy(self)
        for name in ("start", "weights", "origin", "step", "last_cell"):
            setattr(found, name, getattr(self, name)[members])
        found.grids = [self.grids[member] for member in members]
        return found


def first_case(outside: np.ndarray):
    """The first case of a batch with a point outside, or None for one case."""
    return None if outside.ndim == 0 else int(np.argmax(outside))


class StageModel:
    """One stage's conduction and charge at its gate and output voltages; outside the tables it raises.
    Voltages are floats, or arrays of B cases that give every result a leading axis of B."""

    def __init__(self, cell: str, tables: StageTables):
        self.cell = cell
        self.index = tables.index
        self.gate_net = tables.gate_net
        self.output_net = tables.output_net
        self.currents = SplineStack(tables.iv_gate_v, tables.iv_out_v, [tables.currents[name] for name in CURRENTS])
        self.charges = SplineStack(tables.charge_gate_v, tables.charge_out_v,
                                   [tables.charges[terminal] for terminal in tables.terminals])
        self.held = tables.held
        self.held_self_c = tables.held_self_c
        self.terminals = tables.terminals
        self.stacks = (self.currents, self.charges)
        self.origin = np.array([stack.origin for stack in self.stacks])
        self.step = np.array([stack.step for stack in self.stacks])
        self.last_cell = np.array([stack.last_cell for stack in self.stacks])
        self.low = np.max([stack.low for stack in self.stacks], axis=0)
        self.high = np.min([stack.high for stack in self.stacks], axis=0)

    def range_error(self, gate_v: float, out_v: float, case=None) -> SolverError:
        for stack in self.stacks:
            (gate_low, gate_high), (out_low, out_high) = stack.x_range, stack.y_range
            if not (gate_low <= gate_v <= gate_high and out_low <= out_v <= out_high):
                break
        where = "" if case is None else f" in case {case}"
        return SolverError(
            f"{self.cell} stage {self.index} left its tables{where}: gate {self.gate_net} at {gate_v:.4f} V "
            f"(swept {gate_low:.3f}..{gate_high:.3f} V), output {self.output_net} at {out_v:.4f} V "
            f"(swept {out_low:.3f}..{out_high:.3f} V)")

    def check_points(self, points: np.ndarray) -> None:
        """Raises for the first case whose (gate, output) point, in the last axis, leaves either stack's grid;
        NaN leaves it."""
        inside = (self.low <= points) & (points <= self.high)
        if not inside.all():
            case = first_case(~inside.all(axis=-1))
            raise self.range_error(*(points if case is None else points[case]), case)

    def check_range(self, gate_v, out_v) -> None:
        self.check_points(stage_points(gate_v, out_v))

    def at(self, points: np.ndarray):
        """The conduction and the charges at (gate, output) points in the last axis."""
        self.check_points(points)
        cell, place = locate(points[..., None, :] - self.origin, self.step, self.last_cell)
        index, rows = cell.astype(np.intp), powers(place, self.step)
        return tuple(stack.at(index[..., k, :], rows[..., k, :, :, :]) for k, stack in enumerate(self.stacks))

    def __call__(self, gate_v, out_v):
        return self.at(stage_points(gate_v, out_v))


def stage_points(gate_v, out_v) -> np.ndarray:
    return np.stack(np.broadcast_arrays(np.asarray(gate_v, dtype=float), np.asarray(out_v, dtype=float)), axis=-1)


def tables_task(task: dict) -> str:
    from ..header import corner_header
    from ..kit import get_corner, get_kit

    kit = get_kit(task["kit"])
    corner = get_corner(task["corner"])
    header = corner_header(kit, corner)
    session = _session.session(Path(task["run_dir"]))
    tables = build_tables(session, kit, corner, header, task["cell"], task["pin"], Path(task["netlist"]),
                          Path(task["out_dir"]))
    return tables.path


def build_tables_apart(kit_name: str, corner_name: str, cell: str, pin: str, netlist_file: Path,
                       out_dir: Path) -> DriverTables:
    """build_tables in a fresh process, because a second circuit loads slower into one libngspice."""
    from ..characterize import run_apart

    task = {"kit": kit_name, "corner": corner_name, "cell": cell, "pin": pin, "netlist": str(netlist_file),
            "out_dir": str(out_dir), "run_dir": str(Path(out_dir) / "runs" / "tables" / cell)}
    (path,) = run_apart(tables_task, [task], 1, Path(out_dir), what=f"table builds of {cell} pin {pin}")
    return read_tables(path)


def summary_line(tables: DriverTables) -> str:
    parts = []
    for stage in tables.stages:
        parts.append(f"stage {stage.index} ({stage.gate_net} -> {stage.output_net}): I-V {stage.iv_gate_v.size} x "
                     f"{stage.iv_out_v.size}, charges {stage.charge_gate_v.size} x {stage.charge_out_v.size}, "
                     f"path difference {stage.charge_path_error_c * 1e15:.3f} fC, I-V residual at midpoints "
                     + " ".join(f"{name[2:-2]} {value * 1e6:.3g} uA" for name, value in stage.iv_residual_a.items()))
    return f"  solver tables: {'; '.join(parts)}"
