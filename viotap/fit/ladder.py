# ==============================================================================
# ladder.py: error-slicer threshold in service, three strobed ladders
# ==============================================================================
"""The error slicer's threshold as the lane has it in service.

The error slicer strobes one UI in eight, and in service its input lies
below the threshold most of the time, so npn13G2 self-heating leaves one side
of its preamp and master latch hotter and the threshold moves; and about half
its strobes follow a UI at the negative cursor, whose step the preamp still
carries at the strobe. One transient strobes three ladders of levels about
the rest threshold at LADDER_CODE, each inside frames of eight UIs: two hold
the input below the threshold for a set share of the time, and the third
puts a UI at the negative cursor before the strobe. The model's threshold in
service, threshold(code) + error_shift + error_history h + error_step d, is
fitted to every strobe, with h the low-pass of the input's sign against the
rest threshold (model.history) and d the step of the input into the strobed
UI, both taken from the run's own input.
"""
import dataclasses
import math
import pathlib

import numpy as np

from viotap import model
from viotap.fit.common import UI, FitError, _lane, _pwl, read_columns, transient_start
from viotap.fit.slicer import crossings, input_and_clock

# ==============================================================================
# Constants
# ==============================================================================

LADDER_CODE     = 46                   # between the trained codes of the corners
LADDER_FRAME    = 8                    # UIs a frame, the last one strobed
# Each ladder: UIs of a frame at the negative cursor, whether the UI before the
# strobe is one of them, and the strobed levels less the rest threshold. In the
# lane about half the strobes follow a UI at the negative cursor.
LADDERS         = ((6, False, (0.0, 12e-3)),     # input below the threshold 3/4 of the time
                   (4, False, (0.0, 12e-3)),     # input averages about 0 V
                   (4, True, (-6e-3, 10e-3)))    # as the second, strobe after a -cursor UI
LADDER_ABOVE    = 8e-3                 # the other UIs, above the rest threshold
LADDER_EDGE     = model.SOURCE_EDGE / 0.6   # 0 to 100% edge between UIs
LADDER_STEP     = 1e-3
LADDER_START    = 0.2e-9
LADDER_STOP_UI  = 4                    # run on after the last strobe
WINDOW_LEAD     = 10e-12               # window opens this long after a clock edge
WINDOW_EDGE     = 25e-12
READ_UI         = 4                    # decision read this many UI after its strobe
DECIDED         = 0.05                 # V, least output of a settled decision
HISTORY_WEIGHTS = np.arange(-20e-3, 20e-3 + 1e-7, 0.05e-3)   # V, history weights tried
STEP_WEIGHTS    = np.arange(-0.06, 0.02 + 1e-9, 0.0005)      # V/V, step weights tried
MISFITS         = 1                    # strobes that the fitted threshold may miss
TRAN_STEP       = 4e-12                # same decisions as 2 ps at typ, 62% of the CPU


@dataclasses.dataclass
class LadderPlan:
    points: list          # (time, differential input)
    window: list          # (time, 0 closed or 1 open)
    levels: np.ndarray    # input of every UI (V)
    strobes: np.ndarray   # UI index of each strobe
    ladders: np.ndarray   # ladder of each strobe
    threshold: float      # rest threshold at LADDER_CODE
    first_edge: float     # clock's first rising crossing
    stop: float


@dataclasses.dataclass
class ServiceFit:
    shift: float          # V, threshold in service less at rest where h = 0 and d = 0
    history: float        # V per unit of h
    step: float           # V per V of the step d into the strobed UI
    misfits: int
    width: float          # V, span of shifts that fit as well
    rows: np.ndarray      # strobe time, level less rest threshold, h, d, decision
    linear: float = model.ERROR_LINEAR   # V, preamp's linear range in h


def _order(count):
    """Level order by bit reversal, so that neighbours in time lie far apart."""
    bits = max(1, (count - 1).bit_length())
    return sorted(range(count), key=lambda k: int(format(k, f"0{bits}b")[::-1], 2))


def ladder_plan(threshold, instant):
    """Input and window of the ladders about a rest threshold (V).

    instant is the error slicer's sampling instant after the clock pins'
    rising crossing; each UI's level is centred on it.
    """
    if not (math.isfinite(threshold) and threshold > 0):
        raise FitError(f"rest threshold of {threshold} V cannot centre a ladder")
    rise = LADDER_EDGE
    first_edge = model.SOURCE_EDGE / 0.6 / 2     # the clock source's first crossing
    lead = int(math.ceil(LADDER_START / UI))
    levels, strobes, ladders = [], [], []
    for ladder, (below, after_cursor, span) in enumerate(LADDERS):
        deltas = np.arange(span[0], span[1] + LADDER_STEP / 2, LADDER_STEP)
        for k in _order(deltas.size):
            frame = [-threshold] * (below - after_cursor)
            frame += [threshold + LADDER_ABOVE] * (LADDER_FRAME - 1 - below)
            frame += [-threshold] * after_cursor
            frame.append(threshold + deltas[k])
            strobes.append(lead + len(levels) + LADDER_FRAME - 1)
            ladders.append(ladder)
            levels += frame
    levels = np.array([levels[0]] * lead + levels)

    points = [(0.0, levels[0])]
    for k in range(1, levels.size):
        if levels[k] != levels[k - 1]:
            boundary = first_edge + k * UI + instant - UI / 2
            points += [(boundary - rise / 2, levels[k - 1]), (boundary + rise / 2, levels[k])]
    window = [(0.0, 0.0)]
    for strobe in strobes:
        for at, closed, opened in ((first_edge + (strobe - 1) * UI + WINDOW_LEAD, 0.0, 1.0),
                                   (first_edge + strobe * UI + WINDOW_LEAD, 1.0, 0.0)):
            window += [(at - WINDOW_EDGE / 2, closed), (at + WINDOW_EDGE / 2, opened)]
    stop = first_edge + (levels.size + LADDER_STOP_UI) * UI
    return LadderPlan(points, window, levels, np.array(strobes), np.array(ladders),
                      float(threshold), first_edge, stop)


