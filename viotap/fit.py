# ==============================================================================
# fit.py: model parameters from block runs at one corner
# ==============================================================================
"""Fill a model parameter set at one corner from ngspice runs of the cells."""
import argparse
import dataclasses
import importlib
import json
import math
import os
import pathlib
import sys

import numpy as np
from scipy import optimize

from viotap import eye, measure, model, prbs

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ==============================================================================
# Constants
# ==============================================================================

UI              = model.UI
TAPS            = model.TAPS
DELAY_CODES     = model.DELAY_CODES
FULL_SCALE      = model.TAP_FULL_SCALE
SOURCE_OHM      = 50.0

# equaliser .ac grids
AC_STEP         = 1 / (128 * UI)              # 78.125 MHz
AC_LINES        = 640                         # to 50 GHz, python -m viotap.fit
FIT_BAND        = 20e9                        # transfers are fitted up to here
BAND_LINES      = 256                         # to FIT_BAND, the benches

# operating points of the .ac and .noise decks
AC_OPTION       = ".option itl1=100 klu"
AC_FALLBACK     = ".option itl1=100"          # Sparse, where KLU finds no point
NOISE_OPTION    = ".option itl1=100"          # KLU breaks .noise

# noise
NOISE_START     = 1e6
NOISE_STOP      = 100e9
NOISE_PER_DECADE = 20


class FitError(RuntimeError):
    pass


def _lane():
    """The lane bench module, for its deck pieces."""
    benches = str(ROOT / "benches")
    if benches not in sys.path:
        sys.path.insert(0, benches)
    return importlib.import_module("lane")


def simulate(circuit, control, folder, name, corner, isothermal=False):
    """One ngspice run in its own folder; any failure raises FitError.

    The run goes through simulate_started() of benches/lane.py, which tries
    the lane's transient starts in turn where the first stops at its first
    time point, or later collapses on a time step too small. Returns the start
    that ran (None for a deck without one) and the factor of its largest step.
    """
    lane = _lane()
    try:
        return lane.simulate_started(circuit, control, folder, name, corner,
                                     lane.ngrun.CELLS, isothermal)
    except (lane.BenchError, OSError) as error:
        raise FitError(str(error)) from error


def read_columns(path, columns, rows=None):
    """A wrdata table as an array; missing, short or garbled files raise FitError."""
    path = pathlib.Path(path)
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"unreadable run output {path}: {error}") from error
    if data.shape[1] != columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: expected {columns} finite columns, found shape {data.shape}")
    if rows is not None and data.shape[0] != rows:
        raise FitError(f"{path}: {data.shape[0]} rows, expected {rows}")
    return data

# ==============================================================================
# Equaliser small-signal transfer
# ==============================================================================


def equaliser_circuit(title, option):
    """Bias, equaliser and both slicers, driven from the bench source without fibre.

    The slicers' clocks rest at their high phase and the error strobe is off,
    so the TIA sees the slicer and error-slicer inputs as it does in the lane.

    At the .ac runs' codes the direct solve fails at every corner (into NaN
    at typ), and gmin stepping then finds the operating point. Under Sparse the
    reorder that follows a NaN can leave 15 times the usual fill-in, after
    which every iteration costs about six times as much. KLU orders on the
    structure alone, so the .ac deck takes it, with 100 direct iterations
    instead of 1000.
    """
    lane = _lane()
    taps = " ".join(" ".join(f"w{tap}{bit}" for bit in range(5)) + f" s{tap}"
                    for tap in range(TAPS))
    irefs = " ".join(f"iref{i}" for i in range(12))
    return "\n".join([
        f"* {title}",
        lane.includes(),
        lane.supplies(option),
        "vemf emf 0 dc 0 ac 1",
        f"ecm cm 0 vcc 0 {lane.VTERM_RATIO}",
        "xtx emf padp padn cm tx_out",
        lane.code_sources({}),
        lane.bias_instance(),
        f"xeq padp padn dly0 dly1 dly2 {taps}\n+ slp sln {irefs}\n"
        "+ irefs0 irefs1 irefs2 irefs3 vcasc vcc vdd 0 equaliser",
        "xslicer slp sln ckdp ckdn dqp dqn iref12 vcasc vcc vdd 0 slicer",
        "xerr slp sln ckdp ckdn wp wn thp thn errp errn iref13 vcasc vcc vdd 0 errslicer",
        "xthr t0 t1 t2 t3 t4 t5 thp thn iref14 vcasc vcc vdd 0 thrdac",
        "xcdqp dqp 0 cparasitic c=20f",
        "xcdqn dqn 0 cparasitic c=20f",
        "vckdp ckdp_src vcc -0.025",
        "rckdp ckdp_src ckdp 50",
        "vckdn ckdn_src vcc -0.275",
        "rckdn ckdn_src ckdn 50",
        "vwp wp_src vcc -0.275",
        "rwp wp_src wp 50",
        "vwn wn_src vcc -0.025",
        "rwn wn_src wn 50",
    ])


def transient_start():
    """Bias block and a transient operating point for the transient decks.

    The bias block with self-heating reaches no DC operating point beside the
    clock cells, so these decks start as the lane does (start_lines() of
    benches/lane.py) from the end of a 300 ns transient from 0 V, with the
    real bias block. Whether the npn13G2 card lets that transient through
    depends on its step sequence: at the lane's 0.2 ns steps it stopped at its
    first time point in the slow corner's interpolator and slicer decks, and at
    0.1 ns in the fast corner's interpolator deck, so simulate() tries the
    lane's starts in turn. Returns the deck lines and the control line
    that goes before the transient.
    """
    lane = _lane()
    option, _ = lane.start_lines()
    return "\n".join([lane.bias_instance(), option]), lane.OPTRAN


def _alter(levels):
    return [f"alter v{pin} dc = {value}" for pin, value in levels.items()]


def _input_vectors():
    lines = [f"let e{k} = v(xeq.e{k}p) - v(xeq.e{k}n)" for k in range(TAPS)]
    return lines + ["let out = v(slp) - v(sln)", "let pad = v(padp) - v(padn)"]


# Signs of the five taps in each delay-code run, columns 0 to 4 of the
# Sylvester Hadamard matrix of order 8. Tap 0 stays at +31 in every run.
TAP_SIGNS = np.array([[(-1) ** bin(code & tap).count("1") for tap in range(TAPS)]
                      for code in range(DELAY_CODES)])
SOLVE_CONDITION = 100.0          # of a line's tap solve, columns scaled to one
SOLVE_RESIDUAL  = 0.01           # largest misfit of the tap solve, a share of the output


def ac_deck(vdd, lines=AC_LINES, option=AC_OPTION, codes=range(DELAY_CODES)):
    """Eight .ac runs, one a delay code, with every tap at +-31 (TAP_SIGNS).

    A run saves the pad, the five tap inputs and the TIA output. The taps'
    transfers from their inputs to the output do not change with the delay
    code, so read_transfers() solves them from the eight runs by least
    squares at each line. Self-heating is off in these runs (the isothermal
    netlist), which moves the response only below a few hundred MHz and keeps
    each operating point short.

    ngspice goes on after an operating point fails and keeps the last plot,
    so every run starts from an empty plot list, and a code whose operating
    point fails writes no file instead of the previous code's transfers.
    """
    lane = _lane()
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=7"]
    sweep = f"ac lin {lines} {AC_STEP:.6e} {lines * AC_STEP:.6e}"
    for code in codes:
        levels = dict(lane.delay_levels(code, vdd))
        levels.update(lane.tap_levels([FULL_SCALE * sign for sign in TAP_SIGNS[code]], vdd))
        control += ["destroy all", *_alter(levels), sweep, *_input_vectors(),
                    f"wrdata ac_d{code}.txt pad e0 e1 e2 e3 e4 out"]
    return equaliser_circuit("equaliser transfer with the slicers as load", option), control


