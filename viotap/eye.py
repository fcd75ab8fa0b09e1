# ==============================================================================
# eye.py: tap fit, peak-distortion and statistical eyes
# ==============================================================================
import dataclasses
import math

import numba
import numpy as np
from scipy import special

from viotap.model import DELAY_CODES, POINTS, TAP_FULL_SCALE, Controls, check_controls

ISI_BINS        = 2048
OVERSAMPLE      = 4              # statistical-eye phases a table point
JITTER_SPAN     = 8.0            # jitter kernel reaches this many sigma
TARGET_BER      = 1e-12
DITHER          = 5e-12          # CDR dither budget, +-3 interpolator codes

# ==============================================================================
# Input checks
# ==============================================================================


def _pulse(pulse):
    if pulse is None:
        raise ValueError("pulse is missing")
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < 3 * POINTS:
        raise ValueError("pulse must be one-dimensional and span at least 3 UI")
    if not np.all(np.isfinite(pulse)):
        raise ValueError("pulse holds NaN or inf")
    if pulse.max() <= 0:
        raise ValueError("pulse has no positive cursor")
    return pulse


def _non_negative(value, name):
    if value is None or not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} must be a finite number, zero or more")
    return float(value)

# ==============================================================================
# Peak-distortion eye
# ==============================================================================


@dataclasses.dataclass
class PeakEye:
    index: int           # table point of the best sampling instant
    cursor: float        # V
    height: float        # inner eye height, 2 (cursor - sum |ISI|), V
    width_ui: float      # contiguous open span around index


def _distortion(pulse, index):
    """cursor - sum |ISI| of pulse sampled at index and every UI from it."""
    rows = np.arange(index % POINTS, pulse.size, POINTS)
    cursor = pulse[index]
    return cursor - (np.sum(np.abs(pulse[rows])) - abs(cursor))


def peak_distortion(pulse):
    """Worst-case eye of a slicer-input pulse, searched one UI either side of its peak."""
    pulse = _pulse(pulse)
    peak = int(np.argmax(pulse))
    candidates = np.arange(max(0, peak - POINTS), min(pulse.size, peak + POINTS + 1))
    scores = np.array([_distortion(pulse, index) for index in candidates])
    best = int(np.argmax(scores))
    opened = scores > 0
    width = 0
    if opened[best]:
        low, high = best, best
        while low > 0 and opened[low - 1]:
            low -= 1
        while high < opened.size - 1 and opened[high + 1]:
            high += 1
        width = high - low + 1
    index = int(candidates[best])
    return PeakEye(index, float(pulse[index]), float(2 * scores[best]), width / POINTS)

# ==============================================================================
# Least-squares tap fit
# ==============================================================================


@dataclasses.dataclass
class TapFit:
    delay_code: int
    taps: tuple
    index: int           # table point of the sampling instant
    time: float          # sampling instant after the 50% point of the symbol's rise (s)
    cursor: float
    height: float        # peak-distortion eye, V


def nearest_code(gains, target):
    """Code -31..31 whose gain in a tap's row is nearest target."""
    return int(np.argmin(np.abs(gains - target))) - TAP_FULL_SCALE


def fit_taps(table, delay_code, tap0=TAP_FULL_SCALE):
    """Taps 1 to 4 that null the ISI in the least-squares sense at one code.

    Tap 0 stays at tap0. Every sampling instant one UI either side of the
    main peak is tried, the codes are rounded through the gain table, and
    the instant with the largest peak-distortion eye wins.
    """
    parameters = table.parameters
    delay_code, _, _, _ = check_controls(Controls(delay_code, (tap0, 0, 0, 0, 0), 0, 0))
    paths = parameters.tia_gain * table.values[delay_code]
    main = parameters.tap_gain[0, tap0 + TAP_FULL_SCALE] * paths[0]
    if main.max() <= 0:
        raise ValueError("tap 0 gives no positive cursor at this code")
    peak = int(np.argmax(main))
    best = None
    for index in range(max(0, peak - POINTS), min(main.size, peak + POINTS + 1)):
        rows = np.arange(index % POINTS, main.size, POINTS)
        rows = rows[rows != index]
        weights, *_ = np.linalg.lstsq(paths[1:, rows].T, -main[rows], rcond=None)
        taps = (tap0,) + tuple(nearest_code(parameters.tap_gain[k + 1], weight)
                               for k, weight in enumerate(weights))
        pulse = table.combined(Controls(delay_code, taps, 0, 0))
        score = _distortion(pulse, index)
        if best is None or score > best[0]:
            best = (score, index, taps, pulse[index])
    score, index, taps, cursor = best
    time = (table.first + index) * parameters.ui / POINTS
    return TapFit(delay_code, taps, index, time, float(cursor), float(2 * score))


def best_fit(table, tap0=TAP_FULL_SCALE):
    """Tap fit of every delay code; the largest eye first."""
    fits = [fit_taps(table, code, tap0) for code in range(DELAY_CODES)]
    return sorted(fits, key=lambda fit: -fit.height)

# ==============================================================================
# Statistical eye
# ==============================================================================


