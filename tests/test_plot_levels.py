# ==============================================================================
# test_plot_levels.py : sweep and figures reading of plot_levels
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ideal_loop  # noqa: E402
import plot_levels  # noqa: E402

FIGURES = "sndr_db = 73.662\nfund_dbfs = -6.493\nimage_dbc = -88.881\ncpu_s = 1711.9\n"


def write(path, text):
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------
def test_sweep_with_header_is_sorted_by_level(tmp_path):
    path = write(tmp_path / "sweep.txt", "level_dbfs sndr_db\n-6 72.5\n-20 58.0\n-3 74.0\n")
    levels, sndr = plot_levels.read_sweep(path)
    assert list(levels) == [-20.0, -6.0, -3.0]
    assert list(sndr) == [58.0, 72.5, 74.0]


def test_sweep_of_the_model_bench(tmp_path):
    path = write(tmp_path / "sweep.txt", "# level_dbfs sndr_db (model)\n-10.0 66.125\n-4.0 70.500\n")
    levels, sndr = plot_levels.read_sweep(path)
    assert list(levels) == [-10.0, -4.0]
    assert list(sndr) == [66.125, 70.5]


def test_sweep_keeps_minus_inf_sndr_but_no_infinite_level(tmp_path):
    levels, sndr = plot_levels.read_sweep(write(tmp_path / "sweep.txt", "-80 -inf\n-6 72.5\n"))
    assert list(levels) == [-80.0, -6.0]
    assert np.isneginf(sndr[0]) and sndr[1] == 72.5
    with pytest.raises(plot_levels.LevelError, match="garbled"):
        plot_levels.read_sweep(write(tmp_path / "sweep.txt", "level_dbfs sndr_db\n-inf 50\n"))


def test_sweep_columns_are_taken_by_name(tmp_path):
    path = write(tmp_path / "sweep.txt", "# sndr_db, level_dbfs, fund_dbfs\n72.5, -6, -6.5\n58.0, -20, -20.5\n")
    levels, sndr = plot_levels.read_sweep(path)
    assert list(levels) == [-20.0, -6.0]
    assert list(sndr) == [58.0, 72.5]


def test_sweep_without_header_is_level_then_sndr(tmp_path):
    levels, sndr = plot_levels.read_sweep(write(tmp_path / "sweep.txt", "-6 72.5\n-12 66.0\n"))
    assert list(levels) == [-12.0, -6.0]
    assert list(sndr) == [66.0, 72.5]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("level_dbfs sndr_db\n", "no data"),
    ("level_dbfs sndr_db\n-6 72.5\n-12 sixty\n", "garbled"),
    ("level_dbfs sndr_db\n-6 72.5 1\n", "garbled"),
    ("-6 72.5\n-6 71.0\n", "twice"),
    ("level sndr\n-6 72.5\n", "lacks"),
    ("-6 nan\n", "garbled"),
    ("# level_dbfs sndr_db (model)\n-6 72.5 1\n", "garbled"),
])
def test_bad_sweep_fails(tmp_path, text, message):
    with pytest.raises(plot_levels.LevelError, match=message):
        plot_levels.read_sweep(write(tmp_path / "sweep.txt", text))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(plot_levels.LevelError, match="cannot read"):
        plot_levels.read_sweep(tmp_path / "sweep.txt")


# ------------------------------------------------------------------------------
# Transistor figures
# ------------------------------------------------------------------------------
def test_figure_is_read_by_name(tmp_path):
    path = write(tmp_path / "figures.txt", FIGURES)
    assert plot_levels.read_figure(path) == 73.662
    assert plot_levels.read_figure(path, "fund_dbfs") == -6.493


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("fund_dbfs = -6.493\n", "0 times"),
    (FIGURES + "sndr_db = 70.0\n", "2 times"),
    (FIGURES + "sndr_db: 70.0\n", "garbled"),
    ("sndr_db = n/a\n", "garbled"),
])
def test_bad_figures_fail(tmp_path, text, message):
    with pytest.raises(plot_levels.LevelError, match=message):
        plot_levels.read_figure(write(tmp_path / "figures.txt", text))


def test_point_keeps_its_negative_level():
    assert plot_levels.parse_point("-20:build/a:b/figures.txt") == (-20.0, "build/a:b/figures.txt")
    with pytest.raises(plot_levels.LevelError):
        plot_levels.parse_point("build/figures.txt")


def test_missing_figures_fail_the_command(tmp_path, capsys):
    status = plot_levels.main([str(tmp_path / "levels.png"), "--ideal-loop",
                               f"--point=-6:{tmp_path / 'figures.txt'}"])
    assert status == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "levels.png").exists()


# ------------------------------------------------------------------------------
# Ideal loop curve
# ------------------------------------------------------------------------------
def test_ideal_loop_tone_has_the_level_of_the_full_scale(monkeypatch):
    peaks = []
    real_run = ideal_loop.run

    def recording_run(x):
        peaks.append(np.max(np.abs(x)))
        return real_run(x)

    monkeypatch.setattr(ideal_loop, "run", recording_run)
    levels, sndr = plot_levels.ideal_sweep([-6.0, -26.0])
    assert peaks[0] == pytest.approx(0.2005, rel=2e-3)
    assert peaks[1] == pytest.approx(0.02005, rel=2e-3)
    assert 68.0 < sndr[0] < 73.0
    assert sndr[1] < sndr[0] - 10
