#!/usr/bin/env python3
# ==============================================================================
# pi_post.py: interpolator code table, linearity and step checks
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
    most one unit, so skewed lines can move the phase at most one step past the
    new code.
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


# ==============================================================================
# Running Vbc
# ==============================================================================
# npn13G2 devices whose intrinsic Vbc pi.sp writes to pi_vbc.txt at every code
PAIRS = ("xpi.xqipp", "xpi.xqipn", "xpi.xqinp", "xpi.xqinn",
         "xpi.xqqpp", "xpi.xqqpn", "xpi.xqqnp", "xpi.xqqnn")
SWITCHES = tuple(f"xpi.xqs{branch}{unit}" for branch in ("ip", "in", "qp", "qn")
                 for unit in range(UNITS))
BUFFER = ("xck.xq1", "xck.xq2", "xck.xqc")
VBC_DEVICES = PAIRS + SWITCHES + BUFFER
NO_VECTOR = -99.0


def read_vbc(path, codes=CODES, devices=VBC_DEVICES):
    """Return {device: (vbc, code)}, the largest running Vbc of each device.

    Every device must have one row at every code. A row that still holds the
    deck's -99 means its vector was missing, which fails like a missing row.
    """
    seen = {}
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["code", "device", "vbc"]:
            raise ValueError(f"{path}: unexpected header {header}")
        for number, line in enumerate(handle, start=2):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 3:
                raise ValueError(f"{path}: line {number} has {len(fields)} fields")
            code, device, vbc = int(round(float(fields[0]))), fields[1].lower(), float(fields[2])
            if device not in devices:
                raise ValueError(f"{path}: line {number} names unknown device {device}")
            if not math.isfinite(vbc) or vbc <= NO_VECTOR:
                raise ValueError(f"{path}: no Vbc for {device} at code {code}")
            if (code, device) in seen:
                raise ValueError(f"{path}: {device} appears twice at code {code}")
            seen[(code, device)] = vbc
    absent = [(code, device) for code in range(codes) for device in devices
              if (code, device) not in seen]
    if absent:
        raise ValueError(f"{path}: {len(absent)} rows missing, the first "
                         f"{absent[0][1]} at code {absent[0][0]}")
    worst = {}
    for (code, device), vbc in sorted(seen.items()):
        if device not in worst or vbc > worst[device][0]:
            worst[device] = (vbc, code)
    return worst


def largest(worst, devices):
    """Return (vbc, code, device) of the largest Vbc among devices."""
    return max((worst[device][0], worst[device][1], device) for device in devices)


# ==============================================================================
# Quadrant steps
# ==============================================================================
BOUNDARIES = [(15, 16), (16, 15), (31, 32), (32, 31),
              (47, 48), (48, 47), (63, 0), (0, 63)]
ORDERS = ("sign_first", "unit_first")
SKEW_PS = 50.0
EDGE_PS = 25.0
FIRST_STEP_PS = 600.0
STEP_SPACING_PS = 1600.0
SETUP_PS = 600.0
WINDOW_PS = 1000.0
I_CROSSING_PS = 12.5


def step_events():
    """Return (time_ps, old_code, new_code, order) for every step of the bench."""
    events = []
    for index, (boundary, order) in enumerate(
            (boundary, order) for boundary in BOUNDARIES for order in ORDERS):
        events.append((FIRST_STEP_PS + index * STEP_SPACING_PS, *boundary, order))
    return events


def line_levels(code):
    si, sq, a = code_lines(code)
    return {"si": si, "sq": sq, **{f"a{i}": bit for i, bit in enumerate(a)}}


