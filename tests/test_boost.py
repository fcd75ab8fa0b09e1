# ==============================================================================
# test_boost.py: known-answer tests of the boost figures
# ==============================================================================
import importlib
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

post = importlib.import_module("boost_post")

TAU = 70e-12
SECTION_GAIN = 0.9
TAP_RATIO = 0.6
PAD = 0.5


def grid():
    return np.geomspace(1e6, 20e9, 861)


def allpass(freq, tau=TAU):
    s = 2j * np.pi * freq
    return (1 - s * tau) / (1 + s * tau)


def two_tap(freq, sign=-1):
    """Ideal equaliser: tap 0 on the input, tap 1 on one all-pass section."""
    pad = np.full(freq.size, PAD, dtype=complex)
    e0 = 1.1 * pad
    e1 = SECTION_GAIN * allpass(freq) * e0
    out = 1.4 * (e0 + sign * TAP_RATIO * e1)
    return {"pad": pad, "e0": e0, "e1": e1, "out": out}


def expected_boost_db(sign=-1):
    low = abs(1 + sign * TAP_RATIO * SECTION_GAIN * allpass(np.array([1e6]))[0])
    high = abs(1 + sign * TAP_RATIO * SECTION_GAIN * allpass(np.array([5e9]))[0])
    return 20 * np.log10(high / low)


def write(path, freq, vectors, names=post.VECTORS):
    header = ["frequency"] + [name for name in names for _ in range(2)]
    lines = [" ".join(header)]
    for k, frequency in enumerate(freq):
        fields = [frequency]
        for name in names:
            fields += [vectors[name][k].real, vectors[name][k].imag]
        lines.append(" ".join(f"{value:.7e}" for value in fields))
    path.write_text("\n".join(lines) + "\n")
    return path

# ==============================================================================
# Known answers
# ==============================================================================


def test_subtracting_tap_boosts():
    freq = grid()
    figures = post.boost_figures(freq, two_tap(freq))
    # by hand: |1 - 0.54 exp(-j 131.0 deg)| / (1 - 0.54) = 1.4144 / 0.46
    assert expected_boost_db() == pytest.approx(9.757, abs=0.005)
    assert figures["boost_db"] == pytest.approx(expected_boost_db(), abs=0.01)


def test_adding_tap_cuts():
    freq = grid()
    figures = post.boost_figures(freq, two_tap(freq, sign=+1))
    assert figures["boost_db"] < -5
    assert figures["boost_db"] == pytest.approx(expected_boost_db(sign=+1), abs=0.01)


def test_gains_are_output_over_pad():
    freq = grid()
    figures = post.boost_figures(freq, two_tap(freq))
    low = 1.1 * 1.4 * abs(1 - TAP_RATIO * SECTION_GAIN * allpass(np.array([1e6]))[0])
    assert figures["gain_dc"] == pytest.approx(low, rel=1e-3)
    assert figures["gain_5g"] / figures["gain_dc"] == pytest.approx(
        10 ** (expected_boost_db() / 20), rel=1e-3)


def test_polarity_follows_the_sign_of_the_dc_gain():
    freq = grid()
    vectors = two_tap(freq)
    assert post.boost_figures(freq, vectors)["polarity"] == 1
    inverted = dict(vectors, out=-vectors["out"])
    figures = post.boost_figures(freq, inverted)
    assert figures["polarity"] == -1
    # the inversion leaves the magnitude, and so the boost, as it was
    assert figures["boost_db"] == pytest.approx(expected_boost_db(), abs=0.01)


def test_polarity_is_read_at_the_lowest_frequency_not_at_5ghz():
    freq = grid()
    vectors = two_tap(freq)
    # an output that turns through 180 degrees only above 1 GHz is still in phase at DC
    turned = vectors["out"] * np.exp(-1j * np.pi * np.clip(freq / 2e9, 0, 1))
    assert post.boost_figures(freq, dict(vectors, out=turned))["polarity"] == 1


def test_quadrature_output_has_no_polarity():
    freq = grid()
    vectors = two_tap(freq)
    with pytest.raises(ValueError, match="neither 0 nor 180"):
        post.boost_figures(freq, dict(vectors, out=1j * vectors["out"]))


def test_section_delay_and_gain():
    freq = grid()
    figures = post.boost_figures(freq, two_tap(freq))
    omega = 2 * np.pi * 1e9
    delay = 2 * TAU / (1 + (omega * TAU) ** 2)
    assert figures["section_gd_ps"] == pytest.approx(delay * 1e12, rel=2e-3)
    assert figures["section_gain_dc"] == pytest.approx(SECTION_GAIN, rel=1e-6)
    assert figures["section_gain_5g"] == pytest.approx(SECTION_GAIN, rel=1e-6)


def test_file_round_trip(tmp_path):
    freq = grid()
    path = write(tmp_path / "boost.txt", freq, two_tap(freq))
    figures = post.boost_figures(*post.read_table(path))
    assert figures["boost_db"] == pytest.approx(expected_boost_db(), abs=0.01)

# ==============================================================================
# Bad input
# ==============================================================================


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        post.read_table(tmp_path / "boost.txt")


def test_garbled_value_fails(tmp_path):
    freq = grid()
    path = write(tmp_path / "boost.txt", freq, two_tap(freq))
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError, match="not a number"):
        post.read_table(path)


def test_short_row_fails(tmp_path):
    freq = grid()
    path = write(tmp_path / "boost.txt", freq, two_tap(freq))
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError, match="columns"):
        post.read_table(path)


def test_vectors_in_other_order_fail(tmp_path):
    freq = grid()
    path = write(tmp_path / "boost.txt", freq, two_tap(freq), names=("pad", "e0", "out", "e1"))
    with pytest.raises(ValueError, match="header"):
        post.read_table(path)


def test_sweep_short_of_5ghz_fails(tmp_path):
    freq = np.geomspace(1e6, 4e9, 400)
    path = write(tmp_path / "boost.txt", freq, two_tap(freq))
    with pytest.raises(ValueError, match="span"):
        post.read_table(path)


def test_nan_fails(tmp_path):
    freq = grid()
    vectors = two_tap(freq)
    vectors["out"][300] = np.nan
    path = write(tmp_path / "boost.txt", freq, vectors)
    with pytest.raises(ValueError, match="NaN"):
        post.read_table(path)


def test_dead_output_fails():
    freq = grid()
    vectors = two_tap(freq)
    vectors["out"][:] = 0
    with pytest.raises(ValueError, match="no signal"):
        post.boost_figures(freq, vectors)


def test_main_fails_without_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
