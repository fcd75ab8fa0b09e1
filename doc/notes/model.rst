.. =============================================================================
.. model.rst: bit-by-bit model of the analog slice
.. =============================================================================

1. Design
=========

The model (``viotap/model.py``, with the eyes and the tap fit in
``viotap/eye.py``) stands in for the analog slice when the logic is verified
and when training is timed. Every block is a fitted transfer function, every
tap path is tabulated as a pulse response, and the slicers decide on the sum
of those responses over the bits sent. Every number comes from one
``Parameters`` set. ``nominal_parameters(corner)`` fills it from the block
figures measured so far, and fits from block runs at each corner are to fill
the same fields.

1.1 Channel and blocks
----------------------

A +1 symbol of the source is a trapezoid of height E/2 (E = 400 mVppd EMF),
one UI wide at its 50% points, with linear 25 ps (20 to 80%) edges. Its
spectrum is the following.

::

   S(f) = (E/2) T sinc(f T) sinc(f tr) exp(-j pi f T),  tr = edge / 0.6

with the 50% point of the rise at t = 0. The fibre F(f) and the 3 cm trace
S21(f) are those of ``viotap/channel.py``. A fibre is a fourth-order Bessel
low-pass B(f) of a given loss at 5 GHz followed by a list of modes, each an
amplitude ak and a delay dk, so that its DC gain is 1.

::

   F(f) = B(f) sum_k ak exp(-j 2 pi f dk) / sum_k ak

The bench fibres are listed below.

.. list-table::
   :header-rows: 1

   * - Fibre
     - Loss of B at 5 GHz
     - Modes (a, d)
   * - ``short``
     - 5 dB
     - (1, 0)
   * - ``long``
     - 9 dB
     - (1, 0), (0.4, 150 ps)
   * - ``deep``
     - 12 dB
     - (1, 0), (1, 150 ps)

Any other fibre can be given to the model, the logic's link and the training
runs, either as a ``channel.Fibre`` or as a JSON object of the form
``{"name": "three", "loss_db": 7.0, "modes": [[1.0, 0.0], [0.5, 80e-12]]}``
(tests/cases/fibre_three.json holds one of three modes). A positive loss, at
least one mode, finite amplitudes with a positive sum and delays of 0 or more
are required. The lane's fibre subcircuits are generated from the same
definitions into ``benches/lib/fibres.sp`` (doc/channel.rst, section 1).

The source and the trace are both
50 ohm, so the wave reflected at the pad is absorbed at the source and the pad
voltage is exactly as below.

::

   Vpad(f) = S(f) F(f) S21(f) ZL / (ZL + Rs),  ZL = Rt / (1 + s Rt Cpad)

The signal at the input of tap k, at delay code c, is then as follows.

::

   Xk,c(f) = Vpad(f) Ain P(f; inbuf poles) Hc(f)^k P(f; TIA poles)

   Hc(s) = Gc (1 - s tau_c) / (1 + s tau_c) / (1 + s / wp_c)

where P is a product of real poles. The poles of the tap summer are applied
here, ahead of the tap, so that each path stays a pulse response that can be
tabulated (section 1.2).

1.2 Pulse tables and decisions
------------------------------

Each Xk,c is brought to the time domain by an inverse FFT over 256 UI at 64
points a UI, with a pre-roll of 2 UI for the source edge. The table keeps the
UIs that carry all but 1e-4 of the peak, summed UI by UI from each end. That
leaves 82 to 101 UI, most of it the slow tail of the trace's skin and
dielectric branches.

The slicer input at decision n is as follows.

::

   y(n) = Atia sum_k gk Vs,k tanh( xk(n) / Vs,k )

   xk(n) = sum_i b(i) pk,c(tn - i T),  b = +-1

   tn = T [ n (1 + ppm 1e-6) + phi0 ] + tclk + phi_pi(code)

where gk is the tap's gain at its code, Vs,k its compression voltage, phi0
the start phase, tclk the clock-path delay and phi_pi the interpolator's phase
at its code. Samples between table points are interpolated linearly. The data
slicer decides y(n) + v(n) > vos at tn + j(n), where v is the shared noise
plus the slicer's own and j the sampling jitter (section 1.4). The error slicer decides, on UI
8m + 1 of each cycle, y + ve at tn + j(n) + tskew against its threshold in
service (section 1.5), which is code x LSB + vos,err when the error slicer
has no history.

