# hazewatch

hazewatch is a regression bench for IHP SG13G2 standard cells. It characterises cells with ngspice on the
kit's own layouts, writes Liberty that OpenSTA and Yosys read, and checks every written table against
direct ngspice runs it never used to build that table. It maps small designs with Yosys on every
written library, proves each mapping equal to its source, and writes SDF with OpenSTA that must read
back to the same delays. Today it builds fresh Liberty at 1.20 V and 1.08 V, and NBTI-aged Liberty
with a 50 mV PMOS threshold shift at both supplies, for the seven cells of the first release:
sg13g2_inv_8, sg13g2_nand3_1, sg13g2_a21oi_1, sg13g2_mux2_1, sg13g2_xor2_1, sg13g2_nor2_2 and
sg13g2_buf_1. Later steps add the 10 to 40 mV sweep and the susceptibility of each stressed PMOS,
LVF `ocv_sigma` tables, an aged-delay surrogate and a diff against a committed baseline.

## Design

| Step | What it does | Where |
|---|---|---|
| Kit reader | Takes thresholds, units, `slew_derate_from_library`, each cell's own `index_1`, `index_2` and `max_capacitance`, its pins and `function` from the kit's Liberty, and the area from the kit's LEF. No table value is read. | `hazewatch/kit.py` |
| Arcs | Derives every input to output arc from the cell's `function`, each sensitising side state with its `when` and `sdf_cond`, the timing sense of each state and of the arc, and both edges. | `hazewatch/logic.py` |
| Decks and engine | Renders SPICE deck templates, runs them one worker a run folder and one thread a run, and caches results under `build/cache/` by the SHA-256 of the deck, every file it loads and the ngspice version. | `hazewatch/decks/`, `hazewatch/spice.py`, `hazewatch/pool.py` |
| Grid generation | `make grids` runs the pilot, the kit grid and at most three rounds of refinement by axis for every side state, simulates the check points of the cells that no round checked, and writes `grids/<corner>.toml` with each side state's axes and the SHA-256 of its inputs. | `hazewatch/refine.py`, `hazewatch/gridfile.py`, `hazewatch/grid.py` |
| Characterisation | Reads the committed grids, runs a pilot at fixed points, measures `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` on the committed grid on the netlist that `signoff extract` wrote, then the unseen points and the resolution references, and measures the input charge of each edge in three windows, each edge in its own transient from its operating point. A side state whose inputs differ from its grid's hash is refined first, as `make grids` would. | `hazewatch/bench.py`, `hazewatch/characterize.py` |
| Liberty writer | Writes one library a corner, named `hazewatch_sg13g2_<corner>`, with the kit's thresholds, units and derate, and one `lu_table_template` for each table shape. | `hazewatch/liberty.py` |
| Own checks | Unseen points, the measurement's resolution, timed paths with a stage by stage breakdown, and the pending list. | `hazewatch/checks.py`, `hazewatch/paths.py`, `sta/paths.tcl`, `designs/` |
| Input capacitance | Turns each point's charges into the four definitions, writes their report, and checks every written `rise_capacitance` and `fall_capacitance` against a second simulation. | `hazewatch/capacitance.py`, `hazewatch/capacitance_check.py` |
| Pair study | Drives real receiver pins from every driver arc and the same drivers into lumped capacitors of each candidate, and scores the candidates. | `hazewatch/pairs.py` |
| Path search | Ranks the chains of pins of OpenSTA's timing graph longest first for each input edge, and finds the side levels that open each by a satisfiability search, passing over false paths. | `hazewatch/ranking.py`, `hazewatch/sensitize.py` |
| Structural Verilog | Reads and writes the flat netlists of the designs, and simulates their logic with levels that may be unknown. | `hazewatch/verilog.py` |
| OpenSTA runs | Runs a Tcl script of `sta/` in batch and reads its marked report sections and paths, for the path and SDF checks. | `hazewatch/sta.py` |
| Mapping | Maps each design of `[mapping]` with Yosys on every written library and proves the netlist equal to its source. | `hazewatch/yosys.py`, `yosys/` |
| SDF | Writes SDF from every mapped design with OpenSTA, reads it back on a fresh start, and compares each arc's delay. | `hazewatch/sdf.py`, `sta/sdf_*.tcl` |
| Ageing sweep and susceptibility | Measures the 10 to 40 mV sweep, each stressed PMOS alone and the repeats of the floor after the tables, then marks each transistor, reports the sweep's figures and plots the shifts. | `hazewatch/sweep.py`, `hazewatch/susceptibility.py`, `hazewatch/plot.py` |
| Monte Carlo | Measures 100 samples of the kit's local mismatch at the centre anchor of every side state, fresh and aged, one deck a cell and supply, and the die-to-die spread at fresh_1p20, and writes the mean and sigma of each delay. | `hazewatch/montecarlo.py`, `hazewatch/decks/montecarlo*.sp` |

### Measurement

Each table value is the response to one input edge that starts from the DC operating point of its
static input state, the side pins at their levels and the related pin at its level before the edge.
That is also where the stress analysis reads the PMOS gates. A point therefore runs two transients
in one deck, the rising input edge from the operating point with the related pin low and the falling
edge from the one with it high. The input ramp's 20 to 80 % time equals the table's slew, and the
load is an ideal capacitor. The output must settle within 1 % of its new rail by the end of each
window. A point that fails to measure or settle is run again with twice the window, at most twice,
and then the run fails. No value is ever given without a simulation.

Until this definition, the falling edge followed the rising one in the same transient. Nodes inside
series stacks drive no gate and settle only by leakage, far slower than a window, so that edge
started from whatever the rising edge had left. At the slowest slew this moved sg13g2_mux2_1 A1 to X
[!A0&S] `fall_transition` by 7.9 % (8.47 ps) and `cell_fall` by up to 1.9 % against the same edge run
alone from its operating point, and a retry's longer window moved such values by up to 1.1 %.
`tests/cases/history_pairs.toml` keeps those pairs, measured at the slowest slew in a development probe of every
side state of the five cells with series stacks at both fresh supplies, and `tests/test_history.py`
runs the product's deck at each second-edge pair of it.

Each point's time step and windows come from the figures that the output is expected to show there.
These are read off a pilot run of each side state at the nine summary anchors (slews 0.0186, 0.3294
and 2.5074 ns, the first, fourth and last kit load), which uses a long window and a step of a fortieth
of the input ramp, held between 0.5 and 5 ps, or a thousandth of the window where that is longer. The expected figures therefore depend only on the point and its side state, never
on the job count or on what was measured first.

| Quantity | How it is set |
|---|---|
| Largest step | A fortieth of the shorter expected full output transition of the two edges, at most 50 ps. A full transition is the 20 to 80 % slew over 0.6. The input ramp takes no step of its own, since ngspice puts a time point on each corner of the PWL source. |
| Window after each edge | The time to the later of the ramp's end and the expected 50 % crossing, plus two expected full output transitions, all taken 1.25 times |
| Integration | Trapezoidal, `reltol=1e-5` |

A deck loads the model library once and sets each point's values with `alter`: the input source's
PWL vector (`alter @vin[pwl] = [ ... ]`), the load (`alter cload = ...`) and, in the decks that
need them, the series gate sources and the lumped capacitor. The decks of the pilot, the grid, the
unseen points, the resolution references, the union, sweep, susceptibility and floor runs, the
capacitance check, the pair study and the timed paths all work this way. The decks once ran
`alterparam` and `reset` before every transient, which parses the deck and the model library again.
`tests/test_alter.py` runs one point of each deck template both ways and requires every delay, slew
and charge to agree within the repeatability floor.

Three things differ from a deck of parameters, and the decks handle each.

| Hazard | What the decks do |
|---|---|
| ngspice's control language reads `0.05n` one unit in the last place away from its netlist parser. A ramp corner moved that far shifted input charges by up to 4e-5 of their value (sg13g2_xor2_1 A falling at fresh_1p08) | The vector gives each ramp corner in seconds with every digit, as the netlist parser computes `0.05n` and `0.05n` plus the ramp |
| An integral that starts on the ramp's first corner reads either side of the current step there | Every charge integral starts at 0, before the ramp, where only the gate's DC current flows |
| An `alter` of a device or parameter that the circuit lacks prints an `Error:` line, keeps the old value and exits 0 | A run whose log holds `no such device or model name` or `no such parameter` fails |

A B source that uses `ddt()` also keeps its previous transient's history under `alter`, so the ideal
test cell of `tests/cases/capacitance_ideal.spice` takes the slope of its input from a capacitor.

`hazewatch.toml` gives the reason for the step rule and the integration method. Both were chosen on
the six resolution points of all 44 side states, where gear integration read up to 0.18 of the bound
away from the reference at a fortieth and 0.10 at an eightieth.

A cell with two stages, such as sg13g2_buf_1, sg13g2_mux2_1 and sg13g2_xor2_1, has inner nodes that
drive the gates of its second stage. The deck reads each of them at the end of both windows too, and
a point counts as settled only when every inner node also sits within 1 % of a rail. An inner node is a net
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

Every table point also measures the charge that the input source gives over three windows of each
edge, and the bench turns them into four definitions of an input pin's capacitance. Liberty gets the
one that `[capacitance] definition` names, as `rise_capacitance` for the rising input edge and
`fall_capacitance` for the falling one, each taken at the middle slew 0.3294 ns and the cell's fourth
kit load, and `capacitance` is their mean. A pin that drives several side states takes, for each
edge, the largest figure over them, since sg13g2_mux2_1 S, for one, draws a sixth more charge in one
state than in the other.

| Definition | Charge window | Divided by |
|---|---|---|
| `swing` | the edge to the end of its window | the supply |
| `half` | the edge to the input's 50 % point | the input's step to that point |
| `switch` | the edge to the moment the cell's own output crosses 50 % | the input's step by then |
| `mean`, written | the mean of `half` and `swing` | |

The written definition is `mean`. A large inverter's gate draws most of its Miller charge after its
own output has switched, which is after the driver's 50 % point, so the charge over the whole swing
overstates the load that sets the driver's delay. The charge to the driver's 50 % point gives that
delay but makes the slew the driver passes on too fast, and the receiver after it then reads fast.
Their mean splits the two errors of the one capacitance that NLDM gives a pin. The pair study in the
section Input capacitance of the receiver pins chose it over the other three and a delay-matched
capacitor, and `build/reports/capacitance.csv` keeps every definition of every side state for the
study to read. A path that ends on the receivers' net has no stage after the driver to offset its
slow delay, and the section Timed paths shows two such designs that ask opposite figures of the one
capacitance an edge, so that no written figure meets the gate on both.

`hazewatch check capacitance` simulates every pin's side states again in a deck of its own, with
the input driven through a series probe, gear integration and a step of at most a hundredth of the
ramp, and fails when a written figure lies more than `[capacitance] check_pct` (0.5 %) from it. A
doubled pin or a swap of the two edges on a pin whose figures lie more than the bound apart fails it.

### Committed grids

The grid of every side state and corner is a generated file committed with the project,
`grids/<corner>.toml`. `make grids` writes it, and every run measures its tables on it afresh, so
that a regression run compares like with like and pays only for the points it writes and the points
that test them. Each entry holds a side state's slew and load axes, its status and worst check point,
and the SHA-256 of everything that decides its values.

| Hashed input | Why |
|---|---|
| The model files that a deck of the corner's process loads, resolved as the cache key resolves them, and the OSDI binaries | a team's changed model library |
| The side state's netlist, the extracted one at a fresh corner and its aged netlist at a shifted corner | a changed layout or extraction, and a changed stressed set or shift |
| The corner's process, supply and temperature | a changed corner |
| `ngspice --version` and the deck templates | a changed simulator or deck |
| The settings of `[measure]` and `[refinement]`, and the unseen gate's bound | a changed step, window or refinement rule |
| The kit Liberty's time and capacitance units, thresholds and derate, and the cell's kit axes and `max_capacitance` | a changed kit header or grid |

Only file contents count, never their folders, so a clean clone hashes alike. Before it simulates
anything, `hazewatch run` compares each side state's hash with its own inputs. Where they agree, it
measures the pilot, the committed grid and the unseen points and never refines. Where they differ, it
refines that side state as `make grids` would, measures it on the new grid, and prints which side
states it refined and that `make grids` would commit them. A stale grid is never measured as it
stands, since the unseen points read near zero where a table's slew and load curvatures have
opposite signs. The side states of one arc share the union of their committed grids.

The bench's own Python code is not hashed. After a change to the measurement or refinement code, run
`make grids` yourself. `make test` regenerates three side states on every run, two at fresh corners
and one at an aged corner, and fails when one differs from its committed grid, which catches a change
that moves them.

A run stops with a message that names `make grids` when a corner has no grid file, a side state has
no entry, a file is garbled, or an axis lacks a point of the cell's kit grid. A side state whose
refinement could not meet its share is still written, marked failed with its worst check point. One
whose worst passes the unseen gate's bound leaves its cell out of that corner's Liberty, listed in
`build/checks/left_out` with the error, and the run goes on with the other cells. A cell without one
of its arcs would time that arc wrong, so the whole cell is left out. One inside the bound is
measured and gated like any other.

### Refinement by axis

`make grids` starts every table on the cell's kit grid. The four tables of a side state share one
grid, since every transient measures all four. Each round simulates check points between the grid
lines and compares them with the bilinear value that OpenSTA would read. A check point misses when any table there is off by more than 0.6 of the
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
eight. `make grids` prints each interval that it cuts into more than two parts, then simulates the
check points of every cell that no round checked. The worst of all check points of the final grid,
as a share of the unseen bound, is written with the grid, and a grid whose worst passes the share of
0.6 is marked failed. Refinement never removes a point.

### Ageing

NBTI is modelled as a shift of the PMOS threshold. A shifted corner is a `[[corner]]` with `shift_mv`,
and the default configuration has two, aged50_1p20 and aged50_1p08, with 50 mV each. Each of their
tables is measured on a netlist in which every PMOS that the arc's side state stresses has a DC
source in series with its gate.

| Step | What it does | Where |
|---|---|---|
| Stress analysis | Solves the DC operating point of the fresh extracted netlist at every input vector of the cell, at the corner's supply, and reads every PMOS gate, the inner nodes of sg13g2_mux2_1, sg13g2_xor2_1 and sg13g2_buf_1 included. A PMOS is stressed for a side state when its gate sits below VDD / 2 in the static state before the arc's edge (related pin low) or after it (related pin high). Every PMOS gate must rest within 1 % of a rail, or the analysis stops. | `hazewatch/stress.py`, `hazewatch/decks/operating_point.sp` |
| Aged netlists | Moves each stressed PMOS's gate to a new node and adds `V<device> <new node> <old gate net> DC <shift>`, which raises the device's own gate by the shift and lowers its \|VGS\| as a higher \|VTH\| would. Every other line stays as extracted. | `hazewatch/netlist.py` |
| Aged tables | Measures each side state on its own netlist, on the committed grid of its corner, with the same pilot, step rule and unseen points as a fresh corner. The resolution check in CI covers the first side state of the cells of `[resolution] aged_cells`, sg13g2_inv_8 and sg13g2_nand3_1, and `make library` every side state. | `hazewatch/bench.py` |
| Union comparison | Runs each side state at the nine summary anchors again on its cell's union netlist, which shifts every PMOS that any arc of the cell stresses, and reports the worst difference | `hazewatch/bench.py`, `hazewatch check union` |
| Cross-check | Finds by DC sweep the `delvto` that moves a single PMOS's constant-current threshold by the shift, then runs sg13g2_inv_8 A to Y at the centre anchor fresh, with the series sources and with a copy of the kit's PMOS at that `delvto`. The aged rise must lie within 2 % of the copy's, its shift from fresh within 5 % of the copy's shift, and the fall must move by less than a fifth of the rise's shift. | `hazewatch/crosscheck.py`, `hazewatch/decks/threshold.sp`, `hazewatch check ageing` |
| Device check | Runs after the cross-check under the same verdict. It shifts one PMOS of one arc alone, sg13g2_nand3_1 X2 in A to Y [B&C] by 20 mV, at the supply of each shifted corner: once behind a series gate source and once on the `delvto` copy at the value that moves that device's own threshold by 20 mV. The series run's rising delay shift from fresh at the centre anchor must lie within 2 % of the copy's shift and be a slowdown, and the device must stand in the arc's stressed set. | `hazewatch/crosscheck.py`, `hazewatch check ageing` |

