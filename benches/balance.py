#!/usr/bin/env python3
# ============================================================================
# balance.py  P/N capacitance balance of int1's extraction
# ============================================================================
"""Compares every P net of an extracted integrator with its N twin, in total
and coupling by coupling, and holds each class of coupling to the bound that
keeps its share of the systematic offset under the row. Usage: balance.py
NETLIST [SUBCIRCUIT]."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

SHOWN = 8

# ----------------------------------------------------------------------------
# Bounds, fF
# ----------------------------------------------------------------------------

# A top plate carries its coupling times a line's full swing into int1's
# summing node every cycle, and int1 balances that charge with Cfb at the
# output. 0.2 fF at 1.98 V on Cfb at cap low (431 fF) is 0.92 mV against
# the 1 mV of offset_systematic. The kick that an opening edge gives any
# other net of a half reaches the top plates by capacitive division, so at
# most in full, and takes the same bound.
SWITCHED_FF = 0.2

# 2 fF reaches 1 mV only if a DC net moves over 200 mV between the instants
# the top plates open, and vtop1 sits within 0.05 mV of the summing node.
# The delayed phases move the bottom plates and outputs only once the top
# plates are open, or early in a phase that settles them out.
QUIET_FF = 2.0

# A total mixes every class, each of whose couplings is held above, so it
# keeps the old bound on the capacitance each half holds.
TOTAL_FF = 2.0

# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Nets:
    subcircuit: str
    half: tuple             # nets of one half, without the trailing p or n
    summing: tuple          # the summing node and the top plates that join it
    ports: tuple
    ringamps: tuple         # prefixes of the P and N ringamps' inner nets
    ringamp: tuple
    ringamp_switched: tuple
    opening: tuple          # lines whose edges open the top plates
    delayed: tuple
    reset: tuple
    dc: tuple


# sn and sp sit at a rail while the slewing switches are on (p2) and float
# while they are off, so they count as lines that move at the opening edges.
INT1 = Nets(
    subcircuit="int1",
    half=("sum", "out", "top", "cintop", "cinbot", "cfbtop", "cfbbot", "own", "cross"),
    summing=("sum", "top", "cintop", "cfbtop"),
    ports=("vin", "v2"),
    ringamps=("xampp_", "xampn_"),
    ringamp=("x1", "xp", "xn", "xps", "xns", "sn", "sp"),
    ringamp_switched=("sn", "sp"),
    opening=("p1", "p1b", "p2", "p2b", "slew", "slewb", "slewm"),
    delayed=("p1d", "p1db", "p2d", "p2db"),
    reset=("rst", "rstb"),
    dc=("vdd", "vss", "vcm", "vtop"),
)

BLOCKS = {"int1": INT1}

# ----------------------------------------------------------------------------
# Classes
# ----------------------------------------------------------------------------

# top plate to switching: sum, top, cintop and cfbtop against any phase
#   line, rst, rstb, the slew lines and the ringamps' sn and sp
# opening edge: outputs, bottom plates (cinbot, cfbbot, own, cross), ports
#   and the ringamps' inner nets against p1, p1b, p2, p2b, the slew lines,
#   sn and sp
# quiet: the rest, such as anything against vdd, vss, vcm or vtop, nets of
#   the halves against each other, and the nets outside the summing network
#   against p1d, p1db, p2d, p2db, rst and rstb
#
# The ringamps' inner nets reach the top plates through the ringamp's gain
# rather than by division, so nothing yet shows that 0.2 fF is enough there.
SWITCHED = "top plate to switching"
EDGE = "opening edge"
QUIET = "quiet"
CLASSES = ((SWITCHED, SWITCHED_FF), (EDGE, SWITCHED_FF), (QUIET, QUIET_FF))

# Offsets of separate couplings add, so both switching classes together are
# held to the same bound on the sum of their differences' magnitudes.
SUMMED = "switching, summed"

SWITCHING_ROLES = {"opening", "delayed", "reset"}

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum])?f?")


class BalanceError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def value_farad(text):
    """A SPICE number with an optional scale and an optional F."""
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise BalanceError(f"not a capacitance: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def read_couplings(path, subcircuit=INT1.subcircuit):
    """Capacitance between each pair of nets in the subcircuit, in F, keyed
    by the sorted pair."""
    path = Path(path)
    if not path.is_file():
        raise BalanceError(f"{path}: no such netlist")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    inside = False
    found = False
    closed = False
    couplings = {}
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == subcircuit
            found = found or inside
            continue
        if keyword == ".ends":
            closed = closed or inside
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        if len(words) < 4:
            raise BalanceError(f"{path}: short capacitor line: {line}")
        first, second = words[1], words[2]
        farad = value_farad(words[3])
        if farad < 0:
            raise BalanceError(f"{path}: negative capacitance: {line}")
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        couplings[key] = couplings.get(key, 0.0) + farad
    if not found:
        raise BalanceError(f"{path}: no subcircuit {subcircuit}")
    if not closed:
        raise BalanceError(f"{path}: subcircuit {subcircuit} has no .ends, so the netlist is cut short")
    if not couplings:
        raise BalanceError(f"{path}: no wiring capacitance in {subcircuit}")
    return couplings


# ----------------------------------------------------------------------------
# Twins and roles
# ----------------------------------------------------------------------------

def pairs(nets=INT1):
    """Each P net with its N twin, labelled by the name they share."""
    found = [(base, base + "p", base + "n") for base in nets.half]
    found += [(net, nets.ringamps[0] + net, nets.ringamps[1] + net) for net in nets.ringamp]
    return found


def split(net, nets=INT1):
    """(base name, half) of a net of one half, or None for a shared net."""
    for base in nets.half + nets.ports:
        if net in (base + "p", base + "n"):
            return base, net[-1]
    for prefix, half in zip(nets.ringamps, "pn"):
        if net.startswith(prefix):
            return net[len(prefix):], half
    return None


def twin(net, nets=INT1):
    """The net in the other half's place, or the net itself if it is shared."""
    found = split(net, nets)
    if found is None:
        return net
    base, half = found
    if base in nets.half + nets.ports:
        return base + ("n" if half == "p" else "p")
    other = nets.ringamps[1] if half == "p" else nets.ringamps[0]
    return other + base


