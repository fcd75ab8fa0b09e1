.. =============================================================================
.. cpu.rst: CPU time of the sign-off run
.. =============================================================================

1. Budget
=========

CI runs ``signoff run signoff/viotap.toml`` once per landing. The plan's budget
is 200 CPU minutes for the whole run, four lane corners and the fault reruns
included, so that CI lands within its 120-minute limit on a machine with two
cores (design review DR13). Every ngspice run is single-threaded, so a run's
CPU time and its wall time on an idle core are the same.

2. Method
=========

``make signoff`` prints the shell's and its children's CPU times (``times``)
after the run, which is the total. ``scripts/cpu_tally.py`` splits it by bench
and corner from the run's build folder: a command bench that prints
``cpu_s`` (lane_long, lane_short, model) is counted at that figure, which
holds its own CPU and every simulator it ran; every other run is counted at
the span between the first and the last file written in its folder, which is
its wall time and an upper bound on its CPU time when runs share the machine.

3. Tally of the CI run
======================

The table below is the tally that ``.ci/run`` printed for its run on a clean
clone at commit 169bcc0 (8 cores, 55 minutes of wall time). The shell's
children used 324.4 CPU minutes of user time and 0.9 of system time, which
the tally's total of 325.1 minutes matches.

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
     - 84.2
     - CPU
   * - spec
     - lane_short
     - 1 (typ)
     - 20.9
     - CPU
   * - spec
     - model
     - 4 corners
     - 34.4
     - CPU
   * - spec
     - demux_cmos
     - 4 corners, 4 divider states each
     - 34.9
     - wall
   * - spec
     - pi
     - 4 corners and 5 mismatch samples
     - 31.0
     - wall
   * - spec
     - op
     - 4 corners at 2 temperatures
     - 25.4
     - wall
   * - spec
     - slicer
     - 10 mismatch samples
     - 22.2
     - wall
   * - spec
     - pi_steps
     - 4 corners
     - 15.4
     - wall
   * - spec
     - strobe
     - 4 corners
     - 5.8
     - wall
   * - spec
     - errslicer
     - 4 corners
     - 4.8
     - wall
   * - spec
     - logic
     - 1
     - 3.8
     - wall
   * - spec
     - apsec, boost
     - 4 corners, slow
     - 0.6
     - wall
   * - fault tap_sign
     - model
     - 4 corners
     - 36.4
     - CPU
   * - fault lms_sign
     - logic
     - 1
     - 5.1
     - wall
   * - fault apsec_bit
     - apsec
     - 4 corners
     - 0.3
     - wall
   * - total
     -
     - 67
     - 325.1
     -

The run takes 325 CPU minutes against the budget of 200, so on two cores it
would take about 165 minutes, beyond CI's 120. The budget is missed and
stays open (signoff/pending, ci-cpu).

A second ``.ci/run`` on a clean clone at commit ede0865, whose changes
against 169bcc0 are documents, plots and pending text only, took 394.6 CPU
minutes and 66 minutes of wall time, with the same verdict and rows. Every
bench took 20 to 30% more CPU than in the first run (lane_long 107.0 minutes
against 84.2), while other single-threaded runs shared the machine, so the
CPU time of a bench moves with the load beside it and the first run is the
figure of a machine without other work.

The ``.ci/run`` on a clean clone at commit cef001c is the first with the tap
summer extracted and takes the second round of cuts (section 5). It took
396.8 CPU minutes by the tally (380.9 of the shell's children by ``times``,
the tally's wall-time spans being upper bounds) and 105 minutes of wall time,
with one other single-threaded run on the machine. Against the run at 169bcc0 the lane
benches grew from 84.2 to 121.3 minutes (four corners), the model bench from
34.4 to 51.7 and the tap-sign fault from 36.4 to 65.0 (its cold fit spent
about 2 minutes on each .ac operating point): the extracted tap
summer holds 471 sg13_lv devices, one a finger of its current sources,
against 20 lines with m in the schematic, and every fit and lane run
simulates them. The lane at fast also ran its transient twice after a
collapse (doc/notes/lane.rst, section 4). The shorter pi, slicer and strobe
runs saved what section 5 estimates (pi 31.0 to 23.1 minutes, slicer 22.2 to
8.6, strobe 5.8 to 3.9). Merging the parallel fingers of the extraction into
devices with m, in a netlist of the project's own that signoff checks against
the schematic and Magic's capacitance, is the next cut; it was not made.

4. Where the time goes
======================

Thirteen model fits run in each CI run, because no bench may take another's
results: one in each lane_long corner, in lane_short, in each model corner
and in each model corner again under the tap-sign fault. A fit takes 6 to
8 CPU minutes (the interpolator's stepped transient about 2.7 of them), so
fits alone take about 90 minutes. The lane transients take about 10 CPU
minutes each (five runs), and the CMOS demultiplexer deck that each lane run
repeats from one divider state about 2. These estimates come from the
benches' own ``cpu_s`` and ``fit_cpu_s`` lines in that run.

5. Attempts
===========

Three rounds of cuts were made against the budget. Each kept every row, corner,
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

6. Lower bound
==============

The required runs alone exceed the budget. Thirteen fits of about 5.5
minutes each (72), five lane transients of about 8 (40), four CMOS runs in
the lane (6), the demux_cmos bench's sixteen runs (36), op at eight corner and
temperature pairs (25), pi and its samples (20), pi_steps (15), slicer (8),
strobe and errslicer (9), logic and its fault (9), trainings (8) and the
short benches (2) add up to about 250 CPU minutes. The thirteen fits follow
from three rules: no bench takes another's results, the lane and the model
rows are judged at four corners, and one circuit fault must move a row of the
model, which reruns the model bench at four corners. Meeting 200 would need a
fit shared between benches at a corner, or fewer runs in a bench of the
specification, so the budget stays open in signoff/pending (ci-cpu) with the
best figure, and CI runs on more than two cores.
