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
zero at code 0 and the LSB is 1.79 mV at typ (section 5). That degenerated
stage has a gain of only 0.84, so a second stage follows it. Followers of
four single-emitter devices a side (0.5 mA a side into rppd) keep the second
stage's input capacitance off the 250 ohm loads and shift the signal down to
the data preamp's levels. The second stage is a pair of four single-emitter
devices a side on a 1.2 mA NMOS tail, cascoded at 0.94 vcc, into 150 ohm
loads under a 50 ohm common resistor. The whole error preamp has a DC gain of
2.5 at typ, 1.9 at slow and 3.0 at fast (section 7).

In both slicers two npn13G2 (Nx = 2, base tied to emitter, no current) run
crosswise from each slave output to the opposite track base, qp to mlp and qn
to mln. Their collector-base capacitance matches that of the slave's track
pair, whose charge would otherwise pull the transparent master toward the
last decision as the track pair switches at the strobe edge.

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

The figures of this section are those of the cells before the repair of
section 7 (the neutralising pair, the error slicer's second stage), which
gives the present ones. Every figure below was made with scripts/ngrun.py, except the offset under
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
     - 30 fF cap_cmim on each error-preamp output, since replaced by the
       second stage's own delay (section 7)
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
* Before the neutralising pair of section 7 the data slicer's hysteresis was
  about 2 mV, of which about 1.4 mV was electrical memory of the master latch
  and the rest self-heating. With the pair it is about 1.1 mV.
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
code 0 and then at code 32 the input ramps up, down and up over 24 mV in 8 ns
ramps (40 mV before section 7). Each of the down and second up levels is the
mean of the input at the deciding clock and the clock before, so it is read
to within 0.15 mV (half of the 0.3 mV ramp step a clock). The threshold is
the mean of the two levels and the LSB is the code-32 threshold less the
code-0 threshold, over 32. It takes about 50 CPU seconds a corner. The
figures below are those of the former cell with 40 mV ramps. Section 7 gives
the present ones.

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

Strobed at every clock, the error slicer showed 10.6 mV of hysteresis at typ
in this bench, against 2.2 mV for the data slicer in its own bench. Its
preamp was then the degenerated stage alone, with a DC gain of 0.84, so the
master latch's memory and the slave's kickback reached the slicer input
almost unattenuated. The neutralising pair alone brought the figure to
4.6 mV at typ, and the second stage to about 1.6 mV. Section 7 gives the
figures at every corner. The threshold is read as the mean of the down and
up levels, so the hysteresis does not move it.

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

7. Strobed decisions and the second preamp stage
================================================

In the lane the error slicer strobes one UI in eight. Between strobes its
master latch is transparent and follows the input, and its slave holds the
last decision. The third design review (R5.3) found that it decided against
samples 1 mV to 5 mV above the threshold when its previous decision was 0.
As the slave's track pair switches at the strobe edge, its collector-base
charge pulled the master about 7 mV toward the last decision, and the error
preamp's gain of 0.84 let the master's memory of the UI before the strobe
reach the input almost unattenuated. The every-clock threshold bench never
met that case.

The repair has three parts: the neutralising pair in both slicers
(section 1), the second stage behind followers (section 1), and the removal
of the 30 fF delay-matching capacitors, whose place is taken by the second
stage's own delay.

7.1 Strobed bench
-----------------

The strobed bench (benches/errstrobe.sp, then benches/errstrobe_post.py)
runs the error slicer and thrdac on the bias block with the 10 GHz clock and
the one-in-eight window of the strobe bench, at the threshold code that the
logic trained in the lane at each corner, listed below. The deck picks the
code from the corner's temperature and vcc, and the post script fails when
the code does not match the corner it ran at. The runs of this section up
to 22 December used the codes of the CI run at 6c22ccc (48, 34, 47 and 55);
the bench now runs at the codes that the logic trained in the lane on the
model with noise and the step term of the threshold in service (section
8.1), in the CI run at c7e01ab. That run's strobed bench ran at 47 for fast,
the code that the bench model trains at fast at 100 ppm, while the lane,
at 0 ppm, trains to 42; the bench was then set to 42, which was run on its
own (below).

.. list-table::
   :header-rows: 1

   * - Corner
     - typ
     - slow
     - fast
     - cold
   * - threshold code
     - 45
     - 33
     - 42
     - 52

A DC sweep of the input, with the clocks at rest, first finds the threshold
as the zero crossing of the preamp output (prep - pren), and the transient
then runs at that threshold. Each test frame of 8 UI holds its first seven
UIs where they pull the master against the strobed UI: at minus the
threshold less 60 mV ahead of a UI at threshold + delta, and at twice the
threshold ahead of a UI at threshold - delta. A set-up frame strobed 40 mV
from the threshold comes before each test frame and leaves the slave holding
the opposite decision (opposite cases) or the same one (same cases),
whatever the test before decided. A third kind, the level cases, holds its
whole frame at the strobed level with no transition, after the opposite
decision, as many of the lane's strobes see it. delta is +-1, +-2, +-3 and
+-5 mV in each kind, so the run holds 49 strobes in 392 UI
(benches/errstrobe_stim.py writes the input block). The decision is read 4 UI after its strobe and
counts as wrong below 0.1 V differential. ``wrong_decisions`` counts wrong
decisions at 2 mV or more (one threshold LSB is 1.62 mV to 2.01 mV over the
corners), set-up frames included, and ``wrong_decisions_1mv`` those at 1 mV.
The post script also fails when the strobes are not one a frame at their
planned clock edges, or when a strobed UI lies more than 0.3 mV from its
planned delta.

Every run of this section was made with ``signoff sim signoff/viotap.toml
BENCH --corner CORNER`` on the working tree of 22 December 2026. The
"before" runs used the cells and benches of commit c814481 (the strobed
bench copied in), the "after" runs commit 73f42f6 and, for the threshold
bench, commit 02ff1d9 (24 mV ramps). The strobed bench gives the
following.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
   * - threshold_mv (preamp zero crossing), after
     - 86.93
     - 68.28
     - 78.43
     - 101.59
   * - wrong_decisions (2 mV and more, limit 0), before
     - 5
     - 6
     - 4
     - 6
   * - wrong_decisions_1mv, before
     - 2
     - 2
     - 2
     - 3
   * - wrong decisions in opposite and same cases, before
     - 7, 0
     - 8, 0
     - 6, 0
     - 8, 1
   * - wrong_decisions and wrong_decisions_1mv, after
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0

Before the repair the opposite cases failed at every corner, up to +-3 mV
at fast, +5 mV at typ and +-5 mV at slow and cold, and one same case failed
(+1 mV at cold). The run took 44 CPU seconds at typ with 33 strobes (a DC
sweep of 91 points and 26.6 ns of transient at steps of at most 2 ps), so
the four corners add about 3 CPU minutes to a sign-off run and the four
mismatch samples of the threshold bench about 4 more. With the level cases
(39.4 ns of transient) a run took 59 s of wall time at typ, four corners
side by side; every level case decided correctly at typ, slow, fast and
cold (``signoff sim`` of errstrobe on the working tree of 22 December,
wrong_level 0).

At the codes of the table (``signoff sim`` of errstrobe at each corner on
the working tree of 23 December, cells as at c7e01ab) the bench found its
threshold at 81.39 mV (typ, code 45), 66.26 mV (slow, 33), 70.00 mV (fast,
42) and 95.86 mV (cold, 52), and every one of the 49 strobes decided
correctly at each: wrong_decisions, wrong_decisions_1mv, wrong_opposite,
wrong_same and wrong_level all 0. The same zeros came at 78.43 mV (fast, 47,
also in the CI run at c7e01ab) and 92.25 mV (cold, 50, the code of the CI
run at 87f97e5).

The error preamp's DC gain at the threshold, from the sweep, is 2.48 at typ,
1.92 at slow, 2.97 at fast and 2.68 at cold, against 0.84 before.

7.2 Other benches
-----------------

The threshold bench gives the following after the repair (24 mV ramps). The
figures before are those of section 5 (40 mV ramps, 0.5 mV a clock).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
   * - threshold0_mv
     - 0.60
     - 0.60
     - 0.45
     - 0.75
   * - threshold32_mv
     - 57.84
     - 64.87
     - 52.75
     - 59.04
   * - lsb_mv
     - 1.789
     - 2.008
     - 1.634
     - 1.821
   * - threshold0_lsb (at most 1)
     - 0.34
     - 0.30
     - 0.28
     - 0.41
   * - hysteresis0_mv, hysteresis32_mv
     - 0.98, 1.28
     - 1.58, 1.58
     - 0.68, 0.68
     - 1.28, 1.28
   * - hysteresis_lsb (at most 1), after
     - 0.71
     - 0.79
     - 0.41
     - 0.70
   * - hysteresis0_mv, hysteresis32_mv, before
     - 10.63, 11.13
     - 11.63, 12.13
     - 9.63, 9.63
     - 11.13, 11.63

Under mismatch at typ (seeds 1 to 4, the row errslicer_offset, printed and
not gated) the error slicer's threshold at code 0 is 5.10, -9.15, 9.75 and
3.15 mV, with hysteresis of 0.08 to 1.58 mV. The former cell in the former
bench (40 mV ramps, seeds 1 to 4, one scratch run) read -0.25, -3.25 and
-5.75 mV, and its second sample decided nothing on the down ramp, so its
threshold lay beyond about -14 mV. Under mismatch the first stage alone
already gives offsets of several mV, and the four-device followers and
second stage add to them.

The strobe bench gives the following, before and after.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
   * - strobe_phase_ps (limit 5), before
     - 2.41
     - -0.38
     - 2.45
     - 2.10
   * - strobe_phase_ps, after
     - 0.90
     - -4.35
     - 2.27
     - -0.96
   * - preamp_delay_error_ps, before
     - 7.17
     - 10.00
     - 5.01
     - 8.37
   * - preamp_delay_error_ps, after
     - 8.73
     - 13.98
     - 5.22
     - 10.93
   * - preamp_delay_data_ps, after (before within 0.02 ps)
     - 9.75
     - 12.12
     - 7.89
     - 11.22
   * - strobe_clock_phase_ps, before and after
     - -0.76, -0.72
     - -2.51, -2.48
     - -0.77, -0.73
     - -1.31, -1.25
   * - idle_glitch_pct, before and after
     - 36.7, 36.8
     - 41.1, 41.4
     - 40.1, 40.2
     - 41.1, 41.1

Strobe counts (1 and 1), runts (0) and decisions_differing (0) are the same
before and after at every corner. The second stage's delay follows the
corners more than the data preamp's, so strobe_phase_ps spans -4.35 ps at
slow to 2.27 ps at fast, inside the +-5 ps row but with 0.65 ps to spare at
slow.

The data slicer's offset bench gives the following, before and after the
neutralising pair. At slow the run stops with too small a time step at
15.65 ns in the first demux12 (XQ5HN) both before and after, so the bench
prints 99 mV there. Only its typ mismatch row is in the sign-off.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
   * - offset_mv, before and after
     - 0.21, 0.40
     - no result
     - 0.40, 0.40
     - 0.20, 0.39
   * - hysteresis_mv, before and after
     - 2.28, 1.08
     - no result
     - 1.85, 1.02
     - 2.29, 1.11

Under mismatch (seeds 1 to 10 at typ) the largest offset is 2.38 mV before
and after (limit 5). The signed offsets after are 1.79, 1.21, 2.38, -1.97,
-0.79, 0.20, 1.55, 0.98, -1.19 and 0.61 mV, and the hysteresis is 0.68 mV to
1.47 mV, against 1.96 mV to 2.37 mV before.

7.3 Currents and levels
-----------------------

The operating point was read from a scratch deck (not committed) holding the
bias block, both slicers and thrdac, with each slicer on its own vcc source,
at codes 0 and 63, differential inputs of -300, 0 and +300 mV and the clock
static in each phase, at each corner's own temperature. One of the twelve
points at typ (code 0, -300 mV, clock low) ended in a NaN of the npn13G2
self-heating and is left out. Currents are from vcc and include thrdac's
0.4 mA, which flows through the error slicer's cascodes. Each current is the
larger of the two clock phases at 0 V input. The same deck with the former
cells gives 6.04 mA for the error slicer at typ, as section 2 does.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
   * - errslicer and thrdac vcc current, mA, after (budgets 6 and 0.3)
     - 8.35
     - 7.67
     - 9.24
     - 7.39
   * - the same, before (section 2)
     - 6.04
     - 5.56
     - 6.65
     - 5.39
   * - slicer vcc current, mA (the pair carries no current)
     - 7.22
     - 6.66
     - 7.95
     - 6.45
   * - largest forward Vbc of the new devices, V
     - 0.24 (XQBP1)
     - 0.27 (XQBP4)
     - 0.23 (XQBP1)
     - 0.24 (XQBP4)
   * - largest Vce of the new devices, V
     - 1.11 (XQFAP4)
     - 1.05 (XQFAP4)
     - 1.15 (XQFAP1)
     - 1.15 (XQFAP1)

The error slicer draws about 2.3 mA more than before (0.5 mA in each
follower side, 1.2 mA in the second stage), 8.4 mA with thrdac at typ. The
largest Vbc of the new devices is in the second-stage pair at code 63 and
-300 mV, where the first stage is fully switched. The neutralising devices
see at most 0.19 V of forward Vbc with no current. At +-300 mV the first
stage's input pair of the error slicer reaches 0.30 V at fast and cold, and
the data slicer's input pair 0.31 V at cold. Neither pair changed, and the
lane's operating point, which the op bench reads, holds the inputs near
0 V.

7.4 Design failures
-------------------

The failures met in this work are listed with their cause and fix. The
figures are from the strobed bench unless named.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - at typ, 7 wrong decisions, all after the opposite decision, from
       +1 mV to +5 mV and -1 mV to -3 mV
     - the slave's kickback into the transparent master and the preamp's
       gain of 0.84
     - neutralising pair (hysteresis 10.6 mV to 4.6 mV at typ, threshold
       bench) and a second stage
   * - second stage (four devices a side at 1.2 mA into 150 ohm under
       50 ohm) driven straight from the 250 ohm loads: wrong at -1 mV at
       typ, at +-1, +-2 and +3 mV at slow, at -1 to -3 mV at cold, in both
       kinds of case
     - the second stage's input capacitance on the 250 ohm loads and its
       slow output; at cold the master still held 15 mV to 35 mV of the UI
       before at the strobe (scratch probe of ap, prep and mlp)
     - followers between the stages, second stage cascoded at 0.94 vcc
   * - the same with 200 ohm second-stage loads: wrong at +-1 and +-2 mV
       at typ in both kinds
     - a slower second-stage output
     - 150 ohm loads
   * - hysteresis_lsb 1.065 at slow (2.13 mV) with 40 mV ramps
     - each level read to 0.25 mV; 300 ohm first-stage loads, a 1.8 mA
       second stage and the input pair's self-heating off all read the same
       2.13 mV, and all of the error slicer's self-heating off 1.13 mV
     - 24 mV ramps: 1.58 mV (0.79 LSB)
   * - the strobed UI read 0.73 mV off at a strobe
     - the flatness check spanned +-25 ps, into the input's settling after
       its edge
     - +-10 ps

7.5 Open items
--------------

* The lane was not run with the repaired cells, so the error stream that
  the logic trains on is still not shown on transistors.
* Under mismatch the error slicer's threshold at code 0 reaches 9.75 mV in
  four samples. The error offset only shifts the trained threshold code, but
  it takes up to five codes of the 63.
* strobe_phase_ps at slow is -4.35 ps against the +-5 ps row.
* The slicer bench stops at slow (time step too small in the first demux12),
  before the repair as after it.
* The fit's slicer run reads the error preamp at prep and pren, which are now
  the second stage's outputs, so its threshold line needs no change. Its
  error_hysteresis will drop with the cell.

8. Error threshold in service
=============================

The lane's compare of error decisions (row errslicer_lane_disagree) misses at
typ and fast, while the strobed bench decides correctly down to 1 mV. The
typ lane's slicer input from the CI run at ea23c0e was replayed as an ideal
differential source into a scratch copy of the strobed bench (errslicer,
thrdac and the bias block at code 47, clock and window aligned to the lane's
strobes, runs/es_replay, not committed). The replay reproduces the lane's
miss at 16.17 ns and every other decision but one: at 12.17 ns, on a steep
edge, it decides 0 where the lane decided 1. The fast lane was not replayed.
The runs below each change one thing in that copy.

.. list-table::
   :header-rows: 1

   * - Replay run (typ, code 47)
     - Decision at 16.17 ns (+3.25 mV)
     - Other near samples
   * - as the lane
     - 0, as in the lane
     - +3.25 mV at 12.17 ns also decides 0
   * - input 2 mV higher
     - 0
     - 12.17 ns decides 1
   * - input 4 mV higher
     - 1
     - -1.91 mV at 18.57 ns decides 0
   * - 50 ohm source instead of ideal
     - 0
     - as the lane
   * - self-heating off in every npn13G2 of errslicer
     - 1
     - every near sample follows the fit's threshold
   * - self-heating off in the second preamp stage only
     - 0, after a slow decision
     - 11.37 and 12.17 ns decide 1
   * - self-heating off in the first preamp stage only
     - 0
     - 12.17 ns decides 1

By the input steps at which the near samples change their decision (0, 2,
4, 6 and 8 mV), the error slicer's threshold in the lane sat 2 to 7 mV above
the fit's, about 4.5 mV (2.5 LSB) at most samples. The cause is npn13G2
self-heating, with a thermal time constant of about 4.9 ns in the card
(rth about 11.4 K/mW at Nx 1, cth 0.43 pJ/K). In service the threshold sits
at the cursor and the lane's input lies below it 73 to 81% of the time, so
one side of each pair runs hotter. The strobed bench's frames are balanced
about the threshold and never reach that state. The design review (R7.3)
gives the shares of the preamp's second stage, the master latch's track
pair and the input pair as 1.75, 1.0 and 1.0 mV from scratch runs; they were
not run here, and the replay above turned self-heating off in whole stages
only.

The fit now measures the threshold in service in its ``ladder`` run
(doc/notes/fit.rst, section 2.6) and the model carries it as the rest
threshold plus ``error_shift`` plus ``error_history`` h, where h is the 4.9 ns
low-pass of the sign of the input against the rest threshold
(doc/notes/model.rst, section 1.5). The lane's compare takes that threshold
at each strobe, from the history of its own slicer input. The fits gave the
figures below (``python3 -m viotap.fit`` with the fit of commit 0f20f30 at
typ and fast). Wider scratch ladders, from -2 to 14 mV in the same frames,
gave lines through the same region at slow and cold (scratch runs, not
committed).

.. list-table::
   :header-rows: 1

   * - Corner
     - ``error_shift``
     - ``error_history``
     - Threshold in service at h = -0.5, above rest
   * - typ
     - 5.22 mV
     - -1.75 mV
     - 6.10 mV
   * - fast
     - 5.24 mV
     - -1.80 mV
     - 6.14 mV
   * - slow (scratch ladder)
     - 4.78 mV
     - -3.30 mV
     - 6.43 mV
   * - cold (scratch ladder)
     - 3.22 mV
     - -1.75 mV
     - 4.09 mV

The lane at typ (``signoff sim signoff/viotap.toml lane_long --corner typ``
at commit 41ab824) trained to threshold code 45 with the noisy model. Its h
at the strobes ran from -0.89 to -0.36, and 15 of its 18 strobes agreed with
the threshold in service, 2 were near and one disagreed: at 18.575 ns, with
h = -0.50, it decided 1 on a sample 3.21 mV below the threshold in service,
2.9 mV above the rest threshold. A sample 0.44 mV above the rest threshold
decided 0 in the same run. So at that strobe the threshold in service lay
between 0.4 and 2.9 mV above rest, where the ladders put it at 6.1 mV.

The CI run at commit 87f97e5 gave the compare below at every corner. The
ladders gave ``error_history`` -1.75 mV at every corner, the weight whose
gap between the two decisions was widest, so the weight is weakly set by
these ladders.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, rest threshold
     - ``error_shift``
     - Mean h
     - Agree, near, disagree
     - Strobes not agreeing (sample less the threshold in service)
   * - typ
     - 45, 80.83 mV
     - 5.22 mV
     - -0.54
     - 15, 2, 1
     - +0.65 and +0.84 mV near, -3.21 mV decided 1
   * - slow
     - 34, 67.92 mV
     - 5.20 mV
     - -0.47
     - 17, 1, 0
     - -0.17 mV near
   * - fast
     - 42, 69.16 mV
     - 5.25 mV
     - -0.54
     - 16, 2, 0
     - -0.91 and +0.32 mV near
   * - cold
     - 50, 92.59 mV
     - 4.33 mV
     - -0.54
     - 15, 2, 1
     - -0.50 and +0.24 mV near, -3.68 mV decided 1

Every strobe that did not agree decided 1, on samples from 3.7 mV below to
0.8 mV above the threshold in service, so the ladders put the threshold a
few mV above the lane's.

The ladder whose frames average 0 V (four UIs at the negative cursor) puts
the threshold 5.2 mV above rest at h near 0. The strobed bench's frames sit
at the threshold, average about the threshold and decide within 1 mV of the
bench's swept threshold. A second history against 0 V was the next step
named here; the strobes themselves pointed elsewhere first.

8.1 The step into the strobed UI
--------------------------------

In the CI run at 87f97e5 every lane strobe that did not agree followed a UI
at the negative cursor: at typ the strobe at 18.575 ns (decided 1) sat 2.90
mV above the rest threshold after a UI 180.8 mV below it, while the strobe at
14.575 ns (decided 0) sat 0.44 mV above the rest threshold after a UI 0.85
mV above it; at cold the strobe at 18.593 ns decided 1 at 1.40 mV above rest
after a UI 187.4 mV below. The ladders put the UI before every strobe at 8
mV above the threshold, while about half the lane's strobes follow a UI at
the negative cursor. The bench did not present the lane's previous state.

A third ladder in the ``ladder`` run (doc/notes/fit.rst, section 2.6) holds
the second ladder's UIs with one at the negative cursor moved to just before
the strobe, a step d of about 160 mV into the strobed UI. In scratch runs of
the three ladders on each corner's slicer fit from the CI run at 87f97e5
(runs not committed), the third ladder decided 1 from 1.5 mV above rest at
typ, 3.5 mV at fast, -0.5 mV at slow and -1.5 mV at cold, against 5.5 to 6.5
mV for the second: the preamp still carries about 2 to 3.5% of a large step
into the strobed UI when it decides, which lowers the threshold after a UI
at the negative cursor. The model's threshold in service takes this as
``error_step`` d (doc/notes/model.rst, section 1.5), fitted with
``error_shift`` and ``error_history`` to the three ladders as one plane.

The fitted plane, applied to the lane records of the CI run at 87f97e5
(same codes, offline, with the lane's own d at each strobe), gave the
compare below. The fits are those of the scratch runs, with the third
ladder from -6 to 12 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``error_shift``
     - ``error_history``
     - ``error_step``
     - Agree, near, disagree
   * - typ
     - 5.17 mV
     - -1.75 mV
     - -0.0230
     - 16, 2, 0
   * - slow
     - 5.12 mV
     - -1.80 mV
     - -0.0315
     - 17, 1, 0
   * - fast
     - 5.22 mV
     - -1.75 mV
     - -0.0120
     - 17, 1, 0
   * - cold
     - 4.22 mV
     - -1.80 mV
     - -0.0345
     - 16, 1, 1

The one strobe still disagreeing at cold (17.793 ns) decided 0 on a sample
0.72 mV above rest after a UI 187.5 mV below it, 2.33 mV above the plane;
the input was still rising at 1.3 mV/ps at the sampling instant, while the
strobe at 18.593 ns, with the same step, had peaked (0.19 mV/ps) and decided
1. The edge into the strobed UI therefore matters as well as its step. Two
scratch variants on the same slicer fits showed how much (runs not
committed): with 60 ps edges between the ladders' levels instead of the
source's 41.7 ps, the planes (``error_step`` -0.0355 at typ and -0.041 at
cold) gave the same verdicts at both corners; with 100 ps linear ramps the
third ladder's threshold rose to about 8 mV above rest at typ and the planes
left three strobes disagreeing at typ and at cold. A term in the input's
slope at the instant, fitted on the source-edge and 100 ps ladders together,
left 9 (typ) and 11 (cold) ladder strobes off the fit, so the slope does not
act linearly and no slope term was taken. The fit keeps the source's edges.

The lane at typ with this fit (``signoff sim signoff/viotap.toml lane_long
--corner typ`` on the working tree of 23 December, commit 9efd17d) trained
to threshold code 45, interpolator code 13, and fitted ``error_shift`` 5.17
mV, ``error_history`` -1.75 mV and ``error_step`` -0.0235. Its compare gave
15 strobes agreeing, 3 near (-0.37, +0.21 and -1.74 mV from the threshold in
service) and none disagreeing; eye 114.45 mVppd, 0 bit errors, 1,558 CPU s.
The lane at cold (the same command and commit) trained to threshold code 52
(50 in the CI run at 87f97e5), delay code 5 and interpolator code 23, and
fitted 4.18 mV, -1.85 mV and -0.0345. Its compare gave 15 agreeing, 3 near
(-0.78, -1.51 and -1.65 mV) and none disagreeing; eye 138.66 mVppd, 0 bit
errors, 2,103 CPU s. At the strobe that disagreed in the offline compare
(17.79 ns, after a step of about 187 mV), this run's sample lay 4.44 mV
below the threshold in service at the new codes and decided 0.

The CI run at commit c7e01ab (``.ci/run`` on a clean clone with an empty
HOME) met errslicer_lane_disagree at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes (threshold, delay, interpolator)
     - ``error_shift``, ``error_history``, ``error_step``
     - Agree, near, disagree
     - Near strobes (sample less the threshold in service)
   * - typ
     - 45, 7, 13
     - 5.17 mV, -1.75 mV, -0.0235
     - 15, 3, 0
     - -0.37, +0.21, -1.74 mV
   * - slow
     - 33, 5, 26
     - 5.12 mV, -1.80 mV, -0.0320
     - 17, 1, 0
     - -1.06 mV
   * - fast
     - 42, 3, 12
     - 5.22 mV, -1.75 mV, -0.0120
     - 16, 2, 0
     - +0.07, -1.42 mV
   * - cold
     - 52, 5, 23
     - 4.18 mV, -1.85 mV, -0.0345
     - 15, 3, 0
     - -0.78, -1.51, -1.65 mV

The lane eyes were 114.45, 97.33, 111.34 and 138.66 mVppd with 0 bit errors
at every corner. The weight of h still came out within 0.1 mV of -1.8 mV at
every corner, so the ladders set it weakly; the step's weight ranges from
-0.012 (fast) to -0.0345 (cold). With 18 strobes a corner the compare is a
small sample, and the offline compare of the earlier records at cold (one
strobe disagreeing on a steep edge) shows that the plane does not hold every
edge shape.

8.2 Threshold in service from the preamp's current split
--------------------------------------------------------

The model's h now follows the error preamp's current split, the tanh of the
input less the rest threshold over the preamp's linear range, in place of
the input's sign (doc/notes/model.rst, section 1.5). With the sign, a UI
8 mV above the threshold counted as fully above, and the ladders of section
8.1, whose UIs above the threshold sit there, put the threshold 5.2 mV above
rest at h = 0, while the strobed bench's level frames decide correctly from
1 mV. The fit now takes the linear range from its ``slicer`` run, measures
the plane on five ladders with h held still along each, and checks the
plane against the strobed bench's frames, held back in the same run
(doc/notes/fit.rst, sections 2.2, 2.6 and 2.7).

The figures below come from the fit's slicer and ladder runs alone
(``slicer_deck`` and ``analyse_slicer``, then ``ladder_deck`` and
``analyse_ladder`` through ``viotap.fit.simulate``, as ``slicer_fit()`` of
benches/lane.py calls them) with the fit of commit 5b845f2, outside signoff
with the corner header of scripts/ngrun.py and the cells of cells/, one run
of each deck at each corner. The rest threshold is the slicer run's
threshold at code 46, and the nearest held-back decision is the smallest
distance of a held-back level from the fitted threshold in service. CPU is
that of the ladder deck.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rest threshold
     - ``error_linear``
     - ``error_shift``
     - ``error_history``
     - ``error_step``
     - Residual
     - Held-back misses, nearest
     - CPU
   * - typ
     - 82.63 mV
     - 84.3 mV
     - 1.00 mV
     - -7.16 mV
     - -0.0171
     - 0.14 mV
     - 0, 0.54 mV
     - 75.2 s
   * - slow
     - 91.89 mV
     - 110.7 mV
     - 0.93 mV
     - -7.93 mV
     - -0.0278
     - 0.15 mV
     - 0, 0.50 mV
     - 71.4 s
   * - fast
     - 75.74 mV
     - 69.8 mV
     - 1.12 mV
     - -7.33 mV
     - -0.0097
     - 0.19 mV
     - 0, 0.47 mV
     - 106.5 s
   * - cold
     - 85.18 mV
     - 77.1 mV
     - -0.26 mV
     - -6.53 mV
     - -0.0272
     - 0.22 mV
     - 0, 0.69 mV
     - 82.8 s

Every held-back decision agreed with the fitted threshold in service at
every corner, so ``held_back_worst_lsb`` is 0 throughout. One ladder strobe
at slow fell on the wrong side of its ladder's crossing, the one that the
fit allows.

The shift does not come out near the -0.25 mV of the earlier scratch
measurement for a balanced pattern: it is +0.9 to +1.1 mV at typ, slow and
fast and -0.26 mV at cold. The held-back level frames, which hold h between
-0.08 and +0.03 and have no step, agree with the fitted shift. At typ, slow
and fast the frame at +1 mV decided 0 and the one at +2 mV decided 1, and at
cold the frame at -1 mV decided 0 and the one at +1 mV decided 1. These
levels are taken from the slicer run's rest threshold, the mean of an up
and a down ramp's decisions with the error slicer strobed at every clock.
The strobed bench judges its decisions against its own threshold from a DC
sweep at code 45, and the scratch measurement's reference was not
recorded, so the two figures are not on the same reference. The difference
was not traced further.

The history weight is -6.5 to -7.9 mV per unit of h, about four times the
-1.75 mV that the three ladders gave with the sign, because the split
counts a UI near the threshold as almost 0 and so gives smaller h for the
same input. The lane's h from the split was not measured here. The
three-ladder deck of commit 7b5e629, run on the typ slicer fit above, gave
5.17 mV, -1.75 mV and -0.0235, as in the CI run at commit c7e01ab. The step
weight ranges from -0.0097 (fast) to -0.0278 (slow), close to the earlier
fits.

The ladders do not see one first-order thermal state. At typ the ladder
of four UIs at the cursor and three near crossed at 1.5 and 6.0 mV in
scratch runs of 1 mV steps where it followed other ladders without the UIs
that now set h before each ladder, at a mean h of -0.28 and -0.55, and at
4.4 mV at -0.43 in the runs above: the fitted weight gives 1.9 mV between
the first two where they differ by 4.5 mV. A change of the spans alone,
with h at each ladder the same to 0.01, moved single crossings by up to
0.54 mV at slow.
The residuals of 0.14 to 0.22 mV are of that size. The spans reach 0.78 mV
or more beyond every crossing above, which leaves little room for such
moves, and a ladder that does not bracket its crossing fails the fit.

The whole fit at typ (``main()`` of ``viotap/fit/corner.py`` with
``--corner typ``, its runs one after another, commit 5b845f2) printed the
same slicer and ladder figures as the typ row above, with ``fit_cpu_s``
368. At that commit the lane and the bench ``model`` had not been run with
these figures, and the lane's compare still took h from the sign of its
input. Since the merge of the replay (commit d12f1b3) the lane's compare and
the replay's take h from the split with the fitted linear range
(``input_history`` in benches/lane.py); section 8.4 gives the lane's
figures at the four corners.

8.3 Replay at eight strobe phases
---------------------------------

The lane strobes its error slicer on one UI in eight, about 18 strobes a
run, of which only 4 to 8 fall on ones. The zeros sit about 160 mV below the
threshold and agree whatever it is, so the lane's own compare can hardly
fail. The row errslicer_lane_disagree now reads a replay instead
(doc/notes/lane.rst, section 8). After its transient the lane bench drives
the recorded slicer input, through 50 ohm a side, into eight errslicer
copies on one bias block, each with its own thrdac at the lane's threshold
code and each strobed on its own phase of the 8-UI frame under an ideal
clock aligned to the lane's. Every strobe of every copy after 6.5 ns is
judged against the threshold in service at its own sample, h and d, read at
the copies' pins, with the lane's compare (near within one LSB).

The table below gives the replay of the typ lane record at threshold code
45 (``python3 benches/replay.py runs/lane_typ`` on the record of
``benches/lane.py --fibre long --corner typ --codes
7,31,-31,21,-15,6,45,13``, working tree of commit 6ceed70, schematic tap
summer). The fit's slicer and ladder runs in the same run folder gave
``error_shift`` 5.17 mV, ``error_history`` -1.75 mV and ``error_step``
-0.0235, with the default linear range of 20 mV for h.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
   * - ``errslicer_lane_agree``
     - 138
   * - ``errslicer_lane_near``
     - 8 (-1.79 to +1.48 mV from the threshold in service)
   * - ``errslicer_lane_disagree``
     - 0
   * - ``errslicer_judged_ones``
     - 65
   * - ``errslicer_replay_cpu_s``
     - 354 alone, 396 in the lane bench
   * - lane's own strobes (``errslicer_inlane_*``)
     - 14 agree, 4 near, 0 disagree

Over 146 strobes, 65 of them judged on ones, no decision disagreed with the
threshold in service. The eight near strobes decided 1 on 4 and 0 on 4. The
replay was run at typ only, since no lane record was made at slow, fast or
cold for it, so the figures of those corners are not known.

The strobes differ in how far they were used in shaping the threshold in
service. The table below lists them.

.. list-table::
   :header-rows: 1

   * - Strobes
     - Use in tuning
   * - The fit's ladder frames (``ladder`` run)
     - ``error_shift``, ``error_history`` and ``error_step`` are fitted to
       them at every corner
   * - The lane's own strobes (CI runs at 87f97e5 and c7e01ab, section 8.1)
     - chose the form of the model: the step term d was added, and the
       ladder with a UI at the negative cursor designed, after lane strobes
       that followed such a UI disagreed
   * - The replay's strobes
     - none; the model, its fit and the linear range were fixed before the
       replay was first run. Only the replay deck itself changed after its
       first runs (its clock lead, the thinning of its input points and its
       B-source input, doc/notes/lane.rst section 8.1). The cold replay's
       disagreeing strobes chose the attempt of section 8.4, which was not
       taken

8.4 The replay at four corners, and the step's shape
----------------------------------------------------

``signoff sim signoff/viotap.toml lane_long --corner X`` at commit d12f1b3
(tap summer extracted, the four corners side by side on 8 cores) trained,
ran the lane and replayed its record at every corner. The table gives the
replay's figures; the lane itself had no bit error at any corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold code
     - Agree, near, disagree
     - Judged ones
     - Lane's own strobes (agree, near, disagree)
     - Replay CPU
   * - typ
     - 46
     - 136, 10, 0
     - 63
     - 16, 2, 0
     - 843 s
   * - slow
     - 34
     - 135, 11, 0
     - 62
     - 17, 1, 0
     - 757 s
   * - fast
     - 48
     - 143, 3, 0
     - 70
     - 18, 0, 0
     - 888 s
   * - cold
     - 52
     - 135, 9, 2
     - 64
     - 15, 2, 1
     - 849 s

At cold two replay strobes and one of the lane's own disagree, all three
the same case: a step of +171 to +189 mV into the strobed UI, from a zero
to a one, at h of -0.50 to -0.56, which decided 0 with its sample 1.97,
2.37 and 2.49 mV above the threshold in service (LSB 1.85 mV). Four more
strobes of that kind at cold lie within one LSB and decided 0 as well
(margins -1.22 to +1.60 mV), so the lane's threshold after a large rising
step lies at least 0.7 mV above the fitted plane there, about 0.5 mV beyond
the one-LSB band. The fit's ladder of that kind (ladder 2, h -0.447,
d +171 mV) crossed at -1.97 mV, on the plane; the step weight is -0.0272 at
cold against -0.0171 at typ.

