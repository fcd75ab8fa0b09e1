#!/usr/bin/env python3
# ==============================================================================
# lane.py: transistor lane bench, PRBS7 from source to CML outputs
# ==============================================================================
"""Run the receive lane at one corner and print its figures.

The codes come from the lane itself at the run's corner. An .ac run of the
whole lane gives the small-signal transfer from the source EMF to the TIA
output for every delay code and every tap at full scale. Pulse responses
follow by inverse FFT, a least-squares fit on them sets taps 1 to 4 for each
delay code, and the code with the largest peak-distortion eye is kept. A short
transient of the clock path at two interpolator codes places the slicer's
clock on the fitted sampling phase. The transient lane then carries PRBS7 and
the bits at the eight 1.25 Gb/s outputs are compared with those sent.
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
RESET_RELEASE = 1e-9
PATTERN_START = 2e-9
SETTLE = 5.5e-9              # outputs before this are not compared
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


def code_sources(levels):
    """CMOS code pins driven through 1 kohm from bench sources."""
    lines = []
    for pin in code_pins():
        lines.append(f"v{pin} {pin}_src 0 {levels.get(pin, 0.0)}")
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

    The clock levels hang from vcc. The chip reset is released at
    RESET_RELEASE, through the pin's source impedance.
    """
    rise = EDGE / 0.6
    width = UI / 2 - rise
    lines = []
    for name, delay in (("i", 0.0), ("q", UI / 4)):
        for side, (low, high) in (("p", (-0.275, -0.025)), ("n", (-0.025, -0.275))):
            lines.append(f"vck{name}{side} ck{name}{side}_src vcc PULSE({low} {high} "
                         f"{delay:.4e} {rise:.4e} {rise:.4e} {width:.4e} {UI:.4e})")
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
# Operating point in parts
# ==============================================================================
def bias_instance():
    irefs = " ".join(f"iref{i}" for i in range(36))
    return f"xbias {irefs}\n+ irefs0 irefs1 irefs2 irefs3 vcasc vcc vdd 0 bias"


def static_levels(vdd):
    levels = {}
    levels.update(delay_levels(7, vdd))
    levels.update(tap_levels([31, 0, 0, 0, 0], vdd))
    levels.update(pi_levels(0, vdd))
    return levels


def parts(vdd):
    """The three parts as decks without a control section."""
    common = [supplies(), code_sources(static_levels(vdd))]
    equaliser = [
        "* lane operating point: equaliser",
        includes(None), *common,
        "vemf emf 0 0",
        channel_chain("long"),
        equaliser_instance(),
    ]
    units = " ".join(f"a{unit}" for unit in range(16))
    tree_irefs = " ".join(f"iref{i}" for i in range(18, 36))
    outs = " ".join(f"o{i}p o{i}n" for i in range(8))
    clocks = [
        "* lane operating point: clock path",
        includes(None), *common,
        static_clocks(),
        bias_instance(),
        f"xpi ckip ckin ckqp ckqn pip pin si sq {units}\n+ iref15 vcasc vcc vdd 0 pi",
        "xckd pip pin ckdp ckdn iref16 vcasc vcc vdd 0 ckbuf",
        "xckv pip pin ckvp ckvn iref17 vcasc vcc vdd 0 ckbuf",
        "xlcp ckdp 0 cparasitic c=60f",
        "xlcn ckdn 0 cparasitic c=60f",
        f"xtree dqp dqn ckvp ckvn rst {outs}\n+ c125p c125n wp wn {tree_irefs}\n"
        "+ vcasc vcc vdd 0 cmltree",
    ]
    slicers = [
        "* lane operating point: slicers",
        includes(None), *common,
        "vslp slp 0 {vcc-1.09}",
        "vsln sln 0 {vcc-1.11}",
        "vckdp ckdp vcc -0.025",
        "vckdn ckdn vcc -0.275",
        "vwp wp vcc -0.06",
        "vwn wn vcc -0.24",
        bias_instance(),
        "xslicer slp sln ckdp ckdn dqp dqn iref12 vcasc vcc vdd 0 slicer",
        "xerr slp sln ckdp ckdn wp wn thp thn errp errn iref13 vcasc vcc vdd 0 errslicer",
        "xthr t0 t1 t2 t3 t4 t5 thp thn iref14 vcasc vcc vdd 0 thrdac",
        "xldp dqp 0 cparasitic c=20f",
        "xldn dqn 0 cparasitic c=20f",
    ]
    return {"equaliser": "\n".join(equaliser), "clocks": "\n".join(clocks),
            "slicers": "\n".join(slicers)}


