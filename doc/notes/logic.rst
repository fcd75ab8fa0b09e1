.. =============================================================================
.. logic.rst: training logic, failures met and their fixes
.. =============================================================================

1. Design
=========

The logic and its sequence are described in ``doc/logic.rst``. The loops were
first tried in a scratch Python copy of the RTL algorithms closed around the
model (``viotap/model.py``, typical, slow, fast and cold parameters, both
fibres, +-100 ppm, four start phases). The copy is not kept. Every figure
below that is not marked as from that copy comes from the cocotb bench
(``benches/logic.py``) on the RTL.

2. Failures met
===============

Tap LMS with one decision per tap
---------------------------------

The first tap LMS took the sign of tap k's input from the one decision
round(k x section delay / UI) before the sample, and a variant took the
decision k UI before. On the long fibre both closed the eye at delay codes 5
to 7 (taps at the rails, margin 0), and with the k-UI reference the CDR then
lost lock there. Each tap's pulse spreads over three to four UI after the
all-pass sections, and one decision is a poor sign of it. The reference is
now the majority of three decisions centred on the UI nearest k section
delays plus half a UI. In the scratch copy every code then kept an open eye
(margins 7 to 18 on the long fibre, 13 to 31 on the short) at all four
corners with offset 16, and at typical, slow and fast with offset 24.

Vote offset walked the frequency away
-------------------------------------

With a vote offset of 24 or more (0.375 of a vote) the CDR never acquired at
+100 ppm: the integral path rose to +0.95 code a cycle while the lock needs
-0.41, and all eight margins read 0. A constant offset on every vote is not
balanced while the loop slips, so the integral path integrates it. At -100 ppm
the drift passes through the right frequency, so only one sign of offset
failed. Acquisition now runs its first half with the offset off. The
frequency found at its end is kept and restored at each delay code and at
selection.

Bit errors after a sweep through closed codes
---------------------------------------------

In the same copy, before the restore, one run selected a good code and still
made 1,619 errors in 19,200 bits at the end. The codes with closed eyes had
left the integral path far from 100 ppm, and the final LMS ran while the
phase slipped. The frequency restore of the previous item fixed it.

Lock phase
----------

The plain detector (offset 0) locked 0.125 UI early of the best-eye phase at
+100 ppm and 0.05 UI early at -100 ppm in the scratch copy. An offset of 24
moves these to -0.07 and 0.00 UI. 24 is the default of both slots, and the
RTL locks 0.03 to 0.05 UI early on the bench.

Simulation speed
----------------

The first RTL simulated at 0.62 ms a word in Icarus, so a 600 us run took a
minute. The checker's bit loops and the gradient loops of the LMS were the
cost. The recurrence is now built six bits at a time, the bit counts are
SWAR sums, and the LMS gathers its samples with shifts and masks, which
gives 0.16 ms a word. The results were the same to the cycle.

Interpolator turns in the model
-------------------------------

The model takes an interpolator code of 0 to 63, so a code that wraps from
63 to 0 moves its sampling instant back by a UI and repeats a bit, while in
the lane the dividers run from the interpolator output and no bit is lost.
At 100 ppm that is one slip every 156 words. The testbench counts each turn
and moves the model's start phase by one UI.

Delay code on a mode change
---------------------------

The mode-change case first failed because it saw the short slot's delay
code on the first busy cycle after the mode write. That cycle is START, in
which the stored code is loaded. The case now requires that the delay code
moves at most once, to the stored code, before lock.

Mode write lost in reset
------------------------

The short-fibre case first wrote the mode register on the first word clock
after the pin was released. The synchroniser still held the logic in reset
for that edge, so the write was lost, and the case trained the long slot's
presets on the short fibre and passed. The case now waits four word clocks
before the write, and reads the mode and the short slot's stored codes back
after lock.

Timing at the slow corner
-------------------------

After the clock tree, the flow's slow library with a 5% derate gave -3.82 ns
of setup slack (design review R4.1). The repair was measured with a scratch
synthesis-only run that is not kept: yosys (read_slang, synth, dfflibmap and
abc with the kit's slow library ``sg13g2_stdcell_slow_1p08V_125C`` and a
6.4 ns target), then OpenSTA with the same library, clk312 at 3.2 ns, the
word clock generated on ``u_word_clock/X`` by division by two, ideal clocks
and ``set_timing_derate -early 0.95 -late 1.05``. Plain synthesis leaves
nets of up to 561 loads unbuffered (the logic reset, the mode register), so
the same netlist was also read into OpenROAD, given a quick global
placement and ``repair_design``, and its buffered netlist timed again with
ideal wires. A third figure keeps the placed wires, with no timing repair.
The worst setup slack of each capturing clock is given below (synthesis,
not a flow result).

