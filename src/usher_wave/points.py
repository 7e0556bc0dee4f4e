"""ngspice runs at single points of an arc, through the cache."""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure
from .cells import Arc, CellDef, StillToggle
from .header import Header
from .kit import Corner, Kit, UsherError, kit_ports
from .spice import cache as _cache
from .spice import session as _session

# arc bound
ARC_ERROR_PCT = 5.0
ARC_ERROR_PS = 2.0

SETTLE_FRACTION = 1e-4
# the supply current's band is a share of its own excursion, which a slow edge makes small, so it is wider than
# the input's and output's: at 1e-4, nand2_4's B->Y at 1.5 ns and 0.5 fF reached it only 21 ns after the ramp,
# on the slow tail of the current that follows Y's rise
SUPPLY_SETTLE_FRACTION = 1e-3
MAX_WINDOW_TRIES = 4
FIRST_EDGE_S = 20e-12

# transient step: a share of the output transition and of the input ramp, with a floor
STEP_SHARE_OF_TRANSITION = 1 / 40
STEP_SHARE_OF_RAMP = 1 / 2
STEP_FLOOR_S = 0.2e-12

# an input toggle that leaves the output still: the edge its window is sized for, and how far the output
# may glitch by coupling without making an edge
STILL_EDGE_S = 50e-12
STILL_SHARE_OF_VDD = 0.5
# a floating three-state output is held through this resistance by a source, as another driver of its bus
# would hold it, because on its own it follows the data pin by coupling
HOLD_OHM = 1.0


@dataclass
class Context:
    kit: Kit
    corner: Corner
    header: Header
    cell: str
    celldef: CellDef
    netlist: Path
    cache: _cache.Cache
    session: object = None
    deck_text: str = ""
    deck_hash: str = ""
    measure_hash: str = ""
    runs: list = field(default_factory=list)
    report_run: object = None

    @property
    def vdd(self) -> float:
        return self.header.vdd_v


def level_param(pin: str, end: int) -> str:
    """The deck parameter of an input pin's level before (0) and after (1) its first edge."""
    return f"{pin.lower()}_v{end}"


def source_name(pin: str) -> str:
    return f"V{pin}"


def deck_for(kit: Kit, corner: Corner, header: Header, cell: str, celldef: CellDef, netlist: Path) -> str:
    pulse = "{t_first_ps*1e-12} {ramp_s} {ramp_s} {t_hold_ps*1e-12} 1"
    sources = [f"{source_name(pin)} {pin} 0 PULSE({{{level_param(pin, 0)}}} {{{level_param(pin, 1)}}} {pulse})"
               for pin in celldef.inputs]
    levels = " ".join(f"{level_param(pin, end)}=0" for pin in celldef.inputs for end in (0, 1))
    saves = ([f"v({pin})" for pin in celldef.inputs] + [f"v({celldef.output})", "i(VPWR)", "i(VPB)", "i(VQ)"]
             + [f"i({source_name(pin)})" for pin in celldef.inputs] + ["i(VGND)", "i(VNB)"])
    return _session.render(
        celldef.template,
        cell=cell, corner=corner.name, in_pins=" ".join(celldef.inputs), out_pin=celldef.output,
        enable_pin=celldef.three_state, models=kit.models, section=corner.model_section,
        options=_session.OPTIONS_FILE, netlist=Path(netlist).resolve(), temp_c=f"{header.temp_c:g}",
        vdd_v=f"{header.vdd_v:g}", ramp_over_slew=repr(header.ramp_s(1.0)), ports=" ".join(kit_ports(kit, cell)),
        level_params=f".param {levels}", input_sources="\n".join(sources), saves=" ".join(saves),
    )


def open_context(context: Context):
    context.deck_text = deck_for(context.kit, context.corner, context.header, context.cell, context.celldef,
                                 context.netlist)
    context.deck_hash = _cache.deck_digest(context.deck_text, _session.HERE)
    definition = dict(context.header.measurement_definition(), settle_fraction=SETTLE_FRACTION,
                      supply_settle_fraction=SUPPLY_SETTLE_FRACTION,
                      window_rule="input edge start until the input, the output and the supply current settle",
                      arc_bound=[ARC_ERROR_PCT, ARC_ERROR_PS])
    context.measure_hash = _cache.measurement_digest(definition)


