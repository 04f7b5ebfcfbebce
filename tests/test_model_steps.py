"""String resistance and stepped-code run tests."""

import re
from pathlib import Path

import numpy as np
import pytest

import model_bench
from model_bench import ModelError, Run
from test_trim_search import fake_setup, ngspice_log

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
COMMITTED = ROOT / "model" / "params"
NS = 1e-9
VDD = 1.2


def write_case_files(directory):
    """Write the R_s regularity case in tests/cases."""
    text = (CASES / "model_known.params").read_text()
    header = ("# model_known.params with R_s at code 68 and -40 C 0.6 kOhm (2.4 steps) high, as a\n"
              "# false operating point of the ladder would give it\n"
              "# written by write_case_files in tests/test_model_steps.py\n")
    body = text.split("\n", 2)[2].replace("rs_kohm 68 66 67 69\n", "rs_kohm 68 66.6 67 69\n")
    (Path(directory) / "model_false_code.params").write_text(header + body)


def test_case_files_match_their_generator(tmp_path):
    write_case_files(tmp_path)
    for path in tmp_path.iterdir():
        assert path.read_text() == (CASES / path.name).read_text(), path.name


# Regular steps of R_s


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_committed_string_rises_by_a_regular_step(corner):
    parameters, _ = model_bench.read_parameters(COMMITTED / f"{corner}.txt")
    problems = model_bench.rs_irregularities(parameters.rs_kohm, parameters.temps)
    print(f"{corner}: {len(problems)} irregular steps")
    assert problems == []


def test_false_code_is_rejected():
    parameters, _ = model_bench.read_parameters(CASES / "model_false_code.params")
    problems = model_bench.rs_irregularities(parameters.rs_kohm, parameters.temps)
    assert any(problem.startswith("-40 C: code 68 is +2.25 median steps") for problem in problems), problems
    assert any(problem.startswith("-40 C: step to code 69 is -1.40") for problem in problems), problems
    assert all(problem.startswith("-40 C:") for problem in problems)


def regular_string():
    """R_s with segments 0.3% off their binary weights, as the drawn ladder has them."""
    segments = np.array([0.25 * 2**bit * (1 - 0.003 * bit) for bit in range(7)])
    return [tuple(44 + offset + sum(segments[bit] for bit in range(7) if code >> bit & 1)
                  for offset in (0.0, 0.4, 1.3)) for code in range(128)]


def test_segment_mismatch_passes():
    assert model_bench.rs_irregularities(regular_string()) == []


@pytest.mark.parametrize(
    "code, change, message",
    [
        (68, 0.6, "code 68 is +2.25"),
        (40, -0.2, "code 40 is -0.75"),
        (64, -0.6, "step to code 64 is -1."),
    ],
)
def test_one_bad_code_at_any_temperature_fails(code, change, message):
    for column, temp in enumerate((-40, 27, 125)):
        table = [list(values) for values in regular_string()]
        table[code][column] += change
        problems = model_bench.rs_irregularities(table)
        assert any(problem.startswith(f"{temp:g} C: ") and message in problem for problem in problems), problems


def test_oversized_segment_fails():
    # Segment 6 three times its weight: one step of 64.6 median steps at code 64
    table = [tuple(value + (0.5 * 32 if code >= 64 else 0) for value in values)
             for code, values in enumerate(regular_string())]
    problems = model_bench.rs_irregularities(table)
    assert len(problems) == 3 and all("step to code 64 is 64.62" in problem for problem in problems)


def test_falling_string_fails():
    table = [values[::-1] for values in regular_string()[::-1]]
    assert "does not rise with code" in model_bench.rs_irregularities(table)[0]


# String runs


def pwl_value(deck, name, time):
    """Value at time of the PWL source name in a deck, continuation lines joined."""
    text = re.sub(r"\n\+ ", " ", deck)
    corners = re.search(rf"^{name} \S+ 0 pwl\(([^)]*)\)", text, re.MULTILINE)[1].split()
    times = [float(value.rstrip("n")) * NS for value in corners[0::2]]
    return float(np.interp(time, times, [float(value) for value in corners[1::2]]))


