# Current-density check tests

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "current_density.py"
sys.path.insert(0, str(ROOT / "benches"))

import current_density as check  # noqa: E402
from layout_current import Cell, Fingers, Label, LayoutError, Point, solve, terminals  # noqa: E402

M2, M3, VIA2 = (69, 20), (70, 20), (69, 44)
M2_TEXT, M3_TEXT = (69, 5), (70, 5)


def write_gds(path, name, boxes, texts=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for (layer, datatype), box in boxes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    for (layer, datatype), string, x, y in texts:
        top.shapes(layout.layer(layer, datatype)).insert(db.DText(string, x, y))
    layout.write(str(path))
    print("wrote", path, len(boxes), "boxes")
    return path


def write_currents(folder, values, corners=check.CORNERS):
    # values maps a corner to its "name = number" lines
    for corner in corners:
        log = check.log_path(folder, corner)
        log.parent.mkdir(parents=True, exist_ok=True)
        lines = ["branch currents read at 1.8 V and 27 C"]
        lines += [f"{name} = {value}" for name, value in values.get(corner, {}).items()]
        log.write_text("\n".join(lines) + "\n")
    return folder


def via_stack(cuts, wire=2.0):
    # m3 from the label to a row of via2 cuts, then m2 on to the far end
    boxes = [(M3, (0, 0, 10, wire)), (M2, (8, 0, 20, wire))]
    boxes += [(VIA2, (8.2 + 0.4 * k, 0.9, 8.4 + 0.4 * k, 1.1)) for k in range(cuts)]
    return boxes


def run_one(tmp_path, boxes, current, sink=Point("m2", 19.5, 1.0), texts=None):
    write_gds(tmp_path / "probe.gds", "probe", boxes, texts or [(M3_TEXT, "n", 0.5, 1.0)])
    write_currents(tmp_path / "runs", {"tt": {"test_ma": current}, "ss_hot": {"test_ma": current / 2},
                                       "ss_cold": {"test_ma": current / 3}, "ff_cold": {"test_ma": current / 4}})
    lines = []
    path = check.Path("probe", "n", "test_ma", Label("n"), sink)
    passed = check.run(tmp_path, tmp_path / "runs", paths=[path], senses=[], out=lines.append)
    print("\n".join(lines))
    return passed, lines


# Cut counts

def test_via_array_exactly_at_its_limit_passes(tmp_path):
    passed, lines = run_one(tmp_path, via_stack(4), 4 * 0.48)
    assert passed
    assert any("via2      4 cuts   1.9200 mA of   1.9200 mA  100.0%" in line for line in lines)


def test_via_array_one_cut_short_fails(tmp_path):
    passed, lines = run_one(tmp_path, via_stack(3), 4 * 0.48)
    assert not passed
    assert any(line.startswith("  over the limit: probe n via2 3 cuts, 1.9200 mA of 1.4400 mA") for line in lines)


# Widths

def test_width_exactly_at_its_limit_passes(tmp_path):
    boxes = [(M3, (0, 0, 20, 1.0))]
    passed, lines = run_one(tmp_path, boxes, 6.8, sink=Point("m3", 19.9, 0.5), texts=[(M3_TEXT, "n", 0.1, 0.5)])
    assert passed
    assert any("met3    1.000 um   6.8000 mA of   6.8000 mA  100.0%" in line for line in lines)


def test_width_just_under_its_limit_fails(tmp_path):
    boxes = [(M3, (0, 0, 20, 0.995))]
    passed, lines = run_one(tmp_path, boxes, 6.8, sink=Point("m3", 19.9, 0.5), texts=[(M3_TEXT, "n", 0.1, 0.5)])
    assert not passed
    assert any(line.startswith("  over the limit: probe n met3 0.995 um, 6.8000 mA of 6.7660 mA") for line in lines)


def test_block_label_inside_a_parent_is_no_pin(tmp_path):
    # The net still takes its name from the block's label, but no current enters there
    layout = db.Layout()
    layout.dbu = 0.001
    block = layout.create_cell("block")
    for (layer, datatype), box in via_stack(4):
        block.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    block.shapes(layout.layer(*M3_TEXT)).insert(db.DText("n", 0.5, 1.0))
    parent = layout.create_cell("parent")
    parent.insert(db.DCellInstArray(block.cell_index(), db.DTrans(db.DVector(5, 5))))
    layout.write(str(tmp_path / "parent.gds"))
    write_currents(tmp_path / "runs", {corner: {"test_ma": 1.0} for corner in check.CORNERS})
    lines = []
    path = check.Path("parent", "n", "test_ma", Label("n"), Point("m2", 24.5, 6.0))
    assert not check.run(tmp_path, tmp_path / "runs", paths=[path], senses=[], out=lines.append)
    print("\n".join(lines))
    assert any("no label n on net n" in line for line in lines)


def test_label_nearest_another_pin(tmp_path):
    # Two pins n on one wire, the second one beside the pin s
    texts = [(M3_TEXT, "n", 0.5, 1.0), (M3_TEXT, "n", 19.5, 1.0), (M2_TEXT, "s", 18.0, 5.0)]
    boxes = [(M3, (0, 0, 20, 2.0)), (M2, (17, 4, 19, 6))]
    cell = Cell(write_gds(tmp_path / "pins.gds", "pins", boxes, texts), "pins")
    net = cell.net("n")
    assert len(terminals(cell, net, Label("n"))) == 2
    [(layer, x, y, weight)] = terminals(cell, net, Label("n", near="s"))
    print("nearest pin", layer, x, y, weight)
    assert (layer, round(x * cell.dbu, 3), weight) == ("m3", 19.5, 1.0)


# Finger shares

def finger_row(tmp_path):
    # Four nfet fingers of 2 um between five strips, the outer and middle ones on net a
    boxes = [((65, 20), (0, 0, 3.1, 2.0)), ((69, 20), (-0.5, 1.3, 3.6, 1.7))]
    for gate in range(4):
        x = 0.5 + 0.65 * gate
        boxes.append(((66, 20), (x, -0.2, x + 0.15, 2.2)))
    for strip in range(5):
        centre = 0.25 + 0.65 * strip
        boxes += [((66, 44), (centre - 0.085, 0.915, centre + 0.085, 1.085)),
                  ((67, 20), (centre - 0.1, 0.2, centre + 0.1, 1.8)),
                  ((67, 44), (centre - 0.085, 0.915, centre + 0.085, 1.085)),
                  ((68, 20), (centre - 0.15, 0.2, centre + 0.15, 1.8))]
        if strip % 2 == 0:
            boxes.append(((68, 44), (centre - 0.075, 1.425, centre + 0.075, 1.575)))
    return write_gds(tmp_path / "row.gds", "row", boxes, [(M2_TEXT, "a", -0.3, 1.5)])


def test_strips_carry_their_share_of_the_fingers(tmp_path):
    cell = Cell(finger_row(tmp_path), "row")
    net = cell.net("a")
    flow = solve(cell, net, [(Label("a"), 1.0)], Fingers("nfet"))
    strips = sorted((centre.x, current) for cut, count, current, centre in check.via_arrays(flow) if cut == "via1")
    print("via1 currents by strip", strips)
    assert [round(x * cell.dbu, 3) for x, current in strips] == [0.25, 1.55, 2.85]
    assert [current for x, current in strips] == pytest.approx([0.25, 0.5, 0.25], rel=1e-6)


def test_no_pfet_on_an_nfet_row(tmp_path):
    cell = Cell(finger_row(tmp_path), "row")
    with pytest.raises(LayoutError, match="no pfet strips"):
        solve(cell, cell.net("a"), [(Label("a"), 1.0)], Fingers("pfet"))


# IR drop

def test_ir_drop_along_a_narrow_wire(tmp_path):
    # 0.5 mA along 19.95 um of met3 0.1 um wide, 0.047 ohm/sq: 4.688 mV, higher at the fed end
    write_gds(tmp_path / "wire.gds", "wire", [(M3, (0, 0, 20, 0.1))], [(M3_TEXT, "n", 0.025, 0.05)])
    write_currents(tmp_path / "runs", {corner: {"test_ma": 0.5} for corner in check.CORNERS})
    path = check.Path("wire", "n", "test_ma", Point("m3", 19.975, 0.05), Label("n"))
    sense = check.Sense("test wire", "wire", "n", Point("m3", 19.975, 0.05), Label("n"))
    lines = []
    check.run(tmp_path, tmp_path / "runs", paths=[path], senses=[sense], out=lines.append)
    print("\n".join(lines))
    found = [line for line in lines if line.startswith("IR drop of test wire")]
    assert len(found) == 1
    drop = float(found[0].split(": ")[1].split(" mV")[0])
    assert drop == pytest.approx(0.5e-3 * 0.047 * 19.95 / 0.1 * 1e3, rel=0.02)


# Worst corner

@pytest.mark.parametrize("low, high", [("tt", "ff_cold"), ("ff_cold", "tt")])
def test_worst_corner_in_both_orders(tmp_path, low, high):
    values = {corner: {"test_ma": 1.0} for corner in check.CORNERS}
    values[low]["test_ma"] = 0.9
    values[high]["test_ma"] = 1.3
    readings = check.read_currents(write_currents(tmp_path, values))
    assert check.worst_currents(readings, ["test_ma"]) == {"test_ma": (1.3, high)}


# Missing and garbled inputs

def test_missing_net_fails(tmp_path):
    write_gds(tmp_path / "probe.gds", "probe", via_stack(4), [(M3_TEXT, "n", 0.5, 1.0)])
    write_currents(tmp_path / "runs", {corner: {"test_ma": 1.0} for corner in check.CORNERS})
    lines = []
    path = check.Path("probe", "absent", "test_ma", Label("absent"), Point("m2", 19.5, 1.0))
    assert not check.run(tmp_path, tmp_path / "runs", paths=[path], senses=[], out=lines.append)
    print("\n".join(lines))
    assert any("no label absent" in line for line in lines)


def test_missing_gds_fails(tmp_path):
    write_currents(tmp_path / "runs", {corner: {"test_ma": 1.0} for corner in check.CORNERS})
    lines = []
    path = check.Path("absent", "n", "test_ma", Label("n"), Point("m2", 19.5, 1.0))
    assert not check.run(tmp_path, tmp_path / "runs", paths=[path], senses=[], out=lines.append)
    print("\n".join(lines))
    assert any("cannot read" in line for line in lines)


@pytest.mark.parametrize("text", ["test_ma = 1.9x\n", "test_ma = nan\n", "test_ma = -1.2\n",
                                  "test_ma = 1.2\ntest_ma = 1.3\n", "test_ma = 1.2\n"])
def test_garbled_currents_log_fails(tmp_path, text):
    # The last case lacks the line with the supply and temperature
    with pytest.raises(check.CheckError):
        check.read_log(text if text == "test_ma = 1.2\n" else "branch currents read at 1.8 V and 27 C\n" + text,
                       "case")


def test_missing_corner_and_current_fail(tmp_path):
    write_currents(tmp_path, {corner: {"test_ma": 1.0} for corner in check.CORNERS}, corners=check.CORNERS[:3])
    with pytest.raises(check.CheckError, match="ff_cold"):
        check.read_currents(tmp_path)
    write_currents(tmp_path, {corner: {"other_ma": 1.0} for corner in check.CORNERS})
    with pytest.raises(check.CheckError, match="no current test_ma"):
        check.worst_currents(check.read_currents(tmp_path), ["test_ma"])


def test_command_ends_with_fail_on_a_garbled_log(tmp_path):
    write_currents(tmp_path, {corner: {"core_ma": "4.0.1"} for corner in check.CORNERS})
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "--layout", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert "core_ma reads '4.0.1'" in done.stdout
    assert done.stdout.strip().splitlines()[-1] == "current density: fail"
