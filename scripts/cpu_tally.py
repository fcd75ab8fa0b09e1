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

A second table gives the longest run of every bench, spec and fault runs
together, as wall time against the bench's time-out (its minutes in the
configuration, or signoff's default). A bench whose longest run took more
than half of its time-out is marked, because a loaded CI machine can stretch
a run by that much.
"""
import argparse
import collections
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CPU_LINE = re.compile(r"^cpu_s\s*=\s*(\S+)\s*$")
DEFAULT_MINUTES = 30         # a run's time-out where the bench gives no minutes
WARN_SHARE = 0.5             # of the time-out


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
    return wall_seconds(folder), False


def wall_seconds(folder):
    """Span between the first and the last file written in a run folder."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise TallyError(f"no run folder {folder}")
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        raise TallyError(f"{folder} holds no files")
    return max(times) - min(times)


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


def sources(build):
    """(source, folder) of the whole run and of every fault's rerun."""
    build = pathlib.Path(build)
    found = [("spec", build)]
    faults = build / "faults"
    if faults.is_dir():
        found += [(f"fault {path.name}", path / "run")
                  for path in sorted(faults.iterdir()) if path.is_dir()]
    return found


def tally(build):
    """Rows (source, bench, runs, minutes, measured) of a build folder."""
    rows = collections.OrderedDict()
    for source, folder in sources(build):
        for bench, run in source_runs(folder):
            seconds, measured = run_seconds(run)
            key = (source, bench)
            count, total, all_measured = rows.get(key, (0, 0.0, True))
            rows[key] = (count + 1, total + seconds, all_measured and measured)
    if not rows:
        raise TallyError(f"no runs under {pathlib.Path(build)}")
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


# ==============================================================================
# Longest run against the time-out
# ==============================================================================


def bench_minutes(config, root=None):
    """Time-out in minutes of every bench of a configuration and its includes.

    Included paths are taken from the project's root, as signoff takes them.
    """
    root = pathlib.Path(root or ROOT)
    minutes = {}
    pending, seen = [pathlib.Path(config)], set()
    while pending:
        path = pending.pop(0)
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        try:
            with open(path, "rb") as handle:
                table = tomllib.load(handle)
        except OSError as error:
            raise TallyError(f"cannot read the configuration {path}: {error}") from error
        except tomllib.TOMLDecodeError as error:
            raise TallyError(f"{path}: {error}") from error

        # patience stretches every time-out, and how far is signoff's own rule
        if "patience" in table:
            raise TallyError(f"{path}: patience is set, so the time-outs are not known here")
        include = table.get("include", [])
        if isinstance(include, str):
            include = [include]
        if not isinstance(include, list) or not all(isinstance(name, str) for name in include):
            raise TallyError(f"{path}: include is neither a path nor a list of paths")
        pending += [root / name for name in include]

        benches = table.get("bench", [])
        if not isinstance(benches, list):
            raise TallyError(f"{path}: bench is not a list of tables")
        for bench in benches:
            name = bench.get("name") if isinstance(bench, dict) else None
            if not isinstance(name, str) or not name:
                raise TallyError(f"{path}: a bench has no name")
            value = bench.get("minutes", DEFAULT_MINUTES)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise TallyError(f"{path}: bench {name} has minutes = {value!r}")
            if name in minutes:
                raise TallyError(f"{path}: bench {name} is given twice")
            minutes[name] = float(value)
    return minutes


def longest_runs(build, minutes):
    """Rows (bench, runs, longest run, its wall minutes, limit, ratio, over half)."""
    longest = collections.OrderedDict()
    for source, folder in sources(build):
        spec = pathlib.Path(folder) / "spec"
        if source != "spec" and not spec.is_dir():
            continue
        for bench, run in bench_runs(spec):
            if bench not in minutes:
                raise TallyError(f"bench {bench} of {run} is not in the configuration")
            wall = wall_seconds(run) / 60
            label = run.name if source == "spec" else f"{source}, {run.name}"
            count, best_label, best = longest.get(bench, (0, "", -1.0))
            if wall > best:
                best_label, best = label, wall
            longest[bench] = (count + 1, best_label, best)
    if not longest:
        raise TallyError(f"no bench runs under {pathlib.Path(build)}")
    rows = []
    for bench, (count, label, wall) in longest.items():
        ratio = wall / minutes[bench]
        rows.append((bench, count, label, wall, minutes[bench], ratio, ratio > WARN_SHARE))
    return rows


def limit_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", "     - Runs", "     - Longest run", "     - Wall minutes",
             "     - Limit minutes", "     - Ratio", "     - Over half"]
    for bench, count, label, wall, limit, ratio, over in rows:
        lines += [f"   * - {bench}", f"     - {count}", f"     - {label}",
                  f"     - {wall:.1f}", f"     - {limit:g}", f"     - {ratio:.2f}",
                  f"     - {'yes' if over else 'no'}"]
    return "\n".join(lines)


# ==============================================================================
# Main
# ==============================================================================


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", help="build/signoff/NAME of a sign-off run")
    parser.add_argument("--config", help="its configuration (default signoff/NAME.toml)")
    args = parser.parse_args(argv)
    config = pathlib.Path(args.config) if args.config else (
        ROOT / "signoff" / f"{pathlib.Path(args.build).resolve().name}.toml")
    try:
        rows = tally(args.build)
        limits = longest_runs(args.build, bench_minutes(config))
    except (TallyError, OSError) as error:
        print(f"cpu_tally: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    print(f"\ntotal_minutes = {sum(row[3] for row in rows):.1f}")
    print()
    print(limit_table(limits))
    print()
    for bench, _, label, wall, limit, ratio, over in limits:
        if over:
            print(f"over_half: {bench} ran {wall:.1f} of its {limit:g} minutes ({label})")
    print(f"benches_over_half = {sum(1 for row in limits if row[6])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