def test_string_deck_holds_each_code_to_its_reading():
    deck = model_bench.string_deck(-40, "header.spice", "cells.spice", "probe.spice")
    ends, t_stop = model_bench.string_schedule()
    assert f"tran 10n {t_stop * 1e9:.4f}n" in deck
    assert "set num_threads=1" in deck
    for code, end in enumerate(ends):
        for moment, time in (("end", end), ("mid", end - 0.5 * model_bench.STRING_HOLD)):
            assert f"meas tran vref_{moment}_{code:03d} find v(vref) at={time * 1e9:.4f}n" in deck
            bits = [pwl_value(deck, f"VT{bit}", time) for bit in range(7)]
            assert sum(2**bit for bit, value in enumerate(bits) if value == VDD) == code
            assert all(value in (0.0, VDD) for value in bits)
    assert ends[0] == pytest.approx(model_bench.STRING_START)
    assert max(len(line) for line in deck.splitlines()) < 200


def string_log(values, moved=None):
    """Measure lines of a string run: (code, vref, iref) per code, with the mid values moved by
    the factor moved[code] where given."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for code, vref, iref in values:
        for moment in ("end", "mid"):
            factor = (moved or {}).get(code, 1.0) if moment == "mid" else 1.0
            lines += [f"vref_{moment}_{code:03d}          =  {vref * factor:.10e}",
                      f"iref_{moment}_{code:03d}          =  {iref:.10e}"]
    return "\n".join(lines) + "\n@vdd[dc] = 1.2000000000e+00\n"


def straight_string():
    return [(code, 0.16 + 0.001 * code, 3.5e-6) for code in range(128)]


def test_string_resistance_is_vref_over_iref():
    rs_kohm = model_bench.parse_string(string_log(straight_string(), {5: 1 + 1.5e-4}))
    assert rs_kohm[0] == pytest.approx(0.16 / 3.5e-6 / 1e3, rel=1e-9)
    assert rs_kohm[127] == pytest.approx(0.287 / 3.5e-6 / 1e3, rel=1e-9)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace("iref_end_127", "iref_end_12"), "1 string measures missing.*iref_end_127"),
        (lambda text: text.replace("vref_mid_040          =  2.0", "vref_mid_040          =  -2.0"),
         "bad string values at code 40"),
        (lambda text: text.replace("iref_end_003          =  3.5000000000e-06",
                                   "iref_end_003          =  3.5e-0x"), "unreadable.*iref_end_003 = 3.5e-0x"),
        (lambda text: text + "vref_end_009 = 0.17\n", "vref_end_009 is measured twice"),
        (lambda text: "", "512 string measures missing"),
    ],
)
def test_bad_string_logs_fail(change, message):
    with pytest.raises(ModelError, match=message):
        model_bench.parse_string(change(string_log(straight_string())))


def test_unsettled_code_fails():
    with pytest.raises(ModelError, match="code 68 is not settled: R_s moved -0.0500%"):
        model_bench.parse_string(string_log(straight_string(), {68: 1.0005}))


# Stepped runs


def estimate_of(halves, wake=300.0):
    return lambda code: (halves[code], wake)


def test_schedule_holds_each_code_for_its_periods():
    halves = {46: 125.0, 0: 80.0, 127: 200.0}
    changes, t_stop = model_bench.step_schedule(46, (0, 127), estimate_of(halves))
    margin, skip, periods = model_bench.STOP_MARGIN, model_bench.STEP_SKIP, model_bench.PERIODS
    assert changes[0] == (46, 0.0)
    assert changes[1][1] == pytest.approx(model_bench.stop_time(125.0, 300.0))

    # The period in progress is the longer of the two codes'
    hold_0 = margin * 2 * (125 + (skip + periods) * 80) * NS + model_bench.STOP_TAIL
    hold_127 = margin * 2 * (200 + (skip + periods) * 200) * NS + model_bench.STOP_TAIL
    assert changes[2][1] - changes[1][1] == pytest.approx(hold_0)
    assert t_stop - changes[2][1] == pytest.approx(hold_127)


def write_clock(path, rises, t_stop, step=0.1 * NS, edge=0.2 * NS):
    """A wrdata file of a clock rising at each of rises, high for 40% of the next period,
    sampled every step or at its corners alone."""
    corners = [(0.0, 0.0)]
    for rise, following in zip(rises, list(rises[1:]) + [rises[-1] + 100 * NS]):
        fall = rise + 0.4 * (following - rise)
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
    corners.append((t_stop, 0.0))
    if step:
        time = np.arange(0.0, t_stop + step / 2, step)
        value = np.interp(time, *zip(*corners))
    else:
        time, value = (np.array(column) for column in zip(*corners[:-1]))
        kept = time < t_stop
        time = np.append(time[kept], t_stop)
        value = np.append(value[kept], np.interp(t_stop, *zip(*corners[:-1])))
    path.write_text(" time            v(clk)\n" + "\n".join(f" {t:.10e}  {v:.8e}" for t, v in zip(time, value)) + "\n")


def test_stepped_record_times_each_code_after_its_change(tmp_path):
    # Code 46 from a first edge at 310 ns at 250 ns, then code 0 at 160 ns and code 127 at 400 ns;
    # the first period after each change is 3% long and must be skipped
    changes = [(46, 0.0), (0, 2.0e-6), (127, 2.8e-6)]
    rises = [310 * NS + index * 250 * NS for index in range(7)]
    rises += [2.0e-6 + 30 * NS, 2.0e-6 + 30 * NS + 1.03 * 160 * NS]
    rises += [rises[-1] + index * 160 * NS for index in range(1, 4)]
    rises += [2.8e-6 + 10 * NS, 2.8e-6 + 10 * NS + 1.03 * 400 * NS]
    rises += [rises[-1] + index * 400 * NS for index in range(1, 4)]
    write_clock(tmp_path / "clk.txt", rises, 4.6e-6)
    runs = model_bench.read_stepped(tmp_path / "clk.txt", VDD, 4.6e-6, changes)
    assert sorted(runs) == [0, 46, 127]
    assert runs[46].frequency == pytest.approx(4e6, rel=1e-4)
    assert runs[46].first_edge == pytest.approx(300 * NS, rel=1e-3)
    assert runs[0].frequency == pytest.approx(1 / (160 * NS), rel=1e-4)
    assert runs[0].first_edge is None
    assert runs[127].frequency == pytest.approx(1 / (400 * NS), rel=1e-4)


def test_stepped_record_with_a_short_hold_asks_for_a_longer_run(tmp_path):
    changes = [(46, 0.0), (0, 2.0e-6)]
    rises = [310 * NS + index * 250 * NS for index in range(7)]
    rises += [2.0e-6 + 30 * NS + index * 160 * NS for index in range(3)]
    write_clock(tmp_path / "clk.txt", rises, 2.6e-6)
    with pytest.raises(model_bench.trim.TooFewEdges, match="code 0: 3 full-swing rising edges"):
        model_bench.read_stepped(tmp_path / "clk.txt", VDD, 2.6e-6, changes)


def test_stepped_record_with_a_late_first_code_fails(tmp_path):
    changes = [(46, 0.0), (0, 1.5e-6)]
    rises = [310 * NS + index * 250 * NS for index in range(7)]
    write_clock(tmp_path / "clk.txt", rises, 2.6e-6)
    with pytest.raises(model_bench.trim.TooFewEdges, match="code 46: 5 full-swing"):
        model_bench.read_stepped(tmp_path / "clk.txt", VDD, 2.6e-6, changes)


def test_stepped_deck_drives_each_code_in_turn(tmp_path):
    setup = fake_setup(tmp_path)
    point = model_bench.trim.Point(46, -40, 1.2)
    changes = [(46, 0.0), (0, 2.0e-6), (127, 2.8e-6), (47, 4.0e-6)]
    deck = model_bench.stepped_deck(point, changes, setup, 5e-6)
    assert deck.startswith("* pocket-tick trim codes 46 0 127 47 in turn at -40 C and 1.2 V\n")
    assert ".include " + str(model_bench.trim.DRIVERS) not in deck
    assert "RT6 t6_drive trim6 1k" in deck and "CLOAD clk 0 100f" in deck
    assert "tran 0.5n 5u" in deck
    for code, time in changes:
        bits = [pwl_value(deck, f"VT{bit}", time - 1 * NS if time else 0.0) for bit in range(7)]
        after = [pwl_value(deck, f"VT{bit}", time + 1 * NS) for bit in range(7)]
        assert sum(2**bit for bit, value in enumerate(after) if value == 1.2) == code
        assert all(value in (0.0, 1.2) for value in bits + after)


def test_stepped_deck_needs_the_drivers_sources(tmp_path, monkeypatch):
    drivers = tmp_path / "drivers.inc"
    drivers.write_text(model_bench.trim.DRIVERS.read_text().replace("VT3 t3_drive 0 {b3*vdd}", "VT3 t3_drive 0 0"))
    monkeypatch.setattr(model_bench.trim, "DRIVERS", drivers)
    with pytest.raises(ModelError, match="0 sources VT3"):
        model_bench.stepped_deck(model_bench.trim.Point(46, 27, 1.2), [(46, 0.0), (0, 2e-6)],
                                 fake_setup(tmp_path), 3e-6)


def fake_stepped_ngspice(period_of, calls, short_first=False):
    """An ngspice that writes a clock following the deck's trim schedule, too short once if asked."""
    def run(deck, folder, environment):
        text = deck.read_text()
        t_stop = float(re.search(r"^tran 0\.5n (\S+)u$", text, re.M)[1]) * 1e-6
        codes = [int(code) for code in re.search(r"trim codes ([\d ]+) in turn", text)[1].split()]

        # Each change sets corners at its start and one edge later
        sources = re.findall(r"^VT\d \S+ 0 pwl\(([^)]*)\)", re.sub(r"\n\+ ", " ", text), re.M)
        corners = sorted({round(float(value.rstrip("n")), 4) for source in sources
                          for value in source.split()[2::2]})
        starts = [0.0] + [value * NS for value in corners[0::2]]
        assert len(starts) == len(codes)
        calls.append(t_stop)
        rises, time = [], 310 * NS
        for index, code in enumerate(codes):
            end = starts[index + 1] if index + 1 < len(codes) else t_stop
            period = period_of[code] * (1.5 if short_first and len(calls) == 1 else 1.0)
            while time < end - 5 * NS:
                rises.append(time)
                time += period
            time = max(time, end + 7 * NS)
        write_clock(folder / "clk.txt", rises, t_stop, step=0.5 * NS)
        return ngspice_log(-40.0)
    return run


