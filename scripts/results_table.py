#!/usr/bin/env python3
"""Results table for the README."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("typical", "slow", "fast")

# Where a row's figure comes from, where values.csv's netlist column does not say it
SOURCES = {
    "model_agreement": "model against the whole circuit, core extracted",
    "model_agreement_aim": "model against the whole circuit, core extracted",
    "model_params_current": "committed model parameters against this run's fit",
    "logic_bench": "trim logic around the model, Icarus",
    "logic_reset": "trim logic, Icarus",
    "flow_violations": "trim logic, stock OpenROAD flow",
    "flow_slack_slow": "trim logic, stock OpenROAD flow",
    "flow_slack_fast": "trim logic, stock OpenROAD flow",
    "jitter": "estimate from .noise, core extracted",
    "vref_step": "bias, ladder and comparators on their schematics",
    "vref_in_range": "bias, ladder and comparators on their schematics",
    "vref_in_range_hot": "bias, ladder and comparators on their schematics",
    "bias_loop_gain": "bias, ladder and comparators on their schematics",
    "zeroed_threshold": "comparator on its schematic, with the bias and ladder",
    "zeroed_threshold_drift": "comparator on its schematic, with the bias and ladder",
}


def limits_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def read_rows(config_path):
    """Rows of a configuration and its included limits, in file order."""
    config = tomllib.loads(Path(config_path).read_text())
    rows = tomllib.loads(Path(config["include"]).read_text()).get("spec", []) + config.get("spec", [])
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    return rows, drawn


def read_pending(path):
    return {line.split()[0] for line in Path(path).read_text().splitlines()
            if line.strip() and not line.startswith("#")}


def read_figures(values_path):
    """Records of spec/values.csv, grouped by row."""
    figures = {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            figures.setdefault(record["row"], []).append(record)
    if not figures:
        raise ValueError(f"{values_path} holds no figures")
    return figures


def corner_cells(found):
    cells = []
    for corner in CORNERS:
        at = [float(item["value"]) for item in found if item["where"].startswith(corner)]
        if not at:
            cells.append("")
        elif len(at) == 1:
            cells.append(f"{at[0]:.4g}")
        else:
            cells.append(f"{min(at):.4g} to {max(at):.4g} ({len(at)})")
    return cells


def status_text(row, found, pending, drawn, sources=None):
    """Met or missed, and the netlist or view that the figure comes from."""
    name = row["name"]
    values = [float(item["value"]) for item in found]
    if not values:
        return "pending, not built" if f"pocket_tick:spec:{name}" in pending else "not measured"
    low, high = min(values), max(values)
    met = ("min" not in row or low >= row["min"]) and ("max" not in row or high <= row["max"])
    status = "met" if met else ("missed, stretch" if row.get("stretch") else "missed, pending")
    if sources and name in sources:
        return status + ", " + sources[name]
    netlist = found[0]["netlist"]
    if drawn and netlist == "schematic":
        netlist = " and ".join(drawn) + " extracted"
    return status + ", " + netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--config", default="signoff/pocket_tick.toml")
    parser.add_argument("--pending", default="signoff/pending")
    arguments = parser.parse_args(argv)

    # Read rows, pending items and figures
    rows, drawn = read_rows(arguments.config)
    pending = read_pending(arguments.pending)
    figures = read_figures(arguments.values)
    print("generator: read figures for", len(figures), "rows", file=sys.stderr)

    # Print one line per row
    print("| Row | Limit | Unit | typical | slow | fast | Status |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        found = figures.get(row["name"], [])
        cells = corner_cells(found)
        status = status_text(row, found, pending, drawn, SOURCES)
        print(f"| {row['name']} | {limits_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {status} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
