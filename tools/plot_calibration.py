#!/usr/bin/env python3
"""Plot the clock frequency and the DAC code through one calibration from a clock-bench waveform."""

import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bandtrim import measure
from bandtrim.clock import BITS

WINDOW = 0.5e-6  # frequency is averaged over this many seconds of edges


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="clock.dat left by the clock bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    waves = measure.read_waveforms(args.waveform, ["clk_out", "en", *BITS, "done"])
    time = waves["time"]
    half = args.vdd / 2
    enable = measure.first_rise(time, waves["en"], half)

    starts = np.arange(enable, time[-1] - WINDOW, WINDOW)
    frequency = []
    for start in starts:
        try:
            frequency.append(measure.frequency(time, waves["clk_out"], half, start, start + WINDOW) / 1e6)
        except measure.MeasurementError:
            frequency.append(np.nan)  # the clock has not started yet
    codes = [measure.code_at(time, [waves[bit] for bit in BITS], start + WINDOW / 2, half) for start in starts]
    done = measure.first_rise(time, waves["done"], half)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    micro = (starts + WINDOW / 2 - enable) * 1e6
    top.plot(micro, frequency, color="tab:blue")
    target = measure.TARGET_HZ / 1e6
    top.axhspan(target * 0.97, target * 1.03, color="tab:green", alpha=0.15, label="12 MHz +-3 %")
    top.axvline((done - enable) * 1e6, color="grey", linestyle="--", label="done")
    top.set_ylabel("f (MHz)")
    top.legend(loc="lower right", fontsize=8)
    bottom.step(micro, codes, where="mid", color="tab:orange")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time from EN (us)")
    if args.title:
        top.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
