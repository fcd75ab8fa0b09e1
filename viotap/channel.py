# ==============================================================================
# channel.py: fibre and board trace channel models
# ==============================================================================
"""Fibre and trace models shared by the benches and the bit-by-bit model.

The trace values of benches/lib/channel.sp come from this module. Print them
with ``python3 -m viotap.channel`` and paste the lines into the library
whenever a constant below changes. benches/lib/fibres.sp is written whole by
``python3 -m viotap.channel --fibres > benches/lib/fibres.sp``.
"""
import argparse
import dataclasses
import math
import numbers
import re

import numpy as np
from scipy import optimize, signal

# ==============================================================================
# Constants
# ==============================================================================

UI                  = 100e-12
LOSS_FREQUENCY      = 5e9
BESSEL_ORDER        = 4
LADDER_CAPACITANCE  = 1e-12
SPREAD_FRACTION     = 0.05

TRACE_LENGTH        = 0.03
TRACE_DELAY         = 180e-12
TRACE_IMPEDANCE     = 50.0
TRACE_SEGMENTS      = 100
COPPER_DC_PER_M     = 1.6
SKIN_AT_5GHZ_PER_M  = 92.0
LOSS_TANGENT        = 0.02
BRANCH_CORNERS      = (0.1e9, 0.5e9, 2.5e9, 12.5e9, 62.5e9)
FIT_BAND            = (200e6, 30e9)


