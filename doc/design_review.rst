Design review
=============

The architecture was reviewed before it was built, and twelve findings came out of that review. We keep one row per finding here, with the test or run that now covers it, or the row of ``signoff/pending`` that says the part is not built yet. The second set of cases (issue 7), the review of the changes made while building and the review of the run-cost change (issue 9) follow.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Index values taken from the header templates, which hold placeholders (1 to 7 ns, 1 to 7 pF for dfrtp_4).
     - high
     - index_1 and index_2 come from the kit's own table of the same cell, pin, related pin, timing type and kind; a missing table stops the run naming the arc.
     - ``tests/test_kitlib.py`` (dfrtp_4 Q against the kit at ss_n40C_1v60 and ss_100C_1v60, and a kit file without the table, which fails naming the arc); ``tests/test_char.py::test_index_values_come_from_the_kit_table``.
   * - 2
     - A fixed 2 ns reference and 4 ns bracket fail dfrtp_4 setup at cold-40, and one failed point dropped the cell.
     - high
     - Reference after both ramps plus 2 ns, confirmed 2 ns earlier; outward doubling search; a failed point drops its arc only.
     - ``tests/test_search.py`` runs the search loop of ``templates/search.sp`` in ngspice on made-up verdicts: an edge inside the first bracket, edges that one to four doublings reach, an edge just past the last doubling and a verdict that never changes (both fail), an unconfirmed reference and an inverted bracket (both fail), and the false-position step on straight and steep made-up margins and on margins of the wrong sign, each of which must close on the same edge. The CI run characterises every dfrtp_4 constraint table at cold-40 on the kit's own index, whose constrained slews reach 5 ns; a failed table leaves only its own arc out and stands in ``signoff/pending`` as a ``left:arc`` row.
   * - 3
     - Push-out has no edge to measure where the passing case keeps the output still (removal, ICG gating-off, latch setup).
     - high
     - A criterion per constraint kind.
     - The criterion table in ``doc/method.rst`` (push-out, and hold-off for removal with the slave node ``a_1283_21#``). ``tests/test_search.py`` runs the product's verdict lines on synthetic waveforms: a push-out 0.2 % past 10 % fails and 0.2 % inside passes, a later dip 5 mV past the 10 % band fails, an output that does not move fails, and a hold-off bump past the band fails. Every margin that the verdict reports for false position has the verdict's own sign. ``tests/test_disturb.py`` is the second simulation, a hand-written deck at the first grid point: at the written setup Q captures within 10 % of a long-setup reference and at 30 % short it is more than 10 % late, and at the written removal Q stays low while 30 % short it rises.
   * - 4
     - Sensitivity sigma read without the kit's size factors comes out 3 to 4 times low.
     - high
     - Each device's sigma from the kit's whole expression.
     - Not built yet: ``plan:lvf:sensitivity``.
   * - 5
     - A refused ``alter`` prints an Error line while ngspice exits with 0, and the device silently contributes nothing.
     - high
     - ``altermod`` on the instance's model with read-back; any line starting with ``Error`` fails the deck.
     - The general part: ``tests/test_deck.py`` (an unknown source and a refused parameter each fail the deck; a failed ``meas`` reads as failed, never as a value). The ``altermod`` part is not built yet (``plan:lvf:sensitivity``).
   * - 6
     - The hot125 header keeps ``default_operating_conditions : "ss_100C_1v60"`` and OpenSTA warns.
     - high
     - Library name, operating conditions, default operating conditions and nom_temperature set from the use together.
     - ``tests/test_liberty.py`` (OpenSTA and Yosys read a written typ, hot125 and cold-40 header with no warning; a control library with the kit corner left in is caught); the sign-off liberty check on every CI run.
   * - 7
     - Plain netlists miss the 25 % kit median, and the first plan had no extracted run at a kit corner.
     - high
     - CI characterises every use on extracted netlists; plain libraries get their own configuration.
     - The sign-off run of ``signoff/jetlvf.toml`` on extracted netlists at all three uses. The plain configuration is not built yet (``plan:config:plain``); see case 3 of the second review below.
   * - 8
     - Budgets were counted with too few points and runs and 0.1 s a run.
     - high
     - Budget rebuilt and replaced by measured stage times.
     - ``.ci/run`` prints every stage's time; the run time against window length is recorded in ``doc/method.rst``.
   * - 9
     - Constraint tables were never refined, yet are held to 5 % or 2 ps between points.
     - high
     - Centre-probe refinement applies to constraint tables.
     - Constraint tables get centre probes and three rounds of refinement, and pulse-width tables a knee point and knee checks (``doc/method.rst``, Constraints, reviewed as K1 to K6 below), and the report lists the added points. The constraint playback gate (``jetlvf playback``, a CI stage at every use) searches each table again in a deck of its own at its validation point and fails CI past 5 % or 2 ps. Recovery, the finding's own case, is written at typ (playback 0.27 ps) and still misses after three rounds at hot125 and cold-40 (6.16 ps, 11.79 % at hot125), where it is left out and listed with setup and hold (``doc/results.rst``, Constraints).
   * - 10
     - The dlclkp_2 clock-inverter fault cannot be caught by CLK to GCLK.
     - high
     - The fault doubles the inverter transistor that times the latch, chosen by measurement.
     - The measurement below (``python3 bench/clock_inverter.py``) picks X21, the nfet of the first clock inverter, and ``tests/faults/clock_inverter.patch`` doubles its length in the committed netlist. In a trial on a copy of the project, dlclkp_2's GATE setup group characterised again at cold-40 from the patched netlist missed the constraint playback, whose reference is now extracted afresh from the layout, by 180.02 ps against 27.82 ps. The fault is not a ``[[fault]]`` entry yet, because that group costs more than CI's two cores hold (below), and stands as ``plan:fault:clock-inverter``.
   * - 11
     - Full-swing charge and the matched-delay bench differ by 16 to 23 % on the plain D pin by construction.
     - medium
     - The matched-delay value is compared with charge up to the input's 50 % crossing.
     - Not built yet: ``plan:capsplit``. The full-swing value written to Liberty is checked against a second simulation in ``tests/test_capacitance.py``.
   * - 12
     - The kit's ss and ff tables come from the legacy models, so a 10 % gate at cold-40 would fail a correct library.
     - high
     - typ is the use proven against the kit; cold-40 and hot125 carry ``unlike_kit``.
     - The sign-off reference check at typ on every CI run. Our own run of the model-set measurement is not built yet (``plan:study:model-sets``).

Second review of the architecture
---------------------------------

Five cases were found by reading the architecture and the specification, with nothing simulated. We ran the shortest simulation that shows each case where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Case
     - What we ran or read
     - Outcome
   * - 1
     - The block cache key omits the deck's common part, so a 150 C use with the hot125 header and grids would reuse 125 C results, and a sigma block would keep an old nominal constraint.
     - ``tests/test_char.py``: the same grid block built for hot125 and for a 150 C use (``tests/cases/corners_user.toml``) gets different keys, and so does a block after the calibrated windows change. ``tests/test_deck.py`` has the same at deck level for ``.temp``.
     - Held for the architecture. Fixed: the key hashes the ngspice start-up settings and the filled common part (section, temperature, supplies, options), and every block carries the nominal results it uses in its own text.
   * - 2
     - One Newton step cannot give constraint sigma where the criterion saturates (removal) or the capture fails (a slow setup sample).
     - Nothing run: constraint searches and sigma are not built.
     - Held by reading. The rule is in ``doc/method.rst`` (each sample and each perturbed parameter gets a short bracketed bisection with its own reference delay), and the case stands on ``signoff/pending`` as ``plan:lvf:constraint-sigma``.
   * - 3
     - The plain libraries are expected never to pass the 25 % kit median, so no release could be cut.
     - ``jetlvf char cells.ci.txt --use typ --netlist plain`` (the kit's subcircuit unchanged) and ``signoff run --only reference,arcs`` on it at typ.
     - Wrong for dfrtp_4: its plain library is 19.2 % from the kit at typ, inside the locked 25 %, and its arcs pass. The architecture's 29 % was one grid point, not the median. The other five cells are measured when they are built. The plain configuration itself is not built yet (``plan:config:plain``).
   * - 4
     - The Monte Carlo budget omits the per-sample full searches at the validation points, so the hot125 CI deck alone exceeds 60 minutes.
     - Nothing run: Monte Carlo is not built.
     - Held by reading (6 constraint tables, 17 runs, 100 samples is 10,200 runs). The rule is in ``doc/method.rst`` (CI runs one fixed constraint arc, the release run the others in decks split by sample range), and the case stands as ``plan:lvf:monte-carlo-budget``.
   * - 5
     - Constraint playback cannot catch the dlclkp_2 netlist fault, because its reference search runs on the same patched netlist.
     - Nothing run: constraint playback is not built.
     - Held by reading. The rule is in ``doc/method.rst`` (the reference search runs on a netlist extracted again from the kit layout, and CI runs a dlclkp_2 validation block), and the case stands as ``plan:gate:playback-reference``.

Review of the changes made while building
-----------------------------------------

The architecture left the windows, steps, cache key contents, error forms and refinement details open, and building the first cell changed some of them. Each set of changes was given to a reviewer who had no part in it, with the requirements, and who reported only faults it could show with a failing run. Two such reviews were made.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 46

   * - #
     - Failing case
     - Severity
     - Fix and the test that covers it
   * - R1
     - The cache key held the model library's path but not its contents. A copy of the kit with ``sw_vth0`` of nfet_01v8 raised by 0.05 V gave the same key and returned 0.4248 ns from the cache, where a fresh run gives 0.5361 ns.
     - medium
     - The key hashes the model files (R4 widens it). ``tests/test_deck.py::test_cache_misses_after_model_change``.
   * - R2
     - The cold-40 clear arc was dropped although its worst probe error, 2.96 ps (3.16 %), lies inside the sign-off bound, because two refinement rounds cannot resolve the bend near 2 ns of RESET_B slew.
     - medium
     - Three refinement rounds, with the verdict still at the refinement threshold. The run at cold-40 keeps the arc at 1.26 ps (1.33 %), and the reviewer's 13 extra RESET_B slews in all four side states miss the written table by at most 1.23 ps.
   * - R3
     - ``Error: measure x trig(TARG) : no such vector as 'v(qq)'`` and a misspelt ``rsie=1`` were read as failed measurements, so a template fault would drop an arc quietly.
     - low
     - Only ``out of interval``, and the echo of that same missing vector, name a failed measurement. ``tests/test_deck.py::test_output_check`` and ``test_measure_on_a_missing_node_fails_the_deck``.
   * - R4
     - The model digest read only the folder of ``sky130.lib.spice``. Raising every ``vth0`` of the tt special_nfet_01v8 model under ``libs.ref`` by 0.1 V kept the key, and the cached CLK to Q fall was 9.7 ps short.
     - medium
     - The digest follows every ``.include`` and ``.lib`` call from the library (194 files). ``tests/test_deck.py::test_model_files_follow_includes_and_calls``.
   * - R5
     - A killed deck lost every block, not just the one in progress, because results were cached only after ngspice exited cleanly.
     - medium
     - Output is split by block markers and complete blocks before the fault are cached. ``tests/test_deck.py::test_killed_run_keeps_the_finished_block`` and ``test_error_in_a_later_block_keeps_the_earlier_one``.
   * - R6
     - ``-j`` had no effect, because each round was one deck.
     - medium
     - A round's blocks are spread over as many decks as there are workers. ``tests/test_char.py::test_blocks_spread_over_the_workers``. Cells are still characterised one after another, which matters once the release covers six cells.
   * - R7
     - ``max_capacitance`` and ``max_transition`` were taken from the table extent, 3.4 times the kit's limits at cold-40 and hot125 (Q at 1.186 pF and CLK at 5 ns at hot125).
     - medium
     - Inputs keep the header's ``default_max_transition``; an output's ``max_capacitance`` is the load at which its own transition reaches that slew. ``tests/test_char.py::test_load_limit_where_the_transition_reaches_the_limit``.
   * - R8
     - Limits were set from an edge whose arc was left out of the library.
     - low
     - Limits come from the written tables only.
   * - R9
     - Every finished run left two empty folders under ``build/run``.
     - low
     - A process removes its worker folders after a clean pool.

No fault was found in the calibrated windows and steps, the delay and slew definitions, the ``alter`` stimulus, the pin capacitance, the plain netlist cut, the side states or the narrowed error rule.

Review of the run-cost change
-----------------------------

The change of issue 9 (gaps from each step's calibrated settle time, the quiet gap, the dwell before the measured edge and the timestep study with coarser candidates) was reviewed before it landed. One reviewer who had no part in it got the issue's requirements and the change, and ran its own ngspice cases against the first landing's stimulus at typ, hot125 and cold-40. Its scripts were not kept, so its figures below are as it reported them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the dwell after the last prepare step only, the clear arc's written delay at cold-40 (slowest slew, first load) was 0.44 ps faster than with the first landing's stimulus, and at hot125 the delay (slowest slew, last load) 0.24 ps faster and the slew (second slowest slew, second load) 0.22 ps faster. In the side states with D or CLK steps after the capture the measured edge came 2.1 ns (cold-40) and 31 ns (hot125, 1.19 pF) sooner after the capture, and the creeping node had less time. The error is inside the sign-off's bound but past the change's own rule of 0.2 ps.
     - medium
     - Every prepare step from the capture on is followed by at least the dwell, so only the steps before the capture and the window after the measured edge are shortened.
     - ``tests/test_stimulus.py`` (the three cases, with the three typ cases) and ``tests/test_char.py::test_dwell_holds_from_the_last_capture_on``. ``python3 bench/stimulus.py`` at every use now gives no difference above 0.0005 ps at six points of every side state.

The reviewer found no fault in the following.

- typ, the new stimulus against the first landing's at three slews and four loads for every edge and twelve more points of the clear arc, every side state. The largest written difference was 0.133 ps.
- The step that the timestep study chooses, 1/12 at typ and 1/8 at cold-40, at 16 grid points an edge against a tenth of the 1/25 step and a tenth of the chosen step. The worst was 85 % of the bound (0.247 ps on a 57.9 ps rise transition at cold-40).
- Pin capacitance at typ with the quiet gap against the first landing's window, which differed by under 0.013 %.
- The calibration reader, which stopped on every failed or garbled measurement it was given.

The reviewer also noted that neither stimulus has settled the creeping node. At cold-40 (slowest slew, first load, clear with CLK high and D low) the delay was 3.37198 ns with the reviewed stimulus, 3.37242 ns with the first landing's, 3.37376 ns with twice its windows and 3.37688 ns with 20 ns gaps, so longer histories read slower still.

Review of the constraint method
-------------------------------

The constraint searches of issue 3 depart from the architecture's text in five points. These were reviewed after they were written and before their first CI run. One reviewer who had no part in them got the architecture's measurement method, grids and checks, findings 2, 3 and 9, and the change. It ran the search loop in ngspice on made-up verdicts, about twenty real dfrtp_4 searches at the three uses, and the refinement and study readers in Python on results it supplied. Its scripts were not kept in the project.

The five points are these.

- Keep rule. After two rounds a constraint table is written when every centre probe is within 5 % or 2 ps, the bound of the constraint playback gate, and left out when any probe is past it. The threshold of 2.5 % or 1 ps still decides where points are added. With the strict reading (left out past the threshold) 8 of dfrtp_4's 9 tables were left out at typ, the 2-D ones by 1.35 ps to 2.2 ps at their worst probe.
- Later starts. The first grid of a table is searched in a chain with the architecture's half-width. New grid points and probes of a refinement round start at the table's interpolation before that round with a half-width of 20 ps.
- Reuse. A centre probe that lands on a new grid point supplies that point.
- Step. Constraint runs hold the largest step at 10 ps, checked by the constraint step study.
- Gaps. Prepare steps are followed by the quiet gap and the later searched edge by the dwell.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A search that starts at the interpolation could double only to 320 ps. At cold-40 the CLK low pulse width is 0.4533 ns at 0.01 ns and the full ramp above about 0.27 ns, so the round-1 probe at 0.6325 ns started at 1.3816 ns, 327 ps above its answer (the floor, 1.0542 ns), and ended with its ends never disagreeing. The table and the CLK pulse-width group were left out of the cold-40 library.
     - medium
     - A search with a narrower first half-width gets the doublings that take it as far out as the architecture's last one, 16 times both full ramps plus 1 ns, and its run limit follows from that count.
     - ``tests/test_constraint.py::test_a_narrow_start_reaches_the_architectures_last_doubling``; the CI run at 47606b8, whose cold-40 report has no search of the CLK pulse-width tables that ended with its ends never disagreeing (the table is left out on its centre probe instead, 78.04 ps on the low pulse).
   * - C2
     - A step study that could not be judged (a reference search with status 2) failed only the table it studied, so RESET_B's pulse-width table was written with its step unchecked.
     - medium
     - An unjudged study fails every table of its kind, as a disagreeing one does.
     - ``tests/test_constraint.py::test_a_step_study_that_misses_or_cannot_be_judged_fails_every_table_of_its_kind`` (either search unjudged, a miss just past 0.5 % and just past 0.2 ps, each failing both pulse-width tables).
   * - C3
     - The study's one point lets the 0.5 % term hide the step error. At typ, setup rise at CLK 0.5 ns and D 0.01 ns is 0.212 ps with the 10 ps step and 0.712 ps with 1 ps and reltol 1e-4, 0.50 ps apart against 0.2 ps. The studied point (0.01 ns, 0.01 ns) passes by 0.33 ps against 0.36 ps.
     - low
     - Not taken. The architecture studies one point of every arc class, and the first grid point is the one with the sharpest edges. The 0.50 ps lies inside the playback bound of 2 ps. A 5 ps step would cost about 1.6 times the constraint CPU time, which CI cannot carry (``doc/method.rst``, CI budget). The case is named in ``doc/method.rst`` under the constraint step study.
     - The constraint step study in every report; this row.
   * - C4
     - On a made-up setup surface with a hinge at the validation point's slew, the keep rule writes a table whose worst probe misses by 1.94 ps while the validation point misses by 2.08 ps. On real data the kept typ tables miss by 0.2 ps or less in their validation cells. At cold-40 the rule keeps RESET_B's pulse-width table, 29 ps (2.98 %) off at 0.32125 ns, which the strict reading drops.
     - low
     - Not taken. Such a table is not passed in silence, because the constraint playback gate searches it again at its validation point and fails CI. The strict reading leaves out nearly every table, and a third round is a change of the architecture's two rounds that the issue fixes.
     - The constraint playback stage of CI.

The reviewer found no fault in the reuse of centre probes (the keys come from the same midpoint arithmetic and the probe is the same search) and none in the gaps. Setup fall at the first grid point with the quiet gap and with the dwell differed by 0.50 ps at typ, 0.88 ps at hot125 and 0.63 ps at cold-40, and hold rise at cold-40 by 0.13 ps, each at most 0.45 % of the value. It also noted that a 20 ns gap moves hot125 setup fall by 2.8 ps from the quiet gap and by 1.9 ps from the dwell, so neither gap has settled the history that the dwell note in ``doc/method.rst`` describes.

Review of the constraint refinement and search changes
------------------------------------------------------

Two rules of issue 3 left most constraint tables out. Two rounds of midpoints do not follow the bend of the constraints in their first slew interval, and no midpoint follows the knee of a pulse-width table. Two proposals were each given, before they landed, to a reviewer who had no part in them, with the architecture's measurement method and grids and the issue's refinement item.

The first proposal kept two rounds. It divided a missed interval into two or three equal parts by the square law of linear interpolation, and it put a flat-limit knee into pulse-width tables. The reviewer replayed the rule on the measured tables and ran real searches between the points it wrote. Its three faults led to the second proposal, and the square-law split was dropped.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Where the cell's own pulse-width limit rises with slew, the knee taken from a flat limit lies below the real one. The long interval above it is judged at its centre, which is on the floor, so tables were kept that are 6.6 % to 15.5 % high between their points (typ CLK low 299.5 ps written against 280.9 ps searched at 0.168 ns, hot125 CLK low 558.1 ps against 483.3 ps at 0.29 ns). The validation points lie on the floor too.
     - high
     - The knee follows the line through the lower end and the centre probe, and every knee interval gets a knee check, an estimated miss at the knee, that refines and decides like a probe.
     - ``tests/test_constraint.py`` (REFINEMENT SPLIT: knee from a flat and from a rising limit, fall-backs just past the 5 % margin, knee check and its threshold both sides); the second review below.
   * - R2
     - The flat knee leaves out RESET_B pulse-width tables that the midpoints wrote, because each round moves the knee by only about the ratio of the limit's slope to the floor's (0.55 for RESET_B). At typ the last probe at 0.3983 ns missed by 35.9 ps (5.38 %).
     - medium
     - As R1. The sloped knee lands at 0.384 ns in the first round at typ, against a real knee near 0.40 ns.
     - ``tests/test_constraint.py::test_a_knee_follows_a_centre_probe_above_its_floor``.
   * - R3
     - A split in three puts the middle part's centre on the old probe, which is searched again and cannot supply a grid point. In the first round of the measured tables, 29 probes repeated an old one and reuse fell from 42 to 14. An axis could grow 3, 7, 19 points, against 3, 5, 9.
     - medium
     - Not taken in this form. The square-law split is dropped, and three rounds of midpoints are used instead, which keep the reuse.
     - The characterisation at typ with the split (3 of 9 tables still left out) and with three rounds of midpoints (all 9 written), both on 2026-12-20.

The reviewer found no fault in the placement of points (none on a validation point, none duplicated, every knee at least 5 % inside its interval), in the floor test of 0.25 ps, in the later starts at the old interpolation or in the report of added points.

The second proposal has three rounds of midpoints, a knee that follows the slope of the limit with a knee check, and false position inside the search's bracket. The second reviewer had the proposal as written code in a worktree, before it landed. It ran the search loop on 108 made-up verdict and margin shapes, real searches at typ, hot125 and cold-40, and the refinement code on made-up pulse-width limits. Its scripts were not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - With its centre probe on the floor, the knee was taken from a flat limit and fell short of the real one, and a knee within 5 % of the interval from its lower end fell back to the midpoint, which lies on the floor. At typ the CLK low table was left out on its knee check (19.4 ps), and at hot125 and cold-40 the RESET_B tables that two rounds had written were left out (136 ps and 183 ps). A search at 0.7 ns at hot125 read 1.17497 ns against 1.2863 ns written.
     - high
     - With the centre probe on its floor, the slope comes from the segment below the lower end when that point is above its own floor. Only a knee nearer than 1 ps of slew to an end falls back to the midpoint.
     - ``tests/test_constraint.py::test_a_knee_on_a_floor_probe_follows_the_slope_below_its_lower_end`` and the fall-back cases at 0.86 ps and 1.1 ps of slew; the characterisation of 2026-12-20 in ``doc/results.rst``.
   * - K2
     - The knee rule saw a centre probe only when that probe missed. Where the probe passed and the knee check missed, the added point came from a flat limit (0.607 ns against a knee at 2.239 ns), and three rounds left a table 89.7 ps off.
     - medium
     - The rule gets the round's centre probe of every interval.
     - ``tests/test_constraint.py::test_a_passing_centre_probe_still_sets_the_knee``.
   * - K3
     - Where the knee estimate lay at or past the upper end, the knee check charged the lower end's whole excess at the lower end, a grid point where the table is exact (163.4 ps on a table whose worst error is 0.03 ps).
     - medium
     - No knee check where the knee lies at or past the upper end, which is then the knee.
     - ``tests/test_constraint.py::test_no_knee_check_where_the_knee_lies_past_the_upper_end``.
   * - K4
     - The knee check assumes a straight limit. On a made-up concave limit (0.225 + 1.4x - 0.75x² ns) the check estimates the knee at 0.4878 ns and a 5.5 ps miss, while the real knee is at 0.3983 ns and the written line is 46 ps (6.9 %) off there.
     - low
     - Not taken. Every pulse-width limit measured (CLK and RESET_B at the three uses) is flat or convex below its knee, where the check is conservative. A search at each knee would cost one more search per interval and round.
     - This row.
   * - K5
     - A table left out on a knee check was reported as missing its centre probe.
     - low
     - Knee checks are their own records, named as knee checks in the reason and marked in the report's worst probe.
     - ``tests/test_constraint.py::test_a_knee_check_is_named_as_such_when_it_leaves_a_table_out``.
   * - K6
     - False position cost runs on hold-off searches, whose excursion jumps from 0 to nearly the full swing across the edge: hot125 removal took 445 runs against 365, and a made-up step margin 41 runs against 23.
     - low
     - False position is used for push-out searches only. A hold-off run reports its excursion but no margin, so its bracket is bisected.
     - ``tests/test_search.py::test_a_hold_off_margin_is_the_excursion_past_the_band_and_is_not_used``.

The reviewer found no fault in the search loop on its 108 cases (every value within 0.25 ps above the edge, status 0, within the run limit of three times the bisection count), in the sign of the margins, in the reuse of centre probes under three rounds, in the later starts or in the report of added points. False position and bisection agreed within 0.13 ps on real removal searches and within 0.17 ps on 16 hot125 setup searches.

Findings of the review of the constraint-placement and two-core CI change
--------------------------------------------------------------------------

The architecture's own review of this change (issue 17) found five faults, numbered 13 to 17 after the first twelve. The architecture was fixed for each, and the table gives the test or run that covers each fix as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Placement judged against each edge line's own values keeps intervals that miss where the table crosses zero inside, and a centre probe of a cell that bends oppositely along its axes reads the difference of the two misses.
     - high
     - The placement bound is taken where the table comes nearest zero (as built: in each interval's band across the table, case G2 below), and such cells are probed at their edge midpoints too (as built: where a miss could hide, case G3).
     - ``tests/test_placement.py``: a table that crosses zero only inside is placed against 0.5 ps in the band through the crossing, a band far from zero keeps its own bound, and a saddle cell gets its edge midpoints where the grid's curvature could hide a miss and not where it cannot. The constraint playback of the release run at hot125 and cold-40 with every table written (``doc/results.rst``).
   * - 14
     - The CI sample as first written summed to 135 to 167 CPU-minutes against about 85 on two cores.
     - high
     - The sample is one file of rows with measured CPU-minutes and their sum, kept in the architecture's order; the rest moves to the release run.
     - ``ci.rows`` and the CI budget of ``doc/method.rst``, which gives each row's CPU-minutes and the stage times of ``.ci/run`` on a clean clone pinned to two cores.
   * - 15
     - Nine log-spaced line searches of 9.6 runs each cost 307 runs a table, and extrapolated predictions missed by up to 12.8 ps.
     - medium
     - Five slews a line in the first interval, more only where a line bends; the first bracket sized from the curvature; the line searches counted in the budget.
     - ``tests/test_placement.py`` (the forecasts) and ``tests/test_search.py`` (a forecast inside its first bracket, one the doublings reach and one past the last doubling); the runs a search by block kind in the report and in ``doc/method.rst``.
   * - 16
     - Pulse-width validation points lie on the two-ramp floor, where every Monte Carlo sample gives zero sigma, and a sampled arc that is left out writes no sigma table, so its gate judges nothing.
     - medium
     - Pulse-width validation points below the knee; a sample row whose table is not written fails CI.
     - The second part: the ``rows`` stage of ``tests/run.sh`` and ``tests/test_rows.py`` (a row whose table is not written fails the stage). The first part belongs to the sigma tables, which are not built yet (``plan:lvf:validation``).
   * - 17
     - A CI configuration for one plain cell at one use cannot be judged by the locked plain limits, which fix three uses.
     - medium
     - Plain libraries are judged in the release run only; every sampled cell has all three uses, and CI checks that the configuration names exactly the sample's cells.
     - ``tests/test_rows.py`` (the configuration against the rows, and every sampled cell at all three uses); the ``rows`` stage of ``tests/run.sh``. ``signoff/plain.toml`` is not built yet (``plan:config:plain``).

Review of the constraint flow of issue 17
-----------------------------------------

The change that builds the findings above (sample rows, line searches and placement, forecasts, shared references, guard corners and the noise study) was written down before it was built and given to one reviewer who had no part in it, with the issue, the architecture and the earlier reviews. The reviewer read the change, a copy of the code as it was being written, and ran its own ngspice cases on a copy of the block cache. Its scripts were not kept in the project. Eight faults came out, and each was fixed as below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A shared reference moves the constraint. At cold-40 the recovery reference at RESET_B slew 5 ns is 0.648 % off the one at 0.01 ns, and recovery at (0.01, 5.0) ns is 2081.6 ps with the shared reference against 2128.1 ps with its own. At hot125 recovery the references differ by only 0.41 % and the point still moves by 36.4 ps. The change measured the references of one table a use only.
     - high
     - Every two-axis push-out table measures, before its lines, each kit point's own reference and the move of the last constrained slew's search at the first and last related slew; past 0.5 % or 0.25 ps the table runs every search with its own reference.
     - ``tests/test_constraint.py`` (the 0.5 % judge just inside and past, in both orders); the reference and sharing tables of each use's report, in which hot125 recovery and setup rise run their own references (``doc/results.rst``).
   * - G2
     - The placement bound at the table's smallest magnitude places hot125 setup rise, which crosses zero at one corner, against 0.5 ps everywhere, also where it holds 400 to 840 ps, and gives a 21 by 19 grid.
     - high
     - Each interval is placed against a quarter of the bound at the smallest magnitude in its band across the table, read from the edge lines and their Coons interpolation inside. The fewest samples that keep every interval within its bound are placed.
     - ``tests/test_placement.py`` (a table crossing zero only inside, a band far from zero, the fewest points on a parabola, by hand). The band rule helps less than the reviewer expected: a band runs across the whole table, and in setup, hold and recovery most bands reach the zero crossing, so hot125 setup rise was still placed at 20 by 18 and typ hold rise at 14 by 14 (``doc/method.rst``, constraint cost).
   * - G3
     - hot125 setup is convex along CLK and concave along D, so every one of its 360 cells bends oppositely and got its edge midpoints: 1,118 probes instead of 360.
     - medium
     - Edge midpoints only where the larger of the two misses that the grid's curvature estimates reaches half the refinement threshold.
     - ``tests/test_placement.py::test_the_probes_of_a_saddle_hold_the_edge_midpoints_where_a_miss_could_hide``.
   * - G4
     - With the CI sample, ``lib/hot125.lib`` and ``lib/cold-40.lib`` would lose every constraint group, because ``[[rebuilt]]`` ties ``lib/`` to CI's build.
     - high
     - ``lib/`` holds the release run's libraries, tied to its build by ``[[rebuilt]]`` in ``signoff/release.toml``; CI's libraries are ``lib/ci``.
     - The sign-off runs of ``signoff/jetlvf.toml`` (CI) and ``signoff/release.toml`` (release run).
   * - G5
     - ``tests/test_disturb.py`` reads the typ removal value, which the first sample did not select.
     - medium
     - Removal at typ is a row of ``ci.rows``.
     - The slow tests of every CI run.
   * - G6
     - The release run's rows stage checked only the configuration, so a release library could lose a table unnoticed.
     - medium
     - The stage reads the release libraries, and an arc that is not written passes only where ``signoff/pending`` lists it at that use.
     - ``tests/test_rows.py::test_a_left_out_arc_passes_only_where_pending_lists_it_at_that_use``.
   * - G7
     - In the pending check, a loop variable overwrote the reported uses, so a row sampled at one use only was told to go.
     - low
     - The loop variable is renamed.
     - ``tests/test_pending.py::test_a_row_sampled_only_at_a_use_that_writes_it_must_go_whatever_else_is_left_out``.
   * - G8
     - A narrow start stopped doubling short of the wide start's reach: from 3 ps an edge at 13 ns failed, while the wide start found it.
     - low
     - The last doubling is clamped to the cap instead of being refused.
     - ``tests/test_search.py::test_a_narrow_start_reaches_as_far_as_the_wide_one``.

The reviewer found no fault in the guard corners (no corner before an earlier one and no time going back, over 324 pulse-width cases at their floor at three uses and three shifts), in the noise of pulse-width searches (0.004 ps and 0.008 ps over the three shifts at typ), in the line forecasts (6.1 runs a search at hot125 setup rise, the worst miss of 64.6 ps reached in two doublings, a failed slot falling back to the wide start), in the Coons forecasts of the grid (4 to 7 runs a search), and in the sample rows. It did not check CI on two cores, the refinement rounds after the first probes, the hot125 removal point of the issue under the new placement, or the cost of the whole flow.

The fixes above and what was built after the review (the fewest-points placement, the per-table reference study, the edge-midpoint rule, probes judged again after refinement, and the separate grid and probe rounds with their forecasts) went to a second reviewer who had no part in them. It drove the flow in Python on made-up constraint functions, with no ngspice, and its scripts were not kept in the project. Four faults came out.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - When the first table of a kind fails, the kind's step and noise study was skipped, and its other tables were written unstudied.
     - medium
     - The study runs on the first table of the kind that has found its first kit point; a kind with none fails its tables.
     - ``tests/test_flow.py::test_a_kind_whose_first_table_fails_is_studied_on_its_next_table``.
   * - H2
     - A failed search of the sharing study left the table out instead of giving it its own references.
     - low
     - The table runs its own references, and the report keeps the reason.
     - ``tests/test_flow.py::test_a_sharing_search_that_fails_leaves_the_table_on_its_own_references``; the 0.25 ps judge just inside and past, in both signs, in ``tests/test_flow.py``.
   * - H3
     - Probe and refinement blocks hold at most eight searches, and each block without a known reference at its slew runs one, so a slew split over blocks runs its reference more than once: 56 reference searches for 18 slews in one made-up probe round, about 3 % of the round.
     - low
     - Not taken in this change, because the probe blocks and with them the written tables would change. The cost is named in ``doc/method.rst``.
     - This row.
   * - H4
     - ``doc/method.rst`` described the grid and probes as one round started from the Coons forecast, while the code runs them in two rounds from the carried and the cell forecast.
     - low
     - The paragraph describes the code.
     - ``doc/method.rst``, lines, placement and refinement.

The second reviewer found no fault in the placement (kit values kept, every value a sample, the fewest points), in the bounds at a zero crossing and far from it, in the probes judged again, in the count of refinement rounds, in the half-widths (never below 1.5 ps), in the end of the flow (at most eight rounds) or in the clamped doubling. On made-up tables it found no written table that missed the bound between points: 28 setup-like saddles with cross terms (worst 0.45 of the bound), 86 removal-like tables with a dip (0.75 of the bound) and about 5,000 pulse-width tables with a smooth knee. A narrow crease that touches no edge line and no probe can still pass, which any finite set of probes allows.

The clock-inverter fault of dlclkp_2
------------------------------------

dlclkp_2 has two clock inverters. X4 (pfet) and X21 (nfet) invert CLK onto ``a_27_47#``, and X14 (pfet) and X10 (nfet) invert that onto ``a_193_47#``. These two nodes clock the latch's input tristate and its feedback. CLK to GCLK goes through the NAND and the output inverter and does not pass through either inverter. ``python3 bench/clock_inverter.py --use cold-40`` and ``--use typ`` (2026-12-20) doubled the length of one transistor at a time (0.15 um to 0.3 um, nothing else changed) in the committed extracted netlist and measured CLK to GCLK at the middle point of its table, the CLK pin capacitance, and each GATE constraint by the flow's own direct search at its validation point (3.536 ns by 3.536 ns at cold-40, 0.866 ns by 0.866 ns at typ). The change from the unchanged netlist is in parentheses, and the playback bound is 5 % of the value or 2 ps.

.. list-table:: cold-40, CLK to GCLK at 0.224 ns and 15.4 fF
   :header-rows: 1

   * - Variant
     - CLK to GCLK rise, fall (ps)
     - CLK capacitance rise, fall (fF)
     - Setup rise (ps)
     - Setup fall (ps)
     - Hold rise (ps)
     - Hold fall (ps)
   * - unchanged
     - 388.68, 422.51
     - 4.14, 3.78
     - 556.32
     - 1209.14
     - -446.55
     - -1181.31
   * - X4 (pfet, CLK to ``a_27_47#``)
     - +0.05, +0.02
     - +0.36, +0.24
     - -13.38
     - -1.37
     - +14.63
     - +2.50
   * - X21 (nfet, CLK to ``a_27_47#``)
     - +0.07, +0.00
     - +0.33, +0.36
     - +181.48
     - +190.60
     - -216.35
     - -204.18
   * - X14 (pfet, ``a_27_47#`` to ``a_193_47#``)
     - +0.31, +0.01
     - +0.00, -0.01
     - -13.72
     - -39.02
     - +16.19
     - +106.20
   * - X10 (nfet, ``a_27_47#`` to ``a_193_47#``)
     - +0.10, +0.01
     - -0.00, -0.00
     - -21.86
     - -18.34
     - +30.43
     - +27.09

.. list-table:: typ, CLK to GCLK at 0.122 ns and 12.2 fF
   :header-rows: 1

   * - Variant
     - CLK to GCLK rise, fall (ps)
     - CLK capacitance rise, fall (fF)
     - Setup rise (ps)
     - Setup fall (ps)
     - Hold rise (ps)
     - Hold fall (ps)
   * - unchanged
     - 197.62, 206.41
     - 4.36, 4.08
     - 248.89
     - 293.21
     - -119.33
     - -274.24
   * - X4
     - +0.04, +0.00
     - +0.42, +0.22
     - -0.39
     - +0.47
     - -3.08
     - -1.08
   * - X21
     - +0.12, +0.00
     - +0.28, +0.39
     - +0.27
     - -1.19
     - +11.86
     - +22.54
   * - X14
     - +0.19, +0.00
     - +0.01, -0.01
     - +0.25
     - -2.85
     - +4.98
     - +56.46
   * - X10
     - +0.05, +0.01
     - -0.01, -0.01
     - +0.11
     - -2.61
     - +10.20
     - +16.37

CLK to GCLK moves by 0.31 ps at most and the CLK capacitance by 0.42 fF at most (a factor of 1.10), as finding 10 says, so neither the arcs check nor the capacitance check of the sign-off can see the fault. At cold-40 X21 moves every GATE constraint by 181 to 216 ps, six to ten times the playback bound, and is the transistor that times the latch. It is the nfet that pulls ``a_27_47#`` low when CLK rises, which turns off the nfet of the input tristate. A longer X21 is relatively stronger at -40 C (a DC sweep of the first inverter put its trip point at 0.648 V against 0.691 V), so the latch closes earlier there, while at typ it closes later and moves only the hold tables past the bound. The other three transistors move GATE setup by at most 39 ps at cold-40. The finding's own figure of 46 ps for one transistor and under 7 ps for the others was not reproduced. Our searches use the criteria of ``doc/method.rst`` at the validation point, and the finding does not give its point or criterion.

The fault is therefore planted on X21 and must be judged at cold-40 on the GATE setup group. A trial on a copy of the project (the patch applied, the group characterised again at cold-40 from the patched netlist, then the constraint playback) failed on ``GATE_CLK_setup_rising_rise_constraint`` by 180.02 ps (table 736.33 ps, direct search 556.32 ps, bound 27.82 ps) and on the fall table by 188.59 ps. That group cost 32 ngspice CPU minutes (9,114 runs) in the trial, and CI would pay it twice, once in its sample and once in the fault's build, which two cores cannot hold beside the rest of the sample.

The same study was repeated at typ after the hold criteria of the review below (the latch node held, judged towards the other rail only). There X21 moves the holds far past their bounds, but those tables are left out, because their latch-node criterion needs a smaller step (``doc/method.rst``, Constraints).

.. list-table:: typ after the review, GATE holds at 0.866 ns by 0.866 ns
   :header-rows: 1

   * - Variant
     - Hold rise (ps)
     - Hold fall (ps)
   * - unchanged
     - 38.67
     - -44.36
   * - X4
     - -1.90
     - -2.37
   * - X21
     - +14.00
     - +23.96
   * - X14
     - +7.59
     - +72.83
   * - X10
     - +11.62
     - +18.27

The bound at both points is 2 ps (5 % of the value is less). Setup and CLK to GCLK did not change from the table above.

Review of the clock gate criteria
---------------------------------

The catalogue entry of dlclkp_2 reads two rows of the architecture's criterion table in its own way (gating-off setup as a hold-off on GCLK alone, and the hold with GATE falling after a stored 1 as a push-out), and the constraint playback gained a reference extracted afresh. These went to one reviewer who had no part in them, with the architecture's criterion table, the clock-inverter fault and the planned criteria of dlxtn_1 and dfsbp_1. It ran its own ngspice decks on the extracted netlists at typ (0.5 fF load, 2 ps step) and worked against the typ library that the entry had written. Its scripts were not kept in the project. Four faults came out.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 46

   * - Case
     - Failing case
     - Severity
     - Fix
   * - L1
     - The CLK pulse width tested only a latch taking a 1. With a 1 stored, GATE falling while CLK is high and a low pulse of the written width (0.227 ns at a CLK slew of 0.01 ns, 0.249 ns at 0.136 ns, 0.278 ns at 0.167 ns), the latch kept its 1 and GCLK rose again after the pulse. The pulse that keeps GCLK low was about 0.257, 0.29 and 0.31 ns.
     - high
     - The pulse width is now judged on the latch taking a 0, with GCLK falling at the pulse and staying low. Taking a 1 needed the shorter pulse at the three points above, and it is not searched. A table judged on both cases needs two searches a point, which the flow does not have yet.
   * - L2
     - The hold with GATE falling after a stored 1 was a push-out on GCLK alone. At 0.01 ns by 0.01 ns it passed at the written -132.4 ps with GCLK 120.06 ps late against a limit of 120.5 ps, while the latch node ``a_643_307#`` fell to 1.016 V. At -140 ps the latch took the 0. By the architecture's hold-off rule on the node, the hold is about -92.5 ps.
     - high
     - The push-out now also holds the latch node ``a_477_413#`` within 10 % of its rail through the window (``held_nodes`` in ``jetlvf/constraint.py``, tested in ``tests/test_search.py`` with a node 5 mV inside and outside the band at either rail).
   * - L3
     - The hold with GATE rising named ``a_643_307#``, the output of the latch's forward inverter. At 0.01 ns by 0.01 ns and the written -44 ps, GCLK stayed below 9 mV and ``a_643_307#`` peaked at 0.176 V, while ``a_477_413#``, the node that the clocked inverters drive, fell from 1.8 V to 0.616 V. The latch took the 1 at -60 ps.
     - medium
     - The hold-off names ``a_477_413#``.
   * - L4
     - The playback records whether the fresh extraction equals the committed netlist but does not fail when it differs. A library built from the X21 variant passes the playback at typ, where X21 moves GATE setup by 0.37 and -0.73 ps against bounds of 12.5 and 14.7 ps.
     - low
     - Not taken. The playback judges the constraints, and CI's extraction stage (``jetlvf extract --check``) fails on any committed netlist that differs from the layout's. The fault is planted where the constraint playback must see it, at cold-40.

The reviewer found no fault in the gating-off setup (at 0.01 ns by 0.01 ns the boundary lay between 150 and 160 ps against the written 153 ps, GCLK stayed low at the end of every run and a GCLK bump past the band came before the latch neared mid-rail), in the gating-on setup (249.6 ps at the validation point against 248.89 ps, and a single boundary over 0 to 4 ns at cold-40 on both netlists), in the fresh extraction (byte-identical to the committed netlists of dlclkp_2, dlxtn_1 and dfsbp_1), in the monotonicity of the hold and pulse-width verdicts it scanned, in the stimulus of dlclkp_2, or in the planned dlxtn_1 pulse width, where taking a 1 is the binding case at typ.

Cases L1 and L2 were taken up again by the review of the storage-node and pulse-width criteria below. The CLK low pulse of L1 is now searched for taking a 1 as well, and the longer of the two pulses is written (finding 19). The fix of L2 is superseded (finding 22). The latch node is no longer held within 10 % of its rail through the window. It must stay on its own side of mid-rail and end the window within 10 % of its rail, and the band tests that the L2 row cites gave way to those of finding 18. Finding 22 expected the GATE-falling hold at typ, 0.01 ns by 0.01 ns, to go back to about -132.4 ps under this rule, with the push-out failing at -134 ps and the latch flipping between -140 and -138 ps, about 6 ps of margin. Our own search with the rule gave -101.67 ps there (``doc/method.rst``, Constraint criteria). A sweep at fixed offsets showed why. ``a_477_413#`` holds 0 V while the latch holds its 1, and it crosses mid-rail and comes back from -105 ps down to -135 ps while GCLK rises and stays high, and the latch flips between -135 and -140 ps. So the node rule keeps about 34 ps of margin before the flip, not 6 ps.

The one-sided band for storage nodes
------------------------------------

dlxtn_1's hold left its group out of the first typ library, because a search at 0.136 ns by 0.136 ns found two boundaries (-14.2 ps from a narrow start, +11.3 ps from the wide one). Its latch node ``a_560_47#`` holds a 0 and is coupled to -0.145 V by the GATE_N edge alone and to -0.259 V with D switching at about the same time, which the two-sided band of the hold-off read as an upset. Storage nodes are now judged on the side towards the other rail only (``node_excursion`` in ``jetlvf/constraint.py``), in hold-off and in push-out. Outputs keep the two-sided band. The change went to one reviewer who had no part in it, with the architecture's criterion table, while the release run that used it had already started; its report came before any of that run's libraries were written. It swept fixed offsets with decks made by the project's own ``SearchBench.text`` on dlxtn_1's and dlclkp_2's holds at typ and cold-40, at slews of 0.01 to 0.5 ns, and its scripts were not kept in the project. It found no fault. Every sweep had one boundary (the case above now lies between -16 and -14 ps), a node past its own rail always came back to it with the output steady (-0.24 V on a held 0, 1.92 V on a held 1), and every run that failed also crossed the band towards the other rail. The closest margin it saw was dlxtn_1's hold fall at cold-40, where coupling pulls a held 1 down to 1.471 V against the limit of 1.44 V. The one-sided band was later replaced by the mid-rail rule of the review of the storage-node and pulse-width criteria (finding 18), because a band through the window made the tables longer than the cell needs and made the latch holds depend on the time step that samples the node's peak.

The held start of constraint searches
-------------------------------------

Every run of a search used to play its table's prepare steps again, which filled about 60 % of a dfrtp_4 hold run's time points at typ, and the two-core CI did not fit. A search run now starts from the table's state, read once by a state run and held by holders that let go 60 ps before the earliest searched edge (``doc/method.rst``, Constraints). The change was written down and given to one reviewer who had no part in it, with the architecture's criteria, the noise and step-study rules and the one-off decks that first compared the two starts. The code was drafted while the review ran, and a trial characterisation of CI's typ constraint rows with it had started before the report came. That trial wrote its library after the report, and only its cost and its tables' agreement with the tree before it were read from it. The reviewer wrote its own decks (a reference run and a bisection to 0.01 ps with the push-out or hold-off criterion, not the project's search template) and its scripts were not kept in the project.

It found no fault. No constraint moved by more than 0.25 ps between the prepared and the held start.

.. list-table::
   :header-rows: 1

   * - Case
     - Uses
     - Largest difference, prepared to held
   * - dfrtp_4 hold rise, 9 to 11 slew pairs a use
     - typ, cold-40, hot125
     - 0.109, 0.046 and 0.107 ps
   * - dfrtp_4 setup rise and fall, hold fall, CLK and RESET_B pulse widths, 2 points a table
     - typ, hot125 (CLK low pulse also cold-40)
     - 0.080 ps
   * - dfsbp_1 setup, hold and pulse widths, 2 points a table
     - typ, hot125 (setup rise and hold fall also cold-40)
     - 0.074 ps
   * - dlclkp_2 CLK and dlxtn_1 GATE_N pulse widths
     - typ, hot125, cold-40
     - 0.006 ps
   * - holders in the deck but off, dfrtp_4 removal and dlclkp_2 GATE hold, and a prepared hold rise
     - typ, cold-40
     - 0
   * - held start moved by 0, 1/3 and 2/3 of the 10 ps step, hold rise
     - typ, cold-40
     - spread 0.0076 ps
   * - step study (1 ps against 10 ps) from the held start
     - typ, cold-40
     - 0.099 and 0.168 ps, against 0.107 and 0.160 ps for the prepared start
   * - every held node over the first 100 ps, 11 tables and uses
     - three uses
     - 5.0 mV at most (dfsbp_1 ``a_1136_413#`` at hot125), where the prepared run drifts 7.2 mV

Every hold-off table of the catalogue (the removals, dlclkp_2's GATE hold rise and setup fall, dlxtn_1's hold) has no prepare steps, so the held start never applies to a hold-off verdict, and only the idle holders could be checked there.

The reviewer traced the held values, about 0.1 ps below the prepared ones at fast slews, to the slow drift of the storage nodes. The nodes were then let go about 65 ps before the searched edges, so they drifted that much longer than after the prepare. Delaying the prepared run's edges by 65 ps gave the held values, and holding until 95 ps brought typ within 0.019 ps of the prepared value. The state run therefore reads the nodes 60 ps before the end of the last gap, the time between the release and the earliest edge. ``tests/test_held.py`` compares dfrtp_4's CLK to Q delay at typ with D rising 100 ps after CLK after the four prepare steps and from the held state, within 0.1 ps (0.046 ps in its first run).

Findings of the review of the storage-node and pulse-width criteria
-------------------------------------------------------------------

The architecture's design review (Review of the storage-node and pulse-width criteria) found that the release run's ``tool:`` rows came from the architecture's own node criterion and not from the sign-off command (finding 18), and that clock pulse widths were searched for one stored value only (finding 19). The criterion table of the architecture (Measurement method) was changed for both. One reviewer who had no part in the change then read the requirements and the changed plan and ran its own ngspice decks on the extracted netlists, which matched the built tables within 3 ps at three points under the old rule. Its three faults are findings 20 to 22. The rows number on from findings 13 to 17 above, and each gives the test or run that covers the fix as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - A storage node was held within 10 % of its rail through the whole window. dlclkp_2's GATE hold rise at hot125 reads 82.6 ps at CLK 0.996 ns, GATE 0.337 ns, where sign-off saw GCLK undisturbed down to -0.377 ps and the kit's ss_100C_1v60 table gives about -85 ps. At CLK 0.01 ns, GATE 5 ns it reads +22 ps against the kit's -1,150 ps. dfsbp_1's SET_B removal at typ reads 363.3 ps, where Q stays put down to 254.3 ps. The band reads the node's peak as the time steps sample it, so the latch holds moved by 0.33 to 0.78 ps between 10 ps and 1 ps steps and were left out.
     - high
     - A named storage node must stay on its own side of mid-rail through the window and end it within 10 % of VDD of the rail it held at the window's start (``SearchBench.node_excursion`` in ``jetlvf/constraint.py``, used by the hold-off verdict and by ``held_nodes`` in push-out). Outputs keep their 10 % band through the window, and push-out keeps its 10 % limit. The window ends two steps before the run stops, at least the quiet gap after the later searched edge, and a search run has no event after its two searched edges, so a clock gate's latch cannot open again inside the window.
     - ``tests/test_search.py`` (STORAGE NODES), each in push-out and hold-off: ``test_a_node_that_leaves_the_band_inside_the_window_and_ends_inside_passes``, ``test_a_node_must_end_the_window_inside_the_band_of_its_rail`` (5 mV inside and outside the band at both rails, on both sides) and ``test_a_node_coupled_past_its_own_rail_is_no_upset``. ``tests/test_constraint.py::test_the_window_ends_a_settled_tail_after_the_later_searched_edge_with_no_event_after_it``. The one-off searches in ``doc/method.rst`` (Constraint criteria) at dlclkp_2's GATE hold rise at hot125 (CLK 0.996 ns, GATE 0.337 ns), dfsbp_1's SET_B removal at typ (CLK 0.5 ns, SET_B 1 ns) and the latch holds' first points at typ. Not run in this change: the release libraries with the new criterion, sign-off's arcs check on them without the ``tool:`` rows, the step study of the latch holds and the comparison of every constraint table with the kit's at typ and cold-40 (see below).
   * - 19
     - A clock pulse width was searched for one stored value. Sign-off found dfsbp_1's CLK low pulse at typ (181.7 ps) too short for the value that was not searched. On dlclkp_2, taking a 0 needed 0.257 to 0.31 ns where taking a 1 needed 0.227 to 0.278 ns (case L1).
     - high
     - Every clock pin's pulse-width table has one catalogue edge for each value that the latch can take (CLK high and low pulses of dfrtp_4 and dfsbp_1, the CLK low pulse of dlclkp_2 and the GATE_N low pulse of dlxtn_1). Each point is searched once for each, the longer pulse is written, and the characterisation report gives the capture that binds at each point (``constraint.captures_of``, ``SearchBench.point_text``, ``longer_pulse``). A set or clear pulse keeps one edge, which starts from the opposite stored value.
     - ``tests/test_search.py``: ``test_a_clock_pulse_writes_the_longer_of_its_two_captures`` (each capture binding in turn, unequal values in both orders), ``test_a_clock_pulse_whose_other_capture_fails_has_no_value`` and ``test_a_capture_that_wrote_nothing_fails_the_table``. ``tests/test_constraint.py``: ``test_a_clock_pulse_without_one_edge_for_each_value_fails_with_the_cell`` and ``test_the_catalogue_clock_pulses_take_both_values``. The one-off searches in ``doc/method.rst`` (Constraint criteria) at the clock pulses' first points at typ. The second simulation of dlclkp_2's CLK low pulse on both captures at typ in ``tests/test_cells.py``, which passes: at the written 259.17 ps both captures work, and 30 % short the binding capture (taking a 0) lets GCLK rise again. Sign-off's arcs check on every pulse-width table waits for the release run, and ``plan:constraint:two-captures`` stays in ``signoff/pending`` until then.
   * - 20
     - With nodes judged at the window end only, a hold-off is written at the flip itself. dlclkp_2's GATE hold rise at hot125 passes at -93.8 ps (GCLK at most 0.39 mV, the node down to 0.498 V and back to 1.462 V against 1.44 V) and fails at -94.0 ps with GCLK at 1.6 V. dfrtp_4's removal at typ passes at 276 ps and fails at 274 ps.
     - medium
     - The mid-rail rule of finding 18 through the window, besides the band at its end. Where the output does not move, mid-rail keeps a margin before the flip. A node that has started to flip but has not reached mid-rail by the window end fails on the end band, so no run is left undecided.
     - ``tests/test_search.py``: ``test_a_node_that_crosses_mid_rail_and_comes_back_fails`` (5 mV either side of mid-rail at both rails, push-out and hold-off) and ``test_a_late_flip_that_has_not_reached_mid_rail_by_the_window_end_fails``. The second simulations at typ with the tests' own decks, in which the cell must work at the value and be disturbed 30 % short: ``tests/test_disturb.py`` for dfrtp_4's removal and ``tests/test_cells.py`` for dfsbp_1's removal, dlclkp_2's GATE holds and dlxtn_1's D holds. dfsbp_1's removal and both hold rises pass. dfrtp_4's removal, dlclkp_2's GATE hold fall and dlxtn_1's D hold fall are listed misses (``miss:test:`` rows of ``signoff/pending``): at those points the node's mid-rail crossing lies within about 1 ps of the written value, and the test's deck, which has no guard corners, reads the node or Q past it. The hold rises show the margin that mid-rail keeps: dlclkp_2's is written at -31.16 ps and its latch flips between -55 and -56.5 ps, dlxtn_1's at -120.08 ps and its latch between -160 and -170 ps.
   * - 21
     - The criterion row, read literally, fails every passing gating-off setup. The latch is open at the start of the window, and ``a_477_413#`` goes from 0 to 1.799 V while GCLK stays below 9.5 mV.
     - low
     - Only the nodes that the catalogue names are judged, and dlclkp_2's gating-off setup names none. It stays a hold-off on GCLK.
     - ``tests/test_constraint.py::test_the_clock_gate_names_its_latch_node_on_the_holds_and_none_on_gating_off`` (no node on the gating-off setup, ``a_477_413#`` on both holds).
   * - 22
     - This record still gave the node band through the window as the fix of case L2, and the tests checked that band. Under the new rule the GATE-falling hold goes back to about -132.4 ps at typ, 0.01 ns by 0.01 ns. The push-out fails at -134 ps and the latch flips between -140 and -138 ps, so the push-out keeps about 6 ps of margin.
     - low
     - L2 is marked as superseded after the table of the clock gate review, with these figures and ours. Our search with the new rule gives -101.67 ps at this point, not -132.4 ps, because the latch node crosses mid-rail and comes back between -105 and -135 ps while GCLK passes. The band tests in ``tests/test_search.py`` gave way to the tests of findings 18 and 20.
     - The note after the review of the clock gate criteria. ``tests/test_search.py`` (STORAGE NODES). The GATE-falling hold is among the latch holds' first points at typ of the one-off searches in ``doc/method.rst`` (Constraint criteria).

The figures of the failing cases are as the architecture's design review gives them. The reviewer's runs had a single boundary in every sweep, no passing run that ended with the wrong stored value or glitched after the window, and a new boundary that did not move between a 10 ps and a 1 ps step (-56.5 to -56.25 ps at typ, -94.0 to -93.8 ps at hot125). At hot125, 0.996 ns by 0.337 ns, the boundary judged at the window's end alone lies 9 ps from the kit's table, where the old one lay 168 ps from it. With mid-rail through the window as well, our search gives -47.59 ps there, 33 ps from the kit's -80.17 ps and 46 ps before that boundary. The reviewer did not run dfsbp_1's removal, dlxtn_1's hold, cold-40, the project's own search template or the sign-off command.

The release libraries under ``lib/`` were made with the old criteria and are not characterised again in this change. They are characterised again in the next issue (the constraint time step), which changes the step as well, so that the release run runs once. Until then the four rows of ``signoff/pending`` for those tables (dlclkp_2's hold at hot125 and cold-40, dfsbp_1's removal at typ) and ``plan:constraint:two-captures`` stay, and sign-off's arcs check on the release libraries has not judged the new criteria. The one table of CI's sample whose criterion changes is dfrtp_4's removal at typ. CI characterises it again, and ``lib/ci/typ.lib`` follows from that run.

Findings of the review of the constraint time step
--------------------------------------------------

The architecture's design review (Review of the constraint time step) found grid points near a fast edge whose converged search lies away from the table written at 10 ps, where the step study had passed at one point a kind (finding 23). The plan was changed, and one reviewer who had no part in the change ran short ngspice searches against it (findings 24 to 27). The rows number on from findings 18 to 22 above, and each names the test or run that covers the fix as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The 10 ps largest step was judged at one point a constraint kind. dlclkp_2's GATE hold rise at hot125 reads 12.76 ps at CLK 0.01 ns, GATE 4.844 ns, where searches at 2, 1 and 0.5 ps give 15.81, 15.96 and 15.96 ps. dfrtp_4's setup fall at hot125 reads 0.73 ps at CLK 0.622 ns, D 0.01 ns, where 1 ps gives 2.85 ps. The playback searched at the same 10 ps.
     - high
     - Every constraint table has its own step and noise study at several points against a search at 1 ps with ``reltol`` 1e-4 (``ConstraintRun.step_blocks`` and ``read_step_study`` in ``jetlvf/constraint.py``), and the playback searches at 1 ps with ``reltol`` 1e-4 over the whole transient.
     - ``tests/test_step_study.py``. The study's figures per table and use in ``doc/method.rst`` (Constraint step and noise study), from CI's run and the release run. ``tests/test_playback.py::test_direct_searches_start_at_zero_in_playback_blocks`` checks that every playback search runs at 1 ps with ``reltol`` 1e-4 and no finer window.
   * - 24
     - Four corners do not bound a table, and 0.5 % of a corner's own value is loose. dlclkp_2's GATE setup fall at hot125 passes at all four corners while points where it crosses zero err by 1.01 and 1.18 ps. Along GATE 5 ns the hold rise errs up to 5.70 ps inside the edge.
     - high
     - The study points are the kit corners, the line sample nearest each zero crossing of each edge line, and the line samples next to the fast-related, slow-constrained and slow-related, fast-constrained corners, each at three noise shifts. The tolerance is a quarter of the playback bound at the smallest magnitude of the table's edge lines (0.5 ps where they cross zero).
     - ``tests/test_step_study.py``: ``test_the_study_points_are_the_corners_the_zero_crossings_and_the_off_diagonal_samples``, ``test_a_step_error_inside_an_edge_near_its_zero_crossing_is_caught_there`` (the corners alone pass), ``test_the_tolerance_just_inside_and_just_past_a_quarter_of_the_bound`` and ``test_the_tolerance_follows_the_tables_least_magnitude``.
   * - 25
     - The playback's one validation point sits where the step errs by 0.2 ps, while off-grid points at CLK 0.021 and 0.039 ns, GATE 4.92 ns miss by 5.71 and 4.54 ps.
     - high
     - Every two-axis table has validation points in its fast-related, slow-constrained kit cell, its slow-related, fast-constrained kit cell and the kit cell where its edge lines come nearest zero, besides the geometric-mean point (``constraint.validation_points``). The characterisation keeps grid lines off all of them, and the playback places the last from the written table's kit edge values.
     - ``tests/test_step_study.py::test_the_playback_adds_three_points_in_the_cells_the_plan_names`` (three tables whose corners all differ, each nearest zero in another cell). ``tests/test_step_study.py::test_dlclkp_2_hold_rise_at_hot125_off_grid_agrees_with_the_converged_search`` at CLK 0.021 ns, GATE 4.92 ns, a listed miss (``miss:test:dlclkp_2-hot125-hold-rise-converged``) until the release run writes that table again. The constraint playback with the added points on CI's tables at typ (``doc/results.rst``, The constraint time step); the release tables at every use wait for the release run.
   * - 26
     - The study and the 1 ps playback were not budgeted. A 1 ps run costs 6.2 to 8.8 times a 10 ps run, and a finer step on a dfrtp_4 hold row could add 24 CPU minutes.
     - medium
     - The study, the finer step and the 1 ps playback are measured on the two-core CI and in the release run, and their cost stands in the rows of ``doc/method.rst`` (CI budget).
     - ``.ci/run`` pinned to two cores on a clean clone, its stage times in ``doc/method.rst``.
   * - 27
     - A step sized on the corner leaves an inner point off. At hot125 hold rise, 5 ps errs 1.20 ps at the corner (0.01, 5) and 0.60 ps at (0.044, 5), and a finer step around a slow ramp's corners changes nothing.
     - low
     - The finer step holds from 200 ps before to 600 ps after each searched edge's 50 % point, sized on every study point, and the line sample nearest the worst study point that is no study point itself is checked after sizing. A miss there takes the next finer step.
     - ``tests/test_step_study.py``: ``test_the_finer_step_is_the_coarsest_that_passes`` (unequal errors in both orders), ``test_an_inner_point_that_misses_after_sizing_takes_the_next_finer_step``, ``test_a_table_that_no_step_brings_inside_stays_out_with_its_error`` and ``test_the_breakpoints_hold_the_step_near_an_edge_and_leave_it_elsewhere`` (ngspice on an RC).

ngspice takes one largest step for a whole transient, so the finer step is made with breakpoints on two step sources that are connected to nothing else, on one grid that starts at the first searched edge's 50 % point (``doc/method.rst``, Constraint step and noise study). With the breakpoints on absolute time, the noise study's shifts moved the edges against them and dfrtp_4's setup and hold falls at typ spread by up to 0.37 ps at 5 ps. Anchored at the edge, they spread by at most 0.01 ps.

The cost that finding 26 asked to be measured came out far larger than its estimate. The clean-clone ``.ci/run`` at 538189d pinned to two cores took 93 min 25 s, because all four of dfrtp_4's setup and hold tables at typ miss at 10 ps (0.58 to 0.75 ps against 0.5 ps where they cross zero) and are searched again at 5 ps near their edges, and the study itself took 24.7 ngspice CPU minutes at typ. The clean-clone runs of 2026-12-22 at be33708 and ff5d567 ran the same tables at the same steps on two cores in 41 min 46 s and 47 min 54 s (``doc/method.rst``, CI budget). The release run of the four cells with the study was started and stopped unfinished (``plan:release:step-study``), so the study's figures at hot125 and cold-40, the playback at 1 ps there and sign-off's view of the rebuilt latch holds are not recorded yet.

Review of the energy split
--------------------------

The output energy tables held the whole event, the related pin's own switching included, so a reader that adds the pin's table and each moving output's table counted one event more than once (issue 30). The proposed split (each output table holds the event less the related pin's own written energy at the same slew, shared among the outputs that the edge moves) went before it was built to one reviewer who had no part in it, with the issue's requirement and the written change. It ran its own ngspice decks on the extracted netlists at typ (0.01 ns prepare edges with 20 ns after each, a 5 ps largest step, a 15 ns window), which gave the issue's transistor figures within 0.2 fJ, and read sta 3.1.0's behaviour on a copied library. Its scripts were not kept in the project. Two faults came out. Figures are at an input ramp of 0.05 ns with 2 fF on every output, and a reader's sum is the moving pin's table plus every moving output's table under the split.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - Case
     - Failing case
     - Severity
     - Fix proposed
     - What was done
   * - E1
     - An output table holds the largest side state of its arc, and no ``when`` tells a reader the states apart, so events in the other states are overcounted: dlclkp_2's CLK fall with GATE high (every enabled cycle) is 35.20 fJ on transistors against a reader's 53.71 fJ (+52.6 %), dfrtp_4's clear with CLK and D low 45.54 against 60.83 fJ (+33.6 %), dfsbp_1's preset with CLK low and D high 39.07 against 65.38 fJ (+67.3 %). Over a cycle of an always-enabled dlclkp_2, OpenSTA would charge 76.5 fJ against 58.0 fJ.
     - high
     - One output ``internal_power`` group for each class of side state, with a ``when`` on the side pins, merged where classes agree within the bound (sta 3.1.0 read such groups without a message and weighted them by duty).
     - Not built in this issue, which asks for the split and nothing else. The three events are cases of ``tests/test_power.py`` and stand in ``signoff/pending`` as ``miss:test:power-event-side-states``.
   * - E2
     - GATE's own tables of dlclkp_2 are measured with CLK low, where the open latch flips on the GATE edge itself, but GATE moves while CLK is high in use, where the latch flips at the next CLK fall. GATE falling with CLK high is 3.16 fJ on transistors against GATE's 21.38 fJ, and the gating-off sequence (GATE fall in the high phase, then the CLK fall) counts the flip twice (75.09 against 56.87 fJ).
     - medium
     - GATE groups with ``when`` on CLK, each from a stimulus in that state, and a CLK ``fall_power`` group for the latch taking a new value.
     - Not built in this issue. GATE falling with CLK high is a case of ``tests/test_power.py`` and stands in ``signoff/pending`` as ``miss:test:power-gate-with-clk-high``.

The reviewer found the split sound for the four events of the issue, which sum exactly at the grid points, and found every output table's slew index inside its related pin's power index in the six written libraries, so the pin's energy is read by interpolation and not by extrapolation. The event less the pin's energy is positive at every grid point of every written table (12.0 fJ at least, dlclkp_2's GCLK rise at cold-40). Halving dfsbp_1's event moves half of each output's load-dependent part to the other output's table, about 1 fJ across the load index (52.5 to 53.2 fJ for the CLK event and 64.9 to 66.0 fJ for the SET_B event at typ), so near 1 %. sta 3.1.0 holds no ``equal_or_opposite_output`` and charges each output on its own, so both halves are added. The reviewer did not check edfxtp_1 and sdfxtp_1, hot125 and cold-40, the sign-off command's energy check, or the project's own windows and step. The sign-off's energy check was run afterwards on CI's libraries with the split and passed at every use (``doc/results.rst``, Power).

Findings of issues
------------------

.. list-table::
   :header-rows: 1

   * - Issue
     - Failing case and fix
     - Covered by
   * - 29
     - dlclkp_2's GCLK ``fall_power`` with GATE taken low read 29 % short at fast CLK slews, because the window ended once GCLK settled, before the latch took the 0. Windows now last until the supply settles.
     - ``tests/test_power.py`` second simulation
   * - 30
     - Output energy tables held the whole event, so a reader's sum overcounted it by 10 to 142 %. Each output now holds the event less the pin's own energy, shared among the moving outputs.
     - ``tests/test_power.py`` reader sums
   * - 31
     - The documents named the release tables written under the former node criterion incompletely, and called the sign-off's view of four of them a fault of the command. Every such table now stands as a miss.
     - ``signoff/pending`` rows