def step_pwl():
    """Return the PWL sources of pi_steps.sp, one per control line."""
    events = step_events()
    state = line_levels(events[0][1])
    points = {line: [(0.0, level)] for line, level in state.items()}

    def move(line, time, level):
        if level != state[line]:
            points[line].append((time, state[line]))
            points[line].append((time + EDGE_PS, level))
            state[line] = level

    for time, old, new, order in events:
        for line, level in line_levels(old).items():
            move(line, time - SETUP_PS, level)
        sign_time = time - SKEW_PS if order == "sign_first" else time + SKEW_PS
        for line, level in line_levels(new).items():
            move(line, sign_time if line in ("si", "sq") else time, level)

    sources = []
    for line, pairs in points.items():
        values = " ".join(f"{time:g}p {'{vdd}' if level else '0'}" for time, level in pairs)
        sources.append(f"{'V' + line:<9}{line + 'x':<7}0      PWL({values})")
    return sources


def read_edges(path):
    """Return the rising output crossings in ps."""
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["edge", "period", "phase"]:
            raise ValueError(f"{path}: unexpected header {header}")
        edges = []
        for line in handle:
            if line.strip():
                _, period, phase = line.split()
                edges.append(round(float(period)) * UI_PS + float(phase))
    if len(edges) < 10:
        raise ValueError(f"{path}: only {len(edges)} output edges")
    return edges


def step_report(edges):
    """Return extra and missing edges and the largest phase jump, by step."""
    extra = missing = 0
    jumps = []
    for time, old, new, order in step_events():
        settled = [edge for edge in edges if time - SETUP_PS + 200.0 <= edge < time - 150.0]
        if not settled:
            raise ValueError(f"no settled edge before the step {old}->{new}")

        # window edges sit half a period away from any expected edge
        start = settled[-1] + UI_PS / 2
        inside = [edge for edge in edges if start <= edge < start + WINDOW_PS]
        expected = round(WINDOW_PS / UI_PS)
        extra += max(0, len(inside) - expected)
        missing += max(0, expected - len(inside))

        around = [settled[-1]] + inside
        phases = [(edge - I_CROSSING_PS) % UI_PS for edge in around]
        largest = 0.0
        for before, after in zip(phases, phases[1:]):
            change = (after - before + UI_PS / 2) % UI_PS - UI_PS / 2
            largest = max(largest, abs(change))
        jumps.append((old, new, order, largest))
    return extra, missing, jumps


def main_steps(folder):
    try:
        edges = read_edges(folder / "pi_edges.txt")
        extra, missing, jumps = step_report(edges)
    except (OSError, ValueError, IndexError) as error:
        print(f"pi_post: {error}", file=sys.stderr)
        return 1

    for old, new, order, largest in jumps:
        print(f"step {old:2d} -> {new:2d} {order:<10} largest jump {largest:.3f} ps")
    print(f"extra_edges = {extra}")
    print(f"missing_edges = {missing}")
    print(f"max_jump_ps = {max(jump[3] for jump in jumps):.3f}")
    return 0


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    mode = sys.argv[1] if len(sys.argv) > 1 else "codes"
    if mode == "pwl":
        print("\n".join(step_pwl()))
        return 0
    if mode == "steps":
        return main_steps(folder)
    if mode != "codes":
        print(f"pi_post: unknown mode {mode}", file=sys.stderr)
        return 2

    try:
        phases = read_phases(folder / "pi_phases.txt")
        worst = read_vbc(folder / "pi_vbc.txt")
    except (OSError, ValueError, IndexError) as error:
        print(f"pi_post: {error}", file=sys.stderr)
        return 1

    codes_per_ui, inl, dnl = linearity(phases)
    print(f"codes_per_ui = {codes_per_ui}")
    print(f"inl_ps = {inl:.3f}")
    print(f"dnl_ps = {dnl:.3f}")

    # running intrinsic Vbc, the largest over every code's transient
    for device in ("xpi.xqipn", "xck.xq2"):
        print(f"* running Vbc of {device}: {worst[device][0]:.4f} V at code {worst[device][1]}")
    for figure, devices in (("pi_vbc_max_v", PAIRS + SWITCHES), ("ckbuf_vbc_max_v", BUFFER)):
        vbc, code, device = largest(worst, devices)
        print(f"* {figure} set by {device} at code {code}")
        print(f"{figure} = {vbc:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