def run_ac(run, folder, vdd, lines):
    """The .ac deck under KLU, and the codes whose operating point failed again under Sparse.

    At slow one sign pattern of the eight found no operating point under KLU,
    while Sparse found it. Only the codes that wrote no transfers are run
    again, so no operating point is solved twice. Returns the folder holding
    each code's transfers.
    """
    klu = pathlib.Path(folder) / "ac"
    for stale in klu.glob("ac_d*.txt"):
        stale.unlink()
    try:
        run("ac", ac_deck(vdd, lines))
        return {code: klu for code in range(DELAY_CODES)}
    except FitError:
        log = klu / "ac.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        if "operating point failed" not in text.lower():
            raise
    failed = [code for code in range(DELAY_CODES) if not (klu / f"ac_d{code}.txt").is_file()]
    if not failed:
        raise FitError(f"an .ac operating point failed, but every code wrote its transfers, "
                       f"see {log}")
    sparse = pathlib.Path(folder) / "ac_sparse"
    run("ac_sparse", ac_deck(vdd, lines, AC_FALLBACK, failed))
    return {code: sparse if code in failed else klu for code in range(DELAY_CODES)}


@dataclasses.dataclass
class Transfers:
    """Measured transfers, each against frequency on one grid.

    pad[c] is the pad over the source EMF, inputs[c, k] tap k's input over the
    pad, at delay code c. taps[k] is the output over tap k's input with tap k
    at +31. residual is the largest misfit of the tap solve at any line, a
    share of the output.
    """
    freq: np.ndarray
    pad: np.ndarray
    inputs: np.ndarray
    taps: np.ndarray
    residual: float = 0.0


