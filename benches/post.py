#!/usr/bin/env python3
# ============================================================================
# post.py  figures of the filter benches from their tables
# ============================================================================
"""Reads the table a filter bench wrote in its run folder and prints its
figures as name = value lines. Usage: post.py BENCH [FOLDER]."""

import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CLOCK_HZ = 10e6
PERIOD = 1.0 / CLOCK_HZ
ADC_SETTLE = 1e-9           # held value read 1 ns after the ADC switch opens
TOLERANCE = 1e-3            # settling band of the integrator outputs
SWITCH_GUARD = 1e-9         # a phase's switches begin to open before its line crosses vdd/2
HOLD_HISTORY = 4            # running phases before a hold that give its windows
TRACK_PHASES = 10           # integrating phases after ready that give a summing-node level
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "filter.limits.toml"
INT1_LIMITS = LIMITS.with_name("int1.limits.toml")


def supply_volts():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    return float(text)


def held_samples(table, start, count=None, stop=None):
    """ADC held differential output and source differential input, sampled
    once a period from start."""
    threshold = supply_volts() / 2
    opens = measure.edge_times(table.time, table["v(xadcp.track)"], threshold, "fall")
    instants = opens[opens >= start] + ADC_SETTLE
    if stop is not None:
        instants = instants[instants < stop]
    if count is not None:
        if instants.size < count:
            raise measure.MeasureError(f"{instants.size} ADC samples after {start:g} s, {count} needed")
        instants = instants[:count]
    spacing = np.diff(instants)
    if instants.size < 2 or np.any(np.abs(spacing - PERIOD) > 0.02 * PERIOD):
        raise measure.MeasureError("the ADC samples are not one clock period apart")
    output = (measure.sample(table.time, table["v(heldp)"], instants)
              - measure.sample(table.time, table["v(heldn)"], instants))
    source = None
    if "v(srcp)" in table:
        source = (measure.sample(table.time, table["v(srcp)"], instants)
                  - measure.sample(table.time, table["v(srcn)"], instants))
    return instants, output, source


def wrapped_degrees(radians):
    return (math.degrees(radians) + 180.0) % 360.0 - 180.0


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def response(folder):
    table = measure.read_table(folder / "response.txt")
    _, output, source = held_samples(table, 10e-6, count=200)
    gain = measure.gain_db(measure.dft(output, 200e3, CLOCK_HZ), measure.dft(source, 200e3, CLOCK_HZ))
    high = measure.gain_db(measure.dft(output, 2e6, CLOCK_HZ), measure.dft(source, 2e6, CLOCK_HZ))
    return {"gain_200k_db": gain, "atten_2m_db": -high}


def function(folder):
    table = measure.read_table(folder / "function.txt")
    _, output, source = held_samples(table, 10e-6, count=500)
    out_tone = measure.dft(output, 20e3, CLOCK_HZ)
    in_tone = measure.dft(source, 20e3, CLOCK_HZ)
    phase = wrapped_degrees(out_tone.phase - in_tone.phase)
    current = measure.average(table.time, table["supply_current"], PERIOD, 10e-6, periods=500)
    return {
        "gain_20k_db": measure.gain_db(out_tone, in_tone),
        "phase_20k_deg": phase,
        "polarity": 1.0 if abs(phase) < 90.0 else -1.0,
        "thd_20k_dbc": measure.thd_dbc(output, 20e3, CLOCK_HZ),
        "idd_ma": current * 1e3,
    }


