# ============================================================================
# test_noise.py  folding, transfers and inputs of the noise estimate
# ============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import noise  # noqa: E402

CELLS = {"ca": 45, "cb": 21, "cd": 4, "cin": 4, "cfb": 4, "c12": 4,
         "own1": 1, "cross1": 1, "own2": 5, "cross2": 1}
UNIT = 0.125e-12
HELD = (6.8e-12, 2.9e-12)
CLOCK = loop.CLOCK_HZ

# 1/f plus white, in V^2/Hz: 1 uV/rtHz at 1 Hz, a 10 nV/rtHz floor, from 1 mHz
FLICKER = 1e-12
WHITE = 1e-16
START = noise.SPECTRUM_FROM_HZ


def one_over_f_plus_white(top_hz, points_per_decade=400, flicker=FLICKER, white=WHITE, exponent=1.0):
    decades = math.log10(top_hz / START)
    frequency = np.geomspace(START, top_hz, int(round(decades * points_per_decade)) + 1)
    return frequency, flicker / frequency ** exponent + white


def unity(source_hz):
    return np.ones(np.shape(source_hz))


def silent(top_hz=noise.SPECTRUM_TO_HZ):
    frequency = np.geomspace(START, top_hz, 131)
    return frequency, np.full(frequency.shape, 1e-40)


# ----------------------------------------------------------------------------
# Folding against hand integrals
# ----------------------------------------------------------------------------

def test_whole_band_of_one_over_f_plus_white():
    # every source lands somewhere in 0 to fs/2, so the variance is the
    # spectrum's own integral from 1 mHz: K ln(f2/f1) + W (f2 - f1)
    top = 20.5 * CLOCK
    level = noise.amplitude(one_over_f_plus_white(top))
    result = noise.fold(lambda f: level(f) ** 2, START, CLOCK / 2, top)
    expected = FLICKER * math.log(top / START) + WHITE * (top - START)
    assert result == pytest.approx(expected, rel=1e-3)


def test_narrow_band_of_one_over_f_plus_white():
    # output band f_l to f_h: the baseband part, then both sidebands of each
    # of the 20 harmonics k fs, each a log for the 1/f part and 2 W (f_h - f_l)
    top = 20.5 * CLOCK
    low, high = START, 20e3
    level = noise.amplitude(one_over_f_plus_white(top))
    result = noise.fold(lambda f: level(f) ** 2, low, high, top)
    expected = FLICKER * math.log(high / low) + WHITE * (high - low)
    for k in range(1, 21):
        expected += FLICKER * (math.log((k * CLOCK - low) / (k * CLOCK - high))
                               + math.log((k * CLOCK + high) / (k * CLOCK + low)))
        expected += 2 * WHITE * (high - low)
    assert result == pytest.approx(expected, rel=1e-3)
    # the folded white alone is 41 times the baseband's
    assert result > 40 * WHITE * (high - low)


def test_white_through_a_sampled_difference():
    # |1 - z^-1|^2 = 4 sin^2(pi f / fs) averages 2 over each clock period
    periods = 12
    top = periods * CLOCK
    level = noise.amplitude(one_over_f_plus_white(top, flicker=0.0))
    difference = lambda f: np.abs(1 - np.exp(-2j * np.pi * f / CLOCK)) ** 2  # noqa: E731
    result = noise.fold(lambda f: difference(f) * level(f) ** 2, START, CLOCK / 2, top)
    assert result == pytest.approx(2 * WHITE * top, rel=1e-3)


def test_white_charge_matches_impulse_energy():
    for index, charges in ((0, (1.0, 0.0)), (1, (0.0, 1.0))):
        gain = lambda f, index=index: loop.charge_transfer(CELLS, UNIT, f)[index]  # noqa: E731
        folded = noise.fold(noise.white_charge(1.0, gain), START, CLOCK / 2, CLOCK / 2)
        assert folded == pytest.approx(loop.output_variance(CELLS, UNIT, *charges), rel=1e-3)


# ----------------------------------------------------------------------------
# Summing-node transfers
# ----------------------------------------------------------------------------

def test_first_node_reaches_output_with_its_offset_gain():
    first, second = loop.node_transfer(CELLS, UNIT, HELD, np.array([0.0]))
    gain = (CELLS["cin"] + CELLS["cfb"] + CELLS["own1"] + CELLS["cross1"]) / CELLS["cfb"]
    assert abs(first[0]) == pytest.approx(gain, rel=1e-12)
    assert abs(second[0]) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("frequency", [20e3, 200e3, 1.3e6])
