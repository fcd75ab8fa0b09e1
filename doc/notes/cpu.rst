.. =============================================================================
.. cpu.rst: CPU time of the sign-off run
.. =============================================================================

1. Budget
=========

CI runs ``signoff run`` on every configuration once per landing. The whole
run must take at most 45 minutes of wall time on 8 cores and 250 CPU minutes
by the tally, four lane corners and the fault reruns included (design review
DR13, as restated in the third review), and every bench's longest run must
stay within half of its time-out, so that a loaded machine cannot stretch it
past the limit. Every ngspice run is single-threaded, so a run's CPU time and
its wall time on an idle core are the same.

2. Method
=========

``make signoff`` prints the shell's and its children's CPU times (``times``)
after the run, which is the total. ``scripts/cpu_tally.py`` splits it by bench
and corner from the run's build folder: a command bench that prints
``cpu_s`` (lane_long, lane_short, model, flow) is counted at that figure, which
holds its own CPU and every simulator it ran; every other run is counted at
the span between the first and the last file written in its folder, which is
its wall time and an upper bound on its CPU time when runs share the machine.
A second table gives each bench's longest run, spec and fault runs
together, against the bench's ``minutes`` (30 where the configuration gives
none), and marks a bench whose longest run took more than half of it.

3. Tally of the CI run
======================

The table below is the tally that ``.ci/run`` printed for its run on a clean
clone with an empty HOME at commit 6c22ccc (8 cores, 43.9 minutes of wall
time). The shell's children used 291.3 CPU minutes of user time and 2.1 of
system time, which the tally's total of 293.1 minutes matches. The drawn tap
summer's configuration took 0.7 minutes more (DRC, LVS, three gain runs and
its layout fault).

.. list-table::
   :header-rows: 1

   * - Run
     - Bench
     - Runs
     - Minutes
     - Counted as
   * - spec
     - lane_long
     - 4 corners
     - 93.9
     - CPU
   * - spec
     - lane_short
     - 1 (typ)
     - 19.0
     - CPU
   * - spec
     - model
     - 4 corners
     - 31.3
     - CPU
   * - spec
     - op
     - 4 corners at 2 temperatures
     - 29.3
     - wall
   * - spec
     - demux_cmos
     - 4 corners, 4 divider states each
     - 22.4
     - wall
   * - spec
     - pi
     - 4 corners and 5 mismatch samples
     - 21.2
     - wall
   * - spec
     - flow
     - 1
     - 15.1
     - CPU
   * - spec
     - pi_steps
     - 4 corners
     - 14.2
     - wall
   * - spec
     - errslicer
     - 4 corners and 4 mismatch samples
     - 9.1
     - wall
   * - spec
     - slicer
     - 10 mismatch samples
     - 6.2
     - wall
   * - spec
     - logic
     - 1
     - 5.6
     - wall
   * - spec
     - errstrobe
     - 4 corners
     - 4.8
     - wall
   * - spec
     - strobe
     - 4 corners
     - 3.7
     - wall
   * - spec
     - apsec, boost
     - 4 corners each
     - 2.7
     - wall
   * - fault tap_sign
     - model
     - 1 (typ)
     - 7.2
     - CPU
   * - fault lms_sign
     - logic
     - 1
     - 6.9
     - wall
   * - fault apsec_bit
     - apsec
     - 4 corners
     - 0.5
     - wall
   * - total
     -
     - 78
     - 293.1
     -

The run took 293 CPU minutes against the budget of 250, so the budget is
missed and stays open (signoff/pending, ci-cpu). The wall time of 43.9
minutes is within the 45 minutes of the budget, with little to spare.

The run before it, at commit c14d3e1, ran the same decks except 16 more
frames of the strobed error-slicer bench (about 0.4 CPU minutes at four
corners) and took 267.9 CPU minutes and 40.9 minutes of wall time, every
figure of both runs being equal to the last digit printed. Every bench took
about 10% more in the later run (lane_long 93.9 against 83.4 minutes, the
model 31.3 against 26.8), so the machine's speed under the CI's load moves
the tally by about a tenth between runs, as it did between the runs at
169bcc0 and ede0865. Against the run at b4fd111 (273.4 minutes) both runs
hold the strobed error-slicer bench (four corners) and four mismatch samples
of the errslicer bench, about 9 minutes together.

The run after it, at ea23c0e (the benches share their column loader, PWL
writer and drift reader instead of copies, which changes no deck), gave the
same figures again in 40.1 minutes of wall time and 268.1 CPU minutes. The
run at 403bd7e, whose changes since ea23c0e are documents and pending rows
only, took 43.4 minutes of wall time and 293.5 CPU minutes by the tally
(292.2 user and 2.3 system by times), with every figure and verdict as
before.

Every bench's longest run stayed within 0.34 of its time-out. The table
below gives the longest run of each bench, from the same tally.

