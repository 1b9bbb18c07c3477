"""Monte Carlo draws, seeds, sigma and failed samples"""

import dataclasses
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from hazewatch import config as configuration
from hazewatch import montecarlo, netlist, spice, stress
from hazewatch.bench import table_sets
from hazewatch.characterize import Stats, run_pilot
from hazewatch.config import ConfigError
from hazewatch.kit import read_kit
from hazewatch.montecarlo import MISMATCH, Condition, MonteCarloError, Plan

# Reuse the configuration writer of the config tests
from test_config import SHIPPED_DATA, changed, write

ROOT = Path(__file__).parent.parent
SHIPPED = ROOT / "hazewatch.toml"

# Read the extracted netlists in place and never touch the shipped build folder
EXTRACTED = (ROOT / "build" / "extracted").resolve()

NAND = "sg13g2_nand3_1"
NOR = "sg13g2_nor2_2"
PIN = "A"
CORNER = "fresh_1p08"
AGED = "aged50_1p08"

# The sample that the single-sample checks draw, so that sample 0 can run before it
SAMPLE = 1

# Samples of the correlation check
SAMPLES = 100

# The bench's repeatability floor of 0.0006 %, the plan's figure
FLOOR = 6e-6

# Identical devices of the draw check
DEVICES = 4
DEVICE_SIZE = "w=0.5u l=0.13u"

# Seeds of the statistical file's check
STAT_SEEDS = range(1, 6)

# The nominal PMOS muew of the kit's mos_tt and mos_tt_stat sections
PMOS_MUEW = 1.052

MEASURES = ("delay_first", "slew_first", "delay_second", "slew_second")

ECHO = re.compile(r'^echo "hazewatch (\S+) seed=(\d+) ', re.MULTILINE)
STOP = re.compile(r"^meas tran level_first find \S+ at=(\S+)n$", re.MULTILINE)


