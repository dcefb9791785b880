#!/usr/bin/env python3
# ============================================================================
# model.py  block parameters, model THD and 2 MHz agreement
# ============================================================================
"""Takes the real-number model's parameters from block benches at this
corner, runs the model in Icarus, and compares its 2 MHz attenuation with the
whole filter as transistors, simulated here as well.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import post  # noqa: E402
from noise import NoiseError, loop_cells, networks, output_loads, ringamp_parameters  # noqa: E402

CLOCK_HZ = 10e6
TONE_SAMPLES = 16384
TONE_CYCLES = 33                      # coprime with the record, near 20 kHz
TONE_HZ = CLOCK_HZ * TONE_CYCLES / TONE_SAMPLES
TONE_AMPLITUDE = 0.6                  # 1.2 Vpp differential
HIGH_HZ = 2e6
HIGH_AMPLITUDE = 0.3                  # as the response bench
HIGH_SAMPLES = 2000
TRANSISTOR_START = 6e-6
TRANSISTOR_SAMPLES = 40
SKIP_SAMPLES = 200

LEVEL_STEP = 0.06
LEVELS = [round(-0.48 + LEVEL_STEP * index, 3) for index in range(17)]
STATIC_SPAN = 0.55
PHASE_END = 46e-9                     # integrating phase, top plate open
ADC_HOLD = 40e-9                      # ADC switch closed until sample falls
ADC_SETTLE = 1e-9                     # held value read after the switch opens
STEP_PERIOD = 150e-9
HOLD_PERIOD = 300e-9
WALK_START = 600e-9


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

def run_deck(folder, name, text, timeout=3000):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on {deck.name}")
    if re.search(r"^\s*Error", log, re.MULTILINE):
        raise ModelError(f"ngspice reported an error on {deck.name}")
    return log


def printed(log, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if not match:
        raise ModelError(f"{name} not printed")
    return float(match.group(1))


def read_columns(path, count):
    table = measure.read_table(path)
    data = np.column_stack([table.time] + [table[name] for name in table.names[1:]])
    if data.shape[1] < count:
        raise ModelError(f"{path.name}: {data.shape[1]} columns, {count} needed")
    return data


def capacitor(name, top, bottom, cells, unit):
    if not cells:
        return f"* no {name} cells"
    return f"x{name:8s} {top} {bottom}  sky130_fd_pr__cap_mim_m3_1 w={unit[0]} l={unit[1]} m={cells}"


# ----------------------------------------------------------------------------
# Static transfer
# ----------------------------------------------------------------------------

STATIC_DECK = """\
* ringamp static transfer of int1 and int2
.include {header}
.include {netlist}

vsupply   vdd 0 {{vdd}}
von       on 0 {{vdd}}
voff      off 0 0
vshift1   out1 in1 0
xamp1     in1 out1 on off vdd 0  ringamp {amp1}
vshift2   out2 in2 0
xamp2     in2 out2 on off vdd 0  ringamp {amp2}
xref      vcm_ref vtop1 vtop2 vdd 0  refgen
xunit     unit_top unit_bottom  sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
vunit     unit_bottom 0 0
runit     unit_top 0 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-7 abstol=1e-15 vntol=1e-10
op
let trip1 = v(in1)
let trip2 = v(in2)
let unit_farad = @c.xunit.c1[capacitance]
echo "unit_farad = $&unit_farad"
let vtop1 = v(vtop1)
let vtop2 = v(vtop2)
let vcm_ref = v(vcm_ref)
echo "trip1 = $&trip1"
echo "trip2 = $&trip2"
echo "vtop1 = $&vtop1"
echo "vtop2 = $&vtop2"
echo "vcm_ref = $&vcm_ref"
set trip1 = "$&trip1"
set trip2 = "$&trip2"

* input of each ringamp against its output, both from the point with the
* output at vcm, so the small input differences keep their digits
{sweeps}
.endc
.end
"""


SWEEP = """\
let low = {vcm} - {span} - $trip{net}
let high = {vcm} + {span} - $trip{net}
dc vshift{net} $&low $&high 1m
let xref = 1e99
meas dc xref find v(in{net}) when v(out{net})={vcm}
if xref > 1e98
  echo "ERROR: ringamp {net} never reaches vcm"
  quit 1
