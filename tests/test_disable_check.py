"""The three_state_disable check: the Liberty reader, the point it picks, the 10 % bound and one ngspice run."""
from __future__ import annotations

import math
import re
import shutil
from functools import partial
from pathlib import Path

import pytest
from click.testing import CliRunner

from usher_wave import disable_check, kit
from usher_wave.cli import main
from usher_wave.extract import extract_cells
from usher_wave.kit import UsherError

approx = partial(pytest.approx, rel=1e-9, abs=0.0)

EBUFN2 = "sky130_fd_sc_hd__ebufn_2"
SAMPLE = Path(__file__).parent / "cases" / "three_state" / "ebufn_2_disable.lib"
NS = 1e-9
PS = 1e-12
# at 1 pF and 10 kohm, the cell's turn-off after TE_B crosses 50 % (29 ps for 1->Z, 46 ps for 0->Z) puts ngspice
# 1.5 % and 3.7 % above the hand values, whereas swapped edges would be 34 % and 58 % off
HAND_TOLERANCE = 0.05


def arc_of(text: str, tmp_path: Path) -> disable_check.DisableArc:
    path = tmp_path / "edited.lib"
    path.write_text(text)
    return disable_check.disable_arc(disable_check.read_liberty(path), EBUFN2, str(path))


def fails_with_one_line(text: str, tmp_path: Path, match: str) -> str:
    with pytest.raises(UsherError) as raised:
        arc_of(text, tmp_path)
    message = str(raised.value)
    assert "\n" not in message and re.search(match, message), message
    return message


def test_reader_takes_the_disable_arc_in_seconds_farads_and_ohms():
    arc = disable_check.disable_arc(disable_check.read_liberty(SAMPLE), EBUFN2, str(SAMPLE))
    assert (arc.pin, arc.related_pin) == ("Z", "TE_B")
    assert arc.r_pull_ohm == 10000
    assert arc.slews_s == approx((0.02 * NS, 0.5 * NS))
    assert arc.loads_f == approx((0.1e-12, 1e-12))
    assert [list(row) for row in arc.rise_s] == [approx([0.17 * NS, 1.28 * NS]), approx([0.2 * NS, 1.29 * NS])]
    assert [list(row) for row in arc.fall_s] == [approx([0.22 * NS, 1.96 * NS]), approx([0.16 * NS, 1.6 * NS])]
    assert arc.vdd_v == 1.8
    # 20 to 80 % and derate 1: the full ramp is slew / 0.6
    assert arc.ramp_over_slew == approx(1 / 0.6)


def test_reader_scales_other_units(tmp_path):
    text = SAMPLE.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"').replace(
        "capacitive_load_unit (1, pf)", "capacitive_load_unit (1, ff)")
    arc = arc_of(text, tmp_path)
    assert arc.slews_s == approx((0.02 * PS, 0.5 * PS))
    assert arc.loads_f == approx((0.1e-15, 1e-15))


def disable_part(text: str) -> tuple[str, str]:
    head, tail = text.split("timing_type : three_state_disable;")
    return head, "timing_type : three_state_disable;" + tail


def test_reader_takes_each_edge_own_capacitance_off_its_index(tmp_path):
    # fall's index read with rise's own capacitance would give 0.1 pF less 1 fF
    head, tail = disable_part(SAMPLE.read_text())
    text = head + tail.replace('index_2 ("0.104, 1.004")', 'index_2 ("0.105, 1.005")')
    fails_with_one_line(text, tmp_path, "different indices once Z's own capacitance of each edge is taken off")


def test_reader_takes_capacitance_when_the_pin_has_no_edge_of_its_own(tmp_path):
    text = SAMPLE.read_text().replace("      rise_capacitance : 0.005;\n      fall_capacitance : 0.004;\n", "")
    head, tail = disable_part(text)
    tail = tail.replace('"0.105, 1.005"', '"0.1045, 1.0045"').replace('"0.104, 1.004"', '"0.1045, 1.0045"')
    assert arc_of(head + tail, tmp_path).loads_f == approx((0.1e-12, 1e-12))


