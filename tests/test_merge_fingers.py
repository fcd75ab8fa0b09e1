# ==============================================================================
# test_merge_fingers.py: parallel fingers merged into m
# ==============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402

NMOS = "sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u l=0.25u"


def device_lines(text):
    return [line for line in text.splitlines() if line[:1] in "XM"]


def by_name(text):
    return {line.split()[0]: line for line in device_lines(text)}


def multiplier(line):
    for token in line.split():
        if token.startswith("m="):
            return float(token[2:])
    return 1.0


# ==============================================================================
# Known merge
# ==============================================================================

def test_known_netlist_merges_exactly_the_parallel_fingers():
    merged, counts = merge_fingers.merge((CASES / "fingers.sp").read_text())
    lines = by_name(merged)

    # X2 has drain and source swapped; X4 swaps them with ad and as
    assert multiplier(lines["X1"]) == 3
    assert multiplier(lines["X3"]) == 2
    assert "X2" not in lines and "X6" not in lines and "X4" not in lines

    # another w, another bulk, and an edge finger on the other side stay apart
    for name in ("X5", "X7", "X8"):
        assert multiplier(lines[name]) == 1
    assert "w=10u" in lines["X5"]

    # a bipolar with collector and emitter swapped is another device
    assert multiplier(lines["X9"]) == 1 and multiplier(lines["X10"]) == 1

    assert merged.count("Cw1 out vss 1.2e-15") == 1
    assert merged.count("Cw2 out vss 1.2e-15") == 1
    assert "Rfloat0 net_1 0 1e15" in merged
    assert counts == {"sg13_lv_nmos": (8, 5), "npn13g2": (2, 2),
                      "element C": (2, 2), "element R": (1, 1)}


def test_merged_line_keeps_the_first_fingers_terminals_and_sizes():
    merged, _ = merge_fingers.merge((CASES / "fingers.sp").read_text())
    first = by_name(merged)["X1"].split()
    assert first[1:6] == ["out", "in", "tail", "vss", "sg13_lv_nmos"]
    assert "w=5u" in first and "ad=0.95p" in first and first[-1] == "m=3"
    assert "X3 out in tail vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p" in merged


@pytest.mark.parametrize("order", ["AABAB", "BABAA"])
def test_unequal_groups_in_either_order(order):
    sizes = {"A": "w=5u", "B": "w=2u"}
    text = "\n".join(f"X{index} d g s vss {NMOS} {sizes[group]}"
                     for index, group in enumerate(order)) + "\n"
    merged, counts = merge_fingers.merge(text)
    lines = device_lines(merged)
    assert len(lines) == 2
    groups = {("w=5u" in line): multiplier(line) for line in lines}
    assert groups == {True: 3, False: 2}
    assert lines[0].split()[0] == "X0"
    assert ("w=5u" in lines[0]) == (order[0] == "A")
    assert counts["sg13_lv_nmos"] == (5, 2)


def test_given_m_is_summed_and_numbers_compare_by_value():
    text = (f"X1 d g s vss {NMOS} w=5u m=2\n"
            f"X2 s g d vss {NMOS} w=5e-6 m=3\n"
            f"X3 d g s vss {NMOS} w=5u\n")
    merged, counts = merge_fingers.merge(text)
    assert device_lines(merged) == [f"X1 d g s vss {NMOS} w=5u m=6"]
    assert counts["sg13_lv_nmos"] == (3, 1)


def test_mos_elements_merge_and_subcircuits_stay_apart():
    text = (".subckt one d g s vss\n"
            "M1 d g s vss nmos w=1u l=0.13u\n"
            "M2 s g d vss nmos w=1u l=0.13u\n"
            ".ends one\n"
            ".subckt two d g s vss\n"
            "M1 d g s vss nmos w=1u l=0.13u\n"
            ".ends two\n")
    merged, counts = merge_fingers.merge(text)
    assert [multiplier(line) for line in device_lines(merged)] == [2, 1]
    assert counts["nmos"] == (3, 2)


# ==============================================================================
# Command line
# ==============================================================================

def test_command_prints_counts_and_writes_the_netlist(tmp_path, capsys):
    output = tmp_path / "merged" / "pair.spice"
    assert merge_fingers.main([str(CASES / "fingers.sp"), str(output)]) == 0
    printed = capsys.readouterr().out
    assert any(line.split() == ["sg13_lv_nmos", "8", "5"] for line in printed.splitlines())
    assert any(line.split() == ["total", "13", "10"] for line in printed.splitlines())
    text = output.read_text()
    assert text.startswith("* fingers.sp with parallel devices merged")
    assert ".subckt pair out in tail vss" in text and ".ends pair" in text


def test_garbled_case_fails_naming_the_line(tmp_path, capsys):
    output = tmp_path / "pair.spice"
    assert merge_fingers.main([str(CASES / "fingers_garbled.sp"), str(output)]) == 1
    error = capsys.readouterr().err
    assert "line 6" in error and "'l'" in error
    assert not output.exists()


def test_missing_input_fails(tmp_path, capsys):
    output = tmp_path / "pair.spice"
    assert merge_fingers.main([str(tmp_path / "absent.spice"), str(output)]) == 1
    assert "absent.spice" in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("text, says", [
    ("X1 d\n", "line 1: no terminal or no model"),
    (f"X1 d g s vss {NMOS} w=5u m=0\n", "line 1: unreadable m"),
    (f"X1 d g s vss {NMOS} w=5u m=two\n", "line 1: unreadable m"),
    (f"X1 d g s vss {NMOS} w=5u w=4u\n", "line 1: parameter w given twice"),
    (f"X1 d g s vss {NMOS} w=5u 3\n", "line 1: unreadable parameter '3'"),
    ("M1 d g s nmos w=1u\n", "line 1: a MOS needs"),
    ("* top\nZ1 a b 3\n", "line 2: unknown element"),
    ("C1 a b\n", "line 1: unreadable element"),
    (".model nmos nmos\n", "line 1: unexpected control line"),
    ("+ w=5u\n", "line 1: continuation with nothing to continue"),
    ("* nothing\n.subckt empty a\n.ends empty\n", "no device"),
])
def test_unreadable_lines_fail(text, says):
    with pytest.raises(merge_fingers.NetlistError, match=says):
        merge_fingers.merge(text)


def test_continuation_lines_are_joined():
    text = f"X1 d g s vss {NMOS}\n+ w=5u\nX2 d g s vss {NMOS} w=5u\n"
    merged, _ = merge_fingers.merge(text)
    assert device_lines(merged) == [f"X1 d g s vss {NMOS} w=5u m=2"]
