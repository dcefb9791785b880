# ============================================================================
# test_finite_gain.py  response error from each ringamp's gain
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import finite_gain  # noqa: E402
import reference  # noqa: E402

IDEAL = ROOT / "tests" / "cases" / "model_ideal.params"


def write_log(path, values):
    lines = ["Circuit: * run at tt, 1.8 v, 27 c", "vlow = -7.4e-06"]
    lines += [f"gain_{stage}_{point}_db = {value}" for (stage, point), value in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def gains(first, second):
    return {("int1", point): value for point, value in zip(finite_gain.POINTS, first)} | \
           {("int2", point): value for point, value in zip(finite_gain.POINTS, second)}


# ----------------------------------------------------------------------------
# Charge equations with a gain per integrator
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(300.0, None), (None, 300.0), (300.0, 120.0)])
def test_dc_gain_with_a_gain_per_integrator(first, second):
    # summing nodes at -V/A in the steady state:
    #   Cin U = Cfb V2 + (Cin + Cfb + Cm1) V1 / A1
    #   C12 V1 = (Cd + (C12 + Cd + Cm2) / A2) V2
    cells = reference.read_cells(IDEAL)
    e1 = 0.0 if first is None else 1.0 / first
    e2 = 0.0 if second is None else 1.0 / second
    v1_per_v2 = (cells["cd"] + (cells["c12"] + cells["cd"] + cells["cm2"]) * e2) / cells["c12"]
    expected = cells["cin"] / (cells["cfb"] + (cells["cin"] + cells["cfb"] + cells["cm1"]) * v1_per_v2 * e1)
    assert reference.finite_gain_response(cells, (first, second), 0.0) == pytest.approx(expected, rel=1e-12)


def test_one_gain_is_both_integrators():
    cells = reference.exact_cells(reference.read_cells(IDEAL))
    for frequency in finite_gain.FREQUENCIES_HZ:
        both = reference.finite_gain_change_db(cells, (300.0, 300.0), frequency)
        assert both == pytest.approx(reference.finite_gain_change_db(cells, 300.0, frequency), rel=1e-12)
    # the plan's table at 20 kHz: -0.22, -0.07 and -0.02 dB at A = 100, 300 and 1000
    for gain, change in ((100.0, -0.22), (300.0, -0.07), (1000.0, -0.02)):
        assert reference.finite_gain_change_db(cells, gain, 20e3) == pytest.approx(change, abs=0.005)


def test_swapped_gains_are_caught():
    # int1's gain sets the error at 20 kHz, int2's only adds near the corner
    cells = reference.exact_cells(reference.read_cells(IDEAL))
    right = finite_gain.changes(cells, (1000.0, 100.0))
    swapped = finite_gain.changes(cells, (100.0, 1000.0))
    assert right[0] > -0.05 > swapped[0]
    assert right[1] < 0.0 and swapped[1] < 0.0


# ----------------------------------------------------------------------------
# Gains read from the bench
# ----------------------------------------------------------------------------

def test_gains_read_back(tmp_path):
    values = gains((66.06, 65.56, 62.54), (55.30, 55.84, 53.78))
    read = finite_gain.bench_gains(write_log(tmp_path / "run.log", values))
    assert read == values


@pytest.mark.parametrize("first, second, lowest", [
    ((66.0, 62.0, 64.0), (55.0, 53.0, 54.0), (62.0, 53.0)),
    ((66.0, 64.0, 62.0), (55.0, 54.0, 53.0), (62.0, 53.0)),
    ((60.0, 64.0, 62.0), (50.0, 54.0, 53.0), (60.0, 50.0)),
])
def test_lowest_gain_in_any_order(first, second, lowest):
    pair = finite_gain.chosen(gains(first, second), "lowest")
    assert [20 * math.log10(value) for value in pair] == pytest.approx(list(lowest), abs=1e-9)
    mid = finite_gain.chosen(gains(first, second), "mid")
    assert [20 * math.log10(value) for value in mid] == pytest.approx([first[0], second[0]], abs=1e-9)


def test_missing_log_fails(tmp_path):
    with pytest.raises(finite_gain.GainError, match="no run log"):
        finite_gain.bench_gains(tmp_path / "absent.log")


@pytest.mark.parametrize("slip", ["missing", "twice", "text", "negative", "nan"])
def test_garbled_log_fails(tmp_path, slip):
    values = gains((66.06, 65.56, 62.54), (55.30, 55.84, 53.78))
    path = write_log(tmp_path / "run.log", values)
    text = path.read_text()
    if slip == "missing":
        text = text.replace("gain_int2_hi_db = 53.78\n", "")
    elif slip == "twice":
        text += "gain_int1_mid_db = 66.06\n"
    elif slip == "text":
        text = text.replace("gain_int1_lo_db = 65.56", "gain_int1_lo_db = dB")
    elif slip == "negative":
        text = text.replace("gain_int2_mid_db = 55.3", "gain_int2_mid_db = -55.3")
    elif slip == "nan":
        text = text.replace("gain_int2_mid_db = 55.3", "gain_int2_mid_db = nan")
    path.write_text(text)
    with pytest.raises(finite_gain.GainError):
        finite_gain.bench_gains(path)