end
let output = v(out{net}) - {vcm}
let input = v(in{net}) - xref
wrdata static{net}.txt output input
echo "reference{net} = $&xref"\
"""


def static_transfer(folder, header, netlist, amps, unit, vdd):
    sweeps = "\n".join(SWEEP.format(vcm=vdd / 2, span=STATIC_SPAN, net=net) for net in (1, 2))
    log = run_deck(folder, "static", STATIC_DECK.format(header=header, netlist=netlist,
                                                         amp1=amps[0], amp2=amps[1],
                                                         unit_w=unit[0], unit_l=unit[1],
                                                         sweeps=sweeps))
    curves = []
    for net in (1, 2):
        data = read_columns(folder / f"static{net}.txt", 3)
        output, summing = data[:, 1], data[:, 2]
        order = np.argsort(output)
        output, summing = output[order], summing[order]
        if np.any(np.diff(output) <= 0) or output[0] > -0.5 or output[-1] < 0.5:
            raise ModelError(f"static{net}.txt: the output does not sweep monotonically over 0.5 V")
        curves.append((output, summing, printed(log, f"reference{net}")))
    trips = [printed(log, "trip1"), printed(log, "trip2")]
    references = {"vtop1": printed(log, "vtop1"), "vtop2": printed(log, "vtop2"),
                  "vcm": printed(log, "vcm_ref")}
    return curves, trips, references, printed(log, "unit_farad")


def top_offsets(references, curves):
    """Each integrator's top-plate reference less its own summing-node level
    with the output at vcm."""
    return [references[f"vtop{net}"] - curves[net - 1][2] for net in (1, 2)]


def gain_table(curve, points=21):
    """Secant gain -V/x(V) over the output, the slope at mid-swing."""
    output, summing, _ = curve
    table = []
    for level in np.linspace(-0.5, 0.5, points):
        if abs(level) < 1e-9:
            low = np.interp(-0.02, output, summing)
            high = np.interp(0.02, output, summing)
            gain = 0.04 / (low - high)
        else:
            gain = -level / np.interp(level, output, summing)
        if not gain > 0:
            raise ModelError(f"gain at {level:+.3f} V is {gain:g}")
        table.append((float(level), float(gain)))
    return table


# ----------------------------------------------------------------------------
# Walks: residual at the phase end, and int2's hold after the ADC kick
# ----------------------------------------------------------------------------

WALK_DECK = """\
* ringamp walks over the output range in the filter's networks
.include {header}
.include {netlist}

vsupply   supply 0 {{vdd}}
vcm       cm 0 {{vdd/2}}
von       on 0 {{vdd}}
voff      off 0 0
vrst      rst 0 pwl(0 {{vdd}} 100n {{vdd}} 100.5n 0)
vrstb     rstb 0 pwl(0 0 100n 0 100.5n {{vdd}})

* Each ringamp takes the supply directly, as in the static transfer, so
* that no supply drop moves its trip point between the two decks.

* int1 integrating (1) and int2 integrating (2)
{integrating}

* int2 holding: the dump capacitor moves the level between ADC kicks. The
* error is read on the sampler after its switch opens, as the ADC holds it,
* against the output's settled value.
xamp3     in3 out3 on off supply 0  ringamp {amp2}
xfb3      in3 out3  sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m={hold_feedback}
xrst3     out3 in3 rst rstb supply 0  tgate
xdumpcap3 top3 drive3  sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m={dump_cells}
xdumpsw3  top3 in3 dump dumpb supply 0  tgate
xpre3     samp3 cm pre preb supply 0  tgate
xadc3     out3 samp3 adc adcb supply 0  tgate
xsamp3    samp3 0  sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m={adc_cells}
{hold_load}
csum3     in3 0 {sum_wire}
cout3     out3 0 {out_wire}
vdrive3   drive3 0 pwl({drive3})
vdump     dump 0 pwl({dump})
vdumpb    dumpb 0 pwl({dumpb})
vpre      pre 0 pwl({pre})
vpreb     preb 0 pwl({preb})
vadc      adc 0 pwl({adc})
vadcb     adcb 0 pwl({adcb})

