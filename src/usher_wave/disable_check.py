"""The three_state_disable arc of a written Liberty against a deck and measurement of its own in ngspice."""
from __future__ import annotations

import math
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .files import write_atomic
from .kit import UsherError, get_corner, get_kit
from .spice.session import OPTIONS_FILE, render

BOUND_PCT = 10.0
PORTS = ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z")
T_FIRST_PS = 100.0
# slow inputs take the 1->Z delay through zero, where a relative difference grows without bound; 10 % of the
# floor is 2 ps, the least bound of signoff's own arc checks
DELAY_FLOOR_S = 20e-12
# Z's own capacitance is not known to the deck, so the stop time allows 10 fF beside the table load
Z_ALLOWANCE_FF = 10.0
FIGURE_NAMES = ("zh_before_v", "zl_before_v", "fall_delay_s", "rise_delay_s")
FAILURE = re.compile(r"\berror\b|failed|timestep too small|singular matrix|aborted|could not find|unknown subckt|"
                     r"unknown model|iteration limit|no such vector", re.I)
# a gmin or source stepping that gives way to the next method is not a failed run
BENIGN = re.compile(r"warning:.*(gmin|source) stepping", re.I)
TIME_UNITS_S = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
CAP_UNITS_F = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


@dataclass
class Group:
    kind: str
    names: tuple
    line: int
    attributes: list = field(default_factory=list)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    comments: list = field(default_factory=list)

    def title(self) -> str:
        return f"{self.kind} ({', '.join(self.names)})"

    def children(self, kind: str) -> list:
        return [group for group in self.groups if group.kind == kind]

    def attribute(self, name: str, where: str) -> str:
        found = [value for key, value in self.attributes if key == name]
        if len(found) != 1:
            raise UsherError(f"{where}: {self.title()} has {len(found) or 'no'} {name} attribute"
                               f"{'s' if len(found) > 1 else ''}, not one")
        return found[0]

    def complex_attribute(self, name: str, where: str) -> list:
        found = [values for key, values in self.complex if key == name]
        if len(found) != 1:
            raise UsherError(f"{where}: {self.title()} has {len(found) or 'no'} {name} attribute"
                               f"{'s' if len(found) > 1 else ''}, not one")
        return found[0]


TOKEN = re.compile(r'(?P<space>(?:\s|\\\r?\n)+)|/\*(?P<comment>.*?)\*/|"(?P<string>[^"]*)"|(?P<mark>[(){};:,])|'
                   r'(?P<word>(?:[^\s(){};:,"\\/]|/(?!\*))+)', re.S)


