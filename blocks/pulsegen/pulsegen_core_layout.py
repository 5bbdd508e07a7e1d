# Layout of pulsegen_core, the LC oscillator core of the pulse generator
# KLayout exits 0 on SystemExit, so a failure raises RuntimeError, which exits 1.
import json
import math
import os

import pya

# sizes
values = {}
with open(sizes) as file:
    for number, line in enumerate(file, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            key, value = words
            values[key] = float(value)
        except ValueError:
            raise RuntimeError(f"pulsegen_core_layout.py: {sizes}:{number}: not a 'key number' line")


def microns(key):
    if key not in values:
        raise RuntimeError(f"pulsegen_core_layout.py: {sizes} has no {key}")
    return values[key] * 1e6


def length(number):
    return f"{round(number, 3):g}u"


# kit limits
# The rppd PCell draws a w or l under its minimum at the minimum and keeps
# the asked value as its parameter, and cmim and npn13G2 draw out-of-range
# sizes as asked, so we refuse such sizes here before anything is drawn.
def kit_file():
    for folder in os.environ.get("KLAYOUT_PATH", "").split(os.pathsep):
        path = os.path.join(folder, "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
        if folder and os.path.exists(path):
            return path
    raise RuntimeError("pulsegen_core_layout.py: no sg13g2_tech.json under KLAYOUT_PATH")


def si(text):
    scales = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    text = str(text)
    try:
        if text[-1:] in scales:
            return float(text[:-1]) * scales[text[-1]]
        return float(text)
    except ValueError:
        raise RuntimeError(f"pulsegen_core_layout.py: cannot read the kit's value {text!r}")


# The inductor's limits are in its PCell declaration, not in the JSON file.
def inductor_limits():
    library = pya.Library.library_by_name("SG13_dev")
    declaration = library and library.layout().pcell_declaration("inductor3")
    if not declaration:
        raise RuntimeError("pulsegen_core_layout.py: the kit's SG13_dev library has no inductor3")
    return {f"inductor3_{parameter.name}": parameter.default for parameter in declaration.get_parameters()
            if parameter.name in ("Wmin", "Smin", "Dmin", "minNr_t")}


with open(kit_file()) as file:
    kit = json.load(file)["techParams"]
kit.update(inductor_limits())
grid = float(kit["grid"])
slack = grid * 1e-9
top_width, top_space = float(kit["TM1_a"]), float(kit["TM1_b"])
mim_space = float(kit["Mim_e"])

RANGES = [
    (["quench_w", "base_res_w"], "rppd_minW", "rppd_maxW"),
    (["quench_l", "base_res_l"], "rppd_minL", "rppd_maxL"),
    ([f"{name}_{side}" for name in ("tank_cap", "cross_cap", "tap_series_cap", "tap_shunt_cap") for side in "wl"],
     "cmim_minLW", "cmim_maxLW"),
    (["pair_nx"], "npn13G2_minNX", "npn13G2_maxNX"),
    (["inductor_width"], "inductor3_Wmin", None),
    (["inductor_space"], "inductor3_Smin", None),
    (["inductor_diameter"], "inductor3_Dmin", None),
    (["inductor_turns"], "inductor3_minNr_t", None),
]
WHOLE = ["pair_nx", "inductor_turns"]

problems = []
for keys, low, high in RANGES:
    for key in keys:
        value = values.get(key)
        if value is None:
            raise RuntimeError(f"pulsegen_core_layout.py: {sizes} has no {key}")
        if value < si(kit[low]) - slack:
            problems.append(f"{key} {value:g} is below the kit's {low} of {kit[low]}")
        if high and value > si(kit[high]) + slack:
            problems.append(f"{key} {value:g} is above the kit's {high} of {kit[high]}")
        if key in WHOLE:
            if value != round(value):
                problems.append(f"{key} {value:g} is not a whole number")
        else:
            steps = round(value * 1e6, 3) / grid
            if abs(steps - round(steps)) > 1e-6:
                problems.append(f"{key} {value:g} is off the kit's grid of {grid:g} um")
# The inductor PCell widens a diameter under its own minimum for the width,
# space and turns without a word, so that minimum comes from the kit's own
# function, on the 0.01 um grid the PCell draws on.
if not problems:
    from sg13g2_pycell_lib.ihp.utility_functions import inductor_minD
    least = inductor_minD(microns("inductor_width"), microns("inductor_space"), int(values["inductor_turns"]), 0.01)
    if microns("inductor_diameter") < least - 1e-6:
        problems.append(f"inductor_diameter {values['inductor_diameter']:g} is below the {least:g} um that the kit's "
                        f"inductor3 draws at least for its width, space and turns")
    for key in ("inductor_width", "inductor_space", "inductor_diameter"):
        steps = round(microns(key), 3) / 0.01
        if abs(steps - round(steps)) > 1e-6:
            problems.append(f"{key} {values[key]:g} is off the 0.01 um grid the kit's inductor3 draws on")
if problems:
    raise RuntimeError("\n".join(f"pulsegen_core_layout.py: {sizes}: {problem}" for problem in problems))


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("pulsegen_core")

LAYERS = {
    "pSD": (14, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0), "MIM": (36, 0), "PolyRes": (128, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0), "TopVia2": (133, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# cut above each metal: layer, size, space, enclosure
CUTS = {
    "Metal1": ("Via1", 0.19, 0.29, 0.05), "Metal2": ("Via2", 0.19, 0.29, 0.05),
    "Metal3": ("Via3", 0.19, 0.29, 0.05), "Metal4": ("Via4", 0.19, 0.29, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.43), "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5),
}


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer(name)).insert(box)
    return box


def label(name, text, x, y):
    top.shapes(layer(name, 25)).insert(pya.DText(text, snap(x), snap(y)))


def cuts(metal, x1, y1, x2, y2):
    name, size, space, enclosure = CUTS[metal]
    left, right = min(x1, x2) + enclosure, max(x1, x2) - enclosure
    bottom, upper = min(y1, y2) + enclosure, max(y1, y2) - enclosure
    columns = math.floor((right - left + space) / (size + space) + 1e-6)
    rows = math.floor((upper - bottom + space) / (size + space) + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {name} at ({x1:.3f}, {y1:.3f})")
    x0 = left + (right - left - columns * size - (columns - 1) * space) / 2
    y0 = bottom + (upper - bottom - rows * size - (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = snap(x0 + column * (size + space)), snap(y0 + row * (size + space))
            top.shapes(layer(name)).insert(pya.DBox(x, y, x + size, y + size))


def stack(low, high, x1, y1, x2, y2):
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        rect(metal, x1, y1, x2, y2)
    for metal in levels[:-1]:
        cuts(metal, x1, y1, x2, y2)


# mirrored drawing: the left half is drawn, and its image about the axis x = 0 with it
def both(draw, name, x1, y1, x2, y2):
    draw(name, x1, y1, x2, y2)
    draw(name, -x1, y1, -x2, y2)


def both_stack(low, high, x1, y1, x2, y2):
    stack(low, high, x1, y1, x2, y2)
    stack(low, high, -x1, y1, -x2, y2)


def place(device, parameters, x=0.0, y=0.0, rotation=0):
    cell = layout.create_cell(device, "SG13_dev", parameters)
    return top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1.0, rotation, False, snap(x), snap(y))))


def twin(instance):
    """The image of a placed device about the axis."""
    transform = pya.DCplxTrans(1.0, 180, True, 0, 0) * instance.dcplx_trans
    return top.insert(pya.DCellInstArray(instance.cell.cell_index(), transform))


def boxes(instance, name, purpose=None):
    found = []
    for shape in instance.cell.begin_shapes_rec(layer(name, purpose)).each():
        if not shape.shape().is_text():
            found.append(shape.shape().dbbox().transformed(instance.dcplx_trans * shape.dtrans()))
    return sorted(found, key=lambda box: (box.bottom, box.left))


def extent(instance, name, purpose=None):
    total = pya.DBox()
    for box in boxes(instance, name, purpose):
        total += box
    return total


def shift(instance, dx, dy):
    instance.transform(pya.DCplxTrans(1.0, 0, False, snap(dx), snap(dy)))


# The drawn body is compared with the sizes as well, in case the kit's PCell
# coerces a size that its limits allow.
def drawn_as_asked(instance, name, prefix):
    body = instance.cell.dbbox_per_layer(layer(name))
    for key, drawn in ((prefix + "_w", body.width()), (prefix + "_l", body.height())):
        if abs(drawn - microns(key)) > grid / 2:
            raise RuntimeError(f"pulsegen_core_layout.py: the kit drew {key} as {drawn:g} um, {sizes} gives {microns(key):g} um")
    return instance


def capacitor(prefix, right, upper):
    width, height = microns(prefix + "_w"), microns(prefix + "_l")
    instance = place("cmim", {"w": length(width), "l": length(height)}, right - width, upper - height)
    return drawn_as_asked(instance, "MIM", prefix)


def resistor(prefix, rotation=0):
    parameters = {"w": length(microns(prefix + "_w")), "l": length(microns(prefix + "_l")), "b": "0"}
    return drawn_as_asked(place("rppd", parameters, rotation=rotation), "PolyRes", prefix)


def tap(x1, y1, x2, y2):
    """A substrate tie with Metal1 over the whole box."""
    width, height = abs(x2 - x1) - 0.2, abs(y2 - y1) - 0.2
    place("ptap1", {"w": length(width), "l": length(height)}, min(x1, x2) + 0.1, min(y1, y2) + 0.1)
    rect("Metal1", x1, y1, x2, y2)


# spacings: foreign TopMetal1 to a MIM edge, MIM edge to the axis in a crossed pair, TopMetal1 to the axis, rows
MIM_CLEAR = 1.7
PAIR = 3.7
AXIS = 0.85
ROW = 1.2


def join_trunk(capacitor, always=False):
    """TopMetal1 from the CP trunk into a capacitor of its own net beside it; the fill, or None.

    A trunk closer to the top plate than the TopMetal1 space breaks TM1.b, and may sit within
    the MIM.e space of the MIM as well, so that gap is filled over the MIM's height and into
    the middle of the plate. A wider gap is left open unless the capacitor has no other way
    to the trunk.
    """
    mim, plate = extent(capacitor, "MIM"), extent(capacitor, "TopMetal1")
    if plate.right < lead_a.left:
        gap, span = lead_a.left - plate.right, (plate.center().x, lead_a.right)
        abutting = abs(mim.right - lead_a.left) < layout.dbu / 2
    elif plate.left > lead_a.right:
        gap, span = plate.left - lead_a.right, (lead_a.left, plate.center().x)
        abutting = abs(mim.left - lead_a.right) < layout.dbu / 2
    else:
        return None
    if not (always or gap < top_space):
        return None
    # A trunk edge in line with the MIM's edge meets its corners, which MIM.e
    # takes as a space of 0, so the fill then runs past the corners.
    reach = mim_space if abutting else 0.0
    box = pya.DBox(span[0], min(mim.bottom, plate.bottom) - reach, span[1], max(mim.top, plate.top) + reach)
    both(rect, "TopMetal1", box.left, box.bottom, box.right, box.top)
    return box


def crossed_pair(left, top_metal):
    """The bottom plates of a mirrored capacitor pair change sides across the axis.

    The left plate crosses in the upper band and the right one in the lower band, so both cross on Metal5.
    """
    plate, top_plate = extent(left, "Metal5"), extent(left, "TopMetal1")
    band = min(6.0, (top_plate.height() - 1.2) / 2)
    upper, lower = (top_plate.top - band, top_plate.top), (top_plate.bottom, top_plate.bottom + band)
    reach = PAIR - 1.0
    rect("Metal5", plate.right, upper[0], reach, upper[1])
    rect("Metal5", -plate.right, lower[0], -reach, lower[1])
    if top_metal:
        # small plates give bands under the TopMetal1 width
        tab = max(band, top_width)
        rect("TopMetal1", AXIS, upper[1] - tab, PAIR + 1.0, upper[1])
        rect("TopMetal1", -AXIS, lower[0], -PAIR - 1.0, lower[0] + tab)
        cuts("Metal5", AXIS, upper[0], reach, upper[1])
        cuts("Metal5", -AXIS, lower[0], -reach, lower[1])
    return upper, lower


# inductor, leads at the bottom edge
inductor = place("inductor3", {
    "w": length(microns("inductor_width")), "s": length(microns("inductor_space")),
    "d": length(microns("inductor_diameter")), "nr_r": int(values["inductor_turns"])})
lead_a, lead_b = sorted(boxes(inductor, "TopMetal1", 2), key=lambda box: box.left)
centre_tap = boxes(inductor, "TopMetal2", 2)[0]

# tank pair on the axis, tap capacitors outside it
tank_top = lead_a.bottom - 1.6
c1 = capacitor("tank_cap", -PAIR, tank_top)
c2 = twin(c1)
crossed_pair(c1, True)
c1_mim = extent(c1, "MIM")

# C5 moves out when small tank and tap capacitors would bring the OUTP
# landing within the TopMetal1 space of the CP trunk.
c5_right = min(c1_mim.left - 2.4, lead_a.left - top_space + MIM_CLEAR + microns("tap_series_cap_w"))
c5 = capacitor("tap_series_cap", c5_right, tank_top)
c5_mim, c5_plate = extent(c5, "MIM"), extent(c5, "Metal5")
landing = (c5_mim.left - MIM_CLEAR - 2.2, c5_mim.left - MIM_CLEAR)
c7 = capacitor("tap_shunt_cap", landing[0] - 1.4, tank_top)
c6, c8 = twin(c5), twin(c7)
c7_mim, c7_plate = extent(c7, "MIM"), extent(c7, "Metal5")

# The cmim PCell insets its top plate by up to 0.57 um depending on the
# side, so the bar takes its height from both plates. A bar end that stands
# proud of a plate leaves a notch against the trunk.
c1_top_plate, c5_top_plate = extent(c1, "TopMetal1"), extent(c5, "TopMetal1")
overlap = (max(c1_top_plate.bottom, c5_top_plate.bottom), min(c1_top_plate.top, c5_top_plate.top))
both(rect, "TopMetal1", c5_mim.right - 1.0, overlap[0], c1_mim.left + 1.0, overlap[1])
both(rect, "Metal5", landing[0], c5_plate.bottom, c5_plate.left, c5_plate.top)
both(rect, "TopMetal1", landing[0], c5_mim.bottom, landing[1], c5_mim.top)
both(cuts, "Metal5", landing[0], c5_mim.bottom, landing[1], c5_mim.top)
c7_top_plate = extent(c7, "TopMetal1")
overlap = (max(c5_mim.bottom, c7_top_plate.bottom), min(c5_mim.top, c7_top_plate.top))
both(rect, "TopMetal1", c7_top_plate.right - 1.0, overlap[0], landing[1], overlap[1])
label("TopMetal1", "OUTP", sum(landing) / 2, (c5_mim.bottom + c5_mim.top) / 2)
label("TopMetal1", "OUTN", -sum(landing) / 2, (c5_mim.bottom + c5_mim.top) / 2)
# a join can reach below the MIMs
joins = [box for box in (join_trunk(c5), join_trunk(c1)) if box]
tank_bottom = min([c1_mim.bottom, c5_mim.bottom, c7_mim.bottom] + [box.bottom for box in joins]) - 0.6

# quench resistor across the axis
r1 = resistor("quench", rotation=90)
r1_box = r1.dbbox()
r1_head = sorted(boxes(r1, "Metal1", 2), key=lambda box: box.left)[0]
pad_height = max(r1_head.height(), 2.5)
shift(r1, -r1_box.center().x, tank_bottom - ROW - max(r1_box.top, r1_head.center().y + pad_height / 2))
r1_box = r1.dbbox()
r1_head = sorted(boxes(r1, "Metal1", 2), key=lambda box: box.left)[0]
r1_pad = pya.DBox(r1_head.left - 2.0, r1_head.center().y - pad_height / 2, r1_head.right, r1_head.center().y + pad_height / 2)
both(cuts, "Metal1", r1_head.left, r1_head.bottom, r1_head.right, r1_head.top)
both_stack("Metal2", "Metal5", r1_pad.left, r1_pad.bottom, r1_pad.right, r1_pad.top)
both(cuts, "Metal5", r1_pad.left, r1_pad.bottom, min(r1_pad.right, -AXIS), r1_pad.top)

# substrate rail under the quench resistor
rail_top = r1_box.bottom - 1.0
rail_bottom = rail_top - 1.0

# differential pair, collectors up
q1 = place("npn13G2", {"Nx": int(values["pair_nx"])})
q1_well = extent(q1, "pSD")
shift(q1, -2.5 - q1_well.right, rail_bottom - 0.4 - q1_well.top)
q2 = twin(q1)
q1_well = extent(q1, "pSD")
base, collector = boxes(q1, "Metal1", 2)
emitter = extent(q1, "Metal2")
both(cuts, "Metal1", collector.left, collector.bottom, collector.right, collector.top)
both(rect, "Metal2", collector.left, collector.bottom, collector.right, collector.top)
both(cuts, "Metal2", collector.left, collector.bottom, collector.right, collector.top)
collector_top = r1_pad.bottom - 0.6
both_stack("Metal3", "Metal5", collector.left, collector.bottom, collector.right, collector_top)
both(cuts, "Metal5", collector.left, collector.top + 0.3, collector.right, collector_top)
rect("Metal2", emitter.right - 0.3, emitter.bottom, -emitter.right + 0.3, emitter.top)

# collector and quench resistor on TopMetal1, joined to the inductor leads
both(rect, "TopMetal1", min(collector.left, lead_a.left), collector.bottom, -AXIS, max(r1_box.top, r1_pad.top))

# base bars under the pair, out to the base columns at the axis
base_bar = (q1_well.bottom - 0.4 - 1.6, q1_well.bottom - 0.4)
both(rect, "Metal1", base.left, base_bar[0], base.right, base.top)
both_stack("Metal1", "Metal4", base.left, base_bar[0], base.right, base_bar[1])
both(rect, "Metal4", base.right, base_bar[0], -0.5, base_bar[1])

# cross-coupling capacitors
c3 = capacitor("cross_cap", -PAIR, base_bar[0] - ROW - 0.6)
c4 = twin(c3)
upper, lower = crossed_pair(c3, False)
c3_mim = extent(c3, "MIM")
cross_bottom = c3_mim.bottom - 0.6

# base resistors beside the cross capacitors, hanging from the base bars
r2 = resistor("base_res")
r2_box = r2.dbbox()
r2_right = min(base.right - 1.0, extent(c3, "Metal5").left - 1.5)
shift(r2, r2_right - r2_box.right, base_bar[0] - 0.6 - r2_box.top)
r2_box = r2.dbbox()
r2_bias, r2_base = boxes(r2, "Metal1", 2)
r3 = twin(r2)
both(rect, "Metal1", min(r2_base.left, base.left), base_bar[0], base.right, base_bar[1])
both(rect, "Metal1", r2_base.left, r2_base.bottom, r2_base.right, base_bar[1])

# base columns: BP left, BN right, each down to its cross capacitor's band
rect("Metal4", -2.5, lower[0], -0.5, base_bar[1])
rect("Metal4", 0.5, upper[0], 2.5, base_bar[1])
cuts("Metal4", -2.5, lower[0], -0.5, lower[1])
cuts("Metal4", 0.5, upper[0], 2.5, upper[1])

# substrate rails and straps
r2_tap = (r2_box.left - 1.6, r2_box.left - 0.6)
rail_level = min(cross_bottom, r2_box.bottom) - 1.0
bottom_rail = (rail_level - 1.0, rail_level)
strap = min(c7_plate.left - 1.5, q1_well.left - 1.0, extent(c3, "Metal5").left - 1.0, r2_tap[0] - 1.0)
strap = (strap - 2.0, strap)
tap(strap[0], bottom_rail[0], strap[1], tank_top)
tap(-strap[1], bottom_rail[0], -strap[0], tank_top)
for rail in ((rail_bottom, rail_top), bottom_rail):
    tap(strap[1] + 0.3, rail[0], -strap[1] - 0.3, rail[1])
    rect("Metal1", strap[0], rail[0], -strap[0], rail[1])
for sign in (1, -1):
    tap(sign * r2_tap[0], r2_box.bottom, sign * r2_tap[1], r2_box.top)
    rect("Metal1", sign * strap[1], r2_box.center().y - 0.5, sign * r2_tap[0], r2_box.center().y + 0.5)
both(rect, "Metal5", strap[0], c7_plate.bottom, c7_plate.left, c7_plate.top)
both_stack("Metal1", "Metal5", strap[0], c7_plate.bottom, strap[1], c7_plate.top)

# trunks from the inductor leads down to the cross capacitors
both(rect, "TopMetal1", lead_a.left, lead_a.bottom, lead_a.right, c3_mim.bottom + 1.0)
join_trunk(c3, always=True)

# tail, bias and supply leave at the bottom edge
bottom = bottom_rail[0] - 1.0
rect("Metal2", -1.0, bottom, 1.0, emitter.top)
both(cuts, "Metal1", r2_bias.left, r2_bias.bottom, r2_bias.right, r2_bias.top)
both(rect, "Metal2", r2_bias.left, bottom, r2_bias.right, r2_bias.top)
rect("TopMetal2", centre_tap.left, bottom, centre_tap.right, centre_tap.top)

# ports
label("TopMetal2", "VREG", 0, bottom + 1.0)
label("Metal1", "VSS", sum(strap) / 2, sum(bottom_rail) / 2)
label("Metal2", "TAIL", 0, bottom + 0.5)
label("Metal2", "BIASP", r2_bias.center().x, bottom + 0.5)
label("Metal2", "BIASN", -r2_bias.center().x, bottom + 0.5)
label("TopMetal1", "CP", lead_a.center().x, lead_a.bottom - 0.5)
label("TopMetal1", "CN", lead_b.center().x, lead_b.bottom - 0.5)

os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
