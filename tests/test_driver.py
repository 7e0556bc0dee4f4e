"""fit-driver: channel-connected stages, the alpha-power fit (eq. 2, 3), lambda and matched widths
(eq. 17, 26 to 28, 31, 32), the output stage's DC sweep in ngspice, and the command's bad inputs."""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np
import pytest
from click.testing import CliRunner

from usher_wave.cli import main
from usher_wave.driver import alpha_power as ap
from usher_wave.driver import dc_sweep
from usher_wave.driver.fit_driver import fit_driver_command
from usher_wave.driver import stages as st
from usher_wave.kit import UsherError, get_kit

INV = "sky130_fd_sc_hd__inv_2"
BUF = "sky130_fd_sc_hd__buf_8"
CASES = Path(__file__).parent / "cases" / "driver"
VDD = 1.8


@pytest.fixture(scope="module")
def out_dir(tmp_path_factory):
    """A fresh -o folder holding Magic's extraction of inv_2 and buf_8 from the kit layout."""
    from usher_wave.extract import extract_cells

    root = tmp_path_factory.mktemp("driverfit")
    extract_cells(get_kit("sky130A"), [INV, BUF], root / "extracted")
    return root


# ---------------------------------------------------------------------------------------------------
# The fit on synthetic data
# ---------------------------------------------------------------------------------------------------

def _synthetic(k=0.6e-3, vt=0.45, alpha=1.3):
    gate = np.linspace(0.0, VDD, 41)
    current = ap.i_sat_eq2(gate, k, vt, alpha)
    current = np.where(gate > vt, current, 1e-12)  # a leakage floor below threshold
    return gate, current


def test_fit_recovers_known_parameters_on_either_drive_order():
    gate, current = _synthetic(0.6e-3, 0.45, 1.3)
    for drive, i in ((gate, current), (gate[::-1], current[::-1])):
        fit = ap.fit_edge(drive, i)
        assert fit.pc_w_over_l_a == pytest.approx(0.6e-3, rel=1e-6)
        assert fit.vt_v == pytest.approx(0.45, abs=1e-6)
        assert fit.alpha == pytest.approx(1.3, rel=1e-6)
        assert fit.residual_rms_rel < 1e-8
        assert fit.drive_hi_v == pytest.approx(VDD)
        # the floor: the lowest fitted drive is the first whose current reaches 10 % of full drive
        i_full = 0.6e-3 * (VDD - 0.45) ** 1.3
        assert ap.i_sat_eq2(fit.drive_lo_v, 0.6e-3, 0.45, 1.3) >= ap.FIT_FLOOR_FRACTION * i_full
        assert ap.i_sat_eq2(fit.drive_lo_v - VDD / 40, 0.6e-3, 0.45, 1.3) < ap.FIT_FLOOR_FRACTION * i_full
    assert ap.i_final_eq3(VDD, 0.6e-3, 0.45, 1.3) == pytest.approx(0.6e-3 * 1.35 ** 1.3)


def test_fit_reports_its_residual():
    gate, current = _synthetic(0.6e-3, 0.45, 1.3)
    bumped = current * (1.0 + 0.02 * np.where(np.arange(gate.size) % 2, 1.0, -1.0))
    fit = ap.fit_edge(gate, bumped)
    x, i = ap.saturation_points(gate, bumped)
    err = (ap.i_sat_eq2(x, fit.pc_w_over_l_a, fit.vt_v, fit.alpha) - i) / i
    assert fit.n_points == x.size
    assert fit.residual_rms_rel == pytest.approx(np.sqrt(np.mean(err ** 2)), rel=1e-9)
    assert fit.residual_max_rel == pytest.approx(np.max(np.abs(err)), rel=1e-9)
    assert 0.01 < fit.residual_rms_rel < 0.03


def test_fit_needs_its_minimum_of_points():
    x = np.linspace(0.9, VDD, ap.MIN_FIT_POINTS)
    i = ap.i_sat_eq2(x, 0.5e-3, 0.5, 1.2)
    fit = ap.fit_alpha_power(x, i)
    assert fit.alpha == pytest.approx(1.2, rel=1e-6)
    with pytest.raises(UsherError, match=f"{ap.MIN_FIT_POINTS - 1} points; at least {ap.MIN_FIT_POINTS}"):
        ap.fit_alpha_power(x[1:], i[1:])


