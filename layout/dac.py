# Feedback DAC layout

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.append(KIT)
sys.path.append(os.path.join(KIT, "pycell4klayout-api", "source", "python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# array: 8 x 8 sites, the 6 x 6 inside holds the 36 halves, the ring around it dummies
PITCH = 10.8
SIDE = 8.625
GROUP = PITCH / 3
CENTRE = 3.5 * PITCH
BANK = 7.5 * PITCH + 0.8

# element at each site of the upper half (column, row); its negative half sits at (7 - column, 7 - row)
# Units fill the rows from the centre out, and the spare and the reference sit mid-way, at
# the units' median distance from the centre.
PLACES = {
    0: (1, 4), 1: (2, 4), 2: (3, 4), 3: (4, 4), 4: (5, 4), 5: (6, 4),
    6: (1, 5), 7: (2, 5), 16: (3, 5), 17: (4, 5), 8: (5, 5), 9: (6, 5),
    10: (1, 6), 11: (2, 6), 12: (3, 6), 13: (4, 6), 14: (5, 6), 15: (6, 6),
}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}

layout = pya.Layout()
layout.dbu = 0.001
kit_cells = {}


def kit(name, **parameters):
    """One SG13_dev PCell variant, made once."""
    key = (name, tuple(sorted(parameters.items())))
    if key not in kit_cells:
        kit_cells[key] = layout.create_cell(name, "SG13_dev", parameters)
    return kit_cells[key]


def box(cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(left, bottom, right, top))


def place(cell, child, x, y, rotation=0):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rotation, False, x, y)))


