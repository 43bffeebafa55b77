"""Netlist reading and the nets on transistor terminals"""

import pytest

from conftest import ROOT
from saket import netlist

CASES = ROOT / "tests" / "cases" / "netlist"


def test_hierarchy_names_inner_nets_by_path():
    # ground (0) is left out, continuation lines are joined, and the resistor adds nothing
    nets = netlist.terminal_nets(CASES / "hierarchy.spice", "top")
    print(nets)
    assert nets == ["en", "outn", "outp", "tail", "vdd", "vss", "x2.bias", "x2.en_b"]


def test_flat_extraction_gives_the_same_nets():
    nets = netlist.terminal_nets(CASES / "flat.spice", "TOP")
    print(nets)
    assert nets == ["en", "outn", "outp", "tail", "vdd", "vss", "x2_bias", "x2_en_b"]


def test_ports_and_instance_nets_are_kept():
    circuits = netlist.read_netlist(CASES / "hierarchy.spice")
    assert circuits.ports["pair"] == ["outp", "outn", "tail", "vdd", "vss"]
    assert circuits["top"][1].nets == ["en", "tail", "vdd", "vss"]
    assert circuits["pair"][2].params == {"w": "6u", "l": "0.13u", "ng": "1", "m": "1"}


@pytest.mark.parametrize("case, top, message", [
    ("hierarchy.spice", "vco", "has no subcircuit vco"),
    ("three_terminals.spice", "top", "xm1 has 3 terminals"),
    ("no_mos.spice", "top", "holds no MOS terminal under top"),
    ("wrong_count.spice", "top", "x1 gives 2 nets to the 3 ports of leaf"),
    ("unclosed.spice", "top", "ends inside subcircuit top"),
    ("missing.spice", "top", "no file"),
])
def test_unusable_netlist_fails(case, top, message):
    with pytest.raises(netlist.NetlistError) as raised:
        netlist.terminal_nets(CASES / case, top)
    print(raised.value)
    assert message in str(raised.value)
