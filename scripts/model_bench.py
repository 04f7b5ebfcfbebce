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
FIRST_STOP = 3.2e-6
STOP_MARGIN = 1.08
STOP_TAIL = 20e-9
STOP_GROWTH = 1.6
LONGEST_STOP = 6e-6
PROCESSES = 3
ICARUS_MINUTES = 5

STRING_TOP = "VREF"


class ModelError(Exception):
    """A run, fit or file that the model bench cannot use."""


@dataclass(frozen=True)
class Run:
    frequency: float
    first_edge: float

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


def string_deck(temp, header, netlist, probe):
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
        "VEN en 0 {vdd}",
    ]
    lines += [f"VT{bit} t{bit} 0 0" for bit in reversed(range(trim.BITS))]
    terminals = " ".join(f"t{bit}" for bit in reversed(range(trim.BITS)))
    lines += [
        "XBIAS vdd 0 en vbn vbc bias",
        f"XLADDER vdd 0 en vbn vbc {terminals} vref ich_a ich_b ladder_probe",
        "RCHA ich_a 0 20k",
        "RCHB ich_b 0 20k",
        ".nodeset v(vbn)=0.3",
        "",
        ".control",
        "set num_threads=1",
        "set norefvalue",
        "set numdgt=10",
    ]
    for code in range(CODES):
        lines += [f"alter vt{bit} dc = {level * trim.SEARCH_VDD:g}" for bit, level in trim.trim_bits(code)]
        lines += ["op", f"let code = {code}", "let vref = v(vref)",
                  "let iref = v.xladder.vstring#branch", "print code vref iref", "destroy"]
    lines += ["print @vdd[dc]", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_string(text):
    """R_s in kOhm per code from the printed code, vref and iref lines."""
    values = re.findall(r"^(?:\S+\.)?(code|vref|iref) = (\S+)", text, re.MULTILINE)
    if len(values) != 3 * CODES:
        raise ModelError(f"{len(values)} code, vref and iref values in the log, not {3 * CODES}")
    rs_kohm = {}
    for index in range(0, len(values), 3):
        names = [name for name, _ in values[index:index + 3]]
        if names != ["code", "vref", "iref"]:
            raise ModelError(f"values out of order in the log: {', '.join(names)}")
        try:
            code, vref, iref = (float(value) for _, value in values[index:index + 3])
        except ValueError:
            printed = ", ".join(f"{name} = {value}" for name, value in values[index:index + 3])
            raise ModelError(f"unreadable string values in the log: {printed}") from None
        if code != round(code) or round(code) in rs_kohm or vref <= 0 or iref <= 0:
            raise ModelError(f"bad string values: code {code:g}, Vref {vref:g} V, I_ref {iref:g} A")
        rs_kohm[round(code)] = vref / iref / 1e3
    if sorted(rs_kohm) != list(range(CODES)):
        raise ModelError("the log does not hold every code once")
    return [rs_kohm[code] for code in range(CODES)]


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


def stop_time(half_ns, wake_ns):
    """Run length that holds FIRST_PERIOD + PERIODS rising edges with margin."""
    needed = wake_ns + 2 * (FIRST_PERIOD + PERIODS - 1) * half_ns
    return trim.T_ENABLE + STOP_MARGIN * needed * 1e-9 + STOP_TAIL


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
        results = {}
        try:
            for future in concurrent.futures.as_completed(batch):
                results[batch[future]] = future.result()
        except Exception:
            for future in self.futures:
                future.cancel()
            raise
        return results

    def run(self, jobs):
        return self.collect(self.submit(jobs))


def fit_jobs(codes, setup, estimate=None):
    """The centre runs with a fixed length, or with an estimate the runs at the other fit points."""
    jobs = []
    for code in codes:
        for temp, vdd in FIT_POINTS:
            if (estimate is None) != ((temp, vdd) == CENTRE):
                continue
            t_stop = FIRST_STOP if estimate is None else stop_time(*estimate(code))
            jobs.append(((code, temp, vdd), transient, (
                trim.Point(code, temp, vdd), f"fit_{code:03d}_{label(code, temp, vdd)}", setup, t_stop
            )))
    return jobs


def check_job(code, temp, vdd, setup, t_stop, corner=False):
    name = f"check_{label(code, temp, vdd, corner)}"
    return ((code, temp, vdd), transient, (trim.Point(code, temp, vdd), name, setup, t_stop))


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

        # Start with the centre runs, which size the others, beside the string runs
        codes = FIT_CODES[0]
        progress(f"fit at codes {codes[0]} and {codes[1]}")
        centre = jobs.submit(fit_jobs(codes, setup))
        strings = jobs.submit([(temp, string_resistance, (temp, setup, probe))
                               for temp in trim.CHECK_TEMPS])
        runs = jobs.collect(centre)
        estimate = centre_estimate(runs, codes)

        # Other fit points and the compared codes at the corner
        later = jobs.submit(
            fit_jobs(codes, setup, estimate)
            + [check_job(code, *corner, setup, stop_time(*estimate(code)), corner=True)
               for code in COMPARED_CODES]
        )
        resistance = jobs.collect(strings)
        rs_kohm = list(zip(*(resistance[temp] for temp in trim.CHECK_TEMPS)))
        runs.update(jobs.collect(later))

        # Fit, and fit again at the next pair if the model trims to a fit code
        for attempt, codes in enumerate(FIT_CODES):
            if attempt:
                progress(f"code {code} is a fit code, so fit again at codes {codes[0]} and {codes[1]}")
                runs.update(jobs.run(fit_jobs(codes, setup)))
                runs.update(jobs.run(fit_jobs(codes, setup, centre_estimate(runs, codes))))
            parameters, model, code = fit_and_trim(setup, runs, rs_kohm, codes)
            if code not in codes:
                break
        else:
            raise ModelError(f"the model trims to fit code {code} with every pair of fit codes")
        drift = params_drift_pct(parameters, committed)
        progress(f"committed parameters differ from this fit by up to {drift:.4f}% in frequency")

        # Trimmed code at the nine points
        runs.update(jobs.run([
            check_job(code, temp, vdd, setup, stop_time(parameters.half_ns(code, temp, vdd),
                                                        parameters.wake_ns(code, temp, vdd)))
            for temp in trim.CHECK_TEMPS for vdd in trim.CHECK_SUPPLIES
            if (code, temp, vdd) not in runs
        ]))

    return report(setup.folder, parameters, model, runs, code, codes, corner, drift)


def report(folder, parameters, model, runs, code, codes, corner, drift):
    points = [(label(value, *corner, corner=True), (value, *corner)) for value in COMPARED_CODES]
    points += [(label(code, temp, vdd), (code, temp, vdd))
               for temp in trim.CHECK_TEMPS for vdd in trim.CHECK_SUPPLIES]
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
            writer.writerow([name, point[0], f"{point[1]:g}", f"{point[2]:g}",
                             f"{f_model / 1e6:.6f}", f"{f_transistor / 1e6:.6f}", f"{error:.4f}",
                             f"{model[point].first_edge * 1e9:.2f}",
                             f"{runs[point].first_edge * 1e9:.2f}"])
    with open(folder / "nine_points.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_c", "vdd_v", "code", "f_model_mhz", "f_transistor_mhz", "error_pct"])
        for name, point, f_model, f_transistor, error in rows[len(COMPARED_CODES):]:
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
        print(f"  {'point':<12} {'code':>4} {'f_model_mhz':>12} {'f_transistor_mhz':>17} "
              f"{'error_pct':>9} {'t_wake_model_ns':>16} {'t_wake_transistor_ns':>21}")
        for row in rows:
            print(f"  {row['point']:<12} {row['code']:>4} {row['f_model_mhz']:>12} "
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
    parser.add_argument("--committed", default=str(COMMITTED),
                        help="folder of the committed parameter files that the fit is compared "
                        "with (default model/params)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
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
