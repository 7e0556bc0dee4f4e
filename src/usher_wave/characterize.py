"""Arcs, grids and their refinement: the ngspice runs behind every Liberty table.

One input pulse per (input_net_transition, total_output_net_capacitance) point gives both edges of an arc.
The indices are the project's own: slews from 5 ps to the header's default_max_transition, loads from
0.5 fF to the cell's max_capacitance, which is measured as the load at which the output transition
reaches default_max_transition. A 7 x 7 grid gains points where the bilinear interpolation at a cell's
midpoint, checked by an extra ngspice run, is off by more than half the arc bound (5 % or 2 ps, the
specification's), up to 10 points per axis; every midpoint run is kept as a check.
"""
from __future__ import annotations

import json
import math
import multiprocessing as mp
import os
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import measure
from .interp import bilinear
from .kit import Corner, Header, Kit, UsherError, kit_area_um2, kit_ports
from .spice import cache as _cache
from .spice import session as _session

# The arc bound of the specification: a delay or slew within 5 % or 2 ps of ngspice, whichever is larger.
ARC_ERROR_PCT = 5.0
ARC_ERROR_PS = 2.0
# Half of it is for the interpolation between grid points; the other half for the project's runs
# against signoff's.
REFINE_FRACTION = 0.5
BASE_POINTS = 7
MAX_POINTS = 10
MIN_SLEW_PS = 5.0
MIN_LOAD_FF = 0.5
# Windows end when the output is within this share of VDD of its rail.
SETTLE_FRACTION = 1e-4
# Output transition at max_capacitance is found to this share of default_max_transition.
MAXCAP_TOLERANCE = 2e-3
MAX_WINDOW_TRIES = 4
# Dense scans that the indices are placed on: points per axis, and lines of the other axis scanned.
SCAN_POINTS = 25
SCAN_LINES = 4
# An axis takes the fewest points (from BASE_POINTS) whose worst 1-D interpolation error on the scans
# is at most this share of half the arc bound.
PLACE_TARGET = 0.5
# The maximum transient step: a share of the expected output transition and of the input ramp, with a floor.
STEP_SHARE_OF_TRANSITION = 1 / 40
STEP_SHARE_OF_RAMP = 1 / 2
STEP_FLOOR_S = 0.2e-12


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    timing_sense: str  # "positive_unate" or "negative_unate"
    side: tuple = ()  # other inputs held: ((pin, 0 or 1), ...)

    @property
    def name(self) -> str:
        return f"{self.related_pin}-{self.pin}"


@dataclass(frozen=True)
class CellDef:
    template: str
    inputs: tuple
    output: str
    function: str
    arcs: tuple


CELL_DEFS = {
    "sky130_fd_sc_hd__inv_2": CellDef("cell_1in.sp", ("A",), "Y", "(!A)",
                                      (Arc("A", "Y", "negative_unate"),)),
    "sky130_fd_sc_hd__buf_8": CellDef("cell_1in.sp", ("A",), "X", "(A)",
                                      (Arc("A", "X", "positive_unate"),)),
}

# Cells of the specification whose characterisation is not built yet, with the reason.
NOT_BUILT = {
    "sky130_fd_sc_hd__clkinv_8": "not characterised yet: its arc and runs are not built (signoff/pending)",
    "sky130_fd_sc_hd__clkbuf_4": "not characterised yet: its arc and runs are not built (signoff/pending)",
    "sky130_fd_sc_hd__nand2_4": "not characterised yet: two-input arcs with side states are not built "
                                "(signoff/pending)",
    "sky130_fd_sc_hd__ebufn_2": "not characterised yet: three-state arcs and their deck templates are not "
                                "built (signoff/pending)",
}


def arc_bound_s(value_s: float, fraction: float = 1.0) -> float:
    """The arc bound at a value: the larger of 5 % of it and 2 ps, times a fraction."""
    return fraction * max(ARC_ERROR_PCT / 100.0 * abs(value_s), ARC_ERROR_PS * 1e-12)


def geometric_index(lo: float, hi: float, n: int, digits: int = 5) -> list[float]:
    if not (0 < lo < hi) or n < 2:
        raise UsherError(f"an index needs 0 < {lo} < {hi} and at least two points")
    return [float(f"{v:.{digits}g}") for v in np.geomspace(lo, hi, n)]


