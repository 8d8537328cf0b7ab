import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/huitone_core.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "NWell": (31, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# cut: size, space, enclosure below, enclosure above
CUTS = {
    "Via1": (0.19, 0.29, 0.05, 0.05), "Via2": (0.19, 0.29, 0.05, 0.05), "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05), "TopVia1": (0.42, 0.42, 0.10, 0.42), "TopVia2": (0.9, 1.06, 0.5, 0.5),
}
CUT_ABOVE = dict(zip(METALS, CUTS))

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("huitone_core")


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def cuts(cell, name, box, inset):
    size, space, *_ = CUTS[name]
    area = box.enlarged(-inset, -inset)
    columns = max(1, int((area.width() + space) // (size + space) + 1e-6))
    rows = max(1, int((area.height() + space) // (size + space) + 1e-6))
    x0 = area.center().x - (columns * size + (columns - 1) * space) / 2
    y0 = area.center().y - (rows * size + (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * (size + space), y0 + row * (size + space)
            rect(cell, name, x, y, x + size, y + size)


def stack(cell, box, lower, upper):
    """Metal on every level from lower to upper over box, with cut arrays between."""
    levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for name in levels:
        rect(cell, name, box.left, box.bottom, box.right, box.top)
    for name in levels[:-1]:
        cut = CUT_ABOVE[name]
        cuts(cell, cut, box, max(CUTS[cut][2:]))
    return box


def label(cell, name, text, x, y):
    cell.shapes(layer(name, 25)).insert(db.DText(text, x, y))


def pcell(name, **parameters):
    return layout.create_cell(name, "SG13_dev", parameters)


def place(parent, child, transformation):
    parent.insert(db.DCellInstArray(child.cell_index(), transformation))
    return transformation


def moved(transformation, ports):
    return {key: transformation * box for key, box in ports.items()}


def shapes_of(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer(name))).merged()
    return sorted((box.to_dtype(layout.dbu) for box in (polygon.bbox() for polygon in region.each())),
                  key=lambda box: box.left)


# transistors

def fet(name, model, finger, length, fingers, up=True, tie=None, diode=False, bus_a=1.0, bus_b=1.0):
    """A PCell transistor wired in its own cell. Even strips run down to bus a, odd ones (up=True) over the
    gate bar to bus b; the gate bar is contacted over the even strips and strapped on Metal2."""
    cell = layout.create_cell(name)
    device = pcell(model, w=f"{finger * fingers:.4g}u", l=f"{length}u", ng=fingers)
    place(cell, device, db.DCplxTrans())
    strips = shapes_of(device, "Metal1")
    active = max(shapes_of(device, "Activ"), key=lambda box: box.area())
    top_edge = active.top
    lower = strips[0::2] if up else strips
    upper = strips[1::2] if up else []
    ports = {"active": active}

    left, right = active.left, active.right
    if tie == "left":
        left -= 0.55
    if tie == "right":
        right += 0.55
    for strip in lower:
        rect(cell, "Metal1", strip.left, -0.30, strip.right, 0)
    ports["a"] = rect(cell, "Metal1", left, -0.30 - bus_a, right, -0.30)

    rect(cell, "GatPoly", active.left, top_edge + 0.17, active.right, top_edge + 0.53)
    pads = []
    for strip in lower:
        x = strip.center().x
        rect(cell, "Cont", x - 0.08, top_edge + 0.275, x + 0.08, top_edge + 0.435)
        pads.append(rect(cell, "Metal1", x - 0.155, top_edge + 0.20, x + 0.155, top_edge + 0.51))
    gate_left, gate_right = min(pads[0].left, active.left), max(pads[-1].right, active.right)
    if not up:
        rect(cell, "Metal1", gate_left, top_edge + 0.20, gate_right, top_edge + 0.51)
    if tie == "left":
        rect(cell, "Metal1", left, top_edge + 0.20, gate_right, top_edge + 0.51)
        rect(cell, "Metal1", left, -0.30 - bus_a, left + 0.30, top_edge + 0.51)
    elif tie == "right":
        rect(cell, "Metal1", gate_left, top_edge + 0.20, right, top_edge + 0.51)
        rect(cell, "Metal1", right - 0.30, -0.30 - bus_a, right, top_edge + 0.51)
    else:
        for pad in pads:
            cuts(cell, "Via1", pad, 0.06)
        ports["g"] = rect(cell, "Metal2", gate_left, top_edge + 0.20, gate_right, top_edge + 0.51)

    if upper:
        for strip in upper:
            rect(cell, "Metal1", strip.left, top_edge, strip.right, top_edge + 0.73)
        ports["b"] = rect(cell, "Metal1", active.left, top_edge + 0.73, active.right, top_edge + 0.73 + bus_b)
    if diode:
        ports["g"] = rect(cell, "Metal2", gate_left, top_edge + 0.20, gate_right, ports["b"].top)
        cuts(cell, "Via1", ports["b"], 0.06)
    return cell, ports


def tap(parent, kind, x, y, width, height=1.0):
    """A ptap1 or ntap1 with its active area's lower left corner at x, y."""
    place(parent, pcell(kind, w=f"{width:.4g}u", l=f"{height:.4g}u"), db.DCplxTrans(x, y))
    return db.DBox(x, y, x + width, y + height)


def mim(parent, side, x, y):
    """A cap_cmim of side um with its MIM's lower left corner at x, y; returns the MIM box."""
    place(parent, pcell("cmim", w=f"{side}u", l=f"{side}u"), db.DCplxTrans(x, y))
    return db.DBox(x, y, x + side, y + side)


# cross-coupled pair: a common-centroid quad of half devices, dummies at the row ends

PAIR_Y = 118.0
HALF, DUMMY = 0.3 + 8 * 0.51, 0.3 + 2 * 0.51
ROW_OFFSET = 0.9
pair = layout.create_cell("pair")
half_m1, half_ports = fet("pair_m1", "nmos", 4.0, 0.13, 8, bus_a=1.2, bus_b=0.8)
half_m2, _ = fet("pair_m2", "nmos", 4.0, 0.13, 8, bus_a=1.2, bus_b=0.8)
dummy_left, _ = fet("pair_dummy_left", "nmos", 4.0, 0.13, 2, up=False, tie="left", bus_a=1.2)
dummy_right, _ = fet("pair_dummy_right", "nmos", 4.0, 0.13, 2, up=False, tie="right", bus_a=1.2)

row_width = 2 * DUMMY + 2 * HALF + 2 * 0.6 + 1.4
starts = [-row_width / 2, -row_width / 2 + DUMMY + 0.6, 0.7, row_width / 2 - DUMMY]
quad = {}
for row, flip in (("top", False), ("bottom", True)):
    order = [dummy_left, half_m1, half_m2, dummy_right] if row == "top" else [dummy_left, half_m2, half_m1, dummy_right]
    for x, cell in zip(starts, order):
        transformation = db.DCplxTrans(1, 0, flip, x, -ROW_OFFSET if flip else ROW_OFFSET)
        place(pair, cell, transformation)
        if cell in (half_m1, half_m2):
            quad[row, "m1" if cell is half_m1 else "m2"] = moved(transformation, half_ports)
rect(pair, "Metal1", starts[0] - 0.55, -0.6, starts[-1] + DUMMY + 0.55, 0.6)

# spines carry each tank node from the quad up to TopMetal1
SPINE = (8.0, 10.0)
top_gate, top_drain = quad["top", "m1"]["g"], quad["top", "m1"]["b"]
reach = top_drain.top + 3.2
for sign in (-1, 1):
    inner, outer = sorted((sign * SPINE[0], sign * SPINE[1]))
    stack(pair, db.DBox(inner, -reach, outer, reach), "Metal3", "TopMetal1")
    # spine pieces on Metal1 at the top drains and Metal2 at the bottom gates
    stack(pair, db.DBox(inner, top_drain.bottom, outer, top_drain.top), "Metal1", "Metal3")
    stack(pair, db.DBox(inner, -top_gate.top, outer, -top_gate.bottom), "Metal2", "Metal3")

# direct connections: top row drains on Metal1, bottom row gates on Metal2
m1_top, m2_top, m1_bottom, m2_bottom = quad["top", "m1"], quad["top", "m2"], quad["bottom", "m1"], quad["bottom", "m2"]
rect(pair, "Metal1", -SPINE[0], m1_top["b"].bottom, m1_top["b"].right, m1_top["b"].top)
rect(pair, "Metal1", m2_top["b"].left, m2_top["b"].bottom, SPINE[0], m2_top["b"].top)
rect(pair, "Metal2", -SPINE[0], m2_bottom["g"].bottom, m2_bottom["g"].right, m2_bottom["g"].top)
rect(pair, "Metal2", m1_bottom["g"].left, m1_bottom["g"].bottom, SPINE[0], m1_bottom["g"].top)


def crossover(cell, source, on_metal1, level, y1, y2, towards):
    """A stub from a gate (Metal2) or drain (Metal1) bus to a track on Metal3 or Metal4 that runs to a spine."""
    x = source.center().x
    start = source
    if on_metal1:
        start = db.DBox(x - 0.2, source.top - 0.4, x + 0.2, source.top) if y1 > source.center().y else \
            db.DBox(x - 0.2, source.bottom, x + 0.2, source.bottom + 0.4)
        cuts(cell, "Via1", start, 0.05)
    rect(cell, "Metal2", x - 0.2, min(start.bottom, y1), x + 0.2, max(start.top, y2))
    landing = db.DBox(x - 0.2, y1, x + 0.2, y2)
    stack(cell, landing, "Metal2", level)
    end = towards * SPINE[1]
    rect(cell, level, min(x - 0.2, end), y1, max(x + 0.2, end), y2)


y = top_drain.top
# top row: gates cross (tank_n on Metal3 to the right, tank_p on Metal4 to the left)
crossover(pair, m1_top["g"], False, "Metal3", y + 0.5, y + 1.1, 1)
crossover(pair, m2_top["g"], False, "Metal4", y + 1.6, y + 2.2, -1)
# bottom row: drains cross (tank_p on Metal3 to the left, tank_n on Metal4 to the right)
crossover(pair, m1_bottom["b"], True, "Metal3", -y - 1.1, -y - 0.5, -1)
crossover(pair, m2_bottom["b"], True, "Metal4", -y - 2.2, -y - 1.6, 1)

# substrate ties above and below the quad; the lower one leaves a gap for cs
tie_y = reach + 0.7
tap(pair, "ptap1", -SPINE[1], tie_y, 2 * SPINE[1])
tap(pair, "ptap1", -SPINE[1], -tie_y - 1.0, SPINE[1] - 1.2)
tap(pair, "ptap1", 1.2, -tie_y - 1.0, SPINE[1] - 1.2)
rect(pair, "Metal1", -0.3, -tie_y - 1.0, 0.3, 0)
# the ties joined on Metal1 outside the spine, as part of vss
rect(pair, "Metal1", SPINE[1] + 0.3, -tie_y - 0.8, SPINE[1] + 0.9, tie_y + 0.8)
for y in (-tie_y - 0.8, tie_y + 0.2):
    rect(pair, "Metal1", SPINE[1] - 0.3, y, SPINE[1] + 0.9, y + 0.6)
place(top, pair, db.DCplxTrans(0, PAIR_Y))
PAIR_TOP = PAIR_Y + tie_y + 1.0
PAIR_BOTTOM = PAIR_Y - tie_y - 1.0

# band units, one row each, switch on the axis and its MIMs mirrored about it

SLOT = 24.0
SLOT_BOTTOM = 133.4
BAND_ROWS = {1: "band0", 2: "band1", 3: "band1"}
TRUNKS = {"band0": -1.5, "band1": -0.5, "vplate": 0.5, "vdd": 1.5}
TOP = SLOT_BOTTOM + 4 * SLOT + 0.6
switch, switch_ports = fet("band_switch", "nmos", 4.0, 0.13, 24, bus_a=1.2, bus_b=1.2)
bias_n, bias_n_ports = fet("band_bias_n", "nmos", 1.0, 0.13, 1, bus_a=0.5, bus_b=0.5)
bias_p, bias_p_ports = fet("band_bias_p", "pmos", 1.0, 0.13, 1, bus_a=0.5, bus_b=0.5)
resistor = pcell("rhigh", w="0.5u", l="13.5u", b=0)

for slot, net in BAND_ROWS.items():
    y0 = SLOT_BOTTOM + slot * SLOT
    ports = moved(place(top, switch, db.DCplxTrans(1, 90, False, 2.0, y0 + 6.5)), switch_ports)
    n_ports = moved(place(top, bias_n, db.DCplxTrans(-5.6, y0 + 2.0)), bias_n_ports)
    p_ports = moved(place(top, bias_p, db.DCplxTrans(4.79, y0 + 2.0)), bias_p_ports)
    place(top, resistor, db.DCplxTrans(-9.25, y0 + 4.4))
    place(top, resistor, db.DCplxTrans(8.75, y0 + 4.4))

    # plates to their MIMs on Metal5, and to the bias resistors' upper ends
    for bus, sign in ((ports["b"], -1), (ports["a"], 1)):
        # kept 0.1 um off the gate side, where the gate strap needs the wide-metal space
        inner, outer = sorted((bus.right - 0.1, bus.left) if sign < 0 else (bus.left + 0.1, bus.right))
        stack(top, db.DBox(inner, y0 + 7.5, outer, y0 + 18.0), "Metal1", "Metal5")
        rect(top, "Metal5", sign * 14.4, y0 + 7.5, bus.center().x, y0 + 18.0)
        rect(top, "Metal1", sign * 9.23, y0 + 18.05, bus.right if sign < 0 else bus.left, y0 + 18.55)

    # plate bias between the resistors' lower ends and both bias drains
    rect(top, "Metal1", -9.23, n_ports["b"].bottom, 9.23, n_ports["b"].top)

    # gates of the switch and both bias devices to the band trunk
    gate = ports["g"]
    rect(top, "Metal2", gate.left, n_ports["g"].bottom, gate.right, gate.bottom + 0.1)
    rect(top, "Metal2", n_ports["g"].left, n_ports["g"].bottom, p_ports["g"].right, n_ports["g"].top)
    trunk = TRUNKS[net]
    cuts(top, "Via2", db.DBox(trunk - 0.2, n_ports["g"].bottom, trunk + 0.2, n_ports["g"].top), 0.05)

    # bias nmos source to its substrate tie, bias pmos source to vplate
    tap(top, "ptap1", -7.0, y0 + 0.1, 6.6)
    rect(top, "Metal1", n_ports["a"].left, y0 + 0.5, n_ports["a"].right, n_ports["a"].top)
    rect(top, "Metal1", TRUNKS["vplate"] - 0.2, p_ports["a"].bottom, p_ports["a"].right, p_ports["a"].top)
    stack(top, db.DBox(TRUNKS["vplate"] - 0.2, p_ports["a"].bottom, TRUNKS["vplate"] + 0.2, p_ports["a"].top),
          "Metal1", "Metal3")

    # bias pmos well and its tie to the vdd trunk
    rect(top, "NWell", 4.3, y0 + 1.5, 8.0, y0 + 3.45)
    tap(top, "ntap1", 6.6, y0 + 2.0, 1.0)
    stack(top, db.DBox(6.8, y0 + 2.2, 7.4, y0 + 2.8), "Metal1", "Metal3")
    rect(top, "Metal3", TRUNKS["vdd"] - 0.2, y0 + 2.2, 7.4, y0 + 2.8)

VDD_LINE = (129.8, 130.6)
VTUNE_LINE = (131.5, 132.3)
# vss for the bias nmos sources, from the pair's upper tie on Metal2 under the channel, then on Metal4
VSS_TRUNK = (-6.6, -6.0)
cuts(top, "Via1", db.DBox(VSS_TRUNK[0], PAIR_TOP - 0.9, VSS_TRUNK[1], PAIR_TOP - 0.1), 0.06)
rect(top, "Metal2", VSS_TRUNK[0], PAIR_TOP - 0.9, VSS_TRUNK[1], SLOT_BOTTOM + 0.8)
stack(top, db.DBox(VSS_TRUNK[0], SLOT_BOTTOM, VSS_TRUNK[1], SLOT_BOTTOM + 0.8), "Metal2", "Metal4")
rect(top, "Metal4", VSS_TRUNK[0], SLOT_BOTTOM, VSS_TRUNK[1], SLOT_BOTTOM + 3 * SLOT + 1.0)
for slot in BAND_ROWS:
    y0 = SLOT_BOTTOM + slot * SLOT
    stack(top, db.DBox(VSS_TRUNK[0], y0 + 0.2, VSS_TRUNK[1], y0 + 1.0), "Metal1", "Metal4")

for net, x in TRUNKS.items():
    bottom = VDD_LINE[0] if net == "vdd" else SLOT_BOTTOM + SLOT
    rect(top, "Metal3", x - 0.2, bottom, x + 0.2, TOP)
    label(top, "Metal3", net, x, TOP - 0.3)

# tank MIMs: band units and C_FIX in a column each side, the coupling arrays outside them

C_FIX_SIDE = 20.4

for sign in (-1, 1):
    for slot in BAND_ROWS:
        y0 = SLOT_BOTTOM + slot * SLOT
        mim(top, 18.1, -15.0 - 18.1 if sign < 0 else 15.0, y0 + 2.95)
    mim(top, C_FIX_SIDE, -15.0 - C_FIX_SIDE if sign < 0 else 15.0, SLOT_BOTTOM + 1.65)
    for column in (0, 1):
        for row in (0, 1):
            x = 37.9 + column * 35.4
            mim(top, 33.4, -x - 33.4 if sign < 0 else x, SLOT_BOTTOM + 1.65 + row * 35.4)
    inner, outer = sorted((sign * 37.3, sign * 107.3))
    rect(top, "Metal5", inner, SLOT_BOTTOM + 1.05, outer, SLOT_BOTTOM + 71.45)

    # top plates joined over the arrays, then short links to the spine, the C_FIX landing and the pin;
    # no top metal lies over the other node's C_FIX strap or over bare substrate beyond these
    y0 = SLOT_BOTTOM
    inner, outer = sorted((sign * 15.6, sign * 106.4))
    rect(top, "TopMetal1", inner, y0 + 1.97, outer, y0 + 70.13)
    inner, outer = sorted((sign * 8.0, sign * 17.0))
    if sign < 0:
        rect(top, "TopMetal1", inner, PAIR_Y - 9.62, outer, y0 + 3.0)
        rect(top, "TopMetal1", inner, y0 + 12.5, outer, y0 + 19.5)
    else:
        rect(top, "TopMetal1", inner, PAIR_Y - 9.62, outer, y0 + 10.5)
    inner, outer = sorted((sign * 18.0, sign * 30.0))
    rect(top, "TopMetal1", inner, y0 + 69.5, outer, y0 + 76.0)
    rect(top, "TopMetal1", inner, y0 + 92.0, outer, TOP)
    label(top, "TopMetal1", "tank_n" if sign > 0 else "tank_p", sign * 24.0, TOP - 1.0)

# C_FIX bottom plates cross the axis on Metal5 to the other tank node
y0 = SLOT_BOTTOM
rect(top, "Metal5", -14.4, y0 + 4.0, 12.6, y0 + 10.0)
cuts(top, "TopVia1", db.DBox(8.6, y0 + 4.0, 12.6, y0 + 10.0), 0.42)
rect(top, "Metal5", -12.6, y0 + 13.0, 14.4, y0 + 19.0)
cuts(top, "TopVia1", db.DBox(-12.6, y0 + 13.0, -8.6, y0 + 19.0), 0.42)

# varactors beside the pair, n-well tied to vdd along the top
varactor_cell = layout.create_cell("varactor")
varactor, varactor_ports = fet("varactor_device", "pmos", 5.0, 0.5, 48, up=False, bus_a=1.2)
place(varactor_cell, varactor, db.DCplxTrans())
width = varactor_ports["active"].right
tap(varactor_cell, "ntap1", 0, 6.1, width)
rect(varactor_cell, "NWell", -0.6, -0.6, width + 0.6, 7.6)
stack(varactor_cell, db.DBox(5.0, -1.5, 15.0, -0.3), "Metal1", "Metal5")
stack(varactor_cell, db.DBox(34.2, 6.3, 34.8, 6.9), "Metal1", "Metal3")
VARACTOR = (-90.0, PAIR_Y - 2.5)
for sign in (-1, 1):
    transformation = db.DCplxTrans(1, 0 if sign < 0 else 180, sign > 0, sign * -VARACTOR[0], VARACTOR[1])
    place(top, varactor_cell, transformation)
    ports = moved(transformation, varactor_ports)
    strap = transformation * db.DBox(5.0, -1.5, 15.0, -0.3)
    rect(top, "Metal5", strap.left, strap.bottom, strap.right, SLOT_BOTTOM + 2.0)
    label(top, "Metal5", "vvar_n" if sign > 0 else "vvar_p", strap.center().x, strap.center().y)
    tie = transformation * db.DBox(34.2, 6.3, 34.8, 6.9)
    rect(top, "Metal3", tie.left, tie.bottom, tie.right, VDD_LINE[1])
    gate = ports["g"]
    x = gate.center().x
    rect(top, "Metal2", x - 0.3, gate.bottom, x + 0.3, VTUNE_LINE[1])
    stack(top, db.DBox(x - 0.3, VTUNE_LINE[0], x + 0.3, VTUNE_LINE[1]), "Metal2", "Metal4")
    vtune_end = abs(x) + 0.3
    vdd_end = abs(tie.center().x) + 0.3
rect(top, "Metal3", -vdd_end, VDD_LINE[0], vdd_end, VDD_LINE[1])
rect(top, "Metal4", -vtune_end, VTUNE_LINE[0], vtune_end, VTUNE_LINE[1])

# r_tune above the left varactor, between the vtune pin and the gates' line
R_TUNE = (-73.5, 126.0)
place(top, pcell("rppd", w="2u", l="2u", b=0), db.DCplxTrans(*R_TUNE))
left, right = R_TUNE[0] + 0.02, R_TUNE[0] + 1.98
rect(top, "Metal1", left, R_TUNE[1] + 2.13, right, VTUNE_LINE[1])
stack(top, db.DBox(left, VTUNE_LINE[0], right, VTUNE_LINE[1]), "Metal1", "Metal4")
rect(top, "Metal4", left, VTUNE_LINE[0], -vtune_end, VTUNE_LINE[1])
rect(top, "Metal1", left, R_TUNE[1] - 1.2, right, R_TUNE[1] - 0.13)
stack(top, db.DBox(left, R_TUNE[1] - 1.2, right, R_TUNE[1] - 0.4), "Metal1", "Metal4")
label(top, "Metal4", "vtune", R_TUNE[0] + 1.0, R_TUNE[1] - 0.8)

# tail mirror: M_TD at the centroid of M_TAIL, power-down switches in the row below

ROW_S = 68.0
ROW_T = ROW_S + 6.53
tail_switch, _ = fet("tail_switch", "nmos", 4.0, 0.13, 40, bus_a=1.5, bus_b=1.5)
diode_switch, _ = fet("diode_switch", "nmos", 4.0, 0.13, 2, bus_a=1.5, bus_b=1.5)
mirror, mirror_ports = fet("mirror_tail", "nmos", 7.5, 0.5, 40, bus_a=1.5, bus_b=2.0)
diode, diode_ports = fet("mirror_diode", "nmos", 7.5, 0.5, 2, diode=True, bus_a=1.5, bus_b=2.0)
mirror_dummy_left, _ = fet("mirror_dummy_left", "nmos", 7.5, 0.5, 2, up=False, tie="left", bus_a=1.5)
mirror_dummy_right, _ = fet("mirror_dummy_right", "nmos", 7.5, 0.5, 2, up=False, tie="right", bus_a=1.5)

td = moved(place(top, diode, db.DCplxTrans(-1.03, ROW_T)), diode_ports)
tails = [moved(place(top, mirror, db.DCplxTrans(x, ROW_T)), mirror_ports) for x in (-37.33, 1.83)]
place(top, mirror_dummy_left, db.DCplxTrans(-40.19, ROW_T))
place(top, mirror_dummy_right, db.DCplxTrans(38.13, ROW_T))
place(top, diode_switch, db.DCplxTrans(-0.66, ROW_S))
for x in (-29.93, 9.23):
    place(top, tail_switch, db.DCplxTrans(x, ROW_S))

# tail_src and td_src between the rows, tail_src halves joined on Metal2
rect(top, "Metal1", -40.74, ROW_S + 4.73, -1.83, ROW_S + 6.23)
rect(top, "Metal1", 1.83, ROW_S + 4.73, 40.74, ROW_S + 6.23)
rect(top, "Metal1", -1.03, ROW_S + 4.73, 1.03, ROW_S + 6.23)
rect(top, "Metal2", -20.0, ROW_S + 4.92, 20.0, ROW_S + 6.02)
for sign in (-1, 1):
    inner, outer = sorted((sign * 3.0, sign * 20.0))
    cuts(top, "Via1", db.DBox(inner, ROW_S + 4.92, outer, ROW_S + 6.02), 0.06)

# tail_en along the switch gates, vss under the switches with its substrate tie
rect(top, "Metal2", -29.93, ROW_S + 4.2, 33.0, ROW_S + 4.51)
label(top, "Metal2", "tail_en", 32.5, ROW_S + 4.355)
rect(top, "Metal1", -47.0, ROW_S - 1.8, 47.0, ROW_S - 0.3)
tap(top, "ptap1", -41.0, ROW_S - 2.6, 82.0)
label(top, "Metal1", "vss", 0, ROW_S - 1.05)

# filt across M_TD on Metal3 and down to C_FILT
gate_left, gate_right = tails[0]["g"], tails[1]["g"]
rect(top, "Metal3", -4.0, gate_left.bottom, 4.0, gate_left.top)
for x in (-3.3, 3.3):
    cuts(top, "Via2", db.DBox(x - 0.7, gate_left.bottom, x + 0.7, gate_left.top), 0.05)
rect(top, "Metal2", gate_right.right, gate_right.bottom, 39.6, gate_right.top)
stack(top, db.DBox(38.6, gate_right.bottom, 39.6, gate_right.top), "Metal2", "Metal3")
rect(top, "Metal3", 38.6, 59.6, 39.6, gate_right.top)
stack(top, db.DBox(37.6, 59.6, 40.6, 62.6), "Metal3", "TopMetal1")
rect(top, "TopMetal1", 37.6, 56.0, 40.6, 62.6)
label(top, "Metal3", "filt", 39.1, 64.0)

# tail across M_TD on Metal3 and out to both C_TAIL units
drain_left = tails[0]["b"]
rect(top, "Metal3", -5.0, drain_left.bottom + 0.38, 5.0, drain_left.top - 0.32)
for x in (-3.8, 3.8):
    stack(top, db.DBox(x - 1.2, drain_left.bottom + 0.38, x + 1.2, drain_left.top - 0.32), "Metal1", "Metal3")
for sign in (-1, 1):
    inner, outer = sorted((sign * 37.33, sign * 44.0))
    rect(top, "Metal1", inner, drain_left.bottom, outer, drain_left.top)
    inner, outer = sorted((sign * 41.0, sign * 44.0))
    stack(top, db.DBox(inner, drain_left.bottom, outer, drain_left.top), "Metal1", "TopMetal1")
    inner, outer = sorted((sign * 41.0, sign * 47.0))
    rect(top, "TopMetal1", inner, drain_left.bottom, outer, drain_left.top)
label(top, "TopMetal1", "tail", -42.5, drain_left.center().y)

# tdiode up from the diode's drain
rect(top, "Metal2", -0.3, td["b"].top - 0.5, 0.3, td["b"].top + 1.8)
label(top, "Metal2", "tdiode", 0, td["b"].top + 1.5)

# C_TAIL, one unit each side of the mirror, bottom plates to vss
for sign in (-1, 1):
    mim(top, 40.8, -45.5 - 40.8 if sign < 0 else 45.5, ROW_S - 1.0)
    inner, outer = sorted((sign * 43.0, sign * 45.2))
    rect(top, "Metal5", inner, ROW_S - 1.8, outer, ROW_S + 0.5)
    inner, outer = sorted((sign * 43.0, sign * 45.0))
    stack(top, db.DBox(inner, ROW_S - 1.8, outer, ROW_S - 0.3), "Metal1", "Metal5")

# C_FILT along the bottom, bottom plates to vss through two tabs
for index in range(4):
    mim(top, 57.7, -118.4 + index * 59.7, 0.6)
rect(top, "Metal5", -119.0, 0, 119.0, 58.9)
rect(top, "TopMetal1", -117.4, 1.6, 117.4, 57.3)
for sign in (-1, 1):
    inner, outer = sorted((sign * 30.0, sign * 33.0))
    rect(top, "Metal5", inner, 58.0, outer, 64.9)
    stack(top, db.DBox(inner, 63.2, outer, 64.9), "Metal1", "Metal5")
    rect(top, "Metal1", inner, 63.2, outer, ROW_S - 1.8)
    tap(top, "ptap1", inner, 63.3, 3.0)

# cs: the pair's sources down to the cs MIM
mim(top, 12.9, -6.45, 90.58)
stack(top, db.DBox(-1.0, PAIR_BOTTOM - 2.0, 1.0, PAIR_BOTTOM), "Metal1", "TopMetal1")
rect(top, "TopMetal1", -1.0, 100.0, 1.0, PAIR_BOTTOM)
label(top, "TopMetal1", "cs", 0, PAIR_BOTTOM - 1.0)
rect(top, "Metal5", 6.5, 91.0, 9.0, 93.0)
stack(top, db.DBox(7.0, 91.0, 9.0, 93.0), "Metal1", "Metal5")
tap(top, "ptap1", 7.0, 94.0, 3.0)
rect(top, "Metal1", 7.0, 91.0, 9.0, 95.0)

# vss from the switches' bus up past the mirror to the cs MIM and on to the pair's ties
stack(top, db.DBox(7.5, ROW_S - 1.8, 8.5, ROW_S - 0.3), "Metal1", "Metal4")
rect(top, "Metal4", 7.5, ROW_S - 1.8, 8.5, 93.0)
rect(top, "Metal1", 9.0, 94.5, 9.8, PAIR_BOTTOM + 0.6)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
