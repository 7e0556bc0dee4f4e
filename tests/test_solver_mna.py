"""The solver's transient core against closed forms, a lattice diagram and scipy, and its refusals."""
from __future__ import annotations

import math
import re
from functools import partial

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from usher_wave import measure
from usher_wave.kit import UsherError
from usher_wave.solver import line, mna
from usher_wave.solver.elements import (GROUND, Capacitor, Dc, Deck, Inductor, Instance, LosslessLine, Pulse, Pwl,
                                        Resistor, SolverError, TLine, VoltageSource)

# pytest.approx also allows 1e-12 absolute, more than a picosecond figure can spare
approx = partial(pytest.approx, rel=1e-9, abs=0.0)

VDD = 1.8


def deck(*parts, ic=None) -> Deck:
    return Deck("test deck", "* test", {}, tuple(parts), ic=dict(ic or {}))


def one_line_error(call, *args, match: str, **kwargs):
    with pytest.raises(UsherError, match=match) as caught:
        call(*args, **kwargs)
    assert "\n" not in str(caught.value)
    return caught.value


def at(result, name: str, time_s: float) -> float:
    index = int(round(time_s / result.step_s))
    assert result.time_s[index] == approx(time_s)
    return float(result.vector(name)[index])


class Diode:
    """A junction behind a series resistance, its inner node NAME.j, refusing junction voltages above max_v."""

    def __init__(self, name, anode, cathode, max_v=1.0, saturation_a=1e-14, thermal_v=0.02585, series_ohm=10.0,
                 junction_f=2e-15):
        self.nodes = (anode, f"{name}.j", cathode)
        self.max_v = max_v
        self.saturation_a = saturation_a
        self.thermal_v = thermal_v
        self.series_ohm = series_ohm
        self.junction_f = junction_f

    def junction_a(self, junction_v):
        return self.saturation_a * (math.exp(junction_v / self.thermal_v) - 1.0)

    def evaluate(self, volts):
        anode_v, inner_v, cathode_v = volts
        junction_v = inner_v - cathode_v
        if junction_v > self.max_v:
            raise SolverError(f"junction at {junction_v:.3f} V, above its range of {self.max_v} V")
        diode_a = self.junction_a(junction_v)
        diode_s = self.saturation_a * math.exp(junction_v / self.thermal_v) / self.thermal_v
        series_s = 1.0 / self.series_ohm
        series_a = (anode_v - inner_v) * series_s
        current = np.array([series_a, diode_a - series_a, -diode_a])
        conductance = np.array([[series_s, -series_s, 0.0],
                                [-series_s, series_s + diode_s, -diode_s],
                                [0.0, -diode_s, diode_s]])
        charge = self.junction_f * junction_v * np.array([0.0, 1.0, -1.0])
        capacitance = self.junction_f * np.array([[0.0, 0.0, 0.0], [0.0, 1.0, -1.0], [0.0, -1.0, 1.0]])
        return current, conductance, charge, capacitance

    def monitors(self, volts):
        return {"id": self.junction_a(volts[1] - volts[2])}


class Flip:
    """A current of fixed size whose sign follows the node's side of a threshold: no operating point exists."""

    def __init__(self, node, size_a, threshold_v):
        self.nodes = (node, GROUND)
        self.size_a = size_a
        self.threshold_v = threshold_v

    def evaluate(self, volts):
        current = self.size_a * np.sign(volts[0] - self.threshold_v)
        return np.array([current, -current]), np.zeros((2, 2)), np.zeros(2), np.zeros((2, 2))

    def monitors(self, volts):
        return {}


def models(**by_instance):
    return lambda instance: by_instance[instance.name]


def moc_deck(z0_ohm=50.0, t0_s=100e-12):
    """An ideal 1 ps step behind Rs = Z0/3 into an open line."""
    return deck(VoltageSource("vin", "in", "0", Pwl((0.0, 1e-12), (0.0, VDD))),
                Resistor("rs", "in", "near", z0_ohm / 3.0),
                TLine("t1", "near", "0", "far", "0", z0_ohm, t0_s))


