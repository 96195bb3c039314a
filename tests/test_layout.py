import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import extract  # noqa: E402

PORTS = ["vdd", "vss", "inp", "inn", "xp", "xn", "sp", "sn", "p1", "p1b"]
METAL_TEXTS = {(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25)}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "sampler.gds"
    subprocess.run([sys.executable, os.path.join(ROOT, "layout", "sampler.py"), str(gds)], check=True,
                   capture_output=True)
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def schematic_wells():
    with open(os.path.join(ROOT, "spice", "bootswitch.sp")) as handle:
        text = handle.read()
    wells = []
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if len(words) > 4 and words[4] == "isolbox":
            sizes = dict(word.split("=") for word in words[5:])
            wells.append((float(sizes["l"].rstrip("u")), float(sizes["w"].rstrip("u"))))
    return wells


def test_drawn_wells_match_the_schematic(drawn):
    cell = drawn.top_cell()
    cell.flatten(True)
    wells = extract.isolated_wells(drawn, cell)
    for well in wells:
        extract.check_well(well)
    drawn_sizes = sorted((round(well["l"], 3), round(well["w"], 3)) for well in wells)
    expected = sorted(schematic_wells() * 2)
    assert len(expected) == 6
    assert drawn_sizes == expected


def test_every_port_is_labelled_on_metal(drawn):
    cell = drawn.top_cell()
    labels = set()
    for index in drawn.layer_indexes():
        info = drawn.get_info(index)
        if (info.layer, info.datatype) not in METAL_TEXTS:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text_string)
    assert labels == set(PORTS)



def stimulus(name):
    with open(os.path.join(ROOT, "benches", name)) as handle:
        lines = handle.read().splitlines()
    return [line for line in lines[1:] if not line.lower().startswith(".include")]


def test_core_bench_keeps_the_step_stimulus():
    assert stimulus("core.sp") == stimulus("step.sp")


def test_core_bench_leaves_the_sampler_to_the_configuration():
    with open(os.path.join(ROOT, "benches", "core.sp")) as handle:
        includes = [line.split()[1] for line in handle if line.lower().startswith(".include")]
    assert "spice/sampler.sp" not in includes
    assert "spice/bootswitch.sp" not in includes
    for block in ["mestrack", "clkgen", "holdsw", "ota", "cmfb", "bias"]:
        assert f"spice/{block}.sp" in includes
