"""Voltage injection into the OTA's common-mode loop"""

import pytest

from characterise import ota_cm_loop as loop

NETLIST = """* two devices of the error amplifier, the sensor and a dummy
.subckt ota vdd vss inp inn outp outn vcm
X1 vcmfb vsense etail vss sg13_lv_nmos w=1u l=1u
X2 etail vsense vcmfb vss sg13_lv_nmos w=1u l=1u
X3 vst vsense vss vss sg13_lv_nmos w=1u l=1u
X4 etail etail etail vss sg13_lv_nmos w=1u l=1u
R1 outp vsense 200k
.ends
"""


def test_only_the_amplifier_gates_move_behind_the_source():
    text, moved = loop.injected(NETLIST)
    print(text)
    assert moved == 2
    assert "X1 vcmfb vsense_g etail vss" in text and "X2 etail vsense_g vcmfb vss" in text
    assert "X3 vst vsense vss vss" in text and "R1 outp vsense 200k" in text
    assert text.index(loop.SOURCE) < text.index(".ends")


@pytest.mark.parametrize("netlist, message", [
    (NETLIST.replace("etail", "tail"), "no MOS with its gate on vsense"),
    (NETLIST + NETLIST.replace("ota", "other"), "no single subcircuit"),
])
def test_unusable_netlist_is_refused(netlist, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.injected(netlist)
