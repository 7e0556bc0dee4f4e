"""The fitted driver played back by ngspice: table2d's reading of the written tables, the DC point against the
transistors, the charge path against the splines, and the writer's inputs."""
from __future__ import annotations

import dataclasses
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import INV2, finish_ngspice_batch, start_ngspice_batch
from usher_wave import cells
from usher_wave.driver import playback, stages, tables
from usher_wave.driver.levels import pin_levels
from usher_wave.kit import UsherError
from usher_wave.spice import session as _session

CASES = Path(__file__).parent / "cases" / "playback"
TWO_STAGE = "two_stage"

# (gate_v, out_v) of each edge, off the original and the refined grids in both axes: a rising output with
# the pull-up conducting, a falling one with the pull-down
DC_BIASES = {"rise": (0.1, 0.83), "fall": (1.7, 0.97)}
# the charge ramp: output 0.51 -> 1.31 V over 200 ps at a gate of 0.31 V, sampled at 0.91 V
CHARGE_GATE_V = 0.31
RAMP_V = (0.51, 1.31)
RAMP_PS = (10.0, 210.0)


def render(name: str, **values) -> str:
    return _session.render(str((CASES / name).resolve()), **values)


def printed(out: str) -> dict:
    """`name = value` lines of print and meas in ngspice's output."""
    found = {}
    for line in out.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def off_grid(value: float, axis: np.ndarray) -> bool:
    step = axis[1] - axis[0]
    position = (value - axis[0]) / step
    return 0.05 < position - np.floor(position) < 0.95


@pytest.fixture(scope="module")
def inv2_playback(inv2_fitted, the_kit, tmp_path_factory) -> playback.Playback:
    folder = fitted_copy(inv2_fitted, tmp_path_factory.mktemp("playback"))
    return playback.write_playback_for(folder, "tt", INV2, the_kit, "A")


@pytest.fixture
def two_stage_cell(monkeypatch):
    """two_stage in cells.py as a buffer from A to X, so that its stages' levels can be checked."""
    monkeypatch.setitem(cells.CELL_DEFS, TWO_STAGE, cells.CellDef("cell_inputs.sp", ("A",), "X", "(A)",
                                                                  (cells.Arc("A", "X", "positive_unate"),)))


@pytest.fixture(scope="module")
def inv2_tables(inv2_playback) -> tables.DriverTables:
    return tables.read_tables(inv2_playback.tables_path)


def bilinear_table(x: np.ndarray, y: np.ndarray) -> np.ndarray:
    """A bilinear surface whose four corners all differ, which table2d must return exactly."""
    return 2e-3 + 1e-3 * x[:, None] - 4e-4 * y[None, :] + 7e-4 * x[:, None] * y[None, :]