.control
set num_threads=1
save v(in1) v(out1) v(in2) v(out2) v(out3) v(samp3)
tran 50p {stop} 0 0.1n
let input1 = v(in1) - {reference1}
let input2 = v(in2) - {reference2}
let output1 = v(out1) - {vcm}
let output2 = v(out2) - {vcm}
let output3 = v(out3) - {vcm}
let held3 = v(samp3) - {vcm}
{measures}
.endc
.end
"""

INTEGRATING = """\
xamp{net}     in{net} out{net} on off supply 0  ringamp {amp}
xfb{net}      in{net} out{net}  sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m={feedback}
xin{net}      in{net} drive{net}  sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m={inputs}
xrst{net}     out{net} in{net} rst rstb supply 0  tgate
{load}
csum{net}     in{net} 0 {sum_wire}
cout{net}     out{net} 0 {out_wire}
vdrive{net}   drive{net} 0 pwl({drive})
"""

MEASURE = """\
let {name} = 1e99
meas tran {name} find {vector} at={time:.4e}
if {name} > 1e98
  echo "ERROR: {name} not measured"
  quit 1
end
echo "{name} = $&{name}"\
"""


def pwl(points):
    return " ".join(f"{time * 1e9:.3f}n {value:.6f}" for time, value in points)


def stepped(start, changes, times, edge=0.5e-9):
    """PWL points of a source that starts at start and changes by each of
    changes at each of times."""
    points = [(0.0, start)]
    value = start
    for time, change in zip(times, changes):
        points.append((time, value))
        value += change
        points.append((time + edge, value))
    return pwl(points)


def switch(intervals, vdd, invert=False, edge=0.5e-9):
    """A switch drive, on over each (on, off) interval."""
    on_level, off_level = (0.0, vdd) if invert else (vdd, 0.0)
    points = []
    for on, off in intervals:
        if on <= 0:
            points.append((0.0, on_level))
        else:
            points += [(on, off_level), (on + edge, on_level)]
        points += [(off, on_level), (off + edge, off_level)]
    if points[0][0] > 0:
        points.insert(0, (0.0, off_level))
    return pwl(points)


def walk_plan(start_level):
    """Output levels of the integrating walks: a preparing step below the
    grid, rising steps through it, then falling steps back."""
    targets = [LEVELS[0] - LEVEL_STEP] + LEVELS + [LEVELS[-1] + LEVEL_STEP] + LEVELS[::-1]
    times = [300e-9] + [WALK_START + STEP_PERIOD * index for index in range(len(targets) - 1)]
    previous = [start_level] + targets[:-1]
    directions = [0] + [1] * (len(LEVELS) + 1) + [-1] * len(LEVELS)
    return targets, times, previous, directions


def hold_plan():
    cycles = len(LEVELS)
    starts = [WALK_START + HOLD_PERIOD * index for index in range(cycles)]
    return starts


def walks(folder, header, netlist, amps, unit, cells, loads, curves, trips, vdd):
    # int1's walk keeps the estimated wire loads that int2 has, as before the
    # noise estimate took int1's extracted wiring
    nets = networks(cells, loads, {"sum_wire": loads["sum_wire"], "out_wire": loads["out_wire"]})
    vcm = vdd / 2
    integrating = []
    measures = []
    plans = {}
    for net, label in ((1, "int1"), (2, "int2")):
        network = nets[label]
        output, summing, reference = curves[net - 1]

        # Reset leaves the output at the trip point, so the first step
        # starts there. Each drive step moves the output by its change times
        # the input over feedback cells; the levels reached are measured.
        targets, times, previous, directions = walk_plan(trips[net - 1] - vcm)
        plans[net] = (targets, times, directions)
        ratio = network["feedback"] / network["inputs"]
        changes = [-(target - before) * ratio for target, before in zip(targets, previous)]
        load = capacitor(f"load{net}", f"out{net}", "0", network["load"], unit)
        integrating.append(INTEGRATING.format(
            net=net, amp=amps[net - 1], unit_w=unit[0], unit_l=unit[1],
            feedback=network["feedback"], inputs=network["inputs"], load=load,
            sum_wire=network["sum_wire"], out_wire=network["out_wire"],
            drive=stepped(vcm, changes, times)))
        for index, time in enumerate(times[1:], start=1):
            end = time + PHASE_END
            measures.append(MEASURE.format(name=f"x{net}_{index}", vector=f"input{net}", time=end))
            measures.append(MEASURE.format(name=f"v{net}_{index}", vector=f"output{net}", time=end))

    # int2 hold: one ADC kick a cycle, the level stepped before each
    hold = nets["int2_hold"]
    dump_cells = nets["int2"]["inputs"] * 2
    starts = hold_plan()
    hold_changes = [LEVELS[0] - (trips[1] - vcm)] + [LEVEL_STEP] * (len(LEVELS) - 1)
    drive_changes = [-change * hold["feedback"] / dump_cells for change in hold_changes]
    # The dump switch is also closed through reset, so its top plate starts
    # at the summing node and not wherever the operating point left it.
    dump = [(0.0, 300e-9)] + [(start, start + 30e-9) for start in starts]
    adc = [(start + 150e-9, start + 150e-9 + ADC_HOLD) for start in starts]
    pre = [(0.0, starts[0] + 140e-9)] + [(start + 300e-9, start + 440e-9) for start in starts[:-1]]
    for index, start in enumerate(starts):
        measures.append(MEASURE.format(name=f"h_{index}", vector="held3",
                                       time=start + 150e-9 + ADC_HOLD + ADC_SETTLE))
        measures.append(MEASURE.format(name=f"f_{index}", vector="output3",
                                       time=start + 290e-9))
    text = WALK_DECK.format(
        header=header, netlist=netlist, integrating="\n".join(integrating), amp2=amps[1],
        unit_w=unit[0], unit_l=unit[1], hold_feedback=hold["feedback"], dump_cells=dump_cells,
        adc_cells=loads["adc_cells"], sum_wire=hold["sum_wire"], out_wire=hold["out_wire"],
        hold_load=capacitor("load3", "out3", "0", loads["output_cells"], unit),
        drive3=stepped(vcm, drive_changes, [start + 5e-9 for start in starts]),
        dump=switch(dump, vdd), dumpb=switch(dump, vdd, invert=True),
        pre=switch(pre, vdd), preb=switch(pre, vdd, invert=True),
        adc=switch(adc, vdd), adcb=switch(adc, vdd, invert=True),
        stop=f"{max(starts[-1] + HOLD_PERIOD, times[-1] + STEP_PERIOD) * 1e9:.0f}n", vcm=vcm,
        reference1=f"{curves[0][2]:.9f}", reference2=f"{curves[1][2]:.9f}",
        measures="\n".join(measures))
    log = run_deck(folder, "walk", text)

    residuals = []
    for net in (1, 2):
        output, summing, _ = curves[net - 1]
        targets, times, directions = plans[net]
        rise, fall = [], []
        for index in range(1, len(times)):
            level = printed(log, f"v{net}_{index}")
            residual = printed(log, f"x{net}_{index}") - float(np.interp(level, output, summing))
            (rise if directions[index] > 0 else fall).append((level, residual))
        residuals.append(residual_table(rise, fall))
    hold_points = []
    for index in range(len(starts)):
        final = printed(log, f"f_{index}")
        hold_points.append((final, printed(log, f"h_{index}") - final))
    hold_points.sort()
    return residuals, hold_points


def residual_table(rise, fall):
    """Both approaches on the level grid, each interpolated from its walk."""
    rows = []
    for points in (rise, fall):
        points = sorted(points)
        levels = np.array([level for level, _ in points])
        if np.any(np.diff(levels) <= 0):
            raise ModelError("walk levels do not rise monotonically")
        rows.append([float(np.interp(level, levels, [value for _, value in points])) for level in LEVELS])
    return [(level, rows[0][index], rows[1][index]) for index, level in enumerate(LEVELS)]


# ----------------------------------------------------------------------------
# Whole filter as transistors, 2 MHz
# ----------------------------------------------------------------------------

HIGH_DECK = """\
* 2 MHz tone through the whole filter as transistors
.include {header}
.include {netlist}

