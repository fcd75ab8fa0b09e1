.. =============================================================================
.. lane.rst: failures met closing the lane
.. =============================================================================

1. Lane start from the transient operating point
================================================

The transistor lane runs from ngspice's transient operating point. The deck
carries ``.option method=gear``, and its control section gives
``optran 0 0 0 0.2n 300n 0`` before the analysis: no gmin or source
stepping, but a 300 ns transient of the same deck from 0 V at 0.2 ns steps,
whose end, every internal device node included, is kept as the operating
point. The transient that follows starts from that point without
uic. The operating point sees the sources at their t = 0 values, so the bench
holds the chip reset high until 2 ns and both 10 GHz clocks rest at one phase
until 1 ns, and the source holds zero EMF until the pattern starts at 5 ns.
The kit's npn13G2 card is used as it is, with self-heating on.

The operating point comes from one continuous transient of the same deck,
with every internal device node in its state, while the clocks are still and
the reset is held. The starts that failed (section 2) all began from a joined
or partial state, or switched the clocks during the power-up. The same start
with the default trapezoidal method lost its operating point at the fast
corner, so Gear integration is used.

Whether the npn13G2 card lets such a transient through depends on its exact
step sequence. The op bench met this: the same start failed for the lane's
operating point at typ at -10 C and at 100 C, so that bench takes its own
start (doc/notes/op.rst). The step settings of benches/lane.py are part of
the start, and a change to them needs a new run at all four corners.

