"""The solver's accuracy gate against ngspice, on hand-made cases and results."""
from __future__ import annotations

import re
from functools import partial
from pathlib import Path

import pytest

from usher_wave.cells import LINE_CELLS
from usher_wave.driver.levels import line_pins
from usher_wave.kit import UsherError
from usher_wave.line import bounds, checks
from usher_wave.line.bounds import LEFT_OUT

# pytest.approx also allows 1e-12 absolute, more than a picosecond or femtojoule figure can spare
approx = partial(pytest.approx, rel=1e-9, abs=0.0)

VDD = 1.8
PS = 1e-12
FJ = 1e-15
INV2 = "sky130_fd_sc_hd__inv_2"
HEADER = ",".join(checks.COLUMNS)
# every cell that `report` covers with each input pin of a combinational arc: the drivers of the benches
DRIVERS = {(cell, pin) for cell in LINE_CELLS for pin in line_pins(cell)}
GOOD_T = f"t1,{INV2},A,rise,t,35,2315,50,,,,,,2,0.7,11.24"
GOOD_LTRA = "l1,sky130_fd_sc_hd__buf_8,A,fall,ltra,55,845.2,354.96,,10,14,30,,2,0.8,12.5"
GOOD_RC = f"r1,{INV2},A,rise,rc,45,,,2481,,7.559,2,10,2,,"
GOOD_RLC = "m1,sky130_fd_sc_hd__buf_8,A,fall,rlc,35,255.394,50.0011,38.31,6.385,97.89,2,24,2,0.68,10.28"


@pytest.mark.parametrize("kind, reference, solver, ratio", [
    # 5 % of 100 ps is 5 ps
    ("delay", 100 * PS, 105.01 * PS, 1.002), ("delay", 100 * PS, 104.99 * PS, 0.998),
    ("delay", 100 * PS, 94.99 * PS, 1.002), ("delay", 100 * PS, 95.01 * PS, 0.998),
    # 5 % of 20 ps is 1 ps, under the 2 ps floor
    ("delay", 20 * PS, 22.01 * PS, 1.005), ("delay", 20 * PS, 21.99 * PS, 0.995),
    ("delay", 20 * PS, 17.99 * PS, 1.005), ("delay", 20 * PS, 18.01 * PS, 0.995),
    ("energy", 100 * FJ, 105.01 * FJ, 1.002), ("energy", 100 * FJ, 104.99 * FJ, 0.998),
    ("energy", 100 * FJ, 94.99 * FJ, 1.002), ("energy", 100 * FJ, 95.01 * FJ, 0.998),
    # 5 % of 4 fJ is 0.2 fJ, under the 0.5 fJ floor
    ("energy", 4 * FJ, 4.501 * FJ, 1.002), ("energy", 4 * FJ, 4.499 * FJ, 0.998),
    ("energy", 4 * FJ, 3.499 * FJ, 1.002), ("energy", 4 * FJ, 3.501 * FJ, 0.998),
])
def test_over_bound_takes_the_share_or_the_floor_whichever_is_larger(kind, reference, solver, ratio):
    assert checks.over_bound(kind, solver, reference) == approx(ratio)


def test_bound_values():
    assert bounds.bound("delay", 100 * PS) == approx(5 * PS)
    assert bounds.bound("delay", 20 * PS) == approx(2 * PS)
    assert bounds.bound("energy", 100 * FJ) == approx(5 * FJ)
    assert bounds.bound("energy", 4 * FJ) == approx(0.5 * FJ)


def test_staircase_over_bound_is_the_largest_difference_over_90_mv():
    # differences 20, 0 and 45 mV
    assert checks.staircase_over_bound([0.52, 0.8, 1.245], [0.5, 0.8, 1.2], VDD) == approx(0.5)
    # a solver sample past ngspice's last is not judged
    assert checks.staircase_over_bound([0.52, 0.8, 1.245, 0.0], [0.5, 0.8, 1.2], VDD) == approx(0.5)


@pytest.mark.parametrize("solver_v", [[0.1, 0.9901], [0.1, 0.8099]])
def test_staircase_just_past_90_mv_is_over_bound(solver_v):
    ratio = checks.staircase_over_bound(solver_v, [0.1, 0.9], VDD)
    assert ratio == approx(0.0901 / 0.09)
    assert ratio > 1


def test_staircase_needs_every_ngspice_sample_in_the_solver():
    with pytest.raises(UsherError, match="solver has 2 staircase samples against ngspice's 3"):
        checks.staircase_over_bound([0.5, 0.8], [0.5, 0.8, 1.2], VDD)
    with pytest.raises(UsherError, match="no staircase sample"):
        checks.staircase_over_bound([0.5], [], VDD)


