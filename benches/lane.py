#!/usr/bin/env python3
# ==============================================================================
# lane.py: transistor lane bench, PRBS7 from source to CML outputs
# ==============================================================================
"""Run the receive lane at one corner and print its figures.

The codes come from the logic trained on the model at the run's corner. The
model is fitted to block runs made here (viotap/fit/), the RTL trains on it
in Icarus with no frequency offset, and its settled delay code, taps,
threshold and interpolator code drive the transistor lane. The lane carries
PRBS7 from the source through the fibre, and the bits at the eight 1.25 Gb/s
outputs are compared with those sent, in the bit order that cmltree.sp is
designed for. The CMOS demultiplexer deck runs once from one divider state
for its latency and power, and the model's eye at the same codes is compared
with the lane's. Beside that run the recorded slicer input is replayed into
eight error slicers, one for each strobe phase (benches/replay.py), whose
decisions are judged against the model's threshold in service. On the long
fibre the logic also trains on the model at the training rows' 100 ppm
offset over both fibres, and the timing margin is estimated at the long
run's codes, as the model bench does.

The transient starts from ngspice's transient operating point (optran), see
start_lines().
"""
import argparse
import functools
import json
import os
import pathlib
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import ngrun  # noqa: E402
import replay  # noqa: E402
import training  # noqa: E402
from viotap import channel, fit, measure, model, oppoint, prbs, sidebyside  # noqa: E402

# ==============================================================================
# Bench constants
# ==============================================================================
UI = 100e-12
EMF = 0.4                    # differential EMF, Vppd
EDGE = 25e-12                # 20 to 80 %
MAX_STEP = 4e-12             # a tenth of the 25 ps edges is plenty for the crossings
PRINT_STEP = 2e-12
CLOCK_START = 1e-9           # bench clocks rest at one phase until here
RESET_RELEASE = 2e-9         # chip reset held through the operating point
PATTERN_START = 3.5e-9       # 1.5 ns after the reset release
SETTLE = 6.5e-9              # outputs before this are not compared
DC_OPTION = ".option itl1=1000"   # more DC iterations: the error slicer's cold point needs them
OPTRAN = "optran 0 0 0 0.2n 300n 0"
STARTS = (OPTRAN, "optran 0 0 0 0.1n 300n 0", "optran 0 0 0 0.15n 300n 0")
STEP_FACTORS = (1.0, 0.75, 0.625)    # of the largest transient step, after a collapse
BIAS_DRIFT = 1e-3            # largest bias move over the first ns after the start
EYE_SKIP = 2e-9              # pattern start to the first UI in the eye
VTERM_RATIO = 0.72           # rx_term's centre tap, a share of vcc
PHASE_LIMIT = 0.1            # model sampling instant against the lane's best phase, UI
JUDGED_ONES = 30             # fewest replay strobes on ones that the bench accepts
CMOS_DECK = ROOT / "benches" / "demux_cmos.sp"
CMOS_PHASES = "foreach phase 0 1 2 3"
HIERARCHY = ("channel.sp", "fibres.sp", "cmltree.sp", "lane.sp")
FIBRES = {name: f"fibre_{name}" for name in channel.FIBRES}     # subcircuits of fibres.sp
# Devices at or near the op bench's largest forward Vbc at rest, whose
# intrinsic Vbc the lane records through its transient
VBC_DEVICES = ("xpi.xqipn", "xckd.xq2", "xckv.xq2", "xtree.xwin.xqwb2", "xtree.xwin.xqwk")


class BenchError(RuntimeError):
    pass


# ==============================================================================
# Tap summer view
# ==============================================================================
def tapsum_view(netlist_text):
    """'extracted' or 'schematic', from the tapsum subcircuit of a netlist.

    The schematic instantiates its tap cells and TIA; the extraction is flat.
    """
    lines = netlist_text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "tapsum"]]
    if len(starts) != 1:
        raise BenchError(f"the netlist holds {len(starts)} tapsum subcircuits, not one")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        body.append(line.split())
    if not any(words for words in body):
        raise BenchError("the tapsum subcircuit is empty")
    children = {words[-1].lower() for words in body
                if words and words[0][0].lower() == "x" and "=" not in words[-1]}
    if {"tapcell", "tia"} <= children:
        return "schematic"
    if children & {"tapcell", "tia"}:
        raise BenchError("the tapsum subcircuit holds only part of its hierarchy")
    return "extracted"


def layout_in_configuration(config=ROOT / "signoff" / "viotap.toml"):
    """True where the configuration draws the tap summer (a layout key for tapsum)."""
    with open(config, "rb") as handle:
        table = tomllib.load(handle)
    return any(cell.get("name") == "tapsum" and cell.get("layout")
               for cell in table.get("cell", []))


def check_tapsum_view(netlist_path=None):
    """The view simulated; under signoff, fails unless it is the extracted one."""
    path = netlist_path or os.environ.get("SIGNOFF_NETLIST")
    if path is None:
        text = (ROOT / "cells" / "tapsum.sp").read_text()
        return tapsum_view(text)
    view = tapsum_view(pathlib.Path(path).read_text())
    if view != "extracted" and layout_in_configuration():
        raise BenchError(f"the tap summer is drawn, but the lane would simulate its {view}")
    return view


# ==============================================================================
# Deck pieces
# ==============================================================================
def includes(extra_lib=None, behav=False):
    """Channel and hierarchy files; a file of the same name in extra_lib wins.

    The behavioural views have no tap summer of their own, so the behavioural
    lane takes the cell's hierarchy (cells/tapsum.sp) over their tap cells and
    TIA.
    """
    files = [ROOT / "cells" / "tapsum.sp"] if behav else []
    for name in HIERARCHY:
        path = ROOT / "benches" / "lib" / name
        if extra_lib and (pathlib.Path(extra_lib) / name).exists():
            path = pathlib.Path(extra_lib) / name
        files.append(path)
    return "\n".join(f".include {path}" for path in files)


def code_pins():
    pins = ["dly0", "dly1", "dly2"]
    for tap in range(5):
        pins += [f"w{tap}{bit}" for bit in range(5)] + [f"s{tap}"]
    pins += [f"t{bit}" for bit in range(6)] + ["si", "sq"]
    pins += [f"a{unit}" for unit in range(16)]
    return pins


def code_sources(levels, later=None, at=None):
    """CMOS code pins driven through 1 kohm from bench sources.

    A pin whose level in later differs is switched there at time at, with a
    50 ps edge.
    """
    later = later or {}
    lines = []
    for pin in code_pins():
        value = levels.get(pin, 0.0)
        if pin in later and later[pin] != value:
            source = f"PWL(0 {value} {at:.4e} {value} {at + 50e-12:.4e} {later[pin]})"
        else:
            source = f"{value}"
        lines.append(f"v{pin} {pin}_src 0 {source}")
        lines.append(f"r{pin} {pin}_src {pin} 1k")
    return "\n".join(lines)


def lane_instance():
    outs = " ".join(f"o{i}p o{i}n" for i in range(8))
    pins = " ".join(code_pins())
    return (f"xlane padp padn ckip ckin ckqp ckqn rst {pins}\n"
            f"+ {outs} errp errn c125p c125n vcc vdd 0 lane")


