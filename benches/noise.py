#!/usr/bin/env python3
# ============================================================================
# noise.py  output noise estimate from kT/C and ringamp .noise
# ============================================================================
"""Estimates the filter's input-referred noise at one corner.

ngspice has no periodic noise analysis and its devices are silent in
transient, so the figure is an estimate: 2kT/C charge a cycle on every
switched capacitor, plus each ringamp's noise spectrum on its summing node,
taken by .noise from 1 mHz to 10 GHz at its settled operating point in the
network it sits in when that node is sampled. Each summing node is sampled
once a period, so its spectrum is shaped by the node's transfer to V2 from
the loop's charge equations and folded at the clock into 0 to 5 MHz. Every
term is printed on its own, with its part from summing-node frequencies
below 1 MHz (flicker), and the whole estimate is also given up to 20 kHz.

The band starts at 1 mHz, about 17 minutes of observation, and each figure
is printed from 1 Hz as well. What lies below 1 mHz is offset drift: it is
given as the flicker noise referred to the input in the decade below 1 mHz,
from the power law that the ringamp terms follow over the decade above it.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from loop import CLOCK_HZ, charge_transfer, node_transfer, switched_farad  # noqa: E402

BOLTZMANN = 1.380649e-23
CELLS_PATTERN = re.compile(r"\b(int_cells|own_cells|cross_cells|cells)\s*=\s*(\d+)")
MULTIPLIER_PATTERN = re.compile(r"^\s*(x\w+)\s.*cap_mim_m3_1\b.*\bm=(\d+)", re.IGNORECASE)
UNIT_PATTERN = re.compile(r"cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)")
WIRE_PATTERN = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

SPECTRUM_FROM_HZ = 1e-3
SPECTRUM_TO_HZ = 10e9
COMPARISON_FROM_HZ = 1.0
FLICKER_BELOW_HZ = 1e6
NARROW_BAND_HZ = 20e3
FOLD_POINTS = 1500

# drift: power law fitted over the decade above the band's start
DRIFT_FIT_POINTS = 41
DRIFT_EXPONENTS = (0.5, 1.5)
DRIFT_FIT_TOLERANCE = 0.05

# Nets joined to int1's summing node and output while it integrates (p2), so
# their coupling to those nets carries no charge in that network.
INT1_SUM = "sump"
INT1_OUT = "outp"
INT1_JOINED = {
    INT1_SUM: {INT1_OUT, "cintopp", "cfbtopp", "topp"},
    INT1_OUT: {INT1_SUM, "ownp", "crossn"},
}


class NoiseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Capacitor units from the netlists
# ----------------------------------------------------------------------------

def instance_cells(path):
    """Cell counts given on the instance lines of an integrator netlist."""
    counts = {}
    text = Path(path).read_text()
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        for name, value in CELLS_PATTERN.findall(line):
            counts.setdefault(name, []).append(int(value))
    if not counts:
        raise NoiseError(f"{path}: no capacitor cell counts found")
    return counts


def instance_multipliers(path):
    """The m of each capacitor instance of a flat, drawn integrator netlist."""
    counts = {}
    for line in Path(path).read_text().splitlines():
        match = MULTIPLIER_PATTERN.match(line)
        if match:
            counts[match.group(1).lower()] = int(match.group(2))
    return counts


def loop_cells(spice_folder):
    int1 = instance_multipliers(Path(spice_folder) / "int1.spice")
    int2 = instance_cells(Path(spice_folder) / "int2.spice")
    try:
        cells = {
            "ca": int1["xintp"],
            "own1": int1["xownp"],
            "cross1": int1["xcrossp"],
            "cin": int1["xcinp"],
            "cfb": int1["xcfbp"],
            "cb": int2["int_cells"][0],
            "own2": int2["own_cells"][0],
            "cross2": int2["cross_cells"][0],
            "c12": int2["cells"][0],
        }
    except (KeyError, IndexError) as error:
        raise NoiseError(f"integrator netlists lack a cell count: {error}") from error
    cells["cd"] = cells["own2"] - cells["cross2"]
    return cells


# ----------------------------------------------------------------------------
# int1's extracted wiring
# ----------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnum])?", text.lower())
    if not match:
        raise NoiseError(f"not a capacitance: {text}")
    scale = 1e6 if match.group(2) == "meg" else SPICE_SCALE.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def extracted_wiring(path):
    """Wiring of int1's P half in its integrating network, in farads: summing
    node to ground, summing node to output, and output to ground."""
    body = re.search(r"^\.subckt\s+int1\b(.*?)^\.ends", Path(path).read_text(),
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise NoiseError(f"{path}: no int1 subcircuit")
    wiring = {"sum_wire": 0.0, "feedback_wire": 0.0, "out_wire": 0.0}
    seen = set()
    for line in body.group(1).splitlines():
        match = WIRE_PATTERN.match(line)
        if not match:
            continue
        nets = {match.group(1).lower(), match.group(2).lower()}
        value = spice_number(match.group(3))
        seen |= nets & set(INT1_JOINED)
        if nets == {INT1_SUM, INT1_OUT}:
            wiring["feedback_wire"] += value
            continue
        for net, key in ((INT1_SUM, "sum_wire"), (INT1_OUT, "out_wire")):
            if net in nets and not (nets - {net}) & INT1_JOINED[net]:
                wiring[key] += value
    missing = sorted(set(INT1_JOINED) - seen)
    if missing:
        raise NoiseError(f"{path}: no extracted capacitance on int1's {' and '.join(missing)}")
    return wiring


# ----------------------------------------------------------------------------
# Ringamp .noise at each sampling instant
# ----------------------------------------------------------------------------

NOISE_DECK = """\
* ringamp noise in the {label} network, summing node and output
.include {header}
.include {netlist}
.options sparse

