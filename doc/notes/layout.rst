.. =============================================================================
.. layout.rst: tap summer layout design notes
.. =============================================================================

1. Design
=========

The tap summer (``cells/tapsum.sp``: five ``tapcell`` and one ``tia``,
without their DACs) is drawn by ``layout/tapsum.py`` from the kit's PCells
(npn13G2, rppd, cmim, nmos and ptap1 of library SG13_dev). Every wire and via
is a box at a written coordinate. ``make layout`` runs the script in
``$PYTHON_EXE`` (or in KLayout where that is not set) and writes
``build/gds/tapsum.gds`` and a 600 by 440 pixel picture,
``build/gds/tapsum.png``. ``make signoff`` builds it first. The GDS is built,
never committed.

The five taps stand in a row at a 32 um pitch, tap 0 on the left, in the
order of the delay line. The summing bus runs
along their tops and the TIA stands on the bus above tap 2. The block is
160 um wide and 116.8 um tall. The layers are used as follows: Metal1 and
Metal2 for the device pins (the npn13G2 PCell puts its emitters on Metal2),
Metal3 for horizontal runs, Metal4 for vertical runs, Metal5 and TopMetal1
for the Miller caps.

Each tap is one cell placed five times. Its two halves mirror each other
about the tap's centre line, every device of the data side 1 (XQD1, XQL1,
XQA1, XQB1, XMT1) on the left and its partner on the right. The rows of a
tap, from the bottom, are listed below.

.. list-table::
   :header-rows: 1

   * - Row (y, um)
     - Devices
     - Wiring
   * - 0 to 0.8
     - ptap1 under the Metal1 vss rail
     - rail continuous over all five taps
   * - 1.4 to 8.1
     - XMT1, XMREF, XMT2 (5 um fingers)
     - gate bar below, source bar above, drains on Metal2
   * - 12.5
     - XQD1, XQD2, XRE between them
     - emitters to the tail drains on Metal2
   * - 20.9
     - XQL1, XQL2
     - collector and base to the Metal3 vcc rail at y = 25.2
   * - 29.9
     - XQA1, XQA2
     - emitters joined on Metal3 (ctlp)
   * - 38.9
     - XQB1, XQB2
     - emitters joined on Metal3 (ctln)
   * - 44.0 and 46.4
     - summing bus
     - sumn and sump, Metal3 0.5 um wide, 1.9 um apart

The TIA mirrors about the block's centre line, the p side (sump, cp, outp)
on the left. Its rows are listed below.

.. list-table::
   :header-rows: 1

   * - Row (y, um)
     - Devices
   * - 51
     - gain pair XQ1, XQ2 (Nx=8) with the cross-coupled pair XQ5, XQ6 between its halves
   * - 59.5
     - XRLP, XRFP, XRCP and XCNP on the left, their partners on the right, heads joined on Metal1
   * - 67
     - followers XQ3, XQ4 and the gain-pair cascode XQC1 in the centre
   * - 77
     - cascodes XQC2, XQC4, XQC3
   * - 82 to 114.8
     - four rows of tails between ptap1 rails: XMT2, XMT4, XMREF, XMT3, then XMT1

The cross-coupled pair and the feedback and load resistors sit beside and
directly above the gain pair, so each summing node reaches the gain-pair
base, the cross-coupled collector, the load and the feedback resistor within
about 16 um of the bus. The cascodes are flipped in y so that their collectors face the
devices that feed them. vcc and vss reach the tap rails through Metal4
straps at x = +-47.6 and +-48.4, between the taps.

2. Device forms
===============

Every device is drawn with the schematic's size. The forms below differ from
one PCell per schematic line, and LVS merges parallel devices.

