# ==============================================================================
# noise.py: equaliser noise at the slicer input
# ==============================================================================
import math
import pathlib

import numpy as np

from viotap import model
from viotap.fit.common import FitError, _alter, _lane, read_columns
from viotap.fit.equaliser import equaliser_circuit

# ==============================================================================
# Constants
# ==============================================================================

NOISE_OPTION     = ".option itl1=100"         # KLU breaks .noise
NOISE_START      = 1e6
NOISE_STOP       = 100e9
NOISE_PER_DECADE = 20

# ==============================================================================
# Noise
# ==============================================================================


def noise_deck(vdd, controls):
    """Output noise at the slicer input at one set of codes, over 1 MHz to 100 GHz."""
    lane = _lane()
    delay, taps, _, _ = model.check_controls(controls)
    levels = dict(lane.delay_levels(delay, vdd))
    levels.update(lane.tap_levels(list(taps), vdd))
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=7", *_alter(levels),
               f"noise v(slp,sln) vemf dec {NOISE_PER_DECADE} {NOISE_START:.4e} "
               f"{NOISE_STOP:.4e}",
               "setplot noise1",
               "wrdata noise.txt onoise_spectrum"]
    return equaliser_circuit("equaliser noise at the slicer input", NOISE_OPTION), control


def noise_rms(freq, density):
    """rms of a noise density (V/sqrt(Hz)) over its frequencies, trapezoidal in f."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or np.any(density < 0):
        raise FitError("noise spectrum needs ascending frequencies and densities of zero or more")
    power = density ** 2
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(freq))))


def analyse_noise(folder):
    data = read_columns(pathlib.Path(folder) / "noise.txt", 2)
    points = int(round(math.log10(NOISE_STOP / NOISE_START) * NOISE_PER_DECADE)) + 1
    if abs(data.shape[0] - points) > 1:
        raise FitError(f"noise.txt has {data.shape[0]} lines, expected {points}")
    return noise_rms(data[:, 0], data[:, 1])
