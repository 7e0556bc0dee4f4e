"""internal_power against the kit, and the report's error histograms."""
from __future__ import annotations

import csv
import re
import shutil
from pathlib import Path

import pytest
from click.testing import CliRunner
from pytest import approx

from usher_wave import compare, power_tables, report
from usher_wave.cli import main
from usher_wave.kit import DEFAULT_KIT, UsherError

CASES = Path(__file__).parent / "cases" / "compare"
KIT = CASES / "kit.lib"
WRITTEN = CASES / "written.lib"
LIBRARY = Path(__file__).parent.parent / "lib" / "tt" / "usher_wave__tt.lib"
INV2 = "sky130_fd_sc_hd__inv_2"
NAND2 = "sky130_fd_sc_hd__nand2_4"
EBUFN2 = "sky130_fd_sc_hd__ebufn_2"


def points_of(comparison, cell, arc) -> dict:
    return {(point.slew_ps, point.load_ff): point for point in comparison.points
            if point.cell == cell and point.arc == arc}


def arc_of(comparison, cell, arc):
    return next(found for found in comparison.arcs if found.cell == cell and found.arc == arc)


def fails(match: str, *args):
    with pytest.raises(UsherError, match=match) as raised:
        compare.compare_libraries(*args)
    assert "\n" not in str(raised.value)
    return str(raised.value)


@pytest.fixture(scope="module")
def made_up():
    return compare.compare_libraries(WRITTEN, KIT)


def test_linear_off_the_grid_and_in_the_last_interval():
    index, values = [1.0, 2.0, 5.0], [4.0, 7.0, -2.0]
    assert power_tables.linear(index, values, 1.5) == approx(5.5, rel=1e-14)
    # last interval: u = (4 - 2) / 3 = 2/3, 7 + 2/3 x (-2 - 7) = 1
    assert power_tables.linear(index, values, 4.0) == approx(1.0, rel=1e-14)
    assert power_tables.linear(index, values, 5.0) == approx(-2.0, rel=1e-14)
    for outside in (0.999, 5.001, float("nan")):
        with pytest.raises(UsherError, match="outside the table"):
            power_tables.linear(index, values, outside)
    with pytest.raises(UsherError, match="does not fit"):
        power_tables.linear(index, values[:2], 1.5)


def test_inv2_off_the_grid_in_both_axes(made_up):
    inv2 = points_of(made_up, INV2, "A-Y")
    # 10 ps, 1 fF: u = (0.01 - 0.005) / (0.05 - 0.005) = 1/9, w = (0.001 - 0.0005) / (0.002 - 0.0005) = 1/3;
    # rise 0.008, 0.011 (index_1 0.05), 0.012, 0.016 (index_2 0.002): (16 x 0.008 + 2 x 0.011 + 8 x 0.012
    # + 0.016) / 27 = 0.262/27 pJ; fall 0.009, 0.010, 0.010, 0.012: 0.256/27 pJ; sum 19.185 fJ
    point = inv2[(10.0, 1.0)]
    assert point.own_fj == approx(0.518 / 27 * 1000, rel=1e-9)
    # kit: arc 0.010 + 0.002, pin A (no when) 0.001 + 0.003: 16 fJ
    assert point.kit_fj == approx(16.0, rel=1e-9)
    assert point.error_pct == approx((0.518 / 27 * 1000 - 16) / 16 * 100, rel=1e-9)


def test_inv2_in_the_last_interval_of_both_axes(made_up):
    # 100 ps, 10 fF: u = (0.1 - 0.05) / (0.5 - 0.05) = 1/9 in the last interval of index_1,
    # w = (0.01 - 0.002) / (0.02 - 0.002) = 4/9 in the last of index_2; rise 0.016, 0.027 (index_1 0.5),
    # 0.036, 0.050 (index_2 0.02): (40 x 0.016 + 5 x 0.027 + 32 x 0.036 + 4 x 0.050) / 81 = 2.127/81 pJ;
    # fall 0.012, 0.018, 0.007, 0.013: 0.846/81 pJ; sum 2.973/81 pJ = 36.70 fJ
    point = points_of(made_up, INV2, "A-Y")[(100.0, 10.0)]
    assert point.own_fj == approx(2.973 / 81 * 1000, rel=1e-9)
    # kit: 0.024 - 0.002 and pin A 0.002 + 0.0035: 27.5 fJ
    assert point.kit_fj == approx(27.5, rel=1e-9)
    # a swap of the written axes would read 0.05 in load and 0.01 in slew, outside the tables
    assert point.error_pct == approx((2.973 / 81 * 1000 - 27.5) / 27.5 * 100, rel=1e-9)


