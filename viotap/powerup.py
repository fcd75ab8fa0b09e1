# ==============================================================================
# powerup.py: terminal voltages and bias settling over a supply ramp
# ==============================================================================
import math

import numpy as np

from viotap.oppoint import DEVICE_LINE, OpError

LV_LEAVES = ("nsg13_lv_nmos", "nsg13_lv_pmos")


# ==============================================================================
# Listing and records
# ==============================================================================
def lv_terminals(text):
    """Drain, gate, source and bulk nodes of every sg13_lv device in a listing."""
    devices = {}
    for line in text.splitlines():
        match = DEVICE_LINE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        if not name.startswith("n.") or name.rsplit(".", 1)[-1] not in LV_LEAVES:
            continue
        nodes = rest.split()[:4]
        if len(nodes) != 4:
            raise OpError(f"fewer than four terminals in: {line.strip()}")
        devices[name] = tuple(nodes)
    if not devices:
        raise OpError("the listing names no sg13_lv device")
    return devices


def read_record(path):
    """Time and named columns of a wrdata file written with wr_vecnames."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise OpError(f"unreadable record {path}") from error
    if len(names) < 2 or data.shape[1] != len(names) or data.shape[0] < 2:
        raise OpError(f"unreadable record {path}")
    if not np.all(np.isfinite(data)):
        raise OpError(f"{path}: a value is not a number")
    # ngspice repeats a time point at breakpoints; keep the last of each
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    return data[:, 0], {name: data[:, column] for column, name in enumerate(names) if column}


def node_key(node):
    return f"v({node})"


# ==============================================================================
# Figures
# ==============================================================================
def pair_maxima(t, waves, terminals, window=None):
    """Largest voltage across two terminals of each device, and when.

    Returns {device: (volts, time)}. waves maps "v(node)" to its samples;
    node 0 is ground. window (start, stop) limits the search in time.
    """
    keep = np.ones(len(t), dtype=bool)
    if window is not None:
        keep = (t >= window[0]) & (t <= window[1])
    if not np.any(keep):
        raise OpError("no sample inside the window")
    if not terminals:
        raise OpError("no sg13_lv device to check")
    zero = np.zeros(np.count_nonzero(keep))
    found = {}
    for name, nodes in terminals.items():
        levels = []
        for node in nodes:
            if node == "0":
                levels.append(zero)
            elif node_key(node) in waves:
                levels.append(waves[node_key(node)][keep])
            else:
                raise OpError(f"no record of node {node} of {name}")
        stack = np.array(levels)
        spread = stack.max(axis=0) - stack.min(axis=0)
        index = int(np.argmax(spread))
        found[name] = (float(spread[index]), float(t[keep][index]))
    return found


def pair_maximum(t, waves, terminals, window=None):
    """The worst device of pair_maxima(): (volts, device, time)."""
    found = pair_maxima(t, waves, terminals, window)
    name = max(found, key=lambda item: (found[item][0], item))
    return found[name][0], name, found[name][1]


def settle_time(t, v, start, tolerance=1e-3, guard=0.2):
    """Time from start until v stays within tolerance of its final value.

    Fails when v leaves the band within the last guard share of the record
    after start, since its final value is then not known.
    """
    after = t >= start
    if np.count_nonzero(after) < 2:
        raise OpError("the record ends before the supplies are up")
    span = t[-1] - start
    outside = np.nonzero(after & (np.abs(v - v[-1]) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = int(outside[-1])
    # crossing into the band, between the last sample outside and the next
    if last + 1 < len(t):
        level = v[-1] + math.copysign(tolerance, v[last] - v[-1])
        fraction = (v[last] - level) / (v[last] - v[last + 1])
        crossing = t[last] + fraction * (t[last + 1] - t[last])
    else:
        crossing = t[last]
    if crossing > t[-1] - guard * span:
        raise OpError(f"not settled within {tolerance * 1e3:.1f} mV before the last "
                      f"{guard * span * 1e9:.0f} ns of the record")
    return float(crossing - start)