def row_limit(figure, limits=LIMITS):
    """The locked max of the row that reads figure, in seconds for a figure in ns."""
    try:
        rows = tomllib.loads(limits.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise measure.MeasureError(f"{limits}: {error}") from None
    found = [row["max"] for row in rows if row.get("figure") == figure and "max" in row]
    if len(found) != 1:
        raise measure.MeasureError(f"{limits}: {len(found)} rows with a max read {figure}")
    return found[0] * 1e-9


# ----------------------------------------------------------------------------
# Held phases of the settling benches
# ----------------------------------------------------------------------------

def held_phase(table, name):
    """The phase that runs on with the clock stopped, where it stops, and the
    running phases before it."""
    threshold = supply_volts() / 2
    end = table.time[-1]
    rises = measure.edge_times(table.time, table[name], threshold, "rise")
    falls = measure.edge_times(table.time, table[name], threshold, "fall")
    nexts = np.array([falls[falls > rise][0] if np.any(falls > rise) else end for rise in rises])
    held = np.flatnonzero(nexts - rises > 1.5 * PERIOD)
    if held.size != 1:
        raise measure.MeasureError(f"{held.size} held phases of {name}, one needed")
    index = held[0]
    running = np.arange(max(index - HOLD_HISTORY, 0), index)
    running = running[nexts[running] - rises[running] < PERIOD]
    if running.size < HOLD_HISTORY - 1:
        raise measure.MeasureError(f"{running.size} running phases of {name} before its hold, "
                                   f"{HOLD_HISTORY - 1} needed")
    stop = nexts[index] - SWITCH_GUARD if nexts[index] < end else end
    return rises[index], stop, rises[running]


def phase_window(table, rises, name):
    """Median time from the running phases' edges to the next fall of name."""
    falls = measure.edge_times(table.time, table[name], supply_volts() / 2, "fall")
    lengths = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if len(lengths) != len(rises) or max(lengths) > 0.6 * PERIOD:
        raise measure.MeasureError(f"{name} does not fall within 0.6 of a period of every running phase edge")
    return float(np.median(lengths)) - SWITCH_GUARD


def worst_settling(table, columns, start, length, stop, limit):
    """Worst settling time of the columns after one held edge, and the error
    with the largest magnitude left at the window's end."""
    found = [measure.settling_time(table.time, table[column], start, length, stop, TOLERANCE, limit)
             for column in columns]
    errors = [measure.sample(table.time, table[column], start + length)[0] - final
              for column, (_, final) in zip(columns, found)]
    return max(time for time, _ in found), max(errors, key=abs)


def settling(folder):
    table = measure.read_table(folder / "settling.txt")
    p1_start, p1_stop, p1_running = held_phase(table, "v(xdut.p1)")
    p2_start, p2_stop, p2_running = held_phase(table, "v(xdut.p2)")
    p1_window = phase_window(table, p1_running, "v(xdut.p1)")
    p2_window = phase_window(table, p2_running, "v(xdut.p2)")
    adc_window = phase_window(table, p2_running, "v(sample)")

    int1_limit = row_limit("settling.int1_settle_ns")
    int2_limit = row_limit("settling.int2_settle_ns")
    int1, _ = worst_settling(table, ("v(xdut.v1p)", "v(xdut.v1n)"), p2_start, p2_window, p2_stop, int1_limit)
    int2_p1, _ = worst_settling(table, ("v(voutp)", "v(voutn)"), p1_start, p1_window, p1_stop, int2_limit)
    int2_p2, adc_error = worst_settling(table, ("v(voutp)", "v(voutn)"), p2_start, adc_window, p2_stop,
                                        int2_limit)
    return {
        "int1_settle_ns": int1 * 1e9,
        "int2_settle_p1_ns": int2_p1 * 1e9,
        "int2_settle_p2_ns": int2_p2 * 1e9,
        "int2_settle_ns": max(int2_p1, int2_p2) * 1e9,
        "int2_error_at_adc_mv": adc_error * 1e3,
    }


def int1_settling(folder):
    table = measure.read_table(folder / "int1_settling.txt")
    start, stop, running = held_phase(table, "v(p2)")
    window = phase_window(table, running, "v(p2)")
    limit = row_limit("int1_settling.settle_ns", INT1_LIMITS)
    settle, error = worst_settling(table, ("v(v1p)", "v(v1n)"), start, window, stop, limit)
    return {"settle_ns": settle * 1e9, "error_at_phase_end_mv": error * 1e3}


def stability(folder):
    table = measure.read_table(folder / "stability.txt")
    slewing = 0.3e-6
    windows = ((0.3e-6, 2.3e-6), (6.075e-6, 8.075e-6), (8.125e-6, 10.124e-6))
    columns = {"int1p": "v(xdut.v1p)", "int1n": "v(xdut.v1n)", "int2p": "v(voutp)", "int2n": "v(voutn)"}
    figures = {}
    for label, column in columns.items():
        ripples = [measure.ripple(table.time, table[column], start + slewing, stop)
                   for start, stop in windows]
        for name, value in zip(("reset", "hold_p1", "hold_p2"), ripples):
            figures[f"ring_{label}_{name}_mv"] = value * 1e3
        figures[f"ring_{label}_mv"] = max(ripples) * 1e3
    return figures


def summing_level(table, phase, nodes, start):
    """Mean of an integrator's two summing nodes where they are settled, one
    switch guard before each fall of its integrating phase after start."""
    falls = measure.edge_times(table.time, table[phase], supply_volts() / 2, "fall")
    instants = falls[falls > start + SWITCH_GUARD] - SWITCH_GUARD
    if instants.size < TRACK_PHASES:
        raise measure.MeasureError(f"{instants.size} falls of {phase} after {start:g} s, "
                                   f"{TRACK_PHASES} needed")
    if np.any(np.abs(np.diff(instants) - PERIOD) > 0.02 * PERIOD):
        raise measure.MeasureError(f"the falls of {phase} are not one clock period apart")
    halves = [measure.sample(table.time, table[node], instants) for node in nodes]
    return float(np.mean((halves[0] + halves[1]) / 2))


def startup(folder):
    table = measure.read_table(folder / "startup.txt")
    vdd = supply_volts()
    ramp_end = 10e-6
    instants, output, _ = held_samples(table, ramp_end)
    final = output[-1]
    outside = np.flatnonzero(np.abs(output - final) > 0.01 * abs(final))
    settled_at = instants[outside[-1] + 1] if outside.size else instants[0]

    enable = measure.edge_times(table.time, table["v(en)"], vdd / 2, "rise")
    ready = measure.edge_times(table.time, table["v(ready)"], vdd / 2, "rise")
    reset_end = measure.edge_times(table.time, table["v(xdut.rst)"], vdd / 2, "fall")
    if enable.size != 1 or ready.size != 1 or reset_end.size < 1:
        raise measure.MeasureError("en, ready or reset did not switch once each")
    reset_end = reset_end[reset_end > enable[0]]
    if reset_end.size != 1:
        raise measure.MeasureError("reset did not end once after en rose")
    reset_current = measure.average(table.time, table["supply_current"], PERIOD,
                                    enable[0] + 0.3e-6, periods=5)
    common = (measure.sample(table.time, table["v(heldp)"], instants[-1])
              + measure.sample(table.time, table["v(heldn)"], instants[-1])) / 2

    # vcm over the whole clock periods from ready to the end of the run,
    # where the plates that switch onto it have reached their steady state
    vcm = measure.average(table.time, table["v(xdut.vcm)"], PERIOD, ready[0])

    # each top-plate reference over the same periods, against its own
    # integrator's summing nodes at the end of that integrator's phase
    # (int1 integrates on p2, int2 on p1)
    tracks = []
    for reference, phase, integrator in (("vtop1", "p2", "xint1"), ("vtop2", "p1", "xint2")):
        level = measure.average(table.time, table[f"v(xdut.{reference})"], PERIOD, ready[0])
        nodes = (f"v(xdut.{integrator}.sump)", f"v(xdut.{integrator}.sumn)")
        tracks.append(level - summing_level(table, f"v(xdut.{phase})", nodes, ready[0]))
    return {
        "settle_us": (settled_at - ramp_end) * 1e6,
        "ready_cycles": (ready[0] - enable[0]) / PERIOD,
        "dc_out_mv": final * 1e3,
        "cm_out_mv": (float(common[0]) - vdd / 2) * 1e3,
        "vcm_mv": (vcm - vdd / 2) * 1e3,
        "top1_track_mv": tracks[0] * 1e3,
        "top2_track_mv": tracks[1] * 1e3,
        "idd_reset_ma": reset_current * 1e3,
    }


def offset(folder):
    table = measure.read_table(folder / "offset.txt")
    _, output, _ = held_samples(table, 6e-6, stop=8e-6)
    return {"vos_diff_mv": float(np.mean(output)) * 1e3}


OFFSET_WINDOW = (6e-6, 8e-6)
OFFSET_DRIFT = (0.02e-3, 0.02)  # the window's halves may differ by 0.02 mV plus 2 % of the offset


def offset_systematic(folder):
    """Mean held differential output over the window. A window whose halves
    differ by more than OFFSET_DRIFT has not settled and fails."""
    table = measure.read_table(folder / "offset_systematic.txt")
    start, stop = OFFSET_WINDOW
    _, output, _ = held_samples(table, start, stop=stop)
    expected = round((stop - start) / PERIOD)
    if abs(output.size - expected) > 1:
        raise measure.MeasureError(f"{output.size} ADC samples from {start:g} s to {stop:g} s, "
                                   f"{expected} expected")
    middle = output.size // 2
    drift = float(np.mean(output[middle:]) - np.mean(output[:middle]))
    allowed = OFFSET_DRIFT[0] + OFFSET_DRIFT[1] * abs(float(np.mean(output)))
    if abs(drift) > allowed:
        raise measure.MeasureError(f"the output moves by {drift * 1e3:.3f} mV across the window, "
                                   f"{allowed * 1e3:.3f} mV allowed")
    return {"vos_diff_mv": float(np.mean(output)) * 1e3, "drift_mv": drift * 1e3}


BENCHES = {"response": response, "function": function, "settling": settling,
           "stability": stability, "startup": startup, "offset": offset,
           "offset_systematic": offset_systematic, "int1_settling": int1_settling}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except measure.MeasureError as error:
        print(f"post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"post.py {argv[1]}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
