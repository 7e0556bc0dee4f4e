"""Points of a three-state output: enable from the opposite rail, disable through a pull resistor, and the
output's capacitance with the driver off."""
from __future__ import annotations

import numpy as np

from . import measure
from .cells import Arc, input_states, when_text
from .points import (FIRST_EDGE_S, HOLD_OHM, MAX_WINDOW_TRIES, STILL_EDGE_S, Context, cached_run, edge_figures, max_step,
                     pin_levels, pulse_run, rest_supply_a, still_figures)

R_PULL_OHM = 10e3
# Z moves this share of VDD from the level it held before the enable pin moved
DISABLE_MOVE_SHARE = 0.1
# a guess of Z's own capacitance, for the window of a disable run only
OWN_CAPACITANCE_F = 5e-15


def enable_point(context: Context, arc: Arc, slew_ps: float, load_ff: float, fastest_guess_s: float,
                 slowest_guess_s: float, settle_guess_s: float = 0.0) -> dict:
    """Z enabled from the opposite rail (rise with A high, fall with A low), then disabled with no pull.

    Each output edge carries, under "disable", the energies of the disable that follows it."""
    header = context.header
    celldef = context.celldef
    data_pin = next(pin for pin in celldef.inputs if pin != arc.related_pin)
    out = {}
    for level, output_edge in ((1, "rise"), (0, "fall")):
        where = f"{context.cell} {arc.name} ({data_pin}={level}) at {slew_ps} ps, {load_ff} fF"
        rest_a = rest_supply_a(context, {arc.related_pin: 0, data_pin: level})
        halves = [(output_edge, lambda vectors, start_s, end_s, output_edge=output_edge, rest_a=rest_a:
                   edge_figures(vectors, header, arc.related_pin, celldef.output, "fall", output_edge, start_s,
                                end_s, rest_a)),
                  ("disable", lambda vectors, start_s, end_s:
                   still_figures(vectors, header, arc.related_pin, celldef.output, "rise", start_s, end_s))]
        params = pin_levels(context, arc.related_pin, "fall", {data_pin: level})
        params["z_start_v"] = context.vdd * (1 - level)
        figures = pulse_run(context, where, halves, slew_ps, load_ff, fastest_guess_s, slowest_guess_s, params,
                            settle_guess_s)
        out[output_edge] = dict(figures[output_edge], disable=figures["disable"])
    return out


def disable_params(context: Context, arc: Arc, level: int, r_pull_ohm: float) -> dict:
    data_pin = next(pin for pin in context.celldef.inputs if pin != arc.related_pin)
    pull_v = context.vdd * (1 - level)
    return {**pin_levels(context, arc.related_pin, "rise", {data_pin: level}), "r_pull_ohm": r_pull_ohm,
            "pull_v0": pull_v, "pull_v1": pull_v}


def held_level_v(context: Context, arc: Arc, level: int, r_pull_ohm: float) -> float:
    """Z's level while enabled against the pull resistor, from an operating point."""
    # an operating point takes each source at time zero, where the enable pin is still low
    params = disable_params(context, arc, level, r_pull_ohm)
    output = context.celldef.output

    def measure_figures(session):
        return {"level_v": float(session.vector(f"v({output})")[0])}

    return cached_run(context, params, "op", measure_figures)["level_v"]


def disable_figures(vectors: dict, context: Context, arc: Arc, output_edge: str, start_s: float, end_s: float,
                    with_transition: bool) -> dict:
    """Delay from the enable pin at 50 % to Z moving DISABLE_MOVE_SHARE of VDD from its level before."""
    header = context.header
    vdd = header.vdd_v
    time_s = vectors["time"]
    v_out = vectors[f"v({context.celldef.output})"]
    level_before_v = float(np.interp(start_s, time_s, v_out))
    sign = 1.0 if output_edge == "rise" else -1.0
    input_pct = header.input_threshold_pct_rise
    t_input = measure.crossing_time(time_s, vectors[f"v({arc.related_pin})"], vdd * input_pct / 100.0, "rise",
                                    start_s, end_s)
    t_moved = measure.crossing_time(time_s, v_out, level_before_v + sign * DISABLE_MOVE_SHARE * vdd, output_edge,
                                    start_s, end_s)
    out = {"delay_s": t_moved - t_input, "level_before_v": level_before_v}
    if with_transition:
        # Z drifts from its held level to the pull rail, so the slew thresholds are shares of that swing
        rail_v = vdd if output_edge == "rise" else 0.0
        share = (v_out - level_before_v) / (rail_v - level_before_v)
        out["transition_s"] = measure.transition(time_s, share, 1.0, "rise", header.slew_lower_threshold_pct_rise,
                                                 header.slew_upper_threshold_pct_rise,
                                                 header.slew_derate_from_library, start_s, end_s)
    return out