def test_worst_and_least_pick_in_either_order_and_keep_the_first_of_equals():
    items = [(1.0, "a"), (2.0, "b")]
    for ordered in (items, items[::-1]):
        assert checks.worst(ordered) == (2.0, "b")
        assert checks.least(ordered) == (1.0, "a")
    assert checks.worst([(1.0, "a"), (1.0, "b")]) == (1.0, "a")
    assert checks.least([(1.0, "a"), (1.0, "b")]) == (1.0, "a")
    for pick in (checks.worst, checks.least):
        with pytest.raises(UsherError, match="no case to judge"):
            pick([])


def test_plateau_margin_counts_each_list_through_its_first_sample_past_half_vdd():
    # rise: near 0.07 V (0.89 after 1.2 is left out), far 0.1 V (0.9 after 1.4 is left out)
    assert checks.plateau_margin_v([0.5, 0.83, 1.2, 0.89], [0.3, 0.8, 1.4, 0.9], VDD, "rise") == approx(0.07)
    # fall: near 0.08 V, far 0.06 V, the samples after 0.6 and 0.5 left out
    assert checks.plateau_margin_v([1.3, 0.98, 0.6, 0.91], [1.5, 0.96, 0.5, 0.9], VDD, "fall") == approx(0.06)


@pytest.mark.parametrize("near_v, far_v", [([], [0.3, 1.2]), ([0.5, 1.2], [])])
def test_plateau_margin_needs_both_lists(near_v, far_v):
    with pytest.raises(UsherError, match="needs near-end and far-end samples"):
        checks.plateau_margin_v(near_v, far_v, VDD, "rise")


def write_cases(folder: Path, *rows: str, header: str = HEADER) -> Path:
    path = folder / "cases.csv"
    path.write_text("\n".join(["# two cases", header, *rows]) + "\n")
    return path


def test_read_cases_reads_a_case_of_each_topology(tmp_path):
    path = write_cases(tmp_path, GOOD_T, "# the LTRA case", GOOD_LTRA, GOOD_RC, GOOD_RLC)
    assert checks.read_cases(path) == [
        checks.Case("t1", INV2, "A", "rise", "t", 35.0, 2315.0, 50.0, None, None, None, None, None, 2.0, 0.7, 11.24),
        checks.Case("l1", "sky130_fd_sc_hd__buf_8", "A", "fall", "ltra", 55.0, 845.2, 354.96, None, 10.0, 14.0, 30.0,
                    None, 2.0, 0.8, 12.5),
        checks.Case("r1", INV2, "A", "rise", "rc", 45.0, None, None, 2481.0, None, 7.559, 2.0, 10, 2.0, None, None),
        checks.Case("m1", "sky130_fd_sc_hd__buf_8", "A", "fall", "rlc", 35.0, 255.394, 50.0011, 38.31, 6.385, 97.89, 2.0,
                    24, 2.0, 0.68, 10.28),
    ]


def test_the_project_cases_read():
    cases = checks.read_cases(Path(__file__).parent / "cases" / "line_checks.csv")
    assert len(cases) >= 26
    assert all(case.plateau_margin_pct_vdd >= 10 for case in cases if case.has_staircase)
    # every driver and edge, the judged models here and the left-out ones in a file of their own
    left_out = checks.read_cases(Path(__file__).parent / "cases" / "line_checks_left_out.csv", left_out=True)
    models = {(cell, pin, edge) for cell, pin in DRIVERS for edge in ("rise", "fall")}
    assert {(case.cell, case.pin, case.edge) for case in cases} == models - set(LEFT_OUT)
    assert {(case.cell, case.pin, case.edge) for case in left_out} == set(LEFT_OUT)
    ladders = [case for case in cases if case.topology in ("rc", "rlc")]
    assert len(ladders) >= 6
    assert {(case.topology, case.cell, case.pin, case.edge) for case in ladders if case.topology == "rc"} == {
        ("rc", cell, "A", edge) for cell in (INV2, "sky130_fd_sc_hd__buf_8") for edge in ("rise", "fall")}
    assert {case.topology for case in ladders} == {"rc", "rlc"}


