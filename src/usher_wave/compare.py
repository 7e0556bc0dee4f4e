"""internal_power of a written library against the kit's shipped Liberty of the same corner."""
from __future__ import annotations

import csv
import io
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .cells import CELL_DEFS
from .files import write_atomic
from .header import corner_header
from .kit import UsherError, get_corner, get_kit
from .power_tables import CellPower, PowerGroup, arc_name, holds, read_library, when_text

# an error relative to an energy under 1 fJ would swell on a near-zero sum
ERROR_FLOOR_FJ = 1.0
CSV_COLUMNS = ("cell", "arc", "slew_ps", "load_ff", "own_fj", "kit_fj", "error_pct")
WORST_SHOWN = 5


@dataclass(frozen=True)
class Point:
    cell: str
    arc: str
    slew_ps: float
    load_ff: float
    own_fj: float
    kit_fj: float

    @property
    def error_pct(self) -> float:
        return (self.own_fj - self.kit_fj) / max(abs(self.kit_fj), ERROR_FLOOR_FJ) * 100.0


@dataclass(frozen=True)
class ArcResult:
    cell: str
    arc: str
    own_pins: str
    kit_pins: str
    points: tuple
    outside: int


@dataclass(frozen=True)
class Comparison:
    written: Path
    kit: Path
    arcs: tuple
    kit_only: tuple = ()

    @property
    def points(self) -> list:
        return [point for arc in self.arcs for point in arc.points]

    @property
    def outside(self) -> int:
        return sum(arc.outside for arc in self.arcs)


def side_state(cell: str, key: tuple, where: str) -> dict:
    """The other inputs' levels of an arc: its combinational arc's side levels in cells.py, and its when."""
    if cell not in CELL_DEFS:
        raise UsherError(f"{where}: cell {cell} has no arcs in cells.py, so its side state is not known")
    related_pin, pin, when = key
    levels = {}
    for arc in CELL_DEFS[cell].arcs:
        if arc.timing_type == "combinational" and arc.related_pin == related_pin and arc.pin == pin:
            levels = dict(arc.side_levels)
    levels.update((name, level) for name, level in when if name != related_pin)
    return levels


def counted_pins(cell: CellPower, related_pin: str, side: dict, where: str) -> list:
    """The related pin's own internal_power groups whose when holds in the side state; no when always holds."""
    return [group for group in cell.pins.get(related_pin, [])
            if holds(group.when, side, f"{where}, pin {related_pin} internal_power")]


def pin_label(groups: list) -> str:
    return "+".join(group.pin + (f"[{when_text(group.when)}]" if group.when else "") for group in groups) or "-"


def compare_arc(cell: str, own: PowerGroup, kit: PowerGroup, own_cell: CellPower, kit_cell: CellPower,
                written: Path, kit_path: Path) -> ArcResult:
    side = side_state(cell, own.key, f"{written}, cell {cell}, arc {own.name}")
    own_pins = counted_pins(own_cell, own.related_pin, side, f"{written}, cell {cell}")
    kit_pins = counted_pins(kit_cell, own.related_pin, side, f"{kit_path}, cell {cell}")
    kit_where = f"{kit_path}, cell {cell}, arc {own.name}"
    if kit.rise.slew_ps != kit.fall.slew_ps or kit.rise.load_ff != kit.fall.load_ff:
        raise UsherError(f"{kit_where}: rise_power and fall_power have different indices")
    own_tables = [own.rise, own.fall] + [table for group in own_pins for table in (group.rise, group.fall)]
    points, outside = [], 0
    for i, slew_ps in enumerate(kit.rise.slew_ps):
        for j, load_ff in enumerate(kit.rise.load_ff):
            if not all(table.covers(slew_ps, load_ff) for table in own_tables):
                outside += 1
                continue
            own_fj = sum(table.at(slew_ps, load_ff) for table in own_tables)
            kit_fj = kit.rise.energy_fj[i, j] + kit.fall.energy_fj[i, j]
            for group in kit_pins:
                for table in (group.rise, group.fall):
                    if not table.covers(slew_ps):
                        raise UsherError(f"{kit_path}, cell {cell}, pin {group.pin} internal_power: its index "
                                         f"does not reach the arc's slew {slew_ps:g} ps")
                    kit_fj += table.at(slew_ps)
            points.append(Point(cell, own.name, slew_ps, load_ff, own_fj, float(kit_fj)))
    return ArcResult(cell, own.name, pin_label(own_pins), pin_label(kit_pins), tuple(points), outside)


def compare_libraries(written_path: Path, kit_path: Path) -> Comparison:
    written = read_library(written_path)
    if not written.cells:
        raise UsherError(f"{written.path}: no cell with internal_power")
    kit = read_library(kit_path, sorted(written.cells))
    results, kit_only = [], []
    for cell in sorted(written.cells):
        if cell not in kit.cells:
            raise UsherError(f"{kit.path} has no cell {cell}, which {written.path} holds")
        own_cell, kit_cell = written.cells[cell], kit.cells[cell]
        if not own_cell.arcs:
            raise UsherError(f"{written.path}, cell {cell}: no internal_power with a related_pin")
        for key in sorted(own_cell.arcs):
            if key not in kit_cell.arcs:
                held = ", ".join(arc_name(other) for other in sorted(kit_cell.arcs)) or "none"
                raise UsherError(f"{kit.path}, cell {cell}: no internal_power for arc {arc_name(key)} "
                                 f"(the kit's: {held})")
            results.append(compare_arc(cell, own_cell.arcs[key], kit_cell.arcs[key], own_cell, kit_cell,
                                       written.path, kit.path))
        kit_only += [f"{cell} {arc_name(key)}" for key in sorted(set(kit_cell.arcs) - set(own_cell.arcs))]
    return Comparison(written.path, kit.path, tuple(results), tuple(kit_only))