The lane met it too once the first demultiplexer moved to the divider's
slave output: at slow the 0.2 ns start stopped at its first time point, with
the temperature limiting function receiving NaN in an npn13G2 (``signoff sim``
at commit 3516c87's parent). benches/lane.py now runs the lane again at 0.1 ns
and then 0.15 ns steps when its start stops that way (``simulate_started()``),
and prints the step that ran; in the CI run at commit 169bcc0 every corner ran
at 0.2 ns.

The transient operating point keeps whatever its 300 ns reached, so
benches/lane.py checks that it has settled. It fails when vcasc or any of the
40 bias outputs moves more than 1 mV over the first nanosecond of either
transient, before the clocks start. It also fails when a transient stops short
of its last bit, when the pad differential at t = 0 is more than 1 mV, and
when the 1.25 GHz clock does not toggle after the reset is released.

The table below gives the first run of this start under ``signoff sim`` at
the typical corner (commit c460974), on the long fibre with the codes of the
lane's earlier least-squares fit (section 3).

.. list-table::
   :header-rows: 1

   * - Step
     - Result
     - Wall time
   * - twelve .ac runs of the equaliser, isothermal
     - delay code 7, taps (31, -30, 20, -11, 4), threshold code 22, fitted
       eye 123 mVppd
     - 9.5 min
   * - clock run, interpolator at code 0 then 16
     - 1.48 ps a code, code 15 chosen; largest bias drift 0.012 mV (irefs0)
     - 2.5 min
   * - lane transient, 190 bits of PRBS7, 24.4 ns
     - 0 errors in 168 bits in the designed bit order (42 to 62 in every
       other order), eye 123 mVppd and 0.875 UI at the slicer input,
       258 mW (25.8 pJ/bit) for the lane; largest bias drift 0.012 mV
     - 10.7 min

The same start was then run at the other three corners under
``signoff sim`` (commit c460974), each with its own fitted codes. The table
below gives those runs. Every figure is schematic, with the tap summer not yet
drawn.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes (delay, taps, threshold, interpolator)
     - Errors, bits
     - Eye at the slicer input
     - Lane power
     - Bias drift
     - Wall time
   * - typ
     - 7, (31, -30, 20, -11, 4), 22, 15
     - 0 in 168
     - 123 mVppd, 0.875 UI
     - 258 mW
     - 0.012 mV
     - 23 min
   * - slow
     - 5, (31, -31, 23, -14, 6), 19, 28
     - 0 in 168
     - 95.5 mVppd, 0.891 UI
     - 230 mW
     - 0.087 mV
     - 23 min
   * - fast
     - 7, (31, -31, 16, -6, 1), 21, 10
     - 0 in 168
     - 122 mVppd, 0.906 UI
     - 290 mW
     - 0.003 mV
     - 17 min
   * - cold
     - 5, (31, -31, 20, -10, 3), 25, 14
     - 0 in 168
     - 144 mVppd, 0.844 UI
     - 229 mW
     - 0.006 mV
     - 22 min

At every corner each of the seven other bit orders gives 38 or more errors,
so the tree delivers the designed order. Two or three of these runs shared the
machine at a time with other work, so the wall times are only a guide.

2. Earlier starts that failed
=============================

Before this start the lane never ran. The attempts below were run on copies
of the lane as it stood before this start, and are kept because each found a
cause.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Whole-lane DC operating point, self-heating on or off
     - gmin and source stepping fail; the transient op at its default settings
       had not finished after 15 minutes
   * - The lane in three parts (equaliser, clock path, slicers), each solved
       with the bias block, joined as .ic for a uic start
     - the parts converge only at some corners, and the first transient from
       the joined point stops at its initial time point in a slicer's
       npn13G2; nodes inside the devices are not in the joined state
   * - Power-up from 0 V with uic, supplies ramped, clocks still, reset held
     - passes the power-up in some runs, then collapses with "timestep too
       small" at the first clock edges or the first latch decisions, in the
       window or a demultiplexer latch, with "The temperature limiting
       function received NaN" in the log
   * - The same start as above with the default trapezoidal method
     - worked at typ, slow and cold, but its operating point failed at fast in
       the window and in the bias block's shunt device

The collapses of the uic starts come from the card's quasi-saturation terms
at the first current ramp, most likely a NaN in a Newton iterate. The start of
section 1 never takes such an iterate from a joined or partial state.

3. Codes from the logic
=======================

The lane takes its codes from the logic trained on the model at its own
corner. benches/lane.py first fits the model to block runs made in the same
bench (``viotap.fit.fit_blocks``: the equaliser's .ac per delay code and tap
into the real slicer load, the slicer run and the interpolator's stepped
transient, doc/notes/fit.rst), then trains the RTL on the fitted model in
Icarus with no frequency offset (``benches/training.py``, the cocotb case
``train`` of tests/logic/bench_cases.py), and runs the transistor lane at the
delay code, taps and threshold that the logic holds after lock and at the
interpolator code that it holds most often over the 512 words after lock.
Nothing is taken from another bench.

On the long fibre the bench also trains the RTL on the same fitted model at
100 ppm, over the long and the short fibre, each in an Icarus run of its own
from reset beside the 0 ppm run where a core is idle, and estimates the
timing margin at the long run's codes from the model's statistical eye with
the .noise figure and 1 ps rms jitter. It prints ``train_long_us``,
``train_short_us`` and ``margin_ui``, which the rows train_long, train_short
and timing_margin read at every corner (doc/notes/model.rst, section 5.4).
The model bench of each corner made the same fit again before; it now runs
at typ alone.

The lane's earlier codes came from a least-squares fit of its own twelve .ac
runs, with the TIA loaded by 30 fF a side instead of the slicers, and the
interpolator code from a whole-lane clock run read 1 to 2 ns after the clocks
started. Both are gone. The error threshold was set from a 4 mV LSB, while the
slicer run measures 1.79 mV a code at typ, so the threshold code 22 it chose
gave about 40 mV instead of the fitted cursor; the logic now trains the
threshold on the fitted LSB.

The model's eye at the trained codes is compared with the lane's:
``model_error_pct`` is the magnitude of the difference of the eye heights as a
share of the lane's, and the model's sampling instant (its fitted clock-path
delay and interpolator phase after the bench clock's edge) must lie within
0.1 UI of the lane's best phase, the phase of its largest inner eye height,
or the bench fails. That is the point the model's own eye phase marks.

The first form of this check took the middle of the lane's open span as the
eye centre, and failed at fast (-0.103 UI) and on the short fibre at typ
(-0.104 UI) in ``signoff sim`` runs at commit c989858. The lane's eye is
lopsided: its inner height peaks 0.07 to 0.10 UI before the middle of its
width at typ and fast, and the logic, trained for height, samples near the
peak. Against the best phase the same runs give -0.041 UI (fast), +0.015 (typ),
+0.009 (slow), +0.012 (cold) and -0.002 (short fibre, typ), and the model's
sampling instant lies within 0.005 UI of the lane's own (its slicer clock's
rising crossings plus the fitted sampling instant) at every corner. The bench
prints all three as ``model_phase_error_ui``, ``model_centre_error_ui`` and
``model_clock_error_ui``.

4. Transient time step
======================

A 1 ps limit on the time step made the lane run at about 4 ps of simulated
time a second. The limit is now 4 ps, a tenth of an edge. The lane holds
1723 devices, 475 of them in the five tap DACs and 317 in the interpolator,
on the schematic tap summer. The extracted tap summer adds its wiring
capacitors and draws each finger of its current sources as its own device.

The first ``.ci/run`` with the extracted tap summer (commit 2d752a4, stopped
once the result was known) ran the lane at typ, slow and cold with no error,
but at fast the transient stopped at 14.58 ns on a time step too small in
the window's XQWB2, after a start that had completed. This is the npn13G2
card's collapse of the kit notes, section 5, which depends on the exact step
sequence; the same corner had passed on the schematic tap summer with the
pattern 1.5 ns later. ``simulate_started()`` now reruns a transient that
collapses after its start, from the same start, at 3/4 and then 5/8 of its
largest step (3 ps and 2.5 ps for the lane), and the lane prints the step
that ran (``max_step_ps``). A smaller largest step only tightens the
integration, so a rerun moves no figure beyond the run-to-run change of the
step sequence. The fit's transient decks take the same reruns.

In the CI runs at e74e2ce and b4fd111 the lane ran at its first largest step
(``max_step_ps = 4``) at all four corners. At b4fd111 the fast corner took
the longest wall time, 26.6 minutes with 1510 CPU s against 1241 to 1390 s at
the other corners, without a rerun. A run at fast at the same codes on the
working tree of 22 Dec (``--codes``, with the window devices' bias saved)
gave the CI's figures again at 4 ps, and so did runs at slow and cold (0
errors, 97.64 mVppd and 0.906 UI at slow, 145.03 mVppd and 0.844 UI at
cold). Whether a change of the deck meets the
collapse cannot be told from its levels: a window with its lower levels
0.15 V further down stopped at the clock start in XQWB2 at fast
(doc/notes/window.rst, section 4).

5. First demultiplexer and the error lane
=========================================

With the codes from the logic the lane measures the slicer's clock-to-output
into the first demux12 (xdm1) and the instant of xdm1's clock edge, both after
the slicer clock's rising edge. On the first divider's master output xdm1
sampled the slicer output 1.7 ps after it changed at typ (slicer 26.3 ps,
divider 28.0 ps), so it took the bit the slicer had just decided, by a margin
smaller than the spread of either delay over the corners.

On the divider's slave output (which moves half a UI after the master) the
lane ran with 0 errors and 47.9 ps of setup and 52.1 ps of hold at typ, but
the cmltree bench then put the error sample on o0 instead of o1: the tree
took the bit after the one its order and the error window assume. On the
slave output inverted, xdm1's edges fall at the same instants and take the
bit before, the window is on o1 (cmltree bench at typ: 0 errors in 168 bits,
window on lane 1, 20 windows in 20 frames) and the margins stay near half a
UI.

lane_long now prints the setup and hold of xdm1's edge in the slicer output's
bit, and fails when any of the seven other bit orders gives fewer errors than
the designed one.

It also reads the error slicer's output with the data words. The error slicer
decides 1 only on a data 1, so the lane whose bits are never 0 under its 1s
is the one it samples. One strobe in eight gives about 21 error decisions in
a run, too few to tell that lane from chance, so the bench prints the count
of 1s and, where it can decide, the lane, without failing on them. In the CI
run at commit 169bcc0 it decided 1 in 5 of 21 strobes at slow (threshold
code 34, on strobed samples from 78 mV up) and 3 at cold, but in none at typ
and fast (code 47), where it decided 0 on strobed samples of 98.1, 92.1 and
90.5 mV at typ. Strobed at every clock on a slow ramp, the errslicer bench at
code 47 and typ puts its threshold at 85.2 mV with 11.1 mV of hysteresis. The
error preamp's DC gain of about 0.84 likely leaves the master latch carrying
the previous UI's swing into the decision. This is an open item
(signoff/pending, errslicer-lane-decisions).

The lane now judges every error decision against its own strobed input. The
strobes are the rising crossings of the error slicer's gated clock through
the middle of its swing that go on to 80% of the swing for 0.3 UI, which
leaves out the disabled gate's bumps of about 40%. The sample of a strobe is
the slicer input at the clock pins' last rising edge before it plus the error
slicer's sampling instant from the fit's slicer run. The threshold is the
model's threshold in service (doc/notes/model.rst, section 1.5): the fit's
error offset plus the code times its LSB, plus ``error_shift``, plus
``error_history`` times the history h at the strobe, plus ``error_step``
times the step d, the strobe's sample less the slicer input one UI before it.
The bench forms h from its own slicer input at every UI from the start of the
record, as the low-pass of the preamp's current split
tanh((y - rest threshold) / linear), with the linear range from the fit. The
decision is the error stream's first read (at the falling edge of c125) one
UI or more after the strobe and before one UI after the next strobe. A strobe
whose sample lies less than one LSB from the threshold is near and not
judged, and a decision of 1 agrees with a sample above it. The bench prints
each strobe and the counts ``errslicer_inlane_agree``,
``errslicer_inlane_disagree`` and ``errslicer_inlane_near``. A run at given
codes (``--codes``) runs the fit's slicer and ladder decks for these. A
compare that cannot run (no strobe, a decision missing) leaves the three
figures out.

These strobes are few: about 18 a run, of which only 4 to 8 fall on ones,
because the zeros sit about 160 mV below the threshold and agree whatever it
is. The project row errslicer_lane_disagree therefore reads the replay of
section 8, which judges about eight times as many strobes.

The table below gives the compare against the threshold at rest on the
working tree of 22 Dec, at the CI run's trained codes of each corner
(``--codes``), on the error slicer of commit c814481, before its repair.
doc/notes/slicer.rst, section 8, gives the compare against the threshold in
service.

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold (code, mV, LSB)
     - Agree
     - Disagree
     - Near
     - Disagreeing samples
   * - slow
     - 34, 68.50 mV, 1.995 mV
     - 14
     - 2
     - 2
     - +5.03 and +8.60 mV decided 0
   * - fast
     - 46, 77.09 mV, 1.661 mV
     - 14
     - 1
     - 3
     - +4.02 mV decided 0
   * - cold
     - 56, 104.25 mV, 1.850 mV
     - 16
     - 1
     - 1
     - +9.13 mV decided 0

Every disagreement is a 0 decided on a sample a few mV above the threshold,
the error slicer's fault of the third design review (R5.3), so the row fails
until that slicer is repaired. At typ the compare was not run.

6. Forward Vbc through the transient
====================================

The op bench reads forward Vbc at the lane's rest point. The lane also saves
the intrinsic Vbc (``@q...[vbc]``, as the op bench reads it) of the devices
that set that figure or sit next to it: the interpolator's XQIPN, XQ2 of both
clock buffers, and the window's XQWB2 and XQWK. It prints the largest value of
each over the whole transient with its time, as a table and not a figure.

The table below gives the largest value and its time in the runs of
section 5 (working tree of 22 Dec, CI codes of each corner).

.. list-table::
   :header-rows: 1

   * - Device
     - slow
     - fast
     - cold
   * - xlane.xpi.xqipn
     - 0.112 V, 20.19 ns
     - 0.254 V, 0.95 ns
     - 0.177 V, 0.97 ns
   * - xlane.xckd.xq2
     - 0.335 V, 20.97 ns
     - 0.417 V, 1.04 ns
     - 0.414 V, 1.04 ns
   * - xlane.xckv.xq2
     - 0.339 V, 18.17 ns
     - 0.417 V, 1.04 ns
     - 0.414 V, 1.04 ns
   * - xlane.xtree.xwin.xqwb2
     - 0.106 V, 9.91 ns
     - 0.088 V, 18.64 ns
     - 0.095 V, 2.69 ns
   * - xlane.xtree.xwin.xqwk
     - 0.294 V, 5.92 ns
     - 0.274 V, 2.13 ns
     - 0.288 V, 2.70 ns

At fast and cold the clock buffers peak at the first clock edge after the
clocks start at 1 ns, and XQIPN before them, with the clocks still. In the
running lane XQIPN stays well below the 0.47 to 0.50 V that the op bench
reads at its rest point, while both clock buffers stay above 0.3 V.

7. Sampling phase of the earlier lane
=====================================

The first behavioural lane placed the slicer clock 0.32 UI from the eye
centre, with 0 errors because the behavioural eye was wide. The target phase
had half a UI added twice, once in the pulse response's time origin and once
in the interpolator target. The target is now the fitted sampling instant
from the 50% point of the first bit.

The interpolator code comes from one clock run of the whole lane, in which
the code pins step from code 0 to code 16 at 3 ns. The mean phase of the
slicer clock's rising edges (a circular mean, so that edges either side of a
UI boundary average properly) is read at each code, and the code for the
target phase is interpolated between them. At typ the slicer clock lands
0.41 UI after the fitted first-bit boundary, against an eye centre at
0.47 UI.

