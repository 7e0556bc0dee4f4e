"""`usher-wave report`: the paper's figures recomputed for the built cells, ngspice beside the closed forms."""
from __future__ import annotations

import csv
import io
import json
import math
from pathlib import Path

import numpy as np

from . import paper
from .cells import LINE_CELLS
from .driver.levels import line_pins
from .files import write_atomic
from .kit import UsherError, get_corner
from .line import closed_forms, runs
from .line.command import calibration_z0, line_point, read_cell

LAMBDAS = (0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8)
CALIBRATION_LAMBDA = 1.0
# one lambda above 1 where E_dyn per cycle is held against C*VDD^2
OVERDRIVEN_LAMBDA = 1.6
STAIRCASE_LAMBDA = 0.4
SLEW_PS = 60.0
TD_S = 100e-12
RECEIVER_FF = 2.0
# the waveform gap between the T line and its lumped T0/Z0, over T0 at a fixed input slew
GAP_T0_PS = (10.0, 15.0, 20.0, 30.0, 50.0, 100.0, 200.0)
EDGES = ("rise", "fall")
PAPER_TABLE = Path(__file__).parent / "paper_table1.csv"
PAPER_RATIO_NOTE = "the paper: under 7 % for lambda <= 1 (section III-C; its figure 11 is not in the recovered copy)"


def paper_table() -> dict:
    """Table I of the paper by lambda: the printed error and the one recomputed from its two columns."""
    text = "".join(line for line in PAPER_TABLE.read_text().splitlines(keepends=True) if not line.startswith("#"))
    return {float(row["lambda"]): row for row in csv.DictReader(io.StringIO(text))}


def plan(fit) -> tuple[list[dict], list[dict], list[tuple]]:
    """The T-line and lumped points of one cell, and what each T point is for."""
    t_points, lumped_points, roles = [], [], []
    for out_edge in EDGES:
        matched = calibration_z0(fit, out_edge)
        for lambda_ in LAMBDAS:
            t_points.append(line_point(fit, lambda_ * matched, TD_S, SLEW_PS, RECEIVER_FF))
            roles.append(("sweep", out_edge, lambda_))
        for t0_ps in GAP_T0_PS:
            point = line_point(fit, matched, t0_ps * 1e-12, SLEW_PS, RECEIVER_FF, keep_waveforms=True)
            t_points.append(point)
            lumped_points.append(dict(point))
            roles.append(("gap", out_edge, t0_ps))
    return t_points, lumped_points, roles


def near_gap_v(t_result: dict, lumped_result: dict, out_edge: str) -> float:
    """The largest difference of the near-end voltages over the edge's window."""
    start_s, end_s = t_result["edges"][out_edge]["window_s"]
    t_wave, lumped_wave = t_result["waveforms"], lumped_result["waveforms"]
    inside = (t_wave["time"] >= start_s) & (t_wave["time"] <= end_s)
    lumped_v = np.interp(t_wave["time"][inside], lumped_wave["time"], lumped_wave["near"])
    return float(np.max(np.abs(t_wave["near"][inside] - lumped_v)))


