"""Fixtures shared by the tests.

Every Context made here renders the same inv_2 deck, so the one libngspice session loads the models once for
the whole run. Tests of other cells run their points in a process of their own (start_apart)."""
from __future__ import annotations

import importlib
import json
import multiprocessing
import os
import re
import shutil
import signal
import subprocess
import traceback
from pathlib import Path
from types import SimpleNamespace

import pytest

from usher_wave import kit, points
from usher_wave.cells import CELL_DEFS
from usher_wave.driver import stages as _stages
from usher_wave.header import Header, corner_header
from usher_wave.extract import extract_cells
from usher_wave.spice import cache as _cache
from usher_wave.spice import session as _session

CASES = Path(__file__).parent / "cases" / "core"
DRIVER_CASES = Path(__file__).parent / "cases" / "driver"
INV2 = "sky130_fd_sc_hd__inv_2"
BUF8 = "sky130_fd_sc_hd__buf_8"
NAND2 = "sky130_fd_sc_hd__nand2_4"
EBUFN2 = "sky130_fd_sc_hd__ebufn_2"
CLKINV8 = "sky130_fd_sc_hd__clkinv_8"
CLKBUF4 = "sky130_fd_sc_hd__clkbuf_4"


@pytest.fixture(scope="session")
def the_kit() -> kit.Kit:
    return kit.get_kit(kit.DEFAULT_KIT)


@pytest.fixture(scope="session")
def tt() -> kit.Corner:
    return kit.get_corner("tt")


@pytest.fixture(scope="session")
def tt_header(the_kit, tt) -> Header:
    """The kit's shipped tt Liberty header, read once for the run (the file is 12 MB)."""
    return corner_header(the_kit, tt)


@pytest.fixture(scope="session")
def ngspice(tmp_path_factory) -> _session.Session:
    """The process's libngspice session, its run folder in a temporary place."""
    return _session.session(tmp_path_factory.mktemp("runs"))


@pytest.fixture(scope="session")
def extracted(the_kit, tmp_path_factory) -> dict[str, Path]:
    """A fresh Magic extraction (C only) of inv_2, buf_8, nand2_4, ebufn_2, clkinv_8 and clkbuf_4 in one session, as
    `usher-wave extract` writes it. Tests only read these netlists."""
    return extract_cells(the_kit, [INV2, BUF8, NAND2, EBUFN2, CLKINV8, CLKBUF4], tmp_path_factory.mktemp("extracted"))


@pytest.fixture(scope="session")
def inv2_extracted(extracted) -> Path:
    return extracted[INV2]


@pytest.fixture(scope="session")
def make_inv2_context(the_kit, tt, tt_header, inv2_extracted, ngspice):
    """Contexts on inv_2 at tt, each with its own cache folder, all on one loaded circuit."""

    def make(cache_dir: Path) -> points.Context:
        context = points.Context(the_kit, tt, tt_header, INV2, CELL_DEFS[INV2], inv2_extracted,
                                 _cache.Cache(cache_dir))
        points.open_context(context)
        context.session = ngspice
        return context

    return make


def call_apart(task: dict, sender) -> None:
    """task's function of a test module in a spawned process that leads a process group of its own, so that
    teardown can stop it together with the processes that it starts."""
    os.setsid()
    try:
        function = getattr(importlib.import_module(task["module"]), task["function"])
        sender.send(("done", function(**task["arguments"])))
    except BaseException:
        sender.send(("failed", traceback.format_exc()))


def start_apart(what: str, function, **arguments) -> SimpleNamespace:
    """function(**arguments) started in a spawned process; result_apart collects it and stop_apart ends it."""
    context = multiprocessing.get_context("spawn")
    receiver, sender = context.Pipe(duplex=False)
    task = {"module": function.__module__, "function": function.__name__, "arguments": arguments}
    process = context.Process(target=call_apart, args=(task, sender))
    process.start()
    sender.close()
    return SimpleNamespace(what=what, process=process, receiver=receiver)


def result_apart(started: SimpleNamespace):
    """The return value of a start_apart process; one that fails or stops without a value fails the test."""
    if hasattr(started, "result"):
        return started.result
    # blocks until the worker sends or its end of the pipe closes
    started.receiver.poll(None)
    try:
        outcome, found = started.receiver.recv()
    except EOFError:
        started.process.join()
        pytest.fail(f"{started.what} stopped (exit code {started.process.exitcode}) without a result")
    if outcome != "done":
        pytest.fail(f"{started.what} failed:\n{found}")
    started.result = found
    return found


