"""The alpha-power law of the paper (eq. 2, 3) and Pv fitted per edge, and the matching (eq. 17, 26 to 32)."""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from .. import paper
from ..kit import UsherError

# strong inversion, where the law holds
FIT_FLOOR_FRACTION = 0.10
# three parameters and three more points, so that the residual says something
MIN_FIT_POINTS = 6
ALPHA_BOUNDS = (0.5, 3.0)

RESIDUAL_DEFINITION = ("relative error of the law at each fitted point, (I_law - I_device) / I_device; "
                       "rms and largest magnitude over the fitted points")

# one parameter and two more points
MIN_LINEAR_POINTS = 3
# a fitted drive matches the saturation fit's range to within this
DRIVE_MATCH_V = 1e-9

PV_UNIT = "V^(1-alpha/2)"
LINEAR_REGION_DEFINITION = (
    "Below saturation the current is I_sat * V_ds / V_dsat with V_dsat = Pv * (|V_gs| - Vt)^(alpha/2), "
    "which is a conductance G = (Pc*W/L / Pv) * (|V_gs| - Vt)^(alpha/2). Pc*W/L, Vt and alpha are those of "
    "the saturation fit. Pv is fitted to the device's chord conductance at |V_ds| = chord_vds_v over the "
    "saturation fit's drives, as the mean of log(Pc*W/L * (|V_gs| - Vt)^(alpha/2) / G_device).")
LINEAR_RESIDUAL_DEFINITION = ("relative error of the law's conductance at each fitted drive, "
                              "(G_law - G_device) / G_device; rms and largest magnitude over the fitted drives")


def s_per_width(i_final_a: float, w_um: float) -> float:
    """S = I_final / W in A/um, from eq. 26 to 28 (eq. 29 and 30 are not readable in the paper's text)."""
    if not (w_um > 0):
        raise UsherError(f"drawn width must be positive, not {w_um}")
    return i_final_a / w_um


def check_z0(z0_ohm) -> float:
    if z0_ohm is None or not math.isfinite(z0_ohm) or not z0_ohm > 0:
        raise UsherError(f"--z0 must be a positive, finite impedance in ohm, not {z0_ohm}")
    return float(z0_ohm)


def matching(*, i_final_p_a: float, w_p_um: float, i_final_n_a: float, w_n_um: float, z0_ohm: float,
             vdd_v: float) -> dict:
    """lambda-p, lambda-n and the matched widths of each polarity at one Z0."""
    z0 = check_z0(z0_ohm)
    s_p, s_n = s_per_width(i_final_p_a, w_p_um), s_per_width(i_final_n_a, w_n_um)
    return {
        "z0_ohm": z0,
        "lambda_p": paper.matching_factor_eq17(s_p, w_p_um, z0, vdd_v),
        "lambda_n": paper.matching_factor_eq17(s_n, w_n_um, z0, vdd_v),
        "matched_width_p_um": paper.matched_width_eq27_28(vdd_v, z0, s_p),
        "matched_width_n_um": paper.matched_width_eq27_28(vdd_v, z0, s_n),
    }


@dataclass(frozen=True)
class AlphaPowerFit:
    pc_w_over_l_a: float
    vt_v: float
    alpha: float
    residual_rms_rel: float
    residual_max_rel: float
    n_points: int
    drive_lo_v: float
    drive_hi_v: float


def clean_points(drive_v, values, fit_name: str = "alpha-power fit",
                 noun: str = "current") -> tuple[np.ndarray, np.ndarray]:
    try:
        drive = np.asarray(drive_v, dtype=float)
        value = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise UsherError(f"{fit_name}: the drives and {noun}s are not numbers") from None
    if drive.ndim != 1 or value.ndim != 1:
        raise UsherError(f"{fit_name}: drives and {noun}s must be 1-D")
    if drive.size != value.size:
        raise UsherError(f"{fit_name}: {drive.size} drives against {value.size} {noun}s")
    if drive.size == 0:
        raise UsherError(f"{fit_name}: no points")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(value))):
        raise UsherError(f"{fit_name}: a drive or {noun} is not finite")
    return drive, value


def starting_point(drive: np.ndarray, current: np.ndarray) -> tuple[float, float, float]:
    """Pc*W/L, Vt and alpha from straight lines of log I against log(drive - Vt) on a grid of Vt."""
    best = None
    log_current = np.log(current)
    for vt in np.linspace(0.0, float(drive.min()) * 0.98, 50):
        design = np.column_stack([np.ones_like(drive), np.log(drive - vt)])
        coefficients, *_ = np.linalg.lstsq(design, log_current, rcond=None)
        error = float(np.sum((design @ coefficients - log_current) ** 2))
        if best is None or error < best[0]:
            best = (error, math.exp(coefficients[0]), vt, float(coefficients[1]))
    _, scale, vt, alpha = best
    return scale, vt, min(max(alpha, ALPHA_BOUNDS[0] * 1.01), ALPHA_BOUNDS[1] * 0.99)


