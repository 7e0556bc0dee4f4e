"""Ctrl-C on a real `lib` run."""
from __future__ import annotations

import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

from conftest import INV2
from usher_wave.spice import cache as _cache

BUF8 = "sky130_fd_sc_hd__buf_8"
EXIT_WITHIN_S = 5.0


def worker_pids(pid: int) -> list[int]:
    """The pool's workers among a process's children (multiprocessing's resource tracker is not one)."""
    children = []
    for task in Path(f"/proc/{pid}/task").iterdir():
        children += [int(child) for child in (task / "children").read_text().split()]
    return [child for child in children if b"spawn_main" in Path(f"/proc/{child}/cmdline").read_bytes()]


def alive(pid: int) -> bool:
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return False
    return state != "Z"


def cache_entries(folder: Path) -> list[Path]:
    return sorted(folder.rglob("*.json")) if folder.is_dir() else []


def stopped_lib(tmp_path, stop) -> tuple:
    """A `lib` run of inv_2 and buf_8 stopped by stop(process) once both workers run points: its process,
    output, seconds to exit, workers and output folder."""
    cells = tmp_path / "cells.txt"
    cells.write_text(f"{INV2}\n{BUF8}\n")
    out = tmp_path / "out"
    process = subprocess.Popen([sys.executable, "-m", "usher_wave.cli", "lib", str(cells), "-o", str(out),
                                "--jobs", "2"], stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    try:
        # wait for both workers to be running points
        deadline = time.monotonic() + 180.0
        while len(cache_entries(out / "cache")) < 6:
            assert process.poll() is None, process.communicate()
            assert time.monotonic() < deadline, "no point finished within 180 s"
            time.sleep(0.2)
        workers = worker_pids(process.pid)
        assert len(workers) >= 2, workers
        start_s = time.monotonic()
        stop(process)
        stdout, stderr = process.communicate(timeout=30.0)
        elapsed_s = time.monotonic() - start_s
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.communicate()
    return process, stdout, stderr, elapsed_s, workers, out


def ctrl_c_twice(process):
    # a terminal's Ctrl-C goes to the whole process group; a second one follows during the clean-up
    os.killpg(process.pid, signal.SIGINT)
    time.sleep(0.3)
    if process.poll() is None:
        os.killpg(process.pid, signal.SIGINT)


def test_sigterm_to_lib_alone_stops_its_workers_too(tmp_path):
    process, stdout, stderr, elapsed_s, workers, out = stopped_lib(
        tmp_path, lambda process: os.kill(process.pid, signal.SIGTERM))
    assert process.returncode == 130, (stdout, stderr)
    assert elapsed_s < EXIT_WITHIN_S, elapsed_s
    assert stderr.startswith("usher-wave: interrupted: stopped "), stderr
    assert not any(alive(pid) for pid in workers)
    assert not (out / "lib").exists()


def test_ctrl_c_stops_lib_with_its_workers_and_leaves_no_partial_file(tmp_path):
    process, stdout, stderr, elapsed_s, workers, out = stopped_lib(tmp_path, ctrl_c_twice)
    assert process.returncode == 130, (stdout, stderr)
    assert elapsed_s < EXIT_WITHIN_S, elapsed_s
    assert stderr.count("\n") == 1 and stderr.startswith("usher-wave: interrupted: stopped "), stderr
    assert "Traceback" not in stdout + stderr and "Exception ignored" not in stdout + stderr
    assert not any(alive(pid) for pid in workers)

    # no temporary file, no library, and every cache entry whole
    assert not [path for path in out.rglob("*") if path.name.endswith(".tmp")]
    assert not (out / "lib").exists()
    entries = cache_entries(out / "cache")
    cache = _cache.Cache(out / "cache")
    for path in entries:
        assert cache.get(path.stem) is not None, path
    assert cache.discarded == 0 and cache.hits == len(entries) >= 6
    for path in (out / "characterization").rglob("*.json"):
        json.loads(path.read_text())