# Bench and decks

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The shipped settings at one supply, building in a folder of its own, with the measured side states piloted."""
    shipped = configuration.load(SHIPPED)
    for name in (NAND, NOR):
        if not (EXTRACTED / f"{name}.spice").is_file():
            pytest.fail(f"{EXTRACTED / name}.spice is missing; run signoff extract first")
    config = dataclasses.replace(shipped, cells=[NAND, NOR], corners=[shipped.corner(CORNER)],
                                 build=tmp_path_factory.mktemp("montecarlo") / "build",
                                 netlist=str(EXTRACTED / "{cell}.spice"))
    header, cells = read_kit(config.liberty, config.lef, config.cells)

    # List each cell's side states with the A side state first
    states = {name: sorted((table_set for table_set in table_sets(config, cells) if table_set.cell.name == name),
                           key=lambda table_set: table_set.arc.related_pin != PIN) for name in (NAND, NOR)}
    assert all(table_set.arc.related_pin == PIN for table_set in (states[NAND][0], states[NOR][0]))

    # Pilot every side state of NAND, which the stand-in runs measure whole, and the A side state of NOR
    piloted = states[NAND] + states[NOR][:1]
    print(f"montecarlo: piloting {', '.join(table_set.label for table_set in piloted)}")
    run_pilot(piloted, config, header, 1, Stats())
    index = {name: shipped.cells.index(name) for name in (NAND, NOR)}
    return SimpleNamespace(shipped=shipped, config=config, header=header, cells=cells, states=states, index=index)


def plan_of(bench, name: str, index: int, repeat: int = 1, netlist: Path | None = None,
            devices: tuple[str, ...] = ()) -> Plan:
    """A fresh mismatch deck of every side state of a cell, the A side state first and listed repeat times.

    Every side state stays in the plan, since the deck drives only the inputs that its arcs switch.
    """
    first, *others = bench.states[name]
    corner = first.corner
    return Plan(first.cell, index, corner, montecarlo.section(corner, MISMATCH), MISMATCH,
                netlist or bench.config.netlist_path(name), devices,
                [Condition(table_set, ()) for table_set in [first] * repeat + others])


def run(deck: spice.Deck, what: str) -> dict:
    results, cached, cpu = spice.run_deck(deck)
    print(f"  {what}: {'cached' if cached else 'ran'}, {cpu:.2f} s of ngspice CPU")
    return results


def seed_of(bench, name: str, sample: int) -> int:
    return montecarlo.seed(bench.index[name], sample, bench.config.montecarlo["seed_step"])


def options_deck(deck: spice.Deck, seed: int) -> spice.Deck:
    """The deck of one sample with .options seed in place of its setseed and mc_source."""
    lines = deck.text.splitlines()
    assert lines.count(f"setseed {seed}") == 1 and lines.count("mc_source") == 1
    kept = [line for line in lines if line not in (f"setseed {seed}", "mc_source")]
    kept.insert(kept.index(".control"), f".options seed={seed}")
    return dataclasses.replace(deck, text="\n".join(kept) + "\n", label=f"{deck.label}, .options seed")


@pytest.fixture(scope="module")
def one_sample(bench):
    """The product's deck of NAND's sample 1 alone, and of sample 0 and then sample 1."""
    config, header = bench.config, bench.header
    plan = plan_of(bench, NAND, bench.index[NAND])
    alone = montecarlo.deck(plan, {SAMPLE: [0]}, 1.0, config, header)
    after = montecarlo.deck(plan, {0: [0], SAMPLE: [0]}, 1.0, config, header)
    print(f"montecarlo: {plan.conditions[0].table_set.label}, sample {SAMPLE} with seed {seed_of(bench, NAND, SAMPLE)}")
    return SimpleNamespace(alone_deck=alone, alone=run(alone, "deck of the sample alone"),
                           after=run(after, "deck of sample 0 and then the sample"))


def figures(values: dict) -> str:
    return ", ".join(f"{key} {values[key] * 1e12:.4f} ps" for key in MEASURES)


def nmos_deck(config, section: str, seeds: list[int]) -> spice.Deck:
    """Identical NMOS, each with its own drain source at one bias, solved once a seed or once without one."""
    lines = [f"* montecarlo test: {DEVICES} identical sg13_lv_nmos under {section}",
             f".lib '{config.models.resolve()}/cornerMOSlv.lib' {section}",
             "Vg g 0 1.2"]
    for number in range(DEVICES):
        lines += [f"Vd{number} d{number} 0 0.6", f"X{number} d{number} g 0 0 sg13_lv_nmos {DEVICE_SIZE}"]
    lines.append(".control")

    def solve(point: str) -> str:
        currents = " ".join(f"i{number}=$&vd{number}#branch" for number in range(DEVICES))
        return f'op\necho "hazewatch {point} {currents}"'

    ids = [f"seed{seed}" for seed in seeds] or ["nominal"]
    if seeds:
        lines += [spice.render("montecarlo_sample.sp", sample=sample, seed=seed, points=solve(point))
                  for sample, (seed, point) in enumerate(zip(seeds, ids))]
    else:
        lines.append(solve(ids[0]))
    lines += [".endc", ".end"]
    return spice.Deck(text="\n".join(lines) + "\n", ids=ids, keys=[f"i{number}" for number in range(DEVICES)],
                      osdi_folder=config.osdi, cache_folder=config.build / "cache", runs_folder=config.build / "runs",
                      label=f"identical NMOS under {section}")


# Draws

def test_devices_of_a_sample_draw_apart(bench):
    print(f"montecarlo: {DEVICES} identical NMOS ({DEVICE_SIZE}) draw apart in each sample and from mos_tt")
    config = bench.config
    seeds = [seed_of(bench, NAND, 0), seed_of(bench, NAND, SAMPLE)]
    nominal = run(nmos_deck(config, "mos_tt", []), "nominal deck")["nominal"]
    drawn = run(nmos_deck(config, "mos_tt_mismatch", seeds), "mismatch deck")
    assert nominal is not None, "the nominal deck printed no currents"
    print(f"  nominal current {-nominal['i0'] * 1e6:.4f} uA, every device " +
          " ".join(f"{-value * 1e6:.4f}" for value in nominal.values()))
    assert len(set(nominal.values())) == 1
    for seed in seeds:
        values = drawn[f"seed{seed}"]
        assert values is not None, f"seed {seed} printed no currents"
        currents = list(values.values())
        spread = (max(currents) - min(currents)) / abs(nominal["i0"]) * 100
        print(f"  seed {seed}: " + " ".join(f"{-value * 1e6:.4f}" for value in currents) +
              f" uA, spread {spread:.2f} % of nominal")
        assert len(set(currents)) == DEVICES, f"seed {seed}: two devices drew the same current"
        assert nominal["i0"] not in currents, f"seed {seed}: a device kept the nominal current"
    first, second = (drawn[f"seed{seed}"] for seed in seeds)
    assert all(first[key] != second[key] for key in first), "a device drew the same current under both seeds"


def test_same_seed_draws_the_same_in_another_deck(bench, one_sample):
    seed = seed_of(bench, NAND, SAMPLE)
    point = montecarlo.point_id(SAMPLE, 0)
    print(f"montecarlo: seed {seed} gives the same figures alone, after sample 0 and under .options seed")
    options = run(options_deck(one_sample.alone_deck, seed), "deck of the sample with .options seed")
    alone, after, by_option = one_sample.alone[point], one_sample.after[point], options[point]
    assert alone is not None and after is not None and by_option is not None
    print(f"  alone:          {figures(alone)}")
    print(f"  after sample 0: {figures(after)}")
    print(f"  .options seed:  {figures(by_option)}")
    assert after == alone
    assert by_option == alone


def test_two_samples_of_one_deck_differ(bench, one_sample):
    print("montecarlo: samples 0 and 1 of one deck draw differently")
    first = one_sample.after[montecarlo.point_id(0, 0)]
    second = one_sample.after[montecarlo.point_id(SAMPLE, 0)]
    assert first is not None and second is not None
    for key in ("delay_first", "delay_second"):
        print(f"  {key}: sample 0 {first[key] * 1e12:.4f} ps, sample {SAMPLE} {second[key] * 1e12:.4f} ps, "
              f"apart by {(second[key] - first[key]) * 1e12:+.4f} ps")
        assert first[key] != second[key]


def test_point_measured_twice_in_one_sample_is_equal(bench, one_sample):
    print("montecarlo: one side state listed twice in a sample measures the same twice and as in a deck of its own")
    plan = plan_of(bench, NAND, bench.index[NAND], repeat=2)
    results = run(montecarlo.deck(plan, {SAMPLE: [0, 1]}, 1.0, bench.config, bench.header), "deck of two points")
    first = results[montecarlo.point_id(SAMPLE, 0)]
    second = results[montecarlo.point_id(SAMPLE, 1)]
    alone = one_sample.alone[montecarlo.point_id(SAMPLE, 0)]
    assert first is not None and second is not None
    print(f"  first:  {figures(first)}")
    print(f"  second: {figures(second)}")
    print(f"  alone:  {figures(alone)}")
    assert first == second
    assert first == alone


def test_union_netlist_at_zero_volts_matches_extracted(bench, one_sample):
    print(f"montecarlo: the union netlist at 0 V and the extracted netlist agree within {FLOOR * 100:.4f} %")

    # Find the devices that any arc of the cell stresses at the shifted corner
    config = dataclasses.replace(bench.config, cells=[NAND],
                                 corners=[bench.shipped.corner(CORNER), bench.shipped.corner(AGED)])
    devices = stress.union(stress.analyse(config, bench.cells, 1), AGED, NAND)
    assert devices, f"no stressed device of {NAND} at {AGED}"
    netlist = montecarlo.union_netlist(config, bench.shipped.corner(CORNER), NAND, devices)
    print(f"  series sources on {' '.join(devices)} in {netlist.name}")

    # Measure the same sample and point on the union netlist
    plan = plan_of(bench, NAND, bench.index[NAND], netlist=netlist, devices=devices)
    deck = montecarlo.deck(plan, {SAMPLE: [0]}, 1.0, config, bench.header)
    for device in devices:
        assert f"alter @v.xdut.v{device.lower()}[dc] = 0\n" in deck.text
    union = run(deck, "deck on the union netlist")[montecarlo.point_id(SAMPLE, 0)]
    extracted = one_sample.alone[montecarlo.point_id(SAMPLE, 0)]
    assert union is not None
    print(f"  union:     {figures(union)}")
    print(f"  extracted: {figures(extracted)}")
    for key in ("delay_first", "delay_second"):
        relative = abs(union[key] / extracted[key] - 1)
        print(f"  {key}: {relative * 100:.6f} % apart")
        assert relative <= FLOOR


@pytest.fixture(scope="module")
def aged(bench):
    """NAND's union netlist and its A side state at the shifted corner, piloted, in the bench's own build."""
    config = dataclasses.replace(bench.config, cells=[NAND],
                                 corners=[bench.shipped.corner(CORNER), bench.shipped.corner(AGED)])
    stresses = netlist.prepare(config, {NAND: bench.cells[NAND]}, 1)
    devices = stress.union(stresses, AGED, NAND)
    state = next(table_set for table_set in table_sets(config, bench.cells)
                 if table_set.corner.name == AGED and table_set.arc.related_pin == PIN)
    run_pilot([state], config, bench.header, 1, Stats())
    shifted = next(entry.devices for entry in stresses if entry.corner == AGED and entry.related_pin == PIN)
    union = montecarlo.union_netlist(config, bench.shipped.corner(CORNER), NAND, devices)
    return SimpleNamespace(config=config, devices=devices, state=state, shifted=tuple(shifted), union=union)


def test_aged_point_shares_the_draw_and_matches_its_arc_netlist(bench, aged, one_sample):
    print(f"montecarlo: in one sample, {PIN} fresh, {PIN} at {AGED}, another side state and {PIN} fresh again on the "
          "union netlist, against the aged arc netlist under the same seed")
    config, header = aged.config, bench.header
    first, *others = bench.states[NAND]
    plan = Plan(first.cell, bench.index[NAND], first.corner, montecarlo.section(first.corner, MISMATCH), MISMATCH,
                aged.union, aged.devices, [Condition(first, ()), Condition(aged.state, aged.shifted),
                                           Condition(others[0], ()), Condition(first, ())])
    deck = montecarlo.deck(plan, {SAMPLE: [0, 1, 2, 3]}, 1.0, config, header)
    for device in aged.devices:
        volts = "0.05" if device in aged.shifted else "0"
        assert f"alter @v.xdut.v{device.lower()}[dc] = {volts}\n" in deck.text
    values = run(deck, f"deck on the union netlist, {' '.join(aged.shifted)} shifted for the aged point")
    fresh, shifted, _, again = (values[montecarlo.point_id(SAMPLE, number)] for number in range(4))

    # Measure the aged point alone on its own arc netlist, drawn by .options seed
    arc = config.arc_netlist(aged.state.corner, NAND, PIN, aged.state.arc.output, aged.state.state.when)
    alone_plan = Plan(first.cell, bench.index[NAND], first.corner, plan.section, MISMATCH, arc, (),
                      [Condition(aged.state, ())])
    alone = options_deck(montecarlo.deck(alone_plan, {SAMPLE: [0]}, 1.0, config, header), seed_of(bench, NAND, SAMPLE))
    by_arc = run(alone, "aged arc netlist under .options seed")[montecarlo.point_id(SAMPLE, 0)]
    print(f"  fresh:          {figures(fresh)}")
    print(f"  fresh again:    {figures(again)}")
    print(f"  aged, union:    {figures(shifted)}")
    print(f"  aged, arc:      {figures(by_arc)}")

    # Hold the fresh points equal, the aged one to its arc netlist, and the rise slower
    assert fresh == again
    for key in MEASURES:
        assert abs(fresh[key] / one_sample.alone[montecarlo.point_id(SAMPLE, 0)][key] - 1) <= FLOOR
        assert abs(shifted[key] / by_arc[key] - 1) <= FLOOR
    slowdown = shifted["delay_second"] / fresh["delay_second"] - 1
    print(f"  rising output slows by {slowdown * 100:+.3f} % at 50 mV")
    assert slowdown > FLOOR


def test_missing_or_misnamed_series_source_fails(bench, aged, tmp_path):
    print("montecarlo: a union netlist without a device's source fails before ngspice, a misnamed alter in ngspice")
    first = bench.states[NAND][0]
    renamed = tmp_path / "renamed.spice"
    device = aged.shifted[0]
    renamed.write_text(aged.union.read_text().replace(f"\nV{device} ", f"\nVother{device} "))
    plan = Plan(first.cell, bench.index[NAND], first.corner, montecarlo.section(first.corner, MISMATCH), MISMATCH,
                renamed, aged.devices, [Condition(aged.state, aged.shifted)])
    with pytest.raises(MonteCarloError, match=f"no series source on {device}") as error:
        montecarlo.deck(plan, {SAMPLE: [0]}, 1.0, aged.config, bench.header)
    print(f"  {error.value}")

    # Let ngspice meet an alter of a source that the circuit lacks
    plan = dataclasses.replace(plan, netlist=aged.union)
    deck = montecarlo.deck(plan, {SAMPLE: [0]}, 1.0, aged.config, bench.header)
    wrong = deck.text.replace(f"@v.xdut.v{device.lower()}[dc]", "@v.xdut.vnothing[dc]", 1)
    assert wrong != deck.text
    with pytest.raises(spice.SpiceError, match="no such device") as error:
        spice.run_deck(dataclasses.replace(deck, text=wrong))
    print(f"  {str(error.value).split(';')[0]}")


def pearson(first: list[float], second: list[float]) -> float:
    mean_first = math.fsum(first) / len(first)
    mean_second = math.fsum(second) / len(second)
    cross = math.fsum((a - mean_first) * (b - mean_second) for a, b in zip(first, second))
    spread_first = math.fsum((a - mean_first) ** 2 for a in first)
    spread_second = math.fsum((b - mean_second) ** 2 for b in second)
    return cross / math.sqrt(spread_first * spread_second)


def test_cells_draw_independently(bench):
    nand, nor = bench.index[NAND], bench.index[NOR]
    print(f"montecarlo: {SAMPLES} samples of {NAND} {PIN} (index {nand}) and {NOR} {PIN} (index {nor}) at {CORNER} "
          "correlate within sampling noise (finding DR24)")

    # Measure the A side state alone in each sample of each deck
    # The control runs NOR on NAND's index, so that both cells draw the same seeds.
    plans = [plan_of(bench, NAND, nand), plan_of(bench, NOR, nor), plan_of(bench, NOR, nand)]
    requests = {sample: [0] for sample in range(SAMPLES)}
    decks = [montecarlo.deck(plan, requests, 1.0, bench.config, bench.header) for plan in plans]
    outcomes, cpu, _ = montecarlo.run_all(decks, 1, "correlation check")
    print(f"  {len(decks)} decks of {SAMPLES} samples, {cpu:.1f} s of ngspice CPU")
    series = {"cell_fall": [], "cell_rise": []}
    for plan, outcome in zip(plans, outcomes):
        rows = []
        for sample in range(SAMPLES):
            values = outcome[montecarlo.point_id(sample, 0)]
            assert montecarlo.accept(plan, sample, 0, values, bench.config), (
                f"{plan.label} index {plan.index}: sample {sample} did not measure")
            rows.append(montecarlo.delays(values, plan.conditions[0].table_set.state.sense))
        for edge, values in series.items():
            values.append([row[edge] for row in rows])

    # Bound Fisher's z at three sigma
    # Under independence atanh(r) is normal with a sigma of 1 / sqrt(n - 3), and near zero it equals r.
    bound = 3 / math.sqrt(SAMPLES - 3)
    for edge, (first, second, control) in series.items():
        sigmas = " and ".join(f"{montecarlo.sample_sigma(values) * 1000:.3f}" for values in (first, second))
        own, shared = pearson(first, second), pearson(first, control)
        print(f"  {edge}: sigma {sigmas} ps, correlation {own:+.3f} (z {math.atanh(own):+.3f}) on own seeds, "
              f"{shared:+.3f} (z {math.atanh(shared):+.3f}) with {NOR} on {NAND}'s seeds, bound on z {bound:.3f}")
    first, second, control = series["cell_fall"]
    independent, shared = pearson(first, second), pearson(first, control)
    assert abs(math.atanh(independent)) <= bound, (
        f"cell_fall delays correlate by {independent:+.3f} over {SAMPLES} samples, past Fisher's bound {bound:.3f}")

    # Show that the check fails where both cells draw the same seeds
    assert abs(math.atanh(shared)) > bound, (
        f"the control on shared seeds correlates by only {shared:+.3f}, within the bound {bound:.3f}")


def test_sigma_against_one_deck_a_seed(bench):
    print(f"montecarlo: the product's mean and sigma of {NAND} {PIN} at {CORNER} over {SAMPLES} samples against "
          f"{SAMPLES} decks of one sample each under .options seed, summed here with numpy")
    config, header = bench.config, bench.header
    first = bench.states[NAND][0]
    plan = Plan(first.cell, bench.index[NAND], first.corner, montecarlo.section(first.corner, MISMATCH), MISMATCH,
                config.netlist_path(NAND), (), [Condition(first, ())])

    # Take the product's sigma rows
    found = montecarlo.measure([plan], SAMPLES, config, header, 2, Stats(), "product sigma")
    rows = {row["edge"]: row for row in montecarlo.sigma_rows(montecarlo.sample_rows([plan], SAMPLES, found, config))}

    # Run each seed in a deck of its own and sum by hand
    # NAND's A edge inverts, so the rising input gives the falling output.
    decks = [options_deck(montecarlo.deck(plan, {sample: [0]}, 1.0, config, header), seed_of(bench, NAND, sample))
             for sample in range(SAMPLES)]
    outcomes, cpu, _ = montecarlo.run_all(decks, 2, "one deck a seed")
    print(f"  {len(decks)} decks, {cpu:.1f} s of ngspice CPU")
    delays = {"fall": [], "rise": []}
    for sample, outcome in enumerate(outcomes):
        values = outcome[montecarlo.point_id(sample, 0)]
        assert values is not None, f"seed {seed_of(bench, NAND, sample)} did not measure"
        delays["fall"].append(values["delay_first"] * 1e9)
        delays["rise"].append(values["delay_second"] * 1e9)
    for edge, values in delays.items():
        mean, sigma = float(numpy.mean(values)), float(numpy.std(values, ddof=1))
        row = rows[edge]
        print(f"  {edge}: product mean {row['mean_ns'] * 1000:.4f} ps sigma {row['sigma_ns'] * 1000:.4f} ps, "
              f"by hand mean {mean * 1000:.4f} ps sigma {sigma * 1000:.4f} ps")
        assert row["samples"] == SAMPLES
        assert row["mean_ns"] == pytest.approx(mean, rel=1e-9)
        assert row["sigma_ns"] == pytest.approx(sigma, rel=1e-9)

    # Require the two edges apart, so that a swap would show
    assert abs(rows["rise"]["sigma_ns"] / rows["fall"]["sigma_ns"] - 1) > 0.2


def test_deck_of_one_side_state_holds_its_side_pins(bench):
    plan = plan_of(bench, NAND, bench.index[NAND])
    plan.conditions = plan.conditions[:1]
    state = plan.conditions[0].table_set.state
    point = montecarlo.point_id(SAMPLE, 0)
    print(f"montecarlo: a deck of {plan.conditions[0].table_set.label} alone drives and holds every input")
    deck = montecarlo.deck(plan, {SAMPLE: [0]}, 1.0, bench.config, bench.header)
    sources = [line for line in deck.text.splitlines() if line.lower().startswith(("vin_", "alter @vin_"))]
    print("  " + "\n  ".join(sources))
    print(f"  {point} measured {run(deck, 'deck of the side state alone')[point]}")
    for pin, _ in state.levels:
        assert any(line.startswith(f"Vin_{pin} ") for line in sources), f"side pin {pin} has no source and floats"
        assert any(line.startswith(f"alter @vin_{pin}[pwl]") for line in sources), f"side pin {pin} is not held"


# Sigma

def test_die_to_die_takes_the_profiles_side_states(bench):
    print("montecarlo: the ci profile's die-to-die deck holds each cell's first side state, the library's every one")
    config = dataclasses.replace(bench.config, corners=[bench.shipped.corner("fresh_1p20")], cells=[NAND])
    sets = table_sets(config, bench.cells)
    counts = {}
    for profile in ("ci", "library"):
        chosen = [plan for plan in montecarlo.plans(sets, [], config, profile) if plan.kind == montecarlo.DIE_TO_DIE]
        counts[profile] = [len(plan.conditions) for plan in chosen]
        print(f"  {profile}: {counts[profile]} side states")
    assert counts == {"ci": [1], "library": [len(sets)]}
    assert len(sets) == 3


def test_sigma_by_hand():
    values = [1.0, 2.0, 4.0, 7.0]
    print(f"montecarlo: sample sigma of {values} divides by n - 1")

    # Work it out by hand, with a mean of 3.5 and squared deviations of 6.25, 2.25, 0.25 and 12.25 summing to 21
    by_hand = math.sqrt(21 / 3)
    over_n = math.sqrt(21 / 4)
    sigma = montecarlo.sample_sigma(values)
    print(f"  sigma {sigma:.6f}, by hand {by_hand:.6f}, with n it would be {over_n:.6f}")
    assert sigma == pytest.approx(by_hand, rel=1e-12)
    assert sigma != pytest.approx(over_n, rel=1e-3)
    for wrong in ([5.0], [], [1.0, math.nan, 2.0], [1.0, math.inf]):
        with pytest.raises(MonteCarloError):
            montecarlo.sample_sigma(wrong)


# Failed samples

def stand_in_delay(seed: int) -> float:
    """The first edge's delay in seconds that the stand-in prints for a seed, apart for every sample."""
    return 1.2e-10 + 1e-14 * (seed % 1000)


