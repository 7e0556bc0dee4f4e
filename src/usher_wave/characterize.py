"""Characterisation on worker processes, work handed out by (cell, arc)."""
from __future__ import annotations

import json
import multiprocessing
import os
import queue
import signal
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

from .cells import CELL_DEFS, check_celldef, input_states, when_text
from .files import remove_temporaries, write_atomic
from .grid import MIN_LOAD_FF, characterize_arc
from .header import corner_header
from .kit import Corner, Kit, UsherError, get_corner, get_kit, kit_area_um2
from .points import Context, leakage_state, open_context, still_toggle_point
from .three_state import output_capacitance
from .spice import cache as _cache
from .spice import session as _session
from .spice.session import interrupts_held


# wall time of each job at tt in `usher-wave bench cells.txt --jobs 2`; a job that has a record under the
# build folder takes its time from there
JOB_ESTIMATE_S = {
    ("sky130_fd_sc_hd__ebufn_2", "TE_B-Z.three_state_enable"): 222.4,
    ("sky130_fd_sc_hd__nand2_4", "B-Y"): 208.1,
    ("sky130_fd_sc_hd__buf_8", "A-X"): 168.4,
    ("sky130_fd_sc_hd__clkinv_8", "A-Y"): 143.1,
    ("sky130_fd_sc_hd__nand2_4", "A-Y"): 122.1,
    ("sky130_fd_sc_hd__clkbuf_4", "A-X"): 83.5,
    ("sky130_fd_sc_hd__ebufn_2", "A-Z"): 75.2,
    ("sky130_fd_sc_hd__ebufn_2", "TE_B-Z.three_state_disable"): 56.6,
    ("sky130_fd_sc_hd__inv_2", "A-Y"): 39.9,
}
JOB_ESTIMATE_DEFAULT_S = 100.0


class Interrupted(UsherError):
    """A run stopped by SIGINT, after its workers were stopped and their partial files removed."""


_messages = None


def worker_init(counter, build_dir: str, messages):
    global _messages
    with counter.get_lock():
        number = counter.value
        counter.value += 1
    os.environ["USHER_WORKER"] = str(number)
    _messages = messages
    _session.session(Path(build_dir) / "runs" / f"w{number}")


def report_run(cell: str, cached: bool):
    if _messages is not None:
        _messages.put((cell, cached))


