"""rise_power and fall_power of a written Liberty against the supply energy of each whole edge in ngspice."""
from __future__ import annotations

import csv
import math
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from .cells import CELL_DEFS
from .disable_check import deck_results, extracted_netlist, own_capacitance, read_liberty
from .header import read_header
from .kit import UsherError, get_corner, get_kit, kit_ports
from .power_tables import holds, read_library, when_text
from .spice.session import OPTIONS_FILE
from .sta.dcalc_check import run_decks
from .sta.design import positive

COLUMNS = ("name", "cell", "pin", "first_edge", "side", "slew_ps", "load_ff", "output_edges")
# the entry that books the output after each input edge, where a disable (1Z, 0Z) leaves Z floating
ENTRIES = {"rise": "rise_power", "fall": "fall_power", "0Z": "rise_power", "1Z": "fall_power"}
DRIVEN = ("rise", "fall")
# energy bound
BOUND_SHARE = 0.05
BOUND_FLOOR_J = 0.5e-15
T_FIRST_PS = 100.0
# the deck does not know the cell's drive, so each half allows 10 kohm into the load and 10 fF of the cell's own
DRIVE_ALLOWANCE_OHM = 10e3
OWN_ALLOWANCE_FF = 10.0
SETTLE_FLOOR_PS = 1000.0
MAX_STEP_PS = 1.0
# a driven output ends its half within 1 % of VDD of its rail; a floating one stays within 10 % of where it was
RAIL_SHARE = 0.01
FLOAT_SHARE = 0.1
# the supply current's change over the last tenth of a hold bounds the tail left in it, and that tail over the
# window, which the leakage taken off would carry, must stay under a tenth of the bound's floor
TAIL_SHARE_OF_HOLD = 0.1
TAIL_ENERGY_J = 0.05e-15
INDEX_ROUNDING = 1e-6
HALVES = ("first", "second")
MEASURES = tuple(f"{half}_{name}" for half in HALVES for name in (
    "vpwr_c", "vpb_c", "rest_vpwr_a", "rest_vpb_a", "early_vpwr_a", "early_vpb_a", "start_v", "end_v"))


@dataclass(frozen=True)
class Case:
    name: str
    cell: str
    pin: str
    first_edge: str
    side: tuple
    slew_ps: float
    load_ff: float
    output_edges: tuple


@dataclass(frozen=True)
class Comparison:
    case: str
    cell: str
    pin: str
    when: str
    output_edge: str
    entry: str
    slew_ps: float
    net_ff: float
    written_j: float
    ngspice_j: float

    @property
    def driven(self) -> bool:
        return self.output_edge in DRIVEN

    @property
    def bound_j(self) -> float:
        return max(BOUND_SHARE * abs(self.ngspice_j), BOUND_FLOOR_J)

    @property
    def error_over_bound(self) -> float:
        return abs(self.written_j - self.ngspice_j) / self.bound_j


def worst(comparisons: list, driven: bool) -> Comparison:
    """The comparison furthest over its bound among the driven edges or among the disables; the first of equals."""
    found = [comparison for comparison in comparisons if comparison.driven == driven]
    if not found:
        raise UsherError(f"the cases hold no {'driven edge' if driven else 'disable'}")
    return max(found, key=lambda comparison: comparison.error_over_bound)


def read_side(text: str, cell: str, pin: str, where: str) -> tuple:
    """Held pins as PIN=0 or PIN=1 separated by spaces; every other input of the cell must be named once."""
    side = {}
    for term in text.split():
        name, _, level = term.partition("=")
        if level not in ("0", "1") or name in side:
            raise UsherError(f"{where}: side '{text}' is not a list of distinct PIN=0 or PIN=1")
        side[name] = int(level)
    others = [name for name in CELL_DEFS[cell].inputs if name != pin]
    if sorted(side) != sorted(others):
        raise UsherError(f"{where}: side '{text}' holds {', '.join(sorted(side)) or 'no pin'}, where {cell} with "
                         f"{pin} pulsed has {', '.join(others) or 'no other input'} to hold")
    return tuple(sorted(side.items()))