def test_reader_refuses_a_pin_without_capacitance(tmp_path):
    text = SAMPLE.read_text().replace("      capacitance : 0.0045;\n      rise_capacitance : 0.005;\n"
                                      "      fall_capacitance : 0.004;\n", "")
    fails_with_one_line(text, tmp_path, "pin Z has no capacitance")


def test_reader_refuses_an_index_at_the_pin_own_capacitance(tmp_path):
    head, tail = disable_part(SAMPLE.read_text())
    tail = tail.replace('"0.105, 1.005"', '"0.005, 1.005"').replace('"0.104, 1.004"', '"0.004, 1.004"')
    fails_with_one_line(head + tail, tmp_path, "starts at 0.005, not above Z's own capacitance")


def test_sample_point_is_the_largest_edge_difference():
    arc = disable_check.disable_arc(disable_check.read_liberty(SAMPLE), EBUFN2, str(SAMPLE))
    assert disable_check.pick_point(arc.rise_s, arc.fall_s) == (0, 1)


@pytest.mark.parametrize("rise_ps, fall_ps, point", [
    # 20 % then 50 %, and 50 % then 20 %
    ([[100.0, 100.0]], [[120.0, 150.0]], (0, 1)),
    ([[100.0, 100.0]], [[150.0, 120.0]], (0, 0)),
    # the same in the other edge and down a column
    ([[120.0], [150.0]], [[100.0], [100.0]], (1, 0)),
    ([[150.0], [120.0]], [[100.0], [100.0]], (0, 0)),
    # relative to the smaller: 100 -> 200 and 200 -> 100 are equal, so the first stands
    ([[100.0, 200.0]], [[200.0, 100.0]], (0, 0)),
    # an edge just under the 20 ps floor leaves its point out, one at the floor does not
    ([[19.99, 100.0]], [[400.0, 120.0]], (0, 1)),
    ([[100.0, 400.0]], [[120.0, 19.99]], (0, 0)),
    ([[20.0, 100.0]], [[400.0, 120.0]], (0, 0)),
    ([[-50.0, 100.0]], [[400.0, 120.0]], (0, 1)),
])
def test_pick_point(rise_ps, fall_ps, point):
    rise_s = [[value * PS for value in row] for row in rise_ps]
    fall_s = [[value * PS for value in row] for row in fall_ps]
    assert disable_check.pick_point(rise_s, fall_s) == point


def test_pick_point_fails_with_no_point_over_the_floor():
    with pytest.raises(UsherError, match="both delays at least 20 ps"):
        disable_check.pick_point([[-10 * PS, 300 * PS]], [[300 * PS, 19.99 * PS]])


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("share, passes", [(1.1001, False), (0.8999, False), (1.0999, True), (0.9001, True)])
def test_bound_just_past_10_pct_either_way(edge, share, passes):
    ngspice = {"rise": 200 * PS, "fall": 300 * PS}
    library = dict(ngspice)
    library[edge] = ngspice[edge] * share
    figures = disable_check.disable_figures(library["rise"], library["fall"], ngspice["rise"], ngspice["fall"])
    assert figures[f"disable_{edge}_error_pct"] == approx(100 * (share - 1))
    assert figures["disable_error_over_bound"] == approx(abs(share - 1) * 10)
    assert (figures["disable_error_over_bound"] <= 1) is passes


@pytest.mark.parametrize("library_rise, library_fall", [(105.0, 276.0), (92.0, 315.0)])
def test_worse_edge_sets_the_figure_in_both_orders(library_rise, library_fall):
    # 5 % and -8 %, then -8 % and 5 %
    ngspice_rise, ngspice_fall = 100.0, 300.0
    figures = disable_check.disable_figures(library_rise, library_fall, ngspice_rise, ngspice_fall)
    assert figures["disable_error_over_bound"] == approx(0.8)


@pytest.mark.parametrize("rise, fall", [(100.0, 150.0), (150.0, 100.0)])
def test_edge_difference_is_relative_to_the_smaller(rise, fall):
    assert disable_check.disable_figures(rise, fall, rise, fall)["edge_difference_pct"] == approx(50.0)


