Results
=======

The figures below come from the clean-clone run of ``.ci/run`` at dfcb6fc on 2026-12-20, which characterised the CI sample (dfrtp_4) on the extracted netlist at each use with ``jetlvf char cells.ci.txt --use USE -j 3``, and from the stages that follow it in the same run: ``jetlvf playback``, ``jetlvf paths``, ``jetlvf map`` and ``signoff run signoff/jetlvf.toml`` (signoff 1.6c). Its delay, transition, capacitance, leakage and power values are the same as those of the run at 049614d. The constraint tables are new, from three refinement rounds, the pulse-width knee and false position. The libraries under ``lib/`` are byte for byte the ones that run wrote. CI repeats all of these on every landing.

Sign-off
--------

``signoff run signoff/jetlvf.toml`` runs every check and ended in ``SIGNOFF PASS``. Its arcs check passes at all 86 items, among them every written constraint table (the cell works at each and is disturbed 30 % short of it), and the leakage, capacitance and energy items. Its faults check plants the setup-for-hold patch, writes the typ library again from the block cache and runs the constraint playback at typ, which fails on the hold arc as it must. Its liberty check notes the arcs that are left out at hot125 and cold-40 (``left:arc`` rows of ``signoff/pending``). The median error of our constraint tables against the kit's at typ is 8.78 %, a figure that sign-off records and does not bound.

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

The constraint playback gate searches each written table again at its validation point in a deck of its own, starting at zero offset, and compares the table's interpolation with it (bound 5 % or 2 ps). A table that is not written is listed with its worst centre probe after three refinement rounds, which is past the same bound. The figures below come from the playback stage of the CI run at dfcb6fc. The same figures came from a characterisation and playback of the branch before it landed.

.. list-table::
   :header-rows: 1

   * - Class
     - typ
     - hot125
     - cold-40
   * - setup_rising (D)
     - 2.96 ps (0.93 %, fall)
     - left out, 4.63 ps (21.06 %, rise)
     - left out, 4.25 ps (8.43 %, rise)
   * - hold_rising (D)
     - 2.64 ps (1.26 %, fall)
     - left out, 4.79 ps (27.70 %, rise)
     - left out, 4.69 ps (10.20 %, rise)
   * - recovery_rising (RESET_B)
     - 0.27 ps (0.20 %)
     - left out, 6.16 ps (11.79 %)
     - left out, 5.58 ps (11.64 %)
   * - removal_rising (RESET_B)
     - 3.30 ps (0.47 %)
     - 15.75 ps (0.76 %)
     - 27.90 ps (0.89 %)
   * - min_pulse_width (CLK)
     - 0.005 ps
     - 0.003 ps
     - 0.003 ps
   * - min_pulse_width (RESET_B, low)
     - 0.005 ps
     - 0.003 ps
     - 0.003 ps

Every table is written at typ. At hot125 and cold-40, whose kit index runs to 5 ns, setup, hold and recovery are still left out, each on a probe in the first interval of a slew axis after three halvings of it (0.01 ns to 0.1656 ns on D), where the constraints bend most. A line of direct searches of hot125 setup rise at CLK slew 0.01 ns shows the bend: 143.0, 151.7, 164.1, 180.3, 202.9, 230.7, 257.1 and 305.1 ps at D slews of 0.01, 0.03, 0.06, 0.1, 0.16, 0.24, 0.32 and 0.48 ns, a smooth curve whose slope falls from 0.43 to 0.26. Along CLK slew the slope falls from -0.49 to -0.13 over the same range, and the 1 ps floor of the threshold applies wherever a constraint crosses zero.

Refinement grew the kit's 3 by 3 tables to between 4 by 3 (cold-40 removal) and 15 by 10 (typ recovery). The pulse-width tables have 5 to 8 points, and their worst knee check is 12.5 ps (1.85 %, typ RESET_B). The playback point of a pulse-width table, at 0.866 ns (typ) and 3.54 ns, lies where the width is the full ramp, so the gate sees only that part, and the knee checks and centre probes judge the knee.

Two rules were tried and not kept, both in characterisations at typ from branches that were not kept. Splitting slew intervals wider than a factor of 4 at their geometric mean left seven of the nine tables out instead of four. Dividing a missed interval into two or three parts by the square law of linear interpolation, within two rounds, left three out (``doc/design_review.rst``, R3).

The constraint step study passed at every use. The largest difference between the 10 ps step and 1 ps with ``reltol`` 1e-4 was 0.509 ps at typ (recovery, on 207 ps), 0.262 ps at hot125 (recovery) and 0.583 ps at cold-40 (CLK pulse width).

Power
-----

``cell_leakage_power`` is 0.0231 nW at typ, 0.159 nW at hot125 and 0.00448 nW at cold-40, the mean of the twelve states. The sign-off arcs check holds the cell's figure, three states, each pin's rise plus fall energy and the capacitance to its rough bound at every use, and all passed. The written energies agree with separate hand-written decks at one point each within 0.4 % (``tests/test_power.py``, ``doc/method.rst``).

Not measured yet
----------------

Our own run of the kit-median measurement with the combined and the legacy models (finding 12) is not built (``plan:study:model-sets``), so the 13.3 % and 16.3 % at the ss corners are the architecture's figures and not ours.
