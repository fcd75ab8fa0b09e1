# ==============================================================================
# test_fit.py: known-answer tests of the block-run fits
# ==============================================================================
import dataclasses
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from viotap import fit, model  # noqa: E402

UI = 100e-12
FREQ = fit.AC_STEP * np.arange(1, fit.AC_LINES + 1)
S = 2j * np.pi * FREQ

# ==============================================================================
# Synthetic equaliser
# ==============================================================================

TERMINATION = 51.0
PAD_C = 205e-15
INBUF = (1.1, (60e9, 90e9))
SECTIONS = [(1.06 - 0.005 * code, 20e-12 + 13e-12 * code, 12e9 + 0.5e9 * code)
            for code in range(8)]
TAP_GAINS = np.array([1.38, 0.90, -0.91, 0.89, 0.90])       # tap 2 swapped
TIA = (9.5e9, 30e9, 45e9)


def poles(values):
    return model.poles_response(np.array(values), FREQ)


def synthetic_transfers():
    load = TERMINATION / (1 + S * TERMINATION * PAD_C)
    pad = load / (load + 50.0)
    inbuf = INBUF[0] * poles(INBUF[1])
    pads, inputs = [], []
    for gain, tau, pole in SECTIONS:
        section = gain * (1 - S * tau) / (1 + S * tau) / (1 + S / (2 * np.pi * pole))
        pads.append(pad)
        inputs.append([inbuf * section ** k for k in range(5)])
    taps = np.array([gain * poles(TIA) for gain in TAP_GAINS])
    return fit.Transfers(FREQ, np.array(pads), np.array(inputs), taps)


@pytest.fixture(scope="module")
def equaliser():
    return fit.fit_equaliser(synthetic_transfers())


def test_all_pass_fits_back_to_its_tau_and_gain():
    gain, tau, pole = 1.05, 60e-12, 11e9
    section = gain * (1 - S * tau) / (1 + S * tau) / (1 + S / (2 * np.pi * pole))
    fitted = fit.fit_section(FREQ, [section ** k for k in range(1, 5)])
    assert fitted[0] == pytest.approx(gain, rel=1e-4)
    assert fitted[1] == pytest.approx(tau, rel=1e-3)
    assert fitted[2] == pytest.approx(pole, rel=1e-2)
    assert max(fitted[3]) < 1e-4


def test_all_pass_without_pole_fits_an_open_pole():
    gain, tau = 0.95, 35e-12
    section = gain * (1 - S * tau) / (1 + S * tau)
    fitted = fit.fit_section(FREQ, [section ** k for k in range(1, 5)])
    assert fitted[0] == pytest.approx(gain, rel=1e-4)
    assert fitted[1] == pytest.approx(tau, rel=1e-3)
    assert fitted[2] > 1e12


def test_poles_fit_back_to_the_response():
    response = 1.4 * poles((9e9, 40e9))
    found, errors = fit.fit_poles(FREQ, [response], [1.4], 2)
    assert found == pytest.approx((9e9, 40e9), rel=1e-3)
    assert errors[0] < 1e-5


def test_termination_fits_back():
    load = 48.0 / (1 + S * 48.0 * 180e-15)
    ohm, capacitance, error = fit.fit_termination(FREQ, load / (load + 50))
    assert ohm == pytest.approx(48.0, rel=1e-4)
    assert capacitance == pytest.approx(180e-15, rel=1e-3)


def test_equaliser_fit_recovers_every_block(equaliser):
    assert equaliser.termination_ohm == pytest.approx(TERMINATION, rel=1e-3)
    assert equaliser.pad_capacitance == pytest.approx(PAD_C, rel=1e-3)
    assert equaliser.inbuf_gain == pytest.approx(INBUF[0], rel=1e-4)
    fitted = equaliser.inbuf_gain * poles(equaliser.inbuf_poles)
    truth = INBUF[0] * poles(INBUF[1])
    assert np.max(np.abs(fitted - truth)[FREQ < 20e9]) < 2e-3
    for code, (gain, tau, pole) in enumerate(SECTIONS):
        assert equaliser.section_gain[code] == pytest.approx(gain, rel=1e-3)
        assert equaliser.section_tau[code] == pytest.approx(tau, rel=5e-3)
        assert equaliser.section_pole[code] == pytest.approx(pole, rel=2e-2)
    tia = poles(equaliser.tia_poles)
    assert np.max(np.abs(tia - poles(TIA))[FREQ < 20e9]) < 2e-3


