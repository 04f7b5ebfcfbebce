"""Trim logic bench tests."""

from pathlib import Path

import pytest

import logic_bench
from logic_bench import BenchError

CASES = Path(__file__).resolve().parent / "cases"


# Probe outputs of a straight frequency table


def linear_frequency(code):
    return 6.0e6 - 3.0e4 * code


def write_case_files(directory):
    """Write the probe case files in tests/cases."""
    directory = Path(directory)
    head = [
        "# written by write_case_files in tests/test_logic_bench.py",
        "case probe target 4137 window 1024 scale 1.000000 aim 4040 kHz clk_ref 1000 kHz temp 27.000000 vdd 1.200000",
    ]
    tail = ["reset_unknowns probe 0", "end probe checks 0 misses 0"]
    rows = [f"frequency {code} {linear_frequency(code):.9e}" for code in range(128)]

    # Write the full table, one with code 77 left out and one with an infinite value
    (directory / "logic_probe_linear.log").write_text("\n".join(head + rows + tail) + "\n")
    short = rows[:77] + rows[78:]
    (directory / "logic_probe_missing_code.log").write_text("\n".join(head + short + tail) + "\n")
    infinite = rows[:90] + ["frequency 90 inf"] + rows[91:]
    (directory / "logic_probe_infinite.log").write_text("\n".join(head + infinite + tail) + "\n")


def read_case(name):
    return (CASES / name).read_text()


def test_case_files_are_current(tmp_path):
    write_case_files(tmp_path)
    for path in tmp_path.iterdir():
        assert path.read_text() == read_case(path.name), path.name


# Frequencies and placement


def test_probe_gives_every_code():
    frequencies = logic_bench.parse_frequencies(read_case("logic_probe_linear.log"))
    assert len(frequencies) == 128
    assert frequencies[0] == pytest.approx(6.0e6, rel=1e-9)
    assert frequencies[127] == pytest.approx(2.19e6, rel=1e-9)


def test_probe_missing_code_fails():
    with pytest.raises(BenchError, match="127 codes|1 codes"):
        logic_bench.parse_frequencies(read_case("logic_probe_missing_code.log"))


def test_probe_infinite_frequency_fails():
    with pytest.raises(BenchError, match="code 90"):
        logic_bench.parse_frequencies(read_case("logic_probe_infinite.log"))


def test_probe_garbled_line_fails():
    with pytest.raises(BenchError, match="garbled"):
        logic_bench.parse_frequencies("frequency 3 four\n")


def test_fractional_code_lies_between_codes():
    frequencies = {code: linear_frequency(code) for code in range(128)}
    assert logic_bench.frequency_at(frequencies, 50.5) == pytest.approx(4.485e6, rel=1e-12)
    assert logic_bench.frequency_at(frequencies, -0.5) == pytest.approx(6.015e6, rel=1e-12)
    assert logic_bench.frequency_at(frequencies, 127.5) == pytest.approx(2.175e6, rel=1e-12)


def test_scale_puts_the_aim_at_the_placement():
    frequencies = {code: linear_frequency(code) for code in range(128)}

    # A frequency falls as SCALE rises, so SCALE is the frequency there over the aim
    assert logic_bench.scale_for(frequencies, 0.4, 4040) == pytest.approx(5.988e6 / 4.04e6, rel=1e-12)
    assert logic_bench.scale_for(frequencies, "9mhz", 4040) == pytest.approx(2.19e6 / 9.0e6, rel=1e-12)
    assert logic_bench.scale_for(frequencies, "4096", 4000) == pytest.approx(4.08e6 / 4.0e6, rel=1e-12)
    assert logic_bench.scale_for(frequencies, None, 4040) == 1.0


# Run outputs


def test_clean_run_counts_checks():
    assert logic_bench.parse_run(read_case("logic_run_clean.log"), "search") == (4, [], 0)


def test_misses_are_listed_by_name():
    checks, misses, unknowns = logic_bench.parse_run(read_case("logic_run_misses.log"), "load")
    assert (checks, unknowns) == (3, 2)
    assert misses == ["load reset_values en_osc 0 code 64 busy 0 done 0 error x", "load code_held code 5 after 49"]


def test_truncated_run_fails():
    with pytest.raises(BenchError, match="did not reach its end"):
        logic_bench.parse_run(read_case("logic_run_truncated.log"), "search")


def test_miscounted_run_fails():
    with pytest.raises(BenchError, match="printed 4 checks"):
        logic_bench.parse_run(read_case("logic_run_miscounted.log"), "search")


def test_garbled_result_fails():
    with pytest.raises(BenchError, match="garbled"):
        logic_bench.parse_run(read_case("logic_run_garbled.log"), "search")


def test_other_case_fails():
    with pytest.raises(BenchError, match="garbled"):
        logic_bench.parse_run(read_case("logic_run_clean.log"), "load")
