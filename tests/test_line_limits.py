"""The count limits of a line run: a TD, slew or Z0 whose run would take too many steps is refused before any run."""
from __future__ import annotations

import math
import shutil
import time
from pathlib import Path

import numpy as np
import pytest
from click.testing import CliRunner

from usher_wave import measure, paper
from usher_wave.cli import main
from usher_wave.driver.record import read_driver
from usher_wave.kit import UsherError
from usher_wave.line import checks, command, decks, figures, runs

INV = "sky130_fd_sc_hd__inv_2"
CASES = Path(__file__).parent / "cases"
HEADER = ("case,cell,pin,edge,topology,slew_ps,z0_ohm,td_ps,r_ohm_per_mm,l_nh_per_mm,c_ff_per_mm,length_mm,sections,"
          "c_rx_ff,lambda,plateau_margin_pct_vdd")


def copy_fit(source, target):
    for folder in ("extracted", "drivers"):
        shutil.copytree(source / folder, target / folder)
    return target


@pytest.mark.parametrize("td, seconds", [("40", "(40 s)"), ("1u", "(1e-06 s)")])
def test_a_td_whose_run_passes_the_count_is_refused_before_any_run(inv2_fitted, tmp_path, td, seconds):
    out = copy_fit(inv2_fitted, tmp_path)
    result = CliRunner().invoke(main, ["line", INV, "--z0", "2000", "--td", td, "--slew", "20p", "-o", str(out)])
    assert result.exit_code == 1 and result.stderr.count("\n") == 1
    assert f"--td {td} {seconds}" in result.stderr and "steps of ngspice" in result.stderr
    assert "more than its limit of 1,000,000" in result.stderr
    assert not (out / "runs").exists()


def test_a_line_checks_row_of_40_s_is_refused_before_any_run(inv2_fitted, tmp_path):
    out = copy_fit(inv2_fitted, tmp_path / "out")
    cases = tmp_path / "cases.csv"
    cases.write_text(f"{HEADER}\nfine,{INV},A,rise,t,35,2315,50,,,,,,2,0.7,11.24\n"
                     f"bare,{INV},A,rise,t,35,2315,4e13,,,,,,2,0.7,11.24\n")
    result = CliRunner().invoke(main, ["line-checks", str(cases), "-o", str(out), "--jobs", "1"])
    assert result.exit_code == 1
    assert result.stderr.count("\n") == 1 and "case bare (" in result.stderr and "TD 4e+13 ps" in result.stderr
    assert "more than its limit" in result.stderr
    assert not (out / "runs").exists()


def largest_count_share(fit, header, td_s: float) -> float:
    point = command.line_point(fit, 2000.0, td_s, 20.0, 2.0)
    return max(count / limit for count, _, _, limit in runs.step_counts("t", header, point).values())


def test_a_td_just_inside_the_count_limit_passes_and_just_past_fails(inv2_fitted, tt_header):
    fit = read_driver(inv2_fitted, "tt", INV)
    low_s, high_s = 1e-10, 1e-5
    assert largest_count_share(fit, tt_header, low_s) < 1 < largest_count_share(fit, tt_header, high_s)
    for _ in range(60):
        middle_s = (low_s * high_s) ** 0.5
        low_s, high_s = (middle_s, high_s) if largest_count_share(fit, tt_header, middle_s) <= 1 else (low_s, middle_s)
    inside = command.line_point(fit, 2000.0, low_s * (1 - 1e-3), 20.0, 2.0)
    past = command.line_point(fit, 2000.0, high_s * (1 + 1e-3), 20.0, 2.0)
    runs.check_step_counts("t", tt_header, inside, "inside")
    with pytest.raises(UsherError, match="past: the run would take .* steps of solver"):
        runs.check_step_counts("t", tt_header, past, "past")


