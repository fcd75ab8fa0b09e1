# ==============================================================================
# prbs.py: PRBS7 pattern and PWL stimulus
# ==============================================================================
import pathlib

import numpy as np

PRBS7_PERIOD = 127


def prbs7(count, seed=0x7F):
    """count bits of x^7 + x^6 + 1, so that b(n) = b(n-6) xor b(n-7)."""
    if count < 0:
        raise ValueError("count must not be negative")
    state = int(seed) & 0x7F
    if state == 0:
        raise ValueError("a zero seed locks the register")
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def write_pwl(path, bits, ui=100e-12, amplitude=0.4, edge=25e-12, t_start=1e-9,
              name="Vemf", node="emf"):
    """Write one PWL source of the bits, return the start time of the first bit.

    The source holds 0 V until t_start, so the operating point sees zero
    differential EMF. Bit k then holds +-amplitude/2 from t_first + k*ui, where
    t_first is the 50% point of the first edge. Edges are linear with a 20 to
    80% time of edge.
    """
    bits = np.asarray(bits)
    if bits.size == 0:
        raise ValueError("no bits to write")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    ramp = edge / 0.6
    if not 0 < ramp < ui:
        raise ValueError("edge must be positive and its ramp shorter than a UI")
    if t_start < 0:
        raise ValueError("t_start must not be negative")

    t_first = t_start + ramp / 2
    levels = np.where(bits == 1, amplitude / 2, -amplitude / 2)
    points = [(0.0, 0.0), (t_start, 0.0)]
    previous = 0.0
    for index, level in enumerate(levels):
        if level == previous:
            continue
        boundary = t_first + index * ui
        points.append((boundary - ramp / 2, previous))
        points.append((boundary + ramp / 2, level))
        previous = level
    if points[1][0] == points[2][0]:
        del points[1]
    if points[0][0] == points[1][0]:
        del points[0]

    pairs = [f"{time:.12g} {value:.9g}" for time, value in points]
    rows = [" ".join(pairs[start:start + 4]) for start in range(0, len(pairs), 4)]
    text = f"{name} {node} 0 PWL(\n" + "".join(f"+ {row}\n" for row in rows) + "+ )\n"
    pathlib.Path(path).write_text(text)
    return t_first
