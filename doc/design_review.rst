Design review of hazewatch
==========================

This page keeps the findings of the plan's design review (DR1 to DR24, DR17 to DR20 on the committed
grids and the step that follows the output, DR21 to DR24 on the fourth round), the cases of its second review and the reviews of this
project's own changes, with what covers each in this project today. A finding whose part is not built
yet names the step of the plan that will cover it and stands as a row in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - One Monte Carlo sample of every side state at both supplies, fresh and aged, would take about
       71 minutes on two cores before any table.
     - high
     - The CI profile samples by figure class, and every stage is budgeted from the measured point cost.
     - ``make test`` prints each stage's time and the mean ngspice CPU of a point. The Monte Carlo stage
       is not built yet (plan step 4, pending row ``hazewatch:montecarlo-lvf``).
   * - DR2
     - One surrogate per supply cannot fit both edges, which move in opposite directions.
     - high
     - One model per supply and output edge, and a score that counts the sign.
     - Not built yet (plan step 5, pending row ``hazewatch:surrogate``).
   * - DR3
     - A sigma check of 224 points at 20 % or 1 ps fails a correct build by sampling alone in 6 to 11 %
       of seeds.
     - medium
     - A declared check set of distinct side states, with the family-wise chance printed.
     - Not built yet (plan step 4, pending row ``hazewatch:montecarlo-lvf``).
   * - DR4
     - Grids from the Liberty header put sg13g2_inv_8 on a 0.3 pF load axis, though the kit gives it
       loads up to 2.4 pF.
     - medium
     - Each cell takes ``index_1``, ``index_2`` and ``max_capacitance`` from its own timing groups.
     - ``tests/test_kit.py`` reads the kit file and finds inv_8's load axis ending at 2.4 pF and its
       ``max_capacitance`` of 2.4 pF.
   * - DR5
     - The kit's ``sourcepath`` made a copied model folder load the kit's own files unseen.
     - high
     - The generated start-up file has no ``sourcepath``, models load by absolute path, and the cache key
       follows ngspice's search order.
     - ``tests/test_spice.py`` checks the start-up file and runs a copied model folder with one file
       changed. The planted doubled-length fault is not built yet (plan step 6).
   * - DR6
     - Anchor points named by index moved when refinement added a slew.
     - medium
     - Anchors are named by value from the cell's kit grid, and refinement never removes a point.
     - ``tests/test_grid.py`` refines a table and finds the anchor values unchanged. The summary is not
       built yet (plan step 6).
   * - DR7
     - A 3 × 3 sigma grid misses direct sigma by 21 to 34 % between its points.
     - high
     - A 4 × 4 sigma grid that gains points by the measured interpolation error of sigma.
     - Not built yet (plan step 4, pending row ``hazewatch:montecarlo-lvf``).
   * - DR8
     - Refinement into the library's one template grew every table and cost 5 to 20 minutes a round.
     - medium
     - Each table refines its own axes, only added points are simulated, and at most three rounds run.
     - Refinement no longer grows a library template. The four tables of a side state now share one
       grid, since one transient measures all four (see the review of the table-cost change below).
       ``tests/test_grid.py`` checks that a split keeps every point and adds only the new grid cells.
       ``make grids`` prints the points and time of each refinement round, and a run on the committed
       grids refines nothing.
   * - DR9
     - A CI profile that dropped cells broke the baseline, the sign-off cell list and the pending rows.
     - high
     - Profiles differ only in LVF coverage, and each summary records its scope.
     - Not built yet (plan step 6, pending row ``hazewatch:baseline-diff``).
   * - DR10
     - The surrogate's played-back values were not gated, so a miss of 111 ps passed.
     - medium
     - Playback is an accuracy gate at 5 % or 2 ps.
     - Not built yet (plan step 5, pending row ``hazewatch:surrogate``).

