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

The table below gives each block's figures at the typical corner. All are
schematic figures (transistor level, estimated wire loads), from the block
bench named in the last column. The apsec, slicer, errslicer, pi and ckbuf
rows come from the ``.ci/run`` run at commit 6c22ccc where the bench prints
the figure, and otherwise from the block's note (doc/notes/apsec.rst,
slicer.rst and pi.rst, each naming its run); the other rows were run with
``scripts/ngrun.py`` before the third review's repairs.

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
     - 5.8 mA (about 0.05 mA from vdd)
     - group delay at 1 GHz 51 to 166 ps over 8 codes, DC gain 1.01 (0.95
       to 1.05 over the corners, PTAT tails on gm1 and the summing pairs)
     - benches/apsec.sp
   * - tap summer (5 tapcell, 5 tapdac, tia)
     - 15.1 mA
     - gain 1.44 from tap 0 at +31 into the slicer and error-slicer inputs,
       taps 1 to 4 at 0.639 of tap 0's full scale (both before the DACs'
       eight-unit keep-alive, which lowers every weight 0.5 to 0.8% at typ
       on the tapsum_gain deck), 20 to 80% edges at
       600 mVppd of 32.9 and 32.2 ps (7.4% apart on each output); drawn and
       extracted, section 6
     - benches/tapsum.sp
   * - slicer
     - 7.2 mA
     - offset 0.40 mV (nominal), hysteresis 1.08 mV, into the first demux12,
       with a neutralising pair across the slave
     - benches/slicer.sp
   * - errslicer and thrdac
     - 8.35 mA
     - one strobe per 8 UI, sampling 0.90 ps from the data slicer's;
       threshold 1.79 mV a code, 0.34 LSB at code 0, hysteresis 0.71 LSB;
       no wrong decision strobed 1 UI in 8 at 1 mV or more from the
       threshold, previous decision opposite or the same, with or without a
       transition into the strobed UI; two preamp stages
       (gain 2.5)
     - benches/strobe.sp, benches/errslicer.sp, benches/errstrobe.sp
   * - pi
     - 7.9 mA
     - 64 codes per UI, INL 1.60 ps, DNL 0.73 ps, clocks in at vcc - 0.40 V
       and vcc - 0.65 V
     - benches/pi.sp
   * - ckbuf (each)
     - 3.7 mA
     - 276 to 300 mV a side, 19.1 ps edges (20 to 80%)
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
     - 0 errors in 288 bits from all four divider states, latency 6.3 ns to
       the 312.5 MHz read edge, outputs changing 0.22 to 0.27 ns after that
       clock rises, 8.36 mW
     - benches/demux_cmos.sp

3. Lane
=======

The whole lane on transistors carries PRBS7 from the bench source through
the long fibre, the 3 cm trace and the pads to the eight 1.25 Gb/s outputs.
Its codes come from the logic trained, with no frequency offset, on the model
fitted to block runs at the same corner inside the same bench. The table below
gives the lane at the four corners from the ``.ci/run`` run at commit 6c22ccc
(bench lane_long). The lane figures are schematic figures with the tap
summer extracted: the tap summer is its extracted netlist and every other
block its schematic with estimated wire loads. The model's eye is a model
figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes (delay, threshold, interpolator)
     - Errors
     - Eye at the slicer input
     - Model's eye
     - Energy
     - Latency
   * - typ
     - 7, threshold 47, interpolator 13
     - 0 in 144 bits
     - 113.1 mVppd, 0.859 UI
     - 117.3 mVppd (3.7%)
     - 27.42 pJ/bit
     - 12.36 ns
   * - slow
     - 5, threshold 35, interpolator 27
     - 0 in 144 bits
     - 98.1 mVppd, 0.891 UI
     - 98.5 mVppd (0.4%)
     - 24.83 pJ/bit
     - 12.87 ns
   * - fast
     - 3, threshold 46, interpolator 12
     - 0 in 144 bits
     - 114.0 mVppd, 0.844 UI
     - 120.1 mVppd (5.3%)
     - 30.67 pJ/bit
     - 12.04 ns
   * - cold
     - 5, threshold 53, interpolator 24
     - 0 in 144 bits
     - 142.3 mVppd, 0.906 UI
     - 142.8 mVppd (0.4%)
     - 23.81 pJ/bit
     - 12.80 ns

Every transient ran at its first largest step of 4 ps. The short fibre at
typ (bench lane_short, same run) gives 0 errors in 144 bits and a
198.5 mVppd, 0.875 UI eye, against the model's 203.2 mVppd. A run of 144
bits shows the lane working, not a low error rate; the rate at 1e-12 is the
model's estimate of section 4.

.. image:: plots/eye_long_slow.png
   :width: 600

The eye above is the slicer input at slow, drawn by ``plot_eye()`` of
``benches/lane.py`` from lane_long's record of the same CI run at commit
6c22ccc (schematic, tap summer extracted).

The latency runs from the pad to the 64-bit word register: the lane from the
pad to the CML outputs (1.22 to 1.29 ns), the CMOS demultiplexer deck from one
divider state (6.02 to 6.78 ns) and the RTL from the 312.5 MHz read edge to
the word register (4.8 ns, model). The energy is the lane's power with its
clock buffers plus that CMOS run's power, at 10 Gb/s.

The model samples within 0.044 UI of the lane's best phase at every corner,
and within 0.005 UI of the lane's own sampling instant. The first demux12
takes its bit at least 46.3 ps after the slicer output changes and 50.5 ps
before it changes again.

