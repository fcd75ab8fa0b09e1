# ==============================================================================
# test_measure.py: known-answer tests of the measurement code
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from viotap import measure  # noqa: E402
from viotap.prbs import prbs7  # noqa: E402

UI = 100e-12
TAU = 50e-12

# ==============================================================================
# group_delay
# ==============================================================================


def allpass(freq, tau=TAU):
    s = 2j * np.pi * freq
    return (1 - s * tau) / (1 + s * tau)


def allpass_delay(freq, tau=TAU):
    omega = 2 * np.pi * freq
    return 2 * tau / (1 + (omega * tau) ** 2)


def test_group_delay_of_allpass_on_grid():
    freq = np.linspace(10e6, 10e9, 1000)
    f0 = freq[99]
    expected = allpass_delay(f0)
    assert measure.group_delay(freq, allpass(freq), f0) == pytest.approx(expected, rel=1e-4)


def test_group_delay_between_grid_points():
    freq = np.linspace(100e6, 10e9, 100)
    f0 = 2.345e9
    expected = allpass_delay(f0)
    assert measure.group_delay(freq, allpass(freq), f0) == pytest.approx(expected, rel=5e-3)


def test_group_delay_sign_of_inverse_allpass():
    freq = np.linspace(10e6, 10e9, 1000)
    inverse = 1 / allpass(freq)
    f0 = freq[99]
    assert measure.group_delay(freq, inverse, f0) == pytest.approx(-allpass_delay(f0), rel=1e-4)


def test_group_delay_unwraps_long_delay():
    freq = np.linspace(0, 10e9, 1001)
    delay = 1e-9
    h = 0.5 * np.exp(-2j * np.pi * freq * delay)
    assert measure.group_delay(freq, h, 7.777e9) == pytest.approx(delay, rel=1e-9)


def test_group_delay_tells_low_pass_from_allpass():
    freq = np.linspace(10e6, 10e9, 1000)
    s = 2j * np.pi * freq
    low_pass = 1 / (1 + s * TAU)
    f0 = freq[99]
    expected = TAU / (1 + (2 * np.pi * f0 * TAU) ** 2)
    assert measure.group_delay(freq, low_pass, f0) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("freq, h, f0", [
    (None, np.ones(5), 1.0),
    (np.array([]), np.array([]), 1.0),
    (np.array([1.0, 3.0, 2.0, 4.0]), np.ones(4), 2.5),
    (np.array([1.0, 2.0, 2.0, 4.0]), np.ones(4), 2.5),
    (np.array([1.0, 2.0]), np.ones(2), 1.5),
    (np.array([1.0, 2.0, 3.0]), np.array([1.0, np.nan, 1.0]), 2.0),
    (np.array([1.0, np.nan, 3.0]), np.ones(3), 2.0),
    (np.array([1.0, 2.0, 3.0]), np.ones(3), 3.5),
    (np.array([1.0, 2.0, 3.0]), np.ones(3), 0.5),
    (np.array([1.0, 2.0, 3.0]), np.ones(3), np.nan),
    (np.array([1.0, 2.0, 3.0]), np.ones(4), 2.0),
])
def test_group_delay_rejects_bad_input(freq, h, f0):
    with pytest.raises(ValueError):
        measure.group_delay(freq, h, f0)

# ==============================================================================
# align and compare
# ==============================================================================

# The two halves differ in their last bit only, so offsets 0 and 8 are
# both close matches with unequal error counts.
HALVES = np.array([1, 1, 0, 0, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1])


@pytest.mark.parametrize("start", [0, 8])
def test_align_picks_fewer_errors_in_both_orders(start):
    received = np.roll(HALVES, -start)
    assert measure.align(HALVES, received) == (start, 0)


def test_align_counts_errors_at_offset():
    sent = prbs7(127)
    received = np.roll(sent, -40)[:100].copy()
    received[[5, 50, 99]] ^= 1
    assert measure.align(sent, received) == (40, 3)


def test_align_wraps_past_the_period():
    sent = prbs7(127)
    received = prbs7(127 + 300)[100:400]
    assert measure.align(sent, received) == (100, 0)


def test_compare_ignores_settling_bits():
    sent = prbs7(127)
    received = prbs7(127 + 300)[40:340].copy()
    received[[0, 3, 19]] ^= 1
    received[[25, 200, 299]] ^= 1
    result = measure.compare(sent, received, settle=20)
    assert result == {"errors": 3, "bits_checked": 280, "offset": 40}


def test_compare_finds_period_in_longer_pattern():
    sent = prbs7(300)
    received = prbs7(500)[200:400]
    result = measure.compare(sent, received)
    assert result == {"errors": 0, "bits_checked": 200, "offset": 200 % 127}


