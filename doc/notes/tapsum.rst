.. =============================================================================
.. tapsum.rst: tap cell, tap DAC and summing TIA design notes
.. =============================================================================

1. Design
=========

``tapcell`` is a Gilbert gain cell with the roles of its two inputs swapped.
The data pair (npn13G2, Nx=1) has split tails of 0.3 mA and 910 ohm between
the emitters, so dI/I reaches about 0.6 at 400 mVppd. Its collectors feed a
pair of diode-connected npn13G2 (Nx=2) hanging from vcc, and the diode
voltages drive the bases of the quad (Nx=4). The DAC currents ctlp and ctln
are the tails of the two quad halves. The quad output is then
(I(ctlp) - I(ctln)) times dI/I of the data pair, which is linear in the code
and changes sign with it. The quad collectors are the current outputs ip and
in. The data tail is not cascoded, because its node stays at or below
0.72 V at every corner (taps 1 to 4 at fast on the boost deck), under the
1.0 V above which the plan asks for a cascode.

``tapdac`` sinks its currents from the quad emitters, which sit near
vcc - 2 Vbe (0.70 V at cold, 1.07 V at fast). Every bit has two equal halves
of sg13_lv NMOS units (5 uA, w=1u l=4u, ten units to the 50 uA reference).
A clear bit sends one half to each output and a set bit sends both to the
output chosen by sgn, through NMOS switches driven by static CMOS. The
switched sum is 31 steps of 30 uA (0.93 mA at a 50 uA reference) whatever
the code. Eight more units stay on each output at all times (40 uA at a
50 uA reference, 24 uA at 30 uA), so the idle quad half never floats. They
add equally to both quad halves and cancel in the tap's output.

At full scale the output that carries only the keep-alive sits highest. In
the op bench (signoff sim at fast and 100 C, every tap at +31 and then at
-31) it reaches 1.288 V on tap 0 and 1.305 V on taps 1 to 4; the ctl nodes
sit lowest at 0.695 V (slow and cold, -10 C). No cascode is used, because a
cascode at vcasc would saturate at cold.

``tia`` takes the tap currents on 350 ohm loads to vcc, which set the summing
nodes at vcc - 0.5 V. An npn13G2 pair (Nx=8, 3 mA a side) with 95 ohm loads
and 650 ohm feedback resistors from its collectors to the summing nodes forms
the shunt-feedback stage, and emitter followers (Nx=8, 0.85 mA) give the
output at 1.39 V. The cross-coupled pair (90 uA) sits on the summing nodes,
where the swing is small, and cancels about 60 % of the load conductance.
Crossed 7.6 fF cap_cmim from each summing node to the opposite collector
cancel the Miller load of the gain pair. Every tail node of the TIA sits
above 1 V and is cascoded at vcasc.

``cells/tapsum.sp`` holds five tapcells and the TIA. The DACs stay outside
it. The figures of this note were made with 30 fF of estimated bus load on
each summing node, before the tap summer was drawn; its extracted bus
carries about 40 fF a side (doc/notes/layout.rst).

2. Bias connections
===================

The tap full scale follows the DAC current, not the data tail, so the 30 uA
references belong to the DACs of taps 1 to 4. The bench is wired as follows.

.. list-table::
   :header-rows: 1

   * - Pin
     - Current
   * - tapsum iref0 to iref4 (tapcell data tails)
     - 50 uA
   * - tapsum ireft (TIA)
     - 50 uA
   * - tapdac iref, tap 0
     - 50 uA
   * - tapdac iref, taps 1 to 4
     - 30 uA

3. Results
==========

Every figure below comes from ``benches/tapsum.sp`` run with
``scripts/ngrun.py`` into ``runs/tapsum/<corner>/``. The slow corner was not
run with this bench. The bench drives one tap at a time from an
equaliser-level source behind 50 ohm and loads each output with 30 fF. Gains
are differential, tap 0 at +31 and the other taps at 0. ``gain_tap0`` is the
DC slope, which the self-heating of the npn13G2 model lifts by about 5 %
over the gain at 1 GHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - cold
     - fast (-10 C)
   * - gain_tap0 (DC)
     - 1.453
     - 1.726
     - 1.498
   * - gain_1ghz
     - 1.386
     - 1.636
     - 1.422
   * - fs_ratio (target 0.6)
     - 0.638
     - 0.648
     - 0.634
   * - inl_lsb, tap 1
     - 0.007
     - 0.001
     - 0.015
   * - dnl_lsb, tap 1
     - 0.0015
     - 0.0006
     - 0.0028
   * - bw_ghz
     - 9.38
     - 8.02
     - 13.28
   * - peaking_db
     - 0.02
     - 0.02
     - 0.03
   * - overshoot_pct, 400 mV step
     - 0.005
     - 0.006
     - 0.006
   * - settle_mv after the steps
     - 0.23
     - 0.30
     - 0.28
   * - swing_mvppd at 400 mVppd in
     - 538
     - 627
     - 550
   * - compress_pct at 400 mVppd in
     - 7.4
     - 9.1
     - 8.2
   * - out_cm_v
     - 1.385
     - 1.210
     - 1.495
   * - sum_cm_v
     - 2.004
     - 1.856
     - 2.157

