# ==============================================================================
# slicer.py: slicer offsets, thresholds and sampling instants
# ==============================================================================
import dataclasses
import pathlib

import numpy as np
from scipy import optimize

from viotap import measure, model
from viotap.fit.common import UI, FitError, _lane, _pwl, read_columns, transient_start

# ==============================================================================
# Waveform measurements
# ==============================================================================


def crossings(t, v, rising=True, level=0.0):
    """Times where v crosses level in one direction, by linear interpolation."""
    return measure.crossings(t, v, level, rising)


def decisions(t, clock, output, ui=UI):
    """Clock rising edges and the latch decision each one makes.

    The output's own transitions give the clock-to-output delay (their median
    phase after the last clock edge), and each decision is read half a UI
    after it, in the middle of the output's valid time.
    """
    edges = crossings(t, clock)
    if edges.size < 8:
        raise FitError(f"the clock has {edges.size} rising edges")
    changes = np.sort(np.concatenate([crossings(t, output), crossings(t, output, False)]))
    changes = changes[changes > edges[0]]
    if changes.size < 4:
        raise FitError("the latch output hardly changes")
    previous = edges[np.searchsorted(edges, changes, side="right") - 1]
    delay = float(np.median(changes - previous))
    if not 0 < delay < ui:
        raise FitError(f"clock-to-output delay of {delay * 1e12:.1f} ps is not within a UI")
    reads = edges + delay + ui / 2
    keep = reads <= t[-1]
    values = np.interp(reads[keep], t, output) > 0
    return edges[keep], values.astype(np.uint8), delay


def sampling_instant(edges, values, t, signal, window, ui=UI, step=0.1e-12, rise=3):
    """Delay after each clock edge at which the sign of signal best predicts the decisions.

    The count of mispredicted decisions against the delay is a V, one more
    for each slide of the input's edges away from the true instant, with a
    stray miss or two near its floor where a latch was slow to decide. The
    instant is the middle of the span around the best delay where the count
    stays within rise of its fewest. Returns the instant and the fewest
    misses. More than 2% misses at best means that the decisions do not
    follow the signal, which raises.
    """
    inside = (edges >= window[0]) & (edges <= window[1])
    if np.count_nonzero(inside) < 32:
        raise FitError("fewer than 32 decisions in the sampling window")
    edges, values = edges[inside], values[inside]
    delays = np.arange(-ui / 2, ui, step)
    predicted = np.interp(edges[None, :] + delays[:, None], t, signal) > 0
    misses = np.count_nonzero(predicted != values[None, :].astype(bool), axis=1)
    fewest = int(misses.min())
    if fewest > 0.02 * values.size:
        raise FitError(f"the decisions follow the input at no delay ({fewest} of "
                       f"{values.size} differ at best)")
    low = high = int(np.argmin(misses))
    while low > 0 and misses[low - 1] <= fewest + rise:
        low -= 1
    while high < misses.size - 1 and misses[high + 1] <= fewest + rise:
        high += 1
    if low == 0 or high == misses.size - 1:
        raise FitError("the mispredictions do not rise on both sides of the best delay")
    return float((delays[low] + delays[high]) / 2), fewest


def ramp_threshold(edges, values, t, signal, delay, window, rising):
    """Input at the first decision change of a ramp, midway between the samples around it."""
    inside = np.nonzero((edges >= window[0]) & (edges <= window[1]))[0]
    if inside.size < 4:
        raise FitError("fewer than 4 decisions on a ramp")
    old, new = (0, 1) if rising else (1, 0)
    run = values[inside]
    changes = np.nonzero((run[:-1] == old) & (run[1:] == new))[0]
    if changes.size == 0:
        raise FitError(f"no {'rising' if rising else 'falling'} decision on the ramp "
                       f"from {window[0] * 1e9:.2f} ns")
    before, after = inside[changes[0]], inside[changes[0] + 1]
    samples = np.interp([edges[before] + delay, edges[after] + delay], t, signal)
    return float(samples.mean())


def analog_threshold(t, signal, output, window, rising, ui=UI):
    """Input where an analog output, averaged over one UI, first crosses zero in a window.

    The average removes the clock's kickback, which otherwise moves the
    crossing by several mV.
    """
    step = ui / 64
    grid = np.arange(max(window[0], t[0]), min(window[1], t[-1]), step)
    if grid.size < 2 * 64:
        raise FitError("less than two UI of the ramp window lie in the record")
    average = np.convolve(np.interp(grid, t, output), np.full(64, 1 / 64), mode="valid")
    centres = grid[:average.size] + 31.5 * step
    times = crossings(centres, average, rising)
    if times.size == 0:
        raise FitError(f"the preamp output does not cross zero on the ramp "
                       f"from {window[0] * 1e9:.2f} ns")
    return float(np.interp(times[0], t, signal))


