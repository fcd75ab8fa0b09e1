# ==============================================================================
# oppoint.py: safe-operating-area figures from an ngspice operating point
# ==============================================================================
"""Read device names from `listing e` and their bias from `print @dev[...]`.

npn13G2 devices report vbe and vbc of the intrinsic VBIC transistor; sg13_lv
devices report vds, vgs, vsb and vdss (the PSP saturation voltage). A current
source is an sg13_lv device whose leaf instance name starts with xmt. One
transient can be read in several code states, each block of prints after a
line "op state NAME" and the simulation time "op_time = T".
"""
import math
import re

import numpy as np

HBT_PARAMS = ("vbe", "vbc")
MOS_PARAMS = ("vds", "vgs", "vsb", "vdss")
DEVICE_LINE = re.compile(r"^\s*(?:\d+\s*:\s*)?([qn]\.\S+)\s+(.*)$")
_PRINT = re.compile(r"^\s*@([qn]\.[^\[\s]+)\[(\w+)\]\s*=\s*(\S+)\s*$")
_STATE = re.compile(r"^\s*op state (\S+)\s*$")
_TIME = re.compile(r"^\s*op_time\s*=\s*(\S+)\s*$")

# figure and the column of bias_table() it is taken from
COLUMNS = {
    "hbt_vce_max_v": "vce",
    "hbt_vbc_max_v": "vbc",
    "lv_vmax_v":     "vmax",
    "tail_margin_v": "margin",
}


class OpError(ValueError):
    pass


# ==============================================================================
# Listing and prints
# ==============================================================================
def parse_listing(text):
    """Devices of an expanded listing: a list of (name, kind), kind hbt or lv."""
    devices = []
    for line in text.splitlines():
        match = DEVICE_LINE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        leaf = name.rsplit(".", 1)[-1]
        if name.startswith("q.") and leaf.startswith("qnpn13g2"):
            devices.append((name, "hbt"))
        elif name.startswith("n.") and leaf in ("nsg13_lv_nmos", "nsg13_lv_pmos"):
            devices.append((name, "lv"))
    if not devices:
        raise OpError("the listing names no npn13G2 or sg13_lv device")
    return devices


def probe_lines(devices):
    lines = []
    for name, kind in devices:
        params = HBT_PARAMS if kind == "hbt" else MOS_PARAMS
        lines.extend(f"print @{name}[{param}]" for param in params)
    return lines


def parse_prints(text):
    values = {}
    for line in text.splitlines():
        if not line.lstrip().startswith("@"):
            continue
        match = _PRINT.match(line)
        if not match:
            raise OpError(f"unparsed operating-point line: {line.strip()}")
        name, param, value = match.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise OpError(f"unparsed value in: {line.strip()}") from error
        if not math.isfinite(number):
            raise OpError(f"not a number in: {line.strip()}")
        values.setdefault(name, {})[param] = number
    return values


def state_lines(name):
    """Control lines that open the block of a state: its marker and time."""
    return ["let op_time = time[length(time) - 1]", f"echo op state {name}", "print op_time"]


def split_states(text, names):
    """Blocks of a log by state: {name: (time, text)}, in the order of names.

    Every state must appear exactly once, in order, with one time line.
    """
    marks = []
    lines = text.splitlines()
    for number, line in enumerate(lines):
        match = _STATE.match(line)
        if match:
            marks.append((match.group(1), number))
    found = [name for name, _ in marks]
    if found != list(names):
        raise OpError(f"the log holds the states {found}, expected {list(names)}")
    blocks = {}
    ends = [number for _, number in marks[1:]] + [len(lines)]
    for (name, start), end in zip(marks, ends):
        block = lines[start + 1:end]
        times = [_TIME.match(line) for line in block]
        times = [match.group(1) for match in times if match]
        if len(times) != 1:
            raise OpError(f"state {name}: {len(times)} time lines, expected one")
        try:
            time = float(times[0])
        except ValueError as error:
            raise OpError(f"state {name}: unparsed time {times[0]}") from error
        if not math.isfinite(time):
            raise OpError(f"state {name}: time {times[0]}")
        blocks[name] = (time, "\n".join(block))
    return blocks


def is_current_source(name):
    parts = name.split(".")
    return len(parts) >= 2 and parts[-2].startswith("xmt")


# ==============================================================================
# Figures
# ==============================================================================
def bias_table(devices, values):
    """One row a device: Vce and forward Vbc, or the largest terminal pair and
    the saturation margin of a current source (None elsewhere)."""
    rows = []
    for name, kind in devices:
        params = HBT_PARAMS if kind == "hbt" else MOS_PARAMS
        bias = values.get(name)
        if bias is None or any(param not in bias for param in params):
            raise OpError(f"no operating point for {name}")
        row = {"name": name, "kind": kind, "vce": None, "vbc": None,
               "vmax": None, "margin": None}
        if kind == "hbt":
            row["vce"] = bias["vbe"] - bias["vbc"]
            row["vbc"] = max(bias["vbc"], 0.0)
        else:
            vds, vgs, vsb = bias["vds"], bias["vgs"], bias["vsb"]
            pairs = (vds, vgs, vsb, vgs - vds, vds + vsb, vgs + vsb)
            row["vmax"] = max(abs(v) for v in pairs)
            if is_current_source(name):
                row["margin"] = abs(vds) - abs(bias["vdss"])
        rows.append(row)
    return rows


