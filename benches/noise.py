#!/usr/bin/env python3
# ============================================================================
# noise.py  output noise estimate from kT/C and ringamp .noise
# ============================================================================
"""Estimates the filter's input-referred noise at one corner.

ngspice has no periodic noise analysis and its devices are silent in
transient, so the figure is an estimate: 2kT/C charge a cycle on every
switched capacitor, plus each ringamp's .noise in its integrating network at
the settled operating point, integrated over its whole bandwidth and trapped
on the integrating capacitor once a cycle. Both are carried to the output
through the charge equations of the loop.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
CELLS_PATTERN = re.compile(r"\b(int_cells|own_cells|cross_cells|cells)\s*=\s*(\d+)")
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


def loop_cells(spice_folder):
    int1 = instance_cells(Path(spice_folder) / "int1.spice")
    int2 = instance_cells(Path(spice_folder) / "int2.spice")
    try:
        cells = {
            "ca": int1["int_cells"][0],
            "own1": int1["own_cells"][0],
            "cross1": int1["cross_cells"][0],
            "cin": int1["cells"][0],
            "cfb": int1["cells"][1],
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
# Ringamp .noise in its integrating networks
# ----------------------------------------------------------------------------

NOISE_DECK = """\
* ringamp noise in the {label} integrating network
.include {header}
.include {netlist}
.options sparse

vsupply   vdd 0 {{vdd}}
vdrive    drive 0 dc 0 ac 1
xunit     unit_top unit_bottom sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
vunit     unit_bottom 0 0
runit     unit_top 0 1g

* feedback and input capacitors of one half
xamp      sum out vdd 0 vdd 0  ringamp
xfeedback sum out  sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m={feedback}
xinput    sum drive  sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m={inputs}
cload     out 0 {load}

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


def ringamp_noise(folder, label, header, netlist, cells, feedback, inputs, load, unit):
    deck = Path(folder) / f"noise_{label}.sp"
    deck.write_text(NOISE_DECK.format(label=label, header=header, netlist=netlist,
                                      unit_w=unit[0], unit_l=unit[1], feedback=feedback,
                                      inputs=inputs, load=load))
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


# ----------------------------------------------------------------------------
# Charge equations of the loop, one half
# ----------------------------------------------------------------------------

def output_variance(cells, unit_farad, charge1, charge2, length=4000):
    """Variance of V2 from white charge of the given variance into each
    summing node once a cycle.

    CA (V1[n] - V1[n-1]) = Cin Vin[n] - Cfb V2[n] + q1[n]
    CB (V2[n] - V2[n-1]) + Cd V2[n] = C12 V1[n-1] + q2[n]
    """
    ca = cells["ca"] * unit_farad
    cb = cells["cb"] * unit_farad
    cd = cells["cd"] * unit_farad
    cfb = cells["cfb"] * unit_farad
    c12 = cells["c12"] * unit_farad

    def impulse(into_first):
        v1 = v2 = 0.0
        energy = 0.0
        for step in range(length):
            kick = 1.0 if step == 0 else 0.0
            v2 = (cb * v2 + c12 * v1 + (0.0 if into_first else kick)) / (cb + cd)
            v1 = v1 + (-cfb * v2 + (kick if into_first else 0.0)) / ca
            energy += v2 * v2
        return energy

    return charge1 * impulse(True) + charge2 * impulse(False)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    temp_text = os.environ.get("SIGNOFF_TEMP")
    if not header or not netlist or temp_text is None:
        raise NoiseError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP must be set")
    kelvin = float(temp_text) + 273.15
    spice_folder = Path(__file__).resolve().parent.parent / "spice"

    cells = loop_cells(spice_folder)
    unit = UNIT_PATTERN.search((spice_folder / "integrator.spice").read_text())
    if not unit:
        raise NoiseError("integrator.spice: no unit cell size found")
    unit = (unit.group(1), unit.group(2))

    # int1 integrates Cin, Cfb and its CMFB, int2 C12, Cd and its CMFB
    inputs1 = cells["cin"] + cells["cfb"] + cells["own1"] + cells["cross1"]
    inputs2 = cells["c12"] + cells["own2"] + cells["cross2"]
    out1, unit_farad = ringamp_noise(folder, "int1", header, netlist, cells,
                                     cells["ca"], inputs1, "2p", unit)
    out2, _ = ringamp_noise(folder, "int2", header, netlist, cells,
                            cells["cb"] + cells["cd"], inputs2, "1p", unit)

    # 2kT/C a cycle is 2kTC of charge on every switched capacitor
    kt = BOLTZMANN * kelvin
    switched1 = inputs1 * unit_farad
    switched2 = inputs2 * unit_farad
    ktc = output_variance(cells, unit_farad, 2 * kt * switched1, 2 * kt * switched2)

    # Ringamp noise at a phase end leaves charge on the switched capacitors
    # as they leave the summing node (the summing node follows the output
    # through the capacitive divider), and is sampled directly by the next
    # branch: C12 takes int1's, Cfb and the ADC take int2's.
    feedback1 = cells["ca"] * unit_farad
    feedback2 = (cells["cb"] + cells["cd"]) * unit_farad
    trapped1 = switched1 * feedback1 / (feedback1 + switched1)
    trapped2 = switched2 * feedback2 / (feedback2 + switched2)
    charge1 = (trapped1 * out1) ** 2 + (cells["cfb"] * unit_farad * out2) ** 2
    charge2 = (trapped2 * out2) ** 2 + (cells["c12"] * unit_farad * out1) ** 2
    amplifier = output_variance(cells, unit_farad, charge1, charge2) + out2 ** 2

    # two independent halves, unity DC gain refers the output to the input
    differential = 2.0 * (ktc + amplifier)
    print(f"unit_ff = {unit_farad * 1e15:.2f}")
    print(f"ringamp_int1_uvrms = {out1 * 1e6:.1f}")
    print(f"ringamp_int2_uvrms = {out2 * 1e6:.1f}")
    print(f"ktc_uvrms = {math.sqrt(2.0 * ktc) * 1e6:.1f}")
    print(f"amplifier_uvrms = {math.sqrt(2.0 * amplifier) * 1e6:.1f}")
    print(f"output_uvrms = {math.sqrt(differential) * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, OSError, subprocess.SubprocessError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
