#!/usr/bin/env python3
# ==============================================================================
# run.py : OpenROAD flow of the decimator, then its routed timing
# ==============================================================================
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
WORK      = ROOT / "build" / "flow"
DESIGN    = "olavex_decimator"
PLATFORM  = "ihp-sg13g2"
DERATE    = 0.05

LIBERTY = {
    "slow": FLOW_HOME / "platforms" / PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": FLOW_HOME / "platforms" / PLATFORM / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def time_unit(text):
    """The time unit that OpenSTA reports in, which must be 1 ns."""
    units = re.findall(r"^\s*time\s+(\S+)\s*$", text, re.MULTILINE)
    if not units or set(units) != {"1ns"}:
        raise FlowError(f"time unit {units or 'missing'}, expected 1ns")


def worst_slacks(text):
    """Worst setup and hold slack in ns over the corners of a timing log.

    The log holds 'slack CHECK CORNER' marker lines, each followed by
    OpenSTA's 'worst slack max|min VALUE' line.
    """
    time_unit(text)
    slacks = {"setup": {}, "hold": {}}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        marker = re.fullmatch(r"slack (setup|hold) (\w+)", line.strip())
        if not marker:
            continue
        check, corner = marker.groups()
        following = lines[index + 1].strip() if index + 1 < len(lines) else ""
        kind = "max" if check == "setup" else "min"
        value = re.fullmatch(rf"worst slack {kind} {NUMBER}", following)
        if not value:
            raise FlowError(f"no {check} slack at {corner}: '{following}'")
        if corner in slacks[check]:
            raise FlowError(f"{check} slack at {corner} twice")
        slacks[check][corner] = float(value.group(1))

    for check in slacks:
        if set(slacks[check]) != set(LIBERTY):
            raise FlowError(f"{check} slack at {sorted(slacks[check])}, expected {sorted(LIBERTY)}")
    return min(slacks["setup"].values()), min(slacks["hold"].values()), slacks


def route_violations(text):
    """Violations left by the detailed router, from its log."""
    if "Complete detail routing" not in text:
        raise FlowError("the detailed router did not complete")
    counts = re.findall(r"Number of violations = (\S+?)\.?$", text, re.MULTILINE)
    if not counts:
        raise FlowError("no violation count in the detailed-route log")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"violation count '{counts[-1]}' is not a number")
    return int(counts[-1])


def design_size(text):
    """Cell count and core area in um^2 printed by the timing script."""
    cells = re.search(r"^cells (\d+)$", text, re.MULTILINE)
    area = re.search(rf"^core_area_um2 {NUMBER}$", text, re.MULTILINE)
    if not cells or not area:
        raise FlowError("no cell count or core area in the timing log")
    return int(cells.group(1)), float(area.group(1))


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
def run_flow(log):
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    command = [
        "make", "-C", str(FLOW_HOME),
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={WORK}",
        f"OLAVEX_ROOT={ROOT}",
        "NUM_CORES=1",
    ]
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"flow failed with {result.returncode}, see {log}")


# OpenSTA on the final database with the extracted parasitics and a 5 %
# derate, one Liberty corner a session, as sign-off times it.
TIMING_TCL = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}
report_units
puts "slack setup {corner}"
report_worst_slack -max -digits 4
puts "slack hold {corner}"
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
set core [[ord::get_db_block] getCoreArea]
set cells 0
foreach cell [get_cells *] {{
    if {{![string match sg13g2_fill* [get_property $cell ref_name]]}} {{ incr cells }}
}}
puts "cells $cells"
puts "core_area_um2 [expr {{[$core dx] * [$core dy] / 1.0e6}}]"
"""


def time_design(results):
    files = {name: results / f"6_final.{name}" for name in ("odb", "sdc", "spef")}
    for path in list(files.values()) + list(LIBERTY.values()):
        if not path.is_file():
            raise FlowError(f"missing {path}")

    text = ""
    for corner, liberty in LIBERTY.items():
        script = WORK / f"timing_{corner}.tcl"
        log = WORK / f"timing_{corner}.log"
        script.write_text(TIMING_TCL.format(
            liberty=liberty, corner=corner, early=1 - DERATE, late=1 + DERATE, **files))
        with open(log, "w") as handle:
            result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                                    stdout=handle, stderr=subprocess.STDOUT, cwd=WORK)
        corner_text = log.read_text()
        if result.returncode != 0 or re.search(r"^\[?ERROR|^Error", corner_text, re.MULTILINE):
            raise FlowError(f"timing at {corner} failed, see {log}")
        text += corner_text
    return text


def main():
    start = time.monotonic()
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    try:
        run_flow(WORK / "make.log")
        elapsed = time.monotonic() - start
        timing = time_design(results)
        setup, hold, slacks = worst_slacks(timing)
        route_log = logs / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"missing {route_log}")
        violations = route_violations(route_log.read_text())
        cells, core_area = design_size(timing)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for check, corners in slacks.items():
        for corner, slack in corners.items():
            print(f"{check} slack at {corner}: {slack:.4f} ns")
    print(f"cells: {cells}, core area: {core_area:.1f} um^2, flow wall time: {elapsed:.0f} s")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
