Method
======

usher-wave takes every figure it writes from its own ngspice runs on netlists that it extracts with
Magic (C only) from the kit layout, at the conditions of the kit's shipped Liberty header of the
corner. Its method is that of "Dynamic and Short-Circuit Power of CMOS Gates Driving Lossless
Transmission Lines" (IEEE Transactions on Circuits and Systems I, August 1999), called the paper below.

Two parts are built today. ``usher-wave fit-driver`` splits a cell into channel-connected stages and
fits the paper's alpha-power law to its output stage, per edge, with the matching figures that follow.
``usher-wave lib`` runs the NLDM grid of each arc and writes Liberty with internal_power, pin
capacitance and leakage. The paper's closed forms (``paper.py``), the ``line`` command and the own
solver are not built yet.

Channel-connected stages
------------------------

``driver/stages.py`` splits the extracted netlist into channel-connected stages. A stage is a set of
transistors joined through their sources and drains. The rails VPWR and VGND break the joins, and
the body nets VPB and VNB never join. The stages are ordered from the inputs, and the stage whose
source and drain nets hold the cell's output pin is the output stage. A storage loop, as in a latch, is
broken at its first stage in netlist order. A stage that drives more than one net, such as the
transmission gates of sky130_fd_sc_hd__dfxtp_1, is refused. sky130_fd_sc_hd__inv_2 has one
stage. sky130_fd_sc_hd__buf_8 has two, and the gate of its output stage is the inner net
``a_27_47_``.

A stage is cut out as a ``.subckt`` of its transistors and the capacitors that touch its nets. Its
gate nets are ports, so a deck can drive an inner node such as buf_8's ``a_27_47_`` directly. A
capacitor from a stage net to a net outside the stage (buf_8: X to A) keeps that outside net as a
further port, which the deck ties to VGND because it carries no current at DC. A stage with more than
one gate net, as in nand2_4, is refused, because driving it needs the sensitising levels of its other
inputs, which are not built.

DC sweep of the output stage
----------------------------

The output stage is swept in one ``dc`` with two sources (``spice/dc_stage.sp``): the output from
-0.5·VDD to 1.5·VDD and the gate from 0 to VDD, 41 points each. At tt this is -0.9 V to 2.7 V by 0 V
to 1.8 V. The output runs past both rails because an overdriven line's reflections take the near end
there. The deck records the output current, the current from VPWR, the current into VGND and the body
currents, and the whole sweep costs one model load.

Each edge is fitted to one column of the sweep, where the device that drives it sees the full supply
across its channel:

.. list-table::
   :header-rows: 1

   * - edge
     - device
     - fitted current
     - output held at
     - drive
   * - rise
     - pull-up (pfets)
     - current from VPWR
     - 0 V (V_sd = VDD)
     - \|V_gs\| = VDD - V_gate
   * - fall
     - pull-down (nfets)
     - current into VGND
     - VDD (V_ds = VDD)
     - V_gs = V_gate

The sweep is written to ``build/drivers/CORNER/CELL.dc_sweep.npz`` beside the fit's record,
``build/drivers/CORNER/CELL.json`` (``driver/dc_sweep.py``, ``driver/fit_driver.py``).

Alpha-power fit
---------------

The paper's section II models the saturation current of the driving transistor by the alpha-power law
after Sakurai and Newton (eq. 2)::

    I_sat = Pc·(W/L)·(|V_gs| - |Vt|)^alpha

Its final value, with the gate fully on, is eq. 3::

    I_final = Pc·(W/L)·(VDD - |Vt|)^alpha

Pc·W/L, Vt and alpha are fitted per edge (``driver/alpha_power.py``). The fitted points are the gate
drives whose current is at least 10 % of the current at full drive. Above that floor the device is in
strong inversion, where the law holds. Below it the device is in moderate inversion, which the law,
zero at Vt, does not describe. The current must stay above the floor from the first fitted drive up to
full drive, or the sweep is not a saturation current and the fit fails. At least 6 points are needed,
three for the parameters and three for the residual.

The residual is the relative error of the law at each fitted point, (I_law - I_device) / I_device. The
fit minimises its sum of squares and reports its RMS and its largest magnitude over the fitted points.
alpha is bounded to 0.5 to 3, and a fit that ends on any bound fails, because the points then do not
follow the law. I_final is eq. 3 on the fitted parameters. The record also holds the device's own
current at full drive and the error of I_final against it.

