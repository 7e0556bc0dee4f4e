"""The written library as the STA flow needs it: each cell's pins, their capacitance and the cell's kind."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..header import parse_text, read_header
from ..kit import UsherError


@dataclass(frozen=True)
class LibraryCell:
    name: str
    # input pin -> capacitance in F
    inputs: dict
    # output pin -> function
    outputs: dict
    three_state: bool

    @property
    def is_inverter(self) -> bool:
        return len(self.inputs) == 1 and not self.three_state and self.function() == f"(!{self.input_pin})"

    @property
    def is_buffer(self) -> bool:
        return len(self.inputs) == 1 and not self.three_state and self.function() == f"({self.input_pin})"

    @property
    def input_pin(self) -> str:
        return next(iter(self.inputs))

    @property
    def output_pin(self) -> str:
        return next(iter(self.outputs))

    def function(self) -> str:
        return re.sub(r"\s+", "", next(iter(self.outputs.values()), ""))


@dataclass(frozen=True)
class Library:
    path: Path
    name: str
    cells: dict
    cap_unit_f: float
    # the parsed library group, for the tables
    group: object

    def cell(self, name: str) -> LibraryCell:
        if name not in self.cells:
            raise UsherError(f"{self.path} holds no cell {name}; it holds {', '.join(self.cells)}")
        return self.cells[name]

    def pin_capacitance_f(self, cell: str, pin: str) -> float:
        found = self.cell(cell).inputs.get(pin)
        if found is None:
            raise UsherError(f"{cell} in {self.path} has no input pin {pin}")
        return found

    def inverter(self) -> str:
        return self.lightest(lambda cell: cell.is_inverter, "an inverter")

    def buffer(self) -> str:
        return self.lightest(lambda cell: cell.is_buffer, "a buffer")

    def lightest(self, test, what: str) -> str:
        """The cell of the kind whose input loads its net least, by name where two load it alike."""
        found = sorted((cell.inputs[cell.input_pin], name) for name, cell in self.cells.items() if test(cell))
        if not found:
            raise UsherError(f"{self.path} holds no {what}, so the STA design cannot be mapped onto it")
        return found[0][1]

    @property
    def has_two_input_cell(self) -> bool:
        return any(len(cell.inputs) >= 2 and not cell.three_state for cell in self.cells.values())


def parse_library(path: Path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise UsherError(f"Liberty file {path} does not exist") from None
    except UnicodeDecodeError as exc:
        raise UsherError(f"garbled Liberty file {path}: not text (byte {exc.start} is not UTF-8)") from None
    return parse_text(text, f"Liberty file {path}")


def library_cell(path: Path, group, cap_unit_f: float) -> LibraryCell:
    name = str(group.args[0]).strip('"')
    inputs, outputs, three_state = {}, {}, False
    for pin in group.get_groups("pin"):
        pin_name = str(pin.args[0]).strip('"')
        direction = str(pin.get("direction", "")).strip('"')
        if direction == "input":
            if pin.get("capacitance") is None:
                raise UsherError(f"{path}: input pin {pin_name} of {name} has no capacitance")
            inputs[pin_name] = float(pin["capacitance"]) * cap_unit_f
        elif direction == "output":
            outputs[pin_name] = str(pin.get("function", "")).strip('"')
            three_state = three_state or pin.get("three_state") is not None
        else:
            raise UsherError(f"{path}: pin {pin_name} of {name} has direction {direction or 'none'}")
    if not inputs or len(outputs) != 1:
        raise UsherError(f"{path}: {name} has {len(inputs)} inputs and {len(outputs)} outputs; the flow takes "
                         "cells of one output")
    return LibraryCell(name, inputs, outputs, three_state)


def read_library(path: Path) -> Library:
    path = Path(path)
    header = read_header(path)
    group = parse_library(path)
    cells = {}
    for cell_group in group.get_groups("cell"):
        cell = library_cell(path, cell_group, header.cap_unit_f)
        cells[cell.name] = cell
    if not cells:
        raise UsherError(f"{path} holds no cell")
    return Library(path, header.library_name, cells, header.cap_unit_f, group)
