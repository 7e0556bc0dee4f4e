Results
=======

Every figure below was made by the run named in its section heading. All runs are at the tt corner
(1.8 V, 25 C, from the shipped tt header), with ngspice 45 through libngspice, the sky130A combined
models and the project's Magic C-only extractions of the kit layout. They were made between 2026-12-19 and 2026-12-21 on
one machine of the project's kind with 8 cores. Runs marked "2 cores" were held to two cores with
``taskset -c 0,1``.

Characterisation
----------------

Run: ``usher-wave lib cells.txt --corner tt -o build/ --jobs 2`` in CI on a clean clone at commit
5176e6c, 2 cores, 484 s.

The indices are placed on dense scans of 25 slews from 5 ps to 1.5 ns and 25 loads from 0.5 fF to
max_capacitance, each along 4 lines of the other axis. Each axis takes the fewest points, from 7 up to
10, whose worst linear-interpolation error on the scans is at most half of half the arc bound. An axis
then grows, up to 10 points, while a midpoint run of the cell is off by more than half the arc bound.
ebufn_2's three_state_disable starts at 7 x 7 geometric points and grows by halving instead. Every
midpoint is run in ngspice and kept as a check, and the figures below come from ``midpoint_checks`` in
``build/characterization/tt/CELL.json``. The arc bound is the specification's: 5 % or 2 ps, whichever
is larger.

.. list-table::
   :header-rows: 1

   * - cell, arc (side state)
     - index
     - max_capacitance
     - grid and scan points
     - midpoint checks
     - over half the bound
     - worst midpoint (share of the whole bound)
   * - inv_2, A-Y
     - 10 x 10
     - 281.5 fF
     - 240
     - 324
     - 22
     - cell_fall at 756.1 ps, 2.304 fF: table 27.44 ps, ngspice 28.92 ps (0.74)
   * - buf_8, A-X
     - 9 x 8
     - 1134 fF
     - 219
     - 224
     - 0
     - cell_rise at 959 ps, 15.19 fF: table 197.90 ps, ngspice 201.36 ps (0.34)
   * - clkinv_8, A-Y
     - 10 x 10
     - 1691 fF
     - 240
     - 324
     - 5
     - cell_fall at 959 ps, 2.925 fF: table 46.29 ps, ngspice 47.68 ps (0.58)
   * - clkbuf_4, A-X
     - 7 x 7
     - 566.7 fF
     - 204
     - 144
     - 0
     - fall_transition at 1216 ps, 8.223 fF: table 66.98 ps, ngspice 68.14 ps (0.34)
   * - nand2_4, A-Y (B=1)
     - 10 x 10
     - 561.2 fF
     - 240
     - 324
     - 5
     - cell_fall at 756.1 ps, 1.697 fF: table 39.12 ps, ngspice 40.38 ps (0.62)
   * - nand2_4, B-Y (A=1)
     - 10 x 10
     - 557.5 fF
     - 248
     - 324
     - 0
     - rise_transition at 64.53 ps, 4.917 fF: table 39.01 ps, ngspice 38.18 ps (0.42)
   * - ebufn_2, A-Z (TE_B=0)
     - 7 x 7
     - 136.6 fF
     - 204
     - 144
     - 0
     - cell_rise at 1216 ps, 1.534 fF: table 257.65 ps, ngspice 261.11 ps (0.26)
   * - ebufn_2, TE_B-Z three_state_enable
     - 8 x 7
     - 135.4 fF
     - 208
     - 168
     - 0
     - cell_rise at 1216 ps, 1.867 fF: table 323.72 ps, ngspice 329.39 ps (0.34)
   * - ebufn_2, TE_B-Z three_state_disable
     - 10 x 10
     - 136.6 fF
     - 100
     - 162
     - 9
     - cell_fall at 313 ps, 29.2 fF: table -35.07 ps, ngspice -33.20 ps (0.94)

The four arcs that reached 10 x 10 with midpoints over half the bound stand in ``signoff/pending`` under
``usher_wave:grid:``. inv_2's scans alone give 1.04 of half the bound on the load axis at 10 points, so
half the bound cannot be met within the cap of 10 points per axis. Every midpoint is within the whole
bound, so each cell and arc is written.

The jobs took 43.9 s (inv_2), 139.7 s (buf_8), 100.6 s (clkinv_8), 59.8 s (clkbuf_4), 97.5 s and
177.7 s (nand2_4, A-Y and B-Y), and 85.8 s, 190.8 s and 45.3 s (ebufn_2, A-Z, enable and disable).

Leakage, in pW, per state:

.. list-table::
   :header-rows: 1

   * - cell
     - states
   * - inv_2
     - ``!A`` 0.4147, ``A`` 5.42
   * - buf_8
     - ``!A`` 22.3, ``A`` 9.789
   * - clkinv_8
     - ``!A`` 0.4636, ``A`` 32.52
   * - clkbuf_4
     - ``!A`` 10.9, ``A`` 2.943
   * - nand2_4
     - ``!A&!B`` 0.08161, ``!A&B`` 0.8287, ``A&!B`` 0.66, ``A&B`` 21.68
   * - ebufn_2
     - ``!A&!TE_B`` 5.537, ``!A&TE_B`` 2.739, ``A&!TE_B`` 3.062, ``A&TE_B`` 5.203

ebufn_2's disable holds Z at 1.0275 V (A high) and 0.2500 V (A low) against 10 kohm before TE_B
moves, and its scalar transitions are 60.2 ps (0->Z) and 50.9 ps (1->Z) at 5 ps and 0.5 fF.

CI at commit 58865ab (2 cores, ``lib`` 971 s) wrote the same library byte for byte but for ebufn_2's Z,
whose capacitance with the driver off is now measured in each state of A, at 360.42 ps and 0.5 fF:

.. list-table::
   :header-rows: 1

   * - state
     - rise (fF)
     - fall (fF)
     - mean (fF)
   * - ``!A&TE_B``
     - 4.3557
     - 4.3546
     - 4.3551
   * - ``A&TE_B``
     - 5.3702
     - 4.7746
     - 5.0724

The library writes ``capacitance : 0.005072397``, ``rise_capacitance : 0.005370208`` and
``fall_capacitance : 0.004774585`` (pF), where it held 4.355 fF from A at 0 alone. The cells took 88 s
(inv_2), 290 s (buf_8), 206 s (clkinv_8), 104 s (clkbuf_4), 491 s (nand2_4) and 665 s (ebufn_2), 1844 s
between them against 1072 s for the same jobs at 5176e6c (section Benchmark), so the machine ran 1.7
times slower that day.

Extraction
----------

Run: ``usher-wave extract sky130_fd_sc_hd__buf_8 -o /tmp/ex1``, ``usher-wave extract
sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__buf_8 -o /tmp/ex2`` and ``usher-wave extract
sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_2 -o /tmp/ex3`` at commit d4fc96f. buf_8's netlist alone and
beside inv_2 differed in 17 of its 21 capacitor lines, and inv_2's beside buf_8 and named twice in 11 of
its 15, each time with the same values on pairs oriented and ordered differently. Since 58865ab each
capacitor's two nodes stand in name order and the lines are sorted, and a cell named twice is refused.
``test_extract.py::test_a_cell_extracts_to_the_same_bytes_in_any_company`` holds inv_2 extracted alone
and after buf_8 byte-equal to its extraction with buf_8, nand2_4 and ebufn_2. The library built from
the new netlists (``usher-wave lib cells.txt --corner tt -o build/ --jobs 4``, 8 cores) equalled the
committed one byte for byte but for ebufn_2's Z capacitance, which now takes every state of A.

Sign-off
--------

Run: ``.ci/run`` on a clean clone at commit 5176e6c, 2 cores, 1347 s in all (tests 181 s, ``lib``
484 s, signoff 529 s). The last line was ``SIGNOFF PASS usher-wave: 7 passed; not applicable: lock,
goals``, with liberty 22 of 22, logic 6 of 6, arcs 112 of 112, reference 1 of 1, spec 31 of 31, rebuilt
1 of 1 and faults 6 of 6.

CI on a clean clone at commit 58865ab, on 2 cores, passed in 2306 s (tests 407 s, ``lib`` 971 s,
signoff 632 s) with the same last line, arcs 112 of 112, kit_median_error_tt_extracted_pct 5.0971, spec
31 of 31 with every figure equal to CI at 29aab81, and faults 6 of 6.

CI on a clean clone at commit 0e3b6e7, on 2 cores, passed in 3291 s of its 60 minutes (tests 613 s,
``lib`` 1152 s, signoff 965 s). Its last line was ``SIGNOFF OPEN usher-wave (not signed off): 6 passed;
open: arcs; not applicable: lock, goals``, with arcs 95 of 112 (ebufn_2's other 17 items stand under the
three ``tool:`` rows of ``signoff/pending``), kit_median_error_tt_extracted_pct 5.8435, spec 36 of 36
and faults 6 of 6.

Each arcs item compares the table with signoff's own ngspice run on its own extraction, at a grid point,
between points and at bends. The worst delay or slew item of each cell, as a share of the arc bound:

.. list-table::
   :header-rows: 1

   * - cell
     - item
     - table
     - ngspice
     - share of the bound
   * - inv_2
     - slew A-Y rise, 932.5 ps, 9.112 fF
     - 198.7 ps
     - 199.7 ps
     - 0.10
   * - buf_8
     - delay A-X rise between, 596.2 ps, 15.19 fF
     - 178.9 ps
     - 181.5 ps
     - 0.29
   * - clkinv_8
     - delay A-Y fall, 86.6 ps, 1691 fF
     - 1128 ps
     - 1134 ps
     - 0.11
   * - clkbuf_4
     - delay A-X rise between, 181.7 ps, 2.194 fF
     - 154.1 ps
     - 155.4 ps
     - 0.17
   * - nand2_4
     - delay B-Y rise between, 131.6 ps, 4.917 fF
     - 95.0 ps
     - 96.4 ps
     - 0.29
   * - ebufn_2
     - delay TE_B-Z enable fall, 42.45 ps, 8.228 fF, Z from 1.8 V
     - 130.5 ps
     - 126.5 ps
     - 0.63

ebufn_2's enable fall is the only item over half the bound. It is a grid point, so the table holds the
project's own run there, and the 4.0 ps lie between the two setups. The project starts Z at VDD by
``.ic`` from an operating point with TE_B high, and signoff holds Z at the rail through a conductance
that it releases before TE_B falls. The ebufn_2 items here are those of the library of that run, whose
tables were indexed by the external load. On the library indexed by the whole net, signoff runs them
with Z's own capacitance counted twice (section `Three-state tables on the whole net`_).

The energy and capacitance items, which signoff compares within a factor of 1.35:

.. list-table::
   :header-rows: 1

   * - item
     - Liberty
     - ngspice (signoff)
   * - inv_2, rise_power + fall_power from A, 5 ps, 0.5 fF
     - 9.842 fJ
     - 9.809 fJ
   * - buf_8, the same
     - 110.8 fJ
     - 110.8 fJ
   * - clkinv_8, the same
     - 47.51 fJ
     - 47.43 fJ
   * - clkbuf_4, the same
     - 46.42 fJ
     - 46.42 fJ
   * - nand2_4, the same (Y from A)
     - 27.23 fJ
     - 27.18 fJ
   * - ebufn_2, the same (Z from A)
     - 31.52 fJ
     - 31.48 fJ
   * - nand2_4, input pin A when ``!B``
     - 4.965 fJ
     - 5.139 fJ
   * - nand2_4, input pin B when ``!A``
     - 0.0616 fJ
     - 0.1853 fJ
   * - ebufn_2, input pin A when ``TE_B``
     - 19.95 fJ
     - 17.30 fJ
   * - pin capacitance, inv_2 A, buf_8 A, clkinv_8 A, clkbuf_4 A
     - 4.701, 7.339, 22.15, 2.309 fF
     - 4.697 to 4.701, 7.34 to 7.341, 22.14 to 22.15, 2.309 to 2.31 fF
   * - pin capacitance, nand2_4 A and B
     - 9.403 and 9.446 fF
     - 6.585 to 9.4 and 8.219 to 9.537 fF
   * - pin capacitance, ebufn_2 A and TE_B
     - 2.004 and 4.173 fF
     - 2.003 to 2.005 and 4.17 to 4.181 fF

Every leakage state equals signoff's ngspice to its printed digits. The toggle of nand2_4's B with A low
is the sum of two supply energies of -14.49 fJ and 14.55 fJ (at 5 ps), so its sum of 0.06 fJ carries the
error of either to the full, and it lies 0.12 fJ from signoff's. ebufn_2's A toggle is measured with Z
held at 0 V through 1 ohm, and signoff lets Z float, which explains the 15 % between them. signoff
does not simulate three_state_disable (it says so in a note); the bench below stands in for it.

The reference item gave kit_median_error_tt_extracted_pct = 5.0971 against a limit of 10, the median
of 1968 entries. ebufn_2 is furthest from the kit, at 8.37 %.

The rebuilt item found ``lib/tt/usher_wave__tt.lib`` equal to ``build/lib/tt/usher_wave__tt.lib``.

The bench ``disable_check`` (``usher-wave disable-check``) picked row 5 of index_1 and column 6 of
index_2 (224.07 ps, 37.34 fF), where the library's two edges differ the most among the points whose
delays are both at least 20 ps. Its own deck gave 128.08 ps for 0->Z and 20.10 ps for 1->Z, against
128.07 ps and 20.26 ps in the library: errors of -0.011 % and +0.78 %, 0.078 of the 10 % bound
(row ``three_state_disable``), with the edges 537 % apart (row ``three_state_disable_edges``, at least
20 %).

The faults, each planted in a copy of the project:

.. list-table::
   :header-rows: 1

   * - fault
     - row or item
     - value with the fault (bound)
   * - ``open-end-no-reflection.patch``
     - ``t_line_staircase``
     - 13.35 (at most 1)
   * - ``open-end-no-reflection.patch``
     - ``t_line_far_end``
     - 0 (at least 1)
   * - ``z0-sqrt-c-over-l.patch``
     - ``ltra_line_staircase``
     - 16.43 (at most 1)
   * - ``z0-sqrt-c-over-l.patch``
     - ``ltra_line_far_end``
     - 0 (at least 1)
   * - ``solver-esc-doubled.patch``
     - ``slow_esc``
     - 3.298 (at most 1)
   * - ``buf8-double-nmos-length.patch``
     - arcs ``sky130_fd_sc_hd__buf_8/tt/delay/A-X/rise``
     - 204 ps in the table against 147 ps in ngspice at 360.4 ps, 6.565 fF (+38.7 %, 7.35 ps allowed)