def _complex_columns(data, count):
    return [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def solve_taps(nodes, outputs, signs=TAP_SIGNS):
    """Tap transfers from runs at several sign patterns, by least squares at each line.

    nodes[c, k] is tap k's input in run c, outputs[c] the output, and
    signs[c, k] the sign of tap k's code in that run. Returns the transfers
    (taps by lines) and the largest misfit as a share of the output.
    """
    nodes = np.asarray(nodes)
    outputs = np.asarray(outputs)
    design = np.moveaxis(nodes * np.asarray(signs)[:, :, None], 2, 0)
    condition = np.linalg.cond(design / np.linalg.norm(design, axis=1, keepdims=True))
    if not np.all(np.isfinite(condition)) or np.max(condition) > SOLVE_CONDITION:
        raise FitError(f"the tap solve is ill-conditioned (condition {np.max(condition):.3g})")
    taps = np.empty((nodes.shape[1], nodes.shape[2]), dtype=complex)
    misfit = 0.0
    for line in range(nodes.shape[2]):
        solution = np.linalg.lstsq(design[line], outputs[:, line], rcond=None)[0]
        taps[:, line] = solution
        error = np.linalg.norm(design[line] @ solution - outputs[:, line])
        misfit = max(misfit, float(error / np.linalg.norm(outputs[:, line])))
    return taps, misfit


def read_transfers(folders, lines=AC_LINES):
    """The eight .ac outputs of ac_deck as Transfers, from one folder or a folder a code."""
    if not isinstance(folders, dict):
        folders = {code: folders for code in range(DELAY_CODES)}
    expected = AC_STEP * np.arange(1, lines + 1)
    pads, nodes, outputs = [], [], []
    for code in range(DELAY_CODES):
        if code not in folders:
            raise FitError(f"no .ac run holds delay code {code}")
        path = pathlib.Path(folders[code]) / f"ac_d{code}.txt"
        data = read_columns(path, 15, lines)
        if not np.allclose(data[:, 0], expected, rtol=1e-6):
            raise FitError(f"{path}: frequencies differ from the .ac grid")
        pad, *inputs, out = _complex_columns(data, 7)
        if np.any(np.abs(pad) == 0) or any(np.any(np.abs(node) == 0) for node in inputs):
            raise FitError(f"{path}: a saved node carries no signal")
        pads.append(pad)
        nodes.append(inputs)
        outputs.append(out)
    pads, nodes = np.array(pads), np.array(nodes)
    taps, residual = solve_taps(nodes, np.array(outputs))
    if residual > SOLVE_RESIDUAL:
        raise FitError(f"the taps do not add up: the tap solve misses the output by "
                       f"{residual * 100:.2f}%")
    return Transfers(expected, pads, nodes / pads[:, None, :], taps, residual)

# ==============================================================================
# Transfer fits
# ==============================================================================
# Every fit minimises the complex error weighted by the spectrum of one NRZ
# symbol with the bench's edges, so by Parseval it is a least-squares fit of
# the pulse response. Gains are held at the lowest .ac line, where the
# isothermal runs are flat, so that long runs keep their level.

INBUF_POLES     = 3
TIA_POLES       = 4
POLE_RANGE      = (1e9, 2e12)


def symbol_weight(freq, ui=UI, edge=model.SOURCE_EDGE):
    return (np.sinc(freq * ui) * np.sinc(freq * edge / 0.6)) ** 2


def _band(freq, band):
    inside = freq <= band
    if np.count_nonzero(inside) < 8:
        raise FitError(f"fewer than 8 .ac lines below {band / 1e9:g} GHz")
    return inside


def _weighted_error(weight, model_response, measured, scale):
    """rms of the complex error over the weight, a share of scale."""
    return float(np.sqrt(np.sum(weight * np.abs(model_response - measured) ** 2)
                         / np.sum(weight)) / abs(scale))


def fit_poles(freq, responses, gains, count, band=FIT_BAND):
    """count real poles (Hz) shared by responses[i] = gains[i] x P(f).

    Returns the poles in ascending order and the rms error of each response,
    as a share of its gain.
    """
    inside = _band(freq, band)
    f = freq[inside]
    weight = np.sqrt(symbol_weight(f))
    targets = [np.asarray(response)[inside] / gain for response, gain in zip(responses, gains)]

    def residual(logs):
        shape = model.poles_response(np.exp(logs), f)
        parts = [weight * (shape - target) for target in targets]
        return np.concatenate([part.real for part in parts] + [part.imag for part in parts])

    best = None
    low, high = np.log(POLE_RANGE[0]), np.log(POLE_RANGE[1])
    for start in (np.full(count, 10e9), np.geomspace(8e9, 60e9, count),
                  np.geomspace(20e9, 200e9, count)):
        result = optimize.least_squares(residual, np.log(start), bounds=(low, high))
        if best is None or result.cost < best.cost:
            best = result
    poles = np.sort(np.exp(best.x))
    shape = model.poles_response(poles, f)
    errors = [_weighted_error(weight ** 2, shape, target, 1.0) for target in targets]
    return tuple(float(pole) for pole in poles), errors


def fit_termination(freq, pad, band=FIT_BAND, source_ohm=SOURCE_OHM):
    """Termination resistance and pad capacitance from the pad over the EMF."""
    inside = _band(freq, band)
    f = freq[inside]
    weight = np.sqrt(symbol_weight(f))
    target = np.asarray(pad)[inside]

    def response(values):
        ohm, capacitance = values[0], values[1] * 1e-15
        load = ohm / (1 + 2j * np.pi * f * ohm * capacitance)
        return load / (load + source_ohm)

    def residual(values):
        error = weight * (response(values) - target)
        return np.concatenate([error.real, error.imag])

    result = optimize.least_squares(residual, [50.0, 200.0], bounds=([1.0, 0.0], [1e4, 1e4]))
    error = _weighted_error(weight ** 2, response(result.x), target, target[0])
    return float(result.x[0]), float(result.x[1] * 1e-15), error


def section_response(freq, gain, tau, lag):
    s = 2j * np.pi * freq
    return gain * (1 - s * tau) / (1 + s * tau) / (1 + s * lag)


def fit_section(freq, paths, band=FIT_BAND):
    """G, tau and pole (Hz, inf when none) of one delay code.

    paths[k - 1] is tap k's input over tap 0's input, k = 1 to 4. G is the
    geometric mean of the four paths' k-th roots at the lowest line, and tau
    and the pole are fitted with the section raised to the k-th power against
    all four paths at once.
    """
    inside = _band(freq, band)
    f = freq[inside]
    weight = np.sqrt(symbol_weight(f))
    targets = [np.asarray(path)[inside] for path in paths]
    gain = float(np.exp(np.mean([np.log(abs(target[0])) / k
                                 for k, target in enumerate(targets, start=1)])))
    delay = measure.group_delay(freq, paths[0], 1e9)

    def residual(values):
        tau, lag = values[0] * 1e-12, values[1] * 1e-12
        section = section_response(f, gain, tau, lag)
        parts = [weight * (section ** k - target) / abs(target[0])
                 for k, target in enumerate(targets, start=1)]
        return np.concatenate([part.real for part in parts] + [part.imag for part in parts])

    best = None
    for share, lag in ((0.4, 5.0), (0.5, 1.0), (0.3, 15.0)):
        start = [max(delay * 1e12 * share, 1.0), lag]
        result = optimize.least_squares(residual, start, bounds=([0.1, 0.0], [1e3, 500.0]))
        if best is None or result.cost < best.cost:
            best = result
    tau, lag = best.x[0] * 1e-12, best.x[1] * 1e-12
    section = section_response(f, gain, tau, lag)
    errors = [_weighted_error(weight ** 2, section ** k, target, target[0])
              for k, target in enumerate(targets, start=1)]
    pole = math.inf if lag < 1e-15 else 1 / (2 * math.pi * lag)
    return gain, float(tau), pole, errors


@dataclasses.dataclass
class EqualiserFit:
    termination_ohm: float
    pad_capacitance: float
    inbuf_gain: float
    inbuf_poles: tuple
    section_gain: np.ndarray
    section_tau: np.ndarray
    section_pole: np.ndarray
    tap_full_scale: np.ndarray       # gain of each tap at +31, sign included
    tia_poles: tuple
    errors: dict                     # rms pulse-weighted errors, shares of the gain


def _low_gain(response, name):
    """Signed gain at the lowest line; its phase must lie near 0 or 180 degrees."""
    value = complex(response[0])
    if abs(value) == 0 or abs(value.imag) > 0.2 * abs(value):
        raise FitError(f"{name} has no clear sign at the lowest .ac line ({value:.4g})")
    return float(np.sign(value.real) * abs(value))


def fit_equaliser(transfers):
    """The model's front end, sections, taps and TIA from the measured transfers."""
    freq = transfers.freq
    errors = {}
    ohm, capacitance, errors["termination"] = fit_termination(freq, transfers.pad.mean(axis=0))

    inbuf = transfers.inputs[:, 0].mean(axis=0)
    inbuf_gain = _low_gain(inbuf, "the input buffer")
    if inbuf_gain <= 0:
        raise FitError("the input buffer inverts")
    inbuf_poles, (errors["inbuf"],) = fit_poles(freq, [inbuf], [inbuf_gain], INBUF_POLES)

    sections = [fit_section(freq, [transfers.inputs[code, k] / transfers.inputs[code, 0]
                                   for k in range(1, TAPS)])
                for code in range(DELAY_CODES)]
    errors["sections"] = [fit[3] for fit in sections]

    gains = np.array([_low_gain(transfers.taps[k], f"tap {k}") for k in range(TAPS)])
    tia_poles, errors["taps"] = fit_poles(freq, list(transfers.taps), gains, TIA_POLES)
    return EqualiserFit(
        termination_ohm=ohm,
        pad_capacitance=capacitance,
        inbuf_gain=inbuf_gain,
        inbuf_poles=inbuf_poles,
        section_gain=np.array([fit[0] for fit in sections]),
        section_tau=np.array([fit[1] for fit in sections]),
        section_pole=np.array([fit[2] for fit in sections]),
        tap_full_scale=gains,
        tia_poles=tia_poles,
        errors=errors,
    )


def linear_tap_table(full_scale):
    """Tap gains for codes -31 to 31, linear in the code through each tap's +31 gain."""
    codes = np.arange(-FULL_SCALE, FULL_SCALE + 1) / FULL_SCALE
    return np.asarray(full_scale, dtype=float)[:, None] * codes[None, :]

# ==============================================================================
# Pulse tables from the measured transfers
# ==============================================================================


def _resample(freq, response, grid):
    """A measured transfer on another grid: flat below the first line, zero above the last.

    Magnitude and unwrapped phase are interpolated separately, and the phase
    goes to 0 or 180 degrees at DC, whichever the first line lies nearer.
    """
    sign = -1.0 if response[0].real < 0 else 1.0
    response = sign * np.asarray(response)
    magnitude = np.interp(grid, np.concatenate([[0.0], freq]),
                          np.concatenate([[abs(response[0])], np.abs(response)]))
    phase = np.unwrap(np.angle(response))
    phase = phase - 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    phase = np.interp(grid, np.concatenate([[0.0], freq]), np.concatenate([[0.0], phase]))
    return sign * np.where(grid <= freq[-1], magnitude * np.exp(1j * phase), 0.0)


def measured_table(parameters, transfers, fibre, trace=True, window_ui=model.WINDOW_UI):
    """A PulseTable whose paths are the measured transfers, not the fitted blocks.

    Tap k's path at code c is the pad over the EMF, tap k's input over the pad
    and tap k's transfer to the output over its gain at +31, so that the
    table combines with parameters.tap_gain as the model's own tables do.
    """
    parameters.validate()
    points = model.POINTS
    count = window_ui * points
    dt = parameters.ui / points
    freq = np.fft.rfftfreq(count, dt)
    preroll = model.PREROLL_UI * parameters.ui
    base = model.source_spectrum(parameters, freq) * np.exp(-2j * np.pi * freq * preroll)
    fibre = model.resolve_fibre(fibre)
    if fibre is not None:
        base = base * model.channel.fibre_response(fibre, freq)
    if trace:
        base = base * model.channel.trace_response(freq)

    gains = parameters.tap_gain[:, -1]
    responses = np.empty((DELAY_CODES, TAPS, count))
    for code in range(DELAY_CODES):
        for tap in range(TAPS):
            path = (transfers.pad[code] * transfers.inputs[code, tap] * transfers.taps[tap]
                    / gains[tap])
            responses[code, tap] = np.fft.irfft(base * _resample(transfers.freq, path, freq),
                                                n=count) / dt
    t = np.arange(count) * dt - preroll
    return _cut_table(parameters, fibre, t, responses)


def _cut_table(parameters, fibre, t, responses):
    """model.tabulate's cut of the record, for tables made here."""
    points = model.POINTS
    if not np.all(np.isfinite(responses)):
        raise FitError("a pulse response is not finite")
    envelope = np.max(np.abs(responses), axis=(0, 1))
    peak = envelope.max()
    if peak == 0:
        raise FitError("the pulse responses are empty")
    per_ui = envelope.reshape(-1, points).max(axis=1) / peak
    head = np.nonzero(np.cumsum(per_ui) > model.TABLE_REST)[0][0]
    tail = np.nonzero(np.cumsum(per_ui[::-1])[::-1] > model.TABLE_REST)[0][-1]
    if head == 0 or tail >= per_ui.size - 2:
        raise FitError("pulse responses reach the ends of their FFT record")
    start, stop = head * points, (tail + 1) * points
    first = int(round(t[start] / (parameters.ui / points)))
    name = getattr(fibre, "name", "none") if fibre is not None else "none"
    return model.PulseTable(parameters, name, np.ascontiguousarray(responses[..., start:stop + 1]),
                            first)

# ==============================================================================
# Eye of the model
# ==============================================================================


def slicer_wave(table, controls, periods=3):
    """Slicer input of the model for repeated PRBS7, 64 points a UI, bit 0 at t = 0.

    Returns the times, the waveform and the bits sent from t = 0 on. Tap
    compression is applied as in the model's decisions.
    """
    delay, taps, _, _ = model.check_controls(controls)
    parameters = table.parameters
    pattern = prbs.prbs7(prbs.PRBS7_PERIOD, 1)
    signs = 2.0 * pattern - 1.0
    sums = model.pattern_sums(np.ascontiguousarray(table.values[delay]), signs)
    gains = model.tap_gains(parameters, taps)
    limits = parameters.tap_saturation
    points = model.POINTS
    period = prbs.PRBS7_PERIOD

    count = periods * period * points
    index = np.arange(count) - table.first
    position = np.floor_divide(index, points) % period
    point = np.mod(index, points)
    wave = np.zeros(count)
    for tap in range(TAPS):
        if gains[tap] != 0:
            wave += gains[tap] * limits[tap] * np.tanh(sums[tap, point, position] / limits[tap])
    wave *= parameters.tia_gain
    t = np.arange(count) * parameters.ui / points
    return t, wave, np.tile(pattern, periods)


def model_eye(table, controls):
    """Inner eye of the model's slicer input, measured as the lane bench measures its own."""
    t, wave, bits = slicer_wave(table, controls)
    ui = table.parameters.ui
    first = measure.find_first(t, wave, ui, bits, (0.0, 20 * ui))
    keep = t >= first
    return measure.eye(t[keep], wave[keep], ui, first, bits), first

# ==============================================================================
# Waveform measurements
# ==============================================================================


def crossings(t, v, rising=True, level=0.0):
    """Times where v crosses level in one direction, by linear interpolation."""
    return measure.crossings(t, v, level, rising)


def decisions(t, clock, output, ui=UI):
    """Clock rising edges and the latch decision each one makes.

    The output's own transitions give the clock-to-output delay (their median
    phase after the last clock edge), and each decision is read half a UI
    after it, in the middle of the output's valid time.
    """
    edges = crossings(t, clock)
    if edges.size < 8:
        raise FitError(f"the clock has {edges.size} rising edges")
    changes = np.sort(np.concatenate([crossings(t, output), crossings(t, output, False)]))
    changes = changes[changes > edges[0]]
    if changes.size < 4:
        raise FitError("the latch output hardly changes")
    previous = edges[np.searchsorted(edges, changes, side="right") - 1]
    delay = float(np.median(changes - previous))
    if not 0 < delay < ui:
        raise FitError(f"clock-to-output delay of {delay * 1e12:.1f} ps is not within a UI")
    reads = edges + delay + ui / 2
    keep = reads <= t[-1]
    values = np.interp(reads[keep], t, output) > 0
    return edges[keep], values.astype(np.uint8), delay


def sampling_instant(edges, values, t, signal, window, ui=UI, step=0.1e-12, rise=3):
    """Delay after each clock edge at which the sign of signal best predicts the decisions.

    The count of mispredicted decisions against the delay is a V, one more
    for each slide of the input's edges away from the true instant, with a
    stray miss or two near its floor where a latch was slow to decide. The
    instant is the middle of the span around the best delay where the count
    stays within rise of its fewest. Returns the instant and the fewest
    misses. More than 2% misses at best means that the decisions do not
    follow the signal, which raises.
    """
    inside = (edges >= window[0]) & (edges <= window[1])
    if np.count_nonzero(inside) < 32:
        raise FitError("fewer than 32 decisions in the sampling window")
    edges, values = edges[inside], values[inside]
    delays = np.arange(-ui / 2, ui, step)
    predicted = np.interp(edges[None, :] + delays[:, None], t, signal) > 0
    misses = np.count_nonzero(predicted != values[None, :].astype(bool), axis=1)
    fewest = int(misses.min())
    if fewest > 0.02 * values.size:
        raise FitError(f"the decisions follow the input at no delay ({fewest} of "
                       f"{values.size} differ at best)")
    low = high = int(np.argmin(misses))
    while low > 0 and misses[low - 1] <= fewest + rise:
        low -= 1
    while high < misses.size - 1 and misses[high + 1] <= fewest + rise:
        high += 1
    if low == 0 or high == misses.size - 1:
        raise FitError("the mispredictions do not rise on both sides of the best delay")
    return float((delays[low] + delays[high]) / 2), fewest


def ramp_threshold(edges, values, t, signal, delay, window, rising):
    """Input at the first decision change of a ramp, midway between the samples around it."""
    inside = np.nonzero((edges >= window[0]) & (edges <= window[1]))[0]
    if inside.size < 4:
        raise FitError("fewer than 4 decisions on a ramp")
    old, new = (0, 1) if rising else (1, 0)
    run = values[inside]
    changes = np.nonzero((run[:-1] == old) & (run[1:] == new))[0]
    if changes.size == 0:
        raise FitError(f"no {'rising' if rising else 'falling'} decision on the ramp "
                       f"from {window[0] * 1e9:.2f} ns")
    before, after = inside[changes[0]], inside[changes[0] + 1]
    samples = np.interp([edges[before] + delay, edges[after] + delay], t, signal)
    return float(samples.mean())


def analog_threshold(t, signal, output, window, rising, ui=UI):
    """Input where an analog output, averaged over one UI, first crosses zero in a window.

    The average removes the clock's kickback, which otherwise moves the
    crossing by several mV.
    """
    step = ui / 64
    grid = np.arange(max(window[0], t[0]), min(window[1], t[-1]), step)
    if grid.size < 2 * 64:
        raise FitError("less than two UI of the ramp window lie in the record")
    average = np.convolve(np.interp(grid, t, output), np.full(64, 1 / 64), mode="valid")
    centres = grid[:average.size] + 31.5 * step
    times = crossings(centres, average, rising)
    if times.size == 0:
        raise FitError(f"the preamp output does not cross zero on the ramp "
                       f"from {window[0] * 1e9:.2f} ns")
    return float(np.interp(times[0], t, signal))

# ==============================================================================
# Slicers
# ==============================================================================
# One transient of both slicers on one input, with the error strobe on at
# every clock. An alternating pattern of 100.8 ps bits first slides its edges
# 0.8 ps a clock past the sampling instants. A PRBS would leave gaps of up to
# 7 UI between edges there. Up, down and up ramps through +-6 mV then give
# the data slicer's offset, and an up and a down ramp at each of three
# threshold codes give the error slicer's thresholds and its preamp's line.

SLICER_VERNIER_START = 1e-9
SLICER_VERNIER_BITS  = 128
SLICER_VERNIER_UI    = 100.8e-12
SLICER_SWING         = 0.2                    # Vppd of the vernier pattern
SLICER_SPAN          = 6e-3                   # offset ramps reach +-6 mV
SLICER_RAMP          = 3e-9
SLICER_HOLD          = 0.3e-9
THRESHOLD_CODES      = (0, 16, 32)
LSB_RANGE            = (0.8e-3, 3.5e-3)      # V a code that the code ramps span
THRESHOLD_MARGIN     = 20e-3                  # beyond them, for the error slicer's hysteresis
SLICER_STEP          = 2e-12


@dataclasses.dataclass
class SlicerPlan:
    points: list          # (time, differential input)
    codes: list           # (time, threshold code)
    vernier: tuple        # window of the sampling-instant fit
    offset_ramps: tuple   # windows of the down and second up ramp at code 0
    code_ramps: dict      # code: windows of its up and down ramp
    stop: float


def slicer_plan():
    edge = model.SOURCE_EDGE / 0.6
    bits = 1 - np.arange(SLICER_VERNIER_BITS) % 2
    level = SLICER_SWING / 2
    points = [(0.0, 0.0)]
    previous = 0.0
    for index, bit in enumerate(bits):
        value = level if bit else -level
        if value != previous:
            boundary = SLICER_VERNIER_START + edge / 2 + index * SLICER_VERNIER_UI
            points += [(boundary - edge / 2, previous), (boundary + edge / 2, value)]
            previous = value
    vernier_end = SLICER_VERNIER_START + (SLICER_VERNIER_BITS + 1) * SLICER_VERNIER_UI
    vernier = (SLICER_VERNIER_START + 4 * SLICER_VERNIER_UI, vernier_end - SLICER_VERNIER_UI)
    time = vernier_end + 0.1e-9

    def ramps(levels):
        nonlocal time
        points.append((time, levels[0]))
        time += SLICER_HOLD
        points.append((time, levels[0]))
        windows = []
        for target in levels[1:]:
            start = time
            time += SLICER_RAMP
            points.append((time, target))
            windows.append((start, time + SLICER_HOLD))
            time += SLICER_HOLD
            points.append((time, target))
        return windows

    windows = ramps((-SLICER_SPAN, SLICER_SPAN, -SLICER_SPAN, SLICER_SPAN))
    offset_ramps = (windows[1], windows[2])

    codes = [(0.0, 0)]
    code_ramps = {}
    for code in THRESHOLD_CODES:
        if code:
            codes.append((time, code))
        low = code * LSB_RANGE[0] - THRESHOLD_MARGIN
        high = code * LSB_RANGE[1] + THRESHOLD_MARGIN
        time += 0.1e-9
        code_ramps[code] = tuple(ramps((low, high, low)))
    return SlicerPlan(points, codes, vernier, offset_ramps, code_ramps, time)


def _pwl(points, scale=1.0):
    pairs = [f"{time:.6e} {value * scale:.6e}" for time, value in points]
    rows = [" ".join(pairs[start:start + 4]) for start in range(0, len(pairs), 4)]
    return "PWL(\n" + "".join(f"+ {row}\n" for row in rows) + "+ )"


def _code_pwl(schedule, bit, vdd, edge=50e-12):
    points = [(0.0, vdd if (schedule[0][1] >> bit) & 1 else 0.0)]
    for time, code in schedule[1:]:
        level = vdd if (code >> bit) & 1 else 0.0
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + edge, level)]
    return _pwl(points)


