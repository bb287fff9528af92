#!/usr/bin/env python3
# ==============================================================================
# modulator.py : whole-modulator transient on bench phases, SNDR, power, CPU
# ==============================================================================
import argparse
import os
import pickle
import re
import signal
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import devices   # noqa: E402
import measure   # noqa: E402
import spectrum  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ["olavex_hpf1", "olavex_hpf2", "olavex_path", "olavex"]

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
FS         = 5e6
PERIOD     = 1 / FS
RELEASE    = 1.0e-6           # rst falls at this clock edge, edge 0
START_UP   = 40               # samples dropped ahead of the record
RECORD     = 2000
LATENCY    = 2                # edges from release to the first bit on dout
TONE       = 1.2525e6
FULL_SCALE = 0.4              # peak differential
AMPLITUDE  = 0.2              # -6 dBFS
SAMPLE_AT  = 100e-9           # dout is read mid-period
STATE_AT   = -2e-9            # filter outputs are read 2 ns before an edge

# The stress mode's tone and record. The tone lies 12.5 kHz above fs/4, inside
# the band, so its phase at the sampling instants turns by half a turn in 200
# samples; as the instants fall four to a tone period, a quarter turn brings
# every point of the tone's waveform under an instant, and half a turn does so
# twice.
STRESS_TONE   = FS / 4 + 12.5e3
STRESS_RECORD = 200

# Phase contract at its worst: 3 ns non-overlap, early phases 1 ns ahead,
# 1 ns edges (10 to 90 %, so 1.25 ns ramps). Complements and releases move
# with their phases and sel with the edge, so that the edges of an instant
# share one simulator breakpoint.
NON_OVERLAP = 3e-9
EARLY       = 1e-9
RAMP        = 1.25e-9

# Driver resistance of each phase output of the clock generator (ohms), as
# its bench prints it at tt (driver_* figures: the 10 to 90 % edge into the
# port's load over 2.2 times the load), rounded up. benches/reset.sp uses the
# same values.
DRIVER = {
    "pa": 300, "pab": 20, "pb": 300, "pbb": 20,
    "pae": 300, "pbe": 300,
    "ra": 550, "rb": 550,
    "rst": 650, "rstb": 2000,
    "sel": 1300,
}
PORTS = ["pa", "pab", "pb", "pbb", "pae", "pbe", "ra", "rb", "rst", "rstb", "sel"]

# The bench's instance of olavex, its nodes in port order; the device list
# flattens the same
DUT_NODES = ["vinp", "vinn", *PORTS, "vrefp", "vrefn", "dout", "vdd", "vddd", "0"]

# Simulator settings of this bench alone, chosen for run time and shown
# against reltol 1e-4 by the accuracy run of the design notes. trtol stays at
# its default: at 20 a comparator's regeneration fell between two time points
# and a third of the decisions went against the input.
FAST  = "method=gear reltol=2e-3 abstol=1e-9 vntol=1e-5 klu"
STEP  = 10e-9
RETRY = [(FAST, STEP), (FAST.replace("2e-3", "1e-3"), STEP), (FAST.replace("2e-3", "5e-4"), STEP)]

# The reference of the accuracy run: the block benches' tolerances at reltol 1e-4
REFERENCE = "method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6"
REFERENCE_RETRY = [(REFERENCE, 10e-9), (REFERENCE.replace("1e-4", "5e-5"), 10e-9)]

# The run is cut into segments of this many clock periods, each started from
# the node voltages at the end of the one before, mid-phase
SEGMENT  = 100
BOUNDARY = 150e-9

# With the companion clock generator inside, ngspice stopped within the first
# 60 periods at reltol 2e-3 and at 1e-3, so that run restarts every 20 periods
# and has two tighter settings to fall back on.
COMPANION_SEGMENT = 20
COMPANION_RETRY   = RETRY + [(FAST.replace("2e-3", "2.5e-4"), STEP), (FAST.replace("2e-3", "1e-4"), 10e-9)]


def pulse(low, high, rise_centre, fall_centre, period, shift):
    """A pulse source whose 50 % crossings fall at the two centres."""
    start = rise_centre - RAMP / 2 - shift
    width = fall_centre - rise_centre - RAMP
    return f"pulse({low} {high} {start:.12g} {RAMP:.12g} {RAMP:.12g} {width:.12g} {period:.12g})"


