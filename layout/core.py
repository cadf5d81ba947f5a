import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(kit, "python"), os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# device sizes in um, as in circuits/tia.sp, circuits/core.sp and circuits/integ_in.sp
SIZES = {
    "Q1": {"Nx": 4},
    "Q2": {"Nx": 2},
    "Q3": {"Nx": 2},
    "DF": {"Nx": 2},
    "D2": {"Nx": 1},
    "D1": {"Nx": 1},
    "QK": {"Nx": 1},
    "RC": {"w": 2, "l": 4.4},
    "RCF": {"w": 2, "l": 0.8},
    "RF": {"w": 1, "l": 11.7},
    "RK1": {"w": 0.5, "l": 31},
    "RK2": {"w": 0.5, "l": 163},
    "CF": {"w": 3.5, "l": 3.5},
    "CC": {"w": 18, "l": 18},
    "MF": {"w": 20, "l": 1, "ng": 4, "m": 12},
    "MB1": {"w": 20, "l": 1, "ng": 4, "m": 1},
    "MB2": {"w": 40, "l": 1, "ng": 8, "m": 1},
    "MB3": {"w": 40, "l": 1, "ng": 8, "m": 1},
    "CIN": {"w": 18, "l": 18},
    "RREF": {"w": 1, "l": 19},
    "CREF": {"w": 20, "l": 20},
    "RP": {"w": 0.5, "l": 19},
    "RN": {"w": 0.5, "l": 19},
    "UNIT": {"Nx": 1},
}
UNITS = 128
COLUMNS = 16

# resistors longer than this are drawn as straight segments in series
SEGMENT = 21.0
# transistors with m copies are drawn as this many multi-finger devices
MF_PARTS = 2

LAYERS = {
    "M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0),
    "V1": (19, 0), "V2": (29, 0), "V3": (49, 0), "V4": (66, 0), "TV1": (125, 0),
    "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "TGO": (44, 0),
}
TEXT = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M4": (50, 25)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
VIAS = ["V1", "V2", "V3", "V4", "TV1"]

TRACK = 0.4
PITCH = 1.0
STUB = 0.3
PAD = 0.42
GAP = 1.2
STACK = 8.0
GLOBAL = {"VDDSW", "VSS", "VBN", "VREF"}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")


def nm(value):
    return int(round(value * 1000))


def um(value):
    return f"{value:g}u"


def grid(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(grid, (x1, y1, x2, y2))
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, size):
    x, y = grid(x), grid(y)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(pya.Text(text, nm(x), nm(y)))


def via(x, y, lower, upper):
    x, y = grid(x), grid(y)
    for level in range(METALS.index(lower), METALS.index(upper)):
        if VIAS[level] == "TV1":
            square("M5", x, y, 1.0)
            square("TV1", x, y, 0.42)
            square("TM1", x, y, 1.7)
        else:
            square(METALS[level], x, y, PAD)
            square(VIAS[level], x, y, 0.19)
            square(METALS[level + 1], x, y, PAD)


def shapes_of(cell, layer, shift):
    found = []
    iterator = cell.begin_shapes_rec(layout.layer(*layer))
    while not iterator.at_end():
        found.append(iterator.shape().dbbox().transformed(iterator.dtrans()).transformed(shift))
        iterator.next()
    return found


def place(pcell, params, x, y):
    """Places a PCell with the centre of its bounding box at (x, y)."""
    cell = layout.create_cell(pcell, "SG13_dev", params)
    bounds = cell.dbbox()
    shift = pya.DTrans(grid(x - bounds.center().x), grid(y - bounds.center().y))
    top.insert(pya.DCellInstArray(cell.cell_index(), shift))
    found = {name: shapes_of(cell, LAYERS[name], shift) for name in ("M1", "M2", "M5", "TM1", "GatPoly")}
    found["pins"] = shapes_of(cell, (8, 2), shift)
    return found, bounds.transformed(shift)


