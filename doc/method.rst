Method
======

usher-wave takes every figure it writes from its own ngspice runs on netlists that it extracts with
Magic (C only) from the kit layout, at the conditions of the kit's shipped Liberty header of the
corner. Its method is that of "Dynamic and Short-Circuit Power of CMOS Gates Driving Lossless
Transmission Lines" (IEEE Transactions on Circuits and Systems I, August 1999), called the paper below.

Three parts are built today. ``usher-wave fit-driver`` splits a cell into channel-connected stages and
fits the paper's alpha-power law to its output stage, per edge, with the matching figures that follow.
``usher-wave lib`` runs the NLDM grid of each arc and writes Liberty with internal_power, pin
capacitance and leakage. ``usher-wave line`` and ``usher-wave report`` run the cells on lossless lines
in ngspice and set the paper's closed forms (``paper.py``) beside them. The own solver runs the same
line and ladder decks with each cell replaced by its fitted driver, and ngspice plays that driver back
from its tables to tell the driver's error from the solver's.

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
further port, which the deck ties to VGND because it carries no current at DC.

Held inputs
-----------

A stage with more than one gate net is swept through one gate, with each other gate held at its level
(``driver/levels.py``). The levels come from the arc of the switching pin in ``cells.py``. Every other
input of the cell takes the arc's side level, and the stages are evaluated in order as switches: a
stage's output is 1 when its pfets join it to VPWR, 0 when its nfets join it to VGND, and an error when
both or neither do. The pin is then set to 0 and to 1. The gate of each stage that follows the pin is
its swept gate and every other gate is held at the level that both evaluations give.

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - side level
     - output stage's swept gate
     - held gates
   * - nand2_4
     - A
     - B = 1
     - A (top of the nfet stack)
     - B at VDD
   * - nand2_4
     - B
     - A = 1
     - B (bottom of the nfet stack)
     - A at VDD
   * - ebufn_2
     - A
     - TE_B = 0
     - ``a_27_47_`` (A inverted)
     - TE_B at 0 V, ``a_214_47_`` at VDD

Every input pin of a combinational arc is fitted, so nand2_4 has two fits. A level that ``cells.py``
does not give, a stage whose gates move together, an output that does not follow the pin and a stage
with its driver off fail with one line. ebufn_2 with TE_B = 1 is refused for this last reason,
because its output stage then neither pulls up nor pulls down.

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

The held gates sit on sources of their own at their levels. The sweep of each pin is written to
``build/drivers/CORNER/CELL.PIN.dc_sweep.npz``, and the fit's record ``build/drivers/CORNER/CELL.json``
holds one entry a pin under ``pins`` (``driver/dc_sweep.py``, ``driver/fit_driver.py``). W is the
drawn width of the fingers that the swept gate switches: 4 um of pfets and 2.6 um of nfets for either
pin of nand2_4, 2 um and 1.3 um for ebufn_2.

A stacked network follows the law less well where its swept device is at the bottom of the stack,
because the upper device then leaves it a smaller V_ds. nand2_4's pull-down fits with a largest
residual of 1.64 % from A and 10.09 % from B, and I_final of pin B lies 10.1 % above the current at full
drive, which is the same operating point for both pins (CI at commit c7a751b, "Results", section The
method on every cell).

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

Linear region
-------------

Eq. 15 and 16 need the short-circuiting device in its linear region. The paper names the constant Pv
in its saturation condition, V_ds > Pv·(V_gs - Vt)^(alpha/2). The project takes the simplified linear
region of the alpha-power law: below V_dsat = Pv·(\|V_gs\| - \|Vt\|)^(alpha/2) the current is
I_sat·V_ds / V_dsat, a conductance::

    G = (Pc·W/L / Pv)·(|V_gs| - |Vt|)^(alpha/2)

Pv is fitted per edge to the device's chord conductance at \|V_ds\| = one step of the DC sweep
(0.09 V at tt), over the drives of the saturation fit, as the mean of log(G_law·Pv / G_device). Its
residual is reported like the saturation fit's. The law follows the device poorly here: 14 % RMS and
38 % at worst for the pull-up, 24 % RMS and 74 % at worst for the pull-down of inv_2 and buf_8 at tt
(``usher-wave fit-driver``, build/drivers/tt). Eq. 15 and 16 carry errors of that size.

Line decks
----------

Five deck templates put a cell's output on a line with its far end open (``spice/line_t.sp``,
``spice/line_ltra.sp``, ``spice/line_lumped.sp``, ``spice/line_rc.sp``, ``spice/line_rlc.sp``). Each
renders to one circuit, and every point is set by ``alterparam``.

.. list-table::
   :header-rows: 1

   * - template
     - load of the output pin
     - parameters
   * - ``line_t.sp``
     - ngspice's lossless T element, receiver capacitance at its far end
     - z0_ohm, td_ps, slew_ps, c_rx_ff, t_first_ps, t_hold_ps
   * - ``line_ltra.sp``
     - the same line as LTRA with R = G = 0, given by its inductance and capacitance per length and its
       length, never by a Z0 that the project computed
     - l_nh_per_mm, c_ff_per_mm, length_mm, slew_ps, c_rx_ff, t_first_ps, t_hold_ps
   * - ``line_lumped.sp``
     - the line's total capacitance T0/Z0 and the receiver capacitance on the output pin
     - z0_ohm, td_ps, slew_ps, c_rx_ff, t_first_ps, t_hold_ps
   * - ``line_rc.sp``
     - an RC ladder of N pi sections, receiver capacitance at its far end
     - r_ohm_per_mm, c_ff_per_mm, length_mm, sections, slew_ps, c_rx_ff, t_first_ps, t_hold_ps
   * - ``line_rlc.sp``
     - an RLC ladder of N pi sections, receiver capacitance at its far end
     - r_ohm_per_mm, l_nh_per_mm, c_ff_per_mm, length_mm, sections, slew_ps, c_rx_ff, t_first_ps,
       t_hold_ps

The input is one pulse of the library's ramp (full swing over slew / 0.6), so a run gives both output
edges. The T element and the LTRA model run with REL = ABS = 10, which thins their breakpoints. On the T
element the default of 1 drove the step to 1e-24 s once the line settled (buf_8 at 827 ohm and 100 ps,
maximum steps of 0.25 and 0.5 ps). At 10 the same deck ran at eight maximum steps from 0.1 to 1.5 ps and
at 300, 827 and 1500 ohm, and at 1 ps and 827 ohm, where the default also finished, the two runs differ
by at most 0.8 mV. On LTRA the default stopped buf_8's deck at 661 ohm, 50 ps and 2 mm with a step of
3e-24 s at the stop time, 74 TD from zero, in the libngspice session. With 10 it finished, and its
delay moved by 0.01 ps. The maximum step is 1/20 of the lesser of the input ramp and T0 (of the ramp
alone on an RC ladder), with a floor of 0.2 ps.

The deck includes a copy of the extracted netlist (``line/decks.split_supply_netlist``) in which the
output stage's pull-up reaches VPWR through a 0 V source VPU and its pull-down reaches VGND through VPD.
Each cell and topology runs in a worker process of its own, because a second circuit in one libngspice
loads slower.

Measuring a line run
--------------------

