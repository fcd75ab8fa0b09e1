.. =============================================================================
.. flow.rst: logic through the kit's OpenROAD flow
.. =============================================================================

1. Flow
=======

The training logic (top module ``viotap_logic``, every file in ``rtl/``) is
taken from RTL to a routed layout by the kit's stock OpenROAD flow
(OpenROAD-flow-scripts at ``$FLOW_HOME``, platform ihp-sg13g2). The flow is
driven by ``flow/config.mk`` and constrained by ``flow/constraint.sdc``. The
sources are read as SystemVerilog by yosys's ``read_slang`` and flattened, so
the instance ``u_word_clock`` of ``rx_demux`` appears as
``u_demux.u_word_clock``.

``benches/flow.py`` runs the flow with its whole work area in the run folder,
then opens one OpenROAD session for each corner on ``6_final.odb``. Each
session reads that corner's Liberty alone, extracts the routed parasitics
with the platform's OpenRCX rules, reads the SDC with ``::clock_tree_built``
set and prints the worst setup and hold slack over every path group. The
derate is read back from the SDC that the session writes, and the route
violations are counted in the detailed router's report and compared with the
last count in its log. The bench also prints ``cpu_s``, the CPU seconds
of the flow's two threads and both sessions, for the CPU tally. A missing
report, an unparsed row or a disagreement stops the bench with a non-zero
exit. The report reading is tested in ``tests/test_flow.py`` on samples in
``tests/cases/``.

The bench is run by signoff as the command bench ``flow``. Outside signoff
it takes a work folder::

    python3 benches/flow.py --rundir runs/flow
    python3 benches/flow.py --rundir runs/flow --timing-only

The second form times a routed design already in the folder.

The corners of the timing sessions are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty (``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib``)
     - Parasitics
   * - slow
     - ``sg13g2_stdcell_slow_1p08V_125C.lib``
     - platform OpenRCX rules, nominal
   * - fast
     - ``sg13g2_stdcell_fast_1p32V_m40C.lib``
     - platform OpenRCX rules, nominal

The platform has one set of extraction rules, so both corners use the same
nominal parasitics. The 5% net derate is the only allowance for wire
spread.

2. Settings
===========

The flow's settings that differ from the platform's defaults are listed
below with their reasons.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - the RTL is SystemVerilog
   * - ``CORNERS``, ``SLOW_LIB_FILES``, ``FAST_LIB_FILES``
     - slow fast, the kit's Liberty files above
     - the stock flow repairs one corner, and hold must be repaired at
       both (hold missed by 0.37 ns at slow when it was repaired at typical
       only)
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``
     - 0.10 ns, 0.05 ns
     - the flow times both corners in one session, and its slack differs
       slightly from the bench's single-corner sessions
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - the port budgets follow the built tree, so the SDC is read again
       with ``::clock_tree_built`` set before repair and detailed placement
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the Liberty fanout limit of 8 binds the clock tree too
   * - ``MAKE_TRACKS``
     - ``flow/make_tracks.tcl``
     - tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the
       cells' grid, so pin access in global routing is fast
   * - ``FASTROUTE_TCL``
     - ``flow/fastroute.tcl``
     - layer adjustment of 0.8 on Metal2, 0.4 on Metal3 and 0.3 on Metal4
       and Metal5, so that the detailed router's first pass leaves fewer
       shorts on the pin-access layers (section 5)
   * - ``FILL_CELLS``
     - sg13g2_fill_1 and sg13g2_fill_2
     - no decap cells. Fill is placed by the flow's own step after detailed
       routing. The fill cells hold only the Metal1 rails that the
       followpins already draw
   * - ``GPL_TIMING_DRIVEN``
     - 0
     - timing-driven global placement aborts in OpenSTA on this kit
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 40%, 0.60
     - room for the hold buffers of two corners
   * - ``NUM_CORES``
     - 2
     - the flow runs beside eight single-thread simulations in CI