def result_lines(deck: spice.Deck, levels: dict[str, str]) -> list[str]:
    """The lines that ngspice prints for every point of a deck, with the deck's own seed and settled figures."""
    figures = {"slew_first": "1.5e-10", "delay_second": "1.1e-10", "slew_second": "1.4e-10", **levels}
    lines = []
    for point, seed in ECHO.findall(deck.text):
        figures["delay_first"] = f"{stand_in_delay(int(seed)):.6g}"
        words = [f"{key}={seed if key == 'seed' else figures.get(key, '0')}" for key in deck.keys]
        lines.append(f"hazewatch {point} " + " ".join(words))
    return lines


class StandInPool:
    """Stand-in for run_all that prints settled lines for every point, each passed through a change."""

    def __init__(self, levels: dict[str, str], change):
        self.levels = levels
        self.change = change
        self.tries: list[list[spice.Deck]] = []

    def __call__(self, decks, jobs, stage):
        self.tries.append(decks)
        outcomes = []
        for deck in decks:
            lines = []
            for line in result_lines(deck, self.levels):
                changed_line = self.change(len(self.tries), line.split()[1], line)
                if changed_line is not None:
                    lines.append(changed_line)
            outcomes.append(spice.parse_log("\n".join(lines), deck.ids, deck.keys))
        return outcomes, 0.0, 0


