#!/usr/bin/env python3
# ==============================================================================
# spectrum.py : in-band SNDR of a bitstream record
# ==============================================================================
"""In-band figures of a modulator bitstream.

A record is a text file with one sample a line. It holds 2200 samples: 200
samples of start-up, which are skipped, then the 2000 samples analysed
(pass skip=0 for a record whose start-up was stripped). A bit is +1/-1 or
1/0. A record that is missing, short, long, or holds anything else raises
RecordError.

The analysed samples get a periodic Hann window. With fs = 5 MHz and
N = 2000 the 1.2525 MHz tone falls in bin 501. The signal is bins 500 to
502, and every other bin from 494 to 506 (1.235 to 1.265 MHz) is error,
the path-mismatch image in bins 498 and 499 included. Powers are those of
a sine in the +-1 bitstream, so a full-scale sine (amplitude 1) reads
0 dBFS.
"""

import argparse
import sys

import numpy as np

SAMPLE_RATE_HZ = 5.0e6
TONE_HZ = 1.2525e6
BAND_LOW_HZ = 1.235e6
BAND_HIGH_HZ = 1.265e6
RECORD_SAMPLES = 2000
STARTUP_SAMPLES = 200
FULL_SCALE_POWER = 0.5


class RecordError(ValueError):
    """A record that cannot be measured."""


def read_record(path, skip=STARTUP_SAMPLES, samples=RECORD_SAMPLES, allow_float=False):
    """Samples of a record after its start-up, as +1/-1 floats.

    With allow_float, any finite number is kept as it is (for test signals
    that are not quantised).
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot read record ({error.strerror})") from error

    # trailing blank lines only
    while lines and not lines[-1].strip():
        lines.pop()

    values = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {text!r}") from None
        if not np.isfinite(value):
            raise RecordError(f"{path}:{number}: not finite: {text!r}")
        values.append(value)

    if len(values) != skip + samples:
        raise RecordError(f"{path}: {len(values)} samples, expected {skip} + {samples}")

    values = np.array(values[skip:])
    if allow_float:
        return values
    return to_bipolar(values, path)


def to_bipolar(values, name="record"):
    """Bits as +1/-1: a record is either all +1/-1 or all 1/0."""
    values = np.asarray(values, dtype=float)
    levels = set(np.unique(values))
    if levels <= {-1.0, 1.0}:
        return values
    if levels <= {0.0, 1.0}:
        return 2.0 * values - 1.0
    bad = sorted(levels - {-1.0, 0.0, 1.0})
    if bad:
        raise RecordError(f"{name}: not a bit: {bad[0]:g}")
    raise RecordError(f"{name}: mixes 0 with -1")


def power_spectrum(values):
    """Single-sided power of each bin, Hann window, sine-power scaled."""
    values = np.asarray(values, dtype=float)
    count = len(values)
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)
    spectrum = np.fft.rfft(values * window)
    return 2.0 * np.abs(spectrum) ** 2 / (count * np.sum(window ** 2))


def band_figures(values):
    """Signal, error and image power, SNDR, fundamental and image level.

    Works for any record length that puts the tone on a bin, so that a long
    run can be measured with the same window and band.
    """
    count = len(values)
    tone_bin = TONE_HZ * count / SAMPLE_RATE_HZ
    if abs(tone_bin - round(tone_bin)) > 1e-9:
        raise RecordError(f"{count} samples put the tone between bins")
    tone_bin = int(round(tone_bin))
    low_bin = int(round(BAND_LOW_HZ * count / SAMPLE_RATE_HZ))
    high_bin = int(round(BAND_HIGH_HZ * count / SAMPLE_RATE_HZ))
    image_bin = count // 2 - tone_bin

    power = power_spectrum(values)

    # bins
    signal_bins = [tone_bin - 1, tone_bin, tone_bin + 1]
    error_bins = [k for k in range(low_bin, high_bin + 1) if k not in signal_bins]
    image_bins = [image_bin - 1, image_bin]

    signal = float(np.sum(power[signal_bins]))
    error = float(np.sum(power[error_bins]))
    image = float(np.sum(power[image_bins]))
    if signal <= 0.0 or error <= 0.0:
        raise RecordError("no signal or no error power in the band")

    return {
        "signal_power": signal,
        "error_power": error,
        "sndr_db": 10.0 * np.log10(signal / error),
        "fund_dbfs": 10.0 * np.log10(signal / FULL_SCALE_POWER),
        "image_dbc": 10.0 * np.log10(max(image, 1e-300) / signal),
    }


def measure(path, skip=STARTUP_SAMPLES, allow_float=False):
    """Band figures of a record file of exactly 2000 analysed samples."""
    return band_figures(read_record(path, skip=skip, allow_float=allow_float))


def worst_sndr(values):
    """Lowest of several SNDR values."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no SNDR values")
    if not all(np.isfinite(values)):
        raise ValueError("an SNDR value is not finite")
    return min(values)


def peak_differential(path):
    """Largest |p - n| of a waveform file.

    The file is ngspice wrdata output of two vectors (time p time n), or
    three columns (time p n).
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise RecordError(f"{path}: cannot read waveform ({error.strerror})") from error
    except ValueError as error:
        raise RecordError(f"{path}: garbled waveform ({error})") from error

    if data.shape[0] == 0:
        raise RecordError(f"{path}: empty waveform")
    if data.shape[1] == 4:
        positive, negative = data[:, 1], data[:, 3]
    elif data.shape[1] == 3:
        positive, negative = data[:, 1], data[:, 2]
    else:
        raise RecordError(f"{path}: {data.shape[1]} columns, expected 3 or 4")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: value not finite")
    return float(np.max(np.abs(positive - negative)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="in-band SNDR of a bitstream record")
    parser.add_argument("record", help="one bit a line (+1/-1 or 1/0)")
    parser.add_argument("--skip", type=int, default=STARTUP_SAMPLES,
                        help="start-up samples ahead of the 2000 analysed (default 200)")
    args = parser.parse_args(argv)

    try:
        figures = measure(args.record, skip=args.skip)
    except RecordError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"fund_dbfs = {figures['fund_dbfs']:.3f}")
    print(f"image_dbc = {figures['image_dbc']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