The compression belongs to the tap's data pair, ahead of the summer's poles.
Applying it after them, as above, keeps the tables linear. On the long fibre
the tap inputs reach 112 mV (tap 0) to 184 mV (tap 4 at code 7) against
Vs = 405 mV, where the compression is 2.5 to 6.3%. The swapped order changes
only how the summer's poles act on that small part of the signal.

PRBS7 repeats every 127 bits. A slice therefore sums each xk once for every
bit position of the period and every table point of the UI (8 codes, 5 taps,
65 points, 127 positions), in about 0.1 s. A decision then costs one lookup
and one tanh per tap in use, whatever the length of the tables.

1.3 Timing
----------

The sampling instant is referred to the bench clock, as the design review
requires (DR10). ``clock_delay`` is the delay from a bench-clock edge to the
slicer clock at interpolator phase 0, and ``pi_phase`` holds the phase of
each of the 64 codes. A positive ppm is a slower local clock, so the sampling
instant moves later against the data by ppm x 1e-6 UI every UI (1 UI in
10,000 UI at 100 ppm), and a bit is skipped each time it crosses a UI. The
source has sent PRBS7 since long before bit 0, so the first decisions carry
bits of the period before it.

1.4 Noise and jitter
--------------------

Three Gaussian noise terms are added at every decision, as the table below
lists. The equaliser's noise at the slicer input is drawn once a UI and added
to the input of both slicers, because they sample the same node 2.3 ps apart.
Each slicer then adds its own input-referred noise, drawn apart for every
decision it makes. Gaussian jitter of ``jitter_rms`` is added to every
sampling instant, and the data and error slicers of a UI share one clock edge,
so they take the same jitter. The error slicer's history (section 1.5) is
taken from the input before any noise is added.

.. list-table::
   :header-rows: 1

   * - Term
     - Parameter
     - Drawn
     - Source
   * - equaliser noise at the slicer input
     - ``noise_rms``
     - once a UI, for both slicers
     - fit's ``noise`` run (Model parameters from block runs, section 2.5)
   * - data slicer's own noise
     - ``slicer_noise_rms``
     - every data decision
     - fit's ``slicer_noise`` run, below
   * - error slicer's own noise
     - ``error_noise_rms``
     - every error decision
     - fit's ``slicer_noise`` run, below
   * - sampling jitter
     - ``jitter_rms``
     - once a UI, for both slicers
     - random jitter of the margin estimate

The noise is drawn from its own numpy generator, seeded once per slice by
``noise_seed`` (default 1) and apart from the PRBS7 seed. It draws the same
unit normal numbers whatever the sigmas, so one seed gives the same decisions
on every run, and sigmas of 0 give the decisions of the model without noise
exactly. ``Slice.samples`` holds the data slicer's input with the shared
noise, without its own.

The nominal parameters carry 4.85 mV rms at every corner (the typical fit of
the .noise run), no slicer noise of their own and 1 ps rms. The logic's link
uses noise seed 1 in every case, and the logic bench prints the seed and both
sigmas it ran with (``noise_seed``, ``noise_rms_mv``, ``jitter_rms_ps``). Each
training result records the same three and the slicers' own noise
(``slicer_noise_rms_mv``, ``error_noise_rms_mv``).

The fit's ``slicer_noise`` run (``viotap/fit/noise.py``) drives the data
slicer, the error slicer, the thrdac and the bias block from an ideal
differential source at vcc - 1.1 V, with self-heating off. The clocks are
held low, where each master latch tracks its preamp, and the error strobe is
on. A DC sweep of an offset on the error slicer's input first finds where its
preamp output crosses zero at threshold code 48, and the offset is set there,
so that the error preamp and the thrdac carry the currents of a slicer in
service (the long fibre trains to codes 45 to 59). Two .noise analyses under
Sparse then give the output density of each master latch from 1 MHz to
100 GHz, 20 points a decade. Each slicer's figure is the rms of that density over the
whole band, divided by the gain from the slicer input to the master latch
below 1 GHz, where the gain is flat within 0.4% at every corner.