@pytest.mark.parametrize("drive, current, why", [
    ([], [], "no points"),
    ([1.0, 1.2, 1.4], [1e-4, 2e-4], "3 drives against 2 currents"),
    (np.linspace(0.9, 1.8, 8), np.r_[np.linspace(1e-4, 5e-4, 7), np.nan], "not finite"),
    (np.linspace(0.9, 1.8, 8), np.r_[-1e-4, np.linspace(1e-4, 5e-4, 7)], "not positive"),
    (np.linspace(0.9, 1.8, 8), np.linspace(5e-4, 1e-4, 8), "ends on its bound"),
])
def test_garbled_fit_input_fails_with_one_clear_error(drive, current, why):
    with pytest.raises(UsherError, match=why) as exc:
        ap.fit_alpha_power(drive, current)
    assert "\n" not in str(exc.value)


# ---------------------------------------------------------------------------------------------------
# lambda, matched widths and matched Z0 by hand
# ---------------------------------------------------------------------------------------------------

def test_lambda_matched_width_and_matched_z0_by_hand():
    # I_final 10 mA over W 20 um: S = 0.5 mA/um; at 50 ohm, lambda = 2 * 0.010 * 50 / 1.8 = 0.5556
    s = ap.s_per_width(10e-3, 20.0)
    assert s == pytest.approx(0.5e-3)
    assert ap.matching_factor_eq17(s, 20.0, 50.0, VDD) == pytest.approx(0.55556, abs=1e-5)
    assert ap.matched_width_eq27_28(VDD, 50.0, s) == pytest.approx(36.0)  # 1.8 / (2 * 50 * 0.5e-3)
    assert ap.matched_z0_ohm(VDD, 10e-3) == pytest.approx(90.0)  # 1.8 / (2 * 10 mA)


def test_lambda_p_and_lambda_n_are_kept_apart_in_both_orders():
    p = dict(i_final_p_a=10e-3, w_p_um=20.0)  # S_p 0.5 mA/um -> lambda 0.5556, matched 36 um
    n = dict(i_final_n_a=5e-3, w_n_um=8.0)  # S_n 0.625 mA/um -> lambda 0.2778, matched 28.8 um
    m = ap.matching(**p, **n, z0_ohm=50.0, vdd_v=VDD)
    assert (m["lambda_p"], m["lambda_n"]) == (pytest.approx(0.55556, abs=1e-5), pytest.approx(0.27778, abs=1e-5))
    assert (m["matched_width_p_um"], m["matched_width_n_um"]) == (pytest.approx(36.0), pytest.approx(28.8))
    swapped = ap.matching(i_final_p_a=5e-3, w_p_um=8.0, i_final_n_a=10e-3, w_n_um=20.0, z0_ohm=50.0, vdd_v=VDD)
    assert (swapped["lambda_p"], swapped["lambda_n"]) == (pytest.approx(0.27778, abs=1e-5),
                                                         pytest.approx(0.55556, abs=1e-5))
    assert (swapped["matched_width_p_um"], swapped["matched_width_n_um"]) == (pytest.approx(28.8),
                                                                             pytest.approx(36.0))


@pytest.mark.parametrize("z0", [0.0, -50.0, float("nan"), float("inf")])
def test_non_positive_z0_is_refused(z0):
    with pytest.raises(UsherError, match="--z0 must be a positive"):
        ap.matching(i_final_p_a=1e-3, w_p_um=1.0, i_final_n_a=1e-3, w_n_um=1.0, z0_ohm=z0, vdd_v=VDD)


# ---------------------------------------------------------------------------------------------------
# Channel-connected stages
# ---------------------------------------------------------------------------------------------------

