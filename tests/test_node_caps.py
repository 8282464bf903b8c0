import pytest

from octant.node_caps import farads, node_capacitance

NETLIST = """* extracted

.subckt top a b vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 a vss 1.5e-14
Cw1 a b 2.5f
C2 b vss 0.004p
c3 vss b 1000a
.ends
""".splitlines()


def test_node_capacitance_known_sums():
    parts = node_capacitance(NETLIST, ["a", "b"])
    assert sum(parts["a"].values()) == pytest.approx(17.5)
    assert parts["a"] == pytest.approx({"vss": 15.0, "b": 2.5})
    assert sum(parts["b"].values()) == pytest.approx(2.5 + 4.0 + 1.0)
    assert parts["b"]["vss"] == pytest.approx(5.0)


def test_node_capacitance_net_without_capacitors():
    assert node_capacitance(NETLIST, ["x"]) == {"x": {}}


def test_farads_suffixes():
    assert farads("12.4f") == pytest.approx(12.4e-15)
    assert farads("1e-15") == pytest.approx(1e-15)


@pytest.mark.parametrize("line", ["Cw9 a vss 1.2ff", "Cw9 a vss", "Cw9 a vss fF"])
def test_node_capacitance_garbled_line_raises(line):
    with pytest.raises(ValueError):
        node_capacitance([line], ["a"])
