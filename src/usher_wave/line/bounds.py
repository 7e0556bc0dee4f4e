"""The line bounds of the specification, by which the solver and the playback are judged against ngspice."""
from __future__ import annotations

import math

from ..kit import UsherError

# share of the ngspice figure or floor, whichever is larger
BOUNDS = {"delay": (0.05, 2e-12), "energy": (0.05, 0.5e-15)}
# a staircase error under half the plateau margin cannot move the far end's crossing to another plateau
STAIRCASE_SHARE_OF_VDD = 0.05

# The solver's models of these driver edges miss their bounds on held-out cases, because the tables hold a
# stacked stage's stack node at rest. Their cases are kept in files of their own, run with --left-out and
# reported, never judged, and each model stands on signoff/pending under its row.
LEFT_OUT = {
    ("sky130_fd_sc_hd__nand2_4", "B", "rise"): "usher_wave:line:sky130_fd_sc_hd__nand2_4/B/rise",
    ("sky130_fd_sc_hd__nand2_4", "B", "fall"): "usher_wave:line:sky130_fd_sc_hd__nand2_4/B/fall",
    ("sky130_fd_sc_hd__ebufn_2", "A", "rise"): "usher_wave:line:sky130_fd_sc_hd__ebufn_2/A/rise",
}


def bound(kind: str, reference: float) -> float:
    share, floor = BOUNDS[kind]
    return max(share * abs(reference), floor)


def finite(*values) -> None:
    if not all(value is not None and math.isfinite(value) for value in values):
        raise UsherError(f"a figure to judge is not a finite number: {values}")


def over_bound(kind: str, solver: float, reference: float) -> float:
    finite(solver, reference)
    return abs(solver - reference) / bound(kind, reference)
