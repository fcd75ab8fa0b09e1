.. =============================================================================
.. lane.rst: failures met closing the lane
.. =============================================================================

1. No operating point for the whole lane (open)
===============================================

The transistor lane has not run yet. Every block meets its own bench, and the
behavioural lane carries PRBS7 with 0 errors, but ngspice finds no DC
operating point for the whole lane: Newton, gmin stepping and source stepping
fail, and the transient op had not finished after ten minutes. The attempts
below were run at the typical corner and are kept here because each found a
cause.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Whole lane, supplies up
     - no point after gmin and source stepping; transient op not finished in
       ten minutes, with and without npn13G2 self-heating
   * - Self-heating off for a first guess, then the real point from
       .nodeset
     - the guess itself does not converge for the whole lane
   * - Every source ramped from 0 V in a transient
     - runs, but the bias block needs about 1 us to start (1 uA start-up
       pull-up, 6 pF of output gates), so after 3 ns no tail carries current
   * - vdd up at t = 0, vcc ramped
     - the interpolator's unit switches, their bases at vdd with vcc near 0 V,
       stop the first time step
   * - The lane in three parts (equaliser, clock path, slicers), each with
       the bias block, their points joined as .ic for a uic start
     - equaliser and clock path converge (the clock path only with its data
       input open and self-heating off); the slicers' part does not, and the
       error slicer with the bias block is the piece that fails. With ideal
       50 uA references in place of the bias block it converges.

The sign-off run of commit 04c5bde took the three-part route at every corner.
The slicers' part had no point at typ. The clock path had none at slow. At
fast and cold all three parts converged, and the first transient from their
joined point stopped at its initial time point in a slicer's npn13G2
(self-heating on, uic start). The op bench, on the same route, found a point
at 4 of its 8 corner and temperature runs. Where it ran, its largest Vce and
Vbc sit in the first demultiplexer, whose data input the clock part leaves
open, so those figures are not yet the lane's; a tap DAC switch sees 1.333 V
at fast and 100 C, above the 1.32 V limit.

A last run found a way through for the slicers' part: solved first with ideal
50 uA references, then with the bias block from .nodeset values taken from
that solution and from the bias nodes of the equaliser part, it converged in
4 s at typ (isothermal, a scratch run that is not committed). The
whole lane, given the union of the three parts' points (the slicers' part
found that way) as .nodeset, had still not converged after 20 minutes at typ,
with and without self-heating, so the nodeset alone does not close the lane.
The next step is to build the slicers' fix into the three-part route and to
start the transient from the joined point with self-heating off, since the
one failure seen at its first time point was in a self-heating npn13G2. benches/lane.py and benches/op.py take
the three-part route without it, so both stop with a plain error at the
slicers' part.

2. Small-signal runs for the codes
==================================

The code calculation first ran forty .ac analyses, one per delay code and tap.
Each needed its own operating point, about two minutes with self-heating on,
so the calculation alone took over an hour. It now runs twelve: the eight
delay codes with tap 0 alone, saving the five tap inputs, and one run for each
of taps 1 to 4, which gives that tap's transfer from its input to the output.
These runs use the equaliser with the bias block (the part that converges)
and turn self-heating off, which changes the small-signal response only below
a few hundred MHz. At typical the fit gives delay code 7 and taps
(31, -31, 21, -12, 5), for a peak-distortion eye of 118 mVppd from a cursor
of 85 mV (the .ac step of benches/lane.py, long fibre, typical corner).

3. Transient time step
======================

A 1 ps limit on the time step made the lane run at about 4 ps of simulated
time a second. The limit is now 4 ps, a tenth of an edge. The lane holds
1723 devices, 475 of them in the five tap DACs and 317 in the interpolator.

4. Sampling phase off by half a UI
==================================

The first behavioural lane placed the slicer clock 0.32 UI from the eye
centre, with 0 errors because the behavioural eye was wide. The target phase
had half a UI added twice, once in the pulse response's time origin and once
in the interpolator target. The target is now the fitted sampling instant
from the 50% point of the first bit, and the behavioural lane samples within
0.03 UI of its eye centre.
