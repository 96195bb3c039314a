import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
TECH = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
DECK = TECH / "drc" / "rule_decks" / "layers_def.drc"
MAP = TECH / "sg13g2.map"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def gds(folder, shapes, name="case.gds", base=True):
    """Boxes in um on (layer, datatype); base adds a tie and a Metal1 patch so the required layers are present."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    if base:
        shapes = [(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1)), (METAL1, (0, -300, 0.2, -299.8)), *shapes]
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / name
    layout.write(str(path))
    return path


def rules(path, *extra):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), *extra], cwd=ROOT, capture_output=True, text=True)
    lines = {line.split()[0]: line for line in done.stdout.splitlines() if line.split() and "." in line.split()[0]}
    return done, lines


def lines_pair(layer, width, gap, run, x=10, y=10):
    return [(layer, (x, y, x + width, y + run)), (layer, (x + width + gap, y, x + 2 * width + gap, y + run))]


def measured(line):
    return float(line.split(": ")[1].split()[0])


@pytest.mark.parametrize("gap, verdict, code", [(19, "pass", 0), (21, "VIOLATION", 1)])
def test_tie_distance(tmp_path, gap, verdict, code):
    done, lines = rules(gds(tmp_path, [(ACTIV, (1 + gap - 1, 0, 1 + gap, 1))]))
    assert done.returncode == code, done.stdout + done.stderr
    assert verdict in lines["LU.b"]
    assert float(lines["LU.b"].split("tie ")[1].split()[0]) == pytest.approx(gap, abs=0.02)


def test_nwell_area_needs_no_tie(tmp_path):
    done, lines = rules(gds(tmp_path, [(ACTIV, (60, 0, 61, 1)), (NWELL, (55, -5, 66, 6))]))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "no N+ area" in lines["LU.b"]


@pytest.mark.parametrize("order", [1, -1])
def test_tie_distance_reports_the_farthest_area(tmp_path, order):
    areas = [(ACTIV, (14, 0, 16, 1)), (ACTIV, (-18, 0, -16, 1))][::order]
    done, lines = rules(gds(tmp_path, areas))
    assert done.returncode == 0, done.stdout + done.stderr
    assert float(lines["LU.b"].split("tie ")[1].split()[0]) == pytest.approx(18, abs=0.02)


@pytest.mark.parametrize("rule, layer, width, gap, run, code", [
    ("M1.e", METAL1, 0.4, 0.21, 2, 1),
    ("M1.e", METAL1, 0.4, 0.23, 2, 0),
    ("M2.e", METAL2, 0.5, 0.23, 2, 1),
    ("M2.e", METAL2, 0.5, 0.25, 2, 0),
    ("M3.f", METAL3, 11, 0.59, 11, 1),
    ("M3.f", METAL3, 11, 0.61, 11, 0),
    ("TM2.bR", TOPMETAL2, 6, 4.9, 60, 1),
    ("TM2.bR", TOPMETAL2, 6, 5.1, 60, 0),
])
def test_wide_metal_space(tmp_path, rule, layer, width, gap, run, code):
    done, lines = rules(gds(tmp_path, lines_pair(layer, width, gap, run)))
    assert done.returncode == code, done.stdout + done.stderr
    assert measured(lines[rule]) == pytest.approx(gap, abs=1e-3)
    assert ("VIOLATION" in lines[rule]) == bool(code)


def test_narrow_lines_and_short_runs_are_exempt(tmp_path):
    shapes = lines_pair(METAL1, 0.3, 0.19, 5) + lines_pair(METAL1, 0.4, 0.19, 1, y=30)
    done, lines = rules(gds(tmp_path, shapes))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "none within" in lines["M1.e"]


@pytest.mark.parametrize("order", [1, -1])
def test_wide_space_reports_the_least(tmp_path, order):
    pairs = [lines_pair(METAL2, 0.5, 0.3, 2), lines_pair(METAL2, 0.5, 0.26, 2, y=30)][::order]
    done, lines = rules(gds(tmp_path, pairs[0] + pairs[1]))
    assert done.returncode == 0, done.stdout + done.stderr
    assert measured(lines["M2.e"]) == pytest.approx(0.26, abs=1e-3)


def test_missing_file_fails(tmp_path):
    done, _ = rules(tmp_path / "absent.gds")
    assert done.returncode == 2
    assert "no such file" in done.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07not a stream file")
    done, _ = rules(path)
    assert done.returncode == 2
    assert "cannot read layout" in done.stderr


def test_missing_layer_fails(tmp_path):
    done, _ = rules(gds(tmp_path, [(METAL1, (0, 0, 1, 1))], base=False))
    assert done.returncode == 2
    assert "activ_drw 1/0 holds no shape" in done.stderr


@pytest.mark.parametrize("kit_file, drop, message", [
    ("deck", "psd_drw = get_polygons", "cannot read layer psd_drw"),
    ("map", "TopMetal2        NET", "cannot read layer TopMetal2"),
])
def test_unreadable_layer_definition_fails(tmp_path, kit_file, drop, message):
    deck, stream_map = tmp_path / "layers_def.drc", tmp_path / "sg13g2.map"
    for source, target in ((DECK, deck), (MAP, stream_map)):
        text = source.read_text()
        if target.name.startswith("layers" if kit_file == "deck" else "sg13g2"):
            kept = [line for line in text.splitlines() if not line.startswith(drop)]
            assert len(kept) == len(text.splitlines()) - 1
            text = "\n".join(kept) + "\n"
        target.write_text(text)
    done, _ = rules(gds(tmp_path, []), "--deck", str(deck), "--map", str(stream_map))
    assert done.returncode == 2
    assert message in done.stderr