The faults took 358 s of signoff's 529 s. Without a fault the two one-case benches gave 0.145 and 0.048
of the staircase bound and 0.053 and 0.063 of the delay bound (T and LTRA). The held-out rows gave the
figures of section `The own solver against ngspice`_ to the printed digits (line_delay 0.0652,
playback_delay 0.119, solver_playback_delay 0.0605), and the slow and low-lambda rows those of section
`Slow inputs and low lambda`_ (slow_esc 0.0526, low_lambda_staircase 0.286, low_lambda_plateau_margin
4.31 % of VDD).

The buf_8 fault
---------------

Run: ``usher-wave extract``, ``fit-driver sky130_fd_sc_hd__buf_8 --corner tt --z0 50`` and ``lib`` on
buf_8 alone, on 2 cores, in a copy of the working tree that became commit 5176e6c, with
``tests/faults/buf8-double-nmos-length.patch`` applied (every NMOS of buf_8's extraction at twice its
drawn length, l = 0.3 um). The same commands without the patch give the first column.

.. list-table::
   :header-rows: 1

   * - figure
     - without the patch
     - with the patch
   * - I_final of the pull-down (fall)
     - 2.396 mA
     - 1.681 mA
   * - lambda-n at Z0 = 50 ohm
     - 0.1331
     - 0.0934
   * - lambda-p at Z0 = 50 ohm
     - 0.0605
     - 0.0605
   * - cell_rise at 109.84 ps, 0.5 fF
     - 91.33 ps
     - 124.52 ps
   * - cell_fall at 109.84 ps, 0.5 fF
     - 130.10 ps
     - 148.23 ps
   * - rise_power at 109.84 ps, 0.5 fF
     - 42.20 fJ
     - 44.84 fJ
   * - fall_power at 109.84 ps, 0.5 fF
     - 64.05 fJ
     - 79.90 fJ

