"""Figures of inv_2 at tt against second simulations and hand calculations, and the grid's picks."""
from __future__ import annotations

import json
import re
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import (BUF8, INV2, NAND2, finish_ngspice_batch, inv2_deck_values, liberty_pin, render_case,
                      start_ngspice_batch)
from usher_wave import characterize, grid, liberty, measure, points
from usher_wave.cells import CELL_DEFS, input_states, when_text
from usher_wave.flow import point_counts
from usher_wave.kit import UsherError
from usher_wave.spice import session as _session

SLEW_PS = 100.0
LOAD_FF = 10.0
LOAD_2_FF = 40.0
# inv_2's max_capacitance at tt: the slower output edge reaches default_max_transition (1.5 ns) here at a
# 1.5 ns input, as test_internal_energy_at_max_capacitance_against_a_run_held_twice_as_long asserts
MAX_CAP_FF = 281.5
MAX_SLEW_PS = 1500.0
# fastest and slowest output transition guessed for pulse_point
GUESS = (20e-12, 200e-12)
# a small grid whose middle slew and least load are the batch decks' point
GRID_SLEWS_PS = [20.0, SLEW_PS, 400.0]
GRID_LOADS_FF = [LOAD_FF, LOAD_2_FF]
T_FIRST_PS = 20.0
T_HOLD_PS = 1000.0
VDD = 1.8


def edge_spacing_ps(tt_header) -> float:
    """From one input edge of the batch decks' pulse to the next: the full ramp and the hold."""
    return tt_header.ramp_s(SLEW_PS * 1e-12) * 1e12 + T_HOLD_PS


@pytest.fixture(scope="module")
def references(the_kit, tt, tt_header, inv2_extracted, tmp_path_factory):
    """The batch ngspice runs, started at once so that they load their models while the session does."""
    folder = tmp_path_factory.mktemp("references")
    values = inv2_deck_values(the_kit, tt, tt_header, inv2_extracted)
    meas = render_case("inv2_meas.sp", **values, slew_ps=SLEW_PS, load_ff=LOAD_FF, t_first_ps=T_FIRST_PS,
                       t_hold_ps=T_HOLD_PS, tmax_ps=0.2, t_stop_ps=2500)
    t_second_ps = T_FIRST_PS + edge_spacing_ps(tt_header)
    charge = render_case("inv2_charge.sp", **values, slew_ps=SLEW_PS, load_ff=LOAD_FF, t_first_ps=T_FIRST_PS,
                         t_hold_ps=T_HOLD_PS, t_second_ps=f"{t_second_ps:.9g}",
                         t_stop_ps=f"{t_second_ps + edge_spacing_ps(tt_header):.9g}", tmax_ps=0.2)
    op = render_case("inv2_op.sp", **values)
    return {"meas": start_ngspice_batch(meas, folder, "inv2_meas.sp"),
            "charge": start_ngspice_batch(charge, folder, "inv2_charge.sp"),
            "op": start_ngspice_batch(op, folder, "inv2_op.sp")}


def meas_results(stdout: str) -> dict:
    """name = value lines of .meas, TRIG/TARG and INTEG alike; ngspice may print a name capitalised."""
    found = re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s+(?:targ|from)=", stdout, re.M)
    return {name.lower(): float(value) for name, value in found}


@pytest.fixture(scope="module")
def meas_reference(references) -> dict:
    return meas_results(finish_ngspice_batch(references["meas"]))


@pytest.fixture(scope="module")
def charges(references) -> dict:
    return meas_results(finish_ngspice_batch(references["charge"]))


@pytest.fixture(scope="module")
def op_reference(references) -> dict:
    """Static power in watts by the input's level in volts."""
    out = finish_ngspice_batch(references["op"])
    rows = re.findall(r"^\d+\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", out, re.M)
    return {float(level): float(power) for _, level, power in rows}


@pytest.fixture(scope="module")
def context(make_inv2_context, tmp_path_factory):
    return make_inv2_context(tmp_path_factory.mktemp("cache"))


@pytest.fixture(scope="module")
def arc(context):
    return context.celldef.arcs[0]


@pytest.fixture(scope="module")
def leakage_w(context):
    """As run_arc names the states: 'A' for A = 1, '!A' for A = 0."""
    found = {when_text(state): points.leakage_state(context, state) for state in input_states(context.celldef)}
    assert sorted(found) == ["!A", "A"]
    return found


