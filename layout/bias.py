import sys

import gdstk

from draw import (ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, RESISTOR_LAYERS, THICKGATEOX,
                  TOPMETAL1, TOPVIA1, Mos, box, label, mos_request, pcells, snap, tie_ring, via, write)

top = gdstk.Cell("bias")

# DEVICES
# Each transistor keeps the schematic's W, L and finger count. The mirrors from ibias share one
# finger, 7.7 by 10 um, two in series making a unit, and are drawn as rows of a PCell whose fingers
# belong to several devices. Every matched row has a dummy finger at each end.
UNIT_W, HALF_L = 7.7, 10
SIZES = {
    "nrow": ("nmosHV", 14 * UNIT_W, HALF_L, 14),
    "nstring": ("nmosHV", 12 * UNIT_W, HALF_L, 12),
    "ncasc": ("nmosHV", 10.7, 1, 2),
    "ncasc2": ("nmosHV", 13.4, 1, 2),
    "ncasc5": ("nmosHV", 2.7, 1, 1),
    "ndiode": ("nmosHV", 15.4, 2, 2),
    "ncd": ("nmosHV", 2.65, 5, 1),
    "nsense": ("nmosHV", 0.5, 8, 1),
    "nclamp": ("nmosHV", 2, 0.45, 1),
    "nsmall": ("nmosHV", 0.6, 0.45, 1),
    "pmirror": ("pmosHV", 7 * 14, 2, 14),
    "pmirror8": ("pmosHV", 7 * 10, 2, 10),
    "pcasc": ("pmosHV", 18.7, 0.5, 2),
    "pcd": ("pmosHV", 24.99, 5, 3),
    "pdiv": ("pmosHV", 20, 0.4, 2),
    "psense": ("pmosHV", 1, 1, 1),
    "pstart": ("pmosHV", 0.5, 2, 1),
    "pinv": ("pmosHV", 1.8, 0.4, 1),
    "psmall": ("pmosHV", 1, 0.4, 1),
}
kit = pcells("bias", {name: mos_request(kind, width, length, fingers)
                      for name, (kind, width, length, fingers) in SIZES.items()})
kit.update(pcells("bias", {
    "c36": {"pcell": "cmim", "params": {"w": "36u", "l": "36u"}},
    "c26": {"pcell": "cmim", "params": {"w": "26u", "l": "26u"}},
}))
kit.update(pcells("bias", {"segment": {"pcell": "rppd", "params": {"w": "0.5u", "l": "52.8u", "b": "0"}}},
                  RESISTOR_LAYERS))


# PINS
# Every terminal is a pin that a Metal3 vertical takes to its net's Metal4 bus in the nearest
# channel. A pin either sits at one x or may slide along a track or a gate bar.
class Pin:
    def __init__(self, net, level, y, low, high=None, drawn=None):
        self.net, self.level, self.y = net, level, y
        self.low, self.high = low, low if high is None else high
        self.drawn = drawn


pins = []


def add_pin(net, level, y, low, high=None, drawn=None):
    if net:
        pins.append(Pin(net, level, y, low, high, drawn))


def width_of(name):
    kind, width, length, fingers = SIZES[name]
    return fingers * (length + 0.38) + 0.3


def device(name, x, y, gates, strips, tracks=None, bottom=None, reach=1.5):
    """A PCell with its gate bars and, for a wide device, Metal2 tracks; every net becomes a pin."""
    kind, width, length, fingers = SIZES[name]
    per_finger = width / fingers
    bottom = bottom or next(gate for gate in gates if gate)
    mos = Mos(top, kit[name], x, y, length, per_finger, gates, strips, tracks or {}, bottom=bottom)
    for net, (start, end, level) in mos.bars.items():
        # The bar runs on past the device, so that its pin can slide clear of the strips' pins.
        box(top, METAL1, start - reach, level - 0.13, end + reach, level + 0.13)
        add_pin(net, 1, level, start - reach + 0.2, end + reach - 0.2)
    if tracks:
        for net, track_y in mos.tracks.items():
            box(top, METAL2, x - reach + 0.2, track_y - 0.25, mos.right + reach - 0.2, track_y + 0.25)
            add_pin(net, 2, track_y, x - reach + 0.4, mos.right + reach - 0.4)
    else:
        for k, net in enumerate(strips):
            add_pin(net, 1, y + per_finger / 2, mos.strip_x(k))
    return mos


