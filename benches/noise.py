#!/usr/bin/env python3
# ============================================================================
# noise.py  output noise estimate from kT/C and ringamp .noise
# ============================================================================
"""Estimates the filter's input-referred noise at one corner.

ngspice has no periodic noise analysis and its devices are silent in
transient, so the figure is an estimate: 2kT/C charge a cycle on every
switched capacitor, plus each ringamp's .noise at its settled operating point
in the network it sits in when its output is sampled, integrated over the
whole bandwidth. Every term is carried to the output through the charge
equations of the loop and printed on its own.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from loop import output_variance  # noqa: E402

BOLTZMANN = 1.380649e-23
CELLS_PATTERN = re.compile(r"\b(int_cells|own_cells|cross_cells|cells)\s*=\s*(\d+)")
MULTIPLIER_PATTERN = re.compile(r"^\s*(x\w+)\s.*cap_mim_m3_1\b.*\bm=(\d+)", re.IGNORECASE)
UNIT_PATTERN = re.compile(r"cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)")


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
# Ringamp .noise at each sampling instant
# ----------------------------------------------------------------------------

NOISE_DECK = """\
* ringamp noise in the {label} network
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

* DC path only, noiseless, sets the settled operating point
rbias     sum out 1e12 noisy=0

.control
set num_threads=1
op
let unit_farad = @c.xunit.c1[capacitance]
print unit_farad
noise v(out) vdrive dec 40 1k 20g
setplot noise2
print onoise_total
.endc
.end
"""

CELLS_LINE = "{name:9s} {top} {bottom}  sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m={cells}"


def ringamp_noise(folder, label, header, netlist, network, unit):
    """Output noise of one ringamp in a network of unit cells (feedback,
    inputs and load, either of the last two may be zero)."""
    def cells_line(name, top, bottom, cells):
        if not cells:
            return f"* no {name[1:]} capacitor in this phase"
        return CELLS_LINE.format(name=name, top=top, bottom=bottom, unit_w=unit[0],
                                 unit_l=unit[1], cells=cells)

    deck = Path(folder) / f"noise_{label}.sp"
    deck.write_text(NOISE_DECK.format(label=label, header=header, netlist=netlist,
                                      unit_w=unit[0], unit_l=unit[1], feedback=network["feedback"],
                                      amp_params=network.get("amp_params", ""),
                                      input_line=cells_line("xinput", "sum", "drive", network["inputs"]),
                                      load_line=cells_line("xload", "out", "0", network["load"]),
                                      sum_wire=network["sum_wire"], out_wire=network["out_wire"]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (Path(folder) / f"noise_{label}.log").write_text(log)
    if result.returncode != 0:
        raise NoiseError(f"ngspice failed on {deck.name}")
    if re.search(r"^\s*Error", log, re.MULTILINE):
        raise NoiseError(f"ngspice reported an error on {deck.name}")
    total = re.search(r"onoise_total\s*=\s*([-+0-9.eE]+)", log)
    farad = re.search(r"unit_farad\s*=\s*([-+0-9.eE]+)", log)
    if not total or not farad:
        raise NoiseError(f"{deck.name}: noise or unit capacitance not printed")
    return float(total.group(1)), float(farad.group(1))


def networks(cells, loads):
    """Unit cells around each ringamp when its output noise is sampled.

    int1 integrating (p2): CA and its own CMFB unit return the output, Cin,
    Cfb and the crossed CMFB unit drive the summing node, and C12's bottom
    plates load the output. int2 integrating (p1): CB, Cd and its own CMFB
    unit return the output, C12 and the crossed unit drive, and the other
    half's Cfb loads it. int2 holding (p2): CB alone, with the ADC sampler on
    the output.
    """
    extra = loads["output_cells"]
    wires = {"sum_wire": loads["sum_wire"], "out_wire": loads["out_wire"]}
    return {
        "int1": dict(wires, amp_params=loads.get("int1_ringamp", ""),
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
# Terms at the output
# ----------------------------------------------------------------------------

def terms(cells, unit_farad, kelvin, noise):
    """Output variance of one half from each source, given the ringamps'
    output noise in each network (int1, int2, int2_hold) in volts rms."""
    unit = unit_farad
    kt = BOLTZMANN * kelvin

    # 2kT/C a cycle on every switched capacitor
    switched1 = (cells["cin"] + cells["cfb"] + cells["own1"] + cells["cross1"]) * unit
    switched2 = (cells["c12"] + cells["own2"] + cells["cross2"]) * unit
    result = {
        "ktc_int1": output_variance(cells, unit, 2 * kt * switched1, 0.0),
        "ktc_int2": output_variance(cells, unit, 0.0, 2 * kt * switched2),
    }

    # Ringamp noise at a phase end leaves charge on the capacitors that leave
    # the summing node (it follows the output through the capacitive divider),
    # and is sampled by the next branch: C12 takes int1's, Cfb int2's, and the
    # ADC samples int2 holding.
    feedback1 = (cells["ca"] + cells["own1"]) * unit
    feedback2 = (cells["cb"] + cells["own2"]) * unit
    leaving1 = (cells["cin"] + cells["cfb"] + cells["cross1"]) * unit
    leaving2 = (cells["c12"] + cells["cross2"]) * unit
    trapped1 = leaving1 * feedback1 / (feedback1 + leaving1)
    trapped2 = leaving2 * feedback2 / (feedback2 + leaving2)
    out1, out2, hold = noise["int1"], noise["int2"], noise["int2_hold"]
    result["ringamp_int1"] = output_variance(cells, unit, (trapped1 * out1) ** 2,
                                             (cells["c12"] * unit * out1) ** 2)
    result["ringamp_int2"] = output_variance(cells, unit, (cells["cfb"] * unit * out2) ** 2,
                                             (trapped2 * out2) ** 2)
    result["ringamp_adc"] = hold ** 2
    return result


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

    cells = loop_cells(spice_folder)
    unit = UNIT_PATTERN.search((spice_folder / "integrator.spice").read_text())
    if not unit:
        raise NoiseError("integrator.spice: no unit cell size found")
    unit = (unit.group(1), unit.group(2))
    loads = output_loads(spice_folder, root / "benches" / "harness.inc")
    loads["int1_ringamp"] = ringamp_parameters(spice_folder / "int1.spice")
    loads["int2_ringamp"] = ringamp_parameters(spice_folder / "integrator.spice")

    noise = {}
    unit_farad = None
    for label, network in networks(cells, loads).items():
        noise[label], unit_farad = ringamp_noise(folder, label, header, netlist, network, unit)
    variances = terms(cells, unit_farad, kelvin, noise)

    # two independent halves, unity DC gain refers the output to the input
    print(f"unit_ff = {unit_farad * 1e15:.2f}")
    for label, value in noise.items():
        print(f"ringamp_{label}_out_uvrms = {value * 1e6:.1f}")
    for label, variance in variances.items():
        print(f"{label}_uvrms = {math.sqrt(2.0 * variance) * 1e6:.1f}")
    print(f"output_uvrms = {math.sqrt(2.0 * sum(variances.values())) * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, OSError, subprocess.SubprocessError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
