#!/usr/bin/env python3
"""Frequency drift of a mismatch sample."""

import argparse
import concurrent.futures
import math
import os
import re
import sys

import mc_trim
import trim_search
import waveform

REFERENCE = (27, 1.2)
COLD = (-40, 1.08)
HOT = (125, 1.08)
PERIODS = 2

# The sixth rising edge came at up to 2.09 us over the 10 slow samples of the
# clean-clone CI run at commit 0af5213, where 1.8 us was too short for 21 of 30 runs
STOPS = (2.3e-6, 3.0e-6)
PROCESSES = 3


class DriftError(trim_search.TrimError):
    """A frequency or argument that the drift cannot be taken from."""


def progress(message):
    print(f"drift: {message}", file=sys.stderr, flush=True)


def corner_codes(text):
    """{corner: code} from 'typical=46,slow=23,fast=75'."""
    codes = {}
    for entry in text.split(","):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\d+)\s*", entry)
        if not match:
            raise argparse.ArgumentTypeError(f"give CORNER=CODE, not {entry.strip()!r}")
        code = int(match[2])
        if code >= 2**trim_search.BITS:
            raise argparse.ArgumentTypeError(
                f"code {code} is outside 0 to {2**trim_search.BITS - 1}"
            )
        if match[1] in codes:
            raise argparse.ArgumentTypeError(f"corner {match[1]} is given twice")
        codes[match[1]] = code
    return codes


def points(code):
    return {name: trim_search.Point(code, temp, vdd)
            for name, (temp, vdd) in (("reference", REFERENCE), ("cold", COLD), ("hot", HOT))}


def record_frequency(path, vdd, t_stop, column="v(clk)"):
    """Mean frequency in Hz over PERIODS periods from trim_search.FIRST_PERIOD on."""
    try:
        time, columns = waveform.load(path, column)
        waveform.check_complete(time, t_stop)
        rises = waveform.full_swing_edges(time, columns[column], vdd, "rise")
    except waveform.WaveformError as error:
        raise DriftError(str(error)) from None
    rises = rises[rises > trim_search.T_ENABLE]
    needed = trim_search.FIRST_PERIOD + PERIODS
    if rises.size < needed:
        raise trim_search.TooFewEdges(
            f"{rises.size} full-swing rising edges after {trim_search.T_ENABLE * 1e9:g} ns "
            f"within {t_stop * 1e6:g} us, {needed} needed"
        )
    return waveform.frequency_from(rises[:needed], trim_search.FIRST_PERIOD)


def drift(frequencies):
    """Signed drift in percent of the cold and hot points, and the larger of the two."""
    values = {}
    for name in ("reference", "cold", "hot"):
        if name not in frequencies:
            raise DriftError(f"no frequency at the {name} point")
        try:
            value = float(frequencies[name])
        except (TypeError, ValueError):
            raise DriftError(f"{frequencies[name]!r} at the {name} point is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise DriftError(f"{value:g} Hz at the {name} point is not a frequency")
        values[name] = value

    cold = 100.0 * (values["cold"] / values["reference"] - 1.0)
    hot = 100.0 * (values["hot"] / values["reference"] - 1.0)
    return cold, hot, (cold if abs(cold) >= abs(hot) else hot)


def figure_lines(code, checked, frequencies):
    cold, hot, worst = drift(frequencies)
    lines = [f"code = {code}"]
    lines += [f"f_{checked[name].label}_mhz = {frequencies[name] / 1e6:.6f}"
              for name in ("reference", "cold", "hot")]
    lines += [f"drift_cold_pct = {cold:.4f}", f"drift_hot_pct = {hot:.4f}",
              f"drift_pct = {worst:.4f}"]
    return lines


def measure(setup, checked, processes):
    frequencies = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=processes) as pool:
        futures = {
            pool.submit(trim_search.simulate, point, f"drift_{point.label}", setup, STOPS,
                        record_frequency): name
            for name, point in checked.items()
        }
        try:
            for future in concurrent.futures.as_completed(futures):
                name = futures[future]
                frequencies[name] = future.result()
                point = checked[name]
                progress(f"{point.temp:g} C {point.vdd:g} V -> {frequencies[name] / 1e6:.5f} MHz")
        except trim_search.TrimError:
            for future in futures:
                future.cancel()
            raise
    return frequencies


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description="Run one mismatch sample at a fixed code at 27 C and 1.2 V, -40 C and "
        "1.08 V, and 125 C and 1.08 V, and print the frequency drift from the first point "
        "as 'name = value' lines."
    )
    trim_search.add_signoff_arguments(parser)
    parser.add_argument("--code", type=corner_codes, required=True, metavar="CORNER=CODE,...",
                        help="trim code at each corner, such as typical=46,slow=23,fast=75")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="corner whose code is run (default $SIGNOFF_CORNER)")
    parser.add_argument("--processes", type=int, default=PROCESSES,
                        help=f"ngspice runs at once (default {PROCESSES})")
    arguments = parser.parse_args(argv)
    if arguments.processes < 1:
        parser.error("--processes must be 1 or more")
    return arguments


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        # Refuse a header without mismatch, since the sample would then be nominal
        mc_trim.require_mismatch(arguments.header)

        if not arguments.corner:
            raise DriftError("no --corner and no SIGNOFF_CORNER")
        if arguments.corner not in arguments.code:
            raise DriftError(f"no code for corner {arguments.corner} in --code")
        code = arguments.code[arguments.corner]
        setup = trim_search.prepare(arguments)
        checked = points(code)
        progress(f"code {code} at {arguments.corner}, seed "
                 f"{os.environ.get('SIGNOFF_SEED') or 'unset'}, {arguments.processes} processes")

        # Run the three points on one sample header, so they share one draw
        frequencies = measure(setup, checked, arguments.processes)
        lines = figure_lines(code, checked, frequencies)
    except (trim_search.TrimError, OSError) as error:
        progress(f"error: {error}")
        return 1

    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
