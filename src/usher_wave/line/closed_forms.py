"""The closed forms' column of `line` and `report`: the paper's equations at the measured gate ramp."""
from __future__ import annotations

import math

import numpy as np

from .. import measure, paper
from ..driver.record import DriverFit
from . import figures

# closed-form waveforms on this many points per T0
POINTS_PER_T0 = 400
SPAN_T0 = 2 * figures.MAX_SAMPLES + 2


def devices(fit: DriverFit, out_edge: str) -> tuple[paper.Device, paper.Device]:
    """(driver, short-circuiting device) of an output edge: the pull-up drives a rising output."""
    if out_edge == "rise":
        return fit.pull_up, fit.pull_down
    if out_edge == "fall":
        return fit.pull_down, fit.pull_up
    raise ValueError(f"edge must be 'rise' or 'fall', not {out_edge!r}")


def matching(fit: DriverFit, z0_ohm: float) -> dict:
    """lambda-p and lambda-n (eq. 31, 32) and the matched widths (eq. 27, 28)."""
    vdd = fit.vdd_v
    return {"lambda_p": paper.matching_factor_eq17(fit.s_p, fit.pull_up.w_um, z0_ohm, vdd),
            "lambda_n": paper.matching_factor_eq17(fit.s_n, fit.pull_down.w_um, z0_ohm, vdd),
            "matched_width_p_um": paper.matched_width_eq27_28(vdd, z0_ohm, fit.s_p),
            "matched_width_n_um": paper.matched_width_eq27_28(vdd, z0_ohm, fit.s_n)}


def waveforms(fit: DriverFit, out_edge: str, z0_ohm: float, t0_s: float, tr_s: float, receiver_f: float) -> dict:
    """Near and far excursions from the starting rail, from the ramp's start, and how long each holds."""
    driver, _ = devices(fit, out_edge)
    vdd = fit.vdd_v
    time_s = np.linspace(0.0, SPAN_T0 * t0_s + tr_s, int(SPAN_T0 * POINTS_PER_T0) + 1)

    def pulse(t):
        return paper.launched_wave(t, z0_ohm, driver, vdd, tr_s)

    near_v = paper.near_end_eq4(time_s, t0_s, pulse)
    far_v = paper.receiver_filter(time_s, paper.far_end_open(time_s, t0_s, pulse), z0_ohm, receiver_f)
    limit_v = vdd - float(paper.v_dsat(vdd, driver))
    if float(np.max(pulse(time_s[time_s < 2 * t0_s]))) > limit_v:
        near_until_s = 2 * t0_s
    else:
        beyond = np.nonzero(near_v > limit_v)[0]
        near_until_s = float(time_s[beyond[0]]) if beyond.size else math.inf
    return {"time_s": time_s, "near_v": near_v, "far_v": far_v, "near_until_s": near_until_s,
            "far_until_s": near_until_s + t0_s}


def level(excursion_v, vdd: float, out_edge: str):
    return excursion_v if out_edge == "rise" else vdd - np.asarray(excursion_v)


def first_crossing(time_s, excursion_v, fraction: float, vdd: float, until_s: float):
    try:
        found = measure.crossing_time(time_s, excursion_v, fraction * vdd, "rise")
    except measure.MeasureError:
        return None
    return found if found < until_s else None


