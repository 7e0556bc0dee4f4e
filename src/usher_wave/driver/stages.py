"""Channel-connected stages of an extracted netlist, and a netlist of one stage alone."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import UsherError

# rails and body nets
SUPPLY_NETS = ("VPWR", "VGND")
BODY_NETS = ("VPB", "VNB")
RAIL_PORTS = ("VPWR", "VGND", "VPB", "VNB")

# kit transistor models
_FET_MODEL = re.compile(r"^sky130_fd_pr__(special_)?(?P<kind>[np])fet_\w+$")

_SPICE_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
                 "t": 1e12}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix (0.05434f, 1e-15, 2meg)."""
    match = _NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * _SPICE_SUFFIX.get((match.group(2) or "").lower(), 1.0)


@dataclass(frozen=True)
class Device:
    """One transistor, with the sky130 node order drain gate source body."""

    name: str
    kind: str  # "p" or "n"
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w_um: float
    l_um: float
    params: str  # as written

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
    inner_nets: tuple[str, ...]  # stack nodes
    is_output: bool
    capacitors: tuple[Capacitor, ...] = field(default=())
    outer_nets: tuple[str, ...] = field(default=())  # reached only through capacitors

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

    def width_um(self, kind: str, gate_net: str | None = None) -> float:
        """Drawn width of one polarity, summed over its fingers, or over those that gate_net switches."""
        if kind not in ("p", "n"):
            raise UsherError(f"device kind must be 'p' or 'n', not {kind!r}")
        return float(sum(d.w_um for d in self.devices if d.kind == kind and gate_net in (None, d.gate)))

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
    """One .subckt of transistors and capacitors, as extract.py writes it; errors name the line."""
    lines = _logical_lines(text)
    ports: tuple[str, ...] | None = None
    ended = False
    devices: list[Device] = []
    capacitors: list[Capacitor] = []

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
            match = _FET_MODEL.match(nodes[4])
            if not match:
                raise bad(number, f"{words[0]}: model '{nodes[4]}' is not a sky130 nfet or pfet")
            settings = {}
            for param in params:
                key, _, value = param.partition("=")
                settings[key.lower()] = value
            try:
                w_um, l_um = spice_number(settings["w"]), spice_number(settings["l"])
            except KeyError as exc:
                raise bad(number, f"{words[0]}: no {exc.args[0]}=") from None
            except ValueError as exc:
                raise bad(number, f"{words[0]}: {exc}") from None
            if not (w_um > 0 and l_um > 0):
                raise bad(number, f"{words[0]}: w and l must be positive")
            d, g, s, b = nodes[:4]
            devices.append(Device(words[0], match.group("kind"), d, g, s, b, nodes[4], w_um, l_um,
                                  " ".join(params)))
            continue
        if head[0] == "c":
            if len(words) != 4:
                raise bad(number, f"{words[0]}: a capacitor needs two nets and a value")
            try:
                farads = spice_number(words[3])
            except ValueError as exc:
                raise bad(number, f"{words[0]}: {exc}") from None
            capacitors.append(Capacitor(words[0], words[1], words[2], words[3], farads))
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
    return Netlist(cell, ports, tuple(devices), tuple(capacitors), source)


def read_netlist(path: Path, cell: str) -> Netlist:
    path = Path(path)
    if not path.is_file():
        raise UsherError(f"extracted netlist not found: {path}")
    return parse_netlist(path.read_text(errors="replace"), cell, str(path))


