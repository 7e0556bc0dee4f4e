"""Multi-input output stages with the other inputs held: fingers, channel currents, tables, solver and playback."""
from __future__ import annotations

import dataclasses
from functools import partial
from pathlib import Path

import numpy as np
import pytest

from conftest import DRIVER_CASES, EBUFN2, NAND2
from usher_wave import cells
from usher_wave.driver import playback, stages, tables
from usher_wave.driver.levels import StageHold, pin_levels
from usher_wave.kit import UsherError
from usher_wave.line import bounds, checks, decks, runs
from usher_wave.solver.drivers import HELD_SHARE_OF_VDD, CellDriver
from usher_wave.solver.elements import GROUND, Instance, SolverError

# pytest.approx also allows 1e-12 absolute, more than a femtofarad or femtocoulomb figure can spare
approx = partial(pytest.approx, rel=1e-9, abs=0.0)

LINE_CASES = Path(__file__).parent / "cases" / "line"
WIDTHS = "nand2_widths"
NAND3 = "nand3_stack"
COUPLED = "stack_coupled"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"
VDD = 1.8
# own capacitance of the held gates h1 and h2 in the hand-made tables
SELF_C = (0.3e-15, 0.4e-15)
NAND3_DEF = cells.CellDef("cell_inputs.sp", ("A", "B", "C"), "Y", "(!(A&B&C))", (
    cells.Arc("A", "Y", "negative_unate", (("B", 1), ("C", 1))),
    cells.Arc("B", "Y", "negative_unate", (("A", 1), ("C", 1))),
    cells.Arc("C", "Y", "negative_unate", (("A", 1), ("B", 1)))))


@pytest.fixture
def hand_cells(monkeypatch):
    """nand2_widths as nand2_4 and nand3_stack as a three-input NAND in cells.py, so that their levels are known."""
    monkeypatch.setitem(cells.CELL_DEFS, WIDTHS, cells.CELL_DEFS[NAND2])
    monkeypatch.setitem(cells.CELL_DEFS, NAND3, NAND3_DEF)


def netlist_of(cell: str) -> stages.Netlist:
    return stages.read_netlist(DRIVER_CASES / f"{cell}.spice", cell)


def only_stage(cell: str) -> stages.Stage:
    return stages.output_stage(stages.find_stages(netlist_of(cell)))


def one_line_error(call, *args, **kwargs) -> str:
    with pytest.raises(UsherError) as caught:
        call(*args, **kwargs)
    message = str(caught.value)
    assert "\n" not in message
    return message


# fingers of one network

def finger(name: str, drain: str, gate: str, source: str) -> stages.Device:
    return stages.Device(name, "n", drain, gate, source, "VNB", NFET, 0.5, 0.15, "w=0.5 l=0.15")


def names(*fingers) -> tuple:
    return tuple((device.name, NFET) for device in fingers)


def test_a_network_of_one_level_has_no_switched_fingers_or_stack_node():
    first = finger("X0", "Y", "A", "VGND")
    second = finger("X1", "VGND", "B", "Y")
    assert decks.fingers((first, second), "VGND", "Y", "A") == (names(first, second), (), False, "")


@pytest.mark.parametrize("swept, on_rail", [("A", False), ("B", True)])
def test_a_stack_of_two_gives_the_fingers_of_the_swept_gate_and_where_they_sit(swept, on_rail):
    at_output = (finger("X0", "Y", "A", "n1"), finger("X1", "n1", "A", "Y"))
    at_rail = (finger("X2", "n1", "B", "VGND"),)
    switched = at_rail if on_rail else at_output
    assert decks.fingers(at_output + at_rail, "VGND", "Y", swept) == (names(*at_rail), names(*switched), on_rail,
                                                                       "n1")


