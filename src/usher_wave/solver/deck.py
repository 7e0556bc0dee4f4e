"""The line decks that ngspice runs, read into the solver's elements."""
from __future__ import annotations

import ast
import math
import numbers
import operator
import re

from . import elements
from .elements import GROUND, DeckError

SUBSET = "R, C, L, V, T, O with an LTRA model, X of characterised cells"

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
_MANTISSA = r"(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?"
_NUMBER = re.compile(rf"([+-]?{_MANTISSA})(meg|mil|[tgkmunpf])?[a-z]*")
_NUMBER_IN_EXPRESSION = re.compile(rf"(?<![\w.])({_MANTISSA})(meg|mil|[tgkmunpf])?(?![\w.])")
_NAME = re.compile(r"[a-z_][a-z0-9_]*")
_NODE = re.compile(r"[^=(){},]+")
_INLINE_COMMENT = re.compile(r"(?:^|\s)[$;].*")

_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
              ast.Pow: operator.pow}
_FUNCTIONS = {"sqrt": (math.sqrt, 1), "abs": (abs, 1), "min": (min, 2), "max": (max, 2), "exp": (math.exp, 1),
              "log": (math.log, 1)}

_LINE_KEYS = {"z0", "td", "rel", "abs"}
_LTRA_KEYS = {"r", "g", "l", "c", "len", "rel", "abs"}


class _Bad(Exception):
    """A fault in one statement, given its line number by the reader."""


def read_deck(text: str, source: str = "deck", params: dict | None = None, cells=()) -> elements.Deck:
    """The deck's elements, parameters and dot lines, with params overriding .param values as alterparam does."""
    return _Reader(source, cells).read(text, params or {})


