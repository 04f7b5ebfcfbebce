#!/usr/bin/env python3
"""Block benches at the crossings."""

import argparse
import concurrent.futures
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/pocket_tick.toml"
OUT = "build/crossings"
BENCHES = ("bias", "ladder", "pd", "run", "wake", "range")

# The trim search runs at 27 C and 1.2 V and checks its own nine points, so one crossing
# stands for each pairing of MOS and passives that the corners leave out. Fast MOS with
# slow passives trims near code 30, where a zeroing window once outlasted the half-period.
TRIMMED = {"ff_wcs_cold": ("trim",)}
MAX_JOBS = 2

FIGURE_LINE = re.compile(r"^(\w+) (\w+): (\w+=.*)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*) at (\w+)$")
UNMEASURED_LINE = re.compile(r"^row (\w+), (not measured): (.*?: at (\w+), .*)$")
LIMIT = re.compile(r"\((at (?:least|most) [^)]*)\)\s*$")


class CrossingsError(Exception):
    """A configuration or run that the table cannot use."""


def progress(message):
    print(f"crossings: {message}", file=sys.stderr, flush=True)


# Configuration


def read_config(path):
    """Crossing corners of path, and each row's own corners from the files it includes."""
    config = tomllib.loads(path.read_text())
    crossings = [corner["name"] for corner in config.get("corner", [])]
    if not crossings:
        raise CrossingsError(f"{path} has no [[corner]] of its own")

    # Follow the includes for the rows
    rows = {}
    pending = [config]
    while pending:
        part = pending.pop()
        for row in part.get("spec", []):
            rows[row["name"]] = row.get("corners")
        if "include" in part:
            pending.append(tomllib.loads((ROOT / part["include"]).read_text()))
    return crossings, rows


# Runs


def corner_benches(corner):
    return BENCHES + TRIMMED.get(corner, ())


def run_corner(config, corner, benches, out):
    """Run the benches at one corner and return its results."""
    log = out / f"{corner}.log"
    command = [
        "signoff", "sim", config, *benches,
        "--corner", corner, "--out", str(out / corner), "-j", "1",
    ]
    started = time.monotonic()
    with open(log, "w", encoding="utf-8") as handle:
        subprocess.run(
            command, cwd=ROOT, stdin=subprocess.DEVNULL,
            stdout=handle, stderr=subprocess.STDOUT, check=False,
        )
    result = read_log(log, corner, benches)
    result["seconds"] = time.monotonic() - started
    return result


def read_log(log, corner, benches):
    """Printed figures and row verdicts of one corner's signoff sim output."""
    try:
        text = log.read_text(encoding="utf-8", errors="replace")
    except OSError:
        text = ""

    # Collect printed figures and verdicts
    figures, verdicts, limits = {}, {}, {}
    for line in text.splitlines():
        figure = FIGURE_LINE.match(line)
        row = ROW_LINE.match(line) or UNMEASURED_LINE.match(line)
        if figure and figure.group(2) == corner:
            for pair in figure.group(3).split(", "):
                name, _, value = pair.partition("=")
                figures[f"{figure.group(1)}.{name}"] = value
        elif row and row.group(4) == corner:
            verdicts[row.group(1)] = (row.group(2), row.group(3))
            limit = LIMIT.search(row.group(3))
            if limit:
                limits[row.group(1)] = limit.group(1)

    # Name benches that printed nothing, since a run that cannot finish fails
    missing = [bench for bench in benches if not any(key.startswith(bench + ".") for key in figures)]
    return {"figures": figures, "verdicts": verdicts, "limits": limits,
            "missing": missing, "seconds": 0.0, "log": log}


# Table


def verdict_cell(verdict):
    status, detail = verdict
    value = LIMIT.sub("", detail).strip()

    # Shorten the number to four digits
    number, _, unit = value.partition(" ")
    try:
        value = f"{float(number):.4g} {unit}".strip()
    except ValueError:
        pass
    if status.startswith("met"):
        return value
    if status.startswith("missed"):
        return f"**{value}, missed**"
    return f"**{status}**"


