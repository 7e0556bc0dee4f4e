"""internal_power groups of a Liberty file, cut out by cell so that a large library reads in seconds."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .header import HeaderReader, numbers, parse_header, unit_value
from .interp import bilinear
from .kit import UsherError

CAP_UNITS_F = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
ARC_VARIABLES = ("input_transition_time", "total_output_net_capacitance")
PIN_VARIABLES = ("input_transition_time",)

CELL_NAME = re.compile(r'^[ \t]*cell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{', re.M)
BRACE_SCAN = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|[{}]', re.S)
NEXT_TOKEN = re.compile(r'(?:\s|/\*.*?\*/|\\\n)*(\w+|\S|$)', re.S)
LITERAL = re.compile(r"\(?\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*(')?\s*\)?")


@dataclass(frozen=True)
class Table:
    """An energy table with its axes in ps and fF and its entries in fJ; index_2 is empty on a pin's table."""

    slew_ps: tuple
    load_ff: tuple
    energy_fj: np.ndarray

    def at(self, slew_ps: float, load_ff: float | None = None) -> float:
        if not self.load_ff:
            return linear(self.slew_ps, self.energy_fj, slew_ps)
        return bilinear(self.slew_ps, self.load_ff, self.energy_fj, slew_ps, load_ff)

    def covers(self, slew_ps: float, load_ff: float | None = None) -> bool:
        inside = self.slew_ps[0] <= slew_ps <= self.slew_ps[-1]
        if self.load_ff and load_ff is not None:
            inside = inside and self.load_ff[0] <= load_ff <= self.load_ff[-1]
        return inside


@dataclass(frozen=True)
class PowerGroup:
    """One internal_power group: an output pin's arc (related_pin set) or an input pin's own."""

    pin: str
    related_pin: str
    when: tuple
    rise: Table
    fall: Table

    @property
    def key(self) -> tuple:
        return self.related_pin, self.pin, self.when

    @property
    def name(self) -> str:
        return arc_name(self.key)


@dataclass
class CellPower:
    name: str
    arcs: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Library:
    path: Path
    cells: dict


def arc_name(key: tuple) -> str:
    related_pin, pin, when = key
    return f"{related_pin}-{pin}" + (f" when {when_text(when)}" if when else "")


def when_text(literals: tuple) -> str:
    return "&".join(pin if level else f"!{pin}" for pin, level in literals)


def linear(index, values, x: float) -> float:
    """values[i] at index[i], linear between; x must lie within the table."""
    a = np.asarray(index, dtype=float)
    v = np.asarray(values, dtype=float)
    if a.ndim != 1 or v.shape != a.shape or a.size < 2:
        raise UsherError(f"table of {v.size} values does not fit an index of {a.size}")
    if np.any(np.diff(a) <= 0):
        raise UsherError("table index must increase")
    if not a[0] <= x <= a[-1]:
        raise UsherError(f"point {x:.6g} lies outside the table")
    i = min(int(np.searchsorted(a, x, side="right")) - 1, a.size - 2)
    u = (x - a[i]) / (a[i + 1] - a[i])
    return float((1 - u) * v[i] + u * v[i + 1])


def parse_when(text: str, where: str) -> tuple:
    """A conjunction of pin levels, as sorted (pin, level) pairs."""
    literals = {}
    for term in re.split(r"[&*]", text):
        match = LITERAL.fullmatch(term.strip())
        if not match:
            raise UsherError(f"{where}: when '{text}' is not a conjunction of pin levels")
        level = 0 if match.group(1) or match.group(3) else 1
        pin = match.group(2)
        if literals.get(pin, level) != level:
            raise UsherError(f"{where}: when '{text}' sets {pin} both ways")
        literals[pin] = level
    return tuple(sorted(literals.items()))


def holds(when: tuple, side: dict, where: str) -> bool:
    for pin, level in when:
        if pin not in side:
            raise UsherError(f"{where}: its when '{when_text(when)}' names {pin}, whose level the arc does not set")
        if side[pin] != level:
            return False
    return True


