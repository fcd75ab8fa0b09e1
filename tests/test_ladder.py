# ==============================================================================
# test_ladder.py: the error threshold in service, ladder plan and fit
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from viotap import model  # noqa: E402
from viotap.fit import FitError, ladder  # noqa: E402

UI = model.UI
REST = 0.08
INSTANT = -3e-12


def plan():
    return ladder.ladder_plan(REST, INSTANT)


def pwl_at(points, times):
    at, values = np.array(points).T
    return np.interp(times, at, values)


def plan_history(found):
    signs = np.where(found.levels > found.threshold, 1.0, -1.0)
    return model.history(signs, start=signs[0])


def latch_record(found, shift, weight, path, step=1e-12, undecided=None):
    """A ladder.txt of an ideal strobed latch whose threshold is shift + weight h."""
    t = np.arange(0.0, found.stop + step / 2, step)
    vin = pwl_at(found.points, t)
    clock = 0.25 * np.sin(2 * np.pi * (t - found.first_edge) / UI)
    history = plan_history(found)
    error = np.full(t.size, -0.2)
    for index, strobe in enumerate(found.strobes):
        at = found.first_edge + strobe * UI
        level = np.interp(at + INSTANT, t, vin) - found.threshold
        value = 0.2 if level > shift + weight * history[strobe] else -0.2
        if undecided == index:
            value = 0.0
        error[t >= at + 30e-12] = value
    np.savetxt(path, np.column_stack([t, vin, clock, error]), header="t vin clock error",
               comments="")


# ==============================================================================
# Plan
# ==============================================================================
def test_every_strobe_closes_a_frame_at_a_ladder_level():
    found = plan()
    steps = round((ladder.LADDER_SPAN[1] - ladder.LADDER_SPAN[0]) / ladder.LADDER_STEP) + 1
    assert found.strobes.size == 2 * steps
    for number, below in enumerate(ladder.LADDER_BELOW):
        mine = found.strobes[found.ladders == number]
        levels = np.sort(found.levels[mine] - REST)
        assert levels == pytest.approx(np.linspace(*ladder.LADDER_SPAN, steps), abs=1e-9)
        for strobe in mine:
            frame = found.levels[strobe - ladder.LADDER_FRAME + 1:strobe]
            assert np.count_nonzero(frame == -REST) == below
            assert np.all(frame[frame != -REST] == pytest.approx(REST + ladder.LADDER_ABOVE))


def test_the_input_holds_each_level_at_the_sampling_instant():
    found = plan()
    centres = found.first_edge + np.arange(found.levels.size) * UI + INSTANT
    assert pwl_at(found.points, centres) == pytest.approx(found.levels, abs=1e-9)
    assert pwl_at(found.points, centres + 0.25 * UI) == pytest.approx(found.levels, abs=1e-9)


def test_the_window_is_open_at_strobed_clock_edges_only():
    found = plan()
    edges = found.first_edge + np.arange(found.levels.size) * UI
    state = pwl_at(found.window, edges)
    assert np.flatnonzero(state > 0.5).tolist() == found.strobes.tolist()
    assert pwl_at(found.window, edges - UI / 2)[found.strobes] == pytest.approx(1.0)
    assert pwl_at(found.window, edges + UI / 2)[found.strobes] == pytest.approx(0.0)


def test_the_ladders_hold_the_input_below_for_their_shares():
    found = plan()
    history = plan_history(found)[found.strobes]
    first, second = (history[found.ladders == number] for number in (0, 1))
    assert first[-5:].mean() == pytest.approx(-0.5, abs=0.15)
    assert second[-5:].mean() == pytest.approx(0.0, abs=0.15)


def test_a_rest_threshold_that_is_not_positive_fails():
    for bad in (0.0, -0.01, float("nan")):
        with pytest.raises(FitError):
            ladder.ladder_plan(bad, INSTANT)

# ==============================================================================
# Fit
# ==============================================================================
@pytest.mark.parametrize("shift, weight", [(4e-3, -3e-3), (6e-3, 3e-3), (2.5e-3, -8e-3)])
def test_separate_finds_a_known_line(shift, weight):
    found = plan()
    history = plan_history(found)[found.strobes]
    levels = found.levels[found.strobes] - REST
    decisions = levels > shift + weight * history
    got_shift, got_weight, misfits, width = ladder.separate(levels, history, decisions)
    assert misfits == 0
    line = got_shift + got_weight * history
    assert np.all((levels > line) == decisions)
    assert got_shift == pytest.approx(shift, abs=1e-3)
    assert got_weight == pytest.approx(weight, abs=2e-3)


def test_separate_needs_both_decisions():
    found = plan()
    history = plan_history(found)[found.strobes]
    levels = found.levels[found.strobes] - REST
    for value in (True, False):
        with pytest.raises(FitError, match="bracket"):
            ladder.separate(levels, history, np.full(levels.size, value))


def test_separate_counts_a_stray_decision():
    found = plan()
    history = plan_history(found)[found.strobes]
    levels = found.levels[found.strobes] - REST
    decisions = levels > 4e-3 - 3e-3 * history
    decisions[np.argmax(levels)] = False
    assert ladder.separate(levels, history, decisions)[2] == 1


def test_separate_rejects_garbled_input():
    with pytest.raises(FitError):
        ladder.separate([0.0, 1e-3, np.nan, 3e-3], [0, 0, 0, 0], [0, 0, 1, 1])
    with pytest.raises(FitError):
        ladder.separate([0.0, 1e-3], [0, 0], [0, 1])


@pytest.mark.parametrize("shift, weight", [(4e-3, -3e-3), (5e-3, -1.5e-3)])
def test_analyse_ladder_reads_a_known_latch(tmp_path, shift, weight):
    found = plan()
    latch_record(found, shift, weight, tmp_path / "ladder.txt")
    service = ladder.analyse_ladder(tmp_path, found, INSTANT)
    assert service.misfits == 0
    assert service.shift == pytest.approx(shift, abs=1e-3)
    assert service.history == pytest.approx(weight, abs=2e-3)
    assert service.rows.shape == (found.strobes.size, 4)


def test_analyse_ladder_fails_on_an_undecided_strobe(tmp_path):
    found = plan()
    latch_record(found, 4e-3, -3e-3, tmp_path / "ladder.txt", undecided=7)
    with pytest.raises(FitError, match="not decided"):
        ladder.analyse_ladder(tmp_path, found, INSTANT)


def test_analyse_ladder_fails_where_the_line_leaves_the_ladder(tmp_path):
    found = plan()
    latch_record(found, 20e-3, 0.0, tmp_path / "ladder.txt")
    with pytest.raises(FitError):
        ladder.analyse_ladder(tmp_path, found, INSTANT)


def test_analyse_ladder_fails_on_a_short_or_missing_record(tmp_path):
    found = plan()
    with pytest.raises(FitError):
        ladder.analyse_ladder(tmp_path, found, INSTANT)
    latch_record(found, 4e-3, -3e-3, tmp_path / "ladder.txt")
    lines = (tmp_path / "ladder.txt").read_text().splitlines()
    (tmp_path / "ladder.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(FitError, match="stopped"):
        ladder.analyse_ladder(tmp_path, found, INSTANT)
    (tmp_path / "ladder.txt").write_text("t vin clock error\n1 2 x 4\n")
    with pytest.raises(FitError):
        ladder.analyse_ladder(tmp_path, found, INSTANT)