The figures of one output edge come from ``line/figures.py``. The window of an edge starts at its
input edge and ends when both line ends have stayed within 1 % of VDD of their final values for the
rest of the run. The hold after each edge is 12 round trips of 2·T0 for the staircase, six time
constants T0/lambda of the least lambda for the final approach, twice the slew and 100 ps
(``line.command.hold``). Above matching the line rings down by the reflection (lambda - 1)/(lambda + 1)
a round trip, which needs ln(0.01)/ln((lambda - 1)/(lambda + 1)) round trips to come within 1 % of VDD.
That estimate passes the staircase's 12 round trips above lambda 5.3, and there the hold takes five
times the estimate in their place, because ngspice's rings on buf_8, inv_2 and clkinv_8 lasted 2.3 to
4.2 times the estimate (Results, section Ring settling above matching). A run whose line has
not settled before the next edge is run again with the hold doubled, up to three holds. A run that
fails names its cell, line, slew and receiver in words.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - tr
     - the full 0-100 % ramp at the output stage's gate, the 20-80 % time over 0.6, from the same run
       (pin A for inv_2, the inner net ``a_27_47_`` for buf_8)
   * - origin
     - the gate's 50 % time; the ramp starts tr/2 before it (t = 0 of eq. 13)
   * - staircase samples
     - the near end at origin + (2n+1)·T0 and the far end at origin + 2n·T0, n >= 1, the middles of their
       plateaus. The far end steps at the odd multiples of T0, so a sample there would sit on a step
   * - delay
     - the far end's 50 % time less the input pin's 50 % time
   * - far-end transition
     - from the first 20 % crossing to the first 80 % crossing
   * - overshoot
     - how far the node goes past its final rail
   * - plateau margin
     - the least distance from 50 % of the far-end plateaus up to the first one past 50 %; under 10 % of
       VDD the delay is flagged as ill-conditioned, because a small current error then moves the
       crossing by up to 2·T0
   * - I_sc, I_peak
     - the channel current that passes through both the pull-up and the pull-down, min(I_p, I_n) with
       each clipped at 0, and its largest value
   * - E_sc
     - VDD·∫I_sc over the window
   * - E_dyn per cycle
     - VDD·∫I_p over the rising output's window, less that edge's E_sc

The channel currents are the devices' drain currents (``@m...[id]`` of every finger of the output
stage). BSIM4 reports them without their direction, so each is signed by the output against its rail:
the pull-up conducts from VPWR while the output is below VDD, and backwards above it. The 0 V sources'
currents are the terminal currents, which also carry the gate's coupling into the sources. At tt the
coupling outweighs the rail-to-rail current by far: inv_2 at lambda-n 1 with a 20 ps input takes
-3.4 fJ from VPWR through VPU over its falling edge, and 6e-5 fJ passes through both devices. The
terminal energies are printed beside E_sc as ``pull-up's VDD x charge from VPWR (VPU)`` on a falling
output and ``pull-down's VDD x charge into VGND (VPD)`` on a rising one, with a line under the table that
says why they are negative, and E_sc is taken from the channel currents.

A stacked pull-up or pull-down (nand2_4's nfets, both networks of ebufn_2) has fingers on its rail and
fingers on the output, with a stack node between them. Each finger is signed by the ends of its own
channel, the stack node against the rail or the output against the stack node. The held fingers carry
the stack node's charge besides the current that passes through, so the current through a stacked
network is the channel current of the fingers that the swept gate switches, as the channel current of
an inverter's device is, and I_sc is the lesser of the two networks' through currents. I_p of E_dyn
stays the current of the fingers on the rail. The own solver and the playback hold the stack node at
rest inside the stage's tables, so their currents are the same at every finger.

The choice was made on runs of ``usher-wave line`` on working trees before commit c7a751b, while the
stacked networks were built (nand2_4, Z0 1200 ohm, TD 50 ps, slew 40 ps, and Z0 496.1 ohm, TD 50 ps,
slew 1500 ps). The slow case is nand2_4.A.rise.slow1500.0.3.td50 of the slow bench. On a fast input from A, the rail fingers alone
give the rising output an E_sc of 1.3 fJ, nearly all of it the stack node's coupling to the output
discharged through the B nfets, against 1e-7 fJ through the switched fingers. On a slow input from A
(1500 ps), the lesser of the rail and output fingers gives 1.82 fJ, because A's gate coupling pulls
charge out of the stack node, and the switched fingers give 2.91 fJ against the solver's 3.04 fJ.

Closed forms at a measured gate ramp
------------------------------------

``line/closed_forms.py`` evaluates the paper at the run's own tr and origin, with the edge's driver
(pull-up on a rising output) and short-circuiting device (the other) from ``build/drivers``.

* The launched wave is eq. 1, P(t) = Z0·I_sat(k·t) with k = VDD/tr (eq. 13), while it leaves the
  driver V_dsat of headroom. Beyond that it is eq. 24 solved in the linear region,
  V = VDD·Z0·I_sat / (V_dsat + Z0·I_sat). At full drive this is V_initial.
* The near end is eq. 4, and the far end is twice each launched wave one T0 later, passed through the
  receiver capacitance as a first-order lag of Z0·C_rx (eq. 25). Past the first 2·T0 they hold only
  while the near end leaves the driver V_dsat of headroom, so later samples are left empty.
* The far end's overshoot is that of its first plateau, 2·V_initial - VDD where it is positive (the
  appendix: the far end settles at twice V_initial). A later plateau past the rail needs the driver in
  its linear region, which the closed forms leave out.
* The staircase at (2n+1)·T0 is eq. 5, and eq. 6 sampled at those times (eq. 7) gives the same values.
* The regime is 'line' while tr < 2·T0 and 'capacitance' otherwise (section II).
* The short-circuit current is eq. 16 until it meets eq. 14, and eq. 14 after. The copy of the paper
  is partly unreadable at eq. 15 and 16; they are read here as the driver's saturation current shared
  between Z0 and the short-circuiting device's linear conductance, which is what eq. 12 gives with C0
  left out. I_peak is where eq. 14 and 16 meet.
* E_sc is the triangle of eq. 19 on I_peak, with Kc calibrated per cell and edge by an ngspice run at
  lambda = 1 with the same slew and T0.
* K(lambda) = I_peak / W (eq. 20), W the drawn width of the short-circuiting device. The cells are drawn
  at fixed widths, so lambda is swept through Z0, where the paper swept Wp at a fixed Z0.
* E_dyn per cycle is eq. 10 with C = T0/Z0 plus the receiver capacitance. The measured value also
  holds the cell's own output capacitance, which eq. 10 leaves out.
* The ratio is (E_sc,rise + E_sc,fall) / E_dyn per cycle, eq. 21 over eq. 22 for a gate whose edges
  differ. Eq. 21 in the copy lacks tr and Kc; eq. 23 puts them back. ``paper.ratio_eq23`` is the
  paper's symmetric form.

The paper states where its closed forms hold, and ``line`` prints a line under an edge's table where it
uses one outside that range (``closed_forms.range_remarks``). Section II assumes a ramp tr below 2·T0,
which every closed form but eq. 10 takes. Section III-B chooses 0.3 < lambda < 1.6 as the range of
interest for eq. 14 to 20, and its Table I and Fig. 8 reach 0.4 to 1.8. The ratio carries the remark
when either edge's lambda lies outside. The constants are ``paper.RAMP_LIMIT_T0``,
``paper.LAMBDA_OF_INTEREST`` and ``paper.LAMBDA_SIMULATED``.

``usher-wave line`` prints both columns side by side, with the own solver's column beside ngspice's and
the lumped T0/Z0 from ngspice last, and writes the waveforms with ``--csv`` and a plot with ``--plot``
under ``OUT/line``.

The own solver
--------------

The solver reads the deck that ngspice ran and simulates it again with each cell replaced by its fitted
driver. ``line`` runs it on the T line's deck of every point it prints, and ``line-checks`` on every
held-out case, in the same worker process as the ngspice session of that deck.

Driver tables
~~~~~~~~~~~~~

``usher-wave fit-driver`` also writes ``OUT/drivers/CORNER/CELL.PIN.tables.npz`` for each fitted pin,
from one deck that holds every channel-connected stage of the cell (``spice/tables_stages.sp``), each
stage with its own sources on gate, output and rails, and its held gates on sources at their levels.
A stage takes along the extracted capacitors at its stack nodes, which must end on the stage's own
terminals. Every other extracted capacitor stays out of the tables and is added by the solver as it
is. The deck runs in a fresh worker process, because a second circuit in one libngspice loads slower.

.. list-table::
   :header-rows: 1

   * - table
     - grid
     - from
   * - output current and the currents of VPWR, VGND, VPB and VNB
     - gate -0.25·VDD to 1.25·VDD in 61 points, output -0.5·VDD to 1.5·VDD in 81 points
     - one nested ``dc`` of the stage
   * - charge at gate, output, each rail and each held gate
     - gate 31 points and output 41 points over the same ranges
     - ``ac`` at 1 MHz at every bias, driven on the gate and then on the output
   * - each held gate's own capacitance
     - the four corners of gate and output at 0 and VDD, their mean
     - ``ac`` at 1 MHz driven on the held gate

