"""Places the drawn blocks of a data column, for its area and the pictures in doc/."""

import sys

import klayout.db as db

CELLS = 16
GAP = 2.0  # between the blocks laid side by side


def load(layout, folder, name):
    source = db.Layout()
    source.read(f"{folder}/{name}.gds")
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    return cell


def place(top, cell, trans):
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def main(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    blocks = {name: load(layout, folder, name)
              for name in ("sense_latch", "precharge", "bitcell", "write_driver")}
    height = {name: cell.dbbox().height() for name, cell in blocks.items()}

    # STACKED COLUMN
    # Sense latch at the bottom, then precharge, the cells with every other row flipped about x,
    # and the write driver on top.
    column = layout.create_cell("data_column")
    y = 0.0
    for name in ("sense_latch", "precharge"):
        place(column, blocks[name], db.DTrans(0.0, y))
        y += height[name]
    for row in range(CELLS):
        if row % 2:
            place(column, blocks["bitcell"], db.DTrans(db.DTrans.M0, 0.0, y + height["bitcell"]))
        else:
            place(column, blocks["bitcell"], db.DTrans(0.0, y))
        y += height["bitcell"]
    place(column, blocks["write_driver"], db.DTrans(0.0, y))

    # BLOCKS SIDE BY SIDE
    side = layout.create_cell("column_blocks")
    x = 0.0
    for name in ("write_driver", "bitcell", "precharge", "sense_latch"):
        place(side, blocks[name], db.DTrans(x, 0.0))
        x += blocks[name].dbbox().width() + GAP

    for cell in (column, side):
        layout.write(f"{folder}/{cell.name}.gds", db.SaveLayoutOptions().add_cell(cell.cell_index()))
    box = column.dbbox()
    cell_area = blocks["bitcell"].dbbox().area()
    print(f"data_column: {box.width():.2f} by {box.height():.2f} um ({box.area():.0f} um2); "
          f"bitcell {cell_area:.2f} um2, array of {CELLS * CELLS} cells {CELLS * CELLS * cell_area:.0f} um2, "
          f"{CELLS} columns {CELLS * box.area():.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