Two netlists come out of the stress analysis for every shifted corner, under `build/netlists/<corner>/`.

| File | Shifts | Used by |
|---|---|---|
| `arcs/<cell>.<pin>.<output>.<state>.spice` | the side state's own stressed set | the aged tables, and `make grids` |
| `<cell>.spice` | every PMOS that any arc of the cell stresses | `signoff run signoff/aged.toml`, the timed paths at the aged corners |

For one arc the two differ only in PMOS whose gates stay high in both of its static states. An
sg13g2_nand3_1 A to Y side state holds B and C high, so it stresses only X2, the pull-up gated by A,
while the union netlist of the cell shifts X0, X1 and X2. `build/reports/stress.txt` lists each
side state's stressed set and every PMOS gate voltage before and after its edge.

The aged netlists are written by `hazewatch netlists`, and by every `hazewatch run`, `hazewatch grid`
and `hazewatch check grids` before anything else. Their text is part of each aged side state's grid
hash, so a change to the stress analysis or to the rewrite shows as a stale grid.

### Sweep and susceptibility

Every `hazewatch run` with a shifted corner also measures how the delays move with the threshold
shift, after the tables. Each step is a netlist written for it, with the same series source as the
aged netlists, under `build/sweep/<corner>/`.

| Step | What it runs | Where the figures go |
|---|---|---|
| Sweep | Each side state at the 16 sweep anchors (slews 0.0186, 0.3294, 1.263 and 2.5074 ns on the first, second, fourth and last kit load), with its own stressed set shifted by 10, 20, 30 and 40 mV, under the aged run's expected figures. The 0 and 50 mV rows are the fresh and aged tables' own values at the same points, from the decks that wrote the Liberty | `build/reports/sweep.csv` |
| Susceptibility | Each PMOS of each side state's stressed set shifted alone by 10 to 50 mV at the nine summary anchors, under the fresh run's expected figures, so that it differs from the fresh tables only by the source and the deck | `build/checks/susceptibility.csv` |
| Controls | Each PMOS outside the stressed set, whose gate stays high in both static states, shifted alone by 50 mV at the centre anchor | the same file, role `control` |
| Repeatability floor | Each fresh side state three times again on the fresh netlist: at the summary anchors with every series source of the cell's union netlist inserted at 0 V, at the sweep anchors in one deck in descending order, so that each point follows other points than in its table's deck, and at the summary anchors with the step and windows sized from the aged run's pilot, as the sweep's steps and the aged tables are | `build/checks/floor.csv` |

`hazewatch check susceptibility` then judges the runs. The floor is the largest difference of the
three repeats from the tables over every cell, delay and point, in per cent of the table's delay,
times `floor_margin` (2). A repeat samples each difference once, so the margin keeps a slowdown of
the same size as the largest seen from being read as a mark. A transistor is susceptible for a side
state when any step slows either output edge's delay at any anchor by more than the floor. A control
that moves its arc either way by more than the floor fails the check, since the stress rule says
such a PMOS does not move the arc. The transistor of the device check below must be susceptible at
every shifted corner of the profile. A missing, repeated or garbled run, or a transistor name that
the extracted netlist lacks, fails the study and gives no mark.

The susceptibility runs, the controls and the floor's repeats take the run's profile (section CI
profile below), which runs them at 1.08 V alone in `make test`. The sweep covers both supplies in every
profile. Both checks expect the rows of their profile's corners and no other, and the floor's repeats
at the fresh twins of those corners. Rows missing or extra mean that the run and the check took
different profiles, so the check fails.

`hazewatch check sweep` requires every side state and anchor at fresh and at every step, reports
the largest shift of each cell and delay at 50 mV and every delay whose shift does not move one way
over the steps, and plots the shift at the centre anchor into `build/plots/ageing_shift.png`, one
panel a cell, each arc's default group (the slowest side state at each step), solid at 1.20 V and
dashed at 1.08 V.

### Monte Carlo sigma