LANE_NETS = {"vcasc", "slp", "sln", "pip", "pin", "ckdp", "ckdn", "ckvp", "ckvn", "dqp", "dqn",
             "wp", "wn", "thp", "thn", "vterm"} | {f"iref{i}" for i in range(36)} \
    | {f"irefs{i}" for i in range(4)}
LANE_BLOCKS = ("xbias.", "xeq.", "xpi.", "xckd.", "xckv.", "xtree.", "xslicer.", "xerr.", "xthr.")


def lane_node(name):
    """A node of one of the parts, named as it is inside the lane deck."""
    if name.startswith(LANE_BLOCKS) or name in LANE_NETS:
        return f"xlane.{name}"
    return name


def read_nodes(path):
    """Node voltages of `print all` at an operating point, without device nodes."""
    nodes = {}
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no operating point in {path}") from error
    for line in lines:
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals or "#" in name or name.startswith("@"):
            continue
        nodes[name] = float(value)
    if not nodes:
        raise BenchError(f"no node voltages in {path}")
    return nodes


def initial_state(rundir, corner, cell_dir, vdd):
    """The lane's starting point, from the operating points of its three parts.

    The whole lane has no DC operating point that ngspice finds, while each
    part has one (with npn13G2 self-heating off). Their node voltages, renamed
    into the lane, start the transient runs through .ic and uic. Nets where
    two parts meet keep the first part's value, and the lane settles from
    that point within the first nanosecond.
    """
    netlist = ngrun.write_isothermal(rundir, cell_dir)
    nodes = {}
    for name, circuit in parts(vdd).items():
        deck = rundir / f"state_{name}.sp"
        deck.write_text(f"{circuit}\n.control\nset num_threads=1\nop\n"
                        f"print all > state_{name}.txt\n.endc\n.end\n")
        if ngrun.run(deck, rundir, corner, cell_dir=cell_dir, log=f"state_{name}.log",
                     netlist=netlist) != 0:
            raise BenchError(f"no operating point for the {name} part, see {rundir}")
        for node, value in read_nodes(rundir / f"state_{name}.txt").items():
            nodes.setdefault(lane_node(node), value)
    path = rundir / "state.ic"
    path.write_text("".join(f".ic v({node})={value:.6g}\n" for node, value in nodes.items()))
    return path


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
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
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


def static_clocks():
    """Clock levels held still and the reset released, for the operating point.

    The divider chain converges at typ with the reset released; with it held
    it does not. The transient runs assert the reset from t = 0 anyway.
    """
    lines = []
    for name in ("i", "q"):
        lines.append(f"vck{name}p ck{name}p vcc -0.025")
        lines.append(f"vck{name}n ck{name}n vcc -0.275")
    lines.append("vrst rst 0 0")
    return "\n".join(lines)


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
def start_from(state):
    """The .ic lines and tran flag of a run that starts from a lane state."""
    if state is None:
        return "", ""
    return f".include {state}", " uic"


def clock_deck(code, vdd, extra_lib, state, stop=1.6e-9):
    circuit = "\n".join([
        f"* lane clock path at interpolator code {code}",
        includes(extra_lib),
        supplies(),
        "vemf emf 0 0",
        channel_chain("long"),
        clock_sources(),
        code_sources(pi_levels(code, vdd)),
        lane_instance(),
        start_from(state)[0],
    ])
    control = [
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran 1p {stop:.4e} 0 {MAX_STEP:.1e}{start_from(state)[1]}",
        "let clock = v(xlane.ckdp) - v(xlane.ckdn)",
        "let bench_clock = v(ckip) - v(ckin)",
        "wrdata clock.txt clock bench_clock",
    ]
    return circuit, control


def rising_crossings(t, v, level=0.0):
    above = v > level
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    return np.array([t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
                     for i in edges])


def falling_crossings(t, v, level=0.0):
    return rising_crossings(t, -v, -level)


def clock_phase(rundir, name):
    data = np.loadtxt(rundir / name, skiprows=1)
    t, clock = data[:, 0], data[:, 1]
    edges = rising_crossings(t, clock)
    late = t > 0.8e-9
    swing = np.max(clock[late]) - np.min(clock[late])
    if swing < 0.2:
        raise BenchError(f"{name}: the slicer clock swings {swing * 1e3:.1f} mVppd")
    edges = edges[edges > 0.8e-9]
    if len(edges) < 4:
        raise BenchError(f"{name}: the slicer clock has {len(edges)} rising edges after 0.8 ns")
    return float(np.mean(np.mod(edges, UI))), edges


