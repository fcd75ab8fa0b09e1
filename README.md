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
levels are in `doc/interfaces.rst`. The hierarchy above the blocks (tap
summer, CML tree, lane) is in `benches/lib/`, and behavioural views with the
same ports are in `behav/` (never listed for sign-off).

## 2. Results

The rows below come from `signoff run signoff/viotap.toml` in the run of
`.ci/run` named in the last column. Every analog figure is from
transistor-level simulation of the schematics with estimated wire loads
(schematic); none is from an extracted layout yet, so the rows that the
specification asks for with the tap summer extracted are met on the
schematic only and stay open under `layout-tapsum`. The logic rows come from
the RTL in Icarus, trained on the model with its nominal parameters (model).

That run ended SIGNOFF OPEN with 26 of 41 rows met. The table below gives
every row that it measured; the unmet ones are marked. The rows for the short
fibre, latency, model agreement, boost, training and the logic's flow have no
bench yet.

| Row | Figure | Limit | Kind | Run |
| --- | --- | --- | --- | --- |
| prbs_long_typ, prbs_long_typ_bits | PRBS7 through the long fibre on transistors at typ: 0 errors in 168 bits checked | 0 errors, at least 127 bits | schematic | `.ci/run`, commit c5f89ef |
| prbs_long, prbs_long_bits | the same at typ, slow, fast and cold: 0 errors in 168 bits at every corner (tap summer not yet extracted) | 0 errors, at least 127 bits | schematic | `.ci/run`, commit c5f89ef |
| eye_height, eye_width | eye at the data-slicer input, long fibre, slow: 95.5 mVppd, 0.891 UI (tap summer not yet extracted) | at least 60 mVppd, 0.40 UI | schematic | `.ci/run`, commit c5f89ef |
| energy | lane power with clock buffers at typ: 25.81 pJ/bit; the CMOS demultiplexer's 0.85 pJ/bit is not yet added | at most 60 pJ/bit | schematic | `.ci/run`, commit c5f89ef |
| delay_short | section group delay at 1 GHz, shortest code: 65.8 ps (slow); 40.5 to 65.8 ps over 4 corners | at most 70 ps | schematic | `.ci/run`, commit c5f89ef |
| delay_long | section group delay at 1 GHz, longest code: 149.2 ps (fast); 149.2 to 176.9 ps over 4 corners | at least 140 ps | schematic | `.ci/run`, commit c5f89ef |
| pi_codes | interpolator codes in one UI: 64 at every corner | at least 64 | schematic | `.ci/run`, commit c5f89ef |
| pi_inl | interpolator INL: 2.29 ps (fast); 1.07 to 2.29 ps over 4 corners | within 5 ps | schematic | `.ci/run`, commit c5f89ef |
| pi_inl_mismatch | interpolator INL, 5 mismatch samples: 2.68 ps (sample 4) | within 5 ps | schematic | `.ci/run`, commit c5f89ef |
| slicer_offset | data-slicer offset, 10 mismatch samples: 1.59 mV (sample 10) | within 5 mV | schematic | `.ci/run`, commit c5f89ef |
| demux_cmos | bit errors through the two CMOS 1:2 stages: 0 at every corner, from all four divider states | 0 | schematic | `.ci/run`, commit c5f89ef |
| soa_hbt_vce | largest npn13G2 Vce at the lane's rest point: 1.492 V (fast, 100 C); 1.331 to 1.492 V over 8 runs | at most 1.6 V | schematic | `.ci/run`, commit c5f89ef |
| headroom_tail | smallest sg13_lv current-source margin: 15.6 mV (slow, 100 C) | at least 0 V | schematic | `.ci/run`, commit c5f89ef |
| soa_hbt_vbc (unmet) | largest forward Vbc: 0.496 V (slow, 100 C) in the interpolator; 0.466 to 0.496 V over 8 runs | at most 0.3 V | schematic | `.ci/run`, commit c5f89ef |
| soa_lv (unmet) | largest sg13_lv terminal pair: 1.3346 V (fast, 100 C) in a tap DAC; at most 1.263 V elsewhere | at most 1.32 V | schematic | `.ci/run`, commit c5f89ef |
| logic_failures, logic_cases | cocotb cases of the logic around the model: 0 failed of 9 | 0 failed, at least 6 | model | `.ci/run`, commit c5f89ef |
| logic_reset | output bits unknown after reset in Icarus: 0 | 0 | model | `.ci/run`, commit c5f89ef |
| logic_timeout | the too-deep channel ends in a reported time-out: 1 | 1 | model | `.ci/run`, commit c5f89ef |
| strobe_once, strobe_once_max | error-slicer strobes per 8 UI, window 10 to 50 ps late: exactly 1 at every corner | 1 | schematic | `.ci/run`, commit c5f89ef |
| strobe_runts | gated-clock runts: 0 at every corner | 0 | schematic | `.ci/run`, commit c5f89ef |
| strobe_phase | error-slicer sampling instant against the data slicer's: -0.59 to 2.49 ps over 4 corners | within 5 ps | schematic | `.ci/run`, commit c5f89ef |
| pi_step_extra, pi_step_missing | 10 GHz edges gained or lost over every quadrant boundary: 0 at every corner | 0 | schematic | `.ci/run`, commit c5f89ef |

The lane runs from ngspice's transient operating point (`doc/notes/lane.rst`)
with codes from its own least-squares fit at each corner; the codes from the
logic trained on the model are not used yet. The eyes at the slicer input are
in `doc/plots/eye_long_typ.png` and `doc/plots/eye_long_slow.png` (schematic,
from the `signoff sim` runs at commit c460974 that the lane note lists).

Open items, unmet rows and parts not yet built are listed in
`signoff/pending`, which CI prints.

## 3. Use

A fresh machine needs Debian's `make`, the Python packages of
`requirements.txt`, ngspice, Icarus Verilog, the IHP SG13G2 kit under
`$PDK_ROOT` and the sign-off command `signoff`, which the project needs and
does not ship. All
packages named by the specification are served, so none was replaced.

| Command | What it does |
| --- | --- |
| `make lane` | the typical-corner lane on transistors, long fibre: the model fitted to block runs, the logic trained on it, the PRBS7 transient at the trained codes, the CMOS demultiplexer run, figures, and the eye at the slicer input in `doc/plots/eye_long_typ.png` (about 20 CPU minutes) |
| `make check` | the tests, then `signoff run` on each configuration in `signoff/` with its CPU tally, then the open items; this is what `.ci/run` calls |

Other targets: `make model CORNER=slow` (the model's fit, training times on
both fibres and the margin estimate), `make lane CORNER=slow`,
`make lane-short`, `make lane-behav` (the lane on behavioural views at the
codes in `CODES`), `make op CORNER=cold` (operating-point SOA),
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
