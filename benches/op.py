#!/usr/bin/env python3
# ==============================================================================
# op.py: SOA and tail headroom at the lane's operating point
# ==============================================================================
"""Operating point of the whole lane at rest and with every tap at full scale.

Prints hbt_vce_max_v, hbt_vbc_max_v, lv_vmax_v and tail_margin_v, each the
worst over the code states and after a comment naming the device and state
that set it, and lists every device beyond a limit of the op rows.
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
THRESHOLD_CODE = 0
PI_CODE        = 0
START_STEPS    = (0.2e-9, 0.15e-9, 0.1e-9)            # largest step of the start, in turn
RAMP           = 50e-9                                # each supply, vdd first
START_STOP     = 500e-9                               # irefs0..3 within 0.05 mV of their end at slow 100 C
SETTLE_SPAN    = 50e-9                                # bias holds within lane.BIAS_DRIFT over this
STATE_SPAN     = 40e-9                                # each later state, switch to read
STATE_CHECK    = 20e-9                                # its bias and ctl nodes hold over this
SWITCH_LAG     = 1e-9                                 # after the previous state's read
CODE_EDGE      = 50e-12
CTL_DRIFT      = 1e-3

# Tap codes of each state, read in turn in one transient. Every DAC is read
# at full scale of both signs, where one of its outputs carries only the
# keep-alive. The rest state is the lane transient's start.
CODE_STATES = (
    ("rest",  (31, 0, 0, 0, 0)),
    ("plus",  (31, 31, 31, 31, 31)),
    ("minus", (-31, -31, -31, -31, -31)),
)
CTL_NODES = [f"c{tap}{side}" for tap in range(5) for side in "pn"]


def read_times():
    """Simulation time at which each state is read; the last ends the run."""
    return [START_STOP + number * STATE_SPAN for number in range(len(CODE_STATES))]


def state_levels(taps, vdd):
    levels = {}
    levels.update(lane.delay_levels(DELAY_CODE, vdd))
    levels.update(lane.tap_levels(taps, vdd))
    levels.update(lane.threshold_levels(THRESHOLD_CODE, vdd))
    levels.update(lane.pi_levels(PI_CODE, vdd))
    return levels


def rest_levels(vdd):
    return state_levels(CODE_STATES[0][1], vdd)


def code_sources(vdd):
    """Code pins through 1 kohm, each switched to the next state's level just
    after the previous state is read."""
    states = [state_levels(taps, vdd) for _, taps in CODE_STATES]
    switches = [read + SWITCH_LAG for read in read_times()[:-1]]
    lines = []
    for pin in lane.code_pins():
        values = [levels.get(pin, 0.0) for levels in states]
        points = [f"0 {values[0]}"]
        for at, before, after in zip(switches, values, values[1:]):
            if after != before:
                points += [f"{at:.4e} {before}", f"{at + CODE_EDGE:.4e} {after}"]
        source = f"PWL({' '.join(points)})" if len(points) > 1 else f"{values[0]}"
        lines.append(f"v{pin} {pin}_src 0 {source}")
        lines.append(f"r{pin} {pin}_src {pin} 1k")
    return "\n".join(lines)


def ctl_vectors():
    return " ".join(f"v(xlane.xeq.{node})" for node in CTL_NODES)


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
    """The lane transient's deck with zero EMF, no pattern, still clocks and
    the code states in turn."""
    option, _ = lane.start_lines()
    return "\n".join([
        "* lane operating point at rest",
        lane.includes(),
        ramped_supplies(),
        option,
        "vemf emf 0 0",
        lane.channel_chain("long"),
        held_at_start(lane.clock_sources()),
        code_sources(vdd),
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


def write_table(path, rows_by_state, table):
    lines = [f"{'device':<48} {'cell':<10} {'state':<6} {'vce':>8} {'vbc':>8} {'vmax':>8} "
             f"{'margin':>8}"]
    for state, rows in rows_by_state.items():
        for row in rows:
            cells = [f"{row[key]:8.4f}" if row[key] is not None else f"{'-':>8}"
                     for key in ("vce", "vbc", "vmax", "margin")]
            lines.append(f"{row['name']:<48} {oppoint.cell_of(row['name'], table):<10} "
                         f"{state:<6} " + " ".join(cells))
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

    # The start is a transient from 0 V, supplies ramped and the clocks and
    # reset held at their t = 0 values; each code state is read where the
    # transient is stopped, the last at its end. The npn13G2 card can stop
    # such a transient with a NaN as the bias turns on, depending on the
    # exact step sequence, so three steps are tried in turn (doc/notes/op.rst).
    # The first step that completes is kept; a start that stops on a time
    # step too small is run again with the next one.
    reads = read_times()
    names = [name for name, _ in CODE_STATES]
    wall = time.monotonic()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for step in START_STEPS:
        control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                   f"stop when time > {reads[0]:.4e}",
                   f"tran {step:.3e} {reads[-1]:.4e} 0 {step:.3e} uic"]
        for number, name in enumerate(names):
            if number:
                control += ["delete all"]
                if number + 1 < len(names):
                    control += [f"stop when time > {reads[number]:.4e}"]
                control += ["resume"]
            control += [*oppoint.state_lines(name), *oppoint.probe_lines(devices)]
        control += [f"wrdata bias.txt {lane.bias_vectors()}",
                    f"wrdata ctl.txt {ctl_vectors()}"]
        try:
            log = simulate(text, control, rundir, "op_bias", args.corner, args.temp)
            break
        except oppoint.OpError as error:
            if "too small" not in str(error).lower() or step == START_STEPS[-1]:
                raise
    wall = time.monotonic() - wall
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu

    # every state read after its settling span and before the next switch
    blocks = oppoint.split_states(log, names)
    settled = {}
    for name, read in zip(names, reads):
        at, _ = blocks[name]
        if not read <= at < read + SWITCH_LAG:
            raise oppoint.OpError(f"state {name} was read at {at * 1e9:.3f} ns, "
                                  f"expected {read * 1e9:.3f} ns")
        span = SETTLE_SPAN if name == names[0] else STATE_CHECK
        try:
            bias = lane.check_bias_settled(rundir / "bias.txt", read - span, span)
        except lane.BenchError as error:
            raise oppoint.OpError(f"state {name}: {error}") from error
        ctl = oppoint.record_drift(rundir / "ctl.txt", CTL_NODES, read - span, span)
        if ctl[0] > CTL_DRIFT:
            raise oppoint.OpError(f"state {name}: {ctl[1]} moves {ctl[0] * 1e3:.2f} mV "
                                  f"over the last {span * 1e9:.0f} ns")
        settled[name] = (span, bias, ctl)

    rows, results = {}, {}
    for name in names:
        values = oppoint.parse_prints(blocks[name][1])
        rows[name] = oppoint.bias_table(devices, values)
        results[name] = oppoint.figures(devices, values)
    worst = oppoint.worst_over_states(results)
    table = oppoint.instance_cells(hierarchy_text(text))
    write_table(rundir / "op_devices.txt", rows, table)
    found = oppoint.misses_over_states(rows, limits)

    print(f"* start: {START_STOP * 1e9:.0f} ns from 0 V, supplies ramped in "
          f"{RAMP * 1e9:.0f} ns each, step {step * 1e9:.2f} ns, then "
          f"{len(names) - 1} code states of {STATE_SPAN * 1e9:.0f} ns")
    print(f"* operating point run: {wall:.0f} s, {cpu:.0f} s of CPU")
    for (name, taps), read in zip(CODE_STATES, reads):
        span, (bias, bias_node), (ctl, ctl_node) = settled[name]
        figures = ", ".join(f"{figure} {value:.4f}"
                            for figure, (value, _) in results[name].items())
        print(f"* state {name}, taps {' '.join(f'{tap:+d}' for tap in taps)}, read at "
              f"{read * 1e9:.0f} ns: {figures}")
        print(f"*   drift over the last {span * 1e9:.0f} ns: bias {bias * 1e3:.3f} mV "
              f"({bias_node}), ctl {ctl * 1e3:.3f} mV ({ctl_node})")
    for figure, (value, device, state) in worst.items():
        print(f"* {figure} set by {device} ({oppoint.cell_of(device, table)}), state {state}")
        print(f"{figure} = {value:.4f}")
    print(f"* {len(devices)} devices, {len(found)} beyond a limit")
    for figure, device, value, excess, state in found:
        print(f"* miss {figure}: {device} ({oppoint.cell_of(device, table)}) "
              f"at {value:.4f}, {excess:.4f} beyond, state {state}")


if __name__ == "__main__":
    try:
        main()
    except (oppoint.OpError, OSError) as error:
        print(f"op: {error}", file=sys.stderr)
        sys.exit(1)
