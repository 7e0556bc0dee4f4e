"""The usher-wave commands."""
from __future__ import annotations

import os
import signal
import sys
from pathlib import Path

import click

from .files import check_output_folder
from .kit import UsherError


def fail(message: str, status: int = 1):
    click.echo(f"usher-wave: {message}", err=True)
    sys.exit(status)


class Commands(click.Group):
    def invoke(self, context):
        from .characterize import Interrupted

        try:
            return super().invoke(context)
        except Interrupted as exc:
            fail(str(exc), 130)
        except UsherError as exc:
            fail(str(exc))
        except OSError as exc:
            # a folder that became unwritable after the check, or a full disk
            if exc.filename is None:
                raise
            fail(f"cannot write or read {exc.filename}: {exc.strerror or exc}")
        except KeyboardInterrupt:
            signal.signal(signal.SIGINT, signal.SIG_IGN)
            fail("interrupted", 130)


def usable_cores() -> int:
    """The cores this process may run on, which taskset or a container can set below the machine's."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


def jobs_option(function):
    def check(context, parameter, value):
        if value is None:
            return usable_cores()
        if value < 1:
            raise UsherError(f"--jobs must be a count of workers of at least 1, not {value}")
        return value

    return click.option("--jobs", type=int, default=None, callback=check,
                        help="ngspice workers  [default: the cores this process may run on, as taskset "
                             "or the container sets them (os.sched_getaffinity)]")(function)


def out_option(default: str = "build"):
    def check(context, parameter, value):
        return check_output_folder(value)

    return click.option("-o", "--out", "out_dir", default=default, show_default=True, callback=check,
                        type=click.Path(path_type=Path), help="output folder, checked for writing before any run")


@click.group(cls=Commands)
@click.option("--kit", "kit_name", default="sky130A", show_default=True, help="process kit under $PDK_ROOT")
@click.pass_context
def main(context, kit_name):
    """sky130_fd_sc_hd drivers on long, wide nets: ngspice characterisation to Liberty."""
    context.obj = {"kit": kit_name}


@main.command()
@click.argument("cells", nargs=-1, required=True)
@out_option()
@click.pass_context
def extract(context, cells, out_dir):
    """Magic extraction (C only) of kit cells to OUT/extracted/CELL.spice."""
    from .extract import extract_cells
    from .kit import check_kit_cells, get_kit

    kit = get_kit(context.obj["kit"])
    for cell, path in extract_cells(kit, check_kit_cells(kit, cells), out_dir / "extracted").items():
        click.echo(f"{cell}: {path}")


@main.command()
@click.argument("cells_file", type=click.Path(path_type=Path))
@click.option("--corner", default="tt", show_default=True)
@out_option()
@jobs_option
@click.pass_context
def lib(context, cells_file, corner, out_dir, jobs):
    """Characterise the cells of CELLS_FILE; write OUT/lib/CORNER/CELL.lib and usher_wave__CORNER.lib."""
    from .flow import build_library

    sys.exit(build_library(context.obj["kit"], cells_file, corner, out_dir, jobs, click.echo))


@main.command("fit-driver")
@click.argument("cell")
@click.option("--corner", default="tt", show_default=True)
@click.option("--z0", type=float, default=None, help="line impedance in ohm, for lambda and matched widths")
@out_option()
@click.pass_context
def fit_driver(context, cell, corner, z0, out_dir):
    """Alpha-power fit of the output stage per input pin and edge, the other inputs at their arcs' side levels,
    to OUT/drivers/CORNER/CELL.json."""
    from .driver.fit_driver import fit_driver_command

    fit_driver_command(context.obj["kit"], cell, corner, z0, out_dir, click.echo)


@main.command()
@click.argument("cell")
@click.option("--z0", type=float, required=True, help="line impedance in ohm")
@click.option("--td", required=True, help="the line's delay T0, a time such as 100p")
@click.option("--slew", required=True, help="input slew (20-80 %), a time such as 20p")
@click.option("--edge", type=click.Choice(["rise", "fall"]), default=None, help="output edge to print  [default: both]")
@click.option("--pin", default=None, help="input pin that switches, the others at their arc's side levels  "
                                          "[default: the first input of the cell's first arc]")
@click.option("--c-rx", "receiver_ff", type=float, default=2.0, show_default=True,
              help="receiver capacitance at the far end in fF")
@click.option("--corner", default="tt", show_default=True)
@out_option()
@click.option("--csv", is_flag=True, help="write the waveforms to OUT/line/*.csv")
@click.option("--plot", is_flag=True, help="plot the waveforms to OUT/line/*.png")
@click.option("--playback", is_flag=True, help="run the T line's deck again with the fitted driver played back in ngspice")
@jobs_option
@click.pass_context
def line(context, cell, z0, td, slew, edge, pin, receiver_ff, corner, out_dir, csv, plot, playback, jobs):
    """CELL on a lossless line with an open far end: ngspice beside the paper's closed forms."""
    from .line.command import line_command

    line_command(context.obj["kit"], cell, corner, z0, td, slew, edge, receiver_ff, out_dir, jobs, csv, plot,
                 click.echo, playback, pin)


@main.command()
@click.option("--corner", default="tt", show_default=True)
@out_option()
@jobs_option
@click.option("--histograms", is_flag=True,
              help="only the error histograms against the kit: delays and slews from signoff's "
                   "OUT/signoff/usher-wave/models/reference.CORNER.csv, internal_power of "
                   "OUT/lib/CORNER/usher_wave__CORNER.lib; no ngspice run")
