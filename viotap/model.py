# ==============================================================================
# model.py: bit-by-bit model of the analog slice
# ==============================================================================
import dataclasses
import json
import math
import numbers

import numba
import numpy as np
from scipy import optimize

from viotap import channel, prbs

# ==============================================================================
# Constants
# ==============================================================================

UI              = channel.UI
POINTS          = 64              # table points a UI
DELAY_CODES     = 8
TAPS            = 5
TAP_FULL_SCALE  = 31
TAP_CODES       = 2 * TAP_FULL_SCALE + 1
THRESHOLD_CODES = 64
PI_CODES        = 64
WORD            = 64              # data decisions a 156.25 MHz cycle
ERROR_SPACING   = 8
ERROR_LANE      = 1               # error slicer on UI 8m + 1
WINDOW_UI       = 256             # FFT record of the pulse responses
PREROLL_UI      = 2
TABLE_REST      = 1e-4            # share of the peak left out at both ends of a table
MAX_PPM         = 1e4
ERROR_HISTORY_TAU = 4.9e-9        # npn13G2 self-heating, rth x cth of the card at Nx 1
ERROR_LINEAR    = 85e-3           # preamp's linear range at typ, before a fit gives it
# normal numbers a cycle: the shared input noise and the jitter of each UI, the
# data slicer's own noise and the error slicer's own noise at each strobe
DRAWS           = 3 * WORD + WORD // ERROR_SPACING
DRAW_CYCLES     = 256             # cycles of normal numbers drawn at once

# ==============================================================================
# Parameters
# ==============================================================================


