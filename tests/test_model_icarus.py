"""Real-number model tests in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

import model_bench
from model_bench import Parameters

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "model_known.params"
ENABLE_BENCH = CASES / "model_enable_tb.sv"

pytestmark = pytest.mark.skipif(
    not (shutil.which("iverilog") and shutil.which("vvp")), reason="Icarus is not installed"
)


def known_parameters():
    """a = 4 pF, b, the ready delay and ramp_k per point, R_s = 50 + code/4 kOhm at 27 C."""
    return Parameters(
        temps=(-40.0, 27.0, 125.0),
        supplies=(1.08, 1.2, 1.32),
        a_pf=[4.0] * 5,
        b_ns=[-90.0, -100.0, -120.0, -95.0, -110.0],
        ready_ns=[210.0, 200.0, 180.0, 195.0, 205.0],
        ramp_k=[0.92, 0.9, 0.85, 0.86, 0.95],
        rs_kohm=[(49 + code / 4, 50 + code / 4, 52 + code / 4) for code in range(128)],
    )


def write_case_files(directory):
    """Write the model's parameter cases in tests/cases."""
    directory = Path(directory)
    header = ["pocket-tick model test parameters with a known answer",
              "written by write_case_files in tests/test_model_icarus.py"]
    model_bench.write_parameters(directory / "model_known.params", known_parameters(), header)
    text = (directory / "model_known.params").read_text()
    (directory / "model_garbled.params").write_text(
        text.replace("rs_kohm 64 65 66 68", "rs_kohm 64 65 sixty-six 68")
    )
    (directory / "model_incomplete.params").write_text(
        text.replace("rs_kohm 127 80.75 81.75 83.75\n", "")
    )
    (directory / "model_repeated.params").write_text(text + "a_pf 4.3 4.3 4.3 4.3 4.3\n")


def compile_and_run(tmp_path, parameter_file, bench, arguments=()):
    binary = tmp_path / "bench.vvp"
    subprocess.run(
        ["iverilog", "-g2012", f'-DMODEL_PARAMS="{parameter_file}"', "-o", str(binary),
         str(model_bench.MODEL), str(bench)],
        cwd=ROOT, check=True, capture_output=True, text=True,
    )
    return subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def run_points(tmp_path, points, parameter_file=KNOWN):
    return model_bench.run_model(parameter_file, points, tmp_path)


# Case files


