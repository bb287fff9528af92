# ==============================================================================
# measure.py : overload recovery and two-tone figures of a bitstream
# ==============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from spectrum import power_spectrum  # noqa: E402

SAMPLE_RATE_HZ = 5.0e6
BAND_LOW_HZ    = 1.235e6
BAND_HIGH_HZ   = 1.265e6
BURST_S        = 100e-6
BURST_LEVEL    = 2.0          # times full scale
HOLD_WINDOW    = 200          # samples (100 of a path's own) in which a path must change its
                              # decision; the fitted model's clean tone records hold one
                              # decision for up to 34 of a path's own samples
STATE_MARGIN   = 1.25         # allowed growth over the tone's own peak states


def burst_end_time(tone_hz, release_s):
    """End of the overload burst (s, from time 0 of the bench, whose edge 0
    is at release_s): the tone's zero crossing nearest BURST_S after edge 0,
    so that the tone starts there from zero."""
    return round(2 * tone_hz * (release_s + BURST_S)) / (2 * tone_hz)


class MeasureError(ValueError):
    """A record that cannot be measured."""


def _finite(name, values, length=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise MeasureError(f"{name}: empty or not one column")
    if length is not None and len(values) != length:
        raise MeasureError(f"{name}: {len(values)} samples, expected {length}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: value not finite")
    return values


# ------------------------------------------------------------------------------
# Overload recovery
# ------------------------------------------------------------------------------
def held_decision(bits, start):
    """First index at or after start of a 40-sample window in which one path
    holds one decision, or None."""
    bits = np.asarray(bits)
    for path in (0, 1):
        own = bits[path::2]
        half = HOLD_WINDOW // 2
        for index in range(max(0, (start - path + 1) // 2), len(own) - half + 1):
            if np.all(own[index:index + half] == own[index]):
                return 2 * index + path
    return None


def recovery_samples(bits, states, bounds, burst_end):
    """Samples from burst_end until the loop is back to the tone's behaviour.

    Recovered at the first sample n >= burst_end from which, to the end of the
    record, every state column stays within its bound and no 40-sample window
    starting at or after n has a path holding one decision. states holds one
    column a state (v1 and v2 of both paths). Returns None when the record
    ends unrecovered.
    """
    bits = _finite("bits", bits)
    states = np.asarray(states, dtype=float)
    if states.ndim != 2 or states.shape[0] != len(bits) or states.shape[1] != len(bounds):
        raise MeasureError(f"states: shape {states.shape} against {len(bits)} bits and {len(bounds)} bounds")
    if not np.all(np.isfinite(states)):
        raise MeasureError("states: value not finite")
    if not 0 <= burst_end < len(bits) - HOLD_WINDOW:
        raise MeasureError(f"burst end {burst_end} outside the record of {len(bits)}")
    if not all(bound > 0 for bound in bounds):
        raise MeasureError("a state bound is not positive")

    outside = np.any(np.abs(states) > np.asarray(bounds, dtype=float), axis=1)
    late = np.nonzero(outside[burst_end:])[0]
    first = burst_end if len(late) == 0 else burst_end + int(late[-1]) + 1

    # a held decision after that pushes recovery past it
    while True:
        held = held_decision(bits, first)
        if held is None:
            break
        first = held + HOLD_WINDOW
        if first >= len(bits) - HOLD_WINDOW:
            return None
    if first >= len(bits) - HOLD_WINDOW:
        return None
    return first - burst_end


def stuck_path(bits, start):
    """Path (0 for A, 1 for B) whose decisions never change from start to the
    end of the record, or None."""
    bits = np.asarray(bits)
    for path in (0, 1):
        own = bits[path::2][(start + 1) // 2:]
        if len(own) >= HOLD_WINDOW // 2 and np.all(own == own[0]):
            return path
    return None


# ------------------------------------------------------------------------------
# Two-tone third-order products
# ------------------------------------------------------------------------------
def tone_bin(frequency_hz, count):
    position = frequency_hz * count / SAMPLE_RATE_HZ
    if abs(position - round(position)) > 1e-9:
        raise MeasureError(f"{frequency_hz:g} Hz falls between bins of a {count}-sample record")
    return int(round(position))


def im3_dbc(values, low_hz, high_hz):
    """Worse third-order product (2 f1 - f2 or 2 f2 - f1) against the weaker
    tone, Hann window, power of each line summed over its bin and both
    neighbours."""
    values = _finite("two-tone record", values)
    if values.size < 64:
        raise MeasureError("two-tone record too short")
    count = len(values)
    power = power_spectrum(values)

    def line(frequency_hz):
        centre = tone_bin(frequency_hz, count)
        return float(np.sum(power[centre - 1:centre + 2]))

    bins = [tone_bin(f, count) for f in (low_hz, high_hz, 2 * low_hz - high_hz, 2 * high_hz - low_hz)]
    if min(abs(a - b) for i, a in enumerate(bins) for b in bins[i + 1:]) < 3:
        raise MeasureError("tones and products closer than three bins")
    weaker = min(line(low_hz), line(high_hz))
    if weaker <= 0.0:
        raise MeasureError("no tone power")
    product = max(line(2 * low_hz - high_hz), line(2 * high_hz - low_hz), 1e-300)
    return 10.0 * np.log10(product / weaker)
