#!/usr/bin/env python3
# ==============================================================================
# flow.py: logic through the kit's OpenROAD flow, timed per corner
# ==============================================================================
"""Run the ORFS flow on viotap_logic, then time the routed design at the
slow and fast corners, each in an OpenROAD session of its own.

Prints setup and hold slack per corner, the detailed router's violation
count, the derate that the timing sessions applied and the CPU seconds of
the whole bench (cpu_s), the flow's two threads included. A missing report or
a line that does not parse stops the bench with a non-zero exit.
"""
import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent

DESIGN    = "viotap_logic"
PLATFORM  = "ihp-sg13g2"
CONFIG    = ROOT / "flow" / "config.mk"
SDC       = ROOT / "flow" / "constraint.sdc"
CORES     = 2
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
PATH_COUNT = 100            # endpoints reported per path group
RESOLUTION = 1e-4           # ns, the last digit of the end reports


class BenchError(RuntimeError):
    pass


# ==============================================================================
# Report reading
# ==============================================================================
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
END_ROW = re.compile(rf"^(\S+)(?: \(\S+\))?\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")


def read_text(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no {what} at {path}")
    return path.read_text(errors="replace")


def time_unit(text):
    """The session's time unit from report_units, which must be 1 ns."""
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "time":
            if words[1] != "1ns":
                raise BenchError(f"time unit is {words[1]}, not 1ns")
            return 1e-9
    raise BenchError("report_units has no time line")


def worst_slack(text, check):
    """Smallest slack of a report_checks -format end listing.

    Every row under a header must parse, and at least one group of the
    expected check (max_delay/setup or min_delay/hold) must be present.
    """
    groups = 0
    slacks = []
    in_table = False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if re.match(r"^(max_delay/setup|min_delay/hold) group \S+", stripped):
            if not stripped.startswith(check):
                raise BenchError(f"line {number}: a {stripped.split()[0]} group in the {check} report")
            groups += 1
            in_table = False
            continue
        if stripped.startswith("Endpoint"):
            in_table = True
            continue
        if not in_table or not stripped or set(stripped) == {"-"}:
            continue
        row = END_ROW.match(stripped)
        if not row:
            raise BenchError(f"line {number}: unparsed row in the {check} report: {stripped!r}")
        slack = float(row.group(4))
        violated = row.group(5) == "VIOLATED"
        if violated != row.group(4).startswith("-"):
            raise BenchError(f"line {number}: slack {slack} marked {row.group(5)}")

        # A violation that rounds to zero must still fail a limit of 0
        slacks.append(min(slack, -RESOLUTION) if violated else slack)
    if groups == 0 or not slacks:
        raise BenchError(f"no {check} paths in the report")
    return min(slacks)


DERATE_SLOTS = [(kind, path, edge, side)
                for kind in ("cell_delay", "net_delay")
                for path in ("clock", "data")
                for edge in ("rise", "fall")
                for side in ("early", "late")]


def derate_percent(sdc_text):
    """Smallest derate, in percent, over cell and net delays, both edges and
    both sides, from the set_timing_derate lines of a written SDC.

    A slot that no line sets counts as 0%, and a derate on named instances
    only is left out because it does not cover the design.
    """
    joined = re.sub(r"\\\n", " ", sdc_text)
    factors = {}
    found = False
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        found = True
        if "[" in line:
            continue
        if not all(word.startswith("-") for word in words[1:-1]):
            raise BenchError(f"unparsed derate line: {line.strip()!r}")
        options = {word[1:] for word in words[1:-1]}
        try:
            factor = float(words[-1])
        except ValueError as error:
            raise BenchError(f"unparsed derate line: {line.strip()!r}") from error
        unknown = options - {"cell_delay", "net_delay", "cell_check", "clock", "data",
                             "rise", "fall", "early", "late"}
        if unknown or len(options & {"early", "late"}) != 1:
            raise BenchError(f"unparsed derate line: {line.strip()!r}")
        if "cell_check" in options:
            continue
        for slot in DERATE_SLOTS:
            if slot[3] in options and _covers(slot, options):
                factors[slot] = factor
    if not found:
        raise BenchError("no set_timing_derate in the applied constraints")
    percents = []
    for slot in DERATE_SLOTS:
        factor = factors.get(slot, 1.0)
        percents.append((1.0 - factor) * 100 if slot[3] == "early" else (factor - 1.0) * 100)
    return min(percents)


def _covers(slot, options):
    """Whether a derate with these options reaches the slot."""
    for value, group in zip(slot[:3], (("cell_delay", "net_delay"), ("clock", "data"), ("rise", "fall"))):
        named = options & set(group)
        if named and value not in named:
            return False
    return True


def route_violations(report_text, log_text):
    """Violations in the detailed router's report, checked against the count
    that its log gives last."""
    entries = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", log_text)
    if not counts:
        raise BenchError("the detailed-route log gives no violation count")
    if int(counts[-1]) != entries:
        raise BenchError(f"detailed-route report lists {entries} violations, its log {counts[-1]}")
    return entries


# ==============================================================================
# Flow
# ==============================================================================
def flow_environment():
    environment = dict(os.environ)
    environment["TMPDIR"] = "/tmp"
    return environment


def run_flow(work):
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise BenchError("FLOW_HOME does not hold the OpenROAD flow")

    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                              env=flow_environment(), cwd=ROOT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if done.returncode != 0:
        raise BenchError(f"the flow stopped with exit {done.returncode}, see {work / 'flow.log'}")
    return cpu, wall


def cpu_seconds():
    """CPU seconds of this bench, the flow and the timing sessions."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def results_folder(work):
    return work / "results" / PLATFORM / DESIGN / "base"


# ==============================================================================
# Timing sessions
# ==============================================================================
TIMING_TCL = """\
read_db {odb}
read_liberty {liberty}

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}
read_spef {spef}

