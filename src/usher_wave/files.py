"""Files written whole or not at all."""
from __future__ import annotations

import os
import tempfile
from pathlib import Path

from .kit import UsherError


def temporary_name(path: Path, pid: int | None = None) -> Path:
    return path.with_name(f".{path.name}.{pid or os.getpid()}.tmp")


def write_atomic(path: Path, data: str | bytes) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = temporary_name(path)
    try:
        if isinstance(data, str):
            temporary.write_text(data)
        else:
            temporary.write_bytes(data)
        temporary.replace(path)
    finally:
        temporary.unlink(missing_ok=True)
    return path


def remove_temporaries(folder: Path, pids) -> int:
    """Remove what killed writers left behind; returns how many files went."""
    removed = 0
    for pid in pids:
        for path in Path(folder).rglob(f".*.{pid}.tmp"):
            path.unlink(missing_ok=True)
            removed += 1
    return removed


def check_output_folder(folder: Path) -> Path:
    """Fails with one line unless a file can be written in the folder; folders made for the probe go again."""
    folder = Path(folder)
    made = []
    try:
        missing = folder
        while not missing.exists() and missing != missing.parent:
            made.append(missing)
            missing = missing.parent
        for path in reversed(made):
            path.mkdir()
        with tempfile.NamedTemporaryFile(dir=folder, prefix=".probe-"):
            pass
    except OSError as exc:
        raise UsherError(f"output folder {folder} cannot be written: {exc.strerror or exc}") from None
    finally:
        for path in made:
            try:
                path.rmdir()
            except OSError:
                pass
    return folder
