# ==============================================================================
# test_model.py: known-answer tests of the bit-by-bit model
# ==============================================================================
import dataclasses
import json
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from viotap import channel, eye, measure, model, prbs  # noqa: E402

UI = 100e-12
PAD = 0.1                        # +1 symbol at a matched pad, V
INBUF = 1.125
TAP0 = 1.453                     # tap summer gain, tap 0 at +31
RATIO = 0.638                    # taps 1 to 4 against tap 0
SECTION = 1.041
Q_2E12 = 6.937                   # Q(x) = 2e-12
PHI_1 = 0.841345                 # share of a unit normal below +1
CASES = pathlib.Path(__file__).resolve().parent / "cases"

# ==============================================================================
# Fixtures
# ==============================================================================


@pytest.fixture(scope="module")
def nominal():
    return model.nominal_parameters("typ")


@pytest.fixture(scope="module")
def ideal(nominal):
    """Blocks without poles, pad capacitance, noise or jitter."""
    return dataclasses.replace(nominal, inbuf_poles=(), tia_poles=(), pad_capacitance=0.0,
                               section_pole=np.full(8, np.inf), data_offset=0.0,
                               error_offset=0.0, error_skew=0.0, noise_rms=0.0,
                               jitter_rms=0.0)


@pytest.fixture(scope="module")
def ideal_table(ideal):
    return model.tabulate(ideal, None, trace=False)


@pytest.fixture(scope="module")
def long_table(nominal):
    return model.tabulate(nominal, "long")


def controls(delay=0, taps=(31, 0, 0, 0, 0), threshold=0, pi_code=0):
    return model.Controls(delay, tuple(taps), threshold, pi_code)


def run(slice_, settings, cycles):
    """Data bits, error bits (one row of 8 a cycle) and slicer inputs."""
    data, errors, samples = [], [], []
    for _ in range(cycles):
        word, error = slice_.cycle(settings)
        data.append(model.unpack(word))
        errors.append(model.unpack(error, 8))
        samples.append(slice_.samples.copy())
    return np.concatenate(data), np.array(errors), np.concatenate(samples)


def centred(parameters, start_phase_ui=0.0):
    """pi code that samples an ideal pulse in the middle of its UI."""
    return model.pi_code_for(parameters, UI / 2, start_phase_ui)

# ==============================================================================
# Pulse responses
# ==============================================================================


def test_lossless_pulse_is_one_ui_at_full_scale(ideal_table):
    t = ideal_table.times()
    for code in (0, 7):
        pulse = ideal_table.full_scale(code, 0)
        assert pulse.max() == pytest.approx(PAD * INBUF * TAP0, rel=2e-3)
        assert channel.pulse_spread(t, pulse, 0.5) == pytest.approx(UI, abs=UI / 64)
        centre = int(np.argmax(pulse))
        assert abs(pulse[centre + 64]) < 0.01 * pulse.max()
        assert abs(pulse[centre - 64]) < 0.01 * pulse.max()


@pytest.mark.parametrize("code", [0, 3, 7])
def test_tap_delay_is_k_section_delays(nominal, ideal, code):
    """Area grows by G per section, centroid moves by 2 tau + 1/wp per section."""
    parameters = dataclasses.replace(ideal, section_pole=nominal.section_pole)
    t, responses = model.pulse_responses(parameters, None, trace=False)
    tau = parameters.section_tau[code]
    lag = 1 / (2 * np.pi * parameters.section_pole[code])
    areas = responses[code].sum(axis=1)
    centroids = (responses[code] * t).sum(axis=1) / areas
    for tap in range(1, 5):
        assert areas[tap] / areas[0] == pytest.approx(SECTION ** tap, rel=1e-3)
        shift = centroids[tap] - centroids[0]
        assert shift == pytest.approx(tap * (2 * tau + lag), abs=0.2e-12)


def delay_at_1ghz(tau, lag):
    omega = 2 * np.pi * 1e9
    return 2 * tau / (1 + (omega * tau) ** 2) + lag / (1 + (omega * lag) ** 2)


def test_sections_repeat_measured_delays(nominal):
    delays = np.array([51, 76, 99, 119, 136, 149, 159, 165]) * 1e-12
    freq = np.linspace(0.9e9, 1.1e9, 201)
    for code in range(8):
        h = model.section_response(nominal, code, freq)
        assert measure.group_delay(freq, h, 1e9) == pytest.approx(delays[code], abs=0.6e-12)
        assert abs(h[100]) == pytest.approx(SECTION, rel=0.1)
    assert np.all(np.diff(nominal.section_tau) > 0)


