# viotap

viotap is the 10 GBd NRZ receive slice of a multimode-fibre retimer in IHP
SG13G2. It takes the signal from the pad through a continuous-time FIR
equaliser (four tunable all-pass sections, five Gilbert taps and a summing
TIA), full-rate slicers clocked by a phase interpolator, and a CML
demultiplexer tree to eight 1.25 Gb/s streams. The data path is npn13G2 CML at
2.5 V (vcc). Bias, DACs and the CMOS demultiplexer are sg13_lv at 1.2 V (vdd).

## 1. Block diagram

```
 pad ─ rx_term ─ inbuf ─┬─ apsec ─┬─ apsec ─┬─ apsec ─┬─ apsec ─┐      (shared 3-bit delay code)
                        │         │         │         │         │
                     tapcell0  tapcell1  tapcell2  tapcell3  tapcell4   (tapdac each)
                        └─────────┴─────────┴────┬────┴─────────┘
                                                tia ──┬── slicer ── demux12 ── demux12 x2 ── demux12 x4 ── 8 x 1.25 Gb/s
                                                      └── errslicer (1 UI in 8, thrdac) ──────────────── error stream
 bench I/Q 10 GHz ── pi ── ckbuf ── slicers;  ckbuf ── div2 x3 (5, 2.5, 1.25 GHz) ── demux12 clocks, window
```

Every block is one hand-written SPICE subcircuit in `cells/`. Its ports and
levels are in `doc/interfaces.rst`. The tap summer (`cells/tapsum.sp`, five
tap cells and the summing TIA) is drawn by `layout/tapsum.py` from the kit's
PCells and simulated as its extracted netlist (`doc/notes/layout.rst`). The
hierarchy above the blocks (CML tree, lane) is in `benches/lib/`, and
behavioural views with the same ports are in `behav/` (never listed for
sign-off).

## 2. Results

The rows below come from `signoff run signoff/viotap.toml` in the run of
`.ci/run` on a clean clone at commit cef001c. The tap summer is simulated as
its extracted netlist (capacitance only) in every bench that holds it: the
lane, boost, model and op benches, so their rows are marked extracted. Every
other analog figure is from transistor-level simulation of the schematics
with estimated wire loads (schematic). The model figures come from the model
fitted to block runs at each corner inside the bench that prints them, and
the logic rows from the RTL in Icarus around the model. The drawn tap summer
has its own configuration, `signoff/tapsum.toml`, which ended SIGNOFF PASS
in the same run: DRC clean, LVS matched (83 devices, 32 ports), 18688 um2,
and its tap-0 gain on the extracted netlist 1.314 to 1.474 over typ, slow
and fast, with the layout fault caught by LVS.

That run exited 0 in 105 minutes of wall time. signoff/viotap.toml ended
SIGNOFF OPEN: 37 of its 45 row items passed, and the eight that failed
(soa_hbt_vbc, soa_lv and the six flow rows) are on `signoff/pending`; all
three of its faults were caught. The stretch row timing_margin is met at
every corner in this run. The table below gives every row with its figure;
the unmet ones are marked.

