"""`usher-wave line`: one cell on one lossless line, ngspice beside the paper's closed forms."""
from __future__ import annotations

import dataclasses
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .. import paper
from ..cells import CELL_DEFS
from ..driver import stages as _stages
from ..driver.fit_driver import netlist_path
from ..driver.playback import check_match, write_playback_for
from ..driver.levels import line_pins
from ..driver.record import DriverFit, read_driver
from ..driver.tables import read_tables, tables_path
from ..files import write_atomic
from ..header import corner_header
from ..kit import UsherError, check_kit_cells, get_corner, get_kit
from . import closed_forms, decks, figures, runs
from .bounds import LEFT_OUT, STAIRCASE_SHARE_OF_VDD, over_bound

# the hold after each input edge, before the line settles: a staircase of this many T0 ...
HOLD_STAIRCASE_T0 = 12
# ... and this many time constants T0/lambda of the final approach
HOLD_APPROACH_TAU = 6
HOLD_EXTRA_PS = 100.0
# Above matching the line rings down by (lambda - 1)/(lambda + 1) a round trip. In ngspice the ring lasts
# 2.3 to 4.2 times that estimate (tools/ring_study.py), so a ring that outlasts the staircase is held this
# many times its estimate.
HOLD_RING_SHARE = 5


def time_value(name: str, text: str) -> float:
    """A time such as 40p or 4e-11 in seconds; bad or non-positive values fail."""
    try:
        value = _stages.spice_number(str(text))
    except ValueError:
        raise UsherError(f"{name} must be a time such as 40p, not {text!r}") from None
    return paper.positive(name, value)


def matching_factors(fit: DriverFit, z0_ohm: float) -> dict:
    return {"lambda-p": z0_ohm / paper.matched_z0_ohm(fit.vdd_v, fit.i_final_p),
            "lambda-n": z0_ohm / paper.matched_z0_ohm(fit.vdd_v, fit.i_final_n)}


def ring_round_trips(lambda_: float) -> float:
    """Round trips of 2 T0 in which the ring of a line overdriven at lambda decays into the settling band,
    by the reflection (lambda - 1)/(lambda + 1) at the driver; none at or below matching."""
    if lambda_ <= 1.0:
        return 0.0
    return math.log(figures.SETTLE_SHARE_OF_VDD) / math.log((lambda_ - 1.0) / (lambda_ + 1.0))


def hold(fit: DriverFit, z0_ohm: float, t0_s: float, slew_ps: float) -> tuple[float, str | None]:
    """The hold in ps, and what sets it where the line's time constant outlasts the staircase: the ring
    of the largest lambda, or the approach of the least."""
    factors = matching_factors(fit, z0_ohm)
    ringing, slowest = max(factors, key=factors.get), min(factors, key=factors.get)
    ring = ring_round_trips(factors[ringing])
    approach_s = HOLD_APPROACH_TAU * t0_s / factors[slowest]
    line_s = 2 * HOLD_STAIRCASE_T0 * t0_s
    reason = None
    if ring > HOLD_STAIRCASE_T0:
        line_s = 2 * HOLD_RING_SHARE * ring * t0_s
        reason = (f"{ringing} {factors[ringing]:.4g} rings on the line for about {line_s * 1e9:.4g} ns before it "
                  f"settles within {figures.SETTLE_SHARE_OF_VDD * 100:g} % of VDD")
    elif approach_s > line_s:
        reason = (f"{slowest} {factors[slowest]:.4g} approaches its rail with a time constant T0/lambda of "
                  f"{t0_s / factors[slowest] * 1e9:.4g} ns, {approach_s * 1e9:.4g} ns before it settles")
    return (line_s + approach_s + 2 * slew_ps * 1e-12) * 1e12 + HOLD_EXTRA_PS, reason


def hold_ps(fit: DriverFit, z0_ohm: float, t0_s: float, slew_ps: float) -> float:
    return hold(fit, z0_ohm, t0_s, slew_ps)[0]


def line_point(fit: DriverFit, z0_ohm: float, td_s: float, slew_ps: float, receiver_ff: float, **extra) -> dict:
    """A T or LTRA line's point; settle_reason, where there is one, goes into a refusal of its step count."""
    hold_value, reason = hold(fit, z0_ohm, td_s, slew_ps)
    point = {"z0_ohm": z0_ohm, "td_ps": td_s * 1e12, "slew_ps": slew_ps, "c_rx_ff": receiver_ff, "t0_s": td_s,
             "t_hold_ps": hold_value, **extra}
    if reason:
        point["settle_reason"] = reason
    return point


