#!/usr/bin/env python3
"""Clock waveform measurements."""

import argparse
import math
import re
import sys

import numpy as np

LOW_FRACTION = 0.1
MID_FRACTION = 0.5
HIGH_FRACTION = 0.9
SUPPLY_FLOOR = 0.1

FIGURES = (
    "f_mhz",
    "edges",
    "duty_pct",
    "first_edge_ns",
    "period_error_pct",
    "idd_ua",
    "min_high_ns",
    "min_low_ns",
    "last_high_ns",
    "min_pulse_ratio",
)


class WaveformError(ValueError):
    """A record or figure that cannot be used for sign-off."""


# Reading


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _column_index(names, wanted, path):
    lowered = [name.lower() for name in names]
    candidates = [wanted.lower()]

    # Accept both spellings of a source current, because a bench that asks
    # wrdata for vdd#branch gets that name in the header instead of i(vdd).
    current = re.fullmatch(r"i\((.+)\)", candidates[0])
    branch = re.fullmatch(r"(.+)#branch", candidates[0])
    if current:
        candidates.append(current.group(1) + "#branch")
    if branch:
        candidates.append(f"i({branch.group(1)})")

    for candidate in candidates:
        if candidate in lowered:
            return lowered.index(candidate)
    raise WaveformError(
        f"{path}: no column {wanted} (columns are {', '.join(names)})"
    )


def load(path, columns):
    """Read a wrdata file and return time and a dict of the named columns."""
    if isinstance(columns, str):
        columns = [columns]

    # Read lines
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    numbered = [
        (number, line.split())
        for number, line in enumerate(lines, start=1)
        if line.strip()
    ]
    if not numbered:
        raise WaveformError(f"{path}: empty file")

    # Check header
    header_number, names = numbered[0]
    if _is_number(names[0]):
        raise WaveformError(
            f"{path}: no header line (line {header_number} holds numbers)"
        )
    if names[0].lower() != "time":
        raise WaveformError(
            f"{path}: first column is {names[0]}, not time"
        )
    indices = {name: _column_index(names, name, path) for name in columns}

    # Parse rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}: garbled row at line {number}: "
                f"{len(fields)} fields where the header has {len(names)}"
            )
        try:
            values = [float(field) for field in fields]
        except ValueError:
            token = next(field for field in fields if not _is_number(field))
            raise WaveformError(
                f"{path}: garbled row at line {number}: {token!r} is not a number"
            ) from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(
                f"{path}: garbled row at line {number}: value is not finite"
            )
        rows.append(values)

    # Check time axis
    if len(rows) < 3:
        raise WaveformError(
            f"{path}: only {len(rows)} points, at least 3 are needed"
        )
    data = np.array(rows)
    time = data[:, 0]
    backwards = np.flatnonzero(np.diff(time) <= 0)
    if backwards.size:
        row = backwards[0] + 1
        raise WaveformError(
            f"{path}: time not strictly increasing at line {numbered[row + 1][0]} "
            f"({time[row - 1]:.9g} s then {time[row]:.9g} s)"
        )

    selected = {name: data[:, index].copy() for name, index in indices.items()}
    return time.copy(), selected


def check_complete(time, t_stop):
    """Raise WaveformError if the record ends noticeably before t_stop."""
    tolerance = max(1e-3 * t_stop, 1e-12)
    if time[-1] < t_stop - tolerance:
        raise WaveformError(
            f"truncated record: last point at {time[-1]:.9g} s, "
            f"the run was to reach {t_stop:.9g} s"
        )


# Edges


