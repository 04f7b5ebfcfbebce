"""Model fit tests."""

import csv
from pathlib import Path

import numpy as np
import pytest

import model_bench
from model_bench import ModelError, Parameters, Run
from test_trim_search import fake_ngspice, fake_setup, write_record

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NS = 1e-9


def synthetic_parameters():
    return Parameters(
        temps=(-40, 27, 125),
        supplies=(1.08, 1.2, 1.32),
        a_pf=[4.2, 4.0, 3.7, 4.1, 3.95],
        b_ns=[-80.0, -90.0, -95.0, -85.0, -93.0],
        ready_ns=[260.0, 220.0, 190.0, 215.0, 226.0],
        ramp_k=[0.95, 0.96, 0.93, 0.97, 0.94],
        rs_kohm=[(44 + 0.23 * code, 44.4 + 0.235 * code, 45.3 + 0.24 * code)
                 for code in range(128)],
    )


def synthetic_runs(parameters, codes):
    """Runs at the fit points whose half-periods and first edges follow the parameters."""
    runs = {}
    for code in codes:
        for temp, vdd in model_bench.FIT_POINTS:
            half = parameters.half_ns(code, temp, vdd)
            runs[(code, temp, vdd)] = Run(0.5e9 / half, parameters.wake_ns(code, temp, vdd) * NS)
    return runs


# Arithmetic


def test_quadratic_passes_through_a_known_parabola():
    def parabola(x):
        return 2 * x * x - 3 * x + 1

    xs = (-40, 27, 125)
    assert model_bench.quadratic(xs, [parabola(x) for x in xs], 5.0) == pytest.approx(36.0)
    assert model_bench.quadratic(xs, [parabola(x) for x in xs], 27) == pytest.approx(parabola(27))


def test_line_through_two_codes_in_either_order():
    # 4 pF times 50 and 80 kOhm, less 100 ns
    assert model_bench.fit_line(50.0, 100.0, 80.0, 220.0) == pytest.approx((4.0, -100.0))
    assert model_bench.fit_line(80.0, 220.0, 50.0, 100.0) == pytest.approx((4.0, -100.0))
    with pytest.raises(ModelError, match="both fit codes"):
        model_bench.fit_line(50.0, 100.0, 50.0, 120.0)


def test_surface_adds_the_supply_term_to_the_temperature_term():
    parameters = synthetic_parameters()

    # 3.7 at 125 C plus 3.95 at 1.32 V less 4.0 at the centre
    assert parameters.surface(parameters.a_pf, 125, 1.32) == pytest.approx(3.65)
    assert parameters.surface(parameters.b_ns, -40, 1.08) == pytest.approx(-75.0)
    assert parameters.surface(parameters.b_ns, 27, 1.2) == pytest.approx(-90.0)


def test_fit_recovers_known_parameters():
    known = synthetic_parameters()
    codes = model_bench.FIT_CODES[0]
    fitted = model_bench.fit(synthetic_runs(known, codes), known.rs_kohm, codes)
    assert fitted.a_pf == pytest.approx(known.a_pf, rel=1e-9)
    assert fitted.b_ns == pytest.approx(known.b_ns, rel=1e-9)
    assert fitted.ready_ns == pytest.approx(known.ready_ns, rel=1e-9)
    assert fitted.ramp_k == pytest.approx(known.ramp_k, rel=1e-9)


def test_first_edge_line_through_two_codes_in_either_order():
    # 250 ns and 0.9 half-periods of 100 and 200 ns
    low, high = Run(0.5e9 / 100, 340 * NS), Run(0.5e9 / 200, 430 * NS)
    assert model_bench.fit_first_edge(low, high) == pytest.approx((250.0, 0.9))
    assert model_bench.fit_first_edge(high, low) == pytest.approx((250.0, 0.9))
    with pytest.raises(ModelError, match="both fit codes"):
        model_bench.fit_first_edge(low, Run(0.5e9 / 100, 350 * NS))


def test_wake_is_the_ready_delay_and_ramp_k_half_periods():
    parameters = synthetic_parameters()
    half = parameters.half_ns(40, 27, 1.2)
    assert parameters.wake_ns(40, 27, 1.2) == pytest.approx(220.0 + 0.96 * half)

    # ready 190 + 226 - 220 and ramp_k 0.93 + 0.94 - 0.96 at 125 C and 1.32 V
    half = parameters.half_ns(40, 125, 1.32)
    assert parameters.wake_ns(40, 125, 1.32) == pytest.approx(196.0 + 0.91 * half)


def test_half_period_is_half_of_the_period():
    assert Run(4e6, 300 * NS).half_ns == pytest.approx(125.0)


