"""The statements of a deck: comments dropped, continuation lines joined, tokens and KEY=value parts."""
from __future__ import annotations

import re

from .elements import DeckError

_INLINE_COMMENT = re.compile(r"(?:^|\s)[$;].*")


class StatementError(Exception):
    """A fault in one statement, given its line number by the reader."""


def line_error(source: str, number: int, message: str) -> DeckError:
    return DeckError(f"{source} line {number}: {message}")


def read_statements(text: str, source: str) -> tuple[str, list]:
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
                raise line_error(source, number, "a continuation line with no statement above it")
            found[-1][1] += " " + line[1:]
            continue
        if line.split()[0].lower() == ".end":
            break
        found.append([number, line])
    return lines[0], found


def split_tokens(text: str, commas: bool = False) -> list[str]:
    """Tokens split at blanks (and commas) outside parentheses and braces."""
    tokens, current, closers = [], [], []
    for char in text:
        if char in "({":
            closers.append(")" if char == "(" else "}")
        elif char in ")}":
            if not closers or closers.pop() != char:
                raise StatementError(f"unbalanced '{char}'")
        elif not closers and (char.isspace() or (commas and char == ",")):
            if current:
                tokens.append("".join(current))
                current = []
            continue
        current.append(char)
    if closers:
        raise StatementError(f"'{'(' if closers[-1] == ')' else '{'}' is not closed")
    if current:
        tokens.append("".join(current))
    return tokens


def keyed_values(tokens: list[str], allowed: set, what: str) -> dict:
    values = {}
    for token in tokens:
        key, equals, value = token.partition("=")
        if not equals or not value:
            raise StatementError(f"'{token}' is not KEY=value on {what}")
        if key not in allowed:
            raise StatementError(f"{what} takes {', '.join(sorted(allowed)).upper()}, not {key.upper()}")
        if key in values:
            raise StatementError(f"{key.upper()} is given twice on {what}")
        values[key] = value
    return values
