"""The STA flow: Yosys maps the design onto the written library, the SPEF of its long nets, and OpenSTA's
report_power against the tables worked by hand."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from usher_wave.extract import extract_cells
from usher_wave.kit import DEFAULT_KIT, UsherError
from usher_wave.sta import design as _design
from usher_wave.sta import power, spef, synthesis
from usher_wave.sta.command import sta_command
from usher_wave.sta.library import read_library
from usher_wave.sta.netlist import read_netlist

ROOT = Path(__file__).parent.parent
COMMITTED = ROOT / "lib" / "tt" / "usher_wave__tt.lib"
DESIGN = Path(__file__).parent / "cases" / "designs" / "line_drivers"
WRITTEN_CELLS = {"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__clkinv_8",
                 "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__nand2_4", "sky130_fd_sc_hd__ebufn_2"}


def cut_library(text: str, cells: set[str]) -> str:
    """The library with only the named cells, each cell group cut out by its braces."""
    kept, position = [], 0
    for match in re.finditer(r'^\s*cell \("(\S+)"\) \{', text, re.M):
        if match.start() < position:
            continue
        depth, end = 0, match.end() - 1
        for end in range(match.end() - 1, len(text)):
            depth += {"{": 1, "}": -1}.get(text[end], 0)
            if depth == 0:
                break
        kept.append(text[position:match.start()])
        if match.group(1) in cells:
            kept.append(text[match.start():end + 1])
        position = end + 1
    return "".join(kept) + text[position:]


LINE_DRIVERS = ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkinv_8",
                "sky130_fd_sc_hd__ebufn_2"]


@pytest.fixture(scope="module")
def extracted_drivers(the_kit, tmp_path_factory) -> Path:
    """The line drivers' extracted netlists in an output folder of their own, which the flow runs copy."""
    out = tmp_path_factory.mktemp("drivers")
    extract_cells(the_kit, LINE_DRIVERS, out / "extracted")
    return out / "extracted"


def out_folder(path: Path, extracted: Path) -> Path:
    shutil.copytree(extracted, path / "extracted")
    return path


@pytest.fixture(scope="module")
def flow(tmp_path_factory, extracted_drivers):
    out = out_folder(tmp_path_factory.mktemp("sta"), extracted_drivers)
    messages = []
    result = sta_command(DEFAULT_KIT, DESIGN, "tt", out, messages.append, liberty=COMMITTED, jobs=2)
    return out, result, messages


def test_every_written_cell_is_mapped(flow):
    out, result, messages = flow
    assert set(result["counts"]) == WRITTEN_CELLS
    assert all(count >= 1 for count in result["counts"].values())
    # the core is mapped by abc onto nand2_4 and inverters
    assert result["counts"]["sky130_fd_sc_hd__nand2_4"] > 10
    assert result["counts"]["sky130_fd_sc_hd__ebufn_2"] == 2


def test_report_power_against_the_tables_by_hand(flow):
    out, result, messages = flow
    checked = result["hand_check"]
    assert checked["instance"] == "u_drive_buf8"
    # the slews that inputs.csv sets on in_buf8 (20 ps rising, 300 ps falling) and the load T0/Z0 plus the receiver
    assert checked["points"]["rise"]["slew"] == pytest.approx(0.020)
    assert checked["points"]["fall"]["slew"] == pytest.approx(0.300)
    assert checked["points"]["rise"]["load"] == pytest.approx(0.804701, abs=1e-6)
    # activity 0.2 a 10 ns clock period: 2e7 toggles a second
    assert checked["toggles_per_s"] == pytest.approx(2e7)
    assert checked["report_power_w"] == pytest.approx(checked["hand_w"], rel=1e-4)
    assert abs(checked["swapped_w"] / checked["hand_w"] - 1) > 5e-3