def window(deck: spice.Deck, point: str) -> float:
    """The first edge's window of a point in ns, from the input ramp's start to its level measure."""
    block = deck.text[deck.text.index(f"* point {point},"):]
    return float(STOP.search(block).group(1)) - montecarlo.START_NS


def test_samples_that_draw_the_same_fail(bench, monkeypatch):
    config = bench.config
    plan = plan_of(bench, NAND, bench.index[NAND])
    print("montecarlo: two samples whose every point prints the same delays fail the run, as a lost reload would")
    pool = StandInPool(settled_levels(bench), lambda attempt, point, line: re.sub(
        r"delay_first=\S+", f"delay_first={stand_in_delay(0):.6g}", line))
    monkeypatch.setattr(montecarlo, "run_all", pool)
    with pytest.raises(MonteCarloError, match="drew nothing new") as error:
        montecarlo.measure([plan], 2, config, bench.header, 1, Stats(), "same draw")
    print(f"  error: {error.value}")


def test_sigma_of_zero_fails():
    print("montecarlo: a group whose samples all read one delay fails")
    rows = [{"cell": "sg13g2_nand3_1", "related_pin": "A", "output": "Y", "when": "B&C", "corner": "fresh_1p08",
             "edge": "fall", "section": "mos_tt_mismatch", "delay_ns": 0.5} for _ in range(3)]
    with pytest.raises(MonteCarloError, match="sigma of 0"):
        montecarlo.sigma_rows(rows)
    rows[1] = {**rows[1], "delay_ns": 0.51}
    print(f"  with one sample apart the sigma is {montecarlo.sigma_rows(rows)[0]['sigma_ns']:.6f} ns")