The output runs past both rails because an overdriven line takes the near end there, and the gate
because the output's swing couples back into an inner gate. A charge is the integral of its row of the
capacitance matrix, -Im(I)/ω, taken as the mean of two paths over the grid (gate first, and output
first). The two paths differ by at most 0.65 fC on inv_2 and 1.2 and 2.7 fC on buf_8's two stages, out of
swings of 10 to 14 fC at the output, most of it where the output is past a rail by more than 0.5 V. The
file is used again while its key, the hash of the deck, the netlist, the grids and ``driver/tables.py``,
matches.

Every table is a SciPy bicubic spline (``RectBivariateSpline``, s = 0), kept as one polynomial per grid
cell (``tables.SplineStack``) so that the five currents or six charges of a stage and their derivatives
come from one lookup. A stage raises when its gate or output leaves the swept range, at any Newton
iterate, and nothing clamps. ``solver/drivers.CellDriver`` puts the stages of an X line together with the
extracted capacitors of the cell. Its inner nets are named INSTANCE.NET as in ngspice, and its monitors
are the output stage's channel currents from VPWR and into VGND. A stack node is not one of its nodes,
because the stage's tables hold it at rest. A held gate takes its charge from the tables and its own
capacitance as a fixed capacitor to ground. At every accepted time point a held gate must lie within
10 % of VDD of its level, or the run fails with the node and its voltage, because the tables no longer
describe the stage there. In the line decks the cell's held inputs are DC sources, and ebufn_2's
``a_214_47_`` is driven by the TE_B inverter, whose gate is one of them.

Deck reader
~~~~~~~~~~~

``solver/deck.py`` reads R, C, L, V (DC, PULSE, PWL), T (Z0, TD), O with an LTRA model of R = G = 0 (L, C
and LEN), X of a cell with tables, ``.param`` with brace expressions, ``.ic``, and the ``.lib``,
``.include``, ``.temp``, ``.option`` and ``.save`` lines that ngspice needs. Any other line is an error
that names its line number, and so is a value it cannot read. Parameters are overridden as
``alterparam`` does, with the point's values. Continuation lines, comments and tokens are read in
``solver/statements.py``, numbers and brace expressions in ``solver/expressions.py``, and ``.param``
definitions with their overrides in ``solver/parameters.py``.

Transient
~~~~~~~~~

``solver/mna.py`` is modified nodal analysis with Newton on the drivers and trapezoidal integration of
every charge. The grid step is h = T0 / ceil(T0 / h_max) with h_max one fiftieth of the input ramp, so
the line's history falls on the time grid. A grid step that moves any node of a driver by more than 50 mV
is taken again in parts, down to h/1024, and the parts grow back by at most a factor of 2 a step. The
input ramp moves 36 mV a grid step, so the ramp alone splits no step. A two-stage cell's inner node
switches several times faster than its input: at a 1.5 ns input buf_8's output stage conducts through
both devices for about 75 ps, one or two grid steps of 50 ps, and sampled on that grid its E_sc came out
86 % high (Results, section Slow inputs and low lambda). A line's history between grid points is
taken linearly from the points on either side, parts included. Every part and every retried part counts
against the limit of 1,000,000 steps. The operating point takes capacitors open, inductors shorted and
each line as a through connection.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - Newton: voltage change and KCL residual
     - 1e-6 V and 1e-9 A, at most 100 iterations, then an error naming the time and the node
   * - damping
     - the whole step is scaled so that no node moves more than 0.2 V
   * - gmin from every node to ground
     - 1e-12 S
   * - ``.ic`` during the operating point
     - 1 S to the given voltage

Batches
~~~~~~~

``mna.transient_batch`` runs several decks of one circuit structure (one cell and line topology, the
values of Z0, TD, slew and ladder apart) as one array program. Each case keeps its own grid, parts and
grown steps, and so its own time. A round gives every running case its next step or part, and Newton
then iterates on the stack: one stacked ``np.linalg.solve`` an iteration, and one call of the driver's
``evaluate_batch`` over every case's port voltages. A case that has converged is held while the others
iterate. A case that fails (a Newton iterate outside its tables, no convergence, a singular matrix) gets
its SolverError, which names its deck, in its place, and the others go on. The cases are not put on a
common grid, because a case whose TD is not a whole number of the common step would take its line's
history by interpolation and give other figures than it gives alone. The batch therefore gives each
case what it gives alone (``test_solver_batch.py``, to 1e-9 relative). ``line`` and ``line-checks`` run
every point of a session (one cell and topology) as one batch (``line.solved.solve_session``).

Growing step
~~~~~~~~~~~~

In ``line`` and ``line-checks`` the step grows where nothing moves. The grid count over the shortest TD is
then taken up to the next whole number whose only prime factors are 2 and 3 (34 becomes 36), so that TD
has many divisors. After a full grid step, the next step spans the next whole divisor of that count in
grid steps (decks without a line double up to 64). The step grows only when all of these hold:

- the sources hold their level over the whole step;
- every line brings no wave over it, that is, its incoming history moves by less than the quiet limit;
- no node moved in the last step by more than 1e-4 of the largest source level for each grid step it
  spanned.

A grown step that moves a driver's node by more than 50 mV is taken again at the grid step. The grid
points that a grown step passes over get each line's ports by linear interpolation between its two
ends (``_Record.fill``), so that a later history lookup falls between points that were taken. The
halving test holds at the largest grown step: on a diode into a 50 ps line, a grid of 1.39 ps and steps
grown to 9 times that, halving the grid moves the far-end delay by less than 0.1 ps.

The lossless line is Branin's method of characteristics (``solver/line.py``): each port is Z0 behind a
source taken from the other port one T0 earlier, v_a − Z0·i_a = v_b(t − T0) + Z0·i_b(t − T0). The open
far end reflects with no special code. An LTRA line gets Z0 = sqrt(L/C) and T0 = sqrt(L·C)·len from
``line.characteristic``. A second line whose TD is not a whole number of steps takes its history by
linear interpolation.

The solver's figures are measured by the same ``line/figures.py`` functions as ngspice's, each on its own
run, over the window of section `Measuring a line run`_. The staircase is sampled at ngspice's sample
times after the solver's own gate 50 % time. The terminal energies add the displacement current of the
output stage's charge at each rail to its channel current.

Ladders
~~~~~~~

An RC or RLC ladder stands for a line of length len with resistance, inductance and capacitance per
millimetre. It is N pi sections (``line/decks.ladder_lines``): each section a series R (and L) of 1/N of
the line's, with half of its capacitance at either end, so that the halves of neighbouring sections add
up to C/N at the inner nodes and C/(2N) at the two ends. The nodes run from the output pin through
W1 to W(N-1) to FAR, where the receiver sits. N is written into the deck when it is rendered, with
``.param sections`` beside it, because ``alterparam`` can change a value but not the count of elements,
so each session holds one N and points of other counts go to sessions of their own. N is a whole number
from 1 to 200. The per-section values are ``.param`` expressions over the point's values, which the
solver's deck reader evaluates as ngspice does, so the solver needs no ladder element of its own: the
ladder is R, L and C in its MNA.

An RLC ladder has the T0 = sqrt(L·C)·len and Z0 = sqrt(L/C) of the lossless line of the same L and C,
which set its staircase sample times and lambda. An RC ladder has neither, so its runs have no staircase
and its step follows the input ramp alone. The hold after each edge covers six time constants of the
driver's matched Z0 plus the ladder's resistance charging the whole capacitance, and on an RLC ladder
also the hold of the lossless line of the same L and C (section `Measuring a line run`_).

The section count bounds how close an RLC ladder comes to the line. A section's LC has a cut-off of
N/(π·T0), so a ramp of tr is passed without ringing once N is well above T0/tr. At 100 sections a 50 ohm,
100 ps ladder driven through 50 ohm steps its near end to the lossless line's VDD/2 within 2 %
(``tests/test_solver_ladder.py``). The held-out cases use 24 sections, and the RC cases 8 to 16.

