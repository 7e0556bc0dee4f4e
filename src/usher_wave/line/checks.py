"""The own solver against ngspice on line cases that no calibration used, each figure as its worst error
over its bound."""
from __future__ import annotations

import csv
import dataclasses
import math
import operator
from dataclasses import asdict, dataclass
from pathlib import Path

from ..driver.playback import write_playback_for
from ..header import corner_header
from ..kit import UsherError, get_corner, get_kit
from . import command, figures, runs
from .bounds import LEFT_OUT, STAIRCASE_SHARE_OF_VDD, finite, over_bound
from .decks import MAX_SECTIONS

PLATEAU_MARGIN_SHARE_OF_VDD = figures.PLATEAU_MARGIN_SHARE_OF_VDD
# an LTRA or RLC case's recorded Z0 and TD against its L, C and length
LTRA_RECORD_SHARE = 1e-3

COLUMNS = ("case", "cell", "pin", "edge", "topology", "slew_ps", "z0_ohm", "td_ps", "r_ohm_per_mm", "l_nh_per_mm",
           "c_ff_per_mm", "length_mm", "sections", "c_rx_ff", "lambda", "plateau_margin_pct_vdd")
TOPOLOGIES = ("t", "ltra", "rc", "rlc")
# the values each topology gives; every other value column stays empty. An RC ladder has no Z0 or T0, so
# neither lambda nor a staircase
STAIRCASE = ("z0_ohm", "td_ps", "lambda", "plateau_margin_pct_vdd")
GIVEN = {
    "t": STAIRCASE,
    "ltra": STAIRCASE + ("l_nh_per_mm", "c_ff_per_mm", "length_mm"),
    "rc": ("r_ohm_per_mm", "c_ff_per_mm", "length_mm", "sections"),
    "rlc": STAIRCASE + ("r_ohm_per_mm", "l_nh_per_mm", "c_ff_per_mm", "length_mm", "sections"),
}
VALUES = ("z0_ohm", "td_ps", "r_ohm_per_mm", "l_nh_per_mm", "c_ff_per_mm", "length_mm", "sections", "lambda",
          "plateau_margin_pct_vdd")
NON_NEGATIVE = ("c_rx_ff", "plateau_margin_pct_vdd")


@dataclass(frozen=True)
class Rules:
    """What a bench judges besides delay and energy. The main bench's staircase steps by at least 20 % of
    VDD; at lambda 0.3 to 0.6 it steps by less, so its bound and least margin are tighter. Slow inputs
    (ramp at the switching gate longer than 2 T0) leave no plateaus, so that bench judges no staircase
    and instead that every case is slow."""

    name: str
    staircase_share_of_vdd: float | None
    lambda_range: tuple | None = None
    slow: bool = False


RULES = {
    "main": Rules("main", STAIRCASE_SHARE_OF_VDD),
    "low-lambda": Rules("low-lambda", 0.02, (0.3, 0.6)),
    "slow": Rules("slow", None, slow=True),
}
# cases whose ngspice E_sc is at least this count toward the relative E_sc error
ESC_RELATIVE_FLOOR_J = 0.1e-15


def get_rules(name: str) -> Rules:
    if name not in RULES:
        raise UsherError(f"the rules are {', '.join(RULES)}, not {name!r}")
    return RULES[name]


@dataclass(frozen=True)
class Case:
    """One held-out line case. z0_ohm and td_ps of an LTRA or RLC case are recorded from its L, C and
    length, for the hold and the sample times; its deck gives ngspice and the solver L, C and the length.
    A value that the topology does not give is None."""

    case: str
    cell: str
    pin: str
    edge: str
    topology: str
    slew_ps: float
    z0_ohm: float | None
    td_ps: float | None
    r_ohm_per_mm: float | None
    l_nh_per_mm: float | None
    c_ff_per_mm: float | None
    length_mm: float | None
    sections: int | None
    c_rx_ff: float
    lambda_: float | None
    plateau_margin_pct_vdd: float | None
    # false on the slow bench, whose lines act as their total capacitance
    staircase: bool = True

    @property
    def has_staircase(self) -> bool:
        return self.staircase and self.topology != "rc"

    def deck_key(self) -> tuple:
        """Cases that share a deck point: both edges come from one input pulse."""
        return (self.cell, self.pin, self.topology, self.slew_ps, self.z0_ohm, self.td_ps, self.r_ohm_per_mm, self.l_nh_per_mm,
                self.c_ff_per_mm, self.length_mm, self.sections, self.c_rx_ff)


