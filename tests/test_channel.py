# ==============================================================================
# test_channel.py: channel library, stimulus and source tests
# ==============================================================================
import json
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from viotap import channel, prbs  # noqa: E402

NGRUN = ROOT / "scripts" / "ngrun.py"
LIBRARY = ROOT / "benches" / "lib" / "channel.sp"
FIBRE_LIBRARY = ROOT / "benches" / "lib" / "fibres.sp"
CASES = ROOT / "tests" / "cases"

LOSS_TOLERANCE_DB = 0.1
PULSE_TOLERANCE = 0.02


def three_modes():
    return channel.fibre_from(json.loads((CASES / "fibre_three.json").read_text()))


def simulate(folder, case, outputs):
    """Run tests/cases/CASE.sp at typical in folder, load its wrdata files."""
    (folder / "lib").mkdir(exist_ok=True)
    shutil.copy(LIBRARY, folder / "lib" / "channel.sp")
    shutil.copy(FIBRE_LIBRARY, folder / "lib" / "fibres.sp")
    deck = folder / f"{case}.sp"
    shutil.copy(CASES / f"{case}.sp", deck)

    # An empty cell folder keeps the channel runs apart from the IP cells.
    cells = folder / "cells"
    cells.mkdir(exist_ok=True)
    result = subprocess.run(
        [sys.executable, str(NGRUN), str(deck), str(folder), "--corner", "typ",
         "--cells", str(cells)],
        capture_output=True, text=True)
    log = (folder / "run.log").read_text() if (folder / "run.log").exists() else ""
    assert result.returncode == 0, log[-3000:]
    missing = [name for name in outputs if not (folder / name).exists()]
    assert not missing, f"no {missing} written:\n{log[-3000:]}"
    return {name: np.loadtxt(folder / name) for name in outputs}


def complex_columns(table):
    return table[:, 0], table[:, 1] + 1j * table[:, 2]

# ==============================================================================
# Fibres
# ==============================================================================