@pytest.mark.parametrize("row, message", [
    (GOOD_T + ",1", "17 fields, not 16"),
    (GOOD_T.rsplit(",", 1)[0], "15 fields, not 16"),
    (GOOD_T.replace("t1,", "t2,").replace(",A,", ",,"), "pin is empty"),
    (GOOD_T.replace(",35,", ",fast,"), "slew_ps is 'fast', not a number"),
    (GOOD_T.replace(",2315,", ",-2315,"), "z0_ohm is -2315, not a positive number"),
    (GOOD_T.replace(",2315,", ",0,"), "z0_ohm is 0, not a positive number"),
    (GOOD_T.replace(",rise,", ",up,"), "edge is 'up'"),
    (GOOD_T.replace(",t,", ",coax,"), "topology is 'coax'"),
    (GOOD_T.replace(",,,,,,", ",,10,,,,"), "a t case gives no l_nh_per_mm"),
    (GOOD_LTRA.replace(",10,", ",,"), "l_nh_per_mm is '', not a number"),
    (GOOD_LTRA.replace(",,2,", ",8,2,"), "a ltra case gives no sections"),
    # ladders: a missing or garbled resistance or section count, a line's values on an RC case
    (GOOD_RC.replace(",2481,", ",,"), "r_ohm_per_mm is '', not a number"),
    (GOOD_RC.replace(",2481,", ",2k4,"), "r_ohm_per_mm is '2k4', not a number"),
    (GOOD_RC.replace(",10,2,", ",,2,"), "sections is '', not a number"),
    (GOOD_RC.replace(",10,2,", ",10.5,2,"), "sections is 10.5, not a whole number from 1 to 200"),
    (GOOD_RC.replace(",10,2,", ",201,2,"), "sections is 201, not a whole number from 1 to 200"),
    (GOOD_RC.replace(",10,2,", ",0,2,"), "sections is 0, not a positive number"),
    (GOOD_RC.replace(",rc,45,,,", ",rc,45,2315,50,"), "a rc case gives no z0_ohm, td_ps"),
    (GOOD_RC.replace(",2,,", ",2,0.7,"), "a rc case gives no lambda"),
    (GOOD_RLC.replace(",6.385,", ",,"), "l_nh_per_mm is '', not a number"),
    (GOOD_RLC.replace(",38.31,", ",-38.31,"), "r_ohm_per_mm is -38.31, not a positive number"),
    # just past the record's 0.1 % on an RLC case: 255.7 ohm against 255.39 from L and C
    (GOOD_RLC.replace(",255.394,", ",255.7,"), "z0_ohm and td_ps are 255.7 and 50.0011, but L, C and the length"),
    # just past the record's 0.1 %: 846.1 ohm against 845.15 from L and C
    (GOOD_LTRA.replace(",845.2,", ",846.1,"), "z0_ohm and td_ps are 846.1 and 354.96, but L, C and the length give"),
    (GOOD_LTRA.replace(",354.96,", ",355.4,"), "z0_ohm and td_ps are 845.2 and 355.4"),
    (GOOD_T, "case name 't1' is empty or repeated"),
])
def test_read_cases_fails_on_a_bad_row_with_its_line(tmp_path, row, message):
    path = write_cases(tmp_path, GOOD_T, row)
    with pytest.raises(UsherError, match=f"line 4: {re.escape(message)}"):
        checks.read_cases(path)


def test_read_cases_fails_on_a_wrong_header_with_its_line(tmp_path):
    path = write_cases(tmp_path, GOOD_T, header=HEADER.replace("z0_ohm", "z0"))
    with pytest.raises(UsherError, match="line 2: the columns must be"):
        checks.read_cases(path)


def test_read_cases_fails_on_a_missing_file(tmp_path):
    with pytest.raises(UsherError, match="no line cases at"):
        checks.read_cases(tmp_path / "none.csv")


def test_read_cases_fails_on_a_file_with_only_a_header(tmp_path):
    with pytest.raises(UsherError, match="holds no case"):
        checks.read_cases(write_cases(tmp_path))


@pytest.mark.parametrize("call", [
    lambda: checks.staircase_over_bound([0.1, float("nan")], [0.1, 0.9], 1.8),
    lambda: checks.worst([(1.0, "a"), (float("nan"), "b")]),
    lambda: checks.least([(float("nan"), "a"), (1.0, "b")]),
    lambda: checks.over_bound("delay", 1e-10, float("nan")),
])
def test_a_figure_that_is_not_a_number_fails_rather_than_pass(call):
    with pytest.raises(UsherError, match="not a finite number"):
        call()


def case(name: str, edge: str = "rise", topology: str = "t") -> checks.Case:
    if topology == "rc":
        return checks.Case(name, INV2, "A", edge, "rc", 45.0, None, None, 2481.0, None, 7.559, 2.0, 10, 2.0, None, None)
    return checks.Case(name, INV2, "A", edge, "t", 35.0, 2315.0, 50.0, None, None, None, None, None, 2.0, 0.7, 7.5)


