# ==============================================================================
# characterise.py : block runs and the fit of olavex_model's parameters
# ==============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ideal_loop  # noqa: E402
import modulator   # noqa: E402

FS          = modulator.FS
PERIOD      = modulator.PERIOD
RELEASE     = modulator.RELEASE
TONE        = modulator.TONE
DAC_LEVEL   = 0.4
BOLTZMANN   = 1.380649e-23

# ------------------------------------------------------------------------------
# Filter run
# ------------------------------------------------------------------------------
FIT_EDGES     = 120            # 60 samples a path, 25 us
FIT_AMPLITUDE = 0.25           # -4 dBFS, the expected peak-SNDR input
FIT_TONE      = 1.0e6          # away from the poles, so the states stay bounded
FIT_SEED      = 7
STATE_AT      = -2e-9          # states read 2 ns before an edge
DECISION_AT   = -5e-9          # comparator bit read before the path's next edge
FIT_GUARD_V   = 0.45           # samples past this are left out of the fit

# Input branch, Cin and Cdac1 of the circuit (cells/olavex_hpf1.spice)
CIN   = 4.2e-12
CDAC1 = 1.68e-12
# The opamp's in-band noise is taken as ten times the capacitors' kT/C, the
# ratio of the error budget, because no .noise run of the clocked opamp exists.
OPAMP_NOISE_RATIO = 10.0

# Clip of a state: each output from 0.1 V above ground to 0.1 V below vdd
RAIL_MARGIN = 0.1

PARENTS = ["olavex_hpf1", "olavex_hpf2"]


class FitError(RuntimeError):
    """A block run or a fit that gave no parameters."""


def dac_pattern(bits, path, vdd, high):
    """PWL of dp (high=False) or dn of one path: the low side during the
    path's own phase, both high elsewhere, as olavex_comp drives them."""
    points = [(0.0, vdd)]
    ramp = 1e-9
    for k in range(path, len(bits), 2):
        bit = bits[k]
        low = (bit > 0) if not high else (bit < 0)
        if not low:
            continue
        start = RELEASE + k * PERIOD + 1e-9
        stop = RELEASE + (k + 1) * PERIOD + 4e-9
        points += [(start, vdd), (start + ramp, 0.0), (stop, 0.0), (stop + ramp, vdd)]
    return "pwl(" + " ".join(f"{t:.12g} {v:.12g}" for t, v in points) + ")"


