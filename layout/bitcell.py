"""Draws the 10T bit cell of cells/bitcell.spice and a 2 by 2 tile of it, as the array places it."""

import os
import sys

import klayout.db as db

from drawing import CELL_HEIGHT, CELL_WIDTH, COLUMN_TRACKS, CONT, TRACK_WIDTH, VIA, Drawing

# The read port sits between the halves, so Q crosses under the NMOS and QB over the PMOS, each in
# its own band. That sets the height.
HEIGHT = CELL_HEIGHT
RAIL = 0.21         # Metal1 VSS and VDD rails, half of each in the cell
NMOS_Y = 1.2        # bottom of the read devices' active; the storage devices are centred on it
PMOS_Y = 2.67       # bottom of the PMOS active
WWL_Y = 0.53
RWL_Y = 2.37
Q_Y = 0.93          # Q crossing under the NMOS
Q_READ_Y = 2.41     # Q onto the read port's gates
QB_Y = PMOS_Y + 0.65  # QB crossing over the PMOS
X_Y = 2.07
LEFT_GAP = 1.0      # Metal2 landings between the tracks
RIGHT_GAP = 3.8
MIRROR = 2 * COLUMN_TRACKS["RBL"]  # the two halves are mirror images about the RBL track


def via_on_track(d, x, y):
    """Via1 onto a track, with a Metal1 pad narrow enough to sit between contact strips."""
    d.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    d.square("Via1", x, y, VIA)


def poly_contact(d, x, y):
    d.square("GatPoly", x, y, 0.3)
    d.square("Cont", x, y, CONT)
    d.box("Metal1", x - 0.13, y - 0.08, x + 0.13, y + 0.08)


def gap_stack(d, x, y, line_y, upright=False):
    """Metal1 at y up to the Metal3 line at line_y, through a landing in a gap between tracks."""
    half_x, half_y = (0.105, 0.145) if upright else (0.145, 0.105)
    d.box("Metal1", x - half_x, y - half_y, x + half_x, y + half_y)
    d.square("Via1", x, y, VIA)
    d.box("Metal2", x - 0.13, min(y, line_y) - 0.28, x + 0.13, max(y, line_y) + 0.28)
    d.square("Via2", x, line_y, VIA)


def read_pair(d):
    """The read port's NMOS, drawn as shapes.

    Their active shares the ground contact of half A but starts 0.07 um clear of that half's
    pull-down gate, where a PCell's wider active would come too close to it.
    """
    x0, x1 = 1.30, 2.59
    d.box("Activ", x0, NMOS_Y, x1, NMOS_Y + 0.6)
    devices = []
    for gate_x in (1.61, 2.12):
        d.box("GatPoly", gate_x, NMOS_Y - 0.18, gate_x + 0.13, NMOS_Y + 0.78)
        right = db.DBox(gate_x + 0.24, NMOS_Y, gate_x + 0.40, NMOS_Y + 0.6)
        d.box("Metal1", right.left, right.bottom, right.right, right.top)
        d.square("Cont", right.center().x, NMOS_Y + 0.3, CONT)
        devices.append({"poly": db.DBox(gate_x, NMOS_Y - 0.18, gate_x + 0.13, NMOS_Y + 0.78), "right": right})
    return devices


