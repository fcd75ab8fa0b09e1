# ==============================================================================
# logic_cases.py: cocotb cases of the training logic around the model
# ==============================================================================
import cocotb
import numpy as np
from cocotb.triggers import Edge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

import link

RESET_NS       = 40
RUN_NS         = 600_000       # every training run stops here at the latest
LIMIT_NS       = 500_000
WATCHDOG_NS    = 500_000
RELOCK_NS      = 60_000
CHECK_WORDS    = 512
PHASE_WORDS    = 256
PHASE_LIMIT_UI = 0.15
BEST_TOLERANCE = 8e-3          # V of eye height, one margin step
CONTROL        = 0x00
STORED         = 0x0C          # short slot; the long slot is the next address
HIDDEN         = 12            # threshold counts that hide an eye from the logic
HALF_WORDS     = 256           # words of the clock-to-output case
VOTE_WORD      = 32            # the word that carries eight early votes
VOTES_EARLY    = (0x0303_0303_0303_0303, 0xFF)
LOOP_WORDS_MAX = 6             # see cdr_loop_latency

OUTPUTS = ("reg_rdata", "delay_code", "tap_sign", "tap_magnitude", "threshold", "si",
           "sq", "a", "locked", "timeout", "busy", "error_count")


def now_ns():
    return get_sim_time(unit="ns")


# ==============================================================================
# Bench
# ==============================================================================
class Bench:
    """Closes the loops: observation, model word, next observation."""

    def __init__(self, dut, slice_link):
        self.dut = dut
        self.link = slice_link
        self.start_ns = None
        self.lock_ns = None
        self.timeout_ns = None
        self.seen_busy = False
        self.observation = None
        self.controls = None
        self.data = None
        self.pending = None
        self.holding = False
        link.record("noise_seed", slice_link.noise_seed)
        link.record("noise_rms_mv", round(slice_link.parameters.noise_rms * 1e3, 4))
        link.record("jitter_rms_ps", round(slice_link.parameters.jitter_rms * 1e12, 4))

    async def reset(self, hold_ns=RESET_NS):
        self.dut.chip_rst.value = 1
        await Timer(hold_ns, unit="ns")
        self.dut.chip_rst.value = 0
        self.mark()

    def mark(self):
        """Start timing a training run from now."""
        self.start_ns = now_ns()
        self.lock_ns = None
        self.timeout_ns = None
        self.seen_busy = False

    def elapsed_ns(self):
        return now_ns() - self.start_ns

    def write(self, address, value):
        self.pending = (address, value)

    async def word(self):
        dut = self.dut
        await RisingEdge(dut.word_clock)

        if self.holding:
            dut.reg_write.value = 0
            self.holding = False
        if self.pending is not None:
            address, value = self.pending
            dut.reg_address.value = address
            dut.reg_wdata.value = value
            dut.reg_write.value = 1
            self.holding = True
            self.pending = None

        value = dut.observe.value
        if not value.is_resolvable:
            raise link.LinkError(f"unknown bits in the observation word {value}")
        observation = link.unpack(value.to_unsigned())
        data, err, controls = self.link.step(observation)
        dut.word_data.value = data
        dut.word_err.value = err

        self.seen_busy = self.seen_busy or bool(observation.busy)
        if self.seen_busy and observation.locked and self.lock_ns is None:
            self.lock_ns = self.elapsed_ns()
        if self.seen_busy and observation.timeout and self.timeout_ns is None:
            self.timeout_ns = self.elapsed_ns()
        self.observation = observation
        self.controls = controls
        self.data = data
        return observation

    async def words(self, count):
        for _ in range(count):
            await self.word()

    async def read(self, address):
        """A register, read through the bus while the loops keep running."""
        self.dut.reg_address.value = address
        await self.word()
        await self.word()
        value = self.dut.reg_rdata.value
        if not value.is_resolvable:
            raise link.LinkError(f"register {address:#x} reads {value}")
        return value.to_unsigned()

    async def train(self, limit_ns=RUN_NS):
        """Words until the checker locks, or limit_ns after the mark."""
        while self.elapsed_ns() < limit_ns:
            await self.word()
            if self.lock_ns is not None:
                return True
        return False

    def training_us(self):
        return link.training_time_us(self.lock_ns, self.elapsed_ns())


