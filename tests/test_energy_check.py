"""rise_power and fall_power against the supply energy of each whole edge: the cases, the bound, the deck's
figures and runs of the command."""
from __future__ import annotations

import importlib.util
import shutil
from pathlib import Path

import pytest
from click.testing import CliRunner

from usher_wave import energy_check
from usher_wave.cli import main
from usher_wave.energy_check import Case, Comparison
from usher_wave.header import read_header
from usher_wave.kit import DEFAULT_KIT, UsherError, get_corner, get_kit
from usher_wave.power_tables import read_library

CASES = Path(__file__).parent / "cases"
BENCH_CASES = CASES / "energy_check.csv"
# buf_8, clkbuf_4 and ebufn_2 of the library as committed at 170ad7e, whose windows end when the output settles
# and whose disables take a load share; the check must fail on it
LIBRARY = CASES / "energy_check" / "buf_8_clkbuf_4_ebufn_2_tt.lib"
# the same cells as `usher-wave lib` writes them now
WHOLE_EDGE = CASES / "energy_check" / "buf_8_clkbuf_4_ebufn_2_tt_whole_edge.lib"
RUN_CASES = CASES / "energy_check" / "cases.csv"
BUF8 = "sky130_fd_sc_hd__buf_8"
EBUFN2 = "sky130_fd_sc_hd__ebufn_2"
FJ = 1e-15
HEADER_ROW = ",".join(energy_check.COLUMNS)


def cases_text(*rows: str) -> str:
    return "\n".join((HEADER_ROW, *rows)) + "\n"


def read_text(text: str, tmp_path: Path) -> list[Case]:
    path = tmp_path / "cases.csv"
    path.write_text(text)
    return energy_check.read_cases(path)


def test_bench_cases_read():
    cases = energy_check.read_cases(BENCH_CASES)
    assert len(cases) == 11
    disable = cases[-1]
    assert (disable.cell, disable.pin, disable.first_edge, disable.side) == (EBUFN2, "TE_B", "fall", (("A", 0),))
    assert (disable.slew_ps, disable.load_ff, disable.output_edges) == (5.0, 135.4, ("fall", "0Z"))


GOOD_ROW = f"buf_8_slow,{BUF8},A,rise,,1500,62.553,rise fall"


@pytest.mark.parametrize("text, match", [
    ("name,cell,pin\n" + GOOD_ROW, "the header row is not"),
    (cases_text(), "no cases"),
    (cases_text(GOOD_ROW + ",extra"), "9 fields, not 8"),
    (cases_text(GOOD_ROW.replace(BUF8, "nokit_inv_1")), "'nokit_inv_1' is not one that usher-wave characterises"),
    (cases_text(GOOD_ROW.replace(",A,", ",B,", 1)), "'B' is not an input of"),
    (cases_text(GOOD_ROW.replace(",rise,", ",up,", 1)), "first_edge 'up' is not rise or fall"),
    (cases_text(GOOD_ROW.replace("rise fall", "rise 2Z")), "output_edges 'rise 2Z' is not two of"),
    (cases_text(GOOD_ROW.replace("rise fall", "rise")), "output_edges 'rise' is not two of"),
    (cases_text(GOOD_ROW.replace(",1500,", ",1.5ns,")), "slew_ps must be a number, not '1.5ns'"),
    (cases_text(GOOD_ROW.replace(",62.553,", ",-62.553,")), "load_ff must be positive, not -62.553"),
    (cases_text(GOOD_ROW.replace(",,", ",A=1,")), "holds A, where .* has no other input to hold"),
    (cases_text(GOOD_ROW, GOOD_ROW), "case name 'buf_8_slow' is empty or used before"),
    (cases_text(f"e,{EBUFN2},TE_B,fall,,5,135.4,fall 0Z"), "holds no pin, where .* has A to hold"),
    (cases_text(f"e,{EBUFN2},TE_B,fall,A=2,5,135.4,fall 0Z"), "is not a list of distinct PIN=0 or PIN=1"),
    (cases_text(f"e,{EBUFN2},TE_B,fall,A=1 A=0,5,135.4,fall 0Z"), "is not a list of distinct PIN=0 or PIN=1"),
])
def test_garbled_cases_fail_with_one_line(tmp_path, text, match):
    with pytest.raises(UsherError, match=match) as raised:
        read_text(text, tmp_path)
    assert "\n" not in str(raised.value)