def floor_sig(x: float, digits: int = 4) -> float:
    e = math.floor(math.log10(abs(x))) - digits + 1
    return math.floor(x / 10 ** e) * 10 ** e


# ---------------------------------------------------------------------------------------------------
# One worker's context: its session, the loaded circuit and the cache
# ---------------------------------------------------------------------------------------------------

@dataclass
class Context:
    kit: Kit
    corner: Corner
    header: Header
    cell: str
    celldef: CellDef
    netlist: Path
    cache: _cache.Cache
    sess: object = None
    deck_text: str = ""
    deck_hash: str = ""
    measure_hash: str = ""
    runs: list = field(default_factory=list)

    @property
    def vdd(self) -> float:
        return self.header.vdd_v


def deck_for(kit: Kit, corner: Corner, header: Header, cell: str, celldef: CellDef, netlist: Path) -> str:
    inp = celldef.inputs[0]
    return _session.render(
        celldef.template,
        cell=cell, corner=corner.name, in_pin=inp, out_pin=celldef.output,
        models=kit.models, section=corner.model_section, options=_session.OPTIONS_FILE,
        netlist=Path(netlist).resolve(), temp_c=f"{header.temp_c:g}", vdd_v=f"{header.vdd_v:g}",
        ramp_over_slew=repr(header.ramp_s(1.0)), ports=" ".join(kit_ports(kit, cell)),
    )


def open_context(ctx: Context):
    ctx.deck_text = deck_for(ctx.kit, ctx.corner, ctx.header, ctx.cell, ctx.celldef, ctx.netlist)
    ctx.deck_hash = _cache.deck_digest(ctx.deck_text, _session.HERE)
    definition = dict(ctx.header.measurement_definition(), settle_fraction=SETTLE_FRACTION,
                      window_rule="input edge start to output settled", arc_bound=[ARC_ERROR_PCT, ARC_ERROR_PS])
    ctx.measure_hash = _cache.measurement_digest(definition)


def _ensure_loaded(ctx: Context):
    if ctx.sess is None:
        ctx.sess = _session.session()
    name = f"{ctx.cell}.{ctx.corner.name}.sp"
    if ctx.sess.load(ctx.deck_hash, ctx.deck_text, name):
        ctx.runs.append({"kind": "model_load", "cell": ctx.cell, "sim_s": ctx.sess.load_seconds})


def _cached_run(ctx: Context, point: dict, analysis: str, measure_fn):
    """Measure one point: from the cache when its key is there, else from a fresh ngspice run."""
    version = (ctx.sess.version if ctx.sess is not None else _session.session().version)
    key = _cache.point_key(ctx.deck_hash, ctx.measure_hash, version, [point, analysis])
    hit = ctx.cache.get(key)
    if hit is not None:
        ctx.runs.append({"kind": analysis.split()[0], "point": point, "sim_s": 0.0, "cached": True})
        return hit
    _ensure_loaded(ctx)
    ctx.sess.alter(point)
    sim_s = ctx.sess.analysis(analysis)
    figures = measure_fn(ctx.sess)
    ctx.runs.append({"kind": analysis.split()[0], "point": point, "sim_s": sim_s, "cached": False,
                     "deck": str(ctx.sess.deck_path)})
    ctx.cache.put(key, figures)
    return figures


# ---------------------------------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------------------------------

def _edges(celldef: CellDef, arc: Arc, first_in_edge: str):
    other = {"rise": "fall", "fall": "rise"}
    e1_in = first_in_edge
    e2_in = other[e1_in]
    if arc.timing_sense == "positive_unate":
        return [(e1_in, e1_in), (e2_in, e2_in)]
    return [(e1_in, other[e1_in]), (e2_in, other[e2_in])]


