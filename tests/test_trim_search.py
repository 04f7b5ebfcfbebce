"""Trim search tests."""

import re
from pathlib import Path

import numpy as np
import pytest

import trim_search
from trim_search import Point, TooFewEdges, TrimError

ROOT = Path(__file__).resolve().parents[1]
DRIVERS = ROOT / "benches" / "drivers.inc"
VDD = 1.2
NS = 1e-9


# Synthetic inputs


def write_record(path, period, t_stop, first_rise=100 * NS, edge=0.2 * NS, step=0.1 * NS, high=0.5):
    """A wrdata file of a clock with rising edges from first_rise on, high for the share high of
    each period, or flat low."""
    corners = [(0.0, 0.0)]
    if period:
        for rise in np.arange(first_rise, t_stop - period, period):
            fall = rise + high * period
            corners += [
                (rise - 0.5 * edge, 0.0),
                (rise + 0.5 * edge, VDD),
                (fall - 0.5 * edge, VDD),
                (fall + 0.5 * edge, 0.0),
            ]
    corners.append((t_stop, 0.0))
    time = np.arange(0.0, t_stop + 0.5 * step, step)
    value = np.interp(time, *zip(*corners))
    rows = "\n".join(f" {t:.8e}  {v:.8e}" for t, v in zip(time, value))
    path.write_text(" time            v(clk)\n" + rows + "\n")


def ngspice_log(temp=27.0, vdd=VDD):
    return (
        "Note: No compatibility mode selected!\n"
        "Circuit: * pocket-tick trim code 5 at 27 c and 1.2 v\n"
        f"Doing analysis at TEMP = {temp:.6f} and TNOM = 27.000000\n"
        "OSDI(debug) n.xdut.xbias.xrb.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\n"
        "No. of Data Rows : 4526\n"
        f"@vdd[dc] = {vdd:.6e}\n"
        "Note: Simulation executed from .control section\n"
    )


def linear_model(f_zero, step):
    return lambda code: f_zero - step * code


def nearest_code(model):
    return min(range(128), key=lambda code: abs(model(code) / 4e6 - 1))


# Top level


def test_top_level_is_taken_from_circuit_without_includes():
    top = trim_search.top_level(trim_search.TOP_LEVEL.read_text())
    lines = top.splitlines()
    assert lines[0].lower().startswith(".subckt pocket_tick ")
    assert lines[-1].lower().startswith(".ends")
    assert not any(line.lower().startswith(".include") for line in lines)
    assert any(line.split()[-1] == "core" for line in lines)


def test_top_level_missing_is_an_error():
    with pytest.raises(TrimError):
        trim_search.top_level(".include bias.sp\n.subckt other A B\n.ends other\n")


# Deck text


def deck_lines(point=Point(83, -40, 1.08), t_stop=1.8e-6):
    top = trim_search.top_level(trim_search.TOP_LEVEL.read_text())
    text = trim_search.deck_text(point, "/run/header.spice", "/run/cells.spice", top, t_stop)
    return text.splitlines()


def test_deck_order():
    lines = deck_lines()
    assert lines[0].startswith("* ")
    assert lines[-1] == ".end"
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == [".include /run/header.spice", ".include /run/cells.spice", f".include {DRIVERS}"]
    order = [
        lines.index(".include /run/header.spice"),
        lines.index(".temp -40"),
        lines.index(".include /run/cells.spice"),
        next(index for index, line in enumerate(lines) if line.startswith(".subckt pocket_tick")),
        lines.index(f".include {DRIVERS}"),
        lines.index(".param vdd=1.08"),
    ]
    assert order == sorted(order)


def test_deck_sets_each_trim_bit():
    lines = deck_lines(Point(0b1010011, 27, 1.2))
    assert "b6=1 b5=0 b4=1 b3=0 b2=0 b1=1 b0=1" in " ".join(lines)


def test_deck_uses_bench_drivers_after_their_defaults():
    lines = deck_lines(Point(64, -40, 1.08))
    drivers = lines.index(f".include {DRIVERS}")
    assert DRIVERS.exists()
    assert lines.index(".param vdd=1.08") > drivers
    assert lines.index(".param b6=1 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0") > drivers
    assert lines.index(".temp -40") < drivers


def test_deck_control_block():
    lines = deck_lines(t_stop=3.5e-6)
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert control[:5] == ["set num_threads=1", "set norefvalue", "save v(clk)",
                           "option reltol=2e-4 trtol=15", "tran 0.5n 3.5u"]
    assert control[-3:] == ["set wr_singlescale", "set wr_vecnames", "wrdata clk.txt v(clk)"]


