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
emitters (thp, thn). Its fixed sink of 63 units on thp cancels the 63 clear
units on thn at code 0, and one keep-alive unit on each side keeps both nodes
biased at every code. At code c the two sides differ by 2c units of 3.125 uA,
which act through half of 2 re + 470 ohm (about 290 ohm), so the threshold is
zero at code 0 and the LSB is 1.79 mV at typ (section 5). 30 fF cap_cmim on
the error-preamp outputs matches its delay to the data preamp's.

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

Every figure below was made with scripts/ngrun.py, except the offset under
mismatch, which comes from ``signoff sim signoff/viotap.toml slicer --corner
typ`` (the kit's mismatch libraries at typ with ``.option seed`` 1 to 10).
Both benches take their reference currents and vcasc from the bias block,
and the slicer bench loads the data slicer with the first demux12 of the tree
(section 6).

The offset bench gives the following (benches/slicer.sp).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - cold
     - typ, mismatch, seeds 1 to 10
   * - offset_mv (limit 5)
     - 0.10
     - 0.19
     - 2.38 largest, 1.46 rms (signed)
   * - hysteresis_mv
     - 2.34
     - 2.16
     - 1.96 to 2.37

The signed offsets of the ten mismatch samples are listed below, in mV.

.. list-table::
   :header-rows: 1

   * - Seed
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - offset_signed_mv
     - 1.68
     - 1.19
     - 2.38
     - -2.18
     - -0.89
     - 0.00
     - 1.56
     - 0.88
     - -1.48
     - 0.59

The strobe bench gives the following (benches/strobe.sp, then
benches/strobe_post.py on the run folder). Ten 8-UI frames are counted, with
the window crossing 10 ps and 50 ps after the clock edge in two error slicers.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
   * - strobes_per_8ui, minimum and maximum (must be 1)
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - runts (must be 0)
     - 0
     - 0
     - 0
     - 0
   * - strobe_phase_ps (limit 5)
     - 2.41
     - -0.35
     - 2.48
     - 2.27
   * - strobe_clock_phase_ps
     - -0.82
     - -2.49
     - -0.73
     - -1.20
   * - idle_glitch_pct
     - 37.3
     - 41.3
     - 40.2
     - 40.9
   * - decisions_differing
     - 0
     - 0
     - 0
     - 0

strobe_phase_ps compares sampling instants referred to the input, so it is
the gated-clock phase at the master clock pairs less the preamp delay of each
slicer. A runt is a gated-clock excursion through 0 V differential that misses
the full level or a 30 ps width.

The operating point was taken at each corner's own temperature from a scratch
deck (not committed) holding the bias block, the data slicer, the error slicer
with its enable on and thrdac at code 0, with the input at its common mode and
the clock static in each phase. The table gives the worse of the two phases.
At slow the operating point with the clock low does not converge (NaN in the
npn13G2 self-heating), so that phase was read 3 ns after a clock step from the
clock-high operating point. Supply currents are from vcc.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - cold
     - slow
     - fast
   * - slicer vcc current, mA (budget 9)
     - 7.22
     - 6.45
     - 6.76
     - 7.95
   * - errslicer and thrdac vcc current, mA (budgets 6 and 0.3)
     - 6.04
     - 5.39
     - 5.56
     - 6.65
   * - largest npn13G2 Vce, V
     - 1.08
     - 1.12
     - 1.02
     - 1.12
   * - largest forward Vbc, V
     - 0.28
     - 0.28
     - 0.29
     - 0.27
   * - smallest tail Vds - Vdsat, V
     - 0.140
     - 0.139
     - 0.095
     - 0.165

thrdac draws no vcc current of its own. Its 200 uA at code 0 flow through the
error-slicer cascodes and are counted in the second row. The largest forward
Vbc is in the data slicer's master clock pair (XQMC1) while the clock is low.
The smallest margin is thrdac's bit-2 source (XMT2) at code 0.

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

5. Threshold DAC and threshold at code 0
========================================

The 63-unit fixed sink that cancels the clear bits at code 0 is placed in
thrdac, not in errslicer. It is 63 of thrdac's own units (w=4u l=1u,
3.125 uA) on thrdac's reference, and it feeds dp through an always-on switch
of the bit switches' density (w=8u, as bit 5's w=4u for 32 units), so its
drain follows the bit sources' drains at every corner. One further unit on
each side (keep-alive) keeps dp biased at code 0 and dn at code 63. At code
c, thp carries 64 + c units and thn 64 - c units, so the threshold is
2 c units times half of 2 re + 470 ohm (about 290 ohm), 1.8 mV a code at typ,
and both cascodes carry 200 uA at code 0. The errslicer and thrdac total
current is unchanged apart from the 6 uA of keep-alive, but 200 uA of it has
moved from errslicer to thrdac.

