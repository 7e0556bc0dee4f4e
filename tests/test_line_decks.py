"""Line decks: the split-supply netlist, the rendered templates, the driver record, and LTRA against T."""
from __future__ import annotations

import json
import math
import re
from functools import partial

import pytest

from usher_wave.driver import stages
from usher_wave.driver.record import read_driver
from usher_wave.kit import UsherError
from usher_wave.line import decks, runs
from usher_wave.paper import Device

# pytest.approx also allows 1e-12 absolute, more than a picosecond or femtojoule figure can spare
approx = partial(pytest.approx, rel=1e-6, abs=0.0)

INV = "sky130_fd_sc_hd__inv_2"
BUF = "sky130_fd_sc_hd__buf_8"
NAND = "sky130_fd_sc_hd__nand2_4"
EBUFN = "sky130_fd_sc_hd__ebufn_2"
OUTPUT_PIN = {INV: "Y", BUF: "X"}


def device_lines(text: str) -> dict:
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


@pytest.mark.parametrize("cell", [INV, BUF])
def test_split_netlist_moves_the_output_stage_off_its_rails(extracted, cell):
    original = extracted[cell].read_text()
    split = decks.split_supply_netlist(stages.read_netlist(extracted[cell], cell))
    before, after = device_lines(original), device_lines(split)
    assert sorted(before) == sorted(after)

    # the output stage is every device with the output pin on its channel; X d g s b model
    rails = {"pfet": ("VPWR", "PU_SOURCE"), "nfet": ("VGND", "PD_SOURCE")}
    orientations = set()
    for name, words in before.items():
        if OUTPUT_PIN[cell] not in (words[1], words[3]):
            assert after[name] == words
            continue
        rail, net = rails["pfet" if "pfet" in words[5] else "nfet"]
        end = 1 if words[1] == rail else 3
        orientations.add(end)
        expected = list(words)
        expected[end] = net
        assert after[name] == expected
    # the extraction puts the rail on the drain of some fingers and on the source of others
    assert orientations == {1, 3}
    # buf_8's first stage, two fingers a side on A and a_27_47_, left as it was
    if cell == BUF:
        assert sum(OUTPUT_PIN[cell] not in (words[1], words[3]) for words in before.values()) == 6

    lines = split.splitlines()
    assert "VPU VPWR PU_SOURCE 0" in lines and "VPD PD_SOURCE VGND 0" in lines
    subckt = [line for line in original.splitlines() if line.startswith(".subckt")]
    assert [line for line in lines if line.startswith(".subckt")] == subckt
    assert sum(line.startswith("C") for line in lines) == sum(line.startswith("C") for line in original.splitlines())


@pytest.mark.parametrize("edits, side", [
    ((("X1 VGND A Y", "X1 NX A Y"), ("X2 Y A VGND", "X2 Y A NX")), "pull-down"),
    ((("X0 Y A VPWR", "X0 Y A NX"), ("X3 VPWR A Y", "X3 NX A Y")), "pull-up"),
])
def test_split_netlist_needs_the_output_stage_on_both_rails(extracted, edits, side):
    text = extracted[INV].read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    netlist = stages.parse_netlist(text, INV, "edited")
    with pytest.raises(UsherError, match=f"{INV}: the output stage has no {side} device on its rail") as caught:
        decks.split_supply_netlist(netlist)
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("cell, gate_vector", [(INV, "v(a)"), (BUF, "v(x1.a_27_47_)")])
def test_line_decks_render_every_topology(extracted, tmp_path, the_kit, tt, tt_header, cell, gate_vector):
    netlist = stages.read_netlist(extracted[cell], cell)
    line = decks.line_cell(cell, netlist)
    split = decks.write_split_netlist(netlist, tmp_path)
    assert line.gate_vector == gate_vector
    for topology in ("t", "ltra", "lumped", "rc", "rlc"):
        sections = 3 if topology in ("rc", "rlc") else None
        text = decks.line_deck(topology, the_kit, tt, tt_header, line, split, sections)
        assert "${" not in text and f".include {split.resolve()}" in text
        (saved,) = [row.split()[1:] for row in text.splitlines() if row.startswith(".save")]
        assert ("v(far)" in saved) == (topology != "lumped")
        assert gate_vector in saved and "i(v.x1.vpu)" in saved and "i(v.x1.vpd)" in saved
        # one channel current a finger: 2 + 2 on inv_2, 8 + 8 on buf_8
        assert sum(name.startswith("@m.x1.") for name in saved) == (4 if cell == INV else 16)
        if sections:
            assert ".param sections=3" in text
            assert decks.ladder_lines(topology, line.out_pin, 3) in text
    with pytest.raises(UsherError, match="line topology must be one of"):
        decks.line_deck("rcl", the_kit, tt, tt_header, line, split)
    with pytest.raises(UsherError, match="whole number from 1 to 200"):
        decks.line_deck("rc", the_kit, tt, tt_header, line, split)
    with pytest.raises(UsherError, match="the t line has no sections"):
        decks.line_deck("t", the_kit, tt, tt_header, line, split, 4)


