# ==============================================================================
# test_lane.py: lane bench measurements and code tables
# ==============================================================================
import dataclasses
import pathlib
import sys
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import replay  # noqa: E402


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


def test_codes_parse_and_refuse_bad_text():
    controls = lane.parse_codes("3,31,-12,4,0,0,20,45")
    assert controls.delay_code == 3 and controls.taps == (31, -12, 4, 0, 0)
    assert (controls.threshold, controls.pi_code) == (20, 45)
    for text in ("3,31,-12,4,0,0,20", "3,31,-40,4,0,0,20,45", "a,b", "3,31,-12,4,0,0,20,64"):
        with pytest.raises(lane.BenchError):
            lane.parse_codes(text)


def test_code_levels_carry_every_control():
    controls = lane.parse_codes("5,31,-1,0,0,2,33,17")
    levels = lane.code_levels(controls, 1.2)
    assert [levels[f"dly{bit}"] for bit in range(3)] == [1.2, 0.0, 1.2]
    assert levels["s1"] == 1.2 and levels["w10"] == 1.2 and levels["w11"] == 0.0
    assert [levels[f"t{bit}"] for bit in range(6)] == [1.2, 0, 0, 0, 0, 1.2]
    assert levels["si"] == 1.2 and levels["sq"] == 0.0 and levels["a0"] == 0.0
    assert set(lane.code_pins()) <= set(levels)


# ==============================================================================
# Bias records
# ==============================================================================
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
    columns = len(lane.LANE_COLUMNS) - 1
    np.savetxt(path, np.column_stack([t] + [np.zeros_like(t)] * columns), header="t",
               comments="")
    assert lane.read_lane(path, 10e-9)["t"][-1] == pytest.approx(10e-9)
    with pytest.raises(lane.BenchError, match="stopped"):
        lane.read_lane(path, 12e-9)
    np.savetxt(path, np.column_stack([t] + [np.zeros_like(t)] * (columns - 1)), header="t",
               comments="")
    with pytest.raises(lane.BenchError, match="unreadable"):
        lane.read_lane(path, 10e-9)


# ==============================================================================
# Transient starts
# ==============================================================================
def fake_simulate(failing, tried, message="Error: Transient op failed, timestep too small"):
    def run(circuit, control, folder, name, corner, cell_dir, isothermal=False):
        start = next((line for line in control if line.startswith("optran")), None)
        tried.append(start)
        log = pathlib.Path(folder) / f"{name}.log"
        if start in failing:
            log.write_text(message)
            raise lane.BenchError(f"the {name} run failed")
        log.write_text("done")
    return run


def test_lane_start_moves_to_the_next_step(tmp_path, monkeypatch):
    tried = []
    monkeypatch.setattr(lane, "simulate", fake_simulate({lane.STARTS[0]}, tried))
    used = lane.simulate_started("x", ["set num_threads=1", lane.OPTRAN, "tran 2p 1n"],
                                 tmp_path, "lane", "typ", None)
    assert used == (lane.STARTS[1], 1.0) and tried == list(lane.STARTS[:2])


def test_lane_start_fails_when_every_step_fails(tmp_path, monkeypatch):
    tried = []
    monkeypatch.setattr(lane, "simulate", fake_simulate(set(lane.STARTS), tried))
    with pytest.raises(lane.BenchError, match="no operating point"):
        lane.simulate_started("x", [lane.OPTRAN], tmp_path, "lane", "typ", None)
    assert tried == list(lane.STARTS)


def test_lane_start_does_not_retry_other_failures(tmp_path, monkeypatch):
    tried = []
    monkeypatch.setattr(lane, "simulate",
                        fake_simulate({lane.STARTS[0]}, tried, "Error: no such vector"))
    with pytest.raises(lane.BenchError):
        lane.simulate_started("x", [lane.OPTRAN], tmp_path, "lane", "typ", None)
    assert tried == [lane.STARTS[0]]


def test_behavioural_lane_runs_once_without_a_start(tmp_path, monkeypatch):
    tried = []
    monkeypatch.setattr(lane, "simulate", fake_simulate(set(), tried))
    assert lane.simulate_started("x", ["tran 2p 1n"], tmp_path, "lane", "typ", None) == (None, 1.0)
    assert tried == [None]


def fake_collapsing(collapsing_steps, tried):
    """A transient that collapses at the largest steps it is told to, after its start."""
    def run(circuit, control, folder, name, corner, cell_dir, isothermal=False):
        tran = next(line for line in control if line.startswith("tran "))
        step = float(tran.split()[4])
        start = next((line for line in control if line.startswith("optran")), None)
        tried.append((start, step))
        log = pathlib.Path(folder) / f"{name}.log"
        if any(abs(step - bad) < 1e-15 for bad in collapsing_steps):
            log.write_text("doAnalyses: TRAN:  Timestep too small; time = 1.4581e-08")
            raise lane.BenchError(f"the {name} run failed")
        log.write_text("done")
    return run


