#!/usr/bin/env python3
# ==============================================================================
# powerup.py: supply ramps of the lane at rest
# ==============================================================================
"""Ramp vcc and vdd in either order from 0 V and print, for each order, the
largest voltage across two terminals of an sg13_lv device and the time the
bias outputs take to settle within 1 mV once both supplies are up.
"""
import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import ngrun  # noqa: E402
import op  # noqa: E402
from viotap import oppoint, powerup  # noqa: E402

# ==============================================================================
# Ramps
# ==============================================================================
RAMP      = 1e-6             # each supply, 0 to full
HOLD      = 5e-6             # first supply alone
AFTER     = 2e-6             # both supplies up
STEP      = 2e-9             # record grid
MAX_STEP  = 1e-9
SETTLE_MV = 1.0
CHUNK     = 100              # vectors a wrdata file
ORDERS    = ("vdd_first", "vcc_first")


def timing(order):
    """Start of the vcc ramp, start of the vdd ramp, stop."""
    second = RAMP + HOLD
    stop = second + RAMP + AFTER
    return (second, 0.0, stop) if order == "vdd_first" else (0.0, second, stop)


def ramp(start, level):
    held = f" {start:.4e} 0" if start > 0 else ""
    return f"PWL(0 0{held} {start + RAMP:.4e} {level})"


def sources(order, vcc, vdd):
    """Ramped supplies, and the lane bench's clock, reset and code drivers at
    rest, scaled with the rail each one hangs from.

    A driver on the same rail cannot pull a pin below ground or above that
    rail while the rails ramp, so each rest level becomes a fixed share of
    its rail.
    """
    vcc_start, vdd_start, _ = timing(order)
    lines = [f"vcc vcc 0 {ramp(vcc_start, vcc)}",
             f"vdd vdd 0 {ramp(vdd_start, vdd)}"]
    for line in op.held_at_start(lane.clock_sources()).splitlines():
        name, plus, minus, value = line.split()
        if name.startswith("r"):
            lines.append(line)
        elif name.startswith("vck") and minus == "vcc":
            lines.append(f"e{name[1:]} {plus} 0 vcc 0 {1 + float(value) / vcc:.6f}")
        elif name == "vrst" and value == "{vdd}":
            lines.append(f"e{name[1:]} {plus} 0 vdd 0 1")
        else:
            raise oppoint.OpError(f"no ramped form of the bench source: {line}")
    levels = op.rest_levels(vdd)
    for pin in lane.code_pins():
        high = levels.get(pin, 0.0) > 0
        lines.append(f"e{pin} {pin}_src 0 vdd 0 1" if high else f"v{pin} {pin}_src 0 0")
        lines.append(f"r{pin} {pin}_src {pin} 1k")
    return "\n".join(lines)


def circuit(order, vcc, vdd):
    option, _ = lane.start_lines()
    return "\n".join([
        f"* lane power-up, {order.replace('_', ' ')}",
        lane.includes(),
        option,
        "vemf emf 0 0",
        lane.channel_chain("long"),
        sources(order, vcc, vdd),
        lane.lane_instance(),
    ])


def record_lines(nodes):
    """save and wrdata lines for the nodes, CHUNK vectors a file."""
    vectors = [powerup.node_key(node) for node in nodes]
    saves = [f"save {' '.join(vectors[i:i + CHUNK])}" for i in range(0, len(vectors), CHUNK)]
    writes = [f"wrdata record{i // CHUNK}.txt {' '.join(vectors[i:i + CHUNK])}"
              for i in range(0, len(vectors), CHUNK)]
    return saves, writes, len(writes)


def read_records(folder, count):
    t = None
    waves = {}
    for index in range(count):
        times, columns = powerup.read_record(folder / f"record{index}.txt")
        if t is not None and (len(times) != len(t) or abs(times[-1] - t[-1]) > 1e-15):
            raise oppoint.OpError(f"record{index}.txt has other time points")
        t = times
        waves.update(columns)
    return t, waves


# ==============================================================================
# One order
# ==============================================================================
def run_order(order, args, vcc, vdd):
    folder = args.rundir / order
    folder.mkdir(parents=True, exist_ok=True)
    text = circuit(order, vcc, vdd)
    vcc_start, vdd_start, stop = timing(order)

    op.simulate(text, ["listing e > listing.txt", "quit"], folder, "list", args.corner, args.temp)
    terminals = powerup.lv_terminals((folder / "listing.txt").read_text())
    bias = [f"xlane.{node}" for node in lane.BIAS_NODES]
    nodes = sorted({node for nodes in terminals.values() for node in nodes if node != "0"}
                   | set(bias) | {"vcc", "vdd"})
    saves, writes, count = record_lines(nodes)
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7", *saves,
               f"tran {STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e} uic", "linearize", *writes]
    op.simulate(text, control, folder, "ramp", args.corner, args.temp)
    t, waves = read_records(folder, count)
    if t[-1] < stop * (1 - 1e-6):
        raise oppoint.OpError(f"the {order} ramp stopped at {t[-1] * 1e9:.1f} ns")

    table = oppoint.instance_cells(op.hierarchy_text(text))
    limit = op.op_limits()["lv_vmax_v"]["max"]
    both_up = max(vcc_start, vdd_start) + RAMP
    windows = [(f"{order}_lv_vmax_v", None)]
    if vdd_start > vcc_start:
        windows.append((f"{order}_lv_vmax_vdd_off_v", (0.0, vdd_start)))
    results = []
    for name, window in windows:
        found = powerup.pair_maxima(t, waves, terminals, window)
        volts, device, when = powerup.pair_maximum(t, waves, terminals, window)
        over = sorted((value, device) for device, (value, _) in found.items() if value > limit)
        cells = sorted({oppoint.cell_of(device, table) for _, device in over})
        results.append((name, f"{volts:.4f}",
                        f"{device} ({oppoint.cell_of(device, table)}) at {when * 1e9:.0f} ns, "
                        f"{len(over)} devices over {limit} V"
                        + (f" in {', '.join(cells)}" if cells else "")))

    settle = [(powerup.settle_time(t, waves[powerup.node_key(node)], both_up,
                                   SETTLE_MV * 1e-3), node) for node in bias]
    slowest, node = max(settle)
    final = waves[powerup.node_key(node)][-1]
    results.append((f"{order}_bias_settle_ns", f"{slowest * 1e9:.1f}",
                    f"{node}, final {final:.4f} V, from {both_up * 1e9:.0f} ns"))
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--rundir")
    parser.add_argument("--order", choices=ORDERS, action="append")
    args = parser.parse_args()
    args.rundir = pathlib.Path(args.rundir or os.environ.get("SIGNOFF_DIR")
                               or ROOT / "runs" / f"powerup_{args.corner}").resolve()
    args.rundir.mkdir(parents=True, exist_ok=True)
    corner = ngrun.corners()[args.corner]
    vcc, vdd = float(corner["params"]["vcc"]), float(corner["vdd"])
    for order in args.order or ORDERS:
        for name, value, about in run_order(order, args, vcc, vdd):
            print(f"* {name}: {about}")
            print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (oppoint.OpError, OSError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        sys.exit(1)