def slicer_deck(vdd, plan=None):
    lane = _lane()
    plan = plan or slicer_plan()
    start, optran = transient_start()
    rise = model.SOURCE_EDGE / 0.6
    width = UI / 2 - rise
    lines = [
        "* slicer offsets, error threshold and sampling instants",
        lane.supplies(),
        start,
        "vcm cm 0 {vcc-1.1}",
        f"vinp inp_src cm {_pwl(plan.points, 0.5)}",
        f"vinn inn_src cm {_pwl(plan.points, -0.5)}",
        "rinp inp_src inp 50",
        "rinn inn_src inn 50",
        f"vckp ckp_src vcc PULSE(-0.275 -0.025 0 {rise:.4e} {rise:.4e} {width:.4e} {UI:.4e})",
        f"vckn ckn_src vcc PULSE(-0.025 -0.275 0 {rise:.4e} {rise:.4e} {width:.4e} {UI:.4e})",
        "rckp ckp_src ckp 50",
        "rckn ckn_src ckn 50",
        "vwp wp_src vcc -0.025",
        "vwn wn_src vcc -0.275",
        "rwp wp_src wp 50",
        "rwn wn_src wn 50",
        "xslicer inp inn ckp ckn dqp dqn iref12 vcasc vcc vdd 0 slicer",
        "xerr inp inn ckp ckn wp wn thp thn errp errn iref13 vcasc vcc vdd 0 errslicer",
        "xthr t0 t1 t2 t3 t4 t5 thp thn iref14 vcasc vcc vdd 0 thrdac",
        "xcdqp dqp 0 cparasitic c=20f",
        "xcdqn dqn 0 cparasitic c=20f",
        "xcerp errp 0 cparasitic c=20f",
        "xcern errn 0 cparasitic c=20f",
    ]
    for bit in range(6):
        lines.append(f"vt{bit} t{bit}_src 0 {_code_pwl(plan.codes, bit, vdd)}")
        lines.append(f"rt{bit} t{bit}_src t{bit} 1k")
    control = [
        "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        optran,
        f"tran {SLICER_STEP:.1e} {plan.stop:.4e} 0 {SLICER_STEP:.1e}",
        "let vin = v(inp) - v(inn)",
        "let clock = v(ckp) - v(ckn)",
        "let data = v(dqp) - v(dqn)",
        "let error = v(errp) - v(errn)",
        "let preamp = v(xerr.prep) - v(xerr.pren)",
        "wrdata slicer.txt vin clock data error preamp",
    ]
    return "\n".join(lines), control


