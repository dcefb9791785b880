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
import loop  # noqa: E402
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

CELLS = {"ca": 45, "cb": 21, "cd": 4, "cin": 4, "cfb": 4, "c12": 4}
UNIT = 0.125e-12


def test_second_integrator_charge_reaches_output_as_first_order_noise():
    # with V1 held at zero, V2[n] = (CB V2[n-1] + q[n]) / (CB + Cd)
    alone = dict(CELLS, c12=0)
    variance = loop.output_variance(alone, UNIT, 0.0, 1.0, length=20000)
    pole = CELLS["cb"] / (CELLS["cb"] + CELLS["cd"])
    expected = 1.0 / ((CELLS["cb"] + CELLS["cd"]) * UNIT) ** 2 / (1 - pole ** 2)
    assert variance == pytest.approx(expected, rel=1e-9)


def test_noise_scales_with_charge_variance():
    once = loop.output_variance(CELLS, UNIT, 1e-32, 2e-32)
    twice = loop.output_variance(CELLS, UNIT, 2e-32, 4e-32)
    assert twice == pytest.approx(2 * once, rel=1e-12)


def test_first_integrator_noise_matches_plan_estimate():
    # 2kT/C of Cin and Cfb at 125 C gives about 44 uVrms a half
    kelvin = 398.15
    charge = 2 * noise.BOLTZMANN * kelvin * 8 * UNIT
    rms = math.sqrt(loop.output_variance(CELLS, UNIT, charge, 0.0))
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


def test_loop_step_has_unity_positive_dc_gain():
    cells = dict(CELLS, cin=4)
    state = (0.0, 0.0)
    for _ in range(20000):
        state = loop.step(cells, UNIT, state, vin=0.3)
    assert state[1] == pytest.approx(0.3, rel=1e-6)
    assert state[0] == pytest.approx(0.3, rel=1e-6)


def test_loop_step_matches_transfer_function():
    cells = dict(CELLS, cin=4)
    a, b = loop.coefficients(cells)
    frequency = 200e3
    period = 1 / loop.CLOCK_HZ
    count = 5000
    state = (0.0, 0.0)
    outputs = []
    for index in range(count):
        state = loop.step(cells, UNIT, state, vin=math.cos(2 * math.pi * frequency * index * period))
        outputs.append(state[1])
    tail = range(count - 500, count)
    real = sum(outputs[n] * math.cos(2 * math.pi * frequency * n * period) for n in tail)
    imag = sum(outputs[n] * math.sin(2 * math.pi * frequency * n * period) for n in tail)
    amplitude = 2 * math.hypot(real, imag) / len(tail)
    assert 20 * math.log10(amplitude) == pytest.approx(loop.gain_db(a, b, frequency), abs=0.01)


# ----------------------------------------------------------------------------
# Sampling networks of the noise estimate
# ----------------------------------------------------------------------------

NETWORK_CELLS = dict(CELLS, cin=4, own1=1, cross1=1, own2=5, cross2=1)
LOADS = {"output_cells": 4, "sum_wire": "20f", "out_wire": "40f", "adc_cells": 16}
WIRING = {"sum_wire": 440e-15, "feedback_wire": 256e-15, "out_wire": 560e-15}


def test_cd_counts_once_in_second_integrator():
    network = noise.networks(NETWORK_CELLS, LOADS, WIRING)["int2"]
    assert network["feedback"] == 21 + 5
    assert network["inputs"] == 4 + 1


def test_adc_term_samples_second_integrator_holding():
    hold = noise.networks(NETWORK_CELLS, LOADS, WIRING)["int2_hold"]
    assert (hold["feedback"], hold["inputs"], hold["load"]) == (21, 0, 16 + 4)


def test_first_integrator_drives_c12_not_adc():
    network = noise.networks(NETWORK_CELLS, LOADS, WIRING)["int1"]
    assert network["load"] == 4 + 4
    assert network["feedback"] == 45 + 1
    assert network["sum_wire"] == 440e-15 and network["feedback_wire"] == 256e-15


def test_second_integrator_keeps_estimated_wiring():
    nets = noise.networks(NETWORK_CELLS, LOADS, WIRING)
    assert nets["int2"]["sum_wire"] == nets["int2_hold"]["sum_wire"] == "20f"
    assert "feedback_wire" not in nets["int2"]


def test_missing_adc_sampler_fails(tmp_path):
    (tmp_path / "integrator.spice").write_text("cwsump    sump vss  20f\ncwoutp    outp vss  40f\n")
    (tmp_path / "harness.inc").write_text("* no sampler\n")
    with pytest.raises(noise.NoiseError):
        noise.output_loads(tmp_path, tmp_path / "harness.inc")


def test_ringamp_parameters_read_from_netlists():
    assert noise.ringamp_parameters(ROOT / "spice" / "int1.spice") == "wn1=16 ln1=2 wn2=2.25 ln2=1.125"
    assert noise.ringamp_parameters(ROOT / "spice" / "integrator.spice") == "wn1=16 ln1=2 wp1=16 lp1=1 wn5=2 lrsp=8 lrsn=20"


def test_missing_ringamp_instance_fails(tmp_path):
    (tmp_path / "int1.spice").write_text(".subckt int1 a b\n.ends\n")
    with pytest.raises(noise.NoiseError):
        noise.ringamp_parameters(tmp_path / "int1.spice")
