#!/usr/bin/env python3
"""Trim search on the whole circuit."""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import waveform

ROOT = Path(__file__).resolve().parents[1]
TOP_LEVEL = ROOT / "circuits" / "pocket_tick.sp"
DRIVERS = ROOT / "benches" / "drivers.inc"

TARGET_HZ = 4.00e6

# The search aims 1% above 4.00 MHz, the most that the plan allows, because the
# trimmed part loses frequency at both temperature ends and at low supply; errors
# are still taken against 4.00 MHz
SEARCH_OFFSET = 0.01
SEARCH_TARGET_HZ = TARGET_HZ * (1 + SEARCH_OFFSET)
BITS = 7
SEARCH_TEMP = 27
SEARCH_VDD = 1.2
CHECK_TEMPS = (-40, 27, 125)
CHECK_SUPPLIES = (1.08, 1.2, 1.32)
T_ENABLE = 10e-9
FIRST_PERIOD = 4
SHORT_STOP = 1.8e-6
LONG_STOP = 3.5e-6

# Start the search runs from code 64 up longer, because the fifth rising edge of
# code 64 came at 1.80 us at typical and 2.16 us at slow, past SHORT_STOP, in the
# clean-clone CI run at commit 5a786b1
LOW_SEARCH_CODE = 64
LOW_SEARCH_STOP = 2.4e-6

# Tolerances of every frequency run, looser than the sign-off's reltol=1e-4:
# they move the frequency by up to 0.04% and take about a quarter off each
# run's Newton iterations
TRANSIENT_OPTIONS = "reltol=2e-4 trtol=15"

PROCESSES = 3
RUN_MINUTES = 30
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
RECORD = "clk.txt"

LOG_ERROR = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"timestep too small|no such command|unable to open|could not find|cannot open|"
    r"^undefined parameter|^too (few|many) parameters for subcircuit|"
    r"is not a valid .* line, ignored",
    re.IGNORECASE,
)
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP = (\S+)")
SUPPLY_PRINT = re.compile(r"^@vdd\[dc\]\s*=\s*(\S+)", re.MULTILINE)


class TrimError(Exception):
    """A run or result that the bench cannot use."""


class TooFewEdges(TrimError):
    """A record with too few full-swing rising edges for the frequency."""


@dataclass(frozen=True)
class Point:
    code: int
    temp: float
    vdd: float

    @property
    def label(self):
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{temp}c_{round(self.vdd * 100)}v"


@dataclass(frozen=True)
class Setup:
    folder: Path
    header: Path
    netlist: Path
    top: str
    environment: dict


def progress(message):
    print(f"trim: {message}", file=sys.stderr, flush=True)


# Deck text


def top_level(text):
    """The .subckt pocket_tick block of the top-level file, without the file's includes."""
    block = re.search(
        r"^\.subckt\s+pocket_tick\b.*?^\.ends\b[^\n]*",
        text,
        re.IGNORECASE | re.MULTILINE | re.DOTALL,
    )
    if not block:
        raise TrimError(f"no .subckt pocket_tick ... .ends block in {TOP_LEVEL}")
    return block[0]


def trim_bits(code):
    if not 0 <= code < 2**BITS:
        raise ValueError(f"trim code {code} is outside 0 to {2**BITS - 1}")
    return [(bit, (code >> bit) & 1) for bit in reversed(range(BITS))]