The patched characterisation ran 252 points in 138 s. cell_rise moves most, because the first stage's
NMOS pulls the inner node down and so starts every rise of X. signoff's fault
``buf8_double_nmos_length`` builds the same library in its copy of the project, where the other five
cells come from the cache (the cache keys a deck's own paths by file name), and must fail signoff's
own simulation of buf_8's rise delay.

Benchmark
---------

Six cells
~~~~~~~~~

Run: ``taskset -c 0,1 usher-wave bench cells.txt --corner tt -o /tmp/lead/bench2 --jobs 2`` on 2
cores, and ``usher-wave bench cells.txt --corner tt -o /tmp/lead/bench8 --jobs 8`` on the 8 cores of
the machine, each from an empty cache, on the working tree that became commit 5176e6c.
Every job runs in a fresh worker process, and the jobs are handed out longest first by
``characterize.JOB_ESTIMATE_S``, whose values are the job times of an earlier 2-worker run of the
same command.

The 2-worker run printed::

    cells: sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__clkinv_8, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__ebufn_2 at tt; workers: 2
    sky130_fd_sc_hd__clkinv_8: characterised, 336 points (0 from the cache), 119 s
    sky130_fd_sc_hd__buf_8: characterised, 288 points (0 from the cache), 173 s
    sky130_fd_sc_hd__clkbuf_4: characterised, 251 points (0 from the cache), 73 s
    sky130_fd_sc_hd__nand2_4: characterised, 776 points (0 from the cache), 291 s
    sky130_fd_sc_hd__ebufn_2: characterised, 1689 points (455 from the cache), 366 s
    sky130_fd_sc_hd__inv_2: characterised, 336 points (0 from the cache), 50 s
    runs: 3221 (cached: 455); model loads: 9 (51.0 s)
    wall time: 544.1 s; runs' own simulation time: 784.1 s
    wall time x workers / runs' simulation time: 1.39
    slowest runs:
      3.81 s  sky130_fd_sc_hd__buf_8  tran  slew 1500.0 ps  load 10.0 fF
      2.69 s  sky130_fd_sc_hd__clkinv_8  tran  slew 1500.0 ps  load 10.0 fF
      2.39 s  sky130_fd_sc_hd__nand2_4  tran  slew 1500.0 ps  load 10.0 fF
      2.32 s  sky130_fd_sc_hd__buf_8  tran  slew 5.0 ps  load 1134.71 fF
      2.14 s  sky130_fd_sc_hd__nand2_4  tran  slew 1500.0 ps  load 10.0 fF

The nine jobs took 1071.9 s of wall time between them (``jobs`` in each record), so the run's 544.1 s
is 1.5 % over their sum over 2. The jobs, longest first:

.. list-table::
   :header-rows: 1

   * - job
     - wall time, 2 workers
   * - ebufn_2 TE_B-Z three_state_enable
     - 204.7 s
   * - nand2_4 B-Y
     - 182.0 s
   * - buf_8 A-X
     - 172.9 s
   * - clkinv_8 A-Y
     - 119.1 s
   * - nand2_4 A-Y
     - 108.9 s
   * - ebufn_2 A-Z
     - 102.6 s
   * - clkbuf_4 A-X
     - 72.9 s
   * - ebufn_2 TE_B-Z three_state_disable
     - 58.4 s
   * - inv_2 A-Y
     - 50.4 s

The 8-worker run printed::

    runs: 3224 (cached: 452); model loads: 9 (50.3 s)
    wall time: 208.3 s; runs' own simulation time: 760.5 s
    wall time x workers / runs' simulation time: 2.19

On 8 workers the wall time is that of the longest job, ebufn_2's three_state_enable (207.4 s), and the
other seven workers are idle for most of it, which gives the ratio of 2.19. A library of these six
cells cannot be built faster than its longest arc by handing out (cell, arc) jobs.

The 455 points from the cache are ebufn_2's: its disable job searches the max_capacitance of A->Z
again, and A->Z's scans share points with it. The ratio of 1.39 is not idle time. Each run also costs
its ``alterparam``, ``reset``, the copy of its vectors and its measurement, about 0.1 s, which the
runs' own simulation time leaves out. Of the 3221 runs, 93 could not be measured and were run again
with a longer window, 81 of them nand2_4's, whose rise through B settles slowly.

Two cells
~~~~~~~~~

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
about 55 s. Every job therefore runs in a worker process of its own, which loads one circuit. The nine loads of
the six-cell benchmark on 2 workers took 4.6 to 6.9 s each, 51.0 s in all.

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

Test time
---------

Run: ``HOME=$(mktemp -d) taskset -c 0,1 .venv/bin/pytest --durations=40 -q -p no:cacheprovider``, 2 cores,
at commit 5e28236 and on the working tree that became commit 9d54020.

.. list-table::
   :header-rows: 1

   * - tree
     - tests
     - wall time
     - slowest items
   * - 5e28236
     - 595 passed
     - 194.3 s
     - inv_2's fit in ``test_driver.py``'s set-up 26.2 s, ``fit-driver`` on inv_4 23.4 s, an overdriven
       ``line`` run 22.4 s, inv_2's fit again for ``test_line_cli.py`` 20.0 s, the characterisation
       set-up 16.5 s
   * - 9d54020
     - 627 passed
     - 149.8 s
     - the characterisation set-up 21.1 s, ``fit-driver`` on inv_4 20.0 s, the overdriven ``line`` run
       18.5 s, ``line`` on inv_2 at lambda-n 1 15.0 s, the interrupted ``lib`` 12.9 s

In CI on a clean clone at commit 5176e6c, which adds the four cells, the tests gave 738 passed in
179.9 s on 2 cores. In CI at commit 58865ab they gave 807 passed in 405.3 s. On that day the same command
ran side by side on clean clones of d4fc96f (``taskset -c 2,3``) and 58865ab (``taskset -c 4,5``) and
gave 760 passed in 341.4 s and 807 passed in 357.1 s, so the repairs' tests add about 16 s, most of it
the extraction of inv_2 alone and after buf_8 (9.2 s), and the rest of the difference from 5176e6c is
the machine's speed that day. The cells' ngspice tests (``test_nand2.py``, ``test_three_state.py``) each load
their cell in a spawned process of their own, so that the pytest process keeps one sky130 circuit.

Three session fixtures of ``tests/conftest.py`` carry the saving. ``extracted`` runs Magic once for
inv_2 and buf_8, where four tests each extracted before. ``inv2_fit`` runs ``fit-driver`` on inv_2 once,
in a spawned process started with the session's first test, so it overlaps the tests that come before
its first user, and ``inv2_fitted`` hands its folder to every test that reads a fit. A test that writes
under an -o folder works on a copy. The pytest process itself now loads one sky130 circuit, because a
second circuit in one libngspice loads in about 15 s against 5.5 s for the first (section `Model
loads`_). Wall times on the machine vary by about 15 s from run to run.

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

The linear region's Pv (eq. 15 and 16, "Method", section Linear region) is fitted in the same run to
the chord conductance at \|V_ds\| = 0.09 V over the same drives.

.. list-table::
   :header-rows: 1

   * - edge (inv_2 and buf_8)
     - Pv
     - V_dsat at \|V_gs\| = VDD
     - residual (rms, max)
     - points
   * - rise (pull-up)
     - 0.7070 V^(1-alpha/2)
     - 0.669 V
     - 14.29 %, 37.61 %
     - 17
   * - fall (pull-down)
     - 0.5121 V^(1-alpha/2)
     - 0.525 V
     - 23.64 %, 74.24 %
     - 21

The simplified linear region, a conductance growing as (\|V_gs\| - Vt)^(alpha/2), follows the device
poorly. The pull-up is off most at full drive and the pull-down at its lowest fitted drive (0.9 V).

The paper's figures
-------------------

Run: ``usher-wave report --corner tt --jobs 2`` at commit 64679c8, 2 cores, 52 s (88 ngspice runs in
four sessions, each with one model load).

The report drives each cell with an input slew of 60 ps, which is a full ramp tr of 100 ps at inv_2's
gate as in the paper's figure 8. buf_8's output stage sees its inner net instead, with tr = 55 ps on a
rising output and 117 to 127 ps on a falling one. Every line has T0 = 100 ps and a 2 fF receiver, so
tr < 2·T0 throughout. lambda is swept through Z0 = lambda·VDD / (2·I_final) of the edge's driver,
because the cells are drawn at fixed widths, where the paper swept Wp at a fixed Z0. The closed forms
are "Method", section Closed forms at a measured gate ramp. The paper's own figures are printed beside
ours and are not pass marks.

Short-circuit energy
~~~~~~~~~~~~~~~~~~~~

The rail-to-rail current of both cells is tiny. At lambda = 1 it carries 0.0078 fJ on inv_2's falling
output against 231 fJ of E_dyn per cycle. The fitted thresholds (Vtn 0.756 V, \|Vtp\| 0.875 V) add up to
1.63 V of the 1.8 V supply, so both devices conduct together over a tenth of the ramp, and at the start
of the edge the input's coupling lifts the output past its rail, so the short-circuiting device
first conducts backwards. The terminal current through the 0 V source in the pull-up nets -13.8 fJ
over buf_8's falling edge at lambda-n 1 (``usher-wave line``, below), which is the gate's coupling
returned to VPWR.

The triangle of eq. 19, with Kc calibrated at lambda = 1 per cell and edge, misses by far more than the
paper's 11 %. Eq. 14 = 16 puts I_peak 3.2 to 25 700 times above ngspice's, and Kc (0.0001 to 0.35)
absorbs that at the calibration point only.

.. list-table:: inv_2: E_sc per transition in fJ, ngspice against eq. 19 (Kc: fall 0.2654, rise 0.01646)
   :header-rows: 1

   * - lambda
     - fall, ngspice
     - fall, eq. 19
     - error
     - rise, ngspice
     - rise, eq. 19
     - error
     - the paper's error
   * - 0.4
     - 0.006179
     - 0.003278
     - -47.0 %
     - 0.001643
     - 0.0004331
     - -73.6 %
     - 11.00 % printed, 11.59 % recomputed
   * - 0.6
     - 0.006901
     - 0.004832
     - -30.0 %
     - 0.001398
     - 0.0005946
     - -57.5 %
     - 5.50 %
   * - 0.8
     - 0.00747
     - 0.006334
     - -15.2 %
     - 0.001047
     - 0.0007323
     - -30.0 %
     - 2.09 %
   * - 1.0
     - 0.007788
     - 0.007788
     - +0.0 %
     - 0.0008518
     - 0.0008518
     - +0.0 %
     - 0.00 %
   * - 1.2
     - 0.007948
     - 0.009196
     - +15.7 %
     - 0.001301
     - 0.0009569
     - -26.4 %
     - 0.12 %
   * - 1.4
     - 0.008002
     - 0.01056
     - +32.0 %
     - 0.0008863
     - 0.00105
     - +18.5 %
     - 0.60 % printed, 57.45 % recomputed
   * - 1.6
     - 0.007985
     - 0.01188
     - +48.8 %
     - 0.000878
     - 0.001134
     - +29.2 %
     - 0.40 % printed, 0.24 % recomputed
   * - 1.8
     - 0.007916
     - 0.01315
     - +66.2 %
     - 0.0009005
     - 0.00121
     - +34.4 %
     - 0.62 %

The paper's column is Table I of its recovered text (``src/usher_wave/paper_table1.csv``). Its printed
error and the one recomputed from its two energy columns differ at lambda 0.4, 1.4 (the AS/X value
reads 524.55, a digit the copy lost) and 1.6, and both are shown there.

.. list-table:: buf_8: E_sc per transition in fJ, ngspice against eq. 19 (Kc: fall 0.3512, rise 0.0001164)
   :header-rows: 1

   * - lambda
     - fall, ngspice
     - fall, eq. 19
     - error
     - rise, ngspice
     - rise, eq. 19
     - error
     - the paper's error
   * - 0.4
     - 0.03623
     - 0.02029
     - -44.0 %
     - 0.0001531
     - 6.711e-06
     - -95.6 %
     - 11.00 % printed, 11.59 % recomputed
   * - 0.6
     - 0.0421
     - 0.03035
     - -27.9 %
     - 8.382e-05
     - 9.243e-06
     - -89.0 %
     - 5.50 %
   * - 0.8
     - 0.04801
     - 0.04031
     - -16.0 %
     - 1.265e-05
     - 1.141e-05
     - -9.8 %
     - 2.09 %
   * - 1.0
     - 0.05016
     - 0.05016
     - +0.0 %
     - 1.328e-05
     - 1.328e-05
     - +0.0 %
     - 0.00 %
   * - 1.2
     - 0.05318
     - 0.05989
     - +12.6 %
     - 1.374e-05
     - 1.493e-05
     - +8.7 %
     - 0.12 %
   * - 1.4
     - 0.05553
     - 0.0695
     - +25.2 %
     - 1.388e-05
     - 1.64e-05
     - +18.2 %
     - 0.60 % printed, 57.45 % recomputed
   * - 1.6
     - 0.05738
     - 0.07904
     - +37.7 %
     - 1.428e-05
     - 1.772e-05
     - +24.0 %
     - 0.40 % printed, 0.24 % recomputed
   * - 1.8
     - 0.05887
     - 0.08835
     - +50.1 %
     - 1.455e-05
     - 1.891e-05
     - +29.9 %
     - 0.62 %

Power ratio and E_dyn
~~~~~~~~~~~~~~~~~~~~~

The short-circuit to dynamic energy ratio stays under 0.011 % for inv_2 and 0.025 % for buf_8 over
every swept Z0, against the paper's "under 7 % for lambda <= 1". E_dyn per cycle is measured in ngspice
and exceeds C·VDD² (C = T0/Z0 plus the receiver) by 1 % to 18 %, because eq. 10 leaves out the charge
of the cell's own output node, whose share grows as the line's capacitance shrinks. At the overdriven
point lambda-p 1.6 it is 1.139 C·VDD² for inv_2 and 1.159 C·VDD² for buf_8. The rows below are the
runs whose Z0 sets lambda-n. The runs that set lambda-p are in ``build/report/tt/report.txt``.

.. list-table:: inv_2: I_peak in uA and K(lambda) = I_peak / W in uA/um, ngspice against eq. 14 = 16
   :header-rows: 1

   * - lambda
     - fall: I_peak ngspice
     - eq. 14 = 16
     - K ngspice
     - K closed
     - rise: I_peak ngspice
     - eq. 14 = 16
     - K ngspice
     - K closed
   * - 0.4
     - 0.3835
     - 1.454
     - 0.1917
     - 0.7268
     - 0.1011
     - 3.097
     - 0.07776
     - 2.383
   * - 0.6
     - 0.4632
     - 2.143
     - 0.2316
     - 1.071
     - 0.07705
     - 4.252
     - 0.05927
     - 3.271
   * - 0.8
     - 0.5075
     - 2.809
     - 0.2538
     - 1.405
     - 0.08066
     - 5.238
     - 0.06205
     - 4.029
   * - 1.0
     - 0.5296
     - 3.454
     - 0.2648
     - 1.727
     - 0.08044
     - 6.092
     - 0.06188
     - 4.686
   * - 1.2
     - 0.5371
     - 4.078
     - 0.2686
     - 2.039
     - 0.08806
     - 6.843
     - 0.06774
     - 5.264
   * - 1.4
     - 0.5349
     - 4.683
     - 0.2675
     - 2.342
     - 0.08348
     - 7.512
     - 0.06422
     - 5.778
   * - 1.6
     - 0.5261
     - 5.27
     - 0.2631
     - 2.635
     - 0.08239
     - 8.111
     - 0.06337
     - 6.24
   * - 1.8
     - 0.5128
     - 5.834
     - 0.2564
     - 2.917
     - 0.08457
     - 8.654
     - 0.06505
     - 6.657

Staircase and V_initial
~~~~~~~~~~~~~~~~~~~~~~~

At lambda = 1 the near end's first plateau sits at 756 mV on a rising output of both cells and at
997 mV (inv_2) and 1047 mV (buf_8) on a falling one, against VDD/2 = 900 mV. The fit takes I_final at
\|V_ds\| = VDD, and at VDD/2 inv_2's DC sweep gives 0.888 of it for the pull-down and 0.817 for the
pull-up, which eq. 2 leaves out. The steps fall short of VDD/2 by about those shares (803 and 756 mV). At lambda = 0.4 on a falling output the near end reads 1457.7 and
805.1 mV at T0 and 3·T0 against eq. 5's 1440.0 and 720.0 mV (inv_2). The next plateaus leave the
driver less than V_dsat, where eq. 5 no longer holds.

The line against its total capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Section II of the paper replaces the line by T0/Z0 once tr > 2·T0. The table gives the largest
near-end difference over the edge's window and, in parentheses, tr/T0.

.. list-table:: buf_8: I_peak in uA and K(lambda) = I_peak / W in uA/um, ngspice against eq. 14 = 16
   :header-rows: 1

At tr = 2·T0 the two still differ by 22 to 24 % of VDD on inv_2, and the gap falls under 5 % of VDD
only near tr = 10·T0. At lambda = 1 the driver's own time constant with the line's capacitance is
about T0 itself, so the output edge is never slow against the line however slow the input is.

``usher-wave line``
-------------------

Run: ``usher-wave line sky130_fd_sc_hd__buf_8 --z0 376 --td 100p --slew 60p --jobs 2`` at commit 60536e4
(lambda-n 1.001, lambda-p 0.455), 2 cores, 17 s. The own solver ran the T line's deck in 4050 steps of
2 ps and 3.64 s, against ngspice's 0.32 s on the same deck (model load apart).

.. list-table::
   :header-rows: 1

   * - figure
     - rise, ngspice
     - rise, solver
     - rise, closed forms
     - fall, ngspice
     - fall, solver
     - fall, closed forms
   * - near end at T0
     - 376.4 mV
     - 376.3 mV
     - 409.3 mV
     - 1046.2 mV
     - 1045.7 mV
     - 899.0 mV
   * - far end at 2·T0
     - 752.7 mV
     - 752.6 mV
     - 818.5 mV
     - 296.7 mV
     - 295.8 mV
     - -2.0 mV
   * - far-end delay from A
     - 370.6 ps
     - 369.7 ps
     - 351.6 ps
     - 224.8 ps
     - 224.5 ps
     - 215.9 ps
   * - far-end 20-80 % transition
     - 409.0 ps
     - 408.3 ps
     - 207.4 ps
     - 69.9 ps
     - 70.3 ps
     - 40.4 ps
   * - E_sc
     - 0.0001377 fJ
     - 9.289e-05 fJ
     - 7.447e-06 fJ
     - 0.05018 fJ
     - 0.05278 fJ
     - 0.05021 fJ
   * - E_dyn per cycle
     - 903.78 fJ
     - 906.92 fJ
     - 868.18 fJ
     -
     -
     -

The rising far end's first plateau lies 147 mV from 50 %, within 10 % of VDD, so ``line`` flags its
delay as ill-conditioned. The lumped T0/Z0 gives 327.3 ps and 237.3 ps for the same delays.

The own solver against ngspice
------------------------------

Run: ``taskset -c 0,1 usher-wave line-checks tests/cases/line_checks.csv tests/cases/line_fault_t.csv
tests/cases/line_fault_ltra.csv --playback --jobs 2`` on the working tree that became commit 1c797d0,
which after the run changed only how a playback figure missing from one run is left out, 2 cores, 115 s
in all, 36 ngspice sessions with their model loads of
4.9 to 7.5 s. The 27 cases of ``line_checks.csv`` are below; the two fault cases ran only for the
benchmark and the playback. Each error is a share of its bound (delay 5 % or 2 ps, energy 5 % or 0.5 fJ,
staircase 5 % of VDD), and the margin is the least distance of ngspice's plateaus from 50 %. An RC
ladder has no staircase.

.. list-table::
   :header-rows: 1

   * - case
     - load
     - values
     - delay ngspice / solver (ps)
     - delay
     - E_sc
     - E_dyn
     - staircase
     - margin (% of VDD)
   * - inv_2.rise.0.7.td50
     - T
     - lambda 0.700 Z0 2315 ohm TD 50 ps, slew 35 ps
     - 86.48 / 86.21
     - 0.063
     - 0.000
     - 0.019
     - 0.124
     - 11.2
   * - inv_2.rise.0.74.td50
     - T
     - lambda 0.740 Z0 2447 ohm TD 50 ps, slew 35 ps
     - 85.81 / 85.56
     - 0.058
     - 0.000
     - 0.022
     - 0.132
     - 14.0
   * - inv_2.rise.0.78.td50
     - T
     - lambda 0.780 Z0 2580 ohm TD 50 ps, slew 35 ps
     - 85.30 / 85.10
     - 0.048
     - 0.000
     - 0.023
     - 0.140
     - 16.0
   * - inv_2.rise.1.25.td20
     - T
     - lambda 1.250 Z0 4134 ohm TD 20 ps, slew 25 ps
     - 48.65 / 48.51
     - 0.058
     - 0.000
     - 0.064
     - 0.105
     - 11.6
   * - inv_2.fall.0.66.td80
     - T
     - lambda 0.660 Z0 991.5 ohm TD 80 ps, slew 55 ps
     - 122.16 / 122.11
     - 0.008
     - 0.000
     - 0.007
     - 0.002
     - 11.1
   * - inv_2.fall.0.7.td50
     - T
     - lambda 0.700 Z0 1052 ohm TD 50 ps, slew 35 ps
     - 77.62 / 77.58
     - 0.010
     - 0.001
     - 0.039
     - 0.032
     - 14.6
   * - inv_2.fall.0.74.td50
     - T
     - lambda 0.740 Z0 1112 ohm TD 50 ps, slew 35 ps
     - 76.63 / 76.59
     - 0.009
     - 0.001
     - 0.022
     - 0.027
     - 16.0
   * - inv_2.fall.1.45.td50
     - T
     - lambda 1.450 Z0 2178 ohm TD 50 ps, slew 35 ps
     - 70.12 / 69.98
     - 0.040
     - 0.000
     - 0.018
     - 0.058
     - 11.0
   * - inv_2.fall.1.55.td50
     - T
     - lambda 1.550 Z0 2329 ohm TD 50 ps, slew 35 ps
     - 69.91 / 69.76
     - 0.043
     - 0.000
     - 0.020
     - 0.062
     - 14.1
   * - buf_8.rise.0.7.td65
     - T
     - lambda 0.700 Z0 578.8 ohm TD 65 ps, slew 75 ps
     - 152.80 / 152.53
     - 0.035
     - 0.000
     - 0.018
     - 0.011
     - 11.1
   * - buf_8.rise.0.74.td50
     - T
     - lambda 0.740 Z0 611.9 ohm TD 50 ps, slew 35 ps
     - 120.95 / 120.65
     - 0.050
     - 0.000
     - 0.030
     - 0.028
     - 11.6
   * - buf_8.rise.0.78.td50
     - T
     - lambda 0.780 Z0 644.9 ohm TD 50 ps, slew 35 ps
     - 119.66 / 119.34
     - 0.054
     - 0.000
     - 0.032
     - 0.033
     - 14.3
   * - buf_8.rise.1.25.td35
     - T
     - lambda 1.250 Z0 1034 ohm TD 35 ps, slew 45 ps
     - 103.04 / 102.75
     - 0.056
     - 0.000
     - 0.058
     - 0.091
     - 12.1
   * - buf_8.rise.1.35.td35
     - T
     - lambda 1.350 Z0 1116 ohm TD 35 ps, slew 45 ps
     - 102.73 / 102.44
     - 0.057
     - 0.000
     - 0.088
     - 0.101
     - 10.3
   * - buf_8.fall.0.62.td50
     - T
     - lambda 0.620 Z0 232.9 ohm TD 50 ps, slew 35 ps
     - 210.78 / 210.27
     - 0.048
     - 0.000
     - 0.013
     - 0.022
     - 10.3
   * - buf_8.fall.0.74.td80
     - T
     - lambda 0.740 Z0 277.9 ohm TD 80 ps, slew 55 ps
     - 218.33 / 218.06
     - 0.025
     - 0.003
     - 0.010
     - 0.009
     - 10.0
   * - buf_8.fall.0.78.td80
     - T
     - lambda 0.780 Z0 293 ohm TD 80 ps, slew 55 ps
     - 214.52 / 214.26
     - 0.024
     - 0.003
     - 0.011
     - 0.010
     - 12.9
   * - buf_8.fall.1.25.td50
     - T
     - lambda 1.250 Z0 469.5 ohm TD 50 ps, slew 35 ps
     - 157.02 / 156.69
     - 0.042
     - 0.000
     - 0.022
     - 0.030
     - 14.5
   * - buf_8.fall.1.35.td50
     - T
     - lambda 1.350 Z0 507 ohm TD 50 ps, slew 35 ps
     - 155.31 / 154.99
     - 0.041
     - 0.000
     - 0.023
     - 0.030
     - 12.2
   * - inv_2.rise.rc.r1.5
     - RC
     - 2 mm of 2481 ohm, 7.559 fF/mm in 10 sections, slew 45 ps
     - 122.75 / 122.67
     - 0.012
     - 0.000
     - 0.017
     - -
     - -
   * - inv_2.fall.rc.r0.8
     - RC
     - 2 mm of 600.9 ohm, 11.65 fF/mm in 8 sections, slew 25 ps
     - 64.84 / 64.77
     - 0.023
     - 0.000
     - 0.020
     - -
     - -
   * - buf_8.rise.rc.r2.5
     - RC
     - 2 mm of 1034 ohm, 39.31 fF/mm in 12 sections, slew 55 ps
     - 198.66 / 198.21
     - 0.046
     - 0.000
     - 0.045
     - -
     - -
   * - buf_8.fall.rc.r1.2
     - RC
     - 2 mm of 225.4 ohm, 106.5 fF/mm in 16 sections, slew 75 ps
     - 244.92 / 244.63
     - 0.024
     - 0.000
     - 0.020
     - -
     - -
   * - inv_2.rise.rlc.0.84.td20.r0.3
     - RLC
     - 2 mm of 416.7 ohm, 27.78 nH, 3.599 fF/mm in 24 sections, lambda 0.840 Z0 2778 ohm TD 20 ps, slew 25 ps
     - 51.87 / 51.78
     - 0.036
     - 0.000
     - 0.051
     - 0.090
     - 12.2
   * - inv_2.fall.rlc.1.4.td50.r0.3
     - RLC
     - 2 mm of 315.5 ohm, 52.58 nH, 11.89 fF/mm in 24 sections, lambda 1.400 Z0 2103 ohm TD 50.01 ps, slew 35 ps
     - 72.37 / 72.23
     - 0.037
     - 0.000
     - 0.037
     - 0.256
     - 12.9
   * - buf_8.rise.rlc.1.3.td20.r0.6
     - RLC
     - 2 mm of 322.5 ohm, 10.75 nH, 9.303 fF/mm in 24 sections, lambda 1.300 Z0 1075 ohm TD 20 ps, slew 25 ps
     - 85.59 / 85.31
     - 0.065
     - 0.000
     - 0.069
     - 0.153
     - 10.6
   * - buf_8.fall.rlc.0.68.td50.r0.3
     - RLC
     - 2 mm of 38.31 ohm, 6.385 nH, 97.89 fF/mm in 24 sections, lambda 0.680 Z0 255.4 ohm TD 50 ps, slew 35 ps
     - 198.65 / 198.29
     - 0.037
     - 0.002
     - 0.013
     - 0.025
     - 10.3

.. list-table:: The worst of each figure over the 27 cases
   :header-rows: 1

   * - figure
     - worst
     - case
   * - ``delay_error_over_bound``
     - 0.065
     - buf_8.rise.rlc.1.3.td20.r0.6 (85.59 ps against 85.31 ps)
   * - ``esc_error_over_bound``
     - 0.0031
     - buf_8.fall.0.78.td80
   * - ``edyn_error_over_bound``
     - 0.088
     - buf_8.rise.1.35.td35
   * - ``staircase_error_over_bound``
     - 0.256
     - inv_2.fall.rlc.1.4.td50.r0.3
   * - ``far_end_crossed``
     - 1
     - every case
   * - ``plateau_margin_pct_vdd``
     - 10.05
     - buf_8.fall.0.74.td80
   * - ``plateau_margin_drift_pct_vdd``
     - 0.0049
     - buf_8.rise.rlc.1.3.td20.r0.6
   * - ``playback_delay_error_over_bound``
     - 0.119
     - inv_2.rise.rlc.0.84.td20.r0.3 (transition 57.58 ps against 57.24 ps in the playback)
   * - ``playback_energy_error_over_bound``
     - 0.070
     - inv_2.rise.1.25.td20
   * - ``solver_playback_delay_error_over_bound``
     - 0.061
     - inv_2.rise.0.74.td50
   * - ``solver_playback_energy_error_over_bound``
     - 0.053
     - inv_2.fall.0.7.td50

Every measured E_sc is under 0.06 fJ, so its bound is the 0.5 fJ floor. At the four digits of the
three-way table, no delay of the solver or the playback is longer than the transistors', the
playback's is 0.04 to 0.5 ps shorter and the solver's up to 0.5 ps, while the solver and the playback
differ by at most 0.11 ps. Most of the solver's delay error against the transistors is thus the fitted
driver's, not the solver's numerics. The case inv_2.rise.1.6.td80 of the earlier set of 20
is gone: ``tools/line_cases.py``, run again for the ladders, measured its first near-end plateau 9.51 %
of VDD from 50 %, against the 10.69 % it recorded before, so the 10 % rule left it out. Its margin moves
by 0.55 % of VDD with the hold alone (9.03 to 9.58 % for holds of 2430 to 3000 ps), because its first
near-end sample lies where ngspice's step placement matters. The library rebuilt from an empty cache in
the same session is equal to the committed one, and the cause of the shift from the earlier run was not
found.

The three-way comparison: each figure in the transistors, the playback and the solver, then the
playback against the transistors (the driver's error) and the solver against the playback (the
solver's numerics), each over its bound.

.. list-table::
   :header-rows: 1

   * - case
     - delay (ps)
     - delay, playback
     - delay, solver
     - far 20-80 %, playback
     - far 20-80 %, solver
     - E_dyn per cycle (fJ)
     - E_dyn, playback
     - E_dyn, solver
   * - inv_2.rise.0.7.td50
     - 86.48 / 86.3 / 86.21
     - 0.040
     - 0.023
     - 0.000
     - 0.059
     - 86.67 / 86.55 / 86.58
     - 0.027
     - 0.008
   * - inv_2.rise.0.74.td50
     - 85.81 / 85.67 / 85.56
     - 0.033
     - 0.025
     - 0.004
     - 0.061
     - 82.91 / 82.79 / 82.82
     - 0.030
     - 0.009
   * - inv_2.rise.0.78.td50
     - 85.3 / 85.19 / 85.1
     - 0.026
     - 0.023
     - 0.006
     - 0.058
     - 79.47 / 79.35 / 79.38
     - 0.031
     - 0.008
   * - inv_2.rise.1.25.td20
     - 48.65 / 48.52 / 48.51
     - 0.055
     - 0.003
     - 0.021
     - 0.010
     - 32.12 / 32.01 / 32.02
     - 0.070
     - 0.006
   * - inv_2.fall.0.66.td80
     - 122.2 / 122.1 / 122.1
     - 0.007
     - 0.001
     - 0.004
     - 0.006
     - 276.6 / 276.5 / 276.5
     - 0.005
     - 0.002
   * - inv_2.fall.0.7.td50
     - 77.62 / 77.57 / 77.58
     - 0.013
     - 0.003
     - 0.004
     - 0.022
     - 169.6 / 169.5 / 170
     - 0.014
     - 0.053
   * - inv_2.fall.0.74.td50
     - 76.63 / 76.59 / 76.59
     - 0.010
     - 0.001
     - 0.008
     - 0.034
     - 161.4 / 161.3 / 161.6
     - 0.015
     - 0.037
   * - inv_2.fall.1.45.td50
     - 70.12 / 70.02 / 69.98
     - 0.027
     - 0.013
     - 0.071
     - 0.006
     - 90.94 / 90.83 / 90.86
     - 0.025
     - 0.007
   * - inv_2.fall.1.55.td50
     - 69.91 / 69.81 / 69.76
     - 0.029
     - 0.014
     - 0.068
     - 0.002
     - 86.25 / 86.13 / 86.17
     - 0.028
     - 0.009
   * - buf_8.rise.0.7.td65
     - 152.8 / 152.5 / 152.5
     - 0.038
     - 0.003
     - 0.009
     - 0.025
     - 411.7 / 411.1 / 411.3
     - 0.027
     - 0.009
   * - buf_8.rise.0.74.td50
     - 121 / 120.7 / 120.7
     - 0.044
     - 0.006
     - 0.006
     - 0.030
     - 312.7 / 312.2 / 312.2
     - 0.030
     - 0.000
   * - buf_8.rise.0.78.td50
     - 119.7 / 119.4 / 119.3
     - 0.050
     - 0.004
     - 0.004
     - 0.034
     - 299 / 298.6 / 298.6
     - 0.032
     - 0.000
   * - buf_8.rise.1.25.td35
     - 103 / 102.8 / 102.8
     - 0.044
     - 0.012
     - 0.023
     - 0.022
     - 156.8 / 156.3 / 156.3
     - 0.058
     - 0.000
   * - buf_8.rise.1.35.td35
     - 102.7 / 102.5 / 102.4
     - 0.047
     - 0.011
     - 0.016
     - 0.013
     - 148.5 / 148.1 / 147.9
     - 0.060
     - 0.028
   * - buf_8.fall.0.62.td50
     - 210.8 / 210.3 / 210.3
     - 0.042
     - 0.006
     - 0.004
     - 0.002
     - 739.4 / 739 / 738.9
     - 0.012
     - 0.001
   * - buf_8.fall.0.74.td80
     - 218.3 / 218 / 218.1
     - 0.030
     - 0.005
     - 0.005
     - 0.004
     - 974 / 973.4 / 973.6
     - 0.014
     - 0.004
   * - buf_8.fall.0.78.td80
     - 214.5 / 214.2 / 214.3
     - 0.031
     - 0.007
     - 0.013
     - 0.026
     - 928.3 / 927.6 / 927.8
     - 0.015
     - 0.004
   * - buf_8.fall.1.25.td50
     - 157 / 156.7 / 156.7
     - 0.047
     - 0.005
     - 0.020
     - 0.041
     - 391.9 / 391.5 / 391.4
     - 0.020
     - 0.001
   * - buf_8.fall.1.35.td50
     - 155.3 / 154.9 / 155
     - 0.047
     - 0.006
     - 0.074
     - 0.020
     - 366 / 365.6 / 365.6
     - 0.024
     - 0.000
   * - inv_2.rise.rc.r1.5
     - 122.7 / 122.6 / 122.7
     - 0.028
     - 0.016
     - 0.004
     - 0.005
     - 65.08 / 64.97 / 65.03
     - 0.032
     - 0.016
   * - inv_2.fall.rc.r0.8
     - 64.84 / 64.74 / 64.77
     - 0.030
     - 0.007
     - 0.003
     - 0.004
     - 91.87 / 91.75 / 91.78
     - 0.026
     - 0.006
   * - buf_8.rise.rc.r2.5
     - 198.7 / 198.3 / 198.2
     - 0.041
     - 0.005
     - 0.001
     - 0.008
     - 300.6 / 300.1 / 300
     - 0.037
     - 0.007
   * - buf_8.fall.rc.r1.2
     - 244.9 / 244.6 / 244.6
     - 0.024
     - 0.000
     - 0.009
     - 0.003
     - 734.1 / 733.4 / 733.3
     - 0.018
     - 0.002
   * - inv_2.rise.rlc.0.84.td20.r0.3
     - 51.87 / 51.75 / 51.78
     - 0.046
     - 0.010
     - 0.119
     - 0.029
     - 39.68 / 39.59 / 39.58
     - 0.048
     - 0.002
   * - inv_2.fall.rlc.1.4.td50.r0.3
     - 72.37 / 72.24 / 72.23
     - 0.036
     - 0.001
     - 0.074
     - 0.025
     - 92.98 / 92.82 / 92.81
     - 0.035
     - 0.002
   * - buf_8.rise.rlc.1.3.td20.r0.6
     - 85.59 / 85.32 / 85.31
     - 0.065
     - 0.000
     - 0.044
     - 0.008
     - 106 / 105.7 / 105.7
     - 0.068
     - 0.001
   * - buf_8.fall.rlc.0.68.td50.r0.3
     - 198.7 / 198.3 / 198.3
     - 0.040
     - 0.004
     - 0.041
     - 0.002
     - 677.1 / 676.6 / 676.6
     - 0.014
     - 0.001


The solver's benchmark
~~~~~~~~~~~~~~~~~~~~~~

The same run's simulation times, each deck once, both simulators from loaded models (``line-checks``
prints them by topology). The solver steps at a fiftieth of the input ramp through the whole run, where
ngspice's own step control takes long steps once the line has settled.

.. list-table::
   :header-rows: 1

   * - deck kind
     - decks
     - ngspice (s)
     - solver (s)
     - solver steps
     - solver over ngspice
   * - T line
     - 20
     - 2.37
     - 26.97
     - 63940
     - 11.4
   * - LTRA
     - 1
     - 0.26
     - 1.66
     - 3768
     - 6.4
   * - RC ladder (8 to 16 sections)
     - 4
     - 0.32
     - 3.85
     - 7122
     - 12.1
   * - RLC ladder (24 sections)
     - 4
     - 0.63
     - 8.47
     - 11243
     - 13.4

From loaded models the solver did not beat ngspice on any deck kind in that run. The batches and the
growing step below came after it.

Batches and the growing step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``taskset -c 0,1 usher-wave line-checks tests/cases/line_checks.csv --corner tt --jobs 2`` on 2
cores, on the working tree that became commit 29aab81, each session's points as
one batch of the solver, with the step that grows where nothing moves. Its figures equal those of the
run before the change to the third digit (delay_error_over_bound 0.0661 against 0.0652, esc 0.00325
against 0.00310, E_dyn 0.0886, staircase 0.256, plateau margin 10.05 % of VDD), because the step count
over TD is now taken up to a number whose only prime factors are 2 and 3. The run printed:

.. list-table::
   :header-rows: 1

   * - deck kind
     - decks
     - ngspice (s)
     - model loads
     - solver (s)
     - solver steps
     - solver over ngspice with its loads
   * - T line and LTRA
     - 19
     - 3.91
     - 2 (15.94 s)
     - 17.87
     - 55658
     - 0.90
   * - RC ladder
     - 4
     - 0.32
     - 4 (29.93 s)
     - 2.92
     - 3156
     - 0.10
   * - RLC ladder
     - 4
     - 1.04
     - 2 (14.62 s)
     - 4.80
     - 5032
     - 0.31
   * - all
     - 27
     - 5.27
     - 8 (60.49 s)
     - 25.58
     -
     - 0.39

Over all the held-out decks the solver takes 0.39 of ngspice's wall time with its model loads, against
3.7 times before the batches. From loaded models alone it still takes 4.6 times ngspice's time on the T
decks, and the 19 T decks share only two model loads, so on them it reaches 0.90. The steps fell from
61196 to 55658 on the T decks, 7179 to 3156 on the RC ladders and 11268 to 5032 on the RLC ladders.

In CI on a clean clone at 29aab81 (1682 s, two CI runs sharing the machine) every line row passed, and
each moved by at most 0.004 of its bound from CI at 98beb23: line_delay 0.0652 to 0.0661,
solver_playback_delay 0.0605 to 0.0618, low_lambda_staircase 0.2857 to 0.2887, t_line_staircase 0.1450
to 0.1489 and t_line_delay 0.0529 to 0.0556, with the slow rows unchanged. The faults were caught on the
same values (solver_esc_doubled 3.298 on slow_esc).

Run: ``taskset -c 0,1 usher-wave line sky130_fd_sc_hd__buf_8 --z0 50 --td 40p --slew 20p --jobs 2``, the
specification's example, on the same tree. The solver took 6828 steps on a grid of 0.625 ps (steps
grown up to 40 ps), 17044 Newton iterations and 4.92 s, against ngspice's 1.20 s on the same deck and
its model load of 7.98 s (before: 15337 steps of 0.667 ps, 33911 iterations and 6.85 s against 0.96 s
that day). The far-end delays moved by less than 0.01 ps.

