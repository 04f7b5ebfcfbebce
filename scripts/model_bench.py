#!/usr/bin/env python3
"""Real-number model fit and its check against the whole circuit."""

import argparse
import concurrent.futures
import csv
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import trim_search as trim
import waveform

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "pocket_tick_model.sv"
POINTS_BENCH = ROOT / "model" / "model_points_tb.sv"
PARAMETER_FILE = "params.txt"
COMMITTED = ROOT / "model" / "params"
CORNERS = ("typical", "slow", "fast")

CODES = 2**trim.BITS
COMPARED_CODES = (0, 64, 127)

# Codes compared at both temperature ends at 1.2 V, beside the trimmed code and
# its two neighbours
END_POINTS = ((trim.CHECK_TEMPS[0], trim.SEARCH_VDD), (trim.CHECK_TEMPS[-1], trim.SEARCH_VDD))
END_CODES = tuple(range(0, CODES, 16)) + (CODES - 1,)

# Fit codes near the two-point Chebyshev nodes of the code range, so that the
# line's error at both ends and in the middle stays alike; the second pair is
# taken when the model trims to a code of the first
FIT_CODES = ((16, 110), (17, 109))

# Fit points: the three temperatures at 1.2 V, then both supply ends at 27 C,
# in the order of the parameter file
CENTRE = (trim.SEARCH_TEMP, trim.SEARCH_VDD)
SUPPLY_ENDS = (trim.CHECK_SUPPLIES[0], trim.CHECK_SUPPLIES[-1])
FIT_POINTS = [(temp, trim.SEARCH_VDD) for temp in trim.CHECK_TEMPS] + [
    (trim.SEARCH_TEMP, vdd) for vdd in SUPPLY_ENDS
]

# Every run is timed over the same two periods from the trim bench's first
# period on, because the second period after wake-up is still up to 0.09% long
# at the fast corner and 125 C
FIRST_PERIOD = trim.FIRST_PERIOD
PERIODS = 2
CENTRE_MARGIN = 1.15

# The first periods after wake-up are longer than the settled ones, so the sixth
# rising edge came up to 1.098 times as late as the fitted wake-up and half-periods
# give (the nine trimmed-code runs of the clean-clone CI run at commit 0af5213)
STOP_MARGIN = 1.12
STOP_TAIL = 20e-9
STOP_GROWTH = 1.6
LONGEST_STOP = 6e-6

# CI runs three at a time; MODEL_BENCH_PROCESSES or --processes lowers it on a shared machine
PROCESSES = int(os.environ.get("MODEL_BENCH_PROCESSES", "3"))
ICARUS_MINUTES = 5

STRING_TOP = "VREF"

# String runs: code 0 is held while the bias starts, then every code in turn,
# each read at the end of its hold and checked against its value half a hold
# earlier
STRING_START = 1.0e-6
STRING_HOLD = 100e-9
STRING_EDGE = 1e-9
STRING_SETTLED = 2e-4

# The transient's longest time step is its print step, so a coarse step keeps the
# run short; every code change still brings its own breakpoints
STRING_STEP = 10e-9

# R_s must rise with every code, by no more than twice the median step, and
# lie within half a median step of the best sum of seven binary segments
STEP_RATIO_MAX = 2.0
SEGMENT_RESIDUAL_MAX = 0.5

# Stepped runs: after a code change, the period in progress and STEP_SKIP
# further periods are left out, and the next PERIODS periods are timed
STEP_SKIP = 1
STEP_EDGE = 0.2e-9


class ModelError(Exception):
    """A run, fit or file that the model bench cannot use."""


@dataclass(frozen=True)
class Run:
    frequency: float
    first_edge: float = None

    @property
    def half_ns(self):
        return 0.5e9 / self.frequency


@dataclass
class Parameters:
    temps: tuple
    supplies: tuple
    a_pf: list
    b_ns: list
    ready_ns: list
    ramp_k: list
    rs_kohm: list

    def surface(self, values, temp, vdd):
        """Quadratic in temperature at 1.2 V plus the quadratic supply term at 27 C."""
        return (
            quadratic(self.temps, values[:3], temp)
            + quadratic(self.supplies, (values[3], values[1], values[4]), vdd)
            - values[1]
        )

    def rs(self, code, temp):
        return quadratic(self.temps, self.rs_kohm[code], temp)

    def half_ns(self, code, temp, vdd):
        return self.surface(self.a_pf, temp, vdd) * self.rs(code, temp) + self.surface(
            self.b_ns, temp, vdd
        )

    def wake_ns(self, code, temp, vdd):
        """First rising edge after EN: the ready delay, then ramp_k half-periods."""
        return self.surface(self.ready_ns, temp, vdd) + self.surface(
            self.ramp_k, temp, vdd
        ) * self.half_ns(code, temp, vdd)


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def label(code, temp, vdd, corner=False):
    if corner:
        return f"c{code:03d}_corner"
    sign = "m" if temp < 0 else ""
    return f"t{sign}{abs(temp):g}_v{round(vdd * 100):d}"


# Fit arithmetic


def quadratic(xs, ys, x):
    """Value at x of the parabola through three points."""
    (x0, x1, x2), (y0, y1, y2) = xs, ys
    return (
        y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
        + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
        + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1))
    )


def fit_line(rs_low, half_low, rs_high, half_high):
    """Slope and offset of half = a R_s + b through two codes."""
    if rs_low == rs_high:
        raise ModelError(f"both fit codes have R_s = {rs_low:g} kOhm")
    slope = (half_high - half_low) / (rs_high - rs_low)
    return slope, half_low - slope * rs_low


