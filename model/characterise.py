# ==============================================================================
# characterise.py : block runs and the fit of olavex_model's parameters
# ==============================================================================
import concurrent.futures
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import blocks      # noqa: E402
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
FIT_EDGES     = 240            # 120 samples a path, 49 us
FIT_SKIP      = 4              # samples of each path left out after reset
FIT_AMPLITUDE = 0.1            # -12 dBFS, which keeps both open-loop states under 0.4 V
FIT_TONE      = 1.0e6          # away from the poles, so the states stay bounded
FIT_SEED      = 8              # DAC2 pattern
STATE_AT      = -2e-9          # states read 2 ns before an edge
DECISION_AT   = -5e-9          # comparator bit read before the path's next edge
FIT_GUARD_V   = 0.45           # samples past this are left out of the fit
AGREEMENT     = 0.9            # bits that must follow the state past the threshold
BLOCK_LANES   = 2              # block runs at a time: the filter run, and the others in turn

# Swing at which the opamp's gain starts to fall and where it reaches its
# end-of-swing figure, differential; olavex_model takes both from here
GAIN_KNEE_V = 0.25
GAIN_END_V  = 0.5

# Input branch, Cin and Cdac1 of the circuit (cells/olavex_hpf1.spice)
CIN   = 4.2e-12
CDAC1 = 1.68e-12

PARENTS = ["olavex_hpf1", "olavex_hpf2"]


class FitError(RuntimeError):
    """A block run or a fit that gave no parameters."""


BLOCK_ERRORS = (FitError, blocks.BlockError)

# The comparator's DAC gating (cells/olavex_comp.spice) with the armed input
# on rstb, and a load of the DAC inverters that the comparator drives in the
# circuit, for the comparator whose lines the bench takes over.
DRIVER = """\
.subckt fit_dac_driver en bit bitb armed dp dn vdd vss
xdp1p  dp   en    vdd  vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdp2p  dp   bit   vdd  vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdp3p  dp   armed vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp1n  dp   en    dps  vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdp2n  dps  bit   dpa  vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdp3n  dpa  armed vss  vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdn1p  dn   en    vdd  vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdn2p  dn   bitb  vdd  vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdn3p  dn   armed vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn1n  dn   en    dns  vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdn2n  dns  bitb  dna  vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdn3n  dna  armed vss  vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
.ends

.subckt fit_dac_load dp dn vdd vss
xlpp   lp   dp    vdd  vdd  sg13_lv_pmos w=3u   l=0.13u as=1.02p  ad=1.02p  ps=6.68u pd=6.68u
xlpn   lp   dp    vss  vss  sg13_lv_nmos w=1.5u l=0.13u as=0.51p  ad=0.51p  ps=4.68u pd=4.68u
xlnp   ln   dn    vdd  vdd  sg13_lv_pmos w=3u   l=0.13u as=1.02p  ad=1.02p  ps=6.68u pd=6.68u
xlnn   ln   dn    vss  vss  sg13_lv_nmos w=1.5u l=0.13u as=0.51p  ad=0.51p  ps=4.68u pd=4.68u
xwp    dp   vss   cparasitic c=15f
xwn    dn   vss   cparasitic c=15f
xwlp   lp   vss   cparasitic c=10f
xwln   ln   vss   cparasitic c=10f
.ends
"""


def bit_source(bits, path, vdd):
    """PWL of one path's bit line: each sample's bit is set in the middle of
    the other path's phase before it, while the gating holds the DAC lines
    neutral."""
    ramp = 1e-9
    level = vdd if bits[path] > 0 else 0.0
    points = [(0.0, level)]
    for k in range(path + 2, len(bits), 2):
        new = vdd if bits[k] > 0 else 0.0
        if new == level:
            continue
        at = RELEASE + k * PERIOD - PERIOD / 2
        points += [(at, level), (at + ramp, new)]
        level = new
    return "pwl(" + " ".join(f"{t:.12g} {v:.12g}" for t, v in points) + ")"