def draw_cell(d):
    top = HEIGHT

    # TRACKS, RAILS AND WORDLINES
    for net, x in COLUMN_TRACKS.items():
        d.vwire(x, 0.0, top, TRACK_WIDTH)
    d.box("Metal1", 0.0, 0.0, CELL_WIDTH, RAIL)
    d.box("Metal1", 0.0, top - RAIL, CELL_WIDTH, top)
    # Each rail via sits 0.21 um in from the edge, so that the vias of flipped rows keep their spacing.
    for net, y in (("VSS", 0.21), ("VDD", top - 0.21)):
        x = COLUMN_TRACKS[net]
        d.box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        d.square("Via1", x, y, VIA)
    for y in (WWL_Y, RWL_Y):
        d.hwire(y, 0.0, CELL_WIDTH, 0.3, "Metal3")

    # NMOS
    # The storage devices are 0.1 um above the read devices so that all their contacts line up.
    storage_y = NMOS_Y + 0.1
    access_a = d.mos("nmos", 0.4, 0.13, 0.25, storage_y)
    pull_down_a = d.mos("nmos", 0.4, 0.13, 0.76, storage_y)
    read_driver, read_access = read_pair(d)
    pull_down_b = d.mos("nmos", 0.4, 0.13, 3.23, storage_y)
    access_b = d.mos("nmos", 0.4, 0.13, 3.74, storage_y)
    contact_y = NMOS_Y + 0.3

    # PMOS, with one implant over all of them
    pull_up_a = d.mos("pmos", 0.15, 0.25, 0.55, PMOS_Y)
    read_hold = d.mos("pmos", 0.15, 0.13, 1.24, PMOS_Y)
    read_gate = d.mos("pmos", 0.15, 0.13, 1.81, PMOS_Y)
    pull_up_b = d.mos("pmos", 0.15, 0.25, MIRROR - 0.55 - 0.99, PMOS_Y)
    d.box("pSD", 0.37, PMOS_Y - 0.225, MIRROR - 0.37, PMOS_Y + 0.525)
    d.box("NWell", 0.0, PMOS_Y - 0.31, CELL_WIDTH, top)

    # taps
    d.pcell("ptap1", {"w": "0.5u", "l": "0.5u"}, COLUMN_TRACKS["RBL"] - 0.25, 0.03)
    d.pcell("ntap1", {"w": "0.52u", "l": "0.52u"}, 0.3, top - 0.76)
    d.box("Metal1", 0.38, top - 0.5, 0.74, top)

    # bitlines, read bitline and the ground next to the tracks
    for net in ("WBL", "WBLB", "VSS", "RBL"):
        via_on_track(d, COLUMN_TRACKS[net], contact_y)
    via_on_track(d, COLUMN_TRACKS["VDD"], PMOS_Y + 0.15)
    d.box("Metal1", 3.1, PMOS_Y + 0.02, COLUMN_TRACKS["VDD"], PMOS_Y + 0.28)

    # far ground and supply, through the rails
    ground_b = pull_down_b["left"]
    d.box("Metal1", ground_b.left, 0.0, ground_b.right, ground_b.top)
    supply_a = pull_up_a["right"]
    d.box("Metal1", supply_a.left, supply_a.bottom, supply_a.right, top)

    # GATES
    pmos_poly_bottom = pull_up_a["poly"].bottom
    d.box("GatPoly", pull_up_a["poly"].left, pull_down_a["poly"].top, pull_down_a["poly"].right, pmos_poly_bottom)
    d.box("GatPoly", pull_down_b["poly"].left, pull_down_b["poly"].top, pull_up_b["poly"].right, pmos_poly_bottom)
    d.box("GatPoly", read_driver["poly"].left, read_driver["poly"].top, read_driver["poly"].right, pmos_poly_bottom)

    # read wordline: both read gates, contacted right of the read port
    d.box("GatPoly", read_access["poly"].left, read_access["poly"].top, read_gate["poly"].right, pmos_poly_bottom)
    d.box("GatPoly", read_gate["poly"].right, RWL_Y - 0.065, 2.95, RWL_Y + 0.065)
    poly_contact(d, 2.95, RWL_Y)
    d.box("Metal1", 2.82, RWL_Y - 0.08, RIGHT_GAP, RWL_Y + 0.08)
    gap_stack(d, RIGHT_GAP, RWL_Y, RWL_Y, upright=True)

    # write wordline: each access gate down to its own landing
    for device, gap in ((access_a, LEFT_GAP), (access_b, RIGHT_GAP)):
        gate = device["poly"]
        x = gate.center().x
        d.box("GatPoly", gate.left, WWL_Y, gate.right, gate.bottom)
        poly_contact(d, x, WWL_Y)
        d.box("Metal1", min(x, gap), WWL_Y - 0.08, max(x, gap), WWL_Y + 0.08)
        gap_stack(d, gap, WWL_Y, WWL_Y)

    # STORAGE NODES
    # Q: the node of half A, under the NMOS to inverter B and up to the read port's gates
    node = pull_down_a["left"]
    upper = pull_up_a["left"]
    d.box("Metal1", node.left, Q_Y - 0.08, node.right, node.top)
    d.box("Metal1", node.left, Q_Y - 0.08, 3.03, Q_Y + 0.08)
    d.box("GatPoly", 2.8, Q_Y - 0.065, pull_down_b["poly"].right, Q_Y + 0.065)
    d.box("GatPoly", pull_down_b["poly"].left, Q_Y - 0.065, pull_down_b["poly"].right, pull_down_b["poly"].bottom)
    poly_contact(d, 2.9, Q_Y)
    x = read_driver["poly"].center().x
    d.box("Metal1", node.left, node.top, node.right, Q_READ_Y + 0.08)
    d.box("Metal1", upper.left, Q_READ_Y - 0.37, node.right, Q_READ_Y + 0.08)
    d.box("Metal1", upper.left, Q_READ_Y - 0.08, x + CONT / 2 + 0.05, Q_READ_Y + 0.08)
    d.box("Metal1", upper.left, Q_READ_Y, upper.right, upper.top)
    d.box("GatPoly", x - 0.15, Q_READ_Y - 0.15, x + 0.15, Q_READ_Y + 0.15)
    d.square("Cont", x, Q_READ_Y, CONT)

    # QB: the node of half B, over the PMOS to inverter A
    node = pull_down_b["right"]
    upper = pull_up_b["right"]
    d.box("Metal1", node.left, node.bottom, node.right, NMOS_Y + 0.84)
    d.box("Metal1", node.left, NMOS_Y + 0.68, 4.25, NMOS_Y + 0.84)
    d.box("Metal1", 4.09, NMOS_Y + 0.68, 4.25, upper.top)
    d.box("Metal1", upper.left, upper.bottom, upper.right, QB_Y + 0.08)
    d.box("Metal1", 2.72, QB_Y - 0.08, upper.right, QB_Y + 0.08)
    gate = pull_up_a["poly"]
    d.box("GatPoly", gate.left, gate.top, gate.right, QB_Y + 0.065)
    d.box("GatPoly", gate.left, QB_Y - 0.065, 2.85, QB_Y + 0.065)
    poly_contact(d, 2.85, QB_Y)

    # X: read port's middle node to the hold stack
    lower = read_driver["right"]
    upper = read_gate["right"]
    d.box("Metal1", lower.left, lower.top, lower.right, X_Y + 0.08)
    d.box("Metal1", lower.left, X_Y - 0.08, upper.right, X_Y + 0.08)
    d.box("Metal1", upper.left, X_Y - 0.08, upper.right, upper.top)

    # Y: the hold stack's inner node, widened to the minimum Metal1 area
    inner = read_hold["right"]
    d.box("Metal1", inner.left, inner.bottom, inner.right, inner.bottom + 0.57)

    # PORT LABELS
    for net, x in COLUMN_TRACKS.items():
        d.label("Metal2", net, x, top / 2)
    d.label("Metal3", "WWL", 0.2, WWL_Y)
    d.label("Metal3", "RWL", 0.2, RWL_Y)


