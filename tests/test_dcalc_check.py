"""report_dcalc and report_power of ebufn_2 against ngspice: the report readers, the bounds and runs of the
command."""
from __future__ import annotations

import re
import shutil
from functools import partial
from pathlib import Path

import pytest
from click.testing import CliRunner

from usher_wave.cli import main
from usher_wave.disable_check import read_liberty
from usher_wave.kit import DEFAULT_KIT, UsherError
from usher_wave.sta import dcalc_check, dcalc_energy
from usher_wave.sta.dcalc_check import Comparison
from usher_wave.sta.dcalc_command import dcalc_check_command
from usher_wave.sta.dcalc_energy import EnergyComparison

approx = partial(pytest.approx, rel=1e-9, abs=0.0)

EBUFN2 = "sky130_fd_sc_hd__ebufn_2"
CASES = Path(__file__).parent / "cases" / "dcalc_check"
# ebufn_2 of the library as committed at b508dd1, indexed by the external load alone, which the check must fail
LIBRARY = CASES / "ebufn_2_tt.lib"
CAPTURED = CASES / "ebufn_2_tt.sta.log"
CAPTURED_POWER = CASES / "ebufn_2_tt.sta_power.log"
# ebufn_2 as `usher-wave lib` writes it now, indexed by the whole net
WHOLE_NET = CASES / "ebufn_2_tt_whole_net.lib"
PS = 1e-12
FF = 1e-15
FJ = 1e-15


@pytest.fixture(scope="module")
def conditions() -> dcalc_check.Conditions:
    return dcalc_check.read_conditions(read_liberty(LIBRARY), str(LIBRARY))


def arcs_of(text: str, conditions, tmp_path: Path) -> dict:
    log = tmp_path / "sta.log"
    log.write_text(text)
    return dcalc_check.sta_arcs(text, conditions, log)


def refused(text: str, conditions, tmp_path: Path, match: str) -> None:
    with pytest.raises(UsherError) as raised:
        arcs_of(text, conditions, tmp_path)
    message = str(raised.value)
    assert "\n" not in message and re.search(match, message), message


def test_reader_takes_every_compared_arc_of_the_captured_report(conditions, tmp_path):
    found = arcs_of(CAPTURED.read_text(), conditions, tmp_path)
    assert list(found) == [1.0, 30.0]
    assert all(list(arcs) == [arc.label for arc in dcalc_check.ARCS] for arcs in found.values())
    rise = found[1.0]["A ^ -> Z ^"]
    assert rise["delay"] == approx(142.007 * PS)
    assert rise["slew"] == approx(99.866 * PS)
    # Z's own rise_capacitance of 5.37 fF sits on the net beside the 1 fF of set_load
    assert rise["net_load"] == approx(6.37 * FF)
    assert found[1.0]["TE_B v -> Z Z0"]["delay"] == approx(117.176 * PS)
    assert found[1.0]["TE_B v -> Z Z0"]["net_load"] == approx(5.775 * FF)
    assert found[30.0]["A v -> Z v"]["net_load"] == approx(34.775 * FF)


@pytest.mark.parametrize("old, new, match", [
    ("TE_B v -> Z Z1\n", "", r"at set_load 0\.001: report_dcalc gives no arc TE_B v -> Z Z1"),
    ("Delay = 0.142007\n", "", r"arc A \^ -> Z \^ has no Delay lines, not one"),
    ("Delay = 0.142007\n", "Delay = 0.14x007\n", r"Delay is '0\.14x007', not a number"),
    ("Slew = 0.099866\n", "Slew = 0.099866\nSlew = 0.1\n", r"arc A \^ -> Z \^ has 2 Slew lines"),
    ("usher-wave load 0.03\n", "", r"ran at loads 0\.001, not 0\.001 0\.03"),
])
def test_reader_refuses_a_damaged_report(conditions, tmp_path, old, new, match):
    text = CAPTURED.read_text()
    assert old in text
    refused(text.replace(old, new, 1), conditions, tmp_path, match)


