"""How long an overdriven line rings in ngspice against the reflection estimate that sets `line`'s hold.

Run from the project's root after `usher-wave fit-driver` of the cells:
    .venv/bin/python tools/ring_study.py --jobs 2
Each case runs on the T line with a hold of eight estimates, so that the ring settles inside it, and the row
gives the falling edge's settle time in round trips of 2 T0 against ln(0.01)/ln((lambda-n - 1)/(lambda-n + 1)).
doc/results.rst holds a run's table."""
from __future__ import annotations

import argparse
from pathlib import Path

from usher_wave import kit as _kit
from usher_wave import paper
from usher_wave.line import command, runs

ROOT = Path(__file__).resolve().parents[1]
SLEW_PS = 60.0
RECEIVER_FF = 2.0
HOLD_ESTIMATES = 8
# (cell, TD in ps, lambda-n of the falling edge)
CASES = (
    ("sky130_fd_sc_hd__buf_8", 100.0, (5.0, 10.0, 30.0, 100.0, 200.0)),
    ("sky130_fd_sc_hd__buf_8", 20.0, (30.0, 100.0, 300.0)),
    ("sky130_fd_sc_hd__buf_8", 400.0, (30.0,)),
    ("sky130_fd_sc_hd__inv_2", 100.0, (30.0,)),
    ("sky130_fd_sc_hd__clkinv_8", 100.0, (30.0,)),
)


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    out_dir = ROOT / "build"

    tasks, planned = [], []
    for cell, td_ps, factors in CASES:
        prepared = command.read_cell(_kit.DEFAULT_KIT, "tt", cell, out_dir)
        kit, corner, fit, line, split = prepared[:5]
        prepared.write_split()
        matched_ohm = paper.matched_z0_ohm(fit.vdd_v, fit.i_final_n)
        points = []
        for factor in factors:
            point = command.line_point(fit, factor * matched_ohm, td_ps * 1e-12, SLEW_PS, RECEIVER_FF, solve=False)
            estimate = command.ring_round_trips(factor)
            point["t_hold_ps"] = max(point["t_hold_ps"], HOLD_ESTIMATES * estimate * 2 * td_ps)
            points.append(point)
            planned.append((cell, td_ps, factor, estimate))
        tasks.append(runs.task(kit.name, corner.name, line, "t", split,
                               out_dir / "runs" / "ring_study" / f"{cell}.td{td_ps:g}", points))
    sessions = runs.run_tasks(tasks, args.jobs, out_dir, print)

    print(f"falling edge at tt, slew {SLEW_PS:g} ps, receiver {RECEIVER_FF:g} fF, hold {HOLD_ESTIMATES} estimates")
    print(" | ".join(("cell", "TD (ps)", "lambda-n", "Z0 (ohm)", "estimate (round trips)", "ngspice (round trips)",
                      "ngspice / estimate")))
    results = [result for session in sessions for result in session["results"]]
    for (cell, td_ps, factor, estimate), result in zip(planned, results):
        edge = result["edges"]["fall"]
        settle_s = edge["window_s"][1] - edge["ramp_start_s"]
        measured = settle_s / (2 * td_ps * 1e-12)
        print(" | ".join((cell.split("__")[-1], f"{td_ps:g}", f"{factor:g}", f"{result['point']['z0_ohm']:.0f}",
                          f"{estimate:.1f}", f"{measured:.1f}", f"{measured / estimate:.2f}")))


if __name__ == "__main__":
    main()