def supplies(option=DC_OPTION):
    """Supplies, and the deck's operating-point option."""
    return f"vcc vcc 0 {{vcc}}\nvdd vdd 0 {{vdd}}\n{option}"


def clock_sources():
    """Bench I and Q clocks, 10 GHz, 250 mV a side, 25 ps edges, 50 ohm.

    The clock levels hang from vcc, high at vcc - 0.40 V and low at
    vcc - 0.65 V, the interpolator's input level (doc/interfaces.rst). Each
    clock rests at its low phase until CLOCK_START, so the operating point
    sees still clocks, and the chip reset is held until RESET_RELEASE, through
    the pin's source impedance.
    """
    rise = EDGE / 0.6
    width = UI / 2 - rise
    lines = []
    for name, delay in (("i", 0.0), ("q", UI / 4)):
        for side, (low, high) in (("p", (-0.65, -0.40)), ("n", (-0.40, -0.65))):
            lines.append(f"vck{name}{side} ck{name}{side}_src vcc PULSE({low} {high} "
                         f"{CLOCK_START + delay:.4e} {rise:.4e} {rise:.4e} {width:.4e} "
                         f"{UI:.4e})")
            lines.append(f"rck{name}{side} ck{name}{side}_src ck{name}{side} 50")
    lines.append(f"vrst rst_src 0 PWL(0 {{vdd}} {RESET_RELEASE:.4e} {{vdd}} "
                 f"{RESET_RELEASE + 100e-12:.4e} 0)")
    lines.append("rrst rst_src rst 1k")
    return "\n".join(lines)


def channel_chain(fibre):
    """Source, fibre and trace; the source's common mode follows rx_term's tap."""
    return (f"xfibre emf emf_f {FIBRES[fibre]}\n"
            f"ecm cm 0 vcc 0 {VTERM_RATIO}\n"
            "xtx emf_f srcp srcn cm tx_out\n"
            "xtrace srcp srcn padp padn trace3cm")


# ==============================================================================
# Codes
# ==============================================================================
def tap_levels(weights, vdd):
    """Codes +-31 per tap as pin levels; weights are integers."""
    levels = {}
    for tap, code in enumerate(weights):
        magnitude = min(abs(int(code)), 31)
        for bit in range(5):
            levels[f"w{tap}{bit}"] = vdd if (magnitude >> bit) & 1 else 0.0
        levels[f"s{tap}"] = vdd if code < 0 else 0.0
    return levels


def delay_levels(code, vdd):
    return {f"dly{bit}": vdd if (code >> bit) & 1 else 0.0 for bit in range(3)}


def threshold_levels(code, vdd):
    return {f"t{bit}": vdd if (code >> bit) & 1 else 0.0 for bit in range(6)}


def pi_controls(code):
    """Sign bits and unit selects of interpolator code 0..63."""
    quadrant, step = divmod(code % 64, 16)
    toward_q = quadrant in (0, 2)
    units = [(unit < step) if toward_q else (unit >= step) for unit in range(16)]
    si = quadrant in (1, 2)
    sq = quadrant in (2, 3)
    return si, sq, units


def pi_levels(code, vdd):
    si, sq, units = pi_controls(code)
    levels = {"si": vdd if si else 0.0, "sq": vdd if sq else 0.0}
    for unit, on in enumerate(units):
        levels[f"a{unit}"] = vdd if on else 0.0
    return levels


def control_prelude():
    """One thread, and wrdata files with one time column and named columns."""
    return ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]


def with_max_step(control, factor):
    """The control lines with the largest step of their transient scaled by factor."""
    lines = []
    for line in control:
        words = line.split()
        if factor != 1 and len(words) == 5 and words[0] == "tran":
            words[4] = f"{float(words[4]) * factor:.3e}"
            line = " ".join(words)
        lines.append(line)
    return lines


def simulate_started(circuit, control, folder, name, corner, cell_dir, isothermal=False):
    """simulate() with the starts of STARTS in turn, and smaller largest steps.

    Whether the npn13G2 card lets the transient operating point through
    depends on its step sequence, so a run whose start stops at its first
    time point is run again with the next start. A transient that collapses
    later on a time step too small (the same card's NaN, kit notes section 5)
    is run again from the same start with its largest step scaled by the next
    factor of STEP_FACTORS. Returns the start and the factor that ran.
    """
    has_tran = any(len(line.split()) == 5 and line.split()[0] == "tran" for line in control)
    factors = STEP_FACTORS if has_tran else (1.0,)
    starts = STARTS if OPTRAN in control else (None,)
    failed = []
    for start in starts:
        lines = [start if start and line == OPTRAN else line for line in control]
        for factor in factors:
            try:
                simulate(circuit, with_max_step(lines, factor), folder, name, corner, cell_dir,
                         isothermal)
                return start, factor
            except BenchError:
                log = pathlib.Path(folder) / f"{name}.log"
                text = log.read_text(errors="replace") if log.is_file() else ""
                if start and "Transient op failed" in text:
                    failed.append(start)
                    break
                if "Timestep too small" not in text or factor == factors[-1]:
                    raise
    raise BenchError(f"the {name} run found no operating point with {', '.join(failed)}")


