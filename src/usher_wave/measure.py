"""Measurements from simulated vectors: threshold crossings, delay, transition, settling, supply energy,
charge and charge over swing. Times in seconds, voltages in volts, currents in amperes, as ngspice gives
them; a source's current is positive into its + terminal, so a supply that delivers current reads negative.
"""
from __future__ import annotations

import numpy as np

from .kit import UsherError


class MeasureError(UsherError):
    """A figure that cannot be measured from the vectors given."""


def _check(t, *ys):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("a time vector needs at least two samples")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise MeasureError("the time vector is not finite and non-decreasing")
    out = [t]
    for y in ys:
        y = np.asarray(y, dtype=float)
        if y.shape != t.shape:
            raise MeasureError(f"a vector has {y.size} samples against {t.size} times")
        if not np.all(np.isfinite(y)):
            raise MeasureError("a vector holds a non-finite value")
        out.append(y)
    return out


def crossings(t, v, level: float, edge: str):
    """All times at which v crosses level going up (edge 'rise') or down ('fall'), linearly interpolated."""
    t, v = _check(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    d = v - level
    if edge == "rise":
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    t0, t1, d0, d1 = t[idx], t[idx + 1], d[idx], d[idx + 1]
    with np.errstate(invalid="ignore", divide="ignore"):
        frac = np.where(d1 != d0, -d0 / (d1 - d0), 0.0)
    return t0 + frac * (t1 - t0)


def crossing_time(t, v, level: float, edge: str, after: float = -np.inf, before: float = np.inf) -> float:
    """The first crossing of level in the given direction at or after `after` and before `before`."""
    times = crossings(t, v, level, edge)
    times = times[(times >= after) & (times < before)]
    if times.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:.4g} V between {after:.4g} s and {before:.4g} s")
    return float(times[0])


def delay(t, v_in, v_out, vdd: float, in_edge: str, out_edge: str, in_pct: float, out_pct: float,
          after: float = -np.inf, before: float = np.inf) -> float:
    """Input threshold crossing to output threshold crossing (the output crossing after the input's)."""
    t, v_in, v_out = _check(t, v_in, v_out)
    t_in = crossing_time(t, v_in, vdd * in_pct / 100.0, in_edge, after, before)
    # The output may cross before the input does (a negative delay at slow inputs): search from `after`.
    t_out = crossing_time(t, v_out, vdd * out_pct / 100.0, out_edge, after, before)
    return t_out - t_in


def transition(t, v, vdd: float, edge: str, lower_pct: float, upper_pct: float, derate: float = 1.0,
               after: float = -np.inf, before: float = np.inf) -> float:
    """The library's transition of one edge: the time between the slew thresholds over
    slew_derate_from_library (Liberty: the library's transition times the derate is the time between the
    thresholds; kit.Header.ramp_s applies the same relation to the input ramp)."""
    if not (0.0 < lower_pct < upper_pct < 100.0):
        raise MeasureError(f"slew thresholds {lower_pct} % and {upper_pct} % are not ordered within 0-100 %")
    if not derate > 0.0:
        raise MeasureError(f"slew_derate_from_library {derate} is not positive")
    lo, hi = vdd * lower_pct / 100.0, vdd * upper_pct / 100.0
    if edge == "rise":
        t_start = crossing_time(t, v, lo, "rise", after, before)
        t_end = crossing_time(t, v, hi, "rise", t_start, before)
    elif edge == "fall":
        t_start = crossing_time(t, v, hi, "fall", after, before)
        t_end = crossing_time(t, v, lo, "fall", t_start, before)
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return (t_end - t_start) / derate


def settle_time(t, v, target: float, tol: float, after: float = -np.inf, before: float = np.inf) -> float:
    """The time from which v stays within tol of target up to `before` (or the end of the run).

    Raises if v is still outside the band at the last sample before `before`."""
    t, v = _check(t, v)
    if tol <= 0:
        raise MeasureError("a settling band must be positive")
    sel = (t >= after) & (t <= before)
    if np.count_nonzero(sel) < 2:
        raise MeasureError("fewer than two samples in the settling window")
    ts, vs = t[sel], v[sel]
    outside = np.abs(vs - target) > tol
    if outside[-1]:
        raise MeasureError(f"not settled within {tol:.3g} V of {target:.4g} V by {ts[-1]:.4g} s "
                           f"(last value {vs[-1]:.6g} V)")
    if not outside.any():
        return float(ts[0])
    k = int(np.nonzero(outside)[0][-1])
    # interpolate where |v - target| comes back to tol between samples k and k+1
    a, b = abs(vs[k] - target), abs(vs[k + 1] - target)
    frac = (a - tol) / (a - b) if a != b else 1.0
    return float(ts[k] + frac * (ts[k + 1] - ts[k]))


def integral(t, y, t0: float, t1: float) -> float:
    """Trapezoidal integral of y from t0 to t1, with the ends interpolated."""
    t, y = _check(t, y)
    if not (t[0] <= t0 <= t1 <= t[-1]):
        raise MeasureError(f"window {t0:.4g} to {t1:.4g} s lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.trapezoid(yy, tt))


def charge(t, i, t0: float, t1: float) -> float:
    """Charge through a source (positive into its + terminal) over a window, in coulombs."""
    return integral(t, i, t0, t1)


def supply_energy(t, i_supply, v_supply: float, t0: float, t1: float) -> float:
    """Energy delivered by a DC supply over a window: -V * integral of its current, in joules."""
    return -v_supply * charge(t, i_supply, t0, t1)


def charge_over_swing(t, i_source, swing_v: float, t0: float, t1: float) -> float:
    """Capacitance seen by a voltage source that swings by swing_v: |delivered charge| / |swing|, in farads."""
    if swing_v == 0:
        raise MeasureError("charge over swing needs a non-zero swing")
    return abs(charge(t, i_source, t0, t1)) / abs(swing_v)