@dataclasses.dataclass(eq=False)
class Parameters:
    """Every number of the model, in SI units, for one corner.

    Tap gains are voltage gains from a tap input to the TIA output for codes
    -31 to 31 (column code + 31). Pole lists are in Hz. pi_phase is the
    slicer clock's phase at each interpolator code, and clock_delay the delay
    from the bench clock to the slicer clock at pi_phase = 0, so that their
    sum is the sampling instant after a bench-clock edge.

    noise_rms is the rms noise of the shared slicer input, which both slicers
    sample in the same UI, slicer_noise_rms and error_noise_rms the data and
    error slicers' own input-referred noise, and jitter_rms the sampling
    instant's. The error slicer's threshold in service is threshold(code) +
    error_shift + error_history h + error_step d. h is a first-order low-pass
    (ERROR_HISTORY_TAU), one step a UI, of the preamp's current split,
    tanh((y - threshold(code)) / error_linear), taken from the noiseless
    input y; d is the step of the error slicer's input from the UI before the
    strobe to the strobed UI.
    """
    corner: str
    emf_vppd: float
    source_ohm: float
    termination_ohm: float
    pad_capacitance: float
    edge: float
    inbuf_gain: float
    inbuf_poles: tuple
    section_gain: np.ndarray
    section_tau: np.ndarray
    section_pole: np.ndarray
    tap_gain: np.ndarray
    tap_saturation: np.ndarray
    tia_gain: float
    tia_poles: tuple
    data_offset: float
    error_offset: float
    threshold_lsb: float
    error_skew: float
    pi_phase: np.ndarray
    clock_delay: float
    noise_rms: float
    jitter_rms: float
    error_shift: float
    error_history: float
    error_step: float = 0.0
    error_linear: float = ERROR_LINEAR
    slicer_noise_rms: float = 0.0
    error_noise_rms: float = 0.0
    ui: float = UI

    def __post_init__(self):
        try:
            for name in ("section_gain", "section_tau", "section_pole", "tap_gain",
                         "tap_saturation", "pi_phase"):
                setattr(self, name, np.array(getattr(self, name), dtype=float))
            for name in ("inbuf_poles", "tia_poles"):
                setattr(self, name, tuple(float(pole) for pole in getattr(self, name)))
        except (TypeError, ValueError) as error:
            raise ValueError(f"malformed parameters: {error}") from error
        self.validate()

    def validate(self):
        """Raise ValueError on a missing, non-finite or misshapen number."""
        def scalar(name, positive=False, allow_zero=True):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
                raise ValueError(f"{name} must be a number")
            if not math.isfinite(value):
                raise ValueError(f"{name} is not finite")
            if positive and (value < 0 or (value == 0 and not allow_zero)):
                raise ValueError(f"{name} must be positive")

        def array(name, shape, positive=False, allow_inf=False):
            value = getattr(self, name)
            if value.shape != shape:
                raise ValueError(f"{name} has shape {value.shape}, expected {shape}")
            if np.any(np.isnan(value)) or (not allow_inf and not np.all(np.isfinite(value))):
                raise ValueError(f"{name} holds NaN or inf")
            if positive and np.any(value <= 0):
                raise ValueError(f"{name} must be positive")

        def poles(name):
            for pole in getattr(self, name):
                if not math.isfinite(pole) or pole <= 0:
                    raise ValueError(f"{name} holds a pole that is not a positive number")

        if not isinstance(self.corner, str) or not self.corner:
            raise ValueError("corner must be named")
        for name in ("emf_vppd", "source_ohm", "termination_ohm", "inbuf_gain",
                     "tia_gain", "threshold_lsb", "error_linear", "ui"):
            scalar(name, positive=True, allow_zero=False)
        scalar("pad_capacitance", positive=True)
        scalar("noise_rms", positive=True)
        scalar("slicer_noise_rms", positive=True)
        scalar("error_noise_rms", positive=True)
        scalar("jitter_rms", positive=True)
        scalar("edge", positive=True)
        for name in ("data_offset", "error_offset", "error_skew", "clock_delay",
                     "error_shift", "error_history", "error_step"):
            scalar(name)
        if not self.edge / 0.6 < self.ui:
            raise ValueError("edge ramp must be shorter than a UI")
        poles("inbuf_poles")
        poles("tia_poles")
        array("section_gain", (DELAY_CODES,), positive=True)
        array("section_tau", (DELAY_CODES,), positive=True)
        array("section_pole", (DELAY_CODES,), positive=True, allow_inf=True)
        array("tap_gain", (TAPS, TAP_CODES))
        array("tap_saturation", (TAPS,), positive=True)
        array("pi_phase", (PI_CODES,))
        steps = np.diff(self.pi_phase)
        if np.any(steps <= 0) or self.pi_phase[-1] - self.pi_phase[0] >= self.ui:
            raise ValueError("pi_phase must rise through less than one UI over the codes")

    def to_json(self):
        """JSON text of every field; an open section pole is written as Infinity."""
        fields = {}
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, np.ndarray):
                value = value.tolist()
            elif isinstance(value, tuple):
                value = list(value)
            fields[field.name] = value
        return json.dumps(fields, indent=1)

    @classmethod
    def from_json(cls, text):
        """Parameters from to_json's text; every field must be present."""
        try:
            fields = json.loads(text)
        except (TypeError, json.JSONDecodeError) as error:
            raise ValueError(f"unreadable parameters: {error}") from error
        if not isinstance(fields, dict):
            raise ValueError("parameters must be a JSON object")
        names = {field.name for field in dataclasses.fields(cls)}
        if set(fields) != names:
            missing, extra = sorted(names - set(fields)), sorted(set(fields) - names)
            raise ValueError(f"parameter fields missing {missing}, unknown {extra}")
        return cls(**fields)

    def threshold(self, code):
        """Error-slicer threshold at the slicer input (V)."""
        return code * self.threshold_lsb + self.error_offset

    def pi_inl(self):
        """Largest phase error against steps of UI/64, mean removed (s)."""
        error = self.pi_phase - np.arange(PI_CODES) * self.ui / PI_CODES
        return float(np.max(np.abs(error - error.mean())))

# ==============================================================================
# First-cut parameters from the block figures
# ==============================================================================
# Block figures per corner, from the block benches of the datasheet and the
# block notes. A corner missing a figure takes the typical one.