8. Error slicer replay at eight strobe phases
=============================================

After its transient the lane bench replays the recorded slicer input into
eight copies of the error slicer, one for each strobe phase of the 8-UI
frame, and judges every strobe of every copy against the model's threshold
in service. The deck is written and read by benches/replay.py, and the bench
runs it beside the CMOS demultiplexer run where a core is idle
(viotap/sidebyside.py). The replay also runs alone on a finished lane run
folder:

.. code-block:: text

   python3 benches/replay.py runs/lane_typ

8.1 Deck
--------

The deck holds the parts below, all on one bias block instance, and starts
from the transient operating point of the fit's decks.

.. list-table::
   :header-rows: 1

   * - Part
     - Content
   * - Input
     - the lane's slicer input (``slicer``, differential) as the straight
       lines of a PWL in a B source, behind 50 ohm a side around the
       slicers' common mode (vcc - 1.1 V), from t = 0 to the end of the lane
       record
   * - Clock
     - ideal 10 GHz, 250 mV a side, 41.7 ps edges behind 50 ohm, at the
       circular mean phase of the lane's slicer clock after 6.5 ns, from the
       lane's first slicer clock edge
   * - Copies
     - eight errslicer instances (iref13 + 2k), each with its own thrdac
       (iref14 + 2k) at the lane's threshold code and 20 fF on each output
   * - Windows
     - copy k has its own window source, open from 10 ps after clock edge
       j - 1 to 10 ps after edge j for every UI j = 8m + k, as in the fit's
       ladder deck
   * - Analysis
     - one thread, largest step 2 ps, ``rusage time`` for the CPU figure

