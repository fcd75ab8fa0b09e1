# ==============================================================================
# training.py: the logic trained on the fitted model, for benches
# ==============================================================================
import collections
import functools
import json
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import logic  # noqa: E402
from viotap import channel, model  # noqa: E402

MODULE      = "bench_cases"
PI_CODES    = model.PI_CODES
RATED_PPM   = 100.0            # frequency offset of the training rows
JITTER_RMS  = 1e-12            # random jitter of the margin estimate
SHORT_MODE  = 0
FIBRE_MODES = {"short": SHORT_MODE}    # the long fibre trains in the reset slot


class TrainingError(RuntimeError):
    pass


# ==============================================================================
# Runs
# ==============================================================================
def run_entry(fibre, ppm, seed=1, mode=None):
    """A run of train(); a bench fibre takes its own channel-mode slot unless mode is given.

    fibre is a name in channel.FIBRES, a Fibre or its dict.
    """
    try:
        fibre = channel.fibre_from(fibre)
    except ValueError as error:
        raise TrainingError(str(error)) from error
    named = channel.FIBRES.get(fibre.name) == fibre
    entry = {"fibre": fibre.name if named else channel.fibre_dict(fibre), "ppm": float(ppm),
             "seed": int(seed)}
    if mode is None and named:
        mode = FIBRE_MODES.get(fibre.name)
    if mode is not None:
        if isinstance(mode, bool) or mode not in (0, 1):
            raise TrainingError(f"channel mode {mode!r} is not 0 or 1")
        entry["mode"] = mode
    return entry


def train(folder, parameters, runs, latency=False):
    """Train the RTL on the model once per run, in one Icarus simulation.

    runs is a list of {"fibre", "mode", "ppm", "seed"} (see run_entry); a run
    without a mode trains in the slot that reset selects. Returns the result
    of each run and the figures that the cases recorded (rtl_latency_ns with
    latency).
    """
    import runner
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    setting = folder / "parameters.json"
    setting.write_text(parameters.to_json())
    result = folder / "training.json"
    figures = folder / "figures.jsonl"
    for path in (result, figures, folder / "results.xml"):
        path.unlink(missing_ok=True)
    cases = ["train"] + (["word_latency"] if latency else [])
    environment = {"TRAIN_PARAMETERS": str(setting), "TRAIN_RUNS": json.dumps(runs),
                   "TRAIN_RESULT": str(result)}
    try:
        xml = runner.run(folder, cases, figures, module=MODULE, environment=environment)
        ran, failed = logic.parse_results(xml)
        recorded = logic.read_figures(figures)
    except logic.BenchError as error:
        raise TrainingError(str(error)) from error
    missing = sorted(set(cases) - set(ran))
    if missing or failed:
        raise TrainingError(f"training cases missing {missing}, failed {failed} "
                            f"(see {folder / 'sim.log'})")
    results = read_results(result, len(runs))
    if latency and "rtl_latency_ns" not in recorded:
        raise TrainingError("the word latency case recorded no latency")
    return results, recorded


def read_results(path, count):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TrainingError(f"no training results in {path}")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TrainingError(f"unreadable training results {path}") from error
    if not isinstance(results, list) or len(results) != count:
        raise TrainingError(f"{path} holds {len(results) if isinstance(results, list) else 0} "
                            f"runs, expected {count}")
    return results


# ==============================================================================
# Figures
# ==============================================================================
def cpu_seconds():
    """CPU seconds of this bench and every simulator it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def training_us(result):
    """Reset to lock (us); a run that never locked, or locked falsely, gives its length.

    A lock after which the decisions still break the PRBS7 recurrence is not
    a trained link.
    """
    for key in ("locked", "run_ns"):
        if key not in result:
            raise TrainingError(f"training result without {key}")
    run_us = float(result["run_ns"]) / 1e3
    if not run_us > 0:
        raise TrainingError("training run of no length")
    if not result["locked"]:
        return run_us
    if "errors" not in result or "lock_ns" not in result or result["lock_ns"] is None:
        raise TrainingError("a locked run without its lock time or error count")
    if int(result["errors"]) or int(result.get("wide_moves", 0)):
        return run_us
    lock_us = float(result["lock_ns"]) / 1e3
    if not 0 <= lock_us <= run_us:
        raise TrainingError(f"lock at {lock_us} us outside a {run_us} us run")
    return lock_us


def settled_code(codes):
    """Interpolator code held most often after lock, counted on the circle.

    Codes are weighed with their neighbours, so a dither of one step either
    side picks its middle.
    """
    if not codes:
        raise TrainingError("no interpolator codes after lock")
    counts = collections.Counter(int(code) % PI_CODES for code in codes)
    score = {code: counts[code] * 2 + counts[(code - 1) % PI_CODES]
             + counts[(code + 1) % PI_CODES] for code in counts}
    return max(sorted(score), key=lambda code: score[code])


def trained_controls(result):
    """Codes of a locked run as model Controls."""
    if not result.get("locked"):
        raise TrainingError(f"the logic did not lock on the {result.get('fibre')} fibre "
                            f"in {float(result.get('run_ns', 0)) / 1e3:.1f} us")
    if int(result.get("errors", 1)):
        raise TrainingError(f"{result['errors']} decision errors after lock")
    try:
        controls = model.Controls(int(result["delay_code"]),
                                  tuple(int(tap) for tap in result["taps"]),
                                  int(result["threshold"]), settled_code(result["pi_codes"]))
        model.check_controls(controls)
    except (KeyError, TypeError, ValueError) as error:
        raise TrainingError(f"malformed trained codes: {error}") from error
    return controls


# ==============================================================================
# Training rows
# ==============================================================================
def rated_jobs(folder, parameters):
    """Jobs that train the long and the short fibre at RATED_PPM, each from its
    own reset in an Icarus run of its own, for sidebyside.run()."""
    folder = pathlib.Path(folder)
    return [functools.partial(train, folder / fibre, parameters, [run_entry(fibre, RATED_PPM)])
            for fibre in ("long", "short")]


def rated_figures(block_fit, long_result, short_result):
    """train_long_us, train_short_us and margin_ui with the margin's details."""
    margin_ui, details = timing_margin(block_fit, long_result)
    return {"train_long_us": training_us(long_result),
            "train_short_us": training_us(short_result),
            "margin_ui": margin_ui}, details


def timing_margin(block_fit, result):
    """Timing margin (UI) at a long-fibre run's trained codes, and its details.

    The margin comes from the model's statistical eye with the .noise figure
    at those codes and JITTER_RMS. With no trained codes there is no sampling
    point to hold a margin, so the margin is zero.
    """
    from viotap import eye, fit
    try:
        controls = trained_controls(result)
    except TrainingError as error:
        return 0.0, {"margin_note": str(error)}
    noise = fit.measure_noise(block_fit, controls)
    table = model.tabulate(block_fit.parameters, "long")
    found = eye.timing_margin(table, controls, noise, JITTER_RMS)
    return found.margin_ui, {"noise_rms_mv": noise * 1e3,
                             "statistical_width_ui": found.width_ui,
                             "pi_inl_ps": found.inl * 1e12, "dither_ps": found.dither * 1e12,
                             "margin_codes": [controls.delay_code, *controls.taps,
                                              controls.threshold, controls.pi_code]}
