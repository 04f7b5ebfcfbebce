"""Own rule script tests."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rules" / "own_rules.py"
sys.path.insert(0, str(ROOT / "rules"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import own_rules  # noqa: E402
import own_rules_layouts as layouts  # noqa: E402

RULE_LINE = re.compile(r"^(\S+)\s+(\d+) violations?\s")
RULES = ["LU.b"] + [rule for rule, *_ in own_rules.WIDE_RULES]
CASE_NAMES = [name for name, _, _ in layouts.all_cases()]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return layouts.write_all(tmp_path_factory.mktemp("own_rules"))


def run(capsys, *args):
    """Exit code, counts by rule and the printed lines of one in-process run."""
    code = own_rules.main([str(arg) for arg in args])
    output = capsys.readouterr()
    counts = {}
    for line in output.out.splitlines():
        match = RULE_LINE.match(line)
        if match:
            counts[match.group(1)] = int(match.group(2))
    return code, counts, output


# Each rule around its limits


@pytest.mark.parametrize("name", CASE_NAMES)
def test_case_counts(cases, capsys, name):
    path, expected = cases[name]
    code, counts, output = run(capsys, path)
    print(output.out)

    assert sorted(counts) == sorted(RULES), "one line for every rule"
    assert {rule: count for rule, count in counts.items() if count} == expected
    assert code == (1 if expected else 0)


def test_wide_rules_follow_the_kit():
    rules = {rule: (metal, space, width, run) for rule, metal, space, width, run in own_rules.WIDE_RULES}
    assert rules["M1.e"] == ("Metal1", 0.22, 0.3, 1.0)
    assert rules["M1.f"] == ("Metal1", 0.6, 10.0, 10.0)
    for level in range(2, 6):
        assert rules[f"M{level}.e"] == (f"Metal{level}", 0.24, 0.39, 1.0)
        assert rules[f"M{level}.f"] == (f"Metal{level}", 0.6, 10.0, 10.0)
    assert rules["TM2.bR"] == ("TopMetal2", 5.0, 5.0, 50.0)
    assert own_rules.TIE_REACH == 20.0


# Places


def test_place_of_a_gap(cases, capsys):
    _, _, output = run(capsys, cases["M1e_space_under"][0])
    line = next(line for line in output.out.splitlines() if line.startswith("M1.e"))
    assert line.endswith("at (0.310, 5.000)-(0.520, 6.100)")


def test_place_of_the_part_beyond_reach(cases, capsys):
    _, _, output = run(capsys, cases["lub_row_one_tie"][0])
    line = next(line for line in output.out.splitlines() if line.startswith("LU.b"))
    assert line.endswith("at (19.500, 0.000)-(30.000, 0.500)")


def test_first_places_only(tmp_path, capsys):
    drawing = layouts.lines("Metal1", [0.15, 0.31, 0.15, 0.31, 0.15], [0.21] * 4, 1.1)
    code, counts, output = run(capsys, drawing.write(tmp_path / "four.gds"))
    line = next(line for line in output.out.splitlines() if line.startswith("M1.e"))
    assert (code, counts["M1.e"]) == (1, 4)
    assert line.count(")-(") == own_rules.PLACES
    assert line.endswith(" ...")


# Inputs that cannot be measured


def test_missing_file(tmp_path, capsys):
    code, counts, output = run(capsys, tmp_path / "absent.gds")
    assert (code, counts) == (2, {})
    assert "cannot read" in output.err


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    code, counts, _ = run(capsys, path)
    assert (code, counts) == (2, {})


def test_truncated_file(cases, tmp_path, capsys):
    data = cases["lub_tie_19"][0].read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    code, counts, _ = run(capsys, path)
    assert (code, counts) == (2, {})


def test_unknown_top_cell(cases, capsys):
    code, counts, output = run(capsys, cases["lub_tie_19"][0], "--top", "nokit")
    assert (code, counts) == (2, {})
    assert "no cell 'nokit'" in output.err


def test_two_top_cells(tmp_path, capsys):
    drawing = layouts.tie_beside(21)
    drawing.layout.create_cell("spare")
    path = drawing.write(tmp_path / "two_tops.gds")

    code, counts, output = run(capsys, path)
    assert (code, counts) == (2, {})
    assert "--top" in output.err

    code, counts, _ = run(capsys, path, "--top", "core")
    assert (code, counts["LU.b"]) == (1, 1)


@pytest.mark.parametrize("layer", [layouts.ACTIV, layouts.CONT, layouts.METALS["Metal1"]])
def test_missing_layer(tmp_path, capsys, layer):
    drawing = layouts.tie_beside(19)
    drawing.layout.clear_layer(drawing.layout.find_layer(*layer))
    code, counts, output = run(capsys, drawing.write(tmp_path / "bare.gds"))
    assert (code, counts) == (2, {})
    assert f"({layer[0]}/{layer[1]})" in output.err


def test_layer_on_another_datatype(tmp_path, capsys):
    drawing = layouts.Drawing()
    drawing.box((8, 2), 0, 0, 1, 1)
    drawing.box((1, 2), 0, 0, 1, 1)
    code, _, _ = run(capsys, drawing.write(tmp_path / "pins_only.gds"))
    assert code == 2


# Command line


def test_command_line(cases, tmp_path):
    path = cases["lub_tie_21"][0]
    before = sorted(path.parent.iterdir())
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(path), "--top", "core"], capture_output=True, text=True, cwd=tmp_path
    )
    print(result.stdout, result.stderr)

    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[0] == f"own_rules: {path}, top cell core"
    assert [RULE_LINE.match(line).group(1) for line in lines[1:-1]] == RULES
    assert lines[-1] == "own_rules: 1 violation"
    assert sorted(path.parent.iterdir()) == before
    assert list(tmp_path.iterdir()) == []


def test_command_line_clean(cases):
    result = subprocess.run([sys.executable, str(SCRIPT), str(cases["lub_tie_19"][0])], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "own_rules: 0 violations"


def test_command_line_no_arguments():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode == 2
    assert "usage" in result.stderr
