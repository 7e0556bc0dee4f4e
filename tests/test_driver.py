"""fit-driver: stages, the alpha-power fit, lambda and matched widths, and the output stage's DC sweep."""
from __future__ import annotations

import json
import re
from pathlib import Path

import numpy as np
import pytest
from click.testing import CliRunner

from usher_wave.cli import main
from usher_wave import paper
from usher_wave.cells import CELL_DEFS
from usher_wave.driver import alpha_power as ap
from usher_wave.driver import dc_sweep
from usher_wave.driver import levels as lv
from usher_wave.driver.fit_driver import edge_chord_conductance
from usher_wave.driver import stages as st
from usher_wave.kit import UsherError

INV = "sky130_fd_sc_hd__inv_2"
BUF = "sky130_fd_sc_hd__buf_8"
CASES = Path(__file__).parent / "cases" / "driver"
VDD = 1.8


def synthetic_sweep(scale=0.6e-3, vt=0.45, alpha=1.3):
    gate = np.linspace(0.0, VDD, 41)
    current = paper.i_sat_eq2(gate, scale, vt, alpha)
    current = np.where(gate > vt, current, 1e-12)  # a leakage floor below threshold
    return gate, current


def test_fit_recovers_known_parameters_on_either_drive_order():
    gate, current = synthetic_sweep(0.6e-3, 0.45, 1.3)
    for drive, i in ((gate, current), (gate[::-1], current[::-1])):
        fit = ap.fit_edge(drive, i)
        assert fit.pc_w_over_l_a == pytest.approx(0.6e-3, rel=1e-6)
        assert fit.vt_v == pytest.approx(0.45, abs=1e-6)
        assert fit.alpha == pytest.approx(1.3, rel=1e-6)
        assert fit.residual_rms_rel < 1e-8
        assert fit.drive_hi_v == pytest.approx(VDD)
        # 10 % of full drive is reached at 0.45 + 1.35 x 0.1^(1 / 1.3) = 0.6797 V, so on the 45 mV steps the
        # lowest fitted drive is 0.72 V, and 0.72 to 1.8 V is 25 points
        assert fit.drive_lo_v == pytest.approx(0.72) and fit.n_points == 25
    # 0.6 mA x 1.35^1.3 = 0.6 mA x 1.47718
    assert paper.i_final_eq3(VDD, 0.6e-3, 0.45, 1.3) == pytest.approx(0.88631e-3, rel=1e-5)


def test_fit_reports_its_residual():
    gate, current = synthetic_sweep(0.6e-3, 0.45, 1.3)
    bumped = current * (1.0 + 0.02 * np.where(np.arange(gate.size) % 2, 1.0, -1.0))
    fit = ap.fit_edge(gate, bumped)
    # The full-drive point (1.8 V, even, -2 %) sets the floor at 0.098 of the unbumped full current. 0.675 V
    # (odd, +2 %) carries (0.225 / 1.35)^1.3 x 1.02 = 0.0993 of it and is kept, 0.63 V carries 0.0714 and is
    # not, so 0.675 to 1.8 V is 26 points.
    assert fit.n_points == 26 and fit.drive_lo_v == pytest.approx(0.675)
    # The law itself misses the bumped points by 1 / 1.02 - 1 = -1.961 % and 1 / 0.98 - 1 = +2.041 %, an rms
    # of 2.0012 %. The fit can only do better, and three parameters cannot follow the alternation far.
    assert 0.0195 < fit.residual_rms_rel <= 0.020012
    assert fit.residual_rms_rel <= fit.residual_max_rel < 0.03


def test_fit_needs_its_minimum_of_points():
    x = np.linspace(0.9, VDD, ap.MIN_FIT_POINTS)
    i = paper.i_sat_eq2(x, 0.5e-3, 0.5, 1.2)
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
    with pytest.raises(UsherError, match=why) as caught:
        ap.fit_alpha_power(drive, current)
    assert "\n" not in str(caught.value)


