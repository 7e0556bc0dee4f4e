"""The lossless line by Branin's method of characteristics: each port a resistance Z0 behind a history source."""
from __future__ import annotations

import math

from .elements import SolverError


def characteristic(l_h_per_m: float, c_f_per_m: float, length_m: float) -> tuple[float, float]:
    """(Z0 in ohm, TD in s) of a lossless line given per metre and its length."""
    for name, value in (("inductance", l_h_per_m), ("capacitance", c_f_per_m), ("length", length_m)):
        if not (math.isfinite(value) and value > 0):
            raise SolverError(f"lossless line {name} must be a positive number, not {value!r}")
    return math.sqrt(l_h_per_m / c_f_per_m), math.sqrt(l_h_per_m * c_f_per_m) * length_m


def history(v_a: float, i_a: float, v_b: float, i_b: float, z0_ohm: float) -> tuple[float, float]:
    """The sources (e_a, e_b) of ports a and b from the ports' voltages and inward currents one delay earlier,
    so that v_a - Z0 i_a = e_a and v_b - Z0 i_b = e_b now."""
    return v_b + z0_ohm * i_b, v_a + z0_ohm * i_a


def delayed(series, position: float):
    """series (or its rows) at a fractional index, linear between samples, and the operating point before 0."""
    if position <= 0:
        return series[0]
    lower = math.floor(position)
    share = position - lower
    if share == 0.0:
        return series[lower]
    return (1.0 - share) * series[lower] + share * series[lower + 1]
