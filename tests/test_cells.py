"""The checks of the cell definitions, the input states that an edge leaves and the `when` of a state."""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import pytest

from conftest import EBUFN2, NAND2
from usher_wave import characterize, kit
from usher_wave.cells import (CELL_DEFS, LINE_CELLS, Arc, StillToggle, check_celldef, input_states, state_after,
                              when_text)
from usher_wave.kit import UsherError, read_cells_file

def with_arcs(cell: str, *arcs: Arc):
    return replace(CELL_DEFS[cell], arcs=arcs)


def fails_with_one_line(cell: str, celldef, match: str):
    with pytest.raises(UsherError, match=match) as raised:
        check_celldef(cell, celldef)
    assert "\n" not in str(raised.value)


def test_every_cell_of_the_list_has_a_definition_that_passes():
    cells = read_cells_file(Path(__file__).parents[1] / "cells.txt")
    assert sorted(cells) == sorted(CELL_DEFS)
    for cell in cells:
        check_celldef(cell, CELL_DEFS[cell])
    # `report` covers every cell of the list now, each with every input pin of a combinational arc
    assert set(LINE_CELLS) == set(CELL_DEFS)


@pytest.mark.parametrize("side, match", [
    ((("C", 1),), r"^sky130_fd_sc_hd__nand2_4 arc A-Y: side state C=1 names no other input pin \(inputs A, B\)$"),
    ((("A", 1),), r"arc A-Y: side state A=1 names no other input pin"),
    ((("B", 2),), r"^sky130_fd_sc_hd__nand2_4 arc A-Y: side state B=2 is not 0 or 1$"),
    ((("B", -1),), r"side state B=-1 is not 0 or 1"),
    ((), r"^sky130_fd_sc_hd__nand2_4 arc A-Y: no side state for B$"),
])
def test_nand2_arc_with_a_side_state_that_is_wrong_or_missing(side, match):
    celldef = with_arcs(NAND2, Arc("A", "Y", "negative_unate", side), CELL_DEFS[NAND2].arcs[1])
    fails_with_one_line(NAND2, celldef, match)


def test_nand2_toggle_with_a_wrong_or_missing_side_state():
    good = CELL_DEFS[NAND2]
    fails_with_one_line(NAND2, replace(good, still_toggles=(StillToggle("A", ()),)),
                        r"^sky130_fd_sc_hd__nand2_4 toggle of A: every other input needs a side state$")
    fails_with_one_line(NAND2, replace(good, still_toggles=(StillToggle("B", (("A", 2),)),)),
                        r"toggle of B: side state A=2 is not 0 or 1")


def test_ebufn2_data_arc_needs_te_b_low():
    enable, disable = CELL_DEFS[EBUFN2].arcs[1:]
    fails_with_one_line(EBUFN2, with_arcs(EBUFN2, Arc("A", "Z", "positive_unate"), enable, disable),
                        r"^sky130_fd_sc_hd__ebufn_2 arc A-Z: no side state for TE_B$")
    fails_with_one_line(EBUFN2, with_arcs(EBUFN2, Arc("A", "Z", "positive_unate", (("TE_B", 1),)), enable, disable),
                        r"^sky130_fd_sc_hd__ebufn_2 arc A-Z: TE_B must be held at 0, which enables Z, not at ")


@pytest.mark.parametrize("timing_type", ["three_state_enable", "three_state_disable"])
def test_three_state_arc_from_the_data_pin(timing_type):
    data = CELL_DEFS[EBUFN2].arcs[0]
    arc = Arc("A", "Z", "positive_unate", (("TE_B", 0),), timing_type)
    fails_with_one_line(EBUFN2, with_arcs(EBUFN2, data, arc),
                        rf"^sky130_fd_sc_hd__ebufn_2 arc A-Z\.{timing_type}: a three-state arc must come from the "
                        r"three_state pin TE_B$")
    # on a cell with no three_state pin
    fails_with_one_line(NAND2, with_arcs(NAND2, Arc("B", "Y", "negative_unate", (("A", 1),), timing_type)),
                        r"three_state pin \(none\)$")


@pytest.mark.parametrize("cell, celldef, match", [
    (NAND2, with_arcs(NAND2, Arc("A", "Y", "negative_unate", (("B", 1),), "setup_rising")),
     r"arc A-Y\.setup_rising: unknown timing_type 'setup_rising'"),
    (NAND2, with_arcs(NAND2, Arc("A", "X", "negative_unate", (("B", 1),))),
     r"arc A-X: pins are not an input and the output of the cell"),
    (NAND2, with_arcs(NAND2, Arc("Y", "Y", "negative_unate", (("A", 1),))),
     r"arc Y-Y: pins are not an input and the output of the cell"),
    (EBUFN2, replace(CELL_DEFS[EBUFN2], three_state="OE"),
     r"^sky130_fd_sc_hd__ebufn_2: three_state pin OE is not an input$"),
])
def test_garbled_definition(cell, celldef, match):
    fails_with_one_line(cell, celldef, match)


def test_when_text_keeps_the_order_given():
    assert when_text({"A": 1, "B": 0}) == "A&!B"
    assert when_text({"B": 0, "A": 1}) == "!B&A"
    assert when_text({"A": 0}) == "!A"


def test_input_states_of_two_inputs():
    assert [when_text(state) for state in input_states(CELL_DEFS[NAND2])] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert [when_text(state) for state in input_states(CELL_DEFS["sky130_fd_sc_hd__inv_2"])] == ["!A", "A"]


def test_state_after_each_edge():
    nand2 = CELL_DEFS[NAND2]
    a_arc, b_arc = nand2.arcs
    assert when_text(state_after(nand2, a_arc, "rise", "fall")) == "A&B"
    assert when_text(state_after(nand2, a_arc, "fall", "rise")) == "!A&B"
    assert when_text(state_after(nand2, b_arc, "fall", "rise")) == "A&!B"

    ebufn2 = CELL_DEFS[EBUFN2]
    data, enable, disable = ebufn2.arcs
    assert when_text(state_after(ebufn2, data, "rise", "rise")) == "A&!TE_B"
    # an enable leaves A at the level that Z was driven to, and the disable after it keeps A there
    assert when_text(state_after(ebufn2, enable, "fall", "rise")) == "A&!TE_B"
    assert when_text(state_after(ebufn2, enable, "fall", "fall")) == "!A&!TE_B"
    assert when_text(state_after(ebufn2, disable, "rise", "rise")) == "A&TE_B"
    assert when_text(state_after(ebufn2, disable, "rise", "fall")) == "!A&TE_B"


def test_arc_names_carry_the_timing_type():
    assert [arc.name for arc in CELL_DEFS[EBUFN2].arcs] == [
        "A-Z", "TE_B-Z.three_state_enable", "TE_B-Z.three_state_disable"]


def test_characterize_checks_every_definition_before_it_starts(monkeypatch, tmp_path):
    bad = with_arcs(NAND2, Arc("A", "Y", "negative_unate", (("B", 1),)), Arc("B", "Y", "negative_unate"))
    monkeypatch.setitem(CELL_DEFS, NAND2, bad)
    with pytest.raises(UsherError, match=r"^sky130_fd_sc_hd__nand2_4 arc B-Y: no side state for A$"):
        characterize.characterize(kit.get_kit(kit.DEFAULT_KIT), kit.get_corner("tt"),
                                  ["sky130_fd_sc_hd__inv_2", NAND2], {}, tmp_path, 1)
    assert list(tmp_path.iterdir()) == []
