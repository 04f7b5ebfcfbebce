#!/usr/bin/env python3
"""Trim logic bench"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = "benches/pocket_tick_trim_tb.sv"
SOURCES = ("logic/pocket_tick_trim.sv", "model/pocket_tick_model.sv")
PARAMS = "model/params/{corner}.txt"
LOGIC = SOURCES[0]
TOP = "pocket_tick_trim"
CODES = 128
AIM_KHZ = 4040

# A placement is a fractional code at which the aim falls once the model's
# SCALE is set, "9mhz" for 9 MHz at code 127, or "4096" for exactly 4.00 MHz at
# code 64. None keeps SCALE at 1.
Case = namedtuple("Case", "name corner temp vdd aim_khz placement case ref_khz", defaults=(1000,))
CASES = tuple(Case(*row) for row in (
    ("typical", "typical", 27, 1.2, AIM_KHZ, None, "search"),
    ("slow", "slow", 27, 1.2, AIM_KHZ, None, "search"),
    ("fast", "fast", 27, 1.2, AIM_KHZ, None, "search"),
    ("slow_cold", "slow", -40, 1.08, AIM_KHZ, None, "search"),
    ("fast_hot", "fast", 125, 1.32, AIM_KHZ, None, "search"),
    ("fast_hot_code_0", "fast", 125, 1.32, 8000, None, "search"),
    ("near_code_0", "typical", 27, 1.2, AIM_KHZ, 0.4, "search"),
    ("above_code_0", "typical", 27, 1.2, AIM_KHZ, -0.5, "search"),
    ("near_code_127", "typical", 27, 1.2, AIM_KHZ, 126.4, "search"),
    ("below_code_127", "typical", 27, 1.2, AIM_KHZ, 127.5, "search"),
    ("between_codes", "typical", 27, 1.2, AIM_KHZ, 50.5, "search"),
    ("exact_4096", "typical", 27, 1.2, 4000, "4096", "search"),
    ("overflow_9mhz", "typical", 27, 1.2, AIM_KHZ, "9mhz", "search"),
    ("held_off", "typical", 27, 1.2, AIM_KHZ, None, "held_off"),
    ("busy_start", "typical", 27, 1.2, AIM_KHZ, None, "busy_start"),
    ("reset_phases", "typical", 27, 1.2, AIM_KHZ, None, "reset_phases"),
    ("reset_stopping", "typical", 27, 1.2, AIM_KHZ, None, "reset_stopping"),
    ("load", "typical", 27, 1.2, AIM_KHZ, None, "load"),
    ("clk_ref_250khz", "typical", 27, 1.2, AIM_KHZ, None, "search", 250),
    ("clk_ref_10mhz", "typical", 27, 1.2, AIM_KHZ, None, "search", 10000),
    ("clk_ref_100khz", "typical", 27, 1.2, AIM_KHZ, None, "search", 100),
    ("clk_ref_20khz", "typical", 27, 1.2, AIM_KHZ, None, "search", 20),
    ("late_start", "fast", 27, 1.2, AIM_KHZ, None, "late_start"),
    ("stop_late", "typical", 27, 1.2, AIM_KHZ, None, "stop_late"),
    ("stop_mid_1mhz", "typical", 27, 1.2, AIM_KHZ, None, "stop_mid"),
    ("stop_mid_10mhz", "typical", 27, 1.2, AIM_KHZ, None, "stop_mid", 10000),
    ("overflow_then_clean", "typical", 27, 1.2, AIM_KHZ, None, "overflow_then_clean"),
    ("tie", "typical", 27, 1.2, 3953, None, "tie"),
))

# Each clock's flops and the synchronised reset that must clear them, less the
# synchroniser's own two stages
DOMAINS = {
    "osc_clk": ("osc_reset_n", ("osc_reset_meta", "osc_reset_n")),
    "clk_ref": ("ref_reset_n", ("ref_reset_meta", "ref_reset_n")),
}
RESET_PINS = {"$adff": "ARST", "$adffe": "ARST", "$aldff": "ALOAD", "$aldffe": "ALOAD"}

FREQUENCY_LINE = re.compile(r"^frequency (\d+) (\S+)$")
RESULT_LINE = re.compile(r"^(pass|miss) (\S+) (\S+)(?: (.*))?$")
UNKNOWN_LINE = re.compile(r"^reset_unknowns (\S+) (\d+)$")
END_LINE = re.compile(r"^end (\S+) checks (\d+) misses (\d+)$")


class BenchError(Exception):
    pass


def progress(text):
    print(f"logic_bench: {text}", flush=True)


def parse_frequencies(text):
    """Frequency in Hz at every code, from the probe case's output."""
    frequencies = {}
    for line in text.splitlines():
        match = FREQUENCY_LINE.match(line.strip())
        if line.startswith("frequency") and not match:
            raise BenchError(f"garbled frequency line: {line!r}")
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"garbled frequency line: {line!r}") from None
            if not math.isfinite(value) or value <= 0:
                raise BenchError(f"model frequency {value} at code {match.group(1)}")
            frequencies[int(match.group(1))] = value
    missing = [code for code in range(CODES) if code not in frequencies]
    if missing:
        raise BenchError(f"probe gave no frequency at {len(missing)} codes, first {missing[0]}")
    return frequencies


