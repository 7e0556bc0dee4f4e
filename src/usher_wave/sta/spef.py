"""SPEF of a design's long nets: an LC net as its total capacitance T0/Z0, an RC net as its ladder."""
from __future__ import annotations

from importlib.metadata import version

from ..kit import UsherError
from .design import Design, LongNet
from .library import Library
from .netlist import MappedNetlist


def number(value: float) -> str:
    return f"{value:.6g}"


def node(instance: str, pin: str) -> str:
    return f"{instance}:{pin}"


def check_connections(net: LongNet, netlist: MappedNetlist, library: Library):
    """The driver and every receiver exist, are of the cells that the row and the library say, and sit on
    the net."""
    driver = netlist.instance(net.driver)
    if driver is None:
        raise UsherError(f"lines.csv: the driver {net.driver} of {net.net} is not in the mapped netlist "
                         f"{netlist.path}, although its cell {net.cell} is in the library")
    if driver.cell != net.cell:
        raise UsherError(f"lines.csv: {net.driver} is a {driver.cell} in the mapped netlist, not a {net.cell}")
    for instance, pin in ((net.driver, net.driver_pin), *net.receivers):
        found = netlist.instance(instance)
        if found is None:
            raise UsherError(f"lines.csv: the receiver {instance} of {net.net} is not in the mapped netlist")
        if found.pins.get(pin) != net.net:
            raise UsherError(f"lines.csv: {instance}/{pin} is on {found.pins.get(pin, 'no net')} in the mapped "
                             f"netlist, not on {net.net}")
    for instance, pin in net.receivers:
        library.pin_capacitance_f(netlist.instance(instance).cell, pin)


def receivers_f(net: LongNet, netlist: MappedNetlist, library: Library) -> float:
    return sum(library.pin_capacitance_f(netlist.instance(instance).cell, pin) for instance, pin in net.receivers)


def lumped_lines(net: LongNet, netlist: MappedNetlist, library: Library) -> tuple[float, list[str]]:
    """One node at the driver pin holding T0/Z0 and the receiver pins' capacitance. OpenSTA adds no pin
    capacitance of a receiver that no resistor reaches, so the receivers' are written here."""
    total_ff = net.wire_ff + receivers_f(net, netlist, library) * 1e15
    driver = node(net.driver, net.driver_pin)
    lines = [f"*D_NET {net.net} {number(total_ff)}", "*CONN", f"*I {driver} O"]
    lines += [f"*I {node(instance, pin)} I" for instance, pin in net.receivers]
    lines += ["*CAP", f"1 {driver} {number(total_ff)}", "*END"]
    return total_ff, lines


def ladder_lines(net: LongNet) -> tuple[float, list[str]]:
    """Equal sections from the driver pin to the receiver, half a section's capacitance at either end.
    OpenSTA adds the pins' own capacitance from the Liberty."""
    if len(net.receivers) != 1:
        raise UsherError(f"lines.csv: the rc net {net.net} has {len(net.receivers)} receivers; a ladder ends at one")
    sections = net.sections
    r_section = net.r_ohm_per_mm * net.length_mm / sections
    c_section_ff = net.c_ff_per_mm * net.length_mm / sections
    nodes = [node(net.driver, net.driver_pin)] + [f"{net.net}:{k}" for k in range(1, sections)] \
        + [node(*net.receivers[0])]
    caps = [c_section_ff / 2] + [c_section_ff] * (sections - 1) + [c_section_ff / 2]
    lines = [f"*D_NET {net.net} {number(net.wire_ff)}", "*CONN", f"*I {nodes[0]} O", f"*I {nodes[-1]} I", "*CAP"]
    lines += [f"{k + 1} {name} {number(cap)}" for k, (name, cap) in enumerate(zip(nodes, caps))]
    lines.append("*RES")
    lines += [f"{k} {nodes[k - 1]} {nodes[k]} {number(r_section)}" for k in range(1, sections + 1)]
    lines.append("*END")
    return net.wire_ff, lines


def spef_text(design: Design, nets: list[LongNet], netlist: MappedNetlist, library: Library) -> str:
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design.name}"', '*DATE ""', '*VENDOR "usher-wave"',
             '*PROGRAM "usher-wave sta"', f'*VERSION "{version("usher-wave")}"', '*DESIGN_FLOW "NAME_SCOPE LOCAL"',
             "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]
    for net in nets:
        check_connections(net, netlist, library)
        _, net_lines = lumped_lines(net, netlist, library) if net.kind in ("t", "ltra") else ladder_lines(net)
        lines += net_lines + [""]
    return "\n".join(lines)