def choose_pi_code(rundir, target, vdd, extra_lib, corner, cell_dir, state):
    """Interpolator code that puts the slicer clock's rising edge at target (mod UI)."""
    phases = {}
    for code in (0, 16):
        folder = rundir / f"clock{code}"
        circuit, control = clock_deck(code, vdd, extra_lib, state)
        simulate(circuit, control, folder, "clock", corner, cell_dir)
        phases[code], _ = clock_phase(folder, "clock.txt")
    step = np.mod(phases[16] - phases[0] + UI / 2, UI) - UI / 2
    if abs(step) < 0.1 * UI:
        raise BenchError(f"interpolator moved {step * 1e12:.1f} ps over 16 codes")
    per_code = step / 16
    offset = np.mod(target - phases[0] + UI / 2, UI) - UI / 2
    code = int(np.round(offset / per_code)) % 64
    return code, phases, per_code


# ==============================================================================
# Transient lane
# ==============================================================================
def lane_deck(fibre, levels, stop, extra_lib, pwl, state):
    vectors = [("pad", "v(padp) - v(padn)"), ("slicer", "v(xlane.slp) - v(xlane.sln)"),
               ("clock", "v(xlane.ckdp) - v(xlane.ckdn)"), ("c125", "v(c125p) - v(c125n)"),
               ("ivcc", "i(vcc)"), ("ivdd", "i(vdd)")]
    vectors += [(f"o{i}", f"v(o{i}p) - v(o{i}n)") for i in range(8)]
    lets = [f"let {name} = {expression}" for name, expression in vectors]
    probes = [name for name, _ in vectors]
    circuit = "\n".join([
        f"* lane transient, PRBS7 on the {fibre} fibre",
        includes(extra_lib),
        supplies(),
        f".include {pwl}",
        channel_chain(fibre),
        clock_sources(),
        code_sources(levels),
        lane_instance(),
        start_from(state)[0],
    ])
    control = [
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran 1p {stop:.4e} 0 {MAX_STEP:.1e}{start_from(state)[1]}",
        *lets,
        "wrdata lane.txt " + " ".join(probes),
    ]
    return circuit, control


def read_lane(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 15 or not np.all(np.isfinite(data)):
        raise BenchError(f"unreadable transient output {path}")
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
    summary = {"corner": args.corner, "fibre": args.fibre, "cells": str(cell_dir)}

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

    # the behavioural views have an operating point of their own
    state = None if args.behav else initial_state(rundir, args.corner, cell_dir, vdd)
    pi_code, phases, per_code = choose_pi_code(rundir, target, vdd, extra_lib, args.corner,
                                                cell_dir, state)
    summary.update(pi_code=pi_code, pi_step_ps=per_code * 1e12)

    levels = {}
    levels.update(delay_levels(delay, vdd))
    levels.update(tap_levels(fit["codes"], vdd))
    levels.update(threshold_levels(threshold, vdd))
    levels.update(pi_levels(pi_code, vdd))
    stop = first + (args.bits + 4) * UI
    circuit, control = lane_deck(args.fibre, levels, stop, extra_lib, pwl, state)
    simulate(circuit, control, rundir, "lane", args.corner, cell_dir)
    wave = read_lane(rundir / "lane.txt")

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
    results = []
    for mask in range(8):
        stream = serialise(words, mask)
        results.append((measure.compare(bits, stream), mask))
    compared, mask = min(results, key=lambda item: item[0]["errors"])

    # eye at the slicer input
    t_first = measure.find_first(wave["t"], wave["slicer"], UI, bits,
                                 (first, first + 2e-9))
    eye = measure.eye(wave["t"], wave["slicer"], UI, t_first, bits)
    energy, power = energy_pj_per_bit(wave, SETTLE, wave["t"][-1], vcc, vdd)
    clock_edges = rising_crossings(wave["t"], wave["clock"])
    clock_edges = clock_edges[clock_edges > SETTLE]
    sampling = float(np.mean(np.mod(clock_edges - t_first, UI)))

    summary.update(pad0_mv=pad0 * 1e3, c125_toggles=toggles, word_mask=mask,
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
    axis.set_title(f"{summary['fibre']} fibre, {summary['corner']}: "
                   f"{eye['height'] * 1e3:.0f} mV, {eye['width_ui']:.2f} UI")
    fig.tight_layout()
    fig.savefig(path, dpi=90)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
