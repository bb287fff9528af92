# ==============================================================================
# blocks.py : block runs for the model's settling, skew, noise and swing
# ==============================================================================
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS   = ROOT / "cells"


class BlockError(RuntimeError):
    """A block run or a measurement that gave no figure."""


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------
def bench_text(name):
    """A bench deck without its title line, with its includes made absolute."""
    path = BENCHES / name
    try:
        lines = path.read_text().splitlines()[1:]
    except OSError as error:
        raise BlockError(f"{path}: {error}") from error
    text = "\n".join(lines)
    return text.replace(".include benches/opamp_networks.inc", networks_text())


def networks_text():
    """benches/opamp_networks.inc inline, with its cells included by full path."""
    path = BENCHES / "opamp_networks.inc"
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockError(f"{path}: {error}") from error
    return text.replace(".include cells/", f".include {CELLS}/")


def replace_once(text, old, new):
    count = text.count(old)
    if count != 1:
        raise BlockError(f"deck text {old!r} found {count} times, expected once")
    return text.replace(old, new)


def deck(title, header, netlist, body, parents=()):
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        *(f".include {CELLS}/{name}.spice" for name in parents),
        ".control",
        "set num_threads=1",
        ".endc",
        body,
    ]) + "\n"


def run_ngspice(folder, name, text, outputs=()):
    """Run one deck in its folder and return its log; a failed run, or one
    that leaves any of its output files unwritten, raises. Old output
    files are removed first."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BlockError(f"{name}: ngspice did not start: {error}") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "Timestep too small" in log or re.search(r"^\s*Error", log, re.M | re.I):
        raise BlockError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise BlockError(f"{name}: ngspice wrote no {', '.join(missing)}")
    return log


def read_figure(log, name):
    """The one value that a deck printed as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise BlockError(f"{name}: printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError as error:
        raise BlockError(f"{name}: {found[0]!r} is no number") from error
    if not np.isfinite(value):
        raise BlockError(f"{name}: {value} is not finite")
    return value


def read_table(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"{path}: {error}") from error
    if data.shape[1] != columns or len(data) < 2:
        raise BlockError(f"{path}: {data.shape[1]} columns and {len(data)} rows, expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: a value is not finite")
    return data


# ------------------------------------------------------------------------------
# Settling against step size
# ------------------------------------------------------------------------------
# opamp_step's timing: each stage is active 400 ns apart and read 193 ns in
STEP_PERIOD   = 400e-9
STEP_READ     = 193e-9
STEP_COUNT    = 8
STEP_STARTS   = {"stage1": 1000e-9, "stage2": 800e-9}
STEP_COLUMNS  = {"hpf1": ("stage1", "stage2"), "hpf2": ("stage1", "stage2")}

# Tail fit
TAIL_FROM     = 100e-9       # earliest start, into the phase
TAIL_LINEAR_V = 10e-3        # the tail starts where the output last stood this far from its read
TAIL_SHORTEST = 40e-9
TAIL_GRID     = 0.5e-9       # the deck's largest step
TAIL_LAG      = 4e-9
TAIL_ORDER    = 3
TAIL_CHECK    = 15e-9


def tail_model(samples, order=TAIL_ORDER, lag=None):
    """Least-squares linear prediction with a constant on evenly spaced
    samples: x[k] = sum a_i x[k - i lag] + c. Returns (a, c)."""
    lag = lag or int(round(TAIL_LAG / TAIL_GRID))
    rows = len(samples) - order * lag
    if rows < 3 * (order + 1):
        raise BlockError(f"{len(samples)} samples are too few for the tail fit")
    matrix = np.column_stack([samples[order * lag - i * lag:len(samples) - i * lag] for i in range(1, order + 1)]
                             + [np.ones(rows)])
    scale = np.max(np.abs(matrix), axis=0)
    scale[scale == 0] = 1.0
    solution = np.linalg.lstsq(matrix / scale, samples[order * lag:], rcond=None)[0] / scale
    return solution[:order], solution[order]


def tail_error(time, value, start, read=STEP_READ):
    """Error left at the read instant of one active phase: the tail's final
    value, extrapolated by a sum of decaying modes fitted over the end of
    the phase, less the value at the read. Positive means short of the
    final value on the positive side. Three modes are fitted, or fewer
    where a fit finds a mode that does not decay. Returns (error, final,
    check, settled): check is the miss of the same fit, made without the
    last 15 ns, in predicting the value at the read, and settled is False
    where the output was still more than 10 mV from its read value 40 ns
    before the read, so that the fit spans the end of a slew."""
    read_at = start + read
    if time[0] > start + TAIL_FROM or time[-1] < read_at:
        raise BlockError(f"the record does not cover {start * 1e9:.0f} to {read_at * 1e9:.0f} ns")
    grid = np.arange(start + TAIL_FROM, read_at + TAIL_GRID / 2, TAIL_GRID)
    at_read = float(np.interp(read_at, time, value))
    samples = np.interp(grid, time, value) - at_read

    far = np.nonzero(np.abs(samples) > TAIL_LINEAR_V)[0]
    first = far[-1] + 1 if len(far) else 0
    latest = len(grid) - int(round(TAIL_SHORTEST / TAIL_GRID))
    settled = first <= latest
    tail = samples[min(first, latest):]

    lag = int(round(TAIL_LAG / TAIL_GRID))
    cut = int(round(TAIL_CHECK / TAIL_GRID))
    for order in range(TAIL_ORDER, 0, -1):
        weights, constant = tail_model(tail, order)
        roots = np.roots(np.concatenate([[1.0], -weights]))
        if np.all(np.abs(roots) < 1.0):
            break
    else:
        raise BlockError(f"tail at {start * 1e9:.0f} ns does not decay (root {np.max(np.abs(roots)):.3f})")
    error = float(constant / (1.0 - np.sum(weights)))

    weights, constant = tail_model(tail[:-cut], order)
    predicted = list(tail[:-cut])
    for _ in range(cut):
        predicted.append(sum(w * predicted[-(i + 1) * lag] for i, w in enumerate(weights)) + constant)
    check = float(abs(predicted[-1]))
    if not np.isfinite(error) or not np.isfinite(check):
        raise BlockError(f"tail fit at {start * 1e9:.0f} ns is not finite")
    return error, at_read + error, check, settled


def read_step_outputs(path):
    """step_outputs.txt of opamp_step: time and value of a1, a2, b1 and b2."""
    data = read_table(path, 8)
    time = data[:, 0]
    if not all(np.array_equal(time, data[:, k]) for k in (2, 4, 6)):
        raise BlockError(f"{path}: the four time columns differ")
    if np.any(np.diff(time) <= 0):
        raise BlockError(f"{path}: time does not increase")
    return time, {"hpf1": {"stage1": data[:, 1], "stage2": data[:, 3]},
                  "hpf2": {"stage1": data[:, 5], "stage2": data[:, 7]}}


def step_points(time, outputs):
    """(step, error, check, final, settled) of each active phase of one
    network's two stages. A step is the final value less the stage's final
    value in its previous phase, 0 V after reset."""
    points = []
    for stage, start in STEP_STARTS.items():
        previous = 0.0
        for period in range(STEP_COUNT):
            begin = start + period * STEP_PERIOD
            try:
                error, final, check, settled = tail_error(time, outputs[stage], begin)
            except BlockError as failure:
                raise BlockError(f"{stage}, phase from {begin * 1e9:.0f} ns: {failure}") from failure
            points.append((final - previous, error, check, final, settled))
            previous = final
    return points


# A fit needs this many phases whose step, and as many whose final value,
# is this large. A count, not a sum of the column's squares: a threshold on
# sum(step**4) rejected the second network of a copy whose steps were all
# near 0.18 V, where the quadratic coefficient was still found to 2e-5 /V.
FIT_LARGEST_V = 0.1
FIT_LEAST     = 4


def step_coefficients(points):
    """Least-squares coefficients of the error against the step: c of
    c step |step| (1/V), k of k step, and g of g times the final value, each
    with its rms residual (V). Fewer than four steps, or four final
    values, of 0.1 V or more leave nothing to fit and raise."""
    points = np.asarray([point[:4] for point in points], dtype=float)
    if points.ndim != 2 or points.shape[0] < 4 or not np.all(np.isfinite(points)):
        raise BlockError("too few or non-finite settling points")
    step, error, final = points[:, 0], points[:, 1], points[:, 3]
    for name, values in (("steps", step), ("final values", final)):
        large = int(np.sum(np.abs(values) >= FIT_LARGEST_V))
        if large < FIT_LEAST:
            raise BlockError(f"{large} {name} of {FIT_LARGEST_V} V or more, "
                             f"at least {FIT_LEAST} are needed to fit")
    result = {}
    for name, column in (("per_v2", step * np.abs(step)), ("per_v", step), ("per_level", final)):
        norm = np.sum(column ** 2)
        coefficient = float(np.sum(column * error) / norm)
        result[f"error_{name}"] = coefficient
        result[f"residual_{name}_v"] = float(np.sqrt(np.mean((error - coefficient * column) ** 2)))
    return result


def settling(folder, header, netlist):
    """Settling error of the opamp against step size, from opamp_step in
    both filter networks.

    Each active phase's tail is fitted over its last part (from where the
    output last stood 10 mV from its read value, at least the last 40 ns,
    never before 100 ns) by a sum of up to three decaying modes and a
    constant, and the error is that constant, the final value, less the
    value at the read instant, 193 ns into the phase. Returns, for hpf1 and
    hpf2, the points (step in V, error in V), the worst fit check (V), the
    number of phases still slewing 40 ns before the read (their error is
    an extrapolation across the end of the slew) and the least-squares
    coefficients: error_per_v2 for the model's error = c * step * |step|,
    error_per_v for an error linear in the step and error_per_level for one
    linear in the final value, each with its rms residual.

    An error linear in the step or in the level is a gain error, which the
    filter fit's coefficients already hold. In the block runs of the
    extracted opamp at tt, ss_hot and ff_hot no form fitted the points
    closely: each left a residual of half the errors' rms or more,
    because every stage starts each phase from its released output and
    rings into its final value. The quadratic form left the smallest
    residual in five of the six fits, the level form in the sixth, so the
    error is neither a plain gain error nor a plain quadratic one.
    """
    folder = Path(folder)
    text = deck("olavex opamp settling against step size", header, netlist, bench_text("opamp_step.sp"))
    run_ngspice(folder, "opamp_step", text, ["step_outputs.txt"])
    time, outputs = read_step_outputs(folder / "step_outputs.txt")
    result = {}
    for network in STEP_COLUMNS:
        points = step_points(time, outputs[network])
        fit = step_coefficients(points)
        fit["points"] = [(step, error) for step, error, *_ in points]
        fit["check_v"] = max(point[2] for point in points)
        fit["unsettled"] = sum(1 for point in points if not point[4])
        result[network] = fit
    return result


# ------------------------------------------------------------------------------
# Clock skew
# ------------------------------------------------------------------------------
def clock_skew_deck(header, netlist):
    """benches/clkgen.sp at the corner's own supplies only, printing the
    signed skew of every pair of sampling edges."""
    text = bench_text("clkgen.sp")
    text = replace_once(text, "while case lt 3", "while case lt 1")
    text = replace_once(text, "        let skew = delay_b - delay_a\n",
                        "        let skew = delay_b - delay_a\n"
                        "        let skew_edge_ps = skew/1p\n"
                        "        echo \"skew_edge_ps = $&skew_edge_ps\"\n")
    return deck("olavex clock generator skew", header, netlist, text)


def parse_skew(log):
    """Signed skew (s) of path B's sampling edge (pae falling) after path
    A's (pbe falling), each from its own clock edge: the mean over the
    edges, their spread, and the deck's own largest-magnitude figure,
    which must be one of them."""
    edges = []
    for found in re.findall(r"^skew_edge_ps\s*=\s*(\S+)\s*$", log, re.M):
        try:
            edges.append(float(found))
        except ValueError as error:
            raise BlockError(f"skew_edge_ps: {found!r} is no number") from error
    if len(edges) < 2 or not np.all(np.isfinite(edges)):
        raise BlockError(f"{len(edges)} edge skews printed, expected at least 2")
    signed = read_figure(log, "skew_signed_ps")
    edges = np.asarray(edges)
    if np.min(np.abs(edges - signed)) > 1e-3 or abs(signed) < np.max(np.abs(edges)) - 1e-3:
        raise BlockError(f"skew_signed_ps {signed} is not the largest of the edges {edges.tolist()}")
    return {"skew_s": float(np.mean(edges)) * 1e-12, "spread_s": float(np.ptp(edges)) * 1e-12,
            "largest_s": signed * 1e-12, "edges": len(edges)}


def clock_skew(folder, header, netlist, vdd):
    """Signed skew (s) of path B's sampling instant against path A's, as
    DELAY_B - DELAY_A of the model should carry it: the clock generator
    (benches/clkgen.sp) at the corner's own vdd and vddd, every delay taken
    from the rising clock edge that starts it. Path A samples as pbe falls
    and path B as pae falls. A mismatch sample's header brings its own
    random skew. The supply splits of the contract bench are left out,
    because the model runs at the corner's supplies.
    """
    try:
        cells = Path(netlist).read_text()
    except OSError as error:
        raise BlockError(f"{netlist}: {error}") from error
    if not re.search(r"^\.subckt\s+olavex_clkgen\b", cells, re.M | re.I):
        raise BlockError(f"{netlist}: no olavex_clkgen, list it in the bench's cells")
    log = run_ngspice(Path(folder), "clkgen", clock_skew_deck(header, netlist))
    supply = read_figure(log, "power_vdd_uw")
    if supply <= 0:
        raise BlockError(f"clock generator draws {supply} uW, not running")
    return parse_skew(log)


# ------------------------------------------------------------------------------
# Noise of HPF1 in its integrating phase
# ------------------------------------------------------------------------------
NOISE_FROM     = 1e3
NOISE_TO       = 1e12
NOISE_POINTS   = 20          # a decade
FLICKER_BELOW  = 100e3
FALL_OFF_SHARE = 0.01        # of the total, in the sweep's last decade
OP_WINDOW_V    = 0.1         # each output from vdd/2
OP_DIFF_V      = 0.05

# Phase levels of HPF1's integrating phase (p1): stage 1 active, stage 2
# released, the input plate grounded, the virtual grounds on Cin, Cdac1 and
# the crossed copy capacitor, and the DAC bit that takes dacp to vrefp.
NOISE_LEVELS = {"p1": 1, "p1b": 0, "p1e": 1, "p2": 0, "p2b": 1, "p2e": 0,
                "rel1": 0, "rel2": 1, "rst": 0, "dp": 0, "dn": 1}


def noise_deck(header, netlist):
    """HPF1 with its phases held at DC. The virtual grounds and the stage-1
    sense node have only capacitors at DC, so noiseless gigaohm replicas
    place them where the active phase ends: the virtual grounds at 0 V with
    the outputs at vdd/2, and the sense node as its capacitors would hold
    it after the release, with en1b's fall of vdd as a source."""
    lines = [
        ".option sparse",
        "",
        "* supplies, references, bias",
        "vvdd   vdds   0      {vdd}",
        "rvdd   vdds   vdd    0.2",
        "vrefp  vrefps 0      1.0",
        "rrefp  vrefps vrefp  50",
        "vrefn  vrefns 0      0",
        "rrefn  vrefns vrefn  50",
        "xcref  vrefp  vrefn  cap_cmim w=81.6u l=81.6u",
        "xbi    ib     ib1b   ib2a   ib2b   vdd    0      olavex_bias",
        "",
        "* input at its common mode, 100 ohm a side",
        "vinp   inps   0      dc {vdd/2} ac 1",
        "rinp   inps   inp    100",
        "vinn   inns   0      dc {vdd/2}",
        "rinn   inns   inn    100",
        "",
        "* phases at the integrating phase's levels",
    ]
    for port, level in NOISE_LEVELS.items():
        lines += [f"v{port:<5} {port}s {'':<3} 0      {'{vdd}' if level else '0'}",
                  f"r{port:<5} {port}s {'':<3} {port:<6} 100"]
    lines += [
        "",
        "xh     inp inn vrefp vrefn p1 p1b p1e p2 p2b p2e rel1 rel2 rst dp dn ib",
        "+      o1p o1n o2p o2n vdd 0 olavex_hpf1",
        "",
        "* DC replicas, noiseless",
        "rfbp   xh.xp  o1n    1g noisy=0",
        "rfbn   xh.xn  o1p    1g noisy=0",
        "vhold  hold   0      {-vdd/2}",
        "rholdp xh.xp  hold   1g noisy=0",
        "rholdn xh.xn  hold   1g noisy=0",
        "rsnp   xh.xop.sense1 o1p    1g noisy=0",
        "rsnn   xh.xop.sense1 o1n    1g noisy=0",
        "vsten  senseh 0      {-vdd}",
        "rsnd   xh.xop.sense1 senseh 1g noisy=0",
        "rsng   xh.xop.sense1 0      0.5g noisy=0",
        "",
        "* probe of the voltage across Cf1, the charge that the phase leaves",
        "* Taken inside the kit's series resistor of each capacitor, whose flat",
        "* noise across the terminals would never fall off.",
        "bheld  held   0      v = v(o1p) - v(xh.xcfn.1) - v(o1n) + v(xh.xcfp.1)",
        "",
        ".control",
        "op",
        "let op_o1p_v = v(o1p)",
        "let op_o1n_v = v(o1n)",
        "let op_xp_v = v(xh.xp)",
        "let op_xn_v = v(xh.xn)",
        "let op_sense_v = v(xh.xop.sense1)",
        "echo \"op_o1p_v = $&op_o1p_v\"",
        "echo \"op_o1n_v = $&op_o1n_v\"",
        "echo \"op_xp_v = $&op_xp_v\"",
        "echo \"op_xn_v = $&op_xn_v\"",
        "echo \"op_sense_v = $&op_sense_v\"",
        f"noise v(o1p,o1n) vinp dec {NOISE_POINTS} {NOISE_FROM:g} {NOISE_TO:g} 1",
        "setplot noise1",
        "set filetype=ascii",
        "write noise.raw",
        f"noise v(held) vinp dec {NOISE_POINTS} {NOISE_FROM:g} {NOISE_TO:g}",
        "setplot noise3",
        "write held.raw onoise_spectrum",
        ".endc",
        ".end",
    ]
    return deck("olavex HPF1 noise in its integrating phase", header, netlist, "\n".join(lines), ["olavex_hpf1"])


def read_raw(path):
    """Names and values of an ASCII ngspice raw file of real vectors."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockError(f"{path}: {error}") from error
    head, marker, values = text.partition("\nValues:\n")
    counts = dict(re.findall(r"^No\. (Variables|Points):\s*(\d+)\s*$", head, re.M))
    if not marker or len(counts) != 2:
        raise BlockError(f"{path}: not an ASCII raw file")
    variables, points = int(counts["Variables"]), int(counts["Points"])
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", head.partition("\nVariables:\n")[2], re.M)
    if len(names) != variables:
        raise BlockError(f"{path}: {len(names)} names for {variables} variables")
    try:
        numbers = np.array(values.split(), dtype=float)
    except ValueError as error:
        raise BlockError(f"{path}: {error}") from error
    if numbers.size != points * (variables + 1):
        raise BlockError(f"{path}: {numbers.size} numbers for {points} points of {variables} variables")
    data = numbers.reshape(points, variables + 1)[:, 1:]
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: a value is not finite")
    return names, data


def device_totals(names):
    """Indices of each device's total output density: an onoise_ vector
    that no other vector extends by a component suffix (_flicker, _idid,
    _thermal and so on), the sum less onoise_spectrum."""
    output = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    prefixes = {name for name in output}
    components = {name for name in output if any(name.startswith(other + "_") for other in prefixes if other != name)}
    return [k for k, name in enumerate(names) if name in prefixes and name not in components]


def integrate_noise(frequency, density, flicker_below=FLICKER_BELOW):
    """Variance (V^2) of a one-sided output density (V/rtHz) over the
    sweep, trapezoids in log frequency, and the share below flicker_below.
    The sweep's last decade must hold less than 1 % of the total, which
    shows that the density has fallen off."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.ndim != 1 or frequency.shape != power.shape or len(frequency) < 10:
        raise BlockError("noise spectrum: too short or uneven columns")
    if not np.all(np.isfinite(power)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BlockError("noise spectrum: frequency not rising or a value not finite")
    if frequency[-1] < 100 * frequency[0] or frequency[0] > flicker_below:
        raise BlockError("noise spectrum: sweep too narrow")

    def integral(mask):
        f, p = frequency[mask], power[mask]
        return float(np.sum(np.diff(np.log(f)) * (f[1:] * p[1:] + f[:-1] * p[:-1]) / 2))

    everything = np.ones(len(frequency), dtype=bool)
    total = integral(everything)
    if total <= 0:
        raise BlockError("noise spectrum: no noise")
    last = integral(frequency >= frequency[-1] / 10 * (1 - 1e-9))
    if last > FALL_OFF_SHARE * total:
        raise BlockError(f"noise spectrum: the last decade holds {last / total:.1%} of the total, not fallen off")
    flicker = integral(frequency <= flicker_below * (1 + 1e-9))
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(np.log(frequency))
                                                  * (frequency[1:] * power[1:] + frequency[:-1] * power[:-1]) / 2)])
    return {"variance_v2": total, "flicker_share": flicker / total,
            "fall_off_hz": float(frequency[np.searchsorted(cumulative, 0.99 * total)])}