def test_a_collapsed_transient_reruns_with_a_smaller_largest_step(tmp_path, monkeypatch):
    tried = []
    monkeypatch.setattr(lane, "simulate", fake_collapsing({4e-12}, tried))
    used = lane.simulate_started("x", [lane.OPTRAN, "tran 2.0e-12 2.1e-08 0 4.0e-12"],
                                 tmp_path, "lane", "fast", None)
    assert used == (lane.STARTS[0], 0.75)
    assert tried == [(lane.STARTS[0], 4e-12), (lane.STARTS[0], pytest.approx(3e-12))]


def test_a_transient_that_collapses_at_every_step_fails(tmp_path, monkeypatch):
    tried = []
    steps = {4e-12 * factor for factor in lane.STEP_FACTORS}
    monkeypatch.setattr(lane, "simulate", fake_collapsing(steps, tried))
    with pytest.raises(lane.BenchError):
        lane.simulate_started("x", [lane.OPTRAN, "tran 2.0e-12 2.1e-08 0 4.0e-12"],
                              tmp_path, "lane", "fast", None)
    assert len(tried) == len(lane.STEP_FACTORS)
    assert all(start == lane.STARTS[0] for start, _ in tried)


def test_max_step_scaling_touches_only_the_transient_line():
    lines = lane.with_max_step(["optran 0 0 0 0.2n 300n 0", "tran 2.0e-12 2.1e-08 0 4.0e-12",
                                "wrdata lane.txt pad"], 0.75)
    assert lines == ["optran 0 0 0 0.2n 300n 0", "tran 2.0e-12 2.1e-08 0 3.000e-12",
                     "wrdata lane.txt pad"]


# ==============================================================================
# Model phase against the lane
# ==============================================================================
class Found:
    def __init__(self, sampling_phase):
        self.sampling_phase = sampling_phase


@pytest.mark.parametrize("shift", [-30e-12, 20e-12])
def test_model_phases_against_a_known_lane(shift):
    bench_edge = lane.CLOCK_START + lane.EDGE / 0.6 / 2
    t_first = 5.0123e-9
    eye = {"phase": 40e-12, "centre": 48e-12}
    # the model samples shift after the lane's best phase
    model = np.mod(t_first + eye["phase"] + shift - bench_edge, lane.UI)
    clock_edges = t_first + eye["phase"] + shift + 2e-12 + np.arange(30) * lane.UI
    phases = lane.model_phases(Found(model), t_first, eye, clock_edges, -2e-12)
    assert phases["best"] == pytest.approx(shift / lane.UI, abs=1e-6)
    assert phases["centre"] == pytest.approx((shift - 8e-12) / lane.UI, abs=1e-6)
    assert phases["clock"] == pytest.approx(0.0, abs=1e-6)


# ==============================================================================
# Tap summer view
# ==============================================================================
SCHEMATIC_TAPSUM = """.subckt tapsum d0p d0n outp outn vss
XTAP0 d0p d0n sump sumn c0p c0n iref0 vcasc vcc vdd vss tapcell
XTIA sump sumn outp outn ireft vcasc vcc vdd vss tia
.ends tapsum
"""

EXTRACTED_TAPSUM = """* tapsum, extracted by Magic
.subckt tapsum d0p d0n outp outn vss
X0 vss ireft xtia_t1 vss sg13_lv_nmos w=5u l=0.25u pre_layout=0
XTAP0_XQD1 xtap0_d1 d0p xtap0_ed1 vss npn13g2 nx=1
C0 sump vss 22.7f
.ends
"""


def test_tapsum_view_tells_schematic_from_extraction():
    assert lane.tapsum_view(SCHEMATIC_TAPSUM) == "schematic"
    assert lane.tapsum_view(EXTRACTED_TAPSUM) == "extracted"
    assert lane.tapsum_view((ROOT / "cells" / "tapsum.sp").read_text()) == "schematic"


def test_tapsum_view_refuses_a_missing_doubled_or_partial_subcircuit():
    with pytest.raises(lane.BenchError, match="0 tapsum"):
        lane.tapsum_view(".subckt tia ip in\n.ends\n")
    with pytest.raises(lane.BenchError, match="2 tapsum"):
        lane.tapsum_view(SCHEMATIC_TAPSUM + EXTRACTED_TAPSUM)
    partial = SCHEMATIC_TAPSUM.replace("XTIA sump sumn outp outn ireft vcasc vcc vdd vss tia\n", "")
    with pytest.raises(lane.BenchError, match="part"):
        lane.tapsum_view(partial)


def test_a_drawn_tap_summer_must_be_simulated_extracted(tmp_path, monkeypatch):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC_TAPSUM)
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(EXTRACTED_TAPSUM)
    monkeypatch.setattr(lane, "layout_in_configuration", lambda: True)
    assert lane.check_tapsum_view(extracted) == "extracted"
    with pytest.raises(lane.BenchError, match="drawn"):
        lane.check_tapsum_view(schematic)
    monkeypatch.setattr(lane, "layout_in_configuration", lambda: False)
    assert lane.check_tapsum_view(schematic) == "schematic"


def test_the_configuration_draws_the_tap_summer():
    assert lane.layout_in_configuration()


