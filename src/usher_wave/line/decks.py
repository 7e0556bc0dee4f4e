"""Line deck templates rendered for one cell, and the netlist copy that measures the output stage's currents."""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from pathlib import Path

from ..cells import CELL_DEFS
from ..driver import stages as _stages
from ..driver.playback import PULL_DOWN_CHANNEL_SOURCE, PULL_UP_CHANNEL_SOURCE
from ..files import write_atomic
from ..header import Header
from ..kit import Corner, Kit, UsherError, kit_ports
from ..spice import session as _session

TOPOLOGIES = {"t": "line_t.sp", "ltra": "line_ltra.sp", "lumped": "line_lumped.sp", "rc": "line_rc.sp",
              "rlc": "line_rlc.sp"}
LADDERS = ("rc", "rlc")
# a ladder's sections are written into its deck, so a session holds one count
MAX_SECTIONS = 200
FAR_NODE = "FAR"
# the first input edge; the second follows one ramp and one hold later, and the run stops as long after it
FIRST_EDGE_PS = 20.0

# 0 V sources inside the cell: VPU carries the output stage's pull-up current from VPWR, VPD its
# pull-down current into VGND
PULL_UP_SOURCE = "VPU"
PULL_DOWN_SOURCE = "VPD"
PULL_UP_NET = "PU_SOURCE"
PULL_DOWN_NET = "PD_SOURCE"
INSTANCE = "x1"


@dataclass(frozen=True)
class LineCell:
    """What a line deck needs of a cell: its pins and the net at the output stage's gate."""

    cell: str
    in_pin: str
    out_pin: str
    gate_net: str
    gate_is_pin: bool
    stage_count: int
    w_p_um: float
    w_n_um: float
    # the output stage's fingers as (name, model)
    pull_up: tuple = ()
    pull_down: tuple = ()
    # the fitted driver played back by ngspice in place of the transistors (driver/playback.py)
    playback: bool = False

    @property
    def gate_vector(self) -> str:
        net = self.gate_net if self.gate_is_pin else f"{INSTANCE}.{self.gate_net}"
        return f"v({net.lower()})"

    def vectors(self, topology: str) -> dict:
        """Names in the deck, by role."""
        return {"in": f"v({self.in_pin.lower()})", "gate": self.gate_vector, "near": f"v({self.out_pin.lower()})",
                "far": "v(far)" if topology != "lumped" else f"v({self.out_pin.lower()})",
                "pull_up_terminal": f"i(v.{INSTANCE}.{PULL_UP_SOURCE.lower()})",
                "pull_down_terminal": f"i(v.{INSTANCE}.{PULL_DOWN_SOURCE.lower()})"}

    def channel_vectors(self, side: str) -> list[str]:
        """The channel current of each finger of the pull-up or pull-down, which the model reports as a
        magnitude whichever way it flows; the playback's one channel source, which carries its sign."""
        if self.playback:
            source = PULL_UP_CHANNEL_SOURCE if side == "pull_up" else PULL_DOWN_CHANNEL_SOURCE
            return [f"i(v.{INSTANCE}.{source.lower()})"]
        fingers = self.pull_up if side == "pull_up" else self.pull_down
        return [f"@m.{INSTANCE}.{name.lower()}.m{model.lower()}[id]" for name, model in fingers]

    def saved(self, topology: str) -> list[str]:
        names = list(self.vectors(topology).values())
        names += [name for side in ("pull_up", "pull_down") for name in self.channel_vectors(side)]
        return list(dict.fromkeys(names))


def line_cell(cell: str, netlist: _stages.Netlist) -> LineCell:
    if cell not in CELL_DEFS:
        raise UsherError(f"{cell} has no arc defined, so `line` cannot drive it; known: {', '.join(sorted(CELL_DEFS))}")
    celldef = CELL_DEFS[cell]
    stage = _stages.output_stage(_stages.find_stages(netlist))
    if not _stages.drives_one_gate(stage):
        raise UsherError(f"{cell}'s output stage has gate nets {', '.join(stage.gate_nets)}; the paper's closed "
                         "forms need one switching gate")
    gate = stage.gate_nets[0]
    if stage.output_net != celldef.output:
        raise UsherError(f"{cell}'s output stage drives {stage.output_net}, not the pin {celldef.output}")
    return LineCell(cell, celldef.inputs[0], celldef.output, gate, gate in netlist.ports,
                    len(_stages.find_stages(netlist)), stage.width_um("p"), stage.width_um("n"),
                    fingers(stage.pull_up, "VPWR"), fingers(stage.pull_down, "VGND"))


def fingers(devices, rail: str) -> tuple:
    found = []
    for device in devices:
        if rail not in (device.source, device.drain):
            raise UsherError(f"{device.name} of the output stage does not reach {rail}; a stacked output stage "
                             "has no single short-circuit path")
        found.append((device.name, device.model))
    return tuple(found)


