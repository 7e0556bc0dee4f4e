"""One libngspice per worker process, through ctypes.

A session loads one circuit (the models, an extracted netlist and a testbench whose stimuli and loads are
.params) and then runs points by `alterparam ...`, `reset` and an analysis, reading the vectors into NumPy.
The model library is parsed once per circuit. One thread per run (`set num_threads=1`).
"""
from __future__ import annotations

import ctypes
import ctypes.util
import hashlib
import os
import re
import string
import time
from pathlib import Path

import numpy as np

from ..kit import UsherError

HERE = Path(__file__).parent
OPTIONS_FILE = HERE / "options.sp"


class SimulationError(UsherError):
    """An ngspice run that failed; the message names the deck's path."""


def options_line() -> str:
    """The simulator options, the one line of options.sp (signoff's [spice] options repeats it)."""
    lines = [l.strip() for l in OPTIONS_FILE.read_text().splitlines() if l.strip() and not l.startswith("*")]
    if len(lines) != 1 or not lines[0].lower().startswith(".option"):
        raise UsherError(f"{OPTIONS_FILE} must hold exactly one .option line")
    return lines[0]


def options_values() -> str:
    """The options line without its '.option' keyword, as signoff's [spice] options writes it."""
    return options_line().split(None, 1)[1]


def render(template: str, **values) -> str:
    """Fill a deck template (*.sp in this folder); placeholders are ${name}, and every one must be given."""
    path = HERE / template
    if not path.is_file():
        raise UsherError(f"no deck template {path}")
    try:
        return string.Template(path.read_text()).substitute(**{k: str(v) for k, v in values.items()})
    except KeyError as exc:
        raise UsherError(f"deck template {template}: no value for ${{{exc.args[0]}}}") from None


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)

# Lines of ngspice's output that void a run.
_FAILURES = re.compile(
    r"(error|timestep too small|singular matrix|simulation\(s\) aborted|doanalyses|no convergence|"
    r"could not find|unknown subckt|unknown model|iteration limit reached)",
    re.I,
)
# Lines that contain such words but are not failures.
_BENIGN = re.compile(r"(reltol|^stdout\s*$|warning: .*gmin)", re.I)

_INSTANCE = None


def _find_library() -> str:
    name = os.environ.get("USHER_LIBNGSPICE") or ctypes.util.find_library("ngspice")
    for candidate in ([name] if name else []) + ["libngspice.so", "libngspice.so.0"]:
        try:
            ctypes.CDLL(candidate)
            return candidate
        except OSError:
            continue
    raise UsherError("libngspice (ngspice 45's shared library) was not found")


