# ==============================================================================
# test_errstrobe.py: strobed error-slicer bench, stimulus and decision count
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import errstrobe_post as post  # noqa: E402
import errstrobe_stim as stim  # noqa: E402

CASES = ROOT / "tests" / "cases"
THRESHOLD = 86e-3
STEP = 1e-12

# ==============================================================================
# Synthetic runs
# ==============================================================================
# The slicer is a comparator that decides at each strobe. pull moves its input
# toward the decision it holds, as the slave's kickback does, and offset adds
# to it.


def sweep(level=THRESHOLD, gain=2.3, code=post.TRAINED_CODES["typ"]):
    vd = np.arange(40e-3, 130.5e-3, 1e-3)
    return {"v-sweep": vd, "pre": gain * (vd - level), "vd": vd,
            "codev": np.full_like(vd, float(code))}


def run(level=THRESHOLD, offset=0.0, pull=0.0, invert=False, drop=None, table=None):
    table = table if table is not None else stim.frames()
    time = np.arange(0, stim.stop_time(table), STEP)
    (a_time, a_value), (b_time, b_value) = (np.array(points).T
                                            for points in stim.pwl_points(table))
    vd = np.interp(time, a_time, a_value) * level + np.interp(time, b_time, b_value)
    clock = np.sin(2 * np.pi * (time - 12.5e-12) / stim.UI)
    gated = np.full_like(time, -0.2)
    turn_time, turn_level, held = [0.0], [-0.16], 0
    for index, frame in enumerate(table):
        strobe = stim.strobe_time(index)
        if index != drop:
            gated[(time >= strobe + 10e-12) & (time < strobe + 60e-12)] = 0.2
        sample = float(np.interp(strobe, time, vd)) - level
        pulled = sample + offset + (pull if held else -pull)
        held = int(pulled > 0)
        turn_time += [strobe + 30e-12, strobe + 40e-12]
        turn_level += [turn_level[-1], 0.16 if held else -0.16]
    vq = np.interp(time, turn_time, turn_level)
    return {"time": time, "vd": vd, "ck": clock, "gk": gated,
            "vq": -vq if invert else vq}