The profile of the solver alone on that example (``cProfile``, by own time) before the driver's
evaluation was batched, with the stacked Newton already in place::

     15338  6.070 s  mna.py(_newton_batch)
    166320  3.848 s  tables.py(SplineStack.__call__)
     33911  2.059 s  drivers.py(evaluate)            cumulative 6.877 s
    760552  0.846 s  numpy.array
     33911  0.787 s  numpy.linalg.solve

and after it (the joint spline set of all stages, one gather and one contraction a call, the currents
and charges scattered by one fixed matrix)::

     15338  6.213 s  mna.py(_newton_batch)
     49249  1.067 s  tables.py(powers)
     33911  1.007 s  drivers.py(stamp)
     33911  0.809 s  numpy.linalg.solve
     33911  0.740 s  tables.py(polynomial_terms)

buf_8's ``evaluate`` fell from 42.7 to 25.0 us a call and its ``monitors`` from 15.9 to 11.5 us, and
a batch of 60 cases costs 5.5 to 9 us a case. The monitors are now taken once a run over every point
taken (``monitors_batch``). What remains is the Newton loop's own Python work on small arrays, about
6 s of 15,000 steps at one case, which a batch shares among its cases.

The line family
~~~~~~~~~~~~~~~

Run: ``taskset -c 0,1 .venv/bin/python tools/ladder_study.py --jobs 2``, on the same working tree, 37 s.
buf_8's rising output (the pull-up) at a total capacitance of 75.60 fF over 2 mm: lossless Z0 661.5 ohm
and T0 50 ps (lambda 0.8), ladders of 24 sections, a 2 fF receiver and a 45 ps input. From the top, the
capacitive limit, RC ladders whose resistance falls, RLC ladders of the line's inductance whose
resistance falls, and the lossless line. Each cell is ngspice / solver.