def simulate(circuit, control, folder, name, corner, cell_dir, isothermal=False):
    """Run one deck; fail on a non-zero exit or any error line in its log."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([circuit, ".control", *control, ".endc", ".end"]))
    netlist = ngrun.write_isothermal(folder, cell_dir) if isothermal else None
    if ngrun.run(deck, folder, corner, cell_dir=cell_dir, log=f"{name}.log",
                 netlist=netlist) != 0:
        raise BenchError(f"the {name} run failed, see {folder}/{name}.log")
    log = (folder / f"{name}.log").read_text().splitlines()
    if any(line.lstrip().lower().startswith("error") for line in log):
        raise BenchError(f"the {name} run reported an error, see {folder}/{name}.log")


# ==============================================================================
# Bias
# ==============================================================================
def bias_instance():
    irefs = " ".join(f"iref{i}" for i in range(36))
    return f"xbias {irefs}\n+ irefs0 irefs1 irefs2 irefs3 vcasc vcc vdd 0 bias"


# ==============================================================================
# Start
# ==============================================================================
def start_lines():
    """Deck option and control lines of the transient operating point.

    ngspice finds no DC operating point for the whole lane, and a power-up
    from uic stops its step in the npn13G2 card at the first latch decisions.
    The operating point is therefore the end of a 300 ns transient of the
    same deck from 0 V, with every internal device node, at 0.2 ns steps and
    with the sources at their t = 0 values (still clocks, reset held, zero
    EMF). Gear integration carries it and the transient that follows. Where
    the card stops that transient at its first time point, simulate_started()
    takes the next step of STARTS.
    """
    return ".option method=gear", OPTRAN


BIAS_NODES = ["vcasc"] + [f"iref{i}" for i in range(36)] + [f"irefs{i}" for i in range(4)]


def bias_vectors():
    return " ".join(f"v(xlane.{node})" for node in BIAS_NODES)


def check_bias_settled(path, start=0.0, span=1e-9):
    """Fail when a bias output moves more than BIAS_DRIFT over the first span.

    The transient operating point keeps whatever state its 300 ns reached, so
    a bias block still starting would show here as a drift.
    """
    try:
        drift, node = oppoint.record_drift(path, BIAS_NODES, start, span)
    except oppoint.OpError as error:
        raise BenchError(f"bias record: {error}") from error
    if drift > BIAS_DRIFT:
        raise BenchError(f"operating point not settled: {node} moves "
                         f"{drift * 1e3:.2f} mV over the first {span * 1e9:.1f} ns")
    return drift, node


def rising_crossings(t, v, level=0.0):
    return measure.crossings(t, v, level, rising=True)


def falling_crossings(t, v, level=0.0):
    return measure.crossings(t, v, level, rising=False)


# ==============================================================================
# Transient lane
# ==============================================================================
def lane_deck(fibre, levels, stop, extra_lib, pwl, behav=False):
    vectors = [("pad", "v(padp) - v(padn)"), ("slicer", "v(xlane.slp) - v(xlane.sln)"),
               ("clock", "v(xlane.ckdp) - v(xlane.ckdn)"), ("c125", "v(c125p) - v(c125n)"),
               ("ivcc", "i(vcc)"), ("ivdd", "i(vdd)")]
    vectors += [(f"o{i}", f"v(o{i}p) - v(o{i}n)") for i in range(8)]
    vectors += [("dq", "v(xlane.dqp) - v(xlane.dqn)"),
                ("demux_clock", "v(xlane.xtree.d1bn) - v(xlane.xtree.d1bp)"),
                ("err", "v(errp) - v(errn)"),
                ("strobe", "v(xlane.xerr.gfp) - v(xlane.xerr.gfn)")]
    lets = [f"let {name} = {expression}" for name, expression in vectors]
    probes = [name for name, _ in vectors]
    # the behavioural views have a DC operating point of their own
    option, optran = ("", "") if behav else start_lines()
    circuit = "\n".join([
        f"* lane transient, PRBS7 on the {fibre} fibre",
        includes(extra_lib, behav),
        supplies(),
        option,
        f".include {pwl}",
        channel_chain(fibre),
        clock_sources(),
        code_sources(levels),
        lane_instance(),
    ])
    control = [*control_prelude(), optran]
    if not behav:
        control.append("save all " + " ".join(vbc_probe(device) for device in VBC_DEVICES))
    control += [
        f"tran {PRINT_STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}",
        *lets,
        "wrdata lane.txt " + " ".join(probes),
    ]
    if not behav:
        control.append(f"wrdata bias.txt {bias_vectors()}")
        control += [f"let {vbc_name(device)} = {vbc_probe(device)}" for device in VBC_DEVICES]
        control.append("wrdata vbc.txt " + " ".join(vbc_name(device) for device in VBC_DEVICES))
    return circuit, control


def vbc_probe(device):
    """The intrinsic Vbc of an npn13G2 of the lane, as the op bench reads it."""
    return f"@q.xlane.{device}.qnpn13g2[vbc]"


def vbc_name(device):
    return "vbc_" + device.replace(".", "_")


LANE_COLUMNS = (["t", "pad", "slicer", "clock", "c125", "ivcc", "ivdd"]
                + [f"o{i}" for i in range(8)] + ["dq", "demux_clock", "err", "strobe"])


def read_lane(path, stop):
    """Lane record; fails when it stops short of stop."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"unreadable transient output {path}") from error
    if data.shape[1] != len(LANE_COLUMNS) or not np.all(np.isfinite(data)):
        raise BenchError(f"unreadable transient output {path}")
    if data[-1, 0] < stop - PRINT_STEP:
        raise BenchError(f"the lane transient stopped at {data[-1, 0] * 1e9:.3f} ns, "
                         f"before its last bit at {stop * 1e9:.3f} ns")
    # ngspice repeats a time point at breakpoints; keep the last of each
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    return {name: data[:, column] for column, name in enumerate(LANE_COLUMNS)}


def output_bits(wave, start, lanes=None):
    """Sample the outputs (o0 to o7 by default) at the 1.25 GHz clock's falling edges."""
    lanes = lanes or [f"o{i}" for i in range(8)]
    edges = falling_crossings(wave["t"], wave["c125"])
    edges = edges[edges > start]
    words = []
    for edge in edges:
        words.append([int(np.interp(edge, wave["t"], wave[lane]) > 0) for lane in lanes])
    return np.array(words, dtype=np.uint8), edges


# ==============================================================================
# Error slicer against its strobed input
# ==============================================================================
def strobe_instants(t, strobe, ui=UI):
    """Rising crossings of the gated clock's mid level that make a full strobe.

    A disabled gate still lifts the gated clock by about 40% of its swing at
    every clock edge, below the mid level where the latch clock pairs switch,
    so only crossings that go on to 80% of the swing for 0.3 UI count.
    """
    low, high = np.percentile(strobe, 1), np.percentile(strobe, 99.5)
    swing = high - low
    if not swing > 0:
        raise BenchError("the error slicer's gated clock does not move")
    middle = low + swing / 2
    ends = falling_crossings(t, strobe, middle)
    strobes = []
    for start in rising_crossings(t, strobe, middle):
        later = ends[ends > start]
        if not len(later):
            break
        inside = (t >= start) & (t <= later[0])
        if strobe[inside].max() >= low + 0.8 * swing and later[0] - start >= 0.3 * ui:
            strobes.append(start)
    return np.array(strobes)


def strobed_samples(t, signal, clock_edges, strobes, instant, ui=UI):
    """The input at each strobe's sampling instant.

    The instant is the clock pins' last rising edge before the strobe plus
    the error slicer's sampling instant from the slicer fit.
    """
    samples = []
    for strobe in strobes:
        before = clock_edges[clock_edges <= strobe]
        if not len(before) or strobe - before[-1] > ui / 2:
            raise BenchError(f"no clock edge in the half UI before the strobe at "
                             f"{strobe * 1e9:.3f} ns")
        samples.append(float(np.interp(before[-1] + instant, t, signal)))
    return np.array(samples)


def strobe_decisions(strobes, reads, values, settle=UI):
    """The error stream's decision for each strobe, None where there is none.

    The decision of a strobe is the first read of the stream from settle
    after it, and it must come before settle after the next strobe. Strobes
    after the last read are left out.
    """
    reads = np.asarray(reads, dtype=float)
    judged = [strobe for strobe in strobes if len(reads) and strobe + settle <= reads[-1]]
    decisions = []
    for k, strobe in enumerate(judged):
        end = judged[k + 1] + settle if k + 1 < len(judged) else np.inf
        inside = np.nonzero((reads >= strobe + settle) & (reads < end))[0]
        decisions.append(int(values[inside[0]]) if len(inside) else None)
    return np.array(judged), decisions


