.. =============================================================================
.. cmltree.rst: dividers, demultiplexer tree and error window
.. =============================================================================

1. Design
=========

The tree takes the 10 Gb/s slicer output and the 10 GHz clock and gives eight
1.25 Gb/s streams, the 1.25 GHz output clock c125 and the one-UI error window.
Three ``div2`` stages in a chain make 5, 2.5 and 1.25 GHz. Seven ``demux12``
cells form a 1 + 2 + 4 tree, and ``window`` ANDs one state of each divider.
Every cell is npn13G2 CML with series-gated latches. Data and clock inputs are
taken at the collector level (vcc - 0.15 V common mode), and each cell shifts
its clock down by one Vbe with its own followers. Latch outputs swing 0.19 V
per side.

A divider's master output changes about 20 ps after the rising edge of its
clock, and its slave output after the falling edge. Each demultiplexer is
clocked by the divider output whose edges fall in the middle of its input
bits, and the next divider takes that same output as its clock, so the
sampling instants stay centred down the tree.

The window is ``d1p and d2bn and d3bp``. Its edges follow d1p through the
upper pair of the second gate, so they come 32 ps after the 10 GHz rising edge
(typical corner). The other two inputs change only after d1p has fallen, and
d3bp changes only while d2bn is low, so the window has no glitch.

While rst is high, the slave current of every divider is steered by an NMOS
pair into a branch that pulls qbp low, and the master follows with qp high.
The third divider takes its clock inverted, so during reset the clock of the
second and third divider is high, their slaves are in their hold phase, and
the release changes no latch. The first divider's slave is released while
the 10 GHz clock runs, and its master only copies the slave on clock edges.

2. Ports and bit order
======================

The tree ports are those of ``cmltree`` in ``benches/lib/cmltree.sp``. The
table below gives the output for each bit, counting 10 GHz rising edges from
the one at which d1p first falls after the release of rst (edge 0). It holds
for a slicer whose output changes 45 ps after its sampling edge, with the
error sample taken at the first rising edge after the window rises.

.. list-table::
   :header-rows: 1

   * - Bit sampled at edge
     - Output
   * - 8m + 3
     - o0
   * - 8m + 4 (error sample)
     - o1
   * - 8m + 5 to 8m + 10
     - o2 to o7

The outputs change 30 ps after c125 rises and must be read at the falling
edge of c125. With rst held low the dividers start in any state, and the
error sample still falls on o1 (cmltree bench with rst held low, typical
corner, 0 errors in 168 bits). iref11 to iref17 are spare.

3. Results
==========

The figures below come from ``benches/divider.sp`` and ``benches/cmltree.sp``
run with ``scripts/ngrun.py``. The cmltree bench drives the data 45 ps after
each clock rising edge as an estimate of the slicer delay, and it checks the
bits read after 4 ns. The range of data delay that the tree accepts has not
been measured, and neither bench has been run at the slow or fast corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - cold
   * - toggles_125 (edges after release)
     - 14
     - 14
   * - f_125_ghz
     - 1.2501
     - 1.2501
   * - same_phase (two start states, two release times)
     - 1
     - 1
   * - errors / bits_checked
     - 0 / 168
     - 0 / 168
   * - latency_ns (bit start at dp to bit start at its output)
     - 1.16
     - 1.17
   * - window_lane
     - 1
     - 1
   * - windows in 20 frames of 8 UI
     - 20
     - 20
   * - window_width_ps
     - 99.6
     - 99.9
   * - window_delay_ps (after the 10 GHz rising edge)
     - 32.2
     - 35.8
   * - vcc current, mA
     - 28.1
     - 25.8
   * - vdd current, mA (11 references and the reset dividers)
     - 0.61
     - 0.60

The operating point of the tree was taken with rst low and the clock held
at either level. The table below gives the worst device of each limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vce max, V
     - Vbc max, V
     - sg13_lv max, V
     - Tail margin, V
   * - typ, 27 C
     - 1.10
     - 0.256
     - 0.90
     - 0.154
   * - typ, -10 C
     - 1.13
     - 0.253
     - 0.85
     - 0.152
   * - typ, 100 C
     - 1.04
     - 0.261
     - 1.02
     - 0.129
   * - slow, 100 C
     - 1.05
     - 0.269
     - 0.92
     - 0.070
   * - fast
     - 1.13
     - 0.245
     - 0.95
     - 0.180

The cold corner has no convergent operating point of the whole tree with rst
low and a static clock (section 4.6), so its limits come from single cells.
At cold a div2 keeps Vbc at 0.255 V, Vce at 1.14 V and a tail margin of
0.070 V, and a demux12 with a window keeps Vbc at 0.246 V and Vce at 1.13 V.

4. Design failures
==================

4.1 Forward Vbc at 250 mV swing
-------------------------------

With 250 mV per side the upper pairs showed 0.397 V of intrinsic forward Vbc
at the typical corner. The intrinsic value adds about 70 mV of collector
resistance drop at 0.7 mA in an Nx = 1 device, and the NMOS tails carried 15%
more than their ratio at 0.8 V of Vds. The swing was cut to 0.19 V per side,
which gives 0.256 V.

4.2 Tail charge at reset release
--------------------------------

With the reset branch's cascode base at vcasc, the slave tail node sat 0.4 V
lower during reset than in operation. At release the tail capacitance charged
through the latch, qbn fell 0.5 V and the latch saturated. The cascode base
was moved to 0.62 vcc, which puts the branch close to the clock-pair
emitters.

4.3 Clock-pair emitters pumped during reset
-------------------------------------------

While the slave current was steered away, the 10 GHz clock pumped the
clock-pair emitters of the first divider up to 1.8 V, above what the switch
NMOS may see. A 25 uA bleed (XMTB) holds them near 0.9 V.

4.4 Operating point with CMOS inverters
---------------------------------------

The first reset used two CMOS inverters to drive a run switch and a reset
switch. A chain of three such dividers had no convergent operating point,
while a single one did. The inverters were replaced by an NMOS pair whose
other gate sits at vref = 0.7 vdd. The pair also cannot leave the latch
without current while rst crosses.

4.5 vref dragged at release
---------------------------

vref comes from a 60 kohm divider. At release the tail step coupled through
the gate capacitance of the run device and pulled vref down, the slave lost
its current, and the third divider made an extra toggle. 0.6 pF on vref
fixed it.

4.6 Open: operating point at cold with rst low
----------------------------------------------

With rst low and a static clock the whole tree has no convergent operating
point at the cold corner (gmin and source stepping fail after about five
minutes). The typical, slow and fast corners converge. At typical and cold
the tree converges with rst high and the clock low, which is how the
transient benches start. The lane operating-point bench holds rst low, so it can meet
the same failure at cold.
