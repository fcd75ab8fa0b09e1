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

The tails of gm1 and of the summing pairs follow a PTAT current made inside
the cell, while the follower tails stay on iref. Two npn13G2 with an 8:1
emitter ratio (XQP1, XQP2) have their bases at vcasc, and a PMOS-input
amplifier on vdd drives the gate of their NMOS sinks until both emitters sit
at the same voltage. XRP then carries the Vbe difference, VT ln 8, so the
sink current follows T/R. The emitter resistance re of the gm stages then
tracks rppd as the degeneration and load resistors do, and the DC gain no
longer follows temperature or the rppd corner. Two 10 uA bleeds from iref sit
on the emitters. They make the tails slightly more than PTAT, which the gain
needs at 100 C (without them, and with the same XRP, the DC gain runs from
1.024 at slow to 1.169 at fast). With the gate held at 0 V they keep the
emitters at 0.38 to 0.50 V, inside the amplifier's input range, and pe2 37 to
57 mV above pe1, which drives the gate up (scratch runs at the four corners).
The 24 kohm collector loads hold the core's Vce to 1.41 V at fast.

The cell draws 5.8 mA from vcc at typ and 44 to 52 uA from vdd (the
amplifier and its bias) over the corners.

2. Results
==========

The figures below come from benches/apsec.sp and benches/apsec_post.py, run
with ``signoff sim signoff/viotap.toml apsec --corner <corner>`` at commit
41a5a75. The group delay is taken at 1 GHz, the DC gain at 1 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - cold
     - slow
     - fast
   * - gd_code0_ps to gd_code7_ps
     - 51, 77, 100, 120, 137, 150, 159, 166
     - 59, 89, 115, 136, 153, 164, 171, 175
     - 65, 94, 120, 140, 156, 166, 173, 176
     - 41, 62, 82, 100, 117, 130, 142, 151
   * - gd_min_ps (limit 70)
     - 51.5
     - 59.4
     - 64.8
     - 41.3
   * - gd_max_ps (limit 140)
     - 166.0
     - 175.2
     - 176.3
     - 150.7
   * - gain_dc, every code
     - 1.009
     - 0.975
     - 0.947
     - 1.048
   * - gain_5g, range over codes
     - 0.98 to 1.09
     - 0.92 to 1.05
     - 0.93 to 1.08
     - 0.99 to 1.10
   * - vcc current (mA)
     - 5.80
     - 5.07
     - 6.13
     - 5.75

The shortest code has the highest gain at 5 GHz in every corner, because
the compensation pole of section 3.2 slightly overcorrects it. The DC
compression at 386 mVppd in is 1.4 % at typ, 0.8 % at slow, 2.0 % at fast
and 2.2 % at cold (DC slope over the sweep against the slope at zero, same
bench circuit, scratch deck).

The operating point was checked with a scratch script (runs/ap/soa.py, not
committed) that reads the bench circuit at its operating point with
``viotap.oppoint``, at the same four corners. The limits that the
operating-point bench applies are compared below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - typ
     - cold
     - slow
     - fast
   * - largest npn13G2 Vce (V)
     - 1.13 (XQP1)
     - 1.12 (XQP1)
     - 1.11 (XQOP)
     - 1.41 (XQP1)
   * - largest forward Vbc (V)
     - 0.08
     - 0.09
     - 0.16 (XQCP)
     - 0.12
   * - smallest tail Vds - Vdsat (V)
     - 0.079
     - 0.100
     - 0.045
     - 0.091
   * - largest sg13_lv terminal pair (V)
     - 1.20
     - 1.14
     - 1.14
     - 1.26

At the other ends of the junction range (typ at -10 C and 100 C, slow at
-10 C, fast and cold at 100 C) the largest Vce is 1.26 V (XQP1, typ at
-10 C), the largest forward Vbc 0.175 V (XQCP, fast at 100 C) and the
smallest tail margin 41 mV (XMTOP, fast at 100 C). The largest sg13_lv pair
is a bank switch from its gate at vdd to vss.