def deck_text(point, header, netlist, top, t_stop):
    lines = [
        f"* pocket-tick trim code {point.code} at {point.temp:g} C and {point.vdd:g} V",
        "",
        f".include {header}",
        f".temp {point.temp:g}",
        f".include {netlist}",
        "",
        top,
        "",
        f".include {DRIVERS}",
        f".param vdd={point.vdd:g}",
        ".param " + " ".join(f"b{bit}={level}" for bit, level in trim_bits(point.code)),
        "",
        ".control",
        "set num_threads=1",
        "set norefvalue",
        "save v(clk)",
        f"option {TRANSIENT_OPTIONS}",
        f"tran 0.5n {t_stop * 1e6:g}u",
        "print @vdd[dc]",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {RECORD} v(clk)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Log and record checks


def log_problems(text):
    return [line.strip()[:200] for line in text.splitlines() if LOG_ERROR.search(line)]


def check_log(text, point):
    problems = log_problems(text)
    if problems:
        raise TrimError("; ".join(problems[:3]))

    # Confirm the override lines took effect
    temps = [float(value) for value in ANALYSIS_TEMP.findall(text)]
    if not temps:
        raise TrimError("no 'Doing analysis at TEMP' line in the log")
    wrong = [temp for temp in temps if abs(temp - point.temp) > 0.01]
    if wrong:
        raise TrimError(f"simulated at {wrong[0]:g} C, not {point.temp:g} C")
    supplies = [float(value) for value in SUPPLY_PRINT.findall(text)]
    if not supplies:
        raise TrimError("no supply value in the log")
    if abs(supplies[-1] - point.vdd) > 1e-6:
        raise TrimError(f"supply was {supplies[-1]:g} V, not {point.vdd:g} V")


def record_frequency(path, vdd, t_stop):
    try:
        time, columns = waveform.load(path, "v(clk)")
        waveform.check_complete(time, t_stop)
        rises = waveform.full_swing_edges(time, columns["v(clk)"], vdd, "rise")
    except waveform.WaveformError as error:
        raise TrimError(str(error)) from None
    rises = rises[rises > T_ENABLE]
    if rises.size < FIRST_PERIOD + 1:
        raise TooFewEdges(
            f"{rises.size} full-swing rising edges after {T_ENABLE * 1e9:g} ns "
            f"within {t_stop * 1e6:g} us"
        )
    return waveform.frequency_from(rises, FIRST_PERIOD)


def record_clock(path, vdd, t_stop):
    """Frequency and duty cycle in percent, both from period FIRST_PERIOD on."""
    frequency = record_frequency(path, vdd, t_stop)
    try:
        time, columns = waveform.load(path, "v(clk)")
        duty = waveform.duty_cycle(time, columns["v(clk)"], vdd, FIRST_PERIOD, t_from=T_ENABLE)
    except waveform.WaveformError as error:
        raise TrimError(str(error)) from None
    return frequency, duty


# Simulation


def run_ngspice(deck, folder, environment):
    log = folder / "ngspice.log"

    # Line-buffer ngspice, because a block-buffered stdout lets stderr land
    # inside a printed line that the log checks read.
    command = ["ngspice", "-b", deck.name]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", *command]

    try:
        with open(log, "w", encoding="utf-8") as handle:
            done = subprocess.run(
                command,
                cwd=folder,
                env=environment,
                stdin=subprocess.DEVNULL,
                stdout=handle,
                stderr=subprocess.STDOUT,
                timeout=RUN_MINUTES * 60,
                check=False,
            )
    except FileNotFoundError:
        raise TrimError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise TrimError(f"ngspice took longer than {RUN_MINUTES} minutes in {folder}") from None
    text = log.read_text(encoding="utf-8", errors="replace")
    if done.returncode != 0:
        found = "; ".join(log_problems(text)[:2]) or f"see {log}"
        raise TrimError(f"ngspice exited with code {done.returncode}: {found}")
    return text


def simulate(point, name, setup, stops=(SHORT_STOP, LONG_STOP), read=record_frequency):
    """read(record, vdd, t_stop) of the first run in stops that holds enough edges."""
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)

    # Lengthen the run for a slow clock
    for index, t_stop in enumerate(stops):
        deck = folder / f"{name}.sp"
        deck.write_text(deck_text(point, setup.header, setup.netlist, setup.top, t_stop))
        (folder / RECORD).unlink(missing_ok=True)
        try:
            text = run_ngspice(deck, folder, setup.environment)
            check_log(text, point)
            return read(folder / RECORD, point.vdd, t_stop)
        except TooFewEdges as error:
            if index == len(stops) - 1:
                raise TrimError(f"{name}: {error}") from None
            progress(f"{name}: {error}, rerun to {stops[index + 1] * 1e6:.3g} us")
        except TrimError as error:
            raise TrimError(f"{name}: {error}") from None


# Search and check


def relative_error(frequency):
    return frequency / TARGET_HZ - 1.0


def error_pct(frequency):
    return 100.0 * relative_error(frequency)