def held(level, until, shift):
    """A level that ends with a ramp centred on a time, 0 after it."""
    if until + RAMP / 2 <= shift:
        return "0"
    return f"pwl(0 {level} {until - RAMP / 2 - shift:.12g} {level} {until + RAMP / 2 - shift:.12g} 0)"


def phase_sources(vdd, shift):
    """Bench phases: path A's phase starts after edge 0, path B's after edge 1.

    In reset pa and pb are low, their complements, the early phases, the
    releases and sel are high. Each port with a reset level has a held
    source in series with its running pulse. A segment that starts at
    'shift' sees the same waveforms moved back by that time.
    """
    edge = RELEASE
    slot = 2 * PERIOD
    a_on, a_off = edge + NON_OVERLAP, edge + PERIOD
    b_on, b_off = edge + PERIOD + NON_OVERLAP, edge + 2 * PERIOD
    running = {
        "pa":   pulse(0, vdd, a_on, a_off, slot, shift),
        "pab":  pulse(vdd, 0, a_on, a_off, slot, shift),
        "pb":   pulse(0, vdd, b_on, b_off, slot, shift),
        "pbb":  pulse(vdd, 0, b_on, b_off, slot, shift),
        "pae":  pulse(0, vdd, a_on, a_off - EARLY, slot, shift),
        "pbe":  pulse(0, vdd, b_on, b_off - EARLY, slot, shift),
        "ra":   pulse(0, vdd, a_on, a_off, slot, shift),
        "rb":   pulse(0, vdd, b_on, b_off, slot, shift),
        "rst":  "0",
        "rstb": f"pwl(0 0 {edge - RAMP / 2:.12g} 0 {edge + RAMP / 2:.12g} {vdd})" if not shift else f"{vdd}",
        "sel":  pulse(0, vdd, edge + PERIOD, edge + 2 * PERIOD, slot, shift),
    }
    resets = {
        "pae": held(vdd, edge - EARLY, shift), "pbe": held(vdd, edge - EARLY, shift),
        "ra": held(vdd, edge, shift), "rb": held(vdd, edge, shift),
        "rst": held(vdd, edge, shift), "sel": held(vdd, edge, shift),
    }
    lines = []
    for port in PORTS:
        node = f"{port}_s"
        if port in resets:
            lines.append(f"vr{port:<5} {node:<8} {port}_h {resets[port]}")
            lines.append(f"v{port:<6} {port}_h   0 {running[port]}")
        else:
            lines.append(f"v{port:<6} {node:<8} 0 {running[port]}")
        lines.append(f"rd{port:<5} {node:<8} {port} {DRIVER[port]}")
    return lines


def clock_sources(vddd, shift):
    """clk and rst_n into the companion clock generator, which makes the phases.

    rst_n rises two and a half periods ahead of edge 0, so that the
    generator's synchroniser lets rst fall near edge 0.
    """
    rise = RELEASE - 2.5 * PERIOD
    return [
        f"vclk   clk_s  0      {pulse(0, vddd, 0.0, PERIOD / 2, PERIOD, shift - RELEASE)}",
        "rclk   clk_s  clk    50",
        "vrstn  rstn_s 0      " + (f"pwl(0 0 {rise - 0.5e-9:.12g} 0 {rise + 0.5e-9:.12g} {vddd})" if not shift else f"{vddd}"),
        "rrstn  rstn_s rst_n  1k",
        "xclk   clk rst_n " + " ".join(PORTS) + " vdd vddd 0 olavex_clkgen",
    ]


def burst_end():
    """End of the overload burst: the tone's zero crossing nearest 100 us after edge 0."""
    return measure.burst_end_time(TONE, RELEASE)


def input_sources(vdd, amplitude, shift, burst, tone=TONE):
    """The tone on each side, with the overload burst ahead of it when asked."""
    if burst and tone != TONE:
        raise ValueError("the overload burst is timed on the bench's tone")
    phase = (360.0 * tone * shift) % 360.0
    if not burst:
        return [f"vinp   inp_s  0      sin({vdd / 2} {amplitude / 2} {tone} 0 0 {phase:.12g})",
                f"vinn   inn_s  0      sin({vdd / 2} {-amplitude / 2} {tone} 0 0 {phase:.12g})"]
    level = (f"((time + {shift:.12g}) < {burst_end():.12g} ? {measure.BURST_LEVEL * FULL_SCALE / 2:.12g} : {amplitude / 2:.12g})"
             f" * sin({2 * np.pi * TONE:.12g} * (time + {shift:.12g}))")
    return [f"binp   inp_s  0      v = {vdd / 2} + {level}",
            f"binn   inn_s  0      v = {vdd / 2} - {level}"]


