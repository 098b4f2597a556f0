# Tests of the reduced extraction

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import reduce as reduction  # noqa: E402


def reduced(name, instances=None):
    """The reduced netlist of a case, read back as instances by name of their nets."""
    text, summary = reduction.reduce_netlist((CASES / name).read_text(), name, instances)
    subcircuit, mos, units, wires = reduction.parse(text)
    return subcircuit, mos, units, wires, summary


def device(mos, nets):
    found = [entry for entry in mos if entry["nets"] == nets]
    assert len(found) == 1, f"{nets}: {len(found)} instances"
    return found[0]["numbers"]


def test_fingers_in_both_orientations_merge():
    subcircuit, mos, units, wires, summary = reduced("reduce_fingers.spice")
    assert subcircuit == ("core", ["inp", "out", "tail", "vbp", "vdd", "vss"])
    pair = device(mos, ["out", "inp", "tail", "vss"])
    assert pair["w"] == pytest.approx(30e-6)
    assert pair["l"] == pytest.approx(0.65e-6)
    assert pair["ng"] == 3
    # the reversed finger's source area is the merged device's drain area
    assert pair["ad"] == pytest.approx(1.9e-12 * 3)
    assert pair["as"] == pytest.approx(3.4e-12 * 2 + 1.9e-12)
    assert pair["pd"] == pytest.approx(10.3e-6 * 3)
    assert pair["ps"] == pytest.approx(20.6e-6 * 2 + 10.3e-6)


def test_pmos_orientation_follows_first_finger():
    _, mos, _, _, _ = reduced("reduce_fingers.spice")
    source = device(mos, ["vdd", "vbp", "out", "vdd"])
    assert source["ng"] == 2
    assert source["w"] == pytest.approx(19e-6)
    assert source["ad"] == pytest.approx(3.2e-12 * 2)
    assert source["as"] == pytest.approx(1.8e-12 * 2)


def test_other_length_stays_apart():
    _, mos, _, _, _ = reduced("reduce_fingers.spice")
    short = device(mos, ["out", "vbp", "vdd", "vdd"])
    assert short["l"] == pytest.approx(0.5e-6)
    assert short["ng"] == 1


def test_dummies_on_one_net_dropped():
    _, mos, units, _, summary = reduced("reduce_fingers.spice")
    assert summary["mos"] == 8 and summary["mos_dropped"] == 2 and summary["mos_kept"] == 3
    assert all(len(set(entry["nets"])) > 1 for entry in mos)
    assert summary["units"] == 3 and summary["units_kept"] == 2
    assert all(unit["nets"] == ["out", "tail"] for unit in units)


def test_wiring_capacitors_kept_between_merged_nets():
    _, _, _, wires, summary = reduced("reduce_fingers.spice")
    assert [(wire["nets"], wire["farad"]) for wire in wires] == [
        (["out", "tail"], pytest.approx(2.5e-15)), (["out", "vss"], pytest.approx(1.2e-14)),
        (["inp", "vdd"], pytest.approx(3.3e-16))]
    assert summary["wiring_farad"] == pytest.approx(2.5e-15 + 1.2e-14 + 3.3e-16)


def test_totals_kept():
    _, source_mos, _, source_wires = reduction.parse((CASES / "reduce_fingers.spice").read_text())
    _, mos, _, wires, _ = reduced("reduce_fingers.spice")
    active = [entry for entry in source_mos if len(set(entry["nets"])) > 1]
    for names in (("w",), ("ad", "as"), ("pd", "ps")):
        before = sum(entry["numbers"][name] for entry in active for name in names)
        after = sum(entry["numbers"][name] for entry in mos for name in names)
        assert after == pytest.approx(before), names

    # junction area and perimeter on each net
    def on_net(devices, net, drain_name, source_name):
        total = 0.0
        for entry in devices:
            drain, _, source, _ = entry["nets"]
            total += entry["numbers"][drain_name] * (drain == net) + entry["numbers"][source_name] * (source == net)
        return total

    for net in ("out", "tail", "vdd"):
        for names in (("ad", "as"), ("pd", "ps")):
            assert on_net(mos, net, *names) == pytest.approx(on_net(active, net, *names)), (net, names)
    assert sum(wire["farad"] for wire in wires) == pytest.approx(sum(wire["farad"] for wire in source_wires))


def test_instances_deal_fingers():
    _, mos, _, _, summary = reduced("reduce_fingers.spice", instances={"inp": 2})
    pair = [entry for entry in mos if entry["nets"][1] == "inp"]
    assert sorted(entry["numbers"]["ng"] for entry in pair) == [1, 2]
    assert sum(entry["numbers"]["w"] for entry in pair) == pytest.approx(30e-6)
    assert sum(entry["numbers"]["ad"] + entry["numbers"]["as"] for entry in pair) == pytest.approx(
        2 * 1.9e-12 + 2 * 3.4e-12 + 2 * 1.9e-12)
    assert summary["mos_kept"] == 4


def test_instances_as_many_as_fingers_keep_each():
    _, mos, _, _, summary = reduced("reduce_fingers.spice", instances={"inp": 3})
    pair = [entry for entry in mos if entry["nets"][1] == "inp"]
    assert [entry["numbers"]["ng"] for entry in pair] == [1, 1, 1]
    assert summary["mos_kept"] == 5


def test_instances_option_checked(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "reduce.py"), str(CASES / "reduce_fingers.spice"),
                           "--out", str(tmp_path / "reduced.spice"), "--instances", "inp=0"],
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert "expected NET=COUNT" in done.stderr


@pytest.mark.parametrize("case, message", [
    ("reduce_unreadable.spice", "line 4: 'R0 a b 1k' can't be read"),
    ("reduce_unknown_device.spice", "line 4: device 'rppd' is not one that the reduction knows"),
    ("reduce_no_subcircuit.spice", "no .subckt in the netlist"),
])
def test_bad_netlists_fail_clearly(case, message, tmp_path):
    with pytest.raises(reduction.NetlistError, match=message.replace("(", r"\(").replace(".", r"\.")):
        reduction.reduce_netlist((CASES / case).read_text())
    out = tmp_path / "reduced.spice"
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "reduce.py"), str(CASES / case), "--out", str(out)],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert message in done.stderr
    assert not out.exists()


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "reduce.py"), str(tmp_path / "none.spice"),
                           "--out", str(tmp_path / "reduced.spice")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "No such file" in done.stderr


def test_garbled_parameter_fails():
    text = ".subckt core a b vss\nX0 a b vss vss sg13_hv_nmos w=10x l=0.65u\n.ends core\n"
    with pytest.raises(reduction.NetlistError, match="line 2: '10x' is not a number"):
        reduction.reduce_netlist(text)


def test_missing_ends_fails():
    text = ".subckt core a b vss\nX0 a b vss vss sg13_hv_nmos w=10u l=0.65u\n"
    with pytest.raises(reduction.NetlistError, match="has no .ends"):
        reduction.reduce_netlist(text)