# ==============================================================================
# Error slicer against its strobed input
# ==============================================================================
def test_strobed_samples_read_the_strobed_ui_and_the_one_before():
    """Input k mV through UI k: the strobed UI and the one before it, whose
    difference is the step d of the threshold in service (+1 mV, not -1)."""
    ui = lane.UI
    t = np.arange(0, 20 * ui, ui / 100)
    signal = np.floor(t / ui) * 1e-3
    edges = np.arange(20) * ui
    strobes = edges[[5, 13]] + 0.1 * ui
    now = lane.strobed_samples(t, signal, edges, strobes, 0.5 * ui)
    before = lane.strobed_samples(t, signal, edges, strobes, 0.5 * ui - ui)
    assert now == pytest.approx([5e-3, 13e-3])
    assert now - before == pytest.approx([1e-3, 1e-3])
    with pytest.raises(lane.BenchError, match="no clock edge"):
        lane.strobed_samples(t, signal, edges, edges[[5]] + 0.7 * ui, 0.5 * ui)


def test_errslicer_compare_counts_a_known_case():
    samples = [0.060, 0.040, 0.0505, 0.030, 0.070, 0.0535, 0.0515]
    decisions = [1, 0, 0, 1, 0, 1, 0]
    counts, rows = lane.errslicer_compare(samples, 0.050, 0.002, decisions)
    assert counts == {"agree": 3, "disagree": 2, "near": 2}
    assert [verdict for _, _, verdict in rows] == [
        "agree", "agree", "near", "disagree", "disagree", "agree", "near"]
    assert rows[3][0] == pytest.approx(-0.020)
    assert rows[5][0] == pytest.approx(0.0035)


def test_errslicer_compare_catches_a_swapped_sign():
    samples = [0.060, 0.040, 0.070, 0.020]
    right, _ = lane.errslicer_compare(samples, 0.050, 0.002, [1, 0, 1, 0])
    swapped, _ = lane.errslicer_compare(samples, 0.050, 0.002, [0, 1, 0, 1])
    assert right == {"agree": 4, "disagree": 0, "near": 0}
    assert swapped == {"agree": 0, "disagree": 4, "near": 0}


def test_errslicer_compare_judges_from_one_lsb():
    # 3.5 mV is judged at a 2 mV LSB but near at twice that LSB
    assert lane.errslicer_compare([0.0535], 0.050, 0.002, [0])[0]["disagree"] == 1
    assert lane.errslicer_compare([0.0535], 0.050, 0.004, [0])[0]["near"] == 1
    assert lane.errslicer_compare([0.0465], 0.050, 0.002, [1])[0]["disagree"] == 1


def test_errslicer_compare_refuses_missing_input():
    with pytest.raises(ValueError, match="no decision"):
        lane.errslicer_compare([0.06, 0.04], 0.05, 0.002, [1, None])
    with pytest.raises(ValueError, match="decisions"):
        lane.errslicer_compare([0.06, 0.04], 0.05, 0.002, [1])
    with pytest.raises(ValueError, match="no sample"):
        lane.errslicer_compare([0.06, float("nan")], 0.05, 0.002, [1, 0])
    with pytest.raises(ValueError):
        lane.errslicer_compare([0.06], 0.05, 0.0, [1])
    with pytest.raises(ValueError):
        lane.errslicer_compare([], 0.05, 0.002, [])


def test_errslicer_compare_takes_a_threshold_for_each_sample():
    samples = [0.056, 0.056]
    counts, rows = lane.errslicer_compare(samples, [0.050, 0.060], 0.005, [1, 1])
    assert counts == {"agree": 1, "disagree": 0, "near": 1}
    assert [round(margin, 4) for margin, _, _ in rows] == [0.006, -0.004]
    counts, _ = lane.errslicer_compare(samples, [0.060, 0.050], 0.005, [0, 0])
    assert counts == {"agree": 0, "disagree": 1, "near": 1}
    with pytest.raises(ValueError, match="thresholds"):
        lane.errslicer_compare(samples, [0.05, 0.05, 0.05], 0.002, [1, 1])
    with pytest.raises(ValueError):
        lane.errslicer_compare(samples, [0.05, float("nan")], 0.002, [1, 1])


def test_input_history_follows_the_input_from_the_start():
    ui = lane.UI
    t = np.arange(0, 60e-9, 1e-12)
    signal = np.where(t < 20e-9, -0.1, 0.1)
    edges = np.arange(10.0125e-9, 60e-9, ui)
    instants, history = lane.input_history(t, signal, edges, 3e-12, 0.05, 5e-3)
    assert instants[0] == pytest.approx(0.0125e-9) and np.allclose(np.diff(instants), ui)
    crossing = np.searchsorted(instants, 20e-9 - 3e-12)
    assert np.allclose(history[:crossing + 1], -1.0)
    later = history[crossing + 1:]
    steps = np.arange(1, later.size + 1)
    assert later == pytest.approx(1 - 2 * np.exp(-steps * ui / lane.model.ERROR_HISTORY_TAU),
                                  abs=0.02)
    flipped = lane.input_history(t, -signal, edges, 3e-12, -0.05, 5e-3)[1]
    assert flipped == pytest.approx(-history)
    with pytest.raises(lane.BenchError):
        lane.input_history(t, signal, edges[:1], 3e-12, 0.05, 5e-3)


