# ==============================================================================
# ladder.py: error-slicer threshold in service, strobed ladders
# ==============================================================================
"""The error slicer's threshold as the lane has it in service.

The error slicer strobes one UI in eight, and in service its input lies
below the threshold most of the time, so npn13G2 self-heating leaves one side
of its preamp and master latch hotter and the threshold moves; and about half
its strobes follow a UI at the negative cursor, whose step the preamp still
carries at the strobe. One transient strobes ladders of levels about the rest
threshold at LADDER_CODE, each inside frames of eight UIs whose lead UIs set
the history h and the step d into the strobed UI. The model's threshold in
service, threshold(code) + error_shift + error_history h + error_step d, is
fitted by least squares to the ladders' crossings, with h the low-pass of
the preamp's current split (model.history of model.split) and d the step of
the input into the strobed UI, both taken from the run's own input. The
frames of the strobed error-slicer bench follow in the same run, held back
from the solve, and each of their decisions is checked against the fitted
threshold.
"""
import dataclasses
import importlib
import math
import pathlib
import sys

import numpy as np

from viotap import model
from viotap.fit.common import ROOT, UI, FitError, _lane, _pwl, read_columns, transient_start
from viotap.fit.slicer import crossings, input_and_clock

# ==============================================================================
# Constants
# ==============================================================================

LADDER_CODE     = 46                   # between the trained codes of the corners
LADDER_FRAME    = 8                    # UIs a frame, the last one strobed
# Lead UIs are (a, b), an input of a x the rest threshold + b, as in the
# strobed bench's frame table.
CURSOR          = (-1.0, 0.0)          # the negative cursor, two thresholds below
NEAR            = (1.0, 8e-3)          # a UI at the positive cursor, just above
REST            = (1.0, 0.0)
ABOVE           = (2.0, 0.0)           # one threshold above, as the bench's pull high
# Each ladder: its seven lead UIs, then the strobed levels less the rest
# threshold, centred where its crossing is expected at every corner. The
# ladders run in order of their history h, from the most negative, and the
# held-back frames go before ladder HELD_BACK_AT, where h moves furthest.
LADDERS         = (((CURSOR,) * 6 + (REST,), 5.125e-3, 1.875e-3),
                   ((CURSOR,) * 4 + (NEAR,) * 3, 4.125e-3, 1.875e-3),
                   ((CURSOR,) * 3 + (NEAR,) * 3 + (CURSOR,), 0.625e-3, 3.375e-3),
                   ((CURSOR,) * 3 + (ABOVE,) * 4, 2.375e-3, 1.875e-3),
                   ((NEAR,) * 6 + (REST,), -0.25e-3, 1.5e-3))
HELD_BACK_AT    = 3
LADDER_STEP     = 0.25e-3
LADDER_EDGE     = model.SOURCE_EDGE / 0.6   # 0 to 100% edge between UIs
LADDER_START    = 0.2e-9
LADDER_STOP_UI  = 4                    # run on after the last strobe
WINDOW_LEAD     = 10e-12               # window opens this long after a clock edge
WINDOW_EDGE     = 25e-12
READ_UI         = 4                    # decision read this many UI after its strobe
DECIDED         = 0.05                 # V, least output of a settled decision
MISFITS         = 1                    # ladder strobes off their ladder's split
SOLVE_ROUNDS    = 6
HELD_BACK       = -1                   # ladder index of a held-back strobe
TRAN_STEP       = 4e-12                # same decisions as 2 ps at typ, 62% of the CPU


@dataclasses.dataclass
class LadderPlan:
    points: list          # (time, differential input)
    window: list          # (time, 0 closed or 1 open)
    levels: np.ndarray    # input of every UI (V)
    strobes: np.ndarray   # UI index of each strobe
    ladders: np.ndarray   # ladder of each strobe, HELD_BACK for the bench frames
    kinds: list           # frame kind of each strobe
    threshold: float      # rest threshold at LADDER_CODE
    linear: float         # preamp's linear range (V), for h
    lsb: float            # threshold LSB (V), for the held-back check
    first_edge: float     # clock's first rising crossing
    stop: float


@dataclasses.dataclass
class ServiceFit:
    shift: float          # V, threshold in service less at rest where h = 0 and d = 0
    history: float        # V per unit of h
    step: float           # V per V of the step d into the strobed UI
    residual: float       # V, rms of the ladders' crossings off the plane
    linear: float         # V, the preamp's linear range that h was taken with
    misfits: int          # ladder strobes off their ladder's split
    misses: int           # held-back decisions more than half an LSB off
    worst: float          # LSB, largest distance of a held-back decision that disagrees
    crossings: np.ndarray  # each ladder's mean h, mean d and crossing less rest (V)
    rows: np.ndarray      # strobe time, level less rest, h, d, decision, ladder


