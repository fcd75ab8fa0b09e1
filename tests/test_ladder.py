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


def plan_steps(found):
    return found.levels[found.strobes] - found.levels[found.strobes - 1]


def latch_record(found, shift, weight, path, step=1e-12, undecided=None, step_weight=0.0):
    """A ladder.txt of an ideal strobed latch whose threshold is shift +
    weight h + step_weight d."""
    t = np.arange(0.0, found.stop + step / 2, step)
    vin = pwl_at(found.points, t)
    clock = 0.25 * np.sin(2 * np.pi * (t - found.first_edge) / UI)
    history = plan_history(found)
    steps = plan_steps(found)
    error = np.full(t.size, -0.2)
    for index, strobe in enumerate(found.strobes):
        at = found.first_edge + strobe * UI
        level = np.interp(at + INSTANT, t, vin) - found.threshold
        line = shift + weight * history[strobe] + step_weight * steps[index]
        value = 0.2 if level > line else -0.2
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
    total = 0
    for number, (below, after_cursor, span) in enumerate(ladder.LADDERS):
        steps = round((span[1] - span[0]) / ladder.LADDER_STEP) + 1
        total += steps
        mine = found.strobes[found.ladders == number]
        levels = np.sort(found.levels[mine] - REST)
        assert levels == pytest.approx(np.linspace(*span, steps), abs=1e-9)
        for strobe in mine:
            frame = found.levels[strobe - ladder.LADDER_FRAME + 1:strobe]
            assert np.count_nonzero(frame == -REST) == below
            assert np.all(frame[frame != -REST] == pytest.approx(REST + ladder.LADDER_ABOVE))
            assert (frame[-1] == -REST) == after_cursor
    assert found.strobes.size == total
    assert [after for _, after, _ in ladder.LADDERS].count(True) == 1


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
    first, second, third = (history[found.ladders == number] for number in (0, 1, 2))
    assert first[-5:].mean() == pytest.approx(-0.5, abs=0.15)
    assert second[-5:].mean() == pytest.approx(0.0, abs=0.15)
    assert third[-5:].mean() == pytest.approx(0.0, abs=0.15)
    steps = plan_steps(found)
    assert np.all(np.abs(steps[found.ladders < 2]) < 10e-3)
    assert np.all(steps[found.ladders == 2] > 2 * REST - 10e-3)


def test_a_rest_threshold_that_is_not_positive_fails():
    for bad in (0.0, -0.01, float("nan")):
        with pytest.raises(FitError):
            ladder.ladder_plan(bad, INSTANT)

# ==============================================================================
# Fit
# ==============================================================================
def plan_columns(found):
    return (found.levels[found.strobes] - REST, plan_history(found)[found.strobes],
            plan_steps(found))


@pytest.mark.parametrize("shift, weight, step_weight", [
    (4e-3, -3e-3, -0.025), (6e-3, 3e-3, 0.0), (2.5e-3, -8e-3, 0.01)])
def test_separate_finds_a_known_line(shift, weight, step_weight):
    found = plan()
    levels, history, steps = plan_columns(found)
    decisions = levels > shift + weight * history + step_weight * steps
    got_shift, got_weight, got_step, misfits, width = ladder.separate(levels, history, steps,
                                                                      decisions)
    assert misfits == 0
    line = got_shift + got_weight * history + got_step * steps
    assert np.all((levels > line) == decisions)
    assert got_shift == pytest.approx(shift, abs=1e-3)
    assert got_weight == pytest.approx(weight, abs=2e-3)
    assert got_step == pytest.approx(step_weight, abs=0.006)


def test_separate_needs_both_decisions():
    found = plan()
    levels, history, steps = plan_columns(found)
    for value in (True, False):
        with pytest.raises(FitError, match="bracket"):
            ladder.separate(levels, history, steps, np.full(levels.size, value))


def test_separate_counts_a_stray_decision():
    found = plan()
    levels, history, steps = plan_columns(found)
    decisions = levels > 4e-3 - 3e-3 * history - 0.02 * steps
    decisions[np.argmax(levels)] = False
    assert ladder.separate(levels, history, steps, decisions)[3] == 1


def test_separate_rejects_garbled_input():
    with pytest.raises(FitError):
        ladder.separate([0.0, 1e-3, np.nan, 3e-3], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 1, 1])
    with pytest.raises(FitError):
        ladder.separate([0.0, 1e-3, 2e-3, 3e-3], [0, 0, 0, 0], [0, np.nan, 0, 0], [0, 0, 1, 1])
    with pytest.raises(FitError):
        ladder.separate([0.0, 1e-3], [0, 0], [0, 0], [0, 1])
    with pytest.raises(FitError):
        ladder.separate([0.0, 1e-3, 2e-3, 3e-3], [0, 0, 0, 0], [0, 0, 0], [0, 0, 1, 1])


@pytest.mark.parametrize("shift, weight, step_weight",
                         [(4e-3, -3e-3, -0.025), (5e-3, -1.5e-3, 0.0), (5e-3, 0.0, 0.015)])
def test_analyse_ladder_reads_a_known_latch(tmp_path, shift, weight, step_weight):
    found = plan()
    latch_record(found, shift, weight, tmp_path / "ladder.txt", step_weight=step_weight)
    service = ladder.analyse_ladder(tmp_path, found, INSTANT)
    assert service.misfits == 0
    assert service.shift == pytest.approx(shift, abs=1e-3)
    assert service.history == pytest.approx(weight, abs=2e-3)
    assert service.step == pytest.approx(step_weight, abs=0.006)
    assert service.rows.shape == (found.strobes.size, 5)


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
