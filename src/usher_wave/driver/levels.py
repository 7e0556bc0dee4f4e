"""Logic levels of every net of a cell with one input switching and the others at their arc's side levels."""
from __future__ import annotations

from dataclasses import dataclass

from ..cells import CELL_DEFS, CellDef
from ..kit import UsherError
from . import stages as _stages

RAIL_LEVELS = {"VPWR": 1, "VGND": 0}


@dataclass(frozen=True)
class StageHold:
    """How one stage is swept for one switching pin: its swept gate, and each other gate at its level."""

    index: int
    gate_net: str
    held: tuple = ()  # (net, level 0 or 1)

    @property
    def held_levels(self) -> dict:
        return dict(self.held)


@dataclass(frozen=True)
class PinLevels:
    cell: str
    pin: str
    side: tuple  # (input pin, level) from the arc in cells.py
    stages: tuple  # StageHold, in stage order
    output_low_input: int  # the output's level with the pin at 0

    @property
    def side_levels(self) -> dict:
        return dict(self.side)

    def stage(self, index: int) -> StageHold:
        return next(hold for hold in self.stages if hold.index == index)


def conducts(stage: _stages.Stage, kind: str, levels: dict) -> bool:
    """Whether the pull-up (p) or pull-down (n) of the stage joins its output to its rail, each device on
    when its gate is at the level that turns it on."""
    rail = "VPWR" if kind == "p" else "VGND"
    on_level = 0 if kind == "p" else 1
    edges = []
    for device in stage.devices:
        if device.kind != kind:
            continue
        if device.gate not in levels:
            raise UsherError(f"{stage.cell} stage {stage.index}: the level of gate net {device.gate} of "
                             f"{device.name} is not known")
        if levels[device.gate] == on_level:
            edges.append(device.channel_nets)
    reached = {stage.output_net}
    grown = True
    while grown:
        grown = False
        for a, b in edges:
            if (a in reached) != (b in reached):
                reached |= {a, b}
                grown = True
    return rail in reached


def stage_level(stage: _stages.Stage, levels: dict, what: str) -> int:
    up, down = conducts(stage, "p", levels), conducts(stage, "n", levels)
    if up and down:
        raise UsherError(f"{stage.cell} {what}: stage {stage.index} pulls {stage.output_net} up and down at once")
    if not up and not down:
        raise UsherError(f"{stage.cell} {what}: stage {stage.index} neither pulls {stage.output_net} up nor down "
                         "(its driver is off)")
    return 1 if up else 0


def net_levels(all_stages: list, inputs: dict, what: str) -> dict:
    """The level of every stage's output, stage by stage from the inputs."""
    levels = {**RAIL_LEVELS, **inputs}
    for stage in all_stages:
        missing = [net for net in stage.gate_nets if net not in levels]
        if missing:
            raise UsherError(f"{stage.cell} {what}: cells.py gives no level for {', '.join(missing)}, a gate of "
                             f"stage {stage.index}")
        levels[stage.output_net] = stage_level(stage, levels, what)
    return levels


def combinational_arc(celldef: CellDef, cell: str, pin: str):
    """The arc of cells.py from pin to the output."""
    for arc in celldef.arcs:
        if arc.timing_type == "combinational" and arc.related_pin == pin:
            return arc
    pins = sorted({arc.related_pin for arc in celldef.arcs if arc.timing_type == "combinational"})
    raise UsherError(f"{cell} has no combinational arc from {pin!r} in cells.py (its input pins: {', '.join(pins)})")


def pin_arc(cell: str, pin: str):
    return combinational_arc(cell_def(cell), cell, pin)


def line_pins(cell: str) -> tuple:
    """The inputs that drive the output through a combinational arc, the first arc's pin first."""
    celldef = cell_def(cell)
    return tuple(dict.fromkeys(arc.related_pin for arc in celldef.arcs if arc.timing_type == "combinational"))


def default_pin(cell: str) -> str:
    return line_pins(cell)[0]


def cell_def(cell: str) -> CellDef:
    if cell not in CELL_DEFS:
        raise UsherError(f"{cell} has no arc in cells.py; built: {', '.join(sorted(CELL_DEFS))}")
    return CELL_DEFS[cell]


def free_inputs(all_stages: list) -> tuple:
    """The gate nets that no stage drives: the cell's inputs, in the order the stages name them."""
    driven = {stage.output_net for stage in all_stages}
    return tuple(dict.fromkeys(net for stage in all_stages for net in stage.gate_nets if net not in driven))


def cell_pins(all_stages: list, cell: str) -> tuple:
    """The pins that fit-driver sweeps: the combinational arcs' pins of a cell in cells.py, or the one input
    of a kit cell outside it, whose other gates then need no level."""
    if cell in CELL_DEFS:
        return line_pins(cell)
    inputs = free_inputs(all_stages)
    if len(inputs) != 1:
        stage = next((s for s in all_stages if len(s.gate_nets) > 1), all_stages[0])
        raise UsherError(f"{cell} has no arc in cells.py and inputs {', '.join(inputs)} (stage {stage.index} has "
                         f"gate nets {', '.join(stage.gate_nets)}); holding all inputs but one needs the side "
                         "levels of an arc in cells.py")
    return inputs


def pin_levels(all_stages: list, cell: str, pin: str, side: tuple | None = None,
               celldef: CellDef | None = None) -> PinLevels:
    """Each stage's swept gate and held gates with pin switching and the other inputs at the arc's side
    levels (or at side where it is given). Exactly one gate of a stage may follow the pin. A kit cell
    outside cells.py with one input is taken with no side level."""
    if celldef is None and cell not in CELL_DEFS:
        inputs = cell_pins(all_stages, cell)
        if pin not in inputs:
            raise UsherError(f"{cell} has no input pin {pin!r} (inputs {', '.join(inputs)})")
        side, held_inputs, missing = (), {}, []
    else:
        celldef = celldef or cell_def(cell)
        if pin not in celldef.inputs:
            raise UsherError(f"{cell} has no input pin {pin!r} (inputs {', '.join(celldef.inputs)})")
        side = combinational_arc(celldef, cell, pin).side if side is None else tuple(side)
        held_inputs = dict(side)
        missing = [other for other in celldef.inputs if other != pin and other not in held_inputs]
    if missing:
        raise UsherError(f"{cell} pin {pin}: cells.py gives no side level for {', '.join(missing)}")
    what = f"pin {pin} with " + (", ".join(f"{name}={level}" for name, level in side) or "no other input")
    low = net_levels(all_stages, {**held_inputs, pin: 0}, what)
    high = net_levels(all_stages, {**held_inputs, pin: 1}, what)
    output = _stages.output_stage(all_stages)
    if low[output.output_net] == high[output.output_net]:
        raise UsherError(f"{cell} {what}: the output {output.output_net} stays at {low[output.output_net]}")
    holds = []
    for stage in all_stages:
        moving = [net for net in stage.gate_nets if low[net] != high[net]]
        if len(moving) > 1:
            raise UsherError(f"{cell} {what}: gates {', '.join(moving)} of stage {stage.index} all switch; a "
                             "stage is swept through one gate")
        gate = moving[0] if moving else stage.gate_nets[0]
        holds.append(StageHold(stage.index, gate, tuple((net, low[net]) for net in stage.gate_nets if net != gate)))
    return PinLevels(cell, pin, tuple(side), tuple(holds), low[output.output_net])
