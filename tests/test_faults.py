"""The planted faults of tests/faults, applied to a copy of the sources."""
from __future__ import annotations

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUF8_PATCH = ROOT / "tests" / "faults" / "buf8-double-nmos-length.patch"
PORTS = {"sky130_fd_sc_hd__buf_8": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
         "sky130_fd_sc_hd__inv_2": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]}

BUF8_RAW = """\
.subckt sky130_fd_sc_hd__buf_8 VPB VNB VGND VPWR A X
X0 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65
+ l=0.15
X1 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X2 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
C0 X VGND 0.49192f
.ends
"""
INV2_RAW = """\
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
.ends
"""


def load_module(path: Path, name: str):
    # a name inside the package, so that the module's relative imports reach the installed usher_wave
    spec = importlib.util.spec_from_file_location(f"usher_wave.{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def extract_pair(tmp_path_factory):
    """The clean extract.py and the one with the buf_8 patch applied by patch -p1."""
    tree = tmp_path_factory.mktemp("tree")
    (tree / "src" / "usher_wave").mkdir(parents=True)
    shutil.copy(ROOT / "src" / "usher_wave" / "extract.py", tree / "src" / "usher_wave" / "extract.py")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(BUF8_PATCH)], cwd=tree, check=True,
                   capture_output=True)
    return (load_module(ROOT / "src" / "usher_wave" / "extract.py", "extract_clean"),
            load_module(tree / "src" / "usher_wave" / "extract.py", "extract_buf8_fault"))


def transistors(text: str) -> dict[str, str]:
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_buf8_patch_says_it_is_a_deliberate_test_bug():
    assert BUF8_PATCH.read_text().splitlines()[0].startswith("deliberate test bug:")


def test_buf8_patch_doubles_only_the_nmos_length_of_buf8(extract_pair):
    clean, faulty = extract_pair
    cell = "sky130_fd_sc_hd__buf_8"
    before = transistors(clean.clean_netlist(BUF8_RAW, cell, PORTS[cell]))
    after = transistors(faulty.clean_netlist(BUF8_RAW, cell, PORTS[cell]))

    assert before["X0"].endswith(" w=0.65 l=0.15") and before["X2"].endswith(" w=0.65 l=0.15")
    assert after["X0"] == before["X0"].replace(" l=0.15", " l=0.3")
    assert after["X2"] == before["X2"].replace(" l=0.15", " l=0.3")
    assert after["X1"] == before["X1"]


def test_buf8_patch_leaves_inv2_alone(extract_pair):
    clean, faulty = extract_pair
    cell = "sky130_fd_sc_hd__inv_2"
    assert faulty.clean_netlist(INV2_RAW, cell, PORTS[cell]) == clean.clean_netlist(INV2_RAW, cell, PORTS[cell])
    assert " l=0.15" in transistors(faulty.clean_netlist(INV2_RAW, cell, PORTS[cell]))["X0"]


def test_buf8_patch_cannot_be_applied_twice(extract_pair, tmp_path):
    (tmp_path / "src" / "usher_wave").mkdir(parents=True)
    shutil.copy(extract_pair[1].__file__, tmp_path / "src" / "usher_wave" / "extract.py")
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--dry-run", "-i", str(BUF8_PATCH)],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