vsupply   vdd 0 {{vdd}}
vdrive    drive 0 dc 0 ac 1
xunit     unit_top unit_bottom sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
vunit     unit_bottom 0 0
runit     unit_top 0 1g

* feedback, input and load capacitors of one half, slewing pair enabled
xamp      sum out vdd 0 vdd 0  ringamp {amp_params}
xfeedback sum out  sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m={feedback}
{input_line}
{load_line}
cwiresum  sum drive {sum_wire}
cwireout  out 0 {out_wire}
{feedback_wire_line}

* DC path only, noiseless, sets the settled operating point
rbias     sum out 1e12 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let unit_farad = @c.xunit.c1[capacitance]
print unit_farad
noise v(sum) vdrive dec 40 {start} {stop}
setplot noise1
wrdata noise_{label}_sum.txt onoise_spectrum
noise v(out) vdrive dec 40 {start} {stop}
setplot noise3
wrdata noise_{label}_out.txt onoise_spectrum
.endc
.end
"""

CELLS_LINE = "{name:9s} {top} {bottom}  sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m={cells}"


def farad_text(value):
    return value if isinstance(value, str) else f"{value:.4g}"


def read_spectrum(path):
    """Frequency and density in V^2/Hz of an onoise_spectrum written by
    wrdata, which must run from 1 mHz to 10 GHz."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path.name}: no noise spectrum written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split()[-1:] != ["onoise_spectrum"]:
        raise NoiseError(f"{path.name}: not an onoise_spectrum table")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise NoiseError(f"{path.name}: unreadable row ({error})") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 2:
        raise NoiseError(f"{path.name}: expected two columns of at least two rows")
    frequency, amplitude = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or np.any(amplitude <= 0.0) or np.any(np.diff(frequency) <= 0.0):
        raise NoiseError(f"{path.name}: spectrum not finite, positive and rising in frequency")
    if (not math.isclose(frequency[0], SPECTRUM_FROM_HZ, rel_tol=1e-6)
            or frequency[-1] < SPECTRUM_TO_HZ * (1 - 1e-6)):
        raise NoiseError(f"{path.name}: spectrum runs from {frequency[0]:g} Hz to "
                         f"{frequency[-1]:g} Hz, not {SPECTRUM_FROM_HZ:g} Hz to {SPECTRUM_TO_HZ:g} Hz")
    return frequency, amplitude ** 2