def test_node_transfers_match_time_steps(frequency):
    switched = loop.switched_farad(CELLS, UNIT)
    count, tail = 12000, 6000
    index = np.arange(count - tail, count)
    for node in (0, 1):
        state, previous, outputs = (0.0, 0.0), 0.0, []
        for n in range(count):
            level = math.cos(2 * math.pi * frequency * n / CLOCK)
            charge = (HELD[node] + switched[node]) * level - HELD[node] * previous
            previous = level
            state = loop.step(CELLS, UNIT, state, charge1=charge if node == 0 else 0.0,
                              charge2=charge if node == 1 else 0.0)
            outputs.append(state[1])
        phasor = np.sum(np.array(outputs[-tail:]) * np.exp(-2j * np.pi * frequency * index / CLOCK))
        expected = abs(loop.node_transfer(CELLS, UNIT, HELD, frequency)[node])
        assert 2 * abs(phasor) / tail == pytest.approx(expected, rel=1e-3)


# ----------------------------------------------------------------------------
# Terms
# ----------------------------------------------------------------------------

def spectra(first=None, second=None, holding=None):
    return {label: {"sum": spectrum if spectrum is not None else silent()}
            for label, spectrum in (("int1", first), ("int2", second), ("int2_hold", holding))}


def test_first_ringamp_term_in_a_low_band():
    # below 1 kHz int1's node reaches V2 with 2.5, so its term there is
    # 2.5^2 (K ln(f_h/f_l) + W (f_h - f_l)) plus the white folded from the
    # sidebands of every harmonic up to 10 GHz, 2 W (f_h - f_l) each
    top = noise.SPECTRUM_TO_HZ
    low, high = START, 1e3
    result, _ = noise.terms(CELLS, UNIT, 398.15, HELD, 1.1,
                            spectra(first=one_over_f_plus_white(top, 40)), high_hz=high)
    sidebands = 2 * int(top / CLOCK) - 1
    expected = 2.5 ** 2 * (FLICKER * math.log(high / low) + WHITE * (high - low)
                           + sidebands * WHITE * (high - low))
    assert result["ringamp_int1"] == pytest.approx(expected, rel=1e-2)
    assert result["ringamp_int2"] < 1e-6 * expected
    assert result["ringamp_adc"] < 1e-6 * expected


def test_second_ringamp_flicker_cancels_at_the_adc():
    # the same node noise in both phases: the ADC's sample of int2 holding
    # takes back what int2's settled node left, so near DC only the loop's
    # own transfer of int2's node remains
    same = one_over_f_plus_white(noise.SPECTRUM_TO_HZ, 40, white=0.0)
    result, flicker = noise.terms(CELLS, UNIT, 398.15, HELD, 1.1,
                                  spectra(second=same, holding=same), high_hz=100.0)
    assert result["ringamp_adc"] == pytest.approx(1.1 ** 2 * FLICKER * math.log(100.0 / START), rel=1e-2)
    assert result["ringamp_int2"] == pytest.approx(result["ringamp_adc"], rel=1e-2)
    assert result["ringamp_int2_adc"] < 1e-3 * result["ringamp_adc"]
    assert flicker["ringamp_int2_adc"] <= result["ringamp_int2_adc"] * (1 + 1e-9)


def test_total_adds_the_right_terms():
    same = one_over_f_plus_white(noise.SPECTRUM_TO_HZ, 40, white=0.0)
    result, _ = noise.terms(CELLS, UNIT, 398.15, HELD, 1.1, spectra(same, same, same))
    expected = (result["ktc_int1"] + result["ktc_int2"] + result["ringamp_int1"]
                + result["ringamp_int2_adc"])
    assert result["total"] == pytest.approx(expected, rel=1e-12)
    assert result["total"] < (result["ktc_int1"] + result["ktc_int2"] + result["ringamp_int1"]
                              + result["ringamp_int2"] + result["ringamp_adc"])


def test_ktc_terms_scale_with_temperature():
    base, _ = noise.terms(CELLS, UNIT, 398.15, HELD, 1.1, spectra())
    hotter, _ = noise.terms(CELLS, UNIT, 2 * 398.15, HELD, 1.1, spectra())
    assert hotter["ktc_int1"] == pytest.approx(2 * base["ktc_int1"], rel=1e-12)
    assert hotter["ktc_int2"] == pytest.approx(2 * base["ktc_int2"], rel=1e-12)
    # 2kT/C of int1's 10 switched cells at 125 C, about 44 uVrms a half for Cin and Cfb
    assert math.sqrt(base["ktc_int1"]) == pytest.approx(44e-6 * math.sqrt(10 / 8), rel=0.05)


