# ==============================================================================
# test_model.py : model fit, two-tone and recovery measures, model loop
# ==============================================================================
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
import ideal_loop    # noqa: E402
import measure       # noqa: E402
import model as model_bench  # noqa: E402

IDEAL = {"IN_A": 0.375, "IN_B": 0.375, "DAC1_A": -0.375, "DAC1_B": -0.375, "V1_A": 0.533, "V1_B": 0.533,
         "DAC2_A": 0.4, "DAC2_B": 0.4, "POLE1_A": 1.0, "POLE1_B": 1.0, "POLE2_A": 1.0, "POLE2_B": 1.0}


# ------------------------------------------------------------------------------
# Fit on synthetic states
# ------------------------------------------------------------------------------
def synthetic(count=60, pole1=0.993, weight=0.36, dac1=-0.375, v1=0.53, dac2=0.4, delay=12e-9, flip=-1.0):
    """One path closed on its own comparator, states recorded with sign flip."""
    omega = 2 * np.pi * characterise.FIT_TONE
    times = characterise.RELEASE + 2 * np.arange(count) * characterise.PERIOD
    x = characterise.FIT_AMPLITUDE * np.sin(omega * (times + delay))
    s1, s2, applied, decisions = (np.zeros(count) for _ in range(4))
    state1 = state2 = 0.0
    bit = -1.0
    for n in range(count):
        applied[n] = bit
        old = state1
        state1 = -pole1 * state1 + weight * x[n] + dac1 * 0.4 * bit
        state2 = -0.99 * state2 + v1 * old + dac2 * 0.4 * bit
        bit = 1.0 if state2 > 0 else -1.0
        s1[n], s2[n], decisions[n] = flip * state1, state2, bit
    return s1, s2, applied, times, decisions


@pytest.mark.parametrize("flip", [1.0, -1.0])
def test_fit_known_answer(flip):
    s1, s2, applied, times, decisions = synthetic(flip=flip)
    fit = characterise.fit_path(s1, s2, applied, times, decisions, characterise.FIT_AMPLITUDE)
    assert fit["pole1"] == pytest.approx(0.993, abs=1e-6)
    assert fit["pole2"] == pytest.approx(0.99, abs=1e-6)
    assert fit["dac1"] == pytest.approx(-0.375, abs=1e-6)
    assert fit["v1"] == pytest.approx(0.53, abs=1e-6)
    assert fit["dac2"] == pytest.approx(0.4, abs=1e-6)
    assert abs(fit["in"]) == pytest.approx(0.36, abs=1e-6)
    # the delay is known up to half a period of the fit tone with the sign of in
    half = 0.5 / characterise.FIT_TONE
    assert min(abs(fit["delay"] - 12e-9), abs(abs(fit["delay"] - 12e-9) - half)) < 1e-12


def test_fit_catches_swapped_dac2():
    s1, s2, applied, times, decisions = synthetic(dac2=-0.4, count=30)
    s1, s2 = np.clip(s1, -0.44, 0.44), np.clip(s2, -0.44, 0.44)
    try:
        fit = characterise.fit_path(s1, s2, applied, times, decisions, characterise.FIT_AMPLITUDE)
    except characterise.FitError:
        return
    assert fit["dac2"] < 0


@pytest.mark.parametrize("broken", ["short", "nan", "bits"])
def test_fit_rejects_bad_input(broken):
    s1, s2, applied, times, decisions = synthetic()
    if broken == "short":
        s2 = s2[:-1]
    elif broken == "nan":
        s1 = s1.copy()
        s1[3] = np.nan
    else:
        applied = applied * 0.5
    with pytest.raises(characterise.FitError):
        characterise.fit_path(s1, s2, applied, times, decisions, characterise.FIT_AMPLITUDE)


def test_read_filter_missing(tmp_path):
    with pytest.raises(characterise.FitError):
        characterise.read_filter(tmp_path / "none.txt", 10)


# ------------------------------------------------------------------------------
# Two-tone and recovery measures
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(1e-3, 1e-4), (1e-4, 1e-3)])
def test_im3_known_answer(order):
    k = np.arange(5000)
    low, high = 1.248e6, 1.252e6
    product_low, product_high = order
    record = 0.3 * np.sin(2 * np.pi * low * k / 5e6) + 0.3 * np.sin(2 * np.pi * high * k / 5e6) \
        + 0.3 * product_low * np.sin(2 * np.pi * (2 * low - high) * k / 5e6) \
        + 0.3 * product_high * np.sin(2 * np.pi * (2 * high - low) * k / 5e6)
    assert measure.im3_dbc(record, low, high) == pytest.approx(-60.0, abs=0.05)


def test_im3_rejects_bad_records():
    with pytest.raises(measure.MeasureError):
        measure.im3_dbc(np.ones(4999), 1.248e6, 1.252e6)
    with pytest.raises(measure.MeasureError):
        measure.im3_dbc([np.nan] * 5000, 1.248e6, 1.252e6)


def test_recovery_known_answer():
    count, end = 600, 100
    bits = np.tile([1, 1, -1, -1], count // 4).astype(float)
    states = np.full((count, 4), 0.1)
    states[:end + 37, 0] = 0.9
    assert measure.recovery_samples(bits, states, [0.5] * 4, end) == 37
    bits[end + 100:end + 200:2] = 1.0
    assert measure.recovery_samples(bits, states, [0.5] * 4, end) >= 200 - 40
    assert measure.stuck_path(bits, end + 100) is None


def test_recovery_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.recovery_samples(np.ones(100), np.zeros((99, 4)), [0.5] * 4, 10)
    with pytest.raises(measure.MeasureError):
        measure.recovery_samples(np.ones(100), np.zeros((100, 4)), [0.5] * 4, 99)


# ------------------------------------------------------------------------------
# The model in Icarus
# ------------------------------------------------------------------------------
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog missing")


@needs_icarus
def test_model_matches_ideal_loop(tmp_path):
    amplitude = 0.2
    bits, states = model_bench.run_model(tmp_path, "ideal", IDEAL, 2200, amplitude)
    phase = 2 * np.pi * model_bench.TONE * model_bench.RELEASE
    expected = ideal_loop.run(ideal_loop.tone(2200, amplitude, phase_rad=phase))
    assert np.array_equal(bits, expected)
    assert np.max(np.abs(states)) < 0.5


@needs_icarus
def test_model_notch_at_fs4(tmp_path):
    bits, _ = model_bench.run_model(tmp_path, "idle", IDEAL, 4040, 0.0)
    power = measure.power_spectrum(bits[40:])
    quarter = len(power) // 2
    assert np.mean(power[quarter - 4:quarter + 5]) < 1e-3 * np.mean(power[quarter // 4:quarter // 2])


@needs_icarus
def test_model_swapped_dac2_diverges(tmp_path):
    swapped = dict(IDEAL, DAC2_A=-0.4, DAC2_B=-0.4)
    _, states = model_bench.run_model(tmp_path, "swapped", swapped, 400, 0.2)
    assert np.max(np.abs(states)) > 10.0
