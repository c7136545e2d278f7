# Drawing helpers for the layout scripts: kit PCells, wires, vias, ports and the GDS file
import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "nBuLay": (32, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "prBoundary": (189, 0),
}
METALS = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
MIN_WIDTH = {"GatPoly": 0.3, "Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2,
             "TopMetal1": 1.64}

# S/D contact column of a kit MOS PCell, and the pitch of its fingers beyond L
COLUMN = 0.15
FINGER = 0.34
GAP = 0.38


def um(text):
    return f"{text:g}u"


class Cell:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def place(self, kind, x, y, params, rotation=0, mirror=False):
        cell = self.layout.create_cell(kind, "SG13_dev", params)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, mirror, x, y)))
        return cell

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, layer, *points, width=None):
        """Manhattan path through the points, each segment a box that reaches half its width past its ends."""
        half = (width or MIN_WIDTH[layer]) / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, x, y, bottom, top, columns=1, rows=1):
        """The kit's via stack. A metal that the stack only passes through gets a pad of the
        layer's minimum area, since the stack's own pad there is too small (M2.d)."""
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        self.place("via_stack", x, y, params)
        for layer in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
            self.box(layer, x - 0.195, y - 0.195, x + 0.195, y + 0.195)

    def port(self, name, layer, x1, y1, x2, y2):
        """Metal, pin shape and label of a port, the label at the middle of the box."""
        self.box(layer, x1, y1, x2, y2)
        self.top.shapes(self.layer(layer, 2)).insert(pya.DBox(x1, y1, x2, y2))
        self.top.shapes(self.layer(layer, 25)).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))

    def write(self, path, width, height):
        """Write the GDS with its outline on prBoundary. Nothing may stick out of the outline."""
        # compared in database units, since a sum of um in floating point can land a hair past the edge
        outline = pya.DBox(0, 0, width, height).to_itype(self.layout.dbu)
        drawn = self.top.bbox()
        if not outline.contains(drawn.p1) or not outline.contains(drawn.p2):
            raise RuntimeError(f"{self.top.name}: shapes reach {self.top.dbbox()}, outside the outline {width} x {height} um")
        self.box("prBoundary", 0, 0, width, height)
        self.layout.write(path)


class Mos:
    """A kit nmos or pmos PCell, its Activ's lower left corner at (x, y)."""

    def __init__(self, cell, kind, x, y, w, l, ng=1):
        self.cell, self.x, self.y, self.l = cell, x, y, l
        self.h = round(w / ng, 3)
        self.pitch = l + GAP
        self.right = x + 2 * FINGER + ng * l + (ng - 1) * GAP
        self.top = y + self.h
        cell.place(kind, x, y, {"w": um(w), "l": um(l), "ng": str(ng)})

    def column(self, index):
        """x of the S/D contact column, 0 to ng from the left."""
        return self.x + COLUMN + index * self.pitch

    def finger(self, index):
        return self.x + FINGER + index * self.pitch + self.l / 2

    def gate(self, side, at=None, span=None):
        """Poly bar over every finger on the 'top' or 'bottom' side, with a contact at x = at.
        Returns the contact's centre. The bar keeps 0.12 from the Activ, so that a Via1 pad on the
        contact clears the S/D columns, and its Metal1 is 0.6 long to reach M1.d's area."""
        first, last = self.x + FINGER, self.right - FINGER
        x1, x2 = span or (first, last)
        y1 = self.top + 0.12 if side == "top" else self.y - 0.46
        self.cell.box("GatPoly", x1, y1, x2, y1 + 0.34)
        at = self.finger(0) if at is None else at
        self.cell.via(at, y1 + 0.17, "GatPoly", "Metal1")
        self.cell.box("Metal1", at - 0.3, y1 + 0.09, at + 0.3, y1 + 0.25)
        return at, y1 + 0.17
