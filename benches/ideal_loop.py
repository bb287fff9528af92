#!/usr/bin/env python3
# ==============================================================================
# ideal_loop.py : noiseless two-path loop, interleaved bitstream
# ==============================================================================
"""Ideal two-path loop of the modulator.

Each path runs the difference equations of the architecture at fs/2, with
the bit y of the previous path period fed back to both filters:

    v1[n] = -v1[n-1] + 0.375 (x[n] - y[n])
    v2[n] = -v2[n-1] + 0.533 v1[n-1] + 0.4 y[n]
    y[n+1] = 0.4 sign(v2[n])

Even samples belong to path A and odd samples to path B, so path A takes
the first sample. The output is the bit sign(v2[n]) as +1 or -1.
"""

import argparse
import sys

import numpy as np

SAMPLE_RATE_HZ = 5.0e6
TONE_HZ = 1.2525e6
DAC_LEVEL_V = 0.4


def tone(count, amplitude_v=0.2, frequency_hz=TONE_HZ, phase_rad=0.0):
    """Differential input samples x[k] at fs, starting at sample 0."""
    k = np.arange(count)
    return amplitude_v * np.sin(2.0 * np.pi * frequency_hz * k / SAMPLE_RATE_HZ + phase_rad)


def run(x):
    """Bitstream (+1/-1) of the interleaved ideal loop for input samples x."""
    x = np.asarray(x, dtype=float)
    bits = np.empty(len(x))

    # states of paths A and B
    v1 = [0.0, 0.0]
    v2 = [0.0, 0.0]
    y = [-DAC_LEVEL_V, -DAC_LEVEL_V]

    for k, sample in enumerate(x):
        path = k % 2
        v1_old = v1[path]
        v1[path] = -v1_old + 0.375 * (sample - y[path])
        v2[path] = -v2[path] + 0.533 * v1_old + 0.4 * y[path]

        # a zero state gives the low bit, as a cleared latch does
        bit = 1.0 if v2[path] > 0.0 else -1.0
        y[path] = DAC_LEVEL_V * bit
        bits[k] = bit

    return bits


def main(argv=None):
    parser = argparse.ArgumentParser(description="ideal two-path loop bitstream")
    parser.add_argument("output", help="record to write, one bit a line")
    parser.add_argument("--samples", type=int, default=2200)
    parser.add_argument("--amplitude", type=float, default=0.2, help="peak differential input, V")
    parser.add_argument("--phase", type=float, default=0.0, help="start phase of the tone, rad")
    args = parser.parse_args(argv)

    bits = run(tone(args.samples, args.amplitude, phase_rad=args.phase))
    np.savetxt(args.output, bits, fmt="%+d")
    return 0


if __name__ == "__main__":
    sys.exit(main())