Every `hazewatch run` ends with the Monte Carlo samples. A deck holds one cell at one supply and
loops over its samples. Each sample sets its seed with `setseed`, draws every device again with
`mc_source` and then measures the centre anchor (0.3294 ns on the cell's fourth kit load) of every
side state, fresh and at each shifted corner of that supply, both input edges, each edge from its
operating point. The deck holds the cell's union netlist with a series gate source at 0 V on every
PMOS that any arc stresses, and `alter` sets those sources for each point: 50 mV on the side state's
own stressed set for the aged figure, 0 V on all for the fresh one. The fresh and aged delays of a
sample therefore share one draw. Each point's step and windows come from its side state's pilot, as
in the tables.

| Samples | Section of `cornerMOSlv.lib` | Corners | Where the figures go |
|---|---|---|---|
| Local mismatch, 100 | `mos_tt_mismatch` | every corner, each side state fresh and aged | `build/reports/sigma.csv` |
| Die-to-die, 100 | `mos_tt_stat` | fresh_1p20, fresh, each cell's first side state in `make test` and every side state in `make library` | the same file, in the report only |

Sample k of the cell with index c in `[bench] cells` uses the seed 1000 × (c + 1) + k. With one seed
range for every cell, the kit's `agauss` calls draw in instance order and hand the same numbers to the
same positions in every cell, so the delays of different cells correlated by up to 0.57 (design
review finding DR24). A cell keeps its seeds at both supplies and fresh and aged. The deck never sets
`.options seed`, which would draw that seed again at every reload and make every sample equal.

A point that fails to measure or settle runs again with twice the window in a deck of the failing
samples alone, each with its own seed again, so the retry sees the same draw. After two retries the
run fails, naming the side state, the sample and its seed. No sample is ever dropped. Every result
line carries its sample's seed, and a line with a wrong seed, a missing value or a garbled number
counts as a failure. A deck in which two following samples give every point the same delays fails,
since the second would have drawn nothing new, and so does a side state whose sigma is 0. The deck
refuses a union netlist that lacks the series source of a device it shifts.

Sigma is the sample standard deviation, with n − 1. `build/reports/sigma.csv` holds, for every side
state, corner, output edge and section, the sample count, the mean delay, sigma and sigma over the
mean, and `build/montecarlo/samples.csv` every sample's delay with its seed. The run prints the
largest sigma of each cell, corner, section and edge. Die-to-die variation moves every cell of a die
together, and a timing tool that read it as `ocv_sigma` would add it up along a path as if it were
independent, so it stays out of every Liberty.

Run AS, a development run that took every side state into the die-to-die samples, gave these sigmas
at the centre anchors, in ps with sigma over the mean, each the largest over the cell's side states. The die-to-die figures lack the PMOS mobility, as the next paragraph explains.

| Cell | Rise, fresh_1p08 | Rise, aged50_1p08 | Fall, fresh_1p08 | Fall, aged50_1p08 | Rise, die-to-die at fresh_1p20 | Fall, die-to-die at fresh_1p20 |
|---|---|---|---|---|---|---|
| sg13g2_inv_8 | 2.45 (0.6 %) | 2.88 (0.7 %) | 3.32 (1.0 %) | 3.33 (1.0 %) | 12.36 (3.7 %) | 22.94 (7.7 %) |
| sg13g2_nand3_1 | 7.71 (2.0 %) | 9.01 (2.1 %) | 17.90 (2.7 %) | 17.93 (2.7 %) | 11.50 (3.4 %) | 60.32 (11.1 %) |
| sg13g2_a21oi_1 | 10.41 (1.7 %) | 12.19 (1.7 %) | 13.28 (2.6 %) | 13.28 (2.6 %) | 25.52 (4.9 %) | 44.65 (10.5 %) |
| sg13g2_mux2_1 | 10.15 (2.4 %) | 11.37 (2.4 %) | 11.32 (2.3 %) | 11.63 (2.3 %) | 20.74 (5.9 %) | 32.33 (8.2 %) |
| sg13g2_xor2_1 | 11.78 (1.8 %) | 13.23 (1.8 %) | 14.07 (2.8 %) | 14.07 (2.8 %) | 31.65 (6.0 %) | 48.19 (11.6 %) |
| sg13g2_nor2_2 | 4.42 (1.2 %) | 5.06 (1.2 %) | 4.92 (1.9 %) | 4.93 (1.9 %) | 14.97 (4.7 %) | 17.07 (7.4 %) |
| sg13g2_buf_1 | 11.16 (2.9 %) | 12.28 (2.9 %) | 8.56 (2.5 %) | 8.60 (2.3 %) | 20.21 (6.4 %) | 17.27 (6.0 %) |

Ageing widens the rising edges, which the stressed PMOS drive, by 10 to 18 % and leaves the falling
edges within 3 %. A second simulation stands beside the product's figure at one point:
`tests/test_montecarlo.py` runs sg13g2_nand3_1 A at fresh_1p08 in 100 decks of one sample each under
`.options seed`, sums them with NumPy, and requires the product's mean and sigma of both edges, 664.85
and 17.900 ps falling and 388.90 and 7.714 ps rising, to agree within 1e-9 of their value.

The kit's statistical file `sg13g2_moslv_stat.lib` lacks the comma between the last two arguments of
the PMOS `muew` line, `gauss(sg13g2_lv_pmos_muew_norm, 0.0235  num_sigmas)`. Under `mos_tt_stat`
that parameter stayed at its nominal 1.052 for seeds 1 to 5 while the NMOS `muew` and the PMOS
`themuo` varied, so the die-to-die sigma leaves out the PMOS mobility's spread. The local mismatch
section does not use this line. `tests/test_montecarlo.py` records what the kit does, so a change of
the kit shows.

### CI profile

`make test` runs the CI profile and `make library` the library profile, which keeps the whole scope.
You give the profile as `--profile ci` or `--profile library` to `hazewatch run` and to the checks
that judge its rows. The plan lists five narrowings in order, to be taken until CI fits 45 minutes on
two cores. Each that applies today is a fixed list in `[profile.ci]` of `hazewatch.toml`.

| Order | Narrowing of the CI profile | Setting | Saving, plan's estimate | Reason |
|---|---|---|---|---|
| 1 | Susceptibility study, its controls and the floor's repeats at aged50_1p08 alone | `susceptibility_corners` | 460 s of CPU | 1.08 V is the supply where a low-voltage team's margin is thinnest |
| 2 | LVF sigma grid at the two 1.08 V corners alone | none yet | 540 s | the same supply; the LVF grid is not built yet, and the narrowing comes with it |
| 3 | Die-to-die samples of each cell's first side state alone | `die_to_die_side_states` | 120 s, as the reloads stay | the figure stands in the report only, and no gate reads it |
| 4 | The 200-sample check's centre anchors at the 1.08 V corners alone | none yet | 290 s | the check is not built yet, and the narrowing comes with it |
| 5 | Resolution check at fresh_1p08 and aged50_1p08 alone | `resolution_corners` | 200 s | both supplies share one extraction and one step rule, and the reference runs cost 5 s a point |

No gate's scope narrows with them: every written table is still checked at its unseen points, and
every written capacitance by its second simulation. The section Performance gives the measured cost.

## Running the bench

You need these tools on PATH. `.ci/run` installs make, rsync and python3-venv with apt when they are
missing, and it fails when one of the others is missing.

| Tool | Used for |
|---|---|
| ngspice 45 | every transient and every direct check |
| OpenSTA (`sta`) | the timed-path and SDF checks and the Liberty read tests |
| Yosys with `yosys-abc` | the mapping check and its equivalence proof |
| `signoff` | extraction of the kit's layouts and the project's sign-off |
| Python 3.11 with venv | the package, in `.venv` |
| make | the two commands below |

The two commands do all the set-up, including the virtual environment with the package and its test
extras.

| Command | What it does |
|---|---|
| `make bench` | Extracts the cells with `signoff extract signoff/fresh.toml`, writes the aged netlists, characterises every corner on the committed grids of the default configuration `hazewatch.toml`, and writes `build/liberty/<corner>.lib` for fresh_1p20, fresh_1p08, aged50_1p20 and aged50_1p08 |
| `make test` | Extracts the cells, writes the aged netlists and stops at once when a committed grid's hash differs from the project's inputs, then runs the unit tests on one pytest-xdist worker a job, each test file on one worker so that its fixtures are built once, regenerates the grids of the three side states of `[grids] regenerate` and compares them with the committed files, runs the same characterisation, the own checks, the tests of the written libraries, `signoff run signoff/fresh.toml` and `signoff run signoff/aged.toml`, prints the time of each stage, the points a side state and corner and the mean ngspice cost of a point, and prints `signoff/pending` last |

`make bench JOBS=2` limits the worker count. It defaults to the number of cores. Once the virtual
environment exists, you can run each part on its own.

| Command | What it does |
|---|---|
| `make grids` | Refines every side state from its kit grid and writes `grids/<corner>.toml`, which you commit with the change that moved them |
| `.venv/bin/hazewatch grid --corner NAME` | The same for one corner's file, the option given once a corner |
| `.venv/bin/hazewatch netlists` | Runs the stress analysis, writes `build/reports/stress.txt` and the aged netlists under `build/netlists/` |
| `.venv/bin/hazewatch check grids` | Writes the aged netlists and compares every committed grid's hash with the project's inputs, with no transient run |
| `.venv/bin/hazewatch grid --regenerate` | Regenerates the side states of `[grids] regenerate` and fails when one differs from its committed grid |
| `.venv/bin/hazewatch run -j N` | Characterises on the committed grids and writes Liberty with N workers |
| `.venv/bin/hazewatch run --resolution all` | The same, with reference runs for every side state in place of the first of each cell |
| `make library` | The release build, `hazewatch run --resolution all --profile library` followed by the unseen-point and resolution gates at every corner, the capacitance check, the mapping, the pair study of every pair with the designs, the susceptibility study and the sweep check |
| `.venv/bin/hazewatch check unseen` | The unseen-point gate on the written libraries |
| `.venv/bin/hazewatch check resolution` | The resolution gate on the reference runs of the last `hazewatch run` |
| `.venv/bin/hazewatch check capacitance` | Simulates every written `rise_capacitance` and `fall_capacitance` again in a deck of its own and fails past `[capacitance] check_pct` |
| `.venv/bin/hazewatch pairs --scope ci` | The pair study on the pairs of `[pairs]`, which fails when a pair cannot be measured and prints each candidate's errors. `--scope all` takes every pair and also fails when the configured definition is not the candidate of the least worst error, and `--designs` times every design on each candidate's libraries too, after the mapping |
| `.venv/bin/hazewatch check union` | Reports the worst difference between each aged side state's netlist and its cell's union netlist, from the last `hazewatch run` |
| `.venv/bin/hazewatch check ageing` | The ageing cross-check against the `delvto` copy of the kit's PMOS |
| `.venv/bin/hazewatch check susceptibility` | Makes the repeatability floor, marks every stressed PMOS and bounds the controls, from the last `hazewatch run` |
| `.venv/bin/hazewatch check sweep` | Checks the sweep's rows, reports the largest shifts and the shifts that turn back, and writes the plot |
| `.venv/bin/hazewatch check mapping` | Maps the designs of `[mapping]` on every written library, proves each equal and writes `build/mapped/<corner>/<design>.v` |
| `.venv/bin/hazewatch check paths` | The timed-path gate on the written libraries, the mapped designs of `[paths] mapped` included, so it runs after the mapping |
| `.venv/bin/python scripts/definition_paths.py -j N` | Times every row of the timed-path gate on libraries whose pin capacitances are each definition's, prints each row and each definition's worst on the receiver class and off it, and writes `build/reports/definition_paths.txt`. It runs after the mapping and judges nothing |
| `.venv/bin/hazewatch check sdf` | Writes and reads back the SDF of every mapped design, so it runs after the mapping |
| `.venv/bin/python -m pytest tests/written` | The tests that need the written libraries and mapped designs, the planted cases of the mapping and SDF checks among them |
| `.venv/bin/hazewatch moves OLD NEW` | Compares every written delay, slew and capacitance of the libraries in folder NEW with those in folder OLD, corner by corner, prints the largest move of each kind and fails when one passes the repeatability floor of the last run or when the two differ in a cell, group or index |
| `.venv/bin/hazewatch pending` | Prints `signoff/pending` and fails if an accuracy gate stands on it |
| `make sample` | Cuts the three committed samples under `liberty/` out of a finished run |

## Sign-off

The project's sign-off is the `signoff` command, which the bench needs on PATH. `make test` runs
`signoff run signoff/fresh.toml` and `signoff run signoff/aged.toml` whole on what it has just built.
Only a last line of SIGNOFF PASS is signed off.

| Configuration | Corners | Netlist that sign-off simulates | Faults |
|---|---|---|---|
| `signoff/fresh.toml` | fresh_1p20, fresh_1p08 | the kit's layout as `signoff extract` writes it (`parasitics = "c"`) | none |
| `signoff/aged.toml` | aged50_1p20, aged50_1p08 | each cell's union netlist, `build/netlists/{corner}/{cell}.spice` | `nmos_shift`, which `hazewatch check ageing` must catch |

Each includes its locked specification, `signoff/fresh.limits.toml` or `signoff/aged.limits.toml`,
copied from the shared lock and never edited here. The aged corners set `unlike_kit`, so sign-off
compares no aged table with the kit's. The fault `tests/faults/nmos_shift.patch` makes the stress
analysis pick the NMOS in place of the PMOS. Sign-off plants it in a copy of the project and its
build and runs `.venv/bin/python -m hazewatch.cli check ageing` there, which must print
`ageing cross-check: FAIL`. The check writes the aged netlists itself, so the fault needs no build
step.

## Results

| File | Contents |
|---|---|
| `build/liberty/<corner>.lib` | The written library of one corner |
| `build/checks/unseen.csv` | Direct ngspice values at the unseen points of every table |
| `build/checks/resolution.csv` | The bench's values beside the reference runs of the resolution check |
| `grids/<corner>.toml` | The committed grid of every side state, generated by `make grids` |
| `build/checks/left_out` | Cells left out of a library because a table missed an unseen point or a grid failed past the bound, with the measured error |
| `build/reports/stages.txt` | Points, transients, simulated points, wall time and ngspice CPU of each characterisation stage, and the points a side state and corner |
| `build/reports/grid_stages.txt` | The same for the last grid generation or regeneration |
| `build/reports/capacitance.csv` | Every definition's rise and fall capacitance of each side state at each corner |
| `build/checks/capacitance.csv` | Each written capacitance beside its second simulation |
| `build/reports/pairs.csv`, `build/reports/pairs.txt` | Each pair's real figures and each candidate's, and each candidate's worst and median error |
| `build/reports/paths.txt` | Each timed path's error and each stage's OpenSTA delay beside its ngspice delay |
| `build/reports/mapping.txt` | The cells each mapping used and its proof, design by design and corner by corner |
| `build/mapped/<corner>/<design>.v` | The mapped netlists, beside the Yosys logs `<design>_map.log` and `<design>_equiv.log` |
| `build/reports/sdf.txt` | Arcs compared, COND entries and differences at the format's limit of every SDF |
| `build/sdf/<corner>/<design>.sdf` | The SDF that OpenSTA wrote |
| `build/reports/signoff_fresh.txt`, `build/reports/signoff_aged.txt` | What `signoff run signoff/fresh.toml` and `signoff run signoff/aged.toml` printed |
| `build/reports/stress.txt` | The stressed set of every side state at each shifted corner, with every PMOS gate voltage before and after the edge |
| `build/netlists/<corner>/` | The aged netlists of a shifted corner, the union netlist of each cell and, under `arcs/`, one netlist a side state |
| `build/checks/union.csv`, `build/reports/union.txt` | Each aged side state's values at the summary anchors beside its cell's union netlist, and the worst difference |
| `build/reports/ageing_shift.txt` | Aged minus fresh `cell_rise` and `cell_fall` of every default group at the cell's centre anchor, at each supply |
| `build/reports/ageing_crosscheck.txt` | The thresholds of the DC sweep, the `delvto` found and the three runs of the cross-check |
| `build/reports/sweep.csv` | Delay and slew of both output edges of every aged side state at the sweep anchors, fresh and at 10 to 50 mV |
| `build/reports/sweep.txt` | The largest shift of each cell, corner and delay at 50 mV and the shifts that are not monotonic over the steps |
| `build/plots/ageing_shift.png` | The delay shift against the threshold shift at each cell's centre anchor |
| `build/checks/susceptibility.csv`, `build/reports/susceptibility.txt` | Each stressed PMOS and each control beside the fresh tables, and the table of marks a cell and corner |
| `build/checks/floor.csv` | The three repeats of the fresh tables that make the repeatability floor |
| `build/reports/sigma.csv` | Mean, sigma and sigma over mean of every side state's delays at its centre anchor, by corner, output edge and section |
| `build/montecarlo/samples.csv` | Every sample's delays with its seed |
| `liberty/sg13g2_inv_8_fresh_1p20.lib` | A committed sample, cut by `hazewatch sample` from run BA's library with the one template its tables name |
| `liberty/sg13g2_xor2_1_fresh_1p20.lib` | A committed sample with `when` groups and a `non_unate` default group, cut from run BA's library |
| `liberty/sg13g2_inv_8_aged50_1p20.lib` | A committed sample of the aged corner at 1.20 V, cut from run BA's library |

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
| `[measure]` | `steps_per_transition`, `largest_step_ps` | 40, 50.0 | The largest step as a fraction of the shorter expected full output transition, and its ceiling |
| `[measure]` | `method`, `reltol` | trap, 1e-5 | Integration method and relative tolerance of every bench run |
| `[measure]` | `window_margin` | 1.25 | Each window over the time the output is expected to need |
| `[refinement]` | `rounds` | 3 | Refinement rounds at most |
| `[refinement]` | `share` | 0.6 | Share of the unseen gate's bound past which a check point adds a grid line |
| `[grids]` | `folder` | `grids` | Where `make grids` writes the committed grids |
| `[grids]` | `regenerate` | sg13g2_nand3_1 B to Y at fresh_1p20 and at aged50_1p20, sg13g2_a21oi_1 B1 to Y `A1&!A2` at fresh_1p08 | Side states that `make test` regenerates and compares with the committed files |
| `[unseen]` | `draws`, `seed` | 12, 4242 | Fixed-seed points drawn inside each arc's final grid, on top of one point in every grid cell |
| `[unseen]` | `error_pct`, `error_ps` | 5.0, 2.0 | Bound of the unseen-point gate, the larger of the two |
| `[resolution]` | `steps_per_transition`, `largest_step_ps`, `method`, `reltol` | 400, 5.0, gear, 1e-5 | The reference run's largest step as a fraction of the shorter of the full input ramp and the expected full output transition, its ceiling, method and tolerance |
| `[resolution]` | `share` | 0.1 | Share of the unseen bound that the bench may differ from the reference |
| `[resolution]` | `side_states` | first | `first` checks the first side state of each cell, `all` every one |
| `[resolution]` | `aged_cells` | sg13g2_inv_8, sg13g2_nand3_1 | The cells that `first` checks at a shifted corner, whose netlists differ from the fresh ones only by gate sources |
| `[ageing]` | `crosscheck_cell` | sg13g2_inv_8 | The cell of the ageing cross-check, whose every PMOS must be gated by its one input |
| `[ageing]` | `crosscheck_pct`, `crosscheck_shift_pct`, `crosscheck_fall_share` | 2.0, 5.0, 0.2 | The cross-check's bounds: the aged rising delay against the `delvto` copy's, its shift from fresh against the copy's shift, and the falling delay's move as a share of the rising delay's |
| `[ageing]` | `threshold_current_na`, `threshold_vds_v` | 100.0, 0.05 | The constant-current threshold: \|ID\| of this current times W / L at this \|VDS\| |
| `[ageing]` | `steps_mv` | 10, 20, 30, 40 | Threshold steps of the sweep and the susceptibility study below each shifted corner's `shift_mv`, which is the last step |
| `[ageing]` | `floor_margin` | 2.0 | The repeatability floor over the largest repeat difference, at least 1 |
| `[ageing]` | `device_cell`, `device_related_pin`, `device_output`, `device_when` | sg13g2_nand3_1, A, Y, B&C | The cell, arc and side state of the device check; an empty `device_when` names an arc without side pins |
| `[ageing]` | `device` | X2 | The PMOS of the device check as the extracted netlist names it. A name that is not in the netlist, or names an NMOS, stops the check with ERROR, and a device outside the arc's stressed set fails it |
| `[ageing]` | `device_shift_mv`, `device_shift_pct` | 20.0, 2.0 | The device check's shift, and its bound on the series run's rising delay shift against the copy's |
| `[profile.ci]` | `susceptibility_corners` | aged50_1p08 | Shifted corners of the susceptibility study and its floor under the `ci` profile, which `make test` takes. Each must name a shifted `[[corner]]` |
| `[profile.ci]` | `die_to_die_side_states` | first | `first` takes each cell's first side state into the die-to-die samples under the `ci` profile, `all` every one |
| `[profile.ci]` | `resolution_corners` | fresh_1p08, aged50_1p08 | Corners of the resolution check under the `ci` profile |
| `[paths]` | `designs` | `designs/seven_cells.v`, `designs/inverter_loads.v`, `designs/big_receivers.v`, `designs/inv8_fanout.v`, `designs/xor2_fanout.v`, `designs/inv8_chain.v`, `designs/xor2_chain.v` | Structural netlists of the timed paths, each a module named after its file |
| `[paths]` | `extra_slew_designs`, `extra_input_slew_ns` | `designs/inv8_fanout.v`, `designs/xor2_fanout.v`, `designs/inv8_chain.v`, `designs/xor2_chain.v`; 0.05 | Designs of `designs` that are timed again at this second input ramp |
| `[paths]` | `mapped` | the six mapping designs | Designs whose longest open path is timed on the netlist Yosys mapped at each corner |
| `[paths]` | `input_slew_ns`, `load_pf`, `error_pct` | 0.1, 0.02, 10.0 | Path input ramp, the load on every output, and the bound of every path outside the receiver class |
| `[paths]` | `receiver_class` | `cell` sg13g2_inv_8, `pin` A, `inputs` 3, `error_pct` 20.0 | The receiver class and its bound. A path on which a stage drives a net with at least `inputs` pins `pin` of `cell` is judged against `error_pct`, which must lie above the bound of the other paths and be at most twice it (section Timed paths) |
| `[paths]` | `path_count` | 200 | Paths tried for each input edge of a mapped design, longest first, before the check fails, each edge sequence of a chain of pins a path |
| `[paths]` | `search_propagations` | 1000000 | Solver propagations that one search for side levels may take before the check fails |
| `[capacitance]` | `definition` | mean | The definition of every written `rise_capacitance` and `fall_capacitance`: swing, half, switch or mean (section Input capacitance) |
| `[capacitance]` | `check_pct` | 0.5 | Bound of the capacitance check, each written figure against its second simulation |
| `[pairs]` | `receiver_loads_pf` | 0.003, 0.02 | The loads on each receiver's output in the pair study, taken in turn |
| `[pairs]` | `ci_drivers`, `ci_receivers` | sg13g2_a21oi_1 A1 and B1, sg13g2_nand3_1 A and sg13g2_nor2_2 A into sg13g2_inv_8 A | The pairs that `make test` measures. `make library` measures every cell into every input pin |
| `[montecarlo]` | `samples` | 100 | Samples of the local mismatch and of the die-to-die draw, at most `seed_step` |
| `[montecarlo]` | `seed_step` | 1000 | Sample k of the cell with index c uses the seed `seed_step` × (c + 1) + k |
| `[montecarlo]` | `die_to_die_corner` | fresh_1p20 | The fresh corner of the die-to-die samples |
| `[mapping]` | `designs` | `designs/adder4.v`, `mux4.v`, `parity8.v`, `decoder3.v`, `satadd8.v`, `compare12.v` | Behavioural designs that Yosys maps, each a module named after its file |
| `[sdf]` | `input_slew_rise_ns`, `input_slew_fall_ns`, `load_pf` | 0.08, 0.06, 0.02 | Input ramps of the SDF designs, which must differ, and the load on every output |
| `[[corner]]` | `name`, `process`, `vdd`, `temp` | fresh_1p20, fresh_1p08, aged50_1p20, aged50_1p08 | Corners to characterise |
| `[[corner]]` | `shift_mv` | 0, and 50 at the aged corners | The PMOS threshold shift of a shifted corner, at least 0 |

## Accuracy

Six gates guard every written library, and CI fails when one misses on any row. The timed-path gate
has two bounds, one for the receiver class and one for every other path, and CI fails on a row past
its own (section Timed paths).

| Gate | Compares | Bound |
|---|---|---|
| Unseen points | The written table's bilinear value at one point in every final grid cell, a third along its slew interval and two thirds along its load interval, and at 12 fixed-seed draws of each arc, against a direct ngspice run. None of these points is a grid point or a point that the run measured. Each `when` group and the default group are compared. | 5 % or 2 ps, the larger |
| Resolution | The bench's delay and slew at the four corners and the centre anchor of the kit grid and at its second slew on the heaviest load, against a reference run whose largest step is a four-hundredth of the shorter of the full input ramp and the expected full output transition, at most 5 ps, with gear integration and `reltol=1e-5` | 0.1 of the unseen bound |
| Timed paths | OpenSTA on each design of `[paths] designs`, those of `extra_slew_designs` also at the second input ramp, and on the longest open path of each mapped design of `[paths] mapped` for each input edge with its other inputs held, with each written library, against ngspice on the same extracted netlists with the same input ramp and load, for a rising and a falling input | 20 % on the receiver class, a path on which a stage drives a net with at least four sg13g2_inv_8 A inputs, and 10 % on every other path |
| Mapping | Yosys maps each design of `[mapping]` with each written library, with no error and no warning about the library, onto written cells only, and the netlist proves equal to its source | pass or fail |
| SDF | The SDF that OpenSTA writes from each mapped design reads back, on a fresh start and with no warning, to each arc's delay before the SDF, and every `when` group reads back from its own COND entry | the SDF's rounding |
| Kit median | `signoff run signoff/fresh.toml`, its reference check at fresh_1p20 | the locked limit |

The figures below come from one run, named run T here: `.ci/run` on a clean clone of commit 3060425,
on two cores (`taskset -c 0,1`) with an empty HOME, on 2026-12-23, measuring on the committed grids.
Sign-off gave a kit median of 3.12 % over 12028 entries at fresh_1p20 and named sg13g2_inv_8 as
furthest at 8.69 %. The figure of each cell below is the median of its own rows in the reference
table that sign-off wrote in the same run, `build/signoff/fresh/models/reference.fresh_1p20.csv`,
which reproduces both of sign-off's figures. The kit ships no tables at 1.08 V, so sign-off compares
nothing there. The resolution check in CI covers the first side state of each cell. The last column
covers every side state, from run U, a development run of `hazewatch run -j 6 --resolution all` on
six cores of this machine on the sources of the same commit, whose libraries are byte-identical to
run T's.

| Cell | Kit median at fresh_1p20 | Worst unseen point, fresh_1p20 (share of bound) | Worst unseen point, fresh_1p08 (share of bound) | Worst resolution difference, first side state, both corners (run T) | The same, every side state (run U) |
|---|---|---|---|---|---|
| sg13g2_inv_8 | 8.69 % | +5.28 %, +1.20 ps, `rise_transition` at (0.0316 ns, 0.032033 pF) (0.60) | +6.49 %, +1.30 ps, `rise_transition` at (0.0316 ns, 0.020396 pF) (0.65) | 0.053 | 0.053 |
| sg13g2_nand3_1 | 4.03 % | −2.90 %, −4.89 ps, `cell_rise` A to Y at (1.6778 ns, 0.002867 pF) (0.58) | +1.97 %, +2.60 ps, `rise_transition` C to Y at (0.2258 ns, 0.019667 pF) (0.39) | 0.014 | 0.015 |
| sg13g2_a21oi_1 | 4.53 % | −2.89 %, −4.97 ps, `cell_fall` B1 to Y at (1.6778 ns, 0.002867 pF) (0.58) | −2.69 %, −6.64 ps, `cell_fall` B1 to Y at (1.6778 ns, 0.002867 pF) (0.54) | 0.031 | 0.050 |
| sg13g2_mux2_1 | 1.70 % | −2.40 %, −1.80 ps, `rise_transition` A0 to X at (1.6778 ns, 0.004733 pF) (0.48) | −2.08 %, −1.63 ps, `fall_transition` S to X at (1.6778 ns, 0.004733 pF) (0.42) | 0.013 | 0.014 |
| sg13g2_xor2_1 | 2.57 % | +2.95 %, +1.57 ps, `rise_transition` B to X at (0.1224 ns, 0.002867 pF) (0.59) | +2.59 %, +1.60 ps, `rise_transition` B to X at (0.1224 ns, 0.002867 pF) (0.52) | 0.010 | 0.026 |
| sg13g2_nor2_2 | 5.20 % | −2.22 %, −9.78 ps, `cell_fall` A to Y at (0.8482 ns, 0.0936 pF) (0.44) | +2.13 %, +2.67 ps, `fall_transition` A to Y at (0.2258 ns, 0.0562 pF) (0.43) | 0.033 | 0.033 |
| sg13g2_buf_1 | 1.41 % | −2.02 %, −3.23 ps, `cell_fall` A to X at (0.4332 ns, 0.004733 pF) (0.40) | −2.01 %, −4.03 ps, `cell_fall` A to X at (0.4332 ns, 0.004733 pF) (0.40) | 0.010 | 0.010 |

The unseen-point gate made between 304 and 3036 comparisons a cell and corner. The worst share is
0.65 of the bound, sg13g2_inv_8 `rise_transition` at 1.08 V. The worst resolution difference over
every side state is sg13g2_inv_8 `cell_fall` at the sixth point, 0.0966 ns and 2.4 pF, at 1.08 V,
−2.291 ps or 0.053 of the bound. No point of run T needed a second try, the inner-node check
included.

The committed grids are the ones that commit 2708444's run refined, line for line, and no written
value of run U moved by more than 0.1 of the unseen bound against the libraries that 2708444 writes,
over all 12028 values at 1.20 V and 12176 at 1.08 V. The largest move is 0.050 of the bound,
sg13g2_inv_8 `cell_fall` at 0.0966 ns and 2.4 pF at 1.08 V, 0.86985 ns before and 0.86765 ns now,
the point where the old step was furthest from the reference. The paths of the mapped designs moved
by 0.03 % at most.

In runs M and P the unseen points also held the check points of every cell that no refinement round
checked, and their worst was the default group of sg13g2_xor2_1 B to X at 1.08 V, 0.96 of the bound
at (0.1353 ns, 0.0024 pF), where its two side states cross. Those points now belong to `make grids`,
whose closing checks test each side state's own tables and not the default group. The default groups
are still compared at every unseen point and draw, but a kink where two states cross at an edge
midpoint is no longer simulated in every run.

### Timed paths

Seven designs under `designs/` hold the timed paths.

| Design | Path |
|---|---|
| `seven_cells.v` | All seven cells, 13 stages with each side input tied to sensitise its stage, both states of the non-unate sg13g2_xor2_1 and one of sg13g2_mux2_1 S |
| `inverter_loads.v` | The six-stage path of the first slice, where sg13g2_nand3_1 drives the large pin of sg13g2_inv_8 twice |
| `big_receivers.v` | Eight stages where sg13g2_a21oi_1 (from A1 and from B1), sg13g2_nand3_1 and sg13g2_nor2_2 each drive sg13g2_inv_8, two of them into two inv_8 inputs |
| `inv8_fanout.v` | One sg13g2_inv_8 stage whose output port also drives eight inv_8 inputs |
| `xor2_fanout.v` | One sg13g2_xor2_1 stage with B low, whose output port also drives four inv_8 inputs |
| `inv8_chain.v` | Four sg13g2_inv_8 stages, each output net driving the next stage and seven more inv_8 inputs, and the output port eight |
| `xor2_chain.v` | sg13g2_inv_8, then sg13g2_xor2_1 A with B low, whose net drives the next stage and eleven more inv_8 inputs, then two inv_8 stages |

A chain may carry load instances, cells whose inputs hang on path nets, the output port's net among
them, and whose outputs drive nothing. The two fanout designs end on their receivers' net, so no
stage after the driver offsets its error. The two chains put inv_8 stages behind such nets. `[paths]
extra_input_slew_ns` times these four designs again at 0.05 ns. With its side pins tied, OpenSTA
takes the `when` group whose condition holds, not the default group. The check prints each stage's
OpenSTA delay beside its 50 % to 50 % delay in the ngspice run and writes the breakdown to
`build/reports/paths.txt`. The stages of a path add up to its ngspice delay.

The check judges each input edge against the bound of its path's class and fails on any edge past
it.

| Class | Paths | Bound |
|---|---|---|
| Receiver class, `[paths] receiver_class` | A stage of the path drives a net with at least four sg13g2_inv_8 A inputs | 20 % |
| Every other path | | 10 % |

Each line of the report gives its edge's bound and the net of the path with the most inv_8 A inputs.
The input port's net does not count, since an ideal ramp drives it in OpenSTA and in ngspice. The
two input edges of a mapped design may take different paths and so fall in different classes.

The error of every timed path, OpenSTA against ngspice, in run BQ. Run BQ is `hazewatch check
mapping` and `hazewatch check paths -j 8` with the code of commit 45baf24 on the libraries of run BP,
`make bench` on the characterisation code of commit 8a6320e in a fresh build on eight cores. The
designs are timed at 0.1 ns unless the row says 0.05 ns, and the mapped designs are described in the
next section.
inv8_fanout, xor2_fanout, inv8_chain and xor2_chain are in the receiver class. No other path of run
BQ is, and no path of it has a net with three inv_8 A inputs.

| Design | Input edge | fresh_1p20 | fresh_1p08 | aged50_1p20 | aged50_1p08 |
|---|---|---|---|---|---|
| seven_cells | rise | −0.48 % | −1.07 % | −0.64 % | −1.14 % |
| seven_cells | fall | −3.07 % | −3.75 % | −3.14 % | −3.88 % |
| inverter_loads | rise | −0.70 % | −0.88 % | −0.54 % | −0.79 % |
| inverter_loads | fall | −3.23 % | −3.37 % | −2.73 % | −2.79 % |
| big_receivers | rise | −5.55 % | −5.35 % | −4.65 % | −4.47 % |
| big_receivers | fall | −6.94 % | −6.62 % | −7.41 % | −7.07 % |
| inv8_fanout | rise | +7.57 % | +8.96 % | +8.40 % | +9.71 % |
| inv8_fanout | fall | +8.48 % | +9.94 % | +8.28 % | +10.10 % |
| inv8_fanout, 0.05 ns | rise | +10.03 % | +11.49 % | +11.10 % | +12.49 % |
| inv8_fanout, 0.05 ns | fall | +10.71 % | +12.27 % | +10.38 % | +12.33 % |
| xor2_fanout | rise | +1.32 % | +4.68 % | −11.70 % | −8.46 % |
| xor2_fanout | fall | +3.77 % | +5.10 % | +6.80 % | +7.77 % |
| xor2_fanout, 0.05 ns | rise | +1.36 % | +4.85 % | −11.98 % | −8.64 % |
| xor2_fanout, 0.05 ns | fall | +3.91 % | +5.29 % | +7.15 % | +8.13 % |
| inv8_chain | rise | −13.78 % | −14.72 % | −13.70 % | −14.44 % |
| inv8_chain | fall | −16.11 % | −17.03 % | −15.93 % | −16.73 % |
| inv8_chain, 0.05 ns | rise | −14.90 % | −15.53 % | −14.77 % | −15.19 % |
| inv8_chain, 0.05 ns | fall | −17.17 % | −17.82 % | −16.84 % | −17.44 % |
| xor2_chain | rise | −12.00 % | −11.85 % | −8.88 % | −8.18 % |
| xor2_chain | fall | −16.26 % | −16.29 % | −17.71 % | −17.87 % |
| xor2_chain, 0.05 ns | rise | −12.19 % | −12.05 % | −9.03 % | −8.34 % |
| xor2_chain, 0.05 ns | fall | −16.38 % | −16.40 % | −17.85 % | −18.00 % |
| adder4, mapped | rise | +1.07 % | +0.14 % | +1.03 % | +0.09 % |
| adder4, mapped | fall | +2.54 % | +1.87 % | +2.68 % | +2.14 % |
| mux4, mapped | rise | +0.02 % | −0.06 % | +0.02 % | −0.04 % |
| mux4, mapped | fall | +0.09 % | +0.01 % | +0.10 % | +0.02 % |
| parity8, mapped | rise | −1.68 % | −2.47 % | −1.32 % | −2.95 % |
| parity8, mapped | fall | −1.44 % | −2.31 % | −1.11 % | −2.89 % |
| decoder3, mapped | rise | +0.09 % | +0.09 % | +0.11 % | +0.10 % |
| decoder3, mapped | fall | +0.53 % | +0.28 % | +0.57 % | +0.31 % |
| satadd8, mapped | rise | −5.23 % | −6.28 % | −5.65 % | −6.67 % |
| satadd8, mapped | fall | +0.46 % | −0.39 % | +0.58 % | −0.15 % |
| compare12, mapped | rise | −1.57 % | −1.91 % | −1.74 % | −2.01 % |
| compare12, mapped | fall | −1.86 % | −2.20 % | −2.00 % | −2.30 % |

Every row lies within its bound. The receiver class reads from −18.00 % (xor2_chain at aged50_1p08
and 0.05 ns) to +12.49 % (inv8_fanout at aged50_1p08 and 0.05 ns), and every other path within
7.41 % (big_receivers at aged50_1p20).

#### Why the receiver class has a bound of its own

A path of the class misses 10 % whichever definition writes the pin capacitances. Run BR is
`scripts/definition_paths.py -j 8` with the code of commit 45baf24 on run BP's libraries. It timed
every row of the gate at the four corners with every pin's `rise_capacitance` and `fall_capacitance`
set to each definition's figures (section Input capacitance), written by the pair study's own
candidate-library code. Its `mean` rows equal run BQ's to the printed digit.

| Definition | Worst on the receiver class | Worst on every other path |
|---|---|---|
| `swing` | 24.21 %, inv8_fanout at aged50_1p08 and 0.05 ns | 9.51 %, adder4 mapped at aged50_1p20 |
| `half` | 30.40 %, xor2_chain at aged50_1p08 and 0.05 ns | 18.31 %, big_receivers at aged50_1p20 |
| `switch` | 18.63 %, xor2_chain at aged50_1p08 and 0.05 ns | 7.93 %, big_receivers at aged50_1p20 |
| `mean`, written | 18.00 %, xor2_chain at aged50_1p08 and 0.05 ns | 7.41 %, big_receivers at aged50_1p20 |

One NLDM capacitance for each pin and edge has to give both the driver's 50 % delay into the inv_8
inputs and the slew that the net passes on, and on these nets the two ask for different figures. In
inv8_fanout the strong driver's output crosses 50 % before the receivers draw most of their Miller
charge, so the figure must fall towards the charge to the driver's 50 % point. In xor2_fanout the
aged sg13g2_xor2_1 pulls its output up so weakly that it stalls at 0.57 to 0.63 V, at the receivers'
own threshold, while their outputs fall, and its 50 % point waits for their Miller charge, so the
figure must rise. (The stall was read from the waveform of the gate's own deck at aged50_1p20 and
0.05 ns.)
In the chains the Miller charge, drawn late in the edge, drags the tail of the net, so the slew the
driver passes on is slower than its table gives. The inv_8 stage after it reads its table at too
fast a slew, and a straight ramp also switches it sooner than a tailed waveform of the same 20 to
80 % time. In run BQ's inv8_chain at fresh_1p20 with a falling 0.05 ns input the first stage reads
+9.44 ps and the three after it −31.49, −20.63 and −33.70 ps. With `swing` the chains read −6.34 to
+3.72 % while inv8_fanout reads up to +24.21 %. In the OpenSTA source read here its two CCS
calculators, `ccs_ceff` and `prima`, hold a receiver pin's capacitance constant through an edge as
the NLDM ones do, so CCS driver tables would meet the same conflict.

The class takes twice the 10 % bound, the widest the specification allows, and `mean` keeps every
row of it within that by 2.00 points at the least. Four inputs is the least count that run BQ
measures past 10 %, xor2_fanout's four inv_8 inputs at −11.98 %. The two-input nets of
big_receivers read within 7.41 %, so a path whose nets carry at most three inv_8 inputs keeps 10 %.
10 % over the class stays an unmet figure in `signoff/pending`.

On nets that carry one or two inv_8 inputs, a driver into sg13g2_inv_8 reads slow and the inv_8
stage after it reads fast, and the two nearly cancel. In inverter_loads at fresh_1p20 with a rising
input, sg13g2_nand3_1 into inv_8 A reads +8.77 ps and +13.32 ps, and the inv_8 stages after them
−7.16 ps and −12.68 ps. A large inverter driven by a real driver's waveform, whose tail the Miller
charge slows, is slower than its table gives for a straight ramp of the same 20 to 80 % time. A
one-off probe on the extracted netlists drove the real inv_8 pin from sg13g2_nand3_1 at 1.20 V, with
a 0.1 ns input and 5 fF on the inv_8 output, and found the ideal capacitor that gives the same
driver figure. The driver's 50 % delay matched at 17.9 fF on its falling output and 17.0 fF on its
rising one, and its 20 to 80 % slew at 28.2 and 30.0 fF. A lumped capacitance that gives the
driver's delay makes the slew it passes on too fast, and the reverse.

### Timed paths of the mapped designs

The timed-path gate also times each design of `[paths] mapped` on the netlist that Yosys mapped at
each corner, once for a rising and once for a falling input. For each input edge the bench ranks the
chains of pins of OpenSTA's timing graph from its arc delays, longest first, each chain once however
its non-unate arcs turn, and checks that the first matches the longest path that OpenSTA reports. A
chain through sg13g2_xor2_1 or sg13g2_mux2_1 S holds one of OpenSTA's paths for each edge sequence
its arcs allow. The bench tries these paths longest first, up to `[paths] path_count` of them, and
times the first whose edges side levels give.

Side levels come from a satisfiability search over the mapped netlist (`hazewatch/sensitize.py`).
Two copies of the logic share every input but the path's start, which is low in one and high in the
other, and every net of the path must differ between them. A third copy takes the start as unknown,
each cell giving a known level only where every level of its unknown pins gives the same output, and
every side pin of every cell on the path must be known there. A side pin then holds one level in both
copies at a level that lets the on-path pin through, and that is any level for the pins of
sg13g2_xor2_1 and the data pins of sg13g2_mux2_1. This is stricter than asking for equal levels in the
two copies alone: a side pin that equals in both copies only because the start reconverges onto it is
refused, since neither OpenSTA's constants nor the bench's simulation can hold it. The bench then
simulates the levels found with the start low, high and unknown, and a level the solver gave that does
not open the path stops the check. For an edge sequence the search also holds every path net before
the input edge at the level its own edge starts from. The search stops after `[paths]
search_propagations` of the solver's propagations, and a search that reaches that bound fails the
check.

A chain that no levels open is false for that edge, and it counts once, since no edge sequence of it
opens. The report names it with its stages and the side pins that lie in the fan-out of its start,
where the start reconverges. An edge sequence that no levels give is false too, and the next longest
path is tried. When none of the paths tried opens, the check fails. ngspice holds the other inputs
with DC sources at the rails, and OpenSTA times a copy of the netlist with them tied to `1'b0` and
`1'b1`, so that the `when` group it takes is the state that ngspice simulates. OpenSTA is held to the
path by each stage's entry pin and output pin, so that another route between the same outputs on the
same edges cannot stand in for it. Every output carries the 0.02 pF load. ngspice runs only the input
edges that chose a path, so a path that both edges chose runs once.

Each input edge's transient lasts three input ramps and 0.25 ns a stage. A run whose output has not
crossed by then runs again with twice the window, at most `[measure] retries` times, as a table point
does, and then fails.

| Design | What it is |
|---|---|
| `satadd8.v` | 8-bit unsigned saturating adder with carry in, 17 inputs. The sum's carry out forces every output high, so its longest paths run through the carry out and meet the sum bits again at the outputs |
| `compare12.v` | 12-bit magnitude comparator with greater-than and equal outputs, 24 inputs |

OpenSTA needs the tied copy. With the same inputs held by `set_case_analysis`, it still passes the
slews of the held pins' arcs on to the cell outputs. On a development mapping of a 4-bit adder at
1.20 V, the rising path read 6.4 % slow that way and 1.2 % fast with the inputs tied. A stage whose
`when` group holds takes its delay from that group, but OpenSTA passes on, for each output edge, the
slowest slew over every arc of every group of the pin pair, each at its own input edge's slew. The
hand walk that checks OpenSTA carries both slews of every net and does the same
(`tests/written/test_mapped_path.py`). OpenSTA also merges the slew of a held side pin whose net the
start reaches by another route, since its constants do not stop slews. The hand walk does not follow
that, so on such a stage the test only asks OpenSTA's slew to be at least the hand's. On compare12
the last stage reads 0.1871 ns in OpenSTA against 0.1806 ns from its own arc at fresh_1p20, and
0.1204 against 0.1198 ns at an inner stage at aged50_1p20. Every path delay of the hand walk agrees
with OpenSTA's within 0.5 %. The same test compares the ranking of compare12 at fresh_1p20 with
OpenSTA's listing of every edge variant of every path, which OpenSTA's own unique-path listing
could not give, since with a path count it leaves out longer chains.

The mapped paths of run BA. A false chain is one that no levels open on any edges. A false edge
sequence belongs to a chain that opens, but not on the edges of that OpenSTA path.

| Design | Input edge | Corners | Path | Stages | False chains | False edge sequences | Other inputs held at |
|---|---|---|---|---|---|---|---|
| adder4 | rise | fresh_1p20 | cin to s3 | 8 | 0 | 52 | a0=0 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=0 |
| adder4 | rise | fresh_1p08 | cin to s3 | 8 | 0 | 53 | a0=0 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=0 |
| adder4 | rise | aged50_1p20 | cin to s3 | 8 | 3 | 67 | a0=0 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=0 |
| adder4 | rise | aged50_1p08 | cin to s3 | 8 | 6 | 68 | a0=0 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=0 |
| adder4 | fall | all four | a0 to cout | 9 | 0 | 0 | a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 cin=0 |
| mux4 | rise | all four | s0 to y | 2 | 0 | 0 | d0=1 d1=1 d2=1 d3=0 s1=1 |
| mux4 | fall | all four | s0 to y | 2 | 0 | 0 | d0=1 d1=1 d2=0 d3=1 s1=1 |
| parity8 | rise | all but aged50_1p08 | d3 to p | 3 | 0 | 0 | d0=0 d1=0 d2=0 d4=0 d5=0 d6=0 d7=0 |
| parity8 | rise | aged50_1p08 | d5 to p | 3 | 0 | 0 | d0=0 d1=0 d2=0 d3=0 d4=0 d6=0 d7=0 |
| parity8 | fall | all but aged50_1p08 | d3 to p | 3 | 0 | 0 | d0=0 d1=0 d2=1 d4=0 d5=0 d6=0 d7=0 |
| parity8 | fall | aged50_1p08 | d5 to p | 3 | 0 | 0 | d0=0 d1=0 d2=0 d3=0 d4=1 d6=0 d7=0 |
| decoder3 | rise | all four | a0 to y1 | 1 | 0 | 0 | a1=0 a2=0 |
| decoder3 | fall | all four | a0 to y0 | 2 | 0 | 0 | a1=0 a2=0 |
| satadd8 | rise | fresh_1p20, fresh_1p08 | b0 to y6 | 13 | 67 | 8 | a0=0 a1=1 a2=1 a3=1 a4=1 a5=0 a6=1 a7=0 b1=0 b2=0 b3=0 b4=0 b5=1 b6=0 b7=0 cin=1 |
| satadd8 | rise | aged50_1p20, aged50_1p08 | b0 to y6 | 13 | 67 | 10 | a0=0 a1=1 a2=1 a3=1 a4=1 a5=0 a6=1 a7=0 b1=0 b2=0 b3=0 b4=0 b5=1 b6=0 b7=0 cin=1 |
| satadd8 | fall | all four | a0 to y7 | 13 | 49 | 0 | a1=1 a2=1 a3=1 a4=1 a5=0 a6=1 a7=0 b0=0 b1=0 b2=0 b3=0 b4=0 b5=1 b6=0 b7=0 cin=1 |
| compare12 | rise | all four | a9 to gt | 8 | 2 | 0 | a0=0 a1=0 a2=1 a3=0 a4=0 a5=0 a6=1 a7=0 a8=0 a10=0 a11=0 b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0 b8=0 b9=1 b10=0 b11=0 |
| compare12 | fall | all four | b9 to gt | 9 | 1 | 0 | a0=0 a1=0 a2=1 a3=0 a4=0 a5=0 a6=1 a7=0 a8=0 a9=0 a10=0 a11=0 b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0 b8=0 b10=0 b11=0 |

On satadd8 most chains into y0 to y6 are false: the carry out and the sum bit both follow the carry
chain, so the sum bit at each output's nand3_1 switches with the start. With a falling input the 49
false chains run from a0, b0, cin, a1 and b1, and the path timed is a0 to y7 through the sum bit,
with a7 and b7 low so that the carry out holds low. With a rising input the search also passes over
the slower edge sequences of chains that do open, and times b0 to y6. On compare12 the longest
chains start at b11 or a11 and are false, as those bits also reach side pins of the path's
sg13g2_nand3_1 and of its last sg13g2_a21oi_1. On parity8 the falling input takes the data bit below
the start high, d2 or d4, so that every xor2_1 on the path rises, which is OpenSTA's longest edge
sequence of that chain. An edge sequence is tried only after every longer path, so the adder's
rising path is cin to s3 through 8 stages, which OpenSTA ranks above the first edge sequence into
cout that levels open. `build/reports/paths.txt` holds every false chain and edge sequence with its
reason, and each path before the other inputs are tied. The section Timed paths gives each mapped
path's error.

### Mapping

`hazewatch check mapping` runs `yosys/map.tcl` on each design and written library: `read_liberty
-lib`, `synth -flatten -noabc`, `dfflibmap -liberty`, `abc -liberty`, then `opt_clean -purge`,
`insbuf` with sg13g2_buf_1 in place of an `assign`, and `splitnets -ports`, so the netlist has
scalar ports and named pins only. The mapping passes when Yosys exits cleanly, its log holds no error
and no warning other than ABC's "The network is combinational", which its `scorr` step prints for a
design without latches, and every instance is a cell of the written library. `yosys/equiv.tcl` then
builds a miter of the source and the mapped netlist and proves it with `sat -prove`. Each cell takes
its logic from the kit's own Liberty `function`, not from the written one, so a wrong `function` in a
written library fails the proof. A proof that times out or gives no verdict fails.

ABC cannot read a library whose table indices differ in size from their template. It stops on an
assertion in its Liberty reader, so the writer gives one template for each table shape.

Run P's mappings, the same at fresh_1p20 and fresh_1p08, each proven:

| Design | What it is | Cells used |
|---|---|---|
| `adder4.v` | 4-bit ripple adder with carry in and out | 4 sg13g2_a21oi_1, 6 sg13g2_inv_8, 4 sg13g2_nor2_2, 8 sg13g2_xor2_1 |
| `mux4.v` | 4-to-1 multiplexer | 3 sg13g2_mux2_1 |
| `parity8.v` | 8-input parity tree | 7 sg13g2_xor2_1 |
| `decoder3.v` | 3-to-8 decoder with active-low outputs | 3 sg13g2_inv_8, 8 sg13g2_nand3_1 |

Run AJ mapped the two designs of the path search the same at all four corners, each proven:

| Design | What it is | Cells used |
|---|---|---|
| `satadd8.v` | 8-bit unsigned saturating adder with carry in | 8 sg13g2_a21oi_1, 15 sg13g2_inv_8, 8 sg13g2_nand3_1, 10 sg13g2_nor2_2, 19 sg13g2_xor2_1 |
| `compare12.v` | 12-bit magnitude comparator | 12 sg13g2_a21oi_1, 23 sg13g2_inv_8, 7 sg13g2_nand3_1, 22 sg13g2_nor2_2, 4 sg13g2_xor2_1 |

`dfflibmap` ran on every design and mapped nothing, as neither the libraries nor the designs hold a
flip-flop. No design maps onto sg13g2_buf_1.

### SDF

`hazewatch check sdf` reads each written library and mapped design into OpenSTA, drives every input
with a 0.08 ns rising and 0.06 ns falling ramp, loads every output with 0.02 pF, reports the delay of
every arc of every instance, and writes the SDF with `write_sdf -digits 4`. A fresh OpenSTA reads the
same design and the SDF and reports the arcs again. No command prints one line an arc with its
annotation flag, so `sta/sdf_design.tcl` walks the timing graph with the calls `report_edges` makes.

An IOPATH holds one value for each output edge. The check takes the arc whose delay before the SDF
lies nearest the annotated value as the one the writer kept, and it must lie within the SDF's
rounding of 0.05 ps, plus two units of the report's last digit. The other input edge of a non-unate
default group shares the value, and the check lists its difference as the format's limit. Nearest
value alone cannot tell a delay moved onto the other edge's value from the writer's choice, so every
instance of a cell must keep the same input edge for each pin pair, output edge and bound, over all
designs and corners. Every `when` group must have its own COND entry that reads back exactly, and an
IOPATH that matches no arc fails. The designs must drive at least one sg13g2_xor2_1 input and one
sg13g2_mux2_1 S pin with rise and fall slews at least 1 ps apart.

| Design | Arcs compared | COND entries | Arcs at the format's limit | Largest difference, fresh_1p20 | Largest difference, fresh_1p08 |
|---|---|---|---|---|---|
| adder4 | 204 | 44 | 32 | −17.15 ps | −22.78 ps |
| mux4 | 60 | 18 | 6 | +8.30 ps | +9.28 ps |
| parity8 | 112 | 28 | 28 | −12.23 ps | −15.69 ps |
| decoder3 | 54 | 0 | 0 | none | none |

The counts are those of each corner in run P, and run T gave the same counts with each largest
difference within 0.05 ps of these. The largest differences are on the min delays, on
sg13g2_xor2_1 B or A rising to X rising and on sg13g2_mux2_1 S falling to X falling. On the max
delays the largest is −13.86 ps, adder4's xor2_1 B rising to X rising at 1.08 V.

### Aged corners

The figures of this section come from run X: `.ci/run` on a clean clone of commit 0db2241, on two
cores (`taskset -c 0,1`) with an empty HOME, on 2026-12-23, measuring every corner on the committed
grids. `build/reports/ageing_shift.txt` gives the aged minus fresh delay of every default group at
the cell's centre anchor (0.3294 ns and its fourth kit load, 0.5184 pF for sg13g2_inv_8 and
0.0648 pF for the others). The rising output slows by 6 to 15 %, more at 1.08 V. A falling output
moves by less than 0.5 ps in every cell but sg13g2_mux2_1 and sg13g2_buf_1, whose two stages put an
aged pull-up in the path of each output edge.