# NMOS ARRAY
# Nine rows of three unit pairs in common centroid about the middle pair, which is the DAC's
# reference. The diode's four pairs surround it, and every other mirror takes pairs of places
# mirrored through the centre. A pair is four fingers, source half, drain half, drain half and source
# half, so it reads vss, middle, drain, middle, vss. The string of ten fingers in series that
# completes the diode is a tenth row. Its dummy at the ibias end has gate and source on vss, so it is
# a device of the schematic (xmnbsd) and not a shorted one.
ARRAY = [
    "2 7 3",
    "4 9 7",
    "3 2 9",
    "7 0 4",
    "0 5 0",
    "4 0 7",
    "9 2 3",
    "7 9 4",
    "3 9 2",
]
DRAINS = {"0": "ibias", "2": "nb2", "3": "nb3", "4": "nb4", "5": "nb5", "7": "nb7", "9": "nb9"}
MIDDLES = {unit: f"mb{unit}" for unit in DRAINS}
ROW = UNIT_W + 2.0
for index, places in enumerate(ARRAY):
    y = index * ROW
    strips = ["vss", "vss"]
    for unit in places.split():
        strips += [MIDDLES[unit], DRAINS[unit], MIDDLES[unit], "vss"]
    strips.append("vss")
    nets = list(dict.fromkeys(net for net in strips if net != "vss"))
    heights = [0.7 + 6.3 * k / len(nets) for k in range(len(nets) + 1)]
    tracks = dict(zip(nets + ["vss"], heights))
    device("nrow", 0, y, [None] + ["ibias"] * 12 + [None], strips, tracks, reach=0)
string_y = len(ARRAY) * ROW
chain = ["vss"] + [f"s{k}" for k in range(9, 0, -1)] + ["ibias"]
device("nstring", 0, string_y, [None] + ["ibias"] * 10 + [None], ["vss"] + chain + ["vss"],
       {"ibias": 2.0, "vss": 5.7}, reach=0)
ARRAY_RIGHT = width_of("nrow")

# TIES OF THE ARRAY
# A substrate tie between neighbouring rows and a ring round the array keep every N+ region within a
# few um of a tie (LU.b).
def tie_bar(x0, x1, y):
    """A substrate tie along x that joins a ring's sides at x0 and x1, contacts clear of the sides."""
    box(top, ACTIV, x0, y - 0.2, x1, y + 0.2)
    box(top, METAL1, x0 + 0.07, y - 0.13, x1 - 0.07, y + 0.13)
    box(top, PSD, x0 - 0.03, y - 0.23, x1 + 0.03, y + 0.23)
    count = int((x1 - x0 - 1.2) / 0.36)
    for index in range(count):
        along = x0 + 0.6 + 0.08 + index * 0.36
        box(top, CONT, along - 0.08, y - 0.08, along + 0.08, y + 0.08)


ring_a = (-1.6, -2.1, ARRAY_RIGHT + 1.6, string_y + UNIT_W + 1.3)
tie_ring(top, *ring_a, nwell=False)
for index in range(1, len(ARRAY) + 1):
    tie_bar(ring_a[0], ring_a[2], index * ROW - 1.0)
for low, high in ((ring_a[0] + 0.5, ring_a[0] + 30), (ring_a[2] - 30, ring_a[2] - 0.5)):
    add_pin("vss", 1, ring_a[3] - 0.2, low, high)


# CHANNELS
# One Metal4 bus a net, 0.8 um apart: the main channel above the array's ring, and an upper one
# between the NMOS row and the PMOS rows. Nets on both are linked by one vertical each.
MAIN_NETS = ["vss", "ibias", "nb2", "nb3", "nb4", "nb5", "nb7", "nb9", "mb0", "mb2", "mb3", "mb4", "mb5", "mb7",
             "mb9", "vbcn", "vbcp", "vbp", "vbp2", "cmref",
             "cmref2", "vbn", "vbn2", "idac", "sense", "pd", "pdb", "vdiv", "vcm", "vdd"]