.. list-table::
   :header-rows: 1

   * - Device
     - Schematic
     - Drawn
   * - tapcell XMT1, XMT2
     - w=30u ng=6
     - one PCell each, 5 um fingers
   * - tia XMT1
     - w=10u ng=2 m=144
     - nine PCells of w=160u ng=32 in three rows
   * - tia XMT2, XMT3
     - w=10u ng=2 m=28
     - two PCells of w=140u ng=28 each
   * - tia XMT4
     - w=10u ng=2 m=2
     - two PCells of w=10u ng=2, one each side of XMREF
   * - tia XCNP, XCNN
     - cap_cmim 2.25 um square
     - the PCell with a 2.37 um TopMetal1 square over the whole plate

The cmim PCell draws its TopMetal1 1.26 um wide at a 2.25 um side, under the
1.64 um minimum (TM1.a). TopMetal1 over the whole plate, 0.06 um beyond it as
the PCell itself draws from 2.40 um up, is clean and leaves the capacitor as
it is, so ``cells/tia.sp`` keeps its 2.25 um caps. Each top plate leaves on
TopMetal1 for a TopVia1 landing on the summing node of its side.

Every sg13_lv row has a ptap1 within 2 um (LU.b). No device sits in NWell,
so the block has no ntap1.

3. Summing bus
==============

Every tap reaches the bus through the same two Metal4 risers a side (x = 9
and 11 um from its centre), each run to the top of the bus whether it
lands on sumn or sump, so both nodes see the same wiring from every tap. The
TIA takes the bus at the centre of tap 2. Taps 1 and 3 therefore add 32 um of
bus, and taps 0 and 4 add 64 um, which is well under 1 ps of delay. The bus
lines were drawn 0.8 um wide and 0.8 um apart at first, which put 12.2 fF
between sump and sumn (section 6).

4. Ports
========

Every port is labelled in the top cell on the metal listed below.

.. list-table::
   :header-rows: 1

   * - Ports
     - Metal
     - Place
   * - d0p to d4n, c0p to c4n, iref0 to iref4
     - Metal4
     - bottom edge, at -6.65, +6.65, -0.8, +0.8 and 0 um from each tap's centre
   * - outp, outn
     - Metal3
     - y = 72, x = -30.5 and 30.5
   * - ireft
     - Metal4
     - top edge, x = -2.36
   * - vcasc
     - Metal3
     - y = 81, x = -20
   * - vcc, vss
     - Metal3 rail at y = 25.2, Metal1 rail at y = 0.4
     - centre
   * - vdd
     - Metal3 pad
     - y = 81, x = 20

vdd has no device in the tap summer, so its port is a bare pad.

5. Results
==========

The figures below come from ``make layout`` and then
``signoff run signoff/tapsum.toml`` in the ``.ci/run`` run on a clean clone
at commit 2d752a4, which ended SIGNOFF PASS for the tap summer (the
schematic gain was run once with ``signoff sim`` before). The row
``tapsum_gain`` is the DC gain of ``benches/tapsum_gain.sp`` on the
extracted netlist: tap 0 at +31 with ideal DAC currents (0.94 mA and 10 uA),
taps 1 to 4 at code 0 (0.285 mA a side), driven from an equaliser-level
source behind 50 ohm and loaded by both slicers.

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
   * - drc (kit deck and its extra rules, no density)
     - no violation
   * - lvs
     - 83 devices and 32 ports match
   * - tapsum.area_um2
     - 18688
   * - tapsum.wiring_fF (all nets, vss 625 fF of it)
     - 774.24
   * - tapsum_gain, typ / slow / fast (extracted, limit 1.2 to 1.8)
     - 1.4576 / 1.3143 / 1.4744
   * - tapsum_gain, typ, schematic (``signoff sim ... --schematic``)
     - 1.4576

The extracted wiring capacitance of the nodes that carry signal is listed
below, per net (every capacitor on it) and to vss alone.

.. list-table::
   :header-rows: 1

   * - Net
     - Total, fF
     - To vss, fF
   * - sump, sumn
     - 40.6, 40.2 (6.9 of it between them)
     - 22.7, 21.7
   * - tia cp, cn
     - 9.3, 8.9
     - 4.2, 4.2
   * - outp, outn
     - 6.3, 6.3
     - 3.3, 3.3
   * - tap d1, d2 (each tap)
     - 6.0, 6.0
     - 3.1, 3.1
   * - c<k>p, c<k>n
     - 7.9, 8.4
     - 3.0, 3.4