The clock sources lead the lane's edges by 5.4 ps, the delay of their 50 ohm
into the eight copies' clock pins at typ. The pins then cross within 1.1 ps
of the lane's edges at the first edges and within 0.03 ps after them. The
bench fails when they miss by more than 2 ps, and when the lane's own clock
strays more than 3 ps from its mean phase after 6.5 ns (0.7 ps at typ).

Every corner of a PWL is a breakpoint. With every point of the lane record
(1.6 ps apart at the median) the replay took 754 CPU s at typ, so the PWL
keeps only the points that a straight line between their kept neighbours
misses by more than 0.05 mV (4,418 of 11,893 at typ). That replay took 410
CPU s and gave the same decision at every strobe, with samples within
0.13 mV. Both runs were made before the clock lead was added.

The thinned points were still 6,100 breakpoints with the clocks and windows,
and the replay in the lane bench then took 757 to 888 CPU s at the four
corners (section 8.4). The input is now a B source whose value is
``pwl(time, ...)`` over the same points, which sets no breakpoint, and the
largest step is 2 ps. On the typ record of section 8.4, run alone from its
lane folder (``python3 benches/replay.py``, both decks side by side on the
same machine), the PWL source under 4 ps took 929 CPU s and 28,269 time
points, the B source under 2 ps 467 s and 14,868 points, with the same
verdict and decision at all 146 strobes and every margin within 0.18 mV
(0.095 mV rms). Under 4 ps the B source took 404 s, but moved margins by up
to 0.81 mV and two near strobes' decisions, and was not taken. With the
clocks and windows also as B sources the replay took 266 s and its copy 0
strobed off its own UIs at 21.19 ns; that was not pursued.

