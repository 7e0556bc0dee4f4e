"""OpenSTA's report_power on the mapped design, and one instance's internal power worked from its tables."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..files import write_atomic
from ..kit import UsherError
from .design import EVERY_PORT, TOP, Design, LongNet
from ..power_tables import read_library as read_power_tables
from .library import Library
from .netlist import MappedNetlist
from .synthesis import HERE, STA_LIMIT_S, run_tool, tool

CLOCK_PERIOD_NS = 10.0
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
INSTANCE_ROW = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+(\S+)\s*$")
ARC_LINE = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
SLEW_LINE = re.compile(rf"^-+ input_net_transition = ({NUMBER})$")
LOAD_LINE = re.compile(rf"^\|\s+total_output_net_capacitance = ({NUMBER})$")


@dataclass(frozen=True)
class InstancePower:
    internal_w: float
    switching_w: float
    leakage_w: float
    total_w: float


def quoted(text: str) -> str:
    return "{" + text + "}"


def inputs_tcl(design: Design, netlist: MappedNetlist, time_unit_s: float) -> str:
    """set_input_transition and set_power_activity for every input port, from inputs.csv."""
    default = design.input_port(EVERY_PORT)
    named = [row for row in design.inputs if row.port != EVERY_PORT]
    missing = [row.port for row in named if row.port not in netlist.inputs]
    if missing:
        raise UsherError(f"inputs.csv names {', '.join(missing)}, which the mapped design has no input port of")
    lines = []
    for row, ports in [(default, "[all_inputs]")] + [(row, f"[get_ports {quoted(row.port)}]") for row in named]:
        lines += [f"set_input_transition -rise {row.rise_slew_ps * 1e-12 / time_unit_s:.6g} {ports}",
                  f"set_input_transition -fall {row.fall_slew_ps * 1e-12 / time_unit_s:.6g} {ports}"]
    lines.append(f"set_power_activity -input -activity {default.activity:g} -duty {default.duty:g}")
    lines += [f"set_power_activity -input_ports [get_ports {quoted(row.port)}] -activity {row.activity:g} "
              f"-duty {row.duty:g}" for row in named]
    return "\n".join(lines) + "\n"


def driver_arc(net: LongNet, netlist: MappedNetlist, library: Library) -> tuple[str, str, str]:
    """The driver's switching input: the one input that its arc to the net's pin toggles, the others held."""
    cell = library.cell(net.cell)
    instance = netlist.instance(net.driver)
    switching = [pin for pin in cell.inputs if instance.pins.get(pin) in netlist.inputs
                 and not pin.startswith("TE")]
    if len(switching) != 1:
        raise UsherError(f"{net.driver} ({net.cell}) must have one data input on an input port, so that its "
                         f"slew is the one inputs.csv sets; it has {', '.join(switching) or 'none'}")
    return net.driver, switching[0], net.driver_pin


def run_power(design: Design, library: Library, netlist: MappedNetlist, spef: Path, arcs: list, folder: Path,
              time_unit_s: float) -> str:
    folder = Path(folder).resolve()
    inputs = write_atomic(folder / "inputs.tcl", inputs_tcl(design, netlist, time_unit_s))
    arcs_tcl = " ".join(quoted(" ".join(arc)) for arc in arcs)
    run = write_atomic(folder / "run.tcl", "\n".join([
        f"set liberty {quoted(str(library.path.resolve()))}",
        f"set netlist {quoted(str(netlist.path.resolve()))}",
        f"set top {TOP}",
        f"set period_ns {CLOCK_PERIOD_NS * 1e-9 / time_unit_s:g}",
        f"set inputs_tcl {quoted(str(inputs))}",
        f"set spef {quoted(str(Path(spef).resolve()))}",
        f"set driver_arcs [list {arcs_tcl}]",
        f"source {quoted(str(HERE / 'power.tcl'))}", ""]))
    output = run_tool([tool("sta"), "-no_init", "-no_splash", "-exit", str(run)], folder / "sta.log", "OpenSTA",
                      STA_LIMIT_S, folder)
    if "usher-wave done" not in output:
        raise UsherError(f"OpenSTA stopped before the end of power.tcl ({folder / 'sta.log'})")
    return output


def section(output: str, start: str, end: str, log: Path) -> list[str]:
    lines = output.splitlines()
    try:
        first = lines.index(start) + 1
        last = next(k for k in range(first, len(lines)) if lines[k].startswith(end))
    except (ValueError, StopIteration):
        raise UsherError(f"{log}: no section from '{start}' to '{end}'") from None
    return lines[first:last]


def instance_powers(output: str, log: Path) -> dict:
    """report_power -instances, in W by instance."""
    found = {}
    for line in section(output, "usher-wave report_power -instances", "usher-wave dcalc", log):
        match = INSTANCE_ROW.match(line)
        if match:
            found[match.group(5)] = InstancePower(*(float(match.group(k)) for k in range(1, 5)))
        elif line.strip() and not re.match(r"^[\s\-]*$|^\s*(Internal|Power)\b", line):
            raise UsherError(f"{log}: unread line of report_power -instances: {line.strip()}")
    if not found:
        raise UsherError(f"{log}: report_power -instances lists no instance")
    return found


def dcalc_points(output: str, instance: str, log: Path) -> dict:
    """The input slew and the load that report_dcalc used for each output edge, in library units."""
    lines = output.splitlines()
    marker = next((k for k, line in enumerate(lines) if line.startswith(f"usher-wave dcalc {instance} ")), None)
    if marker is None:
        raise UsherError(f"{log}: no report_dcalc of {instance}")
    found, edge = {}, None
    for line in lines[marker + 1:]:
        if line.startswith("usher-wave "):
            break
        arc = ARC_LINE.match(line.strip())
        if arc:
            edge = "rise" if arc.group(4) == "^" else "fall"
            found[edge] = {}
            continue
        slew, load = SLEW_LINE.match(line.strip()), LOAD_LINE.match(line.strip())
        if edge and slew and "slew" not in found[edge]:
            found[edge]["slew"] = float(slew.group(1))
        if edge and load and "load" not in found[edge]:
            found[edge]["load"] = float(load.group(1))
    if set(found) != {"rise", "fall"} or any(set(point) != {"slew", "load"} for point in found.values()):
        raise UsherError(f"{log}: report_dcalc of {instance} does not give a slew and a load for both edges")
    return found


def hand_internal_w(library: Library, cell: str, related_pin: str, points: dict, time_unit_s: float,
                    toggles_per_s: float, swap: bool = False) -> float:
    """The internal power from the tables: each output edge's energy at the slew and load of that edge,
    once a cycle. swap gives each edge the other's slew and load, which the check must tell apart."""
    output_pin = library.cell(cell).output_pin
    found = read_power_tables(library.path, [cell]).cells.get(cell)
    group = found.arcs.get((related_pin, output_pin, ())) if found else None
    if group is None:
        raise UsherError(f"{library.path}: {cell} has no internal_power of {related_pin} to {output_pin} without a when")
    energy_fj = 0.0
    for edge, table in (("rise", group.rise), ("fall", group.fall)):
        point = points[{"rise": "fall", "fall": "rise"}[edge] if swap else edge]
        energy_fj += table.at(point["slew"] * time_unit_s / 1e-12, point["load"] * library.cap_unit_f / 1e-15)
    return energy_fj * 1e-15 * toggles_per_s / 2.0