| Row | Figure | Limit | Kind | Run |
| --- | --- | --- | --- | --- |
| prbs_long_typ, prbs_long_typ_bits | PRBS7 through the long fibre on transistors at typ, codes from the logic trained on the fitted model: 0 errors in 144 bits checked | 0 errors, at least 127 bits | schematic, tap summer extracted | `.ci/run`, commit cef001c |
| prbs_long, prbs_long_bits | the same at typ, slow, fast and cold: 0 errors in 144 bits at every corner (at fast after one rerun at a 3 ps largest step) | 0 errors, at least 127 bits | schematic, tap summer extracted | `.ci/run`, commit cef001c |
| prbs_short, prbs_short_bits | PRBS7 through the short fibre at typ: 0 errors in 144 bits | 0 errors, at least 127 bits | schematic, tap summer extracted | `.ci/run`, commit cef001c |
| eye_height, eye_width | eye at the data-slicer input, long fibre, slow: 97.6 mVppd, 0.906 UI | at least 60 mVppd, 0.40 UI | schematic, tap summer extracted | `.ci/run`, commit cef001c |
| latency | pad to 64-bit word: 11.27 ns (slow); 10.44 to 11.27 ns over 4 corners, of which the lane 1.23 to 1.29 ns, the CMOS demultiplexer 6.02 to 6.78 ns and the RTL 3.2 ns | at most 24 ns | schematic, tap summer extracted (RTL: model) | `.ci/run`, commit cef001c |
| energy | lane with clock buffers plus the CMOS demultiplexer at typ: 26.80 pJ/bit | at most 60 pJ/bit | schematic, tap summer extracted | `.ci/run`, commit cef001c |
| model_agreement | model eye height against the transistor lane at the same codes: 6.81% (slow); 3.71 to 6.81% over 4 corners | at most 20% | model and schematic, tap summer extracted | `.ci/run`, commit cef001c |
| train_long, train_short | reset to checker lock at 100 ppm on the model fitted at each corner: 334.2 us (long), 334.24 us (short) at every corner | at most 500 us | model | `.ci/run`, commit cef001c |
| timing_margin (stretch) | statistical-eye margin at 1e-12 with the .noise figure and 1 ps rms jitter: 0.272 UI (cold); 0.272 to 0.351 UI over 4 corners | at least 0.25 UI | model | `.ci/run`, commit cef001c |
| delay_short | section group delay at 1 GHz, shortest code: 65.8 ps (slow); 40.5 to 65.8 ps over 4 corners | at most 70 ps | schematic | `.ci/run`, commit cef001c |
| delay_long | section group delay at 1 GHz, longest code: 149.2 ps (fast); 149.2 to 176.9 ps over 4 corners | at least 140 ps | schematic | `.ci/run`, commit cef001c |
| boost | two-tap boost at 5 GHz over DC, 140 ps code, tap 1 at full scale, slow: 10.34 dB | at least 8 dB | schematic, tap summer extracted | `.ci/run`, commit cef001c |
| pi_codes | interpolator codes in one UI: 64 at every corner | at least 64 | schematic | `.ci/run`, commit cef001c |
| pi_inl | interpolator INL: 2.27 ps (fast); 1.07 to 2.27 ps over 4 corners | within 5 ps | schematic | `.ci/run`, commit cef001c |
| pi_inl_mismatch | interpolator INL, 5 mismatch samples: 2.67 ps (sample 4) | within 5 ps | schematic | `.ci/run`, commit cef001c |
| slicer_offset | data-slicer offset on the bias block, into the first demux12, 10 mismatch samples: 2.57 mV (sample 3) | within 5 mV | schematic | `.ci/run`, commit cef001c |
| demux_cmos | bit errors through the two CMOS 1:2 stages: 0 in 576 bits at every corner, from all four divider states | 0 | schematic | `.ci/run`, commit cef001c |
| soa_hbt_vce | largest npn13G2 Vce at the lane's rest point: 1.492 V (fast, 100 C); 1.331 to 1.492 V over 8 runs | at most 1.6 V | schematic, tap summer extracted | `.ci/run`, commit cef001c |
| headroom_tail | smallest sg13_lv current-source margin: 15.4 mV (slow and cold, 100 C) | at least 0 V | schematic, tap summer extracted | `.ci/run`, commit cef001c |
| soa_hbt_vbc (unmet) | largest forward Vbc: 0.496 V (slow, 100 C) in the interpolator; 0.466 to 0.496 V over 8 runs | at most 0.3 V | schematic, tap summer extracted | `.ci/run`, commit cef001c |
| soa_lv (unmet) | largest sg13_lv terminal pair: 1.3346 V (fast, 100 C) in a tap DAC; at most 1.26 V elsewhere | at most 1.32 V | schematic, tap summer extracted | `.ci/run`, commit cef001c |
| logic_failures, logic_cases | cocotb cases of the logic around the model: 0 failed of 10 | 0 failed, at least 6 | model | `.ci/run`, commit cef001c |
| logic_reset | output bits unknown after reset in Icarus: 0 | 0 | model | `.ci/run`, commit cef001c |
| logic_timeout | the too-deep channel ends in a reported time-out: 1 | 1 | model | `.ci/run`, commit cef001c |
| flow_* (unmet) | the logic's OpenROAD flow is not built, so no slack or route figure exists | as the specification | none | `.ci/run`, commit cef001c |
| strobe_once, strobe_once_max | error-slicer strobes per 8 UI, window 10 to 50 ps late: exactly 1 at every corner | 1 | schematic | `.ci/run`, commit cef001c |
| strobe_runts | gated-clock runts: 0 at every corner | 0 | schematic | `.ci/run`, commit cef001c |
| strobe_phase | error-slicer sampling instant against the data slicer's: -0.38 to 2.45 ps over 4 corners | within 5 ps | schematic | `.ci/run`, commit cef001c |
| pi_step_extra, pi_step_missing | 10 GHz edges gained or lost over every quadrant boundary: 0 at every corner | 0 | schematic | `.ci/run`, commit cef001c |
| errslicer_threshold0 | error-slicer threshold at code 0: 0.41 LSB (cold); 0.25 to 0.41 LSB over 4 corners | at most 1 LSB | schematic | `.ci/run`, commit cef001c |
| demux_setup, demux_hold | first demux12's edge in the slicer output's bit, in the lane: at least 47.3 ps of setup and 50.6 ps of hold over 4 corners | at least 10 ps each | schematic, tap summer extracted | `.ci/run`, commit cef001c |
| boost_polarity | sign of the pad-to-TIA gain at 1 MHz, tap 0 at +31 and tap 1 at -31: +1 at every corner | +1 | schematic, tap summer extracted | `.ci/run`, commit cef001c |