def fit_first_edge(run_low, run_high):
    """Ready delay in ns and ramp_k of first edge = ready + ramp_k x half-period through two runs."""
    if run_low.half_ns == run_high.half_ns:
        raise ModelError(f"both fit codes have a half-period of {run_low.half_ns:g} ns")
    ramp_k = (run_high.first_edge - run_low.first_edge) * 1e9 / (run_high.half_ns - run_low.half_ns)
    return run_low.first_edge * 1e9 - ramp_k * run_low.half_ns, ramp_k


def fit(runs, rs_kohm, codes, temps=trim.CHECK_TEMPS, supplies=trim.CHECK_SUPPLIES):
    """Parameters from runs[(code, temp, vdd)] at the fit points and R_s per code and temperature.

    rs_kohm[code] holds R_s at the three temperatures; the supply ends use the 27 C value.
    """
    low, high = codes
    a_pf, b_ns, ready_ns, ramp_k = [], [], [], []
    for temp, vdd in FIT_POINTS:
        column = temps.index(temp)
        runs_low, runs_high = runs[(low, temp, vdd)], runs[(high, temp, vdd)]
        slope, offset = fit_line(
            rs_kohm[low][column], runs_low.half_ns, rs_kohm[high][column], runs_high.half_ns
        )
        ready, ramp = fit_first_edge(runs_low, runs_high)
        a_pf.append(slope)
        b_ns.append(offset)
        ready_ns.append(ready)
        ramp_k.append(ramp)
    return Parameters(tuple(temps), tuple(supplies), a_pf, b_ns, ready_ns, ramp_k, rs_kohm)


# Parameter file

PARAMETER_KEYS = ("a_pf", "b_ns", "ready_ns", "ramp_k")


