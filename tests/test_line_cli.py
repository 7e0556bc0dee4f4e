"""`usher-wave line` and `report`: bad input, and one run of `line` on inv_2 checked by hand."""
from __future__ import annotations

import io
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from click.testing import CliRunner

from usher_wave.cli import main
from usher_wave.driver import stages
from usher_wave.driver.levels import line_pins, pin_levels
from usher_wave.kit import UsherError, get_kit
from usher_wave.line import command, figures

INV = "sky130_fd_sc_hd__inv_2"
BUF = "sky130_fd_sc_hd__buf_8"
NAND = "sky130_fd_sc_hd__nand2_4"
EBUFN = "sky130_fd_sc_hd__ebufn_2"
CASES_HEADER = ("case,cell,pin,edge,topology,slew_ps,z0_ohm,td_ps,r_ohm_per_mm,l_nh_per_mm,c_ff_per_mm,length_mm,"
                "sections,c_rx_ff,lambda,plateau_margin_pct_vdd")
VDD = 1.8
USHER_WAVE = [sys.executable, "-m", "usher_wave.cli"]


def run_line(*args) -> tuple[int, str, str]:
    result = CliRunner().invoke(main, ["line", *args])
    return result.exit_code, result.stdout, result.stderr


@pytest.mark.parametrize("args, why", [
    (["--z0", "0", "--td", "100p", "--slew", "20p"], "--z0 must be positive"),
    (["--z0", "-50", "--td", "100p", "--slew", "20p"], "--z0 must be positive"),
    (["--z0", "nan", "--td", "100p", "--slew", "20p"], "--z0 must be positive"),
    (["--z0", "1500", "--td", "-1p", "--slew", "20p"], "--td must be positive"),
    (["--z0", "1500", "--td", "0", "--slew", "20p"], "--td must be positive"),
    (["--z0", "1500", "--td", "abc", "--slew", "20p"], "--td must be a time"),
    (["--z0", "1500", "--td", "100p", "--slew", "0p"], "--slew must be positive"),
    (["--z0", "1500", "--td", "100p", "--slew", "20p", "--c-rx", "-1"], "--c-rx must be a capacitance"),
])
def test_bad_line_values_exit_with_one_line_and_write_nothing(tmp_path, args, why):
    code, _, stderr = run_line(INV, *args, "-o", str(tmp_path))
    assert code == 1
    assert stderr.count("\n") == 1 and why in stderr
    assert list(tmp_path.iterdir()) == []


def test_a_cell_with_no_fit_names_fit_driver(inv2_fitted, tmp_path):
    shutil.copytree(inv2_fitted / "extracted", tmp_path / "extracted")
    code, _, stderr = run_line(BUF, "--z0", "400", "--td", "100p", "--slew", "20p", "-o", str(tmp_path))
    assert code == 1 and stderr.count("\n") == 1
    assert "no driver fit for sky130_fd_sc_hd__buf_8" in stderr and "usher-wave fit-driver" in stderr
    assert not (tmp_path / "line").exists()


@pytest.mark.parametrize("edit, why", [
    (lambda record: record["pins"]["A"]["edges"]["fall"].update(pv=-0.5), "'pv' is -0.5"),
    (lambda record: record["pins"]["A"]["edges"]["rise"].pop("vt_v"), "'vt_v' is None"),
    (lambda record: record.update(cell="sky130_fd_sc_hd__inv_4"), "is for 'sky130_fd_sc_hd__inv_4'"),
    (lambda record: record.pop("pins"), "has no 'pins'"),
    (lambda record: record.update(pins={"B": record["pins"]["A"]}), "has no fit of pin 'A' (pins B)"),
])
def test_a_garbled_fit_fails_with_one_line(inv2_fitted, tmp_path, edit, why):
    shutil.copytree(inv2_fitted / "extracted", tmp_path / "extracted")
    source = inv2_fitted / "drivers" / "tt" / f"{INV}.json"
    record = json.loads(source.read_text())
    edit(record)
    (tmp_path / "drivers" / "tt").mkdir(parents=True)
    (tmp_path / "drivers" / "tt" / f"{INV}.json").write_text(json.dumps(record))
    code, _, stderr = run_line(INV, "--z0", "1500", "--td", "100p", "--slew", "20p", "-o", str(tmp_path))
    assert code == 1 and stderr.count("\n") == 1 and why in stderr


