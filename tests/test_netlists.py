# ============================================================================
# test_netlists.py  consistency of the hand-written netlists
# ============================================================================

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"


def ringamp_parameters(path, instance):
    """The name=value parameters of one ringamp instance, as a dict."""
    match = re.search(rf"^{instance}\s.*\bringamp\b(.*)$", Path(path).read_text(), re.MULTILINE)
    if not match:
        raise LookupError(f"{path}: no ringamp instance {instance}")
    return dict(re.findall(r"(\w+)=(\S+)", match.group(1)))


# ----------------------------------------------------------------------------
# Top-plate replicas
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("replica, netlist", [("xrep1", "int1.spice"), ("xrep2", "integrator.spice")])
def test_replica_matches_its_integrator(replica, netlist):
    own = ringamp_parameters(SPICE / netlist, "xampp")
    assert ringamp_parameters(SPICE / "refgen.spice", replica) == own
    assert ringamp_parameters(SPICE / netlist, "xampn") == own


def test_replicas_differ_from_each_other():
    # int2's ringamp has its own sizes, so one replica cannot stand for both
    assert ringamp_parameters(SPICE / "refgen.spice", "xrep1") != ringamp_parameters(SPICE / "refgen.spice", "xrep2")


def test_missing_instance_fails(tmp_path):
    (tmp_path / "refgen.spice").write_text(".subckt refgen vcm vtop1 vtop2 vdd vss\n.ends\n")
    with pytest.raises(LookupError):
        ringamp_parameters(tmp_path / "refgen.spice", "xrep1")


def test_parameters_read_in_any_order(tmp_path):
    (tmp_path / "a.spice").write_text("xampp in out on onb vdd vss  ringamp wn1=16 ln1=2\n")
    (tmp_path / "b.spice").write_text("xrep1 in out on onb vdd vss  ringamp ln1=2 wn1=16\n")
    (tmp_path / "c.spice").write_text("xrep1 in out on onb vdd vss  ringamp ln1=1 wn1=16\n")
    assert ringamp_parameters(tmp_path / "a.spice", "xampp") == ringamp_parameters(tmp_path / "b.spice", "xrep1")
    assert ringamp_parameters(tmp_path / "a.spice", "xampp") != ringamp_parameters(tmp_path / "c.spice", "xrep1")


@pytest.mark.parametrize("instance", ["xamp2", "xamp6", "xamp7", "xamp8"])
def test_block_bench_takes_int2_ringamp(instance):
    own = ringamp_parameters(SPICE / "integrator.spice", "xampp")
    assert ringamp_parameters(ROOT / "benches" / "ringamp.sp", instance) == own


@pytest.mark.parametrize("instance", ["xamp1", "xamp3", "xamp4", "xamp5"])
def test_block_bench_takes_int1_ringamp(instance):
    own = ringamp_parameters(SPICE / "int1.spice", "xampp")
    assert ringamp_parameters(ROOT / "benches" / "ringamp.sp", instance) == own
    assert own != ringamp_parameters(SPICE / "integrator.spice", "xampp")


# ----------------------------------------------------------------------------
# Harness variant
# ----------------------------------------------------------------------------

def harness_body(path):
    """Netlist lines of a harness, comments and the clock source left out."""
    return [line for line in Path(path).read_text().splitlines()
            if line.strip() and not line.startswith("*") and not line.startswith("vclock")]


def test_duty_harness_differs_only_in_its_clock():
    benches = ROOT / "benches"
    assert harness_body(benches / "harness_duty.inc") == harness_body(benches / "harness.inc")
    clock = [line for line in (benches / "harness_duty.inc").read_text().splitlines()
             if line.startswith("vclock")]
    assert len(clock) == 1 and "duty" in clock[0]


def test_duty_decks_include_the_variant():
    benches = ROOT / "benches"
    for name in ("function", "settling"):
        variant = (benches / f"{name}_duty.sp").read_text()
        assert ".include benches/harness_duty.inc" in variant
        assert ".include benches/harness.inc" not in variant
        own = [line for line in variant.splitlines()[1:] if not line.startswith("*")]
        base = [line for line in (benches / f"{name}.sp").read_text().splitlines()[1:]
                if not line.startswith("*")]
        assert own == [line.replace("harness.inc", "harness_duty.inc") for line in base]