@pytest.fixture(scope="module")
def at_load(context, arc):
    return {load: points.pulse_point(context, arc, SLEW_PS, load, *GUESS) for load in (LOAD_FF, LOAD_2_FF)}


@pytest.fixture(scope="module")
def inv2_grid(context, arc, leakage_w, the_kit, tt, tt_header, inv2_extracted):
    """A 3 x 2 grid of inv_2 run as characterize_arc runs it, the record cell_result makes of it, and the
    Liberty text of that record."""
    runs = grid.ArcRuns(context, arc, MAX_CAP_FF)
    for slew_ps in GRID_SLEWS_PS:
        for load_ff in GRID_LOADS_FF:
            runs.grid_point(slew_ps, load_ff)
    record = grid.arc_record(arc, runs, GRID_SLEWS_PS, GRID_LOADS_FF,
                             {"max_capacitance_ff": MAX_CAP_FF, "searches": []}, [])
    job = {"leakage_w": leakage_w, "arc": record, "arc_name": arc.name, "runs": [], "wall_s": 0.0,
           "worker": "main", "ngspice": context.session.version}
    result = characterize.cell_result(the_kit, tt, INV2, inv2_extracted, [job])
    return SimpleNamespace(runs=runs, record=record, text=liberty.library_text([result], tt_header, "inv2", "tt"))


def test_delay_and_transition_against_ngspice_meas(references, at_load, meas_reference):
    # references comes first, so that the batch runs load their models while the session loads its own
    reference = meas_reference
    assert set(reference) >= {"cell_fall", "fall_transition", "cell_rise", "rise_transition"}, reference
    figures = at_load[LOAD_FF]
    # inv_2 is negative unate: the output falls on the input's rise, and rises on its fall
    assert (figures["fall"]["in_edge"], figures["rise"]["in_edge"]) == ("rise", "fall")
    ours = {"cell_fall": figures["fall"]["delay_s"], "fall_transition": figures["fall"]["transition_s"],
            "cell_rise": figures["rise"]["delay_s"], "rise_transition": figures["rise"]["transition_s"]}
    bounds = {name: max(0.005 * abs(reference[name]), 0.2e-12) for name in ours}
    for name, value in ours.items():
        assert abs(value - reference[name]) <= bounds[name], (name, value, reference[name])
    # the edges differ by over ten times the bound (today 96.5 against 56.6 ps in delay, 66.2 against
    # 39.5 ps in transition), so a swapped edge fails above
    for rise, fall in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        assert abs(reference[rise] - reference[fall]) > 10 * max(bounds[rise], bounds[fall])


def test_leakage_against_operating_points(op_reference, leakage_w):
    reference = op_reference
    assert sorted(reference) == [0.0, 1.8], reference
    assert leakage_w["!A"] == pytest.approx(reference[0.0], rel=0.01)
    assert leakage_w["A"] == pytest.approx(reference[1.8], rel=0.01)
    # the states differ by more than 1 %, so swapped states fail above
    assert abs(reference[1.8] - reference[0.0]) > 0.1 * reference[1.8]


def test_charge_over_swing_of_a_plain_capacitor(tmp_path):
    out_file = tmp_path / "cap_ramp.txt"
    deck = render_case("cap_ramp.sp", options=_session.OPTIONS_FILE, c_ff=10, t_start_ps=20, t_end_ps=120,
                       swing_v=1.8, tmax_ps=1, t_stop_ps=200, out_file=out_file)
    finish_ngspice_batch(start_ngspice_batch(deck, tmp_path, "cap_ramp.sp"))
    data = np.loadtxt(out_file, skiprows=1)
    t, v, i = data[:, 0], data[:, 1], data[:, 2]
    assert v[0] == pytest.approx(0.0, abs=1e-12) and v[-1] == pytest.approx(1.8, rel=1e-9)
    c_f = measure.charge_over_swing(t, i, v[-1] - v[0], 0.0, t[-1])
    assert c_f == pytest.approx(10e-15, rel=1e-3)
    # the source delivers the charge: its current reads negative
    assert measure.charge(t, i, 0.0, t[-1]) < 0


