# ==============================================================================
# test_window_bench.py: window timing and device bias of the window bench
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import window_post  # noqa: E402


def clock_and_window(delay, width, t):
    clock = np.sin(2 * np.pi * 10e9 * (t - 12.5e-12))
    window = np.full_like(t, -0.2)
    for rise in np.arange(3.2e-9, t[-1] - 200e-12, 800e-12) + 12.5e-12 + delay:
        corners = rise + np.array([-5e-12, 5e-12, width - 5e-12, width + 5e-12])
        window = np.maximum(window, np.interp(t, corners, [-0.2, 0.2, 0.2, -0.2],
                                              left=-0.2, right=-0.2))
    return clock, window


def test_window_timing_of_a_known_window():
    t = np.arange(0, 9e-9, 0.5e-12)
    clock, window = clock_and_window(30e-12, 95e-12, t)
    found = window_post.window_timing(t, clock, window)
    assert len(found) == 7
    assert found[:, 1] == pytest.approx(30e-12, abs=0.2e-12)
    assert found[:, 2] == pytest.approx(95e-12, abs=0.2e-12)
    assert np.diff(found[:, 0]) == pytest.approx(800e-12, abs=0.2e-12)


def test_window_timing_sees_an_inverted_window():
    t = np.arange(0, 9e-9, 0.5e-12)
    clock, window = clock_and_window(30e-12, 95e-12, t)
    found = window_post.window_timing(t, clock, -window)
    assert found[:, 2] == pytest.approx(705e-12, abs=0.5e-12)


def test_window_timing_needs_whole_windows():
    t = np.arange(0, 9e-9, 0.5e-12)
    clock, _ = clock_and_window(30e-12, 95e-12, t)
    with pytest.raises(window_post.WindowError):
        window_post.window_timing(t, clock, np.full_like(t, -0.2))


@pytest.mark.parametrize("peaks", [(0.12, 0.25), (0.25, 0.12)])
def test_device_extremes_keep_each_device_apart(peaks):
    t = np.linspace(0, 10e-9, 101)
    column = {"time": t}
    for name, peak, at in (("xqa", peaks[0], 40), ("xqb", peaks[1], 70)):
        vbc = np.full_like(t, -0.3)
        vbc[at] = peak
        column[name + "_vbc"] = vbc
        column[name + "_vbe"] = np.full_like(t, 0.85)
    rows = {row[0]: row[1:] for row in window_post.device_extremes(column)}
    assert rows["xqa"] == pytest.approx((peaks[0], t[40], 0.85 - peaks[0], t[40]))
    assert rows["xqb"] == pytest.approx((peaks[1], t[70], 0.85 - peaks[1], t[70]))


def test_device_extremes_skip_the_start():
    t = np.linspace(0, 10e-9, 101)
    vbc = np.full_like(t, -0.3)
    vbc[5] = 0.5
    vbc[60] = 0.1
    column = {"time": t, "xq_vbc": vbc, "xq_vbe": np.full_like(t, 0.85)}
    assert window_post.device_extremes(column)[0][1] == pytest.approx(0.1)
    with pytest.raises(window_post.WindowError):
        window_post.device_extremes({"time": t, "xq_vbc": vbc})


def test_a_missing_or_garbled_record_fails(tmp_path):
    path = tmp_path / "window.txt"
    path.write_text(" time ck win\n 0 0.1 0.2\n 1e-12 0.1 nan\n")
    with pytest.raises(window_post.WindowError):
        window_post.read(path)
    path.write_text(" time ck win\n 0 0.1 0.2\n 1e-12 0.1\n")
    with pytest.raises(window_post.WindowError):
        window_post.read(path)
    with pytest.raises(window_post.WindowError):
        window_post.read(tmp_path / "missing.txt")
    path.write_text(" time ck win\n 0 0.1 0.2\n 1e-12 0.1 0.3\n")
    assert window_post.read(path)["win"] == pytest.approx([0.2, 0.3])