def unknown_bits(dut):
    """Output bits that read X or Z, by port."""
    found = {}
    for name in OUTPUTS:
        text = str(getattr(dut, name).value).lower()
        marks = [index for index, char in enumerate(text) if char not in "01"]
        if marks:
            found[name] = len(marks)
    return found


async def clock_edges(signal, duration_ns, step_ns=0.4):
    """Rising edges of signal over duration_ns, by sampling."""
    edges = 0
    previous = str(signal.value)
    for _ in range(int(duration_ns / step_ns)):
        await Timer(step_ns, unit="ns")
        current = str(signal.value)
        if previous == "0" and current == "1":
            edges += 1
        previous = current
    return edges


async def check_locked_link(bench, name, best=None):
    """Checks after lock: errors, interpolator moves, lock phase, chosen code."""
    dut = bench.dut
    failures = []
    if best is not None and bench.observation.delay_code not in best:
        failures.append(f"{name}: delay code {bench.observation.delay_code} chosen, "
                        f"best are {best}")

    # The checker's count is compared with the bench's own check of the
    # model's decisions.
    errors_before = int(dut.error_count.value)
    best_ui = bench.link.best_ui(bench.controls)
    phases = []
    words = []
    for index in range(CHECK_WORDS):
        await bench.word()
        words.append(bench.data)
        if index < PHASE_WORDS:
            phases.append(link.phase_error_ui(bench.link.sample_ui, best_ui))
    errors = int(dut.error_count.value)
    decided = link.self_sync_errors(words)
    phase = sum(phases) / len(phases)
    dut._log.info(f"{name}: delay code {bench.observation.delay_code}, taps "
                  f"{bench.observation.taps}, threshold {bench.observation.threshold}, "
                  f"lock phase {phase:+.3f} UI from the best eye, {errors} errors counted, "
                  f"{decided} in the decisions")
    link.record(f"{name}_phase_ui", round(phase, 4))

    if errors or errors_before or decided:
        failures.append(f"{name}: {errors} bit errors counted, {decided} in the decisions")
    if abs(phase) > PHASE_LIMIT_UI:
        failures.append(f"{name}: lock phase {phase:+.3f} UI from the best eye")
    if bench.link.wide_moves:
        failures.append(f"{name}: {bench.link.wide_moves} interpolator moves of more than "
                        "one control line or one code")
    return failures


async def train_and_check(dut, name, fibre, ppm, best_tolerance=None, mode=None, seed=1):
    bench = Bench(dut, link.Link(fibre, ppm, seed=seed))
    await bench.reset()
    if mode is not None:
        # The logic leaves reset two word clocks after the pin.
        await bench.words(4)
        bench.write(CONTROL, mode)
    locked = await bench.train()
    train_us = bench.training_us()
    link.record(f"train_{name}_us", round(train_us, 2))
    dut._log.info(f"{name}: {'locked' if locked else 'no lock'} after {train_us:.1f} us")
    assert locked, f"{name}: no lock within {RUN_NS / 1e3:.0f} us"
    assert train_us < LIMIT_NS / 1e3, f"{name}: training took {train_us:.1f} us"
    best = None
    if best_tolerance is not None:
        best = link.best_codes(bench.link.slice.table, best_tolerance)
    failures = await check_locked_link(bench, name, best)
    if mode is not None:
        control = await bench.read(CONTROL)
        stored = await bench.read(STORED + (control & 1))
        if control & 1 != mode:
            failures.append(f"{name}: mode reads {control & 1}, {mode} written")
        if not stored >> 15 or (stored >> 8) & 7 != bench.observation.delay_code:
            failures.append(f"{name}: slot {mode} holds {stored:#06x} after lock")
    assert not failures, "; ".join(failures)
    return bench


