# ==============================================================================
# measure.py: group delay, bit comparison and eye measurements
# ==============================================================================
import numpy as np

PRBS7_MEMORY = 7
MIN_CHECKED = 2 * PRBS7_MEMORY
MIN_EYE_UIS = 16
MIN_PERIOD_OVERLAP = 16
FIND_STEPS_PER_UI = 64
FIND_SAMPLES_PER_UI = 16

# ==============================================================================
# Input checks
# ==============================================================================


def _vector(values, name, dtype=float):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values, dtype=dtype)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if np.issubdtype(array.dtype, np.inexact) and not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or inf")
    return array


def _bits(values, name):
    array = _vector(values, name)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.uint8)


def _time_grid(t, v):
    t = _vector(t, "t")
    v = _vector(v, "v")
    if t.size != v.size:
        raise ValueError("t and v differ in length")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("t must be strictly ascending")
    return t, v

# ==============================================================================
# Crossings
# ==============================================================================


def crossings(time, wave, level=0.0, rising=True):
    """Instants at which wave crosses level in one direction, interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or wave.shape != time.shape:
        raise ValueError("time and wave must be one-dimensional and of one length")
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])

# ==============================================================================
# Group delay
# ==============================================================================


def group_delay(freq, h, f0):
    """-d(phase)/d(omega) at f0 in seconds, from the unwrapped phase.

    Central differences are taken at every grid point and interpolated
    linearly to f0. The grid must be fine enough that the phase moves less
    than pi between points.
    """
    freq = _vector(freq, "freq")
    h = _vector(h, "h", dtype=complex)
    if freq.size != h.size:
        raise ValueError("freq and h differ in length")
    if freq.size < 3:
        raise ValueError("need at least 3 frequency points")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be strictly ascending")
    if f0 is None or not np.isfinite(f0) or not freq[0] <= f0 <= freq[-1]:
        raise ValueError("f0 lies outside the frequency grid")
    if np.any(h == 0):
        raise ValueError("h is zero at a grid point, so its phase is undefined")

    omega = 2 * np.pi * freq
    phase = np.unwrap(np.angle(h))
    delay = np.empty_like(omega)
    delay[1:-1] = -(phase[2:] - phase[:-2]) / (omega[2:] - omega[:-2])
    delay[0] = -(phase[1] - phase[0]) / (omega[1] - omega[0])
    delay[-1] = -(phase[-1] - phase[-2]) / (omega[-1] - omega[-2])
    return float(np.interp(f0, freq, delay))

# ==============================================================================
# Bit comparison
# ==============================================================================


def _period(sent):
    """Shortest period of sent that repeats over at least 16 bits, or its length."""
    size = sent.size
    for period in range(1, size):
        overlap = size - period
        if overlap < min(period, MIN_PERIOD_OVERLAP):
            break
        if np.array_equal(sent[period:], sent[:overlap]):
            return period
    return size


def align(sent, received):
    """Cyclic offset of received in the periodic sent pattern, and its errors.

    received[k] is compared with sent[(offset + k) % period]. Ties go to the
    smallest offset.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    period = _period(sent)
    pattern = sent[:period]
    index = np.arange(received.size)
    best_offset, best_errors = 0, None
    for offset in range(period):
        errors = int(np.count_nonzero(pattern[(offset + index) % period] != received))
        if best_errors is None or errors < best_errors:
            best_offset, best_errors = offset, errors
    return best_offset, best_errors


def compare(sent, received, settle=0):
    """Errors after the first settle bits; offset refers to received[0]."""
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    if settle < 0:
        raise ValueError("settle must not be negative")
    checked = received[settle:]
    if checked.size < MIN_CHECKED:
        raise ValueError(f"fewer than {MIN_CHECKED} bits left to check")
    offset, errors = align(sent, checked)
    period = _period(sent)
    return {
        "errors": errors,
        "bits_checked": int(checked.size),
        "offset": int((offset - settle) % period),
    }

