"""Closed forms of "Dynamic and Short-Circuit Power of CMOS Gates Driving Lossless Transmission Lines", by hand,
at their limits, and against an ideal-source ngspice run."""
from __future__ import annotations

import math
from functools import partial
from pathlib import Path

import numpy as np
import pytest

from conftest import finish_ngspice_batch, start_ngspice_batch
from usher_wave import paper
from usher_wave.driver.record import DriverFit
from usher_wave.kit import UsherError
from usher_wave.line import closed_forms, figures
from usher_wave.spice import session as _session

# pytest.approx also allows 1e-12 absolute, more than a picosecond or femtojoule figure can spare
approx = partial(pytest.approx, rel=1e-6, abs=0.0)

LINE_CASES = Path(__file__).parent / "cases" / "line"
VDD = 1.8
# the ideal-source deck: 1 mA into 50 ohm and 100 ps, the step at 20 ps rising over 1 ps
DECK_Z0_OHM = 50.0
DECK_T0_S = 100e-12
DECK_I_A = 1e-3
DECK_STEP_T50_S = 20.5e-12

# Pc*W/L 1 mA/V^2, Vt 0.5 V, alpha 2, Pv 0.5: I_final = 1 mA x 1.3^2 = 1.69 mA, V_dsat = 0.5 x 1.3 = 0.65 V
SQUARE_LAW = paper.Device(1e-3, 0.5, 2.0, 0.5, 10.0)
DRIVER = paper.Device(1e-3, 0.5, 1.3, 0.7, 2.0)
SHORT = paper.Device(0.5e-3, 0.6, 1.4, 0.8, 2.0)


def one_line_error(call, *args, match: str):
    with pytest.raises(UsherError, match=match) as caught:
        call(*args)
    assert "\n" not in str(caught.value)


def test_saturation_current_and_final_current_by_hand():
    # 0.5 mA x (1.8 - 0.5)^2 = 0.5 mA x 1.69, and 0.5 mA x (1.0 - 0.5)^2 = 0.5 mA x 0.25
    currents = paper.i_sat_eq2(np.array([0.3, 0.5, 1.0, 1.8]), 0.5e-3, 0.5, 2.0)
    assert currents == approx([0.0, 0.0, 0.125e-3, 0.845e-3])
    assert paper.i_final_eq3(VDD, 0.5e-3, 0.5, 2.0) == approx(0.845e-3)


def test_plateaus_and_the_lumped_samples_by_hand():
    assert paper.plateau_eq5(0, 50.0, 1e-3) == approx(50e-3)
    # (2 x 3 + 1) x 50 ohm x 1 mA
    assert paper.plateau_eq5(3, 50.0, 1e-3) == approx(350e-3)
    # eq. 6 at (2n + 1) T0 is 1 mA x (2n + 1) x 100 ps / (100 ps / 50 ohm), which is eq. 5
    for n in (0, 1, 4, 11):
        assert paper.lumped_sample_eq7(n, 1e-3, 100e-12, 50.0) == approx(paper.plateau_eq5(n, 50.0, 1e-3), rel=1e-12)
        assert paper.lumped_sample_eq7(n, 1e-3, 100e-12, 50.0) == approx((2 * n + 1) * 50e-3)


def test_dynamic_energy_by_hand():
    # 100 ps / 50 ohm = 2 pF, and 2 pF x 1.8^2 = 6.48 pJ
    assert paper.energy_dynamic_eq10(100e-12, 50.0, VDD) == approx(6.48e-12)
    # with a 2 fF receiver: 2.002 pF x 3.24 V^2
    assert paper.energy_dynamic_eq10(100e-12, 50.0, VDD, 2e-15) == approx(6.48648e-12)
    one_line_error(paper.energy_dynamic_eq10, 100e-12, 50.0, VDD, -1e-18, match="must not be negative")


