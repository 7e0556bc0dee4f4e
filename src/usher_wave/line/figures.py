"""Figures of one output edge of a line run: the gate's ramp, the staircase samples, the far end, and the energies."""
from __future__ import annotations

import numpy as np

from .. import measure
from ..kit import UsherError

# both line ends within 1 % of VDD of their final values for the rest of the run
SETTLE_SHARE_OF_VDD = 0.01
# a far-end plateau this close to the 50 % threshold leaves the crossing ill-conditioned
PLATEAU_MARGIN_SHARE_OF_VDD = 0.10
MAX_SAMPLES = 12
# the library's ramp runs 0 to 100 % in slew / (0.8 - 0.2)
RAMP_LOWER_PCT, RAMP_UPPER_PCT = 20.0, 80.0

ROLES = ("time", "in", "gate", "near", "far", "pull_up", "pull_down", "pull_up_through", "pull_down_through",
         "pull_up_terminal", "pull_down_terminal")


def check_vectors(vectors: dict) -> dict:
    missing = [role for role in ROLES if role not in vectors]
    if missing:
        raise measure.MeasureError(f"line run lacks the vectors {', '.join(missing)}")
    checked = measure._check(vectors["time"], *(vectors[role] for role in ROLES[1:]))
    return dict(zip(ROLES, checked))


def opposite(edge: str) -> str:
    if edge not in ("rise", "fall"):
        raise UsherError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return "fall" if edge == "rise" else "rise"


def gate_ramp(time_s, gate_v, vdd: float, edge: str, after: float, before: float) -> dict:
    """The switching gate's 50 % time and its full 0-100 % ramp tr, read from the 20-80 % time."""
    t50_s = measure.crossing_time(time_s, gate_v, vdd / 2.0, edge, after, before)
    t20_80_s = measure.transition(time_s, gate_v, vdd, edge, RAMP_LOWER_PCT, RAMP_UPPER_PCT, 1.0, after, before)
    tr_s = t20_80_s / ((RAMP_UPPER_PCT - RAMP_LOWER_PCT) / 100.0)
    return {"gate_edge": edge, "gate_t50_s": t50_s, "tr_s": tr_s, "ramp_start_s": t50_s - tr_s / 2.0}


def samples_at(time_s, voltage_v, times_s) -> list[float]:
    return [float(v) for v in np.interp(times_s, time_s, voltage_v)]


def staircase_samples(time_s, near_v, far_v, origin_s: float, t0_s: float | None, before: float) -> dict:
    """The near end at origin + (2n+1)*T0 and the far end at origin + 2n*T0 (n >= 1), the middles of
    their plateaus, inside the window. An RC ladder (t0_s None) has no staircase."""
    if t0_s is None:
        return {"near_sample_times_s": [], "near_samples_v": [], "far_sample_times_s": [], "far_samples_v": []}
    if not t0_s > 0:
        raise measure.MeasureError(f"T0 must be positive, not {t0_s}")
    near_times = origin_s + (2 * np.arange(MAX_SAMPLES) + 1) * t0_s
    far_times = origin_s + 2 * np.arange(1, MAX_SAMPLES + 1) * t0_s
    near_times = near_times[near_times < before]
    far_times = far_times[far_times < before]
    return {"near_sample_times_s": [float(t) for t in near_times - origin_s],
            "near_samples_v": samples_at(time_s, near_v, near_times),
            "far_sample_times_s": [float(t) for t in far_times - origin_s],
            "far_samples_v": samples_at(time_s, far_v, far_times)}


def plateau_margin(far_samples_v: list[float], vdd: float, edge: str) -> float | None:
    """The least distance from 50 % of the far-end plateaus up to and including the first past it."""
    half_v = vdd / 2.0
    closest = None
    for level_v in far_samples_v:
        distance_v = abs(level_v - half_v)
        closest = distance_v if closest is None else min(closest, distance_v)
        if (level_v > half_v) if edge == "rise" else (level_v < half_v):
            break
    return closest


def overshoot(voltage_v, vdd: float, edge: str) -> float:
    """How far past its final rail the node goes, 0 when it never does."""
    beyond_v = float(np.max(voltage_v)) - vdd if edge == "rise" else -float(np.min(voltage_v))
    return max(beyond_v, 0.0)


def short_circuit_current(pull_up_a, pull_down_a):
    """The channel current that passes through both the pull-up and the pull-down, on either edge. The
    short-circuiting device also conducts backwards (the input's coupling lifts the output past its rail)
    and forwards into the output before the driver turns on, and neither part reaches the other rail."""
    return np.minimum(np.clip(pull_up_a, 0.0, None), np.clip(pull_down_a, 0.0, None))


def settle_end(time_s, near_v, far_v, vdd: float, edge: str, start_s: float, before: float) -> float:
    rail_v = vdd if edge == "rise" else 0.0
    band_v = SETTLE_SHARE_OF_VDD * vdd
    return max(measure.settle_time(time_s, near_v, rail_v, band_v, start_s, before),
               measure.settle_time(time_s, far_v, rail_v, band_v, start_s, before))