def test_stop_time_holds_six_rising_edges_with_margin():
    # 300 ns to the first edge and five periods of 200 ns, after EN at 10 ns
    assert model_bench.FIRST_PERIOD + model_bench.PERIODS == 6
    expected = 10 * NS + model_bench.STOP_MARGIN * 1300 * NS + model_bench.STOP_TAIL
    assert model_bench.stop_time(100.0, 300.0) == pytest.approx(expected)


def test_centre_estimate_interpolates_in_code():
    # First edges 230 + 0.9 x 100 and 230 + 0.9 x 194 ns
    codes = (16, 110)
    runs = {(16, 27, 1.2): Run(0.5e9 / 100, 320 * NS), (110, 27, 1.2): Run(0.5e9 / 194, 404.6 * NS)}
    half, wake = model_bench.centre_estimate(runs, codes)(63)
    assert half == pytest.approx(147.0)
    assert wake == pytest.approx(230.0 + 0.9 * 147.0)



def test_moved_estimate_follows_the_committed_change_from_the_centre():
    committed = synthetic_parameters()

    def centre(code):
        return 150.0 + code, 400.0 + code

    assert model_bench.moved_estimate(centre, committed, 27, 1.2) is centre
    for temp, vdd in ((-40, 1.2), (125, 1.32)):
        half, wake = model_bench.moved_estimate(centre, committed, temp, vdd)(63)
        assert half == pytest.approx(213.0 * committed.half_ns(63, temp, vdd) / committed.half_ns(63, 27, 1.2))
        assert wake == pytest.approx(463.0 * committed.wake_ns(63, temp, vdd) / committed.wake_ns(63, 27, 1.2))

# Parameter file


def test_parameter_file_round_trip(tmp_path):
    known = synthetic_parameters()
    path = tmp_path / "params.txt"
    model_bench.write_parameters(path, known, ["first line", "second line"])
    parameters, header = model_bench.read_parameters(path)
    assert header[:2] == ["first line", "second line"]
    for name in ("a_pf", "b_ns", "ready_ns", "ramp_k"):
        assert getattr(parameters, name) == pytest.approx(getattr(known, name), rel=1e-8), name
    assert np.array(parameters.rs_kohm) == pytest.approx(np.array(known.rs_kohm), rel=1e-8)


@pytest.mark.parametrize(
    "name, message",
    [("model_garbled.params", "bad line 76"), ("model_incomplete.params", "1 codes"),
     ("model_repeated.params", "bad line 140"), ("no_such_file.params", "cannot read")],
)
def test_bad_parameter_files_fail(name, message):
    with pytest.raises(ModelError, match=message):
        model_bench.read_parameters(CASES / name)


def test_file_without_ramp_k_fails(tmp_path):
    text = (CASES / "model_known.params").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("ramp_k ")]
    (tmp_path / "old.params").write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="missing ramp_k"):
        model_bench.read_parameters(tmp_path / "old.params")


# Committed parameter files


def shifted(parameters, shifts):
    """A copy whose b is larger by shifts[index] ns at each fit point."""
    b_ns = [value + shift for value, shift in zip(parameters.b_ns, shifts)]
    return model_bench.Parameters(parameters.temps, parameters.supplies, parameters.a_pf, b_ns,
                                  parameters.ready_ns, parameters.ramp_k, parameters.rs_kohm)


def test_drift_of_a_scaled_file_is_its_scale():
    # Both a and b 0.2% larger, so every half-period is 0.2% longer
    fresh = synthetic_parameters()
    committed = model_bench.Parameters(
        fresh.temps, fresh.supplies, [1.002 * value for value in fresh.a_pf],
        [1.002 * value for value in fresh.b_ns], fresh.ready_ns, fresh.ramp_k, fresh.rs_kohm)
    assert model_bench.params_drift_pct(fresh, committed) == pytest.approx(0.2, abs=1e-9)
    assert model_bench.params_drift_pct(fresh, fresh) == 0.0


@pytest.mark.parametrize("shifts", [[0.3, 0, 0, 0, -0.1], [-0.1, 0, 0, 0, 0.3]])
def test_drift_is_the_worst_point_and_code_in_either_order(shifts):
    # The worst is the 0.3 ns shift over the shortest half-period at that point, code 0
    fresh = synthetic_parameters()
    point = model_bench.FIT_POINTS[shifts.index(0.3)]
    expected = 100 * 0.3 / fresh.half_ns(0, *point)
    drift = model_bench.params_drift_pct(fresh, shifted(fresh, shifts))
    assert drift == pytest.approx(expected, rel=1e-9)


def test_committed_file_of_a_corner_is_read(tmp_path):
    model_bench.write_parameters(tmp_path / "slow.txt", synthetic_parameters(), ["committed"])
    parameters = model_bench.committed_parameters("slow", tmp_path)
    assert parameters.ramp_k == pytest.approx(synthetic_parameters().ramp_k)


