Results
=======

Every figure below was made by the run named in its section heading. All runs are at the tt corner
(1.8 V, 25 C, from the shipped tt header), with ngspice 45 through libngspice, the sky130A combined
models and the project's Magic C-only extractions of the kit layout. They were made on 2026-12-19 on
one machine of the project's kind with 8 cores. Runs marked "2 cores" were held to two cores with
``taskset -c 0,1``.

Characterisation
----------------

Run: ``usher-wave lib cells.txt --corner tt -o build/ --jobs 2``.

The indices are placed on dense scans of 25 slews from 5 ps to 1.5 ns and 25 loads from 0.5 fF to
max_capacitance, each along 4 lines of the other axis. Each axis takes the fewest points, from 7 up to
10, whose worst linear-interpolation error on the scans is at most half of half the arc bound. An axis
then grows, up to 10 points, while a midpoint run of the cell is off by more than half the arc bound.
Every midpoint is run in ngspice and kept as a check, and the figures below come from
``midpoint_checks`` in ``build/characterization/tt/CELL.json``. The arc bound is the specification's:
5 % or 2 ps, whichever is larger.

.. list-table::
   :header-rows: 1

   * - cell, arc
     - index
     - max_capacitance
     - points run (grid and scans)
     - midpoint checks
     - over half the bound
     - worst midpoint (share of the whole bound)
   * - inv_2, A-Y
     - 10 x 10
     - 281.5 fF
     - 334
     - 324 (81 cells x 4 tables)
     - 22
     - cell_fall at 756.1 ps, 2.304 fF: table 27.44 ps, ngspice 28.92 ps (0.74)
   * - buf_8, A-X
     - 9 x 8
     - 1134 fF
     - 287
     - 224 (56 cells x 4 tables)
     - 0
     - cell_rise at 959.0 ps, 15.19 fF: table 197.90 ps, ngspice 201.36 ps (0.34)

inv_2's 22 midpoints over half the bound stand in ``signoff/pending`` as
``usher_wave:grid:sky130_fd_sc_hd__inv_2/tt/A-Y``. The scans alone give 1.04 of half the bound on the
load axis at 10 points, so half the bound cannot be met within the cap of 10 points per axis. Every
midpoint is within the whole bound, so the cell is written.

Sign-off
--------

Run: ``signoff run signoff/usher-wave.toml -v``, after the characterisation above.

The last line was ``SIGNOFF PASS usher-wave: 5 passed; not applicable: lock, spec, goals, faults``.

All 26 arcs items passed. The delay and slew items compare the table with signoff's own ngspice run:

.. list-table::
   :header-rows: 1

   * - item
     - table
     - ngspice
   * - inv_2 delay A-Y fall, 932.5 ps, 3.171 fF
     - 32.78 ps
     - 32.61 ps
   * - inv_2 slew A-Y fall, same point
     - 113.6 ps
     - 114.1 ps
   * - inv_2 delay A-Y fall between, 12.9 ps, 7.244 fF
     - 23.81 ps
     - 23.80 ps
   * - inv_2 slew A-Y fall between
     - 19.53 ps
     - 19.54 ps
   * - inv_2 delay A-Y rise, 932.5 ps, 9.112 fF
     - 326.0 ps
     - 325.9 ps
   * - inv_2 slew A-Y rise
     - 198.7 ps
     - 199.7 ps
   * - inv_2 delay A-Y rise between, 81.84 ps, 20.81 fF
     - 128.6 ps
     - 128.7 ps
   * - inv_2 slew A-Y rise between
     - 120.1 ps
     - 120.1 ps
   * - buf_8 delay A-X fall, 109.8 ps, 1134 fF
     - 608.4 ps
     - 609.2 ps
   * - buf_8 slew A-X fall
     - 607.6 ps
     - 608.8 ps
   * - buf_8 delay A-X fall between, 89.06 ps, 172.9 fF
     - 211.4 ps
     - 211.7 ps
   * - buf_8 slew A-X fall between
     - 104.7 ps
     - 104.6 ps
   * - buf_8 delay A-X rise, 735.3 ps, 6.569 fF
     - 178.4 ps
     - 178.3 ps
   * - buf_8 slew A-X rise
     - 40.76 ps
     - 40.91 ps
   * - buf_8 delay A-X rise between, 596.2 ps, 15.19 fF
     - 178.9 ps
     - 181.5 ps
   * - buf_8 slew A-X rise between
     - 45.84 ps
     - 45.99 ps