def test_buf8_internal_power_worked_by_hand(flow):
    out, result, messages = flow
    # buf_8's A->X internal_power in lib/tt/usher_wave__tt.lib, load 0.804701 pF between 0.43168 and 1.134
    # (w = 0.373021 / 0.70232 = 0.531127)
    # rise_power at 0.02 ns, between 0.005 and 0.068284 (u = 0.015 / 0.063284 = 0.237027), entries
    # 0.7508226, 1.888792 (0.005 ns) and 0.7491669, 1.887 (0.068284 ns): 1.354819 pJ
    # fall_power at 0.3 ns, between 0.28418 and 0.45711 (u = 0.01582 / 0.17293 = 0.091482), entries
    # -0.6273509, -1.763738 (0.28418 ns) and -0.6273848, -1.763949 (0.45711 ns): -1.230928 pJ
    # a cycle: 0.123891 pJ, at 1e7 cycles a second 1.23891 uW
    assert result["hand_check"]["hand_w"] == pytest.approx(1.23891e-6, rel=1e-5)
    assert result["instances"]["u_drive_buf8"]["internal_w"] == pytest.approx(1.23891e-6, rel=1e-5)


def test_switching_power_is_half_c_v_squared(flow):
    out, result, messages = flow
    # line_buf8: (800 fF + 4.700811 fF of inv_2's A) x 1.8 V^2 / 2 x 2e7 toggles a second = 26.072 uW
    assert result["instances"]["u_drive_buf8"]["switching_w"] == pytest.approx(804.700811e-15 * 1.8 ** 2 / 2 * 2e7,
                                                                                rel=1e-5)
    # a factor of 2 or a missing receiver would show
    assert result["instances"]["u_drive_buf8"]["switching_w"] != pytest.approx(800e-15 * 1.8 ** 2 / 2 * 2e7, rel=1e-5)


def test_lc_net_total_capacitance_by_hand(flow):
    out, result, messages = flow
    text = Path(result["spef"]).read_text()
    # T line of Z0 50 ohm and TD 40 ps: T0/Z0 = 40e-12 / 50 = 800 fF, and inv_2's A at 0.004700747 pF
    assert "*D_NET line_buf8 804.701\n" in text
    assert "1 u_drive_buf8:X 804.701\n" in text
    # LTRA line of 0.5 nH and 200 fF a mm over 2 mm: C = 400 fF (T0 = 2 mm x 10 ps a mm, Z0 = 50 ohm)
    assert "*D_NET line_clkbuf4 404.701\n" in text


def test_rc_net_is_its_ladder(flow):
    out, result, messages = flow
    text = Path(result["spef"]).read_text()
    block = text[text.index("*D_NET bus_0 "):]
    block = block[:block.index("*END")]
    caps = [float(line.split()[-1]) for line in block[block.index("*CAP"):block.index("*RES")].splitlines()[1:]]
    resistors = [float(line.split()[-1]) for line in block[block.index("*RES"):].splitlines()[1:]]
    # 0.5 mm of 200 fF and 100 ohm a mm in 10 sections: 10 fF and 5 ohm a section, half at either end
    assert caps == [5.0] + [10.0] * 9 + [5.0]
    assert resistors == [5.0] * 10
    assert "bus_0_sky130_fd_sc_hd__ebufn_2_Z:Z" in block.splitlines()[2]


def test_line_drivers_beside_ngspice(flow):
    out, result, messages = flow
    rows = {row["net"]: row for row in result["line_drivers"]}
    assert set(rows) == {"line_buf8", "line_clkbuf4", "line_clkinv8", "bus_0"}
    buf8 = rows["line_buf8"]
    # 1e7 cycles a second: switching 26.07231 uW is 2607.23 fJ a cycle, (800 + 4.700811) fF x 1.8 V^2
    assert buf8["sta_switching_fj"] == pytest.approx(804.700811 * 1.8 ** 2, rel=1e-5)
    assert buf8["sta_fj"] == pytest.approx(buf8["sta_internal_fj"] + buf8["sta_switching_fj"], rel=1e-12)
    # ngspice draws at least the line's and the receiver's C x VDD^2 a cycle, and its driver's own part is
    # under 15 % of it (ebufn_2's 36 fJ on 339 fJ is the largest share)
    for row in rows.values():
        load_fj = (row["wire_ff"] + 4.700811) * 1.8 ** 2
        assert load_fj < row["ngspice_fj"] < 1.15 * load_fj
        assert row["error"] == pytest.approx(row["sta_fj"] / row["ngspice_fj"] - 1, rel=1e-12)
    # clkinv_8's gate is its input pin, ramped 0-100 % in 300 ps / 0.6 = 500 ps, far above 2 T0 = 30 ps
    assert rows["line_clkinv8"]["tr_ps"]["rise"] == pytest.approx(500.0, rel=0.02)
    assert rows["line_clkinv8"]["regime"] == {"rise": "capacitance", "fall": "capacitance"}
    # buf_8's inner stage ramps its output stage's gate in 45.6 ps on the rise, under 2 T0 = 80 ps
    assert rows["line_buf8"]["regime"]["rise"] == "line"
    assert rows["bus_0"]["regime"] == {"rise": "rc", "fall": "rc"}


