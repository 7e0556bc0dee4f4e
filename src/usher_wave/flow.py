"""The `lib` and `bench` commands."""
from __future__ import annotations

import shutil
import sys
import time
from pathlib import Path

from .cells import CELL_DEFS, Arc, check_celldef
from .characterize import characterize
from .extract import extract_cells
from .header import corner_header
from .kit import UsherError, get_corner, get_kit, read_cells_file
from .liberty import write_libraries


def arc_name(arc: dict) -> str:
    return Arc(**arc["arc"]).name


def arc_miss(arc: dict) -> str | None:
    """The worst midpoint check of an arc when it lies outside the arc bound."""
    worst = max(arc["midpoint_checks"], key=lambda check: check["over_bound"])
    if worst["over_bound"] <= 1.0:
        return None
    return (f"{arc_name(arc)} {worst['table']} at {worst['slew_ps']:.4g} ps, {worst['load_ff']:.4g} fF: table "
            f"{worst['table_s'] * 1e12:.4g} ps, ngspice {worst['ngspice_s'] * 1e12:.4g} ps "
            f"({worst['over_bound']:.4f} x the arc bound)")


def model_misses(result: dict) -> list[str]:
    """Arcs whose worst midpoint check lies outside the arc bound, three_state_disable apart."""
    return [miss for arc in result["arcs"] if arc["arc"]["timing_type"] != "three_state_disable"
            for miss in [arc_miss(arc)] if miss]


def without_missed_disables(result: dict, echo) -> dict:
    """The record less any three_state_disable arc that misses, which is left out alone."""
    kept = []
    for arc in result["arcs"]:
        miss = arc_miss(arc) if arc["arc"]["timing_type"] == "three_state_disable" else None
        if miss:
            echo(f"left out {result['cell']} {arc_name(arc)}: model misses the arc bound: {miss}")
        else:
            kept.append(arc)
    return dict(result, arcs=kept)


def point_counts(result: dict) -> tuple[int, int]:
    """(points, points from the cache) of a cell's record, each a transient; the operating points of its states
    are not counted."""
    points = [run for run in result["runs"] if run["kind"] == "tran"]
    return len(points), sum(1 for run in points if run.get("cached"))


class Progress:
    """A bar counted in ngspice runs on a terminal, otherwise one line per finished cell."""

    def __init__(self, echo, terminal: bool | None = None):
        self.echo = echo
        self.bar = None
        if sys.stderr.isatty() if terminal is None else terminal:
            from tqdm import tqdm

            # tqdm hides its bar on a terminal that reports 0 rows, as a bare pty does
            columns, rows = shutil.get_terminal_size()
            self.bar = tqdm(unit=" runs", desc="ngspice", file=sys.stderr, ncols=columns, nrows=rows)
        self.cached = 0

    def run(self, cell: str, cached: bool):
        self.cached += cached
        if self.bar is not None:
            self.bar.update(1)
            self.bar.set_postfix_str(f"{cell.split('__')[-1]}, {self.cached} from the cache", refresh=False)

    def cell_done(self, cell: str, result):
        if isinstance(result, Exception):
            line = f"{cell}: failed: {result}"
        else:
            points, cached = point_counts(result)
            line = f"{cell}: characterised, {points} points ({cached} from the cache), {result['wall_s']:.0f} s"
        if self.bar is not None:
            self.bar.write(line, file=sys.stderr)
        else:
            self.echo(line)

    def close(self):
        if self.bar is not None:
            self.bar.close()


def built_cells(cells: list[str], cells_file: Path) -> list[str]:
    built = [cell for cell in cells if cell in CELL_DEFS]
    if not built:
        raise UsherError(f"no cell of {cells_file} has its characterisation built; built: {', '.join(CELL_DEFS)}")
    return built


