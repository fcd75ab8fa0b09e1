# ==============================================================================
# corner.py: every block run at one corner and the parameters
# ==============================================================================
"""Fill a model parameter set at one corner from ngspice runs of the cells."""
import argparse
import dataclasses
import json
import os
import pathlib
import sys

import numpy as np

from viotap import eye, model, sidebyside
from viotap.fit.common import SOURCE_OHM, FitError, _lane, simulate
from viotap.fit.equaliser import (AC_LINES, BAND_LINES, EqualiserFit, Transfers, fit_equaliser,
                                  linear_tap_table, measured_table, model_eye, read_transfers,
                                  run_ac)
from viotap.fit.interpolator import PhaseFit, analyse_pi, pi_deck, wrap
from viotap.fit.ladder import ServiceFit, analyse_ladder, ladder_deck, service_plan
from viotap.fit.noise import analyse_noise, analyse_slicer_noise, noise_deck, slicer_noise_deck
from viotap.fit.slicer import SlicerFit, analyse_slicer, slicer_deck, slicer_plan

# ==============================================================================
# Parameters
# ==============================================================================


def assemble(corner, equaliser, slicers, phases, service, noise, slicer_noise):
    """The corner's Parameters from the fits, the rms noise (V) and the slicers' own noise.

    Tap compression is not in any of these runs, so tap_saturation keeps the
    tap summer bench's figure of the corner.
    """
    nominal = model.nominal_parameters(corner)
    try:
        return model.Parameters(
            corner=corner,
            emf_vppd=model.SOURCE_EMF_VPPD,
            source_ohm=SOURCE_OHM,
            termination_ohm=equaliser.termination_ohm,
            pad_capacitance=equaliser.pad_capacitance,
            edge=model.SOURCE_EDGE,
            inbuf_gain=equaliser.inbuf_gain,
            inbuf_poles=equaliser.inbuf_poles,
            section_gain=equaliser.section_gain,
            section_tau=equaliser.section_tau,
            section_pole=equaliser.section_pole,
            tap_gain=linear_tap_table(equaliser.tap_full_scale),
            tap_saturation=nominal.tap_saturation,
            tia_gain=1.0,
            tia_poles=equaliser.tia_poles,
            data_offset=slicers.data_offset,
            error_offset=slicers.error_offset,
            threshold_lsb=slicers.threshold_lsb,
            error_skew=slicers.error_skew,
            pi_phase=phases.pi_phase,
            clock_delay=phases.code0_delay + slicers.data_instant,
            noise_rms=noise,
            slicer_noise_rms=slicer_noise.data,
            error_noise_rms=slicer_noise.error,
            jitter_rms=model.JITTER_RMS,
            error_shift=service.shift,
            error_history=service.history,
            error_step=service.step,
            error_linear=slicers.linear,
        )
    except ValueError as error:
        raise FitError(f"the fitted parameters are not valid: {error}") from error


@dataclasses.dataclass
class Agreement:
    eye_height: float          # model, best phase (V)
    eye_width_ui: float
    eye_phase: float           # best phase after the symbol boundary, modulo a UI (s)
    sampling_phase: float      # the code's sampling instant, modulo a UI (s)
    height_at_code: float      # model eye at that instant (V)


def agreement(parameters, controls, fibre="long"):
    """The model's eye at the given codes, measured as the lane measures its own.

    The bench clock's edges are taken at the symbol boundaries of the source,
    as in the lane bench, where both sit 20.8 ps after a whole 100 ps.
    """
    table = model.tabulate(parameters, fibre)
    found, first = model_eye(table, controls)
    ui = parameters.ui
    pi_code = model.check_controls(controls)[3]
    sampling = float(np.mod(parameters.clock_delay + parameters.pi_phase[pi_code], ui))
    heights = found["heights"]
    index = int(np.round(np.mod(sampling - first, ui) / ui * heights.size)) % heights.size
    return Agreement(found["height"], found["width_ui"],
                     float(np.mod(first + found["phase"], ui)), sampling, float(heights[index]))

# ==============================================================================
# All runs at one corner
# ==============================================================================


def children_cpu():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@dataclasses.dataclass
class BlockFit:
    folder: pathlib.Path
    corner: str
    vdd: float
    parameters: model.Parameters
    transfers: Transfers
    equaliser: EqualiserFit
    slicers: SlicerFit
    service: ServiceFit
    phases: PhaseFit
    noise_codes: model.Controls
    cpu: dict
    starts: dict


