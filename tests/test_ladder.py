# ==============================================================================
# test_ladder.py: the error threshold in service, ladder plan and fit
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import errstrobe_stim  # noqa: E402
from viotap import model  # noqa: E402
from viotap.fit import FitError, ladder  # noqa: E402

UI = model.UI
REST = 0.08
INSTANT = -3e-12
LINEAR = 0.085
LSB = 1.8e-3


def plan(ladders=ladder.LADDERS):
    return ladder.ladder_plan(REST, INSTANT, LINEAR, LSB, ladders)


def pwl_at(points, times):
    at, values = np.array(points).T
    return np.interp(times, at, values)


def plan_history(found):
    splits = model.split(found.levels - found.threshold, LINEAR)
    return model.history(splits, start=float(splits[0]))[found.strobes]


def plan_steps(found):
    return found.levels[found.strobes] - found.levels[found.strobes - 1]


def plan_levels(found):
    return found.levels[found.strobes] - found.threshold


def centred_plan(shift, weight, step_weight, half_span=1.5e-3):
    """The module's ladder frames with spans centred on a known plane's crossings."""
    found = plan()
    history, steps = plan_history(found), plan_steps(found)
    ladders = []
    for number, (leads, _, _) in enumerate(ladder.LADDERS):
        mine = found.ladders == number
        centre = shift + weight * history[mine].mean() + step_weight * steps[mine].mean()
        ladders.append((leads, round(centre / ladder.LADDER_STEP) * ladder.LADDER_STEP + 0.1e-3,
                        half_span))
    return plan(tuple(ladders))


def plane_decisions(found, shift, weight, step_weight):
    line = shift + weight * plan_history(found) + step_weight * plan_steps(found)
    return plan_levels(found) > line


def latch_record(found, decisions, path, step=1e-12, undecided=None):
    """A ladder.txt of a latch that takes the given decision at each strobe."""
    t = np.arange(0.0, found.stop + step / 2, step)
    vin = pwl_at(found.points, t)
    clock = 0.25 * np.sin(2 * np.pi * (t - found.first_edge) / UI)
    error = np.full(t.size, -0.2)
    for index, strobe in enumerate(found.strobes):
        at = found.first_edge + strobe * UI
        value = 0.2 if decisions[index] else -0.2
        if undecided == index:
            value = 0.0
        error[t >= at + 30e-12] = value
    np.savetxt(path, np.column_stack([t, vin, clock, error]), header="t vin clock error",
               comments="")

# ==============================================================================
# Plan
# ==============================================================================


def test_every_ladder_strobe_closes_its_frame_at_a_ladder_level():
    found = plan()
    for number, (leads, centre, half_span) in enumerate(ladder.LADDERS):
        mine = found.strobes[found.ladders == number]
        count = round(2 * half_span / ladder.LADDER_STEP) + 1
        levels = np.sort(found.levels[mine] - REST)
        assert levels == pytest.approx(np.linspace(centre - half_span, centre + half_span,
                                                   count), abs=1e-9)
        wanted = [a * REST + b for a, b in leads]
        for strobe in mine:
            assert found.levels[strobe - ladder.LADDER_FRAME + 1:strobe] == pytest.approx(
                wanted, abs=1e-12)
    assert ladder.LADDER_STEP <= 0.25e-3
    assert len(ladder.LADDERS) >= 4


def test_held_back_frames_are_the_strobed_bench_frames():
    found = plan()
    held = found.ladders == ladder.HELD_BACK
    frames = errstrobe_stim.frames()
    assert np.count_nonzero(held) == len(frames)
    assert [kind for kind, hold in zip(found.kinds, held) if hold] == [f.kind for f in frames]
    for strobe, frame in zip(found.strobes[held], frames):
        assert found.levels[strobe] - REST == pytest.approx(frame.delta, abs=1e-12)
        a, b = frame.lead
        assert found.levels[strobe - 7:strobe] == pytest.approx([a * REST + b] * 7, abs=1e-12)
    kinds = {kind for kind, hold in zip(found.kinds, held) if hold}
    assert {"set-up", "level", "opposite", "same"} <= kinds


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