class Side:
    """One TIA's frame: local x runs outward from the axis, so both TIAs are drawn by the same code."""

    def __init__(self, sign, prefix, nets):
        self.sign, self.prefix, self.nets = sign, prefix, nets

    def x(self, local):
        return self.sign * local

    def net(self, role):
        if role in GLOBAL:
            return role
        return self.nets.get(role, self.prefix + role)


class Router:
    """Horizontal Metal4 tracks in bands, reached by vertical Metal3 stubs and risers."""

    def __init__(self):
        self.slots, self.spans, self.wires = {}, {}, []

    def band(self, name, y, roles):
        self.slots[name] = {role: y + index * PITCH for index, role in enumerate(roles)}
        return y + len(roles) * PITCH

    def track(self, band, role, net, x):
        low, high = self.spans.get((band, role, net), (x, x))
        self.spans[(band, role, net)] = (min(low, x), max(high, x))

    def stub(self, net, band, role, x, y):
        """A Metal3 stub from a Metal3 pad at (x, y) to the track."""
        y_track = self.slots[band][role]
        square("M3", x, y, PAD)
        box("M3", x - STUB / 2, y, x + STUB / 2, y_track)
        via(x, y_track, "M3", "M4")
        self.wires.append((net, metal3(x, y, y_track)))
        self.track(band, role, net, x)

    def clear(self, net, band, role, x, y):
        mine = metal3(x, y, self.slots[band][role])
        return all(net2 == net or apart(mine, theirs) for net2, theirs in self.wires)

    def riser(self, net, role, x, bands):
        ys = [self.slots[band][role] for band in bands]
        box("M3", x - STUB / 2, min(ys), x + STUB / 2, max(ys))
        for band in bands:
            via(x, self.slots[band][role], "M3", "M4")
            self.track(band, role, net, x)
        self.wires.append((net, metal3(x, min(ys), max(ys))))

    def finish(self):
        for (band, role, net), (low, high) in self.spans.items():
            y = self.slots[band][role]
            box("M4", low - PAD / 2, y - TRACK / 2, high + PAD / 2, y + TRACK / 2)
        for (band, role, net), (low, high) in self.spans.items():
            for (band2, role2, net2), (low2, high2) in self.spans.items():
                if (band, role) == (band2, role2) and net < net2 and low2 < high + 1 and low < high2 + 1:
                    raise SystemExit(f"tracks of {net} and {net2} overlap in band {band}")
        for index, (net, mine) in enumerate(self.wires):
            for net2, theirs in self.wires[index + 1:]:
                if net2 != net and not apart(mine, theirs):
                    raise SystemExit(f"Metal3 of {net} and {net2} collide near {mine[0].center()}")


def metal3(x, y, y_track):
    return [pya.DBox(x - STUB / 2, min(y, y_track), x + STUB / 2, max(y, y_track)),
            pya.DBox(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2),
            pya.DBox(x - PAD / 2, y_track - PAD / 2, x + PAD / 2, y_track + PAD / 2)]


def apart(first, second):
    return all(not one.enlarged(0.22, 0.22).overlaps(other) for one in first for other in second)


router = Router()


# devices, each returning its terminals as Metal3 anchor points

def put(pcell, params, side, x, bottom):
    """Places a device with its lower edge at bottom and its centre at local x."""
    cell = layout.create_cell(pcell, "SG13_dev", params)
    bounds = cell.dbbox()
    return place(pcell, params, side.x(x), bottom + bounds.height() / 2)


def width_of(pcell, params):
    return layout.create_cell(pcell, "SG13_dev", params).dbbox().width()


def draw_npn(side, nx, x, bottom, band, roles):
    found, bounds = put("npn13G2", {"Nx": nx}, side, x, bottom)
    collector, base = sorted(found["pins"], key=lambda pin: -pin.center().y)
    emitter = found["M2"][0]
    centre = emitter.center().x
    offsets = {"C": -0.65, "E": 0.0, "B": 0.65}
    for terminal, role in zip("CBE", roles):
        x_term = centre + side.sign * offsets[terminal]
        if terminal == "C":
            y = collector.top + 0.5
            box("M1", x_term - 0.21, collector.top - 0.05, x_term + 0.21, y + 0.21)
            layer = "M1"
        elif terminal == "B":
            y = base.bottom - 0.5
            box("M1", x_term - 0.21, y - 0.21, x_term + 0.21, base.bottom + 0.05)
            layer = "M1"
        else:
            y, layer = emitter.center().y, "M2"
        via(x_term, y, layer, "M3")
        router.stub(side.net(role), band, role, x_term, y)
    return bounds


