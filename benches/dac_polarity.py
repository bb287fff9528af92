#!/usr/bin/env python3
# ==============================================================================
# dac_polarity.py : the sign of each filter's DAC in both paths
# ==============================================================================
# Both paths' filters, level shifters and comparators on bench phases, each
# DAC driven open loop on its own bit pattern (the filter run of the model's
# fit, model/characterise.py, over fewer samples), and the difference
# equations fitted to the states. The loop needs DAC1 against the input and
# DAC2 with the sign that the ideal loop gives it (-0.375 and +0.4 of the
# 0.4 V full scale, benches/ideal_loop.py); a DAC switch wired to the other
# bit line turns its weight round.
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402

# 60 edges, 30 samples a path: 26 after the fit's skip, above the fit's 20
EDGES = 60

# The designed sign of each weight in the fit's convention
DESIGNED = {"dac1": -1.0, "dac2": 1.0}

# The polarity alone is judged, so the fit takes the opamp's gain as flat
# over the swing: no opamp_dc run
FLAT = {"hpf1": (0.0, 0.0), "hpf2": (0.0, 0.0)}


def sign_margin(fits):
    """Smallest weight of any path's DAC taken with its designed sign: about
    0.4 when every DAC is wired as designed, negative when one is turned."""
    if len(fits) != 2:
        raise characterise.FitError(f"{len(fits)} path fits, expected 2")
    values = []
    for fit in fits:
        for name, sign in DESIGNED.items():
            value = fit.get(name)
            if value is None or not np.isfinite(value):
                raise characterise.FitError(f"{name}: no finite weight in the fit")
            values.append(sign * value)
    return float(min(values))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    applied1, applied2 = characterise.loop_pattern(EDGES), characterise.fit_pattern(EDGES, characterise.FIT_SEED)
    try:
        characterise.run_filter(folder, vdd, header, netlist, applied1, applied2)
        fits = characterise.fit_filter(folder / "filter.txt", applied1, applied2, FLAT)
        margin = sign_margin(fits)
    except characterise.BLOCK_ERRORS as error:
        print(f"dac_polarity: {error}", file=sys.stderr)
        return 1
    lines = [f"{name}_{path} = {fit[name]:.4f}" for path, fit in zip("ab", fits) for name in DESIGNED]
    lines.append(f"sign_margin = {margin:.4f}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
