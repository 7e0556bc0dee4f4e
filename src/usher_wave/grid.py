"""Indices, max_capacitance and the refinement of an arc's grid."""
from __future__ import annotations

import math
from dataclasses import asdict

import numpy as np

from . import three_state
from .cells import Arc, state_after, when_text
from .interp import bilinear
from .kit import UsherError
from .points import ARC_ERROR_PCT, ARC_ERROR_PS, Context, pulse_point

# half the arc bound for interpolation, the other half for the project's runs against signoff's
REFINE_FRACTION = 0.5
BASE_POINTS = 7
MAX_POINTS = 10
MIN_SLEW_PS = 5.0
MIN_LOAD_FF = 0.5
MAXCAP_TOLERANCE = 2e-3
MAXCAP_SECANT_STEPS = 10
SCAN_POINTS = 25
SCAN_LINES = 4
# share of half the arc bound that the placed indices may miss the scans by
PLACE_TARGET = 0.5

TABLES = (("cell_rise", "rise", "delay_s"), ("cell_fall", "fall", "delay_s"),
          ("rise_transition", "rise", "transition_s"), ("fall_transition", "fall", "transition_s"))
EDGES = ("rise", "fall")
ENERGY_FIGURES = ("supply_energy_j", "load_charge_c", "window_s")
# the three_state_disable arc's grid, placed geometrically
DISABLE_POINTS = 7
SETTLE_GUESS_MARGIN = 1.5


def arc_point(context: Context, arc: Arc, slew_ps: float, load_ff: float, fastest_guess_s: float,
              slowest_guess_s: float, settle_guess_s: float = 0.0) -> dict:
    """Both output edges of an arc at one slew and load."""
    if arc.timing_type == "three_state_enable":
        return three_state.enable_point(context, arc, slew_ps, load_ff, fastest_guess_s, slowest_guess_s,
                                        settle_guess_s)
    return pulse_point(context, arc, slew_ps, load_ff, fastest_guess_s, slowest_guess_s, settle_guess_s)


def arc_bound_s(value_s: float, fraction: float = 1.0) -> float:
    return fraction * max(ARC_ERROR_PCT / 100.0 * abs(value_s), ARC_ERROR_PS * 1e-12)


def geometric_index(low: float, high: float, count: int, digits: int = 5) -> list[float]:
    if not (0 < low < high) or count < 2:
        raise UsherError(f"an index needs 0 < {low} < {high} and at least two points")
    return [float(f"{v:.{digits}g}") for v in np.geomspace(low, high, count)]


def floor_significant(value: float, digits: int = 4) -> float:
    exponent = math.floor(math.log10(abs(value))) - digits + 1
    return math.floor(value / 10 ** exponent) * 10 ** exponent


def slower_transition_s(figures: dict) -> float:
    return max(figures["rise"]["transition_s"], figures["fall"]["transition_s"])


def faster_transition_s(figures: dict) -> float:
    return min(figures["rise"]["transition_s"], figures["fall"]["transition_s"])


def settle_after_ramp_s(figures: dict, ramp_s: float) -> float:
    """How long the slower edge took to settle once its input ramp had ended."""
    return max(figures[edge]["window_s"] for edge in EDGES) - ramp_s


def secant_load_ff(first: tuple, second: tuple, target_s: float) -> float:
    """The load at which the line through two (load_ff, transition_s) points reaches target_s."""
    (load_0, transition_0), (load_1, transition_1) = first, second
    return load_1 + (target_s - transition_1) * (load_1 - load_0) / (transition_1 - transition_0)