@pytest.mark.parametrize("devices, gate, why", [
    ((finger("X0", "Y", "A", "n1"), finger("X1", "n1", "B", "n2"), finger("X2", "n2", "C", "VGND")), "A",
     "the output stage's devices on VGND form neither one level nor a stack of two"),
    ((finger("X0", "Y", "A", "VGND"), finger("X1", "Y", "A", "n1"), finger("X2", "n1", "B", "VGND")), "A",
     "the output stage's devices on VGND form neither one level nor a stack of two"),
    ((finger("X0", "Y", "A", "n1"), finger("X1", "n1", "B", "VGND"), finger("X2", "Y", "C", "n2"),
      finger("X3", "n2", "D", "VGND")), "A",
     "the output stage's devices on VGND form neither one level nor a stack of two"),
    ((finger("X0", "Y", "A", "n1"), finger("X1", "n1", "A", "VGND")), "A",
     "the swept gate A switches no single level of the stack on VGND"),
    ((finger("X0", "Y", "A", "n1"), finger("X1", "n1", "B", "VGND")), "C",
     "the swept gate C switches no single level of the stack on VGND"),
    ((finger("X0", "Y", "A", "n1"), finger("X1", "n1", "B", "n2")), "A",
     "no device of the output stage reaches VGND"),
    ((finger("X0", "n2", "A", "n1"), finger("X1", "n1", "B", "VGND")), "A",
     "no device of the output stage reaches Y"),
])
def test_other_networks_fail_in_one_line(devices, gate, why):
    assert one_line_error(decks.fingers, devices, "VGND", "Y", gate) == why


# the line cell of a stacked stage

@pytest.mark.parametrize("pin", ["A", "B"])
def test_the_line_cell_takes_the_widths_and_fingers_that_the_pin_switches(hand_cells, pin):
    line = decks.line_cell(WIDTHS, netlist_of(WIDTHS), pin)
    other = "B" if pin == "A" else "A"
    assert (line.in_pin, line.gate_net, line.gate_is_pin, line.stage_count) == (pin, pin, True, 1)
    # A: pull-up 0.7 + 0.6, pull-down 0.45 + 0.4; B: 0.5 and 0.35
    assert (line.w_p_um, line.w_n_um) == ((pytest.approx(1.3), pytest.approx(0.85)) if pin == "A" else
                                          (pytest.approx(0.5), pytest.approx(0.35)))
    assert line.pull_up == (("X0", PFET), ("X1", PFET), ("X2", PFET))
    assert line.pull_down == (("X5", NFET),)
    assert line.pull_up_switched == ()
    assert line.pull_down_switched == ((("X3", NFET), ("X4", NFET)) if pin == "A" else (("X5", NFET),))
    assert line.switched_on_rail == (False, pin == "B")
    assert (line.stack_up, line.stack_down) == ("", "n1")
    assert line.held == ((other, 1),)
    assert line.held_inputs() == f"VH{other} {other} 0 {{vdd}}"
    assert line.held_title == f", {other} held at VDD"


def test_held_inputs_follow_each_level_in_order():
    line = decks.LineCell(EBUFN2, "A", "Z", "A", True, 3, 1.0, 1.0, held=(("TE_B", 0), ("C", 1)))
    assert line.held_inputs() == "VHTE_B TE_B 0 0\nVHC C 0 {vdd}"
    assert line.held_title == ", TE_B held at 0 V, C held at VDD"
    plain = decks.LineCell(EBUFN2, "A", "Z", "A", True, 3, 1.0, 1.0)
    assert (plain.held_inputs(), plain.held_title) == ("", "")


def test_three_levels_in_the_output_stage_fail_in_one_line(hand_cells):
    assert one_line_error(decks.line_cell, NAND3, netlist_of(NAND3), "B") == \
        "the output stage's devices on VGND form neither one level nor a stack of two"


@pytest.mark.parametrize("cell, pin, widths, on_rail, stacked", [
    (NAND2, "A", (4.0, 2.6), (False, False), (False, True)),
    (NAND2, "B", (4.0, 2.6), (False, True), (False, True)),
    (EBUFN2, "A", (2.0, 1.3), (False, False), (True, True)),
])
def test_kit_cells_switch_their_stacks_at_the_level_of_the_pin(the_kit, cell, pin, widths, on_rail, stacked):
    netlist = stages.kit_netlist(the_kit, cell)
    stage = stages.output_stage(stages.find_stages(netlist))
    line = decks.line_cell(cell, netlist, pin)
    assert (line.w_p_um, line.w_n_um) == (pytest.approx(widths[0]), pytest.approx(widths[1]))
    assert line.switched_on_rail == on_rail
    assert (bool(line.stack_up), bool(line.stack_down)) == stacked
    by_name = {device.name: device for device in stage.devices}
    for side, switched in (("pull_up", line.pull_up_switched), ("pull_down", line.pull_down_switched)):
        assert all(by_name[name].gate == line.gate_net for name, _ in switched)
        assert bool(switched) == stacked[side == "pull_down"]


