"""Trim logic bench tests."""

import json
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

    # Write a netlist whose flops are reset as they should be, and one with rst_n on edges
    (directory / "logic_netlist_clean.json").write_text(netlist_text("osc_reset_n"))
    (directory / "logic_netlist_rst_n.json").write_text(netlist_text("rst_n"))


def flop(q_bit, clock_bit, reset_bit, kind="$aldff", polarity="0"):
    cell = {"type": kind, "parameters": {"CLK_POLARITY": "1"}, "connections": {"CLK": [clock_bit], "Q": [q_bit]}}
    if kind == "$aldff":
        cell["parameters"]["ALOAD_POLARITY"] = polarity
        cell["connections"].update(ALOAD=[reset_bit], AD=["0"])
    elif kind == "$adff":
        cell["parameters"]["ARST_POLARITY"] = polarity
        cell["connections"]["ARST"] = [reset_bit]
    return cell


def netlist(edges_reset="osc_reset_n", **edges_options):
    """Yosys JSON netlist of two synchronisers, edges in osc_clk and state in clk_ref."""
    bits = {"clk_ref": 2, "rst_n": 3, "osc_clk": 4, "ref_reset_meta": 5, "ref_reset_n": 6,
            "osc_reset_meta": 7, "osc_reset_n": 8, "edges": 9, "state": 10}
    cells = {
        "ref_meta": flop(bits["ref_reset_meta"], bits["clk_ref"], bits["rst_n"]),
        "ref_n": flop(bits["ref_reset_n"], bits["clk_ref"], bits["rst_n"]),
        "osc_meta": flop(bits["osc_reset_meta"], bits["osc_clk"], bits["rst_n"]),
        "osc_n": flop(bits["osc_reset_n"], bits["osc_clk"], bits["rst_n"]),
        "edges": flop(bits["edges"], bits["osc_clk"], bits[edges_reset], **edges_options),
        "state": flop(bits["state"], bits["clk_ref"], bits["ref_reset_n"], kind="$adff"),
    }
    return {
        "creator": "written by write_case_files in tests/test_logic_bench.py",
        "modules": {"pocket_tick_trim": {
            "ports": {name: {"direction": "input", "bits": [bits[name]]} for name in ("clk_ref", "rst_n", "osc_clk")},
            "cells": cells,
            "netnames": {name: {"hide_name": 0, "bits": [bit]} for name, bit in bits.items()},
        }},
    }


def netlist_text(edges_reset="osc_reset_n", **edges_options):
    return json.dumps(netlist(edges_reset, **edges_options), indent=1) + "\n"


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


# Flop resets in the netlist


def test_clean_netlist_passes():
    flops = logic_bench.netlist_flops(read_case("logic_netlist_clean.json"))
    assert ("edges", "osc_clk", "osc_reset_n", True) in flops
    assert ("state", "clk_ref", "ref_reset_n", True) in flops
    assert logic_bench.reset_failures(flops) == []


def test_counter_reset_from_rst_n_fails():
    failures = logic_bench.reset_failures(logic_bench.netlist_flops(read_case("logic_netlist_rst_n.json")))
    assert failures == ["structure: edges (osc_clk) is reset by rst_n active low, not osc_reset_n"]


def test_reset_from_the_other_domain_fails():
    failures = logic_bench.reset_failures(logic_bench.netlist_flops(netlist_text("ref_reset_n")))
    assert failures == ["structure: edges (osc_clk) is reset by ref_reset_n active low, not osc_reset_n"]


def test_active_high_reset_fails():
    failures = logic_bench.reset_failures(logic_bench.netlist_flops(netlist_text(polarity="1")))
    assert failures == ["structure: edges (osc_clk) is reset by osc_reset_n active high, not osc_reset_n"]


def test_flop_without_reset_fails():
    failures = logic_bench.reset_failures(logic_bench.netlist_flops(netlist_text(kind="$dff")))
    assert failures == ["structure: edges (osc_clk) has no asynchronous reset"]


def test_domain_without_flops_fails():
    design = netlist()
    del design["modules"]["pocket_tick_trim"]["cells"]["state"]
    failures = logic_bench.reset_failures(logic_bench.netlist_flops(json.dumps(design)))
    assert failures == ["structure: no clk_ref flops besides the synchroniser"]


def test_garbled_netlist_fails():
    with pytest.raises(BenchError, match="unreadable netlist"):
        logic_bench.netlist_flops(read_case("logic_netlist_clean.json")[:300])
    with pytest.raises(BenchError, match="unreadable netlist"):
        logic_bench.netlist_flops(json.dumps({"modules": {"other": {}}}))


def test_netlist_without_flops_fails():
    design = netlist()
    design["modules"]["pocket_tick_trim"]["cells"] = {}
    with pytest.raises(BenchError, match="no flops"):
        logic_bench.netlist_flops(json.dumps(design))
