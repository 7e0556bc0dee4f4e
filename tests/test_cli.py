"""Bad input to the commands, and a corrupt cache entry."""
from __future__ import annotations

import json
import re
import subprocess
import sys

import pytest
from click.testing import CliRunner

from conftest import INV2
from usher_wave import kit, points
from usher_wave.cells import CELL_DEFS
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
    run_fails(["extract", "sky130_fd_sc_hd__inv_3", "-o", out], out,
              "unknown cell 'sky130_fd_sc_hd__inv_3': not a cell of sky130_fd_sc_hd")


def test_cells_file_that_is_not_text(tmp_path, out):
    binary = tmp_path / "cells.bin"
    binary.write_bytes(b"\x89PNG\r\n\x1a\n\x00\x00\x00\rIHDR\xff\xfe")
    for command in ("lib", "bench"):
        run_fails([command, binary, "-o", out], out, "cell list .*cells.bin is not text")
    with_nul = tmp_path / "cells.nul"
    with_nul.write_bytes(f"{INV2}\n\x00\n".encode())
    run_fails(["lib", with_nul, "-o", out], out, "is not text")


def test_a_cell_named_twice_is_refused_with_its_lines(tmp_path, out):
    cells = tmp_path / "cells.txt"
    cells.write_text(f"# cells\n{INV2}\nsky130_fd_sc_hd__buf_8\n\n{INV2}  # again\n")
    for command in ("lib", "bench"):
        run_fails([command, cells, "-o", out], out, f"names {INV2} twice, on lines 2 and 5$")


def test_a_cell_named_twice_to_extract_is_refused(out):
    run_fails(["extract", INV2, "sky130_fd_sc_hd__buf_8", INV2, "-o", out], out,
              f"{INV2} is named twice \\(cells 1 and 3 of the call\\)")


def test_a_cells_file_that_is_a_directory(tmp_path, out):
    (tmp_path / "cells.d").mkdir()
    run_fails(["lib", tmp_path / "cells.d", "-o", out], out, "cell list .*cells.d is a directory")


@pytest.mark.parametrize("args", [["lib", "CELLS"], ["extract", INV2], ["fit-driver", INV2], ["bench", "CELLS"],
                                  ["line", INV2, "--z0", "50", "--td", "40p", "--slew", "20p"],
                                  ["line-checks", "CELLS"], ["report"], ["disable-check", "CELLS"],
                                  ["dcalc-check", "CELLS"], ["kit-power", "CELLS"]])
def test_an_output_folder_that_cannot_be_made_fails_before_any_run(tmp_path, cells, args):
    # below a plain file, so no user (root included) can make it
    blocker = tmp_path / "a_file"
    blocker.write_text("not a folder\n")
    before = files_under(tmp_path)
    folder = blocker / "out"
    args = [str(cells) if arg == "CELLS" else arg for arg in args]
    result = CliRunner().invoke(main, [*args, "-o", str(folder)])
    assert result.exit_code == 1 and isinstance(result.exception, SystemExit), result.output
    assert result.stderr == f"usher-wave: output folder {folder} cannot be written: Not a directory\n"
    assert result.stdout == ""
    assert files_under(tmp_path) == before


def test_a_write_that_fails_after_the_check_gives_one_line(tmp_path, monkeypatch):
    from usher_wave import extract

    def unwritable(*args, **options):
        raise PermissionError(13, "Permission denied", str(tmp_path / "extracted" / f"{INV2}.spice"))

    monkeypatch.setattr(extract, "extract_cells", unwritable)
    result = CliRunner().invoke(main, ["extract", INV2, "-o", str(tmp_path)])
    assert result.exit_code == 1 and isinstance(result.exception, SystemExit), result.output
    assert result.stderr == (f"usher-wave: cannot write or read {tmp_path / 'extracted' / (INV2 + '.spice')}: "
                             "Permission denied\n")


def test_a_missing_output_folder_is_checked_and_left_unmade(tmp_path):
    from usher_wave.files import check_output_folder

    folder = tmp_path / "new" / "out"
    assert check_output_folder(folder) == folder
    assert list(tmp_path.iterdir()) == []


def test_jobs_default_to_the_cores_this_process_may_use(monkeypatch):
    from usher_wave import cli

    monkeypatch.setattr(cli.os, "sched_getaffinity", lambda pid: {2, 3}, raising=False)
    assert cli.usable_cores() == 2
    pinned = subprocess.run(["taskset", "-c", "0", sys.executable, "-c",
                             "from usher_wave.cli import usable_cores; print(usable_cores())"],
                            capture_output=True, text=True, timeout=60)
    assert pinned.returncode == 0 and pinned.stdout == "1\n", pinned.stderr
    help_text = CliRunner().invoke(main, ["lib", "--help"]).output
    assert "os.sched_getaffinity" in help_text


@pytest.mark.parametrize("jobs", ["0", "-1"])
@pytest.mark.parametrize("command", ["lib", "bench"])
def test_jobs_below_one(cells, out, command, jobs):
    run_fails([command, cells, "-o", out, "--jobs", jobs], out, f"--jobs must be .* at least 1, not {jobs}$")