The fitted driver played back
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``driver/playback.py`` writes the fitted driver as a subcircuit with the cell's name and ports
(``OUT/playback/CORNER/CELL.spice``), which ngspice runs in place of the transistor netlist on the same
line or ladder deck. The solver against the playback then shows the solver's own numerics, and the
playback against the transistors the fitted driver's error.

Each stage is a subcircuit of XSPICE ``table2d`` elements on its gate and output voltages. A conduction
current is one element from its terminal to ground, its sign as in the solver. A charge is one element
whose output is a voltage, the charge in fC, on a node of its own; an E source copies it onto 1 fF
through a 0 V source, and an F source mirrors that current, dQ/dt, into the terminal, so that ngspice
integrates the charge by its own method. The cell's subcircuit puts the stages on the cell's nets,
with the extracted capacitors as they are. The output stage reaches VPWR through VPU (all its current at
VPWR) and VPUC within it (the channel alone), and VGND through VPD and VPDC, so that a run gives the same
terminal and channel currents as the transistor deck.

``table2d`` interpolates values bilinearly and takes derivatives by ENO, so every spline is resampled
at 6 points an interval of its grid (361 by 481 points for the I-V tables). The largest bilinear error
at the refined cells' centres is written in the file's comment. At 6 it lies below the fit's I-V residual
for every current of both cells, the residual being the largest spline error against one more ``dc`` of
each stage on the midpoints of its I-V grid (``tables.iv_residual_a``). At 5 buf_8's first-stage body
current does not. A point outside a table leaves ``table2d``'s output where it was, so every element runs
with verbose = 1 and the session fails a run that prints "exceeds table limits". Any XSPICE element sets
ngspice's trtol to 1 for the whole deck, which the playback runs accept.

Held-out cases and the accuracy gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/cases/line_checks.csv`` holds 27 cases, written by ``tools/line_cases.py`` from ngspice runs
alone: 19 on the T line and 8 on ladders, both cells and both edges, none at the slew of 60 ps or the
lambda = 1 of the Kc calibration. The T cases reach lambda 0.62 to 1.6, TD 20 to 80 ps and slews of 25
to 75 ps. From a fixed list of candidates the tool keeps, for each cell and edge, up to three
under-matched and two overdriven ones whose ngspice plateaus of the case's edge all lie at least 10 % of
VDD from 50 %. A plateau is a sample at (2n+1)·T0 (near end) or 2n·T0 (far end) after the gate's 50 %
time, each list counted up to its first sample past 50 %. No candidate below lambda = 0.62 kept that
margin, so the cases from lambda 0.3 to 0.6 form a bench of their own (section `Low lambda and slow
inputs`_).

The ladders are 2 mm long. Each cell and edge has one RC case, whose resistance is 0.8 to 2.5 times the
edge's matched Z0 and whose capacitance is that of a 35 to 80 ps line at that Z0, in 8 to 16 sections.
It has one RLC case of 24 sections, the first of a fixed list (lambda, then TD and slew, then R of 0.3
or 0.6 times its Z0) whose plateaus keep the same 10 % margin. The RC cases have no plateaus and are kept
as chosen.

``usher-wave line-checks CASES...`` runs ngspice and the solver on every case, one ngspice session per cell,
topology and section count, and prints each figure as its worst over the cases, with the case that set
it. With ``--playback`` it runs every deck a third time, in ngspice on the playback.

.. list-table::
   :header-rows: 1

   * - figure
     - per case
     - bound
   * - ``delay_error_over_bound``
     - far-end 50 % delay from the input's 50 %
     - 5 % of ngspice's delay or 2 ps, whichever is larger
   * - ``esc_error_over_bound``
     - E_sc of the case's edge
     - 5 % or 0.5 fJ, whichever is larger
   * - ``edyn_error_over_bound``
     - E_dyn per cycle, from the run's rising output
     - 5 % or 0.5 fJ, whichever is larger
   * - ``staircase_error_over_bound``
     - largest near-end or far-end difference at the sample times (T and RLC cases)
     - 5 % of VDD, half the plateau margin
   * - ``far_end_crossed``
     - 1 when the solver's far end crosses 50 %
     - at least 1
   * - ``plateau_margin_pct_vdd``
     - ngspice's least plateau margin
     - at least 10 % of VDD
   * - ``plateau_margin_drift_pct_vdd``
     - ngspice's margin against the one recorded with the case
     - at most 1 % of VDD
   * - ``playback_delay_error_over_bound``
     - far-end delay and 20-80 % transition of the playback against the transistors
     - 5 % or 2 ps, whichever is larger
   * - ``playback_energy_error_over_bound``
     - E_sc and E_dyn per cycle of the playback against the transistors
     - 5 % or 0.5 fJ, whichever is larger
   * - ``solver_playback_delay_error_over_bound``
     - far-end delay and 20-80 % transition of the solver against the playback
     - 5 % or 2 ps, whichever is larger
   * - ``solver_playback_energy_error_over_bound``
     - E_sc and E_dyn per cycle of the solver against the playback
     - 5 % or 0.5 fJ, whichever is larger

The error figures are ratios, so a row holds at most 1. Where the solver's line does not settle or its
far end does not cross (a planted fault), ``figures.unsettled_figures`` gives the staircase and the
energies over the whole half period, and the delay is left out, which fails its row. Each figure is a
``[[spec]]`` row of ``signoff/usher-wave.toml`` over the ``[[bench]]`` ``line_checks``, which runs with
``--playback``. The report closes with the wall times of the ngspice and solver runs summed by topology,
each deck once and the model loads apart, as the solver's benchmark. Two small benches
of one case each, ``line_fault_t`` (a T deck) and ``line_fault_ltra`` (an LTRA deck given by L, C and the
length), carry the rows that the two line faults must fail: ``tests/faults/open-end-no-reflection.patch``
(the far end absorbs) and ``tests/faults/z0-sqrt-c-over-l.patch`` (Z0 from sqrt(C/L)).

Every report also prints ``esc_relative_error_pct``, the solver's largest relative E_sc error over the
cases whose ngspice E_sc is at least 0.1 fJ, with its case. No row judges it. Below that energy a
relative error says little, and above it the E_sc bound is still the 0.5 fJ floor up to 10 fJ.

Low lambda and slow inputs
~~~~~~~~~~~~~~~~~~~~~~~~~~

``line-checks --rules`` names the bench whose rules apply to the case file. The main bench's rules
(``main``) are those of the table above. Two more benches judge delay, E_sc and E_dyn by the same bounds.

.. list-table::
   :header-rows: 1

   * - rules
     - cases
     - staircase bound
     - least plateau margin
     - further figure
   * - ``main``
     - ``tests/cases/line_checks.csv``
     - 5 % of VDD
     - 10 % of VDD
     -
   * - ``low-lambda``
     - ``tests/cases/line_checks_low_lambda.csv``, lambda 0.3 to 0.6
     - 2 % of VDD
     - 4 % of VDD
     -
   * - ``slow``
     - ``tests/cases/line_checks_slow.csv``, no margin recorded
     - none
     - none
     - ``gate_tr_over_2t0``, at least 1

Below lambda 0.6 the staircase steps by less than 20 % of VDD, so a plateau 10 % of VDD from 50 % is
rare. The low-lambda bench asks for 4 % and holds the staircase to half of that, 2 % of VDD, so that a
staircase error within the bound cannot move the far end's crossing to another plateau. A case whose
lambda lies outside 0.3 to 0.6 is refused when the file is read.

Where the full ramp at the switching gate is longer than 2·T0, the line acts as its total capacitance and
has no plateaus. The slow bench takes such cases, with input slews up to the header's
default_max_transition of 1.5 ns. Its cases record no margin and have no staircase row.
``gate_tr_over_2t0`` is ngspice's 0-100 % ramp at the switching gate over 2·T0, least over the cases,
which keeps the cases slow. E_sc grows with the input slew where the output stage's gate is the input
pin, so inv_2's slow cases carry 0.8 to 1.6 fJ, above the 0.5 fJ floor of the E_sc bound. There a
short-circuit model wrong by a factor of 2 fails the row, which the fault
``tests/faults/solver-esc-doubled.patch`` shows: it adds the current through both devices once more to
the solver's channel currents in ``line/solved.py`` and must fail ``slow_esc``. A patch in
``line/figures.py`` would double ngspice's E_sc as well, and the bench would not see it.

