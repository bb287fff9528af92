#!/usr/bin/env python3
# ==============================================================================
# modulator.py : whole-modulator transient, spectrum, power and CPU time
# ==============================================================================
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spectrum  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ["olavex_hpf1", "olavex_hpf2", "olavex_path", "olavex"]

# Stimulus
FS          = 5e6
PERIOD      = 1 / FS
FIRST_EDGE  = 20e-9
RESET_END   = 4.1e-6          # 20 clock periods, away from any clk edge
START_UP    = 200
RECORD      = 2000
TONE        = 1.2525e6
AMPLITUDE   = 0.2             # peak differential, -6 dBFS of 0.4 V
SAMPLE_AT   = 150e-9          # dout is read 150 ns after each rising clk edge
STATE_AT    = -2e-9           # filter outputs are read 2 ns before the edge


def deck(vdd, vddd, header, netlist, stop, save_states=True):
    """The bench around the top cell: real source impedances, real edges."""
    half = PERIOD / 2
    lines = [
        "* olavex whole-modulator transient",
        f".include {header}",
        f".include {netlist}",
        *(f".include {ROOT}/cells/{name}.spice" for name in PARENTS),
        "",
        "* supplies through their source resistance, decoupled on the board",
        f"vvdd   vdd_s  0      {vdd}",
        "rvdd   vdd_s  vdd    0.2",
        "cvdd   vdd    0      1n",
        f"vvddd  vddd_s 0      {vddd}",
        "rvddd  vddd_s vddd   0.2",
        "cvddd  vddd   0      1n",
        "",
        "* references through 50 ohm",
        "vvrefp vrefp_s 0     1.0",
        "rvrefp vrefp_s vrefp 50",
        "vvrefn vrefn_s 0     0",
        "rvrefn vrefn_s vrefn 50",
        "",
        "* IF input, 100 ohm per side",
        f"vinp   inp_s  0      sin({vdd / 2} {AMPLITUDE / 2} {TONE} 0 0 0)",
        "rinp   inp_s  vinp   100",
        f"vinn   inn_s  0      sin({vdd / 2} {-AMPLITUDE / 2} {TONE} 0 0 0)",
        "rinn   inn_s  vinn   100",
        "",
        "* clock and reset, 1 ns edges",
        f"vclk   clk_s  0      pulse(0 {vddd} {FIRST_EDGE} 1n 1n {half - 1e-9} {PERIOD})",
        "rclk   clk_s  clk    50",
        f"vrst   rst_s  0      pwl(0 0 {RESET_END} 0 {RESET_END + 1e-9} {vddd})",
        "rrst   rst_s  rst_n  1k",
        "",
        "* load on dout",
        "xcload dout   0      cparasitic c=100f",
        "",
        "xdut   vinp vinn clk rst_n vrefp vrefn dout vdd vddd 0 olavex",
        "",
        ".save v(dout) i(vvdd) i(vvddd) i(vvrefp) i(vvrefn)",
    ]
    if save_states:
        for path in ("xpa", "xpb"):
            lines.append(f".save v(xdut.{path}.v1p) v(xdut.{path}.v1n) v(xdut.{path}.v2p) v(xdut.{path}.v2n)")
    lines += [
        f".tran 2n {stop} 0 5n",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "run",
        f"let power = -({vdd}*i(vvdd) + {vddd}*i(vvddd) + 1.0*i(vvrefp))",
        f"meas tran power_w avg power from={FIRST_EDGE + START_UP * PERIOD} to={stop}",
        "wrdata waves.txt v(dout)" + "".join(
            f" v(xdut.{p}.v1p)-v(xdut.{p}.v1n) v(xdut.{p}.v2p)-v(xdut.{p}.v2n)" for p in ("xpa", "xpb")) * save_states,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def samples(time, value, offset, count):
    """Values at each rising clk edge plus offset."""
    edges = FIRST_EDGE + np.arange(count) * PERIOD
    return np.interp(edges + offset, time, value)


def peak(records):
    """Largest magnitude over several records of differential values."""
    if not records or any(len(record) == 0 for record in records):
        raise ValueError("no filter record to take a peak of")
    values = np.concatenate([np.asarray(record, dtype=float) for record in records])
    if not np.all(np.isfinite(values)):
        raise ValueError("a filter record holds a value that is not finite")
    return float(np.max(np.abs(values)))


def measured(log, name):
    """The value of one ngspice measure, which must be printed exactly once."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        sys.exit(f"measure {name} printed {len(found)} times")
    return float(found[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    count = START_UP + RECORD
    stop = FIRST_EDGE + (count + 1) * PERIOD
    (folder / "modulator.sp").write_text(deck(vdd, vddd, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], stop))

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", "modulator.sp"], cwd=folder, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "power_w" not in done.stdout:
        sys.exit(f"ngspice failed (exit {done.returncode}); see {folder / 'ngspice.log'}")

    power = measured(done.stdout, "power_w")
    waves = np.loadtxt(folder / "waves.txt")
    time, dout = waves[:, 0], waves[:, 1]
    bits = samples(time, dout, SAMPLE_AT, count) > vddd / 2
    np.savetxt(folder / "dout.txt", bits.astype(int), fmt="%d")
    result = spectrum.measure(folder / "dout.txt")

    # A filter's output is read just before each edge: at the end of its
    # active phase, or released at 0 V, so the peak over every edge holds.
    states = {column: samples(time, waves[:, column], STATE_AT, count)[START_UP:] for column in (2, 3, 4, 5)}
    peaks = {"hpf1": peak([states[2], states[4]]), "hpf2": peak([states[3], states[5]])}

    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"fund_dbfs = {result['fund_dbfs']:.3f}")
    print(f"image_dbc = {result['image_dbc']:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"hpf1_peak_v = {peaks['hpf1']:.4f}")
    print(f"hpf2_peak_v = {peaks['hpf2']:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
