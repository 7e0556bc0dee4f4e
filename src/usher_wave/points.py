"""ngspice runs at single points of an arc, through the cache."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from . import measure
from .cells import Arc, CellDef
from .header import Header
from .kit import Corner, Kit, kit_ports
from .spice import cache as _cache
from .spice import session as _session

# arc bound
ARC_ERROR_PCT = 5.0
ARC_ERROR_PS = 2.0

SETTLE_FRACTION = 1e-4
MAX_WINDOW_TRIES = 4
FIRST_EDGE_S = 20e-12

# transient step: a share of the output transition and of the input ramp, with a floor
STEP_SHARE_OF_TRANSITION = 1 / 40
STEP_SHARE_OF_RAMP = 1 / 2
STEP_FLOOR_S = 0.2e-12

PULSE_VECTORS = ("i(vpwr)", "i(vpb)", "i(vq)", "i(vin)")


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


def deck_for(kit: Kit, corner: Corner, header: Header, cell: str, celldef: CellDef, netlist: Path) -> str:
    return _session.render(
        celldef.template,
        cell=cell, corner=corner.name, in_pin=celldef.inputs[0], out_pin=celldef.output,
        models=kit.models, section=corner.model_section, options=_session.OPTIONS_FILE,
        netlist=Path(netlist).resolve(), temp_c=f"{header.temp_c:g}", vdd_v=f"{header.vdd_v:g}",
        ramp_over_slew=repr(header.ramp_s(1.0)), ports=" ".join(kit_ports(kit, cell)),
    )


def open_context(context: Context):
    context.deck_text = deck_for(context.kit, context.corner, context.header, context.cell, context.celldef,
                                 context.netlist)
    context.deck_hash = _cache.deck_digest(context.deck_text, _session.HERE)
    definition = dict(context.header.measurement_definition(), settle_fraction=SETTLE_FRACTION,
                      window_rule="input edge start to output settled", arc_bound=[ARC_ERROR_PCT, ARC_ERROR_PS])
    context.measure_hash = _cache.measurement_digest(definition)


def ensure_loaded(context: Context):
    if context.session is None:
        context.session = _session.session()
    name = f"{context.cell}.{context.corner.name}.sp"
    if context.session.load(context.deck_hash, context.deck_text, name):
        context.runs.append({"kind": "model_load", "cell": context.cell,
                             "sim_s": context.session.load_seconds})


def cached_run(context: Context, point: dict, analysis: str, measure_figures) -> dict:
    version = (context.session or _session.session()).version
    key = _cache.point_key(context.deck_hash, context.measure_hash, version, [point, analysis])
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
    figures = measure_figures(context.session)
    context.runs.append({"kind": kind, "point": point, "sim_s": sim_s, "cached": False,
                         "deck": str(context.session.deck_path)})
    context.cache.put(key, figures)
    if context.report_run:
        context.report_run(context.cell, False)
    return figures


def max_step(ramp_s: float, transition_s: float) -> float:
    return max(min(ramp_s * STEP_SHARE_OF_RAMP, transition_s * STEP_SHARE_OF_TRANSITION), STEP_FLOOR_S)


def edge_figures(vectors: dict, header: Header, arc: Arc, input_edge: str, output_edge: str,
                 start_s: float, end_s: float) -> dict:
    """Delay, transition, window and energies of one output edge within [start_s, end_s)."""
    vdd = header.vdd_v
    time_s = vectors["time"]
    v_in, v_out = vectors[f"v({arc.related_pin})"], vectors[f"v({arc.pin})"]
    rise_out = output_edge == "rise"
    input_pct = header.input_threshold_pct_rise if input_edge == "rise" else header.input_threshold_pct_fall
    output_pct = header.output_threshold_pct_rise if rise_out else header.output_threshold_pct_fall
    lower_pct = header.slew_lower_threshold_pct_rise if rise_out else header.slew_lower_threshold_pct_fall
    upper_pct = header.slew_upper_threshold_pct_rise if rise_out else header.slew_upper_threshold_pct_fall
    rail_v = vdd if rise_out else 0.0

    settle_s = measure.settle_time(time_s, v_out, rail_v, SETTLE_FRACTION * vdd, after=start_s, before=end_s)
    delay_s = measure.delay(time_s, v_in, v_out, vdd, input_edge, output_edge, input_pct, output_pct,
                            after=start_s, before=end_s)
    transition_s = measure.transition(time_s, v_out, vdd, output_edge, lower_pct, upper_pct,
                                      header.slew_derate_from_library, after=start_s, before=end_s)
    supply_energy_j = (measure.supply_energy(time_s, vectors["i(vpwr)"], vdd, start_s, settle_s)
                       + measure.supply_energy(time_s, vectors["i(vpb)"], vdd, start_s, settle_s))
    load_charge_c = measure.charge(time_s, vectors["i(vq)"], start_s, settle_s)
    # the input source's current is positive into its + terminal, so it is negated
    input_capacitance_f = measure.charge_over_swing(time_s, -vectors["i(vin)"], vdd, start_s, settle_s)
    return {"in_edge": input_edge, "delay_s": delay_s, "transition_s": transition_s,
            "window_s": settle_s - start_s, "supply_energy_j": supply_energy_j,
            "load_charge_c": load_charge_c, "input_charge_over_swing_f": input_capacitance_f}


def pulse_point(context: Context, arc: Arc, slew_ps: float, load_ff: float, fastest_guess_s: float,
                slowest_guess_s: float) -> dict:
    """Both output edges of one input pulse (rise, then fall) at a slew and a load."""
    header = context.header
    ramp_s = header.ramp_s(slew_ps * 1e-12)
    fastest_s = max(fastest_guess_s, 1e-12)
    slowest_s = max(slowest_guess_s, fastest_s)
    edges = arc.edges("rise")
    where = f"{context.cell} {arc.name} at {slew_ps} ps, {load_ff} fF"
    last_error = None
    for _ in range(MAX_WINDOW_TRIES):
        hold_s = ramp_s + 10.0 * slowest_s + 100e-12
        second_edge_s = FIRST_EDGE_S + ramp_s + hold_s
        stop_s = second_edge_s + ramp_s + hold_s
        step_s = max_step(ramp_s, fastest_s)
        point = {"slew_ps": slew_ps, "load_ff": load_ff, "t_first_ps": round(FIRST_EDGE_S * 1e12, 6),
                 "t_hold_ps": round(hold_s * 1e12, 6), "v_start": 0.0, "v_end": context.vdd}
        analysis = f"tran {step_s:.6g} {stop_s:.6g} 0 {step_s:.6g}"
        windows = [(FIRST_EDGE_S, second_edge_s), (second_edge_s, stop_s)]

        def measure_figures(session, windows=windows):
            names = ["time", f"v({arc.related_pin})", f"v({arc.pin})", *PULSE_VECTORS]
            vectors = session.vectors(names)
            return {output_edge: edge_figures(vectors, header, arc, input_edge, output_edge, start_s, end_s)
                    for (input_edge, output_edge), (start_s, end_s) in zip(edges, windows)}

        try:
            figures = cached_run(context, point, analysis, measure_figures)
        except measure.MeasureError as exc:
            if "not settled" not in str(exc):
                deck = context.session.deck_path if context.session else "not written"
                raise measure.MeasureError(f"{where}: {exc}; deck {deck}") from None
            last_error = exc
            slowest_s *= 3.0
            continue
        fastest_run_s = min(figures["rise"]["transition_s"], figures["fall"]["transition_s"])
        if max_step(ramp_s, fastest_run_s) < 0.8 * step_s:
            # the step was set for a slower edge than the run gave: run again at the step it calls for
            last_error = measure.MeasureError(f"the step {step_s:.3g} s was too long for a "
                                              f"{fastest_run_s:.3g} s edge")
            fastest_s = fastest_run_s
            continue
        return figures
    raise measure.MeasureError(f"{where}: {last_error} after {MAX_WINDOW_TRIES} tries; "
                               f"deck {context.session.deck_path}")


def leakage_state(context: Context, pin_levels: dict) -> float:
    """Power from every source at a static input state, in watts."""
    vdd = context.vdd
    input_pin = context.celldef.inputs[0]
    level_v = vdd * pin_levels[input_pin]
    point = {"v_start": level_v, "v_end": level_v}

    def measure_figures(session):
        vectors = session.vectors(["i(vpwr)", "i(vpb)", "i(vin)"])
        power_w = -(vdd * vectors["i(vpwr)"][0] + vdd * vectors["i(vpb)"][0] + level_v * vectors["i(vin)"][0])
        return {"power_w": float(power_w)}

    return cached_run(context, point, "op", measure_figures)["power_w"]