def test_matching_factor_and_matched_width_are_inverses():
    # W = 1.8 / (2 x 50 ohm x 0.5 mA/um) = 36 um, where lambda = 2 x 0.5 mA/um x 36 um x 50 ohm / 1.8 = 1
    width_um = paper.matched_width_eq27_28(VDD, 50.0, 0.5e-3)
    assert width_um == approx(36.0)
    assert paper.matching_factor_eq17(0.5e-3, width_um, 50.0, VDD) == approx(1.0)
    assert paper.matching_factor_eq17(0.5e-3, 18.0, 50.0, VDD) == approx(0.5)
    # 10 mA at 1.8 V: matched at 1.8 / (2 x 10 mA) = 90 ohm, lambda 0.5 at 45 ohm
    assert paper.matched_z0_ohm(VDD, 10e-3) == approx(90.0)
    z0_ohm = paper.z0_for_lambda(0.5, VDD, 10e-3)
    assert z0_ohm == approx(45.0)
    # the same cell drawn 20 um wide (S = 0.5 mA/um) at that Z0
    assert paper.matching_factor_eq17(10e-3 / 20.0, 20.0, z0_ohm, VDD) == approx(0.5)


def test_short_circuit_triangle_and_its_correction_factor_by_hand():
    # 0.5 x 100 uA x 50 ps x (1.8 - 0.5 - 0.6) x 1.2
    energy_j = paper.energy_triangle_eq19(100e-6, VDD, 0.5, 0.6, 50e-12, 1.2)
    assert energy_j == approx(0.5 * 100e-6 * 50e-12 * 0.7 * 1.2)
    assert paper.correction_factor_eq19(energy_j, 100e-6, VDD, 0.5, 0.6, 50e-12) == approx(1.2)
    # 100 uA over 4 um
    assert paper.k_factor_eq20(100e-6, 4.0) == approx(25e-6)


def test_power_ratio_by_hand_and_from_the_two_powers():
    # K 25 uA/um, lambda 0.5, swing 0.7 V, tr/T0 = 0.5, Kc 1.2, S 0.5 mA/um:
    # 25e-6 x 0.5 x (0.7 / 1.8) x 0.5 x 1.2 / (2 x 0.5e-3) = 2.9167e-3
    ratio = paper.ratio_eq23(25e-6, 0.5, VDD, 0.5, 0.6, 50e-12, 100e-12, 1.2, 0.5e-3)
    assert ratio == approx(25e-6 * 0.5 * (0.7 / 1.8) * 0.5 * 1.2 / 1e-3)
    # the same gate: W 4 um, I_peak 100 uA, and lambda 0.5 at Z0 = 0.5 x 1.8 / (2 x 0.5e-3 x 4) = 225 ohm
    p_sc = paper.power_short_circuit_eq21(100e-6, VDD, 0.5, 0.6, 50e-12, 1.2, 1e9)
    p_dyn = paper.power_dynamic_eq22(100e-12, 225.0, VDD, 1e9)
    assert p_sc / p_dyn == approx(ratio, rel=1e-12)


def test_energy_ratio_takes_both_edges_in_either_order():
    assert paper.ratio_energies(1e-15, 3e-15, 8e-15) == approx(0.5)
    assert paper.ratio_energies(3e-15, 1e-15, 8e-15) == approx(0.5)
    # one edge doubled: (2 + 3) / 8 and (1 + 6) / 8
    assert paper.ratio_energies(2e-15, 3e-15, 8e-15) == approx(0.625)
    assert paper.ratio_energies(1e-15, 6e-15, 8e-15) == approx(0.875)


def test_initial_step_in_and_past_saturation():
    assert paper.initial_step_eq24(100.0, SQUARE_LAW, VDD) == approx(100.0 * 1.69e-3)
    # past saturation: 1.8 x 1000 x 1.69 mA / (0.65 + 1000 x 1.69 mA) = 3.042 / 2.34
    assert paper.initial_step_eq24(1000.0, SQUARE_LAW, VDD) == approx(1.3)
    # the edge of saturation, where Z0 x 1.69 mA = 1.8 - 0.65
    edge_ohm = (VDD - 0.65) / 1.69e-3
    below = paper.initial_step_eq24(edge_ohm * (1 - 1e-9), SQUARE_LAW, VDD)
    above = paper.initial_step_eq24(edge_ohm * (1 + 1e-9), SQUARE_LAW, VDD)
    assert below == approx(edge_ohm * (1 - 1e-9) * 1.69e-3, rel=1e-12)
    assert above == approx(1.15) and below == approx(above)


