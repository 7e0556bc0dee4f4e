"""The usher-wave commands (click). Nothing else lives here: each command calls its module."""
from __future__ import annotations

import os
import sys
from pathlib import Path

import click

from .kit import UsherError


def _fail(exc: Exception):
    click.echo(f"usher-wave: {exc}", err=True)
    sys.exit(1)


class _Group(click.Group):
    def invoke(self, ctx):
        try:
            return super().invoke(ctx)
        except UsherError as exc:
            _fail(exc)


@click.group(cls=_Group)
@click.option("--kit", "kit_name", default="sky130A", show_default=True, help="process kit under $PDK_ROOT")
@click.pass_context
def main(ctx, kit_name):
    """sky130_fd_sc_hd drivers on long, wide nets: characterisation to Liberty, after the paper
    "Dynamic and Short-Circuit Power of CMOS Gates Driving Lossless Transmission Lines"."""
    ctx.obj = {"kit": kit_name}


@main.command()
@click.argument("cells", nargs=-1, required=True)
@click.option("-o", "--out", "out_dir", default="build", show_default=True, type=click.Path(path_type=Path))
@click.pass_context
def extract(ctx, cells, out_dir):
    """Magic extraction (C only) of kit cells -> OUT/extracted/CELL.spice."""
    from .extract import extract_cells
    from .kit import check_cells, get_kit

    kit = get_kit(ctx.obj["kit"])
    names = check_cells(cells)
    for cell, path in extract_cells(kit, names, out_dir / "extracted").items():
        click.echo(f"{cell}: {path}")


def _jobs_default() -> int:
    return os.cpu_count() or 1


@main.command()
@click.argument("cells_file", type=click.Path(path_type=Path))
@click.option("--corner", default="tt", show_default=True)
@click.option("-o", "--out", "out_dir", default="build", show_default=True, type=click.Path(path_type=Path))
@click.option("--jobs", type=int, default=None, help="workers (default: cores)")
@click.pass_context
def lib(ctx, cells_file, corner, out_dir, jobs):
    """Characterise the cells of CELLS_FILE and write OUT/lib/CORNER/*.lib and usher_wave__CORNER.lib."""
    from .flow import build_library

    code = build_library(ctx.obj["kit"], cells_file, corner, out_dir, jobs or _jobs_default(), click.echo)
    sys.exit(code)


@main.command("fit-driver")
@click.argument("cell")
@click.option("--corner", default="tt", show_default=True)
@click.option("--z0", type=float, default=None, help="line impedance in ohm, for lambda and matched widths")
@click.option("-o", "--out", "out_dir", default="build", show_default=True, type=click.Path(path_type=Path))
@click.pass_context
def fit_driver(ctx, cell, corner, z0, out_dir):
    """Alpha-power fit of the output stage per edge -> OUT/drivers/CORNER/CELL.json."""
    from .driver.alpha_power import fit_driver_command

    fit_driver_command(ctx.obj["kit"], cell, corner, z0, out_dir, click.echo)


@main.command()
@click.argument("cells_file", type=click.Path(path_type=Path), default="cells.txt")
@click.option("--corner", default="tt", show_default=True)
@click.option("-o", "--out", "out_dir", default="build/bench", show_default=True,
              type=click.Path(path_type=Path))
@click.option("--jobs", type=int, default=None, help="workers (default: cores)")
@click.pass_context
def bench(ctx, cells_file, corner, out_dir, jobs):
    """Benchmark: characterise from an empty cache and print runs, model loads, wall time, the slowest
    runs and wall time x workers over the runs' own simulation time."""
    from .flow import benchmark

    sys.exit(benchmark(ctx.obj["kit"], cells_file, corner, out_dir, jobs or _jobs_default(), click.echo))


if __name__ == "__main__":
    main()
