"""Files written whole or not at all."""
from __future__ import annotations

import os
from pathlib import Path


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
