# ============================================================================
# test_model_bench.py  known-answer tests of the model bench's tables
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from model import ModelError  # noqa: E402


def curve(gain, offset=0.0):
    output = np.linspace(-0.55, 0.55, 1101)
    return output, -output / gain + offset, 0.8


# ----------------------------------------------------------------------------
# Gain table
# ----------------------------------------------------------------------------

def test_gain_of_a_linear_ringamp():
    table = model.gain_table(curve(1000.0))
    assert len(table) == 21
    for level, gain in table:
        assert gain == pytest.approx(1000.0, rel=1e-6)


def test_gain_falls_with_swing():
    output = np.linspace(-0.55, 0.55, 1101)
    gain = 1000.0 / (1.0 + 4.0 * output ** 2)
    table = dict(model.gain_table((output, -output / gain, 0.8)))
    assert table[0.0] == pytest.approx(1000.0 / 1.0016, rel=1e-6)   # chord over 40 mV
    assert table[0.5] == pytest.approx(500.0, rel=1e-3)
    assert table[-0.5] == pytest.approx(500.0, rel=1e-3)


def test_gain_of_the_wrong_sign_fails():
    output, summing, reference = curve(1000.0)
    with pytest.raises(ModelError):
        model.gain_table((output, -summing, reference))


# ----------------------------------------------------------------------------
# Residual table
# ----------------------------------------------------------------------------

def test_residuals_keep_their_approach():
    rise = [(level, 2e-6) for level in model.LEVELS]
    fall = [(level, -5e-6) for level in model.LEVELS]
    table = model.residual_table(rise, fall)
    assert [row[0] for row in table] == model.LEVELS
    assert all(row[1] == pytest.approx(2e-6) and row[2] == pytest.approx(-5e-6) for row in table)

    swapped = model.residual_table(fall, rise)
    assert all(row[1] == pytest.approx(-5e-6) and row[2] == pytest.approx(2e-6) for row in swapped)


def test_residuals_in_either_walk_order():
    rise = [(level + 0.001, 1e-6 * level) for level in model.LEVELS]
    forward = model.residual_table(rise, rise)
    backward = model.residual_table(rise[::-1], rise[::-1])
    assert forward == backward
    assert forward[-1][1] == pytest.approx(1e-6 * (model.LEVELS[-1] - 0.001), rel=1e-6)


def test_repeated_walk_level_fails():
    rise = [(0.1, 1e-6), (0.1, 2e-6)]
    with pytest.raises(ModelError):
        model.residual_table(rise, rise)


# ----------------------------------------------------------------------------
# Printed figures and sources
# ----------------------------------------------------------------------------

def test_printed_figure():
    log = "x1_3 = -1.5E-05\nv1_3 = 0.1203\n"
    assert model.printed(log, "x1_3") == pytest.approx(-1.5e-5)
    assert model.printed(log, "v1_3") == pytest.approx(0.1203)


@pytest.mark.parametrize("log", ["", "x1_3 = \n", "x1_3 = abc\n", "x1_33 = 1.0\n"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(ModelError):
        model.printed(log, "x1_3")


def test_stepped_source():
    text = model.stepped(0.9, [0.1, -0.3], [100e-9, 200e-9])
    assert text == "0.000n 0.900000 100.000n 0.900000 100.500n 1.000000 200.000n 1.000000 200.500n 0.700000"


def test_switch_from_time_zero_and_inverted():
    on = model.switch([(0.0, 100e-9), (300e-9, 330e-9)], 1.8)
    assert on.split()[:6] == ["0.000n", "1.800000", "100.000n", "1.800000", "100.500n", "0.000000"]
    off = model.switch([(300e-9, 330e-9)], 1.8, invert=True)
    assert off.split()[:2] == ["0.000n", "1.800000"]
    assert off.split()[4:6] == ["300.500n", "0.000000"]


# ----------------------------------------------------------------------------
# Top-plate references
# ----------------------------------------------------------------------------

def test_each_integrator_reads_its_own_reference():
    curves = [curve(1000.0)[:2] + (0.741,), curve(1000.0)[:2] + (0.764,)]
    references = {"vtop1": 0.7412, "vtop2": 0.7635, "vcm": 0.81}
    tops = model.top_offsets(references, curves)
    assert tops[0] == pytest.approx(0.2e-3, abs=1e-9)
    assert tops[1] == pytest.approx(-0.5e-3, abs=1e-9)

    swapped = model.top_offsets({"vtop1": 0.7635, "vtop2": 0.7412, "vcm": 0.81}, curves)
    assert swapped[0] == pytest.approx(22.5e-3, abs=1e-9)
    assert swapped[1] == pytest.approx(-22.8e-3, abs=1e-9)


def test_missing_reference_fails():
    curves = [curve(1000.0), curve(1000.0)]
    with pytest.raises(KeyError):
        model.top_offsets({"vtop": 0.8, "vcm": 0.9}, curves)