def test_two_cell_library_maps_without_abc(tmp_path, extracted_drivers):
    liberty = tmp_path / "two_cells.lib"
    liberty.write_text(cut_library(COMMITTED.read_text(), {"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_8"}))
    assert set(read_library(liberty).cells) == {"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_8"}
    messages = []
    result = sta_command(DEFAULT_KIT, DESIGN, "tt", out_folder(tmp_path / "out", extracted_drivers), messages.append,
                         liberty=liberty)
    assert set(result["counts"]) == {"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_8"}
    script = (tmp_path / "out" / "sta" / "tt" / "line_drivers" / "synth.ys").read_text()
    assert not re.search(r"^abc ", script, re.M)
    assert "gates_map.v" in script
    left_out = [message for message in messages if "left out" in message]
    assert len(left_out) == 3
    assert result["instances"]["u_drive_buf8"]["internal_w"] > 0


def test_a_warning_in_the_spef_fails_with_its_line(flow, tmp_path):
    out, result, messages = flow
    planted = tmp_path / "planted.spef"
    written = Path(result["spef"]).read_text()
    planted.write_text(written + "*D_NET stray_net 10\n*CONN\n*I u_nowhere:A I\n*CAP\n1 u_nowhere:A 10\n*END\n")
    stray_line = written.count("\n") + 1
    with pytest.raises(UsherError, match=rf"OpenSTA \(.*sta\.log:\d+\): Warning \d+: .*planted\.spef line "
                                         rf"{stray_line}, net stray_net not found"):
        sta_command(DEFAULT_KIT, DESIGN, "tt", tmp_path / "out", lambda message: None, liberty=COMMITTED,
                    spef_path=planted)


def test_log_trouble_is_found_and_counts_are_not(tmp_path):
    log = tmp_path / "tool.log"
    log.write_text("Build succeeded: 0 errors, 0 warnings\nFound and reported 0 problems.\n")
    synthesis.trouble(log, "Yosys")
    log.write_text("Build succeeded: 0 errors, 0 warnings\nWarning: multiple conflicting drivers for top.\\bus:\n")
    with pytest.raises(UsherError, match=r"Yosys \(.*tool\.log:2\): Warning: multiple"):
        synthesis.trouble(log, "Yosys")
    log.write_text("ERROR: Assertion failed\n")
    with pytest.raises(UsherError, match="tool.log:1"):
        synthesis.trouble(log, "Yosys")


STAT = """13. Printing statistics.
       85  744.464 cells
        1   15.014   sky130_fd_sc_hd__buf_8
       84  729.450   sky130_fd_sc_hd__inv_2

   Chip area for module '\\top': 744.464000
"""


def test_stat_counts(tmp_path):
    assert synthesis.stat_counts(STAT, tmp_path / "y.log") == {"sky130_fd_sc_hd__buf_8": 1, "sky130_fd_sc_hd__inv_2": 84}
    with pytest.raises(UsherError, match="do not add up"):
        synthesis.stat_counts(STAT.replace("       84  729.450", "       83  729.450"), tmp_path / "y.log")
    with pytest.raises(UsherError, match="no `stat` report"):
        synthesis.stat_counts("nothing\n", tmp_path / "y.log")


def test_instance_powers_and_dcalc_are_read_or_fail(flow, tmp_path):
    out, result, messages = flow
    output = (out / "sta" / "tt" / "line_drivers" / "sta.log").read_text()
    log = tmp_path / "sta.log"
    assert set(power.instance_powers(output, log)) == set(result["instances"])
    garbled = output.replace("u_drive_buf8\n", "u_drive_buf8 extra words\n", 1)
    with pytest.raises(UsherError, match="unread line"):
        power.instance_powers(garbled, log)
    with pytest.raises(UsherError, match="no section"):
        power.instance_powers(output.replace("usher-wave report_power -instances", "x"), log)
    points = power.dcalc_points(output, "u_drive_buf8", log)
    assert points["fall"]["slew"] == pytest.approx(0.3)
    with pytest.raises(UsherError, match="no report_dcalc of u_nowhere"):
        power.dcalc_points(output, "u_nowhere", log)
    cut = re.sub(r"(usher-wave dcalc u_drive_buf8 .*?)A v -> X v", r"\1", output, flags=re.S)
    with pytest.raises(UsherError, match="both edges"):
        power.dcalc_points(cut, "u_drive_buf8", log)


