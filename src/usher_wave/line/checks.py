"""The own solver against ngspice on line cases that no calibration used, each figure as its worst error
over its bound."""
from __future__ import annotations

import csv
import math
import operator
from dataclasses import asdict, dataclass
from pathlib import Path

from ..driver.tables import tables_path
from ..kit import UsherError
from . import figures

# the line bound of the specification, share of the ngspice figure or floor, whichever is larger
BOUNDS = {"delay": (0.05, 2e-12), "energy": (0.05, 0.5e-15)}
# a staircase error under half the plateau margin cannot move the far end's crossing to another plateau
STAIRCASE_SHARE_OF_VDD = 0.05
PLATEAU_MARGIN_SHARE_OF_VDD = figures.PLATEAU_MARGIN_SHARE_OF_VDD
# an LTRA case's recorded Z0 and TD against its L, C and length
LTRA_RECORD_SHARE = 1e-3

COLUMNS = ("case", "cell", "edge", "topology", "slew_ps", "z0_ohm", "td_ps", "l_nh_per_mm", "c_ff_per_mm",
           "length_mm", "c_rx_ff", "lambda", "plateau_margin_pct_vdd")
NUMBERS = ("slew_ps", "z0_ohm", "td_ps", "c_rx_ff", "lambda", "plateau_margin_pct_vdd")
LTRA_NUMBERS = ("l_nh_per_mm", "c_ff_per_mm", "length_mm")


@dataclass(frozen=True)
class Case:
    """One held-out line case. z0_ohm and td_ps of an LTRA case are recorded from its L, C and length, for
    the hold and the sample times; its deck gives ngspice and the solver L, C and the length."""

    case: str
    cell: str
    edge: str
    topology: str
    slew_ps: float
    z0_ohm: float
    td_ps: float
    l_nh_per_mm: float | None
    c_ff_per_mm: float | None
    length_mm: float | None
    c_rx_ff: float
    lambda_: float
    plateau_margin_pct_vdd: float

    def deck_key(self) -> tuple:
        """Cases that share a deck point: both edges come from one input pulse."""
        return (self.cell, self.topology, self.slew_ps, self.z0_ohm, self.td_ps, self.l_nh_per_mm,
                self.c_ff_per_mm, self.length_mm, self.c_rx_ff)


def bound(kind: str, reference: float) -> float:
    share, floor = BOUNDS[kind]
    return max(share * abs(reference), floor)


def finite(*values) -> None:
    if not all(value is not None and math.isfinite(value) for value in values):
        raise UsherError(f"a figure to judge is not a finite number: {values}")


def over_bound(kind: str, solver: float, reference: float) -> float:
    finite(solver, reference)
    return abs(solver - reference) / bound(kind, reference)


def staircase_over_bound(solver_v: list, reference_v: list, vdd_v: float) -> float:
    """The largest difference at the reference's sample times over 5 % of VDD."""
    if not reference_v:
        raise UsherError("the ngspice run has no staircase sample to judge")
    if len(solver_v) < len(reference_v):
        raise UsherError(f"the solver has {len(solver_v)} staircase samples against ngspice's {len(reference_v)}")
    finite(*solver_v, *reference_v)
    worst_v = max(abs(a - b) for a, b in zip(solver_v, reference_v))
    return worst_v / (STAIRCASE_SHARE_OF_VDD * vdd_v)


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


def ltra_line(l_nh_per_mm: float, c_ff_per_mm: float, length_mm: float) -> tuple[float, float]:
    """Z0 in ohm and TD in ps of an LTRA case, for the record beside its L, C and length; the solver has its
    own, and ngspice is given L and C."""
    l_h, c_f = l_nh_per_mm * 1e-9, c_ff_per_mm * 1e-15
    return math.sqrt(l_h / c_f), math.sqrt(l_h * c_f) * length_mm * 1e12