def fit_alpha_power(drive_v, current_a) -> AlphaPowerFit:
    """Pc*W/L, Vt and alpha of eq. 2 with the least squared relative error over every point given."""
    drive, current = clean_points(drive_v, current_a)
    if drive.size < MIN_FIT_POINTS:
        raise UsherError(f"alpha-power fit: {drive.size} points; at least {MIN_FIT_POINTS} are needed "
                         "(three parameters and a residual)")
    if np.any(current <= 0):
        raise UsherError("alpha-power fit: a fitted current is not positive")
    if np.unique(drive).size != drive.size:
        raise UsherError("alpha-power fit: a drive appears twice")
    lowest_v = float(drive.min())
    if lowest_v <= 0:
        raise UsherError("alpha-power fit: a fitted drive is not above 0 V")
    vt_high = lowest_v * (1.0 - 1e-6)
    scale, vt, alpha = starting_point(drive, current)

    def residual(parameters):
        scale, vt, alpha = parameters
        return (scale * np.clip(drive - vt, 1e-15, None) ** alpha - current) / current

    result = least_squares(residual, [scale, min(vt, vt_high * 0.999), alpha],
                           bounds=([0.0, 0.0, ALPHA_BOUNDS[0]], [np.inf, vt_high, ALPHA_BOUNDS[1]]),
                           x_scale="jac", xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=2000)
    if not result.success:
        raise UsherError(f"alpha-power fit did not converge: {result.message}")
    names = ("Pc*W/L", "Vt", "alpha")
    on_bound = [f"{names[k]} = {result.x[k]:.4g}" for k in range(3) if result.active_mask[k] != 0]
    if on_bound:
        raise UsherError(f"alpha-power fit ends on its bound ({', '.join(on_bound)}): the points do not "
                         "follow the alpha-power law")
    scale, vt, alpha = (float(value) for value in result.x)
    error = residual(result.x)
    return AlphaPowerFit(scale, vt, alpha, float(np.sqrt(np.mean(error ** 2))), float(np.max(np.abs(error))),
                         int(drive.size), lowest_v, float(drive.max()))


def saturation_points(drive_v, current_a, floor_fraction: float = FIT_FLOOR_FRACTION):
    """(drive_v, current_a), by rising drive, of the drives whose current is at least floor_fraction of
    the current at full drive."""
    drive, current = clean_points(drive_v, current_a)
    if not (0.0 < floor_fraction < 1.0):
        raise UsherError(f"fit floor must be a fraction between 0 and 1, not {floor_fraction}")
    order = np.argsort(drive)
    drive, current = drive[order], current[order]
    full_a = current[-1]
    if not full_a > 0:
        raise UsherError(f"alpha-power fit: the current at full drive ({full_a:.4g} A) is not positive")
    keep = current >= floor_fraction * full_a
    first = int(np.argmax(keep))
    if not np.all(keep[first:]):
        raise UsherError("alpha-power fit: the current falls below the floor between threshold and full "
                         "drive; the sweep is not a saturation current")
    return drive[first:], current[first:]


def fit_edge(drive_v, current_a, floor_fraction: float = FIT_FLOOR_FRACTION) -> AlphaPowerFit:
    return fit_alpha_power(*saturation_points(drive_v, current_a, floor_fraction))


@dataclass(frozen=True)
class LinearRegionFit:
    pv: float
    residual_rms_rel: float
    residual_max_rel: float
    n_points: int
    drive_lo_v: float
    drive_hi_v: float


def check_pv(pv) -> float:
    if not isinstance(pv, (int, float, np.floating)) or not math.isfinite(pv) or not pv > 0:
        raise UsherError(f"Pv must be a positive, finite number, not {pv!r}")
    return float(pv)


def saturation_voltage(drive_v, vt_v: float, alpha: float, pv: float):
    return paper.saturation_voltage(drive_v, vt_v, alpha, check_pv(pv))


def linear_conductance(drive_v, pc_w_over_l_a: float, vt_v: float, alpha: float, pv: float):
    return paper.linear_conductance(drive_v, pc_w_over_l_a, vt_v, alpha, check_pv(pv))


def fit_linear_region(drive_v, conductance_s, fit: AlphaPowerFit) -> LinearRegionFit:
    """Pv of the linear region over the drives of the saturation fit, by least squares of log(G_law / G)."""
    name = "linear-region fit"
    drive, conductance = clean_points(drive_v, conductance_s, name, "conductance")
    keep = (drive >= fit.drive_lo_v - DRIVE_MATCH_V) & (drive <= fit.drive_hi_v + DRIVE_MATCH_V)
    drive, conductance = drive[keep], conductance[keep]
    if drive.size < MIN_LINEAR_POINTS:
        raise UsherError(f"{name}: {drive.size} points within the saturation fit's drives "
                         f"{fit.drive_lo_v:.4g}..{fit.drive_hi_v:.4g} V; at least {MIN_LINEAR_POINTS} are needed")
    if np.unique(drive).size != drive.size:
        raise UsherError(f"{name}: a drive appears twice")
    if np.any(conductance <= 0):
        raise UsherError(f"{name}: a fitted conductance is not positive")
    if np.any(drive <= fit.vt_v):
        raise UsherError(f"{name}: a fitted drive is not above Vt = {fit.vt_v:.4g} V")

    law_times_pv = fit.pc_w_over_l_a * (drive - fit.vt_v) ** (fit.alpha / 2.0)
    pv = float(np.exp(np.mean(np.log(law_times_pv / conductance))))
    error = (law_times_pv / pv - conductance) / conductance
    return LinearRegionFit(pv, float(np.sqrt(np.mean(error ** 2))), float(np.max(np.abs(error))),
                           int(drive.size), float(drive.min()), float(drive.max()))
