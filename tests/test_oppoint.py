# ==============================================================================
# test_oppoint.py: operating-point figures from listing and prints
# ==============================================================================
import pathlib

import pytest

from viotap import oppoint

CASES = pathlib.Path(__file__).parent / "cases"


def load():
    devices = oppoint.parse_listing((CASES / "op_listing.txt").read_text())
    values = oppoint.parse_prints((CASES / "op_prints.txt").read_text())
    return devices, values


def test_listing_finds_devices_not_capacitors():
    devices, _ = load()
    assert [kind for _, kind in devices] == ["lv", "lv", "lv", "hbt", "hbt"]


def test_known_figures():
    devices, values = load()
    result = oppoint.figures(devices, values)
    assert result["hbt_vce_max_v"][0] == pytest.approx(1.35)
    assert result["hbt_vce_max_v"][1].endswith("xq1.qnpn13g2")
    assert result["hbt_vbc_max_v"][0] == pytest.approx(0.1)
    assert result["lv_vmax_v"][0] == pytest.approx(1.1)
    assert result["tail_margin_v"][0] == pytest.approx(0.15)
    assert "xmt1" in result["tail_margin_v"][1]


def test_worst_is_picked_in_either_order():
    devices, values = load()
    swapped = {name: dict(bias) for name, bias in values.items()}
    first = "q.xlane.xap1.xq1.qnpn13g2"
    second = "q.xlane.xap1.xq2.qnpn13g2"
    swapped[first], swapped[second] = swapped[second], swapped[first]
    result = oppoint.figures(devices, swapped)
    assert result["hbt_vce_max_v"][0] == pytest.approx(1.35)
    assert result["hbt_vce_max_v"][1] == second
    assert result["hbt_vbc_max_v"][1] == first


def test_reverse_biased_collectors_give_zero_forward_vbc():
    devices, values = load()
    values["q.xlane.xap1.xq2.qnpn13g2"]["vbc"] = -0.2
    assert oppoint.figures(devices, values)["hbt_vbc_max_v"][0] == 0.0


def test_tail_below_saturation_is_negative():
    devices, values = load()
    values["n.xlane.xap1.xmt1.nsg13_lv_nmos"]["vds"] = 0.2
    assert oppoint.figures(devices, values)["tail_margin_v"][0] == pytest.approx(-0.05)


def test_missing_device_fails():
    devices, values = load()
    del values["n.xlane.xap1.xm2.nsg13_lv_nmos"]
    with pytest.raises(oppoint.OpError):
        oppoint.figures(devices, values)


def test_garbled_print_fails():
    with pytest.raises(oppoint.OpError):
        oppoint.parse_prints("@q.x1.xq1.qnpn13g2[vbe] = nan-ish\n")
    with pytest.raises(oppoint.OpError):
        oppoint.parse_prints("@q.x1.xq1.qnpn13g2 vbe 0.8\n")
    with pytest.raises(oppoint.OpError):
        oppoint.parse_prints("@q.x1.xq1.qnpn13g2[vbe] = nan\n")


def test_empty_listing_fails():
    with pytest.raises(oppoint.OpError):
        oppoint.parse_listing("")


def test_no_current_source_fails():
    devices, values = load()
    devices = [item for item in devices if "xmt" not in item[0]]
    with pytest.raises(oppoint.OpError):
        oppoint.figures(devices, values)


def test_misses_lists_each_device_beyond_a_limit():
    devices, values = load()
    rows = oppoint.bias_table(devices, values)
    limits = {"hbt_vce_max_v": {"max": 1.3}, "hbt_vbc_max_v": {"max": 0.05},
              "lv_vmax_v": {"max": 0.7}, "tail_margin_v": {"min": 0.2}}
    found = oppoint.misses(rows, limits)
    assert [(figure, name.split(".")[-2]) for figure, name, _, _ in found] == [
        ("hbt_vbc_max_v", "xq2"),
        ("hbt_vce_max_v", "xq1"),
        ("lv_vmax_v", "xm3"),
        ("tail_margin_v", "xmt1"),
    ]
    excess = {figure: value for figure, _, _, value in found}
    assert excess["hbt_vce_max_v"] == pytest.approx(0.05)
    assert excess["hbt_vbc_max_v"] == pytest.approx(0.05)
    assert excess["lv_vmax_v"] == pytest.approx(0.4)
    assert excess["tail_margin_v"] == pytest.approx(0.05)