def ui_average(t, signal, output, window, ui=UI):
    """Input and output averaged over one UI, on a grid of 64 points a UI in the window."""
    step = ui / 64
    grid = np.arange(max(window[0], t[0]), min(window[1], t[-1]), step)
    if grid.size < 2 * 64:
        raise FitError("less than two UI of the ramp window lie in the record")
    box = np.full(64, 1 / 64)
    return (np.convolve(np.interp(grid, t, signal), box, mode="valid"),
            np.convolve(np.interp(grid, t, output), box, mode="valid"))


def preamp_linear(t, signal, output, windows, ui=UI):
    """Linear range (V) and swing of the preamp output A tanh((vin - vth) / linear).

    One swing and one range are fitted to every ramp window at once, each
    window with its own vth, after a one-UI average of input and output.
    Returns (linear, swing, rms error of the fit over the swing).
    """
    ramps = [ui_average(t, signal, output, window, ui) for window in windows]
    inputs = np.concatenate([vin for vin, _ in ramps])
    outputs = np.concatenate([out for _, out in ramps])
    ramp = np.concatenate([np.full(vin.size, k) for k, (vin, _) in enumerate(ramps)])
    swing = float(np.max(np.abs(outputs)))
    if not swing > 0:
        raise FitError("the preamp output is flat on the code ramps")
    starts = [float(np.median(vin)) for vin, _ in ramps]

    def error(terms):
        amplitude, linear, *thresholds = terms
        return amplitude * np.tanh((inputs - np.array(thresholds)[ramp]) / linear) - outputs

    found = optimize.least_squares(
        error, [swing, 0.5 * float(np.ptp(inputs)), *starts],
        bounds=([0.0, LINEAR_RANGE[0], *[-np.inf] * len(ramps)],
                [np.inf, LINEAR_RANGE[1], *[np.inf] * len(ramps)]),
        x_scale=[swing, 0.01, *[0.01] * len(ramps)])
    amplitude, linear, *thresholds = found.x
    rms = float(np.sqrt(np.mean(found.fun ** 2)) / amplitude) if amplitude > 0 else np.inf
    if not found.success or not rms < LINEAR_FIT_ERROR:
        raise FitError(f"the preamp output does not follow A tanh((vin - vth) / linear) "
                       f"on the code ramps (rms error {rms:.3g} of its swing)")
    if not LINEAR_RANGE[0] < linear < LINEAR_RANGE[1]:
        raise FitError(f"the preamp's linear range of {linear * 1e3:.2f} mV lies at a bound "
                       "of the fit")
    reach = np.max(np.abs(inputs - np.array(thresholds)[ramp]))
    if reach < linear / 2:
        raise FitError(f"the code ramps reach {reach * 1e3:.1f} mV from their thresholds, "
                       f"too little to set a linear range of {linear * 1e3:.1f} mV")
    return float(linear), float(amplitude), rms

# ==============================================================================
# Slicers
# ==============================================================================
# One transient of both slicers on one input, with the error strobe on at
# every clock. An alternating pattern of 100.8 ps bits first slides its edges
# 0.8 ps a clock past the sampling instants. A PRBS would leave gaps of up to
# 7 UI between edges there. Up, down and up ramps through +-6 mV then give
# the data slicer's offset, and an up and a down ramp at each of three
# threshold codes give the error slicer's thresholds and its preamp's line.

SLICER_VERNIER_START = 1e-9
SLICER_VERNIER_BITS  = 128
SLICER_VERNIER_UI    = 100.8e-12
SLICER_SWING         = 0.2                    # Vppd of the vernier pattern
SLICER_SPAN          = 6e-3                   # offset ramps reach +-6 mV
SLICER_RAMP          = 3e-9
SLICER_HOLD          = 0.3e-9
THRESHOLD_CODES      = (0, 16, 32)
LSB_RANGE            = (0.8e-3, 3.5e-3)      # V a code that the code ramps span
THRESHOLD_MARGIN     = 20e-3                  # beyond them, for the error slicer's hysteresis
LINEAR_RANGE         = (1e-3, 0.5)            # V, bounds of the preamp's linear range
LINEAR_FIT_ERROR     = 0.05                   # rms of the tanh fit, share of its swing
SLICER_STEP          = 2e-12