def max_capacitance_at(context: Context, arc: Arc, slew_ps: float) -> dict:
    """The load at which the slower output edge reaches default_max_transition at one slew."""
    target_s = context.header.max_transition_s
    runs = []
    fastest_s, slowest_s = 20e-12, 200e-12
    for load_ff in (10.0, 100.0):
        figures = arc_point(context, arc, slew_ps, load_ff, fastest_s, slowest_s)
        fastest_s, slowest_s = faster_transition_s(figures), slower_transition_s(figures)
        runs.append((load_ff, slowest_s))
    for _ in range(MAXCAP_SECANT_STEPS):
        (load_0, transition_0), (load_1, transition_1) = runs[-2], runs[-1]
        if abs(transition_1 - target_s) <= MAXCAP_TOLERANCE * target_s:
            break
        if transition_1 == transition_0:
            raise UsherError(f"{context.cell}: the output transition does not move with load "
                             f"({load_0} fF and {load_1} fF both give {transition_1 * 1e12:.4g} ps)")
        load_next = secant_load_ff(runs[-2], runs[-1], target_s)
        if load_next <= 0:
            load_next = load_1 / 2
        load_next = float(f"{load_next:.6g}")
        figures = arc_point(context, arc, slew_ps, load_next, fastest_s * load_next / load_1, target_s)
        runs.append((load_next, slower_transition_s(figures)))
    else:
        raise UsherError(f"{context.cell}: max_capacitance search at {slew_ps} ps did not reach "
                         f"{target_s * 1e12:.4g} ps within {MAXCAP_TOLERANCE:.1%}")
    (_, transition_0), (load_1, transition_1) = runs[-2], runs[-1]
    load_at_ff = secant_load_ff(runs[-2], runs[-1], target_s) if transition_1 != transition_0 else load_1
    return {"slew_ps": slew_ps, "load_ff": load_at_ff, "transition_ps_at_last_run": transition_1 * 1e12,
            "runs": [(load, transition * 1e12) for load, transition in runs]}


def max_capacitance(context: Context, arc: Arc, slews_ps: list[float]) -> dict:
    """The least over the slews given of the load at which the slower edge reaches default_max_transition."""
    searches = [max_capacitance_at(context, arc, slew_ps) for slew_ps in slews_ps]
    least = min(searches, key=lambda search: search["load_ff"])
    return {"max_capacitance_ff": floor_significant(least["load_ff"], 4), "searches": searches}


def table_of(runs: dict, slews, loads, edge: str, figure: str) -> list[list[float]]:
    return [[runs[(slew, load)][edge][figure] for load in loads] for slew in slews]


def midpoint(slews, loads, i: int, j: int) -> tuple[float, float]:
    return (float(f"{(slews[i] + slews[i + 1]) / 2:.6g}"), float(f"{(loads[j] + loads[j + 1]) / 2:.6g}"))


def midpoint_errors(runs: dict, slews, loads, i: int, j: int, check: dict, tables=TABLES) -> dict:
    """Bilinear interpolation at a cell's midpoint against the midpoint's own run, per table."""
    slew, load = midpoint(slews, loads, i, j)
    out = {}
    for name, edge, figure in tables:
        corners = [[runs[(slews[a], loads[b])][edge][figure] for b in (j, j + 1)] for a in (i, i + 1)]
        table_s = bilinear([slews[i], slews[i + 1]], [loads[j], loads[j + 1]], corners, slew, load)
        ngspice_s = check[edge][figure]
        error_s = table_s - ngspice_s
        out[name] = {"table_s": table_s, "ngspice_s": ngspice_s, "error_s": error_s,
                     "over_half_bound": abs(error_s) / arc_bound_s(ngspice_s, REFINE_FRACTION),
                     "over_bound": abs(error_s) / arc_bound_s(ngspice_s)}
    return out


def interval_errors(samples: np.ndarray, curves: list[np.ndarray], bounds: list[np.ndarray]) -> np.ndarray:
    """errors[a, b]: the worst error of a straight line from sample a to sample b, over bound."""
    count = samples.size
    errors = np.zeros((count, count))
    for a in range(count):
        for b in range(a + 2, count):
            share = (samples[a + 1:b] - samples[a]) / (samples[b] - samples[a])
            worst = 0.0
            for curve, bound in zip(curves, bounds):
                line = curve[a] + (curve[b] - curve[a]) * share
                worst = max(worst, float(np.max(np.abs(line - curve[a + 1:b]) / bound[a + 1:b])))
            errors[a, b] = worst
    return errors


