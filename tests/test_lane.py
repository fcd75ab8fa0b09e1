# ==============================================================================
# test_lane.py: lane bench measurements and code tables
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402


def test_crossings_of_a_known_sine():
    t = np.linspace(0, 1e-9, 20001)
    v = np.sin(2 * np.pi * 5e9 * t - 0.3)
    rising = lane.rising_crossings(t, v)
    falling = lane.falling_crossings(t, v)
    assert len(rising) == 5 and len(falling) == 5
    assert rising[0] == pytest.approx(0.3 / (2 * np.pi * 5e9), abs=0.1e-12)
    assert falling[0] == pytest.approx(rising[0] + 100e-12, abs=0.1e-12)
    assert np.allclose(np.diff(rising), 200e-12, atol=0.1e-12)


def test_crossings_swap_with_sign():
    t = np.linspace(0, 1e-9, 2001)
    v = np.sin(2 * np.pi * 5e9 * t - 0.3)
    assert np.allclose(lane.rising_crossings(t, -v), lane.falling_crossings(t, v))


def test_serialise_masks_reorder_lanes():
    words = np.array([[0, 1, 2, 3, 4, 5, 6, 7], [8, 9, 10, 11, 12, 13, 14, 15]])
    assert lane.serialise(words, 0).tolist() == list(range(16))
    assert lane.serialise(words, 1).tolist()[:4] == [1, 0, 3, 2]
    assert lane.serialise(words, 4).tolist()[:8] == [4, 5, 6, 7, 0, 1, 2, 3]


def test_energy_of_a_known_supply():
    t = np.linspace(0, 10e-9, 1001)
    wave = {"t": t, "ivcc": np.full_like(t, -0.1), "ivdd": np.full_like(t, -0.01)}
    energy, power = lane.energy_pj_per_bit(wave, 0, 10e-9, 2.5, 1.2)
    assert power == pytest.approx(0.262)
    assert energy == pytest.approx(26.2)


def test_energy_counts_only_the_window():
    t = np.linspace(0, 10e-9, 1001)
    ivcc = np.where(t < 5e-9, -1.0, -0.1)
    wave = {"t": t, "ivcc": ivcc, "ivdd": np.zeros_like(t)}
    energy, _ = lane.energy_pj_per_bit(wave, 6e-9, 10e-9, 2.5, 1.2)
    assert energy == pytest.approx(25.0)


def test_interpolator_code_steps_move_one_unit():
    previous = lane.pi_controls(63)
    for code in range(64):
        current = lane.pi_controls(code)
        units = sum(a != b for a, b in zip(previous[2], current[2]))
        signs = (previous[0] != current[0]) + (previous[1] != current[1])
        assert units == 1, code
        assert signs <= 1, code
        if signs:
            changed_q = previous[1] != current[1]
            carried = sum(current[2]) if changed_q else 16 - sum(current[2])
            assert carried <= 1, code
        previous = current


def test_interpolator_quadrant_signs():
    assert lane.pi_controls(0)[:2] == (False, False)
    assert lane.pi_controls(16)[:2] == (True, False)
    assert lane.pi_controls(32)[:2] == (True, True)
    assert lane.pi_controls(48)[:2] == (False, True)
    assert sum(lane.pi_controls(16)[2]) == 16
    assert sum(lane.pi_controls(32)[2]) == 0


def test_tap_levels_sign_and_magnitude():
    levels = lane.tap_levels([31, -5, 0, 16, -31], 1.2)
    assert [levels[f"w0{b}"] for b in range(5)] == [1.2] * 5 and levels["s0"] == 0.0
    assert [levels[f"w1{b}"] for b in range(5)] == [1.2, 0.0, 1.2, 0.0, 0.0]
    assert levels["s1"] == 1.2
    assert levels["w34"] == 1.2 and levels["w30"] == 0.0


def test_fit_cancels_known_postcursor():
    main = np.zeros(2048)
    main[640] = 1.0
    main[704] = 0.3
    echo = np.zeros(2048)
    echo[704] = 0.6
    pulses = [main, echo, np.zeros(2048), np.zeros(2048), np.zeros(2048)]
    pulses[2][768] = 0.6
    pulses[3][832] = 0.6
    pulses[4][896] = 0.6
    fit = lane.fit_taps(pulses)
    assert fit["index"] == 640
    assert fit["codes"][1] == -16
    assert fit["codes"][2:] == [0, 0, 0]