.param enable_at = 0.2u
.param hold_high_at = 1 hold_high_end = 1 hold_low_at = 1 hold_low_end = 1

vsupply   supply 0 pwl(0 0 50n {{vdd}})
vhighp    srcp 0 sin(0.9 {half} 2meg)
vhighn    srcn 0 sin(0.9 -{half} 2meg)

{harness}

.save v(srcp) v(srcn) v(heldp) v(heldn) v(xadcp.track)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {stop} 0 5n
wrdata high.txt v(srcp) v(srcn) v(heldp) v(heldn) v(xadcp.track)
.endc
.end
"""


def harness_text(folder, netlist):
    """The bench harness with its includes inlined, leaving out the blocks
    that the netlist already holds. The sequencer's co-simulation is linked
    into the run folder."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(),
                             re.MULTILINE | re.IGNORECASE))
    lines = []
    for line in (ROOT / "benches" / "harness.inc").read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        path = ROOT / match.group(1)
        text = path.read_text()
        names = set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
        if names and names <= defined:
            lines.append(f"* {match.group(1)} is in the netlist")
            continue
        lines.append(text)
    text = "\n".join(lines)

    # kit logic cells that the sequencer's outputs are buffered by
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise ModelError(f"{library} not found")
    library_text = library.read_text()
    for name in sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text))):
        block = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", library_text,
                          re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not block:
            raise ModelError(f"{name} not found in {library.name}")
        text += "\n" + block.group(0) + "\n"

    cosim = ROOT / "build" / "sequencer.vvp"
    if not cosim.is_file():
        raise ModelError(f"{cosim} is not built")
    link = folder / "cosim"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(cosim)
    return text.replace('"$ROOT/build/sequencer.vvp"', '"./cosim"')


