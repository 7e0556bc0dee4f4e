"""The three cases of the second design review, run in ngspice at tt, with their figures printed."""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
VENV_BIN = ROOT / ".venv" / "bin"
# the shipped tt header's nom_voltage and slew thresholds
VDD_V = 1.8
SLEW_LOWER, SLEW_UPPER = 0.2, 0.8
BUF8 = "sky130_fd_sc_hd__buf_8"
EBUFN2 = "sky130_fd_sc_hd__ebufn_2"

FAILURE = re.compile(r"(error|timestep too small|singular matrix|aborted|no convergence|could not find|"
                     r"unknown subckt|unknown model|iteration limit)", re.I)


class CaseError(Exception):
    pass


def models_path() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CaseError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise CaseError(f"model library not found: {path}")
    return path


def netlist_path(cell: str, out: Path) -> Path:
    for path in (ROOT / "build/extracted" / f"{cell}.spice",
                 ROOT / "build/design_review/extracted" / f"{cell}.spice",
                 out / "extracted" / f"{cell}.spice"):
        if path.is_file():
            return path
    subprocess.run([str(VENV_BIN / "usher-wave"), "extract", cell, "-o", str(out)], check=True, cwd=ROOT)
    path = out / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise CaseError(f"usher-wave extract wrote no {path}")
    return path


def subckt_ports(path: Path, cell: str) -> list[str]:
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CaseError(f"no .subckt {cell} in {path}")


def run_deck(name: str, out: Path, **values) -> tuple[np.ndarray, str]:
    """The wrdata columns (time once, then each vector) and the log of one rendered deck."""
    tag = values.pop("tag", Path(name).stem)
    deck = out / f"{tag}.sp"
    data = out / f"{tag}.dat"
    log = out / f"{tag}.log"
    text = Template((HERE / name).read_text()).substitute(
        models=models_path(), options=ROOT / "src/usher_wave/spice/options.sp", out=data, **values)
    deck.write_text(text)
    if data.exists():
        data.unlink()
    # one thread a run, as the project's own session sets
    (out / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=out)
    log.write_text(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad or not data.is_file():
        raise CaseError(f"ngspice failed on {deck} (exit {result.returncode}): {bad[:3]}; log {log}")
    columns = np.loadtxt(data)
    # wrdata writes a time column before every vector
    vectors = [columns[:, k] for k in range(1, columns.shape[1], 2)]
    return np.column_stack([columns[:, 0]] + vectors), result.stdout


def printed(log: str, name: str) -> float:
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
    if not match:
        raise CaseError(f"ngspice printed no {name}")
    return float(match.group(1))


def crossing(t, v, level, edge, after=-np.inf):
    """First crossing of level on a 'rise' or 'fall' at or after `after`, or None."""
    offset = v - level
    if edge == "rise":
        index = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    else:
        index = np.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]
    times = t[index] - offset[index] * (t[index + 1] - t[index]) / (offset[index + 1] - offset[index])
    times = times[times >= after]
    return float(times[0]) if times.size else None


def must_cross(t, v, level, edge, what, after=-np.inf):
    time = crossing(t, v, level, edge, after)
    if time is None:
        raise CaseError(f"{what}: no {edge} crossing of {level:.4g} V")
    return time


def transition_20_80(t, v, what, after=-np.inf):
    """From the first rising 20 % crossing to the first 80 % crossing after it."""
    t20 = must_cross(t, v, SLEW_LOWER * VDD_V, "rise", what, after)
    t80 = must_cross(t, v, SLEW_UPPER * VDD_V, "rise", what, t20)
    return t20, t80


def settle_time(t, voltages, tolerance_v):
    """The time from which every voltage stays within tolerance_v of its own last value."""
    outside = np.zeros(t.size, dtype=bool)
    for v in voltages:
        outside |= np.abs(v - v[-1]) > tolerance_v
    if not outside.any():
        return float(t[0])
    last = int(np.nonzero(outside)[0][-1])
    if last >= t.size - 2:
        raise CaseError("the run ends before the line has settled")
    return float(t[last + 1])