def test_channel_vectors_and_saved_names_of_a_stacked_cell(hand_cells):
    line = decks.line_cell(WIDTHS, netlist_of(WIDTHS), "A")
    assert line.channel_vectors("pull_down") == [f"@m.x1.x5.m{NFET}[id]"]
    assert line.channel_vectors("pull_down", switched=True) == [f"@m.x1.x3.m{NFET}[id]", f"@m.x1.x4.m{NFET}[id]"]
    assert line.channel_vectors("pull_up", switched=True) == []
    assert (line.stack_vector("pull_down"), line.stack_vector("pull_up")) == ("v(x1.n1)", "")
    saved = line.saved("t")
    assert len(saved) == len(set(saved))
    assert {f"@m.x1.x{k}.m{PFET}[id]" for k in range(3)} | {f"@m.x1.x{k}.m{NFET}[id]" for k in (3, 4, 5)} \
        | {"v(x1.n1)", "v(a)", "v(y)", "v(far)"} <= set(saved)

    # the switched finger of pin B is the rail finger, saved once
    by_b = decks.line_cell(WIDTHS, netlist_of(WIDTHS), "B").saved("lumped")
    assert by_b.count(f"@m.x1.x5.m{NFET}[id]") == 1 and by_b.count("v(y)") == 1

    played = dataclasses.replace(line, playback=True)
    assert played.channel_vectors("pull_down") == ["i(v.x1.vpdc)"]
    assert played.channel_vectors("pull_down", switched=True) == []
    assert played.stack_vector("pull_down") == ""
    assert not any(name.startswith(("@m", "v(x1.")) for name in played.saved("t"))


# channel currents signed by the ends of each channel

class Vectors:
    """A session stand-in that holds hand-written vectors and knows no other name."""

    def __init__(self, values: dict):
        self.values = values

    def vector(self, name: str) -> np.ndarray:
        return np.array(self.values[name], dtype=float)


def current_cell(**fields) -> decks.LineCell:
    return decks.LineCell("hand", "A", "Y", "A", True, 1, 1.0, 1.0, **fields)


def drain_current(name: str, model: str = NFET) -> str:
    return f"@m.x1.{name.lower()}.m{model}[id]"


def test_one_level_networks_are_signed_by_the_output():
    line = current_cell(pull_up=(("XP1", PFET), ("XP2", PFET)), pull_down=(("XN1", NFET),))
    near = np.array([0.0, 1.9, 1.8, -0.1])
    values = {drain_current("XP1", PFET): [1e-4, 2e-4, 3e-4, 4e-4],
              drain_current("XP2", PFET): [5e-5, 5e-5, 5e-5, 5e-5], drain_current("XN1"): [6e-4, 7e-4, 8e-4, 9e-4]}
    up, up_through = runs.channel_currents(Vectors(values), line, "pull_up", near, VDD)
    # from VPWR while the output is under VDD, into VPWR above it
    assert list(up) == approx([1.5e-4, -2.5e-4, 0.0, 4.5e-4])
    assert list(up_through) == list(up)
    down, down_through = runs.channel_currents(Vectors(values), line, "pull_down", near, VDD)
    assert list(down) == approx([0.0, 7e-4, 8e-4, -9e-4])
    assert list(down_through) == list(down)


def test_a_stack_switched_at_the_output_signs_each_level_by_its_own_channel():
    line = current_cell(pull_up=(("XP1", PFET),), pull_down=(("XR1", NFET), ("XR2", NFET)),
                        pull_up_switched=(("XP2", PFET),), pull_down_switched=(("XS1", NFET),),
                        stack_up="p1", stack_down="n1")
    near = np.array([0.5, 1.9, 1.2])
    values = {"v(x1.p1)": [1.7, 1.85, 1.0], "v(x1.n1)": [0.3, -0.05, 1.2],
              drain_current("XP1", PFET): [1e-4, 2e-4, 3e-4], drain_current("XP2", PFET): [4e-4, 5e-4, 6e-4],
              drain_current("XR1"): [1e-5, 2e-5, 3e-5], drain_current("XR2"): [1e-5, 1e-5, 1e-5],
              drain_current("XS1"): [7e-4, 8e-4, 9e-4]}
    up, up_through = runs.channel_currents(Vectors(values), line, "pull_up", near, VDD)
    # VPWR to p1: 1.7, 1.85, 1.0 against 1.8; p1 to the output: 1.2, -0.05, -0.2
    assert list(up) == approx([1e-4, -2e-4, 3e-4])
    assert list(up_through) == approx([4e-4, -5e-4, -6e-4])
    down, down_through = runs.channel_currents(Vectors(values), line, "pull_down", near, VDD)
    # n1 to VGND: 0.3, -0.05, 1.2; the output to n1: 0.2, 1.95, 0.0
    assert list(down) == approx([2e-5, -3e-5, 4e-5])
    assert list(down_through) == approx([7e-4, 8e-4, 0.0])


