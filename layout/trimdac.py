import sys

import gdstk

from draw import (ACTIV, CONT, GATPOLY, METAL1, NWELL, PSD, THICKGATEOX, VIA1, Mos, box, label, mos_request,
                  pcells, tie_ring, via, wire, write)


def gate_pad(cell, x, edge, side, length, width=0.26):
    """Poly from a finger's edge out to a contact 0.4 um away, with a Metal1 pad of 0.09 um2 that
    grows away from the device; returns the contact's height."""
    level = edge - 0.4 if side < 0 else edge + 0.4
    far = level - 0.16 if side < 0 else level + 0.16
    box(cell, GATPOLY, x - length / 2, edge, x + length / 2, far)
    box(cell, CONT, x - 0.08, level - 0.08, x + 0.08, level + 0.08)
    inner = level + 0.13 if side < 0 else level - 0.13
    box(cell, METAL1, x - width / 2, inner, x + width / 2, inner + side * 0.1 / width)
    return level


def stack(cell, x, y, high, landing=0.27):
    """Vias from Metal1 up to metal high; landing is the Metal1 width, 0.21 um beside a strip."""
    box(cell, METAL1, x - landing / 2, y - 0.145, x + landing / 2, y + 0.145)
    box(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    via(cell, x, y, 2, high)


# UNIT ARRAY
# 21 rows of six pairs of 1.2 x 10 um fingers, each pair sharing its drain, between dummy rows and
# dummy end fingers. Every group holds pairs in couples placed point-symmetrically about the array's
# centre, so that its centroid is the centre: the copy of the reference (cmd) in the outer rows, and
# the reference (idac), half a and half b taking turns in the rest. Rows 9 and 11 hold the four single
# units at their ends, where the end dummy shares the unit's drain.
ROWS, PAIRS, LONE = 21, 6, (9, 11)
PITCH_X, PITCH_Y, UNIT_L, UNIT_W = 10.38, 2.6, 10.0, 1.2
HALF_A = ["ua2", "usa1", "usa2", "usa3", "ua3", "usa1", "usa2", "usa3", "usa3", "usa2", "usa1", "ua3", "usa3", "usa2",
          "usa1"]  # one entry a couple


def slots(row):
    return PAIRS - 1 if row in LONE else PAIRS


def partner(row, slot):
    return ROWS - 1 - row, slots(row) - 1 - slot


place = {}


def couple(row, slot, net, other=None):
    place[(row, slot)] = net
    place[partner(row, slot)] = other or net


for row in (0, 1):
    for slot in range(PAIRS):
        couple(row, slot, "cmd")
for slot in range(3):
    couple(2, slot, "cmd")
couple(2, 3, "idac", "cmd")
half_a = list(HALF_A)
half_b = [net[:-2] + "b" + net[-1] for net in HALF_A]
order = [(row, slot) for row in range(3, 9) for slot in range(PAIRS)]
kinds = ["ref", "a", "b"] * 12
order += [(10, 2), (10, 1), (10, 0), (2, 4), (2, 5)] + [(9, slot) for slot in range(5)]
kinds += ["ab", "ref", "a", "b", "ref", "a", "b", "ref", "a", "b"]
for (row, slot), kind in zip(order, kinds):
    if kind == "ref":
        couple(row, slot, "idac")
    elif kind == "ab":
        couple(row, slot, "ua1", "ub1")
    else:
        couple(row, slot, (half_a if kind == "a" else half_b).pop(0))
ends = {(9, 0): "ua0", (11, 1): "ub0", (9, 1): "idac", (11, 0): "cmd"}
assert len(place) == 124 and not half_a and not half_b

TAPS = (5, 14)  # an n-well tie strip above each, so that no P+ Activ is over 20 um from a tie (LU.a)


def row_y(row):
    return (row + 1) * PITCH_Y + 1.4 * sum(row > tap for tap in TAPS)


ARRAY_RIGHT = 14 * PITCH_X + 0.3


def strip_x(index):
    return 0.15 + index * PITCH_X


def row_strips(row):
    """Nets of the 15 strips of a row (-1 and ROWS are the dummy rows)."""
    if row in (-1, ROWS):
        return ["vdd"] * 15
    if row in LONE:
        strips = ["vdd", ends[(row, 0)], "vdd"]
        for slot in range(PAIRS - 1):
            strips += [place[(row, slot)], "vdd"]
        return strips + [ends[(row, 1)], "vdd"]
    strips = ["vdd", "vdd"]
    for slot in range(PAIRS):
        strips += [place[(row, slot)], "vdd"]
    return strips + ["vdd"]


def unit_fingers():
    """Centre of every active finger of the array, by the net of its drain."""
    found = {}
    for row in range(ROWS):
        strips = row_strips(row)
        for finger in range(1, 13):
            net = strips[finger] if strips[finger] != "vdd" else strips[finger + 1]
            found.setdefault(net, []).append((0.34 + finger * PITCH_X + UNIT_L / 2, row_y(row) + UNIT_W / 2))
    return found


def main(path):
    top = gdstk.Cell("trimdac")

    # DEVICES
    kit = pcells("trimdac", {
        "row": mos_request("pmosHV", 16.8, 10, 14),
        "switch": mos_request("pmosHV", 2, 0.5, 2),
        "sign": mos_request("pmosHV", 10, 0.5, 10),
        "casc": mos_request("pmosHV", 10, 0.5, 2),
        "sink": mos_request("nmosHV", 10, 5, 1),
        "diode": mos_request("nmosHV", 5, 5, 1),
        "p1": mos_request("pmosHV", 2, 0.4, 1),
        "p2": mos_request("pmosHV", 4, 0.4, 2),
        "n1": mos_request("nmosHV", 1, 0.45, 1),
        "n2": mos_request("nmosHV", 2, 0.45, 2),
    })

    drains = []  # (row, strip, net)
    for row in range(-1, ROWS + 1):
        y = row_y(row)
        strips = row_strips(row)
        if row in (-1, ROWS):
            Mos(top, kit["row"], 0, y, UNIT_L, UNIT_W, [None] * 14, strips, {}, bottom="idac")
        else:
            Mos(top, kit["row"], 0, y, UNIT_L, UNIT_W, [None] + ["idac"] * 12 + [None], strips, {}, bottom="idac")
            drains += [(row, index, net) for index, net in enumerate(strips) if net != "vdd"]
        # vdd rail over the row, joined by every source strip
        box(top, METAL1, -1.25, y + 1.55, ARRAY_RIGHT + 1.25, y + 1.81)
        for index, net in enumerate(strips):
            if net == "vdd":
                box(top, METAL1, strip_x(index) - 0.08, y + UNIT_W, strip_x(index) + 0.08, y + 1.81)

    for row in TAPS:
        y = row_y(row) + 2.1
        box(top, ACTIV, -0.3, y, ARRAY_RIGHT + 0.3, y + 0.4)
        box(top, METAL1, -1.25, y - 0.6, ARRAY_RIGHT + 1.25, y + 0.33)
        for k in range(int((ARRAY_RIGHT + 0.3) / 0.36)):
            x = 0.0 + k * 0.36
            box(top, CONT, x - 0.08, y + 0.12, x + 0.08, y + 0.28)
    box(top, THICKGATEOX, -0.62, row_y(-1) - 0.62, ARRAY_RIGHT + 0.62, row_y(ROWS) + UNIT_W + 0.62)
    array_ring = (-1.32, row_y(-1) - 1.32, ARRAY_RIGHT + 1.32, row_y(ROWS) + UNIT_W + 1.32)
    tie_ring(top, *array_ring, nwell=True)

    # COLUMN LINES
    # One Metal3 line for each net at each drain strip position, within 4.3 um of the strip, so that every
    # row reaches its lines with one Metal2 stub that stays beside its own strip.
    OFFSETS = [0.8, -0.8, 1.5, -1.5, 2.2, -2.2, 2.9, -2.9, 3.6, -3.6, 4.3, -4.3]
    columns = {}
    for row, index, net in sorted(drains, key=lambda item: -item[0]):
        columns.setdefault(index, {})
        if net not in columns[index]:
            columns[index][net] = strip_x(index) + OFFSETS[len(columns[index])]
    for index in columns:
        if "idac" in columns[index] or index == 2:
            columns[index].setdefault("idac", strip_x(index) + OFFSETS[len(columns[index])])

    # BAND A
    # Metal4 lines under the array's ring, one a net
    BAND_A = ["usa3", "usa2", "usa1", "ua3", "ua2", "ua1", "ua0", "idac", "cmd", "ub0", "ub1", "ub2", "ub3"]
    BAND_A += ["usb1", "usb2", "usb3"]
    band_a = {net: array_ring[1] - 1.2 - 0.7 * k for k, net in enumerate(BAND_A)}
    reach_a = {net: [] for net in BAND_A}

    tops = {}
    for row, index, net in drains:
        y = row_y(row) + UNIT_W / 2
        line = columns[index][net]
        via(top, strip_x(index), y, 1, 2, pad=0.3)
        wire(top, 2, strip_x(index), y, line, y, width=0.3)
        via(top, line, y, 2, 3)
        tops[(index, net)] = max(tops.get((index, net), y), y)
    for index, nets in columns.items():
        for net, x in nets.items():
            high = row_y(ROWS) + UNIT_W if net == "idac" else tops[(index, net)]
            wire(top, 3, x, high, x, band_a[net], width=0.3)
            via(top, x, band_a[net], 3, 4)
            reach_a[net].append(x)

    # GATES
    # Each row's gate bar drops to the reference's line in the third strip position, and in the
    # eleventh where the reference has a line there too.
    bar_lines = [columns[index]["idac"] for index in (2, 12) if "idac" in columns.get(index, {})]
    for row in range(ROWS):
        for x in bar_lines:
            via(top, x, row_y(row) - 0.4, 1, 3)

    # SWITCHES
    # One two-finger device a group, half a on the left and half b mirrored on the right: one finger to
    # the group's own fold node (cn for half a, cp for half b), one to w. The sign switches, ten 1 um
    # fingers each, sit in the middle. Group gates are contacted one by one under the row and drop on
    # Metal3 to band B. cp, cn and w run on Metal2 over the row, under an n-well tie on vdd.
    CENTRE = ARRAY_RIGHT / 2
    y_sw = band_a[BAND_A[-1]] - 5.0
    cp_y, cn_y, w_y = y_sw + 1.7, y_sw + 2.5, y_sw + 3.3
    lines = {"cp": cp_y, "cn": cn_y, "w": w_y}

    def half(net):
        return net[2] if net.startswith("us") else net[1]

    def group_lines(net):
        """The line that sends a group to its fold node when low, and the one that sends it to w."""
        if net.startswith("us"):
            return f"t{net[3]}", f"nt{net[3]}"
        return f"trim{net[2]}", f"mb{net[2]}"

    def riser(x, net):
        box(top, METAL1, x - 0.08, y_sw + 1.0, x + 0.08, lines[net] + 0.15)
        via(top, x, lines[net], 1, 2, pad=0.3)

    LEFT_GROUPS = ["usa3", "usa2", "usa1", "ua3", "ua2", "ua1", "ua0"]
    RIGHT_GROUPS = ["ub0", "ub1", "ub2", "ub3", "usb1", "usb2", "usb3"]
    GROUP_PITCH, SIGN_WIDTH = 4.0, 10 * 0.88 + 0.3
    row_width = 14 * GROUP_PITCH + 2 * (SIGN_WIDTH + 2.0)
    switch_first = CENTRE - row_width / 2
    gate_drops = []  # (x, height, net)
    x = switch_first
    for net in LEFT_GROUPS + ["sign"] + RIGHT_GROUPS:
        if net == "sign":
            x += 1.0
            for fold, gate in (("cn", "trim_s"), ("cp", "sb")):
                device = Mos(top, kit["sign"], x, y_sw, 0.5, 1.0, [gate] * 10, [fold, "w"] * 5 + [fold], {},
                             bottom=gate)
                for index in range(11):
                    riser(device.strip_x(index), fold if index % 2 == 0 else "w")
                start, end, level = device.bars[gate]
                stack(top, (start + end) / 2, level, 3)
                gate_drops.append(((start + end) / 2, level, gate))
                x += SIGN_WIDTH + 2.0
            x -= 1.0
            continue
        line, nline = group_lines(net)
        fold = "cn" if half(net) == "a" else "cp"
        strips, gates = ([fold, "u", "w"], [line, nline]) if half(net) == "a" else (["w", "u", fold], [nline, line])
        top.add(gdstk.Reference(kit["switch"], (x + 0.97, y_sw)))
        xs = [x + 0.97 + 0.15 + n * 0.88 for n in range(3)]
        for finger, gate in enumerate(gates):
            centre = x + 0.97 + 0.59 + finger * 0.88
            level = gate_pad(top, centre, y_sw, -1, 0.5)
            stack(top, centre, level, 3)
            gate_drops.append((centre, level, gate))
        riser(xs[0], strips[0])
        riser(xs[2], strips[2])
        stack(top, xs[1], y_sw + 0.5, 5)
        wire(top, 5, xs[1], y_sw + 0.5, xs[1], band_a[net], width=0.4)
        via(top, xs[1], band_a[net], 4, 5)
        reach_a[net].append(xs[1])
        x += GROUP_PITCH
    switch_last = x - GROUP_PITCH + 0.97 + 2.06
    for net, height in lines.items():
        wire(top, 2, switch_first + 0.97, height, switch_last, height)

    # SWITCH WELL
    tap_y = y_sw + 4.1
    box(top, ACTIV, switch_first - 0.3, tap_y, switch_last + 0.3, tap_y + 0.4)
    box(top, METAL1, switch_first - 0.3, tap_y + 0.07, switch_last + 0.3, tap_y + 0.33)
    for k in range(int((switch_last - switch_first) / 0.36)):
        x = switch_first + 0.18 + k * 0.36
        box(top, CONT, x - 0.08, tap_y + 0.12, x + 0.08, tap_y + 0.28)
    box(top, NWELL, switch_first - 0.62, y_sw - 0.62, switch_last + 0.62, tap_y + 0.64)
    box(top, THICKGATEOX, switch_first - 0.62, y_sw - 0.62, switch_last + 0.62, y_sw + 1.62)

    # BAND B
    # Metal4 lines of the code, its complements, the thermometer lines and vbcp, between the switches and
    # the decoder. The switches reach them on Metal3 from above, the decoder and the pins on Metal5 from
    # below.
    BAND_B = ["trim_s", "sb", "trim0", "mb0", "trim1", "mb1", "trim2", "mb2", "trim3", "mb3", "trim4", "trim5"]
    BAND_B += ["nt1", "nt2", "nt3", "t1", "t2", "t3", "vbcp"]
    band_b = {net: y_sw - 1.6 - 0.7 * k for k, net in enumerate(BAND_B)}
    reach_b = {net: [] for net in BAND_B}
    for x, level, net in gate_drops:
        wire(top, 3, x, level, x, band_b[net], width=0.3)
        via(top, x, band_b[net], 3, 4)
        reach_b[net].append(x)

    # DECODER
    # Static gates in one row, NMOS below and PMOS above, each finger's gate contacted on the outer side
    # and reached by a Metal5 line that passes both contacts. Outputs join in the channel between the rows
    # on Metal1 and rise on Metal5 right of the gate. A template lists the input of each finger and the
    # nets of the PMOS and NMOS strips.
    TEMPLATES = {
        "inv": (["a"], ["vdd", "y"], ["vss", "y"]),
        "nand2": (["a", "b"], ["vdd", "y", "vdd"], ["y", "n1", "vss"]),
        "nor2": (["a", "b"], ["vdd", "p1", "y"], ["vss", "y", "vss"]),
    }
    GATES = [("inv", {"a": "trim_s"}, "sb")] + [("inv", {"a": f"trim{bit}"}, f"mb{bit}") for bit in range(4)]
    GATES += [("nor2", {"a": "trim5", "b": "trim4"}, "nt1"), ("inv", {"a": "trim5"}, "nt2"),
              ("nand2", {"a": "trim5", "b": "trim4"}, "nt3")]
    GATES += [("inv", {"a": f"nt{j}"}, f"t{j}") for j in range(1, 4)]
    PINS = ["trim_s", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5"]

    y_p = band_b[BAND_B[-1]] - 4.6
    y_n = y_p - 4.0
    channel = y_n + 2.5
    risers = []  # (x, net): Metal5 from the decoder or a pin up to band B

    def logic_gate(x, kind, inputs, output):
        fingers, p_strips, n_strips = TEMPLATES[kind]
        count = len(fingers)
        top.add(gdstk.Reference(kit[f"p{count}"], (x, y_p)))
        top.add(gdstk.Reference(kit[f"n{count}"], (x, y_n)))
        p_x = [x + 0.15 + k * 0.78 for k in range(count + 1)]
        n_x = [x + 0.15 + k * 0.83 for k in range(count + 1)]
        for k, port in enumerate(fingers):
            p_gate, n_gate = x + 0.54 + k * 0.78, x + 0.565 + k * 0.83
            p_level = gate_pad(top, p_gate, y_p + 2.0, 1, 0.4, width=0.16)
            n_level = gate_pad(top, n_gate, y_n, -1, 0.45, width=0.16)
            stack(top, p_gate, p_level, 5, landing=0.21)
            stack(top, n_gate, n_level, 5, landing=0.21)
            wire(top, 5, p_gate, n_level, p_gate, p_level, width=0.3)
            risers.append((p_gate, inputs[port], p_level))
        # rails
        for strips, xs, low, high in ((p_strips, p_x, y_p + 2.0, y_p + 3.4), (n_strips, n_x, y_n - 1.4, y_n)):
            for k, net in enumerate(strips):
                if net in ("vdd", "vss"):
                    box(top, METAL1, xs[k] - 0.08, low, xs[k] + 0.08, high)
        # output
        riser = max(p_x[-1], n_x[-1]) + 0.75
        for strips, xs, low, high in ((p_strips, p_x, channel, y_p), (n_strips, n_x, y_n + 1.0, channel)):
            for k, net in enumerate(strips):
                if net == "y":
                    box(top, METAL1, xs[k] - 0.08, low - 0.13, xs[k] + 0.08, high + 0.13)
        outputs = [xs[k] for strips, xs in ((p_strips, p_x), (n_strips, n_x)) for k, net in enumerate(strips)
                   if net == "y"]
        box(top, METAL1, min(outputs) - 0.08, channel - 0.13, riser + 0.135, channel + 0.13)
        stack(top, riser, channel, 5)
        risers.append((riser, output, channel))
        return riser + 1.2

    x = CENTRE - 22.0
    pin_x = {}
    for name in PINS:
        pin_x[name] = x
        x += 1.4
    x += 0.6
    gate_left = x
    for kind, inputs, output in GATES:
        x = logic_gate(x, kind, inputs, output)
    gate_right = x
    for name, at in pin_x.items():
        risers.append((at, name, y_n - 2.5))
    for at, net, low in risers:
        wire(top, 5, at, low, at, band_b[net], width=0.3)
        via(top, at, band_b[net], 4, 5)
        reach_b[net].append(at)

    # DECODER RAILS AND WELLS
    tap_p = y_p + 3.2
    tap_n = y_n - 1.6
    box(top, ACTIV, gate_left - 0.6, tap_p, gate_right, tap_p + 0.4)
    box(top, METAL1, gate_left - 0.6, tap_p + 0.07, gate_right, tap_p + 0.33)
    box(top, ACTIV, gate_left - 0.6, tap_n, gate_right, tap_n + 0.4)
    box(top, METAL1, gate_left - 0.6, tap_n + 0.07, gate_right, tap_n + 0.33)
    box(top, PSD, gate_left - 0.63, tap_n - 0.03, gate_right + 0.03, tap_n + 0.43)
    for k in range(int((gate_right - gate_left + 0.3) / 0.36)):
        x = gate_left - 0.42 + k * 0.36
        box(top, CONT, x - 0.08, tap_p + 0.12, x + 0.08, tap_p + 0.28)
        box(top, CONT, x - 0.08, tap_n + 0.12, x + 0.08, tap_n + 0.28)
    box(top, NWELL, gate_left - 1.22, y_p - 0.62, gate_right + 0.62, tap_p + 1.02)
    box(top, THICKGATEOX, gate_left - 1.3, tap_n - 0.4, gate_right + 0.7, tap_p + 1.1)

    # FOLD NODES
    # Each side has its cascode in an n-well tied to its own source (cp or cn), and its common-mode sink
    # beside half of the diode in a substrate ring, which cmd reaches from band A on Metal5. The right
    # side mirrors the left.
    def mirror(side, x, width=0.0):
        return x if side < 0 else 2 * CENTRE - x - width

    y_c = cp_y - 3.0
    y_s = band_b[BAND_B[-1]] - 12.32
    x_c = switch_first - 8.0
    x_s = x_c - 2.0
    edge = {}
    for side, fold, source in ((-1, "foldp", "cp"), (1, "foldn", "cn")):
        casc_x = mirror(side, x_c, 2.06)
        casc = Mos(top, kit["casc"], casc_x, y_c, 0.5, 5.0, ["vbcp", "vbcp"], [fold, source, fold], {fold: 2.5},
                   bottom="vbcp")
        ring = (casc_x - 1.32, y_c - 1.32, casc_x + 3.38, y_c + 6.32)
        tie_ring(top, *ring, nwell=True)
        box(top, METAL1, casc.strip_x(1) - 0.08, y_c + 5.0, casc.strip_x(1) + 0.08, ring[3] - 0.2)
        inner_side = ring[2] - 0.2 if side < 0 else ring[0] + 0.2
        via(top, inner_side, cp_y if side < 0 else cn_y, 1, 2)
        start, end, level = casc.bars["vbcp"]
        stack(top, (start + end) / 2, level, 3)
        wire(top, 3, (start + end) / 2, level, (start + end) / 2, band_b["vbcp"], width=0.3)
        via(top, (start + end) / 2, band_b["vbcp"], 3, 4)
        reach_b["vbcp"].append((start + end) / 2)

        sink_x = mirror(side, x_s, 5.68)
        diode_x = mirror(side, x_s + 7.0, 5.68)
        strips = [fold, "vss"] if side < 0 else ["vss", fold]
        sink = Mos(top, kit["sink"], sink_x, y_s, 5.0, 10.0, ["cmd"], strips, {fold: 5.0}, bottom="cmd")
        diode_strips = ["vss", "cmd"] if side < 0 else ["cmd", "vss"]
        diode = Mos(top, kit["diode"], diode_x, y_s, 5.0, 5.0, ["cmd"], diode_strips, {}, bottom="cmd")
        ring = (min(sink_x, diode_x) - 1.3, y_s - 1.32, max(sink_x, diode_x) + 6.98, y_s + 11.32)
        tie_ring(top, *ring, nwell=False)
        box(top, THICKGATEOX, ring[0] + 0.68, y_s - 0.62, ring[2] - 0.68, y_s + 10.62)
        for device, tied, height in ((sink, strips.index("vss"), 10.0), (diode, diode_strips.index("vss"), 5.0)):
            x = device.strip_x(tied)
            box(top, METAL1, x - 0.08, y_s + height, x + 0.08, ring[3] - 0.2)
        drain = diode.strip_x(diode_strips.index("cmd"))
        bars = [sink.bars["cmd"], diode.bars["cmd"]]
        low, high = min(bar[0] for bar in bars), max(bar[1] for bar in bars)
        box(top, METAL1, low, y_s - 0.53, high, y_s - 0.27)
        box(top, METAL1, drain - 0.08, y_s - 0.53, drain + 0.08, y_s + 0.1)
        box(top, METAL1, min(drain - 0.08, low), y_s - 0.53, max(drain + 0.08, high), y_s - 0.27)
        tap = (diode.bars["cmd"][0] + diode.bars["cmd"][1]) / 2
        stack(top, tap, y_s - 0.4, 5)
        wire(top, 5, tap, y_s - 0.4, tap, band_a["cmd"], width=0.4)
        via(top, tap, band_a["cmd"], 4, 5)
        reach_a["cmd"].append(tap)
        edge[fold] = (casc, sink, ring)
        # substrate ring to the decoder's tie strip
        ring_inner = ring[2] - 0.2 if side < 0 else ring[0] + 0.2
        strip_end = gate_left - 0.6 if side < 0 else gate_right
        box(top, METAL1, min(ring_inner, strip_end), tap_n + 0.07, max(ring_inner, strip_end), tap_n + 0.33)

    wire(top, 2, x_c + 3.18, cp_y, switch_last, cp_y)
    wire(top, 2, switch_first, cn_y, mirror(1, x_c + 3.18), cn_y)

    # SUPPLIES
    # The switch row's well tie reaches the array's ring on Metal1 at both ends of the row, and the
    # decoder's rises to it through the gap between the sign switches.
    for side in (-1, 1):
        x = mirror(side, switch_first - 1.1)
        box(top, METAL1, x - 0.2, tap_y + 0.07, x + 0.2, array_ring[1] + 0.4)
        box(top, METAL1, min(x, switch_first), tap_y + 0.07, max(x, switch_last), tap_y + 0.33)
    box(top, METAL1, CENTRE - 0.2, tap_p + 0.07, CENTRE + 0.2, tap_y + 0.33)

    # PORTS
    # on the cell's edges, which are those of the array ring's n-well
    LEFT, RIGHT, TOP = array_ring[0] - 0.24, array_ring[2] + 0.24, array_ring[3] + 0.24
    BOTTOM = min(tap_n, y_s - 1.32) - 1.0
    for fold, x in (("foldp", LEFT + 0.2), ("foldn", RIGHT - 0.2)):
        casc, sink, _ = edge[fold]
        heights = (casc.tracks[fold], sink.tracks[fold])
        for height, device in zip(heights, (casc, sink)):
            wire(top, 2, x, height, device.x if x < CENTRE else device.right, height)
            via(top, x, height, 2, 3)
        wire(top, 3, x, heights[1], x, heights[0])
        label(top, fold, 3, x, heights[0])
    reach_a["idac"].append(LEFT + 0.2)
    reach_b["vbcp"].append(LEFT + 0.2)
    label(top, "idac", 4, LEFT + 0.2, band_a["idac"])
    label(top, "vbcp", 4, LEFT + 0.2, band_b["vbcp"])
    for name, at in pin_x.items():
        wire(top, 5, at, BOTTOM + 0.15, at, y_n - 2.5, width=0.3)
        label(top, name, 5, at, BOTTOM + 0.2)
    box(top, METAL1, CENTRE - 0.5, array_ring[3] - 0.33, CENTRE + 0.5, TOP)
    label(top, "vdd", 1, CENTRE, TOP - 0.2)
    box(top, METAL1, CENTRE - 0.5, BOTTOM, CENTRE + 0.5, tap_n + 0.2)
    label(top, "vss", 1, CENTRE, BOTTOM + 0.2)

    for net, xs in reach_a.items():
        wire(top, 4, min(xs), band_a[net], max(xs), band_a[net])
    for net, xs in reach_b.items():
        if xs:
            wire(top, 4, min(xs), band_b[net], max(xs), band_b[net])

    write(top, path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/trimdac.gds")