# ==============================================================================
# Cases
# ==============================================================================
@cocotb.test()
async def reset_outputs_known(dut):
    bench = Bench(dut, link.Link("long", 100.0))
    dut.chip_rst.value = 1
    await Timer(20, unit="ns")
    seen = {}
    for port, count in unknown_bits(dut).items():
        seen[port] = max(seen.get(port, 0), count)
    stopped = await clock_edges(dut.word_clock, 20)
    dut.chip_rst.value = 0
    bench.mark()
    running = await clock_edges(dut.word_clock, 64)
    for _ in range(256):
        await bench.word()
        for port, count in unknown_bits(dut).items():
            seen[port] = max(seen.get(port, 0), count)

    unknown = sum(seen.values())
    link.record("reset_unknown", unknown)
    dut._log.info(f"unknown output bits after reset: {unknown} {seen}; word clock edges "
                  f"{stopped} in reset, {running} in 64 ns after")
    assert unknown == 0, f"unknown output bits after reset: {seen}"
    assert stopped == 0, "the word clock runs while the chip reset is held"
    assert running >= 9, "the word clock does not run after the chip reset"


@cocotb.test()
async def long_fibre_plus_100ppm(dut):
    await train_and_check(dut, "long_plus", "long", 100.0, best_tolerance=BEST_TOLERANCE)


@cocotb.test()
async def long_fibre_minus_100ppm(dut):
    await train_and_check(dut, "long_minus", "long", -100.0, best_tolerance=BEST_TOLERANCE,
                          seed=37)


@cocotb.test()
async def short_fibre(dut):
    await train_and_check(dut, "short", "short", 100.0, mode=0)


@cocotb.test()
async def deep_channel_times_out(dut):
    bench = Bench(dut, link.Link("deep", 100.0))
    await bench.reset()
    locked = await bench.train(RUN_NS)
    ran_us = bench.training_us()
    timeout_us = None if bench.timeout_ns is None else bench.timeout_ns / 1e3
    still = bool(bench.observation.timeout) and not bench.observation.busy
    reported = (not locked and timeout_us is not None and still
                and abs(bench.timeout_ns - WATCHDOG_NS) < 100)
    link.record("train_deep_us", round(ran_us, 2))
    link.record("deep_timeout", int(reported))
    dut._log.info(f"deep: {'locked' if locked else 'no lock'} in a {ran_us:.1f} us run, "
                  f"TIMEOUT at {timeout_us if timeout_us is None else round(timeout_us, 2)} us")
    assert not locked, "the too-deep channel locked"
    assert reported, f"no TIMEOUT at the watchdog (reported at {timeout_us} us)"


async def two_eyes(dut, name, larger, smaller):
    """Only codes larger and smaller show an eye, the smaller one HIDDEN / 2 lower.

    Codes 3 and 5 open about the same eye on the long fibre, so the two eyes
    differ by HIDDEN / 2 threshold steps whichever comes first.
    """
    bias = [HIDDEN] * 8
    bias[larger] = 0
    bias[smaller] = HIDDEN // 2
    bench = Bench(dut, link.Link("long", 100.0, threshold_bias=bias))
    await bench.reset()
    margins = {}
    search = dut.dut.u_lms
    while bench.elapsed_ns() < RUN_NS and bench.lock_ns is None:
        await bench.word()
        if int(search.margin_done.value):
            margins[bench.observation.delay_code] = int(search.margin.value)
    locked = bench.lock_ns is not None
    chosen = bench.observation.delay_code
    dut._log.info(f"{name}: {'locked' if locked else 'no lock'} after "
                  f"{bench.training_us():.1f} us, margins {margins}, code {chosen} chosen, "
                  f"{larger} expected")
    assert locked, f"{name}: no lock"
    assert chosen == larger, f"{name}: code {chosen} chosen, the larger eye is at {larger}"


