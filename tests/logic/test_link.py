# ==============================================================================
# test_link.py: bench-side decoding and figures of the logic bench
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches"))

import link  # noqa: E402
import logic  # noqa: E402
from viotap import prbs  # noqa: E402


def pack(taps, delay=0, threshold=0, si=0, sq=0, a=0, busy=0, locked=0, timeout=0):
    magnitudes = sum(abs(tap) << (5 * k) for k, tap in enumerate(taps))
    signs = sum(int(tap < 0) << k for k, tap in enumerate(taps))
    return (a | si << 16 | sq << 17 | threshold << 18 | magnitudes << 24 | signs << 49
            | delay << 54 | busy << 57 | locked << 58 | timeout << 59)


def lane_drive(code):
    """The lane bench's own table of the interpolator lines."""
    quadrant, step = divmod(code % 64, 16)
    units = [(unit < step) if quadrant in (0, 2) else (unit >= step) for unit in range(16)]
    return int(quadrant in (1, 2)), int(quadrant in (2, 3)), sum(on << i for i, on in enumerate(units))


# ==============================================================================
# Observation and drive
# ==============================================================================
def test_unpack_known_word():
    word = pack((31, -20, 5, 0, -1), delay=6, threshold=43, si=1, sq=0, a=0x00FF, busy=1)
    seen = link.unpack(word)
    assert seen.taps == (31, -20, 5, 0, -1)
    assert (seen.delay_code, seen.threshold, seen.si, seen.sq, seen.a) == (6, 43, 1, 0, 0xFF)
    assert (seen.busy, seen.locked, seen.timeout) == (1, 0, 0)


def test_unpack_refuses_garbled_words():
    with pytest.raises(link.LinkError):
        link.unpack(-1)
    with pytest.raises(link.LinkError):
        link.unpack(1 << 60)
    with pytest.raises(link.LinkError):
        link.unpack("0")


def test_every_code_of_the_lane_table_decodes():
    for code in range(64):
        assert link.drive_code(*lane_drive(code)) == code


def test_quadrant_boundary_states_keep_their_phase():
    # step 16 of a quadrant, the sign of the empty axis not yet moved
    assert link.drive_code(0, 0, 0xFFFF) == 16
    assert link.drive_code(1, 0, 0x0000) == 32
    assert link.drive_code(1, 1, 0xFFFF) == 48
    assert link.drive_code(0, 1, 0x0000) == 0


def test_codes_one_apart_move_the_right_way():
    assert link.drive_code(0, 0, 0x0007) == 3
    assert link.drive_code(1, 0, 0xFFF8) == 19
    assert link.drive_code(1, 1, 0x0007) == 35
    assert link.drive_code(0, 1, 0xFFF8) == 51


def test_illegal_drives_fail():
    with pytest.raises(link.LinkError):
        link.drive_code(0, 0, 0b0101)
    with pytest.raises(link.LinkError):
        link.drive_code(0, 0, 0xC000)      # units from the top in quadrant 0
    with pytest.raises(link.LinkError):
        link.drive_code(1, 0, 0x0003)      # units from the bottom in quadrant 1
    with pytest.raises(link.LinkError):
        link.drive_code(2, 0, 0)


def test_lines_moved_counts_changed_lines():
    assert link.lines_moved(0b0111, 0b1111) == 1
    assert link.lines_moved(0b0111, 0b1000) == 4
    assert link.lines_moved(5, 5) == 0


# ==============================================================================
# Figures
# ==============================================================================
def test_training_time_of_a_locked_run():
    assert link.training_time_us(334_200.0, 600_000.0) == pytest.approx(334.2)


def test_a_run_that_never_locks_reports_its_length():
    assert link.training_time_us(None, 600_000.0) == pytest.approx(600.0)


def test_training_time_refuses_garbled_input():
    with pytest.raises(link.LinkError):
        link.training_time_us(None, None)
    with pytest.raises(link.LinkError):
        link.training_time_us(700_000.0, 600_000.0)
    with pytest.raises(link.LinkError):
        link.training_time_us(1.0, float("nan"))


