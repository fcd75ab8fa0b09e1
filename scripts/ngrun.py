#!/usr/bin/env python3
# ==============================================================================
# ngrun.py: run one ngspice deck at one corner
# ==============================================================================
"""Prepend the corner header and every cell to a deck and run ngspice.

The header mirrors the one that signoff writes, so a bench behaves the same
here and under `signoff sim`. Inside a signoff command bench the environment
gives SIGNOFF_HEADER and SIGNOFF_NETLIST, and those are used instead.
"""
import argparse
import os
import pathlib
import shutil
import subprocess
import sys
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "viotap.limits.toml"
CELLS = ROOT / "cells"


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return pathlib.Path(pdk_root) / "ihp-sg13g2"


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner_name, temp=None):
    corner = corners()[corner_name]
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    dio = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}.get(process, "dio_tt")
    temperature = corner["temp"] if temp is None else temp
    lines = [
        f"* corner {corner_name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib {dio}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {temperature}",
        f".param vdd={corner['vdd']}",
    ]
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def cell_files(cell_dir=CELLS):
    return sorted(pathlib.Path(cell_dir).glob("*.sp"))


def absolute_includes(text, folder):
    """Resolve relative .include and .lib paths against the deck's folder."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".include", ".inc", ".lib"):
            target = words[1].strip("'\"")
            if not pathlib.Path(target).is_absolute():
                words[1] = str((pathlib.Path(folder) / target).resolve())
                line = " ".join(words)
        lines.append(line)
    return "\n".join(lines)


def write_isothermal(rundir, cell_dir=CELLS):
    """A copy of the cells with npn13G2 self-heating off; returns its path."""
    env_netlist = os.environ.get("SIGNOFF_NETLIST")
    if os.environ.get("SIGNOFF_HEADER") and env_netlist:
        text = pathlib.Path(env_netlist).read_text()
    else:
        text = "\n".join(path.read_text() for path in cell_files(cell_dir))
    # before any inline comment, or the parameter is commented out with it
    text = re.sub(r"(\bnpn13G2\b[^\n;$]*?)(\s*(?:[;$][^\n]*)?)$", r"\1 selft=0\2", text,
                  flags=re.IGNORECASE | re.MULTILINE)
    path = pathlib.Path(rundir).resolve() / "cells_isothermal.sp"
    path.write_text(text)
    return path


def write_run(deck, rundir, corner="typ", cell_dir=CELLS, temp=None, netlist=None):
    """Write rundir/run.sp and return its path; netlist replaces the cells."""
    rundir = pathlib.Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    env_header = os.environ.get("SIGNOFF_HEADER")
    env_netlist = os.environ.get("SIGNOFF_NETLIST")
    deck_text = absolute_includes(pathlib.Path(deck).read_text(),
                                  pathlib.Path(deck).resolve().parent)
    title, _, body = deck_text.partition("\n")
    parts = [title]
    if env_header and env_netlist:
        parts.append(f".include {env_header}")
        parts.append(f".include {netlist or env_netlist}")
    else:
        parts.append(header(corner, temp).rstrip())
        if netlist:
            parts.append(f".include {netlist}")
        else:
            parts.extend(f".include {path}" for path in cell_files(cell_dir))
    parts.append(body)
    run = rundir / "run.sp"
    run.write_text("\n".join(parts))
    spiceinit = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, rundir / ".spiceinit")
    return run


def run(deck, rundir, corner="typ", cell_dir=CELLS, temp=None, log="run.log", netlist=None):
    """Run a deck, return ngspice's exit code; the log lands in rundir."""
    path = write_run(deck, rundir, corner, cell_dir, temp, netlist)
    env = dict(os.environ, PDK="ihp-sg13g2")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    with open(pathlib.Path(rundir) / log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=rundir,
                                stdout=out, stderr=subprocess.STDOUT, env=env)
    return result.returncode


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("rundir")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--cells", default=str(CELLS),
                        help="folder of subcircuits to include (behav/ for views)")
    args = parser.parse_args()
    code = run(args.deck, args.rundir, args.corner, args.cells, args.temp)
    sys.stdout.write((pathlib.Path(args.rundir) / "run.log").read_text())
    sys.exit(code)


if __name__ == "__main__":
    main()
