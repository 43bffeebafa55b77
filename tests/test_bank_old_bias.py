"""Old-bias study of the capacitor bank, on synthetic inputs"""

import pytest

from characterise import bank_old_bias as study

NETLIST = """* bank
.subckt cap_bank_vco outp outn b0 b1 b2 vmid vdd vss
XMPI0 bias0 b0 vmid vdd sg13_lv_pmos w=4.2u l=0.13u ng=6 m=1
XMPI1 bias1 b1 vmid vdd sg13_lv_pmos w=4.2u l=0.13u ng=6 m=1
XMPI2 bias2 b2 vmid vdd sg13_lv_pmos w=4.2u l=0.13u ng=6 m=1
XMNI0 bias0 b0 vss vss sg13_lv_nmos w=2.8u l=0.13u ng=4 m=1
.ends
"""


def printed(new, old):
    return "\n".join([f"excess_new_{code} = {value}" for code, value in enumerate(new)] +
                     [f"excess_old_{code} = {value}" for code, value in enumerate(old)])


def test_old_copy_moves_only_the_inverter_sources(tmp_path):
    path = tmp_path / "cap_bank_vco.spice"
    path.write_text(NETLIST)
    product, old = study.netlists(path)
    print(old)
    assert product == NETLIST
    assert ".subckt cap_bank_old " in old
    assert old.count(" vdd vdd sg13_lv_pmos") == 3 and " vmid vdd sg13_lv_pmos" not in old
    assert "XMNI0 bias0 b0 vss vss" in old


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(study.StudyError, match="missing"):
        study.netlists(tmp_path / "none.spice")


def test_netlist_without_three_inverters_fails(tmp_path):
    path = tmp_path / "cap_bank_vco.spice"
    path.write_text(NETLIST.replace("XMPI2 bias2 b2 vmid", "XMPI2 bias2 b2 vdd"))
    with pytest.raises(study.StudyError, match="found 2 PMOS inverters"):
        study.netlists(path)


def test_excesses_keep_each_code_in_order():
    new = [-0.25, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    old = [0.369, 0.369, 0.3, 0.369, 0.2, 0.369, 0.369, 0.0]
    found = study.excesses(printed(new, old))
    assert found == {"new": new, "old": old}
    assert max(found["old"]) == 0.369


def test_missing_code_fails():
    text = printed([0.0] * 8, [0.1] * 8).replace("excess_old_5 = 0.1\n", "")
    with pytest.raises(study.StudyError, match=r"old bias at codes \[5\]"):
        study.excesses(text)


def test_garbled_value_counts_as_missing():
    text = printed([0.0] * 8, [0.1] * 8).replace("excess_new_3 = 0.0", "excess_new_3 = nan?")
    with pytest.raises(study.StudyError, match=r"new bias at codes \[3\]"):
        study.excesses(text)


def test_deck_swings_every_node_of_both_banks():
    deck = study.deck(".subckt cap_bank_vco\n.ends", ".subckt cap_bank_old\n.ends")
    for cell in ("new", "old"):
        for node in study.NODES:
            assert f"v(x{cell}.{node})" in deck
    assert "sin(0 0.5 4.035e+08)" in deck and "sin(0 -0.5 4.035e+08)" in deck
