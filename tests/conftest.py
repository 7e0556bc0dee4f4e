"""Fixtures shared by the tests.

Every Context made here renders the same inv_2 deck, so the one libngspice session loads the models once for
the whole run."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from usher_wave import kit, points
from usher_wave.cells import CELL_DEFS
from usher_wave.header import Header, corner_header
from usher_wave.extract import extract_cells
from usher_wave.spice import cache as _cache
from usher_wave.spice import session as _session

CASES = Path(__file__).parent / "cases" / "core"
INV2 = "sky130_fd_sc_hd__inv_2"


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
def inv2_extracted(the_kit, tmp_path_factory) -> Path:
    """A fresh Magic extraction (C only) of inv_2, as `usher-wave extract` writes it."""
    out = tmp_path_factory.mktemp("extracted")
    return extract_cells(the_kit, [INV2], out)[INV2]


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


@pytest.fixture(scope="session")
def inv2_fitted(tmp_path_factory) -> Path:
    """An -o folder holding inv_2's extraction, driver fit and solver tables, made by `usher-wave fit-driver`
    in a process of its own so that this process's libngspice keeps one circuit."""
    out = tmp_path_factory.mktemp("fitted")
    result = subprocess.run([sys.executable, "-m", "usher_wave.cli", "fit-driver", INV2, "--corner", "tt", "-o",
                             str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return out


def render_case(name: str, **values) -> str:
    """A deck template of tests/cases/core filled as the product fills its own (session.render)."""
    return _session.render(str((CASES / name).resolve()), **values)


def inv2_deck_values(the_kit, tt, tt_header, netlist: Path) -> dict:
    """The values that cell_1in.sp takes for inv_2 at tt, for the second-simulation decks."""
    return dict(corner=tt.name, models=the_kit.models, section=tt.model_section,
                options=_session.OPTIONS_FILE, netlist=Path(netlist).resolve(),
                temp_c=f"{tt_header.temp_c:g}", vdd_v=f"{tt_header.vdd_v:g}",
                ports=" ".join(kit.kit_ports(the_kit, INV2)), ramp_over_slew=repr(tt_header.ramp_s(1.0)))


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
