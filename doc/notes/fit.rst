.. =============================================================================
.. fit.rst: model parameters from block runs
.. =============================================================================

1. Design
=========

The package ``viotap/fit/`` fills the model's ``Parameters`` at one corner
from six ngspice runs of the project's cells, made through
``scripts/ngrun.py``. Under a sign-off command bench the runs take
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, otherwise the corner header of
the limits file and the cells of ``cells/``. Every run writes into its own
folder of the run folder, and nothing is kept from one fit to the next.

::

   python3 -m viotap.fit --corner typ --out DIR \
       [--compare delay,t0,t1,t2,t3,t4,threshold,pi --lane-eye-mv H]

The command writes ``DIR/parameters.json`` (``Parameters.to_json``) and
``DIR/figures.json`` (every figure below, the per-code details and the CPU
time of each run), and prints ``name = value`` lines. With ``--compare`` it
also measures the model's eye at the given codes and, with the lane's eye
height, prints ``model_error_pct``. Any run that fails, stops short or leaves
an output that cannot be read raises, and the command exits with 1.

The package holds one file for each kind of run, as listed in the table
below. Callers import the package, which re-exports the names they use.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``common.py``
     - ``FitError``, the ngspice run through the lane bench, the output reader
       and the deck pieces shared by the runs
   * - ``equaliser.py``
     - the ``ac`` deck, the tap solve, the termination, pole and section fits,
       and the pulse tables and model eye built from the transfers
   * - ``slicer.py``
     - the ``slicer`` deck, its decisions, sampling instants and thresholds
   * - ``ladder.py``
     - the ``ladder`` deck and the error slicer's threshold in service
   * - ``interpolator.py``
     - the ``pi`` deck and the phase at every code
   * - ``noise.py``
     - the ``noise`` deck and the rms of its density
   * - ``corner.py``
     - every run at one corner, the ``Parameters``, the printed figures and
       the command line

The runs go side by side where the machine has an idle core
(``viotap/sidebyside.py``), each ngspice on one thread in its own folder
(``fit_blocks`` in ``corner.py``): the ``pi`` run first, then the ``slicer``
run followed by the ``ladder`` run that the slicer's thresholds plan, the
``ac`` runs and the ``noise`` and ``slicer_noise`` runs. On a machine whose cores are all busy
they run one after another. The fit's CPU time is counted once, over all of
them, as ``blocks`` in the bench's details. Each run's decks and results are those it had when the
runs went one after another: the bench ``model`` at typ gave every printed
figure equal to the last digit against the CI run at commit c7e01ab (section
7.8).

The runs are listed below with the CPU time each took at typ in the bench
``model`` (``signoff sim signoff/viotap.toml model --corner typ`` at commit
824d7d3, tap summer extracted).

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Fits
     - CPU at typ
   * - ``ac``
     - bias, equaliser, slicer, error slicer and thrdac, bench source
       without fibre; 8 .ac analyses, isothermal
     - termination, inbuf, section G, tau and pole per code, tap gains, TIA
       poles
     - 34 s
   * - ``slicer``
     - slicer, error slicer and thrdac on one input, 10 GHz clock, 45 ns
       transient
     - data-slicer offset, error offset and LSB, sampling instants, error
       skew, the error preamp's linear range
     - 85 s
   * - ``ladder``
     - error slicer and thrdac at code 46 on one input, strobed one UI in
       eight, five ladders and the strobed bench's frames, 112.5 ns
       transient, after the ``slicer`` run
     - ``error_shift``, ``error_history`` and ``error_step``
     - 75 s (section 2.8)
   * - ``pi``
     - pi, both ckbufs, the slicers' clock inputs and the first div2, 26.6 ns
       stepped transient at 4 ps steps
     - ``pi_phase`` and the clock-path delay at code 0
     - 165 s
   * - ``noise``
     - as ``ac``, at the codes the nominal model picks on the long fibre, and
       again at the trained codes for the margin in the bench ``model``
     - ``noise_rms``
     - 7 s
   * - ``slicer_noise``
     - bias, slicer, error slicer and thrdac at code 48 from an ideal
       source, clocks held low; a DC balance sweep, then two .noise
       analyses, isothermal
     - ``slicer_noise_rms`` and ``error_noise_rms``, each slicer's own
       input-referred noise
     - 5 s (doc/notes/model.rst, section 1.4, outside signoff)

The fit took 533 CPU s (8.9 min) at typ on one thread with the whole lane's
clock run and 2 ps interpolator steps. Without the clock run (section 2.4)
it took 424 CPU s in the bench ``model`` at typ, and the 4 ps steps take
about 55 s more off it: 4 ps steps moved no code's phase by more than 0.1 ps
against 2 ps steps at typ. With the settings of section 7 the fit took
291 CPU s at typ and 346 s at cold in the bench ``model`` at commit 824d7d3,
against 445 s at typ at commit d4ce07c in the same session (section 7.4).

2. Runs
=======

2.1 Equaliser transfer
----------------------

The equaliser runs with the bias block as in the lane, and its TIA drives the
real ``slicer`` and ``errslicer`` inputs (with ``thrdac`` at code 0). Their
clocks rest at the high phase and the error strobe is off, both behind 50 ohm.
The source EMF drives the pad through ``tx_out`` alone, since the model
applies the fibre and the trace itself. Each of the eight delay codes runs
with every tap at +31 or -31 and saves the pad, the five tap inputs and the
output. The signs are columns 0 to 4 of the Sylvester Hadamard matrix of
order 8, so tap 0 is at +31 in every run. A tap's transfer from its input to
the output does not change with the delay code, so at each line the five
transfers are solved from the eight runs by least squares. The fit fails when
a line's solve has a condition number above 100 (columns scaled to one) or
misses the outputs by more than 1%, which a tap whose -31 transfer is not the
negative of its +31 transfer would do. The benches sweep 256 lines of
78.125 MHz, up to the 20 GHz that the fits read, and ``python3 -m
viotap.fit`` sweeps 640 lines to 50 GHz for ``measured_table()``.

