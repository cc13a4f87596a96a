# Bypass T of Ruflex, drawn from the IHP SG13G2 PCells; matches xschem/ruflex_bypass.sch
import os
import pya

# Switch fingers; edit together with the schematic. S3 is drawn as the mirror image of S1.
#   switch: (finger w, fingers)
SWITCHES = {
    "S1": (10.0, 50),
    "S2": (10.0, 5),
}
GATE_LENGTH = "0.45u"
OUTPUT = os.environ.get("RUFLEX_BYPASS_GDS", "build/layout/ruflex_bypass.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "TopMetal1": (126, 0),
}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "TopMetal1": (126, 2)}

# Floorplan, in um
RING = 1.0
RAIL = 10.0             # RFIN and RFOUT, top metal 1
STRAP = 5.0             # top-metal strap over the outer bus of S1 and S3
BUS = 1.2               # metal1 bus along each side of a switch
DUMMY_GAP = 1.0         # activ to activ, switch to its dummy
STACK_PITCH = 4.0
TRACK = 0.6             # metal2 gate and MID tracks

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ruflex_bypass")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pin_layer = {name: layout.layer(*spec) for name, spec in PIN_LAYERS.items()}
HOME = pya.DTrans()


def box(name, x1, y1, x2, y2, frame=HOME):
    top.shapes(layer[name]).insert(frame * pya.DBox(x1, y1, x2, y2))


def pin(name, net, x1, y1, x2, y2):
    box(name, x1, y1, x2, y2)
    shape = pya.DBox(x1, y1, x2, y2)
    top.shapes(pin_layer[name]).insert(shape)
    top.shapes(pin_layer[name]).insert(pya.DText(net, pya.DTrans(shape.center().x, shape.center().y)))


def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit("PCell %s did not build with %s" % (name, params))
    return cell


def place(cell, x, y, frame=HOME):
    top.insert(pya.DCellInstArray(cell.cell_index(), frame * pya.DTrans(x, y)))


# The stacks are symmetric about their centre, so only the centre goes through the frame
def via(bottom, top_layer, x, y, frame=HOME, columns=2, rows=2, **extra):
    centre = frame * pya.DPoint(x, y)
    params = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows}
    params.update(extra)
    place(pcell("via_stack", params), centre.x, centre.y)


def shapes_of(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                  for box in (polygon.bbox() for polygon in region.each()))


def transistor(finger_w, fingers):
    return pcell("nmosHV", {"w": "%gu" % round(finger_w * fingers, 3), "ng": str(fingers), "l": GATE_LENGTH})


def activ_width(finger_w, fingers):
    return shapes_of(transistor(finger_w, fingers), "Activ")[0][2]


# One device in its own frame: channel from y = 0 to finger_w, gate bar and contact below,
# on the left. Returns the metal1 strips and the activ width.
def device(frame, finger_w, fingers):
    cell = transistor(finger_w, fingers)
    place(cell, 0, 0, frame)
    gates = shapes_of(cell, "GatPoly")
    box("GatPoly", gates[0][0], -0.8, gates[-1][2], -0.18, frame)
    box("GatPoly", -1.6, -1.5, gates[0][0], -0.18, frame)
    box("Metal1", -1.5, -1.45, -0.4, -0.35, frame)
    via("GatPoly", "Metal1", -0.95, -0.9, frame, 1, 1)
    return shapes_of(cell, "Metal1"), shapes_of(cell, "Activ")[0][2]


# Switch: even strips down to the inner bus (MID), odd strips up to the outer bus
def switch(frame, finger_w, fingers):
    strips, width = device(frame, finger_w, fingers)
    for index, (x1, _, x2, _) in enumerate(strips):
        if index % 2:
            box("Metal1", x1, finger_w, x2, finger_w + 0.4, frame)
        else:
            box("Metal1", x1, -1.8, x2, 0, frame)
    box("Metal1", 0, finger_w + 0.4, width, finger_w + 0.4 + BUS, frame)
    box("Metal1", 0, -1.8 - BUS, width, -1.8, frame)
    via("Metal1", "Metal2", -0.95, -0.9, frame)


# Dummy: one finger with gate, drain and source under one metal1 plate, tied to VSS
def dummy(frame, finger_w):
    strips, _ = device(frame, finger_w, 1)
    box("Metal1", -1.5, -1.45, strips[-1][2], finger_w, frame)


finger_w, fingers = SWITCHES["S1"]
shunt_w, shunt_fingers = SWITCHES["S2"]
width = activ_width(finger_w, fingers)
dummy_w = activ_width(finger_w, 1)
shunt_length = activ_width(shunt_w, shunt_fingers)