def record(case_: checks.Case, reference: dict, solver: dict) -> dict:
    """A run_cases record; the rise edge carries Edyn whichever edge the case judges."""
    edges = {"rise": {"edyn_per_cycle_j": 200 * FJ}, "fall": {}}
    solved = {"rise": {"edyn_per_cycle_j": 206 * FJ}, "fall": {}}
    edges[case_.edge] = {**edges[case_.edge], **reference}
    solved[case_.edge] = {**solved[case_.edge], **solver}
    return {"case": case_, "result": {"edges": edges, "sim_s": 0.5,
                                      "solver": {"edges": solved, "sim_s": 2.0, "steps": 1000}}}


REFERENCE = {"delay_s": 100 * PS, "esc_j": 20 * FJ, "near_samples_v": [0.5, 0.8, 1.2],
             "far_samples_v": [0.3, 0.81, 1.3]}
SOLVED = {"delay_s": 104 * PS, "esc_j": 21.5 * FJ, "near_samples_v": [0.52, 0.8, 1.245],
          "far_samples_v": [0.327, 0.81, 1.3], "far_crossed": True}
NEVER_CROSSED = {**SOLVED, "delay_s": None, "far_crossed": False}


def mirrored(edge: dict) -> dict:
    """The same edge falling from VDD: each sample v becomes VDD - v."""
    return {**edge, **{key: [VDD - value for value in edge[key]] for key in ("near_samples_v", "far_samples_v")}}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_case_figures_by_hand(edge):
    reference, solver = (REFERENCE, SOLVED) if edge == "rise" else (mirrored(REFERENCE), mirrored(SOLVED))
    found = checks.case_figures(record(case("a", edge), reference, solver), VDD)
    assert found.pop("gate_tr_over_2t0") is None
    # delay 4 of 5 ps, Esc 1.5 of 1 fJ, Edyn 6 of 10 fJ, staircase 45 of 90 mV, margin 90 mV of 1.8 V
    assert found == approx({"delay": 0.8, "esc": 1.5, "edyn": 0.6, "staircase": 0.5, "far_end_crossed": 1,
                            "plateau_margin_pct_vdd": 5.0, "plateau_margin_drift_pct_vdd": 2.5})


RC_REFERENCE = {**REFERENCE, "near_samples_v": [], "far_samples_v": []}
RC_SOLVED = {**SOLVED, "near_samples_v": [], "far_samples_v": []}


def test_an_rc_case_has_delay_and_energies_and_no_staircase():
    found = checks.case_figures(record(case("r", topology="rc"), RC_REFERENCE, RC_SOLVED), VDD)
    assert [found.pop(key) for key in ("staircase", "plateau_margin_pct_vdd", "plateau_margin_drift_pct_vdd",
                                       "gate_tr_over_2t0")] == [None, None, None, None]
    assert found == approx({"delay": 0.8, "esc": 1.5, "edyn": 0.6, "far_end_crossed": 1})


def test_rc_cases_leave_the_staircase_figures_to_the_cases_that_have_one():
    for records in ([record(case("a"), REFERENCE, SOLVED), record(case("r", topology="rc"), RC_REFERENCE, RC_SOLVED)],
                    [record(case("r", topology="rc"), RC_REFERENCE, RC_SOLVED), record(case("a"), REFERENCE, SOLVED)]):
        bench = checks.bench_figures([(item["case"], checks.case_figures(item, VDD)) for item in records])
        assert bench["staircase_error_over_bound"] == (approx(0.5), "a")
        assert bench["plateau_margin_pct_vdd"] == (approx(5.0), "a")
    only_rc = [record(case("r", topology="rc"), RC_REFERENCE, RC_SOLVED)]
    bench = checks.bench_figures([(item["case"], checks.case_figures(item, VDD)) for item in only_rc])
    assert set(bench) == {"delay_error_over_bound", "esc_error_over_bound", "edyn_error_over_bound", "far_end_crossed"}


def test_benchmark_lines_count_each_deck_once_by_topology():
    records = [record(case("a"), REFERENCE, SOLVED), record(case("b", "fall"), mirrored(REFERENCE), mirrored(SOLVED)),
               record(case("r", topology="rc"), RC_REFERENCE, RC_SOLVED)]
    # a and b share the t session's deck and its load of 6 s; the rc session loads in 4 s
    for item, deck, load_s in zip(records, ("t.sp", "t.sp", "rc.sp"), (6.0, 6.0, 4.0)):
        item.update(deck=deck, load_s=load_s)
    # a and b differ by edge only, so they share one deck: 0.5 s against 2.0 s, a ratio of 4
    assert checks.benchmark_lines(records) == [
        "# benchmark t: 1 decks, ngspice 0.50 s, solver 2.00 s (1000 steps), solver over ngspice 4.0; with 1 model "
        "loads (6.00 s) ngspice 6.50 s, solver over that 0.31",
        "# benchmark rc: 1 decks, ngspice 0.50 s, solver 2.00 s (1000 steps), solver over ngspice 4.0; with 1 model "
        "loads (4.00 s) ngspice 4.50 s, solver over that 0.44",
        "# benchmark all: ngspice 1.00 s and 2 model loads 10.00 s, solver 4.00 s, solver over ngspice with its "
        "loads 0.36"]