@pytest.mark.parametrize("linear", [10e-3, 20e-3])
def test_input_history_settles_at_the_preamp_split(linear):
    """10 mV over the threshold settles at tanh(10 mV / linear), 0.76 or 0.46."""
    t = np.arange(0, 80e-9, 1e-12)
    edges = np.arange(0.0125e-9, 80e-9, lane.UI)
    _, history = lane.input_history(t, np.full_like(t, 0.06), edges, 3e-12, 0.05, linear)
    assert history[0] == pytest.approx(np.tanh(0.01 / linear))
    assert history[-1] == pytest.approx(np.tanh(0.01 / linear), abs=1e-6)
    with pytest.raises(ValueError):
        lane.input_history(t, np.full_like(t, 0.06), edges, 3e-12, 0.05, 0.0)


def test_strobe_history_takes_the_edge_before_each_strobe():
    edges = np.arange(0, 10) * 100e-12
    history = np.linspace(-1, 1, 10)
    got = lane.strobe_history(edges, history, [310e-12, 820e-12])
    assert got == pytest.approx([history[3], history[8]])
    with pytest.raises(lane.BenchError):
        lane.strobe_history(edges, history, [-50e-12])


def test_strobe_decisions_pair_each_strobe_with_its_read():
    strobes = np.array([1.0, 1.8, 2.6, 3.4]) * 1e-9
    reads = np.array([1.3, 2.1, 2.9]) * 1e-9
    judged, decisions = lane.strobe_decisions(strobes, reads, [1, 0, 1])
    assert np.allclose(judged, strobes[:3]) and decisions == [1, 0, 1]


def test_strobe_decisions_leave_a_gap_as_missing():
    strobes = np.array([1.0, 1.8, 2.6]) * 1e-9
    _, decisions = lane.strobe_decisions(strobes, np.array([1.3, 2.9]) * 1e-9, [1, 0])
    assert decisions == [1, None, 0]
    with pytest.raises(ValueError, match="no decision"):
        lane.errslicer_compare([0.06, 0.06, 0.04], 0.05, 0.002, decisions)
    # a read within the settling time belongs to no strobe
    _, decisions = lane.strobe_decisions(np.array([1.0, 1.8]) * 1e-9,
                                         np.array([1.05, 1.95]) * 1e-9, [0, 1])
    assert decisions == [None, 1]


def gated_clock(strobes, glitches, t):
    """A gated clock from -0.3 to +0.3 V with 50 ps strobes and 40% idle bumps."""
    wave = np.full_like(t, -0.3)
    for start in strobes:
        wave = np.maximum(wave, np.interp(t, start + np.array([-5, 5, 45, 55]) * 1e-12,
                                          [-0.3, 0.3, 0.3, -0.3], left=-0.3, right=-0.3))
    for start in glitches:
        wave = np.maximum(wave, np.interp(t, start + np.array([-10, 10, 30]) * 1e-12,
                                          [-0.3, -0.06, -0.3], left=-0.3, right=-0.3))
    return wave


def test_strobe_instants_skip_the_idle_bumps():
    t = np.arange(0, 4e-9, 1e-12)
    strobes = np.array([0.5, 1.3, 2.1, 2.9]) * 1e-9
    glitches = [k * 100e-12 + 12.5e-12 for k in range(40)]
    found = lane.strobe_instants(t, gated_clock(strobes, glitches, t))
    assert np.allclose(found, strobes, atol=0.5e-12)


def test_strobed_samples_take_the_fitted_instant_after_the_clock_edge():
    t = np.arange(0, 2e-9, 1e-12)
    ramp = t * 1e8                       # 0.1 V a ns
    edges = np.arange(12.5e-12, 2e-9, 100e-12)
    strobes = edges[[5, 13]] + 30e-12
    samples = lane.strobed_samples(t, ramp, edges, strobes, 7e-12)
    assert samples == pytest.approx((edges[[5, 13]] + 7e-12) * 1e8, abs=1e-6)
    early = lane.strobed_samples(t, ramp, edges, strobes, -7e-12)
    assert early[0] < samples[0]
    with pytest.raises(lane.BenchError, match="no clock edge"):
        lane.strobed_samples(t, ramp, edges[:3], strobes, 7e-12)


# ==============================================================================
# Forward Vbc through the transient
# ==============================================================================
CASES = ROOT / "tests" / "cases"


def test_vbc_maxima_of_a_known_record():
    t, values = lane.read_vbc(CASES / "lane_vbc.txt", 10e-9)
    rows = lane.vbc_maxima(t, values)
    assert [row[0] for row in rows] == list(lane.VBC_DEVICES)
    found = {device: (value, at) for device, value, at in rows}
    assert found["xpi.xqipn"] == (pytest.approx(0.47), pytest.approx(3e-9))
    assert found["xckd.xq2"] == (pytest.approx(0.41), pytest.approx(6e-9))
    assert found["xtree.xwin.xqwb2"] == (pytest.approx(0.08), pytest.approx(9e-9))
    assert found["xtree.xwin.xqwk"] == (pytest.approx(0.24), pytest.approx(1e-9))