BLOCK_FIGURES = {
    "typ": {
        "inbuf": (1.125, 44.5e9),
        "section_delay_ps": (51, 76, 99, 119, 136, 149, 159, 165),
        "section_gain": 1.041,
        "tap0_gain": 1.453, "tap_ratio": 0.638, "summer_bandwidth": 9.38e9,
        "compression": 0.074,
        "slicer_offset": 0.19e-3,
        "strobe_phase": 2.3e-12,
        "noise_rms": 4.85e-3,
    },
    "cold": {
        "inbuf": (1.103, 37.5e9),
        "section_delay_ps": (57, 86, 111, 132, 149, 160, 168, 173),
        "section_gain": 1.138,
        "tap0_gain": 1.726, "tap_ratio": 0.648, "summer_bandwidth": 8.02e9,
        "compression": 0.091,
        "slicer_offset": 0.10e-3,
    },
    "slow": {
        "inbuf": (1.067, 34.6e9),
        "section_delay_ps": (66, 96, 122, 142, 158, 168, 174, 177),
        "section_gain": 0.903,
        "strobe_phase": -0.6e-12,
    },
    "fast": {
        "inbuf": (1.181, 57.4e9),
        "section_delay_ps": (41, 61, 81, 99, 115, 129, 140, 149),
        "section_gain": 1.125,
        "tap0_gain": 1.498, "tap_ratio": 0.634, "summer_bandwidth": 13.28e9,
        "compression": 0.082,
        "strobe_phase": 2.5e-12,
    },
}

SOURCE_EMF_VPPD    = 0.4
SOURCE_OHM         = 50.0
TERMINATION_OHM    = 50.0
PAD_CAPACITANCE    = 200e-15
SOURCE_EDGE        = 25e-12
COMPRESSION_INPUT  = 0.2          # peak of the 400 mVppd compression test
THRESHOLD_LSB      = 4e-3
CLOCK_DELAY        = 65e-12       # middle of the 50 to 80 ps clock path of DR10
DELAY_FREQUENCY    = 1e9
JITTER_RMS         = 1e-12        # random jitter of the margin estimate


def section_delay(tau, pole, frequency=DELAY_FREQUENCY):
    """Group delay (s) of G (1 - s tau)/(1 + s tau)/(1 + s/wp) at frequency."""
    omega = 2 * np.pi * frequency
    tau = np.asarray(tau, dtype=float)
    lag = 1 / np.asarray(pole, dtype=float)
    return 2 * tau / (1 + (omega * tau) ** 2) + lag / (1 + (omega * lag) ** 2)