def fit_blocks(folder, corner, lines=BAND_LINES):
    """The equaliser, slicer, ladder, interpolator and noise runs at one corner.

    The benches take the .ac lines up to FIT_BAND, which are all that the
    fits read. The command line takes the long grid for measured_table().
    The noise run takes the delay code and taps that the corner's nominal
    parameters pick on the long fibre.
    """
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lane = _lane()
    if corner not in lane.ngrun.corners():
        raise FitError(f"unknown corner {corner!r}")
    _, vdd = lane.corner_supplies(corner)
    starts = {}

    def run(name, deck, isothermal=False):
        starts[name] = simulate(*deck, folder / name, name, corner, isothermal)

    # The runs go side by side where the machine has an idle core (see
    # viotap/sidebyside.py), each ngspice on one thread in its own folder: the
    # interpolator run, which takes longest and also gives the clock path, the
    # slicer run and then the ladder run that its thresholds plan, the
    # equaliser's .ac runs and the two noise runs. The equaliser's noise run
    # takes the codes that the corner's nominal parameters pick on the long
    # fibre, so that a fit of a faulty block still runs and reaches training.
    nominal = model.nominal_parameters(corner)
    best = eye.best_fit(model.tabulate(nominal, "long"))[0]
    codes = model.Controls(best.delay_code, best.taps, 0, 0)

    def equaliser_runs():
        def isothermal(name, deck):
            run(name, deck, isothermal=True)
        transfers = read_transfers(run_ac(isothermal, folder, vdd, lines), lines)
        return transfers, fit_equaliser(transfers)

    def slicer_runs():
        plan = slicer_plan()
        run("slicer", slicer_deck(vdd, plan))
        slicers = analyse_slicer(folder / "slicer", plan)
        ladders = service_plan(slicers)
        run("ladder", ladder_deck(vdd, ladders))
        return slicers, analyse_ladder(folder / "ladder", ladders, slicers.error_instant)

    def pi_run():
        run("pi", pi_deck(vdd))
        return analyse_pi(folder / "pi")

    def noise_run():
        run("noise", noise_deck(vdd, codes), isothermal=True)
        run("slicer_noise", slicer_noise_deck(vdd), isothermal=True)
        return analyse_noise(folder / "noise"), analyse_slicer_noise(folder / "slicer_noise")

    start = children_cpu()
    try:
        phases, (slicers, service), (transfers, equaliser), (noise, slicer_noise) = \
            sidebyside.run([pi_run, slicer_runs, equaliser_runs, noise_run])
    finally:
        cpu = {"blocks": children_cpu() - start}
    parameters = assemble(corner, equaliser, slicers, phases, service, noise, slicer_noise)
    return BlockFit(folder, corner, vdd, parameters, transfers, equaliser, slicers, service,
                    phases, codes, cpu,
                    {name: {"start": start, "step_factor": factor}
                     for name, (start, factor) in starts.items() if start or factor != 1})


def measure_noise(block_fit, controls, name="noise_at_codes"):
    """rms noise at the slicer input at the controls' codes (V)."""
    start = children_cpu()
    simulate(*noise_deck(block_fit.vdd, controls), block_fit.folder / name, "noise",
             block_fit.corner, isothermal=True)
    block_fit.cpu[name] = children_cpu() - start
    return analyse_noise(block_fit.folder / name)


def block_figures(block_fit):
    """Printed figures and details of the block fits alone."""
    parameters, equaliser = block_fit.parameters, block_fit.equaliser
    slicers, phases = block_fit.slicers, block_fit.phases
    gains = equaliser.tap_full_scale
    delays = model.section_delay(parameters.section_tau, 2 * np.pi * parameters.section_pole)
    figures = {
        "termination_ohm": equaliser.termination_ohm,
        "pad_capacitance_ff": equaliser.pad_capacitance * 1e15,
        "inbuf_gain": equaliser.inbuf_gain,
        "tap0_gain": gains[0],
        "tap_ratio": float(np.mean(gains[1:]) / gains[0]),
        "tia_pole_ghz": equaliser.tia_poles[0] / 1e9,
        "section_gain_min": float(parameters.section_gain.min()),
        "section_gain_max": float(parameters.section_gain.max()),
        "section_delay_short_ps": float(delays[0] * 1e12),
        "section_delay_long_ps": float(delays[-1] * 1e12),
        "section_error_max_pct": float(np.max(equaliser.errors["sections"]) * 100),
        "tap_error_max_pct": float(np.max(equaliser.errors["taps"]) * 100),
        "data_offset_mv": slicers.data_offset * 1e3,
        "data_hysteresis_mv": slicers.data_hysteresis * 1e3,
        "error_offset_mv": slicers.error_offset * 1e3,
        "error_hysteresis_mv": slicers.error_hysteresis * 1e3,
        "threshold_lsb_mv": slicers.threshold_lsb * 1e3,
        "threshold_line_error_mv": slicers.threshold_line_error * 1e3,
        "sampling_instant_ps": slicers.data_instant * 1e12,
        "error_skew_ps": slicers.error_skew * 1e12,
        "pi_inl_ps": parameters.pi_inl() * 1e12,
        "pi_step16_ps": float(phases.pi_phase[16] * 1e12),
        "pi_edge_spread_ps": phases.spread * 1e12,
        "pi_code0_delay_ps": phases.code0_delay * 1e12,
        "clock_delay_ps": parameters.clock_delay * 1e12,
        "noise_rms_mv": parameters.noise_rms * 1e3,
        "slicer_noise_rms_mv": parameters.slicer_noise_rms * 1e3,
        "error_noise_rms_mv": parameters.error_noise_rms * 1e3,
        "error_shift_mv": block_fit.service.shift * 1e3,
        "error_history_mv": block_fit.service.history * 1e3,
        "error_step": block_fit.service.step,
        "error_linear_mv": slicers.linear * 1e3,
        "ladder_residual_mv": block_fit.service.residual * 1e3,
        "ladder_misfits": block_fit.service.misfits,
        "held_back_misses": block_fit.service.misses,
        "held_back_worst_lsb": block_fit.service.worst,
    }
    details = {
        "section_delay_ps": (delays * 1e12).tolist(),
        "section_errors": equaliser.errors["sections"],
        "tap_errors": equaliser.errors["taps"],
        "tap_solve_residual": block_fit.transfers.residual,
        "inbuf_error": equaliser.errors["inbuf"],
        "termination_error": equaliser.errors["termination"],
        "tap_full_scale": gains.tolist(),
        "preamp_thresholds_mv": {code: value * 1e3
                                 for code, value in slicers.preamp_thresholds.items()},
        "decision_thresholds_mv": {code: value * 1e3
                                   for code, value in slicers.decision_thresholds.items()},
        "instant_misses": list(slicers.misses),
        "preamp_swing_mv": slicers.preamp_swing * 1e3,
        "pi_wrap_step_ps": phases.wrap_step * 1e12,
        "ladder_crossings": block_fit.service.crossings.tolist(),
        "ladder_strobes": block_fit.service.rows.tolist(),
        "starts": block_fit.starts,
    }
    return figures, details


