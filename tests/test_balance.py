# ============================================================================
# test_balance.py  P/N balance check of int1's extraction
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import balance  # noqa: E402
from balance import BalanceError  # noqa: E402

UNBALANCED = ROOT / "tests" / "cases" / "int1_unbalanced.spice"
EXTRACTED = ROOT / "build" / "extracted" / "int1.spice"


def run_balance(path):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "balance.py"), str(path)],
                          capture_output=True, text=True)


def edited(tmp_path, old, new, count=1):
    text = UNBALANCED.read_text()
    assert old in text
    path = tmp_path / "int1.spice"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.fixture
def balanced(tmp_path):
    """The unbalanced case with cfbtopn back at 15 fF to vss."""
    return edited(tmp_path, "cfbtopn vss 18e-15", "cfbtopn vss 15e-15")


def row(rows, name):
    return next(found for found in rows if found[0] == name)


def planted(tmp_path, source, *lines):
    """A copy of source with capacitor lines added to int1."""
    text = source.read_text()
    end = text.index("\n.ends", text.index(".subckt int1"))
    path = tmp_path / "planted.spice"
    path.write_text(text[:end] + "".join(f"\n{line}" for line in lines) + text[end:])
    return path


def difference(path, pair):
    _, differences = balance.compare(balance.read_couplings(path))
    return next((found[4] for found in differences if found[0] == pair), 0.0)


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, farad", [("4e-15", 4e-15), ("2.5f", 2.5e-15), ("0.3p", 3e-13),
                                         ("1.5fF", 1.5e-15), ("120a", 1.2e-16), (".5e-15", 5e-16)])
def test_value_farad(text, farad):
    assert balance.value_farad(text) == pytest.approx(farad, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2e-1x", "fF", "", "1..2f"])
def test_value_farad_garbled(text):
    with pytest.raises(BalanceError, match="not a capacitance"):
        balance.value_farad(text)


def test_couplings_add_up_and_ignore_devices(balanced):
    couplings = balance.read_couplings(balanced)
    assert couplings[("sump", "vss")] == pytest.approx(10e-15)
    assert couplings[("outn", "sump")] == pytest.approx(1.2e-15)
    assert ("outp", "sump") not in couplings


def test_continuation_lines_and_repeated_pairs(tmp_path):
    path = tmp_path / "int1.spice"
    path.write_text(".subckt int1 a b\nCw0 sump\n+ vss 2e-15\nCw1 vss sump 3e-15\nCw2 sump sump 9e-15\n.ends\n")
    assert balance.read_couplings(path) == {("sump", "vss"): pytest.approx(5e-15)}


def test_twins():
    assert balance.twin("sump") == "sumn"
    assert balance.twin("cfbbotn") == "cfbbotp"
    assert balance.twin("v2p") == "v2n"
    assert balance.twin("xampn_xps") == "xampp_xps"
    assert balance.twin("vss") == "vss"
    assert balance.twin("p2") == "p2"


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def test_totals_known_answer(balanced):
    rows, _ = balance.compare(balance.read_couplings(balanced))
    # 10 fF to vss, 0.5 fF to p2, 1.2 fF to outn, 0.8 fF to sumn
    assert row(rows, "sum")[3:] == pytest.approx((12.5, 12.5, 0.0))
    assert row(rows, "out")[3:] == pytest.approx((12.7, 12.7, 0.0))
    assert abs(balance.worst(rows)[5]) < 1e-9


@pytest.mark.parametrize("heavier, sign", [("sump", 1), ("sumn", -1)])
def test_worst_pair_in_either_order(tmp_path, heavier, sign):
    # one pair 2.5 fF apart, another 1.5 fF apart the other way
    path = edited(tmp_path, "cfbtopn vss 18e-15", "cfbtopn vss 15e-15")
    text = path.read_text().replace(f"{heavier} vss 10e-15", f"{heavier} vss 12.5e-15")
    lighter = "xampn_sp" if sign > 0 else "xampp_sp"
    text = text.replace(f"{lighter} vss 25e-15", f"{lighter} vss 26.5e-15")
    path.write_text(text)
    rows, _ = balance.compare(balance.read_couplings(path))
    name, _, _, _, _, delta = balance.worst(rows)
    assert name == "sum"
    assert delta == pytest.approx(2.5 * sign)
    assert row(rows, "sp")[5] == pytest.approx(-1.5 * sign)
    assert run_balance(path).returncode == 1


def test_balanced_case_passes(balanced):
    done = run_balance(balanced)
    assert done.returncode == 0, done.stderr
    assert "every pair within 2 fF" in done.stdout


def test_case_three_ff_apart_fails():
    done = run_balance(UNBALANCED)
    assert done.returncode == 1
    assert "worst pair = cfbtop (cfbtopp less cfbtopn, -3.00 fF)" in done.stdout
    assert "differ by more than 2 fF" in done.stderr


def test_coupling_that_moves_fails_with_equal_totals(tmp_path):
    # sump trades 2.5 fF to vss for 2.5 fF to p1, so only the couplings differ
    path = edited(tmp_path, "cfbtopn vss 18e-15", "cfbtopn vss 15e-15")
    path.write_text(path.read_text().replace("sump vss 10e-15", "sump vss 7.5e-15\nCw99 sump p1 2.5e-15"))
    rows, differences = balance.compare(balance.read_couplings(path))
    assert row(rows, "sum")[5] == pytest.approx(0.0, abs=1e-9)
    moved = {first: delta for first, _, _, _, delta in differences[:2]}
    assert moved == pytest.approx({("p1", "sump"): 2.5, ("sump", "vss"): -2.5})
    assert run_balance(path).returncode == 1


# ----------------------------------------------------------------------------
# Classes and their bounds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pair, name", [
    (("cfbtopp", "p1"), balance.SWITCHED),
    (("p2d", "sump"), balance.SWITCHED),
    (("rst", "topn"), balance.SWITCHED),
    (("cintopn", "xampn_sn"), balance.SWITCHED),
    (("cinbotp", "p2"), balance.EDGE),
    (("outn", "slewb"), balance.EDGE),
    (("p1", "vinp"), balance.EDGE),
    (("slew", "xampp_x1"), balance.EDGE),
    (("xampp_sp", "xampp_xps"), balance.EDGE),
    (("cinbotp", "p2d"), balance.QUIET),
    (("outp", "rst"), balance.QUIET),
    (("outn", "sump"), balance.QUIET),
    (("cfbtopp", "vtop"), balance.QUIET),
    (("vss", "xampn_sn"), balance.QUIET),
    (("p2", "xampp_sn"), balance.QUIET),
])
def test_coupling_class(pair, name):
    assert balance.coupling_class(pair) == name