def settled_levels(bench) -> dict[str, str]:
    """Output levels on the new rail after each edge of NAND A, whose first output edge falls."""
    vdd = bench.states[NAND][0].corner.vdd
    return {"level_first": "0", "level_second": f"{vdd:g}"}


def test_failing_sample_fails_the_run(bench, monkeypatch):
    config = bench.config
    plan = plan_of(bench, NAND, bench.index[NAND])
    seed = seed_of(bench, NAND, SAMPLE)
    failing = montecarlo.point_id(SAMPLE, 0)
    print(f"montecarlo: a point of sample {SAMPLE} (seed {seed}) that never measures fails the run after "
          f"{config.retries + 1} tries")
    pool = StandInPool(settled_levels(bench), lambda attempt, point, line: None if point == failing else line)
    monkeypatch.setattr(montecarlo, "run_all", pool)
    with pytest.raises(MonteCarloError) as error:
        montecarlo.measure([plan], 2, config, bench.header, 1, Stats(), "failing sample")
    message = str(error.value)
    print(f"  {len(pool.tries)} tries, error: {message}")
    assert len(pool.tries) == config.retries + 1
    assert all(failing in decks[0].ids for decks in pool.tries)
    assert plan.conditions[0].table_set.label in message
    assert f"sample {SAMPLE} (seed {seed})" in message