def test_misses_are_worst_first_in_either_order():
    devices, values = load()
    limits = {"hbt_vce_max_v": {"max": 0.5}}
    forward = oppoint.misses(oppoint.bias_table(devices, values), limits)
    backward = oppoint.misses(oppoint.bias_table(devices[::-1], values), limits)
    assert forward == backward
    assert [name.split(".")[-2] for _, name, _, _ in forward] == ["xq1", "xq2"]


def test_nothing_beyond_loose_limits():
    devices, values = load()
    limits = {"hbt_vce_max_v": {"max": 1.6}, "tail_margin_v": {"min": 0.0}}
    assert oppoint.misses(oppoint.bias_table(devices, values), limits) == []


def test_cell_of_a_device():
    table = oppoint.instance_cells((CASES / "op_hierarchy.sp").read_text())
    assert oppoint.cell_of("n.xlane.xap1.xmt1.nsg13_lv_nmos", table) == "apsec"
    assert oppoint.cell_of("n.xlane.xdac0.xm3.nsg13_lv_pmos", table) == "tapdac"
    assert oppoint.cell_of("q.xlane.xap1.xq2.qnpn13g2", table) == "apsec"
    assert table["lane"]["xap1"] == "apsec"


def test_device_outside_the_hierarchy_fails():
    table = oppoint.instance_cells((CASES / "op_hierarchy.sp").read_text())
    with pytest.raises(oppoint.OpError):
        oppoint.cell_of("n.xother.xm1.nsg13_lv_nmos", table)


def test_sources_held_at_their_start():
    import sys
    sys.path.insert(0, str(CASES.parents[1] / "benches"))
    import lane
    import op
    text = lane.clock_sources()
    held = op.held_at_start(text)
    assert "PULSE" not in held and "PWL" not in held
    lines = dict(line.split(" ", 1) for line in held.splitlines())
    assert lines["vckip"] == "ckip_src vcc -0.65"
    assert lines["vckin"] == "ckin_src vcc -0.4"
    assert lines["vrst"] == "rst_src 0 {vdd}"
    assert lines["rckip"] == "ckip_src ckip 50"
    assert len(held.splitlines()) == len(text.splitlines())
    assert op.held_at_start("v1 a 0 pwl(1n 0.3 2n 0.9)") == "v1 a 0 0.3"


# ==============================================================================
# Code states
# ==============================================================================
def load_states():
    devices = oppoint.parse_listing((CASES / "op_listing.txt").read_text())
    blocks = oppoint.split_states((CASES / "op_states.txt").read_text(), ["rest", "plus"])
    results = {name: oppoint.figures(devices, oppoint.parse_prints(text))
               for name, (_, text) in blocks.items()}
    return devices, blocks, results


def test_states_are_split_with_their_times():
    _, blocks, results = load_states()
    assert blocks["rest"][0] == pytest.approx(500.1e-9)
    assert blocks["plus"][0] == pytest.approx(600e-9)
    assert results["rest"]["lv_vmax_v"][0] == pytest.approx(1.1)
    assert results["plus"]["lv_vmax_v"][0] == pytest.approx(1.35)


def test_worst_over_states():
    _, _, results = load_states()
    worst = oppoint.worst_over_states(results)
    assert worst["hbt_vce_max_v"][0] == pytest.approx(1.4)
    assert worst["hbt_vce_max_v"][2] == "plus"
    assert worst["hbt_vbc_max_v"][0] == pytest.approx(0.1)
    assert worst["hbt_vbc_max_v"][2] == "rest"
    assert worst["lv_vmax_v"][0] == pytest.approx(1.35)
    assert worst["lv_vmax_v"][1].endswith("xm3.nsg13_lv_pmos")
    assert worst["tail_margin_v"][0] == pytest.approx(0.05)
    assert worst["tail_margin_v"][2] == "plus"


def test_worst_over_states_in_either_order():
    _, _, results = load_states()
    backward = oppoint.worst_over_states(dict(reversed(list(results.items()))))
    assert backward == oppoint.worst_over_states(results)


def test_equal_states_keep_the_earlier():
    _, _, results = load_states()
    twice = {"first": results["rest"], "second": results["rest"]}
    assert {state for _, _, state in oppoint.worst_over_states(twice).values()} == {"first"}