def test_table2d_reads_gate_as_x_and_draws_gain_times_the_value_from_its_node(tmp_path):
    gate_v, out_v = np.linspace(-0.4, 1.6, 5), np.linspace(-0.9, 2.7, 7)
    table = tmp_path / "probe.table"
    table.write_text(playback.table_text("probe", gate_v, out_v, bilinear_table(gate_v, out_v)))
    # off the grid in both axes, and in the last interval of each
    points = [(0.37, 0.55), (1.45, 2.4), (0.2, 2.61), (1.58, -0.2)]
    probes, vectors = [], []
    for n, (x, y) in enumerate(points):
        probes += [f"VX{n} x{n} 0 {x}", f"VY{n} y{n} 0 {y}", f"VI{n} sink{n} 0 0",
                   f"AI{n} %v(x{n}) %v(y{n}) %i(sink{n}) probe_current",
                   f"AV{n} %v(x{n}) %v(y{n}) %v(level{n}) probe_level", f"RL{n} level{n} 0 1k"]
        vectors += [f"i(vi{n})", f"v(level{n})"]
    deck = render("table2d_probe.sp", probes="\n".join(probes), table=table.resolve(), gain=-1,
                  vectors=" ".join(vectors))
    found = printed(finish_ngspice_batch(start_ngspice_batch(deck, tmp_path, "table2d_probe.sp")))
    for n, (x, y) in enumerate(points):
        expected = float(bilinear_table(np.array([x]), np.array([y]))[0, 0])
        assert found[f"v(level{n})"] == pytest.approx(expected, rel=1e-6)
        # gain -1 draws -value from sink, so VI carries +value from sink to ground
        assert found[f"i(vi{n})"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("out_v", [np.linspace(-3.0, 2.0, 6), np.linspace(-2.0, 3.0, 6)])
def test_the_resampling_error_is_the_largest_over_the_refined_cells(out_v):
    # x^2 y is its own spline; bilinear in a cell of width h exceeds it by y h^2 / 4 at the centre, so the
    # largest error is in the cell nearest the end of y with the larger magnitude, first or last
    gate_v = np.linspace(0.0, 1.2, 5)
    _, fine_out, _, error = playback.resample(gate_v, out_v, gate_v[:, None] ** 2 * out_v[None, :], 2)
    fine_step_v = (gate_v[1] - gate_v[0]) / 2
    far_v = max(abs(fine_out[0] + fine_out[1]), abs(fine_out[-1] + fine_out[-2])) / 2
    assert error == pytest.approx(fine_step_v ** 2 / 4 * far_v, rel=1e-9)


def test_the_written_tables_read_back_to_the_splines_at_the_grid_points(inv2_playback, inv2_tables):
    stage = inv2_tables.stages[0]
    folder = Path(inv2_playback.path).parent
    for name in tables.CURRENTS:
        x, y, values = playback.read_table(folder / f"{INV2}.stage1.{name}.table")
        assert x.size == (stage.iv_gate_v.size - 1) * playback.REFINE + 1
        assert np.allclose(x[::playback.REFINE], stage.iv_gate_v, rtol=0, atol=1e-9)
        assert np.allclose(y[::playback.REFINE], stage.iv_out_v, rtol=0, atol=1e-9)
        scale = np.max(np.abs(stage.currents[name]))
        assert np.max(np.abs(values[::playback.REFINE, ::playback.REFINE] - stage.currents[name])) < 1e-9 * scale
    for terminal in tables.TERMINALS:
        x, y, values = playback.read_table(folder / f"{INV2}.stage1.q_{terminal.lower()}.table")
        charge_fc = stage.charges[terminal] * playback.CHARGE_SCALE
        assert np.allclose(x[::playback.REFINE], stage.charge_gate_v, rtol=0, atol=1e-9)
        assert np.max(np.abs(values[::playback.REFINE, ::playback.REFINE] - charge_fc)) < 1e-9 * np.max(np.abs(charge_fc))


def test_the_resampling_error_is_recorded_in_the_file_and_is_below_the_fit_residual(inv2_playback, inv2_tables):
    text = Path(inv2_playback.path).read_text()
    assert text.splitlines()[0].startswith(f"* {INV2} at tt: fitted driver for ngspice playback, written by "
                                           f"usher-wave from the driver tables {inv2_tables.path}")
    errors = inv2_playback.resampling_error[1]
    assert set(errors) == set(tables.CURRENTS) | {f"q_{terminal.lower()}" for terminal in tables.TERMINALS}
    assert f"i_out_a {errors['i_out_a'] * 1e6:.3g} uA" in text
    for name in tables.CURRENTS:
        assert 0 < errors[name] < inv2_tables.stages[0].iv_residual_a[name]


def transistor_and_playback(stage: stages.Stage, hold, cell: str, gate_v: float, out_v: float, number: int):
    """The stage's transistors and its playback at one bias: deck lines, alter commands and vectors."""
    copy = dataclasses.replace(stage, index=number)
    lines = [tables.stage_block(copy, dataclasses.replace(hold, index=number))]
    ports = [f"pg{number}", f"pout{number}", f"pvpwr{number}", f"pvgnd{number}", f"pvpb{number}", f"pvnb{number}"]
    lines.append(f"XP{number} {' '.join(ports)} pvpwr{number} pvgnd{number} "
                 f"{playback.stage_subckt(cell, stage.index)}")
    lines += [f"VPG{number} pg{number} 0 {gate_v}", f"VPOUT{number} pout{number} 0 {out_v}",
              f"VPVPWR{number} pvpwr{number} 0 {{vdd}}", f"VPVGND{number} pvgnd{number} 0 0",
              f"VPVPB{number} pvpb{number} 0 {{vdd}}", f"VPVNB{number} pvnb{number} 0 0"]
    alters = [f"alter vg{number} dc = {gate_v}", f"alter vo{number} dc = {out_v}"]
    vectors = {"transistors": {"i_out_a": (f"i(vo{number})", 1), "i_vpwr_a": (f"i(vpwr{number})", -1),
                               "i_vgnd_a": (f"i(vgnd{number})", 1)},
               "playback": {"i_out_a": (f"i(vpout{number})", 1), "i_vpwr_a": (f"i(vpvpwr{number})", -1),
                            "i_vgnd_a": (f"i(vpvgnd{number})", 1)}}
    return "\n".join(lines), alters, vectors


def test_the_playback_dc_point_matches_the_transistors(inv2_fitted, inv2_playback, inv2_tables, the_kit, tt,
                                                       tt_header, tmp_path):
    netlist = stages.read_netlist(inv2_fitted / "extracted" / f"{INV2}.spice", INV2)
    blocks, alters, cases = [], [], []
    all_stages = stages.find_stages(netlist)
    levels = pin_levels(all_stages, INV2, "A")
    for stage in all_stages:
        fitted = next(found for found in inv2_tables.stages if found.index == stage.index)
        for b, (bias, (gate_v, out_v)) in enumerate(DC_BIASES.items()):
            assert off_grid(gate_v, playback.refined(fitted.iv_gate_v, playback.REFINE))
            assert off_grid(out_v, playback.refined(fitted.iv_out_v, playback.REFINE))
            block, commands, vectors = transistor_and_playback(stage, levels.stage(stage.index), INV2, gate_v, out_v,
                                                               10 * stage.index + b)
            blocks.append(block)
            alters += commands
            cases.append((fitted, bias, vectors))
    names = [name for _, _, vectors in cases for side in vectors.values() for name, _ in side.values()]
    deck = render("dc_points.sp", cell=INV2, corner=tt.name, models=the_kit.models, section=tt.model_section,
                  options=_session.OPTIONS_FILE, playback=Path(inv2_playback.path).resolve(),
                  temp_c=f"{tt_header.temp_c:g}", vdd_v=f"{tt_header.vdd_v:g}", blocks="\n".join(blocks),
                  alters="\n".join(alters), vectors=" ".join(names))
    found = printed(finish_ngspice_batch(start_ngspice_batch(deck, tmp_path, "dc_points.sp")))
    for fitted, bias, vectors in cases:
        errors = inv2_playback.resampling_error[fitted.index]
        for name in ("i_out_a", "i_vpwr_a", "i_vgnd_a"):
            vector, sign = vectors["transistors"][name]
            transistors = sign * found[vector]
            vector, sign = vectors["playback"][name]
            played = sign * found[vector]
            bound = fitted.iv_residual_a[name] + errors[name]
            assert abs(played - transistors) <= bound, f"stage {fitted.index} {bias} {name}"
        # the edge's device conducts
        conducting = "i_vpwr_a" if bias == "rise" else "i_vgnd_a"
        assert abs(found[vectors["transistors"][conducting][0]]) > 1e-5


def test_the_playback_charge_path_gives_the_spline_capacitance(inv2_playback, inv2_tables, tt_header, tmp_path):
    stage = inv2_tables.stages[0]
    low_v, high_v = RAMP_V
    start_ps, stop_ps = RAMP_PS
    at_ps = 0.5 * (start_ps + stop_ps)
    at_v = 0.5 * (low_v + high_v)
    assert off_grid(CHARGE_GATE_V, playback.refined(stage.charge_gate_v, playback.REFINE))
    assert off_grid(at_v, playback.refined(stage.charge_out_v, playback.REFINE))
    deck = render("charge_ramp.sp", subckt=playback.stage_subckt(INV2, 1), gate_v=CHARGE_GATE_V,
                  options=_session.OPTIONS_FILE, playback=Path(inv2_playback.path).resolve(),
                  vdd_v=f"{tt_header.vdd_v:g}", low_v=low_v, high_v=high_v, start_ps=start_ps, stop_ps=stop_ps,
                  at_ps=at_ps)
    found = printed(finish_ngspice_batch(start_ngspice_batch(deck, tmp_path, "charge_ramp.sp")))
    rate_v_per_s = (high_v - low_v) / ((stop_ps - start_ps) * 1e-12)
    _, (_, _, by_out) = tables.StageModel(INV2, stage)(CHARGE_GATE_V, at_v)
    names = list(tables.TERMINALS)
    # the rising and falling copies share the conduction, which cancels in their difference
    out_f = -(found["out_up_a"] - found["out_down_a"]) / (2 * rate_v_per_s)
    gate_f = -(found["gate_up_a"] - found["gate_down_a"]) / (2 * rate_v_per_s)
    assert out_f == pytest.approx(by_out[names.index("out")], rel=0.01)
    assert gate_f == pytest.approx(by_out[names.index("gate")], rel=0.01)


def two_stage_tables(inv2_tables: tables.DriverTables) -> tables.DriverTables:
    (stage,) = inv2_tables.stages
    first = dataclasses.replace(stage, index=1, gate_net="A", output_net="mid")
    second = dataclasses.replace(stage, index=2, gate_net="mid", output_net="X")
    return dataclasses.replace(inv2_tables, cell=TWO_STAGE, output_stage=2, stages=(first, second))


def test_a_two_stage_cell_keeps_its_inner_net_and_brings_the_output_stage_through_its_sources(
        inv2_tables, tt_header, tmp_path, two_stage_cell):
    netlist = stages.read_netlist(CASES / "two_stage.spice", TWO_STAGE)
    # a coarse resampling keeps the test short; the bounds below take its own resampling error
    written = playback.write_playback(two_stage_tables(inv2_tables), netlist, tmp_path / "playback", factor=2)
    text = Path(written.path).read_text()
    assert f"XS1 A mid VPWR VGND VPB VNB VPWR VGND {TWO_STAGE}__playback1" in text
    assert f"XS2 mid X PU_SOURCE PD_SOURCE VPB VNB PU_CHANNEL PD_CHANNEL {TWO_STAGE}__playback2" in text
    load_ohm = 10e3
    vectors = [f"v(x{n}.mid)" for n in (1, 2)] + ["v(y1)", "v(y2)"]
    vectors += [f"i(v.x{n}.{source})" for n in (1, 2) for source in ("vpu", "vpuc", "vpd", "vpdc")]
    deck = render("two_stage_op.sp", options=_session.OPTIONS_FILE, playback=Path(written.path).resolve(),
                  vdd_v=f"{tt_header.vdd_v:g}", load_ohm=f"{load_ohm:g}", vectors=" ".join(vectors))
    found = printed(finish_ngspice_batch(start_ngspice_batch(deck, tmp_path, "two_stage_op.sp")))
    vdd = tt_header.vdd_v
    assert found["v(x1.mid)"] > 0.95 * vdd and found["v(x2.mid)"] < 0.05 * vdd
    # X1 pulls its output down against the load from VPWR, X2 pulls up against the load to ground
    pull_down_a = (vdd - found["v(y1)"]) / load_ohm
    pull_up_a = found["v(y2)"] / load_ohm
    assert found["i(v.x1.vpdc)"] == pytest.approx(pull_down_a, rel=0.01)
    assert found["i(v.x2.vpuc)"] == pytest.approx(pull_up_a, rel=0.01)
    model = tables.StageModel(TWO_STAGE, two_stage_tables(inv2_tables).stages[1])
    for n, output in ((1, "v(y1)"), (2, "v(y2)")):
        (values, _, _), _ = model(found[f"v(x{n}.mid)"], found[output])
        errors = written.resampling_error[2]
        assert found[f"i(v.x{n}.vpuc)"] == pytest.approx(values[1], rel=0, abs=errors["i_vpwr_a"])
        assert found[f"i(v.x{n}.vpdc)"] == pytest.approx(values[2], rel=0, abs=errors["i_vgnd_a"])
        # at DC the rail charges carry nothing, so the whole rail current is the channel's
        assert found[f"i(v.x{n}.vpu)"] == pytest.approx(found[f"i(v.x{n}.vpuc)"], rel=1e-6, abs=1e-12)
        assert found[f"i(v.x{n}.vpd)"] == pytest.approx(found[f"i(v.x{n}.vpdc)"], rel=1e-6, abs=1e-12)


def test_tables_of_another_netlist_fail(inv2_tables, tmp_path, two_stage_cell):
    netlist = stages.read_netlist(CASES / "two_stage.spice", TWO_STAGE)
    with pytest.raises(UsherError, match="do not match"):
        playback.write_playback(dataclasses.replace(inv2_tables, cell=TWO_STAGE), netlist, tmp_path)


def test_a_capacitor_on_a_net_without_a_stage_fails(inv2_tables, tmp_path, two_stage_cell):
    text = (CASES / "two_stage.spice").read_text().replace(".ends", "C3 stray VGND 0.1f\n.ends")
    netlist = stages.parse_netlist(text, TWO_STAGE)
    with pytest.raises(UsherError, match="C3 reaches stray"):
        playback.write_playback(two_stage_tables(inv2_tables), netlist, tmp_path)


def one_line(exc: pytest.ExceptionInfo) -> str:
    message = str(exc.value)
    assert "\n" not in message
    return message


def fitted_copy(inv2_fitted: Path, folder: Path) -> Path:
    shutil.copytree(inv2_fitted / "extracted", folder / "extracted")
    shutil.copytree(inv2_fitted / "drivers", folder / "drivers")
    return folder


def test_missing_tables_fail_with_one_line(inv2_fitted, the_kit, tmp_path):
    shutil.copytree(inv2_fitted / "extracted", tmp_path / "extracted")
    with pytest.raises(UsherError) as exc:
        playback.write_playback_for(tmp_path, "tt", INV2, the_kit, "A")
    assert "no driver tables" in one_line(exc)


def test_garbled_tables_fail_with_one_line(inv2_fitted, the_kit, tmp_path):
    folder = fitted_copy(inv2_fitted, tmp_path)
    tables.tables_path(folder, "tt", INV2, "A").write_bytes(b"PK\x03\x04 cut short")
    with pytest.raises(UsherError) as exc:
        playback.write_playback_for(folder, "tt", INV2, the_kit, "A")
    assert "garbled" in one_line(exc)


def test_a_missing_netlist_fails_with_one_line(inv2_fitted, the_kit, tmp_path):
    folder = fitted_copy(inv2_fitted, tmp_path)
    (folder / "extracted" / f"{INV2}.spice").unlink()
    with pytest.raises(UsherError) as exc:
        playback.write_playback_for(folder, "tt", INV2, the_kit, "A")
    assert "extracted netlist not found" in one_line(exc)


def test_an_unknown_cell_fails_with_one_line(inv2_fitted, the_kit):
    with pytest.raises(UsherError) as exc:
        playback.write_playback_for(inv2_fitted, "tt", "sky130_fd_sc_hd__nocell_1", the_kit, "A")
    assert "unknown cell" in one_line(exc)


def test_a_garbled_table_file_fails(tmp_path):
    path = tmp_path / "short.table"
    path.write_text("* cut short\n3\n2\n0 1 2\n0 1\n1 2 3\n")
    with pytest.raises(UsherError, match="garbled"):
        playback.read_table(path)
