#!/usr/bin/env python3
"""Trim search on a mismatch sample."""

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
CORNERS = ("typical", "slow", "fast")


def progress(message):
    print(f"mc_trim: {message}", file=sys.stderr, flush=True)


def require_mismatch(header):
    """Raise TrimError unless the model header holds the sg13_lv mismatch section."""
    try:
        text = Path(header).read_text(encoding="utf-8") if header else ""
    except OSError as error:
        raise trim_search.TrimError(f"cannot read the header: {error.strerror}") from None
    if not MOS_MISMATCH.search(text):
        raise trim_search.TrimError(
            f"no mismatch section for sg13_lv in {header or 'SIGNOFF_HEADER'}; "
            "run this bench through a row with samples"
        )


def sample_order(log):
    corner, _, sample = log.parent.name.partition("_sample_")
    rank = CORNERS.index(corner) if corner in CORNERS else len(CORNERS)
    return rank, corner, int(sample) if sample.isdigit() else 0, sample


def sample_table(out):
    """Corner, code, error and drift of each sample under out, as a reStructuredText table."""
    lines = []
    for log in sorted(Path(out).glob("spec/trim_mc/*/command.log"), key=sample_order):
        figures = {}
        for line in log.read_text(encoding="utf-8", errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match[1]] = match[2]
        corner, _, sample = log.parent.name.partition("_sample_")
        if not sample:
            raise trim_search.TrimError(f"{log.parent} is not a sample folder")
        lines.append([corner, sample, *(figures.get(name, "failed") for name in TABLE_FIGURES)])
    if not lines:
        raise trim_search.TrimError(f"no sample logs under {out}/spec/trim_mc")

    # Align the columns
    header = ["Corner", "Sample", *TABLE_FIGURES]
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
        require_mismatch(header)
    except trim_search.TrimError as error:
        progress(f"error: {error}")
        return 1
    progress(f"sample with seed {seed or 'unset'}, header {header}")

    # Run the trim search on two processes, the machine share of one job
    trim_search.PROCESSES = PROCESSES
    return trim_search.main([])


if __name__ == "__main__":
    sys.exit(main())
