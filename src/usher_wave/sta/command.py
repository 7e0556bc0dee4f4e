"""`usher-wave sta`: the design mapped by Yosys, its long nets' SPEF, and OpenSTA's report_power checked."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

from ..files import write_atomic
from ..header import read_header
from ..kit import UsherError, get_corner, get_kit
from . import net_energy, power, spef
from .design import read_design
from .library import read_library
from .synthesis import synthesize

# the hand check must tell the tables' sum from the one with rise and fall swapped by more than this
HAND_CHECK_SHARE = 0.001


def written_library(out_dir: Path, corner: str) -> Path:
    return Path(out_dir) / "lib" / corner / f"usher_wave__{corner}.lib"


def hand_check(library, netlist, arc, points: dict, time_unit_s: float, toggles_per_s: float,
               reported_w: float) -> dict:
    instance, related_pin, _ = arc
    cell = netlist.instance(instance).cell
    hand_w = power.hand_internal_w(library, cell, related_pin, points, time_unit_s, toggles_per_s)
    swapped_w = power.hand_internal_w(library, cell, related_pin, points, time_unit_s, toggles_per_s, swap=True)
    return {"instance": instance, "cell": cell, "related_pin": related_pin, "points": points,
            "toggles_per_s": toggles_per_s, "report_power_w": reported_w, "hand_w": hand_w, "swapped_w": swapped_w,
            "error": reported_w / hand_w - 1.0, "swap_share": abs(swapped_w / hand_w - 1.0)}


def beside_ngspice(net, arc, powers: dict, cycles_per_s: float, found: dict) -> dict:
    """A line driver's internal plus switching power in report_power, as energy per cycle, beside ngspice's
    energy per cycle on its own line less its leakage."""
    reported = powers[arc[0]]
    sta_fj = (reported.internal_w + reported.switching_w) / cycles_per_s * 1e15
    ngspice_fj = found["e_cycle_less_leakage_fj"]
    return {"net": net.net, "driver": net.driver, "cell": net.cell, "kind": net.kind, "wire_ff": net.wire_ff,
            "t0_ps": net.t0_ps, "z0_ohm": net.line_z0_ohm,
            "regime": {edge: found["edges"][edge]["regime"] or "rc" for edge in ("rise", "fall")},
            "tr_ps": {edge: found["edges"][edge]["tr_ps"] for edge in ("rise", "fall")},
            "sta_internal_fj": reported.internal_w / cycles_per_s * 1e15,
            "sta_switching_fj": reported.switching_w / cycles_per_s * 1e15, "sta_fj": sta_fj,
            "ngspice_fj": ngspice_fj, "error": sta_fj / ngspice_fj - 1.0, "deck": found["deck"]}


def comparison_lines(rows: list[dict]) -> list[str]:
    lines = [f"  {'net':<13} {'driver':<9} {'line':<5} {'C fF':>6} {'T0 ps':>6} {'tr rise/fall ps':>16} "
             f"{'regime rise/fall':<23} {'STA int+sw fJ':>14} {'ngspice fJ':>11} {'error':>8}"]
    for row in rows:
        t0 = f"{row['t0_ps']:.1f}" if row["t0_ps"] is not None else "-"
        tr = f"{row['tr_ps']['rise']:.1f}/{row['tr_ps']['fall']:.1f}"
        regime = f"{row['regime']['rise']}/{row['regime']['fall']}"
        lines.append(f"  {row['net']:<13} {row['cell'].split('__')[-1]:<9} {row['kind']:<5} {row['wire_ff']:>6.1f} "
                     f"{t0:>6} {tr:>16} {regime:<23} {row['sta_fj']:>14.2f} {row['ngspice_fj']:>11.2f} "
                     f"{row['error'] * 100:>+7.2f}%")
    return lines


def sta_command(kit_name: str, design_dir: Path, corner_name: str, out_dir: Path, echo, liberty: Path | None = None,
                spef_path: Path | None = None, jobs: int = 1) -> dict:
    get_kit(kit_name)
    corner = get_corner(corner_name)
    liberty = Path(liberty) if liberty is not None else written_library(out_dir, corner.name)
    if not liberty.is_file():
        raise UsherError(f"no written library {liberty}; `usher-wave lib` writes it")
    library = read_library(liberty)
    header = read_header(liberty)
    design = read_design(design_dir)
    folder = Path(out_dir) / "sta" / corner.name / design.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    netlist, counts = synthesize(design, library, folder)
    echo(f"{design.name} onto {library.name}: " + ", ".join(f"{count} {cell}" for cell, count in counts.items()))

    nets = [net for net in design.nets if net.cell in library.cells]
    for net in design.nets:
        if net not in nets:
            echo(f"  {net.net} left out: its driver's cell {net.cell} is not in {liberty}")
    if not nets:
        raise UsherError(f"no long net of {design.name} has a driver in {liberty}")
    written_spef = write_atomic(folder / f"{design.name}.spef", spef.spef_text(design, nets, netlist, library))
    arcs = [power.driver_arc(net, netlist, library) for net in nets]
    output = power.run_power(design, library, netlist, spef_path or written_spef, arcs, folder, header.time_unit_s)
    log = folder / "sta.log"
    powers = power.instance_powers(output, log)

    toggles = {}
    for arc in arcs:
        port = netlist.instance(arc[0]).pins[arc[1]]
        toggles[arc[0]] = design.input_port(port).activity / (power.CLOCK_PERIOD_NS * 1e-9)
    checked = hand_check(library, netlist, arcs[0], power.dcalc_points(output, arcs[0][0], log),
                         header.time_unit_s, toggles[arcs[0][0]], powers[arcs[0][0]].internal_w)
    echo(f"  hand check of {checked['instance']} ({checked['cell']}): report_power internal "
         f"{checked['report_power_w'] * 1e6:.4f} uW, from its tables {checked['hand_w'] * 1e6:.4f} uW "
         f"({checked['error'] * 100:+.3f} %), with rise and fall swapped {checked['swapped_w'] * 1e6:.4f} uW")
    if abs(checked["error"]) > HAND_CHECK_SHARE or checked["swap_share"] <= 2 * HAND_CHECK_SHARE:
        raise UsherError(f"report_power's internal power of {checked['instance']} is not the one its tables give "
                         f"within {HAND_CHECK_SHARE:.1%}, apart from the swapped sum ({folder / 'sta.log'})")

    # each line driver on its own line in ngspice
    tasks = []
    for net, arc in zip(nets, arcs):
        port = design.input_port(netlist.instance(arc[0]).pins[arc[1]])
        extracted = Path(out_dir) / "extracted" / f"{net.cell}.spice"
        receiver_ff = spef.receivers_f(net, netlist, library) * 1e15
        tasks.append(net_energy.task(kit_name, corner.name, net.cell, arc[1], net, port.rise_slew_ps,
                                     port.fall_slew_ps, receiver_ff, extracted, folder / "runs" / net.net))
    echo(f"  {len(tasks)} line drivers on their own lines in ngspice, {jobs} workers")
    found = net_energy.net_energies(tasks, jobs, Path(out_dir), echo)
    rows = [beside_ngspice(net, arc, powers, toggles[arc[0]] / 2.0, energy)
            for net, arc, energy in zip(nets, arcs, found)]
    lines = [f"report_power of {design.name} at {corner.name}: each line driver's internal plus switching power "
             "as energy per cycle, against ngspice's energy per cycle on its own line less leakage (reported, "
             "never gated)"] + comparison_lines(rows)
    for text in lines:
        echo(text)

    result = {"design": design.name, "liberty": str(liberty), "counts": counts, "spef": str(written_spef),
              "hand_check": checked, "instances": {name: vars(found) for name, found in powers.items()},
              "line_drivers": rows}
    write_atomic(folder / "power.json", json.dumps(result, indent=1) + "\n")
    write_atomic(folder / "power.txt", "\n".join(lines) + "\n")
    echo(f"  -> {folder}")
    return result
