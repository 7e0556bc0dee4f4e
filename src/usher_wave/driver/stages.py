"""Channel-connected stages of an extracted netlist, and a netlist of one stage alone.

A stage is a set of transistors joined through their sources and drains, with the rails VPWR and VGND
breaking the joins (the body terminals VPB and VNB never join). The stage whose source/drain nets hold
the cell's output pin is the output stage: sky130_fd_sc_hd__inv_2 has one stage, sky130_fd_sc_hd__buf_8
two (the output stage's gate is the inner net a_27_47_).

The stage netlist is a .subckt of the stage's transistors with the capacitors that touch its nets. Its
gate nets are ports, so a deck can drive an inner node (buf_8's a_27_47_) directly. A capacitor from a
stage net to a net outside the stage (buf_8: X to A) keeps that outside net as a further port, which the
deck ties to a fixed level (see instance_nodes).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import UsherError

# The rails that break channel connection, and the body nets.
SUPPLY_NETS = ("VPWR", "VGND")
BODY_NETS = ("VPB", "VNB")
RAIL_PORTS = ("VPWR", "VGND", "VPB", "VNB")

# Transistor models of the kit, by polarity. An X instance whose model is not one of these is an error.
_FET_MODEL = re.compile(r"^sky130_fd_pr__(?P<kind>[np])fet_\w+$")
_SPICE_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
                 "t": 1e12}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix (0.05434f, 1e-15, 2meg)."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(m.group(1)) * _SPICE_SUFFIX.get((m.group(2) or "").lower(), 1.0)


@dataclass(frozen=True)
class Device:
    """One transistor of the extracted netlist (sky130 subcircuit models: drain gate source body)."""

    name: str
    kind: str  # "p" or "n"
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w_um: float
    l_um: float
    params: str  # the instance's parameters as written (ad pd as ps w l ...)

    @property
    def channel_nets(self) -> tuple[str, str]:
        return (self.drain, self.source)

    def line(self) -> str:
        return f"{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} {self.params}"

    def as_dict(self) -> dict:
        return {"name": self.name, "type": f"{self.kind}fet", "model": self.model, "drain": self.drain,
                "gate": self.gate, "source": self.source, "body": self.body, "w_um": self.w_um,
                "l_um": self.l_um}


@dataclass(frozen=True)
class Capacitor:
    name: str
    a: str
    b: str
    value: str  # as written (0.05434f)
    farads: float

    def line(self, rename: dict | None = None) -> str:
        rename = rename or {}
        return f"{self.name} {rename.get(self.a, self.a)} {rename.get(self.b, self.b)} {self.value}"


@dataclass(frozen=True)
class Netlist:
    cell: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    capacitors: tuple[Capacitor, ...]
    path: str = ""


@dataclass(frozen=True)
class Stage:
    """One channel-connected stage. index counts from the cell's inputs (1) to its output stage."""

    cell: str
    index: int
    devices: tuple[Device, ...]
    gate_nets: tuple[str, ...]
    output_net: str
    inner_nets: tuple[str, ...]  # source/drain nets of the stage seen nowhere else (stack nodes)
    is_output: bool
    capacitors: tuple[Capacitor, ...] = field(default=())
    outer_nets: tuple[str, ...] = field(default=())  # nets outside the stage that its capacitors reach

    @property
    def subckt(self) -> str:
        return f"{self.cell}__stage{self.index}"

    @property
    def nets(self) -> tuple[str, ...]:
        return tuple(dict.fromkeys(self.gate_nets + (self.output_net,) + self.inner_nets))

    @property
    def pull_up(self) -> tuple[Device, ...]:
        return tuple(d for d in self.devices if d.kind == "p")

    @property
    def pull_down(self) -> tuple[Device, ...]:
        return tuple(d for d in self.devices if d.kind == "n")

    def width_um(self, kind: str) -> float:
        """Drawn total width of the stage's devices of one polarity: the sum of w over its fingers."""
        if kind not in ("p", "n"):
            raise UsherError(f"device kind must be 'p' or 'n', not {kind!r}")
        return float(sum(d.w_um for d in self.devices if d.kind == kind))

    @property
    def ports(self) -> tuple[str, ...]:
        """The stage netlist's ports: gate nets, output net, rails, then the outer nets."""
        return self.gate_nets + (self.output_net,) + RAIL_PORTS + self.outer_nets

    def as_dict(self) -> dict:
        return {
            "index": self.index,
            "subckt": self.subckt,
            "is_output_stage": self.is_output,
            "gate_nets": list(self.gate_nets),
            "output_net": self.output_net,
            "inner_nets": list(self.inner_nets),
            "outer_nets": list(self.outer_nets),
            "width_p_um": round(self.width_um("p"), 9),
            "width_n_um": round(self.width_um("n"), 9),
            "devices": [d.as_dict() for d in self.devices],
            "capacitors": [{"name": c.name, "a": c.a, "b": c.b, "value": c.value} for c in self.capacitors],
        }