def test_point_that_fails_once_is_retried_in_its_sample(bench, monkeypatch):
    config = bench.config
    plan = plan_of(bench, NAND, bench.index[NAND])
    seed = seed_of(bench, NAND, SAMPLE)
    failing = montecarlo.point_id(SAMPLE, 0)
    print(f"montecarlo: a point of sample {SAMPLE} that fails once runs again with seed {seed} and is kept")
    pool = StandInPool(settled_levels(bench),
                       lambda attempt, point, line: None if attempt == 1 and point == failing else line)
    monkeypatch.setattr(montecarlo, "run_all", pool)
    found = montecarlo.measure([plan], 2, config, bench.header, 1, Stats(), "retried sample")
    assert len(pool.tries) == 2
    [first], [retry] = pool.tries
    print(f"  try 1 points {first.ids}, try 2 points {retry.ids}")
    assert retry.ids == [failing]

    # Check that the retry reloads the same sample's draw with a doubled window
    lines = retry.text.splitlines()
    assert [line for line in lines if line.startswith("setseed")] == [f"setseed {seed}"]
    assert lines.count("mc_source") == 1
    stops = [window(deck, failing) for deck in (first, retry)]
    print(f"  retry deck sets seed {seed}, first window {stops[0]:.4f} ns, retry window {stops[1]:.4f} ns")
    assert stops[1] == pytest.approx(2 * stops[0], rel=1e-4)
    assert sorted(found) == [(0, sample, number) for sample in range(2) for number in range(len(plan.conditions))]
    assert found[(0, SAMPLE, 0)] == {"cell_fall": pytest.approx(stand_in_delay(seed) * 1e9),
                                     "cell_rise": pytest.approx(0.11)}