@dataclasses.dataclass
class SlicerPlan:
    points: list          # (time, differential input)
    codes: list           # (time, threshold code)
    vernier: tuple        # window of the sampling-instant fit
    offset_ramps: tuple   # windows of the down and second up ramp at code 0
    code_ramps: dict      # code: windows of its up and down ramp
    stop: float


def slicer_plan():
    edge = model.SOURCE_EDGE / 0.6
    bits = 1 - np.arange(SLICER_VERNIER_BITS) % 2
    level = SLICER_SWING / 2
    points = [(0.0, 0.0)]
    previous = 0.0
    for index, bit in enumerate(bits):
        value = level if bit else -level
        if value != previous:
            boundary = SLICER_VERNIER_START + edge / 2 + index * SLICER_VERNIER_UI
            points += [(boundary - edge / 2, previous), (boundary + edge / 2, value)]
            previous = value
    vernier_end = SLICER_VERNIER_START + (SLICER_VERNIER_BITS + 1) * SLICER_VERNIER_UI
    vernier = (SLICER_VERNIER_START + 4 * SLICER_VERNIER_UI, vernier_end - SLICER_VERNIER_UI)
    time = vernier_end + 0.1e-9

    def ramps(levels):
        nonlocal time
        points.append((time, levels[0]))
        time += SLICER_HOLD
        points.append((time, levels[0]))
        windows = []
        for target in levels[1:]:
            start = time
            time += SLICER_RAMP
            points.append((time, target))
            windows.append((start, time + SLICER_HOLD))
            time += SLICER_HOLD
            points.append((time, target))
        return windows

    windows = ramps((-SLICER_SPAN, SLICER_SPAN, -SLICER_SPAN, SLICER_SPAN))
    offset_ramps = (windows[1], windows[2])

    codes = [(0.0, 0)]
    code_ramps = {}
    for code in THRESHOLD_CODES:
        if code:
            codes.append((time, code))
        low = code * LSB_RANGE[0] - THRESHOLD_MARGIN
        high = code * LSB_RANGE[1] + THRESHOLD_MARGIN
        time += 0.1e-9
        code_ramps[code] = tuple(ramps((low, high, low)))
    return SlicerPlan(points, codes, vernier, offset_ramps, code_ramps, time)


def _code_pwl(schedule, bit, vdd, edge=50e-12):
    points = [(0.0, vdd if (schedule[0][1] >> bit) & 1 else 0.0)]
    for time, code in schedule[1:]:
        level = vdd if (code >> bit) & 1 else 0.0
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + edge, level)]
    return _pwl(points)


def input_and_clock(points):
    """The differential input behind 50 ohm a side, and the 10 GHz clock at 250 mV a side."""
    rise = model.SOURCE_EDGE / 0.6
    width = UI / 2 - rise
    return [
        "vcm cm 0 {vcc-1.1}",
        f"vinp inp_src cm {_pwl(points, 0.5)}",
        f"vinn inn_src cm {_pwl(points, -0.5)}",
        "rinp inp_src inp 50",
        "rinn inn_src inn 50",
        f"vckp ckp_src vcc PULSE(-0.275 -0.025 0 {rise:.4e} {rise:.4e} {width:.4e} {UI:.4e})",
        f"vckn ckn_src vcc PULSE(-0.025 -0.275 0 {rise:.4e} {rise:.4e} {width:.4e} {UI:.4e})",
        "rckp ckp_src ckp 50",
        "rckn ckn_src ckn 50",
    ]


