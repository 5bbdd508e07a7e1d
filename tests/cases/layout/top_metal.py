# TopMetal1 width, space and MIM space breaches, and TopMetal1 labels shorted together, in a drawn GDS
import json
import os
import sys

import klayout.db as db

gds = sys.argv[1]

technology = os.path.join(os.environ["KLAYOUT_PATH"], "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
with open(technology) as file:
    rules = json.load(file)["techParams"]

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
metal = db.Region(top.begin_shapes_rec(layout.layer(126, 0))).merged()
mim = db.Region(top.begin_shapes_rec(layout.layer(36, 0))).merged()


def units(rule):
    return round(float(rules[rule]) / layout.dbu)


checks = (("TM1.a", metal.width_check(units("TM1_a"))),
          ("TM1.b", metal.space_check(units("TM1_b"))),
          ("MIM.e", metal.separation_check(mim, units("Mim_e"))))
for name, breaches in checks:
    for pair in breaches.each():
        centre = pair.bbox().to_dtype(layout.dbu).center()
        print(f"{name} at {centre.x:.3f} {centre.y:.3f}")

shapes = {}
for text in top.shapes(layout.layer(126, 25)).each():
    position = text.text.trans.disp
    owner = next((index for index, polygon in enumerate(metal.each()) if polygon.inside(position)), None)
    if owner is None:
        print(f"label {text.text.string} off TopMetal1")
    else:
        shapes.setdefault(owner, []).append(text.text.string)
for names in shapes.values():
    if len(names) > 1:
        print("short " + " ".join(sorted(names)))
