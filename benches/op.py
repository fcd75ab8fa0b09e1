#!/usr/bin/env python3
# ==============================================================================
# op.py: SOA and tail headroom at the lane's operating point
# ==============================================================================
"""Operating point of the whole lane at rest, as the lane transient starts.

Prints hbt_vce_max_v, hbt_vbc_max_v, lv_vmax_v and tail_margin_v, each after
a comment naming the device that sets it, and lists every device beyond a
limit of the op rows.
"""
import argparse
import os
import pathlib
import re
import resource
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import ngrun  # noqa: E402
from viotap import oppoint  # noqa: E402

# ==============================================================================
# Codes and start
# ==============================================================================
DELAY_CODE     = 7
TAP_CODES      = (31, 0, 0, 0, 0)
THRESHOLD_CODE = 0
PI_CODE        = 0
START_STEPS    = (0.15e-9, 0.1e-9, 0.2e-9)            # largest step of the start, in turn
RAMP           = 50e-9                                # each supply, vdd first
START_STOP     = 700e-9                               # irefs0..3 need about 400 ns at 100 C
SETTLE_SPAN    = 50e-9                                # bias holds within lane.BIAS_DRIFT over this


def rest_levels(vdd):
    levels = {}
    levels.update(lane.delay_levels(DELAY_CODE, vdd))
    levels.update(lane.tap_levels(TAP_CODES, vdd))
    levels.update(lane.threshold_levels(THRESHOLD_CODE, vdd))
    levels.update(lane.pi_levels(PI_CODE, vdd))
    return levels


def held_at_start(text):
    """Source lines with each PULSE or PWL replaced by its value at t = 0."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^(\S+\s+\S+\s+\S+\s+)(PULSE|PWL)\(\s*(\S+)\s+(\S+)", line,
                         flags=re.IGNORECASE)
        if match:
            head, kind, first, second = match.groups()
            line = head + (first if kind.upper() == "PULSE" else second)
        lines.append(line)
    return "\n".join(lines)


def ramped_supplies():
    """vdd, then vcc, each ramped from 0 V, in the order the datasheet requires.

    A start with both supplies already up at t = 0 stopped at its first time
    point in an npn13G2 at some temperatures, whatever step was tried.
    """
    fixed = lane.supplies().splitlines()
    ramps = [f"vvdd_ramp vdd 0 PWL(0 0 {RAMP:.3e} {{vdd}})",
             f"vvcc_ramp vcc 0 PWL(0 0 {RAMP:.3e} 0 {2 * RAMP:.3e} {{vcc}})"]
    return "\n".join(ramps + [line for line in fixed if not line.split()[0] in ("vcc", "vdd")])


def circuit(vdd):
    """The lane transient's deck with zero EMF, no pattern and still sources."""
    option, _ = lane.start_lines()
    return "\n".join([
        "* lane operating point at rest",
        lane.includes(),
        ramped_supplies(),
        option,
        "vemf emf 0 0",
        lane.channel_chain("long"),
        held_at_start(lane.clock_sources()),
        lane.code_sources(rest_levels(vdd)),
        lane.lane_instance(),
    ])


# ==============================================================================
# Runs
# ==============================================================================
def simulate(text, control, rundir, name, corner, temp):
    deck = rundir / f"{name}.sp"
    deck.write_text("\n".join([text, ".control", "set num_threads=1", *control,
                               ".endc", ".end"]))
    code = ngrun.run(deck, rundir, corner, temp=temp, log=f"{name}.log")
    log = (rundir / f"{name}.log").read_text()
    trouble = [line.strip() for line in log.splitlines()
               if "too small" in line.lower() or line.lstrip().lower().startswith("error")]
    if code != 0 or trouble:
        reason = trouble[0] if trouble else f"exit code {code}"
        raise oppoint.OpError(f"the {name} run failed ({reason}), see {rundir}/{name}.log")
    return log


