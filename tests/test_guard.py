"""Guard-ring check tests"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from blocks.gallery import CELLS
from cases import guard_cases as cases
from saket.checks import guard

ROOT = Path(__file__).resolve().parent.parent


def run(case, folder, **options):
    gds, netlist = case.write(folder)
    print(f"case {case.name}: {gds.name} against {netlist.name} {options or ''}")
    findings = guard.check(gds, netlist, log=print, **options)
    for finding in findings:
        print(f"  finding: {finding}")
    return findings


def only(findings, text):
    """The findings are exactly one, which contains text."""
    assert len(findings) == 1, findings
    assert text in findings[0], findings[0]


# layouts that pass

@pytest.mark.parametrize("make", [
    cases.good_nmos,
    cases.good_pmos,
    cases.nested_pair,
    lambda: cases.nested_rings("p"),
    lambda: cases.labelled_ring("nmos", "vss", "pin"),
    cases.stacked_label,
    cases.good_resistor,
    cases.block,
], ids=["nmos", "pmos", "pair_in_outer_ring", "p_ring_in_n_ring", "pin_label", "label_on_metal5", "resistor",
        "block"])
def test_good_layout_passes(make, tmp_path):
    assert run(make(), tmp_path) == []


# broken rings

def test_missing_inner_ring_gives_a_mixed_hole(tmp_path):
    only(run(cases.nested_pair(inner_nmos_ring=False), tmp_path), "holds both NMOS (10) and PMOS (10)")


def test_ring_with_gap_fails(tmp_path):
    only(run(cases.gap_ring(), tmp_path), "missing or has a gap: 6 gates")


def test_missing_ring_fails(tmp_path):
    only(run(cases.missing_ring(), tmp_path), "NMOS gate in no closed tap ring")


def test_nmos_in_n_ring_fails(tmp_path):
    only(run(cases.wrong_ring("nmos"), tmp_path), "wrong tap type for its 6 NMOS gates, which need a p tap ring")


def test_pmos_in_p_ring_fails(tmp_path):
    only(run(cases.wrong_ring("pmos"), tmp_path), "wrong tap type for its 6 PMOS gates, which need an n tap ring")


def test_innermost_ring_owns_the_gates(tmp_path):
    assert run(cases.nested_rings("p"), tmp_path) == []
    findings = run(cases.nested_rings("n"), tmp_path)
    only(findings, "is the wrong tap type for its 6 NMOS gates")
    assert findings[0].startswith("n ring"), findings


def test_gate_of_neither_type_fails(tmp_path):
    findings = run(cases.nmos_in_well(), tmp_path)
    assert any("neither type (NWell without pSD): 6 gates" in finding for finding in findings), findings


def test_floating_ring_fails(tmp_path):
    only(run(cases.floating_ring(), tmp_path), "floating")


def test_ring_on_a_signal_net_fails(tmp_path):
    only(run(cases.labelled_ring("nmos", "sub"), tmp_path), "tied to sub, which is not a ground name")


def test_p_ring_on_the_supply_fails(tmp_path):
    only(run(cases.labelled_ring("nmos", "vdd"), tmp_path), "tied to vdd, which is not a ground name (vss)")


def test_label_on_unconnected_metal5_leaves_the_ring_floating(tmp_path):
    only(run(cases.stacked_label(connected=False), tmp_path), "floating")


def test_extra_ground_and_supply_names(tmp_path):
    ground = cases.labelled_ring("nmos", "gnd")
    only(run(ground, tmp_path), "tied to gnd")
    assert run(ground, tmp_path, grounds=("vss", "gnd")) == []
    supply = cases.labelled_ring("pmos", "vcc")
    only(run(supply, tmp_path), "tied to vcc, which is not a supply name (vdd)")
    assert run(supply, tmp_path, supplies=("vdd", "vcc")) == []


# gate counts

def test_no_gates_fails(tmp_path):
    only(run(cases.no_gates(), tmp_path), "no MOS gate or rppd body in no_gates")


@pytest.mark.parametrize("fingers", [5, 3], ids=["one_more", "one_less"])
def test_schematic_count_one_off_fails(fingers, tmp_path):
    only(run(cases.nmos_count(fingers), tmp_path), f"6 gates (6 NMOS, 0 PMOS) but the schematic has {fingers + 2}")


# one grid step either side of a limit

def test_gate_one_step_inside_or_outside_the_hole(tmp_path):
    assert run(cases.gate_at_hole_edge(cases.STEP), tmp_path) == []
    only(run(cases.gate_at_hole_edge(-cases.STEP), tmp_path), "gate meeting tap diffusion")


def test_gate_one_step_clear_of_or_under_the_ring_psd(tmp_path):
    assert run(cases.gate_at_psd_edge(cases.STEP), tmp_path) == []
    only(run(cases.gate_at_psd_edge(-cases.STEP), tmp_path), "pSD covers only part of it")


def test_gap_closed_by_an_abutting_patch_or_left_one_step_open(tmp_path):
    assert run(cases.gap_ring(patch=0), tmp_path) == []
    only(run(cases.gap_ring(patch=cases.STEP), tmp_path), "missing or has a gap")


# rppd bodies and their rings

def test_resistor_ring_gap_just_wider_than_the_activ_space_fails(tmp_path):
    width = cases.dbu(cases.rule("Act.b")) + cases.STEP
    only(run(cases.resistor_ring_gap("Activ", width), tmp_path), "rppd body in no closed tap ring")


def test_resistor_ring_implant_gap_of_one_grid_step_fails(tmp_path):
    only(run(cases.resistor_ring_gap("pSD", cases.STEP), tmp_path), "rppd body in no closed tap ring")


def test_resistor_body_half_outside_its_ring_fails(tmp_path):
    findings = run(cases.resistor_body_across_ring(), tmp_path)
    only(findings, "the body crosses it: 1 rppd body within")


def test_floating_resistor_ring_fails(tmp_path):
    only(run(cases.labelled_resistor(None), tmp_path), "is floating")


def test_resistor_ring_on_the_supply_fails(tmp_path):
    only(run(cases.labelled_resistor("vdd"), tmp_path), "tied to vdd, which is not a ground name (vss)")


def test_resistor_sharing_a_transistor_ring_fails(tmp_path):
    only(run(cases.resistor_in_nmos_ring(), tmp_path), "rppd bodies need a p ring of their own")


def test_resistor_count_against_the_schematic(tmp_path):
    case = cases.good_resistor()
    for count in (cases.BODIES + 1, cases.BODIES - 1):
        case.spice = cases.deck(case.top, ("rppd", count))
        only(run(case, tmp_path), f"has 4 rppd bodies but the schematic has {count} rppd bodies")


# the block's outer ring

def test_block_passes_as_a_block(tmp_path):
    assert run(cases.block(), tmp_path, block=True) == []


@pytest.mark.parametrize("outside", ["mos", "mim"])
@pytest.mark.parametrize("side", ["left", "right"])
def test_block_device_outside_the_outer_ring(outside, side, tmp_path):
    case = cases.block("block", outside, side)
    assert run(case, tmp_path) == [], "a cell passes without the block option"
    count = 6 if outside == "mos" else 1
    what = "NMOS gates" if outside == "mos" else "MIM plate"
    findings = run(case, tmp_path, block=True)
    only(findings, "block outer ring: the outermost closed ring, p ring")
    finding = findings[0]
    assert f"leaves out {count} of" in finding and f"({count} {what})" in finding, finding


@pytest.mark.parametrize("side", ["left", "right"])
def test_block_outermost_ring_is_the_largest(side, tmp_path):
    """A larger ring beside the block, on either side, is taken as the outermost and leaves out the block."""
    case = cases.block("block", "ring", side)
    findings = run(case, tmp_path, block=True)
    only(findings, "leaves out 10 of 16 devices (6 NMOS gates, 4 rppd bodies)")
    low = float(re.search(r"p ring \((-?[\d.]+),", findings[0]).group(1))
    assert (low > 0) == (side == "right"), findings[0]


def test_block_inner_nmos_ring_missing_fails_only_as_a_block(tmp_path):
    """The outer ring then holds NMOS gates only, which the gate rule accepts."""
    case = cases.block(bare="nmos")
    assert run(case, tmp_path) == []
    only(run(case, tmp_path, block=True), "is the innermost ring of 6 NMOS gates")


def test_block_inner_resistor_ring_missing_fails(tmp_path):
    case = cases.block(bare="resistor")
    only(run(case, tmp_path), "owns 4 rppd bodies within")
    findings = run(case, tmp_path, block=True)
    assert len(findings) == 2 and "is the innermost ring of 4 rppd bodies" in findings[1], findings


def test_block_outer_ring_floating_fails_only_as_a_block(tmp_path):
    case = cases.block("block_floating", outer_net=None)
    assert run(case, tmp_path) == []
    only(run(case, tmp_path, block=True), "is floating")


def test_block_outer_ring_on_the_supply_fails(tmp_path):
    only(run(cases.block("block_vdd", outer_net="vdd"), tmp_path, block=True), "tied to vdd, which is not a ground")


def test_block_without_a_closed_ring_fails(tmp_path):
    findings = run(cases.missing_ring(), tmp_path, block=True)
    assert any("block outer ring: missing_ring has no closed tap ring" in finding for finding in findings), findings


# ring defects cut into the built VCO block

VCO_GDS, VCO_NETLIST = ROOT / "build" / "gds" / "vco.gds", ROOT / "build" / "netlists" / "vco.spice"
WITHIN = re.compile(r"\d+ rppd bod(?:y|ies) within \((-?[\d.]+), (-?[\d.]+); (-?[\d.]+), (-?[\d.]+)\) um")


def need_vco():
    for path in (VCO_GDS, VCO_NETLIST):
        if not path.exists():
            pytest.fail(f"{path} is missing; run make views first")


def test_vco_block_passes_as_a_block(tmp_path):
    need_vco()
    copy = tmp_path / "vco.gds"
    copy.write_bytes(VCO_GDS.read_bytes())
    assert guard.check(copy, VCO_NETLIST, log=print, block=True) == []


@pytest.mark.parametrize("cut", cases.VCO_CUTS, ids=[cut[0] for cut in cases.VCO_CUTS])
def test_vco_ring_defect_is_caught(cut, tmp_path):
    need_vco()
    name, cell, first, defect = cut
    out = tmp_path / f"vco_{name}.gds"
    outer, hole = cases.cut_vco(VCO_GDS, cut, out)
    found = tuple(round(value * 0.001, 1) for value in (outer.left, outer.bottom, outer.right, outer.top))
    moved = any(abs(a - b) > 0.3 for a, b in zip(found, first))
    print(f"{name}: ring of {cell} at {found} um{' (moved from %s)' % (first,) if moved else ''}, cut {defect}")
    findings = guard.check(out, VCO_NETLIST, log=print, block=True)
    for finding in findings:
        print(f"  finding: {finding}")
    if cell == "vco":
        only(findings, "block outer ring: the outermost closed ring")
        return

    # the bodies fall to the outer ring, which both the resistor rule and the block rule report
    assert len(findings) == 2, findings
    assert "rppd bodies need a p ring of their own" in findings[0], findings[0]
    assert findings[1].startswith("block outer ring: p ring") and "is the innermost ring of" in findings[1]
    for finding in findings:
        x1, y1, x2, y2 = (round(float(value) * 1000) for value in WITHIN.search(finding).groups())
        assert hole.contains(cases.db.Point(x1, y1)) and hole.contains(cases.db.Point(x2, y2)), finding


# top cell

def test_two_top_cells(tmp_path):
    case = cases.two_tops()
    with pytest.raises(guard.GuardError, match="2 top cells"):
        run(case, tmp_path)
    assert run(case, tmp_path, top="two_tops") == []
    with pytest.raises(guard.GuardError, match="no cell no_such_cell"):
        run(case, tmp_path, top="no_such_cell")


# unusable input

def test_missing_gds(tmp_path):
    gds, netlist = cases.good_nmos().write(tmp_path)
    gds.unlink()
    print(f"missing {gds.name}")
    with pytest.raises(guard.GuardError, match="no file"):
        guard.check(gds, netlist)


@pytest.mark.parametrize("damage", ["random", "truncated"])
def test_garbled_gds(damage, tmp_path):
    gds, netlist = cases.good_nmos().write(tmp_path)
    if damage == "random":
        cases.garbled_gds(gds)
    else:
        gds, netlist = cases.truncated_gds(cases.good_nmos(), tmp_path)
    print(f"{damage} bytes in {gds.name}")
    with pytest.raises(guard.GuardError, match="cannot read"):
        guard.check(gds, netlist)


def test_missing_schematic(tmp_path):
    gds, netlist = cases.good_nmos().write(tmp_path)
    netlist.unlink()
    print(f"missing {netlist.name}")
    with pytest.raises(guard.GuardError, match="schematic: no file"):
        guard.check(gds, netlist)


def test_garbled_schematic(tmp_path):
    gds, netlist = cases.good_nmos().write(tmp_path)
    cases.garbled_gds(netlist)
    print(f"random bytes in {netlist.name}")
    with pytest.raises(guard.GuardError, match="schematic"):
        guard.check(gds, netlist)


def test_schematic_without_mos_or_rppd(tmp_path):
    gds, netlist = cases.good_nmos().write(tmp_path)
    netlist.write_text(cases.ONLY_MIM)
    print("schematic with a capacitor only")
    with pytest.raises(guard.GuardError, match="no MOS or rppd device"):
        guard.check(gds, netlist)


def test_schematic_with_passives_only_counts_them(tmp_path):
    netlist = tmp_path / "passive.spice"
    netlist.write_text(cases.NO_MOS)
    print("schematic with one rppd and one cap_cmim")
    assert guard.schematic_devices(netlist, "passive") == ("passive", {"nmos": 0, "pmos": 0, "rppd": 1, "mim": 1})


@pytest.mark.parametrize("key, value", [("ng", "{nf}"), ("ng", "2.5"), ("m", "two"), ("m", "0")])
def test_unparsable_finger_count(key, value, tmp_path):
    case = cases.good_nmos()
    case.spice = cases.bad_value(case.top, key, value)
    gds, netlist = case.write(tmp_path)
    print(f"schematic with {key}={value}")
    with pytest.raises(guard.GuardError, match=f"{key}="):
        guard.check(gds, netlist)


# schematic reading

def test_counts_through_the_hierarchy(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(cases.HIERARCHY)
    print("core: three leaves, each 3 * 2 NMOS and 2 PMOS fingers and one rppd, plus one MOS of each type")
    core = {"nmos": 19, "pmos": 7, "rppd": 3, "mim": 0}
    assert guard.schematic_devices(netlist, "core") == ("core", core)
    assert guard.schematic_devices(netlist, "other") == ("core", core)
    assert guard.schematic_devices(netlist, "leaf") == ("leaf", {"nmos": 6, "pmos": 2, "rppd": 1, "mim": 0})


def test_multiplier_on_an_own_subcircuit_is_refused(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(cases.HIERARCHY.replace("Xleaf3 a b leaf", "Xleaf3 a b leaf m=2"))
    print("core with m=2 on a leaf instance")
    with pytest.raises(guard.GuardError, match="xleaf3 has m=2 on subcircuit leaf"):
        guard.schematic_devices(netlist, "core")


def test_top_subcircuit_by_cell_name_only_when_several_roots(tmp_path):
    netlist = tmp_path / "roots.spice"
    netlist.write_text(cases.TWO_ROOTS)
    print("two uninstantiated subcircuits")
    assert guard.schematic_devices(netlist, "first") == ("first", {"nmos": 2, "pmos": 0, "rppd": 0, "mim": 0})
    assert guard.schematic_devices(netlist, "second") == ("second", {"nmos": 0, "pmos": 3, "rppd": 0, "mim": 0})
    with pytest.raises(guard.GuardError, match="2 top subcircuits"):
        guard.schematic_devices(netlist, "third")


# gallery cells

@pytest.mark.parametrize("name", list(CELLS))
def test_gallery_cell_passes(name):
    gds, netlist = ROOT / "build" / "gds" / f"{name}.gds", ROOT / "build" / "netlists" / f"{name}.spice"
    for path in (gds, netlist):
        if not path.exists():
            pytest.fail(f"{path} is missing; run make views first")
    print(f"gallery cell {name} against its xschem netlist")
    assert guard.check(gds, netlist, log=print) == []


# command line

def cli(*args):
    command = [sys.executable, "-m", "saket.checks.guard", *map(str, args)]
    print("running", " ".join(command[1:]))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(done.stdout, done.stderr)
    return done.returncode, done.stdout.splitlines()


def test_cli_pass_fail_and_error(tmp_path):
    gds, netlist = cases.good_nmos().write(tmp_path)
    code, lines = cli(gds, "--schematic", netlist)
    assert code == 0 and lines[-1].startswith("GUARD PASS good_nmos: 6 gates")

    gds, netlist = cases.floating_ring().write(tmp_path)
    code, lines = cli(gds, "--schematic", netlist)
    assert code == 1 and lines[-1] == "GUARD FAIL 1 findings"
    assert sum(line.startswith("finding: ") for line in lines) == 1

    code, lines = cli(gds, "--schematic", tmp_path / "none.spice")
    assert code == 2 and lines[-1].startswith("GUARD ERROR schematic: no file")

    code, lines = cli(gds)
    assert code == 2 and lines[-1].startswith("GUARD ERROR")


def test_cli_repeated_names_and_top(tmp_path):
    gds, netlist = cases.labelled_ring("nmos", "gnd").write(tmp_path)
    code, lines = cli(gds, "--schematic", netlist, "--ground", "vss", "--ground", "gnd", "--supply", "vdd")
    assert code == 0 and lines[-1].startswith("GUARD PASS")

    gds, netlist = cases.two_tops().write(tmp_path)
    code, lines = cli(gds, "--schematic", netlist)
    assert code == 2 and "2 top cells" in lines[-1]
    code, lines = cli(gds, "--schematic", netlist, "--top", "two_tops")
    assert code == 0 and lines[-1].startswith("GUARD PASS")


def test_cli_block_option(tmp_path):
    gds, netlist = cases.block("block_floating", outer_net=None).write(tmp_path)
    code, lines = cli(gds, "--schematic", netlist)
    assert code == 0 and lines[-1].startswith("GUARD PASS block_floating")
    code, lines = cli(gds, "--schematic", netlist, "--block")
    assert code == 1 and lines[-1] == "GUARD FAIL 1 findings"
    assert any(line.startswith("finding: p ring") and "is floating" in line for line in lines), lines
