#!/usr/bin/env python3
# ============================================================================
# finite_gain.py  response error left by the ringamps' measured gain
# ============================================================================
"""Reads the settled gains that the ringamp block bench printed at each
corner and gives the change of the filter's gain at 20 kHz and 200 kHz from
the infinite-gain loop, once with each ringamp's mid-swing gain and once with
its lowest gain over 0.35 V each side of vcm.
"""

import argparse
import math
import re
import sys
from pathlib import Path

from reference import exact_cells, finite_gain_change_db, read_cells

ROOT = Path(__file__).resolve().parent.parent
IDEAL = ROOT / "tests" / "cases" / "model_ideal.params"
FREQUENCIES_HZ = (20e3, 200e3)
POINTS = ("mid", "lo", "hi")


class GainError(Exception):
    pass


def bench_gains(path):
    """Gains in dB of int1's and int2's ringamps at mid-swing and at 0.35 V
    below and above vcm, as a run log of the ringamp bench prints them."""
    path = Path(path)
    if not path.is_file():
        raise GainError(f"{path}: no run log")
    text = path.read_text()
    gains = {}
    for stage in ("int1", "int2"):
        for point in POINTS:
            name = f"gain_{stage}_{point}_db"
            found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
            if len(found) != 1:
                raise GainError(f"{path}: {name} printed {len(found)} times, not once")
            try:
                value = float(found[0])
            except ValueError as error:
                raise GainError(f"{path}: {name} is not a number") from error
            if not math.isfinite(value) or value <= 0.0:
                raise GainError(f"{path}: {name} = {found[0]} is not a gain")
            gains[(stage, point)] = value
    return gains


def chosen(gains, rule):
    """int1's and int2's gain in V/V, at mid-swing or the lowest of the three."""
    result = []
    for stage in ("int1", "int2"):
        if rule == "mid":
            value = gains[(stage, "mid")]
        else:
            value = min(gains[(stage, point)] for point in POINTS)
        result.append(10.0 ** (value / 20.0))
    return tuple(result)


def changes(cells, pair):
    return [finite_gain_change_db(cells, pair, frequency) for frequency in FREQUENCIES_HZ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", help="run.log of the ringamp bench, one a corner")
    options = parser.parse_args(argv)
    cells = exact_cells(read_cells(IDEAL))

    print(f"{'corner':10s} {'gains':8s} {'int1 dB':>8s} {'int2 dB':>8s} {'20 kHz dB':>10s} {'200 kHz dB':>11s}")
    for log in options.logs:
        corner = Path(log).parent.name
        gains = bench_gains(log)
        for rule in ("mid", "lowest"):
            pair = chosen(gains, rule)
            low, high = changes(cells, pair)
            print(f"{corner:10s} {rule:8s} {20 * math.log10(pair[0]):8.2f} {20 * math.log10(pair[1]):8.2f}"
                  f" {low:10.4f} {high:11.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except GainError as error:
        print(f"finite_gain: {error}", file=sys.stderr)
        sys.exit(1)
