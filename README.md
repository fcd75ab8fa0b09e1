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
PCells and simulated as its extracted netlist, with parallel fingers merged
(`doc/notes/layout.rst`). The hierarchy above the blocks (CML tree, lane) is
in `benches/lib/`, and behavioural views with the same ports are in `behav/`
(never listed for sign-off).

The training logic is synthesisable SystemVerilog in `rtl/` (`doc/logic.rst`).
It takes the CMOS demultiplexer's 32 data and 4 error bits on the falling
edge of its 312.5 MHz clock and runs at 156.25 MHz. `benches/flow.py` takes
it through the kit's stock OpenROAD flow with the settings and constraints in
`flow/` and times the routed design at the slow and fast libraries
(`doc/notes/flow.rst`).

## 2. Results

The rows below come from `signoff run signoff/viotap.toml` in the run of
`.ci/run` on a clean clone with an empty HOME at commit 6c22ccc. The tap
summer is simulated as its extracted netlist (capacitance only, parallel
fingers merged) in every bench that holds it: the lane, boost, model and op
benches, so their rows are marked extracted. Every other analog figure is
from transistor-level simulation of the schematics with estimated wire loads
(schematic). The model figures come from the model fitted to block runs at
each corner inside the bench that prints them, the logic rows from the RTL in
Icarus around the model, and the flow rows from the routed logic on the kit's
standard cells. The drawn tap summer has its own configuration,
`signoff/tapsum.toml`, which ended SIGNOFF PASS in the same run: DRC clean,
LVS matched, 18688 um2, its tap-0 gain on the extracted netlist at least
1.303 over typ, slow and fast, and the layout fault caught by LVS.

That run exited 0 in 43.9 minutes of wall time on 8 cores, with 293 CPU
minutes by the tally (the run at c14d3e1 before it gave every figure below
to the last digit, in 40.9 minutes and 268 CPU minutes, and so did the run
at ea23c0e after it, which shares bench helpers instead of copying them, in
40.1 minutes and 268 CPU minutes).
signoff/viotap.toml ended SIGNOFF OPEN: 50 of its 51 row items passed, the one that failed (errslicer_lane_disagree) is on
`signoff/pending`, and all three of its faults were caught. The later run of
`.ci/run` at commit c7e01ab, with the model's noise, any fibre and the error
slicer's threshold in service (`doc/notes/model.rst`, section 1), ended
SIGNOFF PASS for both configurations with all three faults caught, in 82.0
minutes of wall time and 557.0 CPU minutes by the tally on a slower machine;
the table gives the 6c22ccc run's figures for the rows that no later run
changed. The run at commit 22435f7, whose benches run their own runs side by
side where a core is idle, gave the same figures and verdicts in 67.8
minutes of wall time and 478.6 CPU minutes. The run at commit
938f7f8 has the error threshold in service from the preamp's current split
checked on held-back frames, the lane's slicer input replayed into eight
error slicers for errslicer_lane_disagree, the training and margin rows from
the lane bench at every corner and the bench model at typ alone; the table
gives its figures for those rows. It exited 0 in 69.6 minutes of wall time
and 479.2 CPU minutes by the tally, with signoff/tapsum.toml SIGNOFF PASS
and signoff/viotap.toml SIGNOFF OPEN: 50 of 51 row items met,
errslicer_lane_disagree missed at cold by one strobe (`signoff/pending`,
`doc/notes/slicer.rst`, section 8.4), and all three faults caught. The
latest run, at commit 24f7a6e on 24 December, after the lane bench's repair
(`doc/notes/lane.rst`, section 8.5), gave every one of those figures and
verdicts again in 48.4 minutes of wall time and 342.2 CPU minutes on a
faster day of the machine, within the 60 minutes that CI aims at; the
budgets of 45 minutes and 250 CPU minutes are missed and stay open
(`signoff/pending`, ci-cpu; `doc/notes/cpu.rst`, sections 3.4, 3.5 and 6).
The table below gives every row with its figure; the unmet ones are marked.

