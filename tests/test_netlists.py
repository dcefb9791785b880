# ============================================================================
# test_netlists.py  consistency of the hand-written netlists
# ============================================================================

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"


def joined_lines(path):
    """The netlist's text with continuation lines joined to their own."""
    return re.sub(r"\n\+", " ", Path(path).read_text())


def ringamp_parameters(path, instance, subcircuit="ringamp"):
    """The name=value parameters of one instance of subcircuit, as a dict."""
    match = re.search(rf"^{instance}\s.*\b{subcircuit}\b(.*)$", joined_lines(path), re.MULTILINE)
    if not match:
        raise LookupError(f"{path}: no {subcircuit} instance {instance}")
    return dict(re.findall(r"(\w+)=(\S+)", match.group(1)))


def subcircuit_body(path, name):
    """The ports, default parameters and element lines of one subcircuit."""
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", joined_lines(path),
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise LookupError(f"{path}: no subcircuit {name}")
    header = match.group(1).split()
    ports = [word for word in header if "=" not in word]
    defaults = dict(word.split("=") for word in header if "=" in word)
    elements = [line.split() for line in match.group(2).splitlines() if line.startswith("x")]
    return ports, defaults, elements


def replica_defaults():
    _, defaults, _ = subcircuit_body(SPICE / "refgen.spice", "replica")
    return {name: float(value) for name, value in defaults.items()}


def full_ringamp(netlist):
    """The parameters of an integrator's own ringamp, defaults filled in."""
    _, defaults, _ = subcircuit_body(SPICE / "ringamp.spice", "ringamp")
    return {name: float(value) for name, value in {**defaults, **ringamp_parameters(netlist, "xampp")}.items()}


def series_ends(pairs):
    """The two ends of a chain of two-terminal pieces, and its inner nodes.
    Anything but one unbroken chain fails."""
    degree = {}
    for pair in pairs:
        for node in pair:
            degree[node] = degree.get(node, 0) + 1
    ends = sorted(node for node, count in degree.items() if count == 1)
    inner = {node for node, count in degree.items() if count == 2}
    if len(ends) != 2 or len(inner) != len(pairs) - 1 or len(degree) != len(pairs) + 1:
        raise AssertionError(f"not one chain: {pairs}")
    return set(ends), inner


# ----------------------------------------------------------------------------
# Top-plate replicas
# ----------------------------------------------------------------------------

REPLICAS = [("xrep1", SPICE / "int1.spice"), ("xrep2", SPICE / "integrator.spice")]


@pytest.mark.parametrize("replica, netlist", REPLICAS)
def test_replica_follows_its_integrator(replica, netlist):
    own = full_ringamp(netlist)
    taken = {name: float(value) for name, value in
             ringamp_parameters(SPICE / "refgen.spice", replica, "replica").items()}
    for name in ("wn5", "lrsp", "lrsn"):
        assert taken[name] == own[name], name
    for name in ("wn2", "ln2"):
        assert taken.get(name, replica_defaults()[name]) == own[name], name
    ratio = taken["ratio"]
    assert ratio > 1
    assert taken["wn1"] / taken["ln1"] * ratio == pytest.approx(own["wn1"] / own["ln1"], rel=1e-3)
    assert taken["wp1"] / taken["lp1"] * ratio == pytest.approx(own["wp1"] / own["lp1"], rel=1e-3)
    assert ringamp_parameters(netlist, "xampn") == ringamp_parameters(netlist, "xampp")


def test_replicas_differ_from_each_other():
    # int2's ringamp has its own sizes, so one replica cannot stand for both
    first = ringamp_parameters(SPICE / "refgen.spice", "xrep1", "replica")
    second = ringamp_parameters(SPICE / "refgen.spice", "xrep2", "replica")
    assert first != second


def test_replica_has_the_ringamp_devices():
    """Each ringamp device is in the replica as itself or as a chain of copies
    in series (xmn3a to xmn3d), of its model and gate, between its own nets."""
    ports, _, devices = subcircuit_body(SPICE / "ringamp.spice", "ringamp")
    replica_ports, _, copies = subcircuit_body(SPICE / "refgen.spice", "replica")
    assert replica_ports == ports
    nets = {node for device in devices for node in device[1:-1] if "=" not in node}
    found = set()
    for name, *terminals in devices:
        model = next(word for word in terminals if word.startswith("sky130"))
        chain = [copy for copy in copies if re.fullmatch(rf"{name}[a-h]?", copy[0])]
        assert chain, name
        found |= {copy[0] for copy in chain}
        if "res_" in model:
            ends = {terminals[0], terminals[1]}
            pairs = [(copy[1], copy[2]) for copy in chain]
            assert all(copy[3] == terminals[2] and copy[4] == model for copy in chain), name
        else:
            ends = {terminals[0], terminals[2]}
            pairs = [(copy[1], copy[3]) for copy in chain]
            assert all(copy[2] == terminals[1] and copy[4] == terminals[3] and copy[5] == model
                       for copy in chain), name
        chain_ends, inner = series_ends(pairs)
        assert chain_ends == ends, name
        assert not inner & (nets | set(ports)), name
    assert found == {copy[0] for copy in copies}


def test_replica_missing_a_device_fails(tmp_path):
    text = (SPICE / "refgen.spice").read_text()
    (tmp_path / "refgen.spice").write_text(re.sub(r"^xmn3c .*\n", "", text, flags=re.MULTILINE))
    _, _, copies = subcircuit_body(tmp_path / "refgen.spice", "replica")
    chain = [(copy[1], copy[3]) for copy in copies if re.fullmatch(r"xmn3[a-h]?", copy[0])]
    with pytest.raises(AssertionError):
        series_ends(chain)


@pytest.mark.parametrize("instance, netlist", [("xsum1", SPICE / "int1.spice"),
                                                ("xsum2", SPICE / "integrator.spice")])
def test_refgen_bench_takes_each_integrators_ringamp(instance, netlist):
    own = ringamp_parameters(netlist, "xampp")
    assert ringamp_parameters(ROOT / "benches" / "refgen.sp", instance) == own


def test_missing_instance_fails(tmp_path):
    (tmp_path / "refgen.spice").write_text(".subckt refgen vcm vtop1 vtop2 vdd vss\n.ends\n")
    with pytest.raises(LookupError):
        ringamp_parameters(tmp_path / "refgen.spice", "xrep1", "replica")


def test_parameters_read_in_any_order(tmp_path):
    (tmp_path / "a.spice").write_text("xampp in out on onb vdd vss  ringamp wn1=16 ln1=2\n")
    (tmp_path / "b.spice").write_text("xrep1 in out on onb vdd vss  ringamp ln1=2\n+ wn1=16\n")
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
