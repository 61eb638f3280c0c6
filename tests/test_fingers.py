"""Tests of peacap.fingers: an extracted netlist's fingers joined into devices."""

import re

import pytest

from peacap import fingers

NETLIST = """* core, extracted by Magic
.subckt core A B G VSS
X1 A G B VSS sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=2u pre_layout=0
X2 B G A VSS sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=10u l=2u pre_layout=0
X3 A G B VSS sg13_hv_nmos ad=0.5p pd=1u as=0.25p ps=0.5u w=5u l=2u pre_layout=0
X4 A B B VSS sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=2u pre_layout=0
X5 A G B VSS sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=4u pre_layout=0
X6 A B cap_cmim l=8.945u w=8.945u
Cw0 A B 1e-15
.ends core
"""


def device(text, name):
    line = re.search(rf"(?m)^{name} .*$", text)
    assert line, f"{name} is missing"
    words = line.group(0).split()
    return words[1:5], dict(w.split("=") for w in words[6:])


def test_parallel_fingers_join_with_drain_and_source_kept_apart():
    merged = fingers.merge(NETLIST)
    nodes, params = device(merged, "X1")
    assert nodes == ["A", "G", "B", "VSS"]
    assert params["w"] == "25u" and params["ng"] == "3" and params["l"] == "2u"
    # X2 is turned round: its source area (7p) is on A, the first finger's drain
    assert params["ad"] == "8.5p" and params["as"] == "8.25p"
    assert params["pd"] == "11u" and params["ps"] == "10.5u"
    assert params["pre_layout"] == "0"
    assert not re.search(r"(?m)^X[23] ", merged)


def test_other_gate_or_length_stays_apart_and_the_rest_is_copied():
    merged = fingers.merge(NETLIST)
    assert device(merged, "X4")[1]["w"] == "1u"
    assert device(merged, "X5")[1]["l"] == "4u"
    assert "X6 A B cap_cmim l=8.945u w=8.945u" in merged
    assert "Cw0 A B 1e-15" in merged and ".subckt core A B G VSS" in merged
    assert len(re.findall(r"(?m)^X\d+ .*sg13_hv", merged)) == 3


@pytest.mark.parametrize("broken, message", [
    (NETLIST.replace("w=5u", "w=5q"), "cannot read"),
    (NETLIST.replace(" w=5u", ""), "has no w"),
    ("* empty\n.subckt core A\n.ends core\n", "no sg13_hv"),
])
def test_garbled_or_missing_input_fails(broken, message):
    with pytest.raises(fingers.FingerError, match=message):
        fingers.merge(broken)


def test_missing_file_fails(tmp_path):
    assert fingers.main(["fingers", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