def test_linear_fit_recovers_a_known_pv_on_either_drive_order():
    gate, current = synthetic_sweep(0.6e-3, 0.45, 1.3)
    fit = ap.fit_edge(gate, current)
    conductance = ap.linear_conductance(gate, 0.6e-3, 0.45, 1.3, 0.8)
    for drive, g in ((gate, conductance), (gate[::-1], conductance[::-1])):
        linear = ap.fit_linear_region(drive, g, fit)
        assert linear.pv == pytest.approx(0.8, rel=1e-5)
        assert linear.residual_max_rel < 1e-5
        assert (linear.n_points, linear.drive_lo_v, linear.drive_hi_v) == (25, pytest.approx(0.72),
                                                                           pytest.approx(VDD))
    # at full drive: 0.8 x 1.35^0.65 = 0.8 x 1.21539 = 0.97231 V, and G = 0.6 mA x 1.21539 / 0.8 = 0.91154 mS
    assert ap.saturation_voltage(VDD, 0.45, 1.3, 0.8) == pytest.approx(0.97231, rel=1e-5)
    assert ap.linear_conductance(VDD, 0.6e-3, 0.45, 1.3, 0.8) == pytest.approx(0.91154e-3, rel=1e-5)
    assert ap.linear_conductance(0.45, 0.6e-3, 0.45, 1.3, 0.8) == 0.0
    assert ap.saturation_voltage(0.3, 0.45, 1.3, 0.8) == 0.0


def test_linear_fit_reports_its_residual():
    gate, current = synthetic_sweep(0.6e-3, 0.45, 1.3)
    fit = ap.fit_edge(gate, current)
    conductance = ap.linear_conductance(gate, 0.6e-3, 0.45, 1.3, 0.8)
    bumped = conductance * np.where(np.arange(gate.size) % 2, 1.05, 1.0)
    linear = ap.fit_linear_region(gate, bumped, fit)
    # 12 of the 25 fitted drives (0.72 to 1.8 V) are odd and 5 % up, so Pv = 0.8 / 1.05^(12 / 25) = 0.78155;
    # the law then misses the odd points by 1.05^(-13 / 25) - 1 = -2.505 % and the even ones by
    # 1.05^(12 / 25) - 1 = +2.369 %
    assert linear.pv == pytest.approx(0.78155, rel=1e-4)
    assert linear.residual_max_rel == pytest.approx(0.02505, rel=1e-3)
    assert linear.residual_rms_rel == pytest.approx(np.sqrt((12 * 0.02505 ** 2 + 13 * 0.02369 ** 2) / 25), rel=1e-3)


def linear_case(low_v=0.9):
    """A hand saturation fit over 0.9 to 1.8 V, and the drives and conductances of four points from low_v up."""
    fit = ap.AlphaPowerFit(0.5e-3, 0.5, 1.2, 0.0, 0.0, 4, 0.9, VDD)
    drive = np.linspace(low_v, VDD, 4)
    return drive, ap.linear_conductance(drive, 0.5e-3, 0.5, 1.2, 0.7), fit


def test_linear_fit_needs_its_minimum_of_points():
    drive, conductance, fit = linear_case()
    # 1.2, 1.5 and 1.8 V are the last three points
    assert ap.fit_linear_region(drive[1:], conductance[1:], fit).pv == pytest.approx(0.7, rel=1e-12)
    with pytest.raises(UsherError, match="2 points within the saturation fit's drives 0.9..1.8 V; at least 3"):
        ap.fit_linear_region(drive[2:], conductance[2:], fit)
    # a drive below the saturation fit's range is left out, even with a conductance of zero
    drive, conductance, _ = linear_case(low_v=0.6)
    conductance[0] = 0.0
    assert ap.fit_linear_region(drive, conductance, fit).n_points == 3


