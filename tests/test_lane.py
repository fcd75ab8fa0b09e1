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
    instants, history = lane.input_history(t, signal, edges, 3e-12, 0.05)
    assert instants[0] == pytest.approx(0.0125e-9) and np.allclose(np.diff(instants), ui)
    crossing = np.searchsorted(instants, 20e-9 - 3e-12)
    assert np.allclose(history[:crossing + 1], -1.0)
    later = history[crossing + 1:]
    steps = np.arange(1, later.size + 1)
    assert later == pytest.approx(1 - 2 * np.exp(-steps * ui / lane.model.ERROR_HISTORY_TAU),
                                  abs=0.02)
    flipped = lane.input_history(t, -signal, edges, 3e-12, -0.05)[1]
    assert flipped == pytest.approx(-history)
    with pytest.raises(lane.BenchError):
        lane.input_history(t, signal, edges[:1], 3e-12, 0.05)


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