The master latch holds at the clock edge what it has tracked, so a decision
sees the noise of both stages at every frequency that they pass, and their
own poles close the band. At typ 91% (data) and 98.5% (error) of the output
noise power lies below 50 GHz, and the last octave's slope carried on past
100 GHz would add 1.8% to the data slicer's rms. Noise below 1 MHz changes
over more than 10,000 UI and acts as a slow offset. The error slicer's flicker
noise, which shows below 100 MHz, would add 40 uV rms from 1 kHz to 1 MHz. The
input-referred density is not integrated, because it rises above the
preamp's bandwidth as the gain falls and would count noise that the latch
never sees.

The ideal source shorts the base current noise of the slicer inputs. In the
equaliser's noise run that noise flows into the TIA output and is part of
``noise_rms``, where it belongs, because both slicers see it. The slicers'
devices give only 0.07% of the noise power at the slicer input in that run
(0.12 mV rms from the data slicer and 0.03 mV from the error slicer and the
thrdac), so no noise is counted twice. This breakdown sums every device's
density from a scratch copy of the equaliser's run at typ with code 7 and
taps 31, -30, 20, -11, 4, not committed.

The table below gives the figures of both noise runs at every corner. The
equaliser's noise is taken at the codes that the corner's nominal parameters
pick on the long fibre, as the fit does (at typ code 7 and taps 31, -31,
21, -12, 5). The error slicer's own noise is 6.4 to 8.8 times the data
slicer's, so the model holds one field for each.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``noise_rms``
     - ``slicer_noise_rms``
     - ``error_noise_rms``
     - Gain, data / error
     - Threshold at code 48
     - CPU of ``slicer_noise``
   * - typ
     - 4.836 mV
     - 0.144 mV
     - 1.093 mV
     - 15.2 / 6.04
     - 88.1 mV
     - 5.2 s
   * - slow
     - 4.426 mV
     - 0.178 mV
     - 1.130 mV
     - 10.3 / 3.91
     - 97.7 mV
     - 9.3 s
   * - fast
     - 6.159 mV
     - 0.127 mV
     - 1.116 mV
     - 19.8 / 8.16
     - 81.4 mV
     - 7.7 s
   * - cold
     - 4.859 mV
     - 0.127 mV
     - 0.951 mV
     - 17.5 / 6.88
     - 89.6 mV
     - 4.9 s

Against the shared noise the data slicer's own noise is negligible, and the
error slicer's raises the rms at an error decision by 2.5% at typ (4.96
against 4.84 mV). The error slicer's own noise grows with the threshold code,
as its preamp's halves carry more unequal currents: 0.947, 1.093 and
1.181 mV at typ at codes 0, 48 and 62 (the short fibre trains to 62).

The figures come from ``slicer_noise_deck()`` and ``noise_deck()`` run
through ``simulate()`` of ``viotap/fit/common.py`` outside signoff, one
ngspice run at a time, at commit b9c529e. The CPU times are from that run on
a shared machine, where the deck took 4.1 to 5.8 s before its sweep began at
-20 mV. The slow, fast and cold rows come from one run each, and no bench was
run at those corners.

``benches/model.py --corner typ`` at commit b2cffb5 (outside signoff, its
side-by-side jobs one at a time) printed the typical figures above,
``slicer_noise_rms_mv = 0.144`` and ``error_noise_rms_mv = 1.093``, trained
both fibres at 334.21 us (long) and 334.24 us (short) with no errors after
lock and gave a margin of 0.2263 UI. The same run with both fields forced to
0 trained at the same times to codes one step apart (tap 2 and the
interpolator code on the long fibre, the delay code and the threshold on
the short one) and gave 0.2144 UI. The margin's noise is ``noise_rms`` at
the trained codes alone, so the two margins differ through the trained codes.

1.5 Error slicer threshold in service
-------------------------------------

The transistor error slicer's threshold moves with npn13G2 self-heating when
its input lies below the threshold most of the time (doc/notes/slicer.rst,
section 8), and its preamp still carries part of a large step into the
strobed UI when it decides. The model carries both as a threshold in
service, offset by a fixed shift, by a weight times a history h of the
preamp's current split and by a weight times the step d of the error
slicer's input from the UI before the strobe.

::

   vth(j)   = code x LSB + vos,err + error_shift + error_history h(j)
              + error_step d(j)

   d(j)     = y(tj + skew) - y(tj + skew - T), the error slicer's input at its
              strobe less its input one UI before, without noise

   h(j + 1) = h(j) + a (s(j) - h(j)),  a = 1 - exp(-T / 4.9 ns)

   s(j)     = tanh((y(tj) - code x LSB - vos,err) / error_linear)