@pytest.mark.parametrize("short_first", [False, True])
def test_stepped_run_gives_every_code_and_lengthens_once(tmp_path, monkeypatch, short_first):
    calls = []
    periods = {16: 200 * NS, 0: 160 * NS, 32: 230 * NS}
    monkeypatch.setattr(model_bench.trim, "run_ngspice", fake_stepped_ngspice(periods, calls, short_first))
    estimate = estimate_of({code: 0.5 * period / NS for code, period in periods.items()}, 300.0)
    point = model_bench.trim.Point(16, -40, 1.2)
    runs = model_bench.stepped(point, (0, 32), "fit_016", fake_setup(tmp_path), estimate)
    assert len(calls) == (2 if short_first else 1)
    assert sorted(runs) == [(0, -40, 1.2), (16, -40, 1.2), (32, -40, 1.2)]
    for code, period in periods.items():
        assert runs[(code, -40, 1.2)].frequency == pytest.approx(1 / period, rel=1e-3), code
    assert runs[(16, -40, 1.2)].first_edge == pytest.approx(300 * NS, rel=1e-3)


def test_stepped_run_fails_after_the_longer_run(tmp_path, monkeypatch):
    calls = []
    periods = {16: 300 * NS, 0: 240 * NS}
    monkeypatch.setattr(model_bench.trim, "run_ngspice", fake_stepped_ngspice(periods, calls))
    estimate = estimate_of({16: 50.0, 0: 40.0}, 300.0)
    with pytest.raises(ModelError, match="fit_016: code"):
        model_bench.stepped(model_bench.trim.Point(16, -40, 1.2), (0,), "fit_016", fake_setup(tmp_path), estimate)
    assert len(calls) == 2