@pytest.mark.parametrize("sta_ps, ngspice_ps, inside", [
    # 5 % of 100 ps, either way
    (104.99, 100.0, True), (105.01, 100.0, False), (95.01, 100.0, True), (94.99, 100.0, False),
    # 5 % of 20 ps is 1 ps, under the 2 ps floor
    (21.99, 20.0, True), (22.01, 20.0, False), (18.01, 20.0, True), (17.99, 20.0, False),
])
def test_bound_is_5_pct_or_2_ps(sta_ps, ngspice_ps, inside):
    ratio = dcalc_check.error_over_bound(sta_ps * PS, ngspice_ps * PS)
    assert ratio == pytest.approx(abs(sta_ps - ngspice_ps) / max(0.05 * ngspice_ps, 2.0), rel=1e-9)
    assert (ratio <= 1) is inside


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_is_the_largest_error_over_bound(reverse):
    # 3 ps over a 5 ps bound, 3 ps over the 2 ps floor, 1 ps over a 15 ps bound
    found = [Comparison("A ^ -> Z ^", "delay", 1.0, 6.37, 103 * PS, 100 * PS),
             Comparison("A v -> Z v", "slew", 1.0, 5.775, 23 * PS, 20 * PS),
             Comparison("A ^ -> Z ^", "slew", 30.0, 35.37, 301 * PS, 300 * PS)]
    picked = dcalc_check.worst(found[::-1] if reverse else found)
    assert (picked.label, picked.quantity) == ("A v -> Z v", "slew")
    assert picked.error_over_bound == pytest.approx(1.5, rel=1e-9)


FAILED_MEAS = """a_rise_before_v     =  4.218766e-09
 meas tran a_rise_delay_s trig v(rise) val=0.9 rise=1 targ v(z_a_rise) val=0.9 rise=1 failed!
Error: measure  a_rise_delay_s  trig(TARG) : out of interval
"""


def test_deck_that_never_crosses_fails():
    with pytest.raises(UsherError) as raised:
        dcalc_check.deck_results(FAILED_MEAS, Path("d.sp"), Path("d.log"), dcalc_check.MEASURES)
    assert str(raised.value) == ("ngspice's measure a_rise_delay_s found no crossing before the stop time of d.sp "
                                 "(log d.log)")


def test_openstas_warning_fails(conditions, tmp_path):
    netlist = tmp_path / "top.v"
    netlist.write_text(dcalc_check.top_verilog(EBUFN2, ["A", "TE_B"], ["Z"]).replace(".Z(Z)", ".Q(Z)"))
    with pytest.raises(UsherError, match=r"OpenSTA \(.*sta\.log:\d+\): Warning .*port Q not found") as raised:
        dcalc_check.run_sta(LIBRARY, netlist, conditions, tmp_path)
    assert "\n" not in str(raised.value)


def test_command_names_a_missing_extraction(tmp_path):
    result = CliRunner().invoke(main, ["dcalc-check", str(LIBRARY), "--cell", EBUFN2, "-o", str(tmp_path)])
    assert result.exit_code == 1 and result.stdout == ""
    assert result.stderr.count("\n") == 1
    assert f"no extraction of {EBUFN2}" in result.stderr and f"usher-wave extract {EBUFN2}" in result.stderr


@pytest.fixture(scope="module")
def library_run(extracted, tmp_path_factory) -> dict:
    out = tmp_path_factory.mktemp("dcalc_out")
    (out / "extracted").mkdir()
    shutil.copy(extracted[EBUFN2], out / "extracted")
    lines = []
    result = dcalc_check_command(DEFAULT_KIT, "tt", LIBRARY, EBUFN2, out, lines.append)
    return {**result, "lines": lines}


def figure(result: dict, label: str, quantity: str, load_ff: float) -> Comparison:
    (found,) = [comparison for comparison in result["comparisons"]
                if (comparison.label, comparison.quantity, comparison.load_ff) == (label, quantity, load_ff)]
    return found


def test_library_of_external_loads_fails_at_1_ff(library_run):
    printed = dict(line.split(" = ") for line in library_run["lines"] if not line.startswith("#"))
    assert list(printed) == ["dcalc_error_over_bound", "dcalc_figures", "dcalc_energy_error_over_bound"]
    assert float(printed["dcalc_figures"]) == 16
    assert float(printed["dcalc_error_over_bound"]) > 1
    # 16 delays and slews and 2 energies
    assert sum(" error over bound " in line for line in library_run["lines"]) == 18

    rise = figure(library_run, "A ^ -> Z ^", "delay", 1.0)
    assert rise.sta_s == pytest.approx(142.0 * PS, rel=0.01)
    assert rise.ngspice_s == pytest.approx(96.0 * PS, rel=0.03)
    assert rise.error_over_bound > 1
    assert rise.net_load_ff == pytest.approx(6.37, rel=1e-3)


