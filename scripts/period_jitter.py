#!/usr/bin/env python3
"""RMS period jitter of a clock record."""

import argparse
import math
import sys

import numpy as np

import waveform
from waveform import WaveformError

CONFIDENCE = 0.95


def normal_quantile(probability):
    """Quantile of the standard normal distribution (Acklam's rational form)."""
    if not 0 < probability < 1:
        raise ValueError(f"probability must lie between 0 and 1, not {probability}")
    a = (-3.969683028665376e01, 2.209460984245205e02, -2.759285104469687e02,
         1.383577518672690e02, -3.066479806614716e01, 2.506628277459239e00)
    b = (-5.447609879822406e01, 1.615858368580409e02, -1.556989798598866e02,
         6.680131188771972e01, -1.328068155288572e01)
    c = (-7.784894002430293e-03, -3.223964580411365e-01, -2.400758277161838e00,
         -2.549732539343734e00, 4.374664141464968e00, 2.938163982698783e00)
    d = (7.784695709041462e-03, 3.224671290700398e-01, 2.445134137142996e00,
         3.754408661907416e00)
    low = 0.02425

    # Tails, then the central region
    if probability < low or probability > 1 - low:
        tail = min(probability, 1 - probability)
        q = math.sqrt(-2 * math.log(tail))
        value = (((((c[0] * q + c[1]) * q + c[2]) * q + c[3]) * q + c[4]) * q + c[5]) / \
            ((((d[0] * q + d[1]) * q + d[2]) * q + d[3]) * q + 1)
        return value if probability < low else -value
    q = probability - 0.5
    r = q * q
    return (((((a[0] * r + a[1]) * r + a[2]) * r + a[3]) * r + a[4]) * r + a[5]) * q / \
        (((((b[0] * r + b[1]) * r + b[2]) * r + b[3]) * r + b[4]) * r + 1)


def chi_square_quantile(probability, freedom):
    """Chi-square quantile by the Wilson-Hilferty cube, within 1% from 30 degrees."""
    if freedom < 1:
        raise ValueError(f"degrees of freedom must be at least 1, not {freedom}")
    z = normal_quantile(probability)
    spread = 2.0 / (9.0 * freedom)
    return freedom * (1 - spread + z * math.sqrt(spread)) ** 3


def period_jitter(rise_times, count, confidence=CONFIDENCE):
    """Mean period, RMS period jitter and its confidence interval over count periods.

    The interval takes the periods as independent Gaussian draws.
    """
    rise_times = np.asarray(rise_times, dtype=float)
    if int(count) != count or count < 2:
        raise ValueError(f"count must be a whole number from 2, not {count}")
    count = int(count)
    if rise_times.size < count + 1:
        raise WaveformError(
            f"{rise_times.size} rising edges give {max(rise_times.size - 1, 0)} periods, "
            f"{count} are needed"
        )

    # Periods and their spread
    periods = waveform.periods(rise_times[: count + 1])
    if np.any(periods <= 0):
        raise WaveformError("rising edges are not in time order")
    mean = float(np.mean(periods))
    rms = float(np.std(periods, ddof=1))

    # Chi-square interval on the standard deviation
    freedom = count - 1
    tail = (1 - confidence) / 2
    low = rms * math.sqrt(freedom / chi_square_quantile(1 - tail, freedom))
    high = rms * math.sqrt(freedom / chi_square_quantile(tail, freedom))
    return mean, rms, low, high


def _parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description="Print the RMS period jitter of CLK with its confidence interval "
        "as 'name = value' lines."
    )
    parser.add_argument("record", help="wrdata file with time and v(clk)")
    parser.add_argument("--column", default="v(clk)", help="clock column (default v(clk))")
    parser.add_argument("--vdd", type=float, required=True, help="supply of the clock, V")
    parser.add_argument("--t-from", type=float, required=True,
                        help="first rising edge counted, after this time, s")
    parser.add_argument("--periods", type=int, required=True,
                        help="periods counted; fewer in the record is an error")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = _parse_arguments(argv)
    try:
        # Edges after the settling time
        print(f"period_jitter: reading {arguments.record}", file=sys.stderr)
        time, columns = waveform.load(arguments.record, arguments.column)
        edges = waveform.full_swing_edges(time, columns[arguments.column], arguments.vdd)
        edges = edges[edges >= arguments.t_from]
        print(f"period_jitter: {edges.size} rising edges after {arguments.t_from:g} s",
              file=sys.stderr)
        mean, rms, low, high = period_jitter(edges, arguments.periods)
    except (WaveformError, ValueError) as error:
        print(f"period_jitter: error: {error}", file=sys.stderr)
        return 1

    print(f"periods = {arguments.periods}")
    print(f"period_ns = {mean * 1e9:.4f}")
    print(f"period_jitter_ps = {rms * 1e12:.2f}")
    print(f"period_jitter_pct = {rms / mean * 100:.4f}")
    print(f"period_jitter_low_pct = {low / mean * 100:.4f}")
    print(f"period_jitter_high_pct = {high / mean * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