.. list-table::
   :header-rows: 1

   * - load
     - delay (ps)
     - far end 20-80 % (ps)
     - E_dyn per cycle (fJ)
   * - lumped T0/Z0
     - 145.3 / 144.9
     - 114.2 / 114.2
     - 292.6 / 292.1
   * - RC, R = 8 Z0
     - 277.1 / 276.7
     - 294.8 / 294.8
     - 290.2 / 289.7
   * - RC, R = 1 Z0
     - 158.5 / 158.2
     - 126.4 / 126.4
     - 291.5 / 291.0
   * - RC, R = 0.1 Z0
     - 146.5 / 146.2
     - 115.2 / 115.2
     - 292.4 / 291.9
   * - RLC, R = 8 Z0
     - 276.3 / 276.0
     - 286.2 / 286.2
     - 289.9 / 289.5
   * - RLC, R = 2 Z0
     - 168.7 / 168.4
     - 126.9 / 126.9
     - 289.9 / 289.4
   * - RLC, R = 1 Z0
     - 146.4 / 146.3
     - 112.3 / 111.1
     - 289.3 / 289.0
   * - RLC, R = 0.5 Z0
     - 132.4 / 132.3
     - 111.7 / 110.3
     - 289.8 / 289.2
   * - RLC, R = 0.1 Z0
     - 124.0 / 124.0
     - 112.9 / 111.7
     - 292.0 / 292.1
   * - lossless LTRA
     - 122.9 / 122.5
     - 111.7 / 111.6
     - 292.7 / 292.2

At R = 8 Z0 the ladder is R-dominated and its inductance no longer matters: RC and RLC give 277 and 276 ps.
As R falls, the RC ladder goes to the lumped capacitance (146.5 against 145.3 ps at 0.1 Z0) and the RLC
ladder to the lossless line (124.0 against 122.9 ps), which reaches the far end 22 ps sooner than the
lumped load. E_dyn per cycle spans 289.3 to 292.7 fJ in ngspice over the whole family, 1.2 %, about
40 fJ above (C + C_rx)·VDD² = 251.4 fJ, the rest being the cell's own switched capacitance. E_sc of the pull-up's edge is under 1e-4 fJ on every load, because buf_8's output stage is driven
by its inner stage, and is left out of the table.

Halving the solver's step moves no delay by more than 0.01 ps on inv_2's T deck (Z0 2000 ohm, TD 40 ps,
slew 30 ps): 58.7523 and 75.9431 ps at T0/20, 58.7473 and 75.9446 ps at T0/40, 58.7461 and 75.9511 ps
at T0/80 (``far_delays`` of ``test_solver_line.py`` called at the three steps, commit 60536e4). The
test holds the first two within 0.1 ps.

signoff runs ``line-checks tests/cases/line_checks.csv --playback`` as the bench ``line_checks``, and
the two one-case benches ``line_fault_t`` and ``line_fault_ltra``, on which each line fault is caught on
a value (section `Sign-off`_).

Slow inputs and low lambda
~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``taskset -c 4,5 usher-wave line-checks tests/cases/line_checks_slow.csv --rules slow --jobs 2`` and
``taskset -c 4,5 usher-wave line-checks tests/cases/line_checks_low_lambda.csv --rules low-lambda --jobs 2``,
on the working tree that became commit 9d54020, 2 cores. The cases were written by
``tools/line_cases.py --bench slow`` and ``--bench low-lambda`` from ngspice runs alone, on the same tree
before the solver's step was split (``solver/mna.py`` takes no part in them).

The slow bench's eight cases, with ngspice's 0-100 % ramp at the switching gate over 2·T0. At inv_2 the
gate is the input pin and its ramp is the slew over 0.6, so 1500 ps at TD 50 ps gives 2500 / 100 = 25.00,
the figure printed. buf_8's inner node ramps 376 to 487 ps at a 1.2 to 1.5 ns input.

.. list-table::
   :header-rows: 1

   * - case
     - Z0 (ohm), TD (ps), slew (ps)
     - ramp over 2·T0
     - delay ngspice / solver (ps)
     - E_sc ngspice / solver (fJ)
     - delay, E_sc, E_dyn over bound
   * - inv_2.rise.slow1500.0.3.td50
     - 992.2, 50, 1500
     - 25.00
     - 824.56 / 823.95
     - 1.596 / 1.623
     - 0.015, 0.053, 0.007
   * - inv_2.rise.slow1200.0.45.td35
     - 1488, 35, 1200
     - 28.57
     - 546.90 / 546.35
     - 1.55 / 1.574
     - 0.020, 0.048, 0.003
   * - inv_2.fall.slow1500.0.3.td50
     - 450.7, 50, 1500
     - 25.00
     - 611.62 / 610.99
     - 0.835 / 0.8399
     - 0.021, 0.010, 0.004
   * - inv_2.fall.slow1200.0.45.td35
     - 676.1, 35, 1200
     - 28.57
     - 360.21 / 359.75
     - 0.8907 / 0.8951
     - 0.025, 0.009, 0.003
   * - buf_8.rise.slow1500.0.3.td50
     - 248.1, 50, 1500
     - 3.75
     - 397.14 / 396.54
     - 0.1192 / 0.1227
     - 0.030, 0.007, 0.011
   * - buf_8.rise.slow1200.0.45.td35
     - 372.1, 35, 1200
     - 4.65
     - 292.29 / 291.61
     - 0.1075 / 0.1123
     - 0.046, 0.010, 0.006
   * - buf_8.fall.slow1500.0.3.td50
     - 112.7, 50, 1500
     - 4.71
     - 758.41 / 757.50
     - 0.1647 / 0.1669
     - 0.024, 0.004, 0.000
   * - buf_8.fall.slow1200.0.45.td35
     - 169, 35, 1200
     - 6.00
     - 591.54 / 590.93
     - 0.1664 / 0.1732
     - 0.021, 0.014, 0.001


Every figure lies far inside its bound: delay 0.046 (buf_8.rise.slow1200.0.45.td35), E_sc 0.053
(inv_2.rise.slow1500.0.3.td50), E_dyn 0.011 (buf_8.rise.slow1500.0.3.td50) and ``gate_tr_over_2t0``
3.75 (buf_8.rise.slow1500.0.3.td50). ``esc_relative_error_pct`` is 4.49, set by
buf_8.rise.slow1200.0.45.td35. With ``tests/faults/solver-esc-doubled.patch`` applied to a copy, the
same bench gave E_sc 3.245 fJ against 1.596 fJ on inv_2.rise.slow1500.0.3.td50, 3.30 of the bound, and
E_dyn did not move (0.011).

The low-lambda bench's twelve cases, with ngspice's margin and each error over its bound (staircase
over 2 % of VDD):

.. list-table::
   :header-rows: 1

   * - case
     - lambda
     - Z0 (ohm), TD (ps), slew (ps)
     - delay ngspice / solver (ps)
     - margin (% of VDD)
     - delay, E_dyn, staircase over bound
   * - inv_2.rise.low0.36.td35
     - 0.360
     - 1191, 35, 45
     - 145.97 / 145.95
     - 4.3
     - 0.003, 0.026, 0.100
   * - inv_2.rise.low0.45.td50
     - 0.450
     - 1488, 50, 35
     - 181.57 / 181.18
     - 8.4
     - 0.043, 0.007, 0.286
   * - inv_2.rise.low0.52.td65
     - 0.520
     - 1720, 65, 75
     - 229.69 / 229.25
     - 5.2
     - 0.038, 0.016, 0.072
   * - inv_2.fall.low0.3.td50
     - 0.300
     - 450.7, 50, 35
     - 179.30 / 179.28
     - 5.8
     - 0.002, 0.016, 0.093
   * - inv_2.fall.low0.36.td35
     - 0.360
     - 540.8, 35, 45
     - 130.21 / 130.18
     - 6.6
     - 0.004, 0.009, 0.072
   * - inv_2.fall.low0.45.td50
     - 0.450
     - 676.1, 50, 35
     - 164.33 / 163.85
     - 7.4
     - 0.059, 0.006, 0.086
   * - buf_8.rise.low0.36.td35
     - 0.360
     - 297.7, 35, 45
     - 174.97 / 174.70
     - 4.9
     - 0.032, 0.021, 0.071
   * - buf_8.rise.low0.45.td50
     - 0.450
     - 372.1, 50, 35
     - 210.89 / 210.44
     - 6.2
     - 0.042, 0.020, 0.047
   * - buf_8.rise.low0.52.td35
     - 0.520
     - 430, 35, 45
     - 166.91 / 166.58
     - 5.0
     - 0.040, 0.027, 0.103
   * - buf_8.fall.low0.36.td50
     - 0.360
     - 135.2, 50, 35
     - 260.42 / 260.09
     - 4.8
     - 0.025, 0.008, 0.038
   * - buf_8.fall.low0.45.td80
     - 0.450
     - 169, 80, 55
     - 339.95 / 339.47
     - 6.7
     - 0.028, 0.006, 0.016
   * - buf_8.fall.low0.52.td65
     - 0.520
     - 195.3, 65, 75
     - 293.51 / 293.14
     - 10.3
     - 0.025, 0.006, 0.029

The worst figures are delay 0.059 (inv_2.fall.low0.45.td50), E_sc 0.006 (buf_8.fall.low0.45.td80), E_dyn
0.027 (buf_8.rise.low0.52.td35) and staircase 0.286 (inv_2.rise.low0.45.td50). The least margin is 4.31 %
of VDD (inv_2.rise.low0.36.td35) against the 4.31 recorded. No case reaches lambda 0.6, because three
smaller lambdas filled each cell and edge first, and every E_sc is under 0.05 fJ. The solver took 23.95 s
against ngspice's 2.33 s on these decks: at small lambda the hold is long and the solver steps through
all of it at a fiftieth of the ramp.

buf_8's E_sc at slow inputs
^^^^^^^^^^^^^^^^^^^^^^^^^^^

Run: ``taskset -c 2,3 usher-wave line sky130_fd_sc_hd__buf_8 --z0 300 --td 50p --slew 1500p --playback``,
on commit 5e28236 and on the working tree that became commit 9d54020, 2 cores. E_sc in fJ:

.. list-table::
   :header-rows: 1

   * - output edge
     - ngspice
     - playback
     - solver at 5e28236
     - solver at 9d54020
   * - rise
     - 0.1468
     - 0.1538
     - 0.2737 (+86 %)
     - 0.1524 (+3.8 %)
   * - fall
     - 0.3956
     - 0.3993
     - 0.4424 (+12 %)
     - 0.3985 (+0.7 %)

The cause was the solver's step, not the driver model. At a 1.5 ns input the grid step is 50 ps, while
buf_8's inner node ramps in 376 ps (rising output) and 487 ps (falling), and the output stage conducts
through both devices for about 75 ps. The playback, on ngspice's own step control, follows the
transistors' inner node within 2 to 4 mV from 250 ps before to 250 ps after its 50 % time, where the
solver on the 50 ps grid was off by up to 28 mV. The tables evaluated at ngspice's own gate and output
voltages give ngspice's channel currents within 0.5 to 2 % and an E_sc of 0.1476 fJ against 0.1468
(rise) and 0.3977 against 0.3956 (fall), so neither side counts gate or overlap current as channel
current. The solver at a 2.5 ps step gave 0.1544 and 0.3996 fJ, and the same solution sampled on the
50 ps grid 0.2716 and 0.4032 fJ. These study runs were made outside the repository and are not
committed. The solver now takes a grid step again in parts where a driver's node moves by more than
50 mV (Method, section Transient): 435 steps, the least 1.92 ps, against 306 before. The main bench's
figures did not move beyond the third digit (E_dyn 0.0882 to 0.0886 of its bound). The playback is still
+4.8 % (0.007 fJ) above the transistors on the rising output, the driver model's own error, inside the
0.5 fJ floor.

Ring settling above matching
----------------------------

Run: ``taskset -c 4-7 .venv/bin/python tools/ring_study.py --jobs 4`` on the working tree that became
commit fa4edce, 155 s. Each case runs on the T line at a 60 ps input and a 2 fF receiver, with a
hold of eight reflection estimates so that the ring settles inside it. The falling edge's settle time,
until both line ends stay within 1 % of VDD, is given in round trips of 2·T0 against the estimate
ln(0.01)/ln((lambda-n - 1)/(lambda-n + 1)).

.. list-table::
   :header-rows: 1

   * - cell
     - TD (ps)
     - lambda-n
     - Z0 (ohm)
     - estimate
     - ngspice
     - ngspice / estimate
   * - buf_8
     - 100
     - 5
     - 1878
     - 11.4
     - 25.7
     - 2.27
   * - buf_8
     - 100
     - 10
     - 3756
     - 22.9
     - 56.6
     - 2.47
   * - buf_8
     - 100
     - 30
     - 11268
     - 69.1
     - 189.4
     - 2.74
   * - buf_8
     - 100
     - 100
     - 37559
     - 230.3
     - 760.8
     - 3.30
   * - buf_8
     - 100
     - 200
     - 75117
     - 460.5
     - 1683.6
     - 3.66
   * - buf_8
     - 20
     - 30
     - 11268
     - 69.1
     - 244.7
     - 3.54
   * - buf_8
     - 20
     - 100
     - 37559
     - 230.3
     - 924.2
     - 4.01
   * - buf_8
     - 20
     - 300
     - 112676
     - 690.8
     - 2897.1
     - 4.19
   * - buf_8
     - 400
     - 30
     - 11268
     - 69.1
     - 169.1
     - 2.45
   * - inv_2
     - 100
     - 30
     - 45070
     - 69.1
     - 234.4
     - 3.40
   * - clkinv_8
     - 100
     - 30
     - 18067
     - 69.1
     - 200.4
     - 2.90

The ring lasts 2.3 to 4.2 times the estimate, more at larger lambda and shorter TD, so the driver's
resistance near its rail lies below the matched Z0 that the estimate assumes. ``line`` holds five
estimates where the estimate passes the staircase's 12 round trips, and doubles the hold twice more when
a run has not settled. The ratio still grows at lambda 300, so a case far beyond this table can need
the doubled holds, whose count is checked again before each of them.