@cocotb.test()
async def two_eyes_larger_first(dut):
    await two_eyes(dut, "eyes_larger_first", larger=3, smaller=5)


@cocotb.test()
async def two_eyes_larger_last(dut):
    await two_eyes(dut, "eyes_larger_last", larger=5, smaller=3)


@cocotb.test()
async def reset_mid_run(dut):
    bench = Bench(dut, link.Link("long", 100.0, seed=11))
    await bench.reset()
    while bench.elapsed_ns() < 100_000:
        await bench.word()

    dut.chip_rst.value = 1
    stopped = await clock_edges(dut.word_clock, RESET_NS)
    dut.chip_rst.value = 0
    bench.mark()
    first = await bench.word()
    locked = await bench.train()
    train_us = bench.training_us()
    link.record("train_reset_us", round(train_us, 2))
    dut._log.info(f"reset mid-run: {stopped} word clock edges in reset, "
                  f"{'locked' if locked else 'no lock'} {train_us:.1f} us after release")
    assert stopped == 0, "the word clock runs while the chip reset is held"
    assert first.busy and not first.locked, "training did not restart after reset"
    assert locked and train_us < LIMIT_NS / 1e3, f"no lock after reset ({train_us:.1f} us)"


@cocotb.test()
async def mode_change_recalls_slot(dut):
    bench = Bench(dut, link.Link("long", 100.0, seed=5))
    await bench.reset()
    assert await bench.train(), "long fibre: no lock"
    await bench.words(64)
    stored = (bench.observation.delay_code, bench.observation.taps)

    bench.link.connect("short", seed=9)
    bench.write(CONTROL, 0)
    bench.mark()
    assert await bench.train(), "short fibre after the mode change: no lock"
    short_us = bench.training_us()
    await bench.words(64)

    # The short slot's code stays out for the cycle in which the stored one
    # is loaded; after that the delay code must not move until lock.
    bench.link.connect("long", seed=21)
    bench.write(CONTROL, 1)
    bench.mark()
    codes = [bench.observation.delay_code]
    while bench.elapsed_ns() < RUN_NS and bench.lock_ns is None:
        observation = await bench.word()
        if observation.delay_code != codes[-1]:
            codes.append(observation.delay_code)
    relock_us = bench.training_us()
    link.record("relock_long_us", round(relock_us, 2))
    dut._log.info(f"mode change: short fibre trained in {short_us:.1f} us, long slot "
                  f"relocked in {relock_us:.1f} us through delay codes {codes}, "
                  f"stored {stored}")
    assert bench.lock_ns is not None, "no relock on the long slot"
    assert relock_us < RELOCK_NS / 1e3, f"relock took {relock_us:.1f} us, a full training"
    assert codes[-1] == stored[0] and len(codes) <= 2, \
        f"delay codes {codes} after the mode change, search not skipped"
    assert (bench.observation.delay_code, bench.observation.taps) == stored, \
        "the relocked codes differ from the stored slot"
    failures = await check_locked_link(bench, "relock_long")
    assert not failures, "; ".join(failures)