def input_history(t, signal, clock_edges, instant, threshold, linear, ui=UI):
    """UI instants and the error slicer's history h at each (model.history).

    h is the low-pass of the preamp's current split (model.split) of the
    input less the rest threshold, over linear (V). The instants are the
    clock pins' rising edges plus the error slicer's sampling instant,
    carried back a UI at a time to the start of the record, because the
    preamp sees the input before the clocks run. h starts from the split at
    the first instant, as the transient's operating point holds.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    if clock_edges.size < 2:
        raise BenchError("the clock has fewer than two rising edges")
    before = int(np.floor((clock_edges[0] + instant - t[0]) / ui))
    edges = np.concatenate([clock_edges[0] - ui * np.arange(before, 0, -1), clock_edges])
    samples = np.interp(edges + instant, t, signal)
    splits = model.split(samples - threshold, linear)
    return edges, model.history(splits, ui=ui, start=splits[0])


def strobe_history(edges, history, strobes, ui=UI):
    """h at the clock edge of each strobe, the edge that strobed_samples() takes."""
    values = []
    for strobe in strobes:
        index = np.searchsorted(edges, strobe, side="right") - 1
        if index < 0 or strobe - edges[index] > ui / 2:
            raise BenchError(f"no clock edge in the half UI before the strobe at "
                             f"{strobe * 1e9:.3f} ns")
        values.append(history[index])
    return np.array(values)


def errslicer_compare(samples, threshold, lsb, decisions):
    """Each decision against the sign of its strobed sample less its threshold.

    threshold is one level or one for each sample. A sample less than one LSB
    from its threshold is near and not judged. A decision of 1 agrees with a
    sample above the threshold. Returns the counts and one (sample -
    threshold, decision, verdict) row for each strobe.
    """
    if len(samples) != len(decisions):
        raise ValueError(f"{len(samples)} strobed samples against {len(decisions)} decisions")
    if not len(samples):
        raise ValueError("no strobe to judge")
    try:
        thresholds = np.broadcast_to(np.asarray(threshold, dtype=float), (len(samples),))
    except ValueError as error:
        raise ValueError(f"{np.size(threshold)} thresholds for {len(samples)} samples") \
            from error
    if not (np.all(np.isfinite(thresholds)) and np.isfinite(lsb) and lsb > 0):
        raise ValueError(f"threshold {threshold} V with an LSB of {lsb} V cannot be judged")
    counts = {"agree": 0, "disagree": 0, "near": 0}
    rows = []
    for k, (sample, level, decision) in enumerate(zip(samples, thresholds, decisions)):
        if decision is None or decision not in (0, 1):
            raise ValueError(f"strobe {k} has no decision ({decision!r})")
        if not np.isfinite(sample):
            raise ValueError(f"strobe {k} has no sample")
        margin = float(sample) - float(level)
        if abs(margin) < lsb:
            verdict = "near"
        elif (margin > 0) == (decision == 1):
            verdict = "agree"
        else:
            verdict = "disagree"
        counts[verdict] += 1
        rows.append((margin, int(decision), verdict))
    return counts, rows


def service_threshold(slicers, service, code, h, d):
    """The model's error threshold in service (V) at history h and step d (V)."""
    rest = slicers.error_offset + code * slicers.threshold_lsb
    return rest + service.shift + service.history * np.asarray(h) \
        + service.step * np.asarray(d)


def compare_strobes(t, signal, clock_edges, strobes, decisions, code, slicers, service):
    """Strobed decisions against the model's threshold in service at code.

    Sample, h and d are read from signal at the clock edges plus the error
    sampling instant. Returns the history's instants and h, each strobe's
    sample, h, d and threshold, and errslicer_compare's counts and rows.
    """
    rest = slicers.error_offset + code * slicers.threshold_lsb
    instants, history = input_history(t, signal, clock_edges, slicers.error_instant, rest,
                                      service.linear)
    samples = strobed_samples(t, signal, clock_edges, strobes, slicers.error_instant)
    before = strobed_samples(t, signal, clock_edges, strobes, slicers.error_instant - UI)
    h = strobe_history(instants, history, strobes)
    d = samples - before
    threshold = service_threshold(slicers, service, code, h, d)
    counts, rows = errslicer_compare(samples, threshold, slicers.threshold_lsb, decisions)
    return {"instants": instants, "history": history, "samples": samples, "h": h, "d": d,
            "threshold": threshold, "counts": counts, "rows": rows}


def lane_strobes(t, slicer, clock, strobe, reads, values, code, slicers, service,
                 settle=SETTLE):
    """The lane's own error-slicer strobes after settle, judged as compare_strobes does.

    strobe is the error slicer's gated clock, and reads and values the
    instants and values of its decisions as output_bits reads them. Returns
    the strobes, their decisions, errslicer_compare's counts, the summary
    fields and the printed table.
    """
    rest = slicers.error_offset + code * slicers.threshold_lsb
    clock_edges = rising_crossings(t, clock)
    strobes = strobe_instants(t, strobe)
    strobes, decisions = strobe_decisions(strobes[strobes > settle], reads, values)
    judged = compare_strobes(t, slicer, clock_edges, strobes, decisions, code, slicers, service)
    edges, history = judged["instants"], judged["history"]
    rows = list(zip(strobes, judged["h"], judged["d"], judged["rows"]))
    fields = {"errslicer_threshold_mv": rest * 1e3,
              "errslicer_shift_mv": service.shift * 1e3,
              "errslicer_history_mv": service.history * 1e3,
              "errslicer_step": service.step,
              "errslicer_lsb_mv": slicers.threshold_lsb * 1e3,
              "errslicer_instant_ps": slicers.error_instant * 1e12,
              "errslicer_mean_history": float(np.mean(history[edges > settle])),
              "errslicer_strobes": [[float(at), margin * 1e3, float(h), float(d) * 1e3,
                                     decision, verdict]
                                    for at, h, d, (margin, decision, verdict) in rows]}
    table = [f"* lane error slicer at threshold code {code}: {rest * 1e3:.2f} mV at rest, "
             f"{service.shift * 1e3:+.2f} mV {service.history * 1e3:+.2f} mV x h "
             f"{service.step:+.4f} x d in service, LSB {slicers.threshold_lsb * 1e3:.3f} mV",
             f"* {'strobe_ns':>10} {'h':>6} {'d_mv':>8} {'sample_mv':>10} "
             f"{'decision':>9}  verdict (sample less the threshold in service)"]
    table += [f"* {at * 1e9:10.3f} {h:+6.3f} {d * 1e3:+8.1f} {margin * 1e3:+10.2f} "
              f"{decision:9d}  {verdict}"
              for at, h, d, (margin, decision, verdict) in rows]
    return strobes, decisions, judged["counts"], fields, table


def slicer_fit(rundir, corner, vdd):
    """The fit's slicer and ladder runs alone, for a lane run at given codes."""
    plan = fit.slicer_plan()
    fit.simulate(*fit.slicer_deck(vdd, plan), rundir / "fit" / "slicer", "slicer", corner)
    slicers = fit.analyse_slicer(rundir / "fit" / "slicer", plan)
    ladders = fit.service_plan(slicers)
    fit.simulate(*fit.ladder_deck(vdd, ladders), rundir / "fit" / "ladder", "ladder", corner)
    return fitted_slicers(rundir, slicers)


def fitted_slicers(rundir, slicers=None):
    """The slicer and service fits read again from a lane run's own fit runs.

    slicers, where given, is the slicer run's fit already read.
    """
    folder = pathlib.Path(rundir) / "fit"
    if slicers is None:
        slicers = fit.analyse_slicer(folder / "slicer", fit.slicer_plan())
    ladders = fit.service_plan(slicers)
    return slicers, fit.analyse_ladder(folder / "ladder", ladders, slicers.error_instant)


