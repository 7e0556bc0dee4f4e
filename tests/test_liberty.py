"""The Liberty writer on made-up records, against figures worked by hand."""
from __future__ import annotations

import copy
import re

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
        "arc": {"related_pin": related_pin, "pin": "Y", "timing_sense": "negative_unate", "side": [],
                "timing_type": "combinational"},
        "index_1_slew_ps": slews, "index_2_load_ff": loads,
        "max_capacitance": {"max_capacitance_ff": max_capacitance_ff},
        "tables_s": {name: table(10e-12) for name in liberty.DELAY_TABLES},
        "supply_energy_j": {"rise": table(30e-15), "fall": table(-3e-15)},
        "load_charge_c": {"rise": table(0.0, 18e-15), "fall": table(0.0, -18e-15)},
        "window_s": {"rise": table(1e-9), "fall": table(0.5e-9)},
        "state_after": {"rise": f"!{related_pin}", "fall": related_pin},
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
    (lambda arc, leakage: arc["state_after"].update(rise="up"), "rise_power: no leakage power for state 'up'"),
    (lambda arc, leakage: arc["state_after"].pop("fall"), "fall_power: the arc gives no state_after for the fall edge"),
    (lambda arc, leakage: arc.pop("state_after"), "rise_power: the arc gives no state_after for the rise edge"),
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


# made-up records of a two-input cell and a three-state cell, test input for the writer only
TWO_INPUT_LEAKAGE_W = {"!A&!B": 1e-9, "!A&B": 2e-9, "A&!B": 3e-9, "A&B": 40e-9}
TOGGLE_SLEWS_PS = [5.0, 100.0, 1500.0]


def made_up_toggle(pin: str, side: str, when_after: dict) -> dict:
    return {"pin": pin, "when": side, "index_1_slew_ps": list(TOGGLE_SLEWS_PS), "load_ff": 0.5,
            "supply_energy_j": {"rise": [2e-15, 3e-15, 5e-15], "fall": [-1e-15, -1.5e-15, -2e-15]},
            "window_s": {"rise": [0.6e-9, 0.7e-9, 2e-9], "fall": [0.5e-9, 0.6e-9, 1.9e-9]},
            "input_charge_over_swing_f": {"rise": [9e-15] * 3, "fall": [9e-15] * 3},
            "output_moved_v": {"rise": [0.05] * 3, "fall": [0.04] * 3}, "state_after": when_after}


def made_up_two_input_cell() -> dict:
    a_arc, b_arc = made_up_arc("A"), made_up_arc("B")
    a_arc["arc"]["side"], a_arc["state_after"] = [["B", 1]], {"rise": "!A&B", "fall": "A&B"}
    b_arc["arc"]["side"], b_arc["state_after"] = [["A", 1]], {"rise": "A&!B", "fall": "A&B"}
    return {"cell": "made_up_nand2", "area_um2": 10.0, "leakage_w": dict(TWO_INPUT_LEAKAGE_W),
            "inputs": ["A", "B"], "output": "Y", "function": "(!(A&B))", "arcs": [a_arc, b_arc],
            "three_state": "", "output_capacitance_f": None,
            "still_toggles": [made_up_toggle("A", "!B", {"rise": "A&!B", "fall": "!A&!B"}),
                              made_up_toggle("B", "!A", {"rise": "!A&B", "fall": "!A&!B"})]}


def test_two_input_cell_leakage_of_every_state(tt_header):
    text = liberty.library_text([made_up_two_input_cell()], tt_header, "made_up", "tt")
    cell = liberty_cell(text, "made_up_nand2")
    leakage = {str(group["when"]).strip('"'): group["value"] for group in cell.get_groups("leakage_power")}
    # in the header's nW
    assert leakage == {"!A&!B": pytest.approx(1.0), "!A&B": pytest.approx(2.0), "A&!B": pytest.approx(3.0),
                       "A&B": pytest.approx(40.0)}
    assert cell["cell_leakage_power"] == pytest.approx(11.5, rel=1e-9)


