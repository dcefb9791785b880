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