def test_band_from_one_hertz_leaves_out_three_decades_of_flicker():
    # int1's node reaches V2 with 2.5 at low frequency, so starting at 1 Hz
    # drops 2.5^2 K ln(1 Hz / 1 mHz) from the low band
    low_band = one_over_f_plus_white(noise.SPECTRUM_TO_HZ, 40, white=0.0)
    from_start, _ = noise.terms(CELLS, UNIT, 398.15, HELD, 1.1, spectra(first=low_band), high_hz=1e3)
    from_second, _ = noise.terms(CELLS, UNIT, 398.15, HELD, 1.1, spectra(first=low_band),
                                 low_hz=noise.COMPARISON_FROM_HZ, high_hz=1e3)
    lost = from_start["ringamp_int1"] - from_second["ringamp_int1"]
    assert lost == pytest.approx(2.5 ** 2 * FLICKER * math.log(1.0 / START), rel=1e-2)


# ----------------------------------------------------------------------------
# Drift below the band
# ----------------------------------------------------------------------------

def test_drift_of_one_over_f_is_a_decade_of_its_flicker():
    # 2.5^2 K ln 10 a half in the decade below 1 mHz, 5.37 uVrms differential
    low_band = one_over_f_plus_white(noise.SPECTRUM_TO_HZ, 40, white=0.0)
    variance, exponent = noise.drift(CELLS, UNIT, HELD, 1.1, spectra(first=low_band))
    assert exponent == pytest.approx(1.0, abs=1e-3)
    assert variance == pytest.approx(2.5 ** 2 * FLICKER * math.log(10.0), rel=1e-3)
    assert noise.microvolts(variance) == pytest.approx(5.37, abs=0.01)


def test_drift_follows_the_fitted_exponent():
    # K f^-0.8 gives K (f1^0.2 - f0^0.2) / 0.2 over the decade f0 to f1
    low_band = one_over_f_plus_white(noise.SPECTRUM_TO_HZ, 40, white=0.0, exponent=0.8)
    variance, exponent = noise.drift(CELLS, UNIT, HELD, 1.1, spectra(first=low_band))
    expected = 2.5 ** 2 * FLICKER * (START ** 0.2 - (START / 10) ** 0.2) / 0.2
    assert exponent == pytest.approx(0.8, abs=1e-3)
    assert variance == pytest.approx(expected, rel=1e-3)


def test_drift_of_white_noise_fails():
    flat = one_over_f_plus_white(noise.SPECTRUM_TO_HZ, 40, flicker=0.0)
    with pytest.raises(noise.NoiseError, match="not as flicker"):
        noise.drift(CELLS, UNIT, HELD, 1.1, spectra(first=flat))


def test_drift_of_a_bent_spectrum_fails():
    frequency, density = one_over_f_plus_white(noise.SPECTRUM_TO_HZ, 40, white=0.0)
    density = np.where(frequency < 3e-3, 10 * density, density)
    with pytest.raises(noise.NoiseError, match="power law"):
        noise.drift(CELLS, UNIT, HELD, 1.1, spectra(first=(frequency, density)))


def test_drift_without_spectrum_below_one_hertz_fails():
    frequency, density = one_over_f_plus_white(noise.SPECTRUM_TO_HZ, 40)
    late = frequency >= 1.0
    nothing = {label: {"sum": (frequency[late], density[late])} for label in ("int1", "int2", "int2_hold")}
    with pytest.raises(noise.NoiseError, match="not positive"):
        noise.drift(CELLS, UNIT, HELD, 1.1, nothing)


# ----------------------------------------------------------------------------
# Planted slips
# ----------------------------------------------------------------------------

def test_doubled_spectrum_is_caught():
    top = 20.5 * CLOCK
    level = noise.amplitude(one_over_f_plus_white(top))
    expected = FLICKER * math.log(top / START) + WHITE * (top - START)
    doubled = noise.fold(lambda f: 2 * level(f) ** 2, START, CLOCK / 2, top)
    assert doubled != pytest.approx(expected, rel=1e-3)


def test_swapped_node_transfers_are_caught():
    first, second = loop.node_transfer(CELLS, UNIT, HELD, np.array([20e3]))
    assert abs(second[0]) != pytest.approx(2.5, rel=0.05)
    assert abs(first[0]) == pytest.approx(2.5, rel=0.05)


def test_swapped_ringamp_spectra_are_caught():
    low_band = one_over_f_plus_white(noise.SPECTRUM_TO_HZ, 40)
    right, _ = noise.terms(CELLS, UNIT, 398.15, HELD, 1.1, spectra(first=low_band), high_hz=1e3)
    swapped, _ = noise.terms(CELLS, UNIT, 398.15, HELD, 1.1, spectra(second=low_band), high_hz=1e3)
    assert swapped["ringamp_int1"] < 1e-6 * right["ringamp_int1"]
    assert swapped["total"] != pytest.approx(right["total"], rel=0.1)


# ----------------------------------------------------------------------------
# Spectra written by ngspice
# ----------------------------------------------------------------------------