def test_receiver_charge_and_its_filter():
    # 50 ohm x 2 pF = 100 ps
    assert float(paper.receiver_eq25(100e-12, 0.5, 50.0, 2e-12)) == approx(2 * 0.5 * (1 - math.exp(-1)))
    step_s = 0.05e-12
    time_s = np.arange(0.0, 1e-9, step_s)
    open_end_v = np.where(time_s >= 10e-12, 1.0, 0.0)
    filtered = paper.receiver_filter(time_s, open_end_v, 50.0, 2e-12)
    # the open end's wave is twice the incident 0.5 V; the sampled step rises over the one sample before 10 ps
    for t in (50e-12, 100e-12, 200e-12, 500e-12):
        expected = float(paper.receiver_eq25(t - 10e-12 + step_s / 2, 0.5, 50.0, 2e-12))
        assert float(np.interp(t, time_s, filtered)) == approx(expected, rel=5e-3)


def test_regime_changes_at_twice_the_line_delay():
    assert paper.regime(200e-12 * (1 - 1e-9), 100e-12) == "line"
    assert paper.regime(200e-12, 100e-12) == "capacitance"
    assert paper.regime(200e-12 * (1 + 1e-9), 100e-12) == "capacitance"


def test_the_ranges_the_paper_states():
    # section II: tr < 2 T0; section III-B: 0.3 < lambda < 1.6 of interest, Table I and Fig. 8 at 0.4 to 1.8
    assert paper.RAMP_LIMIT_T0 == 2.0
    assert paper.LAMBDA_OF_INTEREST == (0.3, 1.6)
    assert paper.LAMBDA_SIMULATED == (0.4, 1.8)


@pytest.mark.parametrize("lambda_, inside", [(0.3 * (1 + 1e-6), True), (0.3 * (1 - 1e-6), False), (0.3, False),
                                             (1.6 * (1 - 1e-6), True), (1.6 * (1 + 1e-6), False), (1.6, False)])
def test_lambda_of_interest_just_inside_and_just_past_either_end(lambda_, inside):
    assert paper.of_interest(lambda_) is inside
    remarks = closed_forms.range_remarks(lambda_, 100e-12, 100e-12)
    assert len(remarks) == (0 if inside else 1)
    if not inside:
        assert f"lambda {lambda_:.3f} is outside 0.3 < lambda < 1.6" in remarks[0] and "section III-B" in remarks[0]


@pytest.mark.parametrize("tr_over_t0, remarked", [(2 * (1 - 1e-6), False), (2 * (1 + 1e-6), True)])
def test_a_ramp_just_inside_and_just_past_2_t0(tr_over_t0, remarked):
    remarks = closed_forms.range_remarks(1.0, tr_over_t0 * 100e-12, 100e-12)
    assert len(remarks) == (1 if remarked else 0)
    if remarked:
        assert "tr 200.0 ps is not below 2 T0 (200.0 ps)" in remarks[0] and "sections II and III" in remarks[0]


def test_both_remarks_at_once_and_a_garbled_lambda_fails():
    assert len(closed_forms.range_remarks(0.06, 300e-12, 100e-12)) == 2
    one_line_error(paper.of_interest, float("nan"), match="lambda must be positive")
    one_line_error(paper.of_interest, 0.0, match="lambda must be positive")


