.. =============================================================================
.. op.rst: operating point of the whole lane and supply power-up
.. =============================================================================

1. Design
=========

The op bench (``benches/op.py``) takes the operating point of the whole
transistor lane and checks every device against the safe operating area, at
rest and with every tap at full scale. Its deck is the lane transient's deck
as ``benches/lane.py`` builds it: the long fibre with zero EMF, the bench clock
and reset drivers, delay code 7, threshold code 0, interpolator code 0, and
the kit's npn13G2 card with self-heating on. The clock and reset sources are
held at their values at t = 0, so the clocks rest at one phase and the chip
reset is held.

A first run lists the devices (``listing e``) and stops. The second run is a
transient from 0 V (``uic``) in which vdd and then vcc ramp up in 50 ns each.
It is stopped at 500 ns, where the bias of every device is read in the rest
state. The tap codes then switch, 1 ns after each read with 50 ps edges,
through the states of the table below, and each later state is read 40 ns
after the previous one, the last at the end of the run (580 ns).

.. list-table::
   :header-rows: 1

   * - State
     - Taps 0 to 4
     - Read at
   * - rest
     - +31, 0, 0, 0, 0 (the lane transient's start)
     - 500 ns
   * - plus
     - +31 on every tap
     - 540 ns
   * - minus
     - -31 on every tap
     - 580 ns

At full scale one output of a DAC carries only its keep-alive, so its node
sits highest, and the other carries the whole switched current, so its
current sources sit lowest. The DACs share no node, and each switched sum is
fixed whatever the code, so every tap at once loads each DAC as hard as that
tap alone: tap 0 gives the same figures at rest and in the plus state.

The run fails unless every bias output (vcasc, iref0 to iref35, irefs0 to
irefs3) and every DAC output (c0p to c4n) holds within 1 mV over the last
50 ns before the rest read and over the last 20 ns of each later state, and
unless each state was read within 1 ns after its time. Each figure below is
the worst over the three states. The bench prints each state's figures and
settling, then the four figures, each after a comment naming the device,
cell and state that set it, then every device beyond a limit of the op rows
at its worst state. The bias of each device in each state is written to
``op_devices.txt`` in the run folder.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Limit
   * - hbt_vce_max_v
     - largest intrinsic Vbe - Vbc of any npn13G2
     - at most 1.6 V
   * - hbt_vbc_max_v
     - largest forward intrinsic Vbc of any npn13G2 (0 when reverse)
     - at most 0.3 V
   * - lv_vmax_v
     - largest voltage between two terminals of any sg13_lv device
     - at most 1.32 V
   * - tail_margin_v
     - smallest abs(Vds) - abs(Vdsat) of any sg13_lv device named ``XMT...``
     - at least 0 V

The lane holds 1740 devices: 625 npn13G2, 1115 sg13_lv, and 236 of the latter
are current sources. The listing run takes about 3 s. Reading the bias of
every device costs about 11 s of CPU a state.

2. Start
========

The start is a transient from 0 V because neither ngspice's DC iteration nor
its transient operating point (``optran``) completes on this deck at -10 and
100 C (section 6). The npn13G2 card can also stop the transient, with
"timestep too small" in the window's XQWB2 or the bias block's XQSHUNT, at
the initial time point or about when the bias turns on. Whether a run meets
such a point depends on the exact step sequence. With both supplies up at
t = 0, no single largest step completed at all six distinct corner and
temperature runs, and a bench that retries other steps prints the failed
ngspice runs, which voids its figures under signoff. The supplies are
therefore ramped, vdd first as the datasheet requires, 50 ns each, with a
largest step of 0.15 ns. That one start completed at every corner and both
temperatures until the first demultiplexer moved to the divider's slave
output and the TIA's followers grew; then it stopped at fast and -10 C at
118.5 ns in the window's XQWB2. The bench then tried 0.15, 0.1 and 0.2 ns in
turn and kept the first start that completes, printing its step and nothing
of a failed attempt (0.1 ns at fast and -10 C, 0.15 ns in the other seven
runs under ``signoff sim`` at commit 3ea578a). It now tries 0.2, 0.15 and
0.1 ns (section 2.1). Each run is deterministic, so it repeats exactly, and
a bench whose three starts all stop fails.

Nearly every time point of the run sits at the largest step (3,838 of 3,940
at typ and 100 C in the CI run at commit c7e01ab), so the step sets the
bench's CPU time. Larger first steps were measured on 23 December on scratch
copies of commit f02e291, each with the three steps above behind it
(``signoff sim signoff/viotap.toml op``). Where a larger step completed,
every figure and the device that sets it equalled the CI run's, and at
1.5 ns the run took 194 to 201 CPU s against about 380 s at 0.15 ns in the
same conditions. But 1.5 ns completed only at -10 C at every corner and at
typ and 100 C; at fast, slow and cold and 100 C it ended NaN just after the
first code switch (501.25 ns at slow), after nearly the whole run, so that
those runs took 437 to 759 CPU s with the fallback. At typ and 100 C, 0.8
and 4 ns failed in the same way and 0.4 ns completed (263 CPU s). A 2 ns code
edge instead of 50 ps carried the 1.5 ns run at slow and 100 C past the
first switch, and it then ended NaN at the second (541.56 ns). Which step
completes follows no rule that a bench could state, so no step above 0.2 ns
is tried.

The rest state was read at 700 ns until the tap states were added. The
slowest bias outputs are irefs0 to irefs3, whose 30 uA charge the long gates
of the tap DAC mirrors. In the signoff run at b4fd111 at slow and 100 C they
moved 2.38 mV over 350 to 400 ns, 0.59 mV over 400 to 450 ns and 0.15 mV over
450 to 500 ns, and at 500 ns they sat within 0.05 mV of their value at 700 ns
(0.04 mV at typ and 0.03 mV at fast, both at 100 C). The rest state is
therefore read at 500 ns, and the two code states take the 80 ns that follow,
so the run is shorter than before. After a code switch the bias outputs
stayed within 0.03 mV and the DAC outputs within 1.6 mV of their final value
2 ns later, and within 0.34 mV 10 ns later (fast, 100 C, two-unit keep-alive,
100 ns states). The thermal time constant of the Nx = 4 quad devices is 5 ns
(rth times cth of the card).

The bench no longer splits the lane. The three-part route solved the
equaliser, the clock path and the slicers apart, each with the bias block and
with bench sources where parts met. It ran isothermal, left the tree's data
input open, found no point at half of its runs, and its largest Vce and Vbc
came from that open input. The whole lane now reaches a settled point at
every corner and temperature, so its own nodes set every figure.

2.1 Order of the start steps
----------------------------

The order of the three steps was measured on 23 December at typ and both
temperatures on commit 7b5e629, outside signoff and so with the tap
summer's schematic, with two to six other runs on the machine. The table
below gives the operating-point run's CPU seconds as the bench prints them,
failed attempts included, and the step that completed.

.. list-table::
   :header-rows: 1

   * - First step
     - typ, 100 C
     - typ, -10 C
   * - 0.15 ns (before)
     - 167 s, 0.15 ns
     - 278 s, 0.1 ns after 0.15 ns stopped
   * - 0.2 ns (taken)
     - 128 s, 0.2 ns
     - 124 s, 0.2 ns
   * - 0.3 ns
     - 230 s, 0.15 ns after 0.3 ns stopped
     - 356 s, 0.1 ns after 0.3 and 0.15 ns stopped

Every printed figure at 0.2 ns equals that of the run before, to the fourth
decimal at both temperatures, with the same devices setting hbt_vce_max_v,
hbt_vbc_max_v and tail_margin_v. lv_vmax_v is vdd itself across many tapdac
switches, so the run names another of them in xdac4 (xmn2b1 in the minus
state instead of xmn2a1 in the plus state at 100 C, xmn4a1 instead of xmn1a1
at -10 C). The printed bias and ctl drifts moved by 0.001 mV at most, some
of them onto a neighbouring node. The slow, fast and cold corners were not
run with the new order. Where 0.2 ns stops there, the bench goes on to
0.15 and 0.1 ns as before, at the cost of the stopped attempt.

3. Results
==========

The table below gives the figures of each run, made with ``signoff sim
signoff/viotap.toml op --corner C`` at commit 926c420 (eight-unit keep-alive
in tapdac, tap summer extracted). Every run started at the 0.15 ns step. The
slow and cold corners differ only in temperature, so at a given temperature
they give the same figures. The CPU column is the operating-point run alone,
measured while the machine carried 9 to 12 runs on 8 cores, so it is high.

.. list-table::
   :header-rows: 1

   * - Corner, C
     - hbt_vce_max_v
     - hbt_vbc_max_v
     - lv_vmax_v
     - tail_margin_v
     - CPU
   * - typ, -10
     - 1.3898
     - 0.4697
     - 1.2000
     - 0.0880
     - 229 s
   * - typ, 100
     - 1.4353
     - 0.4883
     - 1.2000
     - 0.0223
     - 250 s
   * - slow, -10
     - 1.3309
     - 0.4693
     - 1.1400
     - 0.0837
     - 209 s
   * - slow, 100
     - 1.3792
     - 0.4963
     - 1.1400
     - 0.0154
     - 211 s
   * - fast, -10
     - 1.4484
     - 0.4657
     - 1.2600
     - 0.0913
     - 226 s
   * - fast, 100
     - 1.4920
     - 0.4747
     - 1.3046
     - 0.0278
     - 236 s
   * - cold, -10
     - 1.3309
     - 0.4693
     - 1.1400
     - 0.0837
     - 220 s
   * - cold, 100
     - 1.3792
     - 0.4963
     - 1.1400
     - 0.0154
     - 216 s

The devices that set each figure are the same in every run, except lv_vmax_v.

.. list-table::
   :header-rows: 1

   * - Figure
     - Cell, device
   * - hbt_vce_max_v
     - pi, the quadrant-select pairs XQSQP0 to XQSQN15
   * - hbt_vbc_max_v
     - pi, XQIPN (next: ckbuf XQ2 in xckd and xckv)
   * - lv_vmax_v
     - at fast 100 C, the idle output of tapdac xdac1 to xdac4 at full scale;
       elsewhere devices with one terminal at vdd and one at vss
   * - tail_margin_v
     - apsec, the follower tails XMTOP and XMTON of all four sections

Only lv_vmax_v depends on the tap codes: the other three figures agree across
the three states to the fourth decimal. Before the keep-alive grew, the
signoff run at b4fd111 read the rest state alone and gave the same figures
except lv_vmax_v at fast 100 C, 1.3346 V in xdac0. The bench with code
states gave 1.3507 V there on those cells, in xdac1 to xdac4 at full scale
of either sign. lv_vmax_v at fast 100 C is set by the idle output of xdac1 to
xdac4 (XMTKN and the ten ctln switches in the plus state, XMTKP and the ctlp
switches in the minus state); xdac0 reaches 1.2884 V. Elsewhere the figure is
vdd across a tap DAC logic gate.

The bench's CPU time was compared at fast 100 C with both benches run side by
side on the same netlist, so that both saw the same machine load. The bench
before the code states (700 ns read once) took 257.8 s of user time, 250 s of
it in the operating-point run; the bench with the code states (580 ns read
three times) took 255.9 s, 249 s in the run.

3.1 After the clock-level repair
--------------------------------

The interpolator's clock inputs moved to vcc - 0.40 V and vcc - 0.65 V, with
Nx 8 pairs under a common load, and the clock buffer's pair to Nx 4
(doc/notes/pi.rst), and the error slicer gained its second preamp stage. The
table below gives the op bench in the ``.ci/run`` run at commit 6c22ccc (tap
summer extracted). No device is beyond a limit in any run or code state.

.. list-table::
   :header-rows: 1

   * - Corner, C
     - hbt_vce_max_v
     - hbt_vbc_max_v
     - lv_vmax_v
     - tail_margin_v
   * - typ, -10
     - 1.2691
     - 0.2693
     - 1.2000
     - 0.0882
   * - typ, 100
     - 1.1638
     - 0.2778
     - 1.2000
     - 0.0219
   * - slow and cold, -10
     - 1.1798
     - 0.2814
     - 1.1400
     - 0.0840
   * - slow and cold, 100
     - 1.1594
     - 0.2851
     - 1.1400
     - 0.0151
   * - fast, -10
     - 1.4037
     - 0.2677
     - 1.2600
     - 0.0914
   * - fast, 100
     - 1.3012
     - 0.2666
     - 1.3071
     - 0.0273

At slow 100 C the largest forward Vbc is the data slicer's XQMC1 (0.2851 V),
at slow and cold -10 C the TIA cascode XQC1 (0.2814 V), and the largest Vce
at slow 100 C is a tap cell's XQD2; lv_vmax_v there is vdd across a tap
DAC gate, and the tail margin is apsec's XMTON.

4. Devices beyond a limit
=========================

The table below lists every device beyond a limit of the op rows in any code
state at commit 926c420, before the clock-level repair of section 3.1, which
brought both rows inside their limits. Vce, the sg13_lv terminal pairs and the tail margin are met at every
corner and temperature; the smallest margin is 15.4 mV in the apsec follower
tails at slow and cold, 100 C.

.. list-table::
   :header-rows: 1

   * - Limit
     - Cell, device
     - Corner and temperature
     - Value
     - Beyond the limit
   * - forward Vbc, 0.3 V
     - pi, XQIPN
     - all eight
     - 0.466 to 0.496 V
     - 0.166 to 0.196 V
   * - forward Vbc, 0.3 V
     - ckbuf, XQ2 of xckd and of xckv
     - all eight
     - 0.405 to 0.458 V
     - 0.105 to 0.158 V

At rest every clock stage is fully switched. XQIPN takes the bench clock's
high level (vcc - 25 mV) on its base, while its collector, the interpolator
output ckp, is pulled down by the load current of the conducting pairs. ckbuf
XQ2 takes the interpolator's high output on its base with no level shift, and
its own collector drops about 270 mV as it conducts. No bench reads Vbc with
the clocks running, so the op rows judge the clocks at rest.

The next forward Vbc is the TIA cascode XQC1 in the tap summer: 0.2814 V at
slow and cold, -10 C, in every state (0.2543 V with the two-unit keep-alive),
and 0.1153 V at typ, -10 C (0.0897 V before). The eight-unit keep-alive adds
204 uA to the summing nodes, which lowers their common mode and XQC1's
collector by about 25 mV.

5. Power-up
===========

The power-up bench (``benches/powerup.py``) ramps the supplies of the lane at
rest in either order from 0 V, in a transient with ``uic``. Each supply ramps
from 0 to its corner value in 1 us. The first supply holds alone for 5 us,
then the second ramps, and the run continues 2 us with both up. The clock,
reset and code drivers are the lane bench's, at rest, each scaled with the
rail it hangs from. The bench prints, for each order, the largest voltage
between two terminals of any sg13_lv device over the whole run, with vcc first
also the largest while vdd is at 0 V, and the time after both supplies are up
until every bias output stays within 1 mV of its final value.

The table below gives the figures at each corner's own temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd first, lv max
     - vdd first, settling
     - vcc first, lv max with vdd at 0 V
     - vcc first, lv max over the run
     - vcc first, settling
   * - typ, 27 C
     - 1.2002 V
     - 5.8 ns
     - 1.4787 V, 131 devices over 1.32 V
     - 1.4914 V
     - 25.5 ns
   * - slow, 100 C
     - 1.1402 V
     - 9.2 ns
     - 1.5737 V, 159 devices over 1.32 V
     - 1.5764 V
     - 39.9 ns
   * - fast, -10 C
     - 1.2602 V
     - 4.5 ns
     - 1.4808 V, 148 devices over 1.32 V
     - 1.5022 V
     - 19.8 ns
   * - cold, -10 C
     - 1.1402 V
     - 3.8 ns
     - 1.2590 V, none over
     - 1.3156 V
     - 18.3 ns

With vdd first no sg13_lv device sees more than vdd. With vcc first and vdd at
0 V, no tail carries current, and the idle nodes under the CML stages float
up through base and junction leakage. The worst is ctln of tapdac xdac0 (XMTKN
and the ctln switches), and the devices over 1.32 V lie in apsec, div2,
errslicer, slicer, tapcell, tapdac and window. These nodes still rise at the
end of the 5 us hold (at typ from 1.44 V after 1 us to 1.48 V after 5 us), so a
longer wait with vdd at 0 V gives more. vdd must therefore be up before vcc.
In every case the bias outputs settle within 40 ns of both supplies reaching
their values, slowest iref23 (vdd first) and iref5 (vcc first). The bench is
run with ``python3 benches/powerup.py --corner C`` and is not part of CI.

6. Failures
===========

The failures met on the way are listed below with their cause and fix.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - ``optran 0 0 0 0.2n 300n 0`` then ``op`` at typ -10 C: "Transient op
       failed, timestep too small" in the window's XQWB2 after 400 s, with
       "The temperature limiting function received NaN"; the same with 0.1 ns
       steps and with rshunt = 1e12
     - a NaN from the npn13G2 card in a Newton iterate as the bias turns on
       (Kit and tool notes, section 5); under ``optran 0 ...`` ngspice first
       runs its plain Newton iteration, and the optran starts from that
       iteration's last, failed iterate
     - start from a transient of the same deck instead
   * - the same at typ 100 C: fails after 28 min in the bias block's XQSHUNT
     - as above
     - as above
   * - ``optran 1 0 0`` (from 0 V) at typ -10 C, an optran at -10 C from the
       27 C point, and ``dc temp 27 -10 -1`` from the 27 C point
     - the step stalls after the NaN
     - dropped, since none finished within 9 to 25 minutes
   * - transient from 0 V, 0.2 ns steps, typ -10 C: passes three times with
       step and stop written ``0.2n 300n``, and stops at 82.3 ns in XQWB2 three
       times with them written ``2.0e-10 3.0000e-07``
     - the collapse depends on the exact step sequence, which moves with a
       change of one rounding step in the step or stop time
     - a fixed list of four largest steps, tried in turn (later replaced,
       see the last row)
   * - the same at typ 100 C stops at the initial time point in XQSHUNT with
       0.2 ns steps and passes with 0.15 ns; at fast 100 C 0.15 and 0.25 ns
       fail and 0.10 ns passes; ``.option ramptime=100n`` passes at -10 C and
       fails at 100 C
     - as above
     - as above
   * - 300 ns of start at typ 100 C: irefs0 to irefs3 still move 2.3 mV in the
       last 25 ns
     - the 30 uA outputs charge the long gates of the tap DAC mirrors, which
       is slowest when hot
     - start of 500 ns, and a check that every bias output holds within 1 mV
       over its last 50 ns
   * - power-up with 20 ns ramps, vdd first: 1.436 V across the bias block's
       XMPSTART at the end of the vdd ramp
     - the channel charge of the 20 um long XMPSTART pulls ``start`` to
       -0.25 V, and its 1 uA cannot refill it within the ramp
     - ramps of 1 us, where ``start`` dips only to -0.11 V while vdd is still
       low and the largest pair is vdd; with 20 ns ramps the bias took 230 ns
       (vdd first) and 270 ns (vcc first) to settle
   * - signoff voided the run at fast 100 C: the bench printed the failed
       first attempt (0.15 ns) with ngspice's "Timestep too small" before the
       third attempt (0.10 ns) completed
     - a bench that retries prints failed ngspice runs, and signoff takes any
       such line as a worthless run
     - one start with the supplies ramped, vdd then vcc, 50 ns each, at
       0.15 ns, which completes at all six distinct runs. Tried with it: both
       supplies up at t = 0 and 0.10 ns (completes at 100 C, stops at the
       first time point at -10 C); 100 ns ramps with 0.15 ns (stops at fast
       -10 C in XQWB2 during the vcc ramp) or 0.20 ns (stops at fast 100 C);
       100 ns ramps with 0.10 ns and 200 ns ramps with 0.15 ns completed at
       fast -10 C and were not run further
   * - soa_lv at fast 100 C: 1.3346 V across tapdac xdac0's XMTKN and its
       ten ctln switches with tap 0 at +31; with every tap at full scale,
       1.3507 V in xdac1 to xdac4, a case the rest state never set
     - at full scale one DAC output carries only its keep-alive (10 uA on
       tap 0, 6 uA on taps 1 to 4 with two units), so its quad half's
       emitters sit one low-current Vbe under the quad bases, and the off
       switches see that node from drain to gate
     - eight keep-alive units on each output: 1.2884 V (tap 0) and 1.3046 V
       (taps 1 to 4); the bench reads every tap at +31 and at -31 after the
       rest state, in the same transient