def read_cases(path: Path) -> list[Case]:
    path = Path(path)
    if not path.is_file():
        raise UsherError(f"cases file not found: {path}")
    with path.open(newline="") as handle:
        rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
    if not rows or tuple(rows[0]) != COLUMNS:
        raise UsherError(f"{path}: the header row is not {','.join(COLUMNS)}")
    cases = []
    for number, row in enumerate(rows[1:], 2):
        where = f"{path}, case row {number}"
        if len(row) != len(COLUMNS):
            raise UsherError(f"{where}: {len(row)} fields, not {len(COLUMNS)}")
        values = dict(zip(COLUMNS, (field.strip() for field in row)))
        cell, pin = values["cell"], values["pin"]
        if cell not in CELL_DEFS:
            raise UsherError(f"{where}: cell {cell!r} is not one that usher-wave characterises")
        if pin not in CELL_DEFS[cell].inputs:
            raise UsherError(f"{where}: {pin!r} is not an input of {cell}")
        if values["first_edge"] not in DRIVEN:
            raise UsherError(f"{where}: first_edge {values['first_edge']!r} is not rise or fall")
        output_edges = tuple(values["output_edges"].split())
        if len(output_edges) != 2 or not all(edge in ENTRIES for edge in output_edges):
            raise UsherError(f"{where}: output_edges {values['output_edges']!r} is not two of "
                             f"{', '.join(ENTRIES)}")
        if any(case.name == values["name"] for case in cases) or not values["name"]:
            raise UsherError(f"{where}: case name {values['name']!r} is empty or used before")
        cases.append(Case(values["name"], cell, pin, values["first_edge"],
                          read_side(values["side"], cell, pin, where), positive(where, "slew_ps", values["slew_ps"]),
                          positive(where, "load_ff", values["load_ff"]), output_edges))
    if not cases:
        raise UsherError(f"{path}: no cases")
    return cases


def net_capacitance_ff(library, case: Case, cap_unit_f: float, where: str) -> float:
    """The load at which OpenSTA looks the power tables up: a three-state output adds the larger of its own
    rise and fall capacitance."""
    output = CELL_DEFS[case.cell].output
    cells = [group for group in library.children("cell") if group.names and group.names[0] == case.cell]
    pins = [pin for group in cells for pin in group.children("pin") if pin.names == (output,)]
    if len(pins) != 1:
        raise UsherError(f"{where}: {len(pins) or 'no'} pins {output} of cell {case.cell}, not one")
    if not any(key == "three_state" for key, _ in pins[0].attributes):
        return case.load_ff
    place = f"{where}: cell {case.cell}"
    own_ff = max(own_capacitance(pins[0], edge, place) for edge in DRIVEN) * cap_unit_f / 1e-15
    return case.load_ff + own_ff


def written_entry(power, case: Case, output_edge: str, net_ff: float, where: str) -> tuple[str, float]:
    """The `when` and the value in J of the entry that books one output edge of a case, at its slew and net."""
    output = CELL_DEFS[case.cell].output
    side = dict(case.side)
    place = f"{where}: cell {case.cell}, {case.pin} -> {output}"
    groups = [group for group in power.arcs.values()
              if group.related_pin == case.pin and group.pin == output and holds(group.when, side, place)]
    if len(groups) != 1:
        raise UsherError(f"{place}: {len(groups) or 'no'} internal_power groups hold with "
                         f"{' '.join(f'{pin}={level}' for pin, level in case.side) or 'no side pin'}, not one")
    table = groups[0].rise if ENTRIES[output_edge] == "rise_power" else groups[0].fall
    # the index is written to 7 significant digits, so a net within a millionth of an end lies on it
    lowest_ff, highest_ff = table.load_ff[0], table.load_ff[-1]
    if lowest_ff * (1 - INDEX_ROUNDING) <= net_ff <= highest_ff * (1 + INDEX_ROUNDING):
        net_ff = min(max(net_ff, lowest_ff), highest_ff)
    if not table.covers(case.slew_ps, net_ff):
        raise UsherError(f"{place}: {case.slew_ps:g} ps and {net_ff:.6g} fF lie outside its {ENTRIES[output_edge]}")
    return when_text(groups[0].when), table.at(case.slew_ps, net_ff) * 1e-15


