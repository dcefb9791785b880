#!/usr/bin/env python3
# ============================================================================
# int1_post.py  settling figure of the int1 settling bench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

TOLERANCE = 1e-3            # band around the settled value, V
PHASE_GUARD = 1e-9          # a phase ends 1 ns before its line falls
FINAL_WINDOW = 20e-9        # settled value: mean over the end of the hold


def fail(message):
    print(f"int1_post: {message}", file=sys.stderr)
    sys.exit(1)


def crossings(time, values, threshold, rising):
    above = values > threshold
    index = np.flatnonzero(above[1:] != above[:-1]) if rising is None else (
        np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:]))
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def settling_time(time, values, start, final):
    """Time from start until the waveform last leaves final +- TOLERANCE."""
    window = time >= start
    window_time, window_values = time[window], values[window]
    outside = np.flatnonzero(np.abs(window_values - final) > TOLERANCE)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= window_values.size:
        return window_time[-1] - start
    edge = final + np.copysign(TOLERANCE, window_values[last] - final)
    slope = (window_time[last + 1] - window_time[last]) / (window_values[last + 1] - window_values[last])
    return window_time[last] + (edge - window_values[last]) * slope - start


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    path = folder / "int1_settling.txt"
    if not path.exists():
        fail(f"{path} is missing")
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    column = {name: data[:, i] for i, name in enumerate(names)}
    time = column["time"]

    # integrating edge: the last p2 rise, after which the clock is held
    rises = crossings(time, column["v(p2)"], vdd / 2, True)
    falls = crossings(time, column["v(p2)"], vdd / 2, False)
    if rises.size < 2:
        fail("fewer than two p2 edges")
    edge = rises[-1]
    if np.any(falls > edge):
        fail("p2 fell after the integrating edge, the clock was not held")
    earlier = falls[falls > rises[-2]]
    if earlier.size == 0:
        fail("no complete p2 phase before the integrating edge")
    phase = earlier[0] - PHASE_GUARD - rises[-2]
    if time[-1] - edge < 4 * phase:
        fail("the hold is too short to give a settled value")

    results = {}
    step = 0.0
    for name, label in (("v(v1p)", "outp"), ("v(v1n)", "outn")):
        values = column[name]
        final = values[time >= time[-1] - FINAL_WINDOW].mean()
        settle = settling_time(time, values, edge, final)
        # not within the band when the phase would have ended
        if settle > phase:
            settle = max(settle, time[-1] - edge)
        results[label] = settle
        step = max(step, abs(final - np.interp(edge, time, values)))

    print(f"step_mv = {step * 1e3:.2f}")
    print(f"phase_ns = {phase * 1e9:.2f}")
    print(f"settle_outp_ns = {results['outp'] * 1e9:.2f}")
    print(f"settle_outn_ns = {results['outn'] * 1e9:.2f}")
    print(f"settle_ns = {max(results.values()) * 1e9:.2f}")


if __name__ == "__main__":
    main()
