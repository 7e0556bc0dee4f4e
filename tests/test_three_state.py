"""ebufn_2's enable at one point and Z's capacitance with the driver off, against ngspice's own .meas, and the
enable arc's internal power worked by hand."""
from __future__ import annotations

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import (EBUFN2, deck_values, finish_ngspice_batch, render_case, result_apart, start_apart,
                      start_ngspice_batch, stop_apart)
from usher_wave import grid, kit, liberty, points, three_state
from usher_wave.cells import CELL_DEFS, input_states, when_text
from usher_wave.header import corner_header
from usher_wave.spice import cache as _cache
from usher_wave.spice import session as _session

CASES = Path(__file__).parent / "cases" / "three_state"
SLEW_PS = 100.0
LOAD_FF = 20.0
GUESS = (20e-12, 200e-12)
T_FIRST_PS = 20.0
T_HOLD_PS = 1000.0
ENABLE = CELL_DEFS[EBUFN2].arcs[1]


def ebufn2_points(netlist: str, cache_dir: str, run_dir: str) -> dict:
    """In a process of its own, on one loaded circuit: the leakage of every input state, the enable at the
    test point and Z's capacitance with the driver off."""
    the_kit = kit.get_kit(kit.DEFAULT_KIT)
    tt = kit.get_corner("tt")
    context = points.Context(the_kit, tt, corner_header(the_kit, tt), EBUFN2, CELL_DEFS[EBUFN2], Path(netlist),
                             _cache.Cache(Path(cache_dir)), session=_session.session(Path(run_dir)))
    points.open_context(context)
    return {"leakage_w": {when_text(state): points.leakage_state(context, state)
                          for state in input_states(context.celldef)},
            "enable": three_state.enable_point(context, ENABLE, SLEW_PS, LOAD_FF, *GUESS),
            "capacitance": three_state.output_capacitance(context, SLEW_PS, grid.MIN_LOAD_FF),
            "model_loads": context.session.model_loads}


def meas_results(stdout: str) -> dict:
    found = re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s+(?:targ|from)=", stdout, re.M)
    return {name.lower(): float(value) for name, value in found}


@pytest.fixture(scope="module")
def started(the_kit, tt, tt_header, extracted, tmp_path_factory):
    """The batch references and the points' process, started together."""
    folder = tmp_path_factory.mktemp("ebufn2")
    values = dict(deck_values(the_kit, tt, tt_header, EBUFN2, extracted[EBUFN2]), slew_ps=SLEW_PS,
                  t_first_ps=T_FIRST_PS, t_hold_ps=T_HOLD_PS, tmax_ps=0.2)
    edge_spacing_ps = tt_header.ramp_s(SLEW_PS * 1e-12) * 1e12 + T_HOLD_PS
    enable = render_case("ebufn2_enable_meas.sp", CASES, **values, load_ff=LOAD_FF,
                         t_stop_ps=f"{T_FIRST_PS + edge_spacing_ps:.6g}")
    batch = {"enable": start_ngspice_batch(enable, folder / "enable", "ebufn2_enable_meas.sp")}
    for level in (0, 1):
        charge = render_case("ebufn2_z_charge.sp", CASES, **values, a_v=f"{level * tt_header.vdd_v:g}",
                             t_second_ps=f"{T_FIRST_PS + edge_spacing_ps:.6g}",
                             t_stop_ps=f"{T_FIRST_PS + 2 * edge_spacing_ps:.6g}")
        batch[f"charge_a{level}"] = start_ngspice_batch(charge, folder / f"charge_a{level}", "ebufn2_z_charge.sp")
    worker = start_apart("the ebufn_2 points", ebufn2_points, netlist=str(extracted[EBUFN2]),
                         cache_dir=str(folder / "cache"), run_dir=str(folder / "runs"))
    yield batch, worker

    stop_apart(worker)
    for process in batch.values():
        if process.poll() is None:
            process.kill()
            process.communicate()


@pytest.fixture(scope="module")
def ours(started) -> dict:
    found = result_apart(started[1])
    assert found["model_loads"] == 1
    return found


def test_enable_from_the_opposite_rail_against_ngspice_meas(started, ours):
    # second simulation: tests/cases/three_state/ebufn2_enable_meas.sp in ngspice -b, Z set by .ic
    reference = meas_results(finish_ngspice_batch(started[0]["enable"]))
    assert sorted(reference) == ["enable_fall", "enable_fall_transition", "enable_rise",
                                 "enable_rise_transition"], reference
    enable = ours["enable"]
    assert (enable["rise"]["in_edge"], enable["fall"]["in_edge"]) == ("fall", "fall")
    found = {"enable_rise": enable["rise"]["delay_s"], "enable_fall": enable["fall"]["delay_s"],
             "enable_rise_transition": enable["rise"]["transition_s"],
             "enable_fall_transition": enable["fall"]["transition_s"]}
    bounds = {name: max(0.005 * abs(reference[name]), 0.5e-12) for name in found}
    for name, value in found.items():
        assert abs(value - reference[name]) <= bounds[name], (name, value, reference[name])
    # Z rises with A high and falls with A low; the two lie more than ten bounds apart, so a swap fails above
    assert abs(reference["enable_rise"] - reference["enable_fall"]) > 10 * max(bounds["enable_rise"],
                                                                               bounds["enable_fall"])