.. list-table::
   :header-rows: 1

   * - Bench
     - Longest run
     - Wall minutes
     - Time-out, minutes
     - Share
   * - lane_long
     - fast
     - 28.3
     - 120
     - 0.24
   * - lane_short
     - typ
     - 19.8
     - 120
     - 0.16
   * - flow
     - typ
     - 9.8
     - 90
     - 0.11
   * - model
     - cold
     - 9.8
     - 60
     - 0.16
   * - logic
     - the lms_sign fault's run
     - 6.9
     - 20
     - 0.34
   * - demux_cmos
     - fast
     - 5.8
     - 30
     - 0.19
   * - pi_steps
     - fast
     - 4.3
     - 40
     - 0.11
   * - op
     - cold at 100 C
     - 3.9
     - 30
     - 0.13
   * - pi
     - fast
     - 2.9
     - 40
     - 0.07

The other benches (apsec, boost, errslicer, errstrobe, slicer, strobe) took
at most 1.4 minutes a run. Earlier tallies were 325 CPU minutes at 169bcc0
(55 minutes of wall time, schematic tap summer), 397 at cef001c (105
minutes, tap summer extracted, the tap-sign fault on four model runs), 273
at b4fd111 (41.4 minutes) and 268 at c14d3e1 (40.9 minutes).

3.1 Runs with the ladder run and the noisy model
------------------------------------------------

The fit's ``ladder`` run (doc/notes/fit.rst, section 2.6) and its ``noise``
run were counted on one deck each before they were taken: 47 CPU s and 9 s
at typ, so about 9.3 CPU minutes over the ten fits of a CI run. The ladder
runs beside the ``pi`` run, so a fit's wall time grows by the noise run
alone.

The ``.ci/run`` at commit eb6ab2e, on a clean clone with an empty HOME, took
80.8 minutes of wall time and 554.7 CPU minutes by the tally (553.3 user and
3.6 system by times), and ended SIGNOFF FAIL, because the tap-sign fault's
model run stopped in the fit's noise step, where the fitted model with tap 0
swapped opens no eye, so the fault's row gave no value (commit 87f97e5 takes
the nominal model's codes there, doc/notes/fit.rst section 2.5). The benches that
this change left alone took 1.5 to 2.2 times their minutes in the run at
403bd7e, as the table below shows, so the machine ran at about half its
earlier speed under the CI's load, and the budget's 45 minutes of wall time
were missed with the rest. The logic bench's run took 12.5 of its
20 minutes, more than half of its time-out.

.. list-table::
   :header-rows: 1

   * - Bench
     - Minutes at 6c22ccc
     - Minutes at eb6ab2e
     - Ratio
   * - pi
     - 21.2
     - 42.7
     - 2.0
   * - pi_steps
     - 14.2
     - 27.4
     - 1.9
   * - op
     - 29.3
     - 52.9
     - 1.8
   * - demux_cmos
     - 22.4
     - 34.1
     - 1.5
   * - flow
     - 15.1
     - 30.3
     - 2.0
   * - errslicer
     - 9.1
     - 13.9
     - 1.5
   * - lane_long (four fits with the ladder and noise runs)
     - 93.9
     - 177.7
     - 1.9
   * - model (four fits with the ladder and noise runs)
     - 31.3
     - 69.8
     - 2.2

The run at commit 87f97e5, which takes the noise run's codes from the
nominal model, took 79.8 minutes of wall time and 552.2 CPU minutes by the
tally (549.9 user and 3.3 system by times) and ended SIGNOFF OPEN with all
three faults caught; the logic bench's longest run was again more than half
of its time-out. Both budgets stay open (signoff/pending, ci-cpu).

3.2 Runs with the third ladder
------------------------------

The third ladder (doc/notes/fit.rst, section 2.6) lengthens the ``ladder``
run from 21.3 to 35.0 ns; it runs beside the ``pi`` run, which takes longer,
so a fit's wall time does not grow. Counted on one deck before it was taken:
62 CPU s at typ for 45 frames (a scratch run with the third ladder from -6
to 12 mV) against 47 s for the two ladders on the slower day before, about
14 CPU s more for each of the ten fits of a CI run on the machine of 23
December. The step term adds one evaluation to each error decision of the
model, which left a scratch timing of 80,000 cycles at 2.33 CPU s
(doc/notes/model.rst, section 5.2).

The ``.ci/run`` at commit c7e01ab, on a clean clone with an empty HOME, took
82.0 minutes of wall time and 557.0 CPU minutes by the tally (555.6 user and
3.6 system by times) and ended SIGNOFF PASS for both configurations, with
all three faults caught. The logic bench's longest run, the lms_sign fault,
took 12.7 of its 20 minutes, more than half of its time-out. The table
compares the benches with the run at 87f97e5.

.. list-table::
   :header-rows: 1

   * - Bench
     - Minutes at 87f97e5
     - Minutes at c7e01ab
   * - lane_long (four fits and transients)
     - 174.0
     - 173.4
   * - lane_short
     - 35.3
     - 36.6
   * - model (four fits)
     - 64.0
     - 76.0
   * - model, tap-sign fault
     - 11.8
     - 14.0
   * - op
     - 55.5
     - 53.8
   * - pi
     - 43.0
     - 39.5
   * - demux_cmos
     - 34.7
     - 33.7
   * - flow
     - 29.8
     - 26.3