def _arrays(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and value must be 1-D arrays of equal length")
    return time, value


def _crossing_segments(time, value, level, direction):
    time, value = _arrays(time, value)
    above = value >= level

    # Select sample pairs that change side
    if direction == "rise":
        segments = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "fall":
        segments = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")

    # Interpolate between the pair
    before = value[segments]
    after = value[segments + 1]
    fraction = (level - before) / (after - before)
    times = time[segments] + fraction * (time[segments + 1] - time[segments])
    return segments, times


def crossings(time, value, level, direction):
    """Times where value crosses level in the given direction ("rise" or "fall")."""
    return _crossing_segments(time, value, level, direction)[1]


def full_swing_edges(time, value, vdd, direction="rise"):
    """50% times of edges that swing from below 10% to above 90% of vdd, or back."""
    time, value = _arrays(time, value)
    if vdd <= 0:
        raise ValueError("vdd must be positive")

    # Classify samples as low, middle or high
    zone = np.zeros(value.size, dtype=int)
    zone[value < LOW_FRACTION * vdd] = -1
    zone[value > HIGH_FRACTION * vdd] = 1
    visited = np.flatnonzero(zone)
    sequence = zone[visited]

    # Find low-to-high or high-to-low passages
    start, end = (-1, 1) if direction == "rise" else (1, -1)
    passages = np.flatnonzero((sequence[:-1] == start) & (sequence[1:] == end))
    arrival = visited[passages + 1]

    # Take the last 50% crossing before each arrival
    segments, times = _crossing_segments(time, value, MID_FRACTION * vdd, direction)
    return times[np.searchsorted(segments, arrival) - 1]


def periods(rise_times):
    """Differences between successive rising edges."""
    return np.diff(np.asarray(rise_times, dtype=float))


def _period_edges(rise_times, first_period, count=1):
    if int(first_period) != first_period or first_period < 1:
        raise ValueError(f"first_period must be a whole number from 1, not {first_period}")
    rise_times = np.asarray(rise_times, dtype=float)
    needed = int(first_period) + count
    if rise_times.size < needed:
        plural = "s" if count > 1 else ""
        raise WaveformError(
            f"{rise_times.size} full-swing rising edges, but {needed} are needed "
            f"to measure {count} period{plural} from period {int(first_period)}"
        )
    return rise_times[int(first_period) - 1:]


def _pulse_widths(starts, ends):
    following = np.searchsorted(ends, starts, side="right")
    complete = following < ends.size
    return ends[following[complete]] - starts[complete]


# Figures


def frequency_from(rise_times, first_period):
    """Mean frequency in Hz over period first_period (1-based) and later ones."""
    edges = _period_edges(rise_times, first_period)
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(time, value, vdd, first_period, t_from=None):
    """Mean high time over period in percent, from period first_period on."""
    rises = full_swing_edges(time, value, vdd, "rise")
    if t_from is not None:
        rises = rises[rises > t_from]
    edges = _period_edges(rises, first_period)

    # Pair each rising edge with the next 50% fall
    falls = crossings(time, value, MID_FRACTION * vdd, "fall")
    following = np.searchsorted(falls, edges[:-1], side="right")
    high = falls[following] - edges[:-1]
    return float(100.0 * np.mean(high / np.diff(edges)))


def first_edge(time, value, vdd, t_enable):
    """Delay in seconds from t_enable to the first full-swing rising edge."""
    rises = full_swing_edges(time, value, vdd, "rise")
    later = rises[rises > t_enable]
    if not later.size:
        raise WaveformError(f"no full-swing rising edge after {t_enable:.9g} s")
    return float(later[0] - t_enable)


def period_error(rise_times, first_period, settled_count=2):
    """Worst |period / settled - 1| in percent from period first_period on.

    Returns the error and the 1-based number of the worst period. The settled
    period is the mean of the last settled_count periods, and at least one
    period before those must lie in the range.
    """
    if settled_count < 1:
        raise ValueError("settled_count must be at least 1")
    edges = _period_edges(rise_times, first_period, count=settled_count + 1)
    lengths = np.diff(edges)
    settled = np.mean(lengths[-settled_count:])
    errors = 100.0 * np.abs(lengths / settled - 1.0)
    worst = int(np.argmax(errors))
    return float(errors[worst]), int(first_period) + worst


def shortest_pulse(time, value, vdd, t_from):
    """Shortest high and low pulse widths at 50% after t_from, runts included."""
    level = MID_FRACTION * vdd
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[rises > t_from]
    falls = falls[falls > t_from]

    high = _pulse_widths(rises, falls)
    low = _pulse_widths(falls, rises)
    if not high.size:
        raise WaveformError(f"no complete high pulse after {t_from:.9g} s")
    if not low.size:
        raise WaveformError(f"no complete low pulse after {t_from:.9g} s")
    return float(high.min()), float(low.min())


def shortest_pulse_ratio(time, value, vdd, t_from, settled_count=2):
    """Shortest pulse after t_from over the settled half-period.

    The settled period is the mean of the last settled_count full-swing periods.
    A runt at wake-up or power-down shows as a ratio well under 1.
    """
    rises = full_swing_edges(time, value, vdd, "rise")
    rises = rises[rises > t_from]
    if rises.size < settled_count + 1:
        raise WaveformError(
            f"{rises.size} full-swing rising edges, but {settled_count + 1} are needed "
            "for a settled period"
        )
    settled = np.mean(np.diff(rises)[-settled_count:])
    return min(shortest_pulse(time, value, vdd, t_from)) / (0.5 * settled)


def fraction_of_supply(clock, supply, vdd):
    """Clock over its own supply, for records in which the supply moves.

    Logic on that supply reads the clock against half of the supply at that
    moment. Below a tenth of vdd the divisor is held at a tenth, so the clock
    of an unpowered circuit reads low rather than as noise over noise.
    """
    clock, supply = _arrays(clock, supply)
    return clock / np.maximum(supply, SUPPLY_FLOOR * vdd)


def last_high_pulse(time, value, vdd):
    """Width of the last high pulse at 50% with both edges in the record."""
    level = MID_FRACTION * vdd
    high = _pulse_widths(
        crossings(time, value, level, "rise"),
        crossings(time, value, level, "fall"),
    )
    if not high.size:
        raise WaveformError("no complete high pulse in the record")
    return float(high[-1])


def mean_over_periods(time, signal, rise_times, first_period):
    """Time average of signal from the edge starting first_period to the last edge."""
    time, signal = _arrays(time, signal)
    edges = _period_edges(rise_times, first_period)
    start, stop = edges[0], edges[-1]
    if start < time[0] or stop > time[-1]:
        raise WaveformError("averaging window lies outside the record")

    # Integrate with interpolated end points
    inside = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(window, time, signal)
    area = 0.5 * np.sum(np.diff(window) * (values[1:] + values[:-1]))
    return float(area / (stop - start))


# Command line


def _parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description="Print clock figures from an ngspice wrdata file as 'name = value' lines."
    )
    parser.add_argument("file", help="wrdata file with a header line")
    parser.add_argument("--vdd", type=float, required=True, help="supply voltage in V")
    parser.add_argument("--tstop", type=float, required=True, help="transient stop time in s")
    parser.add_argument("--column", default="v(clk)", help="clock column (default v(clk))")
    parser.add_argument(
        "--current", default="i(vdd)", help="supply current column for idd_ua (default i(vdd))"
    )
    parser.add_argument(
        "--from-period", type=int, default=4, help="first period counted, 1-based (default 4)"
    )
    parser.add_argument("--t-enable", type=float, default=0.0, help="enable time in s (default 0)")
    parser.add_argument(
        "--t-from",
        type=float,
        help="start of the pulse search for min_high_ns, min_low_ns and min_pulse_ratio "
        "in s (default --t-enable)",
    )
    parser.add_argument(
        "--supply-column",
        help="supply column; the clock is then judged as a fraction of it, for benches "
        "whose supply moves",
    )
    parser.add_argument(
        "--name",
        action="append",
        default=[],
        metavar="FIGURE=OUTNAME",
        help="print FIGURE under another name, can be repeated",
    )
    parser.add_argument(
        "figures", nargs="+", choices=FIGURES, metavar="FIGURE", help=", ".join(FIGURES)
    )
    arguments = parser.parse_args(argv)

    # Check values
    if arguments.vdd <= 0:
        parser.error("--vdd must be positive")
    if arguments.tstop <= 0:
        parser.error("--tstop must be positive")
    if arguments.from_period < 1:
        parser.error("--from-period must be 1 or more")
    if arguments.t_from is None:
        arguments.t_from = arguments.t_enable
    if arguments.supply_column and "idd_ua" in arguments.figures:
        parser.error("idd_ua needs a fixed supply, so it cannot go with --supply-column")

    # Collect renames
    arguments.output_names = {}
    for pair in arguments.name:
        figure, _, output = pair.partition("=")
        if figure not in FIGURES or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_.]*", output):
            parser.error(f"--name needs FIGURE=OUTNAME with a known figure, not {pair!r}")
        arguments.output_names[figure] = output
    return arguments