def charge_c(t, current, t0, t1):
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    currents = np.concatenate(([np.interp(t0, t, current)], current[inside], [np.interp(t1, t, current)]))
    return float(np.trapezoid(currents, times))


def case1(out: Path, max_step_ps: float) -> None:
    td_ps, slew_ps, c_rx_ff, t_first_ps = 200.0, 20.0, 3.0, 50.0
    columns, log = run_deck("case1_lc_receiver_transition.sp", out, netlist=netlist_path(BUF8, out),
                            td_ps=td_ps, slew_ps=slew_ps, c_rx_ff=c_rx_ff, lambda_p=1.0, t_first_ps=t_first_ps,
                            t_stop_ps=3000, t_max_step_ps=max_step_ps)
    t, v_a, v_near, v_far, v_lump = (columns[:, k] for k in range(5))
    i_final_a, z0_ohm = printed(log, "i_final_a"), printed(log, "z0_ohm")
    c_line_ff = td_ps / z0_ohm * 1e3
    t_in = must_cross(t, v_a, 0.5 * VDD_V, "rise", "A")
    t_launch = must_cross(t, v_near, 0.1 * VDD_V, "rise", "near end")
    near_plateau_v = np.interp(t_launch + td_ps * 1e-12, t, v_near)
    far_step_v = np.interp(t_launch + 2 * td_ps * 1e-12, t, v_far)

    print("case 1: buf_8 rising, T line TD = T0 = %.0f ps, far end %.0f fF; lumped C = T0/Z0 + %.0f fF"
          % (td_ps, c_rx_ff, c_rx_ff))
    print(f"  I_final_ma = {i_final_a * 1e3:.4f}   z0_ohm = VDD/(2 I_final) = {z0_ohm:.1f}   "
          f"c_line_ff = T0/Z0 = {c_line_ff:.1f}   input slew_ps = {slew_ps:.0f} (ramp {slew_ps / 0.6:.1f} ps)")
    print(f"  near-end first plateau at launch + T0: {near_plateau_v:.3f} V = {near_plateau_v / VDD_V:.3f} VDD")
    print(f"  far-end first step at launch + 2 T0: {far_step_v:.3f} V = {far_step_v / VDD_V:.3f} VDD")
    for name, v in (("far end", v_far), ("near end", v_near), ("lumped", v_lump)):
        t20, t80 = transition_20_80(t, v, name)
        t50 = must_cross(t, v, 0.5 * VDD_V, "rise", name)
        print(f"  {name:9s} transition_20_80_ps = {(t80 - t20) * 1e12:7.1f}"
              f"   arrival_50_ps = {(t50 - t_in) * 1e12:7.1f}"
              f"   (20 % at {t20 * 1e12:.1f} ps, 80 % at {t80 * 1e12:.1f} ps)")

    t80_first = must_cross(t, v_far, SLEW_UPPER * VDD_V, "rise", "far end")
    t_dip = crossing(t, v_far, SLEW_UPPER * VDD_V, "fall", after=t80_first)
    if t_dip is not None:
        print(f"  far end dips back below 80 % at {t_dip * 1e12:.1f} ps (min {v_far[t > t_dip].min():.3f} V after it;"
              f" the near end's launch undershoot, reflected)")
    print(f"  2 T0 = {2 * td_ps:.0f} ps; 0.6 * 2 T0 = {1.2 * td_ps:.0f} ps (constant-current estimate)")