def median_abs_pct(points) -> float:
    return float(np.median(sorted(abs(point.error_pct) for point in points)))


def median_pct(points) -> float:
    return float(np.median(sorted(point.error_pct for point in points)))


def worst(points) -> Point:
    """The point of the largest error magnitude; ties go to the first by cell, arc, slew and load."""
    return min(points, key=lambda point: (-abs(point.error_pct), point.cell, point.arc, point.slew_ps,
                                          point.load_ff))


def summary(comparison: Comparison) -> dict:
    points = comparison.points
    if not points:
        raise UsherError(f"no grid point of the kit's internal_power in {comparison.kit} lies inside the tables of "
                         f"{comparison.written} ({comparison.outside} outside)")
    return {"internal_power_median_error_pct": median_abs_pct(points),
            "internal_power_points": len(points),
            "internal_power_outside": comparison.outside}


def report_lines(comparison: Comparison, figures: dict) -> list:
    lines = [f"# internal_power of {comparison.written} against {comparison.kit}",
             "# energy per cycle: the arc's rise_power + fall_power and the related pin's own internal_power "
             "whose when holds in the arc's side state, at the kit's grid points inside the written tables; "
             f"error = (own - kit) / max(|kit|, {ERROR_FLOOR_FJ:g} fJ)",
             f"# {'cell':<26} {'arc':<16} {'pins own/kit':<14} {'points':>6} {'outside':>7} {'median |err| %':>14} "
             f"{'median err %':>12} {'worst err %':>11} {'at slew ps, load fF':>21}"]
    for arc in comparison.arcs:
        pins = f"{arc.own_pins}/{arc.kit_pins}"
        if arc.points:
            worst_point = worst(arc.points)
            figures_text = (f"{median_abs_pct(arc.points):14.1f} {median_pct(arc.points):+12.1f} "
                            f"{worst_point.error_pct:+11.1f} "
                            f"{f'{worst_point.slew_ps:.1f}, {worst_point.load_ff:.2f}':>21}")
        else:
            figures_text = f"{'-':>14} {'-':>12} {'-':>11} {'-':>21}"
        lines.append(f"# {arc.cell:<26} {arc.arc:<16} {pins:<14} {len(arc.points):6d} {arc.outside:7d} "
                     f"{figures_text}")
    if comparison.kit_only:
        lines.append(f"# kit arcs that the written library lacks, not compared: {', '.join(comparison.kit_only)}")
    points = comparison.points
    lines.append(f"# median err % over all points {median_pct(points):+.1f}; the {WORST_SHOWN} worst points:")
    for point in sorted(points, key=lambda point: (-abs(point.error_pct), point.cell, point.arc, point.slew_ps,
                                                   point.load_ff))[:WORST_SHOWN]:
        lines.append(f"#   {point.cell} {point.arc} at {point.slew_ps:.1f} ps, {point.load_ff:.2f} fF: "
                     f"own {point.own_fj:.2f} fJ, kit {point.kit_fj:.2f} fJ, {point.error_pct:+.1f} %")
    return lines


def figure_lines(figures: dict) -> list:
    return [f"{name} = {round(value, 6) + 0.0:.6g}" for name, value in figures.items()]


def points_csv(points) -> str:
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(CSV_COLUMNS)
    for point in points:
        writer.writerow([point.cell, point.arc, f"{point.slew_ps:.6g}", f"{point.load_ff:.6g}",
                         f"{point.own_fj:.6g}", f"{point.kit_fj:.6g}", f"{point.error_pct:.6g}"])
    return buffer.getvalue()


def kit_liberty(kit_name: str, corner_name: str) -> Path:
    """The kit's shipped Liberty of the corner, whose header must agree with the corner table."""
    kit, corner = get_kit(kit_name), get_corner(corner_name)
    return Path(corner_header(kit, corner).path)


def run_comparison(liberty_path: Path, kit_path: Path, corner_name: str, out_dir: Path, echo) -> Comparison:
    comparison = compare_libraries(liberty_path, kit_path)
    figures = summary(comparison)
    path = write_atomic(Path(out_dir) / "report" / corner_name / "internal_power_kit.csv",
                        points_csv(comparison.points))
    for line in [*report_lines(comparison, figures), f"# -> {path}", *figure_lines(figures)]:
        echo(line)
    return comparison


def kit_power_command(kit_name: str, corner_name: str, liberty_path: Path, out_dir: Path, echo) -> Comparison:
    return run_comparison(liberty_path, kit_liberty(kit_name, corner_name), corner_name, out_dir, echo)