@pytest.mark.parametrize("order", [(0.2, 0.3), (0.3, 0.2)])
def test_vbc_maxima_keep_each_device_apart(order):
    t = np.linspace(0, 1e-9, 11)
    first = np.where(t == t[2], order[0], -0.4)
    second = np.where(t == t[7], order[1], -0.4)
    rows = lane.vbc_maxima(t, {"a": first, "b": second})
    assert rows == [("a", pytest.approx(order[0]), pytest.approx(t[2])),
                    ("b", pytest.approx(order[1]), pytest.approx(t[7]))]


def test_vbc_record_that_is_short_or_garbled_fails(tmp_path):
    with pytest.raises(lane.BenchError, match="stops"):
        lane.read_vbc(CASES / "lane_vbc.txt", 12e-9)
    with pytest.raises(lane.BenchError, match="unreadable"):
        lane.read_vbc(CASES / "lane_vbc_garbled.txt", 10e-9)
    with pytest.raises(lane.BenchError, match="unreadable"):
        lane.read_vbc(CASES / "lane_vbc.txt", 10e-9, lane.VBC_DEVICES[:4])
    with pytest.raises(lane.BenchError, match="unreadable"):
        lane.read_vbc(tmp_path / "missing.txt", 10e-9)
    with pytest.raises(ValueError):
        lane.vbc_maxima(np.linspace(0, 1e-9, 3), {"a": np.array([0.1, 0.2])})


def test_lane_deck_records_the_vbc_devices():
    _, control = lane.lane_deck("long", {}, 10e-9, None, "emf.pwl")
    save = next(line for line in control if line.startswith("save all"))
    tran = next(k for k, line in enumerate(control) if line.startswith("tran "))
    assert control.index(save) < tran
    for device in lane.VBC_DEVICES:
        assert f"@q.xlane.{device}.qnpn13g2[vbc]" in save
    assert control[-1].split()[:2] == ["wrdata", "vbc.txt"]
    _, behav = lane.lane_deck("long", {}, 10e-9, None, "emf.pwl", behav=True)
    assert not any(line.startswith("save") or "vbc.txt" in line for line in behav)


# ==============================================================================
# Error slicer replay at eight strobe phases
# ==============================================================================
FIRST_EDGE = 0.5125e-9
INSTANT = 5e-12
SLICERS = types.SimpleNamespace(error_offset=0.04, threshold_lsb=1e-3, error_instant=INSTANT,
                                data_offset=0.0)
SERVICE = types.SimpleNamespace(shift=5e-3, history=0.0, step=0.0, linear=20e-3)
CODE = 40                                  # rest threshold 80 mV, 85 mV in service
ABOVE = (-12e-3, -7e-3, -3e-3, 3e-3, 7e-3, 12e-3)


def replay_levels(count):
    """-80 mV on every third UI, otherwise 85 mV plus each of ABOVE in turn."""
    levels, turn = [], 0
    for j in range(count):
        if j % 3 == 0:
            levels.append(-0.08)
        else:
            levels.append(0.085 + ABOVE[turn % len(ABOVE)])
            turn += 1
    return np.array(levels)


def synthetic_replay(levels, decide, step=1e-12, moved=None, undecided=None, dropped=None):
    """A replay record whose copies decide decide(level, level before) at each strobe.

    moved = (copy, edge, new edge) strobes that copy at another edge;
    undecided = (copy, edge) leaves that strobe's output at 0 V;
    dropped = (copy, edge) leaves that strobe out of the gated clock.
    """
    ui = lane.UI
    count = len(levels)
    stop = FIRST_EDGE + (count - 1) * ui + ui / 4
    plan = replay.ReplayPlan([], FIRST_EDGE, count,
                             [[j for j in range(1, count) if j % 8 == copy] for copy in range(8)],
                             stop)
    t = np.arange(0, stop, step)
    clock = np.where(t < FIRST_EDGE - ui / 2, -1.0, np.sin(2 * np.pi * (t - FIRST_EDGE) / ui))
    index = np.clip(np.floor((t - FIRST_EDGE - INSTANT + ui / 2) / ui), 0, count - 1)
    record = {"t": t, "clock": clock, "vin": np.asarray(levels)[index.astype(int)]}
    edges = FIRST_EDGE + np.arange(count) * ui
    for copy, planned in enumerate(plan.strobes):
        planned = list(planned)
        if moved and moved[0] == copy:
            planned[planned.index(moved[1])] = moved[2]
        gated = [j for j in planned if (copy, j) != dropped]
        record[f"gate{copy}"] = gated_clock(edges[gated] + 15e-12, edges + 10e-12, t)
        output = np.full_like(t, -0.3)
        for j in planned:
            value = 0.3 if decide(levels[j], levels[j - 1]) else -0.3
            if undecided == (copy, j):
                value = 0.0
            output[t >= edges[j] + 30e-12] = value
        record[f"error{copy}"] = output
    return record, plan


def judged_uis(count, copy=None):
    """UIs after the 2 ns settle whose decision is read inside a synthetic record."""
    last = count - 1 + 0.25 - replay.READ_UI
    return [j for j in range(1, count) if FIRST_EDGE + j * lane.UI > 2e-9 and j <= last
            and copy in (None, j % 8)]