Each block is fitted to its own measured ratio: the pad over the EMF
(termination and pad capacitance), tap 0's input over the pad (inbuf gain and
three poles), tap k's input over tap 0's for k = 1 to 4 (one section per
code, raised to the k-th power, fitted to all four paths at once), and each
tap's output over its input (the signed gain at +31 and four TIA poles shared
by the five taps). Every fit minimises the complex error up to 20 GHz
weighted by the spectrum of one NRZ symbol with 25 ps edges, which by
Parseval is a least-squares fit of the pulse response. Gains are held at the
lowest line, so that long runs of one bit keep their level. Tap gains are
taken as linear in the code through the +31 gain. A tap whose transfer is
inverted keeps its sign, so a swapped tap reaches the model.

2.2 Slicers
-----------

One transient drives both slicers and the error preamp from one source. An
alternating pattern of 100.8 ps bits (200 mVppd) first slides its edges past
the 10 GHz clock by 0.8 ps a clock. The sampling instant is the delay after
the clock pins' rising crossing at which the sign of the input predicts the
decisions, taken as the middle of the span where the mispredictions stay
within 3 of their fewest. Ramps then follow: up, down and up through
+-6 mV at threshold code 0 for the data slicer (the mean of the last two
crossings cancels latency and hysteresis), and up and down through
code x (0.8 to 3.5 mV) +- 20 mV at codes 0, 16 and 32 for the error slicer.
Each threshold is the input midway between the two decisions around the
change. The LSB is the slope of a line through the error preamp's zero
crossings at the three codes, each the mean of the up and down ramp after a
one-UI average of the preamp output. ``error_offset`` is the error slicer's
decision threshold at code 0.

The same ramps give the error preamp's linear range, the model's
``error_linear``. After a one-UI average of input and output, one curve
A tanh((vin - vth) / linear) is fitted by least squares to all six code
ramps at once, with one swing A, one range and a vth for each ramp. The fit
fails when its rms error exceeds 5% of A, when the range lies at a bound
(1 mV or 0.5 V) or when the ramps reach less than half the range from their
thresholds, where the curvature that sets the range is not seen. The code
0 ramps reach only 20 mV from the threshold, and codes 16 and 32 reach 35
to 75 mV. At typ the fit gives 84.3 mV with A = 203 mV (about 2.4 V/V near
the threshold), and single ramps of codes 16 and 32 give 84 to 90 mV (the
typ slicer run of doc/notes/slicer.rst, section 8.2).

2.3 Interpolator
----------------

One transient steps the interpolator from code 0 to 63 and back to 0, one
unit a step, 400 ps a code. The bench I and Q clocks swing up from zero over
the first 100 ps, so that the operating point has every pair balanced. The
two slicer-clock edges in the last 200 ps of each code are averaged on the
circle against the bench I clock, and the phases are unwrapped along the
steps. The run fails unless the phase turns one UI over the 64 codes and rises
at every code but the return to 0.

2.4 Clock path
--------------

