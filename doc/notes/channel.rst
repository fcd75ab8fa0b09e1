.. =============================================================================
.. channel.rst: failures met on the channel models
.. =============================================================================

1. Long fibre pulse spread
==========================

``test_long_fibre_pulse_spreads_4_to_5_ui`` fails. The response of
``fibre_long`` to a rectangular pulse of one UI stays above 5% of its peak for
3.84 UI (``tests/cases/fibre_pulse.sp``, typical corner), and the
specification describes the long fibre's pulse as spreading over four to five
UI. The simulated pulse agrees with the ``viotap.channel`` model to 2.8e-6 of
its peak, so the library matches its definition and the shortfall comes from
the definition itself: a 9 dB Bessel low-pass with a second mode of 0.4 at
150 ps.

No fix has been applied. The channel is fixed by the specification, and the
5% rule was kept rather than chosen to pass. The spread reaches 4.15 UI at
2% of the peak, 3.90 UI with the source's 25 ps edges and 3.9998 UI with the
edges and the 3 cm trace (model figures). The test stays in as a listed miss
until the definition of the spread or of the channel is settled.

2. Differential vectors in ngspice control scripts
==================================================

``linearize v(outp, outn)`` and ``wrdata`` of the same vector failed in the
first trace run, because the control parser split the argument at the comma.
The difference is now formed first (``let pulse = v(outp) - v(outn)``) and
that vector is linearised and written.
