# ==============================================================================
# test_modulator.py : helpers of the whole-modulator bench
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import modulator  # noqa: E402
import spectrum  # noqa: E402


def test_samples_read_each_edge_plus_offset():
    time = np.array([0.0, 1e-3])
    value = np.array([0.0, 1e3])      # 1 V per microsecond
    got = modulator.samples(time, value, modulator.SAMPLE_AT, 3)
    edges = modulator.RELEASE + (modulator.LATENCY + np.arange(3)) * modulator.PERIOD
    assert got == pytest.approx((edges + modulator.SAMPLE_AT) * 1e6)
    assert got[1] - got[0] == pytest.approx(0.2)


def test_samples_before_the_edge_for_states():
    time = np.array([0.0, 1e-3])
    value = np.array([0.0, 1e3])
    later = modulator.samples(time, value, modulator.SAMPLE_AT, 2)
    earlier = modulator.samples(time, value, modulator.STATE_AT, 2)
    assert np.all(earlier < later)


def square(periods, per_period=20, glitch_at=None):
    """dout as a bit per clock period, with one extra pulse where asked."""
    edges = modulator.edges(periods + 1)
    time, value = [], []
    for index in range(periods):
        start = edges[index]
        level = 1.0 if index % 2 else 0.0
        for step in range(per_period):
            time.append(start + (step + 0.5) * modulator.PERIOD / per_period)
            value.append(level)
        if index == glitch_at:
            value[-per_period + 5] = 1.0 - level
    return np.array(time), np.array(value)


def test_extra_transitions_counts_none_for_one_change_a_period():
    time, value = square(10)
    assert modulator.extra_transitions(time, value, 0.5, 10) == 0


def test_extra_transitions_counts_a_glitch_as_two():
    time, value = square(10, glitch_at=4)
    assert modulator.extra_transitions(time, value, 0.5, 10) == 2


def test_pulse_centres_its_crossings():
    text = modulator.pulse(0, 1.2, 10e-9, 30e-9, 400e-9, 0.0)
    low, high, start, rise, fall, width, period = [float(x) for x in text[6:-1].split()]
    assert start + rise / 2 == pytest.approx(10e-9)
    assert start + rise + width + fall / 2 == pytest.approx(30e-9)
    shifted = modulator.pulse(0, 1.2, 10e-9, 30e-9, 400e-9, 4e-9)
    assert float(shifted[6:-1].split()[2]) == pytest.approx(start - 4e-9)


def test_held_level_ends_at_its_time_and_vanishes_after():
    text = modulator.held(1.2, 1e-6, 0.0)
    points = [float(x) for x in text[4:-1].split()]
    assert (points[2] + points[4]) / 2 == pytest.approx(1e-6)
    assert points[1] == 1.2 and points[-1] == 0
    assert modulator.held(1.2, 1e-6, 2e-6) == "0"


def test_later_segment_must_start_after_release():
    with pytest.raises(ValueError):
        modulator.deck(1.2, 1.2, "h", "n", modulator.RELEASE, 1e-6, 0.0)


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


def test_stress_deck_saves_the_terminals_and_prints_each_device():
    found = [("xdut.xm1", "sg13_lv_nmos", "xdut.a", "pa", "0", "0"),
             ("xdut.xm2", "sg13_lv_pmos", "xdut.a", "pb", "vdd", "vdd")]
    text = modulator.deck(1.2, 1.2, "header", "netlist", 0.0, 1e-6, 0.5e-6, stress=found)
    assert ".save v(xdut.a)" in text and ".save v(pa)" in text and ".save v(0)" not in text
    assert text.index('echo "stress 1 ') > text.index('echo "stress 0 ') > text.index("\nrun\n")
    assert "let s_vgd = vecmax(abs(v(pa) - v(xdut.a)))" in text
    plain = modulator.deck(1.2, 1.2, "header", "netlist", 0.0, 1e-6, 0.5e-6)
    assert "stress" not in plain and "vecmax" not in plain


