Second review of the plan: the three cases in ngspice
=====================================================

The second review of the plan ("usher-wave: architecture") raised three cases from reading alone. Each
was run here as the shortest ngspice simulation that shows it: one block, one corner (tt), at the
shipped tt header's conditions (25 C, VDD = 1.8 V), with the combined model library's ``tt`` section,
the project's one options line, and the project's own Magic C-only extractions of the kit layout
(sky130_fd_sc_hd__buf_8, and sky130_fd_sc_hd__ebufn_2 extracted for this review with
``usher-wave extract sky130_fd_sc_hd__ebufn_2 -o build/design_review``; its ports,
A TE_B VGND VNB VPB VPWR Z, are those of the kit SPICE, and the runner checks that).

All three cases hold for the plan. None of the parts they concern is built yet, so each becomes a rule
in that part's description below and a row of the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 44 20 30

   * - case
     - what the simulation shows
     - verdict
     - part (section of the plan)
   * - 1
     - far end 33 ps, lumped T0/Z0 328 ps (20-80 %)
     - holds; the gap is larger than claimed
     - STA, SPEF and SDF (12)
   * - 2
     - line charge 1.111 C VDD\ :sup:`2` at the first 0.99 VDD, 1.000 once settled
     - holds; the error is smaller than claimed
     - dynamic energy row (8), solver (10), gates (13)
   * - 3
     - rerun with 20 kohm moves the correct result by 40 to 70 %; the plan's threshold finds no crossing
       on 3 of 4 points
     - holds, and the measurement as worded fails outright
     - three-state arcs (9)

The decks and the runner
------------------------

``tests/cases/design_review/`` holds one deck per case (a plain ngspice deck, filled in as a
``string.Template`` with paths and the case's named ``.param`` values; its title line names the case)
and ``run_cases.py``, which renders them, runs ``ngspice -b``, and measures the ``wrdata`` output with
NumPy. Rendered decks, logs and waveforms go to ``build/design_review/`` (not committed). All figures
below were printed by::

    .venv/bin/python tests/cases/design_review/run_cases.py

(29 s wall time on this 8-core machine: four ngspice runs in series, one each for cases 1 and 2 and
two for case 3). Step check:
the same command with ``--max-step-ps 0.25`` (the default is 1 ps) moves no transition or delay by more
than 0.1 ps and no energy by more than 0.1 fJ; only the instant at which case 2's line is called
settled moves (666.4 ps to 760.6 ps), with the same energy over it.

I_final, buf_8's pull-up saturation current at full gate drive and V_sd = VDD, comes from an ``op`` run
inside the decks of cases 1 and 2 (A = VDD, so the inner node is at 0 V; X held at 0 V by a source):
I_final = 1.0699 mA. Z0 is then set from it in the same run (``alterparam``), as
Z0 = lambda-p VDD / (2 I_final), which is eq. (31) of "Dynamic and Short-Circuit Power of CMOS Gates
Driving Lossless Transmission Lines" (the paper, below) with S W = I_final.

Case 1: the receiver of an LC net gets the lumped-load transition
------------------------------------------------------------------

**Case.** Section 12 gives an LC net the lumped load T0/Z0 in the SPEF and corrects only the 50 %
arrival by the SDF's INTERCONNECT. OpenSTA then hands the receiver the transition of the driver pin
into T0/Z0, not the far end's, and looks up the receiver's delay, transition and internal power at it.
The review's estimate: about 240 ps against tens of ps at lambda = 1, T0 = 200 ps.

**Simulation** (``case1_lc_receiver_transition.sp``). buf_8 rising, input slew 20 ps (a linear ramp over
33.3 ps), driving (a) an ideal lossless T line, Z0 = VDD / (2 I_final) = 841.2 ohm, TD = T0 = 200 ps,
far end open but for a 3 fF receiver, and (b) the same driver into C = T0/Z0 = 237.8 fF plus the same
3 fF. Times from the input's 50 % crossing.

.. list-table::
   :header-rows: 1

   * - node
     - transition_20_80_ps
     - arrival_50_ps
   * - far end of the line
     - 33.1
     - 261.1
   * - near end of the line (the driver pin)
     - 416.0
     - 455.0
   * - lumped T0/Z0 (what STA sees)
     - 328.0
     - 287.3

The far end makes one step, to 1.535 V (0.853 VDD), at launch + T0; the near end sits at 0.767 V
(0.426 VDD) until the reflection returns. INTERCONNECT would be 261.1 - 287.3 = -26.2 ps, which puts the
receiver's 50 % time right, but the receiver would be timed at a 328 ps input transition where the line
delivers 33 ps, ten times less. The review's 240 ps is the constant-current figure (0.6 x 2 T0); the
real pull-up leaves saturation as the output rises, so the lumped node is slower still.

Two details bear on the rule. The far end is not monotone: the near end's launch undershoot (-0.085 V:
the falling inner node couples into X before the pull-up conducts) returns reflected, and the far end
dips below 80 % again at 712 ps (to 1.355 V). And its first step lies only 5.3 % of VDD above the 80 %
threshold, so a slightly weaker driver moves its 80 % crossing to the next step, 2 T0 later: the far-end
transition is ill-conditioned in the same way as the 50 % crossing on a plateau ("Design review of the
architecture", finding R9).

The paper (section II) says as much: the line's response meets the capacitor's at t = (2n + 1) T0
(eq. 5 and 7), and the two coincide only once tr > 2 T0; here tr = 33 ps against 2 T0 = 400 ps.

**Rule for the part** (STA, SPEF and SDF writers, section 12). Each LC receiver pin is annotated with
the own solver's far-end 20-80 % transition, per edge, beside the INTERCONNECT 50 % time (OpenSTA's
``set_assigned_transition`` on the receiver pin). The transition runs from the first 20 % crossing to the
first 80 % crossing after it; a far-end step that lies within 10 % of VDD of the 20 % or 80 % threshold
is flagged as ill-conditioned, as the 50 % crossing is. The timed-path gate (10 %) holds at least one
path whose line has tr well below 2 T0, with its T0 and tr recorded beside the path.