def test_the_ladders_spread_h_and_d():
    found = plan()
    history, steps = plan_history(found), plan_steps(found)
    means = np.array([[history[found.ladders == n].mean(), steps[found.ladders == n].mean()]
                      for n in range(len(ladder.LADDERS))])
    assert np.ptp(means[:, 0]) > 0.6
    assert means[:, 1].max() > 1.8 * REST
    assert means[:, 1].min() < -0.8 * REST
    assert means[0, 0] < -0.65


def test_h_holds_still_along_every_ladder():
    found = plan()
    history = plan_history(found)
    for number in range(len(ladder.LADDERS)):
        assert np.ptp(history[found.ladders == number]) < 0.02


def test_ladder_levels_run_from_both_ends_to_the_centre():
    levels = ladder.ladder_levels(2e-3, 1e-3)
    assert sorted(levels) == pytest.approx(np.linspace(1e-3, 3e-3, 9))
    distance = np.abs(levels - 2e-3)
    assert np.all(np.diff(distance) <= 1e-12)
    assert levels[-1] == pytest.approx(2e-3)


@pytest.mark.parametrize("threshold, linear, lsb", [
    (0.0, LINEAR, LSB), (-0.01, LINEAR, LSB), (float("nan"), LINEAR, LSB),
    (REST, 0.0, LSB), (REST, float("nan"), LSB), (REST, LINEAR, -1e-3)])
def test_a_plan_without_positive_figures_fails(threshold, linear, lsb):
    with pytest.raises(FitError):
        ladder.ladder_plan(threshold, INSTANT, linear, lsb)

# ==============================================================================
# Solve
# ==============================================================================


def solved_columns(found):
    keep = found.ladders != ladder.HELD_BACK
    return (plan_levels(found)[keep], plan_history(found)[keep], plan_steps(found)[keep],
            found.ladders[keep])


@pytest.mark.parametrize("shift, weight, step_weight", [
    (-0.25e-3, 0.0, -0.02), (1.0e-3, -0.5e-3, -0.015), (0.5e-3, -2.5e-3, -0.03),
    (-0.4e-3, -7e-3, 0.01)])
def test_solve_returns_a_known_plane(shift, weight, step_weight):
    found = centred_plan(shift, weight, step_weight)
    levels, history, steps, numbers = solved_columns(found)
    decisions = levels > shift + weight * history + step_weight * steps
    got_shift, got_weight, got_step, residual, misfits, crossings = ladder.solve(
        levels, history, steps, decisions, numbers)
    assert misfits == 0
    assert got_shift == pytest.approx(shift, abs=0.25e-3)
    assert got_weight == pytest.approx(weight, abs=0.25e-3)
    assert got_step * 2 * REST == pytest.approx(step_weight * 2 * REST, abs=0.25e-3)
    assert residual < ladder.LADDER_STEP
    assert crossings.shape == (len(ladder.LADDERS), 3)


def test_solve_needs_both_decisions_in_every_ladder():
    found = centred_plan(0.0, -2.5e-3, -0.02)
    levels, history, steps, numbers = solved_columns(found)
    decisions = levels > -2.5e-3 * history - 0.02 * steps
    for value in (True, False):
        changed = decisions.copy()
        changed[numbers == 2] = value
        with pytest.raises(FitError, match="bracket"):
            ladder.solve(levels, history, steps, changed, numbers)


def test_solve_counts_a_stray_decision():
    found = centred_plan(0.0, -2.5e-3, -0.02)
    levels, history, steps, numbers = solved_columns(found)
    decisions = levels > -2.5e-3 * history - 0.02 * steps
    mine = np.flatnonzero(numbers == 1)
    decisions[mine[np.argmax(levels[mine])]] = False
    assert ladder.solve(levels, history, steps, decisions, numbers)[4] == 1


