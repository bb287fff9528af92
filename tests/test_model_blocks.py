# ==============================================================================
# test_model_blocks.py : settling, skew, noise and swing measures
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def phase_wave(time, start, final, tail, tau=60e-9):
    """One active phase: a ringing climb to final plus a slow tail of the
    given size at the start, which is what is left at the read."""
    t = np.clip(time - start, 0, None)
    ringing = -final * np.exp(-t / 15e-9) * np.cos(2 * np.pi * t / 50e-9)
    return final + ringing - tail * np.exp(-t / tau)


def left_at_read(final, tail, tau=60e-9):
    t = blocks.STEP_READ
    return final * np.exp(-t / 15e-9) * np.cos(2 * np.pi * t / 50e-9) + tail * np.exp(-t / tau)


@pytest.mark.parametrize("final, tail", [(0.5, 0.02), (-0.5, -0.02), (0.5, -0.02), (0.9, 0.05)])
def test_tail_error_known_answer(final, tail):
    start = 1000e-9
    time = np.arange(0, 1400e-9, 0.2e-9)
    value = phase_wave(time, start, final, tail)
    read = start + blocks.STEP_READ
    expected = final - float(np.interp(read, time, value))
    error, settled, check, inside = blocks.tail_error(time, value, start)
    assert inside
    assert expected == pytest.approx(left_at_read(final, tail), rel=1e-3)
    assert error == pytest.approx(expected, rel=0.01)
    assert settled == pytest.approx(final, abs=0.01 * abs(expected))
    assert check < 0.01 * abs(expected)


def test_tail_error_flags_a_slew_into_the_read():
    start = 1000e-9
    time = np.arange(0, 1400e-9, 0.2e-9)
    t = time - start
    value = np.where(t < 170e-9, 0.5 * np.clip(t, 0, None) / 170e-9, 0.5 + 0.02 * (1 - np.exp(-(t - 170e-9) / 10e-9)))
    assert not blocks.tail_error(time, value, start)[3]
    assert blocks.tail_error(time, phase_wave(time, start, 0.5, 0.02), start)[3]


def test_tail_error_rejects_a_growing_tail():
    start = 1000e-9
    time = np.arange(0, 1400e-9, 0.2e-9)
    value = 0.5 + 1e-4 * np.exp(np.clip(time - start, 0, None) / 40e-9)
    with pytest.raises(blocks.BlockError, match="does not decay"):
        blocks.tail_error(time, value, start)


def test_tail_error_rejects_a_short_record():
    time = np.arange(0, 1100e-9, 0.2e-9)
    with pytest.raises(blocks.BlockError, match="does not cover"):
        blocks.tail_error(time, np.zeros_like(time), 1000e-9)


def synthetic_steps(path, finals, tails):
    """step_outputs.txt with all four outputs driven through the same
    finals (one a phase), each phase with its own slow tail."""
    time = np.arange(0, 4000e-9, 0.5e-9)
    columns = []
    for stage in ("stage1", "stage2", "stage1", "stage2"):
        value = np.zeros_like(time)
        for period, (final, tail) in enumerate(zip(finals, tails)):
            start = blocks.STEP_STARTS[stage] + period * blocks.STEP_PERIOD
            inside = (time >= start) & (time < start + 195e-9)
            value[inside] = phase_wave(time[inside], start, final, tail)
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns))


def test_step_points_known_answer(tmp_path):
    finals = [-0.5, 0.0, 0.5, 0.0, -0.45, 0.9, -0.9, 0.9]
    tails = [0.02 * f * abs(f) / 0.81 for f in finals]
    synthetic_steps(tmp_path / "step_outputs.txt", finals, tails)
    time, outputs = blocks.read_step_outputs(tmp_path / "step_outputs.txt")
    points = blocks.step_points(time, outputs["hpf1"])
    assert len(points) == 16
    steps = [p[0] for p in points[:8]]
    assert steps == pytest.approx(np.diff([0.0] + finals), abs=1e-4)
    for (_, error, _, _, _), final, tail in zip(points, finals + finals, tails + tails):
        assert error == pytest.approx(left_at_read(final, tail), abs=1e-6)


def test_step_coefficients_known_answer():
    steps = np.array([-0.5, 0.5, 0.5, -0.5, -0.45, 1.35, -1.8, 1.8])
    finals = np.cumsum(steps)
    quadratic = [(s, 2e-4 * s * abs(s), 0.0, f) for s, f in zip(steps, finals)]
    fit = blocks.step_coefficients(quadratic)
    assert fit["error_per_v2"] == pytest.approx(2e-4, rel=1e-9)
    assert fit["residual_per_v2_v"] == pytest.approx(0.0, abs=1e-12)
    assert fit["residual_per_v_v"] > 1e-6

    linear = [(s, -3e-5 * s, 0.0, f) for s, f in zip(steps, finals)]
    fit = blocks.step_coefficients(linear)
    assert fit["error_per_v"] == pytest.approx(-3e-5, rel=1e-9)
    assert fit["residual_per_v_v"] < fit["residual_per_v2_v"]