def pulse_point(ctx: Context, arc: Arc, slew_ps: float, load_ff: float, fastest_guess_s: float,
                slowest_guess_s: float) -> dict:
    """One input pulse (rise then fall) at a slew and a load; the figures of both output edges.

    The pulse holds each level until the output has settled within SETTLE_FRACTION x VDD of its rail; a
    window that proves too short is run again with a longer one, never measured short."""
    h = ctx.header
    vdd = ctx.vdd
    ramp_s = h.ramp_s(slew_ps * 1e-12)
    fast = max(fastest_guess_s, 1e-12)
    slow = max(slowest_guess_s, fast)
    edges = _edges(ctx.celldef, arc, "rise")
    last_error = None
    for attempt in range(MAX_WINDOW_TRIES):
        hold_s = ramp_s + 10.0 * slow + 100e-12
        t_first_s = 20e-12
        t_second_s = t_first_s + ramp_s + hold_s
        t_stop_s = t_second_s + ramp_s + hold_s
        tmax_s = max_step(ramp_s, fast)
        point = {"slew_ps": slew_ps, "load_ff": load_ff, "t_first_ps": round(t_first_s * 1e12, 6),
                 "t_hold_ps": round(hold_s * 1e12, 6), "v_start": 0.0, "v_end": vdd}
        analysis = f"tran {tmax_s:.6g} {t_stop_s:.6g} 0 {tmax_s:.6g}"
        starts = [t_first_s, t_second_s]
        ends = [t_second_s, t_stop_s]

        def measure_fn(sess, starts=starts, ends=ends):
            vec = sess.vectors(["time", f"v({arc.related_pin})", f"v({arc.pin})", "i(vpwr)", "i(vpb)",
                                "i(vq)", "i(vin)"])
            t = vec["time"]
            vin, vout = vec[f"v({arc.related_pin})"], vec[f"v({arc.pin})"]
            out = {}
            for (in_edge, out_edge), t0, t1 in zip(edges, starts, ends):
                in_pct = h.input_threshold_pct_rise if in_edge == "rise" else h.input_threshold_pct_fall
                out_pct = h.output_threshold_pct_rise if out_edge == "rise" else h.output_threshold_pct_fall
                lo = h.slew_lower_threshold_pct_rise if out_edge == "rise" else h.slew_lower_threshold_pct_fall
                hi = h.slew_upper_threshold_pct_rise if out_edge == "rise" else h.slew_upper_threshold_pct_fall
                rail = vdd if out_edge == "rise" else 0.0
                t_settle = measure.settle_time(t, vout, rail, SETTLE_FRACTION * vdd, after=t0, before=t1)
                d = measure.delay(t, vin, vout, vdd, in_edge, out_edge, in_pct, out_pct, after=t0, before=t1)
                tr = measure.transition(t, vout, vdd, out_edge, lo, hi, h.slew_derate_from_library,
                                        after=t0, before=t1)
                e_supply = (measure.supply_energy(t, vec["i(vpwr)"], vdd, t0, t_settle)
                            + measure.supply_energy(t, vec["i(vpb)"], vdd, t0, t_settle))
                q_load = measure.charge(t, vec["i(vq)"], t0, t_settle)
                # the input source's charge over the input swing (its current is positive into +)
                c_in = measure.charge_over_swing(t, -vec["i(vin)"], vdd, t0, t_settle)
                out[out_edge] = {"in_edge": in_edge, "delay_s": d, "transition_s": tr,
                                 "window_s": t_settle - t0, "supply_energy_j": e_supply,
                                 "load_charge_c": q_load, "input_charge_over_swing_f": c_in}
            return out

        try:
            figures = _cached_run(ctx, point, analysis, measure_fn)
        except measure.MeasureError as exc:
            if "not settled" not in str(exc):
                raise measure.MeasureError(f"{ctx.cell} {arc.name} at {slew_ps} ps, {load_ff} fF: {exc}; "
                                           f"deck {ctx.sess.deck_path if ctx.sess else '?'}") from None
            last_error = exc
            slow *= 3.0
            continue
        fastest = min(figures["rise"]["transition_s"], figures["fall"]["transition_s"])
        if max_step(ramp_s, fastest) < 0.8 * tmax_s:
            # the step was set for a slower edge than the run gave: run again at the step it calls for
            last_error = measure.MeasureError(f"the step {tmax_s:.3g} s was too long for a {fastest:.3g} s edge")
            fast = fastest
            continue
        return figures
    raise measure.MeasureError(f"{ctx.cell} {arc.name} at {slew_ps} ps, {load_ff} fF: {last_error} after "
                               f"{MAX_WINDOW_TRIES} tries; deck {ctx.sess.deck_path}")


def leakage_state(ctx: Context, pin_levels: dict) -> float:
    """Power drawn from all sources at a static input state (op), in watts."""
    vdd = ctx.vdd
    inp = ctx.celldef.inputs[0]
    level = vdd * pin_levels[inp]
    point = {"v_start": level, "v_end": level}

    def measure_fn(sess):
        vec = sess.vectors(["i(vpwr)", "i(vpb)", "i(vin)"])
        p = -(vdd * vec["i(vpwr)"][0] + vdd * vec["i(vpb)"][0] + level * vec["i(vin)"][0])
        return {"power_w": float(p)}

    return _cached_run(ctx, point, "op", measure_fn)["power_w"]