class Session:
    """The one libngspice instance of this process."""

    def __init__(self, run_dir: Path):
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self._lib = ctypes.CDLL(_find_library())
        self._out: list[str] = []
        self._exited = None
        # keep the callbacks referenced for the life of the library
        self._cb_char = _SendChar(self._on_char)
        self._cb_stat = _SendStat(lambda s, i, p: 0)
        self._cb_exit = _ControlledExit(self._on_exit)
        self._lib.ngSpice_Init(self._cb_char, self._cb_stat, self._cb_exit, None, None, None, None)
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.loaded_key = None
        self.deck_path: Path | None = None
        self.model_loads = 0
        self.runs = 0
        self.sim_seconds = 0.0
        self._failed = False
        self.command("set num_threads=1")
        self._version = None

    # -- callbacks
    def _on_char(self, text, _id, _user):
        self._out.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit_, _id, _user):
        self._exited = status
        return 0

    # -- commands
    def command(self, cmd: str) -> list[str]:
        """Run one ngspice command; its output lines are returned, and a failure raises."""
        start = len(self._out)
        rc = self._lib.ngSpice_Command(cmd.encode())
        lines = self._out[start:]
        if self._exited is not None:
            raise SimulationError(f"ngspice exited ({self._exited}) on '{cmd}' for deck {self.deck_path}")
        bad = [l for l in lines if l.startswith("stderr") and _FAILURES.search(l) and not _BENIGN.search(l)]
        if rc != 0 or bad:
            why = bad[0][len("stderr"):].strip() if bad else f"return code {rc}"
            raise SimulationError(f"ngspice failed on '{cmd}' ({why}); deck {self.deck_path}")
        return lines

    @property
    def version(self) -> str:
        """The version that the loaded libngspice reports of itself."""
        if self._version is None:
            lines = self.command("version -s")
            text = " ".join(l.replace("stdout", "").strip() for l in lines)
            m = re.search(r"ngspice-\S+", text)
            if not m:
                raise UsherError(f"libngspice did not report its version: {text!r}")
            self._version = m.group(0)
        return self._version

    def load(self, key, deck_text: str, name: str) -> bool:
        """Load a circuit unless it is the one loaded; returns True when it was loaded now."""
        if self.loaded_key == key:
            return False
        if self.loaded_key is not None:
            self.command("remcirc")
        self.deck_path = self.run_dir / name
        self.deck_path.write_text(deck_text)
        lines = [l for l in deck_text.splitlines()]
        arr = (ctypes.c_char_p * (len(lines) + 1))(*[l.encode() for l in lines], None)
        start = len(self._out)
        self._exited = None
        t0 = time.perf_counter()
        rc = self._lib.ngSpice_Circ(arr)
        out = self._out[start:]
        bad = [l for l in out if l.startswith("stderr") and _FAILURES.search(l) and not _BENIGN.search(l)]
        if rc != 0 or bad or self._exited is not None:
            self.loaded_key = None
            why = bad[0][len("stderr"):].strip() if bad else f"return code {rc}"
            raise SimulationError(f"ngspice could not load the circuit ({why}); deck {self.deck_path}")
        self.load_seconds = time.perf_counter() - t0
        self.loaded_key = key
        self._failed = False
        self.model_loads += 1
        return True

    def alter(self, params: dict):
        for name, value in params.items():
            self.command(f"alterparam {name}={value:.12g}" if isinstance(value, float) else
                         f"alterparam {name}={value}")
        self.command("reset")

    def analysis(self, cmd: str) -> float:
        """Run an analysis (tran, op, dc); returns its own wall time in seconds."""
        self.command("destroy all")
        if self._failed:
            # ngspice keeps the state of a failed analysis, and the next one can start from it and
            # pass: a failed run is followed by a reset
            self.command("reset")
            self._failed = False
        t0 = time.perf_counter()
        try:
            self.command(cmd)
        except SimulationError:
            self._failed = True
            raise
        dt = time.perf_counter() - t0
        self.runs += 1
        self.sim_seconds += dt
        return dt

    def vector(self, name: str) -> np.ndarray:
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"ngspice has no vector '{name}'; deck {self.deck_path}")
        vi = info.contents
        if not vi.v_realdata or vi.v_length <= 0:
            raise SimulationError(f"vector '{name}' is empty; deck {self.deck_path}")
        data = np.ctypeslib.as_array(vi.v_realdata, shape=(vi.v_length,)).copy()
        if not np.all(np.isfinite(data)):
            raise SimulationError(f"vector '{name}' holds a non-finite value; deck {self.deck_path}")
        return data

    def vectors(self, names) -> dict[str, np.ndarray]:
        return {n: self.vector(n) for n in names}


def session(run_dir: Path | None = None) -> Session:
    """The process's session (libngspice can be loaded once a process)."""
    global _INSTANCE
    if _INSTANCE is None:
        _INSTANCE = Session(run_dir or Path("build/runs") / f"p{os.getpid()}")
    return _INSTANCE


def file_digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


_INCLUDE = re.compile(r"^\s*\.(lib|include|inc)\s+(\S+)(?:\s+(\S+))?", re.I)


def included_files(deck_text: str, base: Path) -> list[Path]:
    """Every file reached from a deck through .lib and .include, followed recursively."""
    seen: list[Path] = []

    def walk(text: str, here: Path):
        for line in text.splitlines():
            m = _INCLUDE.match(line)
            if not m:
                continue
            kind, target, _section = m.groups()
            if kind.lower() == "lib" and m.group(3) is None:
                continue  # a '.lib NAME' section header inside a library file
            path = Path(target.strip('"\''))
            if not path.is_absolute():
                path = here / path
            path = path.resolve()
            if path in seen:
                continue
            if not path.is_file():
                raise UsherError(f"deck includes {path}, which does not exist")
            seen.append(path)
            walk(path.read_text(errors="replace"), path.parent)

    walk(deck_text, Path(base))
    return seen