The ladders step between levels along a 42 ps ramp centred on the UI
boundary, so each level is reached 29 ps before the sampling instant. The
lane's rising steps of more than 120 mV into a strobed UI reach 0.5 of the
step about 45 ps before the instant and only 0.91 to 0.95 of it 10 ps
before (mean over each corner's lane record, read at the error sampling
instant). The preamp thus has 30 ps less to settle in the lane.

Attempt 1 gave the ladders the lane's mean step (share of the step done at
100, 80, 60, 40, 20 and 0 ps before the instant: 0, 0.07, 0.28, 0.55, 0.82
and 1, the mean of the four corners' records), with wider spans, on the
slicer runs of the four lane runs above (a scratch copy of
``viotap/fit/ladder.py``, ladder runs outside signoff, the replays judged
again on their records). The ladder's input at the pins then followed the
lane's within 0.07 of the step at typ. The step weight became +0.0012 to
+0.0029 and ladder 2 crossed at +4.3 to +5.6 mV, above the lane: the
replay at typ gave 3 disagreeing strobes (steps of +159 to +173 mV that
decided 1 with samples 2.88 to 3.09 mV below the plane), cold 2 (small
steps, -1.96 and -2.44 mV, decided 1), fast none, and at slow ladder 2 no
longer bracketed its crossing. The held-back frames missed by up to 0.83
LSB at typ and cold. The lane's large steps thus lie between the two step
shapes, and the threshold after a step depends on more of the step's path
than d, one UI's difference, holds. The attempt was not taken, and the row
errslicer_lane_disagree stays open at cold (signoff/pending). Only the
cold strobes above, and the replays of this attempt, were looked at in
choosing what to try; no model figure was fitted to them.