def ladder_point(fit: DriverFit, topology: str, r_ohm_per_mm: float, l_nh_per_mm: float | None,
                 c_ff_per_mm: float, length_mm: float, slew_ps: float, receiver_ff: float, **extra) -> dict:
    """A ladder's point. Its hold covers the driver and the ladder's resistance charging the whole
    capacitance, and an RLC ladder's staircase as on the lossless line of the same L and C; an RC ladder
    has no T0."""
    r_ohm = r_ohm_per_mm * length_mm
    c_f = c_ff_per_mm * 1e-15 * length_mm
    driver_ohm = max(calibration_z0(fit, "rise"), calibration_z0(fit, "fall"))
    ladder_hold = (HOLD_APPROACH_TAU * (driver_ohm + r_ohm) * (c_f + receiver_ff * 1e-15) + 2 * slew_ps * 1e-12) \
        * 1e12 + HOLD_EXTRA_PS
    point = {"r_ohm_per_mm": r_ohm_per_mm, "c_ff_per_mm": c_ff_per_mm, "length_mm": length_mm, "slew_ps": slew_ps,
             "c_rx_ff": receiver_ff, "t0_s": None, **extra}
    if topology == "rlc":
        l_h = l_nh_per_mm * 1e-9 * length_mm
        z0_ohm, t0_s = math.sqrt(l_h / c_f), math.sqrt(l_h * c_f)
        line_hold, reason = hold(fit, z0_ohm, t0_s, slew_ps)
        if line_hold > ladder_hold and reason:
            point["settle_reason"] = reason
        ladder_hold = max(ladder_hold, line_hold)
        point.update(l_nh_per_mm=l_nh_per_mm, z0_ohm=z0_ohm, td_ps=t0_s * 1e12, t0_s=t0_s)
    elif topology != "rc":
        raise UsherError(f"a ladder is rc or rlc, not {topology!r}")
    point["t_hold_ps"] = ladder_hold
    return point


class Prepared(NamedTuple):
    """One cell made ready for line decks: its extracted netlist is read once, here, and split is where
    write_split puts the copy that the decks include."""

    kit: object
    corner: object
    fit: DriverFit
    line: decks.LineCell
    split: Path
    netlist: _stages.Netlist

    def solver_inputs(self, out_dir: Path, settled_only: bool = True) -> dict:
        """What the own solver needs in a worker: the driver tables' file, read and checked here against
        the cell, the corner and the netlist's stages, and the netlist."""
        path = tables_path(out_dir, self.corner.name, self.line.cell, self.line.in_pin)
        if not path.is_file():
            raise UsherError(f"no driver tables for {self.line.cell} pin {self.line.in_pin} at {self.corner.name} "
                             f"({path}); run `usher-wave fit-driver {self.line.cell} --corner {self.corner.name}` first")
        tables = read_tables(path)
        if (tables.cell, tables.corner, tables.pin) != (self.line.cell, self.corner.name, self.line.in_pin):
            raise UsherError(f"driver tables {path} are for {tables.cell} pin {tables.pin} at {tables.corner}, not "
                             f"{self.line.cell} pin {self.line.in_pin} at {self.corner.name}; rerun fit-driver")
        check_match(tables, self.netlist)
        return {"tables": str(path), "netlist": self.netlist, "settled_only": settled_only}

    def write_split(self) -> Path:
        return decks.write_split_netlist(self.netlist, self.split.parent)


