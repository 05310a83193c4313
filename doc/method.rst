Characterisation method
=======================

Every figure in the written libraries comes from our own ngspice 45 runs of the cell's netlist with the combined sky130 device models. This note gives the decks, the measurements and their checks, and the measured figures of the method itself. The figures name the run that made them.

Decks and blocks
----------------

For every cell and use one deck is built from ``templates/common.sp`` and one ``templates/point.sp`` a point. The deck loads ``libs.tech/combined/sky130.lib.spice`` once with the use's mismatch section (``tt_mm`` or ``ss_mm``), includes one netlist, and runs with ``alterparam MC_MM_SWITCH=0`` and ``reset``, which gives the models without mismatch. Each point changes the output load with ``alter`` on its capacitor and every input edge by an ``alter`` of the source's PWL vector, so the circuit is not parsed again. ngspice runs in batch with one thread and the kit's start-up settings (``ngbehavior=hsa``, ``ng_nomodcheck``), the same as the sign-off command.

A deck is made of blocks. The calibration and the timestep study run first, one block for each arc edge, and then one block for each arc edge's grid, its centre probes, the capacitance points, the leakage states, the input power of each pin and each refinement round. Each constraint table's first grid and its centre probes are a block each, and the searches of a refinement round go in blocks of at most eight. Each block writes ``name = value`` lines into its own results file, which ends with an ``end`` line so that a block cut short is never read. A block's results are cached under ``build/cache`` by the SHA-256 of

- the ngspice start-up settings,
- the deck's filled common part (model path and section, temperature, supplies, options, sources and the instance line),
- the block's own text, which holds the windows and steps derived from the calibration block,
- the netlist text (not its path, so that a copy of the project finds the same blocks), the model path and the ngspice version string,
- the text of the model library and of every file that it includes or calls, in any section (194 files for sky130A, among them the special_nfet_01v8 models under ``libs.ref/sky130_fd_pr``).

A deck holds only the blocks that missed the cache. The blocks of one round are spread over as many decks as there are workers (``-j``), and each worker runs its decks in a run folder of its own. A deck's output (stdout and stderr together, line-buffered) is split at the marker that each block echoes first, so every Error line is charged to the block that printed it. When ngspice is killed or a later block fails, the blocks already complete are still cached, and only the block in progress is lost. A measurement name is a hash of what the point is (edge, side state, slew, load), so a block's text does not change when its neighbours do.

After every run a script beside the deck prints ngspice's own CPU time, read from ``/proc`` (ngspice substitutes every ``$`` of a control line, so the reading cannot be written inline). The report gives each block kind's runs, simulated time and CPU time, and ``jetlvf char`` prints the runs done in a block and their rate every 25 runs.

ngspice exits with 0 after a refused ``alter`` and reports it on stderr only. Any output line that starts with ``Error`` therefore fails the deck, with two exceptions that name a failed measurement and nothing else: ``Error: measure NAME ...`` and the ``Error: &NAME: no such variable`` of the echo that follows it. A failed measurement is read as failed and is never given a value. A point with a failed measurement fails its arc, which is left out of the library and listed in the report. A transient that ngspice aborts (``Timestep too small``) fails the deck. An arc left out of a library must stand in ``signoff/pending`` as a ``left:arc`` row that names the use, and the CI stage that prints the list fails on a left-out arc without its row and on a row whose arc is written at every use.

Stimulus
--------

The catalogue entry of each arc edge gives the DC level of every input at the start, the prepare steps that put the cell in the state to be measured, the measured edge and, where the arc has side states, one list of extra prepare steps for each state. Prepare edges use the fastest slew of the arc's index. The measured edge is a linear ramp of slew / 0.6, from the header's 20 % and 80 % thresholds and its linear ``normalized_driver_waveform``.

The time after each step comes from a calibration block. Every side state of every arc edge is run at its fastest slew, at the first and at the last load, with 20 ns after each step. For every step the block measures each output's level before and after the step and the time at which the output came within 1 % of the supply of its new rail. After the measured edge it also finds the time at which the supply has settled (Power). The time after a step is then as follows.

- A step that moves an output is followed by 1.25 times that output's settle time, interpolated linearly in load.
- A step that moves no output is followed by the quiet gap, 1.25 times the slowest settle time of any calibrated step at the first load. It is meant to cover the internal nodes, which drive less than the lightest output load, and the comparison below finds no effect of it.
- From the last prepare step that moves an output (the capture) on, every prepare step is followed by at least the dwell, which is the window of the first landing (twice the cell's slowest response, half the sharp ramp plus delay plus output slew, plus 0.3 ns). Where no prepare step moves an output, the last one is followed by the dwell.
- The window after the measured edge is its own output's gap, or the supply's settle time interpolated linearly in load where that is longer.

Every corner of a source lies on a 1 fs grid, and every transient stops on a whole ps at or after the end of its window. dfsbp_1's timestep study at hot125 aborted with a timestep too small at the stop of its SET_B arc (57.69921833 ns, SET_B falling in 5 ns), in three runs that followed the deck's earlier runs. The same runs in a deck of their own ended normally, and with the corners on the 1 fs grid and the stop at 57.699218 ns the study deck still aborted. Stopping at 57.7 ns, the whole deck of 48 runs ended normally (one-off decks on 2026-12-21). The cause inside ngspice was not found.

A step that moves an output at one calibrated load and not at the other stops the run, and so does an output that is not within 10 % of a rail before or after a step, or that has not settled 20 ns after it.

The dwell is kept because some internal nodes creep for tens of ns after a capture. With CLK high after a 1 has been captured, node ``a_651_413#`` of dfrtp_4 is reached by the master latch's feedback only through a PMOS that passes a low, and it falls from 0.92 V to 0.72 V between 0.6 ns and 20 ns after the CLK edge. The clear arc's delay and slew with CLK high grow with it, as ``python3 bench/dwell.py`` shows at typ (RESET_B slew 1.5 ns, load 0.5 fF, clear with CLK and D high).

.. list-table::
   :header-rows: 1

   * - CLK edge end to RESET_B ramp start (ns)
     - ``a_651_413#`` (V)
     - Delay (ps)
     - Slew (ps)
   * - 0.6
     - 0.919
     - 920.66
     - 63.09
   * - 1.5
     - 0.855
     - 920.96
     - 63.81
   * - 5
     - 0.787
     - 921.46
     - 65.09
   * - 20
     - 0.716
     - 922.05
     - 66.71

No dwell is free of this creep, so the clear arc's CLK-high side states depend on the stimulus at the level of 1 ps, and longer histories read slower still. We keep the first landing's timing from the capture on, so that the written tables do not move. ``python3 bench/stimulus.py`` compares the stimulus with the first landing's, in which every step is followed by one dwell, at six points of every side state with the same time step. At typ, hot125 and cold-40 no delay or slew differs by more than 0.0005 ps. ``tests/test_stimulus.py`` repeats the comparison of the written values (slowest side state) within 0.2 ps at the slowest slew and first load at typ for CLK to Q rise and fall and the clear arc, and at the three clear points of review case S1 (``doc/design_review.rst``), where a dwell after the last prepare step only had missed by up to 0.44 ps.

Measurements
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Delay
     - From the time the input ramp crosses its 50 % threshold (known exactly from the PWL) to the output's 50 % crossing after the ramp starts (``meas trig at= ... targ``).
   * - Slew
     - The time between the output's 20 % and 80 % crossings, divided by the header's slew derate (1.0).
   * - Validity
     - The output is within 10 % of its start rail when the measured ramp starts and within 10 % of its end rail at the end of the window. A point that fails either check is a failed point.
   * - Side states
     - Each arc edge is measured in every side state the catalogue lists, and the slowest delay and slowest slew are written. The dfrtp_4 clear arc has four (CLK low or high, D low or high). The report gives the largest delay spread between states.
   * - Load limit
     - Inputs keep the header's ``default_max_transition``. An output's ``max_capacitance`` is the load at which its own written transition, driven at that slew, reaches ``default_max_transition``, the least over its transition tables, or the last load index where it never does. An arc left out of the library sets no limit.
   * - Pin capacitance
     - The charge drawn from the pin's source over each full input ramp, divided by the swing, at the middle slew of the CLK to Q index, with the output loaded by the first load index. Rise and fall are written as ``rise_capacitance`` and ``fall_capacitance``, and ``capacitance`` is their mean.

Delays and slews are measured as differences by ngspice, because ``echo`` keeps six significant digits, which is 0.1 ps on an absolute time of 80 ns.

Power
-----

Leakage and internal energy are taken from the two supply sources of the deck, ``vvpwr`` (VPWR) and ``vvpb`` (the n-well, VPB). ngspice counts a source's current as positive into its + node, so a supply that delivers reads negative, and the supplied charge is the negated integral. In the leakage blocks of the runs named below, the n-well carries 92 to 99 % of dfrtp_4's leakage at typ, all of it at cold-40 and 22 to 47 % at hot125.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``leakage_power``
     - VDD times the supply current of one static state, in the header's ``leakage_power_unit`` (1 nW). The current is the mean over the third and fourth quarters of a 10 ms window in which the state is held.
   * - ``cell_leakage_power``
     - The mean of ``leakage_power`` over the catalogue's states, with equal weights.
   * - Output ``rise_power``, ``fall_power``
     - E = (VDD Q - VDD I T - sum of C VDD dV - E_pin) / n, in pJ (``capacitive_load_unit`` times ``voltage_unit`` squared). Q is the supply charge from the start of the measured input ramp to the output's end-level measure, two time steps before the end of the point's window (T). I is the leakage current of the state that the cell is in after the edge. The sum is the charge that the loads take, with dV each output's measured swing over the window, and counts every output that rises, because a falling output returns its charge to ground. The measured output carries the point's load and every other output the first load. E_pin is the related pin's own written ``rise_power`` or ``fall_power`` for the direction of its edge, read at the point's slew by linear interpolation on the pin's index, and n is the number of outputs that the edge moves (2 for dfsbp_1's Q and Q_N, 1 elsewhere). Where an arc has side states, the largest energy is written.
   * - Input ``rise_power``, ``fall_power``
     - E = VDD Q - VDD I T for each edge of the pin, with Q over the edge's ramp and the 10 ns after it (T) and I the leakage of the state after the edge.