def test_compare_counts_inverted_stream():
    sent = prbs7(127)
    received = 1 - prbs7(200)
    result = measure.compare(sent, received)
    assert result["errors"] > 60


@pytest.mark.parametrize("received, settle", [
    (None, 0),
    (np.array([], dtype=int), 0),
    (np.zeros(13, dtype=int), 0),
    (prbs7(30), 17),
    (np.where(prbs7(40) == 1, 1, -1), 0),
    (np.append(prbs7(40), 2), 0),
    (np.append(prbs7(40).astype(float), np.nan), 0),
])
def test_compare_rejects_bad_received(received, settle):
    with pytest.raises(ValueError):
        measure.compare(prbs7(127), received, settle=settle)


def test_compare_rejects_empty_pattern():
    with pytest.raises(ValueError):
        measure.compare(np.array([], dtype=int), prbs7(40))

# ==============================================================================
# eye
# ==============================================================================


def synthetic(shape, bits, t_first=0.5e-9, samples_per_ui=400):
    """v(t) = shape(phase, bit, previous bit) in every UI, sampled finely."""
    count = bits.size
    t = t_first + np.arange(count * samples_per_ui + 1) * UI / samples_per_ui
    index = np.minimum(((t - t_first) / UI + 1e-9).astype(int), count - 1)
    phase = t - t_first - index * UI
    sign = 2.0 * bits[index] - 1
    previous = 2.0 * bits[np.maximum(index - 1, 0)] - 1
    return t, shape(phase, sign, previous)


def expected_heights(height_of_phase, points=64):
    phases = np.arange(points) * UI / points
    return phases, height_of_phase(phases)


def test_eye_of_skewed_eye():
    bits = prbs7(200)

    def shape(phase, sign, previous):
        return sign * 0.2 * np.sin(np.pi * phase / UI) + previous * 0.1 * (1 - phase / UI)

    t, v = synthetic(shape, bits)
    phases, heights = expected_heights(
        lambda phase: 0.4 * np.sin(np.pi * phase / UI) - 0.2 * (1 - phase / UI))
    result = measure.eye(t, v, UI, 0.5e-9, bits)
    best = int(np.argmax(heights))
    assert phases[best] > UI / 2
    assert result["heights"] == pytest.approx(heights, abs=2e-3)
    assert result["height"] == pytest.approx(heights[best], abs=2e-3)
    assert result["phase"] == pytest.approx(phases[best])
    # the expected heights rise and fall once, so the open phases are one run
    assert result["width_ui"] == pytest.approx(np.count_nonzero(heights > 0) / heights.size)


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_eye_picks_larger_of_two_openings(first, second):
    bits = prbs7(200)

    def opening(phase):
        return np.where(phase < UI / 2, first, second) * np.abs(np.sin(2 * np.pi * phase / UI))

    def shape(phase, sign, previous):
        return sign * opening(phase) + previous * 0.1

    t, v = synthetic(shape, bits)
    result = measure.eye(t, v, UI, 0.5e-9, bits)
    larger_first = first > second
    assert result["height"] == pytest.approx(2 * (max(first, second) - 0.1), abs=2e-3)
    assert result["phase"] == pytest.approx(UI / 4 if larger_first else 3 * UI / 4)
    width = 0.5 - np.arcsin(0.1 / max(first, second)) / np.pi
    assert result["width_ui"] == pytest.approx(width, abs=1.5 / 64)


def test_eye_width_wraps_around_the_ui():
    bits = prbs7(200)

    def shape(phase, sign, previous):
        return sign * 0.2 * np.cos(np.pi * (phase - 0.9 * UI) / UI) ** 2 + previous * 0.1

    t, v = synthetic(shape, bits)
    result = measure.eye(t, v, UI, 0.5e-9, bits)
    assert result["phase"] == pytest.approx(0.9 * UI, abs=UI / 64)
    assert result["height"] == pytest.approx(0.2, abs=2e-3)
    assert result["width_ui"] == pytest.approx(0.5, abs=1.5 / 64)


def test_eye_reports_closed_eye():
    bits = prbs7(200)

    def shape(phase, sign, previous):
        return sign * 0.1 + previous * 0.15

    t, v = synthetic(shape, bits)
    result = measure.eye(t, v, UI, 0.5e-9, bits)
    assert result["height"] == pytest.approx(-0.1, abs=1e-6)
    assert result["width_ui"] == 0