def via(cell, x, y, bottom, top, columns=1, rows=1):
    place(cell, kit("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows), x, y)


def label(cell, layer, name, left, bottom, right, top):
    box(cell, layer, left, bottom, right, top)
    cell.shapes(layout.layer(*PIN[layer])).insert(pya.DBox(left, bottom, right, top))
    centre = pya.DTrans((left + right) / 2, (bottom + top) / 2)
    cell.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(name, centre))


def mos(cell, kind, width, x, y):
    """A one-finger kit MOS with its gate taken to a contact at the top left; returns its height."""
    place(cell, kit(kind, w="%gu" % width, l="0.13u", ng="1"), x, y)
    height = width
    box(cell, "GatPoly", x - 0.07, y + height + 0.18, x + 0.47, y + height + 0.48)
    box(cell, "Cont", x, y + height + 0.25, x + 0.16, y + height + 0.41)
    box(cell, "Metal1", x - 0.05, y + height + 0.2, x + 0.25, y + height + 0.56)
    via(cell, x + 0.1, y + height + 0.38, "Metal1", "Metal2")
    return height


def strip(x, side):
    """Centre of the source (0) or drain (1) strip of a device at x."""
    return x + 0.15 + 0.51 * side


def tap_on_strip(cell, x, y, top="Metal2"):
    """A via from a 0.16 um strip, widened where the via lands."""
    box(cell, "Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    via(cell, x, y, "Metal1", top)


def ntap(cell, x, y, length):
    """An n+ well tie along x, with its own well."""
    box(cell, "NWell", x - 0.4, y - 0.4, x + length + 0.4, y + 0.9)
    box(cell, "Activ", x, y, x + length, y + 0.5)
    count = int((length - 0.14) / 0.34)
    for k in range(count):
        box(cell, "Cont", x + 0.07 + 0.34 * k, y + 0.17, x + 0.23 + 0.34 * k, y + 0.33)
    box(cell, "Metal1", x, y + 0.05, x + length, y + 0.45)


# bottom-plate switches of one half element
# Devices stack in one column, so every drain lies on one line (b) and the source, gate and
# bus contacts of all 36 groups fall at the same heights.
group = layout.create_cell("dac_switches")
DEVICE = 0.9
B = 2.4
CONTROL_A = 3.0
CONTROL_B = 0.25
BUSES = {"railn": 2.85, "vcm_low": 5.0, "phi1": 9.53, "vcm_high": 13.4, "phi1b": 17.93, "railp": 19.7}
VSS_BAR = (0.44, 0.94)
VDD_BAR = (11.05, 11.45)
TOP = 21.6

place(group, kit("ptap1", w="0.78u", l="0.78u"), DEVICE, 0.3)
box(group, "Metal1", 0, VSS_BAR[0], GROUP, VSS_BAR[1])
ntap(group, 0.2, 11.0, GROUP - 0.4)
box(group, "Metal1", 0, VDD_BAR[0], GROUP, VDD_BAR[1])
box(group, "NWell", 0, 10.2, GROUP, 21.0)

# landing of the bottom-plate track
via(group, B, 1.5, "Metal3", "Metal4")
box(group, "Metal4", B - 0.31, 1.0, B + 0.31, 1.8)
box(group, "Metal3", B - 0.15, 1.2, B + 0.15, 18.85)


def switch(kind, width, y, bus, stub):
    """One switch of the stack: source onto its bus, drain to the b line at the stub's height."""
    mos(group, kind, width, DEVICE, y)
    tap_on_strip(group, strip(DEVICE, 0), BUSES[bus])
    if stub < y:
        box(group, "Metal1", DEVICE + 0.58, stub - 0.15, DEVICE + 0.74, y)
    box(group, "Metal1", DEVICE + 0.58, stub - 0.15, B + 0.15, stub + 0.15)
    via(group, B, stub, "Metal1", "Metal3")
    box(group, "Metal2", B - 0.145, stub - 0.25, B + 0.145, stub + 0.25)


# dn switch to railn, a minimum device: it carries one unit's charge in a fraction of phi2
switch("nmos", 0.5, 2.6, "railn", 2.15)
box(group, "Metal2", CONTROL_B - 0.15, 3.28, DEVICE + 0.25, 3.58)
via(group, CONTROL_B, 3.43, "Metal2", "Metal3")

# vcm gates, both sides
switch("nmos", 5.0, 4.2, "vcm_low", 7.5)
switch("pmos", 5.0, 12.6, "vcm_high", 16.0)

# up switch to railp, twice the dn switch for the hole mobility
switch("pmos", 1.0, 19.2, "railp", 18.7)
box(group, "Metal2", DEVICE - 0.05, 20.38, CONTROL_A + 0.15, 20.68)
via(group, CONTROL_A, 20.53, "Metal2", "Metal3")

# controls from the edge
box(group, "Metal3", CONTROL_B - 0.15, 3.28, CONTROL_B + 0.15, TOP)
box(group, "Metal3", CONTROL_A - 0.15, 20.38, CONTROL_A + 0.15, TOP)


# upper half: positive halves, their tracks and top-plate straps, and the top bank
# The lower half is the same cell turned about the array's centre, so the two halves of every
# element see the same wiring.
half = layout.create_cell("dac_half")
cap = kit("cmim", w="%gu" % SIDE, l="%gu" % SIDE)
ORIGIN = 4.315
for element, (column, row) in PLACES.items():
    x, y = column * PITCH, row * PITCH
    place(half, cap, x - ORIGIN, y - ORIGIN)
    via(half, x, y + 1.5, "TopMetal1", "TopMetal2")
    via(half, x, y - 1.5, "TopMetal1", "TopMetal2")

    # bottom plate: two vias in the rim facing the centre, one track of fixed length to the bank
    left = (column - 0.5) * PITCH + (row - 4) * GROUP
    track = left + B
    via(half, track, y - ORIGIN - 0.3, "Metal4", "Metal5", columns=2)
    box(half, "Metal4", track - 0.31, CENTRE + 0.3, track + 0.31, BANK + 1.8)
    place(half, group, left, BANK)

for column in range(1, 7):
    box(half, "TopMetal2", column * PITCH - 1.0, 4 * PITCH - ORIGIN, column * PITCH + 1.0, 7 * PITCH + 1.4)

top = layout.create_cell("dac")
place(top, half, 0, 0)
place(top, half, 2 * CENTRE, 2 * CENTRE, rotation=2)

# bottom-plate names on the plates' rims, for extraction and the layout checks
for element, (column, row) in PLACES.items():
    for side, (x, y) in (("p", (column * PITCH, row * PITCH - ORIGIN - 0.3)),
                         ("n", (2 * CENTRE - column * PITCH, 2 * CENTRE - row * PITCH + ORIGIN + 0.3))):
        text = pya.DText("bottom%d%s" % (element, side), pya.DTrans(x, y))
        top.shapes(layout.layer(*TEXT["Metal5"])).insert(text)

# dummies, both plates on vssa
for column in range(8):
    for row in range(8):
        if 1 <= column <= 6 and 1 <= row <= 6:
            continue
        place(top, cap, column * PITCH - ORIGIN, row * PITCH - ORIGIN)
        x, y = column * PITCH, row * PITCH
        if row in (0, 7):
            side = -1 if row == 0 else 1
            box(top, "Metal5", x - 1.0, y + side * 4.5, x + 1.0, y + side * 0.5 * PITCH)
        else:
            side = -1 if column == 0 else 1
            box(top, "Metal5", x + side * 4.5, y - 1.0, x + side * 0.5 * PITCH, y + 1.0)
for k in range(7):
    for fixed in (0, 7):
        low, high = k * PITCH + 3.775, (k + 1) * PITCH - 3.785
        box(top, "TopMetal1", low, fixed * PITCH - 1.0, high, fixed * PITCH + 1.0)
        box(top, "TopMetal1", fixed * PITCH - 1.0, low, fixed * PITCH + 1.0, high)

# shield mesh on Metal5 between the plates
low, high = -0.5 * PITCH - 0.245, 7.5 * PITCH + 0.245
for k in range(9):
    line = (k - 0.5) * PITCH
    box(top, "Metal5", line - 0.245, low, line + 0.245, high)
    box(top, "Metal5", low, line - 0.245, high, line + 0.245)

# dummy top plates to the mesh
box(top, "TopMetal1", -10.0, 3 * PITCH - 1.0, -3.785, 3 * PITCH + 1.0)
via(top, -9.2, 3 * PITCH, "Metal5", "TopMetal1")
box(top, "Metal5", -9.6, 3 * PITCH - 0.31, -0.5 * PITCH, 3 * PITCH + 0.31)


def mirror(x, y):
    """The point of the lower half that matches (x, y) of the upper half."""
    return 2 * CENTRE - x, 2 * CENTRE - y


# buses of both banks, and the risers that join them on the left
RISERS = {"railp": -7.0, "railn": -8.2, "vcm": -9.4, "phi1": -10.6, "phi1b": -11.8}
RIGHT_END = 6.5 * PITCH + 0.5
for name, height in BUSES.items():
    net = name.split("_")[0]
    riser = RISERS[net]
    for y in (BANK + height, mirror(0, BANK + height)[1]):
        box(top, "Metal2", riser - 0.3, y - 0.15, RIGHT_END, y + 0.15)
        via(top, riser, y, "Metal2", "Metal3")
EDGE_TOP = BANK + TOP + 8.5
EDGE_BOTTOM = mirror(0, EDGE_TOP)[1]
for net, x in RISERS.items():
    reach = max(height for name, height in BUSES.items() if name.startswith(net))
    low = mirror(0, BANK + reach)[1]
    high = EDGE_TOP if net in ("vcm", "phi1", "phi1b") else BANK + reach
    box(top, "Metal3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
    if high == EDGE_TOP:
        label(top, "Metal3", net, x - 0.2, high - 0.6, x + 0.2, high + 0.2)

# element controls to the top and bottom edges
for element, (column, row) in PLACES.items():
    left = (column - 0.5) * PITCH + (row - 4) * GROUP
    for offset, upper, lower in ((CONTROL_B, "dn", "up"), (CONTROL_A, "upb", "dnb")):
        x = left + offset
        box(top, "Metal3", x - 0.15, BANK + TOP - 0.2, x + 0.15, EDGE_TOP)
        label(top, "Metal3", "%s%d" % (upper, element), x - 0.15, EDGE_TOP - 0.6, x + 0.15, EDGE_TOP)
        x, _ = mirror(x, 0)
        box(top, "Metal3", x - 0.15, EDGE_BOTTOM, x + 0.15, mirror(0, BANK + TOP - 0.2)[1])
        label(top, "Metal3", "%s%d" % (lower, element), x - 0.15, EDGE_BOTTOM, x + 0.15, EDGE_BOTTOM + 0.6)

# supply rings, vssa inside vdda
INNER = (-36.0, EDGE_BOTTOM + 4.0, 105.0, EDGE_TOP - 4.0)
OUTER = (INNER[0] - 3.0, INNER[1] - 3.0, INNER[2] + 3.0, INNER[3] + 3.0)
for (left, bottom, right, upper), net in ((INNER, "vssa"), (OUTER, "vdda")):
    box(top, "Metal4", left, bottom, left + 2.0, upper)
    box(top, "Metal4", right - 2.0, bottom, right, upper)
    box(top, "Metal4", left, bottom, right, bottom + 2.0)
    box(top, "Metal4", left, upper - 2.0, right, upper)
    label(top, "Metal4", net, left, bottom + 10.0, left + 2.0, bottom + 12.0)
INNER_LEFT = INNER[0] + 1.0
OUTER_LEFT = OUTER[0] + 1.0
INNER_RIGHT = INNER[2] - 1.0


def pads(cell, x, y, layers, size=0.5):
    for layer in layers:
        box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def to_ring(cell, y, ring, low, high, start):
    """A Metal1 bar from start to a ring, with vias up to the ring's Metal4."""
    box(cell, "Metal1", min(start, ring - 0.5), low, max(start, ring + 0.5), high)
    via(cell, ring, y, "Metal1", "Metal4")
    pads(cell, ring, y, ("Metal2", "Metal3"))


# bank ties to the rings
for bar, ring in ((VSS_BAR, INNER_LEFT), (VDD_BAR, OUTER_LEFT)):
    y = BANK + (bar[0] + bar[1]) / 2
    to_ring(top, y, ring, BANK + bar[0], BANK + bar[1], 0.5 * PITCH)
    y = mirror(0, y)[1]
    to_ring(top, y, ring, y - 0.2, y + 0.25, 0.5 * PITCH)

# mesh to vssa
box(top, "Metal5", INNER[0], CENTRE - 0.245, INNER[2], CENTRE + 0.245)
for x in (INNER_LEFT, INNER_RIGHT):
    box(top, "Metal4", x - 0.8, CENTRE - 0.3, x + 0.8, CENTRE + 0.3)
    via(top, x, CENTRE, "Metal4", "Metal5", columns=3)

# reference rails and their parking gates beside the array
RAILS = (
    ("pmos", 24.0, "vrefp", "railp", "phi2b"),
    ("nmos", 5.0, "vcm", "railp", "phi1"),
    ("pmos", 5.0, "vcm", "railp", "phi1b"),
    ("nmos", 5.0, "vcm", "railn", "phi1"),
    ("pmos", 5.0, "vcm", "railn", "phi1b"),
    ("nmos", 12.0, "vrefn", "railn", "phi2"),
)
PORT_LEFT = OUTER[0] - 6.0
x = -24.0
y = -2.0
for kind, width, source, drain, gate in RAILS:
    height = mos(top, kind, width, x, y)
    right = x + 0.81
    for net, k, height_of_line in ((source, 0, y + 0.25 * height), (drain, 1, y + 0.75 * height)):
        tap_on_strip(top, strip(x, k), height_of_line)
        end = RISERS[net] + 0.2 if net in RISERS else PORT_LEFT
        box(top, "Metal2", min(strip(x, k) - 0.145, end), height_of_line - 0.15, max(strip(x, k) + 0.145, end),
            height_of_line + 0.15)
        if net in RISERS:
            via(top, RISERS[net], height_of_line, "Metal2", "Metal3")
        else:
            label(top, "Metal2", net, PORT_LEFT, height_of_line - 0.15, PORT_LEFT + 0.6, height_of_line + 0.15)
    gate_y = y + height + 0.38
    end = RISERS[gate] + 0.2 if gate in RISERS else PORT_LEFT
    box(top, "Metal2", min(x - 0.05, end), gate_y - 0.15, max(x + 0.25, end), gate_y + 0.15)
    if gate in RISERS:
        via(top, RISERS[gate], gate_y, "Metal2", "Metal3")
    else:
        label(top, "Metal2", gate, PORT_LEFT, gate_y - 0.15, PORT_LEFT + 0.6, gate_y + 0.15)
    if kind == "pmos":
        box(top, "NWell", x - 3.4, y - 2.0, right + 0.5, y + height + 0.9)
        ntap(top, x - 2.8, y - 1.5, 1.5)
        to_ring(top, y - 1.25, OUTER_LEFT, y - 1.45, y - 1.05, x - 2.0)
        if height > 15:
            # a second tie halfway up, as no part of the well may lie 20 um from one
            ntap(top, x - 2.8, y + height / 2, 1.5)
            to_ring(top, y + height / 2 + 0.25, OUTER_LEFT, y + height / 2 + 0.05, y + height / 2 + 0.45, x - 2.0)
    else:
        place(top, kit("ptap1", w="0.78u", l="0.78u"), x - 2.0, y - 1.8)
        to_ring(top, y - 1.41, INNER_LEFT, y - 1.66, y - 1.16, x - 1.6)
    y += height + 3.6

# top-plate switches
# The top plates of each side meet on TopMetal2 over the dummy row, shielded by the dummies'
# own plates, and come down beside the array to one pair of switches.
SWITCHES = {"vcmi": 95.0, "phi1e": 96.2, "phi2e": 97.4}
for net, x in SWITCHES.items():
    box(top, "Metal3", x - 0.2, 3.0, x + 0.2, EDGE_TOP)
    label(top, "Metal3", net, x - 0.2, EDGE_TOP - 0.6, x + 0.2, EDGE_TOP)
DROP = 87.0
x = 89.0
for plate, summing, base, side in (("topp", "sump", 52.0, 7 * PITCH), ("topn", "sumn", 2.0, 0.0)):
    box(top, "TopMetal2", PITCH - 1.0, side - 1.4, DROP + 1.0, side + 1.4)
    box(top, "Metal5", 7.5 * PITCH, side - 1.4, DROP - 1.5, side + 1.4)
    via(top, DROP, side, "Metal2", "TopMetal2")
    pads(top, DROP, side, ("Metal3", "Metal4"))
    box(top, "Metal2", DROP - 0.3, min(side, base) - 0.3, DROP + 0.3, max(side, base + 17.0) + 0.3)
    for y, source, gate in ((base, "vcmi", "phi1e"), (base + 11.0, summing, "phi2e")):
        height = mos(top, "nmos", 8.0, x, y)
        tap_on_strip(top, strip(x, 1), y + 0.7 * height)
        box(top, "Metal2", DROP - 0.3, y + 0.7 * height - 0.15, strip(x, 1) + 0.145, y + 0.7 * height + 0.15)
        tap_on_strip(top, strip(x, 0), y + 0.3 * height)
        end = SWITCHES[source] + 0.2 if source in SWITCHES else OUTER[2] + 6.0
        box(top, "Metal2", strip(x, 0) - 0.145, y + 0.3 * height - 0.15, end, y + 0.3 * height + 0.15)
        if source in SWITCHES:
            via(top, SWITCHES[source], y + 0.3 * height, "Metal2", "Metal3")
        else:
            label(top, "Metal2", source, end - 0.6, y + 0.3 * height - 0.15, end, y + 0.3 * height + 0.15)
        box(top, "Metal2", x - 0.05, y + height + 0.23, SWITCHES[gate] + 0.2, y + height + 0.53)
        via(top, SWITCHES[gate], y + height + 0.38, "Metal2", "Metal3")
        place(top, kit("ptap1", w="0.78u", l="0.78u"), x + 3.5, y - 1.4)
        to_ring(top, y - 1.01, INNER_RIGHT, y - 1.26, y - 0.76, x + 3.9)

layout.write(sys.argv[1] if len(sys.argv) > 1 else "dac.gds")
