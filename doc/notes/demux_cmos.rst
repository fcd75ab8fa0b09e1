.. =============================================================================
.. demux_cmos.rst: CML to CMOS converter and CMOS demultiplexer
.. =============================================================================

1. Design
=========

The CML tree delivers eight data streams and the error stream at 1.25 Gb/s
with the 1.25 GHz clock c125. Ten ``cml2cmos`` cells bring the nine streams
and c125 to 1.2 V CMOS. Two ``cmos12`` stages then demultiplex each stream
twice, to 625 Mb/s and to 312.5 Mb/s, so the logic receives 32 data bits,
4 error bits and a 312.5 MHz clock.

1.1 Converter
-------------

An npn13G2 follower on each side takes the CML level down by one Vbe. An
rppd of 7.8 kohm under it, carrying 90 uA into an sg13_lv sink, drops another
0.7 V, and a 54 fF cap_cmim across the rppd carries the edges. An NMOS pair
with a PMOS mirror turns the pair of levels into one node, and two inverters
bring it to full swing. The first inverter has a raised threshold because
the mirror output swings from 0.3 V to vdd.

The cell has no iref port. Its 42 uA reference is (vdd - Vgs) across a
14 kohm rppd, so the 0.7 V drop is a ratio of two rppd times (vdd - Vgs). The
drop falls with vdd while the follower level falls with vcc, and the pair's
input stays between 0.8 and 1.0 V at every corner. The cell expects the
input at the collector level of a CML latch (vcc - 0.15 V common mode as in
the interface table, or vcc - 0.095 V with the tree's 190 mV a side). A
stream taken one Vbe lower, after a follower, would put the pair's input
near 0 V, so the cell is not meant for it.

The followers keep Vce between 0.71 and 0.98 V and are never forward biased
at the base-collector junction. Every sg13_lv terminal pair stays within
vdd (1.26 V at fast).

1.2 Demultiplexer stage
-----------------------

A stage is one ``cmos12`` cell and one ``cmos12_slice`` for each further
stream, all on the same ck and ckout nets. The ``cmos12`` cell holds the
stage's divider, the ckout driver and the slice of its own stream, so one
divider sets the word boundary of all streams of a stage. The first stage
has nine streams and the second eighteen.

Each slice samples its input in the middle of every bit, on the falling
edge of ck, into a shift pair (a, b). The rising edge of ckout loads a and b
into q0 and q1 at once, the earlier bit into q0. The load edge in a slice
comes 0.37 to 0.75 ns after a falling edge of ck (divider, ckout driver and
the slice's own two inverters), inside the one-bit window in which a and b
are steady. The
outputs of a stage therefore follow the same rule as the CML tree: they
change shortly after ckout rises and are read at its falling edge.

The flip-flops are static, with clocked-inverter master and slave latches
and clocked keepers. A clocked-inverter pair cannot pass a bit through both
latches while c and cb overlap, so each slice makes its own c and cb from a
small inverter pair.

The divider is a flip-flop of the same kind, fed back from its output and
clocked on the falling edge of ck. The chip reset pin (rst) pulls the master node low with
its pull-up path cut and forces ckd low through a NOR, so every divider node
is static while rst is high and ckout is low. After the release the first
divider toggles on the next falling edge of c125, and the second, held the
same way, toggles on the first rising edge of the first stage's ckout.

1.3 Ports and bit order
-----------------------

The cells have the ports below (vdd and vss last, as in every cell).

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports, in order
   * - cml2cmos
     - inp inn out vcc vdd vss
   * - cmos12
     - d ck rst q0 q1 ckout vdd vss
   * - cmos12_slice
     - d ck ckd q0 q1 vdd vss (ckd on the stage's ckout)

After the two stages, lane k of a 312.5 MHz word holds four consecutive
c125 cycles. The table below names the output of each, as the bench wires
them. Lane 8 is the error stream and lanes 0 to 7 are o0 to o7.

.. list-table::
   :header-rows: 1

   * - Word slot (c125 cycle in the word)
     - First stage output
     - Second stage output
   * - 0 (earliest)
     - q0
     - q0 of the slice on the first stage's q0
   * - 1
     - q1
     - q0 of the slice on the first stage's q1
   * - 2
     - q0
     - q1 of the slice on the first stage's q0
   * - 3
     - q1
     - q1 of the slice on the first stage's q1

The serial order is kept whatever state the dividers start in. Only the
cycle at which a word begins depends on it, and the data and error bits of
a word always come from the same cycles.

2. Bench
========

``benches/demux_cmos.sp`` carries nine PRBS7 streams at CML levels (250 mV a
side about vcc - 0.15 V, 50 ohm, 25 ps edges) and c125 through ten
converters and both stages. Lane k carries serial bits 8n + k of a 10 Gb/s
PRBS7, and the error lane a PRBS7 of its own seed
(``benches/demux_cmos_stim.py`` writes the PWL block). The data change 30 ps
after c125 rises. Each output sees 10 fF of wire and one sg13_lv inverter on
a supply of its own, and the clock spines carry 30 fF (c125) and 60 fF
(625 and 312.5 MHz).

The deck runs four transients. Each holds rst high from the start and
releases it through 1 kohm 0.2 ns after a c125 rising edge, the first rising
edge in the first run and one cycle later in each further run, so the four
runs start the two dividers in all four states. Each run ends 12 ns after its
release, which holds the first word and two checked words at every corner.
``benches/demux_cmos_post.py`` reads the sent bits from the CML inputs at
the falling edges of c125 and the words from the outputs at the falling
edges of the 312.5 MHz clock, from the second word after the release. It
fits each run's word boundary and counts every bit that differs, and it
exits with an error unless the four runs show four distinct word
boundaries.

The clock-to-output delay runs from each rising vdd/2 crossing of the
312.5 MHz clock to every vdd/2 crossing of an output before the clock's next
rising crossing. Its margin runs from that output crossing to the falling
clock edge of the same cycle, at which the logic captures the word. An
output that changes at or after that falling edge is counted in the same
cycle with a margin of zero or less, so a late output shows as a negative
margin and never as an early change of the next cycle. A cycle whose next
rising crossing lies beyond the end of the run is left out, and an output
that does not change in a cycle adds nothing to it. A run in which no
output changes after a rising clock edge fails the bench.

The figures of the bench are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - errors
     - data and error bits that differ, four runs together
   * - bits_checked
     - data and error bits compared, four runs together
   * - divider_states
     - distinct word boundaries over the four runs (4 when every start state was run)
   * - latency_ns
     - from the CML input edge of a bit to the falling edge of the 312.5 MHz clock at which it is read, worst bit of the four runs
   * - power_mw
     - mean power from vdd and vcc of the converters and both stages over the checked words, worst run
   * - power_vdd_mw, power_vcc_mw
     - the same for each supply
   * - tco_min_ns, tco_max_ns
     - shortest and longest delay from a rising edge of the 312.5 MHz clock to a change of any of the 36 outputs, four runs together
   * - tco_margin_ns
     - smallest time from an output change to the next falling edge of the 312.5 MHz clock, four runs together

3. Results
==========

3.1 Bench
---------

The figures below come from ``signoff sim signoff/viotap.toml demux_cmos
--corner CORNER`` at commit 8168edb, one corner at a time. All figures are
schematic, with the cells' estimated wire loads. The CPU time is the user
time of the whole command (ngspice and the post script) on a machine shared
with other runs at a load of 7 to 10 on 8 cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
   * - errors
     - 0
     - 0
     - 0
     - 0
   * - bits_checked
     - 288
     - 288
     - 288
     - 288
   * - divider_states
     - 4
     - 4
     - 4
     - 4
   * - latency_ns
     - 6.319
     - 6.784
     - 6.018
     - 6.725
   * - power_mw
     - 8.363
     - 6.587
     - 10.642
     - 6.651
   * - power_vdd_mw
     - 3.917
     - 3.330
     - 4.712
     - 3.250
   * - power_vcc_mw
     - 4.446
     - 3.256
     - 5.933
     - 3.401
   * - tco_min_ns
     - 0.219
     - 0.319
     - 0.156
     - 0.312
   * - tco_max_ns
     - 0.273
     - 0.396
     - 0.196
     - 0.387
   * - tco_margin_ns
     - 1.393
     - 1.300
     - 1.450
     - 1.307
   * - CPU, s
     - 282
     - 301
     - 298
     - 282

Over the four corners the 36 outputs change 0.156 ns (fast) to 0.396 ns
(slow) after a rising edge of the 312.5 MHz clock, and at least 1.300 ns
(slow) before the falling edge at which the logic captures them. The logic's
constraints and its bench should take this range for the outputs of the CMOS
demultiplexer.

At typ the bench adds 0.84 pJ/bit to the lane at 10 Gb/s. Half of it is the
followers of the ten converters on vcc.

The latency is 1.0 to 1.8 ns above the 5 ns allocated to the CMOS bench in
the architecture. A word gathers four c125 cycles (3.2 ns) and is read half a
312.5 MHz period (1.6 ns) after it is loaded, so no design of this structure
comes below about 5 ns. The rest is the converter, the mid-bit sampling of
each stage and the half cycle that each stage waits for ckout. Measured to
the rising edge at which a word is loaded instead, the figures are 1.6 ns
lower. With the other allocations of the architecture, section 8 (0.3 ns
analog, 1.7 ns CML tree, 12.8 ns logic), the whole path comes to 21.6 ns at
most, under the specification's 24 ns.

3.2 Converter
-------------

The converter was characterised alone with a scratch deck (not committed):
one cml2cmos driven through 50 ohm with 25 ps edges by 60 bits of PRBS7 at
1.25 Gb/s, loaded by 40 fF and one inverter. The table below gives the delay
from the input zero crossing to vdd/2 at the output over all 26 edges of
each direction, for the bench levels and for the tree's own levels.

.. list-table::
   :header-rows: 1

   * - Input
     - Edge
     - typ
     - slow
     - fast
     - cold
   * - vcc - 0.15 V, 250 mV a side
     - rising, ps
     - 266 to 271
     - 366 to 373
     - 202 to 205
     - 369 to 378
   * -
     - falling, ps
     - 265 to 270
     - 360 to 368
     - 207 to 210
     - 337 to 342
   * - vcc - 0.095 V, 190 mV a side
     - rising, ps
     - 293 to 300
     - 419 to 430
     - 221 to 225
     - 402 to 413
   * -
     - falling, ps
     - 286 to 293
     - 394 to 405
     - 225 to 230
     - 353 to 361
   * - both
     - vdd current, uA
     - 149
     - 122
     - 183
     - 112
   * -
     - vcc current, uA
     - 178
     - 137
     - 226
     - 143

3.3 Timing margins
------------------

A probe copy of the bench (phase 0, 21 ns, inner nodes written out, not
committed) measured the time from each sampling or loading clock edge back
to the last change of the data it takes (after) and on to the next change
(before), at the slices of lane 0 and at four more second-stage slices. The
smallest values are given below. Setup and hold times of the flip-flop are
not subtracted.

.. list-table::
   :header-rows: 1

   * - Edge
     - typ
     - slow
     - fast
     - cold
   * - first stage, sampling the converter output, after / before, ps
     - 460 / 332
     - 496 / 296
     - 435 / 354
     - 458 / 307
   * - first stage, loading a and b, after / before, ps
     - 274 / 441
     - 388 / 291
     - 199 / 541
     - 374 / 306
   * - second stage, sampling the first stage's q0, after / before, ps
     - 674 / 875
     - 622 / 907
     - 709 / 852
     - 624 / 911
   * - second stage, loading a and b, after / before, ps
     - 264 / 1256
     - 380 / 1109
     - 192 / 1352
     - 366 / 1124

4. Design failures
==================

4.1 Self-biased complementary amplifier starved at slow
-------------------------------------------------------

The first converter shifted each side by two Vbe (a follower and a diode) and
fed a self-biased complementary amplifier. Its input sat at 0.80 V at slow,
where vdd is 1.14 V, so the PMOS pair had less than its threshold and the
output could not rise (no output edge in the slow run, 0.26 to 0.66 ns delay
elsewhere). The second Vbe was replaced by an rppd drop set from vdd, as in
section 1.1, and the amplifier by an NMOS pair with a PMOS mirror.

4.2 Duty cycle of the converter
-------------------------------

With plain inverters after the mirror, falling output edges came 45 to
80 ps later than rising ones, because the mirror output swings 0.3 V to vdd
and its centre lies above the inverter threshold. The first inverter's PMOS
was widened to 3.2 times its NMOS, which brings the two within 35 ps at the
bench levels and 52 ps at the tree's levels (cold in both cases).

4.3 Output load raced the shift pair at slow
--------------------------------------------

The divider first toggled on the rising edge of ck. The load of a and b then
came 0.82 ns after a rising edge at slow (divider, ckout driver and slice
buffers), which is after the next falling edge had already shifted a new bit
into a. The slow run gave 93 errors in 576 bits, all four phases failing. The
divider now toggles on the falling edge of ck, the same edge that shifts a
and b, so the load falls 0.2 to 0.4 ns after a and b change and at least
0.29 ns before they change again (section 3.3). This also took about 1.2 ns
off the latency.

4.4 Pair in triode at the tree's levels
---------------------------------------

With a 6.2 kohm level-shift rppd, the tree's levels (vcc - 0.095 V) put the
pair's input at 1.09 V at slow, above its drain at 0.49 V by more than a
threshold. The pair left saturation, the delay reached 0.53 ns and rising
and falling edges differed by 95 ps. The rppd was lengthened to 7.8 kohm,
which moves the input 0.11 to 0.14 V down and keeps the cold corner's tail
above 0.13 V.

4.5 Bench run time
------------------

The first deck ran each phase for 44 ns with a 10 ps step limit and took
7 minutes a run at typ. The run time is set by the number of switching
edges, not by the step limit (25 ps saves about 45%, 50 ps hardly more).
Each run then stopped 18 ns after its release and read four words, and the
deck took 441 to 516 CPU s over the corners on an idle machine. Under a full
CI load the fast corner reached its 20-minute time-out.

Each run now stops 12 ns after its release and reads two words, the first
release follows the first c125 rising edge instead of the second, and the
deck uses KLU. The table below compares the two decks through ``signoff sim``
at typ and fast on the shared machine of section 3.1. The earlier deck is
that of commit d4ce07c, run with the post script of commit 7c59627, which
adds the clock-to-output figures. Its two runs had one more single-threaded
run of this work beside them and the later deck's runs had none, so the
saving reads a little high. On an idle machine the earlier deck took 441 s
at typ and 516 s at fast (these notes at commit d4ce07c), and the same ratio
puts the later deck at about 250 s at typ, just above the 240 s aimed at.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ, 18 ns runs
     - typ, 12 ns runs
     - fast, 18 ns runs
     - fast, 12 ns runs
   * - CPU, s
     - 493
     - 282
     - 524
     - 298
   * - wall time, min
     - 8.8
     - 4.7
     - 9.4
     - 5.0
   * - errors
     - 0
     - 0
     - 0
     - 0
   * - bits_checked
     - 576
     - 288
     - 576
     - 288
   * - divider_states
     - 4
     - 4
     - 4
     - 4
   * - latency_ns
     - 6.319
     - 6.319
     - 6.018
     - 6.018
   * - power_mw
     - 8.450
     - 8.363
     - 10.752
     - 10.642
   * - power_vdd_mw
     - 4.006
     - 3.917
     - 4.821
     - 4.712
   * - power_vcc_mw
     - 4.445
     - 4.446
     - 5.932
     - 5.933
   * - tco_min_ns, tco_max_ns
     - 0.219, 0.273
     - 0.219, 0.273
     - 0.156, 0.196
     - 0.156, 0.196
   * - tco_margin_ns
     - 1.393
     - 1.393
     - 1.450
     - 1.450

The latency and the clock-to-output figures are unchanged, because the
timing of a word repeats every 3.2 ns, so two words show the same worst case
as four. The vdd power is 2% lower, because it is now
averaged over one word period instead of three and follows the pattern in
that word. Runs 1 to 3 now release at the instants of the earlier runs 0
to 2, and their output and clock crossings agree with those runs' to within
0.001 ps over the time that both hold, at typ and at fast. Run 0, released
after the first c125 edge, has its 312.5 MHz clock edges 0.8 ns ahead of the
earlier run 0 to within 0.7 ps.

The cuts below were tried on copies of the deck (not committed) with one
run, phase 0, at typ through ``scripts/ngrun.py``, and were not kept, because none of them lowers the Newton iterations, about four
a time point, which set the run time.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - step limit 50 ps or 100 ps instead of 25 ps
     - 4% less and 8% more CPU, output edges moved by up to 16 and 19 ps
   * - reltol = 2e-3 or abstol = 1e-10
     - the same time points and iterations, no CPU saved
   * - noopiter with KLU
     - no CPU saved

KLU prints ``Warning: singular matrix: check node i7p`` once a run, in the
direct solve of the operating point, before dynamic gmin stepping succeeds.
Sparse fails that solve silently, and both give the same crossings.

5. Open items
=============

The bench's ``minutes`` in the sign-off configuration should rise from 20
to 30. The deck now takes about 5 minutes at every corner beside other
runs, and the earlier deck's fast corner grew 2.3 times under a full CI load,
which would bring this deck to about half of a 20-minute time-out.

The lane bench runs this deck once from one divider state and looks for the
earlier deck's stop line (``+ 18e-9``) to shorten it to 12 ns. That line is
gone, so the lane bench must take the deck's 12 ns stop as it stands.

The operating point of every run prints the kit's note that its temperature
limiting function received NaN, once, during gmin stepping. The transients
that follow are normal.

Neither cell was run with mismatch, and the converter's duty cycle was
measured on the converter alone, not inside the bench.
