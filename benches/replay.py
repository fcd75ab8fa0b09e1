#!/usr/bin/env python3
# ==============================================================================
# replay.py: lane slicer input replayed into eight strobed error slicers
# ==============================================================================
"""Replay a lane record's slicer input into eight error slicers and judge them.

Run alone on a finished lane run folder (its lane.txt, summary.json and the
fit's slicer and ladder runs), for example

    python3 benches/replay.py runs/lane_typ

The lane bench runs the same replay after its transient.
"""
import argparse
import dataclasses
import json
import math
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from viotap import measure, model  # noqa: E402
from viotap.fit import FitError, circular_mean, read_columns, simulate, wrap  # noqa: E402
from viotap.fit.common import _lane, _pwl, transient_start  # noqa: E402
from viotap.fit.ladder import DECIDED, READ_UI, WINDOW_EDGE, WINDOW_LEAD  # noqa: E402

# ==============================================================================
# Constants
# ==============================================================================
UI              = model.UI
COPIES          = 8                    # copy k strobes UIs 8m + k
CLOCK_RISE      = model.SOURCE_EDGE / 0.6
EDGE_SPREAD     = 3e-12                # lane clock edges off the ideal grid after settling
EDGE_MATCH      = 2e-12                # replay clock edges off the plan
# The clock sources lead the plan's edges by the delay of their 50 ohm into
# the eight copies' clock pins, 4.3 ps at the first edge and 5.4 ps after
# that at typ, so that the pins cross at the lane's instants.
CLOCK_LEAD      = 5.4e-12
# Every corner of a PWL source is a breakpoint, after which ngspice cuts its
# step to a tenth. The input is therefore a B source holding the same
# straight lines, which sets no breakpoints, under a 2 ps largest step
# (doc/notes/lane.rst, section 8.1: at typ every decision as with a PWL
# source under 4 ps, samples within 0.18 mV, 467 against 929 CPU s). Points
# that a straight line between their neighbours gives to within
# PWL_TOLERANCE are dropped.
PWL_TOLERANCE   = 0.05e-3
TRAN_STEP       = 2e-12
FIRST_STROBE    = 1                    # UI index of the earliest window
IREF_FIRST      = 13                   # copy k: errslicer on iref 13 + 2k, thrdac on 14 + 2k
COLUMNS         = (["t", "vin", "clock"] + [f"error{k}" for k in range(COPIES)]
                   + [f"gate{k}" for k in range(COPIES)])