def run_characterization(kit, corner, cells: list[str], out_dir: Path, jobs: int, echo) -> tuple[dict, float]:
    """Records of the cells, and the characterisation's wall time after extraction."""
    netlists = extract_cells(kit, cells, out_dir / "extracted")
    progress = Progress(echo)
    start_s = time.perf_counter()
    try:
        results = characterize(kit, corner, cells, netlists, out_dir, jobs, progress)
    finally:
        progress.close()
    return results, time.perf_counter() - start_s


def build_library(kit_name: str, cells_file: Path, corner_name: str, out_dir: Path, jobs: int, echo) -> int:
    kit = get_kit(kit_name)
    corner = get_corner(corner_name)
    header = corner_header(kit, corner)
    cells = read_cells_file(cells_file)
    built = built_cells(cells, cells_file)
    left_out: dict = {}
    for cell in built:
        check_celldef(cell, CELL_DEFS[cell])
    out_dir = Path(out_dir)
    results, _ = run_characterization(kit, corner, built, out_dir, jobs, echo)

    failed = {cell: result for cell, result in results.items() if isinstance(result, Exception)}
    good = []
    for cell in built:
        if cell in failed:
            left_out[cell] = f"characterisation failed: {failed[cell]}"
            continue
        misses = model_misses(results[cell])
        if misses:
            left_out[cell] = "model misses the arc bound: " + "; ".join(misses)
            continue
        good.append(without_missed_disables(results[cell], echo))

    lib_dir = out_dir / "lib" / corner.name
    for cell in left_out:
        (lib_dir / f"{cell}.lib").unlink(missing_ok=True)
    if good:
        for path in write_libraries(good, header, corner.name, lib_dir).values():
            echo(f"wrote {path}")
    else:
        (lib_dir / f"usher_wave__{corner.name}.lib").unlink(missing_ok=True)
    for cell, why in left_out.items():
        echo(f"left out {cell}: {why}")
    return 1 if failed or not good else 0


def benchmark(kit_name: str, cells_file: Path, corner_name: str, out_dir: Path, jobs: int, echo) -> int:
    """Characterise the built cells from an empty cache and print runs, model loads and times."""
    kit = get_kit(kit_name)
    corner = get_corner(corner_name)
    corner_header(kit, corner)
    cells = built_cells(read_cells_file(cells_file), cells_file)
    out_dir = Path(out_dir)
    workers = max(1, min(jobs, sum(len(CELL_DEFS[cell].arcs) for cell in cells)))
    echo(f"cells: {', '.join(cells)} at {corner.name}; workers: {workers}")
    shutil.rmtree(out_dir / "cache", ignore_errors=True)
    shutil.rmtree(out_dir / "runs", ignore_errors=True)
    results, wall_s = run_characterization(kit, corner, cells, out_dir, jobs, echo)

    runs, loads = [], []
    for cell, result in results.items():
        if isinstance(result, Exception):
            continue
        for run in result["runs"]:
            (loads if run["kind"] == "model_load" else runs).append(dict(run, cell=cell))
    fresh = [run for run in runs if not run.get("cached")]
    sim_s = sum(run["sim_s"] for run in fresh)
    load_s = sum(run["sim_s"] for run in loads)
    echo(f"runs: {len(fresh)} (cached: {len(runs) - len(fresh)}); model loads: {len(loads)} ({load_s:.1f} s)")
    echo(f"wall time: {wall_s:.1f} s; runs' own simulation time: {sim_s:.1f} s")
    if sim_s > 0:
        echo(f"wall time x workers / runs' simulation time: {wall_s * workers / sim_s:.2f}")
    echo("slowest runs:")
    for run in sorted(fresh, key=lambda run: -run["sim_s"])[:5]:
        point = run.get("point", {})
        echo(f"  {run['sim_s']:.2f} s  {run['cell']}  {run['kind']}  slew {point.get('slew_ps', '-')} ps  "
             f"load {point.get('load_ff', '-')} fF")
    return 1 if any(isinstance(result, Exception) for result in results.values()) else 0
