#!/usr/bin/env python3
# ==============================================================================
# cpu_tally.py: CPU minutes of a sign-off run, by bench
# ==============================================================================
"""Tally the runs of a sign-off build folder by bench and by fault.

A command bench that prints `cpu_s = X` (its own and its children's CPU
seconds) is counted at that figure. Every other run, and the DRC and each
cell's LVS and extraction of a drawn block, counts the span between the first
and the last file written in its folder, which is its wall time and an upper
bound on its CPU time for a single-threaded run. A run folder, or a fault's,
with neither simulations nor drawn checks fails the tally.
"""
import argparse
import collections
import pathlib
import re
import sys

CPU_LINE = re.compile(r"^cpu_s\s*=\s*(\S+)\s*$")


class TallyError(RuntimeError):
    pass


def run_seconds(folder):
    """CPU seconds of one run folder and whether they were measured."""
    folder = pathlib.Path(folder)
    log = folder / "command.log"
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            found = CPU_LINE.match(line.strip())
            if found:
                try:
                    value = float(found.group(1))
                except ValueError as error:
                    raise TallyError(f"{log}: unreadable cpu_s line {line!r}") from error
                if not value >= 0:
                    raise TallyError(f"{log}: cpu_s {value} is not a time")
                return value, True
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        raise TallyError(f"{folder} holds no files")
    return max(times) - min(times), False


def bench_runs(spec):
    """(bench, run folder) of every run under a spec folder."""
    spec = pathlib.Path(spec)
    if not spec.is_dir():
        raise TallyError(f"no spec folder {spec}")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            yield bench.name, run


def drawn_runs(folder):
    """(check, folder) of the drawn checks of a drawn block's run: DRC, and
    LVS with its extraction for each cell."""
    folder = pathlib.Path(folder)
    if (folder / "drc").is_dir():
        yield "drc", folder / "drc"
    cells = folder / "cells"
    if cells.is_dir():
        for cell in sorted(path for path in cells.iterdir() if path.is_dir()):
            yield f"lvs and extraction {cell.name}", cell


def source_runs(folder):
    """Every run of one sign-off run folder (the whole run, or a fault's)."""
    runs = list(drawn_runs(folder))
    if (pathlib.Path(folder) / "spec").is_dir() or not runs:
        runs += list(bench_runs(pathlib.Path(folder) / "spec"))
    return runs


def tally(build):
    """Rows (source, bench, runs, minutes, measured) of a build folder."""
    build = pathlib.Path(build)
    sources = [("spec", build)]
    faults = build / "faults"
    if faults.is_dir():
        sources += [(f"fault {path.name}", path / "run")
                    for path in sorted(faults.iterdir()) if path.is_dir()]
    rows = collections.OrderedDict()
    for source, folder in sources:
        for bench, run in source_runs(folder):
            seconds, measured = run_seconds(run)
            key = (source, bench)
            count, total, all_measured = rows.get(key, (0, 0.0, True))
            rows[key] = (count + 1, total + seconds, all_measured and measured)
    if not rows:
        raise TallyError(f"no runs under {build}")
    return [(source, bench, count, total / 60, measured)
            for (source, bench), (count, total, measured) in rows.items()]


def table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Run", "     - Bench", "     - Runs", "     - Minutes", "     - Counted as"]
    for source, bench, count, minutes, measured in rows:
        lines += [f"   * - {source}", f"     - {bench}", f"     - {count}",
                  f"     - {minutes:.1f}", f"     - {'CPU' if measured else 'wall'}"]
    total = sum(row[3] for row in rows)
    lines += ["   * - total", "     -", f"     - {sum(row[2] for row in rows)}",
              f"     - {total:.1f}", "     -"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", help="build/signoff/NAME of a sign-off run")
    args = parser.parse_args(argv)
    try:
        rows = tally(args.build)
    except (TallyError, OSError) as error:
        print(f"cpu_tally: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    print(f"\ntotal_minutes = {sum(row[3] for row in rows):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