def draw_resistor(side, w, l, x, bottom, band, high, low, spread=0.3):
    found, bounds = put("rppd", {"w": um(w), "l": um(l)}, side, x, bottom)
    heads = sorted(found["pins"], key=lambda pin: -pin.center().y)
    centre = heads[0].center().x
    for head, role, offset in ((heads[0], high, -spread), (heads[1], low, spread)):
        if role is None:
            continue
        x_term = centre + side.sign * offset
        via(x_term, head.center().y, "M1", "M3")
        router.stub(side.net(role), band, role, x_term, head.center().y)
    return bounds, heads


def draw_chain(side, parts, x, bottom, band, roles):
    """Series segments (w, l) joined alternately at the top and the bottom; roles name the nodes, 0 being the chain's start."""
    heads, start = [], x
    for w, length in parts:
        found, bounds = put("rppd", {"w": um(w), "l": um(length)}, side, x + w / 2 + 0.2, bottom)
        heads.append(sorted(found["pins"], key=lambda pin: pin.center().y))
        x += w + 1.0
    for index in range(len(heads) - 1):
        end = 1 - index % 2
        first, second = heads[index][end], heads[index + 1][end]
        box("M1", min(first.left, second.left), min(first.bottom, second.bottom),
            max(first.right, second.right), max(first.top, second.top))
    for node, role in roles.items():
        if node == 0:
            head = heads[0][0]
        elif node < len(heads):
            head = heads[node][1 - (node - 1) % 2]
        else:
            head = heads[-1][(len(heads) - 2) % 2]
        via(head.center().x, head.center().y, "M1", "M3")
        router.stub(side.net(role), band, role, head.center().x, head.center().y)
    return x - start + 0.4


