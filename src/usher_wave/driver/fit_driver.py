"""`usher-wave fit-driver`: the output stage's DC sweep, each edge's alpha-power fit and Pv, and the record."""
from __future__ import annotations

import hashlib
import io
import json
from dataclasses import asdict
from pathlib import Path

import numpy as np

from ..files import write_atomic
from ..header import corner_header
from ..kit import UsherError, check_kit_cells, get_corner, get_kit
from ..spice import cache as _cache
from ..paper import i_final_eq3, matched_z0_ohm
from ..spice import session as _session
from . import levels as _levels
from . import stages as _stages
from .alpha_power import (FIT_FLOOR_FRACTION, LINEAR_REGION_DEFINITION, LINEAR_RESIDUAL_DEFINITION, PV_UNIT,
                          RESIDUAL_DEFINITION, AlphaPowerFit, LinearRegionFit, check_z0, fit_edge,
                          fit_linear_region, matching, s_per_width, saturation_voltage)
from .dc_sweep import EDGES, DcSweep, dc_deck, edge_saturation_current, run_dc_sweep
from .record import driver_path
from .tables import build_tables_apart, summary_line


def edge_figures(fit: AlphaPowerFit, vdd_v: float, w_um: float, i_device_full_a: float) -> dict:
    """I_final (eq. 3), S, the matched Z0 of the cell as drawn, and the law's error at full drive."""
    i_final_a = i_final_eq3(vdd_v, fit.pc_w_over_l_a, fit.vt_v, fit.alpha)
    return {
        "i_final_a": i_final_a,
        "i_device_full_drive_a": float(i_device_full_a),
        "i_final_error_rel": (i_final_a - i_device_full_a) / i_device_full_a,
        "w_um": w_um,
        "s_a_per_um": s_per_width(i_final_a, w_um),
        "matched_z0_ohm": matched_z0_ohm(vdd_v, i_final_a),
    }


def edge_chord_conductance(sweep: DcSweep, edge: str, vdd_v: float):
    """(drive_v, conductance_s, chord_vds_v) of one edge's device at |V_ds| = one output step: the pull-up's
    current from VPWR at out = VDD - step, or the pull-down's current into VGND at out = step, over the step."""
    if edge not in EDGES:
        raise UsherError(f"edge must be 'rise' or 'fall', not {edge!r}")
    step_v = float(sweep.out_v[-1] - sweep.out_v[0]) / (sweep.out_v.size - 1)
    if edge == "rise":
        j = sweep.out_index(vdd_v - step_v)
        return vdd_v - sweep.gate_v, sweep.i_vpwr_a[:, j] / step_v, step_v
    j = sweep.out_index(step_v)
    return sweep.gate_v.copy(), sweep.i_vgnd_a[:, j] / step_v, step_v


def linear_region_figures(linear: LinearRegionFit, fit: AlphaPowerFit, vdd_v: float, chord_vds_v: float) -> dict:
    return {
        "pv": linear.pv,
        "pv_unit": PV_UNIT,
        "linear_region": {
            "definition": LINEAR_REGION_DEFINITION,
            "chord_vds_v": chord_vds_v,
            "residual": {"definition": LINEAR_RESIDUAL_DEFINITION, "rms_rel": linear.residual_rms_rel,
                         "max_rel": linear.residual_max_rel, "n_points": linear.n_points},
        },
        "v_dsat_full_drive_v": float(saturation_voltage(vdd_v, fit.vt_v, fit.alpha, linear.pv)),
    }


def netlist_path(kit, cell: str, out_dir: Path) -> Path:
    path = Path(out_dir) / "extracted" / f"{cell}.spice"
    if not path.is_file():
        from ..extract import extract_cells

        path = extract_cells(kit, [cell], Path(out_dir) / "extracted")[cell]
    return path


def sweep_bytes(sweep: DcSweep, sweep_sha: str) -> bytes:
    buffer = io.BytesIO()
    np.savez(buffer, sweep_sha256=sweep_sha, **asdict(sweep))
    return buffer.getvalue()


