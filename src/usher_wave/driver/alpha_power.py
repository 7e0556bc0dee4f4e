"""Alpha-power fit of a cell's output stage, per edge, and what the paper derives from it.

The paper is "Dynamic and Short-Circuit Power of CMOS Gates Driving Lossless Transmission Lines"
(IEEE TCAS-I, August 1999). Section II, eq. 2: the saturation current of the driving transistor,

    I_sat = Pc * (W/L) * (|V_gs| - |Vt|)^alpha                                           (eq. 2)

after Sakurai and Newton, and eq. 3 its final value with the gate fully on, I_final = Pc*(W/L)*(VDD-|Vt|)^alpha.
Pc*(W/L), Vt and alpha are fitted per edge to the output stage's DC sweep (dc_stage.sp): for a rising
output the pull-up, i.e. the current from VPWR with the output at 0 V (V_sd = VDD), against |V_gs| =
VDD - V_gate; for a falling output the pull-down, i.e. the current into VGND with the output at VDD
(V_ds = VDD), against V_gs = V_gate.

Fitted points: the gate drives whose current is at least FIT_FLOOR_FRACTION of the current at full drive
(strong inversion, where the law holds; below it the device is in moderate inversion, which the law,
zero at Vt, does not describe). Residual: the relative error of the law at each fitted point,
(I_law - I_device) / I_device; the fit minimises its sum of squares and reports its RMS and its largest
magnitude over the fitted points.

From the fit (appendix, eq. 24 to 32): S = I_final / W, W being the drawn total width of the edge's
devices (sum of w over the stage's fingers, in um). Eq. 29 and 30, which define S_p and S_n, are not
readable in the recovered text of the paper; S follows here from eq. 26 to 28: at the match the device
delivers I_final = VDD / (2 Z0) (eq. 26), and eq. 27, 28 give the matched width W = VDD / (2 Z0 S), so
S = Pc/L * (VDD - |Vt|)^alpha = I_final / W. The matching factor lambda = 2 S W Z0 / VDD (eq. 17), kept
apart per edge as lambda-p (eq. 31, pull-up, rising output) and lambda-n (eq. 32, pull-down, falling
output). The matched Z0 of the cell as drawn is the Z0 at which lambda = 1: VDD / (2 I_final).
"""
from __future__ import annotations

import hashlib
import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from ..kit import UsherError, check_cells, corner_header, get_corner, get_kit
from . import stages as _stages

# Points per axis of the DC sweep (one dc with two sources), and the output range as shares of VDD.
SWEEP_POINTS = 41
OUT_START_FRACTION = -0.5
OUT_STOP_FRACTION = 1.5
# The fit takes the drives whose current is at least this share of the current at full drive.
FIT_FLOOR_FRACTION = 0.10
# Three parameters, and at least three more points so that the residual says something.
MIN_FIT_POINTS = 6
# Bounds of the fit: alpha between strong and past weak velocity saturation (the paper: 1 to 2).
ALPHA_BOUNDS = (0.5, 3.0)
# A sweep point is taken as the bias asked for when within this share of the sweep step.
GRID_TOLERANCE_FRACTION = 1e-3

EDGES = {
    # edge of the output: device, polarity, supply whose current is fitted
    "rise": {"device": "pull-up", "kind": "p", "current": "current from VPWR", "out_share": 0.0},
    "fall": {"device": "pull-down", "kind": "n", "current": "current into VGND", "out_share": 1.0},
}
RESIDUAL_DEFINITION = ("relative error of the law at each fitted point, (I_law - I_device) / I_device; "
                       "rms and largest magnitude over the fitted points")


# ---------------------------------------------------------------------------------------------------
# The paper's closed forms
# ---------------------------------------------------------------------------------------------------

def i_sat_eq2(drive_v, pc_w_over_l_a, vt_v: float, alpha: float):
    """Eq. 2: Pc*(W/L)*(|V_gs| - |Vt|)^alpha; zero at and below threshold. drive_v = |V_gs| in V."""
    over = np.clip(np.asarray(drive_v, dtype=float) - vt_v, 0.0, None)
    return pc_w_over_l_a * over ** alpha