| Cell | Arc | Rise at 1.20 V | Fall at 1.20 V | Rise at 1.08 V | Fall at 1.08 V |
|---|---|---|---|---|---|
| sg13g2_inv_8 | A to Y | +29.96 ps (+9.07 %) | −0.11 ps (−0.04 %) | +42.30 ps (+11.11 %) | +0.01 ps (0.00 %) |
| sg13g2_nand3_1 | A to Y | +30.76 ps (+9.13 %) | −0.15 ps (−0.03 %) | +43.50 ps (+11.18 %) | +0.13 ps (+0.02 %) |
| sg13g2_nand3_1 | B to Y | +31.12 ps (+9.16 %) | 0.00 ps (0.00 %) | +44.05 ps (+11.22 %) | +0.15 ps (+0.02 %) |
| sg13g2_nand3_1 | C to Y | +31.44 ps (+9.19 %) | +0.01 ps (0.00 %) | +44.52 ps (+11.26 %) | +0.11 ps (+0.02 %) |
| sg13g2_a21oi_1 | A1 to Y | +62.19 ps (+12.20 %) | −0.38 ps (−0.09 %) | +90.86 ps (+14.68 %) | −0.43 ps (−0.08 %) |
| sg13g2_a21oi_1 | A2 to Y | +63.01 ps (+12.21 %) | −0.30 ps (−0.07 %) | +92.05 ps (+14.69 %) | −0.41 ps (−0.08 %) |
| sg13g2_a21oi_1 | B1 to Y | +58.84 ps (+11.25 %) | −0.11 ps (−0.04 %) | +87.58 ps (+13.98 %) | −0.02 ps (0.00 %) |
| sg13g2_mux2_1 | A0 to X | +22.11 ps (+6.19 %) | +22.43 ps (+6.24 %) | +35.29 ps (+8.09 %) | +27.46 ps (+6.30 %) |
| sg13g2_mux2_1 | A1 to X | +23.46 ps (+6.51 %) | +23.68 ps (+6.46 %) | +37.09 ps (+8.42 %) | +29.32 ps (+6.62 %) |
| sg13g2_mux2_1 | S to X | +43.81 ps (+11.25 %) | +11.95 ps (+3.06 %) | +60.08 ps (+12.48 %) | +20.09 ps (+4.14 %) |
| sg13g2_xor2_1 | A to X | +49.27 ps (+9.20 %) | −0.34 ps (−0.08 %) | +77.83 ps (+11.77 %) | −0.47 ps (−0.09 %) |
| sg13g2_xor2_1 | B to X | +49.78 ps (+9.43 %) | −0.42 ps (−0.10 %) | +78.74 ps (+12.04 %) | −0.50 ps (−0.10 %) |
| sg13g2_nor2_2 | A to Y | +38.26 ps (+12.05 %) | −0.38 ps (−0.17 %) | +53.72 ps (+14.11 %) | −0.25 ps (−0.10 %) |
| sg13g2_nor2_2 | B to Y | +34.02 ps (+10.37 %) | −0.23 ps (−0.10 %) | +49.18 ps (+12.79 %) | −0.03 ps (−0.01 %) |
| sg13g2_buf_1 | A to X | +21.48 ps (+6.84 %) | +20.31 ps (+7.22 %) | +34.95 ps (+9.04 %) | +24.14 ps (+6.95 %) |