def hierarchy_text(deck_text):
    """The deck, the hierarchy files and the cells, for naming a device's cell."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    files = [ROOT / "benches" / "lib" / name for name in lane.HIERARCHY]
    files += [pathlib.Path(netlist)] if netlist else ngrun.cell_files()
    return "\n".join([deck_text] + [path.read_text() for path in files])


def op_limits():
    """Bounds of the op rows, keyed by figure."""
    with open(ngrun.LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    limits = {}
    for spec in table.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        if bench == "op":
            limits[figure] = {key: spec[key] for key in ("min", "max") if key in spec}
    if set(limits) != set(oppoint.COLUMNS):
        raise oppoint.OpError(f"the limits file has op rows {sorted(limits)}, "
                              f"expected {sorted(oppoint.COLUMNS)}")
    return limits


def write_table(path, rows, table):
    lines = [f"{'device':<48} {'cell':<10} {'vce':>8} {'vbc':>8} {'vmax':>8} {'margin':>8}"]
    for row in rows:
        cells = [f"{row[key]:8.4f}" if row[key] is not None else f"{'-':>8}"
                 for key in ("vce", "vbc", "vmax", "margin")]
        lines.append(f"{row['name']:<48} {oppoint.cell_of(row['name'], table):<10} "
                     + " ".join(cells))
    path.write_text("\n".join(lines) + "\n")


# ==============================================================================
# Main
# ==============================================================================
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--rundir")
    args = parser.parse_args()
    rundir = pathlib.Path(args.rundir or os.environ.get("SIGNOFF_DIR")
                          or ROOT / "runs" / f"op_{args.corner}").resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    vdd = float(ngrun.corners()[args.corner]["vdd"])
    limits = op_limits()
    text = circuit(vdd)

    # device list from a run that stops before any analysis
    simulate(text, ["listing e > listing.txt", "quit"], rundir, "op_list",
             args.corner, args.temp)
    devices = oppoint.parse_listing((rundir / "listing.txt").read_text())

    # The start is a transient from 0 V, supplies ramped and every other
    # source held at its t = 0 value, read at its end. The npn13G2 card can
    # stop such a transient with a NaN as the bias turns on, depending on the
    # exact step sequence, so three steps are tried in turn (doc/notes/op.rst).
    # The first step that completes is kept; a start that stops on a time
    # step too small is run again with the next one.
    wall = time.monotonic()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for step in START_STEPS:
        control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                   f"tran {step:.3e} {START_STOP:.4e} 0 {step:.3e} uic",
                   f"wrdata bias.txt {lane.bias_vectors()}",
                   *oppoint.probe_lines(devices)]
        try:
            log = simulate(text, control, rundir, "op_bias", args.corner, args.temp)
            break
        except oppoint.OpError as error:
            if "too small" not in str(error).lower() or step == START_STEPS[-1]:
                raise
    wall = time.monotonic() - wall
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu
    try:
        drift, node = lane.check_bias_settled(rundir / "bias.txt",
                                              START_STOP - SETTLE_SPAN, SETTLE_SPAN)
    except lane.BenchError as error:
        raise oppoint.OpError(str(error)) from error

    values = oppoint.parse_prints(log)
    rows = oppoint.bias_table(devices, values)
    result = oppoint.figures(devices, values)
    table = oppoint.instance_cells(hierarchy_text(text))
    write_table(rundir / "op_devices.txt", rows, table)
    found = oppoint.misses(rows, limits)

    print(f"* start: {START_STOP * 1e9:.0f} ns from 0 V, supplies ramped in "
          f"{RAMP * 1e9:.0f} ns each, step {step * 1e9:.2f} ns")
    print(f"* operating point run: {wall:.0f} s, {cpu:.0f} s of CPU")
    print(f"* bias drift over the last {SETTLE_SPAN * 1e9:.0f} ns: {drift * 1e3:.3f} mV ({node})")
    for figure, (value, device) in result.items():
        print(f"* {figure} set by {device} ({oppoint.cell_of(device, table)})")
        print(f"{figure} = {value:.4f}")
    print(f"* {len(devices)} devices, {len(found)} beyond a limit")
    for figure, device, value, excess in found:
        print(f"* miss {figure}: {device} ({oppoint.cell_of(device, table)}) "
              f"at {value:.4f}, {excess:.4f} beyond")


if __name__ == "__main__":
    try:
        main()
    except (oppoint.OpError, OSError) as error:
        print(f"op: {error}", file=sys.stderr)
        sys.exit(1)