def fit_corner(folder, corner):
    """Every block run at one corner in folder: the Parameters, the printed figures and details.

    The eye comparison takes the codes of the fit's noise run.
    """
    block_fit = fit_blocks(folder, corner, AC_LINES)
    parameters = block_fit.parameters
    table = model.tabulate(parameters, "long")
    codes = block_fit.noise_codes

    # fitted blocks against the measured transfers themselves
    measured = measured_table(parameters, block_fit.transfers, "long")
    fitted_eye = model_eye(table, codes)[0]["height"]
    measured_eye = model_eye(measured, codes)[0]["height"]

    figures, details = block_figures(block_fit)
    figures.update({
        "noise_delay_code": codes.delay_code,
        "fit_eye_mv": fitted_eye * 1e3,
        "measured_transfer_eye_mv": measured_eye * 1e3,
        "fit_table_error_pct": (fitted_eye - measured_eye) / measured_eye * 100,
        "fit_cpu_s": sum(block_fit.cpu.values()),
    })
    details.update(noise_taps=list(codes.taps), cpu_s=block_fit.cpu)
    return parameters, figures, details


def parse_codes(text):
    """Controls from 'delay,t0,t1,t2,t3,t4,threshold,pi'."""
    try:
        values = [int(value) for value in text.split(",")]
    except ValueError as error:
        raise FitError(f"codes must be eight integers: {text!r}") from error
    if len(values) != 8:
        raise FitError(f"codes must be eight integers: {text!r}")
    controls = model.Controls(values[0], tuple(values[1:6]), values[6], values[7])
    try:
        model.check_controls(controls)
    except ValueError as error:
        raise FitError(str(error)) from error
    return controls


def comparison(parameters, controls, lane_eye):
    """Model and nominal-model eyes at the lane's codes against the lane's eye (V)."""
    fitted = agreement(parameters, controls)
    nominal = agreement(model.nominal_parameters(parameters.corner), controls)
    ui = parameters.ui
    figures = {
        "model_eye_height_mv": fitted.eye_height * 1e3,
        "model_eye_width_ui": fitted.eye_width_ui,
        "model_eye_at_code_mv": fitted.height_at_code * 1e3,
        "model_sampling_offset_ui": float(wrap(fitted.sampling_phase - fitted.eye_phase) / ui),
        "nominal_eye_height_mv": nominal.eye_height * 1e3,
        "nominal_eye_width_ui": nominal.eye_width_ui,
        "nominal_sampling_offset_ui": float(wrap(nominal.sampling_phase - nominal.eye_phase)
                                            / ui),
    }
    if lane_eye is not None:
        figures["model_error_pct"] = (fitted.eye_height - lane_eye) / lane_eye * 100
        figures["nominal_error_pct"] = (nominal.eye_height - lane_eye) / lane_eye * 100
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--out", required=True, help="run folder; parameters.json lands here")
    parser.add_argument("--compare", metavar="CODES",
                        help="lane codes delay,t0,t1,t2,t3,t4,threshold,pi to compare eyes at")
    parser.add_argument("--lane-eye-mv", type=float,
                        help="the transistor lane's eye height at those codes")
    args = parser.parse_args(argv)

    try:
        controls = parse_codes(args.compare) if args.compare else None
        folder = pathlib.Path(args.out).resolve()
        parameters, figures, details = fit_corner(folder, args.corner)
        if controls is not None:
            lane_eye = None if args.lane_eye_mv is None else args.lane_eye_mv * 1e-3
            figures.update(comparison(parameters, controls, lane_eye))
    except (FitError, ValueError, OSError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1

    (folder / "parameters.json").write_text(parameters.to_json())
    (folder / "figures.json").write_text(json.dumps({**figures, **details}, indent=1,
                                                    default=float))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0