Matching
--------

The paper's appendix ("Matching Conditions of a CMOS Gate Driving a Lossless Transmission Line")
derives the matching from the fit.

S is the current per drawn width, S = I_final / W, with W the total drawn width of the edge's devices
(the sum of w over the output stage's fingers, in um). Eq. 29 and 30, which define S_p and S_n, are
not readable in the paper's text, so S is taken from eq. 26 to 28. At the match the device delivers
I_final = VDD / (2·Z0) (eq. 26), and eq. 27 and 28 give the matched width W = VDD / (2·Z0·S), so
S = (Pc/L)·(VDD - \|Vt\|)^alpha = I_final / W.

The matching factor is lambda = 2·S·W·Z0 / VDD (eq. 17). It is kept apart per edge as lambda-p for the
pull-up and a rising output (eq. 31) and lambda-n for the pull-down and a falling output (eq. 32). The
line is matched at lambda = 1, underdriven below it and overdriven above it. The matched width at a
given Z0 is W = VDD / (2·Z0·S), by eq. 27 for the pull-up and eq. 28 for the pull-down. The matched Z0
of the cell as drawn is the Z0 at which lambda = 1, Z0 = VDD / (2·I_final).

``--z0`` adds lambda-p, lambda-n and both matched widths at that Z0 to the record. A Z0 that is not
positive and finite is refused.

.. list-table::
   :header-rows: 1
   :widths: 12 18 30 40

   * - paper
     - figure
     - function
     - test
   * - eq. 2
     - I_sat, the fit
     - ``alpha_power.i_sat_eq2``, ``alpha_power.fit_edge``
     - ``test_driver.py::test_fit_recovers_known_parameters_on_either_drive_order``,
       ``test_driver.py::test_fit_reports_its_residual``
   * - eq. 3
     - I_final
     - ``alpha_power.i_final_eq3``
     - ``test_driver.py::test_fit_recovers_known_parameters_on_either_drive_order``,
       ``test_driver.py::test_inv_2_dc_sweep_fit_against_a_plain_op``
   * - eq. 26 to 28
     - S
     - ``alpha_power.s_per_width``
     - ``test_driver.py::test_lambda_matched_width_and_matched_z0_by_hand``
   * - eq. 17, 31, 32
     - lambda-p, lambda-n
     - ``alpha_power.matching_factor_eq17``, ``alpha_power.matching``
     - ``test_driver.py::test_lambda_p_and_lambda_n_are_kept_apart_in_both_orders``
   * - eq. 27, 28
     - matched width
     - ``alpha_power.matched_width_eq27_28``
     - ``test_driver.py::test_lambda_matched_width_and_matched_z0_by_hand``
   * - eq. 26
     - matched Z0
     - ``alpha_power.matched_z0_ohm``
     - ``test_driver.py::test_lambda_matched_width_and_matched_z0_by_hand``

NLDM points
-----------

Each arc is run in the deck template ``spice/cell_1in.sp``: the cell at the header's conditions, its
input driven by the library's ramp, and its output loaded by a capacitance that hangs behind VQ, a
0 V source. The ramp takes the full swing in slew x slew_derate_from_library over the span of the slew
thresholds (slew / 0.6 at tt).

One input pulse, rise then fall, gives both output edges of an arc at one (input_net_transition,
total_output_net_capacitance) point (``points.pulse_point``). For each edge the run yields:

- the delay from the header's input threshold to its output threshold;
- the transition between the slew thresholds, over slew_derate_from_library;
- the energy from VPWR and VPB over the edge's window;
- the charge through VQ, which is the charge delivered to the load;
- the charge over swing of the input source.

An edge's window starts at its input edge and ends when the output is within 1e-4·VDD of its rail. The
hold between the two edges is the ramp plus 10 times the slowest expected output transition plus
100 ps. If an edge has not settled within its hold, the point is run again with the expected
transition tripled, up to 4 tries. The transient's maximum step is the smaller of half the input ramp
and 1/40 of the faster expected output transition, with a floor of 0.2 ps. If the run's faster edge
calls for a step below 0.8 of the one used, the point is run again at the shorter step
(``points.max_step``).

Indices and refinement
----------------------

The slew index runs from 5 ps to the header's default_max_transition (1.5 ns at tt), and the load index
from 0.5 fF to the arc's max_capacitance (``grid.py``). max_capacitance is the load at which the slower
output edge reaches default_max_transition. It is found at an input slew of 5 ps and at
default_max_transition, each by a secant search from 10 fF and 100 fF to within 0.2 %, and the lesser
of the two, rounded down to 4 significant digits, is kept (``grid.max_capacitance``).

The arc bound is the specification's, 5 % or 2 ps, whichever is larger. Half of it is given to
interpolation, and the other half is left for the difference between the project's runs and
signoff's.

The indices are placed on dense scans. Each axis is scanned at 25 geometric points, along 4 lines of
the other axis (its 1st, 9th, 17th and 25th scan points). For a given number of points,
``grid.place_index`` picks the scan points, both ends kept, with the least worst linear-interpolation
error over every table along every line, in units of half the arc bound. Each axis takes the fewest
points, from 7 up to 10, whose worst error is at most half of that.

The grid is then run, and every cell of it is checked by a run at its midpoint against bilinear
interpolation of its four corners. While a midpoint is off by more than half the arc bound in any of
the four tables, the worst cell is checked along each axis on its edges, the axis with the larger
error gains a point, and that index is placed again on the scans. The growth stops when no midpoint
is over half the bound or both axes have 10 points (``grid.characterize_arc``). Every midpoint run is
kept in the record as ``midpoint_checks``. A cell with a midpoint over the whole bound is left out of
the library, and ``usher-wave lib`` prints its worst check. A cell whose midpoints are all within the
whole bound is written even when one is over half of it at 10 x 10. inv_2's A-Y arc is such a case,
and it stands in ``signoff/pending``.

The work is handed out to worker processes by (cell, arc), since one pulse gives both edges
(``characterize.py``). Each worker owns one libngspice, loads one circuit per cell and corner, and
sets each point by ``alterparam``, ``reset`` and ``tran``. The job of a cell's first arc also
measures its leakage states. Every run's own time and every model load stand in ``runs`` of
``build/characterization/CORNER/CELL.json``. Measured figures are cached under a key of everything
that decides them (``spice/cache.py``).

internal_power, pin capacitance and leakage
-------------------------------------------

internal_power follows the shipped header's convention, ``switching_power_split_model : "true"``
(``liberty.internal_energy_tables``). Each edge's entry is::

    E_supply - P_leak·t_window - ½·VDD·|Q_load|

where E_supply is the energy from VPWR and VPB over the edge's window, P_leak is the leakage of the
input state after the edge, t_window is the window, and Q_load is the charge through VQ. rise_power +
fall_power is therefore the internal energy of a cycle, and fall_power is negative at large loads, as
in the kit. The load's share is taken from the charge delivered to the load, not from C·VDD², so that
a window ending just before the output has fully settled cancels instead of leaving a residue. The
unit is capacitive_load_unit x voltage_unit² (pJ for the sky130 headers), and voltage_unit must be 1V.

The pin capacitance is the input source's charge over swing, rise and fall apart, at the grid's middle
slew and its least load. ``rise_capacitance`` and ``fall_capacitance`` hold the two, and
``capacitance`` their mean.

Leakage is an operating point at each input state, with the power from every source (VPWR, VPB and
the input). It is written as ``leakage_power`` per state with ``when``, and ``cell_leakage_power`` is
the mean over the states. Every deck includes the project's options line, so leakage is measured at
gmin = 1e-15.

Parts not built yet
-------------------

The rest of the paper's method is not built. Each part stands as a row of ``signoff/pending``:

.. list-table::
   :header-rows: 1

   * - part
     - row
   * - the paper's closed forms, one function per equation (staircase eq. 1 and 4 to 7, Edyn eq. 8 to
       11, short-circuit current, energy and peak eq. 12 to 20, ratio eq. 21 to 23)
     - ``usher_wave:paper:closed-forms``
   * - ``usher-wave line`` and its deck templates
     - ``usher_wave:command:line``
   * - the own solver
     - ``usher_wave:solver:transient``
   * - the solver's I-V surfaces per stage
     - ``usher_wave:driver:iv-tables``
   * - the fitted driver played back in ngspice
     - ``usher_wave:driver:playback``

This document gains each equation, its function and its test as ``paper.py`` is written.