# ==============================================================================
# Eye
# ==============================================================================


def _labelled(t, ui, t_first, bits):
    """Indices of the labelled UIs that lie wholly inside the record."""
    starts = t_first + np.arange(bits.size) * ui
    inside = (starts >= t[0]) & (starts + ui <= t[-1])
    return np.nonzero(inside)[0]


def eye(t, v, ui, t_first, bits, points=64):
    """Inner eye height and width of v, labelled by bits from t_first on."""
    t, v = _time_grid(t, v)
    bits = _bits(bits, "bits")
    if not ui > 0 or points < 1:
        raise ValueError("ui and points must be positive")
    used = _labelled(t, ui, t_first, bits)
    if used.size < MIN_EYE_UIS:
        raise ValueError(f"fewer than {MIN_EYE_UIS} labelled UIs in the record")
    labels = bits[used]
    if np.all(labels == labels[0]):
        raise ValueError("labels hold only one value")

    phases = np.arange(points) * ui / points
    times = t_first + used[None, :] * ui + phases[:, None]
    samples = np.interp(times, t, v)
    ones = samples[:, labels == 1]
    zeros = samples[:, labels == 0]
    heights = ones.min(axis=1) - zeros.max(axis=1)

    best = int(np.argmax(heights))
    reach = {1: 0, -1: 0}
    if heights[best] <= 0:
        width = 0
    elif np.all(heights > 0):
        width = points
    else:
        width = 1
        for step in (1, -1):
            index = (best + step) % points
            while heights[index] > 0:
                width += 1
                reach[step] += 1
                index = (index + step) % points
    centre = np.mod(phases[best] + (reach[1] - reach[-1]) / 2 * ui / points, ui)
    return {
        "height": float(heights[best]),
        "phase": float(phases[best]),
        "centre": float(centre),
        "width_ui": width / points,
        "heights": heights,
    }


def find_first(t, v, ui, bits, search):
    """t_first in [search[0], search[1]] that best correlates v with bits.

    The correlation averages v over each UI against +-1 for its bit, so the
    result places UI boundaries at the waveform's own transitions. Candidates
    are spaced ui/64 apart.
    """
    t, v = _time_grid(t, v)
    bits = _bits(bits, "bits")
    if not ui > 0:
        raise ValueError("ui must be positive")
    if search is None or len(search) != 2:
        raise ValueError("search must be a pair of times")
    low, high = float(search[0]), float(search[1])
    if not np.isfinite(low) or not np.isfinite(high) or low > high:
        raise ValueError("search must be an ascending pair of finite times")
    if np.all(bits == bits[0]):
        raise ValueError("bits hold only one value")

    signs = 2.0 * bits - 1.0
    offsets = (np.arange(FIND_SAMPLES_PER_UI) + 0.5) * ui / FIND_SAMPLES_PER_UI
    steps = int(np.floor((high - low) / (ui / FIND_STEPS_PER_UI) + 1e-9))
    candidates = low + np.arange(steps + 1) * ui / FIND_STEPS_PER_UI

    best_time, best_score = None, -np.inf
    for candidate in candidates:
        used = _labelled(t, ui, candidate, bits)
        if used.size < MIN_EYE_UIS:
            continue
        times = candidate + used[:, None] * ui + offsets[None, :]
        means = np.interp(times, t, v).mean(axis=1)
        centred = means - means.mean()
        score = float(np.dot(signs[used], centred)) / used.size
        if score > best_score:
            best_time, best_score = float(candidate), score
    if best_time is None:
        raise ValueError(f"fewer than {MIN_EYE_UIS} labelled UIs at every candidate")
    return best_time

# ==============================================================================
# Latency
# ==============================================================================


