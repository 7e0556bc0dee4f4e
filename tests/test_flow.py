"""Progress of `lib` and `bench`, and what `bench` prints."""
from __future__ import annotations

import pytest

from conftest import EBUFN2, INV2, NAND2
from usher_wave import flow

BUF8 = "sky130_fd_sc_hd__buf_8"


def record(fresh: int, cached: int, wall_s: float = 12.0) -> dict:
    runs = [{"kind": "model_load", "sim_s": 9.0}]
    runs += [{"kind": "tran", "sim_s": 0.5, "cached": False, "point": {"slew_ps": 5.0, "load_ff": 1.0}}] * fresh
    runs += [{"kind": "tran", "sim_s": 0.0, "cached": True, "point": {"slew_ps": 5.0, "load_ff": 1.0}}] * cached
    return {"runs": runs, "wall_s": wall_s}


def test_on_a_terminal_the_bar_counts_ngspice_runs(capsys):
    lines = []
    progress = flow.Progress(lines.append, terminal=True)
    for k in range(7):
        progress.run(INV2, cached=k < 3)
    progress.cell_done(INV2, record(4, 3))
    progress.close()
    err = capsys.readouterr().err
    assert "ngspice: 7 runs" in err and "3 from the cache" in err
    assert f"{INV2}: characterised, 7 points (3 from the cache), 12 s" in err
    assert lines == []


def test_off_a_terminal_one_line_per_finished_cell(capsys):
    lines = []
    progress = flow.Progress(lines.append, terminal=False)
    for _ in range(5):
        progress.run(INV2, cached=False)
    progress.cell_done(INV2, record(5, 0))
    progress.cell_done(BUF8, flow.UsherError("ngspice failed on 'tran' (timestep too small); deck x.sp"))
    progress.close()
    assert lines == [f"{INV2}: characterised, 5 points (0 from the cache), 12 s",
                     f"{BUF8}: failed: ngspice failed on 'tran' (timestep too small); deck x.sp"]
    assert capsys.readouterr().err == ""


def test_bench_prints_as_it_goes(monkeypatch, tmp_path):
    cells = tmp_path / "cells.txt"
    cells.write_text(f"{INV2}\n{BUF8}\n")
    lines = []

    def characterised(kit, corner, names, out_dir, jobs, echo):
        assert lines == [f"cells: {INV2}, {BUF8} at tt; workers: 2"]
        echo(f"{INV2}: characterised")
        return {INV2: record(3, 1), BUF8: record(2, 0)}, 4.0

    monkeypatch.setattr(flow, "run_characterization", characterised)
    assert flow.benchmark("sky130A", cells, "tt", tmp_path / "bench", 2, lines.append) == 0
    assert lines[1] == f"{INV2}: characterised"
    assert lines[2] == "runs: 5 (cached: 1); model loads: 2 (18.0 s)"
    assert lines[3] == "wall time: 4.0 s; runs' own simulation time: 2.5 s"
    assert lines[4] == "wall time x workers / runs' simulation time: 3.20"


@pytest.mark.parametrize("fresh, cached", [(0, 4), (4, 0)])
def test_point_counts(fresh, cached):
    assert flow.point_counts(record(fresh, cached)) == (fresh + cached, cached)


def test_point_counts_leave_out_operating_points():
    found = record(2, 1)
    found["runs"] += [{"kind": "op", "sim_s": 0.01, "cached": False}, {"kind": "op", "sim_s": 0.0, "cached": True}]
    assert flow.point_counts(found) == (3, 1)


def checked_arc(related_pin: str, pin: str, timing_type: str, over_bound: float) -> dict:
    """An arc record with one midpoint check at over_bound times the arc bound (made up)."""
    check = {"table": "cell_rise", "slew_ps": 50.0, "load_ff": 20.0, "table_s": 1.05e-10, "ngspice_s": 1e-10,
             "over_bound": over_bound}
    return {"arc": {"related_pin": related_pin, "pin": pin, "timing_sense": "positive_unate", "side": [],
                    "timing_type": timing_type}, "midpoint_checks": [check]}


def ebufn2_record(disable_over_bound: float) -> dict:
    return {"cell": EBUFN2, "arcs": [checked_arc("A", "Z", "combinational", 0.5),
                                     checked_arc("TE_B", "Z", "three_state_enable", 0.9),
                                     checked_arc("TE_B", "Z", "three_state_disable", disable_over_bound)]}


@pytest.mark.parametrize("over_bound, kept", [(1.0001, 2), (0.9999, 3)])
def test_a_disable_arc_past_its_bound_is_left_out_alone(over_bound, kept):
    lines = []
    result = flow.without_missed_disables(ebufn2_record(over_bound), lines.append)
    assert [arc["arc"]["timing_type"] for arc in result["arcs"]][:2] == ["combinational", "three_state_enable"]
    assert len(result["arcs"]) == kept
    assert flow.model_misses(ebufn2_record(over_bound)) == []
    if kept == 2:
        (line,) = lines
        assert line.startswith(f"left out {EBUFN2} TE_B-Z.three_state_disable: model misses the arc bound: "
                               "TE_B-Z.three_state_disable cell_rise at 50 ps, 20 fF: table 105 ps, ngspice 100 ps")
    else:
        assert lines == []


@pytest.mark.parametrize("timing_type", ["combinational", "three_state_enable"])
def test_a_miss_of_any_other_arc_leaves_the_whole_cell_out(monkeypatch, tmp_path, timing_type):
    cells = tmp_path / "cells.txt"
    cells.write_text(f"{NAND2}\n{EBUFN2}\n")
    nand2 = {"cell": NAND2, "arcs": [checked_arc("A", "Y", "combinational", 0.2),
                                     checked_arc("B", "Y", "combinational", 0.2)]}
    ebufn2 = ebufn2_record(1.0001)
    ebufn2["arcs"][0 if timing_type == "combinational" else 1]["midpoint_checks"][0]["over_bound"] = 1.0001
    monkeypatch.setattr(flow, "run_characterization",
                        lambda kit, corner, names, out_dir, jobs, echo: ({NAND2: nand2, EBUFN2: ebufn2}, 1.0))
    written = []
    monkeypatch.setattr(flow, "write_libraries",
                        lambda good, header, corner, lib_dir: written.extend(good) or {})
    lines = []
    assert flow.build_library("sky130A", cells, "tt", tmp_path / "out", 1, lines.append) == 0
    assert [result["cell"] for result in written] == [NAND2]
    (left_out,) = [line for line in lines if line.startswith("left out")]
    assert left_out.startswith(f"left out {EBUFN2}: model misses the arc bound: ")
    assert "x the arc bound" in left_out and "three_state_disable" not in left_out