def i_final_eq3(vdd_v: float, pc_w_over_l_a: float, vt_v: float, alpha: float) -> float:
    """Eq. 3: the saturation current with the gate fully on (|V_gs| = VDD)."""
    return float(i_sat_eq2(vdd_v, pc_w_over_l_a, vt_v, alpha))


def s_per_width(i_final_a: float, w_um: float) -> float:
    """S = I_final / W in A/um (eq. 29, 30 unreadable in the recovered text; S from eq. 26 to 28)."""
    if not (w_um > 0):
        raise UsherError(f"drawn width must be positive, not {w_um}")
    return i_final_a / w_um


def matching_factor_eq17(s_a_per_um: float, w_um: float, z0_ohm: float, vdd_v: float) -> float:
    """Eq. 17 (eq. 31 for the pull-up, eq. 32 for the pull-down): lambda = 2 S W Z0 / VDD."""
    return 2.0 * s_a_per_um * w_um * z0_ohm / vdd_v


def matched_width_eq27_28(vdd_v: float, z0_ohm: float, s_a_per_um: float) -> float:
    """Eq. 27 (W_p) and 28 (W_n): the width that matches Z0, W = VDD / (2 Z0 S), in um."""
    return vdd_v / (2.0 * z0_ohm * s_a_per_um)


def matched_z0_ohm(vdd_v: float, i_final_a: float) -> float:
    """The Z0 that the cell as drawn matches (lambda = 1 in eq. 17): VDD / (2 I_final)."""
    return vdd_v / (2.0 * i_final_a)


def check_z0(z0_ohm) -> float:
    if z0_ohm is None or not math.isfinite(z0_ohm) or not z0_ohm > 0:
        raise UsherError(f"--z0 must be a positive, finite impedance in ohm, not {z0_ohm}")
    return float(z0_ohm)


def matching(*, i_final_p_a: float, w_p_um: float, i_final_n_a: float, w_n_um: float, z0_ohm: float,
             vdd_v: float) -> dict:
    """lambda-p (pull-up, rising output) and lambda-n (pull-down, falling output) at one Z0, kept apart,
    and the matched widths of each polarity (eq. 17, 27, 28, 31, 32)."""
    z0 = check_z0(z0_ohm)
    s_p, s_n = s_per_width(i_final_p_a, w_p_um), s_per_width(i_final_n_a, w_n_um)
    return {
        "z0_ohm": z0,
        "lambda_p": matching_factor_eq17(s_p, w_p_um, z0, vdd_v),
        "lambda_n": matching_factor_eq17(s_n, w_n_um, z0, vdd_v),
        "matched_width_p_um": matched_width_eq27_28(vdd_v, z0, s_p),
        "matched_width_n_um": matched_width_eq27_28(vdd_v, z0, s_n),
    }


# ---------------------------------------------------------------------------------------------------
# The fit
# ---------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class AlphaPowerFit:
    pc_w_over_l_a: float  # Pc*W/L in A/V^alpha
    vt_v: float
    alpha: float
    residual_rms_rel: float
    residual_max_rel: float
    n_points: int
    drive_lo_v: float
    drive_hi_v: float