def test_switched_bound_holds_the_row_at_ff_hot():
    # Cfb is 4 cells of 7.75 um: 1.778 fF/um2 and 0.03 fF/um at cap low,
    # 2.0 fF/um2 and 0.19 fF/um typical
    cfb_low = 4 * (7.75 ** 2 * 1.778 + 4 * 7.75 * 0.03)
    cfb_typical = 4 * (7.75 ** 2 * 2.0 + 4 * 7.75 * 0.19)
    assert balance.SWITCHED_FF * 1.98 / cfb_low * 1e3 <= 1.0

    # 1.75 fF planted from cfbtopp to p1 read +6.22 mV at tt
    assert 1.75 * 1.8 / cfb_typical * 1e3 == pytest.approx(6.22, rel=0.03)


@pytest.fixture
def base(balanced):
    """The real extraction when it has been made, else the balanced case."""
    return EXTRACTED if EXTRACTED.is_file() else balanced


def test_planted_top_plate_to_phase_line_fails(tmp_path, base):
    # 0.5 fF in the P half alone, about +1.8 mV of offset at tt
    before = difference(base, ("cfbtopp", "p1"))
    assert abs(before) <= balance.SWITCHED_FF
    path = planted(tmp_path, base, "Cplant cfbtopp p1 0.5e-15")
    assert difference(path, ("cfbtopp", "p1")) == pytest.approx(before + 0.5)
    done = run_balance(path)
    assert done.returncode == 1
    assert "top plate to switching couplings differ by more than 0.2 fF" in done.stderr


# Both switching classes take 0.2 fF, so the same plants just inside and just
# outside it serve each.
SWITCHING_PLANTS = [("top plate to switching", pair) for pair in
                    [("cfbtopp", "p1"), ("sumn", "p2d"), ("topp", "rst"), ("cintopn", "xampn_sp")]]
SWITCHING_PLANTS += [("opening edge", pair) for pair in
                     [("outp", "p2"), ("cinbotn", "p1b"), ("vinp", "p1"), ("xampn_xps", "slew"),
                      ("ownp", "xampp_sn")]]


@pytest.mark.parametrize("kind, pair", SWITCHING_PLANTS)
@pytest.mark.parametrize("farad, passes", [(0.19e-15, True), (0.21e-15, False)])
def test_switching_bounds(tmp_path, balanced, kind, pair, farad, passes):
    path = planted(tmp_path, balanced, f"Cplant {pair[0]} {pair[1]} {farad}")
    done = run_balance(path)
    assert (done.returncode == 0) == passes, done.stdout + done.stderr
    if not passes:
        assert f"1 {kind} couplings differ by more than 0.2 fF" in done.stderr


@pytest.mark.parametrize("first, second", [("sump", "vcm"), ("cinbotp", "p2d"), ("outn", "rst"),
                                           ("cfbtopp", "outn")])
@pytest.mark.parametrize("farad, passes", [(1.9e-15, True), (2.1e-15, False)])
def test_quiet_bound(tmp_path, balanced, first, second, farad, passes):
    # each planted net of a half gives the same amount up to vss, so its total holds
    text = balanced.read_text()
    for net in (first, second):
        old = next((line for line in text.splitlines() if line.split()[1:3] == [net, "vss"]), None)
        if old:
            kept = float(old.split()[3]) - farad
            text = text.replace(old, f"{' '.join(old.split()[:3])} {kept}")
    balanced.write_text(text)
    path = planted(tmp_path, balanced, f"Cplant {first} {second} {farad}")
    rows, _ = balance.compare(balance.read_couplings(path))
    assert abs(balance.worst(rows)[5]) < 1e-9
    done = run_balance(path)
    assert (done.returncode == 0) == passes, done.stdout + done.stderr
    if not passes:
        assert "quiet couplings differ by more than 2 fF" in done.stderr
        assert "totals" not in done.stderr


