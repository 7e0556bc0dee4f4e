Design review
=============

Every finding of "Design review of the architecture" is listed here with the case that fails, its
severity, the fix or the reason for none, and what covers it today. R1 to R12 are the findings of the
first round. S1 to S3 are the three cases of its section "Second review", each of which was run in
ngspice. T1 to T4 are the findings of its section "Third review", and U1 to U5 those of its section
"Fourth review", whose parts come with the next release. The same reviewer also ran the project as a
new user would and ran a second simulation apart from it, and two of the cases measured there, Z's
capacitance in each state of A and the internal-power convention against the kit's, follow U5.
Tests are named as file::function under ``tests/``. A part that is not built yet is covered by its row
of ``signoff/pending``, which states the rule that the part must follow.

Severity is high when the case would write a wrong figure into the library or a report, or leave a
gate or fault check that could never pass or never fail. It is medium when the case costs run time
against the budget, or leaves a reported figure wrong that no gate reads.

.. list-table::
   :header-rows: 1
   :widths: 14 30 7 27 22

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1, internal power split unlike the kit's
     - The kit splits ∓½·C·VDD² per edge, so at inv_2, 10 ps, 331 fF a split with all of C·VDD² on
       the rise gives 11 fJ where the kit gives 548 fJ (median error near 79 % against a 30 % gate).
     - high
     - internal_power follows the header's ``switching_power_split_model : "true"``, with the
       load's share from the delivered charge (``liberty.internal_energy_tables``). The kit median is
       taken on rise_power + fall_power, which does not depend on the split.
     - - ``test_characterize.py::test_internal_power_convention``
       - the kit median: signoff row ``internal_power_kit_median``
       - ``test_compare.py::test_one_point_of_the_committed_library_by_hand``
       - ``test_compare.py::test_median_just_past_and_just_under_30``
   * - R2, rise energy at a large load is a small difference of large numbers
     - clkinv_8 at 1.38 pF has C·VDD² = 4.48 pJ against about 36 fJ internal, and a window that
       ends at 99 % of VDD writes -9 fJ.
     - high
     - The load hangs behind VQ, a 0 V source, and its share is VDD times the charge through it.
       Each window ends when the output is within 1e-4·VDD of its rail, and the point is run again
       with a longer hold when it is not (``points.pulse_point``).
     - - ``test_characterize.py::test_internal_energy_at_max_capacitance_against_a_run_held_twice_as_long``
       - ``test_measure.py::test_settles_just_inside_the_band_at_the_end``
       - ``test_measure.py::test_just_outside_the_band_at_the_end_raises``
   * - R3, solver faults crash instead of failing on a value
     - With an absorbing far end, buf_8 at 50 ohm settles near 5 % of VDD and never crosses 50 %. With
       Z0 = sqrt(C/L) = 0.02 ohm the crossing is microseconds away. The bench raises and signoff counts
       no catch.
     - high
     - The benches print figures that always exist: worst error over bound of the staircase and the
       energies, a 0/1 ``far_end_crossed`` and ngspice's plateau margin, with the delay under may_fail.
       A run whose line does not settle or whose far end does not cross is measured over its whole half
       period (``figures.unsettled_figures``).
     - - signoff faults ``open_end_staircase``, ``open_end_far_end``, ``z0_staircase`` and
         ``z0_far_end``, each caught on a value of ``line_fault_t`` or ``line_fault_ltra``
       - ``test_solver_line.py::test_a_far_end_that_never_crosses_still_gives_its_staircase_and_energies``
       - ``test_line_checks.py::test_a_far_end_that_never_crossed_drops_the_bench_delay``
   * - R4, three-state arcs cannot be measured as planned
     - ebufn_2, TE_B 0 to 1 with A = 1 at 0.5 fF: Z stays at 1.8 V, no crossing is found and the cell
       is dropped.
     - high
     - ebufn_2 has a deck template of its own (``spice/cell_three_state.sp``). three_state_enable starts
       Z at the opposite rail by ``.ic`` (``z_start_v``), and three_state_disable drives Z against a
       10 kohm pull resistor to the opposite rail (see S3).
     - - signoff arcs items ``sky130_fd_sc_hd__ebufn_2/tt/delay/TE_B-Z~neg/*``
       - ``test_three_state.py``
   * - R5, overdriven lines leave the driver's I-V tables
     - buf_8 rising at lambda-p near 1.6 takes the near end above 1.8 V, the table clamps, and the
       line parks near 2.6 V with the energy 44 to 60 % high.
     - high
     - ``usher-wave fit-driver`` sweeps the output from -0.5·VDD to 1.5·VDD (``driver/dc_sweep.py``),
       and the solver's tables take the same output range with the gate from -0.25·VDD to 1.25·VDD
       (``driver/tables.py``). A stage raises at any Newton iterate outside them, and nothing clamps.
       The held-out cases reach lambda 1.6 on both edges.
     - - ``test_driver.py::test_inv_2_dc_sweep_fit_against_a_plain_op``
       - ``test_driver_tables.py::test_a_point_just_past_the_swept_range_raises``
       - signoff row ``line_edyn`` over the overdriven cases
   * - R6, the cache key misses what decides a cached value
     - A same-size change in an included model file and a fix in ``measure.py`` kept the old key,
       and the version was read from the ngspice binary, not from the loaded libngspice.
     - high
     - The key holds the rendered deck, every file reached through ``.lib`` and ``.include``, the
       measurement definition with the hashes of ``measure.py`` and ``points.py``, libngspice's own
       version and the point (``spice/cache.py``). CI runs from a clean clone, so with no cache.
     - - ``test_cache.py::test_key_follows_an_included_file_of_the_same_size``
       - ``test_cache.py::test_key_follows_measure_py``
       - ``test_cache.py::test_key_follows_the_measure_functions_of_points_py``
       - ``test_cache.py::test_key_follows_the_definition_the_version_and_the_point``
       - ``test_session.py::test_included_files_follow_lib_and_include_recursively``
       - ``test_cli.py::test_corrupt_cache_entry_reruns_to_the_clean_figures``
   * - R7, the STA design has no line driver or three-state cell, and no LC load
     - ``synth`` folds ``en ? a : 1'bz`` to ``a`` and inserts no buffer. buf_8 on 50 ohm / 40 ps is
       811 ps in ngspice against roughly 100 to 150 ps from NLDM at the pin load.
     - high
     - The design holds structural line drivers with keep and a tribuf mapped to ebufn_2, and the SPEF
       gives an LC net T0/Z0 (Method, section STA and power). The SDF INTERCONNECT from the solver is
       not built yet.
     - - ``test_sta.py::test_every_written_cell_is_mapped``
       - ``test_sta.py::test_lc_net_total_capacitance_by_hand``
       - ``test_sta.py::test_rc_net_is_its_ladder``
       - the SDF: ``usher_wave:sta:sdf-writer``
       - ``usher_wave:sta:sdf-writer``
       - ``usher_wave:sta:timed-paths``
   * - R8, Edyn was a formula in both columns
     - buf_8 at 50 ohm / 40 ps has C·VDD² = 2.59 pJ, so the 5 % energy bound (130 fJ) exceeds Esc and
       a driver with no short-circuit current passes. The ratio printed was half the paper's.
     - high
     - Edyn per cycle is measured in ngspice as VDD·∫I through the pull-up's channel over the rising
       window, less that edge's Esc (``line/figures.py``), and the ratio is (Esc_rise + Esc_fall) /
       Edyn in ``line`` and ``report``. The solver measures both the same way from its channel
       currents, and the signoff rows ``line_esc`` and ``line_edyn`` hold them apart, each to 5 % or
       0.5 fJ of ngspice.
     - - ``test_line_figures.py::test_edge_figures_by_hand``
       - ``test_line_cli.py::test_line_on_inv_2_at_lambda_n_1_by_hand``
       - ``test_paper.py::test_energy_ratio_takes_both_edges_in_either_order``
       - signoff rows ``line_esc`` and ``line_edyn``
   * - R9, the far-end delay is ill-conditioned on staircase plateaus
     - At lambda-p 0.5 and TD 40 ps the far end sits near 0.9 V from T0 to 3·T0, so a 2 % current
       error moves the 50 % crossing by 80 ps against about 5 ps allowed.
     - high
     - ``line`` samples the staircase at the middles of its plateaus, prints them in mV, and flags a
       delay whose far-end plateau lies within 10 % of VDD of 50 %. Every held-out case keeps its ngspice
       plateaus at least 10 % of VDD from 50 %, recorded in ``tests/cases/line_checks.csv`` and checked
       again in each run, and the staircase is judged by its voltages at the sample times. No case
       below lambda 0.62 keeps that margin, so lambda 0.3 to 0.6 has a bench of its own whose plateaus
       keep 4 % of VDD and whose staircase bound is 2 % of VDD.
     - - ``test_line_figures.py::test_plateau_margin_stops_after_the_first_plateau_past_half_vdd``
       - ``test_paper.py::test_staircase_of_an_ideal_source_against_ngspice``
       - signoff rows ``line_plateau_margin``, ``line_plateau_record`` and ``line_staircase``
       - signoff rows ``low_lambda_plateau_margin``, ``low_lambda_plateau_record`` and
         ``low_lambda_staircase``
       - ``test_line_checks.py::test_the_low_lambda_staircase_bound_is_2_percent_of_vdd``
   * - R10, the run count was a third of the real one
     - 18 arc-edges x (144 + 121) runs come to 4,770, and one run at max_capacitance takes about 3 s
       (buf_8, 1.3 pF, 10 ns window).
     - medium
     - One input pulse gives both edges of a point (``points.pulse_point``). The indices take 7 to 10
       points per axis, placed on dense scans and grown only where a midpoint is off
       (``grid.place_index``, ``grid.characterize_arc``). The step follows the ramp and the output
       transition (``points.max_step``), and work is handed out by (cell, arc)
       (``characterize.run_arc``). Each run's own time and each model load stand in the
       characterisation record.
     - - ``test_characterize.py::test_delay_and_transition_against_ngspice_meas``
       - ``test_characterize.py::test_each_run_records_its_own_time``
       - ``test_characterize.py::test_place_index_puts_a_point_on_the_kink``
       - ``usher-wave bench``: 621 runs, 145.7 s on 2 cores ("Results", section Benchmark)
       - the ``usher_wave:cell`` rows of the other four cells
   * - R11, the line bench ran four times with a model load per deck
     - 4 x 40 decks x 8.7 s of model parsing come to 23 core-minutes, and a fixed 0.25 ps solver step
       over 3 ns is 12,000 Newton steps.
     - medium
     - The characterisation loads one circuit per cell and corner on each worker and runs its points
       by ``alterparam``, ``reset`` and ``tran`` (``spice/session.py``). ``line`` and ``report`` run
       one session per cell and line topology, with Z0, TD, slew and loads as ``.param``, each in a
       worker process of its own (``line/runs.py``), and so does ``line-checks`` (one session per cell,
       topology and ladder section count, and as many again for the playback), which signoff runs once
       over the 27 held-out cases and once more for each of the small fault benches. The solver
       steps h = T0 / ceil(T0 / h_max) with h_max a fiftieth of the input ramp. A second circuit
       loaded into one libngspice takes 2.5 times as long as the first ("Results", section Model
       loads), so a worker is best kept to one cell.
     - - ``test_driver.py::test_inv_2_dc_sweep_fit_against_a_plain_op`` (one model load)
       - ``usher_wave:budget:model-load``
       - ``test_line_decks.py::test_ltra_line_against_the_t_line`` (one session per topology)
       - ``test_solver_line.py::test_halving_the_step_moves_no_delay_by_more_than_a_tenth_of_a_picosecond``
   * - R12, the project's simulator options and signoff's were not tied
     - clkinv_8 leakage is 26.36 pW at signoff's configured gmin against 0.464 pW at 1e-15 (57x).
     - high
     - One ``.option`` line with gmin = 1e-15 (``spice/options.sp``) is included by every deck and
       repeated as ``[spice] options`` of the signoff configuration.
     - - ``test_options.py::test_options_equal_signoff_spice_options``
       - ``test_options.py::test_gmin_is_1e_15``
       - ``test_options.py::test_every_deck_template_includes_the_options_file``
       - ``test_characterize.py::test_leakage_against_operating_points``
   * - S1, STA hands an LC receiver the lumped-load transition
     - buf_8 at lambda-p 1, T0 200 ps, 20 ps input: far end 33.1 ps (20-80 %) against 328.0 ps on the
       lumped T0/Z0.
     - high
     - Not built yet. Each LC receiver pin will get the solver's far-end 20-80 % transition per edge
       (``set_assigned_transition``), flagged when a far-end step lies within 10 % of VDD of either
       threshold, and one timed path will have tr well below 2·T0.
     - - ``run_cases.py``, case 1
       - ``usher_wave:sta:lc-receiver-transition``
   * - S2, Edyn's window can close before an overdriven line returns its charge
     - buf_8 at lambda-p 1.6, T0 50 ps: 1.111 C·VDD² when the near end first reaches 0.99·VDD, 1.000
       C·VDD² once both ends have settled.
     - medium
     - Every energy is integrated until both line ends stay within 1 % of VDD of their final values,
       in ngspice and the solver alike, in ``line``, ``report`` and ``line-checks``. Only a solver run
       that never settles is measured over its whole half period, which ends after any settling.
     - - ``run_cases.py``, case 2
       - ``test_line_cli.py::test_edyn_per_cycle_of_an_overdriven_line_against_c_vdd2``
   * - S3, the three-state disable check cannot catch a factor of 2 or swapped edges
     - ebufn_2 at 100 fF: the rail threshold finds no crossing on 3 of 4 points, and a 20 kohm rerun
       moves correct delays by 1.40x and 1.70x.
     - high
     - The delay is measured from the level Z held before TE_B moved, an operating point of the enabled
       cell against the resistor (1.03 V high, 0.25 V low at 10 kohm). ``usher-wave disable-check`` runs
       both edges at one grid point of the written library in a deck and measurement of its own, within
       10 %, where the edges differ by at least 20 %.
     - - signoff rows ``three_state_disable`` and ``three_state_disable_edges``
       - ``test_disable_check.py``
       - ``run_cases.py``, case 3
       - ``usher_wave:lib:three-state-disable``

   * - T1, slow-slew line cases can never meet the main bench's plateau rule
     - inv_2 at 800 ohm, TD 50 ps, 1.5 ns input: tr = 2.5 ns, far above 2·T0, and no plateaus (margins of
       1.1 and 3.2 % of VDD against 10 %). Without such cases every held-out E_sc stays under 0.06 fJ,
       inside the 0.5 fJ floor.
     - high
     - The slow bench ``line_checks_slow`` (``line-checks --rules slow``) judges delay, E_sc and E_dyn
       by the main bench's bounds and no staircase, and holds every case's ngspice ramp at the gate
       above 2·T0. inv_2's four cases carry E_sc of 0.8 to 1.6 fJ.
     - - signoff rows ``slow_delay``, ``slow_esc``, ``slow_edyn``, ``slow_far_end`` and ``slow_regime``
       - ``test_line_checks.py::test_the_slow_bench_picks_the_least_ramp_in_either_order``
       - ``test_line_checks.py::test_the_slow_bench_s_esc_just_past_its_floor_fails``
   * - T2, the STA design cannot be mapped on a library without a two-input cell
     - inv_2 and buf_8 only: ``abc -liberty`` stops with "only 2 cell classes", and a dropped cell breaks
       ``hierarchy`` in the structural top.
     - high
     - The design follows the library as written: keep instances of written cells only, abc only when
       a two-input cell is written, otherwise a techmap of ``$_NOT_`` and ``$_BUF_`` onto the written
       inverter and buffer.
     - - ``test_sta.py::test_two_cell_library_maps_without_abc``
   * - T3, the E_sc fault as first placed doubles both columns
     - Doubled in ``line/figures.py``, inv_2 at 1.5 ns reads 2.44 fJ against 2.49 fJ, 0.1 of the bound.
     - high
     - ``tests/faults/solver-esc-doubled.patch`` adds the current through both devices once more to the
       solver's own channel currents in ``line/solved.py`` only, and must fail ``slow_esc``.
     - - signoff fault ``solver_esc_doubled``
   * - T4, the budget row for the faults undercounted
     - The buf_8 fault re-extracts and re-characterises buf_8, about 330 s on one core, and six cells
       come to 45 to 50 minutes of the 60.
     - medium
     - The solver's batches and growing step, and test fixtures shared over a session, keep the margin.
       With the six cells and the buf_8 fault, CI on a clean clone took 1347 s and 1538 s (Results,
       section Sign-off).
     - - signoff fault ``buf8_double_nmos_length``
       - Results, sections Sign-off and Batches and the growing step

   * - U1, a drawn wire with ports at both ends cannot be extracted with resistance
     - met1, 0.14 um by 1 mm: ``extresist`` reports the ports shorted and exits 139. Without ports Magic
       writes one 84.8 fF capacitor and no resistor.
     - high
     - Not built yet. A wire will be built from the ``.ext`` node's own lumped figures (893 ohm and
       84.8 fF for 1 mm of met1) as N equal RC sections, N doubled until the far end's delay moves by
       under 0.1 ps, with a test that holds the 1 mm figures.
     - - ``usher_wave:rc-line:reduced-pi`` (the first part of the RC lines)
   * - U2, a Liberty ramp at Ceff into the pi misses the far end of a long wire
     - inv_2 on 3 mm of met1: -17.6 % at the driver pin, -31.5 % in the far end's 50 % time and -42.2 %
       in its transition. buf_8 on 3 mm: +21.4 %, -24.6 % and -33.9 %.
     - high
     - Not built yet. The gated model will drive the pi with the fitted driver in the own solver for the
       driver pin, and the full ladder with that waveform for the far end (611.2 ps in ngspice, 612.9 ps
       this way). Ceff and OpenSTA's own delay calculation will be reported beside it, never gated.
     - - ``usher_wave:rc-line:reduced-pi`` (both parts of the RC lines)
   * - U3, settle_ps jumps by a round trip when a ring peak crosses the 10 % band
     - buf_8 rising, TD 40 ps: 78.9 ps at Z0 1330 ohm and 155.1 ps at 1340 ohm, while the voltages move by
       7 to 11 mV.
     - medium
     - Not built yet. Every deciding ring extremum will keep at least twice the voltage bound from the
       band edge, its margin recorded and checked against ngspice, and ``line`` will flag an
       ill-conditioned settle_ps.
     - - ``usher_wave:ringing:overshoot-undershoot`` (the ringing checks)
   * - U4, three full corners overrun CI
     - 1,347 s of CI at 5176e6c plus ``lib`` 600 s, fits 204 + 34 s, signoff 340 s, faults at two more corners 716 s
       and STA 180 s come to 3,630 s on 2 cores.
     - medium
     - Not built yet. The faults will run at tt only, CI will sign off tt whole and ss and ff on a fixed
       sample of three cells, and a release configuration of all six cells at three corners will be run
       whole by the changes that touch the models and named in the results.
     - - ``usher_wave:corner:ss`` and ``usher_wave:corner:ff`` (the corners)
   * - U5, the kit's ss tables disagree with the kit's own netlist
     - inv_2's kit netlist at the kit's grid points against the kit's tables: median 14.1 % at ss
       (cell_fall -23.4 %), 7.9 % at tt and 9.5 % at ff.
     - medium
     - Not built yet. The kit's own netlist will be run against its tables at each corner first and the
       report kept. Where both it and the project miss 10 %, the corner will carry ``unlike_kit`` with
       the measured figure and a row of the project's own at 20 % at most, with the direct-run gates
       unchanged.
     - - ``usher_wave:corner:ss`` and ``usher_wave:corner:ff`` (the corners)
   * - Z's capacitance with the driver off was measured with A at 0 only
     - A second simulation on the project's extraction, Z ramped directly with TE_B at 1.8 V and a
       122.5 ps slew, gave 4.39 fF with A at 0, and 5.37 fF rising and 4.83 fF falling with A at 1. The
       library held 4.356 fF.
     - high
     - ``three_state.output_capacitance`` measures every state of A with TE_B at 1. ``capacitance`` is
       the largest mean of a state's two edges, and ``rise_capacitance`` and ``fall_capacitance`` the
       largest of each edge over the states.
     - - ``test_three_state.py::test_output_capacitance_in_each_state_of_a_against_ngspice_integ``
       - ``test_liberty.py::test_three_state_output_pin``
   * - The internal-power convention differs from the kit's on nand2_4 and ebufn_2
     - The kit books the input stage's energy on pin A's own internal_power with no ``when``, and the
       project books it in the arc. Arc against arc the project reads +41 % (nand2_4) and +139 %
       (ebufn_2) over the kit, like against like about +10 % and +4 % (three kit grid points each).
     - medium
     - The project keeps its convention, which Method, section internal_power, pin capacitance and
       leakage, maps onto the kit's. The kit comparison counts, in both libraries, the arc plus the
       related pin's own internal_power whose ``when`` holds in the arc's side state.
     - - ``test_compare.py::test_pin_power_counted_where_its_when_holds``
       - signoff row ``internal_power_kit_median``
   * - ebufn_2's tables indexed by the external load alone
     - OpenSTA adds Z's own capacitance to index_2, so ebufn_2 timed slow (Results, section Three-state
       tables on the whole net).
     - high
     - Tables written on the whole net.
     - - signoff rows ``three_state_dcalc`` and ``three_state_dcalc_energy``
   * - Short edge windows, disables' load share
     - buf_8's fall_power at 1.5 ns, 43.18 fF: -1.886 fJ against +1.070 fJ over the whole edge.
     - high
     - Windows wait for the input and supply current. Disables take no load share.
     - - signoff rows ``internal_power_edge``, ``internal_power_disable``
   * - Short paths miss the bound of whole timed paths
     - Two-stage paths read slow on falling edges into large input pins, fast where ebufn_2 rises
       into pins driving almost nothing.
     - medium
     - Not built. Listed as failing.
     - - ``usher_wave:sta:timed-paths``

Rerunning the second review's cases
-----------------------------------

The three cases are rerun from the project's root with::

    .venv/bin/python tests/cases/design_review/run_cases.py

The script fills in the three deck templates beside it and runs ``ngspice -b`` four times, once each
for cases 1 and 2 and twice for case 3 (r_pull_ohm 10 and 20 kohm). The decks use the tt model
section at 25 C and 1.8 V, the project's options line, and the project's own Magic extractions of
buf_8 and ebufn_2. The first run extracts ebufn_2 if no extraction is found. Rendered decks, logs
and waveforms go to ``build/design_review/``.

For each case it prints the figures of the table above and those they come from. Cases 1 and 2 print
I_final of buf_8's pull-up, measured by an operating point inside the deck (1.0699 mA), and the Z0
set from it as lambda-p·VDD / (2·I_final) by eq. 31 of "Dynamic and Short-Circuit Power of CMOS
Gates Driving Lossless Transmission Lines" with S·W = I_final. They also print the near-end and
far-end plateaus, the arrival and 20-80 % transition of each node, and the two energy windows. Case 3
prints Z's level before TE_B moves, the delay from the rail and from that level, and the ratios
between resistors and between edges.

The whole run took 29 s of wall time on an 8-core machine. With ``--max-step-ps 0.25`` in place of
the default 1 ps, no transition or delay moved by more than 0.1 ps and no energy by more than 0.1 fJ.
Only the instant at which case 2's line counts as settled moved, from 666.4 ps to 760.6 ps.
