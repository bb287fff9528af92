#!/usr/bin/env python3
# ==============================================================================
# model.py : block fit, then the real-number model's SNDR, DR and IM3
# ==============================================================================
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import spectrum      # noqa: E402
import characterise  # noqa: E402
import measure       # noqa: E402

MODEL      = ROOT / "model" / "olavex_model.sv"
FULL_SCALE = 0.4
TONE       = 1.2525e6
TWO_TONES  = (1.248e6, 1.252e6)
START_UP   = 40
RECORD     = 2000           # the transistor bench's record, for the agreement
# The level sweep's record: the tone falls in bin 2004 and fs/4 in bin 2000,
# clear of the signal bins 2003 to 2005, so that a tone at fs/4 (the
# paths' offsets) counts as error. In 2000 samples fs/4 is bin 500, inside
# the signal bins 500 to 502, and at the lowest levels it read as signal.
SWEEP_RECORD = 8000
TWO_RECORD = 5000
RELEASE    = 1.0e-6           # the transistor bench's edge 0, for the tone's phase

# levels in dBFS: coarse below, 1 to 2 dB near the peak
LEVELS = [-110, -100, -90, -80, -70, -60, -50, -40, -30, -24, -20, -16, -14, -12, -10, -8, -7, -6, -5, -4, -3, -2, -1, 0]

TOP = """`timescale 1ps / 1fs
module model_top;
  localparam real PI = 3.141592653589793;
  logic clk = 1'b0;
  logic rst = 1'b1;
  logic dout;
  real  vin = 0.0;
  integer record, edge_count;

  olavex_model #(
{overrides}
  ) dut (.clk(clk), .rst(rst), .vin(vin), .dout(dout));

  // edge 0 at 100 ns, the bench's edge 0 at 1 us
  function automatic real source(input real now);
    real t, level;
    t = now * 1.0e-12 - 100.0e-9 + {release};
    level = (t < {burst_end}) ? {burst_amplitude} : {amplitude};
    return level * $sin(2.0 * PI * {frequency} * t)
         + {amplitude2} * $sin(2.0 * PI * {frequency2} * t);
  endfunction

  always #100000 clk = ~clk;

  // vin is set just ahead of each sampling instant
  always @(posedge clk) if (!rst) begin
    #((edge_count % 2 == 0 ? {delay_a} : {delay_b}) * 1.0e12 - 0.5);
    vin = source($realtime + 0.5);
  end

  initial begin
    record = $fopen("{output}", "w");
    edge_count = 0;
    #50000 rst = 1'b0;
    repeat ({count}) begin
      @(posedge clk);
      #150000;
      $fwrite(record, "%0d %.9e %.9e %.9e %.9e\\n", dout, dut.v1_a, dut.v2_a, dut.v1_b, dut.v2_b);
      edge_count = edge_count + 1;
    end
    $fclose(record);
    $finish;
  end
endmodule
"""


class BenchError(RuntimeError):
    """A model run or a measurement that failed."""