def ensure_loaded(context: Context):
    if context.session is None:
        context.session = _session.session()
    name = f"{context.cell}.{context.corner.name}.sp"
    if context.session.load(context.deck_hash, context.deck_text, name):
        context.runs.append({"kind": "model_load", "cell": context.cell,
                             "sim_s": context.session.load_seconds})


def cached_run(context: Context, point: dict, analysis: str, measure_figures, tag: str = "") -> dict:
    """The figures of one run; tag tells apart two measurements of the same run."""
    version = (context.session or _session.session()).version
    key = _cache.point_key(context.deck_hash, context.measure_hash, version,
                           [point, analysis, tag] if tag else [point, analysis])
    kind = analysis.split()[0]
    hit = context.cache.get(key)
    if hit is not None:
        context.runs.append({"kind": kind, "point": point, "sim_s": 0.0, "cached": True})
        if context.report_run:
            context.report_run(context.cell, True)
        return hit
    ensure_loaded(context)
    context.session.alter(point)
    sim_s = context.session.analysis(analysis)
    run = {"kind": kind, "point": point, "sim_s": sim_s, "cached": False, "deck": str(context.session.deck_path)}
    try:
        figures = measure_figures(context.session)
    except measure.MeasureError:
        # a run that ran but could not be measured still counts in the job's runs and time
        context.runs.append(dict(run, failed=True))
        raise
    context.runs.append(run)
    context.cache.put(key, figures)
    if context.report_run:
        context.report_run(context.cell, False)
    return figures


def max_step(ramp_s: float, transition_s: float) -> float:
    return max(min(ramp_s * STEP_SHARE_OF_RAMP, transition_s * STEP_SHARE_OF_TRANSITION), STEP_FLOOR_S)


class NoEdgeError(measure.MeasureError):
    """An output that does not move when its arc says it must: a side state set wrongly."""


def thresholds(header: Header, input_edge: str, output_edge: str) -> tuple[float, float, float, float]:
    rise_out = output_edge == "rise"
    return (header.input_threshold_pct_rise if input_edge == "rise" else header.input_threshold_pct_fall,
            header.output_threshold_pct_rise if rise_out else header.output_threshold_pct_fall,
            header.slew_lower_threshold_pct_rise if rise_out else header.slew_lower_threshold_pct_fall,
            header.slew_upper_threshold_pct_rise if rise_out else header.slew_upper_threshold_pct_fall)


def supply_energy_j(vectors: dict, vdd: float, start_s: float, end_s: float) -> float:
    time_s = vectors["time"]
    return (measure.supply_energy(time_s, vectors["i(vpwr)"], vdd, start_s, end_s)
            + measure.supply_energy(time_s, vectors["i(vpb)"], vdd, start_s, end_s))


def input_capacitance_f(vectors: dict, pin: str, vdd: float, start_s: float, end_s: float) -> float:
    # the input source's current is positive into its + terminal, so it is negated
    current = -vectors[f"i({source_name(pin).lower()})"]
    return measure.charge_over_swing(vectors["time"], current, vdd, start_s, end_s)


def check_output_edge(vectors: dict, header: Header, input_pin: str, output_pin: str, input_edge: str,
                      output_edge: str, start_s: float, end_s: float):
    """Raise NoEdgeError when the output never crosses its threshold in the window."""
    _, output_pct, _, _ = thresholds(header, input_edge, output_edge)
    times = measure.crossings(vectors["time"], vectors[f"v({output_pin})"], header.vdd_v * output_pct / 100.0,
                              output_edge)
    if not np.any((times >= start_s) & (times < end_s)):
        level_v = float(np.interp(end_s, vectors["time"], vectors[f"v({output_pin})"]))
        raise NoEdgeError(f"no output edge: {output_pin} stays at {level_v:.3f} V while {input_pin} "
                          f"{'rises' if input_edge == 'rise' else 'falls'}, where the arc needs a {output_edge}")