# S1 above MID, S3 its mirror image below; S2 turned so that its inner bus stands at the
# end of MID with its channel centred on it
y_row = 1.8 + BUS / 2     # MID to the channel of S1 and of S3
y_outer = RING + 1.0 + STRAP - BUS / 2
y_mid = y_outer + BUS / 2 + 0.4 + finger_w + y_row
y_top = 2 * y_mid - RING
x_rfin = RING + 2.0
x_switch = x_rfin + RAIL + 2.0
x_dummy = x_switch - 3.0 - dummy_w
x_end = x_switch + width + DUMMY_GAP + dummy_w
x_shunt = x_end + 1.6 + 1.0 + 1.8 + BUS
x_sri = x_shunt + shunt_w + 0.4 + BUS / 2
x_rfout = x_sri + BUS / 2 + 2.0
x_ring = x_rfout + RAIL + 2.0
upper = pya.DTrans(x_switch, y_mid + y_row)
lower = pya.DTrans(pya.DTrans.M0, x_switch, y_mid - y_row)
shunt = pya.DTrans(pya.DTrans.R270, x_shunt, y_mid + shunt_length / 2)

for frame in (upper, lower):
    switch(frame, finger_w, fingers)

    # dummies at both ends, out to the ring
    dummy(frame * pya.DTrans(x_dummy - x_switch, 0), finger_w)
    dummy(frame * pya.DTrans(pya.DTrans.M90, x_end - x_switch, 0), finger_w)
    y_tie = (frame * pya.DPoint(0, finger_w / 2)).y
    box("Metal1", 0, y_tie - 0.3, x_dummy - 1.5, y_tie + 0.3)
    box("Metal1", x_end + 1.5, y_tie - 0.3, x_ring, y_tie + 0.3)

switch(shunt, shunt_w, shunt_fingers)
box("Metal1", x_switch, y_mid - BUS / 2, x_shunt - 1.8, y_mid + BUS / 2)
box("ThickGateOx", x_dummy - 2.0, y_mid - y_row - finger_w - 2.0, x_sri + BUS / 2 + 0.5,
    y_mid + y_row + finger_w + 2.0)

# RF straps in top metal, fed by stacks along the outer buses
stacks = []
x = x_switch + 1.3
while x <= x_switch + width - 1.3:
    stacks.append(x)
    x += STACK_PITCH
for frame in (upper, lower):
    y_bus = finger_w + 0.4 + BUS / 2
    for x in stacks:
        via("Metal1", "TopMetal1", x - x_switch, y_bus, frame, 3, 3, vt1_columns=2, vt1_rows=2)
y_in = y_mid + y_row + finger_w + 0.4 + BUS / 2
y_out = 2 * y_mid - y_in
box("TopMetal1", x_rfin, y_in - 1.05, stacks[-1] + 1.05, y_in - 1.05 + STRAP)
box("TopMetal1", stacks[0] - 1.05, y_out + 1.05 - STRAP, x_rfout + RAIL, y_out + 1.05)

# MID, SRI and the gates out to the ring on metal 2
via("Metal1", "Metal2", x_switch + 1.0, y_mid)
pin("Metal2", "MID", 0, y_mid - TRACK / 2, RING, y_mid + TRACK / 2)
box("Metal2", RING, y_mid - TRACK / 2, x_switch + 1.35, y_mid + TRACK / 2)
for net, frame in (("GS1", upper), ("GS3", lower)):
    y_gate = (frame * pya.DPoint(0, -0.9)).y
    pin("Metal2", net, 0, y_gate - TRACK / 2, RING, y_gate + TRACK / 2)
    box("Metal2", RING, y_gate - TRACK / 2, x_switch - 0.6, y_gate + TRACK / 2)
via("Metal1", "Metal2", x_sri, y_mid)
box("Metal2", x_sri - 0.35, y_mid - TRACK / 2, x_ring, y_mid + TRACK / 2)
pin("Metal2", "SRI", x_ring, y_mid - TRACK / 2, x_ring + RING, y_mid + TRACK / 2)
gate_pad = shunt * pya.DPoint(-0.95, -0.9)
box("Metal2", gate_pad.x - 0.35, gate_pad.y - TRACK / 2, x_ring, gate_pad.y + TRACK / 2)
pin("Metal2", "GS2", x_ring, gate_pad.y - TRACK / 2, x_ring + RING, gate_pad.y + TRACK / 2)

# Rails
pin("TopMetal1", "RFIN", x_rfin, RING + 1.0, x_rfin + RAIL, y_top - 1.0)
pin("TopMetal1", "RFOUT", x_rfout, RING + 1.0, x_rfout + RAIL, y_top - 1.0)

# Substrate ring of ptap1 pieces, joined in metal 1
ring_w, ring_h = x_ring + RING, y_top + RING
for x, y, w, h in ((0, 0, ring_w, RING), (0, y_top, ring_w, RING),
                   (0, RING + 0.5, RING, y_top - RING - 1.0), (x_ring, RING + 0.5, RING, y_top - RING - 1.0)):
    place(pcell("ptap1", {"w": "%gu" % w, "l": "%gu" % h}), x, y)
box("Metal1", 0, 0, ring_w, RING)
box("Metal1", 0, y_top, ring_w, ring_h)
box("Metal1", 0, 0, RING, ring_h)
box("Metal1", x_ring, 0, ring_w, ring_h)
pin("Metal1", "VSS", 0, 0, ring_w, RING)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print("wrote %s, %.1f x %.1f um" % (OUTPUT, ring_w, ring_h))