def ringamp_noise(folder, label, header, netlist, network, unit):
    """Noise spectra of one ringamp's summing node and output in a network of
    unit cells (feedback, inputs and load, either of the last two may be
    zero), and the unit cell's capacitance."""
    def cells_line(name, top, bottom, cells):
        if not cells:
            return f"* no {name[1:]} capacitor in this phase"
        return CELLS_LINE.format(name=name, top=top, bottom=bottom, unit_w=unit[0],
                                 unit_l=unit[1], cells=cells)

    feedback_wire = network.get("feedback_wire", 0.0)
    feedback_wire_line = (f"cwirefb   sum out {farad_text(feedback_wire)}" if feedback_wire
                          else "* no wiring from summing node to output")
    deck = Path(folder) / f"noise_{label}.sp"
    deck.write_text(NOISE_DECK.format(label=label, header=header, netlist=netlist,
                                      unit_w=unit[0], unit_l=unit[1], feedback=network["feedback"],
                                      amp_params=network.get("amp_params", ""),
                                      input_line=cells_line("xinput", "sum", "drive", network["inputs"]),
                                      load_line=cells_line("xload", "out", "0", network["load"]),
                                      sum_wire=farad_text(network["sum_wire"]),
                                      out_wire=farad_text(network["out_wire"]),
                                      feedback_wire_line=feedback_wire_line,
                                      start=f"{SPECTRUM_FROM_HZ:g}", stop=f"{SPECTRUM_TO_HZ:g}"))

    # stale spectra would pass for a run that wrote none
    spectra = {node: Path(folder) / f"noise_{label}_{node}.txt" for node in ("sum", "out")}
    for path in spectra.values():
        path.unlink(missing_ok=True)

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (Path(folder) / f"noise_{label}.log").write_text(log)
    if result.returncode != 0:
        raise NoiseError(f"ngspice failed on {deck.name}")
    if re.search(r"^\s*Error", log, re.MULTILINE):
        raise NoiseError(f"ngspice reported an error on {deck.name}")
    farad = re.search(r"unit_farad\s*=\s*([-+0-9.eE]+)", log)
    if not farad:
        raise NoiseError(f"{deck.name}: unit capacitance not printed")
    return {node: read_spectrum(path) for node, path in spectra.items()}, float(farad.group(1))


def networks(cells, loads, int1_wiring):
    """Unit cells around each ringamp when its summing node or output is
    sampled.

    int1 integrating (p2): CA and its own CMFB unit return the output, Cin,
    Cfb and the crossed CMFB unit drive the summing node, C12's bottom plates
    load the output, and the wiring is int1's extraction. int2 integrating
    (p1): CB, Cd and its own CMFB unit return the output, C12 and the crossed
    unit drive, and the other half's Cfb loads it. int2 holding (p2): CB
    alone, with the ADC sampler on the output.
    """
    extra = loads["output_cells"]
    wires = {"sum_wire": loads["sum_wire"], "out_wire": loads["out_wire"]}
    return {
        "int1": dict(int1_wiring, amp_params=loads.get("int1_ringamp", ""),
                     feedback=cells["ca"] + cells["own1"],
                     inputs=cells["cin"] + cells["cfb"] + cells["cross1"],
                     load=cells["c12"] + extra),
        "int2": dict(wires, amp_params=loads.get("int2_ringamp", ""),
                     feedback=cells["cb"] + cells["own2"],
                     inputs=cells["c12"] + cells["cross2"],
                     load=cells["cfb"] + extra),
        "int2_hold": dict(wires, amp_params=loads.get("int2_ringamp", ""),
                          feedback=cells["cb"], inputs=0,
                          load=loads["adc_cells"] + extra),
    }


def ringamp_parameters(path):
    """The parameters a netlist gives its ringamp xampp (the input devices),
    as written."""
    match = re.search(r"^xampp\s.*\bringamp\b(.*)$", Path(path).read_text(), re.MULTILINE)
    if not match:
        raise NoiseError(f"{path}: no ringamp instance xampp found")
    return match.group(1).strip()


def output_loads(spice_folder, harness):
    """Output load cells of the integrator core, its estimated wire loads and
    the ADC sampler's cells in the bench harness."""
    core = Path(spice_folder, "integrator.spice").read_text()
    load = re.search(r"^xloadp\s+outp\s+vss\s+\S+\s+w=\S+\s+l=\S+\s+m=(\d+)", core, re.MULTILINE)
    sum_wire = re.search(r"^cwsump\s+sump\s+vss\s+(\S+)", core, re.MULTILINE)
    out_wire = re.search(r"^cwoutp\s+outp\s+vss\s+(\S+)", core, re.MULTILINE)
    adc = re.search(r"^xhold\s+held\s+vss\s+\S+\s+w=\S+\s+l=\S+\s+m=(\d+)",
                    Path(harness).read_text(), re.MULTILINE)
    if not sum_wire or not out_wire or not adc:
        raise NoiseError("wire loads of integrator.spice or the ADC sampler of harness.inc not found")
    return {"output_cells": int(load.group(1)) if load else 0,
            "sum_wire": sum_wire.group(1), "out_wire": out_wire.group(1),
            "adc_cells": int(adc.group(1))}


