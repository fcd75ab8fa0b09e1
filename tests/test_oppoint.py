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
