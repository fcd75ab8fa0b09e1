# ==============================================================================
# common.py: run and read helpers shared by the block fits
# ==============================================================================
import importlib
import pathlib
import sys

import numpy as np

from viotap import model

ROOT = pathlib.Path(__file__).resolve().parents[2]

# ==============================================================================
# Constants
# ==============================================================================

UI              = model.UI
TAPS            = model.TAPS
DELAY_CODES     = model.DELAY_CODES
FULL_SCALE      = model.TAP_FULL_SCALE
SOURCE_OHM      = 50.0

# ==============================================================================
# Runs and their output
# ==============================================================================


class FitError(RuntimeError):
    pass


def _lane():
    """The lane bench module, for its deck pieces."""
    benches = str(ROOT / "benches")
    if benches not in sys.path:
        sys.path.insert(0, benches)
    return importlib.import_module("lane")


def simulate(circuit, control, folder, name, corner, isothermal=False):
    """One ngspice run in its own folder; any failure raises FitError.

    The run goes through simulate_started() of benches/lane.py, which tries
    the lane's transient starts in turn where the first stops at its first
    time point, or later collapses on a time step too small. Returns the start
    that ran (None for a deck without one) and the factor of its largest step.
    """
    lane = _lane()
    try:
        return lane.simulate_started(circuit, control, folder, name, corner,
                                     lane.ngrun.CELLS, isothermal)
    except (lane.BenchError, OSError) as error:
        raise FitError(str(error)) from error


def read_columns(path, columns, rows=None):
    """A wrdata table as an array; missing, short or garbled files raise FitError."""
    path = pathlib.Path(path)
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"unreadable run output {path}: {error}") from error
    if data.shape[1] != columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: expected {columns} finite columns, found shape {data.shape}")
    if rows is not None and data.shape[0] != rows:
        raise FitError(f"{path}: {data.shape[0]} rows, expected {rows}")
    return data

# ==============================================================================
# Deck pieces
# ==============================================================================


def transient_start():
    """Bias block and a transient operating point for the transient decks.

    The bias block with self-heating reaches no DC operating point beside the
    clock cells, so these decks start as the lane does (start_lines() of
    benches/lane.py) from the end of a 300 ns transient from 0 V, with the
    real bias block. Whether the npn13G2 card lets that transient through
    depends on its step sequence: at the lane's 0.2 ns steps it stopped at its
    first time point in the slow corner's interpolator and slicer decks, and at
    0.1 ns in the fast corner's interpolator deck, so simulate() tries the
    lane's starts in turn. Returns the deck lines and the control line
    that goes before the transient.
    """
    lane = _lane()
    option, _ = lane.start_lines()
    return "\n".join([lane.bias_instance(), option]), lane.OPTRAN


def _alter(levels):
    return [f"alter v{pin} dc = {value}" for pin, value in levels.items()]


def _pwl(points, scale=1.0):
    pairs = [f"{time:.6e} {value * scale:.6e}" for time, value in points]
    rows = [" ".join(pairs[start:start + 4]) for start in range(0, len(pairs), 4)]
    return "PWL(\n" + "".join(f"+ {row}\n" for row in rows) + "+ )"
