#!/usr/bin/env python3
# ==============================================================================
# accuracy.py : whole-modulator run against its reference-tolerance twin
# ==============================================================================
import argparse
import re
import sys
from pathlib import Path

import numpy as np

# Limits of the comparison
FUNDAMENTAL_DB = 0.1
POWER_PCT      = 1.0
SCATTER_DB     = 3.8      # twice the sigma of an ideal loop's 2000-sample SNDR
STATE_MV       = 1.0


class RunError(ValueError):
    """A run folder that cannot be compared."""


def figures(folder):
    """The 'name = number' lines that the modulator bench wrote."""
    path = Path(folder) / "figures.txt"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error.strerror})") from error
    found = {}
    for number, line in enumerate(lines, start=1):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise RunError(f"{path}:{number}: not a figure: {line!r}")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise RunError(f"{path}:{number}: not a number: {match[2]!r}") from None
    for name in ("fund_dbfs", "sndr_db", "image_dbc", "power_mw"):
        if name not in found:
            raise RunError(f"{path}: no figure {name}")
    return found


def table(folder, name, columns):
    """A whitespace table of numbers with a fixed column count."""
    path = Path(folder) / name
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error.strerror})") from error
    except ValueError as error:
        raise RunError(f"{path}: garbled ({error})") from error
    if data.shape[0] == 0 or data.shape[1] != columns:
        raise RunError(f"{path}: {data.shape[1] if data.size else 0} columns, expected {columns}")
    if not np.all(np.isfinite(data)):
        raise RunError(f"{path}: a value is not finite")
    return data


def compare(fast, reference):
    """Differences of two runs of the same stimulus.

    States are compared only up to the first output bit that differs,
    because one flipped decision moves every later state by a DAC step.
    """
    first = figures(fast)
    second = figures(reference)
    bits = [table(folder, "dout.txt", 1)[:, 0] for folder in (fast, reference)]
    states = [table(folder, "states.txt", 4) for folder in (fast, reference)]
    if len(bits[0]) != len(bits[1]) or len(states[0]) != len(states[1]) or len(bits[0]) != len(states[0]):
        raise RunError("the two runs hold records of different lengths")

    differ = np.flatnonzero(bits[0] != bits[1])
    first_bit = int(differ[0]) if differ.size else len(bits[0])
    # the state that the differing decision was taken on is left out too
    compared = max(first_bit - 1, 0)
    state_mv = float(np.max(np.abs(states[0][:compared] - states[1][:compared]))) * 1e3 if compared else float("nan")

    return {
        "fundamental_db": abs(first["fund_dbfs"] - second["fund_dbfs"]),
        "power_pct": 100.0 * abs(first["power_mw"] - second["power_mw"]) / second["power_mw"],
        "sndr_db": abs(first["sndr_db"] - second["sndr_db"]),
        "image_db": abs(first["image_dbc"] - second["image_dbc"]),
        "first_bit": first_bit,
        "state_mv": state_mv,
    }


def verdicts(result):
    """Each comparison against its limit; an undecided one is not a pass."""
    return {
        "fundamental_db": result["fundamental_db"] <= FUNDAMENTAL_DB,
        "power_pct": result["power_pct"] <= POWER_PCT,
        "sndr_db": result["sndr_db"] <= SCATTER_DB,
        "image_db": result["image_db"] <= SCATTER_DB,
        "state_mv": bool(np.isfinite(result["state_mv"])) and result["state_mv"] <= STATE_MV,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare a whole-modulator run with its reference")
    parser.add_argument("fast", help="run folder at the bench's own settings")
    parser.add_argument("reference", help="run folder at reltol 1e-4")
    args = parser.parse_args(argv)
    try:
        result = compare(args.fast, args.reference)
    except RunError as error:
        print(f"accuracy: {error}", file=sys.stderr)
        return 1
    passed = verdicts(result)
    for name, value in result.items():
        mark = "" if name not in passed else ("  met" if passed[name] else "  MISSED")
        print(f"{name} = {value:.4g}{mark}")
    return 0 if all(passed.values()) else 3


if __name__ == "__main__":
    sys.exit(main())