def test_inv_2_is_one_stage(out_dir):
    net = st.read_netlist(out_dir / "extracted" / f"{INV}.spice", INV)
    stages = st.find_stages(net)
    assert len(stages) == 1
    (s,) = stages
    assert s.is_output and s.gate_nets == ("A",) and s.output_net == "Y" and s.inner_nets == ()
    assert (len(s.pull_up), len(s.pull_down)) == (2, 2)
    assert (s.width_um("p"), s.width_um("n")) == (pytest.approx(2.0), pytest.approx(1.3))


def test_buf_8_is_two_stages_and_the_output_stage_is_gated_by_the_inner_net(out_dir):
    net = st.read_netlist(out_dir / "extracted" / f"{BUF}.spice", BUF)
    first, out = st.find_stages(net)
    assert st.output_stage([first, out]) is out
    assert first.gate_nets == ("A",) and not first.is_output
    inner = first.output_net
    assert inner not in net.ports
    assert out.gate_nets == (inner,) and out.output_net == "X"
    assert (len(out.pull_up), len(out.pull_down)) == (8, 8)
    assert (out.width_um("p"), out.width_um("n")) == (pytest.approx(8.0), pytest.approx(5.2))
    # the stage alone: the inner net is a port, and exactly the capacitors that touch the stage's nets
    text = st.stage_netlist(out)
    assert f".subckt {BUF}__stage2 {inner} X VPWR VGND VPB VNB A\n" in text
    touching = {c.name for c in net.capacitors if {c.a, c.b} & {inner, "X"}}
    kept = {line.split()[0] for line in text.splitlines() if line.startswith("C")}
    assert kept == touching and touching
    assert st.instance_nodes(out, "g", "out") == "g out VPWR VGND VPB VNB VGND"


def test_a_two_input_stage_has_its_stack_node_inside_and_cannot_be_driven_from_one_gate():
    net = st.read_netlist(CASES / "nand2_stack.spice", "nand2_stack")
    (s,) = st.find_stages(net)
    assert s.gate_nets == ("A", "B") and s.output_net == "Y" and s.inner_nets == ("n1",)
    with pytest.raises(UsherError, match="sensitising levels"):
        st.instance_nodes(s, "g", "out")


@pytest.mark.parametrize("edit, why", [
    (lambda t: t.replace(".ends", ""), "no .ends"),
    (lambda t: t.replace("w=1 ", "w=one ", 1), "not a SPICE number"),
    (lambda t: t.replace(" l=0.15", "", 1), "no l="),
    (lambda t: t.replace(" VPB sky130_fd_pr__pfet_01v8_hvt", " sky130_fd_pr__pfet_01v8_hvt", 1),
     "needs drain gate source body"),
    (lambda t: t.replace(".ends", "R1 Y VGND 1k\n.ends"), "neither a transistor"),
    (lambda t: "", "no '.subckt"),
])
def test_garbled_netlist_fails(out_dir, edit, why):
    text = (out_dir / "extracted" / f"{INV}.spice").read_text()
    with pytest.raises(UsherError, match=why):
        st.parse_netlist(edit(text), INV, "edited")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(UsherError, match="not found"):
        st.read_netlist(tmp_path / "none.spice", INV)


# ---------------------------------------------------------------------------------------------------
# The DC sweep in ngspice (one model load) and a second simulation at full drive
# ---------------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inv_2_fit(out_dir):
    from usher_wave.spice import session as _session

    loads_before = _session._INSTANCE.model_loads if _session._INSTANCE is not None else 0
    lines = []
    result = fit_driver_command("sky130A", INV, "tt", 50.0, out_dir, lines.append)
    return result, lines, _session.session(), loads_before


