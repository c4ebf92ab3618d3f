import sys

from drawing import CELL_WIDTH, COLUMN_TRACKS, CONT, PAD, TRACK_WIDTH, WIRE, Drawing

# PLACEMENT
# A PMOS PCell draws its own NWell 0.31 um around the active, so every active keeps that far from
# the column's sides.
SIDE = 0.31
ACTIVE = 0.81       # length of a one-finger active at l = 0.13 um, w of 0.3 um or more
PAIR_PITCH = 0.51   # second device of a shared-diffusion pair, l + 0.38 um
ROW_GAP = 0.4
LANE_PITCH = 0.6

# VERTICAL WIRES
# Metal2 between the rows. The supplies climb on Metal3, so these only keep clear of the supply
# landings on the rails.
VSS_BUS = 1.8
VDD_BUS = 3.0
DATA = 0.4
DATA_B = 4.35
ENABLE_B = 2.4
ENABLE = 1.3
DRIVE = 1.2
DRIVE_B = CELL_WIDTH - DRIVE


class Row:
    """VSS rail, NMOS, gate lanes, PMOS in one NWell, VDD rail with its tap."""

    def __init__(self, d, y0, nmos_w, pmos_w, lanes):
        self.d = d
        self.vss = y0 + 0.25
        self.nmos_y = y0 + 0.9
        self.lanes = [self.nmos_y + nmos_w + 0.5 + LANE_PITCH * index for index in range(lanes)]
        self.pmos_y = self.lanes[-1] + 0.5
        vdd_y = self.pmos_y + pmos_w + 0.5
        self.vdd = vdd_y + 0.5
        self.vdd_top = vdd_y + 1.0
        self.top = vdd_y + 2.3
        self.pmos = []

        d.box("Metal1", 0.0, y0, CELL_WIDTH, y0 + 0.5)
        d.box("Metal1", 0.0, vdd_y, CELL_WIDTH, vdd_y + 1.0)
        d.box("NWell", 0.0, self.pmos_y - 0.45, CELL_WIDTH, self.top)
        d.pcell("ptap1", {"w": "0.5u", "l": "0.5u"}, 2.15, y0)
        d.pcell("ntap1", {"w": "1u", "l": "1u"}, 1.9, vdd_y)

    def nmos(self, w, x):
        return self.d.mos("nmos", w, 0.13, x, self.nmos_y)

    def pmos_at(self, w, x):
        device = self.d.mos("pmos", w, 0.13, x, self.pmos_y)
        self.pmos.append(device["active"])
        return device

    def to_vss(self, strip):
        self.d.box("Metal1", strip.left, self.vss, strip.right, strip.top)

    def to_vdd(self, strip):
        self.d.box("Metal1", strip.left, strip.bottom, strip.right, self.vdd)

    def to_lane(self, strip, y):
        self.d.box("Metal1", strip.left, min(strip.top, y - PAD / 2), strip.right, max(strip.bottom, y + PAD / 2))

    def finish(self):
        """One pSD over the row's PMOS, as far out as each PCell's own, so that their implants merge."""
        left = min(box.left for box in self.pmos) - 0.18
        right = max(box.right for box in self.pmos) + 0.18
        top = max(box.top for box in self.pmos) + 0.3
        self.d.box("pSD", left, self.pmos_y - 0.3, right, top)


def gate(d, nmos, pmos, x, y, via=True):
    """Joins a gate from NMOS to PMOS and contacts it at x, y."""
    poly = pmos["poly"]
    d.box("GatPoly", poly.left, nmos["poly"].top, poly.right, poly.bottom)
    d.box("GatPoly", min(poly.left, x - 0.15), y - 0.15, max(poly.right, x + 0.15), y + 0.15)
    d.square("GatPoly", x, y, 0.3)
    d.square("Cont", x, y, CONT)
    if via:
        d.via1(x, y)
    else:
        d.square("Metal1", x, y, PAD)


def pmos_over(row, nmos, w):
    """PMOS of width w with its gate over the NMOS's gate."""
    poly = row.d.mos_shape("pmos", w, 0.13)[2]["poly"]
    return row.pmos_at(w, nmos["poly"].left - poly.left)


def output_stage(d, row, x, drain, track, gate_x):
    """Output inverter, drains on a bitline track, gate contacted on Metal2 at gate_x."""
    source = "right" if drain == "left" else "left"
    nmos = row.nmos(1.2, x)
    pmos = pmos_over(row, nmos, 1.0)
    row.to_vss(nmos[source])
    row.to_vdd(pmos[source])
    top = pmos[drain].center().y
    d.via1(track, nmos[drain].center().y)
    d.via1(track, top)
    d.vwire(track, 0.0, top, TRACK_WIDTH)
    gate(d, nmos, pmos, gate_x, row.lanes[0])


