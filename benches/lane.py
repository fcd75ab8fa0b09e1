#!/usr/bin/env python3
# ==============================================================================
# lane.py: transistor lane bench, PRBS7 from source to CML outputs
# ==============================================================================
"""Run the receive lane at one corner and print its figures.

The codes come from the lane itself at the run's corner. An .ac run of the
equaliser gives the small-signal transfer from the source EMF to the TIA
output for every delay code and every tap at full scale. Pulse responses
follow by inverse FFT, a least-squares fit on them sets taps 1 to 4 for each
delay code, and the code with the largest peak-distortion eye is kept. A short
transient of the whole lane, with the interpolator at two codes in turn,
places the slicer's clock on the fitted sampling phase. The transient lane
then carries PRBS7 and the bits at the eight 1.25 Gb/s outputs are compared
with those sent, in the bit order that cmltree.sp is designed for.

Both transients start from ngspice's transient operating point (optran), see
start_lines().
"""
import argparse
import json
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import ngrun  # noqa: E402
from viotap import measure, prbs  # noqa: E402

# ==============================================================================
# Bench constants
# ==============================================================================
UI = 100e-12
POINTS = 64                  # samples a UI in pulse responses
WINDOW_UI = 128              # pulse-response record, sets the .ac grid
AC_POINTS = 640              # .ac lines up to 50 GHz
EMF = 0.4                    # differential EMF, Vppd
EDGE = 25e-12                # 20 to 80 %
TAP0_CODE = 31               # main cursor register value
MAX_STEP = 4e-12             # a tenth of the 25 ps edges is plenty for the crossings
PRINT_STEP = 2e-12
CLOCK_START = 1e-9           # bench clocks rest at one phase until here
RESET_RELEASE = 2e-9         # chip reset held through the operating point
PATTERN_START = 5e-9
SETTLE = 8e-9                # outputs before this are not compared
OPTRAN = "optran 0 0 0 0.2n 300n 0"
BIAS_DRIFT = 1e-3            # largest bias move over the first ns after the start
CODE_SWITCH = 3e-9           # the clock run moves the interpolator here
EYE_SKIP = 2e-9              # pattern start to the first UI in the eye
VTERM_RATIO = 0.72           # rx_term's centre tap, a share of vcc
THR_LSB_MV = 4.0             # error threshold a thrdac step at the slicer input
HIERARCHY = ("channel.sp", "tapsum.sp", "cmltree.sp", "lane.sp")
FIBRES = {"long": "fibre_long", "short": "fibre_short"}


class BenchError(RuntimeError):
    pass


# ==============================================================================
# Deck pieces
# ==============================================================================
def includes(extra_lib=None):
    """Channel and hierarchy files; a file of the same name in extra_lib wins."""
    files = []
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


def supplies():
    """Supplies, and more DC iterations: the error slicer's cold point needs them."""
    return "vcc vcc 0 {vcc}\nvdd vdd 0 {vdd}\n.option itl1=1000"


def clock_sources():
    """Bench I and Q clocks, 10 GHz, 250 mV a side, 25 ps edges, 50 ohm.

    The clock levels hang from vcc. Each clock rests at its low phase until
    CLOCK_START, so the operating point sees still clocks, and the chip reset
    is held until RESET_RELEASE, through the pin's source impedance.
    """
    rise = EDGE / 0.6
    width = UI / 2 - rise
    lines = []
    for name, delay in (("i", 0.0), ("q", UI / 4)):
        for side, (low, high) in (("p", (-0.275, -0.025)), ("n", (-0.025, -0.275))):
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
# Small-signal pulse responses
# ==============================================================================
def ac_deck(fibre, vdd, extra_lib):
    """Twelve .ac runs instead of forty.

    Each run needs its own operating point. With npn13G2 self-heating on,
    each takes about two minutes, so these runs turn it off: it shifts the
    small-signal response only below a few hundred MHz, and the transient lane
    that is judged keeps it.
    The eight delay codes are run with tap 0 alone, saving the five tap inputs
    e0..e4 and the output. Four more runs, one per tap 1 to 4 at full scale,
    give each tap's transfer from its input to the output, which the delay
    code does not change. Tap k's response at delay code c is then that
    transfer times e_k at code c.
    """
    df = 1.0 / (WINDOW_UI * UI)
    control = control_prelude()
    sweep = f"ac lin {AC_POINTS} {df:.6e} {AC_POINTS * df:.6e}"
    lets = [f"let e{k} = v(xeq.e{k}p) - v(xeq.e{k}n)" for k in range(5)]
    lets.append("let out = v(slp) - v(sln)")

    def case(levels, name, vectors):
        for pin, value in levels.items():
            control.append(f"alter v{pin} dc = {value}")
        control.extend([sweep, *lets, f"wrdata {name} {vectors}"])

    for delay in range(8):
        levels = dict(delay_levels(delay, vdd))
        levels.update(tap_levels([TAP0_CODE, 0, 0, 0, 0], vdd))
        case(levels, f"ac_d{delay}.txt", "e0 e1 e2 e3 e4 out")
    for tap in range(1, 5):
        weights = [0] * 5
        weights[tap] = 31
        case(tap_levels(weights, vdd), f"ac_t{tap}.txt", f"e{tap} out")

    circuit = "\n".join([
        "* equaliser small-signal transfer per delay code and tap",
        includes(extra_lib),
        supplies(),
        "vemf emf 0 dc 0 ac 1",
        channel_chain(fibre),
        code_sources({}),
        equaliser_instance(),
    ])
    return circuit, control