def test_stress_record_turns_the_tone_by_half_a_turn_inside_the_band():
    # 12.5 kHz above fs/4: 200 samples move the tone's phase at the sampling
    # instants by 12.5e3 * 200 / 5e6 = 0.5 of a turn
    turn = (modulator.STRESS_TONE - modulator.FS / 4) * modulator.STRESS_RECORD / modulator.FS
    assert turn == pytest.approx(0.5, rel=1e-9)
    assert spectrum.BAND_LOW_HZ < modulator.STRESS_TONE < spectrum.BAND_HIGH_HZ


def test_deck_drives_the_tone_it_is_given():
    text = modulator.deck(1.2, 1.2, "header", "netlist", 0.0, 1e-6, 0.5e-6, tone=modulator.STRESS_TONE)
    assert "0.6 0.1 1262500.0 0 0 0)" in text and "0.6 -0.1 1262500.0 0 0 0)" in text
    assert "1252500" not in text
    plain = modulator.deck(1.2, 1.2, "header", "netlist", 0.0, 1e-6, 0.5e-6)
    assert "0.6 0.1 1252500.0 0 0 0)" in plain


# ------------------------------------------------------------------------------
# The model comparison's fit beside the segments
# ------------------------------------------------------------------------------
NOMINAL_HEADER = """* signoff header
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerCAP.lib cap_typ
.option seed=1
"""
SAMPLE_HEADER = NOMINAL_HEADER.replace("mos_tt\n", "mos_tt_mismatch\n")


def test_mismatch_sample_reads_the_kit_sections(tmp_path):
    nominal, sample = tmp_path / "nominal.spice", tmp_path / "sample.spice"
    nominal.write_text(NOMINAL_HEADER)
    sample.write_text(SAMPLE_HEADER)
    assert modulator.mismatch_sample(nominal) is False
    assert modulator.mismatch_sample(sample) is True


def test_mismatch_sample_fails_on_a_missing_or_unread_header(tmp_path):
    with pytest.raises(SystemExit):
        modulator.mismatch_sample(tmp_path / "none.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* no sections here\n.option seed=1\n")
    with pytest.raises(SystemExit):
        modulator.mismatch_sample(garbled)


BURN = """
import os
while os.times().user < {burn}:
    for _ in range(100000):
        pass
"""
FAKE_NGSPICE = """#!{python}
# a stand-in for ngspice: burns {burn} s of its own user CPU, then prints a log
from pathlib import Path
""" + BURN + """
print("{message}")
if {writes}:
    Path("end.ic").write_text(".ic v(a)=0\\n")
"""


def fake_ngspice(folder, monkeypatch, burn, message, writes=True):
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable, burn=burn, message=message, writes=writes))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{__import__('os').environ['PATH']}")


def test_run_segment_counts_its_own_cpu_alone(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 0.4, "supply_w = 1e-3")
    # a busy sibling that ends and is waited for during the segment is not counted
    import subprocess
    import threading
    sibling = subprocess.Popen([sys.executable, "-c", BURN.format(burn=0.4)])
    waiter = threading.Thread(target=sibling.wait)
    waiter.start()
    log, used = modulator.run_segment(tmp_path / "segment00", "* deck\n")
    waiter.join()
    assert "supply_w = 1e-3" in log
    assert 0.4 <= used < 0.7


def test_run_segment_reports_a_stop(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 0.05, "doAnalyses: TRAN:  Timestep too small")
    log, used = modulator.run_segment(tmp_path / "segment00", "* deck\n")
    assert log is None and used > 0
    (tmp_path / "bin" / "ngspice").unlink()
    (tmp_path / "bin").rmdir()
    fake_ngspice(tmp_path, monkeypatch, 0.05, "done", writes=False)
    log, _ = modulator.run_segment(tmp_path / "segment01", "* deck\n")
    assert log is None