def edge_figures(vectors: dict, vdd: float, in_edge: str, out_edge: str, start_s: float, end_s: float,
                 t0_s: float) -> dict:
    """Every figure of one output edge whose input edge starts at start_s; the window ends before end_s."""
    v = check_vectors(vectors)
    time_s = v["time"]
    window = (time_s >= start_s) & (time_s < end_s)
    gate = gate_ramp(time_s, v["gate"], vdd, opposite(out_edge), start_s, end_s)
    in_t50_s = measure.crossing_time(time_s, v["in"], vdd / 2.0, in_edge, start_s, end_s)
    settle_s = settle_end(time_s, v["near"], v["far"], vdd, out_edge, start_s, end_s)

    far_t50_s = measure.crossing_time(time_s, v["far"], vdd / 2.0, out_edge, start_s, end_s)
    near_t50_s = measure.crossing_time(time_s, v["near"], vdd / 2.0, out_edge, start_s, end_s)
    far_transition_s = measure.transition(time_s, v["far"], vdd, out_edge, 20.0, 80.0, 1.0, start_s, end_s)
    samples = staircase_samples(time_s, v["near"], v["far"], gate["gate_t50_s"], t0_s, settle_s)

    short = short_circuit_current(v["pull_up_through"], v["pull_down_through"])
    esc_j = vdd * measure.integral(time_s, short, start_s, settle_s)
    pull_up_j = vdd * measure.integral(time_s, v["pull_up"], start_s, settle_s)
    terminal = v["pull_up_terminal"] if out_edge == "fall" else v["pull_down_terminal"]
    figures = {
        "in_edge": in_edge, "out_edge": out_edge, **gate, "in_t50_s": in_t50_s, "window_s": [start_s, settle_s],
        "settled": True, "far_crossed": True,
        "near_t50_s": near_t50_s, "far_t50_s": far_t50_s, "delay_s": far_t50_s - in_t50_s,
        "near_delay_s": near_t50_s - in_t50_s, "far_transition_s": far_transition_s,
        "far_overshoot_v": overshoot(v["far"][window], vdd, out_edge),
        "near_overshoot_v": overshoot(v["near"][window], vdd, out_edge),
        **samples,
        "plateau_margin_v": plateau_margin(samples["far_samples_v"], vdd, out_edge),
        "i_peak_a": float(np.max(short[window])),
        "t_peak_s": float(time_s[window][int(np.argmax(short[window]))]),
        "esc_j": esc_j,
        "pull_up_energy_j": pull_up_j,
        "esc_terminal_j": vdd * measure.integral(time_s, terminal, start_s, settle_s),
        "pull_up_terminal_energy_j": vdd * measure.integral(time_s, v["pull_up_terminal"], start_s, settle_s),
    }
    if out_edge == "rise":
        figures["edyn_per_cycle_j"] = pull_up_j - esc_j
    return figures


def unsettled_figures(vectors: dict, vdd: float, in_edge: str, out_edge: str, start_s: float, end_s: float,
                      t0_s: float) -> dict:
    """The figures that a run has whether or not its line settles and its far end crosses 50 %: the gate's
    ramp, the staircase samples, far_crossed, and the energies over the whole window up to end_s."""
    v = check_vectors(vectors)
    time_s = v["time"]
    gate = gate_ramp(time_s, v["gate"], vdd, opposite(out_edge), start_s, end_s)
    in_t50_s = measure.crossing_time(time_s, v["in"], vdd / 2.0, in_edge, start_s, end_s)
    last_s = min(end_s, float(time_s[-1]))
    samples = staircase_samples(time_s, v["near"], v["far"], gate["gate_t50_s"], t0_s, last_s)
    short = short_circuit_current(v["pull_up_through"], v["pull_down_through"])
    esc_j = vdd * measure.integral(time_s, short, start_s, last_s)
    pull_up_j = vdd * measure.integral(time_s, v["pull_up"], start_s, last_s)
    found = {"in_edge": in_edge, "out_edge": out_edge, **gate, "in_t50_s": in_t50_s, "window_s": [start_s, last_s],
             "settled": False, **samples, "esc_j": esc_j, "pull_up_energy_j": pull_up_j, "far_crossed": False,
             "delay_s": None}
    try:
        far_t50_s = measure.crossing_time(time_s, v["far"], vdd / 2.0, out_edge, start_s, end_s)
    except measure.MeasureError:
        far_t50_s = None
    if far_t50_s is not None:
        found.update(far_crossed=True, far_t50_s=far_t50_s, delay_s=far_t50_s - in_t50_s)
    if out_edge == "rise":
        found["edyn_per_cycle_j"] = pull_up_j - esc_j
    return found