The CI run at commit 938f7f8, whose replay input is a B source
(doc/notes/lane.rst, section 8.1), gave the same verdicts at typ, slow and fast, and at
cold one disagreeing strobe (the step of +183 mV, 2.23 mV above the
threshold in service), the other moving to 1.83 mV, within one LSB. The
lane_short bench's replay at threshold code 63 (typ) gave 133 agreeing, 11
near and 2 disagreeing strobes, 62 judged on ones: a step of +232 mV that
decided 0 at 2.05 mV above the threshold in service, the case above, and a
small step (+5.7 mV) that decided 0 at 1.81 mV above it, 0.01 mV beyond its
LSB of 1.796 mV. No row reads the short fibre's replay, and both are listed
in signoff/pending (errslicer-short-replay).

Attempt 2 was a scratch analysis on the same records, with no deck or fit
changed and nothing committed but this account. It put a fourth term in the
plane, the sample less the input 20 ps before it (zero on the sharp
ladders, +28 to +32 mV on ladder 2 of the lane-shaped ones), and solved it
by least squares over the crossings of both ladder sets of attempt 1, ten
ladders a corner, then judged the replay records of d12f1b3 with it. The
weight came out at +0.125 (typ), +0.177 (cold) and +0.080 (fast), with
residuals of 0.45, 0.59 and 0.23 mV rms. Cold and fast then had no
disagreeing strobe, but typ had 3, each a large rising step (+159 to +173
mV, with +42 to +46 mV in its last 20 ps) that decided 1 with its sample
4.2 to 4.8 mV below the plane. The replay's large steps at the copies' pins
end faster than the lane-shaped ladders' (a quarter of the step in the last
20 ps against 0.18), and at typ the fitted slope term overshoots them.
Neither the step over one UI nor the slope just before the sample, alone or
together, holds the lane's large steps at every corner. The attempt was not
taken.


