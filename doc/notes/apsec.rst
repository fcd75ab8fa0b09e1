.. =============================================================================
.. apsec.rst: all-pass delay section design notes
.. =============================================================================

1. Design
=========

The section realises H = G (2/(1 + s tau) - 1). A degenerated pair (gm1)
drives 500 ohm loads, and a 3-bit cap_cmim bank on each load node sets tau.
Emitter followers bring the low-pass nodes down to the equaliser level. Two
summing pairs each compare one low-pass side with the input, which a resistor
attenuator halves at an unchanged common mode. The subtraction therefore
happens at the pair inputs, and every summing transistor carries the same
small swing at DC and at high frequency. Half of the summing-pair current
reaches the pairs through bleed resistors from vcc, so the 500 ohm output
loads keep the 0.25 V drop of the interface while degeneration sets most of
the gain. gm1 and the summing pairs carry npn13G2 cascodes with their bases
at vcc - 0.3 V, taken from an rppd divider. The follower tails sit under
npn13G2 cascodes at vcasc.

The bank is switched at the bottom plates by sg13_lv NMOS to vss. Each
bottom plate also has a weak diode-connected NMOS to vss, which holds it near
0 V whether or not vdd is up.

2. Results
==========

The figures below come from benches/apsec.sp and benches/apsec_post.py, run
with scripts/ngrun.py at each corner in runs/apsec/<corner>. The group delay
is taken at 1 GHz, the DC gain at 1 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - cold
     - slow
     - fast
   * - gd_code0_ps to gd_code7_ps
     - 51, 76, 99, 119, 136, 149, 159, 165
     - 57, 86, 111, 132, 149, 160, 168, 173
     - 66, 96, 122, 142, 158, 168, 174, 177
     - 41, 61, 81, 99, 115, 129, 140, 149
   * - gd_min_ps (limit 70)
     - 51.0
     - 57.0
     - 65.8
     - 40.5
   * - gd_max_ps (limit 140)
     - 165.4
     - 172.6
     - 176.9
     - 149.2
   * - gain_dc, every code
     - 1.041
     - 1.138
     - 0.903
     - 1.125
   * - gain_5g, range over codes
     - 1.00 to 1.12
     - 1.02 to 1.21
     - 0.91 to 1.04
     - 1.05 to 1.18
   * - vcc current (mA)
     - 5.90
     - 5.69
     - 5.74
     - 6.08

The shortest code has the highest gain at 5 GHz in every corner, because
the compensation pole of section 3.2 slightly overcorrects it.

The operating point was checked with a scratch deck (runs/apsec/opdeck.sp, not committed) (the bench circuit
at its operating point) at the same four corners. The limits that the
operating-point bench applies are compared below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - typ
     - cold
     - slow
     - fast
   * - largest npn13G2 Vce (V)
     - 1.08
     - 1.12
     - 1.06
     - 1.18
   * - largest forward Vbc (V)
     - 0.08
     - 0.06
     - 0.10
     - 0.09
   * - smallest tail Vds - Vdsat (V)
     - 0.079
     - 0.100
     - 0.045
     - 0.091
   * - largest sg13_lv terminal pair (V)
     - 0.56
     - 0.58
     - 0.58
     - 0.65

The cell draws nothing from vdd. Its 50 uA iref comes from the bias block.

3. Design failures
==================

3.1 Summing current twice the output swing
------------------------------------------

The first cut summed a gm2 pair (gain 2) and a gm3 pair (gain 1) as currents
in the output loads. At DC the gm2 pair must swing twice the output current,
which is more than a 0.25 V load drop can carry for 400 mVppd. The fix
compares the low-pass node with the halved input inside each summing pair,
so the pairs swing only the output current.

3.2 Low-pass node rising above 10 GHz
-------------------------------------

The tail NMOS capacitance of gm1 bypasses its 930 ohm degeneration, and the
switch on-resistance puts a zero in series with every bank capacitor. Both
leave part of the low-pass signal at high frequency, and the gain at 5 GHz
fell to 0.77 of DC on the middle codes. The tail density was raised to
20 uA/um to halve the NMOS capacitance, a 5 ps RC pole after the low-pass
followers cancels the gm1 zero, and the switches are sized for Ron * C near
6 ps. Wider switches would lower the remaining droop but add off-state
capacitance to the shortest code.

3.3 Shortest code too slow
--------------------------

With 50 kohm rppd leakage resistors and switches sized for 3 ps, the off
bank alone put an estimated 45 fF on each low-pass node, and the shortest code was
61 ps at typ. The resistors were replaced by weak diode-connected NMOS, the
switches were halved, and the bank was scaled to 30, 60 and 120 fF. The
shortest code is now 65.8 ps at slow and the longest 149.2 ps at fast, both
inside the limits.

3.4 Cascode-bias transistor above 1.6 V
---------------------------------------

The cascode base was first set by a 100 uA NMOS sink under an npn13G2
cascode, whose Vce reached 1.85 V at typ and 2.03 V at fast. An rppd divider
from vcc now sets the base.

4. Open items
=============

The DC gain exceeds 1.1 at -10 C (1.125 fast, 1.138 cold) and is 0.903 at
slow. The bias current is nearly constant over temperature, so every gm
falls with temperature, and DC gain (a - b) moves twice as much as the
low-pass gain a. Typ was set to 1.04 so that the boost code at slow (code 3,
141.7 ps) keeps 0.913 at 5 GHz.

The follower tails have 45 mV of margin at slow with the bench vcasc
(Vbe + 0.25 V, 1.08 V at 100 C). A Vbe multiplier of 1.29 Vbe gives about
0.2 V less above Vbe at 100 C, which would leave these tails below Vdsat.

The input attenuator loads the driver with 4 kohm differential.

The longest code at typ is 165 ps. It was kept below the 175 ps aim so that
the shortest code at slow stays 4 ps inside its limit. The fast corner still
reaches 149 ps.