def test_kit_points_outside_the_written_range_are_counted_and_left_out(made_up):
    inv2 = arc_of(made_up, INV2, "A-Y")
    # slew 1000 ps lies past the written 500 ps and load 100 fF past 20 fF: 3 + 3 - 1 points
    assert (len(inv2.points), inv2.outside) == (4, 5)
    assert sorted(points_of(made_up, INV2, "A-Y")) == [(10.0, 1.0), (10.0, 10.0), (100.0, 1.0), (100.0, 10.0)]
    nand_b = arc_of(made_up, NAND2, "B-Y")
    assert (len(nand_b.points), nand_b.outside) == (1, 3)
    assert (len(made_up.points), made_up.outside) == (9, 8)
    assert compare.summary(made_up) == {"internal_power_median_error_pct": approx(
        compare.median_abs_pct(made_up.points)), "internal_power_points": 9, "internal_power_outside": 8}


def test_pin_power_counted_where_its_when_holds(made_up):
    # A-Y, side state B = 1: the kit's pin A has no when and is counted; the written pin A's !B is not.
    # 1000 ps, 100 fF: u = (1.0 - 0.5) / 1.5 = 1/3, w = (0.1 - 0.05) / 0.15 = 1/3; rise 0.170, 0.200, 0.450,
    # 0.500: (4 x 0.170 + 2 x 0.200 + 2 x 0.450 + 0.500) / 9 = 2.48/9; fall -0.110, -0.090, -0.320, -0.300:
    # -1.56/9; own 0.92/9 pJ = 102.22 fJ. Kit 0.330 - 0.240 + pin A (-0.011 + 0.016) = 95 fJ.
    point = points_of(made_up, NAND2, "A-Y")[(1000.0, 100.0)]
    assert point.own_fj == approx(0.92 / 9 * 1000, rel=1e-9)
    assert point.kit_fj == approx(95.0, rel=1e-9)
    # B-Y, side state A = 1: the written pin B's when A holds and is counted; the kit's !A is not.
    # 10 ps, 1 fF: u = w = 0.005 / 0.495 = 1/99 on the 2 x 2 arc; pin B u = 0.005 / 1.995 = 1/399
    u = w = 1 / 99
    rise = (1 - u) * (1 - w) * 0.021 + u * (1 - w) * 0.035 + (1 - u) * w * 0.160 + u * w * 0.175
    fall = (1 - u) * (1 - w) * 0.007 + u * (1 - w) * 0.011 + (1 - u) * w * -0.125 + u * w * -0.115
    pin_b = 0.001 + 0.002 / 399 + 0.002 + 0.003 / 399
    point = points_of(made_up, NAND2, "B-Y")[(10.0, 1.0)]
    assert point.own_fj == approx((rise + fall + pin_b) * 1000, rel=1e-9)
    assert point.kit_fj == approx(27.0, rel=1e-9)
    assert (arc_of(made_up, NAND2, "A-Y").own_pins, arc_of(made_up, NAND2, "A-Y").kit_pins) == ("-", "A")
    assert (arc_of(made_up, NAND2, "B-Y").own_pins, arc_of(made_up, NAND2, "B-Y").kit_pins) == ("B[A]", "-")


def test_when_rule():
    assert power_tables.holds((), {}, "x")
    assert power_tables.holds(power_tables.parse_when("A&!B", "x"), {"A": 1, "B": 0}, "x")
    assert not power_tables.holds(power_tables.parse_when("!B", "x"), {"B": 1}, "x")
    with pytest.raises(UsherError, match="names C, whose level the arc does not set"):
        power_tables.holds(power_tables.parse_when("C", "x"), {"B": 1}, "x")
    for text in ("A|B", "", "A&!A"):
        with pytest.raises(UsherError):
            power_tables.parse_when(text, "x")


