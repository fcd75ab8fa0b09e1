# ==============================================================================
# noise.py: equaliser noise at the slicer input, slicers' own noise
# ==============================================================================
import dataclasses
import math
import pathlib

import numpy as np

from viotap import model
from viotap.fit.common import FitError, _alter, _lane, read_columns
from viotap.fit.equaliser import equaliser_circuit

# ==============================================================================
# Constants
# ==============================================================================

NOISE_OPTION      = ".option itl1=100"        # KLU breaks .noise
NOISE_START       = 1e6
NOISE_STOP        = 100e9
NOISE_PER_DECADE  = 20

# slicers' own noise
SLICER_NOISE_CODE = 48                        # within the threshold codes of training, 45 to 59
BALANCE_START     = -0.02                     # error slicer input sweep (V)
BALANCE_STOP      = 0.16
BALANCE_STEP      = 1e-3
BALANCE_LIMIT     = 1e-3                      # error preamp output at its threshold (V)
REFERRAL_STOP     = 1e9                       # gains are averaged below here
GAIN_FLATNESS     = 0.1                       # spread of the gain below REFERRAL_STOP
SLICER_OUTPUTS    = {"data": "xslicer.mlp,xslicer.mln", "error": "xerr.mlp,xerr.mln"}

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


def _spectrum(path, columns):
    data = read_columns(path, columns)
    points = int(round(math.log10(NOISE_STOP / NOISE_START) * NOISE_PER_DECADE)) + 1
    if abs(data.shape[0] - points) > 1:
        raise FitError(f"{path.name} has {data.shape[0]} lines, expected {points}")
    return data


def analyse_noise(folder):
    data = _spectrum(pathlib.Path(folder) / "noise.txt", 2)
    return noise_rms(data[:, 0], data[:, 1])

# ==============================================================================
# Slicers' own noise
# ==============================================================================
# Both slicers sit on one ideal differential source, so the base current noise
# of their inputs, which the equaliser's noise run already holds at the slicer
# input, is shorted here. The clocks are held low, where each master latch
# tracks its preamp, and the output is taken at the master latch: what it
# holds at the clock edge is the noise of both stages, band-limited by both.


def slicer_noise_deck(vdd, code=SLICER_NOISE_CODE):
    """Output noise of both master latches with the error slicer at its threshold."""
    lane = _lane()
    irefs = " ".join(f"iref{i}" if i in (12, 13, 14) else "spare" for i in range(36))
    lines = [
        "* slicers' own noise, master latches tracking",
        lane.supplies(NOISE_OPTION),

        # bias, unused outputs into diode loads as in the slicer bench
        f"xbias {irefs}\n+ spares spares spares spares vcasc vcc vdd 0 bias",
        "xmspare spare spare 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=66",
        "xmspares spares spares 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=8",
        ".nodeset v(xbias.y)=0.508 v(xbias.x)=0.451 v(xbias.pgate)=0.610 v(xbias.gate)=0.610",
        "+ v(xbias.start)=0.004 v(xbias.base)=0.857 v(vcasc)=1.114",

        # inputs, the error slicer's offset by the threshold sweep
        "vcm cm 0 {vcc-1.1}",
        "vdiff diff 0 dc 0 ac 1",
        "voff off 0 dc 0",
        "edp dp cm diff 0 0.5",
        "edn dn cm diff 0 -0.5",
        "eep ep cm vol='0.5 * (v(diff) + v(off))'",
        "een en cm vol='-0.5 * (v(diff) + v(off))'",

        # clocks low, error strobe on
        "vckp ckp vcc -0.275",
        "vckn ckn vcc -0.025",
        "vwp wp vcc -0.025",
        "vwn wn vcc -0.275",

        "xslicer dp dn ckp ckn dqp dqn iref12 vcasc vcc vdd 0 slicer",
        "xerr ep en ckp ckn wp wn thp thn errp errn iref13 vcasc vcc vdd 0 errslicer",
        "xthr t0 t1 t2 t3 t4 t5 thp thn iref14 vcasc vcc vdd 0 thrdac",
        "xcdqp dqp 0 cparasitic c=20f",
        "xcdqn dqn 0 cparasitic c=20f",
        "xcerp errp 0 cparasitic c=20f",
        "xcern errn 0 cparasitic c=20f",
        *(f"vt{bit} t{bit} 0 {vdd if (code >> bit) & 1 else 0.0}" for bit in range(6)),
    ]
    sweep = f"dec {NOISE_PER_DECADE} {NOISE_START:.4e} {NOISE_STOP:.4e}"
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=7",
               f"dc voff {BALANCE_START} {BALANCE_STOP} {BALANCE_STEP}",
               "let preamp = v(xerr.prep) - v(xerr.pren)",
               "meas dc threshold when preamp=0",
               "alter voff dc = $&threshold",
               "op",
               "let preamp = v(xerr.prep) - v(xerr.pren)",
               "wrdata balance.txt v(off) preamp"]
    for plot, (name, output) in zip(("noise1", "noise3"), SLICER_OUTPUTS.items()):
        control += [f"noise v({output}) vdiff {sweep}",
                    f"setplot {plot}",
                    f"wrdata {name}.txt onoise_spectrum inoise_spectrum"]
    return "\n".join(lines), control