@dataclasses.dataclass
class SlicerFit:
    data_offset: float
    data_hysteresis: float
    error_offset: float
    error_hysteresis: float
    threshold_lsb: float
    threshold_line_error: float          # largest preamp threshold off the line (V)
    preamp_thresholds: dict              # code: V, from the error preamp's zero crossing
    decision_thresholds: dict            # code: V, from the error slicer's decisions
    data_instant: float                  # sampling instant after the clock pins' rising edge
    error_instant: float
    error_skew: float
    misses: tuple                        # fewest mismatches of the two instant fits


def analyse_slicer(folder, plan=None):
    plan = plan or slicer_plan()
    data = read_columns(pathlib.Path(folder) / "slicer.txt", 6)
    t, vin, clock, data_out, error_out, preamp = data.T
    if t[-1] < plan.stop - 2 * SLICER_STEP:
        raise FitError(f"the slicer run stopped at {t[-1] * 1e9:.3f} ns")
    keep = np.append(np.diff(t) > 0, True)
    t, vin, clock, data_out, error_out, preamp = (column[keep] for column in
                                                  (t, vin, clock, data_out, error_out, preamp))

    data_edges, data_values, _ = decisions(t, clock, data_out)
    error_edges, error_values, _ = decisions(t, clock, error_out)
    data_instant, data_misses = sampling_instant(data_edges, data_values, t, vin, plan.vernier)
    error_instant, error_misses = sampling_instant(error_edges, error_values, t, vin,
                                                   plan.vernier)

    falling, rising = plan.offset_ramps
    data_down = ramp_threshold(data_edges, data_values, t, vin, data_instant, falling, False)
    data_up = ramp_threshold(data_edges, data_values, t, vin, data_instant, rising, True)

    preamp_thresholds, decision_thresholds, hysteresis = {}, {}, {}
    for code, (rising, falling) in plan.code_ramps.items():
        preamp_thresholds[code] = (analog_threshold(t, vin, preamp, rising, True)
                                   + analog_threshold(t, vin, preamp, falling, False)) / 2
        up = ramp_threshold(error_edges, error_values, t, vin, error_instant, rising, True)
        down = ramp_threshold(error_edges, error_values, t, vin, error_instant, falling, False)
        decision_thresholds[code] = (up + down) / 2
        hysteresis[code] = up - down

    codes = np.array(sorted(preamp_thresholds))
    levels = np.array([preamp_thresholds[code] for code in codes])
    slope, intercept = np.polyfit(codes, levels, 1)
    if slope <= 0:
        raise FitError(f"the error threshold falls with the code ({slope * 1e3:.3f} mV a code)")
    return SlicerFit(
        data_offset=(data_down + data_up) / 2,
        data_hysteresis=data_up - data_down,
        error_offset=decision_thresholds[0],
        error_hysteresis=hysteresis[0],
        threshold_lsb=float(slope),
        threshold_line_error=float(np.max(np.abs(levels - (slope * codes + intercept)))),
        preamp_thresholds=preamp_thresholds,
        decision_thresholds=decision_thresholds,
        data_instant=data_instant,
        error_instant=error_instant,
        error_skew=error_instant - data_instant,
        misses=(data_misses, error_misses),
    )

