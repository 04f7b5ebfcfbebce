#!/usr/bin/env python3
"""Datasheet tables and plots from a sign-off run."""

import argparse
import csv
import re
import statistics
import sys
from pathlib import Path

import results_table

CORNERS = results_table.CORNERS
TARGET_MHZ = 4.00
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
TRIM_POINT = re.compile(r"^error_(m?\d+)c_(\d+)v_pct$")
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (1.08, 1.2, 1.32)

# Terms of the jitter bench, each in percent of the period
JITTER_TERMS = (
    ("comparator_pct", "Comparator"),
    ("vref_pct", "Vref"),
    ("charge_pct", "Charge legs"),
    ("bias_pct", "Bias, after cancelling"),
    ("reset_pct", "Reset (kT/C)"),
    ("rx_pct", "R_x"),
    ("store_pct", "Offset store"),
)


class DatasheetError(Exception):
    """A run output that is missing or cannot be read."""


def progress(message):
    print(f"datasheet: {message}", file=sys.stderr, flush=True)


# Reading run outputs


def printed_figures(path):
    """Figures printed as 'name = number' in a bench log."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing bench log {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    if not figures:
        raise DatasheetError(f"{path} prints no figures")
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{path} does not print {name}")
    return figures[name]


def bench_folder(spec, bench, corner):
    folder = spec / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"missing run folder {folder}")
    return folder


def trim_points(spec, corner):
    """Trimmed code and the nine (temperature, supply) frequencies in MHz."""
    log = bench_folder(spec, "trim", corner) / "command.log"
    figures = printed_figures(log)
    points = {}
    for name, value in figures.items():
        match = TRIM_POINT.match(name)
        if not match:
            continue
        temp = -int(match.group(1)[1:]) if match.group(1).startswith("m") else int(match.group(1))
        vdd = int(match.group(2)) / 100
        points[(temp, vdd)] = TARGET_MHZ * (1 + value / 100)
    expected = {(temp, vdd) for temp in TEMPERATURES for vdd in SUPPLIES}
    if set(points) != expected:
        raise DatasheetError(f"{log} has {len(points)} of the nine trim points")
    return int(figure(figures, "code", log)), figure(figures, "error_pct", log), points


def model_curve(spec, corner):
    """Model frequency at every code, from the model bench's own run folder."""
    path = bench_folder(spec, "model", corner) / "model_curve.csv"
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    with open(path, newline="") as handle:
        records = list(csv.DictReader(handle))
    codes = [int(record["code"]) for record in records]
    if codes != list(range(128)):
        raise DatasheetError(f"{path} does not hold codes 0 to 127 in order")
    return [float(record["f_model_mhz"]) for record in records]


def sample_figures(spec, bench, corner, log="post.log"):
    """Printed figures of every mismatch sample of a bench at a corner."""
    folders = sorted((spec / bench).glob(f"{corner}_sample_*"))
    if not folders:
        raise DatasheetError(f"no {bench} samples at {corner} in {spec}")
    return [printed_figures(folder / log) for folder in folders]


def clock_record(path):
    """Time and CLK columns of a wrdata record."""
    if not Path(path).is_file():
        raise DatasheetError(f"missing waveform {path}")
    times, values = [], []
    for line in Path(path).read_text().splitlines()[1:]:
        parts = line.split()
        if len(parts) < 2:
            raise DatasheetError(f"{path} has a short row: {line!r}")
        times.append(float(parts[0]))
        values.append(float(parts[1]))
    if len(times) < 100:
        raise DatasheetError(f"{path} holds {len(times)} points")
    return times, values


def core_area(gds):
    import gdstk

    if not Path(gds).is_file():
        raise DatasheetError(f"missing layout {gds}; run make layout")
    library = gdstk.read_gds(str(gds))
    tops = [cell for cell in library.top_level() if cell.name == "core"]
    if not tops:
        raise DatasheetError(f"{gds} has no top cell core")
    (x0, y0), (x1, y1) = tops[0].bounding_box()
    return x1 - x0, y1 - y0


