#!/usr/bin/env python3
# ==============================================================================
# plot_levels.py : SNDR against input level as a PNG
# ==============================================================================
import argparse
import math
import re
import sys

import numpy as np

import ideal_loop
import spectrum

LIMIT_DB     = 62.0
FULL_SCALE_V = 0.4
IDEAL_LEVELS = np.arange(-70.0, 0.5, 2.0)
COLUMNS      = ["level_dbfs", "sndr_db"]


class LevelError(ValueError):
    """A sweep or figures file that cannot be read."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def read_sweep(path):
    """Levels and SNDR of a sweep file, columns named or in the order level_dbfs sndr_db."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle.read().splitlines()]
    except OSError as error:
        raise LevelError(f"{path}: cannot read ({error.strerror})") from error

    lines = [line for line in lines if line]
    if not lines:
        raise LevelError(f"{path}: empty")

    # A header names the columns, and words in parentheses only describe them
    columns, width = [0, 1], 2
    first = re.split(r"[\s,]+", lines[0].lstrip("#").strip())
    if lines[0].startswith("#") or not _is_number(first[0]):
        names = re.findall(r"[A-Za-z_]\w*", re.sub(r"\(.*?\)", "", lines[0]))
        if not set(COLUMNS) <= set(names):
            raise LevelError(f"{path}: header {lines[0]!r} lacks {' or '.join(COLUMNS)}")
        columns = [names.index(name) for name in COLUMNS]
        width = len(names)
        lines = lines[1:]

    # The model bench writes -inf where a level leaves no tone in the band
    levels, sndr = [], []
    for line in lines:
        fields = re.split(r"[\s,]+", line)
        numbers = [_is_number(field) or (index == columns[1] and field == "-inf")
                   for index, field in enumerate(fields)]
        if len(fields) != width or not all(numbers):
            raise LevelError(f"{path}: garbled line {line!r}")
        levels.append(float(fields[columns[0]]))
        sndr.append(float(fields[columns[1]]))
    if not levels:
        raise LevelError(f"{path}: no data lines")
    if len(set(levels)) != len(levels):
        raise LevelError(f"{path}: a level appears twice")

    order = np.argsort(levels)
    return np.array(levels)[order], np.array(sndr)[order]


def _is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def read_figure(path, name="sndr_db"):
    """One figure of a figures.txt, which must hold it exactly once."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise LevelError(f"{path}: cannot read ({error.strerror})") from error
    if not lines:
        raise LevelError(f"{path}: empty")

    found = []
    for line in lines:
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
        if not match or not _is_number(match.group(2)):
            raise LevelError(f"{path}: garbled line {line!r}")
        if match.group(1) == name:
            found.append(float(match.group(2)))
    if len(found) != 1:
        raise LevelError(f"{path}: {name} printed {len(found)} times")
    return found[0]


def parse_point(text):
    """LEVEL:PATH of a transistor run."""
    level, separator, path = text.partition(":")
    if not separator or not path or not _is_number(level):
        raise LevelError(f"point {text!r} is not LEVEL:FIGURES")
    return float(level), path


def ideal_sweep(levels=IDEAL_LEVELS):
    """SNDR of the ideal loop at each level, the modulator bench's tone and record."""
    count = spectrum.STARTUP_SAMPLES + spectrum.RECORD_SAMPLES
    sndr = []
    for level in levels:
        bits = ideal_loop.run(ideal_loop.tone(count, FULL_SCALE_V * 10 ** (level / 20)))
        sndr.append(spectrum.band_figures(bits[spectrum.STARTUP_SAMPLES:])["sndr_db"])
    return np.asarray(levels), np.array(sndr)


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR against input level as a PNG")
    parser.add_argument("picture")
    curve = parser.add_mutually_exclusive_group(required=True)
    curve.add_argument("--sweep", help="the model bench's sweep.txt (level_dbfs, sndr_db)")
    curve.add_argument("--ideal-loop", action="store_true", help="the ideal loop's difference equations instead")
    parser.add_argument("--point", action="append", default=[], help="LEVEL:figures.txt of a transistor run "
                        "(write --point=-20:PATH for a negative level)")
    parser.add_argument("--points-label", default="transistors, extracted opamp, tt")
    args = parser.parse_args(argv)

    try:
        if args.sweep:
            levels, sndr = read_sweep(args.sweep)
            label = "model"
            for level in levels[np.isinf(sndr)]:
                print(f"{level:g} dBFS: no tone in the band, left out of the curve")
            levels, sndr = levels[np.isfinite(sndr)], sndr[np.isfinite(sndr)]
            if len(levels) == 0:
                raise LevelError(f"{args.sweep}: no level with a tone in the band")
        else:
            levels, sndr = ideal_sweep()
            label = "ideal loop (difference equations, no circuit)"
        points = [parse_point(text) for text in args.point]
        point_sndr = [read_figure(path) for _, path in points]
    except LevelError as error:
        print(f"plot_levels: {error}", file=sys.stderr)
        return 1

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4))
    axis.plot(levels, sndr, linewidth=1.0, marker=".", markersize=4, label=label)
    if points:
        axis.plot([level for level, _ in points], point_sndr, linestyle="none", marker="o",
                  markerfacecolor="none", color="darkred", label=args.points_label)
    axis.axhline(LIMIT_DB, color="gray", linewidth=0.8, linestyle="--", label="62 dB limit")
    axis.set_xlabel("input level (dBFS of 0.4 V peak differential), 1.2525 MHz")
    axis.set_ylabel("SNDR in 30 kHz (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.picture, dpi=100)
    for (level, _), value in zip(points, point_sndr):
        print(f"{level:g} dBFS: {value:.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