def split_supply_netlist(netlist: _stages.Netlist) -> str:
    """The extracted netlist again, with 0 V sources between the rails and the output stage's pull-up and
    pull-down."""
    stage = _stages.output_stage(_stages.find_stages(netlist))
    names = {device.name for device in stage.devices}
    rename = {"p": ("VPWR", PULL_UP_NET), "n": ("VGND", PULL_DOWN_NET)}
    lines = [f"* {netlist.cell}: extracted netlist with {PULL_UP_SOURCE} and {PULL_DOWN_SOURCE} (0 V) in the "
             f"output stage's pull-up and pull-down, written by usher-wave line",
             f".subckt {netlist.cell} {' '.join(netlist.ports)}"]
    moved = {"p": 0, "n": 0}
    for device in netlist.devices:
        if device.name in names:
            rail, net = rename[device.kind]
            changes = {end: net for end in ("drain", "source") if getattr(device, end) == rail}
            moved[device.kind] += len(changes)
            device = dataclasses.replace(device, **changes)
        lines.append(device.line())
    if not moved["p"] or not moved["n"]:
        raise UsherError(f"{netlist.cell}: the output stage has no {'pull-up' if not moved['p'] else 'pull-down'} "
                         "device on its rail")
    lines += [capacitor.line() for capacitor in netlist.capacitors]
    lines += [f"{PULL_UP_SOURCE} VPWR {PULL_UP_NET} 0", f"{PULL_DOWN_SOURCE} {PULL_DOWN_NET} VGND 0",
              f".ends {netlist.cell}"]
    return "\n".join(lines) + "\n"


def write_split_netlist(netlist: _stages.Netlist, folder: Path) -> Path:
    return write_atomic(Path(folder) / f"{netlist.cell}.spice", split_supply_netlist(netlist))


def edge_times(ramp_s: float, hold_s: float) -> tuple[float, float, float]:
    """The start of each input edge and the stop of the run."""
    first_s = FIRST_EDGE_PS * 1e-12
    second_s = first_s + ramp_s + hold_s
    return first_s, second_s, second_s + ramp_s + hold_s


TOPOLOGY_NAMES = {"t": "T line", "lumped": "lumped T0/Z0", "ltra": "LTRA line", "rc": "RC ladder",
                  "rlc": "RLC ladder"}


def point_text(cell: str, topology: str, point: dict) -> str:
    """A point in words: the cell, its line, the input slew and the receiver."""
    if topology in ("t", "lumped"):
        line = f"Z0 {point['z0_ohm']:g} ohm, TD {point['td_ps']:g} ps"
    else:
        per_mm = [f"{point[name]:g} {unit}" for name, unit in
                  (("r_ohm_per_mm", "ohm"), ("l_nh_per_mm", "nH"), ("c_ff_per_mm", "fF")) if point.get(name) is not None]
        line = f"{point['length_mm']:g} mm of {', '.join(per_mm)} a mm"
    return (f"{cell} on the {TOPOLOGY_NAMES.get(topology, topology)} at {line}, slew {point['slew_ps']:g} ps, "
            f"receiver {point['c_rx_ff']:g} fF")


def ladder_sections(topology: str, sections) -> int:
    """A ladder's section count, a whole number from 1 to MAX_SECTIONS."""
    if topology not in LADDERS:
        raise UsherError(f"only the ladders ({', '.join(LADDERS)}) have sections, not the {topology} line")
    if isinstance(sections, bool) or not isinstance(sections, (int, float)) or sections != int(sections) \
            or not 1 <= sections <= MAX_SECTIONS:
        raise UsherError(f"a {topology} ladder's sections must be a whole number from 1 to {MAX_SECTIONS}, "
                         f"not {sections!r}")
    return int(sections)


def ladder_lines(topology: str, near: str, sections: int) -> str:
    """The ladder's elements from the near end to FAR: each section a series R (and L) with half its
    capacitance at either end, so that neighbours' halves add up."""
    sections = ladder_sections(topology, sections)
    nodes = [near] + [f"W{k}" for k in range(1, sections)] + [FAR_NODE]
    lines = [f"CW0 {near} 0 {{c_section/2}}"]
    for k in range(1, sections + 1):
        if topology == "rlc":
            lines += [f"RW{k} {nodes[k - 1]} M{k} {{r_section}}", f"LW{k} M{k} {nodes[k]} {{l_section}}"]
        else:
            lines.append(f"RW{k} {nodes[k - 1]} {nodes[k]} {{r_section}}")
        lines.append(f"CW{k} {nodes[k]} 0 {{c_section{'/2' if k == sections else ''}}}")
    return "\n".join(lines)


def line_deck(topology: str, kit: Kit, corner: Corner, header: Header, line: LineCell, netlist: Path,
              sections: int | None = None) -> str:
    if topology not in TOPOLOGIES:
        raise UsherError(f"line topology must be one of {', '.join(TOPOLOGIES)}, not {topology!r}")
    vectors = line.saved(topology)
    ladder = {}
    if topology in LADDERS:
        ladder = {"sections": ladder_sections(topology, sections),
                  "ladder": ladder_lines(topology, line.out_pin, sections)}
    elif sections is not None:
        raise UsherError(f"the {topology} line has no sections")
    return _session.render(
        TOPOLOGIES[topology], **ladder,
        cell=line.cell, corner=corner.name, in_pin=line.in_pin, out_pin=line.out_pin,
        models=kit.models, section=corner.model_section, options=_session.OPTIONS_FILE,
        netlist=Path(netlist).resolve(), temp_c=f"{header.temp_c:g}", vdd_v=f"{header.vdd_v:g}",
        ramp_over_slew=repr(header.ramp_s(1.0)), ports=" ".join(kit_ports(kit, line.cell)),
        vectors=" ".join(vectors),
    )
