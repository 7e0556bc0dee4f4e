"""A cell instance of a deck as the solver runs it: each stage's tables and the extracted capacitors."""
from __future__ import annotations

import numpy as np

from ..driver import stages as _stages
from ..driver.tables import CURRENTS, RAILS, TERMINALS, DriverTables, SplineSet, StageModel
from .elements import GROUND, Instance, SolverError

# signs that turn each table current into the current out of its node into the stage
CURRENT_SIGNS = {"i_out_a": -1.0, "i_vpwr_a": 1.0, "i_vgnd_a": -1.0, "i_vpb_a": 1.0, "i_vnb_a": -1.0}
CURRENT_TERMINALS = {"i_out_a": "out", "i_vpwr_a": "VPWR", "i_vgnd_a": "VGND", "i_vpb_a": "VPB", "i_vnb_a": "VNB"}
PULL_UP, PULL_DOWN = CURRENTS.index("i_vpwr_a"), CURRENTS.index("i_vgnd_a")
# a held gate driven by another stage may move by this share of VDD before its tables no longer hold
HELD_SHARE_OF_VDD = 0.1
CHARGE_VPWR, CHARGE_VGND = list(TERMINALS).index("VPWR"), list(TERMINALS).index("VGND")


class CellDriver:
    """The fitted driver of one X line. nodes holds the deck nodes of its ports and its inner nets as
    INSTANCE.NET, as ngspice names them."""

    def __init__(self, instance: Instance, tables: DriverTables, netlist: _stages.Netlist):
        if len(instance.nodes) != len(netlist.ports):
            raise SolverError(f"{instance.name} has {len(instance.nodes)} nodes, but {netlist.cell} has "
                              f"{len(netlist.ports)} ports ({' '.join(netlist.ports)})")
        self.name = instance.name
        self.cell = netlist.cell
        self.vdd_v = tables.vdd_v
        port_nodes = {port: node for port, node in zip(netlist.ports, instance.nodes)}
        self.inner_nets = _stages.stack_nets(_stages.find_stages(netlist))
        nets = list(netlist.ports)
        for device in netlist.devices:
            nets += [net for net in (device.drain, device.gate, device.source, device.body)
                     if net not in nets and net not in self.inner_nets]
        self.net_nodes = {net: port_nodes.get(net, f"{instance.name}.{net}".lower()) for net in nets}
        self.nodes = tuple(dict.fromkeys(self.net_nodes.values()))
        self.index = {node: i for i, node in enumerate(self.nodes)}
        self.stages = [StageModel(self.cell, stage) for stage in tables.stages]
        self.output_stage = next(model for model in self.stages if model.index == tables.output_stage)
        self.rail_levels = {"VPWR": tables.vdd_v, "VPB": tables.vdd_v, "VGND": 0.0, "VNB": 0.0}
        self.terminals = [self.stage_terminals(model) for model in self.stages]
        self.held = [(model, self.node_of(net), level * tables.vdd_v) for model in self.stages
                     for net, level in model.held]
        self.held_nodes = np.array([node for _, node, _ in self.held], dtype=int)
        self.held_volts = np.array([level_v for _, _, level_v in self.held])
        self.linear = self.linear_capacitance(netlist)

        # one lookup for every stack of every stage, the currents of a stage before its charges
        stacks = [stack for model in self.stages for stack in model.stacks]
        self.splines = SplineSet(stacks)
        self.pin_pairs = [(terminals["gate"], terminals["out"]) for terminals in self.terminals for _ in range(2)]
        self.pins = np.array(self.pin_pairs)
        self.bounds = [(stack.x_range, stack.y_range) for stack in stacks]
        self.low = np.array([stack.low for stack in stacks])
        self.high = np.array([stack.high for stack in stacks])
        output = self.stages.index(self.output_stage)
        self.output_stacks = [2 * output, 2 * output + 1]
        self.output_splines = self.splines.part(self.output_stacks)
        self.output_pair = self.pin_pairs[2 * output]
        self.output_pins = self.pins[2 * output]
        self.scatters = [self.scatter(model, terminals) for model, terminals in zip(self.stages, self.terminals)]
        size = len(self.nodes)
        self.linear_terms = np.concatenate((np.zeros(2 * size + size * size), self.linear.ravel()))
        self.rails = [(rail, self.terminals[0][rail], level_v) for rail, level_v in self.rail_levels.items()]
        self.rail_nodes = np.array([node for _, node, _ in self.rails])
        self.rail_volts = np.array([level_v for _, _, level_v in self.rails])

    def node_of(self, net: str) -> int:
        if net not in self.net_nodes:
            raise SolverError(f"{self.name}: {self.cell} has no net {net}")
        return self.index[self.net_nodes[net]]

    def stage_terminals(self, model: StageModel) -> dict:
        found = {"gate": self.node_of(model.gate_net), "out": self.node_of(model.output_net)}
        found.update({rail: self.node_of(rail) for rail in RAILS})
        found.update({terminal: self.node_of(net) for terminal, (net, _) in zip(model.terminals[len(TERMINALS):],
                                                                               model.held)})
        return found

    def linear_capacitance(self, netlist: _stages.Netlist) -> np.ndarray:
        """The extracted capacitors as a capacitance matrix over the nodes, and each held gate's own
        capacitance to ground; one to ground or between two rails adds nothing that the solver needs, one
        that reaches ground is stamped on one side, and one at a stack node is in its stage's tables."""
        size = len(self.nodes)
        matrix = np.zeros((size, size))
        for model in self.stages:
            for (net, _), capacitance_f in zip(model.held, model.held_self_c, strict=True):
                if self.net_nodes[net] != GROUND:
                    matrix[self.node_of(net), self.node_of(net)] += capacitance_f
        for capacitor in netlist.capacitors:
            if capacitor.a in self.inner_nets or capacitor.b in self.inner_nets:
                continue
            a, b = self.net_nodes.get(capacitor.a), self.net_nodes.get(capacitor.b)
            if a is None or b is None:
                raise SolverError(f"{self.name}: capacitor {capacitor.name} of {self.cell} reaches a net that no "
                                  "port or transistor has")
            for node, other in ((a, b), (b, a)):
                if node == GROUND:
                    continue
                i = self.index[node]
                matrix[i, i] += capacitor.farads
                if other != GROUND:
                    matrix[i, self.index[other]] -= capacitor.farads
        return matrix

    def scatter(self, model: StageModel, terminals: dict) -> np.ndarray:
        """The matrix that takes a stage's terms of the lookup (its currents, then its charges, each as in
        polynomial_terms) to current, conductance, charge and capacitance over the nodes, one after the other
        and the matrices flattened."""
        size = len(self.nodes)
        width = self.splines.coefficients.shape[1]
        matrix = np.zeros((8 * width, 2 * size + 2 * size * size))
        entries = [(0, [terminals[CURRENT_TERMINALS[name]] for name in CURRENTS],
                    [CURRENT_SIGNS[name] for name in CURRENTS]),
                   (size + size * size, [terminals[terminal] for terminal in model.terminals],
                    [1.0] * len(model.terminals))]
        for stack, (column, nodes, signs) in enumerate(entries):
            for k, (node, sign) in enumerate(zip(nodes, signs)):
                row = 4 * width * stack + k
                matrix[row, column + node] += sign
                matrix[row + width, column + size + node * size + terminals["gate"]] += sign
                matrix[row + 2 * width, column + size + node * size + terminals["out"]] += sign
        return matrix

    def checked(self, volts, batch: bool) -> np.ndarray:
        volts = np.asarray(volts, dtype=float)
        if volts.ndim != (2 if batch else 1) or volts.shape[-1] != len(self.nodes):
            wanted = f"(cases, {len(self.nodes)})" if batch else f"({len(self.nodes)},)"
            raise SolverError(f"{self.name}: voltages of shape {volts.shape}, where {self.cell} takes {wanted}")
        return volts

    def check_one(self, points: list, stacks) -> None:
        for stack, (gate_v, out_v) in zip(stacks, points):
            (gate_low, gate_high), (out_low, out_high) = self.bounds[stack]
            if not (gate_low <= gate_v <= gate_high and out_low <= out_v <= out_high):
                raise self.stages[stack // 2].range_error(gate_v, out_v)

    def rail_error(self, rail: str, found_v: float, level_v: float, case=None) -> SolverError:
        where = "" if case is None else f" in case {case}"
        return SolverError(f"{self.name}: {rail} is at {found_v:.6g} V{where}, but the tables of {self.cell} were "
                           f"swept with it at {level_v:g} V")

    def held_error(self, model: StageModel, node: int, found_v: float, level_v: float, case=None) -> SolverError:
        where = "" if case is None else f" in case {case}"
        return SolverError(f"{self.name}: {self.nodes[node]} is at {found_v:.4g} V{where}, but the tables of "
                           f"{self.cell} stage {model.index} hold it at {level_v:g} V (within "
                           f"{HELD_SHARE_OF_VDD * 100:g} % of VDD)")

    def stamp(self, volts: np.ndarray, terms: np.ndarray):
        """Current, conductance, charge and capacitance over the nodes from the lookup's terms."""
        size = len(self.nodes)
        lead = volts.shape[:-1]
        rows = terms.reshape(lead + (len(self.stages), self.scatters[0].shape[0]))

        # stage by stage after the extracted capacitors, the order in which one point adds them
        found = rows[..., 0, :] @ self.scatters[0] + self.linear_terms
        found[..., size + size * size:2 * size + size * size] += np.matmul(self.linear, volts[..., None])[..., 0]
        for stage in range(1, len(self.stages)):
            found += rows[..., stage, :] @ self.scatters[stage]
        square = lead + (size, size)
        return (found[..., :size], found[..., size:size + size * size].reshape(square),
                found[..., size + size * size:2 * size + size * size],
                found[..., 2 * size + size * size:].reshape(square))

    def evaluate(self, volts: np.ndarray):
        """Current out of each node into the cell, its conductance matrix, the charge at each node and its
        capacitance matrix, at the node voltages volts."""
        volts = self.checked(volts, batch=False)
        values = volts.tolist()
        points = [(values[gate], values[out]) for gate, out in self.pin_pairs]
        self.check_one(points, range(len(points)))
        return self.stamp(volts, self.splines.terms(*self.splines.cells_one(points)))

    def evaluate_batch(self, volts: np.ndarray):
        """evaluate of B cases at once, volts of shape (B, nodes): current (B, nodes), conductance
        (B, nodes, nodes), charge (B, nodes) and capacitance (B, nodes, nodes). A case that leaves the tables
        fails the batch, and the error names the first such case."""
        volts = self.checked(volts, batch=True)
        points = volts[:, self.pins]
        inside = (self.low <= points) & (points <= self.high)
        if not inside.all():
            outside = ~inside.all(axis=-1)
            case = int(np.argmax(outside.any(axis=-1)))
            stack = int(np.argmax(outside[case]))
            raise self.stages[stack // 2].range_error(*points[case, stack], case)
        return self.stamp(volts, self.splines.terms(*self.splines.cells(points)))

    def monitors(self, volts: np.ndarray) -> dict:
        """The output stage's pull-up current from VPWR and pull-down current into VGND (its channels), and
        the charge it holds at each rail. Newton starts with the rails at 0 V, so they are checked here, at
        each accepted point."""
        volts = self.checked(volts, batch=False)
        values = volts.tolist()
        for rail, node, level_v in self.rails:
            if not abs(values[node] - level_v) <= 1e-6:
                raise self.rail_error(rail, values[node], level_v)
        for model, node, level_v in self.held:
            if not abs(values[node] - level_v) <= HELD_SHARE_OF_VDD * self.vdd_v:
                raise self.held_error(model, node, values[node], level_v)
        point = (values[self.output_pair[0]], values[self.output_pair[1]])
        self.check_one([point, point], self.output_stacks)
        found = self.output_splines.values(*self.output_splines.cells_one([point, point]))
        return {"pull_up": float(found[0, PULL_UP]), "pull_down": float(found[0, PULL_DOWN]),
                "charge_vpwr": float(found[1, CHARGE_VPWR]), "charge_vgnd": float(found[1, CHARGE_VGND])}

    def monitors_batch(self, volts: np.ndarray) -> dict:
        """monitors of B cases at once, volts of shape (B, nodes); each monitor has shape (B,). The errors name
        the first case at fault."""
        volts = self.checked(volts, batch=True)
        rails = volts[:, self.rail_nodes]
        right = np.abs(rails - self.rail_volts) <= 1e-6
        if not right.all():
            case = int(np.argmax(~right.all(axis=-1)))
            rail = int(np.argmax(~right[case]))
            raise self.rail_error(self.rails[rail][0], rails[case, rail], self.rail_volts[rail], case)
        if self.held:
            held = volts[:, self.held_nodes]
            near = np.abs(held - self.held_volts) <= HELD_SHARE_OF_VDD * self.vdd_v
            if not near.all():
                case = int(np.argmax(~near.all(axis=-1)))
                which = int(np.argmax(~near[case]))
                model, node, level_v = self.held[which]
                raise self.held_error(model, node, held[case, which], level_v, case)
        points = volts[:, self.output_pins]
        self.output_stage.check_points(points)
        found = self.output_splines.values(*self.output_splines.cells(points[:, None, :]))
        return {"pull_up": found[:, 0, PULL_UP], "pull_down": found[:, 0, PULL_DOWN],
                "charge_vpwr": found[:, 1, CHARGE_VPWR], "charge_vgnd": found[:, 1, CHARGE_VGND]}
