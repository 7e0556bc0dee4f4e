"""The shipped Liberty header of a corner: units, conditions, thresholds and the driver waveform."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .kit import Corner, Kit, UsherError

UNIT_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")


def unit_value(text: str, base: str) -> float:
    match = re.fullmatch(rf"\s*([0-9.eE+-]+)\s*([fpnumk]?){base}\s*", text.strip('"'))
    if not match:
        raise ValueError(f"unit '{text}' is not of the form N{base}")
    return float(match.group(1)) * UNIT_SCALE[match.group(2)]


@dataclass(frozen=True)
class DriverWaveform:
    """normalized_driver_waveform: the time to reach each normalized voltage, one row per slew."""

    name: str
    slews: tuple
    voltages: tuple
    times: tuple

    def full_over_slew(self) -> float:
        """Full 0-100 % ramp over slew, which a linear ramp gives the same in every row."""
        ratios = np.array([row[-1] / slew for slew, row in zip(self.slews, self.times)])
        # the table is printed to 8 digits
        if np.ptp(ratios) > 1e-5 * ratios.mean():
            raise UsherError(f"driver waveform '{self.name}': full ramp over slew differs between rows")
        return float(ratios.mean())

    def is_linear_ramp(self) -> bool:
        voltages = np.array(self.voltages)
        for row in self.times:
            times = np.array(row)
            if not np.allclose(times, voltages * times[-1], rtol=1e-6, atol=1e-12):
                return False
        return True


@dataclass(frozen=True)
class Header:
    path: str
    library_name: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    default_operating_conditions: str
    operating_conditions: dict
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
    voltage_map: tuple = field(default_factory=tuple)

    @property
    def time_unit_s(self) -> float:
        return unit_value(self.time_unit, "s")

    @property
    def cap_unit_f(self) -> float:
        value, unit = self.capacitive_load_unit
        return float(value) * {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}[unit.strip('"').lower()]

    @property
    def leakage_unit_w(self) -> float:
        return unit_value(self.leakage_power_unit, "W")

    @property
    def vdd_v(self) -> float:
        return float(self.operating_conditions["voltage"])

    @property
    def temp_c(self) -> float:
        return float(self.operating_conditions["temperature"])

    def ramp_s(self, slew_s: float) -> float:
        """Full 0-100 % input ramp of a slew, derate over the slew thresholds' span."""
        span = (self.slew_upper_threshold_pct_rise - self.slew_lower_threshold_pct_rise) / 100.0
        return slew_s * self.slew_derate_from_library / span

    @property
    def max_transition_s(self) -> float:
        return self.default_max_transition * self.time_unit_s

    def measurement_definition(self) -> dict:
        """What decides a measured figure, for the cache key."""
        waveform = self.driver_waveform
        return {
            "thresholds": [getattr(self, name) for name in THRESHOLDS],
            "slew_derate_from_library": self.slew_derate_from_library,
            "driver_waveform": [waveform.name, waveform.slews, waveform.voltages, waveform.times],
            "vdd_v": self.vdd_v,
            "temp_c": self.temp_c,
        }


def header_text(path: Path) -> str:
    """The library group up to its first cell, closed, with the file's own line numbers."""
    try:
        text = path.read_text()
    except UnicodeDecodeError as exc:
        raise UsherError(f"garbled Liberty header {path}: not text (byte {exc.start} is not UTF-8)") from None
    match = re.search(r"^\s*cell\s*\(", text, re.M)
    head = text[: match.start()] if match else text.rstrip().rstrip("}")
    return head + "\n}\n"


def numbers(text) -> tuple:
    if isinstance(text, (list, tuple)):
        text = ",".join(str(part) for part in text)
    return tuple(float(part) for part in re.split(r"[,\s\"\\]+", str(text)) if part)


def error_line(text: str, line: int, column: int, token: str | None) -> int:
    """The line of the token that liberty-parser stopped on.

    liberty-parser reports where its tokenizer stands after the token, counting lines from 0, which is
    the next line when the token ends one, so the token is looked for backwards from there."""
    lines = text.splitlines(keepends=True)
    offset = sum(len(text_line) for text_line in lines[:line]) + column
    if token:
        found = text.rfind(token, 0, offset)
        if found >= 0:
            offset = found
    return text.count("\n", 0, offset) + 1


def parse_text(text: str, what: str):
    """liberty-parser on the text; a syntax error is one error naming what was read and its line."""
    from liberty.parser import parse_liberty

    try:
        return parse_liberty(text)
    except Exception as exc:
        line, column = getattr(exc, "line_num", None), getattr(exc, "char_num", 0)
        if isinstance(line, int):
            token = getattr(getattr(exc, "e", None), "actual", None)
            why = f"unexpected '{token}'" if token else "unexpected end of text"
            raise UsherError(f"garbled {what}, line {error_line(text, line, column or 0, token)}: {why}") from None
        first = (str(exc).strip().splitlines() or [type(exc).__name__])[0]
        raise UsherError(f"garbled {what}: {first}") from None


def parse_header(path: Path):
    return parse_text(header_text(path), f"Liberty header {path}")