def slicer_deck(vdd, plan=None):
    lane = _lane()
    plan = plan or slicer_plan()
    start, optran = transient_start()
    lines = [
        "* slicer offsets, error threshold and sampling instants",
        lane.supplies(),
        start,
        *input_and_clock(plan.points),
        "vwp wp_src vcc -0.025",
        "vwn wn_src vcc -0.275",
        "rwp wp_src wp 50",
        "rwn wn_src wn 50",
        "xslicer inp inn ckp ckn dqp dqn iref12 vcasc vcc vdd 0 slicer",
        "xerr inp inn ckp ckn wp wn thp thn errp errn iref13 vcasc vcc vdd 0 errslicer",
        "xthr t0 t1 t2 t3 t4 t5 thp thn iref14 vcasc vcc vdd 0 thrdac",
        "xcdqp dqp 0 cparasitic c=20f",
        "xcdqn dqn 0 cparasitic c=20f",
        "xcerp errp 0 cparasitic c=20f",
        "xcern errn 0 cparasitic c=20f",
    ]
    for bit in range(6):
        lines.append(f"vt{bit} t{bit}_src 0 {_code_pwl(plan.codes, bit, vdd)}")
        lines.append(f"rt{bit} t{bit}_src t{bit} 1k")
    control = [
        "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        optran,
        f"tran {SLICER_STEP:.1e} {plan.stop:.4e} 0 {SLICER_STEP:.1e}",
        "let vin = v(inp) - v(inn)",
        "let clock = v(ckp) - v(ckn)",
        "let data = v(dqp) - v(dqn)",
        "let error = v(errp) - v(errn)",
        "let preamp = v(xerr.prep) - v(xerr.pren)",
        "wrdata slicer.txt vin clock data error preamp",
    ]
    return "\n".join(lines), control


@dataclasses.dataclass
class SlicerFit:
    data_offset: float
    data_hysteresis: float
    error_offset: float
    error_hysteresis: float
    threshold_lsb: float
    threshold_line_error: float          # largest preamp threshold off the line (V)
    preamp_thresholds: dict              # code: V, from the error preamp's zero crossing
    decision_thresholds: dict            # code: V, from the error slicer's decisions
    data_instant: float                  # sampling instant after the clock pins' rising edge
    error_instant: float
    error_skew: float
    misses: tuple                        # fewest mismatches of the two instant fits
    linear: float                        # error preamp's linear range (V)
    preamp_swing: float                  # its output's swing A (V)


def analyse_slicer(folder, plan=None):
    plan = plan or slicer_plan()
    data = read_columns(pathlib.Path(folder) / "slicer.txt", 6)
    t, vin, clock, data_out, error_out, preamp = data.T
    if t[-1] < plan.stop - 2 * SLICER_STEP:
        raise FitError(f"the slicer run stopped at {t[-1] * 1e9:.3f} ns")
    keep = np.append(np.diff(t) > 0, True)
    t, vin, clock, data_out, error_out, preamp = (column[keep] for column in
                                                  (t, vin, clock, data_out, error_out, preamp))

    data_edges, data_values, _ = decisions(t, clock, data_out)
    error_edges, error_values, _ = decisions(t, clock, error_out)
    data_instant, data_misses = sampling_instant(data_edges, data_values, t, vin, plan.vernier)
    error_instant, error_misses = sampling_instant(error_edges, error_values, t, vin,
                                                   plan.vernier)

    falling, rising = plan.offset_ramps
    data_down = ramp_threshold(data_edges, data_values, t, vin, data_instant, falling, False)
    data_up = ramp_threshold(data_edges, data_values, t, vin, data_instant, rising, True)

    preamp_thresholds, decision_thresholds, hysteresis = {}, {}, {}
    for code, (rising, falling) in plan.code_ramps.items():
        preamp_thresholds[code] = (analog_threshold(t, vin, preamp, rising, True)
                                   + analog_threshold(t, vin, preamp, falling, False)) / 2
        up = ramp_threshold(error_edges, error_values, t, vin, error_instant, rising, True)
        down = ramp_threshold(error_edges, error_values, t, vin, error_instant, falling, False)
        decision_thresholds[code] = (up + down) / 2
        hysteresis[code] = up - down

    codes = np.array(sorted(preamp_thresholds))
    levels = np.array([preamp_thresholds[code] for code in codes])
    slope, intercept = np.polyfit(codes, levels, 1)
    if slope <= 0:
        raise FitError(f"the error threshold falls with the code ({slope * 1e3:.3f} mV a code)")
    linear, swing, _ = preamp_linear(t, vin, preamp, [window for windows in
                                                      plan.code_ramps.values()
                                                      for window in windows])
    return SlicerFit(
        data_offset=(data_down + data_up) / 2,
        data_hysteresis=data_up - data_down,
        error_offset=decision_thresholds[0],
        error_hysteresis=hysteresis[0],
        threshold_lsb=float(slope),
        threshold_line_error=float(np.max(np.abs(levels - (slope * codes + intercept)))),
        preamp_thresholds=preamp_thresholds,
        decision_thresholds=decision_thresholds,
        data_instant=data_instant,
        error_instant=error_instant,
        error_skew=error_instant - data_instant,
        misses=(data_misses, error_misses),
        linear=linear,
        preamp_swing=swing,
    )