@numba.njit(cache=True)
def isi_density(cursors, bins):
    """Density of sum b_m h_m, b_m = +-1 equally likely, on bins points over +-sum |h|."""
    reach = 0.0
    for h in cursors:
        reach += abs(h)
    reach = max(reach, 1e-12)
    step = 2 * reach / (bins - 1)
    density = np.zeros(bins)
    density[(bins - 1) // 2] = 0.5
    density[bins // 2] += 0.5
    scratch = np.empty(bins)
    for h in cursors:
        shift = h / step
        if abs(shift) < 1e-9:
            continue
        whole = int(math.floor(shift))
        part = shift - whole
        scratch[:] = 0.0
        for sign in (1, -1):
            base = whole if sign == 1 else -whole - 1
            share_low = 1 - part if sign == 1 else part
            for i in range(bins):
                mass = 0.5 * density[i]
                if mass == 0.0:
                    continue
                low = i + base
                if 0 <= low < bins:
                    scratch[low] += mass * share_low
                if 0 <= low + 1 < bins:
                    scratch[low + 1] += mass * (1 - share_low)
        density[:] = scratch
    return density, step, reach


@dataclasses.dataclass
class StatisticalEye:
    times: np.ndarray    # sampling instants from the pulse's first point (s)
    ber: np.ndarray      # with noise and jitter
    width_ui: float      # span where ber <= target
    centre: float        # middle of that span (s)
    target: float


def error_rate(cursor, isi, noise_rms, offset, bins=ISI_BINS):
    """Bit error rate at one sampling instant, equal ones and zeros."""
    density, step, reach = isi_density(np.ascontiguousarray(isi), bins)
    levels = -reach + step * np.arange(bins)
    if noise_rms > 0:
        low = special.ndtr((offset - cursor - levels) / noise_rms)
        high = special.ndtr((levels - cursor - offset) / noise_rms)
    else:
        low = (cursor + levels < offset).astype(float)
        high = (levels - cursor > offset).astype(float)
    return 0.5 * float(np.dot(density, low) + np.dot(density, high))


def statistical_eye(pulse, ui, noise_rms, jitter_rms, offset=0.0, target=TARGET_BER):
    """Error rate over two UI of sampling phase around the peak-distortion centre.

    The ISI of every other UI is taken as independent equally likely bits,
    noise as Gaussian at the slicer input, and random jitter as a Gaussian
    spread of the sampling instant.
    """
    pulse = _pulse(pulse)
    noise_rms = _non_negative(noise_rms, "noise_rms")
    jitter_rms = _non_negative(jitter_rms, "jitter_rms")
    if not 0 < target < 0.5:
        raise ValueError("target must lie between 0 and 0.5")
    centre = peak_distortion(pulse).index

    fine = POINTS * OVERSAMPLE
    positions = np.arange(pulse.size * OVERSAMPLE) / OVERSAMPLE
    dense = np.interp(positions, np.arange(pulse.size), pulse)
    middle = centre * OVERSAMPLE
    offsets = np.arange(-fine, fine + 1)
    ber0 = np.empty(offsets.size)
    for n, step in enumerate(offsets):
        index = middle + step
        if not 0 <= index < dense.size:
            ber0[n] = 0.5
            continue
        rows = np.arange(index % fine, dense.size, fine)
        isi = dense[rows[rows != index]]
        ber0[n] = error_rate(dense[index], isi, noise_rms, offset)

    spacing = ui / fine
    if jitter_rms > 0:
        reach = int(math.ceil(JITTER_SPAN * jitter_rms / spacing))
        kernel = np.exp(-0.5 * (np.arange(-reach, reach + 1) * spacing / jitter_rms) ** 2)
        kernel /= kernel.sum()
        padded = np.concatenate([np.full(reach, 0.5), ber0, np.full(reach, 0.5)])
        ber = np.convolve(padded, kernel, mode="valid")
    else:
        ber = ber0
    times = (middle + offsets) * spacing
    width, middle_time = open_span(times, ber, target)
    return StatisticalEye(times, ber, width / ui, middle_time, target)


def open_span(times, ber, target):
    """Width and centre of the span around the lowest rate where ber <= target.

    The ends are placed by linear interpolation of log10(ber).
    """
    best = int(np.argmin(ber))
    if ber[best] > target:
        return 0.0, float(times[best])
    level = math.log10(target)
    logs = np.log10(np.maximum(ber, 1e-300))

    def edge(direction):
        index = best
        while 0 <= index + direction < ber.size and ber[index + direction] <= target:
            index += direction
        outer = index + direction
        if not 0 <= outer < ber.size:
            raise ValueError("the eye stays open over the whole span searched")
        share = (level - logs[index]) / (logs[outer] - logs[index])
        return times[index] + share * (times[outer] - times[index])

    late, early = edge(1), edge(-1)
    return float(late - early), float((late + early) / 2)

# ==============================================================================
# Timing margin
# ==============================================================================


@dataclasses.dataclass
class Margin:
    width_ui: float      # statistical eye at target, noise and jitter in
    margin_ui: float     # width less 2 (INL + dither)
    inl: float
    dither: float
    noise_rms: float
    jitter_rms: float
    target: float
    centre: float        # sampling instant of the middle of the eye (s)
    eye: StatisticalEye


def timing_margin(table, controls, noise_rms, jitter_rms=1e-12, target=TARGET_BER,
                  dither=DITHER):
    """Timing margin estimate at target error rate for the controls' codes.

    The pulse is the small-signal one, so tap compression is left out. The
    interpolator's INL comes from the parameters' phase table.
    """
    check_controls(controls)
    parameters = table.parameters
    dither = _non_negative(dither, "dither")
    eye = statistical_eye(table.combined(controls), parameters.ui, noise_rms, jitter_rms,
                          parameters.data_offset, target)
    inl = parameters.pi_inl()
    margin = eye.width_ui - 2 * (inl + dither) / parameters.ui
    return Margin(eye.width_ui, margin, inl, dither, float(noise_rms), float(jitter_rms),
                  target, eye.centre + table.first * parameters.ui / POINTS, eye)