def equaliser_instance():
    """Bias and equaliser alone, with the slicers' inputs as a fixed load.

    The whole lane has no DC operating point that ngspice finds, while this
    part has one, so the .ac runs use it. The slicer and error slicer present
    about 30 fF a side (their preamp bases and wiring) to the TIA's followers.
    """
    taps = " ".join(" ".join(f"w{tap}{bit}" for bit in range(5)) + f" s{tap}" for tap in range(5))
    return "\n".join([
        bias_instance(),
        f"xeq padp padn dly0 dly1 dly2 {taps}\n+ slp sln "
        + " ".join(f"iref{i}" for i in range(12))
        + "\n+ irefs0 irefs1 irefs2 irefs3 vcasc vcc vdd 0 equaliser",
        "xslp slp 0 cparasitic c=30f",
        "xsln sln 0 cparasitic c=30f",
    ])


def bias_instance():
    irefs = " ".join(f"iref{i}" for i in range(36))
    return f"xbias {irefs}\n+ irefs0 irefs1 irefs2 irefs3 vcasc vcc vdd 0 bias"


def read_ac(path, vectors):
    """Frequencies and complex vectors of a wrdata file."""
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"unreadable .ac output {path}") from error
    if data.ndim != 2 or data.shape[1] != 1 + 2 * vectors or not np.all(np.isfinite(data)):
        raise BenchError(f"unreadable .ac output {path}")
    if data.shape[0] != AC_POINTS:
        raise BenchError(f"{path}: {data.shape[0]} lines, expected {AC_POINTS}")
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(vectors)]


def emf_pulse_spectrum():
    """Spectrum of one +1 symbol of the source: EMF/2 high for one UI."""
    count = WINDOW_UI * POINTS
    t = np.arange(count) * UI / POINTS
    rise = EDGE / 0.6
    start = 4 * UI
    up = np.clip((t - start) / rise, 0, 1)
    down = np.clip((t - start - UI) / rise, 0, 1)
    pulse = EMF / 2 * (up - down)
    return t, np.fft.rfft(pulse), start


def pulse_responses(rundir):
    """Pulse responses of every tap at full scale, for every delay code."""
    t, spectrum, start = emf_pulse_spectrum()
    transfer = {}
    for tap in range(1, 5):
        _, (node, out) = read_ac(rundir / f"ac_t{tap}.txt", 2)
        transfer[tap] = out / node
    responses = {}
    for delay in range(8):
        _, vectors = read_ac(rundir / f"ac_d{delay}.txt", 6)
        nodes, main = vectors[:5], vectors[5]
        paths = [main * 31 / TAP0_CODE] + [transfer[tap] * nodes[tap] for tap in range(1, 5)]
        for tap, path in enumerate(paths):
            full = np.zeros(len(spectrum), dtype=complex)
            full[0] = path[0].real
            full[1:AC_POINTS + 1] = path
            responses[(delay, tap)] = np.fft.irfft(full * spectrum, n=len(t))
    return t - start, responses