def test_rc_step_against_the_closed_form():
    # the step's midpoint is on the grid, so the trapezoidal rule sees a ramp centred on t0
    resistance_ohm, capacitance_f, start_s = 1e3, 1e-12, 100e-12
    tau_s = resistance_ohm * capacitance_f
    step = Pulse(0.0, VDD, start_s - 0.5e-12, 1e-12, 1e-12, 1.0, 0.0)
    result = mna.transient(deck(VoltageSource("vin", "in", "0", step),
                                Resistor("r1", "in", "out", resistance_ohm),
                                Capacitor("c1", "out", "0", capacitance_f)),
                           start_s + 4 * tau_s, tau_s / 200)
    assert result.step_s == approx(tau_s / 200)
    assert at(result, "v(out)", start_s - result.step_s) == 0.0
    for multiple in (0.5, 1.0, 2.0, 3.0):
        expected = VDD * (1.0 - math.exp(-multiple))
        assert at(result, "v(out)", start_s + multiple * tau_s) == pytest.approx(expected, abs=1e-3 * VDD)


def test_rl_step_against_the_closed_form():
    resistance_ohm, inductance_h, start_s = 100.0, 100e-9, 100e-12
    tau_s = inductance_h / resistance_ohm
    step = Pulse(0.0, VDD, start_s - 0.5e-12, 1e-12, 1e-12, 1.0, 0.0)
    result = mna.transient(deck(VoltageSource("vin", "in", "0", step),
                                Resistor("r1", "in", "out", resistance_ohm),
                                Inductor("l1", "out", "0", inductance_h)),
                           start_s + 4 * tau_s, tau_s / 200)
    final_a = VDD / resistance_ohm
    for multiple in (0.5, 1.0, 2.0, 3.0):
        expected = -final_a * (1.0 - math.exp(-multiple))
        assert at(result, "i(vin)", start_s + multiple * tau_s) == pytest.approx(expected, abs=1e-3 * final_a)


class Varactor:
    """A capacitance c0 (1 + v / v1) to ground, held as the charge c0 (v + v^2 / (2 v1))."""

    def __init__(self, node, c0_f, v1_v):
        self.nodes = (node, GROUND)
        self.c0_f = c0_f
        self.v1_v = v1_v

    def capacitance_f(self, volts):
        return self.c0_f * (1.0 + volts / self.v1_v)

    def evaluate(self, volts):
        node_v = volts[0]
        charge = self.c0_f * (node_v + node_v ** 2 / (2.0 * self.v1_v))
        capacitance = self.capacitance_f(node_v)
        return (np.zeros(2), np.zeros((2, 2)), np.array([charge, -charge]),
                capacitance * np.array([[1.0, -1.0], [-1.0, 1.0]]))

    def monitors(self, volts):
        return {}


def test_nonlinear_charge_matches_scipy():
    resistance_ohm, varactor = 1e3, Varactor("out", 1e-12, 0.9)
    ramp = Pwl((50e-12, 150e-12), (0.0, VDD))
    result = mna.transient(deck(VoltageSource("vin", "in", "0", ramp),
                                Resistor("r1", "in", "out", resistance_ohm),
                                Instance("x1", ("out", "0"), "varactor")),
                           5e-9, 5e-12, instances=models(x1=varactor))

    def slope(time_s, node_v):
        return (ramp.value(time_s) - node_v) / (resistance_ohm * varactor.capacitance_f(node_v))

    times_s = [100e-12, 500e-12, 1e-9, 2e-9, 4e-9]
    reference = solve_ivp(slope, (0.0, 5e-9), [0.0], t_eval=times_s, rtol=1e-10, atol=1e-12, max_step=10e-12)
    for time_s, expected in zip(times_s, reference.y[0]):
        assert at(result, "v(out)", time_s) == pytest.approx(expected, abs=1e-3 * VDD)