# ==============================================================================
# Interpolator
# ==============================================================================
# One transient steps the interpolator through codes 0 to 63 and back to 0,
# one unit a step as the logic moves it. The interpolator drives both clock
# buffers, the slicer buffer loaded by the two slicers' clock inputs and the
# divider buffer by the first divider. The bench clocks sit at the
# interpolator's input level, 250 mV a side about vcc - 0.525 V, and swing up
# from zero over the first 100 ps, so that the operating point has every pair balanced
# and no self-heating offset decays through the run.

PI_CODES        = model.PI_CODES
PI_START        = 0.6e-9
PI_HOLD         = 400e-12
PI_READ         = 200e-12               # edges read at the end of each hold
PI_STEP         = 4e-12                 # as the lane; 0.1 ps from 2 ps steps at typ
PI_SETTLED      = 5e-12                 # largest spread of the edges read at one code


def pi_switch_time(step):
    return PI_START + step * PI_HOLD


def pi_deck(vdd):
    lane = _lane()
    start, optran = transient_start()
    rise = model.SOURCE_EDGE / 0.6
    width = UI / 2 - rise
    stop = pi_switch_time(PI_CODES + 1)
    lines = [
        "* interpolator phase at every code, one stepped transient",
        lane.supplies(),
        start,
        f"viwave iwave 0 PULSE(-1 1 0 {rise:.4e} {rise:.4e} {width:.4e} {UI:.4e})",
        f"vqwave qwave 0 PULSE(-1 1 {UI / 4:.4e} {rise:.4e} {rise:.4e} {width:.4e} {UI:.4e})",
        "bip ckip_src 0 V = {vcc - 0.525} + 0.125 * v(iwave) * min(time / 100p, 1)",
        "bin ckin_src 0 V = {vcc - 0.525} - 0.125 * v(iwave) * min(time / 100p, 1)",
        "bqp ckqp_src 0 V = {vcc - 0.525} + 0.125 * v(qwave) * min(time / 100p, 1)",
        "bqn ckqn_src 0 V = {vcc - 0.525} - 0.125 * v(qwave) * min(time / 100p, 1)",
    ]
    lines += [f"r{name} {name}_src {name} 50" for name in ("ckip", "ckin", "ckqp", "ckqn")]

    schedule = [(0.0, 0)] + [(pi_switch_time(step), step % PI_CODES)
                             for step in range(1, PI_CODES + 1)]
    for pin in ["si", "sq"] + [f"a{unit}" for unit in range(16)]:
        points = []
        for time, code in schedule:
            level = lane.pi_levels(code, vdd)[pin]
            if not points:
                points.append((0.0, level))
            elif level != points[-1][1]:
                points += [(time, points[-1][1]), (time + 50e-12, level)]
        source = f"{points[0][1]}" if len(points) == 1 else _pwl(points)
        lines += [f"v{pin} {pin}_src 0 {source}", f"r{pin} {pin}_src {pin} 1k"]

    lines += [
        "xpi ckip ckin ckqp ckqn pip pin si sq a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 "
        "a13 a14 a15\n+ iref15 vcasc vcc vdd 0 pi",
        "xckd pip pin ckdp ckdn iref16 vcasc vcc vdd 0 ckbuf",
        "xckv pip pin ckvp ckvn iref17 vcasc vcc vdd 0 ckbuf",
        "vdp dp_src 0 {vcc - 1.075}",
        "vdn dn_src 0 {vcc - 1.125}",
        "rdp dp_src dp 50",
        "rdn dn_src dn 50",
        "vwp wp_src vcc -0.025",
        "vwn wn_src vcc -0.275",
        "rwp wp_src wp 50",
        "rwn wn_src wn 50",
        "vt t_src 0 0",
        "rt t_src t 1k",
        "xslicer dp dn ckdp ckdn dqp dqn iref12 vcasc vcc vdd 0 slicer",
        "xerr dp dn ckdp ckdn wp wn thp thn errp errn iref13 vcasc vcc vdd 0 errslicer",
        "xthr t t t t t t thp thn iref14 vcasc vcc vdd 0 thrdac",
        "vrst rst_src 0 0",
        "rrst rst_src rst 1k",
        "xdiv ckvp ckvn rst d1p d1n d1bp d1bn iref18 vcasc vcc vdd 0 div2",
        "xcd1p d1p 0 cparasitic c=15f",
        "xcd1n d1n 0 cparasitic c=15f",
    ]
    control = [
        "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        optran,
        f"tran {PI_STEP:.1e} {stop:.4e} 0 {PI_STEP:.1e}",
        "let clock = v(ckdp) - v(ckdn)",
        "wrdata pi.txt clock",
    ]
    return "\n".join(lines), control


def circular_mean(times, period=UI):
    """Mean of times modulo period, taken on the circle."""
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(times) / period)))
    return float(np.mod(angle / (2 * np.pi) * period, period))


def wrap(delta, period=UI):
    """A difference folded into [-period/2, period/2)."""
    return np.mod(np.asarray(delta) + period / 2, period) - period / 2


@dataclasses.dataclass
class PhaseFit:
    pi_phase: np.ndarray       # phase at each code against code 0 (s)
    code0_delay: float         # slicer clock after the bench clock at code 0, modulo a UI
    spread: float              # largest spread of the edges read at one code
    wrap_step: float           # phase step from code 63 back to code 0