def supply_settle_time(vectors: dict, rest_supply_a: float, start_s: float, end_s: float) -> float:
    """When the current from VPWR and VPB comes to stay within SUPPLY_SETTLE_FRACTION of its largest excursion
    from rest_supply_a."""
    time_s = vectors["time"]
    supply_a = -(vectors["i(vpwr)"] + vectors["i(vpb)"])
    window = (time_s >= start_s) & (time_s <= end_s)
    if not np.any(window) or not math.isfinite(rest_supply_a):
        raise measure.MeasureError(f"no supply current to settle between {start_s:.4g} and {end_s:.4g} s "
                                   f"against a rest of {rest_supply_a!r} A")
    excursion_a = float(np.max(np.abs(supply_a[window] - rest_supply_a)))
    return measure.settle_time(time_s, supply_a, rest_supply_a, SUPPLY_SETTLE_FRACTION * excursion_a, after=start_s,
                               before=end_s, unit="A")


def edge_figures(vectors: dict, header: Header, input_pin: str, output_pin: str, input_edge: str,
                 output_edge: str, start_s: float, end_s: float, rest_supply_a: float) -> dict:
    """Delay, transition, window and energies of one output edge within [start_s, end_s).

    The window ends once the input, the output and the supply current have settled, the last to rest_supply_a,
    the supply current of the state that the edge leaves."""
    vdd = header.vdd_v
    time_s = vectors["time"]
    v_in, v_out = vectors[f"v({input_pin})"], vectors[f"v({output_pin})"]
    input_pct, output_pct, lower_pct, upper_pct = thresholds(header, input_edge, output_edge)
    rail_v = vdd if output_edge == "rise" else 0.0
    input_rail_v = vdd if input_edge == "rise" else 0.0
    band_v = SETTLE_FRACTION * vdd

    check_output_edge(vectors, header, input_pin, output_pin, input_edge, output_edge, start_s, end_s)
    # behind an inner stage the output settles before a slow input ramp ends, while the first stage still
    # draws current, so the window waits for all three
    settle_s = max(measure.settle_time(time_s, v_out, rail_v, band_v, after=start_s, before=end_s),
                   measure.settle_time(time_s, v_in, input_rail_v, band_v, after=start_s, before=end_s),
                   supply_settle_time(vectors, rest_supply_a, start_s, end_s))
    delay_s = measure.delay(time_s, v_in, v_out, vdd, input_edge, output_edge, input_pct, output_pct,
                            after=start_s, before=end_s)
    transition_s = measure.transition(time_s, v_out, vdd, output_edge, lower_pct, upper_pct,
                                      header.slew_derate_from_library, after=start_s, before=end_s)
    return {"in_edge": input_edge, "delay_s": delay_s, "transition_s": transition_s,
            "window_s": settle_s - start_s, "supply_energy_j": supply_energy_j(vectors, vdd, start_s, settle_s),
            "load_charge_c": measure.charge(time_s, vectors["i(vq)"], start_s, settle_s),
            "input_charge_over_swing_f": input_capacitance_f(vectors, input_pin, vdd, start_s, settle_s)}


def still_figures(vectors: dict, header: Header, input_pin: str, output_pin: str, input_edge: str,
                  start_s: float, end_s: float) -> dict:
    """Energies of an input edge that leaves the output within STILL_SHARE_OF_VDD of where it was."""
    vdd = header.vdd_v
    time_s = vectors["time"]
    v_out = vectors[f"v({output_pin})"]
    # a window that ends with the run ends at its last sample
    end_s = min(end_s, float(time_s[-1]))
    window = (time_s >= start_s) & (time_s <= end_s)
    moved_v = float(np.max(np.abs(v_out[window] - np.interp(start_s, time_s, v_out))))
    if moved_v >= STILL_SHARE_OF_VDD * vdd:
        raise measure.MeasureError(f"{output_pin} moved {moved_v:.3f} V while {input_pin} "
                                   f"{'rose' if input_edge == 'rise' else 'fell'}, where it must stay still")
    return {"in_edge": input_edge, "window_s": end_s - start_s,
            "supply_energy_j": supply_energy_j(vectors, vdd, start_s, end_s),
            "load_charge_c": measure.charge(time_s, vectors["i(vq)"], start_s, end_s),
            "input_charge_over_swing_f": input_capacitance_f(vectors, input_pin, vdd, start_s, end_s),
            "output_moved_v": moved_v}