def true_threshold(service, level, before):
    return 0.08 + service.shift + service.step * (level - before)


def judge(record, plan, service=SERVICE):
    return lane.replay_judge(record, plan, CODE, SLICERS, service, settle=2e-9)


def test_replay_agrees_with_its_own_threshold_and_counts_the_ones():
    levels = replay_levels(200)
    record, plan = synthetic_replay(levels, lambda level, before: level > 0.085)
    result = judge(record, plan)
    judged = judged_uis(200)
    ones = [j for j in judged if levels[j] > 0]
    assert result["counts"] == {"agree": len(judged), "disagree": 0, "near": 0}
    assert result["judged_ones"] == len(ones)
    assert [row["sample"] for row in result["strobes"]] == pytest.approx(
        [levels[row["ui"]] for row in result["strobes"]])


def test_replay_copies_strobe_their_own_phases():
    levels = replay_levels(200)
    record, plan = synthetic_replay(levels, lambda level, before: level > 0.085)
    result = judge(record, plan)
    assert all(row["ui"] % 8 == row["copy"] for row in result["strobes"])
    assert [row["strobes"] for row in result["copies"]] == [
        len(judged_uis(200, copy)) for copy in range(8)]
    assert sum(row["ones"] for row in result["copies"]) == result["judged_ones"]


def test_replay_catches_a_doubled_or_swapped_shift():
    """At twice the shift the +3 mV ones disagree; at -5 mV the -3 and -7 mV zeros do."""
    levels = replay_levels(200)
    record, plan = synthetic_replay(levels, lambda level, before: level > 0.085)
    rows = judge(record, plan)["strobes"]
    above = {round(float(levels[row["ui"]]) - 0.085, 4) for row in rows}
    assert {-0.012, -0.007, -0.003, 0.003, 0.007, 0.012} <= above
    count = {delta: sum(1 for row in rows if round(levels[row["ui"]] - 0.085, 4) == delta)
             for delta in (0.003, -0.003, -0.007)}
    doubled = judge(record, plan, types.SimpleNamespace(**{**vars(SERVICE), "shift": 10e-3}))
    assert doubled["counts"]["disagree"] == count[0.003]
    swapped = judge(record, plan, types.SimpleNamespace(**{**vars(SERVICE), "shift": -5e-3}))
    assert swapped["counts"]["disagree"] == count[-0.003] + count[-0.007]


def test_replay_takes_the_step_into_the_strobed_ui_with_its_sign():
    service = types.SimpleNamespace(**{**vars(SERVICE), "step": -0.03})
    levels = replay_levels(200)
    record, plan = synthetic_replay(
        levels, lambda level, before: level > true_threshold(service, level, before))
    assert judge(record, plan, service)["counts"]["disagree"] == 0
    flipped = types.SimpleNamespace(**{**vars(SERVICE), "step": 0.03})
    assert judge(record, plan, flipped)["counts"]["disagree"] > 5
    plain = judge(record, plan)
    assert plain["counts"]["disagree"] > 5


def test_replay_decisions_swapped_all_disagree():
    levels = replay_levels(200)
    record, plan = synthetic_replay(levels, lambda level, before: level <= 0.085)
    result = judge(record, plan)
    assert result["counts"]["agree"] == 0 and result["counts"]["disagree"] > 100


def test_replay_refuses_a_strobe_off_its_phase_or_missing():
    levels = replay_levels(120)
    decide = lambda level, before: level > 0.085  # noqa: E731
    record, plan = synthetic_replay(levels, decide, moved=(3, 43, 44))
    with pytest.raises(lane.BenchError, match="copy 3"):
        judge(record, plan)
    record, plan = synthetic_replay(levels, decide, dropped=(5, 61))
    with pytest.raises(lane.BenchError, match="copy 5 has 0 strobes"):
        judge(record, plan)
    # a strobe before the settle time is not judged, so it may be missing
    record, plan = synthetic_replay(levels, decide, dropped=(5, 13))
    assert judge(record, plan)["counts"]["disagree"] == 0


def test_replay_refuses_an_undecided_strobe_and_a_moved_clock():
    levels = replay_levels(120)
    decide = lambda level, before: level > 0.085  # noqa: E731
    record, plan = synthetic_replay(levels, decide, undecided=(2, 50))
    with pytest.raises(lane.BenchError, match="not decided"):
        judge(record, plan)
    record, plan = synthetic_replay(levels, decide)
    plan.first_edge += 5e-12
    with pytest.raises(lane.BenchError, match="clock edges"):
        judge(record, plan)


def test_replay_against_the_lane_counts_differing_decisions():
    levels = replay_levels(200)
    record, plan = synthetic_replay(levels, lambda level, before: level > 0.085)
    result = judge(record, plan)
    mine = [row for row in result["strobes"] if row["copy"] == 6]
    strobes = [row["strobe"] + 2e-12 for row in mine]
    decisions = [row["decision"] for row in mine]
    assert lane.replay_against_lane(result, strobes, decisions) == (len(mine), 0)
    decisions[1] = 1 - decisions[1]
    decisions[2] = None
    assert lane.replay_against_lane(result, strobes, decisions) == (len(mine) - 1, 1)


