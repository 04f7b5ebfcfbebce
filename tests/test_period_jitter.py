"""Period jitter measurement tests."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import period_jitter
from test_waveform import clock_record, write_wrdata
from waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "period_jitter.py"
VDD = 1.2
NS = 1e-9
FIGURE_LINE = re.compile(r"([A-Za-z_][A-Za-z0-9_.]*) = (\S+)")


def alternating_periods(count, mean=250 * NS, step=0.5 * NS):
    """Four settling periods, then count periods of mean + step and mean - step in turn."""
    settling = [400 * NS, 300 * NS, 280 * NS, 260 * NS]
    signs = np.where(np.arange(count) % 2 == 0, 1.0, -1.0)
    return np.concatenate((settling, mean + step * signs))


def run_script(*arguments):
    done = subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        capture_output=True,
        text=True,
        check=False,
    )
    figures = {name: float(value) for name, value in FIGURE_LINE.findall(done.stdout)}
    return done, figures


# Known answers


def test_alternating_periods_give_their_spread(tmp_path):
    count = 100
    time, value, rises, _ = clock_record(alternating_periods(count), duty=0.5)
    write_wrdata(tmp_path / "clk.txt", time, {"v(clk)": value})
    t_from = rises[4] - 1 * NS

    done, figures = run_script(tmp_path / "clk.txt", "--vdd", VDD, "--t-from", t_from,
                               "--periods", count)
    assert done.returncode == 0, done.stderr

    # Sample deviation of +-0.5 ns over 100 periods, against 250 ns
    expected_pct = 0.5 * math.sqrt(count / (count - 1)) / 250 * 100
    assert figures["period_ns"] == pytest.approx(250, rel=1e-5)
    assert figures["period_jitter_pct"] == pytest.approx(expected_pct, rel=1e-3)
    assert figures["period_jitter_ps"] == pytest.approx(expected_pct / 100 * 250e3, rel=1e-3)
    assert figures["periods"] == count


def test_settling_periods_are_left_out(tmp_path):
    time, value, rises, _ = clock_record(alternating_periods(20), duty=0.5)
    write_wrdata(tmp_path / "clk.txt", time, {"v(clk)": value})

    # From the first edge the 400 ns period enters and the spread is far larger
    _, settled = run_script(tmp_path / "clk.txt", "--vdd", VDD, "--t-from", rises[4] - NS,
                            "--periods", 20)
    _, unsettled = run_script(tmp_path / "clk.txt", "--vdd", VDD, "--t-from", 0,
                              "--periods", 20)
    assert settled["period_jitter_pct"] == pytest.approx(0.2052, rel=1e-3)
    assert unsettled["period_jitter_pct"] > 10 * settled["period_jitter_pct"]


def test_quantiles_match_tables():
    assert period_jitter.normal_quantile(0.975) == pytest.approx(1.959964, abs=1e-6)
    assert period_jitter.normal_quantile(0.01) == pytest.approx(-2.326348, abs=1e-6)
    assert period_jitter.chi_square_quantile(0.975, 100) == pytest.approx(129.561, rel=2e-3)
    assert period_jitter.chi_square_quantile(0.025, 100) == pytest.approx(74.222, rel=2e-3)


def test_interval_over_101_periods():
    periods = alternating_periods(101)[4:]
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    mean, rms, low, high = period_jitter.period_jitter(edges, 101)

    assert mean == pytest.approx(250 * NS + 0.5 * NS / 101, rel=1e-9)
    assert rms == pytest.approx(np.std(periods, ddof=1), rel=1e-9)
    assert low == pytest.approx(rms * math.sqrt(100 / 129.561), rel=2e-3)
    assert high == pytest.approx(rms * math.sqrt(100 / 74.222), rel=2e-3)


# Inputs that must fail


def test_too_few_periods_fail(tmp_path):
    time, value, rises, _ = clock_record(alternating_periods(10), duty=0.5)
    write_wrdata(tmp_path / "clk.txt", time, {"v(clk)": value})

    done, figures = run_script(tmp_path / "clk.txt", "--vdd", VDD, "--t-from", rises[4] - NS,
                               "--periods", 11)
    assert done.returncode == 1
    assert "11 are needed" in done.stderr
    assert "period_jitter_pct" not in figures


def test_garbled_record_fails():
    done, figures = run_script(CASES / "garbled_token.txt", "--vdd", VDD, "--t-from", 0,
                               "--periods", 2)
    assert done.returncode == 1
    assert "garbled row" in done.stderr
    assert not figures


def test_missing_record_fails(tmp_path):
    done, figures = run_script(tmp_path / "absent.txt", "--vdd", VDD, "--t-from", 0,
                               "--periods", 2)
    assert done.returncode == 1
    assert "cannot read" in done.stderr
    assert not figures


def test_bad_count_is_refused():
    with pytest.raises(ValueError):
        period_jitter.period_jitter(np.arange(10.0), 1)
    with pytest.raises(WaveformError):
        period_jitter.period_jitter(np.arange(10.0), 20)
