Characterisation method
=======================

Every figure in the written libraries comes from our own ngspice 45 runs of the cell's netlist with the combined sky130 device models. This note gives the decks, the measurements and their checks, and the measured figures of the method itself. The figures name the run that made them.

Decks and blocks
----------------

For every cell and use one deck is built from ``templates/common.sp`` and one ``templates/point.sp`` a point. The deck loads ``libs.tech/combined/sky130.lib.spice`` once with the use's mismatch section (``tt_mm`` or ``ss_mm``), includes one netlist, and runs with ``alterparam MC_MM_SWITCH=0`` and ``reset``, which gives the models without mismatch. Each point changes the output load with ``alter`` on its capacitor and every input edge by an ``alter`` of the source's PWL vector, so the circuit is not parsed again. ngspice runs in batch with one thread and the kit's start-up settings (``ngbehavior=hsa``, ``ng_nomodcheck``), the same as the sign-off command.

A deck is made of blocks. The calibration and the timestep study run first, one block for each arc edge, and then one block for each arc edge's grid, its centre probes, the capacitance points and each refinement round. Each block writes ``name = value`` lines into its own results file, which ends with an ``end`` line so that a block cut short is never read. A block's results are cached under ``build/cache`` by the SHA-256 of

- the ngspice start-up settings,
- the deck's filled common part (model path and section, temperature, supplies, options, sources and the instance line),
- the block's own text, which holds the windows and steps derived from the calibration block,
- the netlist text, the model path and the ngspice version string,
- the text of the model library and of every file that it includes or calls, in any section (194 files for sky130A, among them the special_nfet_01v8 models under ``libs.ref/sky130_fd_pr``).

A deck holds only the blocks that missed the cache. The blocks of one round are spread over as many decks as there are workers (``-j``), and each worker runs its decks in a run folder of its own. A deck's output (stdout and stderr together, line-buffered) is split at the marker that each block echoes first, so every Error line is charged to the block that printed it. When ngspice is killed or a later block fails, the blocks already complete are still cached, and only the block in progress is lost. A measurement name is a hash of what the point is (edge, side state, slew, load), so a block's text does not change when its neighbours do.

After every run a script beside the deck prints ngspice's own CPU time, read from ``/proc`` (ngspice substitutes every ``$`` of a control line, so the reading cannot be written inline). The report gives each block kind's runs, simulated time and CPU time, and ``jetlvf char`` prints the runs done in a block and their rate every 25 runs.

ngspice exits with 0 after a refused ``alter`` and reports it on stderr only. Any output line that starts with ``Error`` therefore fails the deck, with two exceptions that name a failed measurement and nothing else: ``Error: measure NAME ...`` and the ``Error: &NAME: no such variable`` of the echo that follows it. A failed measurement is read as failed and is never given a value. A point with a failed measurement fails its arc, which is left out of the library and listed in the report.

Stimulus
--------

The catalogue entry of each arc edge gives the DC level of every input at the start, the prepare steps that put the cell in the state to be measured, the measured edge and, where the arc has side states, one list of extra prepare steps for each state. Prepare edges use the fastest slew of the arc's index and are one gap apart. The measured edge is a linear ramp of slew / 0.6, from the header's 20 % and 80 % thresholds and its linear ``normalized_driver_waveform``.

The time after each step comes from a calibration block. Every side state of every arc edge is run at its fastest slew, at the first and at the last load, with 20 ns after each step. For every step the block measures each output's level before and after the step and the time at which the output came within 1 % of the supply of its new rail. The time after a step is then as follows.