def test_eye_swapped_labels_close_the_eye():
    bits = prbs7(200)

    def shape(phase, sign, previous):
        return sign * 0.2 * np.sin(np.pi * phase / UI)

    t, v = synthetic(shape, bits)
    assert measure.eye(t, v, UI, 0.5e-9, bits)["height"] == pytest.approx(0.4, abs=1e-3)
    swapped = measure.eye(t, v, UI, 0.5e-9, 1 - bits)
    assert swapped["heights"][32] == pytest.approx(-0.4, abs=1e-3)
    assert swapped["width_ui"] == 0


def eye_inputs():
    bits = prbs7(40)
    t, v = synthetic(lambda phase, sign, previous: sign * 0.1 + 0 * phase, bits)
    return t, v, bits


@pytest.mark.parametrize("change", [
    "unsorted", "nan", "short", "one_label", "missing_t", "empty_bits", "bad_label",
])
def test_eye_rejects_bad_input(change):
    t, v, bits = eye_inputs()
    t_first = 0.5e-9
    if change == "unsorted":
        t = t.copy()
        t[[10, 11]] = t[[11, 10]]
    elif change == "nan":
        v = v.copy()
        v[100] = np.nan
    elif change == "short":
        t_first = t[-1] - 15 * UI
    elif change == "one_label":
        bits = np.ones_like(bits)
    elif change == "missing_t":
        t = None
    elif change == "empty_bits":
        bits = np.array([], dtype=int)
    elif change == "bad_label":
        bits = bits * 2
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, t_first, bits)

# ==============================================================================
# find_first
# ==============================================================================


def nrz(bits, t_first, ramp=40e-12, step=1e-12, length=None):
    """NRZ of +-0.1 V with linear edges centred on the UI boundaries."""
    length = length or t_first + (bits.size + 2) * UI
    t = np.arange(0, length, step)
    levels = 0.2 * bits - 0.1
    v = np.full_like(t, levels[0])
    for index in range(1, bits.size):
        boundary = t_first + index * UI
        change = levels[index] - levels[index - 1]
        v += change * np.clip((t - boundary + ramp / 2) / ramp, 0, 1)
    v += levels[0] * np.clip((t - t_first + ramp / 2) / ramp, 0, 1) - levels[0]
    return t, v


@pytest.mark.parametrize("search", [(0.9e-9, 1.4e-9), (1.2e-9, 1.6e-9)])
def test_find_first_locates_pattern(search):
    bits = prbs7(150)
    t_first = 1.2734e-9
    t, v = nrz(bits, t_first)
    found = measure.find_first(t, v, UI, bits, search)
    assert found == pytest.approx(t_first, abs=UI / 64)


def test_find_first_follows_inverted_labels():
    bits = prbs7(150)
    t_first = 1.2734e-9
    t, v = nrz(bits, t_first)
    assert measure.find_first(t, -v, UI, 1 - bits, (0.9e-9, 1.6e-9)) == pytest.approx(
        t_first, abs=UI / 64)
    assert abs(measure.find_first(t, -v, UI, bits, (0.9e-9, 1.6e-9)) - t_first) > UI / 4


def test_find_first_then_eye_opens_at_mid_ui():
    bits = prbs7(150)
    t_first = 1.2734e-9
    t, v = nrz(bits, t_first)
    found = measure.find_first(t, v, UI, bits, (1.0e-9, 1.5e-9))
    result = measure.eye(t, v, UI, found, bits)
    assert result["height"] == pytest.approx(0.2, abs=1e-3)
    assert result["width_ui"] > 0.5


@pytest.mark.parametrize("change", ["reversed", "missing", "nan", "one_value", "outside"])
def test_find_first_rejects_bad_input(change):
    bits = prbs7(150)
    t, v = nrz(bits, 1.2734e-9)
    search = (1.0e-9, 1.5e-9)
    if change == "reversed":
        search = (1.5e-9, 1.0e-9)
    elif change == "missing":
        search = None
    elif change == "nan":
        v = v.copy()
        v[5] = np.nan
    elif change == "one_value":
        bits = np.zeros_like(bits)
    elif change == "outside":
        search = (t[-1] + 1e-9, t[-1] + 2e-9)
    with pytest.raises(ValueError):
        measure.find_first(t, v, UI, bits, search)


# ==============================================================================
# Crossings
# ==============================================================================


def test_crossings_of_a_known_sine():
    t = np.linspace(0, 1e-9, 20001)
    v = np.sin(2 * np.pi * 5e9 * t - 0.3)
    rising = measure.crossings(t, v, 0.0, rising=True)
    falling = measure.crossings(t, v, 0.0, rising=False)
    assert len(rising) == 5 and len(falling) == 5
    assert rising[0] == pytest.approx(0.3 / (2 * np.pi * 5e9), abs=0.1e-12)
    assert falling[0] == pytest.approx(rising[0] + 100e-12, abs=0.1e-12)
    assert np.allclose(measure.crossings(t, -v, 0.0, rising=True), falling)


