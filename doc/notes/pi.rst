.. =============================================================================
.. pi.rst: interpolator and clock buffer design notes
.. =============================================================================

1. Design
=========

The interpolator (``cells/pi.sp``) sums the currents of four npn13G2 pairs
into one pair of 38 ohm loads. The pairs take I, inverted I, Q and inverted Q,
and their tails are the sixteen 0.5 mA unit sources. Each unit source (``XMT``,
mirrored ten times from the 50 uA ``iref``) feeds four npn13G2 switches, one
to each pair's emitter node. A NOR decode of ``a_k``, ``si`` and ``sq`` raises
exactly one switch base to vdd, so the unit source sits at vdd - Vbe in every
code and its current does not depend on the pair it feeds. The switches also
serve as the cascode that keeps the 1.5 V pair emitters off the NMOS, so
``vcasc`` is not used by this block.

The pairs are hard-switched by the 250 mV clocks. A bipolar pair's output
current has the same shape at every tail current, so the output is a linear
weighting of fixed I and Q waveforms. A 0.29 pF cap across the outputs sets a
pole near 25 ps, which rounds those waveforms and keeps the interpolated
crossing close to linear in the code.

The clock buffer (``cells/ckbuf.sp``) is one 4 mA pair with 66 ohm loads,
giving outputs at the clock level (about vcc - 0.13 V, 265 mV per side). Its
tail NMOS sits under an npn13G2 cascode (Nx = 8) at ``vcasc``.

2. Code table
=============

A code c = 16 q + k selects the signs by the quadrant q and moves k units.
The table below is implemented by ``code_lines()`` in ``benches/pi_post.py``.

.. list-table::
   :header-rows: 1

   * - Quadrant
     - si
     - sq
     - a_i
   * - 0
     - 0
     - 0
     - 1 for i < k
   * - 1
     - 1
     - 0
     - 1 for i >= k
   * - 2
     - 1
     - 1
     - 1 for i < k
   * - 3
     - 0
     - 1
     - 1 for i >= k

At every quadrant boundary the sign that changes belongs to the axis left
with at most one unit, so a skew between the sign line and the unit line can
only place the phase one step beyond the new code for the length of the skew.

3. Results
==========

Every figure below was taken with ``scripts/ngrun.py`` on the named deck and
corner. The slow and fast corners and the mismatch samples have not been run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Deck
     - typ
     - cold
   * - codes_per_ui
     - benches/pi.sp
     - 64
     - 64
   * - inl_ps
     - benches/pi.sp
     - 1.63
     - 1.24
   * - dnl_ps
     - benches/pi.sp
     - 0.77
     - 0.53
   * - extra_edges
     - benches/pi_steps.sp
     - 0
     - 0
   * - missing_edges
     - benches/pi_steps.sp
     - 0
     - 0
   * - max_jump_ps
     - benches/pi_steps.sp
     - 2.61
     - 2.83

The phase steps are largest in the middle of each quadrant (2.3 ps at typ)
and smallest next to the axes (1.0 ps). The whole INL is this shape, repeated
in each quadrant, because the filtered I and Q waveforms are not pure sines.
A step across a quadrant boundary moves the output by at most 2.61 ps at typ,
and 2.83 ps at cold, which is one code plus the short loss of the moving unit
while its decode gates change over.

The operating points and swings below come from a transient of code 0 in the
interpolator testbench, run by itself.

.. list-table::
   :header-rows: 1

   * - Quantity
     - typ
     - cold
   * - unit source current (mA)
     - 0.49
     - 0.44
   * - unit source Vds - Vdsat (V)
     - 0.20
     - 0.12
   * - clock buffer tail current (mA)
     - 3.66
     - 3.56
   * - clock buffer tail Vds - Vdsat (V)
     - 0.095
     - 0.132
   * - largest forward Vbc, interpolator pair (V)
     - 0.21
     - 0.19
   * - largest forward Vbc, clock buffer pair (V)
     - 0.25
     - 0.24
   * - largest npn13G2 Vce (V)
     - 1.28
     - 1.12
   * - interpolator output swing per side (mV)
     - 209
     - 186
   * - clock buffer output swing per side (mV)
     - 271
     - 266
   * - clock buffer 20 to 80 % edge (ps)
     - 17.1
     - 19.8

The interpolator draws 7.9 mA from vcc at typ, and the clock buffer 3.7 mA.
The clock buffer tail runs below its 4 mA ratio because its NMOS sits at
0.25 V while the diode sits at 0.38 V. Each code of ``benches/pi.sp`` is one
320 ps transient from its own operating point, and the 64 codes take about
4.5 minutes at typ. ``benches/pi_steps.sp`` is one 26.2 ns transient and takes
about the same.

4. Design failures met
======================

The two mirror diodes were first drawn on an internal node instead of the
``iref`` port, so every tail carried almost no current. The diodes now sit on
``iref`` in both cells.

Alternate output edges came out 1.6 ps (interpolator) and 3.3 ps (clock
buffer) short of half a period, so the quadrants spanned 25.6, 22.1, 25.5 and
26.9 ps and the INL read 3.6 ps. The testbench took its operating point with
the clocks at one phase, and self-heating of the npn13G2 pairs left a Vbe
offset that decayed over about 6 ns. The testbench now ramps the clock swing
up from zero over the first 100 ps, so the operating point has every pair
balanced, and the INL fell to 1.6 ps.

The step testbench reported a 25.8 ps jump in the window of the 47 to 48
step, because the 600 ps setup from code 31 had not settled. The sign lines
were driven by minimum inverters that had to charge sixteen decode gates, and
the complement line took about 600 ps, so the moving units had no switch and
the old phase persisted. The sign lines now pass a three-stage buffer, and the
decode gates pull up through 2u PMOS and down through 0.3u NMOS, so a unit's
new switch tends to turn on before its old one turns off.