CPU_LINE        = re.compile(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")


@dataclasses.dataclass
class ReplayPlan:
    points: list          # (time, differential input)
    first_edge: float     # the ideal clock's first rising crossing
    edges: int            # ideal clock edges up to stop
    strobes: list         # UI indices strobed by each copy
    stop: float


# ==============================================================================
# Plan
# ==============================================================================
def thinned(t, v, tolerance=PWL_TOLERANCE):
    """Indices of the points that carry v to within tolerance by linear interpolation."""
    kept, start, end = [0], 0, 2
    while end < len(t):
        inner = slice(start + 1, end)
        line = v[start] + (v[end] - v[start]) * (t[inner] - t[start]) / (t[end] - t[start])
        if np.max(np.abs(line - v[inner])) > tolerance:
            kept.append(end - 1)
            start, end = end - 1, end + 1
        else:
            end += 1
    if len(t) > 1:
        kept.append(len(t) - 1)
    return np.array(kept)


def replay_plan(t, slicer, clock, settle, stop=None):
    """Input points, ideal clock and windows from a lane record.

    The ideal clock takes the circular mean phase of the lane's slicer clock
    after settle, and starts at the lane's first recorded edge. A lane clock
    that strays more than EDGE_SPREAD from that grid after settle raises.
    """
    t = np.asarray(t, dtype=float)
    slicer = np.asarray(slicer, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if not (t.ndim == 1 and t.size >= 2 and slicer.shape == t.shape == clock.shape):
        raise FitError("the lane record needs time, slicer input and clock of one length")
    if not (np.all(np.isfinite(slicer)) and np.all(np.isfinite(clock))
            and np.all(np.diff(t) > 0)):
        raise FitError("the lane record holds NaN or steps back in time")
    stop = float(t[-1]) if stop is None else min(float(stop), float(t[-1]))

    lane_edges = measure.crossings(t, clock, 0.0, True)
    late = lane_edges[lane_edges > settle]
    if late.size < 2 * COPIES:
        raise FitError(f"the lane clock has {late.size} rising edges after "
                       f"{settle * 1e9:.2f} ns")
    phase = circular_mean(late, UI)
    spread = float(np.max(np.abs(wrap(late - phase, UI))))
    if spread > EDGE_SPREAD:
        raise FitError(f"the lane clock strays {spread * 1e12:.2f} ps from a 10 GHz grid")

    first = phase + UI * round((lane_edges[0] - phase) / UI)
    if first < CLOCK_RISE + CLOCK_LEAD:
        first += UI
    edges = int(math.floor((stop - first) / UI)) + 1
    strobes = [[j for j in range(FIRST_STROBE, edges) if j % COPIES == copy]
               for copy in range(COPIES)]
    kept = thinned(t, slicer)
    points = list(zip(t[kept].tolist(), slicer[kept].tolist()))
    return ReplayPlan(points, float(first), edges, strobes, stop)


def window_points(plan, copy):
    """(time, 0 closed or 1 open) of one copy, open across each strobed clock edge."""
    window = [(0.0, 0.0)]
    for strobe in plan.strobes[copy]:
        for at, closed, opened in (
                (plan.first_edge + (strobe - 1) * UI + WINDOW_LEAD, 0.0, 1.0),
                (plan.first_edge + strobe * UI + WINDOW_LEAD, 1.0, 0.0)):
            window += [(at - WINDOW_EDGE / 2, closed), (at + WINDOW_EDGE / 2, opened)]
    return window


# ==============================================================================
# Deck
# ==============================================================================
def behavioural_pwl(points, scale=1.0):
    """A B source's value: the PWL's straight lines through points, without breakpoints."""
    pairs = [f"{time:.6e},{value * scale:.6e}" for time, value in points]
    rows = [",".join(pairs[start:start + 4]) for start in range(0, len(pairs), 4)]
    return "V = pwl(time,\n" + ",\n".join(f"+ {row}" for row in rows) + ")"


def replay_deck(vdd, plan, code):
    """Eight errslicer copies, each with its own thrdac at code, on one bias block."""
    if not 0 <= int(code) < model.THRESHOLD_CODES:
        raise FitError(f"threshold code {code} is out of range")
    lane = _lane()
    start, optran = transient_start()
    width = UI / 2 - CLOCK_RISE
    delay = plan.first_edge - CLOCK_RISE / 2 - CLOCK_LEAD
    lines = [
        "* error slicer replay of a lane record at eight strobe phases",
        lane.supplies(),
        start,
        "vcm cm 0 {vcc-1.1}",
        f"binp inp_src cm {behavioural_pwl(plan.points, 0.5)}",
        f"binn inn_src cm {behavioural_pwl(plan.points, -0.5)}",
        "rinp inp_src inp 50",
        "rinn inn_src inn 50",
        f"vckp ckp_src vcc PULSE(-0.275 -0.025 {delay:.6e} {CLOCK_RISE:.4e} "
        f"{CLOCK_RISE:.4e} {width:.4e} {UI:.4e})",
        f"vckn ckn_src vcc PULSE(-0.025 -0.275 {delay:.6e} {CLOCK_RISE:.4e} "
        f"{CLOCK_RISE:.4e} {width:.4e} {UI:.4e})",
        "rckp ckp_src ckp 50",
        "rckn ckn_src ckn 50",
    ]
    for bit in range(6):
        level = vdd if (int(code) >> bit) & 1 else 0.0
        lines += [f"vt{bit} t{bit}_src 0 {level}", f"rt{bit} t{bit}_src t{bit} 1k"]

    # copies
    for copy in range(COPIES):
        window = window_points(plan, copy)
        high = [(time, -0.275 + 0.25 * state) for time, state in window]
        low = [(time, -0.025 - 0.25 * state) for time, state in window]
        iref = IREF_FIRST + 2 * copy
        lines += [
            f"vwp{copy} wp{copy}_src vcc {_pwl(high)}",
            f"vwn{copy} wn{copy}_src vcc {_pwl(low)}",
            f"rwp{copy} wp{copy}_src wp{copy} 50",
            f"rwn{copy} wn{copy}_src wn{copy} 50",
            f"xerr{copy} inp inn ckp ckn wp{copy} wn{copy} thp{copy} thn{copy} "
            f"err{copy}p err{copy}n iref{iref} vcasc vcc vdd 0 errslicer",
            f"xthr{copy} t0 t1 t2 t3 t4 t5 thp{copy} thn{copy} iref{iref + 1} vcasc vcc vdd 0 "
            "thrdac",
            f"xcer{copy}p err{copy}p 0 cparasitic c=20f",
            f"xcer{copy}n err{copy}n 0 cparasitic c=20f",
        ]

    lets = ["let vin = v(inp) - v(inn)", "let clock = v(ckp) - v(ckn)"]
    lets += [f"let error{copy} = v(err{copy}p) - v(err{copy}n)" for copy in range(COPIES)]
    lets += [f"let gate{copy} = v(xerr{copy}.gfp) - v(xerr{copy}.gfn)" for copy in range(COPIES)]
    control = [
        "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        optran,
        f"tran {TRAN_STEP:.1e} {plan.stop:.4e} 0 {TRAN_STEP:.1e}",
        "rusage time",
        *lets,
        "wrdata replay.txt " + " ".join(COLUMNS[1:]),
    ]
    return "\n".join(lines), control


# ==============================================================================
# Run and record
# ==============================================================================
def read_replay(folder, plan):
    """The replay record as named columns; a short or garbled record raises FitError."""
    path = pathlib.Path(folder) / "replay.txt"
    try:
        header = path.read_text().split("\n", 1)[0].split()
    except OSError as error:
        raise FitError(f"unreadable replay record {path}: {error}") from error
    if header != ["time"] + COLUMNS[1:]:
        raise FitError(f"{path}: the header does not name the replay's columns")
    data = read_columns(path, len(COLUMNS))
    if data[-1, 0] < plan.stop - 2 * TRAN_STEP:
        raise FitError(f"the replay stopped at {data[-1, 0] * 1e9:.3f} ns, "
                       f"before {plan.stop * 1e9:.3f} ns")
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    return {name: data[:, column] for column, name in enumerate(COLUMNS)}


def analysis_cpu(folder):
    """CPU seconds of the replay's analysis, from ngspice's rusage line in its log."""
    path = pathlib.Path(folder) / "replay.log"
    found = CPU_LINE.findall(path.read_text(errors="replace")) if path.is_file() else []
    if not found:
        raise FitError(f"{path} gives no analysis time")
    return float(found[-1])


def run_replay(folder, corner, vdd, plan, code):
    """Run the replay deck; returns its record and the CPU seconds of its analysis."""
    simulate(*replay_deck(vdd, plan, code), folder, "replay", corner)
    return read_replay(folder, plan), analysis_cpu(folder)


# ==============================================================================
# Main
# ==============================================================================
def main():
    import lane     # lane imports this module at its top

    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("rundir", help="a lane run folder")
    parser.add_argument("--corner", help="the lane run's corner by default")
    args = parser.parse_args()

    rundir = pathlib.Path(args.rundir).resolve()
    summary = json.loads((rundir / "summary.json").read_text())
    corner = args.corner or summary["corner"]
    _, vdd = lane.corner_supplies(corner)
    slicers, service = lane.fitted_slicers(rundir)
    wave = lane.read_lane(rundir / "lane.txt", 0.0)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = lane.replay_run(rundir, corner, vdd, wave, summary["threshold_code"], slicers,
                             service)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    table, figures = lane.replay_lines(result)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print("\n".join(table + figures))
    print(f"replay_process_cpu_s = {cpu:.0f}")
    failure = lane.replay_failure(result)
    if failure:
        raise lane.BenchError(failure)


if __name__ == "__main__":
    try:
        main()
    except (FitError, RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"replay: {error}", file=sys.stderr)
        sys.exit(1)
