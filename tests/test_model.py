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

# the ideal loop's coefficients, with no loss, offset, settling, clip or noise
IDEAL = {"IN_A": 0.375, "IN_B": 0.375, "DAC1_A": -0.375, "DAC1_B": -0.375, "V1_A": 0.533, "V1_B": 0.533,
         "DAC2_A": 0.4, "DAC2_B": 0.4, "POLE1_A": 1.0, "POLE1_B": 1.0, "POLE2_A": 1.0, "POLE2_B": 1.0,
         **{f"{name}_{path}": 0.0 for name in ("OFFSET1", "OFFSET2", "SETTLE1", "SETTLE2", "COMP_OFFSET", "DELAY")
            for path in "AB"},
         "SWING1_V": 1.0e9, "SWING2_V": 1.0e9, "NOISE_V": 0.0}


# ------------------------------------------------------------------------------
# Fit on synthetic states
# ------------------------------------------------------------------------------
def synthetic(count=116, pole1=0.993, weight=0.36, dac1=-0.375, v1=0.53, dac2=0.4, delay=12e-9, flip1=-1.0,
              flip2=1.0, comp_offset=0.012):
    """Path A with both DACs on the bench's patterns, states recorded with
    sign flips, and a comparator with an offset on v2."""
    omega = 2 * np.pi * characterise.FIT_TONE
    times = characterise.RELEASE + 2 * np.arange(count) * characterise.PERIOD
    x = characterise.FIT_AMPLITUDE * np.sin(omega * (times + delay))
    applied1 = characterise.loop_pattern(2 * count)[0::2]
    applied2 = characterise.fit_pattern(2 * count, characterise.FIT_SEED)[0::2]
    s1, s2, decisions = (np.zeros(count) for _ in range(3))
    state1 = state2 = 0.0
    for n in range(count):
        old = state1
        state1 = -pole1 * state1 + weight * x[n] + dac1 * 0.4 * applied1[n]
        state2 = -0.99 * state2 + v1 * old + dac2 * 0.4 * applied2[n]
        s1[n], s2[n] = flip1 * state1, flip2 * state2
        decisions[n] = 1.0 if state2 > comp_offset else -1.0
    return s1, s2, applied1, applied2, times, decisions


@pytest.mark.parametrize("flip1, flip2", [(1.0, 1.0), (-1.0, 1.0), (1.0, -1.0)])
def test_fit_known_answer(flip1, flip2):
    s1, s2, applied1, applied2, times, decisions = synthetic(flip1=flip1, flip2=flip2)
    fit = characterise.fit_path(s1, s2, applied1, applied2, times, decisions, characterise.FIT_AMPLITUDE)
    assert fit["pole1"] == pytest.approx(0.993, abs=1e-6)
    assert fit["pole2"] == pytest.approx(0.99, abs=1e-6)
    assert fit["dac1"] == pytest.approx(-0.375, abs=1e-6)
    assert fit["v1"] == pytest.approx(0.53, abs=1e-6)
    assert fit["dac2"] == pytest.approx(0.4, abs=1e-6)
    assert abs(fit["in"]) == pytest.approx(0.36, abs=1e-6)
    assert fit["comp_offset"] == pytest.approx(0.012, abs=0.01)
    assert fit["comp_agreement"] == 1.0
    # the delay is known up to half a period of the fit tone with the sign of in
    half = 0.5 / characterise.FIT_TONE
    assert min(abs(fit["delay"] - 12e-9), abs(abs(fit["delay"] - 12e-9) - half)) < 1e-12


def test_fit_catches_swapped_dac2():
    s1, s2, applied1, applied2, times, decisions = synthetic(dac2=-0.4)
    fit = characterise.fit_path(s1, s2, applied1, applied2, times, decisions, characterise.FIT_AMPLITUDE)
    assert fit["dac2"] == pytest.approx(-0.4, abs=1e-6)


def test_fit_rejects_random_decisions():
    s1, s2, applied1, applied2, times, _ = synthetic()
    decisions = np.random.default_rng(3).choice([-1.0, 1.0], size=len(s1))
    with pytest.raises(characterise.FitError, match="comparator"):
        characterise.fit_path(s1, s2, applied1, applied2, times, decisions, characterise.FIT_AMPLITUDE)


@pytest.mark.parametrize("broken", ["short", "nan", "bits"])
def test_fit_rejects_bad_input(broken):
    s1, s2, applied1, applied2, times, decisions = synthetic()
    if broken == "short":
        s2 = s2[:-1]
    elif broken == "nan":
        s1 = s1.copy()
        s1[3] = np.nan
    else:
        applied2 = applied2 * 0.5
    with pytest.raises(characterise.FitError):
        characterise.fit_path(s1, s2, applied1, applied2, times, decisions, characterise.FIT_AMPLITUDE)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_comparator_threshold_known_answer(sign):
    v2 = np.array([-0.3, -0.1, -0.02, 0.01, 0.03, 0.2, 0.4])
    decisions = np.where(v2 > 0.02, 1.0, -1.0)
    threshold, agree = characterise.comparator_threshold(sign * v2, sign * decisions)
    assert agree == 1.0
    assert threshold == pytest.approx(sign * 0.02, abs=1e-9)


