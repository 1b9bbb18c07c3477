# hazewatch

hazewatch is a regression bench for IHP SG13G2 standard cells. It characterises cells with ngspice on the
kit's own layouts, writes Liberty that OpenSTA reads, and checks every written table against direct
ngspice runs it never used to build that table. Later steps add Yosys mapping and SDF, NBTI-aged
corners, LVF `ocv_sigma` tables, an aged-delay surrogate and a diff against a committed baseline. This first slice
builds fresh Liberty for sg13g2_inv_8 and sg13g2_nand3_1 at 1.20 V and 1.08 V.

## Design

| Step | What it does | Where |
|---|---|---|
| Kit reader | Takes thresholds, units, `slew_derate_from_library`, each cell's own `index_1`, `index_2` and `max_capacitance`, its pins and `function` from the kit's Liberty, and the area from the kit's LEF. No table value is read. | `hazewatch/kit.py` |
| Arcs | Derives every input to output arc, each sensitising side state with its `when` and `sdf_cond`, the timing sense and both edges. | `hazewatch/logic.py` |
| Decks and engine | Renders SPICE deck templates, runs them one worker a run folder and one thread a run, and caches results under `build/cache/` by the SHA-256 of the deck, every file it loads and the ngspice version. | `hazewatch/decks/`, `hazewatch/spice.py`, `hazewatch/pool.py` |
| Characterisation | Measures `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` on each cell's kit grid on the netlist that `signoff extract` wrote, refines each table on its own axes for at most three rounds, and measures input capacitance as charge over swing. | `hazewatch/characterize.py`, `hazewatch/grid.py` |
| Liberty writer | Writes one library a corner, named `hazewatch_sg13g2_<corner>`, with the kit's thresholds, units and derate. | `hazewatch/liberty.py` |
| Own checks | Unseen points, timed paths and the pending list. | `hazewatch/checks.py`, `hazewatch/paths.py`, `sta/paths.tcl` |

A side state's output must settle within 1 % of its rail before each edge. A point that fails to
measure or settle is run again with twice the window, at most twice, and then the run fails. No value
is ever given without a simulation.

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
| `make test` | Runs the unit tests, the same characterisation, both own checks and `signoff run signoff/fresh.toml`, prints the time of each stage and the mean ngspice cost of a point, and prints `signoff/pending` last |

`make bench JOBS=2` limits the worker count. It defaults to the number of cores. Once the virtual
environment exists, you can run each part on its own.

| Command | What it does |
|---|---|
| `.venv/bin/hazewatch run -j N` | Characterises and writes Liberty with N workers |
| `.venv/bin/hazewatch check unseen` | The unseen-point gate on the written libraries |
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
| `build/checks/left_out` | Cells left out of a library because a table missed an unseen point, with the measured error |
| `build/reports/stages.txt` | Points, simulated points, wall time and ngspice CPU of each characterisation stage |
| `build/reports/signoff_fresh.txt` | What `signoff run signoff/fresh.toml` printed |
| `liberty/sg13g2_inv_8_fresh_1p20.lib` | A committed sample, cut by `make sample` from a finished `make bench` |

## Settings

`hazewatch.toml` is the default configuration. An unknown corner key, a missing key or a value of the
wrong type stops the run.

| Section | Key | Default | Meaning |
|---|---|---|---|
| `[kit]` | `root` | `$PDK_ROOT/ihp-sg13g2` | Kit folder, `/opt/pdk` when `PDK_ROOT` is not set |
| `[kit]` | `liberty`, `lef`, `models`, `osdi` | kit paths | Typical Liberty, LEF, ngspice models and OSDI files |
| `[bench]` | `cells` | inv_8, nand3_1 | Cells to characterise |
| `[bench]` | `netlist` | `build/extracted/{cell}.spice` | Netlist of each cell, as `signoff extract` writes it |
| `[measure]` | `settle_pct` | 1.0 | Settling bound before each edge, in % of the swing |
| `[measure]` | `retries` | 2 | Runs of a failed point with a doubled window |
| `[refinement]` | `rounds`, `error_pct`, `error_ps` | 3, 5.0, 2.0 | Refinement rounds and the error that adds a grid point |
| `[unseen]` | `draws`, `seed` | 12, 4242 | Fixed-seed points drawn inside each table, on top of the interval centres |
| `[unseen]` | `error_pct`, `error_ps` | 5.0, 2.0 | Bound of the unseen-point gate, the larger of the two |
| `[paths]` | `design`, `top` | `designs/chain.v`, `chain` | Structural netlist of the timed path |
| `[paths]` | `input_slew_ns`, `load_pf`, `error_pct` | 0.1, 0.02, 10.0 | Path input ramp, output load and bound |
| `[[corner]]` | `name`, `process`, `vdd`, `temp` | fresh_1p20 and fresh_1p08 | Corners to characterise |

## Accuracy

Three gates guard every written library, and CI fails when one misses.

| Gate | Compares | Bound |
|---|---|---|
| Unseen points | The written table's bilinear value at every interval centre and at 12 fixed-seed draws of each table, against a direct ngspice run. None of these points builds a table. | 5 % or 2 ps, the larger |
| Timed paths | OpenSTA on `designs/chain.v` with each written library, against ngspice on the same extracted netlists with the same input ramp and load, for a rising and a falling input | 10 % |
| Kit median | `signoff run signoff/fresh.toml`, its reference check at fresh_1p20 | the locked limit |