def predriver(d, row, left, data_x, out_x):
    """NOR of the enable complement and one data input. Returns the x of the enable's gate contact.

    The PMOS pair runs from VDD at the column's centre outwards, enable gate first, as the schematic's
    series order."""
    if left:
        outer_x, inner_x, outer, inner, inward = SIDE, SIDE + PAIR_PITCH, "left", "right", 1
    else:
        inner_x = CELL_WIDTH - SIDE - ACTIVE - PAIR_PITCH
        outer_x, outer, inner, inward = inner_x + PAIR_PITCH, "right", "left", -1
    lower, upper = row.lanes
    n_outer, n_inner = row.nmos(0.3, outer_x), row.nmos(0.3, inner_x)
    p_outer, p_inner = row.pmos_at(0.8, outer_x), row.pmos_at(0.8, inner_x)

    row.to_vss(n_outer[outer])
    row.to_vss(n_inner[inner])
    row.to_vdd(p_inner[inner])

    # output joined in the upper lane
    row.to_lane(n_outer[inner], upper)
    row.to_lane(p_outer[outer], upper)
    strip = p_outer[outer]
    d.box("Metal1", min(strip.left, out_x - PAD / 2), upper - PAD / 2,
          max(strip.right, out_x + PAD / 2), upper + PAD / 2)
    d.via1(out_x, upper)

    # gates in the lower lane, data on Metal2 and enable on Metal1
    gate(d, n_outer, p_outer, data_x, lower)
    enable_x = round(n_inner["poly"].center().x + inward * 0.3, 3)
    gate(d, n_inner, p_inner, enable_x, lower, via=False)
    return enable_x


def draw(path):
    d = Drawing("write_driver")

    # OUTPUT STAGE
    outputs = Row(d, 0.5, 1.2, 1.0, 1)
    output_stage(d, outputs, SIDE, "left", COLUMN_TRACKS["WBL"], DRIVE)
    output_stage(d, outputs, CELL_WIDTH - SIDE - ACTIVE, "right", COLUMN_TRACKS["WBLB"], DRIVE_B)
    outputs.finish()

    # PRE-DRIVERS
    predrivers = Row(d, outputs.top + ROW_GAP, 0.3, 0.8, 2)
    lower, upper = predrivers.lanes
    enable_left = predriver(d, predrivers, True, DATA, DRIVE)
    enable_right = predriver(d, predrivers, False, DATA_B, DRIVE_B)
    predrivers.finish()
    d.box("Metal1", enable_left - PAD / 2, lower - PAD / 2, enable_right + PAD / 2, lower + PAD / 2)
    d.via1(ENABLE_B, lower)
    for x in (DRIVE, DRIVE_B):
        d.vwire(x, outputs.lanes[0], upper)

    # INPUT INVERTERS
    inputs = Row(d, predrivers.top + ROW_GAP, 0.3, 0.6, 2)
    data_lane, enable_lane = inputs.lanes

    # enable: drain on the left, on the enable complement's wire
    nmos = inputs.nmos(0.3, ENABLE_B - 0.15)
    pmos = pmos_over(inputs, nmos, 0.6)
    inputs.to_vss(nmos["right"])
    inputs.to_vdd(pmos["right"])
    d.via1(ENABLE_B, nmos["left"].center().y)
    d.via1(ENABLE_B, pmos["left"].center().y)
    d.vwire(ENABLE_B, lower, pmos["left"].center().y)
    gate(d, nmos, pmos, ENABLE, enable_lane)

    # data: drain on the right, on the data complement's wire
    nmos = inputs.nmos(0.2, CELL_WIDTH - SIDE - 0.87)
    pmos = pmos_over(inputs, nmos, 0.4)
    inputs.to_vss(nmos["left"])
    inputs.to_vdd(pmos["left"])
    d.via1(DATA_B, nmos["right"].center().y)
    d.via1(DATA_B, pmos["right"].center().y)
    d.vwire(DATA_B, lower, pmos["right"].center().y)
    data_gate_x = round(nmos["poly"].center().x - 0.3, 3)
    gate(d, nmos, pmos, data_gate_x, data_lane, via=False)
    d.via1(DATA, data_lane)
    d.box("Metal1", DATA - PAD / 2, data_lane - PAD / 2, data_gate_x, data_lane + PAD / 2)
    inputs.finish()

    # ENABLE LINE AND DATA PIN
    top = inputs.top
    enable_y = inputs.vdd_top + 0.5
    d.hwire(enable_y, 0.0, CELL_WIDTH, WIRE, "Metal3")
    d.vwire(ENABLE, enable_lane, enable_y)
    d.via2(ENABLE, enable_y)
    d.vwire(DATA, lower, top)

    # SUPPLIES
    # The column's VSS and VDD tracks end in the output row and climb on Metal3 buses.
    rows = (outputs, predrivers, inputs)
    d.vwire(COLUMN_TRACKS["VSS"], 0.0, outputs.vss, TRACK_WIDTH)
    d.vwire(COLUMN_TRACKS["VDD"], 0.0, outputs.vss, TRACK_WIDTH)
    d.via2(COLUMN_TRACKS["VDD"], outputs.vss)
    d.hwire(outputs.vss, VDD_BUS - TRACK_WIDTH / 2, COLUMN_TRACKS["VDD"], TRACK_WIDTH, "Metal3")
    d.vwire(VSS_BUS, outputs.vss, inputs.vss, TRACK_WIDTH, "Metal3")
    d.vwire(VDD_BUS, outputs.vss, inputs.vdd, TRACK_WIDTH, "Metal3")
    for row in rows:
        d.rail_to_bus(VSS_BUS, row.vss)
        d.rail_to_bus(VDD_BUS, row.vdd)

    # PORT LABELS
    for net in ("WBL", "VSS", "VDD", "WBLB"):
        d.label("Metal2", net, COLUMN_TRACKS[net], 0.2)
    d.label("Metal2", "D", DATA, top - 0.2)
    d.label("Metal3", "WEN", 0.3, enable_y)

    d.write(path)
    return d


if __name__ == "__main__":
    drawing = draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/write_driver.gds")
    box = drawing.top.dbbox()
    print(f"write_driver: {box.width():.2f} by {box.height():.2f} um, from x {box.left:.2f} to {box.right:.2f}")