def test_missing_cases_file_fails(tmp_path):
    with pytest.raises(UsherError, match="cases file not found"):
        energy_check.read_cases(tmp_path / "none.csv")


def comparison(written_fj: float, ngspice_fj: float, output_edge: str = "fall", case: str = "c") -> Comparison:
    return Comparison(case, BUF8, "A", "", output_edge, energy_check.ENTRIES[output_edge], 1500.0, 10.0,
                      written_fj * FJ, ngspice_fj * FJ)


@pytest.mark.parametrize("written_fj, ngspice_fj, inside", [
    # 5 % of 100 fJ is 5 fJ
    (105.01, 100.0, False), (104.99, 100.0, True), (94.99, 100.0, False), (95.01, 100.0, True),
    # 5 % of -100 fJ is 5 fJ too
    (-105.01, -100.0, False), (-104.99, -100.0, True),
    # below 10 fJ the 0.5 fJ floor holds
    (2.501, 2.0, False), (2.499, 2.0, True), (-1.501, -1.0, False), (-1.499, -1.0, True),
])
def test_bound_is_5_pct_or_half_a_fj(written_fj, ngspice_fj, inside):
    assert (comparison(written_fj, ngspice_fj).error_over_bound <= 1) == inside


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_is_the_largest_error_over_bound_of_its_kind(reverse):
    found = [comparison(1.0, 1.2, "rise", "small"), comparison(3.0, 1.0, "fall", "large"),
             comparison(-5.0, -4.0, "1Z", "disable_large"), comparison(-5.0, -4.9, "0Z", "disable_small")]
    if reverse:
        found.reverse()
    assert energy_check.worst(found, True).case == "large"
    assert energy_check.worst(found, False).case == "disable_large"


def test_worst_fails_without_a_disable():
    with pytest.raises(UsherError, match="the cases hold no disable"):
        energy_check.worst([comparison(1.0, 1.0)], False)


def test_internal_energy_by_hand():
    energies = {"supply_j": 10.0 * FJ, "leakage_w": 1e-6, "window_s": 2e-9}
    # 10 fJ - 1 uW x 2 ns = 8 fJ; a driven edge gives up 1/2 x 2 fF x (1.8 V)^2 = 3.24 fJ more, a disable none
    assert energy_check.internal_j(energies, "rise", 2.0, 1.8) == pytest.approx(4.76 * FJ, rel=1e-12)
    assert energy_check.internal_j(energies, "fall", 2.0, 1.8) == pytest.approx(4.76 * FJ, rel=1e-12)
    assert energy_check.internal_j(energies, "1Z", 2.0, 1.8) == pytest.approx(8.0 * FJ, rel=1e-12)
    assert energy_check.internal_j(energies, "0Z", 2.0, 1.8) == pytest.approx(8.0 * FJ, rel=1e-12)


def measures(**changes) -> dict:
    # a buffer whose output rises over the first half and falls over the second, 100 uA still flowing early
    found = {"first_vpwr_c": -50e-15, "first_vpb_c": -1e-15, "first_rest_vpwr_a": -2e-9, "first_rest_vpb_a": 0.0,
             "first_early_vpwr_a": -2e-9, "first_early_vpb_a": 0.0, "first_start_v": 0.0, "first_end_v": 1.8,
             "second_vpwr_c": -5e-15, "second_vpb_c": 0.0, "second_rest_vpwr_a": -1e-9, "second_rest_vpb_a": 0.0,
             "second_early_vpwr_a": -1e-9, "second_early_vpb_a": 0.0, "second_start_v": 1.8, "second_end_v": 0.0}
    found.update(changes)
    return found


VALUES = {"vdd_v": "1.8", "t_first_s": "1e-10", "t_second_s": "5.1e-09", "t_end_s": "1.01e-08",
          "output_edges": "rise fall"}


def printed(found: dict) -> str:
    return "\n".join(f"{name} = {value:.6e}" for name, value in found.items()) + "\n"