def clock_to_output(t, clock, outputs):
    """Median time of the outputs' crossings after the clock's last rising crossing.

    Returns the delay and the clock's rising crossings.
    """
    t = _vector(t, "t")
    rising = crossings(t, _vector(clock, "clock"))
    if rising.size < 2:
        raise ValueError("the clock has fewer than two rising crossings")
    found = []
    for wave in outputs:
        wave = _vector(wave, "output")
        found += [crossings(t, wave, rising=True), crossings(t, wave, rising=False)]
    edges = np.concatenate(found) if found else np.array([])
    edges = edges[edges > rising[0]]
    if edges.size == 0:
        raise ValueError("no output changes after the first clock edge")
    return float(np.median(edges - rising[np.searchsorted(rising, edges) - 1])), rising


def sampling_margins(data_delay, clock_delay, ui):
    """Setup and hold of a latch edge inside the bit it samples.

    Data changes data_delay and the latch's clock clock_delay after each
    common clock edge (both modulo ui). The latch holds the bit present at
    its edge: setup runs from that bit's start to the edge, hold from the
    edge to the next change.
    """
    if not ui > 0:
        raise ValueError("ui must be positive")
    for name, value in (("data_delay", data_delay), ("clock_delay", clock_delay)):
        if value is None or not np.isfinite(value):
            raise ValueError(f"{name} must be a finite time")
    setup = float(np.mod(clock_delay - data_delay, ui))
    return setup, ui - setup


def launch_times(t, clock, outputs, samples):
    """Times at which the words read at samples appeared on the outputs.

    Each word is launched by the clock's last rising crossing before its
    sample, and reaches the outputs one clock-to-output delay later. Returns
    the times and that delay.
    """
    delay, rising = clock_to_output(t, clock, outputs)
    samples = _vector(samples, "samples")
    index = np.searchsorted(rising, samples) - 1
    if np.any(index < 0):
        raise ValueError("a word is read before the clock's first rising crossing")
    return rising[index] + delay, delay


def bit_latency(first, launches, offset, lanes, ui, period):
    """Longest time from a bit's start at the input to its word at the outputs.

    Bit j of word k is received bit m = lanes k + j, which is sent bit
    (m + offset) modulo period; the input carries sent bit s from
    first + s ui on, once every period. Each wait is taken in [0, period ui).
    """
    launches = _vector(launches, "launches")
    if lanes < 1 or period < 1 or not ui > 0:
        raise ValueError("lanes, period and ui must be positive")
    received = np.arange(launches.size * lanes)
    sent = (received + offset) % period
    wait = np.repeat(launches, lanes) - (first + sent * ui)
    return float(np.max(np.mod(wait, period * ui)))


# ==============================================================================
# Error-slicer pairing
# ==============================================================================


def error_pairing(errors, words, offsets=(-1, 0, 1)):
    """Which output lane the error slicer samples, from the bits themselves.

    errors[w] is the error decision read with data word words[w]. An error
    slicer above a positive threshold decides 1 only on a data 1, so the lane
    that it samples is the one with no 0 where the error decision is 1.
    Candidates are every lane of the words offsets away. Returns the best
    (lane, offset), its count of such 0s, the next best count and the number
    of error decisions at 1.
    """
    errors = _bits(errors, "errors")
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[0] != errors.size or words.shape[1] < 2:
        raise ValueError("words must hold one row of lanes per error decision")
    _bits(words.ravel(), "words")
    ones = np.nonzero(errors)[0]
    if ones.size < MIN_CHECKED:
        raise ValueError(f"only {ones.size} error decisions at 1")
    counts = {}
    for offset in offsets:
        rows = ones + offset
        inside = (rows >= 0) & (rows < words.shape[0])
        for lane in range(words.shape[1]):
            counts[(lane, offset)] = int(np.count_nonzero(words[rows[inside], lane] == 0))
    ranked = sorted(counts, key=lambda key: (counts[key], abs(key[1]), key[0]))
    best, second = ranked[0], ranked[1]
    return best, counts[best], counts[second], int(ones.size)
