#!/usr/bin/env python3
# ==============================================================================
# run.py : decimator testbench and reset test in Icarus
# ==============================================================================
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RTL   = ROOT / "rtl" / "olavex_decimator.sv"
MODEL = ROOT / "model" / "olavex_model.sv"

# The testbench checks 498 words with the seeds as set: 78 before the
# mid-run reset, 300 of the tone, 60 of the fs/4 pattern and 60 random.
MIN_WORDS   = 480
# Three runs of 400 bits give 6 strobes each.
MIN_STROBES = 18
MIN_LOOKS   = 4000

RUNS = {
    "bench": ("olavex_decimator_tb", [ROOT / "tb" / "olavex_decimator_tb.sv", RTL, MODEL]),
    "reset": ("olavex_decimator_reset_tb", [ROOT / "tb" / "olavex_decimator_reset_tb.sv", RTL]),
}


class RunError(Exception):
    pass


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------
def count(text, name):
    """The one value printed as 'name = N' in a simulation log."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise RunError(f"{len(values)} lines of '{name} =' in the log, expected 1")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise RunError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def finished(text):
    if not re.search(r"\$finish called at", text):
        raise RunError("the simulation did not reach $finish")


def bench_failures(text):
    """failures of the testbench, once it has checked enough words."""
    finished(text)
    words = count(text, "words checked")
    failures = count(text, "failures")
    if words < MIN_WORDS:
        raise RunError(f"{words} words checked, expected at least {MIN_WORDS}")
    return failures


def reset_unknowns(text):
    """unknown output bits of the reset test, once it has run its resets."""
    finished(text)
    looks = count(text, "looks")
    strobes = count(text, "strobes")
    unknown = count(text, "unknown_outputs")
    if looks < MIN_LOOKS or strobes < MIN_STROBES:
        raise RunError(f"{looks} looks and {strobes} strobes, expected {MIN_LOOKS} and {MIN_STROBES}")
    return unknown


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
def simulate(kind, folder):
    top, sources = RUNS[kind]
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"

    # the testbench comes first, so its timescale holds for the RTL
    compile_command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(path) for path in sources]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError("iverilog failed:\n" + result.stdout + result.stderr)

    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"vvp exited with {result.returncode}, see {log}")
    return result.stdout + result.stderr


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the decimator testbench or reset test")
    parser.add_argument("kind", choices=sorted(RUNS))
    parser.add_argument("--out", help="work folder, $SIGNOFF_DIR or build/decimator/icarus/KIND by default")
    args = parser.parse_args(argv)

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decimator" / "icarus" / args.kind)
    try:
        text = simulate(args.kind, folder.resolve())
        if args.kind == "bench":
            print(f"words checked: {count(text, 'words checked')}")
            print(f"failures = {bench_failures(text)}")
        else:
            print(f"strobes: {count(text, 'strobes')}")
            print(f"unknown_outputs = {reset_unknowns(text)}")
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