The threshold bench (benches/errslicer.sp, then benches/errslicer_post.py)
uses the bias block, a 10 GHz clock and a held-on enable through 50 ohm. At
code 0 and then at code 32 the input ramps up, down and up over 40 mV in 8 ns
ramps. Each of the down and second up levels is the mean of the input at the
deciding clock and the clock before, so it is read to within 0.25 mV (half of
the 0.5 mV ramp step a clock). The threshold is the mean of the two levels and
the LSB is the code-32 threshold less the code-0 threshold, over 32. It takes
about 50 CPU seconds a corner. The bench gives the following.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
   * - threshold0_mv
     - 0.50
     - 0.50
     - 0.50
     - 0.75
   * - threshold32_mv
     - 57.7
     - 64.7
     - 52.5
     - 59.0
   * - lsb_mv
     - 1.79
     - 2.01
     - 1.62
     - 1.82
   * - threshold0_lsb (at most 1)
     - 0.28
     - 0.25
     - 0.31
     - 0.41
   * - hysteresis0_mv
     - 10.6
     - 11.6
     - 9.6
     - 11.1

With the former cells (fixed sink in errslicer, mirrored from its 25 uA tail
unit on its own reference) the same bench read -2.0 mV (1.09 LSB) at typ,
-2.5 mV (1.21 LSB) at slow and -0.5 mV (0.26 LSB) at cold.

A DC sweep of all 64 codes with thp and thn held at 1.35 V and vcasc from the
bias block (scratch deck, not committed) gives the following for thrdac
alone, in LSB of I(thp) - I(thn).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
   * - LSB, uA
     - 6.08
     - 5.97
     - 6.26
     - 5.70
   * - I(thp) - I(thn) at code 0, LSB
     - 0.09
     - 0.13
     - 0.06
     - 0.18
   * - smallest and largest step, LSB
     - 0.94, 1.05
     - 0.92, 1.09
     - 0.95, 1.04
     - 0.91, 1.13
   * - largest INL, LSB
     - 0.19
     - 0.23
     - 0.16
     - 0.22

At typ the source drains sit at 0.275 V to 0.29 V against the reference
diode's 0.28 V, and the fixed sink runs at 3.12 uA a unit, as bit 5 does. A
vcasc made from a diode plus an ideal 0.25 V, as the strobe bench had before
section 6, sits 60 mV to 130 mV lower and brings the LSB about 9 % down. At
slow with the bias block's vcasc (1.05 V), the smallest saturation margin
among thrdac's sources is 83 mV at code 63, where dp carries 127 units, and
107 mV at code 0.

5.1 Hysteresis of the error slicer
----------------------------------

Strobed at every clock, the error slicer shows 10.6 mV of hysteresis at typ
in this bench, against 2.2 mV for the data slicer in its own bench. The error
preamp's DC gain is 0.84 (degenerated pair into 250 ohm), against about 7 for
the data preamp (1.2 mA a side into 150 ohm), so the master latch's memory at
its input is referred to the slicer input almost unattenuated. With npn13G2
self-heating off the figure is 9.1 mV, and without the 30 fF delay-matching
capacitors it is 9.6 mV. The threshold is read as the mean of the down and up
levels, so the hysteresis does not move it. It stays an open item.

5.2 Design failures
-------------------