The same reading of the boost deck's operating point, with the bias block's
vcasc and the four sections in line, gives the figures below for the
sections' devices. The forward Vbc rose because the section outputs move
with the PTAT tails. With the full swing of 100 mV per side added, it stays
under the 0.3 V of the level rule. The 17 mV tail margin at slow is the
output follower's, unchanged from the iref design (the bias block's vcasc is
1.05 V there).

.. list-table::
   :header-rows: 1

   * - Quantity
     - cold
     - slow
     - fast
   * - largest npn13G2 Vce (V)
     - 1.14 (XQP1)
     - 1.13 (XQOP)
     - 1.40 (XQP1)
   * - largest forward Vbc (V), iref design in brackets
     - 0.138, section 2 XQ1N (0.080)
     - 0.171, section 1 XQCN (0.087)
     - 0.159, section 2 XQAX (0.121)
   * - smallest tail Vds - Vdsat (V)
     - 0.085
     - 0.017
     - 0.092 The
forward Vbc of the output cascode XQCP at slow includes its Ic (RCX + RCI),
and with the 100 mV of a full output swing per side it reaches about 0.26 V.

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
shortest code is now 64.8 ps at slow and the longest 150.7 ps at fast, both
inside the limits.

3.4 Cascode-bias transistor above 1.6 V
---------------------------------------

The cascode base was first set by a 100 uA NMOS sink under an npn13G2
cascode, whose Vce reached 1.85 V at typ and 2.03 V at fast. An rppd divider
from vcc now sets the base.

3.5 DC gain following temperature
---------------------------------

With every tail on iref the DC gain was 1.041 at typ, 0.903 at slow, 1.125
at fast and 1.138 at cold (apsec bench, commit c814481), and 0.880 at slow
inside the equaliser (boost bench). At typ alone it moved from 1.125 at
-10 C to 0.897 at 100 C. The DC gain is G2 (a - 1/2), where a is the gain
of gm1 and G2 that of the summing pairs, so re enters through both and the
change of a is multiplied by a/(a - 1/2), about 2.2. Ideal PTAT sources on
gm1 alone (scratch runs) gave 0.93 to 1.10, and on gm1 and the summing pairs
1.00 to 1.06. The PTAT loop of section 1 gives 0.947 to 1.048. Only its
bleeds come from iref, and inside the equaliser at slow the gain is now 0.949
against 0.947 on the bench, where it was 0.880 against 0.903.

3.6 PTAT core above 1.6 V
-------------------------

The first core had its collectors on vcc. Its emitters sit near 0.35 V, so
XQP1 saw 2.28 V from collector to emitter at fast. The 24 kohm collector
loads bring it to 1.41 V at fast and keep Vbc below zero at slow.

3.7 Amplifier tail out of saturation
------------------------------------

With a 4 um PMOS tail and 20 um input devices, the amplifier's tail was
62 mV into triode at slow and 25 mV at cold, where vdd is 1.14 V. The tail
and its diode are now 16 um and the input devices 40 um, which leaves the
tail at least 0.1 V of margin at cold.

3.8 Amplifier inputs swapped
----------------------------

The first amplifier had its inputs swapped, so the loop had positive
feedback. It rested with the sinks off at slow and cold (gate at 0.03 V) and
ran away to 2.7 mA a tail at fast. With the inputs in the right order the
operating point is found at all four corners, also from a node set with the
gate at 0 V. A start from 0 V with the supplies ramped (vdd by 10 ns, vcc
from 20 to 30 ns) reaches the same gate voltage at all four corners, and a
50 mV step on vcc moves the gate by 1.3 mV without ringing (scratch
transients). tests/test_apsec_bias.py repeats the start and checks the gain
and the tail currents at each corner.

4. Open items
=============

The ends of the range are slow (0.947) and fast (1.048). The HBT corner
alone moves the gain by about 4 % either way (typ with the HBT corner at bcs
or wcs, scratch runs), and the loop does not correct it. The cause was not
isolated.

The PTAT tails carry 0.52 mA at typ, 0.40 mA at cold, 0.59 mA at slow and
0.51 mA at fast. With the lower currents at cold, the gain at 5 GHz there is
0.92 to 0.93 on codes 2 to 7, against 1.02 to 1.04 before, and the section
draws 0.39 mA more at slow. Through all four sections at code 3 (a scratch
copy of the boost deck, from the inbuf output to the fourth section's
output) the gain is 0.92 at 1 MHz and 0.84 at 5 GHz at cold, against 1.76
and 1.12 before, and 0.90 and 0.75 at slow, against 0.63 and 0.67.

