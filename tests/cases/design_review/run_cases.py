"""Runs the three decks of the second review of the plan (tt, 25 C, 1.8 V) and prints their figures.

    .venv/bin/python tests/cases/design_review/run_cases.py [--max-step-ps 1] [--out build/design_review]

Each deck is a string.Template of a plain ngspice deck; this script fills in the paths and the case's
.param values, runs `ngspice -b` on it, and measures the `wrdata` output with NumPy. Rendered decks, logs
and waveforms go under --out (never committed). A failed run, a missing crossing or an unsettled run
stops the script with the deck's path; no figure is defaulted.
"""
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
VDD_V = 1.8  # the shipped tt header's nom_voltage
SLEW_LO, SLEW_HI = 0.2, 0.8  # the header's slew thresholds
BUF8 = "sky130_fd_sc_hd__buf_8"
EBUFN2 = "sky130_fd_sc_hd__ebufn_2"

_FAILURE = re.compile(r"(error|timestep too small|singular matrix|aborted|no convergence|could not find|"
                      r"unknown subckt|unknown model|iteration limit)", re.I)


class CaseError(Exception):
    pass


# ---------------------------------------------------------------- paths, netlists, runs

def models_path() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CaseError("PDK_ROOT is not set")
    p = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not p.is_file():
        raise CaseError(f"model library not found: {p}")
    return p


def netlist_path(cell: str, out: Path) -> Path:
    for p in (ROOT / "build/extracted" / f"{cell}.spice", ROOT / "build/design_review/extracted" / f"{cell}.spice",
              out / "extracted" / f"{cell}.spice"):
        if p.is_file():
            return p
    subprocess.run([str(VENV_BIN / "usher-wave"), "extract", cell, "-o", str(out)], check=True, cwd=ROOT)
    p = out / "extracted" / f"{cell}.spice"
    if not p.is_file():
        raise CaseError(f"usher-wave extract wrote no {p}")
    return p


def subckt_ports(path: Path, cell: str) -> list[str]:
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CaseError(f"no .subckt {cell} in {path}")


def run_deck(name: str, out: Path, **values) -> tuple[np.ndarray, str]:
    """Render HERE/name with the paths and values, run ngspice -b, return (wrdata columns, log)."""
    tag = values.pop("tag", Path(name).stem)
    deck = out / f"{tag}.sp"
    data = out / f"{tag}.dat"
    log = out / f"{tag}.log"
    text = Template((HERE / name).read_text()).substitute(
        models=models_path(), options=ROOT / "src/usher_wave/spice/options.sp", out=data, **values)
    deck.write_text(text)
    if data.exists():
        data.unlink()
    proc = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=out)
    log.write_text(proc.stdout + proc.stderr)
    bad = [ln for ln in (proc.stdout + proc.stderr).splitlines() if _FAILURE.search(ln)]
    if proc.returncode != 0 or bad or not data.is_file():
        raise CaseError(f"ngspice failed on {deck} (exit {proc.returncode}): {bad[:3]}; log {log}")
    cols = np.loadtxt(data)
    # wrdata writes a (time, value) pair per vector; keep the time once
    return np.column_stack([cols[:, 0]] + [cols[:, k] for k in range(1, cols.shape[1], 2)]), proc.stdout


def printed(log: str, name: str) -> float:
    m = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
    if not m:
        raise CaseError(f"ngspice printed no {name}")
    return float(m.group(1))


# ---------------------------------------------------------------- measurements (times in s, volts, amperes)

def crossing(t, v, level, edge, after=-np.inf):
    """First crossing of level, going up ('rise') or down ('fall'), at or after `after`; None if none."""
    d = v - level
    idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0] if edge == "rise" else \
        np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    times = t[idx] - d[idx] * (t[idx + 1] - t[idx]) / (d[idx + 1] - d[idx])
    times = times[times >= after]
    return float(times[0]) if times.size else None


def must_cross(t, v, level, edge, what, after=-np.inf):
    x = crossing(t, v, level, edge, after)
    if x is None:
        raise CaseError(f"{what}: no {edge} crossing of {level:.4g} V")
    return x