def test_inv_2_dc_sweep_fit_against_a_plain_op(out_dir, inv_2_fit):
    result, lines, sess, loads_before = inv_2_fit
    target = out_dir / "drivers" / "tt" / f"{INV}.json"
    assert json.loads(target.read_text()) == json.loads(json.dumps(result))
    data = np.load(result["sweep"]["data"])
    assert str(data["sweep_sha256"]) == result["sweep_sha256"]
    # the output runs past both rails: -0.5 VDD .. 1.5 VDD
    assert (data["out_v"][0], data["out_v"][-1], data["out_v"].size) == (pytest.approx(-0.9), pytest.approx(2.7), 41)
    assert (data["gate_v"][0], data["gate_v"][-1], data["gate_v"].size) == (pytest.approx(0.0), pytest.approx(VDD), 41)

    j0 = int(np.argmin(np.abs(data["out_v"])))
    j1 = int(np.argmin(np.abs(data["out_v"] - VDD)))
    # rise: the pull-up at gate 0 V, out 0 V (current from VPWR); fall: the pull-down at gate VDD, out VDD
    swept = {"rise": data["i_vpwr_a"][0, j0], "fall": data["i_vgnd_a"][-1, j1]}
    ops = {"rise": dc_sweep.stage_op(sess, 0.0, 0.0)["i_vpwr_a"], "fall": dc_sweep.stage_op(sess, VDD, VDD)["i_vgnd_a"]}
    for edge in ("rise", "fall"):
        e = result["edges"][edge]
        assert ops[edge] == pytest.approx(swept[edge], rel=1e-3)  # two simulations of one bias
        assert e["i_final_a"] == pytest.approx(ops[edge], rel=0.03)
        assert e["i_final_a"] == pytest.approx(swept[edge], rel=0.03)
        assert e["i_device_full_drive_a"] == pytest.approx(swept[edge], rel=1e-12)
    assert sess.model_loads == loads_before + 1

    rise, fall = result["edges"]["rise"], result["edges"]["fall"]
    assert (rise["w_um"], fall["w_um"]) == (pytest.approx(2.0), pytest.approx(1.3))  # pfets, nfets
    assert rise["s_a_per_um"] == pytest.approx(rise["i_final_a"] / 2.0, rel=1e-12)
    m = result["matching"]
    assert m["matched_width_p_um"] == pytest.approx(VDD / (2 * 50.0 * rise["i_final_a"] / 2.0), rel=1e-12)
    assert m["matched_width_n_um"] == pytest.approx(VDD / (2 * 50.0 * fall["i_final_a"] / 1.3), rel=1e-12)
    assert rise["matched_z0_ohm"] == pytest.approx(VDD / (2 * rise["i_final_a"]), rel=1e-12)
    assert m["lambda_p"] == pytest.approx(2 * result["edges"]["rise"]["i_final_a"] * 50.0 / VDD, rel=1e-12)
    assert m["lambda_n"] == pytest.approx(2 * result["edges"]["fall"]["i_final_a"] * 50.0 / VDD, rel=1e-12)
    assert any("lambda-p" in line and "lambda-n" in line for line in lines)


# ---------------------------------------------------------------------------------------------------
# Bad input on the command line
# ---------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("args, why", [
    (["fit-driver", "nosuchcell"], "unknown cell 'nosuchcell': not a cell of sky130_fd_sc_hd"),
    (["--kit", "nokit", "fit-driver", INV], "unknown kit 'nokit'"),
    (["fit-driver", INV, "--z0", "0"], "--z0 must be a positive"),
    (["fit-driver", INV, "--z0", "-50"], "--z0 must be a positive"),
])
def test_fit_driver_bad_input_exits_with_one_line_and_writes_nothing(tmp_path, args, why):
    out = tmp_path / "out"
    result = CliRunner().invoke(main, args + ["-o", str(out)])
    assert result.exit_code != 0
    lines = result.output.strip().splitlines()
    assert len(lines) == 1 and why in lines[0]
    assert not out.exists()


def test_fit_driver_on_a_garbled_netlist_exits_with_one_line_and_writes_nothing(tmp_path, out_dir):
    out = tmp_path / "out"
    (out / "extracted").mkdir(parents=True)
    text = (out_dir / "extracted" / f"{INV}.spice").read_text()
    (out / "extracted" / f"{INV}.spice").write_text(text.replace(".ends", ""))
    result = CliRunner().invoke(main, ["fit-driver", INV, "-o", str(out)])
    assert result.exit_code != 0
    lines = result.output.strip().splitlines()
    assert len(lines) == 1 and "garbled extracted netlist" in lines[0]
    assert sorted(p.name for p in out.iterdir()) == ["extracted"]