# (cell, pin): the other input's source and level in the deck's title, and the stack nodes of the output
# stage's pull-up and pull-down
HELD_CASES = {
    (NAND, "A"): ("VHB B 0 {vdd}", ", B held at VDD", "", "a_27_47_"),
    (NAND, "B"): ("VHA A 0 {vdd}", ", A held at VDD", "", "a_27_47_"),
    (EBUFN, "A"): ("VHTE_B TE_B 0 0", ", TE_B held at 0 V", "a_320_309_", "a_392_47_"),
}


@pytest.mark.parametrize("cell, pin", list(HELD_CASES))
def test_line_decks_of_a_multi_input_output_stage_pulse_one_pin_and_hold_the_others(extracted, tmp_path, the_kit, tt,
                                                                                   tt_header, cell, pin):
    source, title, stack_up, stack_down = HELD_CASES[(cell, pin)]
    netlist = stages.read_netlist(extracted[cell], cell)
    stage = stages.output_stage(stages.find_stages(netlist))
    on_rails = {f"@m.x1.{d.name.lower()}.m{d.model.lower()}[id]" for d in stage.devices
                if {"VPWR", "VGND"} & {d.source, d.drain}}
    line = decks.line_cell(cell, netlist, pin)
    assert (line.in_pin, line.held_title, line.stack_up, line.stack_down) == (pin, title, stack_up, stack_down)
    split = decks.write_split_netlist(netlist, tmp_path)
    for topology in ("t", "ltra", "lumped", "rc", "rlc"):
        sections = 3 if topology in ("rc", "rlc") else None
        text = decks.line_deck(topology, the_kit, tt, tt_header, line, split, sections)
        lines = text.splitlines()
        assert "${" not in text and f"input {pin} pulsed{title}," in lines[0]
        assert source in lines and sum(row.startswith("VH") for row in lines) == 1
        assert any(row.startswith(f"VIN {pin} 0 PULSE(") for row in lines)
        (saved,) = [row.split()[1:] for row in lines if row.startswith(".save")]
        # every finger of the output stage on a rail, and the stack node of each stacked network
        assert on_rails <= set(saved)
        for node in (stack_up, stack_down):
            assert (f"v(x1.{node.lower()})" in saved) is bool(node)
    # the first input of the first arc by default
    assert decks.line_cell(cell, netlist).in_pin == "A"


RISE = {"pc_w_over_l_a_per_v_alpha": 3.0e-4, "vt_v": 0.87, "alpha": 1.41, "pv": 0.71, "w_um": 2.0,
        "i_final_a": 2.7e-4, "s_a_per_um": 1.35e-4}
FALL = {"pc_w_over_l_a_per_v_alpha": 5.7e-4, "vt_v": 0.76, "alpha": 1.18, "pv": 0.51, "w_um": 1.3,
        "i_final_a": 5.9e-4, "s_a_per_um": 4.5e-4}


def driver_record() -> dict:
    return {"cell": INV, "corner": "tt", "vdd_v": 1.8, "default_pin": "A",
            "pins": {"A": {"edges": {"rise": dict(RISE), "fall": dict(FALL)}}}}


def edges(record: dict, pin: str = "A") -> dict:
    return record["pins"][pin]["edges"]


def write_record(out_dir, content) -> None:
    path = out_dir / "drivers" / "tt" / f"{INV}.json"
    path.parent.mkdir(parents=True)
    if isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(content if isinstance(content, str) else json.dumps(content))


def test_a_driver_record_reads_back_with_the_pull_up_on_the_rise(tmp_path):
    write_record(tmp_path, driver_record())
    fit = read_driver(tmp_path, "tt", INV)
    assert fit.pull_up == Device(3.0e-4, 0.87, 1.41, 0.71, 2.0)
    assert fit.pull_down == Device(5.7e-4, 0.76, 1.18, 0.51, 1.3)
    assert (fit.s_p, fit.s_n, fit.i_final_p, fit.i_final_n) == (1.35e-4, 4.5e-4, 2.7e-4, 5.9e-4)
    assert (fit.vt_p, fit.vt_n, fit.vdd_v) == (0.87, 0.76, 1.8)
    assert fit.pin == "A"


def test_a_driver_record_of_two_pins_reads_the_default_pin_or_the_one_asked_for(tmp_path):
    record = driver_record()
    record["pins"]["B"] = {"edges": {"rise": dict(RISE, w_um=4.0), "fall": dict(FALL, w_um=2.6)}}
    record["default_pin"] = "B"
    write_record(tmp_path, record)
    default, first = read_driver(tmp_path, "tt", INV), read_driver(tmp_path, "tt", INV, "A")
    assert (default.pin, default.pull_up.w_um, default.pull_down.w_um) == ("B", 4.0, 2.6)
    assert (first.pin, first.pull_up.w_um, first.pull_down.w_um) == ("A", 2.0, 1.3)


