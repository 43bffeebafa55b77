"""ngspice runs outside sign-off: corners, headers and threads"""

import pytest

from conftest import ROOT
from saket import sim

LIMITS = ROOT / "signoff" / "vco.limits.toml"


def test_corners_come_from_the_limits():
    corners = sim.corners(LIMITS)
    assert list(corners) == ["typical", "slow", "fast"]
    assert corners["slow"]["params"] == {"ind_scale": 1.02, "ind_rloss": 12.0}


def test_header_carries_every_condition():
    text = sim.corner_header(sim.corners(LIMITS)["slow"], [ROOT / "benches" / "board.spice"])
    print(text)
    for line in (".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs",
                 ".temp 85", ".param vdd=1.08", ".option klu", ".param ind_scale=1.02", ".param ind_rloss=12.0",
                 f'.include "{ROOT / "benches" / "board.spice"}"'):
        assert line + "\n" in text


def test_typical_passives_by_default():
    text = sim.corner_header(sim.corners(LIMITS)["typical"])
    assert ".lib cornerRES.lib res_typ\n" in text and ".lib cornerCAP.lib cap_typ\n" in text


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the corners"),
    ("name = 'x'\n", "has no [[corner]]"),
    ("[[corner]\nname = 'x'\n", "cannot read the corners"),
])
def test_unusable_limits_fail(text, message, tmp_path):
    path = tmp_path / "x.limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sim.SimulationError) as raised:
        sim.corners(path)
    assert message in str(raised.value)


def test_one_thread(tmp_path):
    # ngspice's OpenMP device loading takes two threads unless num_threads is set before the models load
    sim.spiceinit(tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[0] == "set num_threads=1"
    assert any(line.startswith("osdi") for line in lines[1:])


def test_extract_gives_magic_netlist():
    path = sim.extract(ROOT, "signoff/vco.toml", "vco")
    text = path.read_text()
    assert ".subckt vco vdd vss outp outn tune_p tune_n b0 b1 b2 en" in text
    assert "sg13_lv_nmos" in text


def test_extract_of_an_unknown_cell_fails():
    with pytest.raises(sim.SimulationError) as raised:
        sim.extract(ROOT, "signoff/vco.toml", "nocell")
    print(raised.value)
    assert "signoff extract signoff/vco.toml nocell failed" in str(raised.value)