def test_order_of_cells_arcs_and_pins_changes_nothing(made_up):
    reordered = compare.compare_libraries(CASES / "written_reordered.lib", KIT)
    assert sorted(reordered.points, key=repr) == sorted(made_up.points, key=repr)
    assert compare.summary(reordered) == compare.summary(made_up)
    assert compare.worst(reordered.points) == compare.worst(made_up.points)


def test_worst_and_median_in_both_orders():
    small = compare.Point(INV2, "A-Y", 10.0, 1.0, 140.0, 100.0)       # +40 %
    large = compare.Point(NAND2, "A-Y", 20.0, 2.0, 55.0, 100.0)       # -45 %
    middle = compare.Point(NAND2, "B-Y", 30.0, 3.0, 110.0, 100.0)     # +10 %
    for points in ([small, large, middle], [middle, large, small], [large, small, middle]):
        assert compare.worst(points) == large
        assert compare.median_abs_pct(points) == approx(40.0, rel=1e-12)
        assert compare.median_pct(points) == approx(10.0, rel=1e-12)
    # under 1 fJ the error is taken over the floor
    assert compare.Point(INV2, "A-Y", 1.0, 1.0, 0.3, 0.1).error_pct == approx(20.0, rel=1e-12)


def figures_of(lines) -> dict:
    found = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


@pytest.mark.parametrize("case, median", [("median_past.lib", 30.5), ("median_under.lib", 29.5)])
def test_median_just_past_and_just_under_30(tmp_path, case, median):
    lines = []
    compare.run_comparison(CASES / case, CASES / "median_kit.lib", "tt", tmp_path, lines.append)
    figures = figures_of(lines)
    # +10, -30.5 (or -29.5), +30.5 (or +29.5) and +50 %: the two middle magnitudes are the median
    assert figures["internal_power_median_error_pct"] == approx(median, rel=1e-9)
    assert (figures["internal_power_median_error_pct"] > 30) == (median > 30)
    assert figures["internal_power_points"] == 4 and figures["internal_power_outside"] == 0
    assert list(figures_of(lines[-3:])) == ["internal_power_median_error_pct", "internal_power_points",
                                            "internal_power_outside"]


def test_units_are_read_from_each_header():
    in_pj = compare.compare_libraries(CASES / "median_past.lib", CASES / "median_kit.lib")
    in_fj = compare.compare_libraries(CASES / "median_past_ff.lib", CASES / "median_kit.lib")
    assert [(point.slew_ps, point.load_ff, point.own_fj) for point in in_fj.points] == [
        (approx(point.slew_ps), approx(point.load_ff), approx(point.own_fj, rel=1e-12)) for point in in_pj.points]
    assert compare.worst(in_fj.points).error_pct == approx(50.0, rel=1e-9)


def test_three_state_arcs_are_matched_by_when():
    comparison = compare.compare_libraries(CASES / "three_state_written.lib", CASES / "three_state_kit.lib")
    assert [arc.arc for arc in comparison.arcs] == ["A-Z", "TE_B-Z when !A", "TE_B-Z when A"]
    for arc, error in (("TE_B-Z when A", 10.0), ("TE_B-Z when !A", -10.0)):
        assert [point.error_pct for point in points_of(comparison, EBUFN2, arc).values()] == [approx(error)] * 4
    # A-Z with TE_B at 0: the written pin A's when TE_B does not hold; the kit's pin A counts.
    # 1000 ps, 1 fF: kit 0.012 + 0.004 + 0.005 + 0.007 = 28 fJ against own 0.019 + 0.008 = 27 fJ
    point = points_of(comparison, EBUFN2, "A-Z")[(1000.0, 1.0)]
    assert (point.own_fj, point.kit_fj) == (approx(27.0), approx(28.0))
    assert [point.error_pct for point in points_of(comparison, EBUFN2, "A-Z").values()] == [
        approx(0.0, abs=1e-9), approx(0.0, abs=1e-9), approx(-100 / 28), approx(0.0, abs=1e-9)]