@pytest.mark.parametrize("edit, why", [
    (lambda d, g: (d, np.r_[g[:3], np.nan]), "a drive or conductance is not finite"),
    (lambda d, g: (np.r_[d[:3], np.inf], g), "a drive or conductance is not finite"),
    (lambda d, g: (d, g[:3]), "4 drives against 3 conductances"),
    (lambda d, g: (d, np.r_[g[:3], 0.0]), "a fitted conductance is not positive"),
    (lambda d, g: (d, np.r_[-g[0], g[1:]]), "a fitted conductance is not positive"),
    (lambda d, g: (d[:2], g[:2]), "2 points within"),
    (lambda d, g: ([], []), "no points"),
    (lambda d, g: (d, ["1e-3"] * 3 + ["none"]), "not numbers"),
    (lambda d, g: (np.r_[d[:3], d[2]], g), "a drive appears twice"),
])
def test_garbled_linear_fit_input_fails_with_one_clear_error(edit, why):
    drive, conductance, fit = linear_case()
    with pytest.raises(UsherError, match=why) as caught:
        ap.fit_linear_region(*edit(drive, conductance), fit)
    assert "\n" not in str(caught.value)


def test_linear_fit_below_threshold_is_refused():
    drive, conductance, _ = linear_case()
    fit = ap.AlphaPowerFit(0.5e-3, 0.95, 1.2, 0.0, 0.0, 4, 0.9, VDD)
    with pytest.raises(UsherError, match="a fitted drive is not above Vt = 0.95 V"):
        ap.fit_linear_region(drive, conductance, fit)


@pytest.mark.parametrize("pv", [0.0, -0.7, float("nan"), float("inf")])
def test_non_positive_pv_is_refused(pv):
    with pytest.raises(UsherError, match="Pv must be a positive"):
        ap.linear_conductance(1.2, 0.5e-3, 0.5, 1.2, pv)
    with pytest.raises(UsherError, match="Pv must be a positive"):
        ap.saturation_voltage(1.2, 0.5, 1.2, pv)


def test_lambda_matched_width_and_matched_z0_by_hand():
    # I_final 10 mA over W 20 um: S = 0.5 mA/um; at 50 ohm, lambda = 2 * 0.010 * 50 / 1.8 = 0.5556
    s_a_per_um = ap.s_per_width(10e-3, 20.0)
    assert s_a_per_um == pytest.approx(0.5e-3)
    assert paper.matching_factor_eq17(s_a_per_um, 20.0, 50.0, VDD) == pytest.approx(0.55556, abs=1e-5)
    assert paper.matched_width_eq27_28(VDD, 50.0, s_a_per_um) == pytest.approx(36.0)  # 1.8 / (2 * 50 * 0.5e-3)
    assert paper.matched_z0_ohm(VDD, 10e-3) == pytest.approx(90.0)  # 1.8 / (2 * 10 mA)


def test_lambda_p_and_lambda_n_are_kept_apart_in_both_orders():
    pull_up = dict(i_final_p_a=10e-3, w_p_um=20.0)  # S_p 0.5 mA/um -> lambda 0.5556, matched 36 um
    pull_down = dict(i_final_n_a=5e-3, w_n_um=8.0)  # S_n 0.625 mA/um -> lambda 0.2778, matched 28.8 um
    matched = ap.matching(**pull_up, **pull_down, z0_ohm=50.0, vdd_v=VDD)
    assert (matched["lambda_p"], matched["lambda_n"]) == (pytest.approx(0.55556, abs=1e-5),
                                                         pytest.approx(0.27778, abs=1e-5))
    assert (matched["matched_width_p_um"], matched["matched_width_n_um"]) == (pytest.approx(36.0),
                                                                             pytest.approx(28.8))
    swapped = ap.matching(i_final_p_a=5e-3, w_p_um=8.0, i_final_n_a=10e-3, w_n_um=20.0, z0_ohm=50.0, vdd_v=VDD)
    assert (swapped["lambda_p"], swapped["lambda_n"]) == (pytest.approx(0.27778, abs=1e-5),
                                                         pytest.approx(0.55556, abs=1e-5))
    assert (swapped["matched_width_p_um"], swapped["matched_width_n_um"]) == (pytest.approx(28.8),
                                                                             pytest.approx(36.0))


@pytest.mark.parametrize("z0", [0.0, -50.0, float("nan"), float("inf")])
def test_non_positive_z0_is_refused(z0):
    with pytest.raises(UsherError, match="--z0 must be a positive"):
        ap.matching(i_final_p_a=1e-3, w_p_um=1.0, i_final_n_a=1e-3, w_n_um=1.0, z0_ohm=z0, vdd_v=VDD)