def test_open_line_against_the_lattice_diagram():
    z0_ohm, t0_s = 50.0, 100e-12
    result = mna.transient(moc_deck(z0_ohm, t0_s), 12 * t0_s, 1e-12)
    assert result.step_s == approx(1e-12)

    # source reflection (Z0/3 - Z0) / (Z0/3 + Z0) = -1/2, open end +1, launched wave V x 3/4
    source_reflection, far_reflection = -0.5, 1.0
    wave = VDD * 0.75
    near = far = 0.0
    for trip in range(5):
        near += wave
        far += wave * (1.0 + far_reflection)
        assert at(result, "v(near)", (2 * trip + 1) * t0_s) == pytest.approx(near, abs=1e-3 * VDD)
        assert at(result, "v(far)", (2 * trip + 2) * t0_s) == pytest.approx(far, abs=1e-3 * VDD)
        near += wave * far_reflection
        wave *= far_reflection * source_reflection

    # by hand: near 1.35, 2.025, 1.6875; far 2.7, 1.35, 2.025
    assert at(result, "v(near)", 3 * t0_s) == pytest.approx(2.025, abs=1e-3 * VDD)
    assert at(result, "v(far)", 4 * t0_s) == pytest.approx(1.35, abs=1e-3 * VDD)
    assert at(result, "v(near)", 5 * t0_s) == pytest.approx(1.6875, abs=1e-3 * VDD)


def test_characteristic_by_hand():
    # sqrt(400 nH / 160 pF) = 50 ohm, sqrt(400 nH x 160 pF) x 10 mm = 80 ps
    z0_ohm, td_s = line.characteristic(400e-9, 160e-12, 10e-3)
    assert z0_ohm == approx(50.0)
    assert td_s == approx(80e-12)


@pytest.mark.parametrize("values", [(0.0, 160e-12, 10e-3), (400e-9, -160e-12, 10e-3), (400e-9, 160e-12, math.nan)])
def test_characteristic_refuses_a_line_that_is_not_positive(values):
    one_line_error(line.characteristic, *values, match="must be a positive number")


def test_history_and_delayed_by_hand():
    assert line.history(1.0, 0.01, 0.5, -0.02, 50.0) == approx((0.5 - 1.0, 1.0 + 0.5))
    series = np.array([[1.0, 10.0], [2.0, 20.0], [4.0, 40.0]])
    assert line.delayed(series, -3.5) == approx([1.0, 10.0])
    assert line.delayed(series, 1.0) == approx([2.0, 20.0])
    assert line.delayed(series, 1.25) == approx([2.5, 25.0])


def test_ltra_line_matches_the_t_line_of_its_z0_and_td():
    def run(line_element):
        return mna.transient(deck(VoltageSource("vin", "in", "0", Pwl((10e-12, 30e-12), (0.0, VDD))),
                                  Resistor("rs", "in", "near", 25.0),
                                  line_element,
                                  Capacitor("crx", "far", "0", 50e-15)),
                             1e-9, 1e-12)

    ltra = run(LosslessLine("oline", "near", "0", "far", "0", 400e-9, 160e-12, 10e-3))
    tline = run(TLine("tline", "near", "0", "far", "0", 50.0, 80e-12))
    assert ltra.step_s == approx(tline.step_s)
    for node in ("near", "far"):
        assert np.max(np.abs(ltra.voltages[node] - tline.voltages[node])) < 1e-9


def cascade(max_step_s, reverse=False):
    """A 100 ps line into a 230 ps line, so the second line's delay is not whole on a grid of 100 ps / 34."""
    lines = [TLine("t1", "near", "0", "mid", "0", 50.0, 100e-12),
             TLine("t2", "mid", "0", "far", "0", 75.0, 230e-12)]
    if reverse:
        lines.reverse()
    return mna.transient(deck(VoltageSource("vin", "in", "0", Pulse(0.0, VDD, 20e-12, 50e-12, 50e-12, 1.0, 0.0)),
                              Resistor("rs", "in", "near", 30.0),
                              *lines,
                              Capacitor("crx", "far", "0", 20e-15)),
                         1.5e-9, max_step_s)


def test_history_between_grid_points_matches_a_grid_that_divides_the_delay():
    coarse = cascade(3e-12)
    fine = cascade(1e-12)
    assert coarse.step_s == approx(100e-12 / 34)
    assert fine.step_s == approx(1e-12)

    # rounding 78.2 steps to 78 moves the first arrival by 0.6 ps and the waveform by 1.8 % of VDD
    for share in (0.25, 0.5, 0.75):
        coarse_far_s = measure.crossing_time(coarse.time_s, coarse.vector("v(far)"), share * VDD, "rise")
        fine_far_s = measure.crossing_time(fine.time_s, fine.vector("v(far)"), share * VDD, "rise")
        assert abs(coarse_far_s - fine_far_s) < 0.05e-12
    fine_far_v = np.interp(coarse.time_s, fine.time_s, fine.vector("v(far)"))
    assert np.max(np.abs(coarse.vector("v(far)") - fine_far_v)) < 0.01 * VDD


