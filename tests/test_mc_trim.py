"""Mismatch trim wrapper tests."""

import mc_trim


def test_header_without_mismatch_is_refused(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".lib /pdk/cornerMOSlv.lib mos_tt\n.option seed=1\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))

    assert mc_trim.main([]) == 1
    assert "no mismatch section" in capsys.readouterr().err


def test_table_lists_each_sample(tmp_path):
    for folder_name, code in (("slow_sample_1", "23"), ("typical_sample_10", "52"),
                              ("typical_sample_2", "51")):
        folder = tmp_path / "spec" / "trim_mc" / folder_name
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"trim: search\ncode = {code}\nf_search_mhz = 4.0100\nerror_pct = 2.500\n"
            "drift_pct = 2.400\n"
        )

    # Typical comes first, and samples go in number order
    lines = mc_trim.sample_table(tmp_path).splitlines()
    assert lines[1].split() == ["Corner", "Sample", "code", "f_search_mhz", "error_pct",
                                "drift_pct"]
    assert lines[3].split() == ["typical", "2", "51", "4.0100", "2.500", "2.400"]
    assert lines[4].split() == ["typical", "10", "52", "4.0100", "2.500", "2.400"]
    assert lines[5].split() == ["slow", "1", "23", "4.0100", "2.500", "2.400"]


def test_table_marks_a_failed_sample(tmp_path):
    folder = tmp_path / "spec" / "trim_mc" / "slow_sample_3"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("trim: error: timestep too small\n")

    assert mc_trim.sample_table(tmp_path).splitlines()[3].split()[2:] == ["failed"] * 4
    assert mc_trim.main(["--table", str(tmp_path)]) == 1