# ---------------------------------------------------------------------------------------------------
# max_capacitance and the grid
# ---------------------------------------------------------------------------------------------------

def max_capacitance(ctx: Context, arc: Arc, slews_ps: list[float]) -> dict:
    """The load at which the slower output edge reaches default_max_transition, the least over the
    slews given (secant on transition against load, which is near linear at large loads)."""
    target = ctx.header.max_transition_s
    found = []
    for slew in slews_ps:
        pts = []
        fast, slow = 20e-12, 200e-12
        for c_ff in (10.0, 100.0):
            f = pulse_point(ctx, arc, slew, c_ff, fast, slow)
            fast = min(f["rise"]["transition_s"], f["fall"]["transition_s"])
            slow = max(f["rise"]["transition_s"], f["fall"]["transition_s"])
            pts.append((c_ff, slow))
        for _ in range(10):
            (c0, t0), (c1, t1) = pts[-2], pts[-1]
            if abs(t1 - target) <= MAXCAP_TOLERANCE * target:
                break
            if t1 == t0:
                raise UsherError(f"{ctx.cell}: the output transition does not move with load "
                                 f"({c0} fF and {c1} fF both give {t1 * 1e12:.4g} ps)")
            c_next = c1 + (target - t1) * (c1 - c0) / (t1 - t0)
            if c_next <= 0:
                c_next = c1 / 2
            c_next = float(f"{c_next:.6g}")
            f = pulse_point(ctx, arc, slew, c_next, fast * c_next / pts[-1][0], target)
            pts.append((c_next, max(f["rise"]["transition_s"], f["fall"]["transition_s"])))
        else:
            raise UsherError(f"{ctx.cell}: max_capacitance search at {slew} ps did not reach "
                             f"{target * 1e12:.4g} ps within {MAXCAP_TOLERANCE:.1%}")
        c_ff, tr = pts[-1]
        # the load that gives exactly the target on the last secant
        (c0, t0), (c1, t1) = pts[-2], pts[-1]
        c_at = c1 + (target - t1) * (c1 - c0) / (t1 - t0) if t1 != t0 else c1
        found.append({"slew_ps": slew, "load_ff": c_at, "transition_ps_at_last_run": tr * 1e12,
                      "runs": [(c, t * 1e12) for c, t in pts]})
    least = min(found, key=lambda r: r["load_ff"])
    return {"max_capacitance_ff": floor_sig(least["load_ff"], 4), "searches": found}


TABLES = (("cell_rise", "rise", "delay_s"), ("cell_fall", "fall", "delay_s"),
          ("rise_transition", "rise", "transition_s"), ("fall_transition", "fall", "transition_s"))


def _table(data: dict, slews, loads, edge, figure):
    return [[data[(s, l)][edge][figure] for l in loads] for s in slews]


def midpoint(slews, loads, i: int, j: int) -> tuple[float, float]:
    """The midpoint of grid cell (i, j), to 6 significant digits."""
    return (float(f"{(slews[i] + slews[i + 1]) / 2:.6g}"), float(f"{(loads[j] + loads[j + 1]) / 2:.6g}"))


def midpoint_errors(data: dict, slews, loads, i: int, j: int, mid: dict) -> dict:
    """Bilinear interpolation at a cell's midpoint against the midpoint's own run, per table."""
    s, l = midpoint(slews, loads, i, j)
    out = {}
    for name, edge, figure in TABLES:
        sub = [[data[(slews[a], loads[b])][edge][figure] for b in (j, j + 1)] for a in (i, i + 1)]
        est = bilinear([slews[i], slews[i + 1]], [loads[j], loads[j + 1]], sub, s, l)
        meas = mid[edge][figure]
        out[name] = {"table_s": est, "ngspice_s": meas, "error_s": est - meas,
                     "over_half_bound": abs(est - meas) / arc_bound_s(meas, REFINE_FRACTION),
                     "over_bound": abs(est - meas) / arc_bound_s(meas)}
    return out


