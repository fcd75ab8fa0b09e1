#!/usr/bin/env python3
# ==============================================================================
# apsec_post.py: group delay and gain figures of apsec
# ==============================================================================
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from viotap.measure import group_delay  # noqa: E402

CODES = 8
DELAY_FREQUENCY = 1e9
GAIN_FREQUENCY = 5e9


def read_response(path):
    """Frequency and complex response from a wrdata file of one vector."""
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] == "frequency":
            continue
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected 3 columns")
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
    response = table[:, 1] + 1j * table[:, 2]
    if not freq[0] < DELAY_FREQUENCY < GAIN_FREQUENCY <= freq[-1]:
        raise ValueError(f"{path} does not span 1 to 5 GHz")
    return freq, response


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    delays = []
    try:
        for code in range(CODES):
            freq, response = read_response(folder / f"apsec_code{code}.txt")
            delay = group_delay(freq, response, DELAY_FREQUENCY) * 1e12
            magnitude = np.abs(response)
            delays.append(delay)
            figures[f"gd_code{code}_ps"] = delay
            figures[f"gain_dc_code{code}"] = magnitude[0]
            figures[f"gain_5g_code{code}"] = np.interp(GAIN_FREQUENCY, freq, magnitude)
    except ValueError as error:
        print(f"apsec_post: {error}", file=sys.stderr)
        return 1

    print(f"gd_min_ps = {min(delays):.3f}")
    print(f"gd_max_ps = {max(delays):.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