def test_hand_power_tells_rise_from_fall():
    library = read_library(COMMITTED)
    # unequal points in both orders: swapping them is the swapped sum
    points = {"rise": {"slew": 0.02, "load": 0.8}, "fall": {"slew": 0.3, "load": 0.8}}
    flipped = {"rise": points["fall"], "fall": points["rise"]}
    straight = power.hand_internal_w(library, "sky130_fd_sc_hd__buf_8", "A", points, 1e-9, 2e7)
    assert power.hand_internal_w(library, "sky130_fd_sc_hd__buf_8", "A", flipped, 1e-9, 2e7, swap=True) == straight
    assert power.hand_internal_w(library, "sky130_fd_sc_hd__buf_8", "A", flipped, 1e-9, 2e7) != pytest.approx(straight,
                                                                                                        rel=1e-3)
    with pytest.raises(UsherError, match="outside the table"):
        power.hand_internal_w(library, "sky130_fd_sc_hd__buf_8", "A",
                              {"rise": {"slew": 0.02, "load": 2.0}, "fall": points["fall"]}, 1e-9, 2e7)


def write_design(folder: Path, lines_csv: str, inputs_csv: str | None = None) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    for source in DESIGN.glob("*.v"):
        shutil.copy(source, folder)
    (folder / "lines.csv").write_text(lines_csv)
    (folder / "inputs.csv").write_text(inputs_csv or (DESIGN / "inputs.csv").read_text())
    return folder


HEADER = "net,driver,cell,receivers,kind,z0_ohm,td_ps,l_nh_per_mm,c_ff_per_mm,r_ohm_per_mm,length_mm,sections\n"


@pytest.mark.parametrize("row, message", [
    ("line_buf8,u_drive_buf8/X,sky130_fd_sc_hd__buf_8,u_receive_buf8/A,rlc,50,40,,,,,", "kind must be one of"),
    ("line_buf8,u_drive_buf8/X,sky130_fd_sc_hd__buf_8,u_receive_buf8/A,t,50,40,,,,1,", "not length_mm"),
    ("line_buf8,u_drive_buf8/X,sky130_fd_sc_hd__buf_8,u_receive_buf8/A,t,0,40,,,,,", "z0_ohm must be positive"),
    ("line_buf8,u_drive_buf8/X,sky130_fd_sc_hd__buf_8,u_receive_buf8/A,t,fifty,40,,,,,", "must be a number"),
    ("line_buf8,u_drive_buf8/X,sky130_fd_sc_hd__buf_8,,t,50,40,,,,,", "has no receiver"),
    ("line_buf8,u_drive_buf8,sky130_fd_sc_hd__buf_8,u_receive_buf8/A,t,50,40,,,,,", "is not instance/pin"),
    ("bus_0,x/Z,sky130_fd_sc_hd__ebufn_2,u_receive_bus0/A,rc,,,,200,100,0.5,2.5", "whole number"),
    ("bus_0,x/Z,sky130_fd_sc_hd__ebufn_2,u_receive_bus0/A,rc,,,,200,100,0.5,201", "whole number"),
    ("line_buf8,u_drive_buf8/X,sky130_fd_sc_hd__buf_8,u_receive_buf8/A,t,50,40,,,,", "11 fields"),
])
def test_garbled_lines_csv_fails(tmp_path, row, message):
    folder = write_design(tmp_path / "design", HEADER + row + "\n")
    with pytest.raises(UsherError, match=message):
        _design.read_design(folder)