def fit_taps(pulses, span=(-2, 12)):
    """Least-squares taps 1..4 and the sampling phase for one delay code.

    pulses[k] is tap k's pulse response at full scale (code 31). Tap 0 stays
    at its register value. Each candidate phase is scored by the worst-case
    (peak-distortion) eye after the codes are rounded.
    """
    main = pulses[0] * TAP0_CODE / 31
    best = None
    peak = int(np.argmax(main))
    for index in range(max(0, peak - 2 * POINTS), min(len(main), peak + 2 * POINTS)):
        rows = [index + n * POINTS for n in range(span[0], span[1] + 1) if n != 0]
        rows = [row for row in rows if 0 <= row < len(main)]
        matrix = np.array([[pulses[k][row] for k in range(1, 5)] for row in rows])
        target = -np.array([main[row] for row in rows])
        weights, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        codes = np.clip(np.round(weights * 31), -31, 31).astype(int)
        combined = main + sum(codes[k - 1] / 31 * pulses[k] for k in range(1, 5))
        cursor = combined[index]
        isi = sum(abs(combined[row]) for row in rows)
        score = cursor - isi
        if best is None or score > best["score"]:
            best = {"score": score, "index": index, "codes": [TAP0_CODE] + codes.tolist(),
                    "cursor": cursor}
    return best


# ==============================================================================
# Clock phase
# ==============================================================================
def start_lines():
    """Deck option and control lines of the transient operating point.

    ngspice finds no DC operating point for the whole lane, and a power-up
    from uic stops its step in the npn13G2 card at the first latch decisions.
    The operating point is therefore the end of a 300 ns transient of the
    same deck from 0 V, with every internal device node, at 0.2 ns steps and
    with the sources at their t = 0 values (still clocks, reset held, zero
    EMF). Gear integration carries it and the transient that follows.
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
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"unreadable bias record {path}") from error
    if data.shape[1] != 1 + len(BIAS_NODES) or not np.all(np.isfinite(data)):
        raise BenchError(f"unreadable bias record {path}")
    keep = (data[:, 0] >= start) & (data[:, 0] <= start + span)
    if np.count_nonzero(keep) < 2 or data[keep, 0][-1] < start + 0.9 * span:
        raise BenchError(f"{path}: the record does not cover the first {span * 1e9:.1f} ns")
    window = data[keep, 1:]
    drift = np.max(np.abs(window - window[0]), axis=0)
    worst = int(np.argmax(drift))
    if drift[worst] > BIAS_DRIFT:
        raise BenchError(f"operating point not settled: {BIAS_NODES[worst]} moves "
                         f"{drift[worst] * 1e3:.2f} mV over the first {span * 1e9:.1f} ns")
    return float(drift[worst]), BIAS_NODES[worst]


def clock_deck(vdd, extra_lib, stop, behav=False):
    """The whole lane at rest, its interpolator at code 0 and then at 16."""
    option, optran = ("", "") if behav else start_lines()
    circuit = "\n".join([
        "* lane clock path at interpolator codes 0 and 16",
        includes(extra_lib),
        supplies(),
        option,
        "vemf emf 0 0",
        channel_chain("long"),
        clock_sources(),
        code_sources(pi_levels(0, vdd), pi_levels(16, vdd), CODE_SWITCH),
        lane_instance(),
    ])
    control = [
        *control_prelude(),
        optran,
        f"tran {PRINT_STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}",
        "let clock = v(xlane.ckdp) - v(xlane.ckdn)",
        "let bench_clock = v(ckip) - v(ckin)",
        "wrdata clock.txt clock bench_clock",
    ]
    if not behav:
        control.append(f"wrdata bias.txt {bias_vectors()}")
    return circuit, control


def rising_crossings(t, v, level=0.0):
    return measure.crossings(t, v, level, rising=True)


def falling_crossings(t, v, level=0.0):
    return measure.crossings(t, v, level, rising=False)


def clock_phase(path, window):
    """Mean rising-edge phase (mod UI) of the slicer clock inside window."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"unreadable clock record {path}") from error
    if data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise BenchError(f"unreadable clock record {path}")
    t, clock = data[:, 0], data[:, 1]
    inside = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"{path}: no samples between {window[0]:.3g} and {window[1]:.3g} s")
    swing = np.max(clock[inside]) - np.min(clock[inside])
    if swing < 0.2:
        raise BenchError(f"{path}: the slicer clock swings {swing * 1e3:.1f} mVppd")
    edges = rising_crossings(t, clock)
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    if len(edges) < 4:
        raise BenchError(f"{path}: the slicer clock has {len(edges)} rising edges in its window")
    # circular mean, so that edges either side of a UI boundary average properly
    angle = np.angle(np.mean(np.exp(2j * np.pi * edges / UI)))
    return float(np.mod(angle / (2 * np.pi) * UI, UI))


