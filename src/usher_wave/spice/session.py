"""One libngspice a process, through ctypes: a circuit loaded once, points run by alterparam."""
from __future__ import annotations

import ctypes
import ctypes.util
import hashlib
import os
import re
import signal
import string
import threading
import time
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from ..kit import UsherError

HERE = Path(__file__).parent
OPTIONS_FILE = HERE / "options.sp"


class SimulationError(UsherError):
    """An ngspice run that failed; the message names the deck's path."""


def options_line() -> str:
    """The one line of options.sp, which signoff's [spice] options repeats."""
    lines = [line.strip() for line in OPTIONS_FILE.read_text().splitlines()
             if line.strip() and not line.startswith("*")]
    if len(lines) != 1 or not lines[0].lower().startswith(".option"):
        raise UsherError(f"{OPTIONS_FILE} must hold exactly one .option line")
    return lines[0]


def options_values() -> str:
    """The options line without its keyword, as signoff's [spice] options writes it."""
    return options_line().split(None, 1)[1]


def render(template: str, **values) -> str:
    """A deck template of this folder with every ${name} filled."""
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

FAILURES = re.compile(
    r"(error|timestep too small|singular matrix|simulation\(s\) aborted|doanalyses|no convergence|"
    r"could not find|unknown subckt|unknown model|iteration limit reached)",
    re.I,
)
BENIGN = re.compile(r"(reltol|^stdout\s*$|warning: .*gmin)", re.I)
# an XSPICE table2d keeps its last output outside its table, and says so on stdout only (with verbose=1)
OUTSIDE_TABLE = re.compile(r"exceeds table limits", re.I)

_INSTANCE = None


def first_failure(lines: list[str]) -> str | None:
    """The first line of ngspice's error output that voids a run."""
    for line in lines:
        if line.startswith("stderr") and FAILURES.search(line) and not BENIGN.search(line):
            return line[len("stderr"):].strip()
        if OUTSIDE_TABLE.search(line):
            return line.split(None, 1)[-1].strip()
    return None