def segments(name):
    w, length = SIZES[name]["w"], SIZES[name]["l"]
    count = -int(-length // SEGMENT)
    return [(w, length / count)] * count


def draw_mos(side, pcell, w, l, ng, x, bottom, band, roles, fractions):
    found, bounds = put(pcell, {"w": um(w), "l": um(l), "ng": ng}, side, x, bottom)
    strips = sorted((strip for strip in found["M1"] if strip.height() > 1), key=lambda strip: strip.left)
    fingers = sorted(found["GatPoly"], key=lambda finger: finger.left)
    low, height = strips[0].bottom, strips[0].height()
    gate = max(finger.top for finger in fingers)

    # gate bar across the finger ends
    box("GatPoly", fingers[0].left, gate - 0.01, fingers[-1].right, gate + 0.6)
    box("M1", fingers[0].left, gate + 0.05, fingers[-1].right, gate + 0.55)
    for finger in fingers:
        for offset in (-0.25, 0.25):
            square("Cont", finger.center().x + offset, gate + 0.3, 0.16)
    box("TGO", bounds.left, bounds.bottom, bounds.right, gate + 0.95)
    if pcell == "pmosHV":
        box("NWell", bounds.left, bounds.bottom, bounds.right, gate + 0.95)

    # source and drain straps on Metal2
    straps = {"S": low + 0.25 * height, "D": low + 0.75 * height}
    for index, strip in enumerate(strips):
        y = straps["S" if index % 2 == 0 else "D"]
        box("M1", strip.center().x - 0.15, y - PAD / 2, strip.center().x + 0.15, y + PAD / 2)
        square("V1", strip.center().x, y, 0.19)
    for y in straps.values():
        box("M2", strips[0].center().x - 0.3, y - 0.3, strips[-1].center().x + 0.3, y + 0.3)
    anchors = {"S": (straps["S"], "M2"), "D": (straps["D"], "M2"), "G": (gate + 0.3, "M1")}
    span = strips[-1].center().x - strips[0].center().x
    for terminal, role in zip("DGS", roles):
        y, layer = anchors[terminal]
        local = strips[0].center().x if side.sign > 0 else strips[-1].center().x
        wanted = local + side.sign * fractions[terminal] * span
        places = [strips[0].center().x + step * 0.35 for step in range(int(span / 0.35) + 1)]
        places.sort(key=lambda place: abs(place - wanted))
        x_term = next(place for place in places if router.clear(side.net(role), band, role, place, y))
        via(x_term, y, layer, "M3")
        router.stub(side.net(role), band, role, x_term, y)
    return pya.DBox(bounds.left, bounds.bottom, bounds.right, gate + 0.95)


def draw_cap(side, w, l, x, bottom, band, top_role, bottom_role, up=True):
    found, bounds = put("cmim", {"w": um(w), "l": um(l)}, side, x, bottom)
    plate, top_plate = found["M5"][0], found["TM1"][0]
    centre = plate.center().x
    spread = 1.1 if w < 10 else 3.0
    direction = 1 if up else -1
    edge = plate.top if up else plate.bottom
    y = edge + direction * 1.3
    x_top = centre - side.sign * min(spread, top_plate.width() / 2 - 0.85)
    x_bottom = centre + side.sign * spread
    box("TM1", x_top - 0.85, (top_plate.top if up else top_plate.bottom) - direction * 0.5, x_top + 0.85, y + direction * 0.85)
    box("M5", x_bottom - 0.3, edge - direction * 0.1, x_bottom + 0.3, y + direction * 0.3)
    via(x_top, y, "M3", "TM1")
    via(x_bottom, y, "M3", "M5")
    router.stub(side.net(top_role), band, top_role, x_top, y)
    router.stub(side.net(bottom_role), band, bottom_role, x_bottom, y)
    return bounds


def draw_tap(pcell, side, x, y, band, role, params=None, centre=None):
    """A tap centred at (x, centre or y), with its stub to the track from (x, y)."""
    found, bounds = place(pcell, params or {}, side.x(x), y if centre is None else centre)
    square("M1", side.x(x), y, 0.6)
    via(side.x(x), y, "M1", "M3")
    router.stub(side.net(role), band, role, side.x(x), y)
    return bounds


# integrator input pair in common centroid, with a ring of dummies

pitch_x, pitch_y = 6.7, 7.11
# collector and base track heights from a unit's emitter; the wide gap keeps the two
# sides' base tracks apart, since their coupling counts twice for a differential signal
INNER, OUTER = 1.75, 2.95
count = COLUMNS + 2
rows = UNITS * 2 // COLUMNS + 2
unit = {"Nx": SIZES["UNIT"]["Nx"]}
emitters = {}


def offsets(row):
    """Track heights of the two sides above and below a row, swapped on alternate rows so both sides load alike."""
    return {"P": INNER, "N": OUTER} if row % 2 == 0 else {"P": OUTER, "N": INNER}


def bases(row):
    """Base track depths: the inner side's track runs over the row's emitter line, far from the other side's."""
    return {side: 0.0 if offset == INNER else OUTER for side, offset in offsets(row).items()}


for row in range(rows):
    for column in range(count):
        found, bounds = place("npn13G2", unit, (column - (count - 1) / 2) * pitch_x, row * pitch_y)
        emitter = found["M2"][0].center()
        collector, base = sorted(found["pins"], key=lambda pin: -pin.center().y)
        emitters[row, column] = emitter
        active = 0 < row < rows - 1 and 0 < column < count - 1
        if not active:
            box("M1", emitter.x - 0.15, base.bottom, emitter.x + 0.15, collector.top)
        else:
            side = "P" if (row + column) % 2 == 0 else "N"
            y_collector = emitter.y + offsets(row)[side]
            y_base = emitter.y - offsets(row)[side]
            box("M1", emitter.x - 0.15, collector.top - 0.05, emitter.x + 0.15, y_collector + 0.21)
            box("M1", emitter.x - 0.15, y_base - 0.21, emitter.x + 0.15, base.bottom + 0.05)
            square("V1", emitter.x, y_collector, 0.19)
            via(emitter.x, y_base, "M1", "M4")
            box("M4", emitter.x - 0.15, y_base, emitter.x + 0.15, emitter.y - bases(row)[side])
        square("V2", emitter.x, emitter.y, 0.19)

left = emitters[0, 0].x - pitch_x / 2 - 0.8
right = emitters[0, count - 1].x + pitch_x / 2 + 0.8
spines = {"E": (left, right), "C": (left - 1.2, right + 1.2), "B": (left - 2.4, right + 2.4)}
first, last = emitters[1, 1].x, emitters[1, count - 2].x
for row in range(rows):
    y = emitters[row, 0].y
    box("M3", left, y - 0.25, right, y + 0.25)
    if 0 < row < rows - 1:
        # base tracks on Metal4, well above the emitter and substrate
        for terminal, sign, metal, cut, depth in (("C", 1, "M2", "V2", offsets(row)), ("B", -1, "M4", "V3", bases(row))):
            low, high = spines[terminal]
            for offset, x1, x2 in ((depth["P"], low - 0.21, last + 0.3), (depth["N"], first - 0.3, high + 0.21)):
                box(metal, x1, y + sign * offset - 0.15, x2, y + sign * offset + 0.15)
            square(cut, low, y + sign * depth["P"], 0.19)
            square(cut, high, y + sign * depth["N"], 0.19)
    if 0 < row < rows - 2:
        # emitter line between the rows keeps each row's collector tracks off the next row's base tracks
        y_shield = grid(y + pitch_y / 2)
        box("M2", left - 0.21, y_shield - 0.15, right + 0.21, y_shield + 0.15)
        square("V2", left, y_shield, 0.19)
        square("V2", right, y_shield, 0.19)
bottom, top_row = emitters[0, 0].y, emitters[rows - 1, 0].y
box("M3", left - 0.3, bottom, left + 0.3, top_row)
box("M3", right - 0.3, bottom, right + 0.3, top_row)
for terminal in "CB":
    sign = 1 if terminal == "C" else -1
    for x in spines[terminal]:
        ends = [emitters[row, 0].y + sign * depth for row in (1, rows - 2) for depth in (0.0, INNER, OUTER)]
        box("M3", x - 0.3, min(ends) - 0.3, x + 0.3, max(ends) + 0.3)
label("M3", "E", left, bottom)
label("M3", "CP", spines["C"][0], emitters[1, 0].y + offsets(1)["P"])
label("M3", "CN", spines["C"][1], emitters[1, 0].y + offsets(1)["N"])
array_top = bounds.top

# substrate ties along the top of the array
signal = Side(-1, "S_", {"IN": "IN", "OUT": "VDATA"})
dummy = Side(1, "D_", {"IN": "INJ", "OUT": "VDUMMY"})
y_tap = array_top + 1.0
box("M1", left, y_tap - 0.3, right, y_tap + 0.3)
for index in range(int((right - left) // 10) + 1):
    place("ptap1", {}, left + 0.5 + index * 10, y_tap)

y = router.band("3", y_tap + 3.0, ["VSS", "OUT", "VREF"])
via(0, y_tap, "M1", "M3")
router.stub("VSS", "3", "VSS", 0, y_tap)

# base resistors beside the spines, bottom heads onto the base spines
for side, name in ((signal, "RP"), (dummy, "RN")):
    x_local = spines["B"][1] + 1.5
    role = "OUT" if side is signal else "VREF"
    bounds, heads = draw_resistor(side, SIZES[name]["w"], SIZES[name]["l"], x_local, array_top - 24, "3", role, None)
    head = heads[1]
    spine = spines["B"][0 if side is signal else 1]
    via(head.center().x, head.center().y, "M1", "M2")
    box("M2", head.center().x, head.center().y - 0.21, spine - side.sign * 0.21, head.center().y + 0.21)
    square("V2", spine, head.center().y, 0.19)

# row C: cascode bypass, clamp divider and, beside the dummy, the filter and input twin
y_rowc = y + 2.5
caps = max(SIZES[name]["l"] for name in ("CC", "CREF", "CIN")) + 1.2
chain = max(length for w, length in segments("RK1") + segments("RK2")) + 0.9
y = router.band("2", y_rowc + max(caps + 2.6, chain + 1.0), ["VSS", "VCAS", "VK", "IN", "OUT", "VREF"])
extent = {}
for side in (signal, dummy):
    x = 1.5
    cc = SIZES["CC"]
    draw_cap(side, cc["w"], cc["l"], x + cc["w"] / 2 + 0.6, y_rowc, "2", "VCAS", "VSS")
    x += cc["w"] + 1.2 + GAP
    upper, lower = segments("RK1"), segments("RK2")
    nodes = {0: "VCAS", len(upper): "VK", len(upper) + len(lower): "VSS"}
    x += draw_chain(side, upper + lower, x, y_rowc, "2", nodes) + GAP
    if side is dummy:
        rref = SIZES["RREF"]
        draw_resistor(side, rref["w"], rref["l"], x + 0.7, y_rowc, "2", "OUT", "VREF")
        x += 1.4 + GAP
        for name, role in (("CREF", "VREF"), ("CIN", "IN")):
            cap = SIZES[name]
            draw_cap(side, cap["w"], cap["l"], x + cap["w"] / 2 + 0.6, y_rowc, "2", role, "VSS")
            x += cap["w"] + 1.2 + GAP
    extent[side] = x

y_rowb = y + 1.5
mf = SIZES["MF"]
part = {"w": mf["w"] * mf["m"] / MF_PARTS, "l": mf["l"], "ng": mf["ng"] * mf["m"] // MF_PARTS}
nmos_width = width_of("nmosHV", {"w": um(part["w"]), "l": um(part["l"]), "ng": part["ng"]})
y = router.band("1", y_rowb + (MF_PARTS * STACK + 1.0), ["VSS", "VDDSW", "VBN", "IN", "C1", "OUT", "VCAS", "DM",
                                                      "COLD", "COLF", "FB", "VK", "PB"])

# row A: gain stage, cascode, follower, feedback and clamp
y_rowa = y + 1.5
for side in (signal, dummy):
    x = 1.5
    for name, kind, roles in (("Q1", "npn", ("C1", "IN", "VSS")), ("Q2", "npn", ("OUT", "VCAS", "C1")),
                              ("RC", "res", ("VDDSW", "OUT")), ("Q3", "npn", ("COLF", "OUT", "FB")),
                              ("RCF", "res", ("COLD", "COLF")), ("DF", "npn", ("VDDSW", "VDDSW", "COLD")),
                              ("RF", "res", ("FB", "IN")), ("CF", "cap", ("FB", "IN")), ("QK", "npn", ("IN", "VK", "FB")),
                              ("D2", "npn", ("VCAS", "VCAS", "DM")), ("D1", "npn", ("DM", "DM", "VSS"))):
        size = SIZES[name]
        if kind == "npn":
            width = width_of("npn13G2", size)
            draw_npn(side, size["Nx"], x + width / 2, y_rowa, "1", roles)
        elif kind == "res":
            width = size["w"] + 0.4
            draw_resistor(side, size["w"], size["l"], x + width / 2, y_rowa, "1", *roles)
        else:
            width = size["w"] + 1.2
            draw_cap(side, size["w"], size["l"], x + width / 2, y_rowa + 3.0, "1", *roles, up=False)
        x += width + GAP
    extent[side] = max(extent[side], x)

# Every part of the follower sinks' N+ active must lie within 20 um of a substrate tie
# (the kit's rule LU.b), and the stack is 34 um wide: a ptap1 column runs up each side
# of it and a ptap1 strip across its top, joined on Metal1, so no part lies more than
# 15 um from a tie.
TIE = 0.78
TIE_SPACE = 0.6

# row B: follower sinks, bias mirror and cascode source, with their ties
for side in (signal, dummy):
    x = 1.5
    lane_left = x + 0.42
    x += 0.84 + GAP
    stack = []
    for index in range(MF_PARTS):
        shift = 0.1 * index + 0.05 if index < MF_PARTS - 1 else 0.55
        fractions = {"S": shift, "D": shift + 0.1, "G": shift + 0.2}
        stack.append(draw_mos(side, "nmosHV", part["w"], part["l"], part["ng"], x + nmos_width / 2,
                              y_rowb + (MF_PARTS - 1 - index) * STACK, "1", ("FB", "VBN", "VSS"), fractions))
    x += nmos_width + GAP
    lane_right = x + 0.42
    x += 0.84 + GAP
    y_strip = max(part_box.top for part_box in stack) + TIE_SPACE + TIE / 2
    # columns from the row's foot (their pSD edge) to the strip's top
    height = grid(y_strip + TIE / 2 - y_rowb - 0.03)
    for lane in (lane_left, lane_right):
        draw_tap("ptap1", side, lane, y_rowb + 1.0, "1", "VSS", {"w": um(TIE), "l": um(height)},
                 centre=y_rowb + 0.03 + height / 2)
    strip_left, strip_right = lane_left + TIE / 2 + TIE_SPACE, lane_right - TIE / 2 - TIE_SPACE
    place("ptap1", {"w": um(grid(strip_right - strip_left)), "l": um(TIE)}, side.x((strip_left + strip_right) / 2), y_strip)
    box("M1", side.x(lane_left), y_strip - 0.3, side.x(lane_right), y_strip + 0.3)
    middle = {"D": 0.2, "G": 0.5, "S": 0.8}
    mb1 = SIZES["MB1"]
    params = {"w": um(mb1["w"]), "l": um(mb1["l"]), "ng": mb1["ng"]}
    width = width_of("nmosHV", params)
    draw_mos(side, "nmosHV", mb1["w"], mb1["l"], mb1["ng"], x + width / 2, y_rowb, "1", ("PB", "VBN", "VSS"), middle)
    x += width + 2.5
    well = x
    mb2 = SIZES["MB2"]
    width = width_of("pmosHV", {"w": um(mb2["w"]), "l": um(mb2["l"]), "ng": mb2["ng"]})
    draw_mos(side, "pmosHV", mb2["w"], mb2["l"], mb2["ng"], x + width / 2, y_rowb, "1", ("PB", "PB", "VDDSW"), middle)
    x += width + GAP
    draw_tap("ntap1", side, x + 0.74, y_rowb + 1.0, "1", "VDDSW", {"w": "1u", "l": "1u"})
    x += 1.48 + GAP
    mb3 = SIZES["MB3"]
    width = width_of("pmosHV", {"w": um(mb3["w"]), "l": um(mb3["l"]), "ng": mb3["ng"]})
    draw_mos(side, "pmosHV", mb3["w"], mb3["l"], mb3["ng"], x + width / 2, y_rowb, "1", ("VCAS", "PB", "VDDSW"), middle)
    x += width
    box("NWell", side.x(well), y_rowb, side.x(x), y_rowb + 6.4)
    extent[side] = max(extent[side], x + GAP)

# risers at the outer edges join a net's tracks in different bands
edge = max(extent.values()) + 1.0
for side, risers in ((signal, {"VSS": "123", "VCAS": "12", "VK": "12", "OUT": "13"}),
                     (dummy, {"VSS": "123", "VCAS": "12", "VK": "12", "OUT": "12", "IN": "12", "VREF": "23"})):
    for index, role in enumerate(("VSS", "VCAS", "VK", "OUT", "IN", "VREF")):
        if role in risers:
            router.riser(side.net(role), role, side.x(edge + index * 1.0), list(risers[role]))

router.finish()
for band, role, net in (("1", "VSS", "VSS"), ("1", "VDDSW", "VDDSW"), ("1", "VBN", "VBN"), ("1", "IN", "IN"),
                        ("1", "IN", "INJ"), ("1", "OUT", "VDATA"), ("3", "VREF", "VREF")):
    low, high = router.spans[band, role, net]
    label("M4", net, (low + high) / 2, router.slots[band][role])

layout.write(sys.argv[1])
