# ============================================================================
# core_layout.py
# Layout of the core, master beside the L2 section
# ============================================================================
import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python/pycell4klayout-api/source/python"))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
PICTURE = sys.argv[2] if len(sys.argv) > 2 else None

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal3.pin": (30, 2), "metal3.text": (30, 25),
}

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


# ---------------------------------------------------------------- drawing helpers
def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, name, x, y):
    rect(cell, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def vertical(cell, metal, x, y1, y2):
    rect(cell, metal, x - 0.1, min(y1, y2) - 0.145, x + 0.1, max(y1, y2) + 0.145)


def place(parent, child, x, y):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return pcells[key]


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


# ---------------------------------------------------------------- devices
# Each device returns its footprint width and its pins as (x, y, net).
# MOS pins are taken at every diffusion stripe, sources and drains
# alternating, and at a poly bar joining the fingers beyond the right edge.
class Mos:
    def __init__(self, kind, w, l, ng, d, g, s):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.nets = (d, g, s)

    def draw(self, cell, x0):
        d, g, s = self.nets
        finger = round(self.w / self.ng, 3)
        pitch = self.l + 0.38
        active = self.ng * pitch + 0.3
        device = pcell(self.kind, w=um(finger * self.ng), l=um(self.l), ng=self.ng)
        place(cell, device, x0, 0)
        pins = []
        for stripe in range(self.ng + 1):
            x = x0 + 0.15 + stripe * pitch
            rect(cell, "metal1", x - 0.13, finger - 0.1, x + 0.13, finger + 0.25)
            via(cell, "via1", x, finger + 0.1)
            pins.append((x, finger + 0.1, s if stripe % 2 == 0 else d))
        bar = finger + 0.18
        rect(cell, "gatpoly", x0 + 0.34, bar, x0 + active + 0.55, bar + 0.34)
        xg = x0 + active + 0.35
        rect(cell, "cont", xg - 0.08, bar + 0.09, xg + 0.08, bar + 0.25)
        rect(cell, "metal1", xg - 0.13, bar, xg + 0.13, bar + 0.36)
        via(cell, "via1", xg, bar + 0.17)
        pins.append((xg, bar + 0.17, g))
        return active + 0.55, bar + 0.34, pins


class Res:
    def __init__(self, w, l, a, b):
        self.w, self.l, self.nets = w, l, (a, b)

    def draw(self, cell, x0):
        top, bottom = self.nets
        place(cell, pcell("rppd", w=um(self.w), l=um(self.l), b=0), x0, 0)
        # Widen a narrow top contact, so both pins run up beside each other.
        rect(cell, "metal1", x0 + 0.02, self.l + 0.13, x0 + max(self.w - 0.02, 0.9), self.l + 0.43)
        via(cell, "via1", x0 + 0.25, -0.28)
        via(cell, "via1", x0 + 0.75, self.l + 0.28)
        return max(self.w, 0.9), self.l + 0.61, [(x0 + 0.25, -0.28, bottom), (x0 + 0.75, self.l + 0.28, top)]


def nmos(w, l, ng, d, g, s):
    return Mos("nmos", w, l, ng, d, g, s)


def pmos(w, l, ng, d, g, s):
    return Mos("pmos", w, l, ng, d, g, s)


# ---------------------------------------------------------------- leaf cells
# A leaf has two tiers of devices with a channel between them. A tier holds
# groups side by side: nmos over a ptap strip, pmos in one NWell over an ntap
# strip, or resistors. The upper tier is mirrored, so every pin faces the
# channel. Lower pins run on Metal2 and upper pins on Metal4 to their net's
# Metal3 track, so the two never meet. Each port leaves the channel upwards
# on Metal2 in a column right of both tiers.
PITCH = 0.5
GAP = 0.8


def tap_strip(cell, x1, x2, well):
    rect(cell, "activ", x1, -1.6, x2, -1.2)
    rect(cell, "metal1", x1, -1.6, x2, -1.2)
    x = x1 + 0.25
    while x < x2 - 0.2:
        rect(cell, "cont", x - 0.08, -1.48, x + 0.08, -1.32)
        x += 0.5
    if not well:
        rect(cell, "psd", x1 - 0.1, -1.7, x2 + 0.1, -1.1)


def tier(name, groups):
    cell = layout.create_cell(name)
    pins, top, x = [], 0.0, 0.0
    for group in groups:
        if isinstance(group[0], Res):
            for resistor in group:
                width, height, device_pins = resistor.draw(cell, x)
                pins += device_pins
                top = max(top, height)
                x += width + 1.2
            x += 0.3
            continue
        supply = "vdd" if group[0].kind == "pmos" else "vss"
        start = x
        via(cell, "via1", x + 0.15, -1.4)
        pins.append((x + 0.15, -1.4, supply))
        x += GAP
        group_top = 0.0
        for device in group:
            width, height, device_pins = device.draw(cell, x)
            pins += device_pins
            group_top = max(group_top, height)
            x += width + GAP
        top = max(top, group_top)
        tap_strip(cell, start - 0.1, x - GAP + 0.3, supply == "vdd")
        if supply == "vdd":
            rect(cell, "nwell", start - 0.5, -2.0, x - GAP + 0.7, group_top + 0.5)
        x += 1.5
    return cell, pins, x, top


def leaf(name, ports, lower, upper=()):
    cell = layout.create_cell(name)
    lower_cell, pins, width, top = tier(name + "_lower", lower)
    place(cell, lower_cell, 0, 0)
    upper_cell, raised, upper_width, upper_top = tier(name + "_upper", upper) if upper else (None, [], 0, 0)

    # channel
    nets = sorted({net for _, _, net in pins + raised} | set(ports), key=lambda n: (n not in ports, n))
    base = top + 1.0
    track = {net: base + i * PITCH for i, net in enumerate(nets)}
    height = base + len(nets) * PITCH + 0.5
    if upper:
        mirror = height + upper_top
        cell.insert(db.DCellInstArray(upper_cell.cell_index(), db.DTrans(db.DTrans.M0, 0, mirror)))
        raised = [(px, mirror - py, net) for px, py, net in raised]
        width = max(width, upper_width)
        height = mirror + 2.5
    reach = {net: [] for net in nets}
    for px, py, net in pins:
        vertical(cell, "metal2", px, py, track[net])
        via(cell, "via2", px, track[net])
        reach[net].append(px)
    for px, py, net in raised:
        for metal in ("metal2", "metal3"):
            rect(cell, metal, px - 0.13, py - 0.28, px + 0.13, py + 0.28)
        via(cell, "via2", px, py)
        via(cell, "via3", px, py)
        vertical(cell, "metal4", px, py, track[net])
        via(cell, "via3", px, track[net])
        reach[net].append(px)
    port_x = {}
    for i, net in enumerate(ports):
        px = width + i * PITCH
        port_x[net] = px
        vertical(cell, "metal2", px, track[net], height)
        via(cell, "via2", px, track[net])
        reach[net].append(px)
    for net, xs in reach.items():
        if xs:
            rect(cell, "metal3", min(xs) - 0.145, track[net] - 0.1, max(xs) + 0.145, track[net] + 0.1)
    cell.port_x, cell.height, cell.width = port_x, height, width + len(ports) * PITCH
    return cell


# ---------------------------------------------------------------- compact leaf helpers
# A compact leaf stands its devices in rows with a zone of short Metal2 buses
# between neighbouring rows. Diffusion stripes and resistor heads reach their
# net's bus on Metal1, gates on a Metal3 stub from a contact at the end of a
# poly bar. Buses of one net in two zones are joined by a Metal3 link, and
# each port rises on Metal4 to the leaf's top edge.
SLOT = 0.8      # bus pitch in a zone
EDGE = 0.95     # row edge to the nearest bus
OUTER = 0.6     # leaf edge to the outermost bus


class Pin:
    def __init__(self, x, y, side, net, kind):
        self.x, self.y, self.side, self.net, self.kind = x, y, side, net, kind


class Fet:
    """A MOS of the kit's PCell. up: nets whose stripes run to the zone above."""

    def __init__(self, kind, w, l, ng, d, g, s, up=(), gate="up", end="r", flip=False, align="b", tied=False):
        self.kind, self.w, self.l, self.ng, self.tied = kind, w, l, ng, tied
        self.d, self.g, self.s = d, g, s
        self.up, self.gate, self.end, self.flip, self.align = set(up), gate, end, flip, align
        self.finger = round(w / ng, 3)
        self.pitch = l + 0.38
        self.span = ng * self.pitch + 0.3
        self.height = self.finger

    def nets(self):
        return (self.d, self.g, self.s)

    def mirrored(self, swap):
        twin = Fet(self.kind, self.w, self.l, self.ng, swap(self.d), swap(self.g), swap(self.s),
                   {swap(net) for net in self.up}, self.gate, "l" if self.end == "r" else "r",
                   self.flip ^ (self.ng % 2 == 1), self.align, self.tied)
        return twin

    def pins(self, x0, y0):
        pins = []
        for stripe in range(self.ng + 1):
            x = x0 + 0.15 + stripe * self.pitch
            net = self.s if (stripe % 2 == 0) != self.flip else self.d
            if net in self.up:
                pins.append(Pin(x, y0 + self.finger - 0.1, "up", net, "pad"))
            else:
                pins.append(Pin(x, y0 + 0.1, "dn", net, "pad"))
        xg = x0 + self.span + 0.35 if self.end == "r" else x0 - 0.35
        yg = y0 + self.finger + 0.35 if self.gate == "up" else y0 - 0.35
        # a tied dummy's gate reaches the supply tie on Metal1
        pins.append(Pin(xg, yg, self.gate, self.g, "pad" if self.tied else "gate"))
        return pins

    def draw(self, cell, x0, y0):
        device = pcell(self.kind, w=um(self.finger * self.ng), l=um(self.l), ng=self.ng)
        place(cell, device, x0, y0)
        yb = y0 + self.finger + 0.18 if self.gate == "up" else y0 - 0.52
        if self.end == "r":
            rect(cell, "gatpoly", x0 + 0.34, yb, x0 + self.span + 0.55, yb + 0.34)
        else:
            rect(cell, "gatpoly", x0 - 0.55, yb, x0 + self.span - 0.34, yb + 0.34)
        gate = self.pins(x0, y0)[-1]
        rect(cell, "cont", gate.x - 0.08, gate.y - 0.08, gate.x + 0.08, gate.y + 0.08)
        rect(cell, "metal1", gate.x - 0.13, gate.y - 0.18, gate.x + 0.13, gate.y + 0.18)


class Seg:
    """One rppd segment, its top head to the zone above and its bottom head below."""

    def __init__(self, w, l, top, bottom):
        self.w, self.l, self.top, self.bottom = w, l, top, bottom
        self.span, self.height, self.align = w, l, "b"

    def nets(self):
        return (self.top, self.bottom)

    def mirrored(self, swap):
        return Seg(self.w, self.l, swap(self.top), swap(self.bottom))

    def pins(self, x0, y0):
        x = x0 + self.w / 2
        return [Pin(x, y0 + self.l + 0.28, "up", self.top, "head"), Pin(x, y0 - 0.28, "dn", self.bottom, "head")]

    def draw(self, cell, x0, y0):
        place(cell, pcell("rppd", w=um(self.w), l=um(self.l), b=0), x0, y0)


class Chain:
    """Series rppd segments side by side, neighbours joined head to head on Metal1."""
    GAP = 1.0

    def __init__(self, w, l, count, a, b, mids):
        self.w, self.l, self.count, self.a, self.b, self.mids = w, l, count, a, b, list(mids)
        self.span = count * w + (count - 1) * self.GAP
        self.height, self.align = l, "b"

    def nets(self):
        return (self.a, self.b, *self.mids)

    def mirrored(self, swap):
        # the mirrored chain runs from its other end
        return Chain(self.w, self.l, self.count, swap(self.b) if self.count % 2 == 0 else swap(self.a),
                     swap(self.a) if self.count % 2 == 0 else swap(self.b), [swap(m) for m in self.mids[::-1]])

    def pins(self, x0, y0):
        last = x0 + (self.count - 1) * (self.w + self.GAP) + self.w / 2
        pins = [Pin(x0 + self.w / 2, y0 + self.l + 0.28, "up", self.a, "head")]
        if self.count % 2:
            pins.append(Pin(last, y0 - 0.28, "dn", self.b, "head"))
        else:
            pins.append(Pin(last, y0 + self.l + 0.28, "up", self.b, "head"))
        return pins

    def draw(self, cell, x0, y0):
        for k in range(self.count):
            place(cell, pcell("rppd", w=um(self.w), l=um(self.l), b=0), x0 + k * (self.w + self.GAP), y0)
        for k in range(self.count - 1):
            xa = x0 + k * (self.w + self.GAP) + 0.02
            xb = x0 + (k + 1) * (self.w + self.GAP) + self.w - 0.02
            y = y0 - 0.43 if k % 2 == 0 else y0 + self.l + 0.13
            rect(cell, "metal1", xa, y, xb, y + 0.3)


def twin(names):
    """Net map of one half-circuit to the other, both ways."""
    pairs = dict(names)
    pairs.update({b: a for a, b in names})
    return lambda net: pairs.get(net, net)


def halves(parts, gaps, swap=lambda net: net, middle=1.0):
    """Places parts from the axis outward to the left, then their mirror images
    to the right with the nets of the other half."""
    placed, edge = [], -middle / 2
    for part, space in zip(parts, gaps):
        x0 = edge - part.span
        placed.append((part, x0))
        edge = x0 - space
    return placed + [(part.mirrored(swap), -(x0 + part.span)) for part, x0 in placed]


def compact(name, rows, ports, links=(), frame=None, strips=(), well=None, ties=()):
    """rows: bottom to top, each [(part, x0)] about an axis at x = 0; ports:
    [(net, x, zone)]; links: [(net, x, zone, zone)]; frame: (x, net, row), a
    substrate tie under zone 0 and up both sides to the top of that row;
    strips: zones crossed by a tie between the two sides; well: (row, net,
    x1, x2), an NWell over that row with its tie under the top supply bus;
    ties: [(zone, net, x)], a bus taken to a side tie."""
    cell = layout.create_cell(name)
    count = len(rows)
    extent, below = {}, {}

    def reach(zone, net, *xs):
        lo, hi = extent.get((zone, net), (min(xs), max(xs)))
        extent[(zone, net)] = (min(lo, *xs), max(hi, *xs))

    for index, parts in enumerate(rows):
        for part, x0 in parts:
            for pin in part.pins(x0, 0.0):
                reach(index + (pin.side == "up"), pin.net, pin.x)
                below.setdefault((index + (pin.side == "up"), pin.net), []).append(pin.side == "up")
    for net, x, zone_a, zone_b in links:
        reach(zone_a, net, x)
        reach(zone_b, net, x)
    for net, x, zone in ports:
        reach(zone, net, x)
    for zone, net, x in ties:
        reach(zone, net, x)
    if well:
        reach(count, well[1], well[2], well[3])
    # a bus at least 0.6 um between its end vias, for the Metal2 minimum area
    for key, (lo, hi) in extent.items():
        if hi - lo < 0.6:
            extent[key] = ((lo + hi) / 2 - 0.3, (lo + hi) / 2 + 0.3)
    xmin = min(x0 for parts in rows for part, x0 in parts) - 1.0
    xmax = max(x0 + part.span for parts in rows for part, x0 in parts) + 1.0
    if frame:
        xmin, xmax = min(xmin, -frame[0] - 0.7), max(xmax, frame[0] + 0.7)
        reach(0, frame[1], -frame[0], frame[0])
        for zone in strips:
            reach(zone, frame[1], -frame[0], frame[0])
    slots = {}
    for zone in range(count + 1):
        # buses of the row below lie low in the zone, those of the row above high
        keys = sorted((key for key in extent if key[0] == zone),
                      key=lambda key: (-sum(below.get(key, [0.5])) / len(below.get(key, [0.5])), key[1]))
        first = [(zone, frame[1])] if frame and (zone == 0 or zone in strips) else []
        last = [(zone, well[1])] if well and zone == count else []
        taken = [[extent[key]] for key in first]
        for key in first:
            slots[key] = 0
        for key in keys:
            if key in first or key in last:
                continue
            lo, hi = extent[key]
            for i, spans in enumerate(taken):
                if i >= len(first) and all(hi + 0.7 < a or lo - 0.7 > b for a, b in spans):
                    spans.append((lo, hi))
                    slots[key] = i
                    break
            else:
                slots[key] = len(taken)
                taken.append([(lo, hi)])
        for key in last:
            slots[key] = len(taken)
    bus_y, row_y, y = {}, [], 0.0
    for zone in range(count + 1):
        low = OUTER if zone == 0 else EDGE
        high = OUTER if zone == count else EDGE
        depth = max([slots[key] for key in slots if key[0] == zone], default=0)
        for key, slot in slots.items():
            if key[0] == zone:
                bus_y[key] = y + low + slot * SLOT
        y += low + depth * SLOT + high
        if zone < count:
            row_y.append(y)
            y += max(part.height for part, _ in rows[zone])
    height = y
    rects, landed = {}, {}

    def keep(layer_name, net, box):
        rects.setdefault(layer_name, []).append((net, box))
        rect(cell, layer_name, *box)

    for index, parts in enumerate(rows):
        top = row_y[index] + max(part.height for part, _ in parts)
        for part, x0 in parts:
            y0 = top - part.height if part.align == "t" else row_y[index]
            part.draw(cell, x0, y0)
            for pin in part.pins(x0, y0):
                yb = bus_y[(index + (pin.side == "up"), pin.net)]
                if pin.kind == "gate":
                    via(cell, "via1", pin.x, pin.y)
                    keep("metal2", pin.net, (pin.x - 0.145, pin.y - 0.26, pin.x + 0.145, pin.y + 0.26))
                    via(cell, "via2", pin.x, pin.y)
                    keep("metal3", pin.net, (pin.x - 0.1, min(pin.y, yb) - 0.145, pin.x + 0.1, max(pin.y, yb) + 0.145))
                    via(cell, "via2", pin.x, yb)
                else:
                    keep("metal1", pin.net, (pin.x - 0.13, min(pin.y, yb) - 0.145, pin.x + 0.13, max(pin.y, yb) + 0.145))
                    # a pad close to a neighbour of its net joins it on Metal1 and shares its via
                    near = [x for x in landed.setdefault(yb, []) if abs(pin.x - x) < 0.48]
                    if frame and pin.net == frame[1] and index + (pin.side == "up") in strips:
                        pass
                    elif near:
                        keep("metal1", pin.net, (min(pin.x, near[0]) - 0.13, yb - 0.145,
                                                 max(pin.x, near[0]) + 0.13, yb + 0.145))
                    else:
                        via(cell, "via1", pin.x, yb)
                        landed[yb].append(pin.x)
    for (zone, net), (lo, hi) in extent.items():
        if not (frame and net == frame[1] and zone in strips):
            keep("metal2", net, (lo - 0.145, bus_y[(zone, net)] - 0.1, hi + 0.145, bus_y[(zone, net)] + 0.1))
    for net, x, zone_a, zone_b in links:
        ya, yb = bus_y[(zone_a, net)], bus_y[(zone_b, net)]
        keep("metal3", net, (x - 0.1, min(ya, yb) - 0.145, x + 0.1, max(ya, yb) + 0.145))
        via(cell, "via2", x, ya)
        via(cell, "via2", x, yb)
    port_x = {}
    for net, x, zone in ports:
        yb = bus_y[(zone, net)]
        for y in (yb, height):
            via(cell, "via2", x, y)
            via(cell, "via3", x, y)
            keep("metal3", net, (x - 0.145, y - 0.26, x + 0.145, (height if height - yb < 1.0 else y) + 0.26))
        keep("metal2", net, (x - 0.145, height - 0.26, x + 0.145, height + 0.26))
        keep("metal4", net, (x - 0.1, yb - 0.145, x + 0.1, height + 0.145))
        port_x[net] = x
    for zone, net, x in ties:
        via(cell, "via1", x, bus_y[(zone, net)])
    if frame:
        xf, net, last_row = frame
        yt = bus_y[(0, net)]
        ytop = row_y[last_row] + max(part.height for part, _ in rows[last_row])
        tie(cell, -xf - 0.2, yt - 0.2, xf + 0.2, yt + 0.2, True)
        keep("metal1", net, (-xf - 0.2, yt - 0.2, xf + 0.2, yt + 0.2))
        for x in (-xf, xf):
            tie(cell, x - 0.2, yt + 0.2, x + 0.2, ytop, True)
            keep("metal1", net, (x - 0.2, yt - 0.2, x + 0.2, ytop))
        # A tie across a zone is the supply's bus there: its Metal1 and
        # contacts run wherever no pad of another net crosses it.
        for zone in strips:
            ys = bus_y[(zone, net)]
            tie(cell, -xf, ys - 0.2, xf, ys + 0.2, False)
            crossing = sorted((box[0] - 0.25, box[2] + 0.25) for other, box in rects["metal1"]
                              if other != net and box[1] < ys + 0.6 and box[3] > ys - 0.6)
            free, x = [], -xf - 0.2
            for lo, hi in crossing + [(xf + 0.2, xf + 0.2)]:
                if lo - x >= 0.5:
                    free.append((x, lo))
                x = max(x, hi)
            for x1, x2 in free:
                keep("metal1", net, (x1, ys - 0.13, x2, ys + 0.13))
                xc = x1 + 0.23
                while xc <= x2 - 0.23:
                    if abs(xc) < xf - 0.6:
                        rect(cell, "cont", xc - 0.08, ys - 0.08, xc + 0.08, ys + 0.08)
                    xc += 0.5
            reach_gap = max(b[0] - a[1] for a, b in zip(free, free[1:])) if len(free) > 1 else 0
            if reach_gap > 5.0:
                raise SystemExit(f"{name}: the tie across zone {zone} has too few contacts")
    if well:
        index, net, x1, x2 = well
        yt = bus_y[(count, net)]
        tie(cell, x1, yt - 0.2, x2, yt + 0.2, True, well=True)
        keep("metal1", net, (x1, yt - 0.13, x2, yt + 0.13))
        for i in range(int((x2 - x1 - 0.4) / 1.0) + 1):
            via(cell, "via1", x1 + 0.3 + i * 1.0, yt)
        rect(cell, "nwell", x1 - 0.5, row_y[index] - 0.6, x2 + 0.5, yt + 0.7)
    check_spacing(name, rects)
    # the row expects a leaf that starts at x = 0
    shifted = layout.create_cell(name + "_leaf")
    place(shifted, cell, -xmin, 0)
    shifted.port_x = {net: x - xmin for net, x in port_x.items()}
    shifted.height, shifted.width = height, xmax - xmin
    return shifted


def tie(cell, x1, y1, x2, y2, contacts, well=False):
    """A substrate or well tie, its contacts along its length if asked."""
    rect(cell, "activ", x1, y1, x2, y2)
    if not well:
        rect(cell, "psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    if contacts:
        along = x2 - x1 > y2 - y1
        length = (x2 - x1) if along else (y2 - y1)
        for i in range(int((length - 0.5) / 0.5) + 1):
            if along:
                x, y = x1 + 0.25 + 0.5 * i, (y1 + y2) / 2
            else:
                x, y = (x1 + x2) / 2, y1 + 0.25 + 0.5 * i
            rect(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def check_spacing(name, rects):
    """Stops the script where two nets' drawn wires on one metal come too close."""
    for layer_name, items in rects.items():
        regions = {}
        for net, box in items:
            regions.setdefault(net, db.Region()).insert(db.Box(*[round(v * 1000) for v in box]))
        nets = sorted(regions)
        for i, a in enumerate(nets):
            grown = regions[a].merged().sized(205)
            for b in nets[i + 1:]:
                clash = grown & regions[b]
                if not clash.is_empty():
                    box = clash.bbox()
                    raise SystemExit(f"{name}: {a} and {b} too close on {layer_name} near "
                                     f"{box.center().x / 1000:.2f}, {box.center().y / 1000:.2f}")


# ---------------------------------------------------------------- gm unit
# One compact leaf: each half-circuit stands as one stack over the shared
# tail, its mirror image on the other side of the axis. Rows from the bottom:
# the tail, the two degeneration resistors in interleaved segments, the
# common-centroid input pair (B A B A about the axis, a dummy at each end), the
# NMOS booster and cascode, then the PMOS cascode, load and booster load with
# the load's resistor in four segments outside the NWell.
HALF = twin([("d1", "d2"), ("s1", "s2"), ("g1", "g2"), ("a1", "a2"), ("b1", "b2"),
             ("inp", "inn"), ("outn", "outp"), ("r3a", "r4a"), ("r3b", "r4b"), ("r3c", "r4c")])
# Degeneration, 22 um a side as three segments, the two sides alternating:
# each resistor starts at its pair source on top and ends on the tail below.
DEGENERATION = [("s1", "r1a"), ("r2b", "tail"), ("r1b", "r1a"), ("r2b", "r2a"), ("r1b", "tail"), ("s2", "r2a")]
# segment centres, each head clear of the pair's source stripes of the other side
DEGENERATION_X = [-6.09, -4.09, -2.09, 2.09, 4.09, 6.09]
gm = compact("gm", [
    halves([Fet("nmos", 30, 1, 15, "tail", "vbn", "vss", up={"tail"}, gate="dn")], [1.0], middle=1.4),
    [(Seg(1, 7.335, top, bottom), x - 0.5) for x, (top, bottom) in zip(DEGENERATION_X, DEGENERATION)],
    halves([Fet("nmos", 10, 1, 2, "d2", "inn", "s2", up={"d2"}, gate="dn", end="l"),
            Fet("nmos", 10, 1, 2, "d1", "inp", "s1", up={"d1"}, gate="dn", end="l"),
            Fet("nmos", 5, 1, 1, "vss", "vss", "vss", up={"vss"}, gate="up", end="l", tied=True)], [1.0, 1.0, 1.0]),
    halves([Fet("nmos", 20, 1, 4, "outn", "g1", "d1", up={"outn"}, gate="up", end="l"),
            Fet("nmos", 20, 1, 4, "g1", "d1", "s1", up={"g1"}, gate="dn", end="r")], [1.6, 1.0], HALF),
    halves([Fet("pmos", 20, 1, 4, "outn", "vcp", "b1", up={"b1"}, gate="up", end="l"),
            Fet("pmos", 8, 0.5, 2, "b1", "vcmfb", "a1", up={"a1", "b1"}, gate="up", end="l"),
            Fet("pmos", 0.6, 0.5, 1, "g1", "vcmfb", "a1", up={"a1"}, gate="up", end="l"),
            Chain(1, 5, 4, "vdd", "a1", ["r3a", "r3b", "r3c"])], [1.0, 1.0, 2.0, 1.0], HALF),
], ports=[("vdd", -19.0, 5), ("vss", 19.0, 0), ("inp", -5.5, 2), ("inn", 5.5, 2), ("outn", -3.4, 4),
          ("outp", 3.4, 4), ("vcp", -2.2, 5), ("vcmfb", 1.6, 5), ("vbn", -1.0, 0)],
   links=[("s1", -8.6, 2, 3), ("s2", 8.6, 2, 3)],
   frame=(22.6, "vss", 3), strips=[3], well=(4, "vdd", -12.3, 12.3))

# ---------------------------------------------------------------- CMFB amplifier
# Device sizes as in the amplifier's subcircuit: kind, w, l, ng, d, g, s.
CMFB = {
    "xt1": ("nmos", 4, 1, 2, "ta", "vbn", "vss"),
    "xt2": ("nmos", 4, 1, 2, "tb", "vbn", "vss"),
    "xs1": ("nmos", 1, 5, 1, "vdd", "outp", "ta"),
    "xs2": ("nmos", 1, 5, 1, "vcmfb", "vcm", "ta"),
    "xs3": ("nmos", 1, 5, 1, "vdd", "outn", "tb"),
    "xs4": ("nmos", 1, 5, 1, "vcmfb", "vcm", "tb"),
    "xf": ("nmos", 3, 1, 1, "vcmfb", "vbn", "vss"),
    "xd": ("pmos", 2.2, 0.5, 1, "vcmfb", "vcmfb", "ad"),
}
CMFB_REPLICA = (1, 75, "vdd", "ad")  # w, l, ends
REPLICA_SEGMENTS = 10


def cmfb_fet(name, **how):
    kind, w, l, ng, d, g, s = CMFB[name]
    return Fet(kind, w, l, ng, d, g, s, **how)


# Rows from the bottom: the two tails about the fixed share, the sense pairs
# (each side's pair beside its tail), then the replica resistor in short
# series segments beside the replica diode in its NWell.
SIDE = twin([("ta", "tb"), ("outp", "outn")])
fixed = cmfb_fet("xf", up={"vcmfb"}, gate="dn")
replica_w, replica_l, replica_top, replica_bottom = CMFB_REPLICA
replica = Chain(replica_w, round(replica_l / REPLICA_SEGMENTS / 0.005) * 0.005, REPLICA_SEGMENTS,
                replica_top, replica_bottom, [f"rd{k}" for k in range(REPLICA_SEGMENTS - 1)])
diode = cmfb_fet("xd", up={"ad"}, gate="dn", end="l")
cmfb = compact("cmfb", [
    halves([cmfb_fet("xt1", up={"ta"}, gate="dn")], [1.0], SIDE, middle=fixed.span + 2.8) + [(fixed, -fixed.span / 2)],
    halves([cmfb_fet("xs2", up={"vcmfb"}, gate="up", end="l"),
            cmfb_fet("xs1", up={"vdd"}, gate="up", end="l")], [1.0, 1.0], SIDE),
    [(replica, -13.0), (diode, -13.0 + replica.span + 2.5)],
], ports=[("outp", -8.0, 2), ("vcm", -1.0, 2), ("outn", 8.0, 2), ("vcmfb", 1.0, 2), ("vbn", -3.0, 0),
          ("vdd", -4.5, 3), ("vss", 4.5, 0)],
   links=[("vcmfb", 0.3, 1, 2), ("vdd", -13.6, 2, 3)],
   frame=(14.0, "vss", 1),
   well=(2, "vdd", -13.0 + replica.span + 2.0, -13.0 + replica.span + 2.5 + diode.span + 0.5))

# ---------------------------------------------------------------- limiter, start, phase lead
# Each 46 um supply resistor is drawn as two series segments.
EXTRA_PORTS = ["ap", "vbn_m", "an", "vcmfba", "bp", "vcmfbb", "bn", "osc_en", "x2p", "vcm", "x2n", "vcp",
               "x2ap", "vdd", "x2an", "vss"]
extra = leaf("extra", EXTRA_PORTS, [[
    nmos(20, 0.5, 4, "ap", "an", "tl"), nmos(20, 0.5, 4, "an", "ap", "tl"),
    nmos(20, 1, 4, "tl", "vbn_m", "vss"),
], [
    Res(6.3, 0.8, "x2p", "x2ap"), Res(6.3, 0.8, "x2n", "x2an"),
]], [[
    nmos(0.5, 0.13, 1, "osc_enb", "osc_en", "vss"),
    nmos(1, 0.13, 1, "ap", "osc_enb", "vcm"), nmos(1, 0.13, 1, "an", "osc_enb", "vcp"),
    nmos(1, 0.13, 1, "bp", "osc_enb", "vcm"), nmos(1, 0.13, 1, "bn", "osc_enb", "vcm"),
], [
    pmos(3.5, 0.5, 1, "ap", "vcmfba", "la1"), pmos(3.5, 0.5, 1, "an", "vcmfba", "la2"),
    pmos(1, 0.13, 1, "osc_enb", "osc_en", "vdd"),
    pmos(1, 0.13, 1, "vcmfba", "osc_en", "vdd"), pmos(1, 0.13, 1, "vcmfbb", "osc_en", "vdd"),
], [
    Res(1, 23, "vdd", "lm1"), Res(1, 23, "lm1", "la1"),
    Res(1, 23, "vdd", "lm2"), Res(1, 23, "lm2", "la2"),
]])

# ---------------------------------------------------------------- row end dummy
dummy = leaf("dummy", ["vss"], [[nmos(20, 1, 4, "vss", "vss", "vss")]])


# ---------------------------------------------------------------- bit switches
# One switch beside every unit capacitor of a bit, the bit's 13 um per pF of
# side capacitance shared by its units, so every unit switch of an array is
# one finger of one width. Each stands over its own ptap, source tied to it.
ARRAYS = {  # name: p, n, unit side, differential LSB cu in fF
    "c1": ("v1p", "v1n", 8.5, 54.8),
    "cl2": ("x2ap", "x2an", 9.01, 61.56),
    "ca": ("ap", "an", 10.25, 79.6),
    "cb": ("bp", "bn", 10.25, 79.6),
}
for name, number in {"topvia2": (133, 0), "topmetal2": (134, 0), "metal3.pin": (30, 2)}.items():
    layer.setdefault(name, layout.layer(*number))
unit_switch_cells = {}


def unit_switch_width(cu):
    return round(13 * 2 * cu * 1e-3 / 0.01) * 0.01


def unit_switch(width):
    """The switch of one unit, pins at its via1s: vss (source), x (drain), b (gate)."""
    if width not in unit_switch_cells:
        cell = layout.create_cell(f"unit_switch_{len(unit_switch_cells)}")
        _, _, pins = nmos(width, 0.13, 1, "x", "b", "vss").draw(cell, 0.2)
        tap_strip(cell, 0.0, 1.4, False)
        sx, sy, _ = pins[0]
        rect(cell, "metal1", sx - 0.13, -1.5, sx + 0.13, sy)
        cell.pins = {net: (px, py) for px, py, net in pins}
        unit_switch_cells[width] = cell
    return unit_switch_cells[width]


def stack(cell, x, y, lowest, highest):
    """Vias from one metal up to another at one point, with minimum landings."""
    metals = ["metal2", "metal3", "metal4", "metal5"]
    for lower, upper in zip(metals, metals[1:]):
        if metals.index(lower) >= metals.index(lowest) and metals.index(upper) <= metals.index(highest):
            via(cell, {"metal2": "via2", "metal3": "via3", "metal4": "via4"}[lower], x, y)
            if upper != highest:
                rect(cell, upper, x - 0.145, y - 0.25, x + 0.145, y + 0.25)


def snap(value):
    """On the kit's 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


def via_array(cell, name, size, pitch, x1, y1, x2, y2):
    """As many vias of one size as fit in a box at one pitch, centred in it."""
    nx, ny = int((x2 - x1 - size) / pitch + 1e-9) + 1, int((y2 - y1 - size) / pitch + 1e-9) + 1
    x0 = snap((x1 + x2) / 2 - (nx - 1) * pitch / 2 - size / 2) + size / 2
    y0 = snap((y1 + y2) / 2 - (ny - 1) * pitch / 2 - size / 2) + size / 2
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch, y0 + j * pitch
            rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ---------------------------------------------------------------- unit capacitor
# The unit is the kit's MIM alone: its top plate is TopMetal1, where the
# array's TopMetal2 strap lands, and its bottom plate is Metal5.
unit_cells = {}


def unit(side):
    if side not in unit_cells:
        cell = layout.create_cell(f"unit_{len(unit_cells)}")
        place(cell, pcell("cmim", w=um(side), l=um(side)), 0, 0)
        # the kit draws the top plate inset by an amount that depends on the side
        plate = db.Region(cell.begin_shapes_rec(layer["topmetal1"])).bbox().to_dtype(layout.dbu)
        cell.plate = (plate.left, plate.right)
        unit_cells[side] = cell
    return unit_cells[side]


# ---------------------------------------------------------------- common-centroid plan
# Each array owns eight columns of a 32 x 12 grid, in the column pattern below,
# which reads the same from both ends. Its pieces are placed point-symmetric
# about the grid centre: the p unit of a piece at one slot and its n twin at
# the mirror slot, which lies in a column of the same array. Master and
# section columns alternate, and a ring of dummy units surrounds the grid.
COLUMNS, ROWS = 32, 12
PATTERN = ["c1", "ca", "cl2", "cb", "cb", "cl2", "ca", "c1"]
DUMMY = (10.25, "vss", "vss")


def pieces(array, floating, trim):
    p, n, side, _ = ARRAYS[array]
    plan = []
    for bit in range(5):
        plan += [((side, p, f"{array}_x{bit}p"), (side, n, f"{array}_x{bit}n"))] * 2 ** bit
    plan += [((side, p, "vss"), (side, n, "vss"))] * 6
    plan += [((side, p, n), (side, p, n))] * (floating // 2)
    # an odd floating unit and the trim share a slot pair, or take a dummy twin
    odd = [(side, p, n)] * (floating % 2) + ([(trim, p, n)] if trim else [])
    if odd:
        plan.append((odd[0], odd[1] if len(odd) > 1 else DUMMY))
    return plan


PLANS = {"c1": pieces("c1", 9, 7.4), "ca": pieces("ca", 10, 4.05),
         "cl2": pieces("cl2", 9, 8.18), "cb": pieces("cb", 10, 7.86)}

grid = {}
for array, plan in PLANS.items():
    slots = [(row, column) for row in range(ROWS) for column in range(COLUMNS // 2)
             if PATTERN[column % len(PATTERN)] == array]
    plan = plan + [(DUMMY, DUMMY)] * (len(slots) - len(plan))
    for index, ((row, column), (first, second)) in enumerate(zip(slots, plan)):
        if index % 2:
            first, second = second, first
        grid[(row + 1, column + 1)] = first
        grid[(ROWS - row, COLUMNS - column)] = second
for row in range(ROWS + 2):
    for column in range(COLUMNS + 2):
        grid.setdefault((row, column), DUMMY)


# ---------------------------------------------------------------- core row
top = layout.create_cell("core")
PORTS = ["v1p", "v1n", "v3p", "v3n", "x2p", "x2n", "vcmfb1", "vcmfb3", "ap", "an",
         "b4", "b3", "b2", "b1", "b0", "osc_en", "vbn", "vbn_m", "vcn", "vcp", "vcm", "vdd", "vss"]
UNITS = {
    "g12": ("v1p", "v1n", "x2p", "x2n", "vcmfb2", "vbn"),
    "ga": ("ap", "an", "bp", "bn", "vcmfbb", "vbn_m"),
    "g32": ("v3p", "v3n", "x2n", "x2p", "vcmfb2", "vbn"),
    "gb": ("bp", "bn", "an", "ap", "vcmfba", "vbn_m"),
    "g21": ("x2p", "x2n", "v1n", "v1p", "vcmfb1", "vbn"),
    "gd": ("ap", "an", "an", "ap", "vcmfba", "vbn_m"),
    "g23": ("x2p", "x2n", "v3p", "v3n", "vcmfb3", "vbn"),
}
AMPLIFIERS = {
    "cm1": ("v1p", "v1n", "vcm", "vcmfb1", "vbn"),
    "cma": ("ap", "an", "vcm", "vcmfba", "vbn_m"),
    "cm2": ("x2p", "x2n", "vcm", "vcmfb2", "vbn"),
    "cmb": ("bp", "bn", "vcm", "vcmfbb", "vbn_m"),
}

row = []
row.append((extra, {}))
row.append((dummy, {}))
for nets in UNITS.values():
    row.append((gm, dict(zip(("inp", "inn", "outp", "outn", "vcmfb", "vbn"), nets))))
for nets in AMPLIFIERS.values():
    row.append((cmfb, dict(zip(("outp", "outn", "vcm", "vcmfb", "vbn"), nets))))
row.append((dummy, {}))

stubs = []
x = 0.0
for cell, nets in row:
    place(top, cell, x, 0)
    for port, px in cell.port_x.items():
        stubs.append((x + px, cell.height, nets.get(port, port), "metal2"))
    x += cell.width + 1.5
row_width = x

# ---------------------------------------------------------------- capacitor grid
# A slot holds a unit and, for a bit unit, its switch to the right, so that a
# bit node is a short Metal5 tab and one stack of vias. Each column carries vss
# and the gate lines b0 to b4 on Metal4 right of its switches, and two TopMetal2
# straps, one for each side of its array, 4 um apart over the switches rather
# than over the units, so that neither side's strap lies on the other's plates.
# The two straps swap places from column to column. Each strap runs down to its
# net's TopMetal1 collector under the grid.
SLOT_Y = 15.5
SIDE = 10.25  # widest unit, the dummies'
SW_X, SW_Y = SIDE + 1.2, 1.6
LINES = ["vss", "b0", "b1", "b2", "b3", "b4"]
LINE_X = {net: SW_X + 2.0 + i * 0.6 for i, net in enumerate(LINES)}
STRAPS = ((SIDE + 0.35, SIDE + 2.35), (SIDE + 6.35, SIDE + 8.35))
# an island beside the second strap keeps 1.64 um from the next column's plate
COLUMN_WIDTH = SIDE + 9.95
# collectors from the grid down, the two sides of an array side by side
ARRAY_NETS = [net for p, n, _, _ in ARRAYS.values() for net in (p, n)]
COLLECTOR_W, COLLECTOR_GAP, SHIELD_W = 6.0, 2.0, 2.0
ARRAY_PITCH = 4
FEED_W = 8.0


def strap_sides(column):
    """Strap x range of each array net in a column of the grid."""
    if column in (0, COLUMNS + 1):
        return {}
    p, n, _, _ = ARRAYS[PATTERN[(column - 1) % len(PATTERN)]]
    first, second = STRAPS if column % 2 == 0 else STRAPS[::-1]
    return {p: first, n: second}


def top_landing(x, y, side, strap):
    """A TopMetal1 tab from a unit's top plate to a TopVia2 under its strap."""
    x1, x2 = strap
    middle = snap((x1 + x2) / 2)
    lo, hi = unit(side).plate
    level = hi - 1.5
    rect(top, "topmetal1", x + hi - 1.0, y + level - 0.95, x + middle + 0.95, y + level + 0.95)
    rect(top, "topvia2", x + middle - 0.45, y + level - 0.45, x + middle + 0.45, y + level + 0.45)


def bottom_island(x, y, side, strap):
    """The bottom plate of a floating unit, up through TopMetal1 to the other side's strap."""
    middle = snap((strap[0] + strap[1]) / 2)
    low, high = side + 1.64, side + 3.54
    centre = (low + high) / 2
    rect(top, "topmetal1", x + middle - 1.9, y + low, x + middle + 0.95, y + high)
    rect(top, "topvia1", x + middle - 1.26, y + centre - 0.21, x + middle - 0.84, y + centre + 0.21)
    rect(top, "metal5", x + middle - 1.36, y + side + 0.3, x + middle - 0.74, y + centre + 0.31)
    rect(top, "metal5", x + min(side, middle - 1.36), y + side, x + max(side, middle - 0.74), y + side + 0.6)
    rect(top, "topvia2", x + middle - 0.45, y + centre - 0.45, x + middle + 0.45, y + centre + 0.45)


def to_vss(x, y, side):
    """Bottom plate to the column's vss line on a Metal5 tab."""
    line = LINE_X["vss"]
    rect(top, "metal5", x + side - 0.5, y + 1.75, x + line + 0.25, y + 2.25)
    via(top, "via4", x + line, y + 2.0)


def dummy_short(x, y, side):
    """Top plate of a dummy down to its bottom plate, beside the MIM."""
    middle = round(side / 2, 3)
    rect(top, "topmetal1", x + middle - 0.82, y + side - 1.0, x + middle + 0.82, y + side + 1.75)
    rect(top, "metal5", x + middle - 0.31, y + side, x + middle + 0.31, y + side + 1.43)
    rect(top, "topvia1", x + middle - 0.21, y + side + 0.91, x + middle + 0.21, y + side + 1.33)


def bit_switch(x, y, side, bit, width):
    """The unit's own switch: drain up to the bottom plate, gate and source to their lines."""
    cell = unit_switch(width)
    place(top, cell, x + SW_X, y + SW_Y)
    pins = {net: (x + SW_X + px, y + SW_Y + py) for net, (px, py) in cell.pins.items()}
    dx, dy = pins["x"]
    vertical(top, "metal2", dx, dy, dy + 0.8)
    stack(top, dx, dy + 0.8, "metal2", "metal5")
    rect(top, "metal5", x + side - 0.5, dy + 0.55, dx + 0.25, dy + 1.05)
    gx, gy = pins["b"]
    line = x + LINE_X[f"b{bit}"]
    rect(top, "metal2", gx - 0.145, gy - 0.1, line + 0.145, gy + 0.1)
    stack(top, line, gy, "metal2", "metal4")
    sx, sy = pins["vss"]
    low = y + SW_Y - 1.4
    vertical(top, "metal2", sx, low, sy)
    line = x + LINE_X["vss"]
    rect(top, "metal2", sx - 0.1, low - 0.1, line + 0.145, low + 0.1)
    stack(top, line, low, "metal2", "metal4")


SIGNALS = ["v1p", "v1n", "x2p", "x2n", "v3p", "v3n", "x2ap", "x2an", "ap", "an", "bp", "bn"]
quiet = [net for net in PORTS if net not in SIGNALS]
quiet += sorted(({net for _, _, net, _ in stubs} | set(LINES)) - set(PORTS) - set(SIGNALS))
# Every signal track is flanked by quiet ones, so the differential nodes see
# wiring capacitance to ground rather than to each other. The array nets take
# the tracks nearest the row, four apart and six between arrays, so that each
# can carry a TopMetal1 strap along the row. A slot left without a quiet net
# stays empty.
# The section's other nodes carry the units' output currents along the row to
# the lead and to the ladder, so they are strapped as well.
STRAPPED = ARRAY_NETS + ["x2p", "x2n", "v3p", "v3n"]
slots = [quiet.pop(0)]
for i, net in enumerate(STRAPPED):
    # two more tracks between arrays than between the sides of one
    gap = ARRAY_PITCH - 1 + (2 if i % 2 else 0)
    slots += [net] + [quiet.pop(0) if quiet else None for _ in range(gap)]
for net in SIGNALS:
    if net not in STRAPPED:
        slots += [net, quiet.pop(0) if quiet else None]
slots += quiet
core_nets = [net for net in slots if net]
CORE_PITCH = 1.0
core_base = max(cell.height for cell, _ in row) + 2.0
core_track = {net: core_base + i * CORE_PITCH for i, net in enumerate(slots) if net}
core_top = core_base + len(slots) * CORE_PITCH
# The collectors of one array lie side by side between two vss shields, so
# that each side sees its own array's other side and a shield, never another
# array, whose coupling would tie the master to the section.
collector_top, shield_top = {}, []
level = core_top + 6.0
for net in [None] + ARRAY_NETS[::-1]:
    if net is None or net in [n for _, n, _, _ in ARRAYS.values()]:
        shield_top.append(level + SHIELD_W)
        level += SHIELD_W + COLLECTOR_GAP
    if net:
        collector_top[net] = level + COLLECTOR_W
        level += COLLECTOR_W + COLLECTOR_GAP
shield_top.append(level + SHIELD_W)
grid_base = level + SHIELD_W + COLLECTOR_GAP + 0.6
grid_top = grid_base + (ROWS + 1) * SLOT_Y + SIDE

grid_width = (COLUMNS + 2) * COLUMN_WIDTH
x0 = snap((row_width - grid_width) / 2)
column_x = [x0 + column * COLUMN_WIDTH for column in range(COLUMNS + 2)]
reach = {net: [] for net in core_nets}
crossing = []  # Metal4 lines across the core channel
vss_lines = []
strap_extent = {net: [] for net in ARRAY_NETS}
for column, x in enumerate(column_x):
    straps = strap_sides(column)
    for row_index in range(ROWS + 2):
        side, top_net, bottom_net = grid[(row_index, column)]
        y = grid_base + row_index * SLOT_Y
        place(top, unit(side), x, y)
        if top_net == "vss":
            dummy_short(x, y, side)
        else:
            top_landing(x, y, side, straps[top_net])
        if bottom_net == "vss":
            to_vss(x, y, side)
        elif bottom_net in straps:
            bottom_island(x, y, side, straps[bottom_net])
        else:
            array, bit = bottom_net.split("_x")
            bit_switch(x, y, side, int(bit[0]), unit_switch_width(ARRAYS[array][3]))
    # the lines run down across the collectors to their tracks
    for net in LINES if straps else ["vss"]:
        vertical(top, "metal4", x + LINE_X[net], core_track[net], grid_top)
        via(top, "via3", x + LINE_X[net], core_track[net])
        reach[net].append(x + LINE_X[net])
        crossing.append(x + LINE_X[net])
    vss_lines.append(x + LINE_X["vss"])
    for net, (x1, x2) in straps.items():
        bottom = collector_top[net] - COLLECTOR_W
        rect(top, "topmetal2", x + x1, bottom, x + x2, grid_top)
        via_array(top, "topvia2", 0.9, 2.0, x + x1 + 0.5, bottom + 0.5, x + x2 - 0.5, collector_top[net] - 0.5)
        strap_extent[net] += [x + x1, x + x2]

# ---------------------------------------------------------------- array feeds
# Each collector is fed from the middle of the grid: a TopMetal2 feed comes
# down between the straps of two central columns, clear of their gate lines,
# and lands on its net's core track through wide stacks of vias. The p feeds
# lie left of the centre and the n feeds at the mirror places right of it.
FEED_GAP = {}
for i, (p, n, _, _) in enumerate(reversed(list(ARRAYS.values()))):
    FEED_GAP[p] = COLUMNS // 2 - 4 + i
    FEED_GAP[n] = COLUMNS // 2 + 4 - i
for level in shield_top:
    rect(top, "topmetal1", column_x[0], level - SHIELD_W, column_x[-1] + COLUMN_WIDTH, level)
    for line in vss_lines:
        via(top, "via4", line, level - SHIELD_W / 2)
        rect(top, "metal5", line - 0.31, level - SHIELD_W / 2 - 0.31, line + 0.31, level - SHIELD_W / 2 + 0.31)
        rect(top, "topvia1", line - 0.21, level - SHIELD_W / 2 - 0.21, line + 0.21, level - SHIELD_W / 2 + 0.21)
feed_x = {}
for net in ARRAY_NETS:
    rect(top, "topmetal1", min(strap_extent[net]) - 0.5, collector_top[net] - COLLECTOR_W,
         max(strap_extent[net]) + 0.5, collector_top[net])
    middle = snap(column_x[FEED_GAP[net]] + (STRAPS[1][1] + COLUMN_WIDTH + STRAPS[0][0]) / 2)
    x1, x2 = middle - FEED_W / 2, middle + FEED_W / 2
    y = core_track[net]
    rect(top, "topmetal2", x1, y - 1.0, x2, collector_top[net])
    via_array(top, "topvia2", 0.9, 2.0, x1 + 0.5, collector_top[net] - COLLECTOR_W + 0.5, x2 - 0.5,
              collector_top[net] - 0.5)
    rect(top, "topmetal1", x1, y - 0.95, x2, y + 0.95)
    via_array(top, "topvia2", 0.9, 2.0, x1 + 0.5, y - 0.45, x2 - 0.5, y + 0.45)
    via_array(top, "topvia1", 0.42, 0.84, x1 + 0.42, y - 0.21, x2 - 0.42, y + 0.21)
    for metal in ("metal3", "metal4", "metal5"):
        rect(top, metal, x1, y - 0.32, x2, y + 0.32)
    via_array(top, "via3", 0.19, 0.41, x1 + 0.1, y - 0.32, x2 - 0.1, y + 0.32)
    via_array(top, "via4", 0.19, 0.41, x1 + 0.1, y - 0.32, x2 - 0.1, y + 0.32)
    feed_x[net] = middle
    reach[net] += [x1, x2]

# ---------------------------------------------------------------- core channel
for px, py, net, metal in stubs:
    vertical(top, metal, px, py, core_track[net])
    via(top, "via2", px, core_track[net])
    reach[net].append(px)

# Each strapped net's track is shunted by a TopMetal1 strap from its feed to its
# farthest stub, joined to the track through a stack of vias beside every stub,
# clear of the gate lines that cross the channel on Metal4.
STACK = 5.0


def clear(x1, x2, feed):
    lines = all(line + 0.31 <= x1 or line - 0.31 >= x2 for line in crossing)
    return lines and (feed is None or feed + FEED_W / 2 + 0.5 <= x1 or feed - FEED_W / 2 - 0.5 >= x2)


def row_stack(net, px):
    y = core_track[net]
    for shift in sorted((0.5 * k for k in range(-30, 31)), key=abs):
        x1 = snap(px - STACK / 2 + shift)
        if clear(x1, x1 + STACK, feed_x.get(net)):
            break
    else:
        raise SystemExit(f"no room for the stack of {net} at {px:.1f}")
    x2 = x1 + STACK
    for metal in ("metal3", "metal4", "metal5"):
        rect(top, metal, x1, y - 0.32, x2, y + 0.32)
    via_array(top, "via3", 0.19, 0.41, x1 + 0.1, y - 0.32, x2 - 0.1, y + 0.32)
    via_array(top, "via4", 0.19, 0.41, x1 + 0.1, y - 0.32, x2 - 0.1, y + 0.32)
    via_array(top, "topvia1", 0.42, 0.84, x1 + 0.42, y - 0.21, x2 - 0.42, y + 0.21)
    return x1, x2


for net in STRAPPED:
    ends = [feed_x[net] - FEED_W / 2, feed_x[net] + FEED_W / 2] if net in feed_x else []
    # stubs closer than a stack share one
    groups = []
    for px in sorted(px for px, _, stub_net, _ in stubs if stub_net == net):
        if groups and px - groups[-1][0] < STACK + 1.0:
            groups[-1].append(px)
        else:
            groups.append([px])
    for group in groups:
        ends += row_stack(net, (group[0] + group[-1]) / 2)
    rect(top, "topmetal1", min(ends), core_track[net] - 1.15, max(ends), core_track[net] + 1.15)
    reach[net] += ends
for net in core_nets:
    xs = reach[net] or [-2.0]
    x1, x2 = min(xs) - 0.145, max(max(xs) + 0.145, min(xs) + 1.0)
    rect(top, "metal3", x1, core_track[net] - 0.1, x2, core_track[net] + 0.1)
    if net in PORTS:
        # vcn reaches no device of the core, so it is only a labelled stub
        # an array net's port is its feed, where the array's resistance is counted from
        px = feed_x.get(net, x1 + 0.2)
        rect(top, "metal3.pin", px - 0.2, core_track[net] - 0.1, px + 0.2, core_track[net] + 0.1)
        top.shapes(layer["metal3.text"]).insert(db.DText(net, db.DTrans(px, core_track[net])))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
if PICTURE:
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(OUT, True)
    view.load_layer_props(os.path.join(KLAYOUT, "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(PICTURE, 1400, 300)
box = top.dbbox()
print(f"core: {box.width():.1f} x {box.height():.1f} um, {len(grid)} unit slots, {len(row)} row cells")
