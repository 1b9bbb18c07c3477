Design review of hazewatch
==========================

This table keeps the findings of the plan's design review (DR1 to DR10) and the cases of its second
review, with what covers each in this project today. A finding whose part is not built yet names the
step of the plan that will cover it and stands as a row in ``signoff/pending``.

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
     - ``tests/test_grid.py`` checks on a table with distinct corners that only added points are
       simulated, and ``make test`` prints the time of each refinement round.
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
