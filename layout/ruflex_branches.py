# Branch array of Ruflex, drawn from the IHP SG13G2 PCells; matches xschem/ruflex_branches.sch
import os
import pya

# Units and fingers; edit together with the schematic
#   step: (unit w, unit l, half of R1 (series, parallel), shunt (series, parallel),
#          finger w, fingers per base half, trim fingers, shunt fingers)
BRANCHES = {
    6: (2.5, 1.69, (1, 12), (1, 2), 9.0, 12, (2, 4, 8), 13),
    12: (1.2, 1.58, (1, 10), (1, 7), 7.5, 6, (1, 2, 4), 20),
    18: (1.0, 2.32, (1, 8), (1, 15), 3.6, 6, (1, 2, 4), 48),
    24: (2.7, 0.97, (3, 2), (1, 3), 1.8, 6, (1, 2, 4), 102),
}
GATE_LENGTH = "0.45u"
OUTPUT = os.environ.get("RUFLEX_GDS", "build/layout/ruflex_branches.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal1": (126, 0),
}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "TopMetal1": (126, 2)}

# Floorplan, in um
UNIT_GAP = 1.0          # poly to poly between units of a row
STRAP = 1.3             # height of the metal1 straps on the unit ends
DEVICE_GAP = 2.5        # activ to activ inside the series switch
SHUNT_GAP = 6.0         # series switch to a shunt switch
GATE_PITCH = 1.4
TRACK_PITCH = 2.0
RING = 1.0
RAIL = 10.0             # RFIN and RFOUT, top metal 1
RETURN_RAIL = 4.0       # SRI and SRO, metal 2
STUB = 0.75             # half width of a metal2 stub
STUB_CLEAR = 0.6

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ruflex_branches")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pin_layer = {name: layout.layer(*spec) for name, spec in PIN_LAYERS.items()}


def um(value):
    return int(round(value * 1000))


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def pin(name, net, x1, y1, x2, y2):
    box(name, x1, y1, x2, y2)
    shape = pya.Box(um(x1), um(y1), um(x2), um(y2))
    top.shapes(pin_layer[name]).insert(shape)
    top.shapes(pin_layer[name]).insert(pya.Text(net, pya.Trans(shape.center().x, shape.center().y)))


def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit("PCell %s did not build with %s" % (name, params))
    return cell


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))


def via(bottom, top_layer, x, y, columns=4, rows=2):
    place(pcell("via_stack", {"b_layer": bottom, "t_layer": top_layer,
                              "vn_columns": columns, "vn_rows": rows}), x, y)


def shapes_of(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                  for box in (polygon.bbox() for polygon in region.each()))


# Resistor row: each unit has a net at its top and bottom end
def arm_units(rail, inner, series, parallel, tag):
    units = []
    for string in range(parallel):
        nodes = [rail] + ["%s_%d_%d" % (tag, string, k) for k in range(1, series)] + [inner]
        chain = [(nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k]) for k in range(series)]

        # Strings alternate in direction so that neighbours share a strap. The last one runs
        # forwards, which keeps a rail strap away from the middle of the row.
        units += chain[::-1] if (parallel - 1 - string) % 2 else chain
    return units


def resistor_row(step, x0, y0, unit_w, unit_l, half, shunt):
    unit = pcell("rppd", {"w": "%gu" % unit_w, "l": "%gu" % unit_l, "b": "0"})
    left = arm_units("RFIN", "H%dI" % step, *shunt, "P2_%d" % step) + \
        arm_units("RFIN", "S%dA" % step, *half, "P1A_%d" % step)
    right = arm_units("RFOUT", "H%dO" % step, *shunt, "P3_%d" % step) + \
        arm_units("RFOUT", "S%dB" % step, *half, "P1B_%d" % step)
    nets = [("VSS", "VSS")] + left + right[::-1] + [("VSS", "VSS")]
    pitch = unit_w + UNIT_GAP
    for index in range(len(nets)):
        place(unit, x0 + index * pitch, y0)

    # straps over runs of equal nets
    straps = []
    for side, y_inner, y_outer in ((0, unit_l + 0.13, unit_l + 0.13 + STRAP), (1, -0.13, -0.13 - STRAP)):
        index = 0
        while index < len(nets):
            end = index
            while end + 1 < len(nets) and nets[end + 1][side] == nets[index][side] and nets[index][side] != "VSS":
                end += 1
            x1, x2 = x0 + index * pitch + 0.02, x0 + end * pitch + unit_w - 0.02
            box("Metal1", x1, y0 + y_inner, x2, y0 + y_outer)
            straps.append((nets[index][side], side, x1, x2, y0 + (y_inner + y_outer) / 2))
            index = end + 1

    # dummies tied to VSS at both ends, so LVS drops them
    bars = []
    for index, outward in ((0, -1), (len(nets) - 1, 1)):
        x = x0 + index * pitch + (-0.8 if outward < 0 else unit_w + 0.3)
        box("Metal1", x, y0 - 0.13 - STRAP, x + 0.5, y0 + unit_l + 0.13 + STRAP)
        bars.append(x)
        inner = x0 + index * pitch + unit_w / 2
        box("Metal1", inner, y0 - 0.13 - STRAP, x + 0.25, y0 - 0.13)
        box("Metal1", inner, y0 + unit_l + 0.13, x + 0.25, y0 + unit_l + 0.13 + STRAP)
    return straps, x0 + len(nets) * pitch - UNIT_GAP, bars