def _logical_lines(text: str) -> list[tuple[int, str]]:
    """Lines with continuations joined, comments and inline '$' / ';' comments removed."""
    out: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise UsherError(f"line {number}: a continuation line with nothing to continue")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((number, line))
    return out


def parse_netlist(text: str, cell: str, source: str = "netlist") -> Netlist:
    """Read an extracted netlist (usher_wave.extract's output): one .subckt of transistors and capacitors.

    Anything else, a transistor without w or l, or a netlist cut short is an error naming the line."""
    lines = _logical_lines(text)
    ports: tuple[str, ...] | None = None
    ended = False
    devices: list[Device] = []
    caps: list[Capacitor] = []

    def bad(number, why):
        return UsherError(f"garbled extracted netlist {source}, line {number}: {why}")

    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise bad(number, "a second .subckt")
            if len(words) < 3 or words[1] != cell:
                raise bad(number, f"expected '.subckt {cell} PORTS...'")
            ports = tuple(words[2:])
            continue
        if ports is None:
            raise bad(number, f"'{words[0]}' before the .subckt line")
        if ended:
            raise bad(number, "text after .ends")
        if head == ".ends":
            ended = True
            continue
        if head[0] == "x":
            # X name d g s b model key=value ...
            nodes = [w for w in words[1:] if "=" not in w]
            params = [w for w in words[1:] if "=" in w]
            if len(nodes) != 5:
                raise bad(number, f"{words[0]}: a transistor needs drain gate source body model, "
                                  f"got {' '.join(nodes)}")
            m = _FET_MODEL.match(nodes[4])
            if not m:
                raise bad(number, f"{words[0]}: model '{nodes[4]}' is not a sky130 nfet or pfet")
            kv = {}
            for p in params:
                key, _, value = p.partition("=")
                kv[key.lower()] = value
            try:
                w_um, l_um = spice_number(kv["w"]), spice_number(kv["l"])
            except KeyError as exc:
                raise bad(number, f"{words[0]}: no {exc.args[0]}=") from None
            except ValueError as exc:
                raise bad(number, f"{words[0]}: {exc}") from None
            if not (w_um > 0 and l_um > 0):
                raise bad(number, f"{words[0]}: w and l must be positive")
            d, g, s, b = nodes[:4]
            devices.append(Device(words[0], m.group("kind"), d, g, s, b, nodes[4], w_um, l_um,
                                  " ".join(params)))
            continue
        if head[0] == "c":
            if len(words) != 4:
                raise bad(number, f"{words[0]}: a capacitor needs two nets and a value")
            try:
                farads = spice_number(words[3])
            except ValueError as exc:
                raise bad(number, f"{words[0]}: {exc}") from None
            caps.append(Capacitor(words[0], words[1], words[2], words[3], farads))
            continue
        raise bad(number, f"'{words[0]}' is neither a transistor (X) nor a capacitor (C)")
    if ports is None:
        raise UsherError(f"garbled extracted netlist {source}: no '.subckt {cell}'")
    if not ended:
        raise UsherError(f"garbled extracted netlist {source}: cut short (no .ends)")
    if not devices:
        raise UsherError(f"garbled extracted netlist {source}: no transistor")
    missing = [p for p in RAIL_PORTS if p not in ports]
    if missing:
        raise UsherError(f"garbled extracted netlist {source}: no port {', '.join(missing)}")
    return Netlist(cell, ports, tuple(devices), tuple(caps), source)


def read_netlist(path: Path, cell: str) -> Netlist:
    path = Path(path)
    if not path.is_file():
        raise UsherError(f"extracted netlist not found: {path}")
    return parse_netlist(path.read_text(errors="replace"), cell, str(path))