# ==============================================================================
# Error slicer replay at eight strobe phases
# ==============================================================================
def replay_strobes(record, plan, settle=SETTLE):
    """The replay's clock edges and one (copy, UI, strobe, decision) row a judged strobe.

    Every gated-clock strobe of a copy must follow one of its planned clock
    edges by less than half a UI, and every planned edge after settle whose
    decision falls in the record must be strobed. The decision is the copy's
    output READ_UI after the edge, and an output still undecided there raises.
    """
    t = record["t"]
    edges = rising_crossings(t, record["clock"])
    expected = plan.first_edge + np.arange(plan.edges) * UI
    if edges.size < plan.edges or \
            np.max(np.abs(edges[:plan.edges] - expected)) > replay.EDGE_MATCH:
        raise BenchError("the replay's clock edges are not where its plan puts them")
    edges = edges[:plan.edges]
    rows = []
    for copy, planned in enumerate(plan.strobes):
        found = strobe_instants(t, record[f"gate{copy}"])
        found = found[found > settle]
        index = np.searchsorted(edges, found, side="right") - 1
        for strobe, j in zip(found, index):
            if j < 0 or strobe - edges[j] > UI / 2 or j not in planned:
                raise BenchError(f"replay copy {copy} strobed at {strobe * 1e9:.3f} ns, "
                                 "off its own UIs")
        for j in planned:
            if edges[j] <= settle or edges[j] + replay.READ_UI * UI > t[-1]:
                continue
            strobe = found[index == j]
            if strobe.size != 1:
                raise BenchError(f"replay copy {copy} has {strobe.size} strobes at the "
                                 f"edge at {edges[j] * 1e9:.3f} ns")
            read = float(np.interp(edges[j] + replay.READ_UI * UI, t, record[f"error{copy}"]))
            if abs(read) < replay.DECIDED:
                raise BenchError(f"replay copy {copy} has not decided {replay.READ_UI} UI "
                                 f"after the edge at {edges[j] * 1e9:.3f} ns")
            rows.append((copy, int(j), float(strobe[0]), int(read > 0)))
    if not rows:
        raise BenchError("the replay has no strobe to judge")
    return edges, rows


def replay_judge(record, plan, code, slicers, service, settle=SETTLE):
    """Every judged replay strobe against the model's threshold in service.

    Sample, h and d come from the replay's own input as the lane's compare
    takes them from the lane's. A strobe on a one is a judged strobe whose
    sample lies above the data slicer's offset, so that the data slicer
    decides 1 there.
    """
    edges, rows = replay_strobes(record, plan, settle)
    copies = np.array([row[0] for row in rows])
    strobes = np.array([row[2] for row in rows])
    decisions = [row[3] for row in rows]
    compared = compare_strobes(record["t"], record["vin"], edges, strobes, decisions, code,
                               slicers, service)
    samples, h, d = compared["samples"], compared["h"], compared["d"]
    counts, verdicts = compared["counts"], compared["rows"]
    ones = np.array([verdict != "near" and sample > slicers.data_offset
                     for sample, (_, _, verdict) in zip(samples, verdicts)])
    per_copy = []
    for copy in range(replay.COPIES):
        mine = [verdict for k, (_, _, verdict) in enumerate(verdicts) if copies[k] == copy]
        per_copy.append({"copy": copy, "strobes": len(mine),
                         "ones": int(np.count_nonzero(ones[copies == copy])),
                         **{name: mine.count(name) for name in counts}})
    strobe_rows = [{"copy": int(copy), "ui": ui, "strobe": float(strobe), "sample": float(sample),
                    "h": float(level), "d": float(step), "margin": margin,
                    "decision": decision, "verdict": verdict}
                   for (copy, ui, strobe, _), sample, level, step, (margin, decision, verdict)
                   in zip(rows, samples, h, d, verdicts)]
    return {"counts": counts, "judged_ones": int(np.count_nonzero(ones)), "copies": per_copy,
            "strobes": strobe_rows, "edges": edges}


def replay_against_lane(result, strobes, decisions, ui=UI):
    """How many of the lane's own decisions the replay copy at their UI decided otherwise.

    Returns (compared, differ); a lane strobe whose UI the replay did not judge
    is left out.
    """
    edges = result["edges"]
    judged = {(row["copy"], row["ui"]): row["decision"] for row in result["strobes"]}
    compared = differ = 0
    for strobe, decision in zip(strobes, decisions):
        j = int(np.searchsorted(edges, strobe, side="right")) - 1
        if decision is None or j < 0 or strobe - edges[j] > ui / 2:
            continue
        mine = judged.get((j % replay.COPIES, j))
        if mine is not None:
            compared += 1
            differ += int(mine != decision)
    return compared, differ


def replay_run(rundir, corner, vdd, wave, code, slicers, service, stop=None):
    """Replay the lane's slicer input into eight error slicers and judge them."""
    plan = replay.replay_plan(wave["t"], wave["slicer"], wave["clock"], SETTLE, stop)
    record, cpu = replay.run_replay(pathlib.Path(rundir) / "replay", corner, vdd, plan, code)
    result = replay_judge(record, plan, code, slicers, service)
    result.update(cpu_s=cpu, first_edge=plan.first_edge)
    return result


def replay_lines(result):
    """Table rows and figures of a judged replay, as two lists."""
    lines = ["* error slicer replay of the slicer input, copy k strobed on UIs 8m + k",
             f"* {'copy':>4} {'strobes':>8} {'ones':>5} {'agree':>6} {'near':>5} "
             f"{'disagree':>9}"]
    lines += [f"* {row['copy']:4d} {row['strobes']:8d} {row['ones']:5d} {row['agree']:6d} "
              f"{row['near']:5d} {row['disagree']:9d}" for row in result["copies"]]
    others = [row for row in result["strobes"] if row["verdict"] != "agree"]
    if others:
        lines.append(f"* {'copy':>4} {'strobe_ns':>10} {'h':>6} {'d_mv':>8} {'margin_mv':>10} "
                     f"{'decision':>9}  verdict")
        lines += [f"* {row['copy']:4d} {row['strobe'] * 1e9:10.3f} {row['h']:+6.3f} "
                  f"{row['d'] * 1e3:+8.1f} {row['margin'] * 1e3:+10.2f} {row['decision']:9d}  "
                  f"{row['verdict']}" for row in others]
    figures = [f"errslicer_lane_{verdict} = {count}"
               for verdict, count in result["counts"].items()]
    figures += [f"errslicer_judged_ones = {result['judged_ones']}",
                f"errslicer_replay_cpu_s = {result['cpu_s']:.0f}"]
    if "lane_compared" in result:
        figures += [f"errslicer_replay_lane_compared = {result['lane_compared']}",
                    f"errslicer_replay_lane_differ = {result['lane_differ']}"]
    return lines, figures