def tokens(text: str, where: str) -> list[tuple]:
    """(kind, text, line) for every comment, string, mark and word."""
    found = []
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise UsherError(f"{where}: line {line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind != "space":
            value = match.group(kind)
            if kind == "string":
                value = re.sub(r"\\\r?\n", "", value)
            found.append((kind, value, line))
        line += match.group(0).count("\n")
        position = match.end()
    return found


class Parser:
    def __init__(self, items: list[tuple], where: str):
        self.items = items
        self.index = 0
        self.where = where

    def fail(self, message: str, line: int | None = None):
        if line is None:
            line = self.items[min(self.index, len(self.items) - 1)][2] if self.items else 1
        raise UsherError(f"{self.where}: line {line}: {message}")

    def peek(self) -> tuple | None:
        return self.items[self.index] if self.index < len(self.items) else None

    def take(self) -> tuple:
        item = self.peek()
        if item is None:
            self.fail("the file ends inside a group or statement")
        self.index += 1
        return item

    def body(self, group: Group) -> None:
        while True:
            item = self.peek()
            if item is None:
                if group.kind:
                    self.fail(f"{group.title()} from line {group.line} is not closed")
                return
            kind, value, line = item
            if kind == "comment":
                group.comments.append(value.strip())
                self.index += 1
            elif kind == "mark" and value == "}":
                if not group.kind:
                    self.fail("'}' closes no group", line)
                self.index += 1
                return
            elif kind == "mark" and value == ";":
                self.index += 1
            elif kind == "word":
                self.statement(group)
            else:
                self.fail(f"expected an attribute or a group, found {value!r}", line)

    def statement(self, group: Group) -> None:
        _, name, line = self.take()
        kind, value, mark_line = self.take()
        if kind == "mark" and value == ":":
            kind, value, value_line = self.take()
            if kind not in ("word", "string"):
                self.fail(f"attribute {name} has no value", value_line)
            group.attributes.append((name, value))
            return
        if kind != "mark" or value != "(":
            self.fail(f"expected ':' or '(' after {name}, found {value!r}", mark_line)
        arguments = []
        while True:
            kind, value, argument_line = self.take()
            if kind == "mark" and value == ")":
                break
            if kind not in ("word", "string"):
                self.fail(f"{name} (...) holds {value!r}", argument_line)
            arguments.append(value)
            kind, value, argument_line = self.take()
            if kind == "mark" and value == ")":
                break
            if kind != "mark" or value != ",":
                self.fail(f"{name} (...) holds {value!r} where ',' or ')' belongs", argument_line)
        item = self.peek()
        if item is not None and item[0] == "mark" and item[1] == "{":
            self.index += 1
            child = Group(name, tuple(arguments), line)
            self.body(child)
            group.groups.append(child)
        else:
            group.complex.append((name, arguments))


def read_liberty(path: Path) -> Group:
    """The one library group of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise UsherError(f"Liberty file not found: {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError as exc:
        raise UsherError(f"{path} is not text (byte {exc.start} is not UTF-8)") from None
    top = Group("", (), 0)
    Parser(tokens(text, str(path)), str(path)).body(top)
    libraries = top.children("library")
    if len(libraries) != 1:
        raise UsherError(f"{path}: {len(libraries)} library groups, not one")
    return libraries[0]


def number(text: str, what: str, where: str, positive: bool = False) -> float:
    try:
        value = float(text)
    except ValueError:
        raise UsherError(f"{where}: {what} is {text!r}, not a number") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise UsherError(f"{where}: {what} is {text}, not a {'positive' if positive else 'finite'} number")
    return value


def numbers(text: str, what: str, where: str, positive: bool = False) -> list[float]:
    return [number(part.strip(), what, where, positive) for part in text.split(",")]


@dataclass(frozen=True)
class DisableArc:
    """A three_state_disable arc in seconds, farads and volts, with the library's ramp over slew."""

    cell: str
    pin: str
    related_pin: str
    r_pull_ohm: float
    slews_s: tuple
    loads_f: tuple
    rise_s: tuple
    fall_s: tuple
    vdd_v: float
    ramp_over_slew: float


def time_unit_s(library: Group, where: str) -> float:
    text = library.attribute("time_unit", where)
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*(fs|ps|ns|us|ms|s)\s*", text)
    if not match:
        raise UsherError(f"{where}: time_unit {text!r} is not of the form N followed by fs, ps, ns, us, ms or s")
    return number(match.group(1), "time_unit", where, positive=True) * TIME_UNITS_S[match.group(2)]


def cap_unit_f(library: Group, where: str) -> float:
    arguments = library.complex_attribute("capacitive_load_unit", where)
    if len(arguments) != 2 or arguments[1].lower() not in CAP_UNITS_F:
        raise UsherError(f"{where}: capacitive_load_unit ({', '.join(arguments)}) is not (N, ff|pf|nf)")
    return number(arguments[0], "capacitive_load_unit", where, positive=True) * CAP_UNITS_F[arguments[1].lower()]


def ramp_over_slew(library: Group, where: str) -> float:
    """Full 0-100 % ramp over slew for a rising input, from the slew thresholds and the derate."""
    lower = number(library.attribute("slew_lower_threshold_pct_rise", where), "slew_lower_threshold_pct_rise", where)
    upper = number(library.attribute("slew_upper_threshold_pct_rise", where), "slew_upper_threshold_pct_rise", where)
    derate = number(library.attribute("slew_derate_from_library", where), "slew_derate_from_library", where,
                    positive=True)
    if not 0 <= lower < upper <= 100:
        raise UsherError(f"{where}: slew thresholds {lower} and {upper} % do not rise within 0 to 100 %")
    return derate / ((upper - lower) / 100.0)


def table(timing: Group, name: str, where: str) -> tuple[list, list, list]:
    """index_1, index_2 and values (rows over index_1) of one table of a timing group."""
    tables = timing.children(name)
    if len(tables) != 1:
        raise UsherError(f"{where}: the three_state_disable timing has {len(tables) or 'no'} {name} tables, not one")
    found = tables[0]
    place = f"{where}: {name}"
    index_1 = numbers(",".join(found.complex_attribute("index_1", place)), "an index_1 entry", place, positive=True)
    index_2 = numbers(",".join(found.complex_attribute("index_2", place)), "an index_2 entry", place, positive=True)
    for label, index in (("index_1", index_1), ("index_2", index_2)):
        if any(b <= a for a, b in zip(index, index[1:])):
            raise UsherError(f"{place}: {label} does not rise")
    rows = found.complex_attribute("values", place)
    if len(rows) != len(index_1):
        raise UsherError(f"{place}: {len(rows)} rows of values against {len(index_1)} entries of index_1")
    values = []
    for row_number, row in enumerate(rows, 1):
        entries = numbers(row, f"an entry of row {row_number}", place)
        if len(entries) != len(index_2):
            raise UsherError(f"{place}: row {row_number} has {len(entries)} values against {len(index_2)} "
                               "entries of index_2")
        values.append(entries)
    return index_1, index_2, values


def own_capacitance(pin: Group, edge: str, where: str) -> float:
    """A three-state pin's capacitance of one edge, as OpenSTA adds it to the net: {edge}_capacitance, else
    capacitance."""
    for name in (f"{edge}_capacitance", "capacitance"):
        if any(key == name for key, _ in pin.attributes):
            return number(pin.attribute(name, where), name, where, positive=True)
    raise UsherError(f"{where}: pin {pin.names[0]} has no capacitance, which a three-state output's tables are "
                     "indexed beside")


def pull_resistance_ohm(timing: Group, where: str) -> float:
    found = [match.group(1) for comment in timing.comments
             if (match := re.fullmatch(r"r_pull_ohm\s*:\s*(\S+)", comment))]
    if len(found) != 1:
        raise UsherError(f"{where}: the three_state_disable timing has {len(found) or 'no'} r_pull_ohm comments, "
                           "not one")
    return number(found[0], "r_pull_ohm", where, positive=True)


def disable_arc(library: Group, cell: str, where: str) -> DisableArc:
    cells = [group for group in library.children("cell") if group.names and group.names[0] == cell]
    if len(cells) != 1:
        raise UsherError(f"{where}: {len(cells) or 'no'} cell groups named {cell}, not one")
    timings = [(pin, timing) for pin in cells[0].children("pin") for timing in pin.children("timing")
               if ("timing_type", "three_state_disable") in timing.attributes]
    if len(timings) != 1:
        raise UsherError(f"{where}: cell {cell} has {len(timings) or 'no'} three_state_disable arcs, not one")
    pin, timing = timings[0]
    if len(pin.names) != 1:
        raise UsherError(f"{where}: the pin of {cell}'s three_state_disable arc has {len(pin.names)} names, not one")
    place = f"{where}: cell {cell} pin {pin.names[0]}"
    related_pin = timing.attribute("related_pin", place)
    function = pin.attribute("function", place)
    if function.replace(" ", "").strip("()") != "A":
        raise UsherError(f"{place}: function {function!r} is not A, the buffer that the disable deck drives")

    scale_s, scale_f = time_unit_s(library, where), cap_unit_f(library, where)
    rise = table(timing, "cell_rise", place)
    fall = table(timing, "cell_fall", place)
    # index_2 is the whole net, so each edge's own capacitance comes off to give the load on Z
    rise_loads = [value - own_capacitance(pin, "rise", place) for value in rise[1]]
    fall_loads = [value - own_capacitance(pin, "fall", place) for value in fall[1]]
    if rise[0] != fall[0] or not all(math.isclose(a, b, rel_tol=1e-5) for a, b in zip(rise_loads, fall_loads)):
        raise UsherError(f"{place}: cell_rise and cell_fall of the three_state_disable arc have different indices "
                         f"once {pin.names[0]}'s own capacitance of each edge is taken off index_2")
    if rise_loads[0] <= 0:
        raise UsherError(f"{place}: index_2 of cell_rise starts at {rise[1][0]:g}, not above "
                         f"{pin.names[0]}'s own capacitance")
    return DisableArc(
        cell=cell, pin=pin.names[0], related_pin=related_pin, r_pull_ohm=pull_resistance_ohm(timing, place),
        slews_s=tuple(value * scale_s for value in rise[0]), loads_f=tuple(value * scale_f for value in rise_loads),
        rise_s=tuple(tuple(value * scale_s for value in row) for row in rise[2]),
        fall_s=tuple(tuple(value * scale_s for value in row) for row in fall[2]),
        vdd_v=number(library.attribute("nom_voltage", where), "nom_voltage", where, positive=True),
        ramp_over_slew=ramp_over_slew(library, where))


def edge_difference(rise_s: float, fall_s: float) -> float:
    """How far apart the two edges are, relative to the smaller."""
    return abs(rise_s - fall_s) / min(rise_s, fall_s)


def pick_point(rise_s, fall_s) -> tuple[int, int]:
    """The grid point whose two library edges differ the most relative to the smaller, over the points where both
    are at least DELAY_FLOOR_S; the first in row order of equal ones."""
    found, largest = None, -1.0
    for row, (rise_row, fall_row) in enumerate(zip(rise_s, fall_s)):
        for column, (rise, fall) in enumerate(zip(rise_row, fall_row)):
            if min(rise, fall) >= DELAY_FLOOR_S and edge_difference(rise, fall) > largest:
                found, largest = (row, column), edge_difference(rise, fall)
    if found is None:
        raise UsherError(f"no grid point of the three_state_disable arc has both delays at least "
                         f"{DELAY_FLOOR_S * 1e12:g} ps")
    return found


def error_pct(library_s: float, ngspice_s: float) -> float:
    return 100.0 * (library_s - ngspice_s) / ngspice_s


def disable_figures(library_rise_s: float, library_fall_s: float, ngspice_rise_s: float,
                    ngspice_fall_s: float) -> dict:
    for value in (library_rise_s, library_fall_s, ngspice_rise_s, ngspice_fall_s):
        if not math.isfinite(value):
            raise UsherError(f"a disable delay is {value}, not a finite number")
    if ngspice_rise_s <= 0 or ngspice_fall_s <= 0:
        raise UsherError(f"ngspice's disable delays {ngspice_rise_s:.4g} s (0->Z) and {ngspice_fall_s:.4g} s (1->Z) "
                         "must both be positive")
    rise_pct = error_pct(library_rise_s, ngspice_rise_s)
    fall_pct = error_pct(library_fall_s, ngspice_fall_s)
    return {
        "disable_rise_error_pct": rise_pct,
        "disable_fall_error_pct": fall_pct,
        "disable_error_over_bound": max(abs(rise_pct), abs(fall_pct)) / BOUND_PCT,
        "edge_difference_pct": 100.0 * edge_difference(ngspice_rise_s, ngspice_fall_s),
    }


def deck_values(arc: DisableArc, slew_s: float, load_f: float, netlist: Path, models: Path, section: str,
                corner: str, temp_c: float) -> dict:
    slew_ps, load_ff = slew_s * 1e12, load_f * 1e15
    ramp_ps = slew_ps * arc.ramp_over_slew
    rc_ps = arc.r_pull_ohm * (load_ff + Z_ALLOWANCE_FF) * 1e-3
    # ngspice 45 stopped with "timestep too small" at stop times of 3256.5 and 3257.5 ps, so the stop time is
    # rounded up to 10 ps, which ran
    t_stop_ps = 10.0 * math.ceil((T_FIRST_PS + ramp_ps + 500.0 + 1.5 * rc_ps) / 10.0)
    return dict(cell=arc.cell, corner=corner, models=models, section=section, options=OPTIONS_FILE,
                netlist=Path(netlist).resolve(), temp_c=f"{temp_c:g}", vdd_v=f"{arc.vdd_v:g}",
                slew_ps=f"{slew_ps:.10g}", ramp_over_slew=repr(arc.ramp_over_slew), load_ff=f"{load_ff:.10g}",
                r_pull_ohm=f"{arc.r_pull_ohm:g}", t_first_ps=f"{T_FIRST_PS:g}", t_step_ps="1",
                t_stop_ps=f"{t_stop_ps:g}",
                t_max_step_ps=f"{min(1.0, max(0.1, min(ramp_ps / 20.0, rc_ps / 50.0))):.6g}")


def deck_results(output: str, deck: Path, log: Path, names: tuple = FIGURE_NAMES) -> dict:
    """The printed measures of a batch run's output; any error line or a missing value fails."""
    bad = [line.strip() for line in output.splitlines() if FAILURE.search(line) and not BENIGN.search(line)]
    if bad:
        measure = re.match(r"meas tran (\w+) .*failed!$", bad[0])
        if measure:
            raise UsherError(f"ngspice's measure {measure.group(1)} found no crossing before the stop time of "
                             f"{deck} (log {log})")
        raise UsherError(f"ngspice failed on {deck}: {bad[0]} (log {log})")
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{name}\s*=\s*(\S+)", output, re.M)
        if len(values) != 1:
            raise UsherError(f"ngspice printed {len(values) or 'no'} {name} for {deck}, not one (log {log})")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise UsherError(f"ngspice printed {name} = {values[0]!r} for {deck} (log {log})") from None
        if not math.isfinite(found[name]):
            raise UsherError(f"ngspice printed {name} = {values[0]} for {deck} (log {log})")
    return found


def run_deck(values: dict, run_dir: Path, timeout_s: float = 600.0) -> dict:
    """Both edges of one point in `ngspice -b`: Z's levels before TE_B moved, the delays, the wall time and the
    deck's path."""
    run_dir = Path(run_dir)
    deck = write_atomic(run_dir / "disable_check.sp", render("disable_check.sp", **values))
    log = run_dir / "disable_check.log"
    log.unlink(missing_ok=True)
    start = time.perf_counter()
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=timeout_s)
    except FileNotFoundError:
        raise UsherError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise UsherError(f"ngspice ran over {timeout_s:g} s on {deck}") from None
    wall_s = time.perf_counter() - start
    output = result.stdout + result.stderr
    log.write_text(output)
    found = deck_results(output, deck, log)
    if result.returncode != 0:
        raise UsherError(f"ngspice exited {result.returncode} on {deck} (log {log})")

    vdd_v = float(values["vdd_v"])
    if found["zh_before_v"] <= vdd_v / 2 or found["zl_before_v"] >= vdd_v / 2:
        raise UsherError(f"{deck}: Z sat at {found['zh_before_v']:.3f} V with A high and {found['zl_before_v']:.3f} V "
                         "with A low before TE_B moved, so the cell did not hold Z against the pull resistor")
    return {**found, "wall_s": wall_s, "deck": deck}


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise UsherError(f"{netlist} holds no .subckt {cell}")


