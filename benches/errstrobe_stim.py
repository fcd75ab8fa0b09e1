#!/usr/bin/env python3
# ==============================================================================
# errstrobe_stim.py: frame table and input block of errstrobe.sp
# ==============================================================================
"""Write the input of the strobed error-slicer bench.

The error slicer strobes the last UI of every 8-UI frame. A test frame holds
its first seven UIs at a level that pulls the master latch against the
strobed UI, which sits delta above or below the threshold. A set-up frame
before it, strobed 40 mV clear of the threshold, leaves the slave holding the
opposite decision (opposite and level cases) or the same one (same cases),
whatever the test before decided. A level case holds its whole frame at the
strobed level, with no transition, as the lane's strobes often see it. The input is a * threshold + b, with a and b from
two PWL sources, so the threshold that the deck measures first is used as is.
Run with --write to replace the block in the deck, or without to print it.
"""
import dataclasses
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from demux_cmos_stim import BEGIN, END, pwl_lines, replace_block, write_or_print  # noqa: E402,F401

DECK = ROOT / "benches" / "errstrobe.sp"

UI = 100e-12
FRAME_UIS = 8
FIRST_STROBE = 412.5e-12     # clock crossing at which the first window strobes
EDGE = 25e-12                # 20 to 80 %
DELTAS = (1e-3, 2e-3, 3e-3, 5e-3)
SET_UP = 40e-3               # set-up frames, clear of the threshold
PULL_LOW = -60e-3            # below minus the threshold, ahead of a 1
PULL_HIGH_SCALE = 2.0        # twice the threshold, ahead of a 0
AT_REST = (1.0, 0.0)         # (a, b) at the operating point: the threshold itself


@dataclasses.dataclass(frozen=True)
class Frame:
    delta: float             # strobed UI less the threshold (V)
    kind: str                # "set-up", "opposite" or "same"
    lead: tuple              # (a, b) of the first seven UIs

    @property
    def strobed(self):
        return (1.0, self.delta)

    @property
    def decision(self):
        return 1 if self.delta > 0 else 0


def set_up(decision):
    level = SET_UP if decision else -SET_UP
    return Frame(level, "set-up", (1.0, level))


def test(delta, kind):
    if kind == "level":
        return Frame(delta, kind, (1.0, delta))
    lead = (-1.0, PULL_LOW) if delta > 0 else (PULL_HIGH_SCALE, 0.0)
    return Frame(delta, kind, lead)


def frames():
    """The frame table: a set-up frame, then a set-up and a test frame a case."""
    table = [set_up(1)]
    for kind in ("opposite", "same", "level"):
        for size in DELTAS:
            for delta in (size, -size):
                wanted = 1 if delta > 0 else 0
                table.append(set_up(wanted if kind == "same" else 1 - wanted))
                table.append(test(delta, kind))
    return table


def strobe_time(index):
    return FIRST_STROBE + index * FRAME_UIS * UI


def stop_time(table=None):
    """End of the run, half a frame after the last strobe."""
    table = table if table is not None else frames()
    return strobe_time(len(table) - 1) + FRAME_UIS * UI / 2 + 0.1e-9


def pwl_points(table=None, edge=EDGE):
    """PWL corners of a and of b, edges centred half a UI from each strobe.

    Both start at AT_REST, so the operating point and the threshold sweep see
    the input at the threshold.
    """
    table = table if table is not None else frames()
    ramp = edge / 0.6
    previous = AT_REST
    corners = ([(0.0, previous[0])], [(0.0, previous[1])])
    for index, frame in enumerate(table):
        strobe = strobe_time(index)
        for crossing, level in ((strobe - (FRAME_UIS - 0.5) * UI, frame.lead),
                                (strobe - 0.5 * UI, frame.strobed)):
            crossing = max(crossing, ramp / 2)
            if level != previous:
                for column in (0, 1):
                    if crossing - ramp / 2 > corners[column][-1][0]:
                        corners[column].append((crossing - ramp / 2, previous[column]))
                    corners[column].append((crossing + ramp / 2, level[column]))
            previous = level
    return corners


def block(table=None):
    lines = [BEGIN]
    for name, points in zip(("VKA ka", "VKB kb"), pwl_points(table)):
        lines += pwl_lines(name, points)
    lines.append(END)
    return "\n".join(lines) + "\n"


def main():
    write_or_print(DECK, block(), __doc__)


if __name__ == "__main__":
    main()
