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


# ==============================================================================
# Longest run against the time-out
# ==============================================================================


def write_config(root, text, limits="kind = \"models\"\n"):
    (root / "signoff").mkdir(parents=True, exist_ok=True)
    (root / "signoff" / "chip.limits.toml").write_text(limits)
    config = root / "signoff" / "chip.toml"
    config.write_text('include = "signoff/chip.limits.toml"\n' + text)
    return config


CONFIG = """
[[bench]]
name    = "demux"
deck    = "benches/demux.sp"
minutes = 20

[[bench]]
name = "strobe"
deck = "benches/strobe.sp"
"""


def test_minutes_of_each_bench_and_the_default(tmp_path):
    config = write_config(tmp_path, CONFIG)
    minutes = cpu_tally.bench_minutes(config, root=tmp_path)
    assert minutes == {"demux": 20.0, "strobe": float(cpu_tally.DEFAULT_MINUTES)}
    assert cpu_tally.DEFAULT_MINUTES == 30


def test_benches_of_an_included_file_are_read(tmp_path):
    limits = '[[bench]]\nname = "op"\ncommand = "python3 op.py"\nminutes = 40\n'
    config = write_config(tmp_path, CONFIG, limits=limits)
    assert cpu_tally.bench_minutes(config, root=tmp_path)["op"] == 40.0


@pytest.mark.parametrize("spans", [(300, 660), (660, 300)])
def test_longest_run_against_its_minutes_in_both_orders(tmp_path, spans):
    build = tmp_path / "chip"
    write_run(build / "spec" / "demux" / "slow", spans[0])
    write_run(build / "spec" / "demux" / "typ", spans[1])
    write_run(build / "spec" / "strobe" / "typ", 120)
    rows = {row[0]: row[1:] for row in cpu_tally.longest_runs(
        build, {"demux": 20.0, "strobe": 30.0})}
    longest = "slow" if spans[0] > spans[1] else "typ"
    assert rows["demux"] == (2, longest, pytest.approx(11.0), 20.0, pytest.approx(0.55), True)
    assert rows["strobe"] == (1, "typ", pytest.approx(2.0), 30.0, pytest.approx(2 / 30), False)


def test_a_fault_run_can_be_the_longest(tmp_path):
    build = tmp_path / "chip"
    write_run(build / "spec" / "demux" / "typ", 300)
    write_run(build / "faults" / "bit" / "run" / "spec" / "demux" / "fast", 540)
    write_run(build / "faults" / "lvs" / "run" / "cells" / "top", 5)
    rows = cpu_tally.longest_runs(build, {"demux": 20.0})
    assert rows == [("demux", 2, "fault bit, fast", pytest.approx(9.0), 20.0,
                     pytest.approx(0.45), False)]


def test_exactly_half_is_not_flagged(tmp_path):
    build = tmp_path / "chip"
    write_run(build / "spec" / "demux" / "typ", 600)
    assert cpu_tally.longest_runs(build, {"demux": 20.0})[0][6] is False


def test_printed_limits_and_flags(tmp_path, capsys, monkeypatch):
    config = write_config(tmp_path, CONFIG)
    monkeypatch.setattr(cpu_tally, "ROOT", tmp_path)
    build = tmp_path / "build" / "chip"
    write_run(build / "spec" / "demux" / "fast", 1260)
    write_run(build / "spec" / "strobe" / "typ", 60)
    assert cpu_tally.main([str(build), "--config", str(config)]) == 0
    out = capsys.readouterr().out
    assert "total_minutes = 22.0" in out
    assert "     - 21.0\n     - 20\n     - 1.05\n     - yes" in out
    assert "over_half: demux ran 21.0 of its 20 minutes (fast)" in out
    assert "benches_over_half = 1" in out


def test_default_config_follows_the_build_name(tmp_path, capsys, monkeypatch):
    write_config(tmp_path, CONFIG)
    monkeypatch.setattr(cpu_tally, "ROOT", tmp_path)
    build = tmp_path / "build" / "chip"
    write_run(build / "spec" / "strobe" / "typ", 60)
    assert cpu_tally.main([str(build)]) == 0
    assert "benches_over_half = 0" in capsys.readouterr().out
    other = tmp_path / "build" / "other"
    write_run(other / "spec" / "strobe" / "typ", 60)
    assert cpu_tally.main([str(other)]) == 1


@pytest.mark.parametrize("text", [
    "[[bench]\nname = \"demux\"\n",
    "[[bench]]\nname = \"demux\"\nminutes = \"twenty\"\n",
    "[[bench]]\nname = \"demux\"\nminutes = 0\n",
    "[[bench]]\nname = \"demux\"\nminutes = true\n",
    "[[bench]]\ndeck = \"benches/demux.sp\"\n",
    "[[bench]]\nname = \"demux\"\n[[bench]]\nname = \"demux\"\n",
    "patience = 2\n[[bench]]\nname = \"demux\"\n",
])
def test_garbled_config_fails(tmp_path, text):
    config = write_config(tmp_path, text)
    with pytest.raises(cpu_tally.TallyError):
        cpu_tally.bench_minutes(config, root=tmp_path)


def test_missing_config_or_include_fails(tmp_path):
    with pytest.raises(cpu_tally.TallyError):
        cpu_tally.bench_minutes(tmp_path / "signoff" / "none.toml", root=tmp_path)
    config = write_config(tmp_path, CONFIG)
    (tmp_path / "signoff" / "chip.limits.toml").unlink()
    with pytest.raises(cpu_tally.TallyError):
        cpu_tally.bench_minutes(config, root=tmp_path)


def test_bench_missing_from_the_config_fails(tmp_path):
    build = tmp_path / "chip"
    write_run(build / "spec" / "pi" / "typ", 60)
    with pytest.raises(cpu_tally.TallyError, match="not in the configuration"):
        cpu_tally.longest_runs(build, {"demux": 20.0})


def test_missing_or_empty_run_folders_fail(tmp_path):
    with pytest.raises(cpu_tally.TallyError):
        cpu_tally.longest_runs(tmp_path / "missing", {"demux": 20.0})
    build = tmp_path / "chip"
    (build / "spec" / "demux" / "typ").mkdir(parents=True)
    with pytest.raises(cpu_tally.TallyError):
        cpu_tally.longest_runs(build, {"demux": 20.0})
    (tmp_path / "bare" / "spec").mkdir(parents=True)
    with pytest.raises(cpu_tally.TallyError):
        cpu_tally.longest_runs(tmp_path / "bare", {"demux": 20.0})


def test_main_fails_on_a_garbled_config(tmp_path, capsys):
    config = write_config(tmp_path, "[[bench]]\nname = \"demux\"\nminutes = -5\n")
    build = tmp_path / "build" / "chip"
    write_run(build / "spec" / "demux" / "typ", 60)
    assert cpu_tally.main([str(build), "--config", str(config)]) == 1
    assert "minutes" in capsys.readouterr().err