def _progress(message):
    print(f"waveform: {message}", file=sys.stderr)


def _measure(arguments):
    wanted = [arguments.column]
    if "idd_ua" in arguments.figures:
        wanted.append(arguments.current)
    if arguments.supply_column:
        wanted.append(arguments.supply_column)

    # Load record
    time, columns = load(arguments.file, wanted)
    _progress(f"read {time.size} points from {arguments.file}")
    check_complete(time, arguments.tstop)
    clock = columns[arguments.column]
    vdd = arguments.vdd

    # Scale the clock to its own supply
    if arguments.supply_column:
        clock = fraction_of_supply(clock, columns[arguments.supply_column], vdd)
        vdd = 1.0
        _progress(f"clock judged as a fraction of {arguments.supply_column}")
    first_period = arguments.from_period

    # Find full-swing rising edges
    rises = full_swing_edges(time, clock, vdd, "rise")
    rises = rises[rises > arguments.t_enable]
    _progress(f"{rises.size} full-swing rising edges after {arguments.t_enable:.9g} s")

    # Compute figures
    results = []
    for figure in arguments.figures:
        if figure == "f_mhz":
            value = frequency_from(rises, first_period) / 1e6
        elif figure == "edges":
            value = int(rises.size)
        elif figure == "duty_pct":
            value = duty_cycle(time, clock, vdd, first_period, t_from=arguments.t_enable)
        elif figure == "first_edge_ns":
            value = first_edge(time, clock, vdd, arguments.t_enable) * 1e9
        elif figure == "period_error_pct":
            value, worst = period_error(rises, first_period)
            _progress(f"worst period is number {worst}")
        elif figure == "idd_ua":
            mean = mean_over_periods(time, columns[arguments.current], rises, first_period)

            # Require a delivering source, because ngspice counts current into
            # the positive terminal, so a supply that powers the circuit reads negative.
            if mean >= 0:
                raise WaveformError(
                    f"mean of {arguments.current} is {mean:.6g} A, "
                    "so the source does not deliver current"
                )
            value = -mean * 1e6
        elif figure == "min_high_ns":
            value = shortest_pulse(time, clock, vdd, arguments.t_from)[0] * 1e9
        elif figure == "min_low_ns":
            value = shortest_pulse(time, clock, vdd, arguments.t_from)[1] * 1e9
        elif figure == "min_pulse_ratio":
            value = shortest_pulse_ratio(time, clock, vdd, arguments.t_from)
        else:
            value = last_high_pulse(time, clock, vdd) * 1e9
        if not math.isfinite(value):
            raise WaveformError(f"{figure} is not a finite number")
        results.append((arguments.output_names.get(figure, figure), value))
    return results


def main(argv=None):
    arguments = _parse_arguments(argv)
    try:
        results = _measure(arguments)
    except WaveformError as error:
        print(f"waveform: error: {error}", file=sys.stderr)
        return 1

    # Print figures only when all of them were computed
    for name, value in results:
        text = str(value) if isinstance(value, int) else f"{value:.9g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
