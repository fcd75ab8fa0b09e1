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

The transient operating point keeps whatever its 300 ns reached, so
benches/lane.py checks that it has settled. It fails when vcasc or any of the
40 bias outputs moves more than 1 mV over the first nanosecond of either
transient, before the clocks start. It also fails when a transient stops short
of its last bit, when the pad differential at t = 0 is more than 1 mV, and
when the 1.25 GHz clock does not toggle after the reset is released.

The table below gives the first run of this start under ``signoff sim`` at
the typical corner (commit c460974), on the long fibre with the codes of the
lane's own fit (section 2).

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

3. Small-signal runs for the codes
==================================

The code calculation first ran forty .ac analyses, one per delay code and tap.
Each needed its own operating point, so the calculation alone took over an
hour. It now runs twelve: the eight delay codes with tap 0 alone, saving the
five tap inputs, and one run for each of taps 1 to 4, which gives that tap's
transfer from its input to the output. These runs use the equaliser with the
bias block (which has a DC operating point) and turn self-heating off, which
changes the small-signal response only below a few hundred MHz.

The isothermal copy of the cells first placed ``selft=0`` after the inline
comment of a device line, so the comment swallowed it and those devices kept
self-heating in local runs, while signoff's netlist (comments stripped) had
none. scripts/ngrun.py now places the parameter before the comment, and a test
holds this.

4. Transient time step
======================

A 1 ps limit on the time step made the lane run at about 4 ps of simulated
time a second. The limit is now 4 ps, a tenth of an edge. The lane holds
1723 devices, 475 of them in the five tap DACs and 317 in the interpolator.

5. Sampling phase
=================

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