def test_two_input_cell_toggle_that_leaves_y_still(tt_header):
    text = liberty.library_text([made_up_two_input_cell()], tt_header, "made_up", "tt")
    pin = liberty_pin(text, "made_up_nand2", "A")
    (power,) = pin.get_groups("internal_power")
    assert str(power["when"]).strip('"') == "!B"
    rise = power.get_groups("rise_power")[0]
    fall = power.get_groups("fall_power")[0]
    assert list(rise.get_array("index_1")[0]) == pytest.approx([0.005, 0.1, 1.5])
    # 100 ps: A's rise leaves A&!B (3 nW), its fall !A&!B (1 nW); in pJ
    #   rise 3 fJ - 3 nW x 0.7 ns = 2.9979 fJ, fall -1.5 fJ - 1 nW x 0.6 ns = -1.5006 fJ
    assert rise.get_array("values")[0][1] == pytest.approx(2.9979e-3, rel=1e-6)
    assert fall.get_array("values")[0][1] == pytest.approx(-1.5006e-3, rel=1e-6)
    # B's toggle is written on B alone
    (power_b,) = liberty_pin(text, "made_up_nand2", "B").get_groups("internal_power")
    assert str(power_b["when"]).strip('"') == "!A"


@pytest.mark.parametrize("edit, why", [
    (lambda cell: cell["leakage_w"].pop("A&!B"),
     r"internal_power of pin A when !B, rise_power: no leakage power for state 'A&!B'"),
    (lambda cell: cell["still_toggles"][1]["supply_energy_j"]["fall"].pop(),
     r"internal_power of pin B when !A, fall_power: 2 energies for 3 slews"),
    (lambda cell: cell["still_toggles"][0]["window_s"].pop("rise"),
     r"internal_power of pin A when !B, rise_power: no table of supply energies and windows"),
    (lambda cell: cell["still_toggles"][0]["window_s"]["fall"].__setitem__(1, float("nan")),
     r"internal_power of pin A when !B, fall_power: a value that is not finite"),
])
def test_two_input_cell_garbled_fails_with_one_line(tt_header, edit, why):
    cell = made_up_two_input_cell()
    edit(cell)
    with pytest.raises(UsherError, match=why) as raised:
        liberty.library_text([cell], tt_header, "made_up", "tt")
    assert "\n" not in str(raised.value)


def made_up_three_state_cell() -> dict:
    data = made_up_arc("A")
    data["arc"] = {"related_pin": "A", "pin": "Z", "timing_sense": "positive_unate", "side": [["TE_B", 0]],
                   "timing_type": "combinational"}
    data["state_after"] = {"rise": "A&!TE_B", "fall": "!A&!TE_B"}
    enable = made_up_arc("TE_B", 200.0)
    enable["arc"] = {"related_pin": "TE_B", "pin": "Z", "timing_sense": "negative_unate", "side": [],
                     "timing_type": "three_state_enable"}
    enable["state_after"] = {"rise": "A&!TE_B", "fall": "!A&!TE_B"}
    enable["disable_state_after"] = {"rise": "A&TE_B", "fall": "!A&TE_B"}
    enable["input_charge_over_swing_f"] = {"fall": enable["input_charge_over_swing_f"]["fall"],
                                           "rise": enable["input_charge_over_swing_f"]["rise"]}
    # the disables carry unequal energies on the two edges, and the little charge that the enable pin couples
    # onto the floating Z
    scale = [[1 + i + 0.1 * j for j in range(2)] for i in range(3)]
    enable["disable_supply_energy_j"] = {"rise": [[-5e-15 * v for v in row] for row in scale],
                                         "fall": [[-7e-15 * v for v in row] for row in scale]}
    enable["disable_load_charge_c"] = {"rise": [[1.0e-15, 1.1e-15]] * 3, "fall": [[-1.2e-15, -1.3e-15]] * 3}
    enable["disable_window_s"] = {edge: [[2e-9, 2e-9]] * 3 for edge in ("rise", "fall")}
    disable = {"arc": {"related_pin": "TE_B", "pin": "Z", "timing_sense": "positive_unate", "side": [],
                       "timing_type": "three_state_disable"},
               "index_1_slew_ps": [5.0, 100.0], "index_2_load_ff": [0.5, 200.0],
               "max_capacitance": {"max_capacitance_ff": 300.0}, "r_pull_ohm": 10000.0, "move_share_of_vdd": 0.1,
               "tables_s": {"cell_rise": [[30e-12, 200e-12], [40e-12, 210e-12]],
                            "cell_fall": [[35e-12, 260e-12], [45e-12, 270e-12]]},
               "transition_s": {"rise": 25e-12, "fall": 31e-12, "slew_ps": 5.0, "load_ff": 0.5}}
    return {"cell": "made_up_ebufn", "area_um2": 11.0, "leakage_w": {"!A&!TE_B": 5e-9, "!A&TE_B": 2e-9,
                                                                   "A&!TE_B": 3e-9, "A&TE_B": 4e-9},
            "inputs": ["A", "TE_B"], "output": "Z", "function": "(A)", "arcs": [data, enable, disable],
            "three_state": "TE_B",
            "output_capacitance_f": {"states": {"!A&TE_B": {"rise": 4.3e-15, "fall": 4.5e-15},
                                                "A&TE_B": {"rise": 5.4e-15, "fall": 4.4e-15}},
                                     "slew_ps": 100.0, "load_ff": 0.5},
            "still_toggles": [made_up_toggle("A", "TE_B", {"rise": "A&TE_B", "fall": "!A&TE_B"})]}