8.2 Judgement
-------------

Each strobe is read from the replay's own record. The strobe is the rising
crossing of the copy's gated clock (``xerrk.gfp - xerrk.gfn``) found as in
the lane (section 5), and it must follow one of that copy's planned clock
edges by less than half a UI. Every planned edge after 6.5 ns must be
strobed once. The decision is the copy's output 4 UI after the edge, and an
output within 50 mV of zero there fails the bench. The sample is the input
at the copy's pins at the clock edge plus the fit's error sampling instant,
d is the sample less the input one UI earlier, and h is formed from the
replay's input as section 5 describes. The compare is the lane's
(``errslicer_compare``): a sample within one LSB of the threshold in service
is near and not judged.

A strobe on a one is a judged strobe (agree or disagree) whose sample lies
above the data slicer's fitted offset, where the data slicer decides 1. The
bench prints the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``errslicer_lane_agree``, ``errslicer_lane_disagree``,
       ``errslicer_lane_near``
     - the replay's strobes after 6.5 ns, over all eight copies
   * - ``errslicer_judged_ones``
     - judged strobes on ones; the bench fails below 30
   * - ``errslicer_replay_cpu_s``
     - CPU seconds of the replay's analysis, from ngspice's ``rusage``
   * - ``errslicer_replay_lane_compared``, ``errslicer_replay_lane_differ``
     - the lane's own decisions, and those of them that the copy strobing
       the same UI decided otherwise

