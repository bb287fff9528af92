# ==============================================================================
# test_decimator_flow.py : slack and violation parsing of the flow script
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("decimator_flow", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def read(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
def test_worst_slack_slow_corner_first():
    setup, hold, slacks = flow.worst_slacks(read("flow_timing_slow_first.txt"))
    assert setup == 79.6831
    assert hold == 0.1773
    assert slacks["hold"] == {"slow": 0.2119, "fast": 0.1773}


def test_worst_slack_fast_corner_first_keeps_the_sign():
    setup, hold, _ = flow.worst_slacks(read("flow_timing_fast_first.txt"))
    assert setup == -1.25
    assert hold == -0.0625


@pytest.mark.parametrize("name", [
    "flow_timing_garbled.txt",
    "flow_timing_one_corner.txt",
    "flow_timing_picoseconds.txt",
    "flow_route_clean.txt",
])
def test_bad_timing_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(read(name))


def test_empty_timing_log_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("")


# ------------------------------------------------------------------------------
# Route violations and size
# ------------------------------------------------------------------------------
def test_violations_of_the_last_iteration():
    assert flow.route_violations(read("flow_route_clean.txt")) == 0
    assert flow.route_violations(read("flow_route_left.txt")) == 3


@pytest.mark.parametrize("name", ["flow_route_unfinished.txt", "flow_route_garbled.txt"])
def test_bad_route_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(read(name))


def test_design_size():
    assert flow.design_size(read("flow_timing_slow_first.txt")) == (3102, 104409.648)
    with pytest.raises(flow.FlowError):
        flow.design_size(read("flow_timing_one_corner.txt"))
