"""The driver tables over a batch of cases against one point at a time: splines, stages, the cell driver, and
the range and rail checks of a batch."""
from __future__ import annotations


import numpy as np
import pytest

from conftest import INV2
from usher_wave.driver import stages as _stages
from usher_wave.driver import tables
from usher_wave.solver.drivers import CURRENT_SIGNS, CURRENT_TERMINALS, CellDriver
from usher_wave.solver.elements import Instance, SolverError

SEED = 20240611


@pytest.fixture(scope="module")
def driver(inv2_fitted) -> CellDriver:
    """inv_2's driver on the session's fit and extraction, its ports on nodes of their own names."""
    cell = INV2
    fitted = tables.read_tables(tables.tables_path(inv2_fitted, "tt", cell, "A"))
    netlist = _stages.read_netlist(inv2_fitted / "extracted" / f"{cell}.spice", cell)
    return CellDriver(Instance("x1", tuple(port.lower() for port in netlist.ports), cell), fitted, netlist)


def one_point(stack: tables.SplineStack, x: float, y: float):
    """The reference: one point with Python floats and a matrix-vector product of each table's cell."""
    i = min(max(int((x - stack.x0) // stack.hx), 0), stack.cells[0] - 1)
    j = min(max(int((y - stack.y0) // stack.hy), 0), stack.cells[1] - 1)
    u, v = (x - stack.x0) / stack.hx - i, (y - stack.y0) / stack.hy - j
    block = stack.coefficients[i, j]
    powers_u = np.array([1.0, u, u * u, u * u * u])
    slopes_u = np.array([0.0, 1.0, 2.0 * u, 3.0 * u * u]) / stack.hx
    powers_v = np.array([1.0, v, v * v, v * v * v])
    slopes_v = np.array([0.0, 1.0, 2.0 * v, 3.0 * v * v]) / stack.hy
    along_v = block @ powers_v
    return along_v @ powers_u, along_v @ slopes_u, (block @ slopes_v) @ powers_u


def one_case(driver: CellDriver, volts: np.ndarray):
    """The reference of evaluate: each stage's tables at one point, added node by node."""
    size = len(driver.nodes)
    current, conductance = np.zeros(size), np.zeros((size, size))
    charge, capacitance = driver.linear @ volts, driver.linear.copy()
    for model, terminals in zip(driver.stages, driver.terminals):
        gate, out = terminals["gate"], terminals["out"]
        values, by_gate, by_out = one_point(model.currents, volts[gate], volts[out])
        for k, name in enumerate(tables.CURRENTS):
            node, sign = terminals[CURRENT_TERMINALS[name]], CURRENT_SIGNS[name]
            current[node] += sign * values[k]
            conductance[node, gate] += sign * by_gate[k]
            conductance[node, out] += sign * by_out[k]
        charges, charge_by_gate, charge_by_out = one_point(model.charges, volts[gate], volts[out])
        for k, terminal in enumerate(tables.TERMINALS):
            node = terminals[terminal]
            charge[node] += charges[k]
            capacitance[node, gate] += charge_by_gate[k]
            capacitance[node, out] += charge_by_out[k]
    return current, conductance, charge, capacitance


def one_case_monitors(driver: CellDriver, volts: np.ndarray) -> dict:
    terminals = driver.terminals[driver.stages.index(driver.output_stage)]
    point = volts[terminals["gate"]], volts[terminals["out"]]
    values, _, _ = one_point(driver.output_stage.currents, *point)
    charges, _, _ = one_point(driver.output_stage.charges, *point)
    return {"pull_up": values[tables.CURRENTS.index("i_vpwr_a")],
            "pull_down": values[tables.CURRENTS.index("i_vgnd_a")],
            "charge_vpwr": charges[list(tables.TERMINALS).index("VPWR")],
            "charge_vgnd": charges[list(tables.TERMINALS).index("VGND")]}


def assert_matches(found, expected):
    """Equal to 1e-12 of the reference, or to 1e-18 absolute."""
    found, expected = np.asarray(found), np.asarray(expected)
    assert found.shape == expected.shape
    excess = np.abs(found - expected) - np.maximum(1e-12 * np.abs(expected), 1e-18)
    assert np.all(excess <= 0), f"worst at {np.unravel_index(np.argmax(excess), excess.shape)}"


def grid_points(stack: tables.SplineStack, rng) -> tuple[np.ndarray, np.ndarray]:
    """200 random points inside, every grid line of both axes, the last cell of each axis and the corners."""
    (x_low, x_high), (y_low, y_high) = stack.x_range, stack.y_range
    x_lines = np.linspace(x_low, x_high, stack.cells[0] + 1)
    y_lines = np.linspace(y_low, y_high, stack.cells[1] + 1)
    x = [rng.uniform(x_low, x_high, 200), x_lines, rng.uniform(x_low, x_high, y_lines.size),
         x_high - stack.hx * rng.uniform(0, 1, 20), rng.uniform(x_low, x_high, 20), [x_low, x_low, x_high, x_high]]
    y = [rng.uniform(y_low, y_high, 200), rng.uniform(y_low, y_high, x_lines.size), y_lines,
         rng.uniform(y_low, y_high, 20), y_high - stack.hy * rng.uniform(0, 1, 20), [y_low, y_high, y_low, y_high]]
    return np.concatenate(x), np.concatenate(y)


def driver_volts(driver: CellDriver, rng) -> np.ndarray:
    """Cases with the rails at their levels and every other node random, on a grid line, in the last cell or
    at either end of the range that its stages swept."""
    volts = np.empty((280, len(driver.nodes)))
    for node in range(len(driver.nodes)):
        ranges = [bounds[axis] for pins, bounds in zip(driver.pin_pairs, driver.bounds)
                  for axis, pin in enumerate(pins) if pin == node]
        if not ranges:
            continue
        low, high = max(low for low, _ in ranges), min(high for _, high in ranges)
        step = driver.stages[0].currents.hx
        lines = np.linspace(low, high, int(round((high - low) / step)) + 1)
        volts[:, node] = np.concatenate([rng.uniform(low, high, 200), rng.choice(lines, 40),
                                         high - step * rng.uniform(0, 1, 20), rng.choice([low, high], 20)])
    for _, node, level_v in driver.rails:
        volts[:, node] = level_v
    return volts


def test_stacks_over_a_batch_match_one_point_at_a_time(driver):
    rng = np.random.default_rng(SEED)
    for model in driver.stages:
        for stack in model.stacks:
            x, y = grid_points(stack, rng)
            found = stack(x, y)
            for k, (x_v, y_v) in enumerate(zip(x, y)):
                expected = one_point(stack, x_v, y_v)
                for part in range(3):
                    assert_matches(found[part][k], expected[part])


def test_stages_over_a_batch_match_one_point_at_a_time(driver):
    rng = np.random.default_rng(SEED + 1)
    for model in driver.stages:
        gate_v, out_v = grid_points(model.currents, rng)
        conduction, charge = model(gate_v, out_v)
        for k in range(gate_v.size):
            for found, stack in ((conduction, model.currents), (charge, model.charges)):
                expected = one_point(stack, gate_v[k], out_v[k])
                for part in range(3):
                    assert_matches(found[part][k], expected[part])


def test_the_driver_over_a_batch_matches_one_case_at_a_time(driver):
    volts = driver_volts(driver, np.random.default_rng(SEED + 2))
    found = driver.evaluate_batch(volts)
    monitors = driver.monitors_batch(volts)
    for case, row in enumerate(volts):
        expected = one_case(driver, row)
        alone = driver.evaluate(row)
        for part in range(4):
            assert_matches(found[part][case], expected[part])
            assert_matches(alone[part], expected[part])
        expected_monitors = one_case_monitors(driver, row)
        alone_monitors = driver.monitors(row)
        for name, value in expected_monitors.items():
            assert_matches(monitors[name][case], value)
            assert_matches(alone_monitors[name], value)


def test_one_case_and_three_give_equal_rows(driver):
    volts = driver_volts(driver, np.random.default_rng(SEED + 3))[[5, 210, 270]]
    together = driver.evaluate_batch(volts)
    monitors = driver.monitors_batch(volts)
    for case in range(3):
        alone = driver.evaluate_batch(volts[case:case + 1])
        assert all(np.array_equal(whole[case], part[0]) for whole, part in zip(together, alone))
        alone_monitors = driver.monitors_batch(volts[case:case + 1])
        assert all(np.array_equal(monitors[name][case], alone_monitors[name][0]) for name in monitors)


def test_a_float_and_a_one_case_array_agree(driver):
    model = driver.stages[-1]
    (values, _, by_out), (charges, by_gate, _) = model(0.613, 1.271)
    (batch_values, _, batch_by_out), (batch_charges, batch_by_gate, _) = model(np.array([0.613]), np.array([1.271]))
    for alone, batch in ((values, batch_values), (by_out, batch_by_out), (charges, batch_charges),
                         (by_gate, batch_by_gate)):
        assert alone.shape == batch.shape[1:] and np.array_equal(alone, batch[0])
    row = driver_volts(driver, np.random.default_rng(SEED + 4))[7]
    assert all(np.array_equal(alone, batch[0]) for alone, batch in zip(driver.evaluate(row),
                                                                        driver.evaluate_batch(row[None])))


def leaving(driver: CellDriver, stage: int, volts: np.ndarray, case: int) -> None:
    """Case `case` of volts past the top of stage `stage`'s output range."""
    node = driver.terminals[stage]["out"]
    volts[case, node] = driver.stages[stage].currents.y_range[1] + 1e-9


@pytest.mark.parametrize("order", [(0, -1), (-1, 0)])
def test_a_batch_that_leaves_its_tables_names_its_first_case_that_did(driver, order):
    volts = driver_volts(driver, np.random.default_rng(SEED + 5))[:3]
    leaving(driver, order[0], volts, 1)
    leaving(driver, order[1], volts, 2)
    model = driver.stages[order[0]]
    calls = ["evaluate_batch"] + (["monitors_batch"] if model is driver.output_stage else [])
    for call in calls:
        with pytest.raises(SolverError) as error:
            getattr(driver, call)(volts)
        message = str(error.value)
        assert "\n" not in message
        assert f"stage {model.index} left its tables in case 1: gate" in message
        with pytest.raises(SolverError) as error:
            getattr(driver, call.removesuffix("_batch"))(volts[1])
        assert str(error.value) == message.replace(" in case 1", "")


@pytest.mark.parametrize("edge", ["gate low", "gate high", "output low", "output high"])
def test_a_stage_batch_just_past_an_edge_fails_and_on_it_passes(driver, edge):
    model = driver.stages[0]
    (gate_low, gate_high), (out_low, out_high) = model.currents.x_range, model.currents.y_range
    gate_v, out_v = np.full(3, 0.5 * (gate_low + gate_high)), np.full(3, 0.5 * (out_low + out_high))
    axis, value, past = {"gate low": (gate_v, gate_low, -1e-9), "gate high": (gate_v, gate_high, 1e-9),
                         "output low": (out_v, out_low, -1e-9), "output high": (out_v, out_high, 1e-9)}[edge]
    axis[2] = value
    model(gate_v, out_v)
    axis[2] = value + past
    with pytest.raises(SolverError, match="left its tables in case 2"):
        model(gate_v, out_v)


@pytest.mark.parametrize("offset_v, fails", [(0.5e-6, False), (1.5e-6, True), (-1.5e-6, True),
                                              (float("nan"), True)])
def test_a_rail_off_its_level_in_one_case_fails_the_batch(driver, offset_v, fails):
    volts = driver_volts(driver, np.random.default_rng(SEED + 6))[:3]
    rail, node, _ = driver.rails[2]
    volts[1, node] += offset_v
    if not fails:
        driver.monitors_batch(volts)
        return
    with pytest.raises(SolverError, match=f"{rail} is at .* V in case 1, but the tables"):
        driver.monitors_batch(volts)
    with pytest.raises(SolverError, match=f"{rail} is at .* V, but the tables"):
        driver.monitors(volts[1])


def test_garbled_voltages_fail(driver):
    volts = driver_volts(driver, np.random.default_rng(SEED + 7))[:2]
    size = len(driver.nodes)
    for call, bad in ((driver.evaluate_batch, volts[0]), (driver.evaluate_batch, volts[:, :-1]),
                      (driver.monitors_batch, volts[None]), (driver.evaluate, volts), (driver.monitors, volts[0, :-1])):
        with pytest.raises(SolverError, match=f"voltages of shape .*{size}"):
            call(bad)
    volts[1, driver.terminals[0]["gate"]] = float("nan")
    with pytest.raises(SolverError, match="left its tables in case 1: gate .* at nan V"):
        driver.evaluate_batch(volts)