def garble(line: str) -> str:
    return re.sub(r"delay_first=(\S+)0", r"delay_first=\1O", line)


def empty(line: str) -> str:
    return re.sub(r"delay_first=\S+", "delay_first=", line)


def drop_key(line: str) -> str:
    return " ".join(word for word in line.split() if not word.startswith("slew_second="))


def wrong_seed(line: str) -> str:
    seed = re.search(r"seed=(\d+)", line).group(1)
    return line.replace(f"seed={seed}", f"seed={int(seed) + 1}")


def unsettled(line: str) -> str:
    return re.sub(r"level_second=\S+", "level_second=0.9", line)


DEFECTS = {"a garbled number": garble, "an empty value": empty, "a missing key": drop_key, "a wrong seed": wrong_seed,
           "an unsettled output": unsettled, "no result line": lambda line: None}


@pytest.mark.parametrize("defect", DEFECTS)
def test_garbled_or_missing_line_fails(bench, monkeypatch, defect):
    config = bench.config
    plan = plan_of(bench, NAND, bench.index[NAND])
    deck = montecarlo.deck(plan, {SAMPLE: [0]}, 1.0, config, bench.header)
    point = montecarlo.point_id(SAMPLE, 0)
    print(f"montecarlo: a point with {defect} is refused and fails the run once retries are spent")

    # Accept the sound line, then refuse the changed one
    [line] = result_lines(deck, settled_levels(bench))
    sound = spice.parse_log(line, deck.ids, deck.keys)[point]
    assert montecarlo.accept(plan, SAMPLE, 0, sound, config)
    changed_line = DEFECTS[defect](line)
    parsed = spice.parse_log(changed_line or "", deck.ids, deck.keys)[point]
    print(f"  line: {changed_line}")
    print(f"  parsed: {parsed}")
    assert not montecarlo.accept(plan, SAMPLE, 0, parsed, config)

    # Fail the run when every try prints it
    pool = StandInPool(settled_levels(bench),
                       lambda attempt, name, text: DEFECTS[defect](text) if name == point else text)
    monkeypatch.setattr(montecarlo, "run_all", pool)
    with pytest.raises(MonteCarloError, match=f"sample {SAMPLE} "):
        montecarlo.measure([plan], 2, config, bench.header, 1, Stats(), f"point with {defect}")
    print(f"  raised after {len(pool.tries)} tries")
    assert len(pool.tries) == config.retries + 1