def cell_figures(fit, t_session: dict, lumped_session: dict, roles: list[tuple]) -> dict:
    vdd = fit.vdd_v
    sweep = {(edge, lambda_): result for (kind, edge, lambda_), result in zip(roles, t_session["results"])
             if kind == "sweep"}
    kc = {edge: closed_forms.calibrate_kc(fit, edge, result["point"]["z0_ohm"], result["edges"][edge])
          for (edge, lambda_), result in sweep.items() if lambda_ == CALIBRATION_LAMBDA}
    table, ratios = {edge: [] for edge in EDGES}, []
    for (edge, lambda_), result in sweep.items():
        z0 = result["point"]["z0_ohm"]
        columns = {e: closed_forms.edge_column(fit, e, z0, TD_S, RECEIVER_FF * 1e-15, result["edges"][e], kc[e])
                   for e in EDGES}
        measured = result["edges"][edge]
        table[edge].append({
            "lambda": lambda_, "z0_ohm": z0, "esc_ngspice_j": measured["esc_j"], "esc_triangle_j": columns[edge]["esc_j"],
            "i_peak_ngspice_a": measured["i_peak_a"], "i_peak_closed_a": columns[edge]["i_peak_a"],
            "k_ngspice_a_per_um": measured["i_peak_a"] / closed_forms.devices(fit, edge)[1].w_um,
            "k_closed_a_per_um": columns[edge]["k_a_per_um"], "tr_s": measured["tr_s"],
            "near_samples_v": measured["near_samples_v"], "near_closed_v": columns[edge]["near_samples_v"],
            "v_initial_closed_v": columns[edge]["v_initial_v"],
        })
        rise, fall = result["edges"]["rise"], result["edges"]["fall"]
        matching = closed_forms.matching(fit, z0)
        ratios.append({
            "swept_edge": edge, "lambda": lambda_, "z0_ohm": z0, **matching,
            "ratio_ngspice": paper.ratio_energies(rise["esc_j"], fall["esc_j"], rise["edyn_per_cycle_j"]),
            "ratio_closed": paper.ratio_energies(columns["rise"]["esc_j"], columns["fall"]["esc_j"],
                                                 columns["rise"]["edyn_per_cycle_j"]),
            "edyn_ngspice_j": rise["edyn_per_cycle_j"], "edyn_closed_j": columns["rise"]["edyn_per_cycle_j"],
        })
    gaps = []
    lumped_results = iter(lumped_session["results"])
    for (kind, edge, t0_ps), result in zip(roles, t_session["results"]):
        if kind != "gap":
            continue
        lumped = next(lumped_results)
        tr_s = result["edges"][edge]["tr_s"]
        gaps.append({"edge": edge, "t0_ps": t0_ps, "tr_s": tr_s, "tr_over_t0": tr_s / (t0_ps * 1e-12),
                     "regime": paper.regime(tr_s, t0_ps * 1e-12), "gap_v": near_gap_v(result, lumped, edge),
                     "gap_share_of_vdd": near_gap_v(result, lumped, edge) / vdd})
    for edge in EDGES:
        table[edge].sort(key=lambda row: row["lambda"])
    ratios.sort(key=lambda row: row["z0_ohm"])
    return {"kc": kc, "table": table, "ratios": ratios, "gaps": gaps,
            "decks": {"t": t_session["deck"], "lumped": lumped_session["deck"]}, "ngspice": t_session["ngspice"]}


def percent(closed, measured) -> str:
    if closed is None or measured is None or measured == 0:
        return "-"
    return f"{(closed - measured) / abs(measured) * 100:+.1f}"


def table_lines(cell: str, figures: dict, fit, paper_rows: dict) -> list[str]:
    vdd = fit.vdd_v
    lines = []
    for edge in EDGES:
        short = "pull-up" if edge == "fall" else "pull-down"
        lines += ["", f"{cell} {edge} at the output: E_sc per transition, ngspice against the triangle of eq. 19 "
                      f"(Kc {figures['kc'][edge]:.4g} calibrated at lambda 1), I_peak of the {short} and K(lambda) "
                      "(eq. 20); lambda swept through Z0",
                  f"  {'lambda':>6} {'Z0 ohm':>8} {'tr ps':>6} {'Esc ng fJ':>10} {'eq.19 fJ':>10} {'err %':>7} "
                  f"{'paper %':>14} {'Ipk ng uA':>10} {'eq.14=16':>9} {'K ng uA/um':>11} {'K eq. uA/um':>11}"]
        for row in figures["table"][edge]:
            paper_row = paper_rows.get(row["lambda"])
            if paper_row is None:
                paper_text = "-"
            elif "differ" in paper_row["note"]:
                paper_text = f"{paper_row['error_printed_pct']}/{paper_row['error_recomputed_pct']}*"
            else:
                paper_text = paper_row["error_printed_pct"]
            lines.append(
                f"  {row['lambda']:6.1f} {row['z0_ohm']:8.0f} {row['tr_s'] * 1e12:6.1f} {row['esc_ngspice_j'] * 1e15:10.4g} "
                f"{row['esc_triangle_j'] * 1e15:10.4g} {percent(row['esc_triangle_j'], row['esc_ngspice_j']):>7} "
                f"{paper_text:>14} {row['i_peak_ngspice_a'] * 1e6:10.4g} {row['i_peak_closed_a'] * 1e6:9.4g} "
                f"{row['k_ngspice_a_per_um'] * 1e6:11.4g} {row['k_closed_a_per_um'] * 1e6:11.4g}")
        for row in figures["table"][edge]:
            if row["lambda"] == CALIBRATION_LAMBDA:
                measured_v = row["near_samples_v"][0]
                lines.append(f"  V_initial at lambda 1, near end at T0: ngspice {measured_v * 1e3:.1f} mV against "
                             f"VDD/2 {vdd / 2 * 1e3:.1f} mV ({(measured_v - vdd / 2) * 1e3:+.1f} mV)")
            if row["lambda"] == STAIRCASE_LAMBDA:
                pairs = ", ".join(f"{measured * 1e3:.1f}/{'-' if closed is None else f'{closed * 1e3:.1f}'}"
                                  for measured, closed in zip(row["near_samples_v"], row["near_closed_v"]))
                lines.append(f"  staircase at lambda {STAIRCASE_LAMBDA}, near end at (2n+1) T0, ngspice/eq. 5 in mV "
                             f"('-' past saturation): {pairs}")
    return lines


