"""Figures measured from simulated vectors, in the SI units ngspice gives."""
from __future__ import annotations

import numpy as np

from .kit import UsherError


class MeasureError(UsherError):
    """A figure that cannot be measured from the vectors given."""


def _check(t, *vectors):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("a time vector needs at least two samples")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise MeasureError("the time vector is not finite and non-decreasing")
    checked = [t]
    for y in vectors:
        y = np.asarray(y, dtype=float)
        if y.shape != t.shape:
            raise MeasureError(f"a vector has {y.size} samples against {t.size} times")
        if not np.all(np.isfinite(y)):
            raise MeasureError("a vector holds a non-finite value")
        checked.append(y)
    return checked


def crossings(t, v, level: float, edge: str):
    """Every time v crosses level on a rise or fall edge, interpolated linearly."""
    t, v = _check(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    offset = v - level
    if edge == "rise":
        index = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    else:
        index = np.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]
    t0, t1, d0, d1 = t[index], t[index + 1], offset[index], offset[index + 1]
    with np.errstate(invalid="ignore", divide="ignore"):
        fraction = np.where(d1 != d0, -d0 / (d1 - d0), 0.0)
    return t0 + fraction * (t1 - t0)


def crossing_time(t, v, level: float, edge: str, after: float = -np.inf, before: float = np.inf) -> float:
    """The first crossing at or after `after` and before `before`."""
    times = crossings(t, v, level, edge)
    times = times[(times >= after) & (times < before)]
    if times.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:.4g} V between {after:.4g} s and {before:.4g} s")
    return float(times[0])


def delay(t, v_in, v_out, vdd: float, in_edge: str, out_edge: str, in_pct: float, out_pct: float,
          after: float = -np.inf, before: float = np.inf) -> float:
    t, v_in, v_out = _check(t, v_in, v_out)
    t_in = crossing_time(t, v_in, vdd * in_pct / 100.0, in_edge, after, before)
    # search the output from `after`, because a slow input can give a negative delay
    t_out = crossing_time(t, v_out, vdd * out_pct / 100.0, out_edge, after, before)
    return t_out - t_in


def transition(t, v, vdd: float, edge: str, lower_pct: float, upper_pct: float, derate: float = 1.0,
               after: float = -np.inf, before: float = np.inf) -> float:
    """The library's transition: the time between the slew thresholds over slew_derate_from_library."""
    if not (0.0 < lower_pct < upper_pct < 100.0):
        raise MeasureError(f"slew thresholds {lower_pct} % and {upper_pct} % are not ordered within 0-100 %")
    if not derate > 0.0:
        raise MeasureError(f"slew_derate_from_library {derate} is not positive")
    lower, upper = vdd * lower_pct / 100.0, vdd * upper_pct / 100.0
    if edge == "rise":
        t_start = crossing_time(t, v, lower, "rise", after, before)
        t_end = crossing_time(t, v, upper, "rise", t_start, before)
    elif edge == "fall":
        t_start = crossing_time(t, v, upper, "fall", after, before)
        t_end = crossing_time(t, v, lower, "fall", t_start, before)
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return (t_end - t_start) / derate


def settle_time(t, v, target: float, tol: float, after: float = -np.inf, before: float = np.inf,
                unit: str = "V") -> float:
    """The time from which v stays within tol of target; raises if the last sample is outside."""
    t, v = _check(t, v)
    if tol <= 0:
        raise MeasureError("a settling band must be positive")
    window = (t >= after) & (t <= before)
    if np.count_nonzero(window) < 2:
        raise MeasureError("fewer than two samples in the settling window")
    times, values = t[window], v[window]
    outside = np.abs(values - target) > tol
    if outside[-1]:
        raise MeasureError(f"not settled within {tol:.3g} {unit} of {target:.4g} {unit} by {times[-1]:.4g} s "
                           f"(last value {values[-1]:.6g} {unit})")
    if not outside.any():
        return float(times[0])
    k = int(np.nonzero(outside)[0][-1])
    # last return into the band
    a, b = abs(values[k] - target), abs(values[k + 1] - target)
    fraction = (a - tol) / (a - b) if a != b else 1.0
    return float(times[k] + fraction * (times[k + 1] - times[k]))


def integral(t, y, t0: float, t1: float) -> float:
    """Trapezoidal integral of y from t0 to t1, with the ends interpolated."""
    t, y = _check(t, y)
    if not (t[0] <= t0 <= t1 <= t[-1]):
        raise MeasureError(f"window {t0:.4g} to {t1:.4g} s lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.trapezoid(values, times))


def charge(t, i, t0: float, t1: float) -> float:
    """Charge through a source over a window, in coulombs.

    A source's current is positive into its + terminal, so a supply that delivers charge reads negative."""
    return integral(t, i, t0, t1)


def supply_energy(t, i_supply, v_supply: float, t0: float, t1: float) -> float:
    """Energy delivered by a DC supply over a window, in joules."""
    return -v_supply * charge(t, i_supply, t0, t1)


def charge_over_swing(t, i_source, swing_v: float, t0: float, t1: float) -> float:
    """Capacitance seen by a source that swings by swing_v, in farads, whatever the signs."""
    if swing_v == 0:
        raise MeasureError("charge over swing needs a non-zero swing")
    return abs(charge(t, i_source, t0, t1)) / abs(swing_v)