def frequency_at(frequencies, position):
    """Frequency at a fractional code, straight between codes and beyond the ends."""
    lower = min(max(int(math.floor(position)), 0), CODES - 2)
    step = frequencies[lower + 1] - frequencies[lower]
    return frequencies[lower] + (position - lower) * step


def scale_for(frequencies, placement, aim_khz):
    """SCALE that puts the aim, 9 MHz or exactly 4.00 MHz where the placement says."""
    if placement is None:
        return 1.0
    if placement == "9mhz":
        return frequencies[CODES - 1] / 9.0e6
    if placement == "4096":
        return frequencies[64] / 4.0e6
    return frequency_at(frequencies, placement) / (aim_khz * 1e3)


def parse_run(text, case):
    """Checks, misses and unknown output bits of one run."""
    misses = []
    checks = 0
    unknowns = None
    ended = False
    for line in text.splitlines():
        line = line.strip()
        first = line.split(" ", 1)[0]
        if first in ("pass", "miss"):
            match = RESULT_LINE.match(line)
            if not match or match.group(2) != case:
                raise BenchError(f"garbled result line in {case}: {line!r}")
            checks += 1
            if match.group(1) == "miss":
                misses.append(f"{case} {match.group(3)} {match.group(4) or ''}".strip())
        elif first == "reset_unknowns":
            match = UNKNOWN_LINE.match(line)
            if not match or match.group(1) != case:
                raise BenchError(f"garbled reset_unknowns line in {case}: {line!r}")
            unknowns = int(match.group(2))
        elif first == "end":
            match = END_LINE.match(line)
            if not match or match.group(1) != case:
                raise BenchError(f"garbled end line in {case}: {line!r}")
            if int(match.group(2)) != checks or int(match.group(3)) != len(misses):
                raise BenchError(f"{case} printed {checks} checks but reports {match.group(2)}")
            ended = True
    if not ended:
        raise BenchError(f"{case} did not reach its end")
    if unknowns is None:
        raise BenchError(f"{case} printed no reset_unknowns")
    if checks == 0:
        raise BenchError(f"{case} made no checks")
    return checks, misses, unknowns


def netlist_flops(text, top=TOP):
    """Clock, reset and reset polarity of each flop in a Yosys JSON netlist."""
    try:
        module = json.loads(text)["modules"][top]
        ports = {name: port["bits"] for name, port in module["ports"].items()}
        names = {}
        for name, net in module["netnames"].items():
            if not net.get("hide_name"):
                for bit in net["bits"]:
                    names.setdefault(bit, name)
        flops = []
        for cell in module["cells"].values():
            kind = cell["type"]
            if "dff" not in kind and "latch" not in kind:
                continue
            pins = cell["connections"]
            register = names.get(pins["Q"][0], "unnamed")
            clock = next((name for name, bits in ports.items() if bits == pins.get("CLK")), None)
            pin = RESET_PINS.get(kind)
            if pin is None or any(bit not in ("0", "1") for bit in pins.get("AD", [])):
                flops.append((register, clock, None, None))
                continue
            reset = names.get(pins[pin][0], "unnamed")
            active_low = int(cell["parameters"][f"{pin}_POLARITY"], 2) == 0
            flops.append((register, clock, reset, active_low))
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise BenchError(f"unreadable netlist: {error!r}") from None
    if not flops:
        raise BenchError("the netlist holds no flops")
    return flops