# The whole-filter run takes a 5 ns step cap, not 1 ns, which saves about a
# third of it. At ss_cold its 2 MHz attenuation moved by 0.009 dB (38.892 dB
# to 38.883 dB), against the agreement row's 1 dB.
def transistor_attenuation(folder, header, netlist):
    stop = TRANSISTOR_START + (TRANSISTOR_SAMPLES + 2) / CLOCK_HZ
    run_deck(folder, "high", HIGH_DECK.format(header=header, netlist=netlist,
                                              half=HIGH_AMPLITUDE / 2,
                                              harness=harness_text(folder, netlist),
                                              stop=f"{stop * 1e6:.2f}u"))
    table = measure.read_table(folder / "high.txt")
    _, output, source = post.held_samples(table, TRANSISTOR_START, count=TRANSISTOR_SAMPLES)
    tone = measure.gain_db(measure.dft(output, HIGH_HZ, CLOCK_HZ), measure.dft(source, HIGH_HZ, CLOCK_HZ))
    return -tone


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def kick_fractions(cells, loads):
    """Fraction of each output's swing that its integrating phase starts
    pulled toward common mode by: C12's bottom plate on int1, and the empty
    Cd, Cfb's bottom plate and the CMFB on int2. Approximate, because only the
    approach direction depends on it."""
    extra = loads["output_cells"]
    feedback1 = cells["ca"] + cells["own1"]
    summing1 = cells["cin"] + cells["cfb"] + cells["cross1"]
    series1 = feedback1 * summing1 / (feedback1 + summing1)
    kick1 = cells["c12"] / (cells["c12"] + extra + series1)
    pulled2 = cells["own2"] + cells["cfb"]
    kick2 = pulled2 / (pulled2 + extra + cells["cb"])
    return kick1, kick2


def write_parameters(path, vdd, kelvin, unit_farad, cells, kicks, tops, reference, gains, residuals, hold):
    lines = ["# model parameters, written by benches/model.py from this corner's block benches",
             f"vdd              {vdd:.6g}",
             f"temperature_k    {kelvin:.6g}",
             f"unit_farad       {unit_farad:.6e}",
             "noise_seed       1"]
    # int2's own cells hold Cd and its own CMFB half unit
    counts = {"cin": cells["cin"], "cfb": cells["cfb"], "ca": cells["ca"],
              "cm1": cells["own1"] + cells["cross1"], "c12": cells["c12"], "cb": cells["cb"],
              "cd": cells["cd"], "cm2": cells["own2"] - cells["cd"] + cells["cross2"]}
    for name, value in counts.items():
        lines.append(f"cells_{name:10s} {value}")
    lines += [f"kick1            {kicks[0]:.6f}", f"kick2            {kicks[1]:.6f}",
              f"top1             {tops[0]:.6e}", f"top2             {tops[1]:.6e}",
              f"reference        {reference:.6e}"]
    for net, table in ((1, gains[0]), (2, gains[1])):
        lines.append(f"gain{net}_count      {len(table)}")
        for index, (level, gain) in enumerate(table):
            lines.append(f"gain{net}_out_{index:<8d} {level:.6f}")
            lines.append(f"gain{net}_{index:<12d} {gain:.6g}")
    for net, table in ((1, residuals[0]), (2, residuals[1])):
        lines.append(f"residual{net}_count  {len(table)}")
        for index, (level, rise, fall) in enumerate(table):
            lines.append(f"residual{net}_out_{index:<4d} {level:.6f}")
            lines.append(f"residual{net}_rise_{index:<3d} {rise:.6e}")
            lines.append(f"residual{net}_fall_{index:<3d} {fall:.6e}")
    lines.append(f"hold_count       {len(hold)}")
    for index, (level, error) in enumerate(hold):
        lines.append(f"hold_out_{index:<7d} {level:.6f}")
        lines.append(f"hold_error_{index:<5d} {error:.6e}")
    path.write_text("\n".join(lines) + "\n")