def choose_pi_code(phases, target):
    """Interpolator code that puts the slicer clock's rising edge at target (mod UI).

    phases holds the measured edge phase at codes 0 and 16; the codes are
    spaced evenly between them and on round the UI.
    """
    step = np.mod(phases[16] - phases[0] + UI / 2, UI) - UI / 2
    if abs(step) < 0.1 * UI:
        raise BenchError(f"interpolator moved {step * 1e12:.1f} ps over 16 codes")
    per_code = step / 16
    offset = np.mod(target - phases[0] + UI / 2, UI) - UI / 2
    code = int(np.round(offset / per_code)) % 64
    return code, per_code


def measure_clock(rundir, vdd, extra_lib, corner, cell_dir, behav=False):
    """Slicer clock phase at codes 0 and 16 from one run of the whole lane."""
    stop = CODE_SWITCH + 1.6e-9
    circuit, control = clock_deck(vdd, extra_lib, stop, behav)
    folder = rundir / "clock"
    simulate(circuit, control, folder, "clock", corner, cell_dir)
    drift = None if behav else check_bias_settled(folder / "bias.txt")
    phases = {0: clock_phase(folder / "clock.txt", (CLOCK_START + 1e-9, CODE_SWITCH)),
              16: clock_phase(folder / "clock.txt", (CODE_SWITCH + 0.6e-9, stop))}
    return phases, drift


# ==============================================================================
# Transient lane
# ==============================================================================
def lane_deck(fibre, levels, stop, extra_lib, pwl, behav=False):
    vectors = [("pad", "v(padp) - v(padn)"), ("slicer", "v(xlane.slp) - v(xlane.sln)"),
               ("clock", "v(xlane.ckdp) - v(xlane.ckdn)"), ("c125", "v(c125p) - v(c125n)"),
               ("ivcc", "i(vcc)"), ("ivdd", "i(vdd)")]
    vectors += [(f"o{i}", f"v(o{i}p) - v(o{i}n)") for i in range(8)]
    lets = [f"let {name} = {expression}" for name, expression in vectors]
    probes = [name for name, _ in vectors]
    # the behavioural views have a DC operating point of their own
    option, optran = ("", "") if behav else start_lines()
    circuit = "\n".join([
        f"* lane transient, PRBS7 on the {fibre} fibre",
        includes(extra_lib),
        supplies(),
        option,
        f".include {pwl}",
        channel_chain(fibre),
        clock_sources(),
        code_sources(levels),
        lane_instance(),
    ])
    control = [
        *control_prelude(),
        optran,
        f"tran {PRINT_STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}",
        *lets,
        "wrdata lane.txt " + " ".join(probes),
    ]
    if not behav:
        control.append(f"wrdata bias.txt {bias_vectors()}")
    return circuit, control