def test_non_positive_ngspice_delay_fails():
    with pytest.raises(UsherError, match="must both be positive"):
        disable_check.disable_figures(100.0, 150.0, -10.0, 150.0)


def test_missing_arc_fails(tmp_path):
    text = SAMPLE.read_text().replace("timing_type : three_state_disable;", "timing_type : three_state_enable;")
    fails_with_one_line(text, tmp_path, "no three_state_disable arcs")


def test_missing_pull_comment_fails(tmp_path):
    text = SAMPLE.read_text().replace("/* r_pull_ohm : 10000 */", "/* pulled to the opposite rail */")
    fails_with_one_line(text, tmp_path, "no r_pull_ohm comments")


def test_garbled_pull_comment_fails(tmp_path):
    text = SAMPLE.read_text().replace("/* r_pull_ohm : 10000 */", "/* r_pull_ohm : ten */")
    fails_with_one_line(text, tmp_path, "r_pull_ohm is 'ten'")


@pytest.mark.parametrize("old, new, match", [
    ('"0.17, 1.28"', '"0.17, 1.2x8"', r"'1\.2x8', not a number"),
    ('"0.17, 1.28"', '"0.17"', "row 1 has 1 values against 2"),
    ('"0.22, 1.96", \\\n            "0.16, 1.6"', '"0.22, 1.96"', "1 rows of values against 2"),
    ('"0.17, 1.28"', '"0.17, nan"', "not a finite number"),
    ("/* r_pull_ohm : 10000 */", "/* r_pull_ohm : 10000 */\n        cell_rise (x) { }", "2 cell_rise tables"),
    ("library (", "library (library", "where ',' or '\\)' belongs"),
])
def test_garbled_table_fails(tmp_path, old, new, match):
    text = SAMPLE.read_text()
    assert text.count(old) == 1
    fails_with_one_line(text.replace(old, new), tmp_path, match)


@pytest.mark.parametrize("cut", ["last_brace", "comment"])
def test_truncated_file_fails(tmp_path, cut):
    text = SAMPLE.read_text()
    text = text.rstrip()[:-1] if cut == "last_brace" else text.replace("/* r_pull_ohm : 10000 */", "/* r_pull_ohm")
    fails_with_one_line(text, tmp_path, "not closed|cannot read")


def test_missing_file_fails(tmp_path):
    with pytest.raises(UsherError, match="Liberty file not found"):
        disable_check.read_liberty(tmp_path / "absent.lib")


FAILED_MEAS = """zh_before_v         =  1.027467e+00
zl_before_v         =  2.499802e-01

Error: measure  fall_delay_s  trig(TARG) : out of interval
 meas tran fall_delay_s trig v(te_b) val=9.000000e-01 rise=1 targ v(zh) val=8.474670e-01 fall=1 failed!
"""
GOOD_MEAS = """zh_before_v         =  1.027467e+00
zl_before_v         =  2.499802e-01
fall_delay_s        =  2.188541e-10 targ=  4.355208e-10 trig=  2.166667e-10
rise_delay_s        =  1.693489e-10 targ=  3.860156e-10 trig=  2.166667e-10
"""


def test_deck_results_read_every_value():
    found = disable_check.deck_results(GOOD_MEAS, Path("d.sp"), Path("d.log"))
    assert found == {"zh_before_v": 1.027467, "zl_before_v": 0.2499802, "fall_delay_s": 2.188541e-10,
                     "rise_delay_s": 1.693489e-10}


@pytest.mark.parametrize("output, match", [
    (FAILED_MEAS, "ngspice failed on d.sp: Error: measure  fall_delay_s"),
    ("\n".join(GOOD_MEAS.splitlines()[:3]), "printed no rise_delay_s"),
    (GOOD_MEAS.replace("1.693489e-10", "nan"), "rise_delay_s = nan"),
])
def test_deck_results_fail_on_a_failed_run(output, match):
    with pytest.raises(UsherError, match=match) as raised:
        disable_check.deck_results(output, Path("d.sp"), Path("d.log"))
    assert "\n" not in str(raised.value)