def write_spectrum(path, frequency, amplitude, header=" frequency       onoise_spectrum"):
    rows = [f" {f:.8e}  {a:.8e} " for f, a in zip(frequency, amplitude)]
    path.write_text("\n".join([header] + rows) + "\n")


def ngspice_grid():
    return np.logspace(-3, 10, 521)


def test_spectrum_read_back(tmp_path):
    frequency = ngspice_grid()
    write_spectrum(tmp_path / "s.txt", frequency, 1e-6 / np.sqrt(frequency))
    read_frequency, density = noise.read_spectrum(tmp_path / "s.txt")
    assert read_frequency[0] == pytest.approx(1e-3)
    assert density[0] == pytest.approx(1e-9, rel=1e-6)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="no noise spectrum"):
        noise.read_spectrum(tmp_path / "absent.txt")


@pytest.mark.parametrize("slip", ["text", "nan", "negative", "header", "from_1hz", "to_1g", "short_row"])
def test_garbled_spectrum_fails(tmp_path, slip):
    frequency = ngspice_grid()
    amplitude = 1e-6 / np.sqrt(frequency)
    header = " frequency       onoise_spectrum"
    if slip == "from_1hz":
        frequency, amplitude = frequency[120:], amplitude[120:]
    elif slip == "to_1g":
        frequency, amplitude = frequency[:-40], amplitude[:-40]
    elif slip == "nan":
        amplitude[7] = float("nan")
    elif slip == "negative":
        amplitude[7] = -amplitude[7]
    elif slip == "header":
        header = " frequency       inoise_spectrum"
    write_spectrum(tmp_path / "s.txt", frequency, amplitude, header)
    if slip == "text":
        text = (tmp_path / "s.txt").read_text().splitlines()
        text[5] = " 1.2e+00  ****"
        (tmp_path / "s.txt").write_text("\n".join(text))
    elif slip == "short_row":
        with open(tmp_path / "s.txt", "a") as handle:
            handle.write(" 2.0e+10\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "s.txt")


def test_run_that_writes_no_spectrum_fails(tmp_path, monkeypatch):
    # stale spectra of an earlier run are there, and the simulator prints the
    # unit capacitance but writes nothing
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'unit_farad = 1.248200e-13'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    for node in ("sum", "out"):
        write_spectrum(tmp_path / f"noise_int1_{node}.txt", ngspice_grid(), np.full(521, 1e-8))
    network = {"feedback": 46, "inputs": 9, "load": 8, "sum_wire": "140f", "out_wire": "240f"}
    with pytest.raises(noise.NoiseError, match="no noise spectrum"):
        noise.ringamp_noise(tmp_path, "int1", "header.spice", "cells.spice", network, ("7.75", "7.75"))


def test_gain_ratio_out_of_range_fails():
    frequency = ngspice_grid()
    flat = np.full(frequency.shape, 1e-16)
    with pytest.raises(noise.NoiseError):
        noise.gain_ratio({"sum": (frequency, flat), "out": (frequency, 0.5 * flat)})


# ----------------------------------------------------------------------------
# int1's extracted wiring
# ----------------------------------------------------------------------------

EXTRACTED = """\
* int1, extracted by Magic
.subckt int1 vinp vinn v2p v2n outp outn vcm vtop vdd vss
X2 sump outp sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
Cw1 outp sump 2.5e-13
Cw2 sump vss 3.0e-13
Cw3 sump cintopp 2.7e-14
Cw4 topp sump 1.7e-14
Cw5 sump vdd 11f
Cw6 outp vss 4.0e-13
Cw7 ownp outp 9.3e-15
Cw8 outp crossn 6.5e-15
Cw9 outn outp 5.0e-15
Cw10 outn vss 4.0e-13
.ends int1
"""


def test_extracted_wiring_of_the_p_half(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    wiring = noise.extracted_wiring(tmp_path / "cells.spice")
    assert wiring["feedback_wire"] == pytest.approx(2.5e-13)
    assert wiring["sum_wire"] == pytest.approx(3.0e-13 + 11e-15)
    assert wiring["out_wire"] == pytest.approx(4.0e-13 + 5.0e-15)


def test_missing_summing_node_fails(tmp_path):
    text = "\n".join(line for line in EXTRACTED.splitlines() if "sump" not in line)
    (tmp_path / "cells.spice").write_text(text + "\n")
    with pytest.raises(noise.NoiseError, match="sump"):
        noise.extracted_wiring(tmp_path / "cells.spice")


def test_schematic_int1_fails():
    with pytest.raises(noise.NoiseError):
        noise.extracted_wiring(ROOT / "spice" / "int1.spice")


def test_netlist_without_int1_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt ringamp in out\n.ends ringamp\n")
    with pytest.raises(noise.NoiseError, match="no int1"):
        noise.extracted_wiring(tmp_path / "cells.spice")