@click.pass_context
def report(context, corner, out_dir, jobs, histograms):
    """The paper's figures for the built cells: E_sc, K and the power ratio over lambda, and the line against
    its lumped T0/Z0; text and PNG under OUT/report/CORNER."""
    from .report import histogram_command, report_command

    if histograms:
        histogram_command(context.obj["kit"], corner, out_dir, click.echo)
    else:
        report_command(context.obj["kit"], corner, out_dir, jobs, click.echo)


@main.command("line-checks")
@click.argument("cases_files", nargs=-1, required=True, type=click.Path(path_type=Path))
@click.option("--corner", default="tt", show_default=True)
@out_option()
@click.option("--playback", is_flag=True, help="run each deck again in ngspice on the fitted driver's playback")
@click.option("--rules", "rules_name", default="main", show_default=True,
              type=click.Choice(["main", "low-lambda", "slow"]),
              help="the bench's rules: staircase bound and margin, or slow inputs with no staircase")
@click.option("--left-out", is_flag=True, help="the cases are of models left out of the judged benches")
@jobs_option
@click.pass_context
def line_checks(context, cases_files, corner, out_dir, playback, rules_name, left_out, jobs):
    """The own solver against ngspice on the line cases of CASES_FILES: each figure's worst error over its
    bound as `name = value`, for signoff, and the wall times by topology."""
    from .line.checks import line_checks_command

    line_checks_command(context.obj["kit"], corner, cases_files, out_dir, jobs, click.echo, playback, rules_name,
                        left_out)


@main.command("disable-check")
@click.argument("liberty_file", type=click.Path(path_type=Path))
@click.option("--cell", default="sky130_fd_sc_hd__ebufn_2", show_default=True)
@click.option("--corner", default="tt", show_default=True)
@out_option()
@click.pass_context
def disable_check(context, liberty_file, cell, corner, out_dir):
    """The three_state_disable arc of LIBERTY_FILE at one grid point against a deck of its own in ngspice, on
    OUT/extracted/CELL.spice; prints `name = value` for signoff."""
    from .disable_check import disable_check_command

    disable_check_command(context.obj["kit"], corner, liberty_file, cell, out_dir, click.echo)


@main.command("dcalc-check")
@click.argument("liberty_file", type=click.Path(path_type=Path))
@click.option("--cell", default="sky130_fd_sc_hd__ebufn_2", show_default=True)
@click.option("--corner", default="tt", show_default=True)
@out_option()
@click.pass_context
def dcalc_check(context, liberty_file, cell, corner, out_dir):
    """OpenSTA's report_dcalc of CELL in LIBERTY_FILE against ngspice on OUT/extracted/CELL.spice, at 30 ps
    and external loads of 1 and 30 fF on Z, for A -> Z and the three_state_enable arcs, and report_power of
    A toggling against ngspice's energy per cycle; prints `name = value` for signoff."""
    from .sta.dcalc_command import dcalc_check_command

    dcalc_check_command(context.obj["kit"], corner, liberty_file, cell, out_dir, click.echo)


@main.command("energy-check")
@click.argument("liberty_file", type=click.Path(path_type=Path))
@click.argument("cases_file", type=click.Path(path_type=Path))
@click.option("--corner", default="tt", show_default=True)
@out_option()
@click.pass_context
def energy_check(context, liberty_file, cases_file, corner, out_dir):
    """rise_power and fall_power of LIBERTY_FILE at the cases of CASES_FILE against the supply energy of each
    whole edge in ngspice, on OUT/extracted/CELL.spice; prints `name = value` for signoff."""
    from .energy_check import energy_check_command

    energy_check_command(context.obj["kit"], corner, liberty_file, cases_file, out_dir, click.echo)


@main.command("kit-power")
@click.argument("liberty_file", type=click.Path(path_type=Path))
@click.option("--corner", default="tt", show_default=True)
@out_option()
@click.pass_context
def kit_power(context, liberty_file, corner, out_dir):
    """internal_power of LIBERTY_FILE against the kit's shipped Liberty of the corner, at the kit's grid points;
    prints `name = value` for signoff and writes OUT/report/CORNER/internal_power_kit.csv."""
    from .compare import kit_power_command

    kit_power_command(context.obj["kit"], corner, liberty_file, out_dir, click.echo)


@main.command()
@click.argument("design", type=click.Path(path_type=Path))
@click.option("--corner", default="tt", show_default=True)
@out_option()
@click.option("--liberty", type=click.Path(path_type=Path), default=None,
              help="the library to map onto and time with  [default: OUT/lib/CORNER/usher_wave__CORNER.lib]")
@click.option("--spef", "spef_path", type=click.Path(path_type=Path), default=None,
              help="read this SPEF into OpenSTA in place of the one written for the design's long nets")
@jobs_option
@click.pass_context
def sta(context, design, corner, out_dir, liberty, spef_path, jobs):
    """Map DESIGN (a folder of Verilog, lines.csv and inputs.csv) onto the written library with Yosys, write
    its long nets' SPEF, run OpenSTA's report_power on it, and set each line driver's power beside ngspice on
    its own line, under OUT/sta/CORNER/DESIGN; needs OUT/extracted/CELL.spice of each line driver."""
    from .sta.command import sta_command

    sta_command(context.obj["kit"], design, corner, out_dir, click.echo, liberty, spef_path, jobs)


@main.command()
@click.argument("cells_file", type=click.Path(path_type=Path), default="cells.txt")
@click.option("--corner", default="tt", show_default=True)
@out_option("build/bench")
@jobs_option
@click.pass_context
def bench(context, cells_file, corner, out_dir, jobs):
    """Characterise from an empty cache under OUT; print runs, model loads, wall time and the slowest runs."""
    from .flow import benchmark

    sys.exit(benchmark(context.obj["kit"], cells_file, corner, out_dir, jobs, click.echo))


if __name__ == "__main__":
    main()
