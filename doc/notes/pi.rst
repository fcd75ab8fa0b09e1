.. =============================================================================
.. pi.rst: interpolator and clock buffer design notes
.. =============================================================================

1. Design
=========

The interpolator (``cells/pi.sp``) sums the currents of four npn13G2 pairs
(Nx = 8) into one pair of 38 ohm loads. The pairs take I, inverted I, Q and
inverted Q, and their tails are the sixteen 0.5 mA unit sources. Each unit
source (``XMT``, mirrored ten times from the 50 uA ``iref``) feeds four
npn13G2 switches, one to each pair's emitter node. A NOR decode of ``a_k``,
``si`` and ``sq`` raises exactly one switch base to vdd, so the unit source
sits at vdd - Vbe in every code and its current does not depend on the pair
it feeds. The switches also serve as the cascode that keeps the pair emitters
(about 1.2 V) off the NMOS, so ``vcasc`` is not used by this block.

The pairs are hard-switched by the 250 mV clocks. A bipolar pair's output
current has the same shape at every tail current, so the output is a linear
weighting of fixed I and Q waveforms. A 0.34 pF cap across the outputs, with
the pair collectors and the clock buffer inputs, sets a pole near 28 ps, which
rounds those waveforms and keeps the interpolated crossing close to linear in
the code.

The levels follow the forward-Vbc rule of doc/interfaces.rst, section 3. The
clocks arrive at vcc - 0.525 V (high at vcc - 0.40 V), 0.375 V below the
clock level, so a pair carrying all 8 mA keeps its base below its collector.
Both loads hang from one 25 ohm resistor (``XRC``) that carries the whole
8 mA, so the outputs sit 0.2 V lower (vcc - 0.35 V common mode) at no cost in
current. The Nx = 8 pairs halve the collector resistance drop and the Vbe,
which holds the pair emitters above the unit switch bases at cold.

The clock buffer (``cells/ckbuf.sp``) is one 4 mA pair (Nx = 4) with 66 ohm
loads, giving outputs at the clock level (about vcc - 0.15 V, 275 to 300 mV
per side while running). It takes the interpolator's outputs directly. Their
0.2 V shift and the halved collector resistance keep its on device inside the
rule. Its tail NMOS sits under an npn13G2 cascode (Nx = 8) at ``vcasc``.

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

Every figure in the first two tables was taken with ``signoff sim
signoff/viotap.toml BENCH --corner C --samples 0`` at commit 0d45764. The pi
bench runs at each corner's own temperature (typ 27 C, slow 100 C, fast and
cold -10 C). Its five mismatch samples at typ (``signoff sim ... pi --corner typ``)
gave an INL of 1.85 to 2.70 ps, against 2.67 ps at most in the CI run at
b4fd111.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - typ
     - slow
     - fast
     - cold
   * - codes_per_ui
     - pi
     - 64
     - 64
     - 64
     - 64
   * - inl_ps
     - pi
     - 1.601
     - 1.062
     - 2.216
     - 1.247
   * - dnl_ps
     - pi
     - 0.732
     - 0.551
     - 1.200
     - 0.633
   * - extra_edges
     - pi_steps
     - 0
     - 0
     - 0
     - 0
   * - missing_edges
     - pi_steps
     - 0
     - 0
     - 0
     - 0
   * - max_jump_ps
     - pi_steps
     - 2.85
     - 2.77
     - 2.81
     - 2.875

The phase steps are largest in the middle of each quadrant (1.8 to 2.1 ps at
typ) and smallest next to the axes (0.9 to 1.3 ps). The whole INL is this
shape, repeated in each quadrant, because the filtered I and Q waveforms are
not pure sines. A step across a quadrant boundary moves the output by one
code plus the short loss of the moving unit while its decode gates change
over.

The same bench on the earlier cells and clock levels gave an INL of 1.639 ps
(typ), 1.069 ps (slow) and 2.272 ps (fast). The clock buffer no longer
saturates and loads the interpolator less, so the interpolator's output swing
grew, and with the 12.75 um XCF that kept the earlier pole the INL rose to
1.971, 1.343 and 2.712 ps (a7c7143). XCF is therefore 15 um, which brings the
INL back to its earlier figures at the cost of slower clock buffer edges
(last table). The timing margin subtracts twice the INL, so the smaller cap
would have cost the model about 0.007 UI at typ.

The pi bench writes the largest intrinsic Vbc of every npn13G2 of the
interpolator and of the clock buffer over each code's transient to
``pi_vbc.txt``, read from the card's ``vbc`` at every time point (steps of at
most 2 ps). ``pi_post.py`` prints the largest over the 64 codes as
``pi_vbc_max_v`` and ``ckbuf_vbc_max_v``. The op bench gives the rest point
of the whole lane (clocks still, code 0). Its cold run was made at commit
a7c7143, whose netlist differs only in XCF, and repeats the slow one, as the
two corners differ only in temperature. The table below gives both.

