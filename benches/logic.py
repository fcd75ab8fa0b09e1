#!/usr/bin/env python3
# ==============================================================================
# logic.py: training logic in Icarus around the model
# ==============================================================================
"""Run the cocotb cases of tests/logic and print the logic's figures.

A case that does not run counts as failed, and a figure that no case
reported prints at a failing value.
"""
import argparse
import functools
import json
import os
import pathlib
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "logic"))
sys.path.insert(0, str(ROOT))

from viotap import sidebyside  # noqa: E402

CASES         = 12
GROUPS        = 8           # Icarus runs, side by side on idle cores, the cases dealt in turn
OUTPUT_BITS   = 92          # every output bit of viotap_logic
TRAINING_RUNS = ("long_plus", "long_minus", "short", "deep", "reset")


class BenchError(RuntimeError):
    pass


# ==============================================================================
# Results
# ==============================================================================
def parse_results(path):
    """Names of the cases run and of those that failed, from a JUnit file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable results file {path}: {error}") from error
    run, failed = [], []
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"a case without a name in {path}")
        run.append(name)
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(name)
    if not run:
        raise BenchError(f"no cases in {path}")
    return run, failed


def read_figures(path):
    """Figures the cases recorded, last value of each name."""
    figures = {}
    path = pathlib.Path(path)
    if not path.is_file():
        return figures
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
            figures[str(entry["name"])] = float(entry["value"])
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"{path}:{number}: garbled figure line") from error
    return figures


def summary(run, failed, figures, expected=CASES):
    """The printed figures; missing cases and figures count against the logic."""
    lines = [f"failures = {len(failed) + max(0, expected - len(run))}",
             f"cases = {len(run)}",
             f"reset_unknown = {int(figures.get('reset_unknown', OUTPUT_BITS))}",
             f"deep_timeout = {int(figures.get('deep_timeout', 0))}"]
    if "noise_seed" in figures:
        lines.append(f"noise_seed = {int(figures['noise_seed'])}")
    for key in ("noise_rms_mv", "jitter_rms_ps"):
        if key in figures:
            lines.append(f"{key} = {figures[key]:g}")
    for name in TRAINING_RUNS:
        key = f"train_{name}_us"
        if key in figures:
            lines.append(f"{key} = {figures[key]:.1f}")
    for key in sorted(figures):
        if (key.endswith("_phase_ui") or key.startswith("relock")
                or key in ("rtl_latency_ns", "loop_words")):
            lines.append(f"{key} = {figures[key]:g}")
    return lines


def merge_figures(paths, target):
    """The groups' figure lines in one file, in group order."""
    lines = []
    for path in paths:
        if pathlib.Path(path).is_file():
            lines += [line for line in pathlib.Path(path).read_text().splitlines()
                      if line.strip()]
    pathlib.Path(target).write_text("".join(f"{line}\n" for line in lines))


def run_groups(folder, cases, figures_path, count=GROUPS):
    """Build once, run the cases in groups; the cases run and failed.

    The groups go side by side where the machine has an idle core
    (viotap/sidebyside.py). Each runs in its own folder, from the one build,
    with the seeds that its cases fix for themselves. A group whose results
    file is missing or unreadable fails the whole bench.
    """
    import runner
    built = runner.build(folder)
    dealt = runner.groups(cases or runner.case_names(), count)
    folders = [folder / f"group{number}" for number in range(len(dealt))]

    def one(number):
        figures = folders[number] / "figures.jsonl"
        figures.unlink(missing_ok=True)
        (folders[number] / "results.xml").unlink(missing_ok=True)
        runner.test(folders[number], built, dealt[number], figures)
        return parse_results(folders[number] / "results.xml")

    outcomes = sidebyside.run([functools.partial(one, number) for number in range(len(dealt))])
    merge_figures([path / "figures.jsonl" for path in folders], figures_path)
    run = [name for ran, _ in outcomes for name in ran]
    failed = [name for _, lost in outcomes for name in lost]
    return run, failed


# ==============================================================================
# Main
# ==============================================================================
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rundir", default=os.environ.get("SIGNOFF_DIR", "runs/logic"))
    parser.add_argument("cases", nargs="*", help="run these cases only")
    args = parser.parse_args()

    folder = pathlib.Path(args.rundir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures_path = folder / "figures.jsonl"
    figures_path.unlink(missing_ok=True)

    try:
        run, failed = run_groups(folder, args.cases or None, figures_path)
        figures = read_figures(figures_path)
    except Exception as error:
        print(f"logic bench did not run: {error}", file=sys.stderr)
        print(f"failures = {CASES}")
        print("cases = 0")
        print(f"reset_unknown = {OUTPUT_BITS}")
        print("deep_timeout = 0")
        return 1

    expected = len(args.cases) if args.cases else CASES
    for name in failed:
        print(f"failed: {name}", file=sys.stderr)
    for line in summary(run, failed, figures, expected):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
