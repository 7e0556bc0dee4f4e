"""The Liberty writer on made-up records, against figures worked by hand."""
from __future__ import annotations

import copy

import pytest

from conftest import liberty_cell, liberty_pin
from usher_wave import liberty
from usher_wave.kit import UsherError

VDD = 1.8
# leakage made large enough that a swapped state shows in the energy
LEAKAGE_W = {"A": 1e-6, "!A": 3e-6, "B": 2e-6, "!B": 4e-6}


def made_up_arc(related_pin: str = "A", max_capacitance_ff: float = 281.5) -> dict:
    """A negative-unate arc on 3 slews x 2 loads, every figure made up."""
    slews, loads = [5.0, 100.0, 1500.0], [0.5, 10.0]

    def table(scale: float, offset: float = 0.0) -> list[list[float]]:
        return [[scale * (1 + i + 0.1 * j) + offset for j in range(len(loads))] for i in range(len(slews))]

    return {
        "arc": {"related_pin": related_pin, "pin": "Y", "timing_sense": "negative_unate"},
        "index_1_slew_ps": slews, "index_2_load_ff": loads,
        "max_capacitance": {"max_capacitance_ff": max_capacitance_ff},
        "tables_s": {name: table(10e-12) for name in liberty.DELAY_TABLES},
        "supply_energy_j": {"rise": table(30e-15), "fall": table(-3e-15)},
        "load_charge_c": {"rise": table(0.0, 18e-15), "fall": table(0.0, -18e-15)},
        "window_s": {"rise": table(1e-9), "fall": table(0.5e-9)},
        "input_edge_of_output_edge": {"rise": "fall", "fall": "rise"},
        "input_charge_over_swing_f": {"rise": table(4.7e-15), "fall": table(4.6e-15)},
    }


def made_up_cell(arcs: list[dict]) -> dict:
    return {"cell": "made_up_cell", "area_um2": 3.75, "leakage_w": dict(LEAKAGE_W),
            "inputs": sorted({arc["arc"]["related_pin"] for arc in arcs}), "output": "Y", "function": "(!A)",
            "arcs": arcs}


def test_internal_energy_of_one_point_by_hand():
    arc = made_up_arc()
    tables = liberty.internal_energy_tables(arc, LEAKAGE_W, VDD, "A", 1e-15)
    # slew 100 ps, load 10 fF (row 1, column 1): 1 + 1 + 0.1 = 2.1 times each scale
    # rise on A's fall, so A = 0 after it: 63 fJ - 3 uW x 2.1 ns - 0.5 x 1.8 V x 18 fC
    #   = 63 - 6.3 - 16.2 = 40.5 fJ
    # fall on A's rise, so A = 1 after it: -6.3 fJ - 1 uW x 1.05 ns - 0.5 x 1.8 V x |-18 fC|
    #   = -6.3 - 1.05 - 16.2 = -23.55 fJ
    assert tables["rise_power"][1][1] == pytest.approx(40.5, rel=1e-12)
    assert tables["fall_power"][1][1] == pytest.approx(-23.55, rel=1e-12)
    # in pJ, the unit of capacitive_load_unit (1, pf) x (1 V)^2
    in_pj = liberty.internal_energy_tables(arc, LEAKAGE_W, VDD, "A", 1e-12)
    assert in_pj["rise_power"][1][1] == pytest.approx(0.0405, rel=1e-12)


@pytest.mark.parametrize("order", [(284.0, 281.52), (281.52, 284.0)])
def test_cell_lines_takes_the_least_max_capacitance_over_arcs_in_either_order(tt_header, order):
    arcs = [made_up_arc("A", order[0]), made_up_arc("B", order[1])]
    text = liberty.library_text([made_up_cell(arcs)], tt_header, "made_up", "tt")
    # 281.52 fF in the header's pF
    assert liberty_pin(text, "made_up_cell", "Y")["max_capacitance"] == pytest.approx(0.28152, rel=1e-9)


def test_cell_lines_max_capacitance_of_arcs_apart_by_one_in_a_million(tt_header):
    arcs = [made_up_arc("A", 281.5003), made_up_arc("B", 281.5)]
    text = liberty.library_text([made_up_cell(arcs)], tt_header, "made_up", "tt")
    assert liberty_pin(text, "made_up_cell", "Y")["max_capacitance"] == 0.2815


