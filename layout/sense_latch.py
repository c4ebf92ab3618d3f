"""Draws the sense latch of cells/sense_latch.spice at the column pitch, three logic rows one above the other."""

import sys

from drawing import CELL_WIDTH, COLUMN_TRACKS, CONT, PAD, TRACK_WIDTH, WIRE, Drawing

# SUPPLY COMB
# VSS rails join a Metal1 strap at the left edge and VDD rails one at the right edge, so Metal2 is free
# for signals below the top row.
VSS_STRAP = (0.1, 0.3)
VDD_STRAP = (4.5, 4.7)
VSS_RAIL = (0.1, 4.25)
VDD_RAIL = (0.65, 4.7)
THIN = 0.2  # Metal2 on the latch nodes, at its minimum width

# Narrow devices and the 0.9 um PMOS sit this much higher than a 0.45 um device they abut, so that
# the contacts of a shared strip coincide instead of merging into a bar.
RAISE = 0.075
TAP_X = 0.8


class Row:
    """VSS rail, NMOS, gate row, PMOS in an NWell under 3 um tall, VDD rail with its tap."""

    def __init__(self, d, y0, nmos_max, gap, pmos_max):
        self.d = d
        self.y0 = y0
        self.nmos_y = y0 + 0.8
        self.n_top = self.nmos_y + nmos_max
        self.gate_y = self.n_top + gap / 2
        self.pmos_y = self.n_top + gap
        self.p_top = self.pmos_y + pmos_max
        self.vdd_y = self.p_top + 0.35
        self.vdd = self.vdd_y + 0.6
        self.top = self.p_top + 1.6
        self.pmos_x = []

        d.box("Metal1", VSS_RAIL[0], y0, VSS_RAIL[1], y0 + 0.4)
        d.box("Metal1", VDD_RAIL[0], self.vdd_y, VDD_RAIL[1], self.vdd)
        d.pcell("ptap1", {"w": "0.5u", "l": "0.5u"}, TAP_X, y0 - 0.05)
        d.pcell("ntap1", {"w": "0.6u", "l": "0.6u"}, TAP_X, self.vdd_y)

        # A well under 3 um tall generates no buried layer, so the tap's own needs no margin.
        d.box("NWell", 0.0, self.pmos_y - 0.4, CELL_WIDTH, self.vdd + 0.3)

    def finish(self):
        self.d.box("pSD", min(self.pmos_x) - 0.18, self.pmos_y - 0.3, max(self.pmos_x) + 0.18, self.p_top + 0.3)

    def place(self, kind, w, l, poly_left):
        _, _, shape = self.d.mos_shape(kind, w, l)
        y = self.nmos_y if kind == "nmos" else self.pmos_y
        device = self.d.mos(kind, w, l, poly_left - shape["poly"].left, y)
        if kind == "pmos":
            self.pmos_x += [device["active"].left, device["active"].right]
        return device

    def to_vss(self, strip):
        self.d.box("Metal1", strip.left, self.y0, strip.right, strip.top)

    def to_vdd(self, strip):
        self.d.box("Metal1", strip.left, strip.bottom, strip.right, self.vdd)

    def pair(self, n, p, pad_x, pad_y=None, side="left"):
        """NMOS and PMOS on one gate, contacted beside the gate in the gate row."""
        p_l = p[1]
        poly_left = pad_x + 0.3 - p_l / 2 if side == "left" else pad_x - 0.3 - p_l / 2
        n_left = poly_left if side == "left" else poly_left + p_l - n[1]
        nmos = self.place("nmos", n[0], n[1], n_left)
        pmos = self.place("pmos", p[0], p[1], poly_left)
        self.d.box("GatPoly", poly_left, nmos["poly"].top, poly_left + p_l, pmos["poly"].bottom)
        y = self.gate_y if pad_y is None else pad_y
        if side == "left":
            self.d.box("GatPoly", pad_x - 0.15, y - 0.15, poly_left + p_l, y + 0.15)
        else:
            self.d.box("GatPoly", poly_left, y - 0.15, pad_x + 0.15, y + 0.15)
        poly_pad(self.d, pad_x, y)
        return nmos, pmos