def place_index(samples: list[float], curves: list, n_points: int) -> tuple[list[float], float]:
    """n_points of the samples, both ends kept, with the least worst linear-interpolation error over every
    curve in units of half the arc bound (dynamic programming over the intervals)."""
    x = np.asarray(samples, dtype=float)
    count = x.size
    if n_points < 2 or n_points > count:
        raise UsherError(f"cannot place {n_points} index points on {count} samples")
    ys = [np.asarray(curve, dtype=float) for curve in curves]
    bounds = [np.maximum(ARC_ERROR_PCT / 100.0 * np.abs(y), ARC_ERROR_PS * 1e-12) * REFINE_FRACTION for y in ys]
    errors = interval_errors(x, ys, bounds)
    best = np.full((n_points, count), np.inf)
    previous = np.full((n_points, count), -1, dtype=int)
    best[0, 0] = 0.0
    for k in range(1, n_points):
        for b in range(1, count):
            for a in range(b):
                if best[k - 1, a] == np.inf:
                    continue
                value = max(best[k - 1, a], errors[a, b])
                if value < best[k, b]:
                    best[k, b], previous[k, b] = value, a
    if best[n_points - 1, count - 1] == np.inf:
        raise UsherError("index placement found no solution")
    picks = [count - 1]
    for k in range(n_points - 1, 0, -1):
        picks.append(int(previous[k, picks[-1]]))
    return [float(x[i]) for i in reversed(picks)], float(best[n_points - 1, count - 1])


class ArcRuns:
    """Grid and midpoint runs of one arc; a point is run once, whichever store asks first.

    point(slew_ps, load_ff), when given, runs a point in place of arc_point and its guesses."""

    def __init__(self, context: Context, arc: Arc, max_capacitance_ff: float, point=None, tables=TABLES):
        self.context = context
        self.arc = arc
        self.max_capacitance_ff = max_capacitance_ff
        self.point = point
        self.tables = tables
        self.grid: dict = {}
        self.checks: dict = {}

    def guess(self, slew_ps: float, load_ff: float) -> tuple[float, float, float]:
        """Fastest and slowest output transition, scaled from the nearest point run so far, and half as long
        again as that point took to settle after its input ramp."""
        best = None
        for (slew_run, load_run), figures in list(self.grid.items()) + list(self.checks.items()):
            distance = abs(math.log(slew_run / slew_ps)) + abs(math.log(load_run / load_ff))
            if best is None or distance < best[0]:
                settle_s = settle_after_ramp_s(figures, self.context.header.ramp_s(slew_run * 1e-12))
                best = (distance, faster_transition_s(figures) * min(1.0, load_ff / load_run),
                        slower_transition_s(figures) * max(1.0, load_ff / load_run),
                        SETTLE_GUESS_MARGIN * settle_s * max(1.0, load_ff / load_run))
        if best is None:
            return 20e-12, self.context.header.max_transition_s * load_ff / self.max_capacitance_ff + 50e-12, 0.0
        return best[1], best[2], best[3]

    def run(self, slew_ps: float, load_ff: float, store: dict) -> dict:
        key = (slew_ps, load_ff)
        if key not in store:
            other = self.checks if store is self.grid else self.grid
            if key in other:
                store[key] = other[key]
            elif self.point:
                store[key] = self.point(slew_ps, load_ff)
            else:
                store[key] = arc_point(self.context, self.arc, slew_ps, load_ff, *self.guess(slew_ps, load_ff))
        return store[key]

    def grid_point(self, slew_ps: float, load_ff: float) -> dict:
        return self.run(slew_ps, load_ff, self.grid)

    def check_point(self, slew_ps: float, load_ff: float) -> dict:
        return self.run(slew_ps, load_ff, self.checks)