def phase_table(edges, reference, windows, period=UI):
    """Interpolator phase per code from slicer-clock edges read in each code's window.

    windows[n] is where step n of the run is read (code n modulo 64, the
    last step code 0 again). Phases are the edges' circular mean against the
    bench clock's edges at reference + m period, unwrapped along the steps.
    """
    edges = np.asarray(edges, dtype=float)
    phases, spread = [], 0.0
    for low, high in windows:
        inside = edges[(edges >= low) & (edges < high)]
        if inside.size == 0:
            raise FitError(f"no slicer-clock edge between {low * 1e9:.3f} and {high * 1e9:.3f} ns")
        offsets = inside - reference
        mean = circular_mean(offsets, period)
        spread = max(spread, float(np.max(np.abs(wrap(offsets - mean, period)))) * 2)
        phases.append(mean)
    steps = wrap(np.diff(phases), period)
    unwrapped = np.concatenate([[0.0], np.cumsum(steps)])
    codes = len(windows) - 1
    if codes != PI_CODES:
        raise FitError(f"{codes} codes read, expected {PI_CODES} and the return to code 0")
    turn = unwrapped[-1]
    if abs(turn - period) > period / 4:
        raise FitError(f"the phase turns {turn / period:.2f} UI over the {PI_CODES} codes")
    if np.any(steps[:-1] <= 0):
        raise FitError(f"the phase falls at code {int(np.argmin(steps[:-1])) + 1}")
    return PhaseFit(pi_phase=unwrapped[:PI_CODES], code0_delay=phases[0], spread=spread,
                    wrap_step=float(steps[-1]))


def analyse_pi(folder):
    data = read_columns(pathlib.Path(folder) / "pi.txt", 2)
    t, clock = data[:, 0], data[:, 1]
    stop = pi_switch_time(PI_CODES + 1)
    if t[-1] < stop - 2 * PI_STEP:
        raise FitError(f"the interpolator run stopped at {t[-1] * 1e9:.3f} ns")
    edges = crossings(t, clock)
    windows = [(pi_switch_time(step + 1) - PI_READ, pi_switch_time(step + 1))
               for step in range(PI_CODES + 1)]
    fit = phase_table(edges, model.SOURCE_EDGE / 0.6 / 2, windows)
    if fit.spread > PI_SETTLED:
        raise FitError(f"slicer-clock edges at one code spread {fit.spread * 1e12:.2f} ps")
    return fit

# ==============================================================================
# Noise
# ==============================================================================


def noise_deck(vdd, controls):
    """Output noise at the slicer input at one set of codes, over 1 MHz to 100 GHz."""
    lane = _lane()
    delay, taps, _, _ = model.check_controls(controls)
    levels = dict(lane.delay_levels(delay, vdd))
    levels.update(lane.tap_levels(list(taps), vdd))
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=7", *_alter(levels),
               f"noise v(slp,sln) vemf dec {NOISE_PER_DECADE} {NOISE_START:.4e} "
               f"{NOISE_STOP:.4e}",
               "setplot noise1",
               "wrdata noise.txt onoise_spectrum"]
    return equaliser_circuit("equaliser noise at the slicer input", NOISE_OPTION), control


def noise_rms(freq, density):
    """rms of a noise density (V/sqrt(Hz)) over its frequencies, trapezoidal in f."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or np.any(density < 0):
        raise FitError("noise spectrum needs ascending frequencies and densities of zero or more")
    power = density ** 2
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(freq))))


def analyse_noise(folder):
    data = read_columns(pathlib.Path(folder) / "noise.txt", 2)
    points = int(round(math.log10(NOISE_STOP / NOISE_START) * NOISE_PER_DECADE)) + 1
    if abs(data.shape[0] - points) > 1:
        raise FitError(f"noise.txt has {data.shape[0]} lines, expected {points}")
    return noise_rms(data[:, 0], data[:, 1])

# ==============================================================================
# Parameters
# ==============================================================================


def assemble(corner, equaliser, slicers, phases):
    """The corner's Parameters from the fits.

    Tap compression is not in any of these runs, so tap_saturation keeps the
    tap summer bench's figure of the corner.
    """
    nominal = model.nominal_parameters(corner)
    try:
        return model.Parameters(
            corner=corner,
            emf_vppd=model.SOURCE_EMF_VPPD,
            source_ohm=SOURCE_OHM,
            termination_ohm=equaliser.termination_ohm,
            pad_capacitance=equaliser.pad_capacitance,
            edge=model.SOURCE_EDGE,
            inbuf_gain=equaliser.inbuf_gain,
            inbuf_poles=equaliser.inbuf_poles,
            section_gain=equaliser.section_gain,
            section_tau=equaliser.section_tau,
            section_pole=equaliser.section_pole,
            tap_gain=linear_tap_table(equaliser.tap_full_scale),
            tap_saturation=nominal.tap_saturation,
            tia_gain=1.0,
            tia_poles=equaliser.tia_poles,
            data_offset=slicers.data_offset,
            error_offset=slicers.error_offset,
            threshold_lsb=slicers.threshold_lsb,
            error_skew=slicers.error_skew,
            pi_phase=phases.pi_phase,
            clock_delay=phases.code0_delay + slicers.data_instant,
            noise_rms=nominal.noise_rms,
            jitter_rms=model.JITTER_RMS,
            error_shift=0.0,
            error_history=0.0,
        )
    except ValueError as error:
        raise FitError(f"the fitted parameters are not valid: {error}") from error


@dataclasses.dataclass
class Agreement:
    eye_height: float          # model, best phase (V)
    eye_width_ui: float
    eye_phase: float           # best phase after the symbol boundary, modulo a UI (s)
    sampling_phase: float      # the code's sampling instant, modulo a UI (s)
    height_at_code: float      # model eye at that instant (V)


def agreement(parameters, controls, fibre="long"):
    """The model's eye at the given codes, measured as the lane measures its own.

    The bench clock's edges are taken at the symbol boundaries of the source,
    as in the lane bench, where both sit 20.8 ps after a whole 100 ps.
    """
    table = model.tabulate(parameters, fibre)
    found, first = model_eye(table, controls)
    ui = parameters.ui
    pi_code = model.check_controls(controls)[3]
    sampling = float(np.mod(parameters.clock_delay + parameters.pi_phase[pi_code], ui))
    heights = found["heights"]
    index = int(np.round(np.mod(sampling - first, ui) / ui * heights.size)) % heights.size
    return Agreement(found["height"], found["width_ui"],
                     float(np.mod(first + found["phase"], ui)), sampling, float(heights[index]))

# ==============================================================================
# All runs at one corner
# ==============================================================================


def children_cpu():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@dataclasses.dataclass
class BlockFit:
    folder: pathlib.Path
    corner: str
    vdd: float
    parameters: model.Parameters
    transfers: Transfers
    equaliser: EqualiserFit
    slicers: SlicerFit
    phases: PhaseFit
    cpu: dict
    starts: dict


def fit_blocks(folder, corner, lines=BAND_LINES):
    """The equaliser, slicer and interpolator runs at one corner, and the Parameters.

    The benches take the .ac lines up to FIT_BAND, which are all that the
    fits read. The command line takes the long grid for measured_table().
    """
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lane = _lane()
    if corner not in lane.ngrun.corners():
        raise FitError(f"unknown corner {corner!r}")
    _, vdd = lane.corner_supplies(corner)
    cpu = {}

    starts = {}

    def run(name, deck, isothermal=False):
        start = children_cpu()
        try:
            starts[name] = simulate(*deck, folder / name, name, corner, isothermal)
        finally:
            cpu[name] = children_cpu() - start

    # equaliser
    transfers = read_transfers(run_ac(lambda name, deck: run(name, deck, isothermal=True),
                                      folder, vdd, lines), lines)
    equaliser = fit_equaliser(transfers)

    # slicers and interpolator; the interpolator run also gives the clock path
    plan = slicer_plan()
    run("slicer", slicer_deck(vdd, plan))
    slicers = analyse_slicer(folder / "slicer", plan)
    run("pi", pi_deck(vdd))
    phases = analyse_pi(folder / "pi")
    parameters = assemble(corner, equaliser, slicers, phases)
    return BlockFit(folder, corner, vdd, parameters, transfers, equaliser, slicers, phases, cpu,
                    {name: {"start": start, "step_factor": factor}
                     for name, (start, factor) in starts.items() if start or factor != 1})


def measure_noise(block_fit, controls):
    """rms noise at the slicer input at the controls' codes (V)."""
    start = children_cpu()
    simulate(*noise_deck(block_fit.vdd, controls), block_fit.folder / "noise", "noise",
             block_fit.corner, isothermal=True)
    block_fit.cpu["noise"] = children_cpu() - start
    return analyse_noise(block_fit.folder / "noise")


