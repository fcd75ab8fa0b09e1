# ==============================================================================
# test_apsec_bias.py: PTAT loop and DC gain of one all-pass section
# ==============================================================================
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
NGRUN = ROOT / "scripts" / "ngrun.py"
CASE = ROOT / "tests" / "cases" / "apsec_bias.sp"
FIGURES = ("start_gate", "op_gate", "tail_ua", "gain_dc")
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


def read_figures(log):
    """The case's figures from an ngspice log; a missing or failed one raises."""
    found = {}
    for name, value in VALUE.findall(log):
        if name in FIGURES:
            try:
                found[name] = float(value)
            except ValueError:
                raise ValueError(f"{name} is not a number: {value}") from None
    missing = [name for name in FIGURES if name not in found]
    if missing or "failed" in log.lower():
        raise ValueError(f"no {missing} in the log" if missing else "a measurement failed")
    return found


def simulate(folder, corner):
    """Run the case with the project's cells at one corner."""
    deck = folder / "apsec_bias.sp"
    text = CASE.read_text().replace("../../cells/apsec.sp", str(ROOT / "cells" / "apsec.sp"))
    deck.write_text(text)
    cells = folder / "cells"
    cells.mkdir(exist_ok=True)
    shutil.copy(ROOT / "cells" / "apsec.sp", cells / "apsec.sp")
    result = subprocess.run(
        [sys.executable, str(NGRUN), str(deck), str(folder), "--corner", corner,
         "--cells", str(folder / "none")], capture_output=True, text=True)
    log = (folder / "run.log").read_text() if (folder / "run.log").exists() else ""
    assert result.returncode == 0, log[-3000:]
    return read_figures(log)


@pytest.fixture(scope="module")
def corners(tmp_path_factory):
    return {corner: simulate(tmp_path_factory.mktemp(corner), corner)
            for corner in ("typ", "slow", "fast", "cold")}


# ==============================================================================
# The loop
# ==============================================================================

@pytest.mark.parametrize("corner", ["typ", "slow", "fast", "cold"])
def test_gain_inside_plan(corners, corner):
    assert 0.9 <= corners[corner]["gain_dc"] <= 1.1


@pytest.mark.parametrize("corner", ["typ", "slow", "fast", "cold"])
def test_start_from_zero_reaches_operating_point(corners, corner):
    figures = corners[corner]
    assert figures["op_gate"] > 0.3
    assert figures["start_gate"] == pytest.approx(figures["op_gate"], abs=5e-3)


def test_tails_follow_temperature(corners):
    tail = {corner: corners[corner]["tail_ua"] for corner in corners}
    assert 480 < tail["typ"] < 570
    assert tail["slow"] > 1.08 * tail["typ"]
    assert tail["cold"] < 0.85 * tail["typ"]


# ==============================================================================
# Log reading
# ==============================================================================

def test_read_figures_known_log():
    log = ("start_gate          =  5.2e-01 at=  3.0e-07\nop_gate = 5.22e-01\n"
           "tail_ua = 5.25e+02\ngain_dc = 1.0085e+00\n")
    figures = read_figures(log)
    assert figures["gain_dc"] == pytest.approx(1.0085)
    assert figures["tail_ua"] == pytest.approx(525.0)


@pytest.mark.parametrize("log", [
    "op_gate = 5.2e-01\ntail_ua = 525\ngain_dc = 1.0\n",
    "start_gate = failed\nop_gate = 5.2e-01\ntail_ua = 525\ngain_dc = 1.0\n",
    "start_gate = 0.52\nop_gate = 0.52\ntail_ua = 525\ngain_dc = nan?\n",
])
def test_read_figures_rejects_missing_or_garbled(log):
    with pytest.raises(ValueError):
        read_figures(log)
