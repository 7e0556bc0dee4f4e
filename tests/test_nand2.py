"""nand2_4's B->Y arc at one point against ngspice's own .meas, and a side state that leaves Y still."""
from __future__ import annotations

import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import (NAND2, deck_values, finish_ngspice_batch, render_case, result_apart, start_apart,
                      start_ngspice_batch, stop_apart)
from usher_wave import kit, measure, points
from usher_wave.cells import CELL_DEFS, Arc
from usher_wave.header import corner_header
from usher_wave.kit import UsherError
from usher_wave.spice import cache as _cache
from usher_wave.spice import session as _session

CASES = Path(__file__).parent / "cases" / "nand2"
SLEW_PS = 100.0
LOAD_FF = 20.0
GUESS = (20e-12, 200e-12)
T_FIRST_PS = 20.0
T_HOLD_PS = 1000.0


def nand2_points(netlist: str, cache_dir: str, run_dir: str) -> dict:
    """In a process of its own, on one loaded circuit: the B arc at the test point, then the same arc with A
    held low, which leaves Y high."""
    the_kit = kit.get_kit(kit.DEFAULT_KIT)
    tt = kit.get_corner("tt")
    header = corner_header(the_kit, tt)
    celldef = CELL_DEFS[NAND2]
    wrong_celldef = replace(celldef, arcs=(celldef.arcs[0], Arc("B", "Y", "negative_unate", (("A", 0),))))
    session = _session.session(Path(run_dir))
    cache = _cache.Cache(Path(cache_dir))
    right, wrong = (points.Context(the_kit, tt, header, NAND2, definition, Path(netlist), cache, session=session)
                    for definition in (celldef, wrong_celldef))
    points.open_context(right)
    points.open_context(wrong)

    figures = points.pulse_point(right, celldef.arcs[1], SLEW_PS, LOAD_FF, *GUESS)
    runs_before = session.runs
    try:
        points.pulse_point(wrong, wrong.celldef.arcs[1], SLEW_PS, LOAD_FF, *GUESS)
        error = None
    except measure.MeasureError as exc:
        error = str(exc)
    return {"figures": figures, "error": error, "wrong_runs": session.runs - runs_before,
            "same_deck": right.deck_hash == wrong.deck_hash, "model_loads": session.model_loads}


@pytest.fixture(scope="module")
def started(the_kit, tt, tt_header, extracted, tmp_path_factory):
    """The batch reference and the points' process, started together."""
    folder = tmp_path_factory.mktemp("nand2")
    ramp_ps = tt_header.ramp_s(SLEW_PS * 1e-12) * 1e12
    deck = render_case("nand2_b_meas.sp", CASES, **deck_values(the_kit, tt, tt_header, NAND2, extracted[NAND2]),
                       slew_ps=SLEW_PS, load_ff=LOAD_FF, t_first_ps=T_FIRST_PS, t_hold_ps=T_HOLD_PS, tmax_ps=0.2,
                       t_stop_ps=f"{T_FIRST_PS + 2 * (ramp_ps + T_HOLD_PS):.6g}")
    reference = start_ngspice_batch(deck, folder / "reference", "nand2_b_meas.sp")
    worker = start_apart("the nand2_4 points", nand2_points, netlist=str(extracted[NAND2]),
                         cache_dir=str(folder / "cache"), run_dir=str(folder / "runs"))
    yield reference, worker

    stop_apart(worker)
    if reference.poll() is None:
        reference.kill()
        reference.communicate()


@pytest.fixture(scope="module")
def reference(started) -> dict:
    found = re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s+targ=", finish_ngspice_batch(started[0]), re.M)
    return {name.lower(): float(value) for name, value in found}


@pytest.fixture(scope="module")
def ours(started) -> dict:
    return result_apart(started[1])


def test_b_to_y_with_a_high_against_ngspice_meas(reference, ours):
    # second simulation: tests/cases/nand2/nand2_b_meas.sp in ngspice -b, the same netlist and options
    assert sorted(reference) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"], reference
    figures = ours["figures"]
    assert (figures["fall"]["in_edge"], figures["rise"]["in_edge"]) == ("rise", "fall")
    found = {"cell_fall": figures["fall"]["delay_s"], "cell_rise": figures["rise"]["delay_s"],
             "fall_transition": figures["fall"]["transition_s"], "rise_transition": figures["rise"]["transition_s"]}
    bounds = {name: max(0.005 * abs(reference[name]), 0.5e-12) for name in found}
    for name, value in found.items():
        assert abs(value - reference[name]) <= bounds[name], (name, value, reference[name])
    # the edges lie more than ten bounds apart (today 111.8 against 77.8 ps in delay), so a swap fails above
    for rise, fall in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        assert abs(reference[rise] - reference[fall]) > 10 * max(bounds[rise], bounds[fall])


def test_a_side_state_that_leaves_y_still_fails_at_the_first_run(ours):
    # second simulation: none; Y stays at VDD with A low, so no retry can find an edge
    assert ours["same_deck"] and ours["model_loads"] == 1
    error = ours["error"]
    assert error is not None and "\n" not in error
    assert re.search(r"B-Y \(A=0\) at 100\.0 ps, 20\.0 fF: no output edge: Y stays at 1\.8\d* V while B rises, "
                     r"where the arc needs a fall", error), error
    assert "tries" not in error
    # the operating points of the two states the pulse leaves, and one transient
    assert ours["wrong_runs"] == 3


def test_deck_has_a_pulse_source_and_two_levels_for_each_input(the_kit, tt, tt_header, extracted):
    deck = points.deck_for(the_kit, tt, tt_header, NAND2, CELL_DEFS[NAND2], extracted[NAND2])
    assert deck.splitlines()[0].startswith(f"* {NAND2} at tt: inputs A B")
    assert ".param a_v0=0 a_v1=0 b_v0=0 b_v1=0" in deck.splitlines()
    for pin in ("A", "B"):
        pin_lower = pin.lower()
        assert re.search(rf"^V{pin} {pin} 0 PULSE\({{{pin_lower}_v0}} {{{pin_lower}_v1}} ", deck, re.M)
    assert re.search(r"^\.save .*\bi\(VA\) i\(VB\)", deck, re.M)


@pytest.mark.parametrize("levels, why", [
    ({"A": 1}, r"leakage state \{'A': 1\} gives input B no level 0 or 1"),
    ({"A": 1, "B": 2}, r"leakage state \{'A': 1, 'B': 2\} gives input B no level 0 or 1"),
    ({"B": 0}, r"leakage state \{'B': 0\} gives input A no level 0 or 1"),
])
def test_a_leakage_state_without_every_input_fails_before_a_run(levels, why):
    context = SimpleNamespace(cell=NAND2, celldef=CELL_DEFS[NAND2], vdd=1.8)
    with pytest.raises(UsherError, match=f"^{NAND2}: {why}$"):
        points.leakage_state(context, levels)


def test_a_pulse_without_the_other_input_held_fails_before_a_run():
    context = SimpleNamespace(cell=NAND2, celldef=CELL_DEFS[NAND2], vdd=1.8)
    assert points.pin_levels(context, "B", "rise", {"A": 1}) == {"a_v0": 1.8, "a_v1": 1.8, "b_v0": 0.0, "b_v1": 1.8}
    assert points.pin_levels(context, "B", "fall", {"A": 0}) == {"a_v0": 0.0, "a_v1": 0.0, "b_v0": 1.8, "b_v1": 0.0}
    with pytest.raises(UsherError, match=f"^{NAND2}: no level for input A while B switches$"):
        points.pin_levels(context, "B", "rise", {})