def draw_tile(cell_drawing, path):
    """Two rows of two cells, the upper row flipped about x so that the rows share the VDD rail."""
    layout = cell_drawing.layout
    tile = layout.create_cell("bitcell_tile")
    cell = cell_drawing.top
    for row in range(2):
        for column in range(2):
            x = column * CELL_WIDTH
            if row == 0:
                place = db.DTrans(db.DVector(x, 0.0))
            else:
                place = db.DTrans(db.DTrans.M0, db.DVector(x, 2 * HEIGHT))
            tile.insert(db.DCellInstArray(cell.cell_index(), place))

    # port labels
    text = {metal: layout.layer(*spec) for metal, spec in (("Metal2", (10, 25)), ("Metal3", (30, 25)))}
    for column in range(2):
        for net in ("WBL", "WBLB", "RBL"):
            x = column * CELL_WIDTH + COLUMN_TRACKS[net]
            tile.shapes(text["Metal2"]).insert(db.DText(f"{net}{column}", x, HEIGHT / 2 + 0.3))
    for row in range(2):
        for net, y in (("WWL", WWL_Y), ("RWL", RWL_Y)):
            y_row = y if row == 0 else 2 * HEIGHT - y
            tile.shapes(text["Metal3"]).insert(db.DText(f"{net}{row}", 0.2, y_row))
    for net in ("VDD", "VSS"):
        tile.shapes(text["Metal2"]).insert(db.DText(net, COLUMN_TRACKS[net], HEIGHT / 2 + 0.3))

    options = db.SaveLayoutOptions()
    options.add_cell(tile.cell_index())
    layout.write(path, options)


def draw(path):
    d = Drawing("bitcell")
    draw_cell(d)
    options = db.SaveLayoutOptions()
    options.add_cell(d.top.cell_index())
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    d.layout.write(path, options)
    draw_tile(d, os.path.join(os.path.dirname(path), "bitcell_tile.gds"))
    return d


if __name__ == "__main__":
    drawing = draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bitcell.gds")
    box = drawing.top.dbbox()
    print(f"bitcell: {box.width():.2f} by {box.height():.2f} um")