def replay_failure(replayed):
    """Why the bench fails on its replay's result, or None where it passes."""
    if isinstance(replayed, str):
        return f"the error slicer replay failed: {replayed}"
    if isinstance(replayed, dict) and replayed["judged_ones"] < JUDGED_ONES:
        return (f"the error slicer replay judged {replayed['judged_ones']} strobes on ones, "
                f"fewer than {JUDGED_ONES}")
    return None


def side_runs(rundir, corner, vdd, wave, stop, code, slicers, service, cmos):
    """The replay and, where cmos, the CMOS demultiplexer run, side by side on idle cores.

    Returns the replay's result (None without slicers, the error's text where
    it failed) and the CMOS run's (latency, power) or None. A failed replay
    does not stop the CMOS run, so that the bench prints every other figure
    before it fails.
    """
    def replay_job():
        try:
            return replay_run(rundir, corner, vdd, wave, code, slicers, service, stop)
        except (BenchError, fit.FitError, ValueError, OSError) as error:
            return str(error)

    jobs = ([replay_job] if slicers is not None else []) + \
        ([lambda: cmos_run(rundir, corner)] if cmos else [])
    results = sidebyside.run(jobs)
    replayed = results.pop(0) if slicers is not None else None
    return replayed, (results[0] if cmos else None)

# ==============================================================================
# Forward Vbc through the transient
# ==============================================================================
def read_vbc(path, stop, devices=VBC_DEVICES):
    """Time and each device's intrinsic Vbc; fails on a short or garbled record."""
    path = pathlib.Path(path)
    try:
        header = path.read_text().split("\n", 1)[0].split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"unreadable Vbc record {path}") from error
    expected = ["time"] + [vbc_name(device) for device in devices]
    if header != expected or data.shape[1] != len(expected) or not np.all(np.isfinite(data)):
        raise BenchError(f"unreadable Vbc record {path}")
    if data[-1, 0] < stop - PRINT_STEP:
        raise BenchError(f"the Vbc record stops at {data[-1, 0] * 1e9:.3f} ns")
    return data[:, 0], {device: data[:, k + 1] for k, device in enumerate(devices)}


def vbc_maxima(t, values):
    """(device, largest intrinsic Vbc, its time) for each device, in order."""
    rows = []
    for device, vbc in values.items():
        vbc = np.asarray(vbc, dtype=float)
        if len(vbc) != len(t) or not len(vbc) or not np.all(np.isfinite(vbc)):
            raise ValueError(f"no Vbc record for {device}")
        k = int(np.argmax(vbc))
        rows.append((device, float(vbc[k]), float(t[k])))
    return rows


def serialise(words, mask):
    return np.array([word[lane ^ mask] for word in words for lane in range(8)], dtype=np.uint8)


def energy_pj_per_bit(wave, start, stop, vcc, vdd):
    keep = (wave["t"] >= start) & (wave["t"] <= stop)
    t = wave["t"][keep]
    power = -(vcc * wave["ivcc"][keep] + vdd * wave["ivdd"][keep])
    average = np.trapezoid(power, t) / (t[-1] - t[0])
    return average / 10e9 * 1e12, average


# ==============================================================================
# Main
# ==============================================================================
def corner_supplies(corner):
    table = ngrun.corners()[corner]
    return float(table["params"]["vcc"]), float(table["vdd"])


def parse_codes(text):
    """Controls from 'delay,t0,t1,t2,t3,t4,threshold,pi'."""
    try:
        values = [int(value) for value in text.split(",")]
        if len(values) != 8:
            raise ValueError
        controls = model.Controls(values[0], tuple(values[1:6]), values[6], values[7])
        model.check_controls(controls)
    except ValueError as error:
        raise BenchError(f"codes must be eight integers within range: {text!r}") from error
    return controls


def code_levels(controls, vdd):
    levels = {}
    levels.update(delay_levels(controls.delay_code, vdd))
    levels.update(tap_levels(controls.taps, vdd))
    levels.update(threshold_levels(controls.threshold, vdd))
    levels.update(pi_levels(controls.pi_code, vdd))
    return levels


def trained_codes(rundir, corner, fibre, rated=False):
    """Fit the model here, train the logic on it at 0 ppm, return its codes.

    With rated, the long and the short fibre also train at the training
    rows' offset, beside the 0 ppm run where a core is idle; their results
    come back as a list, else as None.
    """
    block_fit = fit.fit_blocks(rundir / "fit", corner)
    jobs = [functools.partial(training.train, rundir / "train", block_fit.parameters,
                              [training.run_entry(fibre, 0.0)], latency=True)]
    if rated:
        jobs += training.rated_jobs(rundir / "rated", block_fit.parameters)
    found = sidebyside.run(jobs)
    results, recorded = found[0]
    controls = training.trained_controls(results[0])
    rated_results = [runs[0] for runs, _ in found[1:]] if rated else None
    return controls, block_fit, results[0], float(recorded["rtl_latency_ns"]), rated_results


def model_phases(agreement, t_first, eye, clock_edges, data_instant):
    """The model's sampling instant against the lane's, each wrapped to +-0.5 UI.

    best: against the lane's best phase (largest inner eye height), the same
    point as the model's own eye phase, which the bench holds within
    PHASE_LIMIT. centre: against the middle of the lane's open span. clock:
    against the lane's own sampling instant, its slicer clock's rising
    crossings plus the slicer's fitted sampling instant after them.
    """
    bench_edge = CLOCK_START + EDGE / 0.6 / 2
    model = bench_edge + agreement.sampling_phase
    lane_sampling = fit.circular_mean(clock_edges, UI) + data_instant
    return {name: float(fit.wrap(model - reference) / UI) for name, reference in
            (("best", t_first + eye["phase"]), ("centre", t_first + eye["centre"]),
             ("clock", lane_sampling))}


# ==============================================================================
# CMOS demultiplexer
# ==============================================================================
def cmos_run(rundir, corner):
    """The CMOS demultiplexer deck from one divider state: latency (s) and power (W).

    The lane runs the deck's first divider state alone. The bit compare of
    every divider state is the demux_cmos bench's.
    """
    import demux_cmos_post
    text = CMOS_DECK.read_text()
    if text.count(CMOS_PHASES) != 1:
        raise BenchError(f"{CMOS_DECK.name} no longer holds '{CMOS_PHASES}'")
    folder = rundir / "cmos"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "demux_cmos.sp"
    deck.write_text(text.replace(CMOS_PHASES, "foreach phase 0"))
    if ngrun.run(deck, folder, corner, log="cmos.log") != 0:
        raise BenchError(f"the CMOS demultiplexer run failed, see {folder}/cmos.log")
    result = demux_cmos_post.check_run(demux_cmos_post.read_run(folder / "demux_cmos_0.txt"))
    if result["errors"]:
        raise BenchError(f"{result['errors']} errors through the CMOS demultiplexer")
    return result["latency"], result["power_vdd"] + result["power_vcc"]