def test_inv_2_is_one_stage(extracted):
    stages = st.find_stages(st.read_netlist(extracted[INV], INV))
    assert len(stages) == 1
    (stage,) = stages
    assert stage.is_output and stage.gate_nets == ("A",) and stage.output_net == "Y" and stage.inner_nets == ()
    assert (len(stage.pull_up), len(stage.pull_down)) == (2, 2)
    assert (stage.width_um("p"), stage.width_um("n")) == (pytest.approx(2.0), pytest.approx(1.3))


def test_buf_8_is_two_stages_and_the_output_stage_is_gated_by_the_inner_net(extracted):
    net = st.read_netlist(extracted[BUF], BUF)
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


def test_a_two_input_stage_has_its_stack_node_inside_and_is_driven_from_one_gate_with_the_other_held():
    (stage,) = st.find_stages(st.read_netlist(CASES / "nand2_stack.spice", "nand2_stack"))
    assert stage.gate_nets == ("A", "B") and stage.output_net == "Y" and stage.inner_nets == ("n1",)
    # without the other gate's level the stage cannot be driven from one gate
    with pytest.raises(UsherError, match="needs the other gates' levels"):
        st.instance_nodes(stage, "g", "out")
    # nand2_4's arcs: each input switches with the other held at 1, on a node of its own
    nand2 = CELL_DEFS["sky130_fd_sc_hd__nand2_4"]
    nodes = {}
    for pin in ("A", "B"):
        hold = lv.pin_levels([stage], "nand2_stack", pin, celldef=nand2).stage(1)
        other = "B" if pin == "A" else "A"
        assert hold == lv.StageHold(1, pin, ((other, 1),))
        nodes[pin] = st.instance_nodes(stage, "g", "out", hold)
    assert nodes == {"A": "g h1 out VPWR VGND VPB VNB", "B": "h1 g out VPWR VGND VPB VNB"}
    # a hold that leaves a gate without its level is refused
    with pytest.raises(UsherError, match="are not those of its gates A, B"):
        st.instance_nodes(stage, "g", "out", lv.StageHold(1, "A", ()))


@pytest.mark.parametrize("edit, why", [
    (lambda t: t.replace(".ends", ""), "no .ends"),
    (lambda t: t.replace("w=1 ", "w=one ", 1), "not a SPICE number"),
    (lambda t: t.replace(" l=0.15", "", 1), "no l="),
    (lambda t: t.replace(" VPB sky130_fd_pr__pfet_01v8_hvt", " sky130_fd_pr__pfet_01v8_hvt", 1),
     "needs drain gate source body"),
    (lambda t: t.replace(".ends", "R1 Y VGND 1k\n.ends"), "neither a transistor"),
    (lambda t: "", "no '.subckt"),
])
def test_garbled_netlist_fails(extracted, edit, why):
    text = extracted[INV].read_text()
    with pytest.raises(UsherError, match=why):
        st.parse_netlist(edit(text), INV, "edited")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(UsherError, match="not found"):
        st.read_netlist(tmp_path / "none.spice", INV)