def fit_sections(delays, frequency=DELAY_FREQUENCY):
    """tau per code and one pole (rad/s) from group delays at frequency.

    The switched bank is binary weighted, so tau is fitted as a line in the
    code together with one pole shared by every code. tau is then solved again
    for each code alone, so the model repeats every measured delay exactly.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (DELAY_CODES,) or not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise ValueError("need eight positive group delays")
    codes = np.arange(DELAY_CODES)
    omega = 2 * np.pi * frequency

    def residual(values):
        start, step, lag = np.asarray(values) * 1e-12
        return (section_delay(start + step * codes, 1 / lag, frequency) - delays) * 1e12

    guess = [delays[0] * 0.3e12, (delays[-1] - delays[0]) / 7 * 0.6e12, delays[0] * 0.2e12]
    fit = optimize.least_squares(residual, guess, bounds=([0.1, 0, 0.1], [1e3, 1e3, 1e3]))
    start, step, lag = fit.x * 1e-12
    pole = 1 / lag
    taus = start + step * codes
    for code in codes:
        target = delays[code] - section_delay(0.0, pole, frequency)
        reach = target * omega
        if 0 < reach < 1:
            # smaller root of 2 x / (1 + x^2) = reach, x = omega tau
            taus[code] = (1 - math.sqrt(1 - reach ** 2)) / reach / omega
    return taus, pole


def compression_saturation(shortfall, amplitude=COMPRESSION_INPUT):
    """Vs of Vs tanh(v/Vs) that falls short by shortfall at amplitude."""
    if not 0 < shortfall < 0.5:
        raise ValueError("compression must lie between 0 and 0.5")
    ratio = optimize.brentq(lambda x: math.tanh(x) / x - (1 - shortfall), 1e-6, 20.0)
    return amplitude / ratio


def linear_tap_gains(tap0, ratio):
    """Gain table of five linear DACs, taps 1 to 4 at ratio of tap 0."""
    codes = np.arange(-TAP_FULL_SCALE, TAP_FULL_SCALE + 1) / TAP_FULL_SCALE
    scale = np.array([tap0] + [tap0 * ratio] * (TAPS - 1))
    return scale[:, None] * codes[None, :]


def nominal_parameters(corner="typ"):
    """First-cut parameters of a corner from the measured block figures."""
    if corner not in BLOCK_FIGURES:
        raise ValueError(f"unknown corner {corner!r}")
    figures = dict(BLOCK_FIGURES["typ"])
    figures.update(BLOCK_FIGURES[corner])

    inbuf_gain, inbuf_bandwidth = figures["inbuf"]
    taus, pole = fit_sections(np.asarray(figures["section_delay_ps"]) * 1e-12)
    saturation = compression_saturation(figures["compression"])
    return Parameters(
        corner=corner,
        emf_vppd=SOURCE_EMF_VPPD,
        source_ohm=SOURCE_OHM,
        termination_ohm=TERMINATION_OHM,
        pad_capacitance=PAD_CAPACITANCE,
        edge=SOURCE_EDGE,
        inbuf_gain=inbuf_gain,
        inbuf_poles=(inbuf_bandwidth,),
        section_gain=np.full(DELAY_CODES, figures["section_gain"]),
        section_tau=taus,
        section_pole=np.full(DELAY_CODES, pole / (2 * np.pi)),
        tap_gain=linear_tap_gains(figures["tap0_gain"], figures["tap_ratio"]),
        tap_saturation=np.full(TAPS, saturation),
        tia_gain=1.0,
        tia_poles=(figures["summer_bandwidth"],),
        data_offset=figures["slicer_offset"],
        error_offset=0.0,
        threshold_lsb=THRESHOLD_LSB,
        error_skew=figures["strobe_phase"],
        pi_phase=np.arange(PI_CODES) * UI / PI_CODES,
        clock_delay=CLOCK_DELAY,
        noise_rms=figures["noise_rms"],
        jitter_rms=JITTER_RMS,
        error_shift=0.0,
        error_history=0.0,
    )

# ==============================================================================
# Transfer functions
# ==============================================================================


def poles_response(poles, freq):
    response = np.ones_like(freq, dtype=complex)
    for pole in poles:
        response = response / (1 + 1j * freq / pole)
    return response


def source_spectrum(parameters, freq):
    """Spectrum of one +1 symbol of the source EMF, 50% point of its rise at t = 0."""
    ramp = parameters.edge / 0.6
    amplitude = parameters.emf_vppd / 2
    return (amplitude * parameters.ui * np.sinc(freq * parameters.ui) * np.sinc(freq * ramp)
            * np.exp(-1j * np.pi * freq * parameters.ui))


def termination_response(parameters, freq):
    """Pad voltage over source EMF for a trace matched to the source."""
    s = 2j * np.pi * freq
    load = parameters.termination_ohm / (1 + s * parameters.termination_ohm
                                         * parameters.pad_capacitance)
    return load / (load + parameters.source_ohm)


def section_response(parameters, code, freq):
    s = 2j * np.pi * freq
    tau = parameters.section_tau[code]
    pole = parameters.section_pole[code]
    lag = 0.0 if np.isinf(pole) else 1 / (2 * np.pi * pole)
    return parameters.section_gain[code] * (1 - s * tau) / (1 + s * tau) / (1 + s * lag)


def resolve_fibre(fibre):
    """A channel.Fibre from a Fibre, a name in channel.FIBRES or a dict; None stays None."""
    if fibre is None:
        return None
    return channel.fibre_from(fibre)


def tap_inputs(parameters, fibre, freq, trace=True):
    """Transfer from the source EMF to tap 0's input, TIA poles included."""
    fibre = resolve_fibre(fibre)
    response = termination_response(parameters, freq)
    response = response * parameters.inbuf_gain * poles_response(parameters.inbuf_poles, freq)
    response = response * poles_response(parameters.tia_poles, freq)
    if fibre is not None:
        response = response * channel.fibre_response(fibre, freq)
    if trace:
        response = response * channel.trace_response(freq)
    return response