UPPER_NETS = ["vdd", "vbcn", "vbp", "vbcp", "cmref", "vbp2", "cmref2", "vbn", "vbn2", "pd", "sense", "pdb", "idac",
              "vdiv", "pc1", "pc2", "pc4", "pc6", "pc7", "pc8", "pc9"]
CHANNEL_Y = ring_a[3] + 1.5
CHANNEL_TOP = CHANNEL_Y + 0.8 * len(MAIN_NETS)
buses = {("main", net): CHANNEL_Y + 0.8 * index for index, net in enumerate(MAIN_NETS)}


def row(entries, x, y, gap=1.2):
    """Devices left to right from x on one baseline; entries are (name, gates, strips, tracks, reach).

    Neighbours whose gates are one net have their gate bars joined into one, with one pin.
    """
    placed = []
    for name, gates, strips, tracks, reach in entries:
        x += reach
        before = len(pins)
        mos = device(name, x, y, gates, strips, tracks, reach=reach)
        gate = set(gates)
        bar = [pin for pin in pins[before:] if pin.level == 1 and pin.y == y - 0.4]
        if placed and len(gate) == 1 and placed[-1][1] == gate and bar:
            previous = placed[-1][2]
            box(top, METAL1, previous.low, y - 0.53, bar[0].high, y - 0.27)
            previous.high = bar[0].high
            pins.remove(bar[0])
            bar = [previous]
        placed.append((mos, gate, bar[0] if bar else None))
        x += width_of(name) + reach + gap
    devices = [mos for mos, _, _ in placed]
    box(top, THICKGATEOX, devices[0].x - 0.62, y - 0.62, devices[-1].right + 0.62,
        y + max(mos.width for mos in devices) + 0.62)
    return devices, x - gap


# NMOS ROW
# Cascodes of the mirrors, the gate diodes, and the power-down pull-downs, on one substrate ring.
Y_B = CHANNEL_TOP + 3.2
cascodes = [
    ("ncasc", ["vbcn"] * 2, ["nb2", "vbp", "nb2"], {"nb2": 1.2, "vbp": 4.0}, 0.5),
    ("ncasc", ["vbcn"] * 2, ["nb3", "vbcp", "nb3"], {"nb3": 1.2, "vbcp": 4.0}, 0.5),
    ("ncasc", ["vbcn"] * 2, ["nb4", "cmref", "nb4"], {"nb4": 1.2, "cmref": 4.0}, 0.5),
    ("ncasc2", ["vbcn"] * 2, ["nb7", "vbp2", "nb7"], {"nb7": 1.2, "vbp2": 5.0}, 0.5),
    ("ncasc2", ["vbcn"] * 2, ["nb9", "cmref2", "nb9"], {"nb9": 1.2, "cmref2": 5.0}, 0.5),
    ("ncasc5", ["vbcn"], ["nb5", "idac"], None, 1.5),
    ("ncd", ["vbcn"], ["vbcn", "vss"], {"vbcn": 0.6, "vss": 2.05}, 0.5),
    ("ndiode", ["vbn"] * 2, ["vss", "vbn", "vss"], {"vbn": 2.0, "vss": 5.5}, 0.5),
    ("ndiode", ["vbn2"] * 2, ["vss", "vbn2", "vss"], {"vbn2": 2.0, "vss": 5.5}, 0.5),
    ("nclamp", ["pd"], ["ibias", "vss"], None, 1.5),
    ("nsense", ["ibias"], ["sense", "vss"], None, 1.5),
    ("nsmall", ["pd"], ["pdb", "vss"], None, 1.5),
    ("nsmall", ["pd"], ["vbn", "vss"], None, 1.5),
    ("nsmall", ["pd"], ["vbcn", "vss"], None, 1.5),
    ("nsmall", ["pd"], ["vbn2", "vss"], None, 1.5),
]
_, n_right = row(cascodes, 0.5, Y_B)