# Switch: fingers of one width, even strips to the lower bus, odd to the upper
def switch(x, y, finger_w, fingers):
    device = pcell("nmosHV", {"w": "%gu" % round(finger_w * fingers, 3), "ng": str(fingers),
                              "l": GATE_LENGTH})
    place(device, x, y)
    strips = shapes_of(device, "Metal1")
    gates = shapes_of(device, "GatPoly")
    width = shapes_of(device, "Activ")[0][2]
    for index, (x1, _, x2, _) in enumerate(strips):
        if index % 2:
            box("Metal1", x + x1, y + finger_w, x + x2, y + finger_w + 0.4)
        else:
            box("Metal1", x + x1, y - 1.8, x + x2, y)
    box("GatPoly", x + gates[0][0], y - 0.8, x + gates[-1][2], y - 0.18)
    box("GatPoly", x - 1.6, y - 1.5, x + gates[0][0], y - 0.18)
    box("Metal1", x - 1.5, y - 1.45, x - 0.4, y - 0.35)
    via("GatPoly", "Metal1", x - 0.95, y - 0.9, 1, 1)
    via("Metal1", "Metal2", x - 0.95, y - 0.9, 2, 2)
    return width, x - 0.95


def branch(step, x0, y0, table):
    unit_w, unit_l, half, shunt, finger_w, base, trims, shunt_fingers = table
    gate_names = ["GSHI%d" % step, "GSER%d" % step] + ["GSEG%d_%d" % (step, k) for k in range(3)] + ["GSHO%d" % step]
    gate_track = {name: y0 + 0.5 + GATE_PITCH * k for k, name in enumerate(gate_names)}

    # switch row
    y_switch = y0 + GATE_PITCH * len(gate_names) + 4.0
    row = [("GSHI%d" % step, shunt_fingers, "H%dI" % step, "SRI")]
    row += [("GSER%d" % step, base, "S%dA" % step, "S%dB" % step)]
    row += [("GSEG%d_%d" % (step, k), n, "S%dA" % step, "S%dB" % step) for k, n in enumerate(trims)]
    row += [("GSER%d" % step, base, "S%dA" % step, "S%dB" % step)]
    row += [("GSHO%d" % step, shunt_fingers, "H%dO" % step, "SRO")]
    x = x0 + 2.0
    buses = {}
    gate_pads = []
    for index, (gate, fingers, upper, lower) in enumerate(row):
        width, pad_x = switch(x, y_switch, finger_w, fingers)
        gate_pads.append((gate, pad_x))
        for net, y1, y2 in ((upper, y_switch + finger_w + 0.4, y_switch + finger_w + 1.6),
                            (lower, y_switch - 3.0, y_switch - 1.8)):
            span = buses.get(net, (x, x + width, y1, y2))
            buses[net] = (min(span[0], x), max(span[1], x + width), y1, y2)
        gap = SHUNT_GAP if index in (0, len(row) - 2) else DEVICE_GAP
        x += width + gap
    switch_end = x - SHUNT_GAP
    box("ThickGateOx", x0, y_switch - 3.5, switch_end + 0.5, y_switch + finger_w + 2.0)

    # substrate taps under the switches, for latch-up distance
    place(pcell("ptap1", {"w": "%gu" % (switch_end - x0), "l": "0.6u"}), x0, y_switch - 4.7)

    # channel between the switches and the resistor row
    channel = ["H%dI" % step, "S%dA" % step, "S%dB" % step, "H%dO" % step]
    y_channel = y_switch + finger_w + 2.6
    track = {net: y_channel + 0.5 + TRACK_PITCH * k for k, net in enumerate(channel)}
    y_row = y_channel + TRACK_PITCH * len(channel) + 1.0 + 0.13 + STRAP
    straps, row_end, bars = resistor_row(step, x0 + 1.0, y_row, unit_w, unit_l, half, shunt)
    return dict(gate_track=gate_track, gate_pads=gate_pads, buses=buses, track=track, straps=straps,
                end=max(row_end, switch_end), top=y_row + unit_l + 0.13 + STRAP + 2.0,
                y_row=y_row, unit_l=unit_l, y_switch=y_switch, bars=bars)


def free_x(wanted, low, high, taken, half_width):
    for shift in range(4000):
        for candidate in (wanted + 0.25 * shift, wanted - 0.25 * shift):
            if candidate - half_width < low or candidate + half_width > high:
                continue
            if all(abs(candidate - other) >= 2 * half_width + STUB_CLEAR for other in taken):
                return candidate
    raise SystemExit("no room for a metal2 stub near x = %.2f" % wanted)


