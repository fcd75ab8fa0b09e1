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

SHORT_MODE = 0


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
                               parameters=parameters)
        bench = Bench(dut, slice_link)
        await bench.reset()
        if run["fibre"] == "short":
            await bench.words(4)
            bench.write(CONTROL, SHORT_MODE)
        locked = await bench.train()
        result = dict(run, locked=locked, lock_ns=bench.lock_ns, run_ns=bench.elapsed_ns(),
                      train_us=bench.training_us())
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
