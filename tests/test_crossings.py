"""Crossings table tests."""

import crossings

LOG = """\
bias ss_hot_low: bias_ua=5.4355, loop_gain=0.48017
pd ss_hot_low: idd_na=515.41
row bias_loop_gain, met on the schematic: 0.4801738 (at most 0.8) at ss_hot_low
row idd_powerdown, missed on the schematic: 515.4069 nA (at most 500) at ss_hot_low
Not a sign-off. Schematic of bias, ladder, core; runs in build/crossings/ss_hot_low/spec
"""


def test_log_gives_figures_verdicts_and_missing_benches(tmp_path):
    log = tmp_path / "ss_hot_low.log"
    log.write_text(LOG)
    result = crossings.read_log(log, "ss_hot_low", ("bias", "pd", "wake"))

    assert result["figures"] == {
        "bias.bias_ua": "5.4355", "bias.loop_gain": "0.48017", "pd.idd_na": "515.41",
    }
    assert result["limits"] == {"bias_loop_gain": "at most 0.8", "idd_powerdown": "at most 500"}
    assert result["missing"] == ["wake"]
    assert crossings.verdict_cell(result["verdicts"]["idd_powerdown"]) == "**515.4 nA, missed**"


def test_tables_mark_rows_with_fewer_corners(tmp_path):
    log = tmp_path / "ss_hot_low.log"
    log.write_text(LOG)
    results = {"ss_hot_low": crossings.read_log(log, "ss_hot_low", ("bias", "pd"))}
    rows = {"bias_loop_gain": None, "idd_powerdown": ["fast"], "duty": None}
    (header, lines), _ = crossings.tables(["ss_hot_low"], results, rows)

    assert header == ["Row", "Limit", "ss_hot_low"]
    assert lines == [
        ["bias_loop_gain", "at most 0.8", "0.4802"],
        ["idd_powerdown (fast only)", "at most 500", "**515.4 nA, missed**"],
    ]
    assert "idd_powerdown missed on the schematic (the row names fast)" in "\n".join(
        crossings.findings(["ss_hot_low"], results, rows)
    )


def test_missing_log_counts_as_missing_benches(tmp_path):
    result = crossings.read_log(tmp_path / "none.log", "ss_hot_low", ("bias",))
    assert result["missing"] == ["bias"]


def test_trim_runs_only_at_its_crossing():
    assert crossings.corner_benches("ff_wcs_cold") == crossings.BENCHES + ("trim",)
    assert crossings.corner_benches("ff_wcs_hot") == crossings.BENCHES
    assert crossings.corner_benches("ss_cold_low") == crossings.BENCHES


def test_unmeasured_row_is_a_finding(tmp_path):
    log = tmp_path / "ff_wcs_cold.log"
    log.write_text(
        "row trimmed_error, met on the schematic: 2.162 % (at most 4) at ff_wcs_cold\n"
        "row trimmed_error_bcs_passives, not measured: 1 of 1 runs gave no value: at ff_wcs_cold, "
        "no line 'bcs_passives_error_pct = number' was printed; see command.log\n"
    )
    results = {"ff_wcs_cold": crossings.read_log(log, "ff_wcs_cold", ())}
    rows = {"trimmed_error": None, "trimmed_error_bcs_passives": ["slow"]}
    status, _ = results["ff_wcs_cold"]["verdicts"]["trimmed_error_bcs_passives"]
    assert status == "not measured"
    found = "\n".join(crossings.findings(["ff_wcs_cold"], results, rows))
    assert "trimmed_error_bcs_passives not measured (the row names slow)" in found
    assert "trimmed_error " not in found
