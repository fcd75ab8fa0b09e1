#!/usr/bin/env python3
# ==============================================================================
# strobe_post.py: strobe count, runts and phase from strobe.txt
# ==============================================================================
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from viotap.measure import crossings  # noqa: E402

UI = 100e-12
FRAME = 8 * UI
FIRST_EDGE = 12.5e-12
FRAME_START = FIRST_EDGE + 1.5 * UI
MIN_WIDTH = 0.3 * UI


def pulses(time, wave):
    """Split a gated clock into full strobes, runts and the idle glitch.

    A runt is an excursion through the mid level (0 V differential, where the
    latch clock pairs switch) that misses the full level or the full width.
    An excursion that stays below the mid level does not clock a latch and is
    reported only as the idle glitch, in percent of the swing.
    """
    low, high = np.percentile(wave, 1), np.percentile(wave, 99.5)
    swing = high - low
    middle = low + 0.5 * swing
    starts = crossings(time, wave, middle, True)
    ends = crossings(time, wave, middle, False)
    strobes, runts = [], []
    idle = np.ones_like(wave, dtype=bool)
    for start in starts:
        later = ends[ends > start]
        end = later[0] if len(later) else time[-1]
        window = (time >= start) & (time <= end)
        peak = wave[window].max() if window.any() else middle
        if peak >= low + 0.8 * swing and end - start >= MIN_WIDTH:
            strobes.append(start)
        else:
            runts.append(start)
        idle &= ~((time >= start - UI / 2) & (time <= end + UI / 2))
    idle &= time > FRAME_START + FRAME
    glitch = 100 * (wave[idle].max() - low) / swing if idle.any() else 0.0
    return np.array(strobes), np.array(runts), glitch


def preamp_delay(time, data, preamp):
    """Mean delay from an input crossing to the preamp output crossing."""
    delays = []
    for rising in (True, False):
        for edge in crossings(time, data, 0.0, rising)[1:]:
            out = crossings(time, preamp, 0.0, rising)
            out = out[np.abs(out - edge) < UI / 2]
            if len(out):
                delays.append(out[0] - edge)
    return float(np.mean(delays))


def value_at(time, wave, instant):
    return float(np.interp(instant, time, wave))


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1
                          else os.environ.get("SIGNOFF_DIR", "."))
    table = np.loadtxt(folder / "strobe.txt", skiprows=1)
    names = (folder / "strobe.txt").read_text().split("\n", 1)[0].split()
    column = {name: table[:, index] for index, name in enumerate(names)}
    time = column["time"]

    data_clock = crossings(time, column["gd"], 0.0, True)
    data_delay = preamp_delay(time, column["din"], column["pd"])
    frames = int((time[-1] - FRAME_START) // FRAME)

    counts, runt_total, phases, clock_phases, errors = [], 0, [], [], 0
    error_delays, glitches = [], []
    for tag in ("e1", "e2"):
        strobes, runts, glitch = pulses(time, column["g" + tag])
        glitches.append(glitch)
        error_delay = preamp_delay(time, column["din"], column["p" + tag])
        error_delays.append(error_delay)
        # frame 0 holds the start-up, so it is left out
        for frame in range(1, frames):
            start = FRAME_START + frame * FRAME
            inside = strobes[(strobes >= start) & (strobes < start + FRAME)]
            counts.append(len(inside))
            runt_total += int(np.sum((runts >= start) & (runts < start + FRAME)))
            for instant in inside:
                nearest = data_clock[np.argmin(np.abs(data_clock - instant))]
                clock_phases.append(instant - nearest)
                phases.append((instant - error_delay) - (nearest - data_delay))
                decided = value_at(time, column["q" + tag], instant + 3 * UI)
                reference = value_at(time, column["qd"], nearest + 0.8 * UI)
                errors += int(np.sign(decided) != np.sign(reference))

    worst = max(phases, key=abs) if phases else float("nan")
    worst_clock = max(clock_phases, key=abs) if clock_phases else float("nan")
    print(f"frames = {frames - 1}")
    print(f"strobes_per_8ui = {min(counts)}")
    print(f"strobes_per_8ui_max = {max(counts)}")
    print(f"runts = {runt_total}")
    print(f"idle_glitch_pct = {max(glitches):.1f}")
    print(f"strobe_phase_ps = {worst * 1e12:.3f}")
    print(f"strobe_clock_phase_ps = {worst_clock * 1e12:.3f}")
    print(f"preamp_delay_data_ps = {data_delay * 1e12:.3f}")
    print(f"preamp_delay_error_ps = {max(error_delays) * 1e12:.3f}")
    print(f"decisions_differing = {errors}")


if __name__ == "__main__":
    main()