# MID-SUPPLY DIVIDER
# Eight rppd segments, lying along x, between two dummies; from the bottom T1 B1 B2 T2 T3 B3 B4 T4,
# so that the upper (T) and lower (B) halves of the divider share one centroid. Heads are joined by
# Metal1 stubs and Metal2 lines beside the segments.
SEGMENT = 52.8
SEGMENT_PITCH = 2.0
LEVEL = 0.8
R_LEFT = n_right + 6.0
R_Y = Y_B + 1.0
order = ["dummy", "t1", "b1", "b2", "t2", "t3", "b3", "b4", "t4", "dummy"]
ends = {"t1": ("vt1", "vdiv"), "t2": ("vt1", "vt2"), "t3": ("vt3", "vt2"), "t4": ("vt3", "vcm"),
        "b1": ("vb3", "vcm"), "b2": ("vb3", "vb2"), "b3": ("vb1", "vb2"), "b4": ("vb1", "vss"),
        "dummy": ("vss", "vss")}
LEFT_LEVELS = {"vb3": 1, "vb1": 1, "vt1": 2, "vt3": 2, "vss": 3}
RIGHT_LEVELS = {"vt2": 1, "vb2": 2, "vcm": 3, "vss": 4, "vdiv": 5}
left_head_x = R_LEFT + 0.25 - 0.28
right_head_x = R_LEFT + SEGMENT + 0.25 + 0.28
reached = {}
for index, name in enumerate(order):
    y = R_Y + index * SEGMENT_PITCH
    top.add(gdstk.Reference(kit["segment"], (R_LEFT + SEGMENT + 0.25, y - 0.25), rotation=1.5707963267948966))
    for side, net in zip(("left", "right"), ends[name]):
        if side == "left":
            head, level_x = left_head_x, left_head_x - 0.6 - LEVEL * LEFT_LEVELS[net]
        else:
            head, level_x = right_head_x, right_head_x + 0.6 + LEVEL * RIGHT_LEVELS[net]
        box(top, METAL1, min(head, level_x) - 0.1, y - 0.1, max(head, level_x) + 0.1, y + 0.1)
        via(top, level_x, y, 1, 2, pad=0.3)
        reached.setdefault((side, net), []).append((level_x, y))
for (side, net), points in reached.items():
    xs = {x for x, _ in points}
    ys = [y for _, y in points]
    x = xs.pop()
    box(top, METAL2, x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)
    if net in ("vdiv", "vcm", "vss"):
        add_pin(net, 2, min(ys), x)
R_RIGHT = right_head_x + 0.6 + LEVEL * 5 + 0.5

# SUBSTRATE RING OF THE NMOS ROW AND DIVIDER
ring_b = (-1.6, Y_B - 2.2, R_RIGHT + 1.0, R_Y + SEGMENT_PITCH * (len(order) - 1) + 1.6)
tie_ring(top, *ring_b, nwell=False)
add_pin("vss", 1, ring_b[1] + 0.2, ring_b[0] + 0.5, ring_b[0] + 30)
add_pin("vss", 1, ring_b[1] + 0.2, ring_b[2] - 30, ring_b[2] - 0.5)

# PMOS ROWS
# The mirrors of vbp interdigitated with their diode (xmpb1, xmpb2, xmpb6 in pairs 1 2 6 6 2 1), those
# of vbp2 likewise, and the two CMFB references, each row with a dummy at both ends, with the
# cascodes, the cascode diode, the start-up, the divider switch and the pull-ups in a row below them,
# all in one well on vdd.
def pairs(units, drains):
    strips = ["vdd", "vdd"]
    for unit in units:
        strips += [drains[unit], "vdd"]
    return strips + ["vdd"]


