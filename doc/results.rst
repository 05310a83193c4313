Results
=======

Two runs of 2026-12-20 give the figures below. The delay, capacitance, power and path figures come from the clean-clone run of ``.ci/run`` at dfcb6fc, which characterised dfrtp_4 on the extracted netlist at each use, and from the stages that follow it in the same run: ``jetlvf playback``, ``jetlvf paths``, ``jetlvf map`` and ``signoff run signoff/jetlvf.toml`` (signoff 1.6c). The delay and transition tables, pin capacitance and leakage of every later run are the same, because their blocks have not changed. The energy tables were written again on 2026-12-22 (Power). The constraint figures come from the release run of this tree (``bash tools/release.sh`` at 1730574), which wrote the libraries under ``lib/`` with every row of ``release.rows``. CI repeats the sample of ``ci.rows`` on every landing.

Sign-off
--------

``signoff run signoff/release.toml`` on the release libraries runs every check and ended in ``SIGNOFF PASS``. Its arcs check passes at all 96 items, among them every constraint table at every use (the cell works at each and is disturbed 30 % short of it), and the leakage, capacitance and energy items. The same command on CI's sample (``signoff/jetlvf.toml``) also plants the setup-for-hold patch, writes the typ library again from the block cache and runs the constraint playback at typ, which fails on the hold arc as it must. The median error of our constraint tables against the kit's at typ is 9.00 %, a figure that sign-off records and does not bound.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - hot125
     - cold-40
   * - Kit median error, extracted netlist (bound 10 %)
     - 2.60 %
     - not compared (``unlike_kit``)
     - not compared (``unlike_kit``)
   * - Worst arc playback error, grid and between points (bound 5 % or 2 ps)
     - 1.13 % (CLK to Q rise delay, between points)
     - 2.29 % (CLK to Q rise delay, between points, 31 ps)
     - 0.48 % (CLK to Q rise delay, between points)