def test_a_stack_switched_at_the_rail_is_signed_by_the_stack_node_alone():
    line = current_cell(pull_up=(("XP1", PFET),), pull_down=(("XS1", NFET),), pull_down_switched=(("XS1", NFET),),
                        switched_on_rail=(False, True), stack_down="n1")
    near = np.array([1.0, 1.0])
    values = {"v(x1.n1)": [0.2, -0.05], drain_current("XS1"): [3e-4, 4e-4], drain_current("XP1", PFET): [0.0, 0.0]}
    down, down_through = runs.channel_currents(Vectors(values), line, "pull_down", near, VDD)
    assert list(down) == approx([3e-4, -4e-4])
    assert list(down_through) == list(down)


def test_the_playback_channel_source_keeps_its_own_sign():
    line = current_cell(pull_down=(("XS1", NFET),), pull_down_switched=(("XS1", NFET),), stack_down="n1",
                        playback=True)
    values = {"i(v.x1.vpdc)": [-1e-4, 2e-4]}
    down, down_through = runs.channel_currents(Vectors(values), line, "pull_down", np.array([1.0, -0.2]), VDD)
    assert list(down) == [-1e-4, 2e-4] and list(down_through) == [-1e-4, 2e-4]


# left-out driver edges

def rows_of(path: Path) -> list[str]:
    return [text for text in path.read_text().splitlines() if text and not text.startswith("#")]


def test_judged_and_left_out_files_read_with_their_own_flag():
    judged = checks.read_cases(LINE_CASES / "held_judged.csv")
    left_out = checks.read_cases(LINE_CASES / "held_left_out.csv", left_out=True)
    assert {(case.cell, case.pin, case.edge) for case in judged} == {
        (NAND2, "A", "rise"), (NAND2, "A", "fall"), (EBUFN2, "A", "fall")}
    assert {(case.cell, case.pin, case.edge) for case in left_out} == set(bounds.LEFT_OUT)


@pytest.mark.parametrize("row", range(3))
def test_a_left_out_case_in_a_judged_file_names_its_pending_row(tmp_path, row):
    moved = rows_of(LINE_CASES / "held_left_out.csv")[1 + row]
    path = tmp_path / "cases.csv"
    path.write_text("\n".join(rows_of(LINE_CASES / "held_judged.csv") + [moved]) + "\n")
    cell, pin, edge = moved.split(",")[1:4]
    message = one_line_error(checks.read_cases, path)
    assert message == (f"{path} line 5: {cell} {pin} {edge} is left out ({bounds.LEFT_OUT[(cell, pin, edge)]}), so "
                       "its cases are read with --left-out")


@pytest.mark.parametrize("row", range(3))
def test_a_judged_case_in_a_left_out_file_fails(tmp_path, row):
    moved = rows_of(LINE_CASES / "held_judged.csv")[1 + row]
    path = tmp_path / "cases.csv"
    path.write_text("\n".join(rows_of(LINE_CASES / "held_left_out.csv") + [moved]) + "\n")
    cell, pin, edge = moved.split(",")[1:4]
    assert one_line_error(checks.read_cases, path, left_out=True) == \
        f"{path} line 5: {cell} {pin} {edge} is not left out, so its cases belong in a judged file"


@pytest.mark.parametrize("edit, why", [
    (lambda rows: [rows[0]] + [row.replace(",A,", ",,", 1) for row in rows[1:]], "line 2: pin is empty"),
    (lambda rows: [rows[0]] + [row.replace(",A,", ", ,", 1) for row in rows[1:]], "line 2: pin is empty"),
    (lambda rows: [rows[0].replace("cell,pin,", "cell,")] + [row.replace(",A,", ",", 1) for row in rows[1:]],
     "line 1: the columns must be"),
], ids=["empty", "blank", "no column"])
def test_a_missing_or_empty_pin_fails(tmp_path, edit, why):
    path = tmp_path / "cases.csv"
    path.write_text("\n".join(edit(rows_of(LINE_CASES / "held_judged.csv"))) + "\n")
    assert why in one_line_error(checks.read_cases, path)


# tables of a stacked stage

