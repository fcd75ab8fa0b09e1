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
   * - clocks, latch and divider outputs
     - vcc - 0.15 V, or one Vbe lower after a follower
     - 250 mV per side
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
