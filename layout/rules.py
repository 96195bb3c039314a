#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing of SG13G2, measured on a drawn GDS."""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

TIE_DISTANCE_UM = 20.0
CIRCLE_POINTS = 128

# (name, layer, width above, run above, least space), all in um
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *(rule for n in range(2, 6) for rule in ((f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
                                              (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6))),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# front-end layers by their names in the kit's DRC deck
FRONT_END = ("activ_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block", "digisub_drw")
REQUIRED = ("activ_drw", "psd_drw", "Metal1")


class RuleError(Exception):
    pass


def kit_files():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    tech = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    return tech / "drc" / "rule_decks" / "layers_def.drc", tech / "sg13g2.map"


def layer_numbers(deck, stream_map):
    """GDS layer and datatype of each layer the rules read: front end from the DRC deck, metals from the map."""
    numbers = {}
    try:
        deck_text = Path(deck).read_text()
        map_text = Path(stream_map).read_text()
    except OSError as error:
        raise RuleError(f"cannot read the kit's layer definitions: {error}")
    for name in FRONT_END:
        match = re.search(rf"^{name}\s*=\s*get_polygons\((\d+),\s*(\d+)\)", deck_text, re.M)
        if not match:
            raise RuleError(f"cannot read layer {name} from {deck}")
        numbers[name] = (int(match[1]), int(match[2]))
    for metal in sorted({rule[1] for rule in WIDE_SPACING}):
        match = re.search(rf"^{metal}\s+NET,\S*\s+(\d+)\s+(\d+)\s*$", map_text, re.M)
        if not match:
            raise RuleError(f"cannot read layer {metal} from {stream_map}")
        numbers[metal] = (int(match[1]), int(match[2]))
    return numbers


def load(path, numbers):
    if not Path(path).is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read layout: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    regions = {}
    for name, (number, datatype) in numbers.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    for name in REQUIRED:
        if regions[name].is_empty():
            raise RuleError(f"{path}: layer {name} {numbers[name][0]}/{numbers[name][1]} holds no shape")
    return layout.dbu, db.Region(top.bbox()), regions


def where(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"


def tie_distance(dbu, extent, regions):
    """Farthest distance from any N+ area outside a well to a substrate tie, and where it is."""
    # derivations as in the kit's ihp-sg13g2.drc: pwell, nactiv, pactiv, ptap, nact_fet
    digisub = regions["digisub_drw"]
    pwell = extent - regions["pwell_block"] - regions["nwell_drw"] - (digisub - digisub.sized(-1))
    active = regions["activ_drw"]
    nactive = active - (regions["psd_drw"] + regions["nsd_block"])
    ptap = (active & regions["psd_drw"]) & pwell
    nfet = nactive & pwell
    if nfet.is_empty():
        return None, None
    if ptap.is_empty():
        return float("inf"), nfet.bbox()

    def outside(distance_um):
        radius = round(distance_um / dbu)
        if radius == 0:
            return nfet - ptap
        # the polygon is inscribed in the circle, so a point up to 6 nm inside 20 um can still be flagged
        circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
        return nfet - ptap.minkowski_sum(circle)

    low, high = 0.0, TIE_DISTANCE_UM
    while not outside(high).is_empty():
        low, high = high, high * 2
        if high > (extent.bbox().width() + extent.bbox().height()) * dbu * 2:
            return float("inf"), outside(low).bbox()
    while high - low > 0.002:
        middle = (low + high) / 2
        if outside(middle).is_empty():
            high = middle
        else:
            low = middle
    return high, outside(low).bbox()


def wide_space(dbu, metal, width_um, run_um, space_um):
    """Least space beside a line wider than width_um over a run above run_um, searched out to twice the limit."""
    if metal.is_empty():
        return None, None
    half = round(width_um / dbu / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, None
    pairs = metal.separation_check(wide, round(2 * space_um / dbu), False, db.Metrics.Euclidian, None,
                                   round(run_um / dbu) + 1, None, False)
    worst = min(pairs.each(), key=lambda pair: pair.distance(), default=None)
    if worst is None:
        return None, None
    return worst.distance() * dbu, worst.bbox()


def check(path, deck=None, stream_map=None):
    """Print each rule's worst case and return the number of violations."""
    default_deck, default_map = kit_files() if deck is None or stream_map is None else (None, None)
    numbers = layer_numbers(deck or default_deck, stream_map or default_map)
    dbu, extent, regions = load(path, numbers)
    violations = 0

    distance, box = tie_distance(dbu, extent, regions)
    if distance is None:
        print(f"LU.b   Activ      no N+ area outside a well, limit {TIE_DISTANCE_UM:g} um: pass")
    elif distance == float("inf"):
        violations += 1
        print(f"LU.b   Activ      N+ area at {where(box, dbu)} has no substrate tie: VIOLATION")
    else:
        failed = distance > TIE_DISTANCE_UM
        violations += failed
        print(f"LU.b   Activ      N+ to substrate tie {distance:.3f} um at {where(box, dbu)}, "
              f"limit {TIE_DISTANCE_UM:g} um: {'VIOLATION' if failed else 'pass'}")

    for rule, layer, width, run, space in WIDE_SPACING:
        found, box = wide_space(dbu, regions[layer], width, run, space)
        label = f"{rule:<7}{layer:<10} space beside width > {width:g} um, run > {run:g} um"
        if found is None:
            print(f"{label}: none within {2 * space:g} um, limit {space:g} um: pass")
            continue
        failed = found < space - 1e-9
        violations += failed
        print(f"{label}: {found:.3f} um at {where(box, dbu)}, limit {space:g} um: {'VIOLATION' if failed else 'pass'}")
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--deck", help="the kit's layers_def.drc (default: under $PDK_ROOT)")
    parser.add_argument("--map", dest="stream_map", help="the kit's sg13g2.map (default: under $PDK_ROOT)")
    options = parser.parse_args(argv)
    try:
        violations = check(options.gds, options.deck, options.stream_map)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print(f"rules: {violations} violation{'s' if violations != 1 else ''} in {options.gds}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
