# hazewatch

hazewatch is a regression bench for IHP SG13G2 standard cells. It characterises cells with ngspice on the
kit's own layouts, writes Liberty that OpenSTA reads, and checks every written table against direct
ngspice runs it never used to build that table. Later steps add Yosys mapping and SDF, NBTI-aged
corners, LVF `ocv_sigma` tables, an aged-delay surrogate and a diff against a committed baseline. Today it
builds fresh Liberty at 1.20 V and 1.08 V for the seven cells of the first release: sg13g2_inv_8,
sg13g2_nand3_1, sg13g2_a21oi_1, sg13g2_mux2_1, sg13g2_xor2_1, sg13g2_nor2_2 and sg13g2_buf_1.

## Design

| Step | What it does | Where |
|---|---|---|
| Kit reader | Takes thresholds, units, `slew_derate_from_library`, each cell's own `index_1`, `index_2` and `max_capacitance`, its pins and `function` from the kit's Liberty, and the area from the kit's LEF. No table value is read. | `hazewatch/kit.py` |
| Arcs | Derives every input to output arc from the cell's `function`, each sensitising side state with its `when` and `sdf_cond`, the timing sense of each state and of the arc, and both edges. | `hazewatch/logic.py` |
| Decks and engine | Renders SPICE deck templates, runs them one worker a run folder and one thread a run, and caches results under `build/cache/` by the SHA-256 of the deck, every file it loads and the ngspice version. | `hazewatch/decks/`, `hazewatch/spice.py`, `hazewatch/pool.py` |
| Characterisation | Runs a pilot at fixed points, measures `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` on each cell's kit grid on the netlist that `signoff extract` wrote, refines each side state's grid by axis for at most three rounds, and measures input capacitance over each input ramp. | `hazewatch/characterize.py`, `hazewatch/grid.py` |
| Liberty writer | Writes one library a corner, named `hazewatch_sg13g2_<corner>`, with the kit's thresholds, units and derate. | `hazewatch/liberty.py` |
| Own checks | Unseen points, the measurement's resolution, timed paths with a stage by stage breakdown, and the pending list. | `hazewatch/checks.py`, `hazewatch/paths.py`, `sta/paths.tcl`, `designs/` |

### Measurement

One transient measures both output edges of a point. The input ramp's 20 to 80 % time equals the
table's slew, and the load is an ideal capacitor. A side state's output must settle within 1 % of
its rail before each edge. A point that fails to measure or settle is run again with twice the
window, at most twice, and then the run fails. No value is ever given without a simulation.

Each point's time step and windows come from the figures that the output is expected to show there.
These are read off a pilot run of each side state at the nine summary anchors (slews 0.0186, 0.3294
and 2.5074 ns, the first, fourth and last kit load), which uses a long window and a step that follows
the input ramp. The expected figures therefore depend only on the point and its side state, never
on the job count or on what was measured first.

| Quantity | How it is set |
|---|---|
| Largest step | A fortieth of the shorter of the full input ramp and the expected full output transition of either edge, at most 50 ps. A full transition is the 20 to 80 % slew over 0.6. |
| Window after each edge | The time to the later of the ramp's end and the expected 50 % crossing, plus two expected full output transitions, all taken 1.25 times |
| Relative tolerance | `reltol=1e-4` with gear integration |

A cell with two stages, such as sg13g2_buf_1, sg13g2_mux2_1 and sg13g2_xor2_1, has inner nodes that
drive the gates of its second stage. The deck reads each of them before both edges too, and a point
counts as settled only when every inner node also sits within 1 % of a rail. An inner node is a net
of the cell, not a port, that drives a transistor gate. Nodes inside series stacks drive no gate and
may rest between the rails, so they are left out.

### Timing groups

Each side state of an arc is measured on its own. Where an arc has one side state, the library holds
one timing group without `when`. Where it has more, each state gets a group with its `when`,
`sdf_cond` and the `timing_sense` of that state, and a default group without `when` holds, point by
point and table by table, the slowest of the states. The default group's `cell_rise` and `cell_fall`
may therefore come from different states at the same point. A non-unate arc, such as sg13g2_xor2_1 A
to X, is positive in one state and negative in the other, and its default group is `non_unate`.