def fit_edges(sweep: DcSweep, stage: _stages.Stage, gate_net: str, vdd_v: float, cell: str, deck_path: Path) -> dict:
    edges = {}
    for edge, info in EDGES.items():
        drive_v, current_a, out_at_v = edge_saturation_current(sweep, edge, vdd_v)
        chord_drive_v, conductance_s, chord_vds_v = edge_chord_conductance(sweep, edge, vdd_v)
        try:
            fit = fit_edge(drive_v, current_a)
            linear = fit_linear_region(chord_drive_v, conductance_s, fit)
        except UsherError as exc:
            raise UsherError(f"{cell} {edge} ({info['device']}): {exc}; deck {deck_path}") from None
        full = int(np.argmax(drive_v))
        edges[edge] = {
            "device": f"{info['device']} {info['kind']}fets",
            "fitted_current": f"{info['current']} at out = {out_at_v:.6g} V (|V_ds| = VDD), "
                              f"against |V_gs| = {'VDD - V_gate' if edge == 'rise' else 'V_gate'}",
            "pc_w_over_l_a_per_v_alpha": fit.pc_w_over_l_a,
            "vt_v": fit.vt_v,
            "alpha": fit.alpha,
            "residual": {"definition": RESIDUAL_DEFINITION, "rms_rel": fit.residual_rms_rel,
                         "max_rel": fit.residual_max_rel, "n_points": fit.n_points},
            "fitted_drive_range_v": [fit.drive_lo_v, fit.drive_hi_v],
            "fit_floor_fraction_of_full_drive": FIT_FLOOR_FRACTION,
            **edge_figures(fit, vdd_v, stage.width_um(info["kind"], gate_net), float(current_a[full])),
            **linear_region_figures(linear, fit, vdd_v, chord_vds_v),
        }
    return edges


def fit_pin(kit, corner, header, cell: str, netlist_file: Path, all_stages: list, levels, z0, out_dir: Path) -> dict:
    """One input pin's DC sweep of the output stage, with the stage's other gates at their levels, its fits
    and its solver tables."""
    found = sweep_pin(kit, corner, header, cell, netlist_file, all_stages, levels, z0, out_dir)
    tables = build_tables_apart(kit.name, corner.name, cell, levels.pin, netlist_file, out_dir)
    found["tables"] = {"path": tables.path, "key": tables.key, "summary": summary_line(tables)}
    return found


def sweep_pin(kit, corner, header, cell: str, netlist_file: Path, all_stages: list, levels, z0,
              out_dir: Path) -> dict:
    """fit_pin without the solver tables: the sweep, written beside the fit, and each edge's fit."""
    vdd = header.vdd_v
    stage = _stages.output_stage(all_stages)
    hold = levels.stage(stage.index)
    deck = dc_deck(kit, corner, header, cell, stage, hold)
    netlist_sha = _session.file_digest(netlist_file)
    deck_sha = _cache.deck_digest(deck, _session.HERE)
    sweep_sha = hashlib.sha256(f"{deck_sha}\n{netlist_sha}".encode()).hexdigest()
    session = _session.session(out_dir / "runs" / "fit-driver" / cell)
    sweep = run_dc_sweep(session, deck, deck_sha, f"{cell}.{levels.pin}.{corner.name}.dc_stage{stage.index}.sp", vdd)
    deck_path = session.deck_path
    edges = fit_edges(sweep, stage, hold.gate_net, vdd, cell, deck_path)
    target = driver_path(out_dir, corner.name, cell)
    sweep_file = write_atomic(target.with_name(f"{cell}.{levels.pin}.dc_sweep.npz"), sweep_bytes(sweep, sweep_sha))
    found = {
        "side": levels.side_levels,
        "gate_net": hold.gate_net,
        "held": hold.held_levels,
        "deck": str(deck_path),
        "sweep_sha256": sweep_sha,
        "sweep_hash_of": "deck text (with the stage netlist) and every file it includes, and the extracted netlist",
        "sweep": {
            "gate_v": [float(sweep.gate_v[0]), float(sweep.gate_v[-1]), int(sweep.gate_v.size)],
            "out_v": [float(sweep.out_v[0]), float(sweep.out_v[-1]), int(sweep.out_v.size)],
            "data": str(sweep_file),
        },
        "edges": edges,
        "matching": None,
    }
    if z0 is not None:
        found["matching"] = matching(
            i_final_p_a=edges["rise"]["i_final_a"], w_p_um=edges["rise"]["w_um"],
            i_final_n_a=edges["fall"]["i_final_a"], w_n_um=edges["fall"]["w_um"], z0_ohm=z0, vdd_v=vdd)
    return found


