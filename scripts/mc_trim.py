#!/usr/bin/env python3
"""Trim search on a mismatch sample."""

import contextlib
import io
import os
import re
import sys
from pathlib import Path

import trim_search

MOS_MISMATCH = re.compile(r"^\.lib\s+\S*cornerMOSlv\.lib\s+mos_\w+_mismatch\s*$",
                          re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = (\S+)$")
PROCESSES = 2
TABLE_FIGURES = ("code", "f_search_mhz", "error_pct", "drift_pct")


def progress(message):
    print(f"mc_trim: {message}", file=sys.stderr, flush=True)


def drift_pct(figures):
    """Worst |f / f_search - 1| over the nine points, from their errors against 4.00 MHz."""
    search = float(figures["f_search_mhz"]) * 1e6 / trim_search.TARGET_HZ
    errors = [float(value) for name, value in figures.items()
              if name.startswith("error_") and name != "error_pct"]
    if len(errors) != 9:
        raise trim_search.TrimError(f"{len(errors)} temperature and supply points, not 9")
    return max(abs((1 + error / 100) / search - 1) for error in errors) * 100


def sample_table(out):
    """Code, error and drift of each sample folder under out, as a reStructuredText table."""
    lines = []
    logs = Path(out).glob("spec/trim_mc/*/command.log")
    for log in sorted(logs, key=lambda path: (len(path.parent.name), path.parent.name)):
        figures = {}
        for line in log.read_text(encoding="utf-8", errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match[1]] = match[2]
        sample = log.parent.name.rpartition("_")[2]
        lines.append([sample, *(figures.get(name, "failed") for name in TABLE_FIGURES)])
    if not lines:
        raise trim_search.TrimError(f"no sample logs under {out}/spec/trim_mc")

    # Align the columns
    header = ["Sample", *TABLE_FIGURES]
    widths = [max(len(line[column]) for line in [header, *lines]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    rows = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
            for line in [header, *lines]]
    return "\n".join([rule, rows[0], rule, *rows[1:], rule]) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    # Tabulate an earlier run
    if argv[:1] == ["--table"] and len(argv) == 2:
        try:
            text = sample_table(argv[1])
        except (OSError, trim_search.TrimError) as error:
            progress(f"error: {error}")
            return 1
        (Path(argv[1]) / "table.rst").write_text(text)
        print(text, end="")
        return 0 if "failed" not in text else 1
    if argv:
        progress("usage: mc_trim.py (under signoff) or mc_trim.py --table OUT")
        return 2

    header = os.environ.get("SIGNOFF_HEADER")
    seed = os.environ.get("SIGNOFF_SEED", "")

    # Refuse a header without mismatch, since the sample would then be typical
    try:
        text = Path(header).read_text(encoding="utf-8") if header else ""
    except OSError as error:
        progress(f"error: cannot read the header: {error.strerror}")
        return 1
    if not MOS_MISMATCH.search(text):
        progress(f"error: no mismatch section for sg13_lv in {header or 'SIGNOFF_HEADER'}; "
                 "run this bench through a row with samples")
        return 1
    progress(f"sample with seed {seed or 'unset'}, header {header}")

    # Run the trim search on two processes, the machine share of one job
    trim_search.PROCESSES = PROCESSES
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = trim_search.main([])
    print(printed.getvalue(), end="")
    if status != 0:
        return status

    # Add the drift from the trimmed frequency at 27 C and 1.2 V
    figures = {}
    for line in printed.getvalue().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = match[2]
    try:
        print(f"drift_pct = {drift_pct(figures):.3f}")
    except (KeyError, ValueError, trim_search.TrimError) as error:
        progress(f"error: no drift from the trim figures: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