def read_cases(path: Path) -> list[Case]:
    """The cases of a CSV file; a missing file, column or value fails with its line."""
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
        if row["topology"] not in ("t", "ltra"):
            raise UsherError(f"{where}: topology is {row['topology']!r}, not t or ltra")
        found = {name: number(row, name, where, positive=name not in ("c_rx_ff", "plateau_margin_pct_vdd"))
                 for name in NUMBERS}
        ltra = {name: number(row, name, where) if row["topology"] == "ltra" else None for name in LTRA_NUMBERS}
        if row["topology"] == "t" and any(row[name].strip() for name in LTRA_NUMBERS):
            raise UsherError(f"{where}: a T case gives no {', '.join(LTRA_NUMBERS)}")
        if row["topology"] == "ltra":
            recorded_z0, recorded_td = ltra_line(ltra["l_nh_per_mm"], ltra["c_ff_per_mm"], ltra["length_mm"])
            if abs(found["z0_ohm"] / recorded_z0 - 1) > LTRA_RECORD_SHARE or abs(found["td_ps"] / recorded_td - 1) > LTRA_RECORD_SHARE:
                raise UsherError(f"{where}: z0_ohm and td_ps are {found['z0_ohm']:g} and {found['td_ps']:g}, but L, C and "
                                 f"the length give {recorded_z0:.6g} ohm and {recorded_td:.6g} ps")
        if not row["case"].strip() or any(case.case == row["case"] for case in cases):
            raise UsherError(f"{where}: case name {row['case']!r} is empty or repeated")
        cases.append(Case(row["case"], row["cell"], row["edge"], row["topology"], found["slew_ps"],
                          found["z0_ohm"], found["td_ps"], ltra["l_nh_per_mm"], ltra["c_ff_per_mm"],
                          ltra["length_mm"], found["c_rx_ff"], found["lambda"], found["plateau_margin_pct_vdd"]))
    return cases


def case_point(fit, case: Case) -> dict:
    from .command import line_point

    extra = {"l_nh_per_mm": case.l_nh_per_mm, "c_ff_per_mm": case.c_ff_per_mm,
             "length_mm": case.length_mm} if case.topology == "ltra" else {}
    return line_point(fit, case.z0_ohm, case.td_ps * 1e-12, case.slew_ps, case.c_rx_ff, **extra)


def run_cases(kit_name: str, corner_name: str, cases: list[Case], out_dir: Path, jobs: int, echo,
              with_solver: bool = True) -> list[dict]:
    """ngspice, and the solver on the same decks, for every case: one ngspice session a cell and topology.
    Returns one record a case with the point's ngspice and solver results."""
    from ..driver.fit_driver import netlist_path
    from ..kit import get_kit
    from . import command, runs

    out_dir = Path(out_dir)
    groups: dict = {}
    for case in cases:
        groups.setdefault((case.cell, case.topology), []).append(case)
    tasks, owners = [], []
    for (cell, topology), members in groups.items():
        kit, corner, fit, line, split = command.prepare(kit_name, corner_name, cell, out_dir)
        keys = list(dict.fromkeys(case.deck_key() for case in members))
        points = [case_point(fit, next(case for case in members if case.deck_key() == key)) for key in keys]
        solver = None
        if with_solver:
            solver = {"tables": str(tables_path(out_dir, corner.name, cell)),
                      "netlist": str(netlist_path(get_kit(kit_name), cell, out_dir)), "settled_only": False}
            if not Path(solver["tables"]).is_file():
                raise UsherError(f"no driver tables for {cell} at {corner.name} ({solver['tables']}); run "
                                 f"`usher-wave fit-driver {cell} --corner {corner.name}` first")
        tasks.append(runs.task(kit.name, corner.name, line, topology, split,
                               out_dir / "runs" / "line_checks" / f"{cell}.{topology}", points, solver))
        owners.append((members, keys))
    sessions = runs.run_tasks(tasks, jobs, out_dir, echo)
    records = []
    for session, (members, keys) in zip(sessions, owners):
        for case in members:
            result = session["results"][keys.index(case.deck_key())]
            records.append({"case": case, "result": result, "deck": session["deck"], "load_s": session["load_s"]})
    return sorted(records, key=lambda record: cases.index(record["case"]))


def case_figures(record: dict, vdd_v: float) -> dict:
    """One case's errors over bound, far_end_crossed, and ngspice's plateau margin."""
    case, result = record["case"], record["result"]
    reference, solver = result["edges"][case.edge], result["solver"]["edges"][case.edge]
    margin_pct = 100.0 * plateau_margin_v(reference["near_samples_v"], reference["far_samples_v"], vdd_v,
                                          case.edge) / vdd_v
    found = {
        "esc": over_bound("energy", solver["esc_j"], reference["esc_j"]),
        "edyn": over_bound("energy", result["solver"]["edges"]["rise"]["edyn_per_cycle_j"],
                           result["edges"]["rise"]["edyn_per_cycle_j"]),
        "staircase": max(staircase_over_bound(solver["near_samples_v"], reference["near_samples_v"], vdd_v),
                         staircase_over_bound(solver["far_samples_v"], reference["far_samples_v"], vdd_v)),
        "far_end_crossed": 1 if solver["far_crossed"] else 0,
        "plateau_margin_pct_vdd": margin_pct,
        "plateau_margin_drift_pct_vdd": abs(margin_pct - case.plateau_margin_pct_vdd),
        "delay": None,
    }
    if solver["delay_s"] is not None:
        found["delay"] = over_bound("delay", solver["delay_s"], reference["delay_s"])
    return found


