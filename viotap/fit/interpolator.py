# ==============================================================================
# interpolator.py: interpolator phase at every code
# ==============================================================================
import dataclasses
import pathlib

import numpy as np

from viotap import model
from viotap.fit.common import UI, FitError, _lane, _pwl, read_columns, transient_start
from viotap.fit.slicer import crossings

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
