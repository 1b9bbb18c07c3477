"""ngspice engine tests"""

import json
import os
import re
import shutil
from pathlib import Path

import pytest

from hazewatch import spice
from hazewatch.spice import Deck, SpiceError, cache_key, loaded_files, parse_log, render, run_deck, spiceinit_text

KIT = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice")
MODELS = KIT / "models"
OSDI = KIT / "osdi"
CASES = Path(__file__).parent / "cases"
INVERTER = CASES / "engine_inverter.spice"
KEYS = ["delay_first", "slew_first", "delay_second", "slew_second",
        "level_first", "level_second", "charge_first", "charge_second"]


def point_line(point: str, **overrides) -> str:
    values = {key: "1e-11" for key in KEYS}
    values.update(overrides)
    return f"hazewatch {point} " + " ".join(f"{key}={value}" for key, value in values.items())


def inverter_deck(models: Path) -> str:
    """One point of the two-device inverter at 1.2 V, 0.1 ns and 10 fF, with the given model folder."""
    point = render(
        "delay_point.sp", id="p0", pin="A", output="Y", load="0.01p", ramp_end="0.216667n",
        t1="0.05n", level_before=0, level_after=1.2, step_first="0.0002n", stop_first="0.9n",
        end_first="0.900225n", step_second="0.0002n", stop_second="0.9n", end_second="0.900225n",
        max_step="0.004n", input_mid="0.6",
        output_mid="0.6", input_first="rise", input_second="fall", output_first="fall", output_second="rise",
        output_start_first="0.96", output_end_first="0.24", output_start_second="0.24", output_end_second="0.96",
        inner_first="", inner_second="", inner_first_keep="", inner_echo="",
    )
    return render(
        "delay.sp", cell="engine_inverter", pin="A", output="Y", state="none", vdd=1.2, models=models.resolve(),
        process="mos_tt", netlist=INVERTER.resolve(), temp=25, side="", level_before=0, level_after=1.2,
        ports="Y A VDD VSS", points=point, reltol="0.0001", method="gear",
    )


def deck_from(text: str, ids: list[str], keys: list[str], folder: Path) -> Deck:
    return Deck(text=text, ids=ids, keys=keys, osdi_folder=OSDI, cache_folder=folder / "cache",
                runs_folder=folder / "runs", label="engine test")


def cache_entries(folder: Path) -> list[Path]:
    if not (folder / "cache").is_dir():
        return []
    return [entry for entry in (folder / "cache").iterdir() if not entry.name.startswith(".")]


def double_pmos_length(models: Path) -> None:
    """Double l in every device line of the sg13_lv_pmos subcircuit of a copied model folder."""
    path = models / "sg13g2_moslv_mod.lib"
    text = path.read_text()
    start = text.index(".subckt sg13_lv_pmos")
    end = text.index(".ends", start)
    body, count = re.subn(r"^(\s*\+ l=)l$", r"\g<1>{2*l}", text[start:end], flags=re.M)
    assert count > 0, "no PMOS length line found in the copy"
    path.write_text(text[:start] + body + text[end:])


@pytest.fixture(scope="module")
def model_copy(tmp_path_factory) -> Path:
    folder = tmp_path_factory.mktemp("models") / "models"
    shutil.copytree(MODELS, folder)
    return folder


# Start-up file

def test_spiceinit_text():
    print("spiceinit: one thread, four OSDI files by absolute path, no sourcepath")
    text = spiceinit_text(OSDI)
    lines = text.splitlines()
    assert "set num_threads=1" in lines
    assert "sourcepath" not in text
    loaded = [line for line in lines if line.startswith("osdi ")]
    assert len(loaded) == 4
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        assert f"osdi '{(OSDI / name).resolve()}'" in lines
    for line in loaded:
        assert Path(line.split("'")[1]).is_absolute()


def test_spiceinit_missing_osdi(tmp_path):
    print("spiceinit: a missing OSDI file raises")
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"):
        (tmp_path / name).symlink_to(OSDI / name)
    with pytest.raises(SpiceError, match="mosvar.osdi"):
        spiceinit_text(tmp_path)


# Log parsing

def test_parse_log_good_points():
    print("parse_log: two good point lines")
    log = "\n".join(["Circuit: test", point_line("p0"), point_line("p1", delay_first="2.5E-11")])
    results = parse_log(log, ["p0", "p1"], KEYS)
    assert results["p0"]["delay_first"] == 1e-11
    assert results["p1"]["delay_first"] == 2.5e-11
    assert set(results["p1"]) == set(KEYS)


def test_parse_log_failed_meas():
    print("parse_log: failed meas gives no value")
    log = "\n".join([
        "Error: measure  delay_first  when(WHEN) : out of interval",
        " meas tran delay_first trig v(A) val=0.6 rise=1 targ v(Y) val=0.6 fall=1 failed!",
        "Error: &delay_first: no such variable.",
        point_line("p0", delay_first=""),
        point_line("p1"),
    ])
    results = parse_log(log, ["p0", "p1"], KEYS)
    assert results["p0"] is None
    assert results["p1"] is not None