def test_only_cells_without_arcs(tmp_path, out, monkeypatch):
    # every cell of the specification has its arcs now, so two are taken out of the table for this run
    for cell in ("sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__ebufn_2"):
        monkeypatch.delitem(CELL_DEFS, cell)
    cells = tmp_path / "cells.txt"
    cells.write_text("sky130_fd_sc_hd__clkinv_8\nsky130_fd_sc_hd__ebufn_2\n")
    run_fails(["lib", cells, "-o", out], out, "no cell of .*cells.txt has its characterisation built")


def test_extract_takes_a_kit_cell_outside_the_specification(tmp_path):
    result = CliRunner().invoke(main, ["extract", "sky130_fd_sc_hd__inv_4", "-o", str(tmp_path)])
    assert result.exit_code == 0, result.output
    netlist = (tmp_path / "extracted" / "sky130_fd_sc_hd__inv_4.spice").read_text()
    assert netlist.splitlines()[1] == ".subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y"
    assert len(re.findall(r"^X\S+ .*pfet", netlist, re.M)) == 4


@pytest.mark.parametrize("cell, why", [
    ("sky130_fd_sc_hd__nand2_1", "no arc in cells.py and inputs A, B \\(stage 1 has gate nets A, B\\); holding "
                                 "all inputs but one needs the side levels of an arc in cells.py"),
    ("sky130_fd_sc_hd__dfxtp_1", "drives 2 nets .*; a static CMOS stage drives one"),
    ("sky130_fd_sc_hd__tapvpwrvgnd_1", "holds no transistor"),
])
def test_fit_driver_on_a_kit_cell_whose_output_stage_it_cannot_drive(tmp_path, cell, why):
    result = CliRunner().invoke(main, ["fit-driver", cell, "-o", str(tmp_path)])
    assert result.exit_code == 1 and isinstance(result.exception, SystemExit)
    assert result.stderr.count("\n") == 1 and re.search(why, result.stderr), result.stderr
    assert result.stdout == ""
    assert not (tmp_path / "drivers").exists()


def test_garbled_liberty_header(monkeypatch, the_kit, tt, tmp_path, cells, out):
    text = (the_kit.lib_dir / tt.header_file).read_text()
    head = text[: re.search(r"^\s*cell\s*\(", text, re.M).start()]
    garbled = tmp_path / "garbled_tt.lib"
    garbled.write_text(head.replace("nom_voltage : 1.8000000000;", "nom_voltage : ;") + "}\n")
    # the corner table points at the garbled copy (an absolute path wins over the kit's lib folder)
    monkeypatch.setitem(kit.CORNERS, "tt", Corner("tt", tt.model_section, str(garbled), tt.vdd_v, tt.temp_c))
    run_fails(["lib", cells, "-o", out], out, "garbled Liberty header .*garbled_tt.lib: nom_voltage = ';' is not")
    lines = head.splitlines()
    line = 1 + next(k for k, text_line in enumerate(lines) if "nom_voltage" in text_line)
    lines[line - 1] = "    nom_voltage 1.8;"
    garbled.write_text("\n".join(lines) + "\n}\n")
    run_fails(["lib", cells, "-o", out], out, f"garbled Liberty header .*garbled_tt.lib, line {line}: unexpected")


def test_corrupt_cache_entry_reruns_to_the_clean_figures(make_inv2_context, tmp_path):
    context = make_inv2_context(tmp_path / "cache")
    arc = context.celldef.arcs[0]
    clean = points.pulse_point(context, arc, 100.0, 10.0, 20e-12, 200e-12)
    entries = sorted((tmp_path / "cache").rglob("*.json"))
    assert entries
    for path in entries:
        path.write_text(path.read_text()[:-7] + "garbled")
    fresh_runs = sum(1 for run in context.runs if run["kind"] == "tran" and not run["cached"])
    again = points.pulse_point(context, arc, 100.0, 10.0, 20e-12, 200e-12)
    assert again == clean
    assert context.cache.discarded >= 1
    assert sum(1 for run in context.runs if run["kind"] == "tran" and not run["cached"]) > fresh_runs
    # the rerun's figures were put back: now they come from the cache, the transient and the operating points
    # of the two states it leaves
    hits = context.cache.hits
    assert points.pulse_point(context, arc, 100.0, 10.0, 20e-12, 200e-12) == clean
    assert context.cache.hits == hits + 3


def test_fit_driver_takes_a_kit_cell_outside_the_specification(tmp_path):
    # a process of its own, so that this test's model load does not slow the shared session's next one
    process = subprocess.run([sys.executable, "-m", "usher_wave.cli", "fit-driver", "sky130_fd_sc_hd__inv_4",
                              "--z0", "50", "-o", str(tmp_path)], capture_output=True, text=True, timeout=300)
    assert process.returncode == 0, process.stderr
    record = json.loads((tmp_path / "drivers" / "tt" / "sky130_fd_sc_hd__inv_4.json").read_text())
    assert record["cell"] == "sky130_fd_sc_hd__inv_4" and record["output_stage"] == 1
    assert record["default_pin"] == "A" and list(record["pins"]) == ["A"] and record["pins"]["A"]["held"] == {}
    edges = record["pins"]["A"]["edges"]
    assert (edges["rise"]["w_um"], edges["fall"]["w_um"]) == (pytest.approx(4.0), pytest.approx(2.6))
    assert "lambda-p" in process.stdout and process.stderr == ""