**Pending row** (proposed)::

    usher_wave:sta:lc-receiver-transition  each LC receiver pin gets the own solver's far-end 20-80 % transition per edge (set_assigned_transition) beside the INTERCONNECT 50 % time, from the first 20 % to the first 80 % crossing, flagged when a far-end step lies within 10 % of VDD of either threshold, and the timed-path gate holds one path whose line has tr well below 2 T0; not built (SPEF and SDF writers, own solver): buf_8 at lambda-p 1, T0 200 ps, 20 ps input gives 33.1 ps at the far end against 328.0 ps on the lumped T0/Z0 (tests/cases/design_review, case 1)

Case 2: Edyn's window closes before an overdriven line returns its charge
-------------------------------------------------------------------------

**Case.** Section 8 measures Edyn until the near end is first within 1 % of VDD. On an overdriven line
the near end passes 0.99 VDD on its way up, and the charge that the line then returns is left out. The
solver and ngspice use the same window, so they agree; section 10 integrates until the line has settled
and section 13 over a fixed window, so the gated figure need not be the printed one. The review's
estimate: 1.5 C VDD\ :sup:`2` against C VDD\ :sup:`2` at lambda = 1.6.

**Simulation** (``case2_edyn_window.sp``). buf_8 rising (20 ps input) into an ideal T line,
lambda-p = 1.6, so Z0 = 1346.0 ohm; TD = T0 = 50 ps, far end open; C = T0/Z0 = 37.15 fF,
C VDD\ :sup:`2` = 120.36 fJ. A 0 V source measures the charge into the line's near end; the cell's
VPWR has a source of its own (its current is the whole cell's, both stages; VPB is separate and not
counted). Beside it, the same driver into the lumped C = T0/Z0. Run to 10 ns; integrals from the start of
the input ramp. Window (i) ends when the near end first reaches 0.99 VDD (243.8 ps); window (ii) when
both line ends stay within 1 % of VDD of their final values for the rest of the run (666.4 ps).