def transition_20_80(t, v, what, after=-np.inf):
    """Rising 20-80 % transition: first 20 % crossing to the first 80 % crossing after it."""
    t20 = must_cross(t, v, SLEW_LO * VDD_V, "rise", what, after)
    t80 = must_cross(t, v, SLEW_HI * VDD_V, "rise", what, t20)
    return t20, t80


def settle_time(t, vs, tol_v):
    """The time from which every v in vs stays within tol_v of its own last value to the end of the run."""
    outside = np.zeros(t.size, dtype=bool)
    for v in vs:
        outside |= np.abs(v - v[-1]) > tol_v
    if not outside.any():
        return float(t[0])
    k = int(np.nonzero(outside)[0][-1])
    if k >= t.size - 2:
        raise CaseError("the run ends before the line has settled")
    return float(t[k + 1])


def charge_c(t, i, t0, t1):
    """Integral of a current over [t0, t1], ends interpolated (coulombs)."""
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    ii = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    return float(np.trapezoid(ii, tt))


# ---------------------------------------------------------------- the cases

def case1(out: Path, max_step_ps: float) -> None:
    td_ps, slew_ps, c_rx_ff, t_first_ps = 200.0, 20.0, 3.0, 50.0
    cols, log = run_deck("case1_lc_receiver_transition.sp", out, netlist=netlist_path(BUF8, out),
                         td_ps=td_ps, slew_ps=slew_ps, c_rx_ff=c_rx_ff, lambda_p=1.0, t_first_ps=t_first_ps,
                         t_stop_ps=3000, t_max_step_ps=max_step_ps)
    t, v_a, v_near, v_far, v_lump = cols[:, 0], cols[:, 1], cols[:, 2], cols[:, 3], cols[:, 4]
    i_final_a, z0_ohm = printed(log, "i_final_a"), printed(log, "z0_ohm")
    c_line_ff = td_ps / z0_ohm * 1e3
    t_in = must_cross(t, v_a, 0.5 * VDD_V, "rise", "A")
    t_launch = must_cross(t, v_near, 0.1 * VDD_V, "rise", "near end")
    print("case 1: buf_8 rising, T line TD = T0 = %.0f ps, far end %.0f fF; lumped C = T0/Z0 + %.0f fF"
          % (td_ps, c_rx_ff, c_rx_ff))
    print(f"  I_final_ma = {i_final_a * 1e3:.4f}   z0_ohm = VDD/(2 I_final) = {z0_ohm:.1f}   "
          f"c_line_ff = T0/Z0 = {c_line_ff:.1f}   input slew_ps = {slew_ps:.0f} (ramp {slew_ps / 0.6:.1f} ps)")
    print(f"  near-end first plateau at launch + T0: {np.interp(t_launch + td_ps * 1e-12, t, v_near):.3f} V"
          f" = {np.interp(t_launch + td_ps * 1e-12, t, v_near) / VDD_V:.3f} VDD")
    print(f"  far-end first step at launch + 2 T0: {np.interp(t_launch + 2 * td_ps * 1e-12, t, v_far):.3f} V"
          f" = {np.interp(t_launch + 2 * td_ps * 1e-12, t, v_far) / VDD_V:.3f} VDD")
    for name, v in (("far end", v_far), ("near end", v_near), ("lumped", v_lump)):
        t20, t80 = transition_20_80(t, v, name)
        t50 = must_cross(t, v, 0.5 * VDD_V, "rise", name)
        print(f"  {name:9s} transition_20_80_ps = {(t80 - t20) * 1e12:7.1f}   arrival_50_ps = {(t50 - t_in) * 1e12:7.1f}"
              f"   (20 % at {t20 * 1e12:.1f} ps, 80 % at {t80 * 1e12:.1f} ps)")
    t80_first = must_cross(t, v_far, SLEW_HI * VDD_V, "rise", "far end")
    t_dip = crossing(t, v_far, SLEW_HI * VDD_V, "fall", after=t80_first)
    if t_dip is not None:
        print(f"  far end dips back below 80 % at {t_dip * 1e12:.1f} ps (min {v_far[t > t_dip].min():.3f} V after it;"
              f" the near end's launch undershoot, reflected)")
    print(f"  2 T0 = {2 * td_ps:.0f} ps; 0.6 * 2 T0 = {1.2 * td_ps:.0f} ps (constant-current estimate)")


