#!/usr/bin/env python3
# ==============================================================================
# errslicer_post.py: error-slicer thresholds and LSB from errslicer.txt
# ==============================================================================
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from viotap.measure import crossings  # noqa: E402

CODES = (0, 32)
COLUMNS = ("time", "vd", "emf", "ck", "vq", "code")
MIN_RAMP = 1e-9
MIN_CODE_SWING = 0.3


class PostError(Exception):
    pass


def load(path, columns=COLUMNS):
    """Columns of a wrdata record by name; the first named column must rise."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise PostError(f"{path} holds no data")
    names = lines[0].split()
    if any(name not in names for name in columns):
        raise PostError(f"{path} lacks a column of {' '.join(columns)}")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise PostError(f"{path} is garbled") from error
    if table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise PostError(f"{path} is garbled")
    column = {name: table[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(column[columns[0]]) <= 0):
        raise PostError(f"{path} has {columns[0]} out of order")
    return column


# ==============================================================================
# Stimulus structure
# ==============================================================================
def ramps(time, emf):
    """(start, end, direction) of every input ramp longer than MIN_RAMP.

    The source is piecewise linear, so a ramp is a run of samples with one
    slope. Code steps last tens of ps and are dropped by length.
    """
    rate = np.diff(emf) / np.diff(time)
    tolerance = 1e-3 * np.max(np.abs(rate))
    found, start = [], 0
    for index in range(1, len(rate) + 1):
        if index == len(rate) or abs(rate[index] - rate[start]) > tolerance:
            if abs(rate[start]) > tolerance and time[index] - time[start] >= MIN_RAMP:
                found.append((time[start], time[index], int(np.sign(rate[start]))))
            start = index
    return found


def code_spans(time, code):
    """(start, end) of the first code and of the second code."""
    low, high = code.min(), code.max()
    if high - low < MIN_CODE_SWING:
        raise PostError("the threshold code never changes")
    switch = crossings(time, code, (low + high) / 2, True)
    if len(switch) != 1:
        raise PostError(f"the code changes {len(switch)} times, not once")
    return [(time[0], switch[0]), (switch[0], time[-1])]


# ==============================================================================
# Thresholds
# ==============================================================================
def decision_level(column, start, end, rising):
    """Input level at which the decision first turns within [start, end).

    The deciding clock is the last rising clock crossing before the output
    turns, and the level is the mean of the input at that clock and at the one
    before, between which the threshold lies.
    """
    time = column["time"]
    turns = crossings(time, column["vq"], 0.0, rising)
    turns = turns[(turns >= start) & (turns < end)]
    if len(turns) == 0:
        direction = "up" if rising else "down"
        raise PostError(f"no decision turned on the {direction} ramp from "
                        f"{start * 1e9:.2f} ns, threshold outside the span")
    clocks = crossings(time, column["ck"], 0.0, True)
    clocks = clocks[clocks < turns[0]]
    if len(clocks) < 2:
        raise PostError("no clock before the decision")
    return float(np.mean(np.interp(clocks[-2:], time, column["vd"])))


def threshold(column, start, end):
    """Threshold (mean of the down and second up levels) and hysteresis."""
    inside = [ramp for ramp in ramps(column["time"], column["emf"])
              if ramp[0] >= start and ramp[1] <= end]
    if [ramp[2] for ramp in inside] != [1, -1, 1]:
        raise PostError(f"expected an up, down and up ramp from {start * 1e9:.2f} ns, "
                        f"found {len(inside)} ramps")
    down = decision_level(column, inside[1][0], inside[2][0], False)
    up = decision_level(column, inside[2][0], end, True)
    return (up + down) / 2, up - down


def figures(column):
    spans = code_spans(column["time"], column["code"])
    levels, spreads = zip(*(threshold(column, *span) for span in spans))
    lsb = (levels[1] - levels[0]) / (CODES[1] - CODES[0])
    if lsb <= 0:
        raise PostError(f"the threshold falls with the code ({lsb * 1e3:.3f} mV a code)")
    return {
        "threshold0_mv": levels[0] * 1e3,
        "threshold32_mv": levels[1] * 1e3,
        "lsb_mv": lsb * 1e3,
        "threshold0_lsb": abs(levels[0]) / lsb,
        "offset_mv": abs(levels[0]) * 1e3,
        "hysteresis0_mv": spreads[0] * 1e3,
        "hysteresis32_mv": spreads[1] * 1e3,
        "hysteresis_lsb": max(spreads) / lsb,
    }


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1
                          else os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(load(folder / "errslicer.txt"))
    except PostError as error:
        print(f"errslicer_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