Findings of the second round
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - OpenSTA's ``write_sdf`` keeps one value for each IOPATH and output edge, so on a non-unate
       default group the other input edge reads back a different delay from a correct library.
     - high
     - Each IOPATH and output edge is judged against the arc that the writer kept, the other edge's
       difference is reported as the format's limit, and ``when`` groups read back exactly.
     - Not built yet (plan step 2, pending rows ``hazewatch:sdf`` and ``hazewatch:case:sdf-conditions``).
   * - DR12
     - The budget had no row for the resolution check and undercounted susceptibility.
     - high
     - Budget rows for every stage at 250 points a side state and corner and 0.1 s a point, and the
       resolution check on one side state of each cell in CI.
     - ``make test`` prints the points a side state and corner, the ngspice CPU a point and the time of
       each stage. ``hazewatch check resolution`` runs in CI on the first side state of each cell at
       each corner, and ``make library`` runs it on every side state. On the committed grids the points
       target of 230 is met (220 in run T, 225 in runs X, Y and Z with the aged corners). The cost a
       point read 0.104 s in run T and 0.097, 0.097 and 0.103 s in runs X, Y and Z, so it stands as
       the pending row ``hazewatch:target:cpu`` with its figures.
   * - DR13
     - Cells and edges draw independently under ``mos_tt_mismatch``, so a correct build misses the
       20 % sigma band somewhere more often than the plan said.
     - medium
     - The chance is printed per cell and edge, and the sigma check is an accuracy gate.
     - Not built yet (plan step 4, pending row ``hazewatch:montecarlo-lvf``).
   * - DR14
     - The unseen gate re-simulated grid-cell centres that refinement had already measured and kept,
       so it could not fail there.
     - medium
     - One fixed unseen point a third along the slew interval and two thirds along the load interval of
       every final grid cell, plus the fixed-seed draw, none of them a measured point.
     - ``tests/test_grid.py`` checks on kit grids and on grids after one and two splits that no unseen
       point is a grid point or a check point of any round. ``hazewatch run`` stops when one is, and
       draws skip every measured point.
   * - DR15
     - Refinement added a point only past the gate's own bound, which left the worst unseen point at 1.00
       of it.
     - medium
     - Refinement adds a point past a set share of the bound, a setting with its written reason.
     - ``[refinement] share`` is 0.6 in ``hazewatch.toml``. ``tests/test_grid.py`` checks points just past
       and just inside the share in both the 5 % and the 2 ps regime. The README gives the CI run's worst
       unseen share for each cell and corner.
   * - DR16
     - Sizing a point's step and window from neighbours measured first makes its deck depend on the job
       count.
     - medium
     - Expected figures come from a fixed pilot run of each table.
     - ``tests/test_determinism.py`` makes the grid of sg13g2_inv_8 on a cut kit grid and then measures
       on it, with ``-j 1`` and ``-j 3`` in separate build folders, and finds the grid file and the
       written Liberty byte-identical. It also checks that a point's step and windows ignore every
       measured point.
   * - DR17
     - With the grid committed and never refined, the unseen point a third along slew and two thirds
       along load reads 8/9 of a cell's peak error when both curvatures have one sign, and near zero
       when they have opposite signs. A model change that raised a cell's peak to 1.12 of the bound
       would read 0.996 there and pass.
     - high
     - Each side state's grid entry carries the SHA-256 of the inputs that decide its values. A run
       whose inputs differ refines that side state as ``make grids`` does and says so, and ``make test``
       stops before any simulation when a committed hash differs from the project's inputs.
     - ``tests/test_grids.py`` changes a model file, the netlist, the supply and the step setting in
       turn and finds that side state refined, and runs ``hazewatch check grids`` on a stale file,
       which fails. ``make test`` runs that check as its second stage and stops on it.
   * - DR18
     - The resolution set left out the point where the probe found the step's error largest,
       sg13g2_inv_8 ``cell_fall`` at 0.0966 ns and 2.4 pF, and its reference followed the bench's rule.
     - medium
     - The second slew on the heaviest load line is the sixth resolution point. The reference is a fixed
       standard, a four-hundredth of the shorter of the full input ramp and the expected full output
       transition, at most 5 ps, with ``reltol=1e-5``. The bench's fraction is chosen on every side
       state's resolution points.
     - The resolution gate in CI and in ``make library``. ``tests/test_characterize.py`` finds the
       reference step unchanged for bench fractions of 20, 40 and 80.
   * - DR19
     - A side state whose refinement failed was left out of the grid file, so every later run stopped
       on the missing grid and wrote no library at all.
     - medium
     - A failed grid is written and marked with its worst miss. One past the unseen bound leaves its cell
       out of that corner's Liberty, listed with the error, and the run goes on.
     - ``tests/test_grids.py`` leaves out and lists a cell whose grid failed past the bound and writes
       the other cells, and measures and writes one that failed inside it. The ``--quick`` run is not
       built yet (plan step 6, pending row ``hazewatch:baseline-diff``).
   * - DR20
     - The budget divided by two cores where run R drew 1.8, and costed anchor sets at 0.06 s a point
       though they hold the fastest slew into the heaviest load.
     - medium
     - The budget divides by 1.8 cores, takes 0.1 s for table and anchor points and 0.06 s only at the
       centre anchor, and names the order in which the CI profile narrows.
     - ``make test`` prints each stage's time and the cost a point. The README's budget table is
       corrected from the measured cost of the fresh tables and of each anchor class.