def deck(vdd, vddd, header, netlist, shift, length, record_from, options=FAST, step=STEP, start=None,
         companion=False, amplitude=AMPLITUDE, burst=False, stress=None, tone=TONE):
    """One segment of the bench, from 'shift' for 'length' seconds.

    A segment after the first starts from the node voltages that the one
    before it wrote (start), with every source moved back by 'shift'. With
    companion, the clock generator drives the phase ports from clk and rst_n.
    With stress, a list of devices, the segment also prints each device's
    largest terminal voltages. tone is the input's frequency in Hz.
    """
    if 0 < shift <= RELEASE + RAMP:
        raise ValueError("a later segment must start after the release")
    sources = clock_sources(vddd, shift) if companion else phase_sources(vdd, shift)
    measure_from = max(record_from - shift, 0.0)
    phase_power = " + ".join(
        f"(abs(i(v{port})) - i(v{port}))" for port in PORTS)
    lines = [
        "* olavex whole-modulator transient on bench phases",
        f".include {header}",
        f".option {options}",
        f".include {netlist}",
        *(f".include {ROOT}/cells/{name}.spice" for name in PARENTS),
        *([f".include {start}"] if start else []),
        "",
        "* supplies through their source resistance",
        f"vvdd   vdd_s  0      {vdd}",
        "rvdd   vdd_s  vdd    0.2",
        f"vvddd  vddd_s 0      {vddd}",
        "rvddd  vddd_s vddd   0.2",
        "",
        "* references through 50 ohm",
        "vvrefp vrefp_s 0     1.0",
        "rvrefp vrefp_s vrefp 50",
        "vvrefn vrefn_s 0     0",
        "rvrefn vrefn_s vrefn 50",
        "",
        "* IF input, 100 ohm per side",
        *input_sources(vdd, amplitude, shift, burst, tone),
        "rinp   inp_s  vinp   100",
        "rinn   inn_s  vinn   100",
        "",
        "* phases through the clock generator's driver resistance" if not companion else "* the companion clock generator",
        *sources,
        "",
        "* load on dout",
        "xcload dout   0      cparasitic c=100f",
        "",
        "xdut   " + " ".join(DUT_NODES) + " olavex",
        "",
        ".save v(dout) i(vvdd) i(vvddd) i(vvrefp)" + "".join(f" i(v{port})" for port in PORTS if not companion),
        *(f".save v(xdut.{path}.v1p) v(xdut.{path}.v1n) v(xdut.{path}.v2p) v(xdut.{path}.v2n)"
          for path in ("xpa", "xpb")),
        *(devices.save_nodes(stress) if stress else []),
        f".tran 2n {length:.12g} 0 {step:.12g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "run",
        "wrnodev end.ic",
        "wrdata waves.txt v(dout)" + "".join(
            f" v(xdut.{p}.v1p)-v(xdut.{p}.v1n) v(xdut.{p}.v2p)-v(xdut.{p}.v2n)" for p in ("xpa", "xpb")),
    ]
    if measure_from < length:
        lines += [
            "* a phase source counts as a driver from vdd: vdd times the charge",
            "* it pushes into its port",
            f"let supply = -({vdd}*i(vvdd) + {vddd}*i(vvddd) + 1.0*i(vvrefp))",
            f"let phases = {vdd / 2}*({phase_power})" if not companion else "let phases = 0*supply",
            f"meas tran supply_w avg supply from={measure_from:.12g} to={length:.12g}",
            f"meas tran phase_w avg phases from={measure_from:.12g} to={length:.12g}",
        ]
    if stress:
        lines += ["* largest terminal voltages of every MOS device", *devices.measure_lines(stress)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def mos_devices(netlist):
    """Every MOS device of olavex in this bench, its terminals as ngspice names them."""
    texts = [Path(netlist).read_text(), *((ROOT / "cells" / f"{name}.spice").read_text() for name in PARENTS)]
    return devices.flatten(devices.read_cells(texts), "olavex", "xdut", DUT_NODES)


def stress_figures(folder, found, readings):
    """The largest |VGD|, |VGS| and |VDS| of any device, and which device."""
    figures, table = devices.report(found, devices.worst(readings))
    (folder / "stress.txt").write_text("\n".join(table) + "\n")
    lines = [f"stress_{kind}_v = {value:.4f}" for kind, (value, _) in figures.items()]
    lines.append(f"stress_v = {max(value for value, _ in figures.values()):.4f}")
    lines += [f"largest {kind}: {value:.4f} V in {name}" for kind, (value, name) in figures.items()]
    return lines


def edges(count, first=LATENCY):
    """Times of the clock edges from edge 'first' on."""
    return RELEASE + (first + np.arange(count)) * PERIOD


def samples(time, value, offset, count, first=LATENCY):
    """Values at each clock edge plus offset."""
    return np.interp(edges(count, first) + offset, time, value)


def extra_transitions(time, value, threshold, count, first=LATENCY):
    """Crossings of the threshold beyond one in each clock period."""
    above = np.asarray(value) > threshold
    crossings = np.asarray(time)[1:][above[1:] != above[:-1]]
    bounds = edges(count + 1, first)
    per_period = np.histogram(crossings, bins=bounds)[0]
    return int(np.sum(np.maximum(per_period - 1, 0)))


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


def run_segment(folder, text):
    """Run one segment's deck. Returns its log, or None when ngspice stopped,
    and the user CPU seconds of that ngspice run alone, read from its own
    exit, so that the fit running alongside is not counted."""
    folder.mkdir(exist_ok=True)
    (folder / "segment.sp").write_text(text)
    with open(folder / "ngspice.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "segment.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / "ngspice.log").read_text()
    stopped = process.returncode != 0 or "Timestep too small" in log or not (folder / "end.ic").exists()
    return (None if stopped else log), usage.ru_utime


def overload_figures(bits, states):
    """Recovery after the burst, in the terms of model/measure.py.

    The states are the transistors' own, sign as recorded, bounded by the
    ideal loop's peaks at the bench tone (0.398 V for HPF1, 0.316 V for HPF2)
    with the measure's margin.
    """
    first = LATENCY
    end = int(round((burst_end() - RELEASE) / PERIOD)) - first
    columns = np.column_stack([states[c] for c in (2, 3, 4, 5)])
    bounds = [measure.STATE_MARGIN * peak for peak in (0.398, 0.316, 0.398, 0.316)]
    recovery = measure.recovery_samples(bits.astype(int), columns, bounds, end)
    stuck = measure.stuck_path(bits.astype(int), end)
    return [
        f"overload_recovery_us = {recovery * PERIOD * 1e6:.2f}" if recovery is not None else "overload_recovered = 0",
        f"overload_stuck_path = {'none' if stuck is None else 'AB'[stuck]}",
        f"overload_hpf1_peak_after_v = {peak([columns[end + 200:, 0], columns[end + 200:, 2]]):.4f}",
        f"overload_hpf2_peak_after_v = {peak([columns[end + 200:, 1], columns[end + 200:, 3]]):.4f}",
    ]


# ------------------------------------------------------------------------------
# The model's own fit, alongside the transistor run
# ------------------------------------------------------------------------------
FIT_RESULT = "fit.pickle"


def mismatch_sample(header):
    """True when the header draws mismatch (a kit section named *_mismatch):
    a sample of tran_sndr_mismatch, which no model row judges."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        sys.exit(f"header: {error}")
    sections = re.findall(r"^\.lib\s+\S+\s+(\S+)\s*$", text, re.M | re.I)
    if not sections:
        sys.exit(f"header {header}: no .lib section read")
    return any(section.lower().endswith("_mismatch") for section in sections)


def fit_only(folder):
    """The block fit of this corner (model/characterise.py) into
    folder/fit, its parameters or its error written to fit.pickle."""
    import model as model_bench
    try:
        result = {"fit": model_bench.characterise.characterise(folder / "fit")}
    except model_bench.characterise.BLOCK_ERRORS as error:
        result = {"error": str(error)}
    (folder / "fit").mkdir(parents=True, exist_ok=True)
    with open(folder / "fit" / FIT_RESULT, "wb") as handle:
        pickle.dump(result, handle)
    return 0 if "fit" in result else 1


def start_fit(folder):
    """The fit as a child process in its own session, which runs beside the
    segments and is stopped with all its ngspice runs if the bench stops."""
    (folder / "fit" / FIT_RESULT).unlink(missing_ok=True)
    (folder / "fit").mkdir(parents=True, exist_ok=True)
    with open(folder / "fit" / "fit.log", "w") as output:
        return subprocess.Popen([sys.executable, str(Path(__file__).resolve()), "fit"], stdout=output,
                                stderr=subprocess.STDOUT, start_new_session=True)


def exit_on_sigterm():
    """A time-out's SIGTERM ends the bench as sys.exit does, through the
    finally that stops the fit in its own session."""
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(128 + number))


def stop_fit(process):
    if process is not None and process.poll() is None:
        try:
            os.killpg(process.pid, signal.SIGTERM)
        except ProcessLookupError:
            pass
        process.wait()


def fitted(folder, process):
    """The parameters of the child's fit, once it has ended."""
    process.wait()
    try:
        with open(folder / "fit" / FIT_RESULT, "rb") as handle:
            result = pickle.load(handle)
    except (OSError, pickle.UnpicklingError, EOFError) as error:
        sys.exit(f"model comparison: the fit left no result (exit {process.returncode}): {error}; "
                 f"see {folder / 'fit' / 'fit.log'}")
    if "fit" not in result:
        sys.exit(f"model comparison: {result.get('error', 'no fit')}")
    return result["fit"]


def model_agreement(folder, fit, level):
    """The model from this corner's own fit on this run's stimulus: its
    fundamental against the transistors' (model_agreement)."""
    import model as model_bench
    try:
        figures = model_bench.agreement(folder, fit, level)
    except (*model_bench.characterise.BLOCK_ERRORS, model_bench.BenchError, spectrum.RecordError) as error:
        sys.exit(f"model comparison: {error}")
    return [
        f"fund_error_db = {figures['fund_error_db']:.3f}",
        f"model_fund_dbfs = {figures['model_fund_dbfs']:.3f}",
        f"model_sndr_db = {figures['model_sndr_db']:.3f}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="whole-modulator transient")
    parser.add_argument("mode", nargs="?", choices=["bench", "reference", "companion", "stress", "fit"],
                        default="bench",
                        help="bench phases at the bench's settings (default), the same at reltol 1e-4, "
                             "phases from the companion clock generator, bench phases with the largest "
                             "terminal voltages of every MOS device, or the block fit of the model "
                             "comparison alone, which the default mode starts beside its segments")
    parser.add_argument("--level", type=float, default=None,
                        help="tone level in dBFS of the 0.4 V full scale (default: the bench's -6 dBFS)")
    parser.add_argument("--burst", action="store_true",
                        help="100 us at twice full scale ahead of the tone; prints the overload recovery")
    args = parser.parse_args(argv)
    mode = args.mode
    amplitude = AMPLITUDE if args.level is None else FULL_SCALE * 10 ** (args.level / 20)
    settings = {"reference": REFERENCE_RETRY, "companion": COMPANION_RETRY}.get(mode, RETRY)
    segment = COMPANION_SEGMENT if mode == "companion" else SEGMENT
    folder = Path(os.environ["SIGNOFF_DIR"])
    if mode == "fit":
        return fit_only(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        stress = mos_devices(netlist) if mode == "stress" else None
    except devices.NetlistError as error:
        sys.exit(f"device list: {error}")

    # The model comparison's block fit does not depend on this run, so it
    # runs beside the segments, at the nominal corners only: model_agreement
    # names no samples.
    fitting = None
    if mode == "bench" and not args.burst and not mismatch_sample(header):
        exit_on_sigterm()
        fitting = start_fit(folder)
    try:
        return run_and_measure(args, mode, settings, segment, folder, vdd, vddd, header, netlist, amplitude,
                               stress, fitting)
    finally:
        stop_fit(fitting)


def run_and_measure(args, mode, settings, segment, folder, vdd, vddd, header, netlist, amplitude, stress, fitting):
    record = STRESS_RECORD if mode == "stress" else RECORD
    count = START_UP + record
    stop = RELEASE + (LATENCY + count) * PERIOD
    record_from = RELEASE + (LATENCY + START_UP) * PERIOD
    bounds = [0.0] + [RELEASE + k * PERIOD + BOUNDARY for k in range(segment, LATENCY + count, segment)] + [stop]

    # Segments
    # ngspice does not recover once a device returns NaN in a Newton step:
    # every retry of that time point starts from the same iterate. A segment
    # that stops is run again from its own start with the next settings.
    # cpu adds up every ngspice run of the segments, stopped ones included.
    cpu = 0.0
    pieces, supply, phases, readings, retries = [], [], [], [], 0
    start = None
    for index, (begin, end) in enumerate(zip(bounds[:-1], bounds[1:])):
        for options, step in settings:
            log, used = run_segment(folder / f"segment{index:02d}",
                                    deck(vdd, vddd, header, netlist, begin, end - begin, record_from, options, step,
                                         start, companion=mode == "companion", amplitude=amplitude,
                                         burst=args.burst, stress=stress, tone=STRESS_TONE if stress else TONE))
            cpu += used
            if log is not None:
                break
            retries += 1
        else:
            sys.exit(f"segment {index} stopped at every setting, {begin * 1e6:.1f} us reached; "
                     f"see {folder / f'segment{index:02d}'}")
        waves = np.loadtxt(folder / f"segment{index:02d}" / "waves.txt", ndmin=2)
        if waves[-1, 0] < (end - begin) * (1 - 1e-9):
            sys.exit(f"segment {index} ended at {begin + waves[-1, 0]:.4g} s, short of {end:.4g} s")
        waves[:, 0] += begin
        pieces.append(waves if index == 0 else waves[1:])
        if end > record_from:
            weight = end - max(begin, record_from)
            supply.append((measured(log, "supply_w"), weight))
            phases.append((measured(log, "phase_w"), weight))
        if stress:
            try:
                readings.append(devices.read_log(log, len(stress)))
            except devices.NetlistError as error:
                sys.exit(f"segment {index}: {error}")
        start = folder / f"segment{index:02d}" / "end.ic"

    # Figures
    waves = np.concatenate(pieces)
    time, dout = waves[:, 0], waves[:, 1]
    phase_power = sum(value * weight for value, weight in phases) / sum(weight for _, weight in phases)
    power = sum(value * weight for value, weight in supply) / sum(weight for _, weight in supply) + phase_power
    bits = samples(time, dout, SAMPLE_AT, count) > vddd / 2
    np.savetxt(folder / "dout.txt", bits.astype(int), fmt="%d")
    glitches = extra_transitions(time, dout, vddd / 2, count)

    # A filter's output is read just before each edge: at the end of its
    # active phase, or released at 0 V, so the peak over every edge holds.
    states = {column: samples(time, waves[:, column], STATE_AT, count) for column in (2, 3, 4, 5)}
    np.savetxt(folder / "states.txt", np.column_stack([states[c] for c in (2, 3, 4, 5)]), fmt="%.6e")
    peaks = {"hpf1": peak([states[2][START_UP:], states[4][START_UP:]]),
             "hpf2": peak([states[3][START_UP:], states[5][START_UP:]])}

    # The spectrum takes the whole record of 2000 samples; the stress mode's
    # shorter record has no spectrum figures.
    lines = []
    if record == RECORD:
        result = spectrum.measure(folder / "dout.txt", skip=START_UP)
        lines += [f"sndr_db = {result['sndr_db']:.3f}",
                  f"fund_dbfs = {result['fund_dbfs']:.3f}",
                  f"image_dbc = {result['image_dbc']:.3f}"]
    lines += [
        f"power_mw = {power * 1e3:.4f}",
        f"phase_power_mw = {phase_power * 1e3:.4f}",
        f"hpf1_peak_v = {peaks['hpf1']:.4f}",
        f"hpf2_peak_v = {peaks['hpf2']:.4f}",
        f"dout_extra_transitions = {glitches}",
        f"segment_retries = {retries}",
        f"cpu_s = {cpu:.1f}",
    ]
    if args.burst:
        lines += overload_figures(bits, states)
    if stress:
        lines += stress_figures(folder, stress, readings)
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)

    # The model comparison comes after the transistor figures are on record,
    # so that a fit that stops still leaves them in the log.
    if fitting is not None:
        more = model_agreement(folder, fitted(folder, fitting), 20 * np.log10(amplitude / FULL_SCALE))
        with open(folder / "figures.txt", "a") as record:
            record.write("\n".join(more) + "\n")
        print("\n".join(more))
    return 0


if __name__ == "__main__":
    sys.exit(main())