def read_cell(kit_name: str, corner_name: str, cell: str, out_dir: Path, pin: str | None = None) -> Prepared:
    """Kit, corner, driver fit, line cell and netlist of one cell with one input pin switching (by default the
    first input of its first arc), every input checked and nothing written."""
    kit = get_kit(kit_name)
    check_kit_cells(kit, [cell])
    corner = get_corner(corner_name)
    if cell not in CELL_DEFS:
        raise UsherError(f"{cell} has no arc in cells.py, so `line` cannot drive it; built: "
                         f"{', '.join(sorted(CELL_DEFS))}")
    pins = line_pins(cell)
    pin = pins[0] if pin is None else pin
    if pin not in pins:
        raise UsherError(f"--pin must be an input of a combinational arc of {cell} ({', '.join(pins)}), not {pin!r}")
    fit = read_driver(out_dir, corner.name, cell, pin)
    netlist = _stages.read_netlist(netlist_path(kit, cell, out_dir), cell)
    line = decks.line_cell(cell, netlist, pin)
    split = Path(out_dir) / "line" / "netlists" / f"{cell}.spice"
    return Prepared(kit, corner, fit, line, split, netlist)


def calibration_z0(fit: DriverFit, out_edge: str) -> float:
    """The Z0 at which the edge's driver has lambda = 1, where Kc is calibrated."""
    return paper.matched_z0_ohm(fit.vdd_v, fit.i_final_p if out_edge == "rise" else fit.i_final_n)


def line_command(kit_name: str, cell: str, corner_name: str, z0_ohm, td_text, slew_text, edge, receiver_ff,
                 out_dir: Path, jobs: int, csv: bool, plot: bool, echo, playback: bool = False,
                 pin: str | None = None) -> dict:
    z0 = paper.positive("--z0", z0_ohm)
    td_s = time_value("--td", td_text)
    slew_ps = time_value("--slew", slew_text) * 1e12
    if receiver_ff is None or not math.isfinite(receiver_ff) or receiver_ff < 0:
        raise UsherError(f"--c-rx must be a capacitance of at least 0 fF, not {receiver_ff}")
    if edge not in (None, "rise", "fall"):
        raise UsherError(f"--edge must be rise or fall, not {edge!r}")
    out_dir = Path(out_dir)
    prepared = read_cell(kit_name, corner_name, cell, out_dir, pin)
    kit, corner, fit, line, split = prepared[:5]

    keep = csv or plot
    main = line_point(fit, z0, td_s, slew_ps, receiver_ff, keep_waveforms=keep)
    calibration = [line_point(fit, calibration_z0(fit, e), td_s, slew_ps, receiver_ff, solve=False)
                   for e in ("rise", "fall")]
    header = corner_header(kit, corner)
    for point in [main, *calibration]:
        runs.check_step_counts("t", header, point, f"--z0 {z0:g} --td {td_text} ({td_s:g} s) --slew {slew_text} "
                                                   f"({slew_ps * 1e-12:g} s)")
    run_dir = out_dir / "runs" / "line"
    solver = prepared.solver_inputs(out_dir)
    prepared.write_split()
    tasks = [runs.task(kit.name, corner.name, line, "t", split, run_dir / "t", [main, *calibration], solver),
             runs.task(kit.name, corner.name, line, "lumped", split, run_dir / "lumped", [dict(main, solve=False)])]
    if playback:
        written = write_playback_for(out_dir, corner.name, cell, kit, line.in_pin)
        tasks.append(runs.task(kit.name, corner.name, dataclasses.replace(line, playback=True), "t",
                               Path(written.path), run_dir / "playback", [dict(main, solve=False)]))
    echo(f"{cell} at {corner.name}: ngspice on the T line and on the lumped T0/Z0"
         f"{', and on the T line with the fitted driver played back' if playback else ''}, {len(tasks)} sessions, and "
         "the own solver on the T line's deck")
    t_session, lumped_session, *played = runs.run_tasks(tasks, jobs, out_dir, echo)

    measured = t_session["results"][0]
    kc = {e: closed_forms.calibrate_kc(fit, e, calibration_z0(fit, e), t_session["results"][1 + i]["edges"][e])
          for i, e in enumerate(("rise", "fall"))}
    columns = {e: closed_forms.edge_column(fit, e, z0, td_s, receiver_ff * 1e-15, measured["edges"][e], kc[e])
               for e in ("rise", "fall")}
    lumped = lumped_session["results"][0]
    result = {"cell": cell, "pin": line.in_pin, "corner": corner.name, "z0_ohm": z0, "td_s": td_s, "slew_ps": slew_ps,
              "c_rx_ff": receiver_ff, **closed_forms.matching(fit, z0), "kc": kc,
              "ngspice": measured["edges"], "solver": measured["solver"]["edges"],
              "solver_run": {key: measured["solver"][key]
                             for key in ("sim_s", "step_s", "least_step_s", "largest_step_s", "steps",
                                         "newton_iterations")},
              "ngspice_sim_s": measured["sim_s"], "ngspice_load_s": t_session["load_s"],
              "closed_forms": columns, "lumped": lumped["edges"],
              "decks": {"t": t_session["deck"], "lumped": lumped_session["deck"]}, "driver_fit": fit.path}
    if played:
        result["playback"] = played[0]["results"][0]["edges"]
        result["decks"]["playback"] = played[0]["deck"]
    for text in report_lines(result, line, fit, [edge] if edge else list(measured["edges"])):
        echo(text)
    stem = f"{cell}.{line.in_pin}.{corner.name}.z{z0:g}.td{td_s * 1e12:g}p.slew{slew_ps:g}p"
    if csv:
        path = write_waveform_csv(out_dir / "line" / f"{stem}.csv", result, measured, lumped, fit)
        echo(f"  -> {path}")
    if plot:
        path = write_plot(out_dir / "line" / f"{stem}.png", result, measured, lumped, fit)
        echo(f"  -> {path}")
    return result