def pin_levels(context: Context, switching: str, first_edge: str, side: dict) -> dict:
    """Deck levels of every input: the switching pin's pulse, the others held."""
    vdd = context.vdd
    out = {}
    for pin in context.celldef.inputs:
        if pin == switching:
            start_v = 0.0 if first_edge == "rise" else vdd
            out[level_param(pin, 0)], out[level_param(pin, 1)] = start_v, vdd - start_v
        elif pin in side:
            out[level_param(pin, 0)] = out[level_param(pin, 1)] = vdd * side[pin]
        else:
            raise UsherError(f"{context.cell}: no level for input {pin} while {switching} switches")
    return out


def pulse_run(context: Context, where: str, halves, slew_ps: float, load_ff: float,
              fastest_guess_s: float, slowest_guess_s: float, params: dict, settle_guess_s: float = 0.0) -> dict:
    """One input pulse whose two halves are measured by halves = [(key, measure(vectors, start, end))].

    Each hold allows the ramp and the longer of 10 slowest transitions and settle_guess_s. A window too short
    for the edge to settle is run again with a longer hold, and a step too long for the edge it gave is run
    again at the step that edge calls for."""
    header = context.header
    ramp_s = header.ramp_s(slew_ps * 1e-12)
    fastest_s = max(fastest_guess_s, 1e-12)
    slowest_s = max(slowest_guess_s, fastest_s)
    settle_s = max(settle_guess_s, 0.0)
    last_error = None
    for _ in range(MAX_WINDOW_TRIES):
        hold_s = ramp_s + max(10.0 * slowest_s, settle_s) + 100e-12
        second_edge_s = FIRST_EDGE_S + ramp_s + hold_s
        stop_s = second_edge_s + ramp_s + hold_s
        step_s = max_step(ramp_s, fastest_s)
        point = {"slew_ps": slew_ps, "load_ff": load_ff, "t_first_ps": round(FIRST_EDGE_S * 1e12, 6),
                 "t_hold_ps": round(hold_s * 1e12, 6), **params}
        analysis = f"tran {step_s:.6g} {stop_s:.6g} 0 {step_s:.6g}"
        windows = [(FIRST_EDGE_S, second_edge_s), (second_edge_s, stop_s)]

        def measure_figures(session, windows=windows):
            names = ["time", *(f"v({pin})" for pin in context.celldef.inputs), f"v({context.celldef.output})",
                     "i(vpwr)", "i(vpb)", "i(vq)", *(f"i({source_name(pin).lower()})" for pin in context.celldef.inputs)]
            vectors = session.vectors(names)
            return {key: figures_of(vectors, start_s, end_s)
                    for (key, figures_of), (start_s, end_s) in zip(halves, windows)}

        try:
            figures = cached_run(context, point, analysis, measure_figures)
        except measure.MeasureError as exc:
            if "not settled" not in str(exc):
                deck = context.session.deck_path if context.session else "not written"
                raise type(exc)(f"{where}: {exc}; deck {deck}") from None
            last_error = exc
            slowest_s *= 3.0
            settle_s *= 3.0
            continue
        transitions = [half["transition_s"] for half in figures.values() if "transition_s" in half]
        if transitions and max_step(ramp_s, min(transitions)) < 0.8 * step_s:
            # the step was set for a slower edge than the run gave: run again at the step it calls for
            last_error = measure.MeasureError(f"the step {step_s:.3g} s was too long for a "
                                              f"{min(transitions):.3g} s edge")
            fastest_s = min(transitions)
            continue
        return figures
    raise measure.MeasureError(f"{where}: {last_error} after {MAX_WINDOW_TRIES} tries; "
                               f"deck {context.session.deck_path}")