The own gates of the aged corners in run X. No cell was left out, and no point needed a second try.
Sign-off compares no aged table with the kit's, so there is no kit median.

| Cell | Worst unseen point, aged50_1p20 (share of bound) | Worst unseen point, aged50_1p08 (share of bound) | Worst resolution difference, both aged corners |
|---|---|---|---|
| sg13g2_inv_8 | +4.85 %, +1.18 ps, `rise_transition` at (0.0316 ns, 0.032033 pF) (0.59) | −3.17 %, −2.86 ps, `cell_fall` at (0.4332 ns, 0.008758 pF) (0.63) | 0.051, `cell_fall` at (0.0966 ns, 2.4 pF), 1.08 V |
| sg13g2_nand3_1 | −2.13 %, −5.66 ps, `cell_rise` C to Y at (0.4332 ns, 0.019667 pF) (0.43) | +2.12 %, +2.95 ps, `rise_transition` B to Y at (0.2258 ns, 0.019667 pF) (0.42) | 0.014, `rise_transition` at (0.3294 ns, 0.0648 pF), 1.20 V |
| sg13g2_a21oi_1 | −2.99 %, −2.96 ps, `cell_fall` B1 to Y at (0.4332 ns, 0.002867 pF) (0.60) | −3.21 %, −5.64 ps, `cell_fall` B1 to Y at (0.8482 ns, 0.002867 pF) (0.64) | not in CI's scope |
| sg13g2_mux2_1 | −2.29 %, −7.32 ps, `cell_rise` S to X at (1.6778 ns, 0.004733 pF) (0.46) | −1.99 %, −6.69 ps, `cell_rise` A1 to X at (0.8482 ns, 0.002867 pF) (0.40) | not in CI's scope |
| sg13g2_xor2_1 | +3.69 %, +6.48 ps, `cell_fall` B to X at (0.0316 ns, 0.0338 pF) (0.74) | +3.75 %, +8.30 ps, `cell_fall` B to X at (0.0316 ns, 0.0338 pF) (0.75) | not in CI's scope |
| sg13g2_nor2_2 | −2.08 %, −2.48 ps, `cell_fall` A to Y at (0.2258 ns, 0.019667 pF) (0.42) | +2.16 %, +2.71 ps, `fall_transition` A to Y at (0.2258 ns, 0.0562 pF) (0.43) | not in CI's scope |
| sg13g2_buf_1 | −2.05 %, −3.40 ps, `cell_rise` A to X at (0.4332 ns, 0.004733 pF) (0.41) | −2.32 %, −6.55 ps, `cell_rise` A to X at (0.8482 ns, 0.004733 pF) (0.46) | not in CI's scope |

