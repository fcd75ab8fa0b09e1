#!/usr/bin/env python3
# ==============================================================================
# pi_post.py: interpolator linearity from the code sweep
# ==============================================================================
import math
import os
import pathlib
import sys

UI_PS = 100.0
CODES = 64
UNITS = 16
STEP_PS = UI_PS / CODES

# Steps below this are within the crossing measurement's resolution and do not
# count as distinct phases.
DISTINCT_PS = 0.05


def code_lines(code):
    """Return (si, sq, a) for an interpolator code, a being the 16 unit selects.

    The quadrant sets the signs, and the step count moves one unit at a time,
    counting up in quadrants 0 and 2 and down in quadrants 1 and 3. At every
    quadrant boundary the sign that changes belongs to the axis that carries at
    most one unit, so skewed lines can never move the phase by more than a step.
    """
    quadrant, step = divmod(code % CODES, UNITS)
    si = int(quadrant in (1, 2))
    sq = int(quadrant in (2, 3))
    if quadrant in (0, 2):
        a = [int(i < step) for i in range(UNITS)]
    else:
        a = [int(i >= step) for i in range(UNITS)]
    return si, sq, a


def unit_mask(a):
    return sum(bit << i for i, bit in enumerate(a))


def read_phases(path):
    """Return the 64 output phases in ps, after checking the applied codes."""
    rows = {}
    with open(path) as handle:
        header = handle.readline().split()
        if header[:7] != ["code", "si", "sq", "abits", "tref", "tout", "tpi"]:
            raise ValueError(f"{path}: unexpected header {header}")
        for line in handle:
            if not line.strip():
                continue
            fields = [float(field) for field in line.split()]
            code = int(round(fields[0]))
            si, sq, a = code_lines(code)
            applied = (int(round(fields[1])), int(round(fields[2])), int(round(fields[3])))
            if applied != (si, sq, unit_mask(a)):
                raise ValueError(f"{path}: code {code} applied {applied}, "
                                 f"table gives {(si, sq, unit_mask(a))}")
            tref, tout = fields[4], fields[5]
            if tref <= 0 or tout <= 0:
                raise ValueError(f"{path}: code {code} has no output crossing")
            rows[code] = ((tout - tref) * 1e12) % UI_PS
    if sorted(rows) != list(range(CODES)):
        raise ValueError(f"{path}: codes {sorted(set(range(CODES)) - set(rows))} missing")
    return [rows[code] for code in range(CODES)]


def linearity(phases):
    """Return codes_per_ui, inl_ps and dnl_ps for one UI of phases."""
    steps = []
    for code in range(CODES):
        step = phases[(code + 1) % CODES] - phases[code]
        steps.append((step + UI_PS / 2) % UI_PS - UI_PS / 2)

    # one turn over the 64 codes, or the phase does not wrap at all
    turns = round(sum(steps) / UI_PS)
    if turns != 1:
        return 0, math.inf, math.inf
    codes_per_ui = sum(1 for step in steps if step > DISTINCT_PS)

    # best line of fixed slope, the wrap included
    unwrapped = [0.0]
    for step in steps[:-1]:
        unwrapped.append(unwrapped[-1] + step)
    errors = [value - code * STEP_PS for code, value in enumerate(unwrapped)]
    offset = sum(errors) / CODES
    inl = max(abs(error - offset) for error in errors)
    dnl = max(abs(step - STEP_PS) for step in steps)
    return codes_per_ui, inl, dnl


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "pi_phases.txt"
    try:
        phases = read_phases(path)
    except (OSError, ValueError, IndexError) as error:
        print(f"pi_post: {error}", file=sys.stderr)
        return 1

    codes_per_ui, inl, dnl = linearity(phases)
    print(f"codes_per_ui = {codes_per_ui}")
    print(f"inl_ps = {inl:.3f}")
    print(f"dnl_ps = {dnl:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