The lane also replays its slicer input into eight error slicers on the bias
block, one for each strobe phase of the 8-UI frame, at its trained
threshold code, and compares each decision with the sign of the sample less
the model's threshold in service (rest, plus a shift, a term in the history
of the preamp's current split and a term in the step into the strobed UI,
doc/notes/slicer.rst section 8). In the CI run at 938f7f8, of 146 strobes a
corner, 62 to 70 judged on ones, none disagreed at typ, slow and fast, and
one disagreed at cold: after a step of +183 mV into the strobed UI the
slicer decided 0 on a sample 2.23 mV (1.2 LSB) above the threshold in
service (schematic, tap summer extracted; signoff/pending). The model thus
places the error threshold after large rising steps at least 2.2 mV low
at cold.

The lane's rest point, read with tap 0 alone, every tap at +31 and every
tap at -31, keeps every npn13G2 within 1.40 V of Vce and 0.285 V of
intrinsic forward Vbc, every sg13_lv terminal pair within 1.307 V and every
sg13_lv current source in saturation (at least 15.1 mV of margin) at both
ends of the junction range (op bench, doc/notes/op.rst). With the clocks
running, the interpolator and clock buffers stay within 0.217 V of forward
Vbc over 64 codes (pi bench), and the lane's own transient reads at most
0.294 V (the window's XQWK at slow) in the interpolator, clock buffers and
window devices that it records.

4. Training and the model
=========================

The logic in ``rtl/`` trains the slice at 156.25 MHz (doc/logic.rst). The
lane bench fits the model to block runs at each corner (the tap summer
extracted), trains the logic on it at 0 ppm for the lane's codes and at
100 ppm on both fibres for the training rows, and estimates the margin at
its own trained codes; all figures below are model figures from the
``.ci/run`` run at commit 938f7f8.

.. list-table::
   :header-rows: 1

   * - Corner
     - Long fibre, reset to lock
     - Short fibre, reset to lock
     - Timing margin at 1e-12 (estimate)
   * - typ
     - 334.21 us
     - 334.24 us
     - 0.258 UI
   * - slow
     - 334.21 us
     - 334.24 us
     - 0.307 UI
   * - fast
     - 334.21 us
     - 334.24 us
     - 0.403 UI
   * - cold
     - 334.21 us
     - 334.24 us
     - 0.403 UI

The margin is a statistical-eye estimate with the .noise run's rms noise and
1 ps rms random jitter, less twice the interpolator's INL and a 5 ps dither
budget; it meets the stretch target of 0.25 UI at every corner in this run,
with 0.008 UI to spare at typ. It is read at the codes where training stops,
and a move of 0.02 ps in the fitted clock delay alone moved it from 0.298 to
0.239 UI at cold in an earlier fit (doc/notes/fit.rst), so it is a fragile
figure. The bench model at typ trains the long fibre in 334.21 us as well.
The
logic bench (nominal parameters) locks the long fibre in 334 us at +100 and
-100 ppm, the short fibre in 334 us, and ends the too-deep channel in a
reported time-out.

5. Logic on the kit's standard cells
====================================

The training logic is taken through the kit's stock OpenROAD flow by
``benches/flow.py`` (doc/notes/flow.rst) and timed on the routed design, one
OpenROAD session per library, with a 5% derate early and late. The 312.5 MHz
input clock is the CMOS demultiplexer's, its data arrive 0.156 to 0.396 ns
after the clock rises (the demux_cmos bench at fast and slow) and are taken
on the falling edge, and the 156.25 MHz word clock is generated on the
buffer after the divider. The figures below are from the ``.ci/run`` run at
commit 6c22ccc (bench flow).

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow library (1.08 V, 125 C)
     - Fast library (1.32 V, -40 C)
   * - worst setup slack
     - 0.640 ns
     - 1.275 ns
   * - worst hold slack
     - 0.258 ns
     - 0.098 ns

The routed block holds 7705 cells besides fill and has no detailed-route
violation. The logic's own latency from the 312.5 MHz read edge to the word
register is 4.8 ns (logic bench), and its CDR loop from a sample to the
interpolator code is 6 words.

6. Tap summer layout
====================

The five tap cells and the summing TIA are drawn from the kit's PCells by
``layout/tapsum.py`` (doc/notes/layout.rst): the taps in a row at a 32 um
pitch under a two-line Metal3 summing bus, the TIA on the bus above the
middle tap. The figures below are from ``signoff run signoff/tapsum.toml``
in the ``.ci/run`` run at commit 2d752a4, and the gain from the run at
6c22ccc, whose bench takes the DACs' eight-unit keep-alive; the gain is an
extracted figure.

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
   * - DRC (the kit's KLayout deck)
     - no violation
   * - LVS
     - 83 devices and 32 ports match
   * - area
     - 18688 um2 (160 x 116.8 um)
   * - extracted wiring capacitance
     - 774 fF in all; sump and sumn 40.6 and 40.2 fF
   * - DC gain, tap 0 at +31 into both slicers (extracted)
     - 1.446 (typ), 1.303 (slow), 1.465 (fast)

.. image:: plots/tapsum_layout.png
   :width: 600

The picture is written by ``layout/tapsum.py`` with the GDS (``make
layout``).

7. Sign-off rows
================

The rows of the specification and their state are in the README's results
table and in ``signoff/pending``.