def find_stages(netlist: Netlist) -> list[Stage]:
    """Split the netlist into channel-connected stages, ordered from the inputs to the output stage."""
    n = len(netlist.devices)
    parent = list(range(n))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    by_net: dict[str, int] = {}
    for i, dev in enumerate(netlist.devices):
        for net in dev.channel_nets:
            if net in SUPPLY_NETS:
                continue
            if net in BODY_NETS:
                raise UsherError(f"{netlist.path}: {dev.name} has its source or drain on the body net {net}")
            if net in by_net:
                parent[root(i)] = root(by_net[net])
            else:
                by_net[net] = i
    groups: dict[int, list[Device]] = {}
    for i, dev in enumerate(netlist.devices):
        groups.setdefault(root(i), []).append(dev)

    gate_nets_all = {d.gate for d in netlist.devices}
    ports = set(netlist.ports)
    rails = set(RAIL_PORTS)
    inputs = [p for p in netlist.ports if p not in rails and p not in by_net]
    outputs = [p for p in netlist.ports if p not in rails and p in by_net]
    if len(outputs) != 1:
        raise UsherError(f"{netlist.path}: expected one output pin on a transistor's source or drain, "
                         f"found {', '.join(outputs) or 'none'}")
    out_pin = outputs[0]

    raw = []
    for devs in groups.values():
        gates = tuple(dict.fromkeys(d.gate for d in devs))
        chan = list(dict.fromkeys(net for d in devs for net in d.channel_nets if net not in SUPPLY_NETS))
        driven = [net for net in chan if net in ports or net in gate_nets_all]
        names = " ".join(d.name for d in devs)
        if len(driven) != 1:
            raise UsherError(f"{netlist.path}: the stage of {names} drives {len(driven)} nets "
                             f"({', '.join(driven) or 'none'}); a static CMOS stage drives one")
        if not any(d.kind == "p" for d in devs) or not any(d.kind == "n" for d in devs):
            raise UsherError(f"{netlist.path}: the stage of {names} lacks a pull-up or a pull-down")
        inner = tuple(net for net in chan if net != driven[0])
        raw.append((devs, gates, driven[0], inner))

    # Order from the inputs: a stage comes after every stage that drives one of its gates.
    drivers = {r[2]: k for k, r in enumerate(raw)}
    order: list[int] = []
    placed: set[int] = set()
    while len(order) < len(raw):
        ready = [k for k, r in enumerate(raw) if k not in placed
                 and all(g in inputs or (g in drivers and drivers[g] in placed) for g in r[1])]
        if not ready:
            rest = [k for k in range(len(raw)) if k not in placed]
            undriven = sorted({g for k in rest for g in raw[k][1] if g not in inputs and g not in drivers})
            why = f"gate nets driven by nothing: {', '.join(undriven)}" if undriven else "a feedback loop"
            raise UsherError(f"{netlist.path}: the stages cannot be ordered from the inputs ({why})")
        k = ready[0]
        order.append(k)
        placed.add(k)

    stages = []
    for index, k in enumerate(order, 1):
        devs, gates, out_net, inner = raw[k]
        own = set(gates) | {out_net} | set(inner)
        caps = tuple(c for c in netlist.capacitors if c.a in own or c.b in own)
        outer = tuple(dict.fromkeys(net for c in caps for net in (c.a, c.b)
                                    if net not in own and net not in rails))
        stages.append(Stage(netlist.cell, index, tuple(devs), gates, out_net, inner, out_net == out_pin,
                            caps, outer))
    if sum(s.is_output for s in stages) != 1:
        raise UsherError(f"{netlist.path}: no single stage drives the output pin {out_pin}")
    return stages


def output_stage(stages: list[Stage]) -> Stage:
    found = [s for s in stages if s.is_output]
    if len(found) != 1:
        raise UsherError("no single output stage")
    return found[0]


def stage_netlist(stage: Stage) -> str:
    """The stage alone as a .subckt: its transistors and the capacitors that touch its nets. Its ports
    are the gate nets, the output net, VPWR VGND VPB VNB, and any outer net its capacitors reach."""
    lines = [
        f"* {stage.cell}, stage {stage.index} of its channel-connected stages"
        f"{' (output stage)' if stage.is_output else ''}: {len(stage.devices)} transistors, "
        f"{len(stage.capacitors)} capacitors",
        f".subckt {stage.subckt} {' '.join(stage.ports)}",
    ]
    lines += [d.line() for d in stage.devices]
    lines += [c.line() for c in stage.capacitors]
    lines.append(f".ends {stage.subckt}")
    return "\n".join(lines) + "\n"


def instance_nodes(stage: Stage, gate_node: str, out_node: str, outer_node: str = "VGND") -> str:
    """The node list of an instance of the stage netlist in a deck: one gate node, the output node,
    the rails by their own names, and the outer nets on outer_node (a fixed level; at DC they carry no
    current)."""
    if len(stage.gate_nets) != 1:
        raise UsherError(f"{stage.cell} stage {stage.index} has gate nets {', '.join(stage.gate_nets)}; "
                         "driving a multi-input stage needs its other inputs' sensitising levels, "
                         "which are not built")
    return " ".join([gate_node, out_node, *RAIL_PORTS, *([outer_node] * len(stage.outer_nets))])