A replay that cannot run or be read (a failed run, a short or garbled
record, a clock or strobe off its plan, an undecided copy, no strobe to
judge) fails the bench after it has printed its other figures. The
behavioural lane (``--behav``) has no slicer fit and runs no replay.

8.3 Results at typ
------------------

The replay ran alone (``python3 benches/replay.py runs/lane_typ``, typ,
working tree of commit 6ceed70) on the lane record of
``python3 benches/lane.py --fibre long --corner typ --codes
7,31,-31,21,-15,6,45,13 --rundir runs/lane_typ`` at commit 7b5e629, with the
schematic tap summer. The table below gives its counts for each copy.

.. list-table::
   :header-rows: 1

   * - Copy (UIs 8m + k)
     - Strobes
     - On ones
     - Agree
     - Near
     - Disagree
   * - 0
     - 19
     - 9
     - 18
     - 1
     - 0
   * - 1
     - 18
     - 9
     - 17
     - 1
     - 0
   * - 2
     - 18
     - 10
     - 18
     - 0
     - 0
   * - 3
     - 18
     - 5
     - 18
     - 0
     - 0
   * - 4
     - 18
     - 8
     - 18
     - 0
     - 0
   * - 5
     - 18
     - 10
     - 17
     - 1
     - 0
   * - 6
     - 18
     - 8
     - 18
     - 0
     - 0
   * - 7
     - 19
     - 6
     - 14
     - 5
     - 0
   * - all
     - 146
     - 65
     - 138
     - 8
     - 0