def search(measure, target=TARGET_HZ):
    """Trim code nearest the target, its frequency, the number of runs and the step.

    measure(code) returns the frequency at that code. A higher code gives a
    lower frequency.
    """
    measured = {}

    def miss(frequency):
        return abs(frequency / target - 1.0)

    def frequency(code):
        if code not in measured:
            measured[code] = measure(code)
        return measured[code]

    # Set bits from the MSB while the clock stays at or above target
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if frequency(trial) >= target:
            code = trial
            progress(f"code {trial} -> {measured[trial] / 1e6:.4f} MHz, keep bit {bit}")
        else:
            progress(f"code {trial} -> {measured[trial] / 1e6:.4f} MHz, drop bit {bit}")

    # Compare with the next code down in frequency
    # Code + 1 is always one of the dropped trials, so its frequency comes from
    # the cache. Code 0 is never a trial and needs its own run when every trial
    # was too slow.
    chosen = code
    if code < 2**BITS - 1:
        below = frequency(code + 1)
        above = frequency(code)
        if miss(below) < miss(above):
            chosen = code + 1
        progress(
            f"code {code} -> {above / 1e6:.4f} MHz, code {code + 1} -> {below / 1e6:.4f} MHz, "
            f"take {chosen}"
        )
        step = above - below
    else:
        step = frequency(code - 1) - frequency(code)
    return chosen, measured[chosen], len(measured), 100.0 * step / measured[chosen]


def search_stops(code):
    """Run lengths of a search run, the first long enough for the code's frequency."""
    if code >= LOW_SEARCH_CODE:
        return (LOW_SEARCH_STOP, LONG_STOP)
    return (SHORT_STOP, LONG_STOP)


def check_points(code):
    return [Point(code, temp, vdd) for temp in CHECK_TEMPS for vdd in CHECK_SUPPLIES]


def check(code, setup):
    """Frequency and duty cycle at each check point, as two lists in point order."""
    points = check_points(code)
    clocks = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        futures = {
            pool.submit(simulate, point, f"check_{point.label}", setup, read=record_clock): point
            for point in points
        }
        try:
            for future in concurrent.futures.as_completed(futures):
                point = futures[future]
                clocks[point] = future.result()
                frequency, duty = clocks[point]
                progress(
                    f"{point.temp:g} C {point.vdd:g} V -> {frequency / 1e6:.4f} MHz, "
                    f"error {error_pct(frequency):+.3f} %, duty {duty:.2f} %"
                )
        except TrimError:
            for future in futures:
                future.cancel()
            raise
    return [(point, clocks[point][0]) for point in points], [clocks[point][1] for point in points]


def farthest_duty(duties):
    """The duty cycle farthest from 50%, with its sign."""
    return max(duties, key=lambda duty: abs(duty - 50.0))


def figures(code, f_search, runs, checked, step_pct=None, prefix="", duties=None):
    errors = [(f"error_{point.label}_pct", error_pct(frequency)) for point, frequency in checked]
    by_point = {(point.temp, point.vdd): frequency for point, frequency in checked}
    centre = by_point[(SEARCH_TEMP, SEARCH_VDD)]

    # Drift from the trimmed part's own 27 C, 1.2 V frequency
    def drift(frequency):
        return 100.0 * (frequency / centre - 1.0)

    drift_pct = max(abs(drift(frequency)) for _, frequency in checked)
    temp_pct = max(abs(drift(by_point[(temp, SEARCH_VDD)])) for temp in CHECK_TEMPS)
    supply = [by_point[(SEARCH_TEMP, vdd)] for vdd in CHECK_SUPPLIES]
    supply_pct = 100.0 * (max(supply) - min(supply)) / centre

    lines = [f"code = {code}", f"f_search_mhz = {f_search / 1e6:.4f}"]
    lines += [f"{name} = {value:.3f}" for name, value in errors]
    lines.append(f"error_pct = {max(abs(value) for _, value in errors):.3f}")
    lines.append(f"drift_pct = {drift_pct:.3f}")
    lines.append(f"temp_pct = {temp_pct:.3f}")
    lines.append(f"supply_pct = {supply_pct:.3f}")
    if step_pct is not None:
        lines.append(f"step_pct = {step_pct:.3f}")
    if duties is not None:
        lines.append(f"duty_pct = {farthest_duty(duties):.3f}")
    lines.append(f"search_runs = {runs}")
    return [prefix + line for line in lines]