def lane_record(phase=37e-12, stray=0.0, stop=22e-9):
    t = np.arange(0, stop, 1e-12)
    start = 1.0e-9 + phase
    edges = start + np.arange(int((stop - start) / lane.UI) + 1) * lane.UI
    edges[-10] += stray
    clock = np.full_like(t, -1.0)
    for edge in edges:
        clock = np.where((t >= edge - 10e-12) & (t < edge + 40e-12),
                         np.clip((t - edge) / 10e-12, -1, 1), clock)
    slicer = 0.1 * np.sin(2 * np.pi * t / 0.7e-9)
    return t, slicer, clock, edges


def test_replay_plan_follows_the_lane_clock():
    t, slicer, clock, edges = lane_record()
    plan = replay.replay_plan(t, slicer, clock, 6.5e-9, 20e-9)
    assert plan.first_edge == pytest.approx(edges[0], abs=0.1e-12)
    assert plan.stop == 20e-9
    assert plan.first_edge + (plan.edges - 1) * lane.UI <= 20e-9 < \
        plan.first_edge + plan.edges * lane.UI
    for copy, strobes in enumerate(plan.strobes):
        assert strobes and all(j % 8 == copy and 1 <= j < plan.edges for j in strobes)
    assert sorted(sum(plan.strobes, [])) == list(range(1, plan.edges))
    times, values = np.array(plan.points).T
    assert plan.points[0] == (0.0, 0.0) and times[-1] == t[-1]
    assert len(plan.points) < t.size / 2
    assert np.max(np.abs(np.interp(t, times, values) - slicer)) <= replay.PWL_TOLERANCE


def test_thinned_points_keep_corners_and_drop_straight_runs():
    t = np.arange(0, 101) * 1e-12
    ramp = np.minimum(t, 40e-12) * 1e9              # up to 40 mV, then flat
    assert replay.thinned(t, ramp).tolist() == [0, 40, 100]
    wave = 0.1 * np.sin(2 * np.pi * t / 60e-12)
    kept = replay.thinned(t, wave, 1e-3)
    assert 4 < kept.size < 60 and kept[0] == 0 and kept[-1] == 100
    assert np.max(np.abs(np.interp(t, t[kept], wave[kept]) - wave)) <= 1e-3
    loose = replay.thinned(t, wave, 2e-3)
    assert loose.size < kept.size


def test_replay_window_opens_across_each_strobed_edge_only():
    t, slicer, clock, _ = lane_record()
    plan = replay.replay_plan(t, slicer, clock, 6.5e-9)
    times, states = zip(*replay.window_points(plan, 5))
    edges = plan.first_edge + np.arange(plan.edges) * lane.UI
    opened = np.interp(edges, times, states)
    assert np.nonzero(opened > 0.5)[0].tolist() == plan.strobes[5]


def test_replay_plan_refuses_a_stray_clock_or_a_bad_record():
    t, slicer, clock, _ = lane_record(stray=5e-12)
    with pytest.raises(lane.fit.FitError, match="strays"):
        replay.replay_plan(t, slicer, clock, 6.5e-9)
    t, slicer, clock, _ = lane_record()
    with pytest.raises(lane.fit.FitError, match="rising edges"):
        replay.replay_plan(t, slicer, clock, 20.5e-9)
    slicer[100] = np.nan
    with pytest.raises(lane.fit.FitError):
        replay.replay_plan(t, slicer, clock, 6.5e-9)
    with pytest.raises(lane.fit.FitError):
        replay.replay_plan(t, slicer[:-1], clock, 6.5e-9)


def test_replay_deck_holds_eight_copies_on_one_bias_block():
    t, slicer, clock, _ = lane_record(stop=8e-9)
    plan = replay.replay_plan(t[::4], slicer[::4], clock[::4], 2e-9)
    circuit, control = replay.replay_deck(1.2, plan, 45)
    lines = circuit.splitlines()
    slicers = [line for line in lines if line.startswith("xerr")]
    dacs = [line for line in lines if line.startswith("xthr")]
    assert len(slicers) == 8 and len(dacs) == 8
    irefs = [line.split()[11] for line in slicers] + [line.split()[9] for line in dacs]
    assert len(set(irefs)) == 16 and slicers[0].split()[11] == "iref13"
    assert sum(line.startswith("xbias ") for line in lines) == 1
    assert [line.split()[3] for line in lines if line.startswith("vt")] == \
        ["1.2", "0.0", "1.2", "1.2", "0.0", "1.2"]
    assert control[0] == "set num_threads=1" and control.index("rusage time") > 0
    assert control[-1].split()[:2] == ["wrdata", "replay.txt"]
    with pytest.raises(lane.fit.FitError):
        replay.replay_deck(1.2, plan, 64)