def test_capacitors_at_the_stack_node_stay_with_the_stage_alone():
    stage = only_stage(WIDTHS)
    assert [capacitor.name for capacitor in tables.inner_capacitors(stage)] == ["C1"]
    alone = tables.stage_alone(stage)
    assert [capacitor.name for capacitor in alone.capacitors] == ["C1"] and alone.outer_nets == ()
    text = stages.stage_netlist(alone)
    assert "C1 n1 VGND 0.02f" in text.splitlines() and "C0 " not in text and "C2 " not in text


@pytest.mark.parametrize("a, b", [("n1", "A"), ("A", "n1")])
def test_a_stack_node_capacitor_to_a_net_outside_the_stage_fails(a, b):
    first, second = stages.find_stages(netlist_of(COUPLED))
    assert tables.inner_capacitors(first) == ()
    (coupling,) = [capacitor for capacitor in second.capacitors if capacitor.name == "C1"]
    second = dataclasses.replace(second, capacitors=tuple(
        dataclasses.replace(capacitor, a=a, b=b) if capacitor is coupling else capacitor
        for capacitor in second.capacitors))
    assert one_line_error(tables.inner_capacitors, second) == (
        f"{COUPLED}: capacitor C1 joins stack node of stage 2 to A, which is no terminal of the stage")


@pytest.mark.parametrize("other", ["B", "na", "Y", "VNB"])
def test_a_stack_node_capacitor_to_a_terminal_of_the_stage_is_kept(other):
    stage = stages.find_stages(netlist_of(COUPLED))[1]
    stage = dataclasses.replace(stage, capacitors=(stages.Capacitor("C1", other, "n1", "0.01f", 1e-17),))
    assert [capacitor.b for capacitor in tables.inner_capacitors(stage)] == ["n1"]


def test_held_terminals_follow_the_fixed_ones():
    assert tables.held_terminals(0) == ()
    assert tables.held_terminals(2) == ("h1", "h2")
    assert hand_stage(1, "A", "Y", (("B", 1), ("C", 1))).terminals == tuple(tables.TERMINALS) + ("h1", "h2")
    assert hand_stage(1, "A", "Y", ()).terminals == tuple(tables.TERMINALS)


def test_the_table_deck_holds_each_other_gate_on_a_source_of_its_own(hand_cells):
    stage = only_stage(NAND3)
    hold = pin_levels([stage], NAND3, "B").stage(1)
    lines = tables.stage_block(stage, hold).splitlines()
    assert f"XS1 h1_1 g1 h2_1 out1 vpwr1 vgnd1 vpb1 vnb1 {NAND3}__stage1" in lines
    assert "VH1_1 h1_1 0 {vdd} AC 0" in lines and "VH2_1 h2_1 0 {vdd} AC 0" in lines
    assert "C1 n1 VGND 0.02f" in lines and "C2 n2 VGND 0.02f" in lines
    assert not any(line.startswith("C0 ") for line in lines)


# instances of a multi-gate stage

def test_a_multi_gate_stage_without_a_hold_fails():
    assert one_line_error(stages.instance_nodes, only_stage(NAND3), "g", "out") == (
        f"{NAND3} stage 1 has gate nets A, B, C; driving it needs the other gates' levels for the pin that switches")


def test_held_gates_land_in_gate_order_with_their_levels(hand_cells):
    stage = only_stage(NAND3)
    hold = pin_levels([stage], NAND3, "B").stage(1)
    assert hold == StageHold(1, "B", (("A", 1), ("C", 1)))
    assert stages.instance_nodes(stage, "g", "out", hold) == "h1 g h2 out VPWR VGND VPB VNB"
    assert stages.instance_nodes(stage, "g", "out", hold, suffix="_4") == "h1_4 g h2_4 out VPWR VGND VPB VNB"
    assert stages.held_sources(hold, "_4") == "VH1_4 h1_4 0 {vdd}\nVH2_4 h2_4 0 {vdd}"
    assert stages.held_sources(None) == ""


@pytest.mark.parametrize("held, nodes, sources", [
    ((("A", 1), ("C", 0)), "h1 g h2 out VPWR VGND VPB VNB", "VH1 h1 0 {vdd}\nVH2 h2 0 0"),
    ((("C", 0), ("A", 1)), "h2 g h1 out VPWR VGND VPB VNB", "VH1 h1 0 0\nVH2 h2 0 {vdd}"),
])
def test_each_held_node_carries_the_level_of_its_own_gate(held, nodes, sources):
    hold = StageHold(1, "B", held)
    assert stages.instance_nodes(only_stage(NAND3), "g", "out", hold) == nodes
    assert stages.held_sources(hold) == sources