| Cell | Arc | Side states |
|---|---|---|
| sg13g2_a21oi_1 | B1 to Y | `!A1&!A2`, `!A1&A2`, `A1&!A2` |
| sg13g2_mux2_1 | A0 to X, A1 to X | the other data input low and high |
| sg13g2_mux2_1 | S to X | `A0&!A1` negative, `!A0&A1` positive |
| sg13g2_xor2_1 | A to X, B to X | the other input low (positive) and high (negative) |

### Input capacitance

`rise_capacitance` is the charge that the input source gives from its rising edge to its falling
edge, over the supply, and `fall_capacitance` the same from the falling edge to the end of the run,
both at the middle slew 0.3294 ns and the cell's fourth kit load. `capacitance` is their mean. Each
window takes in the Miller charge that flows while the output swings. Both windows start and end in
the same two static states, so the two edges agree closely. A pin that drives several side states
takes, for each edge, the largest figure over them, since sg13g2_mux2_1 S, for one, draws a sixth
more charge in one state than in the other.

### Refinement by axis

Tables start on the cell's kit grid. The four tables of a side state share one grid, since every
transient measures all four, and the side states of one arc share the union of their grids. Each
round simulates check points between the grid lines and compares them with the bilinear value that
OpenSTA would read. A check point misses when any table there is off by more than 0.6 of the
unseen gate's bound.

| Check point | A miss splits |
|---|---|
| Slew midpoint on a load line | its slew interval |
| Load midpoint on a slew line | its load interval |
| Centre of a grid cell | the interval of the axis whose midpoints in that cell miss, or both when none does |

The first round checks every grid cell and later rounds only the cells that the round before split.
The first two rounds halve a missed interval at its midpoint, a check point already simulated, so
such a split costs no simulation of its own. The third round is the last, and no round checks the
cells it makes, so it cuts a missed interval into an even number of equal parts instead, enough to
bring the miss under the share if the error falls only in proportion to the width, and at most
eight. The run prints each interval that it cuts into more than two parts, and the unseen gate
simulates the check points of the cells that no round checked. Refinement never removes a point.

## Running the bench

You need these tools on PATH. `.ci/run` installs make, rsync and python3-venv with apt when they are
missing, and it fails when one of the others is missing.

| Tool | Used for |
|---|---|
| ngspice 45 | every transient and every direct check |
| OpenSTA (`sta`) | the timed-path check and the Liberty read tests |
| `signoff` | extraction of the kit's layouts and the project's sign-off |
| Python 3.11 with venv | the package, in `.venv` |
| make | the two commands below |

The two commands do all the set-up, including the virtual environment with the package and its test
extras.

| Command | What it does |
|---|---|
| `make bench` | Extracts the cells with `signoff extract signoff/fresh.toml`, characterises them on the default configuration `hazewatch.toml`, and writes `build/liberty/fresh_1p20.lib` and `build/liberty/fresh_1p08.lib` |
| `make test` | Runs the unit tests, the same characterisation, the three own checks and `signoff run signoff/fresh.toml`, prints the time of each stage, the points a side state and corner and the mean ngspice cost of a point, and prints `signoff/pending` last |

`make bench JOBS=2` limits the worker count. It defaults to the number of cores. Once the virtual
environment exists, you can run each part on its own.

| Command | What it does |
|---|---|
| `.venv/bin/hazewatch run -j N` | Characterises and writes Liberty with N workers |
| `.venv/bin/hazewatch run --resolution all` | The same, with reference runs for every side state in place of the first of each cell |
| `make library` | The release build, `hazewatch run --resolution all` followed by the unseen-point and resolution gates |
| `.venv/bin/hazewatch check unseen` | The unseen-point gate on the written libraries |
| `.venv/bin/hazewatch check resolution` | The resolution gate on the reference runs of the last `hazewatch run` |
| `.venv/bin/hazewatch check paths` | The timed-path gate on the written libraries |
| `.venv/bin/hazewatch pending` | Prints `signoff/pending` and fails if an accuracy gate stands on it |
| `make sample` | Cuts `liberty/sg13g2_inv_8_fresh_1p20.lib` out of a finished run |

