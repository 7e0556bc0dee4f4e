"""Line points run again by the own solver, on the deck that ngspice ran and over the same window."""
from __future__ import annotations

import time
from pathlib import Path

import numpy as np

from .. import measure
from ..driver.levels import pin_arc
from ..driver import stages as _stages
from ..driver.tables import DriverTables, read_tables
from ..solver import deck as _deck
from ..solver import mna
from ..solver.drivers import CellDriver
from ..solver.elements import SolverError
from . import decks, figures

# the solver's largest step is a share of the input ramp; the step itself divides T0
SOLVER_STEP_SHARE = 1 / 50


def max_step_s(ramp_s: float) -> float:
    return ramp_s * SOLVER_STEP_SHARE


def instances(tables: dict, netlists: dict):
    """Each X line of a characterised cell becomes its fitted driver."""

    def make(instance):
        if instance.cell not in tables:
            raise SolverError(f"{instance.name}: no driver tables for {instance.cell}")
        return CellDriver(instance, tables[instance.cell], netlists[instance.cell])

    return make


def solver_vectors(result: mna.Transient, line: decks.LineCell, topology: str) -> dict:
    """The roles that figures.edge_figures reads, named as in the ngspice run."""
    names = line.vectors(topology)
    vectors = {"time": result.time_s}
    for role in ("in", "gate", "near", "far"):
        vectors[role] = result.vector(names[role])
    instance = decks.INSTANCE
    vectors["pull_up"] = result.vector(f"{instance}:pull_up")
    vectors["pull_down"] = result.vector(f"{instance}:pull_down")
    # the tables' currents are those of the stage at rest, the same at every finger of a stack
    vectors["pull_up_through"], vectors["pull_down_through"] = vectors["pull_up"], vectors["pull_down"]
    # the terminal currents add the displacement current of the output stage's charge at each rail
    vectors["pull_up_terminal"] = vectors["pull_up"] + np.gradient(result.vector(f"{instance}:charge_vpwr"),
                                                                   result.time_s)
    vectors["pull_down_terminal"] = vectors["pull_down"] - np.gradient(result.vector(f"{instance}:charge_vgnd"),
                                                                       result.time_s)
    return vectors


def solver_case(deck_text: str, source: str, line: decks.LineCell, header, measured: dict,
                step_share: float = SOLVER_STEP_SHARE) -> tuple:
    """(deck, stop_s, max_step_s) of the solver on the deck and the parameter values of one ngspice point."""
    values = measured["deck_values"]
    deck = _deck.read_deck(deck_text, source, params=values, cells=(line.cell,))
    ramp_s = header.ramp_s(values["slew_ps"] * 1e-12)
    _, _, stop_s = decks.edge_times(ramp_s, values["t_hold_ps"] * 1e-12)
    return deck, stop_s, ramp_s * step_share


def solver_figures(result: mna.Transient, wall_s: float, line: decks.LineCell, topology: str, header,
                   measured: dict, keep_waveforms: bool = False, settled_only: bool = True) -> dict:
    """The figures of both edges of a solver run, measured as for ngspice. With settled_only False, an edge
    whose line does not settle or whose far end does not cross gets the figures that exist
    (figures.unsettled_figures)."""
    values = measured["deck_values"]
    ramp_s = header.ramp_s(values["slew_ps"] * 1e-12)
    first_s, second_s, stop_s = decks.edge_times(ramp_s, values["t_hold_ps"] * 1e-12)
    t0_s = None if measured["point"].get("t0_s") is None else float(measured["point"]["t0_s"])
    vectors = solver_vectors(result, line, topology)
    edges = pin_arc(line.cell, line.in_pin).edges("rise")
    found = {}
    for (in_edge, out_edge), (begin_s, end_s) in zip(edges, [(first_s, second_s), (second_s, stop_s)]):
        try:
            found[out_edge] = figures.edge_figures(vectors, header.vdd_v, in_edge, out_edge, begin_s, end_s, t0_s)
        except measure.MeasureError as exc:
            if settled_only:
                raise measure.MeasureError(f"{line.cell} {topology} line, solver at {values}: {exc}") from None
            found[out_edge] = figures.unsettled_figures(vectors, header.vdd_v, in_edge, out_edge, begin_s, end_s,
                                                        t0_s)
    # the staircase at ngspice's sample times, each from its own run's gate 50 % time
    for out_edge, edge in found.items():
        reference = measured["edges"][out_edge]
        for end in ("near", "far"):
            times_s = np.asarray(reference[f"{end}_sample_times_s"]) + edge["gate_t50_s"]
            edge[f"{end}_sample_times_s"] = list(reference[f"{end}_sample_times_s"])
            edge[f"{end}_samples_v"] = figures.samples_at(vectors["time"], vectors[end], times_s)
    solved = {"point": dict(measured["point"]), "deck_values": values, "sim_s": wall_s, "step_s": result.step_s,
              "least_step_s": result.least_step_s, "largest_step_s": result.largest_step_s,
              "steps": result.steps, "newton_iterations": result.newton_iterations, "edges": found}
    if keep_waveforms:
        solved["waveforms"] = {role: np.asarray(vector) for role, vector in vectors.items()}
    return solved


def solve_point(deck_text: str, source: str, line: decks.LineCell, topology: str, header, measured: dict,
                tables: DriverTables, netlist: _stages.Netlist, step_share: float = SOLVER_STEP_SHARE,
                keep_waveforms: bool = False, settled_only: bool = True) -> dict:
    """The solver on the deck and the parameter values of one ngspice point (its last hold), alone."""
    deck, stop_s, max_step_s = solver_case(deck_text, source, line, header, measured, step_share)
    start_s = time.perf_counter()
    result = mna.transient(deck, stop_s, max_step_s, instances({line.cell: tables}, {line.cell: netlist}), grow=True)
    return solver_figures(result, time.perf_counter() - start_s, line, topology, header, measured, keep_waveforms,
                          settled_only)


def solve_session(session, line: decks.LineCell, topology: str, header, results: list[dict], solver: dict) -> None:
    """The solver on every point that the session ran (but those marked solve False) as one batch, each
    result given its "solver" figures. A case that fails raises with its own point once the batch is over."""
    tables = read_tables(solver["tables"])
    netlist = solver["netlist"]
    deck_text = Path(session.deck_path).read_text()
    chosen = [result for result in results if result["point"].get("solve", True)]
    if not chosen:
        return
    cases = [solver_case(deck_text, str(session.deck_path), line, header, result) for result in chosen]
    start_s = time.perf_counter()
    found = mna.transient_batch(cases, instances({line.cell: tables}, {line.cell: netlist}), grow=True)
    wall_s = time.perf_counter() - start_s
    failures = []
    for result, solution in zip(chosen, found):
        if isinstance(solution, SolverError):
            failures.append(f"{decks.point_text(line.cell, topology, result['point'])}: {solution}")
            continue
        # the batch's wall time is shared out by the cases' steps
        share = solution.steps / sum(item.steps for item in found if not isinstance(item, SolverError))
        result["solver"] = solver_figures(solution, wall_s * share, line, topology, header, result,
                                          keep_waveforms=bool(result["point"].get("keep_waveforms")),
                                          settled_only=solver.get("settled_only", True))
    if failures:
        raise SolverError(f"{line.cell} {topology}: the solver failed on {len(failures)} of {len(chosen)} cases: "
                          + "; ".join(failures))