def test_solve_rejects_garbled_input():
    found = centred_plan(0.0, -2.5e-3, -0.02)
    levels, history, steps, numbers = solved_columns(found)
    decisions = levels > -2.5e-3 * history - 0.02 * steps
    for column in (levels, history, steps):
        bad = column.copy()
        bad[5] = np.nan
        arguments = [bad if other is column else other for other in (levels, history, steps)]
        with pytest.raises(FitError):
            ladder.solve(*arguments, decisions, numbers)
    with pytest.raises(FitError):
        ladder.solve(levels[:-1], history, steps, decisions, numbers)
    three = numbers < 3
    with pytest.raises(FitError, match="3 ladders"):
        ladder.solve(levels[three], history[three], steps[three], decisions[three],
                     numbers[three])
    with pytest.raises(FitError, match="spread"):
        ladder.solve(levels, np.zeros_like(history), np.zeros_like(steps), decisions, numbers)


def test_held_back_check_counts_only_misses_beyond_half_an_lsb():
    levels = np.array([1.0e-3, -1.0e-3, 0.3e-3, 2.0e-3])
    zeros = np.zeros(4)
    misses, worst, margins = ladder.held_back_check(levels, zeros, zeros,
                                                    [True, False, False, True], 0.0, 0.0,
                                                    0.0, LSB)
    assert (misses, worst) == (0, pytest.approx(0.3e-3 / LSB))
    for wrong in ([False, False, False, True], [True, True, False, True]):
        misses, worst, _ = ladder.held_back_check(levels, zeros, zeros, wrong, 0.0, 0.0,
                                                  0.0, LSB)
        assert misses == 1
        assert worst == pytest.approx(1.0e-3 / LSB)
    # two misses of unequal size, in both orders
    for order in ([0, 3], [3, 0]):
        decisions = np.array([True, False, False, True])
        decisions[order] = False
        misses, worst, _ = ladder.held_back_check(levels, zeros, zeros, decisions, 0.0, 0.0,
                                                  0.0, LSB)
        assert (misses, worst) == (2, pytest.approx(2.0e-3 / LSB))
    # the threshold in service moves with h and d, sign for sign
    misses, _, margins = ladder.held_back_check(levels, np.full(4, -0.5), np.full(4, 0.1),
                                                [True, False, False, True], 0.0, -2e-3,
                                                -0.01, LSB)
    assert margins == pytest.approx(levels - 1e-3 + 1e-3)

# ==============================================================================
# Run record
# ==============================================================================


@pytest.mark.parametrize("shift, weight, step_weight",
                         [(-0.25e-3, 0.0, -0.02), (0.5e-3, -2.5e-3, -0.025)])
def test_analyse_ladder_reads_a_known_latch(tmp_path, shift, weight, step_weight):
    found = centred_plan(shift, weight, step_weight)
    latch_record(found, plane_decisions(found, shift, weight, step_weight),
                 tmp_path / "ladder.txt")
    service = ladder.analyse_ladder(tmp_path, found, INSTANT)
    assert (service.misfits, service.misses, service.worst) == (0, 0, 0.0)
    assert service.shift == pytest.approx(shift, abs=0.25e-3)
    assert service.history == pytest.approx(weight, abs=0.25e-3)
    assert service.step * 2 * REST == pytest.approx(step_weight * 2 * REST, abs=0.25e-3)
    assert service.linear == LINEAR
    assert service.residual < ladder.LADDER_STEP
    assert service.rows.shape == (found.strobes.size, 6)


def test_a_held_back_frame_decided_against_the_plane_fails(tmp_path):
    shift, weight, step_weight = 0.0, -2.5e-3, -0.02
    found = centred_plan(shift, weight, step_weight)
    decisions = plane_decisions(found, shift, weight, step_weight)
    line = shift + weight * plan_history(found) + step_weight * plan_steps(found)
    margins = plan_levels(found) - line
    held = np.flatnonzero((found.ladders == ladder.HELD_BACK)
                          & (np.abs(margins) > LSB / 2) & (np.abs(margins) < 5e-3))
    decisions[held[0]] = not decisions[held[0]]
    latch_record(found, decisions, tmp_path / "ladder.txt")
    with pytest.raises(FitError, match="held-back"):
        ladder.analyse_ladder(tmp_path, found, INSTANT)


