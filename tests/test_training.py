# ==============================================================================
# test_training.py: training figures and trained codes of the benches
# ==============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import training  # noqa: E402

LOCKED = {"fibre": "long", "ppm": 0.0, "locked": True, "lock_ns": 334_000.0,
          "run_ns": 334_100.0, "errors": 0, "wide_moves": 0, "delay_code": 5,
          "taps": [31, -9, 3, 0, -1], "threshold": 22, "pi_codes": [40, 41, 41, 42, 41]}


def test_training_time_of_a_locked_run():
    assert training.training_us(LOCKED) == pytest.approx(334.0)


def test_a_run_that_never_locks_reports_its_length_not_the_watchdog():
    result = {"locked": False, "lock_ns": None, "run_ns": 600_000.0}
    assert training.training_us(result) == pytest.approx(600.0)
    assert training.training_us(result) > 500


@pytest.mark.parametrize("change", [{"errors": 3}, {"wide_moves": 1}])
def test_a_false_lock_reports_the_run_length(change):
    assert training.training_us({**LOCKED, **change}) == pytest.approx(334.1)


@pytest.mark.parametrize("change", [{"run_ns": 0.0}, {"lock_ns": 700_000.0}, {"lock_ns": None}])
def test_training_time_refuses_broken_results(change):
    with pytest.raises(training.TrainingError):
        training.training_us({**LOCKED, **change})
    broken = dict(LOCKED)
    del broken["run_ns"]
    with pytest.raises(training.TrainingError):
        training.training_us(broken)


def test_settled_code_takes_the_middle_of_a_dither():
    assert training.settled_code([40, 41, 42, 41, 40, 41, 42]) == 41
    assert training.settled_code([42, 41, 40, 41, 42, 41, 40]) == 41


def test_settled_code_wraps_round_the_interpolator():
    assert training.settled_code([63, 0, 1, 0, 63, 0, 1]) == 0
    assert training.settled_code([62, 63, 63, 0]) == 63


def test_settled_code_needs_codes():
    with pytest.raises(training.TrainingError):
        training.settled_code([])


def test_trained_controls_of_a_locked_run():
    controls = training.trained_controls(LOCKED)
    assert (controls.delay_code, controls.taps) == (5, (31, -9, 3, 0, -1))
    assert (controls.threshold, controls.pi_code) == (22, 41)


@pytest.mark.parametrize("change", [{"locked": False}, {"errors": 2}, {"taps": [31, 40, 0, 0, 0]},
                                    {"delay_code": 8}])
def test_trained_controls_refuse_a_run_without_usable_codes(change):
    with pytest.raises(training.TrainingError):
        training.trained_controls({**LOCKED, **change})


def test_results_file_must_hold_every_run(tmp_path):
    path = tmp_path / "training.json"
    path.write_text('[{"locked": false, "run_ns": 1}]')
    assert len(training.read_results(path, 1)) == 1
    with pytest.raises(training.TrainingError):
        training.read_results(path, 2)
    path.write_text("[{")
    with pytest.raises(training.TrainingError):
        training.read_results(path, 1)
    with pytest.raises(training.TrainingError):
        training.read_results(tmp_path / "missing.json", 1)


def test_run_entries_carry_the_channel_mode():
    assert training.run_entry("short", 100) == {"fibre": "short", "ppm": 100.0, "seed": 1,
                                                "mode": training.SHORT_MODE}
    assert training.run_entry("long", -100, seed=37) == {"fibre": "long", "ppm": -100.0,
                                                         "seed": 37}
    assert training.run_entry("long", 0, mode=1)["mode"] == 1
    three = {"name": "three", "loss_db": 7.0, "modes": [[1.0, 0.0], [0.5, 8e-11]]}
    entry = training.run_entry(three, 0)
    assert entry["fibre"] == three and "mode" not in entry


@pytest.mark.parametrize("fibre, mode", [("medium", None), ({"name": "x"}, None),
                                         ("long", 2), ("long", True), ("short", "0")])
def test_garbled_run_entries_raise(fibre, mode):
    with pytest.raises(training.TrainingError):
        training.run_entry(fibre, 0, mode=mode)


def test_rated_jobs_train_each_fibre_from_its_own_reset(tmp_path):
    jobs = training.rated_jobs(tmp_path, parameters="fitted")
    assert [job.args[0] for job in jobs] == [tmp_path / "long", tmp_path / "short"]
    assert [job.args[2] for job in jobs] == [
        [{"fibre": "long", "ppm": 100.0, "seed": 1}],
        [{"fibre": "short", "ppm": 100.0, "seed": 1, "mode": 0}]]
    assert all(job.func is training.train and job.args[1] == "fitted" for job in jobs)


def test_rated_figures_keep_the_fibres_apart(monkeypatch):
    monkeypatch.setattr(training, "timing_margin", lambda block_fit, result: (0.3, {}))
    short = {**LOCKED, "lock_ns": 200_000.0}
    figures, _ = training.rated_figures(None, LOCKED, short)
    assert figures == {"train_long_us": pytest.approx(334.0),
                       "train_short_us": pytest.approx(200.0), "margin_ui": 0.3}
    figures, _ = training.rated_figures(None, short, LOCKED)
    assert figures["train_long_us"] == pytest.approx(200.0)


def test_the_margin_of_a_run_without_codes_is_zero():
    margin, details = training.timing_margin(None, {"locked": False, "run_ns": 500_000.0})
    assert margin == 0.0 and "did not lock" in details["margin_note"]