def test_section_fit_of_a_known_section():
    taus = 20e-12 + 15e-12 * np.arange(8)
    lag = 12e-12
    fitted, pole = model.fit_sections(delay_at_1ghz(taus, lag))
    assert 1 / pole == pytest.approx(lag, rel=1e-3)
    assert fitted == pytest.approx(taus, rel=1e-3)


# ==============================================================================
# Slice
# ==============================================================================


def longest_run_ends(pattern, value):
    """Positions of the last bit of each run of seven equal bits."""
    return [i for i in range(len(pattern))
            if all(pattern[(i - back) % len(pattern)] == value for back in range(7))]


@pytest.mark.parametrize("tap, code, expected_gain", [
    (0, 31, TAP0),
    (0, -13, -TAP0 * 13 / 31),
    (2, 20, TAP0 * RATIO * 20 / 31 * SECTION ** 2),
    (4, -31, -TAP0 * RATIO * SECTION ** 4),
])
def test_single_tap_gain(ideal, ideal_table, tap, code, expected_gain):
    """Pad-to-slicer gain of one tap at the end of the run of seven ones.

    By then every path has settled to its DC gain. The tap's data pair
    compresses the level at its input, G^k times the buffer output.
    """
    taps = [0] * 5
    taps[tap] = code
    pi_code = centred(ideal)
    slice_ = model.Slice.from_table(ideal_table)
    _, _, samples = run(slice_, controls(0, taps, 0, pi_code), 4)
    index = np.arange(samples.size)
    bits = np.floor(slice_.sampling_time_ui(index, pi_code)).astype(int) % 127
    picked = samples[np.isin(bits, longest_run_ends(slice_.pattern, 1))]
    assert picked.size > 0

    level = PAD * INBUF * SECTION ** tap
    saturation = ideal.tap_saturation[tap]
    compressed = saturation * np.tanh(level / saturation) / level
    assert picked == pytest.approx(expected_gain * PAD * INBUF * compressed, rel=2e-3)


def test_tap_compression_is_seven_percent_at_400_mvppd(nominal):
    saturation = nominal.tap_saturation[0]
    assert saturation * np.tanh(0.2 / saturation) / 0.2 == pytest.approx(1 - 0.074, abs=1e-4)


def test_error_slicer_on_ui_8m_plus_1(ideal, ideal_table):
    pi_code = centred(ideal)
    slice_ = model.Slice.from_table(ideal_table)
    data, errors, _ = run(slice_, controls(0, (31, 0, 0, 0, 0), 0, pi_code), 40)
    data = data.reshape(-1, 8, 8)
    assert np.array_equal(errors, data[:, :, 1])
    assert not np.array_equal(errors, data[:, :, 0])
    assert not np.array_equal(errors, data[:, :, 2])


def test_threshold_lsb_is_4_mv(ideal, ideal_table):
    """Cursor 159.4 mV: code 39 (156 mV) passes every one, code 40 (160 mV) none."""
    pi_code = centred(ideal)
    cursor = ideal.tap_saturation[0] * TAP0 * np.tanh(PAD * INBUF / ideal.tap_saturation[0])
    assert 156e-3 < cursor < 160e-3
    below = model.Slice.from_table(ideal_table)
    data, errors, _ = run(below, controls(0, (31, 0, 0, 0, 0), 39, pi_code), 20)
    assert np.array_equal(errors, data.reshape(-1, 8, 8)[:, :, 1])
    above = model.Slice.from_table(ideal_table)
    _, errors, _ = run(above, controls(0, (31, 0, 0, 0, 0), 40, pi_code), 20)
    assert not errors.any()


def test_decisions_follow_the_pattern(ideal, ideal_table):
    pi_code = centred(ideal)
    slice_ = model.Slice.from_table(ideal_table, seed=5)
    data, _, _ = run(slice_, controls(3, (31, 0, 0, 0, 0), 0, pi_code), 8)
    sent = slice_.transmitted()
    assert np.array_equal(sent[:127], prbs.prbs7(127, 5))
    assert sent.size == int(np.floor(slice_.sampling_time_ui(8 * 64 - 1, pi_code))) + 1
    index = np.arange(data.size)
    bits = np.floor(slice_.sampling_time_ui(index, pi_code)).astype(int) % 127
    assert np.array_equal(data, slice_.pattern[bits])