def run_model(folder, name, parameters, count, amplitude=0.0, frequency=TONE, amplitude2=0.0, frequency2=TONE,
              burst_end=-1.0, burst_amplitude=0.0):
    """Run olavex_model in Icarus; bits (+1/-1) and states (v1 A, v2 A, v1 B,
    v2 B) after each edge from edge 0."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{name}.txt"
    # The model samples after its edge only, so a negative fitted delay moves
    # both paths' instants and the stimulus' time origin by the same amount,
    # which changes no figure.
    parameters = dict(parameters)
    shift = max(0.0, 1e-9 - min(parameters.get("DELAY_A", 0.0), parameters.get("DELAY_B", 0.0)))
    parameters["DELAY_A"] = parameters.get("DELAY_A", 0.0) + shift
    parameters["DELAY_B"] = parameters.get("DELAY_B", 0.0) + shift
    overrides = ",\n".join(f"    .{key}({value:.12g})" for key, value in sorted(parameters.items()))
    text = TOP.format(overrides=overrides, release=f"{RELEASE - shift:.12g}", burst_end=f"{burst_end:.12g}",
                      burst_amplitude=f"{burst_amplitude:.12g}", amplitude=f"{amplitude:.12g}",
                      frequency=f"{frequency:.12g}", amplitude2=f"{amplitude2:.12g}", frequency2=f"{frequency2:.12g}",
                      delay_a=f"{parameters.get('DELAY_A', 0.0):.12g}", delay_b=f"{parameters.get('DELAY_B', 0.0):.12g}",
                      output=output, count=count)
    top = folder / f"{name}.sv"
    top.write_text(text)
    binary = folder / f"{name}.vvp"
    for command in (["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(top)], ["vvp", "-n", str(binary)]):
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
            raise BenchError(f"{command[0]} failed on {top}:\n{done.stdout}{done.stderr}")
    try:
        data = np.loadtxt(output, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{output}: {error}") from error
    if data.shape != (count, 5) or not np.all(np.isfinite(data)):
        raise BenchError(f"{output}: shape {data.shape}, expected ({count}, 5), or a value not finite")
    return 2.0 * data[:, 0] - 1.0, data[:, 1:]


def amplitude_of(level_dbfs):
    return FULL_SCALE * 10 ** (level_dbfs / 20)


def zero_crossing(levels, sndrs):
    """Lowest level at which SNDR reaches 0 dB, interpolated in the sweep."""
    levels, sndrs = np.asarray(levels, dtype=float), np.asarray(sndrs, dtype=float)
    order = np.argsort(levels)
    levels, sndrs = levels[order], sndrs[order]
    if sndrs[0] >= 0.0:
        raise BenchError(f"SNDR {sndrs[0]:.1f} dB at the lowest level {levels[0]:g} dBFS, no 0 dB point")
    above = np.nonzero(sndrs >= 0.0)[0]
    if len(above) == 0:
        raise BenchError("SNDR stays below 0 dB over the sweep")
    upper = above[0]
    lower = upper - 1
    fraction = (0.0 - sndrs[lower]) / (sndrs[upper] - sndrs[lower])
    return float(levels[lower] + fraction * (levels[upper] - levels[lower]))


def sweep(folder, parameters):
    rows, peaks = [], {}
    for level in LEVELS:
        bits, states = run_model(folder, f"level{level:+d}", parameters, START_UP + SWEEP_RECORD,
                                  amplitude_of(level))
        try:
            figures = spectrum.band_figures(bits[START_UP:])
            sndr = figures["sndr_db"]
        except spectrum.RecordError:
            sndr = -np.inf if level < -40 else None
            if sndr is None:
                raise
        rows.append((level, sndr))
        after = states[START_UP:]
        peaks[level] = (float(np.max(np.abs(after[:, [0, 2]]))), float(np.max(np.abs(after[:, [1, 3]]))))
    return rows, peaks


def overload(folder, parameters, tone_peaks):
    """Recovery after 100 us at twice full scale, then the -6 dBFS tone."""
    end_time = measure.burst_end_time(TONE, RELEASE)
    burst_end = int(np.ceil((end_time - RELEASE) / (1 / 5e6)))
    count = burst_end + 1500
    bits, states = run_model(folder, "overload", parameters, count, amplitude_of(-6.0),
                             burst_end=end_time, burst_amplitude=measure.BURST_LEVEL * FULL_SCALE)
    bounds = [measure.STATE_MARGIN * tone_peaks[index % 2] for index in range(4)]
    recovery = measure.recovery_samples(bits, states, bounds, burst_end)
    stuck = measure.stuck_path(bits, burst_end)
    return recovery, stuck


def model_figures(folder, fit):
    """Every figure of the model bench for one characterisation."""
    parameters = characterise.parameters(fit)
    runs = Path(folder) / "runs"
    rows, peaks = sweep(runs, parameters)
    levels = [level for level, _ in rows]
    sndrs = [sndr for _, sndr in rows]
    best = int(np.argmax(sndrs))
    peak_level = levels[best]
    try:
        dr, dr_missing = -zero_crossing(levels, sndrs), None
    except BenchError as error:
        dr, dr_missing = None, str(error)

    # two tones, each 6 dB below the peak-SNDR input
    amplitude = amplitude_of(peak_level - 6.0)
    bits, _ = run_model(runs, "two_tone", parameters, START_UP + TWO_RECORD, amplitude, TWO_TONES[0],
                        amplitude, TWO_TONES[1])
    im3 = measure.im3_dbc(bits[START_UP:], *TWO_TONES)

    recovery, stuck = overload(runs, parameters, peaks[-6])
    return {
        "rows": rows, "peaks": peaks, "sndr_peak_db": sndrs[best], "peak_level_dbfs": peak_level,
        "dr_db": dr, "dr_missing": dr_missing, "im3_dbc": im3, "recovery": recovery, "stuck": stuck, "parameters": parameters,
    }


def printed(fit, figures):
    lines = [
        f"sndr_peak_db = {figures['sndr_peak_db']:.3f}",
        f"peak_level_dbfs = {figures['peak_level_dbfs']:.1f}",
        f"im3_dbc = {figures['im3_dbc']:.2f}",
    ]
    # with no 0 dB point the other figures still print; dr_db is left out,
    # so that its row reads no value
    if figures["dr_db"] is not None:
        lines.insert(2, f"dr_db = {figures['dr_db']:.2f}")
    for level in (-6, -4):
        v1, v2 = figures["peaks"][level]
        lines += [f"v1_peak_{-level}dbfs_v = {v1:.4f}", f"v2_peak_{-level}dbfs_v = {v2:.4f}"]
    if figures["recovery"] is None:
        lines.append("overload_recovered = 0")
    else:
        lines.append(f"overload_recovery_us = {figures['recovery'] * 0.2:.2f}")
    lines.append(f"overload_stuck_path = {'none' if figures['stuck'] is None else 'AB'[figures['stuck']]}")
    for key, value in sorted(figures["parameters"].items()):
        scale, unit = (1e12, "_ps") if key.startswith("DELAY") else (1.0, "")
        lines.append(f"fit_{key.lower()}{unit} = {value * scale:.6g}")
    lines.append(f"fit_clock_skew_ps = {fit['skew'] * 1e12:.3g}")
    lines.append(f"fit_comp_agreement_a = {fit['a']['comp_agreement']:.3f}")
    lines.append(f"fit_comp_agreement_b = {fit['b']['comp_agreement']:.3f}")
    lines.append(f"fit_residual1_a_v = {fit['a']['residual1_v']:.3g}")
    lines.append(f"fit_residual2_a_v = {fit['a']['residual2_v']:.3g}")
    lines.append(f"fit_residual1_b_v = {fit['b']['residual1_v']:.3g}")
    lines.append(f"fit_residual2_b_v = {fit['b']['residual2_v']:.3g}")
    return lines


# ------------------------------------------------------------------------------
# Model against a finished transistor run
# ------------------------------------------------------------------------------
def agreement(run_folder, fit, level_dbfs=-6.0):
    """Fundamental of the model on the transistor bench's stimulus against
    the transistors' record in run_folder (dout.txt of 40 + 2000 bits)."""
    run_folder = Path(run_folder)
    transistors = spectrum.measure(run_folder / "dout.txt", skip=START_UP)
    bits, _ = run_model(run_folder / "model", "agreement", characterise.parameters(fit), START_UP + RECORD,
                        amplitude_of(level_dbfs))
    model = spectrum.band_figures(bits[START_UP:])
    return {
        "fund_error_db": abs(transistors["fund_dbfs"] - model["fund_dbfs"]),
        "model_fund_dbfs": model["fund_dbfs"],
        "model_sndr_db": model["sndr_db"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench: block fit and model figures")
    parser.add_argument("--agreement", metavar="RUN", help="compare with a finished modulator run folder")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        fit = characterise.characterise(folder / "fit")
        if args.agreement:
            lines = [f"{key} = {value:.3f}" for key, value in agreement(args.agreement, fit).items()]
        else:
            figures = model_figures(folder, fit)
            with open(folder / "sweep.txt", "w") as handle:
                handle.write("# level_dbfs sndr_db (model)\n")
                for level, sndr in figures["rows"]:
                    handle.write(f"{level:.1f} {sndr:.3f}\n")
            lines = printed(fit, figures)
            if figures["dr_missing"]:
                print(f"model: dr_db not measured: {figures['dr_missing']}", file=sys.stderr)
    except (*characterise.BLOCK_ERRORS, BenchError, measure.MeasureError, spectrum.RecordError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
