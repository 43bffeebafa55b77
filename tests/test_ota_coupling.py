"""OTA coupling, half against half"""

import pytest

from characterise import ota_coupling as coupling

NETLIST = """* coupling of both halves
C1 d1p outp 30f
C2 outn d1n 0.0031p
C3 d1p tail 4f
C4 d1n etail 2f
C5 outp outn 1e-15
C6 d1p outp 1.5f
"""


def test_capacitors_sum_between_each_pair_of_nets():
    found = coupling.couplings(NETLIST)
    assert found[("d1p", "outp")] == pytest.approx(31.5)
    assert found[("d1n", "outn")] == pytest.approx(3.1)
    assert found[("outn", "outp")] == pytest.approx(1.0)


@pytest.mark.parametrize("text, here, there", [(NETLIST, 31.5, 3.1),
                                                (NETLIST.replace("C1 d1p outp 30f", "C1 d1n outn 40f"), 1.5, 43.1)])
def test_halves_are_set_side_by_side_larger_first(text, here, there):
    rows = coupling.uneven(coupling.couplings(text))
    print(rows)
    net, other, first, partner, its_other, second = rows[0]
    assert {net, other} == {"d1p", "outp"} and {partner, its_other} == {"d1n", "outn"}
    assert (first, second) == (pytest.approx(here), pytest.approx(there))
    assert ("d1p", "tail", 4.0, "d1n", "tail", 0.0) in rows
    assert sum({row[0], row[1]} == {"d1p", "outp"} for row in rows) == 1
    assert not any({row[0], row[1]} == {"outp", "outn"} for row in rows)


@pytest.mark.parametrize("text, message", [("C1 d1p outp\n", "not a capacitor with a value"),
                                           ("C1 d1p outp 3x\n", "not a capacitor with a value"),
                                           ("R1 a b 1k\n", "no capacitor")])
def test_unusable_netlist_is_refused(text, message):
    with pytest.raises(coupling.CouplingError, match=message):
        coupling.couplings(text)