@pytest.mark.parametrize("ppm, slip", [(100.0, 1), (-100.0, -1), (0.0, 0)])
def test_ppm_moves_the_phase(ideal, ideal_table, ppm, slip):
    pi_code = centred(ideal)
    slice_ = model.Slice.from_table(ideal_table, ppm=ppm)
    moved = slice_.sampling_time_ui(10_000, pi_code) - slice_.sampling_time_ui(0, pi_code)
    assert moved - 10_000 == pytest.approx(slip, abs=1e-9)

    data, _, _ = run(slice_, controls(0, (31, 0, 0, 0, 0), 0, pi_code), 170)
    pattern = slice_.pattern
    early, _ = measure.align(pattern, data[:640])
    late, errors = measure.align(pattern, data[10_240:10_880])
    assert errors == 0
    assert (late - early - 10_240) % 127 == slip % 127


def test_swapped_tap_signs_invert_the_data(nominal, long_table):
    fit = eye.best_fit(long_table)[0]
    settings = controls(fit.delay_code, fit.taps, 20, model.pi_code_for(nominal, fit.time))
    swapped = dataclasses.replace(nominal, tap_gain=-nominal.tap_gain)
    good = model.Slice(nominal, "long")
    bad = model.Slice(swapped, "long")
    good_bits, _, _ = run(good, settings, 30)
    bad_bits, _, _ = run(bad, settings, 30)
    assert np.array_equal(bad_bits, 1 - good_bits)
    result = measure.compare(bad.transmitted(), bad_bits, settle=64)
    assert result["errors"] > result["bits_checked"] // 4

# ==============================================================================
# Channels
# ==============================================================================


def test_long_fibre_error_free_at_fitted_codes(nominal, long_table):
    fit = eye.best_fit(long_table)[0]
    assert fit.height > 60e-3
    settings = controls(fit.delay_code, fit.taps, 20, model.pi_code_for(nominal, fit.time))
    slice_ = model.Slice(nominal, "long")
    data, _, _ = run(slice_, settings, 60)
    result = measure.compare(slice_.transmitted(), data, settle=64)
    assert result["bits_checked"] > 3000
    assert result["errors"] == 0


def test_deep_channel_stays_closed(nominal):
    fits = eye.best_fit(model.tabulate(nominal, "deep"))
    assert fits[0].height < 0
    assert all(fit.height <= fits[0].height for fit in fits)


def test_short_fibre_opens_at_every_code(nominal):
    fits = eye.best_fit(model.tabulate(nominal, "short"))
    assert min(fit.height for fit in fits) > 0


def synthetic_table(parameters, spacing_by_code, echo=0.3):
    """Triangle pulses of half-width UI/2 with an echo one UI late.

    Tap k's pulse is the channel pulse delayed by k times its code's spacing
    (in UI), so a spacing of one UI makes the taps a baud-spaced FIR.
    """
    points = model.POINTS
    length = 40 * points + 1
    t = np.arange(length) / points - 2.0

    def triangle(centre):
        return np.clip(1 - 2 * np.abs(t - centre), 0, None)

    values = np.zeros((8, 5, length))
    for code, spacing in enumerate(spacing_by_code):
        for tap in range(5):
            start = 2.0 + tap * spacing
            values[code, tap] = PAD * (triangle(start) + echo * triangle(start + 1.0))
    return model.PulseTable(parameters, "synthetic", values, -2 * points)


def test_tap_fit_of_a_known_channel(nominal):
    table = synthetic_table(nominal, [1.0] * 8)
    fit = eye.fit_taps(table, 0)
    # truncated inverse of 1 + 0.3 z^-1: -0.3, 0.09, -0.027, 0.008 of tap 0
    assert fit.taps == (31, -15, 4, -1, 0)
    assert fit.time == pytest.approx(2.0 * UI, abs=UI / 64)


@pytest.mark.parametrize("good", [3, 5])
def test_best_code_wins_in_either_order(nominal, good):
    spacing = [0.5] * 8
    spacing[good] = 1.0
    fits = eye.best_fit(synthetic_table(nominal, spacing))
    assert fits[0].delay_code == good
    assert fits[0].height > fits[1].height

def test_three_mode_fibre_as_a_dict_trains(nominal):
    fibre = json.loads((CASES / "fibre_three.json").read_text())
    assert len(fibre["modes"]) == 3
    table = model.tabulate(nominal, fibre)
    assert table.fibre == "three"
    fit = eye.best_fit(table)[0]
    assert fit.height > 60e-3
    settings = controls(fit.delay_code, fit.taps, 20, model.pi_code_for(nominal, fit.time))
    slice_ = model.Slice(nominal, fibre)
    data, _, _ = run(slice_, settings, 60)
    result = measure.compare(slice_.transmitted(), data, settle=64)
    assert result["bits_checked"] > 3000
    assert result["errors"] == 0

    # a fibre's response shapes the table: the three modes are not the short fibre
    short = model.tabulate(nominal, "short")
    assert not np.allclose(short.values[0, 0, :100], table.values[0, 0, :100])