def _errstrobe():
    """The strobed bench's frame table, for the held-back frames."""
    benches = str(ROOT / "benches")
    if benches not in sys.path:
        sys.path.insert(0, benches)
    return importlib.import_module("errstrobe_stim")


def ladder_levels(centre, half_span):
    """Strobed levels of one ladder, less the rest threshold, in their run order.

    The order runs from both ends in to the centre, so that the strobes
    nearest the expected crossing come last, when h has settled most.
    """
    count = int(round(2 * half_span / LADDER_STEP)) + 1
    levels = centre - half_span + LADDER_STEP * np.arange(count)
    order = sorted(range(count), key=lambda k: (-abs(2 * k - count + 1), k))
    return levels[order]


def held_back_frames():
    """(lead, strobed level less rest, kind) of the strobed bench's frames."""
    stim = _errstrobe()
    frames = []
    for frame in stim.frames():
        frames.append(((frame.lead,) * (LADDER_FRAME - 1), frame.delta, frame.kind))
    return frames


def settled_history(frame, threshold, linear, repeats=40):
    """h at the start of a frame that has repeated long enough to settle."""
    splits = model.split(np.tile(frame, repeats) - threshold, linear)
    return float(model.history(np.append(splits, 0.0))[-1])


def bridge(levels, target, threshold, linear):
    """UIs at the cursor or one threshold above that take h from after levels to target."""
    splits = model.split(np.array(levels) - threshold, linear)
    now = float(model.history(np.append(splits, 0.0), start=float(splits[0]))[-1])
    a, b = CURSOR if target < now else ABOVE
    level = a * threshold + b
    drive = float(model.split(level - threshold, linear))
    left = (target - drive) / (now - drive)
    if not 0 < left <= 1:
        raise FitError(f"no input takes h from {now:.3f} to {target:.3f}")
    count = round(math.log(left) / (-UI / model.ERROR_HISTORY_TAU))
    return [level] * count


def ladder_plan(threshold, instant, linear, lsb, ladders=LADDERS):
    """Input and window of the ladders and held-back frames about a rest threshold (V).

    instant is the error slicer's sampling instant after the clock pins'
    rising crossing; each UI's level is centred on it. linear and lsb are the
    slicer fit's preamp range and threshold LSB.
    """
    if not (math.isfinite(threshold) and threshold > 0):
        raise FitError(f"rest threshold of {threshold} V cannot centre a ladder")
    for name, value in (("linear range", linear), ("threshold LSB", lsb)):
        if not (math.isfinite(value) and value > 0):
            raise FitError(f"{name} of {value} V cannot plan a ladder")
    first_edge = model.SOURCE_EDGE / 0.6 / 2     # the clock source's first crossing
    lead = int(math.ceil(LADDER_START / UI))

    # ladder frames, with the held-back bench frames among them
    frames = []
    for number, (leads, centre, half_span) in enumerate(ladders):
        if number == HELD_BACK_AT:
            frames += [(leads, level, HELD_BACK, kind)
                       for leads, level, kind in held_back_frames()]
        for level in ladder_levels(centre, half_span):
            frames.append((leads, float(level), number, f"ladder {number}"))

    # The run starts at the level whose split holds h where the first ladder
    # holds it, and a few UIs at the cursor or one threshold above move h to
    # where each later ladder holds it, so that h stays nearly constant along
    # every ladder.
    levels, strobes, numbers, kinds = [], [], [], []
    for leads, level, number, kind in frames:
        frame = [a * threshold + b for a, b in leads] + [threshold + level]
        if number != HELD_BACK and number not in numbers:
            target = settled_history(frame, threshold, linear)
            if levels:
                levels += bridge(levels, target, threshold, linear)
            else:
                levels = [threshold + linear * math.atanh(target)] * lead
        levels += frame
        strobes.append(len(levels) - 1)
        numbers.append(number)
        kinds.append(kind)
    levels = np.array(levels)

    points = [(0.0, levels[0])]
    for k in range(1, levels.size):
        if levels[k] != levels[k - 1]:
            boundary = first_edge + k * UI + instant - UI / 2
            points += [(boundary - LADDER_EDGE / 2, levels[k - 1]),
                       (boundary + LADDER_EDGE / 2, levels[k])]
    window = [(0.0, 0.0)]
    for strobe in strobes:
        for at, closed, opened in ((first_edge + (strobe - 1) * UI + WINDOW_LEAD, 0.0, 1.0),
                                   (first_edge + strobe * UI + WINDOW_LEAD, 1.0, 0.0)):
            window += [(at - WINDOW_EDGE / 2, closed), (at + WINDOW_EDGE / 2, opened)]
    stop = first_edge + (levels.size + LADDER_STOP_UI) * UI
    return LadderPlan(points, window, levels, np.array(strobes), np.array(numbers), kinds,
                      float(threshold), float(linear), float(lsb), first_edge, stop)


