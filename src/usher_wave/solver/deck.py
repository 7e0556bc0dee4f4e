"""The line decks that ngspice runs, read into the solver's elements."""
from __future__ import annotations

import math
import re

from . import elements
from .elements import GROUND, DeckError
from .expressions import token_value
from .parameters import resolve_params
from .statements import StatementError, keyed_values, line_error, read_statements, split_tokens

SUBSET = "R, C, L, V, T, O with an LTRA model, X of characterised cells"

_NODE = re.compile(r"[^=(){},]+")

_LINE_KEYS = {"z0", "td", "rel", "abs"}
_LTRA_KEYS = {"r", "g", "l", "c", "len", "rel", "abs"}


def read_deck(text: str, source: str = "deck", params: dict | None = None, cells=()) -> elements.Deck:
    """The deck's elements, parameters and dot lines, with params overriding .param values as alterparam does."""
    return _Reader(source, cells).read(text, params or {})


class _Reader:
    def __init__(self, source: str, cells):
        self.source = source
        self.cells = {cell.lower(): cell for cell in cells}
        self.params = {}
        self.models = {}
        self.elements = []
        self.names = {}
        self.ic = {}
        self.temp_c = None
        self.libs, self.includes, self.options, self.saves = [], [], [], []

    def fail(self, number: int, message: str) -> DeckError:
        return line_error(self.source, number, message)

    def read(self, text: str, overrides: dict) -> elements.Deck:
        title, found = read_statements(text, self.source)
        parsed = []
        for number, line in found:
            try:
                parsed.append((number, line, split_tokens(re.sub(r"\s*=\s*", "=", line.lower()))))
            except StatementError as exc:
                raise self.fail(number, str(exc)) from None

        # parameters, then models, then the rest in deck order
        self.params = resolve_params([item for item in parsed if item[2][0] == ".param"], overrides, self.source)
        for number, _, tokens in parsed:
            if tokens[0] == ".model":
                self.guarded(number, self.read_model, tokens)
        for number, line, tokens in parsed:
            if tokens[0] not in (".param", ".model"):
                self.guarded(number, self.read_statement, number, line, tokens)

        return elements.Deck(self.source, title, dict(self.params), tuple(self.elements), self.temp_c, dict(self.ic),
                             tuple(self.libs), tuple(self.includes), tuple(self.options), tuple(self.saves))

    def guarded(self, number: int, step, *arguments):
        try:
            step(*arguments)
        except StatementError as exc:
            raise self.fail(number, str(exc)) from None

    def value(self, token: str) -> float:
        return token_value(token, self.lookup)

    def lookup(self, name: str) -> float:
        if name not in self.params:
            raise StatementError(f"unknown parameter {name}")
        return self.params[name]

    def read_model(self, tokens: list[str]):
        if len(tokens) < 3:
            raise StatementError(".model needs a name and a type")
        name = tokens[1]
        match = re.fullmatch(r"([a-z]\w*)\s*(?:\((.*)\))?(.*)", " ".join(tokens[2:]))
        if not match or (match.group(2) is not None and match.group(3).strip()):
            raise StatementError(f"cannot read the model type and parameters of {name}")
        kind = match.group(1)
        if kind != "ltra":
            raise StatementError(f"model {name} is of type {kind.upper()}; the solver reads LTRA models only")
        if name in self.models:
            raise StatementError(f"model {name} is already defined")
        text = match.group(2) if match.group(2) is not None else match.group(3)
        written = keyed_values(split_tokens(text, commas=True), _LTRA_KEYS, f"LTRA model {name}")
        given = {key: self.value(value) for key, value in written.items()}
        for key in ("r", "g"):
            if given.get(key, 0.0) != 0.0:
                raise StatementError(f"{key.upper()}={given[key]:g} in model {name} makes the line lossy; the "
                                     "solver's lines are lossless (R=0 G=0)")
        for key in ("l", "c", "len"):
            if key not in given:
                raise StatementError(f"LTRA model {name} gives no {key.upper()}")
            if given[key] <= 0:
                raise StatementError(f"{key.upper()}={given[key]:g} in model {name} must be positive")
        self.models[name] = (given["l"], given["c"], given["len"])

    def read_statement(self, number: int, line: str, tokens: list[str]):
        first = tokens[0]
        if first.startswith("."):
            self.read_dot(line, tokens)
            return
        kind = first[0]
        readers = {"r": self.read_passive, "c": self.read_passive, "l": self.read_passive, "v": self.read_source,
                   "t": self.read_tline, "o": self.read_ltra, "x": self.read_instance}
        if kind not in readers:
            raise StatementError(f"{first} is outside the solver's subset ({SUBSET})")
        if first in self.names:
            raise StatementError(f"element {first} is already defined on line {self.names[first]}")
        self.names[first] = number
        self.elements.append(readers[kind](number, tokens))

    def nodes(self, tokens: list[str]) -> tuple:
        for token in tokens:
            if not _NODE.fullmatch(token):
                raise StatementError(f"'{token}' is not a node name")
        return tuple(GROUND if token == "gnd" else token for token in tokens)

    def read_passive(self, number: int, tokens: list[str]):
        name = tokens[0]
        if len(tokens) != 4:
            raise StatementError(f"{name} needs two nodes and a value, as {name} a b value")
        a, b = self.nodes(tokens[1:3])
        value = self.value(tokens[3])
        if name[0] == "c":
            if value < 0:
                raise StatementError(f"{name} has a negative capacitance {value:g} F")
            return elements.Capacitor(name, a, b, value, number)
        if value <= 0:
            raise StatementError(f"{name} must be positive, not {value:g}")
        if name[0] == "r":
            return elements.Resistor(name, a, b, value, number)
        return elements.Inductor(name, a, b, value, number)

    def read_source(self, number: int, tokens: list[str]):
        name = tokens[0]
        if len(tokens) < 4:
            raise StatementError(f"{name} needs two nodes and a value")
        plus, minus = self.nodes(tokens[1:3])
        rest = tokens[3:]
        if len(rest) == 1 and not rest[0].startswith(("pulse", "pwl")):
            return elements.VoltageSource(name, plus, minus, elements.Dc(self.value(rest[0])), number)
        if len(rest) == 2 and rest[0] == "dc":
            return elements.VoltageSource(name, plus, minus, elements.Dc(self.value(rest[1])), number)
        match = re.fullmatch(r"(pulse|pwl)\s*\((.*)\)", " ".join(rest))
        if not match:
            raise StatementError(f"{name} takes a value, DC value, PULSE(...) or PWL(...), not '{' '.join(rest)}'")
        arguments = [self.value(token) for token in split_tokens(match.group(2), commas=True)]
        waveform = self.pulse(name, arguments) if match.group(1) == "pulse" else self.pwl(name, arguments)
        return elements.VoltageSource(name, plus, minus, waveform, number)

    def pulse(self, name: str, arguments: list[float]) -> elements.Pulse:
        if not 2 <= len(arguments) <= 7:
            raise StatementError(f"PULSE of {name} takes 2 to 7 values (v1 v2 td tr tf pw per), not {len(arguments)}")
        v1, v2, delay, rise, fall, width, period = arguments + [0.0] * (7 - len(arguments))
        # ngspice takes the .tran step for a missing or zero rise or fall, and this deck carries no .tran
        if rise <= 0 or fall <= 0:
            raise StatementError(f"PULSE of {name} needs positive rise and fall times")
        if width < 0 or period < 0:
            raise StatementError(f"PULSE of {name} has a negative width or period")
        # a zero or missing width holds v2 to the end of the run, as in ngspice
        return elements.Pulse(v1, v2, delay, rise, fall, width if width > 0 else math.inf, period)

    def pwl(self, name: str, arguments: list[float]) -> elements.Pwl:
        if not arguments or len(arguments) % 2:
            raise StatementError(f"PWL of {name} needs time and value pairs, not {len(arguments)} values")
        times, volts = tuple(arguments[0::2]), tuple(arguments[1::2])
        if any(later < earlier for earlier, later in zip(times, times[1:])):
            raise StatementError(f"PWL of {name} has times that go backwards")
        return elements.Pwl(times, volts)

    def read_tline(self, number: int, tokens: list[str]):
        name = tokens[0]
        if len(tokens) < 5:
            raise StatementError(f"{name} needs four nodes, Z0= and TD=")
        ports = self.nodes(tokens[1:5])
        given = {key: self.value(value) for key, value in keyed_values(tokens[5:], _LINE_KEYS, name).items()}
        for key in ("z0", "td"):
            if key not in given:
                raise StatementError(f"{name} gives no {key.upper()}; the solver reads a T line by Z0 and TD only")
            if given[key] <= 0:
                raise StatementError(f"{key.upper()}={given[key]:g} on {name} must be positive")
        return elements.TLine(name, *ports, given["z0"], given["td"], number)

    def read_ltra(self, number: int, tokens: list[str]):
        name = tokens[0]
        if len(tokens) != 6:
            raise StatementError(f"{name} needs four nodes and an LTRA model, as {name} a+ a- b+ b- model")
        ports = self.nodes(tokens[1:5])
        if tokens[5] not in self.models:
            raise StatementError(f"{name} names model {tokens[5]}, which the deck does not define as LTRA")
        return elements.LosslessLine(name, *ports, *self.models[tokens[5]], number)

    def read_instance(self, number: int, tokens: list[str]):
        name = tokens[0]
        if any("=" in token for token in tokens):
            raise StatementError(f"{name} has parameters; an X line of a characterised cell takes none")
        if len(tokens) < 3:
            raise StatementError(f"{name} needs nodes and a cell")
        if tokens[-1] not in self.cells:
            known = ", ".join(sorted(self.cells.values())) or "none"
            raise StatementError(f"{name} instantiates {tokens[-1]}, which has no fitted driver; known cells: {known}")
        return elements.Instance(name, self.nodes(tokens[1:-1]), self.cells[tokens[-1]], number)

    def read_dot(self, line: str, tokens: list[str]):
        keyword, arguments = tokens[0], tokens[1:]
        if keyword == ".ic":
            for token in arguments:
                match = re.fullmatch(r"v\(([^()=]+)\)=(.+)", token)
                if not match:
                    raise StatementError(f"'{token}' is not v(node)=value")
                node = self.nodes([match.group(1)])[0]
                if node == GROUND or node in self.ic:
                    raise StatementError(f".ic sets {'ground' if node == GROUND else node + ' twice'}")
                self.ic[node] = self.value(match.group(2))
        elif keyword == ".temp":
            if len(arguments) != 1 or self.temp_c is not None:
                raise StatementError(".temp takes one value and appears once")
            self.temp_c = self.value(arguments[0])
        elif keyword == ".lib":
            written = split_tokens(line)[1:]
            if len(written) != 2:
                raise StatementError(".lib takes a path and a section")
            self.libs.append((written[0].strip("\"'"), written[1]))
        elif keyword in (".include", ".inc"):
            written = split_tokens(line)[1:]
            if len(written) != 1:
                raise StatementError(f"{keyword} takes one path")
            self.includes.append(written[0].strip("\"'"))
        elif keyword in (".option", ".options", ".opt"):
            self.options.append(line.split(None, 1)[1] if arguments else "")
        elif keyword == ".save":
            if not arguments:
                raise StatementError(".save names no vector")
            self.saves.extend(arguments)
        else:
            raise StatementError(f"{keyword} is outside the solver's subset (.param, .ic, .temp, .lib, .include, "
                                 ".option, .save, .model LTRA, .end)")
