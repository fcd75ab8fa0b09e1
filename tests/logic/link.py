# ==============================================================================
# link.py: the model slice behind the logic's code outputs
# ==============================================================================
import dataclasses
import json
import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from viotap import eye  # noqa: E402
from viotap.model import Controls, Slice, nominal_parameters  # noqa: E402

CODES_PER_UI = 64
UNITS        = 16
NOISE_SEED   = 1


class LinkError(RuntimeError):
    pass


# ==============================================================================
# Observation word of tb_logic.sv
# ==============================================================================
@dataclasses.dataclass(frozen=True)
class Observation:
    a: int
    si: int
    sq: int
    threshold: int
    taps: tuple
    delay_code: int
    busy: int
    locked: int
    timeout: int

    @property
    def lines(self):
        """The eighteen interpolator control lines as one integer."""
        return self.a | (self.si << 16) | (self.sq << 17)


def unpack(value):
    """Fields of the 60-bit observation word, a[15:0] in its low bits."""
    if not isinstance(value, int) or value < 0 or value >> 60:
        raise LinkError(f"observation {value!r} is not a 60-bit word")
    magnitudes = (value >> 24) & ((1 << 25) - 1)
    signs = (value >> 49) & 0x1F
    taps = []
    for k in range(5):
        magnitude = (magnitudes >> (5 * k)) & 0x1F
        taps.append(-magnitude if (signs >> k) & 1 else magnitude)
    return Observation(a=value & 0xFFFF, si=(value >> 16) & 1, sq=(value >> 17) & 1,
                       threshold=(value >> 18) & 0x3F, taps=tuple(taps),
                       delay_code=(value >> 54) & 0x7, busy=(value >> 57) & 1,
                       locked=(value >> 58) & 1, timeout=(value >> 59) & 1)


# ==============================================================================
# Interpolator drive
# ==============================================================================
def drive_code(si, sq, a):
    """Interpolator code 0..63 of the sign bits and unit selects.

    Code 16 q + k has the signs of quadrant q and k units moved, counting up
    from unit 0 in quadrants 0 and 2 and down from unit 15 in 1 and 3. When
    every unit sits on one axis, the other axis's sign does not matter.
    """
    if si not in (0, 1) or sq not in (0, 1) or not 0 <= a < 1 << UNITS:
        raise LinkError(f"drive si={si} sq={sq} a={a:#x} is out of range")
    count = bin(a).count("1")
    low = (1 << count) - 1
    high = low << (UNITS - count)
    if a not in (low, high):
        raise LinkError(f"unit selects {a:016b} are not a thermometer")
    if count == UNITS:
        return 48 if sq else 16
    if count == 0:
        return 32 if si else 0
    quadrant = {(0, 0): 0, (1, 0): 1, (1, 1): 2, (0, 1): 3}[(si, sq)]
    if quadrant in (0, 2):
        if a != low:
            raise LinkError(f"units {a:016b} run the wrong way for quadrant {quadrant}")
        return 16 * quadrant + count
    if a != high:
        raise LinkError(f"units {a:016b} run the wrong way for quadrant {quadrant}")
    return (16 * quadrant + UNITS - count) % CODES_PER_UI


def lines_moved(previous, current):
    return bin(previous ^ current).count("1")


# ==============================================================================
# Figures
# ==============================================================================
def training_time_us(lock_ns, run_ns):
    """Reset to lock in microseconds, or the whole run when it never locked.

    A run that never locks must not report the watchdog's 500 us, which would
    read as a training time within the limit.
    """
    if run_ns is None or not math.isfinite(run_ns) or run_ns <= 0:
        raise LinkError("run length missing")
    if lock_ns is None:
        return run_ns / 1e3
    if not 0 <= lock_ns <= run_ns:
        raise LinkError(f"lock at {lock_ns} ns lies outside the {run_ns} ns run")
    return lock_ns / 1e3


def phase_error_ui(sample_ui, best_ui):
    """Sampling instant less the best instant, wrapped to -0.5..0.5 UI."""
    error = (sample_ui - best_ui) % 1.0
    return error - 1.0 if error >= 0.5 else error


def word_latency_ns(taken):
    """Longest wait of a half word, from the edge that took it to the word register.

    taken holds the times (ns) of the edges that took the earlier and the
    later half and of the word register edge.
    """
    try:
        word = float(taken["word"])
        halves = [float(taken["earlier"]), float(taken["later"])]
    except (KeyError, TypeError, ValueError) as error:
        raise LinkError(f"edge times {taken!r} are incomplete") from error
    if not math.isfinite(word) or not all(math.isfinite(time) and time < word for time in halves):
        raise LinkError(f"a half word is taken at or after its word register edge: {taken!r}")
    return max(word - time for time in halves)