def half_ps(case: Case, ramp_over_slew: float) -> tuple[float, float]:
    """Each half's input ramp and the hold after it, in ps."""
    ramp_ps = case.slew_ps * ramp_over_slew
    settle_ps = SETTLE_FLOOR_PS + 8.0 * DRIVE_ALLOWANCE_OHM * (case.load_ff + OWN_ALLOWANCE_FF) * 1e-3
    return ramp_ps, 10.0 * math.ceil((ramp_ps + settle_ps) / 10.0)


def deck_values(case: Case, header, netlist: Path, ports: list, models: Path, section: str, corner: str) -> dict:
    vdd_v = header.vdd_v
    ramp_ps, hold_ps = half_ps(case, header.ramp_s(1.0))
    t_second_ps = T_FIRST_PS + ramp_ps + hold_ps
    t_end_ps = t_second_ps + ramp_ps + hold_ps
    starts_high = case.output_edges[0] in ("fall", "1Z")
    side = " ".join(f"{pin}={level}" for pin, level in case.side)
    return dict(cell=case.cell, corner=corner, pin=case.pin, side=f"{side} held" if side else "no side pin",
                out_pin=CELL_DEFS[case.cell].output, models=models, section=section, options=OPTIONS_FILE,
                netlist=Path(netlist).resolve(), temp_c=f"{header.temp_c:g}", vdd_v=f"{vdd_v:g}",
                slew_ps=f"{case.slew_ps:.10g}", ramp_over_slew=repr(header.ramp_s(1.0)),
                load_ff=f"{case.load_ff:.10g}", t_first_ps=f"{T_FIRST_PS:g}", t_hold_ps=f"{hold_ps:.10g}",
                v_start=f"{0.0 if case.first_edge == 'rise' else vdd_v:g}",
                v_pulse=f"{vdd_v if case.first_edge == 'rise' else 0.0:g}",
                side_sources="\n".join(f"V{pin} {pin} 0 {vdd_v * level:g}" for pin, level in case.side),
                ports=" ".join(ports), output_edges=" ".join(case.output_edges),
                out_start_v=f"{vdd_v if starts_high else 0.0:g}", t_step_ps="1", t_stop_ps=f"{t_end_ps + 10.0:.10g}",
                t_max_step_ps=f"{min(MAX_STEP_PS, ramp_ps / 20):.6g}",
                t_first_s=f"{T_FIRST_PS * 1e-12:.10g}", t_second_s=f"{t_second_ps * 1e-12:.10g}",
                t_end_s=f"{t_end_ps * 1e-12:.10g}",
                t_first_early_s=f"{(t_second_ps - TAIL_SHARE_OF_HOLD * hold_ps) * 1e-12:.10g}",
                t_second_early_s=f"{(t_end_ps - TAIL_SHARE_OF_HOLD * hold_ps) * 1e-12:.10g}")