The worst unseen share of the aged corners is 0.75 of the bound, sg13g2_xor2_1 `cell_fall` B to X
at 1.08 V, against 0.65 at the fresh corners. The resolution check in CI covers the first side
state of sg13g2_inv_8 and sg13g2_nand3_1 at the aged corners, and its worst is 0.051 of the bound,
at the same point as the fresh corners' worst.

The timed paths at the aged corners run on the union netlists, OpenSTA on the aged libraries:

| Design | aged50_1p20 rise | aged50_1p20 fall | aged50_1p08 rise | aged50_1p08 fall |
|---|---|---|---|---|
| seven_cells | +2.66 % | +1.49 % | +2.26 % | +1.13 % |
| inverter_loads | +8.40 % | +6.06 % | +8.70 % | +6.45 % |
| adder4, mapped | +6.15 % | +9.24 % | +5.85 % | +9.24 % |
| mux4, mapped | −0.11 % | +0.00 % | −0.30 % | −0.02 % |
| parity8, mapped | −0.28 % | +2.51 % | −0.58 % | +2.37 % |
| decoder3, mapped | +1.77 % | +2.71 % | +1.48 % | +2.60 % |

Every path is within the 10 % gate. The longest path of adder4 reads +9.24 % with a falling input at
both aged supplies, against +8.9 % at most at the fresh corners, the closest of any path to the
gate, and it stands with the others in the pending row of the 5 % aim.

The union comparison made 1584 comparisons over the 44 aged side states at the nine summary
anchors. The worst is sg13g2_nand3_1 A to Y [B&C] `rise_transition` at aged50_1p20, (0.0186 ns,
0.001 pF), where the union netlist reads 0.027 ps or 0.136 % faster than the side state's own. What
sign-off replays on the union netlists therefore differs from the written tables by far less than
its 5 % or 2 ps.

The ageing cross-check in run X, at the centre anchor of sg13g2_inv_8 A to Y:

| Figure | aged50_1p20 | aged50_1p08 |
|---|---|---|
| Constant-current threshold of the kit's PMOS (X1's sizes, \|VDS\| 0.05 V, 100 nA × W / L) | 450.174 mV | 450.174 mV |
| The same behind a 50 mV gate source | +50.000 mV | +50.000 mV |
| `delvto` that moves it by 50 mV, found by the DC sweep | 0.0497733 V (+49.998 mV) | 0.0497733 V (+49.998 mV) |
| Fresh rise and fall | 330.270 and 299.778 ps | 380.910 and 345.585 ps |
| Aged rise and fall, series sources | 360.231 and 299.665 ps | 423.213 and 345.595 ps |
| Rise and fall with the `delvto` copy | 360.355 and 299.677 ps | 423.379 and 345.611 ps |
| Aged rise against the copy's (bound 2 %) | −0.034 % | −0.039 % |
| Aged rise shift against the copy's, 29.961 against 30.085 ps and 42.303 against 42.469 ps (bound 5 %) | −0.41 % | −0.39 % |
| Fall moved, against a fifth of the rise shift | 0.113 of 5.992 ps | 0.010 of 8.461 ps |

Run X's commit did not yet have the bound on the rise shift, so its last but one row is worked from
the run's printed figures. The shift through the series source is exact to the sweep's digits, as it
must be, since the source moves the gate voltage itself. The planted faults, each run by sign-off in
a copy of the project, are caught as follows. `nmos_shift` reads the aged rise 8.3 and 10.0 % below
the copy's in a development run of the cross-check on the patched code. `dropped_device` reads it
only 1.2 and 1.4 % below, inside the 2 % bound, but its shift 14.1 and 14.4 % short of the copy's.

The device check in a development run of `hazewatch check ageing -j 1`, sg13g2_nand3_1 X2 alone in
A to Y [B&C] at the centre anchor (0.3294 ns, 0.0648 pF):

| Figure | 1.20 V | 1.08 V |
|---|---|---|
| Threshold of X2 (\|VDS\| 0.05 V, 100 nA × W / L) and behind a 20 mV gate source | 450.174 mV, +20.000 mV | 450.174 mV, +20.000 mV |
| `delvto` that moves it by 20 mV | 0.0199093 V (+19.999 mV) | 0.0199093 V (+19.999 mV) |
| Fresh rise | 336.863 ps | 389.091 ps |
| Rise shift behind the series source, and with the `delvto` copy | +11.814 and +11.864 ps | +16.465 and +16.529 ps |
| Series shift against the copy's (bound 2 %) | −0.421 % | −0.387 % |

In a probe under the reference timing of the resolution check the same three runs read −0.430 % and
−0.387 %, so the bench's step is not what sets the difference. With either planted fault the arc's
stressed set no longer holds X2 (X5 under `nmos_shift`, none under `dropped_device`), and the device
check fails too.

### Decks set by alter

The decks moved from `alterparam` and `reset` to `alter` in commit 9cccece, and `make grids` regenerated
the committed grids on it, which changed only their hashes. You compare two sets of libraries with
`hazewatch moves OLD NEW`, which reads every delay and slew table entry and every input capacitance
of both, fails when a cell, group or index differs, and fails when a value moves past the
repeatability floor of the last run, 0.0006 %. It compares no figure that the bench copies from the
kit, such as `max_transition`, `max_capacitance` or the area.

| New libraries | Old libraries | Delay entries | Slew entries | Largest capacitance move |
|---|---|---|---|---|
| run AS, pin capacitance by the mean | commit 4453b5d, the last with `alterparam`, from the cache of its own runs | 25,048, none moved | 25,048, none moved | −0.0005 %, sg13g2_inv_8 A `rise_capacitance` at fresh_1p20, 0.0204063 to 0.0204062 pF |
| run AS written again with `definition = "swing"`, as commit 37804d6 wrote | commit 37804d6, run again today by that commit's own code in a worktree of its own | 25,048, none moved | 25,048, none moved | −0.0004 %, sg13g2_buf_1 A `fall_capacitance` at fresh_1p08, 0.00261975 to 0.00261974 pF |

Run AS is a development `hazewatch run -j 7` on eight busy cores whose decks are those of commit
9cccece. Both comparisons print `moves: PASS`, and every capacitance that moved moved by one or two
units of its last written digit, 23 against commit 4453b5d and 12 against commit 37804d6 of the 180
of each. Two earlier forms of the `alter` decks did not pass. With each charge integral
starting on the ramp's first corner, `tests/test_alter.py` read charges up to 0.15 % apart from the
`alterparam` deck, so every integral now starts at 0. Run AR, a development run with the ramp corners
still written as `0.05n`, gave the same delays and slews, but 7 to 21 capacitances a corner moved past
the floor, by up to 0.0039 % against commit 37804d6, since the control language reads `0.05n` one unit
in the last place away from the netlist parser. The decks now give those times in seconds with every
digit.

### Each edge from its operating point

Run AB is `.ci/run` on a clean clone of commit 5e38f15, the first with one transient an edge and
the grids that `make grids` regenerated on it, on two cores (`taskset -c 0,1`) with an empty HOME,
on 2026-12-23. It failed in two stages, both mended after it. Its susceptibility check still bounded
the controls' move either way against a floor that took the aged pilot's repeat, and its timed
paths still ran both input edges in one transient, so the mapped adder4 read +10.24 to +11.01 % with
a falling input. Every other stage passed, SIGNOFF PASS fresh and aged among them, and its tables,
sweep, susceptibility runs and repeats are those of the final commit, whose measurement code is the
same.

| Figure | Run X, both edges in one transient | Run AB, each edge from its operating point |
|---|---|---|
| Worst unseen point, fresh corners | 0.65 of the bound | 0.93, sg13g2_xor2_1 `rise_transition` B to X at 1.20 V, (0.1224 ns, 0.002867 pF), +4.63 % (+2.38 ps) |
| Worst unseen point, aged corners | 0.75, sg13g2_xor2_1 `cell_fall` B to X at 1.08 V | 0.75, the same point |
| Worst resolution difference | 0.051 | 0.048, sg13g2_inv_8 `cell_fall` at (0.0966 ns, 2.4 pF), 1.08 V |
| Worst union difference | −0.136 % | +0.980 % (+0.978 ps), sg13g2_mux2_1 A0 to X [!A1&!S] `fall_transition` at (2.5074 ns, 0.001 pF), 1.20 V |
| Side states marked failed inside the bound by `make grids` | 12 | 14 |

The worst fresh unseen point now sits at 0.93 of the bound. It passes the gate, and no probe was run
on it. The union difference grew because a shifted PMOS that is off in both states of an arc sets,
through its leakage, the operating point of a stack node that nothing drives, which the second edge
now starts from.

The timed paths after the path deck got one transient an edge too, in a development run of
`hazewatch check mapping` and `hazewatch check paths` on commit dfb89f4 with the libraries of a
development `hazewatch run` of commit 5e38f15, whose Liberty is the same as run AB's:

| Design | fresh_1p20 rise, fall | fresh_1p08 rise, fall | aged50_1p20 rise, fall | aged50_1p08 rise, fall |
|---|---|---|---|---|
| seven_cells | +3.89 %, +1.26 % | +3.50 %, +0.92 % | +3.80 %, +1.33 % | +3.48 %, +0.90 % |
| inverter_loads | +8.16 %, +5.22 % | +8.43 %, +5.41 % | +8.45 %, +5.79 % | +8.70 %, +6.12 % |
| adder4, mapped | +7.57 %, +9.15 % | +7.33 %, +8.97 % | +7.57 %, +9.51 % | +7.39 %, +9.46 % |
| mux4, mapped | +0.83 %, +0.06 % | +0.78 %, +0.01 % | +0.71 %, +0.11 % | +0.63 %, +0.09 % |

The longest path of adder4 now starts at a0, and its falling input reads up to +9.51 %, the closest
of any path to the 10 % gate.

The ageing cross-check and the device check in the same development run, at the centre anchor:

| Figure | 1.20 V | 1.08 V |
|---|---|---|
| sg13g2_inv_8 aged rise against the `delvto` copy's (bound 2 %) | −0.036 % | −0.039 % |
| sg13g2_inv_8 aged rise shift against the copy's (bound 5 %) | −0.435 % | −0.391 % |
| sg13g2_nand3_1 X2 alone at 20 mV, rise shift behind the series source and with the copy | +11.809 and +11.860 ps | +16.480 and +16.543 ps |
| The same against the copy's shift (bound 2 %) | −0.430 % | −0.381 % |

### Sweep and susceptibility

The figures of this section come from run AB's rows, which are the same byte for byte as those of a
development `hazewatch run -j 5` of the same commit, judged by `hazewatch check susceptibility` and
`hazewatch check sweep` of commit dfb89f4.

The repeatability floor that marks a transistor is 0.0006 %, twice the largest difference of its two
repeats (0.00031 %, sg13g2_mux2_1 A1 to X [A0&S] `cell_rise` at 1.08 V with the series sources at
0 V). The deck-order repeat reads the same value to the printed digits at every point, since every
transient starts from its own operating point. The aged pilot's repeat differs from the tables by up
to 0.042 % (sg13g2_buf_1 `cell_rise` at 1.20 V, 0.0186 ns and 0.0648 pF), so the sweep, whose 0 mV
figures take the fresh pilot and whose steps the aged one, reports its turns against a floor of
0.084 %.

| Cell | Susceptible of stressed transistors, 1.20 V | The same, 1.08 V | Susceptible of transistor and side state pairs, each supply |
|---|---|---|---|
| sg13g2_inv_8 | 8 of 8 | 8 of 8 | 8 of 8 |
| sg13g2_nand3_1 | 3 of 3 | 3 of 3 | 3 of 3 |
| sg13g2_a21oi_1 | 3 of 3 | 3 of 3 | 11 of 11 |
| sg13g2_mux2_1 | 6 of 6 | 6 of 6 | 24 of 26 |
| sg13g2_xor2_1 | 5 of 5 | 5 of 5 | 16 of 16 |
| sg13g2_nor2_2 | 4 of 4 | 4 of 4 | 8 of 8 |
| sg13g2_buf_1 | 2 of 2 | 2 of 2 | 2 of 2 |

Every stressed transistor is susceptible for some side state. Every marked pair passes the floor at
the first step, 10 mV, but four of sg13g2_xor2_1 (X4 in A to X [B] and X6 in B to X [A], at both
supplies), which slow their arc by at most 0.004 % and pass it at 20 mV. The two unmarked pairs are sg13g2_mux2_1 X0 in A1 to X [!A0&S] and X1 in
A0 to X [!A1&!S], whose largest moves are speed-ups of about 0.01 %. `build/reports/susceptibility.txt`
gives each pair's largest slowdown in ps and per cent, where it falls and its first step.

The largest shift at 50 mV over the 16 sweep anchors, from `build/reports/sweep.txt`:

| Cell | Rise, 1.20 V | Fall, 1.20 V | Rise, 1.08 V | Fall, 1.08 V |
|---|---|---|---|---|
| sg13g2_inv_8 | +151.35 % (+96.57 ps) | −66.49 % (−70.18 ps) | +130.90 % (+118.85 ps) | −46.08 % (−70.90 ps) |
| sg13g2_nand3_1 | +89.55 % (+116.32 ps) | −24.77 % (−70.14 ps) | +69.98 % (+141.56 ps) | −17.62 % (−61.85 ps) |
| sg13g2_a21oi_1 | +67.17 % (+114.50 ps) | −39.73 % (−56.19 ps) | +63.95 % (+153.38 ps) | −24.76 % (−56.71 ps) |
| sg13g2_mux2_1 | +31.58 % (+120.54 ps) | +31.76 % (+119.93 ps) | +30.73 % (+155.47 ps) | +32.77 % (+160.65 ps) |
| sg13g2_xor2_1 | +65.81 % (+115.04 ps) | +40.14 % (+119.96 ps) | +63.14 % (+155.47 ps) | +38.56 % (+157.61 ps) |
| sg13g2_nor2_2 | +69.51 % (+105.88 ps) | −51.38 % (−58.92 ps) | +69.36 % (+139.75 ps) | −31.14 % (−58.72 ps) |
| sg13g2_buf_1 | −13.96 % (−42.85 ps) | +42.10 % (+109.58 ps) | +14.08 % (+150.15 ps) | +40.42 % (+141.63 ps) |

All but one of these lie at the slowest slew into the lightest load, where the delay is mostly the
time the input ramp takes to reach the shifted threshold: a 50 mV shift on a 4.18 ns ramp over
1.20 V is 174 ps. A falling output there speeds up, since the aged pull-up fights the pull-down less.
sg13g2_buf_1's rise at 1.20 V is such a speed-up, which we read, without a probe, as its first
stage's aged PMOS fighting the inner node's fall less.

`build/plots/ageing_shift.png`, written by `hazewatch check sweep`, plots the shift at each cell's
centre anchor. In run AB every rising delay grows close to linearly, to +9.1 to +12.3 % at 50 mV at
1.20 V and +11.1 to +14.7 % at 1.08 V. The falling delays stay within ±0.2 % in the single-stage
cells and grow to +3 to +7.8 % in sg13g2_mux2_1, sg13g2_xor2_1 and sg13g2_buf_1, whose falling
output goes through an inner stage with an aged pull-up.