def test_named_and_dict_fibres_give_one_table(nominal):
    named = model.tabulate(nominal, "long")
    given = model.tabulate(nominal, channel.fibre_dict(channel.LONG))
    assert given.first == named.first
    assert np.array_equal(given.values, named.values)

# ==============================================================================
# Noise, jitter and the error slicer's threshold in service
# ==============================================================================


def period_table(parameters, level):
    """Tap 0 pulse of one PRBS7 period with level(point) in every UI.

    The 127 signs of a period sum to +1, so the slicer input at point p of any
    UI is the tap's response to level(p) whatever the pattern.
    """
    points = np.arange(prbs.PRBS7_PERIOD * model.POINTS) % model.POINTS
    values = np.zeros((model.DELAY_CODES, model.TAPS, points.size))
    values[:, 0] = level(points)
    return model.PulseTable(parameters, "period", values, 0)


@pytest.fixture(scope="module")
def on_grid(ideal):
    """Sampling on table points: pi code n samples point n of each UI."""
    return dataclasses.replace(ideal, clock_delay=0.0)


def ones_share(parameters, table, settings, cycles, noise_seed=1):
    slice_ = model.Slice.from_table(dataclasses.replace(table, parameters=parameters),
                                    noise_seed=noise_seed)
    data, errors, samples = run(slice_, settings, cycles)
    return data.mean(), errors.mean(), data, errors, samples


def test_quiet_slice_sees_a_constant_input(on_grid):
    table = period_table(on_grid, lambda points: np.full(points.shape, 0.05))
    _, _, _, _, samples = ones_share(on_grid, table, controls(pi_code=10), 4)
    assert np.ptp(samples) < 1e-12
    assert samples[0] > 0.05


@pytest.mark.parametrize("sigmas, expected", [(0.0, 0.5), (1.0, PHI_1), (-1.0, 1 - PHI_1)])
def test_noise_at_the_slicer_input(on_grid, sigmas, expected):
    """Constant input sigmas x noise_rms above both thresholds."""
    table = period_table(on_grid, lambda points: np.full(points.shape, 0.05))
    _, _, _, _, samples = ones_share(on_grid, table, controls(pi_code=10), 1)
    noise = 5e-3
    level = samples[0] - sigmas * noise
    noisy = dataclasses.replace(on_grid, noise_rms=noise, data_offset=level,
                                error_offset=level)
    data_share, error_share, _, _, _ = ones_share(noisy, table, controls(pi_code=10), 300)
    assert data_share == pytest.approx(expected, abs=0.015)
    assert error_share == pytest.approx(expected, abs=0.03)


@pytest.mark.parametrize("shared, data_own, error_own, expected", [
    (5e-3, 0.0, 0.0, 1.0), (0.0, 5e-3, 5e-3, 0.5), (0.0, 5e-3, 0.0, 0.5), (0.0, 0.0, 5e-3, 0.5)])
def test_slicers_share_the_input_noise_and_draw_their_own(on_grid, shared, data_own, error_own,
                                                          expected):
    """Both slicers at one threshold on a constant input: the shared draw
    gives both the same decision, their own draws agree half the time."""
    table = period_table(on_grid, lambda points: np.full(points.shape, 0.05))
    _, _, _, _, samples = ones_share(on_grid, table, controls(pi_code=10), 1)
    noisy = dataclasses.replace(on_grid, noise_rms=shared, slicer_noise_rms=data_own,
                                error_noise_rms=error_own, data_offset=samples[0],
                                error_offset=samples[0])
    data_share, error_share, data, errors, _ = ones_share(noisy, table, controls(pi_code=10),
                                                          300)
    agree = np.mean(errors == data.reshape(-1, 8, 8)[:, :, 1])
    assert agree == pytest.approx(expected, abs=0.04)

    # a slicer without noise of its own or shared decides 0 at its threshold
    assert data_share == (pytest.approx(0.5, abs=0.03) if shared or data_own else 0.0)
    assert error_share == (pytest.approx(0.5, abs=0.05) if shared or error_own else 0.0)


