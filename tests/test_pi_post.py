# ==============================================================================
# test_pi_post.py: running Vbc reader of the interpolator bench
# ==============================================================================
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import pi_post  # noqa: E402

DEVICES = ("xpi.xqipn", "xck.xq2")


def test_worst_code_of_each_device():
    worst = pi_post.read_vbc(CASES / "pi_vbc.txt", codes=3, devices=DEVICES)
    assert worst["xpi.xqipn"] == pytest.approx((0.248, 1))
    assert worst["xck.xq2"] == pytest.approx((0.305, 0))


def test_largest_over_a_group():
    worst = pi_post.read_vbc(CASES / "pi_vbc.txt", codes=3, devices=DEVICES)
    assert pi_post.largest(worst, DEVICES) == (pytest.approx(0.305), 0, "xck.xq2")
    assert pi_post.largest(worst, ("xpi.xqipn",)) == (pytest.approx(0.248), 1, "xpi.xqipn")


def test_missing_vector_fails():
    with pytest.raises(ValueError, match="no Vbc"):
        pi_post.read_vbc(CASES / "pi_vbc_garbled.txt", codes=3, devices=DEVICES)


def test_missing_code_fails():
    with pytest.raises(ValueError, match="missing"):
        pi_post.read_vbc(CASES / "pi_vbc.txt", codes=4, devices=DEVICES)


def test_unknown_device_fails():
    with pytest.raises(ValueError, match="unknown device"):
        pi_post.read_vbc(CASES / "pi_vbc.txt", codes=3, devices=("xpi.xqipn",))


def test_bench_devices():
    assert len(pi_post.VBC_DEVICES) == 8 + 64 + 3
    assert "xpi.xqsqn15" in pi_post.VBC_DEVICES
    assert "xpi.xqipn" in pi_post.PAIRS and "xck.xq2" in pi_post.BUFFER


def run_codes(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(sys, "argv", ["pi_post.py", "codes"])
    return pi_post.main()


def test_codes_print_the_worst_device(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "pi_phases_slow.txt", tmp_path / "pi_phases.txt")
    rows = ["code device vbc"]
    for code in range(pi_post.CODES):
        for device in pi_post.VBC_DEVICES:
            vbc = 0.1
            if (code, device) == (7, "xck.xq2"):
                vbc = 0.29
            if (code, device) == (40, "xpi.xqsqn3"):
                vbc = 0.21
            rows.append(f"{code} {device} {vbc}")
    (tmp_path / "pi_vbc.txt").write_text("\n".join(rows) + "\n")
    assert run_codes(tmp_path, monkeypatch) == 0
    out = capsys.readouterr().out
    assert "ckbuf_vbc_max_v = 0.2900" in out
    assert "ckbuf_vbc_max_v set by xck.xq2 at code 7" in out
    assert "pi_vbc_max_v = 0.2100" in out
    assert "pi_vbc_max_v set by xpi.xqsqn3 at code 40" in out
    assert "codes_per_ui = 64" in out


def test_codes_fail_without_the_vbc_file(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "pi_phases_slow.txt", tmp_path / "pi_phases.txt")
    assert run_codes(tmp_path, monkeypatch) == 1
    assert "pi_vbc.txt" in capsys.readouterr().err