def one_slew_arc(pulses: list[dict], slew_ps: float, loads_ff: list[float]) -> dict:
    """The figures of pulse_point at one slew and several loads, laid out as arc_record lays out an arc."""
    return {
        "index_1_slew_ps": [slew_ps], "index_2_load_ff": list(loads_ff),
        # inv_2 is left at A = 0 by Y's rise and at A = 1 by its fall
        "state_after": {"rise": "!A", "fall": "A"},
        "supply_energy_j": {edge: [[p[edge]["supply_energy_j"] for p in pulses]] for edge in ("rise", "fall")},
        "load_charge_c": {edge: [[p[edge]["load_charge_c"] for p in pulses]] for edge in ("rise", "fall")},
        "window_s": {edge: [[p[edge]["window_s"] for p in pulses]] for edge in ("rise", "fall")},
    }


def test_internal_power_convention(at_load, leakage_w, charges, op_reference, tt_header):
    """With switching_power_split_model "true" each edge carries +/- 1/2 C VDD^2 of the load."""
    pulses = [at_load[LOAD_FF], at_load[LOAD_2_FF]]
    arc_figures = one_slew_arc(pulses, SLEW_PS, [LOAD_FF, LOAD_2_FF])
    energy_fj = liberty.internal_energy_tables(arc_figures, leakage_w, VDD, "A", 1e-15)
    rise, fall = energy_fj["rise_power"][0], energy_fj["fall_power"][0]

    # 1/2 x (1.8 V)^2 = 1.62 fJ per fF, up on the rise and down on the fall
    assert (rise[1] - rise[0]) / (LOAD_2_FF - LOAD_FF) == pytest.approx(+1.62, rel=0.03)
    assert (fall[1] - fall[0]) / (LOAD_2_FF - LOAD_FF) == pytest.approx(-1.62, rel=0.03)
    # the charge delivered to the load: 10 fF x 1.8 V = 18 fC and 40 fF x 1.8 V = 72 fC, into it on the rise
    for pulse, charge_c in zip(pulses, (18e-15, 72e-15)):
        assert pulse["rise"]["load_charge_c"] == pytest.approx(charge_c, rel=1e-3)
        assert pulse["fall"]["load_charge_c"] == pytest.approx(-charge_c, rel=1e-3)

    # at 10 fF, from the .meas INTEG deck, whose windows run from one input edge to the next (1166.7 ps):
    # supply energy -1.8 V x (q_vpwr + q_vpb), less the op's leakage over that window, less 1/2 x 1.8 V x the
    # load's charge (today 27.9 fJ on the rise and -19.1 fJ on the fall)
    window_s = edge_spacing_ps(tt_header) * 1e-12
    rise_fj = (-1.8 * (charges["q_vpwr_y_rise"] + charges["q_vpb_y_rise"]) - op_reference[0.0] * window_s
               - 0.5 * 1.8 * charges["q_load_y_rise"]) / 1e-15
    fall_fj = (-1.8 * (charges["q_vpwr_y_fall"] + charges["q_vpb_y_fall"]) - op_reference[1.8] * window_s
               - 0.5 * 1.8 * -charges["q_load_y_fall"]) / 1e-15
    assert rise[0] == pytest.approx(rise_fj, rel=5e-3)
    assert fall[0] == pytest.approx(fall_fj, rel=5e-3)
    assert rise_fj > 10 and fall_fj < -10


def test_pin_capacitance_in_the_liberty_text_against_ngspice_integ(inv2_grid, charges):
    at = liberty.pin_capacitance_f("A", [inv2_grid.record])
    # the middle slew and least load of the grid are the deck's point
    assert (at["rise_slew_ps"], at["fall_slew_ps"]) == (SLEW_PS, SLEW_PS) and GRID_LOADS_FF[0] == LOAD_FF
    pin = liberty_pin(inv2_grid.text, INV2, "A")
    # VIN delivers the charge on A's rise, so it reads negative there; over 1.8 V, in the header's pF
    rise_pf = -charges["q_in_a_rise"] / 1.8 / 1e-12
    fall_pf = charges["q_in_a_fall"] / 1.8 / 1e-12
    assert 0.004 < rise_pf < 0.0055  # 4.70 fF today
    assert pin["rise_capacitance"] == pytest.approx(rise_pf, rel=5e-3)
    assert pin["fall_capacitance"] == pytest.approx(fall_pf, rel=5e-3)
    assert pin["capacitance"] == pytest.approx((rise_pf + fall_pf) / 2, rel=5e-3)
    # Both edges move the same charge (the input's charge depends only on the settled states at either end),
    # so this cannot tell a swapped edge. It does catch a sign, a factor of 2 or a unit.