def test_the_count_takes_the_longest_hold_of_the_tries(inv2_fitted, tt_header):
    fit = read_driver(inv2_fitted, "tt", INV)
    point = command.line_point(fit, 2000.0, 50e-12, 20.0, 2.0)
    one, three = (runs.step_counts("t", tt_header, point, tries)["ngspice"] for tries in (1, 3))
    ramp_s = tt_header.ramp_s(20e-12)
    hold_s = point["t_hold_ps"] * 1e-12
    assert one[2] == pytest.approx(20e-12 + 2 * (ramp_s + hold_s))
    assert three[2] == pytest.approx(20e-12 + 2 * (ramp_s + 4 * hold_s))
    assert one[0] == pytest.approx(one[2] / one[1])


def test_a_ladder_counts_the_solver_at_its_largest_step(tt_header):
    point = {"slew_ps": 60.0, "t_hold_ps": 1000.0, "t0_s": 7e-12}
    ramp_s = tt_header.ramp_s(60e-12)
    assert runs.step_counts("rlc", tt_header, point)["solver"][1] == pytest.approx(ramp_s / 50)
    assert runs.step_counts("t", tt_header, point)["solver"][1] == pytest.approx(7e-12 / 4)


def files_under(folder: Path) -> set:
    return {(path, path.stat().st_mtime_ns) for path in folder.rglob("*")}


def test_the_ring_estimate_by_hand():
    # lambda 3 reflects 1/2 a round trip, and 0.5^6.64 = 1 %; lambda 1 and below do not ring
    assert command.ring_round_trips(3.0) == pytest.approx(math.log(0.01) / math.log(0.5), rel=1e-12)
    assert command.ring_round_trips(1.0) == 0.0
    assert command.ring_round_trips(0.4) == 0.0


def old_hold_ps(fit, z0_ohm: float, t0_s: float, slew_ps: float) -> float:
    """The hold before the ring was held: 12 round trips and 6 T0/lambda of the least lambda."""
    least = min(command.matching_factors(fit, z0_ohm).values())
    return ((2 * 12 * t0_s + 6 * t0_s / least) + 2 * slew_ps * 1e-12) * 1e12 + 100.0


def test_the_held_out_cases_keep_their_holds(inv2_fitted):
    fit = read_driver(inv2_fitted, "tt", INV)
    count = 0
    for name, rules in (("line_checks", "main"), ("line_checks_low_lambda", "low-lambda"),
                        ("line_checks_slow", "slow"), ("line_fault_t", "main")):
        for case in checks.read_cases(CASES / f"{name}.csv", checks.RULES[rules]):
            if case.cell != INV or case.topology != "t":
                continue
            point = checks.case_point(fit, case)
            assert point["t_hold_ps"] == old_hold_ps(fit, case.z0_ohm, case.td_ps * 1e-12, case.slew_ps), case.case
            count += 1
    assert count == 20


def staircase_edge_z0(fit) -> float:
    """The Z0 whose largest lambda rings for exactly the staircase's 12 round trips by the estimate."""
    reflection = figures.SETTLE_SHARE_OF_VDD ** (1 / command.HOLD_STAIRCASE_T0)
    return (1 + reflection) / (1 - reflection) * paper.matched_z0_ohm(fit.vdd_v, fit.i_final_n)


def test_a_ring_just_inside_the_staircase_keeps_the_hold_and_just_past_takes_five_rings(inv2_fitted):
    fit = read_driver(inv2_fitted, "tt", INV)
    edge_ohm = staircase_edge_z0(fit)
    inside, past = edge_ohm * (1 - 1e-6), edge_ohm * (1 + 1e-6)
    assert command.hold(fit, inside, 100e-12, 60.0) == (old_hold_ps(fit, inside, 100e-12, 60.0), None)
    hold_ps, reason = command.hold(fit, past, 100e-12, 60.0)
    lambda_n = past / paper.matched_z0_ohm(fit.vdd_v, fit.i_final_n)
    ring_ps = 2 * 5 * command.ring_round_trips(lambda_n) * 100.0
    assert hold_ps == pytest.approx(ring_ps + 600 / min(command.matching_factors(fit, past).values()) + 120 + 100,
                                    rel=1e-12)
    assert hold_ps > 2.4 * old_hold_ps(fit, past, 100e-12, 60.0)
    assert reason == f"lambda-n {lambda_n:.4g} rings on the line for about {ring_ps / 1e3:.4g} ns before it settles " \
                     "within 1 % of VDD"