def test_inv_2_dc_sweep_fit_against_a_plain_op(inv2_fit):
    result, lines = inv2_fit.result, inv2_fit.lines
    target = inv2_fit.folder / "drivers" / "tt" / f"{INV}.json"
    assert json.loads(target.read_text()) == json.loads(json.dumps(result))
    assert result["default_pin"] == "A" and list(result["pins"]) == ["A"]
    fitted = result["pins"]["A"]
    assert (fitted["side"], fitted["gate_net"], fitted["held"]) == ({}, "A", {})
    data = np.load(fitted["sweep"]["data"])
    assert str(data["sweep_sha256"]) == fitted["sweep_sha256"]
    # the output runs past both rails: -0.5 VDD .. 1.5 VDD
    assert (data["out_v"][0], data["out_v"][-1], data["out_v"].size) == (pytest.approx(-0.9), pytest.approx(2.7),
                                                                         41)
    assert (data["gate_v"][0], data["gate_v"][-1], data["gate_v"].size) == (pytest.approx(0.0),
                                                                           pytest.approx(VDD), 41)

    j0 = int(np.argmin(np.abs(data["out_v"])))
    j1 = int(np.argmin(np.abs(data["out_v"] - VDD)))
    # rise: the pull-up at gate 0 V, out 0 V (current from VPWR); fall: the pull-down at gate VDD, out VDD
    swept = {"rise": data["i_vpwr_a"][0, j0], "fall": data["i_vgnd_a"][-1, j1]}
    assert full_drive_biases(inv2_fit.ops) == {"rise": (0.0, 0.0), "fall": (VDD, VDD)}
    ops = {"rise": inv2_fit.ops["rise"]["i_vpwr_a"], "fall": inv2_fit.ops["fall"]["i_vgnd_a"]}
    for edge in ("rise", "fall"):
        figures = fitted["edges"][edge]
        assert ops[edge] == pytest.approx(swept[edge], rel=1e-3)  # two simulations of one bias
        assert figures["i_final_a"] == pytest.approx(ops[edge], rel=0.03)
        assert figures["i_final_a"] == pytest.approx(swept[edge], rel=0.03)
        assert figures["i_device_full_drive_a"] == pytest.approx(swept[edge], rel=1e-12)
    assert inv2_fit.model_loads == inv2_fit.loads_before + 1
    assert any("lambda-p" in line and "lambda-n" in line for line in lines)


def test_inv_2_linear_region_against_its_own_sweep(inv2_fit):
    result, lines = inv2_fit.result, inv2_fit.lines
    fitted = result["pins"]["A"]
    data = np.load(fitted["sweep"]["data"])
    step = 3.6 / 40
    # full drive: gate 0 V with out at VDD - step for the pull-up, gate VDD with out at step for the pull-down
    j_rise = int(np.argmin(np.abs(data["out_v"] - (VDD - step))))
    j_fall = int(np.argmin(np.abs(data["out_v"] - step)))
    device = {"rise": data["i_vpwr_a"][0, j_rise] / step, "fall": data["i_vgnd_a"][-1, j_fall] / step}
    for edge in ("rise", "fall"):
        figures = fitted["edges"][edge]
        linear = figures["linear_region"]
        assert figures["pv"] > 0 and figures["pv_unit"] == "V^(1-alpha/2)"
        assert 0.05 < figures["v_dsat_full_drive_v"] < VDD
        assert linear["chord_vds_v"] == pytest.approx(step)
        law = ap.linear_conductance(VDD, figures["pc_w_over_l_a_per_v_alpha"], figures["vt_v"], figures["alpha"],
                                    figures["pv"])
        assert abs(law / device[edge] - 1.0) <= linear["residual"]["max_rel"] * (1 + 1e-9)
        assert linear["residual"]["n_points"] == figures["residual"]["n_points"]
    assert sum("Pv " in line and "Vdsat " in line for line in lines) == 2


def full_drive_biases(ops: dict) -> dict:
    """The (gate, out) volts at which ngspice ran each op, to 1 uV."""
    return {edge: (round(op["gate_v"], 6), round(op["out_v"], 6)) for edge, op in ops.items()}


def drawn_widths_um(netlist: Path) -> dict:
    """Total w= of the pfets and of the nfets, read straight from the extracted netlist."""
    widths = {"pfet": 0.0, "nfet": 0.0}
    for kind, width in re.findall(r"^X\S+(?:\s+\S+){4}\s+sky130_fd_pr__(pfet|nfet)\S*\s.*?\bw=([0-9.]+)",
                                  netlist.read_text(), re.M):
        widths[kind] += float(width)
    return widths