def test_comparator_threshold_counts_misses():
    v2 = np.array([-0.2, -0.1, 0.1, 0.2])
    threshold, agree = characterise.comparator_threshold(v2, np.array([-1.0, 1.0, -1.0, 1.0]))
    assert agree == pytest.approx(0.75)


def test_fit_pattern_has_no_power_at_the_poles():
    applied = characterise.fit_pattern(240, 7)
    assert not np.array_equal(applied[0::2], applied[1::2])
    for path in (0, 1):
        own = applied[path::2]
        assert abs(np.sum(own * (-1.0) ** np.arange(len(own)))) == 0.0
        assert set(np.unique(own)) == {-1.0, 1.0}


def test_loop_pattern_is_the_ideal_loop_two_samples_late():
    applied = characterise.loop_pattern(200)
    edges = characterise.RELEASE + np.arange(200) * characterise.PERIOD
    decisions = ideal_loop.run(characterise.FIT_AMPLITUDE * np.sin(2 * np.pi * characterise.FIT_TONE * edges))
    assert list(applied[:2]) == [-1.0, -1.0]
    assert np.array_equal(applied[2:], decisions[:-2])
    assert not np.array_equal(applied[3:], decisions[:-3])


def test_noise_estimate_known_answer():
    # kT/C of Cin and Cdac1 at 27 C is 2.76e-9 V^2; 1e-7 V^2 held on Cf1
    # through a weight of 0.5 adds 4e-7 V^2
    assert characterise.noise_estimate(26.85, 1e-7, 0.5) == pytest.approx(np.sqrt(2.7594e-9 + 4e-7), rel=1e-3)
    assert characterise.noise_estimate(26.85, 1e-7, -0.5) == characterise.noise_estimate(26.85, 1e-7, 0.5)


@pytest.mark.parametrize("held, weight", [(0.0, 0.5), (-1e-7, 0.5), (1e-7, 0.0)])
def test_noise_estimate_rejects_bad_input(held, weight):
    with pytest.raises(characterise.FitError):
        characterise.noise_estimate(27.0, held, weight)