def edge_column(fit: DriverFit, out_edge: str, z0_ohm: float, t0_s: float, receiver_f: float, measured: dict,
                kc: float | None) -> dict:
    """Every closed-form figure of one output edge beside its ngspice figures `measured` (tr, the ramp's
    start, the input's 50 % time and the sample times come from there)."""
    vdd = fit.vdd_v
    tr_s = measured["tr_s"]
    origin_s = measured["ramp_start_s"]
    driver, short = devices(fit, out_edge)
    wave = waveforms(fit, out_edge, z0_ohm, t0_s, tr_s, receiver_f)
    time_s = wave["time_s"]
    offset_s = tr_s / 2.0

    def sampled(times, key, until):
        return [float(level(np.interp(t + offset_s, time_s, wave[key]), vdd, out_edge))
                if t + offset_s < wave[until] else None for t in times]

    far_t50 = first_crossing(time_s, wave["far_v"], 0.5, vdd, wave["far_until_s"])
    far_t20 = first_crossing(time_s, wave["far_v"], 0.2, vdd, wave["far_until_s"])
    far_t80 = first_crossing(time_s, wave["far_v"], 0.8, vdd, wave["far_until_s"])
    i_final = paper.i_final_eq3(vdd, driver.pc_w_over_l_a, driver.vt_v, driver.alpha)
    i_peak, t_peak = paper.peak_short_circuit(driver, short, z0_ohm, vdd, tr_s)
    column = {
        "out_edge": out_edge,
        "regime": paper.regime(tr_s, t0_s),
        "i_final_a": i_final,
        "v_initial_v": float(level(paper.initial_step_eq24(z0_ohm, driver, vdd), vdd, out_edge)),
        "near_samples_v": sampled(measured["near_sample_times_s"], "near_v", "near_until_s"),
        "far_samples_v": sampled(measured["far_sample_times_s"], "far_v", "far_until_s"),
        "delay_s": None if far_t50 is None else origin_s + far_t50 - measured["in_t50_s"],
        "far_transition_s": None if far_t20 is None or far_t80 is None else far_t80 - far_t20,
        "far_overshoot_v": max(2.0 * paper.initial_step_eq24(z0_ohm, driver, vdd) - vdd, 0.0),
        "i_peak_a": i_peak,
        "t_peak_s": origin_s + t_peak,
        "k_a_per_um": paper.k_factor_eq20(i_peak, short.w_um),
        "kc": kc,
        "esc_j": None if kc is None else paper.energy_triangle_eq19(i_peak, vdd, fit.vt_n, fit.vt_p, tr_s, kc),
        "esc_unit_kc_j": paper.energy_triangle_eq19(i_peak, vdd, fit.vt_n, fit.vt_p, tr_s),
        "closed_until_s": wave["near_until_s"],
    }
    if out_edge == "rise":
        column["edyn_per_cycle_j"] = paper.energy_dynamic_eq10(t0_s, z0_ohm, vdd, receiver_f)
    return column


def calibrate_kc(fit: DriverFit, out_edge: str, z0_ohm: float, measured: dict) -> float:
    """Kc of eq. 19 from ngspice's E_sc at this point, which the caller puts at lambda = 1."""
    driver, short = devices(fit, out_edge)
    i_peak, _ = paper.peak_short_circuit(driver, short, z0_ohm, fit.vdd_v, measured["tr_s"])
    return paper.correction_factor_eq19(measured["esc_j"], i_peak, fit.vdd_v, fit.vt_n, fit.vt_p, measured["tr_s"])


def range_remarks(lambda_: float, tr_s: float, t0_s: float) -> list[str]:
    """A line for each range that the paper states and the edge's closed forms leave: lambda of the edge's
    driver for eq. 14 to 20, and the ramp against 2 T0 for all of them but eq. 10."""
    remarks = []
    if paper.regime(tr_s, t0_s) != "line":
        remarks.append(f"closed forms but E_dyn: tr {tr_s * 1e12:.1f} ps is not below {paper.RAMP_LIMIT_T0:g} T0 "
                       f"({paper.RAMP_LIMIT_T0 * t0_s * 1e12:.1f} ps), which sections II and III assume")
    if not paper.of_interest(lambda_):
        low, high = paper.LAMBDA_OF_INTEREST
        lowest, highest = paper.LAMBDA_SIMULATED
        remarks.append(f"closed I_peak, K and E_sc: lambda {lambda_:.3f} is outside {low:g} < lambda < {high:g}, the "
                       f"range that section III-B states for eq. 14 to 20 (Table I and Fig. 8 reach {lowest:g} to "
                       f"{highest:g})")
    return remarks