``tools/line_cases.py --bench low-lambda`` tries lambda 0.3, 0.36, 0.45, 0.52 and 0.6, each with five TD
and slew pairs from 20 to 80 ps and 25 to 75 ps, and keeps up to three cases a cell and edge, one a
lambda, whose ngspice plateaus keep 4 % of VDD. ``--bench slow`` tries seven points of lambda 0.25 to
1.3, TD 10 to 50 ps and slews of 700 to 1500 ps and keeps the first two a cell and edge whose ngspice
ramp at the gate is at least 1.5 times 2·T0. Both run ngspice alone.

Count limits
~~~~~~~~~~~~

A run is refused before any simulation when it would take more than 1,000,000 time points of ngspice
(its maximum step over the stop time) or steps of the solver. The count is taken at the first hold
before any run, and again before each doubled hold. ``line`` names the flag's value and its unit in
the message, since a bare ``--td 40`` is 40 s, and ``line-checks`` names the case. Where the hold is
set by a ring or by a slow approach, the message also names the lambda and the settle time, so a Z0 of
1e6 ohm on buf_8 is refused before any run (Results, section Ring settling above matching), where the
fourth review saw ngspice run for 17 to 27 s and then fail.
The fit's record and its tables are read and checked, cell, corner and stages against the netlist,
before the first run, and nothing is written until every input has passed. The hold grows with
TD and with 1/lambda, so at a 20 ps input the largest TD that ``line`` accepts runs from 0.79 ns (inv_2
at 50 ohm) to 12.6 ns (buf_8 at 2000 ohm), by the fits that ``fit-driver`` writes at commit 9d54020.

The report
----------

``usher-wave report --corner tt`` runs every built cell at an input slew of 60 ps (tr = 100 ps at
inv_2's gate, as in the paper's figure 8), T0 = 100 ps and a 2 fF receiver. Each edge is swept over
lambda = 0.4 to 1.8 in steps of 0.2 through Z0 = lambda·VDD / (2·I_final), and the T line and the lumped
T0/Z0 are compared at lambda = 1 over T0 = 10 to 200 ps. It writes ``OUT/report/CORNER/report.txt``,
``report.json`` and four PNG plots. Table I of the paper comes from ``paper_table1.csv``, which
``tools/paper_table1.py`` copies from the recovered text of the paper. Where that copy's printed error
differs from the one recomputed from its two columns, both are printed.

Equations, functions and tests
------------------------------

Every closed form of the paper is one function of ``paper.py``, named by its equation number.