def ladder_deck(vdd, plan):
    """The error slicer and thrdac at LADDER_CODE, strobed by the plan's window."""
    lane = _lane()
    start, optran = transient_start()
    high = [(time, -0.275 + 0.25 * state) for time, state in plan.window]
    low = [(time, -0.025 - 0.25 * state) for time, state in plan.window]
    lines = [
        "* error slicer threshold in service, three strobed ladders",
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


def separate(levels, history, steps, decisions, history_weights=HISTORY_WEIGHTS,
             step_weights=STEP_WEIGHTS):
    """Shift and weights of the line that best splits the decisions.

    A strobe decides 1 where level > shift + history weight h + step weight
    d, with d the step of the input into the strobed UI. For each pair of
    weights the shift is placed in the widest gap that leaves the fewest
    strobes on the wrong side; the pair with the fewest, then the widest gap,
    wins. Returns (shift, history weight, step weight, misfits, width).
    """
    levels = np.asarray(levels, dtype=float)
    history = np.asarray(history, dtype=float)
    steps = np.asarray(steps, dtype=float)
    decisions = np.asarray(decisions).astype(bool)
    if not (levels.size == history.size == steps.size == decisions.size) or levels.size < 4:
        raise FitError("the ladder needs at least 4 strobes with a level, h, step and "
                       "decision each")
    if not all(np.all(np.isfinite(column)) for column in (levels, history, steps)):
        raise FitError("a ladder strobe has no level, h or step")
    if decisions.all() or not decisions.any():
        raise FitError(f"every ladder strobe decided {int(decisions[0])}: the ladder "
                       "does not bracket the threshold")
    weights = np.asarray(history_weights, dtype=float)
    best = None
    for step_weight in step_weights:
        # one row of margins for each history weight
        margin = levels - weights[:, None] * history - step_weight * steps
        order = np.argsort(margin, axis=1)
        sorted_margin = np.take_along_axis(margin, order, axis=1)
        sorted_decisions = decisions[order]
        zero = np.zeros((weights.size, 1))
        ones_below = np.hstack([zero, np.cumsum(sorted_decisions, axis=1)])
        zeros_above = np.hstack([np.cumsum(~sorted_decisions[:, ::-1], axis=1)[:, ::-1], zero])
        misfits = ones_below + zeros_above
        edges = np.hstack([sorted_margin[:, :1] - LADDER_STEP, sorted_margin,
                           sorted_margin[:, -1:] + LADDER_STEP])
        gaps = edges[:, 1:] - edges[:, :-1]
        # fewest misfits, then the widest gap, over every weight and split
        key = misfits - gaps / (4 * (np.max(gaps) + LADDER_STEP))
        row, index = np.unravel_index(int(np.argmin(key)), key.shape)
        candidate = (int(misfits[row, index]), -float(gaps[row, index]))
        if best is None or candidate < best[0]:
            shift = (edges[row, index] + edges[row, index + 1]) / 2
            best = (candidate, float(shift), float(weights[row]), float(step_weight))
    (misfits, width), shift, weight, step_weight = best
    return shift, weight, step_weight, misfits, -width


def analyse_ladder(folder, plan, instant):
    """ServiceFit from the ladder run; an undecided strobe or a poor split raises."""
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

    samples = np.interp(expected + instant, t, vin)
    signs = np.where(samples > plan.threshold, 1.0, -1.0)
    history = model.history(signs, start=signs[0])
    reads = np.interp(expected[plan.strobes] + READ_UI * UI, t, error)
    if np.any(np.abs(reads) < DECIDED):
        late = expected[plan.strobes][np.argmin(np.abs(reads))]
        raise FitError(f"the error slicer has not decided {READ_UI} UI after the strobe "
                       f"at {late * 1e9:.3f} ns")
    levels = samples[plan.strobes] - plan.threshold
    steps = samples[plan.strobes] - samples[plan.strobes - 1]
    decisions = reads > 0
    shift, weight, step_weight, misfits, width = separate(levels, history[plan.strobes],
                                                          steps, decisions)
    if misfits > MISFITS:
        raise FitError(f"{misfits} ladder strobes disagree with the best threshold line")
    line = shift + weight * history[plan.strobes] + step_weight * steps
    for ladder in range(len(LADDERS)):
        mine = plan.ladders == ladder
        if not (levels[mine].min() < line[mine].min() and line[mine].max() < levels[mine].max()):
            raise FitError(f"ladder {ladder} does not bracket its threshold in service")
    rows = np.column_stack([expected[plan.strobes], levels, history[plan.strobes], steps,
                            decisions.astype(float)])
    return ServiceFit(shift, weight, step_weight, misfits, width, rows)


def service_plan(slicers):
    """The ladders about a slicer fit's rest threshold at LADDER_CODE."""
    return ladder_plan(slicers.error_offset + LADDER_CODE * slicers.threshold_lsb,
                       slicers.error_instant)
