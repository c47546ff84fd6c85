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


# ---------------------------------------------------------------- gm unit
# ports in track order, the differential pairs kept apart
GM_PORTS = ["inp", "vcmfb", "inn", "vbn", "outp", "vcp", "outn", "vdd", "vss"]
# The tail is drawn as two halves of 15 fingers, one in each tier.
gm = leaf("gm", GM_PORTS, [[
    nmos(20, 1, 4, "d1", "inp", "s1"), nmos(20, 1, 4, "d2", "inn", "s2"),
    nmos(20, 1, 4, "outn", "g1", "d1"), nmos(20, 1, 4, "outp", "g2", "d2"),
    nmos(20, 1, 4, "g1", "d1", "s1"), nmos(20, 1, 4, "g2", "d2", "s2"),
    nmos(30, 1, 15, "tail", "vbn", "vss"),
]], [[
    nmos(30, 1, 15, "tail", "vbn", "vss"),
], [
    pmos(0.6, 0.5, 1, "g1", "vcmfb", "a1"), pmos(0.6, 0.5, 1, "g2", "vcmfb", "a2"),
    pmos(8, 0.5, 2, "b1", "vcmfb", "a1"), pmos(8, 0.5, 2, "b2", "vcmfb", "a2"),
    pmos(20, 1, 4, "outn", "vcp", "b1"), pmos(20, 1, 4, "outp", "vcp", "b2"),
], [
    Res(1, 22, "s1", "tail"), Res(1, 22, "s2", "tail"),
    Res(1, 20, "vdd", "a1"), Res(1, 20, "vdd", "a2"),
]])

# ---------------------------------------------------------------- CMFB amplifier
# The 75 um replica resistor is drawn as three series segments to keep the leaf low.
CMFB_PORTS = ["outp", "vcm", "outn", "vcmfb", "vbn", "vdd", "vss"]
cmfb = leaf("cmfb", CMFB_PORTS, [[
    nmos(4, 1, 2, "ta", "vbn", "vss"),
    nmos(1, 5, 1, "vdd", "outp", "ta"), nmos(1, 5, 1, "vcmfb", "vcm", "ta"),
    nmos(3, 1, 1, "vcmfb", "vbn", "vss"),
]], [[
    nmos(4, 1, 2, "tb", "vbn", "vss"),
    nmos(1, 5, 1, "vdd", "outn", "tb"), nmos(1, 5, 1, "vcmfb", "vcm", "tb"),
], [
    pmos(2.2, 0.5, 1, "vcmfb", "vcmfb", "ad"),
], [
    Res(1, 25, "vdd", "r1"), Res(1, 25, "r1", "r2"), Res(1, 25, "r2", "ad"),
]])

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
    "c1": ("v1p", "v1n", 9.25, 64.9),
    "cl2": ("x2ap", "x2an", 8.94, 60.7),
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


PLANS = {"c1": pieces("c1", 11, 4.91), "ca": pieces("ca", 10, 6.96),
         "cl2": pieces("cl2", 10, 7.98), "cb": pieces("cb", 12, None)}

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
slots = [quiet.pop(0)]
for i, net in enumerate(ARRAY_NETS):
    # two more tracks between arrays than between the sides of one
    gap = ARRAY_PITCH - 1 + (2 if i % 2 else 0)
    slots += [net] + [quiet.pop(0) if quiet else None for _ in range(gap)]
for net in SIGNALS:
    if net not in ARRAY_NETS:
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

# Each array net's track is shunted by a TopMetal1 strap from its feed to its
# farthest stub, joined to the track through a stack of vias beside every stub,
# clear of the gate lines that cross the channel on Metal4.
STACK = 5.0


def clear(x1, x2):
    return all(line + 0.31 <= x1 or line - 0.31 >= x2 for line in crossing)


def row_stack(net, px):
    y = core_track[net]
    for shift in sorted((0.5 * k for k in range(-30, 31)), key=abs):
        x1 = snap(px - STACK / 2 + shift)
        if clear(x1, x1 + STACK):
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


for net in ARRAY_NETS:
    ends = [feed_x[net] - FEED_W / 2, feed_x[net] + FEED_W / 2]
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
