# ============================================================================
# test_design_scripts.py  capacitor units and the noise transfer
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import capacitors  # noqa: E402
import noise  # noqa: E402


# ----------------------------------------------------------------------------
# Capacitor units
# ----------------------------------------------------------------------------

def test_coefficients_match_butterworth_poles():
    a, b = capacitors.ideal_coefficients()
    assert a == pytest.approx(0.19449, abs=2e-5)
    assert b == pytest.approx(0.017259, abs=2e-6)


def test_ideal_response_at_corner_and_stopband():
    a, b = capacitors.ideal_coefficients()
    assert capacitors.gain_db(a, b, 200e3) == pytest.approx(-3.0, abs=0.02)
    assert -capacitors.gain_db(a, b, 2e6) == pytest.approx(38.8, abs=0.1)


def test_dc_gain_is_plus_one():
    a, b = capacitors.ideal_coefficients()
    assert capacitors.response(a, b, 0.0) == pytest.approx(1.0 + 0j, abs=1e-12)


def test_rounded_units():
    cells = capacitors.round_units()
    assert (cells["ca"], cells["cb"]) == (45, 21)
    shift = capacitors.gain_db(*capacitors.coefficients(cells), 200e3) + 3.0
    assert abs(shift) < 0.1


def test_swapped_ratio_moves_the_corner():
    cells = capacitors.round_units()
    swapped = dict(cells, ca=cells["cb"], cb=cells["ca"])
    assert abs(capacitors.gain_db(*capacitors.coefficients(swapped), 200e3) + 3.0) > 1.0


# ----------------------------------------------------------------------------
# Noise transfer
# ----------------------------------------------------------------------------

CELLS = {"ca": 45, "cb": 21, "cd": 4, "cfb": 4, "c12": 4}
UNIT = 0.125e-12


def test_second_integrator_charge_reaches_output_as_first_order_noise():
    # with V1 held at zero, V2[n] = (CB V2[n-1] + q[n]) / (CB + Cd)
    alone = dict(CELLS, c12=0)
    variance = noise.output_variance(alone, UNIT, 0.0, 1.0, length=20000)
    pole = CELLS["cb"] / (CELLS["cb"] + CELLS["cd"])
    expected = 1.0 / ((CELLS["cb"] + CELLS["cd"]) * UNIT) ** 2 / (1 - pole ** 2)
    assert variance == pytest.approx(expected, rel=1e-9)


def test_noise_scales_with_charge_variance():
    once = noise.output_variance(CELLS, UNIT, 1e-32, 2e-32)
    twice = noise.output_variance(CELLS, UNIT, 2e-32, 4e-32)
    assert twice == pytest.approx(2 * once, rel=1e-12)


def test_first_integrator_noise_matches_plan_estimate():
    # 2kT/C of Cin and Cfb at 125 C gives about 44 uVrms a half
    kelvin = 398.15
    charge = 2 * noise.BOLTZMANN * kelvin * 8 * UNIT
    rms = math.sqrt(noise.output_variance(CELLS, UNIT, charge, 0.0))
    assert rms == pytest.approx(44e-6, rel=0.05)


def test_missing_cell_count_fails(tmp_path):
    (tmp_path / "int1.spice").write_text("* no counts here\n.subckt int1 a b\n.ends\n")
    (tmp_path / "int2.spice").write_text("xcore a b integrator int_cells=21 own_cells=5 cross_cells=1\n")
    with pytest.raises(noise.NoiseError):
        noise.loop_cells(tmp_path)


def test_loop_cells_read_from_netlists():
    cells = noise.loop_cells(ROOT / "spice")
    assert cells["ca"] == 45 and cells["cb"] == 21
    assert cells["cd"] == 4 and cells["cin"] == 4 and cells["cfb"] == 4
