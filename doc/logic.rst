.. =============================================================================
.. logic.rst: training logic, ports, registers and sequence
.. =============================================================================

1. Design
=========

The training logic (``rtl/``, top level ``viotap_logic``) adapts the slice
from the decisions it receives. It takes 32 data and 4 error bits at
312.5 MHz from the CMOS demultiplexer and runs at 156.25 MHz on a 64-bit word
and 8 error bits. It drives the delay code, the five tap DACs, the error
threshold DAC and the interpolator, and reports lock, time-out and the error
count.

The 156.25 MHz word clock is divided from clk312 in ``rx_demux``. The
divider register drives nothing but the kit buffer ``u_demux.u_word_clock``
(``sg13g2_buf_4``), on whose output X the SDC declares the word clock, so
no data cell sits ahead of the clock tree (the design review, R4.4). The
half words shift through two banks of flip-flops clocked on the edge given
for din and ein in section 2 (the design review, R4.2), and the word
register takes both banks on the rising word-clock edge. Every other
flip-flop is clocked on a rising edge.

The resets are listed below. The divider is reset only from the chip reset
pin, because the clock it makes is the logic's own (the design review, DR1).
Every register is reset, and every output is known from the moment the chip
reset is asserted. A chip reset held in mid-run stops the word clock, and
the logic trains again from the start once the pin is released.

.. list-table::
   :header-rows: 1

   * - Reset
     - Asserted
     - Released
     - Resets
   * - divider reset
     - at once by chip_rst
     - by a two-flop synchroniser on the rising edge of clk312 (the design
       review, R4.5)
     - the divider register
   * - logic reset (rst)
     - at once by chip_rst
     - by a two-flop synchroniser on the rising word-clock edge
     - every word-clock register
   * - chip_rst
     - by the pin
     - when the pin falls, asynchronously
     - both synchronisers and the two half-word banks

The modules are listed below.

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - rx_demux
     - divide by two, reset synchronisers, 1:2 from 32 + 4 bits to 64 + 8
   * - prbs7
     - PRBS7 generator, self-synchronising checker, error counter
   * - mm_cdr
     - sign-sign Mueller-Muller detector with vote offset, second-order loop
       filter, interpolator drive
   * - sslms
     - sign-sign LMS of taps 1 to 4 and the threshold, margin search
   * - sequencer
     - training sequence, code selection, check and watchdog time-outs
   * - regs
     - register file, channel mode, presets and stored codes of each slot
   * - viotap_logic
     - top level

2. Ports
========

The ports of ``viotap_logic`` are listed below. Every output is registered
or decoded from registers. The data bus carries UI 0 to 31 of a word on one
312.5 MHz cycle and UI 32 to 63 on the next, bit 0 earliest, and error bit m
of each half is the error slicer on UI 8m + 1.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk312
     - in
     - 1
     - 312.5 MHz clock of the CMOS demultiplexer
   * - chip_rst
     - in
     - 1
     - chip reset pin, asserted high, asynchronous
   * - din, ein
     - in
     - 32, 4
     - data and error decisions at 312.5 MHz, taken on the falling edge of
       clk312
   * - reg_write, reg_address, reg_wdata
     - in
     - 1, 5, 16
     - register write, taken on the word clock
   * - reg_rdata
     - out
     - 16
     - register read, decoded from reg_address
   * - delay_code
     - out
     - 3
     - all-pass section delay code
   * - tap_sign, tap_magnitude
     - out
     - 5, 25
     - sign (1 = negative) and 5-bit magnitude of taps 0 to 4, tap k in
       tap_magnitude[5k+4:5k]; tap 0 is the slot's preset register
   * - threshold
     - out
     - 6
     - error threshold, the trial value during a margin measurement
   * - si, sq, a
     - out
     - 1, 1, 16
     - interpolator signs and unit selects, from registers
   * - locked, timeout, busy
     - out
     - 1 each
     - status: checker locked, watchdog expired, training in progress
   * - error_count
     - out
     - 16
     - bit errors counted since lock, saturating

3. Training sequence
====================

After reset the sequencer trains the slot selected by the channel-mode
register. Acquisition holds the slot's preset delay code and taps and runs
the clock recovery and the threshold LMS. Each of the eight delay codes is
then settled from the preset taps, adapted, and measured by the margin
search. The code with the largest margin is loaded with the taps and
threshold adapted there, a final LMS runs, and the PRBS7 checker must see
16 error-free words in a row. The lengths are given below in 6.4 ns cycles.

