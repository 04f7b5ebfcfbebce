"""Waveform measurement tests."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import waveform
from waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "waveform.py"
VDD = 1.2
EDGE = 50e-12
NS = 1e-9
FIGURE_LINE = re.compile(r"([A-Za-z_][A-Za-z0-9_.]*) = (\S+)")


# Synthetic clock records


def pulse_corners(rise, fall, peak=1.0, vdd=VDD, edge=EDGE):
    """Corners of one pulse with its 50% crossings at rise and fall.

    Every ramp has the slope of a full swing in edge seconds, so a runt
    (peak below 1) has shorter ramps.
    """
    lead = (peak - 0.5) * edge
    return [
        (rise - 0.5 * edge, 0.0),
        (rise + lead, peak * vdd),
        (fall - lead, peak * vdd),
        (fall + 0.5 * edge, 0.0),
    ]


def sample_times(corners, t_stop, seed, fine=10e-12, coarse=20e-9):
    """Uneven time points, fine on the ramps and growing away from them."""
    rng = np.random.default_rng(seed)
    ramps = [
        (start[0], stop[0])
        for start, stop in zip(corners, corners[1:])
        if start[1] != stop[1]
    ]
    ramp_start = np.array([ramp[0] for ramp in ramps])
    ramp_stop = np.array([ramp[1] for ramp in ramps])

    # March like a variable-step solver
    times = [0.0]
    while times[-1] < t_stop:
        now = times[-1]
        index = np.searchsorted(ramp_start, now, side="right")
        if index and now < ramp_stop[index - 1]:
            step = fine
        else:
            since = now - ramp_stop[index - 1] if index else np.inf
            until = ramp_start[index] - now if index < ramp_start.size else np.inf

            # Approach a ramp cautiously so that no ramp is ever stepped over
            step = min(fine + since, fine + 0.8 * until, coarse)
        times.append(now + step * rng.uniform(0.8, 1.2))

    # End exactly at t_stop
    times[-1] = t_stop
    if t_stop - times[-2] < 1e-12:
        del times[-2]
    return np.array(times)


def clock_record(period_list, duty, t_first=100 * NS, tail=250 * NS, runts=(), seed=1):
    """Sampled clock with the given periods and duty, plus optional runt pulses.

    Each runt is (50% rise time, 50% width, peak as a fraction of VDD).
    Returns time, value and the 50% rise and fall times of the full pulses.
    """
    period_list = np.asarray(period_list, dtype=float)
    rises = t_first + np.concatenate(([0.0], np.cumsum(period_list)))
    falls = rises + duty * np.append(period_list, period_list[-1])
    t_stop = rises[-1] + tail

    # Collect corners
    corners = [(0.0, 0.0), (t_stop, 0.0)]
    for rise, fall in zip(rises, falls):
        corners += pulse_corners(rise, fall)
    for rise, width, peak in runts:
        corners += pulse_corners(rise, rise + width, peak)
    corners.sort()

    time = sample_times(corners, t_stop, seed)
    corner_time, corner_value = zip(*corners)
    value = np.interp(time, corner_time, corner_value)
    return time, value, rises, falls


def write_wrdata(path, time, columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f"{number: .8e} " for number in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def supply_current(value):
    """Supply current as ngspice reports it, 100 uA plus 20 uA while the clock is high."""
    return -(100e-6 + 20e-6 * value / VDD)


CLEAN = {"periods": [250 * NS] * 9, "duty": 0.47}
UNEQUAL = {"periods": np.array([400, 300, 280, 251, 253, 262.5, 250.5, 250, 250]) * NS, "duty": 0.5}
RUNT_RISE = 100 * NS + 4 * 250 * NS + 125 * NS + 40 * NS
RUNT = {"periods": [250 * NS] * 7, "duty": 0.5, "runts": [(RUNT_RISE, 2 * NS, 0.8)]}


def write_case_files(directory):
    """Write the case files in tests/cases."""
    directory = Path(directory)

    # Write clean and truncated clocks
    time, value, _, _ = clock_record(CLEAN["periods"], CLEAN["duty"])
    write_wrdata(
        directory / "clean_4mhz_47pct.txt",
        time,
        {"v(clk)": value, "i(vdd)": supply_current(value)},
    )
    kept = time <= 1.3e-6
    write_wrdata(
        directory / "truncated.txt",
        time[kept],
        {"v(clk)": value[kept], "i(vdd)": supply_current(value[kept])},
    )

    # Write unequal periods and runt
    time, value, _, _ = clock_record(UNEQUAL["periods"], UNEQUAL["duty"], seed=2)
    write_wrdata(directory / "unequal_periods.txt", time, {"v(xdut.clk)": value})
    time, value, _, _ = clock_record(RUNT["periods"], RUNT["duty"], runts=RUNT["runts"], seed=3)
    write_wrdata(directory / "runt.txt", time, {"v(clk)": value})

    # Write garbled records
    time, value, _, _ = clock_record([250 * NS] * 3, 0.5, seed=4)
    write_wrdata(directory / "garbled_token.txt", time, {"v(clk)": value})
    lines = (directory / "garbled_token.txt").read_text().splitlines()
    short = list(lines)
    lines[40] = lines[40].split()[0].join([" ", "  undefined"])
    short[60] = " " + short[60].split()[0]
    (directory / "garbled_token.txt").write_text("\n".join(lines) + "\n")
    (directory / "garbled_short_row.txt").write_text("\n".join(short) + "\n")


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        capture_output=True,
        text=True,
        check=False,
    )


def figure_lines(stdout):
    lines = stdout.splitlines()
    matches = [FIGURE_LINE.fullmatch(line) for line in lines]
    assert all(matches), f"malformed figure lines: {lines}"
    return {match.group(1): float(match.group(2)) for match in matches}


# Case files


def test_case_files_are_small_and_described():
    readme = (CASES / "README.md").read_text()
    files = sorted(CASES.glob("*.txt"))
    assert len(files) == 6
    for path in files:
        assert path.stat().st_size < 50_000, path.name
        assert path.name in readme


# Crossings and edges


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert waveform.crossings(time, value, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert waveform.crossings(time, value, 0.25, "fall") == pytest.approx([1.75, 3.75])
    with pytest.raises(ValueError):
        waveform.crossings(time, value, 0.5, "up")


def test_clean_case_period_and_duty():
    time, columns = waveform.load(CASES / "clean_4mhz_47pct.txt", ["v(clk)"])
    clock = columns["v(clk)"]
    rises = waveform.full_swing_edges(time, clock, VDD, "rise")
    falls = waveform.full_swing_edges(time, clock, VDD, "fall")

    assert rises.size == 10 and falls.size == 10
    assert rises[0] == pytest.approx(100 * NS, rel=1e-4)
    assert falls[0] == pytest.approx(217.5 * NS, rel=1e-4)
    assert waveform.periods(rises) == pytest.approx(np.full(9, 250 * NS), rel=1e-4)
    assert waveform.frequency_from(rises, 4) == pytest.approx(4.0e6, rel=1e-3)
    assert waveform.duty_cycle(time, clock, VDD, 4) == pytest.approx(47.0, rel=1e-3)


@pytest.mark.parametrize(
    "period, duty",
    [(250 * NS, 0.47), (250 * NS, 0.53), (125 * NS, 0.30), (500 * NS, 0.70)],
)
def test_generated_period_and_duty(period, duty):
    time, value, rises, _ = clock_record([period] * 8, duty, seed=5)
    found = waveform.full_swing_edges(time, value, VDD)

    assert found == pytest.approx(rises, rel=1e-6)
    assert waveform.frequency_from(found, 4) == pytest.approx(1 / period, rel=1e-3)
    assert waveform.duty_cycle(time, value, VDD, 4) == pytest.approx(100 * duty, rel=1e-3)


def test_edges_without_full_swing_are_ignored():
    time, value, rises, _ = clock_record([250 * NS] * 4, 0.5, t_first=200 * NS)

    # Start at mid-supply so the first rise lacks a low level before it
    value = np.where(time < 100 * NS, 0.6, value)
    found = waveform.full_swing_edges(time, value, VDD)
    assert found == pytest.approx(rises, rel=1e-6)
    assert waveform.full_swing_edges(time, np.full(time.size, 0.6), VDD).size == 0


# Period error


@pytest.mark.parametrize(
    "lengths, worst, error",
    [
        ([400, 300, 280, 262.5, 251, 250.5, 250, 250], 4, 5.0),
        ([400, 300, 280, 250.5, 251, 262.5, 250, 250], 6, 5.0),
        ([400, 300, 280, 251, 237.5, 250.5, 250, 250], 5, 5.0),
    ],
    ids=["worst-first", "worst-last", "worst-short"],
)
def test_period_error_picks_worst(lengths, worst, error):
    time, value, _, _ = clock_record(np.array(lengths) * NS, 0.5, seed=6)
    rises = waveform.full_swing_edges(time, value, VDD)
    found, number = waveform.period_error(rises, 4)

    assert number == worst
    assert found == pytest.approx(error, rel=1e-3)


def test_period_error_case_file():
    time, columns = waveform.load(CASES / "unequal_periods.txt", ["v(xdut.clk)"])
    rises = waveform.full_swing_edges(time, columns["v(xdut.clk)"], VDD)
    found, number = waveform.period_error(rises, 4)

    assert number == 6
    assert found == pytest.approx(5.0, rel=1e-3)


def test_period_error_needs_periods_before_settled():
    rises = np.arange(6) * 250 * NS
    with pytest.raises(WaveformError, match="rising edges"):
        waveform.period_error(rises, 4)
    assert waveform.period_error(np.arange(7) * 250 * NS, 4)[0] == pytest.approx(0.0, abs=1e-9)


# Pulses


def test_runt_found_by_shortest_pulse_only():
    time, columns = waveform.load(CASES / "runt.txt", ["v(clk)"])
    clock = columns["v(clk)"]

    assert waveform.full_swing_edges(time, clock, VDD, "rise").size == 8
    assert waveform.full_swing_edges(time, clock, VDD, "fall").size == 8
    assert waveform.crossings(time, clock, 0.5 * VDD, "rise").size == 9

    high, low = waveform.shortest_pulse(time, clock, VDD, 0.0)
    assert high == pytest.approx(2 * NS, rel=1e-3)
    assert low == pytest.approx(40 * NS, rel=1e-3)

    # Runt lies in a low phase, so the full-swing figures do not move
    assert waveform.duty_cycle(time, clock, VDD, 4) == pytest.approx(50.0, rel=1e-3)
    rises = waveform.full_swing_edges(time, clock, VDD)
    assert waveform.frequency_from(rises, 4) == pytest.approx(4e6, rel=1e-3)


def test_pulse_ratio_flags_runt():
    time, columns = waveform.load(CASES / "runt.txt", ["v(clk)"])
    clock = columns["v(clk)"]

    assert waveform.shortest_pulse_ratio(time, clock, VDD, 0.0) == pytest.approx(2 / 125, rel=1e-2)
    later = waveform.shortest_pulse_ratio(time, clock, VDD, RUNT_RISE + 1 * NS)
    assert later == pytest.approx(83 / 125, rel=1e-2)


def test_pulse_ratio_of_clean_clock():
    time, columns = waveform.load(CASES / "clean_4mhz_47pct.txt", ["v(clk)"])
    ratio = waveform.shortest_pulse_ratio(time, columns["v(clk)"], VDD, 0.0)
    assert ratio == pytest.approx(0.94, rel=1e-3)


def test_shortest_pulse_after_start_time():
    time, columns = waveform.load(CASES / "runt.txt", ["v(clk)"])
    high, low = waveform.shortest_pulse(time, columns["v(clk)"], VDD, RUNT_RISE + 1 * NS)
    assert high == pytest.approx(125 * NS, rel=1e-3)
    assert low == pytest.approx(83 * NS, rel=1e-3)


def test_first_edge_and_last_high_pulse():
    time, columns = waveform.load(CASES / "clean_4mhz_47pct.txt", ["v(clk)"])
    clock = columns["v(clk)"]

    assert waveform.first_edge(time, clock, VDD, 20 * NS) == pytest.approx(80 * NS, rel=1e-3)
    assert waveform.first_edge(time, clock, VDD, 120 * NS) == pytest.approx(230 * NS, rel=1e-3)
    assert waveform.last_high_pulse(time, clock, VDD) == pytest.approx(117.5 * NS, rel=1e-3)
    with pytest.raises(WaveformError, match="no full-swing rising edge"):
        waveform.first_edge(time, clock, VDD, 2.4e-6)


def test_last_high_pulse_skips_open_pulse():
    time, value, _, falls = clock_record([250 * NS] * 3, 0.4, tail=200 * NS)
    open_end = time < falls[-1] - 10 * NS
    width = waveform.last_high_pulse(time[open_end], value[open_end], VDD)
    assert width == pytest.approx(100 * NS, rel=1e-3)



def dip_record(seed=8):
    """A 4 MHz clock whose high pulse from 850 ns rides a supply dip to 0.3 V.

    The supply falls from 1.0 us to 1.1 us, stays at 0.3 V until 1.3 us and is
    back at 1.2 V at 1.4 us. The clock follows its supply while high and falls
    at 1.36 us, so against a fixed 0.6 V it shows a 26.7 ns piece after the dip.
    """
    rises = [100, 350, 600, 850, 1485, 1735, 1985, 2235]
    falls = [225, 475, 725, 1360, 1610, 1860, 2110, 2360]
    t_stop = 2.5e-6
    corners = [(0.0, 0.0), (t_stop, 0.0)]
    for rise, fall in zip(rises, falls):
        corners += pulse_corners(rise * NS, fall * NS, vdd=1.0)
    corners.sort()

    time = sample_times(corners, t_stop, seed)
    shape = np.interp(time, *zip(*corners))
    supply = np.interp(time, [0, 1.0e-6, 1.1e-6, 1.3e-6, 1.4e-6], [VDD, VDD, 0.3, 0.3, VDD])
    return time, shape * supply, supply


def test_fraction_of_supply_floors_the_divisor():
    fraction = waveform.fraction_of_supply([0.0, 0.06, 0.6], [0.0, 0.01, 1.2], VDD)
    assert fraction == pytest.approx([0.0, 0.5, 0.5])


def test_cli_pulse_search_start():
    arguments = (CASES / "runt.txt", "--vdd", VDD, "--tstop", 2.0e-6, "min_pulse_ratio")
    whole = figure_lines(run_cli(*arguments).stdout)
    later = figure_lines(run_cli(*arguments, "--t-from", RUNT_RISE + 1 * NS).stdout)

    assert whole["min_pulse_ratio"] == pytest.approx(2 / 125, rel=1e-2)
    assert later["min_pulse_ratio"] == pytest.approx(83 / 125, rel=1e-2)


def test_cli_judges_clock_against_its_supply(tmp_path):
    time, clock, supply = dip_record()
    path = tmp_path / "dip.txt"
    write_wrdata(path, time, {"v(clk)": clock, "v(vdd)": supply})
    arguments = (path, "--vdd", VDD, "--tstop", 2.5e-6, "min_high_ns", "min_pulse_ratio")

    # Read against a fixed half supply, the dip splits the high pulse
    fixed = run_cli(*arguments)
    assert fixed.returncode == 0, fixed.stderr
    figures = figure_lines(fixed.stdout)
    assert figures["min_high_ns"] == pytest.approx(1360 - 1000 * (1.3 + 0.1 / 3), rel=1e-2)
    assert figures["min_pulse_ratio"] == pytest.approx(26.67 / 125, rel=1e-2)

    # Read against its own supply, it stays one 510 ns pulse
    scaled = run_cli(*arguments, "--supply-column", "v(vdd)")
    assert scaled.returncode == 0, scaled.stderr
    assert "clock judged as a fraction of v(vdd)" in scaled.stderr
    figures = figure_lines(scaled.stdout)
    assert figures["min_high_ns"] == pytest.approx(125, rel=1e-3)
    assert figures["min_pulse_ratio"] == pytest.approx(1.0, rel=1e-3)


def test_cli_refuses_supply_current_with_moving_supply():
    result = run_cli(
        CASES / "clean_4mhz_47pct.txt", "--vdd", VDD, "--tstop", 2.6e-6,
        "--supply-column", "i(vdd)", "idd_ua",
    )
    assert result.returncode == 2
    assert "cannot go with --supply-column" in result.stderr

# Averages


def test_mean_over_periods_of_linear_signal():
    time = np.cumsum(np.random.default_rng(7).uniform(0.05, 0.3, 40))
    signal = 3.0 - 0.5 * time
    rise_times = [1.05, 2.3, 3.7, 4.15]

    mean = waveform.mean_over_periods(time, signal, rise_times, 2)
    assert mean == pytest.approx(3.0 - 0.5 * (2.3 + 4.15) / 2, rel=1e-12)


def test_mean_over_periods_of_supply_current():
    time, columns = waveform.load(CASES / "clean_4mhz_47pct.txt", ["v(clk)", "i(vdd)"])
    rises = waveform.full_swing_edges(time, columns["v(clk)"], VDD)
    mean = waveform.mean_over_periods(time, columns["i(vdd)"], rises, 4)
    assert mean == pytest.approx(-109.4e-6, rel=1e-3)


# Figures without enough edges


def test_figures_refuse_too_few_edges():
    time, value, rises, _ = clock_record([250 * NS] * 3, 0.5)
    with pytest.raises(WaveformError):
        waveform.frequency_from(rises, 4)
    with pytest.raises(WaveformError):
        waveform.duty_cycle(time, value, VDD, 4)
    with pytest.raises(WaveformError):
        waveform.mean_over_periods(time, value, rises, 4)
    with pytest.raises(WaveformError):
        waveform.shortest_pulse(time, value, VDD, 2 * 1e-6)
    assert waveform.frequency_from(rises, 3) == pytest.approx(4e6, rel=1e-9)


# Reading


def test_load_finds_column_spellings(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(" time v(XDUT.X1.N) vdd#branch\n 0 0 -1\n 1e-9 1 -2\n 2e-9 2 -3\n")
    time, columns = waveform.load(path, ["v(xdut.x1.n)", "i(vdd)"])

    assert time == pytest.approx([0, 1e-9, 2e-9])
    assert columns["v(xdut.x1.n)"] == pytest.approx([0, 1, 2])
    assert columns["i(vdd)"] == pytest.approx([-1, -2, -3])


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "cannot read"),
        ("", "empty file"),
        ("\n  \n", "empty file"),
        ("0 0\n1 1\n2 2\n", "no header"),
        ("v(clk) time\n0 0\n1 1\n2 2\n", "first column"),
        ("time v(out)\n0 0\n1 1\n2 2\n", "no column v(clk)"),
        ("time v(clk)\n0 0\n1e-9 1\n1e-9 1\n", "not strictly increasing at line 4"),
        ("time v(clk)\n0 0\n1e-9 1\n", "only 2 points"),
        ("time v(clk)\n0 0\n1e-9 nan\n2e-9 1\n", "not finite"),
    ],
    ids=[
        "missing", "empty", "blank", "no-header", "no-time",
        "no-column", "backwards", "short", "nan",
    ],
)
def test_load_rejects_bad_records(tmp_path, text, message):
    path = tmp_path / "record.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(WaveformError, match=re.escape(message)):
        waveform.load(path, ["v(clk)"])


@pytest.mark.parametrize(
    "name, message",
    [
        ("garbled_token.txt", "garbled row at line 41: 'undefined' is not a number"),
        ("garbled_short_row.txt", "garbled row at line 61: 1 fields where the header has 2"),
    ],
)
def test_garbled_files_fail(name, message):
    with pytest.raises(WaveformError, match=re.escape(message)):
        waveform.load(CASES / name, ["v(clk)"])

    result = run_cli(CASES / name, "--vdd", VDD, "--tstop", 1e-6, "f_mhz", "edges")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "waveform: error: " in result.stderr and "garbled row" in result.stderr


def test_truncated_record_fails():
    time, _ = waveform.load(CASES / "truncated.txt", ["v(clk)"])
    with pytest.raises(WaveformError, match="truncated record"):
        waveform.check_complete(time, 2.6e-6)
    waveform.check_complete(time, time[-1] * 1.0005)

    result = run_cli(CASES / "truncated.txt", "--vdd", VDD, "--tstop", 2.6e-6, "edges", "idd_ua")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "waveform: error: truncated record" in result.stderr


# Command line


def test_cli_end_to_end():
    result = run_cli(
        CASES / "clean_4mhz_47pct.txt",
        "--vdd", VDD,
        "--tstop", 2.6e-6,
        "--from-period", 4,
        "--t-enable", 20e-9,
        "--name", "f_mhz=f_mid_mhz",
        "f_mhz", "edges", "duty_pct", "idd_ua", "first_edge_ns",
        "period_error_pct", "last_high_ns", "min_high_ns", "min_low_ns",
    )
    assert result.returncode == 0, result.stderr
    assert "waveform: read " in result.stderr

    figures = figure_lines(result.stdout)
    assert list(figures) == [
        "f_mid_mhz", "edges", "duty_pct", "idd_ua", "first_edge_ns",
        "period_error_pct", "last_high_ns", "min_high_ns", "min_low_ns",
    ]
    assert "edges = 10" in result.stdout.splitlines()
    assert figures["f_mid_mhz"] == pytest.approx(4.0, rel=1e-3)
    assert figures["duty_pct"] == pytest.approx(47.0, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(109.4, rel=1e-3)
    assert figures["first_edge_ns"] == pytest.approx(80.0, rel=1e-3)
    assert figures["period_error_pct"] < 0.01
    assert figures["last_high_ns"] == pytest.approx(117.5, rel=1e-3)
    assert figures["min_high_ns"] == pytest.approx(117.5, rel=1e-3)
    assert figures["min_low_ns"] == pytest.approx(132.5, rel=1e-3)


def test_cli_reports_worst_period():
    result = run_cli(
        CASES / "unequal_periods.txt", "--vdd", VDD, "--tstop", 2.8e-6,
        "--column", "v(xdut.clk)", "period_error_pct",
    )
    assert result.returncode == 0, result.stderr
    assert figure_lines(result.stdout)["period_error_pct"] == pytest.approx(5.0, rel=1e-3)
    assert "worst period is number 6" in result.stderr


def test_cli_prints_nothing_when_one_figure_fails(tmp_path):
    time = np.linspace(0, 1e-6, 50)
    path = tmp_path / "flat.txt"
    write_wrdata(path, time, {"v(clk)": np.zeros(time.size)})

    result = run_cli(path, "--vdd", VDD, "--tstop", 1e-6, "edges", "f_mhz")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "waveform: error: 0 full-swing rising edges" in result.stderr


def test_cli_rejects_absorbed_current(tmp_path):
    time, value, _, _ = clock_record(CLEAN["periods"], CLEAN["duty"])
    path = tmp_path / "absorbing.txt"
    write_wrdata(path, time, {"v(clk)": value, "i(vdd)": -supply_current(value)})

    result = run_cli(path, "--vdd", VDD, "--tstop", 2.6e-6, "idd_ua")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "does not deliver current" in result.stderr