def test_step_divides_the_least_delay_in_either_order():
    assert cascade(3e-12).step_s == approx(100e-12 / 34)
    assert cascade(3e-12, reverse=True).step_s == approx(100e-12 / 34)


def test_halving_the_step_keeps_the_far_end_crossing():
    crossings = []
    for max_step_s in (1e-12, 0.5e-12):
        result = mna.transient(moc_deck(), 400e-12, max_step_s)
        crossings.append(measure.crossing_time(result.time_s, result.vector("v(far)"), VDD / 2, "rise"))
    assert abs(crossings[0] - crossings[1]) < 0.1e-12
    assert crossings[0] == pytest.approx(100e-12, rel=0.01, abs=0.0)


def test_operating_point_with_ic_inductor_and_line():
    result = mna.transient(deck(VoltageSource("vdd", "supply", "0", Dc(VDD)),
                                Resistor("r1", "supply", "a", 1e3),
                                Inductor("l1", "a", "b", 1e-9),
                                TLine("t1", "b", "0", "c", "0", 50.0, 100e-12),
                                Resistor("r2", "c", "0", 1e3),
                                Capacitor("c1", "d", "0", 1e-12),
                                Capacitor("c2", "c", "0", 1e-13),
                                ic={"d": 0.5}),
                           1e-9, 1e-12)
    half_v = VDD / 2
    for node in ("a", "b", "c"):
        assert result.voltages[node][0] == pytest.approx(half_v, abs=1e-6)
        assert np.max(np.abs(result.voltages[node] - half_v)) < 1e-6
    assert result.voltages["d"][0] == pytest.approx(0.5, abs=1e-6)
    assert result.voltages["d"][-1] == pytest.approx(0.5, abs=1e-6)
    # a supply delivering current reads negative, as in ngspice
    assert result.vector("i(vdd)")[0] == pytest.approx(-half_v / 1e3, rel=1e-6, abs=0.0)
    assert np.all(result.voltages["0"] == 0.0)


def test_newton_on_a_diode_matches_scipy():
    diode = Diode("d1", "a", "0")
    resistance_ohm = 1e3
    ramp = Pulse(0.2, 1.0, 100e-12, 100e-12, 100e-12, 1.0, 0.0)
    result = mna.transient(deck(VoltageSource("vin", "in", "0", ramp),
                                Resistor("r1", "in", "a", resistance_ohm),
                                Instance("d1", ("a", "0"), "diode")),
                           2e-9, 2e-12, instances=models(d1=diode))

    def junction(source_v):
        def balance(junction_v):
            current_a = diode.junction_a(junction_v)
            return (source_v - junction_v - current_a * diode.series_ohm) / resistance_ohm - current_a
        junction_v = brentq(balance, 0.0, source_v, xtol=1e-14)
        return junction_v, diode.junction_a(junction_v)

    for index, source_v in ((0, 0.2), (-1, 1.0)):
        junction_v, current_a = junction(source_v)
        anode_v = junction_v + current_a * diode.series_ohm
        assert result.voltages["d1.j"][index] == pytest.approx(junction_v, abs=1e-6)
        assert result.vector("v(a)")[index] == pytest.approx(anode_v, abs=1e-6)
        assert result.vector("d1:id")[index] == pytest.approx(current_a, rel=1e-4, abs=0.0)
        # the source also feeds gmin at its own node and at the two the diode holds
        supply_a = current_a + mna.GMIN_S * (source_v + anode_v + junction_v)
        assert result.vector("i(vin)")[index] == pytest.approx(-supply_a, rel=1e-4, abs=0.0)
    assert result.newton_iterations > result.steps