def test_half_energies_read_the_supplies_and_signs(tmp_path):
    energies = energy_check.half_energies(printed(measures()), tmp_path / "d.sp", tmp_path / "d.log", VALUES)
    # a supply that delivers reads negative: 1.8 V x 51 fC and 1.8 V x 5 fC over 5 ns windows
    assert energies["first"] == pytest.approx({"supply_j": 91.8 * FJ, "leakage_w": 3.6e-9, "window_s": 5e-9})
    assert energies["second"] == pytest.approx({"supply_j": 9.0 * FJ, "leakage_w": 1.8e-9, "window_s": 5e-9})


@pytest.mark.parametrize("changes, edges, match", [
    ({"first_end_v": 1.78}, "rise fall", "from 0.0000 V to 1.7800 V over the first half, not a whole rise"),
    ({"second_start_v": 1.7}, "rise fall", "from 1.7000 V to 0.0000 V over the second half, not a whole fall"),
    # a disable from 1.8 V that lets Z drift 0.19 V, over 10 % of VDD
    ({"second_end_v": 1.61}, "rise 1Z", "not a 1Z disable that leaves it within 10 % of VDD"),
    ({"second_end_v": 0.19}, "fall 0Z", "not a 0Z disable"),
    # 3 nA over the last tenth of the hold, x 1.8 V x 5 ns = 0.027 fJ, then 6 nA = 0.054 fJ, past 0.05 fJ
    ({"first_early_vpwr_a": -8e-9}, "rise fall", "moved 6e-09 A over the last 10 % of the first half's hold"),
    ({"second_early_vpb_a": 6e-9}, "rise fall", "moved -6e-09 A over the last 10 % of the second half's hold"),
])
def test_unsettled_or_wrong_halves_fail(tmp_path, changes, edges, match):
    found = measures(**changes)
    if edges == "rise 1Z":
        found.update(second_start_v=1.8, second_end_v=changes["second_end_v"])
    if edges == "fall 0Z":
        found.update(first_start_v=1.8, first_end_v=0.0, second_start_v=0.0, second_end_v=changes["second_end_v"])
    with pytest.raises(UsherError, match=match):
        energy_check.half_energies(printed(found), tmp_path / "d.sp", tmp_path / "d.log",
                                   dict(VALUES, output_edges=edges))


def test_a_tail_just_inside_the_limit_passes(tmp_path):
    # 5.5 nA x 1.8 V x 5 ns = 0.0495 fJ
    found = measures(first_early_vpwr_a=-7.5e-9)
    energy_check.half_energies(printed(found), tmp_path / "d.sp", tmp_path / "d.log", VALUES)


def test_a_disable_that_stays_within_10_pct_passes(tmp_path):
    found = measures(second_start_v=1.8, second_end_v=1.63)
    energies = energy_check.half_energies(printed(found), tmp_path / "d.sp", tmp_path / "d.log",
                                          dict(VALUES, output_edges="rise 1Z"))
    assert set(energies) == {"first", "second"}


def test_missing_measure_fails(tmp_path):
    found = measures()
    del found["second_vpb_c"]
    with pytest.raises(UsherError, match="ngspice printed no second_vpb_c"):
        energy_check.half_energies(printed(found), tmp_path / "d.sp", tmp_path / "d.log", VALUES)


@pytest.fixture(scope="module")
def library_header():
    return read_header(LIBRARY)


def test_entries_of_the_cut_library(library_header):
    cases = [case for case in energy_check.read_cases(BENCH_CASES) if case.cell != "sky130_fd_sc_hd__nand2_4"]
    nets, written = energy_check.library_entries(LIBRARY, library_header, cases)
    # ebufn_2's tables are read at the load plus Z's larger capacitance, 5.370208 fF
    assert nets["buf_8_slow_62ff"] == 62.553
    assert nets["ebufn_2_disable_not_a_fast_135ff"] == pytest.approx(140.770208, rel=1e-12)
    # grid points of the library, in pJ
    assert written["buf_8_slow_62ff", "second"] == ("", pytest.approx(-0.03289196e-12, rel=1e-6))
    assert written["buf_8_slow_62ff", "first"] == ("", pytest.approx(0.1491274e-12, rel=1e-6))
    # 0->Z is the rise_power of the group when !A, 1->Z the fall_power of the group when A
    assert written["ebufn_2_disable_not_a_fast_135ff", "second"] == ("!A", pytest.approx(-0.007017925e-12, rel=1e-6))
    assert written["ebufn_2_disable_a_fast_135ff", "second"] == ("A", pytest.approx(-0.005330875e-12, rel=1e-6))
    assert written["ebufn_2_enable_not_a_slow_17ff", "first"][0] == "!A"
    # 43.1825 fF lies halfway between the grid's 23.812 and 62.553 fF at 1.5 ns: (0.02911917 - 0.03289196) / 2 pJ
    assert written["buf_8_slow_43ff", "second"][1] == pytest.approx(-0.001886395e-12, rel=1e-5)


