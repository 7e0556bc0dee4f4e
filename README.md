# usher-wave

usher-wave characterises sky130_fd_sc_hd cells that drive long, wide nets, and writes Liberty that
OpenSTA and Yosys read. It follows "Dynamic and Short-Circuit Power of CMOS Gates Driving Lossless
Transmission Lines" (IEEE Transactions on Circuits and Systems I, August 1999). Every number it writes
comes from its own ngspice runs on netlists that it extracts itself, with Magic, from the kit's layout,
at the conditions of the kit's shipped Liberty header of the corner (thresholds, units, operating
conditions, driver waveform, `switching_power_split_model`). No table of the shipped Liberty is copied.

Today it characterises the six cells of `cells.txt` at the tt corner: `sky130_fd_sc_hd__inv_2`,
`buf_8`, `clkinv_8`, `clkbuf_4`, `nand2_4` (A->Y with B at 1, B->Y with A at 1) and `ebufn_2` (A->Z
enabled, and TE_B->Z as `three_state_enable` and `three_state_disable`). Each arc gets NLDM
`cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` tables on indices of its own (7 to 10
points per axis), `max_capacitance` measured at the header's `default_max_transition`,
`internal_power` in the header's split convention, pin capacitance as charge over swing, and
`leakage_power` for every input state. Input toggles that leave the output still (nand2_4's A with B
at 0, ebufn_2's A while disabled) get `internal_power` with a `when` on the input pin. ebufn_2's Z has
`three_state : "TE_B"`, its capacitance with the driver off in each state of A (the largest is
written), and a disable measured through a pull resistor whose value the Liberty names. Its tables are
indexed by the whole net, the load plus Z's own capacitance, because OpenSTA adds that capacitance to
`total_output_net_capacitance`. The method is described in doc/method.rst and the figures of
the latest runs are in doc/results.rst.

`usher-wave line` runs a cell on a lossless line in ngspice (the T element, with the lumped T0/Z0
beside it) and in the project's own solver, which reads the same deck and drives the line with the
cell's fitted I-V and charge tables, and prints the paper's closed forms next to both. With `--pin`,
another input switches (nand2_4 from B), and every other input sits at its arc's side level. With
`--playback`, ngspice also runs the deck on the fitted driver's tables (XSPICE `table2d`), which tells
the driver's error from the solver's. `usher-wave report` recomputes the paper's figures (Table I, the
short-circuit to dynamic power ratio, K(lambda), the line against its total capacitance) for every cell
and input pin with ngspice beside each, and `usher-wave line-checks` holds the solver to ngspice on T
and LTRA line cases and RC and RLC ladder cases that no calibration used, at lambda 0.3 to 1.6 and on
slow inputs, on all six cells.

The solver's tables hold the stack node of a stacked output stage at rest. Where that node moves
during the edge, the model misses its bounds: nand2_4 from B on both edges and ebufn_2's rising output.
These three models are left out of the judged benches. Their cases are run by CI and printed, and each
stands as a row of `signoff/pending` with its measured error.

`usher-wave sta` maps a small design onto the written library with Yosys, writes the SPEF of its long
nets (an LC net as its total capacitance T0/Z0, an RC net as its ladder) and runs OpenSTA's
`report_power` on it. It checks one line driver's internal power against its tables by hand and sets
each line driver's power beside ngspice's energy per cycle on its own line. `usher-wave kit-power`
compares the written internal power with the kit's shipped Liberty, and `report --histograms` draws the
errors of delay, slew and internal power against the kit.

The SDF of the long nets, whole timed paths and the ss and ff corners are not built yet. Short paths
through the written library already fail the 10 % bound of whole timed paths: slow where a driver's
falling edge feeds large input pins (inv_2 driving four clkinv_8 inputs), and fast where ebufn_2's
rising edge feeds large input pins whose cells drive almost nothing. Each stands as a row of
`signoff/pending`, the one list of unmet figures.