## Sign-off

The project's sign-off is the `signoff` command, which the bench needs on PATH. `make test` runs
`signoff run signoff/fresh.toml` whole on what it has just built. Only a last line of SIGNOFF PASS is
signed off. Today the run ends SIGNOFF OPEN, because five cells of the first release are not built
yet and stand in `signoff/pending`. The locked specification is `signoff/fresh.limits.toml`, copied
from the shared lock and never edited here.

## Results

| File | Contents |
|---|---|
| `build/liberty/<corner>.lib` | The written library of one corner |
| `build/checks/unseen.csv` | Direct ngspice values at the unseen points of every table |
| `build/checks/resolution.csv` | The bench's values beside the reference runs of the resolution check |
| `build/checks/left_out` | Cells left out of a library because a table missed an unseen point, with the measured error |
| `build/reports/stages.txt` | Points, transients, simulated points, wall time and ngspice CPU of each characterisation stage, and the points a side state and corner |
| `build/reports/signoff_fresh.txt` | What `signoff run signoff/fresh.toml` printed |
| `liberty/sg13g2_inv_8_fresh_1p20.lib` | A committed sample, cut by `hazewatch sample` from run K's library (`make sample` does the same on your own run) |

## Settings

`hazewatch.toml` is the default configuration. An unknown corner key, a missing key or a value of the
wrong type stops the run.

| Section | Key | Default | Meaning |
|---|---|---|---|
| `[kit]` | `root` | `$PDK_ROOT/ihp-sg13g2` | Kit folder, `/opt/pdk` when `PDK_ROOT` is not set |
| `[kit]` | `liberty`, `lef`, `models`, `osdi` | kit paths | Typical Liberty, LEF, ngspice models and OSDI files |
| `[bench]` | `cells` | the seven cells | Cells to characterise |
| `[bench]` | `netlist` | `build/extracted/{cell}.spice` | Netlist of each cell, as `signoff extract` writes it |
| `[measure]` | `settle_pct` | 1.0 | Settling bound before each edge, in % of the swing |
| `[measure]` | `retries` | 2 | Runs of a failed point with a doubled window |
| `[measure]` | `steps_per_edge`, `largest_step_ps` | 40, 50.0 | The largest step as a fraction of the faster edge, and its ceiling |
| `[measure]` | `window_margin` | 1.25 | Each window over the time the output is expected to need |
| `[refinement]` | `rounds` | 3 | Refinement rounds at most |
| `[refinement]` | `share` | 0.6 | Share of the unseen gate's bound past which a check point adds a grid line |
| `[unseen]` | `draws`, `seed` | 12, 4242 | Fixed-seed points drawn inside each arc's final grid, on top of one point in every grid cell |
| `[unseen]` | `error_pct`, `error_ps` | 5.0, 2.0 | Bound of the unseen-point gate, the larger of the two |
| `[resolution]` | `step_divisor`, `reltol` | 10, 1e-5 | The reference run's step, as a fraction of the bench's, and its tolerance |
| `[resolution]` | `share` | 0.1 | Share of the unseen bound that the bench may differ from the reference |
| `[resolution]` | `side_states` | first | `first` checks the first side state of each cell, `all` every one |
| `[paths]` | `designs` | `designs/seven_cells.v`, `designs/inverter_loads.v` | Structural netlists of the timed paths, each a module named after its file |
| `[paths]` | `input_slew_ns`, `load_pf`, `error_pct` | 0.1, 0.02, 10.0 | Path input ramp, output load and bound |
| `[[corner]]` | `name`, `process`, `vdd`, `temp` | fresh_1p20 and fresh_1p08 | Corners to characterise |

## Accuracy

Four gates guard every written library, and CI fails when one misses.

| Gate | Compares | Bound |
|---|---|---|
| Unseen points | The written table's bilinear value at one point in every final grid cell, a third along its slew interval and two thirds along its load interval, at the five check points that a refinement round would have simulated in every cell that no round checked, and at 12 fixed-seed draws of each arc, against a direct ngspice run. None of these points is a grid point or a point that refinement measured. | 5 % or 2 ps, the larger |
| Resolution | The bench's delay and slew at the four corners and the centre anchor of the kit grid, against a run with a tenth of the largest step and `reltol=1e-5` | 0.1 of the unseen bound |
| Timed paths | OpenSTA on `designs/chain.v` with each written library, against ngspice on the same extracted netlists with the same input ramp and load, for a rising and a falling input | 10 % |
| Kit median | `signoff run signoff/fresh.toml`, its reference check at fresh_1p20 | the locked limit |

