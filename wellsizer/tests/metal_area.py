# Area and perimeter of each metal of one cell, in um2 and um, merged per layer
import klayout.db as db

layout = db.Layout()
layout.read(gds)
for number, name in ((126, "TopMetal1"), (134, "TopMetal2")):
    index = layout.find_layer(number, 0)
    if index is None:
        raise RuntimeError(f"metal_area.py: no {name} in {gds}")
    region = db.Region(layout.cell(cell).begin_shapes_rec(index)).merged()
    print(f"{name} {region.area() * layout.dbu ** 2:.6g} {region.perimeter() * layout.dbu:.6g}")
