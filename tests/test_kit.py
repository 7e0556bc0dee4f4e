"""The kit, its corners and the shipped Liberty header (kit.py)."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from usher_wave import header as liberty_header
from usher_wave import kit
from usher_wave.header import DriverWaveform
from usher_wave.kit import Corner, UsherError

INV2 = "sky130_fd_sc_hd__inv_2"


@pytest.fixture(scope="module")
def shipped_head(the_kit, tt) -> str:
    """The library group of the kit's shipped tt Liberty up to its first cell (not closed)."""
    text = (the_kit.lib_dir / tt.header_file).read_text()
    return text[: re.search(r"^\s*cell\s*\(", text, re.M).start()]


def write_copy(tmp_path: Path, head: str, old: str | None = None, new: str = "") -> Path:
    """A copy of the shipped header, closed, with `old` replaced by `new` (old must be there)."""
    if old is not None:
        assert head.count(old) == 1, f"{old!r} is not once in the shipped header"
        head = head.replace(old, new)
    path = tmp_path / "header.lib"
    path.write_text(head + "}\n")
    return path


def test_shipped_tt_header(tt_header):
    h = tt_header
    assert h.nom_voltage == 1.8 and h.vdd_v == 1.8
    assert h.nom_temperature == 25.0 and h.temp_c == 25.0
    assert h.time_unit == "1ns" and h.time_unit_s == pytest.approx(1e-9, rel=1e-12)
    assert h.capacitive_load_unit == (1.0, "pf") and h.cap_unit_f == pytest.approx(1e-12, rel=1e-12)
    assert h.leakage_unit_w == pytest.approx(1e-9, rel=1e-12)
    assert (h.input_threshold_pct_rise, h.input_threshold_pct_fall) == (50.0, 50.0)
    assert (h.output_threshold_pct_rise, h.output_threshold_pct_fall) == (50.0, 50.0)
    assert (h.slew_lower_threshold_pct_rise, h.slew_lower_threshold_pct_fall) == (20.0, 20.0)
    assert (h.slew_upper_threshold_pct_rise, h.slew_upper_threshold_pct_fall) == (80.0, 80.0)
    assert h.slew_derate_from_library == 1.0
    assert h.switching_power_split_model == "true"
    assert h.default_max_transition == 1.5 and h.max_transition_s == pytest.approx(1.5e-9, rel=1e-12)
    # the full 0-100 % ramp of a slew measured 20-80 %: 1 / 0.6, from the thresholds and the waveform
    assert h.ramp_s(1.0) == pytest.approx(1 / 0.6, rel=1e-12)
    assert h.driver_waveform.full_over_slew() == pytest.approx(1 / 0.6, rel=1e-6)
    assert h.driver_waveform.name == "ramp" and h.driver_waveform.is_linear_ramp()


def test_clean_copy_reads_like_the_shipped_file(tmp_path, shipped_head, tt_header):
    copy = liberty_header.read_header(write_copy(tmp_path, shipped_head))
    assert copy.measurement_definition() == tt_header.measurement_definition()


@pytest.mark.parametrize("old,new", [
    ("tree_type : \"balanced_tree\";\n    }", "tree_type : \"balanced_tree\";\n"),  # a brace removed
    ("    slew_derate_from_library : 1.0000000000;\n", ""),  # a missing attribute
    ("input_threshold_pct_rise : 50.000000000", "input_threshold_pct_rise : fifty"),  # not a number
    ("slew_upper_threshold_pct_fall :  80.00000000", 'slew_upper_threshold_pct_fall : "8O"'),
    ('capacitive_load_unit(1.0000000000, "pf");', ""),
    ('capacitive_load_unit(1.0000000000, "pf");', 'capacitive_load_unit(1.0000000000, "xf");'),
    ('time_unit : "1ns";', 'time_unit : "1 nanosecond";'),
    ('"0.0000000000, 0.0083333333, 0.0166666670"', '"0.0000000000, 0.0083333333"'),  # a short row
], ids=["brace", "missing", "nonnumber", "nonnumber-quoted", "no-cap-unit", "bad-cap-unit", "bad-time-unit",
        "waveform-row"])
def test_garbled_copy_raises(tmp_path, shipped_head, old, new):
    with pytest.raises(UsherError, match="garbled") as err:
        liberty_header.read_header(write_copy(tmp_path, shipped_head, old, new))
    assert "\n" not in str(err.value)


@pytest.mark.parametrize("line", [2, 30, 45])
def test_garbage_is_reported_on_its_own_line(tmp_path, shipped_head, line):
    lines = shipped_head.splitlines()
    lines[line - 1] = "    garbage here"
    path = tmp_path / "header.lib"
    path.write_text("\n".join(lines) + "\n}\n")
    with pytest.raises(UsherError, match=rf"header.lib, line {line}: unexpected 'here'$"):
        liberty_header.read_header(path)


def test_header_that_is_not_text_raises(tmp_path, shipped_head):
    path = tmp_path / "header.lib"
    path.write_bytes(shipped_head.encode()[:200] + b"\xff\xfe\x00" + shipped_head.encode()[200:] + b"}\n")
    with pytest.raises(UsherError, match="header.lib: not text"):
        liberty_header.read_header(path)