# ----------------------------------------------------------------------------
# Folding at the clock
# ----------------------------------------------------------------------------

def amplitude(spectrum):
    """Amplitude density in V/rtHz of a spectrum at any source frequency,
    log-log between its points and zero outside them."""
    frequency, density = spectrum
    log_frequency = np.log(frequency)
    log_amplitude = 0.5 * np.log(density)

    def at(source_hz):
        source_hz = np.asarray(source_hz, dtype=float)
        # wrdata's digits can put an end point a rounding inside the band
        inside = ((source_hz >= frequency[0] * (1 - 1e-9))
                  & (source_hz <= frequency[-1] * (1 + 1e-9)))
        result = np.zeros(source_hz.shape)
        result[inside] = np.exp(np.interp(np.log(source_hz[inside]), log_frequency, log_amplitude))
        return result

    return at


def fold(power, low_hz, high_hz, top_hz, clock_hz=CLOCK_HZ, points=FOLD_POINTS):
    """Variance of the sampled output between output frequencies low_hz and
    high_hz (at most clock_hz / 2). power(f) gives the output density in
    V^2/Hz that a source at f contributes. Sampling moves every source at
    k clock_hz +- u to u. Sources above top_hz must be silent."""
    offsets = np.geomspace(low_hz, high_hz, points)
    harmonics = np.arange(int(math.ceil(top_hz / clock_hz)) + 1)[:, None] * clock_hz
    density = power(harmonics + offsets).sum(axis=0) + power(harmonics[1:] - offsets).sum(axis=0)
    return float(np.trapezoid(density, offsets))


def white_charge(variance, gain, clock_hz=CLOCK_HZ):
    """Output density of white charge of the given variance a sample, seen as
    a source flat from 0 to clock_hz / 2, through gain(f) in V/C."""
    def power(source_hz):
        density = 2.0 * variance / clock_hz * np.abs(gain(source_hz)) ** 2
        return np.where(source_hz <= clock_hz / 2, density, 0.0)
    return power


# ----------------------------------------------------------------------------
# Terms at the output
# ----------------------------------------------------------------------------

def gain_ratio(network):
    """Output over summing-node noise at low frequency, where both follow the
    ringamp's input noise through the capacitive divider alone."""
    frequency, summing = network["sum"]
    _, output = network["out"]
    # Below about 30 mHz the deck's 1 TOhm bias resistor, not the feedback
    # capacitor, sets the divider, so the ratio is read from 1 Hz up.
    low = (frequency >= 1.0) & (frequency <= 1e3)
    ratio = float(np.median(np.sqrt(output[low] / summing[low])))
    if not 1.0 < ratio < 10.0:
        raise NoiseError(f"output over summing-node noise is {ratio:.3g} at low frequency")
    return ratio


def held_capacitance(cells, unit_farad, nets, spectra):
    """Capacitance that stays on each summing node through its hold phase:
    the node's whole capacitance, read from the divider between output and
    summing node in the integrating network, less the switched capacitors."""
    held = []
    for label, switched in zip(("int1", "int2"), switched_farad(cells, unit_farad)):
        network = nets[label]
        between = network["feedback"] * unit_farad + network.get("feedback_wire", 0.0)
        value = gain_ratio(spectra[label]) * between - switched
        if value <= 0.0:
            raise NoiseError(f"{label}: summing-node capacitance below the switched capacitors")
        held.append(value)
    return tuple(held)


