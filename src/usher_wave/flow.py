"""The `lib` and `bench` commands: extraction, characterisation on workers, and the Liberty files."""
from __future__ import annotations

import shutil
import sys
import time
from pathlib import Path

from .characterize import CELL_DEFS, NOT_BUILT, characterize
from .extract import extract_cells
from .kit import UsherError, corner_header, get_corner, get_kit, read_cells_file
from .liberty import write_libraries


def model_misses(result: dict) -> list[str]:
    """Arcs whose midpoint checks lie outside the arc bound: such a cell is left out of the library."""
    out = []
    for arc in result["arcs"]:
        worst = max(arc["midpoint_checks"], key=lambda c: c["over_bound"])
        if worst["over_bound"] > 1.0:
            out.append(f"{arc['arc']['related_pin']}-{arc['arc']['pin']} {worst['table']} at "
                       f"{worst['slew_ps']:.4g} ps, {worst['load_ff']:.4g} fF: table "
                       f"{worst['table_s'] * 1e12:.4g} ps, ngspice {worst['ngspice_s'] * 1e12:.4g} ps "
                       f"({worst['over_bound']:.2f} x the arc bound)")
    return out


def _progress(total: int, echo):
    if sys.stderr.isatty():
        from tqdm import tqdm

        bar = tqdm(total=total, unit="cell", file=sys.stderr)

        def step(cell, res):
            bar.update(1)
            bar.set_postfix_str(cell.split("__")[-1])
            if bar.n == total:
                bar.close()
        return step

    def line(cell, res):
        if isinstance(res, Exception):
            echo(f"{cell}: failed: {res}")
        else:
            runs = sum(1 for r in res["runs"] if r["kind"] != "model_load")
            echo(f"{cell}: characterised ({runs} points, {res['wall_s']:.0f} s)")
    return line


def build_library(kit_name: str, cells_file: Path, corner_name: str, out_dir: Path, jobs: int, echo) -> int:
    kit = get_kit(kit_name)
    corner = get_corner(corner_name)
    header = corner_header(kit, corner)
    cells = read_cells_file(cells_file)
    built = [c for c in cells if c in CELL_DEFS]
    left_out = {c: NOT_BUILT[c] for c in cells if c not in CELL_DEFS}
    if not built:
        raise UsherError(f"no cell of {cells_file} has its characterisation built; built: {', '.join(CELL_DEFS)}")
    out_dir = Path(out_dir)
    netlists = extract_cells(kit, built, out_dir / "extracted")
    results = characterize(kit, corner, built, netlists, out_dir, jobs, _progress(len(built), echo))
    failed = {c: r for c, r in results.items() if isinstance(r, Exception)}
    good = []
    for cell in built:
        if cell in failed:
            left_out[cell] = f"characterisation failed: {failed[cell]}"
            continue
        misses = model_misses(results[cell])
        if misses:
            left_out[cell] = "model misses the arc bound: " + "; ".join(misses)
            continue
        good.append(results[cell])
    lib_dir = out_dir / "lib" / corner.name
    for cell in left_out:
        (lib_dir / f"{cell}.lib").unlink(missing_ok=True)
    if good:
        for name, path in write_libraries(good, header, corner.name, lib_dir).items():
            echo(f"wrote {path}")
    else:
        (lib_dir / f"usher_wave__{corner.name}.lib").unlink(missing_ok=True)
    for cell, why in left_out.items():
        echo(f"left out {cell}: {why}")
    return 1 if failed or not good else 0


def benchmark(kit_name: str, cells_file: Path, corner_name: str, out_dir: Path, jobs: int, echo) -> int:
    """Characterise the built cells of cells_file from an empty cache and print the figures."""
    kit = get_kit(kit_name)
    corner = get_corner(corner_name)
    corner_header(kit, corner)
    cells = [c for c in read_cells_file(cells_file) if c in CELL_DEFS]
    out_dir = Path(out_dir)
    shutil.rmtree(out_dir / "cache", ignore_errors=True)
    shutil.rmtree(out_dir / "runs", ignore_errors=True)
    netlists = extract_cells(kit, cells, out_dir / "extracted")
    t0 = time.perf_counter()
    results = characterize(kit, corner, cells, netlists, out_dir, jobs, None)
    wall = time.perf_counter() - t0
    failed = {c: r for c, r in results.items() if isinstance(r, Exception)}
    for cell, exc in failed.items():
        echo(f"{cell}: failed: {exc}")
    runs, loads = [], []
    for cell, res in results.items():
        if isinstance(res, Exception):
            continue
        for r in res["runs"]:
            (loads if r["kind"] == "model_load" else runs).append(dict(r, cell=cell))
    fresh = [r for r in runs if not r.get("cached")]
    sim = sum(r["sim_s"] for r in fresh)
    load_s = sum(r["sim_s"] for r in loads)
    workers = max(1, min(jobs, sum(len(CELL_DEFS[c].arcs) for c in cells)))
    echo(f"cells: {', '.join(cells)} at {corner.name}; workers: {workers}")
    echo(f"runs: {len(fresh)} (cached: {len(runs) - len(fresh)}); model loads: {len(loads)} ({load_s:.1f} s)")
    echo(f"wall time: {wall:.1f} s; runs' own simulation time: {sim:.1f} s")
    if sim > 0:
        echo(f"wall time x workers / runs' simulation time: {wall * workers / sim:.2f}")
    echo("slowest runs:")
    for r in sorted(fresh, key=lambda r: -r["sim_s"])[:5]:
        p = r.get("point", {})
        echo(f"  {r['sim_s']:.2f} s  {r['cell']}  {r['kind']}  slew {p.get('slew_ps', '-')} ps  "
             f"load {p.get('load_ff', '-')} fF")
    return 1 if failed else 0