.. list-table::
   :header-rows: 1
   :widths: 10 22 30 38

   * - paper
     - figure
     - function
     - test
   * - eq. 1
     - launched wave P(t)
     - ``paper.initial_pulse_eq1``, ``paper.launched_wave``
     - ``test_paper.py::test_launched_wave_eq1_and_the_matching_condition_by_hand``,
       ``test_paper.py::test_near_and_far_end_of_a_step_pulse``
   * - eq. 2
     - I_sat, the fit
     - ``paper.i_sat_eq2``, ``alpha_power.fit_edge``
     - ``test_paper.py::test_saturation_current_and_final_current_by_hand``,
       ``test_driver.py::test_fit_recovers_known_parameters_on_either_drive_order``
   * - eq. 3
     - I_final
     - ``paper.i_final_eq3``
     - ``test_paper.py::test_saturation_current_and_final_current_by_hand``,
       ``test_driver.py::test_inv_2_dc_sweep_fit_against_a_plain_op``
   * - eq. 4
     - near-end staircase
     - ``paper.near_end_eq4``, ``paper.far_end_open``
     - ``test_paper.py::test_near_and_far_end_of_a_step_pulse``
   * - eq. 5
     - plateau (2n+1)·Z0·I_final
     - ``paper.plateau_eq5``, ``paper.saturated_plateaus``
     - ``test_paper.py::test_staircase_of_an_ideal_source_against_ngspice`` (an ideal current source on
       ngspice's T line, within 0.2 %), ``test_paper.py::test_saturated_plateaus_stop_at_the_drivers_headroom``
   * - eq. 6, 7
     - lumped T0/Z0 and its samples
     - ``paper.lumped_eq6``, ``paper.lumped_sample_eq7``
     - ``test_paper.py::test_plateaus_and_the_lumped_samples_by_hand``, ``test_paper.py::test_launched_wave_eq1_and_the_matching_condition_by_hand``
   * - section II
     - regime
     - ``paper.regime``
     - ``test_paper.py::test_regime_changes_at_twice_the_line_delay``
   * - eq. 8 to 10
     - E_dyn per cycle
     - ``paper.energy_dynamic_eq10``
     - ``test_paper.py::test_dynamic_energy_by_hand``,
       ``test_line_cli.py::test_line_on_inv_2_at_lambda_n_1_by_hand``
   * - eq. 11, 22
     - P_dyn
     - ``paper.power_dynamic_eq11``, ``paper.power_dynamic_eq22``
     - ``test_paper.py::test_power_ratio_by_hand_and_from_the_two_powers``, ``test_paper.py::test_launched_wave_eq1_and_the_matching_condition_by_hand``
   * - eq. 13
     - input ramp k
     - ``paper.ramp_slope_eq13``
     - ``test_paper.py::test_peak_short_circuit_where_eq_14_meets_eq_16``
   * - eq. 14
     - I_sc, saturated
     - ``paper.short_circuit_saturated_eq14``
     - ``test_paper.py::test_peak_short_circuit_where_eq_14_meets_eq_16``
   * - eq. 15, 16
     - output and I_sc, linear
     - ``paper.output_eq15``, ``paper.short_circuit_linear_eq16``, ``paper.linear_conductance``
     - ``test_paper.py::test_peak_short_circuit_where_eq_14_meets_eq_16``,
       ``test_paper.py::test_peak_short_circuit_is_the_peak_at_a_small_lambda``, ``test_paper.py::test_launched_wave_eq1_and_the_matching_condition_by_hand``
   * - eq. 14 = 16
     - I_peak
     - ``paper.peak_short_circuit``, ``paper.short_circuit_window``
     - the two above, ``test_paper.py::test_short_circuit_window_needs_the_thresholds_below_vdd``
   * - eq. 17, 31, 32
     - lambda-p, lambda-n
     - ``paper.matching_factor_eq17``, ``line.closed_forms.matching``
     - ``test_paper.py::test_lambda_p_and_lambda_n_swap_with_the_devices``,
       ``test_driver.py::test_lambda_p_and_lambda_n_are_kept_apart_in_both_orders``
   * - eq. 18, 19
     - E_sc triangle, Kc
     - ``paper.energy_from_area_eq18``, ``paper.energy_triangle_eq19``, ``paper.correction_factor_eq19``
     - ``test_paper.py::test_short_circuit_triangle_and_its_correction_factor_by_hand``,
       ``test_paper.py::test_triangle_needs_a_swing_above_both_thresholds``, ``test_paper.py::test_launched_wave_eq1_and_the_matching_condition_by_hand``
   * - eq. 20
     - K(lambda)
     - ``paper.k_factor_eq20``
     - ``test_paper.py::test_short_circuit_triangle_and_its_correction_factor_by_hand``
   * - eq. 21 to 23
     - P_sc / P_dyn
     - ``paper.power_short_circuit_eq21``, ``paper.ratio_eq23``, ``paper.ratio_energies``
     - ``test_paper.py::test_power_ratio_by_hand_and_from_the_two_powers``,
       ``test_paper.py::test_energy_ratio_takes_both_edges_in_either_order``
   * - eq. 24
     - V_initial
     - ``paper.initial_step_eq24``
     - ``test_paper.py::test_initial_step_in_and_past_saturation``,
       ``test_paper.py::test_the_far_end_overshoots_only_past_lambda_1``
   * - eq. 25
     - receiver charge
     - ``paper.receiver_eq25``, ``paper.receiver_filter``
     - ``test_paper.py::test_receiver_charge_and_its_filter``
   * - eq. 26
     - matching condition, matched Z0
     - ``paper.matching_eq26``, ``paper.matched_z0_ohm``, ``paper.z0_for_lambda``
     - ``test_paper.py::test_launched_wave_eq1_and_the_matching_condition_by_hand``, ``test_paper.py::test_matching_factor_and_matched_width_are_inverses``
   * - eq. 27, 28
     - matched width
     - ``paper.matched_width_eq27_28``
     - ``test_paper.py::test_matching_factor_and_matched_width_are_inverses``
   * - eq. 26 to 28
     - S
     - ``alpha_power.s_per_width``
     - ``test_driver.py::test_lambda_matched_width_and_matched_z0_by_hand``

Eq. 12 is the output node's current law, which eq. 15 solves with C0 left out. Eq. 29 and 30 are not
readable in the copy of the paper.

The measurement of a line run is tested on waveforms worked by hand (``test_line_figures.py``), the
T line against the same line as LTRA in ngspice (``test_line_decks.py::test_ltra_line_against_the_t_line``),
and the ``line`` command on inv_2 against lambda and C·VDD² by hand
(``test_line_cli.py::test_line_on_inv_2_at_lambda_n_1_by_hand``). The ladders are tested in the solver
against the closed-form ramp response of one RC section and against the lossless line that 100 RLC
sections approach (``test_solver_ladder.py``). The playback is tested at one DC point per edge against
the transistor netlist within the fit's residual, on its charge path against the spline's capacitance,
and on its signs (``test_playback.py``), and its E_dyn per cycle on an overdriven line against ngspice on
the lumped T0/Z0 (``test_line_cli.py::test_edyn_per_cycle_of_an_overdriven_line_against_c_vdd2``).

NLDM points
-----------

Each arc is run in the deck template ``spice/cell_inputs.sp``: the cell at the header's conditions,
each input driven by a PULSE source of its own whose levels are the parameters ``<pin>_v0`` and
``<pin>_v1``, and the output loaded by a capacitance that hangs behind VQ, a 0 V source. The switching
input takes the library's ramp, which covers the full swing in slew x slew_derate_from_library over
the span of the slew thresholds (slew / 0.6 at tt). Every other input is held at the level of the arc's
side state, so one circuit serves every arc of a cell and each point only alters parameters.

One input pulse, rise then fall, gives both output edges of an arc at one (input_net_transition,
total_output_net_capacitance) point (``points.pulse_point``). For each edge the run yields:

- the delay from the header's input threshold to its output threshold;
- the transition between the slew thresholds, over slew_derate_from_library;
- the energy from VPWR and VPB over the edge's window;
- the charge through VQ, which is the charge delivered to the load;
- the charge over swing of the input source.

An edge's window starts at its input edge and ends when three things have settled: the input, within
1e-4·VDD of its rail, the output, within 1e-4·VDD of its rail, and the current from VPWR and VPB, within
1e-3 of its largest excursion from the current of the input state that the edge leaves, which an
operating point of that state gives (``points.edge_figures``). The supply current's band is a share of
its own excursion, which a slow edge makes small. At 1e-4, nand2_4's B->Y at 1.5 ns and 0.5 fF reached
it 21 ns after the ramp, on the slow tail of the current that follows Y's rise, and booked 0.51 fJ more
than at 1e-3 (Results, section Whole edges of internal power). Behind an inner stage, as in buf_8,
clkbuf_4 and ebufn_2, the output settles before a slow input ramp ends, while the first stage still
conducts and the input still couples into VPWR, so a window that ended with the output would leave that
energy out of one edge and book the charge it returns on the next.

The hold between the two edges is the ramp, plus 10 times the slowest expected output transition or,
where longer, 1.5 times what the nearest point already run took to settle after its ramp (scaled up
with the load), plus 100 ps (``grid.ArcRuns.guess``). If an edge has not settled within its hold, the
point is run again with both allowances tripled, up to 4 tries. The transient's maximum step is the
smaller of half the input ramp and 1/40 of the faster expected output transition, with a floor of
0.2 ps. If the run's faster edge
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

The work is handed out by (cell, arc), since one pulse gives both edges (``characterize.py``). Each job
runs in a worker process of its own, which loads one circuit and sets each point by ``alterparam``,
``reset`` and ``tran``. A second circuit loaded into one libngspice costs about 2.5 times the first, so
no process is reused. The jobs are handed out longest first, taken from the wall time of the same job
in the last record under the build folder, or from ``characterize.JOB_ESTIMATE_S`` when there is none.
The job of a cell's first arc also measures its leakage states, and for a three-state cell the output's
capacitance. Every run's own time and every model load stand in ``runs`` of
``build/characterization/CORNER/CELL.json``, and each job's wall time in its ``jobs``. Measured figures
are cached under a key of everything that decides them (``spice/cache.py``). The deck's own paths
enter the key by file name only, with the contents of every file it reaches, so that a copy of the
project in another folder finds its points.

Side states
-----------

Each arc names the level of every other input (``cells.Arc.side``). nand2_4's A->Y holds B at 1 and
its B->Y holds A at 1, which are the only states that let the output follow the pin. ebufn_2's A->Z
holds TE_B at 0. ``cells.check_celldef`` refuses, before any run, a side state that names no other
input, a level other than 0 or 1, an input left without a level, a combinational arc of a three-state
cell without the level that enables it, and a three-state arc from any pin but the enable.

An arc whose output never crosses its threshold within an edge's window fails at once with one line
(``points.NoEdgeError``), which names the output, its level and the input edge, and is not run again
with a longer window.

Input toggles that leave the output still are listed per cell (``cells.StillToggle``): nand2_4's A
with B at 0 and B with A at 0, and ebufn_2's A with TE_B at 1. Each is one pulse on the pin at every
slew of the arc's index, at 0.5 fF. Each window is twice the ramp plus 600 ps, and the output may move by
coupling, but not by half of VDD or more. ebufn_2's Z is held at 0 V through 1 ohm by a source during
its toggle, as another driver of its bus would hold it, because a floating Z follows A by 0.3 V at
0.5 fF.

Three-state arcs
----------------

ebufn_2 has a deck template of its own, ``spice/cell_three_state.sp``. Z starts at the parameter
``z_start_v`` by ``.ic``, and a resistor ``r_pull_ohm`` (1e15 ohm when not in use) ties Z's load node
to a PULSE source with levels ``pull_v0`` and ``pull_v1``. The A->Z arc runs with TE_B at 0 and Z
started at its driven level.

three_state_enable (TE_B->Z, negative_unate) is run as two pulses on TE_B per point
(``three_state.enable_point``), one with A at 1 and Z started at 0 V, one with A at 0 and Z started at
VDD, as signoff runs it. TE_B falls, which enables Z and gives cell_rise and rise_transition (A at 1)
or cell_fall and fall_transition (A at 0) by the same measurement as a combinational edge. TE_B then
rises and Z floats at its level, which gives the energy of the disable that follows. The arc is placed
and refined on its own grid like any other.

three_state_disable (TE_B->Z, positive_unate) is measured with Z driven against r_pull_ohm =
10 kohm to the opposite rail and the table load on Z (``three_state.disable_point``). Z's level before
TE_B moves is an operating point of the enabled cell against the pull resistor, which also starts the
transient (``three_state.held_level_v``): ebufn_2 holds Z at 0.25 V when driving low and at 1.03 V when
driving high. The delay runs from TE_B at 50 % to Z moving 10 % of VDD from that level. cell_rise holds
0->Z (Z low, pulled up) and cell_fall 1->Z (Z high, pulled down), as OpenSTA reads them. At slow inputs
Z moves before TE_B reaches 50 %, so the delays go negative (down to -0.79 ns for 1->Z at 1.5 ns). The
grid starts at 7 x 7 geometric points up to the max_capacitance of A->Z and grows by halving: while a
midpoint is off by more than half the arc bound, the axis with the larger error at the worst cell gains
that cell's midpoint, up to 10 points (``grid.characterize_disable``). The transitions are scalars: Z's
drift from its held level to the pull rail, between the slew thresholds taken as shares of that swing,
at the least slew and load. The Liberty file carries r_pull_ohm in a comment of the timing group.
signoff does not simulate three_state_disable, so ``usher-wave disable-check`` runs both edges at one
grid point in a deck and measurement of its own.

Z's capacitance is measured with the driver off (TE_B at 1) in every state of A: a source drives Z
through 1 ohm by the library's ramp at the grid's middle slew, and the charge through VQ over the swing
gives each state's rise and fall (``three_state.output_capacitance``). A at 1 loads Z more than A at 0.
``capacitance`` is the largest mean of a state's two edges, as an input pin's ``capacitance`` is the
mean of its two, and ``rise_capacitance`` and ``fall_capacitance`` are each the largest over the states
(``liberty.largest_capacitance``). The record keeps every state.

index_2 of a Liberty table is ``total_output_net_capacitance``, and OpenSTA adds the capacitance of every
pin on the net to it, Z's own included. ebufn_2's tables are therefore written on the whole net: each
entry of index_2 is the load that the point was run with plus Z's written capacitance, so the first
entry is 0.5 fF plus Z's capacitance, as in the kit's three-state timing tables (``liberty.indices``).
OpenSTA 3.1.0 times each edge at its own net load, so cell_rise and rise_transition add
``rise_capacitance`` and the fall tables ``fall_capacitance``. It looks both power edges up at the larger
of the two net loads and books the larger capacitance in its switching power, so rise_power and
fall_power add the larger of ``rise_capacitance`` and ``fall_capacitance``. This holds for A->Z,
three_state_enable and three_state_disable alike. max_capacitance is the run's limit plus the smaller of
the two, so that no table's index runs out below it.

``usher-wave dcalc-check`` holds the written ebufn_2 to ngspice through OpenSTA (``sta/dcalc_command.py``).
It writes a top-level netlist of one instance with A, TE_B and Z on ports, sets an input transition of
30 ps, and sets 1 fF and then 30 fF on the port Z. At each load ``report_dcalc`` gives the delay and slew
of A->Z on both edges and of the enable with Z rising and falling (``sta/dcalc_check.tcl``), and
``report_power -instances`` gives the internal and switching power with A at activity 0.2 and duty 0.5 on
a 10 ns clock and TE_B at activity 0 and duty 0 (``sta/dcalc_energy.tcl``). ``set_power_activity`` of A
is set again after each ``set_load``, because report_power keeps its last result until an activity
changes. TE_B is not held by ``set_case_analysis``, which leaves its duty at 0.5 in report_power, so
that A's toggle energy "when TE_B" would be booked in part. ngspice runs the extracted cell with the same capacitor on
Z and the library's ramp, in decks and measurements of their own. ``spice/dcalc_check.sp`` holds the four
edges as four instances, each enabled output started at the opposite rail by ``.ic``, and measures with
the library's thresholds. ``spice/dcalc_energy.sp`` drives A up and down once with TE_B at 0 and
integrates the currents of VPWR and VPB over the cycle, and the run fails unless Z stands within 1 % of
VDD of its rail before A falls and at the end. The leakage before the first edge over the same time
comes off. A delay or slew must be within 5 % or 2 ps
of ngspice and an energy per cycle within 5 % or 0.5 fJ, whichever is larger. The worst of the 16 delays
and slews and the worse of the two energies are signoff's rows ``three_state_dcalc`` and
``three_state_dcalc_energy``.

internal_power, pin capacitance and leakage
-------------------------------------------

internal_power follows the shipped header's convention, ``switching_power_split_model : "true"``
(``liberty.internal_energy_tables``). Each edge's entry is::

    E_supply - P_leak·t_window - ½·VDD·|Q_load|

where E_supply is the energy from VPWR and VPB over the edge's window, P_leak is the leakage of the
input state after the edge, t_window is the window, and Q_load is the charge through VQ. rise_power +
fall_power is therefore the internal energy of a cycle, and fall_power is negative at large loads, as
in the kit. ebufn_2's A->Z and enable entries also give up ½·C_Z·VDD², with C_Z the larger of Z's written
rise and fall capacitance, because OpenSTA books that capacitance as switching power. The load's share is taken from the charge delivered to the load, not from C·VDD², so that
a window ending just before the output has fully settled cancels instead of leaving a residue. The
unit is capacitive_load_unit x voltage_unit² (pJ for the sky130 headers), and voltage_unit must be 1V.

ebufn_2's enable arc gets two internal_power groups with related_pin TE_B, one with ``when : "A"`` and
one with ``when : "!A"``. With A at 1, rise_power is the enable (Z 0->1) and fall_power the disable
(1->Z) that follows it; with A at 0, fall_power is the enable and rise_power the disable. The enable
takes the entry above. Z does not switch on a disable, and OpenSTA books no switching energy for it, so
a disable's entry is E_supply - P_leak·t_window alone, over a window that runs to the next edge. The
enable pin couples Z by 7 to 10 mV there, about 1 fC at 135 fF, which no share is taken of. Each edge
takes the leakage of the state it leaves (TE_B at 0 after an enable, at 1 after a disable).

An input toggle that leaves the output still is written as internal_power on the input pin, with its
``when``, over input_transition_time alone (``power_lut_template usher_power_in_N``). Each entry is the
supply energy of the toggle less the leakage of the state it leaves over its window
(``liberty.toggle_energy``).

The kit books the same energy differently on nand2_4 and ebufn_2. Its pin A carries an internal_power
with no ``when``, which holds the input stage's energy for every toggle of A, and its arcs leave that
energy out. The project measures each arc's supply energy whole, input stage included, and writes pin
A's internal_power only for the toggles that leave the output still, with their ``when`` (``!B`` on
nand2_4, ``TE_B`` on ebufn_2). Arc against arc the project therefore reads higher than the kit: the
fourth review found +41 % on nand2_4 and +139 % on ebufn_2, and about +10 % and +4 % like against like,
at three kit grid points each. The comparison with the kit counts, in both libraries, an arc's
rise_power + fall_power plus the related pin's own internal_power whose ``when`` holds in the arc's side
state. The kit's pin A table has no ``when`` and is always counted. The project's ``!B`` does not hold
in A->Y, whose side state is B at 1, and is not counted. ebufn_2's A->Z and enable entries give up Z's
own share of C·VDD², so they read below the kit, whose entries lay within 3 % of the project's while the
project's still held that share. The kit indexes ebufn_2's internal_power from 0.5 fF and its timing from
Z's capacitance plus 0.5 fF, so the kit's power points under the project's first index are left out.

