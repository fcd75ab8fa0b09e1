.. =============================================================================
.. crossed_corners.rst: block benches at crossed corners
.. =============================================================================

1. Crossed corners
==================

The locked corners (typ, slow, fast and cold in ``signoff/viotap.limits.toml``)
move the MOS, HBT, resistor and capacitor corners together and tie each to
one temperature and one supply setting. The specification allows vdd 1.2 V and
vcc 2.5 V each within 5 %, a junction from -10 to 100 C, tt, ss or ff for the
MOS, and the kit's own wcs and bcs corners for rppd, cap_cmim and npn13G2.
The crossed corners below take combinations that lie within those ranges but
that no locked corner covers.

``scripts/crossed.py`` builds each crossed corner from the settings of the
locked corners, so it follows any change to the limits file, and hands it to
``scripts/ngrun.py``, which writes the same header as for a locked corner.
The table below lists the settings. Resistors and capacitors always share one
corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - npn13G2
     - rppd, cap_cmim
     - Junction
     - vdd
     - vcc
   * - cold_high
     - ss
     - wcs
     - wcs
     - -10 C
     - 1.26 V
     - 2.625 V
   * - fast_hot
     - ff
     - bcs
     - bcs
     - 100 C
     - 1.14 V
     - 2.375 V
   * - slow_bcs
     - ss
     - wcs
     - bcs
     - 27 C
     - 1.2 V
     - 2.5 V
   * - fast_wcs
     - ff
     - bcs
     - wcs
     - 27 C
     - 1.2 V
     - 2.5 V

The two passive crossings were also run at one end of the temperature range
with ``--temp``: slow_bcs at -10 C, where the cold corner has the least
headroom, and fast_wcs at 100 C, the other end. A run is started as follows.

.. code-block:: sh

   python3 scripts/crossed.py BENCH CORNER RUNDIR [--temp CELSIUS]

The script runs the bench deck with every cell of ``cells/`` and then the
bench's post script in the run folder, and exits non-zero when either fails.
``--header CORNER`` prints the corner header alone.

2. Benches
==========

Each block was run once with its shortest bench, at every crossed corner,
from a snapshot of the committed tree with one ngspice thread a run. The
figures are schematic. Rows of the limits file and the project rows of
``signoff/viotap.toml`` judge the benches that carry a row. The other benches
are judged by their own checks (bits in error, edge counts, start-up) and
compared with the locked-corner figures in their block notes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Judged by
   * - ``apsec.sp`` with ``apsec_post.py``
     - delay_short (70 ps at most), delay_long (140 ps at least)
   * - ``slicer.sp``
     - slicer_offset (5 mV at most), nominal devices only
   * - ``strobe.sp`` with ``strobe_post.py``
     - strobe_once, strobe_once_max, strobe_runts, strobe_phase (within 5 ps)
   * - ``pi_steps.sp`` with ``pi_post.py steps``
     - pi_step_extra, pi_step_missing (0 each)
   * - ``divider.sp``
     - 14 toggles of 1.25 GHz after release, same phase from both start states
   * - ``cmltree.sp``
     - 0 errors in 168 bits, window on lane 1, one window a frame
   * - ``frontend.sp``
     - no pass criterion, compared with the frontend note
   * - ``tapsum.sp``
     - no pass criterion, compared with the tap summer note
   * - ``bias.sp``
     - start-up to 90 % by 3 us (startup_ok)
   * - ``demux_cmos.sp`` with ``demux_cmos_post.py``
     - demux_cmos (0 errors), 576 bits in four release phases

``pi_steps.sp`` was run instead of ``pi.sp`` because it is the shorter of the
two. The interpolator codes and INL (rows pi_codes and pi_inl) were therefore
not run at the crossed corners.

3. Results
==========

Every run converged and every post script read its files. The table below
gives the figures. The last two columns are the passive crossings at the
ends of the temperature range given in section 1. An empty limit cell marks
a figure without a row or a bench check.