FIGURES = (("delay_error_over_bound", "delay", "worst"), ("esc_error_over_bound", "esc", "worst"),
           ("edyn_error_over_bound", "edyn", "worst"), ("staircase_error_over_bound", "staircase", "worst"),
           ("far_end_crossed", "far_end_crossed", "least"), ("plateau_margin_pct_vdd", "plateau_margin_pct_vdd", "least"),
           ("plateau_margin_drift_pct_vdd", "plateau_margin_drift_pct_vdd", "worst"))


def bench_figures(per_case: list[tuple]) -> dict:
    """Each figure's worst over the cases as (value, case name); the delay is left out when a case's far end
    did not cross in the solver, because the bench then has no delay to judge."""
    found = {}
    for name, key, pick in FIGURES:
        items = [(figures_[key], case.case) for case, figures_ in per_case if figures_[key] is not None]
        if key == "delay" and len(items) < len(per_case):
            continue
        found[name] = worst(items) if pick == "worst" else least(items)
    return found


def report_lines(records: list[dict], vdd_v: float) -> list[str]:
    """The bench's output: a line a case, then one `name = value` line a figure, which signoff reads."""
    per_case = [(record["case"], case_figures(record, vdd_v)) for record in records]
    lines = []
    for (case, found), record in zip(per_case, records):
        reference = record["result"]["edges"][case.edge]
        solver = record["result"]["solver"]["edges"][case.edge]
        delay = (f"delay ngspice {reference['delay_s'] * 1e12:.2f} ps solver "
                 + (f"{solver['delay_s'] * 1e12:.2f} ps ({found['delay']:.3f} of bound)" if found["delay"] is not None
                    else "none (far end never crossed 50 %)"))
        lines.append(f"# {case.case}: {case.cell} {case.edge} {case.topology} lambda {case.lambda_:.3f} slew "
                     f"{case.slew_ps:g} ps Z0 {case.z0_ohm:.4g} ohm TD {case.td_ps:.4g} ps: {delay}; Esc {found['esc']:.3f},"
                     f" Edyn {found['edyn']:.3f}, staircase {found['staircase']:.3f} of bound; margin "
                     f"{found['plateau_margin_pct_vdd']:.1f} % of VDD")
        samples = " ".join(f"{a * 1e3:.0f}/{b * 1e3:.0f}" for a, b in zip(solver["near_samples_v"],
                                                                         reference["near_samples_v"]))
        far = " ".join(f"{a * 1e3:.0f}/{b * 1e3:.0f}" for a, b in zip(solver["far_samples_v"], reference["far_samples_v"]))
        lines.append(f"#   staircase in mV, solver/ngspice: near at (2n+1) T0 {samples}; far at 2n T0 {far}")
    sim = sum(record["result"]["sim_s"] for record in records)
    solved = sum(record["result"]["solver"]["sim_s"] for record in records)
    lines.append(f"# {len(records)} cases; on the same decks ngspice {sim:.2f} s and the solver {solved:.2f} s of "
                 "simulation, model loads apart")
    for name, (value, case) in bench_figures(per_case).items():
        lines.append(f"# {name}: set by {case}")
        lines.append(f"{name} = {value:.6g}")
    return lines


def line_checks_command(kit_name: str, corner_name: str, cases_file: Path, out_dir: Path, jobs: int, echo) -> dict:
    from ..header import corner_header
    from ..kit import get_corner, get_kit

    cases = read_cases(cases_file)
    header = corner_header(get_kit(kit_name), get_corner(corner_name))
    echo(f"# {len(cases)} line cases from {cases_file} at {corner_name}: ngspice and the own solver on each deck")
    records = run_cases(kit_name, corner_name, cases, out_dir, jobs, lambda text: echo(f"# {text.strip()}"))
    for text in report_lines(records, header.vdd_v):
        echo(text)
    return {"cases": [asdict(record["case"]) for record in records]}