def test_driver_leaving_its_range_stops_the_run_with_the_time():
    ramp = Pulse(0.0, 1.0, 100e-12, 100e-12, 100e-12, 1.0, 0.0)
    error = one_line_error(mna.transient,
                           deck(VoltageSource("vin", "in", "0", ramp),
                                Resistor("r1", "in", "a", 1e3),
                                Instance("d1", ("a", "0"), "diode")),
                           1e-9, 2e-12, instances=models(d1=Diode("d1", "a", "0", max_v=0.5)),
                           match=r"^d1 at t = \d+\.\d+ ps: junction at 0\.5\d\d V, above its range of 0\.5 V$")
    stopped_ps = float(re.search(r"t = (\S+) ps", str(error)).group(1))
    assert 100.0 < stopped_ps < 200.0


def test_other_driver_exceptions_carry_the_time():
    class Broken(Flip):
        def evaluate(self, volts):
            raise ZeroDivisionError("table step of zero")

    with pytest.raises(ZeroDivisionError) as caught:
        mna.transient(deck(VoltageSource("vin", "a", "0", Dc(1.0)), Instance("x1", ("a", "0"), "broken")),
                      1e-9, 1e-12, instances=models(x1=Broken("a", 1e-3, 0.5)))
    assert any("x1 at the operating point" in note for note in caught.value.__notes__)


def source_into(node, volts):
    return (VoltageSource(f"v{node}", f"s{node}", "0", Dc(volts)), Resistor(f"r{node}", f"s{node}", node, 1e3))


@pytest.mark.parametrize("reverse", [False, True])
def test_non_convergence_names_the_worst_node(reverse):
    # n2 is n1 scaled by three, so it is the worse at every iteration
    flips = [Instance("x1", ("n1", "0"), "flip"), Instance("x2", ("n2", "0"), "flip")]
    if reverse:
        flips.reverse()
    one_line_error(mna.transient, deck(*source_into("n1", 1.0), *source_into("n2", 3.0), *flips), 1e-9, 1e-12,
                   instances=models(x1=Flip("n1", 1e-3, 0.5), x2=Flip("n2", 3e-3, 1.5)),
                   match=r"Newton did not converge at the operating point in 100 iterations, worst node n2 ")


@pytest.mark.parametrize("reverse", [False, True])
def test_newton_limit_at_its_edge(reverse):
    # from 0 V the damping moves the higher node 0.2 V per iteration, and one more iteration confirms the solution
    def run(high_v):
        sources = [source_into("high", high_v), source_into("low", 5.0)]
        if reverse:
            sources.reverse()
        return mna.transient(deck(*sources[0], *sources[1]), 10e-12, 1e-12)

    result = run(19.7)
    assert result.newton_iterations == 100 + result.steps
    assert result.voltages["high"][0] == pytest.approx(19.7 / (1.0 + 1e3 * mna.GMIN_S), rel=1e-12)
    one_line_error(run, 19.9, match="did not converge at the operating point")


def test_vector_names():
    result = mna.transient(moc_deck(), 50e-12, 1e-12)
    assert result.vector("V(FAR)") is result.voltages["far"]
    assert result.vector("i(VIN)") is result.currents["vin"]
    one_line_error(result.vector, "v(fat)", match=r"no vector 'v\(fat\)'.*v\(far\)")


def test_instance_inner_node_and_monitor_are_recorded():
    result = mna.transient(deck(VoltageSource("vin", "in", "0", Dc(0.7)), Resistor("r1", "in", "a", 1e3),
                                Instance("d1", ("a", "0"), "diode")),
                           10e-12, 1e-12, instances=models(d1=Diode("d1", "a", "0")))
    assert set(result.voltages) == {"in", "a", "d1.j", "0"}
    assert set(result.monitors) == {"d1:id"}
    assert result.monitors["d1:id"].shape == result.time_s.shape


class NotFinite(Flip):
    def evaluate(self, volts):
        return np.array([math.nan, math.nan]), np.zeros((2, 2)), np.zeros(2), np.zeros((2, 2))


LINEAR = (VoltageSource("vin", "in", "0", Dc(1.0)), Resistor("r1", "in", "out", 1e3))


