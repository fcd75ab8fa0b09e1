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

3. Checked against a planted fault
==================================

A copy of ``rtl/sslms.sv`` with the sign of the tap update flipped (a scratch
copy in the run folder, not kept) was run through the long-fibre, short-fibre
and deep cases. Both fibres failed with no lock (training reported as the
600 us run length), and the deep case still reported TIMEOUT.
