"""Bias bench loop-gain reading on loops of known gain."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bias.sp"
CASE = ROOT / "tests" / "cases" / "loop_gain_deck.sp"


def bench_formula():
    lines = [line for line in BENCH.read_text().splitlines() if line.startswith("let loop_gain")]
    assert len(lines) == 1, "the bias bench must have one loop_gain line"
    return lines[0]


def read_loop_gain(tmp_path, gain):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    deck = CASE.read_text().replace("LOOP_GAIN_LINE", bench_formula())
    deck = deck.replace("gain=0.6", f"gain={gain}")
    path = tmp_path / "loop.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60, check=False)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    found = re.findall(r"^loop_gain\s*=\s*(\S+)", output, re.MULTILINE)
    assert len(found) == 1, output
    return float(found[0])


@pytest.mark.parametrize("gain", [0.3, 0.6, 0.8, 1.5, 2.5])
def test_loop_gain_reads_its_value(tmp_path, gain):
    print(f"loop of gain {gain}")
    assert read_loop_gain(tmp_path, gain) == pytest.approx(gain, abs=1e-6)


def test_gain_above_one_reads_above_one(tmp_path):
    assert read_loop_gain(tmp_path, 1.5) > 1.0