def test_phase_error_sign_and_wrap():
    assert link.phase_error_ui(3.40, 3.45) == pytest.approx(-0.05)
    assert link.phase_error_ui(3.45, 3.40) == pytest.approx(0.05)
    assert link.phase_error_ui(5.02, 3.98) == pytest.approx(0.04)
    assert link.phase_error_ui(3.98, 5.02) == pytest.approx(-0.04)


def test_word_latency_takes_the_longer_wait_in_either_order():
    assert link.word_latency_ns({"earlier": 96.0, "later": 99.2, "word": 100.8}) == \
        pytest.approx(4.8)
    assert link.word_latency_ns({"earlier": 99.2, "later": 96.0, "word": 100.8}) == \
        pytest.approx(4.8)


def test_word_latency_refuses_missing_or_late_edges():
    with pytest.raises(link.LinkError):
        link.word_latency_ns({"earlier": 96.0, "word": 100.8})
    with pytest.raises(link.LinkError):
        link.word_latency_ns({"earlier": 96.0, "later": "x", "word": 100.8})
    with pytest.raises(link.LinkError):
        link.word_latency_ns({"earlier": 96.0, "later": 100.8, "word": 100.8})


def test_loop_latency_counts_words_to_the_first_moved_code():
    codes = [5] * 10 + [6, 7, 7]
    assert link.loop_latency(codes, 4) == 6
    assert link.loop_latency([5, 5, 5, 4], 0) == 3
    assert link.loop_latency([5, 5, 5, 5, 5, 5, 6], 1) == 5


def test_loop_latency_refuses_early_moves_and_no_move():
    with pytest.raises(link.LinkError):
        link.loop_latency([5, 6, 6, 7], 2)
    with pytest.raises(link.LinkError):
        link.loop_latency([5, 5, 5, 5], 1)
    with pytest.raises(link.LinkError):
        link.loop_latency([5, 5], 2)


def test_self_sync_check_counts_a_flipped_bit_three_times():
    bits = prbs.prbs7(64 * 8)
    words = [int("".join(str(b) for b in bits[64 * w:64 * w + 64][::-1]), 2) for w in range(8)]
    assert link.self_sync_errors(words) == 0
    words[3] ^= 1 << 20
    assert link.self_sync_errors(words) == 3


def test_self_sync_check_of_inverted_data_fails_every_bit():
    bits = 1 - prbs.prbs7(64 * 4)
    words = [int("".join(str(b) for b in bits[64 * w:64 * w + 64][::-1]), 2) for w in range(4)]
    assert link.self_sync_errors(words) == 64 * 4 - 7
    with pytest.raises(link.LinkError):
        link.self_sync_errors([])


def test_best_codes_of_the_long_fibre():
    slice_link = link.Link("long", 0.0)
    wide = link.best_codes(slice_link.slice.table, 8e-3)
    narrow = link.best_codes(slice_link.slice.table, 0.0)
    assert len(narrow) == 1 and narrow[0] in wide
    assert 0 not in wide


def test_threshold_bias_lowers_the_model_threshold_view():
    slice_link = link.Link("long", 0.0, threshold_bias=(0, 12, 0, 0, 0, 0, 0, 0))
    plain = link.unpack(pack((31, 0, 0, 0, 0), delay=0, threshold=20))
    biased = link.unpack(pack((31, 0, 0, 0, 0), delay=1, threshold=60))
    assert slice_link.controls(plain).threshold == 20
    assert slice_link.controls(biased).threshold == 63
    with pytest.raises(link.LinkError):
        link.Link("long", 0.0, threshold_bias=(0, -1, 0, 0, 0, 0, 0, 0))


def observe(si, sq, a):
    return link.unpack(pack((31, 0, 0, 0, 0), threshold=20, si=si, sq=sq, a=a))


