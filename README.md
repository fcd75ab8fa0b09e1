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
`.ci/run` named in the last column. Every figure is from transistor-level
simulation of the schematics with estimated wire loads (schematic); none is
from an extracted layout or from the model yet.

| Row | Figure | Limit | Kind | Run |
| --- | --- | --- | --- | --- |
| delay_short | section group delay at 1 GHz, shortest code, worst corner: 65.8 ps (slow); 40.5 to 65.8 ps over 4 corners | at most 70 ps | schematic | `.ci/run`, commit 04c5bde |
| delay_long | section group delay at 1 GHz, longest code, worst corner: 149.2 ps (fast); 149.2 to 176.9 ps over 4 corners | at least 140 ps | schematic | `.ci/run`, commit 04c5bde |
| pi_codes | interpolator codes in one UI: 64 at every corner | at least 64 | schematic | `.ci/run`, commit 04c5bde |
| pi_inl | interpolator INL: 2.29 ps (fast); 1.07 to 2.29 ps over 4 corners | within 5 ps | schematic | `.ci/run`, commit 04c5bde |
| pi_inl_mismatch | interpolator INL, 5 mismatch samples: 2.68 ps (sample 4) | within 5 ps | schematic | `.ci/run`, commit 04c5bde |
| slicer_offset | data-slicer offset, 10 mismatch samples: 1.59 mV (sample 10) | within 5 mV | schematic | `.ci/run`, commit 04c5bde |
| strobe_once, strobe_once_max | error-slicer strobes per 8 UI, window 10 to 50 ps late: exactly 1 at every corner | 1 | schematic | `.ci/run`, commit 04c5bde |
| strobe_runts | gated-clock runts: 0 at every corner | 0 | schematic | `.ci/run`, commit 04c5bde |
| strobe_phase | error-slicer sampling instant against the data slicer's: -0.59 to 2.49 ps over 4 corners | within 5 ps | schematic | `.ci/run`, commit 04c5bde |
| pi_step_extra, pi_step_missing | 10 GHz edges gained or lost over every quadrant boundary: 0 at every corner | 0 | schematic | `.ci/run`, commit 04c5bde |

The transistor lane has not run yet: ngspice finds no operating point for the
whole lane, nor at every corner for the three parts it is split into, so the
lane, the SOA rows and the energy row stay open (`doc/notes/lane.rst`). The
same lane on the behavioural views of `behav/` carries PRBS7 through the long
fibre with 0 errors in 160 bits checked, with codes fitted by the same script
(`make lane-behav`); those views are a development aid and give no datasheet
figure.

Open items, unmet rows and parts not yet built are listed in
`signoff/pending`, which CI prints.

## 3. Use

A fresh machine needs Debian's `make`, the Python packages of
`requirements.txt`, ngspice, the IHP SG13G2 kit under `$PDK_ROOT` and the
sign-off command `signoff`, which the project needs and does not ship. All
packages named by the specification are served, so none was replaced.

| Command | What it does |
| --- | --- |
| `make lane` | the typical-corner lane on transistors, long fibre: codes, PRBS7 transient, figures, and the eye at the slicer input in `doc/plots/eye_long_typ.png` (it stops at the lane's operating point for now, section 2) |
| `make check` | the tests, then `signoff run` on each configuration in `signoff/`, then the open items; this is what `.ci/run` calls |

Other targets: `make lane-behav` (the same lane on behavioural views),
`make op CORNER=cold` (operating-point SOA), `make lane CORNER=slow`,
`make plots` (the channel plot `doc/plots/channel.png`, model of the bench
channels).

## 4. Sign-off

The sign-off command `signoff` judges the project against the specification's
limits, which `signoff/viotap.limits.toml` holds as an unchanged copy. Only
`SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that
everything that failed is an open item of `signoff/pending`.

## 5. Power-up order

vdd must be up before vcc. A bare NMOS tail would otherwise see about 1.5 V
while its gate is at 0 V.