The energy, pin capacitance and leakage items, each as table against ngspice:

.. list-table::
   :header-rows: 1

   * - item
     - inv_2
     - buf_8
   * - energy, rise_power + fall_power at 5 ps, 0.5 fF
     - 9.842 fJ against 9.809 fJ
     - 110.8 fJ against 110.8 fJ
   * - pin capacitance of A
     - 4.701 fF against 4.697 to 4.701 fF
     - 7.339 fF against 7.34 to 7.341 fF
   * - leakage, A = 0 (``!A``) and A = 1 (``A``)
     - 0.4147 pW and 5.42 pW
     - 22.3 pW and 9.789 pW

Each leakage figure equals signoff's ngspice to its printed digits.

The reference item gave kit_median_error_tt_extracted_pct = 7.2018 against a limit of 10, the median
of 616 entries. buf_8 is furthest from the kit, at 8.01 %.

The rebuilt item found ``lib/tt/usher_wave__tt.lib`` equal to ``build/lib/tt/usher_wave__tt.lib``,
with 0 entries different.

Benchmark
---------

Run: ``taskset -c 0,1 usher-wave bench cells.txt --corner tt --jobs 2``, on 2 cores with an empty
cache. It printed::

    cells: sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_8 at tt; workers: 2
    runs: 621 (cached: 0); model loads: 2 (8.8 s)
    wall time: 145.7 s; runs' own simulation time: 138.5 s
    wall time x workers / runs' simulation time: 2.10
    slowest runs:
      3.03 s  sky130_fd_sc_hd__buf_8  tran  slew 1500.0 ps  load 10.0 fF
      1.72 s  sky130_fd_sc_hd__buf_8  tran  slew 1500.0 ps  load 1132.68 fF
      1.41 s  sky130_fd_sc_hd__buf_8  tran  slew 5.0 ps  load 1134.71 fF
      1.37 s  sky130_fd_sc_hd__buf_8  tran  slew 1500.0 ps  load 0.6899 fF
      1.18 s  sky130_fd_sc_hd__buf_8  tran  slew 1500.0 ps  load 0.95193 fF

The ratio of 2.10 is mostly idle time. Work is handed out by (cell, arc), inv_2's arc finishes in about
a third of buf_8's time, and the second worker then waits.

The same command was run again on 2 cores after the characterisation was split into cells, points, grid
and the worker pool. It printed::

    cells: sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_8 at tt; workers: 2
    sky130_fd_sc_hd__inv_2: characterised, 334 points (0 from the cache), 105 s
    sky130_fd_sc_hd__buf_8: characterised, 287 points (0 from the cache), 326 s
    runs: 621 (cached: 0); model loads: 2 (26.3 s)
    wall time: 326.7 s; runs' own simulation time: 315.7 s
    wall time x workers / runs' simulation time: 2.07
    slowest runs:
      7.12 s  sky130_fd_sc_hd__buf_8  tran  slew 1500.0 ps  load 10.0 fF
      4.70 s  sky130_fd_sc_hd__buf_8  tran  slew 1500.0 ps  load 1132.68 fF
      4.12 s  sky130_fd_sc_hd__buf_8  tran  slew 5.0 ps  load 1134.71 fF
      2.62 s  sky130_fd_sc_hd__buf_8  tran  slew 1500.0 ps  load 0.5 fF
      2.55 s  sky130_fd_sc_hd__buf_8  tran  slew 1500.0 ps  load 6.5693 fF

The run count and the points are those of the first run, and the library it builds is the committed
one. The simulations themselves ran about twice as long on the machine that day. Three buf_8 points
were run through ``points.pulse_point`` and through the first landing's ``characterize.pulse_point``
at the same time, each on a core of its own, and took 6.41 s against 5.75 s (1.5 ns, 10 fF),
11.49 s against 13.5 s (5 ps, 1134.71 fF) and 1.50 s against 1.64 s (100 ps, 50 fF) of ngspice time.

