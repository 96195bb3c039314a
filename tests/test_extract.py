import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import extract  # noqa: E402


def box_layout(length, width, insets=(1.05, 1.05, 1.05, 1.05), marker=True):
    """An isolbox ring of the given outer size; insets are the ring's left, bottom, right and top widths."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("well")
    outer = db.DBox(0, 0, length, width)
    left, bottom, right, top = insets
    inner = db.DBox(left, bottom, length - right, width - top)
    ring = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
    cell.shapes(layout.layer(31, 0)).insert(ring)
    if marker:
        cell.shapes(layout.layer(99, 31)).insert(ring)
    cell.shapes(layout.layer(32, 0)).insert(db.DBox(0.4, 0.4, length - 0.4, width - 0.4))
    return layout, cell


def test_known_box():
    layout, cell = box_layout(8.0, 6.0)
    [well] = extract.isolated_wells(layout, cell)
    assert well["l"] == pytest.approx(8.0)
    assert well["w"] == pytest.approx(6.0)
    assert well["area"] == pytest.approx(5.9 * 3.9)
    assert extract.check_well(well) == pytest.approx(5.9 * 3.9)


def test_length_is_along_x():
    layout, cell = box_layout(6.0, 8.0)
    [well] = extract.isolated_wells(layout, cell)
    assert (well["l"], well["w"]) == pytest.approx((6.0, 8.0))


def test_within_three_percent_passes():
    layout, cell = box_layout(8.0, 6.0, insets=(1.05, 1.05, 1.1, 1.05))
    [well] = extract.isolated_wells(layout, cell)
    assert well["area"] == pytest.approx(5.85 * 3.9)
    extract.check_well(well)


def test_over_three_percent_fails():
    layout, cell = box_layout(8.0, 6.0, insets=(1.05, 1.05, 1.3, 1.05))
    [well] = extract.isolated_wells(layout, cell)
    with pytest.raises(extract.ExtractionError, match="4.4 %"):
        extract.check_well(well)


def test_wide_ring_on_the_other_axis_fails():
    layout, cell = box_layout(8.0, 6.0, insets=(1.05, 1.05, 1.05, 1.3))
    [well] = extract.isolated_wells(layout, cell)
    with pytest.raises(extract.ExtractionError):
        extract.check_well(well)


def test_well_without_marker_fails():
    layout, cell = box_layout(8.0, 6.0, marker=False)
    with pytest.raises(extract.ExtractionError, match="no isolbox marker"):
        extract.isolated_wells(layout, cell)


def test_two_wells_are_told_apart():
    layout, cell = box_layout(8.0, 6.0)
    other, _ = box_layout(10.0, 7.0)
    for index in other.layer_indexes():
        info = other.get_info(index)
        shapes = db.Region(other.top_cell().begin_shapes_rec(index))
        cell.shapes(layout.layer(info)).insert(shapes.moved(20000, 0))
    wells = sorted(extract.isolated_wells(layout, cell), key=lambda well: well["l"])
    assert [well["l"] for well in wells] == pytest.approx([8.0, 10.0])
    assert [well["w"] for well in wells] == pytest.approx([6.0, 7.0])


EXT = """tech ihp-sg13g2
scale 1000 1 0.5
node "a" 3 175.7 592 1340 m2 0 0
equiv "vdd" "isolbox_ring_0"
substrate "vss" 0 0 -684 816 m1 0 0
device msubckt sg13_lv_nmos 548 400 549 401 l=26 w=600 "bulkin" "g" 52 0 "bulkin" 600 40800,1336 "d" 600 40800,1336
device msubckt sg13_lv_nmos 2548 400 2549 401 l=26 w=600 "bulkout" "g" 52 0 "s" 600 40800,1336 "d" 600 40800,1336
"""


def test_read_ext(tmp_path):
    path = tmp_path / "cell.ext"
    path.write_text(EXT)
    scale, substrate, aliases, devices = extract.read_ext(str(path))
    assert scale == pytest.approx(0.005)
    assert substrate == "vss"
    assert aliases["isolbox_ring_0"] == "vdd"
    assert [device["bulk"] for device in devices] == ["bulkin", "bulkout"]
    assert (devices[1]["x"], devices[1]["y"]) == (2548, 400)


def test_bulk_of_the_device_inside_the_well(tmp_path):
    path = tmp_path / "cell.ext"
    path.write_text(EXT)
    scale, _, _, devices = extract.read_ext(str(path))
    layout, cell = box_layout(8.0, 6.0)
    [well] = extract.isolated_wells(layout, cell)
    # the first device sits at (2.74, 2.0) um, inside, the second at (12.74, 2.0) um, outside
    assert extract.well_nets(well, scale, devices, layout) == "bulkin"
    swapped = list(reversed(devices))
    assert extract.well_nets(well, scale, swapped, layout) == "bulkin"


def test_two_bulk_nets_in_one_well_fail(tmp_path):
    path = tmp_path / "cell.ext"
    path.write_text(EXT.replace("2548 400 2549", "748 400 749"))
    scale, _, _, devices = extract.read_ext(str(path))
    layout, cell = box_layout(8.0, 6.0)
    [well] = extract.isolated_wells(layout, cell)
    with pytest.raises(extract.ExtractionError, match="bulkin"):
        extract.well_nets(well, scale, devices, layout)


def test_garbled_ext_fails(tmp_path):
    path = tmp_path / "cell.ext"
    path.write_text(EXT.replace("scale 1000 1 0.5\n", ""))
    with pytest.raises(extract.ExtractionError, match="scale"):
        extract.read_ext(str(path))
    path.write_text(EXT + "device msubckt sg13_lv_nmos 1 2\n")
    with pytest.raises(extract.ExtractionError, match="unread device"):
        extract.read_ext(str(path))


def test_garbled_spice_fails(tmp_path):
    path = tmp_path / "magic.spice"
    path.write_text(".subckt cell a b\nC0 a b 1f\n.param x=1\n.ends\n")
    with pytest.raises(extract.ExtractionError, match="unread line"):
        extract.read_magic_spice(str(path))


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(extract.ExtractionError, match="no subcircuit"):
        extract.ports_of(str(path), "cell")
    path.write_text(".subckt cell a b\n+ c\n.ends\n")
    assert extract.ports_of(str(path), "cell") == ["a", "b", "c"]


def test_missing_layout_fails(tmp_path):
    schematic = tmp_path / "cell.sp"
    schematic.write_text(".subckt cell a\n.ends\n")
    (tmp_path / "out.spice").write_text("* netlist of an earlier layout\n")
    code = extract.main([str(tmp_path / "none.gds"), str(schematic), "cell", str(tmp_path / "out.spice")])
    assert code == 1
    assert not (tmp_path / "out.spice").exists()


def test_isolated_device_end_to_end(tmp_path):
    gds = tmp_path / "isonmos.gds"
    subprocess.run([sys.executable, os.path.join(ROOT, "layout", "isolated.py"), str(gds)], check=True)
    schematic = tmp_path / "isonmos.sp"
    schematic.write_text(".subckt isonmos d g s vdd vss\n.ends\n")
    output = tmp_path / "isonmos.spice"
    assert extract.main([str(gds), str(schematic), "isonmos", str(output)]) == 0
    lines = output.read_text().splitlines()
    assert lines[1] == ".subckt isonmos d g s vdd vss"
    devices = [line.split() for line in lines if line.startswith("X")]
    assert [words[1:6] for words in devices] == [["d", "g", "s", "s", "sg13_lv_nmos"]]
    assert "xisolbox1 s vdd vss isolbox l=6.000u w=7.000u" in lines
    wiring = sum(float(line.split()[3].rstrip("f")) for line in lines if line.startswith("C"))
    assert 1.0 < wiring < 10.0


def test_fixed_order_does_not_depend_on_magic_order():
    # two orders in which Magic wrote the same netlist: capacitors shuffled, their nodes swapped
    first = ["X10 a b vss sg13_lv_nmos w=1u l=0.13u", "C0 a b 1f", "X2 b c vss rppd w=0.5u l=2u",
             "C1 vdd a 0", "C2 b vss 0.5f"]
    second = ["C4 vss b 0.5f", "X2 b c vss rppd w=0.5u l=2u", "C7 a vdd 0", "C9 b a 1f",
              "X10 a b vss sg13_lv_nmos w=1u l=0.13u"]
    assert extract.fixed_order(first) == extract.fixed_order(second) == [
        "X2 b c vss rppd w=0.5u l=2u", "X10 a b vss sg13_lv_nmos w=1u l=0.13u",
        "C0 a b 1f", "C1 a vdd 0", "C2 b vss 0.5f"]