def check_half(found: dict, half: str, output_edge: str, vdd_v: float, window_s: float, deck: Path) -> None:
    start_v, end_v = found[f"{half}_start_v"], found[f"{half}_end_v"]
    if output_edge in DRIVEN:
        rail_v = vdd_v if output_edge == "rise" else 0.0
        if abs(start_v - (vdd_v - rail_v)) > RAIL_SHARE * vdd_v or abs(end_v - rail_v) > RAIL_SHARE * vdd_v:
            raise UsherError(f"{deck}: the output went from {start_v:.4f} V to {end_v:.4f} V over the {half} half, "
                             f"not a whole {output_edge} within {100 * RAIL_SHARE:g} % of VDD of the rails")
    else:
        level_v = vdd_v if output_edge == "1Z" else 0.0
        if abs(start_v - level_v) > RAIL_SHARE * vdd_v or abs(end_v - start_v) > FLOAT_SHARE * vdd_v:
            raise UsherError(f"{deck}: the output went from {start_v:.4f} V to {end_v:.4f} V over the {half} half, "
                             f"not a {output_edge} disable that leaves it within {100 * FLOAT_SHARE:g} % of VDD")
    drift_a = sum(found[f"{half}_rest_{supply}_a"] - found[f"{half}_early_{supply}_a"] for supply in ("vpwr", "vpb"))
    if vdd_v * abs(drift_a) * window_s > TAIL_ENERGY_J:
        tail_fj = vdd_v * abs(drift_a) * window_s * 1e15
        raise UsherError(f"{deck}: the supply current moved {drift_a:.3g} A over the last "
                         f"{100 * TAIL_SHARE_OF_HOLD:g} % of the {half} half's hold, {tail_fj:.3g} fJ over its "
                         f"window, more than {TAIL_ENERGY_J * 1e15:g} fJ, so it had not settled to the leakage")


def half_energies(output: str, deck: Path, log: Path, values: dict) -> dict:
    """Each half's supply energy, settled leakage power and window, in J, W and s."""
    found = deck_results(output, deck, log, MEASURES)
    output_edges = values["output_edges"].split()
    vdd_v = float(values["vdd_v"])
    times_s = [float(values[name]) for name in ("t_first_s", "t_second_s", "t_end_s")]
    energies = {}
    for number, (half, output_edge) in enumerate(zip(HALVES, output_edges)):
        window_s = times_s[number + 1] - times_s[number]
        check_half(found, half, output_edge, vdd_v, window_s, deck)
        # a supply that delivers current reads negative
        energies[half] = {"supply_j": -vdd_v * (found[f"{half}_vpwr_c"] + found[f"{half}_vpb_c"]),
                          "leakage_w": -vdd_v * (found[f"{half}_rest_vpwr_a"] + found[f"{half}_rest_vpb_a"]),
                          "window_s": window_s}
    return energies


def internal_j(energies: dict, output_edge: str, net_ff: float, vdd_v: float) -> float:
    """Supply energy less leakage over the window, less half of C·VDD² of the net on a driven edge."""
    load_share_j = 0.5 * net_ff * 1e-15 * vdd_v ** 2 if output_edge in DRIVEN else 0.0
    return energies["supply_j"] - energies["leakage_w"] * energies["window_s"] - load_share_j


def check_conditions(header, corner, where: str) -> None:
    if abs(header.vdd_v - corner.vdd_v) > 1e-9:
        raise UsherError(f"{where}: the library runs at {header.vdd_v:g} V, corner {corner.name} at {corner.vdd_v:g} V")
    if abs(header.temp_c - corner.temp_c) > 1e-9:
        raise UsherError(f"{where}: the library runs at {header.temp_c:g} C, corner {corner.name} at "
                         f"{corner.temp_c:g} C")


def library_entries(liberty_path: Path, header, cases: list) -> tuple[dict, dict]:
    """Each case's net in fF, and the `when` and written value in J of each half's entry."""
    where = str(liberty_path)
    cells = list(dict.fromkeys(case.cell for case in cases))
    library = read_liberty(liberty_path)
    power = read_library(liberty_path, cells)
    missing = [cell for cell in cells if cell not in power.cells]
    if missing:
        raise UsherError(f"{where}: no cell {', '.join(missing)}, which the cases run")
    nets = {case.name: net_capacitance_ff(library, case, header.cap_unit_f, where) for case in cases}
    written = {(case.name, half): written_entry(power.cells[case.cell], case, output_edge, nets[case.name], where)
               for case in cases for half, output_edge in zip(HALVES, case.output_edges)}
    return nets, written