def test_bit_source_changes_between_phases():
    bits = np.array([1.0, -1.0, -1.0, -1.0, 1.0, 1.0])
    text = characterise.bit_source(bits, 0, 1.2)
    values = [float(v) for v in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == 1.2
    # path A's sample 2 goes low in the middle of path B's phase before it
    change = characterise.RELEASE + 2 * characterise.PERIOD - characterise.PERIOD / 2
    assert times[1] == pytest.approx(change)
    assert levels[2] == 0.0 and levels[-1] == 1.2


def test_read_filter_missing(tmp_path):
    with pytest.raises(characterise.FitError):
        characterise.read_filter(tmp_path / "none.txt", 10)
    (tmp_path / "narrow.txt").write_text("0 1 2 3 4 5\n1e-9 1 2 3 4 5\n")
    with pytest.raises(characterise.FitError, match="columns"):
        characterise.read_filter(tmp_path / "narrow.txt", 10)
    (tmp_path / "garbled.txt").write_text("0 1 2 3 4 5 6\n1e-9 1 2 x 4 5 6\n")
    with pytest.raises(characterise.FitError):
        characterise.read_filter(tmp_path / "garbled.txt", 10)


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


def test_burst_end_time_known_answer():
    # 2 x 1.2525 MHz x 101 us = 253.005 half periods: the 253rd zero crossing
    assert measure.burst_end_time(1.2525e6, 1e-6) == pytest.approx(253 / 2.505e6, rel=1e-12)
    assert measure.burst_end_time(1.2525e6, 0.5e-6) == pytest.approx(252 / 2.505e6, rel=1e-12)


def test_recovery_known_answer():
    count, end = 1200, 100
    bits = np.tile([1, 1, -1, -1], count // 4).astype(float)
    states = np.full((count, 4), 0.1)
    states[:end + 37, 0] = 0.9
    assert measure.recovery_samples(bits, states, [0.5] * 4, end) == 37
    # a run of 35 equal decisions in path A (a clean tone gave up to 34) is no hold
    tone_run = bits.copy()
    tone_run[end + 100:end + 168:2] = 1.0
    assert measure.recovery_samples(tone_run, states, [0.5] * 4, end) == 37
    # path A (even samples) holds 1 over its own samples 100 to 200 (bits 200 to
    # 400): held from bit 200, so recovered one window later, at bit 400
    held = bits.copy()
    held[end + 100:end + 100 + measure.HOLD_WINDOW:2] = 1.0
    assert measure.recovery_samples(held, states, [0.5] * 4, end) == 300
    assert measure.stuck_path(held, end + 100) is None
    # the same hold in path B (odd samples), one bit later
    held_b = bits.copy()
    held_b[end + 101:end + 101 + measure.HOLD_WINDOW:2] = 1.0
    assert measure.recovery_samples(held_b, states, [0.5] * 4, end) == 301


def test_recovery_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.recovery_samples(np.ones(100), np.zeros((99, 4)), [0.5] * 4, 10)
    with pytest.raises(measure.MeasureError):
        measure.recovery_samples(np.ones(100), np.zeros((100, 4)), [0.5] * 4, 99)


# ------------------------------------------------------------------------------
# Dynamic range and printed figures
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("reverse", [False, True])
def test_zero_crossing_known_answer(reverse):
    levels = [-100.0, -90.0, -80.0, -70.0, -6.0]
    sndrs = [-15.0, -5.0, 5.0, 15.0, 70.0]
    if reverse:
        levels, sndrs = levels[::-1], sndrs[::-1]
    # 0 dB halfway from -90 to -80 dBFS
    assert model_bench.zero_crossing(levels, sndrs) == pytest.approx(-85.0, abs=1e-9)
    # the lowest crossing counts, not a later dip
    assert model_bench.zero_crossing([-90, -80, -70, -60], [-10, 10, -1, 20]) == pytest.approx(-85.0)


@pytest.mark.parametrize("levels, sndrs, match", [
    ([-110, -100, -90], [3.0, 10.0, 20.0], "no 0 dB point"),
    ([-110, -100, -90], [-30.0, -20.0, -10.0], "below 0 dB"),
])
def test_zero_crossing_rejects(levels, sndrs, match):
    with pytest.raises(model_bench.BenchError, match=match):
        model_bench.zero_crossing(levels, sndrs)


def test_printed_leaves_out_a_missing_dr():
    fit = {"skew": 1e-12, "a": {"comp_agreement": 1.0, "residual1_v": 0.0, "residual2_v": 0.0},
           "b": {"comp_agreement": 1.0, "residual1_v": 0.0, "residual2_v": 0.0}}
    figures = {"sndr_peak_db": 65.0, "peak_level_dbfs": -4.0, "dr_db": None, "im3_dbc": -70.0,
               "peaks": {-6: (0.3, 0.2), -4: (0.35, 0.25)}, "recovery": 10, "stuck": None,
               "parameters": {"DELAY_A": 1e-9}}
    lines = model_bench.printed(fit, figures)
    assert "sndr_peak_db = 65.000" in lines and "im3_dbc = -70.00" in lines
    assert not any(line.startswith("dr_db") for line in lines)
    lines = model_bench.printed(fit, dict(figures, dr_db=80.123))
    assert lines[2] == "dr_db = 80.12"


def test_sweep_record_puts_fs4_outside_the_signal():
    count = model_bench.SWEEP_RECORD
    tone_bin = model_bench.TONE * count / 5e6
    assert tone_bin == int(tone_bin)
    # the Hann window spreads each tone over three bins
    assert tone_bin - 1 - (count // 4 + 1) >= 1


# ------------------------------------------------------------------------------
# The model in Icarus
# ------------------------------------------------------------------------------
def test_icarus_installed():
    # the model's tests below run in Icarus; without it they fail, never skip
    assert shutil.which("iverilog") and shutil.which("vvp")


def test_model_matches_ideal_loop(tmp_path):
    amplitude = 0.2
    bits, states = model_bench.run_model(tmp_path, "ideal", IDEAL, 2200, amplitude)
    phase = 2 * np.pi * model_bench.TONE * model_bench.RELEASE
    expected = ideal_loop.run(ideal_loop.tone(2200, amplitude, phase_rad=phase))
    assert np.array_equal(bits, expected)
    assert np.max(np.abs(states)) < 0.5


def test_model_notch_at_fs4(tmp_path):
    bits, _ = model_bench.run_model(tmp_path, "idle", IDEAL, 4040, 0.0)
    power = measure.power_spectrum(bits[40:])
    quarter = len(power) // 2
    assert np.mean(power[quarter - 4:quarter + 5]) < 1e-3 * np.mean(power[quarter // 4:quarter // 2])


def test_model_swapped_dac2_diverges(tmp_path):
    swapped = dict(IDEAL, DAC2_A=-0.4, DAC2_B=-0.4)
    _, states = model_bench.run_model(tmp_path, "swapped", swapped, 400, 0.2)
    assert np.max(np.abs(states)) > 10.0