@pytest.fixture(scope="module")
def fibre_ac(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fibre_ac")
    return simulate(folder, "fibre_ac", ["short.txt", "mode.txt", "long.txt"])


@pytest.mark.parametrize("output, loss_db", [("short.txt", 5.0), ("mode.txt", 9.0)])
def test_fibre_loss_at_5ghz(fibre_ac, output, loss_db):
    freq, h = complex_columns(fibre_ac[output])
    at_5ghz = np.interp(channel.LOSS_FREQUENCY, freq, np.abs(h))
    assert -20 * np.log10(at_5ghz) == pytest.approx(loss_db, abs=LOSS_TOLERANCE_DB)


@pytest.mark.parametrize("output, fibre", [("short.txt", channel.SHORT),
                                           ("long.txt", channel.LONG)])
def test_fibre_matches_model(fibre_ac, output, fibre):
    freq, h = complex_columns(fibre_ac[output])
    assert np.max(np.abs(h - channel.fibre_response(fibre, freq))) < 1e-3


def test_pulse_spread_of_triangle():
    t = np.linspace(-1e-9, 1e-9, 2001)
    triangle = np.clip(1 - np.abs(t - 0.1e-9) / 200e-12, 0, None)
    assert channel.pulse_spread(t, triangle) == pytest.approx(1.9 * 200e-12, rel=1e-6)
    assert channel.pulse_spread(t, triangle, 0.5) == pytest.approx(200e-12, rel=1e-6)
    with pytest.raises(ValueError):
        channel.pulse_spread(t, np.where(t > 0, np.nan, triangle))
    with pytest.raises(ValueError):
        channel.pulse_spread(t[::-1], triangle)


@pytest.fixture(scope="module")
def long_pulse(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fibre_pulse")
    table = simulate(folder, "fibre_pulse", ["pulse.txt"])["pulse.txt"]
    return table[:, 0], table[:, 1]


def test_long_fibre_pulse_matches_model(long_pulse):
    t, pulse = long_pulse
    # The deck's pulse has 1 ps ramps with their 50% points 100 ps apart.
    model = channel.fibre_pulse(channel.LONG, t - 200.5e-12, edge=0.6e-12)
    assert np.max(np.abs(pulse - model)) < 1e-3 * model.max()


@pytest.fixture(scope="module")
def three_mode_pulse(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fibre_modes")
    (folder / "lib").mkdir()
    (folder / "lib" / "modes.sp").write_text(channel.fibres_library([three_modes()]))
    table = simulate(folder, "fibre_modes", ["pulse.txt"])["pulse.txt"]
    return table[:, 0], table[:, 1]


def test_three_mode_subcircuit_matches_model(three_mode_pulse):
    t, pulse = three_mode_pulse
    model = channel.fibre_pulse(three_modes(), t - 200.5e-12, edge=0.6e-12)
    assert np.max(np.abs(pulse - model)) < 1e-3 * model.max()


def test_modes_of_a_known_fibre():
    freq = np.array([0.0, 1e9, 3.333e9, 5e9])
    lowpass = channel.fibre_response(channel.Fibre("plain", 9.0), freq)
    expected = lowpass * (1 + 0.4 * np.exp(-2j * np.pi * freq * 150e-12)) / 1.4
    assert np.allclose(channel.fibre_response(channel.LONG, freq), expected, rtol=0, atol=1e-12)
    # 0.4 of a mode 150 ps late cancels 0.6 / 1.4 of the first at 3.333 GHz
    assert abs(channel.fibre_response(channel.LONG, freq)[2]) == pytest.approx(
        abs(lowpass[2]) * 0.6 / 1.4, rel=1e-3)
    three = three_modes()
    assert channel.fibre_response(three, [0.0])[0] == pytest.approx(1.0, abs=1e-12)
    t = np.linspace(-0.2e-9, 2e-9, 4001)
    step = t[1] - t[0]
    assert np.sum(channel.fibre_pulse(three, t)) * step == pytest.approx(channel.UI, rel=1e-3)


def test_fibre_pulse_sums_its_modes():
    t = np.linspace(-0.2e-9, 1.5e-9, 801)
    one = channel.fibre_pulse(channel.Fibre("one", 7.0), t)
    late = channel.fibre_pulse(channel.Fibre("late", 7.0, ((1.0, 80e-12),)), t)
    assert np.allclose(late, channel.fibre_pulse(channel.Fibre("one", 7.0), t - 80e-12))
    both = channel.fibre_pulse(channel.Fibre("both", 7.0, ((1.0, 0.0), (-0.5, 80e-12))), t)
    assert np.allclose(both, (one - 0.5 * late) / 0.5)


def test_fibre_forms_resolve_alike():
    assert channel.fibre_from("long") is channel.LONG
    assert channel.fibre_from(channel.LONG) is channel.LONG
    assert channel.fibre_from(channel.fibre_dict(channel.LONG)) == channel.LONG
    assert channel.fibre_from({"name": "long", "loss_db": 9, "modes": [[1, 0], [0.4, 150e-12]]}) \
        == channel.LONG


@pytest.mark.parametrize("value", [
    None, 5, "medium", "LONG", [9.0, [[1.0, 0.0]]],
    {"name": "x", "loss_db": 9.0},
    {"name": "x", "loss_db": 9.0, "modes": [[1.0, 0.0]], "spare": 1},
    {"name": "x", "loss_db": 0.0, "modes": [[1.0, 0.0]]},
    {"name": "x", "loss_db": float("nan"), "modes": [[1.0, 0.0]]},
    {"name": "x", "loss_db": "9", "modes": [[1.0, 0.0]]},
    {"name": "x", "loss_db": 9.0, "modes": []},
    {"name": "x", "loss_db": 9.0, "modes": [[1.0]]},
    {"name": "x", "loss_db": 9.0, "modes": [[1.0, 0.0, 1.0]]},
    {"name": "x", "loss_db": 9.0, "modes": "1 0"},
    {"name": "x", "loss_db": 9.0, "modes": [[1.0, -1e-12]]},
    {"name": "x", "loss_db": 9.0, "modes": [[float("inf"), 0.0]]},
    {"name": "x", "loss_db": 9.0, "modes": [[1.0, None]]},
    {"name": "x", "loss_db": 9.0, "modes": [[1.0, 0.0], [-1.0, 1e-12]]},
    {"name": "two words", "loss_db": 9.0, "modes": [[1.0, 0.0]]},
    {"name": "", "loss_db": 9.0, "modes": [[1.0, 0.0]]},
])
def test_garbled_fibres_raise(value):
    with pytest.raises(ValueError):
        channel.fibre_from(value)


@pytest.mark.xfail(strict=True, reason="listed miss: the long fibre as defined spreads over "
                   "3.84 UI above 5% of its peak; see signoff/pending, channel-pulse-spread")
def test_long_fibre_pulse_spreads_4_to_5_ui(long_pulse):
    t, pulse = long_pulse
    spread = channel.pulse_spread(t, pulse) / channel.UI
    assert 4.0 <= spread <= 5.0, f"spread {spread:.3f} UI"

# ==============================================================================
# Trace
# ==============================================================================


@pytest.fixture(scope="module")
def trace_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trace_pulse")
    return simulate(folder, "trace_pulse", ["s21.txt", "pulse.txt"])


def test_trace_pulse_matches_s21(trace_run):
    freq, s21 = complex_columns(trace_run["s21.txt"])
    assert freq[0] == 0 and np.allclose(np.diff(freq), freq[1] - freq[0])

    # Trapezoid of the deck: 41.667 ps ramps, 100 ps between 50% points
    ramp, top, delay = 41.6667e-12, 58.3333e-12, 100e-12
    width = top + ramp
    centre = delay + ramp + top / 2
    source = width * np.sinc(freq * width) * np.sinc(freq * ramp) \
        * np.exp(-2j * np.pi * freq * centre)

    count = 2 * (freq.size - 1)
    step = freq[1] - freq[0]
    expected = np.fft.irfft(s21 / 2 * source, count) * count * step
    times = np.arange(count) / (count * step)

    t, pulse = trace_run["pulse.txt"][:, 0], trace_run["pulse.txt"][:, 1]
    window = times <= t[-1]
    simulated = np.interp(times[window], t, pulse)
    error = np.max(np.abs(simulated - expected[window]))
    assert error < PULSE_TOLERANCE * expected.max()


def test_trace_matches_ladder_model(trace_run):
    freq, s21 = complex_columns(trace_run["s21.txt"])
    assert np.max(np.abs(s21 - channel.trace_response(freq))) < 1e-3


def test_trace_loss_and_delay(trace_run):
    freq, s21 = complex_columns(trace_run["s21.txt"])
    loss = -20 * np.log10(np.abs(s21[freq == channel.LOSS_FREQUENCY][0]))
    assert 0.5 <= loss <= 1.0
    phase = np.unwrap(np.angle(s21))
    index = int(np.argmin(np.abs(freq - channel.LOSS_FREQUENCY)))
    delay = -(phase[index + 1] - phase[index - 1]) / (2 * np.pi * (freq[index + 1] - freq[index - 1]))
    assert delay == pytest.approx(channel.TRACE_DELAY, rel=0.03)

# ==============================================================================
# Bench source
# ==============================================================================


def test_tx_out_starts_at_zero(tmp_path):
    bits = prbs.prbs7(20)
    t_first = prbs.write_pwl(tmp_path / "emf.pwl", bits)
    table = simulate(tmp_path, "tx_zero", ["pad.txt"])["pad.txt"]
    t, pad = table[:, 0], table[:, 1]
    assert t[0] == 0
    assert abs(pad[0]) < 1e-3

    # matched 50 ohm termination halves the EMF
    middles = t_first + (np.arange(bits.size) + 0.5) * 100e-12
    inside = middles < t[-1]
    expected = np.where(bits[inside] == 1, 0.1, -0.1)
    assert np.interp(middles[inside], t, pad) == pytest.approx(expected, abs=2e-3)

# ==============================================================================
# Library values against the generator
# ==============================================================================


def library_text():
    return LIBRARY.read_text()


def test_fibre_library_is_generated():
    assert FIBRE_LIBRARY.read_text() == channel.fibres_library()


def test_ladder_values_match_generator():
    text = FIBRE_LIBRARY.read_text()
    for fibre in channel.FIBRES.values():
        body = text.split(f".subckt fibre_{fibre.name} ")[1].split(".ends")[0]
        found = dict(re.findall(r"\b([rl][12])=(\S+)", body))
        (r1, l1), (r2, l2) = channel.ladder(fibre.loss_db)
        expected = {"r1": r1, "l1": l1, "r2": r2, "l2": l2}
        for name, value in expected.items():
            assert float(found[name]) == pytest.approx(value, rel=1e-5), (fibre.name, name)


def test_trace_values_match_generator():
    text = library_text()
    body = text.split(".subckt trace_segment")[1].split(".ends")[0]
    found = {}
    for line in body.splitlines()[1:]:
        fields = line.split()
        if len(fields) == 4:
            found[fields[0]] = float(fields[3])
    values = channel.trace_segment()
    expected = {"Rdc": values["rdc"], "Lline": values["l"], "Cline": values["c"]}
    for index in range(len(channel.BRANCH_CORNERS)):
        expected[f"Rskin{index + 1}"] = values["skin_r"][index]
        expected[f"Lskin{index + 1}"] = values["skin_l"][index]
        expected[f"Rdiel{index + 1}"] = values["diel_r"][index]
        expected[f"Cdiel{index + 1}"] = values["diel_c"][index]
    assert set(found) == set(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-5), name

# ==============================================================================
# PRBS7 and PWL
# ==============================================================================


def test_prbs7_period_and_balance():
    bits = prbs.prbs7(3 * 127)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits[:127], bits[127:254])
    for period in range(1, 127):
        assert not np.array_equal(bits[period:period + 127], bits[:127])
    assert int(bits[:127].sum()) == 64


def test_prbs7_recurrence_and_seed():
    bits = prbs.prbs7(200)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])
    assert list(bits[:7]) == [0, 0, 0, 0, 0, 0, 1]
    assert not np.array_equal(prbs.prbs7(50, seed=0x01), bits[:50])
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)