def test_outer_nets_of_a_held_stage_go_to_the_outer_node():
    stage = stages.find_stages(netlist_of(COUPLED))[1]
    hold = StageHold(2, "na", (("B", 1),))
    assert stages.instance_nodes(stage, "g", "out", hold, outer_node="0") == "g h1 out VPWR VGND VPB VNB 0"


@pytest.mark.parametrize("hold", [
    StageHold(1, "D", (("A", 1), ("C", 1))),
    StageHold(1, "B", (("A", 1),)),
    StageHold(1, "B", (("A", 1), ("C", 1), ("D", 1))),
    StageHold(1, "B", (("A", 1), ("B", 1), ("C", 1))),
    StageHold(1, "B", (("A", 1), ("C", 1), ("A", 0))),
], ids=["swept gate not a gate", "gate without level", "extra net", "swept gate held", "gate held twice"])
def test_a_hold_whose_nets_are_not_the_stage_gates_fails(hold):
    message = one_line_error(stages.instance_nodes, only_stage(NAND3), "g", "out", hold)
    assert message.startswith(f"{NAND3} stage 1: the levels of {hold.gate_net} and ")
    assert message.endswith("are not those of its gates A, B, C")


# hand-made tables on which the solver and the playback run

def pull_up_a(gate_v, out_v):
    return 1e-4 * (VDD - gate_v) * (1.0 + 0.25 * out_v)


def held_charge_c(position: int, gate_v, out_v):
    return (2 + position) * 1e-15 * gate_v - 1e-15 * out_v + 0.5e-15


def hand_stage(index: int, gate_net: str, output_net: str, held: tuple) -> tables.StageTables:
    """Polynomials of degree 3 or less on uniform grids, which the bicubic splines hold exactly."""
    gate_axis, out_axis = np.linspace(-0.25 * VDD, 1.25 * VDD, 7), np.linspace(-0.5 * VDD, 1.5 * VDD, 9)
    gate_v, out_v = np.meshgrid(gate_axis, out_axis, indexing="ij")
    currents = {"i_out_a": 1e-4 * (out_v - gate_v), "i_vpwr_a": pull_up_a(gate_v, out_v),
                "i_vgnd_a": 2e-4 * gate_v * (1.0 + 0.1 * out_v), "i_vpb_a": 1e-9 * gate_v, "i_vnb_a": 1e-9 * out_v}
    charges = {terminal: (k + 1) * 1e-16 * (gate_v + out_v) for k, terminal in enumerate(tables.TERMINALS)}
    charges.update({terminal: held_charge_c(position, gate_v, out_v)
                    for position, terminal in enumerate(tables.held_terminals(len(held)))})
    return tables.StageTables(index, gate_net, output_net, gate_axis, out_axis, currents, gate_axis, out_axis,
                              charges, 0.0, {name: 1e-9 for name in tables.CURRENTS}, held, SELF_C[:len(held)])


def hand_tables(cell: str, pin: str, held: tuple) -> tables.DriverTables:
    stage = hand_stage(1, pin, "Y", held)
    tables.check_stage(stage, "hand-made")
    return tables.DriverTables(cell, "tt", pin, VDD, 25.0, 1, (stage,), "hand", "hand-made")


def nand3_driver(held=(("B", 1), ("C", 1)), c_node="c") -> CellDriver:
    # ports A B C VGND VNB VPB VPWR Y
    instance = Instance("x1", ("a", "b", c_node, GROUND, GROUND, "vpwr", "vpwr", "y"), NAND3)
    return CellDriver(instance, hand_tables(NAND3, "A", held), netlist_of(NAND3))


def driver_volts(driver: CellDriver, **given) -> np.ndarray:
    levels = {GROUND: 0.0, "vpwr": VDD, "a": 0.9, "b": VDD, "c": VDD, "y": 0.6, **given}
    return np.array([levels[node] for node in driver.nodes])


def test_stack_nodes_are_no_solver_nodes_and_their_capacitors_stay_out():
    driver = nand3_driver()
    assert set(driver.nodes) == {"a", "b", "c", GROUND, "vpwr", "y"}
    expected = np.zeros((6, 6))
    for node, farads in (("b", SELF_C[0]), ("c", SELF_C[1]), ("y", 0.1e-15)):
        expected[driver.index[node], driver.index[node]] = farads
    assert np.allclose(driver.linear, expected, rtol=1e-12, atol=0.0)