def opamp_noise(folder, header, netlist, vdd, temperature_c):
    """Sampled output noise of HPF1 in its integrating phase, an estimate
    from .noise: ngspice has no periodic noise analysis, so the clocked
    circuit is taken at the DC operating point of its integrating phase
    (noise_deck) and the differential output density is integrated from
    1 kHz until it has fallen off, because all of it folds into the one
    sample that the phase leaves. Returns the variance (V^2, differential,
    the phase's switches and capacitors included), the opamp's own share
    of it (devices inside olavex_opamp), the share of flicker (below
    100 kHz) and the frequency below which 99 % lies. The same estimate is
    returned for the voltage across Cf1 (held_variance_v2), which is the
    charge the phase leaves on the state, where the output's own figure
    also holds the virtual grounds' noise. The operating point must have
    each output within 0.1 V of vdd/2 and the two within 50 mV.
    temperature_c is the header's; it is printed with the estimate.
    """
    folder = Path(folder)
    log = run_ngspice(folder, "noise", noise_deck(header, netlist), ["noise.raw", "held.raw"])
    if "Using SPARSE" not in log:
        raise BlockError("noise: ngspice did not report the Sparse solver, and KLU breaks .noise")
    outputs = [read_figure(log, name) for name in ("op_o1p_v", "op_o1n_v")]
    if max(abs(v - vdd / 2) for v in outputs) > OP_WINDOW_V or abs(outputs[0] - outputs[1]) > OP_DIFF_V:
        raise BlockError(f"noise: operating point outputs {outputs[0]:.4f} V and {outputs[1]:.4f} V, "
                         f"not near {vdd / 2:.3f} V")

    names, data = read_raw(folder / "noise.raw")
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise BlockError("noise.raw: no frequency or onoise_spectrum")
    frequency = data[:, names.index("frequency")]
    result = integrate_noise(frequency, data[:, names.index("onoise_spectrum")])
    devices = device_totals(names)
    summed = np.sqrt(np.sum(data[:, devices] ** 2, axis=1))
    if np.max(np.abs(summed - data[:, names.index("onoise_spectrum")]) / summed) > 0.01:
        raise BlockError("noise.raw: the devices' densities do not add up to the output's")
    opamp = [k for k in devices if names[k].startswith(("onoise_n.xh.xop.", "onoise_r.xh.xop."))]
    if not opamp:
        raise BlockError("noise.raw: no contribution of the opamp's devices")
    result["opamp_share"] = integrate_noise(frequency, np.sqrt(np.sum(data[:, opamp] ** 2, axis=1)))[
        "variance_v2"] / result["variance_v2"]
    names, data = read_raw(folder / "held.raw")
    if names != ["frequency", "onoise_spectrum"]:
        raise BlockError(f"held.raw: vectors {names}, expected frequency and onoise_spectrum")
    held = integrate_noise(data[:, 0], data[:, 1])
    result["held_variance_v2"] = held["variance_v2"]
    result["held_flicker_share"] = held["flicker_share"]
    result["op_cm_v"] = sum(outputs) / 2
    result["temperature_c"] = temperature_c
    return result


