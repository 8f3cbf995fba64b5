"""Characterisation jobs side by side on the free cores."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed

from asdec.characterise.ngspice import CharacteriseError


def free_cores(workers=None):
    """Cores this process may use less the load average rounded down, at least 1."""
    if workers is not None and workers < 1:
        raise CharacteriseError(f"workers must be 1 or more, not {workers}")
    free = len(os.sched_getaffinity(0)) - int(os.getloadavg()[0])
    free = max(free, 1)
    if workers is not None:
        free = min(free, workers)
    return free


def run_all(jobs, workers=None, out=sys.stderr):
    """Run (label, callable) jobs and return their results in job order.

    A failed job fails the whole run once every other job has finished.
    """
    jobs = list(jobs)
    labels = [label for label, _ in jobs]
    if len(set(labels)) != len(labels):
        raise CharacteriseError("job labels repeat, so a failure could not be told apart")
    if not jobs:
        return []

    # Threads suffice because each job waits on its own ngspice process, and a thread
    # takes closures that a process pool could not pickle.
    width = min(free_cores(workers), len(jobs))
    results = [None] * len(jobs)
    failures = []
    done = 0

    with ThreadPoolExecutor(max_workers=width) as pool:
        futures = {pool.submit(job): index for index, (_, job) in enumerate(jobs)}
        for future in as_completed(futures):
            index = futures[future]
            label = labels[index]
            done += 1
            try:
                results[index] = future.result()
                line = f"{done}/{len(jobs)} {label}"
            except Exception as error:
                failures.append((index, label, error))
                line = f"{done}/{len(jobs)} {label} failed: {error}"
            print(line, file=out, flush=True)

    if failures:
        failures.sort(key=lambda failure: failure[0])
        listed = "\n".join(f"  {label}: {error}" for _, label, error in failures)
        raise CharacteriseError(f"{len(failures)} of {len(jobs)} jobs failed\n{listed}")
    return results