.. list-table::
   :header-rows: 1

   * - window
     - VDD x charge into the line
     - cell's VPWR energy
   * - window (i): near end first within 1 % of VDD
     - 133.72 fJ = 1.111 C VDD\ :sup:`2`
     - 177.44 fJ
   * - window (ii): both ends settled within 1 %
     - 120.34 fJ = 1.000 C VDD\ :sup:`2`
     - 165.88 fJ
   * - whole run (10 ns)
     - 120.36 fJ = 1.000 C VDD\ :sup:`2`
     - 165.83 fJ
   * - lumped C = T0/Z0, whole run
     - 120.37 fJ = 1.000 C VDD\ :sup:`2`
     - 168.69 fJ

Window (i) overstates the line's energy by 11.1 % of C VDD\ :sup:`2` (13.4 fJ) and the cell's by 11.6 fJ
(7.0 %); the per-transition energy gate of section 13 is 5 % or 0.5 fJ. Window (ii) gives
C VDD\ :sup:`2` to 0.02 %, and the cell's VPWR energy on the line is within 1.7 % of the same cell's on
the lumped T0/Z0, as the paper's eq. (10) has it (Edyn/Cycle = Ct VDD\ :sup:`2`; eq. (8),
V1 + V2 + ... + Vn = VDD, is readable; eq. (9) is garbled in the copy and is not quoted here).

The error is smaller than the review's because its first plateau (0.75 VDD) assumed the driver keeps
I_final: the near end's first plateau measures 1.068 V = 0.593 VDD, since the pull-up leaves saturation as
V_sd falls. 2 T0 x 0.593 VDD / Z0 is 1.19 C VDD, which the measured 1.111 follows (the launch is not a
step). The near end then peaks at 1.905 V and the far end at 2.185 V, and the line returns the excess.

**Rule for the part** (``line``, the own solver and its gated bench, sections 8, 10, 13). Edyn per cycle,
and every per-transition energy, integrate from the input edge until both line ends stay within 1 % of
VDD of their final values for the rest of the run; ngspice, the solver, ``line`` and the gated bench
use this one window (a fixed window is allowed only when it ends after that settling time, and the run
fails if it does not). One lambda > 1 point is held to C VDD\ :sup:`2`: the charge into the line times
VDD, buf_8 at lambda-p 1.6, T0 50 ps.

**Pending row** (proposed)::

    usher_wave:line:edyn-window  Edyn per cycle and every per-transition energy integrate from the input edge until both line ends stay within 1 % of VDD of their final values for the rest of the run, the same window in ngspice, the own solver, `line` and the gated bench (a fixed window must end after it), and one lambda > 1 point is checked against C VDD^2; not built (`line`, own solver, benches): buf_8 at lambda-p 1.6, T0 50 ps reads 1.111 C VDD^2 when the near end first reaches 0.99 VDD and 1.000 C VDD^2 settled (tests/cases/design_review, case 2)

Case 3: the one check of three_state_disable cannot catch a factor of 2 or swapped edges
-----------------------------------------------------------------------------------------

**Case.** Section 9 measures three_state_disable from TE_B at 50 % to Z moving 10 % of VDD from its
driven rail, Z loaded by the table load plus r_pull_ohm to the opposite rail, and checks one point by
rerunning with another r_pull_ohm. Signoff does not simulate this arc. The measured delay contains the
time Z takes to move through R C, so two correct runs differ by nearly 2, and the same template swaps
the same edges in both.

**Simulation** (``case3_three_state_disable.sp``). ebufn_2, TE_B 0 -> 1 (20 ps input), Z at 100 fF:
A = 1 (Z driven high, pulled to VGND through r_pull_ohm: the 1 -> Z edge, which OpenSTA reads from
cell_fall of a three_state_disable arc) and A = 0 (Z low, pulled to VPWR: 0 -> Z, cell_rise), each with
r_pull_ohm 10 kohm and 20 kohm. The runner measures the delay as the plan words it (10 % of VDD from the
rail) and from the level Z held just before TE_B moved.