The low-pass node now sits lower than the halved input at slow (39 mV) and
higher at cold (52 mV) in the bench, whose source level does not follow
temperature. In the equaliser, sections 2 to 4 are fed from sections whose
output levels also move with their tails, and their offsets were not
measured. The DC compression at cold rose from 0.7 % to 2.2 %, most likely
from this offset.

The follower tails have 45 mV of margin at slow with the bench vcasc
(Vbe + 0.25 V, 1.08 V at 100 C). A Vbe multiplier of 1.29 Vbe gives about
0.2 V less above Vbe at 100 C, which would leave these tails below Vdsat.

The input attenuator loads the driver with 4 kohm differential.

The longest code at typ is 166 ps. It was kept below the 175 ps aim so that
the shortest code at slow stays 5 ps inside its limit. The fast corner still
reaches 151 ps.

The lane and the model fit were not rerun with the PTAT bias, and neither
was the op bench.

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
where the row is judged, reaches 140 ps (140.2 ps on the apsec bench), and it
is also the code nearest 140 ps there. The deck reads the code back from the
dly pins and the post script measures the first section's delay between the
inputs of taps 0 and 1, so a run shows the code and its delay.

The results at code 3 are listed below (schematic, self-heating on, run with
``signoff sim signoff/viotap.toml boost --corner <corner>`` at commit
41a5a75).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - cold
     - slow
     - fast
   * - boost_db (limit 8 at slow)
     - 13.44
     - 12.31
     - 12.09
     - 14.23
   * - gain_dc, pad to TIA output at 1 MHz
     - 0.442
     - 0.563
     - 0.394
     - 0.448
   * - gain_5g
     - 2.078
     - 2.323
     - 1.585
     - 2.303
   * - section_gd_ps, tap 1 input over tap 0 input
     - 119.3
     - 135.3
     - 139.7
     - 100.1
   * - section_gain_dc
     - 1.009
     - 0.985
     - 0.949
     - 1.051
   * - section_gain_5g
     - 0.988
     - 0.938
     - 0.941
     - 1.007

The low-frequency reference sits inside the npn13G2 self-heating region. At
slow the gain is 0.394 at 1 MHz and 0.438 at 100 MHz, so the boost against
100 MHz would be 11.16 dB. Both figures meet the limit. Inside the
equaliser at slow the first section's gain is 0.949 at 1 MHz and 0.958 at
100 MHz, above the 0.9 that the eye budget assumes for the boost.

With the tails on iref (commit c814481) the boost was 10.34 dB at slow,
14.07 dB at typ, 16.45 dB at fast and 16.91 dB at cold, and the first
section's gain at 1 MHz 0.880, 1.032, 1.126 and 1.134. A section gain above
1 deepens the cancellation at low frequency, which is why the boost at fast
and cold fell while the one at slow rose.

6. Delay-bank fault
===================

tests/faults/apsec_bit.patch is a deliberate test bug in cells/apsec.sp. The
bit 2 capacitors (120 fF a side) are wired to the dly2 control line instead of
to their switches. The control line is common to both sides, so the
differential signal sees the two capacitors in series between the low-pass
nodes at every code, and bit 2 no longer switches. Codes 0 to 3 then repeat
codes 4 to 7.

The group delay of the section with and without the patch is listed below
(apsec bench, schematic, run with scripts/ngrun.py on a patched copy of the
cells at commit 41a5a75).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - cold
     - slow
     - fast
   * - gd_min_ps, clean (limit 70)
     - 51.5
     - 59.4
     - 64.8
     - 41.3
   * - gd_min_ps, patched
     - 137.1
     - 152.9
     - 156.5
     - 117.1
   * - gd_max_ps, clean (limit 140)
     - 166.0
     - 175.2
     - 176.3
     - 150.7
   * - gd_max_ps, patched
     - 166.1
     - 175.3
     - 176.4
     - 150.9

The patch fails the delay_short row at every corner and leaves delay_long
met. It still applies to cells/apsec.sp, 38 lines below its recorded place.