def test_search_stops_lengthen_the_low_frequency_codes():
    assert trim_search.search_stops(63) == (1.8e-6, 3.5e-6)
    assert trim_search.search_stops(64) == (2.4e-6, 3.5e-6)
    assert trim_search.search_stops(127) == (2.4e-6, 3.5e-6)
    assert trim_search.search_stops(0) == (1.8e-6, 3.5e-6)


def test_deck_rejects_code_out_of_range():
    with pytest.raises(ValueError):
        deck_lines(Point(128, 27, 1.2))


# Points and figures


def test_check_points_and_labels():
    points = trim_search.check_points(17)
    assert [point.label for point in points] == [
        "m40c_108v", "m40c_120v", "m40c_132v",
        "27c_108v", "27c_120v", "27c_132v",
        "125c_108v", "125c_120v", "125c_132v",
    ]
    assert {point.code for point in points} == {17}


def test_error_pct():
    assert trim_search.error_pct(4.04e6) == pytest.approx(1.0)
    assert trim_search.error_pct(3.9e6) == pytest.approx(-2.5)
    assert trim_search.error_pct(4.0e6) == pytest.approx(0.0)


@pytest.mark.parametrize(
    "low, high, worst",
    [(3.86e6, 4.1e6, "3.500"), (3.92e6, 4.1e6, "2.500"), (3.9e6, 4.11e6, "2.750")],
)
def test_figures_report_worst_magnitude(low, high, worst):
    # Unequal errors of both signs, the larger one first below and then above target
    checked = list(zip(trim_search.check_points(40), [4.0e6] * 4 + [low] + [high] * 4))
    lines = trim_search.figures(40, 4.012e6, 8, checked)
    values = dict(line.split(" = ") for line in lines)
    assert values["code"] == "40"
    assert values["f_search_mhz"] == "4.0120"
    assert values["error_27c_120v_pct"] == f"{100 * (low / 4e6 - 1):.3f}"
    assert values["error_m40c_108v_pct"] == "0.000"
    assert values["error_pct"] == worst
    assert values["search_runs"] == "8"
    assert all(re.fullmatch(r"[a-z0-9_]+ = -?\d+(\.\d+)?", line) for line in lines)


def test_figures_worst_point_in_either_order():
    points = trim_search.check_points(40)
    forward = [4.0e6] * 9
    forward[1], forward[7] = 3.9e6, 4.12e6
    backward = forward[::-1]
    for frequencies in (forward, backward):
        lines = trim_search.figures(40, 4.0e6, 8, list(zip(points, frequencies)))
        assert dict(line.split(" = ") for line in lines)["error_pct"] == "3.000"


# Search


@pytest.mark.parametrize(
    "f_zero, step",
    [(4.9e6, 13e3), (4.5e6, 9e3), (5.2e6, 20e3), (4.02e6, 12e3), (6.0e6, 15.8e3)],
)
def test_search_finds_nearest_code(f_zero, step):
    model = linear_model(f_zero, step)
    tried = []

    def measure(code):
        tried.append(code)
        return model(code)

    code, frequency, runs, _ = trim_search.search(measure)
    assert code == nearest_code(model)
    assert frequency == model(code)
    assert runs == len(tried)
    assert len(set(tried)) == len(tried)
    assert tried[0] == 64

    # The code above the result is always one of the trials
    highest = max(code for code in range(128) if model(code) >= 4e6)
    assert highest + 1 in tried
    assert runs == 7


def test_search_takes_next_code_when_nearer():
    frequencies = {code: 4.2e6 - 5e3 * code for code in range(128)}
    frequencies[40] = 4.0009e6
    frequencies[41] = 3.9995e6
    code, frequency, runs, _ = trim_search.search(frequencies.__getitem__)
    assert (code, frequency, runs) == (41, 3.9995e6, 7)


def test_search_top_code_needs_no_final_run():
    code, frequency, runs, _ = trim_search.search(linear_model(5.0e6, 1e3))
    assert (code, runs) == (127, 7)
    assert frequency == pytest.approx(5.0e6 - 127e3)


def test_search_slow_clock_measures_code_zero():
    tried = []

    def measure(code):
        tried.append(code)
        return 3.5e6 - 1e3 * code

    code, frequency, runs, _ = trim_search.search(measure)
    assert (code, frequency, runs) == (0, 3.5e6, 8)
    assert tried == [64, 32, 16, 8, 4, 2, 1, 0]


def test_search_aims_at_the_given_target():
    model = linear_model(4.9e6, 13e3)
    code, frequency, _, _ = trim_search.search(model, 4.04e6)
    assert code == min(range(128), key=lambda c: abs(model(c) / 4.04e6 - 1))
    assert trim_search.search(model)[0] != code


def test_search_target_is_one_percent_above_4mhz():
    assert trim_search.SEARCH_TARGET_HZ == pytest.approx(4.04e6)
    assert trim_search.TARGET_HZ == 4.0e6