def test_rise_and_fall_power_in_the_liberty_text_by_hand(inv2_grid, leakage_w):
    power = liberty_pin(inv2_grid.text, INV2, "Y").get_groups("internal_power")[0]
    written_rise = power.get_groups("rise_power")[0].get_array("values")
    written_fall = power.get_groups("fall_power")[0].get_array("values")
    assert written_rise.shape == written_fall.shape == (3, 2)

    # the last row and column: 400 ps and 40 fF
    figures = inv2_grid.runs.grid[(400.0, 40.0)]
    rise, fall = figures["rise"], figures["fall"]
    # 40 fF x 1.8 V = 72 fC into the load on the rise and out of it on the fall
    assert rise["load_charge_c"] == pytest.approx(72e-15, rel=1e-3)
    assert fall["load_charge_c"] == pytest.approx(-72e-15, rel=1e-3)
    # Y rises on A's fall (A = 0 after it) and falls on A's rise (A = 1 after it); the energy unit is
    # capacitive_load_unit x voltage_unit^2 = 1 pF x (1 V)^2 = 1e-12 J
    rise_pj = (rise["supply_energy_j"] - leakage_w["!A"] * rise["window_s"]
               - 0.5 * 1.8 * rise["load_charge_c"]) / 1e-12
    fall_pj = (fall["supply_energy_j"] - leakage_w["A"] * fall["window_s"]
               - 0.5 * 1.8 * -fall["load_charge_c"]) / 1e-12
    # printed to 7 digits
    assert written_rise[2][1] == pytest.approx(rise_pj, rel=2e-6)
    assert written_fall[2][1] == pytest.approx(fall_pj, rel=2e-6)
    assert rise_pj > 0.04 and fall_pj < -0.04


def test_each_run_records_its_own_time(make_inv2_context, arc, the_kit, tt, inv2_extracted, tmp_path,
                                       monkeypatch):
    context = make_inv2_context(tmp_path / "cache")
    session = context.session
    real_load = session.load
    loads_s = []

    def load(key, deck_text, name):
        loaded = real_load(key, deck_text, name)
        if loads_s:
            return loaded
        # The module's circuit is usually loaded already, and a second load would take seconds: the first
        # call then counts as a load taking a made-up 0.25 s.
        if not loaded:
            monkeypatch.setattr(session, "load_seconds", 0.25)
        loads_s.append(session.load_seconds)
        return True

    monkeypatch.setattr(session, "load", load)
    simulated_before_s = session.sim_seconds
    walls_s = []
    for run in (lambda: points.leakage_state(context, {"A": 1}),
                lambda: points.pulse_point(context, arc, SLEW_PS, LOAD_FF, *GUESS)):
        start_s = time.perf_counter()
        run()
        walls_s.append(time.perf_counter() - start_s)

    first_time = list(context.runs)
    assert first_time[0] == {"kind": "model_load", "cell": INV2, "sim_s": loads_s[0]}
    # the pulse takes the supply current of the state each edge leaves from an operating point, A at 1 from
    # the leakage run's cache entry and A at 0 anew
    simulated = [run for run in first_time[1:] if not run["cached"]]
    assert [(run["kind"], run["cached"]) for run in first_time[1:4]] == [("op", False), ("op", True), ("op", False)]
    assert [run["kind"] for run in simulated][:3] == ["op", "op", "tran"]
    assert {run["kind"] for run in simulated[3:]} <= {"tran"}
    for run in simulated:
        assert run["sim_s"] > 0
        assert Path(run["deck"]).read_text() == context.deck_text
    # each run's own time: together they are what the session counted, and the op took no longer than its call
    assert sum(run["sim_s"] for run in simulated) == pytest.approx(session.sim_seconds - simulated_before_s,
                                                                   rel=1e-9)
    assert simulated[0]["sim_s"] <= walls_s[0]

    # the same points again come from the cache, at no time
    points.leakage_state(context, {"A": 1})
    points.pulse_point(context, arc, SLEW_PS, LOAD_FF, *GUESS)
    again = context.runs[len(first_time):]
    assert again and all(run["cached"] is True and run["sim_s"] == 0.0 for run in again)

    job = {"leakage_w": {"A": 0.0, "!A": 0.0}, "arc": {}, "arc_name": arc.name, "wall_s": sum(walls_s),
           "worker": "main", "ngspice": session.version, "runs": [dict(run, arc=arc.name) for run in context.runs]}
    result = characterize.cell_result(the_kit, tt, INV2, inv2_extracted, [job])
    assert result["runs"] == job["runs"] and result["model_loads"] == 1