| Row | Figure | Limit | Kind | Run |
| --- | --- | --- | --- | --- |
| prbs_long_typ, prbs_long_typ_bits | PRBS7 through the long fibre on transistors at typ, codes from the logic trained on the fitted model: 0 errors in 144 bits checked | 0 errors, at least 127 bits | schematic, tap summer extracted | `.ci/run`, commit 938f7f8 |
| prbs_long, prbs_long_bits | the same at typ, slow, fast and cold: 0 errors in 144 bits at every corner | 0 errors, at least 127 bits | schematic, tap summer extracted | `.ci/run`, commit 938f7f8 |
| prbs_short, prbs_short_bits | PRBS7 through the short fibre at typ: 0 errors in 144 bits | 0 errors, at least 127 bits | schematic, tap summer extracted | `.ci/run`, commit 938f7f8 |
| eye_height, eye_width | eye at the data-slicer input, long fibre, slow: 97.33 mVppd, 0.875 UI | at least 60 mVppd, 0.40 UI | schematic, tap summer extracted | `.ci/run`, commit 938f7f8 |
| latency | pad to 64-bit word: 12.868 ns (slow); 12.036 to 12.868 ns over 4 corners, of which the lane 1.219 to 1.283 ns, the CMOS demultiplexer 6.018 to 6.784 ns and the RTL 4.8 ns | at most 24 ns | schematic, tap summer extracted (RTL: model) | `.ci/run`, commit 938f7f8 |
| energy | lane with clock buffers plus the CMOS demultiplexer at typ: 27.42 pJ/bit | at most 60 pJ/bit | schematic, tap summer extracted | `.ci/run`, commit 938f7f8 |
| model_agreement | model eye height against the transistor lane at the same codes: 3.75% (typ); 0.32 to 3.75% over 4 corners | at most 20% | model and schematic, tap summer extracted | `.ci/run`, commit 938f7f8 |
| train_long, train_long_typ, train_short | reset to checker lock at 100 ppm on the model fitted at each corner, in the lane bench (train_long_typ: the bench model at typ): 334.21 us (long), 334.24 us (short) at every corner | at most 500 us | model | `.ci/run`, commit 938f7f8 |
| timing_margin (stretch) | statistical-eye margin at 1e-12 at the lane bench's trained codes, with the .noise figure and 1 ps rms jitter: 0.2578 UI (typ); 0.2578 to 0.4033 UI over 4 corners | at least 0.25 UI | model | `.ci/run`, commit 938f7f8 |
| logic_failures, logic_cases | cocotb cases of the logic around the model: 0 failed of 12 | 0 failed, at least 6 | model | `.ci/run`, commit 6c22ccc |
| logic_reset | output bits unknown after reset in Icarus: 0 | 0 | model | `.ci/run`, commit 6c22ccc |
| logic_timeout | the too-deep channel ends in a reported time-out: 1 | 1 | model | `.ci/run`, commit 6c22ccc |
| flow_setup_slow, flow_hold_slow | worst slack of the routed logic at the slow library with a 5% derate: setup 0.640 ns, hold 0.258 ns | at least 0 | routed logic | `.ci/run`, commit 6c22ccc |
| flow_setup_fast, flow_hold_fast | the same at the fast library: setup 1.275 ns, hold 0.098 ns | at least 0 | routed logic | `.ci/run`, commit 6c22ccc |
| flow_route, flow_derate | detailed-route violations 0; derate read back from the timing sessions 5% | 0; at least 5% | routed logic | `.ci/run`, commit 6c22ccc |
| delay_short | section group delay at 1 GHz, shortest code: 64.8 ps (slow); 41.3 to 64.8 ps over 4 corners | at most 70 ps | schematic | `.ci/run`, commit 6c22ccc |
| delay_long | section group delay at 1 GHz, longest code: 150.8 ps (fast); 150.8 to 176.3 ps over 4 corners | at least 140 ps | schematic | `.ci/run`, commit 6c22ccc |
| boost | two-tap boost at 5 GHz over DC, 140 ps code, tap 1 at full scale, slow: 12.17 dB | at least 8 dB | schematic, tap summer extracted | `.ci/run`, commit 6c22ccc |
| pi_codes | interpolator codes in one UI: 64 at every corner | at least 64 | schematic | `.ci/run`, commit 6c22ccc |
| pi_inl | interpolator INL: 2.22 ps (fast); 1.06 to 2.22 ps over 4 corners | within 5 ps | schematic | `.ci/run`, commit 6c22ccc |
| pi_inl_mismatch | interpolator INL, 5 mismatch samples: 2.70 ps (sample 5) | within 5 ps | schematic | `.ci/run`, commit 6c22ccc |
| slicer_offset | data-slicer offset on the bias block, into the first demux12, 10 mismatch samples: 2.38 mV (sample 3) | within 5 mV | schematic | `.ci/run`, commit 6c22ccc |
| demux_cmos | bit errors through the two CMOS 1:2 stages: 0 in 288 bits at every corner, from all four divider states | 0 | schematic | `.ci/run`, commit 6c22ccc |
| soa_hbt_vce | largest npn13G2 Vce at the lane's rest point, three tap-code states: 1.404 V (fast, -10 C); 1.159 to 1.404 V over 8 runs | at most 1.6 V | schematic, tap summer extracted | `.ci/run`, commit 6c22ccc |
| soa_hbt_vbc | largest intrinsic forward Vbc at the same points: 0.285 V (slow, 100 C); 0.267 to 0.285 V over 8 runs | at most 0.3 V | schematic, tap summer extracted | `.ci/run`, commit 6c22ccc |
| headroom_tail | smallest sg13_lv current-source margin: 15.1 mV (slow, 100 C) | at least 0 V | schematic, tap summer extracted | `.ci/run`, commit 6c22ccc |
| soa_lv | largest sg13_lv terminal pair: 1.307 V (fast, 100 C, a tap DAC with every tap at full scale) | at most 1.32 V | schematic, tap summer extracted | `.ci/run`, commit 6c22ccc |
| strobe_once, strobe_once_max | error-slicer strobes per 8 UI, window 10 to 50 ps late: exactly 1 at every corner | 1 | schematic | `.ci/run`, commit 6c22ccc |
| strobe_runts | gated-clock runts: 0 at every corner | 0 | schematic | `.ci/run`, commit 6c22ccc |
| strobe_phase | error-slicer sampling instant against the data slicer's: -4.35 (slow) to 2.27 ps over 4 corners | within 5 ps | schematic | `.ci/run`, commit 6c22ccc |
| pi_step_extra, pi_step_missing | 10 GHz edges gained or lost over every quadrant boundary: 0 at every corner | 0 | schematic | `.ci/run`, commit 6c22ccc |
| errslicer_threshold0 | error-slicer threshold at code 0: 0.41 LSB (cold); 0.28 to 0.41 LSB over 4 corners | at most 1 LSB | schematic | `.ci/run`, commit 6c22ccc |
| demux_setup, demux_hold | first demux12's edge in the slicer output's bit, in the lane: at least 46.17 ps of setup and 50.91 ps of hold over 4 corners | at least 10 ps each | schematic, tap summer extracted | `.ci/run`, commit 938f7f8 |
| boost_polarity | sign of the pad-to-TIA gain at 1 MHz, tap 0 at +31 and tap 1 at -31: +1 at every corner | +1 | schematic, tap summer extracted | `.ci/run`, commit 6c22ccc |
| errslicer_strobed | wrong error-slicer decisions strobed 1 UI in 8 at the code that the lane trained to at the corner (46, 34, 48, 52), previous decision opposite or the same, frames with and without a transition, 2 mV or more from the threshold: 0 at every corner (0 also at 1 mV) | 0 | schematic | `.ci/run`, commit 938f7f8 |
| errslicer_hysteresis | error-slicer hysteresis strobed at every clock: 0.79 LSB (slow); 0.41 to 0.79 LSB over 4 corners | at most 1 LSB | schematic | `.ci/run`, commit 6c22ccc |
| errslicer_offset (stretch, unmet) | error-slicer threshold at code 0, 4 mismatch samples: 9.75 mV (sample 3); 3.15 to 9.75 mV | at most 5 mV (printed) | schematic | `.ci/run`, commit 6c22ccc |
| pi_vbc_running, ckbuf_vbc_running | largest intrinsic forward Vbc over 64 codes with the clocks running: interpolator 0.217 V, clock buffers 0.214 V (cold) | at most 0.3 V | schematic | `.ci/run`, commit 6c22ccc |
| errslicer_lane_disagree (unmet) | the lane's slicer input replayed into eight error slicers, one per strobe phase, at the lane's trained code; decisions against the sign of the sample less the model's threshold in service, samples at least one LSB away: 0 disagree at typ, slow and fast, 1 at cold (146 strobes a corner, 62 to 70 judged on ones; the one at cold after a +183 mV step, 2.23 mV above the threshold); best figure after three attempts (`doc/notes/slicer.rst`, section 8.4) | 0 | schematic, tap summer extracted | `.ci/run`, commit 938f7f8 |

