"""The characterisation's figures at single points of inv_2 at tt, each against a second simulation or a hand
calculation (points.pulse_point, leakage_state; liberty.internal_energy_tables).

One loaded inv_2 circuit serves the module (conftest's Contexts share it); the second simulations are batch
ngspice runs of the deck templates in tests/cases/core, started first so that they load their models while
the session loads its own."""
from __future__ import annotations

import re

import numpy as np
import pytest

from conftest import (finish_ngspice_batch, inv2_deck_values, render_case, start_ngspice_batch)
from usher_wave import grid, liberty, measure, points
from usher_wave.kit import UsherError
from usher_wave.spice import session as _session

SLEW_PS = 100.0
LOAD_FF = 10.0
LOAD_2_FF = 40.0
# inv_2's max_capacitance at tt, as the project's characterisation measures it (the load at which the
# output transition reaches default_max_transition, 1.5 ns, at a 1.5 ns input); the R2 test checks it.
MAX_CAP_FF = 281.5
MAX_SLEW_PS = 1500.0
GUESS = (20e-12, 200e-12)  # fastest and slowest output transition guessed for pulse_point


@pytest.fixture(scope="module")
def references(the_kit, tt, tt_header, inv2_extracted, tmp_path_factory):
    """The batch ngspice runs (.meas at one point, and the DC operating points), started at once."""
    folder = tmp_path_factory.mktemp("references")
    values = inv2_deck_values(the_kit, tt, tt_header, inv2_extracted)
    meas = render_case("inv2_meas.sp", **values, slew_ps=SLEW_PS, load_ff=LOAD_FF, t_first_ps=20,
                       t_hold_ps=1000, tmax_ps=0.2, t_stop_ps=2500)
    op = render_case("inv2_op.sp", **values)
    return {"meas": start_ngspice_batch(meas, folder, "inv2_meas.sp"),
            "op": start_ngspice_batch(op, folder, "inv2_op.sp")}


@pytest.fixture(scope="module")
def ctx(make_inv2_context, tmp_path_factory):
    return make_inv2_context(tmp_path_factory.mktemp("cache"))


@pytest.fixture(scope="module")
def arc(ctx):
    return ctx.celldef.arcs[0]


@pytest.fixture(scope="module")
def leakage_w(ctx):
    """As run_arc names the states: 'A' for A = 1, '!A' for A = 0."""
    return {"A": points.leakage_state(ctx, {"A": 1}), "!A": points.leakage_state(ctx, {"A": 0})}


@pytest.fixture(scope="module")
def at_load(ctx, arc):
    return {load: points.pulse_point(ctx, arc, SLEW_PS, load, *GUESS) for load in (LOAD_FF, LOAD_2_FF)}


def meas_results(stdout: str) -> dict:
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s+targ=", stdout, re.M))
    return {k: float(v) for k, v in found.items()}


def test_delay_and_transition_against_ngspice_meas(references, at_load):
    ref = meas_results(finish_ngspice_batch(references["meas"]))
    assert set(ref) >= {"cell_fall", "fall_transition", "cell_rise", "rise_transition"}, ref
    f = at_load[LOAD_FF]
    # inv_2 is negative unate: the output falls on the input's rise, and rises on its fall
    assert (f["fall"]["in_edge"], f["rise"]["in_edge"]) == ("rise", "fall")
    ours = {"cell_fall": f["fall"]["delay_s"], "fall_transition": f["fall"]["transition_s"],
            "cell_rise": f["rise"]["delay_s"], "rise_transition": f["rise"]["transition_s"]}
    for name, value in ours.items():
        bound = max(0.005 * abs(ref[name]), 0.2e-12)
        assert abs(value - ref[name]) <= bound, (name, value, ref[name])
    # the two edges differ by more than the bound, so a swapped edge fails above
    assert abs(ref["cell_rise"] - ref["cell_fall"]) > 10e-12


def test_leakage_against_operating_points(references, leakage_w):
    out = finish_ngspice_batch(references["op"])
    rows = re.findall(r"^\d+\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", out, re.M)
    ref = {float(v_a): float(p) for _, v_a, p in rows}
    assert sorted(ref) == [0.0, 1.8], out[-600:]
    assert leakage_w["!A"] == pytest.approx(ref[0.0], rel=0.01)
    assert leakage_w["A"] == pytest.approx(ref[1.8], rel=0.01)
    # the states differ by more than 1 %, so swapped states fail above
    assert abs(ref[1.8] - ref[0.0]) > 0.1 * ref[1.8]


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