def test_saturated_plateaus_stop_at_the_drivers_headroom():
    # VDD - V_dsat = 1.8 - 0.45 = 1.35 V; the plateau n = 4 is 9 x Z0 x 1 mA
    kept = paper.saturated_plateaus(1.349 / 9e-3, 1e-3, VDD, 0.45)
    assert len(kept) == 5 and kept[-1] == approx(1.349)
    assert paper.plateau_eq5(5, 1.349 / 9e-3, 1e-3) > 1.35
    kept = paper.saturated_plateaus(1.351 / 9e-3, 1e-3, VDD, 0.45)
    assert len(kept) == 4 and kept[-1] == approx(7 / 9 * 1.351)


def test_near_and_far_end_of_a_step_pulse():
    def pulse(t):
        return np.where(np.asarray(t) >= 0, 50.0 * 1e-3, 0.0)

    n = np.arange(6)
    near_v = paper.near_end_eq4((2 * n + 1) * 100e-12, 100e-12, pulse)
    assert near_v == approx([paper.plateau_eq5(int(k), 50.0, 1e-3) for k in n])
    # 2n x 50 mV at 2n T0
    far_v = paper.far_end_open(2 * n[1:] * 100e-12, 100e-12, pulse)
    assert far_v == approx(2 * n[1:] * 50e-3)


def driver_fit(pull_up: paper.Device, pull_down: paper.Device, s_p: float, s_n: float) -> DriverFit:
    return DriverFit("cell", "tt", VDD, pull_up, pull_down, s_p, s_n, s_p * pull_up.w_um, s_n * pull_down.w_um,
                     "by hand")


def test_lambda_p_and_lambda_n_swap_with_the_devices():
    wide = paper.Device(1e-3, 0.5, 1.3, 0.7, 20.0)
    narrow = paper.Device(2e-3, 0.45, 1.2, 0.6, 8.0)
    # at 50 ohm: 2 x 0.5 mA/um x 20 um x 50 / 1.8 = 0.5556 and 2 x 0.625 mA/um x 8 um x 50 / 1.8 = 0.2778
    matched = closed_forms.matching(driver_fit(wide, narrow, 0.5e-3, 0.625e-3), 50.0)
    assert (matched["lambda_p"], matched["lambda_n"]) == (approx(0.55556, abs=1e-5), approx(0.27778, abs=1e-5))
    assert (matched["matched_width_p_um"], matched["matched_width_n_um"]) == (approx(36.0), approx(28.8))
    swapped = closed_forms.matching(driver_fit(narrow, wide, 0.625e-3, 0.5e-3), 50.0)
    assert (swapped["lambda_p"], swapped["lambda_n"]) == (approx(0.27778, abs=1e-5), approx(0.55556, abs=1e-5))
    assert (swapped["matched_width_p_um"], swapped["matched_width_n_um"]) == (approx(28.8), approx(36.0))
    # the pull-up drives a rising output
    assert closed_forms.devices(driver_fit(wide, narrow, 0.5e-3, 0.625e-3), "rise") == (wide, narrow)
    assert closed_forms.devices(driver_fit(wide, narrow, 0.5e-3, 0.625e-3), "fall") == (narrow, wide)


def test_peak_short_circuit_where_eq_14_meets_eq_16():
    i_peak, t_peak = paper.peak_short_circuit(DRIVER, SHORT, 1500.0, VDD, 100e-12)
    saturated = float(paper.short_circuit_saturated_eq14(t_peak, SHORT, VDD, 100e-12))
    linear = float(paper.short_circuit_linear_eq16(t_peak, DRIVER, SHORT, 1500.0, VDD, 100e-12))
    assert saturated == approx(linear) and i_peak == approx(saturated, rel=1e-12)

    # k = 1.8 V / 100 ps: the driver's 0.5 V at 27.78 ps, the short device's 1.8 - 0.6 = 1.2 V at 66.67 ps
    start_s, end_s = paper.short_circuit_window(DRIVER, SHORT, VDD, 100e-12)
    assert (start_s, end_s) == (approx(0.5 / 1.8 * 100e-12), approx(1.2 / 1.8 * 100e-12))
    grid_s = np.linspace(start_s, end_s, 20001)
    current = paper.short_circuit_current(grid_s, DRIVER, SHORT, 1500.0, VDD, 100e-12)
    assert float(np.max(current)) == approx(i_peak, rel=1e-3)
    assert current[0] == 0.0 and current[-1] == 0.0
    assert np.all(current[1:-1] > 0)


