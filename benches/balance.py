#!/usr/bin/env python3
# ============================================================================
# balance.py  P/N capacitance balance of int1's extraction
# ============================================================================
"""Compares every P net of an extracted int1 with its N twin, by total wiring
capacitance and coupling by coupling. Usage: balance.py NETLIST."""

import re
import sys
from pathlib import Path

LIMIT_FF = 2.0
SUBCIRCUIT = "int1"
SHOWN = 8

# nets of one half, without the trailing p or n
HALF_NETS = ["sum", "out", "top", "cintop", "cinbot", "cfbtop", "cfbbot", "own", "cross"]
PORT_NETS = ["vin", "v2"]

# inner nets of each ringamp, as the extraction names them (xampp_x1)
RINGAMPS = ("xampp_", "xampn_")
RINGAMP_NETS = ["x1", "xp", "xn", "xps", "xns", "sn", "sp"]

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


def read_couplings(path):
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
    couplings = {}
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == SUBCIRCUIT
            found = found or inside
            continue
        if keyword == ".ends":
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
        raise BalanceError(f"{path}: no subcircuit {SUBCIRCUIT}")
    if not couplings:
        raise BalanceError(f"{path}: no wiring capacitance in {SUBCIRCUIT}")
    return couplings


# ----------------------------------------------------------------------------
# Twins
# ----------------------------------------------------------------------------

def pairs():
    """Each P net with its N twin, labelled by the name they share."""
    found = [(base, base + "p", base + "n") for base in HALF_NETS]
    found += [(net, RINGAMPS[0] + net, RINGAMPS[1] + net) for net in RINGAMP_NETS]
    return found


def twin(net):
    """The net in the other half's place, or the net itself if it is shared."""
    for base in HALF_NETS + PORT_NETS:
        if net == base + "p":
            return base + "n"
        if net == base + "n":
            return base + "p"
    for own, other in (RINGAMPS, RINGAMPS[::-1]):
        if net.startswith(own):
            return other + net[len(own):]
    return net


def positive(net):
    if net.startswith(RINGAMPS):
        return net.startswith(RINGAMPS[0])
    return twin(net) != net and net.endswith("p")


def leaning(key):
    """How many more P nets than N nets a pair of nets holds."""
    return sum(1 if positive(net) else -1 for net in key if twin(net) != net)


def totals(couplings):
    found = {}
    for (first, second), farad in couplings.items():
        found[first] = found.get(first, 0.0) + farad
        found[second] = found.get(second, 0.0) + farad
    return found


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(couplings):
    """Rows (name, P net, N net, P fF, N fF, P less N fF) for the totals, and
    each coupling of a net of the pairs against its mirror image, as (P pair,
    N pair, P fF, N fF, difference), largest difference first."""
    total = totals(couplings)
    rows = []
    for name, p_net, n_net in pairs():
        missing = [net for net in (p_net, n_net) if net not in total]
        if missing:
            raise BalanceError(f"no capacitance on {' '.join(missing)}: the extraction lacks the net")
        rows.append((name, p_net, n_net, total[p_net] * 1e15, total[n_net] * 1e15,
                     (total[p_net] - total[n_net]) * 1e15))

    # every coupling that touches a net of the pairs, set against its mirror
    named = {net for _, p_net, n_net in pairs() for net in (p_net, n_net)}
    differences = []
    seen = set()
    for key in couplings:
        if not named & set(key):
            continue
        mirrored = tuple(sorted((twin(key[0]), twin(key[1]))))
        first, second = sorted((key, mirrored), key=lambda pair: (-leaning(pair), pair))
        if first in seen:
            continue
        seen.add(first)
        a, b = couplings.get(first, 0.0) * 1e15, couplings.get(second, 0.0) * 1e15
        differences.append((first, second, a, b, a - b))
    differences.sort(key=lambda row: -abs(row[4]))
    return rows, differences


def worst(rows):
    return max(rows, key=lambda row: abs(row[5]))


def report(path, limit=LIMIT_FF, stream=sys.stdout):
    """Prints the comparison and returns the number of rows over the limit."""
    rows, differences = compare(read_couplings(path))
    print(f"{'pair':<8} {'P net':<12} {'N net':<12} {'P fF':>9} {'N fF':>9} {'P-N fF':>8}", file=stream)
    for name, p_net, n_net, p_ff, n_ff, delta in rows:
        flag = "  over" if abs(delta) > limit else ""
        print(f"{name:<8} {p_net:<12} {n_net:<12} {p_ff:9.2f} {n_ff:9.2f} {delta:8.2f}{flag}",
              file=stream)

    print("\nlargest coupling differences", file=stream)
    for (p_pair, n_pair, p_ff, n_ff, delta) in differences[:SHOWN]:
        print(f"{' '.join(p_pair):<26} {p_ff:8.2f}   {' '.join(n_pair):<26} {n_ff:8.2f}   {delta:8.2f}",
              file=stream)

    name, p_net, n_net, _, _, delta = worst(rows)
    coupling = differences[0] if differences else None
    print(f"\nworst pair = {name} ({p_net} less {n_net}, {delta:.2f} fF)", file=stream)
    if coupling:
        print(f"worst coupling = {' '.join(coupling[0])} against {' '.join(coupling[1])}, "
              f"{coupling[4]:.2f} fF", file=stream)
    over = [row for row in rows if abs(row[5]) > limit]
    over += [row for row in differences if abs(row[4]) > limit]
    return len(over)


def main(argv):
    if len(argv) != 2:
        print("usage: balance.py NETLIST", file=sys.stderr)
        return 2
    try:
        over = report(argv[1])
    except BalanceError as error:
        print(f"balance.py: {error}", file=sys.stderr)
        return 1
    if over:
        print(f"balance.py: {over} totals or couplings differ by more than {LIMIT_FF:g} fF", file=sys.stderr)
        return 1
    print(f"balance: every pair within {LIMIT_FF:g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