A scratch copy of ``benches/boost.sp`` with the extracted netlist in place of
the schematic tap summer (run with ``scripts/ngrun.py``, not a sign-off
figure) gave a boost of 14.07 dB at typ and 10.34 dB at slow, against
14.03 dB and 10.30 dB with the schematic and its estimated bus loads.

6. Design failures
==================

6.1 Wire loads inside tapcell
-----------------------------

LVS refused the schematic: "the schematic holds ideal elements, which can't
be drawn" for XCW1 to XCW4 of every tap. ``cells/tapcell.sp`` carried its
own estimated wire loads (3 fF on d1 and d2, 5 fF on ctlp and ctln), which
the extraction now replaces, so they were removed. The boost bench at typ
(``signoff sim signoff/viotap.toml boost --corner typ``) moved as below.

.. list-table::
   :header-rows: 1

   * - Figure
     - With the loads
     - Without
   * - boost_db
     - 14.017
     - 14.029
   * - gain_dc
     - 0.4145
     - 0.4145
   * - gain_5g
     - 2.0812
     - 2.0841

6.2 Gain-pair tail vias
-----------------------

The first DRC run found six M2.b violations: the Metal2 pads of the via
stacks that take the gain-pair tail up to Metal4 lay 0.12 um from the drain
strips of the XMT1 rows. The stacks were moved onto a drain strip (x = +-4.41).

6.3 Gain-pair emitters open
---------------------------

The first LVS run found e1 in three pieces (the emitters of XQ1 and XQ2 and
the collector of XQC1). The Metal3 bar that joins the two emitters had not
been drawn. It runs at y = 51.45 and both Metal4 runs to XQC1 start from it.

6.4 Coupling between sump and sumn
----------------------------------

With the bus lines 0.8 um wide and 0.8 um apart, sump and sumn coupled by
12.2 fF, which a differential signal sees twice. Lines 0.5 um wide and
1.9 um apart cut it to 6.9 fF, with 22 fF to vss on each.

7. In the lane
=============

``signoff/viotap.toml`` lists ``tapsum`` as a cell with this layout, so the
lane, boost, model and op benches simulate its extracted netlist. The tap
cell's estimated wire loads left ``cells/tapcell.sp`` (section 6.1); the
wires from the DACs to the tap cells' control inputs lie outside the drawn
block and keep their 5 fF each in the equaliser of ``benches/lib/lane.sp``.
Every lane run prints the tap summer view that it simulated and fails where
the configuration draws the tap summer but the netlist holds its schematic.
Runs outside signoff (``scripts/ngrun.py``) simulate the schematic of
``cells/tapsum.sp``, which has no wire loads at all.

Under ``signoff sim signoff/viotap.toml lane_long --corner typ`` on the code
of commit 35a7472, with the extracted tap summer, the lane carried 144 bits
with no error through a 122.0 mVppd, 0.859 UI eye. The schematic tap summer
on the code before it gave 122.5 mVppd and 0.875 UI. The logic trained the
same codes on both (delay 7, taps 31, -31, 22 or 21, -15, 6, interpolator
15), apart from tap 2 and the threshold (48 against 47).

The layout fault ``tests/faults/layout_bus.patch`` lands the right quad
half's sump via on sumn in the tap cell. signoff/tapsum.toml's LVS catches
it, with sump and sumn unmatched.

8. Merged extraction
====================

Magic extracts one MOS device per gate stripe, so its netlist of the tap
summer holds 471 sg13_lv_nmos fingers where the schematic has 20 lines with
m. ``signoff/viotap.toml`` therefore names the project's own netlist,
``build/merged/tapsum.spice``, as the ``extracted`` netlist of its tapsum
cell. ``make merged`` builds it, and ``make signoff`` runs it first. The
target has ``signoff extract signoff/tapsum.toml tapsum`` write Magic's
extraction to ``build/extracted/tapsum.spice`` and ``scripts/merge_fingers.py``
merge it. The extraction is taken through ``signoff/tapsum.toml``, which has
no ``extracted`` key, because under that key ``signoff extract`` copies the
project's own netlist in place of Magic's.