def largest_z0_share(fit, header, z0_ohm: float) -> float:
    point = command.line_point(fit, z0_ohm, 100e-12, 60.0, 2.0)
    return max(count / limit for count, _, _, limit in runs.step_counts("t", header, point).values())


def test_a_z0_just_inside_the_count_limit_passes_and_just_past_fails(inv2_fitted, tt_header):
    fit = read_driver(inv2_fitted, "tt", INV)
    low, high = 1e4, 1e7
    assert largest_z0_share(fit, tt_header, low) < 1 < largest_z0_share(fit, tt_header, high)
    for _ in range(60):
        middle = (low * high) ** 0.5
        low, high = (middle, high) if largest_z0_share(fit, tt_header, middle) <= 1 else (low, middle)
    inside = command.line_point(fit, low * (1 - 1e-3), 100e-12, 60.0, 2.0)
    past = command.line_point(fit, high * (1 + 1e-3), 100e-12, 60.0, 2.0)
    runs.check_step_counts("t", tt_header, inside, "inside")
    with pytest.raises(UsherError) as caught:
        runs.check_step_counts("t", tt_header, past, "past")
    message = str(caught.value)
    assert "\n" not in message and message.startswith("past: lambda-n ")
    assert " rings on the line for about " in message and " ns before it settles within 1 % of VDD, so the run " \
           "would take " in message and "more than its limit of 1,000,000" in message
    # lambda-n near 435: the solver's 2 ps steps over two holds of 5 x 2.3 x lambda-n round trips of 200 ps
    assert 300 < high / paper.matched_z0_ohm(fit.vdd_v, fit.i_final_n) < 600


def test_a_z0_that_never_settles_is_refused_at_once_and_writes_nothing(inv2_fitted, tmp_path):
    out = copy_fit(inv2_fitted, tmp_path)
    before = files_under(out)
    start_s = time.perf_counter()
    result = CliRunner().invoke(main, ["line", INV, "--z0", "1e6", "--td", "100p", "--slew", "60p", "-o", str(out)])
    took_s = time.perf_counter() - start_s
    assert result.exit_code == 1 and result.stderr.count("\n") == 1
    assert result.stderr.startswith("usher-wave: --z0 1e+06 --td 100p (1e-10 s) --slew 60p (6e-11 s): lambda-n ")
    assert "rings on the line for about" in result.stderr and "more than its limit of 1,000,000" in result.stderr
    assert files_under(out) == before
    # the run it stands for took 17 to 27 s of ngspice before it failed
    assert took_s < 5.0


class NeverSettles:
    """A session whose line never settles: each analysis of a run is counted, and every vector is flat."""

    deck_path = "line_t.sp"

    def __init__(self):
        self.holds = []

    def alter(self, values):
        self.holds.append(values["t_hold_ps"])

    def analysis(self, text):
        return 0.0

    def vector(self, name):
        return np.zeros(3)


def test_a_run_that_never_settles_fails_naming_its_case_in_words(inv2_fitted, tt_header, monkeypatch):
    fit = read_driver(inv2_fitted, "tt", INV)
    line = decks.LineCell(INV, "A", "Y", "A", True, 1, 2.0, 1.3, (("X0", "pfet"),), (("X1", "nfet"),))

    def unsettled(*args):
        raise measure.MeasureError("not settled within 0.018 V of 1.8 V by 1e-08 s (last value 2.4 V)")

    monkeypatch.setattr(figures, "edge_figures", unsettled)
    session = NeverSettles()
    point = command.line_point(fit, 3000.0, 100e-12, 60.0, 2.0)
    with pytest.raises(measure.MeasureError) as caught:
        runs.run_point(session, line, "t", tt_header, point)
    message = str(caught.value)
    assert session.holds == [point["t_hold_ps"], 2 * point["t_hold_ps"], 4 * point["t_hold_ps"]]
    assert message.startswith(f"{INV} on the T line at Z0 3000 ohm, TD 100 ps, slew 60 ps, receiver 2 fF: not settled")
    assert f"after 3 holds of up to {4 * point['t_hold_ps'] / 1e3:.4g} ns; deck line_t.sp" in message
    assert "{" not in message and "\n" not in message
