"""DC sweep of one stage over gate and output voltage (dc_stage.sp)."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..kit import UsherError
from ..spice import session as _session
from . import stages as _stages

SWEEP_POINTS = 41
# the output runs past both rails, where an overdriven line's reflections take the near end
OUT_START_FRACTION = -0.5
OUT_STOP_FRACTION = 1.5
# share of the sweep step within which a swept point is the bias asked for
GRID_TOLERANCE_FRACTION = 1e-3

EDGES = {
    "rise": {"device": "pull-up", "kind": "p", "current": "current from VPWR", "out_share": 0.0},
    "fall": {"device": "pull-down", "kind": "n", "current": "current into VGND", "out_share": 1.0},
}

# The scale of a nested dc is its inner source (VO); the outer source VG has none, so v(g) and v(out)
# are read. Vectors are flat with the inner source fastest: gate_row * n_out + out_column.
SWEEP_VECTORS = ("v(g)", "v(out)", "i(vo)", "i(vpwr)", "i(vgnd)", "i(vpb)", "i(vnb)")


@dataclass(frozen=True)
class DcSweep:
    """Currents on the [gate, out] grid: i_out_a out of the stage, i_vpwr_a and i_vpb_a delivered by
    their supplies, i_vgnd_a and i_vnb_a into theirs."""

    gate_v: np.ndarray
    out_v: np.ndarray
    i_out_a: np.ndarray
    i_vpwr_a: np.ndarray
    i_vgnd_a: np.ndarray
    i_vpb_a: np.ndarray
    i_vnb_a: np.ndarray

    def out_index(self, target_v: float) -> int:
        step_v = float(np.min(np.abs(np.diff(self.out_v)))) if self.out_v.size > 1 else 1.0
        j = int(np.argmin(np.abs(self.out_v - target_v)))
        if abs(self.out_v[j] - target_v) > GRID_TOLERANCE_FRACTION * step_v:
            raise UsherError(f"the DC sweep has no output point at {target_v:g} V (nearest {self.out_v[j]:g} V)")
        return j


def sweep_from_vectors(vectors: dict, gate_v: np.ndarray, out_v: np.ndarray) -> DcSweep:
    """ngspice's flat vectors on the [gate, out] grid, each node voltage checked against the grid."""
    gate_count, out_count = len(gate_v), len(out_v)
    if gate_count < 2 or out_count < 2:
        raise UsherError(f"the DC sweep's grid of {gate_count} x {out_count} needs two points on each axis")
    shaped = {}
    for name in SWEEP_VECTORS:
        if name not in vectors:
            raise UsherError(f"the DC sweep lacks vector {name}")
        try:
            values = np.asarray(vectors[name], dtype=float)
        except (TypeError, ValueError):
            raise UsherError(f"the DC sweep's {name} is not numbers") from None
        if values.shape != (gate_count * out_count,):
            raise UsherError(f"the DC sweep's {name} has {values.size} points, not {gate_count} x {out_count}")
        if not np.all(np.isfinite(values)):
            raise UsherError(f"the DC sweep's {name} holds a non-finite value")
        shaped[name] = values.reshape(gate_count, out_count)
    gate_tolerance_v = GRID_TOLERANCE_FRACTION * float(np.min(np.diff(gate_v)))
    out_tolerance_v = GRID_TOLERANCE_FRACTION * float(np.min(np.diff(out_v)))
    if np.max(np.abs(shaped["v(g)"] - np.asarray(gate_v)[:, None])) > gate_tolerance_v:
        raise UsherError("the DC sweep's gate voltages are not the grid asked for (rows)")
    if np.max(np.abs(shaped["v(out)"] - np.asarray(out_v)[None, :])) > out_tolerance_v:
        raise UsherError("the DC sweep's output voltages are not the grid asked for (columns)")
    return DcSweep(
        gate_v=np.asarray(gate_v, dtype=float), out_v=np.asarray(out_v, dtype=float),
        i_out_a=shaped["i(vo)"], i_vpwr_a=-shaped["i(vpwr)"], i_vgnd_a=shaped["i(vgnd)"],
        i_vpb_a=-shaped["i(vpb)"], i_vnb_a=shaped["i(vnb)"],
    )