def fit_pattern(count, seed):
    """Random bits, each path's bits in equal pairs, so that the pattern has
    no power at the resonators' poles."""
    rng = np.random.default_rng(seed)
    pairs = rng.choice([-1.0, 1.0], size=(2, (count + 3) // 4))
    applied = np.empty(count)
    for path in (0, 1):
        own = np.repeat(pairs[path], 2)[:len(range(path, count, 2))]
        applied[path::2] = own
    return applied


def loop_pattern(count, amplitude=FIT_AMPLITUDE, frequency=FIT_TONE):
    """Bits of the ideal loop on the fit's input, as its DACs apply them: the
    decision two samples back, the cleared latch's low bit first.

    HPF1 driven by these bits keeps near the ideal loop's first state, which
    has no power at the poles, so HPF2 stays bounded whatever its own DAC does.
    """
    edges = RELEASE + np.arange(count) * PERIOD
    decisions = ideal_loop.run(amplitude * np.sin(2 * np.pi * frequency * edges))
    return np.concatenate([[-1.0, -1.0], decisions[:-2]])


def filter_deck(vdd, header, netlist, applied1, applied2, amplitude=FIT_AMPLITUDE, options=modulator.FAST):
    """Both paths' filters, level shifters and comparators on bench phases.
    Each filter's DAC is driven open loop by its own pattern, so the fit sees
    the two DAC weights apart, and a DAC of the wrong sign cannot run the
    states away."""
    length = RELEASE + (len(applied1) + 1) * PERIOD
    saves = " ".join(f"v({n})" for p in "ab" for n in (f"{p}1p", f"{p}1n", f"{p}2p", f"{p}2n", f"y{p}"))
    lines = [
        "* olavex filter characterisation, paths A and B",
        f".include {header}",
        f".option {options}",
        f".include {netlist}",
        *(f".include {ROOT}/cells/{name}.spice" for name in PARENTS),
        "",
        DRIVER,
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
        lines += [f"* path {path.upper()}, each DAC on its own pattern"]
        for stage, applied in (("1", applied1), ("2", applied2)):
            bits = bit_source(applied, index, vdd)
            inverse = bit_source(-np.asarray(applied), index, vdd)
            lines += [
                f"vbit{stage}{path}  bit{stage}{path}_s  0 {bits}",
                f"rbit{stage}{path}  bit{stage}{path}_s  bit{stage}{path}  2k",
                f"vbitb{stage}{path} bitb{stage}{path}_s 0 {inverse}",
                f"rbitb{stage}{path} bitb{stage}{path}_s bitb{stage}{path} 2k",
                f"xdrv{stage}{path}  {p2b} bit{stage}{path} bitb{stage}{path} rstb d{stage}{path}p d{stage}{path}n "
                f"vdd 0 fit_dac_driver",
            ]
        lines += [
            f"xh1{path} vinp vinn vrefp vrefn {p1} {p1b} {p1e} {p2} {p2b} {p2e} {rel1} {rel2} rst d1{path}p d1{path}n "
            f"ib1{path} {path}1p {path}1n c{path}p c{path}n vdd 0 olavex_hpf1",
            f"xh2{path} c{path}p c{path}n vrefp vrefn {p1} {p1b} {p2} {p2b} {p2e} {rel1} {rel2} rst d2{path}p d2{path}n "
            f"ib2{path} {path}2p {path}2n e{path}p e{path}n vdd 0 olavex_hpf2",
            f"xls{path} {path}2p {path}2n l{path}p l{path}n {p2e} {p2} vdd 0 olavex_lshift",
            f"xcm{path} l{path}p l{path}n {rel2} rst {p2b} {p1b} y{path} y{path}b q{path}p q{path}n vdd 0 olavex_comp",
            f"xld{path} q{path}p q{path}n vdd 0 fit_dac_load",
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


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def sample_times(count, path, offset):
    """Times of a path's samples: its own edges plus an offset."""
    return RELEASE + np.arange(path, count, 2) * PERIOD + offset


def comparator_threshold(v2, decisions):
    """Threshold on v2 that the bits follow best, and the share they follow.
    Ties take the middle of the best interval."""
    v2, decisions = np.asarray(v2, dtype=float), np.asarray(decisions, dtype=float)
    order = np.argsort(v2)
    ranked, high = v2[order], decisions[order] > 0
    # threshold below ranked[i]: bits below it low, from it on high
    below_low = np.concatenate([[0], np.cumsum(~high)])
    above_high = np.concatenate([np.cumsum(high[::-1])[::-1], [0]])
    agree = (below_low + above_high) / len(v2)
    best = np.flatnonzero(agree == np.max(agree))
    edges = np.concatenate([[ranked[0] - 1e-3], 0.5 * (ranked[1:] + ranked[:-1]), [ranked[-1] + 1e-3]])
    return float(np.mean(edges[best])), float(np.max(agree))


def gain_loss(state, gain):
    """Factor on a resonator's loss at a state's swing, as olavex_model takes
    it from the opamp's gain (mid-swing and end-of-swing dB)."""
    middle, end = gain
    magnitude = np.abs(state)
    gain_db = np.where(magnitude <= GAIN_KNEE_V, middle,
                       middle + (end - middle) * (magnitude - GAIN_KNEE_V) / (GAIN_END_V - GAIN_KNEE_V))
    return 10.0 ** ((middle - gain_db) / 20.0)


def fit_path(s1, s2, applied1, applied2, times, decisions, amplitude, frequency=FIT_TONE, gain1=(0.0, 0.0),
             gain2=(0.0, 0.0)):
    """Least-squares fit of one path's difference equations on its states.

    s1, s2: the path's HPF1 and HPF2 outputs as recorded (any sign), one value
    a sample. applied1, applied2: the bit (+1/-1) on each filter's DAC in each
    sample. times: each sample's edge. decisions: the comparator's bit
    (+1/-1) on each s2. Returns the model's parameters in its own sign
    convention.
    """
    values = [np.asarray(v, dtype=float) for v in (s1, s2, applied1, applied2, times, decisions)]
    s1, s2, applied1, applied2, times, decisions = values
    count = len(s1)
    for name, value in zip(("s2", "applied1", "applied2", "times", "decisions"), values[1:]):
        if len(value) != count:
            raise FitError(f"{name}: {len(value)} samples against {count}")
    if count < 20:
        raise FitError(f"{count} samples are too few to fit")
    if not all(np.all(np.isfinite(v)) for v in values):
        raise FitError("a fit input is not finite")
    for bits in (applied1, applied2, decisions):
        if not set(np.unique(bits)) <= {-1.0, 1.0}:
            raise FitError("bits must be +1 or -1")

    previous1 = np.concatenate([[0.0], s1[:-1]])
    previous2 = np.concatenate([[0.0], s2[:-1]])
    inside = (np.abs(s1) < FIT_GUARD_V) & (np.abs(previous1) < FIT_GUARD_V) \
        & (np.abs(s2) < FIT_GUARD_V) & (np.abs(previous2) < FIT_GUARD_V)
    inside[0] = False
    if np.sum(inside) < 20:
        raise FitError(f"{np.sum(inside)} samples within {FIT_GUARD_V} V, too few to fit")

    def solve(columns, target):
        matrix = np.column_stack(columns)[inside]
        solution, _, rank, _ = np.linalg.lstsq(matrix, target[inside], rcond=None)
        if rank < matrix.shape[1]:
            raise FitError("the fit's columns are not independent")
        residual = target[inside] - matrix @ solution
        return solution, float(np.sqrt(np.mean(residual ** 2)))

    # HPF1, its loss against the ideal resonator
    omega = 2 * np.pi * frequency
    (loss1, sine, cosine, dac1, offset1), residual1 = solve(
        [gain_loss(previous1, gain1) * previous1, amplitude * np.sin(omega * times),
         amplitude * np.cos(omega * times), applied1, np.ones(count)], s1 + previous1)
    weight = np.hypot(sine, cosine)
    delay = np.arctan2(cosine, sine) / omega
    sign1 = 1.0
    if not -0.1 / frequency < delay < 0.4 / frequency:
        delay = np.arctan2(-cosine, -sine) / omega
        sign1 = -1.0
    if not -0.1 / frequency < delay < 0.4 / frequency:
        raise FitError(f"input delay {delay * 1e9:.1f} ns out of range")

    # HPF2
    (loss2, from_v1, dac2, offset2), residual2 = solve(
        [gain_loss(previous2, gain2) * previous2, previous1, applied2, np.ones(count)], s2 + previous2)

    # comparator: the sign of s2 that gives a high bit, and its threshold
    threshold, agree = comparator_threshold(s2, decisions)
    sign2 = 1.0
    flipped, agree_flipped = comparator_threshold(-s2, decisions)
    if agree_flipped > agree:
        threshold, agree, sign2 = flipped, agree_flipped, -1.0
    if agree < AGREEMENT:
        raise FitError(f"comparator bits follow the state in {agree:.0%} of samples, against {AGREEMENT:.0%}")

    return {
        "in": sign1 * weight,
        "dac1": sign1 * dac1 / DAC_LEVEL,
        "pole1": 1.0 - loss1,
        "offset1": sign1 * offset1,
        "v1": sign2 * sign1 * from_v1,
        "dac2": sign2 * dac2 / DAC_LEVEL,
        "pole2": 1.0 - loss2,
        "offset2": sign2 * offset2,
        "comp_offset": threshold,
        "comp_agreement": agree,
        "delay": float(delay),
        "residual1_v": residual1,
        "residual2_v": residual2,
    }


def noise_estimate(temperature_c, held_variance, input_weight):
    """Input-referred noise a sample (V rms, differential), an estimate:
    kT/C of Cin and Cdac1 on both sides as they sample, and the .noise
    estimate of the charge that HPF1's integrating phase leaves on Cf1,
    referred back through the input weight."""
    if held_variance <= 0 or input_weight == 0:
        raise FitError(f"noise: held variance {held_variance:g} V^2 or input weight {input_weight:g}")
    kt = BOLTZMANN * (temperature_c + 273.15)
    capacitors = 2 * kt * (1 / CIN + CDAC1 / CIN ** 2)
    return float(np.sqrt(capacitors + held_variance / input_weight ** 2))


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


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------
def read_filter(path, count):
    """Per path: states and decisions at each of its samples."""
    try:
        data = blocks.read_table(path, 7)
    except blocks.BlockError as error:
        raise FitError(str(error)) from error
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


def fit_filter(path, applied1, applied2, gains):
    """Both paths' fits from the filter run's record."""
    fits = []
    for index, record in enumerate(read_filter(path, len(applied1))):
        own = slice(FIT_SKIP, None)
        times = sample_times(len(applied1), index, 0.0)[own]
        fits.append(fit_path(record["s1"][own], record["s2"][own], applied1[index::2][own],
                             applied2[index::2][own], times, record["decisions"][own], FIT_AMPLITUDE,
                             gain1=gains["hpf1"], gain2=gains["hpf2"]))
    return fits


def run_filter(folder, vdd, header, netlist, applied1, applied2):
    """The filter run into folder/filter.txt at the whole-modulator bench's
    settings, with its tighter retries."""
    for attempt, (options, _) in enumerate(modulator.RETRY):
        try:
            blocks.run_ngspice(folder, "filter", filter_deck(vdd, header, netlist, applied1, applied2,
                                                             options=options), ["filter.txt"])
            return
        except blocks.BlockError:
            if attempt == len(modulator.RETRY) - 1:
                raise


def characterise(folder, temperature_c=None):
    """Run the block decks at the signoff corner and return the model's
    parameters, both paths and the opamp's."""
    folder = Path(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if temperature_c is None:
        temperature_c = temperature_of(header)

    applied1, applied2 = loop_pattern(FIT_EDGES), fit_pattern(FIT_EDGES, FIT_SEED)

    def other_runs():
        opamp_dc = blocks.deck("olavex opamp gain over the swing", header, netlist,
                               blocks.bench_text("opamp_dc.sp"))
        return {
            "gains": gain_over_swing(blocks.run_ngspice(folder, "opamp_dc", opamp_dc)),
            "settling": blocks.settling(folder / "settling", header, netlist),
            "skew": blocks.clock_skew(folder / "clkgen", header, netlist, vdd)["skew_s"],
            "noise": blocks.opamp_noise(folder / "noise", header, netlist, vdd, temperature_c),
            "swing": blocks.swing_limit(folder / "swing", header, netlist, vdd)["swing_v"],
        }

    # The filter run takes about as long as all the other block runs in turn,
    # so it runs on a lane of its own beside them: two ngspice runs at a time,
    # each on one thread. Every deck is the same as run one after another.
    with concurrent.futures.ThreadPoolExecutor(max_workers=BLOCK_LANES) as lanes:
        filtered = lanes.submit(run_filter, folder, vdd, header, netlist, applied1, applied2)
        others = lanes.submit(other_runs)
        runs = others.result()
        filtered.result()

    fits = fit_filter(folder / "filter.txt", applied1, applied2, runs["gains"])
    gains, settling, skew, noise, swing = (runs[key] for key in ("gains", "settling", "skew", "noise", "swing"))
    for fit in fits:
        fit.update(settle1=settling["hpf1"]["error_per_v2"], settle2=settling["hpf2"]["error_per_v2"])
    # the filter run has bench phases, so the clock generator's skew is added
    fits[1]["delay"] += skew
    input_weight = 0.5 * (abs(fits[0]["in"]) + abs(fits[1]["in"]))
    return {"a": fits[0], "b": fits[1], "gain1": gains["hpf1"], "gain2": gains["hpf2"], "swing": swing,
            "skew": skew, "noise": noise_estimate(temperature_c, noise["held_variance_v2"], input_weight),
            "temperature": temperature_c}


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
        "GAIN_KNEE_V": GAIN_KNEE_V, "GAIN_END_V": GAIN_END_V,
        "SWING1_V": fit["swing"], "SWING2_V": fit["swing"], "NOISE_V": fit["noise"],
    })
    return values
