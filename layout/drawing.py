"""Shapes, kit PCells and logic strips shared by the layout scripts."""

import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0)}
PIN_TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

# BIT-CELL PITCH
# The data column, its periphery and the replica's rows and dummy wordline all use it.
CELL_WIDTH = 4.8
CELL_HEIGHT = 4.0

# COLUMN TRACKS
# Centre x of each vertical Metal2 line of a data column, from the column's left edge. The bit cell,
# the write driver above the array and the precharge and sense latch below it put their pins there,
# so that the blocks abut. Array rows may be flipped about x, never about y.
COLUMN_TRACKS = {"WBL": 0.5, "VSS": 1.5, "RBL": 2.4, "VDD": 3.3, "WBLB": 4.3}
TRACK_WIDTH = 0.3

WIRE = 0.3      # Metal2 wires and stubs
BUS = 0.5       # Metal3 buses of a stack column
PAD = 0.31      # Metal1 and Metal2 landing of one via
VIA = 0.19
CONT = 0.16


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.devices = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(*PIN_TEXT[metal])).insert(db.DText(text, x, y))

    def hwire(self, y, x1, x2, width=WIRE, metal="Metal2"):
        self.box(metal, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, x, y1, y2, width=WIRE, metal="Metal2"):
        self.box(metal, x - width / 2, y1, x + width / 2, y2)

    def via1(self, x, y):
        self.square("Metal1", x, y, PAD)
        self.square("Via1", x, y, VIA)
        self.square("Metal2", x, y, PAD)

    def via2(self, x, y):
        self.square("Metal2", x, y, PAD)
        self.square("Via2", x, y, VIA)
        self.square("Metal3", x, y, PAD)

    def rail_to_bus(self, x, y):
        """Metal1 rail up to a Metal3 bus. The Metal2 pad is sized for its minimum area."""
        self.via1(x, y)
        self.square("Metal2", x, y, 0.4)
        self.via2(x, y)

    def device(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.devices:
            self.devices[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.devices[key]

    def pcell(self, name, params, x, y):
        cell = self.device(name, params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DPoint(x, y))))

    def bounds(self, cell, layer):
        box = db.DBox()
        for shape in cell.shapes(self.layer(layer)).each():
            box += shape.dbbox()
        return box

    def mos_shape(self, kind, w, l):
        """Active, gate and both contact strips of a one-finger MOS, active's corner at 0, 0."""
        cell = self.device(kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1})
        active = self.bounds(cell, "Activ")
        home = db.DTrans(db.DVector(-active.left, -active.bottom))
        strips = sorted((s.dbbox() for s in cell.shapes(self.layer("Metal1")).each()),
                        key=lambda b: b.left)
        return cell, home, {"poly": self.bounds(cell, "GatPoly").transformed(home),
                            "left": strips[0].transformed(home),
                            "right": strips[-1].transformed(home),
                            "active": active.transformed(home)}

    def mos(self, kind, w, l, x, y):
        """Places a one-finger MOS with its active's lower left corner at x, y."""
        cell, home, shape = self.mos_shape(kind, w, l)
        move = db.DTrans(db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), move * home))
        return {name: box.transformed(move) for name, box in shape.items()}

    def gate_contact(self, x, y):
        self.square("GatPoly", x, y, 0.3)
        self.square("Cont", x, y, CONT)
        self.via1(x, y)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


class Strip:
    """A row of logic: VSS rail, NMOS, gate contacts, PMOS in one NWell, VDD rail with taps."""

    def __init__(self, drawing, x1, x2, y0, nmos_max, pmos_max):
        self.d = drawing
        self.x1, self.x2 = x1, x2
        self.vss = y0 + 0.25
        self.nmos_y = y0 + 0.9
        self.gate_y = self.nmos_y + nmos_max + 0.6
        self.pmos_y = self.gate_y + 0.7
        self.pmos_top = self.pmos_y + pmos_max
        self.vdd_y = self.pmos_top + 0.5
        self.vdd = self.vdd_y + 0.5
        self.top = self.vdd_y + 1.0 + 1.3
        self.pmos_x = []

        drawing.box("Metal1", x1, y0, x2, y0 + 0.5)
        drawing.box("Metal1", x1, self.vdd_y, x2, self.vdd_y + 1.0)
        drawing.box("NWell", x1 - 1.3, self.pmos_y - 0.45, x2 + 1.3, self.top)

        # taps
        count = max(2, int((x2 - x1) / 8.0) + 1)
        for index in range(count):
            x = round(x1 + 0.4 + index * (x2 - x1 - 1.4) / (count - 1), 2)
            drawing.pcell("ptap1", {"w": "0.5u", "l": "0.5u"}, x, y0 + 0.0)
            drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, x, self.vdd_y)

    def finish(self):
        """One pSD over every PMOS of the strip, so their implants merge."""
        if self.pmos_x:
            self.d.box("pSD", min(self.pmos_x) - 0.18, self.pmos_y - 0.18,
                       max(self.pmos_x) + 0.18, self.pmos_top + 0.18)

    def nmos(self, w, l, x):
        return self.d.mos("nmos", w, l, x, self.nmos_y)

    def pmos(self, w, l, x):
        device = self.d.mos("pmos", w, l, x, self.pmos_y)
        self.pmos_x += [device["active"].left, device["active"].right]
        return device

    def to_vss(self, strip):
        self.d.box("Metal1", strip.left, self.vss, strip.right, strip.top)

    def to_vdd(self, strip):
        self.d.box("Metal1", strip.left, strip.bottom, strip.right, self.vdd)

    def gate_pair(self, n_w, n_l, p_w, p_l, x):
        """NMOS and PMOS on one gate, contacted on Metal2 left of the gate at the gate height."""
        nmos = self.nmos(n_w, n_l, x)
        offset = nmos["poly"].left - self.d.mos_shape("pmos", p_w, p_l)[2]["poly"].left
        pmos = self.pmos(p_w, p_l, offset)
        poly = pmos["poly"]
        self.d.box("GatPoly", poly.left, nmos["poly"].top, poly.right, poly.bottom)
        pad_x = poly.center().x - 0.3
        self.d.box("GatPoly", pad_x - 0.15, self.gate_y - 0.15, poly.right, self.gate_y + 0.15)
        self.d.gate_contact(pad_x, self.gate_y)
        return nmos, pmos, pad_x

    def inverter(self, n_w, n_l, p_w, p_l, x):
        """Returns the input contact's x and the output's x on Metal2 at the gate height."""
        nmos, pmos, pad_x = self.gate_pair(n_w, n_l, p_w, p_l, x)
        self.to_vss(nmos["left"])
        self.to_vdd(pmos["left"])
        xn, yn = nmos["right"].center().x, nmos["right"].center().y
        xp, yp = pmos["right"].center().x, pmos["right"].center().y
        self.d.via1(xn, yn)
        self.d.via1(xp, yp)
        self.d.vwire(xn, yn, self.gate_y)
        self.d.hwire(self.gate_y, min(xn, xp) - WIRE / 2, max(xn, xp) + WIRE / 2)
        self.d.vwire(xp, self.gate_y, yp)
        return pad_x, max(xn, xp)

    def gate_load(self, x):
        nmos, pmos, pad_x = self.gate_pair(0.6, 0.13, 0.15, 0.13, x)
        self.to_vss(nmos["left"])
        self.to_vss(nmos["right"])
        self.to_vdd(pmos["left"])
        self.to_vdd(pmos["right"])
        return pad_x