set ::clock_tree_built 1
read_sdc {sdc}

# The SDC's loads count only once the parasitics are read again
read_spef {spef}

sta::redirect_file_begin {folder}/units.rpt
report_units
sta::redirect_file_end
write_sdc {folder}/applied.sdc
report_checks -path_delay max -format end -group_path_count {count} -digits 4 > {folder}/setup.rpt
report_checks -path_delay min -format end -group_path_count {count} -digits 4 > {folder}/hold.rpt
report_checks -path_delay max -group_path_count 3 -fields {{slew cap fanout}} -digits 3 > {folder}/setup_paths.rpt
report_checks -path_delay min -group_path_count 3 -fields {{slew cap fanout}} -digits 3 > {folder}/hold_paths.rpt
sta::redirect_file_begin {folder}/cells.rpt
report_cell_usage
sta::redirect_file_end
"""


def run_timing(results, corner, folder):
    library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", LIBRARIES[corner])
    rules = pathlib.Path(os.environ.get("FLOW_HOME", ""), "platforms", PLATFORM, "rcx_patterns.rules")
    odb = results / "6_final.odb"
    for path, what in ((library, "Liberty"), (rules, "extraction rules"), (odb, "routed design")):
        if not path.is_file():
            raise BenchError(f"no {what} at {path}")

    folder.mkdir(parents=True, exist_ok=True)
    for name in ("units.rpt", "applied.sdc", "setup.rpt", "hold.rpt"):
        (folder / name).unlink(missing_ok=True)
    script = folder / "timing.tcl"
    script.write_text(TIMING_TCL.format(odb=odb, liberty=library, rules=rules, sdc=SDC,
                                        spef=folder / "final.spef", folder=folder,
                                        count=PATH_COUNT))
    with open(folder / "timing.log", "w") as log:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
                               str(script)],
                              stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    if done.returncode != 0:
        raise BenchError(f"the {corner} timing session stopped with exit {done.returncode}")

    time_unit(read_text(folder / "units.rpt", "unit report"))
    return {
        "setup": worst_slack(read_text(folder / "setup.rpt", "setup report"), "max_delay/setup"),
        "hold": worst_slack(read_text(folder / "hold.rpt", "hold report"), "min_delay/hold"),
        "derate": derate_percent(read_text(folder / "applied.sdc", "applied constraints")),
    }


def cell_count(text):
    """Rows of report_cell_usage by cell type, with the total."""
    counts = {}
    in_table = False
    for line in text.splitlines():
        if line.strip().startswith("Cell type report:"):
            in_table = True
            continue
        row = re.match(rf"^\s+(\S.*?)\s+(\d+)\s+{NUMBER}$", line)
        if in_table and row:
            counts[row.group(1)] = int(row.group(2))
    if "Total" not in counts:
        raise BenchError("no total in the cell report")
    return counts


# ==============================================================================
# Main
# ==============================================================================
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rundir", default=os.environ.get("SIGNOFF_DIR"),
                        help="work folder (signoff gives SIGNOFF_DIR)")
    parser.add_argument("--timing-only", action="store_true",
                        help="time the routed design already in the work folder")
    args = parser.parse_args()
    if not args.rundir:
        parser.error("give --rundir outside signoff")

    work = pathlib.Path(args.rundir).resolve()
    try:
        if not args.timing_only:
            cpu, wall = run_flow(work / "orfs")
            print(f"note: flow CPU {cpu:.0f} s, wall {wall:.0f} s, {CORES} cores")
        results = results_folder(work / "orfs")
        report_folder = work / "orfs" / "reports" / PLATFORM / DESIGN / "base"
        log_folder = work / "orfs" / "logs" / PLATFORM / DESIGN / "base"
        violations = route_violations(read_text(report_folder / "5_route_drc.rpt", "detailed-route report"),
                                      read_text(log_folder / "5_2_route.log", "detailed-route log"))
        figures = {corner: run_timing(results, corner, work / "timing" / corner)
                   for corner in LIBRARIES}
        cells = cell_count(read_text(work / "timing" / "slow" / "cells.rpt", "cell report"))
    except BenchError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    fill = cells.get("Fill cell", 0)
    print(f"note: {cells['Total'] - fill} cells in the routed design besides {fill} fill cells")
    for corner in LIBRARIES:
        print(f"setup_{corner}_ns = {figures[corner]['setup']:.4f}")
        print(f"hold_{corner}_ns = {figures[corner]['hold']:.4f}")
    print(f"route_violations = {violations}")
    print(f"derate_pct = {min(figures[corner]['derate'] for corner in LIBRARIES):.2f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
