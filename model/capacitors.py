#!/usr/bin/env python3
# ============================================================================
# capacitors.py  capacitor units of the LDI loop
# ============================================================================
"""Turns the Butterworth pole pair into whole MIM unit cells.

Prints the ideal and rounded ratios and the response that H(z) gives for the
rounded units, on the output sampled once a clock period.
"""

import argparse
import math
import sys

from loop import coefficients, gain_db, ideal_coefficients, response

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

CORNER_HZ = 200e3
CELL_PF = 0.125
UNIT_CELLS = 4              # Cin = Cfb = C12 = Cd
CMFB_CELLS = 1              # each of the two CMFB capacitors of a half
ROUNDING_LIMIT_DB = 0.1


def round_units(unit=UNIT_CELLS):
    """Whole cells for CB and CA, the pair nearest the ideal 200 kHz gain."""
    a, b = ideal_coefficients()
    target = gain_db(a, b, CORNER_HZ)
    best = None
    cb_ideal = unit / a
    for cb in (math.floor(cb_ideal), math.ceil(cb_ideal)):
        ca_ideal = unit * unit / (b * cb)
        for ca in (math.floor(ca_ideal), math.ceil(ca_ideal)):
            cells = {"cin": unit, "cfb": unit, "c12": unit, "cd": unit,
                     "ca": ca, "cb": cb, "cmfb": CMFB_CELLS}
            error = abs(gain_db(*coefficients(cells), CORNER_HZ) - target)
            if best is None or error < best[0]:
                best = (error, cells)
    return best[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true",
                        help="exit non-zero if rounding moves the 200 kHz gain too far")
    options = parser.parse_args(argv)

    a, b = ideal_coefficients()
    cells = round_units()
    a_round, b_round = coefficients(cells)

    print(f"{'':16s}{'ideal':>12s}{'rounded':>12s}")
    print(f"{'a = Cd/CB':16s}{a:12.5f}{a_round:12.5f}")
    print(f"{'b':16s}{b:12.6f}{b_round:12.6f}")
    print()
    print(f"{'capacitor':12s}{'cells':>6s}{'pF':>8s}{'ratio':>8s}")
    for name in ("cin", "cfb", "c12", "cd", "ca", "cb", "cmfb"):
        count = cells[name]
        print(f"{name:12s}{count:6d}{count * CELL_PF:8.3f}{count / UNIT_CELLS:8.3f}")
    print()

    ideal_200k = gain_db(a, b, CORNER_HZ)
    rounded_200k = gain_db(a_round, b_round, CORNER_HZ)
    rounded_2m = gain_db(a_round, b_round, 2e6)
    dc = response(a_round, b_round, 0.0)
    print(f"gain_dc          = {dc.real:.4f}")
    print(f"gain_200k_db     = {rounded_200k:.3f}")
    print(f"atten_2m_db      = {-rounded_2m:.2f}")
    print(f"rounding_shift_db = {rounded_200k - ideal_200k:.4f}")

    if options.check and abs(rounded_200k - ideal_200k) >= ROUNDING_LIMIT_DB:
        print("rounding moves the 200 kHz gain by 0.1 dB or more", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
