#!/usr/bin/env python3
# ==============================================================================
# op.py: operating-point SOA and tail headroom of the whole lane
# ==============================================================================
"""Operating point of every device of the lane, taken in three parts.

ngspice finds no DC operating point for the whole lane at once (gmin and
source stepping fail with the slicers and the divider chain together), and
a transient power-up would have to last microseconds for the bias block to
start. The lane is therefore solved as three parts, each with the bias block:
the equaliser with the slicers' input load, the clock path (interpolator,
clock buffers, dividers and demultiplexer tree) with the slicers' clock load
and its data input open, and the slicers with their inputs held at the TIA's
output common mode, 20 mV apart, since a balanced input leaves their
latches with no operating point. Bench sources stand only where a part meets the next,
at the levels of the interface table. The clocks are held still. npn13G2 self-heating is off in these runs, because
the clock path has no operating point with it, and the tree's data input is
left open because the clock path has none with that input driven either. The first run of each part lists its devices, the
second prints their bias. Prints hbt_vce_max_v, hbt_vbc_max_v, lv_vmax_v and
tail_margin_v, each after a comment line naming the device that sets it.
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
from viotap import oppoint  # noqa: E402


def run(circuit, control, rundir, name, corner, temp, netlist):
    deck = rundir / f"{name}.sp"
    deck.write_text("\n".join([circuit, ".control", "set num_threads=1", *control,
                               ".endc", ".end"]))
    if ngrun.run(deck, rundir, corner, temp=temp, log=f"{name}.log", netlist=netlist) != 0:
        raise oppoint.OpError(f"the {name} run failed, see {rundir}/{name}.log")
    return (rundir / f"{name}.log").read_text()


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

    netlist = ngrun.write_isothermal(rundir)
    devices = []
    values = {}
    for name, circuit in lane.parts(vdd).items():
        run(circuit, ["listing e > listing.txt", "quit"], rundir, f"{name}_list", args.corner,
            args.temp, netlist)
        found = oppoint.parse_listing((rundir / "listing.txt").read_text())
        log = run(circuit, ["op", *oppoint.probe_lines(found)], rundir, f"{name}_bias",
                  args.corner, args.temp, netlist)
        values.update(oppoint.parse_prints(log))
        devices.extend(item for item in found
                       if name == "equaliser" or ".xbias." not in item[0])
    result = oppoint.figures(devices, values)
    for figure, (value, device) in result.items():
        print(f"* {figure} set by {device}")
        print(f"{figure} = {value:.4f}")
    print(f"devices = {len(devices)}")


if __name__ == "__main__":
    try:
        main()
    except (oppoint.OpError, OSError) as error:
        print(f"op: {error}", file=sys.stderr)
        sys.exit(1)