def case2(out: Path, max_step_ps: float) -> None:
    td_ps, slew_ps, lam, t_first_ps = 50.0, 20.0, 1.6, 50.0
    cols, log = run_deck("case2_edyn_window.sp", out, netlist=netlist_path(BUF8, out), td_ps=td_ps,
                         slew_ps=slew_ps, lambda_p=lam, t_first_ps=t_first_ps, t_stop_ps=10000,
                         t_max_step_ps=max_step_ps)
    t, v_a, v_near, v_far, v_lump, i_line, i_vpwr, i_lump, i_vpwr_lump = (cols[:, k] for k in range(9))
    i_final_a, z0_ohm = printed(log, "i_final_a"), printed(log, "z0_ohm")
    c_f = td_ps * 1e-12 / z0_ohm
    cv2_fj = c_f * VDD_V ** 2 * 1e15
    t0 = t_first_ps * 1e-12
    t_launch = must_cross(t, v_near, 0.1 * VDD_V, "rise", "near end")
    t_i = must_cross(t, v_near, 0.99 * VDD_V, "rise", "near end")
    t_ii = settle_time(t, (v_near, v_far), 0.01 * VDD_V)
    if t_ii > 0.5 * t[-1]:
        raise CaseError("case 2: the line settles in the second half of the run; lengthen it")
    print(f"case 2: buf_8 rising into a T line, lambda_p = {lam}, TD = T0 = {td_ps:.0f} ps, far end open")
    print(f"  I_final_ma = {i_final_a * 1e3:.4f}   z0_ohm = lambda_p VDD/(2 I_final) = {z0_ohm:.1f}   "
          f"C = T0/Z0 = {c_f * 1e15:.2f} fF   C VDD^2 = {cv2_fj:.2f} fJ")
    print(f"  near-end first plateau at launch + T0: {np.interp(t_launch + td_ps * 1e-12, t, v_near):.3f} V"
          f" = {np.interp(t_launch + td_ps * 1e-12, t, v_near) / VDD_V:.3f} VDD;  peaks: near"
          f" {v_near.max():.3f} V, far {v_far.max():.3f} V")
    print(f"  window (i)  ends when the near end first reaches 0.99 VDD: {t_i * 1e12:.1f} ps")
    print(f"  window (ii) ends when both ends stay within 1 % of VDD of their final values: {t_ii * 1e12:.1f} ps"
          f" (run to {t[-1] * 1e12:.0f} ps; finals {v_near[-1]:.4f} V, {v_far[-1]:.4f} V)")
    for label, t1 in (("(i) ", t_i), ("(ii)", t_ii), ("end ", float(t[-1]))):
        e_line = VDD_V * charge_c(t, i_line, t0, t1) * 1e15
        e_vpwr = -VDD_V * charge_c(t, i_vpwr, t0, t1) * 1e15
        print(f"  {label} VDD * charge into the line = {e_line:7.2f} fJ = {e_line / cv2_fj:.3f} C VDD^2"
              f"   cell VPWR energy = {e_vpwr:7.2f} fJ = {e_vpwr / cv2_fj:.3f} C VDD^2")
    e_lump = VDD_V * charge_c(t, i_lump, t0, float(t[-1])) * 1e15
    e_vpwr_lump = -VDD_V * charge_c(t, i_vpwr_lump, t0, float(t[-1])) * 1e15
    print(f"  lumped C = T0/Z0, same driver, whole run: VDD * charge into C = {e_lump:.2f} fJ"
          f" = {e_lump / cv2_fj:.3f} C VDD^2   cell VPWR energy = {e_vpwr_lump:.2f} fJ")


