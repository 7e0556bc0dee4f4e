"""A driver's energy per cycle on its own long net: inv_2 on a T line against a hand calculation, against the
lumped T0/Z0 in ngspice -b, against an LTRA line of the same Z0 and T0 and an RC ladder of the same capacitance;
the deck's two slews; refusals before any run."""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import (EBUFN2, INV2, deck_values, finish_ngspice_batch, liberty_cell, render_case, result_apart,
                      start_apart, start_ngspice_batch, stop_apart)
from usher_wave import kit, measure
from usher_wave.driver import stages
from usher_wave.kit import UsherError
from usher_wave.line import decks
from usher_wave.spice import session as _session
from usher_wave.sta import net_energy
from usher_wave.sta.design import LongNet

CASES = Path(__file__).parent / "cases" / "sta"
LIBRARY = Path(__file__).parent.parent / "lib" / "tt" / "usher_wave__tt.lib"
RISE_SLEW_PS, FALL_SLEW_PS = 100.0, 300.0
RECEIVER_FF = 5.0
# every line holds 200 fF, about fifty times inv_2's own output capacitance; T and LTRA at Z0 50 ohm, T0 10 ps,
# and both input ramps above 2 T0
LINE_FF = 200.0
LUMPED_HOLD_PS = 6000.0


def long_net(kind: str, **values) -> LongNet:
    return LongNet(net=f"line_{kind}", driver="u_drive", driver_pin="Y", cell=INV2, receivers=(("u_receive", "A"),),
                   kind=kind, **values)


NETS = {
    "t": long_net("t", z0_ohm=50.0, td_ps=10.0),
    # Z0 = sqrt(0.5 nH / 200 fF) = 50 ohm, T0 = 1 mm x sqrt(0.5 nH x 200 fF) = 10 ps
    "ltra": long_net("ltra", l_nh_per_mm=0.5, c_ff_per_mm=200.0, length_mm=1.0),
    "rc": long_net("rc", r_ohm_per_mm=100.0, c_ff_per_mm=200.0, length_mm=1.0, sections=10),
}


def energy_apart(kind: str, netlist: str, run_dir: str) -> dict:
    """In a process of its own: inv_2 on one net through the task that net_energies hands each worker; on the
    RC ladder, the same deck again with one short hold, which must fail."""
    task = net_energy.task(kit.DEFAULT_KIT, "tt", INV2, "A", NETS[kind], RISE_SLEW_PS, FALL_SLEW_PS, RECEIVER_FF,
                           Path(netlist), Path(run_dir))
    found = net_energy.run_task(task)
    if kind == "rc":
        net_energy.MAX_HOLD_TRIES = 1
        net_energy.HOLD_DRIVER_PS = 1.0
        try:
            net_energy.run_task(task)
            found["unsettled"] = None
        except measure.MeasureError as exc:
            found["unsettled"] = str(exc)
    found["model_loads"] = _session.session().model_loads
    return found


def meas_results(stdout: str) -> dict:
    found = re.findall(r"^((?:q|y)_\w+)\s*=\s*([-+0-9.eE]+)", stdout, re.M)
    return {name.lower(): float(value) for name, value in found}


