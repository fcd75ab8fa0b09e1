#!/usr/bin/env python3
# ==============================================================================
# demux_cmos_post.py: bit compare, latency and power of demux_cmos
# ==============================================================================
"""Read the runs of benches/demux_cmos.sp and print the figures.

The sent bits are taken from the bench's own CML inputs at the falling
edges of c125, and the received words from the 36 outputs at the falling
edges of the 312.5 MHz clock. Word slot s of lane k carries c125 cycle
n0 + 4 j + s of lane k, and n0 is the one offset that fits every word of a
run best. The latency of a bit runs from its input edge (the c125 rising
crossing plus the measured data delay) to the falling clock edge at which
it is read.

The clock-to-output delay runs from a rising vdd/2 crossing of the
312.5 MHz clock to every vdd/2 crossing of an output before the clock's
next rising crossing. Its margin runs from that output crossing to the
falling clock edge of the same cycle. An output that changes at or after
that falling edge is still counted in that cycle, with a margin of zero or
less. Cycles without a following rising crossing in the record are left
out.
"""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from viotap.measure import crossings  # noqa: E402

LANES = 9                    # o0 to o7 and the error stream
SLOTS = 4                    # c125 cycles in a 312.5 MHz word
RUNS = 4                     # one a divider phase
SKIP_WORDS = 1               # the first word after the reset holds stale bits
MIN_WORDS = 2
FILE = "demux_cmos_{}.txt"

OUTPUTS = [f"v(r{lane}_{slot})" for lane in range(LANES) for slot in range(SLOTS)]
INPUTS = [f"din{lane}" for lane in range(LANES)]
COLUMNS = ["time", "cin", *INPUTS, "ck", *OUTPUTS, "ivdd", "ivcc", "supply", "vccsupply"]


# ==============================================================================
# Input
# ==============================================================================


def read_run(path):
    """Columns of one wrdata file, by name; a missing or garbled file raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path} holds no data")
    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path} has rows of unequal length")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a value that is not finite")
    columns = {name: table[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(columns["time"]) <= 0):
        raise ValueError(f"{path} has a time column that does not rise")
    return columns


# ==============================================================================
# Waveforms
# ==============================================================================


def sent_cycles(run):
    """Bits sent in each c125 cycle and the instant at which each cycle starts.

    A cycle is sampled at a falling crossing of c125 and starts at the rising
    crossing before it plus the median delay of the data edges behind the
    clock's rising edges.
    """
    time = run["time"]
    rises = crossings(time, run["cin"], 0.0, True)
    falls = crossings(time, run["cin"], 0.0, False)
    if len(rises) < 2:
        raise ValueError("c125 makes fewer than two rising edges")
    period = float(np.median(np.diff(rises)))

    edges = np.concatenate([crossings(time, run[name], 0.0, rising)
                            for name in INPUTS for rising in (True, False)])
    if edges.size == 0:
        raise ValueError("the input streams make no edge")
    phase = (edges - rises[0]) % period
    phase = np.where(phase > period / 2, phase - period, phase)
    delay = float(np.median(phase))

    falls = falls[falls > rises[0]]
    before = np.searchsorted(rises, falls) - 1
    bits = np.column_stack([np.interp(falls, time, run[name]) > 0 for name in INPUTS])
    return bits.astype(np.uint8), rises[before] + delay, delay


def received_words(run):
    """Words read at the falling edges of the 312.5 MHz clock, and their instants."""
    time = run["time"]
    threshold = float(np.mean(run["supply"])) / 2
    rises = crossings(time, run["ck"], threshold, True)
    falls = crossings(time, run["ck"], threshold, False)
    if len(rises) <= SKIP_WORDS:
        raise ValueError("the 312.5 MHz clock does not run")
    reads = falls[falls > rises[SKIP_WORDS]]
    if len(reads) < MIN_WORDS:
        raise ValueError(f"fewer than {MIN_WORDS} words after the first")
    words = np.empty((len(reads), SLOTS, LANES), dtype=np.uint8)
    for lane in range(LANES):
        for slot in range(SLOTS):
            wave = run[f"v(r{lane}_{slot})"]
            words[:, slot, lane] = np.interp(reads, time, wave) > threshold
    return words, reads


# ==============================================================================
# Compare
# ==============================================================================


def align(sent, starts, words, reads):
    """First sent cycle n0 of word 0 and the errors at the best fit.

    Only offsets at which every word is read after its last bit has started
    are tried. Of equal fits the earliest offset is kept.
    """
    count = len(words)
    best = None
    for first in range(len(sent) - SLOTS * count + 1):
        cycles = first + np.arange(SLOTS * count)
        if np.any(starts[cycles.reshape(count, SLOTS)[:, -1]] >= reads):
            continue
        errors = int(np.count_nonzero(sent[cycles].reshape(count, SLOTS, LANES) != words))
        if best is None or errors < best[1]:
            best = (first, errors)
    if best is None:
        raise ValueError("no sent cycles fit the words read")
    return best


def latency(starts, first, reads):
    """Longest wait from a bit's input edge to the edge at which it is read."""
    cycles = first + np.arange(SLOTS * len(reads)).reshape(len(reads), SLOTS)
    return float(np.max(reads[:, None] - starts[cycles]))