class DenseScans:
    """Lines of runs along each axis, on which the indices are placed."""

    def __init__(self, runs: ArcRuns, max_slew_ps: float):
        self.runs = runs
        self.slews = geometric_index(MIN_SLEW_PS, max_slew_ps, SCAN_POINTS)
        self.loads = geometric_index(MIN_LOAD_FF, runs.max_capacitance_ff, SCAN_POINTS)
        self.lines = [round(k * (SCAN_POINTS - 1) / (SCAN_LINES - 1)) for k in range(SCAN_LINES)]

    def run(self):
        for k in self.lines:
            for load in self.loads:
                self.runs.grid_point(self.slews[k], load)
            for slew in self.slews:
                self.runs.grid_point(slew, self.loads[k])

    def curves(self, axis: str) -> list[list[float]]:
        grid = self.runs.grid
        out = []
        for k in self.lines:
            for _, edge, figure in TABLES:
                if axis == "slew":
                    out.append([grid[(slew, self.loads[k])][edge][figure] for slew in self.slews])
                else:
                    out.append([grid[(self.slews[k], load)][edge][figure] for load in self.loads])
        return out

    def fewest_points(self, axis: str, least: int) -> tuple[int, list[float], float]:
        """The fewest index points, from least, whose placement meets PLACE_TARGET (or MAX_POINTS)."""
        samples = self.slews if axis == "slew" else self.loads
        curves = self.curves(axis)
        for count in range(least, MAX_POINTS + 1):
            knots, error = place_index(samples, curves, count)
            if error <= PLACE_TARGET or count == MAX_POINTS:
                return count, knots, error
        raise UsherError(f"cannot place {least} index points: the cap is {MAX_POINTS}")


def worst_midpoint(runs: ArcRuns, slews, loads):
    """(over half bound, i, j) of the worst cell whose midpoint is off by more than half the bound."""
    worst = None
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            check = runs.check_point(*midpoint(slews, loads, i, j))
            errors = midpoint_errors(runs.grid, slews, loads, i, j, check, runs.tables)
            over = max(error["over_half_bound"] for error in errors.values())
            if over > 1.0 and (worst is None or over > worst[0]):
                worst = (over, i, j)
    return worst


def axis_errors(runs: ArcRuns, slews, loads, i: int, j: int) -> tuple[float, float]:
    """The 1-D interpolation error along each axis at the edges of cell (i, j), over half the bound."""
    slew_mid, load_mid = midpoint(slews, loads, i, j)
    grid = runs.grid
    slew_error = load_error = 0.0
    for load in (loads[j], loads[j + 1]):
        check = runs.check_point(slew_mid, load)
        for _, edge, figure in runs.tables:
            estimate = (grid[(slews[i], load)][edge][figure] + grid[(slews[i + 1], load)][edge][figure]) / 2
            value = check[edge][figure]
            slew_error = max(slew_error, abs(estimate - value) / arc_bound_s(value, REFINE_FRACTION))
    for slew in (slews[i], slews[i + 1]):
        check = runs.check_point(slew, load_mid)
        for _, edge, figure in runs.tables:
            estimate = (grid[(slew, loads[j])][edge][figure] + grid[(slew, loads[j + 1])][edge][figure]) / 2
            value = check[edge][figure]
            load_error = max(load_error, abs(estimate - value) / arc_bound_s(value, REFINE_FRACTION))
    return slew_error, load_error


def pick_axis(slew_error: float, load_error: float, slew_points: int, load_points: int) -> str:
    if (slew_error >= load_error and slew_points < MAX_POINTS) or load_points >= MAX_POINTS:
        return "slew"
    return "load"


