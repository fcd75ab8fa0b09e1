#!/usr/bin/env python3
# ==============================================================================
# model.py: model fitted at one corner, training times and margin
# ==============================================================================
"""Fit the model to block runs at the bench's corner, train the logic on it
over both fibres with a 100 ppm offset, and estimate the long fibre's timing
margin from a statistical eye with the .noise figure and 1 ps rms jitter.

The lane bench prints the same figures at every corner; this bench runs at
typ alone, for the row that the circuit fault on the model is aimed at.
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
from viotap import fit, sidebyside  # noqa: E402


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
    # The two fibres train side by side where the machine has an idle core.
    results = [found[0][0] for found in sidebyside.run(
        training.rated_jobs(rundir / "train", block_fit.parameters))]
    rated, found = training.rated_figures(block_fit, *results)

    summary = {"corner": args.corner, "figures": figures, "details": details,
               "training": results, "margin": found, "cpu_s": block_fit.cpu}
    (rundir / "summary.json").write_text(json.dumps(summary, indent=1, default=float))
    (rundir / "parameters.json").write_text(block_fit.parameters.to_json())

    print(f"train_long_us = {rated['train_long_us']:.2f}")
    print(f"train_short_us = {rated['train_short_us']:.2f}")
    print(f"margin_ui = {rated['margin_ui']:.4f}")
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
