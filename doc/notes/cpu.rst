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