def test_an_arc_the_kit_lacks_fails(tmp_path):
    kit = tmp_path / "kit.lib"
    text = (CASES / "three_state_kit.lib").read_text()
    assert text.count('        when : "!A";\n') == 1
    kit.write_text(text.replace('        when : "!A";\n', ""))
    fails(rf"{re.escape(str(kit))}, cell {EBUFN2}: no internal_power for arc TE_B-Z when !A",
          CASES / "three_state_written.lib", kit)


def test_a_cell_the_kit_lacks_fails(tmp_path):
    kit = tmp_path / "kit.lib"
    kit.write_text((CASES / "median_kit.lib").read_text())
    fails(rf"{re.escape(str(kit))} has no cell {NAND2}", WRITTEN, kit)


def test_missing_libraries_fail(tmp_path):
    fails(rf"Liberty file not found: {re.escape(str(tmp_path / 'absent.lib'))}", WRITTEN, tmp_path / "absent.lib")
    fails("Liberty file not found", tmp_path / "absent.lib", KIT)


GARBLED = [
    # a pin's closing brace left out: the cell swallows the next one
    ('          values ("0.003, 0.0035, 0.005");\n        }\n      }\n    }\n',
     '          values ("0.003, 0.0035, 0.005");\n        }\n      }\n', INV2,
     "closes on line 109 and 'the end of the file' follows"),
    # an extra close: the pin Y that follows lies outside the cell
    ('          values ("0.003, 0.0035, 0.005");\n        }\n      }\n    }\n',
     '          values ("0.003, 0.0035, 0.005");\n        }\n      }\n    }\n    }\n', INV2,
     "closes on line 31 and 'pin' follows"),
    ('values ("0.022, 0.310", "0.044, 0.340");', 'values ("0.022, 0.310", "0.044, 0.340";', NAND2,
     "near line 100: unexpected ';'"),
    ('values ("0.020, 0.300", "0.040, 0.330");', 'values ("0.020, 0.300", "0.040");', NAND2,
     "3 values for an index of 2 x 2"),
    ('values ("0.010, 0.020, 0.150", \\', 'values ("0.010, 0.020, zero", \\', INV2, "could not convert|zero"),
    ('          index_1 ("0.01, 1.0");\n          index_2 ("0.001, 0.1");\n          values ("0.020',
     '          index_1 ("1.0, 0.01");\n          index_2 ("0.001, 0.1");\n          values ("0.020', NAND2,
     "index_1 does not rise"),
    ('rise_power ("power_outputs_1") {\n          index_1 ("0.01, 1.0");\n          index_2 ("0.001, 0.1");\n'
     '          values ("0.022', 'rise_power ("del_1_7_7") {\n          index_1 ("0.01, 1.0");\n'
     '          index_2 ("0.001, 0.1");\n          values ("0.022', NAND2,
     "power_lut_template 'del_1_7_7' is not in the header"),
]


@pytest.mark.parametrize("old, new, cell, match", GARBLED,
                         ids=["missing-brace", "extra-brace", "unclosed-values", "short-row", "word", "falling-index",
                              "template"])
def test_garbled_kit_fails_naming_file_and_cell(tmp_path, old, new, cell, match):
    text = KIT.read_text()
    assert text.count(old) == 1
    kit = tmp_path / "kit.lib"
    kit.write_text(text.replace(old, new))
    message = fails(match, WRITTEN, kit)
    assert message.startswith(f"garbled Liberty {kit}, cell {cell}")


def test_garbled_written_library_and_an_unclosed_last_cell_fail(tmp_path):
    written = tmp_path / "written.lib"
    text = WRITTEN.read_text()
    written.write_text(text.rstrip()[:-1])
    message = fails("is not closed|'the end of the file' follows", written, KIT)
    assert message.startswith(f"garbled Liberty {written}, cell {NAND2}")
    written.write_bytes(b"\xff\xfe" + text.encode())
    fails("not text", written, KIT)


def test_swapped_template_variables_fail(tmp_path):
    written = tmp_path / "written.lib"
    text = WRITTEN.read_text()
    old = ("  power_lut_template (\"usher_power_2x2\") {\n    variable_1 : input_transition_time;\n"
           "    variable_2 : total_output_net_capacitance;")
    assert text.count(old) == 1
    written.write_text(text.replace(old, "  power_lut_template (\"usher_power_2x2\") {\n    variable_1 : "
                                         "total_output_net_capacitance;\n    variable_2 : input_transition_time;"))
    fails("template 'usher_power_2x2' has variables total_output_net_capacitance, input_transition_time", written,
          KIT)


