"""Draws the bitline precharge of cells/precharge.spice at the column pitch."""

import sys

from drawing import CELL_WIDTH, COLUMN_TRACKS, TRACK_WIDTH, Drawing

HEIGHT = 4.4
PMOS_Y = 1.3
PRE_B_Y = 0.75
STACK_X = 4.05   # PRE_B via stack, right of the VDD track


def draw(path):
    d = Drawing("precharge")
    rbl_x, vdd_x = COLUMN_TRACKS["RBL"], COLUMN_TRACKS["VDD"]

    # PMOS, drain under the RBL track
    _, _, shape = d.mos_shape("pmos", 2.0, 0.13)
    device = d.mos("pmos", 2.0, 0.13, rbl_x - shape["left"].center().x, PMOS_Y)
    active = device["active"]

    # gate down to PRE_B
    poly = device["poly"]
    gate_x = poly.center().x
    d.box("GatPoly", poly.left, PRE_B_Y, poly.right, poly.bottom)
    d.square("GatPoly", gate_x, PRE_B_Y, 0.3)
    d.square("Cont", gate_x, PRE_B_Y, 0.16)
    d.box("Metal1", gate_x - 0.155, PRE_B_Y - 0.155, STACK_X + 0.155, PRE_B_Y + 0.155)
    d.rail_to_bus(STACK_X, PRE_B_Y)
    d.hwire(PRE_B_Y, 0.0, CELL_WIDTH, metal="Metal3")

    # drain to RBL
    for y in (active.bottom + 0.5, active.top - 0.5):
        d.via1(rbl_x, y)

    # well tap beside the source, both on VDD
    # The well stays under 3 um tall, so no buried layer is generated around the tap's own.
    tap_x = 3.7
    d.pcell("ntap1", {"w": "0.6u", "l": "1u"}, tap_x, active.center().y - 0.5)
    source = device["right"]
    d.box("Metal1", source.left, active.center().y - 0.6, tap_x + 0.5, active.center().y + 0.6)
    for y in (active.center().y - 0.4, active.center().y + 0.4):
        d.via1(vdd_x, y)
    d.box("NWell", 0.0, active.bottom - 0.4, CELL_WIDTH, active.top + 0.4)

    # tracks and labels
    for net, x in (("RBL", rbl_x), ("VDD", vdd_x)):
        d.vwire(x, 0.0, HEIGHT, TRACK_WIDTH)
        d.label("Metal2", net, x, HEIGHT - 0.2)
    d.label("Metal3", "PRE_B", 0.2, PRE_B_Y)

    d.write(path)
    return d


if __name__ == "__main__":
    drawing = draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/precharge.gds")
    box = drawing.top.dbbox()
    print(f"precharge: {box.width():.2f} by {box.height():.2f} um")