def edge_saturation_current(sweep: DcSweep, edge: str, vdd_v: float):
    """(drive_v, current_a, out_v) of one edge's device at |V_ds| = VDD: the pull-up's current from VPWR
    at out = 0 V against VDD - V_gate, or the pull-down's current into VGND at out = VDD against V_gate."""
    if edge not in EDGES:
        raise UsherError(f"edge must be 'rise' or 'fall', not {edge!r}")
    j = sweep.out_index(EDGES[edge]["out_share"] * vdd_v)
    if edge == "rise":
        return vdd_v - sweep.gate_v, sweep.i_vpwr_a[:, j], float(sweep.out_v[j])
    return sweep.gate_v.copy(), sweep.i_vgnd_a[:, j], float(sweep.out_v[j])


def sweep_grid(vdd_v: float) -> tuple[np.ndarray, np.ndarray]:
    gate = np.linspace(0.0, vdd_v, SWEEP_POINTS)
    out = np.linspace(OUT_START_FRACTION * vdd_v, OUT_STOP_FRACTION * vdd_v, SWEEP_POINTS)
    return gate, out


def volts(value: float) -> str:
    return f"{value:.10g}"


def held_title(hold) -> str:
    if hold is None or not hold.held:
        return ""
    return ", " + ", ".join(f"{net} held at {'VDD' if level else '0 V'}" for net, level in hold.held)


def dc_deck(kit, corner, header, cell: str, stage: _stages.Stage, hold=None) -> str:
    vdd = header.vdd_v
    gate, out = sweep_grid(vdd)
    gate_net = stage.gate_nets[0] if hold is None else hold.gate_net
    return _session.render(
        "dc_stage.sp",
        cell=cell, corner=corner.name, stage_index=stage.index, gate_net=gate_net,
        held_title=held_title(hold), held_sources=_stages.held_sources(hold),
        output_net=stage.output_net, points=SWEEP_POINTS,
        vout_start_v=volts(out[0]), vout_stop_v=volts(out[-1]),
        vout_step_v=volts((out[-1] - out[0]) / (SWEEP_POINTS - 1)),
        vgate_start_v=volts(gate[0]), vgate_stop_v=volts(gate[-1]),
        vgate_step_v=volts((gate[-1] - gate[0]) / (SWEEP_POINTS - 1)),
        models=kit.models, section=corner.model_section, options=_session.OPTIONS_FILE,
        temp_c=f"{header.temp_c:g}", vdd_v=f"{vdd:g}",
        stage_netlist=_stages.stage_netlist(stage).rstrip("\n"),
        stage_nodes=_stages.instance_nodes(stage, "g", "out", hold), stage_subckt=stage.subckt,
    )


def run_dc_sweep(session, deck_text: str, key: str, name: str, vdd_v: float) -> DcSweep:
    session.load(key, deck_text, name)
    session.alter({"vg_v": 0.0, "vo_v": 0.0})
    session.analysis("run")
    gate, out = sweep_grid(vdd_v)
    return sweep_from_vectors(session.vectors(SWEEP_VECTORS), gate, out)


def stage_op(session, gate_v: float, out_v: float) -> dict:
    """A plain op of the loaded stage deck at one bias, with the signs of DcSweep."""
    session.alter({"vg_v": float(gate_v), "vo_v": float(out_v)})
    session.analysis("op")
    vectors = session.vectors(SWEEP_VECTORS)
    return {"gate_v": float(vectors["v(g)"][0]), "out_v": float(vectors["v(out)"][0]),
            "i_out_a": float(vectors["i(vo)"][0]), "i_vpwr_a": float(-vectors["i(vpwr)"][0]),
            "i_vgnd_a": float(vectors["i(vgnd)"][0])}