def role(net, nets=INT1):
    found = split(net, nets)
    if found is not None:
        base = found[0]
        if base in nets.summing:
            return "summing"
        if base in nets.ringamp_switched:
            return "opening"
        if base in nets.half + nets.ports + nets.ringamp:
            return "half"
    for name, group in (("opening", nets.opening), ("delayed", nets.delayed),
                        ("reset", nets.reset), ("dc", nets.dc)):
        if net in group:
            return name
    raise BalanceError(f"net {net} has no role in {nets.subcircuit}, so its couplings cannot be classed")


def coupling_class(key, nets=INT1):
    """The class of a coupling, from the roles of its two nets. A coupling
    across the halves takes the class of those roles, because at zero input
    each net of a half has its twin's level."""
    roles = {role(net, nets) for net in key}
    if "summing" in roles and roles & SWITCHING_ROLES:
        return SWITCHED
    if "half" in roles and "opening" in roles:
        return EDGE
    return QUIET


def positive(net, nets=INT1):
    found = split(net, nets)
    return found is not None and found[1] == "p"


def leaning(key, nets=INT1):
    """How many more P nets than N nets a pair of nets holds."""
    return sum(1 if positive(net, nets) else -1 for net in key if twin(net, nets) != net)


def totals(couplings):
    found = {}
    for (first, second), farad in couplings.items():
        found[first] = found.get(first, 0.0) + farad
        found[second] = found.get(second, 0.0) + farad
    return found


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(couplings, nets=INT1):
    """Rows (name, P net, N net, P fF, N fF, P less N fF) for the totals, and
    each coupling that differs from its mirror image, as (P pair, N pair,
    P fF, N fF, difference), largest difference first."""
    for key in couplings:
        for net in key:
            role(net, nets)

    total = totals(couplings)
    rows = []
    for name, p_net, n_net in pairs(nets):
        missing = [net for net in (p_net, n_net) if net not in total]
        if missing:
            raise BalanceError(f"no capacitance on {' '.join(missing)}: the extraction lacks the net")
        rows.append((name, p_net, n_net, total[p_net] * 1e15, total[n_net] * 1e15,
                     (total[p_net] - total[n_net]) * 1e15))

    # a pair that is its own mirror image (sump and sumn, p1 and vss) cannot differ
    differences = []
    seen = set()
    for key in couplings:
        mirrored = tuple(sorted((twin(key[0], nets), twin(key[1], nets))))
        if mirrored == key:
            continue
        first, second = sorted((key, mirrored), key=lambda pair: (-leaning(pair, nets), pair))
        if first in seen:
            continue
        seen.add(first)
        a, b = couplings.get(first, 0.0) * 1e15, couplings.get(second, 0.0) * 1e15
        differences.append((first, second, a, b, a - b))
    differences.sort(key=lambda row: (-abs(row[4]), row[0]))
    return rows, differences


