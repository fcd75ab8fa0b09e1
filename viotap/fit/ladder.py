# ==============================================================================
# ladder.py: error-slicer threshold in service, two strobed ladders
# ==============================================================================
"""The error slicer's threshold as the lane has it in service.

The error slicer strobes one UI in eight, and in service its input lies
below the threshold most of the time, so npn13G2 self-heating leaves one side
of its preamp and master latch hotter and the threshold moves. One transient
strobes two ladders of levels about the rest threshold at LADDER_CODE, each
inside frames of eight UIs that hold the input below the threshold for a set
share of the time. The model's threshold in service, threshold(code) +
error_shift + error_history h, is fitted to every strobe, with h the low-pass
of the input's sign against the rest threshold (model.history) taken from the
run's own input.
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
LADDER_BELOW    = (6, 4)               # UIs at the negative cursor a frame, per ladder
LADDER_ABOVE    = 8e-3                 # the other UIs, above the rest threshold
LADDER_SPAN     = (0.0, 12e-3)         # strobed levels less the rest threshold
LADDER_STEP     = 1e-3
LADDER_START    = 0.2e-9
LADDER_STOP_UI  = 4                    # run on after the last strobe
WINDOW_LEAD     = 10e-12               # window opens this long after a clock edge
WINDOW_EDGE     = 25e-12
READ_UI         = 4                    # decision read this many UI after its strobe
DECIDED         = 0.05                 # V, least output of a settled decision
WEIGHTS         = np.arange(-20e-3, 20e-3 + 1e-7, 0.05e-3)   # history weights tried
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
    shift: float          # V, threshold in service less at rest where h = 0
    history: float        # V per unit of h
    misfits: int
    width: float          # V, span of shifts that fit as well
    rows: np.ndarray      # strobe time, level less rest threshold, h, decision


def _order(count):
    """Level order by bit reversal, so that neighbours in time lie far apart."""
    bits = max(1, (count - 1).bit_length())
    return sorted(range(count), key=lambda k: int(format(k, f"0{bits}b")[::-1], 2))


def ladder_plan(threshold, instant):
    """Input and window of both ladders about a rest threshold (V).

    instant is the error slicer's sampling instant after the clock pins'
    rising crossing; each UI's level is centred on it.
    """
    if not (math.isfinite(threshold) and threshold > 0):
        raise FitError(f"rest threshold of {threshold} V cannot centre a ladder")
    rise = model.SOURCE_EDGE / 0.6
    first_edge = rise / 2
    deltas = np.arange(LADDER_SPAN[0], LADDER_SPAN[1] + LADDER_STEP / 2, LADDER_STEP)
    lead = int(math.ceil(LADDER_START / UI))
    levels, strobes, ladders = [], [], []
    for ladder, below in enumerate(LADDER_BELOW):
        for k in _order(deltas.size):
            frame = [-threshold] * below
            frame += [threshold + LADDER_ABOVE] * (LADDER_FRAME - 1 - below)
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
        "* error slicer threshold in service, two strobed ladders",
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


def separate(levels, history, decisions, weights=WEIGHTS):
    """Shift and history weight of the line that best splits the decisions.

    A strobe decides 1 where level > shift + weight h. For each weight the
    shift is placed in the widest gap that leaves the fewest strobes on the
    wrong side; the weight with the fewest, then the widest gap, wins.
    Returns (shift, weight, misfits, width).
    """
    levels = np.asarray(levels, dtype=float)
    history = np.asarray(history, dtype=float)
    decisions = np.asarray(decisions).astype(bool)
    if not (levels.size == history.size == decisions.size) or levels.size < 4:
        raise FitError("the ladder needs at least 4 strobes with a level, h and decision each")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(history))):
        raise FitError("a ladder strobe has no level or h")
    if decisions.all() or not decisions.any():
        raise FitError(f"every ladder strobe decided {int(decisions[0])}: the ladder "
                       "does not bracket the threshold")
    best = None
    for weight in weights:
        margin = levels - weight * history
        order = np.argsort(margin)
        sorted_margin, sorted_decisions = margin[order], decisions[order]
        ones_below = np.concatenate([[0], np.cumsum(sorted_decisions)])
        zeros_above = np.concatenate([np.cumsum(~sorted_decisions[::-1])[::-1], [0]])
        misfits = ones_below + zeros_above
        edges = np.concatenate([[sorted_margin[0] - LADDER_STEP], sorted_margin,
                                [sorted_margin[-1] + LADDER_STEP]])
        gaps = edges[1:] - edges[:-1]
        index = int(np.lexsort((-gaps, misfits))[0])
        key = (int(misfits[index]), -float(gaps[index]))
        if best is None or key < best[0]:
            shift = (edges[index] + edges[index + 1]) / 2
            best = (key, float(shift), float(weight))
    (misfits, width), shift, weight = best[0], best[1], best[2]
    return shift, weight, misfits, -width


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
    decisions = reads > 0
    shift, weight, misfits, width = separate(levels, history[plan.strobes], decisions)
    if misfits > MISFITS:
        raise FitError(f"{misfits} ladder strobes disagree with the best threshold line")
    for ladder in range(len(LADDER_BELOW)):
        mine = plan.ladders == ladder
        line = shift + weight * history[plan.strobes][mine]
        if not (levels[mine].min() < line.min() and line.max() < levels[mine].max()):
            raise FitError(f"ladder {ladder} does not bracket its threshold in service")
    rows = np.column_stack([expected[plan.strobes], levels, history[plan.strobes],
                            decisions.astype(float)])
    return ServiceFit(shift, weight, misfits, width, rows)


def service_plan(slicers):
    """The ladders about a slicer fit's rest threshold at LADDER_CODE."""
    return ladder_plan(slicers.error_offset + LADDER_CODE * slicers.threshold_lsb,
                       slicers.error_instant)
