"""A cell instance of a deck as the solver runs it: each stage's tables and the extracted capacitors."""
from __future__ import annotations

import numpy as np

from ..driver import stages as _stages
from ..driver.tables import CURRENTS, RAILS, TERMINALS, DriverTables, StageModel
from .elements import GROUND, Instance, SolverError

# signs that turn each table current into the current out of its node into the stage
CURRENT_SIGNS = {"i_out_a": -1.0, "i_vpwr_a": 1.0, "i_vgnd_a": -1.0, "i_vpb_a": 1.0, "i_vnb_a": -1.0}
CURRENT_TERMINALS = {"i_out_a": "out", "i_vpwr_a": "VPWR", "i_vgnd_a": "VGND", "i_vpb_a": "VPB", "i_vnb_a": "VNB"}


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
        nets = list(netlist.ports)
        for device in netlist.devices:
            nets += [net for net in (device.drain, device.gate, device.source, device.body) if net not in nets]
        self.net_nodes = {net: port_nodes.get(net, f"{instance.name}.{net}".lower()) for net in nets}
        self.nodes = tuple(dict.fromkeys(self.net_nodes.values()))
        self.index = {node: i for i, node in enumerate(self.nodes)}
        self.stages = [StageModel(self.cell, stage) for stage in tables.stages]
        self.output_stage = next(model for model in self.stages if model.index == tables.output_stage)
        self.rail_levels = {"VPWR": tables.vdd_v, "VPB": tables.vdd_v, "VGND": 0.0, "VNB": 0.0}
        self.terminals = [self.stage_terminals(model) for model in self.stages]
        self.linear = self.linear_capacitance(netlist)

    def node_of(self, net: str) -> int:
        if net not in self.net_nodes:
            raise SolverError(f"{self.name}: {self.cell} has no net {net}")
        return self.index[self.net_nodes[net]]

    def stage_terminals(self, model: StageModel) -> dict:
        found = {"gate": self.node_of(model.gate_net), "out": self.node_of(model.output_net)}
        found.update({rail: self.node_of(rail) for rail in RAILS})
        return found

    def linear_capacitance(self, netlist: _stages.Netlist) -> np.ndarray:
        """The extracted capacitors as a capacitance matrix over the nodes; one to ground or between two
        rails adds nothing that the solver needs, and one that reaches ground is stamped on one side."""
        size = len(self.nodes)
        matrix = np.zeros((size, size))
        for capacitor in netlist.capacitors:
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

    def check_rails(self, volts: np.ndarray) -> None:
        terminals = self.terminals[0]
        for rail, level_v in self.rail_levels.items():
            if abs(volts[terminals[rail]] - level_v) > 1e-6:
                raise SolverError(f"{self.name}: {rail} is at {volts[terminals[rail]]:.6g} V, but the tables of "
                                  f"{self.cell} were swept with it at {level_v:g} V")

    def evaluate(self, volts: np.ndarray):
        volts = np.asarray(volts, dtype=float)
        size = len(self.nodes)
        current = np.zeros(size)
        conductance = np.zeros((size, size))
        charge = self.linear @ volts
        capacitance = self.linear.copy()
        for model, terminals in zip(self.stages, self.terminals):
            gate, out = terminals["gate"], terminals["out"]
            (values, by_gate, by_out), (charges, charge_by_gate, charge_by_out) = model(volts[gate], volts[out])
            for k, name in enumerate(CURRENTS):
                node = terminals[CURRENT_TERMINALS[name]]
                sign = CURRENT_SIGNS[name]
                current[node] += sign * values[k]
                conductance[node, gate] += sign * by_gate[k]
                conductance[node, out] += sign * by_out[k]
            for k, terminal in enumerate(TERMINALS):
                node = terminals[terminal]
                charge[node] += charges[k]
                capacitance[node, gate] += charge_by_gate[k]
                capacitance[node, out] += charge_by_out[k]
        return current, conductance, charge, capacitance

    def monitors(self, volts: np.ndarray) -> dict:
        """The output stage's pull-up current from VPWR and pull-down current into VGND (its channels), and
        the charge it holds at each rail. Newton starts with the rails at 0 V, so they are checked here, at
        each accepted point."""
        self.check_rails(volts)
        terminals = self.terminals[self.stages.index(self.output_stage)]
        (values, _, _), (charges, _, _) = self.output_stage(volts[terminals["gate"]], volts[terminals["out"]])
        names = list(TERMINALS)
        return {"pull_up": float(values[CURRENTS.index("i_vpwr_a")]),
                "pull_down": float(values[CURRENTS.index("i_vgnd_a")]),
                "charge_vpwr": float(charges[names.index("VPWR")]),
                "charge_vgnd": float(charges[names.index("VGND")])}