def read_pwl(path):
    text = path.read_text()
    head, _, rest = text.partition("PWL(")
    numbers = [float(word) for word in rest.replace("+", " ").replace(")", " ").split()]
    return head.split(), np.array(numbers[0::2]), np.array(numbers[1::2])


def test_write_pwl_levels_and_edges(tmp_path):
    bits = np.array([1, 1, 0, 1, 0, 0, 0, 1])
    path = tmp_path / "emf.pwl"
    t_first = prbs.write_pwl(path, bits, ui=100e-12, amplitude=0.4, edge=25e-12, t_start=1e-9)
    head, times, values = read_pwl(path)
    assert head == ["Vemf", "emf", "0"]
    assert np.all(np.diff(times) > 0)
    assert t_first == pytest.approx(1e-9 + 25e-12 / 0.6 / 2)

    assert np.interp(0.999e-9, times, values) == 0
    middles = t_first + (np.arange(bits.size) + 0.5) * 100e-12
    assert np.interp(middles, times, values) == pytest.approx(np.where(bits == 1, 0.2, -0.2))

    # 20 to 80% time of the falling edge at the third bit
    boundary = t_first + 2 * 100e-12
    fine = np.linspace(boundary - 50e-12, boundary + 50e-12, 100001)
    wave = np.interp(fine, times, values)
    crossed = fine[np.nonzero(wave <= 0.2 - 0.2 * 0.4)[0][0]], fine[np.nonzero(wave <= 0.2 - 0.8 * 0.4)[0][0]]
    assert crossed[1] - crossed[0] == pytest.approx(25e-12, abs=0.01e-12)
    assert np.interp(boundary, times, values) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("bits, edge", [([], 25e-12), ([0, 2, 1], 25e-12), ([0, 1], 80e-12)])
def test_write_pwl_rejects_bad_input(tmp_path, bits, edge):
    with pytest.raises(ValueError):
        prbs.write_pwl(tmp_path / "emf.pwl", bits, edge=edge)