def referred_rms(freq, output, referred, stop=REFERRAL_STOP):
    """Input-referred rms and gain: the whole band's output rms over the gain below stop.

    output is the output density and referred the input-referred density,
    both V/sqrt(Hz). Above the preamp's bandwidth the input-referred density
    rises as the gain falls, so integrating it would weight noise that the
    latch never sees.
    """
    freq = np.asarray(freq, dtype=float)
    output = np.asarray(output, dtype=float)
    referred = np.asarray(referred, dtype=float)
    if output.shape != freq.shape or referred.shape != freq.shape:
        raise FitError("noise spectra of unequal lengths")
    if np.any(referred <= 0):
        raise FitError("input-referred density must be positive")
    low = freq <= stop
    if np.count_nonzero(low) < 2:
        raise FitError(f"fewer than two noise lines below {stop:.3g} Hz")
    gains = output[low] / referred[low]
    gain = float(np.mean(gains))
    if not gain > 0 or np.ptp(gains) > GAIN_FLATNESS * gain:
        raise FitError(f"the gain below {stop:.3g} Hz is not flat "
                       f"({gains.min():.3g} to {gains.max():.3g})")
    return noise_rms(freq, output) / gain, gain


@dataclasses.dataclass
class SlicerNoise:
    data: float            # input-referred rms (V)
    error: float
    data_gain: float       # slicer input to master latch below REFERRAL_STOP
    error_gain: float
    threshold: float       # error slicer input at its threshold (V)


def _balance(path):
    """Error slicer input and its preamp output at the operating point of the noise runs."""
    try:
        lines = path.read_text().splitlines()
        names = lines[0].split()
        values = [float(value) for value in lines[1].split()]
    except (OSError, IndexError, ValueError) as error:
        raise FitError(f"unreadable run output {path}: {error}") from error
    if len(lines) != 2 or len(values) != len(names) or "v(off)" not in names \
            or "preamp" not in names or not np.all(np.isfinite(values)):
        raise FitError(f"{path}: expected one row of v(off) and preamp")
    return values[names.index("v(off)")], values[names.index("preamp")]


def analyse_slicer_noise(folder):
    folder = pathlib.Path(folder)
    threshold, preamp = _balance(folder / "balance.txt")
    if not BALANCE_START < threshold < BALANCE_STOP or abs(preamp) > BALANCE_LIMIT:
        raise FitError(f"the error slicer is off its threshold: {preamp * 1e3:.3g} mV at its "
                       f"preamp with {threshold * 1e3:.4g} mV in")
    found = {}
    for name in SLICER_OUTPUTS:
        data = _spectrum(folder / f"{name}.txt", 3)
        found[name] = referred_rms(data[:, 0], data[:, 1], data[:, 2])
    return SlicerNoise(found["data"][0], found["error"][0], found["data"][1],
                       found["error"][1], threshold)