def test_misses_at_the_worst_state():
    devices, blocks, _ = load_states()
    rows = {name: oppoint.bias_table(devices, oppoint.parse_prints(text))
            for name, (_, text) in blocks.items()}
    limits = {"lv_vmax_v": {"max": 1.0}, "hbt_vbc_max_v": {"max": 0.02}}
    for order in (rows, dict(reversed(list(rows.items())))):
        found = oppoint.misses_over_states(order, limits)
        assert [(figure, name.split(".")[-2], state)
                for figure, name, _, _, state in found] == [
            ("hbt_vbc_max_v", "xq2", "rest"),
            ("lv_vmax_v", "xm3", "plus"),
        ]
        assert found[0][3] == pytest.approx(0.08)
        assert found[1][3] == pytest.approx(0.35)


def test_states_out_of_order_or_missing_fail():
    text = (CASES / "op_states.txt").read_text()
    with pytest.raises(oppoint.OpError):
        oppoint.split_states(text, ["plus", "rest"])
    with pytest.raises(oppoint.OpError):
        oppoint.split_states(text, ["rest", "plus", "minus"])
    with pytest.raises(oppoint.OpError):
        oppoint.split_states(text.replace("op state plus", "op state rest"), ["rest", "plus"])


def test_state_without_a_time_fails():
    text = (CASES / "op_states.txt").read_text()
    with pytest.raises(oppoint.OpError):
        oppoint.split_states(text.replace("op_time = 6.000000e-07", ""), ["rest", "plus"])
    with pytest.raises(oppoint.OpError):
        oppoint.split_states(text.replace("6.000000e-07", "6.0e-07x"), ["rest", "plus"])


# ==============================================================================
# Settling
# ==============================================================================
NODES = ["c1p", "c1n"]


def test_record_drift_known_answer():
    drift, node = oppoint.record_drift(CASES / "op_record.txt", NODES, 40e-9, 10e-9)
    assert drift == pytest.approx(2e-3)
    assert node == "c1p"
    drift, node = oppoint.record_drift(CASES / "op_record.txt", NODES, 43.9e-9, 2.2e-9)
    assert drift == pytest.approx(0.5e-3)
    assert node == "c1n"
    assert oppoint.record_drift(CASES / "op_record.txt", NODES, 10e-9, 20e-9)[0] == 0.0


def test_record_short_or_garbled_fails(tmp_path):
    with pytest.raises(oppoint.OpError):
        oppoint.record_drift(CASES / "op_record.txt", NODES, 45e-9, 20e-9)
    with pytest.raises(oppoint.OpError):
        oppoint.record_drift(CASES / "op_record.txt", NODES + ["c2p"], 40e-9, 10e-9)
    garbled = tmp_path / "record.txt"
    garbled.write_text((CASES / "op_record.txt").read_text().replace("9.0200000e-01", "nan"))
    with pytest.raises(oppoint.OpError):
        oppoint.record_drift(garbled, NODES, 40e-9, 10e-9)
    with pytest.raises(oppoint.OpError):
        oppoint.record_drift(tmp_path / "missing.txt", NODES, 40e-9, 10e-9)


def test_code_states_reach_their_levels():
    import sys
    sys.path.insert(0, str(CASES.parents[1] / "benches"))
    import lane
    import op
    vdd = 1.2
    sources = {}
    for line in op.code_sources(vdd).splitlines():
        words = line.replace("(", " ").replace(")", " ").split()
        if words[0].startswith("v"):
            values = [float(word) for word in words[4:]] if words[3] == "PWL" else [
                0.0, float(words[3])]
            sources[words[0][1:]] = values
    assert set(sources) == set(lane.code_pins())
    for (_, taps), read in zip(op.CODE_STATES, op.read_times()):
        expected = op.state_levels(taps, vdd)
        for pin, points in sources.items():
            times, levels = points[0::2], points[1::2]
            level = [value for at, value in zip(times, levels) if at <= read][-1]
            assert level == expected.get(pin, 0.0), (pin, read)
    assert sources["s2"][1::2] == [0.0, 0.0, vdd]
    assert sources["w04"] == [0.0, vdd]


def test_rest_levels_are_the_first_state():
    import sys
    sys.path.insert(0, str(CASES.parents[1] / "benches"))
    import op
    levels = op.rest_levels(1.2)
    assert op.CODE_STATES[0][1] == (31, 0, 0, 0, 0)
    assert [levels[f"w0{bit}"] for bit in range(5)] == [1.2] * 5
    assert levels["s0"] == 0.0 and levels["w10"] == 0.0