def timing_by_type(pin) -> dict:
    return {str(group["timing_type"]): group for group in pin.get_groups("timing")}


@pytest.mark.parametrize("swapped", [False, True])
def test_three_state_output_pin(tt_header, swapped):
    cell = made_up_three_state_cell()
    if swapped:
        states = cell["output_capacitance_f"]["states"]
        states["!A&TE_B"], states["A&TE_B"] = states["A&TE_B"], states["!A&TE_B"]
    text = liberty.library_text([cell], tt_header, "made_up", "tt")
    pin = liberty_pin(text, "made_up_ebufn", "Z")
    assert str(pin["three_state"]).strip('"') == "TE_B"
    # in pF: the largest rise (5.4 fF) and fall (4.5 fF) come from different states, and the largest mean of
    # a state's two edges is 4.9 fF
    assert (pin["rise_capacitance"], pin["fall_capacitance"]) == (pytest.approx(0.0054), pytest.approx(0.0045))
    assert pin["capacitance"] == pytest.approx(0.0049, rel=1e-9)
    # the least over the arcs (the enable's 200 fF) on the index of the whole net, with Z's smaller edge
    assert pin["max_capacitance"] == pytest.approx(0.2045, rel=1e-9)

    timings = timing_by_type(pin)
    assert sorted(timings) == ["combinational", "three_state_disable", "three_state_enable"]
    # each edge's index_2 is the run's load (0.5 and 10 fF, 200 fF for the disable) plus Z's written
    # capacitance of that edge
    for kind, last_ff in (("combinational", 10.0), ("three_state_enable", 10.0), ("three_state_disable", 200.0)):
        for name, own_ff in (("cell_rise", 5.4), ("cell_fall", 4.5)):
            index = timings[kind].get_groups(name)[0].get_array("index_2")[0]
            assert list(index) == [pytest.approx((0.5 + own_ff) * 1e-3, rel=1e-9),
                                   pytest.approx((last_ff + own_ff) * 1e-3, rel=1e-9)]
    disable = timings["three_state_disable"]
    assert str(disable["related_pin"]).strip('"') == "TE_B" and str(disable["timing_sense"]) == "positive_unate"
    # cell_rise (0->Z) and cell_fall (1->Z) at 100 ps and 200 fF, in ns
    assert disable.get_groups("cell_rise")[0].get_array("values")[1][1] == pytest.approx(0.21, rel=1e-9)
    assert disable.get_groups("cell_fall")[0].get_array("values")[1][1] == pytest.approx(0.27, rel=1e-9)
    assert disable.get_groups("rise_transition")[0].get_array("values")[0][0] == pytest.approx(0.025, rel=1e-9)
    assert disable.get_groups("fall_transition")[0].get_array("values")[0][0] == pytest.approx(0.031, rel=1e-9)
    assert str(disable.get_groups("rise_transition")[0].args[0]).strip('"') == "scalar"
    assert not disable.get_groups("internal_power")
    # the parser drops comments, so the pull resistor is read from the text
    assert re.search(r"timing_type : three_state_disable;\n\s*/\* r_pull_ohm : 10000 \*/\n", text)


