import sys

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "polyres": (66, 13), "capm": (89, 44),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
METALS = ["li", "m1", "m2", "m3", "m4"]

# cut, its size, and the pads (width, height) it needs below and above
CUT = {"li": ("mcon", 0.17, (0.17, 0.33), (0.26, 0.32)), "m1": ("via1", 0.15, (0.26, 0.32), (0.26, 0.32)),
       "m2": ("via2", 0.2, (0.37, 0.28), (0.5, 0.5)), "m3": ("via3", 0.2, (0.5, 0.5), (0.5, 0.5))}
WIDTH = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3}

MIM_SIDE = 11.03
# implant, inside the n-well, lvt
KINDS = {"n": ("nsdm", False, False), "nlvt": ("nsdm", False, True), "p": ("psdm", True, False),
         "plvt": ("psdm", True, True), "ptap": ("psdm", False, False), "ntap": ("nsdm", True, False)}


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))

    def box(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def wire(self, layer, points, width=None):
        """Manhattan path as overlapping rectangles, square ends half a width past each point."""
        half = (width or WIDTH[layer]) / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def label(self, layer, x, y, text):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def via(self, x, y, low, high):
        """Stack of cuts from metal `low` up to metal `high`, centred on (x, y)."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for below, above in zip(levels, levels[1:]):
            cut, size, pad_below, pad_above = CUT[below]
            self.box(cut, x, y, size)
            self.box(below, x, y, *pad_below)
            self.box(above, x, y, *pad_above)

    def poly_contact(self, x, y):
        self.box("poly", x, y, 0.33)
        self.box("licon", x, y, 0.17)
        self.box("npc", x, y, 0.37)
        self.box("li", x, y, 0.17, 0.33)

    def place(self, part, dx, dy, flip=False, mirror=False):
        """Copy another drawing in, mirrored about y = 0 first if `flip`, about x = 0 if `mirror`."""
        for polygon in part.cell.polygons:
            polygon = polygon.copy()
            if flip:
                polygon.mirror((0, 0), (1, 0))
            if mirror:
                polygon.mirror((0, 0), (0, 1))
            self.cell.add(polygon.translate(dx, dy))
        for label in part.cell.labels:
            x, y = label.origin
            self.label_raw(label.text, ((-x if mirror else x) + dx, (-y if flip else y) + dy),
                           label.layer, label.texttype)

    def label_raw(self, text, origin, layer, texttype):
        self.cell.add(gdstk.Label(text, origin, layer=layer, texttype=texttype))


def moved(pins, dx, dy, flip=False, mirror=False):
    """Pin table of a part placed by Drawing.place; "size" is a size, not a place."""
    return {name: value if name == "size" else
            ((-value[0] if mirror else value[0]) + dx, (-value[1] if flip else value[1]) + dy)
            for name, value in pins.items()}


def mos(kind, w, l, nets, gap=0.06, pads=None):
    """Diffusion strip with its gates, in local coordinates (diffusion from y = 0 to w).

    `nets` alternates source/drain and gate nets: [sd0, g0, sd1, g1, ..., sdN]. Every
    source/drain gets a met1 strip over the diffusion and every gate a met1 pad above it.
    Returns the drawing and its pins: (x, y) at each strip's middle and each gate pad.
    `gap` is the least spacing from a contact to a gate. `pads` {strip: y} leaves those strips
    in li alone, with one met1 pad at y, which may lie beyond the diffusion."""
    pads = pads or {}
    part = Drawing("mos")
    gates = nets[1::2]
    count = len(gates)
    x = 0.06
    strips, gate_left = [], []
    for index in range(count + 1):
        strips.append(x)
        if index == count:
            break
        shared = 0 < index + 1 < count and gates[index] == gates[index + 1]
        gap_after = gap if index + 1 == count or shared else max(gap, (0.54 - l - 0.17) / 2)
        gap_before = gap if index == 0 or gates[index - 1] == gates[index] else max(gap, (0.54 - l - 0.17) / 2)
        gate_left.append(x + 0.17 + gap_before)
        x = x + 0.17 + gap_before + l + gap_after
    length = strips[-1] + 0.17 + 0.06
    part.rect("diff", 0, 0, length, w)

    # source and drain contacts, li and met1 strips
    contacts = max(1, int((w - 0.29) / 0.34) + 1)
    first = (w - (contacts * 0.34 - 0.17)) / 2
    li_length = contacts * 0.34 - 0.01
    cuts = max(1, int((li_length - 0.17) / 0.36) + 1)
    first_cut = first - 0.08 + (li_length - (cuts * 0.36 - 0.19)) / 2
    pins = {}
    for index, left in enumerate(strips):
        for k in range(contacts):
            part.rect("licon", left, first + k * 0.34, left + 0.17, first + k * 0.34 + 0.17)
        part.rect("li", left, first - 0.08, left + 0.17, first + (contacts - 1) * 0.34 + 0.25)
        if index in pads:
            y = pads[index]
            part.rect("li", left, min(y - 0.085, first - 0.08), left + 0.17, max(y + 0.085, first))
            part.rect("mcon", left, y - 0.085, left + 0.17, y + 0.085)
            part.rect("m1", left - 0.03, y - 0.185, left + 0.2, y + 0.185)
            pins[f"sd{index}"] = (left + 0.085, y)
            continue
        for k in range(cuts):
            part.rect("mcon", left, first_cut + k * 0.36, left + 0.17, first_cut + k * 0.36 + 0.17)
        low = min(first_cut - 0.06, w / 2 - 0.185)
        high = max(first_cut + (cuts - 1) * 0.36 + 0.23, w / 2 + 0.185)
        part.rect("m1", left - 0.03, low, left + 0.2, high)
        pins[f"sd{index}"] = (left + 0.085, w / 2)

    # gates, each with a contact pad above the diffusion, neighbours on one net joined
    y = w + 0.2 + 0.165
    for index, left in enumerate(gate_left):
        centre = left + l / 2
        part.rect("poly", left, -0.13, left + l, y)
        part.poly_contact(centre, y)
        part.via(centre, y, "li", "m1")
        pins[f"g{index}"] = (centre, y)
        if index and gates[index] == gates[index - 1]:
            previous = gate_left[index - 1] + l / 2
            part.rect("poly", previous, y - 0.165, centre, y + 0.165)
            part.rect("npc", previous, y - 0.185, centre, y + 0.185)
            part.rect("li", previous, y - 0.085, centre, y + 0.085)
            part.rect("m1", previous, y - 0.145, centre, y + 0.145)

    # implants and well
    n_type = kind.startswith("n")
    part.rect("nsdm" if n_type else "psdm", -0.125, -0.125, length + 0.125, w + 0.125)
    if kind.endswith("lvt"):
        part.rect("lvtn", -0.18, -0.18, length + 0.18, w + 0.18)
    if not n_type:
        part.rect("nwell", -0.18, -0.18, length + 0.18, w + 0.18)
    pins["size"] = (length, w)
    return part, pins


def tap(kind, width, height):
    """Substrate (kind "p") or well (kind "n") tie with li and met1 over it, lower-left at the origin."""
    part = Drawing("tap")
    part.rect("tap", 0, 0, width, height)
    part.rect("psdm" if kind == "p" else "nsdm", -0.125, -0.125, width + 0.125, height + 0.125)
    if kind == "n":
        part.rect("nwell", -0.18, -0.18, width + 0.18, height + 0.18)
    across = max(1, int((width - 0.24 - 0.17) / 0.34) + 1)
    up = max(1, int((height - 0.24 - 0.17) / 0.34) + 1)
    x0 = (width - (across * 0.34 - 0.17)) / 2
    y0 = (height - (up * 0.34 - 0.17)) / 2
    for i in range(across):
        for j in range(up):
            part.rect("licon", x0 + i * 0.34, y0 + j * 0.34, x0 + i * 0.34 + 0.17, y0 + j * 0.34 + 0.17)
    part.rect("li", x0 - 0.08, y0 - 0.08, x0 + across * 0.34 - 0.09, y0 + up * 0.34 - 0.09)
    across = max(1, int((width - 0.17) / 0.36) + 1)
    up = max(1, int((height - 0.17) / 0.36) + 1)
    x0 = (width - (across * 0.36 - 0.19)) / 2
    y0 = (height - (up * 0.36 - 0.19)) / 2
    for i in range(across):
        for j in range(up):
            part.rect("mcon", x0 + i * 0.36, y0 + j * 0.36, x0 + i * 0.36 + 0.17, y0 + j * 0.36 + 0.17)
    part.rect("li", x0, y0, x0 + across * 0.36 - 0.19, y0 + up * 0.36 - 0.19)
    part.rect("m1", x0 - 0.06, y0 - 0.06, x0 + across * 0.36 - 0.13, y0 + up * 0.36 - 0.13)
    return part


def mim(side=MIM_SIDE, offset=0.0):
    """MIM unit with its lower-left capm corner at the origin, top plate on a met4 strap up its middle.

    The strap is kept narrow because Magic counts met4 over the capm as coupling to the bottom plate."""
    part = Drawing("mim")
    part.rect("capm", 0, 0, side, side)
    part.rect("m3", -0.14, -0.14, side + 0.14, side + 0.14)
    count = int((side - 0.68 - 0.2) / 0.6) + 1
    start = (side - (count - 1) * 0.6) / 2
    middle = side / 2 + offset
    for j in range(count):
        part.box("via3", middle, start + j * 0.6, 0.2)
    part.rect("m4", middle - 0.25, start - 0.25, middle + 0.25, start + (count - 1) * 0.6 + 0.25)
    return part


# dac array: two real rows of six units in a ring of dummies
PITCH = 13.0
GAP_OUTER = 4.2
GAP_MIDDLE = 7.98
DAC_ROWS = ["A B C C B A", "C B A A B C"]
TOP_PLATE = {"A": "c1top", "B": "vdac", "C": "cdtop"}
BOTTOM_PLATE = {"A": "c1bottom", "B": "c2bottom", "C": "cdbottom"}
# sharing lanes in the middle gap, from its lower edge: (net or VSS shield, bottom, top)
LANES = [("VSS", 1.34, 1.84), ("C", 2.14, 2.64), ("VSS", 2.94, 3.44), ("B", 3.74, 4.24),
         ("VSS", 4.54, 5.04), ("A", 5.34, 5.84), ("VSS", 6.14, 6.64)]
# bottom-plate lanes in the gap outside each real row, from the row's plates outward
BOTTOM_LANES = {"inner": (0.0, 0.74), "middle": (1.34, 1.84), "outer": (2.14, 2.64)}


def dac_array():
    """C1, C2 and Cd (A, B, C) in common centroid; column -1 and 6 and the outer rows are dummies.

    The top plates leave through met4 stubs into met3 lanes in the middle gap. Every net has
    two short and two long stubs, or four of middle length, so each lane sees the same length
    of stub and the same crossings; VSS shields between the lanes even out their sides."""
    part = Drawing("dac_array")
    unit = mim()
    side = MIM_SIDE
    row_y = {"bottom": 0.0}
    row_y["lower"] = side + GAP_OUTER
    row_y["upper"] = row_y["lower"] + side + GAP_MIDDLE
    row_y["top"] = row_y["upper"] + side + GAP_OUTER
    gap = row_y["lower"] + side
    centre = {c: (c + 1) * PITCH + side / 2 for c in range(-1, 7)}
    pins = {}

    def strap(x, y0, y1):
        part.rect("m4", x - 0.25, y0, x + 0.25, y1)

    # dummies: top plate tied to the bottom plate through a met3 tab, straps to VSS bars
    bar_low, bar_high = -3.0, row_y["top"] + side + 3.0
    for c in range(-1, 7):
        for row in ("bottom", "lower", "upper", "top"):
            if row in ("lower", "upper") and 0 <= c <= 5:
                continue
            part.place(unit, centre[c] - side / 2, row_y[row])
            outward = -1 if row in ("bottom", "lower") else 1
            edge = row_y[row] + (side if outward > 0 else 0)
            part.rect("m3", centre[c] - 0.5, edge, centre[c] + 0.5, edge + outward * 1.0)
            part.via(centre[c], edge + outward * 0.6, "m3", "m4")
    for c in (-1, 6):
        strap(centre[c], bar_low, bar_high)
    for c in range(0, 6):
        strap(centre[c], bar_low, row_y["bottom"] + 1)
        strap(centre[c], row_y["top"] + side - 1, bar_high)
    part.rect("m4", centre[-1] - 1.0, bar_low - 1.0, centre[6] + 1.0, bar_low)
    part.rect("m4", centre[-1] - 1.0, bar_high, centre[6] + 1.0, bar_high + 1.0)
    pins["VSS"] = (centre[-1], bar_low - 0.5)

    # real units, top-plate stubs into the middle gap; the rows' straps are offset so that
    # the stubs of one column pass each other
    lane_y = {name: gap + (low + high) / 2 for name, low, high in LANES if name != "VSS"}
    for row, pattern in zip(("upper", "lower"), DAC_ROWS):
        offset = -0.75 if row == "upper" else 0.75
        for c, name in enumerate(pattern.split()):
            part.place(mim(offset=offset), centre[c] - side / 2, row_y[row])
            end, x = lane_y[name], centre[c] + offset
            if row == "upper":
                strap(x, end - 0.25, row_y[row] + 1)
            else:
                strap(x, row_y[row] + side - 1, end + 0.25)
            part.via(x, end, "m3", "m4")

    # lanes and shields; shields tie to the dummy column straps
    lane_left = centre[-1] - side / 2 - 2.0
    lane_right = centre[6] - 1.0
    for name, low, high in LANES:
        if name == "VSS":
            part.rect("m3", lane_left + 1.0, gap + low, centre[6] + 0.5, gap + high)
            for c in (-1, 6):
                part.via(centre[c], gap + (low + high) / 2, "m3", "m4")
        else:
            part.rect("m3", lane_left, gap + low, lane_right, gap + high)
            pins[TOP_PLATE[name]] = (lane_left, gap + (low + high) / 2)

    # bottom plates: nested lanes outside each real row, joined across the middle gap in met2,
    # each net in its own column gap
    crossing = {"A": (centre[2] + centre[3]) / 2 + 0.6, "B": (centre[1] + centre[2]) / 2,
                "C": (centre[2] + centre[3]) / 2 - 0.6}
    ends = {name: [] for name in "ABC"}
    for row, pattern in zip(("upper", "lower"), DAC_ROWS):
        names = pattern.split()
        outward = 1 if row == "upper" else -1
        edge = row_y[row] + (side if outward > 0 else 0)
        for name in "ABC":
            columns = [c for c, other in enumerate(names) if other == name]
            reach = {2: "inner", 1: "middle", 0: "outer"}[min(columns)]
            low, high = BOTTOM_LANES[reach]
            y0, y1 = edge + outward * low, edge + outward * high
            if reach == "inner":
                part.rect("m3", centre[2] - side / 2 - 0.14, y0, centre[3] + side / 2 + 0.14, y1)
                y = edge + outward * 0.45
            else:
                left = lane_left if reach == "outer" else centre[min(columns)] - 0.5
                part.rect("m3", left, y0, centre[max(columns)] + 0.5, y1)
                for c in columns:
                    part.rect("m3", centre[c] - 0.5, edge, centre[c] + 0.5, y1)
                y = (y0 + y1) / 2
            if reach == "outer":
                pins[BOTTOM_PLATE[name]] = (lane_left, y)
            if name == "B" and row == "lower":
                part.via(centre[1] - 0.2, y, "m2", "m3")
                part.wire("m2", [(centre[1] - 0.2, y), (lane_left, y)], 0.4)
                pins[BOTTOM_PLATE[name]] = (lane_left, y)
            part.via(crossing[name], y, "m2", "m3")
            ends[name].append(y)
    for name, (upper, lower) in ends.items():
        part.wire("m2", [(crossing[name], upper), (crossing[name], lower)], 0.4)
    return part, pins


def row(items, buses):
    """Devices left to right, diffusion from y = 0 up, gate pads below.

    items: (name, kind, w, l, nets) for a transistor, optionally with {strip: y} for strips left in
    li with a single met1 pad, (name, "ptap" or "ntap", width, height, net) for a tie, or
    (None, "space", dx). buses: {net: y}, a met2 bus at height y over the row with a via onto
    every strip and tie of that net. Pins are keyed "name.sd0", "name.g0", ..."""
    part = Drawing("row")
    pins, strips, extents = {}, [], []
    x = 0.0
    for item in items:
        name, kind = item[0], item[1]
        if kind == "space":
            x += item[2]
            continue
        if kind in ("ptap", "ntap"):
            width, height, net = item[2:]
            part.place(tap(kind[0], width, height), x, 0)
            pins[f"{name}.sd0"] = (x + width / 2, height / 2)
            strips.append((net, x + width / 2, 0, height))
            extents.append((kind, x, x + width, height))
            x += width
            continue
        w, l, nets = item[2:5]
        pads = item[5] if len(item) > 5 else {}
        device, local = mos(kind, w, l, nets, pads={index: w - y for index, y in pads.items()})
        part.place(device, x, w, flip=True)
        for key, value in moved(local, x, w, flip=True).items():
            if key != "size":
                pins[f"{name}.{key}"] = value
        for index, net in enumerate(nets[0::2]):
            low, high = (pads[index] - 0.25, pads[index] + 0.25) if index in pads else (0, w)
            strips.append((net, x + local[f"sd{index}"][0], low, high))
        extents.append((kind, x, x + local["size"][0], w))
        x += local["size"][0]

    # implants, lvtn and well bridged between neighbours of one type
    for (kind_a, _, end, high_a), (kind_b, start, _, high_b) in zip(extents, extents[1:]):
        implant_a, well_a, lvt_a = KINDS[kind_a]
        implant_b, well_b, lvt_b = KINDS[kind_b]
        high = min(high_a, high_b)
        if implant_a == implant_b and well_a == well_b:
            part.rect(implant_a, end, -0.125, start, high + 0.125)
        if lvt_a and lvt_b:
            part.rect("lvtn", end, -0.18, start, high + 0.18)
        if well_a and well_b:
            part.rect("nwell", end, -0.18, start, high + 0.18)
    for net, y in buses.items():
        xs = [sx for other, sx, low, high in strips if other == net and low + 0.2 <= y <= high - 0.2]
        for sx in xs:
            part.via(sx, y, "m1", "m2")
        if xs:
            part.wire("m2", [(min(xs), y), (max(xs), y)], 0.32)
            pins[f"bus.{net}"] = (min(xs), y)
            pins[f"bus.{net}.right"] = (max(xs), y)
    pins["width"] = (x, 0)
    return part, pins


def plate_array(columns, rows, top_nets, bus_nets):
    """Units on a shared met3 bottom plate, one met4 strap up each column.

    top_nets[c] names column c's top plate; bus_nets lists the buses below the array from the
    top down, ("m3" or "m4", net). A strap ends on its own bus with a via, or passes the
    met3 ones. Pins: each bus's left end, and "plate" on the bottom sheet's lower-left corner."""
    part = Drawing("plates")
    side = MIM_SIDE
    for c in range(columns):
        for r in range(rows):
            part.place(mim(), c * PITCH, r * PITCH)
    width = (columns - 1) * PITCH + side
    part.rect("m3", -0.14, -0.14, width + 0.14, (rows - 1) * PITCH + side + 0.14)
    pins = {"plate": (-0.14, -0.14)}
    bus_y = {}
    y = -1.34
    for layer, net in bus_nets:
        bus_y[net] = (layer, y - 0.25)
        columns_on = [c for c in range(columns) if top_nets[c] == net]
        left = min(columns_on) * PITCH + side / 2 - 0.5
        right = max(columns_on) * PITCH + side / 2 + 0.5
        part.rect(layer, left, y - 0.5, right, y)
        pins[net] = (left, y - 0.25)
        pins[net + ".right"] = (right, y - 0.25)
        y -= 0.9
    for c in range(columns):
        layer, end = bus_y[top_nets[c]]
        x = c * PITCH + side / 2
        part.rect("m4", x - 0.25, end - 0.25, x + 0.25, (rows - 1) * PITCH + side - 0.4)
        if layer == "m3":
            part.via(x, end, "m3", "m4")
    return part, pins


def units(pattern, unit_nets, close):
    """Strip nets from a sequence of two-finger units: pattern "ABBA", unit_nets {"A": [s, g, d, g]}."""
    nets = []
    for key in pattern:
        nets += unit_nets[key]
    return nets + [close]


def resistor(d, x, y, length, width=0.5, horizontal=False):
    """res_generic_po along y (or x) from (x, y), width centred on the axis; returns both heads (li)."""
    if horizontal:
        d.rect("poly", x - 0.5, y - width / 2, x + length + 0.5, y + width / 2)
        d.rect("polyres", x, y - width / 2, x + length, y + width / 2)
        ends = [(x - 0.3, y), (x + length + 0.3, y)]
    else:
        d.rect("poly", x - width / 2, y - 0.5, x + width / 2, y + length + 0.5)
        d.rect("polyres", x - width / 2, y, x + width / 2, y + length)
        ends = [(x, y - 0.3), (x, y + length + 0.3)]
    for xc, yc in ends:
        d.box("licon", xc, yc, 0.17)
        d.box("li", xc, yc, 0.33, 0.33)
        d.box("npc", xc, yc, 0.57 if horizontal else width + 0.2, 0.57)
    return ends


def ota():
    """Integrator OTA, its Miller capacitor and zero resistor. Pins are in the block's own frame."""
    part = Drawing("ota")

    # pmos row: bias, tail and output mirrors share one strip; the input pair is ABBAABBA
    mirror = units("OOOTTTBTTTOOOO", {"O": ["VDD", "IB", "VINT", "IB"], "T": ["VDD", "IB", "tail", "IB"],
                                      "B": ["VDD", "IB", "IB", "IB"]}, "VDD")
    pair = units("ABBAABBA", {"A": ["tail", "SUM", "diode", "SUM"], "B": ["tail", "VCM", "first", "VCM"]}, "tail")
    upper, p = row([("left", "ntap", 0.5, 2.0, "VDD"), (None, "space", 0.4),
                    ("mirror", "p", 2.0, 1.0, mirror), (None, "space", 1.0),
                    ("pair", "plvt", 5.0, 1.0, pair), (None, "space", 0.4),
                    ("right", "ntap", 0.5, 5.0, "VDD")],
                   {"VDD": 0.3, "IB": 0.76, "tail": 1.22, "VINT": 1.68, "diode": 2.6, "first": 3.8})
    part.place(upper, 0, 0)
    start, end = p["mirror.sd0"][0] - 0.2, p["mirror.sd28"][0] + 0.2
    part.place(tap("n", end - start, 0.42), start, 2.55)
    part.rect("nwell", start - 0.3, 1.0, p["pair.sd0"][0], 3.15)
    part.rect("nsdm", -0.125, 2.0, start + 0.1, 3.095)

    # nmos row, flipped so that its gate pads face the pmos pads, the load under the pair
    load = units("ABBAABBA", {"A": ["VSS", "diode", "diode", "diode"], "B": ["VSS", "diode", "first", "diode"]}, "VSS")
    output = units("O" * 7, {"O": ["VSS", "first", "VINT", "first"]}, "VSS")
    lower_y, depth = -4.0, 6.7

    def lower_row(space):
        return row([("left", "ptap", 0.5, 1.0, "VSS"), (None, "space", 0.4),
                    ("output", "nlvt", 6.7, 1.0, output), (None, "space", 0.4),
                    ("middle", "ptap", 0.5, 1.0, "VSS"), (None, "space", space),
                    ("inner", "ptap", 0.5, 1.0, "VSS"), (None, "space", 0.4),
                    ("load", "nlvt", 5.03, 1.0, load), (None, "space", 0.4),
                    ("right", "ptap", 0.5, 1.0, "VSS")],
                   {"VSS": 0.3, "VINT": 0.76, "first": 0.76})

    space = p["pair.sd0"][0] - lower_row(0.0)[1]["load.sd0"][0]
    lower, n = lower_row(space)
    part.place(lower, 0, lower_y, flip=True)
    n = moved(n, 0, lower_y, flip=True)
    pad = lower_y + 0.365

    # diode-connected strips down to their gate bars
    x = p["mirror.sd13"][0]
    part.rect("m1", x - 0.115, -0.4, x + 0.115, 0.3)
    for key in ("load.sd1", "load.sd7", "load.sd9", "load.sd15"):
        x = n[key][0]
        part.rect("m1", x - 0.115, lower_y - 0.3, x + 0.115, pad + 0.1)

    # input pair gates: sum on met2 below the pads, vcm on met3 along them
    sum_y = -1.1
    for g in (0, 6, 14):
        x, y = p[f"pair.g{g}"]
        part.via(x, y, "m1", "m2")
        part.wire("m2", [(x, y), (x, sum_y)], 0.26)
    part.wire("m2", [(p["pair.g0"][0], sum_y), (p["pair.g14"][0], sum_y)], 0.32)
    for g in (2, 10):
        part.via(*p[f"pair.g{g}"], "m1", "m3")
    part.wire("m3", [p["pair.g2"], p["pair.g10"]], 0.5)

    # diode, first and vint cross the channel on met4
    x_first = n["load.g3"][0]
    x_diode = n["load.g6"][0]
    x_vint = n["output.sd9"][0]
    part.via(x_diode, p["bus.diode"][1], "m2", "m4")
    part.via(x_diode, pad, "m1", "m4")
    part.wire("m4", [(x_diode, p["bus.diode"][1]), (x_diode, pad)], 0.5)
    part.via(x_first, p["bus.first"][1], "m2", "m4")
    part.via(x_first, n["bus.first"][1], "m2", "m4")
    part.via(x_vint, p["bus.VINT"][1], "m2", "m4")
    part.via(x_vint, n["bus.VINT"][1], "m2", "m4")
    part.wire("m4", [(x_vint, p["bus.VINT"][1]), (x_vint, n["bus.VINT"][1] - 3.0)], 0.5)

    # output gates to first along the pad level
    bar_end = n["output.g13"]
    part.via(*bar_end, "m1", "m2")
    part.wire("m2", [bar_end, (x_first, pad)], 0.32)
    part.via(x_first, pad, "m2", "m4")

    # zero resistor, ten segments in series below the nmos row, then cc
    top_y = lower_y - depth - 1.5
    heads = []
    for k in range(10):
        x = 38.0 - k * 1.2
        heads.append(resistor(part, x, top_y - 4.0, 4.0))
    for k in range(9):
        end = 0 if k % 2 == 0 else 1
        part.wire("li", [heads[k][end], heads[k + 1][end]], 0.17)
    first_head = heads[0][1]
    part.via(*first_head, "li", "m4")
    part.wire("m4", [(x_first, p["bus.first"][1]), (x_first, top_y + 0.6), (first_head[0], top_y + 0.6), first_head], 0.5)
    zero_head = heads[9][1]
    part.via(*zero_head, "li", "m4")

    cc_side = 18.0
    cc_x, cc_y = 41.0, top_y - 1.5 - cc_side
    middle = cc_x + cc_side / 2
    part.place(mim(cc_side), cc_x, cc_y)
    part.wire("m4", [zero_head, (zero_head[0], cc_y + cc_side / 2), (middle, cc_y + cc_side / 2)], 0.5)
    part.wire("m4", [(x_vint, n["bus.VINT"][1]), (x_vint, cc_y - 2.0), (middle, cc_y - 2.0)], 0.5)
    part.via(middle, cc_y - 2.0, "m3", "m4")
    part.rect("m3", middle - 0.5, cc_y - 2.25, middle + 0.5, cc_y)

    pins = {"VDD": p["bus.VDD"], "VSS": n["bus.VSS"], "IB": p["mirror.g0"], "VCM": p["pair.g2"],
            "SUM": (p["pair.g0"][0], sum_y), "SUM.right": (p["pair.g14"][0], sum_y), "VINT": (x_vint, cc_y - 2.0)}
    return part, pins


# logic gates as aligned nmos and pmos strips, columns of strips and gates shared by both
def inv(a, y, wn=0.42, wp=0.84, l=0.15):
    """Inverter with its output on the left column, so that a chain of them running leftward can
    be joined by met1 bridges across the supply columns."""
    if max(wn, wp) > 2.0:
        return [dict(n=[y, a, "VSS", a, y], p=[y, a, "VDD", a, y], wn=wn / 2, wp=wp / 2, l=l)]
    return [dict(n=[y, a, "VSS"], p=[y, a, "VDD"], wn=wn, wp=wp, l=l)]


def nand2(a, b, y, wn=0.84, wp=0.84):
    return [dict(n=[y, a, "_", b, "VSS"], p=[y, a, "VDD", b, y], wn=wn, wp=wp, l=0.15)]


def nand3(a, b, c, y, wn=1.26, wp=0.84):
    return [dict(n=[y, a, "_", b, "_", c, "VSS"], p=[y, a, "VDD", b, y, c, "VDD"], wn=wn, wp=wp, l=0.15)]


def nor2(a, b, y, wn=0.42, wp=1.68):
    return [dict(n=[y, b, "VSS", a, y], p=[y, b, "_", a, "VDD"], wn=wn, wp=wp, l=0.15)]


def latch(d, en, enb, q, qb, s):
    gate = dict(wn=0.42, wp=0.42, l=0.15)
    return ([dict(n=[d, en, s], p=[d, enb, s], **gate)] + inv(s, qb) + inv(qb, q)
            + [dict(n=[q, enb, s], p=[q, en, s], **gate)])


def drive(request, on, onb, wn=1.0, wp=2.0):
    return inv(request, on, wn / 2, wp / 2) + inv(on, onb, wn, wp)


def jumper(net):
    """A bare met1 column that joins a net's tracks in both halves of a row."""
    return [dict(jumper=net)]


TRACK0, TRACK_PITCH = 3.71, 0.46


def logic_row(cells, tracks, count, links=()):
    """One row of gates between a VSS rail (y = 0) and a VDD rail, wired on met2 tracks.

    cells: list of stacks from the gate functions. tracks: {net: index or [indices]} for every
    net with a pin in the row, or "bridge" for a net whose neighbouring pins are joined on met1
    across the middle of the row. links: (net, track, x) points where a met3 line lands on a track.
    Pins are met1 columns through the middle of the row; a column whose nmos and pmos nets
    differ is split, its lower half serving tracks below count / 2 and its upper half the rest.
    A pin lands on the first of its net's tracks that it reaches, a jumper on all of them."""
    part = Drawing("logic")
    n_top = 2.9
    last = TRACK0 + (count - 1) * TRACK_PITCH
    p_pad = last + 0.445
    p_bottom = p_pad + 0.365
    vdd_y = p_bottom + 2.66
    middle = TRACK0 + (count / 2 - 0.5) * TRACK_PITCH
    pins = []
    x = 0.6
    for stack in cells:
        if "jumper" in stack:
            column = x + 0.25
            part.rect("m1", column - 0.13, TRACK0 - 0.16, column + 0.13, last + 0.16)
            pins.append((stack["jumper"], column, 0, count - 1, True))
            x += 0.5 + 0.6
            continue
        l = stack["l"]
        gap = max(0.06, 0.4 - 0.085 - l / 2)
        lower, n = mos("n", stack["wn"], l, stack["n"], gap=gap)
        upper, p = mos("p", stack["wp"], l, stack["p"], gap=gap)
        part.place(lower, x, n_top - stack["wn"])
        part.place(upper, x, p_bottom + stack["wp"], flip=True)
        for index, (net_n, net_p) in enumerate(zip(stack["n"], stack["p"])):
            key = f"sd{index // 2}" if index % 2 == 0 else f"g{index // 2}"
            column = x + n[key][0]
            low = n_top - 0.3 if index % 2 == 0 else n_top + 0.365
            high = p_bottom + 0.3 if index % 2 == 0 else p_bottom - 0.365
            if net_n == "VSS":
                part.rect("m1", column - 0.115, 0, column + 0.115, n_top - stack["wn"] + 0.3)
            if net_p == "VDD":
                part.rect("m1", column - 0.115, p_bottom + stack["wp"] - 0.3, column + 0.115, vdd_y)
            signal_n = net_n not in ("VSS", "_")
            signal_p = net_p not in ("VDD", "_")
            if signal_n and net_n == net_p:
                part.rect("m1", column - 0.13, low, column + 0.13, high)
                pins.append((net_n, column, 0, count - 1, False))
                continue
            if signal_n:
                part.rect("m1", column - 0.13, low, column + 0.13, middle - 0.07)
                pins.append((net_n, column, 0, count // 2 - 1, False))
            if signal_p:
                part.rect("m1", column - 0.13, middle + 0.07, column + 0.13, high)
                pins.append((net_p, column, count // 2, count - 1, False))
        x += n["size"][0] + 0.6
    width = x

    # rails with their ties, implants and well
    for y, kind in ((0.0, "p"), (vdd_y, "n")):
        part.place(tap(kind, width - 0.4, 0.42), 0.2, y - 0.21)
        part.rect("m1", 0, y - 0.24, width, y + 0.24)
    part.rect("nsdm", 0.2, 0.6, width - 0.2, n_top + 0.125)
    part.rect("psdm", 0.2, p_bottom - 0.125, width - 0.2, vdd_y - 0.5)
    part.rect("nwell", 0, p_bottom - 0.6, width, vdd_y + 0.5)

    if tracks is None:
        return part, {"width": width, "height": vdd_y, "pins": pins}

    # bridges, then tracks
    for net in [net for net, track in tracks.items() if track == "bridge"]:
        xs = [column for other, column, _, _, _ in pins if other == net]
        between = [other for other, column, _, _, _ in pins if min(xs) < column < max(xs) and other != net]
        if between:
            raise ValueError(f"the bridge of {net} would cross {between}")
        part.wire("m1", [(min(xs), middle), (max(xs), middle)], 0.26)
    pins = [pin for pin in pins if tracks.get(pin[0]) != "bridge"]
    spans = {}
    for net, column, low, high, join in pins:
        if net not in tracks:
            raise ValueError(f"net {net} has no track")
        choices = tracks[net] if isinstance(tracks[net], list) else [tracks[net]]
        reached = [t for t in choices if low <= t <= high]
        if not reached:
            raise ValueError(f"no track of {net} reaches its pin at x = {column:.2f}")
        for track in reached if join else reached[:1]:
            part.via(column, TRACK0 + track * TRACK_PITCH, "m1", "m2")
            spans.setdefault((net, track), []).append(column)
    for net, track, x in links:
        spans.setdefault((net, track), []).append(x)
        part.via(x, TRACK0 + track * TRACK_PITCH, "m2", "m3")
    used = {}
    for (net, track), xs in spans.items():
        y = TRACK0 + track * TRACK_PITCH
        part.wire("m2", [(min(xs), y), (max(xs), y)], 0.32)
        for other, (a, b) in used.get(track, {}).items():
            if min(xs) - 0.6 < b and a < max(xs) + 0.6:
                raise ValueError(f"{net} and {other} overlap on track {track}")
        used.setdefault(track, {})[net] = (min(xs), max(xs))
    return part, {"width": width, "height": vdd_y, "spans": spans}


# dac switch rows; every sharing node carries the same set, absent switches held off; the node's
# own bus runs through the diffusion, the partner's above it
N_Y, X_Y = 1.25, 4.2


def node_row(gates, half_only=False):
    """One sharing node's switches: transfer, ground, reference gate and half of a share switch,
    whose far side "X" is the partner node (or VSS for the off twin). The pfet well is on VREF.

    With `half_only` the row holds just the half switch, for the off twin's second half."""
    n_share = dict(kind="n", w=2.5, l=0.15)
    p_share = dict(kind="plvt", w=3.75, l=0.35)
    p_charge = dict(kind="plvt", w=3.0, l=0.35)

    def device(name, spec, nets, pads=None):
        return (name, spec["kind"], spec["w"], spec["l"], nets) + ((pads,) if pads else ())

    # the share switch's strips stay in li, each node's met1 pad on its own bus, so that c1top and
    # vdac face each other only across the gates; the partner bus runs above the diffusion
    def share_pads(count):
        return {index: N_Y if index % 2 == 0 else X_Y for index in range(count + 1)}

    def fingers(a, gate, b, count):
        return ([a, gate, b, gate] * count)[:2 * count] + [a if count % 2 == 0 else b]

    space = (None, "space", 0.4)
    left = [device("transfer", dict(kind="n", w=3.0, l=0.15), fingers("T", gates.get("transfer"), "N", 1)), space,
            device("ground", dict(kind="n", w=3.0, l=0.15), fingers("VSS", gates.get("ground"), "N", 2)), space,
            device("charge_n", n_share, fingers("V", gates.get("charge_n"), "N", 2)), space]
    if half_only:
        left = [(None, "space", sum(item[2] if item[1] == "space" else mos(*item[1:])[1]["size"][0]
                                    for item in left))]
    items = [("tie", "ptap", 0.5, 2.5, "VSS"), space] + left
    items += [device("share_n", n_share, fingers("N", gates["share_n"], "X", 2), share_pads(2)),
              (None, "space", 1.0), ("well0", "ntap", 0.5, 3.75, "V"), space,
              device("share_p", p_share, fingers("N", gates["share_p"], "X", 4), share_pads(4)), space]
    if not half_only:
        items += [device("charge_p1", p_charge, fingers("V", gates["charge_p"], "N", 4)), space,
                  device("charge_p2", p_charge, fingers("N", gates["charge_p"], "V", 4)), space,
                  ("well", "ntap", 0.5, 3.75, "V")]
    return row(items, {"VSS": 0.45, "V": 0.45, "N": N_Y, "T": 2.05, "X": X_Y})


def channel(top, pins, devices, y0, tracks, risers, ties):
    """Gate pads of each device joined on met1 and dropped onto met2 tracks below the row.

    devices: {device: gate net}; tracks: {net: index}, track k at y0 - 1.0 - 0.46 k;
    risers: {net: x} where a track ends on a met3 riser; ties: (tie pin, net) met1 drops."""
    spans = {}
    for device, net in devices.items():
        pads = sorted(value for key, value in pins.items() if key.startswith(device + ".g"))
        top.wire("m1", [pads[0], pads[-1]], 0.26)
        x, y = pads[len(pads) // 2]
        ty = y0 - 1.0 - 0.46 * tracks[net]
        top.wire("m1", [(x, y), (x, ty)], 0.26)
        top.via(x, ty, "m1", "m2")
        spans.setdefault(net, []).append(x)
    for key, net in ties:
        x, y = pins[key]
        ty = y0 - 1.0 - 0.46 * tracks[net]
        top.wire("m1", [(x, y), (x, ty)], 0.26)
        top.via(x, ty, "m1", "m2")
        spans.setdefault(net, []).append(x)
    for net, xs in spans.items():
        ty = y0 - 1.0 - 0.46 * tracks[net]
        if net in risers:
            xs.append(risers[net])
            top.via(risers[net], ty, "m2", "m3")
        top.wire("m2", [(min(xs), ty), (max(xs), ty)], 0.32)
    return {net: y0 - 1.0 - 0.46 * index for net, index in tracks.items()}


NODE_GATES = {
    "A": dict(transfer="VSS", ground="c1_ground", charge_n="c1_charge", charge_p="c1_charge_b",
              share_n="share_on", share_p="share_on_b"),
    "B": dict(transfer="TRANSFER", ground="RESET", charge_n="VSS", charge_p="VDD",
              share_n="share_on", share_p="share_on_b"),
    "C": dict(transfer="VSS", ground="cd_ground", charge_n="cd_charge", charge_p="cd_charge_b",
              share_n="VSS", share_p="VDD"),
    "D": dict(share_n="VSS", share_p="VDD"),
}
NODE_TRACKS = {
    "A": {"VSS": 0, "VDD": 1, "c1_ground": 2, "c1_charge": 3, "c1_charge_b": 4, "share_on": 5, "share_on_b": 6},
    "B": {"VSS": 0, "VDD": 1, "TRANSFER": 2, "RESET": 3, "share_on": 4, "share_on_b": 5},
    "C": {"VSS": 0, "VDD": 1, "cd_ground": 2, "cd_charge": 3, "cd_charge_b": 4},
    "D": {"VSS": 0, "VDD": 1},
    "top": {"VSS": 0, "VDD": 1},
    "bottom": {"VSS": 0, "VDD": 1, "c2_bottom_ground": 2, "TRANSFER": 3},
}
SWITCH_X = 107.0
ROW_Y = {"top": 44.5, "A": 38.0, "B": 29.0, "C": 20.0, "D": 11.0, "bottom": 5.5}


def dac_switches(top, lanes, bottoms, riser_x, riser_ends, vref_bottom):
    """Switch rows of the three sharing nodes, the share switch and the bottom-plate switches.

    lanes: {node: (x, y)} where each sharing lane leaves the array; bottoms likewise for the
    bottom plates. Returns the pins that the rest of the core connects to."""
    pins = {}
    for node in "ABCD":
        gates = NODE_GATES[node]
        part, local = node_row(gates, half_only=node == "D")
        y0 = ROW_Y[node]
        top.place(part, SWITCH_X, y0)
        p = moved(local, SWITCH_X, y0)
        pins[node] = p
        devices = {name: gates[name.rstrip("12")] for name in
                   ("transfer", "ground", "charge_n", "charge_p1", "charge_p2", "share_n", "share_p")
                   if f"{name}.g0" in p}
        ties = [("tie.sd0", "VSS")]
        channel(top, p, devices, y0, NODE_TRACKS[node], riser_x, ties)

    # each node reaches the far half of its share switch through one jumper
    def jumper(x, upper, lower):
        top.via(x, upper, "m2", "m3")
        top.via(x, lower, "m2", "m3")
        top.wire("m3", [(x, upper), (x, lower)], 0.3)

    jumper(pins["A"]["share_n.sd1"][0], pins["A"]["bus.X"][1], pins["B"]["bus.N"][1])
    jumper(pins["A"]["share_p.sd1"][0], pins["A"]["bus.N"][1], pins["B"]["bus.X"][1])
    jumper(pins["C"]["share_p.sd1"][0], pins["C"]["bus.N"][1], pins["D"]["bus.X"][1])
    for node, far in (("C", "bus.X"), ("D", "bus.N")):
        x, y = pins[node][far]
        top.wire("m1", [pins[node]["tie.sd0"], (pins[node]["tie.sd0"][0], y)], 0.26)
        top.wire("m2", [(pins[node]["tie.sd0"][0], y), (x, y)], 0.32)
        top.via(pins[node]["tie.sd0"][0], y, "m1", "m2")
    for node in "AC":
        x, y = pins[node]["bus.T"]
        top.wire("m2", [(pins[node]["tie.sd0"][0], y), (x, y)], 0.32)
        top.via(pins[node]["tie.sd0"][0], y, "m1", "m2")

    # reference and the pfet wells on one riser through the rows
    vref_x = (pins["A"]["charge_p1.sd4"][0] + pins["A"]["charge_p2.sd0"][0]) / 2
    for node in "ABC":
        top.via(vref_x, pins[node]["bus.V"][1], "m2", "m3")
    top.wire("m3", [(vref_x, pins["A"]["bus.V"][1]), (vref_x, vref_bottom)], 0.3)
    x, y = pins["D"]["bus.V"]
    top.wire("m2", [(x, y), (vref_x, y)], 0.32)
    top.via(vref_x, y, "m2", "m3")
    pins["VREF"] = (vref_x, vref_bottom)

    # sharing lanes into the rows, and the tuning stubs that even out their lengths
    for node, jog in zip("ABC", (106.5, None, 106.5)):
        x, y = lanes[node]
        bus_x, bus_y = pins[node]["bus.N"]
        path = [(x, y), (jog, y), (jog, bus_y), (bus_x, bus_y)] if jog else [(x, y), (bus_x, bus_y)]
        top.wire("m3", path, 0.5)
        top.via(bus_x, bus_y, "m2", "m3")
    x, y = lanes["B"]
    top.wire("m3", [(STUB_X, y - TRIM["B"]), (STUB_X, y + TRIM["B"])], 0.5)
    for node, side in (("A", 1), ("C", -1)):
        y = pins[node]["bus.N"][1]
        top.wire("m3", [(106.5, y), (106.5, y + side * TRIM[node])], 0.5)

    # the share switch's source-drain coupling acts as if moved from C2 to C1, so vdac carries
    # twice that coupling more to ground, on a met3 plate over a VSS met2 plate above the rows
    x, y = pins["A"]["bus.X.right"]
    top.via(x, y, "m2", "m3")
    top.wire("m3", [(x, y), (x, BALANCE_Y + 0.5)], 0.5)
    top.rect("m3", x - 0.25, BALANCE_Y, x + BALANCE_LENGTH, BALANCE_Y + BALANCE_HEIGHT)
    top.rect("m2", x - 0.75, BALANCE_Y - 0.5, riser_x["VSS"] + 0.25, BALANCE_Y + BALANCE_HEIGHT + 0.5)
    top.via(riser_x["VSS"], BALANCE_Y, "m2", "m3")

    # bottom-plate switches
    bottom_rows = {
        "top": [("tie", "ptap", 0.5, 2.0, "VSS"), (None, "space", 0.4),
                ("c1_on", "n", 2.0, 0.15, ["VSS", "VDD", "c1b", "VDD", "VSS", "VDD", "c1b", "VDD", "VSS"]),
                (None, "space", 0.4), ("c1_off", "nlvt", 2.0, 0.15, ["c1b", "VSS", "VSS", "VSS", "c1b"])],
        "bottom": [("tie", "ptap", 0.5, 2.0, "VSS"), (None, "space", 0.4),
                   ("cd_on", "n", 2.0, 0.15, ["VSS", "VDD", "cdb", "VDD", "VSS", "VDD", "cdb", "VDD", "VSS"]),
                   (None, "space", 0.4), ("cd_off", "nlvt", 2.0, 0.15, ["cdb", "VSS", "VSS", "VSS", "cdb"]),
                   (None, "space", 0.4),
                   ("c2_on", "n", 2.0, 0.15, ["VSS", "g", "c2b", "g", "VSS", "g", "c2b", "g", "VSS"]),
                   (None, "space", 0.4), ("c2_sum", "nlvt", 2.0, 0.15, ["c2b", "t", "SUM", "t", "c2b"])],
    }
    gate_of = {"c1_on": "VDD", "c1_off": "VSS", "cd_on": "VDD", "cd_off": "VSS", "c2_on": "c2_bottom_ground",
               "c2_sum": "TRANSFER"}
    for name, items in bottom_rows.items():
        part, local = row(items, {"VSS": 0.35, "c1b": 1.0, "cdb": 1.0, "SUM": 1.0, "c2b": 1.65})
        y0 = ROW_Y[name]
        top.place(part, SWITCH_X, y0)
        p = moved(local, SWITCH_X, y0)
        pins[name] = p
        devices = {item[0]: gate_of[item[0]] for item in items if item[0] in gate_of}
        channel(top, p, devices, y0, NODE_TRACKS[name], riser_x, [("tie.sd0", "VSS")])

    x, y = bottoms["A"]
    bus_x, bus_y = pins["top"]["bus.c1b"]
    top.wire("m3", [(x, y), (bus_x, y), (bus_x, bus_y)], 0.5)
    top.via(bus_x, bus_y, "m2", "m3")
    x, y = bottoms["C"]
    bus_x, bus_y = pins["bottom"]["bus.cdb"]
    top.wire("m3", [(x, y), (bus_x, y), (bus_x, bus_y)], 0.5)
    top.via(bus_x, bus_y, "m2", "m3")
    x, y = bottoms["B"]
    bus_x, bus_y = pins["bottom"]["bus.c2b"]
    top.wire("m2", [(x, y), (106.5, y), (106.5, bus_y), (bus_x, bus_y)], 0.32)

    # risers through the channel tracks of their net and on to the caller's ends
    ends = {net: list(extra) for net, extra in riser_ends.items()}
    ends["VSS"].append(BALANCE_Y)
    for name in ("A", "B", "C", "D", "top", "bottom"):
        for net, index in NODE_TRACKS[name].items():
            ends[net].append(ROW_Y[name] - 1.0 - 0.46 * index)
    for net, x in riser_x.items():
        top.wire("m3", [(x, min(ends[net])), (x, max(ends[net]))], 0.3)
    return pins


# balance plate on vdac, sized from the extracted coupling
BALANCE_Y, BALANCE_LENGTH, BALANCE_HEIGHT = 53.0, 11.5, 3.0

# lane trims in um, set from the extracted capacitances: the vdac lane has no jog, so a stub up and
# down from it makes up the length; the c1top and cdtop jogs run on past their rows
STUB_X = 107.4
TRIM = {"A": 1.5, "B": 2.3, "C": 4.6}


# phase logic of cells/dac.spice and the hold's track logic, one list per row: phases, delay chains
# and the c1 and cd gates; latches; share, transfer, reset and c2 bottom gates
LOGIC_ROWS = [
    # c1 and cd drivers first, next to the switch rows
    drive("c1_charge_n", "c1_charge", "c1_charge_b", 2.0, 4.0)
    + drive("cd_charge_n", "cd_charge", "cd_charge_b", 2.0, 4.0)
    + inv("c1_ground_n", "c1_ground", 1.0, 2.0) + inv("cd_ground_n", "cd_ground", 1.0, 2.0)
    + nand2("phi1", "c1_release", "c1_ground_n") + nand2("phi1", "cd_release", "cd_ground_n")
    + nand3("phi1", "bit_q", "charge", "c1_charge_n") + nand3("phi1", "bit_qb", "charge", "cd_charge_n")
    + nand2("bit_q", "discharged", "c1_release") + nand2("bit_qb", "discharged", "cd_release")
    # charge and discharge chains running leftward, stages bridged
    + inv("charge1", "charge") + inv("discharged", "charge1", 0.42, 0.42, 0.5)
    + inv("discharge3", "discharged") + inv("discharge2", "discharge3", 0.42, 0.42, 1.0)
    + inv("discharge1", "discharge2", 0.42, 0.42, 0.85) + inv("phi1", "discharge1", 0.42, 0.42, 1.0)
    # the ring of the non-overlap generator, in zigzag so that no link spans more than one gate
    + nor2("clock", "phi1late", "phi2raw") + inv("gap1", "phi1late", 0.42, 0.42, 0.4)
    + inv("phi2raw", "phi2b", 0.84, 1.68) + inv("phi1", "gap1", 0.42, 0.42, 0.4)
    + inv("phi2b", "phi2", 1.68, 3.36) + inv("phi1b", "phi1", 1.68, 3.36)
    + inv("phi2", "gap2", 0.42, 0.42, 0.4) + inv("phi1raw", "phi1b", 0.84, 1.68)
    + inv("gap2", "phi2late", 0.42, 0.42, 0.4) + nor2("clock_b", "phi2late", "phi1raw")
    + inv("clock_b", "clock") + inv("CLK", "clock_b"),
    latch("BIT", "phi2", "phi2b", "bit_q", "bit_qb", "bit_s") + jumper("phi2") + jumper("phi2b")
    + latch("share_q", "phi2", "phi2b", "share_late", "share_late_b", "late_s")
    + nand2("share_q", "share_late", "track_n") + drive("track_n", "TRACK", "TRACKB", 1.0, 2.0)
    + latch("SHARE", "phi1", "phi1b", "share_q", "share_qb", "share_s") + jumper("phi1") + jumper("phi1b")
    + latch("XFER", "phi1", "phi1b", "xfer_q", "xfer_qb", "xfer_s")
    + latch("RST", "phi1", "phi1b", "rst_q", "rst_qb", "rst_s"),
    nand2("phi2", "share_q", "share_n") + drive("share_n", "share_on", "share_on_b", 2.0, 4.0)
    + nand2("phi2", "xfer_q", "transfer_n") + inv("transfer_n", "TRANSFER", 1.0, 2.0)
    + nand2("phi2", "rst_q", "reset_n") + inv("reset_n", "RESET", 1.0, 2.0)
    + nand2("phi1b", "xfer_q", "c2_bottom_ground", 1.68, 1.68),
]
BRIDGED = ["discharge1", "discharge2", "discharge3", "charge1"]


# the logic sits right of the switch rows; each row's tracks lie between the switch channels that
# run into the block, so the channels reach their drivers over the rows' devices
LOGIC_X, LOGIC_Y, LOGIC_COUNT = 146.0, [23.99, 37.89, 6.91], [11, 10, 6]
LOGIC_TRACKS = [
    {"CLK": 0, "clock_b": 1, "clock": 5, "phi1raw": 0, "phi2raw": 0, "phi1b": 6, "phi1": 2, "phi2b": 1,
     "phi2": 3, "gap1": 7, "phi1late": 4, "gap2": 1, "phi2late": 2, "discharged": 0, "charge": 4,
     "bit_q": 0, "bit_qb": 5, "c1_release": 9, "cd_release": 7, "c1_charge_n": 5, "cd_charge_n": 6,
     "c1_ground_n": 7, "cd_ground_n": 8, "c1_ground": 2, "cd_ground": 2, "c1_charge": 0, "c1_charge_b": 1,
     "cd_charge": 0, "cd_charge_b": 1, **{net: "bridge" for net in BRIDGED}},
    {"phi2": [0, 5], "phi2b": [1, 6], "phi1": [0, 5], "phi1b": [1, 6], "BIT": 1, "bit_s": 2, "bit_q": 7,
     "bit_qb": 4, "share_q": 3, "late_s": 2, "share_late": 8, "share_late_b": 6, "track_n": 5, "TRACK": 2,
     "TRACKB": 8, "SHARE": 1, "share_s": 7, "share_qb": 5, "XFER": 2, "xfer_s": 2, "xfer_q": 4,
     "xfer_qb": 3, "RST": 2, "rst_s": 2, "rst_q": 9, "rst_qb": 0},
    {"phi2": 0, "share_q": 1, "share_on": 1, "xfer_q": 1, "share_on_b": 2, "TRANSFER": 2, "rst_q": 2,
     "share_n": 3, "transfer_n": 3, "reset_n": 3, "c2_bottom_ground": 3, "RESET": 4, "phi1b": 4},
]
# met3 lines between the rows, and the risers from the switch channels at the drivers, each at its own x
LOGIC_LINKS = {"share_q": 147.945, "phi2b": 163.875, "phi2": 165.195, "bit_qb": 166.275, "bit_q": 167.565,
               "xfer_q": 168.825, "rst_q": 170.045, "phi1": 170.985, "phi1b": 172.335}
RISER_X = {"c1_charge": 149.635, "c1_charge_b": 150.935, "share_on": 152.125, "share_on_b": 153.425,
           "c1_ground": 155.105, "TRANSFER": 156.355, "cd_ground": 157.695, "cd_charge": 158.765,
           "RESET": 160.085, "cd_charge_b": 161.415, "c2_bottom_ground": 162.675, "VSS": 133.5, "VDD": 134.3}
TRACK_EXITS = {"TRACK": 173.495, "TRACKB": 174.445}

# long lines below the arrays
VSS_TRUNK, VDD_TRUNK = (-6.5, -5.5), (-8.5, -7.5)
LONG = {"TRANSFER": -10.5, "RESET": -11.3, "TRACK": -12.1, "TRACKB": -12.9}
DAC_X, PLATES_X, HOLD_X, ARRAY_Y = 104.0, 220.0, 345.0, 4.0
OTA_X, OTA_Y = 225.0, -20.0


def track_y(row, net, index=0):
    tracks = LOGIC_TRACKS[row][net]
    track = tracks[index] if isinstance(tracks, list) else tracks
    return LOGIC_Y[row] + TRACK0 + track * TRACK_PITCH, track


def build():
    top = Drawing("core")

    # capacitor arrays
    part, local = dac_array()
    top.place(part, DAC_X, 0, mirror=True)
    dac = moved(local, DAC_X, 0, mirror=True)
    cl = "cltop"
    part, local = plate_array(9, 4, [cl, cl, "SUM", cl, cl, cl, "SUM", cl, cl], [("m3", "SUM"), ("m4", cl)])
    top.place(part, PLATES_X, ARRAY_Y)
    plates = moved(local, PLATES_X, ARRAY_Y)
    part, local = plate_array(4, 4, ["VOUT"] * 4, [("m4", "VOUT")])
    top.place(part, HOLD_X, ARRAY_Y)
    hold = moved(local, HOLD_X, ARRAY_Y)

    # switch rows; their risers run through the channels to the drivers, the trunks or the long lines
    ends = {net: [track_y(row, net)[0]] for row in (0, 2) for net in RISER_X if net in LOGIC_TRACKS[row]
            and LOGIC_TRACKS[row][net] != "bridge"}
    ends.update(VSS=[sum(VSS_TRUNK) / 2], VDD=[sum(VDD_TRUNK) / 2])
    for net in ("TRANSFER", "RESET"):
        ends[net].append(LONG[net])
    lanes = {n: dac[t] for n, t in zip("ABC", ("c1top", "vdac", "cdtop"))}
    bottoms = {n: dac[t] for n, t in zip("ABC", ("c1bottom", "c2bottom", "cdbottom"))}
    switches = dac_switches(top, lanes, bottoms, RISER_X, ends, VDD_TRUNK[0] - 1.5)

    # phase logic rows, the met3 lines between them, supply straps at their right ends
    inputs, rails = {}, []
    strap_x = {"VSS": LOGIC_X + 68.0, "VDD": LOGIC_X + 69.0}
    for index, cells in enumerate(LOGIC_ROWS):
        links = [(net, track_y(index, net)[1], x) for net, x in LOGIC_LINKS.items() if net in LOGIC_TRACKS[index]]
        if index != 1:
            links += [(net, track_y(index, net)[1], x) for net, x in RISER_X.items() if net in LOGIC_TRACKS[index]]
        if index == 1:
            links += [(net, track_y(1, net)[1], x) for net, x in TRACK_EXITS.items()]
        links = [(net, track, x - LOGIC_X) for net, track, x in links]
        part, info = logic_row(cells, LOGIC_TRACKS[index], LOGIC_COUNT[index], links)
        top.place(part, LOGIC_X, LOGIC_Y[index])
        for (net, track), xs in info["spans"].items():
            if net in ("CLK", "BIT", "SHARE", "XFER", "RST"):
                inputs[net] = (LOGIC_X + min(xs), LOGIC_Y[index] + TRACK0 + track * TRACK_PITCH)
        right = LOGIC_X + info["width"]
        for y, net in ((LOGIC_Y[index], "VSS"), (LOGIC_Y[index] + info["height"], "VDD")):
            top.rect("m1", right, y - 0.24, strap_x[net] + 0.3, y + 0.24)
            top.via(strap_x[net], y, "m1", "m3")
            rails.append(y)
    for net, x in LOGIC_LINKS.items():
        ys = [track_y(index, net)[0] for index in range(3) if net in LOGIC_TRACKS[index]]
        top.wire("m3", [(x, min(ys)), (x, max(ys))], 0.3)
    for net, trunk in (("VSS", VSS_TRUNK), ("VDD", VDD_TRUNK)):
        top.wire("m3", [(strap_x[net], max(rails)), (strap_x[net], sum(trunk) / 2)], 0.3)
        top.via(strap_x[net], sum(trunk) / 2, "m3", "m4")

    # supply trunks under the arrays
    left, right = 0.0, HOLD_X + 52.0
    top.rect("m4", left, VSS_TRUNK[0], right, VSS_TRUNK[1])
    top.rect("m4", left, VDD_TRUNK[0], right, VDD_TRUNK[1])
    for x in (10.0, 50.0, 90.0):
        top.rect("m4", x, VSS_TRUNK[1], x + 1.0, -3.0)
    for net, trunk in (("VSS", VSS_TRUNK), ("VDD", VDD_TRUNK)):
        top.via(RISER_X[net], sum(trunk) / 2, "m3", "m4")

    # long lines: transfer and reset to the integrator switches, track and its complement to the hold
    switch_x = PLATES_X + 88.0
    for net in ("TRANSFER", "RESET"):
        top.via(RISER_X[net], LONG[net], "m3", "m4")
        top.wire("m4", [(RISER_X[net], LONG[net]), (switch_x + 8.0, LONG[net])], 0.5)
    for net, x in TRACK_EXITS.items():
        y = track_y(1, net)[0]
        top.wire("m3", [(x, y), (x, LONG[net])], 0.3)
        top.via(x, LONG[net], "m3", "m4")
        top.wire("m4", [(x, LONG[net]), (HOLD_X + 16.0, LONG[net])], 0.5)

    # integrator OTA
    part, local = ota()
    top.place(part, OTA_X, OTA_Y)
    amp = moved(local, OTA_X, OTA_Y)
    x, y = amp["VDD"]
    top.via(x, y, "m2", "m3")
    top.wire("m3", [(x, y), (x, sum(VDD_TRUNK) / 2)], 0.3)
    top.via(x, sum(VDD_TRUNK) / 2, "m3", "m4")
    x, y = amp["VSS"]
    x += 1.3
    top.via(x, y, "m2", "m3")
    top.wire("m3", [(x, y), (x, sum(VSS_TRUNK) / 2)], 0.3)
    top.via(x, sum(VSS_TRUNK) / 2, "m3", "m4")

    # summing node: c2 bottom switch, cf top plates, cl switch and the ota input
    sum_bus = plates["SUM"]
    x, y = switches["bottom"]["bus.SUM"]
    top.via(x, y, "m2", "m4")
    top.wire("m4", [(x, y), (x, -1.5), (PLATES_X - 2.0, -1.5), (PLATES_X - 2.0, sum_bus[1])], 0.5)
    top.via(PLATES_X - 2.0, sum_bus[1], "m3", "m4")
    x = amp["SUM.right"][0]
    top.wire("m3", [(x, sum_bus[1]), (x, amp["SUM"][1])], 0.3)
    top.via(x, amp["SUM"][1], "m2", "m3")

    # cl switches
    y0 = -3.4
    part, local = row([("tie", "ptap", 0.5, 2.0, "VSS"), (None, "space", 0.4),
                       ("sum", "nlvt", 2.0, 0.15, ["cltop", "TRANSFER", "SUM", "TRANSFER"] * 4 + ["cltop"]),
                       (None, "space", 0.4),
                       ("short", "nlvt", 2.0, 0.15, ["cltop", "RESET", "VINTFB", "RESET"] * 4 + ["cltop"])],
                      {"VSS": 0.35, "SUM": 1.0, "VINTFB": 1.0, "cltop": 1.65})
    top.place(part, switch_x, y0)
    sw = moved(local, switch_x, y0)
    x, y = sw["bus.SUM"]
    top.wire("m3", [(PLATES_X - 2.0, sum_bus[1]), (x, sum_bus[1])], 0.5)
    top.via(x, y, "m2", "m3")
    top.wire("m3", [(x, y), (x, sum_bus[1])], 0.3)
    x, y = sw["bus.VINTFB"]
    top.wire("m2", [(x, y), (x + 1.5, y)], 0.32)
    x += 1.5
    top.via(x, y, "m2", "m3")
    top.wire("m3", [(x, y), (x, ARRAY_Y)], 0.3)
    x, y = sw["bus.cltop.right"]
    top.via(x, y, "m2", "m4")
    top.wire("m4", [(x, y), (x, plates[cl][1])], 0.5)
    x, y = sw["tie.sd0"]
    top.via(x, y, "m1", "m3")
    top.wire("m3", [(x, y), (x, sum(VSS_TRUNK) / 2)], 0.3)
    top.via(x, sum(VSS_TRUNK) / 2, "m3", "m4")
    for device, net in (("sum", "TRANSFER"), ("short", "RESET")):
        pads = [sw[f"{device}.g0"], sw[f"{device}.g1"]]
        top.wire("m1", pads, 0.26)
        x, y = pads[0]
        top.via(x, y, "m1", "m3")
        top.wire("m3", [(x, y), (x, LONG[net])], 0.3)
        top.via(x, LONG[net], "m3", "m4")

    # sum dummy with its own inverter, left of the cl switches; its strips rise to the sum line in met3
    dx, dy = switch_x - 9.0, y0
    part, local = row([("well", "ntap", 0.5, 2.0, "VDD"), (None, "space", 0.4),
                       ("invp", "p", 2.0, 0.15, ["VDD", "TRANSFER", "TRANSFERB"]), (None, "space", 1.0),
                       ("invn", "n", 1.0, 0.15, ["TRANSFERB", "TRANSFER", "VSS"]), (None, "space", 0.4),
                       ("tie", "ptap", 0.5, 2.0, "VSS"), (None, "space", 0.4),
                       ("dummy", "nlvt", 3.5, 0.15, ["SUM", "TRANSFERB", "SUM", "TRANSFERB", "SUM"])],
                      {"VDD": 0.3, "VSS": 0.3, "TRANSFERB": 0.8, "SUM": 1.0})
    top.place(part, dx, dy)
    dm = moved(local, dx, dy)
    x, y = dm["bus.SUM.right"]
    top.via(x, y, "m2", "m3")
    top.wire("m3", [(x, y), (x, sum_bus[1])], 0.3)
    for key, trunk in (("bus.VDD", VDD_TRUNK), ("bus.VSS.right", VSS_TRUNK)):
        x, y = dm[key]
        top.via(x, y, "m2", "m3")
        top.wire("m3", [(x, y), (x, sum(trunk) / 2)], 0.3)
        top.via(x, sum(trunk) / 2, "m3", "m4")
    for device in ("invp", "invn"):
        x, y = dm[f"{device}.g0"]
        top.via(x, y, "m1", "m3")
        top.wire("m3", [(x, y), (x, LONG["TRANSFER"])], 0.3)
        top.via(x, LONG["TRANSFER"], "m3", "m4")
    pads = [dm["dummy.g0"], dm["dummy.g1"]]
    top.wire("m1", pads, 0.26)
    x, y = pads[0]
    top.via(x, y, "m1", "m4")
    bx, by = dm["bus.TRANSFERB.right"]
    top.via(bx, by, "m2", "m4")
    top.wire("m4", [(x, y), (x, y - 0.9), (bx, y - 0.9), (bx, by)], 0.3)

    # feedback plates to the transfer switch of the vdac node
    x, y = switches["B"]["bus.T.right"]
    top.wire("m2", [(x, y), (switches["B"]["ground.sd1"][0], y)], 0.32)
    x = switches["B"]["ground.sd1"][0]
    top.via(x, y, "m2", "m4")
    top.wire("m4", [(x, y), (x, 51.0), (PLATES_X - 1.5, 51.0)], 0.5)
    top.via(PLATES_X - 1.5, 51.0, "m3", "m4")
    top.wire("m3", [(PLATES_X - 1.5, 51.0), (PLATES_X, 51.0)], 0.5)

    # output hold: series resistor, switch and dummies, hold capacitor
    amp_vint = amp["VINT"]
    res_x, res_y = OTA_X + 66.0, -16.0
    heads = resistor(top, res_x, res_y, 52.0, horizontal=True)
    for head in heads:
        top.via(*head, "li", "m1")
    top.via(*heads[0], "m1", "m4")
    top.wire("m4", [amp_vint, (res_x - 1.5, amp_vint[1]), (res_x - 1.5, res_y), heads[0]], 0.5)
    hy = -24.0
    part, local = row([("tie", "ptap", 0.5, 2.0, "VSS"), (None, "space", 0.4),
                       ("holdn", "nlvt", 2.0, 0.15, ["held", "TRACK", "VOUT"]), (None, "space", 0.4),
                       ("dummyn", "nlvt", 1.0, 0.15, ["VOUT", "TRACKB", "VOUT"]), (None, "space", 1.0),
                       ("well", "ntap", 0.5, 2.0, "VDD"), (None, "space", 0.4),
                       ("dummyp", "plvt", 1.0, 0.35, ["VOUT", "TRACK", "VOUT"]), (None, "space", 0.4),
                       ("holdp", "plvt", 2.0, 0.35, ["held", "TRACKB", "VOUT"])],
                      {"VSS": 0.3, "VDD": 0.3, "VOUT": 0.76, "held": 1.65})
    hx = HOLD_X + 2.0
    top.place(part, hx, hy)
    hs = moved(local, hx, hy)
    x, y = heads[1]
    top.wire("m1", [(x, y), (x + 1.0, y), (x + 1.0, hs["bus.held"][1])], 0.26)
    top.via(x + 1.0, hs["bus.held"][1], "m1", "m2")
    top.wire("m2", [(x + 1.0, hs["bus.held"][1]), hs["bus.held"]], 0.32)
    x, y = hs["bus.VOUT.right"]
    top.wire("m2", [(x, y), (x + 1.5, y)], 0.32)
    x += 1.5
    top.via(x, y, "m2", "m3")
    top.wire("m3", [(x, y), (x, hold["VOUT"][1])], 0.3)
    top.via(x, hold["VOUT"][1], "m3", "m4")
    for key, trunk in (("bus.VSS", VSS_TRUNK), ("bus.VDD", VDD_TRUNK)):
        x, y = hs[key]
        top.via(x, y, "m2", "m3")
        top.wire("m3", [(x, y), (x, sum(trunk) / 2)], 0.3)
        top.via(x, sum(trunk) / 2, "m3", "m4")
    for devices, net in ((("holdn", "dummyp"), "TRACK"), (("dummyn", "holdp"), "TRACKB")):
        for device in devices:
            x, y = hs[f"{device}.g0"]
            top.via(x, y, "m1", "m3")
            top.wire("m3", [(x, y), (x, LONG[net])], 0.3)
            top.via(x, LONG[net], "m3", "m4")
    x, y = hold["plate"]
    top.rect("m3", x + 0.2, sum(VSS_TRUNK) / 2 - 0.25, x + 1.2, y + 0.2)
    top.via(x + 0.7, sum(VSS_TRUNK) / 2, "m3", "m4")

    # ports and probe labels
    ports = {
        "VDD": ("m4", (right - 1.0, sum(VDD_TRUNK) / 2)), "VSS": ("m4", (right - 1.0, sum(VSS_TRUNK) / 2)),
        "VREF": ("m3", switches["VREF"]), "VCM": ("m3", amp["VCM"]), "IB": ("m1", amp["IB"]),
        "SUM": ("m3", (PLATES_X - 1.0, sum_bus[1])), "VINT": ("m4", amp_vint),
        "VINTFB": ("m3", (PLATES_X - 0.5, 51.0)), "VOUT": ("m4", hold["VOUT"]),
        "vdac": ("m3", lanes["B"]), "c1top": ("m3", lanes["A"]), "cdtop": ("m3", lanes["C"]),
    }
    for net, point in inputs.items():
        ports[net] = ("m2", point)
    for name, (layer, (x, y)) in ports.items():
        top.label(layer, x, y, name)
    return top


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
    library = gdstk.Library()
    library.add(build().cell)
    library.write_gds(path)


if __name__ == "__main__":
    main()
