"""The fitted driver as a subcircuit of XSPICE table2d elements, which ngspice plays back in place of the
transistors."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RectBivariateSpline

from ..files import write_atomic
from ..kit import UsherError, check_kit_cells, get_kit
from ..solver.drivers import CURRENT_SIGNS, CURRENT_TERMINALS
from . import stages as _stages
from .levels import pin_levels
from .tables import CURRENTS, TERMINALS, DriverTables, StageTables, midpoints, read_tables, tables_path

# table2d interpolates values bilinearly, so each spline is resampled this many points an interval of its
# grid. At 6 the bilinear error of every current of inv_2 and buf_8 at tt stays below the fit's residual
# at the midpoints; at 5 the body current of buf_8's first stage does not.
REFINE = 6
# the charge tables hold fC, so that a charge is a node voltage of ordinary size
CHARGE_SCALE = 1e15
# 0 V sources of the output stage: all its current at each rail, and its channels alone
PULL_UP_SOURCE = "VPU"
PULL_DOWN_SOURCE = "VPD"
PULL_UP_CHANNEL_SOURCE = "VPUC"
PULL_DOWN_CHANNEL_SOURCE = "VPDC"
PULL_UP_NET = "PU_SOURCE"
PULL_DOWN_NET = "PD_SOURCE"
PULL_UP_CHANNEL_NET = "PU_CHANNEL"
PULL_DOWN_CHANNEL_NET = "PD_CHANNEL"
# The channel currents at VPWR and VGND leave a stage through ports of their own, so that VPUC and VPDC
# carry them apart from the rail charges. Other stages tie them to their rails.
STAGE_PORTS = ("g", "out", "VPWR", "VGND", "VPB", "VNB", "VPWR_CHANNEL", "VGND_CHANNEL")
# the node of each stage port that a table's current or charge reaches
CONDUCTION_NODES = {"out": "out", "VPWR": "VPWR_CHANNEL", "VGND": "VGND_CHANNEL", "VPB": "VPB", "VNB": "VNB"}
CHARGE_NODES = {"gate": "g", "out": "out", "VPWR": "VPWR", "VGND": "VGND", "VPB": "VPB", "VNB": "VNB"}


@dataclass(frozen=True)
class Playback:
    """A written playback: the subcircuit file, its table files, and per stage and table the largest
    |bilinear - spline| at the refined cells' centres (A for a current, C for a charge)."""

    cell: str
    corner: str
    path: str
    tables_path: str
    refine: int
    resampling_error: dict
    table_files: tuple


def refined(axis: np.ndarray, factor: int) -> np.ndarray:
    return np.linspace(axis[0], axis[-1], (axis.size - 1) * factor + 1)


def resample(gate_v: np.ndarray, out_v: np.ndarray, table: np.ndarray, factor: int):
    """The table's bicubic spline (the one SplineStack evaluates) on the refined grid, and the largest
    difference between it and the bilinear interpolation of those values at the refined cells' centres."""
    spline = RectBivariateSpline(gate_v, out_v, table, kx=3, ky=3, s=0)
    fine_gate, fine_out = refined(gate_v, factor), refined(out_v, factor)
    values = spline(fine_gate, fine_out)
    centres = spline(midpoints(fine_gate), midpoints(fine_out))
    bilinear = 0.25 * (values[:-1, :-1] + values[1:, :-1] + values[:-1, 1:] + values[1:, 1:])
    return fine_gate, fine_out, values, float(np.max(np.abs(bilinear - centres)))


def numbers(values) -> str:
    return " ".join(f"{value:.10g}" for value in values)


def table_text(title: str, gate_v: np.ndarray, out_v: np.ndarray, values: np.ndarray) -> str:
    """table2d's format: the gate axis is x, the output axis y, and each row holds one output level."""
    lines = [f"* {title}", str(gate_v.size), str(out_v.size), numbers(gate_v), numbers(out_v)]
    lines += [numbers(values[:, j]) for j in range(out_v.size)]
    return "\n".join(lines) + "\n"