Every near strobe lay within 1.79 mV (one LSB) of the threshold in service,
from -1.79 to +1.48 mV. The replay's analysis took 354 CPU s
(``errslicer_replay_cpu_s``), against 750 CPU s for the whole lane bench at
given codes at commit 7b5e629 (the fit's slicer and ladder runs and the lane
transient). On the same record the lane's own compare, with h from the
preamp's split, gave 14 strobes agreeing, 4 near and none disagreeing.

The whole bench on the working tree of commit 6ceed70, at the same codes
(``python3 benches/lane.py --fibre long --corner typ --codes
7,31,-31,21,-15,6,45,13 --rundir runs/lane_typ_bench``) wrote the same lane
record, byte for byte, and printed the same replay figures, with
``errslicer_replay_lane_compared`` 18 and ``errslicer_replay_lane_differ``
3. Its replay took 396 CPU s, the bench 1,202 CPU s (``cpu_s``) and 20.1
minutes of wall time, with the replay after the lane transient because a run
at given codes has no CMOS run beside it. The machine was shared with other
work, so the CPU of one deck varied by about 10% between runs.

The replay's input at the copies' pins differs from the lane's slicer
input by up to 4.4 mV at the sampling instants (2.4 mV rms), because the
50 ohm sources and the eight copies' input capacitance filter the PWL. The
judge therefore reads the samples at the copies' pins. Copy 7 strobes the
lane's own UIs. It decided 3 of the lane's 18 strobes otherwise (11.37,
12.17 and 18.57 ns), each where its own sample lay 2.5 to 4.7 mV below the
lane's, and each agrees with or is near the threshold in service at its own
sample. The threshold in service at the lane's strobes and at copy 7's
differed by 0.25 mV at most, and h by 0.03.

The replay was run at typ only. No lane record was made at slow, fast or
cold for it.

8.4 Results at four corners
---------------------------

``signoff sim signoff/viotap.toml lane_long --corner X`` at commit d12f1b3
(tap summer extracted, replay input still a PWL source) replayed 146
strobes at every corner, of which 62 to 70 were judged on ones, and no
strobe disagreed at typ, slow and fast. At cold 2 replay
strobes and 1 of the lane's own disagreed, all after a large rising step
into the strobed UI; doc/notes/slicer.rst, section 8.4, gives them, their
cause and the attempt made, and the row stays open at cold
(signoff/pending). Copy 7 decided 3, 2, 0 and 2 of the lane's own 18
strobes otherwise at typ, slow, fast and cold
(``errslicer_replay_lane_differ``). The whole bench took 2,849 to 3,476
CPU s a corner (``cpu_s``), the four corners side by side with nothing else
on the machine.

8.5 A compare that stopped every lane run
-----------------------------------------

Commit 88c3ccd moved the lane's own strobe compare into
``compare_strobes()``, shared with the replay, and in ``main()`` it bound
that compare's result to ``compared``, the name that already held the bit
compare of the eight outputs. Every lane run then ended in ``KeyError:
'errors'`` after its replay, where the eye figures read the bit compare,
so every lane row gave no value and signoff ended SIGNOFF ERROR. The change
had been checked with the tests and by judging a recorded replay again,
neither of which runs ``main()``, and the CI run on a clean clone that would
have shown it was not made before it was submitted. The CI run of 24
December at 470edd2 stopped the same way.

The fix (24f7a6e) judges the lane's own strobes in ``lane_strobes()``,
which returns the strobes, decisions, counts, summary fields and table that
``main()`` takes, so that its names stay inside it; a test judges a
synthetic record with it, and decisions of the other sign all disagree.
``main()`` was then run on the finished cold lane_long and typ lane_short
folders of that CI run, each ngspice run replaced by the output files of
the same run (a scratch wrapper), and printed the same figures as the CI
run at 938f7f8, but for the tap summer's view line, which reads the
environment that signoff sets. The lane_long trainings and fitted
parameters of the CI run at 470edd2 were byte for byte those of the run at
938f7f8 at every corner.
