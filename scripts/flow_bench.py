#!/usr/bin/env python3
"""Trim logic flow bench"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "flow" / "run.sh"
DESIGN = "ihp-sg13g2/pocket_tick_trim/base"
LIBRARY = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lib"

# Liberty of each corner, as the flow repairs them
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
EARLY_DERATE = 0.95
LATE_DERATE = 1.05

VIOLATION_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
CLOCK_LINE = re.compile(r"^clocks (\d+)$")

STA_SCRIPT = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set_timing_derate -early {early}
set_timing_derate -late {late}
puts "clocks [llength [all_clocks]]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -group_path_count 1 -digits 3
"""


class BenchError(Exception):
    pass


def progress(text):
    print(f"flow_bench: {text}", flush=True)


def route_violations(text):
    """Violations left by the last pass of the detailed router."""
    counts = VIOLATION_LINE.findall(text)
    if not counts:
        raise BenchError("the detailed-route log gives no number of violations")
    return int(counts[-1])


def worst_slack(text):
    """Setup slack, hold slack and the worse of the two, in ns."""
    slacks = {}
    clocks = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("worst slack"):
            match = SLACK_LINE.match(line)
            if not match:
                raise BenchError(f"unparsed slack line: {line!r}")
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"unparsed slack value: {line!r}") from None
            if not math.isfinite(value):
                raise BenchError(f"slack is {match.group(2)}, so no path was timed")
            slacks[match.group(1)] = value
        elif line.startswith("clocks"):
            match = CLOCK_LINE.match(line)
            if not match:
                raise BenchError(f"unparsed clock line: {line!r}")
            clocks = int(match.group(1))
    if clocks != 2:
        raise BenchError(f"OpenSTA found {clocks} clocks, not clk_ref and osc_clk")
    for check in ("max", "min"):
        if check not in slacks:
            raise BenchError(f"OpenSTA printed no worst {check} slack")
    return slacks["max"], slacks["min"], min(slacks["max"], slacks["min"])


def time_corner(corner, results, out):
    liberty = LIBRARY / CORNERS[corner]
    for path in (liberty, *(results / f"6_final.{ext}" for ext in ("odb", "sdc", "spef"))):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    script = out / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, results=results, early=EARLY_DERATE, late=LATE_DERATE))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)],
                            capture_output=True, text=True)
    log = out / f"sta_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "[ERROR" in result.stdout + result.stderr:
        raise BenchError(f"OpenSTA at {corner} failed, log in {log}")
    return worst_slack(result.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports-only", action="store_true", help="read the last flow run instead of running it")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow-bench")))
    args = parser.parse_args()
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    work = ROOT / "build" / "flow"

    # Run the flow
    if not args.reports_only:
        progress("running flow/run.sh")
        if subprocess.run(["bash", str(RUN)], cwd=ROOT).returncode != 0:
            raise BenchError("flow/run.sh failed")

    # Read the router's violations
    route_log = work / "logs" / DESIGN / "5_2_route.log"
    if not route_log.is_file():
        raise BenchError(f"missing {route_log}")
    violations = route_violations(route_log.read_text())
    progress(f"detailed route: {violations} violations")

    # Time each corner with the derate
    figures = {}
    for corner in CORNERS:
        setup, hold, worst = time_corner(corner, work / "results" / DESIGN, out)
        progress(f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns "
                 f"(derate {EARLY_DERATE} early, {LATE_DERATE} late)")
        figures[corner] = (setup, hold, worst)

    print(f"route_violations = {violations}")
    for corner, (setup, hold, worst) in figures.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
        print(f"slack_{corner}_ns = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow_bench: error: {error}", file=sys.stderr)
        sys.exit(1)