def staircase_over_bound(solver_v: list, reference_v: list, vdd_v: float,
                         share_of_vdd: float = STAIRCASE_SHARE_OF_VDD) -> float:
    """The largest difference at the reference's sample times over its share of VDD."""
    if not reference_v:
        raise UsherError("the ngspice run has no staircase sample to judge")
    if len(solver_v) < len(reference_v):
        raise UsherError(f"the solver has {len(solver_v)} staircase samples against ngspice's {len(reference_v)}")
    finite(*solver_v, *reference_v)
    worst_v = max(abs(a - b) for a, b in zip(solver_v, reference_v))
    return worst_v / (share_of_vdd * vdd_v)


def pick(items: list[tuple], better) -> tuple:
    """The (value, case) whose value is better than every other's; the first of equal ones."""
    if not items:
        raise UsherError("no case to judge")
    finite(*(value for value, _ in items))
    found = items[0]
    for item in items[1:]:
        if better(item[0], found[0]):
            found = item
    return found


def worst(items: list[tuple]) -> tuple:
    return pick(items, operator.gt)


def least(items: list[tuple]) -> tuple:
    return pick(items, operator.lt)


def plateau_margin_v(near_v: list, far_v: list, vdd_v: float, edge: str) -> float:
    """The least distance from 50 % of the near-end and far-end samples, each up to and including its
    first sample past 50 %."""
    found = [figures.plateau_margin(samples, vdd_v, edge) for samples in (near_v, far_v) if samples]
    if len(found) != 2:
        raise UsherError("a staircase needs near-end and far-end samples to give its plateau margin")
    return min(found)


def number(row: dict, name: str, where: str, positive: bool = True) -> float:
    text = (row.get(name) or "").strip()
    try:
        value = float(text)
    except ValueError:
        raise UsherError(f"{where}: {name} is {text!r}, not a number") from None
    if not math.isfinite(value) or (positive and value <= 0) or value < 0:
        raise UsherError(f"{where}: {name} is {text}, not a {'positive' if positive else 'non-negative'} number")
    return value


def whole_sections(row: dict, where: str) -> int:
    value = number(row, "sections", where)
    if value != int(value) or value > MAX_SECTIONS:
        raise UsherError(f"{where}: sections is {row['sections'].strip()}, not a whole number from 1 to {MAX_SECTIONS}")
    return int(value)


def ltra_line(l_nh_per_mm: float, c_ff_per_mm: float, length_mm: float) -> tuple[float, float]:
    """Z0 in ohm and TD in ps of an LTRA or RLC case, for the record beside its L, C and length; the solver
    has its own, and ngspice is given L and C."""
    l_h, c_f = l_nh_per_mm * 1e-9, c_ff_per_mm * 1e-15
    return math.sqrt(l_h / c_f), math.sqrt(l_h * c_f) * length_mm * 1e12


def read_row(row: dict, where: str, rules: Rules) -> dict:
    """The values of one row by the rules of its topology and its bench; a slow case records no margin."""
    topology = row["topology"]
    if topology not in TOPOLOGIES:
        raise UsherError(f"{where}: topology is {topology!r}, not {', '.join(TOPOLOGIES)}")
    given = GIVEN[topology]
    if rules.slow:
        if topology == "rc":
            raise UsherError(f"{where}: an rc case has no T0, so the slow bench cannot hold its ramp against 2 T0")
        given = tuple(name for name in given if name != "plateau_margin_pct_vdd")
    extra = [name for name in VALUES if name not in given and row[name].strip()]
    if extra:
        raise UsherError(f"{where}: a {topology} case gives no {', '.join(extra)}")
    found = {name: None for name in VALUES}
    for name in ("slew_ps", "c_rx_ff") + given:
        found[name] = whole_sections(row, where) if name == "sections" else \
            number(row, name, where, positive=name not in NON_NEGATIVE)
    if topology in ("ltra", "rlc"):
        recorded_z0, recorded_td = ltra_line(found["l_nh_per_mm"], found["c_ff_per_mm"], found["length_mm"])
        if abs(found["z0_ohm"] / recorded_z0 - 1) > LTRA_RECORD_SHARE or abs(found["td_ps"] / recorded_td - 1) > LTRA_RECORD_SHARE:
            raise UsherError(f"{where}: z0_ohm and td_ps are {found['z0_ohm']:g} and {found['td_ps']:g}, but L, C and "
                             f"the length give {recorded_z0:.6g} ohm and {recorded_td:.6g} ps")
    if rules.lambda_range:
        low, high = rules.lambda_range
        if found["lambda"] is None or not low <= found["lambda"] <= high:
            raise UsherError(f"{where}: lambda is {row['lambda'].strip() or 'not given'}, outside the {rules.name} "
                             f"bench's {low:g} to {high:g}")
    return found