def mean_power(run, start, stop):
    """Mean power from vdd and vcc over [start, stop], in W."""
    time = run["time"]
    if not start < stop or start < time[0] or stop > time[-1]:
        raise ValueError("the power window lies outside the record")
    grid = np.linspace(start, stop, 4001)
    vdd = np.interp(grid, time, run["supply"] * run["ivdd"])
    vcc = np.interp(grid, time, run["vccsupply"] * run["ivcc"])
    span = stop - start
    return float(np.trapezoid(vdd, grid) / span), float(np.trapezoid(vcc, grid) / span)


def output_delays(run):
    """Clock-to-output delays and their margins to the falling clock edge, in s."""
    time = run["time"]
    threshold = float(np.mean(run["supply"])) / 2
    rises = crossings(time, run["ck"], threshold, True)
    falls = crossings(time, run["ck"], threshold, False)
    if len(rises) < 2:
        raise ValueError("the 312.5 MHz clock makes fewer than two rising edges")
    edges = np.sort(np.concatenate([crossings(time, run[name], threshold, rising)
                                    for name in OUTPUTS for rising in (True, False)]))

    # rising and falling crossings alternate, so one fall lies in each cycle
    delays, margins = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = falls[np.searchsorted(falls, start)]
        inside = edges[(edges >= start) & (edges < stop)]
        delays.append(inside - start)
        margins.append(fall - inside)
    return np.concatenate(delays), np.concatenate(margins)


def check_run(run):
    sent, starts, _ = sent_cycles(run)
    for lane in range(LANES):
        if np.all(sent[:, lane] == sent[0, lane]):
            raise ValueError(f"input lane {lane} never changes")
    words, reads = received_words(run)
    first, errors = align(sent, starts, words, reads)
    vdd, vcc = mean_power(run, reads[0], reads[-1])
    delays, margins = output_delays(run)
    return {
        "errors": errors,
        "bits": int(words.size),
        "first": first,
        "latency": latency(starts, first, reads),
        "power_vdd": vdd,
        "power_vcc": vcc,
        "tco_min": float(np.min(delays)) if delays.size else None,
        "tco_max": float(np.max(delays)) if delays.size else None,
        "tco_margin": float(np.min(margins)) if margins.size else None,
    }


def summary(results):
    """Figures over all runs: errors and bits summed, the rest at their worst."""
    if not results:
        raise ValueError("no runs")
    if any(result["tco_min"] is None for result in results):
        raise ValueError("a run has no output change after a rising edge of the 312.5 MHz clock")
    worst = max(results, key=lambda result: result["power_vdd"] + result["power_vcc"])
    return {
        "errors": sum(result["errors"] for result in results),
        "bits_checked": sum(result["bits"] for result in results),
        "latency_ns": max(result["latency"] for result in results) * 1e9,
        "power_mw": (worst["power_vdd"] + worst["power_vcc"]) * 1e3,
        "power_vdd_mw": max(result["power_vdd"] for result in results) * 1e3,
        "power_vcc_mw": max(result["power_vcc"] for result in results) * 1e3,
        "divider_states": len({result["first"] % SLOTS for result in results}),
        "tco_min_ns": min(result["tco_min"] for result in results) * 1e9,
        "tco_max_ns": max(result["tco_max"] for result in results) * 1e9,
        "tco_margin_ns": min(result["tco_margin"] for result in results) * 1e9,
    }


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1
                          else os.environ.get("SIGNOFF_DIR", "."))
    results = []
    for index in range(RUNS):
        result = check_run(read_run(folder / FILE.format(index)))
        results.append(result)
        print(f"errors_phase{index} = {result['errors']}")
    figures = summary(results)
    print(f"errors = {figures['errors']}")
    print(f"bits_checked = {figures['bits_checked']}")
    print(f"divider_states = {figures['divider_states']}")
    print(f"latency_ns = {figures['latency_ns']:.3f}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    print(f"power_vdd_mw = {figures['power_vdd_mw']:.3f}")
    print(f"power_vcc_mw = {figures['power_vcc_mw']:.3f}")
    print(f"tco_min_ns = {figures['tco_min_ns']:.3f}")
    print(f"tco_max_ns = {figures['tco_max_ns']:.3f}")
    print(f"tco_margin_ns = {figures['tco_margin_ns']:.3f}")

    # the errors row alone would pass a deck whose runs all start alike
    if figures["divider_states"] != RUNS:
        sys.exit(f"the runs start the dividers in {figures['divider_states']} "
                 f"states, not {RUNS}")


if __name__ == "__main__":
    main()
