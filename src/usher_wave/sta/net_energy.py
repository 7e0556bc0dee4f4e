"""A line driver's energy per cycle on its own long net in ngspice, at the input slews that STA sees."""
from __future__ import annotations

import math
import time
from pathlib import Path

import numpy as np

from .. import measure, paper
from ..characterize import run_apart
from ..driver import stages as _stages
from ..driver.levels import cell_def, pin_arc
from ..header import Header, corner_header
from ..kit import Corner, Kit, UsherError, get_corner, get_kit, kit_ports
from ..line import decks, figures, runs
from ..spice import cache as _cache
from ..spice import session as _session
from .design import LongNet

TEMPLATE = Path(__file__).with_name("net_energy.sp")
KINDS = ("t", "ltra", "rc")
LINE_TITLES = {"t": "a lossless T line", "ltra": "a lossless LTRA line given per length",
               "rc": "an RC ladder of {sections} pi sections given per length"}
LINE_VALUES = {"t": ("z0_ohm", "td_ps"), "ltra": ("l_nh_per_mm", "c_ff_per_mm", "length_mm"),
               "rc": ("r_ohm_per_mm", "c_ff_per_mm", "length_mm", "sections")}
# the line's elements; REL and ABS at 10 as in the line decks, where at 1 the step collapsed once the line settled
LINE_ELEMENTS = {
    "t": "TLINE {out_pin} 0 FAR 0 Z0={{z0_ohm}} TD={{td_ps*1e-12}} REL=10 ABS=10",
    "ltra": "OLINE {out_pin} 0 FAR 0 LOSSLESS\n"
            ".model LOSSLESS LTRA R=0 G=0 L={{l_nh_per_mm*1e-6}} C={{c_ff_per_mm*1e-12}} LEN={{length_mm*1e-3}} "
            "REL=10 ABS=10",
    "rc": ".param r_section={{r_ohm_per_mm*length_mm/sections}} c_section={{c_ff_per_mm*1e-15*length_mm/sections}}\n"
          "{ladder}",
}

# the first hold: the staircase's round trips of a lossless line, the driver's own approach, and the ladder's
# time constants; a hold that leaves a line end unsettled is doubled
HOLD_ROUND_TRIPS = 12
HOLD_DRIVER_PS = 500.0
HOLD_LADDER_TAU = 6
MAX_HOLD_TRIES = 8
# An edge must settle within the first half of its window, because the charge still to come at 1 % of VDD
# would leave up to 1 % of C x VDD^2 out of the energy.
SETTLE_SHARE_OF_WINDOW = 0.5
SUPPLIES = ("i(vpwr)", "i(vpb)")


def positive_value(what: str, value) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise UsherError(f"{what} must be a number, not {value!r}") from None
    if isinstance(value, bool) or not (math.isfinite(number) and number > 0):
        raise UsherError(f"{what} must be positive, not {value!r}")
    return number


def net_values(net: LongNet) -> dict:
    """The deck's values of the net's line, each positive."""
    if net.kind not in KINDS:
        raise UsherError(f"net {net.net}: the energy deck takes a line of kind {', '.join(KINDS)}, not {net.kind!r}")
    values = {name: positive_value(f"net {net.net}: {name}", getattr(net, name)) for name in LINE_VALUES[net.kind]}
    if net.kind == "rc":
        values["sections"] = decks.ladder_sections("rc", net.sections)
    return values


def line_text(net: LongNet, out_pin: str) -> str:
    ladder = decks.ladder_lines("rc", out_pin, net.sections) if net.kind == "rc" else ""
    return LINE_ELEMENTS[net.kind].format(out_pin=out_pin, ladder=ladder)


def line_t0_s(net: LongNet) -> float | None:
    return None if net.t0_ps is None else net.t0_ps * 1e-12


