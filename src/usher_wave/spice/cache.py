"""Measured figures by the hash of everything that decides them; never waveforms."""
from __future__ import annotations

import hashlib
import json
import logging
from pathlib import Path

from ..files import write_atomic
from . import session as _session

log = logging.getLogger(__name__)

MEASURE_PY = Path(__file__).resolve().parent.parent / "measure.py"
# the measure functions of points.py pick the vectors and windows that measure.py works on
POINTS_PY = Path(__file__).resolve().parent.parent / "points.py"
THREE_STATE_PY = Path(__file__).resolve().parent.parent / "three_state.py"


def canonical(value) -> str:
    return json.dumps(value, sort_keys=True, separators=(",", ":"), default=str)


def checksum(figures) -> str:
    return hashlib.sha256(canonical(figures).encode()).hexdigest()


def located_text(deck_text: str) -> str:
    """The deck with each .lib and .include target cut to its file name, so that a copy of the project in
    another folder (signoff's fault copies) keys its points as the original does."""
    lines = []
    for line in deck_text.splitlines():
        match = _session._INCLUDE.match(line)
        if match:
            target = match.group(2)
            line = line.replace(target, Path(target.strip("\"'")).name, 1)
        lines.append(line)
    return "\n".join(lines)


def deck_digest(deck_text: str, base: Path) -> str:
    """The deck and every file it reaches through .lib and .include, whose contents are hashed by name."""
    digest = hashlib.sha256(located_text(deck_text).encode())
    for path in _session.included_files(deck_text, base):
        digest.update(str(path.name).encode())
        digest.update(_session.file_digest(path).encode())
    return digest.hexdigest()


def measurement_digest(definition: dict) -> str:
    digest = hashlib.sha256(canonical(definition).encode())
    digest.update(_session.file_digest(MEASURE_PY).encode())
    digest.update(_session.file_digest(POINTS_PY).encode())
    digest.update(_session.file_digest(THREE_STATE_PY).encode())
    return digest.hexdigest()


def point_key(deck_hash: str, measure_hash: str, ngspice_version: str, point) -> str:
    return hashlib.sha256(canonical([deck_hash, measure_hash, ngspice_version, point]).encode()).hexdigest()


class Cache:
    def __init__(self, folder: Path):
        self.folder = Path(folder)
        self.hits = 0
        self.discarded = 0

    def path(self, key: str) -> Path:
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key: str):
        path = self.path(key)
        if not path.is_file():
            return None
        try:
            entry = json.loads(path.read_text())
            figures = entry["figures"]
            intact = entry["checksum"] == checksum(figures)
        except (ValueError, KeyError, TypeError):
            intact = False
        if not intact:
            log.warning("cache entry %s is corrupt; discarded, the point runs again", path)
            path.unlink(missing_ok=True)
            self.discarded += 1
            return None
        self.hits += 1
        return figures

    def put(self, key: str, figures: dict):
        write_atomic(self.path(key), canonical({"figures": figures, "checksum": checksum(figures)}))