def test_a_held_back_threshold_apart_from_the_ladders_fails(tmp_path):
    found = centred_plan(0.0, -2.5e-3, -0.02)
    decisions = plane_decisions(found, 0.0, -2.5e-3, -0.02)
    held = found.ladders == ladder.HELD_BACK
    decisions[held] = plane_decisions(found, 2.5e-3, -2.5e-3, -0.02)[held]
    latch_record(found, decisions, tmp_path / "ladder.txt")
    with pytest.raises(FitError, match="held-back"):
        ladder.analyse_ladder(tmp_path, found, INSTANT)


def test_analyse_ladder_fails_without_held_back_frames(tmp_path):
    found = centred_plan(0.0, -2.5e-3, -0.02)
    latch_record(found, plane_decisions(found, 0.0, -2.5e-3, -0.02), tmp_path / "ladder.txt")
    found.ladders = np.where(found.ladders == ladder.HELD_BACK, 4, found.ladders)
    with pytest.raises(FitError, match="no held-back"):
        ladder.analyse_ladder(tmp_path, found, INSTANT)


def test_analyse_ladder_fails_on_an_inverted_latch(tmp_path):
    found = centred_plan(0.0, -2.5e-3, -0.02)
    latch_record(found, ~plane_decisions(found, 0.0, -2.5e-3, -0.02), tmp_path / "ladder.txt")
    with pytest.raises(FitError):
        ladder.analyse_ladder(tmp_path, found, INSTANT)


def test_analyse_ladder_fails_on_an_undecided_strobe(tmp_path):
    found = centred_plan(0.0, -2.5e-3, -0.02)
    decisions = plane_decisions(found, 0.0, -2.5e-3, -0.02)
    latch_record(found, decisions, tmp_path / "ladder.txt", undecided=7)
    with pytest.raises(FitError, match="not decided"):
        ladder.analyse_ladder(tmp_path, found, INSTANT)


def test_analyse_ladder_fails_where_a_ladder_misses_its_crossing(tmp_path):
    found = plan()
    latch_record(found, plane_decisions(found, 20e-3, 0.0, 0.0), tmp_path / "ladder.txt")
    with pytest.raises(FitError, match="bracket"):
        ladder.analyse_ladder(tmp_path, found, INSTANT)


def test_analyse_ladder_fails_on_scattered_decisions(tmp_path):
    found = centred_plan(0.0, -2.5e-3, -0.02)
    decisions = plane_decisions(found, 0.0, -2.5e-3, -0.02)
    for number in (0, 3):
        mine = np.flatnonzero(found.ladders == number)
        decisions[mine[np.argmax(plan_levels(found)[mine])]] = False
    latch_record(found, decisions, tmp_path / "ladder.txt")
    with pytest.raises(FitError, match="2 ladder strobes"):
        ladder.analyse_ladder(tmp_path, found, INSTANT)


def test_analyse_ladder_fails_on_a_short_or_missing_record(tmp_path):
    found = centred_plan(0.0, -2.5e-3, -0.02)
    with pytest.raises(FitError):
        ladder.analyse_ladder(tmp_path, found, INSTANT)
    latch_record(found, plane_decisions(found, 0.0, -2.5e-3, -0.02), tmp_path / "ladder.txt")
    lines = (tmp_path / "ladder.txt").read_text().splitlines()
    (tmp_path / "ladder.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(FitError, match="stopped"):
        ladder.analyse_ladder(tmp_path, found, INSTANT)
    (tmp_path / "ladder.txt").write_text("t vin clock error\n1 2 x 4\n")
    with pytest.raises(FitError):
        ladder.analyse_ladder(tmp_path, found, INSTANT)


def test_service_plan_takes_the_slicer_fit():
    class Slicers:
        error_offset = -1e-3
        threshold_lsb = LSB
        error_instant = INSTANT
        linear = LINEAR

    found = ladder.service_plan(Slicers)
    assert found.threshold == pytest.approx(-1e-3 + ladder.LADDER_CODE * LSB)
    assert (found.linear, found.lsb) == (LINEAR, LSB)