def test_step_coefficients_small_steps():
    # steps near 0.18 V, as the second network gives when its DAC enters with
    # the first DAC's sign: still fitted, to the known coefficient
    steps = np.array([0.18, -0.18, -0.18, 0.18, 0.13, -0.39, 0.2, -0.2])
    finals = np.cumsum(steps)
    fit = blocks.step_coefficients([(s, -5e-5 * s * abs(s), 0.0, f) for s, f in zip(steps, finals)])
    assert fit["error_per_v2"] == pytest.approx(-5e-5, rel=1e-9)
    # three large steps of eight are too few, in either order
    for order in (1, -1):
        few = [(s, 1e-5 * s, 0.0, 0.5) for s in [0.5, 0.5, 0.5, 0.05, 0.05, 0.05, 0.05, 0.05][::order]]
        with pytest.raises(blocks.BlockError, match="3 steps"):
            blocks.step_coefficients(few)
    # large steps that end near zero each time leave no level to fit
    with pytest.raises(blocks.BlockError, match="final values"):
        blocks.step_coefficients([(0.5, 1e-5, 0.0, 0.01)] * 8)


@pytest.mark.parametrize("points", [[], [(0.5, 1e-5, 0, 0.5)] * 3, [(0.01, 1e-6, 0, 0.01)] * 8,
                                    [(0.5, np.nan, 0, 0.5)] * 8, [(0.099, 1e-6, 0, 0.5)] * 8])
def test_step_coefficients_reject(points):
    with pytest.raises(blocks.BlockError):
        blocks.step_coefficients(points)