def refine(runs: ArcRuns, scans: DenseScans):
    """Grow the indices while a midpoint is off by more than half the arc bound, up to MAX_POINTS."""
    slew_points, slews, slew_error = scans.fewest_points("slew", BASE_POINTS)
    load_points, loads, load_error = scans.fewest_points("load", BASE_POINTS)
    decisions = [{"slew_points": slew_points, "slew_place_error": slew_error, "load_points": load_points,
                  "load_place_error": load_error}]
    while True:
        for slew in slews:
            for load in loads:
                runs.grid_point(slew, load)
        worst = worst_midpoint(runs, slews, loads)
        if worst is None or (slew_points >= MAX_POINTS and load_points >= MAX_POINTS):
            return slews, loads, decisions
        over, i, j = worst
        slew_axis_error, load_axis_error = axis_errors(runs, slews, loads, i, j)
        axis = pick_axis(slew_axis_error, load_axis_error, slew_points, load_points)
        if axis == "slew":
            slew_points, slews, slew_error = scans.fewest_points("slew", slew_points + 1)
        else:
            load_points, loads, load_error = scans.fewest_points("load", load_points + 1)
        decisions.append({"worst_cell": [i, j], "over_half_bound": over, "slew_axis_error": slew_axis_error,
                          "load_axis_error": load_axis_error, "added": axis, "slew_points": slew_points,
                          "load_points": load_points})


def arc_record(arc: Arc, runs: ArcRuns, slews, loads, max_cap: dict, decisions: list) -> dict:
    """What liberty.py reads of one arc."""
    celldef = runs.context.celldef
    checks = []
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            slew, load = midpoint(slews, loads, i, j)
            errors = midpoint_errors(runs.grid, slews, loads, i, j, runs.check_point(slew, load), runs.tables)
            for name, error in errors.items():
                checks.append({"table": name, "slew_ps": slew, "load_ff": load, **error})
    grid = {(slew, load): runs.grid[(slew, load)] for slew in slews for load in loads}
    first = grid[(slews[0], loads[0])]
    record = {
        "arc": asdict(arc), "index_1_slew_ps": slews, "index_2_load_ff": loads,
        "max_capacitance": max_cap,
        "tables_s": {name: table_of(grid, slews, loads, edge, figure) for name, edge, figure in TABLES},
        "supply_energy_j": {edge: table_of(grid, slews, loads, edge, "supply_energy_j") for edge in EDGES},
        "load_charge_c": {edge: table_of(grid, slews, loads, edge, "load_charge_c") for edge in EDGES},
        "window_s": {edge: table_of(grid, slews, loads, edge, "window_s") for edge in EDGES},
        "input_edge_of_output_edge": {edge: first[edge]["in_edge"] for edge in EDGES},
        "input_charge_over_swing_f": {first[edge]["in_edge"]: table_of(grid, slews, loads, edge,
                                                                       "input_charge_over_swing_f")
                                      for edge in EDGES},
        "state_after": {edge: when_text(state_after(celldef, arc, first[edge]["in_edge"], edge)) for edge in EDGES},
        "midpoint_checks": checks, "refinement": decisions,
        "scan_points": len(runs.grid), "midpoint_runs": len(runs.checks),
    }
    if arc.timing_type == "three_state_enable":
        # each enable is followed by a disable with no pull, whose energies go with related_pin TE_B too
        for figure in ENERGY_FIGURES:
            record[f"disable_{figure}"] = {edge: [[grid[(slew, load)][edge]["disable"][figure] for load in loads]
                                                  for slew in slews] for edge in EDGES}
        record["disable_state_after"] = {edge: when_text(state_after(celldef, arc, "rise", edge)) for edge in EDGES}
        record["input_charge_over_swing_f"]["rise"] = [
            [grid[(slew, load)]["rise"]["disable"]["input_charge_over_swing_f"] for load in loads] for slew in slews]
    return record