@pytest.fixture(scope="module")
def real():
    return compare.compare_libraries(LIBRARY, compare.kit_liberty(DEFAULT_KIT, "tt"))


def test_one_point_of_the_committed_library_by_hand(real):
    # inv_2 A->Y at the kit's grid point 0.05313293 ns, 0.004359577 pF (row 3, column 3 of its index).
    # The written index_1 brackets it by 0.020809 and 0.05384, index_2 by 0.003171 and 0.0053754:
    # u = (0.05313293 - 0.020809) / (0.05384 - 0.020809) = 0.97859375, w = (0.004359577 - 0.003171) /
    # (0.0053754 - 0.003171) = 0.53918390.
    # rise_power 0.0170319, 0.01663766 (index_1 0.05384), 0.02084066, 0.02036216 (index_2 0.0053754) pJ:
    # 0.01865526 pJ; fall_power -0.007697124, -0.008261412, -0.01105516, -0.01158874 pJ: -0.01004373 pJ;
    # own 0.00861153 pJ = 8.61153 fJ. The kit's rise_power 0.0190767 and fall_power -0.0113878 pJ at that
    # point, and no internal_power on pin A: 0.0076889 pJ = 7.6889 fJ. Error +12.00 %.
    u = (0.05313293 - 0.020809) / (0.05384 - 0.020809)
    w = (0.004359577 - 0.003171) / (0.0053754 - 0.003171)
    rise = (1 - u) * (1 - w) * 0.0170319 + u * (1 - w) * 0.01663766 + (1 - u) * w * 0.02084066 + u * w * 0.02036216
    fall = ((1 - u) * (1 - w) * -0.007697124 + u * (1 - w) * -0.008261412 + (1 - u) * w * -0.01105516
            + u * w * -0.01158874)
    point = next(point for point in real.points if point.cell == INV2 and point.arc == "A-Y"
                 and abs(point.slew_ps - 53.13293) < 1e-6 and abs(point.load_ff - 4.359577) < 1e-6)
    assert point.own_fj == approx((rise + fall) * 1000, rel=1e-9)
    assert point.kit_fj == approx((0.0190767 - 0.0113878) * 1000, rel=1e-9)
    assert point.error_pct == approx(12.0, abs=0.01)


def test_kit_power_command_on_the_committed_library(tmp_path):
    result = CliRunner().invoke(main, ["kit-power", str(LIBRARY), "--corner", "tt", "-o", str(tmp_path)])
    assert result.exit_code == 0, result.output
    lines = result.output.splitlines()
    figures = figures_of(lines)
    assert set(figures) == {"internal_power_median_error_pct", "internal_power_points", "internal_power_outside"}
    assert all(line.startswith("#") for line in lines if line not in lines[-3:])
    with open(tmp_path / "report" / "tt" / "internal_power_kit.csv", newline="") as file:
        rows = list(csv.DictReader(file))
    assert tuple(rows[0]) == compare.CSV_COLUMNS
    assert len(rows) == figures["internal_power_points"]


def test_kit_power_command_fails_in_one_line(tmp_path):
    result = CliRunner().invoke(main, ["kit-power", str(tmp_path / "absent.lib"), "-o", str(tmp_path)])
    assert result.exit_code == 1
    assert result.stderr == f"usher-wave: Liberty file not found: {tmp_path / 'absent.lib'}\n"
    result = CliRunner().invoke(main, ["--kit", "nokit", "kit-power", str(LIBRARY), "-o", str(tmp_path)])
    assert result.exit_code == 1 and "unknown kit 'nokit'" in result.stderr


def test_reference_errors_by_hand():
    errors = report.reference_errors(CASES / "reference.tt.csv")
    # (110 - 100) / 100, (45 - 50) / 50, (84 - 80) / 80 and, on a negative kit delay, (-12 + 10) / -10
    assert errors["delay"] == [approx(10.0), approx(-10.0), approx(5.0), approx(20.0)]
    assert errors["slew"] == [approx(5.0), approx(-10.0)]