def fit_driver_command(kit_name: str, cell: str, corner_name: str, z0, out_dir: Path, echo) -> dict:
    """OUT/drivers/CORNER/CELL.json and a short summary, one fit a combinational input pin; every input is
    checked before anything runs."""
    kit = get_kit(kit_name)
    check_kit_cells(kit, [cell])
    corner = get_corner(corner_name)
    if z0 is not None:
        z0 = check_z0(z0)
    header = corner_header(kit, corner)
    out_dir = Path(out_dir)

    netlist_file = netlist_path(kit, cell, out_dir)
    all_stages = _stages.find_stages(_stages.read_netlist(netlist_file, cell))
    pins = _levels.cell_pins(all_stages, cell)
    levels = {pin: _levels.pin_levels(all_stages, cell, pin) for pin in pins}
    for pin_levels in levels.values():
        check_stages_held(all_stages, pin_levels)
    session = _session.session(out_dir / "runs" / "fit-driver" / cell)
    result = {
        "cell": cell,
        "kit": kit.name,
        "corner": corner.name,
        "vdd_v": header.vdd_v,
        "temp_c": header.temp_c,
        "models": str(kit.models),
        "model_section": corner.model_section,
        "netlist": str(netlist_file),
        "netlist_sha256": _session.file_digest(netlist_file),
        "ngspice_version": session.version,
        "stages": [s.as_dict() for s in all_stages],
        "output_stage": _stages.output_stage(all_stages).index,
        "z0_ohm": z0,
        "default_pin": pins[0],
        "pins": {pin: fit_pin(kit, corner, header, cell, netlist_file, all_stages, levels[pin], z0, out_dir)
                 for pin in pins},
    }
    target = driver_path(out_dir, corner.name, cell)
    write_atomic(target, json.dumps(result, indent=1) + "\n")
    for line in summary_lines(result):
        echo(line)
    for pin, found in result["pins"].items():
        echo(f"  -> {found['tables']['path']}")
    echo(f"  -> {target}")
    return result


def check_stages_held(all_stages: list, levels) -> None:
    """Every stage's held gates against its netlist, before any run."""
    for stage in all_stages:
        _stages.instance_nodes(stage, "g", "out", levels.stage(stage.index))


def summary_lines(result: dict) -> list[str]:
    stage = next(s for s in result["stages"] if s["index"] == result["output_stage"])
    lines = [f"{result['cell']} {result['corner']} ({result['vdd_v']:g} V, {result['temp_c']:g} C): output stage "
             f"{stage['index']} of {len(result['stages'])}, gates {', '.join(stage['gate_nets'])} -> {stage['output_net']}"]
    for pin, found in result["pins"].items():
        sweep = found["sweep"]
        held = ", ".join(f"{net} at {level}" for net, level in found["held"].items())
        lines.append(f" pin {pin}: swept gate {found['gate_net']}{', held ' + held if held else ''}; DC sweep "
                     f"{sweep['gate_v'][2]} x {sweep['out_v'][2]}, out {sweep['out_v'][0]:g}..{sweep['out_v'][1]:g} V")
        for edge, figures in found["edges"].items():
            residual = figures["residual"]
            linear = figures["linear_region"]["residual"]
            low_v, high_v = figures["fitted_drive_range_v"]
            lines.append(
                f"  {edge} ({figures['device']}, W {figures['w_um']:.3f} um): alpha {figures['alpha']:.3f}  "
                f"Vt {figures['vt_v']:.3f} V  Pc*W/L {figures['pc_w_over_l_a_per_v_alpha'] * 1e3:.4f} mA/V^alpha  "
                f"residual {residual['rms_rel'] * 100:.2f} % rms, {residual['max_rel'] * 100:.2f} % max "
                f"({residual['n_points']} points, |Vgs| {low_v:.3f}..{high_v:.3f} V)")
            lines.append(
                f"    I_final {figures['i_final_a'] * 1e3:.4f} mA (device {figures['i_device_full_drive_a'] * 1e3:.4f} mA, "
                f"{figures['i_final_error_rel'] * 100:+.2f} %)  S {figures['s_a_per_um'] * 1e3:.4f} mA/um  "
                f"matched Z0 {figures['matched_z0_ohm']:.1f} ohm  Pv {figures['pv']:.4f} {figures['pv_unit']}  "
                f"Vdsat {figures['v_dsat_full_drive_v']:.3f} V at full drive, linear residual "
                f"{linear['rms_rel'] * 100:.2f} % rms, {linear['max_rel'] * 100:.2f} % max ({linear['n_points']} points)")
        matched = found.get("matching")
        if matched:
            lines.append(f"  Z0 {matched['z0_ohm']:g} ohm: lambda-p {matched['lambda_p']:.4f}  "
                         f"lambda-n {matched['lambda_n']:.4f}  matched width p {matched['matched_width_p_um']:.2f} um, "
                         f"n {matched['matched_width_n_um']:.2f} um")
        lines.append(found["tables"]["summary"])
    return lines