The lane takes its codes from the logic trained on the model at its own
corner (`doc/notes/lane.rst`). The eyes at the slicer input in
`doc/plots/eye_long_typ.png` and `doc/plots/eye_long_slow.png` were drawn by
`plot_eye()` of `benches/lane.py` from lane_long's records of the CI run at
commit 6c22ccc (schematic, tap summer extracted), with the pattern and eye
recomputed from each record as the bench does (113.1 and 98.1 mVppd, as the
run printed). The tap
summer's layout is in `doc/plots/tapsum_layout.png`, drawn by
`layout/tapsum.py`.

Open items, unmet rows and parts not yet built are listed in
`signoff/pending`, which CI prints. The run's CPU time is tallied in
`doc/notes/cpu.rst`.

## 3. Use

A fresh machine needs Debian's `make`, the Python packages of
`requirements.txt`, ngspice, Icarus Verilog, KLayout, Magic, Netgen, Yosys
with its built-in slang reader, OpenROAD and OpenROAD-flow-scripts under
`$FLOW_HOME` with the ihp-sg13g2 platform, the IHP SG13G2 kit under
`$PDK_ROOT` and the sign-off command `signoff`, which the project needs and
does not ship. All packages named by the specification are served, so none
was replaced.

The Makefile runs NumPy's OpenBLAS on one thread and, on a processor with
AVX2, with its Haswell kernels, which it picks on this machine anyway: the
fits' least squares then give the same bits on a processor that would pick
other kernels, and the logic trained on a fit gives the same codes. The
bench `model` at typ (`signoff sim`, 24 December) printed the same
figures and wrote the same parameters with these settings as in the CI run
at commit 938f7f8 without them.