def test_lines_and_inputs_csv_files(tmp_path):
    good = "line_buf8,u_drive_buf8/X,sky130_fd_sc_hd__buf_8,u_receive_buf8/A,t,50,40,,,,,\n"
    # a ladder of 200 sections is the last one taken
    ladder = "bus_0,x/Z,sky130_fd_sc_hd__ebufn_2,u_receive_bus0/A,rc,,,,200,100,0.5,200\n"
    assert _design.read_design(write_design(tmp_path / "a", HEADER + good + ladder)).nets[1].sections == 200
    with pytest.raises(UsherError, match="named again"):
        _design.read_design(write_design(tmp_path / "b", HEADER + good + good))
    with pytest.raises(UsherError, match="header must be"):
        _design.read_design(write_design(tmp_path / "c", HEADER.replace("cell,", "") + good))
    with pytest.raises(UsherError, match="no row for \\*"):
        _design.read_design(write_design(tmp_path / "d", HEADER + good,
                                         "port,rise_slew_ps,fall_slew_ps,activity,duty\nin_buf8,20,20,0.2,0.5\n"))
    with pytest.raises(UsherError, match="duty is a share"):
        _design.read_design(write_design(tmp_path / "e", HEADER + good,
                                         "port,rise_slew_ps,fall_slew_ps,activity,duty\n*,20,20,0.2,1.5\n"))
    (tmp_path / "a" / "lines.csv").unlink()
    with pytest.raises(UsherError, match="lines.csv does not exist"):
        _design.read_design(tmp_path / "a")
    with pytest.raises(UsherError, match="does not exist"):
        _design.read_design(tmp_path / "nowhere")


def test_a_row_that_disagrees_with_the_netlist_fails(flow, tmp_path):
    wrong_receiver = "line_buf8,u_drive_buf8/X,sky130_fd_sc_hd__buf_8,u_receive_clkbuf4/A,t,50,40,,,,,\n"
    folder = write_design(tmp_path / "design", HEADER + wrong_receiver)
    with pytest.raises(UsherError, match="u_receive_clkbuf4/A is on line_clkbuf4"):
        sta_command(DEFAULT_KIT, folder, "tt", tmp_path / "out", lambda message: None, liberty=COMMITTED)
    wrong_cell = "line_buf8,u_drive_buf8/X,sky130_fd_sc_hd__clkbuf_4,u_receive_buf8/A,t,50,40,,,,,\n"
    folder = write_design(tmp_path / "design2", HEADER + wrong_cell)
    with pytest.raises(UsherError, match="is a sky130_fd_sc_hd__buf_8 in the mapped netlist"):
        sta_command(DEFAULT_KIT, folder, "tt", tmp_path / "out2", lambda message: None, liberty=COMMITTED)
    missing = "line_buf8,u_drive_nowhere/X,sky130_fd_sc_hd__buf_8,u_receive_buf8/A,t,50,40,,,,,\n"
    folder = write_design(tmp_path / "design3", HEADER + missing)
    with pytest.raises(UsherError, match="u_drive_nowhere of line_buf8 is not in the mapped netlist"):
        sta_command(DEFAULT_KIT, folder, "tt", tmp_path / "out3", lambda message: None, liberty=COMMITTED)


def test_a_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(UsherError, match="no written library"):
        sta_command(DEFAULT_KIT, DESIGN, "tt", tmp_path, lambda message: None)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(COMMITTED.read_text().replace('cell ("sky130_fd_sc_hd__buf_8") {',
                                                     'cell ("sky130_fd_sc_hd__buf_8") {{', 1))
    with pytest.raises(UsherError, match="garbled Liberty file"):
        sta_command(DEFAULT_KIT, DESIGN, "tt", tmp_path / "out", lambda message: None, liberty=garbled)
    with pytest.raises(UsherError, match="corner"):
        sta_command(DEFAULT_KIT, DESIGN, "nokit", tmp_path / "out", lambda message: None, liberty=COMMITTED)
    with pytest.raises(UsherError, match="nokit"):
        sta_command("nokit", DESIGN, "tt", tmp_path / "out", lambda message: None, liberty=COMMITTED)


def test_lumped_lines_of_another_t_net(flow):
    out, result, messages = flow
    netlist = read_netlist(out / "sta" / "tt" / "line_drivers" / "line_drivers.v")
    net = _design.LongNet("line_buf8", "u_drive_buf8", "X", "sky130_fd_sc_hd__buf_8", (("u_receive_buf8", "A"),), "t",
                          z0_ohm=25.0, td_ps=10.0)
    # 10 ps / 25 ohm = 400 fF, and 4.700811 fF of inv_2's A
    total_ff, lines = spef.lumped_lines(net, netlist, read_library(COMMITTED))
    assert total_ff == pytest.approx(404.700811, rel=1e-9)
    assert lines[-2] == "1 u_drive_buf8:X 404.701"