def ringamp_powers(cells, unit_farad, held, hold_ratio, spectra, clock_hz=CLOCK_HZ):
    """Output density of one half from each ringamp term, as functions of the
    summing-node frequency.

    int1's node is sampled at the end of p2, int2's at the end of p1, each
    through its charge equation. The ADC samples int2 holding half a period
    later, when its output has moved by hold_ratio times its summing node's
    change since p1 ended, so the ADC sees int2's integrating noise through
    the loop less hold_ratio, and its holding noise times hold_ratio. int2's
    node is taken as one process in both phases, its spectrum in each from
    that phase's network. Far below the loop's bandwidth both follow the
    ringamp's input noise, so its flicker cancels in ringamp_int2_adc.
    """
    first = amplitude(spectra["int1"]["sum"])
    second = amplitude(spectra["int2"]["sum"])
    holding = amplitude(spectra["int2_hold"]["sum"])

    def transfer(source_hz, node):
        return node_transfer(cells, unit_farad, held, source_hz, clock_hz)[node]

    def integrating(source_hz):
        return (transfer(source_hz, 1) - hold_ratio) * second(source_hz)

    def hold(source_hz):
        return hold_ratio * np.exp(1j * np.pi * source_hz / clock_hz) * holding(source_hz)

    return {
        "ringamp_int1": lambda f: np.abs(transfer(f, 0) * first(f)) ** 2,
        "ringamp_int2": lambda f: np.abs(integrating(f)) ** 2,
        "ringamp_adc": lambda f: np.abs(hold(f)) ** 2,
        "ringamp_int2_adc": lambda f: np.abs(integrating(f) + hold(f)) ** 2,
    }


def terms(cells, unit_farad, kelvin, held, hold_ratio, spectra, low_hz=SPECTRUM_FROM_HZ,
          high_hz=None, clock_hz=CLOCK_HZ):
    """Output variance of one half between output frequencies low_hz and
    high_hz (clock_hz / 2 if None) from each source, and the part of each
    ringamp term from summing-node frequencies below FLICKER_BELOW_HZ.
    ringamp_int2_adc is int2's two terms with their correlation, and only it
    enters the total."""
    high_hz = clock_hz / 2 if high_hz is None else high_hz
    kt = BOLTZMANN * kelvin
    switched1, switched2 = switched_farad(cells, unit_farad)

    def gain(index):
        return lambda source_hz: charge_transfer(cells, unit_farad, source_hz, clock_hz)[index]

    # 2kT/C a cycle on every switched capacitor
    result = {
        "ktc_int1": fold(white_charge(2 * kt * switched1, gain(0), clock_hz), low_hz, high_hz,
                         clock_hz / 2, clock_hz),
        "ktc_int2": fold(white_charge(2 * kt * switched2, gain(1), clock_hz), low_hz, high_hz,
                         clock_hz / 2, clock_hz),
    }

    top = max(spectrum[0][-1] for network in spectra.values() for spectrum in network.values())
    flicker = {}
    for name, power in ringamp_powers(cells, unit_farad, held, hold_ratio, spectra, clock_hz).items():
        result[name] = fold(power, low_hz, high_hz, top, clock_hz)
        flicker[name] = fold(lambda f, power=power: np.where(f < FLICKER_BELOW_HZ, power(f), 0.0),
                             low_hz, high_hz, FLICKER_BELOW_HZ, clock_hz)
    result["total"] = (result["ktc_int1"] + result["ktc_int2"] + result["ringamp_int1"]
                       + result["ringamp_int2_adc"])
    return result, flicker


def drift(cells, unit_farad, held, hold_ratio, spectra, start_hz=SPECTRUM_FROM_HZ,
          clock_hz=CLOCK_HZ):
    """Output variance of one half from the ringamp terms of the total in the
    decade below start_hz, and the exponent of the power law K f^-a fitted to
    their output density over the decade above it. The filter's DC gain is
    unity, so at these frequencies the output is also the input. The density
    must follow a flicker law there, or the extrapolation means nothing."""
    powers = ringamp_powers(cells, unit_farad, held, hold_ratio, spectra, clock_hz)
    frequency = np.geomspace(start_hz, 10.0 * start_hz, DRIFT_FIT_POINTS)
    density = powers["ringamp_int1"](frequency) + powers["ringamp_int2_adc"](frequency)
    if not np.all(np.isfinite(density)) or np.any(density <= 0.0):
        raise NoiseError(f"ringamp noise density not positive from {start_hz:g} Hz to "
                         f"{10 * start_hz:g} Hz")
    slope, intercept = np.polyfit(np.log(frequency), np.log(density), 1)
    fitted = np.exp(intercept + slope * np.log(frequency))
    if np.max(np.abs(fitted / density - 1.0)) > DRIFT_FIT_TOLERANCE:
        raise NoiseError(f"ringamp noise from {start_hz:g} Hz to {10 * start_hz:g} Hz "
                         "does not follow a power law")
    exponent = -slope
    if not DRIFT_EXPONENTS[0] <= exponent <= DRIFT_EXPONENTS[1]:
        raise NoiseError(f"ringamp noise falls as f^-{exponent:.2f} above {start_hz:g} Hz, "
                         "not as flicker")
    coefficient = math.exp(intercept)
    low = start_hz / 10.0
    if abs(exponent - 1.0) < 1e-9:
        variance = coefficient * math.log(start_hz / low)
    else:
        variance = coefficient * (start_hz ** (1.0 - exponent) - low ** (1.0 - exponent)) / (1.0 - exponent)
    return variance, exponent