def test_liberty_text_parses_and_carries_each_table_of_the_record(tt_header):
    text = liberty.library_text([made_up_cell([made_up_arc()])], tt_header, "made_up", "tt")
    pin = liberty_pin(text, "made_up_cell", "Y")
    timing = pin.get_groups("timing")[0]
    # cell_rise at 1500 ps (row 2), 10 fF (column 1): 10 ps x 3.1 = 31 ps, in ns
    assert timing.get_groups("cell_rise")[0].get_array("values")[2][1] == pytest.approx(0.031, rel=1e-6)
    assert list(timing.get_groups("cell_rise")[0].get_array("index_1")[0]) == pytest.approx([0.005, 0.1, 1.5])
    assert list(timing.get_groups("cell_rise")[0].get_array("index_2")[0]) == pytest.approx([0.0005, 0.01])
    # 3 uW in the header's nW
    leakage = {str(group["when"]).strip('"'): group["value"]
               for group in liberty_cell(text, "made_up_cell").get_groups("leakage_power")}
    assert leakage["!A"] == pytest.approx(3000.0, rel=1e-9) and len(leakage) == 4


def garble(edit):
    arc = made_up_arc()
    leakage_w = dict(LEAKAGE_W)
    edit(arc, leakage_w)
    return arc, leakage_w


@pytest.mark.parametrize("edit, why", [
    (lambda arc, leakage: leakage.pop("!A"), "rise_power: no leakage power for state '!A'"),
    (lambda arc, leakage: leakage.pop("A"), "fall_power: no leakage power for state 'A'"),
    (lambda arc, leakage: leakage.update({"A": float("nan")}), "state 'A' is nan, not a finite number"),
    (lambda arc, leakage: arc["supply_energy_j"]["rise"][1].pop(), "supply_energy_j has ragged rows of 1 and 2"),
    (lambda arc, leakage: arc["window_s"]["fall"].pop(), "fall_power: window_s is 2 x 2, not 3 x 2"),
    (lambda arc, leakage: arc["load_charge_c"].update(
        rise=[row + [1e-15] for row in arc["load_charge_c"]["rise"]]), "load_charge_c is 3 x 3, not 3 x 2"),
    (lambda arc, leakage: arc["load_charge_c"].update(rise=list(map(list, zip(*arc["load_charge_c"]["rise"])))),
     "load_charge_c is 2 x 3, not 3 x 2"),
    (lambda arc, leakage: arc["supply_energy_j"].pop("fall"), "no supply_energy_j table for the fall edge"),
    (lambda arc, leakage: arc.pop("window_s"), "rise_power: the arc has no window_s table"),
    (lambda arc, leakage: arc["supply_energy_j"]["rise"][0].__setitem__(0, float("inf")), "not finite"),
    (lambda arc, leakage: arc["supply_energy_j"]["rise"][0].__setitem__(0, "1e-15 J"), "not a table of numbers"),
    (lambda arc, leakage: arc["input_edge_of_output_edge"].update(rise="up"), "is 'up', not rise or fall"),
    (lambda arc, leakage: arc.pop("index_2_load_ff"), "no index_2_load_ff"),
])
def test_garbled_internal_power_input_fails_with_one_clear_error(edit, why):
    arc, leakage_w = garble(edit)
    with pytest.raises(UsherError, match=why) as caught:
        liberty.internal_energy_tables(arc, leakage_w, VDD, "A", 1e-12)
    message = str(caught.value)
    assert "\n" not in message and "related_pin A" in message


def test_the_garbled_cases_start_from_a_good_record():
    arc, leakage_w = garble(lambda arc, leakage: None)
    tables = liberty.internal_energy_tables(arc, leakage_w, VDD, "A", 1e-12)
    assert [len(tables[name]) for name in ("rise_power", "fall_power")] == [3, 3]
    assert {len(row) for name in ("rise_power", "fall_power") for row in tables[name]} == {2}


def test_a_garbled_record_fails_in_cell_lines_too(tt_header):
    cell = made_up_cell([made_up_arc()])
    garbled = copy.deepcopy(cell)
    del garbled["leakage_w"]["!A"]
    with pytest.raises(UsherError, match="related_pin A, rise_power: no leakage power for state '!A'"):
        liberty.library_text([garbled], tt_header, "made_up", "tt")
    with pytest.raises(UsherError, match="energy unit 0"):
        liberty.internal_energy_tables(cell["arcs"][0], cell["leakage_w"], VDD, "A", 0)
