"""A design folder for `usher-wave sta`: its Verilog, its long nets (lines.csv) and its inputs (inputs.csv)."""
from __future__ import annotations

import csv
import io
import math
from dataclasses import dataclass
from pathlib import Path

from ..kit import UsherError

TOP = "top"
KINDS = {"t": ("z0_ohm", "td_ps"), "ltra": ("l_nh_per_mm", "c_ff_per_mm", "length_mm"),
         "rc": ("r_ohm_per_mm", "c_ff_per_mm", "length_mm", "sections")}
LINE_COLUMNS = ("net", "driver", "cell", "receivers", "kind", "z0_ohm", "td_ps", "l_nh_per_mm", "c_ff_per_mm",
                "r_ohm_per_mm", "length_mm", "sections")
INPUT_COLUMNS = ("port", "rise_slew_ps", "fall_slew_ps", "activity", "duty")
EVERY_PORT = "*"
MAX_SECTIONS = 200


@dataclass(frozen=True)
class LongNet:
    net: str
    driver: str
    driver_pin: str
    cell: str
    receivers: tuple
    kind: str
    z0_ohm: float | None = None
    td_ps: float | None = None
    l_nh_per_mm: float | None = None
    c_ff_per_mm: float | None = None
    r_ohm_per_mm: float | None = None
    length_mm: float | None = None
    sections: int | None = None

    @property
    def wire_ff(self) -> float:
        """The line's total capacitance: T0/Z0 for a T line, the capacitance per length times the length
        otherwise (which is T0/Z0 again for an LTRA line)."""
        if self.kind == "t":
            return self.td_ps / self.z0_ohm * 1e3
        return self.c_ff_per_mm * self.length_mm

    @property
    def t0_ps(self) -> float | None:
        if self.kind == "t":
            return self.td_ps
        if self.kind == "ltra":
            return self.length_mm * math.sqrt(self.l_nh_per_mm * 1e-9 * self.c_ff_per_mm * 1e-15) * 1e12
        return None

    @property
    def line_z0_ohm(self) -> float | None:
        if self.kind == "t":
            return self.z0_ohm
        if self.kind == "ltra":
            return math.sqrt(self.l_nh_per_mm * 1e-9 / (self.c_ff_per_mm * 1e-15))
        return None


@dataclass(frozen=True)
class InputPort:
    port: str
    rise_slew_ps: float
    fall_slew_ps: float
    activity: float
    duty: float


@dataclass(frozen=True)
class Design:
    name: str
    folder: Path
    sources: tuple
    nets: tuple
    inputs: tuple

    def input_port(self, port: str) -> InputPort:
        named = {row.port: row for row in self.inputs}
        return named.get(port, named[EVERY_PORT])


def csv_rows(path: Path, columns: tuple) -> list[tuple[int, dict]]:
    """The rows of a CSV file under '#' comments, by line number; its header must be exactly columns."""
    if not path.is_file():
        raise UsherError(f"{path} does not exist")
    lines = [(number, text) for number, text in enumerate(path.read_text().splitlines(), 1)
             if text.strip() and not text.lstrip().startswith("#")]
    if not lines:
        raise UsherError(f"{path} holds no header and no row")
    header = tuple(next(csv.reader([lines[0][1]])))
    if header != columns:
        raise UsherError(f"{path}:{lines[0][0]}: the header must be {','.join(columns)}, not {','.join(header)}")
    rows = []
    for number, text in lines[1:]:
        values = next(csv.reader(io.StringIO(text)))
        if len(values) != len(columns):
            raise UsherError(f"{path}:{number}: {len(values)} fields where the header has {len(columns)}")
        rows.append((number, dict(zip(columns, (value.strip() for value in values)))))
    if not rows:
        raise UsherError(f"{path} holds a header and no row")
    return rows