def place_index(samples: list[float], curves: list, n_points: int) -> tuple[list[float], float]:
    """Pick n_points of the dense samples (both ends kept) that minimise the worst linear-interpolation
    error over every curve, in units of half the arc bound (dynamic programming over the intervals)."""
    x = np.asarray(samples, dtype=float)
    m = x.size
    if n_points < 2 or n_points > m:
        raise UsherError(f"cannot place {n_points} index points on {m} samples")
    ys = [np.asarray(c, dtype=float) for c in curves]
    bounds = [np.maximum(ARC_ERROR_PCT / 100.0 * np.abs(y), ARC_ERROR_PS * 1e-12) * REFINE_FRACTION
              for y in ys]
    err = np.zeros((m, m))
    for a in range(m):
        for b in range(a + 2, m):
            w = (x[a + 1:b] - x[a]) / (x[b] - x[a])
            worst = 0.0
            for y, bd in zip(ys, bounds):
                lin = y[a] + (y[b] - y[a]) * w
                worst = max(worst, float(np.max(np.abs(lin - y[a + 1:b]) / bd[a + 1:b])))
            err[a, b] = worst
    inf = float("inf")
    best = np.full((n_points, m), inf)
    prev = np.full((n_points, m), -1, dtype=int)
    best[0, 0] = 0.0
    for k in range(1, n_points):
        for b in range(1, m):
            for a in range(b):
                if best[k - 1, a] == inf:
                    continue
                v = max(best[k - 1, a], err[a, b])
                if v < best[k, b]:
                    best[k, b], prev[k, b] = v, a
    if best[n_points - 1, m - 1] == inf:
        raise UsherError("index placement found no solution")
    picks = [m - 1]
    for k in range(n_points - 1, 0, -1):
        picks.append(int(prev[k, picks[-1]]))
    return [float(x[i]) for i in reversed(picks)], float(best[n_points - 1, m - 1])


