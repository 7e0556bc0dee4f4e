# Design review: findings and what answers them

Each finding of "Design review of the architecture" (R1 to R12), and the test or run in the project that
answers it, or the part of "usher-wave: architecture" that will bring it, with its row in
`signoff/pending`. Tests are named as `file::function` under `tests/`.

| id | finding | answered by | still to come (row of signoff/pending) |
|---|---|---|---|
| R1 | internal power split unlike the kit's | `liberty.internal_energy_tables` writes rise_power and fall_power in the header's split convention (`switching_power_split_model : "true"`): each edge's supply energy less leakage over its window less ½·VDD·(delivered charge). `test_characterize.py::test_internal_power_convention` (inv_2 at two loads: d(rise_power)/d(load) = +½·VDD², d(fall_power)/d(load) = -½·VDD², rise + fall = supply energy less leakage less C·VDD², rise > 0 > fall). signoff's arcs items `CELL/tt/energy/PIN` hold rise_power + fall_power to ngspice within a factor of 1.35. | the median gate on rise_power + fall_power against the shipped tables comes with the comparison: `usher_wave:compare:internal-power-kit` ("usher-wave: architecture", section 13) |
| R2 | rise energy at large loads is a small difference of large numbers | the load hangs behind `VQ`, a 0 V source, in `spice/cell_1in.sp`, and the load's share is taken from the charge through it; `characterize.pulse_point` ends each window when the output is within `SETTLE_FRACTION` = 1e-4·VDD of its rail, and runs again with a longer hold when it is not. `test_characterize.py::test_internal_energy_at_max_capacitance_against_a_run_held_twice_as_long` (inv_2 at its max_capacitance: the short windows against a run held twice as long, within 1 fJ). `test_measure.py::test_settles_just_inside_the_band_at_the_end`, `::test_just_outside_the_band_at_the_end_raises`. | |
| R3 | the solver faults would crash, not fail on a value | not built yet | benches that print figures that always exist come with the own solver and its two faults: `usher_wave:solver:transient`, `usher_wave:fault:open-end-no-reflection`, `usher_wave:fault:z0-sqrt-c-over-l` |
| R4 | three-state arcs cannot be measured as planned | not built yet | ebufn_2's own deck templates (enable from the opposite rail, disable through a pull resistor with a 10 % criterion): `usher_wave:cell:sky130_fd_sc_hd__ebufn_2` |
| R5 | overdriven lines leave the driver's I-V tables | `usher-wave fit-driver` sweeps the output stage's output from -0.5·VDD to 1.5·VDD (`driver/alpha_power.py`, `spice/dc_stage.sp`). `test_driver.py::test_inv_2_dc_sweep_fit_against_a_plain_op` (the sweep runs -0.9 V to 2.7 V, 41 points, against a plain operating point). | the solver's I-V surfaces, which raise when a Newton iterate leaves the swept range, and held-out cases up to lambda 1.6: `usher_wave:driver:iv-tables`, `usher_wave:solver:transient` |
| R6 | the cache key misses what decides a cached value | `spice/cache.py`: key = the rendered deck, every file reached through `.lib` and `.include` (recursively), the measurement definition with the hashes of `measure.py` and `characterize.py` (whose measure functions pick the vectors and windows), the loaded libngspice's own version, and the point. `test_cache.py::test_key_follows_an_included_file_of_the_same_size`, `::test_key_follows_measure_py`, `::test_key_follows_the_measure_functions_of_characterize_py`, `::test_key_follows_the_definition_the_version_and_the_point`, `::test_key_follows_the_deck_text`, `::test_missing_include_raises`, `::test_corrupt_entry_is_discarded_and_counted`, `::test_binary_garbage_entry_is_discarded`; `test_session.py::test_included_files_follow_lib_and_include_recursively`, `::test_included_files_of_the_inv2_deck`; `test_cli.py::test_corrupt_cache_entry_reruns_to_the_clean_figures`. `.ci/run` builds in a clean clone, so with no cache. | |
| R7 | the STA design has no line driver or three-state cell, and no LC load | not built yet | the Yosys-mapped design with structural line drivers and tribuf to ebufn_2, report_power, SPEF and SDF: `usher_wave:sta:report-power`, `usher_wave:sta:spef-writer`, `usher_wave:sta:sdf-writer`, `usher_wave:sta:timed-paths` |
| R8 | Edyn was a formula in both columns | not built yet | Edyn per cycle measured in ngspice and in the solver, the ratio (Esc_rise + Esc_fall) / Edyn, tr at the switching stage's gate: `usher_wave:paper:closed-forms`, `usher_wave:command:line`, `usher_wave:solver:transient` |
| R9 | the far-end delay is ill-conditioned on staircase plateaus | not built yet | held-out cases with every plateau 10 % of VDD from 50 %, the staircase judged by its voltages, `line` flagging ill-conditioned crossings: `usher_wave:command:line`, `usher_wave:solver:transient` |
| R10 | the run count was a third of the real one | `characterize.pulse_point`: one input pulse per grid point gives both output edges; the indices take 7 to 10 points per axis, placed on dense scans, and an axis grows (up to 10) while a midpoint run is off by more than half the arc bound (`characterize.characterize_arc`, `characterize.place_index`); `characterize.max_step` follows the input ramp and the output transition; work is handed out by (cell, arc), an arc's two edges being one pulse (`characterize.characterize`, `characterize.run_arc`); every run's own time (`sim_s`) and each model load stand in `runs` of `build/characterization/tt/CELL.json`. `test_characterize.py::test_delay_and_transition_against_ngspice_meas` (both edges of one pulse against ngspice's `.meas`). The benchmark, `usher-wave bench`, prints runs, model loads, wall time, the slowest runs and wall time x workers over the runs' own time; its figures, with the run that made them, are in docs/results.md (621 runs for the two cells, 145.7 s on 2 cores); `.ci/run` prints the wall time of each step. A test that the characterisation JSON holds each run's time: not yet written. | the other four cells' runs: `usher_wave:cell:sky130_fd_sc_hd__clkinv_8`, `usher_wave:cell:sky130_fd_sc_hd__clkbuf_4`, `usher_wave:cell:sky130_fd_sc_hd__nand2_4`, `usher_wave:cell:sky130_fd_sc_hd__ebufn_2` |
| R11 | the line bench ran four times, with a model load per deck | for the characterisation: one circuit per cell and corner per worker, points by `alterparam`, `reset` and `tran` (`spice/session.py`); `test_driver.py::test_inv_2_dc_sweep_fit_against_a_plain_op` holds a DC sweep to one model load. | one ngspice session per cell and line topology, the line benches run once inside signoff, the solver's step h = T0 / ceil(T0 / h_max) with its halving test: `usher_wave:command:line`, `usher_wave:solver:transient` |
| R12 | the project's simulator options and signoff's were not tied; gmin decides leakage | `spice/options.sp`, one `.option` line with gmin = 1e-15, included by every deck template and repeated as `[spice] options` in `signoff/usher-wave.toml`. `test_options.py::test_options_equal_signoff_spice_options`, `::test_gmin_is_1e_15`, `::test_every_deck_template_includes_the_options_file`; `test_session.py::test_options_line_is_one_option_line_with_gmin`; `test_characterize.py::test_leakage_against_operating_points`. signoff's arcs items `CELL/tt/leakage/A` and `CELL/tt/leakage/!A` compare the Liberty with ngspice at the configured gmin and at 1e-15. | |
