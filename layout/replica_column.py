"""Draws the replica column of cells/replica_column.spice from the kit's PCells."""

import os
import sys

# STACK COUNTS
# Each must equal the number of lines of its group in cells/replica_column.spice.
ON_STACKS = 3
TMARGIN_STACKS = 3
OFF_STACKS = 24
STACK_COLUMNS = 2  # the positions are shared equally between the columns
LOAD_DEVICES = 3   # wide off devices on the bitline, XCAP lines
LOAD_WIDTH = 20.0

# PITCHES
ROW_PITCH = 3.0     # bit-cell height, one read stack a row
LOAD_PITCH = 4.8    # bit-cell width, one gate load a cell of the dummy row
LOADS = 16
COLUMN_PITCH = 8.5

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0)}
PIN_TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

WIRE = 0.3      # Metal2 wires and stubs
BUS = 0.5       # Metal3 buses of a stack column
PAD = 0.31      # Metal1 and Metal2 landing of one via
VIA = 0.19
CONT = 0.16


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("replica_column")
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


def stack_kinds():
    """Kind of each stack position, active stacks spread evenly and TMARGIN among them."""
    positions = ON_STACKS + TMARGIN_STACKS + OFF_STACKS
    active = ON_STACKS + TMARGIN_STACKS
    kinds = ["off"] * positions
    for index in range(active):
        place = (2 * index + 1) * positions // (2 * active)
        margin = (index + 1) * TMARGIN_STACKS // active > index * TMARGIN_STACKS // active
        kinds[place] = "tmargin" if margin else "on"
    return kinds


def stack_column(d, x0, y0, kinds):
    """One column of read stacks with its buses. Returns the buses' x by net."""
    bus = {"stack_wl": x0 - 2.8, "shield": x0 - 1.8, "rbl": x0 - 0.8, "VSS": x0 + 2.6, "VDD": x0 + 3.6,
           "TMARGIN": x0 + 4.6}
    rows = ["dummy"] + kinds + ["dummy"]
    for row, kind in enumerate(rows):
        y = y0 + row * ROW_PITCH
        access = d.mos("nmos", 0.6, 0.13, x0, y + 1.0)
        driver = d.mos("nmos", 0.6, 0.13, x0 + 0.51, y + 1.0)

        # gate contacts, access above and driver below
        gate = access["poly"]
        d.box("GatPoly", gate.left, gate.top, gate.right, y + 2.05)
        d.gate_contact(gate.center().x, y + 2.2)
        gate = driver["poly"]
        d.box("GatPoly", gate.left, y + 0.55, gate.right, gate.bottom)
        d.gate_contact(gate.center().x, y + 0.4)

        # drain to the replica bitline
        drain = access["left"].center()
        d.via1(drain.x, drain.y)
        d.hwire(drain.y, bus["rbl"], drain.x)
        d.via2(bus["rbl"], drain.y)

        # source and substrate tap to VSS
        source = driver["right"].center()
        d.pcell("ptap1", {"w": "0.5u", "l": "0.5u"}, x0 + 1.75, y + 1.05)
        d.box("Metal1", source.x, source.y - 0.08, x0 + 2.1, source.y + 0.08)
        d.via1(source.x, source.y)
        d.hwire(source.y, source.x, bus["VSS"])
        d.via2(bus["VSS"], source.y)

        # access gate: stack wordline, or VSS
        # The dummies' gate stubs also tie the shield between the stack wordline and the bitline to VSS.
        x = access["poly"].center().x
        target = "stack_wl" if kind in ("on", "tmargin") else "VSS"
        d.hwire(y + 2.2, x, bus[target])
        d.via2(bus[target], y + 2.2)
        if kind == "dummy":
            d.hwire(y + 2.2, bus["shield"], x)
            d.via2(bus["shield"], y + 2.2)

        # driver gate: VDD, TMARGIN, or VSS in a dummy
        x = driver["poly"].center().x
        target = {"on": "VDD", "off": "VDD", "tmargin": "TMARGIN", "dummy": "VSS"}[kind]
        d.hwire(y + 0.4, x, bus[target])
        d.via2(bus[target], y + 0.4)
    return bus