# Branches stacked between the rails
x_content = RING + 2.0 + RAIL + 2.0 + RETURN_RAIL + 3.0
y = RING + 2.0
bands = []
for step, table in BRANCHES.items():
    band = branch(step, x_content, y, table)
    bands.append(band)
    y = band["top"] + 3.0
x_end = max(band["end"] for band in bands) + 3.0
y_top = y
x_sro = x_end
x_rfout = x_sro + RETURN_RAIL + 2.0
x_ring = x_rfout + RAIL + 2.0
x_sri = x_content - 3.0 - RETURN_RAIL
x_rfin = RING + 2.0

for band in bands:
    taken = []

    # resistor straps down into the channel
    for net, side, x1, x2, y_strap in band["straps"]:
        if net not in band["track"]:
            continue
        x = (x1 + x2) / 2
        via("Metal1", "Metal2", x, y_strap)
        via("Metal2", "Metal3", x, band["track"][net])
        box("Metal2", x - STUB, band["track"][net] - 0.4, x + STUB, y_strap + 0.35)
        taken.append(x)
        band.setdefault("strap_x", {}).setdefault(net, []).append(x)
    for gate, pad_x in band["gate_pads"]:
        taken.append(pad_x)

    # buses up into the channel; SRI and SRO out to their rails
    for net, (x1, x2, y1, y2) in band["buses"].items():
        box("Metal1", x1, y1, x2, y2)
        if net in ("SRI", "SRO"):
            rail_x = x_sri if net == "SRI" else x_sro
            box("Metal1", min(x1, rail_x), y1, max(x2, rail_x + RETURN_RAIL), y2)
            via("Metal1", "Metal2", rail_x + RETURN_RAIL / 2, (y1 + y2) / 2)
            continue
        x = free_x(band["strap_x"][net][-1], x1 + 0.1, x2 - 0.1, taken, STUB)
        taken.append(x)
        via("Metal1", "Metal2", x, (y1 + y2) / 2)
        via("Metal2", "Metal3", x, band["track"][net])
        box("Metal2", x - STUB, (y1 + y2) / 2 - 0.35, x + STUB, band["track"][net] + 0.4)
        ends = sorted([x] + band["strap_x"][net])
        box("Metal3", ends[0] - STUB, band["track"][net] - 0.5, ends[-1] + STUB, band["track"][net] + 0.5)

    # gates down to their tracks and out to the left edge
    for gate, pad_x in band["gate_pads"]:
        y_track = band["gate_track"][gate]
        box("Metal2", pad_x - 0.35, y_track - 0.3, pad_x + 0.35, band["y_switch"] - 0.6)
    for gate, y_track in band["gate_track"].items():
        pads = [pad_x for name, pad_x in band["gate_pads"] if name == gate]
        for pad_x in pads:
            via("Metal2", "Metal3", pad_x, y_track, 2, 1)
        box("Metal3", 0, y_track - 0.3, max(pads) + 0.5, y_track + 0.3)
        pin("Metal3", gate, 0, y_track - 0.3, RING, y_track + 0.3)

    # RF straps up to the top-metal spurs of the rails
    for net, side, x1, x2, y_strap in band["straps"]:
        if net not in ("RFIN", "RFOUT"):
            continue
        stacks = []
        x = x1 + 1.3
        while x <= x2 - 1.3 or not stacks:
            stacks.append(x)
            x += 4.0
        for x in stacks:
            place(pcell("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 3, "vn_rows": 3,
                                      "vt1_columns": 2, "vt1_rows": 2}), x, y_strap)
        if net == "RFIN":
            box("TopMetal1", x_rfin, y_strap - 1.2, stacks[-1] + 1.05, y_strap + 1.2)
        else:
            box("TopMetal1", stacks[0] - 1.05, y_strap - 1.2, x_rfout + RAIL, y_strap + 1.2)

    # taps and dummies out to the ring
    box("Metal1", 0, band["y_switch"] - 4.7, x_ring + RING, band["y_switch"] - 4.1)
    y_mid = band["y_row"] + band["unit_l"] / 2
    box("Metal1", 0, y_mid - 0.25, band["bars"][0] + 0.5, y_mid + 0.25)
    box("Metal1", band["bars"][1], y_mid - 0.25, x_ring + RING, y_mid + 0.25)

# Rails
pin("TopMetal1", "RFIN", x_rfin, RING + 1.0, x_rfin + RAIL, y_top - 1.0)
pin("TopMetal1", "RFOUT", x_rfout, RING + 1.0, x_rfout + RAIL, y_top - 1.0)
pin("Metal2", "SRI", x_sri, RING + 1.0, x_sri + RETURN_RAIL, y_top - 1.0)
pin("Metal2", "SRO", x_sro, RING + 1.0, x_sro + RETURN_RAIL, y_top - 1.0)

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