def test_tap_signs_follow_the_transfer(equaliser):
    assert equaliser.tap_full_scale == pytest.approx(TAP_GAINS, rel=1e-4)
    table = fit.linear_tap_table(equaliser.tap_full_scale)
    assert table[2, -1] < 0 < table[2, 0]
    assert table[1, -1] > 0 > table[1, 0]
    assert table[0, 31] == 0


def test_a_transfer_without_sign_is_refused():
    transfers = synthetic_transfers()
    transfers.taps[3] = transfers.taps[3] * 1j
    with pytest.raises(fit.FitError):
        fit.fit_equaliser(transfers)


def test_measured_table_repeats_the_model_of_the_same_blocks(equaliser):
    parameters = dataclasses.replace(
        model.nominal_parameters("typ"),
        termination_ohm=TERMINATION, pad_capacitance=PAD_C, inbuf_gain=INBUF[0],
        inbuf_poles=INBUF[1], section_gain=np.array([s[0] for s in SECTIONS]),
        section_tau=np.array([s[1] for s in SECTIONS]),
        section_pole=np.array([s[2] for s in SECTIONS]),
        tap_gain=fit.linear_tap_table(TAP_GAINS), tia_gain=1.0, tia_poles=TIA)
    expected = model.tabulate(parameters, "long")
    measured = fit.measured_table(parameters, synthetic_transfers(), "long")
    assert measured.first == expected.first
    length = min(measured.length, expected.length)
    peak = np.max(np.abs(expected.values))
    assert np.max(np.abs(measured.values[..., :length] - expected.values[..., :length])) \
        < 0.01 * peak

# ==============================================================================
# Run outputs
# ==============================================================================


def write_ac(folder, transfers, lines=fit.AC_LINES, signs=fit.TAP_SIGNS):
    folder.mkdir(parents=True, exist_ok=True)
    for code in range(8):
        nodes = [transfers.inputs[code, k] * transfers.pad[code] for k in range(5)]
        out = sum(signs[code, k] * nodes[k] * transfers.taps[k] for k in range(5))
        write_complex(folder / f"ac_d{code}.txt", [transfers.pad[code], *nodes, out], lines)


def write_complex(path, columns, lines=fit.AC_LINES):
    data = [FREQ[:lines]]
    for column in columns:
        data += [column[:lines].real, column[:lines].imag]
    np.savetxt(path, np.array(data).T, header="frequency", comments="")


def test_ac_outputs_read_back(tmp_path):
    transfers = synthetic_transfers()
    write_ac(tmp_path, transfers)
    read = fit.read_transfers(tmp_path)
    assert np.allclose(read.inputs, transfers.inputs)
    assert np.allclose(read.taps, transfers.taps, rtol=1e-6)
    assert read.residual < 1e-6


def test_tap_solve_keeps_each_tap_apart(tmp_path):
    transfers = synthetic_transfers()
    swapped = transfers.taps.copy()
    swapped[[1, 3]] = swapped[[3, 1]]
    write_ac(tmp_path, dataclasses.replace(transfers, taps=swapped))
    read = fit.read_transfers(tmp_path)
    assert np.allclose(read.taps[1], transfers.taps[3], rtol=1e-6)
    assert np.allclose(read.taps[3], transfers.taps[1], rtol=1e-6)
    assert not np.allclose(read.taps[1], transfers.taps[1], rtol=1e-3)
    assert read.taps[2, 0].real < 0 < read.taps[0, 0].real


def test_taps_inverted_in_the_cells_read_inverted(tmp_path):
    transfers = synthetic_transfers()
    write_ac(tmp_path, transfers, signs=-fit.TAP_SIGNS)
    read = fit.read_transfers(tmp_path)
    assert np.allclose(read.taps, -transfers.taps, rtol=1e-6)
    assert fit.fit_equaliser(read).tap_full_scale[0] < 0


def test_a_tap_that_breaks_superposition_is_refused(tmp_path):
    transfers = synthetic_transfers()
    write_ac(tmp_path, transfers, signs=np.where(fit.TAP_SIGNS < 0, -0.9, 1.0))
    with pytest.raises(fit.FitError, match="do not add up"):
        fit.read_transfers(tmp_path)
    write_ac(tmp_path, transfers, signs=np.where(fit.TAP_SIGNS < 0, -0.9999, 1.0))
    assert 0 < fit.read_transfers(tmp_path).residual < fit.SOLVE_RESIDUAL


def test_one_sign_pattern_cannot_be_solved():
    nodes = np.ones((8, 5, 4), dtype=complex)
    with pytest.raises(fit.FitError):
        fit.solve_taps(nodes, np.ones((8, 4)), np.ones((8, 5)))