def test_noise_seed_repeats_and_differs(on_grid):
    table = period_table(on_grid, lambda points: np.full(points.shape, 0.05))
    _, _, _, _, samples = ones_share(on_grid, table, controls(pi_code=10), 1)
    noisy = dataclasses.replace(on_grid, noise_rms=5e-3, data_offset=samples[0])
    first = ones_share(noisy, table, controls(pi_code=10), 20, noise_seed=4)
    again = ones_share(noisy, table, controls(pi_code=10), 20, noise_seed=4)
    other = ones_share(noisy, table, controls(pi_code=10), 20, noise_seed=5)
    assert np.array_equal(first[2], again[2]) and np.array_equal(first[3], again[3])
    assert not np.array_equal(first[2], other[2])


@pytest.mark.parametrize("pi_code, expected", [(32, 0.5), (29, 1 - PHI_1), (35, PHI_1)])
def test_jitter_on_a_ramp(on_grid, pi_code, expected):
    """A rising ramp crosses 0 at point 32; jitter of 3 points moves the instant."""
    table = period_table(on_grid, lambda points: 1e-3 * (points - 32.0))
    settings = controls(pi_code=pi_code)
    quiet, _, _, _, _ = ones_share(on_grid, table, settings, 10)
    assert quiet == (1.0 if pi_code > 32 else 0.0)
    jittery = dataclasses.replace(on_grid, jitter_rms=3 * UI / model.POINTS)
    data_share, _, data, errors, _ = ones_share(jittery, table, settings, 300)
    assert data_share == pytest.approx(expected, abs=0.015)
    # both slicers of a UI share one clock edge
    assert np.array_equal(errors, data.reshape(-1, 8, 8)[:, :, 1])