The vcc current at typ splits as below (same run). The 0.47 mA of reference
current comes from the bias block and is not included.

.. list-table::
   :header-rows: 1

   * - Part
     - Current
   * - TIA tails
     - 8.07 mA
   * - five data tails
     - 3.19 mA
   * - five DACs through the quads
     - 3.25 mA
   * - total vcc
     - 14.51 mA
   * - vdd (static CMOS)
     - below 0.1 uA

Tap 0 draws 1.6 mA and taps 1 to 4 draw 1.2 mA each, inside the 2.5 mA of a
tap. The TIA is 1 % over its 8 mA.

The operating point with tap 0 at +31 was read with ``viotap.oppoint`` by
a scratch script (``runs/tapsum/opcheck.py``, not committed), on the bench netlist with the bench's vcasc
(1.29 Vbe, as in the bias block). The worst values are listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - Vce max
     - forward Vbc max
     - sg13_lv max
     - tail margin
   * - typ
     - 1.10 V
     - 0.02 V
     - 1.20 V
     - 0.110 V
   * - typ, -10 C
     - 1.16 V
     - 0.08 V
     - 1.20 V
     - 0.129 V
   * - typ, 100 C
     - 1.12 V
     - 0.02 V
     - 1.20 V
     - 0.071 V
   * - cold
     - 1.15 V
     - 0.26 V
     - 1.14 V
     - 0.132 V
   * - slow
     - 1.07 V
     - 0.08 V
     - 1.14 V
     - 0.076 V
   * - fast
     - 1.18 V
     - 0.02 V
     - 1.26 V
     - 0.128 V

The largest forward Vbc (0.26 V at cold) is on the cascode of the TIA gain
pair, whose collector follows the summing node down while vcasc rises. In the
op bench on the whole lane, XQC1 reaches 0.254 V at slow and cold, -10 C, with
the two-unit keep-alive (signoff run at b4fd111) and 0.281 V with eight units,
in every code state, 19 mV under the 0.3 V limit.

4. Design failures
==================

The planned arrangement put the DAC currents into the diodes and the data
pair under the quad. The diodes hold the quad bases at vcc - Vbe, so the
quad emitters and the data collectors sit at vcc - 2 Vbe, about 0.9 V,
against data bases at 1.4 V. The data pair would be forward biased by about
0.5 V. The fix swaps the two inputs of the gain cell, as described above.

With the swapped cell the full scale is set by the DAC sum over the data
tail. A 30 uA data tail would raise the gain of taps 1 to 4 instead of
lowering it (tap transconductance 3.86 mS against 2.87 mS, with 7.3 %
compression at 400 mVppd against 3.9 %, tapcell and tapdac alone at typ).
The 30 uA references therefore go to the DACs of taps 1 to 4.

The first TIA placed the cross-coupled pair on the gain-stage collectors.
It switched fully at a few tens of mV and the gain fell by 24 % at
350 mVppd out. The pair now sits on the summing nodes.

npn13G2 of Nx=1 has 28.5 ohm of emitter resistance, and its gm at 1 mA is
half of Ic/VT. The TIA gain pair therefore uses Nx=8, and the followers and
cascodes use several emitters.

The first DAC used short mirror units near weak inversion. Drain-induced
barrier lowering put the outputs 8 % above their ratio at 50 uA and more at
30 uA, so the 30/50 full-scale ratio came out at 0.632. Units of w=1u l=4u
hold it within 2 %.

At code +31 the idle quad half carried no current, and its emitters rose to
1.33 V at typ. The off switches of the DAC then saw more than 1.32 V from
drain to gate. A two-unit keep-alive on each output (10 uA on tap 0, 6 uA on
taps 1 to 4) still left the idle output at 1.335 V on tap 0 and 1.351 V on
taps 1 to 4 at fast and 100 C, one low-current Vbe under the quad bases. The
op bench had read only tap 0 at full scale. Eight units bring the node to
1.288 and 1.305 V there, and the op bench now sets every tap at full scale of
both signs (doc/notes/op.rst).