def test_shares_balance_the_carriers():
    halves = {code: 80.0 + 0.95 * code for code in range(128)}
    shares = model_bench.share_codes([16, 110], [0, 32, 48, 64, 80, 96, 112, 127], estimate_of(halves))
    assert sorted(shares[16] + shares[110]) == [0, 32, 48, 64, 80, 96, 112, 127]
    assert list(shares[16]) == sorted(shares[16]) and list(shares[110]) == sorted(shares[110])

    def length(carrier):
        return 2 * 6 * halves[carrier] + sum(2 * 4 * halves[code] for code in shares[carrier])

    assert abs(length(16) - length(110)) < 2 * 4 * halves[127]


@pytest.mark.parametrize(
    "code, expected",
    [(46, [0, 16, 32, 45, 47, 48, 64, 80, 96, 112, 127]), (47, [0, 16, 32, 46, 48, 64, 80, 96, 112, 127]),
     (0, [1, 16, 32, 48, 64, 80, 96, 112, 127]), (127, [0, 16, 32, 48, 64, 80, 96, 112, 126])],
)
def test_end_codes_are_every_16th_and_the_neighbours(code, expected):
    assert model_bench.end_codes(code) == expected


def test_compared_points_cover_both_ends():
    points = dict(model_bench.compared_points(46, (27, 1.2)))
    assert points["c000_corner"] == (0, 27, 1.2)
    assert points["t125_v132"] == (46, 125, 1.32)
    assert points["c047_tm40_v120"] == (47, -40, 1.2)
    assert points["c112_t125_v120"] == (112, 125, 1.2)
    assert len(points) == 3 + 9 + 2 * 11