def extracted_netlist(out_dir: Path, cell: str, deck: str, wired: tuple = PORTS) -> Path:
    """OUT/extracted/CELL.spice, whose ports must be the ones that the deck wires."""
    netlist = Path(out_dir) / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        raise UsherError(f"no extraction of {cell} at {netlist}; `usher-wave extract {cell} -o {out_dir}` writes it")
    ports = subckt_ports(netlist, cell)
    if tuple(ports) != tuple(wired):
        raise UsherError(f"{netlist}: ports {' '.join(ports)} are not {' '.join(wired)}, which the {deck} deck wires")
    return netlist


def disable_check_command(kit_name: str, corner_name: str, liberty_path: Path, cell: str, out_dir: Path,
                          echo) -> dict:
    kit, corner = get_kit(kit_name), get_corner(corner_name)
    netlist = extracted_netlist(out_dir, cell, "disable")

    where = str(liberty_path)
    arc = disable_arc(read_liberty(liberty_path), cell, where)
    if arc.pin != "Z" or arc.related_pin != "TE_B":
        raise UsherError(f"{where}: the three_state_disable arc of {cell} runs {arc.related_pin} -> {arc.pin}, "
                         "not TE_B -> Z")
    if abs(arc.vdd_v - corner.vdd_v) > 1e-9:
        raise UsherError(f"{where}: nom_voltage {arc.vdd_v:g} differs from corner {corner.name}'s {corner.vdd_v:g} V")

    row, column = pick_point(arc.rise_s, arc.fall_s)
    slew_s, load_f = arc.slews_s[row], arc.loads_f[column]
    values = deck_values(arc, slew_s, load_f, netlist, kit.models, corner.model_section, corner.name, corner.temp_c)
    found = run_deck(values, Path(out_dir) / "disable_check" / corner.name / cell)

    library_rise_s, library_fall_s = arc.rise_s[row][column], arc.fall_s[row][column]
    figures = disable_figures(library_rise_s, library_fall_s, found["rise_delay_s"], found["fall_delay_s"])
    figures.update(slew_ps=slew_s * 1e12, load_ff=load_f * 1e15, r_pull_ohm=arc.r_pull_ohm)
    echo(f"# {cell} at {corner.name}: three_state_disable TE_B -> Z of {liberty_path}, r_pull_ohm {arc.r_pull_ohm:g}")
    echo(f"# point: row {row + 1} of index_1, column {column + 1} of index_2, where the library's edges differ the "
         f"most ({100 * edge_difference(library_rise_s, library_fall_s):.1f} % of the smaller)")
    echo(f"# Z held at {found['zh_before_v']:.4f} V (A high) and {found['zl_before_v']:.4f} V (A low) before TE_B "
         "moved")
    echo(f"# 0->Z (cell_rise): library {library_rise_s * 1e12:.2f} ps, ngspice {found['rise_delay_s'] * 1e12:.2f} ps;"
         f" 1->Z (cell_fall): library {library_fall_s * 1e12:.2f} ps, ngspice {found['fall_delay_s'] * 1e12:.2f} ps")
    echo(f"# deck {found['deck']}, ngspice {found['wall_s']:.1f} s with the model load")
    # a millionth of a percent is below what ngspice prints, and 1e-14 would look like a lost unit prefix
    for name, value in figures.items():
        echo(f"{name} = {round(value, 6) + 0.0:.6g}")
    return {"figures": figures, "ngspice": found, "point": (row, column)}