@pytest.mark.parametrize("parts, ic, stop_s, max_step_s, instances, match", [
    (LINEAR, {}, 0.0, 1e-12, None, "stop_s must be a positive number"),
    (LINEAR, {}, -1e-9, 1e-12, None, "stop_s must be a positive number"),
    (LINEAR, {}, math.nan, 1e-12, None, "stop_s must be a positive number"),
    (LINEAR, {}, 1e-9, 0.0, None, "max_step_s must be a positive number"),
    (LINEAR, {}, 1e-9, -1e-12, None, "max_step_s must be a positive number"),
    (LINEAR, {}, 1e-9, math.nan, None, "max_step_s must be a positive number"),
    (LINEAR, {}, (mna.MAX_STEPS + 1) * 1e-12, 1e-12, None, "more than 1000000 steps"),
    (LINEAR + (Instance("x1", ("out", "0"), "nokit_inv_1"),), {}, 1e-9, 1e-12, None, "needs a driver model"),
    (LINEAR + (Instance("x1", ("out", "0"), "flip"),), {}, 1e-9, 1e-12, models(x1=Flip("out", 1e-3, 0.5)),
     "did not converge"),
    (LINEAR + (Instance("x1", ("out", "0"), "nan"),), {}, 1e-9, 1e-12, models(x1=NotFinite("out", 0, 0)),
     "not finite"),
    (LINEAR + ("R2 out 0 1k",), {}, 1e-9, 1e-12, None, "str is not an element the solver runs"),
    (LINEAR + (Resistor("r2", "out", "0", 0.0),), {}, 1e-9, 1e-12, None, "resistance must be a nonzero number"),
    (LINEAR + (TLine("t1", "out", "0", "far", "0", 50.0, 0.0),), {}, 1e-9, 1e-12, None, "TD must be a positive"),
    (LINEAR + (TLine("t1", "out", "0", "far", "0", math.nan, 1e-10),), {}, 1e-9, 1e-12, None, "Z0 must be"),
    (LINEAR + (LosslessLine("o1", "out", "0", "far", "0", 0.0, 1e-10, 1e-3),), {}, 1e-9, 1e-12, None,
     "inductance must be a positive number"),
    (LINEAR, {"nowhere": 0.5}, 1e-9, 1e-12, None, "not a node of the deck"),
    (LINEAR, {"out": "half"}, 1e-9, 1e-12, None, "is not a number"),
    (LINEAR + (Resistor("R1", "out", "0", 1e3),), {}, 1e-9, 1e-12, None, "a second element named R1"),
    (LINEAR + (VoltageSource("v2", "out", "0", Dc(0.5)), VoltageSource("v3", "out", "0", Dc(0.4))), {},
     1e-9, 1e-12, None, "singular circuit matrix"),
    ((), {}, 1e-9, 1e-12, None, "no elements"),
])
def test_bad_input_is_one_clear_error(parts, ic, stop_s, max_step_s, instances, match):
    one_line_error(mna.transient, deck(*parts, ic=ic), stop_s, max_step_s, instances=instances, match=match)


class Follower:
    """An inner node NAME.inner that follows a steep step of the input with a 5 ps time constant, as a buffer's
    first stage sharpens a slow ramp; its monitor is a pulse while the inner node crosses the middle."""

    conductance_s = 1e-3
    capacitance_f = 5e-15
    width_v = 0.02

    def __init__(self, name, input_node):
        self.nodes = (input_node, f"{name}.inner")

    def evaluate(self, volts):
        input_v, inner_v = volts
        target_v = VDD / (1.0 + math.exp(-(input_v - VDD / 2) / self.width_v))
        slope = target_v * (1.0 - target_v / VDD) / self.width_v
        current = np.array([0.0, self.conductance_s * (inner_v - target_v)])
        conductance = np.array([[0.0, 0.0], [-self.conductance_s * slope, self.conductance_s]])
        charge = np.array([0.0, self.capacitance_f * inner_v])
        capacitance = np.array([[0.0, 0.0], [0.0, self.capacitance_f]])
        return current, conductance, charge, capacitance

    def monitors(self, volts):
        return {"pulse": math.exp(-((volts[1] - VDD / 2) / 0.3) ** 2)}