def test_histograms_are_written(tmp_path):
    lines = []
    written = report.write_histograms(tmp_path, {**report.reference_errors(CASES / "reference.tt.csv"),
                                                 "internal_power": [30.0, -10.0, 5.0]}, lines.append)
    assert written["delay"]["median_pct"] == approx(7.5) and written["delay"]["count"] == 4
    assert written["slew"]["median_pct"] == approx(-2.5) and written["slew"]["median_abs_pct"] == approx(7.5)
    assert written["internal_power"]["median_abs_pct"] == approx(10.0)
    for name in ("delay", "slew", "internal_power"):
        assert (tmp_path / f"{name}_error_histogram.png").read_bytes()[:4] == b"\x89PNG"
    assert len(lines) == 3 and lines[0].startswith("delay error: median +7.50 %")


@pytest.mark.parametrize("text, match", [
    (None, r"line 3: own_ps '45\.1\.2'"),
    ("cell,arc,table,own_ps,kit_ps\n", "line 1: the columns are not"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\nx,A-Y,combinational,cell_rise,0 0,1\n", "line 2: 6 fields"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\nx,A-Y,combinational,cell_rise,0 0,1,0\n",
     "line 2: .*no relative"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\nx,A-Y,combinational,cell_rise,0 0,1,2\n",
     "no rise_transition or fall_transition row"),
    ("", "line 1: the columns are not"),
], ids=["case-file", "columns", "short-row", "zero-kit", "no-slew", "empty"])
def test_garbled_reference_fails(tmp_path, text, match):
    path = CASES / "reference_garbled.tt.csv" if text is None else tmp_path / "reference.tt.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(UsherError, match=match) as raised:
        report.reference_errors(path)
    message = str(raised.value)
    assert "\n" not in message and message.startswith(f"garbled reference CSV {path}")
    assert message.endswith("it is written by `signoff run signoff/usher-wave.toml`")


def test_report_histograms_command(tmp_path):
    result = CliRunner().invoke(main, ["report", "--corner", "tt", "--histograms", "-o", str(tmp_path)])
    assert result.exit_code == 1
    reference = tmp_path / "signoff" / "usher-wave" / "models" / "reference.tt.csv"
    assert result.stderr == (f"usher-wave: reference CSV not found: {reference}; it is written by "
                             "`signoff run signoff/usher-wave.toml`\n")
    reference.parent.mkdir(parents=True)
    shutil.copy(CASES / "reference.tt.csv", reference)
    (tmp_path / "lib" / "tt").mkdir(parents=True)
    shutil.copy(LIBRARY, tmp_path / "lib" / "tt" / "usher_wave__tt.lib")
    result = CliRunner().invoke(main, ["report", "--corner", "tt", "--histograms", "-o", str(tmp_path)])
    assert result.exit_code == 0, result.output
    for name in ("delay", "slew", "internal_power"):
        path = tmp_path / "report" / "tt" / f"{name}_error_histogram.png"
        assert path.is_file() and f"-> {path}" in result.output
    assert "delay error: median +7.50 %, median |error| 10.00 %, 4 points" in result.output
    assert not (tmp_path / "runs").exists()


def test_no_kit_point_inside_the_written_tables_fails(tmp_path):
    written = tmp_path / "written.lib"
    text = (CASES / "median_past.lib").read_text()
    assert text.count('index_1 ("0.01, 0.1");') == 2
    written.write_text(text.replace('index_1 ("0.01, 0.1");', 'index_1 ("2.0, 3.0");'))
    lines = []
    with pytest.raises(UsherError, match=r"no grid point of the kit's internal_power .* \(4 outside\)"):
        compare.run_comparison(written, CASES / "median_kit.lib", "tt", tmp_path, lines.append)
    assert lines == [] and not (tmp_path / "report").exists()


def test_kit_power_output_folder_is_checked_first(tmp_path):
    blocker = tmp_path / "a_file"
    blocker.write_text("not a folder\n")
    result = CliRunner().invoke(main, ["kit-power", str(LIBRARY), "-o", str(blocker / "out")])
    assert result.exit_code == 1
    assert result.stderr == f"usher-wave: output folder {blocker / 'out'} cannot be written: Not a directory\n"