def case3(out: Path, max_step_ps: float) -> None:
    models_path()  # PDK_ROOT set and the kit present
    netlist = netlist_path(EBUFN2, out)
    kit_spice = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    ports, kit = subckt_ports(netlist, EBUFN2), subckt_ports(kit_spice, EBUFN2)
    if ports != kit:
        raise CaseError(f"{netlist}: ports {ports} differ from the kit's {kit}")
    load_ff, slew_ps, t_first_ps = 100.0, 20.0, 200.0
    print(f"case 3: ebufn_2 (ports {' '.join(ports)}, as the kit SPICE), TE_B 0 -> 1, slew_ps = {slew_ps:.0f},"
          f" Z at {load_ff:.0f} fF plus r_pull_ohm to the opposite rail")
    rows = {}
    for r_pull_ohm in (10000, 20000):
        cols, _ = run_deck("case3_three_state_disable.sp", out, netlist=netlist, tag=f"case3_r{r_pull_ohm}",
                           r_pull_ohm=r_pull_ohm, load_ff=load_ff, slew_ps=slew_ps, t_first_ps=t_first_ps,
                           t_stop_ps=3000, t_max_step_ps=max_step_ps)
        t, v_teb, v_hi, v_lo = cols[:, 0], cols[:, 1], cols[:, 2], cols[:, 3]
        t_teb = must_cross(t, v_teb, 0.5 * VDD_V, "rise", "TE_B")
        rc_s = r_pull_ohm * load_ff * 1e-15
        before = t < t_first_ps * 1e-12
        # OpenSTA reads cell_fall of a three_state_disable arc as 1 -> Z and cell_rise as 0 -> Z
        for edge, v, sign in (("1->Z", v_hi, -1), ("0->Z", v_lo, +1)):
            v0 = float(v[before][-1])  # Z's level just before TE_B moves
            rail = VDD_V if sign < 0 else 0.0
            go = "fall" if sign < 0 else "rise"
            # as the plan words it: 10 % of VDD from the driven rail
            x_rail = crossing(t, v, rail + sign * 0.1 * VDD_V, go, after=t_first_ps * 1e-12)
            d_rail = "no crossing: Z sits beyond it before TE_B moves" if x_rail is None and \
                abs(v0 - rail) > 0.1 * VDD_V else (None if x_rail is None else (x_rail - t_teb) * 1e12)
            if d_rail is None:
                raise CaseError(f"case 3, r_pull_ohm {r_pull_ohm}, {edge}: no crossing of the rail threshold")
            # 10 % of VDD from the level Z held before TE_B moved
            x_lvl = must_cross(t, v, v0 + sign * 0.1 * VDD_V, go, f"Z {edge}", after=t_first_ps * 1e-12)
            d_lvl = (x_lvl - t_teb) * 1e12
            far = abs(v0 - (0.0 if sign < 0 else VDD_V))  # distance to the rail Z is pulled to
            hand_rail = np.log(1 / 0.9) * rc_s * 1e12
            hand_lvl = np.log(far / (far - 0.1 * VDD_V)) * rc_s * 1e12
            rows[(r_pull_ohm, edge)] = d_lvl
            d_rail_txt = d_rail if isinstance(d_rail, str) else f"{d_rail:.1f} ps"
            print(f"  r_pull_ohm {r_pull_ohm:5d} {edge}: Z before = {v0:.3f} V ({abs(v0 - rail) / VDD_V * 100:4.1f} % of VDD"
                  f" off its rail); from the rail: {d_rail_txt}; from Z's level: {d_lvl:6.1f} ps;"
                  f" hand ln(1/0.9) R C = {hand_rail:.1f} ps, from Z's level {hand_lvl:.1f} ps")
    for edge in ("1->Z", "0->Z"):
        a, b = rows[(10000, edge)], rows[(20000, edge)]
        print(f"  {edge}: 20 kohm / 10 kohm = {b / a:.3f}")
    for r in (10000, 20000):
        a, b = rows[(r, "1->Z")], rows[(r, "0->Z")]
        print(f"  r_pull_ohm {r}: 1->Z / 0->Z = {a / b:.3f}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=ROOT / "build/design_review")
    ap.add_argument("--max-step-ps", type=float, default=1.0, help="transient maximum step (ps)")
    ap.add_argument("--case", type=int, choices=(1, 2, 3), action="append", help="run only these cases")
    args = ap.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        for n, fn in ((1, case1), (2, case2), (3, case3)):
            if not args.case or n in args.case:
                fn(args.out.resolve(), args.max_step_ps)
    except CaseError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