``usher-wave kit-power`` makes this comparison with the kit's shipped Liberty of the corner
(``compare.py``, which reads the internal_power groups through ``power_tables.py``, cell by cell, so
that the kit's 12 MB file reads in about 2 s). It takes every point of the kit's index of an arc that
lies inside the written tables on both axes, and counts and leaves out the others. Arcs are matched by
related_pin, output pin and ``when``. The side state is the arc's side levels in ``cells.py`` together
with the arc's own ``when``, so ebufn_2's TE_B arcs take A from their ``when``. The written value is
read by bilinear interpolation (a pin's table linearly), and the kit's at its grid point. Each
library's energy unit is capacitive_load_unit x voltage_unit², converted to fJ from its own header.
The error of a point is (own - kit) / max(\|kit\|, 1 fJ), and the figure held to 30 % is the median of
its magnitude over every compared point, so that a figure cannot meet its bound by being negative.

``usher-wave energy-check`` holds rise_power and fall_power to a deck and measurement of their own
(``energy_check.py``, ``spice/energy_check.sp``) at the cases of ``tests/cases/energy_check.csv``. They
are where an inner stage, a slow tail of the supply current or a disable sets the energy: the slowest
slew of buf_8, clkbuf_4 and ebufn_2 (A and both enables), nand2_4's B with A at 1 at 0.5 and 22.4 fF,
and ebufn_2's disables at 5 ps and its largest enable load. Each case pulses one pin
once with the library's ramp, holds the other inputs, and puts its load behind VQ. Each half runs from
one input edge to the next, which is twice the ramp plus 1 ns plus 8 times 10 kohm into the load and
10 fF.
Its reference is the energy from VPWR and VPB over the half, less VDD times the supply current at its
end over the half, less ½·C·VDD² of the net on a driven edge. The net is the load, and on ebufn_2 the
load plus Z's larger written capacitance, as in the written index. The entry is read at the case's slew
and net by bilinear interpolation. A run fails unless a driven output ends each half within 1 % of VDD
of its rail, a disabled one stays within 10 % of VDD of its level, and the supply current's change over
the last tenth of each hold, times VDD and the half, is below 0.05 fJ. Each entry must be within 5 % or
0.5 fJ of its reference, whichever is larger. The worst driven edge and the worse disable are signoff's
rows ``internal_power_edge`` and ``internal_power_disable``.

The pin capacitance is the input source's charge over swing, rise and fall apart, at the grid's middle
slew and its least load, from the first arc of the pin that has that input edge. TE_B's fall comes
from the enables and its rise from the disables that follow them. ``rise_capacitance`` and
``fall_capacitance`` hold the two, and ``capacitance`` their mean.

Leakage is an operating point at every state of the inputs, with the power from every source (VPWR,
VPB and the inputs). It is written as ``leakage_power`` per state with its ``when`` (``A&!B``), and
``cell_leakage_power`` is the mean over the states. Every deck includes the project's options line, so
leakage is measured at gmin = 1e-15.

STA and power
-------------

``usher-wave sta DESIGN`` maps a small design onto the written library with Yosys, writes the SPEF of
its long nets, and runs OpenSTA's ``report_power`` on it (``sta/command.py``). The design of the
project is ``tests/cases/designs/line_drivers``. Its logic core is a parity tree of eight bits and a
3-to-8 decode (``core.v``). The structural top (``top.v``) holds a keep instance of each line driver
(buf_8, clkbuf_4, clkinv_8), each driving a long net to an inverter, and two three-state outputs
written as ``assign bus_0 = bus_enable[0] ? bus_data[0] : 1'bz``. Each three-state output has one
driver, because Yosys's ``check`` warns of two drivers on one net. ``lines.csv`` gives each long net
its driver instance and cell, its receivers and its line, and ``inputs.csv`` each input port's
transition per edge, its activity and its duty.

.. list-table::
   :header-rows: 1

   * - net
     - driver
     - line
     - total capacitance
   * - ``line_buf8``
     - buf_8
     - T line, Z0 50 ohm, TD 40 ps
     - 800 fF
   * - ``line_clkbuf4``
     - clkbuf_4
     - LTRA line, 0.5 nH and 200 fF a mm, 2 mm (Z0 50 ohm, T0 20 ps)
     - 400 fF
   * - ``line_clkinv8``
     - clkinv_8
     - T line, Z0 30 ohm, TD 15 ps
     - 500 fF
   * - ``bus_0``
     - ebufn_2
     - RC ladder, 100 ohm and 200 fF a mm, 0.5 mm in 10 sections
     - 100 fF

The design follows the library as written, because a cell whose model misses is left out of it. The
flow defines ``HAS_<cell>`` for each cell of the library, ``HAS_TWO_INPUT_CELL`` when the library holds
a two-input cell other than a three-state one, and ``RECEIVER`` as the inverter of least input
capacitance. A line driver whose cell is not written becomes a wire, and its row of ``lines.csv`` is
left out with a message. With a two-input cell, ``abc -liberty`` maps the core. Without one, abc stops
("Library with only 2 cell classes cannot be used"), so the core becomes an inverter and a wire and
Yosys's inverter and buffer gates are techmapped onto the written inverter and buffer
(``sta/gates_map.v``).

The Yosys script (``sta/synth.ys``) reads the design with ``read_slang``, because ``read_verilog`` warns
of limited three-state support at every ``1'bz``. ``tribuf`` runs before ``synth``, which would fold the
three-state assign into a wire, and a techmap turns ``$_TBUF_`` into ebufn_2 with ``TE_B`` the inverted
enable (``sta/tbuf_map.v``). abc runs its default script less ``scorr`` and ``dretime``
(``sta/abc.script``), because the design has no flop and ``scorr`` warns of a combinational network.
``autoname`` names each three-state driver after the net it drives, which is how ``lines.csv`` names it.
``stat -liberty`` must count every cell of the library at least once and no other cell, and the mapped
netlist must hold the same counts. The command fails on the first line of Yosys's log or of OpenSTA's
output that speaks of a warning or an error, and names the log and the line.

The SPEF (``sta/spef.py``) gives an LC net (T or LTRA) its total capacitance T0/Z0, the paper's rule
of section II for the driver's NLDM lookup, as one capacitor at the driver pin. The receiver pins'
``capacitance`` from the written Liberty is added to it, because OpenSTA adds no pin capacitance of a
receiver that no resistor reaches. An RC net is its ladder of equal sections from the driver pin to
the receiver pin, half a section's capacitance at either end, and OpenSTA adds the pins' own
capacitance (the receiver's, and ebufn_2's Z). Every row is checked against the mapped netlist first
(the driver's cell, and the driver and each receiver on the net).

``sta/power.tcl`` reads the written library alone, the mapped netlist and the SPEF, sets a 10 ns clock
with no port, the input transitions and activities of ``inputs.csv``, and runs ``report_power``,
``report_power -instances`` over every instance and ``report_dcalc`` on each line driver's arc. An
activity a of an input port toggles it a times a clock period, so a driver that it feeds switches
a / 10 ns times a second. The enables of the three-state outputs have activity 0 and duty 1, so each
ebufn_2 switches from A alone, as in its line deck.

One instance's internal power is worked from its tables (``power.hand_internal_w``): the first line
driver's rise_power at the slew and load that ``report_dcalc`` shows for its rising output, plus its
fall_power at those of its falling output, once a cycle. It must agree with ``report_power`` within
0.1 %, and the same sum with the two edges' points swapped must differ from it by more than twice
that. buf_8's input rises in 20 ps and falls in 300 ps in ``inputs.csv``, so the swap shows.

Each line driver's internal plus switching power in ``report_power`` is then turned into an energy per
cycle (divided by half its toggle rate) and put beside ngspice's energy per cycle on its own line
(``sta/net_energy.py`` and the deck ``sta/net_energy.sp``). The deck holds the driver's extracted
netlist with its other inputs at their arc's side levels (ebufn_2's TE_B at 0), the net's T element,
LTRA line given by L and C per length, or RC ladder, an open far end with the receivers' capacitance
from the written Liberty, and an input that rises and falls once at the slews of ``inputs.csv``. Each
edge is held until both line ends are within 1 % of VDD of the rail in the first half of its window,
doubling the hold up to eight times, because charge still arriving at 1 % of VDD would leave up to 1 %
of C·VDD² out. The energy is VDD times the charge out of VPWR and VPB over the whole cycle, less the
leakage of each input state (an operating point each) over its time. The regime of each edge is the
paper's rule of section II on the full ramp at the output stage's gate: the line while it is shorter
than 2·T0, the total capacitance above. The comparison is reported and never gated.

Parts not built yet
-------------------

The rest of the method is not built. Each part stands as a row of ``signoff/pending``:

.. list-table::
   :header-rows: 1

   * - part
     - row
   * - the own solver's model of a stacked output stage whose stack node moves during the edge: nand2_4
       from B on both edges and ebufn_2's rising output, whose cases are run apart and never judged
     - ``usher_wave:line:sky130_fd_sc_hd__nand2_4/B/rise``, ``usher_wave:line:sky130_fd_sc_hd__nand2_4/B/fall``,
       ``usher_wave:line:sky130_fd_sc_hd__ebufn_2/A/rise``
   * - the SDF of the long nets from the own solver, each LC receiver's far-end transition, and whole
       timed paths against ngspice
     - ``usher_wave:sta:sdf-writer``, ``usher_wave:sta:lc-receiver-transition``, ``usher_wave:sta:timed-paths``