Every state of the catalogue's ``[[leakage]]`` list has a ``when`` string and a stimulus written like the capacitance entries. dfrtp_4 has twelve, over RESET_B, CLK, D and Q, because Q=1 cannot be reached with RESET_B low. Before any run the ``when`` must parse, name only pins of the cell and fix Q at the input levels that the stimulus leaves. In the leakage block each state is one transient. The prepare steps are run at the fastest slew of the index with 20 ns after each, and then the state is held for 10 ms with a largest step of 50 us. The run stops with the cell and the state named if the two quarters differ by more than 1 % (or 1 fA), if Q leaves the 10 % band of the rail that the ``when`` gives in the window's last half, or if a measure fails.

Each leakage run sets ``option method=gear gmin=1e-18`` and puts back ``method=trap gmin=1e-12`` after itself, so the other blocks of a deck are not changed. ``tests/test_power.py`` checks that every leakage run ends with the reset. The reasons are as follows.

- ngspice places gmin across every junction. At its default of 1e-12 S it adds about 30 pA at typ, twice the cell's own leakage. At 1e-18 S the current has converged (table below).
- Trapezoidal integration rings after the prepare edges and does not settle in the window, so the quarters of the state held after a capture differ by 1 % at typ and 6 % at cold-40 (table below). Gear settles. Gear does not conserve charge at large steps, so energies stay with the trapezoidal runs, which conserve it.
- Node ``a_651_413#`` (see Stimulus) floats after a capture with CLK high and settles by leakage alone, over microseconds at typ and far longer at -40 C. Its charging current is several times the cell's leakage until then. A run costs 234 to 312 time points in the run records whatever the window, because the step grows with it, so the window is long.

``python3 bench/leakage.py --use USE`` runs a state that the inputs decide and one held after a capture with each option and window. Its figures below (supply current in pA, third and fourth quarter of the window) were run in this tree on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Integration, gmin, window
     - typ, ``!RESET_B&!CLK&!D&!Q``
     - typ, ``RESET_B&CLK&D&Q``
     - cold-40, ``!RESET_B&!CLK&!D&!Q``
     - cold-40, ``RESET_B&CLK&D&Q``
   * - gear, gmin 1e-12 S, 10 ms
     - 43.169, 43.169
     - 46.041, 46.041
     - 28.577, 28.577
     - 31.538, 31.538
   * - gear, gmin 1e-15 S, 10 ms
     - 13.599, 13.599
     - 13.457, 13.458
     - 2.8325, 2.8325
     - 3.3418, 3.3405
   * - gear, gmin 1e-18 S, 10 ms (used)
     - 13.570, 13.570
     - 13.425, 13.425
     - 2.8070, 2.8070
     - 3.3142, 3.3128
   * - gear, gmin 1e-21 S, 10 ms
     - 13.570, 13.570
     - 13.425, 13.425
     - 2.8122, 2.8104
     - 3.3142, 3.3128
   * - trapezoidal, gmin 1e-18 S, 10 ms
     - 13.569, 13.569
     - 13.642, 13.498
     - 2.8064, 2.8064
     - 3.1122, 3.3126
   * - gear, gmin 1e-18 S, 2 us
     - 13.570, 13.570
     - 33.768, 27.583
     - 2.8070, 2.8070
     - 25.019, 18.205
   * - gear, gmin 1e-18 S, 100 us
     - 13.568, 13.568
     - 13.684, 13.591
     - 2.8053, 2.8052
     - 3.6520, 3.5612
   * - gear, gmin 1e-18 S, 1 ms
     - 13.569, 13.569
     - 13.426, 13.425
     - 2.8066, 2.8066
     - 3.3519, 3.3409

The state held after a capture reads 2.5 times its settled current at typ with a 2 us window, and at cold-40 it is still 1.1 % high after 1 ms, although its quarters agree within 0.33 % there.

A reader such as OpenSTA's ``report_power`` adds an input pin's ``internal_power`` on every transition of that pin and each output pin's on every transition of that output. One event is therefore the moving input's table plus the table of every output that moves, and the output tables leave out the related pin's own energy and share the rest, as the kit's tables do with the pin's share. The report gives, at the middle of each output table, the event's energy, the pin's own, the number of moving outputs and the written value. dfsbp_1's Q and Q_N each hold half of their shared event, because OpenSTA 3.1 reads no ``equal_or_opposite_output`` and adds both tables. Half of each output's own load-dependent part is then counted with the other output's table, about 1 fJ across the load index at typ in the runs of the review of this split (``doc/design_review.rst``), so a reader's sum stays within about 1 % of the event there.

The energy of an output arc is measured in the delay points that the grid, the probes and the refinement already run, at no extra run. The window is the point's own (see Stimulus). At its end the output is within 1 % of its rail and the supply has settled, because internal nodes can go on switching after the output has settled. With GATE taken low while CLK is high, dlclkp_2's GCLK falls to within 1 % of 0 V 0.176 ns after the start of the CLK ramp at typ (0.0231 ns, 0.5 fF), when the supplies have delivered 32.9 fJ of the 53.9 fJ that they deliver by 10 ns, because the latch that CLK opens takes the new 0 after that (the deck of the second simulation below).

The calibration run of each side state reads the supply charge and the output level at 21 fixed times from 0.1 ns to 15 ns after the start of the measured edge, up to a ns before the end of its 20 ns window. The energy still to come after such a time is the supply charge from then to the window's end times VDD, less for a rise the charge that the load takes over the same span, because a large load is still charging 20 ns after the edge (dfrtp_4's Q into 1.186 pF at hot125). The supply has settled at the first time from which that stays within 0.5 % of the window's energy, or within 0.05 fJ for an edge that draws almost nothing, and a supply that has not settled by the last time stops the run. Leakage is left in, because the most that any state leaks over the window (0.21 nW at hot125) is 0.004 fJ. The gap after the measured edge of every point is at least the settle time at its load, interpolated linearly between the calibrated loads, and the report lists the times of every side state at both loads.

In the run of CI's sample rows in this tree on 2026-12-22 (``jetlvf char --rows ci.rows --use USE -j 3``), the supply settled at typ as below, against the gap that the output alone gives (1.25 times its settle time). The supply sets the window at the first load of every side state at every use, and the output's own gap stays the longer at the last load. With GATE taken low, dlclkp_2's GCLK fall at the first load settles at 1.25 ns at hot125 and cold-40.

.. list-table::
   :header-rows: 1

   * - Arc edge, side state (typ)
     - First load, supply and output gap (ns)
     - Last load, supply and output gap (ns)
   * - dfrtp_4 CLK to Q rise
     - 1.25, 0.58
     - 5.0, 5.18
   * - dfrtp_4 CLK to Q fall
     - 1.25, 0.67
     - 2.0, 2.50
   * - dfrtp_4 RESET_B to Q fall, each of its four states
     - 0.8, 0.43
     - 2.0, 2.23
   * - dlclkp_2 CLK to GCLK rise
     - 0.4, 0.22
     - 4.0, 5.15
   * - dlclkp_2 CLK to GCLK fall, GATE high
     - 0.4, 0.19
     - 2.0, 2.07
   * - dlclkp_2 CLK to GCLK fall, GATE taken low
     - 0.8, 0.19
     - 1.5, 2.07

``python3 bench/cost.py --use typ,hot125,cold-40 -j 1 --kinds delay,power --against a6f69ce`` characterised dfrtp_4's delay and power rows from an empty cache with this tree and with a6f69ce, the tree before the change, six processes side by side on 2026-12-22 on the 8-core development machine, beside other characterisations. A grid point takes 1.04, 1.03 and 1.01 times the time points at typ, hot125 and cold-40 and 1.02, 1.00 and 1.01 times the CPU, and a centre probe 1.05, 1.04 and 1.02 times the time points. The calibration runs the same time points, because its measures add none.

The measured swing is subtracted rather than VDD, because the output may still be up to 1 % from its rail, and 1 % of C VDD squared at the last load (0.55 pF at typ) is 0.018 pJ, a third of the internal energy. The energy tables take the index of the arc's written delay tables, with the points added by refinement, and the kit's ``power_outputs_1`` template, renamed with the sizes for other sizes (``power_outputs_1_8_9``). They are not probed apart.

The energy of an input pin is measured in a block of its own, one run for each slew of the kit's ``internal_power`` index of that pin. The run uses the pin's capacitance stimulus: the prepare steps at the fastest slew, each followed by 10 ns, and then the pin moves away from its prepared level and back, each edge followed by 10 ns. Every output must stay within 10 % of one rail through both edges. D therefore moves with CLK low, through the open master latch. The largest step is 10 ps. In one-off runs of the CLK stimulus at typ in this tree, which are not kept as a bench, the CLK energies with a 10 ps step agreed within 0.03 % with a 3 ps step at slew 0.12 ns, and 10 ns after the ramp start of a CLK rise at slew 1.5 ns held all but 0.25 % of the charge of 40 ns.

The run records of ``jetlvf char cells.ci.txt --use USE -j 3`` in this tree on 2026-12-20 give the cost below, with another characterisation on the machine at the same time. The energy measures of the delay points add no runs.