def test_a_held_net_on_ground_adds_no_self_capacitance():
    driver = nand3_driver(held=(("B", 1), ("C", 0)), c_node=GROUND)
    assert "c" not in driver.nodes
    assert driver.linear[driver.index[GROUND], driver.index[GROUND]] == 0.0
    assert np.trace(driver.linear) == approx(SELF_C[0] + 0.1e-15)


def test_each_held_charge_and_self_capacitance_reach_their_own_net():
    driver = nand3_driver()
    volts = driver_volts(driver, b=1.75, c=1.7)
    _, _, charge, capacitance = driver.evaluate(volts)
    a, b, c, y = (driver.index[node] for node in "abcy")
    # h1 on B: 2 fC/V on the gate, h2 on C: 3 fC/V, each less 1 fC/V on the output, plus C_self V
    assert charge[b] == approx(held_charge_c(0, 0.9, 0.6) + SELF_C[0] * 1.75)
    assert charge[c] == approx(held_charge_c(1, 0.9, 0.6) + SELF_C[1] * 1.7)
    assert (capacitance[b, a], capacitance[c, a]) == (approx(2e-15), approx(3e-15))
    assert (capacitance[b, y], capacitance[c, y]) == (approx(-1e-15), approx(-1e-15))
    assert (capacitance[b, b], capacitance[c, c]) == (approx(SELF_C[0]), approx(SELF_C[1]))
    assert driver.monitors(volts)["pull_up"] == approx(pull_up_a(0.9, 0.6))


LIMIT_V = HELD_SHARE_OF_VDD * VDD


@pytest.mark.parametrize("node, level_v, offset_v, fails", [
    ("b", VDD, -LIMIT_V + 1e-9, False), ("b", VDD, -LIMIT_V - 1e-9, True),
    ("b", VDD, LIMIT_V - 1e-9, False), ("b", VDD, LIMIT_V + 1e-9, True),
    ("c", 0.0, LIMIT_V - 1e-9, False), ("c", 0.0, LIMIT_V + 1e-9, True),
    ("c", 0.0, -LIMIT_V + 1e-9, False), ("c", 0.0, -LIMIT_V - 1e-9, True),
    ("b", VDD, float("nan"), True),
])
def test_a_held_node_past_its_share_of_vdd_fails_and_just_inside_passes(node, level_v, offset_v, fails):
    assert HELD_SHARE_OF_VDD == 0.1
    driver = nand3_driver(held=(("B", 1), ("C", 0)))
    volts = driver_volts(driver, **{"c": 0.0, node: level_v + offset_v})
    batch = np.stack([driver_volts(driver, c=0.0), volts])
    if not fails:
        driver.monitors(volts)
        driver.monitors_batch(batch)
        return
    with pytest.raises(SolverError) as caught:
        driver.monitors(volts)
    message = str(caught.value)
    assert message.startswith(f"x1: {node} is at ") and "\n" not in message
    assert message.endswith(f"but the tables of {NAND3} stage 1 hold it at {level_v:g} V (within 10 % of VDD)")
    with pytest.raises(SolverError) as caught:
        driver.monitors_batch(batch)
    assert str(caught.value) == message.replace(" V, but", " V in case 1, but")


@pytest.mark.parametrize("first, second", [("b", "c"), ("c", "b")])
def test_a_batch_names_its_first_case_with_a_held_node_off_its_level(first, second):
    driver = nand3_driver()
    batch = np.stack([driver_volts(driver), driver_volts(driver, **{first: 1.5}),
                      driver_volts(driver, **{second: 1.4})])
    with pytest.raises(SolverError) as caught:
        driver.monitors_batch(batch)
    assert str(caught.value) == (f"x1: {first} is at 1.5 V in case 1, but the tables of {NAND3} stage 1 hold it "
                                 "at 1.8 V (within 10 % of VDD)")


def test_held_tables_read_back(tmp_path):
    path = tmp_path / "held.tables.npz"
    path.write_bytes(tables.to_bytes(hand_tables(NAND3, "A", (("B", 1), ("C", 0)))))
    (stage,) = tables.read_tables(path).stages
    assert (stage.held, stage.held_self_c) == ((("B", 1), ("C", 0)), SELF_C)
    assert stage.terminals[-2:] == ("h1", "h2")
    assert np.array_equal(stage.charges["h2"], hand_stage(1, "A", "Y", (("B", 1), ("C", 0))).charges["h2"])


