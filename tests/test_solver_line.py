"""The own solver on inv_2's line deck: the step, the fitted driver's signs, and its tables against ngspice."""
from __future__ import annotations

import re
from functools import partial
from pathlib import Path

import numpy as np
import pytest

from conftest import INV2, finish_ngspice_batch, start_ngspice_batch
from usher_wave import measure
from usher_wave.driver import stages as _stages
from usher_wave.driver import tables as _tables
from usher_wave.driver.levels import pin_levels
from usher_wave.line import decks, figures
from usher_wave.solver import deck as _deck
from usher_wave.solver import mna
from usher_wave.solver.drivers import CellDriver
from usher_wave.solver.elements import Instance, SolverError

approx = partial(pytest.approx, abs=0.0)
VDD = 1.8


@pytest.fixture(scope="module")
def inv2(inv2_fitted, the_kit, tt, tt_header, tmp_path_factory):
    netlist_file = inv2_fitted / "extracted" / f"{INV2}.spice"
    netlist = _stages.read_netlist(netlist_file, INV2)
    tables = _tables.read_tables(_tables.tables_path(inv2_fitted, "tt", INV2, "A"))
    line = decks.line_cell(INV2, netlist)
    split = decks.write_split_netlist(netlist, tmp_path_factory.mktemp("line_netlists"))
    text = decks.line_deck("t", the_kit, tt, tt_header, line, split)
    return {"netlist": netlist, "tables": tables, "line": line, "text": text, "header": tt_header}


def far_delays(inv2, max_step_s: float) -> list[float]:
    values = {"z0_ohm": 2000.0, "td_ps": 40.0, "slew_ps": 30.0, "c_rx_ff": 2.0, "t_first_ps": 20.0, "t_hold_ps": 1500.0}
    deck = _deck.read_deck(inv2["text"], "inv_2 T deck", params=values, cells=(INV2,))
    driver = (lambda instance: CellDriver(instance, inv2["tables"], inv2["netlist"]))
    result = mna.transient(deck, 3.2e-9, max_step_s, driver)
    second_s = 20e-12 + inv2["header"].ramp_s(30e-12) + 1.5e-9
    time_s, far_v, in_v = result.time_s, result.vector("v(far)"), result.vector("v(a)")
    return [measure.crossing_time(time_s, far_v, VDD / 2, out_edge, start_s, stop_s)
            - measure.crossing_time(time_s, in_v, VDD / 2, in_edge, start_s, stop_s)
            for in_edge, out_edge, start_s, stop_s in (("rise", "fall", 0.0, second_s), ("fall", "rise", second_s, 3.2e-9))]


def test_halving_the_step_moves_no_delay_by_more_than_a_tenth_of_a_picosecond(inv2):
    # T0 / 20 and T0 / 40: the step divides T0 both times, so it halves exactly
    coarse = far_delays(inv2, 40e-12 / 20)
    fine = far_delays(inv2, 40e-12 / 40)
    assert all(delay > 40e-12 for delay in fine)
    assert max(abs(a - b) for a, b in zip(coarse, fine)) < 0.1e-12


def driver(inv2) -> CellDriver:
    nodes = ("a", "vgnd", "vnb", "vpb", "vpwr", "y")
    return CellDriver(Instance("x1", nodes, INV2), inv2["tables"], inv2["netlist"])


def volts(model: CellDriver, **levels) -> np.ndarray:
    found = {"vpwr": VDD, "vpb": VDD, "vgnd": 0.0, "vnb": 0.0, **levels}
    return np.array([found[node] for node in model.nodes])


def test_with_the_input_low_the_pull_up_feeds_the_output_from_vpwr(inv2):
    model = driver(inv2)
    current, conductance, charge, capacitance = model.evaluate(volts(model, a=0.0, y=0.9))
    index = model.index
    # current leaves the y node into the line, so the element takes a negative current from it
    assert current[index["y"]] < -1e-5 and current[index["vpwr"]] > 1e-5
    assert abs(current.sum()) < 1e-3 * abs(current[index["y"]])
    assert model.monitors(volts(model, a=0.0, y=0.9))["pull_up"] == approx(current[index["vpwr"]], rel=1e-9)
    # more output voltage, less pull-up current: the element's current out of y rises towards zero
    assert conductance[index["y"], index["y"]] > 0
    assert capacitance[index["y"], index["y"]] > 1e-15
    assert np.allclose(model.linear, model.linear.T)


def test_with_the_input_high_the_pull_down_drains_the_output_into_vgnd(inv2):
    model = driver(inv2)
    current, _, _, _ = model.evaluate(volts(model, a=VDD, y=0.9))
    index = model.index
    assert current[index["y"]] > 1e-5 and current[index["vgnd"]] < -1e-5


