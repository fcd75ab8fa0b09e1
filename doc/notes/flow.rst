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
   * - ``FAST0_TCL``
     - ``flow/fastroute.tcl``
     - layer adjustment of 0.3 on Metal2 to Metal5
   * - ``FILL_CELLS``, ``PRE_DETAIL_0_TCL``
     - sg13g2_fill_1 and sg13g2_fill_2, ``flow/pre_route.tcl``
     - no decap cells, and fill placed before detailed routing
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

The figures below come from ``signoff sim signoff/viotap.toml flow`` at
flow commit bc0fde2, whose SDC still held a clock-to-output range of 0.15 to
0.60 ns, with ``rtl/`` taken from commit ecc16e3 of the RTL
branch (its ``rtl/`` files are those of 53348f6). All six flow rows were
met. The flow ran with 2 threads on a machine shared with other work, and
the whole bench took 14.0 minutes of wall time. An earlier run of the same
command at commit d1b1d56 gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Worst endpoint
   * - setup_slow_ns
     - 0.6110
     - at least 0
     - u_lms.tap_step[2] (D), clk156
   * - hold_slow_ns
     - 0.2572
     - at least 0
     - u_demux.early_data[27] (D), clk312
   * - setup_fast_ns
     - 1.0713
     - at least 0
     - u_demux.late_data[0] (D), clk312
   * - hold_fast_ns
     - 0.1026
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

The routed design holds 7705 cells besides 35677 fill cells. The flow took
1476 s of CPU time in 828 s of wall time, and the bench as a whole 1485 s
of CPU time (``cpu_s``). Detailed routing took 658 s of the wall time,
global routing 66 s and the clock tree with its repair 17 s.

The bench was not run under a full CI load. Its signoff limit of 90
minutes is about six times the wall time above, to leave room for a flow
that shares eight cores with eight single-thread simulations.

The flow's own session, which holds both corners, reports hold misses of
up to 0.47 ns on reg_rdata after global routing and cannot repair them
without losing setup. The bench's single-corner sessions do not list
reg_rdata among the 100 worst hold endpoints of clk156 at either corner.
With several corners in one session OpenSTA can give a divided clock the
slow corner's latency up to its divider at the fast corner too, which would
explain the difference, but this was not traced further.
