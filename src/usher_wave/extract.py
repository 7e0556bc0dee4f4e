"""Magic extraction of kit cells, C only, and the clean-up of its netlists."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from .files import write_atomic
from .kit import Kit, UsherError, kit_ports

TCL = Path(__file__).with_name("extract.tcl")


def capacitor_text(line: str, cell: str) -> str:
    """A capacitor's nodes in name order and its value, with Magic's trailing comment kept.

    Magic orients and orders the coupling pairs differently from one session to the next, depending on
    what else the session loaded, so both are put in a fixed order here."""
    body, dollar, comment = line.partition("$")
    fields = body.split()
    if len(fields) < 3:
        raise UsherError(f"extraction of {cell} holds a capacitor with no nodes: {line}")
    if len(fields) != 4:
        raise UsherError(f"extraction of {cell} holds a capacitor that is not two nodes and a value: {line}")
    first, second = sorted(fields[1:3])
    text = f"{first} {second} {fields[3]}"
    return f"{text} {dollar}{comment.rstrip()}" if dollar else text


def clean_netlist(raw: str, cell: str, ports: list[str]) -> str:
    """The netlist with its ports in the kit order and '#' in net names replaced by '_'."""
    # join continuation lines
    joined: list[str] = []
    for line in raw.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    out = [f"* {cell}: extracted by usher-wave (Magic, C only: ext2spice lvs, cthresh 0)"]
    capacitors: list[str] = []
    found = False
    for line in joined:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if found and stripped[0] in "Cc":
            capacitors.append(capacitor_text(stripped.replace("#", "_"), cell))
            continue
        if stripped.lower().startswith(".ends"):
            out += [f"C{k} {rest}" for k, rest in enumerate(sorted(capacitors))]
            capacitors = []
        if stripped.lower().startswith(".subckt"):
            parts = stripped.split()
            if parts[1] != cell:
                raise UsherError(f"extraction of {cell} gave subcircuit {parts[1]}")
            have = parts[2:]
            if sorted(have) != sorted(ports):
                raise UsherError(f"extraction of {cell} gave ports {' '.join(have)}; the kit has {' '.join(ports)}")
            out.append(f".subckt {cell} {' '.join(ports)}")
            found = True
            continue
        out.append(stripped.replace("#", "_"))
    if not found:
        raise UsherError(f"extraction of {cell} gave no .subckt")
    if not out[-1].lower().startswith(".ends"):
        raise UsherError(f"extraction of {cell} is cut short (no .ends)")
    text = "\n".join(out) + "\n"
    if not re.search(r"^X\S*\s", text, re.M):
        raise UsherError(f"extraction of {cell} holds no transistor")
    return text


def extract_cells(kit: Kit, cells: list[str], out_dir: Path) -> dict[str, Path]:
    """One Magic session for every cell; writes out_dir/CELL.spice for each."""
    for position, cell in enumerate(cells):
        if cell in cells[:position]:
            raise UsherError(f"{cell} is named twice (cells {cells.index(cell) + 1} and {position + 1} of the "
                             "call); name each cell once")
    magic = shutil.which("magic")
    if magic is None:
        raise UsherError("magic is not on PATH")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    ports = {cell: kit_ports(kit, cell) for cell in cells}
    with tempfile.TemporaryDirectory(prefix="extract-", dir=out_dir) as work:
        work = str(Path(work).resolve())
        env = dict(os.environ, USHER_GDS=str(kit.gds), USHER_CELLS=" ".join(cells), USHER_OUT=work)
        try:
            process = subprocess.run(
                [magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(TCL)],
                cwd=work, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600,
            )
        except subprocess.TimeoutExpired:
            raise UsherError(f"extraction of {' '.join(cells)} timed out after 600 s") from None
        log = process.stdout + process.stderr
        (Path(work) / "magic.log").write_text(log)
        for line in log.splitlines():
            if line.startswith("USHER-ERROR"):
                raise UsherError(f"extraction: {line[len('USHER-ERROR '):]}")
        written = {}
        texts = {}
        for cell in cells:
            raw = Path(work) / f"{cell}.raw.spice"
            if f"USHER-DONE {cell}" not in log or not raw.is_file():
                tail = " | ".join(log.strip().splitlines()[-3:])
                raise UsherError(f"extraction of {cell} failed (Magic exit {process.returncode}): {tail}")
            texts[cell] = clean_netlist(raw.read_text(), cell, ports[cell])
        # write only when every cell of the call is clean
        for cell, text in texts.items():
            written[cell] = write_atomic(out_dir / f"{cell}.spice", text)
    return written
