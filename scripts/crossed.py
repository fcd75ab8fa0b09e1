#!/usr/bin/env python3
# ==============================================================================
# crossed.py: run a block bench at a crossed corner
# ==============================================================================
"""Run one block bench at a corner that crosses the locked corners.

The crossed corners combine the device, passive, temperature and supply
settings of the locked corners in signoff/viotap.limits.toml, so they stay
inside the specification's ranges and follow any change to that file.
"""
import argparse
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ngrun  # noqa: E402

# ==============================================================================
# Benches
# ==============================================================================
BENCHES = {
    "apsec":      ("benches/apsec.sp",      ["benches/apsec_post.py"]),
    "slicer":     ("benches/slicer.sp",     None),
    "strobe":     ("benches/strobe.sp",     ["benches/strobe_post.py"]),
    "pi":         ("benches/pi.sp",         ["benches/pi_post.py"]),
    "pi_steps":   ("benches/pi_steps.sp",   ["benches/pi_post.py", "steps"]),
    "divider":    ("benches/divider.sp",    None),
    "cmltree":    ("benches/cmltree.sp",    None),
    "frontend":   ("benches/frontend.sp",   None),
    "tapsum":     ("benches/tapsum.sp",     None),
    "bias":       ("benches/bias.sp",       None),
    "demux_cmos": ("benches/demux_cmos.sp", ["benches/demux_cmos_post.py"]),
}

# ==============================================================================
# Corners
# ==============================================================================
LOCKED = ngrun.corners


def devices(corner):
    return {"process": corner["process"], "hbt": corner.get("hbt", "typ")}


def passives(corner):
    return {"res": corner.get("res", "typ"), "cap": corner.get("cap", "typ")}


def supplies(corner):
    return {"vdd": corner["vdd"], "params": dict(corner.get("params", {}))}


def crossed_corners(locked):
    """Crossed corners built from the locked ones, by name."""
    typ, slow, fast, cold = (locked[name] for name in ("typ", "slow", "fast", "cold"))
    table = {
        "cold_high": {**devices(cold), **passives(cold), **supplies(fast),
                      "temp": cold["temp"]},
        "fast_hot":  {**devices(fast), **passives(fast), **supplies(slow),
                      "temp": slow["temp"]},
        "slow_bcs":  {**devices(slow), **passives(fast), **supplies(typ),
                      "temp": typ["temp"]},
        "fast_wcs":  {**devices(fast), **passives(slow), **supplies(typ),
                      "temp": typ["temp"]},
    }
    for name, corner in table.items():
        corner["name"] = name
    return table


def all_corners():
    locked = LOCKED()
    clash = set(locked) & set(crossed_corners(locked))
    if clash:
        raise ValueError(f"crossed corner names taken by the limits file: {sorted(clash)}")
    return {**locked, **crossed_corners(locked)}


# ngrun looks a corner up by name in the limits file. Its table is widened
# here so that its own header and run are used unchanged.
ngrun.corners = all_corners

# ==============================================================================
# Run
# ==============================================================================


def run(bench, corner, rundir, temp=None):
    """Run the deck and its post script; return the two exit codes."""
    deck, post = BENCHES[bench]
    rundir = pathlib.Path(rundir).resolve()
    code = ngrun.run(ROOT / deck, rundir, corner, temp=temp)

    post_code = None
    if post:
        env = dict(os.environ, SIGNOFF_DIR=str(rundir))
        with open(rundir / "post.log", "w") as out:
            result = subprocess.run([sys.executable, str(ROOT / post[0]), *post[1:]],
                                    cwd=rundir, stdout=out, stderr=subprocess.STDOUT,
                                    env=env)
        post_code = result.returncode
    return code, post_code


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", nargs="?", choices=sorted(BENCHES))
    parser.add_argument("corner", nargs="?", choices=sorted(crossed_corners(LOCKED())))
    parser.add_argument("rundir", nargs="?")
    parser.add_argument("--temp", type=float, help="junction temperature in C instead of the corner's")
    parser.add_argument("--header", metavar="CORNER", help="print the header of a corner and stop")
    args = parser.parse_args()

    if args.header:
        if args.header not in ngrun.corners():
            parser.error(f"unknown corner {args.header}")
        sys.stdout.write(ngrun.header(args.header, args.temp))
        return 0
    if not (args.bench and args.corner and args.rundir):
        parser.error("bench, corner and rundir are required")

    # Under signoff, ngrun takes the signoff header and would drop the corner.
    if os.environ.get("SIGNOFF_HEADER"):
        print("crossed: SIGNOFF_HEADER is set, so the crossed corner would be ignored",
              file=sys.stderr)
        return 2

    code, post_code = run(args.bench, args.corner, args.rundir, args.temp)
    rundir = pathlib.Path(args.rundir)
    sys.stdout.write((rundir / "run.log").read_text())
    if post_code is not None:
        sys.stdout.write((rundir / "post.log").read_text())
    print(f"crossed: {args.bench} at {args.corner}: ngspice exit {code}, post exit {post_code}")
    if code != 0 or post_code not in (None, 0):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