.. list-table::
   :header-rows: 1

   * - Use
     - Leakage block, 12 runs (CPU s)
     - Input power blocks, 21 runs (CPU s)
     - Rest of the use (CPU s)
   * - typ
     - 1.5
     - 33.8
     - 482
   * - hot125
     - 1.3
     - 28.5
     - 834
   * - cold-40
     - 1.8
     - 32.9
     - 998

Nearly all of it is the input power runs, about 31 ns and 3,000 to 4,700 time points each. Halving the 10 ns after each step would halve it, and in the same one-off runs it would lose about 0.2 % of the CLK rise energy.

``tests/test_power.py`` compares the written figures at one point each with a second simulation, from hand-written decks in ``tests/cases`` and its own integration of the written waveform in numpy, over 20 ns after each edge of dfrtp_4 with C VDD squared subtracted for the rise. dlclkp_2's GCLK fall with GATE taken low is integrated over 10 ns less the supply current of the last ns over the window, and the energy of the first 5 ns must lie within 0.5 % of it, so that the supply is known to have settled. An output's figure is its table plus the related pin's own, as a reader adds them. The figures below are from its decks, run one-off against the typ library of CI's sample rows in this tree on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Figure
     - Point
     - Written
     - Second simulation
     - Bound
   * - ``leakage_power`` of ``!RESET_B&!CLK&!D&!Q`` (nW)
     - ``op`` analysis
     - 0.0244244
     - 0.0244238
     - 3 %
   * - Q ``rise_power`` related to CLK, with CLK's ``rise_power`` (pJ)
     - slew 1.5 ns, load 0.0533548 pF
     - 0.035639 + 0.018008
     - 0.053818
     - 5 %
   * - Q ``fall_power`` related to CLK, with CLK's ``rise_power`` (pJ)
     - slew 1.5 ns, load 0.0533548 pF
     - 0.038985 + 0.018008
     - 0.057068
     - 5 %
   * - CLK ``rise_power`` (pJ)
     - slew 0.122474 ns
     - 0.017823
     - 0.017881
     - 5 %
   * - CLK ``fall_power`` (pJ)
     - slew 0.122474 ns
     - 0.025460
     - 0.025460
     - 5 %
   * - dlclkp_2 GCLK ``fall_power`` related to CLK, GATE taken low while CLK is high, with CLK's ``fall_power`` (pJ)
     - slew 0.0230506 ns, load 0.0005 pF
     - 0.032722 + 0.021065
     - 0.053840
     - 5 %

The test point of the CLK to Q arc is where its rise and fall differ most (6 %), so the test, which also asserts that they differ by more than the bound, catches a swapped edge. The same test file adds the tables as a reader does for one event of each cell against a transistor run of the event (``doc/results.rst``, Power).

Refinement
----------

Index values are the kit's own for each table. After the grid run every cell of each delay and transition table is probed at its centre, the arithmetic mean of its index values on both axes. A probe misses when bilinear interpolation differs from it by more than 2.5 % of the probe or 1 ps, whichever is larger, which is half the sign-off bound. For each missed cell the midpoint of its interval is added to the index whose curvature explains the miss, or to both. The curvature along an axis is estimated from a parabola through the cell's two grid points and a neighbour, so a table that is straight in load but bent in slew gains only slew points. The new rows and columns are run, and the cells they touch are probed again. Refinement stops after three rounds, and a fourth probe set gives the verdict. The architecture has two rounds, but the dfrtp_4 clear arc's fall_transition at cold-40 bends sharply near 2 ns of RESET_B slew (flat below, about 20 ps/ns above), and two halvings left a miss of 2.96 ps (3.16 %) against a threshold of 2.34 ps. The third round brings it to 1.26 ps (1.33 %). An arc edge whose table still misses is left out of the library with its error. The added points are listed in the report.

Constraints
-----------

