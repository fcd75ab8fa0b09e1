# ==============================================================================
# test_runner.py: the logic bench's build inputs
# ==============================================================================
import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import runner  # noqa: E402


def test_cell_models_found_under_the_kit(tmp_path, monkeypatch):
    path = tmp_path / runner.CELL_MODELS
    path.parent.mkdir(parents=True)
    path.write_text("module sg13g2_buf_4 (X, A); output X; input A; buf (X, A); endmodule\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert runner.cell_models() == path


def test_cell_models_missing_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError):
        runner.cell_models()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(FileNotFoundError):
        runner.cell_models()
