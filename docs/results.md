# Results

Each figure names the run that made it. All runs: tt corner (1.8 V, 25 C, from the shipped tt header),
ngspice 45 through libngspice, sky130A combined models, Magic C-only extractions of the kit layout, on
2026-12-19 on one machine of this project's kind (8 cores; runs marked "2 cores" were held to two with
`taskset -c 0,1`).

## Characterisation (`usher-wave lib cells.txt --corner tt -o build/ --jobs 2`)

The indices are placed on dense scans (25 slews from 5 ps to 1.5 ns and 25 loads from 0.5 fF to
max_capacitance, each along 4 lines of the other axis): each axis takes the fewest points from 7 up to
10 whose worst linear-interpolation error on the scans is at most half of half the arc bound, and grows
(up to 10) while a cell's midpoint run is off by more than half the arc bound. Every cell's midpoint is
run in ngspice and kept as a check; the figures below come from `midpoint_checks` in
build/characterization/tt/CELL.json. The arc bound is the specification's: 5 % or 2 ps, whichever is
larger.

| cell, arc | index | max_capacitance | points run (grid and scans) | midpoint checks | over half the bound | worst midpoint (share of the whole bound) |
|---|---|---|---|---|---|---|
| inv_2, A-Y | 10 x 10 | 281.5 fF | 334 | 324 (81 cells x 4 tables) | 22 | cell_fall at 756.1 ps, 2.304 fF: table 27.44 ps, ngspice 28.92 ps (0.74) |
| buf_8, A-X | 9 x 8 | 1134 fF | 287 | 224 (56 cells x 4 tables) | 0 | cell_rise at 959.0 ps, 15.19 fF: table 197.90 ps, ngspice 201.36 ps (0.34) |

inv_2's 22 midpoints over half the bound stand in signoff/pending (`usher_wave:grid:...inv_2/tt/A-Y`):
the scans alone give 1.04 of half the bound on the load axis at 10 points, so the half is out of
reach at the cap of 10 points per axis; every midpoint is within the whole bound, so the cell is
written.

## Sign-off (`signoff run signoff/usher-wave.toml -v`, after the characterisation above)

Last line: `SIGNOFF PASS usher-wave: 5 passed; not applicable: lock, spec, goals, faults`.

- arcs: 26 of 26 items passed. Delay and slew items, table against signoff's own ngspice run:

  | item | table | ngspice |
  |---|---|---|
  | inv_2 delay A-Y fall, 932.5 ps, 3.171 fF | 32.78 ps | 32.61 ps |
  | inv_2 slew A-Y fall, same point | 113.6 ps | 114.1 ps |
  | inv_2 delay A-Y fall between, 12.9 ps, 7.244 fF | 23.81 ps | 23.80 ps |
  | inv_2 slew A-Y fall between | 19.53 ps | 19.54 ps |
  | inv_2 delay A-Y rise, 932.5 ps, 9.112 fF | 326.0 ps | 325.9 ps |
  | inv_2 slew A-Y rise | 198.7 ps | 199.7 ps |
  | inv_2 delay A-Y rise between, 81.84 ps, 20.81 fF | 128.6 ps | 128.7 ps |
  | inv_2 slew A-Y rise between | 120.1 ps | 120.1 ps |
  | buf_8 delay A-X fall, 109.8 ps, 1134 fF | 608.4 ps | 609.2 ps |
  | buf_8 slew A-X fall | 607.6 ps | 608.8 ps |
  | buf_8 delay A-X fall between, 89.06 ps, 172.9 fF | 211.4 ps | 211.7 ps |
  | buf_8 slew A-X fall between | 104.7 ps | 104.6 ps |
  | buf_8 delay A-X rise, 735.3 ps, 6.569 fF | 178.4 ps | 178.3 ps |
  | buf_8 slew A-X rise | 40.76 ps | 40.91 ps |
  | buf_8 delay A-X rise between, 596.2 ps, 15.19 fF | 178.9 ps | 181.5 ps |
  | buf_8 slew A-X rise between | 45.84 ps | 45.99 ps |

  Energy (rise_power + fall_power at 5 ps, 0.5 fF): inv_2 9.842 fJ against 9.809 fJ; buf_8 110.8 fJ
  against 110.8 fJ. Pin capacitance: inv_2 A 4.701 fF against 4.697 to 4.701 fF; buf_8 A 7.339 fF
  against 7.34 to 7.341 fF. Leakage: inv_2 0.4147 pW (!A) and 5.42 pW (A); buf_8 22.3 pW (!A) and
  9.789 pW (A), each equal to signoff's ngspice to its printed digits.
- reference: kit_median_error_tt_extracted_pct = 7.2018 (at most 10), the median of 616 entries;
  buf_8 is furthest, at 8.01 %.
- rebuilt: lib/tt/usher_wave__tt.lib equals build/lib/tt/usher_wave__tt.lib (0 entries differ).

## Benchmark (`taskset -c 0,1 usher-wave bench cells.txt --corner tt --jobs 2`, 2 cores, empty cache)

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

The ratio of 2.10 is mostly idle time: work is handed out by (cell, arc), inv_2's arc finishes in
about a third of buf_8's, and the second worker then waits.

## Alpha-power fit (`usher-wave fit-driver CELL --corner tt --z0 50`)

The law of the paper's eq. 2 and 3 fitted to the output stage's DC sweep (41 x 41, output -0.9 to
2.7 V), over the gate drives whose current is at least 10 % of the full-drive current. Residual: the
relative error of the law at each fitted point.

| cell | edge | alpha | Vt | Pc*W/L | residual (rms, max) | I_final | S | matched Z0 | lambda at 50 ohm |
|---|---|---|---|---|---|---|---|---|---|
| inv_2 | rise (pull-up, W 2.0 um) | 1.411 | 0.875 V | 0.3035 mA/V^alpha | 0.92 %, 1.74 % | 0.2721 mA | 0.1361 mA/um | 3307.4 ohm | lambda-p 0.0151 |
| inv_2 | fall (pull-down, W 1.3 um) | 1.176 | 0.756 V | 0.5692 mA/V^alpha | 0.74 %, 1.45 % | 0.5991 mA | 0.4608 mA/um | 1502.3 ohm | lambda-n 0.0333 |
| buf_8 | rise (pull-up, W 8.0 um) | 1.411 | 0.875 V | 1.2142 mA/V^alpha | 0.92 %, 1.74 % | 1.0885 mA | 0.1361 mA/um | 826.8 ohm | lambda-p 0.0605 |
| buf_8 | fall (pull-down, W 5.2 um) | 1.176 | 0.756 V | 2.2768 mA/V^alpha | 0.74 %, 1.45 % | 2.3963 mA | 0.4608 mA/um | 375.6 ohm | lambda-n 0.1331 |

buf_8's output stage is inv_2's fingers four times over, so alpha, Vt and S are the same. The matched
widths at 50 ohm (eq. 27, 28) are 132.29 um (p) and 39.06 um (n).