The interpolator run drives the slicer clock pins through the same chain as
the lane (bench I and Q clocks behind 50 ohm, pi, ckbuf, the slicers' and the
first divider's clock inputs), so its phase at code 0 is the lane's
clock-path delay, modulo a UI. The model's ``clock_delay`` is that delay plus
the slicer's sampling instant after its clock pins (section 2.2), so it runs
from the bench clock's 50% point at the source to the instant at which the
slicer input is sampled. Whole UIs of the delay only renumber the decisions,
which neither the logic nor the eye sees.

The whole lane's own clock run was dropped: it read the phase 1 to 2 ns after
the clocks started, before the interpolator pairs' self-heating settled, and
gave 24.0 ps against the interpolator run's 22.2 ps at typ. The lane bench
now checks the fitted delay against the lane itself: it fails when the
model's sampling instant at the trained codes lies more than 0.1 UI from the
centre of the lane's measured eye.

2.5 Noise
---------

The ``noise`` run integrates the output noise density at the slicer input
from 1 MHz to 100 GHz (20 points a decade) at the delay code and taps that
``eye.best_fit`` picks on the corner's nominal parameters for the long fibre.
The fitted model is not used for this, because a fit of a faulty block (the
tap-sign fault swaps tap 0) opens no eye at any code and must still reach
training, where its rows fail. The bench
source's 50 ohm is the only source noise, and the fibre models, which hold
controlled sources, are left out. The figure is the model's ``noise_rms``,
which the slice adds to every decision (doc/notes/model.rst). The bench
``model`` runs the deck a second time at the trained codes for
``eye.timing_margin``.

The ``slicer_noise`` run, after the ``noise`` run, gives each slicer's own
noise, referred to its input: the data slicer's ``slicer_noise_rms`` and
the error slicer's ``error_noise_rms``, with the error slicer balanced at
threshold code 48 and both master latches tracking. The model adds one draw
of ``noise_rms`` to the input that both slicers share and each slicer's own
draw besides (doc/notes/model.rst, section 1.4, which gives the deck, the
band and the figures at every corner).

2.6 Error threshold in service
------------------------------

The ``slicer`` run strobes the error slicer at every clock on slow ramps, so
its threshold is the one at rest. In the lane the error slicer strobes one
UI in eight and its input lies below the threshold most of the time, which
leaves one side of its preamp and master latch hotter through npn13G2
self-heating and moves the threshold in service (doc/notes/slicer.rst,
section 8). About half the lane's strobes also follow a UI at the negative
cursor, and the preamp still carries part of that step when it decides. The
``ladder`` run measures both after the ``slicer`` run, on the error slicer
and ``thrdac`` at code 46, between the codes that the corners train to. The
clock and window run at the levels of the ``slicer`` run, and each UI's
level is centred on the error slicer's sampling instant from that run, with
the source's edges between levels.

The input is built of 8-UI frames whose last UI is strobed. A ladder repeats
one frame shape and steps its strobed UI through levels about the rest
threshold in 0.25 mV steps, from both ends of its span in to the centre, so
that the strobes nearest the crossing come last. The five ladders are listed
in the table below, in the order in which they run. Cursor is the negative
cursor (two rest thresholds below the threshold), near is 8 mV above the
threshold, rest is the threshold itself and above is one threshold above it
(the pull high of the strobed bench). h and d are those of the typ run of
doc/notes/slicer.rst, section 8.2.

.. list-table::
   :header-rows: 1

   * - Ladder
     - Seven lead UIs
     - h
     - d
     - Strobed levels less rest
   * - 0
     - 6 cursor, rest
     - -0.71
     - +5 mV
     - 3.25 to 7.0 mV
   * - 1
     - 4 cursor, 3 near
     - -0.43
     - -4 mV
     - 2.25 to 6.0 mV
   * - 2
     - 3 cursor, 3 near, cursor
     - -0.44
     - +166 mV
     - -2.75 to 4.0 mV
   * - 3
     - 3 cursor, 4 above
     - +0.04
     - -80 mV
     - 0.5 to 4.25 mV
   * - 4
     - 6 near, rest
     - +0.07
     - 0 mV
     - -1.75 to 1.25 mV

The spans reach at least 0.75 mV beyond the crossings of all four corners
(doc/notes/slicer.rst, section 8.2). The run starts at the level whose
split holds h where the first ladder holds it, and before each later
ladder 1 to 10 UIs at the
cursor or one threshold above take h to where that ladder's frames hold it,
so that h moves by less than 0.01 along any ladder. Without them a ladder
that followed one at another h saw h drift by up to 0.2 along it, which at
a weight near -7 mV moves the threshold by several steps of the ladder. The
frames of the strobed bench (``benches/errstrobe_stim.py``: one set-up
frame, then for each of the opposite, same and level cases and each of
+-1, 2, 3 and 5 mV a set-up frame strobed 40 mV clear and a test frame) run
about the same rest threshold between ladders 2 and 3, where h moves
furthest from one ladder to the next, and are held back from the solve.
The run holds 138 frames in 112.5 ns.

2.7 Solve of the threshold in service
-------------------------------------

The history h of every UI is ``model.history`` of ``model.split`` of the
run's own input less the rest threshold, with the ``slicer`` run's linear
range (section 2.2) and the split at the operating point as its start, and
the step d of a strobe is its level less the level one UI before it. Each
ladder gives its crossing, the level midway across the widest gap that
leaves the fewest of its strobes on the wrong side, at its mean h and d. A
least-squares plane shift + w_h h + w_d d through the five crossings gives
the model's ``error_shift``, ``error_history`` and ``error_step``, and the
rms of the crossings off the plane is the residual (``ladder_residual_mv``).
Before each crossing is taken, each strobe's level is moved to its ladder's
mean h and d along the plane of the round before, in six rounds from a flat
plane.

Each held-back decision is then compared with the sign of its level less the
fitted threshold in service at its own h and d. A decision that disagrees by
more than half an LSB is a miss (``held_back_misses``), and any miss fails
the fit. ``held_back_worst_lsb`` is the largest distance, in LSB, of a
held-back decision that disagrees at all. The fit also fails when a
ladder's decisions do not change inside its span, when more than one ladder
strobe falls on the wrong side of its ladder's crossing, when a decision has
not settled 4 UI after its strobe, or when the ladders' mean h and d do not
spread enough to set the three terms (condition number of the scaled design
above 100).

An ideal latch on a known plane (tests/test_ladder.py) is returned within
0.25 mV in shift and history weight and within 0.25 mV of the step's share
at a 160 mV step, for history weights from 0 to -7 mV. Because each crossing
is known to half a step, the history weight rests on the 0.78 spread of h
between ladders 0 and 4. Over 300 planes with random crossings against the
level grid (a scratch script around ``ladder_plan`` and ``solve``, not
committed), its error reached 0.34 mV (95% within 0.23 mV), and the shift's
0.12 mV. In the same trials, steps of 0.125 mV on ladders 0 and 4 brought
the history weight to 0.20 mV at 26 frames more. They were not taken,
because between the h of those ladders the plane's threshold is off by
about a crossing's own error, whatever the error of the weight.

2.8 Cost of the ladder run
--------------------------

The ladder deck with 4 ps steps took 75.2 CPU s at typ, against 26.0 s for
the three-ladder deck of commit 7b5e629 (43 frames in 35.0 ns) on the same
slicer fit, on the same machine in the same session with 3 to 5 other runs
on it. The deck's time follows its length, 112.5 ns against 35.0 ns. The
held-back frames take 49 of the 138 frames, and ladder 2 takes 28, because
its crossing lies 4.9 mV apart between the fast and cold corners. The run
took 71.4 CPU s at slow and 82.8 s at cold. At fast the first attempt
stopped at 2.5 ns on "Timestep too small" in a thrdac transistor
(``xthr.xqcn``, the npn13G2 card's collapse that ``simulate()`` retries),
and the retry at a 3 ps largest step brought the run to 106.5 CPU s. The
fit runs the deck 6 to 7 times in a CI run, so it costs about 5 CPU minutes
more there than the three ladders did. The figures of every corner are given
in doc/notes/slicer.rst, section 8.2.

3. Fitted blocks and measured tables
====================================

The model's blocks are fitted, not replaced by pulse tables of the measured
transfers. ``Parameters`` is the model's one interface, and its JSON is how a
fit reaches the logic testbench, while tables need the transfers beside it.
The fitted form is also close enough. ``measured_table()`` builds a
``PulseTable`` straight from the transfers, and the table below compares the
model's eye (measured as the lane measures its own) on both, at the taps that
``eye.fit_taps`` finds on the measured table.

.. list-table::
   :header-rows: 1

   * - Delay code
     - Long fibre, fitted / measured (mVppd)
     - Short fibre, fitted / measured (mVppd)
   * - 0
     - 61.6 / 56.3 (+9.4%)
     - 171.8 / 182.2 (-5.7%)
   * - 1
     - 93.2 / 94.0 (-0.9%)
     - 229.1 / 232.2 (-1.3%)
   * - 2
     - 117.2 / 114.6 (+2.3%)
     - 225.6 / 228.7 (-1.3%)
   * - 3
     - 101.3 / 102.1 (-0.7%)
     - 205.6 / 207.8 (-1.1%)
   * - 4
     - 100.0 / 101.3 (-1.3%)
     - 210.7 / 213.1 (-1.1%)
   * - 5
     - 110.5 / 111.7 (-1.1%)
     - 210.9 / 213.3 (-1.1%)
   * - 6
     - 121.7 / 122.4 (-0.6%)
     - 209.1 / 212.0 (-1.4%)
   * - 7
     - 128.1 / 128.6 (-0.3%)
     - 209.4 / 212.8 (-1.6%)

Codes 1 to 7 agree within 2.3%. Code 0 does not, because its measured
section peaks to 1.09 times its DC gain near 9 GHz, which a first-order
all-pass with a pole cannot follow (section 5). Code 0 has the smallest eye
on the long fibre and is not the best code on either fibre, so the fitted
form is kept.

4. Results at typ
=================

The figures below come from ``python3 -m viotap.fit --corner typ --out
/work/runs/h_fit/typ --compare 7,31,-30,20,-11,4,22,15 --lane-eye-mv 123.16``.
They are schematic figures of the cells, isothermal for the .ac and noise
runs.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Fitted
     - Nominal
   * - ``termination_ohm``, ``pad_capacitance``
     - 51.08 ohm, 204.5 fF
     - 50 ohm, 200 fF
   * - ``inbuf_gain``, ``inbuf_poles``
     - 1.105, three poles at 103.3 GHz
     - 1.125, 44.5 GHz
   * - ``section_gain``
     - 1.060 every code
     - 1.041
   * - ``section_tau``
     - 22.7, 34.4, 47.2, 60.1, 74.4, 87.8, 101.7, 115.3 ps
     - 18.6 to 113.8 ps
   * - ``section_pole``
     - 20.75, 14.72, 12.70, 11.97, 11.76, 11.64, 11.60, 11.58 GHz
     - 10.97 GHz
   * - section group delay at 1 GHz
     - 52.1, 76.6, 99.3, 118.5, 135.6, 148.2, 158.1, 164.9 ps
     - 51, 76, 99, 119, 136, 149, 159, 165 ps
   * - ``tap_gain`` at +31
     - 1.384 (tap 0), 0.907 to 0.908 (taps 1 to 4, ratio 0.655)
     - 1.453, ratio 0.638
   * - ``tia_poles``
     - 9.49 GHz and three at 44.4 GHz
     - 9.38 GHz
   * - ``data_offset``
     - 0.006 mV (hysteresis 1.28 mV)
     - 0.19 mV
   * - ``error_offset``
     - -1.98 mV (hysteresis 10.9 mV)
     - 0
   * - ``threshold_lsb``
     - 1.810 mV a code (line error 0.018 mV)
     - 4 mV
   * - ``error_skew``
     - -1.6 ps
     - 2.3 ps
   * - ``pi_phase``
     - INL 1.64 ps, 24.91 ps at code 16, steps 0.91 to 2.44 ps
     - ideal
   * - ``clock_delay``
     - 22.46 ps (24.01 ps to the slicer clock pins, sampling 1.55 ps before
       their crossing)
     - 65 ps
   * - ``tap_saturation``
     - 405 mV, not fitted (section 5)
     - 405 mV

The error thresholds at codes 0, 16 and 32 are -1.93, 27.01 and 55.99 mV
from the preamp and -1.98, 27.33 and 55.90 mV from the decisions. The noise
run at code 7 and taps (31, -30, 20, -11, 4) gives 4.41 mV rms at the slicer
input, 3.88 mV of it below 10 GHz, with a density of about 35 nV/sqrt(Hz) up
to 1 GHz that peaks at 45 nV/sqrt(Hz) near 3 GHz. With it and 1 ps rms
jitter, ``eye.timing_margin`` at those codes gives a 0.544 UI statistical eye
and a 0.411 UI margin (an estimate).

The interpolator bench places the slicer clock 22.24 ps after the bench clock
at code 0 and moves it 24.91 ps by code 16, while the lane's clock run gives
24.01 ps and 23.72 ps. The lane reads its phases within 3.6 ns of the clocks'
start, when the interpolator pairs' self-heating has not settled, and its
references come from the bias block.

4.1 Agreement with the lane
---------------------------

The transistor lane at typ (lane_long, long fibre, delay code 7, taps (31,
-30, 20, -11, 4), threshold 22, interpolator code 15) checked 168 bits with 0
errors and measured a 123.16 mVppd, 0.875 UI eye at the slicer input. The
models at the same codes give the following.

.. list-table::
   :header-rows: 1

   * - Figure
     - Fitted model
     - Nominal model
     - Lane
   * - eye height, best phase
     - 127.49 mVppd (+3.5%)
     - 133.08 mVppd (+8.1%)
     - 123.16 mVppd
   * - eye width
     - 0.859 UI
     - 0.875 UI
     - 0.875 UI
   * - eye at the sampling instant of code 15
     - 125.0 mVppd
     - -8.6 mVppd (closed)
     - not measured
   * - sampling instant of code 15 from the eye's best phase
     - -0.039 UI
     - +0.478 UI
     - -0.054 UI at the clock pins, about -0.069 UI at the sampling instant

The fitted model agrees with the lane's eye height to 3.5%, inside the 20% of
the specification. Its sampling instant at the lane's code falls about
0.03 UI from where the lane samples. The nominal model's 65 ps clock delay puts
code 15 almost half a UI from the eye, which is the failure that the design
review's DR10 describes. The fitted model's own tap fit on the long fibre
picks the lane's code and taps, delay code 7 and (31, -30, 20, -11, 4), with a
118.2 mVppd peak-distortion eye.

5. Known differences
====================

The measured section is an all-pass with 12 to 15 ps of group delay left at
15 to 25 GHz (codes 3 to 7) and a mild roll-off (0.71 of its DC gain at
20 GHz at code 7). The model's one pole must carry both, so its rms error grows from
3.6 to 8.2% over the four paths at codes 3 to 7, and to 30% at code 0, whose
measured section peaks. The fourth section, which drives only tap 4, has 3%
more gain than the other three, and the model gives every section one gain.

Tap compression is not in these runs, so ``tap_saturation`` keeps the tap
summer bench's figure of the corner. The tap DAC's linearity is not measured,
and the gains at codes other than +31 are linear in the code.

The error slicer strobed at every UI shows 10.9 mV of hysteresis, against
1.3 mV for the data slicer. Its master latch then tracks only in the 50 ps
low half of each clock, so it keeps the last decision. The mean of an up and
a down crossing is used throughout, and the model has no hysteresis. In the
lane the error slicer strobes one UI in eight, and its latch tracks for
750 ps before each strobe.

The measured threshold LSB is 1.81 mV a code, against the 4 mV of the
thrdac design value and of the lane bench's threshold code. The error slicer's
range is therefore 112 mV at code 63, and the lane's threshold code 22 sets
about 38 mV, not the 88 mV its bench intended.

The slicer clock's alternate edges are split by up to 2.6 ps at codes 36 to
48 in the interpolator run, most likely by the divider's kickback through the
second clock buffer. The two edges read at each code are one of each, so
their mean is kept. Its sampling instants are resolved to about 1 ps, and
``error_skew`` is -1.6 ps here against 2.3 ps from the strobe bench, which
takes the gated-clock phase at the master pairs less each preamp's delay.

6. Design failures
==================

The failures met while building the fit are listed with their cause and fix.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - interpolator run stops at its operating point with "The temperature
       limiting function received NaN", every bias node NaN
     - the bias block with self-heating beside the interpolator, the clock
       buffers and a divider has no operating point by plain iteration
     - the slicer and interpolator runs take their 50 uA references and
       vcasc from bench elements, as the block benches do; the .ac and noise
       runs keep the bias block
   * - error preamp threshold 36.1 mV on the down ramp and 17.5 mV on the up
       ramp at code 16
     - about 10 mV of clock kickback on the preamp output, so the first zero
       crossing lands on a ripple peak
     - the preamp output is averaged over one UI before its crossing is taken
   * - error slicer never changes on the +-6 mV ramps at code 0
     - 10.9 mV of hysteresis around a -2 mV threshold
     - every error code has its own up and down ramp with 20 mV of margin
   * - first fit of the error threshold gave no crossing between 30 and
       100 mV at code 16 (a DC sweep)
     - the threshold LSB is 1.8 mV, not the 4 mV assumed for the window
     - code ramps span 0.8 to 3.5 mV a code, 20 mV beyond either end
   * - interpolator run refused for a 2.61 ps spread of the edges at one code
     - alternate slicer-clock edges split by the divider's kickback, not
       unsettled edges (the two edges read agree within 0.4 ps at every code
       outside 36 to 48)
     - the limit is 5 ps, and the two edges read are one of each
   * - sampling instant moved 1 to 2 ps between runs of the same circuit
     - a PRBS slides its edges past the clock with gaps of up to 7 UI, and a
       single slow decision left two separate spans of fewest misses
     - an alternating pattern (one edge every 0.8 ps of slide), and the
       middle of the span within 3 misses of the fewest
   * - section gain of code 0 fitted at 1.10 against 1.06 at DC
     - a free gain lets the fit trade the DC level for the peaking of code 0
     - the section gain is held at the geometric mean of the k-th roots of
       the four paths at the lowest line
   * - ``python3 -m viotap.fit`` found no package
     - started outside the repository
     - run from the repository root, as the sign-off command benches do
   * - the tap-sign fault's model run stopped with "tap 0 gives no positive
       cursor at this code", so the fault's row gave no value and the fault
       counted as not caught (CI at eb6ab2e)
     - the noise run took its codes from the fitted model, which opens no
       eye with tap 0 swapped
     - the noise run takes the codes of the corner's nominal parameters
   * - a scratch ladder run with 60 and 100 ps edges between levels stopped
       with "the ladder's clock edges are not where the plan puts them", and
       an earlier 100 ps run read its strobes 33 ps late without a check
     - the plan put the clock's first crossing at half the data edge, so a
       slower data edge moved the expected clock
     - the clock's first crossing is taken from the clock source's own edge
   * - the ladder solve returned history weights up to 0.9 mV off a known
       plane in synthetic runs with no strobe off the plane
     - each ladder took the h of the ladder before it over several ns, so h
       drifted by up to 0.2 along a ladder and the strobes' levels, moved to
       the ladder's mean h, no longer lay a step apart
     - a few UIs at the cursor or one threshold above take h to each
       ladder's own level before it starts (section 2.6)
   * - the ladder run at cold stopped with "every strobe of a ladder decided
       1" in its first scratch plan
     - the spans were centred on the typ crossings, and at cold ladders 0
       and 2 crossed 1.8 and 3.3 mV lower
     - spans that reach 0.75 mV beyond the crossings of all four corners

6.1 Test expectations
---------------------

The flat-step noise test first expected the trapezoid's last half-interval
with the wrong sign. The synthetic interpolator record first switched its
phase in one sample, and a switch that fell next to a crossing made an extra
edge. Its phase now ramps over 50 ps, as the code lines do.

7. Run settings
===============

The settings below were chosen by measurement. Each was measured by running
the deck that the fit builds (``ac_deck``, ``noise_deck``, ``slicer_deck``,
``pi_deck``) through ``simulate()`` of ``benches/lane.py``, outside signoff,
with the corner header of ``scripts/ngrun.py`` and the netlist that ``signoff
sim signoff/viotap.toml model --corner typ`` wrote (tap summer extracted,
capacitance only). The decks before a change are those of commit d4ce07c.
CPU times are of single-threaded ngspice runs on the shared machine, with
other runs beside them, so they move by about 10% between repeats. Every
figure in this section is extracted.

7.1 Operating points of the .ac and .noise decks
------------------------------------------------

The direct solve of the equaliser deck fails at every corner, at typ with
every node NaN, and dynamic gmin stepping then finds the operating point.
Under Sparse the reorder that follows a NaN, in the direct solve or in a
failed gmin step, can leave about 15 times the usual fill-in, after which
every iteration costs about six times as much. None of the Sparse settings
tried avoids such a reorder at every corner. KLU orders on the matrix
structure alone, so its fill-in stays put, and the .ac deck takes
``.option itl1=100 klu``. The table gives the first .ac run of the fit's deck
(operating point and 640 lines) in CPU seconds.

.. list-table::
   :header-rows: 1

   * - Option
     - typ
     - slow
     - fast
     - cold
   * - ``itl1=1000`` (before)
     - 15.6
     - 15.5
     - 19.6
     - 80.8 (fill-in 107,018)
   * - ``itl1=100``
     - 8.0
     - 9.1
     - 12.0
     - 48.4 (fill-in 107,018)
   * - ``itl1=1000 noopiter``
     - 12.9
     - 14.9
     - 32.2 (fill-in 104,885)
     - 18.1
   * - ``itl1=100 noopiter``
     - 15.6
     - 16.2
     - 31.7 (fill-in 104,885)
     - 18.6
   * - ``itl1=100 pivrel=1e-2``
     - 9.5
     - 11.0
     - 11.9
     - 48.5
   * - ``noopiter gminsteps=0 srcsteps=1`` (source stepping alone)
     - stopped after 112
     - stopped after 140
     - 6.5
     - 5.9
   * - ``itl1=100 klu`` (taken)
     - 5.7
     - 9.0
     - 8.2
     - 8.7

Sparse's fill-in is 6,386 to 9,299 in every other run, and KLU's 9,210 to
9,902. The transfers written with KLU agree with those of ``itl1=1000`` to
the seventh digit that the deck writes at every corner. At typ the whole
deck of twelve runs gave the same fitted figures within 1.7e-6.

KLU breaks .noise, so the noise deck keeps Sparse with ``.option itl1=100``.
At the long fibre's codes (7, taps 31, -30, 20, -11, 4) it took 7.0 CPU s at
typ with either limit, where the direct solve converges, and 7.2 s against
11.7 s at cold, with the same 4.480 and 5.112 mV rms.

7.2 Grid and runs of the .ac deck
---------------------------------

The benches sweep the 256 lines up to the fit band. The eight runs with the
taps at the signs of section 2.1 replace the twelve runs of earlier
versions, eight of one delay code with tap 0 alone and four of one tap alone.
Both were measured on the whole deck with ``itl1=100 klu``, and the table
gives CPU seconds.

.. list-table::
   :header-rows: 1

   * - Deck
     - typ
     - cold
     - Figures moved
   * - twelve runs, 640 lines
     - 52.7
     - 64.4
     -
   * - eight runs, 640 lines
     - 38.6
     - 41.8
     - tap gains by 1.8e-5 at most; TIA poles 10.068 to 10.078 GHz and
       46.662 to 46.658 GHz at typ, 8.884 to 8.897 GHz and 39.728 to
       39.722 GHz at cold; section figures by 4e-6 at most; tap solve
       residual 4.2e-4 (typ), 4.5e-4 (cold)
   * - eight runs, 256 lines
     - 29.6
     - 35.2
     - none (the fits read the same lines)

The deck of eight runs on 256 lines also found its operating points under KLU
at slow and fast (48.9 and 44.8 CPU s, with three runs sharing the machine),
and on the netlist of the tap-sign fault at slow, fast and cold, where it
fitted every tap inverted (tap 0 at -1.212, -1.438 and -1.647).

Those runs held Magic's extraction of the tap summer. On the merged
extraction (doc/notes/layout.rst, section 8) the ``.ci/run`` run at commit
e74e2ce stopped at slow in lane_long and model alike: in the seventh of the
eight runs dynamic and true gmin stepping, source stepping and the transient
operating point all failed under KLU, and ngspice reported "AC operating
point failed". The same deck under Sparse with ``itl1=100`` found every
operating point (35 CPU s), and KLU with the default ``itl1`` failed as
well. ``run_ac()`` therefore reruns under Sparse (``AC_FALLBACK``, folder
``ac_sparse``) the codes that wrote no transfers when the KLU deck's log
reports a failed operating point, and fails on any other error (section
7.5). The Sparse and KLU transfers agree to the seventh digit where both run
(section 7.1), and at slow within 8e-8 of each transfer's peak at the seven
codes that both solved.

7.3 Settings measured and not taken
-----------------------------------

The interpolator run holds each code for 400 ps and reads the two edges in
its last 200 ps. At slow, the edges about 150 ps after a switch still lie up
to 2.0 ps from the code's final phase, and from 200 ps on they lie within the
0.75 ps of the alternate-edge split. A 250 ps hold took 119.6 CPU s at slow
against 176.1 s, but moved the phases by up to 2.37 ps (code 6, 1.5 steps),
by -0.86 ps on average, and the step back to code 0 from 1.22 to 1.72 ps.
Its edge spread of 2.15 ps stays inside the 5 ps check, so the check would
not catch it. Two settled edges a code need at least 400 ps, so the hold stays.

A 300 ps hold, read over its last 150 ps, was measured on 23 December at typ
on the decks of commit f02e291 (a scratch script around ``pi_deck`` with the
netlist of the CI run at commit c7e01ab): it moved the phases by up to
0.98 ps (0.41 ps rms) against the CI run's 400 ps hold, and a 250 ps hold
read over 100 ps stopped the fit with the phase falling at code 37. The hold
stays at 400 ps.

The transient operating point at larger steps, ``optran 0 0 0 1.0n 300n 0``
and ``2.0n``, took 12.7 and 11.9 CPU s on the fit's interpolator deck at typ
against 36.8 s at 0.2 ns, but every node of both ended NaN, so the start
stays at 0.2 ns.

``optran 1 0 0 ...`` skips the direct solve before the transient operating
point. On the fit's slicer deck at typ, ``optran 0 0 0 0.2n 300n 0`` took
84.8 CPU s (97,080 iterations, of which 4,052 before the transient), while
``optran 1 0 0`` failed at all three start steps ("Transient op failed,
timestep too small"), at typ and at cold. The slicer, interpolator and lane
decks keep ``optran 0 0 0`` and ``itl1=1000``. The lane was not run with the
changed start.

7.4 Benches before and after
----------------------------

The table below gives the bench ``model`` under ``signoff sim
signoff/viotap.toml model --corner CORNER`` at commit d4ce07c (before) and at
commit 824d7d3 (after), in one session on the shared machine. CPU is the
fit's (``fit_cpu_s``) and the bench's (``cpu_s``), in seconds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fit CPU, before / after
     - Bench CPU, before / after
     - .ac deck, before / after
     - Figures
   * - typ
     - 445 / 291
     - 494 / 336
     - 153 / 34
     - unchanged: 334.2 us (long), 334.24 us (short), margin 0.319 UI,
       noise 4.850 mV rms; TIA pole 10.068 to 10.078 GHz
   * - cold
     - 1192 / 346
     - 1246 / 390
     - 873 / 34
     - 334.2 and 334.24 us unchanged; TIA pole 8.884 to 8.897 GHz; the long
       fibre's trained taps and threshold moved from (31, -28, 18, -12, 5)
       and 55 to (31, -27, 17, -11, 5) and 56, and with them the noise
       (4.981 to 4.835 mV rms) and the margin (0.2715 to 0.2982 UI)

The margin follows the codes and not the fit. At the earlier codes the new
fit gives 0.2716 UI, and at the new codes the earlier fit gives 0.2981 UI
(``eye.timing_margin`` on the two benches' parameters and noise figures).

At commit 824d7d3, ``signoff sim signoff/viotap.toml lane_long --corner typ``
took 1161 CPU s and trained the same codes as the CI run at commit cef001c
(7, taps 31, -31, 22, -15, 6, threshold 48, interpolator 15): 0 errors in 144
bits, a 122.04 mVppd, 0.859 UI eye at the slicer input and a model error of
3.72%, from the first start step at a 4 ps largest step. With the tap-sign
fault applied to a copy of the tree at commit 824d7d3, the bench ``model`` at
typ fitted a tap-0 gain of -1.385 and printed 600 us on both fibres.

7.5 Sparse rerun of the failed .ac codes
----------------------------------------

Where an operating point fails, ngspice goes on with the next command and
keeps the last plot. At slow the KLU deck therefore wrote code 5's transfers
again as code 6's, and the whole deck then ran again under Sparse, which
solved the seven operating points that KLU had found a second time. Every
.ac run now starts from an empty plot list (``destroy all``), so a code whose
operating point fails writes no file, and only the codes without a file run
again under Sparse. The CPU time of a run that fails now also counts in
``fit_cpu_s``, which left out the KLU deck at slow before.

The table below gives the .ac runs of the bench ``model`` at slow, at commit
c814481 and at commit ab4c009, in CPU seconds.

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - KLU deck, codes 0 to 7, code 6 failing
     - about 42 (wall time, not counted in ``fit_cpu_s``)
     - 50.9
   * - Sparse deck
     - 44.5, codes 0 to 7
     - 8.5, code 6
   * - figures moved
     -
     - the .ac figures by 3e-7 of their value at most (the TIA pole
       7.1282938 to 7.1282940 GHz); trained codes, training times
       (334.21 and 334.24 us) and margin (0.3400 UI) unchanged

At typ and cold KLU finds every operating point, and the eight transfer files
are the same as at commit c814481 byte for byte.

7.6 Interpolator run without clock breakpoints
----------------------------------------------

ngspice ends a time step on every breakpoint of a source and cuts the next
step to a tenth of the last one, with the integration order back at one. A
PULSE source sets four breakpoints a period, so the interpolator run's two
bench clocks (I and Q, a quarter period apart) set eight every 100 ps, and
the run steps at a median 1.6 ps against its 4 ps limit: 13,922 time points
in 26.6 ns, two in five of them under 1 ps. B sources that give the PULSE's value
at every time point set no breakpoint, so the steps reach the largest step on
the clock edges. At 4 ps that moved the phases by up to 0.69 ps, and at 3 ps
by up to 0.12 ps. Saving only the slicer clock pins left the CPU time the
same and the memory at 59 MB instead of 263 MB.

The table below gives the interpolator deck with PULSE clocks at 4 ps steps
(before, as at commit c814481) and with B-source clocks at 3 ps steps (after,
commit 910a906), on the netlists that the bench ``model`` wrote at commit
c814481, run outside signoff with ngspice's ``rusage``. CPU times move by up
to 30% with the other work on the machine, so the two runs of each corner ran
at the same time, and the iteration counts are the firmer measure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Time points, before / after
     - Iterations, before / after
     - CPU s, before / after
     - Figures moved
   * - typ
     - 13,922 / 9,302
     - 53,584 / 41,512
     - 198.3 / 163.1
     - phases by 0.09 ps at most (mean -0.04 ps), code-0 delay 22.377 to
       22.388 ps, INL 1.612 to 1.572 ps, edge spread 2.63 to 2.64 ps
   * - cold
     - 13,922 / 9,302
     - 61,998 / 49,764
     - 241.9 / 199.3
     - phases by 0.12 ps at most (code 36, mean -0.05 ps), code-0 delay
       24.323 to 24.341 ps, INL 1.992 to 1.993 ps
   * - slow
     - not run alone
     -
     - 291.1 / 191.7 in two bench ``model`` runs under other loads
     - phases by 0.055 ps at most, code-0 delay 25.252 to 25.266 ps, INL
       1.755 to 1.731 ps, edge spread 1.51 to 1.48 ps

Every other fitted figure of the bench ``model`` stayed the same, but the
training ended on other codes at both corners (section 7.7). At typ
``margin_ui`` went from 0.2533 to 0.2948 UI. At cold the long fibre trained
delay code 7 with taps (31, -25, 16, -11, 8) and threshold 59 instead of
delay code 6 with (31, -27, 17, -11, 5) and 56, and the margin fell from
0.2982 to 0.0112 UI, below the limit.

The saving also costs some accuracy. Two reference runs of the deck at typ,
without breakpoints at 1.5 ps steps and with PULSE clocks at 2 ps steps,
agree within 0.03 ps at every code, with the code-0 delay at 22.243 ps and
the INL at 1.640 ps. Against them the PULSE run at 4 ps puts the code-0 delay
0.134 ps late, every phase within 0.17 ps and the INL at 1.612 ps, and the
run without breakpoints at 3 ps 0.145 ps late, within 0.21 ps and 1.572 ps,
so its INL lies 0.04 ps further on the optimistic side. The interpolator
run therefore keeps its PULSE clocks and 4 ps steps. Reverting commit
ab4c009 brings the change back.

The slicer run was measured with the same clocks and kept as it is, because
its thresholds come from single decisions on ramps of 0.4 mV a clock (data
slicer) and 1.3 to 4.2 mV a clock (error slicer), so that a changed step
sequence can move one decision and a figure by a whole step of the ramp. The
table below gives those runs.

.. list-table::
   :header-rows: 1

   * - Slicer run
     - Result
   * - B-source clock, 2 ps largest step
     - 23,585 time points instead of 28,996; iterations 97,080 to 81,964 at
       typ and 117,790 to 104,606 at cold, with every threshold within
       0.01 mV and the sampling instants within 0.1 ps; at slow one decision
       of the data slicer's down ramp came one clock earlier, which moved
       ``data_offset`` from 0.199 to 0.000 mV and the data hysteresis from
       2.457 to 2.854 mV
   * - the same at a 3 ps largest step
     - 16,011 time points and 64,816 iterations at typ, thresholds within
       0.03 mV; at cold one decision of the error slicer's up ramp at code 0
       came one clock later, which moved ``error_offset`` from 0.662 to
       1.324 mV and its hysteresis from 10.77 to 12.09 mV
   * - the same at a 4 ps largest step (typ)
     - error sampling instant -3.15 to -3.85 ps, ``error_skew`` -0.8 to
       -1.6 ps

The interpolator run still holds 65 codes, 0 to 63 and the return to 0,
whose one hold feeds the check that the phase turns one UI and the wrap step,
and each code for 400 ps (section 7.3). A smaller deck around the
interpolator was not tried, since the deck holds only the interpolator, both
clock buffers with their lane loads, the bias block and the threshold DAC
that sets the error slicer's operating point.

7.7 Trained codes under small moves of the fit
----------------------------------------------

The bench's margin follows the codes that the training ends on, and those
move with changes of the fit far below the tolerance of any fitted figure.
The table below gives ``eye.timing_margin`` at the long fibre's trained
codes of the bench ``model`` before (commit c814481) and with the clocks of
section 7.6, each with its own noise figure, on the parameters of either fit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes before, fit before / after
     - Codes after, fit before / after
   * - typ
     - 0.2533 / 0.2541
     - 0.2940 / 0.2948
   * - cold
     - 0.2982 / 0.2982
     - 0.0112 / 0.0112

At fixed codes the two fits differ by at most 0.001 UI. The training alone
on the cold parameters of commit c814481, with ``clock_delay`` moved by
+0.010, +0.019 and -0.019 ps, ended on taps (31, -27, 17, -11, 5) with
threshold 55, on the same taps and threshold 56 with interpolator code 2,
and on taps (31, -27, 17, -11, 6) with threshold 56, where the margin is
0.2982, 0.2982 and 0.2386 UI (noise figure of the original codes). The
training times stayed at 334.21 us in every run. The cold margin row is
therefore met or missed by moves of the fit of 0.02 ps.

7.8 Runs side by side
---------------------

The fit's runs went one after another until commit f02e291, with only the
``ladder`` run beside the ``pi`` run. In the lane bench run alone at typ on
22 December (doc/notes/slicer.rst, section 8.1) they took 40 s (``ac``),
143 s (``slicer``), 290 s (``pi``, with the 52 s ``ladder`` beside it) and
9 s (``noise``) of wall time, 482 s in all. Since no run takes another's
results except the ``ladder`` run, which takes the slicer's thresholds, the
runs can go side by side, and a fit then takes the ``pi`` run's wall time,
the ``slicer`` and ``ladder`` runs after each other (195 s) fitting inside
it. The CI run at commit 42fcf88 ran them side by side always: the fault
reruns at its end, on free cores, took 7.4 minutes for the tap-sign fault's
model run against 13.0 at commit c7e01ab, but at its start the eight lane
and model benches ran about 32 ngspice runs on the 8 cores, and the benches
beside them took longer (the ``pi`` bench 50.5 minutes against 39.5, the
flow 33.6 against 26.3, the four lanes 199.1 against 173.4), so that its spec
runs ended 9 minutes later (doc/notes/cpu.rst, section 5). A run now starts
beside the others only while fewer tasks are runnable than the machine has
cores, so in the crowded part of a sign-off run the fit runs one run after
another.

The bench ``model`` at typ with the runs side by side (``signoff sim
signoff/viotap.toml model --corner typ``, worktree of commit f02e291 with
the change, 23 December, with 6 to 12 other runs on the machine) printed
every figure equal to the last digit against the CI run at commit c7e01ab,
training times, codes, margin and fitted figures included, with
``fit_cpu_s`` 876 against 929 and a fit of 7.7 minutes of wall time.

7.9 Clocks without breakpoints, measured again
----------------------------------------------

The clocks of section 7.6 were measured again on the decks of commit
7b5e629, in the interpolator, slicer and ladder runs together (the ladder
deck takes the slicer deck's sources). Both fits ran ``python3 -m
viotap.fit --corner typ`` with their runs one after another, both started
together on 23 December, outside signoff with the tap summer's schematic. The table below gives each run's CPU seconds and time points.

.. list-table::
   :header-rows: 1

   * - Run
     - PULSE clocks
     - Clocks without breakpoints
   * - ``pi``
     - 163.8 s, 13,922 points
     - 98.2 s, 6,972 points
   * - ``slicer``
     - 69.6 s, 28,996 points
     - 69.3 s, 23,585 points
   * - ``ladder``
     - 26.0 s, 14,615 points
     - 21.0 s, 10,136 points
   * - ``fit_cpu_s``
     - 285.2
     - 215.4

The equaliser and noise figures stayed the same. The printed figures that
moved are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - PULSE clocks
     - Clocks without breakpoints
   * - ``pi_inl_ps``
     - 1.80205
     - 1.67115
   * - ``pi_code0_delay_ps``
     - 24.6904
     - 24.8049
   * - ``clock_delay_ps``
     - 22.3404
     - 22.4549
   * - ``pi_step16_ps``
     - 24.8881
     - 24.9054
   * - ``pi_edge_spread_ps``
     - 2.37509
     - 2.39331
   * - ``data_hysteresis_mv``
     - 0.481288
     - 0.481157
   * - ``error_hysteresis_mv``
     - 1.58179
     - 1.58134
   * - ``threshold_lsb_mv``
     - 1.79628
     - 1.79612
   * - ``threshold_line_error_mv``
     - 0.0138065
     - 0.0160949
   * - ``error_shift_mv``
     - 5.16506
     - 5.16762
   * - ``error_step``
     - -0.0235
     - -0.0225
   * - ``ladder_width_mv``
     - 0.882896
     - 0.88266

The phases moved by up to 0.29 ps. The clock delay moved by 0.11 ps, five
times the moves that changed a training in section 7.7, so the clocks keep
their breakpoints. The slicer run gains nothing, since its CPU time stayed
the same with a fifth fewer time points.