# ==============================================================================
# Pulse responses
# ==============================================================================


def pulse_responses(parameters, fibre, trace=True, window_ui=WINDOW_UI):
    """Time grid and unit-gain pulse responses [code, tap, point].

    Tap k's path passes k all-pass sections. The tap's own gain and
    compression and the TIA gain are left out, so these are the tap input
    signals of one +1 symbol, filtered by the tap summer's poles.
    """
    parameters.validate()
    count = window_ui * POINTS
    dt = parameters.ui / POINTS
    freq = np.fft.rfftfreq(count, dt)
    preroll = PREROLL_UI * parameters.ui
    base = (source_spectrum(parameters, freq) * tap_inputs(parameters, fibre, freq, trace)
            * np.exp(-2j * np.pi * freq * preroll))

    responses = np.empty((DELAY_CODES, TAPS, count))
    for code in range(DELAY_CODES):
        section = section_response(parameters, code, freq)
        path = base.copy()
        for tap in range(TAPS):
            responses[code, tap] = np.fft.irfft(path, n=count) / dt
            path = path * section
    t = np.arange(count) * dt - preroll
    return t, responses


@dataclasses.dataclass(eq=False)
class PulseTable:
    """Pulse responses at POINTS a UI from point first on (t = first * ui / POINTS)."""
    parameters: Parameters
    fibre: str
    values: np.ndarray
    first: int

    @property
    def length(self):
        return self.values.shape[-1]

    def times(self):
        return (self.first + np.arange(self.length)) * self.parameters.ui / POINTS

    def combined(self, controls):
        """Small-signal slicer-input pulse at the controls' codes."""
        gains = tap_gains(self.parameters, controls.taps)
        pulse = np.tensordot(gains, self.values[controls.delay_code], axes=1)
        return self.parameters.tia_gain * pulse

    def full_scale(self, delay_code, tap):
        """Small-signal slicer-input pulse of one tap at code +31."""
        gain = self.parameters.tap_gain[tap, TAP_CODES - 1]
        return self.parameters.tia_gain * gain * self.values[delay_code, tap]


def tabulate(parameters, fibre, trace=True):
    """Pulse table of the UIs that carry all but TABLE_REST of any path's peak.

    UIs are dropped from each end while the sum of their largest samples,
    over every code and tap, stays below TABLE_REST of the largest peak. The
    trace's skin and dielectric branches leave a tail of tens of UI at the
    1e-5 level, which this keeps in the sum.
    """
    t, responses = pulse_responses(parameters, fibre, trace)
    if not np.all(np.isfinite(responses)):
        raise ValueError("a pulse response is not finite")
    envelope = np.max(np.abs(responses), axis=(0, 1))
    peak = envelope.max()
    if peak == 0:
        raise ValueError("the pulse responses are empty")
    per_ui = envelope.reshape(-1, POINTS).max(axis=1) / peak
    head = np.nonzero(np.cumsum(per_ui) > TABLE_REST)[0][0]
    tail = np.nonzero(np.cumsum(per_ui[::-1])[::-1] > TABLE_REST)[0][-1]
    if head == 0 or tail >= per_ui.size - 2:
        raise ValueError("pulse responses reach the ends of their FFT record")
    start, stop = head * POINTS, (tail + 1) * POINTS
    first = int(round(t[start] / (parameters.ui / POINTS)))
    fibre = resolve_fibre(fibre)
    name = "none" if fibre is None else fibre.name
    return PulseTable(parameters, name, np.ascontiguousarray(responses[..., start:stop + 1]),
                      first)

# ==============================================================================
# Controls
# ==============================================================================


@dataclasses.dataclass
class Controls:
    delay_code: int
    taps: tuple
    threshold: int
    pi_code: int


