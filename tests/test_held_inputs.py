"""fit-driver with the other inputs of the output stage held at their arc's side levels."""
from __future__ import annotations

import json
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import CLKINV8, EBUFN2, INV2, NAND2
from usher_wave.cells import CELL_DEFS, Arc, CellDef
from usher_wave.driver import stages as _stages
from usher_wave.driver.levels import StageHold, pin_levels
from usher_wave.driver.record import read_driver
from usher_wave.kit import UsherError

CASES = Path(__file__).parent / "cases" / "driver"
# reltol of options.sp, within which two ngspice runs of one bias agree
SIMULATION_SHARE = 1e-4
SPLIT_GATES = CellDef("cell_inputs.sp", ("A", "B"), "Y", "", (Arc("A", "Y", "negative_unate", (("B", 1),)),))


@pytest.fixture(scope="module")
def built(held_sweeps):
    return held_sweeps


def fit_record(built, cell: str) -> dict:
    return json.loads((built.folder / "drivers" / "tt" / f"{cell}.json").read_text())


def cell_stages(extracted: dict, cell: str) -> list:
    return _stages.find_stages(_stages.read_netlist(extracted[cell], cell))


def test_ebufn2_with_te_b_high_is_refused_in_one_line(extracted):
    all_stages = cell_stages(extracted, EBUFN2)
    assert pin_levels(all_stages, EBUFN2, "A").stage(3).held == (("a_214_47_", 1), ("TE_B", 0))

    with pytest.raises(UsherError) as caught:
        pin_levels(all_stages, EBUFN2, "A", side=(("TE_B", 1),))
    message = str(caught.value)
    assert "\n" not in message
    assert message == f"{EBUFN2} pin A with TE_B=1: stage 3 neither pulls Z up nor down (its driver is off)"


def test_a_side_level_missing_from_cells_py_is_named(extracted):
    celldef = CELL_DEFS[NAND2]
    lacking = replace(celldef, arcs=(Arc("A", "Y", "negative_unate"), celldef.arcs[1]))

    with pytest.raises(UsherError) as caught:
        pin_levels(cell_stages(extracted, NAND2), NAND2, "A", celldef=lacking)
    message = str(caught.value)
    assert "\n" not in message
    assert message == f"{NAND2} pin A: cells.py gives no side level for B"


def test_inverter_sweeps_its_one_gate(the_kit):
    all_stages = _stages.find_stages(_stages.kit_netlist(the_kit, INV2))
    levels = pin_levels(all_stages, INV2, "A")
    assert levels.stages == (StageHold(1, "A", ()),)
    assert levels.output_low_input == 1


@pytest.mark.parametrize("pin, other", [("A", "B"), ("B", "A")])
def test_two_input_stage_holds_the_other_gate_high(pin, other):
    all_stages = _stages.find_stages(_stages.read_netlist(CASES / "nand2_stack.spice", "nand2_stack"))
    levels = pin_levels(all_stages, "nand2_stack", pin, celldef=CELL_DEFS[NAND2])
    assert levels.stages == (StageHold(1, pin, ((other, 1),)),)
    assert levels.output_low_input == 1


@pytest.mark.parametrize("held_b, why", [
    (1, "stage 1 pulls Y up and down at once"),
    (0, "stage 1 neither pulls Y up nor down (its driver is off)"),
])
def test_contention_and_an_off_driver_fail_in_one_line(held_b, why):
    all_stages = _stages.find_stages(_stages.read_netlist(CASES / "split_gates.spice", "split_gates"))
    with pytest.raises(UsherError) as caught:
        pin_levels(all_stages, "split_gates", "A", side=(("B", held_b),), celldef=SPLIT_GATES)
    assert str(caught.value) == f"split_gates pin A with B={held_b}: {why}"


def test_a_gate_without_a_level_fails():
    all_stages = _stages.find_stages(_stages.read_netlist(CASES / "nand2_stack.spice", "nand2_stack"))
    one_input = CellDef("cell_inputs.sp", ("A",), "Y", "(!A)", (Arc("A", "Y", "negative_unate"),))
    with pytest.raises(UsherError) as caught:
        pin_levels(all_stages, "nand2_stack", "A", celldef=one_input)
    assert str(caught.value) == ("nand2_stack pin A with no other input: cells.py gives no level for B, a gate of "
                                 "stage 1")


def test_nand2_pins_part_in_lambda_n_against_an_own_op(built):
    # second simulation: tests/cases/driver/full_drive_op.sp, A and B at VDD, Y held at VDD
    op_a = built.full_drive[NAND2]
    record = fit_record(built, NAND2)
    vdd_v, z0_ohm = record["vdd_v"], record["z0_ohm"]
    falls = {pin: record["pins"][pin]["edges"]["fall"] for pin in ("A", "B")}
    i_final = {pin: read_driver(built.folder, "tt", NAND2, pin).i_final_n for pin in falls}
    lambda_n = {pin: record["pins"][pin]["matching"]["lambda_n"] for pin in falls}

    # Pin B's worst residual is at full drive itself, so its I_final lies exactly on its own bound. The bound
    # therefore allows ngspice's reltol between the sweep and this op.
    for pin, fall in falls.items():
        assert abs(fall["i_device_full_drive_a"] - op_a) <= SIMULATION_SHARE * op_a, (pin, fall, op_a)
        error = abs(i_final[pin] - op_a) / op_a
        assert error <= fall["residual"]["max_rel"] + SIMULATION_SHARE, (pin, i_final[pin], op_a, fall["residual"])

    smaller_bound = min(fall["residual"]["max_rel"] for fall in falls.values())
    assert abs(i_final["A"] - i_final["B"]) / op_a > smaller_bound, (i_final, op_a, smaller_bound)

    # eq. 17 with S*W = I_final
    for pin in falls:
        assert lambda_n[pin] == pytest.approx(2 * z0_ohm * i_final[pin] / vdd_v, rel=1e-9), (pin, lambda_n)
    for order in (("A", "B"), ("B", "A")):
        assert max(order, key=lambda_n.get) == "B" and min(order, key=lambda_n.get) == "A", (order, lambda_n)


def test_clkinv8_fall_i_final_against_an_own_op(built):
    # second simulation: the whole clkinv_8 in tests/cases/driver/full_drive_op.sp, A and Y at VDD
    op_a = built.full_drive[CLKINV8]
    fit = read_driver(built.folder, "tt", CLKINV8)
    bound = fit_record(built, CLKINV8)["pins"]["A"]["edges"]["fall"]["residual"]["max_rel"] + SIMULATION_SHARE

    assert abs(fit.i_final_n - op_a) / op_a <= bound, (fit.i_final_n, op_a, bound)
    for wrong_a in (fit.i_final_p, 2 * fit.i_final_n, fit.i_final_n / 2):
        assert abs(wrong_a - op_a) / op_a > bound, (wrong_a, op_a, bound)
