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

Cuts measured or estimated so far, none taken yet:

.. list-table::
   :header-rows: 1

   * - Change
     - Saving
     - Cost
   * - interpolator run of the fit at 4 ps steps (taken, in this run)
     - about 55 s a fit, 12 minutes a CI run
     - phase moved 0.1 ps at most at typ
   * - interpolator hold of 300 ps instead of 400 ps a code
     - about 40 s a fit, 9 minutes
     - phase moved up to 0.95 ps at typ
   * - slicer ramps of 5 ns instead of 10 ns
     - about 10 minutes
     - 0.2 mV of offset resolution instead of 0.1 mV
   * - pi and pi_steps at 2 ps steps instead of 1 ps
     - about 15 minutes (estimate)
     - not run

Together these reach about 290 CPU minutes, still above 200, so meeting the
budget needs a change in how the benches are split, not only in their steps.