def test_output_capacitance_in_each_state_of_a_against_ngspice_integ(started, ours, tt_header):
    # second simulation: tests/cases/three_state/ebufn2_z_charge.sp in ngspice -b, Z driven by a source alone
    vdd = tt_header.vdd_v
    reference = {}
    for level, state in ((0, "!A&TE_B"), (1, "A&TE_B")):
        found = meas_results(finish_ngspice_batch(started[0][f"charge_a{level}"]))
        assert sorted(found) == ["q_z_fall", "q_z_rise"], found
        # VZ delivers the charge on Z's rise, so it reads negative there
        assert found["q_z_rise"] < 0 < found["q_z_fall"]
        reference[state] = {"rise": -found["q_z_rise"] / vdd, "fall": found["q_z_fall"] / vdd}
        assert 1e-15 < reference[state]["rise"] < 20e-15
    states = ours["capacitance"]["states"]
    assert sorted(states) == sorted(reference)
    for state, edges in reference.items():
        for edge, value in edges.items():
            assert states[state][edge] == pytest.approx(value, rel=0.01), (state, edge)
    # the states lie over four bounds apart, so a swap of A's levels fails above
    assert reference["A&TE_B"]["rise"] > 1.04 * reference["!A&TE_B"]["rise"]


def test_enable_internal_power_at_one_point_by_hand(ours, tt_header):
    # second simulation: none; the record's own supply energies, converted by hand
    figures = ours["enable"]
    leakage_w = ours["leakage_w"]
    runs = grid.ArcRuns(SimpleNamespace(celldef=CELL_DEFS[EBUFN2]), ENABLE, 100.0)
    runs.grid = {(SLEW_PS, LOAD_FF): figures}
    record = grid.arc_record(ENABLE, runs, [SLEW_PS], [LOAD_FF], {"max_capacitance_ff": 100.0, "searches": []}, [])
    assert record["state_after"] == {"rise": "A&!TE_B", "fall": "!A&!TE_B"}
    assert record["disable_state_after"] == {"rise": "A&TE_B", "fall": "!A&TE_B"}

    vdd = tt_header.vdd_v
    # capacitive_load_unit x (1 V)^2 = 1 pF x 1 V^2 = 1 pJ
    assert tt_header.cap_unit_f == 1e-12
    enable = liberty.internal_energy_tables(record, leakage_w, vdd, "TE_B", tt_header.cap_unit_f)
    disable = liberty.internal_energy_tables(record, leakage_w, vdd, "TE_B", tt_header.cap_unit_f, "disable_",
                                             "disable_state_after", load_share=False)

    def by_hand_pj(edge_figures: dict, state: str, load_share: float = 1.0) -> float:
        return (edge_figures["supply_energy_j"] - leakage_w[state] * edge_figures["window_s"]
                - load_share * 0.5 * vdd * abs(edge_figures["load_charge_c"])) / 1e-12

    # a disable leaves Z floating and takes no share of the charge that couples onto it
    expected = {
        ("enable", "rise"): by_hand_pj(figures["rise"], "A&!TE_B"),
        ("enable", "fall"): by_hand_pj(figures["fall"], "!A&!TE_B"),
        ("disable", "rise"): by_hand_pj(figures["rise"]["disable"], "A&TE_B", 0.0),
        ("disable", "fall"): by_hand_pj(figures["fall"]["disable"], "!A&TE_B", 0.0),
    }
    written = {("enable", edge): enable[f"{edge}_power"][0][0] for edge in ("rise", "fall")}
    written.update({("disable", edge): disable[f"{edge}_power"][0][0] for edge in ("rise", "fall")})
    for key, value in expected.items():
        assert written[key] == pytest.approx(value, rel=1e-9), key
    # each pair of edges lies over 5 % apart, so a swap fails above; the enable's 20 fF (36 fC) shows in both
    for kind in ("enable", "disable"):
        rise, fall = expected[(kind, "rise")], expected[(kind, "fall")]
        assert abs(rise - fall) > 0.05 * max(abs(rise), abs(fall)), (kind, rise, fall)
    for edge in ("rise", "fall"):
        assert abs(figures[edge]["load_charge_c"]) == pytest.approx(LOAD_FF * 1e-15 * vdd, rel=1e-3)


def test_arc_point_takes_the_enable_to_its_own_point(monkeypatch):
    calls = []
    monkeypatch.setattr(three_state, "enable_point", lambda *args: calls.append(("enable", args[1].name)) or {})
    monkeypatch.setattr(grid, "pulse_point", lambda *args: calls.append(("pulse", args[1].name)) or {})
    for arc in CELL_DEFS[EBUFN2].arcs[:2]:
        grid.arc_point(None, arc, SLEW_PS, LOAD_FF, *GUESS)
    assert calls == [("pulse", "A-Z"), ("enable", "TE_B-Z.three_state_enable")]