# the 0 V source in the rail of the edge's short-circuiting device: the row's label and what it carries
SUPPLY_ROWS = {
    "fall": ("pull-up's VDD x charge from VPWR (VPU)",
             "VPU row: VDD x the charge that VPWR gives the pull-up from the input edge until the line settles, "
             "negative where the turning-off gate pushes more back through the pull-up's source than the short "
             "circuit draws"),
    "rise": ("pull-down's VDD x charge into VGND (VPD)",
             "VPD row: VDD x the charge that the pull-down gives VGND from the input edge until the line settles, "
             "negative where the turning-off gate draws more back through the pull-down's source than the short "
             "circuit gives"),
}


def number(value, scale: float, digits: int) -> str:
    if value is None:
        return "-"
    if digits < 0:
        return f"{value * scale:.{-digits}g}"
    return f"{value * scale:.{digits}f}"


def error(ngspice, other, scale: float, unit: str) -> str:
    if ngspice is None or other is None:
        return "-"
    if unit == "mV":
        return f"{(other - ngspice) * scale:+.1f} mV"
    if ngspice == 0:
        return "-"
    return f"{(other - ngspice) / abs(ngspice) * 100:+.1f} %"


def solver_error(ngspice, solver, scale: float, unit: str, bound_kind, vdd_v: float) -> str:
    """The solver's error against ngspice, and against its bound where the figure has one."""
    text = error(ngspice, solver, scale, unit)
    if text == "-" or bound_kind is None:
        return text
    if unit in ("ps", "fJ"):
        text = f"{(solver - ngspice) * scale:+.3g} {unit}"
    if bound_kind == "staircase":
        ratio = abs(solver - ngspice) / (STAIRCASE_SHARE_OF_VDD * vdd_v)
    else:
        ratio = over_bound(bound_kind, solver, ngspice)
    return f"{text} ({ratio:.2f})"


# a row without the playback's columns
NO_PLAYBACK = object()


def row(label: str, unit: str, scale: float, digits: int, ngspice, solver, closed, lumped=None, bound_kind=None,
        vdd_v: float = 0.0, played=NO_PLAYBACK) -> str:
    """One figure: ngspice, the solver and its error, the playback and the solver's error against it (with
    --playback), the closed forms and their error, and ngspice on the lumped T0/Z0."""
    text = (f"  {label + ' (' + unit + ')':<46}{number(ngspice, scale, digits):>11}{number(solver, scale, digits):>11}"
            f"{solver_error(ngspice, solver, scale, unit, bound_kind, vdd_v):>21}")
    if played is not NO_PLAYBACK:
        text += f"{number(played, scale, digits):>11}{solver_error(played, solver, scale, unit, bound_kind, vdd_v):>21}"
    return text + f"{number(closed, scale, digits):>11}{error(ngspice, closed, scale, unit):>11}{number(lumped, scale, digits):>11}"