def loop_latency(codes, sent):
    """Words from the word sent at index sent to the first word at a moved code.

    codes[i] is the interpolator code under which word i was sampled. The
    code must hold until the word is sent and move after it.
    """
    if not 0 <= sent < len(codes):
        raise LinkError(f"word {sent} lies outside {len(codes)} codes")
    if any(code != codes[sent] for code in codes[:sent]):
        raise LinkError("the code moved before the word was sent")
    for index in range(sent + 1, len(codes)):
        if codes[index] != codes[sent]:
            return index - sent
    raise LinkError(f"the code did not move in {len(codes) - sent - 1} words")


def best_codes(table, tolerance):
    """Delay codes whose fitted eye lies within tolerance (V) of the best."""
    fits = eye.best_fit(table)
    top = fits[0].height
    if top <= 0:
        raise LinkError("no delay code opens the eye")
    return sorted(fit.delay_code for fit in fits if fit.height >= top - tolerance)


def record(name, value):
    """Append one figure for benches/logic.py."""
    path = os.environ.get("LOGIC_FIGURES")
    if not path:
        raise LinkError("LOGIC_FIGURES is not set")
    with open(path, "a") as stream:
        stream.write(json.dumps({"name": name, "value": value}) + "\n")


# ==============================================================================
# Link
# ==============================================================================
class Link:
    """The model slice driven by the logic's codes, one word a cycle.

    The logic's clock is divided from the interpolator output, so a full turn
    of the interpolator stretches or shortens the word by one UI and drops no
    bit. The model's codes wrap within one UI, so each turn is carried into
    its start phase instead.
    """

    def __init__(self, fibre, ppm, seed=1, threshold_bias=None, corner="typ",
                 parameters=None, noise_seed=NOISE_SEED):
        self.parameters = nominal_parameters(corner) if parameters is None else parameters
        self.ppm = ppm
        self.threshold_bias = tuple(threshold_bias) if threshold_bias else (0,) * 8
        if len(self.threshold_bias) != 8 or any(b < 0 for b in self.threshold_bias):
            raise LinkError(f"threshold bias {self.threshold_bias} is not eight counts")
        self.lines = None
        self.code = None
        self.sample_ui = None
        self.wide_moves = 0
        self.noise_seed = noise_seed
        self.connect(fibre, seed)

    def connect(self, fibre, seed=1):
        """Put a fresh slice on another fibre, keeping the drive history and noise seed."""
        self.fibre = fibre
        self.slice = Slice(self.parameters, fibre, ppm=self.ppm, seed=seed,
                           noise_seed=self.noise_seed)
        if not hasattr(self.slice, "start_phase_ui"):
            raise LinkError("the slice has no start phase to carry interpolator turns")

    def controls(self, observation):
        """Model codes of an observation.

        threshold_bias raises the threshold that the model's error slicer
        sees at chosen delay codes, which lowers the margin that the logic
        measures there by the same count and leaves the data path alone.
        """
        code = drive_code(observation.si, observation.sq, observation.a)
        threshold = min(observation.threshold + self.threshold_bias[observation.delay_code], 63)
        return Controls(delay_code=observation.delay_code, taps=observation.taps,
                        threshold=threshold, pi_code=code)

    def sampling_ui(self, code):
        """Data-slicer instant of the next word's first decision, in UI."""
        return self.slice.sampling_time_ui(self.slice.cycles * 64, code)

    def best_ui(self, controls):
        """Best-eye sampling instant of the controls' pulse, in UI."""
        table = self.slice.table
        pulse = table.combined(controls)
        return (table.first + eye.peak_distortion(pulse).index) / 64

    def step(self, observation):
        controls = self.controls(observation)
        wide = self.lines is not None and lines_moved(self.lines, observation.lines) > 1
        if self.code is not None:
            turn = (controls.pi_code - self.code) % CODES_PER_UI
            if turn == 1 and self.code == CODES_PER_UI - 1:
                self.slice.start_phase_ui += 1.0
            elif turn == CODES_PER_UI - 1 and self.code == 0:
                self.slice.start_phase_ui -= 1.0
            wide = wide or turn not in (0, 1, CODES_PER_UI - 1)
        self.wide_moves += int(wide)
        self.lines = observation.lines
        self.code = controls.pi_code
        self.sample_ui = self.sampling_ui(controls.pi_code)
        data, err = self.slice.cycle(controls)
        return data, err, controls


def self_sync_errors(words):
    """Bits that break b(n) = b(n - 6) xor b(n - 7) over consecutive words."""
    if len(words) < 1:
        raise LinkError("no words to check")
    bits = np.array([(int(word) >> j) & 1 for word in words for j in range(64)])
    return int(np.sum(bits[7:] != (bits[1:-6] ^ bits[:-7])))
