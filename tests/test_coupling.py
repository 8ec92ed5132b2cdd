import pytest

from layout.coupling import coupling, value

NETLIST = """* test netlist
.subckt top A B C VSS
X1 A B VSS rppd w=1u l=2u
Cw0 A B 0.4f
Cw1 B A 2e-16
Cw2 A VSS 12.5f
Cw3 C VSS
+ 3.0e-15
Cw4 A C 1.5e-17
.ends top
"""


def test_coupling_sums_both_orders():
    total, between = coupling(NETLIST.splitlines(), ["A", "B", "C"])
    assert between[("A", "B")] == pytest.approx(0.6)
    assert between[("A", "C")] == pytest.approx(0.015)
    assert between[("B", "C")] == 0.0
    assert total["A"] == pytest.approx(13.115)
    assert total["C"] == pytest.approx(3.015)


def test_net_without_capacitor_fails():
    with pytest.raises(ValueError, match="no capacitor on D"):
        coupling(NETLIST.splitlines(), ["A", "D"])


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="cannot read the value"):
        coupling(["Cw0 A B 1x5f"], ["A", "B"])


@pytest.mark.parametrize("text, farads", [("1.5f", 1.5e-15), ("2e-16", 2e-16), ("3P", 3e-12)])
def test_values(text, farads):
    assert value(text) == pytest.approx(farads)