def read_lane(path, stop):
    """Lane record; fails when it stops short of stop."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"unreadable transient output {path}") from error
    if data.shape[1] != 15 or not np.all(np.isfinite(data)):
        raise BenchError(f"unreadable transient output {path}")
    if data[-1, 0] < stop - PRINT_STEP:
        raise BenchError(f"the lane transient stopped at {data[-1, 0] * 1e9:.3f} ns, "
                         f"before its last bit at {stop * 1e9:.3f} ns")
    # ngspice repeats a time point at breakpoints; keep the last of each
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    names = ["t", "pad", "slicer", "clock", "c125", "ivcc", "ivdd"] + [f"o{i}" for i in range(8)]
    return {name: data[:, column] for column, name in enumerate(names)}


def output_bits(wave, start):
    """Sample the eight outputs at the 1.25 GHz clock's falling edges."""
    edges = falling_crossings(wave["t"], wave["c125"])
    edges = edges[edges > start]
    words = []
    for edge in edges:
        words.append([int(np.interp(edge, wave["t"], wave[f"o{i}"]) > 0) for i in range(8)])
    return np.array(words, dtype=np.uint8), edges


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fibre", choices=sorted(FIBRES), default="long")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--bits", type=int, default=190)
    parser.add_argument("--rundir")
    parser.add_argument("--lib", help="extra hierarchy folder, included before the lane")
    parser.add_argument("--behav", action="store_true", help="behavioural views from behav/")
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

    # pulse responses and codes
    circuit, control = ac_deck(args.fibre, vdd, extra_lib)
    simulate(circuit, control, rundir, "ac", args.corner, cell_dir, isothermal=True)
    t, responses = pulse_responses(rundir)
    fits = {delay: fit_taps([responses[(delay, tap)] for tap in range(5)]) for delay in range(8)}
    delay = max(fits, key=lambda code: fits[code]["score"])
    fit = fits[delay]
    sample_time = t[fit["index"]]
    threshold = int(np.clip(np.round(fit["cursor"] * 1e3 / THR_LSB_MV), 0, 63))
    summary.update(delay_code=delay, taps=fit["codes"], threshold_code=threshold,
                   fit_eye_mv=fit["score"] * 2e3, fit_cursor_mv=fit["cursor"] * 1e3,
                   fit_scores_mv={code: fits[code]["score"] * 2e3 for code in fits})

    # pattern
    bits = prbs.prbs7(args.bits)
    pwl = rundir / "emf.pwl"
    first = prbs.write_pwl(pwl, bits, ui=UI, amplitude=EMF, edge=EDGE, t_start=PATTERN_START)
    target = first + sample_time - (EDGE / 0.6) / 2

    # slicer clock on the fitted phase
    phases, drift = measure_clock(rundir, vdd, extra_lib, args.corner, cell_dir, args.behav)
    if drift:
        summary.update(clock_run_bias_drift_mv=drift[0] * 1e3, clock_run_bias_node=drift[1])
    pi_code, per_code = choose_pi_code(phases, target)
    summary.update(pi_code=pi_code, pi_step_ps=per_code * 1e12,
                   pi_phase0_ps=phases[0] * 1e12, pi_phase16_ps=phases[16] * 1e12)

    levels = {}
    levels.update(delay_levels(delay, vdd))
    levels.update(tap_levels(fit["codes"], vdd))
    levels.update(threshold_levels(threshold, vdd))
    levels.update(pi_levels(pi_code, vdd))
    stop = first + (args.bits + 4) * UI
    circuit, control = lane_deck(args.fibre, levels, stop, extra_lib, pwl, args.behav)
    simulate(circuit, control, rundir, "lane", args.corner, cell_dir)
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

    # bits at the eight outputs
    words, edges = output_bits(wave, SETTLE)
    if len(words) * 8 < 136:
        raise BenchError(f"only {len(words)} output words after settling")
    compared = measure.compare(bits, serialise(words, 0))
    others = {mask: measure.compare(bits, serialise(words, mask))["errors"]
              for mask in range(1, 8)}
    summary.update(errors_other_orders=others)

    # eye at the slicer input, once the pattern fills the equaliser
    t_first = measure.find_first(wave["t"], wave["slicer"], UI, bits,
                                 (first, first + 2e-9))
    late = wave["t"] >= first + EYE_SKIP
    eye = measure.eye(wave["t"][late], wave["slicer"][late], UI, t_first, bits)
    energy, power = energy_pj_per_bit(wave, SETTLE, wave["t"][-1], vcc, vdd)
    clock_edges = rising_crossings(wave["t"], wave["clock"])
    clock_edges = clock_edges[clock_edges > SETTLE]
    sampling = float(np.mean(np.mod(clock_edges - t_first, UI)))

    summary.update(pad0_mv=pad0 * 1e3, c125_toggles=toggles, errors=compared["errors"],
                   bits_checked=compared["bits_checked"],
                   sampling_phase_ui=sampling / UI, eye_phase_ui=eye["phase"] / UI,
                   power_mw=power * 1e3)
    (rundir / "summary.json").write_text(json.dumps(summary, indent=2, default=float))

    if args.plot:
        plot_eye(wave, t_first, args.plot, summary, eye)

    print(f"errors = {compared['errors']}")
    print(f"bits_checked = {compared['bits_checked']}")
    print(f"eye_height_mv = {eye['height'] * 1e3:.2f}")
    print(f"eye_width_ui = {eye['width_ui']:.3f}")
    print(f"energy_pj_per_bit = {energy:.2f}")
    print(f"c125_toggles = {toggles}")
    print(f"pad_t0_mv = {pad0 * 1e3:.3f}")
    print(f"delay_code = {delay}")
    print(f"pi_code = {pi_code}")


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
    kind = "behavioural views" if summary.get("behav") else "schematic"
    axis.set_title(f"{summary['fibre']} fibre, {summary['corner']}, {kind}: "
                   f"{eye['height'] * 1e3:.0f} mV, {eye['width_ui']:.2f} UI")
    fig.tight_layout()
    fig.savefig(path, dpi=90)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
