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
RESULT_ROWS

The transistor lane has not run yet: ngspice finds no operating point for the
slicers' part of the lane (the error slicer with the bias block), so the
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
| `make lane` | the typical-corner lane on transistors, long fibre: codes, PRBS7 transient, figures, and the eye at the slicer input in `doc/plots/eye_long_typ.png` |
| `make check` | the tests, then `signoff run` on each configuration in `signoff/`, then the open items; this is what `.ci/run` calls |

Other targets: `make lane-behav` (the same lane on behavioural views),
`make op CORNER=cold` (operating-point SOA), `make lane CORNER=slow`.

## 4. Sign-off

The sign-off command `signoff` judges the project against the specification's
limits, which `signoff/viotap.limits.toml` holds as an unchanged copy. Only
`SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that
everything that failed is an open item of `signoff/pending`.

## 5. Power-up order

vdd must be up before vcc. A bare NMOS tail would otherwise see about 1.5 V
while its gate is at 0 V.