def test_replay_input_is_a_breakpoint_free_b_source_of_the_same_lines():
    points = [(0.0, 0.0), (10e-12, 0.02), (30e-12, -0.01), (50e-12, 0.03), (70e-12, 0.0)]
    value = replay.behavioural_pwl(points, -0.5)
    assert value.startswith("V = pwl(time,")
    numbers = [float(x) for x in value[len("V = pwl(time,"):-1].replace("\n+ ", " ")
               .replace(",", " ").split()]
    assert numbers[0::2] == pytest.approx([p[0] for p in points], abs=1e-18)
    assert numbers[1::2] == pytest.approx([-0.5 * p[1] for p in points], abs=1e-9)
    t, slicer, clock, _ = lane_record(stop=8e-9)
    plan = replay.replay_plan(t[::4], slicer[::4], clock[::4], 2e-9)
    lines = replay.replay_deck(1.2, plan, 45)[0].splitlines()
    assert [line.split()[:3] for line in lines if line.startswith("bin")] == \
        [["binp", "inp_src", "cm"], ["binn", "inn_src", "cm"]]
    assert not any(line.startswith(("vinp", "vinn")) for line in lines)


def test_replay_record_that_is_short_garbled_or_missing_fails(tmp_path):
    plan = replay.ReplayPlan([], FIRST_EDGE, 10, [[]] * 8, 2e-9)
    t = np.arange(0, 2e-9, 4e-12)
    data = np.column_stack([t] + [np.sin(t * 1e10 + k) for k in range(18)])
    header = "time " + " ".join(replay.COLUMNS[1:])
    np.savetxt(tmp_path / "replay.txt", data, header=header, comments="")
    assert replay.read_replay(tmp_path, plan)["gate7"] == pytest.approx(data[:, 18])
    short = dataclasses.replace(plan, stop=3e-9)
    with pytest.raises(lane.fit.FitError, match="stopped"):
        replay.read_replay(tmp_path, short)
    np.savetxt(tmp_path / "replay.txt", data[:, :-1], header=header, comments="")
    with pytest.raises(lane.fit.FitError):
        replay.read_replay(tmp_path, plan)
    (tmp_path / "replay.txt").write_text(header + "\n0 1 nan\n")
    with pytest.raises(lane.fit.FitError):
        replay.read_replay(tmp_path, plan)
    np.savetxt(tmp_path / "replay.txt", data, header="time vin", comments="")
    with pytest.raises(lane.fit.FitError, match="header"):
        replay.read_replay(tmp_path, plan)
    with pytest.raises(lane.fit.FitError):
        replay.read_replay(tmp_path / "missing", plan)
    with pytest.raises(lane.fit.FitError, match="analysis time"):
        replay.analysis_cpu(tmp_path)
    (tmp_path / "replay.log").write_text("Total analysis time (seconds) = 123.5 \n")
    assert replay.analysis_cpu(tmp_path) == 123.5


def test_a_failed_replay_leaves_the_cmos_run_and_fails_the_bench(tmp_path, monkeypatch):
    def broken(*args):
        raise lane.fit.FitError("the replay run failed")
    monkeypatch.setattr(lane, "replay_run", broken)
    monkeypatch.setattr(lane, "cmos_run", lambda rundir, corner: (1e-9, 0.01))
    replayed, cmos = lane.side_runs(tmp_path, "typ", 1.2, {}, 1e-8, 45, SLICERS, SERVICE, True)
    assert cmos == (1e-9, 0.01)
    assert "replay run failed" in lane.replay_failure(replayed)
    assert lane.side_runs(tmp_path, "typ", 1.2, {}, 1e-8, 45, None, None, False) == (None, None)


@pytest.mark.parametrize("ones, fails", [(29, True), (30, False), (75, False)])
def test_too_few_judged_ones_fail_the_bench(ones, fails):
    failure = lane.replay_failure({"judged_ones": ones})
    assert bool(failure) == fails
    if fails:
        assert "29" in failure


def test_lane_strobes_judge_the_lanes_own_strobes():
    levels = replay_levels(200)
    decide = lambda level, before: level > 0.085      # noqa: E731
    record, plan = synthetic_replay(levels, decide)
    uis = [j for j in plan.strobes[1] if FIRST_EDGE + j * lane.UI > 2e-9]
    edges = FIRST_EDGE + np.array(uis) * lane.UI
    reads = edges + 2 * lane.UI
    values = [int(decide(levels[j], levels[j - 1])) for j in uis]
    strobes, decisions, counts, fields, table = lane.lane_strobes(
        record["t"], record["vin"], record["clock"], record["gate1"], reads, values, CODE,
        SLICERS, SERVICE, settle=2e-9)
    assert np.allclose(strobes, edges + 15e-12, atol=1e-12) and decisions == values
    assert counts == {"agree": len(uis), "disagree": 0, "near": 0}
    assert fields["errslicer_threshold_mv"] == pytest.approx(80.0)
    margins = [row[1] for row in fields["errslicer_strobes"]]
    assert margins == pytest.approx([(levels[j] - 0.085) * 1e3 for j in uis], abs=1e-6)
    assert "threshold code 40" in table[0] and len(table) == 2 + len(uis)
    # decisions of the other sign all disagree
    _, _, swapped, _, _ = lane.lane_strobes(
        record["t"], record["vin"], record["clock"], record["gate1"], reads,
        [1 - value for value in values], CODE, SLICERS, SERVICE, settle=2e-9)
    assert swapped == {"agree": 0, "disagree": len(uis), "near": 0}