@contextmanager
def interrupts_held():
    """Hold SIGINT until ngspice returns: raised inside its callbacks, the interrupt would be lost."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    previous = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})
    try:
        yield
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, previous)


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
    def __init__(self, run_dir: Path):
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self._lib = ctypes.CDLL(_find_library())
        self._output: list[str] = []
        self._exited = None
        # callbacks must stay referenced for the life of the library
        self._char_callback = _SendChar(self._on_char)
        self._status_callback = _SendStat(lambda text, number, user: 0)
        self._exit_callback = _ControlledExit(self._on_exit)
        self._lib.ngSpice_Init(self._char_callback, self._status_callback, self._exit_callback, None, None, None, None)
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

    def _on_char(self, text, _id, _user):
        self._output.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit_, _id, _user):
        self._exited = status
        return 0

    def command(self, command: str) -> list[str]:
        """The output lines of one ngspice command; a failure raises."""
        start = len(self._output)
        with interrupts_held():
            code = self._lib.ngSpice_Command(command.encode())
        lines = self._output[start:]
        if self._exited is not None:
            raise SimulationError(f"ngspice exited ({self._exited}) on '{command}' for deck {self.deck_path}")
        failure = first_failure(lines)
        if code != 0 or failure:
            why = failure or f"return code {code}"
            raise SimulationError(f"ngspice failed on '{command}' ({why}); deck {self.deck_path}")
        return lines

    @property
    def version(self) -> str:
        """The version that the loaded libngspice reports of itself."""
        if self._version is None:
            text = " ".join(line.replace("stdout", "").strip() for line in self.command("version -s"))
            match = re.search(r"ngspice-\S+", text)
            if not match:
                raise UsherError(f"libngspice did not report its version: {text!r}")
            self._version = match.group(0)
        return self._version

    def load(self, key, deck_text: str, name: str) -> bool:
        """Load a circuit unless it is the one loaded; returns True when it was loaded now."""
        if self.loaded_key == key:
            return False
        if self.loaded_key is not None:
            self.command("remcirc")
        self.deck_path = self.run_dir / name
        self.deck_path.write_text(deck_text)
        lines = deck_text.splitlines()
        circuit = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        start = len(self._output)
        self._exited = None
        start_s = time.perf_counter()
        with interrupts_held():
            code = self._lib.ngSpice_Circ(circuit)
        failure = first_failure(self._output[start:])
        if code != 0 or failure or self._exited is not None:
            self.loaded_key = None
            why = failure or f"return code {code}"
            raise SimulationError(f"ngspice could not load the circuit ({why}); deck {self.deck_path}")
        self.load_seconds = time.perf_counter() - start_s
        self.loaded_key = key
        self._failed = False
        self.model_loads += 1
        return True

    def alter(self, params: dict):
        for name, value in params.items():
            self.command(f"alterparam {name}={value:.12g}" if isinstance(value, float) else
                         f"alterparam {name}={value}")
        self.command("reset")

    def analysis(self, command: str) -> float:
        """The wall time in seconds of one analysis (tran, op, dc)."""
        self.command("destroy all")
        if self._failed:
            # ngspice keeps a failed analysis's state, from which the next one can pass: reset first
            self.command("reset")
            self._failed = False
        start_s = time.perf_counter()
        try:
            self.command(command)
        except SimulationError:
            self._failed = True
            raise
        elapsed_s = time.perf_counter() - start_s
        self.runs += 1
        self.sim_seconds += elapsed_s
        return elapsed_s

    def _vector_info(self, name: str) -> _VectorInfo:
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"ngspice has no vector '{name}'; deck {self.deck_path}")
        return info.contents

    def vector(self, name: str) -> np.ndarray:
        vector = self._vector_info(name)
        if not vector.v_realdata or vector.v_length <= 0:
            raise SimulationError(f"vector '{name}' is empty; deck {self.deck_path}")
        data = np.ctypeslib.as_array(vector.v_realdata, shape=(vector.v_length,)).copy()
        if not np.all(np.isfinite(data)):
            raise SimulationError(f"vector '{name}' holds a non-finite value; deck {self.deck_path}")
        return data

    def complex_vector(self, name: str) -> np.ndarray:
        """An AC vector as complex numbers."""
        vector = self._vector_info(name)
        if not vector.v_compdata or vector.v_length <= 0:
            raise SimulationError(f"vector '{name}' holds no complex data; deck {self.deck_path}")
        pairs = ctypes.cast(vector.v_compdata, ctypes.POINTER(ctypes.c_double))
        data = np.ctypeslib.as_array(pairs, shape=(vector.v_length, 2)).copy()
        if not np.all(np.isfinite(data)):
            raise SimulationError(f"vector '{name}' holds a non-finite value; deck {self.deck_path}")
        return data[:, 0] + 1j * data[:, 1]

    def vectors(self, names) -> dict[str, np.ndarray]:
        return {name: self.vector(name) for name in names}


def session(run_dir: Path | None = None) -> Session:
    """The process's session; libngspice loads once a process."""
    global _INSTANCE
    if _INSTANCE is None:
        _INSTANCE = Session(run_dir or Path("build/runs") / f"p{os.getpid()}")
    return _INSTANCE


def file_digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


_INCLUDE = re.compile(r"^\s*\.(lib|include|inc)\s+(\S+)(?:\s+(\S+))?", re.I)


def included_files(deck_text: str, base: Path) -> list[Path]:
    """Every file that a deck reaches through .lib and .include, followed recursively."""
    seen: list[Path] = []

    def walk(text: str, here: Path):
        for line in text.splitlines():
            match = _INCLUDE.match(line)
            if not match:
                continue
            kind, target, section = match.groups()
            # '.lib NAME' alone opens a section inside a library file
            if kind.lower() == "lib" and section is None:
                continue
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
