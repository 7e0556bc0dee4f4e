"""Cells whose characterisation is built, and their arcs."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    timing_sense: str
    side: tuple = ()

    @property
    def name(self) -> str:
        return f"{self.related_pin}-{self.pin}"

    def edges(self, first_input_edge: str = "rise") -> list[tuple[str, str]]:
        """(input edge, output edge) of the two halves of one input pulse."""
        other = {"rise": "fall", "fall": "rise"}
        second_input_edge = other[first_input_edge]
        if self.timing_sense == "positive_unate":
            return [(first_input_edge, first_input_edge), (second_input_edge, second_input_edge)]
        return [(first_input_edge, second_input_edge), (second_input_edge, first_input_edge)]


@dataclass(frozen=True)
class CellDef:
    template: str
    inputs: tuple
    output: str
    function: str
    arcs: tuple


CELL_DEFS = {
    "sky130_fd_sc_hd__inv_2": CellDef("cell_1in.sp", ("A",), "Y", "(!A)",
                                      (Arc("A", "Y", "negative_unate"),)),
    "sky130_fd_sc_hd__buf_8": CellDef("cell_1in.sp", ("A",), "X", "(A)",
                                      (Arc("A", "X", "positive_unate"),)),
}

NOT_BUILT = {
    "sky130_fd_sc_hd__clkinv_8": "not characterised yet: its arc and runs are not built (signoff/pending)",
    "sky130_fd_sc_hd__clkbuf_4": "not characterised yet: its arc and runs are not built (signoff/pending)",
    "sky130_fd_sc_hd__nand2_4": "not characterised yet: two-input arcs with side states are not built "
                                "(signoff/pending)",
    "sky130_fd_sc_hd__ebufn_2": "not characterised yet: three-state arcs and their deck templates are not "
                                "built (signoff/pending)",
}