s(j) is the share of the preamp's tail current that the input of UI j
steers to one side, and the heat of each side follows it. An input far
below the threshold gives -1, as the sign did in earlier versions, but an
input within a few mV of the threshold gives almost 0, where the sign gave
+1 or -1. h(j) uses the splits of the UIs before j, so the strobed UI's own
split enters after its decision. The time constant (``ERROR_HISTORY_TAU``)
is the thermal one of the npn13G2 card. In a slice h starts at 0, is updated
at every one of the 64 UIs of a cycle from the noiseless slicer input y and
is carried from cycle to cycle (``Slice.history``). d(j) takes one more
evaluation of the slicer input for each error decision, made only where
``error_step`` is not 0, so the nominal parameters of the logic bench do
without it. ``split(levels, linear)``, ``history(splits)`` and
``service_threshold(parameters, code, h, d)`` give the same quantities for a
record of inputs and steps, for the lane bench and the fit.

``error_linear`` is the error preamp's linear range, fitted per corner by the
fit's ``slicer`` run as the range of A tanh((vin - vth) / error_linear) on
its code ramps (doc/notes/fit.rst, section 2.2). It comes out at 70 to
111 mV over the corners, and the nominal parameters hold 20 mV
(``ERROR_LINEAR``) until a fit sets it. ``error_shift``, ``error_history``
and ``error_step`` are fitted per corner by the fit's ``ladder`` run
(doc/notes/fit.rst, section 2.6), whose h is taken with the same
``error_linear``. doc/notes/slicer.rst, section 8.2, gives the figures. The
nominal parameters hold 0 for all three, and the model then decides exactly
as without them.

2. Interface
============

The logic's testbench uses the names below. Codes outside their range, a
wrong number of taps, an unknown fibre and any non-finite, missing or
misshapen parameter raise ``ValueError``.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
   * - ``Controls(delay_code, taps, threshold, pi_code)``
     - delay code 0 to 7, five tap codes -31 to 31 (tap 0 the main cursor),
       threshold code 0 to 63, interpolator code 0 to 63 (+1 is 1/64 UI later)
   * - ``Slice(parameters, fibre, ppm=0.0, seed=1, start_phase_ui=0.0, noise_seed=1)``
     - fibre a name in ``channel.FIBRES``, a ``channel.Fibre`` or its JSON
       object; seed is the PRBS7 register state (1 to 127) and noise_seed a
       non-negative integer
   * - ``Slice.cycle(controls)``
     - one 156.25 MHz cycle: a 64-bit data word (bit j is UI j, bit 0 the
       earliest) and an 8-bit error word (bit m is UI 8m + 1)
   * - ``Slice.transmitted()``
     - PRBS7 bits from bit 0 to the newest bit that has reached a sampling
       instant
   * - ``Slice.samples``
     - the 64 data-slicer inputs of the last cycle, noise included (V)
   * - ``Slice.history``
     - the error slicer's history h after the last cycle
   * - ``history(signs, ui, tau, start=0.0)``
     - h of each UI of a record of signs (+1 or -1), from the signs before it
   * - ``service_threshold(parameters, code, h)``
     - the error slicer's threshold in service (V) at history h
   * - ``tabulate(parameters, fibre)``, ``resolve_fibre(fibre)``
     - pulse table of any fibre; the fibre as a ``channel.Fibre`` (None for
       no fibre)
   * - ``Slice.from_table(table, ...)``
     - a slice on a prepared ``PulseTable``, for channels that are not fibres
   * - ``pi_code_for(parameters, time, start_phase_ui)``
     - the code whose sampling instant is nearest a time after a symbol's
       rise, modulo a UI
   * - ``eye.fit_taps(table, delay_code)``, ``eye.best_fit(table)``
     - least-squares taps 1 to 4 at one code, and the fits of every code with
       the largest eye first
   * - ``eye.peak_distortion(pulse)``
     - worst-case eye of a slicer-input pulse
   * - ``eye.timing_margin(table, controls, noise_rms, jitter_rms=1e-12)``
     - timing-margin estimate at 1e-12
   * - ``Parameters.to_json()``, ``Parameters.from_json(text)``
     - a parameter set as JSON text, so that a fit made in one process reaches
       the testbench in another; a missing or unknown field raises