The figures below come from one run, named run K here: `.ci/run` on a clean clone of commit 3f68e45,
on two cores (`taskset -c 0,1`) with an empty HOME, on 2026-12-22. The kit median comes from run K's
`signoff run signoff/fresh.toml`, which gives 4.95 % over 2092 entries at fresh_1p20 and names
sg13g2_inv_8 as furthest at 8.72 %. The figure for sg13g2_nand3_1 is the median of its 1520 rows in
the reference table that sign-off wrote in the same run,
`build/signoff/fresh/models/reference.fresh_1p20.csv`. The kit ships no tables at 1.08 V, so sign-off
compares nothing there. The timed path holds both cells, so both carry its worst error. The
resolution check covered the first side state of each cell, A to Y for both.

| Cell | Corner | Kit median error | Worst unseen point (share of bound) | Worst resolution difference (share of bound) | Worst timed path |
|---|---|---|---|---|---|
| sg13g2_inv_8 | fresh_1p20 | 8.72 % | −5.07 %, −1.24 ps, `cell_rise` at (0.0381 ns, 0.006818 pF) (0.62) | +0.285 ps, `fall_transition` at (0.3294 ns, 0.5184 pF) (0.027) | +8.13 %, rising input |
| sg13g2_nand3_1 | fresh_1p20 | 4.02 % | −3.25 %, −5.26 ps, `cell_rise` A to Y at (1.8852 ns, 0.0024 pF) (0.65) | +0.327 ps, `rise_transition` at (0.3294 ns, 0.0648 pF) (0.023) | +8.13 %, rising input |
| sg13g2_inv_8 | fresh_1p08 | not compared | +6.61 %, +1.32 ps, `rise_transition` at (0.0381 ns, 0.018456 pF) (0.66) | +1.380 ps, `fall_transition` at (2.5074 ns, 2.4 pF) (0.021) | +8.40 %, rising input |
| sg13g2_nand3_1 | fresh_1p08 | not compared | +2.98 %, +0.95 ps, `rise_transition` B to Y at (0.0381 ns, 0.0024 pF) (0.48) | +0.361 ps, `rise_transition` at (0.3294 ns, 0.0648 pF) (0.022) | +8.40 %, rising input |

The unseen-point gate made between 856 and 3808 comparisons a cell and corner. The last round cut
one interval into more than two parts in run K, the load interval 0.001 to 0.04755 pF of
sg13g2_inv_8, into four at each supply. The written tables hold 10 to 15 slews by 10 to 13 loads.

A one-off probe after run K read its libraries against direct runs in every grid cell below each
cell's second kit load, at a third, a half and two thirds of the slew interval and at a quarter, a
third, five twelfths, a half and two thirds of the load interval. Of 6255 points by four tables,
none lay past the bound, and the worst was 0.66 of it (sg13g2_inv_8 `rise_transition` at 1.08 V,
0.0381 ns, 0.018456 pF). The same probe on tables from a development run of run I's code, whose last
round only halved and whose unseen figures matched run I's, found 31 values past the bound at 1.08 V, the worst 1.13 of it (sg13g2_inv_8 `cell_rise` at
0.4851 ns, 0.008758 pF), where run I's unseen gate had read 0.89 at most. The probe is not part of
the bench.

The kit median of sg13g2_inv_8 reads 8.72 % in run K against 7.51 % in run I, the run of the same
method before the last round cut by the miss. Sign-off compared 572 entries of its tables against 484
in run I, and the added ones lie at light loads, where the kit's own table has no point between
0.001 and 0.1872 pF.

OpenSTA reads every path slower than ngspice. Run K's paths, in ns:

| Corner | Input edge | OpenSTA | ngspice | Error |
|---|---|---|---|---|
| fresh_1p20 | rise | 0.44765 | 0.41398 | +8.13 % |
| fresh_1p20 | fall | 0.48188 | 0.45671 | +5.51 % |
| fresh_1p08 | rise | 0.57626 | 0.53162 | +8.40 % |
| fresh_1p08 | fall | 0.62302 | 0.58923 | +5.74 % |

Most of that error comes from the input capacitance. Charge over the whole swing gives sg13g2_inv_8
pin A 0.0238 pF at 1.20 V, where the kit's own Liberty gives 0.0225 pF. The larger load slows each
sg13g2_nand3_1 stage that drives an inv_8 in the table lookup, but not in ngspice. A one-off run of
the product's deck at slew 0.3294 ns and the centre load, with the charge window cut to the input
ramp alone, read 0.0197 pF, further from the kit on the other side. That deck is not kept, and the
bench keeps the whole swing.

A cell whose table misses an unseen point is left out of the written library and listed by name with
its measured error in `build/checks/left_out`, and the unseen-point gate then fails until the cell
has a pending row. A resolution miss fails CI whatever the pending list holds.

## Performance

`make test` prints the time of each stage and `build/reports/stages.txt`. Run K took 8 min 49 s in
all on two cores. Run F, `.ci/run` on commit 38f510e before this method, took 31 min 22 s on two
cores, and the same commit took 20 min 10 s on two cores of the machine that ran run K (run L,
while other runs shared the machine's other cores).

| Stage | Time |
|---|---|
| Set-up of the virtual environment, the rest of the run | about 19 s |
| Unit tests | 92 s |
| `signoff extract` | 1 s |
| Characterisation | 407 s |
| Unseen points, own check | 0 s |
| Resolution, own check | 2 s |
| Timed paths | 5 s |
| `signoff run signoff/fresh.toml` | 3 s |

Characterisation by step, from run K, over 8 side states and corners:

| Step | Points simulated | Wall s | ngspice CPU s |
|---|---|---|---|
| Pilot | 72 | 22.9 | 43.7 |
| Kit grid | 392 | 37.5 | 73.4 |
| Refinement round 1 checks | 960 | 65.5 | 127.9 |
| Refinement round 2 checks | 448 | 38.9 | 77.4 |
| Refinement round 3 checks | 660 | 55.4 | 107.9 |
| Refinement round 3 added points | 42 | 6.5 | 10.5 |
| Unseen points | 2273 | 126.5 | 250.8 |
| Resolution reference runs | 20 | 51.8 | 101.9 |

No point needed a second try. The first two rounds simulated no grid point of their own, since
their new grid lines run through check points. The two cost figures count every bench transient
above, the pilot, refinement checks and unseen points included, and leave out the reference runs,
which cost 5.09 s a point.

| Figure | Run K | Run F | Target |
|---|---|---|---|
| points per side state and corner | 606 | 893 | at most 250 |
| ngspice CPU per point (s) | 0.143 | 0.494 | at most 0.1 |

Both runs used two cores. Run L measured run F's commit at 0.321 s a point on the machine that ran
run K, and another machine of the same kind measured it at 0.323 s. Neither target is met, and both
stand in `signoff/pending`. The kit grid, the first round's checks, one unseen point in each of the
36 kit grid cells, 12 draws and the pilot come to 226 points before any split. In run K the unseen
gate took 284 points a side state and corner, 108 in the final grid cells, 12 draws and 164 check
points of the cells that no round checked. The costliest
points are fast inputs into heavy loads. There the step follows the 31 ps ramp of a 0.0186 ns slew,
a fortieth of it being 0.78 ps, across a window that the heavy load makes several nanoseconds long.

## Pending work

`signoff/pending` lists what is not met or not built yet, a row each, with its reason. `make test`
prints it last and fails if an accuracy gate stands on it. It holds the five cells of the first
release not built yet at both fresh corners, the parts of the plan not built yet (ageing, Monte Carlo
and LVF, the surrogate, the baseline and diff, Yosys mapping and SDF), the three planted faults, the
cases of the plan's second review, and the two cost targets that are not met. `doc/design_review.rst` keeps the findings of the design review
and what covers each.

## Packages

The package needs liberty-parser and NumPy, and its tests need pytest. All three come from PyPI.