def reference_words(table, settings, cycles, ppm=0.0):
    """Data and error words of a slice without noise, jitter or history, one UI at a time."""
    parameters = table.parameters
    pattern = prbs.prbs7(prbs.PRBS7_PERIOD, 1)
    sums = model.pattern_sums(np.ascontiguousarray(table.values[settings.delay_code]),
                              2.0 * pattern - 1.0)
    gains = model.tap_gains(parameters, settings.taps)
    stretch = 1 + ppm * 1e-6
    phase = (parameters.clock_delay + parameters.pi_phase[settings.pi_code]) / parameters.ui
    skew = parameters.error_skew / parameters.ui * model.POINTS
    words = []
    for cycle in range(cycles):
        word = errors = 0
        for j in range(64):
            time = ((cycle * 64 + j) * stretch + phase) * model.POINTS
            y = model.slicer_input(sums, table.first, time, gains, parameters.tap_saturation,
                                   parameters.tia_gain)
            word |= int(y > parameters.data_offset) << j
            if j % 8 == 1:
                ye = model.slicer_input(sums, table.first, time + skew, gains,
                                        parameters.tap_saturation, parameters.tia_gain)
                errors |= int(ye > parameters.threshold(settings.threshold)) << (j // 8)
        words.append((word, errors))
    return words


def test_quiet_slice_decides_as_before(nominal, long_table):
    quiet = dataclasses.replace(nominal, noise_rms=0.0, jitter_rms=0.0)
    table = dataclasses.replace(long_table, parameters=quiet)
    fit = eye.best_fit(long_table)[0]
    settings = controls(fit.delay_code, fit.taps, 20, model.pi_code_for(nominal, fit.time))
    slice_ = model.Slice.from_table(table, ppm=100.0, noise_seed=3)
    words = [slice_.cycle(settings) for _ in range(30)]
    assert words == reference_words(table, settings, 30, ppm=100.0)
    # ... and the noise of the nominal parameters does move decisions
    noisy = model.Slice.from_table(long_table, ppm=100.0, noise_seed=3)
    assert [noisy.cycle(settings) for _ in range(30)] != words


def test_history_of_a_constant_sign():
    decay = 1 - math.exp(-UI / model.ERROR_HISTORY_TAU)
    h = model.history(np.ones(200))
    n = np.arange(200)
    assert h == pytest.approx(1 - (1 - decay) ** n, rel=1e-12, abs=1e-15)
    # 49 UIs are one time constant
    assert h[49] == pytest.approx(1 - math.exp(-1), rel=1e-9)
    assert model.history(-np.ones(50)) == pytest.approx(-h[:50])
    slow = model.history(np.ones(200), tau=2 * model.ERROR_HISTORY_TAU)
    assert slow[49] == pytest.approx(1 - math.exp(-0.5), rel=1e-9)


def test_history_uses_the_signs_before_each_ui():
    decay = 1 - math.exp(-UI / model.ERROR_HISTORY_TAU)
    h = model.history([1, -1, -1], start=0.5)
    assert h[0] == 0.5
    assert h[1] == pytest.approx(0.5 + decay * 0.5)
    assert h[2] == pytest.approx(h[1] + decay * (-1 - h[1]))


def test_history_of_alternating_signs_stays_near_zero():
    h = model.history(np.tile([1.0, -1.0], 500))
    decay = 1 - math.exp(-UI / model.ERROR_HISTORY_TAU)
    assert np.max(np.abs(h)) <= decay
    assert np.max(np.abs(h[500:])) == pytest.approx(decay / (2 - decay), rel=1e-3)


def test_split_saturates_over_the_linear_range():
    found = model.split([0.0, 10e-3, -10e-3, 1.0, -1.0], 20e-3)
    assert found == pytest.approx([0.0, math.tanh(0.5), -math.tanh(0.5), 1.0, -1.0])
    assert model.split([5e-3], 10e-3) == pytest.approx([math.tanh(0.5)])
    for levels, linear in (([], 0.02), ([np.nan], 0.02), ([0.0], 0.0), ([0.0], -0.02),
                           ([0.0], float("inf")), ([0.0], True)):
        with pytest.raises(ValueError):
            model.split(levels, linear)


def test_a_pattern_held_at_the_threshold_heats_neither_side():
    """Levels 2 mV either side of the threshold: the sign's history swings to
    about +-1 with the pattern, the split's stays within 0.1."""
    levels = np.repeat([2e-3, -2e-3], 200)
    assert np.max(np.abs(model.history(model.split(levels, 20e-3)))) < 0.1
    assert np.max(np.abs(model.history(np.sign(levels)))) > 0.98


@pytest.mark.parametrize("arguments", [
    {"signs": []}, {"signs": [1.0, np.nan]}, {"signs": [1.0, np.inf]}, {"signs": [[1.0]]},
    {"signs": [2.0]}, {"signs": None}, {"signs": [1.0], "tau": 0.0},
    {"signs": [1.0], "tau": -4.9e-9}, {"signs": [1.0], "ui": float("nan")},
    {"signs": [1.0], "start": float("nan")}, {"signs": [1.0], "start": 2.0},
])
def test_garbled_history_raises(arguments):
    with pytest.raises((ValueError, TypeError)):
        model.history(**arguments)


def test_service_threshold(nominal):
    parameters = dataclasses.replace(nominal, error_offset=0.0, error_shift=3e-3,
                                     error_history=10e-3)
    found = model.service_threshold(parameters, 5, [1.0, 0.0, -1.0])
    assert found == pytest.approx([33e-3, 23e-3, 13e-3])
    assert model.service_threshold(nominal, 5, [0.7]) == pytest.approx([nominal.threshold(5)])
    for code, h in ((64, [0.0]), (5, []), (5, [np.nan]), (2.5, [0.0])):
        with pytest.raises(ValueError):
            model.service_threshold(parameters, code, h)


def test_service_threshold_takes_the_step_into_the_strobed_ui(nominal):
    parameters = dataclasses.replace(nominal, error_offset=0.0, error_shift=3e-3,
                                     error_history=10e-3, error_step=-0.03)
    found = model.service_threshold(parameters, 5, [0.0, 0.0, -1.0], [0.2, -0.1, 0.0])
    assert found == pytest.approx([17e-3, 26e-3, 13e-3])
    assert model.service_threshold(parameters, 5, [0.0, 0.0], 0.1) == pytest.approx([20e-3] * 2)
    for d in ([np.nan], [0.1, 0.2, 0.3]):
        with pytest.raises(ValueError):
            model.service_threshold(parameters, 5, [0.0, 0.0], d)


@pytest.mark.parametrize("weight, code", [(-0.05, 42), (0.05, 37)])
def test_error_decisions_follow_the_step_into_the_strobed_ui(ideal, ideal_table, weight, code):
    """Cursor 159.4 mV against code 42 (168 mV) or 37 (148 mV): a step weight
    of either sign moves the threshold in service by weight x d, d from the UI
    before, so that strobes after a 0 decide apart from strobes after a 1."""
    stepped = dataclasses.replace(ideal, error_step=weight)
    table = dataclasses.replace(ideal_table, parameters=stepped)
    settings = controls(0, (31, 0, 0, 0, 0), code, centred(ideal))
    _, errors, samples = run(model.Slice.from_table(table), settings, 60)
    strobed = np.flatnonzero(np.arange(samples.size) % 8 == 1)
    d = samples[strobed] - samples[strobed - 1]
    h = model.history(model.split(samples - stepped.threshold(code), stepped.error_linear))
    expected = samples[strobed] > model.service_threshold(stepped, code, h[strobed], d)
    assert np.array_equal(errors.ravel(), expected)
    plain = samples[strobed] > model.service_threshold(stepped, code, h[strobed])
    assert np.sum(expected != plain) > 3


@pytest.mark.parametrize("code", [42, 45])
def test_error_decisions_follow_the_threshold_in_service(ideal, ideal_table, code):
    """Cursor 159.4 mV against code 42 (168 mV) or 45 (180 mV) moved by 30 mV x h.

    The zeros sit far below, so the split is -1 there, h falls towards -1
    and the threshold in service comes down through the cursor.
    """
    heated = dataclasses.replace(ideal, error_history=30e-3, error_shift=-1e-3)
    table = dataclasses.replace(ideal_table, parameters=heated)
    settings = controls(0, (31, 0, 0, 0, 0), code, centred(ideal))
    slice_ = model.Slice.from_table(table)
    data, errors, samples = run(slice_, settings, 60)
    signs = model.split(samples - heated.threshold(code), heated.error_linear)
    h = model.history(signs)
    strobed = np.arange(samples.size) % 8 == 1
    expected = samples[strobed] > model.service_threshold(heated, code, h[strobed])
    assert np.array_equal(errors.ravel(), expected)
    ones = data.reshape(-1, 8, 8)[:, :, 1].ravel() == 1
    assert 0 < np.sum(errors.ravel()[ones] == 0) < np.sum(ones)
    assert slice_.history == pytest.approx(h[-1] + (1 - math.exp(-UI / model.ERROR_HISTORY_TAU))
                                           * (signs[-1] - h[-1]))


def test_no_shift_and_no_history_decide_as_before(ideal, ideal_table):
    settings = controls(0, (31, 0, 0, 0, 0), 39, centred(ideal))
    plain = model.Slice.from_table(ideal_table)
    _, errors, _ = run(plain, settings, 20)
    data, _, _ = run(model.Slice.from_table(ideal_table), settings, 20)
    assert np.array_equal(errors, data.reshape(-1, 8, 8)[:, :, 1])
    assert plain.history != 0.0

# ==============================================================================
# Eyes
# ==============================================================================


def triangle_pulse(amplitude=0.1):
    """Peak amplitude at t = 0, zero one UI either side, on 12 UI of table points."""
    t = np.arange(12 * model.POINTS) / model.POINTS - 4.0
    return np.clip(1 - np.abs(t), 0, None) * amplitude


def test_peak_distortion_of_a_triangle():
    result = eye.peak_distortion(triangle_pulse())
    assert result.height == pytest.approx(0.2, rel=1e-6)
    assert result.index == 4 * model.POINTS
    assert result.width_ui == pytest.approx(1.0, abs=2 / model.POINTS)


def test_statistical_eye_with_noise():
    noise = 4e-3
    result = eye.statistical_eye(triangle_pulse(), UI, noise, 0.0)
    assert result.width_ui == pytest.approx(1 - Q_2E12 * noise / 0.1, abs=0.01)


def test_statistical_eye_with_jitter():
    jitter = 1e-12
    result = eye.statistical_eye(triangle_pulse(), UI, 0.0, jitter)
    assert result.width_ui == pytest.approx(1 - 2 * Q_2E12 * jitter / UI, abs=0.01)


def test_timing_margin_subtracts_inl_and_dither(nominal, long_table):
    fit = eye.best_fit(long_table)[0]
    settings = controls(fit.delay_code, fit.taps, 0, 0)
    result = eye.timing_margin(long_table, settings, 1.5e-3)
    assert 0.3 < result.width_ui < 1.0
    assert result.margin_ui == pytest.approx(result.width_ui - 2 * 5e-12 / UI, abs=1e-9)
    worse = eye.timing_margin(long_table, settings, 6e-3)
    assert worse.width_ui < result.width_ui


def test_pi_inl_of_a_bumped_table(nominal):
    phase = np.arange(64) * UI / 64
    phase[10] += 1e-12
    bumped = dataclasses.replace(nominal, pi_phase=phase)
    assert bumped.pi_inl() == pytest.approx(1e-12 * (1 - 1 / 64), rel=1e-6)
    assert nominal.pi_inl() == pytest.approx(0.0, abs=1e-18)

# ==============================================================================
# Garbled inputs
# ==============================================================================


@pytest.mark.parametrize("change", [
    {"section_tau": np.full(8, np.nan)},
    {"section_tau": np.ones(7) * 1e-11},
    {"tap_gain": np.zeros((5, 62))},
    {"tap_gain": np.full((5, 63), np.inf)},
    {"tap_saturation": np.zeros(5)},
    {"inbuf_gain": float("nan")},
    {"inbuf_poles": (float("inf"),)},
    {"tia_poles": (-1e9,)},
    {"pi_phase": np.arange(64)[::-1] * 1e-12},
    {"pi_phase": np.arange(64) * 2e-12},
    {"threshold_lsb": 0.0},
    {"slicer_noise_rms": -1e-3},
    {"error_noise_rms": -1e-3},
    {"error_noise_rms": float("nan")},
    {"edge": 70e-12},
    {"corner": ""},
])
def test_garbled_parameters_raise(nominal, change):
    with pytest.raises(ValueError):
        dataclasses.replace(nominal, **change)


def test_parameters_survive_json(nominal):
    text = dataclasses.replace(nominal, section_pole=np.full(8, np.inf)).to_json()
    back = model.Parameters.from_json(text)
    assert np.array_equal(back.tap_gain, nominal.tap_gain)
    assert np.all(np.isinf(back.section_pole))
    assert back.inbuf_poles == nominal.inbuf_poles
    assert back.to_json() == text


@pytest.mark.parametrize("edit", [
    lambda fields: fields.pop("tap_gain"),
    lambda fields: fields.update(spare=1.0),
    lambda fields: fields.update(inbuf_poles=5.0),
    lambda fields: fields.update(section_tau="slow"),
    lambda fields: fields.update(clock_delay=None),
    lambda fields: fields.update(data_offset=float("nan")),
])
def test_garbled_json_raises(nominal, edit):
    fields = json.loads(nominal.to_json())
    edit(fields)
    with pytest.raises(ValueError):
        model.Parameters.from_json(json.dumps(fields))


def test_unreadable_json_raises():
    for text in ("", "{", "[1, 2]", None):
        with pytest.raises(ValueError):
            model.Parameters.from_json(text)


def test_changed_parameters_are_checked_again(nominal):
    parameters = dataclasses.replace(nominal)
    parameters.section_gain[2] = np.nan
    with pytest.raises(ValueError):
        model.Slice(parameters, "long")


def test_unknown_corner_and_fibre_raise(nominal):
    with pytest.raises(ValueError):
        model.nominal_parameters("hot")
    for fibre in ("medium", "", None, "LONG", 9.0, {"name": "long"},
                  {"name": "x", "loss_db": 9.0, "modes": [[1.0, -1e-12]]}):
        with pytest.raises(ValueError):
            model.Slice(nominal, fibre)
    with pytest.raises(ValueError):
        model.tabulate(nominal, {"name": "x", "loss_db": 9.0, "modes": []})


@pytest.mark.parametrize("settings", [
    model.Controls(8, (31, 0, 0, 0, 0), 0, 0),
    model.Controls(0, (31, 0, 0, 0), 0, 0),
    model.Controls(0, (32, 0, 0, 0, 0), 0, 0),
    model.Controls(0, (31, 0, 0, 0, -32), 0, 0),
    model.Controls(0, (31, 0, 0, 0, 0), 64, 0),
    model.Controls(0, (31, 0, 0, 0, 0), 0, 64),
    model.Controls(0, (31, 0, 0, 0, 0), -1, 0),
    model.Controls(0, (31, 0, 0.5, 0, 0), 0, 0),
    model.Controls(0, None, 0, 0),
])
def test_garbled_controls_raise(ideal_table, settings):
    slice_ = model.Slice.from_table(ideal_table)
    with pytest.raises(ValueError):
        slice_.cycle(settings)


@pytest.mark.parametrize("arguments", [
    {"ppm": float("nan")}, {"ppm": 2e4}, {"seed": 0}, {"seed": 128},
    {"start_phase_ui": float("inf")}, {"noise_seed": -1}, {"noise_seed": 1.5},
    {"noise_seed": True}, {"noise_seed": "1"}, {"noise_seed": None},
])
def test_garbled_slice_arguments_raise(ideal_table, arguments):
    with pytest.raises(ValueError):
        model.Slice.from_table(ideal_table, **arguments)


def test_garbled_eye_inputs_raise(long_table):
    pulse = triangle_pulse()
    with pytest.raises(ValueError):
        eye.statistical_eye(pulse, UI, -1e-3, 0.0)
    with pytest.raises(ValueError):
        eye.statistical_eye(pulse, UI, float("nan"), 0.0)
    broken = pulse.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        eye.peak_distortion(broken)
    with pytest.raises(ValueError):
        eye.peak_distortion(None)
    with pytest.raises(ValueError):
        eye.timing_margin(long_table, controls(), 1e-3, jitter_rms=-1e-12)
    with pytest.raises(ValueError):
        eye.fit_taps(long_table, 9)