The plain netlist of dfrtp_4 (the kit's subcircuit unchanged) was characterised at typ with the first landing's stimulus on 2026-12-19, and has not been run again with this stimulus. Its kit median error is 19.2 %, inside the locked 25 % for plain netlists (``signoff run --only reference,arcs`` on a scratch configuration), and its arcs pass.

Refinement
----------

Worst centre probe after refinement, and the points added, per arc edge. The refinement threshold is 2.5 % or 1 ps, whichever is larger.

.. list-table::
   :header-rows: 1

   * - Arc edge
     - typ
     - hot125
     - cold-40
   * - CLK to Q rise
     - 9.85 ps (1.49 %), none added
     - 34.15 ps (2.43 %), none added
     - 29.76 ps (1.77 %), none added
   * - CLK to Q fall
     - 13.17 ps (1.57 %), none added
     - 39.93 ps (2.45 %), none added
     - 34.42 ps (1.73 %), none added
   * - RESET_B to Q fall (clear)
     - 1.61 ps (2.43 %), 1 slew and 2 loads in one round
     - 6.70 ps (1.97 %), 3 slews and 4 loads in two rounds
     - 1.22 ps (1.29 %), 3 slews and 5 loads in three rounds

The clear arc's four side states differ in delay by up to 51.5 ps at typ, 246.6 ps at hot125 and 125.2 ps at cold-40, and the slowest state at each point is written.

Timed paths
-----------

OpenSTA against ngspice on a chain of four dfrtp_4 (wires of 5, 20 and 50 fF and a 150 fF output, clock slew 0.1 ns), arrival at every D pin and the output, rise and fall. The bound is 10 %.

.. list-table::
   :header-rows: 1

   * - Use
     - Worst error
     - Where
   * - typ
     - -0.43 %
     - ff3/D fall
   * - hot125
     - -0.90 %
     - q fall
   * - cold-40
     - -0.80 %
     - q fall

Yosys maps the four-bit shift register with reset to four dfrtp_4 at every use.

Pin capacitance
---------------

Full-swing charge over swing, in fF, as written (rise and fall). The D and CLK values at typ agree with a second simulation, in which the charge is integrated from the waveform in Python, within 3 % (``tests/test_capacitance.py``).

.. list-table::
   :header-rows: 1

   * - Pin
     - typ
     - hot125
     - cold-40
   * - CLK
     - 1.938 / 1.708
     - 1.899 / 1.714
     - 1.841 / 1.556
   * - D
     - 2.088 / 1.873
     - 2.058 / 1.853
     - 2.012 / 1.767
   * - RESET_B
     - 3.750 / 3.746
     - 3.684 / 3.685
     - 3.570 / 3.566

Constraints
-----------

Every constraint table of dfrtp_4 is written at every use. The figures below come from the release run of this tree on 2026-12-20 (``bash tools/release.sh`` at 1730574, from the block cache of ``jetlvf char --rows release.rows --use USE -j 4`` to ``-j 6`` of the same code), whose libraries are the ones under ``lib/``. It ended in ``SIGNOFF PASS`` on ``signoff/release.toml``. The constraint playback gate searches each table again at its validation point in a deck of its own, starting at zero offset, and compares the table's interpolation with it (bound 5 % or 2 ps). The CI run repeats the playback for the tables of its sample (setup, hold and removal at typ). These playbacks judged the tables by the former node criterion. By today's criterion dfrtp_4's removal, dlclkp_2's GATE holds and dfsbp_1's SET_B removal in these libraries are longer than the cells need and miss the bound.

.. list-table::
   :header-rows: 1

   * - Class
     - typ
     - hot125
     - cold-40
   * - setup_rising (D), rise and fall
     - 0.12 ps, 0.20 ps
     - 0.32 ps, 0.28 ps
     - 0.14 ps, 1.67 ps
   * - hold_rising (D), rise and fall
     - 0.15 ps, 0.27 ps
     - 0.32 ps, 0.37 ps
     - 0.14 ps, 0.18 ps
   * - recovery_rising (RESET_B)
     - 0.10 ps (0.08 %)
     - 1.65 ps (1.15 %)
     - 1.53 ps (3.00 %)
   * - removal_rising (RESET_B)
     - 5.48 ps (0.78 %)
     - 4.60 ps (0.22 %)
     - 27.89 ps (0.89 %)
   * - min_pulse_width (CLK), rise and fall
     - 0.005 ps, 0.005 ps
     - 0.003 ps, 0.003 ps
     - 0.003 ps, 0.003 ps
   * - min_pulse_width (RESET_B, low)
     - 0.005 ps
     - 0.003 ps
     - 0.003 ps

The placed tables are these (related by constrained slew points, and whether the points at one related slew share a reference), with the worst probe after refinement. The kit's grids are 3 by 3, and 3 points for a pulse width.

.. list-table::
   :header-rows: 1

   * - Table
     - typ
     - hot125
     - cold-40
   * - setup_rising, rise
     - 15 by 12, own, 0.80 ps
     - 20 by 18, own, 0.82 ps
     - 20 by 18, own, 0.99 ps
   * - setup_rising, fall
     - 13 by 10, shared, 0.88 ps
     - 21 by 18, shared, 0.95 ps
     - 19 by 15, shared, 0.88 ps
   * - hold_rising, rise
     - 14 by 14, shared, 0.91 ps
     - 21 by 19, shared, 1.55 ps
     - 20 by 20, shared, 0.95 ps
   * - hold_rising, fall
     - 14 by 14, shared, 0.77 ps
     - 22 by 19, shared, 0.93 ps
     - 21 by 22, shared, 0.94 ps
   * - recovery_rising
     - 15 by 8, own, 0.91 ps
     - 25 by 14, own, 1.20 ps
     - 24 by 14, own, 0.87 ps
   * - removal_rising
     - 6 by 7, shared, 7.46 ps
     - 8 by 9, shared, 8.99 ps
     - 6 by 7, shared, 17.09 ps
   * - min_pulse_width, CLK rise and fall
     - 6 and 8, 2.57 and 1.60 ps
     - 6 and 8, 7.77 and 8.07 ps
     - 8 and 10, 2.34 and 14.16 ps
   * - min_pulse_width, RESET_B low
     - 7, 10.81 ps
     - 7, 6.54 ps
     - 8, 41.84 ps

Every worst probe lies inside the refinement threshold (2.5 % or 1 ps) except hot125 hold rise, hot125 recovery and a few pulse-width knee checks, all inside the playback bound. Removal and the pulse widths are large values (500 ps to 2.5 ns), so their probes in ps are inside 2.5 %. The hot125 removal point that once missed by 35.4 ps (CLK 0.436 ns, RESET_B 0.279 ns, 705.0 ps in ngspice) now reads 707.6 ps in the table against 705.0 ps in a direct search, 2.66 ps against a bound of 35.25 ps (``tests/test_cases.py``).

The step study (10 ps against 1 ps with ``reltol`` 1e-4) differed by at most 0.558 ps at typ, 0.404 ps at hot125 and 0.799 ps at cold-40, each a pulse width of 400 ps or more and inside 0.5 %. The noise study moved no point by more than 0.016 ps (typ hold rise). The placement of setup, hold and recovery is against 0.5 ps in nearly every band, because each of these tables crosses zero or comes within 40 ps of it, so they have 13 to 25 points a side (``doc/method.rst``, constraint cost).

Power
-----

``cell_leakage_power`` is 0.0231 nW at typ, 0.159 nW at hot125 and 0.00448 nW at cold-40, the mean of the twelve states. The sign-off arcs check holds the cell's figure, three states, each pin's rise plus fall energy and the capacitance to its rough bound at every use, and all passed. The written energies agree with separate hand-written decks at one point each within 0.4 % (``tests/test_power.py``, ``doc/method.rst``).

The energy tables of ``lib/`` and ``lib/ci/`` were written again on 2026-12-22. Each output arc's window lasts until the supply has settled, and each output table holds its event less the related pin's own energy, shared among the outputs that the edge moves (``doc/method.rst``, Power). Those of ``lib/ci/`` come from a run of ``ci.rows`` at each use in this tree. Those of ``lib/`` come from a run of the delay and power rows of ``release.rows`` at each use in the same tree (``jetlvf char --rows`` with those rows, ``-j 2`` a use), written into the release libraries by ``python3 -m jetlvf.merge``. It replaces every ``internal_power`` group and refuses one whose index values are not those of the library's own delay tables of the arc (an output's) or of its own energy tables (an input pin's). dfsbp_1 at hot125, which ``lib/hot125.lib`` does not hold, stays out. The delay and transition tables of that run differ from the release libraries' by at most 0.013 ps, so they are left as the release run wrote them.

``tests/test_power.py`` adds the tables as a reader does for one event of each cell at typ (input ramp 0.05 ns, 2 fF on every output) and compares the sum with one transistor run of the event, integrated over 10 ns less the last ns's supply current and the charge that rising outputs take into their loads. The figures below are from its decks, run one-off against CI's typ library (dfrtp_4, dlclkp_2) and ``lib/typ.lib`` (dlxtn_1, dfsbp_1) on 2026-12-22. The same decks gave 10 to 142 % more on the tables before the split.

.. list-table:: One event as a reader adds it, typ
   :header-rows: 1

   * - Event
     - Tables added (fJ)
     - Sum (fJ)
     - Transistors (fJ)
     - Error
   * - dfrtp_4 CLK rise, Q rises
     - CLK 18.26, Q 34.59
     - 52.85
     - 52.99
     - -0.3 %
   * - dlclkp_2 CLK rise, GCLK rises
     - CLK 6.17, GCLK 16.57
     - 22.74
     - 22.78
     - -0.2 %
   * - dlxtn_1 D rise through the open latch, Q rises
     - D 2.44, Q 20.17
     - 22.61
     - 22.66
     - -0.2 %
   * - dfsbp_1 CLK rise, Q rises and Q_N falls
     - CLK 20.16, Q 16.04, Q_N 15.95
     - 52.16
     - 52.19
     - -0.1 %

Events in the states that the tables do not take miss. An output table holds the largest side state of its arc, so dlclkp_2's CLK fall with GATE high reads 53.58 fJ against 35.22 fJ, dfrtp_4's clear with CLK and D low 60.67 against 45.48 fJ and dfsbp_1's preset with CLK low and D high 64.87 against 39.03 fJ. dlclkp_2's GATE falling with CLK high reads GATE's 21.29 fJ against 3.17 fJ, because GATE's table is measured with the latch open. These are cases E1 and E2 of ``doc/design_review.rst`` and stand in ``signoff/pending``.

The sign-off command's energy check reads an output's tables against the supply energy of the whole events. With the split it passed at every use on CI's libraries, among them dfrtp_4's Q at typ at 72.69 fJ against 109.4 fJ, whose events hold CLK's own 44.42 fJ, and on the release libraries, among them dfsbp_1's Q at typ at 31.44 fJ against 103.6 fJ (``signoff run signoff/jetlvf.toml --only arcs`` and ``signoff run signoff/release.toml --only arcs`` on 2026-12-22).

The clock gate, the latch and the preset flip-flop
--------------------------------------------------

dlclkp_2, dlxtn_1 and dfsbp_1 were characterised by the release run of 2026-12-21 on the extracted netlists (``bash tools/release.sh`` at 29f7d8a with ``JOBS=3``, from the block cache of earlier runs of the same catalogue entries), whose libraries are the ones under ``lib/``. ``signoff run signoff/release.toml`` on them ended in ``SIGNOFF OPEN`` (at 108ad70, whose libraries and pending list are the run's), with dfsbp_1 missing at hot125 and four arcs items on dlclkp_2's GATE holds and dfsbp_1's SET_B removal listed in ``signoff/pending``. Those four tables were written under the former node criterion, and the arcs check found them longer than the cells need, as today's criterion does (``miss:release`` rows of ``signoff/pending``). On the libraries under ``lib/`` of 2026-12-22, ``signoff run signoff/release.toml --only arcs`` passes 318 of 322 items and fails on exactly those four, so the release libraries are not signed off. CI characterises dlclkp_2's CLK to GCLK and power at every use, and its GATE setup runs in the release run only. The libraries under ``lib/`` were made before constraint searches started from a held state (``doc/method.rst``, Constraints), with every run playing its table's prepare steps, and have not been made again since, apart from their energy tables (Power, above).

.. list-table:: What each library holds
   :header-rows: 1

   * - Cell
     - typ
     - hot125
     - cold-40
   * - dlclkp_2
     - every arc but the GATE hold (step study, ``left:arc`` row)
     - every arc
     - every arc
   * - dlxtn_1
     - every arc but the D hold (step study)
     - every arc but the D hold (step study)
     - every arc but the D hold (step study)
   * - dfsbp_1
     - every arc
     - left out (an aborted transient of its timestep study)
     - delays and power, no constraint tables (not run)

The median error of the delay and transition tables against the kit's at typ is 4.54 % over the four cells (bound 10 %, 1,558 entries, the sign-off's reference check), and per cell as below. The constraint medians are recorded by the sign-off and not bounded.

.. list-table:: Kit median at typ, extracted netlists
   :header-rows: 1

   * - Cell
     - Delay and transition
     - Constraints
   * - dfrtp_4
     - 2.60 % (340 entries)
     - 9.00 %
   * - dlclkp_2
     - 1.70 % (210 entries)
     - 20.79 %
   * - dlxtn_1
     - 7.85 % (392 entries)
     - 12.81 %
   * - dfsbp_1
     - 5.87 % (616 entries)
     - 17.14 %

The constraint playback of the same run passed at every use. Its worst point per table class of the three new cells is below (error and bound). These playbacks judged the tables by the former node criterion. By today's criterion dfrtp_4's removal, dlclkp_2's GATE holds and dfsbp_1's SET_B removal in these libraries are longer than the cells need and miss the bound.

.. list-table:: Constraint playback, worst point, release run
   :header-rows: 1

   * - Class
     - typ
     - hot125
     - cold-40
   * - dlclkp_2 setup_rising (GATE), rise and fall
     - 0.16 ps, 0.21 ps
     - 1.95 ps, 0.08 ps
     - 0.12 ps, 2.00 ps
   * - dlclkp_2 hold_rising (GATE), rise and fall
     - left out
     - 0.04 ps, 1.44 ps (bound 8.90 ps)
     - 0.20 ps (bound 2.00 ps), 0.47 ps
   * - dlclkp_2 min_pulse_width (CLK, low)
     - 0.005 ps
     - 0.003 ps
     - 0.003 ps
   * - dlxtn_1 setup_rising (D), rise and fall
     - 0.08 ps, 0.25 ps
     - 0.36 ps, 0.62 ps
     - 0.37 ps, 2.21 ps (bound 73.69 ps)
   * - dlxtn_1 min_pulse_width (GATE_N, low)
     - 0.005 ps
     - 0.003 ps
     - 0.003 ps
   * - dfsbp_1 setup_rising and hold_rising (D)
     - 0.16 ps, 0.05 ps, 0.13 ps, 0.06 ps
     - not run
     - not run
   * - dfsbp_1 recovery_rising and removal_rising (SET_B)
     - 0.30 ps, 0.52 ps
     - not run
     - not run
   * - dfsbp_1 min_pulse_width (CLK, SET_B)
     - 0.005 ps
     - not run
     - not run

The timed paths of the same run, OpenSTA against ngspice with a clock slew of 0.1 ns, passed at every use. The latch chain times a dfrtp_4 through a transparent dlxtn_1 into a second dfrtp_4, and the gated-clock chain clocks a dfrtp_4 through dlclkp_2 with GATE high.

.. list-table:: Timed paths, worst endpoint of each chain (bound 10 %)
   :header-rows: 1

   * - Chain
     - typ
     - hot125
     - cold-40
   * - dfrtp_4
     - -0.43 %
     - -0.90 %
     - -0.80 %
   * - latch (worst of lat/D, ff2/D and q)
     - -0.39 %
     - -0.90 %
     - -0.80 %
   * - gated_clock (ff1/CLK and q)
     - -0.93 %
     - -1.48 %
     - -1.40 %

The constraint time step
------------------------

Every constraint table is now studied at several points against a search at 1 ps with ``reltol`` 1e-4 (``doc/method.rst``, Constraint step and noise study). At typ, dfrtp_4's setup and hold tables miss at 10 ps where they cross zero, so they are searched again with a largest step of 5 ps near their edges, and the removal keeps 10 ps. The study's figures per table, from the clean-clone run of ``.ci/run`` at 538189d pinned to two cores on 2026-12-21, are in ``doc/method.rst`` (Constraint step and noise study). In none of them is the worst point a kit corner, so the one-point study at the first kit point, which passed every kind at typ, could not have seen them. The tables that CI writes at typ moved accordingly (``lib/ci/typ.lib``).

The constraint playback of the same run searched each of CI's five typ tables at its four validation points at 1 ps with ``reltol`` 1e-4 (four distinct points for the holds and the removal, and three for the setups, whose cell nearest zero is the slow-slow cell of the geometric-mean point). Every point passed. The largest errors were 0.86 ps (hold fall at 0.051 ns by 0.866 ns, against a bound of 16.2 ps), 0.85 ps (setup fall at the geometric-mean point, against 15.9 ps) and 5.55 ps for the removal (0.79 % of 698.06 ps). Against its bound, the worst was hold fall at 0.051 ns by 0.051 ns, 0.46 ps from -33.21 ps against 2 ps. The 18 searches took 184 runs and 329.5 ngspice CPU seconds, where the 10 ps playback at one point a table took 34 s of stage time at e9d481f.

The release run of this tree was started on 2026-12-21 and had not finished when this record was written, so the release libraries under ``lib/`` are still the ones of the earlier release runs (below). The constraint playback at 1 ps with the added points, the step study of every table at every use and ``signoff run signoff/release.toml`` on libraries made with the study are therefore not yet recorded here, and ``plan:release:step-study`` in ``signoff/pending`` stands for them.

Kit comparison of the constraint tables
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 bench/kit_constraints.py --lib lib --uses typ,cold-40`` compares every constraint table of a library with the kit's table of the same corner at the kit's own index points, our table interpolated there. A distance is ours less the kit's. The % figures leave out kit values under 1 ps. The run below, on 2026-12-21, reads the release libraries under ``lib/``, which the release runs of 2026-12-20 (dfrtp_4, at 1730574) and 2026-12-21 (dlclkp_2, dlxtn_1 and dfsbp_1, at 29f7d8a) made with the one-point step study and, for dfrtp_4's removal, dlclkp_2's holds and dfsbp_1's removal, the former node criterion. A table that the library does not hold is marked not written.

.. list-table::
   :header-rows: 1

   * - use
     - cell
     - table
     - points
     - median ps
     - worst ps (at related, constrained ns)
     - median %
     - worst %
   * - typ
     - sky130_fd_sc_hd__dfrtp_4
     - D_CLK_setup_rising_rise_constraint
     - 9
     - 13.6
     - 42.3 (1.5, 0.5)
     - 17.7
     - 102.8
   * - typ
     - sky130_fd_sc_hd__dfrtp_4
     - D_CLK_setup_rising_fall_constraint
     - 9
     - 30.3
     - 64.6 (1.5, 1.5)
     - 9.2
     - 238.3
   * - typ
     - sky130_fd_sc_hd__dfrtp_4
     - D_CLK_hold_rising_rise_constraint
     - 9
     - 12.8
     - -35.7 (1.5, 0.5)
     - 20.4
     - -108.2
   * - typ
     - sky130_fd_sc_hd__dfrtp_4
     - D_CLK_hold_rising_fall_constraint
     - 9
     - 6.3
     - -40.2 (1.5, 1.5)
     - 5.1
     - -62.3
   * - typ
     - sky130_fd_sc_hd__dfrtp_4
     - RESET_B_CLK_recovery_rising_rise_constraint
     - 9
     - 10.5
     - 45.5 (1.5, 0.01)
     - 4.8
     - 1039.2
   * - typ
     - sky130_fd_sc_hd__dfrtp_4
     - RESET_B_CLK_removal_rising_rise_constraint
     - 9
     - 13.3
     - -45.7 (1.5, 0.5)
     - 3.0
     - -6.7
   * - typ
     - sky130_fd_sc_hd__dfrtp_4
     - CLK_CLK_min_pulse_width_rise_constraint
     - 3
     - 0.0
     - -2.6 (0.01)
     - 0.0
     - -1.3
   * - typ
     - sky130_fd_sc_hd__dfrtp_4
     - CLK_CLK_min_pulse_width_fall_constraint
     - 3
     - 0.0
     - -15.3 (0.01)
     - 0.0
     - -7.3
   * - typ
     - sky130_fd_sc_hd__dfrtp_4
     - RESET_B_RESET_B_min_pulse_width_fall_constraint
     - 3
     - 0.0
     - 21.9 (0.01)
     - 0.0
     - 6.8
   * - typ
     - sky130_fd_sc_hd__dlclkp_2
     - GATE_CLK_setup_rising_rise_constraint
     - 9
     - 32.9
     - 82.7 (1.5, 0.01)
     - 20.8
     - 90.6
   * - typ
     - sky130_fd_sc_hd__dlclkp_2
     - GATE_CLK_setup_rising_fall_constraint
     - 9
     - 58.0
     - 105.6 (1.5, 1.5)
     - 34.4
     - 228.8
   * - typ
     - sky130_fd_sc_hd__dlclkp_2
     - GATE_CLK_hold_rising_rise_constraint
     - not written
     -
     -
     -
     -
   * - typ
     - sky130_fd_sc_hd__dlclkp_2
     - GATE_CLK_hold_rising_fall_constraint
     - not written
     -
     -
     -
     -
   * - typ
     - sky130_fd_sc_hd__dlclkp_2
     - CLK_CLK_min_pulse_width_fall_constraint
     - 3
     - 0.0
     - 126.4 (0.01)
     - 0.0
     - 95.2
   * - typ
     - sky130_fd_sc_hd__dlxtn_1
     - D_GATE_N_setup_rising_rise_constraint
     - 9
     - 11.9
     - 35.4 (1.5, 0.01)
     - 10.0
     - 136.7
   * - typ
     - sky130_fd_sc_hd__dlxtn_1
     - D_GATE_N_setup_rising_fall_constraint
     - 9
     - 55.4
     - 87.3 (1.5, 1.5)
     - 15.4
     - 70.5
   * - typ
     - sky130_fd_sc_hd__dlxtn_1
     - D_GATE_N_hold_rising_rise_constraint
     - not written
     -
     -
     -
     -
   * - typ
     - sky130_fd_sc_hd__dlxtn_1
     - D_GATE_N_hold_rising_fall_constraint
     - not written
     -
     -
     -
     -
   * - typ
     - sky130_fd_sc_hd__dlxtn_1
     - GATE_N_GATE_N_min_pulse_width_fall_constraint
     - 3
     - 0.0
     - 115.2 (0.01)
     - 0.0
     - 82.9
   * - typ
     - sky130_fd_sc_hd__dfsbp_1
     - D_CLK_setup_rising_rise_constraint
     - 9
     - 16.3
     - -48.1 (0.01, 1.5)
     - 20.4
     - 63.5
   * - typ
     - sky130_fd_sc_hd__dfsbp_1
     - D_CLK_setup_rising_fall_constraint
     - 9
     - 30.1
     - 103.6 (1.5, 1.5)
     - 20.4
     - 138.8
   * - typ
     - sky130_fd_sc_hd__dfsbp_1
     - D_CLK_hold_rising_rise_constraint
     - 9
     - 14.9
     - 44.9 (0.01, 1.5)
     - 23.1
     - -64.3
   * - typ
     - sky130_fd_sc_hd__dfsbp_1
     - D_CLK_hold_rising_fall_constraint
     - 9
     - 18.5
     - -77.1 (1.5, 1.5)
     - 25.8
     - -209.1
   * - typ
     - sky130_fd_sc_hd__dfsbp_1
     - SET_B_CLK_recovery_rising_rise_constraint
     - 9
     - 7.9
     - 13.0 (1.5, 0.01)
     - 3.7
     - -11.2
   * - typ
     - sky130_fd_sc_hd__dfsbp_1
     - SET_B_CLK_removal_rising_rise_constraint
     - 9
     - 80.7
     - 173.8 (0.01, 1.5)
     - 34.2
     - 134.6
   * - typ
     - sky130_fd_sc_hd__dfsbp_1
     - CLK_CLK_min_pulse_width_rise_constraint
     - 3
     - 0.0
     - 2.3 (0.01)
     - 0.0
     - 0.6
   * - typ
     - sky130_fd_sc_hd__dfsbp_1
     - CLK_CLK_min_pulse_width_fall_constraint
     - 3
     - 0.0
     - 26.5 (0.01)
     - 0.0
     - 13.7
   * - typ
     - sky130_fd_sc_hd__dfsbp_1
     - SET_B_SET_B_min_pulse_width_fall_constraint
     - 3
     - 0.0
     - 33.5 (0.01)
     - 0.0
     - 16.2
   * - cold-40
     - sky130_fd_sc_hd__dfrtp_4
     - D_CLK_setup_rising_rise_constraint
     - 9
     - **136.7**
     - 300.3 (5, 0.01)
     - 24.1
     - 221.6
   * - cold-40
     - sky130_fd_sc_hd__dfrtp_4
     - D_CLK_setup_rising_fall_constraint
     - 9
     - 97.2
     - 257.5 (5, 5)
     - 13.9
     - 74.1
   * - cold-40
     - sky130_fd_sc_hd__dfrtp_4
     - D_CLK_hold_rising_rise_constraint
     - 9
     - **128.4**
     - -299.5 (5, 0.01)
     - 31.3
     - -126.4
   * - cold-40
     - sky130_fd_sc_hd__dfrtp_4
     - D_CLK_hold_rising_fall_constraint
     - 9
     - **106.6**
     - -162.3 (5, 2.5)
     - 8.1
     - -117.1
   * - cold-40
     - sky130_fd_sc_hd__dfrtp_4
     - RESET_B_CLK_recovery_rising_rise_constraint
     - 9
     - **203.9**
     - 455.5 (5, 0.01)
     - 21.9
     - 255.9
   * - cold-40
     - sky130_fd_sc_hd__dfrtp_4
     - RESET_B_CLK_removal_rising_rise_constraint
     - 9
     - **249.1**
     - -407.1 (5, 0.01)
     - 9.2
     - -18.4
   * - cold-40
     - sky130_fd_sc_hd__dfrtp_4
     - CLK_CLK_min_pulse_width_rise_constraint
     - 3
     - 0.0
     - -61.0 (0.01)
     - 0.0
     - -15.2
   * - cold-40
     - sky130_fd_sc_hd__dfrtp_4
     - CLK_CLK_min_pulse_width_fall_constraint
     - 3
     - 0.0
     - -92.7 (0.01)
     - 0.0
     - -17.0
   * - cold-40
     - sky130_fd_sc_hd__dfrtp_4
     - RESET_B_RESET_B_min_pulse_width_fall_constraint
     - 3
     - 0.0
     - -95.2 (0.01)
     - 0.0
     - -12.3
   * - cold-40
     - sky130_fd_sc_hd__dlclkp_2
     - GATE_CLK_setup_rising_rise_constraint
     - 9
     - **120.9**
     - -280.3 (0.01, 5)
     - 15.6
     - 70.1
   * - cold-40
     - sky130_fd_sc_hd__dlclkp_2
     - GATE_CLK_setup_rising_fall_constraint
     - 9
     - **234.6**
     - 489.4 (5, 5)
     - 23.4
     - 219.3
   * - cold-40
     - sky130_fd_sc_hd__dlclkp_2
     - GATE_CLK_hold_rising_rise_constraint
     - 9
     - **420.3**
     - 1022.4 (0.01, 5)
     - 78.4
     - 376.2
   * - cold-40
     - sky130_fd_sc_hd__dlclkp_2
     - GATE_CLK_hold_rising_fall_constraint
     - 9
     - **199.8**
     - 469.3 (0.01, 5)
     - 25.8
     - 100.6
   * - cold-40
     - sky130_fd_sc_hd__dlclkp_2
     - CLK_CLK_min_pulse_width_fall_constraint
     - 3
     - 0.0
     - 288.6 (0.01)
     - 0.0
     - 106.8
   * - cold-40
     - sky130_fd_sc_hd__dlxtn_1
     - D_GATE_N_setup_rising_rise_constraint
     - 9
     - 87.9
     - -313.6 (0.01, 5)
     - 19.9
     - 29.2
   * - cold-40
     - sky130_fd_sc_hd__dlxtn_1
     - D_GATE_N_setup_rising_fall_constraint
     - 9
     - **232.5**
     - 468.3 (5, 5)
     - 25.8
     - 84.9
   * - cold-40
     - sky130_fd_sc_hd__dlxtn_1
     - D_GATE_N_hold_rising_rise_constraint
     - not written
     -
     -
     -
     -
   * - cold-40
     - sky130_fd_sc_hd__dlxtn_1
     - D_GATE_N_hold_rising_fall_constraint
     - not written
     -
     -
     -
     -
   * - cold-40
     - sky130_fd_sc_hd__dlxtn_1
     - GATE_N_GATE_N_min_pulse_width_fall_constraint
     - 3
     - 0.0
     - 234.7 (0.01)
     - 0.0
     - 77.1
   * - cold-40
     - sky130_fd_sc_hd__dfsbp_1
     - D_CLK_setup_rising_rise_constraint
     - not written
     -
     -
     -
     -
   * - cold-40
     - sky130_fd_sc_hd__dfsbp_1
     - D_CLK_setup_rising_fall_constraint
     - not written
     -
     -
     -
     -
   * - cold-40
     - sky130_fd_sc_hd__dfsbp_1
     - D_CLK_hold_rising_rise_constraint
     - not written
     -
     -
     -
     -
   * - cold-40
     - sky130_fd_sc_hd__dfsbp_1
     - D_CLK_hold_rising_fall_constraint
     - not written
     -
     -
     -
     -
   * - cold-40
     - sky130_fd_sc_hd__dfsbp_1
     - SET_B_CLK_recovery_rising_rise_constraint
     - not written
     -
     -
     -
     -
   * - cold-40
     - sky130_fd_sc_hd__dfsbp_1
     - SET_B_CLK_removal_rising_rise_constraint
     - not written
     -
     -
     -
     -
   * - cold-40
     - sky130_fd_sc_hd__dfsbp_1
     - CLK_CLK_min_pulse_width_rise_constraint
     - not written
     -
     -
     -
     -
   * - cold-40
     - sky130_fd_sc_hd__dfsbp_1
     - CLK_CLK_min_pulse_width_fall_constraint
     - not written
     -
     -
     -
     -
   * - cold-40
     - sky130_fd_sc_hd__dfsbp_1
     - SET_B_SET_B_min_pulse_width_fall_constraint
     - not written
     -
     -
     -
     -

Distances are ours minus the kit's. Percentages leave out kit values under 1 ps. 10 of the 41 tables written have a median over 100 ps, shown in bold.

Every table whose median lies over 100 ps is at cold-40, where the kit's tables come from the legacy ss models and ours from the combined ones (finding 12 of the architecture's design review). The difference grows with the related slew, and the worst points sit at a 5 ns clock. We looked at the waveform of dfrtp_4's clock inverter at cold-40 with CLK rising in 5 ns (20 to 80 %) on the extracted netlist, with both model sets (one-off decks on 2026-12-21, not kept). Its output ``a_27_47#`` crosses mid-rail when CLK has reached 0.988 V with the combined models and 1.029 V with the legacy ones, 0.977 ns and 1.191 ns after CLK's 50 % point. Every constraint of the cell is timed from CLK's 50 % point, so the internal clock that the legacy models give comes 214 ps later along the slow ramp, which is the size of the worst distances of dfrtp_4's tables at cold-40 (300 ps for setup rise at CLK 5 ns). dlclkp_2's hold rise (median 420 ps) was also written under the former node criterion, which the release run changes.

Not measured yet
----------------

Our own run of the kit-median measurement with the combined and the legacy models (finding 12) is not built (``plan:study:model-sets``), so the 13.3 % and 16.3 % at the ss corners are the architecture's figures and not ours.