.. list-table::
   :header-rows: 1

   * - Bench figure
     - Limit or check
     - cold_high
     - fast_hot
     - slow_bcs
     - fast_wcs
     - slow_bcs, -10 C
     - fast_wcs, 100 C
   * - apsec.gd_min_ps
     - delay_short, 70 at most
     - 58.0
     - 47.0
     - 50.4
     - 52.0
     - 48.0
     - 57.4
   * - apsec.gd_max_ps
     - delay_long, 140 at least
     - 173.2
     - 156.1
     - 157.7
     - 169.9
     - 155.1
     - 172.4
   * - slicer.offset_mv
     - 5 at most (mismatch row)
     - 0.10
     - 0.10
     - 0.10
     - 0.10
     - 0.19
     - 0.10
   * - slicer.hysteresis_mv
     - 
     - 1.96
     - 2.76
     - 2.37
     - 1.95
     - 2.16
     - 2.36
   * - strobe.strobes_per_8ui
     - 1 at least
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - strobe.strobes_per_8ui_max
     - 1 at most
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - strobe.runts
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - strobe.strobe_phase_ps
     - -5 to 5
     - 2.03
     - 2.03
     - 3.23
     - 1.10
     - 3.54
     - 0.76
   * - pi_steps.extra_edges
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - pi_steps.missing_edges
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - pi_steps.max_jump_ps
     - 
     - 2.88
     - 3.05
     - 2.60
     - 3.25
     - 2.45
     - 3.47
   * - divider.toggles_125
     - 14
     - 14
     - 14
     - 14
     - 14
     - 14
     - 14
   * - divider.f_125_ghz
     - 1.25
     - 1.2501
     - 1.2500
     - 1.2500
     - 1.2501
     - 1.2500
     - 1.2501
   * - divider.same_phase
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - cmltree.errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - cmltree.bits_checked
     - 168
     - 168
     - 168
     - 168
     - 168
     - 168
     - 168
   * - cmltree.window_lane
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - cmltree.windows
     - 20 (one a frame)
     - 20
     - 20
     - 20
     - 20
     - 20
     - 20
   * - cmltree.window_delay_ps
     - 
     - 35.6
     - 29.7
     - 32.6
     - 32.0
     - 31.7
     - 33.7
   * - cmltree.latency_ns
     - 
     - 1.173
     - 1.150
     - 1.161
     - 1.159
     - 1.159
     - 1.165
   * - cmltree.vcc_ma
     - 
     - 28.0
     - 28.6
     - 27.4
     - 28.8
     - 27.0
     - 29.4
   * - frontend.gain_db
     - 
     - 0.41
     - 0.29
     - -0.26
     - 1.06
     - -0.23
     - 0.67
   * - frontend.bw_ghz
     - 
     - 37.8
     - 50.3
     - 44.0
     - 44.3
     - 44.9
     - 40.2
   * - frontend.rl_10g_db
     - 
     - 9.3
     - 11.0
     - 11.1
     - 9.3
     - 11.1
     - 9.2
   * - frontend.compression_db
     - 
     - 0.09
     - 0.18
     - 0.06
     - 0.24
     - 0.06
     - 0.28
   * - frontend.out_cm_v
     - 
     - 1.461
     - 1.366
     - 1.338
     - 1.447
     - 1.314
     - 1.514
   * - frontend.ivcc_ma
     - 
     - 6.54
     - 6.59
     - 8.04
     - 5.45
     - 8.03
     - 5.23
   * - tapsum.gain_tap0
     - 
     - 1.562
     - 1.225
     - 1.341
     - 1.544
     - 1.485
     - 1.298
   * - tapsum.fs_ratio
     - 
     - 0.649
     - 0.629
     - 0.644
     - 0.632
     - 0.648
     - 0.631
   * - tapsum.bw_ghz
     - 
     - 8.20
     - 10.11
     - 7.95
     - 12.12
     - 8.43
     - 10.01
   * - tapsum.compress_pct
     - 
     - 7.5
     - 6.6
     - 9.1
     - 5.8
     - 10.6
     - 4.4
   * - tapsum.out_cm_v
     - 
     - 1.455
     - 1.351
     - 1.414
     - 1.352
     - 1.382
     - 1.417
   * - tapsum.ivcc_ma
     - 
     - 14.09
     - 15.25
     - 14.01
     - 15.05
     - 13.78
     - 15.55
   * - bias.iref_mean_ua
     - 
     - 50.1
     - 47.6
     - 64.0
     - 37.9
     - 64.4
     - 35.3
   * - bias.irefs_mean_ua
     - 
     - 30.2
     - 28.7
     - 38.7
     - 22.8
     - 38.9
     - 21.3
   * - bias.iref_spread_pct
     - 
     - 1.5
     - 1.5
     - 2.2
     - 1.1
     - 2.1
     - 1.1
   * - bias.vcasc_v
     - 
     - 1.168
     - 1.023
     - 1.141
     - 1.093
     - 1.174
     - 1.016
   * - bias.startup_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - bias.startup_time_us
     - 
     - 0.70
     - 0.65
     - 0.71
     - 0.63
     - 0.70
     - 0.67
   * - demux_cmos.errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - demux_cmos.bits_checked
     - 576
     - 576
     - 576
     - 576
     - 576
     - 576
     - 576
   * - demux_cmos.latency_ns
     - 
     - 6.422
     - 6.220
     - 6.529
     - 6.143
     - 6.499
     - 6.185
   * - demux_cmos.power_mw
     - 
     - 8.74
     - 8.14
     - 8.37
     - 8.55
     - 8.42
     - 8.49