def one_case(tmp_path: Path, row: str) -> list[Case]:
    return read_text(cases_text(row), tmp_path)


@pytest.mark.parametrize("net_share, inside", [(0.9e-6, True), (3e-6, False)])
def test_a_net_just_past_the_last_index(tmp_path, library_header, net_share, inside):
    # index_2 ends at 0.1407702 pF, written to 7 digits, so a net within a millionth past it lies on it
    load_ff = 140.7702 * (1 + net_share) - 5.370208
    cases = one_case(tmp_path, f"e,{EBUFN2},TE_B,fall,A=0,5,{load_ff:.9g},fall 0Z")
    if inside:
        nets, written = energy_check.library_entries(LIBRARY, library_header, cases)
        assert written["e", "second"][1] == pytest.approx(-0.007017925e-12, rel=1e-6)
    else:
        with pytest.raises(UsherError, match="140.771 fF lie outside its fall_power"):
            energy_check.library_entries(LIBRARY, library_header, cases)


def test_a_cell_missing_from_the_library_fails(tmp_path, library_header):
    cases = one_case(tmp_path, "i,sky130_fd_sc_hd__inv_2,A,rise,,100,10,fall rise")
    with pytest.raises(UsherError, match="no cell sky130_fd_sc_hd__inv_2, which the cases run"):
        energy_check.library_entries(LIBRARY, library_header, cases)


def test_a_library_with_two_groups_of_one_state_fails(tmp_path):
    library = tmp_path / "two_when_a.lib"
    library.write_text(LIBRARY.read_text().replace('when : "!A";', 'when : "A";'))
    cases = one_case(tmp_path, f"e,{EBUFN2},TE_B,fall,A=0,5,135.4,fall 0Z")
    with pytest.raises(UsherError, match="arc TE_B-Z when A has two internal_power groups"):
        energy_check.library_entries(library, read_header(library), cases)


def test_command_names_a_missing_extraction(tmp_path):
    result = CliRunner().invoke(main, ["energy-check", str(LIBRARY), str(RUN_CASES), "-o", str(tmp_path)])
    assert result.exit_code == 1 and result.stdout == ""
    assert result.stderr.count("\n") == 1
    assert f"no extraction of {BUF8}" in result.stderr


def test_command_refuses_another_corner_voltage(tmp_path):
    library = tmp_path / "low.lib"
    library.write_text(LIBRARY.read_text().replace("voltage : 1.8;", "voltage : 1.7;")
                       .replace("nom_voltage : 1.8;", "nom_voltage : 1.7;"))
    (tmp_path / "extracted").mkdir()
    result = CliRunner().invoke(main, ["energy-check", str(library), str(RUN_CASES), "-o", str(tmp_path)])
    assert result.exit_code == 1 and "the library runs at 1.7 V, corner tt at 1.8 V" in result.stderr


@pytest.fixture(scope="module")
def library_run(extracted, tmp_path_factory) -> dict:
    out = tmp_path_factory.mktemp("energy_out")
    (out / "extracted").mkdir()
    for cell in (BUF8, EBUFN2):
        shutil.copy(extracted[cell], out / "extracted")
    lines = []
    result = energy_check.energy_check_command(DEFAULT_KIT, "tt", LIBRARY, RUN_CASES, out, lines.append)
    return {**result, "lines": lines}


