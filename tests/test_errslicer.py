# ==============================================================================
# test_errslicer.py: error-slicer threshold and LSB measurement
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import errslicer_post as post  # noqa: E402

CASES = ROOT / "tests" / "cases"

# ==============================================================================
# Synthetic run
# ==============================================================================
# The stimulus of benches/errslicer.sp: 1 ns holds, 8 ns ramps over 24 mV, the
# code changing at 27 ns. The slicer is a comparator with hysteresis that
# decides at each rising clock and turns 30 ps later.
HALF = 12e-3
HOLD = 1e-9
RAMP = 8e-9
CODE_TIME = 3 * HOLD + 3 * RAMP
START = CODE_TIME + 0.5e-9
STOP = START + 3 * HOLD + 3 * RAMP + 0.5e-9
CLOCK = 100e-12


def stimulus(center):
    knots = [(0, -HALF), (HOLD, -HALF), (HOLD + RAMP, HALF), (2 * HOLD + RAMP, HALF),
             (2 * HOLD + 2 * RAMP, -HALF), (3 * HOLD + 2 * RAMP, -HALF),
             (3 * HOLD + 3 * RAMP, HALF), (CODE_TIME + 50e-12, center - HALF)]
    for offset, level in ((HOLD, -HALF), (HOLD + RAMP, HALF), (2 * HOLD + RAMP, HALF),
                          (2 * HOLD + 2 * RAMP, -HALF), (3 * HOLD + 2 * RAMP, -HALF),
                          (3 * HOLD + 3 * RAMP, HALF)):
        knots.append((START + offset, center + level))
    return np.array(knots).T


def synthetic(first, second, hysteresis, center=58e-3, invert=False, code_steps=True,
              second_hysteresis=None):
    time = np.arange(0, STOP, 1e-12)
    knot_time, knot_level = stimulus(center)
    emf = np.interp(time, knot_time, knot_level)
    clock = np.sin(2 * np.pi * time / CLOCK)
    edges = np.arange(0, STOP, CLOCK)
    state, turn_time, turn_level = -1.0, [0.0], [-1.0]
    for edge in edges:
        level = first if edge < CODE_TIME else second
        spread = hysteresis if edge < CODE_TIME or second_hysteresis is None \
            else second_hysteresis
        value = np.interp(edge, time, emf)
        new = state
        if value > level + spread / 2:
            new = 1.0
        elif value < level - spread / 2:
            new = -1.0
        if new != state:
            turn_time += [edge + 25e-12, edge + 35e-12]
            turn_level += [state, new]
            state = new
    turn_time.append(STOP)
    turn_level.append(state)
    vq = 0.16 * np.interp(time, turn_time, turn_level)
    code = np.where(time < CODE_TIME, 0.0, 1.2) if code_steps else np.zeros_like(time)
    return {"time": time, "vd": emf, "emf": emf, "ck": clock,
            "vq": -vq if invert else vq, "code": code}


def write(folder, column):
    names = list(post.COLUMNS)
    table = np.column_stack([column[name] for name in names])
    np.savetxt(folder / "errslicer.txt", table, header=" ".join(names), comments="")


# ==============================================================================
# Known answers
# ==============================================================================
def test_known_threshold_and_lsb():
    result = post.figures(synthetic(0.9e-3, 58.5e-3, 10e-3))
    assert result["threshold0_mv"] == pytest.approx(0.9, abs=0.3)
    assert result["threshold32_mv"] == pytest.approx(58.5, abs=0.3)
    assert result["lsb_mv"] == pytest.approx(1.8, abs=0.02)
    assert result["threshold0_lsb"] == pytest.approx(0.5, abs=0.17)
    assert result["hysteresis0_mv"] == pytest.approx(10.0, abs=0.6)
    assert result["hysteresis32_mv"] == pytest.approx(10.0, abs=0.6)


def test_hysteresis_in_lsb_takes_the_worse_code():
    result = post.figures(synthetic(0.9e-3, 58.5e-3, 3e-3, second_hysteresis=6e-3))
    assert result["hysteresis0_mv"] == pytest.approx(3.0, abs=0.6)
    assert result["hysteresis32_mv"] == pytest.approx(6.0, abs=0.6)
    assert result["hysteresis_lsb"] == pytest.approx(6.0 / 1.8, abs=0.35)
    swapped = post.figures(synthetic(0.9e-3, 58.5e-3, 6e-3, second_hysteresis=3e-3))
    assert swapped["hysteresis_lsb"] == pytest.approx(6.0 / 1.8, abs=0.35)


def test_offset_is_a_magnitude():
    result = post.figures(synthetic(-0.9e-3, 58.5e-3, 10e-3))
    assert result["offset_mv"] == pytest.approx(0.9, abs=0.3)
    assert result["threshold0_mv"] < 0


def test_negative_threshold_keeps_its_sign():
    result = post.figures(synthetic(-0.9e-3, 58.5e-3, 10e-3))
    assert result["threshold0_mv"] == pytest.approx(-0.9, abs=0.3)
    assert result["lsb_mv"] == pytest.approx(59.4 / 32, abs=0.02)
    assert result["threshold0_lsb"] == pytest.approx(0.9 / (59.4 / 32), abs=0.17)


def test_hysteresis_does_not_move_the_threshold():
    narrow = post.figures(synthetic(2e-3, 58e-3, 2e-3))
    wide = post.figures(synthetic(2e-3, 58e-3, 16e-3))
    assert wide["hysteresis0_mv"] > narrow["hysteresis0_mv"] + 12
    assert wide["threshold0_mv"] == pytest.approx(narrow["threshold0_mv"], abs=0.3)


def test_file_round_trip(tmp_path):
    write(tmp_path, synthetic(0.9e-3, 58.5e-3, 10e-3))
    result = post.figures(post.load(tmp_path / "errslicer.txt"))
    assert result["threshold0_mv"] == pytest.approx(0.9, abs=0.3)


# ==============================================================================
# Inputs that must fail
# ==============================================================================
def test_inverted_decision_fails():
    with pytest.raises(post.PostError):
        post.figures(synthetic(0.9e-3, 58.5e-3, 10e-3, invert=True))


def test_threshold_falling_with_code_fails():
    with pytest.raises(post.PostError, match="falls"):
        post.figures(synthetic(0.9e-3, -58.5e-3, 10e-3, center=-58e-3))


def test_threshold_outside_the_span_fails():
    with pytest.raises(post.PostError, match="outside the span"):
        post.figures(synthetic(25e-3, 58.5e-3, 10e-3))


def test_code_that_never_changes_fails():
    with pytest.raises(post.PostError, match="never changes"):
        post.figures(synthetic(0.9e-3, 58.5e-3, 10e-3, code_steps=False))


def test_missing_file_fails(tmp_path):
    with pytest.raises(post.PostError, match="missing"):
        post.load(tmp_path / "errslicer.txt")


def test_garbled_file_fails():
    with pytest.raises(post.PostError):
        post.load(CASES / "errslicer_garbled.txt")


def test_main_exits_non_zero_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["errslicer_post.py", str(tmp_path)])
    assert post.main() == 1
    assert "=" not in capsys.readouterr().out