def _clean_points(drive_v, current_a) -> tuple[np.ndarray, np.ndarray]:
    try:
        x = np.asarray(drive_v, dtype=float)
        i = np.asarray(current_a, dtype=float)
    except (TypeError, ValueError):
        raise UsherError("alpha-power fit: the drives and currents are not numbers") from None
    if x.ndim != 1 or i.ndim != 1:
        raise UsherError("alpha-power fit: drives and currents must be 1-D")
    if x.size != i.size:
        raise UsherError(f"alpha-power fit: {x.size} drives against {i.size} currents")
    if x.size == 0:
        raise UsherError("alpha-power fit: no points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(i))):
        raise UsherError("alpha-power fit: a drive or current is not finite")
    return x, i


def fit_alpha_power(drive_v, current_a) -> AlphaPowerFit:
    """Fit eq. 2 to every point given: Pc*W/L, Vt, alpha minimising the relative error.

    drive_v: |V_gs| in V; current_a: the device current in A, all positive. Fewer than MIN_FIT_POINTS
    points, a garbled input, or a fit that ends on a bound (the points do not follow the law) raise."""
    x, i = _clean_points(drive_v, current_a)
    if x.size < MIN_FIT_POINTS:
        raise UsherError(f"alpha-power fit: {x.size} points; at least {MIN_FIT_POINTS} are needed "
                         "(three parameters and a residual)")
    if np.any(i <= 0):
        raise UsherError("alpha-power fit: a fitted current is not positive")
    if np.unique(x).size != x.size:
        raise UsherError("alpha-power fit: a drive appears twice")
    x_min = float(x.min())
    if x_min <= 0:
        raise UsherError("alpha-power fit: a fitted drive is not above 0 V")
    vt_hi = x_min * (1.0 - 1e-6)

    # Start: for Vt on a grid below the lowest drive, log I = log(Pc W/L) + alpha log(x - Vt) is linear.
    best = None
    log_i = np.log(i)
    for vt in np.linspace(0.0, x_min * 0.98, 50):
        a_mat = np.column_stack([np.ones_like(x), np.log(x - vt)])
        coef, *_ = np.linalg.lstsq(a_mat, log_i, rcond=None)
        err = float(np.sum((a_mat @ coef - log_i) ** 2))
        if best is None or err < best[0]:
            best = (err, math.exp(coef[0]), vt, float(coef[1]))
    _, k0, vt0, a0 = best
    a0 = min(max(a0, ALPHA_BOUNDS[0] * 1.01), ALPHA_BOUNDS[1] * 0.99)

    def residual(p):
        k, vt, alpha = p
        return (k * np.clip(x - vt, 1e-15, None) ** alpha - i) / i

    lower = [0.0, 0.0, ALPHA_BOUNDS[0]]
    upper = [np.inf, vt_hi, ALPHA_BOUNDS[1]]
    start = [k0, min(vt0, vt_hi * 0.999), a0]
    res = least_squares(residual, start, bounds=(lower, upper), x_scale="jac", xtol=1e-12, ftol=1e-12,
                        gtol=1e-12, max_nfev=2000)
    if not res.success:
        raise UsherError(f"alpha-power fit did not converge: {res.message}")
    k, vt, alpha = (float(v) for v in res.x)
    names = ("Pc*W/L", "Vt", "alpha")
    on_bound = [f"{names[j]} = {res.x[j]:.4g}" for j in range(3) if res.active_mask[j] != 0]
    if on_bound:
        raise UsherError(f"alpha-power fit ends on its bound ({', '.join(on_bound)}): the points do not "
                         "follow the alpha-power law")
    err = residual(res.x)
    return AlphaPowerFit(k, vt, alpha, float(np.sqrt(np.mean(err ** 2))), float(np.max(np.abs(err))),
                         int(x.size), x_min, float(x.max()))


def saturation_points(drive_v, current_a, floor_fraction: float = FIT_FLOOR_FRACTION):
    """The points fitted: drives whose current is at least floor_fraction of the current at the
    largest drive (full gate drive). Returns (drive_v, current_a) of those points, by rising drive."""
    x, i = _clean_points(drive_v, current_a)
    if not (0.0 < floor_fraction < 1.0):
        raise UsherError(f"fit floor must be a fraction between 0 and 1, not {floor_fraction}")
    order = np.argsort(x)
    x, i = x[order], i[order]
    i_full = i[-1]
    if not i_full > 0:
        raise UsherError(f"alpha-power fit: the current at full drive ({i_full:.4g} A) is not positive")
    keep = i >= floor_fraction * i_full
    # the fitted range is one interval from the lowest drive above the floor to full drive
    first = int(np.argmax(keep))
    if not np.all(keep[first:]):
        raise UsherError("alpha-power fit: the current falls below the floor between threshold and full "
                         "drive; the sweep is not a saturation current")
    return x[first:], i[first:]


def fit_edge(drive_v, current_a, floor_fraction: float = FIT_FLOOR_FRACTION) -> AlphaPowerFit:
    """Select the strong-inversion points of one edge's saturation current and fit eq. 2 to them."""
    x, i = saturation_points(drive_v, current_a, floor_fraction)
    return fit_alpha_power(x, i)


# ---------------------------------------------------------------------------------------------------
# The DC sweep of the output stage
# ---------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class DcSweep:
    """The stage's currents on the grid [gate, out]; currents in A with the signs named."""

    gate_v: np.ndarray  # (n_gate,)
    out_v: np.ndarray  # (n_out,)
    i_out_a: np.ndarray  # out of the stage's output into the line (i(VO))
    i_vpwr_a: np.ndarray  # delivered by VPWR (-i(VPWR))
    i_vgnd_a: np.ndarray  # into VGND (i(VGND))
    i_vpb_a: np.ndarray  # delivered by VPB (-i(VPB))
    i_vnb_a: np.ndarray  # into VNB (i(VNB))

    def out_index(self, target_v: float) -> int:
        step = float(np.min(np.abs(np.diff(self.out_v)))) if self.out_v.size > 1 else 1.0
        j = int(np.argmin(np.abs(self.out_v - target_v)))
        if abs(self.out_v[j] - target_v) > GRID_TOLERANCE_FRACTION * step:
            raise UsherError(f"the DC sweep has no output point at {target_v:g} V (nearest {self.out_v[j]:g} V)")
        return j


# ngspice names in the plot of a nested dc: the scale 'v-sweep' is the inner (first) source, here VO;
# the outer source VG has no scale of its own, so the node voltages v(g) and v(out) are read instead.
# Every vector is flattened with the inner source fastest: index = gate_row * n_out + out_column.
SWEEP_VECTORS = ("v(g)", "v(out)", "i(vo)", "i(vpwr)", "i(vgnd)", "i(vpb)", "i(vnb)")


def sweep_from_vectors(vec: dict, gate_v: np.ndarray, out_v: np.ndarray) -> DcSweep:
    """Reshape ngspice's flattened vectors onto the [gate, out] grid, checking every node voltage."""
    n_g, n_o = len(gate_v), len(out_v)
    shaped = {}
    for name in SWEEP_VECTORS:
        if name not in vec:
            raise UsherError(f"the DC sweep lacks vector {name}")
        v = np.asarray(vec[name], dtype=float)
        if v.shape != (n_g * n_o,):
            raise UsherError(f"the DC sweep's {name} has {v.size} points, not {n_g} x {n_o}")
        if not np.all(np.isfinite(v)):
            raise UsherError(f"the DC sweep's {name} holds a non-finite value")
        shaped[name] = v.reshape(n_g, n_o)
    tol_g = GRID_TOLERANCE_FRACTION * float(np.min(np.diff(gate_v)))
    tol_o = GRID_TOLERANCE_FRACTION * float(np.min(np.diff(out_v)))
    if np.max(np.abs(shaped["v(g)"] - np.asarray(gate_v)[:, None])) > tol_g:
        raise UsherError("the DC sweep's gate voltages are not the grid asked for (rows)")
    if np.max(np.abs(shaped["v(out)"] - np.asarray(out_v)[None, :])) > tol_o:
        raise UsherError("the DC sweep's output voltages are not the grid asked for (columns)")
    return DcSweep(
        gate_v=np.asarray(gate_v, dtype=float), out_v=np.asarray(out_v, dtype=float),
        i_out_a=shaped["i(vo)"], i_vpwr_a=-shaped["i(vpwr)"], i_vgnd_a=shaped["i(vgnd)"],
        i_vpb_a=-shaped["i(vpb)"], i_vnb_a=shaped["i(vnb)"],
    )


def edge_saturation_current(sweep: DcSweep, edge: str, vdd_v: float):
    """(drive_v, current_a, out_v) of one edge's device with V_ds = VDD: the pull-up's current from
    VPWR at out = 0 V against |V_gs| = VDD - V_gate, or the pull-down's current into VGND at out = VDD
    against V_gs = V_gate."""
    if edge not in EDGES:
        raise UsherError(f"edge must be 'rise' or 'fall', not {edge!r}")
    out_target = EDGES[edge]["out_share"] * vdd_v
    j = sweep.out_index(out_target)
    if edge == "rise":
        return vdd_v - sweep.gate_v, sweep.i_vpwr_a[:, j], float(sweep.out_v[j])
    return sweep.gate_v.copy(), sweep.i_vgnd_a[:, j], float(sweep.out_v[j])


def sweep_grid(vdd_v: float) -> tuple[np.ndarray, np.ndarray]:
    gate = np.linspace(0.0, vdd_v, SWEEP_POINTS)
    out = np.linspace(OUT_START_FRACTION * vdd_v, OUT_STOP_FRACTION * vdd_v, SWEEP_POINTS)
    return gate, out


def _num(v: float) -> str:
    return f"{v:.10g}"


def dc_deck(kit, corner, header, cell: str, stage: _stages.Stage) -> str:
    """The DC sweep deck of one stage (dc_stage.sp)."""
    from ..spice import session as _session

    vdd = header.vdd_v
    gate, out = sweep_grid(vdd)
    return _session.render(
        "dc_stage.sp",
        cell=cell, corner=corner.name, stage_index=stage.index, gate_net=stage.gate_nets[0],
        output_net=stage.output_net, points=SWEEP_POINTS,
        vout_start_v=_num(out[0]), vout_stop_v=_num(out[-1]), vout_step_v=_num((out[-1] - out[0]) / (SWEEP_POINTS - 1)),
        vgate_start_v=_num(gate[0]), vgate_stop_v=_num(gate[-1]),
        vgate_step_v=_num((gate[-1] - gate[0]) / (SWEEP_POINTS - 1)),
        models=kit.models, section=corner.model_section, options=_session.OPTIONS_FILE,
        temp_c=f"{header.temp_c:g}", vdd_v=f"{vdd:g}",
        stage_netlist=_stages.stage_netlist(stage).rstrip("\n"),
        stage_nodes=_stages.instance_nodes(stage, "g", "out"), stage_subckt=stage.subckt,
    )


def run_dc_sweep(sess, deck_text: str, key: str, name: str, vdd_v: float) -> DcSweep:
    """Load the deck (once per key) and run its dc; the vectors on the [gate, out] grid."""
    sess.load(key, deck_text, name)
    sess.alter({"vg_v": 0.0, "vo_v": 0.0})
    sess.analysis("run")  # the deck's own .dc line
    gate, out = sweep_grid(vdd_v)
    return sweep_from_vectors(sess.vectors(SWEEP_VECTORS), gate, out)


def stage_op(sess, gate_v: float, out_v: float) -> dict:
    """A plain op of the loaded stage deck at one bias: the currents with the signs of DcSweep."""
    sess.alter({"vg_v": float(gate_v), "vo_v": float(out_v)})
    sess.analysis("op")
    v = sess.vectors(SWEEP_VECTORS)
    return {"gate_v": float(v["v(g)"][0]), "out_v": float(v["v(out)"][0]), "i_out_a": float(v["i(vo)"][0]),
            "i_vpwr_a": float(-v["i(vpwr)"][0]), "i_vgnd_a": float(v["i(vgnd)"][0])}


# ---------------------------------------------------------------------------------------------------
# The command
# ---------------------------------------------------------------------------------------------------

def edge_figures(fit: AlphaPowerFit, vdd_v: float, w_um: float, i_device_full_a: float) -> dict:
    """I_final (eq. 3), S, matched Z0 of the cell as drawn, and the law's error at full drive."""
    i_final = i_final_eq3(vdd_v, fit.pc_w_over_l_a, fit.vt_v, fit.alpha)
    s = s_per_width(i_final, w_um)
    return {
        "i_final_a": i_final,
        "i_device_full_drive_a": float(i_device_full_a),
        "i_final_error_rel": (i_final - i_device_full_a) / i_device_full_a,
        "w_um": w_um,
        "s_a_per_um": s,
        "matched_z0_ohm": matched_z0_ohm(vdd_v, i_final),
    }


def _write_atomic(target: Path, write):
    target.parent.mkdir(parents=True, exist_ok=True)
    tmp = target.with_name(target.name + ".tmp")
    with open(tmp, "wb") as fh:
        write(fh)
    tmp.replace(target)


def _netlist_path(kit, cell: str, out_dir: Path) -> Path:
    path = Path(out_dir) / "extracted" / f"{cell}.spice"
    if not path.is_file():
        from ..extract import extract_cells

        path = extract_cells(kit, [cell], Path(out_dir) / "extracted")[cell]
    return path


def fit_driver_command(kit_name: str, cell: str, corner_name: str, z0, out_dir: Path, echo) -> dict:
    """`usher-wave fit-driver CELL --corner C [--z0 OHM]`: DC sweep of the output stage, the fit per
    edge, OUT/drivers/CORNER/CELL.json, and a short summary."""
    from ..spice import cache as _cache
    from ..spice import session as _session

    # Every input is checked before anything is written.
    kit = get_kit(kit_name)
    check_cells([cell])
    corner = get_corner(corner_name)
    if z0 is not None:
        z0 = check_z0(z0)
    header = corner_header(kit, corner)
    vdd = header.vdd_v
    out_dir = Path(out_dir)

    netlist_path = _netlist_path(kit, cell, out_dir)
    netlist = _stages.read_netlist(netlist_path, cell)
    all_stages = _stages.find_stages(netlist)
    stage = _stages.output_stage(all_stages)
    deck = dc_deck(kit, corner, header, cell, stage)

    netlist_sha = _session.file_digest(netlist_path)
    deck_sha = _cache.deck_digest(deck, _session.HERE)  # the deck text and every file it reaches
    sweep_sha = hashlib.sha256(f"{deck_sha}\n{netlist_sha}".encode()).hexdigest()

    sess = _session.session(out_dir / "runs" / "fit-driver")
    sweep = run_dc_sweep(sess, deck, deck_sha, f"{cell}.{corner.name}.dc_stage{stage.index}.sp", vdd)

    target = out_dir / "drivers" / corner.name / f"{cell}.json"
    sweep_file = target.with_name(f"{cell}.dc_sweep.npz")
    _write_atomic(sweep_file, lambda fh: np.savez(fh, sweep_sha256=sweep_sha, **{
        k: v for k, v in asdict(sweep).items()}))

    edges = {}
    for edge, info in EDGES.items():
        drive, current, out_at = edge_saturation_current(sweep, edge, vdd)
        try:
            fit = fit_edge(drive, current)
        except UsherError as exc:
            raise UsherError(f"{cell} {edge} ({info['device']}): {exc}; deck {sess.deck_path}") from None
        full = int(np.argmax(drive))
        w_um = stage.width_um(info["kind"])
        edges[edge] = {
            "device": f"{info['device']} {info['kind']}fets",
            "fitted_current": f"{info['current']} at out = {out_at:.6g} V (|V_ds| = VDD), "
                              f"against |V_gs| = {'VDD - V_gate' if edge == 'rise' else 'V_gate'}",
            "pc_w_over_l_a_per_v_alpha": fit.pc_w_over_l_a,
            "vt_v": fit.vt_v,
            "alpha": fit.alpha,
            "residual": {"definition": RESIDUAL_DEFINITION, "rms_rel": fit.residual_rms_rel,
                         "max_rel": fit.residual_max_rel, "n_points": fit.n_points},
            "fitted_drive_range_v": [fit.drive_lo_v, fit.drive_hi_v],
            "fit_floor_fraction_of_full_drive": FIT_FLOOR_FRACTION,
            **edge_figures(fit, vdd, w_um, float(current[full])),
        }
    result = {
        "cell": cell,
        "kit": kit.name,
        "corner": corner.name,
        "vdd_v": vdd,
        "temp_c": header.temp_c,
        "models": str(kit.models),
        "model_section": corner.model_section,
        "netlist": str(netlist_path),
        "netlist_sha256": netlist_sha,
        "deck": str(sess.deck_path),
        "sweep_sha256": sweep_sha,
        "sweep_hash_of": "deck text (with the stage netlist) and every file it includes, and the "
                         "extracted netlist",
        "ngspice_version": sess.version,
        "sweep": {
            "gate_v": [float(sweep.gate_v[0]), float(sweep.gate_v[-1]), int(sweep.gate_v.size)],
            "out_v": [float(sweep.out_v[0]), float(sweep.out_v[-1]), int(sweep.out_v.size)],
            "data": str(sweep_file),
        },
        "stages": [s.as_dict() for s in all_stages],
        "output_stage": stage.index,
        "edges": edges,
        "z0_ohm": z0,
        "matching": None,
    }
    if z0 is not None:
        result["matching"] = matching(
            i_final_p_a=edges["rise"]["i_final_a"], w_p_um=edges["rise"]["w_um"],
            i_final_n_a=edges["fall"]["i_final_a"], w_n_um=edges["fall"]["w_um"], z0_ohm=z0, vdd_v=vdd)
    text = json.dumps(result, indent=1, sort_keys=False) + "\n"
    _write_atomic(target, lambda fh: fh.write(text.encode()))
    for line in summary_lines(result):
        echo(line)
    echo(f"  -> {target}")
    return result


def summary_lines(result: dict) -> list[str]:
    st = next(s for s in result["stages"] if s["index"] == result["output_stage"])
    lines = [f"{result['cell']} {result['corner']} ({result['vdd_v']:g} V, {result['temp_c']:g} C): output stage "
             f"{st['index']} of {len(result['stages'])}, gate {st['gate_nets'][0]} -> {st['output_net']}; "
             f"DC sweep {result['sweep']['gate_v'][2]} x {result['sweep']['out_v'][2]}, "
             f"out {result['sweep']['out_v'][0]:g}..{result['sweep']['out_v'][1]:g} V"]
    for edge, e in result["edges"].items():
        r = e["residual"]
        lo, hi = e["fitted_drive_range_v"]
        lines.append(
            f"  {edge} ({e['device']}, W {e['w_um']:.3f} um): alpha {e['alpha']:.3f}  Vt {e['vt_v']:.3f} V  "
            f"Pc*W/L {e['pc_w_over_l_a_per_v_alpha'] * 1e3:.4f} mA/V^alpha  residual {r['rms_rel'] * 100:.2f} % rms, "
            f"{r['max_rel'] * 100:.2f} % max ({r['n_points']} points, |Vgs| {lo:.3f}..{hi:.3f} V)")
        lines.append(
            f"    I_final {e['i_final_a'] * 1e3:.4f} mA (device {e['i_device_full_drive_a'] * 1e3:.4f} mA, "
            f"{e['i_final_error_rel'] * 100:+.2f} %)  S {e['s_a_per_um'] * 1e3:.4f} mA/um  "
            f"matched Z0 {e['matched_z0_ohm']:.1f} ohm")
    m = result.get("matching")
    if m:
        lines.append(f"  Z0 {m['z0_ohm']:g} ohm: lambda-p {m['lambda_p']:.4f}  lambda-n {m['lambda_n']:.4f}  "
                     f"matched width p {m['matched_width_p_um']:.2f} um, n {m['matched_width_n_um']:.2f} um")
    return lines
