.. =============================================================================
.. frontend.rst: termination, input buffer and bias notes
.. =============================================================================

1. Design
=========

``rx_term`` terminates each pad in 50 ohm of rppd to a centre tap (``vterm``).
Each pad carries 150 fF of estimated pad metal and the kit ESD diodes
``diodevdd_2kv`` to vcc and ``diodevss_2kv`` to vss, about 200 fF in all. The
centre tap is set by an rppd divider from vcc to 0.72 vcc (1.79 V at 2.5 V) and
held at high frequency by 2 pF of cap_cmim. The divider draws 0.5 mA.

``inbuf`` is an npn13G2 pair with 63 ohm emitter resistors into a common tail
of 3.1 mA, 131 ohm collector loads and emitter followers of 1.5 mA. The
follower tails are cascoded at vcasc. The pair tail is not cascoded, because
the emitter resistors keep it below 1.0 V at every corner. All tails mirror
the 50 uA at ``iref`` from a four-unit diode.

``bias`` derives its current from the gate-source voltage of an NMOS near its
zero-temperature-coefficient point across an rppd resistor. A PMOS mirror of
five 4u/1u units delivers 36 outputs of 50 uA and, with three units, four
outputs of 30 uA. ``vcasc`` is a Vbe multiplier fed from vcc through 0.93 kohm,
so it equals 1.29 Vbe of its own npn13G2 and moves with temperature as the
cascodes do. The core has no enable and starts by itself from a vdd ramp.

2. Results
==========

The figures below come from ``benches/frontend.sp`` at each corner. Gain is
measured from the pads to the buffer outputs with the equaliser load of 40 fF
and 0.15 mA per side.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - cold
     - slow
     - fast
   * - gain_db (1 MHz)
     - 0.46
     - 0.36
     - 0.12
     - 0.75
   * - gain at 1 GHz
     - 1.125
     - 1.103
     - 1.067
     - 1.181
   * - bw_ghz
     - 44.5
     - 37.5
     - 34.6
     - 57.4
   * - compression_db at 400 mVppd
     - 0.12
     - 0.11
     - 0.14
     - 0.12
   * - out_cm_v
     - 1.398
     - 1.225
     - 1.308
     - 1.514
   * - vterm_v
     - 1.790
     - 1.699
     - 1.692
     - 1.881
   * - rl_5g_db
     - 15.9
     - 14.7
     - 14.5
     - 16.8
   * - rl_10g_db
     - 10.2
     - 9.3
     - 9.2
     - 11.2
   * - ivcc_ma
     - 6.61
     - 6.27
     - 6.18
     - 7.06
   * - ivdd_ma
     - 0.050
     - 0.051
     - 0.048
     - 0.051

The 1 MHz gain is about 6% below the gain from 100 MHz up. The npn13G2 model
includes self-heating, whose thermal response lies below 1 MHz. ``ivcc_ma``
contains the 0.5 mA of the divider and the 0.3 mA of load base current that
passes through the followers. ``ivdd_ma`` is the ``iref`` current alone.

The figures below come from ``benches/bias.sp``. The loads span 0.43 to
0.76 V at the output drains, and vcasc is loaded with 0.5 mA after start-up.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - cold
     - slow
     - fast
   * - iref_mean_ua
     - 49.4
     - 50.0
     - 47.7
     - 50.6
   * - iref_spread_pct (across loads)
     - 1.5
     - 2.0
     - 2.3
     - 1.1
   * - irefs_mean_ua
     - 29.8
     - 30.2
     - 28.8
     - 30.5
   * - vcasc_v
     - 1.114
     - 1.155
     - 1.052
     - 1.144
   * - vcasc_droop_mv at 0.5 mA
     - 24
     - 30
     - 37
     - 17
   * - ivdd_ma
     - 2.10
     - 2.12
     - 2.02
     - 2.15
   * - ivdd_overhead_ma
     - 0.20
     - 0.20
     - 0.19
     - 0.20
   * - ivcc_ma
     - 1.50
     - 1.21
     - 1.29
     - 1.78
   * - startup_time_us
     - 0.67
     - 0.75
     - 0.75
     - 0.58

The reference current stays within -3.4% and +2.4% of its typical value, so
every tail sees the same spread. Because the current no longer follows the
rppd corner, a load drop of I times R follows it (about +10% at wcs and -10%
at bcs).

The operating points of both benches were read for the limits of the op
bench, with no op bench run. The largest npn13G2 Vce is 1.26 V (fast), the
largest forward Vbc is 4 mV (cold), the largest sg13_lv terminal voltage is
vdd itself, and the smallest tail margin Vds - Vdsat is 48 mV in the inbuf
follower tails at the slow corner (110 mV at cold).

3. Design failures
==================

The following failures were met while the blocks were designed.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The bias core gave 15 uA at cold and 32 uA at slow.
     - In the usual threshold reference the source follower drains into a
       PMOS diode. At ss and -10 C the diode takes 0.74 V, which leaves
       7 mV across the follower.
     - The follower was replaced by a common-source NMOS and the PMOS mirror
       at ``pgate``, which need only one Vgs and one Vsd in series.
   * - The new core oscillated after start-up.
     - The loop has three internal nodes and no dominant pole.
     - 2 pF of cap_cmim at node ``y`` sets a dominant pole.
   * - A 12u PMOS gave 0.71 of the current of a 20u PMOS, not 0.6.
     - The PSP model does not scale current with width exactly.
     - Every mirror uses one unit device with ``m``.
   * - An npn13G2 follower could not set vterm at vcc - 0.7 V.
     - Its base would have to sit above vcc.
     - A divider with a cap_cmim decoupler sets vterm. The inputs draw only
       base current from it.
   * - A cascode at vcasc under the inbuf pair would have a forward Vbc of
       about 0.44 V at cold.
     - vcasc rises with Vbe while the pair emitters fall with it.
     - The emitter resistors go to a common tail without a cascode, which
       stays at 0.88 V or less at the fast corner.

4. Open points
==============

The bias draws 2.1 mA from vdd, of which 1.9 mA is the current delivered to
the blocks and 0.2 mA is its own. Mismatch has not been simulated, so the
spread across outputs covers only the drain voltage.
