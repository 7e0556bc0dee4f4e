"""The solver's driver tables: bicubic splines, the range check, charges from capacitances, the file."""
from __future__ import annotations

import dataclasses
from functools import partial

import numpy as np
import pytest
from scipy.interpolate import RectBivariateSpline

from usher_wave.driver import tables
from usher_wave.kit import UsherError
from usher_wave.solver.elements import SolverError

approx = partial(pytest.approx, rel=1e-9, abs=0.0)

X = np.linspace(-0.45, 2.25, 13)
Y = np.linspace(-0.9, 2.7, 17)


def bicubic(x, y):
    """A bicubic polynomial whose four corner values all differ."""
    return 1.0 + 0.5 * x - 0.3 * y + 0.2 * x * y + 0.07 * x ** 3 - 0.05 * y ** 3 + 0.01 * x ** 2 * y ** 3


def bicubic_slopes(x, y):
    return (0.5 + 0.2 * y + 0.21 * x ** 2 + 0.02 * x * y ** 3,
            -0.3 + 0.2 * x - 0.15 * y ** 2 + 0.03 * x ** 2 * y ** 2)


def test_the_table_corners_differ():
    corners = [bicubic(x, y) for x in (X[0], X[-1]) for y in (Y[0], Y[-1])]
    assert len(set(np.round(corners, 9))) == 4


@pytest.mark.parametrize("x, y", [(0.31, 1.17), (X[-1] - 0.01, 0.4), (0.2, Y[-1] - 0.02), (X[-1] - 0.07, Y[-1] - 0.05),
                                  (X[0], Y[0]), (X[-1], Y[-1])])
def test_a_bicubic_polynomial_comes_back_exactly(x, y):
    stack = tables.SplineStack(X, Y, [bicubic(X[:, None], Y[None, :])])
    values, by_x, by_y = stack(x, y)
    slope_x, slope_y = bicubic_slopes(x, y)
    assert values[0] == approx(bicubic(x, y))
    assert by_x[0] == approx(slope_x)
    assert by_y[0] == approx(slope_y)


@pytest.mark.parametrize("x, y", [(0.37, -0.55), (2.2, 2.61), (-0.4, 2.66)])
def test_stack_agrees_with_scipy_on_each_table(x, y):
    first = np.sin(3 * X)[:, None] * np.cos(2 * Y)[None, :]
    second = np.exp(X)[:, None] * (Y ** 2)[None, :] + X[:, None]
    stack = tables.SplineStack(X, Y, [first, second])
    values, by_x, by_y = stack(x, y)
    for k, table in enumerate((first, second)):
        spline = RectBivariateSpline(X, Y, table, kx=3, ky=3, s=0)
        assert values[k] == approx(float(spline.ev(x, y)))
        assert by_x[k] == approx(float(spline.ev(x, y, dx=1)))
        assert by_y[k] == approx(float(spline.ev(x, y, dy=1)))


def test_a_table_on_an_uneven_axis_fails():
    uneven = np.array([0.0, 0.1, 0.3, 0.4, 0.5])
    with pytest.raises(UsherError, match="uniform"):
        tables.SplineStack(uneven, Y, [np.zeros((uneven.size, Y.size))])


RESIDUALS_A = {name: 1e-6 * (k + 1) for k, name in enumerate(tables.CURRENTS)}


def stage_tables():
    iv = np.ones((X.size, Y.size))
    charge = bicubic(X[:, None], Y[None, :])
    return tables.StageTables(1, "A", "Y", X, Y, {name: iv for name in tables.CURRENTS}, X, Y,
                              {terminal: charge for terminal in tables.TERMINALS}, 0.0, dict(RESIDUALS_A))


@pytest.mark.parametrize("gate_v, out_v", [(X[0] - 1e-9, 0.5), (X[-1] + 1e-9, 0.5), (0.5, Y[0] - 1e-9),
                                           (0.5, Y[-1] + 1e-9)])
def test_a_point_just_past_the_swept_range_raises(gate_v, out_v):
    model = tables.StageModel("cell", stage_tables())
    with pytest.raises(SolverError, match="left its tables"):
        model(gate_v, out_v)


def test_a_point_on_the_swept_edge_is_inside():
    model = tables.StageModel("cell", stage_tables())
    (currents, _, _), (charges, _, _) = model(X[-1], Y[0])
    assert currents[0] == approx(1.0)
    assert charges[0] == approx(bicubic(X[-1], Y[0]))


def test_charges_of_a_conservative_field_agree_on_both_paths():
    # Q = g^2 o + 3 o^2 - g, so C_gate = 2 g o - 1 and C_out = g^2 + 6 o
    gate, out = np.linspace(0, 1.8, 19), np.linspace(-0.9, 2.7, 37)
    g, o = np.meshgrid(gate, out, indexing="ij")
    field = {"out": {"gate": 2 * g * o - 1, "out": g ** 2 + 6 * o}}
    charges, difference = tables.integrate_charges(gate, out, field)
    expected = g ** 2 * o + 3 * o ** 2 - g - (3 * out[0] ** 2)
    assert np.max(np.abs(charges["out"] - expected)) < 2e-3
    assert difference < 2e-3


def test_charges_of_a_field_with_curl_report_the_path_difference():
    # C_gate = o, C_out = 0: gate first then output gives g * o[0], output first gives g * o
    gate, out = np.linspace(0.0, 1.0, 11), np.linspace(0.0, 2.0, 21)
    g, o = np.meshgrid(gate, out, indexing="ij")
    field = {"out": {"gate": o, "out": np.zeros_like(o)}}
    charges, difference = tables.integrate_charges(gate, out, field)
    assert difference == approx(2.0)
    assert charges["out"][-1, -1] == approx(1.0)