def command_fails(liberty: Path, out: Path, match: str) -> None:
    result = CliRunner().invoke(main, ["disable-check", str(liberty), "--cell", EBUFN2, "-o", str(out)])
    assert result.exit_code == 1
    assert result.stderr.count("\n") == 1 and result.stdout == ""
    assert result.stderr.startswith("usher-wave: ") and re.search(match, result.stderr), result.stderr


def test_command_names_a_missing_extraction(tmp_path):
    command_fails(SAMPLE, tmp_path, re.escape(f"no extraction of {EBUFN2} at {tmp_path}/extracted/{EBUFN2}.spice"))


def test_command_fails_on_other_ports(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / f"{EBUFN2}.spice").write_text(f".subckt {EBUFN2} TE_B A VGND VNB VPB VPWR Z\n.ends\n")
    command_fails(SAMPLE, tmp_path, "ports TE_B A VGND VNB VPB VPWR Z are not A TE_B")


def test_command_fails_on_another_nom_voltage(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / f"{EBUFN2}.spice").write_text(f".subckt {EBUFN2} A TE_B VGND VNB VPB VPWR Z\n.ends\n")
    liberty = tmp_path / "other.lib"
    liberty.write_text(SAMPLE.read_text().replace("nom_voltage : 1.8;", "nom_voltage : 1.62;"))
    command_fails(liberty, tmp_path, "nom_voltage 1.62 differs from corner tt's 1.8 V")


@pytest.fixture(scope="module")
def ebufn2_out(tmp_path_factory) -> Path:
    """An -o folder with a fresh Magic extraction of ebufn_2."""
    out = tmp_path_factory.mktemp("disable_out")
    path = extract_cells(kit.get_kit(kit.DEFAULT_KIT), [EBUFN2], tmp_path_factory.mktemp("extracted"))[EBUFN2]
    (out / "extracted").mkdir()
    shutil.copy(path, out / "extracted")
    return out


def test_command_on_the_sample_matches_the_hand_values(ebufn2_out):
    lines = []
    result = disable_check.disable_check_command(kit.DEFAULT_KIT, "tt", SAMPLE, EBUFN2, ebufn2_out, lines.append)
    assert result["point"] == (0, 1)
    found = result["ngspice"]

    # once the driver lets go, Z runs from its level toward the pull rail with R C
    vdd_v, rc_s = 1.8, 10000 * 1e-12
    for delay, level_to_rail_v in ((found["fall_delay_s"], found["zh_before_v"]),
                                   (found["rise_delay_s"], vdd_v - found["zl_before_v"])):
        hand_s = math.log(level_to_rail_v / (level_to_rail_v - 0.1 * vdd_v)) * rc_s
        assert delay == pytest.approx(hand_s, rel=HAND_TOLERANCE)

    printed = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert list(printed) == ["disable_rise_error_pct", "disable_fall_error_pct", "disable_error_over_bound",
                             "edge_difference_pct", "slew_ps", "load_ff", "r_pull_ohm"]
    assert float(printed["slew_ps"]) == approx(20.0)
    assert float(printed["load_ff"]) == approx(1000.0)
    assert float(printed["r_pull_ohm"]) == 10000
    # the sample's values at this point are this deck's, rounded to 10 ps
    assert float(printed["disable_error_over_bound"]) < 0.1
    assert float(printed["edge_difference_pct"]) > 40


def test_command_fails_on_a_deck_that_ngspice_cannot_run(ebufn2_out, tmp_path):
    (tmp_path / "extracted").mkdir()
    netlist = (ebufn2_out / "extracted" / f"{EBUFN2}.spice").read_text()
    assert "sky130_fd_pr__nfet_01v8 " in netlist
    (tmp_path / "extracted" / f"{EBUFN2}.spice").write_text(netlist.replace("sky130_fd_pr__nfet_01v8 ",
                                                                           "sky130_fd_pr__nfet_nokit "))
    command_fails(SAMPLE, tmp_path, "ngspice failed on .*disable_check.sp: Error: unknown subckt")