3. Parameters
=============

The table below gives each parameter, its first-cut value at typical and the
figure it comes from. The block notes give the figures of the other corners,
and a corner missing a figure takes the typical one (slow for the tap summer
and the slicer offset, cold for the strobe phase).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical
     - Source
   * - ``emf_vppd``, ``source_ohm``, ``edge``
     - 0.4 V, 50 ohm, 25 ps
     - bench source, the architecture, section 2
   * - ``termination_ohm``, ``pad_capacitance``
     - 50 ohm, 200 fF
     - rx_term (``doc/notes/frontend.rst``)
   * - ``inbuf_gain``, ``inbuf_poles``
     - 1.125, 44.5 GHz
     - inbuf, pad to output, frontend bench
   * - ``section_gain``
     - 1.041 every code
     - apsec bench, DC gain
   * - ``section_tau``
     - 18.6, 32.1, 45.8, 59.7, 73.9, 87.8, 102.0, 113.8 ps
     - apsec bench, group delay at 1 GHz (section 5.3)
   * - ``section_pole``
     - 10.97 GHz every code
     - the same fit
   * - ``tap_gain``
     - 1.453 x code/31 (tap 0), 0.638 of that (taps 1 to 4)
     - tap summer bench, DC gain and full-scale ratio
   * - ``tap_saturation``
     - 405 mV
     - tap summer bench, 7.4% compression at 400 mVppd
   * - ``tia_gain``, ``tia_poles``
     - 1, 9.38 GHz
     - tap summer bench bandwidth (the gain is in the taps)
   * - ``data_offset``
     - 0.19 mV
     - slicer bench, nominal offset
   * - ``error_offset``
     - 0
     - first-cut value; the fit measures 0.66 mV at typ
   * - ``threshold_lsb``
     - 4 mV
     - first-cut thrdac design value; the errslicer bench measures 1.79 mV at
       typ (1.63 to 2.01 mV over the corners) and the fit 1.76 to 2.0 mV
   * - ``error_skew``
     - 2.3 ps
     - strobe bench, error-slicer sampling against the data slicer's
   * - ``pi_phase``
     - code x UI/64
     - ideal, INL 0
   * - ``clock_delay``
     - 65 ps
     - middle of the 50 to 80 ps clock path of the design review, DR10; the
       fit measures 16.9 to 22.9 ps over the corners
   * - ``noise_rms``
     - 4.85 mV every corner
     - .noise run of the typical fit
   * - ``slicer_noise_rms``, ``error_noise_rms``
     - 0, 0
     - first-cut values; the fit's slicer_noise run gives 0.144 and 1.093 mV
       at typ (section 1.4)
   * - ``jitter_rms``
     - 1 ps
     - random jitter of the margin estimate
   * - ``error_shift``, ``error_history``, ``error_step``
     - 0, 0, 0
     - first-cut values; fitted per corner by the fit's ladder run (section 1.5)
   * - ``error_linear``
     - 20 mV
     - placeholder; fitted per corner by the fit's slicer run (section 1.5)

These first-cut parameters serve the logic bench alone. The benches model,
lane_long and lane_short replace every field by a fit to block runs at their
own corner (``viotap/fit/``, doc/notes/fit.rst): the section fields by a fit
of G, tau and wp to each code's .ac response, the tap gains and TIA poles by
the equaliser's .ac into the real slicer load, the interpolator table and the
clock-path delay by its stepped transient, and the threshold LSB and offsets
by the slicer run.

4. Tap fit and eyes
===================

``fit_taps`` holds tap 0 at +31 and tries every sampling instant one UI either
side of the main peak. At each it solves taps 1 to 4 by least squares for zero
ISI at every other UI of the table, rounds each to the code whose gain in the
table is nearest, and scores the result by its peak-distortion eye (twice
the cursor less the summed ISI magnitudes). The fit takes about 0.1 s for all
eight codes.

``timing_margin`` forms the small-signal slicer-input pulse at the given
codes. At each of 513 instants over two UI (256 a UI) it builds the density of
the ISI from independent, equally likely bits, adds Gaussian noise, and takes
the error rate against the data slicer's offset. Random jitter enters as a
Gaussian average of that rate over the sampling instant. The eye width is the
span around the lowest rate where the rate is at most 1e-12, with its ends
placed on log10 of the rate. The margin is that width less 2 (INL + 5 ps of
CDR dither), with the INL taken from ``pi_phase`` as the pi bench defines it.
The rate and the margin are estimates. PRBS7 has only 127 patterns, so
independent bits overstate the worst ISI.

