"""Progress of `lib` and `bench`, and what `bench` prints."""
from __future__ import annotations

import pytest

from conftest import INV2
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