| Command | What it does |
| --- | --- |
| `make lane` | the typical-corner lane on transistors, long fibre: the model fitted to block runs, the logic trained on it, the PRBS7 transient at the trained codes, the CMOS demultiplexer run, figures, and the eye at the slicer input in `doc/plots/eye_long_typ.png` (about 20 CPU minutes) |
| `make check` | the tests, then `signoff run` on each configuration in `signoff/` with its CPU tally, then the open items, then each configuration's check lines and last line again (`make verdicts`), so that a run's last lines say what failed; this is what `.ci/run` calls |

Other targets: `make model CORNER=slow` (the model's fit, training times on
both fibres and the margin estimate), `make lane CORNER=slow`,
`make lane-short`, `make lane-behav` (the lane on behavioural views at the
codes in `CODES`), `make layout` (the tap summer's GDS and picture in
`build/gds/`, which `make check` builds first), `make merged` (the tap
summer's extraction with parallel fingers merged, in `build/merged/`, which
`make check` also builds first), `make op CORNER=cold`
(operating-point SOA),
`make powerup CORNER=typ` (both supply orders), `make logic` (the logic's
cocotb bench around the model), `make fit CORNER=typ` (the model's parameters
from block runs) and `make plots` (the channel plot `doc/plots/channel.png`,
model of the bench channels). `python3 benches/flow.py --rundir runs/flow`
takes the logic through the OpenROAD flow and times it at both libraries
(about 7 minutes on two threads). `scripts/crossed.py` runs a block bench at
the crossed corners of doc/notes/crossed_corners.rst, outside CI.

## 4. Sign-off

The sign-off command `signoff` judges the project against the specification's
limits, which `signoff/viotap.limits.toml` holds as an unchanged copy. Only
`SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that
everything that failed is an open item of `signoff/pending`.

## 5. Power-up order

vdd must be up before vcc. With vcc ramped first and vdd held at 0 V, the
power-up bench finds up to 1.57 V across sg13_lv devices (slow corner),
against at most 1.26 V with vdd first (`make powerup`, doc/notes/op.rst).
