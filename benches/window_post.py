#!/usr/bin/env python3
# ==============================================================================
# window_post.py: window timing and device bias from window.txt
# ==============================================================================
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from viotap.measure import crossings  # noqa: E402

UI = 100e-12
SETTLE = 3e-9                # reset released at 2 ns, the dividers run by 3 ns


class WindowError(ValueError):
    pass


def read(path):
    """Named columns of a wrdata record; fails on a missing or garbled one."""
    path = pathlib.Path(path)
    try:
        names = path.read_text().split("\n", 1)[0].split()
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise WindowError(f"unreadable record {path}") from error
    if (not names or names[0] != "time" or table.shape[1] != len(names)
            or not np.all(np.isfinite(table))):
        raise WindowError(f"unreadable record {path}")
    keep = np.append(np.diff(table[:, 0]) > 0, True)
    return {name: table[keep, index] for index, name in enumerate(names)}


def window_timing(t, clock, window, start=SETTLE):
    """Rise, delay after the clock's last rising edge, and width of each whole window."""
    rises = crossings(t, window, 0.0, True)
    falls = crossings(t, window, 0.0, False)
    edges = crossings(t, clock, 0.0, True)
    found = []
    for rise in rises[rises > start]:
        before = edges[edges <= rise]
        after = falls[falls > rise]
        if len(before) and len(after):
            found.append((rise, rise - before[-1], after[0] - rise))
    if len(found) < 4:
        raise WindowError(f"{len(found)} whole windows after {start * 1e9:.1f} ns, fewer than 4")
    return np.array(found)


def device_extremes(column, start=SETTLE):
    """Per device: largest intrinsic Vbc and its time, smallest Vce and its time."""
    t = column["time"]
    keep = t >= start
    devices = sorted(key[:-4] for key in column if key.endswith("_vbc"))
    if not devices:
        raise WindowError("the record holds no device")
    rows = []
    for name in devices:
        if name + "_vbe" not in column:
            raise WindowError(f"no Vbe for {name}")
        vbc = column[name + "_vbc"][keep]
        vce = column[name + "_vbe"][keep] - vbc
        high, low = int(np.argmax(vbc)), int(np.argmin(vce))
        rows.append((name, float(vbc[high]), float(t[keep][high]), float(vce[low]),
                     float(t[keep][low])))
    return rows


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1
                          else os.environ.get("SIGNOFF_DIR", "."))
    column = read(folder / "window.txt")
    windows = window_timing(column["time"], column["ck"], column["win"])
    rows = device_extremes(column)
    print(f"* {'device':<10} {'vbc_max_v':>10} {'at_ns':>8} {'vce_min_v':>10} {'at_ns':>8}")
    for name, vbc, t_vbc, vce, t_vce in rows:
        print(f"* {name:<10} {vbc:10.4f} {t_vbc * 1e9:8.3f} {vce:10.4f} {t_vce * 1e9:8.3f}")
    worst_vbc = max(rows, key=lambda row: row[1])
    worst_vce = min(rows, key=lambda row: row[3])
    periods = np.diff(windows[:, 0]) / UI
    print(f"* largest Vbc in {worst_vbc[0]}, smallest Vce in {worst_vce[0]}")
    print(f"window_vbc_max_v = {worst_vbc[1]:.4f}")
    print(f"window_vce_min_v = {worst_vce[3]:.4f}")
    print(f"window_delay_ps = {windows[:, 1].mean() * 1e12:.2f}")
    print(f"window_width_ps = {windows[:, 2].mean() * 1e12:.2f}")
    print(f"window_period_ui_min = {periods.min():.3f}")
    print(f"window_period_ui_max = {periods.max():.3f}")


if __name__ == "__main__":
    try:
        main()
    except WindowError as error:
        print(f"window_post: {error}", file=sys.stderr)
        sys.exit(1)