def report_lines(result: dict, line: decks.LineCell, fit: DriverFit, edges: list[str]) -> list[str]:
    vdd = fit.vdd_v
    z0, td_s = result["z0_ohm"], result["td_s"]
    lines = [f"{result['cell']}, input {result['pin']}{line.held_title}, at {result['corner']}: T line Z0 {z0:g} ohm, TD {td_s * 1e12:g} ps "
             f"(T0/Z0 {paper.capacitance_line(td_s, z0) * 1e15:.2f} fF), receiver {result['c_rx_ff']:g} fF, "
             f"input slew {result['slew_ps']:g} ps",
             f"  lambda-p {result['lambda_p']:.3f}  lambda-n {result['lambda_n']:.3f} (eq. 31, 32); matched widths "
             f"at this Z0 (eq. 27, 28): p {result['matched_width_p_um']:.2f} um, n {result['matched_width_n_um']:.2f} "
             f"um against {line.w_p_um:g} and {line.w_n_um:g} um drawn",
             f"  decks {result['decks']['t']} and {result['decks']['lumped']}; driver fit {result['driver_fit']}"]
    run = result["solver_run"]
    lines.append(f"  own solver: {run['steps']} steps on a grid of {run['step_s'] * 1e12:.3f} ps (least "
                 f"{run['least_step_s'] * 1e12:.3g} ps, largest {run['largest_step_s'] * 1e12:.3g} ps), "
                 f"{run['newton_iterations']} Newton iterations, {run['sim_s']:.2f} s against ngspice's "
                 f"{result['ngspice_sim_s']:.2f} s on the same deck and its model load of "
                 f"{result['ngspice_load_s']:.2f} s; "
                 "in brackets each error over its bound (delay 5 % or 2 ps, energy 5 % or 0.5 fJ, staircase 5 % of VDD)")
    with_playback = "playback" in result
    if with_playback:
        lines.append(f"  playback: the fitted driver's tables in ngspice (XSPICE table2d), deck {result['decks']['playback']}; "
                     "solver-pb is the solver against it, the solver's own numerics")

    def emit(label, unit, scale, digits, ngspice_value, solver_value, closed_value, lumped_value=None, bound_kind=None,
             played_value=None):
        lines.append(row(label, unit, scale, digits, ngspice_value, solver_value, closed_value, lumped_value, bound_kind,
                         vdd, played_value if with_playback else NO_PLAYBACK))

    for out_edge in edges:
        ngspice, solver, closed, lumped = (result["ngspice"][out_edge], result["solver"][out_edge],
                                           result["closed_forms"][out_edge], result["lumped"][out_edge])
        played = result["playback"][out_edge] if with_playback else {}
        driver = "pull-up" if out_edge == "rise" else "pull-down"
        factor = result["lambda_p"] if out_edge == "rise" else result["lambda_n"]
        moving = "rising" if ngspice["in_edge"] == "rise" else "falling"
        lines += ["", f"{out_edge} at the output (input {line.in_pin} {moving}, the {driver} drives the "
                      f"line at lambda {factor:.3f})",
                  f"  gate {line.gate_net}: tr {ngspice['tr_s'] * 1e12:.1f} ps (0-100 %), 2 T0 {2 * td_s * 1e12:.1f} "
                  f"ps: regime '{closed['regime']}' (section II: the line acts as its total capacitance once "
                  f"tr > 2 T0)",
                  *([f"  the solver's model of this edge is left out of the judged benches, because its tables hold "
                     f"the stack node at rest ({LEFT_OUT[(result['cell'], line.in_pin, out_edge)]})"]
                    if (result["cell"], line.in_pin, out_edge) in LEFT_OUT else []),
                  f"  {'':<46}{'ngspice T':>11}{'solver':>11}{'solver-ng':>21}"
                  + (f"{'playback':>11}{'solver-pb':>21}" if with_playback else "")
                  + f"{'closed':>11}{'closed-ng':>11}{'ng T0/Z0':>11}"]

        def add(label, unit, scale, digits, key, closed_value, lumped_value=None, bound_kind=None):
            emit(label, unit, scale, digits, ngspice[key], solver[key], closed_value, lumped_value, bound_kind,
                 played.get(key))

        def sample(samples, n):
            return samples[n] if n < len(samples) else None

        for n, (measured_v, solver_v, closed_v) in enumerate(zip(ngspice["near_samples_v"], solver["near_samples_v"],
                                                               closed["near_samples_v"])):
            emit(f"near end at {2 * n + 1} T0", "mV", 1e3, 1, measured_v, solver_v, closed_v,
                 sample(lumped["near_samples_v"], n), "staircase", sample(played.get("near_samples_v", []), n))
        for n, (measured_v, solver_v, closed_v) in enumerate(zip(ngspice["far_samples_v"], solver["far_samples_v"],
                                                               closed["far_samples_v"]), 1):
            emit(f"far end at {2 * n} T0", "mV", 1e3, 1, measured_v, solver_v, closed_v, None, "staircase",
                 sample(played.get("far_samples_v", []), n - 1))
        emit("V_initial at T0 (eq. 24)", "mV", 1e3, 1, sample(ngspice["near_samples_v"], 0),
             sample(solver["near_samples_v"], 0), closed["v_initial_v"], None, "staircase",
             sample(played.get("near_samples_v", []), 0))
        add(f"far-end 50 % delay from {line.in_pin}", "ps", 1e12, 1, "delay_s", closed["delay_s"], lumped["delay_s"],
            "delay")
        add("far-end 20-80 % transition", "ps", 1e12, 1, "far_transition_s", closed["far_transition_s"],
            lumped["far_transition_s"], "delay")
        add("far-end overshoot", "mV", 1e3, 1, "far_overshoot_v", closed["far_overshoot_v"], lumped["far_overshoot_v"],
            "staircase")
        add("I_peak (eq. 14 = 16)", "uA", 1e6, -4, "i_peak_a", closed["i_peak_a"], lumped["i_peak_a"])
        width_um = line.w_n_um if out_edge == "rise" else line.w_p_um
        emit(f"K = I_peak / W{'n' if out_edge == 'rise' else 'p'} (eq. 20)", "uA/um", 1e6, -4,
             ngspice["i_peak_a"] / width_um, solver["i_peak_a"] / width_um, closed["k_a_per_um"],
             played_value=played["i_peak_a"] / width_um if with_playback else None)
        add(f"E_sc (eq. 19, Kc {closed['kc']:.4g} at lambda 1)", "fJ", 1e15, -4, "esc_j", closed["esc_j"],
            lumped["esc_j"], "energy")
        add(SUPPLY_ROWS[out_edge][0], "fJ", 1e15, -4, "esc_terminal_j", None, lumped["esc_terminal_j"])
        if out_edge == "rise":
            add("E_dyn per cycle (eq. 10)", "fJ", 1e15, 2, "edyn_per_cycle_j", closed["edyn_per_cycle_j"],
                lumped["edyn_per_cycle_j"], "energy")
        lines.append(f"  {SUPPLY_ROWS[out_edge][1]}")
        lines += [f"  {remark}" for remark in closed_forms.range_remarks(factor, ngspice["tr_s"], td_s)]
        margin = ngspice["plateau_margin_v"]
        if margin is not None and margin < figures.PLATEAU_MARGIN_SHARE_OF_VDD * vdd:
            lines.append(f"  delay ill-conditioned: a far-end plateau lies {margin * 1e3:.0f} mV from 50 %, within "
                         f"10 % of VDD, so a small current error moves the crossing by up to 2 T0")
        if closed["delay_s"] is None:
            lines.append("  closed-form delay: none, the driver leaves saturation before the far end crosses 50 %")
    ratio = {}
    for name, source in (("ngspice", result["ngspice"]), ("solver", result["solver"]),
                         ("closed", result["closed_forms"]), ("lumped", result["lumped"]),
                         ("playback", result.get("playback"))):
        if source is None:
            continue
        rise, fall = source["rise"], source["fall"]
        if rise.get("esc_j") is not None and fall.get("esc_j") is not None:
            ratio[name] = paper.ratio_energies(rise["esc_j"], fall["esc_j"], rise["edyn_per_cycle_j"])
    lines.append("")
    emit("(E_sc,rise + E_sc,fall) / E_dyn per cycle", "%", 100, -4, ratio.get("ngspice"), ratio.get("solver"),
         ratio.get("closed"), ratio.get("lumped"), None, ratio.get("playback"))
    outside = [name for name in ("lambda_p", "lambda_n") if not paper.of_interest(result[name])]
    if "closed" in ratio and outside:
        lines.append(f"  closed ratio: eq. 19 at {' and '.join(name.replace('_', '-') for name in outside)} outside "
                     f"the range of interest of section III-B")
    return lines


