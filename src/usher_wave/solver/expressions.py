"""SPICE numbers and the brace expressions of a deck, as floats."""
from __future__ import annotations

import ast
import math
import operator
import re

from .statements import StatementError

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
_MANTISSA = r"(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?"
_NUMBER = re.compile(rf"([+-]?{_MANTISSA})(meg|mil|[tgkmunpf])?[a-z]*")
_NUMBER_IN_EXPRESSION = re.compile(rf"(?<![\w.])({_MANTISSA})(meg|mil|[tgkmunpf])?(?![\w.])")

_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
              ast.Pow: operator.pow}
_FUNCTIONS = {"sqrt": (math.sqrt, 1), "abs": (abs, 1), "min": (min, 2), "max": (max, 2), "exp": (math.exp, 1),
              "log": (math.log, 1)}


def token_value(token: str, lookup) -> float:
    """A number, or a brace expression whose parameters lookup gives."""
    if token.startswith("{") and token.endswith("}"):
        return evaluate(token[1:-1], lookup)
    return spice_number(token)


def spice_number(text: str) -> float:
    """A plain SPICE number with an optional scale suffix and unit letters (2.5p, 1meg, 10ff)."""
    match = _NUMBER.fullmatch(text.lower())
    if not match:
        raise StatementError(f"'{text}' is not a number")
    value = float(match.group(1)) * _SCALE.get(match.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise StatementError(f"'{text}' is not finite")
    return value


def evaluate(expression: str, lookup) -> float:
    """A brace expression over numbers and parameters, walked over a whitelist of ast nodes."""
    text = _NUMBER_IN_EXPRESSION.sub(_plain_number, expression.lower()).replace("^", "**").strip()
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise StatementError(f"cannot read the expression {{{expression}}}") from None
    try:
        value = _node(tree.body, lookup)
    except ZeroDivisionError:
        raise StatementError(f"division by zero in {{{expression}}}") from None
    except (ArithmeticError, ValueError):
        raise StatementError(f"{{{expression}}} has no finite real value") from None
    if not math.isfinite(value):
        raise StatementError(f"{{{expression}}} has no finite real value")
    return value


def _plain_number(match) -> str:
    return repr(spice_number(match.group(0)))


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
            raise StatementError(f"unknown function {node.func.id}; known: {', '.join(_FUNCTIONS)}")
        function, count = _FUNCTIONS[node.func.id]
        if len(node.args) != count:
            raise StatementError(f"{node.func.id} takes {count} argument{'s' if count > 1 else ''}, "
                                 f"not {len(node.args)}")
        return _real(float(function(*(_node(argument, lookup) for argument in node.args))))
    raise StatementError(f"'{ast.unparse(node)}' is outside the expressions the solver reads (numbers, "
                         f"parameters, + - * / ** ^, {', '.join(_FUNCTIONS)})")