def test_peak_short_circuit_is_the_peak_at_a_small_lambda():
    # inv_2's tt fit, rounded, on a rising output
    pull_up = paper.Device(3.04e-4, 0.875, 1.41, 0.707, 2.0)
    pull_down = paper.Device(5.69e-4, 0.756, 1.176, 0.512, 1.3)
    i_peak, _ = paper.peak_short_circuit(pull_up, pull_down, 1500.0, VDD, 50e-12)
    grid_s = np.linspace(*paper.short_circuit_window(pull_up, pull_down, VDD, 50e-12), 20001)
    current = paper.short_circuit_current(grid_s, pull_up, pull_down, 1500.0, VDD, 50e-12)
    assert float(np.max(current)) == approx(i_peak, rel=1e-3)


def test_short_circuit_window_needs_the_thresholds_below_vdd():
    start_s, end_s = paper.short_circuit_window(paper.Device(1e-3, 0.9, 1.3, 0.7, 2.0),
                                                paper.Device(1e-3, 0.899, 1.3, 0.7, 2.0), VDD, 100e-12)
    # 1 mV of the ramp at 1.8 V / 100 ps
    assert end_s - start_s == approx(1e-3 / 1.8 * 100e-12)
    for short_vt in (0.9, 1.0):
        one_line_error(paper.peak_short_circuit, paper.Device(1e-3, 0.9, 1.3, 0.7, 2.0),
                       paper.Device(1e-3, short_vt, 1.3, 0.7, 2.0), 1500.0, VDD, 100e-12,
                       match="no short-circuit window")


@pytest.mark.parametrize("field", ["pc_w_over_l_a", "vt_v", "alpha", "pv", "w_um"])
@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), "1e-3"])
def test_garbled_device_fails(field, value):
    values = dict(pc_w_over_l_a=1e-3, vt_v=0.5, alpha=1.3, pv=0.7, w_um=2.0)
    values[field] = value
    one_line_error(lambda: paper.Device(**values), match=f"{field} must be a positive number")


@pytest.mark.parametrize("value", [0, -5.0, float("nan"), float("inf"), "50"])
def test_positive_names_the_quantity(value):
    one_line_error(paper.positive, "Z0", value, match="^Z0 must be positive and finite")
    assert paper.positive("Z0", 50) == 50.0


@pytest.mark.parametrize("n", [-1, 1.5])
def test_plateau_index_must_be_a_whole_number(n):
    one_line_error(paper.plateau_eq5, n, 50.0, 1e-3, match="plateau index must be a whole number")
    one_line_error(paper.lumped_sample_eq7, n, 1e-3, 100e-12, 50.0, match="sample index must be a whole number")


@pytest.mark.parametrize("rise_j, fall_j, which", [(-1e-30, 1e-15, "rise"), (1e-15, float("nan"), "fall"),
                                                  (float("nan"), 1e-15, "rise"), (1e-15, -1e-15, "fall")])
def test_energy_ratio_refuses_a_negative_or_missing_energy(rise_j, fall_j, which):
    one_line_error(paper.ratio_energies, rise_j, fall_j, 1e-15, match=f"E_sc {which} must be a finite energy")
    assert paper.ratio_energies(0.0, 1e-15, 1e-15) == approx(1.0)


def test_triangle_needs_a_swing_above_both_thresholds():
    for vtp_v in (0.9, 1.0):
        one_line_error(paper.energy_triangle_eq19, 100e-6, VDD, 0.9, vtp_v, 50e-12, match="no short-circuit window")
    # 1 mV of swing left: 0.5 x 100 uA x 50 ps x 1 mV
    assert paper.energy_triangle_eq19(100e-6, VDD, 0.9, 0.899, 50e-12) == approx(0.5 * 100e-6 * 50e-12 * 1e-3)


