from kit import snap

WELL_RING = 1.05


def microns(value):
    return f"{value:.3f}u".replace(".000u", "u")


def transistor(drawing, kind, x, y, w, l, ng):
    """Places a MOS PCell at (x, y) with its gate fingers strapped on Metal1 below the active area.

    Returns the boxes of the source strips, the drain strips and the gate strap.
    """
    instance = drawing.pcell(kind, {"w": microns(w), "l": microns(l), "ng": ng}, x, y)
    strips = drawing.shapes(instance, "metal1")
    fingers = drawing.shapes(instance, "gatpoly")
    active = drawing.box(instance, "activ")

    left = min(finger.left for finger in fingers)
    right = max(finger.right for finger in fingers)
    middle = (left + right) / 2
    left = min(left, middle - 0.15)
    right = max(right, middle + 0.15)
    bar_bottom, bar_top = active.bottom - 0.52, active.bottom - 0.18
    drawing.rect("gatpoly", left, bar_bottom, right, bar_top)
    for finger in fingers:
        drawing.rect("gatpoly", finger.left, bar_bottom, finger.right, active.bottom)

    contact_y = (bar_bottom + bar_top) / 2
    count = max(1, int((right - left - 0.30) / 0.36) + 1)
    start = (left + right) / 2 - ((count - 1) * 0.36) / 2
    for index in range(count):
        cx = snap(start + index * 0.36)
        drawing.rect("cont", cx - 0.08, contact_y - 0.08, cx + 0.08, contact_y + 0.08)
    # runs out to the left, where the gate's via sits clear of the source and drain vias
    strap_left = active.left - 0.55
    strap_right = max(start + (count - 1) * 0.36 + 0.13, middle + 0.3)
    gate = drawing.rect("metal1", strap_left, contact_y - 0.13, strap_right, contact_y + 0.13)

    sources = strips[0::2]
    drains = strips[1::2]
    return {"instance": instance, "source": sources, "drain": drains, "gate": gate,
            "gate_x": active.left - 0.4, "gate_y": contact_y, "active": active}


def contacts(drawing, x1, y1, x2, y2):
    """Contacts at minimum pitch inside the box, with 0.07 um of margin."""
    pitch = 0.34
    columns = max(1, int((x2 - x1 - 0.3) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - 0.3) / pitch + 1e-6) + 1)
    x0 = snap((x1 + x2) / 2 - ((columns - 1) * pitch) / 2)
    y0 = snap((y1 + y2) / 2 - ((rows - 1) * pitch) / 2)
    for column in range(columns):
        for row in range(rows):
            cx, cy = x0 + column * pitch, y0 + row * pitch
            drawing.rect("cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


def well_tap(drawing, x1, y1, x2, y2, ptype=True):
    """A tap drawn without the kit's ptap1, whose sub! text would join an isolated p-well to the substrate."""
    drawing.rect("activ", x1, y1, x2, y2)
    if ptype:
        drawing.rect("psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    contacts(drawing, x1, y1, x2, y2)
    return drawing.rect("metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)
