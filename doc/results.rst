Results
=======

The figures below come from the clean-clone run of ``.ci/run`` at daa358f on 2026-12-20, which characterised the CI sample (dfrtp_4) on the extracted netlist at each use with ``jetlvf char cells.ci.txt --use USE -j 3`` and the stimulus and timestep study of ``doc/method.rst``. The libraries under ``lib/`` were rebuilt with ``jetlvf char cells.ci.txt --use USE -j 3`` when leakage and internal power were added (see Power in ``doc/method.rst``). Their delay, transition and capacitance values are the same as that run's to the last digit, and the power groups are new. The sign-off figures are from ``signoff run signoff/jetlvf.toml`` (signoff 1.6c) in that run, and the timed-path figures from ``jetlvf paths build/lib/USE.lib --use USE``. CI repeats all of them on every landing.

Sign-off
--------

``signoff run signoff/jetlvf.toml`` ends in ``SIGNOFF PASS``. Its liberty check notes the constraint arcs of dfrtp_4 that are not built yet (``signoff/pending``).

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

Not measured yet
----------------

Our own run of the kit-median measurement with the combined and the legacy models (finding 12) is not built (``plan:study:model-sets``), so the 13.3 % and 16.3 % at the ss corners are the architecture's figures and not ours.