def write_parameters(path, parameters, header):
    lines = [f"# {line}" for line in header]
    lines.append("# a, b, the ready delay and ramp_k at -40, 27 and 125 C at 1.2 V, then 1.08 and 1.32 V at 27 C")
    lines.append("# R_s per code at -40, 27 and 125 C; a R_s + b is the half-period in ns")
    lines.append("# the first rising edge comes the ready delay plus ramp_k half-periods after EN")
    lines.append("temp_c " + " ".join(f"{value:g}" for value in parameters.temps))
    lines.append("vdd_v " + " ".join(f"{value:g}" for value in parameters.supplies))
    for name in PARAMETER_KEYS:
        lines.append(f"{name} " + " ".join(f"{value:.9g}" for value in getattr(parameters, name)))
    for code, values in enumerate(parameters.rs_kohm):
        lines.append(f"rs_kohm {code} " + " ".join(f"{value:.9g}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n", encoding="utf-8")


def read_parameters(path):
    """Parameters and the header comment lines of a parameter file."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    header, values, rs_kohm = [], {}, {}
    sizes = {"temp_c": 3, "vdd_v": 3, **{name: len(FIT_POINTS) for name in PARAMETER_KEYS}}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0].startswith("#"):
            header.append(line.lstrip("#").strip())
            continue
        key = fields[0]
        try:
            if key == "rs_kohm" and len(fields) == 5:
                code = int(fields[1])
                if code in rs_kohm or not 0 <= code < CODES:
                    raise ValueError
                rs_kohm[code] = tuple(float(field) for field in fields[2:])
            elif key in sizes and key not in values and len(fields) == sizes[key] + 1:
                values[key] = [float(field) for field in fields[1:]]
            else:
                raise ValueError
        except ValueError:
            raise ModelError(f"{path}: bad line {number}: {line.strip()!r}") from None
    missing = [key for key in sizes if key not in values]
    if missing or len(rs_kohm) != CODES:
        raise ModelError(
            f"{path}: incomplete, missing {', '.join(missing) or 'none of the keys'} "
            f"and {CODES - len(rs_kohm)} codes"
        )
    parameters = Parameters(
        tuple(values["temp_c"]),
        tuple(values["vdd_v"]),
        values["a_pf"],
        values["b_ns"],
        values["ready_ns"],
        values["ramp_k"],
        [rs_kohm[code] for code in range(CODES)],
    )
    return parameters, header


# Committed parameter files


def committed_parameters(corner, folder=COMMITTED):
    """The committed parameter file of a corner, which the logic bench reads."""
    if corner not in CORNERS:
        raise ModelError(f"no committed parameter file for corner {corner!r}, only for {', '.join(CORNERS)}")
    parameters, _ = read_parameters(Path(folder) / f"{corner}.txt")
    return parameters


def params_drift_pct(fresh, committed):
    """Worst |f(fresh) / f(committed) - 1| in percent over every code at the five fit points."""
    return 100.0 * max(
        abs(committed.half_ns(code, temp, vdd) / fresh.half_ns(code, temp, vdd) - 1.0)
        for code in range(CODES) for temp, vdd in FIT_POINTS
    )


# String resistance from the ladder


def probe_ladder(netlist_text):
    """The ladder subcircuit as ladder_probe, with a 0 V source in series with the string top."""
    block = re.search(
        r"^\.subckt\s+ladder\b.*?^\.ends\b[^\n]*", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL
    )
    if not block:
        raise ModelError("no .subckt ladder ... .ends block in the netlist")
    lines = block[0].splitlines()
    lines[0] = re.sub(r"^\.subckt\s+ladder\b", ".subckt ladder_probe", lines[0], flags=re.IGNORECASE)

    # Find the one resistor that hangs from VREF
    tops = [
        index
        for index, line in enumerate(lines)
        if len(line.split()) > 3
        and line.split()[0].upper().startswith("X")
        and "rppd" in line.split()
        and STRING_TOP in line.split()[1:3]
    ]
    if len(tops) != 1:
        raise ModelError(f"the ladder has {len(tops)} rppd resistors on {STRING_TOP}, not one")
    fields = lines[tops[0]].split()
    fields[1:3] = ["STRING_TOP" if node == STRING_TOP else node for node in fields[1:3]]
    lines[tops[0]] = " ".join(fields)
    lines.insert(tops[0], f"VSTRING {STRING_TOP} STRING_TOP 0")
    return "\n".join(lines) + "\n"


def string_schedule():
    """End of each code's hold in seconds, and the run's stop time."""
    ends = [STRING_START + code * STRING_HOLD for code in range(CODES)]
    return ends, ends[-1] + STRING_EDGE


def trim_source(bit, changes, vdd, edge, node):
    """PWL source of one trim bit that applies each (code, time) of changes, the first from time 0."""
    level = (changes[0][0] >> bit) & 1
    corners = [f"0 {level * vdd:g}"]
    for code, time in changes[1:]:
        new = (code >> bit) & 1
        if new != level:
            corners += [f"{time * 1e9:.4f}n {level * vdd:g}", f"{(time + edge) * 1e9:.4f}n {new * vdd:g}"]
            level = new

    # Wrap long sources onto continuation lines
    rows = [" ".join(corners[index:index + 8]) for index in range(0, len(corners), 8)]
    lines = [f"VT{bit} {node} 0 pwl({rows[0]}"] + [f"+ {row}" for row in rows[1:]]
    lines[-1] += ")"
    return lines


def string_deck(temp, header, netlist, probe):
    ends, t_stop = string_schedule()
    changes = [(0, 0.0)] + [(code, ends[code - 1]) for code in range(1, CODES)]
    lines = [
        f"* pocket-tick string resistance over every code at {temp:g} C",
        "",
        f".include {header}",
        f".temp {temp:g}",
        f".include {netlist}",
        f".include {probe}",
        "",
        f".param vdd={trim.SEARCH_VDD:g}",
        "VDD vdd 0 {vdd}",
        f"VEN en 0 pwl(0 0 {trim.T_ENABLE * 1e9:g}n 0 {trim.T_ENABLE * 1e9 + 0.2:g}n {trim.SEARCH_VDD:g})",
    ]
    for bit in reversed(range(trim.BITS)):
        lines += trim_source(bit, changes, trim.SEARCH_VDD, STRING_EDGE, f"t{bit}")
    terminals = " ".join(f"t{bit}" for bit in reversed(range(trim.BITS)))
    lines += [
        "XBIAS vdd 0 en vbn vbc bias",
        f"XLADDER vdd 0 en vbn vbc {terminals} vref ich_a ich_b ladder_probe",
        "RCHA ich_a 0 20k",
        "RCHB ich_b 0 20k",
        "",
        ".control",
        "set num_threads=1",
        "set norefvalue",
        "set numdgt=10",
        "save v(vref) v.xladder.vstring#branch",
        f"tran {STRING_STEP * 1e9:g}n {t_stop * 1e9:.4f}n",
    ]

    # Read each code at the end of its hold and half a hold earlier
    for code, end in enumerate(ends):
        for name, time in (("end", end), ("mid", end - 0.5 * STRING_HOLD)):
            lines += [
                f"meas tran vref_{name}_{code:03d} find v(vref) at={time * 1e9:.4f}n",
                f"meas tran iref_{name}_{code:03d} find v.xladder.vstring#branch at={time * 1e9:.4f}n",
            ]
    lines += ["print @vdd[dc]", ".endc", ".end"]
    return "\n".join(lines) + "\n"


STRING_VALUE = re.compile(r"^(vref|iref)_(end|mid)_(\d{3})\s*=\s*(\S+)", re.MULTILINE)


def parse_string(text):
    """R_s in kOhm per code from the vref and iref measures, each code settled."""
    values = {}
    for quantity, moment, code, value in STRING_VALUE.findall(text):
        key = (quantity, moment, int(code))
        if key in values:
            raise ModelError(f"{quantity}_{moment}_{code} is measured twice in the log")
        try:
            values[key] = float(value)
        except ValueError:
            raise ModelError(f"unreadable string value in the log: {quantity}_{moment}_{code} = {value}") from None
    missing = [f"{quantity}_{moment}_{code:03d}" for code in range(CODES) for moment in ("end", "mid")
               for quantity in ("vref", "iref") if (quantity, moment, code) not in values]
    if missing:
        raise ModelError(f"{len(missing)} string measures missing from the log, first {missing[0]}")

    rs_kohm = []
    for code in range(CODES):
        resistance = {}
        for moment in ("end", "mid"):
            vref, iref = values[("vref", moment, code)], values[("iref", moment, code)]
            if vref <= 0 or iref <= 0:
                raise ModelError(f"bad string values at code {code}: Vref {vref:g} V, I_ref {iref:g} A")
            resistance[moment] = vref / iref / 1e3
        change = resistance["end"] / resistance["mid"] - 1.0
        if abs(change) > STRING_SETTLED:
            raise ModelError(
                f"code {code} is not settled: R_s moved {100 * change:+.4f}% in the last half of its "
                f"{STRING_HOLD * 1e9:g} ns hold, more than {100 * STRING_SETTLED:g}%")
        rs_kohm.append(resistance["end"])
    return rs_kohm


def rs_irregularities(rs_kohm, temps=trim.CHECK_TEMPS):
    """Codes where R_s does not rise by a regular step, one message each, at every temperature.

    rs_kohm[code] holds R_s at each temperature. A step must be positive and at
    most STEP_RATIO_MAX median steps, and every code must lie within
    SEGMENT_RESIDUAL_MAX median steps of the least-squares sum of an offset and
    seven binary segments, which leaves room for the segments' own mismatch.
    """
    table = np.array(rs_kohm, dtype=float)
    codes = np.arange(CODES)
    design = np.column_stack([np.ones(CODES)] + [(codes >> bit) & 1 for bit in range(trim.BITS)])
    problems = []
    for column, temp in enumerate(temps):
        values = table[:, column]
        steps = np.diff(values)
        median = float(np.median(steps))
        if not np.all(np.isfinite(values)) or median <= 0:
            problems.append(f"{temp:g} C: R_s does not rise with code (median step {median:g} kOhm)")
            continue
        for code, step in enumerate(steps, start=1):
            if step <= 0 or step > STEP_RATIO_MAX * median:
                problems.append(f"{temp:g} C: step to code {code} is {step / median:.2f} median steps "
                                f"({values[code - 1]:.4f} to {values[code]:.4f} kOhm)")
        segments, *_ = np.linalg.lstsq(design, values, rcond=None)
        residuals = (values - design @ segments) / median
        for code in np.flatnonzero(np.abs(residuals) > SEGMENT_RESIDUAL_MAX):
            problems.append(f"{temp:g} C: code {code} is {residuals[code]:+.2f} median steps off the "
                            f"binary segments ({values[code]:.4f} kOhm)")
    return problems


def string_resistance(temp, setup, probe):
    folder = setup.folder / f"string_{'m' if temp < 0 else ''}{abs(temp):g}c"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "string.sp"
    deck.write_text(string_deck(temp, setup.header, setup.netlist, probe))
    try:
        text = trim.run_ngspice(deck, folder, setup.environment)
        trim.check_log(text, trim.Point(0, temp, trim.SEARCH_VDD))
        rs_kohm = parse_string(text)
    except (trim.TrimError, ModelError) as error:
        raise ModelError(f"{folder.name}: {error}") from None
    progress(f"R_s at {temp:g} C: {rs_kohm[0]:.3f} to {rs_kohm[-1]:.3f} kOhm")
    return rs_kohm


# Whole-circuit runs


def read_run(path, vdd, t_stop):
    """Frequency over PERIODS periods from FIRST_PERIOD on, and the first rising edge after EN."""
    try:
        time, columns = waveform.load(path, "v(clk)")
        waveform.check_complete(time, t_stop)
        rises = waveform.full_swing_edges(time, columns["v(clk)"], vdd, "rise")
    except waveform.WaveformError as error:
        raise trim.TrimError(str(error)) from None
    rises = rises[rises > trim.T_ENABLE]
    needed = FIRST_PERIOD + PERIODS
    if rises.size < needed:
        raise trim.TooFewEdges(f"{rises.size} full-swing rising edges within {t_stop * 1e6:g} us, "
                               f"not {needed}")
    frequency = waveform.frequency_from(rises[:needed], FIRST_PERIOD)
    return Run(frequency, float(rises[0] - trim.T_ENABLE))


def stop_time(half_ns, wake_ns, margin=STOP_MARGIN):
    """Run length that holds FIRST_PERIOD + PERIODS rising edges with margin."""
    needed = wake_ns + 2 * (FIRST_PERIOD + PERIODS - 1) * half_ns
    return trim.T_ENABLE + margin * needed * 1e-9 + STOP_TAIL


def step_schedule(first, codes, estimate, scale=1.0):
    """(code, time) of every code change, the first code from time 0, and the stop time.

    estimate(code) gives the half-period and the first edge in ns. Each later
    code is held for the period in progress, STEP_SKIP periods and PERIODS
    timed periods, with margin.
    """
    margin = scale * STOP_MARGIN
    time = stop_time(*estimate(first), margin)
    changes = [(first, 0.0)]
    previous = estimate(first)[0]
    for code in codes:
        changes.append((code, time))
        half = estimate(code)[0]
        time += margin * 2 * (max(previous, half) + (STEP_SKIP + PERIODS) * half) * 1e-9 + STOP_TAIL
        previous = half
    return changes, time


def read_stepped(path, vdd, t_stop, changes):
    """Run of every code in changes: the first from EN as read_run, each later one after its change."""
    try:
        time, columns = waveform.load(path, "v(clk)")
        waveform.check_complete(time, t_stop)
        rises = waveform.full_swing_edges(time, columns["v(clk)"], vdd, "rise")
    except waveform.WaveformError as error:
        raise trim.TrimError(str(error)) from None
    ends = [start for _, start in changes[1:]] + [t_stop]

    # First code from EN
    first = rises[(rises > trim.T_ENABLE) & (rises < ends[0])]
    needed = FIRST_PERIOD + PERIODS
    if first.size < needed:
        raise trim.TooFewEdges(f"code {changes[0][0]}: {first.size} full-swing rising edges before "
                               f"{ends[0] * 1e6:.4g} us, not {needed}")
    runs = {changes[0][0]: Run(waveform.frequency_from(first[:needed], FIRST_PERIOD),
                               float(first[0] - trim.T_ENABLE))}

    # Later codes, past the period in progress and the skipped ones
    needed = STEP_SKIP + PERIODS + 1
    for (code, start), end in zip(changes[1:], ends[1:]):
        window = rises[(rises > start) & (rises < end)]
        if window.size < needed:
            raise trim.TooFewEdges(f"code {code}: {window.size} full-swing rising edges from "
                                   f"{start * 1e6:.4g} to {end * 1e6:.4g} us, not {needed}")
        timed = window[STEP_SKIP:needed]
        runs[code] = Run(PERIODS / float(timed[-1] - timed[0]))
    return runs


def stepped_deck(point, changes, setup, t_stop):
    """The trim bench's deck with PWL trim sources that apply each code of changes in turn."""
    deck = trim.deck_text(point, setup.header, setup.netlist, setup.top, t_stop)
    drivers = trim.DRIVERS.read_text(encoding="utf-8")
    for bit in range(trim.BITS):
        source = rf"^VT{bit} t{bit}_drive 0 \{{b{bit}\*vdd\}}[ \t]*$"
        lines = trim_source(bit, changes, point.vdd, STEP_EDGE, f"t{bit}_drive")
        drivers, count = re.subn(source, "\n".join(lines), drivers, flags=re.MULTILINE)
        if count != 1:
            raise ModelError(f"{trim.DRIVERS} has {count} sources VT{bit} of the form {{b{bit}*vdd}}, not one")
    include = f".include {trim.DRIVERS}\n"
    if deck.count(include) != 1:
        raise ModelError(f"the trim bench's deck does not include {trim.DRIVERS} once")
    codes = " ".join(str(code) for code, _ in changes)
    title = f"* pocket-tick trim codes {codes} in turn at {point.temp:g} C and {point.vdd:g} V\n"
    return title + deck.split("\n", 1)[1].replace(include, drivers.rstrip("\n") + "\n")


def transient(point, name, setup, t_stop):
    stops = [t_stop]
    while stops[-1] * STOP_GROWTH <= LONGEST_STOP:
        stops.append(stops[-1] * STOP_GROWTH)
    try:
        run = trim.simulate(point, name, setup, stops, read_run)
    except trim.TrimError as error:
        raise ModelError(str(error)) from None
    progress(f"{name}: {run.frequency / 1e6:.4f} MHz, first edge {run.first_edge * 1e9:.1f} ns")
    return run


def single(point, name, setup, t_stop):
    return {(point.code, point.temp, point.vdd): transient(point, name, setup, t_stop)}


def stepped(point, codes, name, setup, estimate):
    """Runs at point.code from EN and then at each of codes in turn, lengthened once if short."""
    if not codes:
        return single(point, name, setup, stop_time(*estimate(point.code)))
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    for scale in (1.0, STOP_GROWTH):
        changes, t_stop = step_schedule(point.code, codes, estimate, scale)
        deck.write_text(stepped_deck(point, changes, setup, t_stop))
        (folder / trim.RECORD).unlink(missing_ok=True)
        try:
            text = trim.run_ngspice(deck, folder, setup.environment)
            trim.check_log(text, point)
            found = read_stepped(folder / trim.RECORD, point.vdd, t_stop, changes)
            break
        except trim.TooFewEdges as error:
            if scale != 1.0:
                raise ModelError(f"{name}: {error}") from None
            progress(f"{name}: {error}, rerun with every hold {STOP_GROWTH:g} times as long")
        except trim.TrimError as error:
            raise ModelError(f"{name}: {error}") from None

    first = found[point.code]
    progress(f"{name}: code {point.code} {first.frequency / 1e6:.4f} MHz, "
             f"first edge {first.first_edge * 1e9:.1f} ns, then "
             + ", ".join(f"code {code} {found[code].frequency / 1e6:.4f} MHz" for code in codes))
    return {(code, point.temp, point.vdd): run for code, run in found.items()}


def share_codes(carriers, codes, estimate):
    """Codes split between the carrier codes' runs so that the runs are about as long.

    The longest holds go first, each to the run that is shortest so far, and
    each run then steps through its own codes in rising order.
    """
    length = {carrier: estimate(carrier)[1] + 2 * (FIRST_PERIOD + PERIODS) * estimate(carrier)[0]
              for carrier in carriers}
    shares = {carrier: [] for carrier in carriers}
    for code in sorted(codes, key=lambda code: (-estimate(code)[0], code)):
        carrier = min(carriers, key=lambda carrier: (length[carrier], carriers.index(carrier)))
        shares[carrier].append(code)
        length[carrier] += 2 * (STEP_SKIP + PERIODS + 1) * estimate(code)[0]
    return {carrier: tuple(sorted(share)) for carrier, share in shares.items()}


def end_codes(code):
    """Codes compared at both temperature ends: every 16th, 127 and the trimmed code's neighbours."""
    wanted = set(END_CODES) | {code - 1, code + 1}
    return sorted(value for value in wanted if 0 <= value < CODES and value != code)


class Jobs:
    """Runs on a pool of PROCESSES workers; a failure cancels every run not yet started."""

    def __init__(self, pool):
        self.pool = pool
        self.futures = []

    def submit(self, jobs):
        batch = {self.pool.submit(function, *arguments): key for key, function, arguments in jobs}
        self.futures += list(batch)
        return batch

    def collect(self, batch):
        """Every job's dictionary of results, merged."""
        results = {}
        try:
            for future in concurrent.futures.as_completed(batch):
                results.update(future.result())
        except Exception:
            self.cancel()
            raise
        return results

    def cancel(self):
        for future in self.futures:
            future.cancel()

    def run(self, jobs):
        return self.collect(self.submit(jobs))


def centre_jobs(codes, setup, estimate, margin=STOP_MARGIN):
    """Runs at the fit codes at 27 C and 1.2 V, sized from an estimate."""
    return [((code, *CENTRE), single, (
        trim.Point(code, *CENTRE), f"fit_{code:03d}_{label(code, *CENTRE)}", setup,
        stop_time(*estimate(code), margin)
    )) for code in codes]


def fit_jobs(codes, setup, estimate, committed, step=False):
    """Runs at the fit codes at the other fit points, each sized from the centre estimate
    moved to its point; with step, the fit runs at both temperature ends then step
    through the compared codes there."""
    jobs = []
    for temp, vdd in FIT_POINTS:
        if (temp, vdd) == CENTRE:
            continue
        at_point = moved_estimate(estimate, committed, temp, vdd)
        shares = {code: () for code in codes}
        if step and (temp, vdd) in END_POINTS:
            shares = share_codes(list(codes), [code for code in END_CODES if code not in codes], at_point)
        for code in codes:
            jobs.append(((code, temp, vdd), stepped, (
                trim.Point(code, temp, vdd), shares[code], f"fit_{code:03d}_{label(code, temp, vdd)}",
                setup, at_point
            )))
    return jobs


def check_job(code, temp, vdd, setup, t_stop, corner=False):
    name = f"check_{label(code, temp, vdd, corner)}"
    return ((code, temp, vdd), single, (trim.Point(code, temp, vdd), name, setup, t_stop))


def committed_estimate(committed):
    """Half-period and first edge per code at 27 C and 1.2 V from the committed parameters."""
    return lambda code: (committed.half_ns(code, *CENTRE), committed.wake_ns(code, *CENTRE))


def moved_estimate(estimate, committed, temp, vdd):
    """estimate(code) at 27 C and 1.2 V, moved to temp and vdd by the committed
    parameters' own change of the half-period and the first edge from 27 C and 1.2 V.

    Sized from the 27 C estimate alone, a run at -40 C or 125 C held too few edges
    at each corner, and was then repeated with every hold 1.6 times as long.
    """
    if (temp, vdd) == CENTRE:
        return estimate

    def at_point(code):
        half, wake = estimate(code)
        return (half * committed.half_ns(code, temp, vdd) / committed.half_ns(code, *CENTRE),
                wake * committed.wake_ns(code, temp, vdd) / committed.wake_ns(code, *CENTRE))

    return at_point


def centre_estimate(runs, codes):
    """Half-period and first edge per code, interpolated in code between the centre runs."""
    low, high = (runs[(code, *CENTRE)] for code in codes)
    ready, ramp_k = fit_first_edge(low, high)

    def estimate(code):
        half = low.half_ns + (high.half_ns - low.half_ns) * (code - codes[0]) / (codes[1] - codes[0])
        return half, ready + ramp_k * half

    return estimate


# Model in Icarus


def run_model(parameter_file, points, folder):
    """Frequency and first edge of the model at each (code, temp, vdd), from its clock edges."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ModelError(f"{tool} is not on the PATH")
    points_file = folder / "model_points.txt"
    points_file.write_text("".join(f"{code} {temp:g} {vdd:g}\n" for code, temp, vdd in points))
    binary = folder / "model_points.vvp"
    compile_command = [
        "iverilog", "-g2012", f'-DMODEL_PARAMS="{Path(parameter_file).resolve()}"',
        "-o", str(binary), str(MODEL), str(POINTS_BENCH),
    ]
    run_command = ["vvp", "-n", str(binary), f"+points={points_file}"]
    output = []
    for command in (compile_command, run_command):
        try:
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                  timeout=ICARUS_MINUTES * 60, check=False)
        except subprocess.TimeoutExpired:
            raise ModelError(f"{command[0]} took longer than {ICARUS_MINUTES} minutes") from None
        output.append(done.stdout + done.stderr)
        if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
            found = (done.stdout + done.stderr).strip().splitlines()[-3:]
            raise ModelError(f"{command[0]} exited with code {done.returncode}: {' / '.join(found)}")
    (folder / "model_points.log").write_text("\n".join(output))

    # Match printed points to the requested ones
    printed = re.findall(r"^point (\d+) (\d+) (\S+) (\S+) (\S+) (\S+)$", output[1], re.MULTILINE)
    if len(printed) != len(points):
        raise ModelError(f"the model bench printed {len(printed)} points, not {len(points)}")
    results = {}
    for (index, code, temp, vdd, frequency, first_edge), point in zip(printed, points):
        if int(index) != len(results) or int(code) != point[0] \
                or abs(float(temp) - point[1]) > 1e-3 or abs(float(vdd) - point[2]) > 1e-4:
            raise ModelError(f"model point {index} does not match {point}")
        results[point] = Run(float(frequency), float(first_edge) * 1e-9)
    return results


# Bench


def corner_point():
    try:
        return float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise ModelError("SIGNOFF_TEMP and SIGNOFF_VDD must give the corner's temperature and supply") from None


def corner_name():
    if "SIGNOFF_CORNER" not in os.environ:
        raise ModelError("SIGNOFF_CORNER must name the corner")
    return os.environ["SIGNOFF_CORNER"]


def fit_and_trim(setup, runs, rs_kohm, codes):
    """Parameter file, the model at every code and the nine points, and its trimmed code."""
    parameters = fit(runs, rs_kohm, codes)
    parameter_file = setup.folder / PARAMETER_FILE
    write_parameters(parameter_file, parameters, [
        f"pocket-tick model parameters, corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}",
        f"written by scripts/model_bench.py from the runs in {setup.folder}",
    ])
    grid = [(code, temp, vdd) for temp in trim.CHECK_TEMPS for vdd in trim.CHECK_SUPPLIES
            for code in range(CODES)]
    progress(f"model in Icarus at {len(grid)} points")
    model = run_model(parameter_file, grid, setup.folder)
    code, f_search, _, _ = trim.search(
        lambda trial: model[(trial, *CENTRE)].frequency, trim.SEARCH_TARGET_HZ
    )
    progress(f"model trims to code {code}, {f_search / 1e6:.4f} MHz")
    return parameters, model, code


def bench(setup, corner, committed):
    probe = setup.folder / "ladder_probe.spice"
    probe.write_text(probe_ladder(setup.netlist.read_text(encoding="utf-8")))

    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        jobs = Jobs(pool)

        # Start with the centre runs, sized from the committed parameters, beside the string runs
        codes = FIT_CODES[0]
        progress(f"fit at codes {codes[0]} and {codes[1]}, {PROCESSES} ngspice runs at a time")
        centre = jobs.submit(centre_jobs(codes, setup, committed_estimate(committed), CENTRE_MARGIN))
        strings = jobs.submit([(temp, lambda temp: {temp: string_resistance(temp, setup, probe)}, (temp,))
                               for temp in trim.CHECK_TEMPS])
        runs = jobs.collect(centre)
        estimate = centre_estimate(runs, codes)

        # Other fit points, stepping on through the compared codes at both ends, and
        # the compared codes at the corner
        at_corner = moved_estimate(estimate, committed, *corner)
        later = jobs.submit(
            fit_jobs(codes, setup, estimate, committed, step=True)
            + [check_job(code, *corner, setup, stop_time(*at_corner(code)), corner=True)
               for code in COMPARED_CODES]
        )
        resistance = jobs.collect(strings)
        rs_kohm = list(zip(*(resistance[temp] for temp in trim.CHECK_TEMPS)))
        problems = rs_irregularities(rs_kohm)
        if problems:
            jobs.cancel()
            raise ModelError(f"R_s is irregular in code at {len(problems)} places: "
                             + "; ".join(problems[:4]))
        runs.update(jobs.collect(later))

        # Fit, and fit again at the next pair if the model trims to a fit code
        for attempt, codes in enumerate(FIT_CODES):
            if attempt:
                progress(f"code {code} is a fit code, so fit again at codes {codes[0]} and {codes[1]}")
                runs.update(jobs.run(centre_jobs(codes, setup, estimate)))
                runs.update(jobs.run(fit_jobs(codes, setup, centre_estimate(runs, codes), committed)))
            parameters, model, code = fit_and_trim(setup, runs, rs_kohm, codes)
            if code not in codes:
                break
        else:
            raise ModelError(f"the model trims to fit code {code} with every pair of fit codes")
        drift = params_drift_pct(parameters, committed)
        progress(f"committed parameters differ from this fit by up to {drift:.4f}% in frequency")

        # Trimmed code at the nine points, stepping on to its neighbours at both ends,
        # the longest runs first
        trimmed = []
        for temp, vdd in [(temp, vdd) for temp in trim.CHECK_TEMPS for vdd in trim.CHECK_SUPPLIES]:
            later_codes = ()
            if (temp, vdd) in END_POINTS:
                later_codes = tuple(value for value in end_codes(code) if (value, temp, vdd) not in runs)
            if (code, temp, vdd) in runs and not later_codes:
                continue
            trimmed.append(((code, temp, vdd), stepped, (
                trim.Point(code, temp, vdd), later_codes, f"check_{label(code, temp, vdd)}", setup,
                lambda value, temp=temp, vdd=vdd: (parameters.half_ns(value, temp, vdd),
                                                   parameters.wake_ns(value, temp, vdd)),
            )))
        trimmed.sort(key=lambda job: -len(job[2][1]))
        runs.update(jobs.run(trimmed))

    return report(setup.folder, parameters, model, runs, code, codes, corner, drift)


def compared_points(code, corner):
    """Name and (code, temp, vdd) of every compared point: the corner's codes, the nine
    points of the trimmed code, then the codes at both temperature ends."""
    points = [(label(value, *corner, corner=True), (value, *corner)) for value in COMPARED_CODES]
    points += [(label(code, temp, vdd), (code, temp, vdd))
               for temp in trim.CHECK_TEMPS for vdd in trim.CHECK_SUPPLIES]
    points += [(f"c{value:03d}_{label(value, temp, vdd)}", (value, temp, vdd))
               for temp, vdd in END_POINTS for value in end_codes(code)]
    return points


def report(folder, parameters, model, runs, code, codes, corner, drift):
    points = compared_points(code, corner)
    missing = [name for name, point in points if point not in runs or point not in model]
    if missing:
        raise ModelError(f"no run for {len(missing)} compared points, first {missing[0]}")
    rows = []
    for name, point in points:
        f_model, f_transistor = model[point].frequency, runs[point].frequency
        rows.append((name, point, f_model, f_transistor, 100.0 * (f_model / f_transistor - 1.0)))

    # Tables for the datasheet
    with open(folder / "model_curve.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "f_model_mhz"])
        for value in range(CODES):
            writer.writerow([value, f"{model[(value, *corner)].frequency / 1e6:.6f}"])
    with open(folder / "points.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["point", "code", "temp_c", "vdd_v", "f_model_mhz", "f_transistor_mhz",
                         "error_pct", "t_wake_model_ns", "t_wake_transistor_ns"])
        for name, point, f_model, f_transistor, error in rows:
            # Codes reached by a step have no first edge of their own
            first_edge = runs[point].first_edge
            writer.writerow([name, point[0], f"{point[1]:g}", f"{point[2]:g}",
                             f"{f_model / 1e6:.6f}", f"{f_transistor / 1e6:.6f}", f"{error:.4f}",
                             f"{model[point].first_edge * 1e9:.2f}",
                             "" if first_edge is None else f"{first_edge * 1e9:.2f}"])
    with open(folder / "nine_points.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_c", "vdd_v", "code", "f_model_mhz", "f_transistor_mhz", "error_pct"])
        nine = len(trim.CHECK_TEMPS) * len(trim.CHECK_SUPPLIES)
        for name, point, f_model, f_transistor, error in rows[len(COMPARED_CODES):][:nine]:
            writer.writerow([f"{point[1]:g}", f"{point[2]:g}", point[0], f"{f_model / 1e6:.6f}",
                             f"{f_transistor / 1e6:.6f}", f"{error:.4f}"])

    # Figures
    trimmed = (code, *corner)
    lines = [f"error_pct = {max(abs(row[4]) for row in rows):.4f}"]
    for name, _, f_model, f_transistor, error in rows:
        lines += [f"f_model_{name}_mhz = {f_model / 1e6:.6f}",
                  f"f_transistor_{name}_mhz = {f_transistor / 1e6:.6f}",
                  f"error_{name}_pct = {error:.4f}"]
    lines += [
        f"code = {code}",
        f"fit_code_low = {codes[0]}",
        f"fit_code_high = {codes[1]}",
        f"t_wake_model_ns = {model[trimmed].first_edge * 1e9:.2f}",
        f"t_wake_transistor_ns = {runs[trimmed].first_edge * 1e9:.2f}",
        f"a_centre_pf = {parameters.a_pf[1]:.6f}",
        f"b_centre_ns = {parameters.b_ns[1]:.4f}",
        f"a_corner_pf = {parameters.surface(parameters.a_pf, *corner):.6f}",
        f"b_corner_ns = {parameters.surface(parameters.b_ns, *corner):.4f}",
        f"ready_centre_ns = {parameters.ready_ns[1]:.3f}",
        f"ramp_k_centre = {parameters.ramp_k[1]:.5f}",
        f"params_drift_pct = {drift:.4f}",
    ]
    return lines


# Parameter files for the project


def install(runs_folder, target):
    """Copy each corner's fitted parameter file with a header naming its run."""
    Path(target).mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        source = Path(runs_folder) / corner / PARAMETER_FILE
        parameters, _ = read_parameters(source)
        destination = Path(target) / f"{corner}.txt"
        write_parameters(destination, parameters, [
            f"pocket-tick model parameters, corner {corner}",
            f"written by scripts/model_bench.py via make model-check, from {source.parent}",
        ])
        progress(f"wrote {destination}")


def summary(runs_folder):
    for corner in CORNERS:
        path = Path(runs_folder) / corner / "points.csv"
        try:
            with open(path, newline="") as handle:
                rows = list(csv.DictReader(handle))
        except OSError as error:
            raise ModelError(f"cannot read {path}: {error.strerror}") from None
        print(f"model-check: {corner}")
        print(f"  {'point':<16} {'code':>4} {'f_model_mhz':>12} {'f_transistor_mhz':>17} "
              f"{'error_pct':>9} {'t_wake_model_ns':>16} {'t_wake_transistor_ns':>21}")
        for row in rows:
            print(f"  {row['point']:<16} {row['code']:>4} {row['f_model_mhz']:>12} "
                  f"{row['f_transistor_mhz']:>17} {row['error_pct']:>9} "
                  f"{row['t_wake_model_ns']:>16} {row['t_wake_transistor_ns']:>21}")


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description="Fit the real-number model from block runs at this corner, run it in "
        "Icarus, compare it with the whole circuit and print 'name = value' lines."
    )
    trim.add_signoff_arguments(parser)
    parser.add_argument("--install", metavar="RUNS",
                        help="copy RUNS/CORNER/params.txt of every corner to --to and print "
                        "each corner's points, instead of running the bench")
    parser.add_argument("--to", default=str(COMMITTED),
                        help="folder for --install (default model/params)")
    parser.add_argument("--processes", type=int, default=PROCESSES,
                        help="ngspice runs at a time (default $MODEL_BENCH_PROCESSES, or 3)")
    parser.add_argument("--committed", default=str(COMMITTED),
                        help="folder of the committed parameter files that the fit is compared "
                        "with (default model/params)")
    return parser.parse_args(argv)


def main(argv=None):
    global PROCESSES
    arguments = parse_arguments(argv)
    if arguments.processes < 1:
        progress(f"error: --processes {arguments.processes} is not a count of runs")
        return 1
    PROCESSES = arguments.processes
    try:
        if arguments.install:
            summary(arguments.install)
            install(arguments.install, arguments.to)
            return 0
        committed = committed_parameters(corner_name(), arguments.committed)
        setup = trim.prepare(arguments)
        lines = bench(setup, corner_point(), committed)
    except (ModelError, trim.TrimError, OSError) as error:
        progress(f"error: {error}")
        return 1

    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