def bitline_loads(d, x0, y0, rbl_x, shield_x):
    """Wide off devices left of the first stack column. Drains on the bitline, gates and sources on the shield."""
    _, _, shape = d.mos_shape("nmos", LOAD_WIDTH, 0.13)
    pitch = shape["active"].width() + 1.6
    drain_y, vss_y = y0 + 0.6, y0 + 2.4
    left = x0
    for index in range(LOAD_DEVICES):
        x = x0 - index * pitch
        device = d.mos("nmos", LOAD_WIDTH, 0.13, x, y0)
        left = x

        # gate contact above the active, strapped to the source
        gate = device["poly"]
        top = device["active"].top
        d.box("GatPoly", gate.left, gate.top, gate.right, top + 0.45)
        d.square("GatPoly", gate.center().x, top + 0.6, 0.3)
        d.square("Cont", gate.center().x, top + 0.6, CONT)
        source = device["right"]
        d.box("Metal1", gate.center().x - 0.155, top + 0.445, source.right, top + 0.755)
        d.box("Metal1", source.left, source.top - 0.1, source.right, top + 0.755)

        # substrate tap beside the source
        tap_x = device["active"].right + 0.35
        d.pcell("ptap1", {"w": "0.5u", "l": "0.5u"}, tap_x, y0 + LOAD_WIDTH / 2)
        d.box("Metal1", source.center().x, y0 + LOAD_WIDTH / 2 + 0.17, tap_x + 0.35, y0 + LOAD_WIDTH / 2 + 0.33)

        d.via1(device["left"].center().x, drain_y)
        d.via1(source.center().x, vss_y)
    d.hwire(drain_y, left, rbl_x)
    d.via2(rbl_x, drain_y)
    d.hwire(vss_y, left, shield_x)
    d.via2(shield_x, vss_y)


