#!/usr/bin/env python3
# ==============================================================================
# errstrobe_post.py: strobed error-slicer decisions from errstrobe.txt
# ==============================================================================
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import errstrobe_stim as stim  # noqa: E402
from errslicer_post import PostError, load  # noqa: E402
from viotap.measure import crossings  # noqa: E402

DC_COLUMNS = ("v-sweep", "pre", "vd", "codev")
RUN_COLUMNS = ("time", "vd", "ck", "gk", "vq")
TRAINED_CODES = {"typ": 46, "slow": 34, "fast": 48, "cold": 52}
ROW_DELTA = 1.95e-3          # the row counts cases of 2 mV and more
STROBE_SLACK = 40e-12        # strobe found this close to its planned clock edge
FLAT_SPAN = 10e-12           # input read this far either side of the instant
FLAT_TOLERANCE = 0.1e-3
DELTA_TOLERANCE = 0.3e-3     # strobed level against the frame table
READ_DELAY = 4 * stim.UI     # decision read half a frame after its strobe
MIN_DECISION = 0.1           # V differential of a settled decision


# ==============================================================================
# Threshold and code
# ==============================================================================
def threshold(dc):
    """Input at which the preamp output crosses zero, and the code it ran at."""
    found = crossings(dc["vd"], dc["pre"], 0.0, True)
    if len(found) != 1 or len(crossings(dc["vd"], dc["pre"], 0.0, False)):
        raise PostError(f"the preamp output crosses zero {len(found)} times rising "
                        f"in the sweep, not once and never falling")
    codes = np.unique(np.round(dc["codev"], 3))
    if len(codes) != 1 or abs(codes[0] - round(codes[0])) > 1e-3:
        raise PostError(f"the threshold code is not one whole number ({codes})")
    return float(found[0]), int(round(codes[0]))


def check_code(code, corner):
    if corner is None:
        return
    if corner not in TRAINED_CODES:
        raise PostError(f"no trained threshold code for corner {corner}")
    if code != TRAINED_CODES[corner]:
        raise PostError(f"the deck ran at code {code}, the logic trained "
                        f"{TRAINED_CODES[corner]} at {corner}")


# ==============================================================================
# Decisions
# ==============================================================================
def strobes(run, table):
    """Rising crossings of the gated clock, one a frame at its planned edge."""
    found = crossings(run["time"], run["gk"], 0.0, True)
    planned = np.array([stim.strobe_time(index) for index in range(len(table))])
    if len(found) != len(planned):
        raise PostError(f"{len(found)} strobes for {len(planned)} frames")
    late = found - planned
    if np.any((late < 0) | (late > STROBE_SLACK)):
        worst = late[np.argmax(np.abs(late - STROBE_SLACK / 2))]
        raise PostError(f"a strobe lies {worst * 1e12:.1f} ps from its planned clock edge")
    return found


def decisions(run, table, level):
    """One record a frame: planned and seen delta, wanted and decided value."""
    time = run["time"]
    if time[-1] < stim.strobe_time(len(table) - 1) + READ_DELAY:
        raise PostError(f"the run stopped at {time[-1] * 1e9:.3f} ns")
    clocks = crossings(time, run["ck"], 0.0, True)
    records = []
    for frame, strobe in zip(table, strobes(run, table)):
        before = clocks[clocks <= strobe]
        if len(before) == 0:
            raise PostError("no clock edge before a strobe")
        instant = before[-1]
        near = (time >= instant - FLAT_SPAN) & (time <= instant + FLAT_SPAN)
        span = np.ptp(run["vd"][near]) if near.any() else np.inf
        if span > FLAT_TOLERANCE:
            raise PostError(f"the input moves {span * 1e3:.2f} mV around the strobe "
                            f"at {strobe * 1e9:.3f} ns")
        seen = float(np.interp(instant, time, run["vd"])) - level
        if abs(seen - frame.delta) > DELTA_TOLERANCE:
            raise PostError(f"the strobed UI at {strobe * 1e9:.3f} ns lies "
                            f"{seen * 1e3:.2f} mV from the threshold, planned "
                            f"{frame.delta * 1e3:.2f} mV")
        held = float(np.interp(strobe + READ_DELAY, time, run["vq"]))
        decided = int(held > 0) if abs(held) >= MIN_DECISION else None
        records.append({"time": strobe, "kind": frame.kind, "delta": frame.delta,
                        "seen": seen, "wanted": frame.decision, "decided": decided,
                        "wrong": decided != frame.decision})
    return records


def figures(dc, run, table=None, corner=None):
    table = table if table is not None else stim.frames()
    level, code = threshold(dc)
    check_code(code, corner)
    records = decisions(run, table, level)
    large = [record for record in records if abs(record["delta"]) >= ROW_DELTA]
    small = [record for record in records if abs(record["delta"]) < ROW_DELTA]
    result = {
        "code": code,
        "threshold_mv": level * 1e3,
        "strobes": len(records),
        "wrong_decisions": sum(record["wrong"] for record in large),
        "wrong_decisions_1mv": sum(record["wrong"] for record in small),
        "wrong_opposite": sum(record["wrong"] for record in records
                              if record["kind"] == "opposite"),
        "wrong_same": sum(record["wrong"] for record in records if record["kind"] == "same"),
        "wrong_level": sum(record["wrong"] for record in records
                           if record["kind"] == "level"),
    }
    return result, records


def listing(records):
    lines = ["time_ns kind delta_mv seen_mv wanted decided"]
    for record in records:
        decided = "-" if record["decided"] is None else str(record["decided"])
        lines.append(f"{record['time'] * 1e9:.4f} {record['kind']} "
                     f"{record['delta'] * 1e3:+.1f} {record['seen'] * 1e3:+.3f} "
                     f"{record['wanted']} {decided}")
    return "\n".join(lines) + "\n"


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1
                          else os.environ.get("SIGNOFF_DIR", "."))
    try:
        dc = load(folder / "errstrobe_dc.txt", DC_COLUMNS)
        run = load(folder / "errstrobe.txt", RUN_COLUMNS)
        result, records = figures(dc, run, corner=os.environ.get("SIGNOFF_CORNER"))
    except PostError as error:
        print(f"errstrobe_post: {error}", file=sys.stderr)
        return 1
    (folder / "errstrobe_frames.txt").write_text(listing(records))
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
