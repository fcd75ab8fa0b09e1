#!/usr/bin/env python3
# ==============================================================================
# model.py: model fitted at one corner, training times and margin
# ==============================================================================
"""Fit the model to block runs at the bench's corner, train the logic on it
over both fibres with a 100 ppm offset, and estimate the long fibre's timing
margin from a statistical eye with the .noise figure and 1 ps rms jitter.
"""
import argparse
import functools
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import training  # noqa: E402
from viotap import eye, fit, model, sidebyside  # noqa: E402

PPM        = 100.0
JITTER_RMS = 1e-12
RUNS       = [training.run_entry("long", PPM), training.run_entry("short", PPM)]


def margin(block_fit, result):
    """Timing margin (UI) at the long run's trained codes, and its details.

    With no trained codes there is no sampling point to hold a margin, so
    the margin is zero.
    """
    try:
        controls = training.trained_controls(result)
    except training.TrainingError as error:
        return 0.0, {"margin_note": str(error)}
    noise = fit.measure_noise(block_fit, controls)
    table = model.tabulate(block_fit.parameters, "long")
    found = eye.timing_margin(table, controls, noise, JITTER_RMS)
    return found.margin_ui, {"noise_rms_mv": noise * 1e3,
                             "statistical_width_ui": found.width_ui,
                             "pi_inl_ps": found.inl * 1e12, "dither_ps": found.dither * 1e12,
                             "margin_codes": [controls.delay_code, *controls.taps,
                                              controls.threshold, controls.pi_code]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--rundir")
    args = parser.parse_args()
    rundir = pathlib.Path(args.rundir or os.environ.get("SIGNOFF_DIR")
                          or ROOT / "runs" / f"model_{args.corner}").resolve()
    rundir.mkdir(parents=True, exist_ok=True)

    block_fit = fit.fit_blocks(rundir / "fit", args.corner)
    figures, details = fit.block_figures(block_fit)
    # The two fibres train in Icarus runs of their own, each from reset, side
    # by side where the machine has an idle core.
    trained = sidebyside.run([
        functools.partial(training.train, rundir / "train" / run["fibre"],
                          block_fit.parameters, [run]) for run in RUNS])
    results = [found[0][0] for found in trained]
    long_us = training.training_us(results[0])
    short_us = training.training_us(results[1])
    margin_ui, found = margin(block_fit, results[0])

    summary = {"corner": args.corner, "figures": figures, "details": details,
               "training": results, "margin": found, "cpu_s": block_fit.cpu}
    (rundir / "summary.json").write_text(json.dumps(summary, indent=1, default=float))
    (rundir / "parameters.json").write_text(block_fit.parameters.to_json())

    print(f"train_long_us = {long_us:.2f}")
    print(f"train_short_us = {short_us:.2f}")
    print(f"margin_ui = {margin_ui:.4f}")
    for result, name in zip(results, ("long", "short")):
        print(f"{name}_locked = {int(bool(result['locked']))}")
        if result.get("locked"):
            print(f"{name}_delay_code = {result['delay_code']}")
            print(f"{name}_errors_after_lock = {result['errors']}")
    for key in ("noise_rms_mv", "statistical_width_ui"):
        if key in found:
            print(f"{key} = {found[key]:.4g}")
    print(f"train_noise_seed = {results[0]['noise_seed']}")
    print(f"train_noise_rms_mv = {results[0]['noise_rms_mv']:.4g}")
    for key in ("clock_delay_ps", "threshold_lsb_mv", "error_shift_mv", "error_history_mv",
                "error_step", "slicer_noise_rms_mv", "error_noise_rms_mv",
                "tap0_gain", "section_delay_long_ps"):
        print(f"{key} = {figures[key]:.4g}")
    print(f"fit_cpu_s = {sum(block_fit.cpu.values()):.0f}")
    print(f"cpu_s = {training.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, training.TrainingError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