def pulse_point(context: Context, arc: Arc, slew_ps: float, load_ff: float, fastest_guess_s: float,
                slowest_guess_s: float, settle_guess_s: float = 0.0) -> dict:
    """Both output edges of one input pulse (rise, then fall) at a slew and a load, side inputs held."""
    header = context.header
    output_pin = context.celldef.output
    held = ", ".join(f"{pin}={level}" for pin, level in arc.side)
    where = f"{context.cell} {arc.name}{f' ({held})' if held else ''} at {slew_ps} ps, {load_ff} fF"
    rest_a = {input_edge: rest_supply_a(context, {**arc.side_levels, arc.related_pin: int(input_edge == "rise")})
              for input_edge in ("rise", "fall")}
    halves = [(output_edge, lambda vectors, start_s, end_s, input_edge=input_edge, output_edge=output_edge:
               edge_figures(vectors, header, arc.related_pin, output_pin, input_edge, output_edge, start_s, end_s,
                            rest_a[input_edge]))
              for input_edge, output_edge in arc.edges("rise")]
    params = pin_levels(context, arc.related_pin, "rise", arc.side_levels)
    if context.celldef.three_state:
        params["z_start_v"] = 0.0 if arc.timing_sense == "positive_unate" else context.vdd
    return pulse_run(context, where, halves, slew_ps, load_ff, fastest_guess_s,
                     slowest_guess_s, params, settle_guess_s)


def still_toggle_point(context: Context, toggle: StillToggle, slew_ps: float, load_ff: float) -> dict:
    """Input energies of a pulse on a pin whose toggle leaves the output still, rise then fall."""
    header = context.header
    output_pin = context.celldef.output
    held = ", ".join(f"{pin}={level}" for pin, level in toggle.side)
    where = f"{context.cell} toggle of {toggle.pin} ({held}) at {slew_ps} ps"
    halves = [(input_edge, lambda vectors, start_s, end_s, input_edge=input_edge:
               still_figures(vectors, header, toggle.pin, output_pin, input_edge, start_s, end_s))
              for input_edge in ("rise", "fall")]
    params = pin_levels(context, toggle.pin, "rise", toggle.side_levels)
    if context.celldef.three_state:
        params.update({"z_start_v": 0.0, "r_pull_ohm": HOLD_OHM, "pull_v0": 0.0, "pull_v1": 0.0})
    return pulse_run(context, where, halves, slew_ps, load_ff, STILL_EDGE_S, STILL_EDGE_S,
                     params)


def static_state(context: Context, levels: dict) -> dict:
    """Power from every source, and current from VPWR and VPB, at a static input state, in watts and amperes."""
    vdd = context.vdd
    point = {}
    for pin in context.celldef.inputs:
        if levels.get(pin) not in (0, 1):
            raise UsherError(f"{context.cell}: leakage state {levels} gives input {pin} no level 0 or 1")
        point[level_param(pin, 0)] = point[level_param(pin, 1)] = vdd * levels[pin]

    def measure_figures(session):
        names = ["i(vpwr)", "i(vpb)", *(f"i({source_name(pin).lower()})" for pin in context.celldef.inputs)]
        vectors = session.vectors(names)
        supply_a = -(vectors["i(vpwr)"][0] + vectors["i(vpb)"][0])
        power_w = vdd * supply_a - sum(vdd * levels[pin] * vectors[f"i({source_name(pin).lower()})"][0]
                                       for pin in context.celldef.inputs)
        return {"power_w": float(power_w), "supply_a": float(supply_a)}

    return cached_run(context, point, "op", measure_figures)


def leakage_state(context: Context, levels: dict) -> float:
    return static_state(context, levels)["power_w"]


def rest_supply_a(context: Context, levels: dict) -> float:
    return static_state(context, levels)["supply_a"]