@pytest.mark.parametrize("edit", [
    lambda arrays: arrays.pop("stage1_q_h2"),
    lambda arrays: arrays.update(stage1_held_levels=np.array([1])),
    lambda arrays: arrays.update(stage1_held_self_c=np.array([SELF_C[0]])),
    lambda arrays: arrays.update(stage1_held_self_c=np.array([SELF_C[0], np.nan])),
], ids=["no charge of h2", "one level for two nets", "one capacitance for two nets", "capacitance nan"])
def test_garbled_held_tables_fail_in_one_line(tmp_path, edit):
    path = tmp_path / "held.tables.npz"
    path.write_bytes(tables.to_bytes(hand_tables(NAND3, "A", (("B", 1), ("C", 1)))))
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files}
    edit(arrays)
    np.savez(path, **arrays)
    assert f"driver tables {path}" in one_line_error(tables.read_tables, path)


# playback of a stage with held gates

def test_a_held_stage_gets_a_port_and_a_charge_table_for_each_held_gate():
    lines = playback.stage_lines(NAND3, hand_stage(1, "A", "Y", (("B", 1), ("C", 1))))
    assert lines[0] == f".subckt {NAND3}__playback1 {' '.join(playback.STAGE_PORTS)} h1 h2"
    for position in (1, 2):
        assert f"AQ_H{position} %v(g) %v(out) %v(q_h{position}) {NAND3}__stage1_q_h{position}" in lines
        assert f"FQ_H{position} h{position} 0 VQ_H{position} 1" in lines
    plain = playback.stage_lines(NAND3, hand_stage(1, "A", "Y", ()))
    assert plain[0] == f".subckt {NAND3}__playback1 {' '.join(playback.STAGE_PORTS)}"
    assert not any("Q_H" in line for line in plain)


def test_the_cell_subcircuit_wires_held_gates_and_leaves_stack_capacitors_out():
    lines = playback.cell_lines(hand_tables(NAND3, "A", (("B", 1), ("C", 1))), netlist_of(NAND3))
    assert f"XS1 A Y PU_SOURCE PD_SOURCE VPB VNB PU_CHANNEL PD_CHANNEL B C {NAND3}__playback1" in lines
    assert "CH1_1 B 0 3e-16" in lines and "CH2_1 C 0 4e-16" in lines
    assert "C0 Y VGND 0.1f" in lines
    assert not any(line.startswith(("C1 ", "C2 ")) for line in lines)


def test_a_written_playback_holds_a_table_file_for_each_held_charge(hand_cells, tmp_path):
    written = playback.write_playback(hand_tables(NAND3, "A", (("B", 1), ("C", 1))), netlist_of(NAND3),
                                      tmp_path, factor=2)
    assert {Path(name).name for name in written.table_files} >= {f"{NAND3}.stage1.q_h1.table",
                                                                 f"{NAND3}.stage1.q_h2.table"}
    gate_v, out_v, values = playback.read_table(tmp_path / f"{NAND3}.stage1.q_h2.table")
    # fC, from the hand charge of h2
    expected = held_charge_c(1, gate_v[:, None], out_v[None, :]) * playback.CHARGE_SCALE
    assert np.allclose(values, expected, rtol=1e-8, atol=1e-9)


@pytest.mark.parametrize("pin, gate, held, matches", [
    ("A", "A", (("B", 1),), True),
    ("B", "B", (("A", 1),), True),
    ("A", "B", (("A", 1),), False),
    ("B", "A", (("B", 1),), False),
    ("A", "A", (("B", 0),), False),
    ("A", "A", (), False),
])
def test_tables_must_match_the_swept_gate_and_held_levels_of_their_pin(hand_cells, pin, gate, held, matches):
    fitted = dataclasses.replace(hand_tables(WIDTHS, pin, held), stages=(hand_stage(1, gate, "Y", held),))
    if matches:
        playback.check_match(fitted, netlist_of(WIDTHS))
        return
    assert one_line_error(playback.check_match, fitted, netlist_of(WIDTHS)) == (
        f"driver tables hand-made do not match the stages of {DRIVER_CASES / WIDTHS}.spice with pin {pin} "
        "switching; rerun fit-driver")


def test_tables_of_a_pin_that_the_cell_lacks_fail(hand_cells):
    fitted = hand_tables(WIDTHS, "C", (("B", 1),))
    assert "has no input pin 'C'" in one_line_error(playback.check_match, fitted, netlist_of(WIDTHS))
