# ==============================================================================
# test_merged_netlist.py : the opamp's merged extraction
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merged_netlist  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text().splitlines(keepends=True)


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xX" and "mos" in line:
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def test_junctions_summed_over_fingers_and_divided_by_m():
    out = merged_netlist.convert(read("merged_small.spice"), read("fingers_small.spice"), "pair")
    got = devices(out)
    terminals, params = got["X0"]
    assert terminals == ["a", "g", "vss", "vss"]
    assert params["m"] == "2"
    # drain a: 1 pF from the first finger and 3 pF from the second, on two fingers
    assert float(params["ad"]) == pytest.approx(2e-12)
    assert float(params["as"]) == pytest.approx(0.5e-12)
    assert float(params["pd"]) == pytest.approx(8e-6)
    assert float(params["ps"]) == pytest.approx(2e-6)
    assert params["pre_layout"] == "0"
    assert float(got["X2"][1]["ad"]) == pytest.approx(0.6e-12)
    assert got["X2"][1]["m"] == "1"


def test_shorted_dummies_dropped_and_capacitors_kept():
    out = merged_netlist.convert(read("merged_small.spice"), read("fingers_small.spice"), "pair")
    assert "X1" not in devices(out)
    assert sum(line.startswith("C") for line in out) == 2
    assert out[3].startswith(".subckt pair a b g vss")
    assert out[-1] == ".ends pair"
    assert "1 shorted dummies dropped" in out[1]


def test_device_without_fingers_fails():
    fingers = [line for line in read("fingers_small.spice") if not line.startswith("X4")]
    with pytest.raises(ValueError, match="no fingers"):
        merged_netlist.convert(read("merged_small.spice"), fingers, "pair")


def test_garbled_parameter_fails():
    merged = [line.replace("w=1u", "w1u") for line in read("merged_small.spice")]
    with pytest.raises(ValueError):
        merged_netlist.convert(merged, read("fingers_small.spice"), "pair")


def test_empty_extraction_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        merged_netlist.convert([], read("fingers_small.spice"), "pair")


def test_devices_take_the_schematic_name_within_one_percent():
    out = merged_netlist.convert(read("merged_small.spice"), read("fingers_small.spice"), "pair",
                                 read("schematic_small.spice"))
    got = devices(out)
    # two fingers of 2 um are the 4 um xin; 1 um is 17 % short of xout's 1.2 um
    assert "xin" in got and "X0" not in got
    assert got["xin"][0] == ["a", "g", "vss", "vss"]
    assert "X2" in got and "xout" not in got
