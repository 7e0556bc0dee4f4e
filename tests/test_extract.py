"""Magic extraction (C only) and the netlist clean-up (extract.py)."""
from __future__ import annotations

import re
import subprocess

import pytest

from conftest import CASES
from usher_wave import extract
from usher_wave.extract import clean_netlist
from usher_wave.kit import UsherError

BUF8 = "sky130_fd_sc_hd__buf_8"
KIT_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]


@pytest.fixture(scope="module")
def raw() -> str:
    return (CASES / "raw_two_stage.spice").read_text()


def test_ports_in_kit_order_and_hash_replaced(raw):
    text = clean_netlist(raw, BUF8, KIT_PORTS)
    lines = text.splitlines()
    assert lines[0].startswith(f"* {BUF8}: extracted by usher-wave")
    assert lines[1] == f".subckt {BUF8} A VGND VNB VPB VPWR X"
    assert "#" not in text
    # the continuation line is joined to its transistor, which keeps every parameter
    assert ("X1 VPWR a_27_47_ X VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15"
            in lines)
    assert len([line for line in lines if line.startswith("X")]) == 4
    assert sorted(line.split()[-1] for line in lines if line.startswith("C")) == sorted(
        ["0.49192f", "0.27037f", "0.37115f", "0.09948f"])
    assert lines[-1] == ".ends"


def test_capacitor_order_does_not_change_the_netlist(raw):
    lines = raw.splitlines()
    capacitors = [i for i, line in enumerate(lines) if line.startswith("C")]
    shuffled = list(lines)
    for k, (i, j) in enumerate(zip(capacitors, reversed(capacitors))):  # reversed, named C0, C1, ... again
        shuffled[i] = f"C{k} " + lines[j].split(None, 1)[1]
    assert "\n".join(shuffled) != raw
    assert clean_netlist("\n".join(shuffled), BUF8, KIT_PORTS) == clean_netlist(raw, BUF8, KIT_PORTS)


def test_capacitor_orientation_does_not_change_the_netlist(raw):
    swapped = raw.replace("C1 a_27_47# VPB 0.27037f", "C1 VPB a_27_47# 0.27037f").replace(
        "C0 X VGND 0.49192f", "C0 VGND X 0.49192f $ **FLOATING")
    cleaned = clean_netlist(swapped, BUF8, KIT_PORTS)
    assert [line for line in cleaned.splitlines() if line.endswith("VGND X 0.49192f $ **FLOATING")]
    assert cleaned.replace(" $ **FLOATING", "") == clean_netlist(raw, BUF8, KIT_PORTS)


@pytest.mark.parametrize("line", ["C3 A VPB", "C3 A VPB 0.09948f 2", "C3 A"])
def test_capacitor_that_is_not_two_nodes_and_a_value_raises(raw, line):
    with pytest.raises(UsherError, match="capacitor"):
        clean_netlist(raw.replace("C3 A VPB 0.09948f", line), BUF8, KIT_PORTS)


def test_missing_port_raises(raw):
    with pytest.raises(UsherError, match="gave ports"):
        clean_netlist(raw.replace("+ VPWR A X", "+ VPWR A"), BUF8, KIT_PORTS)
    with pytest.raises(UsherError, match="gave ports"):
        clean_netlist(raw, BUF8, KIT_PORTS + ["TE_B"])


def test_cut_off_netlist_raises(raw):
    with pytest.raises(UsherError, match="no .ends"):
        clean_netlist(raw.replace(".ends\n", ""), BUF8, KIT_PORTS)
    with pytest.raises(UsherError, match="no .ends"):
        clean_netlist(raw[: raw.index("C1 ")], BUF8, KIT_PORTS)
    with pytest.raises(UsherError, match="no .subckt"):
        clean_netlist(raw[: raw.index(".subckt")], BUF8, KIT_PORTS)
    with pytest.raises(UsherError, match="no .subckt"):
        clean_netlist("", BUF8, KIT_PORTS)


def test_no_transistor_raises(raw):
    no_x = "\n".join(line for line in raw.splitlines() if not line.startswith(("X", "+ as")))
    with pytest.raises(UsherError, match="no transistor"):
        clean_netlist(no_x, BUF8, KIT_PORTS)