def compile_model(folder):
    binary = folder / "model_run.vvp"
    sources = [ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "filter_model.sv",
               ROOT / "tb" / "filter_model_run.sv"]
    includes = ["-I", str(ROOT / "model"), "-I", str(ROOT / "tb")]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + includes + [str(path) for path in sources],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(folder, binary, parameters, frequency, amplitude, samples, name):
    out = folder / f"{name}.txt"
    arguments = ["vvp", "-n", str(binary), f"+params={parameters}", f"+frequency={frequency:.9g}",
                 f"+amplitude={amplitude}", f"+skip={SKIP_SAMPLES}", f"+samples={samples}",
                 f"+out={out}"]
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"fatal|error", result.stdout + result.stderr, re.IGNORECASE):
        raise ModelError(f"the model's {name} run failed")
    data = np.loadtxt(out, ndmin=2)
    if data.shape != (samples, 5) or not np.all(np.isfinite(data)):
        raise ModelError(f"{out.name}: {data.shape[0]} rows of {data.shape[1]}, {samples} of 5 expected")
    return data[:, 3] - data[:, 4], data[:, 1] - data[:, 2]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    temp_text = os.environ.get("SIGNOFF_TEMP")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not header or not netlist or temp_text is None or vdd_text is None:
        raise ModelError("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_TEMP and SIGNOFF_VDD must be set")
    vdd = float(vdd_text)
    kelvin = float(temp_text) + 273.15
    spice = ROOT / "spice"

    # capacitors and ringamps as the netlists have them
    cells = loop_cells(spice)
    loads = output_loads(spice, ROOT / "benches" / "harness.inc")
    amps = [ringamp_parameters(spice / "int1.spice"), ringamp_parameters(spice / "integrator.spice")]
    unit = re.search(r"cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)", (spice / "integrator.spice").read_text())
    if not unit:
        raise ModelError("integrator.spice: no unit cell size found")
    unit = (unit.group(1), unit.group(2))

    # block benches
    curves, trips, references, unit_farad = static_transfer(folder, header, netlist, amps, unit, vdd)
    tops = top_offsets(references, curves)
    reference = references["vcm"] - vdd / 2
    gains = [gain_table(curve) for curve in curves]
    residuals, hold = walks(folder, header, netlist, amps, unit, cells, loads, curves, trips, vdd)

    parameters = folder / "model_params.txt"
    write_parameters(parameters, vdd, kelvin, unit_farad, cells, kick_fractions(cells, loads),
                     tops, reference, gains, residuals, hold)

    # model
    binary = compile_model(folder)
    output, _ = run_model(folder, binary, parameters, TONE_HZ, TONE_AMPLITUDE, TONE_SAMPLES, "model_tone")
    thd = measure.thd_dbc(output, TONE_HZ, CLOCK_HZ)
    output, source = run_model(folder, binary, parameters, HIGH_HZ, HIGH_AMPLITUDE, HIGH_SAMPLES, "model_high")
    model_atten = -measure.gain_db(measure.dft(output, HIGH_HZ, CLOCK_HZ), measure.dft(source, HIGH_HZ, CLOCK_HZ))

    # transistors
    transistor_atten = transistor_attenuation(folder, header, netlist)

    print(f"top1_mv = {tops[0] * 1e3:.2f}")
    print(f"top2_mv = {tops[1] * 1e3:.2f}")
    print(f"gain1_mid_db = {20 * math.log10(dict(gains[0])[0.0]):.2f}")
    print(f"gain2_mid_db = {20 * math.log10(dict(gains[1])[0.0]):.2f}")
    for net in (1, 2):
        worst = max(max(abs(rise), abs(fall)) for _, rise, fall in residuals[net - 1])
        print(f"residual{net}_worst_uv = {worst * 1e6:.2f}")
    print(f"hold_error_worst_mv = {max(abs(error) for _, error in hold) * 1e3:.4f}")
    print(f"atten_2m_model_db = {model_atten:.3f}")
    print(f"atten_2m_transistors_db = {transistor_atten:.3f}")
    print(f"thd_dbc = {thd:.2f}")
    print(f"agreement_2m_db = {abs(model_atten - transistor_atten):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, NoiseError, measure.MeasureError, OSError, ValueError,
            subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
