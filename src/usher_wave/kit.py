"""Process kit, corners, and the conditions of the kit's shipped Liberty header.

Everything the decks and the written Liberty take from the kit is read here: the model library and its
section, the kit GDS, SPICE and LEF of sky130_fd_sc_hd, and, from the shipped Liberty of the corner, only
its header (units, nominal and operating conditions, thresholds, slew derating, the normalized driver
waveform and the power split convention). No table of the shipped Liberty is read here.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class UsherError(Exception):
    """A bad input or a failed run: one clear line, and nothing half written."""


# The kits on this machine. A kit names where its files are, below $PDK_ROOT.
KITS = {
    "sky130A": {
        "library": "sky130_fd_sc_hd",
        "models": "sky130A/libs.tech/combined/sky130.lib.spice",
        "magicrc": "sky130A/libs.tech/magic/sky130A.magicrc",
        "gds": "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
        "spice": "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        "lef": "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
        "lib_dir": "sky130A/libs.ref/sky130_fd_sc_hd/lib",
    },
}
DEFAULT_KIT = "sky130A"


@dataclass(frozen=True)
class Corner:
    """One row of the corner table: name, model section, shipped header, VDD and temperature."""

    name: str
    model_section: str
    header_file: str
    vdd_v: float
    temp_c: float


# VDD and temperature are repeated here so that a header that disagrees is caught (read_header checks).
CORNERS = {
    "tt": Corner("tt", "tt", "sky130_fd_sc_hd__tt_025C_1v80.lib", 1.8, 25.0),
}
# Corners of the specification that are not built yet (each stands in signoff/pending).
PLANNED_CORNERS = {"ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}

# The six cells of the specification (cells.txt). Their arcs are in characterize.CELL_ARCS.
SPEC_CELLS = (
    "sky130_fd_sc_hd__inv_2",
    "sky130_fd_sc_hd__buf_8",
    "sky130_fd_sc_hd__clkinv_8",
    "sky130_fd_sc_hd__clkbuf_4",
    "sky130_fd_sc_hd__nand2_4",
    "sky130_fd_sc_hd__ebufn_2",
)


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise UsherError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    return Path(root)


@dataclass(frozen=True)
class Kit:
    name: str
    library: str
    models: Path
    magicrc: Path
    gds: Path
    spice: Path
    lef: Path
    lib_dir: Path


def get_kit(name: str = DEFAULT_KIT) -> Kit:
    if name not in KITS:
        raise UsherError(f"unknown kit '{name}'; the kits on this machine are: {', '.join(sorted(KITS))}")
    entry = KITS[name]
    root = pdk_root()
    paths = {k: root / v for k, v in entry.items() if k != "library"}
    for key, path in paths.items():
        if not path.exists():
            raise UsherError(f"kit '{name}': {key} not found at {path}")
    return Kit(name=name, library=entry["library"], **paths)


def get_corner(name: str) -> Corner:
    if name not in CORNERS:
        known = ", ".join(sorted(CORNERS))
        planned = ", ".join(sorted(PLANNED_CORNERS))
        raise UsherError(f"unknown corner '{name}'; built corners: {known} (planned, not built: {planned})")
    return CORNERS[name]


def check_cells(cells) -> list[str]:
    """The cells named, each one of the specification's; an unknown name is an error listing the known."""
    out = []
    for cell in cells:
        if cell not in SPEC_CELLS:
            raise UsherError(f"unknown cell '{cell}'; known cells: {', '.join(SPEC_CELLS)}")
        out.append(cell)
    return out


def read_cells_file(path: Path) -> list[str]:
    path = Path(path)
    if not path.is_file():
        raise UsherError(f"cell list not found: {path}")
    names = []
    for line in path.read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            names.append(line)
    if not names:
        raise UsherError(f"cell list {path} names no cell")
    return check_cells(names)


def kit_ports(kit: Kit, cell: str) -> list[str]:
    """The cell's ports in the kit SPICE order."""
    text = kit.spice.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise UsherError(f"cell {cell} is not in the kit SPICE {kit.spice}")
    return m.group(1).split()


def kit_area_um2(kit: Kit, cell: str) -> float:
    """The cell's area from the kit LEF (SIZE W BY H)."""
    text = kit.lef.read_text()
    m = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}", text, re.M | re.S)
    if not m:
        raise UsherError(f"cell {cell} is not in the kit LEF {kit.lef}")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", m.group(1))
    if not size:
        raise UsherError(f"cell {cell} has no SIZE in the kit LEF {kit.lef}")
    return round(float(size.group(1)) * float(size.group(2)), 6)


# ---------------------------------------------------------------------------------------------------
# The shipped Liberty header
# ---------------------------------------------------------------------------------------------------

_UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _unit_value(text: str, base: str) -> float:
    m = re.fullmatch(rf"\s*([0-9.eE+-]+)\s*([fpnumk]?){base}\s*", text.strip('"'))
    if not m:
        raise ValueError(f"unit '{text}' is not of the form N{base}")
    return float(m.group(1)) * _UNIT[m.group(2)]


@dataclass(frozen=True)
class DriverWaveform:
    """normalized_driver_waveform: time (in time units) to reach each normalized voltage, per slew."""

    name: str
    slews: tuple
    voltages: tuple
    times: tuple  # one row per slew

    def full_over_slew(self) -> float:
        """Full 0-100 % ramp time over slew, the same at every row of a linear ramp."""
        ratios = np.array([row[-1] / s for s, row in zip(self.slews, self.times)])
        if np.ptp(ratios) > 1e-5 * ratios.mean():  # the table is printed to 8 digits
            raise UsherError(f"driver waveform '{self.name}': full ramp over slew differs between rows")
        return float(ratios.mean())

    def is_linear_ramp(self) -> bool:
        v = np.array(self.voltages)
        for row in self.times:
            t = np.array(row)
            if not np.allclose(t, v * t[-1], rtol=1e-6, atol=1e-12):
                return False
        return True


@dataclass(frozen=True)
class Header:
    """The conditions of one corner, read from the shipped Liberty header."""

    path: str
    library_name: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple  # (value, "pf")
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    default_operating_conditions: str
    operating_conditions: dict  # name, voltage, process, temperature, tree_type
    default_max_transition: float
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    switching_power_split_model: str
    driver_waveform: DriverWaveform
    voltage_map: tuple = field(default_factory=tuple)  # ((name, volts), ...)

    # Units in SI
    @property
    def time_unit_s(self) -> float:
        return _unit_value(self.time_unit, "s")

    @property
    def cap_unit_f(self) -> float:
        value, unit = self.capacitive_load_unit
        return float(value) * {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}[unit.strip('"').lower()]

    @property
    def leakage_unit_w(self) -> float:
        return _unit_value(self.leakage_power_unit, "W")

    @property
    def vdd_v(self) -> float:
        return float(self.operating_conditions["voltage"])

    @property
    def temp_c(self) -> float:
        return float(self.operating_conditions["temperature"])

    def ramp_s(self, slew_s: float) -> float:
        """Full 0-100 % input ramp for a slew: derate / (upper - lower), which read_header has held
        equal to the normalized driver waveform's ratio."""
        span = (self.slew_upper_threshold_pct_rise - self.slew_lower_threshold_pct_rise) / 100.0
        return slew_s * self.slew_derate_from_library / span

    @property
    def max_transition_s(self) -> float:
        return self.default_max_transition * self.time_unit_s

    def measurement_definition(self) -> dict:
        """What decides a measured figure, for the cache key (design-review R6)."""
        return {
            "thresholds": [
                self.input_threshold_pct_rise, self.input_threshold_pct_fall,
                self.output_threshold_pct_rise, self.output_threshold_pct_fall,
                self.slew_lower_threshold_pct_rise, self.slew_lower_threshold_pct_fall,
                self.slew_upper_threshold_pct_rise, self.slew_upper_threshold_pct_fall,
            ],
            "slew_derate_from_library": self.slew_derate_from_library,
            "driver_waveform": [self.driver_waveform.name, self.driver_waveform.slews,
                                self.driver_waveform.voltages, self.driver_waveform.times],
            "vdd_v": self.vdd_v,
            "temp_c": self.temp_c,
        }


def _header_text(path: Path) -> str:
    """The library group's text up to its first cell, closed."""
    text = path.read_text()
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    head = text[: m.start()] if m else text.rstrip().rstrip("}")
    return head + "\n}\n"


def _floats(text) -> tuple:
    if isinstance(text, (list, tuple)):
        text = ",".join(str(t) for t in text)
    parts = [p for p in re.split(r"[,\s\"\\]+", str(text)) if p]
    return tuple(float(p) for p in parts)