def figures(devices, values):
    """The four operating-point figures, with the device that sets each."""
    rows = bias_table(devices, values)
    result = {}
    for figure, column in COLUMNS.items():
        found = [(row[column], row["name"]) for row in rows if row[column] is not None]
        if not found:
            kind = {"vce": "npn13G2", "vbc": "npn13G2", "vmax": "sg13_lv",
                    "margin": "current source (xmt...)"}[column]
            raise OpError(f"no {kind} device in the operating point")
        result[figure] = min(found) if column == "margin" else max(found)
    return result


def worst_over_states(results):
    """The worst of each figure over states: {figure: (value, device, state)}.

    results maps a state to the output of figures(). Of equal values the
    earlier state is kept.
    """
    worst = {}
    for state, figures_of_state in results.items():
        for figure, (value, device) in figures_of_state.items():
            low = COLUMNS[figure] == "margin"
            held = worst.get(figure)
            if held is None or (value < held[0] if low else value > held[0]):
                worst[figure] = (value, device, state)
    if not worst:
        raise OpError("no state was read")
    return worst


def misses(rows, limits):
    """Every device beyond a limit: (figure, name, value, excess), worst first.

    limits maps a figure to {"max": x} or {"min": y}. The excess is positive.
    """
    found = []
    for figure, bounds in limits.items():
        column = COLUMNS[figure]
        for row in rows:
            value = row[column]
            if value is None:
                continue
            if "max" in bounds and value > bounds["max"]:
                found.append((figure, row["name"], value, value - bounds["max"]))
            if "min" in bounds and value < bounds["min"]:
                found.append((figure, row["name"], value, bounds["min"] - value))
    return sorted(found, key=lambda item: (item[0], -item[3], item[1]))


def misses_over_states(rows_by_state, limits):
    """Every device beyond a limit in some state, at its worst state.

    Returns (figure, name, value, excess, state), worst first.
    """
    worst = {}
    for state, rows in rows_by_state.items():
        for figure, name, value, excess in misses(rows, limits):
            held = worst.get((figure, name))
            if held is None or excess > held[2]:
                worst[(figure, name)] = (value, state, excess)
    found = [(figure, name, value, excess, state)
             for (figure, name), (value, state, excess) in worst.items()]
    return sorted(found, key=lambda item: (item[0], -item[3], item[1]))


# ==============================================================================
# Settling
# ==============================================================================
def record_drift(path, names, start, span):
    """Largest move of any column of a wrdata record over [start, start + span].

    Returns (drift, name). The record holds a time column and one column per
    name; a record that is short, garbled or does not cover the span fails.
    """
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise OpError(f"unreadable record {path}") from error
    if data.shape[1] != 1 + len(names) or not np.all(np.isfinite(data)):
        raise OpError(f"unreadable record {path}")
    keep = (data[:, 0] >= start) & (data[:, 0] <= start + span)
    if np.count_nonzero(keep) < 2 or data[keep, 0][-1] < start + 0.9 * span:
        raise OpError(f"{path} does not cover {start * 1e9:.1f} to "
                      f"{(start + span) * 1e9:.1f} ns")
    window = data[keep, 1:]
    drift = np.max(np.abs(window - window[0]), axis=0)
    worst = int(np.argmax(drift))
    return float(drift[worst]), names[worst]


# ==============================================================================
# Cell of a device
# ==============================================================================
def _logical_lines(text):
    line = ""
    for raw in text.splitlines():
        stripped = re.split(r";|\s\$(?:\s|$)", raw, maxsplit=1)[0].rstrip()
        if stripped.lstrip().startswith("+"):
            line += " " + stripped.lstrip()[1:]
            continue
        if line:
            yield line
        line = stripped
    if line:
        yield line


def instance_cells(text):
    """Subcircuit of each instance, per enclosing subcircuit.

    Returns {subckt: {instance: subckt of the instance}}, lower case. The top
    level of a deck is under the key "".
    """
    table = {"": {}}
    current = ""
    for line in _logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
            table.setdefault(current, {})
        elif keyword == ".ends":
            current = ""
        elif keyword.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if names:
                table[current][keyword] = names[-1].lower()
    return table


def cell_of(name, table):
    """Innermost subcircuit of the project that holds a device.

    "n.xlane.xeq.xap1.xmt1.nsg13_lv_nmos" gives "apsec" when apsec is in the
    table. Instances of kit subcircuits (npn13G2, sg13_lv_nmos) end the walk.
    """
    parts = name.lower().split(".")[1:-1]
    scope = ""
    for part in parts:
        child = table.get(scope, {}).get(part)
        if child is None or child not in table:
            break
        scope = child
    if not scope:
        raise OpError(f"no subcircuit of the project holds {name}")
    return scope