def case2(out: Path, max_step_ps: float) -> None:
    td_ps, slew_ps, lambda_p, t_first_ps = 50.0, 20.0, 1.6, 50.0
    columns, log = run_deck("case2_edyn_window.sp", out, netlist=netlist_path(BUF8, out), td_ps=td_ps,
                            slew_ps=slew_ps, lambda_p=lambda_p, t_first_ps=t_first_ps, t_stop_ps=10000,
                            t_max_step_ps=max_step_ps)
    t, v_a, v_near, v_far, v_lump, i_line, i_vpwr, i_lump, i_vpwr_lump = (columns[:, k] for k in range(9))
    i_final_a, z0_ohm = printed(log, "i_final_a"), printed(log, "z0_ohm")
    c_f = td_ps * 1e-12 / z0_ohm
    cv2_fj = c_f * VDD_V ** 2 * 1e15
    t_start = t_first_ps * 1e-12
    t_launch = must_cross(t, v_near, 0.1 * VDD_V, "rise", "near end")
    t_first_reach = must_cross(t, v_near, 0.99 * VDD_V, "rise", "near end")
    t_settled = settle_time(t, (v_near, v_far), 0.01 * VDD_V)
    if t_settled > 0.5 * t[-1]:
        raise CaseError("case 2: the line settles in the second half of the run; lengthen it")
    near_plateau_v = np.interp(t_launch + td_ps * 1e-12, t, v_near)

    print(f"case 2: buf_8 rising into a T line, lambda_p = {lambda_p}, TD = T0 = {td_ps:.0f} ps, far end open")
    print(f"  I_final_ma = {i_final_a * 1e3:.4f}   z0_ohm = lambda_p VDD/(2 I_final) = {z0_ohm:.1f}   "
          f"C = T0/Z0 = {c_f * 1e15:.2f} fF   C VDD^2 = {cv2_fj:.2f} fJ")
    print(f"  near-end first plateau at launch + T0: {near_plateau_v:.3f} V = {near_plateau_v / VDD_V:.3f} VDD;"
          f"  peaks: near {v_near.max():.3f} V, far {v_far.max():.3f} V")
    print(f"  window (i)  ends when the near end first reaches 0.99 VDD: {t_first_reach * 1e12:.1f} ps")
    print(f"  window (ii) ends when both ends stay within 1 % of VDD of their final values: {t_settled * 1e12:.1f} ps"
          f" (run to {t[-1] * 1e12:.0f} ps; finals {v_near[-1]:.4f} V, {v_far[-1]:.4f} V)")
    for label, t_end in (("(i) ", t_first_reach), ("(ii)", t_settled), ("end ", float(t[-1]))):
        line_fj = VDD_V * charge_c(t, i_line, t_start, t_end) * 1e15
        vpwr_fj = -VDD_V * charge_c(t, i_vpwr, t_start, t_end) * 1e15
        print(f"  {label} VDD * charge into the line = {line_fj:7.2f} fJ = {line_fj / cv2_fj:.3f} C VDD^2"
              f"   cell VPWR energy = {vpwr_fj:7.2f} fJ = {vpwr_fj / cv2_fj:.3f} C VDD^2")
    lump_fj = VDD_V * charge_c(t, i_lump, t_start, float(t[-1])) * 1e15
    vpwr_lump_fj = -VDD_V * charge_c(t, i_vpwr_lump, t_start, float(t[-1])) * 1e15
    print(f"  lumped C = T0/Z0, same driver, whole run: VDD * charge into C = {lump_fj:.2f} fJ"
          f" = {lump_fj / cv2_fj:.3f} C VDD^2   cell VPWR energy = {vpwr_lump_fj:.2f} fJ")