def reset_failures(flops):
    """Flops that leave reset other than through their own domain's synchroniser."""
    failures = []
    for register, clock, reset, active_low in flops:
        if clock not in DOMAINS:
            failures.append(f"structure: {register} is clocked by none of {', '.join(DOMAINS)}")
            continue
        wanted, stages = DOMAINS[clock]
        if register in stages:
            continue
        if reset is None:
            failures.append(f"structure: {register} ({clock}) has no asynchronous reset")
        elif reset != wanted or not active_low:
            level = "low" if active_low else "high"
            failures.append(f"structure: {register} ({clock}) is reset by {reset} active {level}, not {wanted}")
    for clock, (wanted, stages) in DOMAINS.items():
        if not any(flop[1] == clock and flop[0] not in stages for flop in flops):
            failures.append(f"structure: no {clock} flops besides the synchroniser")
    return failures


def check_structure(out):
    """Read the logic with Yosys and check every flop's reset."""
    netlist = out / "structure.json"
    netlist.unlink(missing_ok=True)
    script = f"read_slang {LOGIC}; hierarchy -top {TOP}; proc; opt_clean; write_json {netlist}"
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT, capture_output=True, text=True,
                                env=environment)
    except FileNotFoundError:
        raise BenchError("yosys is not installed") from None
    (out / "structure.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not netlist.is_file():
        raise BenchError(f"yosys ended with status {result.returncode}, log in {out / 'structure.log'}")
    return reset_failures(netlist_flops(netlist.read_text()))


def run_tool(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise BenchError(f"{command[0]} ended with status {result.returncode}: " + " | ".join(tail))
    return result.stdout


def build(out, name, corner, temp, vdd, aim_khz, scale, ref_khz=1000):
    image = out / f"{name}.vvp"
    command = [
        "iverilog", "-g2012", "-o", str(image),
        f'-DMODEL_PARAMS="{PARAMS.format(corner=corner)}"',
        f"-Ppocket_tick_trim_tb.SCALE={scale!r}",
        f"-Ppocket_tick_trim_tb.AIM_KHZ={aim_khz}",
        f"-Ppocket_tick_trim_tb.TEMP={float(temp)!r}",
        f"-Ppocket_tick_trim_tb.VDD={float(vdd)!r}",
        f"-Ppocket_tick_trim_tb.REF_KHZ={ref_khz}",
        TESTBENCH, *SOURCES,
    ]
    run_tool(command, out / f"{name}.build.log")
    return image


def simulate(out, name, image, case):
    return run_tool(["vvp", "-n", str(image), f"+case={case}"], out / f"{name}.log")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    parser.add_argument("--only", nargs="*", help="case names to run")
    args = parser.parse_args()
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    for path in (TESTBENCH, *SOURCES, *(PARAMS.format(corner=c) for c in ("typical", "slow", "fast"))):
        if not (ROOT / path).is_file():
            raise BenchError(f"missing {path}")

    # Probe the model's frequencies for the placed cases
    progress("probing the typical model at 27 C, 1.2 V")
    image = build(out, "probe", "typical", 27, 1.2, AIM_KHZ, 1.0)
    frequencies = parse_frequencies(simulate(out, "probe", image, "probe"))
    progress(f"model: {frequencies[0] / 1e6:.4f} MHz at code 0, {frequencies[CODES - 1] / 1e6:.4f} MHz at code 127")

    # Check the reset of every flop
    failures = check_structure(out)
    progress(f"structure: {len(failures)} flops with the wrong reset")

    # Run every case
    unknowns = 0
    for item in CASES:
        if args.only and item.name not in args.only:
            continue
        scale = scale_for(frequencies, item.placement, item.aim_khz) if item.corner == "typical" else 1.0
        image = build(out, item.name, item.corner, item.temp, item.vdd, item.aim_khz, scale, item.ref_khz)
        checks, misses, case_unknowns = parse_run(simulate(out, item.name, image, item.case), item.case)
        failures += [f"{item.name}: {miss}" for miss in misses]
        unknowns += case_unknowns
        progress(f"{item.name}: {checks} checks, {len(misses)} misses, {case_unknowns} unknown output bits "
                 f"({item.corner}, {item.temp} C, {item.vdd} V, aim {item.aim_khz} kHz, "
                 f"clk_ref {item.ref_khz} kHz, scale {scale:.6f})")

    for miss in failures:
        print(f"miss {miss}")
    print(f"failures = {len(failures)}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic_bench: error: {error}", file=sys.stderr)
        sys.exit(1)