With the rule in place, ``usher-wave line sky130_fd_sc_hd__buf_8 --z0 1e6 --td 100p --slew 60p`` is
refused in 2.5 s with lambda-n 2663, a ring of about 6131 ns and 2.45e6 steps of ngspice against the
limit of 1,000,000. ``line`` on buf_8 at 7512 ohm (lambda-n 20), TD 100 ps and a 60 ps input ran to the
end in 61 s: a hold of 46.3 ns, the falling edge settled after 24.3 ns, and the own solver took 37,445
steps. Its far-end staircase error reached 1.07 of its bound there (96 mV), so the solver is held to
ngspice only up to the held-out cases' lambda of 1.6. These two runs were made on the working tree that
became commit 58865ab, with ``-o`` outside the repository.

The method on every cell
------------------------

The alpha-power fit, the paper's figures and the own solver's benches cover the six cells of
``cells.txt``. Every input pin of a combinational arc is fitted with the other inputs of the cell at the
arc's side levels (nand2_4's A with B = 1 and B with A = 1, ebufn_2's A with TE_B = 0), so nand2_4 counts
as two drivers. "Method", section Held inputs, gives the levels and the widths.

Fits
~~~~

Run: CI at commit c7a751b, step 3b (``usher-wave fit-driver CELL --corner tt --z0 50``, two cells at a
time on 2 cores, 100 s for the six). inv_2 and buf_8 gave the figures of section `Alpha-power fit`_ to
every digit. I_final is set against the own operating point, the stage's current at \|V_gs\| = \|V_ds\| =
VDD in the same DC sweep.

.. list-table::
   :header-rows: 1

   * - cell and pin
     - held
     - edge
     - alpha
     - Vt
     - residual (rms, max)
     - I_final / own operating point
     - matched Z0
     - lambda at 50 ohm
     - matched width at 50 ohm
   * - clkinv_8 A
     - none
     - rise (W 12.00 um)
     - 1.411
     - 0.875 V
     - 0.92 %, 1.74 %
     - 1.6327 / 1.6048 mA (+1.74 %)
     - 551.2 ohm
     - 0.0907
     - 132.29 um
   * - clkinv_8 A
     - \
     - fall (W 3.36 um)
     - 1.120
     - 0.777 V
     - 0.48 %, 0.93 %
     - 1.4945 / 1.4829 mA (+0.78 %)
     - 602.2 ohm
     - 0.0830
     - 40.47 um
   * - clkbuf_4 A
     - none
     - rise (W 4.00 um)
     - 1.411
     - 0.875 V
     - 0.92 %, 1.74 %
     - 0.5442 / 0.5349 mA (+1.74 %)
     - 1653.7 ohm
     - 0.0302
     - 132.29 um
   * - clkbuf_4 A
     - \
     - fall (W 1.68 um)
     - 1.120
     - 0.777 V
     - 0.48 %, 0.93 %
     - 0.7472 / 0.7415 mA (+0.78 %)
     - 1204.5 ohm
     - 0.0415
     - 40.47 um
   * - nand2_4 A
     - B = 1
     - rise (W 4.00 um)
     - 1.411
     - 0.875 V
     - 0.92 %, 1.74 %
     - 0.5442 / 0.5349 mA (+1.74 %)
     - 1653.7 ohm
     - 0.0302
     - 132.29 um
   * - nand2_4 A
     - \
     - fall (W 2.60 um)
     - 1.076
     - 0.753 V
     - 0.90 %, 1.64 %
     - 0.7154 / 0.7041 mA (+1.60 %)
     - 1258.1 ohm
     - 0.0397
     - 65.42 um
   * - nand2_4 B
     - A = 1
     - rise (W 4.00 um)
     - 1.411
     - 0.875 V
     - 0.92 %, 1.74 %
     - 0.5442 / 0.5349 mA (+1.74 %)
     - 1653.7 ohm
     - 0.0302
     - 132.29 um
   * - nand2_4 B
     - \
     - fall (W 2.60 um)
     - 0.921
     - 0.823 V
     - 5.01 %, 10.09 %
     - 0.7752 / 0.7041 mA (+10.09 %)
     - 1161.0 ohm
     - 0.0431
     - 60.37 um
   * - ebufn_2 A
     - a_214_47_ = 1, TE_B = 0
     - rise (W 2.00 um)
     - 1.239
     - 0.840 V
     - 1.27 %, 2.34 %
     - 0.1242 / 0.1213 mA (+2.34 %)
     - 7247.8 ohm
     - 0.0069
     - 289.91 um
   * - ebufn_2 A
     - \
     - fall (W 1.30 um)
     - 1.076
     - 0.753 V
     - 0.90 %, 1.64 %
     - 0.3577 / 0.3521 mA (+1.60 %)
     - 2516.2 ohm
     - 0.0199
     - 65.42 um

The pull-ups of clkinv_8, clkbuf_4 and nand2_4 are inv_2's pfet finger, so alpha, Vt and S repeat
inv_2's. nand2_4's pull-down fits to 1.64 % from A and to 10.09 % from B, whose nfets sit at the bottom of
the stack, and from B its I_final lies 10.09 % above the same full-drive current of 0.7041 mA.
ebufn_2's pull-up is its data pfet in series with the enable pfet, which the law follows to 2.34 %.
lambda at 50 ohm lies between 0.0069 (ebufn_2's pull-up) and 0.0907 (clkinv_8's pull-up), so none of
the cells comes within a factor of ten of matching a 50 ohm line.

The paper's figures on every cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: CI at commit c7a751b, step 3c (``usher-wave report --corner tt --jobs 2``, 2 cores, 143 s). The
decks and sweeps are those of section `The paper's figures`_, and inv_2 and buf_8 gave its figures again.
tr is the ramp at the output stage's switching gate: the input pin of clkinv_8 and nand2_4, and the inner
net of clkbuf_4 and ebufn_2. The paper's own errors (11.00 % at lambda 0.4 down to 0.62 % at 1.8) are
printed beside each row of ``report.txt``.

.. list-table::
   :header-rows: 1

   * - cell
     - edge
     - tr (ps)
     - Kc
     - eq. 19 at lambda 0.4
     - eq. 19 at lambda 1.8
     - E_sc at lambda 1 (fJ)
     - eq. 14 = 16 over I_peak at lambda 1
     - V_initial at lambda 1 (mV)
     - gap at tr about 2·T0 (% of VDD)
   * - clkinv_8
     - rise
     - 100.0
     - 0.06405
     - -48.8 %
     - +94.8 %
     - 0.00793
     - 26
     - 756.6
     - 22.2 at 2.00
   * - clkinv_8
     - fall
     - 100.0
     - 0.06649
     - -60.0 %
     - +224.0 %
     - 0.00851
     - 33
     - 994.2
     - 22.3 at 2.00
   * - clkbuf_4
     - rise
     - 97.5
     - 0.04693
     - -50.3 %
     - +44.8 %
     - 0.00258
     - 33
     - 730.7
     - 16.7 at 1.95
   * - clkbuf_4
     - fall
     - 155.2
     - 0.4162
     - -41.8 %
     - +67.7 %
     - 0.0291
     - 5
     - 1087.1
     - 21.5 at 1.55
   * - nand2_4 pin A
     - rise
     - 100.0
     - 0.0232
     - -84.8 %
     - +65.5 %
     - 0.00197
     - 53
     - 756.7
     - 21.8 at 2.00
   * - nand2_4 pin A
     - fall
     - 100.0
     - 0.0648
     - -70.2 %
     - +76.6 %
     - 0.0047
     - 23
     - 987.4
     - 20.9 at 2.00
   * - nand2_4 pin B
     - rise
     - 100.0
     - 0.004017
     - -53.0 %
     - +73.0 %
     - 0.000103
     - 538
     - 736.3
     - 16.8 at 2.00
   * - nand2_4 pin B
     - fall
     - 100.0
     - 0.001127
     - -77.1 %
     - +61.6 %
     - 3.33e-05
     - 1785
     - 1044.1
     - 25.9 at 2.00
   * - ebufn_2
     - rise
     - 66.7
     - 0.0001051
     - -70.5 %
     - +430.0 %
     - 4.77e-06
     - 16056
     - 782.6
     - 19.0 at 2.20
   * - ebufn_2
     - fall
     - 158.7
     - 0.7806
     - -81.0 %
     - +114.1 %
     - 0.0502
     - 2
     - 1080.8
     - 22.5 at 1.59

eq. 19 misses the four cells as it misses inv_2 and buf_8, by -41.8 to -84.8 % at lambda 0.4 and by
+44.8 to +430.0 % at 1.8, because Kc holds only at its calibration point. The largest miss is on the
smallest E_sc, ebufn_2's rising output at 4.8e-6 fJ at lambda 1, where eq. 14 = 16 puts I_peak 16 056
times above ngspice's. The first near-end sample at lambda 1 lies 117 to
169 mV below VDD/2 on a rising output and 87 to 187 mV above it on a falling one. Every cell's
(E_sc,rise + E_sc,fall) / E_dyn per cycle at lambda-n = 1 stays under 0.04 %, in ngspice and in the
closed forms:


.. list-table::
   :header-rows: 1

   * - cell
     - lambda-p
     - lambda-n
     - ratio, ngspice
     - ratio, eq. 19 and eq. 10
     - E_dyn per cycle, ngspice (fJ)
   * - clkinv_8
     - 1.093
     - 1.000
     - 0.0027 %
     - 0.0031 %
     - 593.62
   * - clkbuf_4
     - 0.728
     - 1.000
     - 0.011 %
     - 0.011 %
     - 293.52
   * - nand2_4 pin A
     - 0.761
     - 1.000
     - 0.0026 %
     - 0.0024 %
     - 291.79
   * - nand2_4 pin B
     - 0.702
     - 1.000
     - 4.4e-05 %
     - 3.9e-05 %
     - 325.36
   * - ebufn_2
     - 0.347
     - 1.000
     - 0.034 %
     - 0.037 %
     - 148.26

The gap between the T line and the lumped T0/Z0 near tr = 2·T0 is 16.7 to 25.9 % of VDD, so the lumped
load is not yet a stand-in for the line there, on these cells as on the first two.

The benches on every cell
~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``taskset -c 4,5 usher-wave line-checks tests/cases/line_checks.csv --playback --jobs 2``, and
``taskset -c 6,7 usher-wave line-checks tests/cases/line_checks_slow.csv --rules slow --jobs 2`` and the
same of ``tests/cases/line_checks_low_lambda.csv --rules low-lambda``, on the working tree that became
commit c701bae, 2 cores each. ``tools/line_cases.py`` wrote the cases of the four cells from ngspice
runs alone, three or four a cell on each bench. Its run on the same tree left inv_2.rise.1.6.td80 out
of the main bench again, as in section `The own solver against ngspice`_, because ngspice put its first
near-end plateau 9.51 % of VDD from 50 %.

.. list-table::
   :header-rows: 1

   * - bench
     - cases
     - delay
     - E_sc
     - E_dyn
     - staircase
     - playback, delay and energy
     - least margin (% of VDD)
   * - main
     - 41
     - 0.317 (nand2_4.A.fall.1.25.td35)
     - 0.092 (ebufn_2.fall.0.74.td50)
     - 0.379 (ebufn_2.fall.1.25.td65)
     - 0.463 (nand2_4.A.fall.1.25.td35)
     - 0.341, 0.379
     - 10.05
   * - low-lambda
     - 27
     - 0.126 (nand2_4.A.fall.low0.36.td35)
     - 0.199 (ebufn_2.fall.low0.36.td65)
     - 0.348 (ebufn_2.fall.low0.3.td20)
     - 0.426 (ebufn_2.fall.low0.3.td20)
     - \
     - 4.03
   * - slow
     - 23
     - 0.131 (nand2_4.A.fall.slow1200.0.45.td35)
     - 0.287 (nand2_4.A.rise.slow1200.0.45.td35)
     - 0.611 (ebufn_2.fall.slow900.0.8.td20)
     - \
     - \
     - \

Each figure is the worst error over its bound, and every one of them is set by a case of the four new
cells. The solver against the playback stays within 0.070 (delay) and 0.052 (energy) of its bound on
the main bench. On the slow bench clkinv_8 and nand2_4 carry E_sc of 2.0 to 4.8 fJ, so their E_sc
errors, up to 0.143 fJ, take up to 0.287 of the 0.5 fJ floor of the bound, and the solver's largest
relative E_sc error there is 5.01 % (nand2_4.A.rise.slow1200.0.45.td35). ebufn_2's falling output is the
solver's weak edge for E_sc. The solver gives 10 to 73 % of ngspice's E_sc on its cases (0.016 against
0.115 fJ on ebufn_2.fall.low0.36.td65, 86 % low), which the 0.5 fJ floor covers on every case because
the energy itself is below 0.12 fJ. The cases of the four cells on the main bench:

.. list-table::
   :header-rows: 1

   * - case
     - delay ngspice / solver (ps)
     - E_sc ngspice / solver (fJ)
     - delay
     - E_sc
     - E_dyn
     - staircase
     - margin (% of VDD)
     - playback: delay, far 20-80 %, E_sc, E_dyn
   * - clkinv_8.rise.0.7.td50
     - 80.98 / 80.87
     - 0.0002031 / 0.0003328
     - 0.029
     - 0.000
     - 0.011
     - 0.094
     - 12.0
     - 0.024, 0.016, 0.000, 0.020
   * - clkinv_8.rise.1.25.td35
     - 65.76 / 65.70
     - 0.001033 / 0.001197
     - 0.017
     - 0.000
     - 0.051
     - 0.035
     - 13.7
     - 0.013, 0.022, 0.000, 0.040
   * - clkinv_8.fall.0.66.td80
     - 123.59 / 123.54
     - 0.006303 / 0.007061
     - 0.007
     - 0.002
     - 0.009
     - 0.004
     - 11.3
     - 0.008, 0.002, 0.001, 0.007
   * - clkinv_8.fall.1.25.td35
     - 61.45 / 61.36
     - 0.001624 / 0.001751
     - 0.028
     - 0.000
     - 0.073
     - 0.027
     - 10.6
     - 0.027, 0.065, 0.000, 0.043
   * - clkbuf_4.rise.0.78.td80
     - 202.60 / 202.21
     - 0.002632 / 0.003028
     - 0.038
     - 0.001
     - 0.014
     - 0.009
     - 11.6
     - 0.034, 0.005, 0.000, 0.013
   * - clkbuf_4.rise.1.25.td20
     - 119.80 / 119.37
     - 0.001151 / 0.001293
     - 0.072
     - 0.000
     - 0.049
     - 0.063
     - 13.2
     - 0.071, 0.020, 0.000, 0.049
   * - clkbuf_4.fall.0.7.td50
     - 222.59 / 222.07
     - 0.03007 / 0.03156
     - 0.047
     - 0.003
     - 0.014
     - 0.045
     - 10.9
     - 0.056, 0.010, 0.004, 0.013
   * - clkbuf_4.fall.1.25.td65
     - 217.22 / 216.85
     - 0.0305 / 0.03182
     - 0.034
     - 0.003
     - 0.019
     - 0.035
     - 13.1
     - 0.036, 0.044, 0.002, 0.018
   * - nand2_4.A.rise.0.7.td50
     - 85.86 / 85.56
     - 0.0001037 / 8.886e-05
     - 0.070
     - 0.000
     - 0.121
     - 0.134
     - 11.2
     - 0.056, 0.016, 0.000, 0.128
   * - nand2_4.A.fall.0.66.td80
     - 124.08 / 123.32
     - 0.004532 / 0.007454
     - 0.122
     - 0.006
     - 0.031
     - 0.029
     - 11.6
     - 0.121, 0.019, 0.005, 0.066
   * - nand2_4.A.fall.1.25.td35
     - 63.10 / 62.10
     - 0.001135 / 0.002257
     - 0.317
     - 0.002
     - 0.197
     - 0.463
     - 10.9
     - 0.312, 0.341, 0.002, 0.199
   * - ebufn_2.fall.0.74.td50
     - 221.14 / 221.20
     - 0.06785 / 0.02178
     - 0.005
     - 0.092
     - 0.318
     - 0.190
     - 11.9
     - 0.005, 0.007, 0.092, 0.319
   * - ebufn_2.fall.0.78.td50
     - 215.22 / 215.25
     - 0.06534 / 0.02176
     - 0.003
     - 0.087
     - 0.339
     - 0.189
     - 10.9
     - 0.005, 0.007, 0.087, 0.337
   * - ebufn_2.fall.1.25.td65
     - 220.23 / 219.42
     - 0.04821 / 0.01931
     - 0.074
     - 0.058
     - 0.379
     - 0.226
     - 12.8
     - 0.074, 0.080, 0.058, 0.379

On the low-lambda bench (staircase bound 2 % of VDD):

.. list-table::
   :header-rows: 1

   * - case
     - delay ngspice / solver (ps)
     - E_sc ngspice / solver (fJ)
     - delay
     - E_sc
     - E_dyn
     - staircase
     - margin (% of VDD)
   * - clkinv_8.rise.low0.3.td35
     - 146.79 / 146.64
     - 0.001896 / 0.002069
     - 0.020
     - 0.000
     - 0.000
     - 0.098
     - 4.9
   * - clkinv_8.rise.low0.36.td65
     - 243.97 / 243.93
     - 0.01613 / 0.01691
     - 0.004
     - 0.002
     - 0.002
     - 0.041
     - 4.4
   * - clkinv_8.fall.low0.3.td20
     - 84.04 / 83.74
     - 0.0001975 / 0.0002454
     - 0.071
     - 0.000
     - 0.020
     - 0.180
     - 4.5
   * - clkinv_8.fall.low0.36.td35
     - 132.14 / 132.12
     - 0.003395 / 0.00402
     - 0.003
     - 0.001
     - 0.034
     - 0.127
     - 6.4
   * - clkbuf_4.rise.low0.3.td20
     - 183.09 / 182.62
     - 0.0002128 / 0.0002402
     - 0.051
     - 0.000
     - 0.021
     - 0.076
     - 4.4
   * - clkbuf_4.rise.low0.36.td65
     - 316.17 / 315.78
     - 0.003342 / 0.003388
     - 0.024
     - 0.000
     - 0.008
     - 0.023
     - 6.4
   * - clkbuf_4.fall.low0.3.td20
     - 214.43 / 213.85
     - 0.002582 / 0.002886
     - 0.053
     - 0.001
     - 0.018
     - 0.136
     - 4.3
   * - clkbuf_4.fall.low0.36.td35
     - 255.18 / 254.86
     - 0.008385 / 0.009318
     - 0.025
     - 0.002
     - 0.012
     - 0.113
     - 5.5
   * - nand2_4.A.rise.low0.36.td35
     - 145.56 / 145.47
     - 0.001704 / 0.001043
     - 0.014
     - 0.001
     - 0.105
     - 0.324
     - 4.9
   * - nand2_4.A.rise.low0.45.td50
     - 181.00 / 180.41
     - 0.000212 / 0.0001442
     - 0.066
     - 0.000
     - 0.090
     - 0.413
     - 8.0
   * - nand2_4.A.fall.low0.3.td50
     - 182.40 / 181.77
     - 0.0009126 / 0.001928
     - 0.069
     - 0.002
     - 0.024
     - 0.214
     - 6.2
   * - nand2_4.A.fall.low0.36.td35
     - 133.56 / 132.72
     - 0.002382 / 0.004514
     - 0.126
     - 0.004
     - 0.088
     - 0.336
     - 5.2
   * - ebufn_2.fall.low0.3.td20
     - 217.91 / 216.94
     - 0.01467 / 0.00144
     - 0.089
     - 0.026
     - 0.348
     - 0.426
     - 4.0
   * - ebufn_2.fall.low0.36.td65
     - 352.79 / 351.89
     - 0.1154 / 0.0161
     - 0.051
     - 0.199
     - 0.144
     - 0.142
     - 4.9
   * - ebufn_2.fall.low0.45.td50
     - 271.35 / 270.38
     - 0.1116 / 0.02092
     - 0.071
     - 0.181
     - 0.220
     - 0.242
     - 8.3

On the slow bench:

.. list-table::
   :header-rows: 1

   * - case
     - delay ngspice / solver (ps)
     - E_sc ngspice / solver (fJ)
     - delay
     - E_sc
     - E_dyn
     - ramp at the gate over 2·T0
   * - clkinv_8.rise.slow1500.0.3.td50
     - 806.97 / 806.45
     - 4.58 / 4.636
     - 0.013
     - 0.112
     - 0.012
     - 25.00
   * - clkinv_8.rise.slow1200.0.45.td35
     - 524.04 / 523.64
     - 4.765 / 4.809
     - 0.015
     - 0.088
     - 0.009
     - 28.57
   * - clkinv_8.fall.slow1500.0.3.td50
     - 615.70 / 614.99
     - 4.109 / 4.139
     - 0.023
     - 0.060
     - 0.008
     - 25.00
   * - clkinv_8.fall.slow1200.0.45.td35
     - 367.47 / 366.83
     - 4.227 / 4.256
     - 0.035
     - 0.059
     - 0.009
     - 28.57
   * - clkbuf_4.rise.slow1500.0.3.td50
     - 542.56 / 541.70
     - 0.06946 / 0.07167
     - 0.032
     - 0.004
     - 0.016
     - 4.79
   * - clkbuf_4.rise.slow1200.0.45.td35
     - 419.50 / 418.67
     - 0.07148 / 0.0752
     - 0.039
     - 0.007
     - 0.011
     - 6.01
   * - clkbuf_4.fall.slow1500.0.3.td50
     - 819.63 / 818.73
     - 0.07171 / 0.07426
     - 0.022
     - 0.005
     - 0.009
     - 5.28
   * - clkbuf_4.fall.slow1200.0.45.td35
     - 646.67 / 645.91
     - 0.07502 / 0.07641
     - 0.023
     - 0.003
     - 0.005
     - 6.69
   * - nand2_4.A.rise.slow1500.0.3.td50
     - 823.70 / 822.04
     - 2.913 / 3.04
     - 0.040
     - 0.254
     - 0.044
     - 25.00
   * - nand2_4.A.rise.slow1200.0.45.td35
     - 545.61 / 543.94
     - 2.865 / 3.008
     - 0.061
     - 0.287
     - 0.071
     - 28.57
   * - nand2_4.A.fall.slow1500.0.3.td50
     - 574.15 / 571.97
     - 2.023 / 2.099
     - 0.076
     - 0.151
     - 0.029
     - 25.00
   * - nand2_4.A.fall.slow1200.0.45.td35
     - 336.55 / 334.35
     - 2.083 / 2.176
     - 0.131
     - 0.187
     - 0.062
     - 28.57
   * - ebufn_2.fall.slow1500.0.3.td50
     - 814.42 / 812.91
     - 0.0649 / 0.03451
     - 0.037
     - 0.061
     - 0.149
     - 5.19
   * - ebufn_2.fall.slow1200.0.45.td35
     - 643.55 / 642.14
     - 0.0558 / 0.03668
     - 0.044
     - 0.038
     - 0.282
     - 6.64
   * - ebufn_2.fall.slow900.0.8.td20
     - 496.35 / 495.21
     - 0.05891 / 0.0429
     - 0.046
     - 0.032
     - 0.611
     - 10.30

Left-out models
~~~~~~~~~~~~~~~

Run: ``taskset -c 4,5 usher-wave line-checks tests/cases/line_checks_left_out.csv --left-out --playback
--jobs 2`` and ``taskset -c 6,7 usher-wave line-checks`` of ``line_checks_low_lambda_left_out.csv
--rules low-lambda`` and ``line_checks_slow_left_out.csv --rules slow``, each with ``--left-out``, on the
working tree that became commit c701bae. CI runs the same three as step 3e and never judges them.

The solver's tables hold a stacked stage's stack node at rest, which misses where the node's charge
moves during the edge. The three driver edges below miss a bound on at least one case, so their cases
are kept apart and each stands in ``signoff/pending`` under ``usher_wave:line:`` with its worst figure.
nand2_4's pin B switches the bottom of the nfet stack. With B falling the node charges from Y through
the A nfets, and with B rising it discharges from the level the last rising output left. ebufn_2's
rising output draws on the pull-up's stack node, which sits at VDD behind the enable pfets until the
data pfets turn on. The first six rows are on the main bench's rules with the playback, and the next
four on the low-lambda bench's:

.. list-table::
   :header-rows: 1

   * - case
     - delay ngspice / solver (ps)
     - E_sc ngspice / solver (fJ)
     - delay
     - E_sc
     - E_dyn
     - staircase
     - margin (% of VDD)
     - playback: delay, far 20-80 %, E_sc, E_dyn
   * - nand2_4.B.rise.0.74.td80
     - 137.37 / 137.78
     - 5.277e-05 / 8.62e-05
     - 0.060
     - 0.000
     - 0.243
     - 0.413
     - 12.1
     - 0.072, 0.531, 0.000, 0.236
   * - nand2_4.B.rise.1.25.td20
     - 55.52 / 56.57
     - 7.844e-08 / 1.286e-07
     - 0.379
     - 0.000
     - 0.776
     - 0.934
     - 10.1
     - 0.367, 0.857, 0.000, 0.758
   * - nand2_4.B.fall.0.7.td50
     - 83.91 / 82.27
     - 4.652e-07 / 8.873e-06
     - 0.391
     - 0.000
     - 0.336
     - 0.135
     - 10.2
     - 0.374, 0.151, 0.000, 0.302
   * - nand2_4.B.fall.1.45.td35
     - 67.49 / 65.56
     - 2.626e-06 / 2.413e-05
     - 0.574
     - 0.000
     - 0.557
     - 0.752
     - 10.7
     - 0.553, 1.193, 0.000, 0.553
   * - ebufn_2.rise.0.7.td80
     - 190.20 / 189.71
     - 3.911e-06 / 2.322e-05
     - 0.052
     - 0.000
     - 0.431
     - 0.349
     - 10.7
     - 0.041, 0.107, 0.000, 0.466
   * - ebufn_2.rise.1.25.td35
     - 137.86 / 135.98
     - 2.238e-06 / 1.412e-05
     - 0.273
     - 0.000
     - 1.002
     - 1.312
     - 10.9
     - 0.269, 1.004, 0.000, 1.003
   * - nand2_4.B.rise.low0.36.td50
     - 195.10 / 195.87
     - 1.015e-06 / 3.899e-06
     - 0.079
     - 0.000
     - 0.203
     - 3.015
     - 4.5
     - \
   * - nand2_4.B.fall.low0.36.td65
     - 238.83 / 240.23
     - 0.0002111 / 0.002144
     - 0.117
     - 0.004
     - 0.120
     - 0.160
     - 5.3
     - \
   * - ebufn_2.rise.low0.3.td80
     - 354.70 / 354.54
     - 2.472e-05 / 6.06e-05
     - 0.009
     - 0.000
     - 0.195
     - 0.713
     - 4.3
     - \
   * - ebufn_2.rise.low0.36.td35
     - 208.67 / 206.80
     - 1.962e-05 / 7.53e-05
     - 0.180
     - 0.000
     - 0.478
     - 1.879
     - 8.3
     - \

