# ==============================================================================
# __init__.py: model parameters from block runs at one corner
# ==============================================================================
"""Fill a model parameter set at one corner from ngspice runs of the cells."""
from viotap.fit.common import FitError, read_columns, simulate
from viotap.fit.corner import (agreement, block_figures, fit_blocks, measure_noise,
                               parse_codes)
from viotap.fit.equaliser import (AC_FALLBACK, AC_LINES, AC_OPTION, AC_STEP, BAND_LINES,
                                  FIT_BAND, SOLVE_RESIDUAL, TAP_SIGNS, Transfers, ac_deck,
                                  fit_equaliser, fit_poles, fit_section, fit_termination,
                                  linear_tap_table, measured_table, model_eye,
                                  read_transfers, run_ac, solve_taps)
from viotap.fit.interpolator import (PI_READ, analyse_pi, circular_mean, phase_table,
                                     pi_switch_time, wrap)
from viotap.fit.ladder import (ServiceFit, analyse_ladder, ladder_deck, ladder_plan,
                               service_plan)
from viotap.fit.noise import noise_deck, noise_rms
from viotap.fit.slicer import (SLICER_VERNIER_BITS, SLICER_VERNIER_UI, THRESHOLD_CODES,
                               analog_threshold, analyse_slicer, crossings, preamp_linear,
                               sampling_instant, slicer_deck, slicer_plan)
