"""Bilinear interpolation on an NLDM table, as OpenSTA reads one."""
from __future__ import annotations

import numpy as np

from .kit import UsherError


def bilinear(index_1, index_2, values, x1: float, x2: float) -> float:
    """values[i][j] at (index_1[i], index_2[j]); (x1, x2) must lie within the table."""
    a = np.asarray(index_1, dtype=float)
    b = np.asarray(index_2, dtype=float)
    v = np.asarray(values, dtype=float)
    if a.ndim != 1 or b.ndim != 1 or v.shape != (a.size, b.size) or a.size < 2 or b.size < 2:
        raise UsherError(f"table of shape {v.shape} does not fit indices of {a.size} and {b.size}")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b)) and np.all(np.isfinite(v))):
        raise UsherError("table holds a non-finite index or value")
    if np.any(np.diff(a) <= 0) or np.any(np.diff(b) <= 0):
        raise UsherError("table indices must increase")
    if not (a[0] <= x1 <= a[-1] and b[0] <= x2 <= b[-1]):
        raise UsherError(f"point ({x1:.6g}, {x2:.6g}) lies outside the table")
    i = min(int(np.searchsorted(a, x1, side="right")) - 1, a.size - 2)
    j = min(int(np.searchsorted(b, x2, side="right")) - 1, b.size - 2)
    u = (x1 - a[i]) / (a[i + 1] - a[i])
    w = (x2 - b[j]) / (b[j + 1] - b[j])
    return float((1 - u) * (1 - w) * v[i, j] + u * (1 - w) * v[i + 1, j]
                 + (1 - u) * w * v[i, j + 1] + u * w * v[i + 1, j + 1])
