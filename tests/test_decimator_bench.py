# ==============================================================================
# test_decimator_bench.py : log parsing of the decimator testbenches
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("decimator_run", ROOT / "tb" / "run.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def read(name):
    return (CASES / name).read_text()


def test_failures_are_counted():
    assert bench.bench_failures(read("decimator_bench_failing.txt")) == 2


@pytest.mark.parametrize("name", [
    "decimator_bench_short.txt",
    "decimator_bench_stopped.txt",
    "decimator_bench_garbled.txt",
    "decimator_reset_unknown.txt",
])
def test_bad_bench_log_fails(name):
    with pytest.raises(bench.RunError):
        bench.bench_failures(read(name))


def test_unknown_outputs_are_counted():
    assert bench.reset_unknowns(read("decimator_reset_unknown.txt")) == 41


@pytest.mark.parametrize("name", ["decimator_reset_no_strobes.txt", "decimator_bench_failing.txt"])
def test_bad_reset_log_fails(name):
    with pytest.raises(bench.RunError):
        bench.reset_unknowns(read(name))
