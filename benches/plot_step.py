#!/usr/bin/env python3
# ==============================================================================
# plot_step.py : opamp recovery and settling step as a PNG
# ==============================================================================
"""Slowest 0.5 V step of the opamp_step deck, timed by the deck's own rule.

The input is the deck's wrdata file: time and differential output of HPF1
stage 1, HPF1 stage 2, HPF2 stage 1 and HPF2 stage 2, as four time/value
column pairs.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

STAGES = ["HPF1 opamp, output stage 1", "HPF1 opamp, output stage 2", "HPF2 opamp, output stage 1",
          "HPF2 opamp, output stage 2"]
PERIOD     = 400e-9
READ_AFTER = 193e-9
BAND       = 1e-3
LIMIT_NS   = 150.0

# 0.5 V steps of the deck: stage 1 is active from 1000 ns, stage 2 from 800 ns
STEP_STARTS = {
    0: [1000e-9, 1000e-9 + 2 * PERIOD],
    1: [800e-9 + PERIOD, 800e-9 + 3 * PERIOD],
}


class StepError(ValueError):
    """A waveform file that cannot be read."""


def read_outputs(path):
    """Time and the four differential outputs, as arrays."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StepError(f"{path}: cannot read ({error.strerror})") from error
    if not text.strip():
        raise StepError(f"{path}: empty")
    try:
        data = np.loadtxt(text.splitlines(), ndmin=2)
    except ValueError as error:
        raise StepError(f"{path}: garbled ({error})") from error

    if data.shape[1] != 2 * len(STAGES):
        raise StepError(f"{path}: {data.shape[1]} columns, expected {2 * len(STAGES)}")
    if not np.all(np.isfinite(data)):
        raise StepError(f"{path}: value not finite")
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise StepError(f"{path}: time columns differ")
    if np.any(np.diff(time) <= 0):
        raise StepError(f"{path}: time does not increase")
    return time, [data[:, column] for column in range(1, data.shape[1], 2)]


def settle(time, output, start):
    """Final value, and ns from start to the last point outside 0.1 % of it."""
    read = start + READ_AFTER
    if time[0] > start or time[-1] < read:
        raise StepError(f"waveform does not cover {start * 1e9:.0f} to {read * 1e9:.0f} ns")
    final = float(np.interp(read, time, output))
    window = (time > start) & (time < read)
    outside = window & (np.abs(output - final) > BAND * abs(final))
    last = time[outside].max() if np.any(outside) else start
    return final, (last - start) * 1e9


def slowest(time, outputs):
    """Stage, start, final value and settling time of the slowest 0.5 V step."""
    steps = []
    for stage, output in enumerate(outputs):
        for start in STEP_STARTS[stage % 2]:
            final, ns = settle(time, output, start)
            steps.append((ns, stage, start, final))
    ns, stage, start, final = max(steps)
    return stage, start, final, ns


def main(waveform, picture):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, outputs = read_outputs(waveform)
    stage, start, final, ns = slowest(time, outputs)
    window = (time >= start - 10e-9) & (time <= start + READ_AFTER)
    since = (time[window] - start) * 1e9
    output = outputs[stage][window]
    error = np.maximum(np.abs(output - final) / abs(final) * 100, 1e-4)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4),
                                          gridspec_kw={"height_ratios": [1, 1.6]})
    upper.plot(since, output, linewidth=0.9)
    upper.set_ylabel("output (V)")
    upper.grid(True, linewidth=0.3)

    lower.semilogy(since, error, linewidth=0.9)
    lower.axhline(BAND * 100, color="red", linewidth=0.8, linestyle="--", label="0.1 % band")
    lower.axvline(LIMIT_NS, color="black", linewidth=0.8, linestyle=":", label="150 ns limit")
    lower.axvline(ns, color="green", linewidth=0.8, label=f"settled, {ns:.1f} ns")
    lower.set_ylim(1e-3, 200)
    lower.set_xlabel("time from the output stage's enable edge (ns)")
    lower.set_ylabel("error (% of final)")
    lower.grid(True, linewidth=0.3)
    lower.legend(loc="upper right", fontsize=8)

    upper.set_title(f"{STAGES[stage]}, {final:+.3f} V differential step, 0.1 % at {ns:.1f} ns", fontsize=10)
    figure.tight_layout()
    figure.savefig(picture, dpi=100)
    print(f"{STAGES[stage]}, step at {start * 1e9:.0f} ns: final {final:.4f} V, settled {ns:.2f} ns")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="opamp settling step as a PNG")
    parser.add_argument("waveform", help="step_outputs.txt of an opamp_step run")
    parser.add_argument("picture")
    args = parser.parse_args()
    try:
        main(args.waveform, args.picture)
    except StepError as error:
        sys.exit(f"plot_step: {error}")
