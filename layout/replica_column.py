"""Draws the replica column of cells/replica_column.spice from the kit's PCells."""

import sys

from drawing import BUS, CELL_HEIGHT, CELL_WIDTH, CONT, PAD, WIRE, Drawing, Strip

# STACK COUNTS
# Each must equal the number of lines of its group in cells/replica_column.spice.
ON_STACKS = 3
TMARGIN_STACKS = 3
OFF_STACKS = 24
STACK_COLUMNS = 2  # the positions are shared equally between the columns
LOAD_DEVICES = 5   # wide off devices on the bitline, XCAP lines
LOAD_WIDTH = 20.0

# PITCHES
ROW_PITCH = CELL_HEIGHT   # one read stack a row
LOAD_PITCH = CELL_WIDTH   # one gate load a cell of the dummy row
LOADS = 16
COLUMN_PITCH = 8.5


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
    d = Drawing("replica_column")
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

    d.write(path)
    return d


if __name__ == "__main__":
    drawing = draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/replica_column.gds")
    box = drawing.top.dbbox()
    print(f"replica_column: {box.width():.2f} by {box.height():.2f} um, stacks {stack_kinds()}")
