"""ngspice decks, start-up file, cache and log parsing"""

import hashlib
import json
import math
import os
import re
import resource
import shutil
import string
import subprocess
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path

DECKS = Path(__file__).parent / "decks"
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SpiceError(Exception):
    pass


class DeckTemplate(string.Template):
    delimiter = "@"


def render(template: str, **values) -> str:
    """Fill a deck template from hazewatch/decks; a missing value raises."""
    text = (DECKS / template).read_text()
    try:
        return DeckTemplate(text).substitute(**{key: str(value) for key, value in values.items()})
    except (KeyError, ValueError) as error:
        raise SpiceError(f"deck template {template}: no value for {error}") from error


def ramp_times(start_ns: float, ramp_ns: float) -> tuple[str, str]:
    """Start and end of an input ramp in seconds, each with every digit, for a PWL vector set by alter.

    ngspice's control language reads '0.05n' one unit in the last place away from what its netlist
    parser reads, and a breakpoint moved that far moved input charges by up to 4e-5 against a
    parameter's ramp. The times are therefore given as the netlist parser computes '<start>n' and
    '<start>n' plus '<ramp>n', each figure first cut to six digits.
    """
    start = float(f"{start_ns:.6g}") * 1e-9
    end = start + float(f"{ramp_ns:.6g}") * 1e-9
    return repr(start), repr(end)


def spiceinit_text(osdi_folder: Path) -> str:
    """Start-up file with one thread and the kit's OSDI files by absolute path.

    It sets no sourcepath on purpose: ngspice searches sourcepath before the including file's own
    folder, so a copied model library would load the kit's files unseen.
    """
    lines = ["* hazewatch start-up file, written for each run folder", "set num_threads=1", "set ngbehavior=hsa"]
    for name in OSDI_FILES:
        path = (Path(osdi_folder) / name).resolve()
        if not path.is_file():
            raise SpiceError(f"OSDI file {path} is missing")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


@cache
def ngspice_version() -> str:
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, check=False)
    if result.returncode != 0 or "ngspice" not in result.stdout:
        raise SpiceError(f"ngspice --version failed: {result.stderr.strip()}")
    return result.stdout


# ngspice prints these for an alter of a device or parameter that the circuit lacks, and goes on
# with the old value and a zero exit status.
ALTER_ERRORS = ("Error: no such device or model name", "Error: no such parameter")

_LOAD = re.compile(r"^\s*\.(lib|include|inc)\s+(?:'([^']+)'|\"([^\"]+)\"|(\S+))(?:\s+(\S+))?", re.IGNORECASE)
_OSDI = re.compile(r"^\s*osdi\s+'([^']+)'", re.IGNORECASE)


def _resolve(name: str, including_folder: Path, run_folder: Path) -> Path:
    # Follow ngspice's order with no sourcepath: the name as it is, relative to the run folder,
    # then the including file's own folder.
    path = Path(name)
    if path.is_absolute():
        candidates = [path]
    else:
        candidates = [run_folder / path, including_folder / path]
    for candidate in candidates:
        if candidate.is_file():
            return candidate.resolve()
    raise SpiceError(f"{name}: not found from {including_folder}")


def _section_lines(text: str, section: str | None) -> list[str]:
    lines = text.splitlines()
    if section is None:
        return lines
    kept, inside, found = [], False, False
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib" and words[1].lower() == section.lower():
            inside, found = True, True
            continue
        if inside and words and words[0].lower() == ".endl":
            inside = False
            continue
        if inside:
            kept.append(line)
    if not found:
        raise SpiceError(f"library section {section} not found")
    return kept


def loaded_files(deck_text: str, run_folder: Path) -> list[Path]:
    """Every file a deck loads, recursively, in the order ngspice reads them."""
    seen: list[Path] = []

    def visit(text: str, folder: Path, section: str | None) -> None:
        for line in _section_lines(text, section):
            match = _LOAD.match(line)
            if not match:
                continue
            kind = match.group(1).lower()
            name = match.group(2) or match.group(3) or match.group(4)
            inner_section = match.group(5) if kind == "lib" else None
            if kind == "lib" and inner_section is None:
                continue
            path = _resolve(name, folder, run_folder)
            key = path if inner_section is None else Path(f"{path}#{inner_section}")
            if key in seen:
                continue
            seen.append(key)
            visit(path.read_text(errors="replace"), path.parent, inner_section)

    visit(deck_text, run_folder, None)
    return seen


