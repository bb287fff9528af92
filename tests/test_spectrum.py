# ==============================================================================
# test_spectrum.py : known answers of the spectrum measurement
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import ideal_loop  # noqa: E402
import spectrum  # noqa: E402

# figures of the ideal loop at start phase 0, tone of 0.2 V peak (-6 dBFS)
# 20000 samples after 200 of start-up, same window and band scaled by 10
IDEAL_LONG_SNDR_DB = 76.33
# 2000 samples: window leakage of the shaped noise costs a few dB
IDEAL_SHORT_RANGE_DB = (68.0, 73.0)


def sine(amplitude, bin_number, count=2000, phase=0.3):
    k = np.arange(count)
    return amplitude * np.sin(2.0 * np.pi * bin_number * k / count + phase)


def write_record(path, values, startup=200):
    path.write_text("".join(f"{value:.17g}\n" for value in np.concatenate([np.zeros(startup), values])))
    return path


def run_command(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "spectrum.py"), *map(str, arguments)],
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Known sines
# ------------------------------------------------------------------------------
def test_half_scale_sine_reads_minus_6_dbfs(tmp_path):
    record = write_record(tmp_path / "sine.txt", sine(0.5, 501))
    figures = spectrum.measure(record, allow_float=True)
    assert figures["fund_dbfs"] == pytest.approx(-6.0206, abs=0.05)
    assert figures["signal_power"] == pytest.approx(0.125, rel=1e-3)


def test_full_scale_sine_reads_0_dbfs():
    figures = spectrum.band_figures(sine(1.0, 501) + sine(1e-4, 496))
    assert figures["fund_dbfs"] == pytest.approx(0.0, abs=0.05)


def test_in_band_tone_sets_sndr():
    # 0.125 against 1.25e-5 of error: 40 dB
    figures = spectrum.band_figures(sine(0.5, 501) + sine(0.005, 496, phase=1.1))
    assert figures["sndr_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["error_power"] == pytest.approx(1.25e-5, rel=0.02)


@pytest.mark.parametrize("bin_number", [494, 506])
def test_band_edges_count_as_error(bin_number):
    # the tone's lobe straddles the edge: 4/6 of its power in the edge bin
    # and 1/6 in the one inside
    figures = spectrum.band_figures(sine(0.5, 501) + sine(0.005, bin_number, phase=0.7))
    expected = 10.0 * np.log10(0.125 / (1.25e-5 * 5.0 / 6.0))
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.1)


def test_tone_outside_band_barely_counts():
    # two bins out, only the window's far leakage reaches the band
    figures = spectrum.band_figures(sine(0.5, 501) + sine(0.005, 508, phase=0.7))
    assert figures["sndr_db"] > 100.0


def test_image_bins_below_the_tone():
    figures = spectrum.band_figures(sine(0.5, 501) + sine(0.005, 499, phase=0.4))
    expected = 10.0 * np.log10(1.25e-5 * 5.0 / 6.0 / 0.125)
    assert figures["image_dbc"] == pytest.approx(expected, abs=0.1)


def test_tone_above_is_not_image():
    figures = spectrum.band_figures(sine(0.5, 501) + sine(0.005, 503, phase=0.4))
    assert figures["image_dbc"] < -100.0


# ------------------------------------------------------------------------------
# Ideal loop
# ------------------------------------------------------------------------------
def test_ideal_loop_record(tmp_path):
    record = tmp_path / "ideal.txt"
    assert ideal_loop.main([str(record)]) == 0
    figures = spectrum.measure(record)
    low, high = IDEAL_SHORT_RANGE_DB
    assert low <= figures["sndr_db"] <= high
    assert figures["fund_dbfs"] == pytest.approx(-6.02, abs=0.1)


def test_ideal_loop_long_run():
    bits = ideal_loop.run(ideal_loop.tone(20200))[200:]
    figures = spectrum.band_figures(bits)
    assert figures["sndr_db"] == pytest.approx(IDEAL_LONG_SNDR_DB, abs=0.1)


def test_zero_one_record_reads_as_bipolar(tmp_path):
    bits = ideal_loop.run(ideal_loop.tone(2200))
    bipolar = tmp_path / "bipolar.txt"
    unipolar = tmp_path / "unipolar.txt"
    np.savetxt(bipolar, bits, fmt="%+d")
    np.savetxt(unipolar, (bits + 1) / 2, fmt="%d")
    assert spectrum.measure(unipolar)["sndr_db"] == spectrum.measure(bipolar)["sndr_db"]


def test_command_prints_figures(tmp_path):
    record = tmp_path / "ideal.txt"
    ideal_loop.main([str(record)])
    result = run_command(record)
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["sndr_db", "fund_dbfs", "image_dbc"]


# ------------------------------------------------------------------------------
# Worst of several
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("values", [[64.2, 61.7, 63.0], [63.0, 61.7, 64.2]])
def test_worst_sndr_either_order(values):
    assert spectrum.worst_sndr(values) == 61.7


def test_worst_sndr_of_nothing_fails():
    with pytest.raises(ValueError):
        spectrum.worst_sndr([])


# ------------------------------------------------------------------------------
# Peak differential value
# ------------------------------------------------------------------------------
def test_peak_differential_three_columns(tmp_path):
    time = np.linspace(0.0, 1e-6, 501)
    swing = 0.25 * np.sin(2.0 * np.pi * 1.25e6 * time)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([time, 0.6 + swing, 0.6 - swing]))
    assert spectrum.peak_differential(path) == pytest.approx(0.5, rel=1e-3)


def test_peak_differential_wrdata_columns(tmp_path):
    time = np.linspace(0.0, 1e-6, 501)
    swing = -0.2 * np.sin(2.0 * np.pi * 1.25e6 * time)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([time, 0.6 + swing, time, 0.6 - swing]))
    assert spectrum.peak_differential(path) == pytest.approx(0.4, rel=1e-3)


def test_peak_differential_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.6 0.6\n1e-9 0.7 x\n")
    with pytest.raises(spectrum.RecordError):
        spectrum.peak_differential(path)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["missing_record.txt", "short_record.txt",
                                  "garbled_record.txt", "not_a_bit_record.txt"])
def test_bad_record_fails(name):
    with pytest.raises(spectrum.RecordError):
        spectrum.measure(CASES / name)
    result = run_command(CASES / name)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


def test_mixed_zero_and_minus_one_fails(tmp_path):
    values = np.where(np.arange(2200) % 3 == 0, 0, np.where(np.arange(2200) % 3 == 1, 1, -1))
    path = tmp_path / "mixed.txt"
    np.savetxt(path, values, fmt="%d")
    with pytest.raises(spectrum.RecordError):
        spectrum.measure(path)


def test_long_record_fails(tmp_path):
    path = tmp_path / "long.txt"
    np.savetxt(path, ideal_loop.run(ideal_loop.tone(2201)), fmt="%+d")
    with pytest.raises(spectrum.RecordError):
        spectrum.measure(path)


def test_not_finite_sample_fails(tmp_path):
    values = sine(0.5, 501)
    values[10] = np.nan
    record = write_record(tmp_path / "nan.txt", values)
    with pytest.raises(spectrum.RecordError):
        spectrum.measure(record, allow_float=True)