def ladder_deck(vdd, plan):
    """The error slicer and thrdac at LADDER_CODE, strobed by the plan's window."""
    lane = _lane()
    start, optran = transient_start()
    high = [(time, -0.275 + 0.25 * state) for time, state in plan.window]
    low = [(time, -0.025 - 0.25 * state) for time, state in plan.window]
    lines = [
        "* error slicer threshold in service, strobed ladders",
        lane.supplies(),
        start,
        *input_and_clock(plan.points),
        f"vwp wp_src vcc {_pwl(high)}",
        f"vwn wn_src vcc {_pwl(low)}",
        "rwp wp_src wp 50",
        "rwn wn_src wn 50",
        "xerr inp inn ckp ckn wp wn thp thn errp errn iref13 vcasc vcc vdd 0 errslicer",
        "xthr t0 t1 t2 t3 t4 t5 thp thn iref14 vcasc vcc vdd 0 thrdac",
        "xcerp errp 0 cparasitic c=20f",
        "xcern errn 0 cparasitic c=20f",
    ]
    for bit in range(6):
        level = vdd if (LADDER_CODE >> bit) & 1 else 0.0
        lines += [f"vt{bit} t{bit}_src 0 {level}", f"rt{bit} t{bit}_src t{bit} 1k"]
    control = [
        "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        optran,
        f"tran {TRAN_STEP:.1e} {plan.stop:.4e} 0 {TRAN_STEP:.1e}",
        "let vin = v(inp) - v(inn)",
        "let clock = v(ckp) - v(ckn)",
        "let error = v(errp) - v(errn)",
        "wrdata ladder.txt vin clock error",
    ]
    return "\n".join(lines), control

# ==============================================================================
# Analysis
# ==============================================================================


def split_point(levels, decisions):
    """Level that best splits one ladder's decisions, and the strobes it leaves out.

    Of the splits with the fewest strobes on the wrong side, the one in the
    widest gap is taken, midway across it.
    """
    order = np.argsort(levels)
    levels, decisions = levels[order], decisions[order]
    if decisions.all() or not decisions.any():
        raise FitError(f"every strobe of a ladder decided {int(decisions[0])}: the ladder "
                       "does not bracket its threshold")
    ones_below = np.concatenate([[0], np.cumsum(decisions)])
    zeros_above = np.concatenate([np.cumsum(~decisions[::-1])[::-1], [0]])
    misfits = ones_below + zeros_above
    gaps = np.full(misfits.size, -np.inf)
    gaps[1:-1] = levels[1:] - levels[:-1]
    fewest = misfits.min()
    index = int(np.argmax(np.where(misfits == fewest, gaps, -np.inf)))
    if index in (0, levels.size):
        raise FitError("a ladder's decisions change at neither end of its levels")
    return float((levels[index - 1] + levels[index]) / 2), int(fewest)


def solve(levels, history, steps, decisions, ladders, rounds=SOLVE_ROUNDS):
    """Least-squares plane through the ladders' crossings.

    Each ladder gives the level where its decisions change, at its mean h and
    d, after its strobes' own h and d are moved to those means along the
    plane of the round before. Returns (shift, history weight, step weight,
    rms residual, misfits, crossings) with one row of mean h, mean d and
    crossing for each ladder.
    """
    levels, history, steps = (np.asarray(column, dtype=float)
                              for column in (levels, history, steps))
    decisions = np.asarray(decisions).astype(bool)
    ladders = np.asarray(ladders)
    if not (levels.size == history.size == steps.size == decisions.size == ladders.size):
        raise FitError("every ladder strobe needs a level, h, step, decision and ladder")
    if not all(np.all(np.isfinite(column)) for column in (levels, history, steps)):
        raise FitError("a ladder strobe has no level, h or step")
    numbers = np.unique(ladders)
    if numbers.size < 4:
        raise FitError(f"{numbers.size} ladders cannot give three terms and a residual")

    means = np.array([[history[ladders == n].mean(), steps[ladders == n].mean()]
                      for n in numbers])
    design = np.column_stack([np.ones(numbers.size), means])
    norms = np.linalg.norm(design, axis=0)
    if not np.all(norms > 0) or np.linalg.cond(design / norms) > 100:
        raise FitError("the ladders' h and d do not spread enough to set each weight")

    weights = np.zeros(2)
    for _ in range(rounds):
        found = []
        for number, (h_mean, d_mean) in zip(numbers, means):
            mine = ladders == number
            moved = levels[mine] - weights[0] * (history[mine] - h_mean) \
                - weights[1] * (steps[mine] - d_mean)
            found.append(split_point(moved, decisions[mine]))
        points = np.array([level for level, _ in found])
        terms = np.linalg.lstsq(design, points, rcond=None)[0]
        weights = terms[1:]
    residual = float(np.sqrt(np.mean((points - design @ terms) ** 2)))
    misfits = sum(count for _, count in found)
    return (float(terms[0]), float(terms[1]), float(terms[2]), residual, misfits,
            np.column_stack([means, points]))