def test_case_files_match_their_generator(tmp_path):
    write_case_files(tmp_path)
    for name in ("model_known.params", "model_garbled.params", "model_incomplete.params",
                 "model_repeated.params"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_known_file_reads_back():
    parameters, header = model_bench.read_parameters(KNOWN)
    assert parameters == known_parameters()
    assert header[1] == "written by write_case_files in tests/test_model_icarus.py"


# Period and first edge


def test_period_and_first_edge_at_the_centre(tmp_path):
    results = run_points(tmp_path, [(10, 27.0, 1.2), (127, 27.0, 1.2)])

    # Half-periods 4 x 52.5 - 100 = 110 ns and 4 x 81.75 - 100 = 227 ns
    assert results[(10, 27.0, 1.2)].frequency == pytest.approx(1e9 / 220, rel=1e-6)
    assert results[(127, 27.0, 1.2)].frequency == pytest.approx(1e9 / 454, rel=1e-6)

    # First edges 200 + 0.9 x 110 ns and 200 + 0.9 x 227 ns
    assert results[(10, 27.0, 1.2)].first_edge == pytest.approx(299e-9, abs=1e-12)
    assert results[(127, 27.0, 1.2)].first_edge == pytest.approx(404.3e-9, abs=1e-12)


def test_temperature_and_supply_terms_add(tmp_path):
    results = run_points(tmp_path, [(10, 125.0, 1.32), (127, -40.0, 1.08)])

    # b = -120 - 110 + 100 and R_s = 54.5 kOhm; ready = 180 + 205 - 200, ramp_k = 0.85 + 0.95 - 0.9
    assert results[(10, 125.0, 1.32)].frequency == pytest.approx(1e9 / 176, rel=1e-6)
    assert results[(10, 125.0, 1.32)].first_edge == pytest.approx(264.2e-9, abs=1e-12)

    # b = -90 - 95 + 100 and R_s = 80.75 kOhm; ready = 210 + 195 - 200, ramp_k = 0.92 + 0.86 - 0.9
    assert results[(127, -40.0, 1.08)].frequency == pytest.approx(1e9 / 476, rel=1e-6)
    assert results[(127, -40.0, 1.08)].first_edge == pytest.approx(414.44e-9, abs=1e-12)


def test_python_evaluation_agrees_with_icarus(tmp_path):
    parameters = known_parameters()
    point = (77, 80.0, 1.25)
    result = run_points(tmp_path, [point])[point]
    assert result.frequency == pytest.approx(0.5e9 / parameters.half_ns(*point), rel=1e-5)
    assert result.first_edge * 1e9 == pytest.approx(parameters.wake_ns(*point), abs=2e-3)


# Enable, trim and the public function


def test_enable_falling_waits_for_the_end_of_a_high_phase(tmp_path):
    done = compile_and_run(tmp_path, KNOWN, ENABLE_BENCH)
    assert done.returncode == 0, done.stdout + done.stderr
    rises = [float(value) for value in re.findall(r"^rise (\S+)$", done.stdout, re.MULTILINE)]
    falls = [float(value) for value in re.findall(r"^fall (\S+)$", done.stdout, re.MULTILINE)]

    # First run: EN falls at 380 ns, in the high phase from 309 ns
    assert rises[0] == 309.0 and falls[0] == 419.0

    # Second run: EN falls at 1460 ns, in the low phase from 1409 ns, so no edge at 1519 ns
    assert rises[1] == 1299.0 and falls[1] == 1409.0

    # Third run: code 30 from the low phase at 3289 ns on, 130 ns a half-period
    assert rises[2:] == [2299.0, 2519.0, 2739.0, 2959.0, 3179.0, 3419.0]
    assert falls[2:] == [2409.0, 2629.0, 2849.0, 3069.0, 3289.0, 3549.0]
    assert "clk 0" in done.stdout


def test_frequency_function_includes_scale(tmp_path):
    done = compile_and_run(tmp_path, KNOWN, ENABLE_BENCH)
    values = dict(re.findall(r"^(frequency\w*) (\S+)$", done.stdout, re.MULTILINE))
    assert float(values["frequency"]) == pytest.approx(1e9 / 220, rel=1e-9)
    assert float(values["frequency_hot"]) == pytest.approx(1e9 / 176, rel=1e-9)
    assert float(values["frequency_scaled"]) == pytest.approx(1e9 / 440, rel=1e-9)


# Bad parameter files


@pytest.mark.parametrize(
    "name, message",
    [
        ("model_garbled.params", "bad line"),
        ("model_incomplete.params", "incomplete"),
        ("model_repeated.params", "key 'a_pf' given twice"),
        ("no_such_file.params", "cannot open"),
    ],
)
def test_bad_parameter_file_stops_the_model(tmp_path, name, message):
    done = compile_and_run(tmp_path, CASES / name, ENABLE_BENCH)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr
    with pytest.raises(model_bench.ModelError, match="exited with code"):
        run_points(tmp_path, [(10, 27.0, 1.2)], CASES / name)


# Committed parameter files


@pytest.mark.parametrize("corner", model_bench.CORNERS)
def test_committed_parameters_trim_near_the_aim(tmp_path, corner):
    path = ROOT / "model" / "params" / f"{corner}.txt"
    parameters, header = model_bench.read_parameters(path)
    assert header[1].startswith("written by scripts/model_bench.py via make model-check")
    grid = [(code, 27.0, 1.2) for code in range(128)]
    results = run_points(tmp_path, grid, path)
    frequencies = [results[point].frequency for point in grid]
    assert all(later < earlier for earlier, later in zip(frequencies, frequencies[1:]))
    assert min(abs(value / 4.04e6 - 1) for value in frequencies) < 0.006