Findings of the fourth round
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR21
     - Run AG read 1.40 times run AB's CPU a point on a busy machine, so a budget with a third to
       spare for load came to 62 minutes on two cores even after every narrowing.
     - high
     - The CI profile must end within 45 minutes on two cores of an idle machine, with a fifth
       narrowing, the resolution check at the 1.08 V corners only.
     - ``make test`` prints each stage's time, and the README's section Performance gives the CI runs
       on two cores. The narrowings belong to the Monte Carlo stages, which are not built yet (pending
       row ``hazewatch:montecarlo-lvf``).
   * - DR22
     - A rule that only asks the path's nets to differ accepts reconvergence, where OpenSTA read
       276.4 ps against ngspice's 115.9 ps on a correct library, and an arbitrary vector picks an
       arbitrary ``when`` state.
     - high
     - For each input edge every side pin of every cell on the path holds one level in both copies, at
       a level that lets the on-path pin through, and the levels go to OpenSTA as held inputs.
     - ``tests/test_sensitize.py`` (the buffered reconvergence at sg13g2_nand3_1, held and conflicting
       side pins, 17 other ports, the bound just past its limit, a planted wrong answer),
       ``tests/test_paths.py`` (the same reconvergence through OpenSTA, found false for the rising
       input with the next path timed, no open path within the count, every path false, a garbled or
       missing netlist, a ranking that misses OpenSTA's longest path), ``tests/test_ranking.py``, and
       ``tests/written/test_mapped_path.py``, which compares the ranking with OpenSTA's listing of every
       edge variant on compare12. The gate times ``designs/satadd8.v``, whose longest chains are false
       through reconvergence, and ``designs/compare12.v`` of 24 inputs at all four corners in CI.
   * - DR23
     - ``differs`` for capacitance is library-wide, and the path check cannot stand in for it, as
       doubling sg13g2_mux2_1 S's capacitance left the seven_cells path inside 10 %.
     - medium
     - An own check compares every written ``rise_capacitance`` and ``fall_capacitance`` with a second
       simulation of the chosen definition.
     - Not built yet (pending row ``hazewatch:case:pin-capacitance``).
   * - DR24
     - With one seed range for every cell, the same positions in different cells drew the same numbers
       and their delays correlated by up to 0.57.
     - medium
     - Each cell has its own seed range, and the 200-sample check its own ranges that overlap none.
     - Not built yet (plan step 4, pending rows ``hazewatch:montecarlo-lvf`` and
       ``hazewatch:case:cell-seed-ranges``).

Cases of the second review
--------------------------

Each case below was checked against the plan by reading it and the kit. None needed a simulation to
show it, and none was simulated here. Every case held for the plan. Each rule below is the part's
description until the part is built, and each case stands as a pending row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - What fails
     - Rule for the part
     - State
   * - 1
     - Sigma taken from ``mos_tt_stat`` moves all cells of a die together, but a timing tool adds
       ``ocv_sigma`` along a path as independent variation, so a 16-stage path reads 4 times too narrow.
     - ``ocv_sigma`` and its 200-sample check come from ``mos_tt_mismatch`` (a section that
       ``cornerMOSlv.lib`` holds) with independent draws for each device. Die-to-die sigma is a summary
       figure outside the Liberty.
     - Not built yet, pending row ``hazewatch:case:die-to-die-sigma``.
   * - 2
     - The surrogate's inputs of slew, load and shift cannot tell one cell, arc or side state from another.
     - The inputs add the timing sense, the fresh delay, the fresh output slew and the load over
       ``max_capacitance``. Playback fails when a held-out cell has no arc left in scope.
     - Not built yet, pending row ``hazewatch:case:surrogate-inputs``.
   * - 3
     - A corner renamed or dropped leaves the common scope of two summaries, so the diff skips it and passes.
     - A cell or corner declared on one side only counts as a move, profiles narrow only the figure
       classes, and a diff that compares no figure fails.
     - Not built yet, pending row ``hazewatch:case:lost-corner``.
   * - 4
     - The sigma check points sit on the sigma grid's slews, so interpolation of sigma in slew is never
       measured.
     - Sigma check points lie midway between sigma anchors in slew and load, on each cell's own load
       axis and in the last interval, with samples budgeted at interval centres to drive refinement.
     - Not built yet, pending row ``hazewatch:case:sigma-slew-interpolation``.
   * - 5
     - Without ``sdf_cond`` the SDF holds several unconditional entries for one arc, and read-back keeps
       the last, which may be a fast state.
     - The writer gives every ``when`` group its ``sdf_cond``. After read-back, each arc's annotated
       delay is compared with its Liberty delay and any difference beyond rounding fails.
     - The writer part is built (``hazewatch/liberty.py`` writes ``sdf_cond`` beside each ``when``,
       tested in ``tests/test_liberty.py``). The SDF read-back check is not built yet, pending row
       ``hazewatch:case:sdf-conditions``.

Review of the table-cost change
-------------------------------

The change that built refinement by axis, the pilot timing and the resolution check also gave the
four tables of a side state one shared grid, where DR8 had each table refine its own axes. One
reviewer saw only the issue, the plan's sections Measurement and Grid and interpolation, and a
description of the change, and ran short ngspice cases of sg13g2_inv_8 and sg13g2_nand3_1 on two
cores. The reviewer raised no failing case against the shared grid.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - Cells that the third round split were never checked. On sg13g2_inv_8 at 1.08 V the reviewer's
       direct runs in the first load interval, 0.001 to 0.024275 pF, missed the written table by up
       to 1.13 of the bound (``cell_rise`` at 0.4851 ns and 0.008758 pF), while the unseen gate's one
       point in each cell read at most 0.89.
     - high
     - The last round cuts each missed interval into an even number of equal parts, enough to bring
       the miss under the share if the error falls only in proportion to the width, at most eight.
       The unseen gate simulates the five check points of every cell that no round checked (see
       CS1).
     - ``tests/test_grid.py`` checks the count of parts just past each step, the larger count on a
       shared interval in both orders and the exact midpoint of a cut. ``tests/test_refine.py`` runs
       the product's rounds on an analytic surface and checks that the first rounds halve and the
       last cuts by the miss. The CI run's worst unseen shares are in the README.
   * - CR2
     - ``hazewatch check resolution`` passed with one of its twenty rows a corner.
     - medium
     - The gate requires every row of its scope, five points and four tables for each covered side
       state, and ``make library`` passes ``--scope all``.
     - ``tests/test_cli.py`` drops one row, and checks the first side state alone against the scope
       ``all``. Both fail.
   * - CR3
     - The target of 250 points a side state and corner cannot be met by the plan's lattice. The kit
       grid, the first round's 120 checks, one unseen point in each kit grid cell, 12 draws and the
       pilot come to 226 before any split.
     - medium
     - The floor is stated with the target's pending row. Since the grids were committed, a run
       measures only the pilot, the committed grid and the unseen points, and the target became at most
       230 points on committed grids.
     - ``make test`` prints the points a side state and corner of the run on committed grids.
   * - CR4
     - The step follows the fast input ramp across the whole window where a fast input drives a heavy
       load. In the reviewer's run sg13g2_inv_8 at 0.0186 ns and 2.4 pF took 2.49 s. A ramp of 40
       PWL corners with the largest step taken from the output transition alone took 0.27 s within
       0.007 of the bound of the reference, and brought four kit grids from 0.257 to 0.135 s a point.
     - medium
     - Not taken at first, since the issue then set the step from the shorter of the ramp and the
       output transition. Taken with the committed grids, when the plan changed. The largest step now
       follows the output transition alone and ngspice places the ramp's corners, with trapezoidal
       integration, chosen on the resolution points of every side state.
     - The resolution gate in CI and ``make library``, and ``make test``'s ngspice CPU a point.

A second reviewer saw the issue, the same sections of the plan and a description of the fix for
CR1 and CR2, read the code, and ran sg13g2_inv_8 at 1.08 V through all three rounds on two cores,
with a probe of ten cells that no round checked. Nothing read past the bound in that run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CS1
     - A second unseen point in each unchecked cell, two thirds along slew and a third along load,
       read 0.59 of the worst error of a surface curved in slew on the lightest load line, whose peak
       lies on a load line.
     - medium
     - The unseen gate simulates in every unchecked cell the check points that a round would have
       simulated, the slew midpoints on both load lines, the load midpoints on both slew lines and
       the centre, in place of the second point.
     - ``tests/test_refine.py`` runs the rounds on a surface curved in slew that fades with load and
       requires the unseen points to read at least 0.95 of a 25 by 25 probe of every unchecked cell.
   * - CS2
     - The points a side state and corner rose to 546 in the reviewer's run, and no count stops them
       short of three rounds of at most eight parts.
     - medium
     - The figure stands with its pending row. A cap that fails the run would make the point target a
       gate, which the issue does not ask for.
     - Pending row ``hazewatch:target:points`` with the CI run's figure.
   * - CS3
     - A miss past 4.8 times the share still exceeds the share after the most parts a round allows, and
       nothing but the unseen gate checks it.
     - low
     - The run prints every interval cut into more than two parts and names those cut into eight.
     - The CI log. The unseen gate stays the test of such an interval.
   * - CS4
     - The wiring of the rounds in ``hazewatch/characterize.py`` had no test.
     - low
     - A test runs the product's rounds with the measurement replaced by an analytic surface.
     - ``tests/test_refine.py``.
   * - CS5
     - Cuts of more than two parts had not run on simulated netlists, and only sg13g2_inv_8 had been
       probed.
     - low
     - Probe both cells at both supplies and report the cuts.
     - The README gives the CI run's cuts and a probe of the light-load cells of both cells.


Review of the remaining cells
-----------------------------

The change that added sg13g2_a21oi_1, sg13g2_mux2_1, sg13g2_xor2_1, sg13g2_nor2_2 and sg13g2_buf_1
also measured pin capacitance over the input ramp alone, where the plan takes the charge over the
whole swing. One reviewer saw only the issue, the plan's sections Cells and arcs, Measurement,
Grid and interpolation and Verification, the code change and the figures of two development runs,
read the code and ran the product's deck, ngspice and OpenSTA on two cores.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CA1
     - The charge over the input ramp follows the point more than the pin. On sg13g2_inv_8 at 1.20 V
       it read 16.8 to 23.8 fF over slew and load, 19.7 fF at the measuring point of 0.3294 ns and
       0.5184 pF, and 23.7 to 23.8 fF at the slews and loads inv_8 sees in the timed paths, the same
       as the whole swing. The path gain came from measuring at 26 times the largest load inv_8
       drives there.
     - high
     - Taken. The bench keeps the charge over the whole swing, from each input edge to the next.
     - ``hazewatch/decks/delay_point.sp``. The README gives both windows' path errors and pin figures.
   * - CA2
     - With the ramp window every path read fast, −1.2 to −7.5 %, and the stage breakdown moved the
       error from the stage that drives inv_8 into the inv_8 stage after it. One lumped capacitance
       cannot give both a driver's 50 % delay (17.0 to 17.9 fF for inv_8 A behind sg13g2_nand3_1) and
       the slew it passes on (28.2 to 30.0 fF).
     - high
     - The whole swing reads slow on every path, +1.0 to +8.4 %. The aim of 5 % is missed on
       ``designs/inverter_loads.v`` and stands as a pending row with its cause. An asymmetric gate
       was not added, since the 10 % bound is the specification's.
     - Pending row ``hazewatch:target:paths``.
   * - CA3
     - No check tests the capacitance definition itself. The series resistor test agrees at the
       heavy-load point, where neither method sees much Miller charge, and the hand integral of the
       waveform checks arithmetic only.
     - medium
     - Not taken as a gate. The series resistor test is back on the whole swing, where it adds the
       hand overlap charge of both devices, and the README gives the delay and slew equivalents.
     - ``tests/test_capacitance.py``. Named in the README as the limit of a lumped pin capacitance.
   * - CA4
     - The writer took the first side state's capacitance. sg13g2_mux2_1 S reads 5.19 fF in
       ``!A0&A1`` and 4.47 fF in ``A0&!A1``, and sg13g2_xor2_1 B 5.12 against 4.05 fF.
     - low
     - Each edge takes the largest figure over the side states that the pin drives.
     - ``tests/test_default_group.py`` picks the largest by edge with unequal states in both orders.
   * - CA5
     - ``inner_nodes`` took any X line of six words as a transistor, so an antenna diode's second
       node counted as a gate. A node that rests away from both rails, such as the diode-connected
       PMOS of sg13g2_tielo, would fail every point of its cell.
     - low
     - A transistor is now an X or M line of four nodes and a model whose name ends in nmos or pmos.
       A resting node away from the rails still fails loudly, which no cell of the release has.
     - ``tests/test_settling.py`` passes over a diode and a nested subcircuit.
   * - CA6
     - A stage measure takes the first crossing after its edge, so a glitch would be read as the stage
       and still add up to the path.
     - low
     - Not taken. The sensitised structures of both designs have a single path and no hazard, and
       the stages add up to the path delay in every run.
     - ``tests/test_paths.py`` checks the sum on the seven-cell design.
   * - CA7
     - Every side input of the path designs is tied, so OpenSTA takes the ``when`` group that holds
       and never times a default group of a multi-state arc. The paths also hold one state of each
       non-unate arc.
     - low
     - Not taken here. The unseen points test every default group. The timed paths of the mapped
       designs also report each path before its other inputs are held, where OpenSTA takes the
       slowest group of each arc, the default group in a written library (see CM3). The gate does
       not judge that figure.
     - ``tests/test_paths.py`` checks that OpenSTA and the hand walk take the group that holds.

Review of the mapping and SDF step
----------------------------------

The change that added Yosys mapping, the SDF read-back and the timed path of a mapped design also
gave the Liberty writer one template for each table shape and moved OpenSTA's runs into a module of
their own. One reviewer saw only the issue, the plan's section Verification, the code change and the
reports of one development run, read the code, and ran OpenSTA, Yosys and ngspice on a copy.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CM1
     - The SDF check took the input edge nearest the annotated value as the one the writer kept. A
       copy of parity8's SDF at 1.20 V with the X fall max of one sg13g2_xor2_1 moved from 0.1121 to
       0.1068 ns, the other input edge's delay, passed, and the real change was listed as the
       format's limit. OpenSTA kept the same input edge on every xor2_1 and mux2_1 default group of
       the reviewer's six runs.
     - medium
     - Taken. Where the two input edges differ by more than the rounding, every instance of a cell
       must keep the same input edge for each pin pair, output edge and bound, over all designs and
       corners of the run, or the check fails.
     - ``tests/test_sdf.py`` gives mixed and agreeing choices in both orders.
       ``tests/written/test_sdf_faults.py`` moves one default delay of parity8 onto the other edge.
   * - CM2
     - The hand walk carried one slew for each input edge, but OpenSTA merges at an output edge every
       arc of the pin pair at its own input edge's slew. On the adder's rising input the xor2_1 X
       rise slew read 89.74 ps by hand and 90.56 ps in OpenSTA, and parity8 missed by 1.66 %.
     - medium
     - Taken. The walk carries the rise and the fall slew of every path net and takes, for each
       output edge, the largest over every arc of every group of the pin pair.
     - ``tests/written/test_mapped_path.py`` requires every stage's slew and the path delay within
       0.5 % of OpenSTA on the longest path of all four mapped designs at both supplies.
   * - CM3
     - The figure before the other inputs are held let OpenSTA choose each stage's edge, so on the
       adder it ended on the opposite output edge from the ngspice run it was set beside.
     - low
     - Taken. Both OpenSTA runs pass each pin with ``-rise_through`` or ``-fall_through`` on the edge
       that the logic gives, and the report reader requires every stage's edge.
     - ``tests/test_paths.py`` swaps one stage's edge in a real report.
   * - CM4
     - The diff given for review did not touch the README.
     - low
     - The README's sections on the mapped paths, mapping, SDF and planted cases came in a later
       commit of the same change.
     - The README.
   * - CM5
     - ``hazewatch/paths.py`` still grew, and three readers of Liberty pins stood in three modules.
     - low
     - Taken. Reading, writing and simulating structural Verilog moved to ``hazewatch/verilog.py``,
       the path report reader to ``hazewatch/sta.py``, and one reader of pins and timing groups to
       ``hazewatch/liberty.py``, which the path, mapping and SDF checks share.
     - The unit tests of each module.
   * - CM6
     - A mapped netlist whose proof failed stayed in ``build/mapped``, where the path and SDF stages
       read it.
     - low
     - Taken. The mapping check removes every netlist it is about to make before it starts and each
       one whose mapping or proof fails.
     - ``tests/test_yosys.py`` plants a stale netlist and a failing proof.
   * - CM7
     - A false longest path fails the gate, where the next path might open. On a blocked path with 16
       other ports, the search took 17 s to give up.
     - low
     - Not taken. The longest paths of the four designs open, and a false one fails loudly rather
       than passing. A carry-skip or carry-select design would need the next paths.
     - ``tests/test_paths.py`` fails a path that no levels open.

The reviewer found sound the template for each table shape, the tied copy for OpenSTA against the DC
sources of the ngspice run, the delay taken from the group that holds, and the proof with the kit's
own functions, which failed five more wrong functions planted in copies of a written library. The
reviewer also timed mux4, parity8 and decoder3 at both supplies outside the configuration, within
−1.09 to +2.76 %, and these are now timed paths of the gate.

Review of the committed grids step
----------------------------------

The change moved refinement into ``make grids`` and its committed grid files, gave the step a fraction
of the output transition with trapezoidal integration, and fixed the resolution reference. One
reviewer saw only the issue, the plan's sections Grid and interpolation, Measurement and Continuous
integration, and the code change, read the code, and ran the unit tests, the command line and short
ngspice probes on a copy, with no whole characterisation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CG1
     - A corner process that the models lack, a missing model folder and a netlist pattern with an
       unknown field each ended ``hazewatch check grids`` in a Python traceback, since the hash reads
       the models and the netlist.
     - medium
     - Taken. The hash turns a model file that can't be read into a grid file error, and the
       configuration refuses a netlist pattern that takes anything but ``{cell}``.
     - ``tests/test_grids.py`` with an unknown process, ``tests/test_config.py`` with two bad
       patterns.
   * - CG2
     - A grid file holding bytes that are not UTF-8 ended in ``UnicodeDecodeError``.
     - low
     - Taken. Such a file is reported as garbled.
     - ``tests/test_grids.py`` appends two such bytes and gets one line.
   * - CG3
     - An empty ``[grids] regenerate`` let the regeneration stage pass with nothing checked.
     - medium
     - Taken. The configuration refuses an empty list, and a regeneration of no side state fails.
     - ``tests/test_config.py``.
   * - CG4
     - The hash left out the kit Liberty's thresholds, so a changed slew threshold, which decides
       every measured slew, kept the grid.
     - low
     - Taken. The hash covers the kit's time and capacitance units, thresholds and derate, and the
       cell's kit axes and ``max_capacitance``.
     - ``tests/test_grids.py`` changes a threshold and a kit load.
   * - CG5
     - The pilot kept a step that follows the input ramp over its long windows and cost 0.45 to 1.0 s
       of CPU a point, which takes a fifth to two fifths of a side state's budget.
     - medium
     - Taken in part. The pilot's step grows to a thousandth of its window where that is longer, which
       cut its CPU to about a quarter in a probe over all 44 side states and moved no expected figure
       by more than 4.6 %. Sizing it from the kit's own tables was not taken, since the kit's tables
       would then decide the bench's figures.
     - ``tests/test_characterize.py`` checks the pilot's step on both sides of the switch. The README
       gives the pilot's CPU in the CI run.
   * - CG6
     - The README and ``signoff/pending`` still named the old settings and targets.
     - low
     - Taken. Both were rewritten with the run figures.
     - Reading.

The reviewer found the hash stable across two project folders and a copied kit, the regeneration
check failing on an edited committed value, and trapezoidal integration at a fortieth with
``reltol=1e-5`` at 0.053 of the bound at sg13g2_inv_8 ``cell_fall`` (0.0966 ns, 2.4 pF, 1.08 V), as
the development probe gave. Gear at the same step and tolerance read 0.059 there, so most of the
gain over the old rule comes from the tighter tolerance. A failed grid past the bound leaves the whole
cell out, which the reviewer found the safer choice since the default group takes the slowest state.

Review of the ageing step
-------------------------

The change added the stress analysis, the aged netlists, the aged corners on their committed grids,
the union comparison, the ageing cross-check, ``signoff/aged.toml`` and the NMOS fault. One reviewer
saw only the issue, the plan's sections Ageing, Verification and Continuous integration, and the
code change, read the code and ran the cross-check, the grid hash check, the unit tests and short
ngspice cases on copies, with no whole characterisation or CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AG1
     - The cross-check passed with the gate sources at 42 mV or 58 mV in place of 50 mV, and with
       one of sg13g2_inv_8's eight stressed PMOS left out: the aged rise read between −1.8 % and
       +1.7 % of the ``delvto`` copy's, inside the 2 % bound, while its shift from fresh was 14 to
       17 % off the copy's. The 2 % bound on the whole delay holds only about a quarter of a 30 ps
       shift.
     - medium
     - Taken. The 2 % bound stays, and the aged rise's shift from fresh must also lie within 5 % of
       the copy's shift, the bench's own accuracy bound. The clean run reads −0.41 % and −0.39 %.
     - ``tests/test_crosscheck.py`` with the shift just inside and just past 5 % in both directions,
       and the ``[[fault]]`` ``dropped_device`` in ``signoff/aged.toml``, which only the new bound
       catches (−1.18 % on the delay, −14.1 % on the shift at 1.20 V).
   * - AG2
     - The README gave none of the issue's figures and still called the aged corners unbuilt, and
       the stage report counted the union runs among the bench's points a side state.
     - high
     - Taken. The README carries the figures of a named clean-clone CI run, and the union runs are
       reported apart from the bench.
     - Reading, and the CI run named in the README.
   * - AG3
     - The NMOS fault's expected line, ``ageing cross-check: FAIL``, was also what the check printed
       when it could not run, so a crash in the fault's copy would have counted as a catch.
     - low
     - Taken. A check that can't run ends ``ageing cross-check: ERROR``, still with a failing exit,
       and each fault expects the line of the criterion that must catch it.
     - ``tests/test_crosscheck.py`` with a missing netlist, and ``signoff run signoff/aged.toml
       --only faults``.
   * - AG4
     - The README said the aged corners get the same resolution check as the fresh ones, where CI
       checks only the cells of ``[resolution] aged_cells`` there, and the pending row of the timed
       paths quoted the fresh corners only.
     - low
     - Taken. Both were reworded with the aged figures.
     - Reading.

The reviewer read the stressed sets of all 22 side states at both supplies against the extracted
netlists, the inner nodes of sg13g2_mux2_1, sg13g2_xor2_1 and sg13g2_buf_1 included, and found each
one right. Every aged netlist differed from its fresh one only in the title line, the moved gates
and one source a stressed PMOS. Dropping one device made two side states stale and a 42 mV source
all 44, the union netlists read within 0.031 % of the side states' own at six points off the
summary anchors, and the NMOS fault was caught by the criteria its patch names. The reviewer did not
judge the rule itself, which marks a PMOS in a stack stressed by its gate alone, even where the
stack's inner node sits below the supply.

Review of the sweep, the susceptibility study and the edge definition
---------------------------------------------------------------------

The change added the 10 to 40 mV sweep, each stressed PMOS shifted alone with the unstressed PMOS as
controls, the repeats of the repeatability floor, ``hazewatch check sweep`` and ``hazewatch check
susceptibility``, the shift plot and the device check, and it made each edge of a point run in its
own transient from the DC operating point of its static state. One reviewer saw only the issue, the
plan's sections Measurement, Ageing, Verification and Continuous integration, and the code change,
read the code and ran the unit tests of the new modules and short ngspice cases on copies, with no
whole characterisation or CI run. The reviewer's copy predates the regenerated grids and the change
of the timed paths below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SW1
     - A point now runs two transients, each with its own operating point, and cost 18 to 21 % more
       CPU on the same 16 sweep anchors of three side states, with no measured CI time and a budget
       still made from run X's costs.
     - high
     - Taken in part. Run AB measured every stage on two cores (43.6 minutes, inside 50, so no
       narrowing), and the README's budget is corrected with its costs. The second transient's
       set-up was not tried away, and the CPU target stays in ``signoff/pending``.
     - The README's section Performance, with run AB.
   * - SW2
     - The floor took the aged pilot's repeat, which the susceptibility runs never see, and read
       0.118 %, so real slowdowns such as sg13g2_xor2_1 X2 in B to X [!A] at 1.08 V (+0.644 ps,
       +0.067 %) went unmarked, and the counts differed between supplies.
     - medium
     - Taken. The susceptibility floor is made of the two repeats its runs share (0.0006 % in run
       AB), and the sweep, whose steps do take the aged pilot, reports its turns against a floor of
       all three. The floor stays the issue's and is not set from the controls.
     - ``tests/test_susceptibility.py`` (a floor of the named repeats only, a missing repeat), and
       ``tests/test_sweep_cli.py`` (the sweep without one repeat fails).
   * - SW3
     - The README reported no sweep or susceptibility figure, and the only results on disk came from
       the deck that ran both edges in one transient.
     - medium
     - Taken. The README reports run AB's rows, judged by the final checks.
     - Reading, and run AB.
   * - SW4
     - ``check sweep`` and ``check susceptibility`` passed on rows left by an earlier run of another
       deck, and a failed run left the last rows in place.
     - low
     - Taken in part. ``hazewatch run`` removes its rows first, so a run that stops leaves none. The
       rows carry no hash of their inputs.
     - Reading.
   * - SW5
     - The plot accepted only 0 to 50 mV in steps of 10, so another ``steps_mv`` failed the sweep
       check.
     - low
     - Taken. The plot takes the configured steps.
     - ``tests/test_plot.py`` with steps of 0, 25 and 50 mV, and garbled steps.
   * - SW6
     - ``make library`` ran neither new check, and the plan's section Measurement still describes
       one transient for both edges.
     - low
     - Taken for ``make library``. The README states the new definition. The plan is not edited
       here.
     - Reading.

After the review, run AB failed in the timed paths: the tables' falling edges now start from their
operating points, while the path deck still ran the falling input after the rising one, and the
mapped adder4 read up to +11.01 %. The path deck now runs each input edge in its own transient from
its operating point too, which reads at most +9.51 %. With the floor of SW2, 12 of the 48 controls
slow their arc past it, up to +0.151 %, since an off PMOS's leakage sets the operating point of an
undriven stack node. That miss stands in ``signoff/pending``.

Review of the path search
-------------------------

The change replaced the vector-by-vector search for side levels with a satisfiability search, ranked
the chains of pins of OpenSTA's timing graph for each input edge, passed over false paths, and added
``designs/satadd8.v`` and ``designs/compare12.v``. One reviewer saw only the issue, the plan's
sections Verification and Continuous integration, rows DR22 and DR23 and the code change at commit
839ccf4, read the code, ran the unit tests and the gate, mapped and timed netlists of its own, and
compared the search with every vector on 1,500 random netlists of the seven cells, with no CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PS1
     - The side levels ignored the input edge, so on a chain through xor2_1 the check could time a
       shorter edge sequence than OpenSTA's longest path. parity8 at fresh_1p20 with a falling input
       held every input low and timed 378.1 ps, where d2 high opens the longest sequence, 410.7 ps.
     - medium
     - Taken. Each edge sequence of a chain is one path, tried longest first among all paths, and the
       search holds every path net at the level its edge starts from. A chain that no levels open
       counts once.
     - ``tests/test_ranking.py`` (edge sequences by hand), ``tests/test_sensitize.py`` (edges that
       choose the levels, edges that none give, edges that do not fit), ``tests/test_paths.py`` (an
       xor2_1 sequence that no levels give, with the next timed). parity8 now times d2 high.
   * - PS2
     - OpenSTA's run before the inputs are held pinned only each stage's output, so a longer false
       route through the same outputs on the same edges was reported, and the gate failed on a path the
       search had opened.
     - medium
     - Taken. Each stage is pinned by its entry pin and its output pin.
     - ``tests/test_paths.py`` with ``tests/cases/paths_reconvergent_output.v``.
   * - PS3
     - The path deck's settling time, cut from 0.5 to 0.25 ns a stage, ended before a slow stage
       crossed: a 16-bit fan-out design at aged50_1p08 failed with no result line.
     - medium
     - Taken in another form. A run whose output has not crossed runs again with twice the window, at
       most ``[measure] retries`` times, and then fails.
     - ``tests/test_paths.py`` (a window too short for seven_cells passes on the third run and fails
       with one retry).
   * - PS4
     - A path deck ran both input edges when only one chose its path, so compare12 ran two full decks
       at every corner.
     - low
     - Taken. ngspice runs only the input edges that chose a path.
     - ``tests/test_paths.py`` (a deck of one edge).

The reviewer found the search's open or false answer equal to trying every vector under the same
rule on 6,749 paths of 1,500 random netlists, and the ranking equal to OpenSTA's listing of every
edge variant on compare12, a 16-input mux and a small netlist of its own on both edges. The search is stricter than the
issue's wording only where a side pin is steady through reconvergence inside the start's fan-out. In
the reviewer's case, a nor2_2 side pin fed by the xor of a and a buffered a, that pin glitched in a
transient. The reviewer did not have the held-out benchmark, did not read the README and ran no
``make test``.

Review of the input capacitance
-------------------------------

The change measures every table point's input charge in three windows and turns them into four
definitions, checks every written ``rise_capacitance`` and ``fall_capacitance`` against a second
simulation, and studies drivers into real receiver pins against lumped capacitors. At review it wrote
the charge until the receiver's own output crosses 50 %; the study of every pair then chose the mean
of the charge to the driver's 50 % point and the charge over the swing. One reviewer saw only issue 21, the plan's section Verification and row DR23, and
the uncommitted change that became commit d63459c. It read the code, ran the unit tests of the
touched modules and probes of its own on two workers, and ran no ``make``, no full check or study and
no tests of the written libraries.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CA21-1
     - The switch figure follows the measuring point more than the pin. sg13g2_inv_8 A at fresh_1p20
       reads 20.27 and 20.17 fF at 0.3294 ns and the fourth kit load, 0.5184 pF, but 22.29 and
       22.26 fF at 0.02 pF and 20.27 to 23.22 fF over slews of 0.08 to 1.0 ns. Taken at the pair's own
       0.02 pF load, switch scored 7.83 % on one driver, and mean won.
     - high
     - Taken in part. The study scores exactly the figure that Liberty gets, measured at the cell's
       capacitance point, over two receiver loads and every driver arc, and the README states the
       dependence. The point is not moved, and no figure is measured over several loads.
     - ``tests/test_pairs.py`` (scopes); the README's section Input capacitance. No written test of
       one pin at two loads.
   * - CA21-2
     - The winner turned with the receiver's load on one driver: mean at 0.003 pF (3.32 against
       3.95 %), switch at 0.02 and 0.2 pF. Inside the designs sg13g2_inv_8 drives 3 to 6 fF.
     - high
     - Taken. Each pair runs with 0.003 and 0.02 pF on the receiver's output, and the study scores the
       worst over both. Only the study of every pair in ``make library`` judges the configured
       definition, and it chose ``mean`` (9.90 % worst over the pairs against ``switch``'s 10.70 %).
       The CI subset, four driver arcs into sg13g2_inv_8 A, ranks ``switch`` first, so CI measures and
       reports it but does not judge the definition.
     - ``tests/test_config.py`` (the loads' limits), ``tests/test_pairs.py`` (``choose`` in both orders).
   * - CA21-3
     - The delay-matched candidate matches the driver's delay alone but is scored on the stage pair,
       and ``[capacitance] definition`` refuses it, so CI could never pass if it came out least worst.
     - medium
     - Taken in part. The choice is made among the definitions the bench can write, the delay-matched
       candidate stays a reference as the issue names it, and the study prints each candidate's error
       of the driver's delay alone beside the pair's. Matching on the pair's sum was not built.
     - ``tests/test_pairs.py`` (``choose``), the study's report.
   * - CA21-4
     - The CI cost was not budgeted. The reviewer measured about 0.46 s of CPU a pair point, about
       900 s for the CI subset, and 0.8 to 2.7 s a deck for the capacitance check.
     - medium
     - Taken. The CI subset is four driver arcs into sg13g2_inv_8 A, the pair step is at most 5 ps and
       the check's step a hundredth of the ramp or 2 ps with ``reltol`` 1e-5. The README's performance
       section gives the measured cost of both stages, and ``make test`` prints their times.
     - ``scripts/stages.sh`` stage times.
   * - CA21-5
     - The README, the pending row and the ``differs`` decision were missing.
     - medium
     - Taken. The README names the study's run, each candidate's errors and the ``ccs_ceff`` finding.
       Swing over the written mean is at most 1.18 (sg13g2_buf_1 A), inside sign-off's factor of
       1.35, so no ``differs`` is set and sign-off's own rough comparison stays in force. A ratio check of our
       own was not written, since that comparison is sign-off's.
     - ``signoff run`` in CI.
   * - CA21-6
     - A swap of rise and fall on sg13g2_inv_8 A, whose figures lie 0.48 % apart, passes the 1 %
       bound. The bench and the check agreed within 0.35 % on swing and 0.05 % on switch.
     - low
     - Taken in part. The bound is 0.5 %, where the written mean's worst figure reads 0.417 % from
       its second simulation, and the swap on sg13g2_inv_8 A, 0.38 % apart under the mean, is a
       written case kept as a listed miss. The check shares ``capacitance.definitions`` with the bench, so a fault in the
       formula of a definition itself passes it; the hand calculations of ``tests/test_capacitance.py``
       stand for that.
     - ``tests/written/test_capacitance_faults.py``.
   * - CA21-7
     - Only the first arc of each driver was measured, so sg13g2_a21oi_1 B1, which drives the last
       sg13g2_inv_8 of ``designs/big_receivers.v``, never drove a pair.
     - low
     - Taken. ``make library`` takes every arc of every cell as a driver, and the CI subset names
       sg13g2_a21oi_1 A1 and B1, sg13g2_nand3_1 A and sg13g2_nor2_2 A.
     - ``tests/test_pairs.py`` (scopes).

Review of the Monte Carlo first half
------------------------------------

The change sets every point's values with ``alter`` in place of ``alterparam`` and ``reset``, adds
the Monte Carlo deck and module for sigma at the centre anchors, the die-to-die samples of the
report, the ``hazewatch moves`` comparison, the CI profile's first narrowing and unit tests on every
core. One reviewer saw only issue 22 with the plan's sections Engine, Monte Carlo and LVF and
Continuous integration and rows DR21 and DR24, and the uncommitted change as a diff. It read the
diff, ran three small ngspice decks of its own (an ``alter`` of a missing device, a PWL shortened by
``alter``, and the statistical section's ``muew`` draws), and ran no bench, check or unit test.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - MC22-1
     - The aged Monte Carlo point sets its series sources with ``alter @v.xdut.v<device>[dc]``, and
       nothing tied that name to the netlist writer. ngspice answers an ``alter`` of a missing device
       with an ``Error:`` line, keeps the old value and exits 0, so every aged sigma would have equalled
       the fresh one with every test passing. No test showed that fresh and aged share a draw.
     - high
     - Taken. ``netlist.series_source`` names the source for the writer and the deck, the deck
       refuses a union netlist without a source on a shifted device, and every run of a deck fails on
       ngspice's ``no such device or model name`` or ``no such parameter``.
     - ``tests/test_montecarlo.py``: one sample measures A fresh, A at 50 mV, another side state and A
       fresh again on the union netlist; the two fresh points are equal and match the extracted
       netlist, the aged point matches its arc netlist under ``.options seed`` within the floor and
       its rise is slower. A renamed source and a misnamed ``alter`` fail.
   * - MC22-2
     - The budget, the move against commit 37804d6 and the target rows were not in the change.
     - high
     - Taken. The README's budget table and performance section hold the measured stages of the
       clean-clone runs, the LVF grid and the 200-sample check costed from this change's samples, and
       the moves against 37804d6 and against the last commit. ``signoff/pending`` holds the two
       targets with their figures.
     - The runs named in the README.
   * - MC22-3
     - Every result line's seed is written into the deck text, so it checks the template and not the
       draw. A ``setseed`` or ``mc_source`` that did nothing would give every sample the same circuit.
     - medium
     - Taken. A deck whose two following samples give every point the same delays fails, and so does
       a side state whose sigma is 0.
     - ``tests/test_montecarlo.py``: a stand-in whose samples all print one delay fails, and a sigma
       of 0 fails.
   * - MC22-4
     - The die-to-die sigma leaves out the PMOS mobility, which the kit's statistical file never
       draws, and ``sigma.csv`` does not say so.
     - low
     - Taken. The pending row of the die-to-die case and the run's printed summary name it. The kit's
       file is not copied or corrected here.
     - ``tests/test_montecarlo.py`` records the kit's draw of ``sg13g2_lv_pmos_muew``.
   * - MC22-5
     - ``pytest -n`` spreads one file's tests over the workers, so each builds that file's module
       fixtures (the Monte Carlo pilot, the pair bench) again.
     - low
     - Taken. ``make test`` runs the unit tests with ``--dist loadfile``, one file a worker, and the
       README gives the stage's measured time.
     - ``scripts/stages.sh`` stage times.
   * - MC22-6
     - ``hazewatch moves`` compares delays, transitions and input capacitances and no other written
       figure, such as ``max_transition`` or ``max_capacitance``.
     - low
     - Not taken. The other figures are read from the kit's Liberty and LEF, not simulated, so no deck
       change can move them. The README says which figures the command compares.
     - None.

Review of the receiver-class bound
----------------------------------

One reviewer saw only issue 37 and the uncommitted change as a diff, read the touched code and ran
its unit tests, with no bench, check or study.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RC37-1
     - No run measured a net of three inv_8 inputs, and ``[paths] error_pct`` had no cap.
     - medium
     - Taken. The class starts at four, the least count measured past 10 %, and ``error_pct`` stops
       at 10 %.
     - ``tests/test_config.py``