def first_hold_s(net: LongNet, receiver_ff: float) -> float:
    hold_s = HOLD_DRIVER_PS * 1e-12
    if net.kind == "rc":
        total_f = (net.wire_ff + receiver_ff) * 1e-15
        return hold_s + HOLD_LADDER_TAU * net.r_ohm_per_mm * net.length_mm * total_f
    return hold_s + 2 * HOLD_ROUND_TRIPS * line_t0_s(net)


def net_deck(kit: Kit, corner: Corner, header: Header, line: decks.LineCell, net: LongNet, rise_slew_ps: float,
             fall_slew_ps: float, receiver_ff: float, netlist: Path) -> str:
    values = net_values(net)
    vectors = [line.vectors("t")[role] for role in ("in", "gate", "near", "far")] + list(SUPPLIES)
    return _session.render(
        str(TEMPLATE),
        cell=line.cell, corner=corner.name, in_pin=line.in_pin, out_pin=line.out_pin, held_title=line.held_title,
        held_inputs=line.held_inputs(), line_title=LINE_TITLES[net.kind].format(**values),
        models=kit.models, section=corner.model_section, options=_session.OPTIONS_FILE,
        netlist=Path(netlist).resolve(), temp_c=f"{header.temp_c:g}", vdd_v=f"{header.vdd_v:g}",
        ramp_over_slew=repr(header.ramp_s(1.0)), ports=" ".join(kit_ports(kit, line.cell)),
        rise_slew_ps=f"{rise_slew_ps:.12g}", fall_slew_ps=f"{fall_slew_ps:.12g}", receiver_ff=f"{receiver_ff:.12g}",
        line_values=" ".join(f"{name}={value:.12g}" for name, value in values.items()),
        line=line_text(net, line.out_pin), vectors=" ".join(dict.fromkeys(vectors)),
    )


def drawn_current(session) -> np.ndarray:
    """The current out of VPWR and VPB: a source's current reads positive into its + terminal."""
    return -sum(session.vector(name) for name in SUPPLIES)


def state_current(session, level_v: float) -> float:
    """The supplies' current with the input held at level_v."""
    session.alter({"in_v0": level_v})
    session.analysis("op")
    return float(drawn_current(session)[0])


def input_slew_s(header: Header, time_s, in_v, edge: str, after: float, before: float) -> float:
    lower = header.slew_lower_threshold_pct_rise if edge == "rise" else header.slew_lower_threshold_pct_fall
    upper = header.slew_upper_threshold_pct_rise if edge == "rise" else header.slew_upper_threshold_pct_fall
    return measure.transition(time_s, in_v, header.vdd_v, edge, lower, upper, header.slew_derate_from_library,
                              after, before)


def edge_results(header: Header, line: decks.LineCell, net: LongNet, vectors: dict, windows: list) -> dict:
    """Each output edge's energy over its half of the cycle, its settling, its gate ramp and regime."""
    vdd = header.vdd_v
    time_s = vectors["time"]
    t0_s = line_t0_s(net)
    found = {}
    for (in_edge, out_edge), (start_s, edge_s, end_s) in zip(pin_arc(line.cell, line.in_pin).edges("rise"), windows):
        settle_s = figures.settle_end(time_s, vectors["near"], vectors["far"], vdd, out_edge, edge_s, end_s)
        if settle_s - edge_s > SETTLE_SHARE_OF_WINDOW * (end_s - edge_s):
            raise measure.MeasureError(
                f"the output's {out_edge} not settled by {SETTLE_SHARE_OF_WINDOW:.0%} of its window: both line ends "
                f"within {figures.SETTLE_SHARE_OF_VDD:.0%} of VDD from {(settle_s - edge_s) * 1e12:.4g} ps after the "
                f"input edge of {(end_s - edge_s) * 1e12:.4g} ps")
        gate = figures.gate_ramp(time_s, vectors["gate"], vdd, figures.opposite(out_edge), edge_s, end_s)
        found[out_edge] = {
            "in_edge": in_edge,
            "in_slew_ps": input_slew_s(header, time_s, vectors["in"], in_edge, edge_s, end_s) * 1e12,
            "energy_fj": vdd * measure.integral(time_s, vectors["drawn"], start_s, end_s) * 1e15,
            "window_ps": [start_s * 1e12, end_s * 1e12],
            "settled_ps": (settle_s - edge_s) * 1e12,
            "tr_ps": gate["tr_s"] * 1e12,
            "regime": None if t0_s is None else paper.regime(gate["tr_s"], t0_s),
        }
    return found