def test_library_of_settled_outputs_fails_on_both_parts(library_run):
    printed_figures = dict(line.split(" = ") for line in library_run["lines"] if not line.startswith("#"))
    assert list(printed_figures) == ["edge_energy_error_over_bound", "disable_energy_error_over_bound",
                                     "energy_figures"]
    assert float(printed_figures["energy_figures"]) == 4
    # buf_8's fall at 1.5 ns and 43.18 fF: the window that ended with the output left out the input's ramp
    assert float(printed_figures["edge_energy_error_over_bound"]) > 3
    (fall,) = [found for found in library_run["comparisons"] if found.case == "buf_8_slow_43ff"
               and found.output_edge == "fall"]
    assert fall.written_j == pytest.approx(-1.886 * FJ, abs=0.01 * FJ)
    assert fall.ngspice_j == pytest.approx(1.07 * FJ, abs=0.1 * FJ)
    # ebufn_2's 0->Z at 135.4 fF gave up a load share for a Z that does not switch
    assert float(printed_figures["disable_energy_error_over_bound"]) > 1.5


def test_library_of_whole_edges_passes(library_run, tmp_path):
    header = read_header(WHOLE_EDGE)
    cases = energy_check.read_cases(RUN_CASES)
    nets, written = energy_check.library_entries(WHOLE_EDGE, header, cases)
    found = energy_check.compare(cases, nets, written, library_run["ngspice"], header.vdd_v)
    assert energy_check.worst(found, True).error_over_bound < 0.5
    assert energy_check.worst(found, False).error_over_bound < 0.5
    # the halves swapped: every driven edge lands several bounds off
    swapped = {name: {"first": halves["second"], "second": halves["first"]}
               for name, halves in library_run["ngspice"].items()}
    assert energy_check.worst(energy_check.compare(cases, nets, written, swapped, header.vdd_v), True) \
        .error_over_bound > 5


def test_inverter_into_a_large_load_by_hand(extracted, tmp_path):
    # inv_2 at 5 ps into 300 fF: the rising output draws C.VDD^2 = 972 fJ from the supply, so its entry is
    # +1/2 C.VDD^2 = 486 fJ and the falling one -486 fJ, each within 10 %; a doubled load share or swapped
    # halves would miss by 486 fJ
    (tmp_path / "extracted").mkdir()
    shutil.copy(extracted["sky130_fd_sc_hd__inv_2"], tmp_path / "extracted")
    cases = one_case(tmp_path, "inv_2_fast_300ff,sky130_fd_sc_hd__inv_2,A,rise,,5,300,fall rise")
    kit, corner = get_kit(DEFAULT_KIT), get_corner("tt")
    ngspice, _, _ = energy_check.run_cases(kit, corner, read_header(LIBRARY), cases, tmp_path)
    falls = energy_check.internal_j(ngspice["inv_2_fast_300ff"]["first"], "fall", 300.0, 1.8) / FJ
    rises = energy_check.internal_j(ngspice["inv_2_fast_300ff"]["second"], "rise", 300.0, 1.8) / FJ
    assert ngspice["inv_2_fast_300ff"]["second"]["supply_j"] / FJ == pytest.approx(972.0, rel=0.05)
    assert rises == pytest.approx(486.0, rel=0.1)
    assert falls == pytest.approx(-486.0, rel=0.1)


def cut_cells_tool():
    spec = importlib.util.spec_from_file_location("cut_cells", Path(__file__).parents[1] / "tools" / "cut_cells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_cut_cells_keeps_the_header_and_the_named_cell(tmp_path):
    path = tmp_path / "one.lib"
    path.write_text(cut_cells_tool().cut(LIBRARY, ["sky130_fd_sc_hd__clkbuf_4"], "one cell"))
    assert path.read_text().startswith('/* one cell */\nlibrary ("usher_wave__tt") {')
    assert list(read_library(path).cells) == ["sky130_fd_sc_hd__clkbuf_4"]
    assert read_header(path).vdd_v == 1.8


def test_cut_cells_refuses_a_missing_cell():
    with pytest.raises(UsherError, match="holds no cell sky130_fd_sc_hd__inv_2"):
        cut_cells_tool().cut(LIBRARY, ["sky130_fd_sc_hd__inv_2"], "none")
