"""Process kits, corners and cells."""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path


class UsherError(Exception):
    """A bad input or a failed run: one clear line, and nothing half written."""


# paths below $PDK_ROOT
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
    name: str
    model_section: str
    header_file: str
    vdd_v: float
    temp_c: float


# VDD and temperature are repeated so that corner_header catches a header that disagrees
CORNERS = {
    "tt": Corner("tt", "tt", "sky130_fd_sc_hd__tt_025C_1v80.lib", 1.8, 25.0),
}
PLANNED_CORNERS = {"ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}

# cells.txt; their arcs are in cells.CELL_DEFS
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
    paths = {key: root / value for key, value in entry.items() if key != "library"}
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
    """The cells named, each one of the specification's."""
    for cell in cells:
        if cell not in SPEC_CELLS:
            raise UsherError(f"unknown cell '{cell}'; known cells: {', '.join(SPEC_CELLS)}")
    return list(cells)


def kit_cells(kit: Kit) -> list[str]:
    """Every cell of the kit's SPICE, in its order."""
    return re.findall(r"^\.subckt\s+(\S+)", kit.spice.read_text(), re.M | re.I)


def check_kit_cells(kit: Kit, cells) -> list[str]:
    """The cells named, each a cell of the kit's library."""
    known = set(kit_cells(kit))
    for cell in cells:
        if cell not in known:
            raise UsherError(f"unknown cell '{cell}': not a cell of {kit.library} in the kit SPICE {kit.spice}")
    return list(cells)


def read_cells_file(path: Path) -> list[str]:
    path = Path(path)
    if path.is_dir():
        raise UsherError(f"cell list {path} is a directory, not a file of cell names")
    if not path.is_file():
        raise UsherError(f"cell list not found: {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError as exc:
        raise UsherError(f"cell list {path} is not text (byte {exc.start} is not UTF-8)") from None
    if "\0" in text:
        raise UsherError(f"cell list {path} is not text (it holds a NUL byte)")
    first_line = {}
    names = []
    for number, line in enumerate(text.splitlines(), 1):
        name = line.split("#", 1)[0].strip()
        if not name:
            continue
        if name in first_line:
            raise UsherError(f"cell list {path} names {name} twice, on lines {first_line[name]} and {number}")
        first_line[name] = number
        names.append(name)
    if not names:
        raise UsherError(f"cell list {path} names no cell")
    return check_cells(names)


def kit_ports(kit: Kit, cell: str) -> list[str]:
    """The cell's ports in the kit SPICE order."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", kit.spice.read_text(), re.M | re.I)
    if not match:
        raise UsherError(f"cell {cell} is not in the kit SPICE {kit.spice}")
    return match.group(1).split()


def kit_area_um2(kit: Kit, cell: str) -> float:
    """The cell's area from SIZE W BY H in the kit LEF."""
    text = kit.lef.read_text()
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}", text, re.M | re.S)
    if not match:
        raise UsherError(f"cell {cell} is not in the kit LEF {kit.lef}")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match.group(1))
    if not size:
        raise UsherError(f"cell {cell} has no SIZE in the kit LEF {kit.lef}")
    return round(float(size.group(1)) * float(size.group(2)), 6)