def internal_energy_over(vectors: dict, vdd: float, leakage_w: float, t0: float, t1: float) -> float:
    """Supply energy less leakage less half of VDD x the delivered charge, over [t0, t1] (joules)."""
    t = vectors["time"]
    energy = (measure.supply_energy(t, vectors["i(vpwr)"], vdd, t0, t1)
              + measure.supply_energy(t, vectors["i(vpb)"], vdd, t0, t1))
    charge = measure.charge(t, vectors["i(vq)"], t0, t1)
    return energy - leakage_w * (t1 - t0) - 0.5 * vdd * abs(charge)


def test_internal_energy_at_max_capacitance_against_a_run_held_twice_as_long(
        context, arc, leakage_w, tt_header, monkeypatch):
    """At the largest load, the window that ends when the output is within 1e-4 VDD of its rail gives the
    internal energy of a run held twice as long, over its whole hold, within 1 fJ."""
    vdd = tt_header.vdd_v
    session = context.session
    seen = {}
    real_alter, real_analysis = session.alter, session.analysis
    monkeypatch.setattr(session, "alter",
                        lambda parameters: (seen.update(point=dict(parameters)), real_alter(parameters))[1])
    monkeypatch.setattr(session, "analysis", lambda command: (seen.update(analysis=command),
                                                              real_analysis(command))[1])
    figures = points.pulse_point(context, arc, MAX_SLEW_PS, MAX_CAP_FF, 1.0e-9, 1.5e-9)
    monkeypatch.undo()
    # this is inv_2's max_capacitance: the slower output edge takes default_max_transition here
    slower = max(figures["rise"]["transition_s"], figures["fall"]["transition_s"])
    assert slower == pytest.approx(tt_header.max_transition_s, rel=5e-3)
    short = liberty.internal_energy_tables(one_slew_arc([figures], MAX_SLEW_PS, [MAX_CAP_FF]), leakage_w, vdd,
                                           "A", 1.0)

    point, analysis = seen["point"], seen["analysis"]
    step_s = float(analysis.split()[1])
    ramp_s = tt_header.ramp_s(MAX_SLEW_PS * 1e-12)
    t_first_s = point["t_first_ps"] * 1e-12
    hold_s = 2 * point["t_hold_ps"] * 1e-12
    t_second_s = t_first_s + ramp_s + hold_s
    t_stop_s = t_second_s + ramp_s + hold_s
    session.alter(dict(point, t_hold_ps=2 * point["t_hold_ps"]))
    session.analysis(f"tran {step_s:.6g} {t_stop_s:.6g} 0 {step_s:.6g}")
    vectors = session.vectors(["time", "i(vpwr)", "i(vpb)", "i(vq)"])
    assert vectors["time"][-1] == pytest.approx(t_stop_s, rel=1e-9)
    long_fall = internal_energy_over(vectors, vdd, leakage_w["A"], t_first_s, t_second_s)
    long_rise = internal_energy_over(vectors, vdd, leakage_w["!A"], t_second_s, t_stop_s)
    # the short windows end well before the long ones
    assert max(figures["rise"]["window_s"], figures["fall"]["window_s"]) < 0.5 * (t_second_s - t_first_s)
    assert short["fall_power"][0][0] == pytest.approx(long_fall, abs=1e-15)
    assert short["rise_power"][0][0] == pytest.approx(long_rise, abs=1e-15)


def test_arc_bound_just_either_side_of_40_ps():
    # 5 % of 40 ps is 2 ps: below, the 2 ps floor; above, 5 %
    assert grid.arc_bound_s(39e-12) == pytest.approx(2e-12, rel=1e-12)
    assert grid.arc_bound_s(40e-12) == pytest.approx(2e-12, rel=1e-12)
    assert grid.arc_bound_s(41e-12) == pytest.approx(2.05e-12, rel=1e-12)
    assert grid.arc_bound_s(-41e-12, 0.5) == pytest.approx(1.025e-12, rel=1e-12)