The failures met in this work are listed with their cause and fix.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - dp of thrdac without a DC path at code 0, dn at code 63
     - every unit steered to the other side
     - one keep-alive unit on each side
   * - threshold -2.0 mV (1.09 LSB) at code 0 at typ, -2.5 mV at slow
     - fixed sink on errslicer's reference and tail unit, at another drain
       voltage than the thrdac bits
     - 63 thrdac units on thrdac's reference behind a scaled always-on switch
   * - the last code-0 ramp read as longer than the code span
     - ramps were found by slope sign, and the code step moves the input the
       same way
     - ramps found as runs of one slope

6. Bias block and demultiplexer load in the slicer benches
==========================================================

The slicer and strobe benches used to take ideal 50 uA references and a vcasc
made from a diode on 100 uA plus an ideal 0.25 V, which sits 60 mV to 130 mV
below the bias block's vcasc. The slicer bench also loaded the slicer with
20 fF a side and an npn13G2 pair on an ideal 1 mA sink. Both benches now take
their references and vcasc from one bias block at the outputs the lane uses,
as listed below. Unused outputs share one diode load per kind.

.. list-table::
   :header-rows: 1

   * - Cell
     - Bias output
     - Bench
   * - slicer
     - iref12
     - both
   * - errslicer
     - iref13
     - strobe (first error slicer)
   * - thrdac
     - iref14
     - strobe (first error slicer)
   * - errslicer and thrdac, second pair
     - iref29, iref30 (spare in the lane)
     - strobe
   * - div2, first divider
     - iref18
     - slicer
   * - demux12, first stage
     - iref21
     - slicer

In the slicer bench the data slicer drives the first demux12 of the tree,
clocked from the slave output of a div2 (d1b) as in the tree, with the tree's
wire loads (15 fF a side on d1, 10 fF on d1b). The divider takes its own copy
of the 10 GHz clock behind 50 ohm, as the tree's clock buffer gives it in the
lane, and its reset is held through the operating point and released at
0.5 ns. A check run at typ saw d1b toggle at 5 GHz from 0.59 ns and the
demux12 outputs swing 0.25 V a side. In the lane d1 also clocks the
second divider and the window, which the bench leaves out. The slicer bench
now takes about 115 CPU seconds a run at typ, against 35 before, because the
divider and demux12 switch under the 1 ps step limit of the offset run. The
strobe bench keeps its stand-in loads on the slicer outputs, because its
figures are read on the gated clocks and the preamps. Both benches give the
bias block's typ levels as ``.nodeset`` (section 6.1). In the strobe bench
it changes no figure, and the operating point at fast no longer needs source
stepping.

The former strobe bench gave the figures below. Its strobe counts, runts and
decisions were the same as now.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
   * - strobe_phase_ps
     - 2.38
     - -0.48
     - 2.52
     - 2.28
   * - strobe_clock_phase_ps
     - -0.82
     - -2.52
     - -0.74
     - -1.21
   * - idle_glitch_pct
     - 37.2
     - 41.3
     - 40.4
     - 41.1

The former slicer bench gave 0.19 mV of offset and 2.16 mV of hysteresis at
typ, and 0.10 mV and 1.97 mV at cold. Under mismatch it gave 1.59 mV at most
over seeds 1 to 10 (0.86 mV rms) and 1.96 mV to 2.34 mV of hysteresis. Its
deck holds fewer devices, so a seed there draws other values than the same
seed now. The rms of 1.46 mV now is 1.7 times the former, a variance ratio of
2.9, which ten draws a side give by chance more often than one time in
twenty (F test), so it is not taken as an effect of the new load.

6.1 Design failures
-------------------

The failures met in this work are listed with their cause and fix.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - slicer_offset not measured, seed 2 reads 99 mV
     - the operating point fails on a NaN in the npn13G2 self-heating, then
       gmin and source stepping and ngspice's transient operating point fail
     - ``.nodeset`` of the bias block's typ levels
   * - seeds 5, 6 and 9 read 99 mV with a transient operating point from 0 V
       (``optran 0 0 0 0.2n 300n 0``), seed 6 also with ``method=gear``
     - the transient from 0 V stops with too small a time step
     - the same nodeset, without optran