def positive(where: str, name: str, text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise UsherError(f"{where}: {name} must be a number, not {text!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise UsherError(f"{where}: {name} must be positive, not {text}")
    return value


def pin_path(where: str, text: str) -> tuple[str, str]:
    instance, slash, pin = text.partition("/")
    if not slash or not instance or not pin or "/" in pin:
        raise UsherError(f"{where}: {text!r} is not instance/pin")
    return instance, pin


def long_net(where: str, row: dict) -> LongNet:
    kind = row["kind"].lower()
    if kind not in KINDS:
        raise UsherError(f"{where}: kind must be one of {', '.join(KINDS)}, not {row['kind']!r}")
    given = [name for name in LINE_COLUMNS[5:] if row[name]]
    stray = sorted(set(given) - set(KINDS[kind]))
    if stray:
        raise UsherError(f"{where}: a {kind} net takes {', '.join(KINDS[kind])}, not {', '.join(stray)}")
    values = {name: positive(where, name, row[name]) for name in KINDS[kind]}
    if "sections" in values:
        sections = values["sections"]
        if sections != int(sections) or sections > MAX_SECTIONS:
            raise UsherError(f"{where}: sections must be a whole number from 1 to {MAX_SECTIONS}, not {row['sections']}")
        values["sections"] = int(sections)
    if not row["net"]:
        raise UsherError(f"{where}: the net has no name")
    driver, driver_pin = pin_path(where, row["driver"])
    if not row["cell"]:
        raise UsherError(f"{where}: the driver {row['driver']} has no cell")
    receivers = tuple(pin_path(where, text) for text in row["receivers"].split())
    if not receivers:
        raise UsherError(f"{where}: the net {row['net']} has no receiver")
    return LongNet(row["net"], driver, driver_pin, row["cell"], receivers, kind, **values)


def input_port(where: str, row: dict) -> InputPort:
    slews = [positive(where, name, row[name]) for name in ("rise_slew_ps", "fall_slew_ps")]
    shares = []
    for name in ("activity", "duty"):
        try:
            value = float(row[name])
        except ValueError:
            raise UsherError(f"{where}: {name} must be a number, not {row[name]!r}") from None
        if not (math.isfinite(value) and value >= 0):
            raise UsherError(f"{where}: {name} must be zero or positive, not {row[name]}")
        shares.append(value)
    if shares[1] > 1:
        raise UsherError(f"{where}: duty is a share of the time from 0 to 1, not {row['duty']}")
    if not row["port"]:
        raise UsherError(f"{where}: the port has no name")
    return InputPort(row["port"], *slews, *shares)


def unique(path: Path, rows: list, key: str):
    seen = {}
    for number, value in rows:
        name = getattr(value, key)
        if name in seen:
            raise UsherError(f"{path}:{number}: {key} {name} is named again (first on line {seen[name]})")
        seen[name] = number


def read_design(folder: Path) -> Design:
    folder = Path(folder)
    if not folder.is_dir():
        raise UsherError(f"design folder {folder} does not exist")
    sources = tuple(sorted(folder.glob("*.v")))
    if not sources:
        raise UsherError(f"design folder {folder} holds no Verilog (*.v)")
    lines_csv, inputs_csv = folder / "lines.csv", folder / "inputs.csv"
    nets = [(number, long_net(f"{lines_csv}:{number}", row)) for number, row in csv_rows(lines_csv, LINE_COLUMNS)]
    inputs = [(number, input_port(f"{inputs_csv}:{number}", row)) for number, row in csv_rows(inputs_csv, INPUT_COLUMNS)]
    unique(lines_csv, nets, "net")
    unique(inputs_csv, inputs, "port")
    if not any(row.port == EVERY_PORT for _, row in inputs):
        raise UsherError(f"{inputs_csv}: no row for {EVERY_PORT}, the ports that no other row names")
    return Design(folder.name, folder, sources, tuple(net for _, net in nets), tuple(row for _, row in inputs))