def test_a_far_end_that_never_crossed_drops_the_bench_delay():
    records = [record(case("a"), REFERENCE, SOLVED), record(case("b"), REFERENCE, NEVER_CROSSED)]
    per_case = [(item["case"], checks.case_figures(item, VDD)) for item in records]
    assert per_case[1][1]["delay"] is None
    assert per_case[1][1]["far_end_crossed"] == 0
    bench = checks.bench_figures(per_case)
    assert "delay_error_over_bound" not in bench
    assert bench["far_end_crossed"] == (0, "b")


def two_cases() -> list[dict]:
    """a sets the worst Esc, b the worst delay and drift and the least margin."""
    b_reference = {**REFERENCE, "far_samples_v": [0.3, 0.846, 1.3]}
    b_solver = {**SOLVED, "delay_s": 106 * PS, "esc_j": 20.5 * FJ, "far_samples_v": [0.327, 0.846, 1.3]}
    return [record(case("a"), REFERENCE, SOLVED), record(case("b"), b_reference, b_solver)]


def test_bench_figures_name_the_worst_case_in_either_order():
    for records in (two_cases(), two_cases()[::-1]):
        bench = checks.bench_figures([(item["case"], checks.case_figures(item, VDD)) for item in records])
        assert bench["delay_error_over_bound"] == (approx(1.2), "b")
        assert bench["esc_error_over_bound"] == (approx(1.5), "a")
        assert bench["plateau_margin_pct_vdd"] == (approx(3.0), "b")
        assert bench["plateau_margin_drift_pct_vdd"] == (approx(4.5), "b")
        assert bench["far_end_crossed"] == (1, records[0]["case"].case)


MAIN_FIGURES = ["esc_relative_error_pct"] + [name for name, _, _ in checks.FIGURES if name != "gate_tr_over_2t0"]


@pytest.mark.parametrize("records, names", [
    (two_cases(), MAIN_FIGURES),
    (two_cases() + [record(case("c"), REFERENCE, NEVER_CROSSED)],
     [name for name in MAIN_FIGURES if name != "delay_error_over_bound"]),
])
def test_report_lines_hold_one_figure_a_line_and_no_figure_in_comments(records, names):
    lines = checks.report_lines(records, VDD)
    comments = [line for line in lines if line.startswith("#")]
    figures = [re.fullmatch(r"(\w+) = (\S+)", line) for line in lines if not line.startswith("#")]
    assert all(figures)
    assert [found[1] for found in figures] == names
    for found in figures:
        float(found[2])
    assert not [line for line in comments if "=" in line]
    if "delay_error_over_bound" in names:
        assert "delay_error_over_bound = 1.2" in lines


def played(case_: checks.Case, playback: dict, reference: dict = REFERENCE, solver: dict = SOLVED) -> dict:
    """A record with the playback's run of the same deck; each run gives its transition too."""
    found = record(case_, {**reference, "far_transition_s": 50 * PS}, {**solver, "far_transition_s": 51 * PS})
    edges = {"rise": {"edyn_per_cycle_j": 203 * FJ}, "fall": {}}
    edges[case_.edge] = {**edges[case_.edge], **playback}
    found["playback"] = {"edges": edges}
    return found


PLAYED = {"delay_s": 103 * PS, "far_transition_s": 50.5 * PS, "esc_j": 20 * FJ}


def test_three_way_by_hand():
    found = checks.three_way(played(case("a"), PLAYED))
    # delay: playback 3 of 5 ps from the transistors, solver 1 ps from the playback's 103 ps (bound 5.15 ps)
    assert found["delay"] == approx({"transistors": 100 * PS, "playback": 103 * PS, "solver": 104 * PS,
                                     "model": 0.6, "numerics": 1 / 5.15})
    # transition: 0.5 ps of 5 % of 50 ps, and 0.5 ps of 5 % of 50.5 ps
    assert found["far 20-80 %"]["model"] == approx(0.2)
    assert found["far 20-80 %"]["numerics"] == approx(0.5 / 2.525)
    # E_sc 0 and 1.5 fJ over the 1 fJ bound; E_dyn 3 fJ of 10 fJ and 3 fJ of 10.15 fJ
    assert (found["E_sc"]["model"], found["E_sc"]["numerics"]) == (approx(0.0), approx(1.5))
    assert found["E_dyn per cycle"]["model"] == approx(0.3)
    assert found["E_dyn per cycle"]["numerics"] == approx(3 / 10.15)