def write(tmp_path, stage):
    driver = tables.DriverTables("cell", "tt", "A", 1.8, 25.0, 1, (stage,), "key")
    path = tmp_path / "cell.A.tables.npz"
    path.write_bytes(tables.to_bytes(driver))
    return path


def test_tables_read_back_as_written(tmp_path):
    path = write(tmp_path, stage_tables())
    found = tables.read_tables(path)
    assert found.key == "key" and found.stages[0].output_net == "Y"
    assert np.array_equal(found.stages[0].charges["gate"], stage_tables().charges["gate"])


def test_the_residuals_read_back_and_are_printed(tmp_path):
    found = tables.read_tables(write(tmp_path, stage_tables()))
    assert found.stages[0].iv_residual_a == RESIDUALS_A
    assert "I-V residual at midpoints out 1 uA vpwr 2 uA vgnd 3 uA vpb 4 uA vnb 5 uA" in tables.summary_line(found)


def test_tables_without_the_residuals_are_garbled(tmp_path):
    path = write(tmp_path, stage_tables())
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files if not name.startswith("stage1_iv_residual_")}
    np.savez(path, **arrays)
    with pytest.raises(UsherError, match="garbled"):
        tables.read_tables(path)


@pytest.mark.parametrize("value", [-1e-9, float("nan")])
def test_a_negative_or_missing_residual_fails(tmp_path, value):
    stage = stage_tables()
    path = write(tmp_path, dataclasses.replace(stage, iv_residual_a=dict(stage.iv_residual_a, i_vgnd_a=value)))
    with pytest.raises(UsherError, match="I-V residual of i_vgnd_a"):
        tables.read_tables(path)


class SweepSession:
    """Stands in for ngspice in iv_sweep: each dc returns the given currents on the grid it asks for."""

    def __init__(self, currents):
        self.currents = currents
        self.found = {}

    def analysis(self, command):
        words = command.split()
        out_v = self.axis(*words[2:5])
        gate_v = self.axis(*words[6:9])
        g, o = np.meshgrid(gate_v, out_v, indexing="ij")
        values = {name: function(g, o).ravel() for name, function in self.currents.items()}
        self.found = {"v(g1)": g.ravel(), "v(out1)": o.ravel(), "i(vo1)": values["i_out_a"],
                      "i(vpwr1)": -values["i_vpwr_a"], "i(vgnd1)": values["i_vgnd_a"],
                      "i(vpb1)": -values["i_vpb_a"], "i(vnb1)": values["i_vnb_a"]}

    @staticmethod
    def axis(start, stop, step):
        start, stop, step = float(start), float(stop), float(step)
        return np.linspace(start, stop, int(round((stop - start) / step)) + 1)

    def vector(self, name):
        return self.found[name]


def bump(gate_v, out_v, size_a):
    """size_a at one midpoint of the grid, nothing at the others."""
    at = (0.5 * (X[3] + X[4]), 0.5 * (Y[7] + Y[8]))
    return np.where((np.abs(gate_v - at[0]) < 1e-9) & (np.abs(out_v - at[1]) < 1e-9), size_a, 0.0)


def other_bump(gate_v, out_v, size_a):
    """size_a at the midpoint of the last interval in both axes."""
    at = (0.5 * (X[-2] + X[-1]), 0.5 * (Y[-2] + Y[-1]))
    return np.where((np.abs(gate_v - at[0]) < 1e-9) & (np.abs(out_v - at[1]) < 1e-9), size_a, 0.0)


@pytest.mark.parametrize("first_a, second_a", [(2e-6, -5e-6), (-5e-6, 2e-6)])
def test_the_residual_is_the_largest_difference_at_the_midpoints(first_a, second_a):
    # a bicubic table, which its spline reproduces, plus one bump of each sign off the grid
    currents = {name: (lambda g, o: 1e-3 * bicubic(g, o)) for name in tables.CURRENTS}
    currents["i_vgnd_a"] = lambda g, o: 1e-3 * bicubic(g, o) + bump(g, o, first_a) + other_bump(g, o, second_a)
    grid_values = {name: function(X[:, None], Y[None, :]) for name, function in currents.items()}
    residual = tables.iv_residual(SweepSession(currents), 1, X, Y, grid_values)
    assert residual["i_vgnd_a"] == pytest.approx(5e-6, rel=1e-6)
    for name in tables.CURRENTS:
        if name != "i_vgnd_a":
            assert residual[name] < 1e-15


def test_missing_tables_fail(tmp_path):
    with pytest.raises(UsherError, match="no driver tables"):
        tables.read_tables(tmp_path / "none.tables.npz")


def test_garbled_tables_fail(tmp_path):
    path = tmp_path / "cell.tables.npz"
    path.write_bytes(b"not a table")
    with pytest.raises(UsherError, match="garbled"):
        tables.read_tables(path)


def test_tables_cut_short_fail(tmp_path):
    path = write(tmp_path, stage_tables())
    path.write_bytes(path.read_bytes()[:1000])
    with pytest.raises(UsherError, match="garbled"):
        tables.read_tables(path)


def test_tables_with_a_non_finite_current_fail(tmp_path):
    stage = stage_tables()
    bad = dict(stage.currents, i_out_a=np.full((X.size, Y.size), np.nan))
    path = write(tmp_path, dataclasses.replace(stage, currents=bad))
    with pytest.raises(UsherError, match="i_out_a"):
        tables.read_tables(path)


def test_tables_with_a_short_charge_table_fail(tmp_path):
    stage = stage_tables()
    bad = dict(stage.charges, out=np.zeros((X.size, Y.size - 1)))
    path = write(tmp_path, dataclasses.replace(stage, charges=bad))
    with pytest.raises(UsherError, match="charge at out"):
        tables.read_tables(path)