def follower_run(max_step_s):
    ramp = Pwl((100e-12, 2600e-12), (0.0, VDD))
    return mna.transient(deck(VoltageSource("vin", "in", "0", ramp), Instance("x1", ("in",), "follower")),
                         3e-9, max_step_s, instances=models(x1=Follower("x1", "in")))


def pulse_integral(result) -> float:
    return measure.integral(result.time_s, result.vector("x1:pulse"), 0.0, 3e-9)


def test_an_inner_node_faster_than_the_grid_is_followed_in_parts(monkeypatch):
    # a grid of 50 ps, as a 1.5 ns input slew gives, against 0.5 ps where no step moves the inner node 50 mV
    parts = follower_run(50e-12)
    fine = follower_run(0.5e-12)
    assert parts.step_s == approx(50e-12)
    assert parts.least_step_s < 50e-12
    assert fine.least_step_s == approx(0.5e-12)
    assert parts.steps < fine.steps / 10
    assert np.max(np.abs(np.diff(parts.voltages["x1.inner"]))) <= mna.MAX_DRIVER_CHANGE_V
    assert pulse_integral(parts) == pytest.approx(pulse_integral(fine), rel=0.01)

    monkeypatch.setattr(mna, "MAX_DRIVER_CHANGE_V", math.inf)
    grid = follower_run(50e-12)
    assert grid.steps == 60
    assert abs(pulse_integral(grid) / pulse_integral(fine) - 1.0) > 0.05


def test_parts_count_against_the_step_limit(monkeypatch):
    # 3 ns on a 50 ps grid is exactly 60 steps, which the limit allows before the parts
    monkeypatch.setattr(mna, "MAX_STEPS", 60)
    one_line_error(follower_run, 50e-12, match=r"more than 60 steps, parts and retries included, by t = ")
    monkeypatch.setattr(mna, "MAX_DRIVER_CHANGE_V", math.inf)
    assert follower_run(50e-12).steps == 60


@pytest.mark.parametrize("volts_per_step, parted", [(0.049, False), (0.051, True)])
def test_a_driver_node_just_past_the_limit_takes_its_steps_in_parts(volts_per_step, parted):
    ramp = Pwl((10e-12, 30e-12), (0.0, 20 * volts_per_step))
    result = mna.transient(deck(VoltageSource("vin", "in", "0", ramp), Resistor("r1", "in", "out", 1.0),
                                Instance("x1", ("out", "0"), "varactor")),
                           40e-12, 1e-12, instances=models(x1=Varactor("out", 1e-15, 0.9)))
    assert (result.steps > 40) == parted
    assert (result.least_step_s < 1e-12) == parted
    assert np.max(np.abs(np.diff(result.voltages["out"]))) <= mna.MAX_DRIVER_CHANGE_V


def test_a_line_end_taken_in_parts_gives_the_far_end_its_history():
    def run(stop_s, max_step_s):
        return mna.transient(deck(*moc_deck().elements, Instance("x1", ("near", "0"), "varactor"),
                                  Instance("x2", ("far", "0"), "varactor")), stop_s, max_step_s,
                             instances=models(x1=Varactor("near", 1e-15, 0.9), x2=Varactor("far", 1e-15, 0.9)))

    # the 1 ps step lies inside one 5 ps grid step, so both ends are taken in parts and the far end's history
    # comes from the near end's parts; at 0.015 ps no step moves a node 50 mV
    parts = run(500e-12, 5.1e-12)
    fine = run(120e-12, 0.015e-12)
    assert parts.step_s == approx(5e-12)
    assert parts.least_step_s < 1e-12
    assert fine.least_step_s == approx(fine.step_s)
    for share in (0.25, 0.5, 0.75):
        parts_s, fine_s = (measure.crossing_time(result.time_s, result.vector("v(far)"), share * VDD, "rise")
                           for result in (parts, fine))
        assert parts_s == pytest.approx(fine_s, abs=0.01e-12)
    for node, time_s, level_v in (("near", 150e-12, 1.35), ("far", 200e-12, 2.7), ("near", 300e-12, 2.025),
                                  ("far", 400e-12, 1.35), ("near", 450e-12, 1.6875)):
        assert np.interp(time_s, parts.time_s, parts.voltages[node]) == pytest.approx(level_v, abs=1e-3 * VDD)