def fit_pattern(count, seed=FIT_SEED):
    """Bits applied in each sample: random, each path's bits in equal pairs,
    so that the pattern has no power at the resonators' poles and the
    open-loop states stay within the swing."""
    rng = np.random.default_rng(seed)
    pairs = rng.choice([-1.0, 1.0], size=(2, (count + 3) // 4))
    applied = np.empty(count)
    for path in (0, 1):
        own = np.repeat(pairs[path], 2)[:len(range(path, count, 2))]
        applied[path::2] = own
    return applied


def filter_deck(vdd, header, netlist, applied, amplitude=FIT_AMPLITUDE, options=modulator.FAST):
    """Both paths' filters, level shifters and comparators on bench phases,
    with each path's DAC driven by the pattern."""
    length = RELEASE + (len(applied) + 1) * PERIOD
    saves = " ".join(f"v({n})" for p in "ab" for n in (f"{p}1p", f"{p}1n", f"{p}2p", f"{p}2n", f"y{p}"))
    lines = [
        "* olavex filter characterisation, paths A and B",
        f".include {header}",
        f".option {options}",
        f".include {netlist}",
        *(f".include {ROOT}/cells/{name}.spice" for name in PARENTS),
        "",
        "* supplies and references",
        f"vvdd   vdd_s  0      {vdd}",
        "rvdd   vdd_s  vdd    0.2",
        "vvrefp vrefp_s 0     1.0",
        "rvrefp vrefp_s vrefp 50",
        "vvrefn vrefn_s 0     0",
        "rvrefn vrefn_s vrefn 50",
        "xcref  vrefp vrefn cap_cmim w=81.6u l=81.6u",
        "xbi    ib1a ib1b ib2a ib2b vdd 0 olavex_bias",
        "",
        "* IF input, 100 ohm per side",
        f"vinp   inp_s  0      sin({vdd / 2} {amplitude / 2} {FIT_TONE} 0 0 0)",
        "rinp   inp_s  vinp   100",
        f"vinn   inn_s  0      sin({vdd / 2} {-amplitude / 2} {FIT_TONE} 0 0 0)",
        "rinn   inn_s  vinn   100",
        "",
        "* bench phases and their wire loads",
        *modulator.phase_sources(vdd, 0.0),
        *(f"xw{port:<5} {port:<5} 0 cparasitic c={load}" for port, load in
          (("pa", "80f"), ("pb", "80f"), ("pab", "60f"), ("pbb", "60f"), ("ra", "60f"), ("rb", "60f"),
           ("pae", "30f"), ("pbe", "30f"), ("rst", "40f"))),
        "",
    ]
    for path, (p1, p1b, p1e, p2, p2b, p2e, rel1, rel2) in (
            ("a", ("pa", "pab", "pae", "pb", "pbb", "pbe", "rb", "ra")),
            ("b", ("pb", "pbb", "pbe", "pa", "pab", "pae", "ra", "rb"))):
        index = 0 if path == "a" else 1
        lines += [
            f"* path {path.upper()}, its own comparator on its DACs",
            f"xh1{path} vinp vinn vrefp vrefn {p1} {p1b} {p1e} {p2} {p2b} {p2e} {rel1} {rel2} rst d{path}p d{path}n "
            f"ib1{path} {path}1p {path}1n c{path}p c{path}n vdd 0 olavex_hpf1",
            f"xh2{path} c{path}p c{path}n vrefp vrefn {p1} {p1b} {p2} {p2b} {p2e} {rel1} {rel2} rst d{path}p d{path}n "
            f"ib2{path} {path}2p {path}2n e{path}p e{path}n vdd 0 olavex_hpf2",
            f"xls{path} {path}2p {path}2n l{path}p l{path}n {p2e} {p2} vdd 0 olavex_lshift",
            f"xcm{path} l{path}p l{path}n {rel2} rst {p2b} {p1b} y{path} y{path}b d{path}p d{path}n vdd 0 olavex_comp",
            "",
        ]
    lines += [
        f".save {saves}",
        f".tran 2n {length:.12g} 0 10n",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "run",
        "wrdata filter.txt " + " ".join(
            f"v({p}1p)-v({p}1n) v({p}2p)-v({p}2n) v(y{p})" for p in "ab"),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text):
    """Run one deck in its folder; the log is returned, a failed run raises."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "Timestep too small" in log or re.search(r"^Error", log, re.M):
        raise FitError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return log


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def sample_times(count, path, offset):
    """Times of a path's samples: its own edges plus an offset."""
    return RELEASE + np.arange(path, count, 2) * PERIOD + offset


def fit_path(s1, s2, applied, times, decisions, amplitude, frequency=FIT_TONE):
    """Least-squares fit of one path's difference equations on its states.

    s1, s2: the path's HPF1 and HPF2 outputs as recorded (any sign), one value
    a sample. applied: the bit (+1/-1) on the path's DAC in each sample.
    times: each sample's edge. decisions: the comparator's bit (+1/-1) on
    each s2. Returns the model's parameters in its own sign convention.
    """
    s1, s2, applied, times, decisions = (np.asarray(v, dtype=float) for v in (s1, s2, applied, times, decisions))
    count = len(s1)
    for name, values in (("s2", s2), ("applied", applied), ("times", times), ("decisions", decisions)):
        if len(values) != count:
            raise FitError(f"{name}: {len(values)} samples against {count}")
    if count < 20:
        raise FitError(f"{count} samples are too few to fit")
    if not all(np.all(np.isfinite(v)) for v in (s1, s2, applied, times, decisions)):
        raise FitError("a fit input is not finite")
    if not set(np.unique(applied)) <= {-1.0, 1.0} or not set(np.unique(decisions)) <= {-1.0, 1.0}:
        raise FitError("bits must be +1 or -1")

    previous1 = np.concatenate([[0.0], s1[:-1]])
    previous2 = np.concatenate([[0.0], s2[:-1]])
    inside = (np.abs(s1) < FIT_GUARD_V) & (np.abs(previous1) < FIT_GUARD_V) \
        & (np.abs(s2) < FIT_GUARD_V) & (np.abs(previous2) < FIT_GUARD_V)
    if np.sum(inside) < 20:
        raise FitError(f"{np.sum(inside)} samples within {FIT_GUARD_V} V, too few to fit")

    def solve(columns, target):
        matrix = np.column_stack(columns)[inside]
        solution, _, rank, _ = np.linalg.lstsq(matrix, target[inside], rcond=None)
        if rank < matrix.shape[1]:
            raise FitError("the fit's columns are not independent")
        residual = target[inside] - matrix @ solution
        return solution, float(np.sqrt(np.mean(residual ** 2)))

    # HPF1
    omega = 2 * np.pi * frequency
    step1 = s1 - previous1
    (keep1, sine, cosine, dac1, offset1, settle1), residual1 = solve(
        [previous1, amplitude * np.sin(omega * times), amplitude * np.cos(omega * times), applied,
         np.ones(count), step1 * np.abs(step1)], s1)
    weight = np.hypot(sine, cosine)
    delay = np.arctan2(cosine, sine) / omega
    sign1 = 1.0
    if not -0.1 / frequency < delay < 0.4 / frequency:
        delay = np.arctan2(-cosine, -sine) / omega
        sign1 = -1.0
    if not -0.1 / frequency < delay < 0.4 / frequency:
        raise FitError(f"input delay {delay * 1e9:.1f} ns out of range")

    # HPF2
    step2 = s2 - previous2
    (keep2, from_v1, dac2, offset2, settle2), residual2 = solve(
        [previous2, previous1, applied, np.ones(count), step2 * np.abs(step2)], s2)

    # comparator: the sign of s2 that gives a high bit, and its threshold
    agree = np.mean(np.sign(s2) == decisions)
    sign2 = 1.0 if agree >= 0.5 else -1.0
    if max(agree, 1 - agree) < 0.8:
        raise FitError(f"comparator bits follow the state in {max(agree, 1 - agree):.0%} of samples only")
    v2 = sign2 * s2
    high, low = v2[decisions > 0], v2[decisions < 0]
    if len(high) == 0 or len(low) == 0:
        raise FitError("the comparator took one decision only")
    threshold = 0.5 * (np.min(high) + np.max(low)) if np.min(high) > np.max(low) else \
        0.5 * (np.min(high[high < np.max(low)]) + np.max(low[low > np.min(high)]))

    return {
        "in": sign1 * weight,
        "dac1": sign1 * dac1 / DAC_LEVEL,
        "pole1": -keep1,
        "offset1": sign1 * offset1,
        "settle1": -settle1,
        "v1": sign2 * sign1 * from_v1,
        "dac2": sign2 * dac2 / DAC_LEVEL,
        "pole2": -keep2,
        "offset2": sign2 * offset2,
        "settle2": -settle2,
        "comp_offset": float(threshold),
        "delay": float(delay),
        "residual1_v": residual1,
        "residual2_v": residual2,
    }


def noise_estimate(temperature_c):
    """Input-referred noise a sample (V rms, differential): kT/C of Cin and
    Cdac1 on both sides, plus the opamp at the budget's ratio."""
    kt = BOLTZMANN * (temperature_c + 273.15)
    capacitors = 2 * kt * (1 / CIN + CDAC1 / CIN ** 2)
    return float(np.sqrt(capacitors * (1 + OPAMP_NOISE_RATIO)))


def gain_over_swing(log):
    """Mid-swing and end-of-swing gain of each network from opamp_dc's pairs:
    the first and last pair of a stage span the ends of the swing."""
    result = {}
    for network in ("hpf1", "hpf2"):
        mids, ends = [], []
        for stage in ("stage1", "stage2"):
            found = [float(v) for v in re.findall(rf"^gain_{network}_{stage}_\d+_\d+_db\s*=\s*(\S+)", log, re.M)]
            if len(found) != 4:
                raise FitError(f"opamp_dc: {len(found)} gain pairs of {network} {stage}, expected 4")
            ends += [found[0], found[3]]
            mids += [found[1], found[2]]
        result[network] = (float(np.mean(mids)), float(min(ends)))
    return result


def opamp_dc_deck(header, netlist):
    """benches/opamp_dc.sp behind the corner's header and netlist."""
    body = (ROOT / "benches" / "opamp_dc.sp").read_text().splitlines()[1:]
    text = "\n".join(body).replace("benches/opamp_networks.inc", str(ROOT / "benches" / "opamp_networks.inc"))
    return "\n".join(["* olavex opamp gain over the swing", f".include {header}", f".include {netlist}",
                      ".control", "set num_threads=1", ".endc", text]) + "\n"


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------
def read_filter(path, count):
    """Per path: states and decisions at each of its samples."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from error
    if data.shape[1] != 7 or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: {data.shape[1]} columns or a value not finite")
    time = data[:, 0]
    result = []
    for index, column in ((0, 1), (1, 4)):
        at = sample_times(count, index, PERIOD + STATE_AT)
        decided = sample_times(count, index, 2 * PERIOD + DECISION_AT)
        if decided[-1] > time[-1]:
            raise FitError(f"{path}: run ends at {time[-1]:.4g} s, short of {decided[-1]:.4g} s")
        half = 0.5 * np.max(data[:, column + 2])
        result.append({
            "s1": np.interp(at, time, data[:, column]),
            "s2": np.interp(at, time, data[:, column + 1]),
            "decisions": np.where(np.interp(decided, time, data[:, column + 2]) > half, 1.0, -1.0),
        })
    return result


def characterise(folder, temperature_c=None):
    """Run the block decks at the signoff corner and return the model's
    parameters, both paths and the opamp's."""
    folder = Path(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if temperature_c is None:
        temperature_c = temperature_of(header)

    applied = np.zeros(FIT_EDGES)
    # the whole-modulator bench's settings and its tighter retries
    for attempt, (options, _) in enumerate(modulator.RETRY):
        try:
            run_ngspice(folder, "filter", filter_deck(vdd, header, netlist, applied, options=options))
            break
        except FitError:
            if attempt == len(modulator.RETRY) - 1:
                raise
    paths = read_filter(folder / "filter.txt", FIT_EDGES)
    fits = []
    # Each path closes its own second-order loop, which keeps the states in
    # range; the bit on the DACs in a sample is the path's decision before it,
    # the cleared latch's low bit first.
    for index, record in enumerate(paths):
        times = sample_times(FIT_EDGES, index, 0.0)
        own = np.concatenate([[-1.0], record["decisions"][:-1]])
        fits.append(fit_path(record["s1"], record["s2"], own, times, record["decisions"], FIT_AMPLITUDE))

    gains = gain_over_swing(run_ngspice(folder, "opamp_dc", opamp_dc_deck(header, netlist)))
    swing = 2 * (vdd / 2 - RAIL_MARGIN)
    return {"a": fits[0], "b": fits[1], "gain1": gains["hpf1"], "gain2": gains["hpf2"],
            "swing": swing, "noise": noise_estimate(temperature_c), "temperature": temperature_c}


def temperature_of(header):
    found = re.findall(r"^\.temp\s+(\S+)", Path(header).read_text(), re.M)
    if len(found) != 1:
        raise FitError(f"{header}: no single .temp line")
    return float(found[0])


def parameters(fit):
    """olavex_model's parameter overrides for a characterisation."""
    values = {}
    for path in ("a", "b"):
        f = fit[path]
        suffix = path.upper()
        values.update({
            f"IN_{suffix}": f["in"], f"DAC1_{suffix}": f["dac1"], f"POLE1_{suffix}": f["pole1"],
            f"OFFSET1_{suffix}": f["offset1"], f"SETTLE1_{suffix}": f["settle1"],
            f"V1_{suffix}": f["v1"], f"DAC2_{suffix}": f["dac2"], f"POLE2_{suffix}": f["pole2"],
            f"OFFSET2_{suffix}": f["offset2"], f"SETTLE2_{suffix}": f["settle2"],
            f"COMP_OFFSET_{suffix}": f["comp_offset"], f"DELAY_{suffix}": f["delay"],
        })
    values.update({
        "GAIN1_MID_DB": fit["gain1"][0], "GAIN1_END_DB": fit["gain1"][1],
        "GAIN2_MID_DB": fit["gain2"][0], "GAIN2_END_DB": fit["gain2"][1],
        "SWING1_V": fit["swing"], "SWING2_V": fit["swing"], "NOISE_V": fit["noise"],
    })
    return values