def test_inv_2_lambda_and_matched_widths_by_hand_from_a_plain_op(inv2_fit):
    result = inv2_fit.result
    # two fingers of w=1 pfet and two of w=0.65 nfet in the extracted netlist
    assert drawn_widths_um(inv2_fit.folder / "extracted" / f"{INV}.spice") == {"pfet": pytest.approx(2.0),
                                                                               "nfet": pytest.approx(1.3)}
    # the full-drive currents by plain ops: 0.26747 mA from VPWR at gate 0 V, out 0 V, and 0.59228 mA into VGND
    # at gate 1.8 V, out 1.8 V
    assert full_drive_biases(inv2_fit.ops) == {"rise": (0.0, 0.0), "fall": (VDD, VDD)}
    assert inv2_fit.ops["rise"]["i_vpwr_a"] == pytest.approx(0.26747e-3, rel=0.01)
    assert inv2_fit.ops["fall"]["i_vgnd_a"] == pytest.approx(0.59228e-3, rel=0.01)

    # The fit's I_final is within 3 % of the device's current (test above), so each figure is held to 3 %.
    rise, fall = result["pins"]["A"]["edges"]["rise"], result["pins"]["A"]["edges"]["fall"]
    assert (rise["w_um"], fall["w_um"]) == (pytest.approx(2.0), pytest.approx(1.3))
    # S = I / W: 0.26747 mA / 2.0 um = 0.13374 mA/um, 0.59228 mA / 1.3 um = 0.45560 mA/um
    assert rise["s_a_per_um"] == pytest.approx(0.13374e-3, rel=0.03)
    assert fall["s_a_per_um"] == pytest.approx(0.45560e-3, rel=0.03)
    # matched Z0 = VDD / (2 I): 1.8 / (2 x 0.26747 mA) = 3364.9 ohm, 1.8 / (2 x 0.59228 mA) = 1519.6 ohm
    assert rise["matched_z0_ohm"] == pytest.approx(3364.9, rel=0.03)
    assert fall["matched_z0_ohm"] == pytest.approx(1519.6, rel=0.03)
    matched = result["pins"]["A"]["matching"]
    # lambda = 2 I Z0 / VDD at 50 ohm: 2 x 0.26747 mA x 50 / 1.8 = 0.014859, 2 x 0.59228 mA x 50 / 1.8 = 0.032904
    assert matched["lambda_p"] == pytest.approx(0.014859, rel=0.03)
    assert matched["lambda_n"] == pytest.approx(0.032904, rel=0.03)
    # matched width = VDD W / (2 Z0 I): 1.8 x 2.0 / (2 x 50 x 0.26747 mA) = 134.59 um,
    # 1.8 x 1.3 / (2 x 50 x 0.59228 mA) = 39.508 um
    assert matched["matched_width_p_um"] == pytest.approx(134.59, rel=0.03)
    assert matched["matched_width_n_um"] == pytest.approx(39.508, rel=0.03)


SWEEP_GATE_V = np.linspace(0.0, VDD, 3)
SWEEP_OUT_V = np.linspace(-0.9, 2.7, 4)


def sweep_vectors() -> dict:
    """A 3 x 4 sweep as ngspice lays it out: the output source fastest, then the gate; current k at point k."""
    count = SWEEP_GATE_V.size * SWEEP_OUT_V.size
    vectors = {name: np.arange(count) * 1e-4 for name in dc_sweep.SWEEP_VECTORS}
    vectors["v(g)"] = np.repeat(SWEEP_GATE_V, SWEEP_OUT_V.size)
    vectors["v(out)"] = np.tile(SWEEP_OUT_V, SWEEP_GATE_V.size)
    return vectors


def test_sweep_from_vectors_lays_the_points_out_gate_by_output():
    sweep = dc_sweep.sweep_from_vectors(sweep_vectors(), SWEEP_GATE_V, SWEEP_OUT_V)
    # gate row 1, output column 2 is point 1 x 4 + 2 = 6; VPWR delivers, so its current is negated
    assert sweep.i_vpwr_a[1, 2] == pytest.approx(-6e-4) and sweep.i_vgnd_a[1, 2] == pytest.approx(6e-4)
    assert sweep.i_out_a.shape == (3, 4)


def edited(edit) -> dict:
    vectors = sweep_vectors()
    edit(vectors)
    return vectors


