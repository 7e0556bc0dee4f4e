"""The elements of a line deck as the solver reads them: node names in lower case, values in SI units."""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Protocol

import numpy as np

from ..kit import UsherError

GROUND = "0"


class DeckError(UsherError):
    """A deck line outside the solver's subset, or a value it cannot read."""


class SolverError(UsherError):
    """A transient that cannot go on: Newton did not converge, or a driver left its tables."""


@dataclass(frozen=True)
class Dc:
    volts: float

    def value(self, time_s):
        return np.full_like(np.asarray(time_s, dtype=float), self.volts)


@dataclass(frozen=True)
class Pulse:
    """SPICE PULSE(v1 v2 delay rise fall width period)."""

    v1: float
    v2: float
    delay_s: float
    rise_s: float
    fall_s: float
    width_s: float
    period_s: float

    def value(self, time_s):
        time_s = np.asarray(time_s, dtype=float)
        local = time_s - self.delay_s
        if self.period_s > 0:
            local = np.where(local >= 0, np.mod(local, self.period_s), local)
        rise = np.clip(local / self.rise_s, 0.0, 1.0) if self.rise_s > 0 else (local >= 0).astype(float)
        after = local - self.rise_s - self.width_s
        fall = np.clip(after / self.fall_s, 0.0, 1.0) if self.fall_s > 0 else (after >= 0).astype(float)
        share = np.where(after > 0, 1.0 - fall, rise)
        return self.v1 + (self.v2 - self.v1) * share


@dataclass(frozen=True)
class Pwl:
    """SPICE PWL(t1 v1 t2 v2 ...): held at the first and last values outside its times."""

    times_s: tuple
    volts: tuple

    def value(self, time_s):
        return np.interp(np.asarray(time_s, dtype=float), self.times_s, self.volts)


@dataclass(frozen=True)
class Resistor:
    name: str
    a: str
    b: str
    ohm: float
    line: int = 0


@dataclass(frozen=True)
class Capacitor:
    name: str
    a: str
    b: str
    farad: float
    line: int = 0


@dataclass(frozen=True)
class Inductor:
    name: str
    a: str
    b: str
    henry: float
    line: int = 0


@dataclass(frozen=True)
class VoltageSource:
    """i(name) is the current from plus through the source to minus, as ngspice reports it."""

    name: str
    plus: str
    minus: str
    waveform: Dc | Pulse | Pwl
    line: int = 0


@dataclass(frozen=True)
class TLine:
    """ngspice's lossless T element, given by Z0 and TD; ports (a_plus, a_minus) and (b_plus, b_minus)."""

    name: str
    a_plus: str
    a_minus: str
    b_plus: str
    b_minus: str
    z0_ohm: float
    td_s: float
    line: int = 0


@dataclass(frozen=True)
class LosslessLine:
    """An LTRA line with R = G = 0, given by inductance and capacitance per metre and a length."""

    name: str
    a_plus: str
    a_minus: str
    b_plus: str
    b_minus: str
    l_h_per_m: float
    c_f_per_m: float
    length_m: float
    line: int = 0


@dataclass(frozen=True)
class Instance:
    """An X line of a characterised cell, its nodes in the kit's port order."""

    name: str
    nodes: tuple
    cell: str
    line: int = 0


@dataclass(frozen=True)
class Deck:
    source: str
    title: str
    params: dict
    elements: tuple
    temp_c: float | None = None
    ic: dict = field(default_factory=dict)
    libs: tuple = ()
    includes: tuple = ()
    options: tuple = ()
    saves: tuple = ()


class NonlinearElement(Protocol):
    """A fitted driver as the solver sees it: conduction and stored charge at each of its nodes.

    nodes lists deck nodes and the element's own inner nodes (named INSTANCE.NET, as ngspice names them)."""

    nodes: tuple

    def evaluate(self, volts: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
        """(current, conductance, charge, capacitance) at the node voltages: the conduction current out of
        each node into the element (A), its derivatives (S, n x n), the charge the element holds at each
        node (C) and its derivatives (F, n x n). Raises SolverError outside the element's tables."""

    def monitors(self, volts: np.ndarray) -> dict:
        """Figures recorded at each accepted time point, by name (channel currents in A)."""