Every row of the limits file and every project row that these benches carry
is met at every crossed corner. The bench checks of the divider, the CML
tree, the bias start-up and the CMOS demultiplexer pass everywhere.

The following figures fall outside the span of the locked corners in the
block notes, without a limit to fail.

.. list-table::
   :header-rows: 1

   * - Figure
     - Crossed corners
     - Locked corners
   * - bias iref_mean_ua
     - 64.0 and 64.4 (slow_bcs), 37.9 and 35.3 (fast_wcs)
     - 47.7 to 50.6
   * - frontend gain_db
     - -0.26 and -0.23 (slow_bcs), 1.06 (fast_wcs)
     - 0.12 to 0.75
   * - frontend ivcc_ma
     - 8.05 and 8.03 (slow_bcs), 5.45 and 5.23 (fast_wcs)
     - 6.18 to 7.06
   * - tapsum bw_ghz
     - 7.95 (slow_bcs)
     - 8.02 to 13.28
   * - tapsum compress_pct
     - 10.6 (slow_bcs, -10 C)
     - 7.4 to 9.1
   * - pi_steps max_jump_ps
     - 3.05 (fast_hot), 3.25 (fast_wcs), 3.47 (fast_wcs, 100 C)
     - 2.61 and 2.83
   * - strobe strobe_phase_ps
     - 3.24 (slow_bcs), 3.54 (slow_bcs, -10 C)
     - -0.6 to 2.5

The frontend bench takes its tails from the bias block, whose current moves
with the passive corner (section 4), and its gain leaves the locked span by
less than 0.4 dB. The tap summer and interpolator figures have no row. The
strobe phase keeps 1.46 ps of its 5 ps limit.

4. Reference current against the passive corner
===============================================

The bias block sets its current with the gate-source voltage of an NMOS
near its zero-temperature-coefficient point across an rppd resistor, so the
current goes as Vgs over R. The locked corners pair ss MOS with wcs rppd and
ff MOS with bcs rppd. A high Vgs then meets a high R, and the current stays
within -3.4 % and +2.4 % of typical. At the passive crossings both terms move
the current the same way. Against 49.4 uA at typ it reaches 64.0 uA (+30 %)
at slow_bcs and 64.4 uA at -10 C, and 37.9 uA (-23 %) at fast_wcs and
35.3 uA (-29 %) at 100 C. The 30 uA outputs follow by the same ratios. Start-up passes at every crossing.

Every tail of the slice mirrors this reference, but only the frontend bench
takes it from the bias block. The other block benches feed 50 uA and 30 uA
from bench sources, so the results of section 3 hold the tails at their
typical value. To see the whole effect, scratch copies of seven benches were
run with the bench references set to the bias block's output at the same
corner (64.0 and 38.7 uA at slow_bcs, 37.9 and 22.8 uA at fast_wcs, both at
27 C). The copies are not committed. The table below gives their figures.