def test_parse_log_missing_point():
    print("parse_log: missing point line gives no value")
    results = parse_log(point_line("p0"), ["p0", "p1"], KEYS)
    assert results["p1"] is None
    assert results["p0"] is not None


def test_parse_log_duplicate_point():
    print("parse_log: duplicate point line gives no value")
    log = "\n".join([point_line("p0"), point_line("p0", delay_first="3e-11"), point_line("p1")])
    results = parse_log(log, ["p0", "p1"], KEYS)
    assert results["p0"] is None
    assert results["p1"] is not None


@pytest.mark.parametrize("garbled", ["abc", "1.2.3", "1e-11x"])
def test_parse_log_non_numeric(garbled):
    print(f"parse_log: non-numeric value {garbled!r} gives no value")
    log = "\n".join([point_line("p0", slew_second=garbled), point_line("p1")])
    results = parse_log(log, ["p0", "p1"], KEYS)
    assert results["p0"] is None
    assert results["p1"] is not None


@pytest.mark.parametrize("garbled", ["nan", "inf"])
def test_parse_log_non_finite(garbled):
    print(f"parse_log: non-finite value {garbled!r} gives no value")
    assert parse_log(point_line("p0", delay_first=garbled), ["p0"], KEYS)["p0"] is None


def test_parse_log_missing_key():
    print("parse_log: a point line without one measure gives no value")
    line = point_line("p0").replace(" charge_second=1e-11", "")
    assert parse_log(line, ["p0"], KEYS)["p0"] is None


def test_parse_log_unexpected_point():
    print("parse_log: unexpected point id raises")
    log = "\n".join([point_line("p0"), point_line("p7")])
    with pytest.raises(SpiceError, match="p7"):
        parse_log(log, ["p0", "p1"], KEYS)


# Deck templates

def test_render_missing_value():
    print("render: a missing template value raises")
    with pytest.raises(SpiceError, match="delay_point.sp"):
        render("delay_point.sp", id="p0", pin="A", output="Y")


def test_render_fills_every_value():
    print("render: a full set of values leaves no template name, only ngspice's own @ device references")
    text = inverter_deck(MODELS)
    assert re.findall(r"@\S+", text) == ["@vin[pwl]", "@vin[pwl]"]
    assert f".lib '{MODELS.resolve()}/cornerMOSlv.lib' mos_tt" in text


# Loaded files and cache key

def test_loaded_files_follow_the_section(tmp_path):
    print("loaded_files: the mos_tt section, the files it includes and the netlist")
    loaded = loaded_files(inverter_deck(MODELS), tmp_path)
    names = [Path(str(entry).split("#")[0]).name for entry in loaded]
    assert str(loaded[0]).endswith("cornerMOSlv.lib#mos_tt")
    assert "sg13g2_moslv_mod.lib" in names
    assert "sg13g2_moslv_parm.lib" in names
    assert INVERTER.resolve() in loaded
    assert "sg13g2_moslv_mod_mismatch.lib" not in names
    assert "sg13g2_moshv_mod.lib" not in names


def test_loaded_files_missing_file_raises(tmp_path):
    print("loaded_files: a missing include raises")
    deck = "* missing include\n.include 'engine_nofile.spice'\n.end\n"
    with pytest.raises(SpiceError, match="engine_nofile.spice"):
        loaded_files(deck, tmp_path)


def test_loaded_files_missing_section_raises(tmp_path):
    print("loaded_files: a section the library lacks raises")
    deck = f"* missing section\n.lib '{MODELS}/cornerMOSlv.lib' mos_nokit\n.end\n"
    with pytest.raises(SpiceError, match="mos_nokit"):
        loaded_files(deck, tmp_path)


def test_cache_key_follows_model_files(tmp_path):
    print("cache_key: a changed PMOS model file in the copy changes the key")
    models = tmp_path / "models"
    shutil.copytree(MODELS, models)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    spiceinit = spiceinit_text(OSDI)
    deck = inverter_deck(models)
    before = cache_key(deck, spiceinit, run_folder)

    # Change a PMOS parameter the mos_tt section loads
    parameters = models / "sg13g2_moslv_parm.lib"
    text = parameters.read_text()
    start = text.index(".model sg13g2_lv_pmos_psp ")
    changed, count = re.subn(r"(epsroxo\s*=\s*)3\.9", r"\g<1>3.8", text[start:], count=1)
    assert count == 1
    parameters.write_text(text[:start] + changed)
    after_parameter = cache_key(deck, spiceinit, run_folder)
    assert after_parameter != before

    # Change a file outside the section, which the code does not hash
    print("cache_key: a changed file outside mos_tt leaves the key")
    mismatch = models / "sg13g2_moslv_mod_mismatch.lib"
    mismatch.write_text(mismatch.read_text() + "* changed\n")
    assert cache_key(deck, spiceinit, run_folder) == after_parameter

    # Change the start-up file
    print("cache_key: a changed start-up file changes the key")
    assert cache_key(deck, spiceinit + "* changed\n", run_folder) != after_parameter


