# ==============================================================================
# bench_cases.py: training runs of the lane and model benches
# ==============================================================================
import json
import os
import pathlib

import cocotb

import link
from logic_cases import CHECK_WORDS, CONTROL, Bench, word_latency  # noqa: F401
from viotap.model import Parameters


def _settings():
    try:
        parameters = Parameters.from_json(
            pathlib.Path(os.environ["TRAIN_PARAMETERS"]).read_text())
        runs = json.loads(os.environ["TRAIN_RUNS"])
        result = pathlib.Path(os.environ["TRAIN_RESULT"])
    except KeyError as error:
        raise link.LinkError(f"{error} is not set") from error
    if not isinstance(runs, list) or not runs:
        raise link.LinkError("TRAIN_RUNS holds no run")
    for run in runs:
        if not isinstance(run, dict) or "fibre" not in run or "ppm" not in run:
            raise link.LinkError(f"run {run!r} needs a fibre and a ppm")
        if run.get("mode") not in (None, 0, 1):
            raise link.LinkError(f"run {run!r}: channel mode must be 0, 1 or absent")
    return parameters, runs, result


@cocotb.test()
async def train(dut):
    """Reset, train to checker lock or the run limit, then read the codes.

    After lock the bench runs CHECK_WORDS more words, counts the decisions
    that break the PRBS7 recurrence and keeps every interpolator code seen.
    """
    parameters, runs, path = _settings()
    results = []
    for run in runs:
        slice_link = link.Link(run["fibre"], float(run["ppm"]), seed=int(run.get("seed", 1)),
                               parameters=parameters,
                               noise_seed=int(run.get("noise_seed", link.NOISE_SEED)))
        bench = Bench(dut, slice_link)
        await bench.reset()
        if run.get("mode") is not None:
            # The logic leaves reset two word clocks after the pin.
            await bench.words(4)
            bench.write(CONTROL, run["mode"])
        locked = await bench.train()
        result = dict(run, locked=locked, lock_ns=bench.lock_ns, run_ns=bench.elapsed_ns(),
                      train_us=bench.training_us(), noise_seed=slice_link.noise_seed,
                      noise_rms_mv=round(parameters.noise_rms * 1e3, 4),
                      jitter_rms_ps=round(parameters.jitter_rms * 1e12, 4),
                      slicer_noise_rms_mv=round(parameters.slicer_noise_rms * 1e3, 4),
                      error_noise_rms_mv=round(parameters.error_noise_rms * 1e3, 4))
        if locked:
            words, codes = [], []
            for _ in range(CHECK_WORDS):
                await bench.word()
                words.append(bench.data)
                codes.append(bench.controls.pi_code)
            observation = bench.observation
            result.update(delay_code=observation.delay_code, taps=list(observation.taps),
                          threshold=observation.threshold, pi_codes=codes,
                          errors=link.self_sync_errors(words),
                          wide_moves=slice_link.wide_moves)
        dut._log.info(f"{run}: {'locked' if locked else 'no lock'} after "
                      f"{result['train_us']:.1f} us")
        results.append(result)
    path.write_text(json.dumps(results, indent=1))