def tables(crossings, results, rows):
    """Row verdicts and every printed figure, each as a header and its lines."""
    limits = {}
    for corner in crossings:
        limits.update(results[corner]["limits"])

    # Rows, marked where the specification names fewer corners
    verdict_lines = []
    for name in rows:
        if not any(name in results[corner]["verdicts"] for corner in crossings):
            continue
        label = name if rows[name] is None else f"{name} ({', '.join(rows[name])} only)"
        cells = [verdict_cell(results[c]["verdicts"][name]) if name in results[c]["verdicts"] else ""
                 for c in crossings]
        verdict_lines.append([label, limits.get(name, ""), *cells])

    # Every printed figure
    names = []
    for corner in crossings:
        names += [name for name in results[corner]["figures"] if name not in names]
    figure_lines = [[name, *(results[c]["figures"].get(name, "") for c in crossings)]
                    for name in names]
    return [(["Row", "Limit", *crossings], verdict_lines),
            (["Figure", *crossings], figure_lines)]


def markdown(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text) + "\n"


def restructured(header, lines):
    widths = [max(len(line[column]) for line in [header, *lines]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def joined(line):
        return "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()

    return "\n".join([rule, joined(header), rule, *map(joined, lines), rule]) + "\n"


def findings(crossings, results, rows):
    """Benches that printed nothing, and every row that was not met."""
    found = []
    for corner in crossings:
        for bench in results[corner]["missing"]:
            found.append(f"{corner}: bench {bench} printed no figure (see {results[corner]['log']})")
        for name, (status, detail) in results[corner]["verdicts"].items():
            if not status.startswith("met"):
                named = "" if rows.get(name) is None else f" (the row names {', '.join(rows[name])})"
                found.append(f"{corner}: row {name} {status}{named}: {detail}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossings.")
    parser.add_argument("--config", default=CONFIG, help=f"configuration (default {CONFIG})")
    parser.add_argument("--out", default=OUT, help=f"output folder (default {OUT})")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1),
                        help=f"corners run side by side (default {MAX_JOBS})")
    parser.add_argument("--corner", action="append", help="only this crossing, can be repeated")
    parser.add_argument("--collect", action="store_true",
                        help="make the tables from the logs of an earlier run, without running")
    arguments = parser.parse_args(argv)

    # Read the crossings
    try:
        crossings, rows = read_config(ROOT / arguments.config)
    except (OSError, tomllib.TOMLDecodeError, CrossingsError) as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 2
    if arguments.corner:
        unknown = sorted(set(arguments.corner) - set(crossings))
        if unknown:
            print(f"crossings: error: no crossing {', '.join(unknown)} in {arguments.config}",
                  file=sys.stderr)
            return 2
        crossings = [corner for corner in crossings if corner in arguments.corner]
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)

    # Run the corners, at most two at once
    results = {}
    if arguments.collect:
        progress(f"collecting {len(crossings)} crossings from {out}")
        results = {corner: read_log(out / f"{corner}.log", corner, corner_benches(corner))
                   for corner in crossings}
    else:
        progress(f"{len(crossings)} crossings, benches {' '.join(BENCHES)}, {arguments.jobs} at once; "
                 + "; ".join(f"{corner} adds {' '.join(extra)}" for corner, extra in TRIMMED.items()))
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {pool.submit(run_corner, arguments.config, corner, corner_benches(corner), out): corner
                       for corner in crossings}
            for future in concurrent.futures.as_completed(futures):
                corner = futures[future]
                results[corner] = future.result()
                progress(f"{corner} done in {results[corner]['seconds']:.0f} s, "
                         f"{len(results[corner]['figures'])} figures")

    # Write both tables as Markdown and reStructuredText, and print the first
    parts = tables(crossings, results, rows)
    text = "\n".join(markdown(*part) for part in parts)
    (out / "table.md").write_text(text)
    (out / "table.rst").write_text("\n".join(restructured(*part) for part in parts))
    print(text, end="")
    progress(f"tables written to {out / 'table.md'} and {out / 'table.rst'}")

    # Report what failed
    found = findings(crossings, results, rows)
    for line in found:
        progress(line)
    if any(results[corner]["missing"] for corner in crossings):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
