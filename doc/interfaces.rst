.. =============================================================================
.. interfaces.rst: block ports, levels and bias distribution
.. =============================================================================

1. Block interfaces
===================

Every block is one ``.subckt`` in ``cells/NAME.sp``. Port order is fixed by the
table below, so that the lane and the behavioural views in ``behav/`` can swap
one for the other. Differential pairs are written ``p`` then ``n``. CML blocks
end in ``iref vcasc vcc vdd vss``.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports, in order
   * - rx_term
     - padp padn vterm vcc vdd vss
   * - inbuf
     - inp inn outp outn iref vcasc vcc vdd vss
   * - apsec
     - inp inn outp outn dly0 dly1 dly2 iref vcasc vcc vdd vss
   * - tapcell
     - inp inn ip in ctlp ctln iref vcasc vcc vdd vss
   * - tapdac
     - w0 w1 w2 w3 w4 sgn ctlp ctln iref vcasc vcc vdd vss
   * - tia
     - ip in outp outn iref vcasc vcc vdd vss
   * - slicer
     - inp inn ckp ckn qp qn iref vcasc vcc vdd vss
   * - errslicer
     - inp inn ckp ckn enp enn thp thn qp qn iref vcasc vcc vdd vss
   * - thrdac
     - t0 t1 t2 t3 t4 t5 thp thn iref vcasc vcc vdd vss
   * - pi
     - ip in qp qn ckp ckn si sq a0 ... a15 iref vcasc vcc vdd vss
   * - ckbuf
     - inp inn outp outn iref vcasc vcc vdd vss
   * - div2
     - ckp ckn rst qp qn qbp qbn iref vcasc vcc vdd vss
   * - window
     - ap an bp bn cp cn wp wn iref vcasc vcc vdd vss
   * - demux12
     - dp dn ckp ckn q0p q0n q1p q1n iref vcasc vcc vdd vss
   * - bias
     - iref0 ... iref35 irefs0 ... irefs3 vcasc vcc vdd vss
   * - cml2cmos
     - inp inn out vcc vdd vss (biased from vdd by its own rppd reference)
   * - cmos12
     - d ck rst q0 q1 ckout vdd vss (the stage's divider and its first slice)
   * - cmos12_slice
     - d ck ckd q0 q1 vdd vss (each further stream on the same divider)

2. Levels
=========

Levels are given at the typical corner. Every block is also checked at
2.375 V and -10 C, where Vbe is about 60 mV higher.

.. list-table::
   :header-rows: 1

   * - Interface
     - Common mode
     - Swing
   * - pad, inbuf input (vterm)
     - vcc - 0.7 V
     - 200 mVppd nominal, 400 mVppd linear
   * - equaliser signal (inbuf, apsec, tapcell data)
     - vcc - 0.25 V - Vbe, about 1.4 V
     - up to 400 mVppd
   * - TIA summing node (tapcell ip, in)
     - vcc - 0.5 V
     - current
   * - TIA output, slicer input
     - about 1.4 V
     - up to 600 mVppd
   * - interpolator clock inputs (ip, in, qp, qn), from the clock source
     - vcc - 0.525 V, high at vcc - 0.40 V and low at vcc - 0.65 V
     - 250 mV per side
   * - interpolator output, clock buffer input
     - vcc - 0.35 V
     - about 220 mV per side, filtered
   * - clock buffer, latch and divider outputs
     - vcc - 0.15 V, or one Vbe lower after a follower
     - at least 150 mV per side at 100 C, 180 to 190 mV from a latch to a
       latch, 250 to 300 mV from the clock buffer
   * - codes, rst
     - 0 V and vdd
     - CMOS
   * - iref
     - a 50 uA current sourced from vdd by the bias block
     - into a diode-connected sg13_lv NMOS of the block
   * - irefs
     - 30 uA, for the DACs of taps 1 to 4
     -
   * - vcasc
     - about 1.1 V, one Vbe plus 0.25 V
     - base of npn13G2 cascodes above NMOS tails

3. Conventions
==============

* Devices are the kit's: ``npn13G2`` (substrate pin to vss), ``sg13_lv_nmos``,
  ``sg13_lv_pmos``, ``rppd``, ``cap_cmim``, the ESD diodes, and ``cparasitic``
  for estimated wire loads.
* Every sg13_lv current source that carries a tail is named ``XMT...``. The op
  bench reads Vds and Vdsat of these devices for the tail headroom.
* npn13G2 keeps Vce at or below 1.6 V and forward Vbc at or below 0.3 V. Every
  sg13_lv device keeps each terminal pair at or below 1.32 V. Tails whose node
  can exceed 1.0 V get an npn13G2 cascode with its base at vcasc.
* Forward Vbc is that of the intrinsic junction, as the op bench reads it from
  the model card, so it holds the drop across the collector resistance as
  well as the terminal voltage. An on device whose base sits at its own
  stage's unloaded collector level must keep swing + Ic (RCX + RCI) at or
  below 0.3 V, where RCX + RCI is about 121 ohm for Nx = 1 at the slow corner
  and 100 C and scales as 1/Nx. A latch that drives a latch therefore swings
  180 to 190 mV per side, which still gives a loop gain of 2.8 at 100 C.
* A stage that takes a full-swing clock from an unshifted stage above it must
  have its base level moved down, or its load and emitter area changed, until
  the same sum holds. The interpolator takes its clocks 0.375 V below the
  clock level, and its common load lowers its outputs by 0.2 V, so the clock
  buffer takes them directly.
* No ideal source, switch, delay or controlled source stands inside a cell.
* Tap weight is (I(ctlp) - I(ctln)) / (I(ctlp) + I(ctln)) of the tap cell's
  data transconductance. The DAC currents are the tails of the tap cell's quad,
  so the full scale follows the DAC's reference. Taps 1 to 4 run their DACs
  from irefs, so their full scale is 0.6 of tap 0's.
* The interpolator is driven by two sign bits (si for I, sq for Q, 1 is
  negative) and sixteen unit selects (a0 to a15, 1 steers a unit to Q). A code
  step moves one unit. At a quadrant boundary the sign of the axis that is
  left with at most one unit changes too, so whatever order the lines arrive
  in, the phase never lands more than one step from its old or new code.