The figures below come from one run, named run F here: `.ci/run` on a clean clone of commit 38f510e,
on two cores (`taskset -c 0,1`) with an empty HOME, on 2026-12-22. An earlier run of commit c2acc98
wrote byte-identical libraries and gave the same figures. The kit median comes from run F's
`signoff run signoff/fresh.toml`. Sign-off prints the median over all cells of the corner, 6.15 %
over 2819 entries, and names sg13g2_inv_8 as furthest at 8.32 %. The figure for sg13g2_nand3_1 is
the median of its 1209 rows in the reference table that sign-off wrote in the same
run, `build/signoff/fresh/models/reference.fresh_1p20.csv`. The kit ships no tables at 1.08 V, so
sign-off compares nothing there. The timed path holds both cells, so both carry its worst error.

| Cell | Corner | Kit median error | Worst unseen point (share of bound) | Worst timed path |
|---|---|---|---|---|
| sg13g2_inv_8 | fresh_1p20 | 8.32 % | −4.15 %, −4.78 ps, `cell_rise` at (2.429625 ns, 0.012638 pF) (0.83) | +8.05 %, rising input |
| sg13g2_nand3_1 | fresh_1p20 | 4.34 % | −4.76 %, −7.66 ps, `cell_fall` at (0.40725 ns, 0.0038 pF) (0.95) | +8.05 %, rising input |
| sg13g2_inv_8 | fresh_1p08 | not compared | −4.32 %, −6.91 ps, `cell_rise` at (2.5074 ns, 0.012638 pF) (0.86) | +8.37 %, rising input |
| sg13g2_nand3_1 | fresh_1p08 | not compared | −4.98 %, −13.40 ps, `cell_fall` at (0.79635 ns, 0.0038 pF) (1.00) | +8.37 %, rising input |

The unseen-point gate made between 5580 and 5883 comparisons a cell and corner. The worst point of
sg13g2_nand3_1 at fresh_1p08 passes just inside its bound, so a small change of models or options
may push it over.

OpenSTA reads every path slower than ngspice. Run F's paths, in ns:

| Corner | Input edge | OpenSTA | ngspice | Error |
|---|---|---|---|---|
| fresh_1p20 | rise | 0.44731 | 0.41398 | +8.05 % |
| fresh_1p20 | fall | 0.48180 | 0.45671 | +5.49 % |
| fresh_1p08 | rise | 0.57612 | 0.53162 | +8.37 % |
| fresh_1p08 | fall | 0.62349 | 0.58923 | +5.81 % |

Most of that error comes from the input capacitance. Charge over the whole swing gives sg13g2_inv_8
pin A 0.0238 pF at 1.20 V, where the kit's own Liberty gives 0.0225 pF. The larger load slows each
sg13g2_nand3_1 stage that drives an inv_8 in the table lookup, but not in ngspice. A one-off run of
the product's deck at slew 0.3294 ns and the centre load, with the charge window cut to the input
ramp alone, read 0.0197 pF, further from the kit on the other side. That deck is not kept, and the
bench keeps the whole swing.

A cell whose table misses an unseen point is left out of the written library and listed by name with
its measured error in `build/checks/left_out`, and the unseen-point gate then fails until the cell
has a pending row.

## Performance

`make test` prints the time of each stage and `build/reports/stages.txt`. Run F took 31 min 22 s
in all, with 59 min 35 s of user CPU.

| Stage | Time |
|---|---|
| Set-up of the virtual environment, the rest of the run | about 38 s |
| Unit tests | 28 s |
| `signoff extract` | 1 s |
| Characterisation | 1800 s |
| Unseen points, own check | 1 s |
| Timed paths | 9 s |
| `signoff run signoff/fresh.toml` | 5 s |

Characterisation by step, from the same run:

| Step | Points simulated | Wall s | ngspice CPU s |
|---|---|---|---|
| Kit grid | 392 | 107.9 | 213.8 |
| Refinement round 1 checks | 960 | 237.3 | 459.2 |
| Refinement round 2 checks | 1648 | 314.8 | 619.3 |
| Refinement round 3 checks | 1818 | 422.6 | 827.2 |
| Unseen points | 2324 | 712.1 | 1412.0 |

The mean cost of a point was 0.494 s of ngspice CPU over 7142 simulated points. The earlier run of
commit c2acc98 took 37 min 20 s, at 0.595 s a point, while other work ran on the machine's other
cores. Each refinement round adds only interval centres that its checks have already simulated, so
no round simulated a point of its own. Run again on the earlier run's build folder,
`hazewatch run -j 2` read every deck from `build/cache/` and took 10 s on two cores.

## Pending work

`signoff/pending` lists what is not met or not built yet, a row each, with its reason. `make test`
prints it last and fails if an accuracy gate stands on it. It holds the five cells of the first
release not built yet at both fresh corners, the parts of the plan not built yet (ageing, Monte Carlo
and LVF, the surrogate, the baseline and diff, Yosys mapping and SDF), the three planted faults, and
the cases of the plan's second review. `doc/design_review.rst` keeps the findings of the design review
and what covers each.

## Packages

The package needs liberty-parser and NumPy, and its tests need pytest. All three come from PyPI.