Attempt 3 was a scratch analysis of the same kind, with no deck, fit or
model changed. It asked whether any threshold plane of a few terms, solved
by least squares over the crossings of both ladder sets of attempt 1 (the
sharp ladders of the d12f1b3 lane runs and the lane-shaped ones, ten
ladders a corner, nine at slow where lane-shaped ladder 2 does not bracket
its crossing), holds the replays. Each form was judged on two records of
each corner: the replays of d12f1b3 (PWL input) and those of the CI run at
938f7f8 (B-source input), each with its own slicer run. Beside shift and
history the terms tried were the step d; the step through the preamp's
split, ``linear x (tanh(x / linear) - tanh(x_prev / linear))`` with x the
sample less the rest threshold and x_prev the UI before's; the previous
UI's step, raw and through the split; the UI before's level; the level two
UIs back; the square of the split step; and the rise in the last 10, 20,
30 or 40 ps, alone, in pairs and with d. The table gives the disagreeing
strobes on the two records and, for the best forms, the largest distance
on the wrong side of the plane (judged strobes and near ones), against an
LSB of 1.65 mV (fast) to 2.00 mV (slow), 1.80 mV at typ and 1.85 mV at
cold.

.. list-table::
   :header-rows: 1

   * - Form (beside shift and h)
     - typ
     - slow
     - fast
     - cold
   * - d (one step weight over both sets)
     - 0, 0 (0.98, 1.13 mV)
     - 0, 0 (1.16, 1.12 mV)
     - 0, 0
     - 1, 0 (1.88, 1.73 mV)
   * - step through the split
     - 0, 0 (1.04, 1.19 mV)
     - 0, 0 (1.76, 1.72 mV)
     - 0, 0
     - 1, 0 (1.91, 1.75 mV)
   * - step and previous step, both through the split
     - 0, 0
     - 0, 0 (1.81, 1.77 mV)
     - 0, 0
     - 1, 0 (1.96, 1.81 mV)
   * - d and the level two UIs back
     - 0, 0
     - 0, 0
     - 0, 0
     - 1, 1
   * - d and the rise in the last 20 ps (attempt 2)
     - 3, 3
     - 0, 0
     - 0, 0
     - 0, 0
   * - step through the split and the rise in the last 20 ps
     - 3, 4
     - 0, 0
     - 0, 0
     - 0, 0
   * - d and the UI before's level, with or without the previous step
     - 116 to 130
     - 0 to 2
     - 0 to 89
     - 136 to 141