def test_fit_mode_writes_the_parameters_or_the_error(tmp_path, monkeypatch):
    import characterise
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(characterise, "characterise", lambda folder: {"a": {"pole1": 0.99}, "gain1": (56.0, 50.0)})
    assert modulator.main(["fit"]) == 0
    assert modulator.fitted(tmp_path, _Ended(0)) == {"a": {"pole1": 0.99}, "gain1": (56.0, 50.0)}

    def stops(folder):
        raise characterise.FitError("comparator bits follow the state in 50% of samples")
    monkeypatch.setattr(characterise, "characterise", stops)
    assert modulator.main(["fit"]) == 1
    with pytest.raises(SystemExit, match="50% of samples"):
        modulator.fitted(tmp_path, _Ended(1))


def test_fitted_fails_without_a_result(tmp_path):
    (tmp_path / "fit").mkdir()
    with pytest.raises(SystemExit, match="left no result"):
        modulator.fitted(tmp_path, _Ended(1))
    (tmp_path / "fit" / modulator.FIT_RESULT).write_bytes(b"not a pickle")
    with pytest.raises(SystemExit, match="left no result"):
        modulator.fitted(tmp_path, _Ended(0))


def pid_from(marker, tries=200):
    """The process number that a child writes to marker, once it has."""
    import time
    for _ in range(tries):
        if marker.exists() and marker.read_text():
            return int(marker.read_text())
        time.sleep(0.05)
    pytest.fail(f"{marker} was not written")


def gone(pid, tries=100):
    """True once no process has this number, within tries x 50 ms."""
    import os
    import time
    for _ in range(tries):
        try:
            os.kill(pid, 0)
        except ProcessLookupError:
            return True
        time.sleep(0.05)
    return False


def test_stop_fit_ends_the_fit_and_its_runs(tmp_path):
    import subprocess
    marker = tmp_path / "grandchild.pid"
    child = subprocess.Popen([sys.executable, "-c",
                              "import subprocess, sys, time\n"
                              "p = subprocess.Popen(['sleep', '60'])\n"
                              f"open({str(marker)!r}, 'w').write(str(p.pid))\n"
                              "time.sleep(60)\n"], start_new_session=True)
    grandchild = pid_from(marker)
    modulator.stop_fit(child)
    assert child.returncode is not None
    assert gone(grandchild), "the fit's ngspice stand-in outlived stop_fit"
    modulator.stop_fit(child)   # an ended fit is left as it is
    modulator.stop_fit(None)


class _Ended:
    """A child process that has already ended with this code."""

    def __init__(self, code):
        self.returncode = code

    def wait(self):
        return self.returncode

    def poll(self):
        return self.returncode


def test_sigterm_stops_the_bench_and_its_fit(tmp_path):
    # a stand-in of the bench's main with its SIGTERM handler and stop_fit: a
    # SIGTERM while the segments run reaches the finally that stops the fit
    import signal
    import subprocess
    marker = tmp_path / "fit.pid"
    script = tmp_path / "bench.py"
    script.write_text(
        "import signal, subprocess, sys, time\n"
        f"sys.path.insert(0, {str(Path(__file__).resolve().parent.parent / 'benches')!r})\n"
        "import modulator\n"
        "modulator.exit_on_sigterm()\n"
        "fit = subprocess.Popen(['sleep', '60'], start_new_session=True)\n"
        f"open({str(marker)!r}, 'w').write(str(fit.pid))\n"
        "try:\n"
        "    time.sleep(60)\n"
        "finally:\n"
        "    modulator.stop_fit(fit)\n")
    bench = subprocess.Popen([sys.executable, str(script)])
    fit = pid_from(marker)
    bench.send_signal(signal.SIGTERM)
    assert bench.wait(timeout=10) == 128 + signal.SIGTERM
    assert gone(fit), "the fit outlived the bench's SIGTERM"
