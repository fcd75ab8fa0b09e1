.. =============================================================================
.. design_review.rst: faults found in the plan, their fixes and coverage
.. =============================================================================

1. Findings of the first review
===============================

The plan was reviewed before design work by working concrete cases through it
(headroom, range, start-up, the logic's sequences, the run time of the longest
bench). Each finding below changed the plan. The last column names the test or
run that covers the finding, or the part that will carry it where that part is
not built yet (see signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 12 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - blocks the lane
     - The logic resets the dividers that make its own 156.25 MHz clock, so
       its clock stops with reset asserted and reset is never released.
     - The dividers are reset only by the chip reset pin. The logic's reset is
       released by a two-flop synchroniser once its clock runs.
     - benches/divider.sp counts 1.25 GHz edges after the pin is released and
       checks that runs from two initial states end in one phase (typ and
       cold). lane_long fails when the 1.25 GHz clock does not toggle after
       the chip reset is released (27 rising edges after release at typ and
       slow). The logic case reset_mid_run asserts the reset mid-run, sees
       the word clock stop and trains again after release.
   * - DR2
     - blocks the lane
     - The error-strobe window comes from ripple dividers 10 to 50 ps after the
       clock edge, inside the clock's high half, so the gated clock gives a
       runt or a second pulse.
     - The window passes a latch transparent while the clock is low before the
       AND, as in a clock-gating cell.
     - bench ``strobe`` and its project rows strobe_once, strobe_once_max,
       strobe_runts and strobe_phase, at all four corners.
   * - DR3
     - blocks the lane run
     - The operating point is taken with the source at its first bit, so the
       coupling capacitors store 200 mV and the pad sits at the threshold.
     - The source holds zero differential EMF at the operating point and the
       pattern starts after it.
     - tests/test_channel.py checks the source alone. lane_long fails when the
       pad differential at t = 0 is more than 1 mV (below 1 uV at typ and
       slow).
   * - DR4
     - costs a limit
     - The Mueller-Muller detector locks where h(-1) = h(1), 0.3 UI early on
       the long fibre after equalisation.
     - Acquisition starts from preset taps per channel slot, with a per-slot
       vote offset for a pre-cursor target.
     - The logic cases long_fibre_plus_100ppm and long_fibre_minus_100ppm
       check the lock phase against the model's best-eye phase.
   * - DR5
     - costs a limit
     - Uncascoded input pairs of the sections and slicer preamps see about
       2 Vbe, beyond the 1.6 V of npn13G2.
     - Cascoded input pairs, 250 mV per side on latches that drive latches.
     - op rows soa_hbt_vce (met, 1.49 V at most) and soa_hbt_vbc at both
       temperatures, on the whole lane's rest point. soa_hbt_vbc is missed in
       the interpolator and clock buffers (signoff/pending); the latch swing
       is an open item (latch-swing).
   * - DR6
     - costs a limit
     - No functional row ran at 2.375 V and -10 C, where tails have the least
       headroom.
     - The cold corner, and a row on the saturation margin of every sg13_lv
       current source.
     - op row headroom_tail (met, 15.6 mV at least, apsec follower tails at
       100 C); every functional row at the cold corner, the lane included.
   * - DR7
     - costs a limit outside the operating point
     - With vcc up and vdd at 0 V a bare NMOS tail sees 1.5 V or more.
     - vdd comes up before vcc, stated in the datasheet; a power-up bench
       reports the largest sg13_lv terminal voltage.
     - The power-up bench (``make powerup``), recorded in doc/notes/op.rst:
       vcc first with vdd at 0 V puts up to 1.574 V across sg13_lv devices,
       vdd first at most 1.26 V.
   * - DR8
     - minor
     - The margin of a delay code was the lowest passing threshold, which is
       code 0 for every delay code.
     - The margin is the highest threshold that every d(k) = 1 sample exceeds.
     - The logic cases two_eyes_larger_first and two_eyes_larger_last.
   * - DR9
     - minor
     - The eye-width budget had no margin and charged interpolator errors to a
       row that a fixed code never sees.
     - Eye width budgeted at 0.75 UI from the pulse response; INL, dither and
       jitter go to the timing-margin estimate.
     - lane_long eye rows; the model's margin row (pending).

2. Cases of the second review
=============================

A second reading of the plan against the specification gave the cases below.
Each is answered by a fix in the design, a rule for a part not yet built, or a
row that stays open.

.. list-table::
   :header-rows: 1
   :widths: 6 40 40 30

   * - Case
     - Failing case
     - Answer
     - Covered by
   * - R2.1
     - Each CMOS 1:2 cell has its own divider with no reset, so 27 dividers
       start in either state and scramble the word and the error pairing.
     - Rule for the CMOS demultiplexer: one divider per CMOS stage, reset from
       the chip reset pin, clocks all nine streams of that stage.
     - bench ``demux_cmos`` and its row demux_cmos: nine streams through
       both stages, started from all four divider states at every corner.
   * - R2.2
     - The margin search freezes the CDR for 9.8 us, over which 100 ppm moves
       the phase by 9.8 UI, so every code's margin reads near zero.
     - Rule for the logic: the search stops only the phase-detector votes,
       the integral path keeps turning the interpolator, and the threshold is
       restored with a short re-lock between steps.
     - The logic cases long_fibre_plus_100ppm and long_fibre_minus_100ppm,
       which check that the chosen delay code is one of the model's best.
   * - R2.3
     - A binary interpolator code with skewed bits can jump 180 degrees at a
       quadrant change and add or drop a 10 GHz edge.
     - The interpolator takes two sign bits and sixteen unit selects. A step
       moves one unit, and at a quadrant boundary the sign that changes
       belongs to the axis left with at most one unit.
     - bench ``pi_steps`` and its project rows pi_step_extra and
       pi_step_missing (edge count across every quadrant boundary in both
       directions, worst skew order). The logic drives the lines from
       registers (rtl/mm_cdr.sv), and every trained logic case fails if a
       cycle moves more than one of them.
   * - R2.4
     - The extracted rows can pass on the schematic, with no DRC or LVS of
       the tap summer.
     - The tap summer is drawn (layout/tapsum.py) and signed off on its own
       in signoff/tapsum.toml (DRC, LVS, capacitance extraction and its gain
       row on the extracted netlist). In signoff/viotap.toml it is a listed
       cell with its layout, so the lane, boost, model and op benches
       simulate its extraction. The lane prints the view that it simulated
       and fails where the configuration draws the tap summer and the
       netlist holds its schematic.
     - signoff/tapsum.toml with the fault layout_bus (a bus via on the wrong
       line, caught by LVS); the tap summer view tests of tests/test_lane.py;
       the line "tap summer: extracted" of every lane run.
   * - R2.5
     - Taking the bias block's enable low leaves bare NMOS tails with 1.5 V
       or more while vcc is up.
     - The bias block has no enable; it runs whenever vdd is present.
     - cells/bias.sp has no enable pin; the op bench reads the bias as built.

3. Repairs after the first landing
==================================

The first landed lane did not start, and a review of it found the cases
below. Each has a fix and a test or run.

.. list-table::
   :header-rows: 1
   :widths: 6 40 40 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R3.1
     - ngspice finds no operating point for the whole lane, and a power-up
       from uic stops its step at the first latch decisions.
     - The lane starts from a transient operating point (Gear,
       ``optran 0 0 0 0.2n 300n 0``, no uic) with the chip reset held and the
       bench clocks still (doc/notes/lane.rst, section 1). The model fit's
       transient decks take the same start on the real bias block, trying
       0.2, 0.1 and 0.15 ns steps in turn (doc/notes/fit.rst, section 2.4).
     - lane_long fails when a bias output moves more than 1 mV over the first
       ns, when the transient stops short, when the pad is more than 1 mV off
       at t = 0 or when c125 does not toggle; tests in tests/test_lane.py and
       tests/test_fit.py. The power-up bench is ``make powerup``
       (doc/notes/op.rst).
   * - R3.2
     - Block benches ran on ideal 50 uA references and an ideal vcasc, so
       every block passed while the lane did not start.
     - The model fit's decks and the errslicer, boost, apsec, pi, slicer,
       strobe and tapsum benches take the bias block. The slicer drives the
       tree's first demux12 instead of a stand-in.
     - the benches named; the bench model at every corner; slicer_offset on
       10 mismatch samples.
   * - R3.3
     - The first demux12 sampled the slicer output 1.7 ps after it changed at
       typ (lane_long), a race against the slicer's clock-to-output.
     - xdm1 takes the first divider's slave output inverted, whose edges fall
       half a UI from the master's, and samples the bit before the one just
       decided about half a UI into it, as the tree's order and the error
       window assume.
     - lane_long prints the setup and hold of xdm1's edge in the slicer
       output's bit and fails when the bits leave in any order but the
       designed one; the cmltree bench shows the error window on o1.
   * - R3.4
     - The tap summer bench and the lane's .ac loaded the TIA with 30 fF a
       side instead of the slicer and error-slicer inputs.
     - The lane's .ac is gone: the codes come from the model, whose fit loads
       the TIA with the real slicer, error slicer and thrdac. The tap summer
       bench takes the same load, and the TIA's followers sink 1.2 mA instead
       of 0.85 mA, for 7.4% between rise and fall at 600 mVppd at typ (11.8%
       before).
     - benches/tapsum.sp at typ; the other corners are open (tia-edges-slow).
   * - R3.5
     - thrdac's cascode emitter dp had no DC path at code 0 (dn at code 63).
     - One keep-alive unit on each output.
     - benches/errslicer.sp at four corners (doc/notes/slicer.rst,
       section 5).
   * - R3.6
     - The error slicer's fixed sink sat on another reference and another
       drain voltage than the thrdac bits, for a threshold of -1.99 mV
       (1.09 LSB) at code 0 at typ.
     - The fixed sink moved into thrdac on the bits' reference and switch
       density.
     - project row errslicer_threshold0 (at most 1 LSB, every corner): 0.25
       to 0.41 LSB.
   * - R3.7
     - The op bench read parts with open inputs.
     - The op bench reads the whole lane's rest point from a ramped power-up
       at every corner and both temperatures.
     - op rows soa_hbt_vce, headroom_tail (met), soa_hbt_vbc and soa_lv
       (open, with the lane's figures in signoff/pending).

4. Later findings on the plan
=============================

The plan's review also gave the cases below, on the model, the faults, the
CI time and the flow.

.. list-table::
   :header-rows: 1
   :widths: 6 40 40 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - DR10
     - The model's interpolator phase was relative to the interpolator's
       input, while the clock path adds 50 to 80 ps, so codes from the model
       would sample far from the lane's eye.
     - The fit measures the clock path from the bench clocks to the slicer
       clock pins in the interpolator's stepped transient and refers the
       model's sampling instant to the bench clock. lane_long trains at 0 ppm
       and fails when the model's instant lies more than 0.1 UI from the
       lane's best phase.
     - lane_long at four corners (CI at 169bcc0): -0.041 to +0.015 UI from
       the best phase, within 0.005 UI of the lane's own sampling instant;
       the middle of the lane's open span is printed too (-0.103 UI at fast,
       doc/notes/lane.rst, section 3).
   * - DR11
     - A run ending in TIMEOUT would print the watchdog's 500 us and meet the
       training row, so the tap-sign fault would not be caught.
     - A run that never locks, or locks with decision errors, prints the
       600 us it ran.
     - tests/test_training.py; the fault tap_sign, caught on train_long in CI.
   * - DR12
     - A fault in tapcell.sp stops reaching the simulation once the tap
       summer is extracted.
     - The tap-sign fault swaps tapdac's sign inverter, which stays schematic
       and feeds all five taps.
     - tests/faults/tap_sign.patch.
   * - DR13
     - Each lane, model and fault job redoes its own block runs, so CI needs
       far more CPU than planned.
     - One stepped transient for the interpolator table, faults on the
       shortest bench their row allows, a CPU tally of CI held within
       200 CPU minutes.
     - doc/notes/cpu.rst: 325 CPU minutes at 169bcc0 and 397 at cef001c
       with the tap summer extracted, after three rounds of cuts; a lower
       bound of about 250 for the runs that the rules require. Open
       (ci-cpu).
   * - DR14
     - An SDC at 156.25 MHz alone times rx_demux's 312.5 MHz capture at twice
       its period, a clock on a divider's own output crashes the clock-tree
       builder, and an unreset RTL divider stays X.
     - The SDC declares the 312.5 MHz clock and the divided clock on a gate
       after the divider register; that divider is reset from the chip reset
       pin.
     - The divider reset: the logic case reset_outputs_known (0 unknown
       bits). The SDC and flow are not built (signoff/pending, flow).

5. Review of the landed lane, logic and layout
==============================================

The landed design was read again as netlists, logic and drawing, with short
scratch runs on copies. The findings below on the logic, its flow and the CI
time, the circuit findings (R5.1 to R5.3) and the fibre finding (R4.8) are
repaired. The training findings (R4.3, R4.6 and R4.7) and the layout finding
(R6.1) are not repaired yet and stand in signoff/pending under keys that
start with review-.

.. list-table::
   :header-rows: 1
   :widths: 8 36 36 36

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - DR13 (restated)
     - CI took 397 CPU minutes and 105 minutes of wall time. Each fit's
       twelve .ac operating points first ran a failed 1000-iteration direct
       solve, the tap-sign fault reran four model runs after every spec run,
       and the model runs queued behind shorter ones.
     - The fit's .ac runs solve under KLU with 100 direct iterations, over
       256 lines up to the fit band, in eight runs with the tap transfers
       solved by least squares. The tap summer is simulated as its merged
       extraction. The tap-sign fault aims at the typical-only row
       train_long_typ, and the lock puts the long rows first.
     - doc/notes/cpu.rst: the CI run at 6c22ccc took 43.9 minutes of wall
       time and 293 CPU minutes (268 at c14d3e1), every bench's longest run
       within 0.34 of its time-out. On the slower machine since 22 December
       the run at 22435f7 took 67.8 minutes and 478.6 CPU minutes (section
       3.3; the machine's throughput, section 6). Both budgets stay open
       (ci-cpu).
   * - R4.1
     - Setup slack -3.82 ns at the flow's slow library after the clock tree
       (the vote sum of eight chained adds, the LMS, the loop filter, the
       checker count), and hold -0.37 ns at slow on the word register.
     - The vote offset and the vote counts are registered and the vote is a
       difference of two counts. The loop filter, the LMS gradients and the
       checker's byte counts are pipelined within a loop latency of 6 words.
       The flow repairs hold at slow and fast.
     - flow rows flow_setup_slow, flow_hold_slow, flow_setup_fast and
       flow_hold_fast, met in the CI run at b4fd111 (0.640, 0.258, 1.275 and
       0.098 ns); the logic case cdr_loop_latency; every logic case.
   * - R4.2
     - rx_demux sampled din on the rising clk312 edge, while the CMOS
       demultiplexer's outputs change just after ckout rises.
     - din and ein are captured on the falling edge of clk312 (ckout). The
       logic bench and the SDC take the demux_cmos bench's measured
       clock-to-output range, 0.156 to 0.396 ns.
     - the logic case half_words_at_tco_max (255 of 255 words wrong on the
       old rx_demux, 0 on the new); the demux_cmos figures tco_min_ns,
       tco_max_ns and tco_margin_ns; the SDC's input delays.
   * - R4.4
     - The divider output that made the word clock also drove the 36
       capture enables, so data cells sat ahead of the clock tree.
     - The captures shift on every falling edge, so nothing but the clock
       buffer u_word_clock reads the divider register, and the generated
       clock is declared on that buffer's output.
     - rtl/rx_demux.sv; the flow's clock tree and its generated clock.
   * - R4.5
     - The RTL divider's reset was released asynchronously, so a release in
       its recovery window could give a runt word-clock edge.
     - The divider reset is asserted at once from chip_rst and released
       through a two-flop synchroniser on clk312.
     - the logic cases reset_outputs_known and reset_mid_run; the
       asynchronous (recovery) group of the flow bench's timing sessions,
       2.70 ns of slack at the slow library on the divider's reset pin in
       the CI run at b4fd111.
   * - R5.1
     - Intrinsic forward Vbc of 0.47 to 0.50 V in the interpolator's input
       pair (bench clock high at vcc - 0.025 V) and 0.41 to 0.46 V in both
       clock buffers (no level shift), more while running.
     - The clocks into the interpolator sit at vcc - 0.40 V and vcc - 0.65 V
       (the interface table's clock source level). The interpolator's pairs
       are Nx 8 under a common 25 ohm load, and the clock buffer's pair is
       Nx 4 with the same loads. XCF is 15 um, which holds the INL.
     - the locked row soa_hbt_vbc (op bench, every corner at -10 and 100 C);
       the project rows pi_vbc_running and ckbuf_vbc_running (pi bench, the
       card's intrinsic Vbc at every time point over 64 codes); the lane's
       table of the largest intrinsic Vbc over its transient.
   * - R5.2
     - tapdac's ctln carried only its keep-alive at full scale, 1.335 V for
       tap 0 and 1.351 V for taps 1 to 4, which the op bench never set.
     - Eight keep-alive units on each output (40 uA on tap 0, 24 uA on
       taps 1 to 4). The op bench reads the rest state, every tap at +31
       and every tap at -31 in one transient, and each figure is the worst
       of the three.
     - the locked row soa_lv (op bench, the three code states, every corner
       at -10 and 100 C); the tapsum_gain bench with the new keep-alive.
   * - R5.3
     - The error slicer decided against samples 1 to 5 mV above its
       threshold when its previous decision was opposite: the slave's
       kickback pulled the transparent master, and the preamp's gain of
       0.84 let the master's memory reach the input. Its benches strobed
       every clock on slow ramps.
     - A crosswise neutralising pair in both slicers, and a second preamp
       stage behind followers (gain 1.9 to 3.0 over the corners). The
       30 fF delay-matching caps are gone.
     - the project rows errslicer_strobed (errstrobe bench, strobed 1 UI in
       8 at each corner's trained code, decisions opposite the previous
       one, and frames with no transition), errslicer_hysteresis and errslicer_offset; the lane's compare
       of its error decisions with the strobed samples,
       errslicer_lane_disagree.
   * - R4.8
     - A fibre was a single echo fixed by name, so a new channel could not
       be trained without patching the model.
     - A fibre is a loss and a list of modes (amplitude, delay). The model,
       the training runs and the logic bench take a fibre as an object, a
       name or a JSON record, and a run's entry carries its channel-mode
       slot. benches/lib/fibres.sp is generated from the same definitions
       (``python3 -m viotap.channel --fibres``).
     - tests/test_channel.py: the committed fibres.sp equals the generator's
       output, and ngspice runs of the long fibre and of a three-mode fibre
       match the Python pulses; tests/test_model.py runs a three-mode fibre
       given as a record through the model's table and slice with no bit
       error.

6. Review of the repaired circuits, logic and flow
==================================================

The landed repairs were read again as netlists, logic, flow reports and lane
records. The table below gives each finding and what covers it; findings not
repaired yet stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 36 36 36

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R7.1
     - A CHECK that times out goes back to START while the watchdog counts
       on from reset, so every CHECK time-out ends in TIMEOUT.
     - Retry once at the selected codes before START.
     - not repaired (signoff/pending, review-check-retry)
   * - R7.2
     - A CONTROL write in the word cycle where the checker locks stores the
       old channel's codes in the new channel's slot.
     - The slot is latched at START.
     - not repaired (signoff/pending, review-control-at-lock)
   * - R7.3
     - The error slicer's threshold in service moves with the data through
       npn13G2 self-heating, while the lane's compare took the threshold at
       rest, so it failed at typ and fast.
     - The fit's ladder run measures the threshold in service on a ladder
       whose frames average 0 V, on one with six UIs of eight at the
       negative cursor, and on one whose strobe follows a UI at the negative
       cursor, as about half the lane's strobes do; the model carries
       error_shift + error_history h + error_step d, d the step into the
       strobed UI. The lane's compare takes that threshold at each strobe.
     - tests/test_ladder.py (plan, plane fit and a known latch),
       tests/test_model.py (history, the step and the threshold in service),
       tests/test_lane.py (the strobed UI and the one before it, the compare
       with a threshold for each strobe); the row errslicer_lane_disagree,
       met at typ and cold in the lane runs of 23 December at commit 9efd17d
       and at every corner in the CI run at c7e01ab (doc/notes/slicer.rst
       section 8.1)
   * - R7.4
     - The clock buffer's swing falls with the interpolator code, below the
       interface's 250 to 300 mV a side at mid codes.
     - A row over the 64 codes at every corner, and the strobe benches at
       the smallest swing.
     - not repaired (signoff/pending, review-clock-swing)
   * - R7.5
     - The flow bench times both corners at nominal RC.
     - Slow at the maximum RC and fast at the minimum.
     - not repaired (signoff/pending, review-flow-rc-corners)
   * - R7.6
     - ``make lane`` overwrites a committed plot and prints nothing while
       it runs.
     - The main job writes under build/ and reports its steps on stderr.
     - not repaired (signoff/pending, review-main-job)

7. Review of the model with noise, any fibre and the threshold in service
=========================================================================

The model, the fit and the lane's compare of error decisions were read again
against the strobed error-slicer bench and a CI run. The table below gives
each finding and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 8 36 36 36

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R8.1
     - The threshold in service had three terms solved exactly from three
       ladders of 1 mV steps, so nothing could show them wrong.
     - Five ladders at 0.25 mV steps solved by least squares with a printed
       residual, and held-back frames that the solve never sees; the fit
       fails when its threshold misses a held-back decision by more than
       half an LSB.
     - tests/test_ladder.py (planes with history weights of 0, -0.5 and
       -2.5 mV returned within 0.25 mV, a held-back miss that fails the
       fit, garbled and undecided records); the fit's figures
       ``ladder_residual_mv`` and ``held_back_misses`` in every lane and
       model run (doc/notes/slicer.rst, section 8.2)
   * - R8.2
     - History counted the sign of the input, so the model put the
       threshold 5.2 mV above rest in the strobed bench's level frames,
       which decide correctly at +1 mV.
     - History from the preamp's current split, tanh of the input less the
       rest threshold over the linear range that the fit's slicer run
       measures; the strobed bench's level, opposite and same frames are
       among the held-back frames.
     - tests/test_model.py (the split, a pattern held at the threshold, the
       decisions against the threshold in service), tests/test_fit.py (the
       linear range from a known preamp), the held-back frames of every fit
       (doc/notes/slicer.rst, section 8.2)
   * - R8.3
     - The lane's compare judged 18 strobes a corner, 4 or 5 of them on
       ones, so a model error of 2 mV would rarely show.
     - The lane bench replays its slicer input into eight error slicers
       and thrdacs on the bias block, one for each strobe phase, and the
       row errslicer_lane_disagree counts every judged strobe; the bench
       fails with fewer than 30 judged strobes on ones.
     - tests/test_lane.py (the replay's plan and compare on records with a
       known answer, garbled records); the row errslicer_lane_disagree at
       every corner (doc/notes/slicer.rst, sections 8.3 and 8.4): met at
       typ, slow and fast, missed at cold by 1 strobe after a large rising
       step (CI runs at 938f7f8 and 24f7a6e), and open after three attempts
       (signoff/pending); tests/test_lane.py also judges the lane's own
       strobes on a synthetic record (``lane_strobes``)
   * - R8.4
     - The model drew the data and the error slicer's noise apart, though
       both sample the same node, and history took a noisy sample.
     - One draw of the shared input noise for both slicers, a draw of each
       slicer's own input-referred noise from the fit's ``slicer_noise``
       run, and history from the noiseless input.
     - tests/test_model.py (shared and own draws), tests/test_noise.py (the
       slicer noise run's analysis) (doc/notes/model.rst, section 1.4)
   * - R8.5
     - CI took 91.5 of its 120 minutes on a slow day, and the model bench
       repeated the lane bench's fit and training at three corners.
     - The lane bench trains both fibres at 100 ppm and prints the training
       and margin rows at every corner; the model bench runs at typ alone;
       measured cuts (doc/notes/cpu.rst, section 5, seventh round).
     - tests/test_training.py (the rated trainings and figures); the CI
       runs tallied in doc/notes/cpu.rst, sections 3.4 and 3.5 (69.6 and
       48.4 minutes of wall time on two days, the same figures)