.. list-table::
   :header-rows: 1

   * - State
     - Cycles
     - Time
     - Loops running
   * - ACQUIRE
     - 3,125
     - 20.0 us
     - clock recovery (vote offset from its second half), threshold LMS
   * - SETTLE, each code
     - 300
     - 1.9 us
     - clock recovery, threshold LMS
   * - ADAPT, each code
     - 4,096
     - 26.2 us
     - clock recovery, tap and threshold LMS (coarse, then fine)
   * - MARGIN, each code
     - 1,536
     - 9.8 us
     - margin search
   * - FINAL
     - 1,600
     - 10.2 us
     - clock recovery, tap and threshold LMS (fine)
   * - CHECK
     - 16 words, time-out 3,125
     - 0.1 to 20.0 us
     - clock recovery, checker
   * - total to lock
     - about 52,220
     - 334.2 us
     -

Ties between delay codes keep the earlier code. When the check times out, the
sequence starts again from acquisition. A watchdog counts from reset, or from
the last mode change or restart, and after 78,125 cycles (500 us) without
lock it stops training and reports TIMEOUT. TIMEOUT holds until the next chip
reset, mode change or restart.

On lock the delay code, taps 1 to 4 and threshold are stored in the current
slot and the slot is marked valid. After lock the clock recovery and the
threshold LMS keep running and the taps hold. A change of the channel-mode
register to a valid slot loads its stored codes and skips the per-code
search: RECALL re-acquires the clock for 3,125 cycles at the stored codes and
goes to CHECK, so a relock takes about 20 us. A change to a slot that is not
valid trains it in full.

4. Clock recovery
=================

The phase detector votes e(k) (d(k-1) - d(k+1)) on every UI 8m + 1 where
d(k) = 1 and the neighbours differ, with e(k) = +1 when the error slicer saw
the input above the threshold. A positive vote means an early sample. Each
vote weighs 64, and the slot's vote offset (in 1/64 of a vote, 24 by default)
is added to every vote. The offset moves the lock point later, away from the
plain Mueller-Muller point h(-1) = h(1) towards a small pre-cursor (the
design review, DR4).

The loop filter is second order. With one code of the interpolator as 2^16,
a vote adds 2^-10 code a cycle to the integral path and 0.25 code to the
proportional path, and the phase accumulator steps the interpolator by at
most one code a cycle. The integral path is held within one code a cycle,
and 100 ppm needs 0.41.

The loop is pipelined so that every stage closes at the slow corner (the
design review, R4.1). The stages from the word register to the drive registers are
listed below, one word cycle each. The vote sum is formed as 64 (early -
late) plus the vote count times the offset, which equals the sum of the
eight offset votes. The adders of the loop filter are parallel-prefix
adders whose levels are kept through synthesis.

.. list-table::
   :header-rows: 1

   * - Stage
     - Registers
     - Work
   * - 1
     - early, late and vote counts, offset
     - vote of each UI 8m + 1, counted; offset taken from the slot when the
       sequencer enables it
   * - 2
     - detector
     - 64 (early - late) plus the vote count's multiple of the offset
   * - 3
     - frequency, rate
     - integral path clamped to one code a cycle; rate is the frequency
       plus the proportional step
   * - 4
     - backlog, quadrant, step, si, sq, a
     - phase accumulator adds rate, the interpolator moves one code up or
       down, and the drive decoded beforehand for both moves is selected

Stages 1 and 3 were added in this repair, stage 3 as a split of the old
loop filter, so the loop is two words longer than before. The loop latency,
counted by the testbench from the word that carries the votes to the first
word sampled at the moved code, is 6 words (4 before). The drive registers
move 5 words after the voting word starts, and the CML tree and the CMOS
demultiplexer add about 1.2 words ahead of the logic in the lane, so sample
to interpolator code is about 6.2 word cycles, within the budget of 5 to 7
set for this repair (the design review, R4.1).

The offset is not balanced while the loop slips, so out of lock it would
walk the integral path away. Acquisition therefore runs its first half with
the offset off, the frequency found at its end is kept, and it is restored
at each delay code and at selection, so that a delay code with a closed eye
cannot carry a wrong frequency into the next.