Twenty-nine delays do not move one way over the steps. Six of them turn back by more than the
sweep's floor, all rising delays at 1.08 V at the two slowest slews, in sg13g2_xor2_1, sg13g2_buf_1
and sg13g2_mux2_1 (up to 0.168 %, sg13g2_xor2_1 B to X [!A] at 2.5074 ns and 0.0234 pF). Each falls smoothly and rises again, which we read, without a probe, as a first stage with an aged
pull-up fighting its pull-down less before the aged second stage slows the output. The other 23 turn by less than the floor. Those whose only turn is at the first step point at the
pilot's difference. A probe ran one of them: a fresh point run under the aged pilot read sg13g2_a21oi_1 B1 to Y
[!A1&!A2] `cell_fall` at 1.08 V, 0.0186 ns and 0.0648 pF as 0.196719 ns against the table's 0.196686
ns, which is the first step's jump.

The hand check that a PMOS whose gate stays high in both static states never stands in the arc's
stressed set is `tests/test_stress.py` (a gate high in both states is not stressed, and
sg13g2_nand3_1 A to Y leaves X0 and X1 out at their measured gate voltages). Shifting such a PMOS
anyway does not leave the arc within the floor: 12 of the 48 controls slow their arc at the centre
anchor by more, up to +0.151 % (sg13g2_mux2_1 X7 in A1 to X [!A0&S] `cell_fall` at 1.08 V). An off
PMOS's leakage sets the operating point of a stack node that nothing drives, and each edge starts
from it. Such a PMOS is not under NBTI stress, so the aged tables rightly leave it unshifted, and the
miss stands in `signoff/pending` as `hazewatch:ageing:unstressed-control`. A development run on the
deck that ran both edges in one transient, with the measurement code of commit 55c42f5, read every
control's slowdown within the floor, at most +0.0004 %, and speed-ups of up to 0.003 %.

### Planted cases

`tests/written` runs after the mapping in CI, and changes a copy of a written file for each case.

| Case | Check that must fail | What it printed in a run of `pytest -s tests/written` on a development build |
|---|---|---|
| sg13g2_nand3_1 `function` made an AND | the equivalence proof of decoder3 and of a one-cell AND3 | Yosys' "Called with -verify and proof did fail!", with a counterexample such as a0=0 a1=1 a2=0 |
| sg13g2_buf_1 removed | the mapping of every design | ABC's "genlib library reader cannot detect the buffer gate" and "Cannot find buffer gate in the library", then ABC stops on a fault |
| one COND delay of the mux4 SDF 5 ps longer | the read-back compare | the annotated value matches no arc before the SDF |
| one default delay of a parity8 sg13g2_xor2_1 moved onto its other input edge's delay | the kept input edge | the SDF keeps input fall on that instance, `_06_`, and input rise on the six others |
| one `when` group of sg13g2_a21oi_1 without `sdf_cond` | the conditions | the group has no `sdf_cond`, and OpenSTA writes a second unconditional IOPATH whose value the other COND groups of B1 take on read-back |
| sg13g2_nand3_1 B's capacitances doubled | the capacitance check | rise +99.84 % and fall +99.46 % against the second simulation |
| rise and fall swapped on the checked pin whose figures lie furthest apart, sg13g2_nor2_2 A | the capacitance check | rise +4.46 % and fall −4.67 %, past the 0.5 % bound |
| rise and fall swapped on sg13g2_inv_8 A | the capacitance check, a listed miss | nothing, since the two figures lie inside the bound of each other |

### Input capacitance of the receiver pins

The pair study chose the written definition. Each driver arc, in its first side state, drives a real
input pin of a receiver cell, whose other inputs sit at one of its side states and whose output
carries 0.003 pF, a small pin as sg13g2_inv_8 drives inside the designs, or 0.02 pF, the designs'
output load. The driver's input ramp takes the four slews of the sweep anchors, 0.0186, 0.3294,
1.263 and 2.5074 ns, and both edges, at all four corners. The same driver then drives a lumped
capacitor of each candidate's value in place of the receiver. A candidate's error on a pair is the
driver's delay into its capacitor plus the receiver's `cell_rise` or `cell_fall` read off the written
table at the slew that the capacitor gives and at the receiver's load, against the driver's delay
plus the receiver's delay in the real pair. That is the sum OpenSTA makes for the two stages.

| Candidate | Value of each pin and edge |
|---|---|
| `swing` | the charge over the whole swing |
| `half` | the charge to the driver's 50 % point |
| `switch` | the charge until the receiver's own output crosses 50 % |
| `mean` | the mean of `half` and `swing` |
| `matched` | for each pair, the capacitor whose driver delay equals the real one, found on a sweep of nine capacitors from 0.5 to 1.3 times `swing`, and then the median over the pin's pairs. It is a reference, since the bench cannot measure it on one cell |

`make library` runs `hazewatch pairs --scope all --designs`, which measures every arc of every cell
into every side state of every input pin, and also times every design of `[paths]` at every corner on
libraries whose pin capacitances are each candidate's. It fails when a pair cannot be measured, or
when the configured definition is not the one of the least worst error over the pairs and the paths.
`make test` runs `--scope ci` on the pairs of `[pairs]`, four driver arcs into sg13g2_inv_8 A at
every corner. It fails when a pair cannot be measured and prints its own ranking, but it does not
judge the definition, since a few pairs can rank the candidates otherwise than every pair does.

Run BB is `hazewatch pairs --scope all --designs -j 7` on run BA's libraries with the code of commit
2f24771, none of its pair decks cached. It measured 15 driver arcs into 22 receiver side states at
two loads, four slews and four corners, 21,120 pair edges, and timed the designs of `[paths]`, the
fanout designs at both input ramps, at four corners on each candidate's libraries. The delay-matched
candidate is scored like the others but cannot be written.

| Candidate | Pairs, worst | Pairs, median | Driver's delay alone, worst | Paths, worst | Paths, median |
|---|---|---|---|---|---|
| `swing` | 14.41 % | 2.06 % | 30.73 % | 24.21 % | 5.19 % |
| `half` | 12.49 % | 1.09 % | 10.21 % | 22.33 % | 4.19 % |
| `switch` | 10.70 % | 1.46 % | 20.82 % | 12.50 % | 2.79 % |
| `mean`, written | 9.90 % | 1.34 % | 16.24 % | 12.49 % | 2.71 % |
| `matched`, a reference | 11.46 % | 1.22 % | 8.97 % | 20.74 % | 5.42 % |

`mean` has the least worst error over the pairs and over the paths, and `[capacitance] definition`
names it, though over the paths it leads `switch` by 0.01 of a point. Both worst figures come from
the fanout designs, and no candidate brings both of them within 10 % (section Timed paths). Run BB
predates the two chains and the receiver class. Over every row of today's gate, run BR (section
Timed paths) also puts `mean` first, at 18.00 % worst against `switch`'s 18.63 %, `swing`'s 24.21 %
and `half`'s 30.40 %, and these worst rows all lie in the receiver class. The study still scores each
candidate by its worst error over every path, whatever the path's bound. The study of every pair
has not been run with the chains in the gate. Into
sg13g2_inv_8 A alone `switch` reads 5.02 % worst against `mean`'s 5.33 %, and the CI subset, which
holds only that pin, ranks `switch` first, 4.70 % against 5.04 % in run BC, `.ci/run` on a clean
clone of commit 53ec2a8. Into the small pins of two-stage cells `switch` equals `swing`, since their
output switches only after the first stage has taken all its charge, and there `mean` reads better:
into sg13g2_buf_1 A 5.61 % against 7.60 %, into sg13g2_mux2_1 S 5.67 % against 8.23 %. The charge to
the driver's 50 % point and the delay-matched capacitor give the driver's own delay best, 10.21 %
and 8.97 % worst, and they bring inv8_fanout within 1.5 %, but the slew they pass on is too fast,
every path with an inv_8 stage after its driver turns optimistic by up to 18.3 %, and xor2_fanout
reads up to −22.3 %. The worst pair errors of `mean` lie on sg13g2_nand3_1 A, whose own table, read
at the driver's real waveform's slew, differs from its delay in the pair by more than any
capacitance can make up.

The written figure depends on its measuring point. A development probe of sg13g2_inv_8 A at
fresh_1p20 read `mean` at 20.41 fF on the fourth kit load (0.5184 pF) and 20.75 fF on 0.02 pF, and
19.6 to 22.5 fF over the slews 0.0186 to 2.5074 ns and loads 0.001 to 0.5184 pF; `switch` ran from
20.1 to 23.6 fF over the same points. The study scores exactly the written figure, at the cell's
capacitance point, so its ranking holds for that point only.

Each design's path error at every corner in run BB, in per cent for a rising / falling input, on run
BA's libraries with each candidate's pin capacitances. The mapped designs are timed at 0.1 ns.

| Design | Corner | `swing` | `mean`, written | `switch` |
|---|---|---|---|---|
| seven_cells | fresh_1p20 | +3.9 / +1.3 | −0.5 / −3.1 | +0.3 / −1.3 |
| seven_cells | fresh_1p08 | +3.5 / +0.9 | −1.1 / −3.8 | −0.3 / −1.7 |
| seven_cells | aged50_1p20 | +3.8 / +1.3 | −0.6 / −3.1 | +0.2 / −1.2 |
| seven_cells | aged50_1p08 | +3.5 / +0.9 | −1.1 / −3.9 | −0.3 / −1.7 |
| inverter_loads | fresh_1p20 | +8.2 / +5.2 | −0.7 / −3.2 | −1.3 / −3.8 |
| inverter_loads | fresh_1p08 | +8.4 / +5.4 | −0.9 / −3.4 | −1.4 / −3.9 |
| inverter_loads | aged50_1p20 | +8.4 / +5.8 | −0.5 / −2.7 | −1.1 / −3.3 |
| inverter_loads | aged50_1p08 | +8.7 / +6.1 | −0.8 / −2.8 | −1.2 / −3.3 |
| big_receivers | fresh_1p20 | +4.8 / +4.0 | −5.5 / −6.9 | −6.5 / −7.4 |
| big_receivers | fresh_1p08 | +5.4 / +4.6 | −5.3 / −6.6 | −6.2 / −7.1 |
| big_receivers | aged50_1p20 | +6.0 / +3.5 | −4.7 / −7.4 | −5.5 / −7.9 |
| big_receivers | aged50_1p08 | +6.6 / +4.2 | −4.5 / −7.1 | −5.3 / −7.6 |
| inv8_fanout | fresh_1p20 | +15.2 / +17.4 | +7.6 / +8.5 | +6.8 / +8.1 |
| inv8_fanout | fresh_1p08 | +17.3 / +19.5 | +9.0 / +9.9 | +8.3 / +9.5 |
| inv8_fanout | aged50_1p20 | +16.2 / +17.3 | +8.4 / +8.3 | +7.8 / +7.8 |
| inv8_fanout | aged50_1p08 | +18.2 / +19.8 | +9.7 / +10.1 | +9.1 / +9.6 |
| inv8_fanout, 0.05 ns | fresh_1p20 | +20.1 / +21.9 | +10.0 / +10.7 | +9.1 / +10.2 |
| inv8_fanout, 0.05 ns | fresh_1p08 | +22.2 / +24.0 | +11.5 / +12.3 | +10.6 / +11.8 |
| inv8_fanout, 0.05 ns | aged50_1p20 | +21.4 / +21.6 | +11.1 / +10.4 | +10.3 / +9.8 |
| inv8_fanout, 0.05 ns | aged50_1p08 | +23.4 / +24.2 | +12.5 / +12.3 | +11.7 / +11.7 |
| xor2_fanout | fresh_1p20 | +12.9 / +12.6 | +1.3 / +3.8 | +0.8 / +2.9 |
| xor2_fanout | fresh_1p08 | +16.8 / +14.2 | +4.7 / +5.1 | +4.2 / +4.4 |
| xor2_fanout | aged50_1p20 | −1.6 / +15.7 | −11.7 / +6.8 | −12.2 / +6.1 |
| xor2_fanout | aged50_1p08 | +2.2 / +16.8 | −8.5 / +7.8 | −9.0 / +7.1 |
| xor2_fanout, 0.05 ns | fresh_1p20 | +13.3 / +13.2 | +1.4 / +3.9 | +0.9 / +3.0 |
| xor2_fanout, 0.05 ns | fresh_1p08 | +17.3 / +14.8 | +4.8 / +5.3 | +4.3 / +4.5 |
| xor2_fanout, 0.05 ns | aged50_1p20 | −1.6 / +16.6 | −12.0 / +7.2 | −12.5 / +6.4 |
| xor2_fanout, 0.05 ns | aged50_1p08 | +2.2 / +17.7 | −8.6 / +8.1 | −9.2 / +7.4 |
| adder4 | fresh_1p20 | +7.4 / +9.2 | +1.1 / +2.5 | +3.0 / +4.6 |
| adder4 | fresh_1p08 | +7.2 / +9.0 | +0.1 / +1.9 | +2.6 / +4.2 |
| adder4 | aged50_1p20 | +4.9 / +9.5 | +1.0 / +2.7 | +3.0 / +4.8 |
| adder4 | aged50_1p08 | +7.2 / +9.5 | +0.1 / +2.1 | +2.6 / +4.5 |
| mux4 | fresh_1p20 | +0.8 / +1.0 | +0.0 / +0.1 | +0.8 / +1.0 |
| mux4 | fresh_1p08 | +0.8 / +0.9 | −0.1 / +0.0 | +0.7 / +0.9 |
| mux4 | aged50_1p20 | +0.8 / +1.0 | +0.0 / +0.1 | +0.8 / +1.0 |
| mux4 | aged50_1p08 | +0.8 / +0.9 | −0.0 / +0.0 | +0.7 / +0.9 |
| parity8 | fresh_1p20 | −0.7 / −0.3 | −1.7 / −1.4 | −0.5 / −0.1 |
| parity8 | fresh_1p08 | −1.1 / −0.8 | −2.5 / −2.3 | −1.7 / −1.6 |
| parity8 | aged50_1p20 | −0.3 / −0.0 | −1.3 / −1.1 | −1.0 / −0.8 |
| parity8 | aged50_1p08 | −0.6 / −0.3 | −3.0 / −2.9 | −1.3 / −1.1 |
| decoder3 | fresh_1p20 | +0.1 / +1.2 | +0.1 / +0.5 | +0.1 / +0.7 |
| decoder3 | fresh_1p08 | +0.1 / +1.0 | +0.1 / +0.3 | +0.1 / +0.5 |
| decoder3 | aged50_1p20 | +0.1 / +1.2 | +0.1 / +0.6 | +0.1 / +0.7 |
| decoder3 | aged50_1p08 | +0.1 / +1.0 | +0.1 / +0.3 | +0.1 / +0.5 |
| satadd8 | fresh_1p20 | −1.8 / +4.9 | −5.2 / +0.5 | −4.4 / +2.1 |
| satadd8 | fresh_1p08 | −2.3 / +4.6 | −6.3 / −0.4 | −4.9 / +1.6 |
| satadd8 | aged50_1p20 | −1.8 / +5.1 | −5.7 / +0.6 | −4.5 / +2.2 |
| satadd8 | aged50_1p08 | −2.4 / +4.8 | −6.7 / −0.1 | −5.1 / +1.8 |
| compare12 | fresh_1p20 | +5.3 / +5.0 | −1.6 / −1.9 | −1.7 / −2.0 |
| compare12 | fresh_1p08 | +5.6 / +5.4 | −1.9 / −2.2 | −1.6 / −1.8 |
| compare12 | aged50_1p20 | +5.5 / +5.2 | −1.7 / −2.0 | −1.5 / −1.7 |
| compare12 | aged50_1p08 | +5.7 / +5.4 | −2.0 / −2.3 | −1.4 / −1.7 |

The two chains in run BR, on run BP's libraries with each candidate's pin capacitances, in the same
form.

