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

5. Two-tap boost
================

The boost of the equaliser is measured by benches/boost.sp and
benches/boost_post.py. The deck holds the bias block, the source with its
50 ohm and 100 nF per side, and the whole equaliser (rx_term, inbuf, the four
sections, the five tap cells with their DACs and the summing TIA). The TIA
drives the data slicer and the error slicer with its threshold DAC, with the
slicer clock at its high phase and the strobe off, as in the model fit's .ac
runs. Tap 0 is at +31, tap 1 at -31 (sign bit set, so the delayed copy is
subtracted) and taps 2 to 4 at 0, all through 1 kohm from 0 V or vdd. The
boost is 20 log10 of the differential TIA output over the differential pad
voltage at 5 GHz, against the same ratio at 1 MHz, as the architecture
defines it (section 3).

The delay code is 3. It is the shortest code whose section delay at slow,
where the row is judged, reaches 140 ps (141.7 ps on the apsec bench), and it
is also the code nearest 140 ps there. The deck reads the code back from the
dly pins and the post script measures the first section's delay between the
inputs of taps 0 and 1, so a run shows the code and its delay.

The results at slow and typ are listed below (schematic, self-heating on,
run with scripts/ngrun.py).

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, code 3
     - typ, code 3
     - typ, code 5
   * - boost_db (limit 8 at slow)
     - 10.16
     - 13.96
     - 14.20
   * - gain_dc, pad to TIA output at 1 MHz
     - 0.469
     - 0.414
     - 0.414
   * - gain_5g
     - 1.510
     - 2.065
     - 2.122
   * - section_gd_ps, tap 1 input over tap 0 input
     - 142.0
     - 118.6
     - 148.5
   * - section_gain_dc
     - 0.880
     - 1.032
     - 1.032
   * - section_gain_5g
     - 0.904
     - 1.001
     - 0.998

Code 5 is the code at or above 140 ps at typ and is listed for comparison
only. The deck runs code 3 at every corner.

The low-frequency reference sits inside the npn13G2 self-heating region. At
slow the gain is 0.469 at 1 MHz and 0.519 at 100 MHz, so the boost against
100 MHz would be 9.28 dB. Both figures meet the limit. The boost is larger at
typ because the section gain there is 1.03, which deepens the cancellation at
low frequency.

Inside the equaliser at slow, the first section's gain is 0.880 at 1 MHz and
0.888 at 100 MHz, against 0.903 on the apsec bench. Both are below the 0.9
that the eye budget assumes for the boost, while the boost itself still meets
its limit. signoff sim of the bench at slow prints the same figures.

6. Delay-bank fault
===================

tests/faults/apsec_bit.patch is a deliberate test bug in cells/apsec.sp. The
bit 2 capacitors (120 fF a side) are wired to the dly2 control line instead of
to their switches. The control line is common to both sides, so the
differential signal sees the two capacitors in series between the low-pass
nodes at every code, and bit 2 no longer switches. Codes 0 to 3 then repeat
codes 4 to 7.

The group delay of the section with and without the patch is listed below
(apsec bench, schematic, in a copy of the tree).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - cold
     - slow
     - fast
   * - gd_min_ps, clean (limit 70)
     - 51.0
     - 57.0
     - 65.8
     - 40.5
   * - gd_min_ps, patched
     - 136.3
     - 149.2
     - 157.7
     - 115.5
   * - gd_max_ps, clean (limit 140)
     - 165.4
     - 172.6
     - 176.9
     - 149.2
   * - gd_max_ps, patched
     - 165.5
     - 173.0
     - 176.9
     - 149.4

The patch fails the delay_short row at every corner and leaves delay_long
met.
