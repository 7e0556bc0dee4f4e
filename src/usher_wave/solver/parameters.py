"""The .param values of a deck, resolved in any order, with overrides from the caller as alterparam gives them."""
from __future__ import annotations

import math
import numbers
import re

from .elements import DeckError
from .expressions import spice_number, token_value
from .statements import StatementError, line_error

_NAME = re.compile(r"[a-z_][a-z0-9_]*")


def resolve_params(found: list, overrides: dict, source: str) -> dict:
    """Every parameter's value in the order of definition, from the (line number, text, tokens) of the .param lines."""
    definitions = {}
    for number, _, tokens in found:
        if len(tokens) < 2:
            raise line_error(source, number, ".param names no parameter")
        for token in tokens[1:]:
            name, equals, value = token.partition("=")
            if not equals or not value or not _NAME.fullmatch(name):
                raise line_error(source, number, f"'{token}' is not name=value")
            if name in definitions:
                raise line_error(source, number, f"parameter {name} is already set on line {definitions[name][1]}")
            definitions[name] = (value, number)

    params = {}
    for name, value in overrides.items():
        key = str(name).lower()
        if key not in definitions:
            raise DeckError(f"{source}: the override {name} names no .param of the deck; it has "
                            f"{', '.join(sorted(definitions)) or 'none'}")
        params[key] = _override(source, name, value)

    pending = []

    def resolve(name: str) -> float:
        if name in params:
            return params[name]
        if name not in definitions:
            raise StatementError(f"unknown parameter {name}")
        value, number = definitions[name]
        if name in pending:
            loop = " -> ".join(pending[pending.index(name):] + [name])
            raise line_error(source, number, f"parameters depend on each other in a loop: {loop}")
        pending.append(name)
        try:
            result = token_value(value, resolve)
        except StatementError as exc:
            raise line_error(source, number, f"parameter {name}: {exc}") from None
        pending.pop()
        params[name] = result
        return result

    for name in definitions:
        resolve(name)
    return {name: params[name] for name in definitions}


def _override(source: str, name, value) -> float:
    try:
        if isinstance(value, str):
            return spice_number(value)
        if isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value):
            return float(value)
    except StatementError:
        pass
    raise DeckError(f"{source}: the override {name}={value!r} is not a finite number")
