import pytest

from volute import netlist
from volute.netlist import NetlistError

TEXT = open("tests/cases/two_level.sp").read()


def test_flatten_names_nets_as_ngspice_does():
    devices = netlist.flatten(TEXT, "upper", "x9", ["top_p", "top_q", "0"])
    found = {path: (model, terminals) for path, model, terminals in devices}
    assert set(found) == {"x9.x1.xq1", "x9.x1.xm1", "x9.x2.xq1", "x9.x2.xm1"}
    assert found["x9.x1.xq1"] == ("npn13g2", {"c": "top_p", "b": "x9.mid", "e": "x9.x1.t", "bn": "0"})
    assert found["x9.x2.xm1"][1] == {"d": "x9.x2.t", "g": "top_q", "s": "0", "b": "0"}


def test_limit_expressions():
    devices = netlist.flatten(TEXT, "upper", "x9", ["top_p", "top_q", "0"])
    expressions = netlist.limit_expressions(devices)
    assert ("x9.x1.xq1", "v(top_p)-v(x9.x1.t)") in expressions["npn"]
    # source and bulk are both ground, so five distinct pairs remain
    assert len([e for path, e in expressions["lv"] if path == "x9.x1.xm1"]) == 5


def test_flatten_rejects_wrong_port_count():
    with pytest.raises(NetlistError, match="ports"):
        netlist.flatten(TEXT, "upper", "x9", ["a", "b"])


def test_flatten_rejects_missing_subcircuit():
    with pytest.raises(NetlistError, match="not in the netlist"):
        netlist.flatten(TEXT, "lower", "x9", ["a", "b", "0"])


def test_unclosed_subcircuit_fails():
    with pytest.raises(NetlistError, match="not closed"):
        netlist.parse_subcircuits(".subckt a p q\nx1 p q b\n")


def test_strip_subcircuits():
    stripped = netlist.strip_subcircuits(TEXT, ["leaf"])
    assert "leaf a b" not in stripped
    assert ".subckt upper" in stripped


def test_internal_nets():
    assert netlist.internal_nets(TEXT, "upper") == ["mid"]
    assert netlist.internal_nets(TEXT, "leaf") == ["t"]


def test_keep_instances_keeps_wires_of_reached_nets():
    text = TEXT + """
.subckt top p q vss
xa p m1 vss leaf
xb m1 m2 vss leaf
xw_m1 m1 vss cparasitic c=5f
xw_m2 m2 vss cparasitic c=5f
.ends top
"""
    part = netlist.keep_instances(text, "top", ["xa"], "top_part")
    assert part.splitlines()[0] == ".subckt top_part p q vss"
    assert "xa p m1 vss leaf" in part
    assert "xb" not in part
    assert "xw_m1" in part and "xw_m2" not in part


def test_keep_instances_rejects_unknown_instance():
    with pytest.raises(NetlistError, match="no instance"):
        netlist.keep_instances(TEXT, "upper", ["x7"], "part")
