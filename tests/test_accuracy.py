# ==============================================================================
# test_accuracy.py : comparison of a run with its reference
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import accuracy  # noqa: E402


def write_run(folder, bits, states, fund=-6.0, sndr=70.0, image=-80.0, power=0.9):
    folder.mkdir()
    np.savetxt(folder / "dout.txt", np.asarray(bits, dtype=int), fmt="%d")
    np.savetxt(folder / "states.txt", np.asarray(states), fmt="%.6e")
    (folder / "figures.txt").write_text(
        f"sndr_db = {sndr}\nfund_dbfs = {fund}\nimage_dbc = {image}\npower_mw = {power}\ncpu_s = 10\n")
    return folder


def states(count, offset=0.0):
    ramp = np.linspace(-0.3, 0.3, count)
    return np.column_stack([ramp + offset, -ramp, 0.5 * ramp, ramp + 2 * offset])


def test_identical_runs_differ_by_nothing(tmp_path):
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    one = write_run(tmp_path / "one", bits, states(8))
    two = write_run(tmp_path / "two", bits, states(8))
    result = accuracy.compare(one, two)
    assert result["first_bit"] == 8
    assert result["state_mv"] == 0.0
    assert all(accuracy.verdicts(result).values())


def test_states_count_only_before_the_first_flipped_bit(tmp_path):
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    flipped = list(bits)
    flipped[5] = 1
    later = states(8)
    later[5:] += 0.1              # a DAC step after the flip, never compared
    later[:4, 0] += 0.0004        # 0.4 mV before it
    one = write_run(tmp_path / "one", bits, states(8))
    two = write_run(tmp_path / "two", flipped, later)
    result = accuracy.compare(one, two)
    assert result["first_bit"] == 5
    assert result["state_mv"] == pytest.approx(0.4, abs=1e-3)
    assert accuracy.verdicts(result)["state_mv"]


def test_state_difference_of_two_millivolts_misses_in_either_order(tmp_path):
    bits = [0, 1] * 4
    one = write_run(tmp_path / "one", bits, states(8))
    two = write_run(tmp_path / "two", bits, states(8, offset=0.002))
    for first, second in ((one, two), (two, one)):
        result = accuracy.compare(first, second)
        assert result["state_mv"] == pytest.approx(4.0, abs=1e-3)
        assert not accuracy.verdicts(result)["state_mv"]


def test_figures_compare_by_magnitude_in_either_order(tmp_path):
    bits = [0, 1] * 4
    one = write_run(tmp_path / "one", bits, states(8), fund=-6.0, power=1.00)
    two = write_run(tmp_path / "two", bits, states(8), fund=-6.2, power=1.02)
    forward = accuracy.compare(one, two)
    backward = accuracy.compare(two, one)
    assert forward["fundamental_db"] == pytest.approx(0.2)
    assert backward["fundamental_db"] == pytest.approx(0.2)
    assert forward["power_pct"] == pytest.approx(100 * 0.02 / 1.02)
    assert not accuracy.verdicts(forward)["fundamental_db"]
    assert not accuracy.verdicts(forward)["power_pct"]


def test_first_bit_differing_leaves_states_undecided(tmp_path):
    one = write_run(tmp_path / "one", [0, 1, 1, 0], states(4))
    two = write_run(tmp_path / "two", [1, 1, 1, 0], states(4))
    result = accuracy.compare(one, two)
    assert result["first_bit"] == 0
    assert not accuracy.verdicts(result)["state_mv"]


def test_missing_or_garbled_run_fails(tmp_path):
    bits = [0, 1] * 4
    one = write_run(tmp_path / "one", bits, states(8))
    with pytest.raises(accuracy.RunError):
        accuracy.compare(one, tmp_path / "absent")
    two = write_run(tmp_path / "two", bits, states(8))
    (two / "figures.txt").write_text("sndr_db = 70\nfund_dbfs = oops\n")
    with pytest.raises(accuracy.RunError):
        accuracy.compare(one, two)
    three = write_run(tmp_path / "three", bits, states(8))
    (three / "states.txt").write_text("0.1 0.2\n")
    with pytest.raises(accuracy.RunError):
        accuracy.compare(one, three)
    four = write_run(tmp_path / "four", bits[:6], states(6))
    with pytest.raises(accuracy.RunError):
        accuracy.compare(one, four)
