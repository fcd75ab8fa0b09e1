# ==============================================================================
# sidebyside.py: a bench's independent runs, side by side where a core is idle
# ==============================================================================
"""Run a bench's independent jobs, each beside the others only on an idle core.

A bench under signoff holds one of the machine's cores. Its first job starts
at once; each further job starts beside the running ones only while the
machine has fewer runnable tasks than cores, and otherwise waits until one of
the bench's own jobs ends. On a machine whose cores are all busy the jobs run
one after another, as if the bench had no others; on one with idle cores
(the fault reruns at the end of a sign-off run) they run side by side. The
jobs' results do not depend on the order, only the wall time does.
"""
import concurrent.futures
import os
import pathlib
import time

POLL = 0.5                  # s between looks at the machine while a job waits


def runnable(path="/proc/loadavg"):
    """Tasks that the kernel has runnable now, this one included."""
    fields = pathlib.Path(path).read_text().split()
    if len(fields) < 4 or "/" not in fields[3]:
        raise ValueError(f"unreadable {path}: {' '.join(fields)!r}")
    return int(fields[3].split("/")[0])


def idle_core(cores=None, tasks=runnable):
    """True when fewer tasks are runnable than the machine has cores.

    The task that asks is one of the runnable ones, so it does not count.
    """
    cores = cores or os.cpu_count() or 1
    return tasks() - 1 < cores


def run(jobs, idle=idle_core, poll=POLL, sleep=time.sleep):
    """Call every job, the first at once and each next one on an idle core.

    Returns the results in the jobs' order. Once a job has raised, no further
    job starts, and its error is raised after every started job has ended.
    """
    futures = []

    def failed():
        return any(future.done() and future.exception() for future in futures)

    jobs = list(jobs)
    with concurrent.futures.ThreadPoolExecutor(max(1, len(jobs))) as pool:
        for job in jobs:
            while not (failed() or all(future.done() for future in futures) or idle()):
                sleep(poll)
            if failed():
                break
            futures.append(pool.submit(job))
        concurrent.futures.wait(futures)
    return [future.result() for future in futures]