With ten crossings a corner the planes with d fit their own ladders to
0.61 (fast) to 1.52 mV rms (cold), 3.3 mV at worst, so no such form holds
even the ladders within one LSB; the terms in the UI before's level are
ill-conditioned on these ladders, whose lead UIs take only two levels. The
best form, one step weight over both ladder sets, leaves the cold record of
938f7f8 with no disagreeing strobe but its worst strobe 0.12 mV inside the
LSB, and the cold record of d12f1b3 with one disagreeing at 1.88 mV. It
was not taken: it doubles the ladder deck, and the cold verdict would hang
on a tenth of a millivolt either way.

That verdict also hangs on the replay's own numerics. The CI run's cold
record replayed again at a largest step of 3 ps and 4 ps (section 5 of
doc/notes/cpu.rst, ninth round) put the disagreeing strobe 2.11 and
1.91 mV above the threshold in service, against 2.23 mV at the bench's
2 ps, with an LSB of 1.85 mV.

The same analysis then looked inside the error slicer. The CI run's cold
replay deck, run again with the preamp's first-stage output (``ap - an``)
and the latch input (``prep - pren``) of copies 1 and 7 saved, and the fit's
ladder deck, run on each corner's CI slicer fit with the same nodes saved
(outside signoff, corner header of scripts/ngrun.py), gave these figures:

- In the replay, the sign of the latch input 5 to 10 ps before the error
  sampling instant matched all 37 decisions of copies 1 and 7, the
  disagreeing strobe among them (latch input +15 mV at the instant but
  -5.5 mV 10 ps before it). Most of these strobes lie far from the
  threshold, so this says little about the millivolt band.
- On the ladders, whose 138 strobes a corner all lie within a few
  millivolts of the threshold, no fixed instant and level of the latch
  input do as well: the best leave 10 (cold) and 11 (typ) decisions wrong.
- A chain of a saturating stage, a pole with a zero, a second saturating
  stage and a pole, fitted to the ladder run's latch input at cold (10.3 mV
  rms over a swing of about +-210 mV), with the shift and history weight
  then solved over the ladder crossings in the chain's own margin, held
  every held-back frame, but left 1 disagreeing strobe in both cold replay
  records at a lead of 0 or 5 ps, and 7 at 10 ps.

The decision near the threshold thus depends on the latch's own dynamics
as well as on its input at one instant, and a model of the preamp alone
does not hold it either.

After three attempts the row errslicer_lane_disagree stays unmet at cold,
with its best figure 1 (the CI run at 938f7f8), and open in
signoff/pending. What is left to try is a threshold measured on the lane's
own kind of step: ladders built from the model's predicted slicer input
around a strobed rising step, at the codes that the training chooses, so
that the fit measures the threshold after such a step directly rather than
through a plane.
