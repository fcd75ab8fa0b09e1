.. =============================================================================
.. window.rst: error window, its bias while switching and the level trials
.. =============================================================================

1. Design
=========

The window cell ANDs one state of each divider (``d1p and d2bn and d3bp``)
in two series-gated npn13G2 gates. The first gate makes x = b and c, the
second w = a and x, with a on the upper pair so that the window edges follow
the first divider. Each gate has a keep device (XQXK, XQWK) with its base at
vcc in the collector of the lower device that steers the current away, so
that device stays below 1.6 V of Vce. The lower pairs take their bases one
Vbe below the gate inputs through followers, and a diode under each follower
keeps its sink below 1 V. The outputs swing 0.19 V a side.

The lower devices therefore sit near zero external Vbc when they conduct,
and the intrinsic junction adds the collector resistance drop. The keep
devices and the upper pairs see the output swing plus that drop. While a
lower device is off, the emitter node above it (ewk, ewa, exk, exc) is held
only by junction leakage and floats up to about vcc - 0.65 V.

2. Window bench
===============

``benches/window.sp`` runs the three dividers, the demultiplexer tree and
the window of ``benches/lib/cmltree.sp`` as the lane drives them: a 10 GHz
clock at the clock buffer's levels (vcc to vcc - 0.27 V) resting until
1 ns, the chip reset released at 2 ns, a data pattern into the tree and the
error slicer's gate pair as the window load. Ideal 50 uA references replace
the bias block. ``benches/window_post.py`` reads ``window.txt`` and prints,
after 3 ns, the largest intrinsic Vbc and the smallest intrinsic Vce of every
window device with their times, the window's delay after the clock's rising
edge, its width and its period. The bench is not part of the sign-off
configuration. It is run with
``python3 scripts/ngrun.py benches/window.sp DIR --corner C`` and then
``python3 benches/window_post.py DIR``, about half a minute a corner.

3. Bias while switching
=======================

The table below gives the window bench on the cell as it stands (working
tree at 22 Dec 02:20 UTC, cell unchanged since commit 1b472c8). The largest
forward Vbc is in the first gate's keep device XQXK at every corner, and the
smallest Vce in the second gate's upper pair.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest Vbc (XQXK)
     - XQWK Vbc
     - XQWB2 Vbc, Vce
     - Smallest Vce
     - Delay
     - Width
   * - typ
     - 0.307 V
     - 0.276 V
     - 0.094 V, 0.740 V
     - 0.458 V
     - 30.2 ps
     - 99.8 ps
   * - slow
     - 0.314 V
     - 0.300 V
     - 0.108 V, 0.674 V
     - 0.399 V
     - 36.4 ps
     - 100.5 ps
   * - fast
     - 0.299 V
     - 0.263 V
     - 0.085 V, 0.774 V
     - 0.496 V
     - 24.5 ps
     - 99.9 ps
   * - cold
     - 0.310 V
     - 0.278 V
     - 0.093 V, 0.775 V
     - 0.510 V
     - 34.0 ps
     - 100.1 ps

The same devices were read in the whole lane at fast (``benches/lane.py
--codes 3,31,-12,-22,22,-8,46,17``, the codes that the logic trained at fast
in the CI run at b4fd111, on the extracted tap summer, with the window
devices' Vbc and Vbe saved). Over the 21.5 ns transient XQWB2 reached at most
0.088 V of Vbc and at least 0.772 V of Vce, XQWK 0.274 V and 0.502 V, and
XQXK 0.309 V. ewk rose to 1.94 V and ewa to 1.98 V while their lower devices
were off (vcc is 2.625 V). That run went through at its first largest step of
4 ps with the same figures as the CI run (0 errors, 118.04 mVppd, 0.844 UI).
Forward Vbc above 0.3 V occurs only during switching, so the op bench, which
reads the rest point, does not show it.

4. Level trials
===============

Two changes were tried on copies of the cell. Both move each lower pair's
base 0.15 V further down through a 1 kohm rppd (w = 2 um, l = 7.7 um) between
the follower and the base, bypassed by a 54 fF cap_cmim. The first (B) also
bleeds about 10 uA from each floating emitter node to its gate's tail through
an 88 kohm rppd (w = 0.5 um, l = 170 um). The second (V2) has the level shift
alone. The table below gives the window bench for both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - Largest Vbc
     - XQWB2 Vbc
     - Delay
     - Width
   * - slow
     - as it stands
     - 0.314 V
     - 0.108 V
     - 36.4 ps
     - 100.5 ps
   * - slow
     - B
     - 0.263 V
     - -0.104 V
     - 43.7 ps
     - 90.3 ps
   * - slow
     - V2
     - 0.258 V
     - not read
     - 42.8 ps
     - 92.1 ps
   * - fast
     - as it stands
     - 0.299 V
     - 0.085 V
     - 24.5 ps
     - 99.9 ps
   * - fast
     - B
     - 0.237 V
     - -0.095 V
     - 25.5 ps
     - 98.6 ps

Without the bypass capacitors the shifted base settled so slowly that the
window rose 83 ps after the clock edge at slow and was 49 ps wide.

The whole lane at fast on cell B stopped at 1.081 ns, as the first clock
edges reached the first divider, on a time step too small in XQWB2 with "The
temperature limiting function received NaN". At that instant XQWB2 conducted
with -0.100 V of intrinsic Vbc and 0.952 V of Vce, and every window node was
ordinary. The bench's rerun at a 3 ps largest step ran to the end (0 errors,
118.34 mVppd, 0.859 UI). A 3.5 ns run of the same deck stops at the same
instant, so the first few nanoseconds tell whether a cell passes the lane's
start. V2 passed that short run at fast, slow and cold, but its whole lane
was not run at any corner.

The collapse therefore does not follow XQWB2's junction levels: the cell as
it stands passes the lane at its first step at every corner (CI at b4fd111)
with XQWB2 near 0.09 V of forward Vbc, and cell B stops at the clock start
with XQWB2 reverse biased. This agrees with the kit notes (section 5), where
a lower level 0.25 V further down did not move a collapse either. The cell is
left as it stands. V2 would take about 0.05 V off the window's largest
transient Vbc at every corner, at the cost of about 6 ps of delay and 8 ps of
width at slow, and is not taken without whole-lane runs at all four corners.