def microvolts(variance):
    """Differential rms of two independent halves: unity DC gain refers it to
    the input."""
    return math.sqrt(2.0 * variance) * 1e6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    temp_text = os.environ.get("SIGNOFF_TEMP")
    if not header or not netlist or temp_text is None:
        raise NoiseError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP must be set")
    kelvin = float(temp_text) + 273.15
    root = Path(__file__).resolve().parent.parent
    spice_folder = root / "spice"

    # cells, loads and int1's wiring
    cells = loop_cells(spice_folder)
    unit = UNIT_PATTERN.search((spice_folder / "integrator.spice").read_text())
    if not unit:
        raise NoiseError("integrator.spice: no unit cell size found")
    unit = (unit.group(1), unit.group(2))
    loads = output_loads(spice_folder, root / "benches" / "harness.inc")
    loads["int1_ringamp"] = ringamp_parameters(spice_folder / "int1.spice")
    loads["int2_ringamp"] = ringamp_parameters(spice_folder / "integrator.spice")
    nets = networks(cells, loads, extracted_wiring(netlist))

    # spectra of every network
    spectra = {}
    unit_farad = None
    for label, network in nets.items():
        spectra[label], unit_farad = ringamp_noise(folder, label, header, netlist, network, unit)
    held = held_capacitance(cells, unit_farad, nets, spectra)
    hold_ratio = gain_ratio(spectra["int2_hold"])

    # every figure from 1 mHz, then from 1 Hz beside it
    bands = []
    for low_hz in (SPECTRUM_FROM_HZ, COMPARISON_FROM_HZ):
        figures = {}
        for label, network in spectra.items():
            frequency, density = network["sum"]
            band = frequency >= low_hz * (1 - 1e-9)
            figures[f"ringamp_{label}_sum"] = math.sqrt(np.trapezoid(density[band], frequency[band])) * 1e6
        whole, flicker = terms(cells, unit_farad, kelvin, held, hold_ratio, spectra, low_hz=low_hz)
        narrow, _ = terms(cells, unit_farad, kelvin, held, hold_ratio, spectra, low_hz=low_hz,
                          high_hz=NARROW_BAND_HZ)
        for name, variance in whole.items():
            if name != "total":
                figures[name] = microvolts(variance)
        for name, variance in flicker.items():
            figures[f"{name}_flicker"] = microvolts(variance)
        figures["noise_20k"] = microvolts(narrow["total"])
        figures["output"] = microvolts(whole["total"])
        bands.append(figures)
    below, exponent = drift(cells, unit_farad, held, hold_ratio, spectra)

    print(f"spectrum_from_hz = {SPECTRUM_FROM_HZ:g}")
    print(f"comparison_from_hz = {COMPARISON_FROM_HZ:g}")
    print(f"flicker_below_hz = {FLICKER_BELOW_HZ:g}")
    print(f"unit_ff = {unit_farad * 1e15:.2f}")
    for label, value in zip(("int1", "int2"), held):
        print(f"held_{label}_pf = {value * 1e12:.3f}")
    print(f"hold_ratio = {hold_ratio:.3f}")
    for name in bands[0]:
        print(f"{name}_uvrms = {bands[0][name]:.1f}")
        print(f"{name}_from_1hz_uvrms = {bands[1][name]:.1f}")
    print(f"drift_exponent = {exponent:.3f}")
    print(f"input_drift_per_decade_uvrms = {microvolts(below):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, OSError, subprocess.SubprocessError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