UPPER_Y = ring_b[3] + 1.5
buses.update({("upper", net): UPPER_Y + 0.8 * index for index, net in enumerate(UPPER_NETS)})
Y_C = UPPER_Y + 0.8 * len(UPPER_NETS) + 3.2
small_p = [
    ("psense", ["vbp"], ["sense", "vdd"], None, 1.5),
    ("pstart", ["sense"], ["vbcn", "vdd"], None, 1.5),
    ("pinv", ["pd"], ["pdb", "vdd"], None, 1.5),
    ("psmall", ["pdb"], ["vbp", "vdd"], None, 1.5),
    ("psmall", ["pdb"], ["vbcp", "vdd"], None, 1.5),
    ("psmall", ["pdb"], ["cmref", "vdd"], None, 1.5),
    ("psmall", ["pdb"], ["vbp2", "vdd"], None, 1.5),
    ("psmall", ["pdb"], ["cmref2", "vdd"], None, 1.5),
    ("psmall", ["pdb"], ["idac", "vdd"], None, 1.5),
    ("psmall", ["pdb"], ["sense", "vdd"], None, 1.5),
    ("pdiv", ["pd"] * 2, ["vdiv", "vdd", "vdiv"], {"vdiv": 2.0, "vdd": 7.5}, 1.5),
    ("pcd", ["vbcp"] * 3, ["vdd", "vbcp", "vdd", "vbcp"], {"vdd": 2.0, "vbcp": 6.0}, 0.5),
]
pcascodes = [("pcasc", ["vbcp"] * 2, [source, drain, source], {source: 2.0, drain: 7.0}, 0.5)
             for source, drain in (("pc1", "vbcn"), ("pc2", "vbp"), ("pc6", "vbn"), ("pc4", "cmref"),
                                   ("pc7", "vbp2"), ("pc8", "vbn2"), ("pc9", "cmref2"))]
_, c1_right = row(small_p, 0.5, Y_C)
_, c2_right = row(pcascodes, c1_right + 3.0, Y_C)
Y_M = Y_C + 13.0
mirrors = [
    ("pmirror", [None] + ["vbp"] * 12 + [None], pairs("126621", {"1": "pc1", "2": "pc2", "6": "pc6"}),
     {"pc1": 1.0, "pc2": 2.7, "pc6": 4.4, "vdd": 6.1}, 0.5),
    ("pmirror8", [None] + ["vbp2"] * 8 + [None], pairs("7887", {"7": "pc7", "8": "pc8"}), {"pc7": 1.2, "pc8": 3.4, "vdd": 5.6}, 0.5),
    ("pmirror8", [None] + ["cmref"] * 2 + ["cmref2"] * 4 + ["cmref"] * 2 + [None], pairs("4994", {"4": "pc4", "9": "pc9"}),
     {"pc4": 1.2, "pc9": 3.4, "vdd": 5.6}, 0.5),
]
_, m_right = row(mirrors, 0.5, Y_M, gap=3.0)
C_RIGHT = max(c2_right, m_right)
ring_c = (-1.6, Y_C - 2.2, C_RIGHT + 1.6, Y_M + 7 + 2.0)
tie_ring(top, *ring_c, nwell=True)
box(top, NWELL, ring_c[0], ring_c[1], ring_c[2], ring_c[3])
add_pin("vdd", 1, ring_c[1] + 0.2, ring_c[0] + 0.5, ring_c[0] + 30)
add_pin("vdd", 1, ring_c[1] + 0.2, ring_c[2] - 30, ring_c[2] - 0.5)

# ROUTING
# Pins of the array, the NMOS row and the capacitors go to the main channel, those of the PMOS rows
# to the upper one. Verticals keep 0.8 um apart wherever their spans overlap, and a pin fixed at a
# strip is placed before the pins that can slide.
SPACE = 0.8
verticals = []


def clear(net, x, y0, y1):
    return all((net == owner and abs(x - other) < 1e-6) or abs(x - other) >= SPACE - 0.05
               or y1 + 0.4 < low or high + 0.4 < y0 for owner, other, low, high in verticals)