def test_playback_figures_name_the_worst_case_in_either_order():
    worse = {**PLAYED, "delay_s": 95.5 * PS}
    records = [played(case("a"), PLAYED), played(case("b"), worse)]
    for ordered in (records, records[::-1]):
        lines = checks.playback_lines(ordered)
        figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
        # the playback's 95.5 ps is 4.5 of 5 ps from the transistors' 100 ps
        assert float(figures["playback_delay_error_over_bound"]) == approx(0.9, rel=1e-5)
        assert "# playback_delay_error_over_bound: set by b" in lines
        # the solver's 104 ps against the playback's 95.5 ps is 8.5 of 4.775 ps
        assert float(figures["solver_playback_delay_error_over_bound"]) == approx(8.5 / 4.775, rel=1e-5)
        assert "# solver_playback_delay_error_over_bound: set by b" in lines
        assert float(figures["solver_playback_energy_error_over_bound"]) == approx(1.5, rel=1e-5)


def test_a_solver_without_a_delay_leaves_out_its_playback_delay_figure():
    records = [played(case("a"), PLAYED), played(case("b"), PLAYED, solver=NEVER_CROSSED)]
    lines = checks.playback_lines(records)
    names = [line.split(" = ")[0] for line in lines if not line.startswith("#")]
    assert names == ["playback_delay_error_over_bound", "playback_energy_error_over_bound",
                     "solver_playback_energy_error_over_bound"]
    assert any("solver_playback_delay_error_over_bound: left out" in line for line in lines)


def test_report_lines_carry_the_playback_figures_only_when_every_case_has_a_playback():
    with_playback = [played(case("a"), PLAYED), played(case("b", "fall"), PLAYED, mirrored(REFERENCE),
                                                          mirrored(SOLVED))]
    names = [line.split(" = ")[0] for line in checks.report_lines(with_playback, VDD) if not line.startswith("#")]
    assert names[:4] == [name for name, _, _ in checks.PLAYBACK_BENCH]
    mixed = [with_playback[0], record(case("c"), REFERENCE, SOLVED)]
    names = [line.split(" = ")[0] for line in checks.report_lines(mixed, VDD) if not line.startswith("#")]
    assert not set(names) & {name for name, _, _ in checks.PLAYBACK_BENCH}


SLOW = checks.RULES["slow"]
LOW = checks.RULES["low-lambda"]
GOOD_SLOW = f"s1,{INV2},A,rise,t,1500,992.2,50,,,,,,2,0.3,"
GOOD_LOW = f"w1,{INV2},A,fall,t,35,450.7,50,,,,,,2,0.3,5.75"


def test_the_slow_and_low_lambda_project_cases_read():
    cases_dir = Path(__file__).parent / "cases"
    slow = checks.read_cases(cases_dir / "line_checks_slow.csv", SLOW)
    low = checks.read_cases(cases_dir / "line_checks_low_lambda.csv", LOW)
    slow_out = checks.read_cases(cases_dir / "line_checks_slow_left_out.csv", SLOW, left_out=True)
    low_out = checks.read_cases(cases_dir / "line_checks_low_lambda_left_out.csv", LOW, left_out=True)
    assert len(slow) >= 6 and len(low) >= 8
    # every driver and edge, the judged models in the judged files and the left-out ones beside them
    models = {(cell, pin, edge) for cell, pin in DRIVERS for edge in ("rise", "fall")}
    for judged, left_out in ((slow, slow_out), (low, low_out)):
        assert {(case.cell, case.pin, case.edge) for case in judged} == models - set(LEFT_OUT)
        assert {(case.cell, case.pin, case.edge) for case in left_out} == set(LEFT_OUT)
    assert not any(case.has_staircase for case in slow + slow_out)
    assert max(case.slew_ps for case in slow) == 1500
    assert all(0.3 <= case.lambda_ <= 0.6 and case.plateau_margin_pct_vdd >= 4 for case in low + low_out)


