"""Bad input to the commands: each exits non-zero with one line on stderr and writes nothing, and the last
good library stays as it was. A corrupt cache entry is rerun and gives the clean figures."""
from __future__ import annotations

import re
import subprocess
import sys

import pytest
from click.testing import CliRunner

from conftest import INV2
from usher_wave import kit, points
from usher_wave.cli import main
from usher_wave.kit import Corner

LAST_GOOD_LIB = "/* the last good library */\nlibrary (usher_wave__tt) { }\n"


@pytest.fixture
def out(tmp_path):
    """An output folder that holds a last good merged library."""
    folder = tmp_path / "out"
    (folder / "lib" / "tt").mkdir(parents=True)
    (folder / "lib" / "tt" / "usher_wave__tt.lib").write_text(LAST_GOOD_LIB)
    return folder


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text(f"{INV2}\n")
    return path


def files_under(folder):
    return sorted(str(p.relative_to(folder)) for p in folder.rglob("*") if p.is_file())


def run_fails(args, out, match):
    result = CliRunner().invoke(main, [str(a) for a in args])
    assert result.exit_code != 0, result.output
    assert isinstance(result.exception, SystemExit), repr(result.exception)
    err = result.stderr
    assert err.endswith("\n") and err.count("\n") == 1, repr(err)
    assert err.startswith("usher-wave: ") and re.search(match, err), err
    assert result.stdout == ""
    # nothing new, and the last good library untouched
    assert files_under(out) == ["lib/tt/usher_wave__tt.lib"]
    assert (out / "lib" / "tt" / "usher_wave__tt.lib").read_text() == LAST_GOOD_LIB
    return err


def test_unknown_cell_lists_the_known_cells(tmp_path, out):
    cells = tmp_path / "cells.txt"
    cells.write_text(f"{INV2}\nsky130_fd_sc_hd__inv_3\n")
    err = run_fails(["lib", cells, "-o", out], out, "unknown cell 'sky130_fd_sc_hd__inv_3'")
    for cell in kit.SPEC_CELLS:
        assert cell in err


def test_missing_and_empty_cells_file(tmp_path, out):
    run_fails(["lib", tmp_path / "absent.txt", "-o", out], out, "cell list not found")
    empty = tmp_path / "empty.txt"
    empty.write_text("# no cell\n")
    run_fails(["lib", empty, "-o", out], out, "names no cell")


def test_unknown_kit(cells, out):
    err = run_fails(["--kit", "nokit", "lib", cells, "-o", out], out, "unknown kit 'nokit'")
    assert "sky130A" in err
    run_fails(["--kit", "nokit", "extract", INV2, "-o", out], out, "unknown kit 'nokit'")


def test_unknown_kit_from_the_installed_command(cells, out):
    proc = subprocess.run([sys.executable, "-m", "usher_wave.cli", "--kit", "nokit", "lib", str(cells), "-o",
                           str(out)], capture_output=True, text=True, timeout=60)
    assert proc.returncode != 0
    assert proc.stderr.count("\n") == 1 and proc.stderr.startswith("usher-wave: unknown kit 'nokit'")
    assert files_under(out) == ["lib/tt/usher_wave__tt.lib"]


def test_unknown_corner(cells, out):
    run_fails(["lib", cells, "--corner", "ff", "-o", out], out, "unknown corner 'ff'")


def test_unknown_cell_to_extract(out):
    run_fails(["extract", "sky130_fd_sc_hd__inv_3", "-o", out], out, "unknown cell")


def test_garbled_liberty_header(monkeypatch, the_kit, tt, tmp_path, cells, out):
    text = (the_kit.lib_dir / tt.header_file).read_text()
    head = text[: re.search(r"^\s*cell\s*\(", text, re.M).start()]
    garbled = tmp_path / "garbled_tt.lib"
    garbled.write_text(head.replace("nom_voltage : 1.8000000000;", "nom_voltage : ;") + "}\n")
    # the corner table points at the garbled copy (an absolute path wins over the kit's lib folder)
    monkeypatch.setitem(kit.CORNERS, "tt", Corner("tt", tt.model_section, str(garbled), tt.vdd_v, tt.temp_c))
    run_fails(["lib", cells, "-o", out], out, "garbled Liberty header .*garbled_tt.lib")


def test_corrupt_cache_entry_reruns_to_the_clean_figures(make_inv2_context, tmp_path):
    ctx = make_inv2_context(tmp_path / "cache")
    arc = ctx.celldef.arcs[0]
    clean = points.pulse_point(ctx, arc, 100.0, 10.0, 20e-12, 200e-12)
    entries = sorted((tmp_path / "cache").rglob("*.json"))
    assert entries
    for path in entries:
        path.write_text(path.read_text()[:-7] + "garbled")
    fresh_runs = sum(1 for r in ctx.runs if r["kind"] == "tran" and not r["cached"])
    again = points.pulse_point(ctx, arc, 100.0, 10.0, 20e-12, 200e-12)
    assert again == clean
    assert ctx.cache.discarded >= 1
    assert sum(1 for r in ctx.runs if r["kind"] == "tran" and not r["cached"]) > fresh_runs
    # the rerun's figures were put back: now they come from the cache
    hits = ctx.cache.hits
    assert points.pulse_point(ctx, arc, 100.0, 10.0, 20e-12, 200e-12) == clean
    assert ctx.cache.hits == hits + 1