The script merges lines of one subcircuit that name the same model, the same
net on every terminal (bulk included) and the same value of every other
instance parameter. The first of them is kept with m set to their count, or
to the sum of their own m. A MOS finger with drain and source exchanged is
the same device and is merged when its ad, pd and nrd equal the others' as,
ps and nrs. The edge fingers of a row, whose drain or source area is the
larger, therefore form groups of their own. Bipolar devices are never merged
with their terminals exchanged. Capacitors and
resistors are written as they were. A line that cannot be read stops the
script with its line number, and the device total of each model must come
out unchanged. The device counts that ``make merged`` printed at commit
448167a are listed below.

.. list-table::
   :header-rows: 1

   * - Lines
     - Magic
     - Merged
   * - sg13_lv_nmos
     - 471
     - 33
   * - npn13g2
     - 50
     - 50
   * - rppd
     - 11
     - 11
   * - cap_cmim
     - 2
     - 2
   * - wiring capacitors
     - 381
     - 381
   * - floating-net resistors (Rfloat)
     - 11
     - 11

The 13 lines above the schematic's 20 are edge fingers, whose drain or
source area differs from the inner fingers'. signoff compares the merged
netlist with the schematic (netgen matched it) and with Magic's capacitance,
all of which it keeps. It does not compare it with the drawing, so the
netlist has to be rebuilt after every change to the layout before a
``signoff sim`` run.

The runs below compare the two netlists with ``signoff sim`` on this
machine. The lane, model and op runs of the two netlists ran side by side,
and the boost runs one at a time. The left column is commit d4ce07c
(Magic's extraction), the right the netlist that ``make merged`` writes at
commit 448167a. Every figure is schematic with the tap summer extracted.

.. list-table::
   :header-rows: 1

   * - Bench, corner, figure
     - Magic
     - Merged
   * - lane_long, typ: errors, bits_checked
     - 0, 144
     - 0, 144
   * - lane_long, typ: eye_height_mv, eye_width_ui
     - 122.04, 0.859
     - 122.04, 0.859
   * - lane_long, typ: model_error_pct
     - 3.71
     - 3.71
   * - lane_long, typ: setup and hold margin, ps
     - 47.74, 52.26
     - 47.74, 52.26
   * - lane_long, typ: delay, interpolator and threshold codes
     - 7, 15, 48
     - 7, 15, 48
   * - lane_long, typ: cpu_s
     - 1305
     - 1134
   * - model, typ: fit_cpu_s, cpu_s
     - 403, 452
     - 341, 386
   * - model, typ: train_long_us, margin_ui, tap0_gain
     - 334.2, 0.319, 1.385
     - 334.2, 0.319, 1.385
   * - op, typ at -10 and 100 C: hbt_vce_max_v
     - 1.3898, 1.4353
     - 1.3898, 1.4353
   * - op, typ at -10 and 100 C: hbt_vbc_max_v
     - 0.4697, 0.4883
     - 0.4697, 0.4883
   * - op, typ at -10 and 100 C: tail_margin_v
     - 0.088, 0.0223
     - 0.088, 0.0223
   * - op, typ: CPU seconds of the command (two runs at once)
     - 425
     - 367
   * - boost, slow: boost_db
     - 10.339
     - 10.339
   * - boost, slow: CPU seconds of the command
     - 36
     - 23

Every figure that the benches print came out the same to its last digit. The
merged netlist saves 13% of lane_long's CPU time and 15% of the model
fit's at typ. lane_long prints no fit_cpu_s. By the times of its files, its
fit ended 406 s (Magic) and 361 s (merged) after the run began, and its lane
transient with the CMOS demultiplexer run took 874 s and 750 s. The op
bench's soa_hbt_vbc row is missed in both (it is an open item), so both of
its commands exited 1.
