"""Cases run as one batch against the same cases alone, a failing case inside a batch, the line history filled
over a long step, and the step halving at the largest grown step."""
from __future__ import annotations

import numpy as np
import pytest
from test_solver_mna import VDD, Diode, deck, models

from usher_wave import measure
from usher_wave.solver import mna
from usher_wave.solver.elements import (Capacitor, Deck, Instance, Pwl, Resistor, SolverError, TLine,
                                        VoltageSource)


def diode_line(source: str, td_s: float, ramp_s: float, z0_ohm: float, top_v: float = VDD) -> Deck:
    """A ramp through a diode of 200 ohm series resistance into a T line loaded by 2 fF, so that a line of
    200 ohm settles after one round trip; one structure, values apart."""
    return Deck(source, "* test", {}, (
        VoltageSource("vin", "in", "0", Pwl((20e-12, 20e-12 + ramp_s), (0.0, top_v))),
        Instance("x1", ("in", "near"), "diode"),
        Resistor("rs", "near", "0", 1e6),
        TLine("t1", "near", "0", "far", "0", z0_ohm, td_s),
        Capacitor("crx", "far", "0", 2e-15)), ic={})


class GuardedDiode(Diode):
    """The diode, refusing an anode above 5 V as a driver refuses a voltage outside its tables."""

    def evaluate(self, volts):
        if volts[0] > 5.0:
            raise SolverError(f"anode at {volts[0]:.3f} V, above its range of 5 V")
        return super().evaluate(volts)


def diode_models():
    return lambda instance: GuardedDiode("x1", *instance.nodes, series_ohm=200.0)


CASES = [("case a", 50e-12, 30e-12, 200.0), ("case b", 35e-12, 60e-12, 75.0), ("case c", 80e-12, 45e-12, 400.0)]


def vectors_equal(batch: mna.Transient, alone: mna.Transient):
    assert batch.time_s == pytest.approx(alone.time_s, rel=1e-12, abs=0.0)
    for name in ("v(near)", "v(far)", "v(in)", "i(vin)", "x1:id"):
        scale = float(np.max(np.abs(alone.vector(name))))
        assert np.max(np.abs(batch.vector(name) - alone.vector(name))) <= 1e-9 * scale, name
    assert (batch.steps, batch.newton_iterations) == (alone.steps, alone.newton_iterations)


@pytest.mark.parametrize("grow", [False, True])
def test_a_batch_of_three_equals_each_case_alone(grow):
    cases = [(diode_line(name, td_s, ramp_s, z0_ohm), 600e-12, ramp_s / 20) for name, td_s, ramp_s, z0_ohm in CASES]
    batch = mna.transient_batch(cases, diode_models(), grow=grow)
    for case, found in zip(cases, batch):
        alone = mna.transient(*case, instances=diode_models(), grow=grow)
        vectors_equal(found, alone)
        assert found.step_s != batch[0].step_s or found is batch[0]


def test_a_failing_case_is_named_and_the_others_return():
    # case b's source drives its junction above the model's 1 V range
    cases = [(diode_line(name, td_s, ramp_s, z0_ohm, top_v=40.0 if name == "case b" else VDD), 600e-12, ramp_s / 20)
             for name, td_s, ramp_s, z0_ohm in CASES]
    found = mna.transient_batch(cases, diode_models(), grow=True)
    assert isinstance(found[1], SolverError)
    assert str(found[1]).startswith("case b") or "case b" in str(found[1])
    assert "above its range of 5 V" in str(found[1]) and "\n" not in str(found[1])
    for index in (0, 2):
        vectors_equal(found[index], mna.transient(*cases[index], instances=diode_models(), grow=True))


def test_cases_of_another_structure_are_refused():
    other = deck(VoltageSource("vin", "in", "0", Pwl((0.0, 1e-12), (0.0, VDD))), Resistor("r1", "in", "0", 1e3))
    with pytest.raises(SolverError, match="cannot run in one batch"):
        mna.transient_batch([(diode_line("case a", 50e-12, 30e-12, 200.0), 1e-10, 1e-12), (other, 1e-10, 1e-12)],
                            diode_models())


def test_the_history_over_a_long_step_is_linear_off_the_grid_and_in_the_last_interval():
    circuit = mna._Circuit(diode_line("case a", 50e-12, 30e-12, 200.0), models(x1=Diode("x1", "in", "near")))
    record = mna._Record(circuit, steps=6)
    # ports (v_a, i_a, v_b, i_b) at grid points 2 and 6, all four different at each end
    record.ports[0][2] = (0.2, 1e-3, 0.5, -2e-3)
    record.ports[0][6] = (1.0, 3e-3, 0.1, 6e-3)
    record.fill(2, 6)
    # a quarter and three quarters of the way, and a point off the grid inside the last interval (5.5 of 2..6)
    assert record.ports[0][3] == pytest.approx((0.4, 1.5e-3, 0.4, 0.0), rel=1e-12, abs=1e-18)
    assert record.ports[0][5] == pytest.approx((0.8, 2.5e-3, 0.2, 4e-3), rel=1e-12, abs=1e-18)
    assert record.history(0, 5.5) == pytest.approx((0.9, 2.75e-3, 0.15, 5e-3), rel=1e-12, abs=1e-18)


def far_delay_s(result: mna.Transient) -> float:
    return measure.crossing_time(result.time_s, result.vector("v(far)"), 0.5 * float(result.vector("v(far)")[-1]),
                                 "rise")


def test_halving_at_the_largest_grown_step_moves_the_far_end_by_under_0_1_ps():
    case = diode_line("case a", 50e-12, 30e-12, 200.0)
    coarse = mna.transient(case, 2000e-12, 1.5e-12, instances=diode_models(), grow=True)
    fine = mna.transient(case, 2000e-12, 0.75e-12, instances=diode_models(), grow=True)
    assert coarse.largest_step_s >= 4 * coarse.step_s
    assert abs(far_delay_s(coarse) - far_delay_s(fine)) < 0.1e-12
    assert coarse.steps < mna.transient(case, 2000e-12, 1.5e-12, instances=diode_models()).steps
