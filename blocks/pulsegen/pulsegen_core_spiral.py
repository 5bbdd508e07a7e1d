# Inductor cell with its metal only, for the spiral's substrate capacitance
#
# The kit's inductor PCell covers the spiral with NoFill markers on every
# metal level. Magic reads them as obstruction metal and takes them as a
# shield, which cuts the spiral's fringe capacitance to the substrate to
# about a third, so they and the other markers are left out here.

# KLayout exits 0 on SystemExit, so a failure raises RuntimeError, which exits 1.
import klayout.db as db

METALS = {8, 10, 30, 50, 67, 126, 134}
VIAS = {19, 29, 49, 66, 125, 133}
PURPOSES = {0, 2, 25}

source = db.Layout()
source.read(gds)
if not source.has_cell(cell):
    raise RuntimeError(f"pulsegen_core_spiral.py: {gds} holds no cell {cell}")

target = db.Layout()
target.dbu = source.dbu
copy = target.create_cell(cell)
kept = 0
for index in source.layer_indexes():
    info = source.get_info(index)
    if info.layer in METALS and info.datatype in PURPOSES or info.layer in VIAS and info.datatype == 0:
        shapes = source.cell(cell).begin_shapes_rec(index)
        layer = target.layer(info.layer, info.datatype)
        while not shapes.at_end():
            copy.shapes(layer).insert(shapes.shape(), shapes.trans())
            kept += 1
            shapes.next()
if not kept:
    raise RuntimeError(f"pulsegen_core_spiral.py: the cell {cell} holds no metal")
target.write(out)