.. list-table::
   :header-rows: 1

   * - Netlist
     - Group
     - Before (d4ce07c)
     - After
   * - synthesised, buffered
     - word clock
     - -5.249 ns
     - +1.145 ns
   * - synthesised, buffered
     - clk312
     - +1.567 ns
     - +2.693 ns
   * - synthesised, buffered
     - recovery
     - +4.505 ns
     - +2.717 ns
   * - synthesised, unbuffered
     - word clock
     - -7.311 ns
     - +0.544 ns
   * - placed, no timing repair
     - word clock
     - -8.442 ns
     - -0.578 ns

After the repair the word-clock group's worst path in the buffered netlist
is the transfer from the falling-edge bank of the later half to the word
register, half a clk312 cycle with no logic (+1.145 ns). That path is set
by the falling-edge capture of R4.2 and cannot reach +1.5 ns. Every other
path of the buffered netlist has at least +1.69 ns (the phase accumulator),
with the LMS accumulators next at +1.84 ns. Before the repair the worst
paths were the vote sum (-5.25 ns), the checker's count (-2.95 ns), the LMS
accumulators (-1.84 ns) and the drive after the phase sum (-1.16 ns).

The unbuffered figures are set by fanout (the regs module's kept codes at
+0.544 ns behind a register of 124 loads and an enable of 40), and the
placed ones by wires on a 400 um square core at 50% utilisation: the
sequencer's code loads at -0.578 ns (state decode, busy and the watchdog
compare into the load enables), the phase accumulator at -0.481 ns and the
sequencer's best codes at -0.347 ns. Neither had timing repair, which the
flow adds.

ABC folded both the default adders and a parallel-prefix adder written as
a function back into ripple carries under the 6.4 ns target. With the
function, the phase accumulator was still the placed netlist's worst path
at -3.07 ns, and -0.99 ns once its prefix levels were kept as nets. The
three loop-filter adders are therefore written as prefix levels on kept
nets. Netlists that differ only in an unrelated module moved the
accumulator's buffered slack by up to 0.3 ns, so its +1.69 ns has little
margin over the +1.5 ns aimed at.

Sampling edge in a zero-delay simulation
----------------------------------------

With din and ein changing TCO_MAX after the rising edge and held until the
next change, a copy of the old ``rx_demux`` (rising-edge capture, scratch
copy, not kept) still took every word correctly: in a simulation without
clock delays the rising edge sees the half written 2.6 ns before it. The
case ``half_words_at_tco_max`` therefore makes the bus unknown again TCO_MAX
before the next rising edge, where skew between the logic's clock tree and
the demultiplexer would put it. On the old ``rx_demux`` that case took 255
of 255 words wrong, and on the new one none.

3. Checked against a planted fault
==================================

A copy of ``rtl/sslms.sv`` with the sign of the tap update flipped (a scratch
copy in the run folder, not kept) was run through the long-fibre, short-fibre
and deep cases. Both fibres failed with no lock (training reported as the
600 us run length), and the deep case still reported TIMEOUT.

After the pipelining the LMS-sign fault (``tests/faults/lms_sign.patch``)
was applied with ``patch -p1`` to a scratch copy of the worktree holding the
code of commit 43349b2, and the whole bench was run there
(``benches/logic.py``, 370 CPU s). It reported 7 failures of 12 cases: every
training case ended without lock at the 600 us run length, while the reset,
deep-channel, word-latency, clock-to-output and loop-latency cases passed.

4. Results of the last run
==========================

``signoff sim signoff/viotap.toml logic --corner typ`` at commit 43349b2
(268 CPU s) met all four rows: 0 failures in 12 cases, 0 unknown output
bits after reset and the time-out reported. The figures are model figures
at the typical corner, and are compared below with the bench at d4ce07c
(``benches/logic.py``, 10 cases on the testbench of that commit, 189 CPU s).
The loop latency at d4ce07c was counted by running that commit's RTL in the
new testbench (a scratch copy, not kept).

.. list-table::
   :header-rows: 1

   * - Figure
     - d4ce07c
     - 43349b2
   * - training, long fibre +100 ppm
     - 334.2 us
     - 334.2 us
   * - training, long fibre -100 ppm
     - 334.2 us
     - 334.2 us
   * - training, short fibre
     - 334.2 us
     - 334.2 us
   * - training after a mid-run reset
     - 334.2 us
     - 334.2 us
   * - relock on a mode change
     - 20.15 us
     - 20.15 us
   * - lock phase from the best eye, long +100 / -100 ppm, short
     - -0.044, -0.035, -0.050 UI
     - -0.007, -0.035, -0.056 UI
   * - RTL word latency
     - 3.2 ns, from the rising edge
     - 4.8 ns, from the falling edge
   * - loop latency (testbench words)
     - 4
     - 6

The training time is set by the sequencer's fixed budget of cycles, so the
longer loop does not change it. The word latency now starts at the falling
edge that takes the earlier half, where the CMOS demultiplexer's own latency
ends, so the 1.6 ns from that edge to the next rising edge, which the old
figure left out, is counted.
