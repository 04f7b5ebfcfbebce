"""Drift bench tests."""

import argparse
from pathlib import Path

import pytest

import drift
import trim_search

CASES = Path(__file__).resolve().parent / "cases"


def test_known_drift():
    cold, hot, worst = drift.drift({"reference": 4.00e6, "cold": 3.96e6, "hot": 4.02e6})

    # -1% cold and +0.5% hot, so the cold end is taken with its sign
    assert cold == pytest.approx(-1.0, abs=1e-9)
    assert hot == pytest.approx(0.5, abs=1e-9)
    assert worst == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize(
    ("cold", "hot", "worst"),
    [
        (3.92e6, 4.04e6, -2.0),
        (4.04e6, 3.92e6, -2.0),
        (4.08e6, 3.96e6, 2.0),
        (3.96e6, 4.08e6, 2.0),
    ],
)
def test_larger_end_is_taken(cold, hot, worst):
    assert drift.drift({"reference": 4.00e6, "cold": cold, "hot": hot})[2] == pytest.approx(
        worst, abs=1e-9
    )


@pytest.mark.parametrize(
    ("frequencies", "message"),
    [
        ({"reference": 4.00e6, "cold": 3.96e6}, "no frequency at the hot point"),
        ({"reference": 4.00e6, "cold": "3.9x6", "hot": 4.0e6}, "is not a number"),
        ({"reference": float("nan"), "cold": 3.96e6, "hot": 4.0e6}, "not a frequency"),
        ({"reference": 0.0, "cold": 3.96e6, "hot": 4.0e6}, "not a frequency"),
    ],
)
def test_missing_or_garbled_frequency_fails(frequencies, message):
    with pytest.raises(drift.DriftError, match=message):
        drift.drift(frequencies)


def test_record_frequency_takes_periods_four_and_five():
    frequency = drift.record_frequency(
        CASES / "unequal_periods.txt", 1.2, 2.6e-6, column="v(xdut.clk)"
    )

    # Periods 4 and 5 are 251 and 253 ns; the later, longer ones are left out
    assert frequency == pytest.approx(2 / 504e-9, rel=1e-6)


def test_record_frequency_of_a_clean_clock():
    assert drift.record_frequency(CASES / "clean_4mhz_47pct.txt", 1.2, 2.6e-6) == pytest.approx(
        4.00e6, rel=1e-6
    )


def test_short_record_asks_for_a_longer_run():
    # Five edges fit in 1.28 us, one fewer than two periods from the fourth need
    with pytest.raises(trim_search.TooFewEdges, match="5 full-swing rising edges"):
        drift.record_frequency(CASES / "truncated.txt", 1.2, 1.28e-6)


@pytest.mark.parametrize(
    ("name", "t_stop", "message"),
    [
        ("garbled_token.txt", 1.0e-6, "is not a number"),
        ("truncated.txt", 2.6e-6, "truncated record"),
        ("no_such_record.txt", 2.6e-6, "cannot read"),
    ],
)
def test_unusable_record_fails(name, t_stop, message):
    with pytest.raises(drift.DriftError, match=message):
        drift.record_frequency(CASES / name, 1.2, t_stop)


def test_codes_are_read_per_corner():
    assert drift.corner_codes("typical=46,slow=23, fast=75") == {
        "typical": 46, "slow": 23, "fast": 75
    }
    for text in ("typical=46,slow", "typical=4x", "typical=128", "slow=23,slow=24"):
        with pytest.raises(argparse.ArgumentTypeError):
            drift.corner_codes(text)


def test_header_without_mismatch_is_refused(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".lib /pdk/cornerMOSlv.lib mos_ss\n.option seed=1\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")

    assert drift.main(["--code", "slow=23"]) == 1
    assert "no mismatch section" in capsys.readouterr().err


def sample_environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib /pdk/cornerMOSlv.lib mos_ss_mismatch\n.option seed=1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))


def test_corner_without_code_fails(tmp_path, monkeypatch, capsys):
    sample_environment(tmp_path, monkeypatch)

    assert drift.main(["--code", "typical=46"]) == 1
    assert "no code for corner slow" in capsys.readouterr().err


def test_failed_run_fails_the_sample(tmp_path, monkeypatch, capsys):
    sample_environment(tmp_path, monkeypatch)

    def simulate(point, name, setup, stops, read):
        if point.temp == 125:
            raise trim_search.TrimError(f"{name}: timestep too small")
        return 4.0e6

    monkeypatch.setattr(trim_search, "simulate", simulate)
    assert drift.main(["--code", "slow=23", "--processes", "1"]) == 1
    output = capsys.readouterr()
    assert "timestep too small" in output.err
    assert "drift_pct" not in output.out


def test_sample_prints_every_figure(tmp_path, monkeypatch, capsys):
    sample_environment(tmp_path, monkeypatch)
    frequencies = {27: 4.04e6, -40: 4.00e6, 125: 4.02e6}
    monkeypatch.setattr(
        trim_search, "simulate",
        lambda point, name, setup, stops, read: frequencies[point.temp],
    )

    assert drift.main(["--code", "slow=23"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["code"] == "23"
    assert printed["f_27c_120v_mhz"] == "4.040000"
    assert printed["f_m40c_108v_mhz"] == "4.000000"
    assert printed["f_125c_108v_mhz"] == "4.020000"
    assert float(printed["drift_pct"]) == pytest.approx(float(printed["drift_cold_pct"]))
    assert float(printed["drift_pct"]) == pytest.approx(-0.9901, abs=1e-4)