def ratio_lines(cell: str, figures: dict) -> list[str]:
    lines = ["", f"{cell}: (E_sc,rise + E_sc,fall) / E_dyn per cycle against lambda, energies from ngspice and from "
                 f"eq. 19 and eq. 10; {PAPER_RATIO_NOTE}",
             f"  {'Z0 ohm':>8} {'lambda-p':>9} {'lambda-n':>9} {'ngspice %':>10} {'closed %':>9} "
             f"{'Edyn ng fJ':>11} {'C VDD^2 fJ':>11} {'ng / CV^2':>10}"]
    for row in figures["ratios"]:
        lines.append(f"  {row['z0_ohm']:8.0f} {row['lambda_p']:9.3f} {row['lambda_n']:9.3f} "
                     f"{row['ratio_ngspice'] * 100:10.4f} {row['ratio_closed'] * 100:9.4f} "
                     f"{row['edyn_ngspice_j'] * 1e15:11.2f} {row['edyn_closed_j'] * 1e15:11.2f} "
                     f"{row['edyn_ngspice_j'] / row['edyn_closed_j']:10.4f}")
    return lines


def gap_lines(cell: str, figures: dict, vdd: float) -> list[str]:
    lines = ["", f"{cell}: near-end waveform gap between the T line and the lumped T0/Z0 at lambda 1, slew "
                 f"{SLEW_PS:g} ps (section II: the two agree once tr > 2 T0)",
             f"  {'edge':>5} {'T0 ps':>6} {'tr ps':>6} {'tr/T0':>6} {'regime':>12} {'gap mV':>8} {'% VDD':>6}"]
    for row in sorted(figures["gaps"], key=lambda row: (row["edge"], row["tr_over_t0"])):
        lines.append(f"  {row['edge']:>5} {row['t0_ps']:6.0f} {row['tr_s'] * 1e12:6.1f} {row['tr_over_t0']:6.2f} "
                     f"{row['regime']:>12} {row['gap_v'] * 1e3:8.1f} {row['gap_share_of_vdd'] * 100:6.1f}")
    return lines


def write_plots(folder: Path, results: dict) -> list[Path]:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    written = []
    panels = [("esc_vs_lambda", "E_sc per transition (fJ)", "esc_ngspice_j", "esc_triangle_j", 1e15),
              ("k_vs_lambda", "K = I_peak / W (uA/um)", "k_ngspice_a_per_um", "k_closed_a_per_um", 1e6)]
    for name, label, measured_key, closed_key, scale in panels:
        figure, axis = plt.subplots(figsize=(7, 4.5))
        for cell, figures in results.items():
            short = cell.split("__")[-1]
            for edge in EDGES:
                rows = figures["table"][edge]
                x = [row["lambda"] for row in rows]
                line, = axis.plot(x, [row[measured_key] * scale for row in rows], "o-", label=f"{short} {edge} ngspice")
                axis.plot(x, [row[closed_key] * scale for row in rows], "x--", color=line.get_color(),
                          label=f"{short} {edge} closed form")
        axis.set_xlabel("lambda (swept through Z0)")
        axis.set_ylabel(label)
        axis.set_yscale("log")
        axis.legend(fontsize=7)
        written.append(save(figure, folder / f"{name}.png", plt))
    figure, axis = plt.subplots(figsize=(7, 4.5))
    for cell, figures in results.items():
        for edge in EDGES:
            rows = [row for row in figures["ratios"] if row["swept_edge"] == edge]
            x = [row["lambda_p"] if edge == "rise" else row["lambda_n"] for row in rows]
            line, = axis.plot(x, [row["ratio_ngspice"] * 100 for row in rows], "o-",
                              label=f"{cell.split('__')[-1]} Z0 by lambda-{'p' if edge == 'rise' else 'n'}")
            axis.plot(x, [row["ratio_closed"] * 100 for row in rows], "x--", color=line.get_color())
    axis.set_xlabel("lambda of the swept edge")
    axis.set_ylabel("(E_sc,rise + E_sc,fall) / E_dyn (%)")
    axis.legend(fontsize=7)
    written.append(save(figure, folder / "ratio_vs_lambda.png", plt))
    figure, axis = plt.subplots(figsize=(7, 4.5))
    for cell, figures in results.items():
        for edge in EDGES:
            rows = sorted((row for row in figures["gaps"] if row["edge"] == edge), key=lambda row: row["tr_over_t0"])
            axis.plot([row["tr_over_t0"] for row in rows], [row["gap_v"] * 1e3 for row in rows], "o-",
                      label=f"{cell.split('__')[-1]} {edge}")
    axis.axvline(2.0, color="0.5", linestyle=":")
    axis.set_xlabel("tr / T0")
    axis.set_ylabel("largest near-end gap, T line against T0/Z0 (mV)")
    axis.legend(fontsize=7)
    written.append(save(figure, folder / "gap_vs_tr_over_t0.png", plt))
    return written