def poly_pad(d, x, y):
    d.square("GatPoly", x, y, 0.3)
    d.square("Cont", x, y, CONT)
    d.square("Metal1", x, y, 0.31)


def bar(d, strip, y1, y2):
    """Metal1 along a contact strip, stretched to cover y1 to y2."""
    d.box("Metal1", strip.left, min(strip.bottom, y1), strip.right, max(strip.top, y2))


def beside(device):
    """x of the next MOS in a row, sharing the contact strip on the right of this one."""
    return device["right"].left - 0.07


def column(d, nmos, pmos):
    """Gate shared by an NMOS and the PMOS above it."""
    d.box("GatPoly", min(nmos["poly"].left, pmos["poly"].left), nmos["poly"].top,
          max(nmos["poly"].right, pmos["poly"].right), pmos["poly"].bottom)


def link(d, lower, upper):
    """Metal1 from a contact strip in the NMOS row to one in the PMOS row."""
    d.box("Metal1", min(lower.left, upper.left), lower.bottom, max(lower.right, upper.right), upper.top)


def gate_pad(d, poly, y, x, metal=True):
    """Contact at x, y on a poly tab from the gate; returns x."""
    d.box("GatPoly", min(poly.left, x - 0.15), y - 0.15, max(poly.right, x + 0.15), y + 0.15)
    d.square("GatPoly", x, y, 0.3)
    d.square("Cont", x, y, CONT)
    if metal:
        d.square("Metal1", x, y, 0.31)
    return x


