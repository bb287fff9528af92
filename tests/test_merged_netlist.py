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
    terminals, params = got["xm1"]
    assert terminals == ["a", "g", "vss", "vss"]
    assert params["m"] == "2"
    # drain a: 1 pF from the first finger and 3 pF from the second, on two fingers
    assert float(params["ad"]) == pytest.approx(2e-12)
    assert float(params["as"]) == pytest.approx(0.5e-12)
    assert float(params["pd"]) == pytest.approx(8e-6)
    assert float(params["ps"]) == pytest.approx(2e-6)
    assert params["pre_layout"] == "0"
    assert float(got["xm2"][1]["ad"]) == pytest.approx(0.6e-12)
    assert got["xm2"][1]["m"] == "1"


def test_shorted_dummies_dropped_and_capacitors_kept():
    out = merged_netlist.convert(read("merged_small.spice"), read("fingers_small.spice"), "pair")
    assert len(devices(out)) == 2
    assert [line.split()[:2] for line in out[4:6]] == [["xm1", "a"], ["xm2", "b"]]
    assert [line for line in out if line.startswith("c")] == ["c1 a b 0.2f", "c2 a vss 1.5f"]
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
    assert "xm1" in got and "xout" not in got


def test_element_order_of_the_extraction_does_not_change_the_netlist():
    merged = read("merged_small.spice")
    body = merged[2:-1]
    shuffled = merged[:2] + body[::-1] + merged[-1:]
    shuffled = [line.replace("C0 a vss", "C9 vss a") for line in shuffled]
    # Magic marks a capacitor to a floating net with a trailing comment
    shuffled = [line.replace("C1 a b 0.2f", "C4 b a 0.2f $ **FLOATING") for line in shuffled]
    first = merged_netlist.convert(merged, read("fingers_small.spice"), "pair", read("schematic_small.spice"))
    second = merged_netlist.convert(shuffled, read("fingers_small.spice"), "pair", read("schematic_small.spice"))
    assert first == second
    assert [line.split()[0] for line in first[4:]] == ["xin", "xm1", "c1", "c2", ".ends"]


def test_capacitor_takes_the_schematic_name():
    merged = read("merged_small.spice")
    merged.insert(2, "X7 a b cap_cmim l=10u w=10u\n")
    schematic = read("schematic_small.spice")
    schematic.insert(1, "xcab a b cap_cmim w=10u l=10u\n")
    out = merged_netlist.convert(merged, read("fingers_small.spice"), "pair", schematic)
    assert "xcab a b cap_cmim l=10u w=10u" in out
    reversed_plates = merged_netlist.convert(merged, read("fingers_small.spice"), "pair",
                                             [line.replace("xcab a b", "xcab b a") for line in schematic])
    assert "xc1 a b cap_cmim l=10u w=10u" in reversed_plates