@pytest.mark.parametrize("cell, why", [
    ("sky130_fd_sc_hd__nand2_1", "has no arc"),
    ("sky130_fd_sc_hd__nocell", "sky130_fd_sc_hd__nocell"),
])
def test_a_cell_that_line_cannot_drive_fails_with_one_line(tmp_path, cell, why):
    code, _, stderr = run_line(cell, "--z0", "1500", "--td", "100p", "--slew", "20p", "-o", str(tmp_path))
    assert code == 1 and stderr.count("\n") == 1 and why in stderr


def test_the_kit_nokit_is_refused(tmp_path):
    result = CliRunner().invoke(main, ["--kit", "nokit", "line", INV, "--z0", "1500", "--td", "100p", "--slew",
                                       "20p", "-o", str(tmp_path)])
    assert result.exit_code == 1 and result.stderr.count("\n") == 1 and "nokit" in result.stderr


def test_report_without_fits_names_fit_driver(tmp_path):
    result = CliRunner().invoke(main, ["report", "--corner", "tt", "-o", str(tmp_path)])
    assert result.exit_code == 1 and result.stderr.count("\n") == 1
    assert "usher-wave fit-driver" in result.stderr


def test_line_on_inv_2_at_lambda_n_1_by_hand(inv2_fitted, tmp_path):
    out = shutil.copytree(inv2_fitted, tmp_path / "out")
    fit = json.loads((out / "drivers" / "tt" / f"{INV}.json").read_text())
    edges = fit["pins"]["A"]["edges"]
    i_final_p, i_final_n = edges["rise"]["i_final_a"], edges["fall"]["i_final_a"]
    # lambda-n = 1 where Z0 = VDD / (2 I_final,n)
    z0 = round(VDD / (2 * i_final_n), 1)
    result = subprocess.run([*USHER_WAVE, "line", INV, "--z0", str(z0), "--td", "100p", "--slew", "20p",
                             "--csv", "--plot", "--jobs", "2", "-o", str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = result.stdout

    # lambda-p = 2 I_final,p Z0 / VDD (eq. 31), lambda-n 1.000 (eq. 32)
    assert f"lambda-p {2 * i_final_p * z0 / VDD:.3f}  lambda-n 1.000" in text
    assert "regime 'line'" in text and "own solver:" in text

    # the 0 V sources' rows: the turning-off device's gate returns more charge through its source than the
    # short circuit (a few 1e-5 fJ on inv_2) draws, by a few fJ
    for label in (command.SUPPLY_ROWS["fall"][0], command.SUPPLY_ROWS["rise"][0]):
        measured_fj, solver_fj = supply_row(text, label)
        assert -10.0 < measured_fj < -0.5 and -10.0 < solver_fj < -0.5
    assert text.count("VPU row: VDD x the charge that VPWR gives the pull-up") == 1
    assert text.count("VPD row: VDD x the charge that the pull-down gives VGND") == 1
    assert "outside 0.3 < lambda < 1.6" not in text.split("rise at the output")[0]

    # E_dyn per cycle against (T0/Z0 + C_rx) VDD^2, which leaves out the cell's own output capacitance
    measured_fj, solver_fj, closed_fj, _ = edyn_row(text)
    assert closed_fj == pytest.approx((100e-12 / z0 + 2e-15) * VDD ** 2 * 1e15, rel=1e-3)
    assert 1.0 < measured_fj / closed_fj < 1.15
    assert abs(solver_fj - measured_fj) < max(0.05 * measured_fj, 0.5)

    stem = f"{INV}.A.tt.z{z0:g}.td100p.slew20p"
    csv = (out / "line" / f"{stem}.csv").read_text().splitlines()
    assert csv[0].startswith("time_ps,in_v,gate_v,near_v,far_v,pull_up_channel_ua")
    assert "closed_near_rise_v" in csv[0] and "solver_far_v" in csv[0] and len(csv) > 1000
    assert (out / "line" / f"{stem}.png").stat().st_size > 10_000


def supply_row(text: str, label: str) -> tuple[float, float]:
    row = next(line for line in text.splitlines() if label in line)
    words = row.split("(fJ)")[1].split()
    return float(words[0]), float(words[1])


def edyn_row(text: str, playback: bool = False) -> tuple[float, ...]:
    """ngspice's, the solver's, the closed form's and the lumped T0/Z0's E_dyn per cycle in fJ from `line`'s
    table, and the playback's last with --playback."""
    row = next(line for line in text.splitlines() if "E_dyn per cycle" in line)
    words = row.split("(fJ)")[1].split()
    # ngspice, solver, the solver's error in fJ and its share of the bound, [playback, the solver's error
    # against it in fJ and its share], closed form, its error in %, lumped
    if playback:
        return float(words[0]), float(words[1]), float(words[9]), float(words[-1]), float(words[5])
    return float(words[0]), float(words[1]), float(words[5]), float(words[-1])


def test_edyn_per_cycle_of_an_overdriven_line_against_c_vdd2(inv2_fitted, tmp_path):
    """lambda-p 1.6: the far end overshoots and rings, and E_dyn per cycle still comes to C VDD^2 once the window
    runs until both ends have settled, in ngspice and in the own solver. C is all that the output charges, the
    cell's own capacitance with it, as ngspice finds it on the lumped T0/Z0; T0/Z0 + C_rx alone is 21 % short
    of it here, where a window that closes at the near end's first 0.99 VDD reads about 11 % high."""
    out = shutil.copytree(inv2_fitted, tmp_path / "out")
    fit = json.loads((out / "drivers" / "tt" / f"{INV}.json").read_text())
    z0 = round(1.6 * VDD / (2 * fit["pins"]["A"]["edges"]["rise"]["i_final_a"]), 1)
    result = subprocess.run([*USHER_WAVE, "line", INV, "--z0", str(z0), "--td", "50p", "--slew", "20p", "--edge",
                             "rise", "--playback", "--jobs", "2", "-o", str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "lambda-p 1.600" in result.stdout
    assert "playback: the fitted driver's tables in ngspice" in result.stdout
    measured_fj, solver_fj, closed_fj, lumped_fj, played_fj = edyn_row(result.stdout, playback=True)
    assert closed_fj == pytest.approx((50e-12 / z0 + 2e-15) * VDD ** 2 * 1e15, rel=1e-3)
    assert measured_fj > closed_fj
    assert measured_fj == pytest.approx(lumped_fj, rel=0.02, abs=0.0)
    assert solver_fj == pytest.approx(lumped_fj, rel=0.02, abs=0.0)
    # the playback is a second ngspice run of the same deck on the fitted driver
    assert played_fj == pytest.approx(lumped_fj, rel=0.02, abs=0.0)


def test_line_without_solver_tables_names_fit_driver(inv2_fitted, tmp_path):
    shutil.copytree(inv2_fitted / "extracted", tmp_path / "extracted")
    (tmp_path / "drivers" / "tt").mkdir(parents=True)
    shutil.copy(inv2_fitted / "drivers" / "tt" / f"{INV}.json", tmp_path / "drivers" / "tt")
    code, _, stderr = run_line(INV, "--z0", "1500", "--td", "100p", "--slew", "20p", "-o", str(tmp_path))
    assert code == 1 and stderr.count("\n") == 1
    assert "no driver tables" in stderr and "fit-driver" in stderr
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("out_edge, terminal", [("fall", "pull_up_terminal"), ("rise", "pull_down_terminal")])
def test_the_supply_row_is_the_short_circuit_less_the_gate_s_return(out_edge, terminal):
    """By hand: a 50 uA triangle over 100 ps through both devices (2.5 fC) and a 2 fF gate-to-source
    capacitance whose gate swings a full VDD in 100 ps, which returns 3.6 fC through the rail's source."""
    time_s = np.linspace(0.0, 2000e-12, 2001)
    ramp = np.interp(time_s, [0.0, 500e-12, 600e-12], [0.0, 0.0, VDD])
    settle = np.interp(time_s, [0.0, 550e-12, 650e-12], [0.0, 0.0, VDD])
    short_a = np.interp(time_s, [0.0, 500e-12, 550e-12, 600e-12], [0.0, 0.0, 50e-6, 0.0])
    gate_return_a = -2e-15 * np.gradient(ramp, time_s)
    vectors = {"time": time_s, "in": ramp if out_edge == "fall" else VDD - ramp,
               "gate": ramp if out_edge == "fall" else VDD - ramp,
               "near": VDD - settle if out_edge == "fall" else settle, "pull_up": short_a, "pull_down": short_a,
               "pull_up_through": short_a, "pull_down_through": short_a}
    vectors["far"] = vectors["near"]
    vectors["pull_up_terminal"] = vectors["pull_down_terminal"] = np.zeros_like(time_s)
    vectors[terminal] = short_a + gate_return_a
    in_edge = "rise" if out_edge == "fall" else "fall"
    edge = figures.edge_figures(vectors, VDD, in_edge, out_edge, 0.0, 2000e-12, 100e-12)
    assert edge["esc_terminal_j"] == pytest.approx(VDD * (2.5e-15 - 2e-15 * VDD), rel=1e-3)
    assert edge["esc_terminal_j"] < 0
    assert command.SUPPLY_ROWS[out_edge][0] == ("pull-up's VDD x charge from VPWR (VPU)" if out_edge == "fall"
                                                else "pull-down's VDD x charge into VGND (VPD)")


@pytest.mark.parametrize("cell, pins", [(NAND, ["A", "B"]), (EBUFN, ["A"])])
def test_a_cell_with_a_multi_input_output_stage_is_taken_and_without_a_fit_names_fit_driver(tmp_path, cell, pins):
    """line no longer refuses nand2_4 and ebufn_2: each input pin of a combinational arc is taken (by default the
    first), and a cell that has no fit yet names fit-driver, as any other does."""
    for pin in [None, *pins]:
        code, _, stderr = run_line(cell, "--z0", "400", "--td", "100p", "--slew", "20p",
                                   *(["--pin", pin] if pin else []), "-o", str(tmp_path / "out"))
        assert code == 1 and stderr.count("\n") == 1
        assert f"no driver fit for {cell} at tt" in stderr and f"run `usher-wave fit-driver {cell}" in stderr
        assert "not built" not in stderr
    # a pin that switches no combinational arc (ebufn_2's enable) or no pin at all is refused
    for pin in ("TE_B", "C"):
        code, _, stderr = run_line(cell, "--z0", "400", "--td", "100p", "--slew", "20p", "--pin", pin,
                                   "-o", str(tmp_path / "out"))
        assert code == 1 and stderr.count("\n") == 1
        assert f"--pin must be an input of a combinational arc of {cell} ({', '.join(pins)}), not '{pin}'" in stderr
    assert not (tmp_path / "out").exists()


def held_by_output(all_stages: list, levels) -> dict:
    """Each stage's swept gate and held levels by its output net, with the extraction's _ for the kit's #."""
    def named(net: str) -> str:
        return net.replace("#", "_")

    return {named(stage.output_net): (named(levels.stage(stage.index).gate_net),
                                      tuple((named(net), level) for net, level in levels.stage(stage.index).held))
            for stage in all_stages}


def test_line_and_fit_driver_decide_alike_on_the_kit_and_the_extracted_netlists(extracted):
    """Every stage of every cell is driven through one gate with its other gates held, for each input pin of a
    combinational arc, alike on the kit's netlist and on the extraction; without the held levels a stage of
    more than one gate is refused."""
    kit = get_kit()
    for cell, netlist_file in extracted.items():
        found = []
        for netlist in (stages.kit_netlist(kit, cell), stages.read_netlist(netlist_file, cell)):
            all_stages = stages.find_stages(netlist)
            stage = stages.output_stage(all_stages)
            assert stages.drives_one_gate(stage) is (cell not in (NAND, EBUFN))
            if not stages.drives_one_gate(stage):
                with pytest.raises(UsherError, match="needs the other gates' levels"):
                    stages.instance_nodes(stage, "g", "o")
            holds = {}
            for pin in line_pins(cell):
                levels = pin_levels(all_stages, cell, pin)
                for each in all_stages:
                    stages.instance_nodes(each, "g", "o", levels.stage(each.index))
                holds[pin] = held_by_output(all_stages, levels)
            found.append(holds)
        assert found[0] == found[1], cell
    # by hand: nand2_4 switches one input with the other high; ebufn_2's A reaches Z through the inner net
    # a_27_47 with the enabled driver's other gates, a_214_47 high and TE_B low
    assert found_for(extracted, NAND) == {"A": {"Y": ("A", (("B", 1),))}, "B": {"Y": ("B", (("A", 1),))}}
    assert found_for(extracted, EBUFN)["A"]["Z"] == ("a_27_47_", (("a_214_47_", 1), ("TE_B", 0)))
    with pytest.raises(UsherError, match="nocell is not in the kit SPICE"):
        stages.kit_netlist(kit, "sky130_fd_sc_hd__nocell")


def found_for(extracted, cell: str) -> dict:
    all_stages = stages.find_stages(stages.read_netlist(extracted[cell], cell))
    return {pin: held_by_output(all_stages, pin_levels(all_stages, cell, pin)) for pin in line_pins(cell)}


def garble_tables(inv2_fitted, out, how: str) -> None:
    shutil.copytree(inv2_fitted / "extracted", out / "extracted")
    shutil.copytree(inv2_fitted / "drivers", out / "drivers")
    tables = out / "drivers" / "tt" / f"{INV}.A.tables.npz"
    if how == "truncated":
        tables.write_bytes(tables.read_bytes()[:100_000])
    else:
        # the same arrays, named for another cell
        with np.load(io.BytesIO(tables.read_bytes())) as data:
            arrays = {name: data[name] for name in data.files}
        arrays["cell"] = np.array(BUF)
        buffer = io.BytesIO()
        np.savez(buffer, **arrays)
        tables.write_bytes(buffer.getvalue())


def files_under(folder: Path) -> set:
    return {(path, path.stat().st_mtime_ns) for path in folder.rglob("*")}


@pytest.mark.parametrize("how, why", [("truncated", "are garbled"),
                                      ("other cell", f"are for {BUF} pin A at tt, not {INV} pin A at tt")])
def test_bad_driver_tables_are_refused_before_any_run_of_line(inv2_fitted, tmp_path, how, why):
    out = tmp_path / "out"
    garble_tables(inv2_fitted, out, how)
    before = files_under(out)
    code, _, stderr = run_line(INV, "--z0", "1500", "--td", "100p", "--slew", "20p", "-o", str(out))
    assert code == 1 and stderr.count("\n") == 1
    assert f"driver tables {out / 'drivers' / 'tt' / (INV + '.A.tables.npz')} {why}" in stderr and "fit-driver" in stderr
    assert files_under(out) == before


@pytest.mark.parametrize("how, why", [("truncated", "are garbled"),
                                      ("other cell", f"are for {BUF} pin A at tt, not {INV} pin A at tt")])
def test_bad_driver_tables_are_refused_before_any_run_of_line_checks(inv2_fitted, tmp_path, how, why):
    out = tmp_path / "out"
    garble_tables(inv2_fitted, out, how)
    cases = tmp_path / "cases.csv"
    cases.write_text(f"{CASES_HEADER}\nfine,{INV},A,rise,t,35,2315,50,,,,,,2,0.7,11.24\n")
    before = files_under(out)
    result = CliRunner().invoke(main, ["line-checks", str(cases), "-o", str(out), "--jobs", "1"])
    assert result.exit_code == 1 and result.stderr.count("\n") == 1 and why in result.stderr
    assert files_under(out) == before