def cycle_times(header: Header, net: LongNet, rise_slew_ps: float, fall_slew_ps: float, hold_s: float,
                what: str) -> dict:
    """The edges, the stop and the step of one cycle; a run past ngspice's count limit is refused before it
    starts."""
    rise_ramp_s, fall_ramp_s = header.ramp_s(rise_slew_ps * 1e-12), header.ramp_s(fall_slew_ps * 1e-12)
    step_s = runs.max_step_s(min(rise_ramp_s, fall_ramp_s), line_t0_s(net))
    first_s = decks.FIRST_EDGE_PS * 1e-12
    second_s = first_s + rise_ramp_s + hold_s
    stop_s = second_s + fall_ramp_s + hold_s
    if not stop_s / step_s <= runs.MAX_NGSPICE_STEPS:
        raise UsherError(f"{what}: a hold of {hold_s * 1e9:.4g} ns would take {stop_s / step_s:,.0f} steps of "
                         f"{step_s * 1e12:.3g} ps, more than ngspice's limit of {runs.MAX_NGSPICE_STEPS:,}")
    return {"first_s": first_s, "second_s": second_s, "stop_s": stop_s, "step_s": step_s}


def net_energy(kit: Kit, corner: Corner, header: Header, cell: str, in_pin: str, net: LongNet, rise_slew_ps: float,
               fall_slew_ps: float, receiver_ff: float, netlist: Path, run_dir: Path) -> dict:
    """One cycle of the driver on its net in this process's libngspice: a rising and a falling input edge,
    each held until both line ends settle. Energies in fJ, times in ps, wall times in s."""
    start_wall_s = time.perf_counter()
    rise_slew_ps = positive_value("the rise slew in ps", rise_slew_ps)
    fall_slew_ps = positive_value("the fall slew in ps", fall_slew_ps)
    receiver_ff = positive_value("the receivers' capacitance in fF", receiver_ff)
    cell_def(cell)
    net_values(net)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise UsherError(f"no extracted netlist {netlist} for {cell}; run `usher-wave extract {cell}` first")
    line = decks.line_cell(cell, _stages.read_netlist(netlist, cell), in_pin)
    what = f"{cell} pin {line.in_pin} on net {net.net}"
    hold_s = first_hold_s(net, receiver_ff)
    cycle_times(header, net, rise_slew_ps, fall_slew_ps, hold_s, what)
    deck_text = net_deck(kit, corner, header, line, net, rise_slew_ps, fall_slew_ps, receiver_ff, netlist)

    session = _session.session(Path(run_dir))
    session.load(_cache.deck_digest(deck_text, _session.HERE), deck_text,
                 f"{cell}.{line.in_pin}.{corner.name}.{net.net}.net_energy.sp")
    load_s = session.load_seconds
    vdd = header.vdd_v

    # leakage of each input state, the low one last because the transient starts from it
    current_a = {"input_high": state_current(session, vdd), "input_low": state_current(session, 0.0)}

    sim_s = 0.0
    for tries in range(1, MAX_HOLD_TRIES + 1):
        times = cycle_times(header, net, rise_slew_ps, fall_slew_ps, hold_s, f"{what}; deck {session.deck_path}")
        session.alter({"t_first_ps": decks.FIRST_EDGE_PS, "t_hold_ps": hold_s * 1e12})
        sim_s += session.analysis(f"tran {times['step_s']:.6g} {times['stop_s']:.6g} 0 {times['step_s']:.6g}")
        vectors = {role: session.vector(name) for role, name in line.vectors("t").items()
                   if role in ("in", "gate", "near", "far")}
        vectors.update(time=session.vector("time"), drawn=drawn_current(session))
        end_s = float(vectors["time"][-1])
        try:
            edges = edge_results(header, line, net, vectors, [(0.0, times["first_s"], times["second_s"]),
                                                              (times["second_s"], times["second_s"], end_s)])
        except measure.MeasureError as exc:
            if "not settled" not in str(exc) or tries == MAX_HOLD_TRIES:
                raise measure.MeasureError(f"{what}, hold {hold_s * 1e9:.4g} ns ({tries} of {MAX_HOLD_TRIES}): "
                                           f"{exc}; deck {session.deck_path}") from None
            hold_s *= 2.0
            continue
        break

    time_s = vectors["time"]
    high_s = times["second_s"] - times["first_s"]
    low_s = end_s - high_s
    t0_s = line_t0_s(net)
    energy_fj = vdd * measure.integral(time_s, vectors["drawn"], 0.0, end_s) * 1e15
    leakage_fj = vdd * (current_a["input_high"] * high_s + current_a["input_low"] * low_s) * 1e15
    return {
        "net": net.net, "cell": cell, "in_pin": line.in_pin, "out_pin": line.out_pin, "held": dict(line.held),
        "kind": net.kind, "rise_slew_ps": rise_slew_ps, "fall_slew_ps": fall_slew_ps, "receiver_ff": receiver_ff,
        "wire_ff": net.wire_ff, "t0_ps": None if t0_s is None else t0_s * 1e12, "z0_ohm": net.line_z0_ohm,
        "e_cycle_fj": energy_fj, "edges": edges, "leakage_fj": leakage_fj,
        "e_cycle_less_leakage_fj": energy_fj - leakage_fj,
        "leakage_nw": {state: vdd * current * 1e9 for state, current in current_a.items()},
        "input_high_ps": high_s * 1e12, "input_low_ps": low_s * 1e12,
        "hold_ps": hold_s * 1e12, "holds": tries, "step_ps": times["step_s"] * 1e12, "stop_ps": end_s * 1e12,
        "deck": str(session.deck_path), "ngspice": session.version, "model_loads": session.model_loads,
        "load_s": load_s, "sim_s": sim_s, "wall_s": time.perf_counter() - start_wall_s,
    }


