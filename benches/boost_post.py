#!/usr/bin/env python3
# ==============================================================================
# boost_post.py: two-tap boost and section figures
# ==============================================================================
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from viotap.measure import group_delay  # noqa: E402

VECTORS = ("pad", "e0", "e1", "out")
REFERENCE_FREQUENCY = 1e6
DELAY_FREQUENCY = 1e9
BOOST_FREQUENCY = 5e9


def read_table(path, names=VECTORS):
    """Frequency and the named complex vectors of a wrdata file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")

    # wr_vecnames writes each complex vector's name over both of its columns
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if lines[0].split() != expected:
        raise ValueError(f"{path}: header {lines[0].split()} is not {expected}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise ValueError(f"{path}:{number}: expected {len(expected)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    if len(rows) < 3:
        raise ValueError(f"{path} holds fewer than 3 points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds NaN or inf")
    freq = table[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: frequencies do not ascend")
    if not freq[0] <= REFERENCE_FREQUENCY < BOOST_FREQUENCY <= freq[-1]:
        raise ValueError(f"{path} does not span 1 MHz to 5 GHz")
    vectors = {name: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k]
               for k, name in enumerate(names)}
    return freq, vectors


def magnitude_at(freq, response, frequency):
    return float(np.interp(frequency, freq, np.abs(response)))


def polarity(freq, response, frequency=REFERENCE_FREQUENCY):
    """+1 where the response at frequency is in phase, -1 where it is inverted.

    The phase must lie within 30 degrees of 0 or 180 degrees there; anything
    between has no clear polarity and raises ValueError.
    """
    value = complex(np.interp(frequency, freq, response.real),
                    np.interp(frequency, freq, response.imag))
    if abs(value.real) < np.cos(np.radians(30)) * abs(value):
        raise ValueError(f"the phase at {frequency:g} Hz is "
                         f"{np.degrees(np.angle(value)):.1f} deg, neither 0 nor 180")
    return 1 if value.real > 0 else -1


def boost_figures(freq, vectors):
    """Boost of the TIA output over the pad, its polarity, and the first section's delay and gain."""
    for name in VECTORS:
        if np.any(np.abs(vectors[name]) == 0):
            raise ValueError(f"{name} carries no signal at some frequency")
    equaliser = vectors["out"] / vectors["pad"]
    section = vectors["e1"] / vectors["e0"]
    gain_dc = magnitude_at(freq, equaliser, REFERENCE_FREQUENCY)
    gain_5g = magnitude_at(freq, equaliser, BOOST_FREQUENCY)
    return {
        "boost_db":         20 * np.log10(gain_5g / gain_dc),
        "polarity":         polarity(freq, equaliser),
        "gain_dc":          gain_dc,
        "gain_5g":          gain_5g,
        "section_gd_ps":    group_delay(freq, section, DELAY_FREQUENCY) * 1e12,
        "section_gain_dc":  magnitude_at(freq, section, REFERENCE_FREQUENCY),
        "section_gain_5g":  magnitude_at(freq, section, BOOST_FREQUENCY),
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = boost_figures(*read_table(folder / "boost.txt"))
    except ValueError as error:
        print(f"boost_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
