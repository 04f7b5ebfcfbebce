"""Mismatch trim wrapper tests."""

import pytest

import mc_trim
import trim_search

POINTS = [f"error_{temp}c_{vdd}v_pct" for temp in ("m40", "27", "125") for vdd in (108, 120, 132)]


def test_drift_is_taken_from_the_trimmed_frequency():
    figures = {"code": "51", "f_search_mhz": "4.0400", "error_pct": "2.000"}
    figures.update({name: "1.000" for name in POINTS})
    figures[POINTS[-1]] = "-2.000"

    # 3.92 MHz against 4.04 MHz is the worst point
    assert mc_trim.drift_pct(figures) == pytest.approx(100 * (1 - 3.92 / 4.04), rel=1e-9)


def test_drift_needs_nine_points():
    figures = {"f_search_mhz": "4.0", "error_pct": "1.0", POINTS[0]: "1.0"}
    with pytest.raises(trim_search.TrimError, match="1 temperature and supply points"):
        mc_trim.drift_pct(figures)


def test_header_without_mismatch_is_refused(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".lib /pdk/cornerMOSlv.lib mos_tt\n.option seed=1\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))

    assert mc_trim.main([]) == 1
    assert "no mismatch section" in capsys.readouterr().err


def test_table_lists_each_sample(tmp_path):
    for sample, code in ((1, "51"), (2, "52")):
        folder = tmp_path / "spec" / "trim_mc" / f"typical_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"trim: search\ncode = {code}\nf_search_mhz = 4.0100\nerror_pct = 2.500\n"
            "drift_pct = 2.400\n"
        )

    lines = mc_trim.sample_table(tmp_path).splitlines()
    assert lines[1].split() == ["Sample", "code", "f_search_mhz", "error_pct", "drift_pct"]
    assert lines[3].split() == ["1", "51", "4.0100", "2.500", "2.400"]
    assert lines[4].split() == ["2", "52", "4.0100", "2.500", "2.400"]