# Seeds and settings

def test_seed_ranges_never_overlap():
    config = configuration.load(SHIPPED)
    step = config.montecarlo["seed_step"]
    print(f"montecarlo: the seeds of {len(config.cells)} cells and {step} samples each never meet")
    ranges = [{montecarlo.seed(index, sample, step) for sample in range(step)} for index in range(len(config.cells))]
    for index, seeds in enumerate(ranges):
        assert len(seeds) == step
        for other in ranges[index + 1:]:
            assert not seeds & other
    print(f"  cell 0 draws {min(ranges[0])} to {max(ranges[0])}, cell {len(ranges) - 1} "
          f"{min(ranges[-1])} to {max(ranges[-1])}")
    for sample in (step, step + 1, -1):
        with pytest.raises(MonteCarloError):
            montecarlo.seed(1, sample, step)


def test_config_refuses_montecarlo_settings(tmp_path):
    print("montecarlo: the configuration refuses samples outside 2 to seed_step and a wrong die-to-die corner")
    settings = SHIPPED_DATA["montecarlo"]
    step = settings["seed_step"]
    for samples in (2, step):
        config = configuration.load(write(tmp_path, changed(montecarlo={**settings, "samples": samples})))
        assert config.montecarlo["samples"] == samples
    for samples in (1, step + 1):
        with pytest.raises(ConfigError, match="montecarlo.samples"):
            configuration.load(write(tmp_path, changed(montecarlo={**settings, "samples": samples})))

    # Refuse an unknown corner and a shifted one
    shifted = {"name": "nokit_aged", "process": "mos_tt", "vdd": 1.2, "temp": 25, "shift_mv": 50}
    corners = SHIPPED_DATA["corner"] + [shifted]
    for corner in ("nokit_corner", "nokit_aged"):
        data = changed(montecarlo={**settings, "die_to_die_corner": corner}, corner=corners)
        with pytest.raises(ConfigError, match="die_to_die_corner") as error:
            configuration.load(write(tmp_path, data))
        print(f"  {corner}: {error.value}")


# The kit's statistical file

def test_kit_pmos_muew_stays_nominal(bench):
    """Record the kit's behaviour: a change of the kit's statistical file fails this test and shows."""
    config = bench.config
    print("montecarlo: records the kit's mos_tt_stat draw of sg13g2_lv_pmos_muew, whose line lacks a comma")
    stat_file = config.models / "sg13g2_moslv_stat.lib"
    [line] = [text for text in stat_file.read_text().splitlines() if text.startswith(".param mc_sg13g2_lv_pmos_muew")]
    print(f"  {stat_file.name}: {line}")
    assert re.search(r"0\.0235\s+num_sigmas", line), "the PMOS muew line has changed"

    # Print both parameters through sources for each seed
    lines = ["* montecarlo test: statistical muew parameters",
             f".lib '{config.models.resolve()}/cornerMOSlv.lib' mos_tt_stat",
             "Vp p 0 {sg13g2_lv_pmos_muew}", "Rp p 0 1k", "Vn n 0 {sg13g2_lv_nmos_muew}", "Rn n 0 1k", ".control"]
    lines += [spice.render("montecarlo_sample.sp", sample=sample, seed=seed,
                           points=f'op\necho "hazewatch seed{seed} pmos=$&v(p) nmos=$&v(n)"')
              for sample, seed in enumerate(STAT_SEEDS)]
    lines += [".endc", ".end"]
    deck = spice.Deck(text="\n".join(lines) + "\n", ids=[f"seed{seed}" for seed in STAT_SEEDS], keys=["pmos", "nmos"],
                      osdi_folder=config.osdi, cache_folder=config.build / "cache", runs_folder=config.build / "runs",
                      label="statistical muew")
    results = run(deck, "statistical deck")
    for seed in STAT_SEEDS:
        values = results[f"seed{seed}"]
        assert values is not None, f"seed {seed} printed no parameters"
        print(f"  seed {seed}: sg13g2_lv_pmos_muew {values['pmos']:.6g}, sg13g2_lv_nmos_muew {values['nmos']:.6g}")
    pmos = [results[f"seed{seed}"]["pmos"] for seed in STAT_SEEDS]
    nmos = [results[f"seed{seed}"]["nmos"] for seed in STAT_SEEDS]
    assert pmos == [PMOS_MUEW] * len(pmos), "the PMOS muew now varies; the kit's statistical file has changed"
    assert len(set(nmos)) == len(nmos)