def test_missing_ac_output_raises(tmp_path):
    write_ac(tmp_path, synthetic_transfers())
    (tmp_path / "ac_d3.txt").unlink()
    with pytest.raises(fit.FitError):
        fit.read_transfers(tmp_path)


def test_garbled_ac_outputs_raise(tmp_path):
    write_ac(tmp_path, synthetic_transfers())
    path = tmp_path / "ac_d2.txt"
    path.write_text(path.read_text().replace("\n", "\nnan ", 1))
    with pytest.raises(fit.FitError):
        fit.read_transfers(tmp_path)
    write_ac(tmp_path, synthetic_transfers())
    lines = (tmp_path / "ac_d5.txt").read_text().splitlines()
    (tmp_path / "ac_d5.txt").write_text("\n".join(lines[:-10]))
    with pytest.raises(fit.FitError):
        fit.read_transfers(tmp_path)


def test_small_signal_decks_take_their_own_operating_point_options():
    ac, _ = fit.ac_deck(1.2)
    noise, _ = fit.noise_deck(1.2, model.Controls(7, (31, -30, 20, -11, 4), 0, 0))
    assert ".option itl1=100 klu" in ac.splitlines()
    assert ".option itl1=100" in noise.splitlines()
    assert "itl1=1000" not in ac + noise
    assert "klu" not in noise


def test_band_grid_ends_on_the_fit_band():
    assert fit.BAND_LINES * fit.AC_STEP == pytest.approx(fit.FIT_BAND, rel=1e-12)
    _, control = fit.ac_deck(1.2, fit.BAND_LINES)
    sweeps = {line for line in control if line.startswith("ac ")}
    assert sweeps == {f"ac lin 256 {fit.AC_STEP:.6e} {fit.FIT_BAND:.6e}"}
    _, control = fit.ac_deck(1.2)
    assert {line for line in control if line.startswith("ac ")} \
        == {f"ac lin 640 {fit.AC_STEP:.6e} {640 * fit.AC_STEP:.6e}"}


def test_band_grid_fits_as_the_long_grid(tmp_path, equaliser):
    write_ac(tmp_path, synthetic_transfers(), fit.BAND_LINES)
    read = fit.read_transfers(tmp_path, fit.BAND_LINES)
    assert read.freq[-1] == pytest.approx(fit.FIT_BAND)
    band = fit.fit_equaliser(read)
    assert band.tap_full_scale == pytest.approx(equaliser.tap_full_scale, rel=1e-9)
    assert band.tia_poles == pytest.approx(equaliser.tia_poles, rel=1e-6)
    assert band.section_tau == pytest.approx(equaliser.section_tau, rel=1e-6)
    assert band.inbuf_poles == pytest.approx(equaliser.inbuf_poles, rel=1e-6)


def test_grids_that_differ_are_refused(tmp_path):
    write_ac(tmp_path, synthetic_transfers(), fit.BAND_LINES)
    with pytest.raises(fit.FitError):
        fit.read_transfers(tmp_path)
    write_ac(tmp_path, synthetic_transfers())
    with pytest.raises(fit.FitError):
        fit.read_transfers(tmp_path, fit.BAND_LINES)