The same lane, run alone with ``signoff sim`` on the same day
(doc/notes/slicer.rst, section 8.1), took 1,558 CPU s at typ and 2,103 s at
cold (26.0 and 35.1 minutes), while the four corners of lane_long took
173.4 CPU minutes in the CI run, about 43 each: with eight runs side by
side, each ran at roughly 0.6 to 0.8 of its speed alone. The 45 minutes of wall time are missed with the CPU budget
(signoff/pending, ci-cpu).

3.3 Runs with a bench's runs side by side on idle cores
--------------------------------------------------------

The ``.ci/run`` at commit 22435f7 (the sixth round, section 5), on a clean
clone with an empty HOME, took 67.8 minutes of wall time and 478.6 CPU
minutes by the tally (488.8 user and 3.1 system by ``times``) and ended
SIGNOFF PASS for both configurations, with all three faults caught. Its spec
runs ended at 58.5 minutes and its fault reruns 7.4 minutes later. Every
lane figure equalled the run at c7e01ab: errslicer_lane_disagree 0 at every
corner, the trained codes (threshold, delay, interpolator) 45, 7, 13 at typ,
33, 5, 26 at slow, 42, 3, 12 at fast and 52, 5, 23 at cold, eyes of 114.45,
97.33, 111.34 and 138.66 mVppd with no bit error, and the stretch timing
margin 0.2423, 0.3147, 0.3668 and 0.2001 UI. The table compares the benches
with the runs at c7e01ab and 42fcf88, in minutes of the tally.

.. list-table::
   :header-rows: 1

   * - Bench
     - c7e01ab
     - 42fcf88
     - 22435f7
   * - lane_long (four corners)
     - 173.4
     - 199.1
     - 146.9
   * - lane_short
     - 36.6
     - 43.0
     - 31.1
   * - model (four corners)
     - 76.0
     - 82.3
     - 57.6
   * - model, tap-sign fault
     - 14.0
     - 13.2
     - 13.1
   * - op
     - 53.8
     - 57.7
     - 49.8
   * - pi
     - 39.5
     - 50.5
     - 36.9
   * - demux_cmos
     - 33.7
     - 38.0
     - 32.6
   * - flow
     - 26.3
     - 33.6
     - 23.7
   * - total
     - 557.0
     - 608.4
     - 478.6

The benches that the round left alone took 0.9 to 1.0 times their minutes
at c7e01ab, so the machine ran at about the same speed. The lanes and model
runs took 15 to 25% less CPU: their fits ran one run after another while the
machine was full, as before, where at c7e01ab the ``ladder`` run had always
gone beside the ``pi`` run, and they went side by side once cores were free.
The longest run of each bench stayed within half of its time-out; the
logic bench's, 9.9 of its 20 minutes, is the closest (0.49), with its groups
one after another while the machine was full. The 45 minutes of wall time
and the 250 CPU minutes are missed and stay open (signoff/pending, ci-cpu).

3.4 Runs with the replay, the lane's training rows and the model at typ
-----------------------------------------------------------------------

The ``.ci/run`` at commit 938f7f8, on a clean clone with an empty HOME, took
69.6 minutes of wall time and 479.2 CPU minutes by the tally (492.7 user and
2.9 system by ``times``) and exited 0. signoff/tapsum.toml ended SIGNOFF
PASS, and signoff/viotap.toml SIGNOFF OPEN, with 50 of its 51 row items met,
errslicer_lane_disagree missed at cold (1 strobe, signoff/pending) and all
three faults caught. Its spec runs ended after 59.6 minutes and the fault
reruns 7.6 minutes later. The lane bench now replays its record into eight
error slicers (doc/notes/lane.rst, section 8) and trains both fibres at
100 ppm beside its own training, and the bench ``model`` runs at typ alone.
The table compares the benches with the run at 22435f7, in minutes of the
tally.

.. list-table::
   :header-rows: 1

   * - Bench
     - 22435f7
     - 938f7f8
   * - lane_long (four corners)
     - 146.9
     - 208.1
   * - lane_short
     - 31.1
     - 44.0
   * - model
     - 57.6 (four corners)
     - 14.9 (typ)
   * - model, tap-sign fault
     - 13.1
     - 12.7
   * - op
     - 49.8
     - 43.5
   * - pi
     - 36.9
     - 31.8
   * - demux_cmos
     - 32.6
     - 31.2
   * - flow
     - 23.7
     - 22.5
   * - total
     - 478.6
     - 479.2

The benches that this round left alone (pi, demux_cmos, flow) took 0.86 to
0.96 times their minutes at 22435f7, so the machine ran at about the same
speed or a little faster. The op bench took 13% less, from its shorter
first start steps (section 5, seventh round). Each lane run grew by about
15 CPU minutes: the replay took 631 to 707 CPU s at the four lane_long
corners and 678 s in lane_short (``errslicer_replay_cpu_s``), after the cut
of the eighth round, and the two trainings at 100 ppm about a minute. The
model's three corners saved what the replays added, so the total stayed at
479 minutes.