def test_crossings_at_a_level_off_zero():
    t = np.linspace(0, 1e-9, 10001)
    v = t / 1e-9
    assert measure.crossings(t, v, 0.25)[0] == pytest.approx(0.25e-9, abs=1e-15)
    assert measure.crossings(t, v, 0.75)[0] == pytest.approx(0.75e-9, abs=1e-15)
    assert measure.crossings(t, v, 0.25, rising=False).size == 0


def test_crossings_refuse_unequal_records():
    with pytest.raises(ValueError):
        measure.crossings(np.arange(5.0), np.arange(4.0))
    with pytest.raises(ValueError):
        measure.crossings(np.zeros((2, 2)), np.zeros((2, 2)))


# ==============================================================================
# eye centre
# ==============================================================================


@pytest.mark.parametrize("early, late", [(0.1, 0.6), (0.3, 0.9)])
def test_eye_centre_is_the_middle_of_a_lopsided_opening(early, late):
    """A flat-topped eye open from early to late UI, with its peak near the early end."""
    bits = prbs7(200)

    def shape(phase, sign, previous):
        x = phase / UI
        inside = (x > early) & (x < late)
        peak = 0.02 * np.exp(-((x - early - 0.05) / 0.02) ** 2)
        return sign * np.where(inside, 0.2 + peak, 0.05) + previous * 0.1

    t, v = synthetic(shape, bits)
    result = measure.eye(t, v, UI, 0.5e-9, bits)
    assert result["phase"] == pytest.approx((early + 0.05) * UI, abs=UI / 64)
    assert result["centre"] == pytest.approx((early + late) / 2 * UI, abs=1.5 * UI / 64)


def test_eye_centre_wraps_around_the_ui():
    bits = prbs7(200)

    def shape(phase, sign, previous):
        return sign * 0.2 * np.cos(np.pi * (phase - 0.95 * UI) / UI) ** 2 + previous * 0.1

    t, v = synthetic(shape, bits)
    centre = measure.eye(t, v, UI, 0.5e-9, bits)["centre"]
    assert min(abs(centre - 0.95 * UI), abs(centre - 0.95 * UI + UI)) < 1.5 * UI / 64

# ==============================================================================
# latency
# ==============================================================================
C125 = 800e-12


def clocked_outputs(delay, words, start=1e-9, step=1e-12):
    """A 1.25 GHz clock, and eight outputs that take word k delay after rising edge k."""
    count = len(words)
    t = np.arange(0, start + (count + 2) * C125, step)
    clock = np.sin(2 * np.pi * (t - start) / C125)
    outputs = []
    for lane in range(8):
        wave = np.full(t.size, -0.25)
        for k, word in enumerate(words):
            wave[t >= start + k * C125 + delay] = 0.25 if word[lane] else -0.25
        outputs.append(wave)
    samples = start + np.arange(count) * C125 + C125 / 2
    return t, clock, outputs, samples


@pytest.mark.parametrize("delay", [40e-12, 160e-12])
def test_launch_times_add_the_output_delay(delay):
    words = np.array([[(k * 7 + lane * 3) % 5 > 1 for lane in range(8)] for k in range(12)])
    t, clock, outputs, samples = clocked_outputs(delay, words)
    launches, found = measure.launch_times(t, clock, outputs, samples)
    assert found == pytest.approx(delay, abs=2e-12)
    assert launches == pytest.approx(1e-9 + np.arange(12) * C125 + delay, abs=2e-12)


def test_launch_times_refuse_bad_input():
    words = np.array([[lane % 2 for lane in range(8)], [1 - lane % 2 for lane in range(8)]] * 3)
    t, clock, outputs, samples = clocked_outputs(50e-12, words)
    with pytest.raises(ValueError):
        measure.launch_times(t, clock, [np.full(t.size, -0.25)] * 8, samples)
    with pytest.raises(ValueError):
        measure.launch_times(t, np.full(t.size, -1.0), outputs, samples)
    with pytest.raises(ValueError):
        measure.launch_times(t, clock, outputs, [0.1e-9])
    with pytest.raises(ValueError):
        measure.launch_times(t, clock, outputs, None)


