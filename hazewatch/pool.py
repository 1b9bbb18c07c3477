"""Process pool of ngspice runs"""

import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

from .spice import Deck, run_deck


def default_jobs() -> int:
    return len(os.sched_getaffinity(0))


def run_all(decks: list[Deck], jobs: int, stage: str) -> tuple[list[dict], float, int]:
    """Run decks on a pool of workers, one ngspice thread each, printing a line per finished deck.

    Returns the results in deck order, the CPU seconds that ngspice spent and the points it simulated,
    leaving out those taken from the cache.
    """
    results: list[dict | None] = [None] * len(decks)
    start = time.monotonic()
    finished = 0
    simulated = 0
    cpu = 0.0
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(run_deck, deck): index for index, deck in enumerate(decks)}
        for future in as_completed(futures):
            index = futures[future]
            results[index], was_cached, seconds = future.result()
            cpu += seconds
            finished += 1
            if not was_cached:
                simulated += len(decks[index].ids)
            failed = sum(1 for value in results[index].values() if value is None)
            note = "cached" if was_cached else "ran"
            print(f"  [{stage}] {finished}/{len(decks)} {decks[index].label}: {note}, "
                  f"{len(decks[index].ids)} points, {failed} failed, {time.monotonic() - start:.0f} s",
                  file=sys.stderr, flush=True)
    return results, cpu, simulated