def kit_netlist(kit, cell: str) -> Netlist:
    """The cell's schematic in the kit SPICE. It has no capacitors, and its stages are those of the
    extracted netlist, so it tells what a cell's stages are before any extraction."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b", kit.spice.read_text(), re.M | re.S | re.I)
    if not match:
        raise UsherError(f"cell {cell} is not in the kit SPICE {kit.spice}")
    return parse_netlist(match.group(0), cell, str(kit.spice))


def order_from_inputs(raw: list, inputs: list[str], source: str) -> list[int]:
    """Stages in order, each after every stage that drives one of its gates."""
    drivers = {stage[2]: k for k, stage in enumerate(raw)}
    order: list[int] = []
    placed: set[int] = set()
    while len(order) < len(raw):
        ready = [k for k, stage in enumerate(raw) if k not in placed
                 and all(g in inputs or (g in drivers and drivers[g] in placed) for g in stage[1])]
        rest = [k for k in range(len(raw)) if k not in placed]
        undriven = sorted({g for k in rest for g in raw[k][1] if g not in inputs and g not in drivers})
        if undriven:
            raise UsherError(f"{source}: the stages cannot be ordered from the inputs (gate nets driven "
                             f"by nothing: {', '.join(undriven)})")
        # a storage loop is broken at its first stage in netlist order
        k = ready[0] if ready else rest[0]
        order.append(k)
        placed.add(k)
    return order


def find_stages(netlist: Netlist) -> list[Stage]:
    """The channel-connected stages, ordered from the inputs to the output stage."""
    n = len(netlist.devices)
    parent = list(range(n))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    by_net: dict[str, int] = {}
    for i, device in enumerate(netlist.devices):
        for net in device.channel_nets:
            if net in SUPPLY_NETS:
                continue
            if net in BODY_NETS:
                raise UsherError(f"{netlist.path}: {device.name} has its source or drain on the body net {net}")
            if net in by_net:
                parent[root(i)] = root(by_net[net])
            else:
                by_net[net] = i
    groups: dict[int, list[Device]] = {}
    for i, device in enumerate(netlist.devices):
        groups.setdefault(root(i), []).append(device)

    gate_nets_all = {d.gate for d in netlist.devices}
    ports = set(netlist.ports)
    rails = set(RAIL_PORTS)
    inputs = [p for p in netlist.ports if p not in rails and p not in by_net]
    outputs = [p for p in netlist.ports if p not in rails and p in by_net]
    if len(outputs) != 1:
        raise UsherError(f"{netlist.path}: expected one output pin on a transistor's source or drain, "
                         f"found {', '.join(outputs) or 'none'}")
    output_pin = outputs[0]

    raw = []
    for group in groups.values():
        gates = tuple(dict.fromkeys(d.gate for d in group))
        channel = list(dict.fromkeys(net for d in group for net in d.channel_nets if net not in SUPPLY_NETS))
        driven = [net for net in channel if net in ports or net in gate_nets_all]
        names = " ".join(d.name for d in group)
        if len(driven) != 1:
            raise UsherError(f"{netlist.path}: the stage of {names} drives {len(driven)} nets "
                             f"({', '.join(driven) or 'none'}); a static CMOS stage drives one")
        if not any(d.kind == "p" for d in group) or not any(d.kind == "n" for d in group):
            raise UsherError(f"{netlist.path}: the stage of {names} lacks a pull-up or a pull-down")
        inner = tuple(net for net in channel if net != driven[0])
        raw.append((group, gates, driven[0], inner))

    order = order_from_inputs(raw, inputs, netlist.path)

    stages = []
    for index, k in enumerate(order, 1):
        group, gates, output_net, inner = raw[k]
        own = set(gates) | {output_net} | set(inner)
        capacitors = tuple(c for c in netlist.capacitors if c.a in own or c.b in own)
        outer = tuple(dict.fromkeys(net for c in capacitors for net in (c.a, c.b)
                                    if net not in own and net not in rails))
        stages.append(Stage(netlist.cell, index, tuple(group), gates, output_net, inner,
                            output_net == output_pin, capacitors, outer))
    if sum(s.is_output for s in stages) != 1:
        raise UsherError(f"{netlist.path}: no single stage drives the output pin {output_pin}")
    return stages


def output_stage(stages: list[Stage]) -> Stage:
    found = [s for s in stages if s.is_output]
    if len(found) != 1:
        raise UsherError("no single output stage")
    return found[0]


def stage_netlist(stage: Stage) -> str:
    """The stage alone as a .subckt of its transistors and the capacitors that touch its nets."""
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


def drives_one_gate(stage: Stage) -> bool:
    return len(stage.gate_nets) == 1


def held_node(position: int, suffix: str = "") -> str:
    return f"h{position + 1}{suffix}"


def instance_nodes(stage: Stage, gate_node: str, out_node: str, hold=None, outer_node: str = "VGND",
                   suffix: str = "") -> str:
    """The node list of an instance of the stage netlist in a deck: the swept gate on gate_node, each held
    gate on a node of its own (held_node), and the outer nets tied to outer_node, a fixed level, because at
    DC they carry no current."""
    if hold is None:
        if not drives_one_gate(stage):
            raise UsherError(f"{stage.cell} stage {stage.index} has gate nets {', '.join(stage.gate_nets)}; "
                             "driving it needs the other gates' levels for the pin that switches")
        held = {}
    else:
        held_nets = [net for net, _ in hold.held]
        if hold.gate_net not in stage.gate_nets or len(held_nets) != len(set(held_nets)) \
                or set(held_nets) != set(stage.gate_nets) - {hold.gate_net}:
            raise UsherError(f"{stage.cell} stage {stage.index}: the levels of {hold.gate_net} and "
                             f"{', '.join(net for net, _ in hold.held) or 'no other gate'} are not those of its gates "
                             f"{', '.join(stage.gate_nets)}")
        held = {net: held_node(position, suffix) for position, (net, _) in enumerate(hold.held)}
    gates = [gate_node if net not in held else held[net] for net in stage.gate_nets]
    return " ".join([*gates, out_node, *RAIL_PORTS, *([outer_node] * len(stage.outer_nets))])


def held_source(position: int, suffix: str = "") -> str:
    """The DC source on the held gate's node held_node(position, suffix)."""
    return f"vh{position + 1}{suffix}"


def held_sources(hold, suffix: str = "") -> str:
    """A DC source on each held gate's node at its level."""
    if hold is None:
        return ""
    return "\n".join(f"{held_source(position, suffix).upper()} {held_node(position, suffix)} 0 "
                     f"{'{vdd}' if level else 0}" for position, (_, level) in enumerate(hold.held))


def stack_nets(all_stages: list) -> set:
    """The stack nodes of every stage, which live inside their stage's tables."""
    return {net for stage in all_stages for net in stage.inner_nets}