def write(path, column, names):
    table = np.column_stack([column[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="")


# ==============================================================================
# Frame table and stimulus
# ==============================================================================
def test_every_test_frame_follows_its_set_up():
    table = stim.frames()
    assert len(table) == 49
    tests = [(index, frame) for index, frame in enumerate(table) if frame.kind != "set-up"]
    assert len(tests) == 24
    for index, frame in tests:
        before = table[index - 1]
        assert before.kind == "set-up"
        if frame.kind == "same":
            assert before.decision == frame.decision
        else:
            assert before.decision != frame.decision


def test_leads_pull_against_the_strobed_ui():
    for frame in stim.frames():
        if frame.kind in ("set-up", "level"):
            continue
        lead = frame.lead[0] * THRESHOLD + frame.lead[1]
        if frame.delta > 0:
            assert lead == pytest.approx(-(THRESHOLD + 60e-3))
        else:
            assert lead == pytest.approx(2 * THRESHOLD)


def test_level_frames_hold_the_strobed_level():
    column = run()
    levels = [(index, frame) for index, frame in enumerate(stim.frames())
              if frame.kind == "level"]
    assert len(levels) == 8
    for index, frame in levels:
        strobe = stim.strobe_time(index)
        frame_span = ((column["time"] > strobe - 6.5 * stim.UI)
                      & (column["time"] < strobe + 0.2 * stim.UI))
        assert np.ptp(column["vd"][frame_span]) < 1e-9
        assert column["vd"][frame_span][0] - THRESHOLD == pytest.approx(frame.delta)


def test_deck_runs_past_the_last_strobe():
    deck = (ROOT / "benches" / "errstrobe.sp").read_text()
    stops = [line.split()[2] for line in deck.splitlines() if line.strip().startswith("tran ")]
    assert len(stops) == 1
    assert float(stops[0].rstrip("n")) * 1e-9 >= stim.stop_time()


def test_stimulus_is_flat_at_the_strobes_and_at_rest():
    column = run()
    assert column["vd"][0] == pytest.approx(THRESHOLD)
    for index, frame in enumerate(stim.frames()):
        strobe = stim.strobe_time(index)
        near = (column["time"] > strobe - 25e-12) & (column["time"] < strobe + 25e-12)
        assert np.ptp(column["vd"][near]) < 1e-9
        assert column["vd"][near][0] - THRESHOLD == pytest.approx(frame.delta)


def test_deck_holds_the_written_block():
    deck = (ROOT / "benches" / "errstrobe.sp").read_text()
    assert stim.block() in deck


def test_block_needs_markers():
    with pytest.raises(ValueError):
        stim.replace_block("* no markers\n", stim.block())


# ==============================================================================
# Known answers
# ==============================================================================
def test_threshold_from_the_sweep():
    level, code = post.threshold(sweep(level=87.3e-3, code=55))
    assert level == pytest.approx(87.3e-3, abs=1e-6)
    assert code == 55


def test_clean_slicer_decides_every_case():
    result, records = post.figures(sweep(), run())
    assert result["strobes"] == 49
    assert result["threshold_mv"] == pytest.approx(86.0, abs=1e-3)
    assert result["wrong_decisions"] == 0
    assert result["wrong_decisions_1mv"] == 0
    assert [record["decided"] for record in records] == [frame.decision
                                                        for frame in stim.frames()]


def test_offset_fails_one_sign_only():
    small = post.figures(sweep(), run(offset=1.5e-3))[0]
    assert small["wrong_decisions"] == 0
    assert small["wrong_decisions_1mv"] == 3
    large = post.figures(sweep(), run(offset=-2.5e-3))[0]
    assert large["wrong_decisions"] == 3
    assert large["wrong_decisions_1mv"] == 3


def test_kickback_fails_cases_after_the_opposite_decision():
    result = post.figures(sweep(), run(pull=2.5e-3))[0]
    assert result["wrong_opposite"] == 4
    assert result["wrong_level"] == 4
    assert result["wrong_same"] == 0
    assert result["wrong_decisions"] == 4
    assert result["wrong_decisions_1mv"] == 4


def test_inverted_output_fails_every_decision():
    result = post.figures(sweep(), run(invert=True))[0]
    assert result["wrong_decisions"] + result["wrong_decisions_1mv"] == 49


def test_file_round_trip(tmp_path):
    write(tmp_path / "errstrobe_dc.txt", sweep(), post.DC_COLUMNS)
    write(tmp_path / "errstrobe.txt", run(pull=2.5e-3), post.RUN_COLUMNS)
    dc = post.load(tmp_path / "errstrobe_dc.txt", post.DC_COLUMNS)
    column = post.load(tmp_path / "errstrobe.txt", post.RUN_COLUMNS)
    assert post.figures(dc, column, corner="typ")[0]["wrong_opposite"] == 4


# ==============================================================================
# Inputs that must fail
# ==============================================================================
def test_code_of_another_corner_fails():
    with pytest.raises(post.PostError, match="trained"):
        post.figures(sweep(code=post.TRAINED_CODES["fast"]), run(), corner="typ")
    with pytest.raises(post.PostError, match="no trained"):
        post.figures(sweep(), run(), corner="hot")


def test_missing_strobe_fails():
    with pytest.raises(post.PostError, match="strobes for"):
        post.figures(sweep(), run(drop=5))


def test_threshold_off_the_stimulus_fails():
    with pytest.raises(post.PostError, match="planned"):
        post.figures(sweep(level=87e-3), run(level=86e-3))


def test_sweep_without_crossing_fails():
    with pytest.raises(post.PostError, match="crosses zero"):
        post.threshold(sweep(level=150e-3))


def test_short_run_fails():
    column = run()
    keep = column["time"] < 20e-9
    with pytest.raises(post.PostError, match="stopped"):
        post.figures(sweep(), {name: values[keep] for name, values in column.items()})


def test_missing_file_fails(tmp_path):
    with pytest.raises(post.PostError, match="missing"):
        post.load(tmp_path / "errstrobe.txt", post.RUN_COLUMNS)


def test_garbled_file_fails():
    with pytest.raises(post.PostError):
        post.load(CASES / "errstrobe_garbled.txt", post.RUN_COLUMNS)


def test_main_exits_non_zero_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["errstrobe_post.py", str(tmp_path)])
    assert post.main() == 1
    assert "=" not in capsys.readouterr().out