def test_bit_latency_of_a_known_pipeline():
    """Bits at the pad from 5 ns on; word k (bits 8k + offset ...) appears at a known time."""
    first, offset, period = 5e-9, 3, 127
    # word k carries sent bits 8k + 3 .. 8k + 10, whose earliest starts at first + (8k + 3) UI
    launches = first + (8 * np.arange(10) + 3) * UI + 2.5e-9
    assert measure.bit_latency(first, launches, offset, 8, UI, period) == \
        pytest.approx(2.5e-9, abs=1e-15)
    # a late word sets the figure
    launches[4] += 0.4e-9
    assert measure.bit_latency(first, launches, offset, 8, UI, period) == \
        pytest.approx(2.9e-9, abs=1e-15)


def test_bit_latency_wraps_past_the_pattern_period():
    first, period = 5e-9, 127
    launches = first + (8 * np.arange(20) + 120) * UI + 1.5e-9
    # sent bits wrap past 127 after word 0; the latency stays 1.5 ns
    assert measure.bit_latency(first, launches, 120, 8, UI, period) == \
        pytest.approx(1.5e-9, abs=1e-15)


def test_bit_latency_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.bit_latency(0.0, [], 0, 8, UI, 127)
    with pytest.raises(ValueError):
        measure.bit_latency(0.0, [1e-9], 0, 0, UI, 127)
    with pytest.raises(ValueError):
        measure.bit_latency(0.0, [np.nan], 0, 8, UI, 127)


@pytest.mark.parametrize("first, second", [(25e-12, 31e-12), (31e-12, 25e-12)])
def test_clock_to_output_of_two_outputs(first, second):
    """Two outputs following a 10 GHz clock: the median sits between them only when both count."""
    t = np.arange(0, 3e-9, 0.25e-12)
    clock = np.sin(2 * np.pi * t / UI)
    bits = prbs7(30)
    waves = []
    for delay in (first, second):
        index = np.clip(((t - delay) / UI).astype(int), 0, bits.size - 1)
        waves.append(np.where(t < delay, -0.2, 0.4 * bits[index] - 0.2))
    alone, _ = measure.clock_to_output(t, clock, waves[:1])
    assert alone == pytest.approx(first, abs=0.5e-12)
    later, _ = measure.clock_to_output(t, clock, waves[1:])
    assert later == pytest.approx(second, abs=0.5e-12)
    assert later - alone == pytest.approx(second - first, abs=0.5e-12)


def test_sampling_margins_of_a_late_and_an_early_edge():
    # edge 52 ps after the data change: 52 ps setup, 48 ps hold
    assert measure.sampling_margins(26e-12, 78e-12, UI) == pytest.approx((52e-12, 48e-12))
    # edge 1.7 ps after the change: the race of a clock taken too early
    assert measure.sampling_margins(26.3e-12, 28e-12, UI) == pytest.approx((1.7e-12, 98.3e-12))
    # edge just before the change: the bit before is held for 2 ps only
    assert measure.sampling_margins(28e-12, 26e-12, UI) == pytest.approx((98e-12, 2e-12))


def test_sampling_margins_refuse_bad_input():
    with pytest.raises(ValueError):
        measure.sampling_margins(None, 1e-12, UI)
    with pytest.raises(ValueError):
        measure.sampling_margins(1e-12, np.nan, UI)
    with pytest.raises(ValueError):
        measure.sampling_margins(1e-12, 2e-12, 0)


# ==============================================================================
# error pairing
# ==============================================================================


def paired_stream(lane, offset, count=60, seed=3):
    """Words of PRBS7 and error decisions that fire on about half the ones of one lane."""
    bits = prbs7(8 * count + 16, seed)
    words = bits[:8 * count].reshape(count, 8)
    rng = np.random.default_rng(seed)
    errors = np.zeros(count, dtype=int)
    for w in range(count):
        source = w + offset
        if 0 <= source < count and words[source, lane] and rng.random() < 0.6:
            errors[w] = 1
    return errors, words


@pytest.mark.parametrize("lane, offset", [(1, 0), (6, 0), (1, 1), (3, -1)])
def test_error_pairing_finds_the_lane(lane, offset):
    errors, words = paired_stream(lane, offset)
    (found_lane, found_offset), best, second, ones = measure.error_pairing(errors, words)
    assert (found_lane, found_offset) == (lane, offset)
    assert best == 0 and second > 3 and ones > 10


def test_error_pairing_refuses_bad_input():
    errors, words = paired_stream(1, 0)
    with pytest.raises(ValueError):
        measure.error_pairing(np.zeros_like(errors), words)
    with pytest.raises(ValueError):
        measure.error_pairing(errors, words[:-1])
    with pytest.raises(ValueError):
        measure.error_pairing(errors * 2, words)