def fake_pulse_point(lines: dict, slower_edge: str = "rise"):
    """pulse_point on made-up transitions linear in load: lines[slew_ps] = (t0_s, s_per_ff) of the slower
    edge; the other edge is 0.8 times it."""
    faster_edge = {"rise": "fall", "fall": "rise"}[slower_edge]

    def point(context, arc, slew_ps, load_ff, fastest_guess_s, slowest_guess_s, settle_guess_s=0.0):
        t0_s, s_per_ff = lines[slew_ps]
        slow_s = t0_s + s_per_ff * load_ff
        return {slower_edge: {"transition_s": slow_s}, faster_edge: {"transition_s": 0.8 * slow_s}}
    return point


# 1.5 ns reached by the slower edge at 284 fF from one input slew and at 281.52 fF from the other
AT_284_FF = (80e-12, (1.5e-9 - 80e-12) / 284.0)
AT_281_52_FF = (270e-12, (1.5e-9 - 270e-12) / 281.52)


@pytest.mark.parametrize("order", [(5.0, 1500.0), (1500.0, 5.0)])
def test_max_capacitance_takes_the_least_over_slews_in_either_order(monkeypatch, tt_header, order):
    made_up = SimpleNamespace(header=tt_header, cell="made-up")
    for lines in ({5.0: AT_284_FF, 1500.0: AT_281_52_FF}, {5.0: AT_281_52_FF, 1500.0: AT_284_FF}):
        monkeypatch.setattr(grid, "pulse_point", fake_pulse_point(lines))
        max_cap = grid.max_capacitance(made_up, CELL_DEFS[INV2].arcs[0], list(order))
        assert max_cap["max_capacitance_ff"] == 281.5  # the least, to four digits, rounded down
        assert [search["slew_ps"] for search in max_cap["searches"]] == list(order)
    # a transition that does not move with load fails
    monkeypatch.setattr(grid, "pulse_point", fake_pulse_point({5.0: (1e-10, 0.0), 1500.0: (1e-10, 0.0)}))
    with pytest.raises(UsherError, match="does not move with load"):
        grid.max_capacitance(made_up, CELL_DEFS[INV2].arcs[0], list(order))


@pytest.mark.parametrize("slower_edge", ["rise", "fall"])
def test_max_capacitance_takes_the_slower_edge(monkeypatch, tt_header, slower_edge):
    made_up = SimpleNamespace(header=tt_header, cell="made-up")
    monkeypatch.setattr(grid, "pulse_point", fake_pulse_point({5.0: AT_281_52_FF}, slower_edge))
    max_cap = grid.max_capacitance(made_up, CELL_DEFS[INV2].arcs[0], [5.0])
    # The faster edge, at 0.8 times the slower, would reach 1.5 ns only at
    # (1.5 ns / 0.8 - 270 ps) / ((1.5 ns - 270 ps) / 281.52 fF) = 367.3 fF.
    assert max_cap["max_capacitance_ff"] == 281.5
    assert max_cap["searches"][0]["transition_ps_at_last_run"] == pytest.approx(1500.0, rel=grid.MAXCAP_TOLERANCE)


@pytest.mark.parametrize("kink", [3.0, 7.0])
def test_place_index_puts_a_point_on_the_kink(kink):
    x = [float(v) for v in range(11)]
    curve = [100e-12 + 50e-12 * max(0.0, v - kink) for v in x]
    knots, worst = grid.place_index(x, [curve], 3)
    assert knots == [0.0, kink, 10.0] and worst < 1e-9
    # with a second curve whose kink is elsewhere, three points cannot fit both: the error is reported
    other = [100e-12 + 50e-12 * max(0.0, v - (10.0 - kink)) for v in x]
    knots, worst = grid.place_index(x, [curve, other], 3)
    assert worst > 0.1
    knots, worst = grid.place_index(x, [curve, other], 4)
    assert knots == [0.0, min(kink, 10 - kink), max(kink, 10 - kink), 10.0] and worst < 1e-9
    with pytest.raises(UsherError):
        grid.place_index(x, [curve], 12)


# Made-up figures of 20 ps everywhere, below 40 ps, so half the arc bound is the 1 ps floor and an error of
# k ps is k times half the bound.
FLAT_S = 20e-12
SLEWS = [10.0, 20.0, 40.0]
LOADS = [1.0, 2.0, 4.0]