@pytest.mark.parametrize("rules, row, message", [
    # a slow case records no margin, and an RC case has no T0 to hold its ramp against
    (SLOW, GOOD_SLOW + "3.1", "a t case gives no plateau_margin_pct_vdd"),
    (SLOW, GOOD_RC, "an rc case has no T0"),
    # just past either end of lambda 0.3 to 0.6
    (LOW, GOOD_LOW.replace(",0.3,", ",0.2999,"), "lambda is 0.2999, outside the low-lambda bench's 0.3 to 0.6"),
    (LOW, GOOD_LOW.replace(",0.3,", ",0.6001,"), "lambda is 0.6001, outside the low-lambda bench's 0.3 to 0.6"),
    (LOW, GOOD_RC, "lambda is not given, outside the low-lambda bench's"),
    (LOW, GOOD_LOW.replace(",5.75", ",much"), "plateau_margin_pct_vdd is 'much', not a number"),
    # the main bench's rules on a slow case: the margin is missing
    (checks.RULES["main"], GOOD_SLOW, "plateau_margin_pct_vdd is '', not a number"),
])
def test_read_cases_by_a_bench_s_rules_fails_with_its_line(tmp_path, rules, row, message):
    good = GOOD_LOW if rules is LOW else GOOD_SLOW if rules is SLOW else GOOD_T
    path = write_cases(tmp_path, good, row)
    with pytest.raises(UsherError, match=f"line 4: {re.escape(message)}"):
        checks.read_cases(path, rules)


def test_lambda_at_either_end_of_the_low_lambda_range_reads(tmp_path):
    path = write_cases(tmp_path, GOOD_LOW, GOOD_LOW.replace("w1,", "w2,").replace(",0.3,", ",0.6,"))
    assert [case.lambda_ for case in checks.read_cases(path, LOW)] == [0.3, 0.6]


@pytest.mark.parametrize("rules", [SLOW, LOW])
def test_a_missing_case_file_fails_by_every_bench_s_rules(tmp_path, rules):
    with pytest.raises(UsherError, match="no line cases at"):
        checks.read_cases(tmp_path / "none.csv", rules)


def test_an_unknown_bench_s_rules_fail():
    with pytest.raises(UsherError, match="the rules are main, low-lambda, slow, not 'fast'"):
        checks.get_rules("fast")


def test_the_low_lambda_staircase_bound_is_2_percent_of_vdd():
    # 36 mV is 2 % of 1.8 V: 36.1 mV is just past it, 35.9 mV just inside; the main bench's 90 mV bound
    # takes the same error as 0.4
    reference = [0.5, 0.8, 1.2]
    assert checks.staircase_over_bound([0.5361, 0.8, 1.2], reference, VDD, LOW.staircase_share_of_vdd) \
        == approx(36.1 / 36)
    assert checks.staircase_over_bound([0.5, 0.7641, 1.2], reference, VDD, LOW.staircase_share_of_vdd) \
        == approx(35.9 / 36)
    found = checks.case_figures(record(case("a"), REFERENCE, SOLVED), VDD, LOW)
    assert found["staircase"] == approx(45 / 36)
    assert checks.case_figures(record(case("a"), REFERENCE, SOLVED), VDD)["staircase"] == approx(0.5)


def slow_case(name: str, edge: str = "rise") -> checks.Case:
    return checks.Case(name, INV2, "A", edge, "t", 1500.0, 992.2, 50.0, None, None, None, None, None, 2.0, 0.3, None,
                       staircase=False)


SLOW_REFERENCE = {"delay_s": 900 * PS, "esc_j": 1.6 * FJ, "tr_s": 2500 * PS, "near_samples_v": [0.2, 0.5],
                  "far_samples_v": [0.1, 0.4]}
SLOW_SOLVED = {"delay_s": 930 * PS, "esc_j": 1.65 * FJ, "near_samples_v": [0.9, 0.9], "far_samples_v": [0.9, 0.9],
               "far_crossed": True}


def test_a_slow_case_has_its_ramp_over_2_t0_and_no_staircase():
    found = checks.case_figures(record(slow_case("s"), SLOW_REFERENCE, SLOW_SOLVED), VDD, SLOW)
    # 2500 ps over 2 x 50 ps; delay 30 of 45 ps; Esc 0.05 of the 0.5 fJ floor; the far samples, far off,
    # are never judged
    assert [found.pop(key) for key in ("staircase", "plateau_margin_pct_vdd", "plateau_margin_drift_pct_vdd")] \
        == [None, None, None]
    assert found == approx({"delay": 30 / 45, "esc": 0.1, "edyn": 0.6, "far_end_crossed": 1, "gate_tr_over_2t0": 25.0})