def read_cases(path: Path, rules: Rules = RULES["main"], left_out: bool = False) -> list[Case]:
    """The cases of a CSV file; a missing file, column or value fails with its line, and so does a case of a
    left-out model in a judged file or the reverse."""
    path = Path(path)
    if not path.is_file():
        raise UsherError(f"no line cases at {path}")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise UsherError(f"{path} is not text") from None
    rows = [(number_, text) for number_, text in enumerate(lines, 1) if text.strip() and not text.startswith("#")]
    if len(rows) < 2:
        raise UsherError(f"{path} holds no case")
    header = next(csv.reader([rows[0][1]]))
    if tuple(header) != COLUMNS:
        raise UsherError(f"{path} line {rows[0][0]}: the columns must be {','.join(COLUMNS)}")
    cases = []
    for line_number, text in rows[1:]:
        values = next(csv.reader([text]))
        where = f"{path} line {line_number}"
        if len(values) != len(COLUMNS):
            raise UsherError(f"{where}: {len(values)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, values))
        if row["edge"] not in ("rise", "fall"):
            raise UsherError(f"{where}: edge is {row['edge']!r}, not rise or fall")
        found = read_row(row, where, rules)
        if not row["case"].strip() or any(case.case == row["case"] for case in cases):
            raise UsherError(f"{where}: case name {row['case']!r} is empty or repeated")
        if not row["pin"].strip():
            raise UsherError(f"{where}: pin is empty")
        model = (row["cell"], row["pin"].strip(), row["edge"])
        if (model in LEFT_OUT) != left_out:
            raise UsherError(f"{where}: {' '.join(model)} is " + (
                f"left out ({LEFT_OUT[model]}), so its cases are read with --left-out" if not left_out else
                "not left out, so its cases belong in a judged file"))
        cases.append(Case(row["case"], row["cell"], row["pin"].strip(), row["edge"], row["topology"], found["slew_ps"],
                          found["z0_ohm"], found["td_ps"], found["r_ohm_per_mm"], found["l_nh_per_mm"],
                          found["c_ff_per_mm"], found["length_mm"], found["sections"], found["c_rx_ff"],
                          found["lambda"], found["plateau_margin_pct_vdd"], not rules.slow))
    return cases


def case_point(fit, case: Case) -> dict:
    if case.topology in ("rc", "rlc"):
        return command.ladder_point(fit, case.topology, case.r_ohm_per_mm, case.l_nh_per_mm, case.c_ff_per_mm,
                                    case.length_mm, case.slew_ps, case.c_rx_ff)
    extra = {"l_nh_per_mm": case.l_nh_per_mm, "c_ff_per_mm": case.c_ff_per_mm,
             "length_mm": case.length_mm} if case.topology == "ltra" else {}
    return command.line_point(fit, case.z0_ohm, case.td_ps * 1e-12, case.slew_ps, case.c_rx_ff, **extra)


def run_cases(kit_name: str, corner_name: str, cases: list[Case], out_dir: Path, jobs: int, echo,
              with_solver: bool = True, with_playback: bool = False) -> list[dict]:
    """ngspice, and the solver on the same decks, for every case: one ngspice session a cell and topology
    (and a ladder's section count). Returns one record a case with the point's ngspice and solver results,
    and with_playback, the same deck run again in ngspice on the fitted driver's playback."""
    out_dir = Path(out_dir)
    groups: dict = {}
    for case in cases:
        groups.setdefault(((case.cell, case.pin), case.topology, case.sections), []).append(case)
    cells: dict = {}
    planned = []
    for (cell, topology, sections), members in groups.items():
        if cell not in cells:
            cells[cell] = command.read_cell(kit_name, corner_name, cell[0], out_dir, cell[1])
        prepared = cells[cell]
        kit, corner, fit = prepared[:3]
        # the first case of each deck stands for it
        firsts: dict = {}
        for case in members:
            firsts.setdefault(case.deck_key(), case)
        points = [case_point(fit, case) for case in firsts.values()]
        header = corner_header(kit, corner)
        for case, point in zip(firsts.values(), points):
            runs.check_step_counts(topology, header, dict(point, solve=with_solver),
                                   f"case {case.case} ({case_text(case)}, slew {case.slew_ps:g} ps)")
        solver = prepared.solver_inputs(out_dir, settled_only=False) if with_solver else None
        planned.append((cell, topology, sections, members, list(firsts), points, solver))

    # nothing is written until every case's inputs have passed
    tasks, owners, playbacks = [], [], {}
    for cell in cells:
        cells[cell].write_split()
    for cell, topology, sections, members, keys, points, solver in planned:
        kit, corner, fit, line, split = cells[cell][:5]
        folder = f"{cell[0]}.{cell[1]}.{topology}" + (f"{sections}" if sections else "")
        tasks.append(runs.task(kit.name, corner.name, line, topology, split,
                               out_dir / "runs" / "line_checks" / folder, points, solver, sections))
        owners.append((members, keys, "result"))
        if with_playback:
            if cell not in playbacks:
                playbacks[cell] = write_playback_for(out_dir, corner.name, cell[0], get_kit(kit_name), cell[1])
            tasks.append(runs.task(kit.name, corner.name, dataclasses.replace(line, playback=True), topology,
                                   Path(playbacks[cell].path), out_dir / "runs" / "line_checks" / f"{folder}.playback",
                                   points, None, sections))
            owners.append((members, keys, "playback"))
    sessions = runs.run_tasks(tasks, jobs, out_dir, echo)
    found: dict = {}
    for session, (members, keys, role) in zip(sessions, owners):
        for case in members:
            record = found.setdefault(case.case, {"case": case})
            record[role] = session["results"][keys.index(case.deck_key())]
            if role == "result":
                record.update(deck=session["deck"], load_s=session["load_s"])
    return [found[case.case] for case in cases]


def case_figures(record: dict, vdd_v: float, rules: Rules = RULES["main"]) -> dict:
    """One case's errors over bound, far_end_crossed, and ngspice's plateau margin; a case with no
    staircase (an RC ladder, a slow case) has None for its staircase and margins. On the slow bench,
    gate_tr_over_2t0 is ngspice's ramp at the switching gate over 2 T0."""
    case, result = record["case"], record["result"]
    reference, solver = result["edges"][case.edge], result["solver"]["edges"][case.edge]
    found = {
        "esc": over_bound("energy", solver["esc_j"], reference["esc_j"]),
        "edyn": over_bound("energy", result["solver"]["edges"]["rise"]["edyn_per_cycle_j"],
                           result["edges"]["rise"]["edyn_per_cycle_j"]),
        "staircase": None, "plateau_margin_pct_vdd": None, "plateau_margin_drift_pct_vdd": None,
        "far_end_crossed": 1 if solver["far_crossed"] else 0,
        "delay": None, "gate_tr_over_2t0": None,
    }
    if case.has_staircase:
        share = rules.staircase_share_of_vdd
        margin_pct = 100.0 * plateau_margin_v(reference["near_samples_v"], reference["far_samples_v"], vdd_v,
                                              case.edge) / vdd_v
        found.update(
            staircase=max(staircase_over_bound(solver["near_samples_v"], reference["near_samples_v"], vdd_v, share),
                          staircase_over_bound(solver["far_samples_v"], reference["far_samples_v"], vdd_v, share)),
            plateau_margin_pct_vdd=margin_pct,
            plateau_margin_drift_pct_vdd=abs(margin_pct - case.plateau_margin_pct_vdd))
    if rules.slow:
        finite(reference["tr_s"], case.td_ps)
        found["gate_tr_over_2t0"] = reference["tr_s"] / (2 * case.td_ps * 1e-12)
    if solver["delay_s"] is not None:
        found["delay"] = over_bound("delay", solver["delay_s"], reference["delay_s"])
    return found


FIGURES = (("delay_error_over_bound", "delay", "worst"), ("esc_error_over_bound", "esc", "worst"),
           ("edyn_error_over_bound", "edyn", "worst"), ("staircase_error_over_bound", "staircase", "worst"),
           ("far_end_crossed", "far_end_crossed", "least"), ("plateau_margin_pct_vdd", "plateau_margin_pct_vdd", "least"),
           ("plateau_margin_drift_pct_vdd", "plateau_margin_drift_pct_vdd", "worst"),
           ("gate_tr_over_2t0", "gate_tr_over_2t0", "least"))
# figures that only some benches have: the staircase's where a case has one, the ramp's on the slow bench
OPTIONAL_FIGURES = ("staircase", "plateau_margin_pct_vdd", "plateau_margin_drift_pct_vdd", "gate_tr_over_2t0")


def bench_figures(per_case: list[tuple]) -> dict:
    """Each figure's worst over the cases as (value, case name); the delay is left out when a case's far end
    did not cross in the solver, because the bench then has no delay to judge."""
    found = {}
    for name, key, pick in FIGURES:
        items = [(figures_[key], case.case) for case, figures_ in per_case if figures_[key] is not None]
        if key == "delay" and len(items) < len(per_case):
            continue
        if key in OPTIONAL_FIGURES and not items:
            continue
        found[name] = worst(items) if pick == "worst" else least(items)
    return found


def esc_relative_error(records: list[dict]) -> tuple | None:
    """The largest relative E_sc error of the solver, in %, with its case, over the cases whose ngspice E_sc
    is at least ESC_RELATIVE_FLOOR_J; None when no case is."""
    items = []
    for record in records:
        case = record["case"]
        reference = record["result"]["edges"][case.edge]["esc_j"]
        solver = record["result"]["solver"]["edges"][case.edge]["esc_j"]
        finite(reference, solver)
        if reference >= ESC_RELATIVE_FLOOR_J:
            items.append((100.0 * abs(solver - reference) / reference, case.case))
    return worst(items) if items else None


def case_text(case: Case) -> str:
    if case.topology == "t":
        return f"lambda {case.lambda_:.3f} Z0 {case.z0_ohm:.4g} ohm TD {case.td_ps:.4g} ps"
    line = f"{case.length_mm:g} mm of"
    if case.r_ohm_per_mm is not None:
        line += f" {case.r_ohm_per_mm:g} ohm,"
    if case.l_nh_per_mm is not None:
        line += f" {case.l_nh_per_mm:g} nH,"
    line += f" {case.c_ff_per_mm:g} fF a mm"
    if case.sections:
        line += f" in {case.sections} sections"
    if case.lambda_ is not None:
        line += f", lambda {case.lambda_:.3f} Z0 {case.z0_ohm:.4g} ohm TD {case.td_ps:.4g} ps"
    return line


def benchmark_lines(records: list[dict]) -> list[str]:
    """Wall times of the decks' transient runs, each deck once, by topology: ngspice and the solver from
    loaded models, then ngspice with its model loads (one a session) against the solver, whose batches
    need none."""
    decks_by_topology: dict = {}
    loads_by_topology: dict = {}
    for record in records:
        topology = record["case"].topology
        decks_by_topology.setdefault(topology, {})[record["case"].deck_key()] = record["result"]
        if "deck" in record:
            loads_by_topology.setdefault(topology, {})[record["deck"]] = record["load_s"]
    lines = []
    totals = [0.0, 0.0, 0.0, 0]
    for topology in TOPOLOGIES:
        results = list(decks_by_topology.get(topology, {}).values())
        if not results:
            continue
        ngspice_s = sum(result["sim_s"] for result in results)
        solver_s = sum(result["solver"]["sim_s"] for result in results)
        steps = sum(result["solver"]["steps"] for result in results)
        loads = loads_by_topology.get(topology, {})
        load_s = sum(loads.values())
        lines.append(f"# benchmark {topology}: {len(results)} decks, ngspice {ngspice_s:.2f} s, solver {solver_s:.2f} s "
                     f"({steps} steps), solver over ngspice {solver_s / ngspice_s:.1f}; with {len(loads)} model "
                     f"loads ({load_s:.2f} s) ngspice {ngspice_s + load_s:.2f} s, solver over that "
                     f"{solver_s / (ngspice_s + load_s):.2f}")
        totals = [totals[0] + ngspice_s, totals[1] + load_s, totals[2] + solver_s, totals[3] + len(loads)]
    if totals[0] > 0:
        ngspice_s, load_s, solver_s, loads = totals
        lines.append(f"# benchmark all: ngspice {ngspice_s:.2f} s and {loads} model loads {load_s:.2f} s, solver "
                     f"{solver_s:.2f} s, solver over ngspice with its loads {solver_s / (ngspice_s + load_s):.2f}")
    return lines


PLAYBACK_FIGURES = (("delay", "delay_s", "delay"), ("far 20-80 %", "far_transition_s", "delay"),
                    ("E_sc", "esc_j", "energy"))


def three_way(record: dict) -> dict:
    """A case's figures in the transistors, the playback and the solver, and two errors over bound: the
    playback against the transistors (the fitted driver's error) and the solver against the playback (the
    solver's own numerics). An error whose two figures are not both there is None."""
    case = record["case"]
    edges = {"transistors": record["result"]["edges"], "playback": record["playback"]["edges"],
             "solver": record["result"]["solver"]["edges"]}
    found = {}
    for label, key, kind in PLAYBACK_FIGURES + (("E_dyn per cycle", "edyn_per_cycle_j", "energy"),):
        edge = "rise" if key == "edyn_per_cycle_j" else case.edge
        values = {name: edges[name][edge].get(key) for name in edges}

        def error(figure, reference):
            if values[figure] is None or values[reference] is None:
                return None
            return over_bound(kind, values[figure], values[reference])

        found[label] = {**values, "model": error("playback", "transistors"), "numerics": error("solver", "playback")}
    return found


# the playback's figures for signoff: (name, figures of three_way, side)
PLAYBACK_BENCH = (("playback_delay_error_over_bound", ("delay", "far 20-80 %"), "model"),
                  ("playback_energy_error_over_bound", ("E_sc", "E_dyn per cycle"), "model"),
                  ("solver_playback_delay_error_over_bound", ("delay", "far 20-80 %"), "numerics"),
                  ("solver_playback_energy_error_over_bound", ("E_sc", "E_dyn per cycle"), "numerics"))


def playback_lines(records: list[dict]) -> list[str]:
    """A comment line a case, then each playback figure's worst over the cases as `name = value`: the
    playback against the transistors, and the solver against the playback."""
    lines = ["# playback: each figure in the transistors / the playback / the solver, then the playback against "
             "the transistors and the solver against the playback, over the bound"]
    collected: dict = {}
    for record in records:
        parts = []
        for label, item in three_way(record).items():
            scale, unit = (1e12, "ps") if label in ("delay", "far 20-80 %") else (1e15, "fJ")
            shown = " / ".join("-" if item[name] is None else f"{item[name] * scale:.4g}"
                               for name in ("transistors", "playback", "solver"))
            ratios = ", ".join("-" if item[side] is None else f"{item[side]:.3f}" for side in ("model", "numerics"))
            parts.append(f"{label} {shown} {unit} ({ratios})")
            for side in ("model", "numerics"):
                if item[side] is not None:
                    collected.setdefault((label, side), []).append((item[side], record["case"].case))
        lines.append(f"# playback {record['case'].case}: {'; '.join(parts)}")
    for name, labels, side in PLAYBACK_BENCH:
        items = [item for label in labels for item in collected.get((label, side), [])]
        if len(items) < len(records) * len(labels):
            # the row then fails as missing, as the bench's delay does when a far end never crossed
            lines.append(f"# {name}: left out, because a case lacks one of its figures in one of the three runs")
            continue
        value, case = worst(items)
        lines += [f"# {name}: set by {case}", f"{name} = {value:.6g}"]
    return lines


def report_lines(records: list[dict], vdd_v: float, rules: Rules = RULES["main"]) -> list[str]:
    """The bench's output: a line a case, then one `name = value` line a figure, which signoff reads."""
    per_case = [(record["case"], case_figures(record, vdd_v, rules)) for record in records]
    lines = []
    for (case, found), record in zip(per_case, records):
        reference = record["result"]["edges"][case.edge]
        solver = record["result"]["solver"]["edges"][case.edge]
        delay = (f"delay ngspice {reference['delay_s'] * 1e12:.2f} ps solver "
                 + (f"{solver['delay_s'] * 1e12:.2f} ps ({found['delay']:.3f} of bound)" if found["delay"] is not None
                    else "none (far end never crossed 50 %)"))
        esc = (f"Esc ngspice {reference['esc_j'] * 1e15:.4g} fJ solver {solver['esc_j'] * 1e15:.4g} fJ "
               f"({found['esc']:.3f} of bound)")
        if found["staircase"] is not None:
            staircase = (f"staircase {found['staircase']:.3f} of bound; margin {found['plateau_margin_pct_vdd']:.1f} % "
                         "of VDD")
        elif found["gate_tr_over_2t0"] is not None:
            staircase = f"no staircase; ramp at the gate {found['gate_tr_over_2t0']:.2f} times 2 T0"
        else:
            staircase = "no staircase"
        lines.append(f"# {case.case}: {case.cell} {case.pin} {case.edge} {case.topology} {case_text(case)}, slew {case.slew_ps:g} "
                     f"ps: {delay}; {esc}, Edyn {found['edyn']:.3f} of bound, {staircase}")
        if found["staircase"] is None:
            continue
        samples = " ".join(f"{a * 1e3:.0f}/{b * 1e3:.0f}" for a, b in zip(solver["near_samples_v"],
                                                                         reference["near_samples_v"]))
        far = " ".join(f"{a * 1e3:.0f}/{b * 1e3:.0f}" for a, b in zip(solver["far_samples_v"], reference["far_samples_v"]))
        lines.append(f"#   staircase in mV, solver/ngspice: near at (2n+1) T0 {samples}; far at 2n T0 {far}")
    lines.append(f"# {len(records)} cases on {len({record['case'].deck_key() for record in records})} decks; "
                 "simulation times without the model loads")
    lines += benchmark_lines(records)
    if all("playback" in record for record in records):
        lines += playback_lines(records)
    relative = esc_relative_error(records)
    if relative is None:
        lines.append(f"# esc_relative_error_pct: no case has an ngspice E_sc of at least "
                     f"{ESC_RELATIVE_FLOOR_J * 1e15:g} fJ")
    else:
        lines += [f"# esc_relative_error_pct: reported, not judged; the solver's largest relative E_sc error over "
                  f"the cases of at least {ESC_RELATIVE_FLOOR_J * 1e15:g} fJ in ngspice, set by {relative[1]}",
                  f"esc_relative_error_pct = {relative[0]:.6g}"]
    for name, (value, case) in bench_figures(per_case).items():
        lines.append(f"# {name}: set by {case}")
        lines.append(f"{name} = {value:.6g}")
    return lines


def line_checks_command(kit_name: str, corner_name: str, cases_files, out_dir: Path, jobs: int, echo,
                        playback: bool = False, rules_name: str = "main", left_out: bool = False) -> dict:
    rules = get_rules(rules_name)
    files = [cases_files] if isinstance(cases_files, (str, Path)) else list(cases_files)
    cases = []
    for path in files:
        for case in read_cases(path, rules, left_out):
            if any(known.case == case.case for known in cases):
                raise UsherError(f"{path}: case {case.case} is already in an earlier file")
            cases.append(case)
    header = corner_header(get_kit(kit_name), get_corner(corner_name))
    echo(f"# {len(cases)} line cases from {', '.join(str(path) for path in files)} at {corner_name} by the "
         f"{rules.name} bench's rules: ngspice and the own solver on each deck"
         f"{', and the playback in ngspice' if playback else ''}")
    if left_out:
        rows = sorted({LEFT_OUT[(case.cell, case.pin, case.edge)] for case in cases})
        echo(f"# left-out models, reported and never judged: {', '.join(rows)}")
    records = run_cases(kit_name, corner_name, cases, out_dir, jobs, lambda text: echo(f"# {text.strip()}"),
                        with_playback=playback)
    for text in report_lines(records, header.vdd_v, rules):
        echo(text)
    return {"cases": [asdict(record["case"]) for record in records]}