def test_other_subcircuit_or_garbled_capacitor_raises(raw):
    with pytest.raises(UsherError, match="gave subcircuit sky130_fd_sc_hd__buf_4"):
        clean_netlist(raw.replace(f".subckt {BUF8}", ".subckt sky130_fd_sc_hd__buf_4"), BUF8, KIT_PORTS)
    with pytest.raises(UsherError, match="capacitor with no nodes"):
        clean_netlist(raw.replace("C3 A VPB 0.09948f", "C3"), BUF8, KIT_PORTS)


def test_magic_extraction_of_inv2(inv2_extracted):
    """The real extraction (fixture inv2_extracted: one Magic session, into a temporary folder)."""
    text = inv2_extracted.read_text()
    subckt = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert subckt == [".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y"]
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 4
    models = sorted(d[5] for d in devices)
    assert models == ["sky130_fd_pr__nfet_01v8"] * 2 + ["sky130_fd_pr__pfet_01v8_hvt"] * 2
    assert all(re.search(r"\bad=\S+ pd=\S+ as=\S+ ps=\S+", " ".join(d)) for d in devices)
    assert len([line for line in text.splitlines() if line.startswith("C")]) > 0
    assert text.rstrip().endswith(".ends")
    assert not list(inv2_extracted.parent.glob("*.tmp")) and not list(inv2_extracted.parent.glob("extract-*"))


def _previous_netlist(tmp_path):
    out = tmp_path / "extracted"
    out.mkdir()
    (out / "sky130_fd_sc_hd__inv_2.spice").write_text("* the last good netlist\n")
    return out


def _untouched(out):
    assert sorted(p.name for p in out.iterdir()) == ["sky130_fd_sc_hd__inv_2.spice"]
    assert (out / "sky130_fd_sc_hd__inv_2.spice").read_text() == "* the last good netlist\n"


def test_magic_missing_raises(the_kit, tmp_path, monkeypatch):
    out = _previous_netlist(tmp_path)
    monkeypatch.setattr(extract.shutil, "which", lambda name: None)
    with pytest.raises(UsherError, match="magic is not on PATH"):
        extract.extract_cells(the_kit, ["sky130_fd_sc_hd__inv_2"], out)
    _untouched(out)


def test_magic_time_out_raises(the_kit, tmp_path, monkeypatch):
    out = _previous_netlist(tmp_path)

    def hang(command, **options):
        raise subprocess.TimeoutExpired(command, options.get("timeout"))

    monkeypatch.setattr(extract.subprocess, "run", hang)
    with pytest.raises(UsherError, match="timed out"):
        extract.extract_cells(the_kit, ["sky130_fd_sc_hd__inv_2"], out)
    _untouched(out)


def test_magic_that_writes_nothing_raises(the_kit, tmp_path, monkeypatch):
    out = _previous_netlist(tmp_path)
    monkeypatch.setattr(extract.subprocess, "run",
                        lambda command, **options: subprocess.CompletedProcess(command, 1, "Magic crashed\n", ""))
    with pytest.raises(UsherError, match="extraction of sky130_fd_sc_hd__inv_2 failed .*Magic crashed"):
        extract.extract_cells(the_kit, ["sky130_fd_sc_hd__inv_2"], out)
    _untouched(out)


def test_a_cell_extracts_to_the_same_bytes_in_any_company(the_kit, inv2_extracted, tmp_path):
    """inv_2 alone and after buf_8, against the shared extraction of inv_2 with buf_8, nand2_4 and ebufn_2."""
    alone = extract.extract_cells(the_kit, ["sky130_fd_sc_hd__inv_2"], tmp_path / "alone")
    after = extract.extract_cells(the_kit, [BUF8, "sky130_fd_sc_hd__inv_2"], tmp_path / "after")
    expected = inv2_extracted.read_bytes()
    assert alone["sky130_fd_sc_hd__inv_2"].read_bytes() == expected
    assert after["sky130_fd_sc_hd__inv_2"].read_bytes() == expected


def test_a_cell_named_twice_is_refused_before_magic(the_kit, tmp_path, monkeypatch):
    out = _previous_netlist(tmp_path)
    monkeypatch.setattr(extract.subprocess, "run", lambda *args, **options: pytest.fail("Magic ran"))
    with pytest.raises(UsherError, match="sky130_fd_sc_hd__inv_2 is named twice"):
        extract.extract_cells(the_kit, ["sky130_fd_sc_hd__inv_2", BUF8, "sky130_fd_sc_hd__inv_2"], out)
    _untouched(out)
