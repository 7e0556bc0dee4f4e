"""The count limits of a line run: a TD or slew whose run would take too many steps is refused before any run."""
from __future__ import annotations

import shutil

import pytest
from click.testing import CliRunner

from usher_wave.cli import main
from usher_wave.driver.record import read_driver
from usher_wave.kit import UsherError
from usher_wave.line import command, runs

INV = "sky130_fd_sc_hd__inv_2"
HEADER = ("case,cell,edge,topology,slew_ps,z0_ohm,td_ps,r_ohm_per_mm,l_nh_per_mm,c_ff_per_mm,length_mm,sections,"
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
    cases.write_text(f"{HEADER}\nfine,{INV},rise,t,35,2315,50,,,,,,2,0.7,11.24\n"
                     f"bare,{INV},rise,t,35,2315,4e13,,,,,,2,0.7,11.24\n")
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
