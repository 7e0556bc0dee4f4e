"""Line decks run in ngspice: one worker process a cell and topology, every point by alterparam."""
from __future__ import annotations

import dataclasses
import math
import time
from pathlib import Path

import numpy as np

from .. import measure
from ..driver.levels import pin_arc
from ..characterize import run_apart
from ..header import corner_header
from ..kit import UsherError, get_corner, get_kit
from ..solver import mna
from ..spice import cache as _cache
from ..spice import session as _session
from . import decks, figures, solved

MAX_HOLD_TRIES = 3
# transient step: a share of the input ramp and of T0, with a floor
STEP_SHARE = 1 / 20
STEP_FLOOR_S = 0.2e-12
# ngspice's time points in one run, as many as the solver's steps
MAX_NGSPICE_STEPS = mna.MAX_STEPS
# deck parameters that a point may set, by topology
DECK_PARAMETERS = {
    "t": ("z0_ohm", "td_ps", "slew_ps", "c_rx_ff"),
    "lumped": ("z0_ohm", "td_ps", "slew_ps", "c_rx_ff"),
    "ltra": ("l_nh_per_mm", "c_ff_per_mm", "length_mm", "slew_ps", "c_rx_ff"),
    "rc": ("r_ohm_per_mm", "c_ff_per_mm", "length_mm", "slew_ps", "c_rx_ff"),
    "rlc": ("r_ohm_per_mm", "l_nh_per_mm", "c_ff_per_mm", "length_mm", "slew_ps", "c_rx_ff"),
}


def max_step_s(ramp_s: float, t0_s: float | None) -> float:
    """An RC ladder has no T0, so its step follows the ramp alone."""
    return max((ramp_s if t0_s is None else min(ramp_s, t0_s)) * STEP_SHARE, STEP_FLOOR_S)


def step_counts(topology: str, header, point: dict, hold_tries: int = 1) -> dict:
    """The time points of ngspice and the steps of the solver over a point's run with its longest hold,
    each as (count, step in s, stop in s, limit)."""
    ramp_s = header.ramp_s(float(point["slew_ps"]) * 1e-12)
    t0_s = None if point.get("t0_s") is None else float(point["t0_s"])
    hold_s = float(point["t_hold_ps"]) * 1e-12 * 2.0 ** (hold_tries - 1)
    stop_s = decks.edge_times(ramp_s, hold_s)[2]
    step_s = max_step_s(ramp_s, t0_s)
    found = {"ngspice": (stop_s / step_s, step_s, stop_s, MAX_NGSPICE_STEPS)}
    if point.get("solve", True):
        # the solver's step divides the line's delay; a ladder has no line element
        solver_step_s = solved.max_step_s(ramp_s)
        if topology in ("t", "ltra") and t0_s is not None:
            solver_step_s = t0_s / math.ceil(t0_s / solver_step_s)
        found["solver"] = (stop_s / solver_step_s, solver_step_s, stop_s, mna.MAX_STEPS)
    return found


def check_step_counts(topology: str, header, point: dict, what: str, hold_tries: int = 1) -> None:
    """Refuses a point whose run would pass ngspice's or the solver's count limit, before any run. A point's
    settle_reason says why its hold is as long as it is."""
    for who, (count, step_s, stop_s, limit) in step_counts(topology, header, point, hold_tries).items():
        if not count <= limit:
            reason = point.get("settle_reason")
            raise UsherError(f"{what}: {reason + ', so ' if reason else ''}the run would take {count:.3g} steps of "
                             f"{who} ({step_s * 1e12:.3g} ps each over {stop_s * 1e9:.4g} ns), more than its limit "
                             f"of {limit:,}")


def point_deck_values(topology: str, point: dict) -> dict:
    names = DECK_PARAMETERS[topology]
    missing = [name for name in names if name not in point]
    if missing:
        raise UsherError(f"a {topology} line point lacks {', '.join(missing)}")
    return {name: float(point[name]) for name in names}


def channel_currents(session, line: decks.LineCell, side: str, near_v, vdd: float):
    """The pull-up's current from VPWR (or the pull-down's into VGND) at its fingers on the rail, and the
    current through the network: of a stack of two, the channel current of the fingers that the swept gate
    switches, as in an inverter, because the held fingers also carry the stack node's charge."""
    rail = sum(session.vector(name) for name in line.channel_vectors(side))
    if line.playback:
        return rail, rail

    # the model reports a finger's current without its direction: the ends of its channel give it
    stack = line.stack_vector(side)
    inner_v = session.vector(stack) if stack else near_v
    rail *= np.sign(vdd - inner_v) if side == "pull_up" else np.sign(inner_v)
    if not stack:
        return rail, rail
    if line.switched_sits_on_rail(side):
        return rail, rail
    switched = sum(session.vector(name) for name in line.channel_vectors(side, switched=True))
    switched *= np.sign(inner_v - near_v) if side == "pull_up" else np.sign(near_v - inner_v)
    return rail, switched