| Design | Corner | `swing` | `mean`, written | `switch` |
|---|---|---|---|---|
| inv8_chain | fresh_1p20 | −3.0 / −5.4 | −13.8 / −16.1 | −14.5 / −16.8 |
| inv8_chain | fresh_1p08 | −3.6 / −6.1 | −14.7 / −17.0 | −15.4 / −17.7 |
| inv8_chain | aged50_1p20 | −2.8 / −5.1 | −13.7 / −15.9 | −14.4 / −16.6 |
| inv8_chain | aged50_1p08 | −3.2 / −5.6 | −14.4 / −16.7 | −15.1 / −17.4 |
| inv8_chain, 0.05 ns | fresh_1p20 | −3.5 / −5.9 | −14.9 / −17.2 | −15.6 / −17.8 |
| inv8_chain, 0.05 ns | fresh_1p08 | −3.9 / −6.3 | −15.5 / −17.8 | −16.2 / −18.5 |
| inv8_chain, 0.05 ns | aged50_1p20 | −3.2 / −5.4 | −14.8 / −16.8 | −15.5 / −17.5 |
| inv8_chain, 0.05 ns | aged50_1p08 | −3.5 / −5.9 | −15.2 / −17.4 | −15.9 / −18.1 |
| xor2_chain | fresh_1p20 | −1.0 / −3.8 | −12.0 / −16.3 | −12.9 / −16.8 |
| xor2_chain | fresh_1p08 | −0.6 / −3.6 | −11.8 / −16.3 | −12.7 / −16.8 |
| xor2_chain | aged50_1p20 | +2.6 / −5.5 | −8.9 / −17.7 | −9.7 / −18.3 |
| xor2_chain | aged50_1p08 | +3.7 / −5.5 | −8.2 / −17.9 | −9.0 / −18.5 |
| xor2_chain, 0.05 ns | fresh_1p20 | −1.1 / −3.8 | −12.2 / −16.4 | −13.2 / −16.9 |
| xor2_chain, 0.05 ns | fresh_1p08 | −0.6 / −3.6 | −12.1 / −16.4 | −12.9 / −17.0 |
| xor2_chain, 0.05 ns | aged50_1p20 | +2.6 / −5.6 | −9.0 / −17.9 | −9.9 / −18.5 |
| xor2_chain, 0.05 ns | aged50_1p08 | +3.7 / −5.5 | −8.3 / −18.0 | −9.2 / −18.6 |

On `mean` every path outside the receiver class lies within 7.41 % of ngspice. The aim of 5 % is
also missed on big_receivers (−4.47 to −7.41 %), where the sg13g2_inv_8 stages after a driver read
fast, and on satadd8's rising input (−5.23 to −6.67 %), whose path passes no inv_8 stage. The row
`hazewatch:target:paths` of `signoff/pending` stays with these figures.

OpenSTA 3.1.0 was also asked whether it would carry the big pin's load in CCS receiver groups
(`receiver_capacitance1_rise` and its kin) without CCS driver tables. `tests/written/test_receiver_capacitance.py`
adds such groups with 5 and 60 fF to sg13g2_inv_8 A in a copy of a written library and times
inverter_loads under `dmp_ceff_elmore`, `ccs_ceff`, `prima` and `arnoldi`. Every stage's delay and slew
is equal to the unchanged library's to the printed digit, while a control change of the pin's
`rise_capacitance` moves the driving stage. OpenSTA reads the groups only inside timing groups, and
its `ccs_ceff` calculator hands a stage without `output_current` tables to `dmp_ceff_elmore` (read in
its source, not in the exact 3.1.0 commit). In the same source `ccs_ceff` and `prima` run only on
a parasitic network and take each receiver pin as one constant capacitance even beside
`output_current` tables. The receiver route therefore gives nothing here, and the bench writes one
NLDM capacitance an edge.

Run BB took 8627 s of wall time on seven workers: 7337 s for the 12,000 decks of real pairs and
lumped capacitors, with the capacitance check on two more workers for part of that time, then 949 s
for the matched capacitors and the rest for the 260 design timings.

### Input pin capacitance

Run BA's pin capacitances at fresh_1p20, in fF, by each definition, beside the kit's. In a cell
whose output follows a first inner stage, such as sg13g2_buf_1, sg13g2_mux2_1 and sg13g2_xor2_1, the
output crosses 50 % only after that stage has taken all its charge, so `switch` equals `swing` there
within 3 %. Over all four corners `swing` is at most 1.18 times `mean` (sg13g2_buf_1 A falling at
aged50_1p08), inside sign-off's rough factor of 1.35, so the sign-off configurations set no
`differs` and sign-off's own comparison stands. `half` alone would have gone past that factor, at
1.44 times, and needed `differs`.

| Cell | Pin | mean rise | mean fall | swing rise | swing fall | half rise | half fall | switch rise | switch fall | Kit rise / fall |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_8 | A | 20.406 | 20.483 | 23.809 | 23.814 | 17.004 | 17.151 | 20.270 | 20.173 | 22.852 / 22.049 |
| sg13g2_nand3_1 | A | 2.789 | 2.807 | 3.284 | 3.284 | 2.294 | 2.330 | 2.658 | 2.772 | 2.916 / 2.844 |
| sg13g2_nand3_1 | B | 2.847 | 2.751 | 3.207 | 3.147 | 2.487 | 2.354 | 2.812 | 2.758 | 3.115 / 2.904 |
| sg13g2_nand3_1 | C | 2.733 | 2.617 | 3.006 | 2.940 | 2.461 | 2.295 | 2.788 | 2.620 | 3.100 / 2.858 |
| sg13g2_a21oi_1 | A1 | 2.702 | 2.806 | 3.098 | 3.159 | 2.305 | 2.452 | 2.651 | 2.854 | 2.986 / 3.042 |
| sg13g2_a21oi_1 | A2 | 2.762 | 2.745 | 3.005 | 3.015 | 2.519 | 2.474 | 2.846 | 2.844 | 3.096 / 3.003 |
| sg13g2_a21oi_1 | B1 | 2.778 | 2.780 | 3.247 | 3.247 | 2.308 | 2.313 | 2.763 | 2.685 | 2.949 / 2.808 |
| sg13g2_mux2_1 | A0 | 2.735 | 2.750 | 3.117 | 3.117 | 2.354 | 2.383 | 3.111 | 3.102 | 2.823 / 2.738 |
| sg13g2_mux2_1 | A1 | 3.557 | 3.565 | 4.150 | 4.145 | 2.964 | 2.995 | 4.143 | 4.124 | 2.927 / 2.842 |
| sg13g2_mux2_1 | S | 4.632 | 4.651 | 5.226 | 5.220 | 4.038 | 4.082 | 5.204 | 5.193 | 5.097 / 5.004 |
| sg13g2_xor2_1 | A | 4.696 | 4.731 | 4.942 | 4.950 | 4.498 | 4.528 | 4.988 | 4.928 | 5.814 / 5.677 |
| sg13g2_xor2_1 | B | 4.400 | 4.406 | 4.654 | 4.623 | 4.355 | 4.189 | 4.793 | 4.711 | 5.217 / 5.054 |
| sg13g2_nor2_2 | A | 4.965 | 5.206 | 5.662 | 5.805 | 4.267 | 4.606 | 5.076 | 5.262 | 5.758 / 5.849 |
| sg13g2_nor2_2 | B | 5.148 | 5.143 | 5.998 | 5.998 | 4.298 | 4.288 | 5.200 | 4.876 | 5.751 / 5.458 |
| sg13g2_buf_1 | A | 2.263 | 2.278 | 2.638 | 2.639 | 1.889 | 1.916 | 2.636 | 2.631 | 2.293 / 2.234 |

`hazewatch check capacitance` on run BA's written libraries compared the 120 figures of the four
corners with their second simulation. The worst was sg13g2_nor2_2 A rising at aged50_1p08, 4.8632 fF
written against 4.8836 fF, −0.417 %, inside the bound of 0.5 %. sg13g2_inv_8 A's two figures lie
0.38 % apart, inside that bound, so a swap of the two on that pin alone passes the check.
`tests/written/test_capacitance_faults.py` keeps that case as a listed miss beside the doubled pin
and the swap on the pin of the cells it checks whose figures lie furthest apart, which the check
catches.

The tests check the figures a second way. The product reads 20 fF and 24 / 16 fF on ideal cells of
known capacitance under every definition, and on sg13g2_nor2_2 pin B the swing, half and switch
figures agree with the input current integrated by hand from the same run's waveform.

A cell whose table misses an unseen point is left out of the written library and listed by name with
its measured error in `build/checks/left_out`, and the unseen-point gate then fails until the cell
has a pending row. No cell is left out in run M. A resolution miss fails CI whatever the pending list
holds.

## Performance

`make test` prints the time of each stage, `build/reports/grid_stages.txt` and
`build/reports/stages.txt`. Run AV is `.ci/run` on a clean clone of commit b6c9ae8 on two cores
(`taskset -c 0,1`) of an otherwise idle eight-core machine with an empty HOME. It passed in 48 min 20
s from clone to its last line, SIGNOFF PASS fresh and aged. Run AB is the same on commit 5e38f15,
before the pair study, the capacitance check, `alter` and Monte Carlo.

| Stage | Run AB | Run AV |
|---|---|---|
| Set-up of the virtual environment | about 20 s | about 40 s |
| `signoff extract`, grid hashes with the stress analysis | 5 s | 7 s |
| Unit tests, on one core in run AB and two pytest-xdist workers in run AV | 161 s | 261 s |
| Grid regeneration, three side states | 50 s | 51 s |
| Characterisation, four corners | 2170 s | 1980 s |
| Own checks: unseen points, resolution, union, susceptibility, sweep | 10 s | 14 s |
| Capacitance check | not built | 29 s |
| Pair study, CI subset | not built | 184 s |
| Ageing cross-check with the device check | 10 s | 11 s |
| Mapping, timed paths, SDF | 85 s | 172 s |
| Tests of the written libraries | 21 s | 67 s |
| `signoff run signoff/fresh.toml` and `signoff run signoff/aged.toml` with its faults | 85 s | 87 s |

Characterisation by step in run AV, over 88 side states and corners on the committed grids:

| Step | Points | Wall s | ngspice CPU s | CPU a point (s) |
|---|---|---|---|---|
| Pilot | 792, 675 simulated | 78.0 | 154.3 | 0.229 |
| Committed grid | 9958 | 519.9 | 1029.3 | 0.103 |
| Unseen points | 9230 | 453.1 | 896.9 | 0.097 |
| Resolution reference runs at the 1.08 V corners | 54 | 135.2 | 262.5 | 4.862 |
| Union netlists | 270 | 16.8 | 32.3 | 0.120 |
| Ageing sweep, 10 to 40 mV at the 16 sweep anchors | 2816 | 174.2 | 344.1 | 0.122 |
| Susceptibility at aged50_1p08 | 3354 | 232.1 | 458.4 | 0.137 |
| Repeatability floor, three repeats at fresh_1p08 | 748 | 45.0 | 87.5 | 0.117 |
| Monte Carlo mismatch, 100 samples of 88 centre anchors | 8800, with 1400 reloads | 290.5 | 573.6 | 0.065 |
| Monte Carlo die-to-die, 100 samples of 7 centre anchors | 700, with 700 reloads | 30.8 | 57.4 | 0.082 |

A Monte Carlo point is two transients, so a transient with its share of the reloads cost 0.033 s,
against the plan's 0.04 s and 0.05 s a reload. Over the pilot, the grid and the unseen points run AV
spent 227 points a side state and corner and 0.105 s of ngspice CPU a point, against run AB's 0.114 s.
The target of 0.1 s stays in `signoff/pending`.

`alter` alone saves more than that. A probe on one idle core ran one committed-grid deck of 40 points
of each cell at fresh_1p08 both ways, with the measures of today's deck: `alter` took 0.60 to 0.74 of
the CPU of `alterparam` and `reset`, median 0.70. Between run AB and run AV each point also gained the
five charge measures of each edge that the capacitance definitions need, whose cost was not measured
apart.

Run AW is the same as run AV on commit a09c51a, whose change from b6c9ae8 is in the README and
`signoff/pending` alone, on the same two idle cores. It passed in 43 min 10 s, SIGNOFF PASS fresh and
aged: unit tests 232 s, characterisation 1737 s, pair study 176 s, timed paths 152 s. Its bench read
0.091 s of CPU a point (0.092 s on the grid, 0.082 s on the unseen points) and its Monte Carlo
mismatch 0.060 s a point. The same code on the same cores therefore spread by about 12 % in wall time
and 14 % in CPU a point between two runs, so one run under a target does not meet it.

Runs AT and AU are `.ci/run` on clean clones of commit 9cccece, before the die-to-die and resolution
narrowings, started together on cores 0 and 1 and on cores 2 to 7. Both passed with SIGNOFF PASS fresh
and aged. Run AT took 55 minutes, and run AU on six cores about 26. With eight busy cores their bench
read 0.115 and 0.124 s of CPU a point, so neither is a measure of an idle machine.

The plan's budget for the CI profile, corrected with run AV's stages. Stages that run one after
another are not divided by the cores. The two stages not built yet are costed at run AV's 0.065 s a
Monte Carlo point, a grid point taken 1.25 times a centre anchor as in the plan.

| Stage of the CI profile | Points | CPU | Cost taken from |
|---|---|---|---|
| Pilot, committed grids and unseen points at 4 corners | 19,980 | 2,081 s | run AV |
| Resolution check at the 1.08 V corners | 54 | 263 s | run AV |
| Union netlists | 270 | 32 s | run AV |
| Sweep 10 to 40 mV at 16 anchors | 2,816 | 344 s | run AV |
| Susceptibility and its floor at 1.08 V | 4,102 | 546 s | run AV |
| Mismatch sigma at the centre anchors, 100 samples, 14 decks | 8,800 and 1,400 reloads | 574 s | run AV |
| Die-to-die sigma, first side state of each cell | 700 and 700 reloads | 57 s | run AV |
| Characterisation as run AV measured it | | 3,896 s, 1,980 s of wall time at 1.97 cores | run AV |
| LVF grid of sg13g2_nand3_1 A to Y, about 20 points at the two 1.08 V corners | 4,000 | about 330 s | run AV's Monte Carlo point |
| 200-sample check, its centre anchors at 1.08 V, and 8 LVF midpoints | about 4,400 | about 320 s | the same, with the plan's share of the narrowing |
| Surrogate playback and the doubled-length fault's `--quick` run | about 970 | about 100 s | run AV's bench point |
| Stages after the characterisation, unit tests and set-up, one after another | | about 920 s | run AV |

Run AV took 48 minutes, past the 45 of the plan, and run AW 43, with the first, third and fifth
narrowings taken. The second and fourth narrow the LVF grid and the 200-sample check, which are not
built. With those two stages the CI profile comes to about 55 minutes on two cores at run AV's cost,
and about 50 at run AW's. The stages that grew most since run
AB are the unit tests (161 to 261 s, with the new tests that run ngspice), the pair study (184 s) and
the timed paths of eight designs (161 s). The target stays in `signoff/pending` with these figures.

## Pending work

`signoff/pending` lists what is not met or not built yet, a row each, with its reason. `make test`
prints it last and fails if an accuracy gate stands on it. It holds the parts of the plan not built
yet (LVF tables with the 200-sample check, the surrogate, the baseline and diff), the two planted
faults of those steps, the open cases of the plan's reviews, two of them half built with the Monte
Carlo samples, the unstressed controls that move their arc past the floor, the fourteen side states
whose grid is marked failed inside the bound, and three targets: the cost a point, CI within 45
minutes on two cores, and every timed path within 5 %. The last row also gives 10 % on the receiver
class as unmet, with the class's best figure. The gate itself judges that class at 20 % and fails
CI past it. The design review of hazewatch, in `doc/`, keeps the findings of each review and what
covers each.

## Packages

The package needs liberty-parser, NumPy, Matplotlib and pycosat, and its tests need pytest and
pytest-xdist, which spreads them over the cores. All six come from PyPI. pycosat builds from
source, so `.ci/run` installs gcc and the Python headers when they are missing.

The path search was asked for with python-sat, whose conflict budget would bound it by conflicts.
PyPI here does not serve python-sat, so the bench uses pycosat, the picosat solver, which is the
nearest served package. picosat offers a propagation limit and no conflict limit, so the search is
bounded by a count of propagations, never by seconds.