def test_header_cut_short_or_empty_raises(tmp_path, shipped_head):
    cut = tmp_path / "cut.lib"
    cut.write_text(shipped_head[: len(shipped_head) // 2])
    with pytest.raises(UsherError, match="garbled"):
        liberty_header.read_header(cut)
    empty = tmp_path / "empty.lib"
    empty.write_text("")
    with pytest.raises(UsherError, match="garbled"):
        liberty_header.read_header(empty)
    with pytest.raises(UsherError, match="not found"):
        liberty_header.read_header(tmp_path / "absent.lib")


def test_driver_waveform_not_a_ramp_raises(tmp_path, shipped_head):
    path = write_copy(tmp_path, shipped_head, 'index_2("0.0000000000, 0.5000000000, 1.0000000000");',
                      'index_2("0.0000000000, 0.4000000000, 1.0000000000");')
    with pytest.raises(UsherError, match="not a linear ramp"):
        liberty_header.read_header(path)


def test_derate_that_disagrees_with_the_waveform_raises(tmp_path, shipped_head):
    path = write_copy(tmp_path, shipped_head, "slew_derate_from_library : 1.0000000000",
                      "slew_derate_from_library : 0.5000000000")
    with pytest.raises(UsherError, match="full ramp"):
        liberty_header.read_header(path)


def test_full_over_slew_rows_just_inside_and_just_past_the_limit():
    def waveform(scale):
        return DriverWaveform("ramp", (1.0, 2.0), (0.0, 0.5, 1.0),
                              ((0.0, 0.5 / 0.6, 1 / 0.6), (0.0, 1 / 0.6 * scale, 2 / 0.6 * scale)))

    assert waveform(1 + 0.5e-5).full_over_slew() == pytest.approx(1 / 0.6, rel=1e-5)
    with pytest.raises(UsherError, match="differs between rows"):
        waveform(1 + 2e-5).full_over_slew()
    with pytest.raises(UsherError, match="differs between rows"):
        waveform(1 - 2e-5).full_over_slew()


def test_unknown_kit_names_the_kits_here():
    with pytest.raises(UsherError, match="unknown kit 'nokit'") as err:
        kit.get_kit("nokit")
    for name in kit.KITS:
        assert name in str(err.value)


def test_kit_without_pdk_root_or_files_raises(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(UsherError, match="PDK_ROOT"):
        kit.get_kit()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(UsherError, match="not found"):
        kit.get_kit()


def test_unknown_cell_lists_the_known_cells():
    with pytest.raises(UsherError, match="unknown cell 'sky130_fd_sc_hd__inv_3'") as err:
        kit.check_cells([INV2, "sky130_fd_sc_hd__inv_3"])
    for cell in kit.SPEC_CELLS:
        assert cell in str(err.value)


def test_unknown_corner_raises():
    with pytest.raises(UsherError, match="unknown corner 'ff'"):
        kit.get_corner("ff")
    with pytest.raises(UsherError, match="unknown corner .nocorner."):
        kit.get_corner("nocorner")
    assert kit.get_corner("tt").vdd_v == 1.8


def test_corner_table_that_disagrees_with_the_header_raises(monkeypatch, the_kit, tt, tt_header):
    monkeypatch.setattr(liberty_header, "read_header", lambda path: tt_header)
    ok = Corner("tt", "tt", tt.header_file, 1.8 + 0.5e-9, 25.0 - 0.5e-9)
    assert liberty_header.corner_header(the_kit, ok) is tt_header
    for bad in (Corner("tt", "tt", tt.header_file, 1.8 + 2e-9, 25.0),
                Corner("tt", "tt", tt.header_file, 1.8 - 2e-9, 25.0),
                Corner("tt", "tt", tt.header_file, 1.8, 25.0 + 2e-9)):
        with pytest.raises(UsherError, match="corner tt: the header gives 1.8 V, 25.0 C"):
            liberty_header.corner_header(the_kit, bad)


def test_read_cells_file(tmp_path):
    good = tmp_path / "cells.txt"
    good.write_text(f"# the cells\n{INV2}  # an inverter\n\nsky130_fd_sc_hd__buf_8\n")
    assert kit.read_cells_file(good) == [INV2, "sky130_fd_sc_hd__buf_8"]
    with pytest.raises(UsherError, match="cell list not found"):
        kit.read_cells_file(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(UsherError, match="names no cell"):
        kit.read_cells_file(empty)
    comments = tmp_path / "comments.txt"
    comments.write_text("# nothing here\n   \n")
    with pytest.raises(UsherError, match="names no cell"):
        kit.read_cells_file(comments)


def test_kit_ports_and_area(the_kit):
    assert kit.kit_ports(the_kit, INV2) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert kit.kit_area_um2(the_kit, INV2) == pytest.approx(1.38 * 2.72, abs=1e-9)
    with pytest.raises(UsherError, match="not in the kit SPICE"):
        kit.kit_ports(the_kit, "sky130_fd_sc_hd__inv_3000")
    with pytest.raises(UsherError, match="not in the kit LEF"):
        kit.kit_area_um2(the_kit, "sky130_fd_sc_hd__inv_3000")