# ==============================================================================
# Main
# ==============================================================================
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fibre", choices=sorted(FIBRES), default="long")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--bits", type=int, default=176,
                        help="PRBS7 bits sent; 176 leave 18 words (144 bits) compared")
    parser.add_argument("--rundir")
    parser.add_argument("--lib", help="extra hierarchy folder, included before the lane")
    parser.add_argument("--behav", action="store_true", help="behavioural views from behav/")
    parser.add_argument("--codes", help="run at these codes, delay,t0,t1,t2,t3,t4,threshold,pi, "
                                        "without the model, the logic or the CMOS run")
    parser.add_argument("--plot", help="write the eye at the slicer input to this PNG")
    args = parser.parse_args()

    rundir = pathlib.Path(args.rundir or os.environ.get("SIGNOFF_DIR")
                          or ROOT / "runs" / f"lane_{args.fibre}_{args.corner}").resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    cell_dir = ROOT / "behav" if args.behav else ngrun.CELLS
    extra_lib = pathlib.Path(args.lib).resolve() if args.lib else None
    vcc, vdd = corner_supplies(args.corner)
    summary = {"corner": args.corner, "fibre": args.fibre, "cells": str(cell_dir),
               "behav": args.behav}

    # tap summer view
    if not args.behav:
        view = check_tapsum_view()
        summary.update(tapsum_view=view)
        print(f"* tap summer: {view}")

    # codes
    if args.codes:
        controls, block_fit = parse_codes(args.codes), None
    elif args.behav:
        raise BenchError("the behavioural lane needs --codes")
    else:
        controls, block_fit, result, rtl_latency, rated_results = trained_codes(
            rundir, args.corner, args.fibre, rated=args.fibre == "long")
        summary.update(train_us=result["train_us"], pi_codes_after_lock=sorted(
            set(result["pi_codes"])), rtl_latency_ns=rtl_latency)
    summary.update(delay_code=controls.delay_code, taps=list(controls.taps),
                   threshold_code=controls.threshold, pi_code=controls.pi_code)

    # training rows at the rated offset, long fibre runs only
    rated = {}
    if block_fit is not None and rated_results:
        rated, margin_details = training.rated_figures(block_fit, *rated_results)
        summary.update(rated=rated, rated_margin=margin_details,
                       rated_training=rated_results)
    if block_fit is not None:
        slicers, service = block_fit.slicers, block_fit.service
    elif not args.behav:
        slicers, service = slicer_fit(rundir, args.corner, vdd)
    else:
        slicers = service = None

    # lane transient
    bits = prbs.prbs7(args.bits)
    pwl = rundir / "emf.pwl"
    first = prbs.write_pwl(pwl, bits, ui=UI, amplitude=EMF, edge=EDGE, t_start=PATTERN_START)
    stop = first + (args.bits + 4) * UI
    circuit, control = lane_deck(args.fibre, code_levels(controls, vdd), stop, extra_lib, pwl,
                                 args.behav)
    start, factor = simulate_started(circuit, control, rundir, "lane", args.corner, cell_dir)
    summary.update(start=start, max_step_ps=MAX_STEP * factor * 1e12)
    wave = read_lane(rundir / "lane.txt", stop)
    if not args.behav:
        drift = check_bias_settled(rundir / "bias.txt")
        summary.update(lane_bias_drift_mv=drift[0] * 1e3, lane_bias_node=drift[1])

    # operating point of the source (DR3)
    pad0 = float(wave["pad"][0])
    if abs(pad0) > 1e-3:
        raise BenchError(f"pad differential at t = 0 is {pad0 * 1e3:.2f} mV, more than 1 mV")

    # divided clock after the chip reset (DR1)
    toggles = len(rising_crossings(wave["t"], wave["c125"])
                  [rising_crossings(wave["t"], wave["c125"]) > RESET_RELEASE])
    if toggles == 0:
        raise BenchError("the 1.25 GHz clock does not toggle after the reset is released")

    # bits at the eight outputs, in the designed order only
    words, samples = output_bits(wave, SETTLE)
    if len(words) * 8 < 136:
        raise BenchError(f"only {len(words)} output words after settling")
    compared = measure.compare(bits, serialise(words, 0))
    others = {mask: measure.compare(bits, serialise(words, mask))["errors"]
              for mask in range(1, 8)}
    summary.update(errors_other_orders=others)

    # first demultiplexer race (R3.3): where xdm1's clock edge falls in the
    # slicer output's bit
    settled = wave["t"] > SETTLE
    slicer_cq, _ = measure.clock_to_output(wave["t"][settled], wave["clock"][settled],
                                           [wave["dq"][settled]])
    demux_cq, _ = measure.clock_to_output(wave["t"][settled], wave["clock"][settled],
                                          [wave["demux_clock"][settled]])
    setup, hold = measure.sampling_margins(slicer_cq, demux_cq, UI)
    summary.update(slicer_cq_ps=slicer_cq * 1e12, demux_clock_ps=demux_cq * 1e12,
                   setup_margin_ps=setup * 1e12, hold_margin_ps=hold * 1e12)

    # The UI of each 8-UI frame that the error slicer samples. A run has one
    # strobe a frame, about 21, so the pairing is printed when enough of them
    # decide 1 and never gates the bench.
    errors, error_reads = output_bits(wave, SETTLE, ["err"])
    error_ones = int(errors.sum())
    try:
        (error_lane, error_offset), stray, next_stray, _ = measure.error_pairing(
            errors[:, 0], words)
        summary.update(error_lane=error_lane, error_word_offset=error_offset,
                       error_pairing_counts=[stray, next_stray])
    except ValueError as error:
        summary.update(error_pairing=str(error))
    summary.update(error_ones=error_ones, error_frames=len(errors))

    # error slicer decisions against the sign of the strobed sample less the
    # threshold in service, as the model has it; a compare that cannot run
    # leaves its figures out
    tables, verdicts, strobes, decisions = [], None, [], []
    if slicers is not None:
        try:
            strobes, decisions, verdicts, fields, tables = lane_strobes(
                wave["t"], wave["slicer"], wave["clock"], wave["strobe"], error_reads,
                errors[:, 0], controls.threshold, slicers, service)
        except (BenchError, ValueError) as error:
            print(f"lane: error slicer compare: {error}", file=sys.stderr)
            summary.update(errslicer_compare=str(error))
        else:
            summary.update(fields)

    # replay beside the CMOS demultiplexer run
    cmos = block_fit is not None and args.fibre == "long"
    replayed, cmos_result = side_runs(rundir, args.corner, vdd, wave, stop, controls.threshold,
                                      slicers, service, cmos)
    if isinstance(replayed, dict):
        replayed["lane_compared"], replayed["lane_differ"] = replay_against_lane(
            replayed, strobes, decisions)
        summary.update(errslicer_replay={key: value for key, value in replayed.items()
                                         if key != "edges"})
        replay_table, replay_figures = replay_lines(replayed)
        tables += replay_table
    elif replayed is not None:
        print(f"lane: error slicer replay: {replayed}", file=sys.stderr)
        summary.update(errslicer_replay=replayed)

    # largest intrinsic Vbc of the devices that set the op bench's figure
    if not args.behav:
        vbc_t, vbc_values = read_vbc(rundir / "vbc.txt", stop)
        maxima = vbc_maxima(vbc_t, vbc_values)
        summary.update(vbc_max={device: [value, at] for device, value, at in maxima})
        tables.append("* largest intrinsic Vbc over the lane transient")
        tables.append(f"* {'device':<24} {'vbc_v':>8} {'at_ns':>8}")
        tables += [f"* xlane.{device:<18} {value:8.4f} {at * 1e9:8.3f}"
                   for device, value, at in maxima]

    # eye at the slicer input, once the pattern fills the equaliser
    t_first = measure.find_first(wave["t"], wave["slicer"], UI, bits, (first, first + 2e-9))
    late = wave["t"] >= first + EYE_SKIP
    eye = measure.eye(wave["t"][late], wave["slicer"][late], UI, t_first, bits)
    energy, power = energy_pj_per_bit(wave, SETTLE, wave["t"][-1], vcc, vdd)
    clock_edges = rising_crossings(wave["t"], wave["clock"])
    clock_edges = clock_edges[clock_edges > SETTLE]
    sampling = fit.circular_mean(clock_edges - t_first, UI)
    summary.update(pad0_mv=pad0 * 1e3, c125_toggles=toggles, errors=compared["errors"],
                   bits_checked=compared["bits_checked"], sampling_phase_ui=sampling / UI,
                   eye_centre_ui=eye["centre"] / UI, eye_height_mv=eye["height"] * 1e3,
                   eye_width_ui=eye["width_ui"], lane_power_mw=power * 1e3)

    # pad to CML outputs
    pad_first = measure.find_first(wave["t"], wave["pad"], UI, bits, (first, first + 2e-9))
    launches, output_delay = measure.launch_times(
        wave["t"], wave["c125"], [wave[f"o{i}"] for i in range(8)], samples)
    lane_latency = measure.bit_latency(pad_first, launches, compared["offset"], 8, UI,
                                       prbs.PRBS7_PERIOD)
    summary.update(lane_latency_ns=lane_latency * 1e9, output_delay_ps=output_delay * 1e12)

    lines = [f"errors = {compared['errors']}",
             f"setup_margin_ps = {setup * 1e12:.2f}",
             f"hold_margin_ps = {hold * 1e12:.2f}",
             f"error_ones = {error_ones}",
             f"bits_checked = {compared['bits_checked']}",
             f"eye_height_mv = {eye['height'] * 1e3:.2f}",
             f"eye_width_ui = {eye['width_ui']:.3f}"]
    if verdicts is not None:
        lines += [f"errslicer_inlane_{verdict} = {count}" for verdict, count in verdicts.items()]
    if isinstance(replayed, dict):
        lines += replay_figures
    if rated:
        lines += [f"train_long_us = {rated['train_long_us']:.2f}",
                  f"train_short_us = {rated['train_short_us']:.2f}",
                  f"margin_ui = {rated['margin_ui']:.4f}"]
        lines += [f"{fibre}_rated_locked = {int(bool(found['locked']))}"
                  for fibre, found in zip(("long", "short"), rated_results)]

    if cmos:
        # CMOS demultiplexer and RTL, for the latency and energy rows, which
        # are the long fibre's
        cmos_latency, cmos_power = cmos_result
        latency = lane_latency + cmos_latency + rtl_latency * 1e-9
        energy = (power + cmos_power) / 10e9 * 1e12
        summary.update(cmos_latency_ns=cmos_latency * 1e9, cmos_power_mw=cmos_power * 1e3,
                       latency_ns=latency * 1e9, energy_pj_per_bit=energy)
        lines += [f"latency_ns = {latency * 1e9:.3f}",
                  f"energy_pj_per_bit = {energy:.2f}",
                  f"lane_latency_ns = {lane_latency * 1e9:.3f}",
                  f"cmos_latency_ns = {cmos_latency * 1e9:.3f}",
                  f"rtl_latency_ns = {rtl_latency:.3f}"]
    else:
        summary.update(lane_energy_pj_per_bit=energy, lane_latency_ns=lane_latency * 1e9)
        lines += [f"lane_energy_pj_per_bit = {energy:.2f}",
                  f"lane_latency_ns = {lane_latency * 1e9:.3f}"]

    if block_fit is not None:
        # model at the same codes
        agreement = fit.agreement(block_fit.parameters, controls, args.fibre)
        error_pct = (agreement.eye_height - eye["height"]) / eye["height"] * 100
        phases = model_phases(agreement, t_first, eye, clock_edges,
                              block_fit.slicers.data_instant)
        phase_error = phases["best"]
        summary.update(model_eye_height_mv=agreement.eye_height * 1e3,
                       model_error_signed_pct=error_pct,
                       **{f"model_{name}_error_ui": value for name, value in phases.items()})
        lines += [f"model_error_pct = {abs(error_pct):.2f}",
                  f"model_eye_height_mv = {agreement.eye_height * 1e3:.2f}",
                  f"model_phase_error_ui = {phase_error:+.3f}",
                  f"model_centre_error_ui = {phases['centre']:+.3f}",
                  f"model_clock_error_ui = {phases['clock']:+.3f}"]
    lines += [f"c125_toggles = {toggles}", f"pad_t0_mv = {pad0 * 1e3:.3f}",
              f"delay_code = {controls.delay_code}", f"pi_code = {controls.pi_code}",
              f"threshold_code = {controls.threshold}",
              f"start_step_ns = {float(start.split()[4].rstrip('n')) if start else 0:g}",
              f"max_step_ps = {MAX_STEP * factor * 1e12:g}"]
    (rundir / "summary.json").write_text(json.dumps(summary, indent=2, default=float))
    if args.plot:
        plot_eye(wave, t_first, args.plot, summary, eye)
    print("\n".join(tables + lines))
    print(f"cpu_s = {training.cpu_seconds():.0f}")

    if min(others.values()) < compared["errors"]:
        order = min(others, key=others.get)
        raise BenchError(f"the outputs carry the bits in another order (lane mask {order}: "
                         f"{others[order]} errors, designed order {compared['errors']})")

    if block_fit is not None and abs(phase_error) > PHASE_LIMIT:
        raise BenchError(f"the model samples {phase_error:+.3f} UI from the lane's best phase, "
                         f"beyond {PHASE_LIMIT} UI")

    failure = replay_failure(replayed)
    if failure:
        raise BenchError(failure)


def plot_eye(wave, t_first, path, summary, eye):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    keep = wave["t"] > SETTLE
    t = wave["t"][keep]
    v = wave["slicer"][keep]
    phase = np.mod(t - t_first, 2 * UI)
    order = np.argsort(t)
    fig, axis = plt.subplots(figsize=(6, 4))
    breaks = np.nonzero(np.diff(phase[order]) < 0)[0] + 1
    for segment in np.split(np.arange(len(t)), breaks):
        axis.plot(phase[segment] * 1e12, v[segment] * 1e3, color="tab:blue", lw=0.5, alpha=0.4)
    axis.set_xlabel("time in two UI (ps)")
    axis.set_ylabel("slicer input (mV differential)")
    if summary.get("behav"):
        kind = "behavioural views"
    elif summary.get("tapsum_view") == "extracted":
        kind = "tap summer extracted"
    else:
        kind = "schematic"
    axis.set_title(f"{summary['fibre']} fibre, {summary['corner']}, {kind}: "
                   f"{eye['height'] * 1e3:.0f} mV, {eye['width_ui']:.2f} UI")
    fig.tight_layout()
    fig.savefig(path, dpi=90)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, training.TrainingError, ValueError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
