# ==============================================================================
# test_powerup.py: terminal voltages and bias settling over a supply ramp
# ==============================================================================
import math
import pathlib

import numpy as np
import pytest

from viotap import powerup
from viotap.oppoint import OpError

CASES = pathlib.Path(__file__).parent / "cases"


def test_terminals_of_lv_devices_only():
    terminals = powerup.lv_terminals((CASES / "op_listing.txt").read_text())
    assert sorted(terminals) == ["n.xlane.xap1.xm2.nsg13_lv_nmos",
                                 "n.xlane.xap1.xmt1.nsg13_lv_nmos",
                                 "n.xlane.xdac0.xm3.nsg13_lv_pmos"]
    assert terminals["n.xlane.xap1.xmt1.nsg13_lv_nmos"] == ("xlane.xap1.t1", "xlane.xap1.g", "0", "0")


def test_listing_without_lv_devices_fails():
    with pytest.raises(OpError):
        powerup.lv_terminals("  648 : q.x1.xq1.qnpn13g2 c b e s t model\n")


def ramps():
    t = np.linspace(0, 100e-9, 1001)
    up = np.clip(t / 20e-9, 0, 1)
    waves = {"v(d1)": 1.5 * up * (t < 60e-9) + 0.4 * (t >= 60e-9),
             "v(g1)": 0.3 * up,
             "v(d2)": np.zeros_like(t),
             "v(vdd)": 1.2 * up}
    terminals = {"n.x.xa.nsg13_lv_nmos": ("d1", "g1", "0", "0"),
                 "n.x.xb.nsg13_lv_pmos": ("d2", "vdd", "vdd", "vdd")}
    return t, waves, terminals


def test_pair_maximum_known_answer():
    t, waves, terminals = ramps()
    volts, device, when = powerup.pair_maximum(t, waves, terminals)
    assert volts == pytest.approx(1.5)
    assert device == "n.x.xa.nsg13_lv_nmos"
    assert 20e-9 <= when < 60e-9


def test_pair_maxima_of_each_device():
    t, waves, terminals = ramps()
    found = powerup.pair_maxima(t, waves, terminals)
    assert found["n.x.xa.nsg13_lv_nmos"][0] == pytest.approx(1.5)
    assert found["n.x.xb.nsg13_lv_pmos"][0] == pytest.approx(1.2)
    assert 19.9e-9 <= found["n.x.xb.nsg13_lv_pmos"][1] <= 20.2e-9


def test_pair_maximum_in_either_order():
    t, waves, terminals = ramps()
    backward = dict(reversed(list(terminals.items())))
    assert powerup.pair_maximum(t, waves, backward)[:2] == powerup.pair_maximum(t, waves, terminals)[:2]
    # the PMOS wins once its rival is lowered
    waves["v(d1)"] = 0.5 * waves["v(d1)"]
    volts, device, _ = powerup.pair_maximum(t, waves, backward)
    assert device == "n.x.xb.nsg13_lv_pmos"
    assert volts == pytest.approx(1.2)


def test_pair_maximum_inside_a_window():
    t, waves, terminals = ramps()
    volts, device, _ = powerup.pair_maximum(t, waves, terminals, window=(70e-9, 100e-9))
    assert volts == pytest.approx(1.2)
    assert device == "n.x.xb.nsg13_lv_pmos"


def test_missing_node_fails():
    t, waves, terminals = ramps()
    del waves["v(g1)"]
    with pytest.raises(OpError):
        powerup.pair_maximum(t, waves, terminals)


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 300e-9, 30001)
    tau = 10e-9
    rising = 1.0 - np.exp(-t / tau)
    expected = tau * math.log(1.0 / 1e-3)
    assert powerup.settle_time(t, rising, 0.0) == pytest.approx(expected, abs=0.05e-9)
    assert powerup.settle_time(t, 2.0 - rising, 0.0) == pytest.approx(expected, abs=0.05e-9)
    assert powerup.settle_time(t, rising, 20e-9) == pytest.approx(expected - 20e-9, abs=0.05e-9)


def test_settle_time_scales_with_tolerance():
    t = np.linspace(0, 300e-9, 30001)
    rising = 1.0 - np.exp(-t / 10e-9)
    assert powerup.settle_time(t, rising, 0.0, tolerance=1e-2) == pytest.approx(
        10e-9 * math.log(100.0), abs=0.05e-9)


def test_still_moving_at_the_end_fails():
    t = np.linspace(0, 300e-9, 3001)
    with pytest.raises(OpError):
        powerup.settle_time(t, t / 300e-9, 0.0)
    with pytest.raises(OpError):
        powerup.settle_time(t, 1.0 - np.exp(-t / 100e-9), 0.0)


def test_settle_time_after_the_record_fails():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(OpError):
        powerup.settle_time(t, np.ones_like(t), 200e-9)


def test_record_drops_repeated_points(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(" time v(a) v(b)\n0 0 1\n1e-9 0.5 1\n1e-9 0.6 1\n2e-9 1 1\n")
    t, waves = powerup.read_record(path)
    assert t.tolist() == [0, 1e-9, 2e-9]
    assert waves["v(a)"].tolist() == [0, 0.6, 1]


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(" time v(a)\n0 0\n1e-9 nan\n")
    with pytest.raises(OpError):
        powerup.read_record(path)
    path.write_text(" time v(a)\n0 0 1\n1e-9 0.5 1\n")
    with pytest.raises(OpError):
        powerup.read_record(path)
    with pytest.raises(OpError):
        powerup.read_record(tmp_path / "missing.txt")