The lane takes its codes from the logic trained on the model at its own
corner (`doc/notes/lane.rst`). The eyes at the slicer input are in
`doc/plots/eye_long_typ.png` and `doc/plots/eye_long_slow.png` (extracted,
drawn by `plot_eye()` of `benches/lane.py` from lane_long's records of the
same CI run at typ and slow, the trained codes of the datasheet's section 3).
The tap summer's layout is in `doc/plots/tapsum_layout.png`, drawn by
`layout/tapsum.py`.

Open items, unmet rows and parts not yet built are listed in
`signoff/pending`, which CI prints. The run's CPU time is tallied in
`doc/notes/cpu.rst`.

## 3. Use

A fresh machine needs Debian's `make`, the Python packages of
`requirements.txt`, ngspice, Icarus Verilog, KLayout, Magic, Netgen, the IHP
SG13G2 kit under `$PDK_ROOT` and the sign-off command `signoff`, which the
project needs and does not ship. All
packages named by the specification are served, so none was replaced.

| Command | What it does |
| --- | --- |
| `make lane` | the typical-corner lane on transistors, long fibre: the model fitted to block runs, the logic trained on it, the PRBS7 transient at the trained codes, the CMOS demultiplexer run, figures, and the eye at the slicer input in `doc/plots/eye_long_typ.png` (about 20 CPU minutes) |
| `make check` | the tests, then `signoff run` on each configuration in `signoff/` with its CPU tally, then the open items; this is what `.ci/run` calls |

Other targets: `make model CORNER=slow` (the model's fit, training times on
both fibres and the margin estimate), `make lane CORNER=slow`,
`make lane-short`, `make lane-behav` (the lane on behavioural views at the
codes in `CODES`), `make layout` (the tap summer's GDS and picture in
`build/gds/`, which `make check` builds first), `make op CORNER=cold`
(operating-point SOA),
`make powerup CORNER=typ` (both supply orders), `make logic` (the logic's
cocotb bench around the model), `make fit CORNER=typ` (the model's parameters
from block runs) and `make plots` (the channel plot `doc/plots/channel.png`,
model of the bench channels). `scripts/crossed.py` runs a block bench at the
crossed corners of doc/notes/crossed_corners.rst, outside CI.

## 4. Sign-off

The sign-off command `signoff` judges the project against the specification's
limits, which `signoff/viotap.limits.toml` holds as an unchanged copy. Only
`SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that
everything that failed is an open item of `signoff/pending`.

## 5. Power-up order

vdd must be up before vcc. With vcc ramped first and vdd held at 0 V, the
power-up bench finds up to 1.57 V across sg13_lv devices (slow corner),
against at most 1.26 V with vdd first (`make powerup`, doc/notes/op.rst).
