# ==============================================================================
# test_clock_levels.py: bench clocks at the interpolator's input level
# ==============================================================================
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402

HIGH = -0.40
LOW = -0.65


def test_lane_clocks_swing_between_the_stated_levels():
    pulses = {}
    for line in lane.clock_sources().splitlines():
        match = re.match(r"^vck(\w+) \S+ vcc PULSE\((\S+) (\S+) ", line)
        if match:
            pulses[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    assert sorted(pulses) == ["in", "ip", "qn", "qp"]
    for side, (start, other) in pulses.items():
        rest = LOW if side.endswith("p") else HIGH
        assert start == pytest.approx(rest)
        assert sorted((start, other)) == pytest.approx([LOW, HIGH])


@pytest.mark.parametrize("deck", ["pi.sp", "pi_steps.sp"])
def test_pi_bench_clocks_at_the_same_level(deck):
    text = (ROOT / "benches" / deck).read_text()
    sources = re.findall(r"^B\w+\s+\w+\s+0\s+V = \{vcc - (\S+)\} ([+-]) (\S+) \*", text,
                         flags=re.MULTILINE)
    assert len(sources) == 4
    for centre, _, amplitude in sources:
        assert -float(centre) + float(amplitude) == pytest.approx(HIGH)
        assert -float(centre) - float(amplitude) == pytest.approx(LOW)
