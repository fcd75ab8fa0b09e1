# ==============================================================================
# equaliser.py: equaliser transfers, their fits and pulse tables
# ==============================================================================
import dataclasses
import math
import pathlib

import numpy as np
from scipy import optimize

from viotap import measure, model, prbs
from viotap.fit.common import (DELAY_CODES, FULL_SCALE, SOURCE_OHM, TAPS, UI, FitError,
                               _alter, _lane, read_columns)

# ==============================================================================
# Constants
# ==============================================================================

# .ac grids
AC_STEP         = 1 / (128 * UI)              # 78.125 MHz
AC_LINES        = 640                         # to 50 GHz, python -m viotap.fit
FIT_BAND        = 20e9                        # transfers are fitted up to here
BAND_LINES      = 256                         # to FIT_BAND, the benches

# operating point of the .ac deck
AC_OPTION       = ".option itl1=100 klu"
AC_FALLBACK     = ".option itl1=100"          # Sparse, where KLU finds no point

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
