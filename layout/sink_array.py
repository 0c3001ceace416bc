import sys

import klayout.db as db

# LAYERS (sky130A.lyp)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "met1.label": (68, 5), "met2.label": (69, 5),
}
CUTS = {"licon": (0.17, 0.19), "mcon": (0.17, 0.19), "via1": (0.15, 0.17)}

# SITES
# A site is a p-tap stripe and one column. Site 0 and the last are dummies.
ORDER = [14, 12, 10, 8, 6, 4, 2, 0, 1, 3, 5, 7, 9, 11, 13, 15]
PITCH = 11.5
TAP = (0.0, 0.5)
DIFF = (1.0, 10.2)  # W 9.2
BAR = (10.5, 11.0)  # poly joining the seven gates
SOURCE_DRAIN = 0.5
LENGTH = 18.9
TOP = 8 * SOURCE_DRAIN + 7 * LENGTH  # 136.3
TAP_Y = (-9.3, 138.4)
SITES = len(ORDER) + 2
WIDTH = SITES * PITCH

# STRAPS (y)
AVSS_Y = (137.6, 138.4)  # met1
VBN_Y = (136.5, 137.2)  # met2
VBNC_Y = (-4.1, -3.5)  # met2
RAMP_Y = (-6.2, -5.6)  # met2
DUMP_Y = (-7.1, -6.5)  # met2
AVDD_Y = (-11.8, -11.1)  # met2, over the n-tap
BOTTOM = -12.6

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sink_array")


def nm(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))


def label(layer, text, x, y):
    top.shapes(layout.layer(*LAYERS[layer + ".label"])).insert(db.Text(text, nm(x), nm(y)))