def trim(setup, prefix=""):
    """Search at 27 C and 1.2 V, check nine points, and return the figure lines."""
    progress(f"search for {SEARCH_TARGET_HZ / 1e6:.2f} MHz at {SEARCH_TEMP} C and "
             f"{SEARCH_VDD:g} V in {setup.folder}")
    code, f_search, runs, step_pct = search(
        lambda trial: simulate(Point(trial, SEARCH_TEMP, SEARCH_VDD), f"search_{trial:03d}", setup,
                               search_stops(trial)),
        SEARCH_TARGET_HZ,
    )
    progress(f"code {code} after {runs} runs, {f_search / 1e6:.4f} MHz, step {step_pct:.3f} %")
    checked, duties = check(code, setup)
    return figures(code, f_search, runs, checked, step_pct, prefix, duties)


# Setup


def spice_environment(folder):
    environment = dict(os.environ)
    if environment.get("SPICE_USERINIT_DIR"):
        return environment

    # Write the start-up file that signoff would otherwise provide
    pdk_root = environment.get("PDK_ROOT")
    if not pdk_root:
        raise TrimError("neither SPICE_USERINIT_DIR nor PDK_ROOT is set")
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    missing = [name for name in OSDI_MODELS if not (osdi / name).is_file()]
    if missing:
        raise TrimError(f"missing {', '.join(missing)} in {osdi}")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in OSDI_MODELS]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    environment["SPICE_USERINIT_DIR"] = str(folder)
    return environment


def crossing_header(header, folder, passives):
    """Copy of the corner's model header with the resistor and MIM sections swapped."""
    text = header.read_text(encoding="utf-8")
    swapped = text
    for device in ("res", "cap"):
        swapped, count = re.subn(rf"\b{device}_(bcs|wcs|typ)\b", f"{device}_{passives}", swapped)
        if count != 1:
            raise TrimError(f"{header} has {count} {device} corner sections, not one")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "crossing_header.spice"
    path.write_text(swapped, encoding="utf-8")
    return path


def add_signoff_arguments(parser):
    """Work folder, header and netlist, from signoff's environment by default."""
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models and options file (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="cell netlist file (default $SIGNOFF_NETLIST)")


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description="Find the trim code at 27 C and 1.2 V, then print the trimmed "
        "frequency error over temperature and supply as 'name = value' lines."
    )
    add_signoff_arguments(parser)
    parser.add_argument("--crossing", action="append", default=[], metavar="CORNER:PASSIVES",
                        help="at this corner, also trim with the resistor and MIM sections "
                        "PASSIVES (bcs or wcs) and print those figures with the prefix "
                        "'PASSIVES_passives_'")
    arguments = parser.parse_args(argv)
    crossings = {}
    for entry in arguments.crossing:
        corner, _, passives = entry.partition(":")
        if not corner or passives not in ("bcs", "wcs"):
            parser.error(f"--crossing {entry}: give CORNER:bcs or CORNER:wcs")
        crossings[corner] = passives
    arguments.crossing = crossings
    return arguments


def prepare(arguments):
    for option in ("dir", "header", "netlist"):
        if not getattr(arguments, option):
            raise TrimError(f"no --{option} and no SIGNOFF_{option.upper()}")
    folder = Path(arguments.dir).resolve()
    header = Path(arguments.header).resolve()
    netlist = Path(arguments.netlist).resolve()
    for path in (header, netlist, TOP_LEVEL):
        if not path.is_file():
            raise TrimError(f"missing file {path}")
    folder.mkdir(parents=True, exist_ok=True)
    top = top_level(TOP_LEVEL.read_text(encoding="utf-8"))
    return Setup(folder, header, netlist, top, spice_environment(folder))


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        setup = prepare(arguments)
        passives = arguments.crossing.get(os.environ.get("SIGNOFF_CORNER", ""))
        jobs = [(setup, "")]
        if passives:
            # The crossing gets its own folder and runs beside the corner's own search
            folder = setup.folder / f"{passives}_passives"
            header = crossing_header(setup.header, folder, passives)
            jobs.append((Setup(folder, header, setup.netlist, setup.top,
                               setup.environment), f"{passives}_passives_"))
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            results = [pool.submit(trim, *job) for job in jobs]
            lines = [line for result in results for line in result.result()]
    except (TrimError, OSError) as error:
        progress(f"error: {error}")
        return 1

    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