def indexed_by_the_whole_net(text: str) -> str:
    """The library with every table of Z indexed by the load plus Z's own capacitance of that edge, the net that
    OpenSTA looks the tables up at."""
    pin = text.index('pin ("Z")')
    capacitance = {edge: float(re.search(rf"{edge}_capacitance : (\S+);", text[pin:]).group(1))
                   for edge in ("rise", "fall")}

    def shifted(match) -> str:
        edge = "rise" if "rise" in match.group(1) else "fall"
        values = ", ".join(f"{float(value) + capacitance[edge]:.9g}" for value in match.group(3).split(","))
        return f'{match.group(1)}{match.group(2)}index_2 ("{values}")'

    pattern = r'(cell_rise|rise_transition|cell_fall|fall_transition)( \([^{]*\{[^}]*?)index_2 \("([^"]*)"\)'
    return text[:pin] + re.sub(pattern, shifted, text[pin:])


def swapped_edges(measured: dict) -> dict:
    swap = {"rise": "fall", "fall": "rise"}
    return {load_ff: {re.sub(r"rise|fall", lambda match: swap[match.group(0)], name): value
                      for name, value in figures.items()} for load_ff, figures in measured.items()}


def test_tables_indexed_by_the_whole_net_pass(library_run, conditions, tmp_path):
    # the tables hold the characterisation's own ngspice runs, so they check this deck at every arc and both
    # loads, where a doubled load or swapped edges would be several bounds off
    library = tmp_path / "whole_net.lib"
    library.write_text(indexed_by_the_whole_net(LIBRARY.read_text()))
    # cell_rise, cell_fall and both transitions of A and of the enable, and the disable's two delays
    assert [library.read_text().count(f'index_2 ("{first}, ') for first in ("0.005870208", "0.005274585")] == [5, 5]
    netlist = tmp_path / "top.v"
    netlist.write_text(dcalc_check.top_verilog(EBUFN2, ["A", "TE_B"], ["Z"]))
    sta = dcalc_check.sta_arcs(dcalc_check.run_sta(library, netlist, conditions, tmp_path), conditions,
                               tmp_path / "sta.log")

    found = dcalc_check.comparisons(sta, library_run["ngspice"], conditions.slew_derate)
    assert len(found) == 16
    assert dcalc_check.worst(found).error_over_bound < 0.5
    swapped = dcalc_check.comparisons(sta, swapped_edges(library_run["ngspice"]), conditions.slew_derate)
    assert min(comparison.error_over_bound for comparison in swapped) > 1


def test_power_reader_takes_both_loads_of_the_captured_report(conditions, tmp_path):
    found = dcalc_energy.sta_powers(CAPTURED_POWER.read_text(), conditions, tmp_path / "sta_power.log")
    assert found == {1.0: {"internal_w": approx(3.314177e-07), "switching_w": approx(2.063947e-07)},
                     30.0: {"internal_w": approx(3.523786e-07), "switching_w": approx(1.145995e-06)}}
    # 0.2 transitions a 10 ns period is 1e7 cycles a second, and the switching power of a cycle is C x VDD^2
    # of the port's 1 fF and Z's larger capacitance, 5.370208 fF
    assert dcalc_energy.cycles_per_s() == approx(1e7)
    assert found[1.0]["switching_w"] / 1e7 == pytest.approx(6.370208 * FF * 1.8 ** 2, rel=1e-6)


