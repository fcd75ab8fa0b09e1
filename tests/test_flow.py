# ==============================================================================
# test_flow.py: report reading of the flow bench
# ==============================================================================
import importlib.util
import pathlib

import pytest

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def reversed_report(text):
    """The same report with its groups and the rows of each table reversed."""
    blocks = [block for block in text.split("\n\n") if block.strip()]
    groups = []
    for index in range(0, len(blocks), 2):
        header, table = blocks[index], blocks[index + 1].splitlines()
        rows = table[4:]
        groups.append(header + "\n\n" + "\n".join(table[:4] + rows[::-1]))
    return "\n\n".join(groups[::-1]) + "\n"


# ==============================================================================
# Slack
# ==============================================================================
def test_setup_worst_is_the_negative_slack():
    assert flow.worst_slack(case("flow_setup.rpt"), "max_delay/setup") == pytest.approx(-2.87)


def test_hold_worst_is_the_smallest_slack():
    assert flow.worst_slack(case("flow_hold.rpt"), "min_delay/hold") == pytest.approx(0.07)


@pytest.mark.parametrize("name, check, expected", [
    ("flow_setup.rpt", "max_delay/setup", -2.87),
    ("flow_hold.rpt", "min_delay/hold", 0.07),
])
def test_worst_in_either_order(name, check, expected):
    text = reversed_report(case(name))
    assert text != case(name)
    assert flow.worst_slack(text, check) == pytest.approx(expected)


def test_worst_of_two_positive_rows_in_either_order():
    head = ("min_delay/hold group clk156\n\n"
            "                                     Required  Actual\n"
            "Endpoint                               Delay   Delay   Slack\n"
            "------------------------------------------------------------\n")
    low  = "a/D (sg13g2_dfrbpq_1)   -0.06    0.06    0.12 (MET)\n"
    high = "b/D (sg13g2_dfrbpq_1)   -0.06    0.24    0.30 (MET)\n"
    assert flow.worst_slack(head + low + high, "min_delay/hold") == pytest.approx(0.12)
    assert flow.worst_slack(head + high + low, "min_delay/hold") == pytest.approx(0.12)


def test_garbled_row_fails():
    with pytest.raises(flow.BenchError, match="unparsed row"):
        flow.worst_slack(case("flow_setup_garbled.rpt"), "max_delay/setup")


def test_report_without_paths_fails():
    with pytest.raises(flow.BenchError, match="no max_delay/setup paths"):
        flow.worst_slack("No paths found.\n", "max_delay/setup")


def test_hold_report_read_as_setup_fails():
    with pytest.raises(flow.BenchError, match="min_delay/hold group"):
        flow.worst_slack(case("flow_hold.rpt"), "max_delay/setup")


def test_mark_that_disagrees_with_slack_fails():
    text = case("flow_hold.rpt").replace("0.24 (MET)", "0.24 (VIOLATED)")
    with pytest.raises(flow.BenchError, match="marked VIOLATED"):
        flow.worst_slack(text, "min_delay/hold")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.BenchError, match="no setup report"):
        flow.read_text(tmp_path / "setup.rpt", "setup report")


# ==============================================================================
# Units
# ==============================================================================
def test_time_unit_ns():
    assert flow.time_unit(" time 1ns\n capacitance 1pF\n") == 1e-9


def test_time_unit_ps_fails():
    with pytest.raises(flow.BenchError, match="1ps"):
        flow.time_unit(" time 1ps\n capacitance 1fF\n")


def test_time_unit_missing_fails():
    with pytest.raises(flow.BenchError, match="no time line"):
        flow.time_unit(" capacitance 1pF\n")


# ==============================================================================
# Derate
# ==============================================================================
def test_derate_as_written():
    assert flow.derate_percent(case("flow_applied.sdc")) == pytest.approx(5.0)


@pytest.mark.parametrize("lines", [
    ["set_timing_derate -early 0.9800", "set_timing_derate -late 1.0500"],
    ["set_timing_derate -late 1.0500", "set_timing_derate -early 0.9800"],
])
def test_derate_smaller_side_in_either_order(lines):
    assert flow.derate_percent("\n".join(lines) + "\n") == pytest.approx(2.0)


def test_derate_late_smaller_than_early():
    text = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0300\n"
    assert flow.derate_percent(text) == pytest.approx(3.0)


def test_derate_on_cells_only_counts_zero():
    text = ("set_timing_derate -cell_delay -early 0.9500\n"
            "set_timing_derate -cell_delay -late 1.0500\n")
    assert flow.derate_percent(text) == pytest.approx(0.0)


def test_derate_by_kind_and_continued_lines():
    text = ("set_timing_derate -cell_delay -early 0.9400\n"
            "set_timing_derate -net_delay\\\n    -early 0.9600\n"
            "set_timing_derate -late 1.0700\n")
    assert flow.derate_percent(text) == pytest.approx(4.0)


def test_later_derate_wins():
    text = ("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
            "set_timing_derate -late 1.0100\n")
    assert flow.derate_percent(text) == pytest.approx(1.0)


def test_derate_on_instances_does_not_count():
    text = "set_timing_derate -early 0.9000 [get_cells {u_a}]\nset_timing_derate -late 1.1000\n"
    assert flow.derate_percent(text) == pytest.approx(0.0)


def test_missing_derate_fails():
    with pytest.raises(flow.BenchError, match="no set_timing_derate"):
        flow.derate_percent("create_clock -name clk312 -period 3.2000 [get_ports {clk312}]\n")


@pytest.mark.parametrize("line", [
    "set_timing_derate -early abc",
    "set_timing_derate -early -late 1.05",
    "set_timing_derate 1.05",
    "set_timing_derate -late -slow 1.05",
])
def test_garbled_derate_fails(line):
    with pytest.raises(flow.BenchError, match="unparsed derate"):
        flow.derate_percent(line + "\n")


# ==============================================================================
# Route violations
# ==============================================================================
def test_route_violations_known_count():
    assert flow.route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 3


def test_clean_route():
    assert flow.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_route_report_and_log_disagree_fails():
    log = case("flow_route.log") + "[INFO DRT-0199]   Number of violations = 0.\n"
    with pytest.raises(flow.BenchError, match="lists 3 violations, its log 0"):
        flow.route_violations(case("flow_route_drc.rpt"), log)


def test_route_log_without_count_fails():
    with pytest.raises(flow.BenchError, match="no violation count"):
        flow.route_violations(case("flow_route_drc.rpt"), "[INFO DRT-0195] Start 0th optimization iteration.\n")


# ==============================================================================
# Cells
# ==============================================================================
def test_cell_count():
    text = ("Cell type report:                       Count       Area\n"
            "  Fill cell                              1200    3500.10\n"
            "  Standard cell                          7785  102424.69\n"
            "  Total                                  8985  105924.79\n")
    counts = flow.cell_count(text)
    assert counts["Total"] == 8985
    assert counts["Fill cell"] == 1200


def test_cell_count_without_total_fails():
    with pytest.raises(flow.BenchError, match="no total"):
        flow.cell_count("Cell type report:   Count   Area\n  Standard cell   7785  102424.69\n")


def test_negative_zero_slack_counts_as_violated():
    head = ("max_delay/setup group clk156\n\n"
            "                                     Required  Actual\n"
            "Endpoint                               Delay   Delay   Slack\n"
            "------------------------------------------------------------\n")
    row = "a/D (sg13g2_dfrbpq_1)    6.2000    6.2000   -0.0000 (VIOLATED)\n"
    assert flow.worst_slack(head + row, "max_delay/setup") == pytest.approx(-1e-4)
