"""Characterisation jobs side by side on the cores the process is given."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed

from asdec.characterise.ngspice import CharacteriseError


def pool_width(jobs, given=None):
    """Workers for a pool of jobs: the count given, else the cores this process may use.

    The machine's load average is never read, because a pinned run's own ngspice keeps it
    near the number of cores and the pool would then shrink to one job.
    """
    if given is not None and given < 1:
        raise CharacteriseError(f"the pool needs 1 job or more at once, not {given}")
    width = given if given is not None else len(os.sched_getaffinity(0))
    return max(1, min(width, jobs))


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
    width = pool_width(len(jobs), workers)
    print(f"{len(jobs)} jobs, {width} at once", file=out, flush=True)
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