5. Results
==========

5.1 Nominal parameters
----------------------

The table below gives the fits and eyes of the nominal parameters, from
``best_fit`` and ``timing_margin`` at 1 ps rms jitter, and the errors of a
100-cycle ``Slice`` run at the fitted codes (6336 bits checked after the
first 64). These are model figures from block figures, not from block fits.

.. list-table::
   :header-rows: 1

   * - Corner, fibre
     - Code, taps
     - Cursor
     - Peak-distortion eye
     - Errors
     - Margin at 1, 2, 4 mV rms
   * - typ, short
     - 1, (31, 8, -27, 20, -7)
     - 135.0 mV
     - 241 mVppd, 0.83 UI
     - 0
     - 0.59, 0.58, 0.53 UI
   * - typ, long
     - 7, (31, -31, 21, -12, 5)
     - 92.8 mV
     - 124 mVppd, 0.80 UI
     - 0
     - 0.59, 0.57, 0.49 UI
   * - typ, deep
     - 0, (31, -31, 31, -31, 7)
     - 33.2 mV
     - -65 mVppd
     - not run
     - closed
   * - cold, long
     - 5, (31, -31, 19, -9, 3)
     - 102.6 mV
     - 145 mVppd, 0.83 UI
     - 0
     - 0.60, 0.58, 0.51 UI
   * - slow, long
     - 5, (31, -31, 25, -16, 7)
     - 85.2 mV
     - 102 mVppd, 0.84 UI
     - 0
     - 0.63, 0.59, 0.48 UI
   * - fast, long
     - 3, (31, -7, -31, 30, -10)
     - 93.5 mV
     - 141 mVppd, 0.73 UI
     - 0
     - 0.51, 0.49, 0.40 UI

The deep channel stays closed at every corner (best eye -63 to -70 mVppd).
At typical on the long fibre the model picks the code and taps that the
lane's .ac fit of the transistor equaliser picks (code 7, taps 31, -31, 21,
-12, 5, in ``doc/notes/lane.rst``), with a cursor of 92.8 mV against 85 mV
and an eye of 124 mVppd against 118 mVppd. No .noise run exists yet, so the
noise is an argument of the estimate, and the margins above are given at
three values.

5.2 Speed
---------

On one core (``taskset -c 0``), 80,000 cycles on the long fibre at 100 ppm
took 1.43 CPU s with the controls changed every cycle (56,000 cycles a
second) and 1.58 CPU s with fixed controls (51,000 cycles a second). A slice
is built in 0.12 s. These figures predate the noise. On a later, shared
machine (one core, other jobs running) the model with noise took 2.6 to
4.0 CPU s for the same 80,000 cycles at fixed controls, against 2.4 CPU s for
the model before the noise, and a slice was built in 0.25 s. The step term of
the error threshold (section 1.5), one more evaluation for each of the 8
error decisions of a cycle, left the same run at 2.33 CPU s, as without it
(two runs each on one core on 23 Dec, a scratch timing loop of
``Slice.cycle`` at typ on the long fibre, not committed). The normal
numbers are drawn 256 cycles at a time to keep the generator's overhead
small. The kernels are compiled on first use and kept in
numba's cache, which takes about 0.3 s to load.

5.3 Known differences
---------------------

The apsec form cannot reach the longest measured delays alone. A first-order
all-pass has at most 1/(2 pi f) = 159 ps of group delay at 1 GHz, and code 7
measures 165 ps at typical and 177 ps at slow. tau is therefore fitted as a
line in the code (the bank is binary weighted) together with one pole shared
by every code, and then solved again for each code so that every measured
delay is repeated exactly. Before that step the line leaves residuals of
0.7 ps at most over the four corners. The pole it needs (10.97 GHz at typical) gives 0.91 G at 5 GHz,
while the bench measures 0.96 to 1.08 G over the codes, so the model loses
about 5% a section at 5 GHz on the longest codes. A fit to the .ac response
will weigh gain and phase together.