Synthesis maps with ABC at the 3.2 ns clk312 period, which the platform
reads from the literal ``-period`` in the SDC. ``TMPDIR`` is set to
``/tmp`` for the flow, because yosys's ABC hangs under a long temporary
path. The flow's ``make lvs`` is not used.

3. Constraints
==============

The clocks of ``flow/constraint.sdc`` are listed below.

.. list-table::
   :header-rows: 1

   * - Clock
     - Source
     - Period
     - Registers
   * - clk312
     - port clk312 (the CMOS demultiplexer's ckout)
     - 3.2 ns
     - the half-word registers of rx_demux (falling edge), the divider
       and its reset chain
   * - clk156
     - generated, divide by 2 of clk312, on ``u_demux.u_word_clock/X``
     - 6.4 ns
     - every other register

The word clock is declared on the output of the buffer that follows the
divider register, because a generated clock on a divider register's own
output crashes the clock-tree builder. Once the tree is built every clock
is propagated.

The port delays are listed below. The word-clock ports are counted from
the mean clock arrival at the word-clock registers (``at_mean_arrival`` of
``/opt/signoff/sdc.tcl``), which is the plain clock edge before the tree.

.. list-table::
   :header-rows: 1

   * - Ports
     - Clock
     - Delay max, min
     - Reason
   * - din, ein
     - clk312, rising edge at the port
     - 0.396 ns, 0.156 ns
     - the CMOS demultiplexer's clock-to-output range at slow and fast
       (doc/notes/demux_cmos.rst, section 3); taken on the falling edge
   * - reg_write, reg_address, reg_wdata
     - clk156 at the mean arrival
     - 1.60 ns, 0 ns
     - 25% of the period for the register bus's source, no hold credit
   * - every output
     - clk156 at the mean arrival
     - 1.60 ns, 0 ns
     - 25% of the period for the receiving side, no hold credit
   * - chip_rst
     - none
     - at most 3.2 ns to any pin, no hold check
     - asynchronous; its release is synchronised on chip

reg_rdata is decoded from reg_address without a register, so the two
budgets leave half of the period to the decode. At 40% each the decode had
1.1 ns after the derate on the reference pin's clock path, and the run on
RTL commit 43349b2 missed setup at slow by 0.985 ns on reg_rdata[4] (flow
files of commit 59000fd).

Every input is driven by sg13g2_buf_4, every output carries 10 fF, and
``set_timing_derate -early 0.95 -late 1.05`` applies to cells and nets in
the flow and in the bench's sessions.

4. Results
==========

The figures below come from ``signoff sim signoff/viotap.toml flow``
started at commit 3982749 (commit 0f8aeb8 after it changed only a comment
in ``flow/config.mk``), with ``rtl/`` as at commit 44d7f5f. All six flow
rows were met. The flow ran with 2 threads on a machine shared with other
work. That run's SDC still held the clock-to-output range of 0.15 to
0.60 ns. The ``.ci/run`` run on a clean clone at commit b4fd111, with the
measured range of 0.156 to 0.396 ns, gave the same six figures to the digits
printed (cpu_s 884, 9.6 minutes of wall time beside eight simulations).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Worst endpoint
   * - setup_slow_ns
     - 0.6395
     - at least 0
     - reg_rdata[4] (output), clk156
   * - hold_slow_ns
     - 0.2583
     - at least 0
     - u_checker.tail[4] (D), clk156
   * - setup_fast_ns
     - 1.2752
     - at least 0
     - u_demux.late_data[0] (D), clk312
   * - hold_fast_ns
     - 0.0983
     - at least 0
     - u_regs.taps[23] (D), clk156
   * - route_violations
     - 0
     - at most 0
     -
   * - derate_pct
     - 5.00
     - at least 5
     -

The routed design holds 7704 cells besides 35719 fill cells. The flow took
728 s of CPU time in 410 s of wall time, and the bench as a whole 736 s
of CPU time (``cpu_s``). Detailed routing took 240 s of the wall time and
459 s of the CPU time in four iterations, and global routing 69 s of the
wall time. The run at 44d7f5f, before the changes of section 5, took
1485 s (``cpu_s``) with the slacks of variant base.

The bench was not run under a full CI load. Its signoff limit of 90
minutes leaves room for a flow that shares eight cores with eight
single-thread simulations.

The flow's own session, which holds both corners, reports hold misses of
up to 0.47 ns on reg_rdata after global routing and cannot repair them
without losing setup. The bench's single-corner sessions do not list
reg_rdata among the 100 worst hold endpoints of clk156 at either corner.
With several corners in one session OpenSTA can give a divided clock the
slow corner's latency up to its divider at the fast corner too, which would
explain the difference, but this was not traced further.

5. Run time
===========

Detailed routing takes most of the bench's CPU time. With a layer
adjustment of 0.3 on every layer, the global router used 32% of Metal2's
and 28% of Metal3's capacity and left Metal4 and Metal5 nearly empty
(3% and 1%). Every pin of the kit's cells is reached through Via1 onto
Metal2, so the detailed router's first pass (iteration 0) left 2923
violations, almost all of them shorts and spacing violations on Metal2
in the middle of the rows. The next two iterations took about as long as
the first while the count stayed above 1000, and it reached 0 only in
iteration 4. Reserving more of Metal2 and Metal3 in the global router
moves through-routes up to Metal4, which leaves fewer violations after
iteration 0 and makes every later iteration shorter.

The variants below were each run as a whole bench,
``python3 benches/flow.py --rundir`` with a run folder of its own, on the
tree of commit 44d7f5f with the change named, at NUM_CORES 2 and at most
two at a time beside other work. Each variant keeps the changes of the
one it names. Every run that finished ended with 0 route violations and a
5.00% derate. The violations after iteration 0 are the count that the
router starts iteration 1 with.

.. list-table::
   :header-rows: 1

   * - Variant
     - Change
     - cpu_s
     - Iteration 0 violations
     - Setup slow, hold slow, setup fast, hold fast (ns)
   * - base
     - the settings of 44d7f5f, ``signoff sim signoff/viotap.toml flow``
       at 44d7f5f
     - 1485
     - 2923
     - 0.6110, 0.2572, 1.0713, 0.1026
   * - A
     - base with fill placed after detailed routing
     - stopped
     - the same as base at every step to 80% of iteration 0, in the same
       time
     -
   * - B
     - A with Metal2 at 0.5 (the flow files of commit 3db01d8)
     - 1270
     - 2209
     - 0.6257, 0.2572, 1.2743, 0.1014
   * - C
     - B with ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT`` of 1
     - 983
     - 1726
     - 0.6113, 0.2375, 1.2735, 0.0884
   * - D
     - B with Metal2 at 0.7
     - 867
     - 1536
     - 0.6502, 0.2493, 1.2731, 0.0941
   * - E
     - B with Metal2 at 0.8 and Metal3 at 0.4 (the flow files of commit
       3982749)
     - 744
     - 1378
     - 0.6395, 0.2583, 1.2752, 0.0983
   * - F
     - D with ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT`` of 1
     - 679
     - 1444
     - 0.5495, 0.2403, 1.2696, 0.0903

Variant E is the flow's setting. Cell padding (C and F) cut the CPU time
further, in pin access and in detailed routing, but it lowered the slow
corner's setup slack by up to 0.10 ns (F against D) and the hold slack by
up to 20 ps, so it was not taken. Fill placed before detailed routing
changed neither the violations nor the speed of the first 80% of
iteration 0 (A), and it is placed after routing as in the stock flow.

With NUM_CORES 1 and the settings of variant E (commit 0f8aeb8, with
``CORES`` of ``benches/flow.py`` and ``NUM_CORES`` of ``flow/config.mk``
set to 1 in a copy), the bench gave the same figures for 684 s of CPU
time (``cpu_s``), 52 s less than with 2 threads, and the flow took 672 s
of wall time instead of 410 s. NUM_CORES stays at 2.