def test_the_slow_bench_s_esc_just_past_its_floor_fails():
    # 1.6 fJ: the bound is the 0.5 fJ floor
    past = checks.case_figures(record(slow_case("s"), SLOW_REFERENCE, {**SLOW_SOLVED, "esc_j": 2.1001 * FJ}), VDD, SLOW)
    inside = checks.case_figures(record(slow_case("s"), SLOW_REFERENCE, {**SLOW_SOLVED, "esc_j": 1.0999 * FJ}), VDD,
                                 SLOW)
    assert past["esc"] == approx(1.0002) and inside["esc"] == approx(1.0002)
    doubled = checks.case_figures(record(slow_case("s"), SLOW_REFERENCE, {**SLOW_SOLVED, "esc_j": 3.2 * FJ}), VDD, SLOW)
    assert doubled["esc"] == approx(3.2)


def test_the_slow_bench_picks_the_least_ramp_in_either_order():
    quick = {**SLOW_REFERENCE, "tr_s": 99 * PS}
    for records in ([record(slow_case("a"), SLOW_REFERENCE, SLOW_SOLVED), record(slow_case("b"), quick, SLOW_SOLVED)],
                    [record(slow_case("b"), quick, SLOW_SOLVED), record(slow_case("a"), SLOW_REFERENCE, SLOW_SOLVED)]):
        bench = checks.bench_figures([(item["case"], checks.case_figures(item, VDD, SLOW)) for item in records])
        # 99 ps is just under 2 T0 = 100 ps
        assert bench["gate_tr_over_2t0"] == (approx(0.99), "b")
        assert "staircase_error_over_bound" not in bench and "plateau_margin_pct_vdd" not in bench


def test_the_slow_bench_prints_its_figures_and_no_staircase():
    records = [record(slow_case("a"), SLOW_REFERENCE, SLOW_SOLVED)]
    figures = [line.split(" = ")[0] for line in checks.report_lines(records, VDD, SLOW) if not line.startswith("#")]
    assert figures == ["esc_relative_error_pct", "delay_error_over_bound", "esc_error_over_bound",
                       "edyn_error_over_bound", "far_end_crossed", "gate_tr_over_2t0"]


def esc_record(name: str, reference_fj: float, solver_fj: float) -> dict:
    return record(slow_case(name), {**SLOW_REFERENCE, "esc_j": reference_fj * FJ},
                  {**SLOW_SOLVED, "esc_j": solver_fj * FJ})


def test_the_relative_esc_error_picks_the_worst_in_either_order():
    # 0.147 fJ against 0.274 fJ is +86.4 %; 1.6 fJ against 1.65 fJ is 3.1 %
    records = [esc_record("buf", 0.147, 0.274), esc_record("inv", 1.6, 1.65)]
    for ordered in (records, records[::-1]):
        assert checks.esc_relative_error(ordered) == (approx(100 * 0.127 / 0.147), "buf")


def test_the_relative_esc_error_leaves_out_a_case_just_under_0_1_fj():
    records = [esc_record("small", 0.0999, 0.3), esc_record("inv", 1.6, 1.65)]
    assert checks.esc_relative_error(records) == (approx(100 * 0.05 / 1.6), "inv")
    assert checks.esc_relative_error([esc_record("edge", 0.1, 0.12)]) == (approx(20.0), "edge")
    assert checks.esc_relative_error([esc_record("small", 0.0999, 0.3)]) is None
    lines = checks.report_lines([esc_record("small", 0.0999, 0.3)], VDD, SLOW)
    assert "# esc_relative_error_pct: no case has an ngspice E_sc of at least 0.1 fJ" in lines
    assert not [line for line in lines if line.startswith("esc_relative_error_pct")]


def test_the_relative_esc_error_fails_on_a_missing_figure():
    with pytest.raises(UsherError, match="not a finite number"):
        checks.esc_relative_error([esc_record("bad", float("nan"), 0.3)])


def test_line_checks_by_the_wrong_rules_fails_with_one_line_before_any_run(tmp_path):
    from click.testing import CliRunner

    from usher_wave.cli import main

    cases_dir = Path(__file__).parent / "cases"
    result = CliRunner().invoke(main, ["line-checks", str(cases_dir / "line_checks.csv"), "--rules", "slow",
                                       "-o", str(tmp_path)])
    assert result.exit_code == 1 and result.stderr.count("\n") == 1
    assert "a t case gives no plateau_margin_pct_vdd" in result.stderr
    result = CliRunner().invoke(main, ["line-checks", str(cases_dir / "line_checks_slow.csv"), "-o", str(tmp_path)])
    assert result.exit_code == 1 and "plateau_margin_pct_vdd is '', not a number" in result.stderr
    assert list(tmp_path.iterdir()) == []
