"""Yosys maps a design onto the written library, and the logs of Yosys and OpenSTA are read for trouble."""
from __future__ import annotations

import os
import re
import shutil
import string
import subprocess
from pathlib import Path

from ..files import write_atomic
from ..kit import UsherError
from .design import TOP, Design
from .library import Library
from .netlist import MappedNetlist, read_netlist

HERE = Path(__file__).parent
# a run of the flow's design takes seconds; these stop a hung tool
YOSYS_LIMIT_S = 600
STA_LIMIT_S = 600
TROUBLE = re.compile(r"\b(warning|error)\b", re.I)
STAT_ROW = re.compile(r"^\s+(\d+)\s+[\d.]+\s+(\S+)\s*$")


def fill(template: str, **values) -> str:
    path = HERE / template
    try:
        return string.Template(path.read_text()).substitute(**{k: str(v) for k, v in values.items()})
    except KeyError as exc:
        raise UsherError(f"{path}: no value for ${{{exc.args[0]}}}") from None


def tool(name: str) -> str:
    found = shutil.which(name)
    if found is None:
        raise UsherError(f"{name} is not on PATH; the STA flow needs it")
    return found


def trouble(log_path: Path, what: str) -> None:
    """Fails on the first line of a log that speaks of a warning or an error."""
    for number, line in enumerate(log_path.read_text(errors="replace").splitlines(), 1):
        if TROUBLE.search(line):
            raise UsherError(f"{what} ({log_path}:{number}): {line.strip()}")


def run_tool(command: list[str], log_path: Path, what: str, limit_s: float, cwd: Path) -> str:
    # abc hangs where TMPDIR is long
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=limit_s,
                              env={**os.environ, "TMPDIR": "/tmp"})
    except subprocess.TimeoutExpired:
        raise UsherError(f"{what} did not finish within {limit_s:g} s ({' '.join(command)})") from None
    output = done.stdout + done.stderr
    write_atomic(log_path, output)
    trouble(log_path, what)
    if done.returncode != 0:
        last = (output.strip().splitlines() or ["no output"])[-1]
        raise UsherError(f"{what} exited {done.returncode} ({log_path}): {last}")
    return output


def defines(library: Library) -> list[str]:
    found = [f"-D HAS_{name}" for name in sorted(library.cells)]
    if library.has_two_input_cell:
        found.append("-D HAS_TWO_INPUT_CELL")
    found.append(f"-D RECEIVER={library.inverter()}")
    return found


def logic_map(library: Library, folder: Path) -> str:
    """abc onto the library where it holds a two-input cell; otherwise $_NOT_ and $_BUF_ onto the written
    inverter and buffer, because abc stops on a library of fewer than three cell classes."""
    if library.has_two_input_cell:
        return (f"# the design has no flop, and abc's default scorr warns on a combinational network\n"
                f"abc -liberty {library.path.resolve()} -script {HERE / 'abc.script'}")
    gates = write_atomic(folder / "gates_map.v", fill("gates_map.v", inverter=library.inverter(),
                                                      buffer=library.buffer()))
    return f"techmap -map {gates.resolve()}"


def stat_counts(log_text: str, log_path: Path) -> dict:
    """The cell counts of the last `stat -liberty` in the log: the rows under its total of cells."""
    start = log_text.rfind("Printing statistics")
    if start < 0:
        raise UsherError(f"{log_path} holds no `stat` report")
    counts, total = {}, None
    for line in log_text[start:].splitlines():
        match = STAT_ROW.match(line)
        if total is None:
            if match and match.group(2) == "cells":
                total = int(match.group(1))
            continue
        if not match:
            break
        counts[match.group(2)] = int(match.group(1))
    if total is None or sum(counts.values()) != total:
        raise UsherError(f"{log_path}: the `stat` report's cells do not add up to its total")
    return counts


def synthesize(design: Design, library: Library, folder: Path) -> tuple[MappedNetlist, dict]:
    """The mapped netlist, and stat's count of each cell, which must hold every written cell."""
    folder = Path(folder).resolve()
    netlist = folder / f"{design.name}.v"
    script = fill("synth.ys", design=design.name, liberty_name=library.name, liberty=library.path.resolve(),
                  defines=" ".join(defines(library)), sources=" ".join(str(path.resolve()) for path in design.sources),
                  top=TOP, tbuf_map=HERE / "tbuf_map.v", map_logic=logic_map(library, folder), netlist=netlist)
    script_path = write_atomic(folder / "synth.ys", script)
    log_path = folder / "yosys.log"
    run_tool([tool("yosys"), "-q", "-l", str(log_path), str(script_path)], folder / "yosys.out", "Yosys",
             YOSYS_LIMIT_S, folder)
    trouble(log_path, "Yosys")
    counts = stat_counts(log_path.read_text(errors="replace"), log_path)
    missing = sorted(set(library.cells) - set(counts))
    if missing:
        raise UsherError(f"stat -liberty counts no {', '.join(missing)} in {design.name} ({log_path}); every "
                         "written cell must be mapped at least once")
    stray = sorted(set(counts) - set(library.cells))
    if stray:
        raise UsherError(f"stat -liberty counts cells that the library does not hold: {', '.join(stray)}")
    mapped = read_netlist(netlist)
    if mapped.count() != counts:
        raise UsherError(f"{netlist} holds {mapped.count()}, where stat -liberty counted {counts}")
    return mapped, counts
