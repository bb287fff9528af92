#!/usr/bin/env python3
# ==============================================================================
# plot_spectrum.py : spectrum of a bitstream record as a PNG
# ==============================================================================
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import spectrum  # noqa: E402


def main(record, picture, skip):
    values = spectrum.read_record(record, skip=skip)
    figures = spectrum.band_figures(values)
    power = spectrum.power_spectrum(values)
    frequency = np.arange(len(power)) * spectrum.SAMPLE_RATE_HZ / len(values)
    level = 10 * np.log10(np.maximum(power, 1e-30) / spectrum.FULL_SCALE_POWER)

    figure, axis = plt.subplots(figsize=(7, 4))
    axis.plot(frequency / 1e6, level, linewidth=0.7)
    axis.axvspan(spectrum.BAND_LOW_HZ / 1e6, spectrum.BAND_HIGH_HZ / 1e6, color="orange", alpha=0.3)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS, Hann window)")
    axis.set_ylim(-140, 5)
    axis.set_title(f"SNDR {figures['sndr_db']:.1f} dB in 30 kHz, tone {figures['fund_dbfs']:.1f} dBFS")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="spectrum of a bitstream record as a PNG")
    parser.add_argument("record")
    parser.add_argument("picture")
    parser.add_argument("--skip", type=int, default=spectrum.STARTUP_SAMPLES,
                        help="start-up samples ahead of the 2000 analysed")
    args = parser.parse_args()
    try:
        main(args.record, args.picture, args.skip)
    except spectrum.RecordError as error:
        sys.exit(f"plot_spectrum: {error}")