def test_link_carries_interpolator_turns():
    slice_link = link.Link("long", 0.0)
    start = slice_link.slice.start_phase_ui
    for lines in ((0, 1, 0xC000), (0, 1, 0x8000), (0, 1, 0x0000), (0, 0, 0x0000),
                  (0, 0, 0x0001)):
        slice_link.step(observe(*lines))
    assert slice_link.slice.start_phase_ui == start + 1.0
    for lines in ((0, 0, 0x0000), (0, 1, 0x0000), (0, 1, 0x8000)):
        slice_link.step(observe(*lines))
    assert slice_link.slice.start_phase_ui == start
    assert slice_link.wide_moves == 0


def test_link_counts_wide_moves():
    slice_link = link.Link("long", 0.0)
    for code in (62, 63, 0, 2):
        slice_link.step(observe(*lane_drive(code)))
    # 63 to 0 in the lane table moves sq and one unit, 0 to 2 moves two codes
    assert slice_link.wide_moves == 2


# ==============================================================================
# Bench summary
# ==============================================================================
RESULTS = """<testsuites><testsuite name="all">
<testcase name="reset_outputs_known"/>
<testcase name="long_fibre_plus_100ppm"><failure message="no lock"/></testcase>
<testcase name="deep_channel_times_out"/>
</testsuite></testsuites>"""


def test_parse_results_counts_failures(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    run, failed = logic.parse_results(path)
    assert run == ["reset_outputs_known", "long_fibre_plus_100ppm", "deep_channel_times_out"]
    assert failed == ["long_fibre_plus_100ppm"]


def test_parse_results_refuses_missing_or_garbled_files(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.parse_results(tmp_path / "none.xml")
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite>")
    with pytest.raises(logic.BenchError):
        logic.parse_results(path)
    path.write_text("<testsuites/>")
    with pytest.raises(logic.BenchError):
        logic.parse_results(path)


def test_summary_counts_missing_cases_and_figures_against_the_logic():
    lines = logic.summary(["a", "b"], ["b"], {}, expected=9)
    assert "failures = 8" in lines
    assert "cases = 2" in lines
    assert f"reset_unknown = {logic.OUTPUT_BITS}" in lines
    assert "deep_timeout = 0" in lines


def test_summary_prints_training_times():
    figures = {"reset_unknown": 0, "deep_timeout": 1, "train_long_plus_us": 334.2,
               "train_deep_us": 600.0}
    lines = logic.summary(["a"], [], figures, expected=1)
    assert lines[:4] == ["failures = 0", "cases = 1", "reset_unknown = 0", "deep_timeout = 1"]
    assert "train_long_plus_us = 334.2" in lines
    assert "train_deep_us = 600.0" in lines


def test_summary_prints_the_noise_it_ran_with():
    figures = {"noise_seed": 1.0, "noise_rms_mv": 4.85, "jitter_rms_ps": 1.0}
    lines = logic.summary(["a"], [], figures, expected=1)
    assert {"noise_seed = 1", "noise_rms_mv = 4.85", "jitter_rms_ps = 1"} <= set(lines)


def test_link_slices_carry_the_noise_seed():
    slice_link = link.Link("long", 0.0, noise_seed=7)
    assert slice_link.slice.noise_seed == 7
    slice_link.connect("short", seed=9)
    assert slice_link.slice.noise_seed == 7
    assert link.Link("long", 0.0).slice.noise_seed == link.NOISE_SEED
    with pytest.raises(ValueError):
        link.Link("long", 0.0, noise_seed=-1)


def test_garbled_figure_lines_fail(tmp_path):
    path = tmp_path / "figures.jsonl"
    path.write_text('{"name": "deep_timeout", "value": 1}\n{"name": "x"\n')
    with pytest.raises(logic.BenchError):
        logic.read_figures(path)
    path.write_text('{"name": "deep_timeout", "value": 1}\n')
    assert logic.read_figures(path) == {"deep_timeout": 1.0}
    assert np.isclose(logic.read_figures(tmp_path / "missing.jsonl").get("x", 0.0), 0.0)