The interpolator code is 16 q + k. The drive registers hold the signs of
quadrant q (si for q = 1 or 2, sq for q = 2 or 3) and move k units, counting
up from unit 0 in quadrants 0 and 2 and down from unit 15 in quadrants 1 and
3. Step 16 of a quadrant has the phase of step 0 of the next and differs from
it only in the sign of the axis with no unit, so each move changes exactly
one control line. A move across a quadrant boundary takes two cycles, the
second of which flips the sign without moving the phase.

5. Equaliser adaptation
=======================

The threshold and taps 1 to 4 adapt by sign-sign LMS on the error samples of
UI 8m + 1 with d(k) = 1. The threshold rises when the error slicer sees the
input above it and falls otherwise, so it settles at the median of the
one-level. Tap k moves against sign(e(k)) times the estimated sign of its own
input, which is the majority of the decisions j - 1, j and j + 1 UI before
the sample. j is the UI nearest k section delays plus half a UI, using the
section group delays at 1 GHz, and is given below.

.. list-table::
   :header-rows: 1

   * - Delay code
     - Tap 1
     - Tap 2
     - Tap 3
     - Tap 4
   * - 0
     - 1
     - 2
     - 2
     - 3
   * - 1, 2
     - 1
     - 2
     - 3
     - 4
   * - 3
     - 2
     - 3
     - 4
     - 5
   * - 4, 5
     - 2
     - 3
     - 5
     - 6
   * - 6, 7
     - 2
     - 4
     - 5
     - 7

Taps and threshold carry 8 fractional bits. A coarse step is 8 LSB of the
fraction for each vote and a fine step 2 LSB. The gradients of a word are
registered together with the update controls of the same cycle, and the
accumulators add them one cycle later. A load drops the update of the word
taken with it.

The margin of a delay code is the highest threshold that every d(k) = 1
sample still exceeds (DR8). It is found by a six-step binary search from the
top bit down, 256 cycles a step. Each step re-locks for 96 cycles with the
adapted threshold, the detector votes and the threshold LMS on, then holds
the trial threshold for 160 cycles with the detector votes stopped, while
the integral path keeps turning the interpolator. A trial passes when no
d(k) = 1 sample falls below it. The first 8 cycles of each part carry
samples taken under the other threshold and are ignored.

6. PRBS7 checker
================

The checker predicts each bit as b(n - 6) xor b(n - 7) of the bits received.
A word counts as clean when every prediction holds and it is not all zeros,
because an all-zero word also satisfies the recurrence. After 16 clean words
in a row the generator is seeded from the last seven bits received and runs
free, and each bit that differs from it adds one to the error count. The
wrong bits of a word are counted by byte, the byte counts are summed in the
next cycle and added to the saturating count in the cycle after, so the
count lags the word by two cycles. Inverted data fails every prediction, so
it never locks.

7. Registers
============

The registers are 16 bits wide. Registers with two addresses hold the short
slot at the even address and the long slot at the odd one. Taps are two's
complement.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Fields
     - Reset
   * - 0x00
     - CONTROL
     - rw
     - [0] mode (1 = long fibre), [1] restart (write 1)
     - mode 1
   * - 0x01
     - STATUS
     - ro
     - [0] locked, [1] timeout, [2] busy, [3] short slot valid, [4] long slot
       valid, [11:8] sequencer state
     -
   * - 0x02
     - ERRORS
     - ro
     - [15:0] error count
     -
   * - 0x03
     - CODES
     - ro
     - [2:0] delay code, [8:3] threshold, [14:9] interpolator code
     -
   * - 0x04, 0x05
     - PRESET_A
     - rw
     - [5:0] tap 0, [10:8] acquisition delay code
     - 31, 3
   * - 0x06, 0x07
     - PRESET_B
     - rw
     - [5:0] tap 1, [13:8] tap 2
     - short -10, 0; long -20, 5
   * - 0x08, 0x09
     - PRESET_C
     - rw
     - [5:0] tap 3, [13:8] tap 4
     - 0, 0
   * - 0x0A, 0x0B
     - OFFSET
     - rw
     - [7:0] vote offset, 1/64 vote
     - 24
   * - 0x0C, 0x0D
     - STORED_A
     - ro
     - [15] valid, [10:8] delay code, [5:0] threshold
     - invalid
   * - 0x0E, 0x0F
     - STORED_B
     - ro
     - [5:0] tap 1, [13:8] tap 2
     -
   * - 0x10, 0x11
     - STORED_C
     - ro
     - [5:0] tap 3, [13:8] tap 4
     -