def flat_figures(offset_ps: float = 0.0) -> dict:
    """Every table 20 ps, and cell_fall off by offset_ps."""
    return {"rise": {"delay_s": FLAT_S, "transition_s": FLAT_S},
            "fall": {"delay_s": FLAT_S + offset_ps * 1e-12, "transition_s": FLAT_S}}


def made_up_runs(checks: dict) -> grid.ArcRuns:
    """ArcRuns whose grid and checks hold made-up figures, so that nothing is simulated."""
    runs = grid.ArcRuns(None, None, 100.0)
    runs.grid = {(slew, load): flat_figures() for slew in SLEWS for load in LOADS}
    runs.checks = dict(checks)
    return runs


def midpoints(offsets: dict) -> dict:
    """Every cell's midpoint run, cell_fall off by offsets[(i, j)] ps."""
    return {grid.midpoint(SLEWS, LOADS, i, j): flat_figures(offsets.get((i, j), 0.0))
            for i in range(len(SLEWS) - 1) for j in range(len(LOADS) - 1)}


@pytest.mark.parametrize("offsets, worst", [
    ({(0, 1): 3.0, (1, 0): 5.0}, (5.0, 1, 0)),
    ({(0, 1): 5.0, (1, 0): 3.0}, (5.0, 0, 1)),
    ({(0, 1): -5.0, (1, 0): 3.0}, (5.0, 0, 1)),
    ({(1, 1): 0.999}, None),
    ({(1, 1): 1.001}, (1.001, 1, 1)),
])
def test_worst_midpoint_in_either_order_and_just_past_half_the_bound(offsets, worst):
    found = grid.worst_midpoint(made_up_runs(midpoints(offsets)), SLEWS, LOADS)
    if worst is None:
        assert found is None
    else:
        assert found[1:] == worst[1:] and found[0] == pytest.approx(worst[0], rel=1e-9)


def axis_checks(i: int, j: int, slew_offset_ps: float, load_offset_ps: float) -> dict:
    """The runs axis_errors reads at cell (i, j): halfway along the slews on each load line, and halfway
    along the loads on each slew line."""
    slew_mid, load_mid = grid.midpoint(SLEWS, LOADS, i, j)
    checks = {(slew_mid, load): flat_figures(slew_offset_ps) for load in (LOADS[j], LOADS[j + 1])}
    checks.update({(slew, load_mid): flat_figures(load_offset_ps) for slew in (SLEWS[i], SLEWS[i + 1])})
    return checks


@pytest.mark.parametrize("slew_offset_ps, load_offset_ps, axis", [
    (3.0, 2.0, "slew"),
    (2.0, 3.0, "load"),
    (2.0, 2.0, "slew"),
    (2.0, 2.001, "load"),
])
def test_axis_errors_and_pick_axis_in_either_order(slew_offset_ps, load_offset_ps, axis):
    runs = made_up_runs(axis_checks(1, 0, slew_offset_ps, load_offset_ps))
    slew_error, load_error = grid.axis_errors(runs, SLEWS, LOADS, 1, 0)
    assert (slew_error, load_error) == (pytest.approx(slew_offset_ps, rel=1e-9),
                                        pytest.approx(load_offset_ps, rel=1e-9))
    assert grid.pick_axis(slew_error, load_error, 7, 7) == axis


def test_pick_axis_takes_the_other_axis_once_one_is_full():
    assert grid.pick_axis(3.0, 2.0, grid.MAX_POINTS, 7) == "load"
    assert grid.pick_axis(3.0, 2.0, grid.MAX_POINTS - 1, 7) == "slew"
    assert grid.pick_axis(2.0, 3.0, 7, grid.MAX_POINTS) == "slew"
    assert grid.pick_axis(2.0, 3.0, 7, grid.MAX_POINTS - 1) == "load"


def test_model_misses_reports_the_worst_check_in_either_order():
    from usher_wave.flow import model_misses

    def check(table, over):
        return {"table": table, "slew_ps": 10.0, "load_ff": 5.0, "table_s": 1e-10, "ngspice_s": 1e-10,
                "over_bound": over}

    arc = {"arc": {"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate", "side": [],
                   "timing_type": "combinational"}}
    for checks in ([check("cell_rise", 1.2), check("cell_fall", 3.4)],
                   [check("cell_fall", 3.4), check("cell_rise", 1.2)]):
        misses = model_misses({"arcs": [dict(arc, midpoint_checks=checks)]})
        assert len(misses) == 1 and "cell_fall" in misses[0] and "3.4000 x" in misses[0]
    just_inside = [check("cell_rise", 1.0), check("cell_fall", 0.5)]
    assert model_misses({"arcs": [dict(arc, midpoint_checks=just_inside)]}) == []
    just_past = [check("cell_rise", 1.0 + 1e-9)]
    assert len(model_misses({"arcs": [dict(arc, midpoint_checks=just_past)]})) == 1