def test_search_step_at_found_code():
    frequencies = {code: 4.2e6 - 5e3 * code for code in range(128)}
    frequencies[41] = 3.99e6
    code, frequency, _, step_pct = trim_search.search(frequencies.__getitem__)
    assert code == 40
    assert step_pct == pytest.approx(100 * (4.0e6 - 3.99e6) / 4.0e6)


def test_search_step_at_top_code():
    _, frequency, _, step_pct = trim_search.search(linear_model(5.0e6, 1e3))
    assert step_pct == pytest.approx(100 * 1e3 / frequency)


# Drift, temperature and supply figures


def nine_points(values):
    """Frequencies at the nine check points from {(temp, vdd): MHz}, 4.0 MHz elsewhere."""
    points = trim_search.check_points(40)
    return [(point, 1e6 * values.get((point.temp, point.vdd), 4.0)) for point in points]


@pytest.mark.parametrize(
    "values, drift, temp, supply",
    [
        # cold above and hot below, the larger one first in each order
        ({(-40, 1.2): 4.04, (125, 1.2): 3.98}, "1.000", "1.000", "0.000"),
        ({(-40, 1.2): 3.98, (125, 1.2): 4.04}, "1.000", "1.000", "0.000"),
        # supply spread at 27 C, and a larger drift off the 1.2 V line
        ({(27, 1.08): 3.99, (27, 1.32): 4.006, (125, 1.08): 3.9}, "2.500", "0.000", "0.400"),
        ({(27, 1.08): 4.006, (27, 1.32): 3.99, (-40, 1.32): 4.1}, "2.500", "0.000", "0.400"),
    ],
)
def test_figures_drift_temp_and_supply(values, drift, temp, supply):
    lines = trim_search.figures(40, 4.0e6, 8, nine_points(values), step_pct=0.75)
    figures = dict(line.split(" = ") for line in lines)
    assert figures["drift_pct"] == drift
    assert figures["temp_pct"] == temp
    assert figures["supply_pct"] == supply
    assert figures["step_pct"] == "0.750"


def test_figures_drift_is_taken_from_the_trimmed_frequency():
    # Centre 1% high: error and drift differ
    values = {point: 4.04 for point in [(t, v) for t in (-40, 27, 125) for v in (1.08, 1.2, 1.32)]}
    values[(125, 1.08)] = 4.0
    figures = dict(line.split(" = ") for line in trim_search.figures(40, 4.04e6, 8, nine_points(values)))
    assert figures["error_pct"] == "1.000"
    assert figures["drift_pct"] == "0.990"
    assert "step_pct" not in figures


@pytest.mark.parametrize(
    "duties, farthest",
    [
        # one low and one high, the farther one first and then second
        ([50.1, 38.2, 49.9, 51.0, 50.0, 50.2, 49.8, 57.5, 50.0], "38.200"),
        ([50.1, 57.5, 49.9, 51.0, 50.0, 50.2, 49.8, 38.2, 50.0], "38.200"),
        ([50.1, 44.5, 49.9, 51.0, 50.0, 50.2, 49.8, 57.5, 50.0], "57.500"),
        ([50.1, 57.5, 49.9, 51.0, 50.0, 50.2, 49.8, 44.5, 50.0], "57.500"),
    ],
)
def test_figures_duty_farthest_from_half(duties, farthest):
    lines = trim_search.figures(40, 4.0e6, 8, nine_points({}), duties=duties)
    assert dict(line.split(" = ") for line in lines)["duty_pct"] == farthest


def test_figures_without_duties_print_no_duty():
    lines = trim_search.figures(40, 4.0e6, 8, nine_points({}))
    assert not any(line.startswith("duty_pct") for line in lines)


def test_figures_prefix():
    lines = trim_search.figures(40, 4.0e6, 8, nine_points({}), prefix="bcs_passives_")
    assert all(line.startswith("bcs_passives_") for line in lines)


# Passives crossing


HEADER = """* run at ss, 1.08 V, -40 C, res wcs, cap wcs, hbt wcs
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
"""