def case3(out: Path, max_step_ps: float) -> None:
    models_path()
    netlist = netlist_path(EBUFN2, out)
    kit_spice = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    ports, kit_ports = subckt_ports(netlist, EBUFN2), subckt_ports(kit_spice, EBUFN2)
    if ports != kit_ports:
        raise CaseError(f"{netlist}: ports {ports} differ from the kit's {kit_ports}")
    load_ff, slew_ps, t_first_ps = 100.0, 20.0, 200.0
    print(f"case 3: ebufn_2 (ports {' '.join(ports)}, as the kit SPICE), TE_B 0 -> 1, slew_ps = {slew_ps:.0f},"
          f" Z at {load_ff:.0f} fF plus r_pull_ohm to the opposite rail")

    delays = {}
    for r_pull_ohm in (10000, 20000):
        columns, _ = run_deck("case3_three_state_disable.sp", out, netlist=netlist, tag=f"case3_r{r_pull_ohm}",
                              r_pull_ohm=r_pull_ohm, load_ff=load_ff, slew_ps=slew_ps, t_first_ps=t_first_ps,
                              t_stop_ps=3000, t_max_step_ps=max_step_ps)
        t, v_teb, v_high, v_low = (columns[:, k] for k in range(4))
        t_teb = must_cross(t, v_teb, 0.5 * VDD_V, "rise", "TE_B")
        rc_s = r_pull_ohm * load_ff * 1e-15
        before = t < t_first_ps * 1e-12
        # OpenSTA reads cell_fall of a three_state_disable arc as 1 -> Z and cell_rise as 0 -> Z
        for edge, v, sign in (("1->Z", v_high, -1), ("0->Z", v_low, +1)):
            v_before = float(v[before][-1])
            rail = VDD_V if sign < 0 else 0.0
            direction = "fall" if sign < 0 else "rise"

            t_rail = crossing(t, v, rail + sign * 0.1 * VDD_V, direction, after=t_first_ps * 1e-12)
            if t_rail is not None:
                rail_text = f"{(t_rail - t_teb) * 1e12:.1f} ps"
            elif abs(v_before - rail) > 0.1 * VDD_V:
                rail_text = "no crossing: Z sits beyond it before TE_B moves"
            else:
                raise CaseError(f"case 3, r_pull_ohm {r_pull_ohm}, {edge}: no crossing of the rail threshold")

            t_level = must_cross(t, v, v_before + sign * 0.1 * VDD_V, direction, f"Z {edge}",
                                 after=t_first_ps * 1e-12)
            delay_ps = (t_level - t_teb) * 1e12
            to_pull_rail_v = abs(v_before - (0.0 if sign < 0 else VDD_V))
            hand_rail_ps = np.log(1 / 0.9) * rc_s * 1e12
            hand_level_ps = np.log(to_pull_rail_v / (to_pull_rail_v - 0.1 * VDD_V)) * rc_s * 1e12
            delays[(r_pull_ohm, edge)] = delay_ps
            print(f"  r_pull_ohm {r_pull_ohm:5d} {edge}: Z before = {v_before:.3f} V"
                  f" ({abs(v_before - rail) / VDD_V * 100:4.1f} % of VDD off its rail); from the rail: {rail_text};"
                  f" from Z's level: {delay_ps:6.1f} ps;"
                  f" hand ln(1/0.9) R C = {hand_rail_ps:.1f} ps, from Z's level {hand_level_ps:.1f} ps")

    for edge in ("1->Z", "0->Z"):
        print(f"  {edge}: 20 kohm / 10 kohm = {delays[(20000, edge)] / delays[(10000, edge)]:.3f}")
    for r_pull_ohm in (10000, 20000):
        print(f"  r_pull_ohm {r_pull_ohm}: 1->Z / 0->Z = "
              f"{delays[(r_pull_ohm, '1->Z')] / delays[(r_pull_ohm, '0->Z')]:.3f}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "build/design_review")
    parser.add_argument("--max-step-ps", type=float, default=1.0, help="transient maximum step (ps)")
    parser.add_argument("--case", type=int, choices=(1, 2, 3), action="append", help="run only these cases")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        for number, run_case in ((1, case1), (2, case2), (3, case3)):
            if not args.case or number in args.case:
                run_case(args.out.resolve(), args.max_step_ps)
    except CaseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
