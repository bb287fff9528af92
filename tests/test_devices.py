# ==============================================================================
# test_devices.py : the device list and the largest terminal voltages
# ==============================================================================
import subprocess
import sys
import shutil
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import devices  # noqa: E402
import modulator  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "devices_small.spice"
ROOT = Path(__file__).resolve().parent.parent


def small():
    return devices.read_cells([CASE.read_text()])


def test_devices_of_a_two_level_cell_with_their_node_names():
    found = devices.flatten(small(), "buf", "xdut", ["in", "out", "vdd", "0"])
    assert found == [
        ("xdut.xi1.xmp", "sg13_lv_pmos", "xdut.mid", "in", "vdd", "vdd"),
        ("xdut.xi1.xmn", "sg13_lv_nmos", "xdut.mid", "in", "0", "0"),
        ("xdut.xi2.xmp", "sg13_lv_pmos", "out", "xdut.mid", "vdd", "vdd"),
        ("xdut.xi2.xmn", "sg13_lv_nmos", "out", "xdut.mid", "0", "0"),
    ]


def test_the_input_transfer_switch_of_path_a_in_the_whole_modulator():
    texts = [(ROOT / "cells" / f"{name}.spice").read_text() for name in
             ["olavex_opamp", "olavex_lshift", "olavex_comp", "olavex_bias", "olavex_outmux",
              "olavex_hpf1", "olavex_hpf2", "olavex_path", "olavex"]]
    found = {d[0]: d for d in devices.flatten(devices.read_cells(texts), "olavex", "xdut", modulator.DUT_NODES)}
    assert found["xdut.xpa.xh1.xsap"][2:] == ("xdut.xpa.xh1.ap", "pbb", "0", "0")
    assert found["xdut.xpb.xh1.xsan"][2:] == ("xdut.xpb.xh1.an", "pab", "0", "0")
    assert found["xdut.xpa.xh1.xop.xm1p"][1:4] == ("sg13_lv_pmos", "xdut.xpa.xh1.xop.firstp", "xdut.xpa.xh1.xp")


@pytest.mark.parametrize("text, message", [
    (".subckt top a\nxu a nothere\n.ends\n", "not defined"),
    (".subckt top a\nxu a b inv\n.ends\n" + CASE.read_text(), "gives 2 nodes"),
    (".subckt top a\nm1 a a 0 0 nmos\n.ends\n", "is not read"),
    (".subckt top a\n.param k=1\n.ends\n", "is not read"),
    ("+ a b\n", "continuation"),
    (".subckt top a\nxu a 0 0 0 sg13_lv_nmos\n", "has no .ends"),
    (".subckt top a\nxu a 0 0 sg13_lv_nmos\n.ends\n", "with 3 nodes"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(devices.NetlistError, match=message):
        devices.flatten(devices.read_cells([text]), "top", "xdut", ["n"])


def test_log_read_back_by_index():
    log = "other line\nstress 1 0.5 0.6 0.7\nstress 0 1.5 1.25 0.125\n"
    assert devices.read_log(log, 2) == [[1.5, 1.25, 0.125], [0.5, 0.6, 0.7]]


@pytest.mark.parametrize("log, message", [
    ("stress 0 1 2 3\n", "1 of 2"),
    ("stress 0 1 2 3\nstress 1 1 2\n", "unread"),
    ("stress 0 1 2 3\nstress 1 1 x 3\n", "unread"),
    ("stress 0 1 2 3\nstress 1 nan 2 3\n", "unread"),
    ("stress 0 1 2 3\nstress 0 1 2 3\n", "out of place"),
    ("stress 0 1 2 3\nstress 2 1 2 3\n", "out of place"),
    ("", "0 of 2"),
])
def test_missing_or_garbled_log_fails(log, message):
    with pytest.raises(devices.NetlistError, match=message):
        devices.read_log(log, 2)


DEVICES = [("x.a", "sg13_lv_nmos", "d", "g", "0", "0"), ("x.b", "sg13_lv_pmos", "d", "g", "s", "s")]


@pytest.mark.parametrize("segments", [
    [[[1.0, 0.2, 0.3], [0.4, 1.7, 0.6]], [[1.9, 0.1, 0.1], [0.1, 0.1, 1.2]]],
    [[[1.9, 0.1, 0.1], [0.1, 0.1, 1.2]], [[1.0, 0.2, 0.3], [0.4, 1.7, 0.6]]],
])
def test_worst_over_segments_and_devices_in_both_orders(segments):
    figures, table = devices.report(DEVICES, devices.worst(segments))
    assert figures == {"vgd": (1.9, "x.a"), "vgs": (1.7, "x.b"), "vds": (1.2, "x.b")}
    assert table[1].startswith("x.a") and table[2].startswith("x.b")
    reverse, _ = devices.report(DEVICES[::-1], devices.worst(segments)[::-1])
    assert reverse == figures


def test_no_segment_or_unequal_lists_fail():
    with pytest.raises(devices.NetlistError):
        devices.worst([])
    with pytest.raises(devices.NetlistError):
        devices.report(DEVICES, [[1, 1, 1]])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_control_lines_read_each_pair_in_ngspice(tmp_path):
    # Sources stand in for a device's terminals: the gate pulses to 1.0 V, the
    # drain sits at 0.3 V and the source dips to -0.2 V, so that every pair
    # differs and a swapped terminal or a lost sign shows.
    found = [("xdut.m1", "sg13_lv_nmos", "d", "g", "s", "0"), ("xdut.m2", "sg13_lv_nmos", "d", "g", "0", "0")]
    deck = "\n".join([
        "known terminal voltages",
        "vg g 0 pulse(0 1.0 10n 1n 1n 20n 100n)",
        "vd d 0 0.3",
        "vs s 0 pulse(0 -0.2 50n 1n 1n 20n 100n)",
        *devices.save_nodes(found),
        ".tran 0.5n 100n",
        ".control", "run", *devices.measure_lines(found), ".endc", ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = devices.read_log(done.stdout, 2)
    assert values[0] == pytest.approx([0.7, 1.0, 0.5], abs=1e-6)
    assert values[1] == pytest.approx([0.7, 1.0, 0.3], abs=1e-6)
