# ==============================================================================
# test_dac_polarity.py : the DAC sign figure of benches/dac_polarity.py
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
import characterise  # noqa: E402
import dac_polarity  # noqa: E402
from test_model import synthetic  # noqa: E402

CLEAN = {"dac1": -0.375, "dac2": 0.4}


def test_sign_margin_known_answer():
    assert dac_polarity.sign_margin([CLEAN, CLEAN]) == pytest.approx(0.375)
    # one DAC turned round in one path sets the figure, whichever it is
    assert dac_polarity.sign_margin([CLEAN, {"dac1": -0.375, "dac2": -0.4}]) == pytest.approx(-0.4)
    assert dac_polarity.sign_margin([{"dac1": 0.375, "dac2": 0.4}, CLEAN]) == pytest.approx(-0.375)


def test_sign_margin_takes_the_worst_in_either_order():
    weak = {"dac1": -0.2, "dac2": 0.4}
    assert dac_polarity.sign_margin([weak, CLEAN]) == pytest.approx(0.2)
    assert dac_polarity.sign_margin([CLEAN, weak]) == pytest.approx(0.2)


def test_sign_margin_of_the_fit_on_a_swapped_dac2():
    # the fit of test_model.py's synthetic path, with HPF2's DAC turned round
    fits = []
    for dac2 in (0.4, -0.4):
        s1, s2, applied1, applied2, times, decisions = synthetic(dac2=dac2)
        fits.append(characterise.fit_path(s1, s2, applied1, applied2, times, decisions,
                                          characterise.FIT_AMPLITUDE))
    assert dac_polarity.sign_margin([fits[0], fits[0]]) == pytest.approx(0.375, abs=1e-6)
    assert dac_polarity.sign_margin([fits[0], fits[1]]) == pytest.approx(-0.4, abs=1e-6)


@pytest.mark.parametrize("fits", [
    [CLEAN],
    [CLEAN, {"dac1": -0.375}],
    [CLEAN, {"dac1": -0.375, "dac2": np.nan}],
])
def test_sign_margin_rejects_missing_or_garbled_fits(fits):
    with pytest.raises(characterise.FitError):
        dac_polarity.sign_margin(fits)
