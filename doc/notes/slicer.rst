.. =============================================================================
.. slicer.rst: data slicer, error slicer and threshold DAC design notes
.. =============================================================================

1. Design
=========

Both slicers are npn13G2 CML. A cascoded preamp (cascode bases at 0.88 vcc,
about vcc - 0.3 V, from an rppd divider) drives a master-slave latch pair
that samples on the rising edge of a gated clock. The gated clock comes from
a gate latch, transparent while the 10 GHz clock is low, and an AND whose
upper pair takes the clock directly. The data slicer has the same gate with
its enable tied on (divider taps 150 mV apart), so the clock paths of the two
slicers are the same circuit and load.

The data-slicer preamp has sixteen single-emitter input devices a side. The
kit models emitter-area mismatch per instance (10 % sigma whatever Nx is), so
only separate devices average it. The error-slicer preamp has split tails with
470 ohm between the emitters. thrdac pulls its currents from the cascode
emitters (thp, thn), and a fixed 63-unit sink on thp cancels thn at code 0,
so the threshold is about 2 x code x 3.125 uA x 630 ohm (4 mV a code) and is
zero at code 0. The threshold LSB has not been measured yet. 30 fF cap_cmim
on the error-preamp outputs matches its delay to the data preamp's.

The gate, latch pair and bias sections of cells/slicer.sp and
cells/errslicer.sp were first written out by a scratch script so that they
start identical; the script is not kept, the two cells are edited by hand,
and those sections must be kept alike.

Latches and the AND swing 180 mV a side, not the 250 mV of the interface,
because the collector resistance of a single-emitter device adds up to 0.06 V
to the inner forward Vbc. Followers sink into rppd resistors. Tails are
sg13_lv mirrors of a 25 uA unit, and tails with drains near 0.75 V run about
15 % above their ratio.

2. Results
==========

Every figure below was made with scripts/ngrun.py in runs/slicer/. The offset
under mismatch comes from a scratch script (runs/slicer/mc.py, not committed), which swaps the kit's corner
libraries for their mismatch versions at typ with ``.option seed`` 1 to 12,
as the mismatch row does.

The offset bench gives the following (benches/slicer.sp).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - cold
     - typ, mismatch, seeds 1 to 12
   * - offset_mv (limit 5)
     - 0.19
     - 0.10
     - 2.58 largest, 1.1 sigma (signed)
   * - hysteresis_mv
     - 2.16
     - 1.97
     - 1.95 to 2.35

The strobe bench gives the following (benches/strobe.sp, then
benches/strobe_post.py on the run folder). Ten 8-UI frames are counted, with
the window crossing 10 ps and 50 ps after the clock edge in two error slicers.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - strobes_per_8ui, minimum and maximum (must be 1)
     - 1, 1
     - 1, 1
     - 1, 1
   * - runts (must be 0)
     - 0
     - 0
     - 0
   * - strobe_phase_ps (target within 5)
     - 2.3
     - -0.6
     - 2.5
   * - strobe_clock_phase_ps
     - -0.8
     - -2.5
     - -0.7
   * - idle_glitch_pct
     - 37
     - 41
     - 40
   * - decisions_differing
     - 0
     - 0
     - 0

strobe_phase_ps compares sampling instants referred to the input, so it is
the gated-clock phase at the master clock pairs less the preamp delay of each
slicer. A runt is a gated-clock excursion through 0 V differential that misses
the full level or a 30 ps width. The strobe bench was not run at cold.

The operating point was taken at each corner's own temperature with static
clock and input (scratch decks in runs/slicer/, not committed).
Supply currents are from vcc, with 50 uA of iref from vdd in each block.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - cold
     - slow
     - fast
   * - slicer vcc current, mA (budget 9)
     - 7.34
     - 6.49
     - 6.86
     - 7.88
   * - errslicer and thrdac vcc current, mA (budgets 6 and 0.3)
     - 6.05
     - 5.35
     - 5.76
     - 6.57
   * - largest npn13G2 Vce, V
     - 1.11
     - 1.10
     - 1.03
     - 1.20
   * - largest forward Vbc, V
     - 0.24
     - 0.23
     - 0.28
     - 0.20
   * - smallest tail Vds - Vdsat, V
     - 0.068
     - 0.087
     - 0.031
     - 0.086

The thrdac share of the second row is its 197 uA of output current. The
smallest margin is the fixed 63-unit sink of errslicer at slow.

3. Design failures
==================

The failures met while designing are listed with their cause and fix.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - AND lower pair at 1.58 V Vce at typ
     - its collector went straight to the output
     - npn13G2 cascode XQAK, base at 0.94 vcc
   * - forward Vbc 0.33 V in the slave hold pair
     - 275 mV swing plus I times rc of a single emitter
     - 180 mV swings, two-emitter devices above 0.5 mA
   * - tail margin 36 mV at slow in cascoded follower sinks
     - vcasc leaves about 0.22 V under the cascode
     - rppd follower sinks, rppd divider for the cascode bases
   * - offset 6.4 mV in one of twelve mismatch samples
     - eight input devices a side, one device a place in the master
     - sixteen input devices a side, master devices in pairs
   * - offset biased by 1.6 mV with a single up and down ramp
     - npn13G2 self-heating (about 5 ns) after unequal times in each state
     - up, down and up ramp, reading the last two crossings
   * - a negative offset meeting a lone max fails the row
     - sign of the figure
     - offset_mv is printed as a magnitude
   * - 190 mV glitch on the disabled gated clock
     - clock on the AND lower pair, floating upper-pair emitters
     - clock moved to the AND upper pair
   * - strobe_phase_ps 7.9 at typ
     - degenerated error preamp 8 ps faster than the data preamp
     - 30 fF cap_cmim on each error-preamp output
   * - errslicer fixed sink 37 % low
     - w=1u unit mirrored from a w=8u reference
     - the 25 uA tail unit of the block
   * - thrdac source margin 19 mV at slow
     - w=2u unit at 3.125 uA
     - w=4u unit

4. Open items
=============

* The disabled gated clock still rises by 37 % to 41 % of its swing at each
  clock edge. The gate latch's tail current dips while its clock pair
  crosses, the latched enable moves in common mode, and the AND's tail
  capacitance turns that into a current step on gkp. The glitch does not
  reach 0 V differential and no decision changed, but it is large.
* The errslicer operating point at cold does not converge with ngspice's
  default of 100 DC iterations. It converges with ``.option itl1=1000``.
* Hysteresis is about 2 mV, of which about 1.4 mV is electrical memory of the
  master latch and the rest self-heating.
* The op limits were checked at each corner's own temperature only, not at
  both -10 C and 100 C for every corner.