def test_three_state_enable_power_with_the_disable_after_it(tt_header):
    text = liberty.library_text([made_up_three_state_cell()], tt_header, "made_up", "tt")
    pin = liberty_pin(text, "made_up_ebufn", "Z")
    groups = {str(group["when"]).strip('"'): group for group in pin.get_groups("internal_power")
              if str(group["related_pin"]).strip('"') == "TE_B"}
    assert sorted(groups) == ["!A", "A"]

    def value(when: str, name: str) -> float:
        return groups[when].get_groups(name)[0].get_array("values")[1][1]

    # 100 ps, 10 fF (2.1 times each scale), in pJ; Z switches on an enable and gives up 0.5 x C x VDD^2 of the
    # larger of its rise (5.4 fF) and fall (4.5 fF) capacitance, 8.748 fJ, and stays where it is on a disable,
    # which gives up no share of the charge coupled onto Z
    # when A: Z rises on the enable, leaving A&!TE_B (3 nW):
    #   63 fJ - 3 nW x 2.1 ns - 0.9 V x 18 fC - 8.748 fJ = 38.0457 fJ
    #   and falls to Z on the disable after it, leaving A&TE_B (4 nW): -10.5 fJ - 4 nW x 2 ns = -10.508 fJ
    # when !A: Z falls on the enable, leaving !A&!TE_B (5 nW):
    #   -6.3 fJ - 5 nW x 1.05 ns - 16.2 fJ - 8.748 fJ = -31.25325 fJ
    #   and rises to Z on the disable after it, leaving !A&TE_B (2 nW): -14.7 fJ - 2 nW x 2 ns = -14.704 fJ
    assert value("A", "rise_power") == pytest.approx(0.0380457, rel=1e-6)
    assert value("A", "fall_power") == pytest.approx(-0.010508, rel=1e-6)
    assert value("!A", "fall_power") == pytest.approx(-0.03125325, rel=1e-6)
    assert value("!A", "rise_power") == pytest.approx(-0.014704, rel=1e-6)
    # every power table on the index of the larger capacitance, a disable's too
    for when in ("A", "!A"):
        for name in ("rise_power", "fall_power"):
            index = groups[when].get_groups(name)[0].get_array("index_2")[0]
            assert list(index) == [pytest.approx(5.9e-3, rel=1e-9), pytest.approx(15.4e-3, rel=1e-9)]

    # A->Z, the same energies as the enables with A's own states
    data = next(group for group in pin.get_groups("internal_power") if str(group["related_pin"]).strip('"') == "A")
    assert data.get_groups("rise_power")[0].get_array("values")[1][1] == pytest.approx(0.0380457, rel=1e-6)
    assert data.get_groups("fall_power")[0].get_array("values")[1][1] == pytest.approx(-0.03125325, rel=1e-6)
    assert list(data.get_groups("fall_power")[0].get_array("index_2")[0]) == [pytest.approx(5.9e-3, rel=1e-9),
                                                                            pytest.approx(15.4e-3, rel=1e-9)]


@pytest.mark.parametrize("record", [None, {}, {"states": {}, "slew_ps": 100.0, "load_ff": 0.5}])
def test_three_state_record_without_its_capacitance_fails_with_one_line(tt_header, record):
    cell = made_up_three_state_cell()
    cell["output_capacitance_f"] = record
    with pytest.raises(UsherError, match=r"^made_up_ebufn: the three-state output has no capacitance with the "
                                         r"driver off$"):
        liberty.library_text([cell], tt_header, "made_up", "tt")


@pytest.mark.parametrize("rise_ff, fall_ff", [(5.4, 4.5), (4.5, 5.4)])
def test_three_state_power_tables_take_the_larger_capacitance_in_either_order(tt_header, rise_ff, fall_ff):
    cell = made_up_three_state_cell()
    cell["output_capacitance_f"]["states"] = {"A&TE_B": {"rise": rise_ff * 1e-15, "fall": fall_ff * 1e-15}}
    pin = liberty_pin(liberty.library_text([cell], tt_header, "made_up", "tt"), "made_up_ebufn", "Z")
    data = timing_by_type(pin)["combinational"]
    assert data.get_groups("cell_rise")[0].get_array("index_2")[0][0] == pytest.approx((0.5 + rise_ff) * 1e-3)
    assert data.get_groups("cell_fall")[0].get_array("index_2")[0][0] == pytest.approx((0.5 + fall_ff) * 1e-3)
    power = next(group for group in pin.get_groups("internal_power") if str(group["related_pin"]).strip('"') == "A")
    for name in ("rise_power", "fall_power"):
        assert power.get_groups(name)[0].get_array("index_2")[0][0] == pytest.approx(5.9e-3)
    # A->Z's rise at 100 ps and 10 fF: 46.7937 fJ less 0.5 x 5.4 fF x 1.8 V^2
    assert power.get_groups("rise_power")[0].get_array("values")[1][1] == pytest.approx(0.0380457, rel=1e-6)
    # the limit takes the smaller: 200 fF and 4.5 fF
    assert pin["max_capacitance"] == pytest.approx(0.2045, rel=1e-9)
