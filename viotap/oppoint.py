# ==============================================================================
# oppoint.py: safe-operating-area figures from an ngspice operating point
# ==============================================================================
"""Read device names from `listing e` and their bias from `print @dev[...]`.

npn13G2 devices report vbe and vbc of the intrinsic VBIC transistor; sg13_lv
devices report vds, vgs, vsb and vdss (the PSP saturation voltage). A current
source is an sg13_lv device whose leaf instance name starts with xmt.
"""
import math
import re

HBT_PARAMS = ("vbe", "vbc")
MOS_PARAMS = ("vds", "vgs", "vsb", "vdss")
_DEVICE = re.compile(r"^\s*(?:\d+\s*:\s*)?([qn]\.\S+)\s+(.*)$")
_PRINT = re.compile(r"^\s*@([qn]\.[^\[\s]+)\[(\w+)\]\s*=\s*(\S+)\s*$")


class OpError(ValueError):
    pass


def parse_listing(text):
    """Devices of an expanded listing: a list of (name, kind), kind hbt or lv."""
    devices = []
    for line in text.splitlines():
        match = _DEVICE.match(line)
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


def is_current_source(name):
    parts = name.split(".")
    return len(parts) >= 2 and parts[-2].startswith("xmt")


def figures(devices, values):
    """The four operating-point figures, with the device that sets each."""
    vce = []
    vbc = []
    lv = []
    margin = []
    for name, kind in devices:
        params = HBT_PARAMS if kind == "hbt" else MOS_PARAMS
        bias = values.get(name)
        if bias is None or any(param not in bias for param in params):
            raise OpError(f"no operating point for {name}")
        if kind == "hbt":
            vce.append((bias["vbe"] - bias["vbc"], name))
            vbc.append((max(bias["vbc"], 0.0), name))
        else:
            vds, vgs, vsb = bias["vds"], bias["vgs"], bias["vsb"]
            pairs = (vds, vgs, vsb, vgs - vds, vds + vsb, vgs + vsb)
            lv.append((max(abs(v) for v in pairs), name))
            if is_current_source(name):
                margin.append((abs(vds) - abs(bias["vdss"]), name))
    if not vce:
        raise OpError("no npn13G2 device in the operating point")
    if not lv:
        raise OpError("no sg13_lv device in the operating point")
    if not margin:
        raise OpError("no current source (xmt...) in the operating point")
    return {
        "hbt_vce_max_v": max(vce),
        "hbt_vbc_max_v": max(vbc),
        "lv_vmax_v": max(lv),
        "tail_margin_v": min(margin),
    }