def run_arc(kit_name: str, corner_name: str, cell: str, arc_index: int, netlist: str, build_dir: str) -> dict:
    """One arc of a cell, both edges; the job of a cell's first arc also measures its leakage states."""
    start_s = time.perf_counter()
    kit = get_kit(kit_name)
    corner = get_corner(corner_name)
    header = corner_header(kit, corner)
    celldef = CELL_DEFS[cell]
    arc = celldef.arcs[arc_index]
    context = Context(kit, corner, header, cell, celldef, Path(netlist), _cache.Cache(Path(build_dir) / "cache"),
                      report_run=report_run)
    open_context(context)
    out = {}
    if arc_index == 0:
        out["leakage_w"] = {when_text(state): leakage_state(context, state) for state in input_states(celldef)}
    out["arc"] = characterize_arc(context, arc)
    out["arc_name"] = arc.name
    slews = out["arc"]["index_1_slew_ps"]
    if arc.timing_type == "combinational":
        out["still_toggles"] = [still_toggle_table(context, toggle, slews) for toggle in celldef.still_toggles
                                if toggle.pin == arc.related_pin]
    if arc_index == 0 and celldef.three_state:
        out["output_capacitance_f"] = output_capacitance(context, slews[len(slews) // 2], MIN_LOAD_FF)
    out["runs"] = [dict(run, arc=arc.name) for run in context.runs]
    out["wall_s"] = time.perf_counter() - start_s
    out["worker"] = os.environ.get("USHER_WORKER", "main")
    out["ngspice"] = context.session.version if context.session else None
    return out


def still_toggle_table(context: Context, toggle, slews_ps: list[float]) -> dict:
    """A toggle's supply energy and window per input edge over the arc's slews, and the state it leaves."""
    points = [still_toggle_point(context, toggle, slew_ps, MIN_LOAD_FF) for slew_ps in slews_ps]
    table = {"pin": toggle.pin, "when": when_text(toggle.side_levels), "index_1_slew_ps": list(slews_ps),
             "load_ff": MIN_LOAD_FF}
    for figure in ("supply_energy_j", "window_s", "input_charge_over_swing_f", "output_moved_v"):
        table[figure] = {edge: [point[edge][figure] for point in points] for edge in ("rise", "fall")}
    table["state_after"] = {edge: when_text({pin: (1 if edge == "rise" else 0) if pin == toggle.pin
                                             else toggle.side_levels[pin] for pin in context.celldef.inputs})
                            for edge in ("rise", "fall")}
    return table


def cell_result(kit: Kit, corner: Corner, cell: str, netlist: Path, arc_jobs: list[dict]) -> dict:
    """A cell's record, which liberty.cell_lines reads, from its arcs' jobs in arc order."""
    celldef = CELL_DEFS[cell]
    runs = [run for job in arc_jobs for run in job["runs"]]
    return {
        "cell": cell, "corner": corner.name, "kit": kit.name,
        "netlist_sha256": _session.file_digest(Path(netlist)),
        "area_um2": kit_area_um2(kit, cell),
        "function": celldef.function, "inputs": list(celldef.inputs), "output": celldef.output,
        "leakage_w": arc_jobs[0]["leakage_w"], "arcs": [job["arc"] for job in arc_jobs], "runs": runs,
        "three_state": celldef.three_state,
        "still_toggles": [table for job in arc_jobs for table in job.get("still_toggles", [])],
        "output_capacitance_f": arc_jobs[0].get("output_capacitance_f"),
        "jobs": [{"arc": job["arc_name"], "wall_s": job["wall_s"], "worker": job["worker"]} for job in arc_jobs],
        "model_loads": sum(1 for run in runs if run["kind"] == "model_load"),
        "wall_s": sum(job["wall_s"] for job in arc_jobs),
        "workers": sorted({job["worker"] for job in arc_jobs}),
        "ngspice": arc_jobs[0]["ngspice"],
    }


def stop_workers(build_dir: Path) -> list[int]:
    """Kill this process's workers and remove the files they left half written."""
    children = multiprocessing.active_children()
    for child in children:
        child.kill()
    for child in children:
        child.join(5.0)
    pids = [child.pid for child in children]
    remove_temporaries(build_dir, pids)
    return pids


def run_apart(work, tasks: list, jobs: int, build_dir: Path, on_done=None, what: str = "tasks") -> list:
    """work(task) for each task in a fresh worker process of a spawn pool, results in the tasks' order.
    Ctrl-C stops the workers, removes their half-written files and raises Interrupted."""
    context = multiprocessing.get_context("spawn")
    pool = ProcessPoolExecutor(max_workers=max(1, min(jobs, len(tasks))), mp_context=context,
                               max_tasks_per_child=1)
    results: dict = {}
    try:
        # workers inherit SIGINT blocked, so that Ctrl-C stops the run from here alone
        with interrupts_held():
            futures = {pool.submit(work, item): index for index, item in enumerate(tasks)}
        pending = set(futures)
        while pending:
            finished, pending = wait(pending, timeout=0.2, return_when=FIRST_COMPLETED)
            for future in finished:
                index = futures[future]
                results[index] = future.result()
                if on_done:
                    on_done(results[index])
    except KeyboardInterrupt:
        signal.signal(signal.SIGINT, signal.SIG_IGN)
        stop_workers(Path(build_dir))
        pool.shutdown(wait=True, cancel_futures=True)
        raise Interrupted(f"interrupted: stopped {len(tasks) - len(results)} of {len(tasks)} {what}") from None
    except BaseException:
        stop_workers(Path(build_dir))
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown(wait=True)
    return [results[index] for index in range(len(tasks))]


def expected_job_s(out_dir: Path, cell: str, arc_name: str) -> float:
    """The job's wall time in the cell's last record under out_dir, else JOB_ESTIMATE_S."""
    path = out_dir / f"{cell}.json"
    try:
        jobs = json.loads(path.read_text()).get("jobs", [])
        for job in jobs:
            if job["arc"] == arc_name and job["wall_s"] > 0:
                return float(job["wall_s"])
    except (OSError, ValueError, KeyError, TypeError, AttributeError):
        pass
    return JOB_ESTIMATE_S.get((cell, arc_name), JOB_ESTIMATE_DEFAULT_S)


def work_order(out_dir: Path, cells: list[str]) -> list[tuple[str, int]]:
    """Every (cell, arc index) job, longest expected first."""
    units = [(cell, index) for cell in cells for index in range(len(CELL_DEFS[cell].arcs))]
    return sorted(units, key=lambda unit: -expected_job_s(out_dir, unit[0], CELL_DEFS[unit[0]].arcs[unit[1]].name))


def characterize(kit: Kit, corner: Corner, cells: list[str], netlists: dict, build_dir: Path, jobs: int,
                 progress=None) -> dict:
    """{cell: record or error} for the cells, on `jobs` workers, each job in a fresh worker process."""
    build_dir = Path(build_dir)
    out_dir = build_dir / "characterization" / corner.name
    for cell in cells:
        check_celldef(cell, CELL_DEFS[cell])
    units = work_order(out_dir, cells)
    done: dict = {cell: {} for cell in cells}
    results: dict = {}
    context = multiprocessing.get_context("spawn")
    counter = context.Value("i", 0)
    messages = context.Queue()
    # a second circuit loaded into one libngspice costs about 2.5 times the first, so no worker keeps one
    pool = ProcessPoolExecutor(max_workers=max(1, min(jobs, len(units))), mp_context=context,
                               initializer=worker_init, initargs=(counter, str(build_dir), messages),
                               max_tasks_per_child=1)
    # a SIGTERM stops the run as Ctrl-C does, because spawned workers outlive a parent that is killed
    previous_handler = signal.signal(signal.SIGTERM, raise_interrupt)
    try:
        # workers inherit SIGINT blocked, so that Ctrl-C stops the run from here alone
        with interrupts_held():
            futures = {pool.submit(run_arc, kit.name, corner.name, cell, index, str(netlists[cell]),
                                   str(build_dir)): (cell, index) for cell, index in units}
        pending = set(futures)
        while pending:
            finished, pending = wait(pending, timeout=0.2, return_when=FIRST_COMPLETED)
            drain(messages, progress)
            for future in finished:
                cell, index = futures[future]
                try:
                    done[cell][index] = future.result()
                except UsherError as exc:
                    done[cell][index] = exc
                if len(done[cell]) < len(CELL_DEFS[cell].arcs):
                    continue
                results[cell] = finish_cell(kit, corner, cell, netlists[cell], done[cell], out_dir)
                if progress:
                    progress.cell_done(cell, results[cell])
    except KeyboardInterrupt:
        # SIGINT stays ignored, so that a second Ctrl-C cannot cut the clean-up or the exit short
        signal.signal(signal.SIGINT, signal.SIG_IGN)
        stop_workers(build_dir)
        pool.shutdown(wait=True, cancel_futures=True)
        finished_arcs = sum(len(arcs) for arcs in done.values())
        raise Interrupted(f"interrupted: stopped {len(units) - finished_arcs} of {len(units)} arcs on "
                          f"{len(cells)} cells; the cache keeps every point that finished") from None
    except BaseException:
        stop_workers(build_dir)
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    finally:
        signal.signal(signal.SIGTERM, previous_handler)
    pool.shutdown(wait=True)
    drain(messages, progress)
    return results


def raise_interrupt(signum, frame):
    raise KeyboardInterrupt


def drain(messages, progress):
    while True:
        try:
            cell, cached = messages.get_nowait()
        except queue.Empty:
            return
        if progress:
            progress.run(cell, cached)


def finish_cell(kit: Kit, corner: Corner, cell: str, netlist: Path, jobs: dict, out_dir: Path):
    errors = [job for job in jobs.values() if isinstance(job, Exception)]
    if errors:
        return errors[0]
    result = cell_result(kit, corner, cell, netlist, [jobs[index] for index in sorted(jobs)])
    write_atomic(out_dir / f"{cell}.json", json.dumps(result, indent=1))
    return result
