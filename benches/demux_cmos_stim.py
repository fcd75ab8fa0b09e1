#!/usr/bin/env python3
# ==============================================================================
# demux_cmos_stim.py: PRBS7 stimulus block of demux_cmos.sp
# ==============================================================================
"""Write the nine 1.25 Gb/s streams of the CMOS demultiplexer bench.

Lane k (0 to 7) carries serial bits 8n + k of a 10 Gb/s PRBS7, as the CML
tree delivers them, and lane 8 carries the error stream, a PRBS7 of its own
seed. Each source is normalised to +-1 and holds its first bit from t = 0.
Run with --write to replace the block in the deck, or without to print it.
"""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from viotap.prbs import prbs7  # noqa: E402

DECK = ROOT / "benches" / "demux_cmos.sp"
BEGIN = "* begin stimulus"
END = "* end stimulus"

UI = 800e-12                 # one c125 cycle
FIRST_RISE = 250e-12         # first rising crossing of c125
DATA_DELAY = 30e-12          # CML tree outputs change this long after c125 rises
EDGE = 25e-12                # 20 to 80 %
CYCLES = 30
DATA_LANES = 8
DATA_SEED = 0x7F
ERROR_SEED = 0x35


def lane_bits(cycles=CYCLES):
    """Bits of every lane, one row a lane, one column a c125 cycle."""
    serial = prbs7(DATA_LANES * cycles, seed=DATA_SEED)
    data = serial.reshape(cycles, DATA_LANES).T
    error = prbs7(cycles, seed=ERROR_SEED)
    return np.vstack([data, error[None, :]])


def pwl_points(bits, ui=UI, first=FIRST_RISE + DATA_DELAY, edge=EDGE):
    """PWL corners of +-1 levels whose crossings fall at first + n ui."""
    ramp = edge / 0.6
    level = 1.0 if bits[0] else -1.0
    points = [(0.0, level)]
    for index in range(1, len(bits)):
        new = 1.0 if bits[index] else -1.0
        if new == level:
            continue
        crossing = first + index * ui
        points.append((crossing - ramp / 2, level))
        points.append((crossing + ramp / 2, new))
        level = new
    return points


def pwl_lines(source, points):
    """A PWL source of (time, value) corners, six pairs a continuation line."""
    pairs = [f"{time:.6g} {value:g}" for time, value in points]
    lines = [f"{source} 0 PWL("]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    return lines + ["+ )"]


def block(cycles=CYCLES):
    lines = [BEGIN]
    for lane, bits in enumerate(lane_bits(cycles)):
        lines += pwl_lines(f"VBITS{lane} bits{lane}", pwl_points(bits))
    lines.append(END)
    return "\n".join(lines) + "\n"


def replace_block(text, new_block):
    head, begin, rest = text.partition(BEGIN)
    _, end, tail = rest.partition(END)
    if not begin or not end:
        raise ValueError("the deck has no stimulus markers")
    return head + new_block.rstrip("\n") + tail


def write_or_print(deck, new_block, description):
    """With --write, replace the deck's stimulus block; otherwise print it."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--write", action="store_true", help="rewrite the deck's block")
    args = parser.parse_args()
    if args.write:
        deck.write_text(replace_block(deck.read_text(), new_block))
    else:
        sys.stdout.write(new_block)


def main():
    write_or_print(DECK, block(), __doc__)


if __name__ == "__main__":
    main()