The worst of these are nand2_4.B.rise.low0.36.td50 (staircase 3.015 times its bound),
ebufn_2.rise.low0.36.td35 (staircase 1.879), ebufn_2.rise.1.25.td35 (staircase 1.312, E_dyn per cycle
1.002, the playback's E_dyn 1.003 and far-end transition 1.004) and nand2_4.B.fall.1.45.td35, whose
playback misses the far-end 20-80 % transition 1.193 times (14.06 ps in ngspice, 16.44 ps played back)
while the solver's judged figures keep within their bounds. On the slow bench's rules all four left-out cases are within
their bounds:

.. list-table::
   :header-rows: 1

   * - case
     - delay ngspice / solver (ps)
     - E_sc ngspice / solver (fJ)
     - delay
     - E_sc
     - E_dyn
     - ramp at the gate over 2·T0
   * - nand2_4.B.rise.slow1500.0.3.td50
     - 844.38 / 846.20
     - 2.75 / 2.782
     - 0.043
     - 0.064
     - 0.174
     - 25.00
   * - nand2_4.B.fall.slow1500.0.3.td50
     - 559.46 / 560.21
     - 0.9563 / 1.092
     - 0.027
     - 0.272
     - 0.110
     - 25.00
   * - ebufn_2.rise.slow1500.0.3.td50
     - 463.99 / 460.33
     - 0.02632 / 0.04174
     - 0.158
     - 0.031
     - 0.333
     - 3.98
   * - ebufn_2.rise.slow1200.0.45.td35
     - 354.47 / 351.79
     - 0.0218 / 0.04111
     - 0.152
     - 0.039
     - 0.569
     - 4.96

Internal power against the kit
------------------------------

Run: ``usher-wave kit-power build/lib/tt/usher_wave__tt.lib --corner tt`` on the library that
``usher-wave lib`` wrote at commit 9b163fe, then ``usher-wave report --corner tt --histograms`` after
signoff's reference check on the same library, 8 cores. The comparison is signoff's bench
``kit_internal_power``, which gave 10.28 % against the row's 30 %.

352 points of the kit's indices lie inside the written tables and are compared. 89 lie outside: the
loads or slews of buf_8 and inv_2 beyond the written indices (19 and 7), and on each of ebufn_2's three
arcs the kit's first three loads (0.5, 1.26 and 3.15 fF), which lie under the project's first index of
5.87 fF because the kit indexes ebufn_2's internal_power by the load alone. The median of \|error\| is
10.28 %, and the signed median is +7.9 %.

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - points (outside)
     - median error
     - worst error, at slew and load
   * - buf_8
     - A-X
     - 30 (19)
     - +7.4 %
     - +35.3 %, 28.2 ps, 1077 fF
   * - clkbuf_4
     - A-X
     - 49 (0)
     - +6.8 %
     - +40.3 %, 650.7 ps, 517 fF
   * - clkinv_8
     - A-Y
     - 49 (0)
     - +11.6 %
     - +206.7 %, 23.1 ps, 1382 fF
   * - ebufn_2
     - A-Z
     - 28 (21)
     - -50.7 %
     - -57.2 %, 282.3 ps, 7.9 fF
   * - ebufn_2
     - TE_B-Z when !A
     - 28 (21)
     - +3.7 %
     - +20.3 %, 650.7 ps, 7.9 fF
   * - ebufn_2
     - TE_B-Z when A
     - 28 (21)
     - -23.8 %
     - -51.6 %, 282.3 ps, 7.9 fF
   * - inv_2
     - A-Y
     - 42 (7)
     - +10.8 %
     - +46.5 %, 53.1 ps, 112 fF
   * - nand2_4
     - A-Y
     - 49 (0)
     - +9.9 %
     - +114.6 %, 53.1 ps, 530 fF
   * - nand2_4
     - B-Y
     - 49 (0)
     - +8.9 %
     - +53.0 %, 282.3 ps, 530 fF

nand2_4 (+9.9 % and +8.9 %) reads as the design review's like-against-like figures did. ebufn_2's A-Z
and its enables give up ½·C·VDD² of Z's own 5.37 fF on each edge, 17.4 fJ a cycle, which the kit's
entries keep. Before that share came off them, at commit b508dd1, the three arcs read +2.8 %, +2.8 % and
+0.7 % against the kit. Its enables read 3.6 points (A at 0) and 0.6 points (A at 1) higher at the
median than on the library of commit 2cbdba7, whose windows ended when Z settled and whose disables
took a load share (section `Whole edges of internal power`_). The other arcs read as they did there.
77 points are over 30 %: the 42 of ebufn_2's A-Z and of its enable
with A at 1, and 35 at the kit's largest loads of the other cells. There the energy of a cycle is a small
difference of large numbers, and the project's exceeds the kit's by 0.6 to 0.9 % of C·VDD² (clkinv_8 at
1382 fF: 57.27 fJ against 18.67 fJ). The cause was not looked into.

The histograms read signoff's ``models/reference.tt.csv``:

.. list-table::
   :header-rows: 1

   * - histogram
     - points
     - median error
     - median \|error\|
   * - delay (cell_rise, cell_fall)
     - 1022
     - -0.60 %
     - 4.98 %
   * - slew (rise_transition, fall_transition)
     - 1022
     - -4.92 %
     - 6.92 %
   * - internal power
     - 352
     - +7.86 %
     - 10.28 %

STA and power
-------------

Run: ``usher-wave sta tests/cases/designs/line_drivers --corner tt --jobs 3`` on the library of commit
9b163fe, 8 cores, 47 s.
Yosys mapped the design onto the written library as 51 nand2_4, 29 inv_2, 2 ebufn_2 and one each of
buf_8, clkbuf_4 and clkinv_8, with no warning in either log, and OpenSTA read the SPEF with none.

The hand check is buf_8's internal power, with its input rising in 20 ps and falling in 300 ps and the
load 804.70 fF that ``report_dcalc`` shows (800 fF of the T line and 4.70 fF of inv_2's A).
``report_power`` gave 1.2389 uW and the tables 1.2389 uW (within 1e-7), where the sum with the edges
swapped is 1.2278 uW. The bilinear sum is worked by hand in
``test_sta.py::test_buf8_internal_power_worked_by_hand``.

Each line driver's internal plus switching power in ``report_power``, as energy per cycle, against
ngspice's energy per cycle on its own line less leakage, at the same input slews (reported, never
gated):

.. list-table::
   :header-rows: 1

   * - net
     - line
     - total C
     - tr rise / fall, regime
     - report_power
     - ngspice
     - error
   * - line_buf8 (buf_8)
     - T, Z0 50 ohm, TD 40 ps
     - 800 fF
     - 45.6 / 179.9 ps, line / capacitance
     - 2731.12 fJ
     - 2729.78 fJ
     - +0.05 %
   * - line_clkbuf4 (clkbuf_4)
     - LTRA, Z0 50 ohm, T0 20 ps
     - 400 fF
     - 91.8 / 145.3 ps, capacitance
     - 1363.79 fJ
     - 1363.93 fJ
     - -0.01 %
   * - line_clkinv8 (clkinv_8)
     - T, Z0 30 ohm, TD 15 ps
     - 500 fF
     - 500.0 / 500.0 ps, capacitance
     - 1685.07 fJ
     - 1685.31 fJ
     - -0.01 %
   * - bus_0 (ebufn_2)
     - RC, 10 sections
     - 100 fF
     - 60.6 / 147.8 ps
     - 374.98 fJ
     - 374.87 fJ
     - +0.03 %

tr is the full ramp at the output stage's gate in ngspice. The energy of a cycle on a lossless line is
the line's C·VDD² and the driver's own part in both regimes, so the lumped T0/Z0 costs report_power
almost nothing in energy, even where buf_8's rising edge is in the line regime. Where the lumped load
misleads STA is the delay and the transition at the far end. OpenSTA's switching power of the ebufn_2
net is 110.07 fF x VDD² a cycle: 100 fF of the ladder, 4.70 fF of inv_2's A and Z's rise_capacitance
of 5.37 fF. ebufn_2's internal entries give up Z's own share (section `Three-state tables on the whole
net`_), so the sum meets ngspice. With the library of commit b508dd1, whose entries kept it, the net
read 392.40 fJ, 4.68 % high.

Three-state tables on the whole net
-----------------------------------

Run: ``usher-wave dcalc-check`` on ``build/lib/tt/usher_wave__tt.lib`` as ``usher-wave lib`` wrote it at
commit 9b163fe, and on ``tests/cases/dcalc_check/ebufn_2_tt.lib`` (ebufn_2 of the library of commit
b508dd1, whose tables were indexed by the external load alone), 8 cores, 15 to 19 s of ngspice each.
``signoff run signoff/usher-wave.toml`` on the same tree gave the arcs, reference and spec items below.

OpenSTA's figures at a load set on the output port against the extracted cell in ngspice with the same
capacitor on Z, input transition 30 ps. The bound is 5 % or 2 ps for a delay or slew, and 5 % or 0.5 fJ
for an energy per cycle.

.. list-table::
   :header-rows: 1

   * - figure, load on Z
     - ngspice
     - OpenSTA, tables on the whole net
     - OpenSTA, tables on the external load (b508dd1)
   * - A->Z rise delay, 1 fF
     - 95.90 ps
     - 95.58 ps (0.066)
     - 142.01 ps (9.62)
   * - A->Z rise slew, 1 fF
     - 41.72 ps
     - 41.83 ps (0.050)
     - 99.87 ps (27.87)
   * - A->Z fall delay, 1 fF
     - 127.11 ps
     - 127.88 ps (0.120)
     - 150.48 ps (3.68)
   * - enable, Z rising (A at 1), delay, 1 fF
     - 64.96 ps
     - 64.72 ps (0.073)
     - 107.13 ps (12.98)
   * - enable, Z falling (A at 0), delay, 1 fF
     - 98.95 ps
     - 99.28 ps (0.066)
     - 117.18 ps (3.68)
   * - A->Z rise delay, 30 fF
     - 332.99 ps
     - 332.09 ps (0.054)
     - 374.72 ps (2.51)
   * - enable, Z rising (A at 1), slew, 30 fF
     - 354.29 ps
     - 354.24 ps (0.003)
     - 412.01 ps (3.26)
   * - energy per cycle of A, 1 fF
     - 34.582 fJ
     - 34.734 fJ (0.088)
     - 53.781 fJ (11.10)
   * - energy per cycle of A, 30 fF
     - 132.274 fJ
     - 132.230 fJ (0.007)
     - 149.837 fJ (2.66)

The share of the bound is in parentheses. The worst of the 16 delays and slews is 0.120 of the bound
(A->Z fall delay at 1 fF) on the whole net against 27.87 (A->Z rise slew at 1 fF) on the external load,
and the worse energy 0.088 against 11.10. OpenSTA looked the tables up at 6.37 fF for Z rising and
5.775 fF for Z falling with 1 fF on the port, which is the port's load plus Z's rise_capacitance of
5.370 fF or fall_capacitance of 4.775 fF. Its switching power of a cycle at 1 fF is 20.639 fJ, which is
(1 + 5.370) fF x VDD², so OpenSTA books the larger of the two capacitances there. Its internal power at
1 fF, 14.095 fJ a cycle, is the sum of rise_power and fall_power both at 6.37 fF. The internal entries
of the library on the external load held Z's own charge, which OpenSTA booked again as switching power,
and put the energy 19.2 fJ (55.5 %) high at 1 fF.

signoff's arcs check places index_2 on Z as the external capacitor, so on the whole-net library it ran
each of ebufn_2's 16 delay and slew items with Z's own capacitance counted twice and found them all
slow against the tables (A-Z rise between points at 181.7 ps and 15.24 fF: table 219.5 ps, ngspice
263.9 ps; the enable's rise slew between points at 131.6 ps and 7.238 fF: table 54.98 ps, ngspice
109.8 ps). Its energy item of Z gave 14.12 fJ in the tables against 33.3 fJ in its ngspice at 5 ps and
5.87 fF, because it takes off only the capacitor's C·VDD². These 17 items stand under the three rows of
``signoff/pending`` whose reason starts with ``tool:``, and the rows ``three_state_dcalc`` and
``three_state_dcalc_energy`` stand in for them. Every other arcs item of ebufn_2 (pin capacitance,
leakage, the energy of A's toggle) passed as before. signoff's reference item gave
kit_median_error_tt_extracted_pct = 5.8419 (5.0971 at commit b508dd1), over 2044 entries (1968 before), because
the kit also indexes ebufn_2's timing by the whole net and the two libraries are now compared like against
like. There the project's ebufn_2 is faster than the kit: cell_rise -13.0 % and cell_fall +6.2 % for
A-Z at the median, and rise_transition -22.4 %.

Whole edges of internal power
-----------------------------

Run: ``usher-wave energy-check build/lib/tt/usher_wave__tt.lib tests/cases/energy_check.csv --corner tt``
on the library that ``usher-wave lib`` wrote at commit 9b163fe, and the same on the committed library
of commit 170ad7e, whose windows ended when the output settled and whose disables took a load share,
8 cores, 32 s of ngspice each.

Each entry against ngspice's supply energy over the whole edge, less leakage and, on a driven edge, half
of C·VDD² of the net. The share of the bound (5 % or 0.5 fJ, whichever is larger) is in parentheses.

.. list-table::
   :header-rows: 1

   * - case, entry
     - slew, net
     - ngspice
     - written now
     - written at 170ad7e
   * - buf_8, fall_power
     - 1.5 ns, 43.18 fF
     - +1.070 fJ
     - +1.120 fJ (0.101)
     - -1.886 fJ (5.912)
   * - buf_8, fall_power
     - 1.5 ns, 62.55 fF
     - -29.947 fJ
     - -29.952 fJ (0.003)
     - -32.892 fJ (1.967)
   * - buf_8, rise_power
     - 1.5 ns, 43.18 fF
     - 116.238 fJ
     - 116.242 fJ (0.001)
     - 117.715 fJ (0.254)
   * - clkbuf_4, fall_power
     - 1.5 ns, 12.56 fF
     - 6.386 fJ
     - 6.384 fJ (0.004)
     - 5.546 fJ (1.680)
   * - nand2_4 B->Y (A at 1), rise_power
     - 1.5 ns, 0.5 fF
     - 46.173 fJ
     - 46.383 fJ (0.091)
     - 46.114 fJ (0.026)
   * - ebufn_2 A->Z, fall_power
     - 1.5 ns, 18.56 fF
     - -10.221 fJ
     - -10.223 fJ (0.002)
     - -10.646 fJ (0.832)
   * - ebufn_2 enable, Z falling (when !A), fall_power
     - 1.5 ns, 21.94 fF
     - -6.185 fJ
     - -6.187 fJ (0.003)
     - -8.161 fJ (3.952)
   * - ebufn_2 0->Z after it (when !A), rise_power
     - 1.5 ns, 21.94 fF
     - -5.517 fJ
     - -5.518 fJ (0.000)
     - -6.070 fJ (1.105)
   * - ebufn_2 1->Z (when A), fall_power
     - 5 ps, 140.77 fF
     - -4.308 fJ
     - -4.441 fJ (0.267)
     - -5.331 fJ (2.047)
   * - ebufn_2 0->Z (when !A), rise_power
     - 5 ps, 140.77 fF
     - -5.820 fJ
     - -5.881 fJ (0.123)
     - -7.018 fJ (2.397)

The other 12 of the 22 entries lay within 0.3 of the bound on both libraries. The rows
``internal_power_edge`` and ``internal_power_disable`` read 0.101 and 0.267 now, against 5.912 and 2.397
on the library of commit 170ad7e. The ngspice figures are those of the runs on both libraries, since
they do not depend on the tables. The disables at 5 ps now read 0.133 fJ (1->Z) and 0.061 fJ (0->Z)
below the bench, although the characterisation's window of a disable there (15.1 ns) is longer than the
bench's (12.7 ns). The cause was not looked into.

The supply current's band is 1e-3 of its excursion, not the 1e-4 of the input and output. With 1e-4,
CI at commit 0e3b6e7 (2 cores, 3291 s in all) ran nand2_4's B->Y windows where Y rises to 21.35 ns after
the input ramp at 1.5 ns and 0.5 fF, on the slow tail of the current that follows Y's rise, and the
B->Y job took 650 s against 295 s in CI at commit 170ad7e. That library's entry there read 46.896 fJ,
0.72 fJ above the bench, whose half lasts 4.34 ns after the ramp. At 1e-3 the window there ends 2.24 ns
after the ramp and the entry reads 46.383 fJ.