@pytest.fixture(scope="module")
def ideal_source_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal_source")
    out_file = folder / "ideal_source_t.txt"
    deck = _session.render(str(LINE_CASES / "ideal_source_t.sp"), out_file=out_file)
    finish_ngspice_batch(start_ngspice_batch(deck, folder, "ideal_source_t.sp"))
    data = np.loadtxt(out_file, skiprows=1)
    return data[:, 0], data[:, 1], data[:, 2]


def test_staircase_of_an_ideal_source_against_ngspice(ideal_source_run):
    time_s, near_v, far_v = ideal_source_run
    samples = figures.staircase_samples(time_s, near_v, far_v, DECK_STEP_T50_S, DECK_T0_S, time_s[-1])
    assert len(samples["near_samples_v"]) >= 5 and len(samples["far_samples_v"]) >= 5
    for n, level_v in enumerate(samples["near_samples_v"]):
        assert samples["near_sample_times_s"][n] == approx((2 * n + 1) * DECK_T0_S)
        assert level_v == approx(paper.plateau_eq5(n, DECK_Z0_OHM, DECK_I_A), rel=2e-3)
    for n, level_v in enumerate(samples["far_samples_v"], 1):
        assert samples["far_sample_times_s"][n - 1] == approx(2 * n * DECK_T0_S)
        assert level_v == approx(2 * n * DECK_Z0_OHM * DECK_I_A, rel=2e-3)


def test_launched_wave_eq1_and_the_matching_condition_by_hand():
    device = paper.Device(1e-3, 0.5, 1.0, 0.5, 10.0)
    # alpha 1: at t = 50 ps of a 100 ps ramp the drive is 0.9 V, so I = 1 mA x 0.4 = 0.4 mA and P = 20 mV at 50 ohm
    assert float(paper.initial_pulse_eq1(50e-12, 50.0, device, VDD, 100e-12)) == approx(0.02)
    assert float(paper.launched_wave(50e-12, 50.0, device, VDD, 100e-12)) == approx(0.02)
    # eq. 26: I_final 1.3 mA against VDD / (2 Z0) = 1.8 / 1000 = 1.8 mA at 500 ohm
    assert paper.matching_eq26(device, 500.0, VDD) == approx(1.3e-3 - 1.8e-3)
    assert paper.matching_eq26(device, VDD / (2 * 1.3e-3), VDD) == approx(0.0, abs=1e-15)
    # eq. 18: 2 fC of short-circuit charge at 1.8 V
    assert paper.energy_from_area_eq18(2e-15, VDD) == approx(3.6e-15)
    # eq. 11: 100 fJ a cycle at 1 GHz
    assert paper.power_dynamic_eq11(100e-15, 1e9) == approx(1e-4)
    # eq. 15: 1.3 mA into 50 ohm with no conductance left in the short-circuiting device at full drive
    assert float(paper.output_eq15(100e-12, device, paper.Device(1e-3, 1.8, 1.0, 0.5, 10.0), 50.0, VDD,
                                   100e-12)) == approx(0.065)
    assert float(paper.lumped_eq6(100e-12, 1e-3, 100e-12, 50.0)) == approx(0.05)


def test_the_far_end_overshoots_only_past_lambda_1():
    device = paper.Device(1e-3, 0.5, 1.3, 0.1, 10.0)
    i_final = paper.i_final_eq3(VDD, device.pc_w_over_l_a, device.vt_v, device.alpha)
    for lambda_, sense in ((0.999, -1.0), (1.001, 1.0)):
        z0_ohm = paper.z0_for_lambda(lambda_, VDD, i_final)
        assert paper.matching_factor_eq17(i_final / device.w_um, device.w_um, z0_ohm, VDD) == approx(lambda_)
        # in saturation V_initial = lambda VDD / 2, and the open far end doubles it
        initial_v = paper.initial_step_eq24(z0_ohm, device, VDD)
        assert initial_v == approx(lambda_ * VDD / 2)
        assert (2 * initial_v - VDD) * sense == approx(0.001 * VDD)