def edited_record(edit):
    record = driver_record()
    edit(record)
    return record


@pytest.mark.parametrize("content, why", [
    (None, f"run `usher-wave fit-driver {INV} --corner tt` first"),
    ('{"cell": ', "is not JSON"),
    (b'{"cell": "\xff"}', "is not JSON"),
    ("[1, 2]", "is not a JSON object"),
    (edited_record(lambda r: r.update(cell=BUF)), f"is for '{BUF}' at 'tt', not {INV} at tt"),
    (edited_record(lambda r: r.update(corner="ss")), "at 'ss', not"),
    (edited_record(lambda r: r.pop("pins")), "has no 'pins'; rerun fit-driver"),
    (edited_record(lambda r: r.update(pins={})), "has no 'pins'; rerun fit-driver"),
    (edited_record(lambda r: r.update(default_pin="B")), "has no fit of pin 'B' (pins A)"),
    (edited_record(lambda r: r["pins"].update(A=[1, 2])), "has no fit of pin 'A' (pins A)"),
    (edited_record(lambda r: r["pins"]["A"].pop("edges")), "has no 'edges' with 'rise' and 'fall'"),
    (edited_record(lambda r: edges(r).pop("fall")), "has no 'edges' with 'rise' and 'fall'"),
    (edited_record(lambda r: r.pop("vdd_v")), "'vdd_v' is None, not a positive number"),
    (edited_record(lambda r: edges(r)["rise"].pop("vt_v")), "rise: 'vt_v' is None, not a positive number"),
    (edited_record(lambda r: edges(r)["fall"].update(alpha=0)), "fall: 'alpha' is 0, not"),
    (edited_record(lambda r: edges(r)["rise"].update(pv=-0.7)), "rise: 'pv' is -0.7, not"),
    (edited_record(lambda r: edges(r)["fall"].update(w_um="1.3")), "fall: 'w_um' is '1.3', not"),
    (edited_record(lambda r: edges(r)["rise"].update(s_a_per_um=math.nan)), "rise: 's_a_per_um' is nan, not"),
    (edited_record(lambda r: edges(r)["fall"].update(i_final_a=True)), "fall: 'i_final_a' is True, not"),
])
def test_a_missing_or_garbled_driver_record_fails_with_one_line(tmp_path, content, why):
    if content is not None:
        write_record(tmp_path, content)
    with pytest.raises(UsherError, match=re.escape(why)) as caught:
        read_driver(tmp_path, "tt", INV)
    assert "\n" not in str(caught.value)


def test_ltra_line_against_the_t_line(extracted, tmp_path):
    netlist = stages.read_netlist(extracted[INV], INV)
    line = decks.line_cell(INV, netlist)
    split = decks.write_split_netlist(netlist, tmp_path / "netlists")
    l_nh_per_mm, c_ff_per_mm, length_mm = 160.0, 62.5, 1.0
    # sqrt(160 nH / 62.5 fF) = sqrt(2.56e6) = 1600 ohm, sqrt(160 nH x 62.5 fF) = sqrt(1e-20) s = 100 ps
    z0_ohm = math.sqrt(l_nh_per_mm * 1e-9 / (c_ff_per_mm * 1e-15))
    td_s = math.sqrt(l_nh_per_mm * 1e-9 * c_ff_per_mm * 1e-15) * length_mm
    assert (z0_ohm, td_s) == (approx(1600.0), approx(100e-12))

    common = {"slew_ps": 20.0, "c_rx_ff": 2.0, "t0_s": td_s, "t_hold_ps": 3000.0}
    t_point = {"z0_ohm": z0_ohm, "td_ps": td_s * 1e12, **common}
    ltra_point = {"l_nh_per_mm": l_nh_per_mm, "c_ff_per_mm": c_ff_per_mm, "length_mm": length_mm, **common}
    tasks = [runs.task("sky130A", "tt", line, "t", split, tmp_path / "t", [t_point]),
             runs.task("sky130A", "tt", line, "ltra", split, tmp_path / "ltra", [ltra_point])]
    t_run, ltra_run = runs.run_tasks(tasks, 2, tmp_path)

    for out_edge in ("rise", "fall"):
        t_edge = t_run["results"][0]["edges"][out_edge]
        ltra_edge = ltra_run["results"][0]["edges"][out_edge]
        assert ltra_edge["delay_s"] == approx(t_edge["delay_s"], rel=0.01)
        assert ltra_edge["far_transition_s"] == approx(t_edge["far_transition_s"], rel=0.01)
        assert len(t_edge["near_samples_v"]) >= 3
        assert ltra_edge["near_samples_v"] == approx(t_edge["near_samples_v"], abs=5e-3)