def task(kit_name: str, corner_name: str, cell: str, in_pin: str, net: LongNet, rise_slew_ps: float,
         fall_slew_ps: float, receiver_ff: float, netlist: Path, run_dir: Path) -> dict:
    return {"kit": kit_name, "corner": corner_name, "cell": cell, "in_pin": in_pin, "net": net,
            "rise_slew_ps": rise_slew_ps, "fall_slew_ps": fall_slew_ps, "receiver_ff": receiver_ff,
            "netlist": str(netlist), "run_dir": str(run_dir)}


def run_task(task: dict) -> dict:
    kit = get_kit(task["kit"])
    corner = get_corner(task["corner"])
    return net_energy(kit, corner, corner_header(kit, corner), task["cell"], task["in_pin"], task["net"],
                      task["rise_slew_ps"], task["fall_slew_ps"], task["receiver_ff"], Path(task["netlist"]),
                      Path(task["run_dir"]))


def net_energies(tasks: list[dict], jobs: int, build_dir: Path, echo=None) -> list[dict]:
    """Each net in a fresh worker process, because a second circuit in one libngspice loads slower."""

    def done(result):
        if echo:
            echo(f"  {result['net']} ({result['cell']}): E_cycle {result['e_cycle_fj']:.4g} fJ, "
                 f"{result['wall_s']:.1f} s")

    return run_apart(run_task, tasks, jobs, build_dir, done, "net energy runs")