The larger keep-alive adds 204 uA to the summing nodes and moves the tap
weights slightly, because the quad half at full scale loses more of its
steering to its emitter resistance than the keep-alive half. With the drawn
tap summer at typ (``benches/tapsum_gain.sp`` with ideal DAC currents, two
and eight keep-alive units), the table below gives the DC gain of each tap,
every tap at +31.

.. list-table::
   :header-rows: 1

   * - Keep-alive
     - Tap 0
     - Taps 1 to 4
     - Tap 0, taps 1 to 4 at 0 (the gain row)
     - Summing common mode
   * - two units
     - 1.4558
     - 0.9131
     - 1.4576
     - 2.0077 V
   * - eight units
     - 1.4439
     - 0.9086
     - 1.4456
     - 1.9834 V

Every weight falls by 0.5 to 0.8 %, and the ratio of taps 1 to 4 to tap 0
rises from 0.627 to 0.629. The 24 mV lower summing node raises the forward
Vbc of the TIA cascode XQC1 by 27 mV (section 3).

The summing nodes first carried about 250 fF, and the bandwidth was 5.6 GHz.
Lower Rf with more DAC current, a gain pair with more current and emitters,
and Miller neutralisation raised it above 9 GHz with the quad at Nx=4.

5. Open items
=============

fs_ratio is 0.638 at typ against 0.6. The DAC gives 0.609 and the rest comes
from the emitter resistance of the quad. A quad half at 0.93 mA loses more of
its steering than one at 0.56 mA, because re x I is 6.6 mV against 2 VT.
Nx=10 quad devices gave 0.620 (tapcell and tapdac alone at typ), but their
collector capacitance was not tried on the summing nodes. Going from Nx=2 to
Nx=4 alone had cut the bandwidth from about 11.7 to about 7.2 GHz at typ,
before neutralisation.

The gain rises by 19 to 21 % from typ to cold. Section 7 traces the cause to
the data tails' output resistance and gives what a repair needs.

Compression at the largest equaliser input (400 mVppd) is 7.4 % at typ, about
half in the tap cell and half in the TIA.

The rppd model prints vmax warnings during gmin stepping of some operating
points. The converged node voltages are within the supplies.

6. Slicer load and output edges
===============================

The bench first loaded the TIA with 30 fF a side. In the lane the outputs
drive the data slicer preamp (sixteen single-emitter devices a side) and the
error slicer preamp, about 150 fF a side. At 0.85 mA the follower sinks
slewed at about 5.7 mV/ps, so a falling output edge at 600 mVppd was
slew-limited while the rising edge was not. ``benches/tapsum.sp`` now loads
the TIA with one ``slicer``, one ``errslicer`` and ``thrdac`` at code 0,
their clocks resting at the high phase and the strobe off behind 50 ohm, all
biased from ``bias``. The fix raises both follower sinks from m=20 to m=28
(0.85 to 1.2 mA). Smaller steps were tried at typ (m=24 gave 9.0 %
asymmetry, against the 10 % target).

The edge test drives taps 0 and 1 at +31 from one source with 25 ps edges
(20 to 80 %), at levels set at the operating point for 600 mVppd out (the
transient reaches about 583 mVppd). A balanced stage gives mirrored
differential rise and fall, so the asymmetry is taken on the single-ended
edges of each output, as ``|fall - rise| / min(fall, rise)`` for the worse
side.