The tap gains use the DC slope of the tap summer (1.453), which npn13G2
self-heating lifts about 5% over its gain at 1 GHz (1.386). This accounts for
part of the higher cursor against the lane's .ac fit, which runs without
self-heating.

The slicer hysteresis (2.2 mV), the board's AC coupling (10 us) and the TIA's
own compression are left out.

5.4 Bench model
---------------

``benches/model.py`` fits and trains on its own at typ, for the row
train_long_typ that the tap-sign fault is aimed at. The rows train_long,
train_short and timing_margin are read from the lane bench at every corner
(lane_long), which makes the same trainings and margin estimate on the model
that it fits for its own codes (doc/notes/lane.rst, section 3), so no corner
fits the model twice. Both benches call the same functions of
``benches/training.py`` (``rated_jobs``, ``rated_figures``). At its corner
the model bench fits the model to block runs (``viotap.fit.fit_blocks``), trains the RTL on
the fitted model in Icarus over the long and the short fibre at 100 ppm, in
two Icarus runs, each from reset and side by side where the machine has an
idle core (``benches/training.py``; until
commit f02e291 the short fibre trained after the long one in the same run,
where its lock came 1.6 ns earlier than from its own reset, 334.2416 against
334.2432 us at typ, with the same codes), runs the .noise deck at the long
fibre's trained
codes and estimates the timing margin (``eye.timing_margin``). It prints
``train_long_us``, ``train_short_us`` and ``margin_ui``. A training run that
never locks, or whose decisions break the PRBS7 recurrence after lock, prints
the length it ran (600 us) instead of a lock time; tests/test_training.py
holds this. With no trained codes the margin prints 0.

The ``.ci/run`` run at commit 169bcc0 gives 334.2 us (long) and 334.24 us
(short) at every corner, and margins of 0.291, 0.347, 0.271 and 0.218 UI at
typ, slow, fast and cold. Under the tap-sign fault (tests/faults/tap_sign.patch)
the fitted main cursor is negative, neither fibre locks and both print
600 us (``benches/model.py`` at typ on a patched copy of the tree at commit
dab31c7, before CI ran the fault).

With the fit's run settings of the note on the model fit (Model parameters
from block runs, section 7), ``signoff sim signoff/viotap.toml model`` at
commit 824d7d3 gives 334.2 us (long) and 334.24 us (short) at typ and at
cold, margins of 0.319 UI (typ) and 0.2982 UI (cold), and ``fit_cpu_s`` of
291 and 346 within ``cpu_s`` of 336 and 390. At commit d4ce07c in the same
session the bench printed the same training times, margins of 0.319 UI (typ)
and 0.2715 UI (cold), ``fit_cpu_s`` of 445 and 1192 and ``cpu_s`` of 494 and
1246. The cold margin moved with the long fibre's trained codes, one step
apart in three taps and the threshold, and is the same on both fits at the
same codes. With the tap-sign fault on a copy of the tree at commit 824d7d3,
neither fibre locks at typ and both print 600 us.

6. Design failures
==================

6.1 Pulse wrapped round the FFT record
--------------------------------------

The first tables were non-zero at both ends of the record. The pre-roll phase
factor had the sign of an advance, so the 2 UI pre-roll moved the pulse's
start before the record's first point. The factor is now exp(-j 2 pi f t0).

6.2 Tables too long for a direct sum
------------------------------------

With the tables cut where every path falls below 1e-5 of its peak, the
trace's slow tail kept about 87 UI on the long fibre. A direct sum would then
cost about 900 multiply-adds a decision for five taps with interpolation. The cut was changed to the 1e-4 share of the
summed ends described in section 1.2, and the per-decision sum was replaced by
the lookup over the PRBS7 period, so the cost of a decision no longer depends
on the table length.

6.3 Longest codes beyond a first-order all-pass
-----------------------------------------------

Solving tau from the 1 GHz group delay alone found no solution for the
longest codes, as described in section 5.3. The shared pole was added to the
fit.

6.4 Test expectations
---------------------

The threshold test first expected the ideal cursor of 163.5 mV, and failed
because the tap's compression brings it to 159.4 mV. The test now expects
that figure, which places the 4 mV LSB between codes 39 and 40. The INL test
first added 2 ps to one code, which is more than a step (1.56 ps), so the
table was no longer monotonic and was refused. It now adds 1 ps.
