"""Line deck templates rendered for one cell, and the netlist copy that measures the output stage's currents."""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from pathlib import Path

from ..cells import CELL_DEFS
from ..driver import stages as _stages
from ..driver.levels import default_pin, pin_levels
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
    # every other input at its arc's side level, as (pin, level)
    held: tuple = ()
    # a stacked pull-up or pull-down: the fingers that the swept gate switches, whether they sit on the rail,
    # and the stack node
    pull_up_switched: tuple = ()
    pull_down_switched: tuple = ()
    switched_on_rail: tuple = (False, False)
    stack_up: str = ""
    stack_down: str = ""

    @property
    def held_title(self) -> str:
        return "".join(f", {pin} held at {'VDD' if level else '0 V'}" for pin, level in self.held)

    def held_inputs(self) -> str:
        return "\n".join(f"VH{pin} {pin} 0 {'{vdd}' if level else 0}" for pin, level in self.held)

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

    def channel_vectors(self, side: str, switched: bool = False) -> list[str]:
        """The channel current of each finger of the pull-up or pull-down on the rail (or, switched, the
        fingers of a stacked one that the swept gate switches), which the model reports as a magnitude
        whichever way it flows; the playback's one channel source, which carries its sign."""
        if self.playback:
            if switched:
                return []
            source = PULL_UP_CHANNEL_SOURCE if side == "pull_up" else PULL_DOWN_CHANNEL_SOURCE
            return [f"i(v.{INSTANCE}.{source.lower()})"]
        if switched:
            fingers = self.pull_up_switched if side == "pull_up" else self.pull_down_switched
        else:
            fingers = self.pull_up if side == "pull_up" else self.pull_down
        return [f"@m.{INSTANCE}.{name.lower()}.m{model.lower()}[id]" for name, model in fingers]

    def switched_sits_on_rail(self, side: str) -> bool:
        return self.switched_on_rail[0 if side == "pull_up" else 1]

    def stack_vector(self, side: str) -> str:
        """The stack node of a stacked pull-up or pull-down in the transistor deck, or ''."""
        net = self.stack_up if side == "pull_up" else self.stack_down
        return f"v({INSTANCE}.{net.lower()})" if net and not self.playback else ""

    def saved(self, topology: str) -> list[str]:
        names = list(self.vectors(topology).values())
        names += [name for side in ("pull_up", "pull_down") for switched in (False, True)
                  for name in self.channel_vectors(side, switched)]
        names += [self.stack_vector(side) for side in ("pull_up", "pull_down") if self.stack_vector(side)]
        return list(dict.fromkeys(names))


def line_cell(cell: str, netlist: _stages.Netlist, pin: str | None = None) -> LineCell:
    """The cell with pin switching (by default its first arc's) and every other input at its side level."""
    if cell not in CELL_DEFS:
        raise UsherError(f"{cell} has no arc defined, so `line` cannot drive it; known: {', '.join(sorted(CELL_DEFS))}")
    celldef = CELL_DEFS[cell]
    all_stages = _stages.find_stages(netlist)
    levels = pin_levels(all_stages, cell, default_pin(cell) if pin is None else pin)
    stage = _stages.output_stage(all_stages)
    gate = levels.stage(stage.index).gate_net
    if stage.output_net != celldef.output:
        raise UsherError(f"{cell}'s output stage drives {stage.output_net}, not the pin {celldef.output}")
    up, up_switched, up_on_rail, stack_up = fingers(stage.pull_up, "VPWR", stage.output_net, gate)
    down, down_switched, down_on_rail, stack_down = fingers(stage.pull_down, "VGND", stage.output_net, gate)
    return LineCell(cell, levels.pin, celldef.output, gate, gate in netlist.ports, len(all_stages),
                    stage.width_um("p", gate), stage.width_um("n", gate), up, down,
                    held=levels.side, pull_up_switched=up_switched, pull_down_switched=down_switched,
                    switched_on_rail=(up_on_rail, down_on_rail), stack_up=stack_up, stack_down=stack_down)


def fingers(devices, rail: str, output: str, gate: str) -> tuple:
    """The fingers on the rail and, where the network is a stack of two, the fingers that the swept gate
    switches, whether those sit on the rail, and the stack node, as (rail fingers, switched fingers, on rail,
    stack node)."""
    def named(group):
        return tuple((device.name, device.model) for device in group)

    on_rail = [d for d in devices if rail in (d.source, d.drain)]
    on_output = [d for d in devices if output in (d.source, d.drain)]
    if not on_rail or not on_output:
        raise UsherError(f"no device of the output stage reaches {rail if not on_rail else output}")
    if all(d in on_output for d in on_rail) and all(d in on_rail for d in on_output) and len(on_rail) == len(devices):
        return named(on_rail), (), False, ""
    inner = {net for d in devices for net in (d.source, d.drain)} - {rail, output}
    if len(inner) != 1 or len(on_rail) + len(on_output) != len(devices) or set(on_rail) & set(on_output):
        raise UsherError(f"the output stage's devices on {rail} form neither one level nor a stack of two")
    switched = [d for d in devices if d.gate == gate]
    if not switched or not (set(switched) <= set(on_rail) or set(switched) <= set(on_output)):
        raise UsherError(f"the swept gate {gate} switches no single level of the stack on {rail}")
    return named(on_rail), named(switched), set(switched) <= set(on_rail), inner.pop()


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
        cell=line.cell, corner=corner.name, in_pin=line.in_pin, out_pin=line.out_pin, held_title=line.held_title,
        held_inputs=line.held_inputs(),
        models=kit.models, section=corner.model_section, options=_session.OPTIONS_FILE,
        netlist=Path(netlist).resolve(), temp_c=f"{header.temp_c:g}", vdd_v=f"{header.vdd_v:g}",
        ramp_over_slew=repr(header.ramp_s(1.0)), ports=" ".join(kit_ports(kit, line.cell)),
        vectors=" ".join(vectors),
    )