## Requirements

The tools come with the machine and are found on PATH or through `$PDK_ROOT`.

| tool | use |
|---|---|
| ngspice 45 and libngspice | every simulation, through ctypes on `libngspice.so` (or the library named by `USHER_LIBNGSPICE`) |
| Magic | the C-only extraction of the kit layout |
| OpenSTA (`sta`) and Yosys | read the written Liberty inside signoff, and map and time the design of `usher-wave sta` |
| sky130A in `$PDK_ROOT` | GDS, SPICE, LEF and shipped Liberty of sky130_fd_sc_hd, the combined models, Magic's set-up |
| `signoff` | the project's sign-off (below) |
| Python 3.11 or newer | numpy, scipy, matplotlib, liberty-parser, click and tqdm, and pytest for the tests, installed from PyPI by the set-up |

## Set-up

From the project's root, on a machine that reaches PyPI:

    python3 -m venv .venv && .venv/bin/pip install -e '.[test]'
    source .venv/bin/activate

Without activating the venv, every command below is `.venv/bin/usher-wave`.

The main job characterises the cells of `cells.txt` and writes the library:

    usher-wave lib cells.txt --corner tt -o build/

For the six cells on 2 cores and from an empty cache it took 971 s in CI at commit 58865ab and 544 s in
the 2-worker benchmark at 5176e6c (doc/results.rst, sections Characterisation and Benchmark). The jobs
are the same, and the machine ran them 1.7 times slower on the day of the first. A rerun takes the
points that are already in `build/cache` from the cache and says how many it took.

Run the tests with:

    .venv/bin/pytest

On 2 cores they took 405 s in that CI run (doc/results.rst, section Test time).

## Commands