def disable_point(context: Context, arc: Arc, slew_ps: float, load_ff: float, r_pull_ohm: float = R_PULL_OHM,
                  with_transition: bool = False) -> dict:
    """0->Z (rise: A low, pulled up) and 1->Z (fall: A high, pulled down) at one slew and load."""
    ramp_s = context.header.ramp_s(slew_ps * 1e-12)
    tau_s = r_pull_ohm * (load_ff * 1e-15 + OWN_CAPACITANCE_F)
    out = {}
    for level, output_edge in ((0, "rise"), (1, "fall")):
        where = f"{context.cell} {arc.name} ({output_edge}, r_pull_ohm {r_pull_ohm:g}) at {slew_ps} ps, {load_ff} fF"
        params = dict(disable_params(context, arc, level, r_pull_ohm),
                      z_start_v=held_level_v(context, arc, level, r_pull_ohm))
        # a transition through the pull resistor reaches its upper threshold after about 2.3 tau
        taus = 4.0 if with_transition else 1.0
        last_error = None
        for _ in range(MAX_WINDOW_TRIES):
            hold_s = ramp_s + taus * tau_s + 100e-12
            stop_s = FIRST_EDGE_S + ramp_s + hold_s
            step_s = max_step(ramp_s, tau_s)
            point = {"slew_ps": slew_ps, "load_ff": load_ff, "t_first_ps": round(FIRST_EDGE_S * 1e12, 6),
                     "t_hold_ps": round(hold_s * 1e12, 6), **params}

            def measure_figures(session, stop_s=stop_s, output_edge=output_edge):
                names = ["time", f"v({arc.related_pin})", f"v({context.celldef.output})"]
                return disable_figures(session.vectors(names), context, arc, output_edge, FIRST_EDGE_S, stop_s,
                                       with_transition)

            try:
                out[output_edge] = cached_run(context, point, f"tran {step_s:.6g} {stop_s:.6g} 0 {step_s:.6g}",
                                              measure_figures, tag="transition" if with_transition else "")
                break
            except measure.MeasureError as exc:
                if "crossing" not in str(exc):
                    raise measure.MeasureError(f"{where}: {exc}; deck {context.session.deck_path}") from None
                last_error = exc
                taus *= 3.0
        else:
            raise measure.MeasureError(f"{where}: {last_error} after {MAX_WINDOW_TRIES} tries; "
                                       f"deck {context.session.deck_path}")
    return out


def output_capacitance(context: Context, slew_ps: float, load_ff: float) -> dict:
    """Z's charge over swing with the driver off in every state of the data inputs, Z driven up and down by a
    source through HOLD_OHM."""
    celldef = context.celldef
    vdd = context.vdd

    def charge_figures(vectors, start_s, end_s):
        end_s = min(end_s, float(vectors["time"][-1]))
        # VQ's current flows from the cell's pin into the load, so Z's own charge reads negative on a rise
        charge_c = measure.charge(vectors["time"], vectors["i(vq)"], start_s, end_s)
        moved_v = float(np.interp(end_s, vectors["time"], vectors[f"v({celldef.output})"])
                        - np.interp(start_s, vectors["time"], vectors[f"v({celldef.output})"]))
        if abs(moved_v) < 0.99 * vdd:
            raise measure.MeasureError(f"{celldef.output} moved {moved_v:.3f} V of {vdd:g} V in its window")
        return {"capacitance_f": abs(charge_c) / vdd, "moved_v": moved_v}

    states = {}
    for levels in input_states(celldef):
        if levels[celldef.three_state] != 1:
            continue
        params = pin_levels(context, "", "rise", levels)
        params.update({"z_start_v": 0.0, "r_pull_ohm": HOLD_OHM, "pull_v0": 0.0, "pull_v1": vdd})
        where = f"{context.cell} {celldef.output} with the driver off ({when_text(levels)}) at {slew_ps} ps"
        halves = [("rise", charge_figures), ("fall", charge_figures)]
        figures = pulse_run(context, where, halves, slew_ps, load_ff, STILL_EDGE_S, STILL_EDGE_S, params)
        states[when_text(levels)] = {edge: figures[edge]["capacitance_f"] for edge in ("rise", "fall")}
    return {"states": states, "slew_ps": slew_ps, "load_ff": load_ff}