def read_table(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """A table2d file as (x, y, values[x, y])."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("*")]
    try:
        x_count, y_count = int(rows[0][0]), int(rows[1][0])
        x, y = np.array(rows[2], dtype=float), np.array(rows[3], dtype=float)
        values = np.array(rows[4:], dtype=float).T
    except (IndexError, ValueError) as exc:
        raise UsherError(f"table2d file {path} is garbled ({exc})") from None
    if x.size != x_count or y.size != y_count or values.shape != (x_count, y_count):
        raise UsherError(f"table2d file {path} is garbled: {x.size} x {y.size} axes and {values.shape} values "
                         f"for a {x_count} x {y_count} table")
    return x, y, values


def stage_subckt(cell: str, index: int) -> str:
    return f"{cell}__playback{index}"


def model_name(cell: str, index: int, table: str) -> str:
    return f"{cell}__stage{index}_{table}"


def charge_table(terminal: str) -> str:
    return f"q_{terminal.lower()}"


def write_stage_tables(cell: str, stage: StageTables, folder: Path, title: str, factor: int):
    """The stage's table files; returns the .model lines and the resampling error of each table."""
    models, errors, files = [], {}, []
    sources = [(name, stage.iv_gate_v, stage.iv_out_v, stage.currents[name], 1.0) for name in CURRENTS]
    sources += [(charge_table(terminal), stage.charge_gate_v, stage.charge_out_v, stage.charges[terminal],
                 CHARGE_SCALE) for terminal in stage.terminals]
    for name, gate_v, out_v, table, scale in sources:
        fine_gate, fine_out, values, error = resample(gate_v, out_v, table, factor)
        errors[name] = error
        unit = "A" if scale == 1.0 else "fC"
        path = write_atomic(folder / f"{cell}.stage{stage.index}.{name}.table", table_text(
            f"{title}: stage {stage.index} {name} ({unit}) on gate x output, resampling error {error * scale:.3g} "
            f"{unit}", fine_gate, fine_out, values * scale))
        files.append(str(path))
        gain = f" gain={CURRENT_SIGNS[name]:g}" if name in CURRENT_SIGNS else ""
        # table2d leaves its output unset outside its table, so verbose=1 has it report such a point
        models.append(f'.model {model_name(cell, stage.index, name)} table2d (file="{path.resolve()}"{gain} '
                      "verbose=1)")
    return models, errors, files


def stage_lines(cell: str, stage: StageTables) -> list[str]:
    """One stage: a table2d current from each terminal to ground, and at each terminal the charge's
    table2d on a node of its own, copied onto 1 fF and mirrored as dQ/dt into the terminal."""
    k = stage.index
    held = stage.terminals[len(TERMINALS):]
    lines = [f".subckt {stage_subckt(cell, k)} {' '.join(STAGE_PORTS + held)}"]
    for name in CURRENTS:
        node = CONDUCTION_NODES[CURRENT_TERMINALS[name]]
        lines.append(f"A{name.upper()} %v(g) %v(out) %i({node}) {model_name(cell, k, name)}")
    for terminal in stage.terminals:
        table = charge_table(terminal)
        label = table.upper()
        lines += [f"A{label} %v(g) %v(out) %v({table}) {model_name(cell, k, table)}",
                  f"E{label} {table}_copy 0 {table} 0 1",
                  f"V{label} {table}_copy {table}_cap 0",
                  f"C{label} {table}_cap 0 1f",
                  f"F{label} {CHARGE_NODES.get(terminal, terminal)} 0 V{label} 1"]
    lines.append(f".ends {stage_subckt(cell, k)}")
    return lines


def cell_lines(tables: DriverTables, netlist: _stages.Netlist) -> list[str]:
    """The cell's own subcircuit: every stage on the cell's nets, the output stage's rails through the
    0 V sources, and the extracted capacitors."""
    nets = set(netlist.ports) | {"0"}
    for stage in tables.stages:
        nets |= {stage.gate_net, stage.output_net}
    inner = _stages.stack_nets(_stages.find_stages(netlist))
    capacitors = [c for c in netlist.capacitors if c.a not in inner and c.b not in inner]
    for capacitor in capacitors:
        for net in (capacitor.a, capacitor.b):
            if net not in nets:
                raise UsherError(f"{netlist.cell}: capacitor {capacitor.name} reaches {net}, a net that no stage "
                                 "of the playback drives or takes as its gate")
    lines = [f".subckt {netlist.cell} {' '.join(netlist.ports)}"]
    for stage in tables.stages:
        if stage.index == tables.output_stage:
            rails = [PULL_UP_NET, PULL_DOWN_NET, "VPB", "VNB", PULL_UP_CHANNEL_NET, PULL_DOWN_CHANNEL_NET]
        else:
            rails = ["VPWR", "VGND", "VPB", "VNB", "VPWR", "VGND"]
        held = [net for net, _ in stage.held]
        lines.append(f"XS{stage.index} {stage.gate_net} {stage.output_net} {' '.join(rails + held)} "
                     f"{stage_subckt(netlist.cell, stage.index)}")
        lines += [f"CH{position + 1}_{stage.index} {net} 0 {capacitance_f:.6g}"
                  for position, (net, capacitance_f) in enumerate(zip(held, stage.held_self_c))]
    lines += [f"{PULL_UP_SOURCE} VPWR {PULL_UP_NET} 0", f"{PULL_DOWN_SOURCE} {PULL_DOWN_NET} VGND 0",
              f"{PULL_UP_CHANNEL_SOURCE} {PULL_UP_NET} {PULL_UP_CHANNEL_NET} 0",
              f"{PULL_DOWN_CHANNEL_SOURCE} {PULL_DOWN_CHANNEL_NET} {PULL_DOWN_NET} 0"]
    lines += [capacitor.line() for capacitor in capacitors]
    lines.append(f".ends {netlist.cell}")
    return lines


def check_match(tables: DriverTables, netlist: _stages.Netlist) -> None:
    """The tables' stages, swept gates and held levels against the netlist and the pin's levels in cells.py."""
    all_stages = _stages.find_stages(netlist)
    if tables.cell == netlist.cell:
        levels = pin_levels(all_stages, tables.cell, tables.pin)
        found = {(hold.index, hold.gate_net, stage.output_net, hold.held)
                 for hold, stage in zip(levels.stages, all_stages)}
    else:
        found = None
    tabulated = {(stage.index, stage.gate_net, stage.output_net, stage.held) for stage in tables.stages}
    if found != tabulated:
        raise UsherError(f"driver tables {tables.path} do not match the stages of {netlist.path} with pin "
                         f"{tables.pin} switching; rerun fit-driver")


def write_playback(tables: DriverTables, netlist: _stages.Netlist, folder: Path, factor: int = REFINE) -> Playback:
    """FOLDER/CELL.spice, a subcircuit with the cell's name and ports, and its table2d files beside it."""
    check_match(tables, netlist)
    cell_subckt = cell_lines(tables, netlist)
    folder = Path(folder)
    title = f"{tables.cell} at {tables.corner}"
    models, errors, files = [], {}, []
    for stage in tables.stages:
        stage_models, errors[stage.index], stage_files = write_stage_tables(tables.cell, stage, folder, title, factor)
        models += stage_models
        files += stage_files
    lines = [f"* {title}: fitted driver for ngspice playback, written by usher-wave from the driver tables "
             f"{tables.path}",
             f"* each spline resampled {factor} points an interval; table2d interpolates bilinearly within",
             "* largest |bilinear - spline| at the refined cells' centres:"]
    for index, found in errors.items():
        lines.append(f"* stage {index}: " + ", ".join(
            f"{name} {error * 1e6:.3g} uA" if name in CURRENTS else f"{name} {error * 1e15:.3g} fC"
            for name, error in found.items()))
    lines += models
    for stage in tables.stages:
        lines += stage_lines(tables.cell, stage)
    lines += cell_subckt
    path = write_atomic(folder / f"{tables.cell}.spice", "\n".join(lines) + "\n")
    return Playback(tables.cell, tables.corner, str(path), tables.path, factor, errors, tuple(files))


def playback_folder(out_dir: Path, corner: str) -> Path:
    return Path(out_dir) / "playback" / corner


def write_playback_for(out_dir: Path, corner: str, cell: str, kit, pin: str) -> Playback:
    """The playback of a cell fitted under an -o folder with pin switching, written to OUT/playback/CORNER/PIN/."""
    kit = get_kit(kit) if isinstance(kit, str) else kit
    check_kit_cells(kit, [cell])
    corner = getattr(corner, "name", corner)
    tables = read_tables(tables_path(out_dir, corner, cell, pin))
    # fit_driver.netlist_path extracts a missing netlist, which need not be the one the tables came from
    netlist = _stages.read_netlist(Path(out_dir) / "extracted" / f"{cell}.spice", cell)
    return write_playback(tables, netlist, playback_folder(out_dir, corner) / pin)
