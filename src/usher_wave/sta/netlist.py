"""The mapped netlist that Yosys writes (write_verilog -noattr): ports, cell instances and their nets."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..kit import UsherError

PORT = re.compile(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?(\S+?)\s*;", re.M)
INSTANCE = re.compile(r"^\s*(\\?\S+)\s+(\\?\S+)\s*\((.*?)\);", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "endmodule", "reg"}


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    # pin -> net
    pins: dict


@dataclass(frozen=True)
class MappedNetlist:
    path: Path
    inputs: tuple
    outputs: tuple
    instances: dict

    def instance(self, name: str) -> Instance | None:
        return self.instances.get(name)

    def count(self) -> dict:
        counted = {}
        for instance in self.instances.values():
            counted[instance.cell] = counted.get(instance.cell, 0) + 1
        return dict(sorted(counted.items()))


def port_bits(kind: str, msb, lsb, name: str) -> list[str]:
    if msb is None:
        return [name]
    low, high = sorted((int(msb), int(lsb)))
    return [f"{name}[{bit}]" for bit in range(low, high + 1)]


def plain(name: str) -> str:
    """A Verilog escaped identifier without its backslash."""
    return name[1:] if name.startswith("\\") else name


def read_netlist(path: Path) -> MappedNetlist:
    path = Path(path)
    if not path.is_file():
        raise UsherError(f"mapped netlist {path} does not exist")
    text = re.sub(r"/\*.*?\*/", "", path.read_text(), flags=re.S)
    modules = re.findall(r"^\s*module\s", text, re.M)
    if len(modules) != 1:
        raise UsherError(f"{path} holds {len(modules)} modules; the flow flattens the design into one")
    inputs, outputs = [], []
    for kind, msb, lsb, name in PORT.findall(text):
        bits = port_bits(kind, msb or None, lsb or None, plain(name))
        if kind == "input":
            inputs += bits
        elif kind == "output":
            outputs += bits
        else:
            raise UsherError(f"{path}: inout port {name} is not taken by the flow")
    body = text[text.index(");", text.index("module")) + 2:]
    instances = {}
    for cell, name, connections in INSTANCE.findall(body):
        if cell in KEYWORDS:
            continue
        pins = {pin: plain(net) for pin, net in CONNECTION.findall(connections)}
        if not pins:
            raise UsherError(f"{path}: instance {name} of {cell} has no named connection")
        instances[plain(name)] = Instance(plain(name), plain(cell), pins)
    if not instances:
        raise UsherError(f"{path} holds no cell instance")
    return MappedNetlist(path, tuple(inputs), tuple(outputs), instances)
