# ==============================================================================
# test_noise.py: slicers' own noise, deck and referral
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from viotap import fit  # noqa: E402
from viotap.fit import noise  # noqa: E402

FREQ = np.logspace(6, 11, 101)
BAND = FREQ[-1] - FREQ[0]

# ==============================================================================
# Referral
# ==============================================================================


def test_flat_output_over_a_flat_gain():
    output = np.full(FREQ.size, 20e-9)
    rms, gain = noise.referred_rms(FREQ, output, output / 4)
    assert gain == pytest.approx(4.0, rel=1e-12)
    assert rms == pytest.approx(20e-9 * np.sqrt(BAND) / 4, rel=1e-9)


def test_gain_comes_from_below_the_referral_stop():
    """A pole at 10 GHz on a flat source: the whole band at the output over the low gain."""
    roll = 1 / np.sqrt(1 + (FREQ / 10e9) ** 2)
    output = 30e-9 * roll
    rms, gain = noise.referred_rms(FREQ, output, np.full(FREQ.size, 5e-9))
    expected = np.sqrt(np.trapezoid(output ** 2, FREQ)) / np.mean(6 * roll[FREQ <= 1e9])
    assert gain == pytest.approx(6.0, rel=0.01)
    assert rms == pytest.approx(expected, rel=1e-9)

    # integrating the input-referred density instead would overstate it
    assert rms < 0.5 * fit.noise_rms(FREQ, np.full(FREQ.size, 5e-9))


@pytest.mark.parametrize("output, referred", [
    (np.full(FREQ.size, 20e-9), np.where(FREQ < 1e7, 5e-9, 10e-9)),
    (np.full(FREQ.size, 20e-9), np.zeros(FREQ.size)),
    (np.full(FREQ.size, 20e-9), np.full(FREQ.size - 1, 5e-9)),
])
def test_referral_refuses_bad_spectra(output, referred):
    with pytest.raises(fit.FitError):
        noise.referred_rms(FREQ, output, referred)


def test_referral_needs_lines_below_the_stop():
    high = np.logspace(9.5, 11, 31)
    with pytest.raises(fit.FitError):
        noise.referred_rms(high, np.full(31, 20e-9), np.full(31, 5e-9))

# ==============================================================================
# Run outputs
# ==============================================================================


def write_run(folder, data=(15e-9, 15.0), error=(45e-9, 6.0), balance=(0.088, 2e-6)):
    for name, (density, gain) in (("data", data), ("error", error)):
        rows = [f"{f:.7e} {density:.7e} {density / gain:.7e}" for f in FREQ]
        (folder / f"{name}.txt").write_text(
            " frequency onoise_spectrum inoise_spectrum\n" + "\n".join(rows) + "\n")
    (folder / "balance.txt").write_text(
        f" vcc v(off) preamp\n 2.5 {balance[0]:.7e} {balance[1]:.7e}\n")


def test_each_slicer_from_its_own_file(tmp_path):
    write_run(tmp_path)
    found = noise.analyse_slicer_noise(tmp_path)
    assert found.data == pytest.approx(15e-9 * np.sqrt(BAND) / 15, rel=1e-6)
    assert found.error == pytest.approx(45e-9 * np.sqrt(BAND) / 6, rel=1e-6)
    assert (found.data_gain, found.error_gain) == pytest.approx((15.0, 6.0), rel=1e-6)
    assert found.threshold == pytest.approx(0.088)

    write_run(tmp_path, data=(45e-9, 6.0), error=(15e-9, 15.0))
    swapped = noise.analyse_slicer_noise(tmp_path)
    assert (swapped.data, swapped.error) == pytest.approx((found.error, found.data), rel=1e-9)


@pytest.mark.parametrize("damage", ["short", "nan", "missing", "columns"])
@pytest.mark.parametrize("name", ["data", "error"])
def test_damaged_spectra_raise(tmp_path, name, damage):
    write_run(tmp_path)
    path = tmp_path / f"{name}.txt"
    lines = path.read_text().splitlines()
    if damage == "short":
        path.write_text("\n".join(lines[:-10]))
    elif damage == "nan":
        path.write_text("\n".join(lines[:40] + ["nan 1e-8 1e-9"] + lines[41:]))
    elif damage == "missing":
        path.unlink()
    else:
        path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines))
    with pytest.raises(fit.FitError):
        noise.analyse_slicer_noise(tmp_path)


@pytest.mark.parametrize("text", [None, "", " vcc v(off) preamp\n", " vcc v(off)\n 2.5 0.088\n",
                                  " vcc v(off) preamp\n 2.5 0.088 x\n",
                                  " vcc v(off) preamp\n 2.5 0.088 nan\n"])
def test_damaged_balance_raises(tmp_path, text):
    write_run(tmp_path)
    path = tmp_path / "balance.txt"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(fit.FitError):
        noise.analyse_slicer_noise(tmp_path)


@pytest.mark.parametrize("balance", [(0.088, 5e-3), (0.088, -5e-3), (-0.02, 1e-6),
                                     (0.16, 1e-6), (0.2, 1e-6)])
def test_error_slicer_off_its_threshold_raises(tmp_path, balance):
    """The preamp off zero, or an input at an end of the sweep or beyond it."""
    write_run(tmp_path, balance=balance)
    with pytest.raises(fit.FitError):
        noise.analyse_slicer_noise(tmp_path)

# ==============================================================================
# Deck
# ==============================================================================


def test_slicer_noise_deck():
    circuit, control = noise.slicer_noise_deck(1.2)
    lines = circuit.splitlines()
    assert lines[0].startswith("* ")
    assert ".option itl1=100" in lines and "klu" not in circuit.lower()
    assert "set num_threads=1" in control

    # clocks low, so both master latches track; strobe on
    assert {"vckp ckp vcc -0.275", "vckn ckn vcc -0.025", "vwp wp vcc -0.025",
            "vwn wn vcc -0.275"} <= set(lines)

    # threshold code 48 = 110000b
    levels = {line.split()[0]: float(line.split()[3]) for line in lines
              if line.startswith("vt")}
    assert levels == {"vt0": 0.0, "vt1": 0.0, "vt2": 0.0, "vt3": 0.0, "vt4": 1.2, "vt5": 1.2}

    # every spectrum written from its own noise plot
    writes = [(control[index - 2], control[index - 1], line) for index, line in
              enumerate(control) if line.startswith("wrdata") and "spectrum" in line]
    assert writes == [
        ("noise v(xslicer.mlp,xslicer.mln) vdiff dec 20 1.0000e+06 1.0000e+11",
         "setplot noise1", "wrdata data.txt onoise_spectrum inoise_spectrum"),
        ("noise v(xerr.mlp,xerr.mln) vdiff dec 20 1.0000e+06 1.0000e+11",
         "setplot noise3", "wrdata error.txt onoise_spectrum inoise_spectrum")]
    assert control.index("alter voff dc = $&threshold") < control.index(writes[0][0])