@pytest.fixture(scope="module")
def started(the_kit, tt, tt_header, extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("net_energy")
    rise_ramp_ps = tt_header.ramp_s(RISE_SLEW_PS * 1e-12) * 1e12
    fall_ramp_ps = tt_header.ramp_s(FALL_SLEW_PS * 1e-12) * 1e12
    second_ps = 20.0 + rise_ramp_ps + LUMPED_HOLD_PS
    stop_ps = second_ps + fall_ramp_ps + LUMPED_HOLD_PS
    lumped = render_case("inv2_lumped_energy.sp", CASES, **deck_values(the_kit, tt, tt_header, INV2, extracted[INV2]),
                         rise_slew_ps=RISE_SLEW_PS, fall_slew_ps=FALL_SLEW_PS, line_ff=LINE_FF,
                         receiver_ff=RECEIVER_FF, t_hold_ps=LUMPED_HOLD_PS, step_ps=1,
                         t_second_ps=f"{second_ps:.6g}", t_stop_ps=f"{stop_ps:.6g}")
    batch = start_ngspice_batch(lumped, folder / "lumped", "inv2_lumped_energy.sp")
    workers = {kind: start_apart(f"inv_2 on the {kind} net", energy_apart, kind=kind, netlist=str(extracted[INV2]),
                                 run_dir=str(folder / kind)) for kind in NETS}
    yield batch, workers

    for worker in workers.values():
        stop_apart(worker)
    if batch.poll() is None:
        batch.kill()
        batch.communicate()


@pytest.fixture(scope="module")
def energies(started) -> dict:
    found = {kind: result_apart(worker) for kind, worker in started[1].items()}
    for result in found.values():
        assert result["model_loads"] == 1
    return found


@pytest.fixture(scope="module")
def lumped(started, tt_header) -> dict:
    found = meas_results(finish_ngspice_batch(started[0]))
    assert sorted(found) == ["q_vpb_first", "q_vpb_second", "q_vpwr_first", "q_vpwr_second", "y_first_end",
                             "y_second_end"], found
    vdd = tt_header.vdd_v
    # the output within 0.1 % of VDD of its rail at the end of each hold, so that no charge is left out
    assert abs(found["y_first_end"]) < 1e-3 * vdd and abs(found["y_second_end"] - vdd) < 1e-3 * vdd
    halves = {edge: -vdd * (found[f"q_vpwr_{half}"] + found[f"q_vpb_{half}"]) * 1e15
              for edge, half in (("fall", "first"), ("rise", "second"))}
    return {"edges": halves, "e_cycle_fj": halves["fall"] + halves["rise"]}


def test_energy_per_cycle_on_a_t_line_against_a_hand_calculation(energies, tt_header):
    found = energies["t"]
    # (T0/Z0 + receiver) x VDD^2 = (10 ps / 50 ohm + 5 fF) x 1.8^2 = 205 fF x 3.24 V^2 = 664.2 fJ, all drawn on the
    # output's rise (the input's fall); inv_2's own output capacitance and short circuit add a few fJ
    hand_fj = (LINE_FF + RECEIVER_FF) * tt_header.vdd_v ** 2
    assert hand_fj == pytest.approx(664.2)
    assert hand_fj < found["e_cycle_fj"] < 1.03 * hand_fj
    rise, fall = found["edges"]["rise"], found["edges"]["fall"]
    assert (rise["in_edge"], fall["in_edge"]) == ("fall", "rise")
    assert hand_fj < rise["energy_fj"] < 1.03 * hand_fj
    assert abs(fall["energy_fj"]) < 0.01 * hand_fj
    assert rise["energy_fj"] + fall["energy_fj"] == pytest.approx(found["e_cycle_fj"], rel=1e-9)
    assert rise["window_ps"][0] == fall["window_ps"][1] and fall["window_ps"][0] == 0.0
    assert rise["window_ps"][1] == pytest.approx(found["stop_ps"], rel=1e-9)
    for edge, edge_ps in ((fall, 20.0), (rise, rise["window_ps"][0])):
        assert 0 < edge["settled_ps"] <= 0.5 * (edge["window_ps"][1] - edge_ps)


def test_gate_ramp_and_regime_of_each_edge(energies, tt_header):
    # inv_2's gate is its input A: tr = slew / (0.8 - 0.2), 166.7 ps and 500 ps, both above 2 T0 = 20 ps
    edges = energies["t"]["edges"]
    assert edges["fall"]["tr_ps"] == pytest.approx(RISE_SLEW_PS / 0.6, rel=1e-3)
    assert edges["rise"]["tr_ps"] == pytest.approx(FALL_SLEW_PS / 0.6, rel=1e-3)
    assert tt_header.ramp_s(1.0) == pytest.approx(1 / 0.6)
    assert edges["fall"]["regime"] == edges["rise"]["regime"] == "capacitance"
    assert energies["rc"]["edges"]["rise"]["regime"] is None and energies["rc"]["t0_ps"] is None


def test_leakage_of_each_input_state_against_the_written_library(energies, tt_header):
    # second simulation: each state's leakage_power in the written library, from the characterisation's own op
    cell = liberty_cell(LIBRARY.read_text(), INV2)
    library_nw = {str(group["when"]).strip('"'): float(group["value"]) for group in cell.get_groups("leakage_power")}
    found = energies["t"]
    assert found["leakage_nw"]["input_high"] == pytest.approx(library_nw["A"], rel=1e-3)
    assert found["leakage_nw"]["input_low"] == pytest.approx(library_nw["!A"], rel=1e-3)
    assert library_nw["A"] > 5 * library_nw["!A"]
    # nW x ps is 1e-6 fJ; the input is high from its first edge to its second
    assert found["input_high_ps"] + found["input_low_ps"] == pytest.approx(found["stop_ps"], rel=1e-9)
    by_hand_fj = (found["leakage_nw"]["input_high"] * found["input_high_ps"]
                  + found["leakage_nw"]["input_low"] * found["input_low_ps"]) * 1e-6
    assert found["leakage_fj"] == pytest.approx(by_hand_fj, rel=1e-9)
    assert found["e_cycle_less_leakage_fj"] == pytest.approx(found["e_cycle_fj"] - by_hand_fj, rel=1e-12)
    assert 0 < found["leakage_fj"] < 1e-3 * found["e_cycle_fj"]


def test_t_line_against_its_lumped_capacitance_at_a_slow_input(energies, lumped):
    # second simulation: tests/cases/sta/inv2_lumped_energy.sp in ngspice -b, charge by .meas INTEG; both ramps
    # lie above 2 T0, where the line acts as its total capacitance
    found = energies["t"]
    assert found["e_cycle_fj"] == pytest.approx(lumped["e_cycle_fj"], rel=0.01)
    assert found["edges"]["rise"]["energy_fj"] == pytest.approx(lumped["edges"]["rise"], rel=0.01)
    assert abs(found["edges"]["fall"]["energy_fj"] - lumped["edges"]["fall"]) < 0.01 * lumped["e_cycle_fj"]


def test_ltra_given_per_length_against_the_t_line_of_the_same_z0_and_t0(energies):
    ltra, line = energies["ltra"], energies["t"]
    assert (ltra["z0_ohm"], ltra["t0_ps"], ltra["wire_ff"]) == pytest.approx((50.0, 10.0, LINE_FF), rel=1e-9)
    assert ltra["e_cycle_fj"] == pytest.approx(line["e_cycle_fj"], rel=1e-3)
    for edge in ("rise", "fall"):
        assert ltra["edges"][edge]["energy_fj"] == pytest.approx(line["edges"][edge]["energy_fj"], rel=1e-3, abs=0.1)
        assert ltra["edges"][edge]["regime"] == "capacitance"


def test_rc_ladder_against_its_total_capacitance_and_the_internal_part(energies, lumped, tt_header):
    # C_total x VDD^2 = (200 + 5) fF x 3.24 V^2 = 664.2 fJ, plus inv_2's internal part, which the lumped run
    # gives as its energy over the same charge; the ladder's 100 ohm hold back none of the charge
    found = energies["rc"]
    charge_fj = (found["wire_ff"] + RECEIVER_FF) * tt_header.vdd_v ** 2
    internal_fj = lumped["e_cycle_fj"] - charge_fj
    assert 0 < internal_fj < 0.03 * charge_fj
    assert found["e_cycle_fj"] == pytest.approx(charge_fj + internal_fj, rel=0.01)
    assert found["e_cycle_fj"] - charge_fj == pytest.approx(internal_fj, abs=0.2 * internal_fj)


def test_rise_and_fall_slews_reach_the_deck_in_order(energies, extracted, the_kit, tt, tt_header):
    line = decks.line_cell(INV2, stages.read_netlist(extracted[INV2], INV2))
    for rise_ps, fall_ps in ((20.0, 300.0), (300.0, 20.0)):
        text = net_energy.net_deck(the_kit, tt, tt_header, line, NETS["t"], rise_ps, fall_ps, RECEIVER_FF,
                                   extracted[INV2])
        assert f".param rise_slew_ps={rise_ps:g} fall_slew_ps={fall_ps:g} " in text
        assert ".param rise_ramp_s={rise_slew_ps*1e-12*" in text and " fall_ramp_s={fall_slew_ps*1e-12*" in text
        (pulse,) = re.findall(r"^VIN A 0 PULSE\((.*)\)$", text, re.M)
        assert pulse.split()[3:5] == ["{rise_ramp_s}", "{fall_ramp_s}"]

    # the simulated input: 20 % to 80 % over 0.6, as the library's slew
    found = energies["t"]
    assert ".param rise_slew_ps=100 fall_slew_ps=300 " in Path(found["deck"]).read_text()
    by_input = {edge["in_edge"]: edge["in_slew_ps"] for edge in found["edges"].values()}
    assert by_input == pytest.approx({"rise": RISE_SLEW_PS, "fall": FALL_SLEW_PS}, rel=1e-3)


def test_every_kind_renders_its_own_line(extracted, the_kit, tt, tt_header):
    line = decks.line_cell(INV2, stages.read_netlist(extracted[INV2], INV2))
    expected = {
        "t": [".param z0_ohm=50 td_ps=10", "TLINE Y 0 FAR 0 Z0={z0_ohm} TD={td_ps*1e-12} REL=10 ABS=10"],
        "ltra": [".param l_nh_per_mm=0.5 c_ff_per_mm=200 length_mm=1", "OLINE Y 0 FAR 0 LOSSLESS",
                 ".model LOSSLESS LTRA R=0 G=0 L={l_nh_per_mm*1e-6} C={c_ff_per_mm*1e-12} LEN={length_mm*1e-3} "
                 "REL=10 ABS=10"],
        "rc": [".param r_ohm_per_mm=100 c_ff_per_mm=200 length_mm=1 sections=10",
               ".param r_section={r_ohm_per_mm*length_mm/sections} c_section={c_ff_per_mm*1e-15*length_mm/sections}",
               *decks.ladder_lines("rc", "Y", 10).splitlines()],
    }
    for kind, lines in expected.items():
        text = net_energy.net_deck(the_kit, tt, tt_header, line, NETS[kind], 20.0, 300.0, RECEIVER_FF,
                                   extracted[INV2])
        rows = text.splitlines()
        assert rows[0].startswith(f"* {INV2} at tt: input A rises and falls once, output Y into ")
        assert "${" not in text and "CRX FAR 0 {c_rx_ff*1e-15}" in rows
        assert all(row in rows for row in lines), kind
        (saved,) = [row.split()[1:] for row in rows if row.startswith(".save")]
        assert saved == ["v(a)", "v(y)", "v(far)", "i(vpwr)", "i(vpb)"]


def test_held_input_of_ebufn2_sits_at_its_side_level(extracted, the_kit, tt, tt_header):
    line = decks.line_cell(EBUFN2, stages.read_netlist(extracted[EBUFN2], EBUFN2), "A")
    text = net_energy.net_deck(the_kit, tt, tt_header, line, NETS["rc"], 40.0, 40.0, RECEIVER_FF, extracted[EBUFN2])
    assert "VHTE_B TE_B 0 0" in text.splitlines() and ", TE_B held at 0 V," in text.splitlines()[0]
    assert "v(x1.a_27_47_)" in text


def test_an_unsettled_run_fails_naming_its_deck(energies):
    # the RC ladder's deck again with a first hold of 1 ps + 6 x 100 ohm x 205 fF = 0.12 ns and no doubling
    message = energies["rc"]["unsettled"]
    assert message is not None and "\n" not in message
    assert "not settled" in message and "(1 of 1)" in message and energies["rc"]["deck"] in message
    # the first run of that deck settled only once its hold was doubled
    assert energies["rc"]["holds"] > 1


def settling_vectors(vdd: float, hold_ps: float) -> tuple[dict, list]:
    """inv_2's vectors drawn by hand: input ramps of 10 ps, and both line ends following each input edge at once
    with a time constant of 100 ps, so that they settle within 1 % of VDD 100 ps x ln(100) = 460.5 ps after it."""
    first_ps, ramp_ps, tau_ps = 20.0, 10.0, 100.0
    second_ps = first_ps + ramp_ps + hold_ps
    end_ps = second_ps + ramp_ps + hold_ps
    time_ps = np.linspace(0.0, end_ps, int(end_ps * 10) + 1)
    in_v = vdd * np.clip(np.minimum((time_ps - first_ps) / ramp_ps, (second_ps + ramp_ps - time_ps) / ramp_ps), 0, 1)
    out_v = np.where(time_ps < first_ps, vdd, vdd * np.exp(-(time_ps - first_ps) / tau_ps))
    out_v = np.where(time_ps < second_ps, out_v, vdd * (1 - np.exp(-(time_ps - second_ps) / tau_ps)))
    vectors = {"time": time_ps * 1e-12, "in": in_v, "gate": in_v, "near": out_v, "far": out_v,
               "drawn": np.zeros_like(time_ps)}
    seconds = [value * 1e-12 for value in (first_ps, second_ps, end_ps)]
    return vectors, [(0.0, seconds[0], seconds[1]), (seconds[1], seconds[1], seconds[2])]


def test_each_edge_settles_in_the_first_half_of_its_window(extracted, tt_header):
    # half the window from the input edge, 10 ps + hold, is 460.5 ps at a hold of 911 ps
    line = decks.line_cell(INV2, stages.read_netlist(extracted[INV2], INV2))
    vectors, windows = settling_vectors(tt_header.vdd_v, 920.0)
    found = net_energy.edge_results(tt_header, line, NETS["t"], vectors, windows)
    assert found["fall"]["settled_ps"] == pytest.approx(100 * math.log(100), abs=0.1)
    assert found["rise"]["settled_ps"] == pytest.approx(100 * math.log(100), abs=0.1)
    vectors, windows = settling_vectors(tt_header.vdd_v, 900.0)
    with pytest.raises(measure.MeasureError, match="the output's fall not settled by 50% of its window: both line ends "
                                                   "within 1% of VDD from 460.5 ps after the input edge of 910 ps"):
        net_energy.edge_results(tt_header, line, NETS["t"], vectors, windows)


class ReachedNgspice(Exception):
    pass


@pytest.fixture
def no_simulation(monkeypatch):
    def reached(*_args, **_kwargs):
        raise ReachedNgspice

    monkeypatch.setattr(_session, "session", reached)


def test_a_run_just_inside_the_count_limit_reaches_ngspice(no_simulation, extracted, the_kit, tt, tt_header,
                                                          tmp_path):
    # as the last case below at a TD of 173.5 ns: 999,562 time points
    with pytest.raises(ReachedNgspice):
        net_energy.net_energy(the_kit, tt, tt_header, INV2, "A", long_net("t", z0_ohm=50.0, td_ps=173500.0),
                              RISE_SLEW_PS, FALL_SLEW_PS, RECEIVER_FF, extracted[INV2], tmp_path)


@pytest.mark.parametrize("change, match", [
    ({"rise_slew_ps": 0.0}, "the rise slew in ps must be positive, not 0.0"),
    ({"fall_slew_ps": -300.0}, "the fall slew in ps must be positive, not -300.0"),
    ({"rise_slew_ps": math.nan}, "the rise slew in ps must be positive"),
    ({"fall_slew_ps": "fast"}, "the fall slew in ps must be a number, not 'fast'"),
    ({"receiver_ff": 0.0}, "the receivers' capacitance in fF must be positive"),
    ({"cell": "sky130_fd_sc_hd__xor2_1"}, "sky130_fd_sc_hd__xor2_1 has no arc in cells.py"),
    ({"in_pin": "B"}, "has no input pin 'B'"),
    ({"netlist": "missing"}, "no extracted netlist .*missing.spice for sky130_fd_sc_hd__inv_2"),
    ({"net": long_net("rlc", r_ohm_per_mm=10.0, l_nh_per_mm=1.0, c_ff_per_mm=200.0, length_mm=1.0, sections=4)},
     "net line_rlc: the energy deck takes a line of kind t, ltra, rc, not 'rlc'"),
    ({"net": long_net("t", z0_ohm=50.0)}, "net line_t: td_ps must be a number, not None"),
    ({"net": long_net("ltra", l_nh_per_mm=0.5, c_ff_per_mm=-200.0, length_mm=1.0)},
     "net line_ltra: c_ff_per_mm must be positive, not -200.0"),
    ({"net": long_net("rc", r_ohm_per_mm=100.0, c_ff_per_mm=200.0, length_mm=1.0, sections=0)},
     "net line_rc: sections must be positive"),
    # the run's (20 + 166.7 + 500 + 2 x (500 + 24 TD)) ps at steps of 166.7 ps / 20: 1,000,714 time points at a
    # TD of 173.7 ns, just past 1,000,000
    ({"net": long_net("t", z0_ohm=50.0, td_ps=173700.0)}, "would take 1,000,714 steps of 8.33 ps"),
])
def test_garbled_input_fails_with_one_error_before_any_run(no_simulation, extracted, the_kit, tt, tt_header,
                                                            tmp_path, change, match):
    arguments = dict(cell=INV2, in_pin="A", net=NETS["t"], rise_slew_ps=RISE_SLEW_PS, fall_slew_ps=FALL_SLEW_PS,
                     receiver_ff=RECEIVER_FF, netlist=extracted[INV2])
    arguments.update(change)
    if arguments["netlist"] == "missing":
        arguments["netlist"] = tmp_path / f"{INV2}.missing.spice"
    with pytest.raises(UsherError, match=match) as caught:
        net_energy.net_energy(the_kit, tt, tt_header, run_dir=tmp_path, **arguments)
    assert "\n" not in str(caught.value)