def save(figure, path: Path, plt) -> Path:
    buffer = io.BytesIO()
    figure.tight_layout()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    return write_atomic(path, buffer.getvalue())


def driver_name(cell: str, pin: str) -> str:
    """A cell's name in the report, with its switching pin where it has more than one."""
    return cell if len(line_pins(cell)) == 1 else f"{cell} pin {pin}"


def report_command(kit_name: str, corner_name: str, out_dir: Path, jobs: int, echo) -> dict:
    out_dir = Path(out_dir)
    drivers = {driver_name(cell, pin): (cell, pin) for cell in LINE_CELLS for pin in line_pins(cell)}
    cells = list(drivers)
    prepared = {name: read_cell(kit_name, corner_name, cell, out_dir, pin) for name, (cell, pin) in drivers.items()}
    for name in cells:
        prepared[name].write_split()
    tasks, roles = [], {}
    for cell, (kit, corner, fit, line, split, _) in prepared.items():
        t_points, lumped_points, roles[cell] = plan(fit)
        run_dir = out_dir / "runs" / "report" / cell.replace(" pin ", ".")
        tasks += [runs.task(kit.name, corner.name, line, "t", split, run_dir / "t", t_points),
                  runs.task(kit.name, corner.name, line, "lumped", split, run_dir / "lumped", lumped_points)]
    echo(f"report at {corner_name}: {len(cells)} drivers of {len(LINE_CELLS)} cells, {sum(len(task['points']) for task in tasks)} ngspice runs "
         f"in {len(tasks)} sessions; slew {SLEW_PS:g} ps, TD {TD_S * 1e12:g} ps, receiver {RECEIVER_FF:g} fF")
    sessions = runs.run_tasks(tasks, jobs, out_dir, echo)
    paper_rows = paper_table()
    results, lines = {}, [f"usher-wave report --corner {corner_name}: the paper's figures for the built cells. These "
                          "are reported, never pass marks. Table I's errors of the paper are printed beside ours "
                          "('a/b*' where the recovered copy's printed error a and the one recomputed from its "
                          "columns b differ)."]
    for index, cell in enumerate(cells):
        fit = prepared[cell][2]
        results[cell] = cell_figures(fit, sessions[2 * index], sessions[2 * index + 1], roles[cell])
        lines += table_lines(cell, results[cell], fit, paper_rows)
        lines += ratio_lines(cell, results[cell])
        lines += gap_lines(cell, results[cell], fit.vdd_v)
    folder = out_dir / "report" / corner_name
    for text in lines:
        echo(text)
    write_atomic(folder / "report.txt", "\n".join(lines) + "\n")
    write_atomic(folder / "report.json", json.dumps(results, indent=1, default=float) + "\n")
    for path in write_plots(folder, results):
        echo(f"  -> {path}")
    echo(f"  -> {folder / 'report.txt'}")
    return results


REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
HISTOGRAMS = {"delay": ("cell_rise", "cell_fall"), "slew": ("rise_transition", "fall_transition")}
HISTOGRAM_BINS = 40
HISTOGRAM_SPAN_PERCENTILE = 99.0