def place(pin, target):
    y0, y1 = sorted((pin.y, target))
    if pin.low == pin.high:
        candidates = [pin.low]
    else:
        middle = (pin.low + pin.high) / 2
        steps = int((pin.high - pin.low) / 0.1)
        candidates = sorted((snap(pin.low + 0.1 * k) for k in range(steps + 1)), key=lambda x: abs(x - middle))
    for x in candidates:
        if clear(pin.net, x, y0, y1):
            verticals.append((pin.net, x, y0, y1))
            return x
    raise SystemExit(f"error: no room for a vertical of {pin.net} from ({pin.low}, {pin.y})")


def route(group, channel, spans):
    for pin in sorted(group, key=lambda pin: (pin.high - pin.low, pin.y)):
        target = buses[(channel, pin.net)]
        x = place(pin, target)
        via(top, x, pin.y, pin.level, 3) if pin.level < 3 else via(top, x, pin.y, 3, pin.level)
        if pin.drawn:
            pin.drawn(x, pin.y)
        box(top, METAL3, x - 0.15, min(pin.y, target), x + 0.15, max(pin.y, target))
        via(top, x, target, 3, 4)
        spans.setdefault((channel, pin.net), []).append(x)


# DECOUPLING CAPACITORS
# cap_cmim above the devices, in rows 8 um apart. Each top plate drops through a TopMetal1 tab into
# the gap below its capacitor, to a Metal5 island; each bottom plate is a pin of its own.
def tab(x, y):
    """A top plate's TopMetal1 tab down to TopVia1 on a Metal5 island, whose pin is at (x, y)."""
    box(top, TOPMETAL1, x - 1, y + 5.9, x + 1, y - 0.7)
    box(top, TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(top, METAL5, x - 0.6, y - 0.5, x + 0.6, y + 0.5)


CAPS = [
    ("c36", 0, 6, "vdd", "vbp"), ("c36", 40, 6, "vdd", "vbcp"), ("c36", 80, 6, "vdd", "cmref"),
    ("c36", 120, 6, "vdd", "vbp2"), ("c36", 0, 50, "vdd", "cmref2"), ("c36", 40, 50, "vcm", "vss"),
    ("c36", 80, 50, "vbcn", "vss"), ("c26", 120, 50, "vbn", "vss"), ("c26", 120, 94, "vbn2", "vss"),
]
for name, x, y, plate, bottom in CAPS:
    size = 36 if name == "c36" else 26
    top.add(gdstk.Reference(kit[name], (x, y)))
    add_pin(plate, 5, y - 4.4, x + 2.0, x + size - 2.0, drawn=tab)
    pin_y = y + size - 1.0
    if CHANNEL_Y - 1.0 < pin_y < CHANNEL_TOP + 1.0:
        pin_y = CHANNEL_Y - 1.0
    add_pin(bottom, 5, pin_y, x + 2.0, x + size - 2.0)

# BUSES AND PORTS
# Every port's bus runs to the left edge, where it is labelled on Metal4.
PORTS = ["ibias", "pd", "vbn", "vbcn", "vbp", "vbcp", "cmref", "vbn2", "vbp2", "cmref2", "idac", "vcm", "vdd", "vss"]
EDGE = -3.0
spans = {}
route([pin for pin in pins if pin.y > ring_b[3]], "upper", spans)
route([pin for pin in pins if pin.y < ring_b[3]], "main", spans)
right = max(ring_b[2], ring_a[2], ring_c[2])
links = [Pin(net, 4, buses[(channel, net)], EDGE + 1.0, right - 1.0)
         for channel, net in list(spans) if channel == "upper" and net in MAIN_NETS]
route(links, "main", spans)
for link in links:
    spans[("upper", link.net)].append(next(x for net, x, low, high in verticals
                                           if net == link.net and low == buses[("main", net)] and high == link.y))
for (channel, net), xs in spans.items():
    y = buses[(channel, net)]
    low = EDGE if channel == "main" and net in PORTS else min(xs)
    box(top, METAL4, low - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)
    if channel == "main" and net in PORTS:
        label(top, net, 4, EDGE + 0.1, y)
missing = [net for net in PORTS if ("main", net) not in spans]
if missing:
    raise SystemExit(f"error: ports without a pin: {missing}")

write(top, sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias.gds")
