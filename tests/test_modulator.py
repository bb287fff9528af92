# ==============================================================================
# test_modulator.py : helpers of the whole-modulator bench
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import modulator  # noqa: E402


def test_samples_read_each_edge_plus_offset():
    time = np.array([0.0, 1e-3])
    value = np.array([0.0, 1e3])      # 1 V per microsecond
    got = modulator.samples(time, value, modulator.SAMPLE_AT, 3)
    edges = modulator.FIRST_EDGE + np.arange(3) * modulator.PERIOD
    assert got == pytest.approx((edges + 150e-9) * 1e6)
    assert got[1] - got[0] == pytest.approx(0.2)


def test_samples_before_the_edge_for_states():
    time = np.array([0.0, 1e-3])
    value = np.array([0.0, 1e3])
    later = modulator.samples(time, value, modulator.SAMPLE_AT, 2)
    earlier = modulator.samples(time, value, modulator.STATE_AT, 2)
    assert np.all(earlier < later)


def test_peak_takes_largest_magnitude_in_either_order():
    small = [0.1, -0.2, 0.15]
    large = [0.3, -0.45, 0.05]
    assert modulator.peak([small, large]) == pytest.approx(0.45)
    assert modulator.peak([large, small]) == pytest.approx(0.45)


def test_peak_refuses_empty_or_garbled_records():
    with pytest.raises(ValueError):
        modulator.peak([])
    with pytest.raises(ValueError):
        modulator.peak([[0.1], []])
    with pytest.raises(ValueError):
        modulator.peak([[0.1, float("nan")]])


def test_measured_reads_one_value():
    log = "noise\npower_w             =  8.500000e-04 from=  4.0e-05 to=  4.4e-04\n"
    assert modulator.measured(log, "power_w") == pytest.approx(8.5e-4)


def test_measured_fails_when_missing_repeated_or_garbled():
    with pytest.raises(SystemExit):
        modulator.measured("nothing here\n", "power_w")
    with pytest.raises(SystemExit):
        modulator.measured("power_w = 1e-3\npower_w = 2e-3\n", "power_w")
    with pytest.raises(ValueError):
        modulator.measured("power_w = failed\n", "power_w")
