"""Cells whose characterisation is built, and their arcs."""
from __future__ import annotations

from dataclasses import dataclass
from itertools import product

from .kit import UsherError

TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    timing_sense: str
    side: tuple = ()
    timing_type: str = "combinational"

    @property
    def name(self) -> str:
        if self.timing_type == "combinational":
            return f"{self.related_pin}-{self.pin}"
        return f"{self.related_pin}-{self.pin}.{self.timing_type}"

    @property
    def side_levels(self) -> dict:
        return dict(self.side)

    def edges(self, first_input_edge: str = "rise") -> list[tuple[str, str]]:
        """(input edge, output edge) of the two halves of one input pulse."""
        other = {"rise": "fall", "fall": "rise"}
        second_input_edge = other[first_input_edge]
        if self.timing_sense == "positive_unate":
            return [(first_input_edge, first_input_edge), (second_input_edge, second_input_edge)]
        return [(first_input_edge, second_input_edge), (second_input_edge, first_input_edge)]


@dataclass(frozen=True)
class StillToggle:
    """An input toggle that leaves the output still, written as internal_power on the input pin."""
    pin: str
    side: tuple

    @property
    def side_levels(self) -> dict:
        return dict(self.side)


@dataclass(frozen=True)
class CellDef:
    template: str
    inputs: tuple
    output: str
    function: str
    arcs: tuple
    three_state: str = ""
    still_toggles: tuple = ()


def when_text(levels: dict) -> str:
    """A Liberty `when` of pin levels in the order given, as 'A&!B'."""
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def state_after(celldef: CellDef, arc: Arc, input_edge: str, output_edge: str) -> dict:
    """Input levels once an edge of the arc is over; an enable leaves the data pin at the output's level."""
    levels = {arc.related_pin: 1 if input_edge == "rise" else 0, **arc.side_levels}
    for pin in celldef.inputs:
        if pin not in levels and arc.timing_type != "combinational":
            levels[pin] = 1 if output_edge == "rise" else 0
    return {pin: levels[pin] for pin in celldef.inputs}


def input_states(celldef: CellDef) -> list[dict]:
    """Every state of the inputs, in the order of the cell's pins."""
    return [dict(zip(celldef.inputs, levels)) for levels in product((0, 1), repeat=len(celldef.inputs))]


def check_levels(cell: str, celldef: CellDef, what: str, switching: str, side: tuple):
    levels = dict(side)
    for pin, level in levels.items():
        if pin not in celldef.inputs or pin == switching:
            raise UsherError(f"{cell} {what}: side state {pin}={level} names no other input pin "
                             f"(inputs {', '.join(celldef.inputs)})")
        if level not in (0, 1):
            raise UsherError(f"{cell} {what}: side state {pin}={level!r} is not 0 or 1")
    return levels


def check_celldef(cell: str, celldef: CellDef):
    """Every arc and toggle holds each other input at 0 or 1; three-state arcs name the enable pin."""
    if celldef.three_state and celldef.three_state not in celldef.inputs:
        raise UsherError(f"{cell}: three_state pin {celldef.three_state} is not an input")
    for arc in celldef.arcs:
        what = f"arc {arc.name}"
        if arc.timing_type not in TIMING_TYPES:
            raise UsherError(f"{cell} {what}: unknown timing_type {arc.timing_type!r}")
        if arc.related_pin not in celldef.inputs or arc.pin != celldef.output:
            raise UsherError(f"{cell} {what}: pins are not an input and the output of the cell")
        levels = check_levels(cell, celldef, what, arc.related_pin, arc.side)
        if arc.timing_type == "combinational":
            held = set(celldef.inputs) - {arc.related_pin}
            if set(levels) != held:
                missing = ", ".join(sorted(held - set(levels)))
                raise UsherError(f"{cell} {what}: no side state for {missing}")
            if celldef.three_state and levels.get(celldef.three_state) != 0:
                raise UsherError(f"{cell} {what}: {celldef.three_state} must be held at 0, which enables "
                                 f"{celldef.output}, not at {levels.get(celldef.three_state)}")
        elif arc.related_pin != celldef.three_state:
            raise UsherError(f"{cell} {what}: a three-state arc must come from the three_state pin "
                             f"{celldef.three_state or '(none)'}")
    for toggle in celldef.still_toggles:
        levels = check_levels(cell, celldef, f"toggle of {toggle.pin}", toggle.pin, toggle.side)
        if set(levels) != set(celldef.inputs) - {toggle.pin}:
            raise UsherError(f"{cell} toggle of {toggle.pin}: every other input needs a side state")


CELL_DEFS = {
    "sky130_fd_sc_hd__inv_2": CellDef("cell_inputs.sp", ("A",), "Y", "(!A)",
                                      (Arc("A", "Y", "negative_unate"),)),
    "sky130_fd_sc_hd__buf_8": CellDef("cell_inputs.sp", ("A",), "X", "(A)",
                                      (Arc("A", "X", "positive_unate"),)),
    "sky130_fd_sc_hd__clkinv_8": CellDef("cell_inputs.sp", ("A",), "Y", "(!A)",
                                         (Arc("A", "Y", "negative_unate"),)),
    "sky130_fd_sc_hd__clkbuf_4": CellDef("cell_inputs.sp", ("A",), "X", "(A)",
                                         (Arc("A", "X", "positive_unate"),)),
    "sky130_fd_sc_hd__nand2_4": CellDef(
        "cell_inputs.sp", ("A", "B"), "Y", "(!(A&B))",
        (Arc("A", "Y", "negative_unate", (("B", 1),)), Arc("B", "Y", "negative_unate", (("A", 1),))),
        still_toggles=(StillToggle("A", (("B", 0),)), StillToggle("B", (("A", 0),)))),
    "sky130_fd_sc_hd__ebufn_2": CellDef(
        "cell_three_state.sp", ("A", "TE_B"), "Z", "(A)",
        (Arc("A", "Z", "positive_unate", (("TE_B", 0),)),
         Arc("TE_B", "Z", "negative_unate", (), "three_state_enable"),
         Arc("TE_B", "Z", "positive_unate", (), "three_state_disable")),
        three_state="TE_B", still_toggles=(StillToggle("A", (("TE_B", 1),)),)),
}

# cells that `report` covers, each with every input pin of a combinational arc
LINE_CELLS = tuple(CELL_DEFS)