def one_point_arc(points: list[dict]) -> dict:
    """The figures of pulse_point at one slew and several loads, as characterize_arc lays out an arc."""
    return {
        "input_edge_of_output_edge": {e: points[0][e]["in_edge"] for e in ("rise", "fall")},
        "supply_energy_j": {e: [[p[e]["supply_energy_j"] for p in points]] for e in ("rise", "fall")},
        "load_charge_c": {e: [[p[e]["load_charge_c"] for p in points]] for e in ("rise", "fall")},
        "window_s": {e: [[p[e]["window_s"] for p in points]] for e in ("rise", "fall")},
    }


def test_internal_power_convention(at_load, leakage_w, tt_header):
    """Design review of the architecture, finding R1: with switching_power_split_model "true" each edge
    carries -/+ 1/2 C VDD^2."""
    vdd = tt_header.vdd_v
    points = [at_load[LOAD_FF], at_load[LOAD_2_FF]]
    energy_fj = liberty.internal_energy_tables(one_point_arc(points), leakage_w, vdd, "A", 1e-15)
    rise, fall = energy_fj["rise_power"][0], energy_fj["fall_power"][0]
    half_cv2_fj_per_ff = 0.5 * vdd ** 2  # 1.62 fJ per fF
    d_load_ff = LOAD_2_FF - LOAD_FF
    assert (rise[1] - rise[0]) / d_load_ff == pytest.approx(+half_cv2_fj_per_ff, rel=0.03)
    assert (fall[1] - fall[0]) / d_load_ff == pytest.approx(-half_cv2_fj_per_ff, rel=0.03)
    for k, (p, load_ff) in enumerate(zip(points, (LOAD_FF, LOAD_2_FF))):
        # the charge delivered to the load is C x VDD, into it on the rise and out of it on the fall
        assert p["rise"]["load_charge_c"] == pytest.approx(load_ff * 1e-15 * vdd, rel=1e-3)
        assert p["fall"]["load_charge_c"] == pytest.approx(-load_ff * 1e-15 * vdd, rel=1e-3)
        # the cycle's internal energy: supply energy of both edges, less leakage over each window (the
        # input's state after the edge: A = 0 after the fall that raises Y), less C VDD^2 as delivered
        e_supply = p["rise"]["supply_energy_j"] + p["fall"]["supply_energy_j"]
        e_leak = leakage_w["!A"] * p["rise"]["window_s"] + leakage_w["A"] * p["fall"]["window_s"]
        cv2 = vdd * (abs(p["rise"]["load_charge_c"]) + abs(p["fall"]["load_charge_c"])) / 2
        assert (rise[k] + fall[k]) * 1e-15 == pytest.approx(e_supply - e_leak - cv2, rel=1e-12, abs=1e-30)
        assert rise[k] > 0 > fall[k]


def internal_energy_over(vec: dict, vdd: float, p_leak_w: float, t0: float, t1: float) -> float:
    """Supply energy less leakage less half of VDD x the delivered charge, over [t0, t1] (joules)."""
    t = vec["time"]
    e = (measure.supply_energy(t, vec["i(vpwr)"], vdd, t0, t1)
         + measure.supply_energy(t, vec["i(vpb)"], vdd, t0, t1))
    q = measure.charge(t, vec["i(vq)"], t0, t1)
    return e - p_leak_w * (t1 - t0) - 0.5 * vdd * abs(q)


def test_internal_energy_at_max_capacitance_against_a_run_held_twice_as_long(
        ctx, arc, leakage_w, tt_header, monkeypatch):
    """Design review of the architecture, finding R2: at the largest load, the window that ends when the
    output is within 1e-4 VDD of its rail gives the internal energy of a run held twice as long, over its
    whole hold, within 1 fJ."""
    vdd = tt_header.vdd_v
    sess = ctx.session
    seen = {}
    real_alter, real_analysis = sess.alter, sess.analysis
    monkeypatch.setattr(sess, "alter", lambda params: (seen.update(point=dict(params)), real_alter(params))[1])
    monkeypatch.setattr(sess, "analysis", lambda cmd: (seen.update(analysis=cmd), real_analysis(cmd))[1])
    f = points.pulse_point(ctx, arc, MAX_SLEW_PS, MAX_CAP_FF, 1.0e-9, 1.5e-9)
    monkeypatch.undo()
    # this is inv_2's max_capacitance: the slower output edge takes default_max_transition here
    slower = max(f["rise"]["transition_s"], f["fall"]["transition_s"])
    assert slower == pytest.approx(tt_header.max_transition_s, rel=5e-3)
    short = liberty.internal_energy_tables(one_point_arc([f]), leakage_w, vdd, "A", 1.0)

    point, analysis = seen["point"], seen["analysis"]
    step_s = float(analysis.split()[1])
    ramp_s = tt_header.ramp_s(MAX_SLEW_PS * 1e-12)
    t_first_s = point["t_first_ps"] * 1e-12
    hold_s = 2 * point["t_hold_ps"] * 1e-12
    t_second_s = t_first_s + ramp_s + hold_s
    t_stop_s = t_second_s + ramp_s + hold_s
    sess.alter(dict(point, t_hold_ps=2 * point["t_hold_ps"]))
    sess.analysis(f"tran {step_s:.6g} {t_stop_s:.6g} 0 {step_s:.6g}")
    vec = sess.vectors(["time", "i(vpwr)", "i(vpb)", "i(vq)"])
    assert vec["time"][-1] == pytest.approx(t_stop_s, rel=1e-9)
    long_fall = internal_energy_over(vec, vdd, leakage_w["A"], t_first_s, t_second_s)
    long_rise = internal_energy_over(vec, vdd, leakage_w["!A"], t_second_s, t_stop_s)
    # the short windows end well before the long ones
    assert max(f["rise"]["window_s"], f["fall"]["window_s"]) < 0.5 * (t_second_s - t_first_s)
    assert short["fall_power"][0][0] == pytest.approx(long_fall, abs=1e-15)
    assert short["rise_power"][0][0] == pytest.approx(long_rise, abs=1e-15)


