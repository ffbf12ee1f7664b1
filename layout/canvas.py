import pya

# SG13G2 LAYERS (layer, datatype)
ACTIV, POLY, CONT = (1, 0), (5, 0), (6, 0)
M1, VIA1, M2, VIA2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, M4, VIA4, M5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
NWELL, TGO = (31, 0), (44, 0)
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M5: (67, 25)}


class Canvas:
    """One top cell drawn in um from rectangles, port labels and the kit's PCells (SG13_dev)."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pcells = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def rect(self, spec, x0, y0, x1, y1):
        self.top.shapes(self.layer(spec)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, spec, x, y, size):
        self.rect(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, spec, x, y, name):
        self.top.shapes(self.layer(TEXT[spec])).insert(pya.DText(name, pya.DTrans(x, y)))

    def pcell(self, name, **params):
        """The kit's PCell with these parameters, made once, since KLayout makes PCells one at a time."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", dict(params))
        return self.pcells[key]

    def place(self, name, x, y, rotation=0, **params):
        cell = self.pcell(name, **params)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))
        return cell


def um(value):
    return f"{value:g}u"
