"""The line family at one cell and edge: the lumped capacitance, RC ladders, RLC ladders and the lossless line
of one total capacitance, each in ngspice and in the own solver on the same deck.

Run from the project's root after `usher-wave fit-driver` of the cell:
    .venv/bin/python tools/ladder_study.py --jobs 2
It prints one row a load; doc/results.rst holds a run's table."""
from __future__ import annotations

import argparse
from pathlib import Path

from usher_wave import kit as _kit
from usher_wave.line import command, runs

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__buf_8"
EDGE = "rise"
# the lossless end: lambda 0.8 at the edge's matched Z0, T0 50 ps, 2 mm, a 45 ps input
LAMBDA = 0.8
T0_PS = 50.0
LENGTH_MM = 2.0
SLEW_PS = 45.0
RECEIVER_FF = 2.0
SECTIONS = 24
# ladder resistance over the lossless line's Z0, from R-dominated to L-dominated
RC_R_OVER_Z0 = (8.0, 1.0, 0.1)
RLC_R_OVER_Z0 = (8.0, 2.0, 1.0, 0.5, 0.1)


def loads(fit) -> tuple[float, list[tuple[str, str, dict]]]:
    """The Z0 of the lossless end and every (label, topology, point), the lumped capacitance first."""
    z0_ohm = LAMBDA * command.calibration_z0(fit, EDGE)
    t0_s = T0_PS * 1e-12
    c_ff_per_mm = t0_s / z0_ohm * 1e15 / LENGTH_MM
    l_nh_per_mm = z0_ohm * t0_s * 1e9 / LENGTH_MM
    found = [("lumped T0/Z0", "lumped", command.line_point(fit, z0_ohm, t0_s, SLEW_PS, RECEIVER_FF))]
    for ratio in RC_R_OVER_Z0:
        found.append((f"RC, R = {ratio:g} Z0", "rc", command.ladder_point(
            fit, "rc", ratio * z0_ohm / LENGTH_MM, None, c_ff_per_mm, LENGTH_MM, SLEW_PS, RECEIVER_FF)))
    for ratio in RLC_R_OVER_Z0:
        found.append((f"RLC, R = {ratio:g} Z0", "rlc", command.ladder_point(
            fit, "rlc", ratio * z0_ohm / LENGTH_MM, l_nh_per_mm, c_ff_per_mm, LENGTH_MM, SLEW_PS, RECEIVER_FF)))
    found.append(("lossless LTRA", "ltra", command.line_point(
        fit, z0_ohm, t0_s, SLEW_PS, RECEIVER_FF, l_nh_per_mm=l_nh_per_mm, c_ff_per_mm=c_ff_per_mm,
        length_mm=LENGTH_MM)))
    return z0_ohm, found


def cell_text(ngspice: float | None, solver: float | None, scale: float, digits: int) -> str:
    """Both figures with digits decimals, or with -digits significant digits."""
    if ngspice is None or solver is None:
        return "-"
    form = f".{-digits}g" if digits < 0 else f".{digits}f"
    return f"{ngspice * scale:{form}} / {solver * scale:{form}}"


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    out_dir = ROOT / "build"
    prepared = command.read_cell(_kit.DEFAULT_KIT, "tt", CELL, out_dir)
    kit, corner, fit, line, split = prepared[:5]
    z0_ohm, found = loads(fit)
    solver = prepared.solver_inputs(out_dir, settled_only=False)
    prepared.write_split()
    topologies = list(dict.fromkeys(topology for _, topology, _ in found))
    tasks = []
    for topology in topologies:
        points = [point for _, kind, point in found if kind == topology]
        tasks.append(runs.task(kit.name, corner.name, line, topology, split,
                               out_dir / "runs" / "ladder_study" / topology, points, solver,
                               SECTIONS if topology in ("rc", "rlc") else None))
    sessions = dict(zip(topologies, runs.run_tasks(tasks, args.jobs, out_dir, print)))

    c_total_ff = T0_PS * 1e-12 / z0_ohm * 1e15
    print(f"{CELL} {EDGE} at {corner.name}: total capacitance {c_total_ff:.2f} fF over {LENGTH_MM:g} mm, lossless "
          f"Z0 {z0_ohm:.1f} ohm and T0 {T0_PS:g} ps (lambda {LAMBDA:g}), ladders of {SECTIONS} sections, receiver "
          f"{RECEIVER_FF:g} fF, input slew {SLEW_PS:g} ps; each cell ngspice / solver")
    header = ("load", "delay (ps)", "far 20-80 % (ps)", "E_sc (fJ)", "E_dyn per cycle (fJ)", "ngspice (s)", "solver (s)")
    print(" | ".join(header))
    taken = {topology: 0 for topology in topologies}
    for label, topology, _ in found:
        result = sessions[topology]["results"][taken[topology]]
        taken[topology] += 1
        ngspice, solved = result["edges"][EDGE], result["solver"]["edges"][EDGE]
        rise, solved_rise = result["edges"]["rise"], result["solver"]["edges"]["rise"]
        print(" | ".join([label, cell_text(ngspice["delay_s"], solved["delay_s"], 1e12, 1),
                          cell_text(ngspice.get("far_transition_s"), solved.get("far_transition_s"), 1e12, 1),
                          cell_text(ngspice["esc_j"], solved["esc_j"], 1e15, -3),
                          cell_text(rise["edyn_per_cycle_j"], solved_rise["edyn_per_cycle_j"], 1e15, 1),
                          f"{result['sim_s']:.2f}", f"{result['solver']['sim_s']:.2f}"]))
    loads_text = ", ".join(f"{topology} {session['load_s']:.1f} s" for topology, session in sessions.items())
    print(f"model loads: {loads_text}")


if __name__ == "__main__":
    main()