# a gate step of 0.9 V and an output step of 1.2 V, of which the grid tolerance is 1e-3
@pytest.mark.parametrize("edit, why", [
    (lambda v: v.pop("i(vgnd)"), "lacks vector i\\(vgnd\\)"),
    (lambda v: v.update({"i(vpwr)": v["i(vpwr)"][:-1]}), "i\\(vpwr\\) has 11 points, not 3 x 4"),
    (lambda v: v["i(vo)"].__setitem__(5, np.nan), "non-finite"),
    (lambda v: v["v(out)"].__setitem__(3, np.inf), "non-finite"),
    (lambda v: v.update({"v(g)": np.tile(SWEEP_GATE_V, 4), "v(out)": np.repeat(SWEEP_OUT_V, 3)}),
     "gate voltages are not the grid asked for"),
    (lambda v: v["v(g)"].__setitem__(4, VDD / 2 + 1.1e-3 * 0.9), "gate voltages are not the grid asked for"),
    (lambda v: v["v(out)"].__setitem__(1, 0.3 - 1.1e-3 * 1.2), "output voltages are not the grid asked for"),
    (lambda v: v.update({"i(vnb)": ["1e-9"] * 11 + ["none"]}), "i\\(vnb\\) is not numbers"),
])
def test_garbled_sweep_vectors_fail_with_one_clear_error(edit, why):
    with pytest.raises(UsherError, match=why) as caught:
        dc_sweep.sweep_from_vectors(edited(edit), SWEEP_GATE_V, SWEEP_OUT_V)
    assert "\n" not in str(caught.value)


def test_a_sweep_grid_of_one_point_on_an_axis_fails():
    with pytest.raises(UsherError, match="grid of 1 x 4 needs two points on each axis"):
        dc_sweep.sweep_from_vectors(sweep_vectors(), SWEEP_GATE_V[:1], SWEEP_OUT_V)


def test_sweep_vectors_just_inside_the_grid_tolerance_pass():
    def nudge(vectors):
        vectors["v(g)"][4] = VDD / 2 + 0.9e-3 * 0.9
        vectors["v(out)"][1] = 0.3 - 0.9e-3 * 1.2

    sweep = dc_sweep.sweep_from_vectors(edited(nudge), SWEEP_GATE_V, SWEEP_OUT_V)
    assert sweep.gate_v[1] == pytest.approx(VDD / 2)


def test_chord_conductance_reads_one_step_inside_each_rail():
    gate = np.linspace(0.0, VDD, 3)
    out = np.linspace(-0.9, 2.7, 41)
    rows, columns = np.meshgrid(np.arange(3), np.arange(41), indexing="ij")
    # every point has its own current, and the two supplies differ
    pull_up = 1e-6 * (100 * rows + columns)
    pull_down = 2e-6 * (100 * rows + columns) + 1e-7
    zero = np.zeros_like(pull_up)
    sweep = dc_sweep.DcSweep(gate, out, zero, pull_up, pull_down, zero, zero)

    # the step is 3.6 V / 40 = 0.09 V; VDD - 0.09 = 1.71 V is column 29 and 0.09 V is column 11
    drive, conductance, step = edge_chord_conductance(sweep, "rise", VDD)
    assert step == pytest.approx(0.09)
    assert drive == pytest.approx([1.8, 0.9, 0.0])
    assert conductance == pytest.approx(np.array([29e-6, 129e-6, 229e-6]) / 0.09)
    drive, conductance, step = edge_chord_conductance(sweep, "fall", VDD)
    assert drive == pytest.approx([0.0, 0.9, 1.8])
    assert conductance == pytest.approx(np.array([22.1e-6, 222.1e-6, 422.1e-6]) / 0.09)
    with pytest.raises(UsherError, match="edge must be 'rise' or 'fall'"):
        edge_chord_conductance(sweep, "up", VDD)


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


def test_fit_driver_on_a_garbled_netlist_exits_with_one_line_and_writes_nothing(tmp_path, extracted):
    out = tmp_path / "out"
    (out / "extracted").mkdir(parents=True)
    text = extracted[INV].read_text()
    (out / "extracted" / f"{INV}.spice").write_text(text.replace(".ends", ""))
    result = CliRunner().invoke(main, ["fit-driver", INV, "-o", str(out)])
    assert result.exit_code != 0
    lines = result.output.strip().splitlines()
    assert len(lines) == 1 and "garbled extracted netlist" in lines[0]
    assert sorted(p.name for p in out.iterdir()) == ["extracted"]
