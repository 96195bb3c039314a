import sys

from kit import Drawing
from devices import transistor, well_tap


def draw(path):
    drawing = Drawing("isonmos")
    drawing.pcell("isolbox", {"l": "6u", "w": "7u", "cont_ring": "O"})

    device = transistor(drawing, "nmos", 2.4, 1.0, 3.0, 0.13, 1)
    tie_metal = well_tap(drawing, 0.65, 2.0, 1.65, 3.0)
    source = device["source"][0]
    drain = device["drain"][0]
    gate = device["gate"]

    # bulk to source
    drawing.rect("metal1", tie_metal.right - 0.1, 2.3, source.left + 0.1, 2.7)

    # terminals leave the ring on metal2
    drawing.stack("metal1", "metal2", drain.left - 0.05, 3.4, drain.right + 0.05, 3.8)
    drawing.rect("metal2", drain.left - 0.05, 3.4, drain.right + 0.05, 7.0)
    drawing.label("metal2", "d", drain.center().x, 6.8)
    drawing.stack("metal1", "metal2", gate.left, gate.bottom, gate.right, gate.top)
    drawing.rect("metal2", gate.left, -2.0, gate.right, gate.top)
    drawing.label("metal2", "g", gate.center().x, -1.8)
    drawing.stack("metal1", "metal2", tie_metal.left, 2.3, tie_metal.right, 2.7)
    drawing.rect("metal2", -2.0, 2.3, tie_metal.right, 2.7)
    drawing.label("metal2", "s", -1.8, 2.5)

    # ring and substrate
    drawing.label("metal1", "vdd", 4.44, 3.0)
    substrate = drawing.pcell("ptap1", {"w": "1u", "l": "1u"}, -3.5, 4.0)
    box = drawing.box(substrate, "metal1")
    drawing.label("metal1", "vss", box.center().x, box.center().y)
    drawing.write(path)


if __name__ == "__main__":
    draw(sys.argv[1])
