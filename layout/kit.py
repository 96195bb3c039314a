import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
PYCELLS = os.path.join(KIT, "libs.tech", "klayout", "python")
sys.path[:0] = [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "nbulay": (32, 0),
    "mim": (36, 0),
    "substrate": (40, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "text": (63, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "recog_diode": (99, 31),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "vmim": (129, 0),
}

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# via size, via spacing, metal enclosure
VIAS = {
    # spacing of large arrays (V*.b1), which also holds for small ones
    "via1": (0.19, 0.29, 0.05),
    "via2": (0.19, 0.29, 0.05),
    "via3": (0.19, 0.29, 0.05),
    "via4": (0.19, 0.29, 0.05),
    "topvia1": (0.42, 0.42, 0.42),
}

_library = None


def library():
    global _library
    if _library is None:
        import sg13g2_pycell_lib  # noqa: F401
        _library = pya.Library.library_by_name("SG13_dev")
    return _library


def snap(value):
    return round(value * 200) / 200


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.cell = self.top

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def pcell(self, name, params, x=0.0, y=0.0):
        declaration = library().layout().pcell_declaration(name)
        index = self.layout.add_pcell_variant(library(), declaration.id(), params)
        transform = pya.DCplxTrans(1.0, 0, False, pya.DVector(x, y))
        return self.cell.insert(pya.DCellInstArray(index, transform))

    def box(self, instance, layer_name):
        region = pya.Region(instance.cell.begin_shapes_rec(self.layer(layer_name)))
        region.transform(instance.cplx_trans)
        return region.bbox().to_dtype(self.layout.dbu)

    def shapes(self, instance, layer_name, datatype=None):
        region = pya.Region(instance.cell.begin_shapes_rec(self.layer(layer_name, datatype))).merged()
        region.transform(instance.cplx_trans)
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()),
                      key=lambda b: (b.left, b.bottom))

    def rect(self, layer_name, x1, y1, x2, y2, datatype=None):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layer(layer_name, datatype)).insert(pya.DBox(x1, y1, x2, y2))
        return pya.DBox(x1, y1, x2, y2)

    def label(self, layer_name, text, x, y, size=0.2):
        """Pin shape and text on a metal, as the kit's LVS deck and Magic both read them."""
        half = size / 2
        self.rect(layer_name, x - half, y - half, x + half, y + half, PIN_DATATYPE)
        self.cell.shapes(self.layer(layer_name, TEXT_DATATYPE)).insert(pya.DText(text, x, y))

    def via_array(self, via, x1, y1, x2, y2):
        """Fills the box with vias at minimum pitch, centred, at least one."""
        size, space, _ = VIAS[via]
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = snap((x1 + x2) / 2 - (columns * pitch - space) / 2)
        y0 = snap((y1 + y2) / 2 - (rows * pitch - space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.rect(via, x, y, x + size, y + size)

    def stack(self, lower, upper, x1, y1, x2, y2):
        """Vias and landing metal from one metal up to another over the box."""
        first = METALS.index(lower)
        last = METALS.index(upper)
        for level in range(first, last + 1):
            self.rect(METALS[level], x1, y1, x2, y2)
        for level in range(first, last):
            via = "topvia1" if METALS[level + 1] == "topmetal1" else f"via{level + 1}"
            enclosure = VIAS[via][2]
            self.via_array(via, x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure)

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)