# Whole bench on a fake circuit


def fake_circuit(calls, false_code=None):
    """An ngspice whose circuit has R_s = 44 + 0.235 code kOhm and a half-period of
    4.2 pF x R_s - 110 ns at every point, with its first edge 300 ns after EN; the
    string runs give false_code 0.6 kOhm too much."""
    def half_ns(code):
        return 4.2 * (44 + 0.235 * code) - 110

    def run(deck, folder, environment):
        text = deck.read_text()
        temp = float(re.search(r"^\.temp (\S+)", text, re.M)[1])
        vdd = float(re.search(r"^\.param vdd=(\S+)", text, re.M)[1])
        calls.append(deck.name)
        log = ngspice_log(temp, vdd)
        if "string resistance" in text:
            return log + "".join(f"{quantity}_{moment}_{code:03d} = {value:.10e}\n"
                                 for code in range(128) for moment in ("end", "mid")
                                 for quantity, value in (("vref", 3.5e-6 * 1e3 * (
                                     44 + 0.235 * code + (0.6 if code == false_code else 0))),
                                                         ("iref", 3.5e-6)))
        t_stop = float(re.search(r"^tran 0\.5n (\S+)u$", text, re.M)[1]) * 1e-6
        stepped = re.search(r"trim codes ([\d ]+) in turn", text)
        codes = [int(code) for code in stepped[1].split()] if stepped else \
            [int(re.search(r"trim code (\d+) at", text)[1])]
        sources = re.findall(r"^VT\d \S+ 0 pwl\(([^)]*)\)", re.sub(r"\n\+ ", " ", text), re.M)
        corners = sorted({round(float(value.rstrip("n")), 4) for source in sources
                          for value in source.split()[2::2]})
        starts = [0.0] + [value * NS for value in corners[0::2]]
        rises, time = [], 310 * NS
        for index, code in enumerate(codes):
            end = starts[index + 1] if index + 1 < len(codes) else t_stop
            while time < end - 5 * NS:
                rises.append(time)
                time += 2 * half_ns(code) * NS
            time = max(time, end + 7 * NS)
        write_clock(folder / "clk.txt", rises, t_stop, step=None)
        return log
    return run, half_ns


def fake_bench(tmp_path, monkeypatch, calls, false_code=None):
    """The bench's figures on the fake circuit, and its half-period per code."""
    fake, half_ns = fake_circuit(calls, false_code)
    monkeypatch.setattr(model_bench.trim, "run_ngspice", fake)

    def model(parameter_file, points, folder):
        parameters, _ = model_bench.read_parameters(parameter_file)
        return {point: Run(0.5e9 / parameters.half_ns(*point), parameters.wake_ns(*point) * NS)
                for point in points}

    monkeypatch.setattr(model_bench, "run_model", model)
    committed, _ = model_bench.read_parameters(CASES / "model_known.params")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "circuits" / "ladder.sp").read_text())
    setup = model_bench.trim.Setup(tmp_path, tmp_path / "header.spice", netlist, ".subckt pocket_tick\n.ends", {})
    return dict(line.split(" = ") for line in model_bench.bench(setup, (27, 1.2), committed)), half_ns


def test_bench_compares_every_point_on_a_fake_circuit(tmp_path, monkeypatch):
    calls = []
    lines, half_ns = fake_bench(tmp_path, monkeypatch, calls)
    assert float(lines["error_pct"]) < 1e-3
    assert float(lines["f_transistor_c080_t125_v120_mhz"]) == pytest.approx(500 / half_ns(80), rel=1e-5)
    code = int(lines["code"])
    assert f"error_c{code + 1:03d}_tm40_v120_pct" in lines
    assert len([name for name in lines if name.startswith("error_") and name != "error_pct"]) == 34

    # Strings, centre, other fit points, corner codes, then the nine points
    assert len(calls) == 3 + 2 + 8 + 3 + 9


def test_bench_stops_on_a_false_code(tmp_path, monkeypatch):
    calls = []
    with pytest.raises(ModelError, match="R_s is irregular in code at 9 places: -40 C: step to code 68"):
        fake_bench(tmp_path, monkeypatch, calls, false_code=68)
    assert not any(name.startswith("check_t") for name in calls)


def test_processes_must_be_a_count(capsys):
    assert model_bench.main(["--processes", "0"]) == 1
    assert "not a count of runs" in capsys.readouterr().err