@pytest.mark.parametrize("farad, passes", [(0.975e-15, True), (1.025e-15, False)])
def test_total_bound(tmp_path, balanced, farad, passes):
    # two quiet couplings of sump, each well inside its own bound
    path = planted(tmp_path, balanced, f"Cplant0 sump vcm {farad}", f"Cplant1 sump vdd {farad}")
    done = run_balance(path)
    assert (done.returncode == 0) == passes, done.stdout + done.stderr
    if not passes:
        assert done.stderr.strip() == "balance.py: 1 totals differ by more than 2 fF"


@pytest.mark.parametrize("farad, passes", [(0.095e-15, True), (0.105e-15, False)])
def test_switching_summed_bound(tmp_path, balanced, farad, passes):
    # one coupling of each switching class, each inside 0.2 fF, in either half
    path = planted(tmp_path, balanced, f"Cplant0 cfbtopp p1 {farad}", f"Cplant1 outn p2 {farad}")
    done = run_balance(path)
    assert f"switching, summed = {2 * farad * 1e15:.3f} fF" in done.stdout
    assert (done.returncode == 0) == passes, done.stdout + done.stderr
    if not passes:
        assert done.stderr.strip() == ("balance.py: the switching couplings differ by 0.210 fF summed, "
                                       "more than 0.2 fF")


@pytest.mark.parametrize("larger, smaller, shown", [
    ("cfbtopp p2d", "cintopn p1", "cfbtopp p2d against cfbtopn p2d, 0.090 fF"),
    ("cintopn p1", "cfbtopp p2d", "cintopp p1 against cintopn p1, -0.090 fF"),
])
def test_worst_of_a_class_in_either_order(tmp_path, balanced, larger, smaller, shown):
    path = planted(tmp_path, balanced, f"Cplant0 {larger} 0.09e-15", f"Cplant1 {smaller} 0.06e-15")
    done = run_balance(path)
    assert done.returncode == 0, done.stderr
    assert f"worst top plate to switching = {shown} (bound 0.2 fF)" in done.stdout
    assert "switching, summed = 0.150 fF" in done.stdout


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    done = run_balance(tmp_path / "int1.spice")
    assert done.returncode == 1
    assert "no such netlist" in done.stderr


def test_missing_net_fails(tmp_path):
    path = edited(tmp_path, "xampn_xns", "xampn_xns_0", count=2)
    with pytest.raises(BalanceError, match="xampn_xns"):
        balance.compare(balance.read_couplings(path))
    assert run_balance(path).returncode == 1


def test_garbled_value_fails(tmp_path):
    path = edited(tmp_path, "sump vss 10e-15", "sump vss 10e-1?")
    done = run_balance(path)
    assert done.returncode == 1
    assert "not a capacitance" in done.stderr


def test_other_subcircuit_fails(tmp_path):
    path = edited(tmp_path, ".subckt int1 ", ".subckt int2 ")
    done = run_balance(path)
    assert done.returncode == 1
    assert "no subcircuit int1" in done.stderr


def test_netlist_without_wiring_fails(tmp_path):
    path = tmp_path / "int1.spice"
    path.write_text(".subckt int1 a b\nX0 sump outp sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75\n.ends\n")
    done = run_balance(path)
    assert done.returncode == 1
    assert "no wiring capacitance" in done.stderr


def test_cut_short_netlist_fails(tmp_path, base):
    text = base.read_text()
    path = tmp_path / "int1.spice"
    path.write_text(text[:text.index("\n.ends")])
    done = run_balance(path)
    assert done.returncode == 1
    assert "no .ends" in done.stderr


def test_binary_netlist_fails(tmp_path):
    path = tmp_path / "int1.spice"
    path.write_bytes(bytes(range(256)) * 8)
    done = run_balance(path)
    assert done.returncode == 1
    assert "no subcircuit int1" in done.stderr


def test_net_without_role_fails(tmp_path, balanced):
    path = planted(tmp_path, balanced, "Cplant sump a_120_340# 0.1e-15")
    done = run_balance(path)
    assert done.returncode == 1
    assert "net a_120_340# has no role" in done.stderr


def test_netlist_without_switching_couplings_fails(tmp_path, balanced):
    lines = balanced.read_text().splitlines()
    text = "\n".join(line for line in lines if not (line.startswith("Cw") and " p2 " in line))
    path = tmp_path / "int1.spice"
    path.write_text(text + "\n")
    done = run_balance(path)
    assert done.returncode == 1
    assert "no coupling in class top plate to switching" in done.stderr


def test_unknown_block_fails(balanced):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "balance.py"), str(balanced), "int3"],
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert "no net lists for int3" in done.stderr