def block_figures(block_fit):
    """Printed figures and details of the block fits alone."""
    parameters, equaliser = block_fit.parameters, block_fit.equaliser
    slicers, phases = block_fit.slicers, block_fit.phases
    gains = equaliser.tap_full_scale
    delays = model.section_delay(parameters.section_tau, 2 * np.pi * parameters.section_pole)
    figures = {
        "termination_ohm": equaliser.termination_ohm,
        "pad_capacitance_ff": equaliser.pad_capacitance * 1e15,
        "inbuf_gain": equaliser.inbuf_gain,
        "tap0_gain": gains[0],
        "tap_ratio": float(np.mean(gains[1:]) / gains[0]),
        "tia_pole_ghz": equaliser.tia_poles[0] / 1e9,
        "section_gain_min": float(parameters.section_gain.min()),
        "section_gain_max": float(parameters.section_gain.max()),
        "section_delay_short_ps": float(delays[0] * 1e12),
        "section_delay_long_ps": float(delays[-1] * 1e12),
        "section_error_max_pct": float(np.max(equaliser.errors["sections"]) * 100),
        "tap_error_max_pct": float(np.max(equaliser.errors["taps"]) * 100),
        "data_offset_mv": slicers.data_offset * 1e3,
        "data_hysteresis_mv": slicers.data_hysteresis * 1e3,
        "error_offset_mv": slicers.error_offset * 1e3,
        "error_hysteresis_mv": slicers.error_hysteresis * 1e3,
        "threshold_lsb_mv": slicers.threshold_lsb * 1e3,
        "threshold_line_error_mv": slicers.threshold_line_error * 1e3,
        "sampling_instant_ps": slicers.data_instant * 1e12,
        "error_skew_ps": slicers.error_skew * 1e12,
        "pi_inl_ps": parameters.pi_inl() * 1e12,
        "pi_step16_ps": float(phases.pi_phase[16] * 1e12),
        "pi_edge_spread_ps": phases.spread * 1e12,
        "pi_code0_delay_ps": phases.code0_delay * 1e12,
        "clock_delay_ps": parameters.clock_delay * 1e12,
    }
    details = {
        "section_delay_ps": (delays * 1e12).tolist(),
        "section_errors": equaliser.errors["sections"],
        "tap_errors": equaliser.errors["taps"],
        "tap_solve_residual": block_fit.transfers.residual,
        "inbuf_error": equaliser.errors["inbuf"],
        "termination_error": equaliser.errors["termination"],
        "tap_full_scale": gains.tolist(),
        "preamp_thresholds_mv": {code: value * 1e3
                                 for code, value in slicers.preamp_thresholds.items()},
        "decision_thresholds_mv": {code: value * 1e3
                                   for code, value in slicers.decision_thresholds.items()},
        "instant_misses": list(slicers.misses),
        "pi_wrap_step_ps": phases.wrap_step * 1e12,
        "starts": block_fit.starts,
    }
    return figures, details


def fit_corner(folder, corner):
    """Every block run at one corner in folder: the Parameters, the printed figures and details.

    The noise run and the eye comparison take the codes that the model picks
    on the long fibre.
    """
    block_fit = fit_blocks(folder, corner, AC_LINES)
    parameters = block_fit.parameters
    table = model.tabulate(parameters, "long")
    best = eye.best_fit(table)[0]
    codes = model.Controls(best.delay_code, best.taps, 0, 0)
    noise = measure_noise(block_fit, codes)

    # fitted blocks against the measured transfers themselves
    measured = measured_table(parameters, block_fit.transfers, "long")
    fitted_eye = model_eye(table, codes)[0]["height"]
    measured_eye = model_eye(measured, codes)[0]["height"]

    figures, details = block_figures(block_fit)
    figures.update({
        "noise_rms_mv": noise * 1e3,
        "noise_delay_code": best.delay_code,
        "fit_eye_mv": fitted_eye * 1e3,
        "measured_transfer_eye_mv": measured_eye * 1e3,
        "fit_table_error_pct": (fitted_eye - measured_eye) / measured_eye * 100,
        "fit_cpu_s": sum(block_fit.cpu.values()),
    })
    details.update(noise_taps=list(best.taps), cpu_s=block_fit.cpu)
    return parameters, figures, details


def parse_codes(text):
    """Controls from 'delay,t0,t1,t2,t3,t4,threshold,pi'."""
    try:
        values = [int(value) for value in text.split(",")]
    except ValueError as error:
        raise FitError(f"codes must be eight integers: {text!r}") from error
    if len(values) != 8:
        raise FitError(f"codes must be eight integers: {text!r}")
    controls = model.Controls(values[0], tuple(values[1:6]), values[6], values[7])
    try:
        model.check_controls(controls)
    except ValueError as error:
        raise FitError(str(error)) from error
    return controls


def comparison(parameters, controls, lane_eye):
    """Model and nominal-model eyes at the lane's codes against the lane's eye (V)."""
    fitted = agreement(parameters, controls)
    nominal = agreement(model.nominal_parameters(parameters.corner), controls)
    ui = parameters.ui
    figures = {
        "model_eye_height_mv": fitted.eye_height * 1e3,
        "model_eye_width_ui": fitted.eye_width_ui,
        "model_eye_at_code_mv": fitted.height_at_code * 1e3,
        "model_sampling_offset_ui": float(wrap(fitted.sampling_phase - fitted.eye_phase) / ui),
        "nominal_eye_height_mv": nominal.eye_height * 1e3,
        "nominal_eye_width_ui": nominal.eye_width_ui,
        "nominal_sampling_offset_ui": float(wrap(nominal.sampling_phase - nominal.eye_phase)
                                            / ui),
    }
    if lane_eye is not None:
        figures["model_error_pct"] = (fitted.eye_height - lane_eye) / lane_eye * 100
        figures["nominal_error_pct"] = (nominal.eye_height - lane_eye) / lane_eye * 100
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--out", required=True, help="run folder; parameters.json lands here")
    parser.add_argument("--compare", metavar="CODES",
                        help="lane codes delay,t0,t1,t2,t3,t4,threshold,pi to compare eyes at")
    parser.add_argument("--lane-eye-mv", type=float,
                        help="the transistor lane's eye height at those codes")
    args = parser.parse_args(argv)

    try:
        controls = parse_codes(args.compare) if args.compare else None
        folder = pathlib.Path(args.out).resolve()
        parameters, figures, details = fit_corner(folder, args.corner)
        if controls is not None:
            lane_eye = None if args.lane_eye_mv is None else args.lane_eye_mv * 1e-3
            figures.update(comparison(parameters, controls, lane_eye))
    except (FitError, ValueError, OSError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1

    (folder / "parameters.json").write_text(parameters.to_json())
    (folder / "figures.json").write_text(json.dumps({**figures, **details}, indent=1,
                                                    default=float))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