def run_cases(kit, corner, header, cases: list, out_dir: Path) -> tuple[dict, Path, float]:
    """Each case's energies by half from ngspice, the run folder and the wall time."""
    netlists = {cell: extracted_netlist(out_dir, cell, "energy", tuple(kit_ports(kit, cell)))
                for cell in dict.fromkeys(case.cell for case in cases)}
    folder = (Path(out_dir) / "energy_check" / corner.name).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    decks = {case.name: deck_values(case, header, netlists[case.cell], kit_ports(kit, case.cell), kit.models,
                                    corner.model_section, corner.name) for case in cases}
    start = time.perf_counter()
    ngspice = run_decks(decks, folder, "energy_check.sp", half_energies, label=str)
    return ngspice, folder, time.perf_counter() - start


def compare(cases: list, nets: dict, written: dict, ngspice: dict, vdd_v: float) -> list[Comparison]:
    comparisons = []
    for case in cases:
        for half, output_edge in zip(HALVES, case.output_edges):
            when, written_j = written[case.name, half]
            comparisons.append(Comparison(case.name, case.cell, case.pin, when, output_edge, ENTRIES[output_edge],
                                          case.slew_ps, nets[case.name], written_j,
                                          internal_j(ngspice[case.name][half], output_edge, nets[case.name], vdd_v)))
    return comparisons


def energy_check_command(kit_name: str, corner_name: str, liberty_path: Path, cases_path: Path, out_dir: Path,
                         echo) -> dict:
    kit, corner = get_kit(kit_name), get_corner(corner_name)
    cases = read_cases(cases_path)
    header = read_header(liberty_path)
    check_conditions(header, corner, str(liberty_path))
    nets, written = library_entries(liberty_path, header, cases)
    ngspice, folder, wall_s = run_cases(kit, corner, header, cases, out_dir)
    comparisons = compare(cases, nets, written, ngspice, header.vdd_v)
    worst_edge, worst_disable = worst(comparisons, True), worst(comparisons, False)

    echo(f"# rise_power and fall_power of {liberty_path} at {corner.name} against ngspice on the extractions in "
         f"{Path(out_dir) / 'extracted'}, cases {cases_path}")
    echo("# ngspice: the supplies' energy from each input edge to the next, less the leakage settled at its end, "
         "less half of C.VDD^2 of the net on a driven edge")
    echo(f"# each entry is bounded by {100 * BOUND_SHARE:g} % of ngspice or {BOUND_FLOOR_J * 1e15:g} fJ, "
         "whichever is larger; net is the load at which the entry is read")
    for comparison in comparisons:
        echo(f"# {comparison.case}: {comparison.cell} {comparison.pin} -> {comparison.output_edge}"
             f"{f' when {comparison.when}' if comparison.when else ''}, {comparison.entry} at "
             f"{comparison.slew_ps:g} ps, net {comparison.net_ff:.5g} fF: written "
             f"{comparison.written_j * 1e15:.3f} fJ, "
             f"ngspice {comparison.ngspice_j * 1e15:.3f} fJ, error over bound {comparison.error_over_bound:.3f}")
    echo(f"# worst driven edge: {worst_edge.case} {worst_edge.output_edge}; worst disable: {worst_disable.case} "
         f"{worst_disable.output_edge}")
    echo(f"# run folder {folder}, ngspice {wall_s:.1f} s for {len(cases)} decks")
    figures = {"edge_energy_error_over_bound": worst_edge.error_over_bound,
               "disable_energy_error_over_bound": worst_disable.error_over_bound,
               "energy_figures": len(comparisons)}
    for name, value in figures.items():
        echo(f"{name} = {round(value, 6) + 0.0:.6g}")
    return {"figures": figures, "comparisons": comparisons, "ngspice": ngspice, "folder": folder}