@dataclasses.dataclass(frozen=True)
class Fibre:
    """Bessel low-pass of loss_db at 5 GHz, then modes of (amplitude, delay in s).

    The modes are summed in proportion to their amplitudes, so the DC gain is 1.
    """
    name: str
    loss_db: float
    modes: tuple = ((1.0, 0.0),)

    def __post_init__(self):
        if not isinstance(self.name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", self.name):
            raise ValueError(f"fibre name {self.name!r} must be a word")
        if not _finite(self.loss_db) or not self.loss_db > 0:
            raise ValueError(f"fibre {self.name}: loss_db must be a positive number")
        try:
            modes = tuple((amplitude, delay) for amplitude, delay in self.modes)
        except (TypeError, ValueError) as error:
            raise ValueError(f"fibre {self.name}: modes must be (amplitude, delay) pairs") \
                from error
        if not modes:
            raise ValueError(f"fibre {self.name}: no mode")
        for amplitude, delay in modes:
            if not (_finite(amplitude) and _finite(delay)):
                raise ValueError(f"fibre {self.name}: a mode is not two finite numbers")
            if delay < 0:
                raise ValueError(f"fibre {self.name}: a mode delay is negative")
        if not sum(amplitude for amplitude, _ in modes) > 0:
            raise ValueError(f"fibre {self.name}: mode amplitudes must have a positive sum")
        object.__setattr__(self, "loss_db", float(self.loss_db))
        object.__setattr__(self, "modes", tuple((float(a), float(d)) for a, d in modes))

    @property
    def total(self):
        return sum(amplitude for amplitude, _ in self.modes)


def _finite(value):
    return (not isinstance(value, bool) and isinstance(value, numbers.Real)
            and math.isfinite(value))


SHORT = Fibre("short", 5.0)
LONG = Fibre("long", 9.0, ((1.0, 0.0), (0.4, 150e-12)))
DEEP = Fibre("deep", 12.0, ((1.0, 0.0), (1.0, 150e-12)))
FIBRES = {fibre.name: fibre for fibre in (SHORT, LONG, DEEP)}


def fibre_from(value):
    """A Fibre from a Fibre, a name in FIBRES or a dict of name, loss_db and modes."""
    if isinstance(value, Fibre):
        return value
    if isinstance(value, str):
        if value in FIBRES:
            return FIBRES[value]
        raise ValueError(f"unknown fibre {value!r}, expected one of {sorted(FIBRES)}")
    if isinstance(value, dict):
        if set(value) != {"name", "loss_db", "modes"}:
            raise ValueError(f"a fibre needs exactly name, loss_db and modes, not {sorted(value)}")
        if not isinstance(value["modes"], (list, tuple)):
            raise ValueError("fibre modes must be a list of [amplitude, delay]")
        return Fibre(value["name"], value["loss_db"], tuple(value["modes"]))
    raise ValueError(f"a fibre must be a Fibre, a name or a dict, not {value!r}")


def fibre_dict(fibre):
    """The JSON form of a fibre."""
    fibre = fibre_from(fibre)
    return {"name": fibre.name, "loss_db": fibre.loss_db,
            "modes": [list(mode) for mode in fibre.modes]}

# ==============================================================================
# Bessel low-pass
# ==============================================================================


def bessel_cutoff(loss_db, frequency=LOSS_FREQUENCY, order=BESSEL_ORDER):
    """Cutoff (rad/s) of scipy's analog Bessel that loses loss_db at frequency."""
    if not loss_db > 0:
        raise ValueError("loss_db must be positive")
    num, den = signal.bessel(order, 1.0, analog=True)
    target = 10 ** (-loss_db / 20)

    def excess(x):
        return abs(np.polyval(num, 1j * x) / np.polyval(den, 1j * x)) - target

    ratio = optimize.brentq(excess, 1e-6, 1e3, xtol=1e-14, rtol=1e-14)
    return 2 * np.pi * frequency / ratio


def bessel_filter(loss_db, order=BESSEL_ORDER):
    """Numerator and denominator in s of the low-pass, DC gain 1."""
    return signal.bessel(order, bessel_cutoff(loss_db, order=order), analog=True)


def bessel_sections(loss_db):
    """(w0, Q) of each second-order section, lowest Q first."""
    _, den = bessel_filter(loss_db)
    poles = np.roots(den)
    upper = sorted((pole for pole in poles if pole.imag > 0), key=lambda p: p.imag)
    sections = [(abs(pole), abs(pole) / (-2 * pole.real)) for pole in upper]
    return sorted(sections, key=lambda section: section[1])


def ladder(loss_db, capacitance=LADDER_CAPACITANCE):
    """Series R and L of each RLC section, over a shunt capacitance."""
    values = []
    for w0, quality in bessel_sections(loss_db):
        inductance = 1 / (w0 ** 2 * capacitance)
        resistance = np.sqrt(inductance / capacitance) / quality
        values.append((resistance, inductance))
    return values


def _step_and_ramp(loss_db, t):
    """Step and ramp responses of the low-pass, exact, zero for t < 0."""
    num, den = bessel_filter(loss_db)
    residues, poles, _ = signal.residue(num, np.polymul(den, [1, 0]))
    t = np.asarray(t, dtype=float)
    inside = np.clip(t, 0, None)[..., None]
    growth = np.exp(poles * inside)
    step = np.real(np.sum(residues * growth, axis=-1))
    ramp = np.zeros_like(step)
    for residue, pole in zip(residues, poles):
        if abs(pole) < 1e-6 * abs(poles).max():
            ramp = ramp + np.real(residue) * np.clip(t, 0, None)
        else:
            ramp = ramp + np.real(residue / pole * (np.exp(pole * inside[..., 0]) - 1))
    return np.where(t > 0, step, 0.0), np.where(t > 0, ramp, 0.0)

# ==============================================================================
# Fibres
# ==============================================================================


def fibre_response(fibre, freq):
    """Complex transfer of a fibre at freq (Hz)."""
    fibre = fibre_from(fibre)
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    num, den = bessel_filter(fibre.loss_db)
    lowpass = np.polyval(num, 1j * omega) / np.polyval(den, 1j * omega)
    split = sum(amplitude * np.exp(-1j * omega * delay) for amplitude, delay in fibre.modes)
    return lowpass * split / fibre.total


def fibre_pulse(fibre, t, ui=UI, edge=0.0):
    """Response to a unit pulse of one UI that starts (50% point) at t = 0.

    edge is the 20 to 80% time of linear edges, 0 for an ideal rectangle.
    """
    fibre = fibre_from(fibre)
    t = np.asarray(t, dtype=float)
    ramp_time = edge / 0.6

    def one_mode(shift):
        start = t - shift
        if ramp_time == 0:
            step, _ = _step_and_ramp(fibre.loss_db, start)
            step_late, _ = _step_and_ramp(fibre.loss_db, start - ui)
            return step - step_late
        total = np.zeros_like(t)
        for offset, sign in ((-ramp_time / 2, 1), (ramp_time / 2, -1),
                             (ui - ramp_time / 2, -1), (ui + ramp_time / 2, 1)):
            _, ramp = _step_and_ramp(fibre.loss_db, start - offset)
            total += sign * ramp
        return total / ramp_time

    pulse = sum(amplitude * one_mode(delay) for amplitude, delay in fibre.modes)
    return pulse / fibre.total


def pulse_spread(t, pulse, fraction=SPREAD_FRACTION):
    """Span (s) from the first to the last crossing of fraction x peak."""
    t = np.asarray(t, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if t.size < 3 or t.size != pulse.size or np.any(np.diff(t) <= 0):
        raise ValueError("need at least 3 samples on an ascending time grid")
    if not np.all(np.isfinite(pulse)):
        raise ValueError("pulse holds NaN or inf")
    level = fraction * pulse.max()
    above = np.nonzero(pulse >= level)[0]
    first, last = above[0], above[-1]
    if first == 0 or last == t.size - 1:
        raise ValueError("pulse is above the level at an end of the record")

    def crossing(low, high):
        share = (level - pulse[low]) / (pulse[high] - pulse[low])
        return t[low] + share * (t[high] - t[low])

    return crossing(last + 1, last) - crossing(first - 1, first)

# ==============================================================================
# Board trace
# ==============================================================================


def _fit_branches(target, freq, corners=BRANCH_CORNERS):
    """Non-negative weights of x^2/(1+x^2) branches matching target(freq)."""
    ratio = freq[:, None] / np.asarray(corners)[None, :]
    basis = ratio ** 2 / (1 + ratio ** 2)
    weights, _ = optimize.nnls(basis / target[:, None], np.ones_like(freq))
    return weights


def trace_segment():
    """Element values of one segment of one side of the trace."""
    count = TRACE_SEGMENTS
    inductance = TRACE_IMPEDANCE * TRACE_DELAY
    capacitance = TRACE_DELAY / TRACE_IMPEDANCE
    corners = np.asarray(BRANCH_CORNERS)
    band = np.logspace(*np.log10(FIT_BAND), 400)

    skin = SKIN_AT_5GHZ_PER_M * TRACE_LENGTH * np.sqrt(band / LOSS_FREQUENCY)
    skin_r = _fit_branches(skin, band)
    skin_l = skin_r / (2 * np.pi * corners)

    conductance = 2 * np.pi * band * capacitance * LOSS_TANGENT
    dielectric_g = _fit_branches(conductance, band)
    dielectric_c = dielectric_g / (2 * np.pi * corners)

    # Branch inductance and capacitance that remain at 5 GHz are taken out of
    # the main L and C, so the line is 50 ohm and 180 ps at that frequency.
    x = LOSS_FREQUENCY / corners
    main_l = inductance - np.sum(skin_l / (1 + x ** 2))
    main_c = capacitance - np.sum(dielectric_c / (1 + x ** 2))

    return {
        "rdc": COPPER_DC_PER_M * TRACE_LENGTH / count,
        "skin_r": skin_r / count,
        "skin_l": skin_l / count,
        "l": main_l / count,
        "c": main_c / count,
        "diel_r": np.where(dielectric_g > 0, count / np.maximum(dielectric_g, 1e-30), np.inf),
        "diel_c": dielectric_c / count,
    }


def trace_response(freq, reference=TRACE_IMPEDANCE):
    """S21 of one side of the trace between reference-ohm ports."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    s = 1j * omega
    values = trace_segment()
    series = values["rdc"] + s * values["l"]
    for resistance, inductance in zip(values["skin_r"], values["skin_l"]):
        if resistance > 0:
            series = series + resistance * s * inductance / (resistance + s * inductance)
    shunt = s * values["c"]
    for resistance, capacitance in zip(values["diel_r"], values["diel_c"]):
        if capacitance > 0:
            shunt = shunt + s * capacitance / (1 + s * resistance * capacitance)

    a, b = np.ones_like(s), np.zeros_like(s)
    c, d = np.zeros_like(s), np.ones_like(s)
    for _ in range(TRACE_SEGMENTS):
        a, b, c, d = (a + b * shunt, b, c + d * shunt, d)
        a, b, c, d = (a, a * series + b, c, c * series + d)
    return 2 / (a + b / reference + c * reference + d)

# ==============================================================================
# Generated SPICE values
# ==============================================================================


def spice_values():
    """Lines of trace element values for benches/lib/channel.sp."""
    values = trace_segment()
    lines = ["* trace_segment", f"Rdc   {values['rdc']:.6g}"]
    for index, (resistance, inductance) in enumerate(
            zip(values["skin_r"], values["skin_l"]), 1):
        lines.append(f"Rskin{index} {resistance:.6g}  Lskin{index} {inductance:.6g}")
    lines.append(f"Lline {values['l']:.6g}")
    lines.append(f"Cline {values['c']:.6g}")
    for index, (resistance, capacitance) in enumerate(
            zip(values["diel_r"], values["diel_c"]), 1):
        lines.append(f"Rdiel{index} {resistance:.6g}  Cdiel{index} {capacitance:.6g}")
    return lines


def _element(name, *fields):
    """One netlist line, nodes in columns of eight."""
    return name.ljust(10) + "".join(field.ljust(8) for field in fields[:-1]) + fields[-1]


def fibre_subcircuit(fibre):
    """Lines of subcircuit fibre_<name>, built on bessel4 of channel.sp.

    Every delayed mode runs through a matched lossless line, driven at twice
    the mode voltage so that the far end carries it at unit gain.
    """
    fibre = fibre_from(fibre)
    (r1, l1), (r2, l2) = ladder(fibre.loss_db)
    lowpass = f"bessel4  r1={r1:.6g}  l1={l1:.6g}  r2={r2:.6g}  l2={l2:.6g}"
    if len(fibre.modes) == 1:
        modes = "one mode"
    else:
        modes = "modes of " + ", ".join(f"{amplitude:g} at {delay * 1e12:g} ps"
                                        for amplitude, delay in fibre.modes)
    lines = [f"* {fibre.loss_db:g} dB at 5 GHz, {modes}",
             f".subckt fibre_{fibre.name} in out"]
    if fibre.modes == ((1.0, 0.0),):
        lines.append(_element("Xlowpass", "in", "out", lowpass))
        lines.append(f".ends fibre_{fibre.name}")
        return lines

    lines.append(_element("Xlowpass", "in", "mode", lowpass))
    taps = []
    for index, (amplitude, delay) in enumerate(fibre.modes, 1):
        if delay == 0:
            taps.append(("mode", amplitude))
            continue
        lines += [_element(f"Esend{index}", f"send{index}", "0", "mode", "0", "2"),
                  _element(f"Rsend{index}", f"send{index}", f"near{index}", "50"),
                  _element(f"Tmode{index}", f"near{index}", "0", f"far{index}", "0",
                           f"z0=50 td={delay * 1e12:.6g}p"),
                  _element(f"Rfar{index}", f"far{index}", "0", "50")]
        taps.append((f"far{index}", amplitude))
    for index, (node, amplitude) in enumerate(taps, 1):
        high = "out" if index == 1 else f"sum{index - 1}"
        low = "0" if index == len(taps) else f"sum{index}"
        lines.append(_element(f"Esum{index}", high, low, node, "0",
                              f"{amplitude / fibre.total:.12g}"))
    lines.append(f".ends fibre_{fibre.name}")
    return lines


def fibres_library(fibres=None):
    """Text of benches/lib/fibres.sp: a subcircuit for each fibre (all of FIBRES by default)."""
    fibres = list(FIBRES.values()) if fibres is None else [fibre_from(f) for f in fibres]
    rule = "* " + "=" * 78
    lines = [rule, "* fibres.sp: fibre subcircuits, generated", rule,
             "* Written by \"python3 -m viotap.channel --fibres > benches/lib/fibres.sp\"",
             "* from the fibres of viotap/channel.py. Do not edit, change the fibre",
             "* there and write the file again. Needs bessel4 of channel.sp."]
    for fibre in fibres:
        lines.append("")
        lines += fibre_subcircuit(fibre)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Print generated SPICE of the channel.")
    parser.add_argument("--fibres", action="store_true",
                        help="print benches/lib/fibres.sp instead of the trace values")
    args = parser.parse_args()
    if args.fibres:
        print(fibres_library(), end="")
    else:
        print("\n".join(spice_values()))


if __name__ == "__main__":
    main()