def test_crossing_header_swaps_resistor_and_mim(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    text = trim_search.crossing_header(header, tmp_path / "x", "bcs").read_text()
    assert "cornerRES.lib res_bcs" in text and "cornerCAP.lib cap_bcs" in text
    assert "mos_ss" in text and "hbt_wcs" in text
    assert header.read_text() == HEADER


def test_crossing_header_without_sections_is_an_error(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace("res_wcs", "res"))
    with pytest.raises(TrimError):
        trim_search.crossing_header(header, tmp_path / "x", "bcs")


def test_crossing_argument():
    assert trim_search.parse_arguments(["--crossing", "slow:bcs"]).crossing == {"slow": "bcs"}
    with pytest.raises(SystemExit):
        trim_search.parse_arguments(["--crossing", "slow:nokit"])


# Log checks


def test_clean_log_passes():
    trim_search.check_log(ngspice_log(-40.0, 1.08), Point(3, -40, 1.08))


@pytest.mark.parametrize(
    "text, message",
    [
        (ngspice_log(27.0), "simulated at 27 C"),
        (ngspice_log(-40.0, 1.2), "supply was 1.2 V"),
        (ngspice_log(-40.0).replace("Doing analysis", "Skipping analysis"), "TEMP"),
        ("Error: unknown subckt: xdut pocket_tick\n" + ngspice_log(-40.0), "unknown subckt"),
        (ngspice_log(-40.0) + "doAnalyses: TRAN:  Timestep too small; time = 1e-07\n", "Timestep too small"),
        ("Warning: Could not find include file cells.spice\n" + ngspice_log(-40.0), "Could not find"),
    ],
)
def test_bad_log_is_an_error(text, message):
    with pytest.raises(TrimError, match=re.escape(message)):
        trim_search.check_log(text, Point(3, -40, 1.08))


# Record measurement


def test_record_frequency(tmp_path):
    path = tmp_path / "clk.txt"
    write_record(path, 250 * NS, 1.8e-6)
    assert trim_search.record_frequency(path, VDD, 1.8e-6) == pytest.approx(4.0e6, rel=1e-6)


@pytest.mark.parametrize("high", [0.5, 0.3, 0.7])
def test_record_clock_duty(tmp_path, high):
    path = tmp_path / "clk.txt"
    write_record(path, 250 * NS, 1.8e-6, high=high)
    frequency, duty = trim_search.record_clock(path, VDD, 1.8e-6)
    assert frequency == pytest.approx(4.0e6, rel=1e-6)
    assert duty == pytest.approx(100 * high, abs=0.05)


def test_record_clock_truncated(tmp_path):
    path = tmp_path / "clk.txt"
    write_record(path, 250 * NS, 1.2e-6)
    with pytest.raises(TrimError, match="truncated"):
        trim_search.record_clock(path, VDD, 1.8e-6)


def test_record_with_few_edges(tmp_path):
    path = tmp_path / "clk.txt"
    write_record(path, 420 * NS, 1.8e-6)
    with pytest.raises(TooFewEdges):
        trim_search.record_frequency(path, VDD, 1.8e-6)


def test_truncated_record(tmp_path):
    path = tmp_path / "clk.txt"
    write_record(path, 250 * NS, 1.2e-6)
    with pytest.raises(TrimError, match="truncated"):
        trim_search.record_frequency(path, VDD, 1.8e-6)


def test_missing_record(tmp_path):
    with pytest.raises(TrimError, match="cannot read"):
        trim_search.record_frequency(tmp_path / "clk.txt", VDD, 1.8e-6)


# Simulation with a stand-in for ngspice


def fake_setup(tmp_path):
    return trim_search.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", ".subckt pocket_tick\n.ends", {})


def fake_ngspice(periods, calls):
    def run(deck, folder, environment):
        t_stop = float(re.search(r"^tran 0\.5n (\S+)u$", deck.read_text(), re.M)[1]) * 1e-6
        calls.append(t_stop)
        write_record(folder / "clk.txt", periods[len(calls) - 1], t_stop)
        return ngspice_log(27.0)

    return run


def test_simulate_reruns_a_slow_clock_once(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(trim_search, "run_ngspice", fake_ngspice([600 * NS, 600 * NS], calls))
    frequency = trim_search.simulate(Point(100, 27, 1.2), "search_100", fake_setup(tmp_path))
    assert calls == [1.8e-6, 3.5e-6]
    assert frequency == pytest.approx(1 / (600 * NS), rel=1e-6)


def test_simulate_fails_after_the_long_run(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(trim_search, "run_ngspice", fake_ngspice([None, None], calls))
    with pytest.raises(TrimError, match="search_100"):
        trim_search.simulate(Point(100, 27, 1.2), "search_100", fake_setup(tmp_path))
    assert calls == [1.8e-6, 3.5e-6]


def test_simulate_needs_one_run_for_a_fast_clock(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(trim_search, "run_ngspice", fake_ngspice([250 * NS], calls))
    trim_search.simulate(Point(10, 27, 1.2), "search_010", fake_setup(tmp_path))
    assert calls == [1.8e-6]


# Command line


def test_main_without_inputs_prints_no_figures(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert trim_search.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "trim: error:" in captured.err


def test_main_with_missing_header(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    arguments = ["--dir", str(tmp_path / "run"), "--header", str(tmp_path / "none.spice"), "--netlist", str(netlist)]
    assert trim_search.main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing file" in captured.err