# Writing tables


def rst_table(header, rows, widths=None, caption=""):
    lines = [f".. list-table:: {caption}".rstrip(), "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for record in [header] + rows:
        lines.append("   * - " + (str(record[0]) or " "))
        lines += ["     - " + (str(cell) if str(cell) else " ") for cell in record[1:]]
    return lines


def write_rst(path, label, lines, caption=""):
    text = [f".. Generated by scripts/datasheet.py (make datasheet) from {label}; edit the generator, not this file.", ""]
    if caption and lines and lines[0] == ".. list-table::":
        lines = [f".. list-table:: {caption} ({label})"] + lines[1:]
    Path(path).write_text("\n".join(text + lines) + "\n")
    progress(f"wrote {path}")


def rows_table(config, pending_path, values):
    rows, drawn = results_table.read_rows(config)
    pending = results_table.read_pending(pending_path)
    figures = results_table.read_figures(values)
    table = []
    for row in rows:
        found = figures.get(row["name"], [])
        cells = results_table.corner_cells(found)
        status = results_table.status_text(row, found, pending, drawn, results_table.SOURCES)
        limit = results_table.limits_text(row).replace(">=", "at least").replace("<=", "at most")
        table.append([row["name"], limit, row.get("unit", "")] + cells + [status])
    return rst_table(["Row", "Limit", "Unit", "typical", "slow", "fast", "Status and source"], table)


def trim_table(trims):
    header = ["Corner", "Code"] + [f"{temp} C, {vdd:g} V" for temp in TEMPERATURES for vdd in SUPPLIES] + ["Worst error"]
    table = []
    for corner in CORNERS:
        code, error, points = trims[corner]
        cells = [f"{points[(temp, vdd)]:.3f}" for temp in TEMPERATURES for vdd in SUPPLIES]
        table.append([corner, code] + cells + [f"{error:.2f} %"])
    return rst_table(header, table)


def drift_table(spec):
    table = []
    samples = sample_figures(spec, "drift", "slow", "command.log")
    for index, item in enumerate(samples, 1):
        table.append([index, f"{item['f_27c_120v_mhz']:.4f}", f"{item['drift_cold_pct']:+.3f} %",
                      f"{item['drift_hot_pct']:+.3f} %", f"{item['drift_pct']:+.3f} %"])
    drifts = [item["drift_pct"] for item in samples]
    table.append(["sigma", "", "", "", f"{statistics.stdev(drifts):.3f} %"])
    return rst_table(["Sample", "27 C, 1.2 V (MHz)", "-40 C, 1.08 V", "125 C, 1.08 V", "Larger change"], table)


def spread_table(spec):
    table = []
    for corner in CORNERS:
        run = printed_figures(bench_folder(spec, "run", corner) / "post.log")
        ranges = printed_figures(bench_folder(spec, "range", corner) / "post.log")
        samples = [item["f_mhz"] for item in sample_figures(spec, "duty", corner)]
        table.append([
            corner,
            f"{ranges['f_high_mhz']:.3f}",
            f"{run['f_mid_mhz']:.3f}",
            f"{ranges['f_low_mhz']:.3f}",
            f"{min(samples):.3f} to {max(samples):.3f}",
            f"{100 * statistics.stdev(samples) / statistics.mean(samples):.2f} %",
        ])
    return rst_table(["Corner", "Code 0 (MHz)", "Code 64 (MHz)", "Code 127 (MHz)",
                      "Code 23, 30 samples (MHz)", "Sample sigma"], table)


def point_text(point):
    """Words for a model bench point such as c000_corner, tm40_v108 or c047_t125_v120."""
    match = re.fullmatch(r"c(\d{3})_corner", point)
    if match:
        return f"code {int(match.group(1))}, corner's own point"
    match = re.fullmatch(r"c(\d{3})_t(m?)(\d+)_v(\d+)", point)
    if match:
        temp = -int(match.group(3)) if match.group(2) else int(match.group(3))
        return f"code {int(match.group(1))}, {temp} C, {int(match.group(4)) / 100:g} V"
    match = re.fullmatch(r"t(m?)(\d+)_v(\d+)", point)
    if not match:
        raise DatasheetError(f"model point {point} cannot be read")
    temp = -int(match.group(2)) if match.group(1) else int(match.group(2))
    return f"trimmed code, {temp} C, {int(match.group(3)) / 100:g} V"


def model_table(spec):
    table = []
    for corner in CORNERS:
        log = bench_folder(spec, "model", corner) / "command.log"
        figures = printed_figures(log)
        points = sorted(name[len("error_"):-len("_pct")] for name in figures
                        if name.startswith("error_") and name.endswith("_pct") and name != "error_pct")
        if len(points) < 12:
            raise DatasheetError(f"{log} prints {len(points)} compared points, fewer than the twelve at the corner and the trimmed code")
        worst = max(points, key=lambda point: abs(figures[f"error_{point}_pct"]))
        table.append([corner, f"{figure(figures, 'error_pct', log):.3f} %", point_text(worst),
                      f"{figure(figures, 'code', log):.0f}",
                      f"{figure(figures, 't_wake_model_ns', log):.0f} / {figure(figures, 't_wake_transistor_ns', log):.0f} ns"])
    return rst_table(["Corner", "Worst model error", "At point", "Model's trimmed code",
                      "First edge, model / transistors"], table)


def jitter_table(spec):
    table = []
    for corner in CORNERS:
        log = bench_folder(spec, "jitter", f"{corner}_temp_125") / "run.log"
        figures = printed_figures(log)
        table.append([corner] + [f"{figure(figures, name, log):.4f}" for name, _ in JITTER_TERMS]
                     + [f"{figure(figures, 'period_jitter_pct', log):.3f}"])
    header = ["Corner, 125 C"] + [title for _, title in JITTER_TERMS] + ["Total"]
    return rst_table(header, table)


def supply_table(spec, area):
    run = printed_figures(bench_folder(spec, "run", "typical") / "post.log")
    pd = printed_figures(bench_folder(spec, "pd", "fast") / "run.log")
    table = []
    for corner in CORNERS:
        wake = printed_figures(bench_folder(spec, "wake", corner) / "post.log")
        table.append([f"wake-up, {corner}", f"{wake['first_edge_ns']:.0f} ns to the first CLK edge"])
    table.append(["running current, typical, 1.2 V, 27 C, code 64", f"{run['idd_ua']:.1f} uA"])
    table.append(["power-down current, fast, 125 C, 1.32 V", f"{pd['idd_na']:.0f} nA"])
    table.append(["core area, drawn", f"{area[0]:.1f} um x {area[1]:.1f} um"])
    return rst_table(["Quantity", "Figure"], table)


# Plots


def plot_frequency_code(spec, curves, out):
    import matplotlib.pyplot as plt

    figure_, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        line, = axes.plot(range(128), curves[corner], label=f"{corner}, model")
        log = bench_folder(spec, "model", corner) / "command.log"
        figures = printed_figures(log)
        points = [figure(figures, f"f_transistor_c{code:03d}_corner_mhz", log) for code in (0, 64, 127)]
        axes.plot([0, 64, 127], points, "o", color=line.get_color(), label=f"{corner}, transistors")
    axes.axhline(TARGET_MHZ, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Frequency against code, each corner's own supply and temperature", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure_.tight_layout()
    figure_.savefig(out)
    plt.close(figure_)
    progress(f"wrote {out}")


def plot_trimmed_temperature(trims, out):
    import matplotlib.pyplot as plt

    figure_, panels = plt.subplots(1, 3, figsize=(7.5, 3.0), dpi=100, sharey=True)
    for axes, corner in zip(panels, CORNERS):
        code, _, points = trims[corner]
        for vdd in SUPPLIES:
            axes.plot(TEMPERATURES, [points[(temp, vdd)] for temp in TEMPERATURES], "o-", label=f"{vdd:g} V")
        axes.axhline(TARGET_MHZ, color="grey", linewidth=0.8, linestyle="--")
        axes.set_title(f"{corner}, code {code}", fontsize=9)
        axes.set_xlabel("temperature (C)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("trimmed frequency (MHz)")
    panels[0].legend(fontsize=7)
    figure_.tight_layout()
    figure_.savefig(out)
    plt.close(figure_)
    progress(f"wrote {out}")


def plot_wake(spec, out):
    import matplotlib.pyplot as plt

    figure_, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for offset, corner in enumerate(CORNERS):
        times, values = clock_record(bench_folder(spec, "wake", corner) / "wake_clk.txt")
        shown = [(time * 1e9, value + 1.6 * offset) for time, value in zip(times, values) if time <= 1.5e-6]
        axes.plot([point[0] for point in shown], [point[1] for point in shown], linewidth=0.9, label=corner)
    axes.axvline(10, color="grey", linewidth=0.8, linestyle="--")
    axes.text(14, 4.6, "EN rises", fontsize=7)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("CLK (V), offset per corner")
    axes.set_title("Wake-up from EN rising, code 64", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    figure_.tight_layout()
    figure_.savefig(out)
    plt.close(figure_)
    progress(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/pocket_tick", help="output folder of signoff run")
    parser.add_argument("--label", help="how the datasheet names the run (default: the folder)")
    parser.add_argument("--config", default="signoff/pocket_tick.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--layout", default="build/layout/core.gds")
    parser.add_argument("--out", default="doc/datasheet")
    arguments = parser.parse_args(argv)

    run = Path(arguments.run)
    spec = run / "spec"
    label = arguments.label or f"the signoff run in {run}"
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    progress(f"reading {label}")

    try:
        # Read every input first, so that a missing one writes nothing
        values = spec / "values.csv"
        if not values.is_file():
            raise DatasheetError(f"missing {values}")
        trims = {corner: trim_points(spec, corner) for corner in CORNERS}
        curves = {corner: model_curve(spec, corner) for corner in CORNERS}
        area = core_area(arguments.layout)
        tables = {
            "rows.rst": (rows_table(arguments.config, arguments.pending, values),
                         "Every row of the sign-off, each with its source"),
            "trim.rst": (trim_table(trims),
                         "Trimmed frequency in MHz at the nine points, whole circuit with the core extracted"),
            "drift.rst": (drift_table(spec),
                          "Frequency change from 27 C, 1.2 V over mismatch samples at slow and its trimmed code, "
                          "whole circuit with the core extracted"),
            "spread.rst": (spread_table(spec), "Untrimmed frequency, whole circuit with the core extracted"),
            "model.rst": (model_table(spec), "Model against the whole circuit with the core extracted"),
            "jitter.rst": (jitter_table(spec),
                           "Period jitter terms in % of the period, estimate from .noise with the core extracted"),
            "supply.rst": (supply_table(spec, area), "Currents, wake-up and area, core extracted"),
        }
        figures = {
            "frequency_code": "Frequency against code: the model's curve and the whole circuit with the core "
                              "extracted at codes 0, 64 and 127",
            "trimmed_temperature": "Trimmed frequency against temperature at each corner, whole circuit with the "
                                   "core extracted",
            "wake": "CLK after EN rises at code 64, whole circuit with the core extracted",
        }

        # Write tables and plots, each with its caption
        for name, (lines, caption) in tables.items():
            write_rst(out / name, label, lines, caption)
        plot_frequency_code(spec, curves, out / "frequency_code.png")
        plot_trimmed_temperature(trims, out / "trimmed_temperature.png")
        plot_wake(spec, out / "wake.png")
        for name, caption in figures.items():
            write_rst(out / f"{name}_figure.rst", label,
                      [f".. figure:: {name}.png", "", f"   {caption} ({label})."])
    except (DatasheetError, KeyError, ValueError) as problem:
        print(f"datasheet: cannot make the datasheet: {problem}", file=sys.stderr)
        return 1
    (out / "run.txt").write_text(f"Generated by scripts/datasheet.py (make datasheet).\nRead: {label}\n")
    print(f"datasheet: made from {label}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