@cocotb.test()
async def word_latency(dut):
    """From the falling 312.5 MHz edge that takes a half word to the 64-bit word register.

    The earlier half waits in rx_demux for the later one, so it sets the
    latency.
    """
    dut.chip_rst.value = 1
    await Timer(RESET_NS, unit="ns")
    dut.chip_rst.value = 0
    words = dut.dut.u_demux.data
    marker = 0x5A5A_C3C3_0F0F_A5A5
    dut.word_data.value = 0
    for _ in range(8):
        await RisingEdge(dut.word_clock)
    dut.word_data.value = marker

    taken = {}
    for _ in range(32):
        await Edge(dut.clk312)
        await ReadOnly()
        edge = now_ns()
        if str(dut.clk312.value) == "0":
            half = int(dut.din.value)
            if half == marker & 0xFFFF_FFFF and "earlier" not in taken:
                taken["earlier"] = edge
            if half == marker >> 32 and "later" not in taken:
                taken["later"] = edge
        elif words.value.is_resolvable and int(words.value) == marker:
            taken["word"] = edge
            break
    dut._log.info(f"word latency: halves taken at {taken}")
    assert set(taken) == {"earlier", "later", "word"}, f"marker not followed through: {taken}"
    latency = link.word_latency_ns(taken)
    link.record("rtl_latency_ns", round(latency, 3))
    assert 0 < latency < 4 * 6.4, f"word latency {latency} ns"


@cocotb.test()
async def half_words_at_tco_max(dut):
    """Every half word changes TCO_MAX after clk312 rises and must reach the word register.

    Words and error bits are random (fixed seed). The testbench makes each
    half unknown TCO_MAX before the next rising edge, so a capture on the
    rising edge of clk312 fails here.
    """
    generator = np.random.default_rng(7)
    dut.tco_late.value = 1
    try:
        dut.chip_rst.value = 1
        await Timer(RESET_NS, unit="ns")
        dut.chip_rst.value = 0
        for _ in range(8):
            await RisingEdge(dut.word_clock)
        sent = []
        wrong = 0
        for _ in range(HALF_WORDS):
            await RisingEdge(dut.word_clock)
            word = int(generator.integers(0, 1 << 63)) << 1 | int(generator.integers(0, 2))
            err = int(generator.integers(0, 256))
            dut.word_data.value = word
            dut.word_err.value = err
            await ReadOnly()
            data = dut.dut.u_demux.data.value
            errors = dut.dut.u_demux.err.value
            if sent:
                if not (data.is_resolvable and errors.is_resolvable):
                    wrong += 1
                elif (int(data), int(errors)) != sent[-1]:
                    wrong += 1
            sent.append((word, err))
    finally:
        await Timer(1, unit="ns")
        dut.tco_late.value = 0
    dut._log.info(f"half words changing at TCO_MAX: {wrong} of {HALF_WORDS - 1} words wrong")
    assert wrong == 0, f"{wrong} of {HALF_WORDS - 1} words taken wrong with every change at TCO_MAX"


@cocotb.test()
async def cdr_loop_latency(dut):
    """Words from a word of eight early votes to the first word sampled at the moved code.

    The loop is idle on all-zero words, which carry no vote. A count of L
    means that the drive register moves L - 1 words after the voting word
    starts. The lane adds 7.3 to 8.1 ns (about 1.2 words) of CML tree and
    CMOS demultiplexer ahead of what the testbench models, and the plan
    allows 5 to 7 word cycles from sample to code, so L may be at most
    LOOP_WORDS_MAX.
    """
    dut.chip_rst.value = 1
    await Timer(RESET_NS, unit="ns")
    dut.chip_rst.value = 0
    codes = []
    for index in range(2 * VOTE_WORD):
        await RisingEdge(dut.word_clock)
        value = dut.observe.value
        if not value.is_resolvable:
            raise link.LinkError(f"unknown bits in the observation word {value}")
        seen = link.unpack(value.to_unsigned())
        codes.append(link.drive_code(seen.si, seen.sq, seen.a))
        data, err = VOTES_EARLY if index == VOTE_WORD else (0, 0)
        dut.word_data.value = data
        dut.word_err.value = err
    latency = link.loop_latency(codes, VOTE_WORD)
    link.record("loop_words", latency)
    dut._log.info(f"loop latency: {latency} words, codes {codes[VOTE_WORD:VOTE_WORD + 8]}")
    assert latency <= LOOP_WORDS_MAX, f"loop latency {latency} words"
