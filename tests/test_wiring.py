# Tests of the macro wiring on the schematic

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import wiring  # noqa: E402

LEAF = """* leaf
.subckt leaf a b vss
xm1 a g vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1 as=1 pd=1 ps=1
xr1 g b vss sky130_fd_pr__res_high_po w=0.69 l=8
.ends leaf
"""

TOP = """* top
.subckt top in out vss
xcap in mid sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xone mid inner vss leaf
xtwo inner out vss leaf
.ends top
"""

FLAT = """* top, extracted
.subckt top in out vss
X0 in mid sky130_fd_pr__cap_mim_m3_1 w=25 l=25
C0 in vss 1e-15
C1 mid vss 2e-15
C2 xone_g vss 4e-15
C3 xone_g inner 8e-15
C4 xtwo_g in 16e-15
C5 a_12_34# vss 32e-15
C6 xone_g xtwo_g 64e-15
C7 in
+ out 128e-15
.ends top
"""

LEAF_EXTRACTED = """* leaf, extracted
.subckt leaf a b vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
C0 a vss 0.5e-15
C1 b vss 100e-15
C2 g vss 1e-15
.ends leaf
"""


def hierarchy():
    return wiring.Hierarchy({"top": TOP, "leaf": LEAF}, top="top")


def test_instances_and_nets_of_a_schematic():
    body = wiring.subcircuit(TOP, "top")
    assert wiring.ports(body) == ["in", "out", "vss"]
    assert wiring.instances(body)[1] == ("xone", ["mid", "inner", "vss"], "leaf")
    assert wiring.nets(body) == {"in", "out", "vss", "mid", "inner"}


def test_flat_nets_are_found_on_their_level():
    tree = hierarchy()
    assert tree.locate("mid") == ("top", "mid")
    assert tree.locate("xone_g") == ("xone", "g")
    assert tree.locate("xtwo_g") == ("xtwo", "g")
    assert tree.locate("xone_a") is None
    assert tree.locate("a_12_34#") is None


def test_a_capacitor_to_a_top_net_lands_on_the_leaf_port():
    tree = hierarchy()
    assert tree.place("xone_g", "inner") == ("xone", "g", "b")
    assert tree.place("inner", "xone_g") == ("xone", "b", "g")
    assert tree.place("xtwo_g", "in") is None
    assert tree.place("xone_g", "xtwo_g") is None


def test_flat_capacitors_are_carried_and_the_rest_counted():
    placed, carried, left_out = wiring.map_flat(hierarchy(), FLAT)
    print(placed)
    assert placed["top"] == [("in", "vss", 1e-15), ("mid", "vss", 2e-15), ("in", "out", 128e-15)]
    assert placed["xone"] == [("g", "vss", 4e-15), ("g", "b", 8e-15)]
    assert carried == pytest.approx(143e-15)
    assert left_out == pytest.approx(112e-15)


def test_wired_schematic_adds_cards_before_each_end():
    text, carried, left_out = wiring.wired_schematic(hierarchy(), FLAT)
    print(text)
    assert "cwire_2 in out 1.28e-13\n* " not in text
    top = wiring.subcircuit(text, "top")
    assert "cwire_2 in out 1.28e-13" in top and top.rstrip().endswith(".ends top")
    leaf = wiring.subcircuit(text, "leaf")
    assert "cwire_0 g vss 4e-15" in leaf and "cwire_1 g b 8e-15" in leaf
    assert carried == pytest.approx(143e-15)


def test_pin_wiring_takes_off_the_leaf_share():
    tree = wiring.Hierarchy({"top": TOP.replace("xtwo inner out vss leaf", "xtwo inner out vss other"),
                             "leaf": LEAF}, top="top")
    flat = FLAT.replace("C7 in\n+ out", "C7 mid\n+ vss")
    totals, left_out = wiring.pin_wiring(tree, flat.replace("C1 mid", "C1 in"), LEAF_EXTRACTED, "leaf")
    print(totals, left_out)

    # in-vss holds 1 + 2 fF, of which the leaf's port a (on mid) takes nothing
    assert totals[("in", "vss")] == pytest.approx(3e-15)
    assert ("mid", "vss") not in totals
    assert left_out > 0


def test_pin_wiring_clips_at_zero_and_subtracts_mapped_ports():
    top = """* top
.subckt top in out vss
xone in out vss leaf
.ends top
"""
    flat = """.subckt top in out vss
C0 in vss 2e-15
C1 out vss 50e-15
.ends top
"""
    tree = wiring.Hierarchy({"top": top, "leaf": LEAF}, top="top")
    totals, _ = wiring.pin_wiring(tree, flat, LEAF_EXTRACTED, "leaf")
    assert totals[("in", "vss")] == pytest.approx(1.5e-15)
    assert totals[("out", "vss")] == 0.0


@pytest.mark.parametrize("flat,message", [(FLAT.replace("2e-15", "2f"), "garbled"),
                                          (FLAT.replace("2e-15", "-2e-15"), "positive"),
                                          (FLAT.replace("C1 mid vss 2e-15", "C1 mid vss"), "garbled"),
                                          (FLAT.replace(".subckt top", ".subckt tops"), "0 definitions"),
                                          (FLAT + FLAT, "2 definitions")])
def test_garbled_extraction_fails(flat, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.map_flat(hierarchy(), flat)


def test_wrong_port_count_fails():
    with pytest.raises(wiring.WiringError, match="connects 2 nets"):
        wiring.Hierarchy({"top": TOP.replace("xone mid inner vss leaf", "xone mid inner leaf"), "leaf": LEAF},
                         top="top")


def test_command_writes_the_hook_and_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setattr(wiring, "TOP", "top")
    monkeypatch.setattr(wiring, "SCHEMATICS", {"top": tmp_path / "top.spice", "leaf": tmp_path / "leaf.spice"})
    (tmp_path / "top.spice").write_text(TOP)
    (tmp_path / "leaf.spice").write_text(LEAF)
    (tmp_path / "flat.spice").write_text(FLAT)
    (tmp_path / "leaf_extracted.spice").write_text(LEAF_EXTRACTED)
    output = tmp_path / "out" / "hook.spice"
    assert wiring.main(["leaf", str(tmp_path / "flat.spice"), str(tmp_path / "leaf_extracted.spice"),
                        str(output)]) == 0
    text = output.read_text()
    print(text)
    assert ".subckt macro_wiring in out vss" in text
    assert "in out 1.28e-13" in text and "in vss 1e-15" in text
    assert wiring.main(["leaf", str(tmp_path / "missing.spice"), str(tmp_path / "leaf_extracted.spice"),
                        str(output)]) == 1
    (tmp_path / "flat.spice").write_text("")
    assert wiring.main(["leaf", str(tmp_path / "flat.spice"), str(tmp_path / "leaf_extracted.spice"),
                        str(output)]) == 1