def characterize_arc(ctx: Context, arc: Arc, log=print) -> dict:
    """max_capacitance, then dense scans along each axis, then indices placed on them, the grid, and
    every cell's midpoint run as a check; an axis gains points (up to MAX_POINTS) while a midpoint is off
    by more than half the arc bound."""
    h = ctx.header
    max_slew_ps = float(f"{h.max_transition_s * 1e12:.6g}")  # default_max_transition, in ps
    mc = max_capacitance(ctx, arc, [MIN_SLEW_PS, max_slew_ps])
    slews_dense = geometric_index(MIN_SLEW_PS, max_slew_ps, SCAN_POINTS)
    loads_dense = geometric_index(MIN_LOAD_FF, mc["max_capacitance_ff"], SCAN_POINTS)
    lines = [round(k * (SCAN_POINTS - 1) / (SCAN_LINES - 1)) for k in range(SCAN_LINES)]
    data: dict = {}
    mids: dict = {}

    def guess_for(s, l):
        best = None
        for (s2, l2), f in list(data.items()) + list(mids.items()):
            d = abs(math.log(s2 / s)) + abs(math.log(l2 / l))
            if best is None or d < best[0]:
                best = (d, min(f["rise"]["transition_s"], f["fall"]["transition_s"]) * min(1.0, l / l2),
                        max(f["rise"]["transition_s"], f["fall"]["transition_s"]) * max(1.0, l / l2))
        if best is None:
            return (20e-12, h.max_transition_s * l / mc["max_capacitance_ff"] + 50e-12)
        return best[1], best[2]

    def point(s, l, store):
        if (s, l) not in store:
            other = mids if store is data else data
            store[(s, l)] = other[(s, l)] if (s, l) in other else pulse_point(ctx, arc, s, l, *guess_for(s, l))
        return store[(s, l)]

    for k in lines:
        for l in loads_dense:
            point(slews_dense[k], l, data)
        for s in slews_dense:
            point(s, loads_dense[k], data)

    def curves(axis):
        out = []
        for k in lines:
            for _, edge, fig in TABLES:
                if axis == "slew":
                    out.append([data[(s, loads_dense[k])][edge][fig] for s in slews_dense])
                else:
                    out.append([data[(slews_dense[k], l)][edge][fig] for l in loads_dense])
        return out

    def smallest(axis, least):
        dense = slews_dense if axis == "slew" else loads_dense
        cv = curves(axis)
        for n in range(least, MAX_POINTS + 1):
            knots, tau = place_index(dense, cv, n)
            if tau <= PLACE_TARGET or n == MAX_POINTS:
                return n, knots, tau

    n_s, slews, tau_s = smallest("slew", BASE_POINTS)
    n_l, loads, tau_l = smallest("load", BASE_POINTS)
    decisions = [{"slew_points": n_s, "slew_place_error": tau_s, "load_points": n_l, "load_place_error": tau_l}]
    while True:
        for s in slews:
            for l in loads:
                point(s, l, data)
        worst = None
        for i in range(len(slews) - 1):
            for j in range(len(loads) - 1):
                key = midpoint(slews, loads, i, j)
                errs = midpoint_errors(data, slews, loads, i, j, point(*key, mids))
                r = max(e["over_half_bound"] for e in errs.values())
                if r > 1.0 and (worst is None or r > worst[0]):
                    worst = (r, i, j)
        if worst is None or (n_s >= MAX_POINTS and n_l >= MAX_POINTS):
            break
        _, i, j = worst
        # which axis: the 1-D interpolation error along each, at the worst cell's edges
        s_mid, l_mid = midpoint(slews, loads, i, j)
        e_slew = e_load = 0.0
        for l in (loads[j], loads[j + 1]):
            p = point(s_mid, l, mids)
            for _, edge, fig in TABLES:
                est = (data[(slews[i], l)][edge][fig] + data[(slews[i + 1], l)][edge][fig]) / 2
                e_slew = max(e_slew, abs(est - p[edge][fig]) / arc_bound_s(p[edge][fig], REFINE_FRACTION))
        for s in (slews[i], slews[i + 1]):
            p = point(s, l_mid, mids)
            for _, edge, fig in TABLES:
                est = (data[(s, loads[j])][edge][fig] + data[(s, loads[j + 1])][edge][fig]) / 2
                e_load = max(e_load, abs(est - p[edge][fig]) / arc_bound_s(p[edge][fig], REFINE_FRACTION))
        axis = "slew" if (e_slew >= e_load and n_s < MAX_POINTS) or n_l >= MAX_POINTS else "load"
        if axis == "slew":
            n_s, slews, tau_s = smallest("slew", n_s + 1)
        else:
            n_l, loads, tau_l = smallest("load", n_l + 1)
        decisions.append({"worst_cell": [i, j], "over_half_bound": worst[0], "slew_axis_error": e_slew,
                          "load_axis_error": e_load, "added": axis, "slew_points": n_s, "load_points": n_l})

    checks = []
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            key = midpoint(slews, loads, i, j)
            for name, e in midpoint_errors(data, slews, loads, i, j, point(*key, mids)).items():
                checks.append({"table": name, "slew_ps": key[0], "load_ff": key[1], **e})
    grid = {(s, l): data[(s, l)] for s in slews for l in loads}
    tables = {name: _table(grid, slews, loads, edge, fig) for name, edge, fig in TABLES}
    energy = {edge: _table(grid, slews, loads, edge, "supply_energy_j") for edge in ("rise", "fall")}
    qload = {edge: _table(grid, slews, loads, edge, "load_charge_c") for edge in ("rise", "fall")}
    window = {edge: _table(grid, slews, loads, edge, "window_s") for edge in ("rise", "fall")}
    first = grid[(slews[0], loads[0])]
    in_edge = {edge: first[edge]["in_edge"] for edge in ("rise", "fall")}
    cin = {first[edge]["in_edge"]: [[grid[(s, l)][edge]["input_charge_over_swing_f"] for l in loads]
                                     for s in slews] for edge in ("rise", "fall")}
    return {
        "arc": asdict(arc), "index_1_slew_ps": slews, "index_2_load_ff": loads,
        "max_capacitance": mc, "tables_s": tables, "supply_energy_j": energy, "load_charge_c": qload,
        "window_s": window, "input_edge_of_output_edge": in_edge, "input_charge_over_swing_f": cin,
        "midpoint_checks": checks, "refinement": decisions,
        "scan_points": len(data), "midpoint_runs": len(mids),
    }


# ---------------------------------------------------------------------------------------------------
# Jobs and workers
# ---------------------------------------------------------------------------------------------------

def _worker_init(counter, build_dir: str):
    with counter.get_lock():
        n = counter.value
        counter.value += 1
    os.environ["USHER_WORKER"] = str(n)
    _session.session(Path(build_dir) / "runs" / f"w{n}")