def held_back_check(levels, history, steps, decisions, shift, weight, step_weight, lsb):
    """Held-back decisions off the fitted threshold: (misses, largest in LSB, margins).

    A decision misses where it disagrees with the sign of its level less the
    threshold in service and that distance exceeds half an LSB. The largest
    distance is over every decision that disagrees.
    """
    margins = np.asarray(levels) - (shift + weight * np.asarray(history)
                                    + step_weight * np.asarray(steps))
    wrong = (margins > 0) != np.asarray(decisions).astype(bool)
    worst = float(np.max(np.abs(margins[wrong])) / lsb) if wrong.any() else 0.0
    return int(np.count_nonzero(wrong & (np.abs(margins) > lsb / 2))), worst, margins


def analyse_ladder(folder, plan, instant):
    """ServiceFit from the ladder run; an undecided strobe, a poor split or a miss raises."""
    data = read_columns(pathlib.Path(folder) / "ladder.txt", 4)
    t, vin, clock, error = data.T
    if t[-1] < plan.stop - 2 * TRAN_STEP:
        raise FitError(f"the ladder run stopped at {t[-1] * 1e9:.3f} ns")
    keep = np.append(np.diff(t) > 0, True)
    t, vin, clock, error = (column[keep] for column in (t, vin, clock, error))
    edges = crossings(t, clock)
    expected = plan.first_edge + np.arange(plan.levels.size) * UI
    if edges.size < plan.levels.size or np.max(np.abs(edges[:plan.levels.size]
                                                      - expected)) > 2e-12:
        raise FitError("the ladder's clock edges are not where the plan puts them")

    # h and d of every strobe from the run's own input
    samples = np.interp(expected + instant, t, vin)
    splits = model.split(samples - plan.threshold, plan.linear)
    history = model.history(splits, start=float(splits[0]))[plan.strobes]
    levels = samples[plan.strobes] - plan.threshold
    steps = samples[plan.strobes] - samples[plan.strobes - 1]

    reads = np.interp(expected[plan.strobes] + READ_UI * UI, t, error)
    if np.any(np.abs(reads) < DECIDED):
        late = expected[plan.strobes][np.argmin(np.abs(reads))]
        raise FitError(f"the error slicer has not decided {READ_UI} UI after the strobe "
                       f"at {late * 1e9:.3f} ns")
    decisions = reads > 0
    solved = plan.ladders != HELD_BACK
    if solved.all():
        raise FitError("the ladder plan holds no held-back frames to check the fit on")

    # plane from the ladders alone
    shift, weight, step_weight, residual, misfits, found = solve(
        levels[solved], history[solved], steps[solved], decisions[solved],
        plan.ladders[solved])
    if misfits > MISFITS:
        raise FitError(f"{misfits} ladder strobes disagree with their ladders' crossings")

    # held-back frames against the fitted threshold
    held = ~solved
    misses, worst, margins = held_back_check(levels[held], history[held], steps[held],
                                             decisions[held], shift, weight, step_weight,
                                             plan.lsb)
    if misses:
        kinds = np.array(plan.kinds)[held]
        bad = np.flatnonzero(((margins > 0) != decisions[held])
                             & (np.abs(margins) > plan.lsb / 2))
        listed = ", ".join(f"{kinds[k]} {levels[held][k] * 1e3:+.2f} mV decided "
                           f"{int(decisions[held][k])}" for k in bad)
        raise FitError(f"the fitted threshold in service misses {misses} held-back "
                       f"decisions by more than half an LSB ({listed}); up to "
                       f"{worst:.2f} LSB")
    rows = np.column_stack([expected[plan.strobes], levels, history, steps,
                            decisions.astype(float), plan.ladders.astype(float)])
    return ServiceFit(shift, weight, step_weight, residual, plan.linear, misfits, misses,
                      worst, found, rows)


def service_plan(slicers):
    """The ladders about a slicer fit's rest threshold at LADDER_CODE."""
    return ladder_plan(slicers.error_offset + LADDER_CODE * slicers.threshold_lsb,
                       slicers.error_instant, slicers.linear, slicers.threshold_lsb)
