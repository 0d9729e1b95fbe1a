# Magic leaves EXTBlock out of its GDS, so it is added over each rppd body here, as the kit's
# own resistor cell draws it: the body and its heads grown by 0.18 um.
import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
marker = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
block = (poly.interacting(marker) + marker).sized(int(round(0.18 / layout.dbu)))
top.shapes(layout.layer(111, 0)).insert(block.merged())
layout.write(path)