@pytest.mark.parametrize("old, new, match", [
    (" 3.314177e-07 2.063947e-07 4.299533e-12 5.378167e-07 u1\n", "", r"at set_load 0\.001 gives no rows of u1"),
    ("3.314177e-07 2.063947e-07", "3.31x4177e-07 2.063947e-07", r"unread line of report_power at set_load 0\.001"),
    ("usher-wave power 0.03\n", "", r"report_power ran at loads 0\.001, not 0\.001 0\.03"),
])
def test_power_reader_refuses_a_damaged_report(conditions, tmp_path, old, new, match):
    text = CAPTURED_POWER.read_text()
    assert old in text
    with pytest.raises(UsherError) as raised:
        dcalc_energy.sta_powers(text.replace(old, new, 1), conditions, tmp_path / "sta_power.log")
    assert "\n" not in str(raised.value) and re.search(match, str(raised.value)), str(raised.value)


@pytest.mark.parametrize("sta_fj, ngspice_fj, inside", [
    # 5 % of 100 fJ, either way
    (104.99, 100.0, True), (105.01, 100.0, False), (95.01, 100.0, True), (94.99, 100.0, False),
    # 5 % of 5 fJ is 0.25 fJ, under the 0.5 fJ floor
    (5.49, 5.0, True), (5.51, 5.0, False), (4.51, 5.0, True), (4.49, 5.0, False),
])
def test_energy_bound_is_5_pct_or_half_a_fj(sta_fj, ngspice_fj, inside):
    ratio = dcalc_check.error_over_bound(sta_fj * FJ, ngspice_fj * FJ, dcalc_energy.BOUND_FLOOR_J)
    assert ratio == pytest.approx(abs(sta_fj - ngspice_fj) / max(0.05 * ngspice_fj, 0.5), rel=1e-9)
    assert (ratio <= 1) is inside


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_energy_is_the_largest_error_over_bound(reverse):
    # 3 fJ over a 5 fJ bound, 0.6 fJ over the 0.5 fJ floor
    found = [EnergyComparison(30.0, 20 * FJ, 83 * FJ, 100 * FJ), EnergyComparison(1.0, 2 * FJ, 3.6 * FJ, 5 * FJ)]
    picked = dcalc_check.worst(found[::-1] if reverse else found)
    assert picked.load_ff == 1.0 and picked.error_over_bound == pytest.approx(1.2, rel=1e-9)


def test_energy_deck_that_leaves_z_unsettled_fails():
    values = {"vdd_v": "1.8", "t_end_s": "3.6e-09"}
    output = ("rest_vpwr_a = -7.4e-14\nrest_vpb_a = -3.0e-12\nvpwr_c = -7.3e-14\nvpb_c = -1.4e-18\n"
              "z_high_v = 1.75\nz_end_v = 1.0e-4\n")
    with pytest.raises(UsherError, match=r"Z stood at 1\.7500 V before A fell .* not within 1 % of VDD"):
        dcalc_energy.cycle_energy(output, Path("d.sp"), Path("d.log"), values)
    found = dcalc_energy.cycle_energy(output.replace("1.75", "1.79"), Path("d.sp"), Path("d.log"), values)
    # 1.8 V x 73 fC, less 1.8 V x 3.074 pA x 3.6 ns
    assert found["cycle_j"] == pytest.approx(1.8 * 7.30014e-14 - 1.8 * 3.074e-12 * 3.6e-9, rel=1e-9)


def test_library_of_external_loads_fails_on_energy(library_run):
    low, high = library_run["energies"]
    assert (low.load_ff, high.load_ff) == (1.0, 30.0)
    assert low.error_over_bound > 1
    assert float(dict(line.split(" = ") for line in library_run["lines"]
                      if not line.startswith("#"))["dcalc_energy_error_over_bound"]) > 1
    # ngspice's 29 fF more on Z takes 29 fF x VDD^2 more a cycle, where a halved or doubled supply energy would
    # read 0.5 or 2
    ratio = (high.ngspice_j - low.ngspice_j) / (29 * FF * 1.8 ** 2)
    assert 0.9 < ratio < 1.1


def test_library_on_the_whole_net_passes(extracted, tmp_path):
    (tmp_path / "extracted").mkdir()
    shutil.copy(extracted[EBUFN2], tmp_path / "extracted")
    result = dcalc_check_command(DEFAULT_KIT, "tt", WHOLE_NET, EBUFN2, tmp_path, lambda line: None)
    assert result["figures"]["dcalc_error_over_bound"] < 0.5
    assert result["figures"]["dcalc_energy_error_over_bound"] < 0.5