def test_read_ac_rejects_garbled_files(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency out out\n1e9 nan 0\n")
    with pytest.raises(lane.BenchError):
        lane.read_ac(path, 1)
    with pytest.raises(lane.BenchError):
        lane.read_ac(tmp_path / "missing.txt", 1)


# ==============================================================================
# Interpolator code choice
# ==============================================================================
def test_pi_code_lands_on_target():
    phases = {0: 10e-12, 16: 35e-12}
    code, per_code = lane.choose_pi_code(phases, 10e-12 + 20 * 25e-12 / 16)
    assert per_code == pytest.approx(25e-12 / 16)
    assert code == 20


def test_pi_code_wraps_below_code_zero():
    phases = {0: 10e-12, 16: 35e-12}
    code, _ = lane.choose_pi_code(phases, 10e-12 - 5 * 25e-12 / 16 + 3 * lane.UI)
    assert code == 59


def test_pi_code_follows_a_falling_phase():
    phases = {0: 35e-12, 16: 10e-12}
    code, per_code = lane.choose_pi_code(phases, 35e-12 - 2 * 25e-12 / 16)
    assert per_code < 0
    assert code == 2


def test_pi_code_refuses_a_stuck_interpolator():
    with pytest.raises(lane.BenchError):
        lane.choose_pi_code({0: 10e-12, 16: 12e-12}, 40e-12)


# ==============================================================================
# Clock phase and bias records
# ==============================================================================
def write_clock(path, phase, swing=0.5, stop=3e-9):
    t = np.arange(0, stop, 0.5e-12)
    clock = swing / 2 * np.sin(2 * np.pi * (t - phase) / lane.UI)
    bench = np.zeros_like(t)
    np.savetxt(path, np.column_stack([t, clock, bench]), header="time clock bench_clock",
               comments="")


def test_clock_phase_of_a_known_clock(tmp_path):
    path = tmp_path / "clock.txt"
    write_clock(path, 30e-12)
    assert lane.clock_phase(path, (1e-9, 3e-9)) == pytest.approx(30e-12, abs=0.05e-12)
    write_clock(path, 70e-12)
    assert lane.clock_phase(path, (1e-9, 3e-9)) == pytest.approx(70e-12, abs=0.05e-12)


def test_clock_phase_averages_across_the_ui_boundary(tmp_path):
    path = tmp_path / "clock.txt"
    write_clock(path, 99.5e-12)
    phase = lane.clock_phase(path, (1e-9, 3e-9))
    assert min(phase, lane.UI - phase) < 1e-12


def test_clock_phase_refuses_bad_records(tmp_path):
    path = tmp_path / "clock.txt"
    write_clock(path, 30e-12, swing=0.1)
    with pytest.raises(lane.BenchError):
        lane.clock_phase(path, (1e-9, 3e-9))
    write_clock(path, 30e-12)
    with pytest.raises(lane.BenchError):
        lane.clock_phase(path, (4e-9, 5e-9))
    path.write_text("time clock bench_clock\n1e-9 nan 0\n2e-9 0 0\n")
    with pytest.raises(lane.BenchError):
        lane.clock_phase(path, (1e-9, 3e-9))
    with pytest.raises(lane.BenchError):
        lane.clock_phase(tmp_path / "missing.txt", (1e-9, 3e-9))


def write_bias(path, drift, node=3, stop=2e-9):
    t = np.linspace(0, stop, 401)
    columns = np.ones((t.size, len(lane.BIAS_NODES))) * 0.8
    columns[:, node] += drift * t / stop * 2
    np.savetxt(path, np.column_stack([t, columns]), header="time " + " ".join(lane.BIAS_NODES),
               comments="")


def test_bias_check_passes_a_settled_point(tmp_path):
    path = tmp_path / "bias.txt"
    write_bias(path, 0.4e-3)
    drift, node = lane.check_bias_settled(path)
    assert drift == pytest.approx(0.4e-3, rel=0.01)
    assert node == lane.BIAS_NODES[3]


def test_bias_check_names_the_drifting_node(tmp_path):
    path = tmp_path / "bias.txt"
    write_bias(path, 2e-3, node=5)
    with pytest.raises(lane.BenchError, match=lane.BIAS_NODES[5]):
        lane.check_bias_settled(path)
    write_bias(path, -2e-3, node=0)
    with pytest.raises(lane.BenchError, match="vcasc"):
        lane.check_bias_settled(path)


def test_bias_check_refuses_bad_records(tmp_path):
    path = tmp_path / "bias.txt"
    write_bias(path, 0.0, stop=0.5e-9)
    with pytest.raises(lane.BenchError):
        lane.check_bias_settled(path)
    path.write_text("time vcasc\n0 1.1\n1e-9 1.1\n")
    with pytest.raises(lane.BenchError):
        lane.check_bias_settled(path)
    with pytest.raises(lane.BenchError):
        lane.check_bias_settled(tmp_path / "missing.txt")


def test_lane_record_that_stops_short_fails(tmp_path):
    path = tmp_path / "lane.txt"
    t = np.linspace(0, 10e-9, 101)
    np.savetxt(path, np.column_stack([t] + [np.zeros_like(t)] * 14), header="t", comments="")
    assert lane.read_lane(path, 10e-9)["t"][-1] == pytest.approx(10e-9)
    with pytest.raises(lane.BenchError, match="stopped"):
        lane.read_lane(path, 12e-9)