def refine_by_halving(runs: ArcRuns, slews: list[float], loads: list[float]):
    """Grow the indices, a midpoint at a time on the axis that misses more, while a midpoint is off by more
    than half the arc bound, up to MAX_POINTS."""
    decisions = []
    while True:
        for slew in slews:
            for load in loads:
                runs.grid_point(slew, load)
        worst = worst_midpoint(runs, slews, loads)
        if worst is None or (len(slews) >= MAX_POINTS and len(loads) >= MAX_POINTS):
            return slews, loads, decisions
        over, i, j = worst
        slew_axis_error, load_axis_error = axis_errors(runs, slews, loads, i, j)
        axis = pick_axis(slew_axis_error, load_axis_error, len(slews), len(loads))
        slew_mid, load_mid = midpoint(slews, loads, i, j)
        if axis == "slew":
            slews = sorted(slews + [slew_mid])
        else:
            loads = sorted(loads + [load_mid])
        decisions.append({"worst_cell": [i, j], "over_half_bound": over, "slew_axis_error": slew_axis_error,
                          "load_axis_error": load_axis_error, "added": axis, "slew_points": len(slews),
                          "load_points": len(loads)})


def characterize_disable(context: Context, arc: Arc) -> dict:
    """three_state_disable on a geometric grid up to the max_capacitance of the cell's first arc, grown by
    halving where a midpoint misses; transitions as scalars at the least slew and load."""
    max_slew_ps = float(f"{context.header.max_transition_s * 1e12:.6g}")
    max_cap = max_capacitance(context, context.celldef.arcs[0], [MIN_SLEW_PS, max_slew_ps])
    tables = (("cell_rise", "rise", "delay_s"), ("cell_fall", "fall", "delay_s"))
    runs = ArcRuns(context, arc, max_cap["max_capacitance_ff"],
                   point=lambda slew_ps, load_ff: three_state.disable_point(context, arc, slew_ps, load_ff),
                   tables=tables)
    slews, loads, decisions = refine_by_halving(
        runs, geometric_index(MIN_SLEW_PS, max_slew_ps, DISABLE_POINTS),
        geometric_index(MIN_LOAD_FF, max_cap["max_capacitance_ff"], DISABLE_POINTS))
    checks = []
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            slew, load = midpoint(slews, loads, i, j)
            errors = midpoint_errors(runs.grid, slews, loads, i, j, runs.check_point(slew, load), tables)
            checks += [{"table": name, "slew_ps": slew, "load_ff": load, **error} for name, error in errors.items()]
    grid = runs.grid
    scalar = three_state.disable_point(context, arc, slews[0], loads[0], with_transition=True)
    return {
        "arc": asdict(arc), "index_1_slew_ps": slews, "index_2_load_ff": loads, "max_capacitance": max_cap,
        "r_pull_ohm": three_state.R_PULL_OHM, "move_share_of_vdd": three_state.DISABLE_MOVE_SHARE,
        "tables_s": {name: table_of(grid, slews, loads, edge, figure) for name, edge, figure in tables},
        "level_before_v": {edge: table_of(grid, slews, loads, edge, "level_before_v") for edge in EDGES},
        "transition_s": {"rise": scalar["rise"]["transition_s"], "fall": scalar["fall"]["transition_s"],
                         "slew_ps": slews[0], "load_ff": loads[0]},
        "midpoint_checks": checks, "refinement": decisions,
        "scan_points": len(runs.grid), "midpoint_runs": len(runs.checks),
    }


def characterize_arc(context: Context, arc: Arc) -> dict:
    if arc.timing_type == "three_state_disable":
        return characterize_disable(context, arc)
    max_slew_ps = float(f"{context.header.max_transition_s * 1e12:.6g}")
    max_cap = max_capacitance(context, arc, [MIN_SLEW_PS, max_slew_ps])
    runs = ArcRuns(context, arc, max_cap["max_capacitance_ff"])
    scans = DenseScans(runs, max_slew_ps)
    scans.run()
    slews, loads, decisions = refine(runs, scans)
    return arc_record(arc, runs, slews, loads, max_cap, decisions)