@pytest.mark.parametrize(
    "corner, source, message",
    [("typical", None, "cannot read"), ("typical", "model_garbled.params", "bad line 76"),
     ("typical", "model_incomplete.params", "incomplete"), ("nominal", "model_known.params",
                                                            "no committed parameter file")],
)
def test_missing_or_garbled_committed_file_fails(tmp_path, corner, source, message):
    if source:
        (tmp_path / f"{corner}.txt").write_text((CASES / source).read_text())
    with pytest.raises(ModelError, match=message):
        model_bench.committed_parameters(corner, tmp_path)


def test_bench_stops_before_any_run_without_a_committed_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setattr(model_bench.trim, "prepare", lambda arguments: pytest.fail("bench ran"))
    assert model_bench.main(["--committed", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


# String resistance


def test_probe_splits_the_string_top_from_vref():
    text = (ROOT / "circuits" / "ladder.sp").read_text()
    probe = model_bench.probe_ladder(text)
    assert probe.startswith(".subckt ladder_probe ")
    assert "VSTRING VREF STRING_TOP 0" in probe
    assert "\nXR0 STRING_TOP N6 VSS rppd" in probe
    with pytest.raises(ModelError, match="rppd resistors on VREF"):
        model_bench.probe_ladder(text.replace("XR0 VREF N6", "XR0 VTOP N6"))


# Records and figures


def test_run_reads_frequency_and_first_edge(tmp_path):
    write_record(tmp_path / "clk.txt", 250 * NS, 2.0e-6, first_rise=310 * NS)
    run = model_bench.read_run(tmp_path / "clk.txt", 1.2, 2.0e-6)
    assert run.frequency == pytest.approx(4e6, rel=1e-4)
    assert run.first_edge == pytest.approx(300 * NS, rel=1e-3)


def test_run_is_timed_over_periods_4_and_5(tmp_path):
    # Periods of 400, 300, 280, 251, 253 and 262.5 ns on; 4 and 5 average 252 ns
    text = (CASES / "unequal_periods.txt").read_text().replace("v(xdut.clk)", "v(clk)", 1)
    (tmp_path / "clk.txt").write_text(text)
    run = model_bench.read_run(tmp_path / "clk.txt", 1.2, 2.8e-6)
    assert run.frequency == pytest.approx(1 / (252 * NS), rel=1e-4)
    assert run.first_edge == pytest.approx(90 * NS, rel=1e-3)


def test_run_with_too_few_edges_asks_for_a_longer_run(tmp_path):
    # Five rising edges, one short of periods 4 and 5
    write_record(tmp_path / "clk.txt", 250 * NS, 1.6e-6, first_rise=310 * NS)
    with pytest.raises(model_bench.trim.TooFewEdges, match="5 full-swing rising edges"):
        model_bench.read_run(tmp_path / "clk.txt", 1.2, 1.6e-6)


def test_truncated_run_fails(tmp_path):
    write_record(tmp_path / "clk.txt", 250 * NS, 1.2e-6, first_rise=310 * NS)
    with pytest.raises(model_bench.trim.TrimError, match="truncated"):
        model_bench.read_run(tmp_path / "clk.txt", 1.2, 2.0e-6)


def test_transient_lengthens_the_run_until_six_edges(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(model_bench.trim, "run_ngspice", fake_ngspice([400 * NS] * 3, calls))
    point = model_bench.trim.Point(100, 27, 1.2)
    run = model_bench.transient(point, "fit_100", fake_setup(tmp_path), 1.0e-6)
    assert calls == pytest.approx([1.0e-6, 1.6e-6, 2.56e-6])
    assert run.frequency == pytest.approx(1 / (400 * NS), rel=1e-6)
    assert run.first_edge == pytest.approx(90 * NS, rel=1e-3)


def test_transient_fails_past_the_longest_run(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(model_bench.trim, "run_ngspice", fake_ngspice([None] * 5, calls))
    point = model_bench.trim.Point(100, 27, 1.2)
    with pytest.raises(ModelError, match="fit_100"):
        model_bench.transient(point, "fit_100", fake_setup(tmp_path), 1.0e-6)
    assert calls[-1] <= model_bench.LONGEST_STOP < calls[-1] * model_bench.STOP_GROWTH


def report_lines(tmp_path, errors):
    """Figures of a report whose model is off by the given errors in percent at the first
    points, and exact at the rest; codes at both ends come from stepped runs."""
    corner = (27, 1.2)
    code = 46
    points = [point for _, point in model_bench.compared_points(code, corner)]
    runs, model = {}, {}
    for value in range(128):
        model[(value, *corner)] = Run(4e6, 300 * NS)
    for index, point in enumerate(points):
        error = errors[index] if index < len(errors) else 0.0
        runs[point] = Run(4e6, 310 * NS if index < 12 else None)
        model[point] = Run(4e6 * (1 + error / 100), 300 * NS)
    lines = model_bench.report(tmp_path, synthetic_parameters(), model, runs, code, (16, 110),
                               corner, 0.0123)
    return dict(line.split(" = ") for line in lines)


@pytest.mark.parametrize("errors", [[0.3, -0.5] + [0.1] * 10, [-0.5, 0.3] + [0.1] * 10,
                                    [0.1] * 10 + [0.3, -0.5], [0.1] * 33 + [-0.5],
                                    [0.1] * 20 + [0.5] + [0.1] * 13])
def test_error_is_the_worst_point_in_any_order(tmp_path, errors):
    figures = report_lines(tmp_path, errors)
    assert float(figures["error_pct"]) == pytest.approx(0.5, abs=1e-4)
    assert float(figures["t_wake_model_ns"]) == pytest.approx(300.0)
    assert float(figures["t_wake_transistor_ns"]) == pytest.approx(310.0)


def test_report_names_points_and_writes_tables(tmp_path):
    figures = report_lines(tmp_path, [0.2] * 11 + [-0.4] + [0.0] * 21 + [0.3])
    assert float(figures["error_c064_corner_pct"]) == pytest.approx(0.2, abs=1e-4)
    assert float(figures["error_c127_t125_v120_pct"]) == pytest.approx(0.3, abs=1e-4)
    assert float(figures["f_transistor_c045_tm40_v120_mhz"]) == pytest.approx(4.0)
    assert float(figures["error_t125_v132_pct"]) == pytest.approx(-0.4, abs=1e-4)
    assert float(figures["error_tm40_v108_pct"]) == pytest.approx(0.2, abs=1e-4)
    assert float(figures["a_corner_pf"]) == pytest.approx(4.0)
    assert float(figures["ramp_k_centre"]) == pytest.approx(0.96)
    assert float(figures["params_drift_pct"]) == pytest.approx(0.0123)
    with open(tmp_path / "nine_points.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 9 and rows[-1]["temp_c"] == "125" and rows[-1]["vdd_v"] == "1.32"
    curve = np.loadtxt(tmp_path / "model_curve.csv", delimiter=",", skiprows=1)
    assert curve.shape == (128, 2)
    with open(tmp_path / "points.csv", newline="") as handle:
        rows = {row["point"]: row for row in csv.DictReader(handle)}
    assert len(rows) == 34
    assert rows["t27_v120"]["t_wake_transistor_ns"] == "310.00"
    assert rows["c127_t125_v120"]["t_wake_transistor_ns"] == ""


def test_report_without_a_compared_run_fails(tmp_path):
    corner = (27, 1.2)
    points = [point for _, point in model_bench.compared_points(46, corner)]
    model = {(value, *corner): Run(4e6, 300 * NS) for value in range(128)}
    model.update({point: Run(4e6, 300 * NS) for point in points})
    runs = {point: Run(4e6) for point in points[:-1]}
    with pytest.raises(ModelError, match="no run for 1 compared points, first c127_t125_v120"):
        model_bench.report(tmp_path, synthetic_parameters(), model, runs, 46, (16, 110), corner, 0.0)


def test_install_copies_every_corner_with_its_run(tmp_path, capsys):
    runs = tmp_path / "model-check" / "spec" / "model"
    for corner in model_bench.CORNERS:
        (runs / corner).mkdir(parents=True)
        model_bench.write_parameters(runs / corner / "params.txt", synthetic_parameters(), ["bench copy"])
        (runs / corner / "points.csv").write_text(
            "point,code,temp_c,vdd_v,f_model_mhz,f_transistor_mhz,error_pct,t_wake_model_ns,"
            "t_wake_transistor_ns\nc000_corner,0,27,1.2,6.4,6.41,-0.156,285.3,288.2\n"
        )
    assert model_bench.main(["--install", str(runs), "--to", str(tmp_path / "params")]) == 0
    for corner in model_bench.CORNERS:
        parameters, header = model_bench.read_parameters(tmp_path / "params" / f"{corner}.txt")
        assert header[1] == f"written by scripts/model_bench.py via make model-check, from {runs / corner}"
        assert parameters.b_ns == pytest.approx(synthetic_parameters().b_ns)
    assert "-0.156" in capsys.readouterr().out


def test_install_fails_without_a_corner(tmp_path):
    assert model_bench.main(["--install", str(tmp_path), "--to", str(tmp_path / "params")]) == 1