def run_point(session, line: decks.LineCell, topology: str, header, point: dict) -> dict:
    """Both output edges of one input pulse; the hold doubles while the line has not settled."""
    vdd = header.vdd_v
    ramp_s = header.ramp_s(point["slew_ps"] * 1e-12)
    t0_s = None if point.get("t0_s") is None else float(point["t0_s"])
    hold_s = float(point["t_hold_ps"]) * 1e-12
    edges = pin_arc(line.cell, line.in_pin).edges("rise")
    names = line.vectors(topology)
    what = decks.point_text(line.cell, topology, point)
    last_error = None
    for tries in range(1, MAX_HOLD_TRIES + 1):
        check_step_counts(topology, header, point, f"{what}, hold {tries} of {MAX_HOLD_TRIES}", tries)
        first_s, second_s, stop_s = decks.edge_times(ramp_s, hold_s)
        step_s = max_step_s(ramp_s, t0_s)
        values = dict(point_deck_values(topology, point), t_first_ps=decks.FIRST_EDGE_PS, t_hold_ps=hold_s * 1e12)
        session.alter(values)
        sim_s = session.analysis(f"tran {step_s:.6g} {stop_s:.6g} 0 {step_s:.6g}")
        vectors = {"time": session.vector("time")}
        vectors.update({role: session.vector(name) for role, name in names.items()})
        for side in ("pull_up", "pull_down"):
            vectors[side], vectors[f"{side}_through"] = channel_currents(session, line, side, vectors["near"], vdd)
        try:
            edge_results = [figures.edge_figures(vectors, vdd, in_edge, out_edge, start_s, end_s, t0_s)
                            for (in_edge, out_edge), (start_s, end_s)
                            in zip(edges, [(first_s, second_s), (second_s, stop_s)])]
        except measure.MeasureError as exc:
            if "not settled" not in str(exc):
                raise measure.MeasureError(f"{what}, hold {hold_s * 1e9:.4g} ns: {exc}; deck {session.deck_path}") \
                    from None
            last_error = exc
            hold_s *= 2.0
            continue
        result = {"point": dict(point), "deck_values": values, "sim_s": sim_s, "step_s": step_s,
                  "edges": {edge["out_edge"]: edge for edge in edge_results}}
        if point.get("keep_waveforms"):
            result["waveforms"] = {role: np.asarray(vector) for role, vector in vectors.items()}
        return result
    raise measure.MeasureError(f"{what}: {last_error} after {MAX_HOLD_TRIES} holds of up to "
                               f"{hold_s / 2 * 1e9:.4g} ns; deck {session.deck_path}")


def run_task(task: dict) -> dict:
    """Every point of one cell on one topology in this worker's own libngspice."""
    start_s = time.perf_counter()
    kit = get_kit(task["kit"])
    corner = get_corner(task["corner"])
    header = corner_header(kit, corner)
    line = decks.LineCell(**task["line"])
    deck_text = decks.line_deck(task["topology"], kit, corner, header, line, Path(task["netlist"]),
                                task.get("sections"))
    session = _session.session(Path(task["run_dir"]))
    session.load(_cache.deck_digest(deck_text, _session.HERE), deck_text,
                 f"{line.cell}.{line.in_pin}.{corner.name}.line_{task['topology']}.sp")
    results = [run_point(session, line, task["topology"], header, point) for point in task["points"]]
    if task.get("solver"):
        solved.solve_session(session, line, task["topology"], header, results, task["solver"])
    return {"topology": task["topology"], "cell": line.cell, "results": results, "load_s": session.load_seconds,
            "ngspice": session.version, "deck": str(session.deck_path), "wall_s": time.perf_counter() - start_s}


def task(kit_name: str, corner_name: str, line: decks.LineCell, topology: str, netlist: Path, run_dir: Path,
         points: list[dict], solver: dict | None = None, sections: int | None = None) -> dict:
    """One worker's session. solver, when given, names the driver tables and the extracted netlist with
    which the own solver runs every point again on the same deck; sections is a ladder's count."""
    return {"kit": kit_name, "corner": corner_name, "line": dataclasses.asdict(line), "topology": topology,
            "netlist": str(netlist), "run_dir": str(run_dir), "points": points, "solver": solver,
            "sections": sections}


def run_tasks(tasks: list[dict], jobs: int, build_dir: Path, echo=None) -> list[dict]:
    """Each task in a fresh worker process, because a second circuit in one libngspice loads slower."""

    def done(result):
        if echo:
            echo(f"  {result['cell']} {result['topology']}: {len(result['results'])} runs, model load "
                 f"{result['load_s']:.1f} s, {result['wall_s']:.1f} s in all")

    return run_apart(run_task, tasks, jobs, build_dir, done, "line sessions")