def worst(rows):
    return max(rows, key=lambda row: abs(row[5]))


def classes(differences, nets=INT1):
    """Per class: (bound, worst row or None, sum of magnitudes, count)."""
    found = {}
    for name, bound in CLASSES:
        members = [row for row in differences if coupling_class(row[0], nets) == name]
        if not members:
            raise BalanceError(f"no coupling in class {name}: the extraction lacks its nets")
        found[name] = (bound, members[0], sum(abs(row[4]) for row in members), len(members))
    return found


def over_limits(rows, differences, by_class, nets=INT1):
    """Lines naming each bound exceeded, empty when every class holds."""
    found = []
    for name, bound in CLASSES:
        count = sum(1 for row in differences
                    if coupling_class(row[0], nets) == name and abs(row[4]) > bound)
        if count:
            found.append(f"{count} {name} couplings differ by more than {bound:g} fF")
    summed = by_class[SWITCHED][2] + by_class[EDGE][2]
    if summed > SWITCHED_FF:
        found.append(f"the switching couplings differ by {summed:.3f} fF summed, "
                     f"more than {SWITCHED_FF:g} fF")
    count = sum(1 for row in rows if abs(row[5]) > TOTAL_FF)
    if count:
        found.append(f"{count} totals differ by more than {TOTAL_FF:g} fF")
    return found


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(path, nets=INT1, stream=sys.stdout):
    """Prints the comparison and returns the bounds exceeded, as lines."""
    rows, differences = compare(read_couplings(path, nets.subcircuit), nets)
    by_class = classes(differences, nets)

    print(f"{'pair':<8} {'P net':<12} {'N net':<12} {'P fF':>9} {'N fF':>9} {'P-N fF':>8}", file=stream)
    for name, p_net, n_net, p_ff, n_ff, delta in rows:
        flag = "  over" if abs(delta) > TOTAL_FF else ""
        print(f"{name:<8} {p_net:<12} {n_net:<12} {p_ff:9.2f} {n_ff:9.2f} {delta:8.2f}{flag}",
              file=stream)

    print("\nlargest coupling differences", file=stream)
    for (p_pair, n_pair, p_ff, n_ff, delta) in differences[:SHOWN]:
        print(f"{' '.join(p_pair):<26} {p_ff:8.2f}   {' '.join(n_pair):<26} {n_ff:8.2f}   {delta:8.2f}",
              file=stream)

    print(f"\n{'class':<24} {'bound fF':>8} {'worst fF':>9} {'summed fF':>10} {'couplings':>9}   worst",
          file=stream)
    for name, (bound, row, summed, count) in by_class.items():
        flag = "  over" if abs(row[4]) > bound else ""
        shown = f"{summed:10.3f}" if name in (SWITCHED, EDGE) else f"{'-':>10}"
        print(f"{name:<24} {bound:8.2f} {row[4]:9.3f} {shown} {count:9d}   "
              f"{' '.join(row[0])} against {' '.join(row[1])}{flag}", file=stream)

    name, p_net, n_net, _, _, delta = worst(rows)
    summed = by_class[SWITCHED][2] + by_class[EDGE][2]
    print(f"\nworst pair = {name} ({p_net} less {n_net}, {delta:.2f} fF)", file=stream)
    if differences:
        coupling = differences[0]
        print(f"worst coupling = {' '.join(coupling[0])} against {' '.join(coupling[1])}, "
              f"{coupling[4]:.2f} fF", file=stream)
    for name, (bound, row, _, _) in by_class.items():
        print(f"worst {name} = {' '.join(row[0])} against {' '.join(row[1])}, "
              f"{row[4]:.3f} fF (bound {bound:g} fF)", file=stream)
    print(f"{SUMMED} = {summed:.3f} fF (bound {SWITCHED_FF:g} fF)", file=stream)
    return over_limits(rows, differences, by_class, nets)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: balance.py NETLIST [SUBCIRCUIT]", file=sys.stderr)
        return 2
    name = argv[2] if len(argv) == 3 else INT1.subcircuit
    if name not in BLOCKS:
        print(f"balance.py: no net lists for {name}", file=sys.stderr)
        return 2
    try:
        over = report(argv[1], BLOCKS[name])
    except BalanceError as error:
        print(f"balance.py: {error}", file=sys.stderr)
        return 1
    if over:
        for line in over:
            print(f"balance.py: {line}", file=sys.stderr)
        return 1
    print(f"balance: every pair within {TOTAL_FF:g} fF and every class within its bound")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