def stop_apart(started: SimpleNamespace) -> None:
    if started.process.is_alive():
        try:
            os.killpg(started.process.pid, signal.SIGKILL)
        except ProcessLookupError:
            started.process.kill()
    started.process.join()


def fit_inv2(out_dir: str, z0_ohm: float) -> dict:
    """fit-driver on inv_2 at tt, then plain ops of the DC deck it left loaded, at full drive on either edge."""
    from usher_wave.driver import dc_sweep
    from usher_wave.driver.fit_driver import fit_driver_command

    loads_before = _session._INSTANCE.model_loads if _session._INSTANCE is not None else 0
    lines = []
    result = fit_driver_command(kit.DEFAULT_KIT, INV2, "tt", z0_ohm, Path(out_dir), lines.append)
    session = _session.session()
    vdd_v = result["vdd_v"]
    ops = {"rise": dc_sweep.stage_op(session, 0.0, 0.0), "fall": dc_sweep.stage_op(session, vdd_v, vdd_v)}
    return {"result": result, "lines": lines, "loads_before": loads_before, "model_loads": session.model_loads,
            "ops": ops}


@pytest.fixture(scope="session")
def inv2_fit_started(extracted, tmp_path_factory):
    """The worker of inv2_fit, started on an -o folder that holds the shared extraction of inv_2."""
    folder = tmp_path_factory.mktemp("fitted")
    (folder / "extracted").mkdir()
    shutil.copy(extracted[INV2], folder / "extracted")
    # the fit runs in a process of its own because a second circuit loads into one libngspice in 15 s, against
    # 5.5 s for the first
    started = start_apart("the fit of inv_2", fit_inv2, out_dir=str(folder), z0_ohm=50.0)
    started.folder = folder
    yield started

    stop_apart(started)