def cache_key(deck_text: str, spiceinit: str, run_folder: Path) -> str:
    """SHA-256 over the deck, every file it loads, the start-up file, its OSDI binaries and ngspice's version."""
    digest = hashlib.sha256()
    digest.update(ngspice_version().encode())
    digest.update(deck_text.encode())
    digest.update(spiceinit.encode())
    for entry in loaded_files(deck_text, run_folder):
        path = Path(str(entry).split("#")[0])
        digest.update(str(entry).encode())
        digest.update(path.read_bytes())
    for line in spiceinit.splitlines():
        match = _OSDI.match(line)
        if match:
            digest.update(Path(match.group(1)).read_bytes())
    return digest.hexdigest()


def parse_log(text: str, ids: list[str], keys: list[str]) -> dict[str, dict[str, float] | None]:
    """Result lines of a deck; a point with a missing, empty, garbled or non-finite value gets None."""
    results: dict[str, dict[str, float] | None] = {point: None for point in ids}
    counts: dict[str, int] = {}
    for line in text.splitlines():
        if not line.startswith("hazewatch "):
            continue
        words = line.split()
        if len(words) < 2 or words[1] not in results:
            raise SpiceError(f"unexpected result line: {line}")
        point = words[1]
        counts[point] = counts.get(point, 0) + 1
        values: dict[str, float] = {}
        for word in words[2:]:
            name, _, value = word.partition("=")
            try:
                number = float(value)
            except ValueError:
                continue
            if math.isfinite(number):
                values[name] = number
        if all(key in values for key in keys):
            results[point] = {key: values[key] for key in keys}
    for point, count in counts.items():
        if count > 1:
            results[point] = None
    return results


@dataclass
class Deck:
    """One ngspice run: its text and the point names it must print."""

    text: str
    ids: list[str]
    keys: list[str]
    osdi_folder: Path
    cache_folder: Path
    runs_folder: Path
    label: str = ""
    extra: dict = field(default_factory=dict)


def _read_entry(entry: Path, deck: Deck):
    try:
        stored = json.loads((entry / "results.json").read_text())
        if set(stored) != set(deck.ids):
            raise ValueError("point names differ")
        for values in stored.values():
            if values is None:
                continue
            if not isinstance(values, dict) or set(values) != set(deck.keys):
                raise ValueError("measure names differ")
            if not all(isinstance(number, float) and math.isfinite(number) for number in values.values()):
                raise ValueError("a value is not a finite number")
        return stored
    except (OSError, ValueError):
        return None


def run_deck(deck: Deck) -> tuple[dict[str, dict[str, float] | None], bool, float]:
    """Run a deck in this worker's own folder, or take its cached results.

    Returns the results, whether they came from the cache, and ngspice's CPU seconds.

    A run whose ngspice exits non-zero is not cached, so a crash is never replayed from the cache.
    """
    run_folder = Path(deck.runs_folder) / f"worker-{os.getpid()}"
    run_folder.mkdir(parents=True, exist_ok=True)
    spiceinit = spiceinit_text(deck.osdi_folder)
    key = cache_key(deck.text, spiceinit, run_folder)
    entry = Path(deck.cache_folder) / key

    # Take a sound cache entry, and discard a garbled one
    if entry.is_dir():
        stored = _read_entry(entry, deck)
        if stored is not None:
            return stored, True, 0.0
        shutil.rmtree(entry, ignore_errors=True)

    # Run ngspice in the worker's folder
    for item in run_folder.iterdir():
        if item.is_file():
            item.unlink()
    (run_folder / ".spiceinit").write_text(spiceinit)
    (run_folder / "deck.sp").write_text(deck.text)
    env = {key: value for key, value in os.environ.items() if key not in ("SPICE_LIB_DIR",)}
    env["OMP_NUM_THREADS"] = "1"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_folder, capture_output=True, text=True,
                            env=env, check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout + result.stderr
    (run_folder / "ngspice.log").write_text(log)

    # Refuse a deck whose alter set nothing
    for line in log.splitlines():
        if line.startswith(ALTER_ERRORS):
            raise SpiceError(f"{deck.label}: {line.strip()}; see {run_folder / 'ngspice.log'}")
    results = parse_log(log, deck.ids, deck.keys)
    if result.returncode != 0:
        return results, False, cpu

    # Write the entry under a temporary name and rename it
    temporary = Path(deck.cache_folder) / f".{key}.{os.getpid()}"
    shutil.rmtree(temporary, ignore_errors=True)
    temporary.mkdir(parents=True)
    (temporary / "deck.sp").write_text(deck.text)
    (temporary / "ngspice.log").write_text(log)
    (temporary / "results.json").write_text(json.dumps(results))
    try:
        os.rename(temporary, entry)
    except OSError:
        shutil.rmtree(temporary, ignore_errors=True)
    return results, False, cpu
