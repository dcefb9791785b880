# ============================================================================
# test_model.py  self-check and parameter file of the real-number model
# ============================================================================

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import capacitors  # noqa: E402
import loop  # noqa: E402
import reference  # noqa: E402

IDEAL = ROOT / "tests" / "cases" / "model_ideal.params"
SEQUENCER = ROOT / "rtl" / "sequencer.sv"
MODEL = ROOT / "model" / "filter_model.sv"


def compile_bench(tmp_path, model, bench):
    output = tmp_path / (Path(bench).stem + ".vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "model"), "-I", str(ROOT / "tb"), "-o", str(output),
                    str(SEQUENCER), str(model), str(ROOT / "tb" / bench)],
                   check=True, capture_output=True, text=True)
    return output


def run_self_check(tmp_path, patch=None):
    """Run the self-check on a copy of the model, in a folder of its own.
    Returns the reported failures, or None if no count was printed."""
    model = tmp_path / "model" / "filter_model.sv"
    model.parent.mkdir()
    shutil.copy(MODEL, model)
    if patch is not None:
        subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True)

    cases = tmp_path / "tests" / "cases"
    cases.mkdir(parents=True)
    shutil.copy(IDEAL, cases)
    subprocess.run([sys.executable, str(ROOT / "model" / "reference.py"),
                    "tests/cases/model_ideal.params", "build/model"],
                   cwd=tmp_path, check=True, capture_output=True)

    bench = compile_bench(tmp_path, model, "filter_model_tb.sv")
    result = subprocess.run(["vvp", "-n", str(bench)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout)
    found = re.search(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    return (int(found.group(1)) if found else None), result


# ----------------------------------------------------------------------------
# Self-check
# ----------------------------------------------------------------------------

def test_self_check_passes(tmp_path):
    failures, result = run_self_check(tmp_path)
    assert result.returncode == 0
    assert failures == 0


@pytest.mark.parametrize("patch, check", [
    ("model_cin_inverted.patch", "dc output"),
    ("model_cfb_uncrossed.patch", "gain at"),
])
def test_planted_fault_is_caught(tmp_path, patch, check):
    failures, result = run_self_check(tmp_path, ROOT / "tests" / "cases" / patch)
    assert failures is not None and failures > 0
    failed = [line for line in result.stdout.splitlines() if line.endswith("FAILED")]
    assert any(line.startswith(check) for line in failed)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tone_driver(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("driver"), MODEL, "filter_model_run.sv")


def run_tone(tone_driver, tmp_path, extra):
    params = tmp_path / "case.params"
    params.write_text(IDEAL.read_text() + "\n".join(extra) + "\n")
    out = tmp_path / "tone.txt"
    return subprocess.run(["vvp", "-n", str(tone_driver), f"+params={params}",
                           "+frequency=20000", "+amplitude=0.6", "+samples=20", f"+out={out}"],
                          capture_output=True, text=True, timeout=60), out


def test_ideal_parameters_run(tone_driver, tmp_path):
    result, out = run_tone(tone_driver, tmp_path, [])
    assert result.returncode == 0
    assert len(out.read_text().splitlines()) == 20


@pytest.mark.parametrize("extra, message", [
    (["gain3_count 1"], "unknown parameter gain3_count"),
    (["gain1_count 2", "gain1_out_0 0", "gain1_0 300", "gain1_out_1 0.5"], "table entry gain1_1 is missing"),
    (["residual2_count 1", "residual2_out_0 0", "residual2_rise_0 1e-5"], "table entry residual2_fall_0 is missing"),
    (["hold_out_0 0", "hold_error_0 0"], "unknown parameter hold_out_0"),
    (["kick1"], "expected a name and a value"),
])
def test_bad_parameter_file_stops(tone_driver, tmp_path, extra, message):
    result, _ = run_tone(tone_driver, tmp_path, extra)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

def test_ideal_parameters_hold_the_rounded_units():
    cells = reference.read_cells(IDEAL)
    rounded = capacitors.round_units()
    for name in ("cin", "cfb", "c12", "cd", "ca", "cb"):
        assert cells[name] == rounded[name]
    assert cells["cm1"] == cells["cm2"] == 2 * capacitors.CMFB_CELLS


def test_finite_gain_response_without_gain_error_is_the_loop():
    cells = reference.read_cells(IDEAL)
    for frequency in reference.FREQUENCIES_HZ:
        expected = loop.response(*loop.coefficients(cells), frequency)
        assert reference.finite_gain_response(cells, None, frequency) == pytest.approx(expected, rel=1e-12)


def test_finite_gain_dc():
    # summing nodes at -V/A in the steady state:
    #   Cin U = Cfb V2 + (Cin + Cfb + Cm1) V1 / A
    #   C12 V1 = (Cd + (C12 + Cd + Cm2) / A) V2
    cells = reference.read_cells(IDEAL)
    gain = 300.0
    v1_per_v2 = (cells["cd"] + (cells["c12"] + cells["cd"] + cells["cm2"]) / gain) / cells["c12"]
    expected = cells["cin"] / (cells["cfb"] + (cells["cin"] + cells["cfb"] + cells["cm1"]) * v1_per_v2 / gain)
    assert reference.finite_gain_response(cells, gain, 0.0) == pytest.approx(expected, rel=1e-12)
