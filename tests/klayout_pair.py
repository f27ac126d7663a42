# Places the top cells of two layouts side by side, 20 um apart, under one top cell named pair.
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pair")
offset = 0
for index, path in enumerate((first, second)):  # noqa: F821 (set by -rd)
    source = db.Layout()
    source.read(path)
    child = layout.create_cell(f"part{index}")
    child.copy_tree(source.top_cell())
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(offset, 0))))
    offset += child.dbbox().width() + 20
layout.write(out)  # noqa: F821
