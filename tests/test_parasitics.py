"""Wiring capacitance read from an extracted netlist"""

import pytest

from skitile import parasitics

NETLIST = """* cell, extracted by Magic
.subckt cell D G S B
X0 S G D B sky130_fd_pr__nfet_01v8 w=4 l=0.15
C0 D S 1.5f
C1 S D 0.25f
C2 G B 300a
C3 D G 1e-15
.ends
.subckt other D S
C0 D S 9f
.ends
"""


def test_couplings_add_up_in_either_order():
    found = parasitics.couplings(NETLIST, "cell")
    print(found)
    assert parasitics.between(found, "D", "S") == pytest.approx(1.75e-15)
    assert parasitics.between(found, "S", "D") == pytest.approx(1.75e-15)
    assert parasitics.between(found, "G", "S") == 0


def test_net_total_takes_every_other_net():
    found = parasitics.couplings(NETLIST, "cell")
    assert parasitics.on(found, "G") == pytest.approx(1.3e-15)


def test_only_the_named_subcircuit():
    assert parasitics.between(parasitics.couplings(NETLIST, "other"), "D", "S") == pytest.approx(9e-15)


@pytest.mark.parametrize("line, words", [
    ("C4 D S 1.2x", "no number"),
    ("C4 D S", "no capacitor"),
    ("C4 D D 1f", "to itself"),
    ("C4 D S nan", "no number"),
])
def test_garbled_line_fails(line, words):
    with pytest.raises(parasitics.ParasiticsError, match=words):
        parasitics.couplings(NETLIST.replace("C3 D G 1e-15", line), "cell")


def test_missing_subcircuit_fails():
    with pytest.raises(parasitics.ParasiticsError, match="no subcircuit nocell"):
        parasitics.couplings(NETLIST, "nocell")