class HeaderReader:
    """Attributes and groups of a parsed header; a missing or malformed one is one error naming it."""

    def __init__(self, library, path: Path):
        self.library = library
        self.path = path

    def error(self, why: str) -> UsherError:
        return UsherError(f"garbled Liberty header {self.path}: {why}")

    def text(self, name: str) -> str:
        value = self.library.get(name)
        if value is None:
            raise self.error(f"no {name}")
        return str(value).strip('"')

    def number(self, name: str) -> float:
        value = self.text(name)
        try:
            return float(value)
        except ValueError:
            raise self.error(f"{name} = {value!r} is not a number") from None

    def capacitive_load_unit(self) -> tuple:
        found = self.library.get_attributes("capacitive_load_unit")
        if not found:
            raise self.error("no capacitive_load_unit")
        value, unit = found[0]
        return float(value), str(unit).strip('"')

    def operating_conditions(self, name: str) -> dict:
        groups = [group for group in self.library.get_groups("operating_conditions")
                  if str(group.args[0]).strip('"') == name]
        if not groups:
            raise self.error(f"no operating_conditions ({name})")
        group = groups[0]
        return {"name": name, "voltage": float(group["voltage"]), "process": float(group["process"]),
                "temperature": float(group["temperature"]), "tree_type": str(group["tree_type"]).strip('"')}

    def driver_waveform(self) -> DriverWaveform:
        groups = self.library.get_groups("normalized_driver_waveform")
        if not groups:
            raise self.error("no normalized_driver_waveform")
        group = groups[0]
        slews, voltages, flat = numbers(group["index_1"]), numbers(group["index_2"]), numbers(group["values"])
        if len(flat) != len(slews) * len(voltages):
            raise self.error(f"normalized_driver_waveform has {len(flat)} values for "
                             f"{len(slews)} x {len(voltages)}")
        times = tuple(tuple(flat[i * len(voltages):(i + 1) * len(voltages)]) for i in range(len(slews)))
        return DriverWaveform(str(group["driver_waveform_name"]).strip('"'), slews, voltages, times)

    def voltage_map(self) -> tuple:
        return tuple((str(name).strip('"'), float(volts))
                     for name, volts in self.library.get_attributes("voltage_map"))


def build_header(reader: HeaderReader, path: Path) -> Header:
    operating_name = reader.text("default_operating_conditions")
    header = Header(
        path=str(path),
        library_name=str(reader.library.args[0]).strip('"'),
        time_unit=reader.text("time_unit"),
        voltage_unit=reader.text("voltage_unit"),
        current_unit=reader.text("current_unit"),
        leakage_power_unit=reader.text("leakage_power_unit"),
        pulling_resistance_unit=reader.text("pulling_resistance_unit"),
        capacitive_load_unit=reader.capacitive_load_unit(),
        nom_voltage=reader.number("nom_voltage"),
        nom_temperature=reader.number("nom_temperature"),
        nom_process=reader.number("nom_process"),
        default_operating_conditions=operating_name,
        operating_conditions=reader.operating_conditions(operating_name),
        default_max_transition=reader.number("default_max_transition"),
        **{name: reader.number(name) for name in THRESHOLDS},
        slew_derate_from_library=reader.number("slew_derate_from_library"),
        switching_power_split_model=reader.text("switching_power_split_model"),
        driver_waveform=reader.driver_waveform(),
        voltage_map=reader.voltage_map(),
    )
    # units that the writer and the measurements do not know fail here
    header.time_unit_s, header.cap_unit_f, header.leakage_unit_w
    return header


def check_ramp(header: Header, path: Path):
    waveform = header.driver_waveform
    if waveform.name != "ramp" or not waveform.is_linear_ramp():
        raise UsherError(f"Liberty header {path}: the driver waveform '{waveform.name}' is not a linear ramp, "
                         "which the deck templates drive")
    ratio = waveform.full_over_slew()
    expected = header.slew_derate_from_library / (
        (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100.0)
    if abs(ratio - expected) > 1e-5 * expected:
        raise UsherError(f"Liberty header {path}: the driver waveform's full ramp is {ratio:.6g} x slew, "
                         f"the thresholds and derate give {expected:.6g} x slew")


def read_header(path: Path) -> Header:
    path = Path(path)
    if not path.is_file():
        raise UsherError(f"Liberty header not found: {path}")
    reader = HeaderReader(parse_header(path), path)
    try:
        header = build_header(reader, path)
    except UsherError:
        raise
    except (KeyError, ValueError, IndexError, TypeError, AttributeError) as exc:
        raise reader.error(str(exc)) from None
    check_ramp(header, path)
    return header


def corner_header(kit: Kit, corner: Corner) -> Header:
    """The corner's shipped header, whose VDD and temperature must be the corner table's."""
    header = read_header(kit.lib_dir / corner.header_file)
    if abs(header.vdd_v - corner.vdd_v) > 1e-9 or abs(header.temp_c - corner.temp_c) > 1e-9:
        raise UsherError(f"corner {corner.name}: the header gives {header.vdd_v} V, {header.temp_c} C; "
                         f"the corner table gives {corner.vdd_v} V, {corner.temp_c} C")
    return header