# ------------------------------------------------------------------------------
# Swing limit of HPF1's opamp
# ------------------------------------------------------------------------------
# Stage-1 outputs, differential, alternating in sign so that each period
# moves the state by 0.1 V or less: both signs climb together to the rails.
SWING_LEVELS   = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3,
                  1.35, 1.4]
SWING_GAIN     = 0.375       # Cin / Cf1 on the input and DAC charge
SWING_DAC      = 0.4
SWING_MID_V    = 0.45        # pairs centred within this give the mid-swing gain
SWING_DROP_DB  = 20
SWING_FOLLOW   = 0.1         # output step below this share of the intended one


def swing_levels(levels=SWING_LEVELS):
    """Input halves and DAC bits that drive HPF1's stage 1 through the
    levels with alternating signs: v[k] = -v[k-1] - 0.375 (2 xin + 0.4 bit)."""
    targets = [level * (1 if k % 2 == 0 else -1) for k, level in enumerate(levels)]
    inputs, bits = [], []
    previous = 0.0
    for target in targets:
        move = target + previous
        bit = -1.0 if move > 0 else 1.0
        inputs.append((-move / SWING_GAIN - SWING_DAC * bit) / 2)
        bits.append(bit)
        previous = target
    return targets, inputs, bits


def swing_deck(header, netlist, levels=SWING_LEVELS):
    targets, inputs, bits = swing_levels(levels)
    count = len(targets)

    def compose(name, values):
        return f"compose {name:<5} values " + " ".join(f"({v:.6g})" if v < 0 else f"{v:.6g}" for v in values)

    # The networks' phase sources stop after 8 pulses, the opamp benches'
    # length, so the sweep gives them a pulse a level.
    networks = networks_text()
    if networks.count(" 400n 8)") < 8:
        raise BlockError("opamp_networks.inc: phase sources of 8 pulses not found")
    networks = networks.replace(" 400n 8)", f" 400n {count + 1})")

    length = 1000e-9 + count * STEP_PERIOD
    body = "\n".join([
        ".control",
        compose("xin", inputs),
        compose("bita", bits),
        compose("bitb", [1 if (k // 2) % 2 == 0 else -1 for k in range(count)]),
        compose("xcp", [0.0] * count),
        ".endc",
        networks,
        ".control",
        "save a1p a1n a2p a2n xa1.xp xa1.xn",
        f"tran 0.2n {length * 1e9:.0f}n 0 0.5n",
        "set wr_singlescale",
        "wrdata swing.txt v(a1p)-v(a1n) v(a2p)-v(a2n) v(xa1.xp)-v(xa1.xn)",
        ".endc",
        ".end",
    ])
    return deck("olavex HPF1 opamp swing limit", header, netlist, body), targets


def read_swing(path, targets):
    """Output and virtual-ground differentials of each stage at its read
    instants, with the level each was driven to: stage 1 at the targets,
    stage 2 one period later at the same levels."""
    data = read_table(path, 4)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise BlockError(f"{path}: time does not increase")
    count = len(targets)
    stage1 = STEP_STARTS["stage1"] + STEP_READ + STEP_PERIOD * np.arange(count)
    stage2 = STEP_STARTS["stage2"] + STEP_READ + STEP_PERIOD * np.arange(1, count)
    if max(stage1[-1], stage2[-1]) > time[-1]:
        raise BlockError(f"{path}: run ends at {time[-1] * 1e9:.0f} ns, short of the last read")
    return {
        "stage1": (np.asarray(targets), np.interp(stage1, time, data[:, 1]), np.interp(stage1, time, data[:, 3])),
        "stage2": (np.asarray(targets[:-1]), np.interp(stage2, time, data[:, 2]), np.interp(stage2, time, data[:, 3])),
    }


def swing_side(targets, output, error, sign):
    """Pairs of successive levels of one sign, outward: their centres (V,
    magnitude) and incremental gains (dB), and the magnitude of the last
    level before the output stops following (a step below half the
    intended one, or backwards), None if it follows to the end."""
    side = np.nonzero(np.sign(targets) == sign)[0]
    side = side[np.argsort(np.abs(targets[side]))]
    if len(side) < 4:
        raise BlockError(f"{len(side)} levels of sign {sign:+.0f}, too few")
    centres, gains = [], []
    for first, second in zip(side[:-1], side[1:]):
        moved = output[second] - output[first]
        if abs(moved) < SWING_FOLLOW * abs(targets[second] - targets[first]) or np.sign(moved) != sign:
            if not centres:
                raise BlockError(f"the output stops following at the first levels of sign {sign:+.0f}")
            return centres, gains, float(abs(output[first]))
        change = abs(error[second] - error[first])
        gains.append(20 * np.log10(abs(moved) / change) if change > 0 else np.inf)
        centres.append(float(abs(output[first] + output[second]) / 2))
    return centres, gains, None


def gain_limit(centres, gains, threshold):
    """Output magnitude at which the gain first falls below threshold
    outside mid swing, interpolated in dB between pair centres, or None."""
    for k, (centre, gain) in enumerate(zip(centres, gains)):
        if centre < SWING_MID_V or gain >= threshold:
            continue
        if k == 0 or gains[k - 1] < threshold:
            return centre
        share = (gains[k - 1] - threshold) / (gains[k - 1] - gain)
        return centres[k - 1] + share * (centre - centres[k - 1])
    return None


def swing_limit_of(records):
    """Swing limit over both stages and both signs, from read_swing's
    records: the smallest magnitude, with the mid-swing gain taken as the
    median of the pairs centred within 0.45 V over both stages and signs."""
    sides = {}
    for stage, (targets, output, error) in records.items():
        for sign in (1.0, -1.0):
            sides[(stage, sign)] = swing_side(np.asarray(targets), np.asarray(output), np.asarray(error), sign)
    mids = [g for centres, gains, _ in sides.values() for c, g in zip(centres, gains)
            if c < SWING_MID_V and np.isfinite(g)]
    if len(mids) < 2:
        raise BlockError(f"{len(mids)} pairs at mid swing, too few for its gain")
    mid = float(np.median(mids))
    limits = {}
    for key, (centres, gains, stop) in sides.items():
        by_gain = gain_limit(centres, gains, mid - SWING_DROP_DB)
        if by_gain is not None and (stop is None or by_gain <= stop):
            limits[key] = (float(by_gain), "gain")
        elif stop is not None:
            limits[key] = (stop, "following")
        else:
            raise BlockError(f"{key[0]}, sign {key[1]:+.0f}: no clip within the sweep")
    worst = min(limits, key=lambda key: limits[key][0])
    return {"swing_v": limits[worst][0], "criterion": limits[worst][1], "stage": worst[0], "sign": worst[1],
            "mid_gain_db": mid,
            "positive_v": min(v for (_, sign), (v, _) in limits.items() if sign > 0),
            "negative_v": min(v for (_, sign), (v, _) in limits.items() if sign < 0)}


def swing_limit(folder, header, netlist, vdd):
    """Differential output (V, magnitude) at which HPF1's opamp clips.

    HPF1's network of the opamp benches is driven period by period to
    stage-1 outputs of alternating sign climbing from 0.1 V to 1.4 V
    differential, each period moving the state by at most 0.1 V, and
    stage 2 copies each level a period later. The incremental gain is the
    output step over the virtual-ground step between successive levels of
    one sign, as opamp_dc reads it. The limit is the output at which that
    gain has fallen 20 dB below its mid-swing value (the median of the
    pairs centred within 0.45 V); where the output stops following first
    (a step below a tenth of the intended one), the last level before it counts.
    The smallest over both stages and both signs is returned, with the
    criterion that set it, the side, the mid-swing gain and the worst of
    each sign. vdd bounds the sweep, which must reach the clip.
    """
    folder = Path(folder)
    if SWING_LEVELS[-1] < vdd * 0.9:
        raise BlockError(f"the sweep ends at {SWING_LEVELS[-1]} V, short of the rails at vdd {vdd} V")
    text, targets = swing_deck(header, netlist)
    run_ngspice(folder, "swing", text, ["swing.txt"])
    return swing_limit_of(read_swing(folder / "swing.txt", targets))
