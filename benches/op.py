#!/usr/bin/env python3
# ==============================================================================
# op.py: operating-point SOA and tail headroom of the whole lane
# ==============================================================================
"""Operating point of the whole lane with every block on transistors.

The lane has no DC operating point that ngspice finds from zero, so the point
is reached the way the chip reaches it: supplies ramp from 0 V with the clock
levels held still and the chip reset asserted, and the bias of every device is
read once the lane has settled. The first run lists the flattened devices, the
second saves their bias. Prints hbt_vce_max_v, hbt_vbc_max_v, lv_vmax_v and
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

SETTLED = 8e-9               # end of the power-up run, several lane time constants


def op_circuit(vdd):
    levels = {}
    levels.update(lane.delay_levels(7, vdd))
    levels.update(lane.tap_levels([31, 0, 0, 0, 0], vdd))
    levels.update(lane.pi_levels(0, vdd))
    return "\n".join([
        "* lane operating point after power-up",
        lane.includes(None),
        lane.supplies(ramp=True),
        "vemf emf 0 0",
        lane.channel_chain("long"),
        lane.static_clocks(),
        lane.code_sources(levels, ramp=True),
        lane.lane_instance(),
    ])


def run(circuit, control, rundir, name, corner, temp):
    deck = rundir / f"{name}.sp"
    deck.write_text("\n".join([circuit, ".control", "set num_threads=1", *control,
                               ".endc", ".end"]))
    if ngrun.run(deck, rundir, corner, temp=temp, log=f"{name}.log") != 0:
        raise oppoint.OpError(f"the {name} run failed, see {rundir}/{name}.log")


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
    circuit = op_circuit(vdd)

    run(circuit, ["listing e > listing.txt", "quit"], rundir, "list", args.corner, args.temp)
    devices = oppoint.parse_listing((rundir / "listing.txt").read_text())
    control = ["save " + " ".join(vectors) for vectors in oppoint.save_lists(devices)]
    control += ["set filetype=ascii", f"tran 100p {SETTLED:.3e} 0 5p", "write bias.raw"]
    run(circuit, control, rundir, "bias", args.corner, args.temp)
    values = oppoint.read_raw_last(rundir / "bias.raw")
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