def reference_errors(path: Path) -> dict:
    """(own - kit) / kit in % of signoff's reference CSV, as delay and slew errors."""
    path = Path(path)
    written_by = "it is written by `signoff run signoff/usher-wave.toml`"
    if not path.is_file():
        raise UsherError(f"reference CSV not found: {path}; {written_by}")

    def garbled(line: int, why: str):
        return UsherError(f"garbled reference CSV {path}, line {line}: {why}; {written_by}")

    try:
        text = path.read_text()
    except UnicodeDecodeError as exc:
        raise garbled(text_line(path, exc.start), "not text") from None
    rows = csv.reader(io.StringIO(text))
    header = next(rows, None)
    if header is None or tuple(column.strip() for column in header) != REFERENCE_COLUMNS:
        raise garbled(1, f"the columns are not {','.join(REFERENCE_COLUMNS)}")
    table_group = {table: name for name, tables in HISTOGRAMS.items() for table in tables}
    errors = {name: [] for name in HISTOGRAMS}
    for row in rows:
        line = rows.line_num
        if not row:
            continue
        if len(row) != len(REFERENCE_COLUMNS):
            raise garbled(line, f"{len(row)} fields, not {len(REFERENCE_COLUMNS)}")
        entry = dict(zip(REFERENCE_COLUMNS, (field.strip() for field in row)))
        if entry["table"] not in table_group:
            raise garbled(line, f"table '{entry['table']}' is not one of {', '.join(table_group)}")
        try:
            own_ps, kit_ps = float(entry["own_ps"]), float(entry["kit_ps"])
        except ValueError:
            raise garbled(line, f"own_ps '{entry['own_ps']}' or kit_ps '{entry['kit_ps']}' is not a number") from None
        if not (np.isfinite(own_ps) and np.isfinite(kit_ps)) or kit_ps == 0:
            raise garbled(line, f"own_ps {own_ps:g} against kit_ps {kit_ps:g} gives no relative error")
        errors[table_group[entry["table"]]].append((own_ps - kit_ps) / kit_ps * 100.0)
    for name, found in errors.items():
        if not found:
            raise garbled(rows.line_num, f"no {' or '.join(HISTOGRAMS[name])} row")
    return errors


def text_line(path: Path, offset: int) -> int:
    return path.read_bytes()[:offset].count(b"\n") + 1


def write_histograms(folder: Path, errors: dict, echo) -> dict:
    """One PNG of each group's errors in %; prints and returns each median, count and path."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    labels = {"delay": "cell_rise and cell_fall against the kit's tables",
              "slew": "rise_transition and fall_transition against the kit's tables",
              "internal_power": "internal_power per cycle against the kit at its grid points"}
    written = {}
    for name, values in errors.items():
        values = np.array(values, dtype=float)
        median = float(np.median(values))
        median_abs = float(np.median(np.abs(values)))
        # a few points at a near-zero kit entry would squeeze the rest into one bin, so they are drawn at the edges
        span = max(10.0, math.ceil(float(np.percentile(np.abs(values), HISTOGRAM_SPAN_PERCENTILE)) / 10.0) * 10.0)
        beyond = int(np.sum(np.abs(values) > span))
        figure, axis = plt.subplots(figsize=(7, 4.5))
        axis.hist(np.clip(values, -span, span), bins=HISTOGRAM_BINS, range=(-span, span), color="0.4",
                  label=f"{beyond} beyond ±{span:g} % drawn at the edges" if beyond else None)
        axis.axvline(median, color="C3", linestyle="--", label=f"median {median:+.1f} %")
        axis.set_xlabel("(own - kit) / kit (%)")
        axis.set_ylabel("points")
        axis.set_title(f"{labels.get(name, name)}: {values.size} points, median |error| {median_abs:.1f} %",
                       fontsize=9)
        axis.legend(fontsize=8)
        path = save(figure, folder / f"{name}_error_histogram.png", plt)
        echo(f"{name} error: median {median:+.2f} %, median |error| {median_abs:.2f} %, {values.size} points "
             f"-> {path}")
        written[name] = {"median_pct": median, "median_abs_pct": median_abs, "count": int(values.size),
                         "path": path}
    return written


def histogram_command(kit_name: str, corner_name: str, out_dir: Path, echo) -> dict:
    from .compare import kit_liberty, run_comparison

    corner = get_corner(corner_name)
    out_dir = Path(out_dir)
    errors = reference_errors(out_dir / "signoff" / "usher-wave" / "models" / f"reference.{corner.name}.csv")
    library = out_dir / "lib" / corner.name / f"usher_wave__{corner.name}.lib"
    comparison = run_comparison(library, kit_liberty(kit_name, corner.name), corner.name, out_dir, echo)
    errors["internal_power"] = [point.error_pct for point in comparison.points]
    return write_histograms(out_dir / "report" / corner.name, errors, echo)
