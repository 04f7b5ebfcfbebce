#!/usr/bin/env python3
"""Results table for the README."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("typical", "slow", "fast")


def limits_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--config", default="signoff/pocket_tick.toml")
    parser.add_argument("--pending", default="signoff/pending")
    arguments = parser.parse_args(argv)

    # Read rows from the configuration and its included limits
    config_path = Path(arguments.config)
    config = tomllib.loads(config_path.read_text())
    rows = tomllib.loads(Path(config["include"]).read_text()).get("spec", []) + config.get("spec", [])
    pending = {line.split()[0] for line in Path(arguments.pending).read_text().splitlines()
               if line.strip() and not line.startswith("#")}
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]

    # Collect figures per row and place
    figures = {}
    for record in csv.DictReader(open(arguments.values)):
        figures.setdefault(record["row"], []).append(record)
    print("generator: read figures for", len(figures), "rows", file=sys.stderr)

    # Print one line per row
    print("| Row | Limit | Unit | typical | slow | fast | Status |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        name = row["name"]
        found = figures.get(name, [])
        cells = []
        for corner in CORNERS:
            at = [float(item["value"]) for item in found if item["where"].startswith(corner)]
            if not at:
                cells.append("")
            elif len(at) == 1:
                cells.append(f"{at[0]:.4g}")
            else:
                cells.append(f"{min(at):.4g} to {max(at):.4g} ({len(at)})")
        values = [float(item["value"]) for item in found]
        if not values:
            status = "pending, not built" if f"pocket_tick:spec:{name}" in pending else "not measured"
        else:
            low, high = min(values), max(values)
            met = ("min" not in row or low >= row["min"]) and ("max" not in row or high <= row["max"])
            status = "met" if met else ("missed, stretch" if row.get("stretch") else "missed, pending")
            netlist = found[0]["netlist"]
            if drawn and netlist == "schematic":
                netlist = " and ".join(drawn) + " extracted"
            status += ", " + netlist
        print(f"| {name} | {limits_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {status} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