def test_read_step_outputs_rejects(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_step_outputs(tmp_path / "missing.txt")
    (tmp_path / "garbled.txt").write_text("0 1 0 2 0 3 0 4\n1e-9 x 1e-9 2 1e-9 3 1e-9 4\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_step_outputs(tmp_path / "garbled.txt")
    np.savetxt(tmp_path / "times.txt", [[0, 1, 0, 2, 0, 3, 0, 4], [1e-9, 1, 2e-9, 2, 1e-9, 3, 1e-9, 4]])
    with pytest.raises(blocks.BlockError, match="time columns"):
        blocks.read_step_outputs(tmp_path / "times.txt")
    np.savetxt(tmp_path / "narrow.txt", [[0, 1, 0, 2], [1e-9, 1, 1e-9, 2]])
    with pytest.raises(blocks.BlockError, match="columns"):
        blocks.read_step_outputs(tmp_path / "narrow.txt")


# ------------------------------------------------------------------------------
# Clock skew
# ------------------------------------------------------------------------------
def skew_log(edges, signed):
    lines = ["Doing analysis at TEMP = 27"]
    lines += [f"skew_edge_ps = {value}" for value in edges]
    lines += ["skew_ps = 9.9", f"skew_signed_ps = {signed}", "power_vdd_uw = 86"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_parse_skew_known_answer(sign):
    edges = [sign * v for v in (1.2, 1.4, 1.0, 1.4)]
    skew = blocks.parse_skew(skew_log(edges, sign * 1.4))
    assert skew["skew_s"] == pytest.approx(sign * 1.25e-12, rel=1e-9)
    assert skew["spread_s"] == pytest.approx(0.4e-12, rel=1e-9)
    assert skew["largest_s"] == pytest.approx(sign * 1.4e-12)


@pytest.mark.parametrize("edges", [[-2.0, 1.0], [1.0, -2.0]])
def test_parse_skew_largest_in_both_orders(edges):
    assert blocks.parse_skew(skew_log(edges, -2.0))["largest_s"] == pytest.approx(-2e-12)
    with pytest.raises(blocks.BlockError, match="largest"):
        blocks.parse_skew(skew_log(edges, 1.0))


@pytest.mark.parametrize("log", ["", skew_log([1.0], 1.0), skew_log([1.0, 1.0], "nan"),
                                 skew_log(["1.0", "abc"], 1.0), skew_log([1.0, 1.0], 1.0).replace("skew_signed", "x")])
def test_parse_skew_rejects(log):
    with pytest.raises(blocks.BlockError):
        blocks.parse_skew(log)


def test_clock_skew_deck_edits():
    text = blocks.clock_skew_deck("header.spice", "cells.spice")
    assert "while case lt 1" in text and "while case lt 3" not in text
    assert text.count('echo "skew_edge_ps = $&skew_edge_ps"') == 1
    with pytest.raises(blocks.BlockError, match="found 0 times"):
        blocks.replace_once("while case lt 2", "while case lt 3", "while case lt 1")


def test_clock_skew_needs_the_clock_generator(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt olavex_opamp a b\n.ends\n")
    with pytest.raises(blocks.BlockError, match="olavex_clkgen"):
        blocks.clock_skew(tmp_path, "header.spice", tmp_path / "cells.spice", 1.2)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
FREQUENCY = np.logspace(3, 12, 181)


def one_pole(white=40e-9, corner=10e6, flicker=0.0):
    return np.sqrt(white ** 2 / (1 + (FREQUENCY / corner) ** 2) + flicker / FREQUENCY)


def test_integrate_noise_known_answer():
    white, corner, flicker = 40e-9, 10e6, 1e-12
    result = blocks.integrate_noise(FREQUENCY, one_pole(white, corner, flicker))
    pole = white ** 2 * corner * (np.arctan(1e12 / corner) - np.arctan(1e3 / corner))
    pink = flicker * np.log(1e12 / 1e3)
    assert result["variance_v2"] == pytest.approx(pole + pink, rel=0.005)
    below = flicker * np.log(100) + white ** 2 * corner * (np.arctan(1e5 / corner) - np.arctan(1e3 / corner))
    assert result["flicker_share"] == pytest.approx(below / (pole + pink), rel=0.005)
    assert 1e8 < result["fall_off_hz"] < 1e10


def test_integrate_noise_rejects_a_flat_spectrum():
    with pytest.raises(blocks.BlockError, match="fallen off"):
        blocks.integrate_noise(FREQUENCY, np.full(len(FREQUENCY), 1e-9))


@pytest.mark.parametrize("broken", ["nan", "falling", "short", "uneven"])
def test_integrate_noise_rejects(broken):
    frequency, density = FREQUENCY.copy(), one_pole()
    if broken == "nan":
        density[50] = np.nan
    elif broken == "falling":
        frequency = frequency[::-1]
    elif broken == "short":
        frequency, density = frequency[:5], density[:5]
    else:
        density = density[:-1]
    with pytest.raises(blocks.BlockError):
        blocks.integrate_noise(frequency, density)


RAW_NAMES = ["frequency", "inoise_spectrum", "onoise_n.xh.xop.xm1p.nsg13_lv_pmos",
             "onoise_n.xh.xop.xm1p.nsg13_lv_pmos_flicker", "onoise_n.xh.xop.xm1p.nsg13_lv_pmos_idid",
             "onoise_r.xh.xcfp.r1", "onoise_r.xh.xcfp.r1_thermal", "onoise_spectrum"]


def write_raw(path, names, rows, points=None):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(rows)}",
             "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.10e}")
        lines += [f"\t{value:.10e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_read_raw_and_device_totals(tmp_path):
    rows = [[1e3 * 10 ** k, 1.0, 3.0, 2.9, 0.7, 4.0, 4.0, 5.0] for k in range(3)]
    write_raw(tmp_path / "noise.raw", RAW_NAMES, rows)
    names, data = blocks.read_raw(tmp_path / "noise.raw")
    assert names == RAW_NAMES
    assert data.shape == (3, 8)
    assert data[2, 0] == pytest.approx(1e5)
    assert data[1, names.index("onoise_spectrum")] == pytest.approx(5.0)
    assert [names[k] for k in blocks.device_totals(names)] == [RAW_NAMES[2], RAW_NAMES[5]]


def test_read_raw_rejects(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_raw(tmp_path / "missing.raw")
    rows = [[1e3, 1.0, 3.0, 2.9, 0.7, 4.0, 4.0, 5.0]]
    write_raw(tmp_path / "short.raw", RAW_NAMES, rows, points=2)
    with pytest.raises(blocks.BlockError, match="numbers"):
        blocks.read_raw(tmp_path / "short.raw")
    write_raw(tmp_path / "garbled.raw", RAW_NAMES, rows)
    text = (tmp_path / "garbled.raw").read_text().replace("4.0000000000e+00", "four", 1)
    (tmp_path / "garbled.raw").write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.read_raw(tmp_path / "garbled.raw")
    (tmp_path / "text.raw").write_text("not a raw file\n")
    with pytest.raises(blocks.BlockError, match="raw"):
        blocks.read_raw(tmp_path / "text.raw")


def test_noise_deck_keeps_klu_out():
    text = blocks.noise_deck("header.spice", "cells.spice")
    assert "klu" not in text.lower()
    assert ".option sparse" in text
    assert "noise v(o1p,o1n) vinp dec 20 1000 1e+12 1" in text
    assert "rp1    p1s     p1     100" in text and "vp1    p1s     0      {vdd}" in text
    assert "vrel1  rel1s     0      0" in text


# ------------------------------------------------------------------------------
# Swing
# ------------------------------------------------------------------------------
def test_swing_levels_follow_the_filter():
    targets, inputs, bits = blocks.swing_levels()
    state = 0.0
    for target, half, bit in zip(targets, inputs, bits):
        state = -state - 0.375 * (2 * half + 0.4 * bit)
        assert state == pytest.approx(target, abs=1e-12)
    assert max(abs(v) for v in inputs) < 0.15
    assert targets[0] > 0 > targets[1]


def gain_records(clip_positive=1.0, clip_negative=1.0, stuck_negative=None):
    """Outputs at the targets, with virtual-ground steps set so that each
    pair of successive levels of a sign has gain 57 dB up to 0.6 V and
    then 50 dB a volt less, which crosses 37 dB at the clip."""
    targets, _, _ = blocks.swing_levels()
    targets = np.asarray(targets)
    output = targets.copy()
    if stuck_negative is not None:
        output = np.where(targets < -stuck_negative, -stuck_negative, output)
    error = np.zeros_like(targets)
    for sign, clip in ((1.0, clip_positive), (-1.0, clip_negative)):
        side = np.nonzero(np.sign(targets) == sign)[0]
        error[side[0]] = output[side[0]] / 10 ** (57 / 20)
        for first, second in zip(side[:-1], side[1:]):
            centre = abs(output[first] + output[second]) / 2
            gain_db = 57 - 50 * max(0.0, centre - (clip - 0.4))
            error[second] = error[first] + (output[second] - output[first]) / 10 ** (gain_db / 20)
    return {"stage1": (targets, output, error)}


def test_swing_limit_known_answer():
    result = blocks.swing_limit_of(gain_records())
    assert result["mid_gain_db"] == pytest.approx(57.0, abs=1e-6)
    assert result["swing_v"] == pytest.approx(1.0, abs=1e-6)
    assert result["criterion"] == "gain"


@pytest.mark.parametrize("positive, negative, sign", [(1.0, 0.9, -1.0), (0.9, 1.0, 1.0)])
def test_swing_limit_takes_the_smaller_side(positive, negative, sign):
    result = blocks.swing_limit_of(gain_records(positive, negative))
    assert result["swing_v"] == pytest.approx(0.9, abs=1e-6)
    assert result["sign"] == sign
    assert result["positive_v"] == pytest.approx(positive, abs=1e-6)
    assert result["negative_v"] == pytest.approx(negative, abs=1e-6)


def test_swing_limit_output_stops_following():
    result = blocks.swing_limit_of(gain_records(stuck_negative=0.8))
    assert result["criterion"] == "following"
    assert result["swing_v"] == pytest.approx(0.8, abs=1e-9)
    assert result["sign"] == -1.0


def test_swing_limit_rejects_no_clip():
    with pytest.raises(blocks.BlockError, match="no clip"):
        blocks.swing_limit_of(gain_records(5.0, 5.0))


def test_read_swing(tmp_path):
    targets, _, _ = blocks.swing_levels()
    time = np.arange(0, 1000e-9 + len(targets) * 400e-9, 1e-9)
    np.savetxt(tmp_path / "swing.txt", np.column_stack([time, np.sin(time * 1e6), time * 2, -time]))
    records = blocks.read_swing(tmp_path / "swing.txt", targets)
    assert len(records["stage1"][0]) == len(targets)
    assert len(records["stage2"][0]) == len(targets) - 1
    assert records["stage2"][1][0] == pytest.approx(2 * 1393e-9, rel=1e-6)
    assert records["stage1"][2][0] == pytest.approx(-1193e-9, rel=1e-6)

    np.savetxt(tmp_path / "short.txt", np.column_stack([time, time, time, time])[:2000])
    with pytest.raises(blocks.BlockError, match="short"):
        blocks.read_swing(tmp_path / "short.txt", targets)
    (tmp_path / "garbled.txt").write_text("0 0 0 0\n1e-9 nan 0 0\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_swing(tmp_path / "garbled.txt", targets)
    with pytest.raises(blocks.BlockError):
        blocks.read_swing(tmp_path / "missing.txt", targets)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def test_ngspice_run_without_its_output_raises(tmp_path):
    (tmp_path / "out.txt").write_text("stale\n")
    with pytest.raises(blocks.BlockError, match="wrote no out.txt"):
        blocks.run_ngspice(tmp_path, "quiet", "* quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n", ["out.txt"])


def test_failed_ngspice_run_raises(tmp_path):
    with pytest.raises(blocks.BlockError, match="ngspice failed"):
        blocks.run_ngspice(tmp_path, "broken", "* broken\n.control\nsource nothing_here.sp\nquit 1\n.endc\n.end\n")