.. list-table::
   :header-rows: 1

   * - r_pull_ohm, edge
     - Z before TE_B (off its rail)
     - from the rail
     - from Z's level
     - ln(1/0.9) R C
     - ln(d / (d - 0.1 VDD)) R C
   * - 10 k, 1 -> Z
     - 1.027 V (42.9 %)
     - no crossing
     - 218.9 ps
     - 105.4 ps
     - 192.6 ps
   * - 10 k, 0 -> Z
     - 0.250 V (13.9 %)
     - no crossing
     - 169.3 ps
     - 105.4 ps
     - 123.4 ps
   * - 20 k, 1 -> Z
     - 1.417 V (21.3 %)
     - no crossing
     - 305.2 ps
     - 210.7 ps
     - 271.8 ps
   * - 20 k, 0 -> Z
     - 0.125 V (7.0 %)
     - 116.9 ps
     - 287.8 ps
     - 210.7 ps
     - 227.4 ps

(d is Z's distance from the rail it is pulled to; C is the 100 fF load alone, without Z's own
capacitance.)

ebufn_2's pull-up is weak: from the divider, about 7.5 kohm at 10 kohm and 5.4 kohm at 20 kohm (two
series hvt PMOS pairs), the pull-down 1.5 to 1.6 kohm. Through the resistor Z therefore sits 7 to 43 % of
VDD off its rail before TE_B moves, and the plan's threshold, 10 % of VDD from the rail, is already
passed on three of the four points: the measurement finds no crossing, and under section 5 the cell
would be dropped. On the fourth it measures 55 mV of motion (116.9 ps). The review's 0.105 R C assumes Z
starts at the rail; it does not here.

Measured from Z's own level, the case holds: the 20 kohm rerun moves the correct result by a factor of
1.395 (1 -> Z) and 1.700 (0 -> Z), so a tolerance that passes the rerun on correct tables passes a table
that is 1.7 times off. The rerun uses the same deck and measurement, so an edge swapped in one is
swapped in the other. And the two edges differ by 29 % at 10 kohm (218.9 against 169.3 ps) but only 6 %
at 20 kohm (305.2 against 287.8 ps): a two-edge check within 10 % catches a swap at the first point and
not at the second.

**Rule for the part** (three-state arcs of ebufn_2, section 9). three_state_disable is measured from
TE_B at 50 % to Z moving 10 % of VDD from the level Z held just before TE_B moved (not from the rail),
with r_pull_ohm and that level recorded beside the table. Its one check runs both edges (0 -> Z into
cell_rise, 1 -> Z into cell_fall) at one point with the same r_pull_ohm, in a separately written deck and
measurement, within 10 %, at a point where the two edges differ by well over 10 % (at 100 fF, 10 kohm:
218.9 against 169.3 ps). A rerun with another r_pull_ohm is not a check.

**Pending row** (proposed)::

    usher_wave:lib:three-state-disable  three_state_disable is measured from TE_B at 50 % to Z moving 10 % of VDD from the level Z held before TE_B moved, with r_pull_ohm recorded, and its one check runs both edges (0->Z cell_rise, 1->Z cell_fall) at one point and one r_pull_ohm in a separately written deck and measurement, within 10 %, where the edges differ by well over 10 %; not built (ebufn_2's three-state decks): at 100 fF the plan's rail threshold finds no crossing on 3 of 4 points (10 and 20 kohm), the 20 kohm rerun moves correct delays by 1.40x and 1.70x, and the edges differ by 29 % at 10 kohm, 6 % at 20 kohm (tests/cases/design_review, case 3)

Seen on the way
---------------

- With lambda-p taken from I_final measured at V_sd = VDD, as here (section 7 fits I_final to the
  saturation current), lambda-p = 1 gives a near-end first step of 0.426 VDD and lambda-p = 1.6 one of
  0.593 VDD, not 0.5 and 0.8 VDD: buf_8's pull-up leaves saturation as the output rises. Section 8's
  check of V_initial against VDD/2 at lambda = 1 will see a gap of this size (0.074 VDD, 15 %) unless
  lambda is defined at the plateau's own V_sd.