def _spice_number(text: str) -> float:
    """A plain SPICE number with an optional scale suffix and unit letters (2.5p, 1meg, 10ff)."""
    match = _NUMBER.fullmatch(text.lower())
    if not match:
        raise _Bad(f"'{text}' is not a number")
    value = float(match.group(1)) * _SCALE.get(match.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise _Bad(f"'{text}' is not finite")
    return value


def _evaluate(expression: str, lookup) -> float:
    """A brace expression over numbers and parameters, walked over a whitelist of ast nodes."""
    text = _NUMBER_IN_EXPRESSION.sub(_plain_number, expression.lower()).replace("^", "**").strip()
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise _Bad(f"cannot read the expression {{{expression}}}") from None
    try:
        value = _node(tree.body, lookup)
    except ZeroDivisionError:
        raise _Bad(f"division by zero in {{{expression}}}") from None
    except (ArithmeticError, ValueError):
        raise _Bad(f"{{{expression}}} has no finite real value") from None
    if not math.isfinite(value):
        raise _Bad(f"{{{expression}}} has no finite real value")
    return value


def _plain_number(match) -> str:
    return repr(_spice_number(match.group(0)))


def _real(value):
    if isinstance(value, complex):
        raise ValueError("complex result")
    return value


def _node(node, lookup) -> float:
    if isinstance(node, ast.Constant) and type(node.value) in (int, float):
        return float(node.value)
    if isinstance(node, ast.Name):
        return lookup(node.id)
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        operand = _node(node.operand, lookup)
        return -operand if isinstance(node.op, ast.USub) else operand
    if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
        return _real(_OPERATORS[type(node.op)](_node(node.left, lookup), _node(node.right, lookup)))
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
        if node.func.id not in _FUNCTIONS:
            raise _Bad(f"unknown function {node.func.id}; known: {', '.join(_FUNCTIONS)}")
        function, count = _FUNCTIONS[node.func.id]
        if len(node.args) != count:
            raise _Bad(f"{node.func.id} takes {count} argument{'s' if count > 1 else ''}, not {len(node.args)}")
        return _real(float(function(*(_node(argument, lookup) for argument in node.args))))
    raise _Bad(f"'{ast.unparse(node)}' is outside the expressions the solver reads (numbers, parameters, "
               f"+ - * / ** ^, {', '.join(_FUNCTIONS)})")


def _split(text: str, commas: bool = False) -> list[str]:
    """Tokens split at blanks (and commas) outside parentheses and braces."""
    tokens, current, closers = [], [], []
    for char in text:
        if char in "({":
            closers.append(")" if char == "(" else "}")
        elif char in ")}":
            if not closers or closers.pop() != char:
                raise _Bad(f"unbalanced '{char}'")
        elif not closers and (char.isspace() or (commas and char == ",")):
            if current:
                tokens.append("".join(current))
                current = []
            continue
        current.append(char)
    if closers:
        raise _Bad(f"'{'(' if closers[-1] == ')' else '{'}' is not closed")
    if current:
        tokens.append("".join(current))
    return tokens


def _statements(text: str, source: str) -> tuple[str, list]:
    """The title and the (first line number, text) of every statement up to .end, continuations joined."""
    if not text.strip():
        raise DeckError(f"{source}: empty deck, not even a title line")
    # split at line ends only, because str.splitlines also breaks at form feeds and would shift line numbers
    lines = re.split(r"\r\n|\r|\n", text)
    found = []
    for number, raw in enumerate(lines[1:], start=2):
        if raw.lstrip().startswith("*"):
            continue
        line = _INLINE_COMMENT.sub("", raw).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not found:
                raise DeckError(f"{source} line {number}: a continuation line with no statement above it")
            found[-1][1] += " " + line[1:]
            continue
        if line.split()[0].lower() == ".end":
            break
        found.append([number, line])
    return lines[0], found


def _keyed(tokens: list[str], allowed: set, what: str) -> dict:
    values = {}
    for token in tokens:
        key, equals, value = token.partition("=")
        if not equals or not value:
            raise _Bad(f"'{token}' is not KEY=value on {what}")
        if key not in allowed:
            raise _Bad(f"{what} takes {', '.join(sorted(allowed)).upper()}, not {key.upper()}")
        if key in values:
            raise _Bad(f"{key.upper()} is given twice on {what}")
        values[key] = value
    return values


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
        return DeckError(f"{self.source} line {number}: {message}")

    def read(self, text: str, overrides: dict) -> elements.Deck:
        title, found = _statements(text, self.source)
        parsed = []
        for number, line in found:
            try:
                parsed.append((number, line, _split(re.sub(r"\s*=\s*", "=", line.lower()))))
            except _Bad as exc:
                raise self.fail(number, str(exc)) from None

        # parameters, then models, then the rest in deck order
        self.read_params([item for item in parsed if item[2][0] == ".param"], overrides)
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
        except _Bad as exc:
            raise self.fail(number, str(exc)) from None

    def value(self, token: str) -> float:
        if token.startswith("{") and token.endswith("}"):
            return _evaluate(token[1:-1], self.lookup)
        return _spice_number(token)

    def lookup(self, name: str) -> float:
        if name not in self.params:
            raise _Bad(f"unknown parameter {name}")
        return self.params[name]

    def read_params(self, found: list, overrides: dict):
        definitions = {}
        for number, _, tokens in found:
            if len(tokens) < 2:
                raise self.fail(number, ".param names no parameter")
            for token in tokens[1:]:
                name, equals, value = token.partition("=")
                if not equals or not value or not _NAME.fullmatch(name):
                    raise self.fail(number, f"'{token}' is not name=value")
                if name in definitions:
                    raise self.fail(number, f"parameter {name} is already set on line {definitions[name][1]}")
                definitions[name] = (value, number)

        for name, value in overrides.items():
            key = str(name).lower()
            if key not in definitions:
                raise DeckError(f"{self.source}: the override {name} names no .param of the deck; it has "
                                f"{', '.join(sorted(definitions)) or 'none'}")
            self.params[key] = self.override(name, value)

        pending = []

        def resolve(name: str) -> float:
            if name in self.params:
                return self.params[name]
            if name not in definitions:
                raise _Bad(f"unknown parameter {name}")
            value, number = definitions[name]
            if name in pending:
                loop = " -> ".join(pending[pending.index(name):] + [name])
                raise self.fail(number, f"parameters depend on each other in a loop: {loop}")
            pending.append(name)
            try:
                result = _evaluate(value[1:-1], resolve) if value.startswith("{") and value.endswith("}") \
                    else _spice_number(value)
            except _Bad as exc:
                raise self.fail(number, f"parameter {name}: {exc}") from None
            pending.pop()
            self.params[name] = result
            return result

        for name in definitions:
            resolve(name)
        self.params = {name: self.params[name] for name in definitions}

    def override(self, name, value) -> float:
        try:
            if isinstance(value, str):
                return _spice_number(value)
            if isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value):
                return float(value)
        except _Bad:
            pass
        raise DeckError(f"{self.source}: the override {name}={value!r} is not a finite number")

    def read_model(self, tokens: list[str]):
        if len(tokens) < 3:
            raise _Bad(".model needs a name and a type")
        name = tokens[1]
        match = re.fullmatch(r"([a-z]\w*)\s*(?:\((.*)\))?(.*)", " ".join(tokens[2:]))
        if not match or (match.group(2) is not None and match.group(3).strip()):
            raise _Bad(f"cannot read the model type and parameters of {name}")
        kind = match.group(1)
        if kind != "ltra":
            raise _Bad(f"model {name} is of type {kind.upper()}; the solver reads LTRA models only")
        if name in self.models:
            raise _Bad(f"model {name} is already defined")
        text = match.group(2) if match.group(2) is not None else match.group(3)
        given = {key: self.value(value) for key, value in _keyed(_split(text, commas=True), _LTRA_KEYS,
                                                                  f"LTRA model {name}").items()}
        for key in ("r", "g"):
            if given.get(key, 0.0) != 0.0:
                raise _Bad(f"{key.upper()}={given[key]:g} in model {name} makes the line lossy; the solver's lines "
                           "are lossless (R=0 G=0)")
        for key in ("l", "c", "len"):
            if key not in given:
                raise _Bad(f"LTRA model {name} gives no {key.upper()}")
            if given[key] <= 0:
                raise _Bad(f"{key.upper()}={given[key]:g} in model {name} must be positive")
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
            raise _Bad(f"{first} is outside the solver's subset ({SUBSET})")
        if first in self.names:
            raise _Bad(f"element {first} is already defined on line {self.names[first]}")
        self.names[first] = number
        self.elements.append(readers[kind](number, tokens))

    def nodes(self, tokens: list[str]) -> tuple:
        for token in tokens:
            if not _NODE.fullmatch(token):
                raise _Bad(f"'{token}' is not a node name")
        return tuple(GROUND if token == "gnd" else token for token in tokens)

    def read_passive(self, number: int, tokens: list[str]):
        name = tokens[0]
        if len(tokens) != 4:
            raise _Bad(f"{name} needs two nodes and a value, as {name} a b value")
        a, b = self.nodes(tokens[1:3])
        value = self.value(tokens[3])
        if name[0] == "c":
            if value < 0:
                raise _Bad(f"{name} has a negative capacitance {value:g} F")
            return elements.Capacitor(name, a, b, value, number)
        if value <= 0:
            raise _Bad(f"{name} must be positive, not {value:g}")
        if name[0] == "r":
            return elements.Resistor(name, a, b, value, number)
        return elements.Inductor(name, a, b, value, number)

    def read_source(self, number: int, tokens: list[str]):
        name = tokens[0]
        if len(tokens) < 4:
            raise _Bad(f"{name} needs two nodes and a value")
        plus, minus = self.nodes(tokens[1:3])
        rest = tokens[3:]
        if len(rest) == 1 and not rest[0].startswith(("pulse", "pwl")):
            return elements.VoltageSource(name, plus, minus, elements.Dc(self.value(rest[0])), number)
        if len(rest) == 2 and rest[0] == "dc":
            return elements.VoltageSource(name, plus, minus, elements.Dc(self.value(rest[1])), number)
        match = re.fullmatch(r"(pulse|pwl)\s*\((.*)\)", " ".join(rest))
        if not match:
            raise _Bad(f"{name} takes a value, DC value, PULSE(...) or PWL(...), not '{' '.join(rest)}'")
        arguments = [self.value(token) for token in _split(match.group(2), commas=True)]
        waveform = self.pulse(name, arguments) if match.group(1) == "pulse" else self.pwl(name, arguments)
        return elements.VoltageSource(name, plus, minus, waveform, number)

    def pulse(self, name: str, arguments: list[float]) -> elements.Pulse:
        if not 2 <= len(arguments) <= 7:
            raise _Bad(f"PULSE of {name} takes 2 to 7 values (v1 v2 td tr tf pw per), not {len(arguments)}")
        v1, v2, delay, rise, fall, width, period = arguments + [0.0] * (7 - len(arguments))
        # ngspice takes the .tran step for a missing or zero rise or fall, and this deck carries no .tran
        if rise <= 0 or fall <= 0:
            raise _Bad(f"PULSE of {name} needs positive rise and fall times")
        if width < 0 or period < 0:
            raise _Bad(f"PULSE of {name} has a negative width or period")
        # a zero or missing width holds v2 to the end of the run, as in ngspice
        return elements.Pulse(v1, v2, delay, rise, fall, width if width > 0 else math.inf, period)

    def pwl(self, name: str, arguments: list[float]) -> elements.Pwl:
        if not arguments or len(arguments) % 2:
            raise _Bad(f"PWL of {name} needs time and value pairs, not {len(arguments)} values")
        times, volts = tuple(arguments[0::2]), tuple(arguments[1::2])
        if any(later < earlier for earlier, later in zip(times, times[1:])):
            raise _Bad(f"PWL of {name} has times that go backwards")
        return elements.Pwl(times, volts)

    def read_tline(self, number: int, tokens: list[str]):
        name = tokens[0]
        if len(tokens) < 5:
            raise _Bad(f"{name} needs four nodes, Z0= and TD=")
        ports = self.nodes(tokens[1:5])
        given = {key: self.value(value) for key, value in _keyed(tokens[5:], _LINE_KEYS, name).items()}
        for key in ("z0", "td"):
            if key not in given:
                raise _Bad(f"{name} gives no {key.upper()}; the solver reads a T line by Z0 and TD only")
            if given[key] <= 0:
                raise _Bad(f"{key.upper()}={given[key]:g} on {name} must be positive")
        return elements.TLine(name, *ports, given["z0"], given["td"], number)

    def read_ltra(self, number: int, tokens: list[str]):
        name = tokens[0]
        if len(tokens) != 6:
            raise _Bad(f"{name} needs four nodes and an LTRA model, as {name} a+ a- b+ b- model")
        ports = self.nodes(tokens[1:5])
        if tokens[5] not in self.models:
            raise _Bad(f"{name} names model {tokens[5]}, which the deck does not define as LTRA")
        return elements.LosslessLine(name, *ports, *self.models[tokens[5]], number)

    def read_instance(self, number: int, tokens: list[str]):
        name = tokens[0]
        if any("=" in token for token in tokens):
            raise _Bad(f"{name} has parameters; an X line of a characterised cell takes none")
        if len(tokens) < 3:
            raise _Bad(f"{name} needs nodes and a cell")
        if tokens[-1] not in self.cells:
            known = ", ".join(sorted(self.cells.values())) or "none"
            raise _Bad(f"{name} instantiates {tokens[-1]}, which has no fitted driver; known cells: {known}")
        return elements.Instance(name, self.nodes(tokens[1:-1]), self.cells[tokens[-1]], number)

    def read_dot(self, line: str, tokens: list[str]):
        keyword, arguments = tokens[0], tokens[1:]
        if keyword == ".ic":
            for token in arguments:
                match = re.fullmatch(r"v\(([^()=]+)\)=(.+)", token)
                if not match:
                    raise _Bad(f"'{token}' is not v(node)=value")
                node = self.nodes([match.group(1)])[0]
                if node == GROUND or node in self.ic:
                    raise _Bad(f".ic sets {'ground' if node == GROUND else node + ' twice'}")
                self.ic[node] = self.value(match.group(2))
        elif keyword == ".temp":
            if len(arguments) != 1 or self.temp_c is not None:
                raise _Bad(".temp takes one value and appears once")
            self.temp_c = self.value(arguments[0])
        elif keyword == ".lib":
            written = _split(line)[1:]
            if len(written) != 2:
                raise _Bad(".lib takes a path and a section")
            self.libs.append((written[0].strip("\"'"), written[1]))
        elif keyword in (".include", ".inc"):
            written = _split(line)[1:]
            if len(written) != 1:
                raise _Bad(f"{keyword} takes one path")
            self.includes.append(written[0].strip("\"'"))
        elif keyword in (".option", ".options", ".opt"):
            self.options.append(line.split(None, 1)[1] if arguments else "")
        elif keyword == ".save":
            if not arguments:
                raise _Bad(".save names no vector")
            self.saves.extend(arguments)
        else:
            raise _Bad(f"{keyword} is outside the solver's subset (.param, .ic, .temp, .lib, .include, .option, "
                       ".save, .model LTRA, .end)")