def draw(path):
    d = Drawing("sense_latch")
    left = 0.45  # first diffusion of every row, clear of the VSS strap

    # OUTPUT STAGE
    # Q_B inverter and output inverter share their supply diffusion.
    out = Row(d, 0.2, 0.5, 0.75, 1.0)
    q_b_y = out.n_top + 0.35
    nq = d.mos("nmos", 0.15, 0.13, left, out.nmos_y + 0.1)
    pq = d.mos("pmos", 0.15, 0.13, left, out.pmos_y)
    no = d.mos("nmos", 0.5, 0.13, beside(nq), out.nmos_y)
    po = d.mos("pmos", 1.0, 0.13, beside(pq), out.pmos_y)
    out.pmos_x += [pq["active"].left, po["active"].right]
    out.to_vss(nq["right"])
    out.to_vdd(pq["right"])
    column(d, nq, pq)
    column(d, no, po)
    # HOLD_B lands above the PMOS, straight under its drop from the latch
    hb_x, hb_y = 0.755, pq["poly"].top + 0.6
    d.box("GatPoly", pq["poly"].left, pq["poly"].top, pq["poly"].right, hb_y)
    gate_pad(d, pq["poly"], hb_y, hb_x)
    gate_pad(d, no["poly"], q_b_y, no["poly"].center().x)
    link(d, nq["left"], pq["left"])
    d.box("Metal1", nq["left"].left, q_b_y - 0.13, no["poly"].center().x, q_b_y + 0.13)
    d.via1(hb_x, hb_y)

    q_x = no["right"].center().x
    q_top = po["right"].center().y
    d.via1(q_x, no["right"].center().y)
    d.via1(q_x, q_top)
    d.vwire(q_x, 0.0, q_top)
    d.label("Metal2", "Q", q_x, 0.1)
    out.finish()

    # LATCH
    # Hold inverter, keeper, transmission gate and LE complement in one row. Adjacent devices share
    # their diffusion: HOLD_B, VSS, FEED_N, HOLD, SO_B from the left in the NMOS row, and VDD, FEED_P
    # and HOLD in the PMOS row. The gates of the keeper's cut devices and of the transmission gate
    # cross over: LE_B joins its two gates in poly under the HOLD strap, LE reaches its own through
    # Metal3.
    latch = Row(d, out.top, 0.45, 1.7, 0.9)
    low, mid, high = (latch.n_top + 0.35 + step * 0.5 for step in range(3))
    ni = d.mos("nmos", 0.45, 0.2, left, latch.nmos_y)
    nf1 = d.mos("nmos", 0.15, 0.25, beside(ni), latch.nmos_y + RAISE)
    nf2 = d.mos("nmos", 0.15, 0.13, beside(nf1), latch.nmos_y + RAISE)
    nt = d.mos("nmos", 0.45, 0.2, beside(nf2), latch.nmos_y)
    ne = d.mos("nmos", 0.3, 0.2, nt["active"].right + 0.21, latch.nmos_y)
    pi = d.mos("pmos", 0.45, 0.13, left, latch.pmos_y)
    pf1 = d.mos("pmos", 0.15, 0.25, beside(pi), latch.pmos_y + RAISE)
    pf2 = d.mos("pmos", 0.15, 0.13, beside(pf1), latch.pmos_y + RAISE)
    pt = d.mos("pmos", 0.9, 0.13, beside(pf2), latch.pmos_y + RAISE)
    pe_x = ne["poly"].left - d.mos_shape("pmos", 0.15, 0.13)[2]["poly"].left
    pe = d.mos("pmos", 0.15, 0.13, pe_x, latch.pmos_y)
    latch.pmos_x += [pi["active"].left, pe["active"].right]
    for nmos in (ni, ne):
        latch.to_vss(nmos["right"])
    for pmos in (pi, pe):
        latch.to_vdd(pmos["right"])
    for feed in (nf1, pf1):
        d.square("Metal1", feed["right"].center().x, feed["right"].center().y, 0.32)

    # HOLD_B to the keeper's gates, with a drop to the Q_B inverter
    column(d, ni, pi)
    link(d, ni["left"], pi["left"])
    hb_gate = gate_pad(d, nf1["poly"], mid, (nf1["poly"].left + pf1["poly"].right) / 2)
    d.box("GatPoly", nf1["poly"].left, nf1["poly"].top, nf1["poly"].right, mid)
    d.box("GatPoly", pf1["poly"].left, mid, pf1["poly"].right, pf1["poly"].bottom)
    d.box("Metal1", ni["left"].left, mid - 0.13, hb_gate, mid + 0.13)
    drop_y = ni["left"].center().y
    d.via1(hb_x, drop_y)
    d.vwire(hb_x, hb_y, drop_y, THIN)

    # HOLD strap between the keeper and the gate, over to the hold inverter's gate
    d.box("Metal1", pt["left"].left, nt["left"].bottom, nt["left"].right, pt["left"].top)
    hold_x = ni["poly"].right - 0.01
    gate_pad(d, ni["poly"], low, hold_x, metal=False)
    d.box("Metal1", hold_x - 0.12, low - 0.13, nt["left"].right, low + 0.13)

    # LE_B poly from the keeper's NMOS gate under the strap to the gate's PMOS
    d.box("GatPoly", nf2["poly"].left, nf2["poly"].top, nf2["poly"].right, mid + 0.15)
    d.box("GatPoly", nf2["poly"].left, mid - 0.15, pt["poly"].right, mid + 0.15)
    d.box("GatPoly", pt["poly"].left, mid - 0.15, pt["poly"].right, pt["poly"].bottom)
    le_b_x = nt["left"].right + 0.18 + 0.155
    gate_pad(d, pt["poly"], mid, le_b_x)
    d.box("Metal1", le_b_x, mid - 0.13, ne["left"].right, mid + 0.13)
    link(d, ne["left"], pe["left"])

    # LE to the transmission gate's NMOS in poly, to the keeper's PMOS through Metal3
    column(d, ne, pe)
    d.box("GatPoly", nt["poly"].left, nt["poly"].top, nt["poly"].right, low + 0.15)
    d.box("GatPoly", nt["poly"].left, low - 0.15, ne["poly"].right, low + 0.15)
    d.box("GatPoly", pf2["poly"].left, high - 0.15, pf2["poly"].right, pf2["poly"].bottom)
    keeper_le = pt["left"].left - 0.18 - 0.155
    gate_pad(d, pf2["poly"], high, keeper_le)
    enable_le = ne["left"].right + 0.18 + 0.155
    gate_pad(d, ne["poly"], high, enable_le)
    for x in (keeper_le, enable_le):
        d.rail_to_bus(x, high)
    d.hwire(high, 0.0, CELL_WIDTH, metal="Metal3")
    d.label("Metal3", "LE", 0.2, high)

    # SO_B between the gate's two halves
    so_b_n = (nt["right"].center().x, nt["right"].center().y)
    so_b_p = (pt["right"].center().x, pt["right"].top - 0.2)
    d.via1(*so_b_n)
    d.via1(*so_b_p)
    so_b_x = (so_b_n[0] + so_b_p[0]) / 2
    d.vwire(so_b_x, so_b_n[1], so_b_p[1])
    latch.finish()

    # SENSING INVERTER AND BUFFER
    sense = Row(d, latch.top, 0.8, 1.0, 1.2)
    sn, sp = sense.pair((0.15, 0.8), (1.2, 0.13), TAP_X)
    nb, pb = sense.pair((0.8, 0.13), (1.2, 0.13), 2.6)
    for device in (sn, nb):
        sense.to_vss(device["left"])
    for device in (sp, pb):
        sense.to_vdd(device["left"])
    bar(d, sn["right"], sn["right"].bottom, sense.gate_y + 0.15)
    bar(d, sp["right"], sense.gate_y - 0.15, sp["right"].top)
    d.hwire(sense.gate_y, sp["right"].left, 2.6, metal="Metal1")
    d.box("Metal1", nb["right"].left, nb["right"].bottom, pb["right"].right, pb["right"].top)
    buffer_x = nb["right"].center().x
    d.via1(buffer_x, sense.nmos_y + 0.4)
    d.vwire(buffer_x, so_b_p[1], sense.nmos_y + 0.4, THIN)
    d.hwire(so_b_p[1], so_b_p[0] - PAD / 2, buffer_x + THIN / 2, PAD)
    sense.finish()

    # SUPPLIES AND TRACKS
    header = sense.top
    height = header + 0.45
    d.box("Metal1", VSS_RAIL[0], header, VSS_RAIL[1], header + 0.3)
    d.box("Metal1", VSS_STRAP[0], out.y0, VSS_STRAP[1], header + 0.3)
    d.box("Metal1", VDD_STRAP[0], out.vdd_y, VDD_STRAP[1], sense.vdd)
    vss_x, rbl_x, vdd_x = COLUMN_TRACKS["VSS"], COLUMN_TRACKS["RBL"], COLUMN_TRACKS["VDD"]
    d.via1(vss_x, header + 0.15)
    d.square("Metal2", vss_x, header + 0.15, 0.4)
    d.vwire(vss_x, header + 0.15, height, TRACK_WIDTH)
    d.via1(vdd_x, sense.vdd_y + 0.3)
    d.vwire(vdd_x, sense.vdd_y + 0.3, height, TRACK_WIDTH)

    # RBL drops on its track and turns left to the sensing gate above the VDD rail
    jog_y = header - 0.45
    d.vwire(rbl_x, jog_y - WIRE / 2, height, TRACK_WIDTH)
    d.hwire(jog_y, TAP_X - WIRE / 2, rbl_x + TRACK_WIDTH / 2)
    d.vwire(TAP_X, sense.gate_y, jog_y + WIRE / 2)
    d.via1(TAP_X, sense.gate_y)
    for net, x in (("VSS", vss_x), ("RBL", rbl_x), ("VDD", vdd_x)):
        d.label("Metal2", net, x, height - 0.1)

    d.write(path)
    return d


if __name__ == "__main__":
    drawing = draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sense_latch.gds")
    box = drawing.top.dbbox()
    print(f"sense_latch: {box.width():.2f} by {box.height():.2f} um")