def test_a_rerun_counts_its_points_from_the_cache(make_inv2_context, tmp_path):
    context = make_inv2_context(tmp_path / "cache")
    arc = context.celldef.arcs[0]
    for _ in range(2):
        points.pulse_point(context, arc, 100.0, 10.0, 20e-12, 200e-12)
    assert point_counts({"runs": context.runs}) == (2, 1)


def write_jobs(out_dir: Path, cell: str, walls_s: dict):
    """A cell's record holding only the wall time of each job (made up)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    jobs = [{"arc": arc_name, "wall_s": wall_s, "worker": "0"} for arc_name, wall_s in walls_s.items()]
    (out_dir / f"{cell}.json").write_text(json.dumps({"cell": cell, "jobs": jobs}))


@pytest.mark.parametrize("inv2_s, buf8_s, first", [(30.0, 40.0, BUF8), (40.0, 30.0, INV2)])
def test_work_order_takes_the_longest_recorded_job_first(tmp_path, inv2_s, buf8_s, first):
    write_jobs(tmp_path, INV2, {"A-Y": inv2_s})
    write_jobs(tmp_path, BUF8, {"A-X": buf8_s})
    assert characterize.work_order(tmp_path, [INV2, BUF8])[0] == (first, 0)
    assert characterize.work_order(tmp_path, [BUF8, INV2])[0] == (first, 0)


def test_work_order_estimates_a_job_without_a_record(tmp_path, monkeypatch):
    monkeypatch.setattr(characterize, "JOB_ESTIMATE_S", {})
    default_s = characterize.JOB_ESTIMATE_DEFAULT_S
    write_jobs(tmp_path, INV2, {"A-Y": default_s + 1})
    write_jobs(tmp_path, BUF8, {"A-X": default_s - 1})
    assert characterize.work_order(tmp_path, [BUF8, NAND2, INV2]) == [(INV2, 0), (NAND2, 0), (NAND2, 1), (BUF8, 0)]
    monkeypatch.setitem(characterize.JOB_ESTIMATE_S, (NAND2, "B-Y"), default_s + 2)
    assert characterize.work_order(tmp_path, [BUF8, NAND2, INV2]) == [(NAND2, 1), (INV2, 0), (NAND2, 0), (BUF8, 0)]
    # a record of another arc name leaves the job to its estimate
    write_jobs(tmp_path, NAND2, {"A-Y": 1.0, "B-Y.old": 500.0})
    assert characterize.expected_job_s(tmp_path, NAND2, "A-Y") == 1.0
    assert characterize.expected_job_s(tmp_path, NAND2, "B-Y") == default_s + 2


def test_every_job_estimate_names_an_arc_of_its_cell():
    for cell, arc_name in characterize.JOB_ESTIMATE_S:
        assert arc_name in [arc.name for arc in CELL_DEFS[cell].arcs], (cell, arc_name)


@pytest.mark.parametrize("text", [
    "{not json",
    "",
    "[1, 2]",
    '{"jobs": "A-Y 500"}',
    '{"jobs": [{"arc": "A-Y"}]}',
    '{"jobs": [{"arc": "A-Y", "wall_s": "500 s"}]}',
    '{"jobs": [{"arc": "A-Y", "wall_s": 0}]}',
    '{"jobs": [{"arc": "A-Y", "wall_s": -5}]}',
], ids=["cut", "empty", "list", "string", "no-wall", "text-wall", "zero", "negative"])
def test_a_garbled_record_falls_back_to_the_estimate(tmp_path, monkeypatch, text):
    monkeypatch.setattr(characterize, "JOB_ESTIMATE_S", {(INV2, "A-Y"): 77.0})
    (tmp_path / f"{INV2}.json").write_text(text)
    assert characterize.expected_job_s(tmp_path, INV2, "A-Y") == 77.0