def write_waveform_csv(path: Path, result: dict, measured: dict, lumped: dict, fit: DriverFit) -> Path:
    """The T line's waveforms in ngspice and in the own solver, the lumped load's near end and the closed
    forms' near and far ends on one time base."""
    waves = measured["waveforms"]
    time_s = waves["time"]
    columns = {"time_ps": time_s * 1e12}
    for role in ("in", "gate", "near", "far"):
        columns[f"{role}_v"] = waves[role]
    columns["pull_up_channel_ua"] = waves["pull_up"] * 1e6
    columns["pull_down_channel_ua"] = waves["pull_down"] * 1e6
    solver = measured["solver"]["waveforms"]
    for role in ("gate", "near", "far"):
        columns[f"solver_{role}_v"] = np.interp(time_s, solver["time"], solver[role])
    columns["lumped_near_v"] = np.interp(time_s, lumped["waveforms"]["time"], lumped["waveforms"]["near"])
    for out_edge, near_v, far_v in closed_waveforms(result, measured, fit, time_s):
        columns[f"closed_near_{out_edge}_v"] = near_v
        columns[f"closed_far_{out_edge}_v"] = far_v
    header = ",".join(columns)
    body = "\n".join(",".join(f"{value:.6g}" for value in values) for values in zip(*columns.values()))
    return write_atomic(path, header + "\n" + body + "\n")


