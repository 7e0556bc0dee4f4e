"""usher-wave dcalc-check: a three-state cell's delays, slews and A->Z energy in OpenSTA against ngspice."""
from __future__ import annotations

import shutil
import time
from pathlib import Path

from ..disable_check import extracted_netlist, read_liberty
from ..files import write_atomic
from ..kit import UsherError, get_corner, get_kit
from . import dcalc_check as delays
from . import dcalc_energy as energy


def dcalc_check_command(kit_name: str, corner_name: str, liberty_path: Path, cell: str, out_dir: Path,
                        echo) -> dict:
    kit, corner = get_kit(kit_name), get_corner(corner_name)
    netlist = extracted_netlist(out_dir, cell, "dcalc")

    where = str(liberty_path)
    library = read_liberty(liberty_path)
    conditions = delays.read_conditions(library, where)
    inputs, outputs = delays.cell_pins(library, cell, where)
    if abs(conditions.vdd_v - corner.vdd_v) > 1e-9:
        raise UsherError(f"{where}: nom_voltage {conditions.vdd_v:g} differs from corner {corner.name}'s "
                         f"{corner.vdd_v:g} V")
    if abs(conditions.temp_c - corner.temp_c) > 1e-9:
        raise UsherError(f"{where}: nom_temperature {conditions.temp_c:g} differs from corner {corner.name}'s "
                         f"{corner.temp_c:g} C")

    folder = (Path(out_dir) / "dcalc_check" / corner.name / cell).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    top = write_atomic(folder / f"{delays.TOP}.v", delays.top_verilog(cell, inputs, outputs))
    output = delays.run_sta(liberty_path, top, conditions, folder)
    version = delays.VERSION_MARK.search(output)
    if version is None:
        raise UsherError(f"{folder / 'sta.log'}: OpenSTA did not print its version")
    sta = delays.sta_arcs(output, conditions, folder / "sta.log")

    decks = {load_ff: delays.deck_values(conditions, cell, corner.name, kit.models, corner.model_section, netlist,
                                         load_ff) for load_ff in delays.LOADS_FF}
    start = time.perf_counter()
    ngspice = delays.run_decks(decks, folder, "dcalc_check.sp", delays.delay_results)
    found = delays.comparisons(sta, ngspice, conditions.slew_derate)
    energies = energy.energy_check(liberty_path, netlist, top, conditions, cell, corner, kit, folder)
    wall_s = time.perf_counter() - start

    worst_found, worst_energy = delays.worst(found), delays.worst(energies)
    echo(f"# {cell} at {corner.name}: OpenSTA {version.group(1)} report_dcalc and report_power on {liberty_path} "
         f"against ngspice on {netlist}, input transition {delays.SLEW_PS:g} ps")
    echo(f"# each delay and slew is bounded by {100 * delays.BOUND_SHARE:g} % of ngspice or "
         f"{delays.BOUND_FLOOR_S * 1e12:g} ps, whichever is larger")
    echo("# net is the total_output_net_capacitance at which OpenSTA looked the tables up")
    for comparison in found:
        echo(f"# {comparison.label} at {comparison.load_ff:g} fF (net {comparison.net_load_ff:.4g} fF): "
             f"{comparison.quantity} OpenSTA {comparison.sta_s * 1e12:.2f} ps, ngspice "
             f"{comparison.ngspice_s * 1e12:.2f} ps, bound {delays.bound(comparison.ngspice_s) * 1e12:.2f} ps, "
             f"error over bound {comparison.error_over_bound:.3f}")
    echo(f"# worst: {worst_found.label} {worst_found.quantity} at {worst_found.load_ff:g} fF")
    echo(f"# energy per cycle of {energy.DATA_PIN} with {energy.ENABLE_PIN} at 0: report_power's internal plus "
         f"switching at activity {energy.ACTIVITY:g} a {energy.CLOCK_PERIOD_NS:g} ns period against the supplies "
         f"in ngspice less leakage, bounded by {100 * delays.BOUND_SHARE:g} % or "
         f"{energy.BOUND_FLOOR_J * 1e15:g} fJ, whichever is larger")
    for comparison in energies:
        echo(f"# {energy.DATA_PIN} at {comparison.load_ff:g} fF: OpenSTA {comparison.sta_j * 1e15:.3f} fJ "
             f"(internal {comparison.internal_j * 1e15:.3f}, switching {comparison.switching_j * 1e15:.3f}), "
             f"ngspice {comparison.ngspice_j * 1e15:.3f} fJ, error over bound {comparison.error_over_bound:.3f}")
    echo(f"# run folder {folder}, ngspice {wall_s:.1f} s for {2 * len(decks)} decks")
    figures = {"dcalc_error_over_bound": worst_found.error_over_bound, "dcalc_figures": len(found),
               "dcalc_energy_error_over_bound": worst_energy.error_over_bound}
    for name, value in figures.items():
        echo(f"{name} = {round(value, 6) + 0.0:.6g}")
    return {"figures": figures, "comparisons": found, "energies": energies, "sta": sta, "ngspice": ngspice,
            "folder": folder}