The wall time is now set by the lane bench itself. Its longest run,
lane_long at fast, took 58.4 minutes of wall time (0.49 of its time-out),
and lane_short 47.7 (0.40); on a full machine each runs its fit, trainings,
transient, replay and CMOS run one after another. The 60 minutes of wall
time that CI aims at, and the 45 minutes and 250 CPU minutes of the budget,
are missed and stay open (signoff/pending, ci-cpu). Every other bench's
longest run stayed within 0.30 of its time-out (the bench ``model`` 18.2 of
60 minutes).

The files of that run's lane_long fast folder give where its 58.3 minutes
went, by their times of writing: the fit 18.1 minutes (its ``pi`` run alone
10.2), the training at 0 ppm 0.7, the two trainings at 100 ppm 1.9, the
noise run at the trained codes 0.2, the lane transient 26.5, the CMOS run
3.9 and the replay 7.1, each after the one before, since no core was idle.
A cut of the wall time has to come from these steps of the lane bench, or
from letting them overlap, and not from the other benches.

3.5 The run at 24f7a6e
----------------------

The ``.ci/run`` at commit 24f7a6e, on a clean clone with an empty HOME on 24
December, took 48.4 minutes of wall time and 342.2 CPU minutes by the tally
(341.6 for signoff/viotap.toml and 0.6 for signoff/tapsum.toml; 347.7 user
and 1.9 system by ``times``) and exited 0, with signoff/tapsum.toml SIGNOFF
PASS and signoff/viotap.toml SIGNOFF OPEN as at 938f7f8: 50 of its 51 row
items met, errslicer_lane_disagree missed at cold by one strobe, all three
faults caught. Every one of the 178 figures of ``values.csv`` was the same
as at 938f7f8, as were the lane_long fits and trainings byte for byte, so
the commits between them (the lane bench's repair of doc/notes/lane.rst
section 8.5, the Makefile's OpenBLAS settings, ``make verdicts``) moved no
figure. Its spec runs ended after 41.4 minutes and the fault reruns 5.6
minutes later.

.. list-table::
   :header-rows: 1

   * - Bench
     - 938f7f8
     - 24f7a6e
   * - lane_long (four corners)
     - 208.1
     - 146.0
   * - lane_short
     - 44.0
     - 29.9
   * - model (typ)
     - 14.9
     - 9.6
   * - model, tap-sign fault
     - 12.7
     - 11.2
   * - op
     - 43.5
     - 31.0
   * - pi
     - 31.8
     - 22.7
   * - demux_cmos
     - 31.2
     - 26.3
   * - flow
     - 22.5
     - 15.2
   * - total
     - 479.2
     - 341.6

The same work took 0.64 to 0.88 times its minutes of the run at 938f7f8,
so the machine ran faster on this day. The longest run, lane_long at fast,
took 39.1 minutes of wall time (0.33 of its time-out), and lane_short 31.5.
The 60 minutes that CI aims at were met on this day with 11.6 minutes to
spare. On the machine of 23 December the same work took 69.6 minutes, and
the budget's 45 minutes and 250 CPU minutes are missed on either day
(signoff/pending, ci-cpu).

4. Where the time goes
======================

Ten model fits run in each CI run, because no bench may take another's
results: one in each lane_long corner, in lane_short, in each model corner,
and one more in the tap-sign fault's model run at typ. A fit took 5.9 to 7.6
CPU minutes in this run (fit_cpu_s of the model bench), most of it the
interpolator's stepped transient and the slicer run. In the interpolator run
about 78% of the time is device evaluation, but the step count is set by the
bench clocks: their PULSE corners are breakpoints, after which ngspice cuts
the step to a tenth, so the median step is 1.6 ps against the 4 ps limit
(doc/notes/fit.rst, section 7). The lane transients use the same PULSE
clocks. The five lane transients take about 13 to 19 CPU minutes each after
their fits, the op bench's eight power-up transients about 3.5 each, and the
sixteen CMOS demultiplexer runs about 1.3 each.

5. Attempts
===========

Eight rounds of cuts were made against the budget. Each kept every row, corner,
sample and fault of the specification, and each change below names what it
moved.

The first round is the plan's own (design review DR13): the interpolator's
phase table from one stepped transient instead of 64 runs, each fault aimed at
the shortest bench that its row allows, and the fit's interpolator run at
4 ps steps (about 55 s a fit, with the phase moved by 0.1 ps at most at typ).
The CI run at 169bcc0, tallied above, is this round: 325 CPU minutes.

The second round shortened steps and runs where a single run at one corner
showed the figure unmoved or moved to the pessimistic side. The times are
CPU seconds of single ngspice runs at typ on this machine.

.. list-table::
   :header-rows: 1

   * - Change
     - Before, s
     - After, s
     - Figure moved
   * - pi bench at steps of at most 2 ps instead of 1 ps
     - 193
     - 135
     - crossings by 0.05 ps at most at typ, INL 2.288 to 2.272 ps at fast
   * - slicer bench with 5 ns ramps at steps of 2 ps, instead of 10 ns ramps
       at 1 ps
     - 110
     - 45
     - offset 0.1 to 0.2 mV higher in three samples (1.68, 1.19, 2.38 mV to
       1.78, 1.40, 2.57 mV)
   * - strobe bench at steps of at most 2 ps
     - 88
     - 56
     - strobe_phase_ps 2.410 to 2.412 at typ, -0.348 to -0.377 at slow
   * - lane with 176 bits from 3.5 ns instead of 190 bits from 5 ns (144 bits
       compared instead of 168, 127 needed)
     - 
     - 
     - about 2.9 ns less transient, 12% of the lane run
   * - lane's CMOS demultiplexer run stopped 12 ns after the release instead
       of 18 ns (two words read instead of four; the bit compare of every
       divider state stays in the demux_cmos bench)
     - 134
     - 92
     - latency 6.319 ns unchanged, CMOS vdd power 4.01 to 3.82 mW at typ
   * - lane_short without the CMOS demultiplexer run (the latency and energy
       rows are the long fibre's)
     - 134
     - 0
     - none

Estimated from these runs, the round saves about 30 CPU minutes of the 325.
The CI run that takes it, at cef001c, also has the tap summer extracted and
took 381 to 397 CPU minutes (section 3).

The third round tried solver and step changes, each on a single run at typ.
None is taken.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - KLU instead of Sparse 1.3
     - 4% faster on the CMOS deck and 8% on the pi deck, no faster on the
       lane's start or the .ac operating point, and the slicer bench stopped
       at 15.65 ns on a time step too small
   * - method=gear on the CMOS demultiplexer deck
     - 159 s against 134 s for one divider state, with other runs on the
       machine
   * - pi_steps at steps of at most 2 ps
     - stopped at 19.6 ns on a time step too small (vdd branch), the
       npn13G2 collapse of the kit notes, section 5
   * - the fit's slicer run at steps of 4 ps instead of 2 ps
     - 26% faster, but the error slicer's threshold at code 0 moved by
       0.66 mV and its hysteresis by 1.3 mV
   * - the fit's twelve .ac runs started from the first run's operating
       point (.nodeset lines from a separate operating-point run)
     - 64 s against 102 s at typ with the transfers unchanged, but at slow
       each .ac run took about 3.5 minutes in gmin stepping, against 12 s
       without the nodesets
   * - noopiter on the .ac operating points
     - 19.9 s against 17.6 s for two operating points
   * - a new project row, the polarity of the pad-to-TIA gain in the boost
       bench, to catch the tap-sign fault in 1 minute instead of about
       35
     - the fault turns the polarity to -1 with the boost unchanged, but the
       specification asks one circuit fault to move a row of the model
       (design review DR11 names train_long), so the fault stays on
       train_long; the polarity row stays as a check of its own

The fourth round changed how the runs start and what they hold, and moved
the long rows to the front of the run. Each change was measured on single
runs before it was taken (doc/notes/fit.rst, section 7, doc/notes/layout.rst,
section 8, doc/notes/demux_cmos.rst and doc/notes/flow.rst). The times are
CPU seconds of ``signoff sim`` runs on a machine shared with other work.

.. list-table::
   :header-rows: 1

   * - Change
     - Before, s
     - After, s
     - Figure moved
   * - the fit's .ac operating points under KLU with 100 direct iterations,
       instead of Sparse with 1000 (first .ac run of a fit, typ and cold)
     - 15.6, 80.8
     - 5.7, 8.7
     - transfers equal to the seventh digit written
   * - the benches' .ac sweeps cut to 256 lines up to the fit band
       (eight-run deck, typ and cold)
     - 38.6, 41.8
     - 29.6, 35.2
     - none
   * - eight .ac runs with every tap at +-31 in Hadamard sign patterns,
       the tap transfers solved by least squares, instead of twelve runs
       (typ and cold, 640 lines)
     - 52.7, 64.4
     - 38.6, 41.8
     - tap gains by 1.8e-5 at most, TIA pole by 0.1%
   * - the model bench with these three (fit_cpu_s, typ and cold)
     - 445, 1192
     - 291, 346
     - margin_ui at cold 0.2715 to 0.2982 (the trained codes moved by one
       step in three taps); training times unchanged
   * - the extracted tap summer with its parallel fingers merged (471 to 33
       sg13_lv lines), lane_long at typ
     - 1305
     - 1134
     - none, to the last digit printed
   * - demux_cmos runs ending 12 ns after the release instead of 18 ns,
       under KLU (typ and fast)
     - 493, 524
     - 282, 298
     - 288 bits compared instead of 576, every divider state kept; vdd
       power 2% lower (one word period averaged instead of three)
   * - the tap-sign fault on train_long_typ, the typical-only row of the
       lock, instead of train_long
     - four model runs
     - one model run
     - none
   * - global-routing layer adjustments of 0.8 on Metal2 and 0.4 on Metal3
       instead of 0.3 on every layer, so that the detailed router starts
       from 1378 violations instead of 2923 (flow bench, cpu_s)
     - 1485
     - 736
     - setup slack at slow 0.611 to 0.640 ns, hold at fast 0.103 to
       0.098 ns (doc/notes/flow.rst, section 5)

The first ``.ci/run`` of this round, on a clean clone at commit e74e2ce,
took 34 minutes of wall time and ended SIGNOFF FAIL: at slow one of the eight
.ac runs found no operating point under KLU on the merged extraction, in
lane_long and model alike. The deck now reruns under Sparse in that case
(doc/notes/fit.rst, section 7.2), which adds about one CPU minute to each of
the two slow fits.

The fifth round came with the circuit repairs of the third design review
(R5.1 to R5.3), which added the strobed error-slicer bench and its
mismatch samples. Each change was measured on single runs before it was
taken (doc/notes/fit.rst, section 7, and doc/notes/op.rst).

.. list-table::
   :header-rows: 1

   * - Change
     - Before, s
     - After, s
     - Figure moved
   * - the op bench reads three code states (rest, every tap at +31, every
       tap at -31) in one transient, with the bias read at 500 ns instead
       of 700 ns (fast at 100 C, old and new run side by side)
     - 257.8
     - 255.9
     - none at rest; the worst over the three states is the row's figure
   * - after a failed KLU operating point only the failed .ac codes rerun
       under Sparse, instead of the whole eight-run deck (model bench at
       slow)
     - about 86
     - 59.4
     - the .ac figures by 3e-7 of their value at most; trained codes and
       margin unchanged
   * - not taken: interpolator clocks without breakpoints (B sources of the
       same shape) at 3 ps steps in the fit (typ and cold)
     - 198.3, 241.9
     - 163.1, 199.3
     - phases by 0.12 ps at most and the INL 0.04 ps further to the
       optimistic side; the training ended on other codes, and the cold
       margin fell from 0.298 to 0.011 UI
   * - not taken: the slicer run's clocks without breakpoints (2, 3 and
       4 ps steps)
     -
     -
     - one data or error decision moved at slow or cold, moving the
       offset or hysteresis by 0.2 to 1.3 mV, or the error skew by 0.8 ps

The CI runs at c14d3e1 and 6c22ccc took 267.9 and 293.1 CPU minutes with
this round and the new benches (section 3).

The sixth round, on 23 December, aimed at the wall time of the CI run at
commit c7e01ab (section 6): its spec runs ended 66.7 minutes after the
start and its fault reruns took 13.0 minutes more, on two or three cores.
Three changes were made; none changes a deck, and each bench gave every
printed figure equal to the last digit against that CI run, each run alone
with ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Change
     - Before
     - After
     - Figure moved
   * - the fit's runs side by side (doc/notes/fit.rst, section 7.8)
     - 482 s of wall time for a fit at typ, run alone
     - the ``pi`` run's 290 s; 7.7 minutes for a fit at typ with other runs
       on the machine, ``fit_cpu_s`` 876 against 929
     - none
   * - the logic bench's twelve cases in Icarus runs side by side, the cases
       dealt in turn, each run in its own folder from one build
       (doc/logic.rst, section 8)
     - 11.3 minutes of wall time in the CI run, 12.7 for the lms_sign
       fault's rerun
     - 2.1 minutes with eight runs on a machine nearly free, 4.6 minutes
       with four beside about ten other runs
     - none
   * - the bench ``model``'s two trainings, long and short fibre, in two
       Icarus runs side by side instead of one after the other in one run
       (doc/notes/model.rst, section 5.4)
     - 1,094 CPU s for the bench at typ in the CI run
     - 692 CPU s and 6.0 minutes of wall time at typ on a machine nearly
       free, with the fit's runs side by side
     - none printed; the short fibre's lock, now from its own reset, moved
       from 334.2416 to 334.2432 us, printed 334.24 both

The CPU time of these is unchanged: they were to shorten the runs that end
the CI run, the lanes and the fault reruns. In the ``.ci/run`` at commit
42fcf88, on a clean clone with an empty HOME, they did so for the fault
reruns, which ended 7.4 minutes after the spec runs against 13.0 at c7e01ab
(the lms_sign rerun 3.0 minutes against 12.7, the tap-sign fault's model
run 7.4 against 13.0). But at the start of the run the three model benches
and the five lanes each ran four ngspice runs at once, about 32 on the 8
cores, and the benches that ran beside them took longer: the ``pi`` bench
50.5 minutes against 39.5, the flow 33.6 against 26.3, the four lane_long
runs 199.1 CPU minutes against 173.4 and the model runs 82.3 against 76.0,
while the benches that ran later took about what they took at c7e01ab (op
57.7 against 53.8, pi_steps 26.6, errslicer 16.5, strobe 9.4, errstrobe
9.1). The spec runs ended at 75.7 minutes against 66.7, and the whole run
took 85.2 minutes of wall time and 608.4 CPU minutes by the tally (624.6
user and 4.1 system by ``times``), against 82.0 and 557.0; it ended SIGNOFF
PASS for both configurations with all three faults caught. More runs than
cores cost the machine throughput, so each of the three now starts a run
beside the others only while fewer tasks are runnable than the machine has
cores (``viotap/sidebyside.py``, commit 22435f7): in the crowded part of a
sign-off run a bench's runs go one after another, and on the free cores at
its end they go side by side. The ``.ci/run`` at that commit took 67.8
minutes of wall time and 478.6 CPU minutes by the tally, with every figure
as at c7e01ab (section 3.3).

The changes below were measured and not taken.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - the op bench at a largest step of 0.4, 0.8, 1.5 or 4 ns before the
       0.15 ns of today (doc/notes/op.rst, section 2)
     - 1.5 ns halves the run where it completes, with every figure equal,
       but it ends NaN after the first code switch at fast, slow and cold
       and 100 C, where the fallback then costs more than the step saves
   * - the fit's interpolator run with a 300 ps hold instead of 400 ps
       (doc/notes/fit.rst, section 7.3)
     - phases moved by up to 0.98 ps; a 250 ps hold stopped the fit
   * - the transient operating point at 1.0 or 2.0 ns steps instead of
       0.2 ns, on the fit's interpolator deck at typ
     - 12 CPU s against 37 s, but every node ended NaN

The seventh round, on 23 December, went after the breakpoints of the bench
sources in the lane and the fit, and after the op bench's start. Each change
was measured at typ on commit 7b5e629, old and new run side by side or one
after the other on a machine with two to six other runs, outside signoff and
so with the tap summer's schematic. The lane and the fit are deterministic
(the lane's two slicer and ladder runs, on the same decks, gave the same
figures to the last digit), so the spread that a cut must stay within is the
last printed digit. The times are CPU seconds of the ngspice run, each on its
own core at 100% CPU.

.. list-table::
   :header-rows: 1

   * - Change
     - Before, s
     - After, s
     - Figure moved
   * - taken: the op bench's first start step 0.2 ns instead of 0.15 ns,
       then 0.15 and 0.1 ns (typ at 100 and -10 C, doc/notes/op.rst,
       section 2)
     - 167, 278
     - 128, 124
     - none (lv_vmax_v, vdd itself, is named on another tapdac switch, and
       the printed bias and ctl drifts moved by 0.001 mV at most)
   * - not taken: the lane's bench clocks as B sources of the PULSE's
       trapezoid and the EMF pattern as a B source's pwl(), neither with
       breakpoints, at the 4 ps largest step (lane at codes 7, 31, -31, 21,
       -15, 6, 45, 13 on the long fibre)
     - 612 (12,469 time points)
     - 383 (5,808 time points), from the same 0.1 ns start
     - eye height 123.86 to 122.37 mV, setup and hold margins 47.41 and
       52.59 ps to 47.76 and 52.24 ps, error_ones 7 to 6, one strobed
       decision from 1 to 0 (errslicer_lane_agree 14 to 13, near 4 to 5,
       disagree 0 in both), strobed samples by up to 1.7 mV and the
       largest Vbc by up to 1.0 mV, with bit errors, eye width, lane
       latency and energy unchanged
   * - not taken: the fit's interpolator, slicer and ladder clocks as B
       sources of the same trapezoid (``python3 -m viotap.fit`` at typ,
       runs one after another)
     - pi 163.8, slicer 69.6, ladder 26.0; fit_cpu_s 285.2
     - pi 98.2, slicer 69.3, ladder 21.0; fit_cpu_s 215.4
     - phases by up to 0.29 ps, clock_delay_ps 22.3404 to 22.4549,
       pi_inl_ps 1.80205 to 1.67115, error_step -0.0235 to -0.0225,
       threshold_line_error_mv 0.0138 to 0.0161, the slicer hysteresis and
       LSB in the fourth digit (doc/notes/fit.rst, section 7.9), with the
       equaliser and noise figures unchanged

In the lane the old deck's first start (0.2 ns) stopped after 48 s and the
0.1 ns start ran, while the new deck ran from the 0.2 ns start (349 s). The
new deck from the 0.1 ns start printed the same figures as from 0.2 ns, so
the moves above come from the step sequence of the transient and not from
its start. The lane cut would save about 40% of each lane transient and the
fit's about 65 s of each ``pi`` run and 5 s of each ``ladder`` run, but the
lane moves a strobed decision and the fit moves the clock delay by five
times the 0.02 ps that moved a training (doc/notes/fit.rst, section 7.7),
so neither is taken. The slicer run gains nothing, since its time points
fell from 28,996 to 23,585 without breakpoints while its CPU stayed at
69 s.

The changes below were measured in the same round and not taken.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - the op bench's first start step 0.3 ns (typ)
     - stopped on a time step too small at 100 C and fell back to 0.15 ns,
       230 CPU s against 167 s, and at -10 C it stopped,
       0.15 ns stopped as well, and the 0.1 ns start ran, 356 CPU s against
       278 s
   * - the lane's bench clocks alone as B sources, the EMF pattern's PWL
       kept (0.2 ns start)
     - 6,293 time points and 443 s against 12,469 and 612 s, with the eye
       height at 122.88 mV, setup and hold margins of 47.62 and 52.38 ps,
       error_ones 7 and one strobe's verdict from agree to near

ngspice 45 offers no option that turns breakpoints off. The only breakpoint
setting in its option table, ``minbreak``, is the least spacing of two
breakpoints, and it was not tried.

The eighth round, on 23 December, went after the error slicer replay that
the lane bench gained (doc/notes/lane.rst, section 8), which took 757 to 888
CPU s a corner in the lane bench with the four lane_long corners side by
side, a quarter of the bench's 2,849 to 3,476 CPU s. Its input was a PWL of
the lane record's thinned points, whose corners are breakpoints. The table
gives the replay of the typ record of that run, run alone from its lane
folder with ``python3 benches/replay.py``, each variant beside the others
on the same machine.

.. list-table::
   :header-rows: 1

   * - Change
     - CPU s (time points)
     - Moved
   * - before: the input as a PWL source, 4 ps largest step
     - 929 (28,269)
     -
   * - taken: the input as a B source of the same points, 2 ps largest step
     - 467 (14,868)
     - no verdict or decision of the 146 strobes; margins by up to 0.18 mV
       (0.095 mV rms)
   * - not taken: the same B source at a 4 ps largest step
     - 404 (9,486)
     - margins by up to 0.81 mV, two near strobes' decisions, one strobe
       from near to agree
   * - not taken: input, clocks and windows all as B sources, 4 ps
     - 266 (5,388)
     - copy 0 strobed off its own UIs at 21.19 ns, so the bench failed

The lane_short bench runs the replay as well, at its own trained code. In
the CI run of section 3.4, with the cut, the replay took 631 to 707 CPU s
in each of the five lane runs on the full machine.

The ninth round, on 24 December, measured the replay's largest step again on
the records of the CI run at commit 938f7f8 (section 3.4), whose replay
took 655 CPU s at typ and 707 s at cold in the lane bench. Each variant ran
alone from a copy of the run's lane folder (``benches/replay.py`` with
``TRAN_STEP`` set in a scratch wrapper), two side by side.