- A step that moves an output is followed by 1.25 times that output's settle time, interpolated linearly in load.
- A step that moves no output is followed by the quiet gap, 1.25 times the slowest settle time of any calibrated step at the first load. Internal nodes drive less than the lightest output load, so they have settled by then.
- The measured edge follows the last prepare step by at least the dwell, which is the window of the first landing (twice the cell's slowest response, half the sharp ramp plus delay plus output slew, plus 0.3 ns).
- The window after the measured edge is its own output's gap.

A step that moves an output at one calibrated load and not at the other stops the run, and so does an output that is not within 10 % of a rail before or after a step, or that has not settled 20 ns after it.

The dwell is kept because some internal nodes creep for tens of ns after a step. With CLK high after a 1 has been captured, node ``a_651_413#`` of dfrtp_4 is reached by the master latch's feedback only through a PMOS that passes a low, and it falls from 0.92 V to 0.72 V between 0.6 ns and 20 ns after the CLK edge. The clear arc's delay and slew with CLK high grow with it, as ``python3 bench/dwell.py`` shows at typ (RESET_B slew 1.5 ns, load 0.5 fF, clear with CLK and D high).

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

No dwell is free of this creep, so the clear arc's CLK-high side states depend on the stimulus at the level of 1 ps. The written table holds the slowest side state. We compared the stimulus with the first landing's, in which every step is followed by one dwell, in ``tests/test_stimulus.py`` (slowest slew at the first load at typ, the point where a sweep of six points a side state moved most). The written delay and slew agree within 0.2 ps for CLK to Q rise and fall and for the clear arc. In that sweep one side state that is not written moved by more than that: the clear with CLK high and D low at the slowest slew and first load, whose slew is 0.30 ps faster (64.1 ps, while the written slew is the CLK-low states' 83.2 ps).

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

Refinement
----------

Index values are the kit's own for each table. After the grid run every cell of each delay and transition table is probed at its centre, the arithmetic mean of its index values on both axes. A probe misses when bilinear interpolation differs from it by more than 2.5 % of the probe or 1 ps, whichever is larger, which is half the sign-off bound. For each missed cell the midpoint of its interval is added to the index whose curvature explains the miss, or to both. The curvature along an axis is estimated from a parabola through the cell's two grid points and a neighbour, so a table that is straight in load but bent in slew gains only slew points. The new rows and columns are run, and the cells they touch are probed again. Refinement stops after three rounds, and a fourth probe set gives the verdict. The architecture has two rounds, but the dfrtp_4 clear arc's fall_transition at cold-40 bends sharply near 2 ns of RESET_B slew (flat below, about 20 ps/ns above), and two halvings left a miss of 2.96 ps (3.16 %) against a threshold of 2.34 ps. The third round brings it to 1.26 ps (1.33 %). An arc edge whose table still misses is left out of the library with its error. The added points are listed in the report.

Timestep study
--------------

For one point of every arc edge at each end of the grid (the fastest slew at the first load, where the step is smallest, and the slowest slew at the last load, where it is 10 ps) the point is run again with a tenth of the step and ``reltol`` at 1e-4 instead of 1e-3. The two must agree within 0.5 % or 0.2 ps, and ``jetlvf char`` writes no library when they do not. The table shows cold-40, from ``jetlvf char cells.ci.txt --use cold-40`` of the results run (``doc/results.rst``).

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
     - 2.32
     - 0.051
   * - CLK to Q rise, rise_transition
     - 0.01
     - 0.0005
     - 2.32
     - 0.008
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
     - 2.32
     - 0.062
   * - CLK to Q fall, fall_transition
     - 0.01
     - 0.0005
     - 2.32
     - 0.004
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
     - 2.32
     - 0.107
   * - RESET_B to Q fall (clear), fall_transition
     - 0.01
     - 0.0005
     - 2.32
     - 0.004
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

The largest difference is 0.190 ps at typ and 0.110 ps at cold-40 (CLK to Q fall delay at the slowest slew and last load) and 0.098 ps at hot125 (clear delay at the first point). All points agree.

Run time
--------

A transient's cost grows with its window at the largest step. The table below was made by ``python3 -m jetlvf.runtime --use cold-40`` (dfrtp_4 CLK to Q fall at the fastest slew and first load, 10 ps largest step, ten runs a window, timed against a deck of one run) on the 8-core development machine while three characterisation runs were going.

.. list-table::
   :header-rows: 1

   * - Window (ns)
     - Seconds a run
     - Model load and parse (s)
   * - 8
     - 0.27
     - 5.5
   * - 16
     - 0.56
     - 5.8
   * - 40
     - 1.19
     - 8.3

A run costs about 0.03 s for each nanosecond of window, so the windows follow the calibrated settle time and not a fixed length. The planning figure of 0.25 s a run holds for the short windows of small loads only. CI prints the measured time of every stage, and those replace the budget estimates of the architecture. A run of ``.ci/run`` on a clean clone with an empty HOME on 2026-12-19, on the 8-core development machine with three single-thread characterisation runs side by side, took the times below. On two cores the characterisation stage will take about half as long again.

.. list-table::
   :header-rows: 1

   * - Stage
     - Seconds
   * - install (venv and the project)
     - 27
   * - unit tests
     - 3
   * - extraction of the six cells and comparison
     - 1
   * - characterisation, typ, hot125 and cold-40 side by side (typ 460, hot125 732, cold-40 about 1040)
     - 1044
   * - timed paths at three uses
     - 32
   * - Yosys mapping at three uses
     - under 1
   * - slow tests
     - 46
   * - ``signoff run signoff/jetlvf.toml``
     - 3

Parts not built yet
-------------------

The rules below are part of the method and wait for the parts that use them (rows ``plan:`` of ``signoff/pending``).

- Constraint sigma, both methods. One Newton step at the nominal constraint cannot give a sample's constraint where the criterion saturates (removal reads about 100 % for every sample that flips) or where a slow sample does not capture at all. Each Monte Carlo sample and each perturbed parameter therefore gets its own short bracketed bisection around the nominal constraint, with that sample's own reference delay, and the budget counts those runs.
- Monte Carlo budget. A full search for every sample at the validation points is 17 runs times 100 samples for each constraint table, over 40 minutes for dfrtp_4's six tables alone. CI runs the per-sample search for one fixed constraint arc (dfrtp_4 D setup_rising), and the release run does the others in decks split by sample range.
- Constraint playback reference. The playback's direct search runs on a netlist extracted again from the kit layout by ``jetlvf extract`` into the build folder, not on the committed file that built the library, so that a wrong committed netlist (the dlclkp_2 clock-inverter fault) moves the table and not its reference. CI runs that validation block for dlclkp_2 too.
- Every block that uses a nominal result (a sigma block using the nominal constraint, for example) carries that value in its text, so that the value is part of its cache key.