Every constraint is found by a search on the offset between two input edges, the second edge's 50 % point less the first's. The catalogue gives each table its start levels, prepare steps, the two edges, the output and the criterion (the ``[[constraint]]`` groups of ``cells/*.toml``). The related pin's edge takes the table's index_1 slew and the constrained pin's edge its index_2 slew. The output carries the first load index.

.. list-table::
   :header-rows: 1

   * - Table
     - First edge, second edge
     - Criterion
   * - setup_rising on D
     - D, CLK rise
     - push-out: Q moves to the new D
   * - hold_rising on D
     - CLK rise, D back to the stored value
     - push-out: Q moves to the old D, which is opposite to the stored value
   * - recovery_rising on RESET_B
     - RESET_B rise, CLK rise
     - push-out: Q rises to D = 1
   * - removal_rising on RESET_B
     - CLK rise, RESET_B rise
     - hold-off: Q stays low and node ``a_1283_21#`` high
   * - min_pulse_width on CLK, high and low
     - the two edges of the pulse, once with the latch taking a 1 and once taking a 0
     - push-out: Q takes the new value, the longer pulse is written
   * - min_pulse_width on RESET_B, low
     - the two edges of the pulse
     - push-out: Q falls at the falling edge
   * - dlxtn_1 setup_rising on D (to the closing GATE_N rise)
     - D, GATE_N rise
     - push-out of the D to Q delay, timed from D
   * - dlxtn_1 hold_rising on D
     - GATE_N rise, D
     - hold-off: Q and the latch node ``a_560_47#`` hold the stored value
   * - dlxtn_1 min_pulse_width on GATE_N, low
     - the two edges of the pulse, with D at 1 and at 0
     - push-out: Q takes D at the falling edge and keeps it, the longer pulse is written
   * - dfsbp_1 setup_rising and hold_rising on D, recovery_rising on SET_B
     - as for dfrtp_4, with SET_B in place of RESET_B and Q falling at recovery
     - push-out
   * - dfsbp_1 removal_rising on SET_B
     - CLK rise, SET_B rise, D low
     - hold-off: Q and the master node ``a_652_21#`` stay high
   * - dfsbp_1 min_pulse_width on CLK, high and low
     - the two edges of the pulse, once with the latch taking a 1 and once taking a 0
     - push-out, the longer pulse is written
   * - dfsbp_1 min_pulse_width on SET_B, low
     - the two edges of the pulse, Q stored low
     - push-out: Q rises at the falling edge
   * - dlclkp_2 setup_rising on GATE, rise
     - GATE rise, CLK rise
     - push-out: GCLK rises with CLK
   * - dlclkp_2 setup_rising on GATE, fall
     - GATE fall, CLK rise
     - hold-off: GCLK stays low
   * - dlclkp_2 hold_rising on GATE, rise
     - CLK rise, GATE rise
     - hold-off: GCLK stays low and the latch node ``a_477_413#`` high
   * - dlclkp_2 hold_rising on GATE, fall
     - CLK rise, GATE fall
     - push-out: GCLK rises with CLK and stays high, and ``a_477_413#`` keeps its 1
   * - dlclkp_2 min_pulse_width on CLK, low
     - the two edges of the pulse, GATE changed while CLK was high, to 0 and to 1
     - push-out: GCLK falls and stays low (taking a 0), or rises with CLK (taking a 1), the longer pulse is written

The criteria are these.

- Push-out. At the timed edge's ramp start the output is within 10 % of the supply of its old rail, and at the end of the window within 10 % of its new rail. Its 50 % crossing comes at most 10 % later after the timed edge's 50 % point than in the reference run. From the time it first comes within 10 % of its new rail to the end of the window it never leaves that band, so a later glitch fails.
- Hold-off. From the start of the earlier searched ramp to the end of the window, the output stays within 10 % of the supply of the rail it held at that start.
- Storage nodes. Every storage node that the catalogue names for a table, in hold-off and in push-out alike, must stay on the side of mid-rail that it held at the start of the earlier searched ramp through the window, and end the window within 10 % of the supply of that rail. A node pulled towards mid-rail and back, or coupled past its own rail by fast edges on its neighbours (dlxtn_1's ``a_560_47#`` reaches -0.26 V with GATE_N and D at 0.01 ns), upsets nothing. A band through the window made the tables longer than the cell needs and made the latch holds follow the time step that samples the node's dip (finding 18 of ``doc/design_review.rst``). Where the output does not move it stays within a few mV until the latch flips, so the output band alone would place a hold-off at the flip itself, and mid-rail keeps a margin before it. The band at the window's end catches a flip that has begun but not yet reached mid-rail.
- Window. The window ends two steps before the run's stop, which is the dwell after the later searched ramp, at least the quiet gap. A search run has no event after its two searched edges, so a clock gate's latch, which the run closes, does not open again inside it, and a late flip has settled far enough to show in the end band.

dfrtp_4's removal names ``a_1283_21#``, the node that the clear holds high and that Q follows. The slave node ``a_1108_47#`` cannot serve, because it takes the master's level for a moment at the CLK edge even when the clear holds. For the same reason dfsbp_1's removal names the master's NAND output ``a_652_21#``, which SET_B holds high, and not the slave node ``a_1028_413#``, which the slave's clocked inverter drags to 1.52 V at the CLK edge while the preset still holds. dlxtn_1's hold names ``a_560_47#``, the node that the input and feedback clocked inverters drive and that Q follows. Its output node ``a_715_21#`` was tried and made both hold tables fail the step study (0.953 ps between the 10 ps and the 1 ps step at 0.01 ns by 0.01 ns), and it reads a hold about 100 ps looser than the node that is upset.

The clock gate dlclkp_2 keeps GATE in a latch that is open while CLK is low, and GCLK is CLK and the latch's output through a NAND and an inverter. Gating off (GATE falling before CLK rises) passes when GCLK stays low through the high phase. Its hold-off names no storage node, because the latch node follows GATE while the latch is open and so moves in every passing run, and GCLK itself shows the latch through the whole high phase. A late fall of GATE after a stored 1 must let GCLK rise with CLK and stay high until the end of the window. There the output moves, so it is judged by push-out with no later glitch, and the latch node ``a_477_413#`` must keep its 1 by the storage-node rule. A push-out run whose node fails that rule fails with no margin. The CLK pulse width is searched for the open latch taking a 0, so that GCLK stays low after the pulse, and taking a 1, so that GCLK rises with CLK after it.

Every clock pulse width is searched once for each value that the latch can take through the pulse, the slave's value through a flip-flop's high pulse and the master's through its low pulse, and the longer pulse is written (case L1 and finding 19 of ``doc/design_review.rst``). Each of the two searches has its own start state and reference, and they run one after the other in the point's block, so a point costs two searches. A capture that fails fails the point. The characterisation report gives, for each point, both values and the capture that binds. A set or clear pulse has one search, which starts from the opposite stored value.

The search is written in ngspice's control language (``templates/search.sp``), so one deck runs every search of a block without Python in the loop. The reference run places the edges both full ramps plus 2 ns apart, and a second run 2 ns further apart must give the same delay within 0.5 %, or the point fails. A search starts from a forecast of its value with a first half-width (below), and its bracket doubles outward until its ends disagree, the last doubling stopping at a half-width of 16 times both full ramps plus 1 ns, whatever the first half-width was. It is then narrowed to 0.25 ps. The passing end is written. A point whose ends never disagree, whose early end passes while its late end fails, or which needs more runs than the bracket allows fails its table, and no value is given. A pulse whose two edges share a pin cannot be shorter than one full ramp, so the search's early end stops there, and a pulse that works at that width is written at it.

The bracket is narrowed by false position where it can be and by bisection otherwise. Each run reports a margin with the sign of its verdict, at most 0 on a pass and above 0 on a fail. For push-out it is the delay's excess over the limit, relative to the limit. A run has no margin where none of its verdict's sign exists, which is when the output never arrives or when a later glitch fails a run whose delay is short enough. A hold-off run has none either, because its excursion past the band jumps from 0 to nearly the full swing across the edge, and false position there took more runs than bisection (case K6 of ``doc/design_review.rst``). When both ends of the bracket have a margin, the next offset is where the straight line between them crosses zero, and an end that is kept twice running has its margin halved (the Illinois rule), so that both ends close in. An estimate within half the resolution of an end is moved to 0.45 of the resolution inside it, so that the next run can close the bracket. Two such steps that together do not halve the bracket are followed by a bisection, so the bracket halves at least every third run, and the run limit allows for that. The stop is the bisection's: the ends disagree and lie at most 0.25 ps apart. The margins only choose where to run next.

A search run does not play the table's prepare steps. Each table with prepare steps has one state run per use, which plays them from the start levels, each step followed by the quiet gap, and reads the voltage of every state node (the netlist's internal nodes and the outputs) 60 ps before the end of the last gap. Every run of the table's searches then starts with the inputs at their prepared levels and each state node held at its read voltage by a holder, a behavioural current source of 10 S towards that voltage. The holders set the operating point and let go along a ramp from 20 to 40 ps, after which they carry exactly no current, and the searched edges start at 0.1 ns or later. The 60 ps between the release and the earliest edge is the time by which the state is read early, so that nodes that still creep have crept as far as after the prepare when the edges come. Outside a search the holders are off, so delay and power runs in the same deck are not held. A table without prepare steps starts from the operating point of its start levels. The state holds nodes that are still creeping or float off their rails (dfrtp_4's ``a_639_47#`` at -0.18 V after D falls), which the runs take over as the prepare left them. A prepare of four steps filled about 60 % of a hold run's time points at typ, and a held run of dfrtp_4's hold rise at typ gave the same CLK to Q delay as the prepared run within 0.01 ps (one-off decks on 2026-12-21, not kept, 182 time points against 482). ``tests/test_held.py`` repeats the comparison with the flow's own state run and holders, within 0.1 ps.

Each transient of a search runs with the largest step held at 10 ps, and a table that its step study sizes finer runs a finer step near its searched edges (Constraint step and noise study, below). The edge corners are put on a 1 fs grid, because a corner a few 1e-23 s from a time point that ngspice reached by summing steps made the transient abort with a timestep too small, and the stop on a whole ps (see Stimulus). An aborted transient fails the deck, unless the search's run says that it reached its stop within 1 fs. The later searched edge is followed by the dwell. Every searched edge also gets two guard corners on its source: a flat one 0.13 of the step before its start, on the first searched edge of a pin, and one on the ramp as far before its end. ngspice cuts the step after a breakpoint to a tenth of the step that reached it, so without the guards the step into an edge's first corner was the full 10 ps when the corner happened to fall on the solver's time grid and a fraction of it otherwise, and the constraint moved with the edges' place on that grid (below).

dlclkp_2's GATE holds watch the latch node ``a_477_413#``. Under the earlier rule, which held it within its band through the window, its dip near the boundary depended on the step, and the figures of this paragraph were taken under that rule and under the earlier step study at one point a kind, against 0.5 % or 0.2 ps. At 10 ps that study of hold rise disagreed with the 1 ps search by 0.328 ps, so the group was left out and listed. One-off searches at typ, 0.01 ns by 0.01 ns, to 0.01 ps, on this tree (2026-12-20, ``reltol`` 1e-4 for the fine steps, script not kept) gave the values below. A largest step of 2.5 ps agrees with the fine searches, but a line search at 2.5 ps ran at about a tenth of the runs a second of one at 10 ps, so the group at three uses would take several hundred CPU minutes. The finer step near the searched edges of the step study below costs far less. Tightening ``reltol`` to 1e-4 at 10 ps gave 1.616 ps and 6.362 ps, which does not help hold fall.

.. list-table::
   :header-rows: 1

   * - Largest step (ps)
     - Hold rise (ps)
     - Hold fall (ps)
   * - 10
     - 1.758
     - 6.417
   * - 5
     - 1.482
     - 6.851
   * - 2.5
     - 1.419
     - 7.103
   * - 1 (fine)
     - 1.427
     - 7.151
   * - 0.5 (fine)
     - 1.435
     - 7.151
   * - 0.25 (fine)
     - 1.435
     - 7.151

Hold fall at 10 ps is 0.73 ps from the fine value, more than hold rise, so a study of hold rise alone could pass a step that hold fall does not meet. Each table is now studied on its own.

The guards were measured with one-off searches to 0.01 ps at typ, related and constrained slew 0.01 ns, with both edges moved by 0 to 5/6 of the 10 ps step in steps of 1/6, on this tree without the guards and with them (2026-12-20, scripts not kept). The noise is the largest difference over the six shifts, and the step error the difference from the same search at 1 ps with ``reltol`` 1e-4.

.. list-table::
   :header-rows: 1

   * - Table
     - Noise without guards
     - Noise with guards
     - Step error without guards
     - Step error with guards
   * - setup_rising, rise_constraint
     - 0.021 ps
     - 0.007 ps
     - 0.31 ps
     - 0.10 ps
   * - hold_rising, fall_constraint
     - 0.731 ps (the shift of 0 alone)
     - 0.007 ps
     - 0.87 ps
     - 0.02 ps

At hot125 the same comparison of the guarded search at 50, 20 and 10 ps against 2 ps with ``reltol`` 1e-4, at the first and last kit point of every table, gave up to 5.2 ps at 50 ps, 1.34 ps at 20 ps and 0.58 ps at 10 ps, so the step stays at 10 ps. The noise study of the flow (below) repeats the noise measurement at one point of every kind at every use.

Constraint criteria
~~~~~~~~~~~~~~~~~~~

The storage-node rule and the two captures of a clock pulse were checked by one-off searches with the flow's own search, at the points where the earlier rule and sign-off disagreed most and at the first kit point of every latch hold and clock pulse (``python3 bench/criteria.py -j 6`` on this tree, 2026-12-21, 6.8 ngspice CPU minutes beyond the blocks already cached, record in ``tests/cases/criteria_points.json``). The release library's value is interpolated from ``lib/USE.lib``, which was made with the earlier rule (the band through the window and one capture), and the kit's from its Liberty of the use (ss_100C_1v60 for hot125, 25 C cooler). The kit's tables were made with another criterion and, at the ss corners, other models, so they are a reference and not a bound.

.. list-table::
   :header-rows: 1

   * - Use
     - Table
     - Related, constrained (ns)
     - Today's criteria (ps)
     - Release library (ps)
     - Kit (ps)
   * - hot125
     - dlclkp_2 GATE hold_rising, rise
     - 0.996, 0.337
     - -47.59
     - 82.63
     - -80.17
   * - typ
     - dfsbp_1 SET_B removal_rising
     - 0.5, 1.0
     - 249.72
     - 363.25
     - 248.38
   * - typ
     - dfrtp_4 RESET_B removal_rising
     - 0.01, 0.01
     - 275.87
     - 299.07
     - 301.07
   * - typ
     - dlclkp_2 GATE hold_rising, rise
     - 0.01, 0.01
     - -31.16
     - not written
     - -54.15
   * - typ
     - dlclkp_2 GATE hold_rising, fall
     - 0.01, 0.01
     - -101.67
     - not written
     - -112.75
   * - typ
     - dlxtn_1 D hold_rising, rise
     - 0.01, 0.01
     - -120.08
     - not written
     - -149.37
   * - typ
     - dlxtn_1 D hold_rising, fall
     - 0.01, 0.01
     - -85.52
     - not written
     - -96.88

The latch holds at typ are not in the release library, because the step study left them out under the earlier rule. dfsbp_1's removal now lies within 1.4 ps of the kit, where the band held it 115 ps longer. At hot125 the clock gate's hold rise comes 130 ps down and keeps 46 ps of margin before the flip, which a judge of the window's end alone places at about -94 ps.

A sweep of dlclkp_2's GATE hold fall at typ, 0.01 ns by 0.01 ns, at fixed offsets with the flow's own search text (2026-12-21, script not kept) shows where the margin of a push-out with a held node comes from. The latch node ``a_477_413#`` holds 0 V while the latch holds its 1. It peaks at 0.891 V and comes back at -100 ps, crosses mid-rail at -105 ps (0.917 V) and still comes back while GCLK rises and stays high down to -135 ps, and the latch flips between -135 and -140 ps. So the node rule places the hold 34 ps before the flip, where the push-out on GCLK alone would place it at about -135 ps.

The clock pulses at typ, related slew 0.01 ns, were searched on both captures.

.. list-table::
   :header-rows: 1

   * - Table
     - Taking a 1 (ps)
     - Taking a 0 (ps)
     - Written (ps)
     - Release library (ps)
     - Kit (ps)
   * - dfrtp_4 CLK high pulse
     - 194.69
     - 155.04
     - 194.69
     - 194.69
     - 197.25
   * - dfrtp_4 CLK low pulse
     - 195.12
     - 233.75
     - 233.75
     - 195.12
     - 210.43
   * - dfsbp_1 CLK high pulse
     - 414.84
     - 161.96
     - 414.84
     - 414.84
     - 412.56
   * - dfsbp_1 CLK low pulse
     - 181.70
     - 219.35
     - 219.35
     - 219.35
     - 192.85
   * - dlclkp_2 CLK low pulse
     - 227.28
     - 259.17
     - 259.17
     - 259.17
     - 132.80
   * - dlxtn_1 GATE_N low pulse
     - 254.24
     - 158.52
     - 254.24
     - 254.24
     - 139.03

The slow tests simulate each of these kinds again at typ with decks of their own, which play the prepare steps in real time and have no guard corners (``tests/test_disturb.py``, ``tests/test_cells.py`` and ``tests/second_simulation.py``). dfsbp_1's removal, both hold rises and dlclkp_2's CLK low pulse on both captures work at the value and are disturbed 30 % short. At dfrtp_4's removal, dlclkp_2's GATE hold fall and dlxtn_1's D hold fall the node's mid-rail crossing lies within about 1 ps of the written value, and those decks read it on the other side, so the three are listed misses in ``signoff/pending``. The node's peak near the boundary moves by 6 to 13 mV between these decks and the search's, and by as much with a 0.2 ps step, so the step still matters under the node rule. The step across each table is the subject of the time-step change that follows. Where the output does not move, mid-rail keeps its margin: dlclkp_2's hold rise is placed at -31.16 ps and its latch flips between -55 and -56.5 ps, and dlxtn_1's at -120.08 ps with the flip between -160 and -170 ps.

dfrtp_4's CLK low pulse was judged on the master taking a 1, and taking a 0 needs 38.6 ps more at this point, so the release library's value is too short by that much until the release run writes it again. The other tables were already judged on the binding capture at this point.

Shared references
~~~~~~~~~~~~~~~~~

A push-out reference depends on the timed edge's slew and on the load, which is always the first load index, so the points of a table at one timed slew can share one reference and its confirmation, run once in the first block that needs it and carried into later blocks as a number (and so into their cache keys). Whether a table may share is measured at each use before its line searches, because the reference also moves a little with the other edge's slew. Every kit grid point's own reference is run, and at the first and last kit related slew the last constrained slew is searched to 0.01 ps with its own reference and again with the one found at the first constrained slew. A table shares only where every own reference is within 0.5 % of the shared one at its slew and neither search moves by more than 0.25 ps; otherwise every search of the table runs its own reference. The 0.5 % alone does not protect the table: at hot125 recovery the references differ by 0.41 % and the search moves by 36 ps, because the push-out delay hardly changes with the offset there (case G1 of ``doc/design_review.rst``). Hold-off tables need no reference delay and share theirs.

Lines, placement and refinement
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A table's index values start from the kit's own and are placed from line searches along its edges. Each axis is sampled at the kit's values and at five log-spaced slews strictly inside the first kit interval, where the constraints bend most. The four edge lines (each axis at the other's first and last kit value) are searched at those samples in one block a table, in the order related slew at the first constrained slew, constrained slew at the first related slew, and then the two far lines, so that every line but the first starts at a corner that an earlier line found. Each search starts at a forecast that ngspice works out from results found earlier in the same block: the polynomial, up to a quadratic, through the nearest finished points of the line, added to the parallel line's value where that line is done. The first half-width is 1.5 times the difference between the quadratic and the straight forecast, and at least 1.5 ps. With one finished point the start is flat with a half-width of 0.5 ns a ns of slew, and with none (the first corner, or a forecast whose point failed) it is the wide start of both full ramps plus 1 ns.

Index values are then placed on each axis. The bound of an interval is a quarter of the playback bound (5 % or 2 ps) at the smallest magnitude that the table reaches in the interval's band across the whole table, read from the edge lines and, inside, from their transfinite (Coons) interpolation. A band in which the table changes sign is placed against 0.5 ps. The estimated miss of linear interpolation over an interval is the largest deviation from its chord of the samples inside it and, at the middle of each pair of neighbouring samples, of a parabola through three neighbouring samples. The placement takes the fewest samples, the kit's values among them, that keep every interval within its bound on both lines of the axis, and of those the set whose worst interval misses least. Where two neighbouring samples already miss, their midpoint is searched on both lines in a further line round, for at most two rounds. The report lists every added value with its reason.

The placed grid's inner points are then searched, one block a timed slew, each starting at the Coons interpolation plus the Coons miss of the point before it in that block, with a half-width of 1.5 times the change of that miss from the point before, at least 1.5 ps. In the next round every cell is probed at its centre, each probe starting at the bilinear interpolation of the finished grid plus the bend that the Coons interpolation adds there, with a half-width of half that bend, at least 1.5 ps. Where a cell bends one way along one axis and the other way along the other, its centre probe reads the difference of the two misses, so it is also probed at the midpoints of its four edges when the larger of the two misses that the grid's curvature estimates reaches half the refinement threshold. Probes run in blocks of at most eight at one timed slew, and a block whose slew has no reference yet runs its own, so a slew split over two blocks has its reference run twice (about 3 % of a probe round, case H3 of ``doc/design_review.rst``). A probe misses when bilinear interpolation differs from it by more than 2.5 % or 1 ps, whichever is larger. A missed centre adds the midpoint of its interval to the axis that the curvature names, and a missed edge midpoint adds the midpoint on its own axis. Refinement runs for at most two rounds, and its new points and probes start at the Coons forecast corrected by the bilinear interpolation of its misses on the grid before the round. Every probe of an earlier round that still lies at a cell's centre or edge midpoint is judged again against the refined grid. After the last round a table is written when every such probe is within 5 % or 2 ps, the bound of the constraint playback gate, and is left out with its worst probe otherwise.

A pulse-width table has one axis, so it has one line, placed as above, and every point of its grid is a line sample. Its intervals are probed at their centres and refined for at most two rounds. A pulse-width table also has a knee. Below it the value is the cell's own limit, and above it the search's floor, the narrowest pulse that one pin's two full ramps can make, which is a straight line in slew. A midpoint cannot follow the knee, so an interval whose upper end is on its floor (within 0.25 ps) and whose lower end is above its own floor gets the knee instead. The knee is where the floor meets the limit's line through the lower end. The line's slope comes from the interval's centre probe when that probe is above its floor, else from the segment below the lower end when that point is above its own floor, and is flat otherwise. A knee nearer than 1 ps of slew to either end falls back to the midpoint. The written line across such an interval lies above both the limit and the floor and is furthest off at the knee, where no probe lies. Every such interval is therefore also judged by a knee check, an estimated miss equal to the lower end's excess over its floor times the share of the interval above the knee, which refines and decides like a probe. An interval whose knee lies at or past its upper end gets no check, because the upper end is then the knee. The check assumes a straight limit, and on a concave one it reads low (case K4). The report names knee checks as such.

Constraint step and noise study
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every constraint table has its own step and noise study, once its line searches have placed its index values and before its grid is searched. The study points are:

- the four kit corners (a pulse-width table has its two kit ends),
- on each edge line, the line sample nearest each zero crossing,
- the line sample next to the fast-related, slow-constrained corner on the slow-constrained edge, and the one next to the slow-related, fast-constrained corner on the slow-related edge.

At each point the search at the table's step is run with both searched edges moved by 0, 1/3 and 2/3 of the step near them, and once at 1 ps with ``reltol`` 1e-4 over the whole transient. All start at the line result with a half-width of 2 ps and close to 0.01 ps. The unshifted search must lie within a quarter of the playback bound at the smallest magnitude of the table's edge lines of the 1 ps search, which is 0.5 ps where the lines cross zero and 1.25 % of their least magnitude elsewhere, because the 2 ps floor is spent as 1 ps of interpolation, 0.5 ps of step, 0.25 ps of resolution and 0.25 ps of noise. The three shifted searches must lie within 0.25 ps of one another.

A table that misses at 10 ps is studied again with a finer largest step from 200 ps before to 600 ps after each searched edge's 50 % point, 5 ps first, then 2 ps and 1 ps, until one passes at every study point. The line sample nearest the worst study point at 10 ps that is no study point itself is then searched at that step and at 1 ps, and a miss there takes the next finer step. The table is then searched again from its references and lines at the chosen step, each line search starting at the value found before. A table that misses at 1 ps near its edges is left out with its worst point.

The figures below, for the tables of CI's sample at typ, come from the clean-clone run of ``.ci/run`` at 538189d pinned to two cores on 2026-12-21, through ``python3 bench/step_study.py build/lib/typ.report.json``. The worst point is the one with the largest error against its tolerance, which is 0.5 ps for the four tables that cross zero and 1.25 % of the least magnitude for the removal. The last error column is the worst of the study points and the inner point at the step chosen. The study of those five tables took 13.34 ngspice CPU minutes at 1 ps and 11.39 at the noise shifts, and the tables' other searches at 5 ps near the edges made the three rows 3.1 times as costly as at e9d481f (93.42 against 29.75 CPU minutes) (CI budget, below). The release run, which studies every other table at every use, had not finished when this was written (``plan:release:step-study``).

.. list-table::
   :header-rows: 1

   * - Table
     - Study points
     - Worst point at 10 ps (related, constrained ns)
     - Error at 10 ps (ps)
     - Tolerance (ps)
     - Largest noise spread at 10 ps (ps)
     - Step near the edges (ps)
     - Worst error at that step (ps)
   * - setup_rising rise
     - 7
     - 1.5, 0.0192 (zero crossing)
     - 0.579
     - 0.500
     - 0.001
     - 5
     - 0.100
   * - setup_rising fall
     - 8
     - 0.5, 0.01 (zero crossing)
     - 0.750
     - 0.500
     - 0.007
     - 5
     - 0.133
   * - hold_rising rise
     - 8
     - 1.5, 0.0192 (slow related, fast constrained)
     - 0.615
     - 0.500
     - 0.014
     - 5
     - 0.096
   * - hold_rising fall
     - 8
     - 0.1357, 0.01 (zero crossing)
     - 0.656
     - 0.500
     - 0.005
     - 5
     - 0.427
   * - removal_rising
     - 6
     - 0.0192, 1.5 (fast related, slow constrained)
     - 0.297
     - 3.438
     - 0.008
     - 10
     - 0.297

ngspice takes one largest step for a whole transient, so the finer step is made with breakpoints. Two step sources (``vstep1`` and ``vstep2``, at 0 V and connected to nothing else) get a corner every two finer steps across each edge's window, on one grid that starts at the first searched edge's 50 % point and on the 1 fs grid of the edge corners. After each breakpoint ngspice cuts its step to a tenth and doubles it from there, so the largest step is about the finer step (1.03 ps for breakpoints every 2 ps and 2.10 ps for every 4 ps, on an RC with one edge, ``tests/test_step_study.py``). Such a window costs about two time points a finer step. A first version put the breakpoints on multiples of their spacing in absolute time. The edges then moved against the breakpoints with the noise shift, and dfrtp_4's setup fall and hold fall at typ spread by up to 0.37 ps across the shifts at 5 ps. Anchored at the first edge, the same points spread by at most 0.01 ps and lie within 0.18 ps of the 1 ps search (one-off searches on 2026-12-21, script not kept).

ngspice-45 now and then aborts a transient with a timestep too small on a step of about 1e-23 s at its stop, after every point that the verdict reads (dfrtp_4's hold fall at typ, 1.28e-21 s short of its stop at 4.582 ns, with the 5 ps window on absolute time). Every search run therefore echoes how far short of its stop it came. ``jetlvf/run.py`` accepts an aborted transient only where that line follows it and gives at most 1 fs, and a run that stops short by more is run once more ending 1 ps later. That run again may not abort.

The constraint playback gate (``jetlvf playback``) searches each written table again at its validation points, in a deck of its own at 1 ps with ``reltol`` 1e-4 over the whole transient, so that it does not share a table's step error, and compares the table's interpolation there within 5 % or 2 ps. Each search starts at the written table's value with a half-width of twice the bound and doubles outward until its bracket holds the edge, so the start sets the cost and not the result. Besides the geometric mean of the second and third kit index values, a two-axis table has a validation point in its fast-related, slow-constrained kit cell, one in its slow-related, fast-constrained kit cell and one in the kit cell where its edge lines come nearest zero, read from the table's values at the kit points of its edges (a kit segment that changes sign, or else whose nearer end lies nearest zero, names the cell beside it). A point lies at the geometric middle of its cell, except in a first kit interval, whose line samples hold that middle, where it lies at the geometric middle of the two line samples around it. The characterisation keeps every grid line off all the points. Its searches run on a netlist that Magic extracts afresh from the kit's layout into ``build/extract/playback-USE``, and not on the committed netlist that built the library, so that a committed netlist that has drifted from the layout moves the table and not its reference. The clock-inverter fault of dlclkp_2 is such a drift. When the two texts are equal, the blocks are the same and come from the cache, and the playback prints any cell whose fresh netlist differs.

Timestep study
--------------

The largest time step of a point is the calibrated output slew at its load divided by a share, held between 0.5 ps and 10 ps. The share is chosen for each cell and use by a study that runs after the calibration and before the grid. At each end of the grid of every arc edge (the fastest slew at the first load, where the step is smallest, and the slowest slew at the last load, where it is 10 ps) the point is run with the shares 25, 12 and 8, and once more with a tenth of the 1/25 step and ``reltol`` at 1e-4 instead of 1e-3. The coarsest share whose delays and slews all agree with that reference within 0.5 % or 0.2 ps is used for every table of the cell. When none agrees, 1/25 is used, and ``jetlvf char`` writes no library. The report lists the points of the chosen share and the largest difference of each candidate.

.. list-table::
   :header-rows: 1

   * - Use
     - 1/25
     - 1/12
     - 1/8
     - Chosen
   * - typ
     - 0.190 ps
     - 0.190 ps
     - 0.433 ps, misses
     - 1/12
   * - hot125
     - 0.098 ps
     - 0.542 ps
     - 0.843 ps, misses
     - 1/12
   * - cold-40
     - 0.110 ps
     - 0.601 ps
     - 1.038 ps
     - 1/8

The figures are from the clean-clone CI run of daa358f on 2026-12-20 (``jetlvf char cells.ci.txt --use USE -j 3``). The table gives the chosen share's points at cold-40.

.. list-table::
   :header-rows: 1

   * - Arc edge and table
     - Slew (ns)
     - Load (pF)
     - Step (ps)
     - Difference (ps)
   * - CLK to Q rise, cell_rise
     - 0.01
     - 0.0005
     - 7.26
     - 0.455
   * - CLK to Q rise, rise_transition
     - 0.01
     - 0.0005
     - 7.26
     - 0.205
   * - CLK to Q rise, cell_rise
     - 5
     - 0.8865
     - 10.00
     - 0.020
   * - CLK to Q rise, rise_transition
     - 5
     - 0.8865
     - 10.00
     - 0.000
   * - CLK to Q fall, cell_fall
     - 0.01
     - 0.0005
     - 7.26
     - 0.389
   * - CLK to Q fall, fall_transition
     - 0.01
     - 0.0005
     - 7.26
     - 0.070
   * - CLK to Q fall, cell_fall
     - 5
     - 0.8865
     - 10.00
     - 0.110
   * - CLK to Q fall, fall_transition
     - 5
     - 0.8865
     - 10.00
     - 0.020
   * - RESET_B to Q fall (clear), cell_fall
     - 0.01
     - 0.0005
     - 7.26
     - 1.038
   * - RESET_B to Q fall (clear), fall_transition
     - 0.01
     - 0.0005
     - 7.26
     - 0.070
   * - RESET_B to Q fall (clear), cell_fall
     - 5
     - 0.8865
     - 10.00
     - 0.010
   * - RESET_B to Q fall (clear), fall_transition
     - 5
     - 0.8865
     - 10.00
     - 0.010

The libraries of that run differ from the first landing's by at most 0.80 ps at typ, 0.91 ps at hot125 and 1.66 ps at cold-40 (each in the clear arc's delay at the fastest slew), and by at most 0.26 %, 0.26 % and 0.41 % (each in a CLK to Q rise_transition at the first load). Most of that is the coarser step. The index values and the refinement points are the same.

Timed paths
-----------

``jetlvf paths`` builds small designs from the library's cells, times them in OpenSTA with a propagated clock and runs the same designs in ngspice on the extracted subcircuits with the same stimulus. Every arrival must be within 10 % of ngspice's. The clock has a period of 4 ns and a slew of 0.1 ns, and the data input rises 2 ns before the first rising clock edge and falls one period later. RESET_B is low until 1 ns in SPICE and is held high by case analysis in OpenSTA, which also disables the clear arcs. Each deck includes the netlist of every cell that it instantiates.

.. list-table::
   :header-rows: 1

   * - Chain
     - Cells
     - Held ports
     - Endpoints
     - Wires (fF)
   * - dfrtp_4
     - four dfrtp_4 in a shift register
     - none
     - ff2/D, ff3/D, ff4/D, q
     - 5, 20, 50, 150
   * - latch
     - dfrtp_4, dlxtn_1 and dfrtp_4
     - GATE_N low
     - lat/D, ff2/D, q
     - 20, 50, 150
   * - gated_clock
     - dlclkp_2 whose GCLK clocks a dfrtp_4
     - GATE high
     - ff1/CLK, q
     - 20, 150

With GATE_N held low the latch is transparent, and OpenSTA times its D to Q arc as a step of the path from ff1 to ff2. The endpoint ff1/CLK of the gated clock is the clock's arrival at that pin, counted from the clock port's edge of the same direction, so it is the CLK to GCLK delay into 20 fF and the flop's pin. A latency of zero there fails, because it means that the clock was not propagated through the gate. In ngspice GATE is high from the start, so the clock gate's latch holds 1 before the first rising edge.

The default is the dfrtp_4 chain alone, and ``--chains`` takes a comma list. A chain whose cell the library does not hold fails with the cell's name before any tool runs.

Run time
--------

A run's cost is set by the number of time points, because the largest step holds over the whole transient and the per-run cost of ``alter``, the operating point and ``destroy`` is about 0.01 s. The stimulus therefore keeps quiet time short, and the time step follows the output slew of the load.

``python3 bench/cost.py --use typ -j 2 --against 41ea2d0`` characterises dfrtp_4 at typ from an empty cache twice side by side, with this tree and with 41ea2d0, which has the first landing's stimulus and these run records. It also times eight of the grid points again, each as a deck of its own. It is a benchmark and gates nothing. Its figures are ngspice CPU time and the time points that ngspice reports for each transient. The time points do not depend on the machine, and the CPU times of the two trees come from one run. The run below was made on 2026-12-20 at 7103c43 on the 8-core development machine, with a CI run going at the same time.

.. list-table::
   :header-rows: 1

   * - Block kind
     - Runs
     - Simulated ns a run, before and after
     - CPU s a table point, before and after
     - Time points a table point, before and after
     - Ratio of CPU, of time points
   * - calibration
     - 6, 12
     - 73.6, 76.9
     - 3.05, 7.39
     - 7,391, 15,451
     - 2.42, 2.09
   * - grid
     - 294
     - 9.83, 7.16
     - 2.34, 1.14
     - 5,600, 2,436
     - 0.49, 0.43
   * - centre probes
     - 216
     - 8.83, 6.48
     - 2.18, 1.09
     - 5,308, 2,246
     - 0.50, 0.42
   * - refinement
     - 236
     - 9.45, 6.80
     - 4.29, 1.68
     - 9,922, 4,035
     - 0.39, 0.41
   * - timestep study
     - 6, 24
     - 15.2, 11.4
     - 10.1, 10.8
     - 28,414, 26,843
     - 1.07, 0.94
   * - capacitance
     - 3
     - 4.69, 2.62
     - 1.01, 0.32
     - 2,865, 786
     - 0.32, 0.27

A delay-table point of the grid costs 0.49 of the first landing's CPU time (0.48 in an earlier run against the same tree, at daa358f, whose stimulus is the same) and 0.43 of its time points, and the whole use 495 CPU s instead of 914. A time point costs about 12 % more CPU than before, because the shorter runs hold more edges for each ns. Calibration costs twice as much, because every side state is calibrated now. The eight grid points run as decks of their own cost 0.94 times their CPU time in the flow without the model load, and 15.6 times with it (9.8 s to load the models).

We measured the parts of the change one at a time, with the same benchmark on intermediate trees of this change on 2026-12-20. These ratios of CPU time take the first landing's 2.40 CPU s a grid point from a separate run of the same day.

- Gaps from each step's own settle time and the quiet gap, with no dwell and the step at 1/25, brought a grid point to 1.41 CPU s (0.59). ``python3 bench/stimulus.py --no-dwell`` shows that this moved the clear arc's CLK-high side states by up to 1.10 ps in delay and 0.70 ps in slew against the first landing's stimulus, through the creep described under Stimulus.
- The timestep study on top of that brought it to 0.82 CPU s (0.34). It chooses 1/12 at typ and hot125 and 1/8 at cold-40, which halves the time points at the small loads.
- The dwell from the capture on gives back part of the saving (1.14 CPU s, 0.49 in the run of the table), and with it ``python3 bench/stimulus.py`` finds no difference above 0.0005 ps from the first landing's stimulus at six points of every side state at every use.

Two candidates were not built. Measuring several edges in one transient saves the operating point and the start of each run, about 0.01 s and 0.2 ns a run, and the rise of CLK to Q is the shortest run of a point, so putting it inside the fall's run would save about a seventh of a point's simulated time. Side states cannot share their prepare steps, because each needs its own capture and its own dwell after it. The aim of a quarter of the first landing's cost was not reached. It needs a shorter dwell, which moves the CLK-high clear states.

The constraint searches were measured the same way. ``python3 bench/cost.py --use typ -j 2 --against ef966e4`` ran on 2026-12-20 at dfcb6fc, its first 12 minutes beside the CI run, with this change (three rounds, the pulse-width knee and false position) against the tree before it. The change leaves the delay blocks as they were (CPU ratios 0.97 to 1.07, the same time points).

.. list-table::
   :header-rows: 1

   * - Block kind
     - Runs a point, before and after
     - CPU s a table point, before and after
     - Ratio of CPU, of time points
   * - constraint grid
     - 17.3, 15.9
     - 4.89, 4.68
     - 0.96, 0.94
   * - constraint centre probes
     - 16.3, 15.0
     - 3.54, 3.56
     - 1.01, 0.94
   * - constraint refinement
     - 12.0, 9.6
     - 2.81, 2.34
     - 0.83, 0.83
   * - constraint step study
     - 26.0, 20.4
     - 18.8, 15.3
     - 0.82, 0.83

False position saves most in the narrow refinement searches, where both ends of the bracket have a margin from the start. The grid and the first probes start wide, where the failing end often has no margin, so they save less. The whole use took 3,659 CPU s against 2,672, because the third round doubled the refinement searches (584 to 1,134).

Constraint cost
~~~~~~~~~~~~~~~

``python3 bench/cost.py --use typ,hot125,cold-40 -j 2 --against 5e9bf4e`` characterised dfrtp_4 at the three uses from an empty cache with this tree (aa37c62, whose decks are those of every later commit of this change) and with 5e9bf4e, the tree before it, six processes side by side, on 2026-12-20 on the 8-core development machine. A release run and CI runs shared the machine with it for most of its 2.6 hours, so the CPU seconds a run are higher than in a quiet run (0.44 s a constraint probe run at hot125 against 0.31 s in the release run). The time points do not depend on the load. The constraint blocks (lines, reference and sharing study, grid, probes, refinement, step and noise study) took these ngspice CPU minutes.

.. list-table::
   :header-rows: 1

   * - Use
     - This tree
     - 5e9bf4e
     - Ratio of CPU
     - Ratio of time points
   * - typ
     - 40.6
     - 40.9
     - 0.99
     - 0.97
   * - hot125
     - 161.8
     - 61.0
     - 2.65
     - 2.13
   * - cold-40
     - 166.4
     - 63.4
     - 2.63
     - 2.08
   * - all
     - 368.8
     - 165.3
     - 2.23
     -

The aim of a third of the old cost is not met, and the cost at hot125 and cold-40 is twice the old one in time points. The old tree left setup, hold and recovery out at those two uses after three rounds, and this tree writes every table there. The cost follows from the placement rule. Setup, hold and recovery come within 40 ps of zero in every band that crosses the table, so they are placed against 0.5 ps, and their bend in the first slew interval then asks for 13 to 25 index values a side (``doc/results.rst``): 1,335 grid points and 1,892 probes at hot125 against 63 and 30 (plus 908 refinement searches) before. A search costs fewer runs than before, so the extra cost is the count of searches.

.. list-table::
   :header-rows: 1

   * - Block kind, runs a searched point
     - typ
     - hot125
     - cold-40
   * - constraint lines (with the wide start of each table's first point)
     - 7.2
     - 7.6
     - 7.7
   * - constraint grid
     - 5.5
     - 5.2
     - 5.5
   * - constraint probes
     - 5.8
     - 5.3
     - 5.6
   * - constraint refinement
     - 5.3
     - 5.8
     - 5.7
   * - 5e9bf4e, first grid and probes
     - 15.9, 15.0
     - 16.1, 15.1
     - 16.4, 15.0
   * - 5e9bf4e, refinement
     - 9.6
     - 9.6
     - 9.9

Over the lines, grid, probes and refinement a search took 5.9 runs on average at typ, 5.6 at hot125 and 5.8 at cold-40, the runs of its reference and confirmation included, against the aim of 6. Tables whose searches run their own reference (setup rise and recovery at every use) take two runs more a search. The CI run of 2026-12-20 at dfcb6fc, whose run records gave the 206 CPU-minutes of the old constraint blocks, was quieter than this benchmark, so the two old figures differ. The miss stands in ``signoff/pending`` as ``plan:budget:constraint-cost``.

The held start of the searches (Constraints) came after this benchmark, and the benchmark has not been run again. In CI's typ sample it took dfrtp_4's hold to 0.57 of the time points of the tree before it and the setup to 0.76, for about the same runs. Hold rise has four prepare steps and setup rise one. The ss uses have longer quiet gaps (1.113 ns at hot125 and 1.257 ns at cold-40 against 0.665 ns at typ), so the prepare took a larger share of their runs, and the saving there has not been measured.

CI budget
---------

A machine of this project's kind has two cores, and CI must end within 60 minutes there, so the sample that CI characterises is chosen to end within 50. The sample is ``ci.rows``. Each row names a cell, a use, a table kind (delay, constraint, power or sigma), an arc (the timing group as PIN/timing_type) and a method. Rows are taken in the architecture's order until the budget is spent: the arc on which each fault must fail, the delay arcs at typ and the clock-to-output arc at every use, every table kind at one use, and then the other arcs at hot125 and cold-40. The calibration, the timestep study and the pin capacitance of a cell always cover all of its arcs, so that a table comes out the same whichever rows select it (they are the shared row below). A row whose tables are not written fails CI's ``rows`` stage, and that stage also fails when ``signoff/jetlvf.toml`` judges other cells than the rows.

The ngspice CPU minutes of each row below come from the run records of the clean-clone runs of ``.ci/run`` pinned to two cores (``taskset -c 0,1``, empty HOME), at 735defa while one or two single-core ngspice runs went on other cores, and at e9d481f, which judges storage nodes by mid-rail and searches clock pulses on both captures, while another clean-clone CI run went on the other six cores for its first 21 minutes, and at 538189d, which studies every constraint table across its points and searches a table that misses again with a finer step near its edges, while the release run and then a second characterisation of the same rows went on the other six cores, and at ff5d567, which waits for the supply to settle after each measured edge and splits each event's energy between the tables that a reader adds. The model load of each deck, about 9 s, is not in the run records.

.. list-table::
   :header-rows: 1

   * - Row (cell, use, kind, arc)
     - CPU minutes (735defa)
     - CPU minutes (e9d481f)
     - CPU minutes (538189d)
     - CPU minutes (ff5d567)
     - Why it is in the sample
   * - dfrtp_4, typ, constraint, D/hold_rising
     - 15.20
     - 13.54
     - 43.06
     - 24.24
     - the setup-for-hold fault fails on it
   * - dfrtp_4, typ, constraint, D/setup_rising
     - 15.14
     - 14.17
     - 44.33
     - 24.24
     - the fault writes its tables into the hold group
   * - dfrtp_4, typ, constraint, RESET_B/removal_rising
     - 2.59
     - 2.04
     - 6.03
     - 3.18
     - the hold-off criterion with a storage node, whose written value ``tests/test_disturb.py`` simulates again
   * - dfrtp_4, typ, delay, Q/rising_edge and Q/clear
     - 1.79 and 5.85
     - 1.53 and 4.53
     - 2.05 and 6.43
     - 0.88 and 2.79
     - the kit median at typ
   * - dlclkp_2, typ, delay, GCLK/combinational
     - 0.83
     - 0.79
     - 0.57
     - 0.47
     - the kit median at typ
   * - dfrtp_4 and dlclkp_2, hot125 and cold-40, delay, clock to output
     - 2.79, 2.75, 2.52 and 2.80
     - 2.01, 2.03, 2.28 and 2.12
     - 2.60, 2.68, 2.95 and 2.93
     - dfrtp_4 1.27 and 1.29, dlclkp_2 1.32 and 1.28
     - the timed paths and sign-off's arc playback at every use
   * - power, both cells at every use
     - 2.42
     - 2.08
     - 2.49
     - 1.09
     - every table kind at one use, and the other arcs
   * - shared: calibration, timestep study, constraint start states and capacitance, both cells at every use
     - 9.24
     - 6.78
     - 10.40
     - 4.68
     - every use
   * - all
     - 63.93
     - 53.90
     - 126.52
     - 66.73
     -

The run at 735defa passed with ``SIGNOFF PASS`` in 47 min 36 s, and the run at e9d481f in 42 min 23 s, with the setup-for-hold fault caught. Their stages took the times below. The removal table at typ has the same 760 runs under the new node rule and came out 6 by 6 instead of 6 by 7. The other rows ran the same blocks as at 735defa, so their smaller CPU at e9d481f is the machine's spread between runs (below), not a change of cost. The run before it, at 3a7f166 with every search playing its prepare steps and dlclkp_2's GATE setup in the sample, took 65 min 41 s, and its rows took 88.7 CPU minutes. The held start of the searches (Constraints) took dfrtp_4's typ hold from 26.96 to 15.20 CPU minutes and its setup from 20.95 to 15.14, for about the same runs (4,950 and 4,160). The CPU that the same blocks take varies by up to 1.7 times from one run to the next on this machine (dfrtp_4's typ hold took 15.88 CPU minutes at 1730574 and 26.96 at 3a7f166 for the same 5,023 runs). The hold at 735defa took 0.57 of the time points of 3a7f166 and the setup 0.76, so the run above was made at about the slow speed of 3a7f166, and a fast run ends earlier.

.. list-table::
   :header-rows: 1

   * - Stage
     - Two cores, 735defa (s)
     - Two cores, e9d481f (s)
     - Two cores, 538189d (s)
     - Two cores, ff5d567 (s)
   * - install (venv and the project)
     - 44
     - 33
     - 40
     - 18
   * - unit tests
     - 47
     - 39
     - 80
     - 35
   * - extraction of the six cells and comparison
     - 4
     - 2
     - 4
     - 1
   * - characterisation, typ, hot125 and cold-40 side by side (at e9d481f typ 1,981, hot125 858, cold-40 847; at 538189d typ 4,639, hot125 1,166, cold-40 1,197; at ff5d567 typ 2,347, hot125 478, cold-40 530)
     - 2,355
     - 1,983
     - 4,641
     - 2,348
   * - rows written and judged
     - 2
     - 2
     - 2
     - 1
   * - constraint playback at three uses
     - 28
     - 34
     - 192
     - 98
   * - timed paths at three uses, side by side
     - 53
     - 52
     - 52
     - 31
   * - Yosys mapping at three uses
     - 1
     - 2
     - 1
     - 0
   * - slow tests, two pytest processes side by side
     - 256
     - 335
     - 427
     - 240
   * - ``signoff run signoff/jetlvf.toml``, with the setup-for-hold fault
     - 66
     - 61
     - 166
     - 102
   * - all
     - 2,856
     - 2,543
     - 5,605
     - 2,874

The clean-clone runs of ``.ci/run`` with an empty HOME at be33708 (``taskset -c 0,1``) and at ff5d567 (``taskset -c 2,3``, its first 28 minutes beside the first run) on 2026-12-22 passed with ``SIGNOFF PASS`` and the setup-for-hold fault caught, in 41 min 46 s and 47 min 54 s. The first run's stages took 22, 36, 2, 2,082 (typ 2,081, hot125 562, cold-40 595), 0, 79, 22, 0, 187 and 76 s in the order of the table, and its rows 59.20 CPU minutes. The two trees differ only in how the energy of an output arc is split, which adds level measures to dfsbp_1's points alone, so the CPU of the same blocks moved by 1.2 times between the two runs (dfrtp_4's typ hold 20.20 and 24.24 CPU minutes for the same 6,721 runs). The windows that wait for the supply to settle cost 1.01 to 1.05 times the time points of a delay point (Power). The typ constraint rows ran the same tables, studies and 5 ps steps as at 538189d, in 0.47 to 0.56 of its CPU, so most of the 93 minutes of that run was the release run and the second characterisation beside it.

The run at 538189d took 93 min 25 s, far past the 60 minutes. Its sign-off caught the setup-for-hold fault and failed only on the rebuilt check, because ``lib/ci`` still held the libraries of the tree before, which that run's libraries then replaced. Its typ characterisation alone took 4,641 s. dfrtp_4's four setup and hold tables at typ miss the step study at 10 ps and are searched again at 5 ps near their edges (``doc/results.rst``, The constraint time step). Of the 93.42 ngspice CPU minutes of the three typ constraint rows, the noise study took 11.39, the 1 ps step study 13.34, the line searches at both steps 17.59, the reference study 3.81, the grid 18.04 and the probes 29.24. The probes, every one of them at 5 ps near the edges, took 0.40 CPU s a run. The constraint playback at 1 ps with four points a table took 192 s against 34 s. The slow tests grew by 92 s, and the converged search of dlclkp_2's hold at hot125 (``tests/test_step_study.py``) is new among them. The tree at 2a6597e, which differs from 538189d by ``lib/ci``, ``signoff/pending`` and the documents only, passed on a clean clone with an empty HOME on six cores (``taskset -c 2-7``) in 45 min 24 s, ending in ``SIGNOFF PASS`` with the setup-for-hold fault caught: install 43 s, unit tests 74 s, extraction 1 s, characterisation 1,918 s (typ 1,916, hot125 450, cold-40 474), rows 2 s, playback 95 s, paths 36 s, mapping 1 s, slow tests 408 s and sign-off 146 s. A release run went on the other two cores for its last 32 minutes.

The slow tests grew by 79 s with the second simulations of the changed criteria (``tests/test_cells.py``), which run one deck each at typ. The same tree at e9d481f on a clean clone with an empty HOME on the other six cores (``taskset -c 2-7``) passed in 20 min 41 s with ``SIGNOFF PASS``.

The tree at bfe0f27, which adds the whole-ps stop of every transient to the run above and changes no cost, passed on a clean clone with an empty HOME on all eight cores in 26 min 6 s, with a release run at hot125 going beside it: install 48 s, unit tests 47 s, extraction 2 s, characterisation 1,095 s, rows 1 s, playback 21 s, paths 37 s, mapping 1 s, slow tests 259 s and sign-off 55 s, ending in ``SIGNOFF PASS``.

dlclkp_2's GATE setup at typ (5.69 CPU minutes at a2eeb4c) moved to the release run, and dfrtp_4's clear arc at hot125 and cold-40 (8.1 and 9.1) had moved there before to make room for dlclkp_2. The rows that the release run covers and CI does not (``release.rows``, ``tools/release.sh`` and ``signoff/release.toml``) are every other arc of dfrtp_4 and dlclkp_2 and every arc of dlxtn_1 and dfsbp_1. The clock-inverter fault is not in CI (``plan:fault:clock-inverter``): its GATE setup group at cold-40 took 32 CPU minutes in a trial, which CI would pay twice.

The typ constraint tables are the longest pole, because their rounds run after hot125 and cold-40 have finished. The LVF decks of the architecture come on top (projected at 173 CPU minutes before the constraints were built, ``plan:budget:ci-lvf``).

Parts not built yet
-------------------

The rules below are part of the method and wait for the parts that use them (rows ``plan:`` of ``signoff/pending``).

- Constraint sigma, both methods. One Newton step at the nominal constraint cannot give a sample's constraint where the criterion saturates (removal reads about 100 % for every sample that flips) or where a slow sample does not capture at all. Each Monte Carlo sample and each perturbed parameter therefore gets its own short bracketed bisection around the nominal constraint, with that sample's own reference delay, and the budget counts those runs.
- Monte Carlo budget. A full search for every sample at the validation points is 17 runs times 100 samples for each constraint table, over 40 minutes for dfrtp_4's six tables alone. CI runs the per-sample search for one fixed constraint arc (dfrtp_4 D setup_rising), and the release run does the others in decks split by sample range.
- Every block that uses a nominal result (a sigma block using the nominal constraint, for example) carries that value in its text, so that the value is part of its cache key.
