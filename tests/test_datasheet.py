"""Tests of the datasheet's readers."""

import shutil
from pathlib import Path

import pytest

import datasheet

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def trim_run(tmp_path, case):
    folder = tmp_path / "spec" / "trim" / "typical"
    folder.mkdir(parents=True)
    shutil.copy(CASES / case, folder / "command.log")
    return tmp_path / "spec"


def test_trim_points_give_frequencies(tmp_path):
    code, error, points = datasheet.trim_points(trim_run(tmp_path, "trim_command.log"), "typical")
    assert code == 49
    assert error == pytest.approx(2.5)
    assert points[(27, 1.2)] == pytest.approx(4.04)
    assert points[(125, 1.32)] == pytest.approx(3.90)
    assert points[(-40, 1.08)] == pytest.approx(4.0 * (1 - 0.00874))
    assert len(points) == 9


def test_trim_points_fail_on_a_missing_point(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="nine"):
        datasheet.trim_points(trim_run(tmp_path, "trim_missing_point.log"), "typical")


def test_trim_points_fail_on_a_garbled_value(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.trim_points(trim_run(tmp_path, "trim_garbled.log"), "typical")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing run folder"):
        datasheet.trim_points(tmp_path / "spec", "slow")


def test_printed_figures_fail_on_a_log_without_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: no figures here\n")
    with pytest.raises(datasheet.DatasheetError, match="prints no figures"):
        datasheet.printed_figures(log)


def test_model_curve_needs_every_code(tmp_path):
    folder = tmp_path / "spec" / "model" / "fast"
    folder.mkdir(parents=True)
    rows = ["code,f_model_mhz"] + [f"{code},{8.0 - code * 0.04}" for code in range(128) if code != 77]
    (folder / "model_curve.csv").write_text("\n".join(rows) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="codes 0 to 127"):
        datasheet.model_curve(tmp_path / "spec", "fast")


def test_model_points_read_as_words():
    assert datasheet.point_text("c127_corner") == "code 127, corner's own point"
    assert datasheet.point_text("tm40_v108") == "trimmed code, -40 C, 1.08 V"
    assert datasheet.point_text("t125_v132") == "trimmed code, 125 C, 1.32 V"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.point_text("t27v120")