With the bias block in the deck, DC sweeps find no first point (gmin and
source stepping fail in the bias block's XQSHUNT). Every level is therefore
its own operating point, taken from a 300 ns transient (``optran``) with
gear. Each costs about 12 s, so the 63-code weight loop takes about an hour.

The figures below are from typ, with the weight loop left out. Section 3
still holds the figures of the 30 fF deck with bench references.

.. list-table::
   :header-rows: 1

   * - Figure
     - m=20 (0.85 mA)
     - m=28 (1.2 mA)
   * - gain_tap0 (DC)
     - 1.439
     - 1.439
   * - edge_swing_mvppd
     - 583
     - 584
   * - rise_ps / fall_ps (differential)
     - 33.8 / 33.2
     - 32.9 / 32.2
   * - outp rise / fall (ps)
     - 33.6 / 36.7
     - 32.9 / 34.6
   * - outn rise / fall (ps)
     - 31.9 / 35.6
     - 31.3 / 33.6
   * - edge_asymmetry_pct
     - 11.8
     - 7.4
   * - itia_ma
     - 8.05
     - 8.72
   * - out_cm_v
     - 1.386
     - 1.377

At m=28 the follower cascode has 1.11 V Vce and -0.26 V Vbc, the follower
1.12 V Vce and -0.32 V Vbc, and the sink drain sits at 0.26 V (0.28 V
before).

The slow corner has no operating point in this deck yet. The transient start
ends in the bias block's zero-current state or stops with a step too small,
so the slow, fast and cold columns are still to be run.

The .ac of this deck is not valid after the transient start. With the same
circuit it read 1.07 at 1 GHz in one run and 0.25 in another (bw_ghz 10.5
and 22.7), against a DC slope of 1.44. The old deck (30 fF, bench
references) gives 1.08 at 1 GHz once optran and gear are added, against
1.386 with its plain operating point, so the error comes from the start and
not from the load. The bandwidth is judged from the transient meanwhile: the
differential 20 to 80 % edges at 600 mVppd fell from 33.8 to 32.9 ps, and
the 400 mV step still shows 0.005 % overshoot.

7. Gain at cold
===============

The tap-0 gain rises from 1.458 at typ to 1.764 at cold on
``benches/tapsum_gain.sp``, and the DC output at 400 mVppd in (a sweep of
the same deck from -0.2 to +0.2 V) from 540 to 642 mVppd, beyond the
600 mVppd linear range. The deck was run with ``scripts/ngrun.py`` on the
schematic and on ``build/merged/tapsum.spice``, and the capacitance-only
extraction gives the same DC figures. The split below comes from a scratch
copy of the deck (runs/tia/tg.sp, not committed) with 0 V sources in tap 0's
data tails and between tap 0 and the summing nodes, so the tap's
transconductance and the TIA's transimpedance are read apart. The tail
figures are tap 0's at +10 mV in.

.. list-table::
   :header-rows: 1

   * - Run
     - gain_tap0
     - tap transconductance
     - TIA transimpedance
     - data tail current
     - tail drain
   * - typ
     - 1.458
     - 2.87 mS
     - 508 ohm
     - 320 uA
     - 0.553 V
   * - typ, -10 C
     - 1.609
     - 3.07 mS
     - 525 ohm
     - 306 uA
     - 0.495 V
   * - fast (-10 C)
     - 1.474
     - 3.06 mS
     - 482 ohm
     - 343 uA
     - 0.638 V
   * - cold
     - 1.764
     - 3.12 mS
     - 565 ohm
     - 268 uA
     - 0.349 V

The tap's gain goes as the DAC current over I(tail) RE + 2 VT, and the
TIA's transimpedance follows Rf, so the rppd corner cancels between them. At
cold the data emitters sit 0.2 V lower than at typ, because vcc is 0.125 V
lower and two Vbe are higher. The l = 0.25 um tail mirror conducts about
200 uA/V at 300 uA (l = 1 um still 160 uA/V), so its current falls by 16 %
while the bench's DAC currents, ideal sources, do not move. At the same drain voltage (0.35 V) the
mirror gives 280 uA at typ and 268 uA at cold, so the corner itself moves it
by only 4 %. With ideal 320 uA sources in place of the two tails the gain is
1.366 at typ and 1.446 at cold, a rise of 5.9 % instead of 21 %. The
remainder comes from the TIA (transimpedance +11 % at cold, of which +3 %
from temperature alone at typ) against the tap's larger RE at wcs. The
cross-coupled pair adds little: at half its current (m = 1) the
transimpedance still rises by 10.7 % from typ to cold.

Tail sizes alone do not remove it. The runs below keep the 6:1 ratio and
the current density (same scratch deck, schematic).

.. list-table::
   :header-rows: 1

   * - Data tail
     - gain_tap0 typ / cold
     - tail current typ / cold
     - 10 GHz over 1 MHz at typ
   * - l = 0.25 um (drawn)
     - 1.458 / 1.764 (+21 %)
     - 320 / 268 uA
     - 0.75
   * - l = 0.5 um, width x 2
     - 1.418 / 1.695 (+20 %)
     - 329 / 282 uA
     - 0.91
   * - l = 1 um, width x 4
     - 1.403 / 1.646 (+17 %)
     - 330 / 290 uA
     - 1.35

Other current densities at l = 0.25 um (5 to 40 uA/um) give 9 to 18 % more
current at 0.55 V than at 0.35 V, against 14 % for the drawn 10 uA/um. A
repair therefore needs a tail current that does not follow the data emitter
level, for example a reference whose drain is held at the data
emitters' common mode by a replica, or DAC and tail currents taken from
mirrors that see the same drain voltage. Both add devices to the tap cell
and change the drawing beyond device sizes, so the tap cell and TIA were
left as drawn and tia-range-cold stays open.

The all-pass sections' outputs now sit higher at cold (doc/notes/apsec.rst),
and on the boost deck the data-tail drains of taps 1 to 4 rose from 0.34 to
0.44 V at cold (0.65 to 0.72 V at fast), which should lower their gain at
cold (not run).
Tap 0 is fed from inbuf, its drain stays at 0.37 V at cold, and the case
above is tap 0's.
