#!/usr/bin/env python3
# ==============================================================================
# plot_channel.py: channel loss and pulse plot for the datasheet
# ==============================================================================
"""Write doc/plots/channel.png from the channel models of viotap.channel.

The figure is model data of the bench channels (the same equations that
benches/lib/channel.sp is generated from): loss of both fibres and the 3 cm
trace over frequency, and the 1 UI pulse of each fibre.
"""
import pathlib
import sys

import matplotlib
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from viotap import channel  # noqa: E402


def main():
    freq = np.linspace(50e6, 20e9, 400)
    t = np.arange(0, 1.2e-9, 1e-12)
    fig, (loss, pulse) = plt.subplots(1, 2, figsize=(9, 3.4))
    for name in ("short", "long"):
        fibre = channel.FIBRES[name]
        gain = np.abs(channel.fibre_response(fibre, freq))
        loss.plot(freq / 1e9, 20 * np.log10(gain), label=f"{name} fibre")
        pulse.plot(t * 1e12, channel.fibre_pulse(fibre, t), label=f"{name} fibre")
    trace = np.abs(channel.trace_response(freq))
    loss.plot(freq / 1e9, 20 * np.log10(trace), label="3 cm trace")
    loss.axvline(5, color="grey", lw=0.5)
    loss.set_xlabel("frequency (GHz)")
    loss.set_ylabel("gain (dB)")
    loss.legend(fontsize=8)
    pulse.set_xlabel("time (ps)")
    pulse.set_ylabel("1 UI pulse, unit amplitude")
    pulse.legend(fontsize=8)
    fig.suptitle("Bench channels (model of the bench elements)", fontsize=10)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "plots" / "channel.png", dpi=80)


if __name__ == "__main__":
    main()