def read_header(path: Path) -> Header:
    """Read the shipped Liberty header with liberty-parser; a garbled or incomplete one is an error."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise UsherError(f"Liberty header not found: {path}")
    try:
        lib = parse_liberty(_header_text(path))
    except Exception as exc:  # liberty-parser raises its own parse errors
        first = str(exc).strip().splitlines()[0] if str(exc).strip() else type(exc).__name__
        raise UsherError(f"garbled Liberty header {path}: {first}") from None

    def attr(name, kind=str):
        value = lib.get(name)
        if value is None:
            raise UsherError(f"garbled Liberty header {path}: no {name}")
        try:
            return kind(str(value).strip('"')) if kind is not str else str(value).strip('"')
        except ValueError:
            raise UsherError(f"garbled Liberty header {path}: {name} = {value!r} is not a number") from None

    try:
        cap = lib.get_attributes("capacitive_load_unit")
        if not cap:
            raise UsherError(f"garbled Liberty header {path}: no capacitive_load_unit")
        cap_value, cap_unit = cap[0]
        cap_unit = str(cap_unit).strip('"')
        op_name = attr("default_operating_conditions")
        ops = [g for g in lib.get_groups("operating_conditions") if str(g.args[0]).strip('"') == op_name]
        if not ops:
            raise UsherError(f"garbled Liberty header {path}: no operating_conditions ({op_name})")
        op = ops[0]
        op_dict = {
            "name": op_name,
            "voltage": float(op["voltage"]),
            "process": float(op["process"]),
            "temperature": float(op["temperature"]),
            "tree_type": str(op["tree_type"]).strip('"'),
        }
        wfs = lib.get_groups("normalized_driver_waveform")
        if not wfs:
            raise UsherError(f"garbled Liberty header {path}: no normalized_driver_waveform")
        wf = wfs[0]
        slews = _floats(wf["index_1"])
        volts = _floats(wf["index_2"])
        flat = _floats(wf["values"])
        if len(flat) != len(slews) * len(volts):
            raise UsherError(f"garbled Liberty header {path}: normalized_driver_waveform has "
                             f"{len(flat)} values for {len(slews)} x {len(volts)}")
        times = tuple(tuple(flat[i * len(volts):(i + 1) * len(volts)]) for i in range(len(slews)))
        waveform = DriverWaveform(str(wf["driver_waveform_name"]).strip('"'), slews, volts, times)
        vmap = tuple((str(a).strip('"'), float(b)) for a, b in lib.get_attributes("voltage_map"))
        header = Header(
            path=str(path),
            library_name=str(lib.args[0]).strip('"'),
            time_unit=attr("time_unit"),
            voltage_unit=attr("voltage_unit"),
            current_unit=attr("current_unit"),
            leakage_power_unit=attr("leakage_power_unit"),
            pulling_resistance_unit=attr("pulling_resistance_unit"),
            capacitive_load_unit=(float(cap_value), cap_unit),
            nom_voltage=attr("nom_voltage", float),
            nom_temperature=attr("nom_temperature", float),
            nom_process=attr("nom_process", float),
            default_operating_conditions=op_name,
            operating_conditions=op_dict,
            default_max_transition=attr("default_max_transition", float),
            input_threshold_pct_rise=attr("input_threshold_pct_rise", float),
            input_threshold_pct_fall=attr("input_threshold_pct_fall", float),
            output_threshold_pct_rise=attr("output_threshold_pct_rise", float),
            output_threshold_pct_fall=attr("output_threshold_pct_fall", float),
            slew_lower_threshold_pct_rise=attr("slew_lower_threshold_pct_rise", float),
            slew_lower_threshold_pct_fall=attr("slew_lower_threshold_pct_fall", float),
            slew_upper_threshold_pct_rise=attr("slew_upper_threshold_pct_rise", float),
            slew_upper_threshold_pct_fall=attr("slew_upper_threshold_pct_fall", float),
            slew_derate_from_library=attr("slew_derate_from_library", float),
            switching_power_split_model=attr("switching_power_split_model"),
            driver_waveform=waveform,
            voltage_map=vmap,
        )
        # The units must be ones this kit's writer and measurements understand.
        header.time_unit_s, header.cap_unit_f, header.leakage_unit_w
    except UsherError:
        raise
    except (KeyError, ValueError, IndexError, TypeError, AttributeError) as exc:
        raise UsherError(f"garbled Liberty header {path}: {exc}") from None
    if header.driver_waveform.name != "ramp" or not header.driver_waveform.is_linear_ramp():
        raise UsherError(f"Liberty header {path}: the driver waveform '{header.driver_waveform.name}' "
                         "is not a linear ramp, which the deck templates drive")
    ratio = header.driver_waveform.full_over_slew()
    expect = header.slew_derate_from_library / (
        (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100.0)
    if abs(ratio - expect) > 1e-5 * expect:
        raise UsherError(f"Liberty header {path}: the driver waveform's full ramp is {ratio:.6g} x slew, "
                         f"the thresholds and derate give {expect:.6g} x slew")
    return header


def corner_header(kit: Kit, corner: Corner) -> Header:
    header = read_header(kit.lib_dir / corner.header_file)
    if abs(header.vdd_v - corner.vdd_v) > 1e-9 or abs(header.temp_c - corner.temp_c) > 1e-9:
        raise UsherError(
            f"corner {corner.name}: the header gives {header.vdd_v} V, {header.temp_c} C; "
            f"the corner table gives {corner.vdd_v} V, {corner.temp_c} C"
        )
    return header
