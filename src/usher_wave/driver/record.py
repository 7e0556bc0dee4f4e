"""A driver fit that `fit-driver` wrote, read back for the paper's closed forms."""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

from ..kit import UsherError
from ..paper import Device

EDGE_KEYS = ("pc_w_over_l_a_per_v_alpha", "vt_v", "alpha", "pv", "w_um", "i_final_a", "s_a_per_um")


@dataclass(frozen=True)
class DriverFit:
    cell: str
    corner: str
    vdd_v: float
    pull_up: Device
    pull_down: Device
    s_p: float
    s_n: float
    i_final_p: float
    i_final_n: float
    path: str
    pin: str = "A"

    @property
    def vt_p(self) -> float:
        return self.pull_up.vt_v

    @property
    def vt_n(self) -> float:
        return self.pull_down.vt_v


def driver_path(out_dir: Path, corner: str, cell: str) -> Path:
    return Path(out_dir) / "drivers" / corner / f"{cell}.json"


def number(record: dict, key: str, where: str) -> float:
    value = record.get(key) if isinstance(record, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise UsherError(f"driver fit {where}: '{key}' is {value!r}, not a positive number; rerun fit-driver")
    return float(value)


def read_driver(out_dir: Path, corner: str, cell: str, pin: str | None = None) -> DriverFit:
    """The fit of one input pin (by default the cell's first) in OUT/drivers/CORNER/CELL.json; a missing or
    garbled file fails with one line."""
    path = driver_path(out_dir, corner, cell)
    if not path.is_file():
        raise UsherError(f"no driver fit for {cell} at {corner} ({path}); run `usher-wave fit-driver {cell} "
                         f"--corner {corner}` first")
    try:
        record = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise UsherError(f"driver fit {path} is not JSON ({exc}); rerun fit-driver") from None
    if not isinstance(record, dict):
        raise UsherError(f"driver fit {path} is not a JSON object; rerun fit-driver")
    if record.get("cell") != cell or record.get("corner") != corner:
        raise UsherError(f"driver fit {path} is for {record.get('cell')!r} at {record.get('corner')!r}, "
                         f"not {cell} at {corner}")
    pins = record.get("pins")
    if not isinstance(pins, dict) or not pins:
        raise UsherError(f"driver fit {path} has no 'pins'; rerun fit-driver")
    pin = record.get("default_pin") if pin is None else pin
    if pin not in pins or not isinstance(pins[pin], dict):
        raise UsherError(f"driver fit {path} has no fit of pin {pin!r} (pins {', '.join(map(str, pins))})")
    edges = pins[pin].get("edges")
    if not isinstance(edges, dict) or not all(edge in edges for edge in ("rise", "fall")):
        raise UsherError(f"driver fit {path} has no 'edges' with 'rise' and 'fall'; rerun fit-driver")
    values = {edge: {key: number(edges[edge], key, f"{path} {edge}") for key in EDGE_KEYS}
              for edge in ("rise", "fall")}

    def device(edge):
        value = values[edge]
        return Device(value["pc_w_over_l_a_per_v_alpha"], value["vt_v"], value["alpha"], value["pv"], value["w_um"])

    return DriverFit(cell, corner, number(record, "vdd_v", str(path)), device("rise"), device("fall"),
                     values["rise"]["s_a_per_um"], values["fall"]["s_a_per_um"], values["rise"]["i_final_a"],
                     values["fall"]["i_final_a"], str(path), pin)