The sequencer state of STATUS reads 0 START, 1 ACQUIRE, 2 SETTLE, 3 ADAPT,
4 MARGIN, 5 SELECT, 6 FINAL, 7 RECALL, 8 CHECK, 9 LOCKED and 10 TIMEOUT.

8. Verification
===============

``benches/logic.py`` runs the cocotb cases of ``tests/logic`` in Icarus, with
the kit's own cell models (``sg13g2_stdcell.v`` under ``$PDK_ROOT``) read as
a library for ``u_word_clock``. The bench fails when that file is missing.
It builds the testbench once and runs its cases in eight Icarus runs, side
by side where the machine has an idle core (``viotap/sidebyside.py``) and
otherwise one after another, the cases dealt in turn in the order of ``tests/logic/logic_cases.py``,
each run in its own folder; every case fixes its own seeds, so a case gives
the same figures in any group. A group whose results file is missing or
unreadable fails the whole bench. With eight groups the bench printed every
figure equal to the CI run at commit c7e01ab, in 2.1 minutes of wall time
against 11.3 there, and with four in 4.6 minutes beside about ten other runs
(``signoff sim signoff/viotap.toml logic``, 23 December).
The testbench feeds each word of the bit-by-bit model (``viotap/model.py``,
nominal typical parameters) into ``rx_demux`` as two halves at 312.5 MHz, and
decodes the logic's codes back to the model every cycle. Like the CMOS
demultiplexer, it changes each half a clock-to-output delay after clk312
rises, drawn with a fixed seed from 0.156 to 0.396 ns, the range that the
demux_cmos bench measures over its four corners (doc/notes/demux_cmos.rst,
section 3). The logic's
clock is divided from the interpolator output, so a full turn of the
interpolator moves the word by one UI and drops no bit. The testbench
therefore carries each turn into the model's start phase. Every training run
stops at lock or 600 us after reset, and a run that never locks reports its
full length.

The cases and their results are listed below. They come from
``signoff sim signoff/viotap.toml logic --corner typ`` at commit 43349b2,
and all are model figures at the typical corner.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
     - Result
   * - reset_outputs_known
     - no X or Z on any output during and after reset, word clock stopped
       in reset and running after
     - 0 unknown bits
   * - long_fibre_plus_100ppm
     - lock within 500 us, chosen code among the model's best (fitted eye
       within 8 mV of the best), lock phase within 0.15 UI of the best-eye
       phase, no error in 512 words by the checker and by the testbench,
       one control line a move
     - 334.2 us, code 6, -0.007 UI
   * - long_fibre_minus_100ppm
     - as above at -100 ppm
     - 334.2 us, code 7, -0.035 UI
   * - short_fibre
     - as above without the code check, mode written to short after reset
       and read back, short slot stored and valid after lock
     - 334.2 us, code 0, -0.056 UI
   * - deep_channel_times_out
     - no lock in 600 us, TIMEOUT at 500 us
     - TIMEOUT at 500.0 us, no lock
   * - two_eyes_larger_first, two_eyes_larger_last
     - delay codes 3 and 5 show eyes 6 threshold steps apart, in both
       orders, and the larger is chosen
     - margins 14 and 8, the larger chosen in both
   * - reset_mid_run
     - chip reset 100 us into training stops the word clock, training
       restarts and locks
     - 334.2 us after release
   * - mode_change_recalls_slot
     - long trained, short trained after a mode change, long recalled with
       the stored codes and no search
     - relock in 20.2 us, -0.029 UI
   * - word_latency
     - from the clk312 edge that takes the earlier half to the word
       register
     - 4.8 ns
   * - half_words_at_tco_max
     - every half changes 0.396 ns after clk312 rises and is unknown again
       0.396 ns before the next rising edge; 255 random words reach the word
       register intact
     - 0 of 255 wrong
   * - cdr_loop_latency
     - words from a word of eight early votes to the first word sampled at
       the moved code, at most 6
     - 6 words

Codes 3 and 5 open about the same eye on the long fibre. In the two-eye cases
the threshold that the model's error slicer sees is raised by 6 steps at the
smaller of the two and by 12 steps at the other six codes. This lowers the
margin that the logic measures there (0 to 3 at the six hidden codes) and
leaves the data path alone.
