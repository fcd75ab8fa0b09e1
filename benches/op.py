#!/usr/bin/env python3
# ==============================================================================
# op.py: operating-point SOA and tail headroom of the whole lane
# ==============================================================================
"""Operating point of the whole lane with every block on transistors.

The first run lists the flattened devices, the second prints their bias.
Prints hbt_vce_max_v, hbt_vbc_max_v, lv_vmax_v and tail_margin_v, each with
the device that sets it in a comment line.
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


def op_deck(vdd, control):
    levels = {}
    levels.update(lane.delay_levels(7, vdd))
    levels.update(lane.tap_levels([31, 0, 0, 0, 0], vdd))
    levels.update(lane.pi_levels(0, vdd))
    return "\n".join([
        "* lane operating point",
        lane.includes(None),
        lane.supplies(),
        "vemf emf 0 0",
        lane.channel_chain("long"),
        lane.dc_clocks(),
        lane.code_sources(levels),
        lane.lane_instance(),
        ".control",
        "set num_threads=1",
        "op",
        *control,
        ".endc",
        ".end",
    ])


def run(deck_text, rundir, name, corner, temp):
    deck = rundir / f"{name}.sp"
    deck.write_text(deck_text)
    if ngrun.run(deck, rundir, corner, temp=temp, log=f"{name}.log") != 0:
        raise oppoint.OpError(f"the {name} run failed, see {rundir}/{name}.log")
    return (rundir / f"{name}.log").read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--rundir")
    args = parser.parse_args()
    rundir = pathlib.Path(args.rundir or os.environ.get("SIGNOFF_DIR")
                          or ROOT / "runs" / f"op_{args.corner}")
    rundir.mkdir(parents=True, exist_ok=True)
    vdd = float(ngrun.corners()[args.corner]["vdd"])

    run(op_deck(vdd, ["listing e > listing.txt"]), rundir, "list", args.corner, args.temp)
    devices = oppoint.parse_listing((rundir / "listing.txt").read_text())
    log = run(op_deck(vdd, oppoint.probe_lines(devices)), rundir, "bias", args.corner, args.temp)
    values = oppoint.parse_prints(log)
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