.. list-table::
   :header-rows: 1

   * - Bench figure
     - Limit or check
     - slow_bcs, 64.0 and 38.7 uA
     - fast_wcs, 37.9 and 22.8 uA
   * - apsec.gd_min_ps
     - delay_short, 70 at most
     - 47.7
     - 55.2
   * - apsec.gd_max_ps
     - delay_long, 140 at least
     - 154.3
     - 172.5
   * - slicer.offset_mv
     - 5 at most (mismatch row)
     - 0.20
     - 0.10
   * - slicer.hysteresis_mv
     - 
     - 2.15
     - 2.35
   * - strobe.strobes_per_8ui
     - 1 at least
     - 1
     - 1
   * - strobe.strobes_per_8ui_max
     - 1 at most
     - 1
     - 1
   * - strobe.runts
     - 0
     - 0
     - 0
   * - strobe.strobe_phase_ps
     - -5 to 5
     - 2.68
     - 1.93
   * - pi_steps.extra_edges
     - 0
     - 0
     - 0
   * - pi_steps.missing_edges
     - 0
     - 0
     - 0
   * - pi_steps.max_jump_ps
     - 
     - 2.52
     - 3.56
   * - divider.toggles_125
     - 14
     - 14
     - 14
   * - divider.f_125_ghz
     - 1.25
     - 1.2501
     - 1.2501
   * - divider.same_phase
     - 1
     - 1
     - 1
   * - cmltree.errors
     - 0
     - 0
     - 0
   * - cmltree.bits_checked
     - 168
     - 168
     - 168
   * - cmltree.window_lane
     - 1
     - 1
     - 1
   * - cmltree.windows
     - 20 (one a frame)
     - 20
     - 20
   * - cmltree.window_delay_ps
     - 
     - 31.5
     - 33.1
   * - cmltree.latency_ns
     - 
     - 1.158
     - 1.164
   * - cmltree.vcc_ma
     - 
     - 34.2
     - 22.6
   * - tapsum.gain_tap0
     - 
     - 1.511
     - 1.344
   * - tapsum.fs_ratio
     - 
     - 0.657
     - 0.630
   * - tapsum.bw_ghz
     - 
     - 8.60
     - 10.28
   * - tapsum.compress_pct
     - 
     - 6.6
     - 8.6
   * - tapsum.out_cm_v
     - 
     - 1.331
     - 1.441
   * - tapsum.ivcc_ma
     - 
     - 17.73
     - 11.66

Every row and bench check still passes. In the CML tree the latched swing is
0.191 V per side at slow_bcs and 0.147 V at fast_wcs with the scaled
references, against 0.151 V and 0.190 V with the bench sources. At slow_bcs
the lower rppd offsets the higher current, and at fast_wcs the swing falls by
about a quarter from its typical 0.19 V. The tree's vcc current spans 22.6 to
34.2 mA. The operating-point bench, which holds the forward Vbc, headroom and
sg13_lv voltage rows, was not run at the crossed corners. Its forward Vbc row
(0.3 V at most) is the most exposed, because at slow_bcs the swing stays at
0.19 V while the drop across the collector resistance of each npn13G2 grows
with the 30 % higher tail current.

5. Not covered
==============

The following were not run at the crossed corners.

* ``benches/pi.sp``, and with it the interpolator code count and INL rows.
* ``benches/op.py``, the safe-operating-area and headroom rows.
* ``benches/lane.py``, the PRBS, eye, latency and energy rows. The lane takes
  its references from the bias block, so it would see the shift of section 4.
* The slicer offset under mismatch. The slicer figures above are for nominal
  devices, and the 5 mV row applies to the mismatch samples.
* slow_bcs at 100 C and fast_wcs at -10 C.
* Supplies at opposite ends (vdd high with vcc low, and the reverse), and
  corners that mix tt MOS with wcs or bcs HBT and passives.

No run failed to converge and no cell was changed, so this note records no
design failure. The frontend run at fast_wcs and 100 C took 66 s against
8 s elsewhere, because its transient stepped finely after gmin stepping. The
rppd model prints its vmax warning during that stepping, as noted for the
tap summer.