def run_arc(kit_name: str, corner_name: str, cell: str, arc_index: int, netlist: str, build_dir: str) -> dict:
    """One arc of a cell, both its edges (one pulse per point gives both): the unit of work of a worker.
    The job of a cell's first arc also measures the cell's leakage states."""
    from .kit import corner_header, get_corner, get_kit

    t_start = time.perf_counter()
    kit = get_kit(kit_name)
    corner = get_corner(corner_name)
    header = corner_header(kit, corner)
    celldef = CELL_DEFS[cell]
    ctx = Context(kit, corner, header, cell, celldef, Path(netlist), _cache.Cache(Path(build_dir) / "cache"))
    open_context(ctx)
    out = {}
    if arc_index == 0:
        inp = celldef.inputs[0]
        out["leakage_w"] = {f"{inp}": leakage_state(ctx, {inp: 1}), f"!{inp}": leakage_state(ctx, {inp: 0})}
    out["arc"] = characterize_arc(ctx, celldef.arcs[arc_index], log=lambda m: None)
    out["runs"] = [dict(r, arc=celldef.arcs[arc_index].name) for r in ctx.runs]
    out["wall_s"] = time.perf_counter() - t_start
    out["worker"] = os.environ.get("USHER_WORKER", "main")
    out["ngspice"] = ctx.sess.version if ctx.sess else None
    return out


def cell_result(kit: Kit, corner: Corner, cell: str, netlist: Path, arc_jobs: list[dict]) -> dict:
    """A cell's record (what liberty.cell_lines reads) from the results of its arcs, in arc order."""
    celldef = CELL_DEFS[cell]
    runs = [r for job in arc_jobs for r in job["runs"]]
    return {
        "cell": cell, "corner": corner.name, "kit": kit.name,
        "netlist_sha256": _session.file_digest(Path(netlist)),
        "area_um2": kit_area_um2(kit, cell),
        "function": celldef.function, "inputs": list(celldef.inputs), "output": celldef.output,
        "leakage_w": arc_jobs[0]["leakage_w"], "arcs": [job["arc"] for job in arc_jobs], "runs": runs,
        "model_loads": sum(1 for r in runs if r["kind"] == "model_load"),
        "wall_s": sum(job["wall_s"] for job in arc_jobs),
        "workers": sorted({job["worker"] for job in arc_jobs}),
        "ngspice": arc_jobs[0]["ngspice"],
    }


def characterize(kit: Kit, corner: Corner, cells: list[str], netlists: dict, build_dir: Path, jobs: int,
                 progress=None) -> dict:
    """Characterise cells on `jobs` workers, work handed out by (cell, arc); returns {cell: result or error}."""
    build_dir = Path(build_dir)
    out_dir = build_dir / "characterization" / corner.name
    out_dir.mkdir(parents=True, exist_ok=True)
    units = [(c, i) for c in cells for i in range(len(CELL_DEFS[c].arcs))]
    done: dict = {c: {} for c in cells}
    results: dict = {}
    ctx = mp.get_context("spawn")
    counter = ctx.Value("i", 0)
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(units))), mp_context=ctx,
                             initializer=_worker_init, initargs=(counter, str(build_dir))) as pool:
        futures = {pool.submit(run_arc, kit.name, corner.name, c, i, str(netlists[c]), str(build_dir)): (c, i)
                   for c, i in units}
        for fut in as_completed(futures):
            cell, i = futures[fut]
            try:
                done[cell][i] = fut.result()
            except UsherError as exc:
                done[cell][i] = exc
            if len(done[cell]) < len(CELL_DEFS[cell].arcs):
                continue
            errors = [r for r in done[cell].values() if isinstance(r, Exception)]
            if errors:
                results[cell] = errors[0]
            else:
                res = cell_result(kit, corner, cell, netlists[cell], [done[cell][k] for k in sorted(done[cell])])
                path = out_dir / f"{cell}.json"
                tmp = path.with_suffix(".json.tmp")
                tmp.write_text(json.dumps(res, indent=1))
                tmp.replace(path)
                results[cell] = res
            if progress:
                progress(cell, results[cell])
    return results


def max_step(ramp_s: float, transition_s: float) -> float:
    """The transient's maximum step: a share of the input ramp and of the output transition, with a floor."""
    return max(min(ramp_s * STEP_SHARE_OF_RAMP, transition_s * STEP_SHARE_OF_TRANSITION), STEP_FLOOR_S)