def _code(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer")
    if not low <= value <= high:
        raise ValueError(f"{name} {value} lies outside {low}..{high}")
    return int(value)


def check_controls(controls):
    """Codes of controls as plain ints: delay, five taps, threshold, pi."""
    if controls is None:
        raise ValueError("controls are missing")
    taps = controls.taps
    if taps is None or len(taps) != TAPS:
        raise ValueError("taps must hold five codes")
    return (_code(controls.delay_code, "delay_code", 0, DELAY_CODES - 1),
            tuple(_code(code, f"tap {k}", -TAP_FULL_SCALE, TAP_FULL_SCALE)
                  for k, code in enumerate(taps)),
            _code(controls.threshold, "threshold", 0, THRESHOLD_CODES - 1),
            _code(controls.pi_code, "pi_code", 0, PI_CODES - 1))


def tap_gains(parameters, taps):
    return np.array([parameters.tap_gain[k, int(code) + TAP_FULL_SCALE]
                     for k, code in enumerate(taps)])

# ==============================================================================
# Kernels
# ==============================================================================
# The pattern repeats every 127 bits, so each tap's input signal is tabulated
# once per slice for every bit position of the period and every table point
# of the UI. A decision then costs a lookup per tap, however long the pulse
# responses are.


@numba.njit(cache=True)
def pattern_sums(values, signs):
    """x[tap, point, position] = sum over m of signs[position - m] values[tap, 64 m + point]."""
    taps, length = values.shape
    period = signs.shape[0]
    uis = (length - 1) // POINTS
    sums = np.zeros((taps, POINTS + 1, period))
    for tap in range(taps):
        for point in range(POINTS + 1):
            for position in range(period):
                total = 0.0
                for m in range(uis + 1):
                    index = POINTS * m + point
                    if index >= length:
                        break
                    total += signs[(position - m) % period] * values[tap, index]
                sums[tap, point, position] = total
    return sums


@numba.njit(cache=True)
def slicer_input(sums, first, time, gains, saturation, tia_gain):
    """y at time, in table points from the origin of bit 0."""
    period = sums.shape[2]
    u = time - first
    position = math.floor(u / POINTS)
    offset = u - position * POINTS
    point = min(int(offset), POINTS - 1)
    fraction = offset - point
    row = int(position) % period
    total = 0.0
    for tap in range(sums.shape[0]):
        if gains[tap] == 0.0:
            continue
        low = sums[tap, point, row]
        x = low + fraction * (sums[tap, point + 1, row] - low)
        limit = saturation[tap]
        total += gains[tap] * limit * math.tanh(x / limit)
    return tia_gain * total


@numba.njit(cache=True)
def run_cycle(sums, first, base, step, skew, gains, saturation, tia_gain, data_level,
              error_level, error_shift, error_history, error_step, error_linear, decay,
              history, draws, noise_rms, slicer_noise_rms, error_noise_rms, jitter_rms,
              samples):
    """Data word, error byte and error history of one cycle.

    base, step, skew and jitter_rms are in table points. draws holds unit
    normal numbers: the shared input noise of each UI, the jitter, the data
    slicer's own noise and the error slicer's own noise. Both slicers sample
    the same node in the same UI, so they share its noise draw and the
    jitter of its clock edge. samples holds the noisy slicer input.
    """
    word = np.uint64(0)
    errors = 0
    for j in range(WORD):
        time = base + j * step + jitter_rms * draws[WORD + j]
        y = slicer_input(sums, first, time, gains, saturation, tia_gain)
        shared = noise_rms * draws[j]
        samples[j] = y + shared
        if y + shared + slicer_noise_rms * draws[2 * WORD + j] > data_level:
            word |= np.uint64(1) << np.uint64(j)
        if j % ERROR_SPACING == ERROR_LANE:
            m = j // ERROR_SPACING
            ye = slicer_input(sums, first, time + skew, gains, saturation, tia_gain)
            level = error_level + error_shift + error_history * history
            if error_step != 0.0:
                # the input one UI earlier, only where the step has a weight
                before = slicer_input(sums, first, time + skew - step, gains, saturation,
                                      tia_gain)
                level += error_step * (ye - before)
            if ye + shared + error_noise_rms * draws[3 * WORD + m] > level:
                errors |= 1 << m
        history += decay * (math.tanh((y - error_level) / error_linear) - history)
    return word, errors, history

# ==============================================================================
# Threshold in service
# ==============================================================================


def split(levels, linear):
    """The preamp's current split, tanh(levels / linear), for inputs less the threshold (V)."""
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0 or not np.all(np.isfinite(levels)):
        raise ValueError("levels must be finite and not empty")
    if isinstance(linear, bool) or not isinstance(linear, numbers.Real) \
            or not (math.isfinite(linear) and linear > 0):
        raise ValueError(f"linear range {linear!r} must be a positive number")
    return np.tanh(levels / linear)


def history(signs, ui=UI, tau=ERROR_HISTORY_TAU, start=0.0):
    """Error slicer history h[j] of each UI, from the splits of the UIs before it.

    signs[j] is the preamp's current split of UI j (split()), +1 with the
    input far above the threshold and -1 far below. h[0] is start.
    """
    signs = np.asarray(signs, dtype=float)
    if signs.ndim != 1 or signs.size == 0:
        raise ValueError("signs must be a non-empty list")
    if not np.all(np.isfinite(signs)) or np.any(np.abs(signs) > 1):
        raise ValueError("signs must lie between -1 and +1")
    for name, value in (("ui", ui), ("tau", tau), ("start", start)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) \
                or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number")
    if not (ui > 0 and tau > 0):
        raise ValueError("ui and tau must be positive")
    if abs(start) > 1:
        raise ValueError("start must lie between -1 and +1")
    decay = 1 - math.exp(-ui / tau)
    h = np.empty(signs.size)
    state = float(start)
    for j, sign in enumerate(signs):
        h[j] = state
        state += decay * (sign - state)
    return h


def service_threshold(parameters, code, h, d=0.0):
    """Error slicer threshold in service (V) at history h and step d (V)."""
    code = _code(code, "threshold code", 0, THRESHOLD_CODES - 1)
    h = np.asarray(h, dtype=float)
    d = np.asarray(d, dtype=float)
    if h.size == 0 or not np.all(np.isfinite(h)):
        raise ValueError("history must be finite and not empty")
    if not np.all(np.isfinite(d)):
        raise ValueError("step must be finite")
    try:
        np.broadcast_shapes(h.shape, d.shape)
    except ValueError as error:
        raise ValueError(f"{d.size} steps for {h.size} histories") from error
    return (parameters.threshold(code) + parameters.error_shift + parameters.error_history * h
            + parameters.error_step * d)

# ==============================================================================
# Slice
# ==============================================================================


class Slice:
    """The analog slice, one 156.25 MHz cycle of decisions at a time.

    Positive ppm means a slower local clock, so the sampling instant moves
    later against the data by ppm * 1e-6 UI every UI. The source has sent the
    pattern since long before bit 0, so early decisions carry bits of the
    period before it. Noise and jitter come from a generator of their own,
    seeded by noise_seed, so one pair of seeds repeats every decision.
    """

    def __init__(self, parameters, fibre, ppm: float = 0.0, seed: int = 1,
                 start_phase_ui: float = 0.0, noise_seed: int = 1):
        fibre = channel.fibre_from(fibre)
        if not isinstance(parameters, Parameters):
            raise ValueError("parameters must be a Parameters set")
        parameters.validate()
        self._setup(tabulate(parameters, fibre), ppm, seed, start_phase_ui, noise_seed)

    @classmethod
    def from_table(cls, table, ppm=0.0, seed=1, start_phase_ui=0.0, noise_seed=1):
        """A slice on a prepared pulse table (any channel, tests among them)."""
        self = cls.__new__(cls)
        table.parameters.validate()
        self._setup(table, ppm, seed, start_phase_ui, noise_seed)
        return self

    def _setup(self, table, ppm, seed, start_phase_ui, noise_seed):
        for name, value in (("ppm", ppm), ("start_phase_ui", start_phase_ui)):
            if isinstance(value, bool) or not isinstance(value, numbers.Real) \
                    or not math.isfinite(value):
                raise ValueError(f"{name} must be a finite number")
        if abs(ppm) > MAX_PPM:
            raise ValueError(f"ppm {ppm} is beyond {MAX_PPM:g}")
        seed = _code(seed, "seed", 1, prbs.PRBS7_PERIOD)
        noise_seed = _code(noise_seed, "noise_seed", 0, 2 ** 63 - 1)
        self.table = table
        self.parameters = table.parameters
        self.ppm = float(ppm)
        self.seed = seed
        self.start_phase_ui = float(start_phase_ui)
        self.noise_seed = noise_seed
        self.history = 0.0                     # error slicer history, carried over cycles
        self._noise = np.random.default_rng(noise_seed)
        self._draws = None
        self._drawn = DRAW_CYCLES
        self.pattern = prbs.prbs7(prbs.PRBS7_PERIOD, seed)
        self.signs = 2.0 * self.pattern - 1.0
        self.cycles = 0
        self.samples = np.zeros(WORD)          # slicer inputs of the last cycle
        self._sums = [pattern_sums(np.ascontiguousarray(table.values[code]), self.signs)
                      for code in range(DELAY_CODES)]
        self._saturation = np.ascontiguousarray(self.parameters.tap_saturation)
        self._stretch = 1 + self.ppm * 1e-6
        self._latest = -math.inf

    def sampling_time_ui(self, index, pi_code):
        """Data-slicer sampling instant of decision index, in UI from bit 0."""
        parameters = self.parameters
        phase = (parameters.clock_delay + parameters.pi_phase[pi_code]) / parameters.ui
        return index * self._stretch + self.start_phase_ui + phase

    def cycle(self, controls: Controls) -> tuple[int, int]:
        """One 156.25 MHz cycle: 64 data decisions (bit j = UI j of the cycle,
        bit 0 earliest) and 8 error decisions (bit m = the error slicer on
        UI 8m + 1, 1 when the slicer input exceeds the threshold)."""
        delay, taps, threshold, pi_code = check_controls(controls)
        parameters = self.parameters
        gains = tap_gains(parameters, taps)
        base = self.sampling_time_ui(self.cycles * WORD, pi_code) * POINTS
        step = self._stretch * POINTS
        skew = parameters.error_skew / parameters.ui * POINTS
        decay = 1 - math.exp(-parameters.ui / ERROR_HISTORY_TAU)

        if self._drawn == DRAW_CYCLES:
            self._draws = self._noise.standard_normal((DRAW_CYCLES, DRAWS))
            self._drawn = 0
        draws = self._draws[self._drawn]
        self._drawn += 1

        word, errors, self.history = run_cycle(
            self._sums[delay], self.table.first, base, step, skew, gains, self._saturation,
            parameters.tia_gain, parameters.data_offset, parameters.threshold(threshold),
            parameters.error_shift, parameters.error_history, parameters.error_step,
            parameters.error_linear, decay, self.history, draws, parameters.noise_rms,
            parameters.slicer_noise_rms, parameters.error_noise_rms,
            parameters.jitter_rms / parameters.ui * POINTS, self.samples)
        self.cycles += 1
        self._latest = (base + (WORD - 1) * step) / POINTS
        return int(word), int(errors)

    def transmitted(self) -> np.ndarray:
        """PRBS7 bits 0 to the newest bit that has reached a sampling instant."""
        count = max(0, int(math.floor(self._latest)) + 1) if self.cycles else 0
        repeats = count // prbs.PRBS7_PERIOD + 1
        return np.tile(self.pattern, repeats)[:count]


def pi_code_for(parameters, time, start_phase_ui=0.0):
    """Interpolator code whose sampling instant is nearest time, modulo a UI."""
    phases = (parameters.clock_delay + parameters.pi_phase) / parameters.ui + start_phase_ui
    distance = np.mod(phases - time / parameters.ui + 0.5, 1.0) - 0.5
    return int(np.argmin(np.abs(distance)))


def unpack(word, count=WORD):
    """Bits of a word, bit 0 first."""
    return np.array([(int(word) >> j) & 1 for j in range(count)], dtype=np.uint8)

