# ==============================================================================
# test_plot_step.py : settling time and waveform reading of plot_step
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import plot_step  # noqa: E402

TIME = np.arange(0, 4000.5e-9, 0.5e-9)


def exponential_step(start, tau, amplitude=0.5):
    since = np.maximum(TIME - start, 0.0)
    return np.where(TIME > start, amplitude * (1 - np.exp(-since / tau)), 0.0)


def write_outputs(path, outputs):
    columns = []
    for output in outputs:
        columns += [TIME, output]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")
    return path


def expected_ns(tau):
    # last point outside 0.1 % of the value read 193 ns in
    final = 1 - math.exp(-193 / tau)
    return tau * -math.log(1 - final * (1 - 1e-3))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_exponential_settles_at_tau_ln_1000():
    final, ns = plot_step.settle(TIME, exponential_step(1000e-9, 15e-9), 1000e-9)
    assert ns == pytest.approx(expected_ns(15), abs=0.5)
    assert ns == pytest.approx(103.6, abs=0.5)
    assert final == pytest.approx(0.5, rel=1e-4)


def test_negative_step_settles_the_same():
    _, ns = plot_step.settle(TIME, exponential_step(1000e-9, 15e-9, amplitude=-0.5), 1000e-9)
    assert ns == pytest.approx(expected_ns(15), abs=0.5)


@pytest.mark.parametrize("slow_stage", [0, 1])
def test_slowest_stage_is_picked_in_both_orders(tmp_path, slow_stage):
    # stage index 0 steps at 1000 ns, index 1 at 1200 ns
    taus = [10e-9, 10e-9]
    taus[slow_stage] = 20e-9
    outputs = [exponential_step(1000e-9, taus[0]), exponential_step(1200e-9, taus[1]),
               np.zeros_like(TIME), np.zeros_like(TIME)]
    time, read = plot_step.read_outputs(write_outputs(tmp_path / "step.txt", outputs))
    stage, start, final, ns = plot_step.slowest(time, read)
    assert stage == slow_stage
    assert start == pytest.approx([1000e-9, 1200e-9][slow_stage])
    assert ns == pytest.approx(expected_ns(20), abs=0.5)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(plot_step.StepError, match="cannot read"):
        plot_step.read_outputs(tmp_path / "step.txt")


def test_empty_file_fails(tmp_path):
    (tmp_path / "step.txt").write_text("")
    with pytest.raises(plot_step.StepError, match="empty"):
        plot_step.read_outputs(tmp_path / "step.txt")


def test_garbled_line_fails(tmp_path):
    path = write_outputs(tmp_path / "step.txt", [np.zeros_like(TIME)] * 4)
    path.write_text(path.read_text() + "1e-6 0 1e-6 x 1e-6 0 1e-6 0\n")
    with pytest.raises(plot_step.StepError, match="garbled"):
        plot_step.read_outputs(path)


def test_three_outputs_fail(tmp_path):
    path = write_outputs(tmp_path / "step.txt", [np.zeros_like(TIME)] * 3)
    with pytest.raises(plot_step.StepError, match="columns"):
        plot_step.read_outputs(path)


def test_time_columns_that_differ_fail(tmp_path):
    data = np.column_stack([TIME, TIME * 0] * 4)
    data[5, 2] += 1e-12
    np.savetxt(tmp_path / "step.txt", data)
    with pytest.raises(plot_step.StepError, match="time columns"):
        plot_step.read_outputs(tmp_path / "step.txt")


def test_short_waveform_fails():
    with pytest.raises(plot_step.StepError, match="does not cover"):
        plot_step.settle(TIME[:2000], np.zeros(2000), 1000e-9)