HELD_SWEPT = ((NAND2, "A"), (NAND2, "B"), (CLKINV8, "A"))
OP_PORTS = {NAND2: ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"), CLKINV8: ("A", "VGND", "VNB", "VPB", "VPWR", "Y")}


def sweep_and_op(out_dir: str, deck: str) -> dict:
    """In a process of its own: fit-driver's sweeps and fits (no solver tables) of nand2_4 from A and from B
    and of clkinv_8, written as fit-driver writes its record, then the op of full_drive_op.sp, the current
    into each cell's VGND."""
    from usher_wave.driver import fit_driver
    from usher_wave.driver.levels import pin_levels
    from usher_wave.header import corner_header
    from usher_wave.kit import DEFAULT_KIT, get_corner, get_kit

    the_kit, corner = get_kit(DEFAULT_KIT), get_corner("tt")
    header = corner_header(the_kit, corner)
    folder = Path(out_dir)
    records = {}
    for cell, pin in HELD_SWEPT:
        netlist = folder / "extracted" / f"{cell}.spice"
        all_stages = _stages.find_stages(_stages.read_netlist(netlist, cell))
        found = fit_driver.sweep_pin(the_kit, corner, header, cell, netlist, all_stages,
                                     pin_levels(all_stages, cell, pin), 50.0, folder)
        record = records.setdefault(cell, {"cell": cell, "corner": "tt", "vdd_v": header.vdd_v, "z0_ohm": 50.0,
                                           "default_pin": pin, "pins": {}})
        record["pins"][pin] = found
    for cell, record in records.items():
        (folder / "drivers" / "tt" / f"{cell}.json").write_text(json.dumps(record))

    session = _session.session(folder / "runs")
    session.load("full_drive_op", deck, "full_drive_op.sp")
    session.analysis("run")
    currents = session.vectors(("i(vgnd_nand2)", "i(vgnd_clkinv8)"))
    return {NAND2: float(currents["i(vgnd_nand2)"][0]), CLKINV8: float(currents["i(vgnd_clkinv8)"][0])}


@pytest.fixture(scope="session")
def held_sweeps_started(the_kit, tt, tt_header, extracted, tmp_path_factory):
    """The worker of held_sweeps, started on an -o folder with copies of the shared extraction."""
    folder = tmp_path_factory.mktemp("built")
    (folder / "extracted").mkdir()
    (folder / "drivers" / "tt").mkdir(parents=True)
    for cell in (NAND2, CLKINV8, EBUFN2):
        shutil.copy(extracted[cell], folder / "extracted")
    netlists = {cell: folder / "extracted" / f"{cell}.spice" for cell in OP_PORTS}
    for cell, ports in OP_PORTS.items():
        assert _stages.read_netlist(netlists[cell], cell).ports == ports, f"{cell}: full_drive_op.sp wires {ports}"
    deck = render_case("full_drive_op.sp", DRIVER_CASES, corner=tt.name, models=the_kit.models, section=tt.model_section,
                       options=_session.OPTIONS_FILE, nand2_netlist=netlists[NAND2].resolve(),
                       clkinv8_netlist=netlists[CLKINV8].resolve(), temp_c=f"{tt_header.temp_c:g}",
                       vdd_v=f"{tt_header.vdd_v:g}")
    started = start_apart("the sweeps of nand2_4 and clkinv_8 and their full-drive op", sweep_and_op,
                          out_dir=str(folder), deck=deck)
    started.folder = folder
    yield started

    stop_apart(started)


@pytest.fixture(scope="session")
def held_sweeps(held_sweeps_started) -> SimpleNamespace:
    """An -o folder (folder) with the extraction of nand2_4, clkinv_8 and ebufn_2 and the fits of the first
    two without solver tables, and the full-drive currents of tests/cases/driver/full_drive_op.sp
    (full_drive)."""
    return SimpleNamespace(folder=held_sweeps_started.folder, full_drive=result_apart(held_sweeps_started))


@pytest.fixture(scope="session", autouse=True)
def products_started_early(request):
    """Starts the fit of inv_2 with the session's first test when a selected test needs it, so that the fit
    runs beside the tests that come before its first user."""
    if any("inv2_fit" in item.fixturenames for item in request.session.items):
        request.getfixturevalue("inv2_fit_started")
    if any("held_sweeps" in item.fixturenames for item in request.session.items):
        request.getfixturevalue("held_sweeps_started")


@pytest.fixture(scope="session")
def inv2_fit(inv2_fit_started) -> SimpleNamespace:
    """`usher-wave fit-driver` on inv_2 at tt and 50 ohm into its -o folder (folder): the command's return value
    (result) and lines, and the worker's model loads (loads_before, model_loads) and full-drive ops (ops)."""
    return SimpleNamespace(folder=inv2_fit_started.folder, **result_apart(inv2_fit_started))


@pytest.fixture(scope="session")
def inv2_fitted(inv2_fit) -> Path:
    """The -o folder of inv2_fit: inv_2's extraction, driver fit and solver tables. A test that writes under an
    -o folder works on a copy of it."""
    return inv2_fit.folder


def render_case(name: str, folder: Path = CASES, **values) -> str:
    """A deck template of tests/cases/core (or of folder) filled as the product fills its own (session.render)."""
    return _session.render(str((folder / name).resolve()), **values)


def deck_values(the_kit, tt, tt_header, cell: str, netlist: Path) -> dict:
    """The kit's, the corner's and the cell's values that the project's decks take, for the second-simulation
    decks."""
    return dict(corner=tt.name, models=the_kit.models, section=tt.model_section,
                options=_session.OPTIONS_FILE, netlist=Path(netlist).resolve(),
                temp_c=f"{tt_header.temp_c:g}", vdd_v=f"{tt_header.vdd_v:g}",
                ports=" ".join(kit.kit_ports(the_kit, cell)), ramp_over_slew=repr(tt_header.ramp_s(1.0)))


def inv2_deck_values(the_kit, tt, tt_header, netlist: Path) -> dict:
    return deck_values(the_kit, tt, tt_header, INV2, netlist)


def start_ngspice_batch(deck_text: str, folder: Path, name: str) -> subprocess.Popen:
    """Write a deck and start `ngspice -b` on it; the caller collects it with finish_ngspice_batch."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / name
    deck.write_text(deck_text)
    # one thread a run: ngspice's OpenMP threads spin against concurrent runs, 10 times slower on 2 cores
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def finish_ngspice_batch(proc: subprocess.Popen, timeout_s: float = 120.0) -> str:
    """The stdout of a batch run; a run that fails, prints an error or times out fails the test."""
    try:
        out, err = proc.communicate(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        proc.kill()
        proc.communicate()
        pytest.fail(f"ngspice -b {proc.args[-1]} timed out after {timeout_s} s")
    bad = [line for line in (out + err).splitlines() if re.search(r"\berror\b|aborted|failed", line, re.I)]
    if proc.returncode != 0 or bad:
        pytest.fail(f"ngspice -b {proc.args[-1]} failed (exit {proc.returncode}): {bad[:3]}")
    return out


def liberty_cell(text: str, cell: str):
    """The one cell group of that name in a Liberty text, read by liberty-parser."""
    from liberty.parser import parse_liberty

    (found,) = [group for group in parse_liberty(text).get_groups("cell") if str(group.args[0]).strip('"') == cell]
    return found


def liberty_pin(text: str, cell: str, pin: str):
    pins = liberty_cell(text, cell).get_groups("pin")
    (found,) = [group for group in pins if str(group.args[0]).strip('"') == pin]
    return found