def cuts(layer, x1, y1, x2, y2):
    """A centred array of cuts inside the box, at least 0.1 um from its sides."""
    size, space = (nm(v) for v in CUTS[layer])
    low, high = (nm(x1), nm(y1)), (nm(x2), nm(y2))
    starts, counts = [], []
    for axis in (0, 1):
        span = high[axis] - low[axis]
        count = max(1, (span - 200 + space) // (size + space))
        used = count * size + (count - 1) * space
        starts.append(low[axis] + (span - used) // 10 * 5)
        counts.append(count)
    shapes = top.shapes(layout.layer(*LAYERS[layer]))
    for i in range(counts[0]):
        for j in range(counts[1]):
            x, y = starts[0] + i * (size + space), starts[1] + j * (size + space)
            shapes.insert(db.Box(x, y, x + size, y + size))


def contact(x1, y1, x2, y2, layers=("licon", "mcon")):
    """Cuts and the conductors above them, on one box."""
    above = {"licon": "li", "mcon": "met1", "via1": "met2"}
    for layer in layers:
        cuts(layer, x1, y1, x2, y2)
        box(above[layer], x1, y1, x2, y2)


def poly_contact(x, y):
    """A 0.5 um poly pad with its licon, npc and li at centre (x, y)."""
    box("poly", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    contact(x - 0.25, y - 0.25, x + 0.25, y + 0.25, ("licon",))


# COLUMNS
# Seven gates across one diffusion, sink at the bottom end and AVSS at the top end.
for site in range(SITES):
    x0 = site * PITCH
    dummy = site in (0, SITES - 1)

    box("tap", x0 + TAP[0], TAP_Y[0], x0 + TAP[1], TAP_Y[1])
    box("psdm", x0 - 0.125, TAP_Y[0] - 0.125, x0 + 0.75, TAP_Y[1] + 0.125)
    contact(x0 + TAP[0], TAP_Y[0], x0 + TAP[1], TAP_Y[1], ("licon",))
    contact(x0 + TAP[0], AVSS_Y[0], x0 + TAP[1], AVSS_Y[1], ("mcon",))

    box("diff", x0 + DIFF[0], 0, x0 + DIFF[1], TOP)
    box("nsdm", x0 + 0.75, -9.5, x0 + PITCH - 0.125, VBN_Y[1])
    box("hvntm", x0 + DIFF[0] - 0.185, (-0.185 if dummy else -9.285), x0 + DIFF[1] + 0.185, TOP + 0.185)
    for gate in range(7):
        y = SOURCE_DRAIN + gate * (LENGTH + SOURCE_DRAIN)
        box("poly", x0 + DIFF[0] - 0.25, y, x0 + BAR[1], y + LENGTH)
    box("poly", x0 + BAR[0], SOURCE_DRAIN, x0 + BAR[1], TOP + 0.3)
    poly_contact(x0 + 10.75, 136.85)
    box("mcon", x0 + 10.665, 136.765, x0 + 10.835, 136.935)
    if dummy:
        box("met1", x0 + BAR[0], 136.6, x0 + BAR[1], AVSS_Y[1])
    else:
        box("met1", x0 + BAR[0], 136.6, x0 + BAR[1], 137.1)
        cuts("via1", x0 + BAR[0], 136.6, x0 + BAR[1], 137.1)

    # Every source and drain is contacted, so a dummy can have all of them on AVSS.
    for node in range(8):
        y = node * (LENGTH + SOURCE_DRAIN)
        contact(x0 + DIFF[0], y, x0 + DIFF[1], y + SOURCE_DRAIN, ("licon",))
        if dummy or node == 7:
            box("li", x0 + TAP[0], y, x0 + DIFF[1], y + SOURCE_DRAIN)

# STEERING ROW
# One slice under each unit: switches, cascodes and the unit's own inverter.
# EN and en_bar pass the RAMP cascode and riser as mirror images about x0 + 3.6, so that they couple
# equally to RAMP.
for slot, unit in enumerate(ORDER):
    x0 = (slot + 1) * PITCH

    # switches: sink at the top, ramp_leg and dump_leg below; gate pads on EN and en_bar
    for left, pad in ((3.1, 2.1), (7.1, 5.1)):
        box("diff", x0 + left, -1.9, x0 + left + 1.0, -0.4)
        box("poly", x0 + min(left - 0.2, pad - 0.25), -1.4, x0 + max(left + 1.2, pad + 0.25), -0.9)
        poly_contact(x0 + pad, -1.15)
        cuts("mcon", x0 + pad - 0.25, -1.4, x0 + pad + 0.25, -0.9)
        contact(x0 + left, -0.9, x0 + left + 1.0, -0.4, ("licon",))
        box("li", x0 + left, -0.9, x0 + left + 1.0, SOURCE_DRAIN)
        contact(x0 + left, -1.9, x0 + left + 1.0, -1.4, ("licon",))
        box("li", x0 + left, -2.8, x0 + left + 1.0, -1.4)

    # cascodes: one poly gate for both, on VBNC, under EN and en_bar alike
    box("poly", x0 + 1.35, -4.8, x0 + 9.35, -2.8)
    for left in (2.6, 6.6):
        box("diff", x0 + left, -5.3, x0 + left + 2.0, -2.3)
        contact(x0 + left, -2.8, x0 + left + 2.0, -2.3, ("licon",))
        contact(x0 + left, -5.3, x0 + left + 2.0, -4.8, ("licon",))
    poly_contact(x0 + 9.1, -3.8)
    contact(x0 + 8.85, -4.05, x0 + 9.35, -3.55, ("mcon", "via1"))

    # drains to the straps
    box("met1", x0 + 3.35, RAMP_Y[0], x0 + 3.85, -4.8)
    cuts("mcon", x0 + 3.35, -5.3, x0 + 3.85, -4.8)
    cuts("via1", x0 + 3.35, RAMP_Y[0], x0 + 3.85, RAMP_Y[1])
    box("met1", x0 + 7.35, DUMP_Y[0], x0 + 7.85, -4.8)
    cuts("mcon", x0 + 7.35, -5.3, x0 + 7.85, -4.8)
    cuts("via1", x0 + 7.35, DUMP_Y[0], x0 + 7.85, DUMP_Y[1])

    # inverter: EN in, en_bar out
    box("diff", x0 + 4.85, -9.1, x0 + 6.35, -8.1)
    box("diff", x0 + 4.85, -10.9, x0 + 6.35, -9.9)
    box("psdm", x0 + 4.6, -11.05, x0 + 6.6, -9.5)
    box("poly", x0 + 5.35, -11.05, x0 + 5.85, -7.8)
    for y in (-9.1, -10.9):
        contact(x0 + 4.85, y, x0 + 5.35, y + 1.0, ("licon",))
        contact(x0 + 5.85, y, x0 + 6.35, y + 1.0, ("licon",))
    box("li", x0 + TAP[0], -8.85, x0 + 5.35, -8.35)
    box("li", x0 + 4.85, -11.7, x0 + 5.35, -9.9)
    box("li", x0 + 5.85, -10.9, x0 + 6.35, -8.1)

    # EN from the cell's lower edge to both gates
    # Its branch to the inverter is poly between the inverter's two devices: a branch just below the
    # straps coupled 0.036 fF more to RAMP than en_bar does.
    box("met1", x0 + 1.85, BOTTOM, x0 + 2.35, -0.9)
    box("poly", x0 + 1.85, -9.75, x0 + 5.85, -9.25)
    poly_contact(x0 + 2.1, -9.5)
    cuts("mcon", x0 + 1.85, -9.75, x0 + 2.35, -9.25)
    label("met1", f"EN{unit}", x0 + 2.1, BOTTOM + 0.25)

    # en_bar up to the DUMP switch
    cuts("mcon", x0 + 5.85, -8.85, x0 + 6.35, -8.35)
    box("met1", x0 + 4.85, -8.85, x0 + 6.35, -8.35)
    box("met1", x0 + 4.85, -8.85, x0 + 5.35, -0.9)

    # AVDD taps
    for left in (3.35, 7.35):
        contact(x0 + left, -11.7, x0 + left + 0.5, -11.2, ("mcon", "via1"))

# N-WELL AND AVDD TAP
first, last = PITCH, (SITES - 1) * PITCH
box("nwell", first + 2.5, -12.1, last - 0.6, -9.5)
box("tap", first + 2.9, -11.7, last - 1.0, -11.2)
box("nsdm", first + 2.775, -11.825, last - 0.875, -11.05)
contact(first + 2.9, -11.7, last - 1.0, -11.2, ("licon",))

# STRAPS AND PORTS
box("met1", 0, AVSS_Y[0], WIDTH, AVSS_Y[1])
box("met2", 0, VBN_Y[0], WIDTH, VBN_Y[1])
for y in (VBNC_Y, RAMP_Y, DUMP_Y, AVDD_Y):
    box("met2", first + 0.75, y[0], last - 0.75, y[1])
label("met1", "AVSS", 1.0, sum(AVSS_Y) / 2)
label("met2", "VBN", 1.0, sum(VBN_Y) / 2)
for name, y in (("VBNC", VBNC_Y), ("RAMP", RAMP_Y), ("DUMP", DUMP_Y), ("AVDD", AVDD_Y)):
    label("met2", name, first + 1.0, sum(y) / 2)

# THICK OXIDE
box("hvi", -0.6, BOTTOM - 0.1, WIDTH + 0.1, TAP_Y[1] + 0.7)

layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sink_array.gds")