def closed_waveforms(result: dict, measured: dict, fit: DriverFit, time_s):
    """Each edge's closed-form near and far voltages on the run's time base, NaN where they do not hold."""
    for out_edge, edge in measured["edges"].items():
        wave = closed_forms.waveforms(fit, out_edge, result["z0_ohm"], result["td_s"], edge["tr_s"],
                                      result["c_rx_ff"] * 1e-15)
        local_s = time_s - edge["ramp_start_s"]
        near = closed_forms.level(np.interp(local_s, wave["time_s"], wave["near_v"]), fit.vdd_v, out_edge)
        far = closed_forms.level(np.interp(local_s, wave["time_s"], wave["far_v"]), fit.vdd_v, out_edge)
        window = (local_s >= 0) & (time_s < edge["window_s"][1])
        yield (out_edge, np.where(window & (local_s < wave["near_until_s"]), near, np.nan),
               np.where(window & (local_s < wave["far_until_s"]), far, np.nan))


def write_plot(path: Path, result: dict, measured: dict, lumped: dict, fit: DriverFit) -> Path:
    import io

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    waves = measured["waveforms"]
    time_ps = waves["time"] * 1e12
    figure, axes = plt.subplots(2, 1, figsize=(9, 7), sharex=True)
    axes[0].plot(time_ps, waves["in"], color="0.6", label="input")
    axes[0].plot(time_ps, waves["near"], label="near end, ngspice T")
    axes[0].plot(time_ps, waves["far"], label="far end, ngspice T")
    solver = measured["solver"]["waveforms"]
    axes[0].plot(solver["time"] * 1e12, solver["near"], "-.", label="near end, own solver")
    axes[0].plot(solver["time"] * 1e12, solver["far"], "-.", label="far end, own solver")
    axes[0].plot(lumped["waveforms"]["time"] * 1e12, lumped["waveforms"]["near"], "--", label="lumped T0/Z0")
    for out_edge, near_v, far_v in closed_waveforms(result, measured, fit, waves["time"]):
        axes[0].plot(time_ps, near_v, ":", color="k", label="closed forms" if out_edge == "rise" else None)
        axes[0].plot(time_ps, far_v, ":", color="k")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="best", fontsize=8)
    axes[1].plot(time_ps, waves["pull_up"] * 1e6, label="pull-up channel")
    axes[1].plot(time_ps, waves["pull_down"] * 1e6, label="pull-down channel")
    axes[1].set_ylabel("uA")
    axes[1].set_xlabel("ps")
    axes[1].legend(loc="best", fontsize=8)
    figure.suptitle(f"{result['cell']} {result['corner']}: Z0 {result['z0_ohm']:g} ohm, TD {result['td_s'] * 1e12:g} ps,"
                    f" slew {result['slew_ps']:g} ps")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    return write_atomic(path, buffer.getvalue())