def draw(path):
    d = Drawing()
    kinds = stack_kinds()
    per_column = len(kinds) // STACK_COLUMNS
    assert per_column * STACK_COLUMNS == len(kinds), "positions must fill the columns equally"

    # DUMMY ROW
    # Driver at the near end, one gate load a bit-cell width, stack columns at the far end.
    first_load = 8.5
    column_x = first_load + LOADS * LOAD_PITCH + 8.0
    right = column_x + (STACK_COLUMNS - 1) * COLUMN_PITCH + 5.5
    row = Strip(d, 0.0, right, 0.0, 2.0, 3.2)
    enable_y = row.vdd_y - 0.25

    # first stage of the stack wordline driver, whose output runs on Metal3 above the PMOS to the far end
    tap_in1, tap_out1 = row.inverter(1.2, 0.13, 1.2, 0.13, 1.0)
    d.via2(tap_out1, row.pmos_y + 0.3)
    d.vwire(tap_out1, row.pmos_y + 0.3, enable_y, metal="Metal3")

    in1, out1 = row.inverter(0.3, 0.13, 0.6, 0.13, 3.5)
    in2, out2 = row.inverter(2.0, 0.13, 3.2, 0.13, 5.5)
    d.hwire(row.gate_y, out1, in2)
    for x in (tap_in1, in1):
        d.via2(x, row.gate_y)
    d.hwire(row.gate_y, in1 - 0.45, in1, width=PAD)
    d.hwire(row.gate_y, tap_in1, in1, metal="Metal3")
    for index in range(LOADS):
        row.gate_load(first_load + index * LOAD_PITCH)
    wordline_end = first_load + LOADS * LOAD_PITCH - 2.5
    d.hwire(row.gate_y, out2, wordline_end)
    d.hwire(row.gate_y, -0.5, tap_in1)
    d.label("Metal2", "DWL_EN", -0.4, row.gate_y)
    d.label("Metal2", "DWL_FAR", wordline_end - 0.5, row.gate_y)

    # second stage at the far end, two inverters side by side, outputs joined on Metal3
    tap_ins, tap_outs = [], []
    for x in (wordline_end + 1.5, wordline_end + 3.5):
        tap_in, tap_out = row.inverter(0.5, 0.13, 3.2, 0.13, x)
        d.vwire(tap_in, row.gate_y, enable_y)
        d.via2(tap_in, enable_y)
        d.via2(tap_out, row.gate_y)
        tap_ins.append(tap_in)
        tap_outs.append(tap_out)
    d.hwire(enable_y, tap_out1, tap_ins[-1], metal="Metal3")
    d.hwire(row.gate_y, tap_outs[0], column_x - 2.8, metal="Metal3")
    row.finish()

    # STACK COLUMNS
    stacks_y = row.top + 1.0
    buses = []
    for column in range(STACK_COLUMNS):
        x = column_x + column * COLUMN_PITCH
        buses.append(stack_column(d, x, stacks_y, kinds[column * per_column:(column + 1) * per_column]))
    stacks_top = stacks_y + (per_column + 2) * ROW_PITCH

    # bus joins above the stacks, one Metal2 line a net
    join_y = {}
    for index, net in enumerate(["rbl", "VSS", "stack_wl", "VDD", "TMARGIN"]):
        y = stacks_top + 0.6 + index * 0.8
        join_y[net] = y
        labelled = net in ("VSS", "VDD", "TMARGIN")
        if len(buses) == 1 and not labelled:
            continue
        d.hwire(y, buses[0][net], buses[-1][net] + (1.0 if labelled else 0.0))
        for bus in buses:
            d.via2(bus[net], y)
    for net in ("VSS", "VDD", "TMARGIN"):
        d.label("Metal2", net, buses[-1][net] + 0.8, join_y[net])

    # buses, the first column's down to the dummy row
    for bus in buses:
        for net in ("rbl", "stack_wl", "VSS", "VDD", "TMARGIN"):
            d.vwire(bus[net], stacks_y, join_y[net] + 0.25, BUS, "Metal3")
        d.vwire(bus["shield"], stacks_y, stacks_top, BUS, "Metal3")
    bus = buses[0]
    d.vwire(bus["stack_wl"], row.gate_y, stacks_y, BUS, "Metal3")
    _, _, shape = d.mos_shape("nmos", LOAD_WIDTH, 0.13)
    bitline_loads(d, bus["stack_wl"] - 2.0 - shape["active"].width(), stacks_y - 0.2, bus["rbl"], bus["shield"])
    for net, y in (("VSS", row.vss), ("VDD", row.vdd)):
        d.vwire(bus[net], y, stacks_y, BUS, "Metal3")
        d.rail_to_bus(bus[net], y)

    # PRECHARGE AND SENSING
    left = column_x - 4.0
    periphery = Strip(d, left, column_x + 13.0, join_y["TMARGIN"] + 1.0, 1.2, 7.2)
    gate_y = periphery.gate_y
    precharge = periphery.pmos(4.0, 0.13, column_x + 0.5)
    poly = precharge["poly"]
    d.box("GatPoly", poly.left, gate_y - 0.6, poly.right, poly.bottom)
    pad_x = poly.center().x - 0.3
    d.box("GatPoly", pad_x - 0.15, gate_y - 0.75, poly.right, gate_y - 0.45)
    d.gate_contact(pad_x, gate_y - 0.6)
    d.hwire(gate_y - 0.6, left, pad_x)
    d.label("Metal2", "PRE_B", left + 0.1, gate_y - 0.6)
    periphery.to_vdd(precharge["left"])
    drain = precharge["right"].center()
    d.via1(drain.x, drain.y)
    d.vwire(drain.x, gate_y, drain.y)

    sense_in, sense_out = periphery.inverter(0.3, 0.8, 2.4, 0.13, column_x + 3.5)
    buffer_in, buffer_out = periphery.inverter(1.2, 0.13, 0.4, 0.13, column_x + 6.5)
    drive_in, drive_out = periphery.inverter(0.6, 0.13, 7.2, 0.13, column_x + 9.0)
    d.hwire(gate_y, buses[0]["rbl"], sense_in)
    d.hwire(gate_y, sense_out, buffer_in)
    d.hwire(gate_y, buffer_out, drive_in)
    d.hwire(gate_y, drive_out, drive_out + 1.5)
    d.label("Metal2", "SEN", drive_out + 1.2, gate_y)
    periphery.finish()

    bus = buses[0]
    d.vwire(bus["rbl"], join_y["rbl"], gate_y, BUS, "Metal3")
    d.via2(bus["rbl"], gate_y)
    for net, y in (("VSS", periphery.vss), ("VDD", periphery.vdd)):
        d.vwire(bus[net], join_y[net], y, BUS, "Metal3")
        d.rail_to_bus(bus[net], y)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    d.layout.write(path)
    return d


if __name__ == "__main__":
    drawing = draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/replica_column.gds")
    box = drawing.top.dbbox()
    print(f"replica_column: {box.width():.2f} by {box.height():.2f} um, stacks {stack_kinds()}")
