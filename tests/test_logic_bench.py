# ==============================================================================
# test_logic_bench.py: the logic bench's case groups and their merge
# ==============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import logic  # noqa: E402
import runner  # noqa: E402



def results(cases):
    """A JUnit file in which the cases named bad_* fail."""
    rows = [f'<testcase name="{name}" time="1.0"><failure message="no lock"/></testcase>'
            if name.startswith("bad") else f'<testcase name="{name}" time="1.0"/>'
            for name in cases]
    return "<testsuites><testsuite name=\"logic\">" + "".join(rows) + "</testsuite></testsuites>"


def test_every_case_of_the_logic_module_is_found_in_order():
    names = runner.case_names()
    assert len(names) == logic.CASES
    assert names[0] == "reset_outputs_known"
    assert len(set(names)) == len(names)


def test_case_names_of_a_module_without_cases_fail(tmp_path, monkeypatch):
    (tmp_path / "empty_cases.py").write_text("import cocotb\n\n\ndef helper():\n    pass\n")
    monkeypatch.setattr(runner, "HERE", tmp_path)
    with pytest.raises(ValueError):
        runner.case_names("empty_cases")


def test_cases_are_dealt_in_turn_and_none_is_lost():
    cases = [f"c{number}" for number in range(12)]
    dealt = runner.groups(cases, 8)
    assert dealt[0] == ["c0", "c8"]
    assert dealt[4] == ["c4"]
    assert sorted(name for group in dealt for name in group) == sorted(cases)
    assert runner.groups(cases[:3], 8) == [["c0"], ["c1"], ["c2"]]
    with pytest.raises(ValueError):
        runner.groups(cases, 0)


def test_figures_of_the_groups_merge_in_group_order(tmp_path):
    first, second = tmp_path / "a.jsonl", tmp_path / "b.jsonl"
    first.write_text('{"name": "loop_words", "value": 6}\n')
    second.write_text('\n{"name": "loop_words", "value": 7}\n{"name": "x", "value": 1}\n')
    target = tmp_path / "figures.jsonl"
    logic.merge_figures([first, tmp_path / "missing.jsonl", second], target)
    assert logic.read_figures(target) == {"loop_words": 7.0, "x": 1.0}
    logic.merge_figures([second, first], target)
    assert logic.read_figures(target)["loop_words"] == 6.0


def test_groups_add_up_and_a_group_without_results_fails(tmp_path, monkeypatch):
    def build(folder):
        return "built"

    def test(folder, built, cases, figures):
        if "lost" not in cases:
            pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
            (pathlib.Path(folder) / "results.xml").write_text(results(cases))

    monkeypatch.setattr(runner, "build", build)
    monkeypatch.setattr(runner, "test", test)
    run, failed = logic.run_groups(tmp_path, ["a", "b", "bad_c", "bad_d"], tmp_path / "f.jsonl", 2)
    assert sorted(run) == ["a", "b", "bad_c", "bad_d"]
    assert sorted(failed) == ["bad_c", "bad_d"]
    with pytest.raises(logic.BenchError):
        logic.run_groups(tmp_path / "other", ["a", "lost", "b", "c"], tmp_path / "f.jsonl", 2)
