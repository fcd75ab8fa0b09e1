.. =============================================================================
.. datasheet.rst: viotap receive slice, block figures
.. =============================================================================

1. Operation
============

viotap receives 10 GBd NRZ from a multimode-fibre module's TIA through a 3 cm
board trace. The pad is terminated by 2 x 50 ohm of rppd to a centre tap at
0.72 vcc, buffered, and equalised by a continuous-time FIR filter: four
all-pass sections share one 3-bit delay code, and five Gilbert taps weighted
by 5-bit-plus-sign DACs are summed by a shunt-feedback TIA. A full-rate data
slicer and an error slicer strobed one UI in eight sample the TIA output on a
clock from a 64-code phase interpolator. Three CML dividers (reset only by the
chip reset pin) clock a CML 1:2 tree to eight 1.25 Gb/s streams.

vdd (1.2 V) must be up before vcc (2.5 V). A bare NMOS tail would otherwise
see about 1.5 V while its gate is at 0 V. The bias block has no enable, so it
runs whenever vdd is present.

2. Blocks
=========

The table below gives each block's first-cut figures at the typical corner.
All are schematic figures (transistor level, estimated wire loads), from the
block bench named in the last column, as run with ``scripts/ngrun.py``.

.. list-table::
   :header-rows: 1

   * - Block
     - vcc current
     - Figures
     - Bench
   * - rx_term
     - 0.5 mA
     - return loss 15.9 dB at 5 GHz, vterm 1.79 V
     - benches/frontend.sp
   * - inbuf
     - 5.8 mA
     - gain 1.125 at 1 GHz, bandwidth 44.5 GHz, 0.12 dB compression at
       400 mVppd, output common mode 1.40 V
     - benches/frontend.sp
   * - apsec (each)
     - 5.9 mA
     - group delay at 1 GHz 51 to 165 ps over 8 codes, DC gain 1.04
     - benches/apsec.sp
   * - tap summer (5 tapcell, 5 tapdac, tia)
     - 14.5 mA
     - gain 1.45 from tap 0 at +31, bandwidth 9.4 GHz, taps 1 to 4 at 0.638
       of tap 0's full scale, INL 0.007 LSB
     - benches/tapsum.sp
   * - slicer
     - 7.3 mA
     - offset 0.19 mV (nominal), hysteresis 2.2 mV
     - benches/slicer.sp
   * - errslicer and thrdac
     - 6.0 mA
     - one strobe per 8 UI, sampling 2.3 ps from the data slicer's
     - benches/strobe.sp
   * - pi
     - 7.9 mA
     - 64 codes per UI, INL 1.63 ps, DNL 0.77 ps
     - benches/pi.sp
   * - ckbuf (each)
     - 3.7 mA
     - 271 mV a side, 17 ps edges (20 to 80%)
     - benches/pi.sp
   * - CML tree (3 div2, window, 7 demux12)
     - 28.1 mA
     - 0 errors in 168 bits, latency 1.16 ns, window 99.6 ps wide
     - benches/cmltree.sp
   * - bias
     - 1.5 mA (2.1 mA from vdd)
     - 49.4 uA outputs (spread -3.4% to +2.4% over corners), vcasc 1.11 V
     - benches/bias.sp
   * - cml2cmos and cmos12 (CMOS demultiplexer, 10 converters, two 1:2
       stages)
     - 1.8 mA (4.0 mW from vdd)
     - 0 errors in 576 bits from all four divider states, latency 6.3 ns to
       the 312.5 MHz read edge, 8.45 mW
     - benches/demux_cmos.sp

3. Lane
=======

The whole lane on transistors carries PRBS7 from the bench source through
the long fibre, the 3 cm trace and the pads to the eight 1.25 Gb/s outputs.
The table below gives the lane at the four corners, each with codes from the
lane bench's own least-squares fit at that corner. All figures are
schematic, from ``signoff sim`` runs of bench lane_long at commit c460974
(doc/notes/lane.rst lists the codes).

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Eye at the slicer input
     - Lane power
   * - typ
     - 0 in 168 bits
     - 123 mVppd, 0.875 UI
     - 258 mW, 25.8 pJ/bit
   * - slow
     - 0 in 168 bits
     - 95.5 mVppd, 0.891 UI
     - 230 mW, 23.0 pJ/bit
   * - fast
     - 0 in 168 bits
     - 122 mVppd, 0.906 UI
     - 290 mW, 29.0 pJ/bit
   * - cold
     - 0 in 168 bits
     - 144 mVppd, 0.844 UI
     - 229 mW, 22.9 pJ/bit

The lane's rest point keeps every npn13G2 within 1.49 V of Vce and every
sg13_lv current source in saturation (at least 15.6 mV of margin) at both
ends of the junction range. Forward Vbc reaches 0.50 V in the interpolator
and clock buffers with the clocks still, and a tap DAC switch sees 1.335 V at
fast and 100 C; both are open items (op bench, doc/notes/op.rst).

4. Training logic
=================

The logic in ``rtl/`` trains the slice at 156.25 MHz (doc/logic.rst). Its
cocotb bench closes the loops around the model with nominal parameters
(model figures). The long fibre locks in 334 us at +100 and -100 ppm, the
short fibre in 334 us, and the too-deep channel ends in a reported time-out
(``make logic``).

5. Sign-off rows
================

The rows of the specification and their state are in the README's results
table and in ``signoff/pending``.