.. list-table::
   :header-rows: 1

   * - Largest step
     - CPU s, typ and cold
     - Moved
   * - 3 ps
     - 343 and 386
     - the same counts of agreeing, near and disagreeing strobes at both
       corners; margins by up to 0.35 mV; one near strobe at typ decided 0
       in place of 1; the cold disagreeing strobe 2.11 mV above the
       threshold in service against 2.23 mV
   * - 4 ps
     - 260 and 307
     - typ 137, 9 and 0 against 136, 10 and 0, two near strobes' decisions;
       the cold disagreeing strobe at 1.91 mV

Neither was taken: the margins move by more than the 0.18 mV that the
B-source input moved them, and the cold verdict of errslicer_lane_disagree
lies within 0.4 mV of its LSB (doc/notes/slicer.rst, section 8.4).

6. Throughput of the machine
============================

The same deck was run alone and side by side on the machine of 23 December
(the fit's ``ladder`` deck at typ from the lane bench's run of 22 December,
35 ns transient, plain ``ngspice -b``): alone it took 59.8 CPU s, four copies
side by side 66.5 to 80.3 s each, and eight copies 94.2 to 105.0 s each. With
eight runs on the eight cores each run takes about 1.7 times its CPU time
alone, so the machine gives about 4.7 times the speed of one run, and four
runs give about 3.2 times. The benches that no change touched took 1.5 to
2.2 times their minutes of the run at 403bd7e in the runs since eb6ab2e
(section 3.1), and the lane alone at typ took 1,558 CPU s on 22 December
against 1,134 s (less the fit's later ladder and noise runs, about 70 s) on
the machine of the fourth round, so the machine now runs one deck about 1.3
times slower and eight decks about 1.9 times slower than it did then.

At that rate the 45 minutes hold little more than half of the CI run's
work. The spec runs of the CI run at commit c7e01ab held about 530 CPU
minutes by the tally, counted under that load, and the fault reruns about
27. For the spec runs to end within the 45 minutes, less the fault reruns'
five to eight minutes on free cores, the spec runs would have to hold at
most about 300 of those minutes, so about 45% of their work would have to
go. The bulk is in ten fits of about 8 CPU minutes each alone and five lane
transients of 15 to 20 minutes each alone, whose decks are set by the rows
and by the plan's rule that every lane, model and fault run makes its own
block runs (design review DR13). The measured cuts of these decks that are
left move the fit (section 5, fifth round, and doc/notes/fit.rst, sections
7.3, 7.6 and 7.7), where the trained codes follow moves of 0.02 ps. The
45 minutes of wall time and the 250 CPU minutes therefore stay open
(signoff/pending, ci-cpu).