def test_a_supply_at_another_level_than_the_tables_fails(inv2):
    model = driver(inv2)
    with pytest.raises(SolverError, match="VPWR is at 1.7"):
        model.monitors(volts(model, a=0.0, y=0.9, vpwr=1.7))


def test_an_instance_with_too_few_nodes_fails(inv2):
    with pytest.raises(SolverError, match="has 5 nodes"):
        CellDriver(Instance("x1", ("a", "vgnd", "vnb", "vpb", "vpwr"), INV2), inv2["tables"], inv2["netlist"])


def test_tables_between_grid_points_against_an_operating_point_and_an_ac_run_of_ngspice(inv2, the_kit, tt,
                                                                                         tt_header, tmp_path):
    """A second simulation: ngspice's op and a 1 MHz AC run at a bias off both grids, against the splines."""
    all_stages = _stages.find_stages(inv2["netlist"])
    stage = _stages.output_stage(all_stages)
    gate_v, out_v = 0.7132, 1.2871
    levels = pin_levels(all_stages, INV2, "A")
    deck = _tables.tables_deck(the_kit, tt, tt_header, INV2, [stage], levels).replace(".end", "\n".join([
        ".control", f"alter vg1 dc = {gate_v}", f"alter vo1 dc = {out_v}", "op",
        "print i(vo1) i(vpwr1) i(vgnd1)", "alter vo1 acmag = 1", "ac lin 1 1meg 1meg",
        "print imag(i(vo1))", ".endc", ".end"]))
    out = finish_ngspice_batch(start_ngspice_batch(deck, tmp_path, "off_grid.sp"))
    printed = {name: float(value) for name, value in re.findall(r"^(\S+)\s*=\s*(\S+)$", out, re.M)}
    model = _tables.StageModel(INV2, inv2["tables"].stages[0])
    (currents, _, _), (_, _, charge_by_out) = model(gate_v, out_v)
    names = list(_tables.CURRENTS)
    assert currents[names.index("i_out_a")] == approx(printed["i(vo1)"], rel=2e-3)
    assert currents[names.index("i_vpwr_a")] == approx(-printed["i(vpwr1)"], rel=2e-3)
    assert currents[names.index("i_vgnd_a")] == approx(printed["i(vgnd1)"], rel=2e-3)
    # the output's own capacitance: dQ_out / dV_out against -Im(i) / omega
    c_out_f = -printed["imag(i(vo1))"] / (2 * np.pi * 1e6)
    assert charge_by_out[list(_tables.TERMINALS).index("out")] == approx(c_out_f, rel=0.03)


def ramp_vectors(far_end_v: float) -> dict:
    """A falling input, a gate that rises, a near end stepping to a level and a far end that stays below 50 %."""
    time_s = np.linspace(0.0, 1e-9, 1001)
    rising = np.clip((time_s - 100e-12) / 50e-12, 0.0, 1.0) * VDD
    return {"time": time_s, "in": VDD - rising, "gate": VDD - rising, "near": rising * 0.3,
            "far": rising * far_end_v / VDD, "pull_up": np.full_like(time_s, 1e-4), "pull_down": np.zeros_like(time_s),
            "pull_up_through": np.full_like(time_s, 1e-4), "pull_down_through": np.zeros_like(time_s),
            "pull_up_terminal": np.full_like(time_s, 1e-4), "pull_down_terminal": np.zeros_like(time_s)}


def test_a_far_end_that_never_crosses_still_gives_its_staircase_and_energies():
    vectors = ramp_vectors(0.6)
    with pytest.raises(measure.MeasureError):
        figures.edge_figures(vectors, VDD, "fall", "rise", 0.0, 1e-9, 100e-12)
    found = figures.unsettled_figures(vectors, VDD, "fall", "rise", 0.0, 1e-9, 100e-12)
    assert found["far_crossed"] is False and found["delay_s"] is None and found["settled"] is False
    assert found["far_samples_v"][0] == approx(0.6, rel=1e-9)
    # 0.1 mA from VDD for the whole nanosecond, none of it through both devices
    assert found["pull_up_energy_j"] == approx(VDD * 1e-4 * 1e-9, rel=1e-9)
    assert found["edyn_per_cycle_j"] == approx(VDD * 1e-4 * 1e-9, rel=1e-9)


def test_a_far_end_that_crosses_in_an_unsettled_run_gives_its_delay():
    found = figures.unsettled_figures(ramp_vectors(1.2), VDD, "fall", "rise", 0.0, 1e-9, 100e-12)
    # the far end crosses 0.9 V at 3/4 of its ramp, the input at the middle of its own
    assert found["far_crossed"] is True
    assert found["delay_s"] == approx(100e-12 + 0.75 * 50e-12 - 125e-12, rel=1e-6)