def test_read_columns_refuses_text_and_wrong_width(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("time v\n0 1\n1e-12 Error\n")
    with pytest.raises(fit.FitError):
        fit.read_columns(path, 2)
    path.write_text("time v\n0 1\n1e-12 2\n")
    with pytest.raises(fit.FitError):
        fit.read_columns(path, 3)
    with pytest.raises(fit.FitError):
        fit.read_columns(tmp_path / "absent.txt", 2)

# ==============================================================================
# Slicers
# ==============================================================================


def latch(edges, inputs, offset, hysteresis):
    values, state = [], 0
    for value in inputs:
        state = int(value > offset + (hysteresis / 2 if state == 0 else -hysteresis / 2))
        values.append(state)
    return np.array(values)


def output_wave(t, edges, values, delay):
    index = np.searchsorted(edges + delay, t, side="right") - 1
    return np.where(index >= 0, np.where(values[np.maximum(index, 0)] == 1, 0.2, -0.2), -0.2)


def synthetic_slicer(folder, data_offset=1.0e-3, data_instant=-2.5e-12, error_offset=-2.5e-3,
                     error_instant=6e-12, lsb=1.9e-3, linear=30e-3, swap_data=False,
                     stop_short=False, preamp_noise=False):
    plan = fit.slicer_plan()
    t = np.arange(0, plan.stop + 1e-12, 1e-12)
    times, levels = zip(*plan.points)
    vin = np.interp(t, times, levels)
    clock = np.sin(2 * np.pi * (t - 20.83e-12) / UI)
    edges = fit.crossings(t, clock)
    code_times, codes = zip(*plan.codes)
    code_at = np.array(codes)[np.searchsorted(code_times, edges, side="right") - 1]

    data_values = latch(edges, np.interp(edges + data_instant, t, vin), data_offset, 1.5e-3)
    thresholds = code_at * lsb + error_offset
    error_inputs = np.interp(edges + error_instant, t, vin) - thresholds
    error_values = latch(edges, error_inputs, 0.0, 9e-3)
    data = output_wave(t, edges, data_values, 18e-12)
    if swap_data:
        data = -data
    error = output_wave(t, edges, error_values, 18e-12)

    code_now = np.array(codes)[np.searchsorted(code_times, t, side="right") - 1]
    preamp = 0.2 * np.tanh((np.interp(t - 8e-12, t, vin) - (code_now * lsb + error_offset))
                           / linear)
    preamp += 5e-3 * np.sin(2 * np.pi * t / UI)
    if preamp_noise:
        preamp = np.random.default_rng(3).normal(0.0, 0.1, t.size)
    table = np.column_stack([t, vin, clock, data, error, preamp])
    if stop_short:
        table = table[: len(t) // 2]
    np.savetxt(folder / "slicer.txt", table, header="time vin clock data error preamp",
               comments="")
    return plan


def test_slicer_figures_of_a_known_latch_pair(tmp_path):
    plan = synthetic_slicer(tmp_path)
    found = fit.analyse_slicer(tmp_path, plan)
    assert found.data_offset == pytest.approx(1.0e-3, abs=0.25e-3)
    assert found.data_hysteresis == pytest.approx(1.5e-3, abs=0.5e-3)
    assert found.error_offset == pytest.approx(-2.5e-3, abs=0.8e-3)
    assert found.error_hysteresis == pytest.approx(9e-3, abs=1.5e-3)
    assert found.threshold_lsb == pytest.approx(1.9e-3, rel=0.02)
    assert found.data_instant == pytest.approx(-2.5e-12, abs=1e-12)
    assert found.error_instant == pytest.approx(6e-12, abs=1e-12)
    assert found.error_skew == pytest.approx(8.5e-12, abs=1.5e-12)


@pytest.mark.parametrize("linear", [12e-3, 45e-3])
def test_preamp_linear_range_of_a_known_record(tmp_path, linear):
    plan = synthetic_slicer(tmp_path, linear=linear)
    found = fit.analyse_slicer(tmp_path, plan)
    assert found.linear == pytest.approx(linear, rel=0.1)
    assert found.preamp_swing == pytest.approx(0.2, rel=0.1)


def test_a_preamp_record_of_noise_raises(tmp_path):
    plan = synthetic_slicer(tmp_path, preamp_noise=True)
    with pytest.raises(fit.FitError):
        fit.analyse_slicer(tmp_path, plan)


def ramp_record(linear, sign=1.0, span=60e-3):
    t = np.arange(0, 3e-9, 1e-12)
    vin = -span + 2 * span * t / 3e-9
    output = sign * 0.2 * np.tanh((vin - 5e-3) / linear) + 4e-3 * np.sin(2 * np.pi * t / UI)
    return t, vin, output


def test_preamp_linear_range_refuses_a_swapped_or_flat_output():
    t, vin, output = ramp_record(20e-3)
    assert fit.preamp_linear(t, vin, output, [(0, 3e-9)])[0] == pytest.approx(20e-3, rel=0.05)
    with pytest.raises(fit.FitError):
        fit.preamp_linear(t, vin, -output, [(0, 3e-9)])
    with pytest.raises(fit.FitError):
        fit.preamp_linear(t, vin, np.zeros_like(t), [(0, 3e-9)])


def test_preamp_linear_range_needs_ramps_that_reach_it():
    t, vin, output = ramp_record(80e-3, span=15e-3)
    with pytest.raises(fit.FitError):
        fit.preamp_linear(t, vin, output, [(0, 3e-9)])


def test_slicer_instants_in_the_other_order(tmp_path):
    plan = synthetic_slicer(tmp_path, data_instant=7e-12, error_instant=-4e-12,
                            data_offset=-0.8e-3, lsb=3.0e-3)
    found = fit.analyse_slicer(tmp_path, plan)
    assert found.error_skew == pytest.approx(-11e-12, abs=1.5e-12)
    assert found.data_offset == pytest.approx(-0.8e-3, abs=0.25e-3)
    assert found.threshold_lsb == pytest.approx(3.0e-3, rel=0.02)


def test_inverted_slicer_output_raises(tmp_path):
    plan = synthetic_slicer(tmp_path, swap_data=True)
    with pytest.raises(fit.FitError):
        fit.analyse_slicer(tmp_path, plan)


def test_short_slicer_run_raises(tmp_path):
    plan = synthetic_slicer(tmp_path, stop_short=True)
    with pytest.raises(fit.FitError):
        fit.analyse_slicer(tmp_path, plan)


def vernier(instant, stray=None):
    edges = 20.83e-12 + np.arange(128) * UI
    t = np.arange(0, 13.5e-9, 0.5e-12)
    crossings = 1e-9 + np.arange(130) * fit.SLICER_VERNIER_UI
    signal = np.cos(np.pi * (t - 1e-9) / fit.SLICER_VERNIER_UI)
    values = (np.interp(edges + instant, t, signal) > 0).astype(np.uint8)
    if stray is not None:
        values[stray] ^= 1
    return edges, values, t, signal, crossings


@pytest.mark.parametrize("instant", [-12e-12, 3e-12, 27e-12])
def test_sampling_instant_of_a_sliding_pattern(instant):
    edges, values, t, signal, _ = vernier(instant)
    found, misses = fit.sampling_instant(edges, values, t, signal, (0, 14e-9))
    assert found == pytest.approx(instant, abs=0.5e-12)
    assert misses == 0


def test_sampling_instant_ignores_a_stray_decision():
    edges, values, t, signal, _ = vernier(3e-12)
    near = np.interp(edges + 3e-12, t, signal)
    stray = int(np.argsort(np.abs(near))[3])
    found, misses = fit.sampling_instant(edges, vernier(3e-12, stray)[1], t, signal,
                                         (0, 14e-9))
    assert found == pytest.approx(3e-12, abs=1.2e-12)
    assert misses == 1


def test_sampling_instant_refuses_inverted_decisions():
    edges, values, t, signal, _ = vernier(3e-12)
    with pytest.raises(fit.FitError):
        fit.sampling_instant(edges, 1 - values, t, signal, (0, 14e-9))


def test_resample_keeps_a_negative_sign():
    response = -0.9 * poles((20e9,))
    grid = np.linspace(0, 60e9, 1201)
    resampled = fit.equaliser._resample(FREQ, response, grid)
    assert resampled[0] == pytest.approx(-0.9, rel=1e-3)
    assert np.allclose(resampled[grid <= 50e9], -0.9 * model.poles_response(
        np.array([20e9]), grid[grid <= 50e9]), atol=2e-3)
    assert np.all(resampled[grid > FREQ[-1]] == 0)


def test_kickback_ripple_is_averaged_out():
    t = np.arange(0, 4e-9, 0.5e-12)
    vin = -0.02 + 0.04 * t / 4e-9
    output = 0.8 * (vin - 0.005) + 6e-3 * np.sin(2 * np.pi * t / UI + 0.7)
    up = fit.analog_threshold(t, vin, output, (0, 4e-9), True)
    assert up == pytest.approx(0.005, abs=0.1e-3)
    with pytest.raises(fit.FitError):
        fit.analog_threshold(t, vin, output, (0, 4e-9), False)

# ==============================================================================
# Interpolator and clock path
# ==============================================================================


def known_phases():
    codes = np.arange(64)
    return codes * UI / 64 + 1.2e-12 * np.sin(2 * np.pi * codes / 16)


def phase_edges(phases, start, reference=20.83e-12):
    edges = []
    for step in range(65):
        low = fit.pi_switch_time(step + 1) - fit.PI_READ
        first = np.ceil((low - reference - start - phases[step % 64]) / UI)
        for k in range(int(first), int(first) + 2):
            edges.append(reference + start + phases[step % 64] + k * UI)
    return np.array(edges)


def read_windows():
    return [(fit.pi_switch_time(step + 1) - fit.PI_READ, fit.pi_switch_time(step + 1))
            for step in range(65)]


@pytest.mark.parametrize("start", [24e-12, 90e-12])
def test_phase_table_recovers_a_known_table(start):
    phases = known_phases()
    found = fit.phase_table(phase_edges(phases, start), 20.83e-12, read_windows())
    assert np.allclose(found.pi_phase, phases - phases[0], atol=1e-15)
    assert found.code0_delay == pytest.approx(start, abs=1e-15)
    assert found.wrap_step == pytest.approx(UI + phases[0] - phases[63], abs=1e-15)


def test_phase_table_refuses_a_falling_code():
    phases = known_phases()
    phases[20], phases[21] = phases[21], phases[20]
    with pytest.raises(fit.FitError):
        fit.phase_table(phase_edges(phases, 24e-12), 20.83e-12, read_windows())


def test_phase_table_refuses_a_missing_edge():
    edges = phase_edges(known_phases(), 24e-12)
    low, high = read_windows()[30]
    edges = edges[(edges < low) | (edges >= high)]
    with pytest.raises(fit.FitError):
        fit.phase_table(edges, 20.83e-12, read_windows())


def test_interpolator_run_of_a_known_table(tmp_path):
    phases = known_phases()
    t = np.arange(0, fit.pi_switch_time(65) + 1e-12, 1e-12)
    switches = [fit.pi_switch_time(step) for step in range(1, 65)]
    times = np.concatenate([[0.0], np.repeat(switches, 2) + np.tile([0.0, 50e-12], 64)])
    steps = np.concatenate([[0.0, 0.0], np.repeat(np.arange(1, 65), 2)])[:times.size]
    phase = np.interp(np.interp(t, times, steps), np.arange(65), np.append(phases, UI + phases[0]))
    clock = np.sin(2 * np.pi * (t - 20.83e-12 - 30e-12 - phase) / UI)
    np.savetxt(tmp_path / "pi.txt", np.column_stack([t, clock]), header="time clock",
               comments="")
    found = fit.analyse_pi(tmp_path)
    assert np.allclose(found.pi_phase, phases - phases[0], atol=0.02e-12)
    assert found.code0_delay == pytest.approx(30e-12, abs=0.02e-12)


# ==============================================================================
# Noise, eye and codes
# ==============================================================================


def test_noise_of_a_flat_density():
    freq = np.linspace(0, 1e9, 101)
    assert fit.noise_rms(freq, np.full(101, 10e-9)) == pytest.approx(10e-9 * np.sqrt(1e9))
    density = np.where(freq <= 0.5e9, 20e-9, 0.0)
    expected = np.sqrt((20e-9) ** 2 * (0.5e9 + 0.5e7))
    assert fit.noise_rms(freq, density) == pytest.approx(expected, rel=1e-6)


def test_noise_refuses_bad_spectra():
    with pytest.raises(fit.FitError):
        fit.noise_rms([2.0, 1.0], [1e-9, 1e-9])
    with pytest.raises(fit.FitError):
        fit.noise_rms([1.0, 2.0], [1e-9, -1e-9])


def pulse_table(cursor, post):
    parameters = dataclasses.replace(model.nominal_parameters("typ"),
                                     tap_saturation=np.full(5, 1e3))
    values = np.zeros((8, 5, 10 * 64 + 1))
    index = np.arange(values.shape[-1])
    values[:, 0] = cursor * np.clip(1 - np.abs(index - 192) / 64, 0, None)
    values[:, 0] += post * np.clip(1 - np.abs(index - 256) / 64, 0, None)
    return model.PulseTable(parameters, "test", values, -128)


def test_model_eye_of_a_clean_pulse():
    table = pulse_table(0.05, 0.0)
    gain = table.parameters.tap_gain[0, -1]
    found, _ = fit.model_eye(table, model.Controls(0, (31, 0, 0, 0, 0), 0, 0))
    assert found["height"] == pytest.approx(2 * gain * 0.05, rel=1e-6)
    assert found["width_ui"] == pytest.approx(63 / 64)


def test_model_eye_loses_the_isi():
    table = pulse_table(0.05, 0.01)
    gain = table.parameters.tap_gain[0, -1]
    found, _ = fit.model_eye(table, model.Controls(0, (31, 0, 0, 0, 0), 0, 0))
    assert found["height"] == pytest.approx(2 * gain * 0.04, rel=1e-6)
    inverted, _ = fit.model_eye(table, model.Controls(0, (-31, 0, 0, 0, 0), 0, 0))
    assert inverted["height"] < 0


def test_codes_parse_and_refuse():
    controls = fit.parse_codes("7,31,-30,20,-11,4,22,15")
    assert controls.taps == (31, -30, 20, -11, 4)
    assert (controls.delay_code, controls.threshold, controls.pi_code) == (7, 22, 15)
    for text in ("7,31,-30,20,-11,4,22", "8,31,0,0,0,0,0,0", "7,31,x,0,0,0,0,0"):
        with pytest.raises(fit.FitError):
            fit.parse_codes(text)


def test_crossings_in_both_directions():
    t = np.linspace(0, 1e-9, 10001)
    v = np.sin(2 * np.pi * 5e9 * t - 0.3)
    rising = fit.crossings(t, v)
    falling = fit.crossings(t, v, rising=False)
    assert rising[0] == pytest.approx(0.3 / (2 * np.pi * 5e9), abs=0.05e-12)
    assert falling[0] == pytest.approx(rising[0] + 100e-12, abs=0.05e-12)


def test_vernier_plan_slides_one_ui():
    plan = fit.slicer_plan()
    slide = fit.SLICER_VERNIER_BITS * (fit.SLICER_VERNIER_UI - UI)
    assert UI <= slide < 1.1 * UI
    assert plan.codes[0] == (0.0, 0)
    assert [code for _, code in plan.codes] == list(fit.THRESHOLD_CODES)
    inside = [time for time, _ in plan.points if plan.vernier[0] <= time <= plan.vernier[1]]
    assert len(inside) >= 2 * (fit.SLICER_VERNIER_BITS - 10)


# ==============================================================================
# Transient starts
# ==============================================================================
def fake_lane_simulate(lane, failing, tried, message="Error: Transient op failed, timestep too small"):
    """Stands in for lane.simulate(): fails the starts it is told to fail."""

    def simulate(circuit, control, folder, name, corner, cells, isothermal=False):
        start = next((line for line in control if line.startswith("optran")), None)
        tried.append((start, isothermal))
        log = pathlib.Path(folder) / f"{name}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        if start in failing:
            log.write_text(message)
            raise lane.BenchError(f"the {name} run failed")
        log.write_text("done")
    return simulate


def test_a_failed_start_is_followed_by_the_next(tmp_path, monkeypatch):
    lane, tried = fit.common._lane(), []
    monkeypatch.setattr(lane, "simulate", fake_lane_simulate(lane, {lane.STARTS[0]}, tried))
    used = fit.simulate("x", ["set num_threads=1", lane.OPTRAN, "tran 1p 1n"],
                        tmp_path, "pi", "typ")
    assert used == (lane.STARTS[1], 1.0)
    assert tried == [(start, False) for start in lane.STARTS[:2]]


def test_the_isothermal_netlist_is_kept_through_the_retries(tmp_path, monkeypatch):
    lane, tried = fit.common._lane(), []
    monkeypatch.setattr(lane, "simulate", fake_lane_simulate(lane, {lane.STARTS[0]}, tried))
    fit.simulate("x", [lane.OPTRAN], tmp_path, "pi", "typ", isothermal=True)
    assert tried == [(start, True) for start in lane.STARTS[:2]]


def test_every_start_failing_fails_the_fit(tmp_path, monkeypatch):
    lane, tried = fit.common._lane(), []
    monkeypatch.setattr(lane, "simulate", fake_lane_simulate(lane, set(lane.STARTS), tried))
    with pytest.raises(fit.FitError, match="no operating point"):
        fit.simulate("x", [lane.OPTRAN], tmp_path, "pi", "typ")
    assert [start for start, _ in tried] == list(lane.STARTS)


def test_another_failure_is_not_retried(tmp_path, monkeypatch):
    lane, tried = fit.common._lane(), []
    monkeypatch.setattr(lane, "simulate", fake_lane_simulate(
        lane, {lane.STARTS[0]}, tried, "Error: no such vector clock"))
    with pytest.raises(fit.FitError):
        fit.simulate("x", [lane.OPTRAN], tmp_path, "pi", "typ")
    assert [start for start, _ in tried] == [lane.STARTS[0]]


def test_a_deck_without_a_start_runs_once(tmp_path, monkeypatch):
    lane, tried = fit.common._lane(), []
    monkeypatch.setattr(lane, "simulate", fake_lane_simulate(lane, {None}, tried))
    with pytest.raises(fit.FitError):
        fit.simulate("x", ["ac lin 10 1 10"], tmp_path, "ac", "typ", isothermal=True)
    assert tried == [(None, True)]


# ==============================================================================
# Sparse fallback of the .ac deck
# ==============================================================================
def _fake_ac_runs(tmp_path, failing_log, failing_codes=()):
    """Stands in for the fit's run(): the KLU deck writes every code but failing_codes."""
    calls = []

    def run(name, deck):
        circuit, control = deck
        codes = [int(line.split()[1][4:-4]) for line in control if line.startswith("wrdata")]
        calls.append((name, [line for line in circuit.splitlines() if line.startswith(".option")],
                      codes))
        (tmp_path / name).mkdir(parents=True, exist_ok=True)
        written = [code for code in codes if name != "ac" or code not in failing_codes]
        for code in written:
            (tmp_path / name / f"ac_d{code}.txt").write_text(f"{name} {code}")
        if name == "ac" and failing_log is not None:
            (tmp_path / "ac" / "ac.log").write_text(failing_log)
            raise fit.FitError("the ac run reported an error")

    return run, calls


FAILED_OP = "Warning: True gmin stepping failed\nAC operating point failed -\n"


def test_ac_deck_stays_on_klu_when_it_runs(tmp_path):
    run, calls = _fake_ac_runs(tmp_path, None)
    assert fit.run_ac(run, tmp_path, 1.2, fit.BAND_LINES) == {code: tmp_path / "ac"
                                                             for code in range(8)}
    assert calls == [("ac", [fit.AC_OPTION], list(range(8)))]


@pytest.mark.parametrize("failing", [(6,), (0, 7)])
def test_only_the_failed_codes_rerun_under_sparse(tmp_path, failing):
    run, calls = _fake_ac_runs(tmp_path, FAILED_OP, failing)
    folders = fit.run_ac(run, tmp_path, 1.2, fit.BAND_LINES)
    assert calls == [("ac", [fit.AC_OPTION], list(range(8))),
                     ("ac_sparse", [fit.AC_FALLBACK], list(failing))]
    assert "klu" not in fit.AC_FALLBACK
    for code in range(8):
        expected = "ac_sparse" if code in failing else "ac"
        assert folders[code] == tmp_path / expected
        assert (folders[code] / f"ac_d{code}.txt").read_text() == f"{expected} {code}"


def test_stale_ac_outputs_are_not_taken(tmp_path):
    (tmp_path / "ac").mkdir()
    (tmp_path / "ac" / "ac_d3.txt").write_text("from an earlier run")
    run, calls = _fake_ac_runs(tmp_path, FAILED_OP, (3,))
    assert fit.run_ac(run, tmp_path, 1.2, fit.BAND_LINES)[3] == tmp_path / "ac_sparse"
    assert calls[1][2] == [3]


def test_failed_operating_point_with_every_output_raises(tmp_path):
    run, _ = _fake_ac_runs(tmp_path, FAILED_OP, ())
    with pytest.raises(fit.FitError):
        fit.run_ac(run, tmp_path, 1.2, fit.BAND_LINES)


def test_every_ac_run_starts_from_an_empty_plot_list():
    _, control = fit.ac_deck(1.2, fit.BAND_LINES, codes=[2, 5])
    sweeps = [index for index, line in enumerate(control) if line.startswith("ac ")]
    clears = [index for index, line in enumerate(control) if line == "destroy all"]
    assert len(sweeps) == len(clears) == 2
    assert all(clear < sweep for clear, sweep in zip(clears, sweeps))
    assert clears[1] > sweeps[0]
    assert [line.split()[1] for line in control if line.startswith("wrdata")] \
        == ["ac_d2.txt", "ac_d5.txt"]


def test_transfers_read_from_a_folder_a_code(tmp_path):
    write_ac(tmp_path / "ac", synthetic_transfers())
    write_ac(tmp_path / "ac_sparse", synthetic_transfers())
    (tmp_path / "ac" / "ac_d4.txt").unlink()
    folders = {code: tmp_path / ("ac_sparse" if code == 4 else "ac") for code in range(8)}
    assert fit.read_transfers(folders).taps == pytest.approx(fit.read_transfers(
        tmp_path / "ac_sparse").taps, rel=1e-12)
    del folders[4]
    with pytest.raises(fit.FitError):
        fit.read_transfers(folders)


def test_ac_deck_other_failures_are_not_retried(tmp_path):
    run, calls = _fake_ac_runs(tmp_path, "Error: unknown subckt: xtia\n")
    with pytest.raises(fit.FitError):
        fit.run_ac(run, tmp_path, 1.2, fit.BAND_LINES)
    assert [call[0] for call in calls] == ["ac"]


def test_ac_deck_failure_without_a_log_is_not_retried(tmp_path):
    def run(name, deck):
        raise fit.FitError("the ac run failed")

    with pytest.raises(fit.FitError):
        fit.run_ac(run, tmp_path, 1.2, fit.BAND_LINES)
