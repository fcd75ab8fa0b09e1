# ==============================================================================
# test_cpu_tally.py: CPU tally of a sign-off build folder
# ==============================================================================
import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import cpu_tally  # noqa: E402


def write_run(folder, span, log=None, start=1_000_000.0):
    folder.mkdir(parents=True)
    first, last = folder / "run.sp", folder / "run.log"
    first.write_text("deck")
    last.write_text(log or "done")
    os.utime(first, (start, start))
    os.utime(last, (start + span, start + span))


def test_tally_adds_runs_and_prefers_a_printed_cpu_figure(tmp_path):
    build = tmp_path / "viotap"
    write_run(build / "spec" / "apsec" / "typ", 30)
    write_run(build / "spec" / "apsec" / "slow", 90)
    write_run(build / "spec" / "model" / "typ", 900, log="x")
    (build / "spec" / "model" / "typ" / "command.log").write_text("train_long_us = 1\ncpu_s = 240\n")
    write_run(build / "faults" / "tap_sign" / "run" / "spec" / "model" / "typ", 120)
    rows = {(source, bench): (count, minutes, measured)
            for source, bench, count, minutes, measured in cpu_tally.tally(build)}
    assert rows[("spec", "apsec")] == (2, pytest.approx(2.0), False)
    assert rows[("spec", "model")] == (1, pytest.approx(4.0), True)
    assert rows[("fault tap_sign", "model")] == (1, pytest.approx(2.0), False)
    assert "total" in cpu_tally.table(cpu_tally.tally(build))


def test_drawn_checks_and_a_fault_caught_by_lvs_are_counted(tmp_path):
    build = tmp_path / "tapsum"
    write_run(build / "spec" / "gain" / "typ", 12)
    write_run(build / "drc", 6)
    write_run(build / "cells" / "tapsum", 3)
    # a layout fault that LVS catches runs no simulation
    write_run(build / "faults" / "layout_bus" / "run" / "cells" / "tapsum", 2)
    rows = {(source, bench): (count, minutes)
            for source, bench, count, minutes, _ in cpu_tally.tally(build)}
    assert rows[("spec", "gain")] == (1, pytest.approx(0.2))
    assert rows[("spec", "drc")] == (1, pytest.approx(0.1))
    assert rows[("spec", "lvs and extraction tapsum")] == (1, pytest.approx(0.05))
    assert rows[("fault layout_bus", "lvs and extraction tapsum")] == (1, pytest.approx(2 / 60))


def test_a_fault_that_ran_nothing_fails(tmp_path):
    build = tmp_path / "tapsum"
    write_run(build / "spec" / "gain" / "typ", 12)
    (build / "faults" / "layout_bus" / "run").mkdir(parents=True)
    with pytest.raises(cpu_tally.TallyError, match="no spec folder"):
        cpu_tally.tally(build)


def test_tally_refuses_a_missing_or_empty_build(tmp_path):
    with pytest.raises(cpu_tally.TallyError):
        cpu_tally.tally(tmp_path / "missing")
    (tmp_path / "empty" / "spec").mkdir(parents=True)
    with pytest.raises(cpu_tally.TallyError):
        cpu_tally.tally(tmp_path / "empty")


def test_garbled_cpu_line_fails(tmp_path):
    folder = tmp_path / "run"
    write_run(folder, 10)
    (folder / "command.log").write_text("cpu_s = soon\n")
    with pytest.raises(cpu_tally.TallyError):
        cpu_tally.run_seconds(folder)
    (folder / "command.log").write_text("cpu_s = -3\n")
    with pytest.raises(cpu_tally.TallyError):
        cpu_tally.run_seconds(folder)