Run: ``taskset -c 0,1 usher-wave lib cells.txt --corner tt -o build/ --jobs 2`` from an empty cache,
on the same day, took 320 s of wall time and wrote a merged library equal to the committed one
(``diff`` found no difference).

Model loads
-----------

Run: inv_2's characterisation deck loaded three times into one libngspice session, on 2 cores, with
``remcirc`` between the loads. The loads took 12.1 s, 32.7 s and 58.8 s. The same deck sourced three
times in one batch ngspice took 87 s in all, against 10 s for one load, so the growth is ngspice's
own. A worker that moves on to a second cell therefore pays about 30 s for its model load, and a third
about 55 s. Today each of the two workers loads one cell. The row ``usher_wave:budget:model-load`` of
``signoff/pending`` keeps this open for the work order of six cells.

Batch ngspice runs of the tests must set ``num_threads=1`` (a ``.spiceinit`` beside the deck). Without
it, two batch decks started together on 2 cores took 139 s where each took 10 s alone.

Interruption
------------

Run: ``usher-wave lib cells.txt -o OUT --jobs 2`` on 2 cores from an empty cache, with SIGINT sent to
its process group once 20 points were in the cache and again 0.3 s later, as two Ctrl-C on a
terminal would. The command exited 0.32 s after the first signal with status 130 and printed one line,
``usher-wave: interrupted: stopped 2 of 2 arcs on 2 cells; the cache keeps every point that finished``.
No temporary file and no library were left, and both workers had ended.
``tests/test_interrupt.py`` makes the same run in CI and holds the exit to 5 s.

A rerun of ``usher-wave lib`` on inv_2 alone, with every point in the cache, printed
``sky130_fd_sc_hd__inv_2: characterised, 334 points (334 from the cache), 16 s`` (8 cores).

Alpha-power fit
---------------

Run: ``usher-wave fit-driver CELL --corner tt --z0 50`` for inv_2 and for buf_8.

The alpha-power law of "Dynamic and Short-Circuit Power of CMOS Gates Driving Lossless Transmission
Lines" (section II, eq. 2 and 3) is fitted to the output stage's DC sweep (41 x 41, output -0.9 to
2.7 V) over the gate drives whose current is at least 10 % of the full-drive current. The residual is
the relative error of the law at each fitted point. "Method" gives the definitions.

.. list-table::
   :header-rows: 1

   * - cell
     - edge
     - alpha
     - Vt
     - Pc·W/L
     - residual (rms, max)
     - I_final
     - S
     - matched Z0
     - lambda at 50 ohm
   * - inv_2
     - rise (pull-up, W 2.0 um)
     - 1.411
     - 0.875 V
     - 0.3035 mA/V^alpha
     - 0.92 %, 1.74 %
     - 0.2721 mA
     - 0.1361 mA/um
     - 3307.4 ohm
     - lambda-p 0.0151
   * - inv_2
     - fall (pull-down, W 1.3 um)
     - 1.176
     - 0.756 V
     - 0.5692 mA/V^alpha
     - 0.74 %, 1.45 %
     - 0.5991 mA
     - 0.4608 mA/um
     - 1502.3 ohm
     - lambda-n 0.0333
   * - buf_8
     - rise (pull-up, W 8.0 um)
     - 1.411
     - 0.875 V
     - 1.2142 mA/V^alpha
     - 0.92 %, 1.74 %
     - 1.0885 mA
     - 0.1361 mA/um
     - 826.8 ohm
     - lambda-p 0.0605
   * - buf_8
     - fall (pull-down, W 5.2 um)
     - 1.176
     - 0.756 V
     - 2.2768 mA/V^alpha
     - 0.74 %, 1.45 %
     - 2.3963 mA
     - 0.4608 mA/um
     - 375.6 ohm
     - lambda-n 0.1331

buf_8's output stage is inv_2's fingers four times over, so alpha, Vt and S are the same. The matched
widths at 50 ohm (eq. 27 and 28) are 132.29 um for the pull-up and 39.06 um for the pull-down.