# ---------------------------------------------------------------------------------------------------
# The picks of the characterisation, on figures made by hand (no ngspice)
# ---------------------------------------------------------------------------------------------------

def test_arc_bound_just_either_side_of_40_ps():
    # 5 % of 40 ps is 2 ps: below, the 2 ps floor; above, 5 %
    assert grid.arc_bound_s(39e-12) == pytest.approx(2e-12, rel=1e-12)
    assert grid.arc_bound_s(40e-12) == pytest.approx(2e-12, rel=1e-12)
    assert grid.arc_bound_s(41e-12) == pytest.approx(2.05e-12, rel=1e-12)
    assert grid.arc_bound_s(-41e-12, 0.5) == pytest.approx(1.025e-12, rel=1e-12)


def fake_pulse_point(lines: dict):
    """pulse_point on made-up transitions linear in load: lines[slew_ps] = (t0_s, s_per_ff) of the slower
    edge; the faster edge is 0.8 times it."""
    def point(ctx, arc, slew_ps, load_ff, fastest_guess_s, slowest_guess_s):
        t0_s, k = lines[slew_ps]
        slow = t0_s + k * load_ff
        return {"rise": {"transition_s": slow}, "fall": {"transition_s": 0.8 * slow}}
    return point


@pytest.mark.parametrize("order", [(5.0, 1500.0), (1500.0, 5.0)])
def test_max_capacitance_takes_the_least_over_slews_in_either_order(monkeypatch, tt_header, order):
    from types import SimpleNamespace

    ctx = SimpleNamespace(header=tt_header, cell="made-up")
    # 1.5 ns reached at 284 fF from one input slew and at 281.52 fF from the other, each way round
    at_284_ff = (80e-12, (1.5e-9 - 80e-12) / 284.0)
    at_281_52_ff = (270e-12, (1.5e-9 - 270e-12) / 281.52)
    for lines in ({5.0: at_284_ff, 1500.0: at_281_52_ff}, {5.0: at_281_52_ff, 1500.0: at_284_ff}):
        monkeypatch.setattr(grid, "pulse_point", fake_pulse_point(lines))
        mc = grid.max_capacitance(ctx, None, list(order))
        assert mc["max_capacitance_ff"] == 281.5  # the least, to four digits, rounded down
        assert [s["slew_ps"] for s in mc["searches"]] == list(order)
    # a transition that does not move with load fails
    monkeypatch.setattr(grid, "pulse_point", fake_pulse_point({5.0: (1e-10, 0.0), 1500.0: (1e-10, 0.0)}))
    with pytest.raises(UsherError, match="does not move with load"):
        grid.max_capacitance(ctx, None, list(order))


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


def test_model_misses_reports_the_worst_check_in_either_order():
    from usher_wave.flow import model_misses

    def check(table, over):
        return {"table": table, "slew_ps": 10.0, "load_ff": 5.0, "table_s": 1e-10, "ngspice_s": 1e-10,
                "over_bound": over}

    arc = {"arc": {"related_pin": "A", "pin": "Y"}}
    for checks in ([check("cell_rise", 1.2), check("cell_fall", 3.4)],
                   [check("cell_fall", 3.4), check("cell_rise", 1.2)]):
        misses = model_misses({"arcs": [dict(arc, midpoint_checks=checks)]})
        assert len(misses) == 1 and "cell_fall" in misses[0] and "3.40 x" in misses[0]
    just_inside = [check("cell_rise", 1.0), check("cell_fall", 0.5)]
    assert model_misses({"arcs": [dict(arc, midpoint_checks=just_inside)]}) == []
    just_past = [check("cell_rise", 1.0 + 1e-9)]
    assert len(model_misses({"arcs": [dict(arc, midpoint_checks=just_past)]})) == 1