.. list-table::
   :header-rows: 1

   * - Largest forward Vbc (V)
     - typ
     - slow
     - fast
     - cold
   * - running, interpolator (pi bench)
     - 0.148 (XQIPN)
     - 0.171 (XQIPN)
     - 0.130 (XQQNN)
     - 0.217 (XQSQN9)
   * - running, XQIPN (pi bench)
     - 0.148
     - 0.171
     - 0.128
     - 0.130
   * - running, clock buffer (pi bench)
     - 0.204 (XQ1)
     - 0.158 (XQ1)
     - 0.200 (XQ2)
     - 0.214 (XQ1)
   * - running, clock buffer XQ2 (pi bench)
     - 0.204
     - 0.158
     - 0.200
     - 0.214
   * - at rest, interpolator, -10 C and 100 C (op bench)
     - 0.189, 0.208 (XQIPN)
     - 0.186, 0.215 (XQIPN)
     - 0.188, 0.195 (XQIPN)
     - 0.186, 0.215 (XQIPN)
   * - at rest, clock buffers, -10 C and 100 C (op bench)
     - 0.146, 0.132 (XQ2)
     - 0.162, 0.147 (XQ2)
     - 0.131, 0.118 (XQ2)
     - 0.162, 0.147 (XQ2)

With the earlier levels the same pi bench read 0.446 V (XQIPN) and 0.439 V
(clock buffer) at slow, and 0.410 and 0.444 V at fast. The largest Vce of
the two cells at rest is 1.30 V (clock buffer XQC, fast and 100 C).

The operating points and swings below come from one transient of code 0 of
a copy of ``benches/pi.sp`` with measures added, at commit 0d45764. They are
not bench figures.

.. list-table::
   :header-rows: 1

   * - Quantity
     - typ
     - slow
     - fast
     - cold
   * - unit source current (mA)
     - 0.49
     - 0.48
     - 0.51
     - 0.44
   * - unit source Vds - Vdsat (V)
     - 0.19
     - 0.15
     - 0.24
     - 0.11
   * - drop across XRC (V)
     - 0.20
     - 0.21
     - 0.19
     - 0.19
   * - clock buffer tail current (mA)
     - 3.66
     - 3.69
     - 3.68
     - 3.56
   * - clock buffer tail Vds - Vdsat (V)
     - 0.076
     - 0.068
     - 0.062
     - 0.116
   * - interpolator output swing per side (mV)
     - 221
     - 198
     - 229
     - 202
   * - clock buffer output swing per side (mV)
     - 298
     - 276
     - 291
     - 300
   * - clock buffer 20 to 80 % edge (ps)
     - 19.1
     - 20.8
     - 17.2
     - 20.6

With the earlier cells and levels the same transient gave edges of 17.4,
20.0, 14.5 and 19.7 ps and clock buffer swings of 270, 248, 266 and 266 mV,
in the same corner order. With the 12.75 um XCF the edges were 17.2, 18.8,
15.8 and 18.7 ps. The interpolator draws 7.9 mA from vcc at typ, and the
clock buffer 3.7 mA. The clock buffer tail runs below its 4 mA ratio because
its NMOS sits at 0.25 V while the diode sits at 0.38 V. Each code of
``benches/pi.sp`` is one 320 ps transient from its own operating point, and
the 64 codes take about 2 to 2.5 CPU minutes. Reading the running Vbc costs
no measurable time: at typ the deck took 124 s with it and 138 s without it,
run side by side. ``benches/pi_steps.sp`` is one 26.2 ns transient.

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

The interpolator's pairs sat at 0.47 to 0.50 V of forward intrinsic Vbc at
the lane's rest point, and both clock buffers' pairs at 0.41 to 0.46 V, at
every corner (op bench, the third design review, R5.1). The bench clocks were
high at vcc - 0.025 V while a pair carrying all 8 mA pulled its collector to
vcc - 0.305 V, and the clock buffer took the interpolator's outputs at the
clock level with Nx = 2 devices. The clocks now arrive at vcc - 0.40 and
vcc - 0.65 V, the interpolator's pairs are Nx = 8 under a common 25 ohm
load, and the clock buffer's pair is Nx = 4, with no added current. The two
cells now reach at most 0.215 V at rest (op bench) and 0.217 V running (pi
bench). A 20 ohm common load left the clock buffer at 0.269 V running at
cold (one code-0 transient), so 25 ohm was taken, which raises the full
interpolator pair to 0.215 V at rest.