class Reader:
    """Units, templates and the cut-out cells of one Liberty file."""

    def __init__(self, path: Path):
        self.path = Path(path)
        if not self.path.is_file():
            raise UsherError(f"Liberty file not found: {self.path}")
        try:
            self.text = self.path.read_text()
        except UnicodeDecodeError as exc:
            raise UsherError(f"garbled Liberty {self.path}: not text (byte {exc.start} is not UTF-8)") from None
        header = HeaderReader(parse_header(self.path), self.path)
        try:
            value, unit = header.capacitive_load_unit()
            if unit.lower() not in CAP_UNITS_F:
                raise header.error(f"capacitive_load_unit ({value:g}, {unit}) is not in ff, pf or nf")
            self.cap_f = value * CAP_UNITS_F[unit.lower()]
            self.time_s = unit_value(header.text("time_unit"), "s")
            self.volt_v = unit_value(header.text("voltage_unit"), "V")
        except ValueError as exc:
            raise header.error(str(exc)) from None
        # the unit strings are decimal, so the scales are rounded back from the binary quotients
        self.slew_ps = float(f"{self.time_s / 1e-12:.12g}")
        self.load_ff = float(f"{self.cap_f / 1e-15:.12g}")
        self.energy_fj = float(f"{self.cap_f * self.volt_v ** 2 / 1e-15:.12g}")
        self.templates = {}
        for group in header.library.get_groups("power_lut_template"):
            variables = []
            for name in ("variable_1", "variable_2"):
                if group.get(name) is not None:
                    variables.append(str(group[name]).strip('"'))
            self.templates[str(group.args[0]).strip('"')] = tuple(variables)

    def cell_names(self) -> list:
        return [match.group(1) for match in CELL_NAME.finditer(self.text)]

    def cell_text(self, cell: str):
        """The cell group's text by brace matching, and its first line; None where the file has no such cell."""
        pattern = re.compile(rf'^[ \t]*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', re.M)
        found = list(pattern.finditer(self.text))
        if not found:
            return None
        start = found[0]
        line = self.text.count("\n", 0, start.start()) + 1
        where = f"garbled Liberty {self.path}, cell {cell}"
        if len(found) > 1:
            raise UsherError(f"{where}: the cell is defined twice, on lines {line} and "
                             f"{self.text.count(chr(10), 0, found[1].start()) + 1}")
        depth = 0
        for match in BRACE_SCAN.finditer(self.text, start.end() - 1):
            token = match.group(0)
            if token == "{":
                depth += 1
            elif token == "}":
                depth -= 1
                if depth == 0:
                    following = NEXT_TOKEN.match(self.text, match.end()).group(1)
                    if following not in ("cell", "}"):
                        end_line = self.text.count("\n", 0, match.end()) + 1
                        raise UsherError(f"{where}: the group from line {line} closes on line {end_line} and "
                                         f"'{following or 'the end of the file'}' follows, not another cell or "
                                         "the library's close")
                    return self.text[start.start():match.end()], line
        raise UsherError(f"{where}: the group from line {line} is not closed")

    def read_cell(self, cell: str) -> CellPower | None:
        from liberty.parser import parse_liberty

        cut = self.cell_text(cell)
        if cut is None:
            return None
        text, line = cut
        where = f"garbled Liberty {self.path}, cell {cell}"
        wrapped = "library (cut) {\n" + text + "\n}\n"
        try:
            library = parse_liberty(wrapped)
        except Exception as exc:
            row = getattr(exc, "line_num", None)
            if isinstance(row, int):
                token = getattr(getattr(exc, "e", None), "actual", None)
                if isinstance(token, (list, tuple)):
                    token = "".join(map(str, token))
                why = f"unexpected '{token}'" if token else "unexpected end of the group"
                # the parser counts lines from 0, and the wrapper adds one before the cell
                raise UsherError(f"{where}, near line {line + row - 1}: {why}") from None
            raise UsherError(f"{where}: {(str(exc).strip().splitlines() or [type(exc).__name__])[0]}") from None
        group = library.get_groups("cell")[0]
        if group.get_groups("cell") or any(pin.get_groups("pin") for pin in group.get_groups("pin")):
            raise UsherError(f"{where}: a group from line {line} holds another cell or pin, so a brace is missing")
        try:
            return self.cell_power(group, cell, where)
        except (KeyError, ValueError, IndexError, TypeError, AttributeError) as exc:
            raise UsherError(f"{where}: {exc}") from None

    def cell_power(self, group, cell: str, where: str) -> CellPower:
        power = CellPower(cell)
        for pin_group in group.get_groups("pin"):
            pin = str(pin_group.args[0]).strip('"')
            for internal in pin_group.get_groups("internal_power"):
                related = internal.get("related_pin")
                related = str(related).strip('"') if related is not None else ""
                when = internal.get("when")
                place = f"{where}, pin {pin}" + (f", related_pin {related}" if related else "")
                when = parse_when(str(when).strip('"'), place) if when is not None else ()
                tables = {}
                for name in ("rise_power", "fall_power"):
                    found = internal.get_groups(name)
                    if len(found) != 1:
                        raise UsherError(f"{place}: {len(found) or 'no'} {name} tables, not one")
                    tables[name] = self.table(found[0], not related, f"{place}, {name}")
                entry = PowerGroup(pin, related, when, tables["rise_power"], tables["fall_power"])
                if related:
                    if entry.key in power.arcs:
                        raise UsherError(f"{place}: arc {entry.name} has two internal_power groups")
                    power.arcs[entry.key] = entry
                else:
                    power.pins.setdefault(pin, []).append(entry)
        return power

    def table(self, group, on_input: bool, where: str) -> Table:
        template = str(group.args[0]).strip('"') if group.args else ""
        expected = PIN_VARIABLES if on_input else ARC_VARIABLES
        if template not in self.templates:
            raise UsherError(f"{where}: power_lut_template '{template}' is not in the header")
        if self.templates[template] != expected:
            raise UsherError(f"{where}: template '{template}' has variables {', '.join(self.templates[template])}, "
                             f"not {', '.join(expected)}")
        if group.get("index_1") is None or (not on_input and group.get("index_2") is None):
            raise UsherError(f"{where}: the table has no index of its own")
        try:
            slews = numbers(group["index_1"])
            loads = numbers(group["index_2"]) if not on_input else ()
            flat = numbers(group["values"])
        except ValueError as exc:
            raise UsherError(f"{where}: {exc}") from None
        shape = (len(slews), len(loads)) if loads else (len(slews),)
        if len(flat) != math.prod(shape) or len(slews) < 2 or (not on_input and len(loads) < 2):
            raise UsherError(f"{where}: {len(flat)} values for an index of {' x '.join(map(str, shape))}")
        for label, index in (("index_1", slews), ("index_2", loads)):
            if any(b <= a for a, b in zip(index, index[1:])):
                raise UsherError(f"{where}: {label} does not rise")
        if not all(math.isfinite(value) for value in (*slews, *loads, *flat)):
            raise UsherError(f"{where}: the table holds a non-finite entry")
        return Table(tuple(value * self.slew_ps for value in slews), tuple(value * self.load_ff for value in loads),
                     np.array(flat, dtype=float).reshape(shape) * self.energy_fj)


def read_library(path: Path, cells=None) -> Library:
    """The internal_power of the named cells, or of every cell of the file; a named cell it lacks is left out."""
    reader = Reader(path)
    names = reader.cell_names() if cells is None else list(cells)
    found = {}
    for cell in names:
        power = reader.read_cell(cell)
        if power is not None:
            found[cell] = power
    return Library(reader.path, found)