def test_doubled_pmos_length_changes_key_and_result(tmp_path, model_copy):
    print("run_deck: doubled PMOS length in a copied model folder changes key and delay")
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    spiceinit = spiceinit_text(OSDI)
    copy_deck = inverter_deck(model_copy)
    before = cache_key(copy_deck, spiceinit, run_folder)
    double_pmos_length(model_copy)
    assert cache_key(copy_deck, spiceinit, run_folder) != before

    # Run the kit folder and the changed copy
    kit_results, kit_cached, _ = run_deck(deck_from(inverter_deck(MODELS), ["p0"], KEYS, tmp_path))
    copy_results, copy_cached, _ = run_deck(deck_from(copy_deck, ["p0"], KEYS, tmp_path))
    assert not kit_cached and not copy_cached
    kit, copy = kit_results["p0"], copy_results["p0"]
    assert kit is not None and copy is not None, "the inverter point failed to measure"
    print(f"  output rise delay: kit {kit['delay_second'] * 1e12:.2f} ps, "
          f"copy {copy['delay_second'] * 1e12:.2f} ps")
    print(f"  output fall delay: kit {kit['delay_first'] * 1e12:.2f} ps, "
          f"copy {copy['delay_first'] * 1e12:.2f} ps")

    # Expect a slower PMOS-driven edge, and a sound inverter in both runs
    assert kit["delay_second"] > 0 and kit["delay_first"] > 0
    assert copy["delay_second"] > 1.2 * kit["delay_second"]
    # The inverter's output ends the first window low and the second high
    assert kit["level_first"] == pytest.approx(0.0, abs=0.012)
    assert kit["level_second"] == pytest.approx(1.2, abs=0.012)
    assert len(cache_entries(tmp_path)) == 2


# Cache entries

def test_cache_reuse_and_garbled_entries(tmp_path):
    print("run_deck: a sound entry is reused")
    deck = deck_from((CASES / "engine_divider.sp").read_text(), ["p0", "p1"], ["v"], tmp_path)
    results, cached, _ = run_deck(deck)
    assert not cached
    assert results["p0"]["v"] == pytest.approx(0.8)
    assert results["p1"]["v"] == pytest.approx(1.2)
    again, cached, cpu = run_deck(deck)
    assert cached and cpu == 0.0
    assert again == results
    [entry] = cache_entries(tmp_path)

    # Truncate the stored results
    print("run_deck: a truncated results.json is discarded and run again")
    stored = (entry / "results.json").read_text()
    (entry / "results.json").write_text(stored[:len(stored) // 2])
    again, cached, _ = run_deck(deck)
    assert not cached
    assert again == results
    assert json.loads((entry / "results.json").read_text()) == results

    # Store other point names
    print("run_deck: an entry with other point names is discarded and run again")
    (entry / "results.json").write_text(json.dumps({"p0": results["p0"], "p9": results["p1"]}))
    again, cached, _ = run_deck(deck)
    assert not cached
    assert again == results

    # Remove the results file
    print("run_deck: an entry without results.json is discarded and run again")
    (entry / "results.json").unlink()
    again, cached, _ = run_deck(deck)
    assert not cached
    assert again == results
    _, cached, _ = run_deck(deck)
    assert cached


def test_cache_entry_with_garbled_values(tmp_path):
    print("run_deck: an entry whose values lack the measures is discarded and run again")
    deck = deck_from((CASES / "engine_divider.sp").read_text(), ["p0", "p1"], ["v"], tmp_path)
    results, _, _ = run_deck(deck)
    [entry] = cache_entries(tmp_path)
    (entry / "results.json").write_text(json.dumps({"p0": {"w": 1.0}, "p1": "garbled"}))
    again, cached, _ = run_deck(deck)
    assert not cached
    assert again == results


def test_failed_run_not_cached(tmp_path):
    print("run_deck: a run whose ngspice exits non-zero is not cached")
    deck = deck_from((CASES / "engine_crash.sp").read_text(), ["p0"], ["v"], tmp_path)
    results, cached, _ = run_deck(deck)
    assert not cached
    assert results["p0"]["v"] == pytest.approx(1.2)
    assert cache_entries(tmp_path) == []
    _, cached, _ = run_deck(deck)
    assert not cached
    assert cache_entries(tmp_path) == []
    log = (tmp_path / "runs" / f"worker-{os.getpid()}" / "ngspice.log").read_text()
    assert "hazewatch p0" in log


def test_ngspice_version():
    print("ngspice_version: ngspice is on PATH and answers")
    assert "ngspice" in spice.ngspice_version()