| command | writes |
|---|---|
| `usher-wave extract CELL...` | `build/extracted/CELL.spice`, the Magic C-only netlist of any cell of the kit's library, ports in the kit's order |
| `usher-wave fit-driver CELL --corner tt [--z0 OHM]` | `build/drivers/tt/CELL.json` (for each input pin of a combinational arc in cells.py, with the other inputs at the arc's side levels, or for the one input of a kit cell outside cells.py: the alpha-power fit of the output stage per edge and its residual, and with `--z0` lambda-p and lambda-n at that Z0 and the matched widths, which it prints only then), and per pin `build/drivers/tt/CELL.PIN.dc_sweep.npz` (the DC sweep) and `build/drivers/tt/CELL.PIN.tables.npz` (every stage's I-V and charge tables for the own solver) |
| `usher-wave lib CELLS_FILE --corner tt -o build/` | `build/lib/tt/CELL.lib` for each written cell, the merged `build/lib/tt/usher_wave__tt.lib`, and `build/characterization/tt/CELL.json` with every run |
| `usher-wave line CELL --z0 OHM --td T --slew T [--pin PIN] [--edge rise\|fall] [--c-rx FF] [--csv] [--plot] [--playback]` | a printout of lambda-p and lambda-n, the regime, the near-end staircase, the far-end delay, transition and overshoot, I_peak, K, E_sc and E_dyn per cycle, from ngspice on the T line, from the own solver on the same deck with each error over its bound, from the closed forms and from ngspice on the lumped T0/Z0; `--playback` adds ngspice on the fitted driver's playback (`build/playback/tt/PIN/CELL.spice` and its tables) and the solver against it; `--csv` and `--plot` write the waveforms to `build/line/` |
| `usher-wave line-checks CASES_FILE... --corner tt [--playback] [--rules main\|low-lambda\|slow] [--left-out]` | a printout of each line and ladder case (ngspice against the own solver, and with `--playback` the playback against both) and of each figure's worst error over its bound as `name = value` by the bench's rules, which signoff reads, the solver's largest relative E_sc error, and the wall times of ngspice (with its model loads) and the solver, whose cases of one cell and topology run as one batch, by topology |
| `usher-wave report --corner tt` | `build/report/tt/report.txt` and `report.json` (the paper's figures for every built cell) and four PNG plots |
| `usher-wave report --corner tt --histograms` | `build/report/tt/delay_error_histogram.png`, `slew_error_histogram.png` and `internal_power_error_histogram.png`, from signoff's `build/signoff/usher-wave/models/reference.tt.csv` (so after `signoff run`) and the kit comparison of `kit-power`, with no ngspice run |
| `usher-wave kit-power LIB --corner tt` | the written internal_power of LIB against the kit's shipped Liberty of the corner at the kit's grid points inside the written tables, per arc and as `name = value` for signoff (the median error, the points compared and the points outside), and `build/report/tt/internal_power_kit.csv` |
| `usher-wave sta DESIGN --corner tt [--liberty LIB] [--spef FILE]` | under `build/sta/tt/DESIGN/`: Yosys's script, log and mapped netlist, the long nets' SPEF, OpenSTA's run and log with `report_power`, `power.json` with every instance's power and the hand check, and the line drivers' power against ngspice on their own lines |
| `usher-wave disable-check LIB --cell sky130_fd_sc_hd__ebufn_2 --corner tt` | ebufn_2's three_state_disable of the written library at one grid point (both delays at least 20 ps, the edges furthest apart) against a deck and measurement of its own in ngspice, with the r_pull_ohm that the library names; prints each edge's error, the worse over 10 % and how far apart the edges are as `name = value`, which signoff reads |
| `usher-wave energy-check LIB CASES --corner tt` | the rise_power and fall_power of LIB at the cases of CASES (`tests/cases/energy_check.csv`: a pin pulsed once at a slew and a load) against a deck and measurement of their own in ngspice, the supplies' energy over each whole edge less leakage and the net's share; prints each entry's error and, as `name = value` for signoff, the worst driven edge and the worse disable over 5 % or 0.5 fJ |
| `usher-wave dcalc-check LIB --cell sky130_fd_sc_hd__ebufn_2 --corner tt` | ebufn_2 of the written library in OpenSTA at 30 ps and at 1 fF and 30 fF on its output port (report_dcalc of A->Z and both three_state_enable edges, and report_power with A toggling) against the extracted cell in ngspice with the same capacitor on Z; prints each figure and, as `name = value` for signoff, the worst delay or slew over 5 % or 2 ps and the worse energy per cycle over 5 % or 0.5 fJ |
| `usher-wave bench [CELLS_FILE]` | a characterisation from an empty cache under `build/bench`, and a printout of runs, model loads, wall time, the slowest runs and wall time x workers over the runs' own simulation time |

`line`, `line-checks` and `report` need the cell's driver fit and tables from `fit-driver` and say so
when they are missing. Times take SPICE suffixes (`100p`, `1n`). `line` on inv_2 or buf_8 takes 20 to 30 s,
most of it two model loads in parallel and the solver's run (doc/results.rst). `line-checks --playback`
runs one ngspice session per cell, input pin, topology and section count for the transistors and again
for the playback. A case file holds either judged cases or, read with `--left-out`, only the cases of
the models that `line/bounds.py` names as left out, and a case in the wrong kind of file is refused. A run that would take more than 1,000,000 steps of ngspice or the solver is refused before
any simulation, with the value and its unit (a bare `--td 40` is 40 s). The hold after each edge covers
the line's settling. Above lambda 5.3 the ring outlasts the 12 round trips of the staircase that the
hold takes, so there the hold is five times the ring's estimate from the reflection
(lambda - 1)/(lambda + 1), and a Z0 such as 1e6 ohm is refused with the lambda and the settle time it
implies. Where a closed form is used outside the range that the paper
states for it (0.3 < lambda < 1.6 for eq. 14 to 20, a ramp tr below 2·T0 for all but eq. 10), `line`
says so under the edge's table. The rows `pull-up's VDD x charge from VPWR (VPU)` and `pull-down's VDD x
charge into VGND (VPD)` are VDD times the charge through the 0 V source at the short-circuiting
device's rail. They read negative because the gate of the device that turns off returns more charge
through its source than the short circuit draws, which is why E_sc is taken from the channel currents.
`line` and `line-checks` read and check the fit's record and its tables before the first run, and
`report`, which runs ngspice alone, the record.

Every command takes `-o DIR` for its output folder, and a folder that cannot be made or written is
refused before any run. `--kit NAME` (before the command) names the process kit under `$PDK_ROOT`, and
`sky130A` is the only one. `--jobs N` sets the number of ngspice workers of `lib`, `bench`, `line`,
`line-checks` and `report`. It defaults to the cores that the process may run on, so
`taskset -c 2,3 usher-wave lib ...` runs 2 workers on an 8-core machine. `fit-driver` takes any cell of
`cells.py`, and refuses a stage whose driver would be off or whose gates would move together, and
`lib` takes the six cells of the specification, each named once in the cells file. A cell whose ngspice run failed, or whose table its own midpoint runs find
off, is left out of the library, and `lib` prints the reason. A three_state_disable arc that its
midpoint runs find off is left out alone.

On a terminal, `lib` and `bench` show a bar counted in ngspice runs. Otherwise they print one line
per finished cell. One Ctrl-C stops the whole run within a few seconds with exit status 130. The
workers are stopped, no file is left half written, and the cache keeps every point that finished.
Bad input gives one line on stderr and exit status 1. A value that click itself cannot read, such as
`--z0 abc` or `--jobs two`, gives click's usage text and `Error: Invalid value ...` with exit status 2,
as click does for every command.

The merged library is committed as `lib/tt/usher_wave__tt.lib`. It is generated by
`usher-wave lib cells.txt --corner tt -o build/`, and signoff holds it equal to the library that CI
builds.

## Sign-off

The project needs the machine's `signoff` command for its sign-off.
`signoff run signoff/usher-wave.toml` re-simulates the written Liberty in ngspice on its own extraction
of the kit layout, has OpenSTA and Yosys read it, compares it with the kit's tables, and holds the
committed library equal to a fresh build. It also runs `disable-check`, `dcalc-check`, `energy-check` and
`kit-power` as benches (the last holds the median internal-power error against the kit to 30 %), `line-checks` as five benches (the held-out
cases with the playback, the cases at lambda 0.3 to 0.6, the slow inputs, and two one-case benches) whose rows hold the solver
and the playback to ngspice, and plants the three line faults of `tests/faults/` in a copy of the project, each of which must
fail one of those rows on a value. The fourth fault doubles the NMOS length in buf_8's extraction and
characterises buf_8 again, which must fail signoff's own simulation of buf_8's arcs. Only a last line `SIGNOFF PASS` is signed off. A last line
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and it is not signed off.
signoff's arcs check runs each table with index_2 as the capacitor on the output, so it runs ebufn_2 with
Z's own capacitance counted twice. Its ebufn_2 delay, slew and energy items stand under rows of
`signoff/pending` whose reason starts with `tool:`, the bench of `dcalc-check` stands in for them, and the
last line is `SIGNOFF OPEN`.

`.ci/run` is CI. It checks the tools, makes the venv, runs the tests, extracts the six cells, fits the
drivers of the four whose output stage is one gate,
runs `report` and one `line`, builds the library on 2 workers, runs `sta` on the design of
`tests/cases/designs/line_drivers`, runs signoff whole, draws the histograms and prints `signoff/pending`. It fails unless
signoff's last line is `SIGNOFF PASS`, or `SIGNOFF OPEN` with every failure on the pending list, and
it fails if a pending row names an accuracy gate.

doc/design_review.rst lists each finding of the design review with the test or run that covers it.
