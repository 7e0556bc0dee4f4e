"""Cache of measured figures by deck hash (design-review R6).

Key: SHA-256 of the rendered deck text, the content of the netlist and of every model file reached
through .lib and .include (recursively), the measurement definition (the header's thresholds and driver
waveform, the window rules, the hash of measure.py and of characterize.py, whose measure functions pick
the vectors and windows), the version that the loaded libngspice reports, and
the point (its .param values and the analysis). Value: the measured figures and their checksum, never
waveforms. A value whose checksum fails is discarded and the point is run again.
"""
from __future__ import annotations

import hashlib
import json
import logging
import os
from pathlib import Path

from . import session as _session

log = logging.getLogger(__name__)

MEASURE_PY = Path(__file__).resolve().parent.parent / "measure.py"
# pulse_point's and leakage_state's measure functions, which pick the vectors and windows for measure.py
CHARACTERIZE_PY = Path(__file__).resolve().parent.parent / "characterize.py"


def _canon(obj) -> str:
    return json.dumps(obj, sort_keys=True, separators=(",", ":"), default=str)


def deck_digest(deck_text: str, base: Path) -> str:
    """Hash of the deck and of everything it reaches (the netlist and the model files)."""
    h = hashlib.sha256(deck_text.encode())
    for path in _session.included_files(deck_text, base):
        h.update(str(path.name).encode())
        h.update(_session.file_digest(path).encode())
    return h.hexdigest()


def measurement_digest(definition: dict) -> str:
    h = hashlib.sha256(_canon(definition).encode())
    h.update(_session.file_digest(MEASURE_PY).encode())
    h.update(_session.file_digest(CHARACTERIZE_PY).encode())
    return h.hexdigest()


def point_key(deck_hash: str, measure_hash: str, ngspice_version: str, point: dict) -> str:
    return hashlib.sha256(_canon([deck_hash, measure_hash, ngspice_version, point]).encode()).hexdigest()


class Cache:
    def __init__(self, folder: Path):
        self.folder = Path(folder)
        self.hits = 0
        self.discarded = 0

    def _path(self, key: str) -> Path:
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key: str):
        path = self._path(key)
        if not path.is_file():
            return None
        try:
            entry = json.loads(path.read_text())
            figures = entry["figures"]
            ok = entry["checksum"] == hashlib.sha256(_canon(figures).encode()).hexdigest()
        except (ValueError, KeyError, TypeError):
            ok = False
        if not ok:
            log.warning("cache entry %s is corrupt; discarded, the point runs again", path)
            path.unlink(missing_ok=True)
            self.discarded += 1
            return None
        self.hits += 1
        return figures

    def put(self, key: str, figures: dict):
        path = self._path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        entry = {"figures": figures, "checksum": hashlib.sha256(_canon(figures).encode()).hexdigest()}
        tmp = path.with_name(f"{path.name}.{os.getpid()}.tmp")  # one writer per name
        tmp.write_text(_canon(entry))
        tmp.replace(path)
