import sys

import gdstk

from draw import (METAL1, METAL2, METAL3, NWELL, THICKGATEOX, Mos, box, mos_request, paired_strips,
                  pcells, pins, tie_ring, via, wire, write)

top = gdstk.Cell("ota")

# DEVICES
# Each transistor of the schematic keeps its W, L and finger count. Devices that match are
# fingers of one shared-diffusion row, so the kit draws each row as one multi-finger PCell, with
# a dummy finger at each end of the pair, sink, load and tail rows.
kit = pcells("ota", {
    "pair": mos_request("pmosHV", 500, 0.5, 50),
    "tail": mos_request("pmosHV", 130.62, 2, 14),
    "sinks": mos_request("nmosHV", 126, 2, 14),
    "ncasc": mos_request("nmosHV", 16, 1, 2),
    "pcasc": mos_request("pmosHV", 28, 0.5, 4),
    "loads": mos_request("pmosHV", 98, 2, 14),
})

# ROWS
Y_N, Y_PAIR, Y_LOAD, Y_TAIL = 0.0, 12.5, 28.2, 37.0
STRAP_FOLD, STRAP_OUT = 15.68, 20.0
CASCODE_GAP = 1.6


def centred(length, fingers):
    return -(fingers * (length + 0.38) + 0.3) / 2


# INPUT PAIR
# Common centroid in pairs of fingers around a drain (ABBA six times), with a dummy finger at
# each end whose gate, drain and source are all on tail.
units = "ABBA" * 6
pair_gates = [None] + [{"A": "inp", "B": "inn"}[unit] for unit in units for _ in range(2)] + [None]
pair_strips = ["tail", "tail"]
for unit in units:
    pair_strips += [{"A": "foldp", "B": "foldn"}[unit], "tail"]
pair_strips.append("tail")
pair = Mos(top, kit["pair"], centred(0.5, 50), Y_PAIR, 0.5, 10, pair_gates, pair_strips,
           {"foldp": 3.5, "tail": 5.0, "foldn": 6.5}, bottom="inp")

# FOLD SINKS
# Pairs of fingers round a drain, xmsink1 (A, foldp) and xmsink2 (B, foldn) in the order ABBAAB, so
# every drain strip is shared and each side holds one end of the row. The order mirrors onto
# itself with the sides exchanged.
# Three pairs a side cannot share one centroid in a row: A's lies 0.67 finger pitch left of B's.
PAIRS = "ABBAAB"
sinks = Mos(top, kit["sinks"], centred(2, 14), Y_N, 2, 9, [None] + ["vbn"] * 12 + [None],
            paired_strips(PAIRS, {"A": "foldp", "B": "foldn"}, "vss"),
            {"foldp": 2.5, "vss": 4.5, "foldn": 6.5}, bottom="vbn")

# NMOS CASCODES
ncasc1 = Mos(top, kit["ncasc"], sinks.x - CASCODE_GAP - 3.06, Y_N, 1, 8, ["vbcn"] * 2,
             ["foldp", "outn", "foldp"], {"foldp": 2.5, "outn": 6.5}, bottom="vbcn")
ncasc2 = Mos(top, kit["ncasc"], sinks.right + CASCODE_GAP, Y_N, 1, 8, ["vbcn"] * 2,
             ["foldn", "outp", "foldn"], {"outp": 2.5, "foldn": 6.5}, bottom="vbcn")

# SPLIT LOADS
# Pairs of loadn (A) and loadp (B) in the sinks' order. In each side three fingers take vbp
# (xmla) and three take cmc (xmlb).
load_gates = [None, "vbp", "cmc", "vbp", "cmc", "cmc", "vbp", "cmc", "vbp", "vbp", "cmc", "vbp", "cmc", None]
loads = Mos(top, kit["loads"], centred(2, 14), Y_LOAD, 2, 7, load_gates,
            paired_strips(PAIRS, {"A": "loadn", "B": "loadp"}, "vdd"),
            {"loadn": 1.5, "vdd": 3.5, "loadp": 5.5}, bottom="vbp")

# PMOS CASCODES
pcasc1 = Mos(top, kit["pcasc"], loads.x - CASCODE_GAP - 3.82, Y_LOAD, 0.5, 7, ["vbcp"] * 4,
             ["loadn", "outn", "loadn", "outn", "loadn"], {"loadn": 1.5, "outn": 5.5}, bottom="vbcp")
pcasc2 = Mos(top, kit["pcasc"], loads.right + CASCODE_GAP, Y_LOAD, 0.5, 7, ["vbcp"] * 4,
             ["loadp", "outp", "loadp", "outp", "loadp"], {"outp": 1.5, "loadp": 5.5}, bottom="vbcp")

# TAIL
tail = Mos(top, kit["tail"], centred(2, 14), Y_TAIL, 2, 28 / 3, [None] + ["vbp"] * 12 + [None],
           ["vdd"] + ["vdd", "tail"] * 6 + ["vdd", "vdd"], {"vdd": 2.5, "tail": 6.5}, bottom="vbp")

# THICK OXIDE
box(top, THICKGATEOX, ncasc1.x - 0.62, Y_N - 0.62, ncasc2.right + 0.62, Y_N + 9.62)
box(top, THICKGATEOX, pair.x - 0.62, Y_PAIR - 0.62, pair.right + 0.62, Y_PAIR + 10.62)
box(top, THICKGATEOX, pcasc1.x - 0.62, Y_LOAD - 0.62, pcasc2.right + 0.62, tail.y + tail.width + 0.62)

# GUARD RINGS
# Substrate ring round the NMOS, an n-well ring on tail round the pair and one on vdd round the
# other PMOS. The pair's well and the vdd well are 1.8 um apart (NW.b1).
n_ring = (ncasc1.x - 1.3, Y_N - 2.2, ncasc2.right + 1.3, Y_N + 10.4)
pair_ring = (pair.x - 1.32, Y_PAIR - 1.32, pair.right + 1.32, Y_PAIR + 11.32)
p_ring = (pcasc1.x - 1.32, Y_LOAD - 2.1, pcasc2.right + 1.32, tail.y + tail.width + 1.32)
tie_ring(top, *n_ring, nwell=False)
tie_ring(top, *pair_ring, nwell=True)
tie_ring(top, *p_ring, nwell=True)
box(top, NWELL, pair.x - 0.62, Y_PAIR - 0.62, pair.right + 0.62, Y_PAIR + 10.62)
box(top, NWELL, pcasc1.x - 0.62, Y_LOAD - 0.62, pcasc2.right + 0.62, tail.y + tail.width + 0.62)


def ring_side(ring, side):
    x0, y0, x1, y1 = ring
    return {"bottom": y0 + 0.2, "top": y1 - 0.2}[side]


# FOLD NODES
# foldp joins the sinks and ncasc1 left of the sinks, foldn right of them. The two Metal3 straps
# are mirror images, from the bottom edge to the pair's upper fold track, and differ only in the
# heights of their vias, so each crosses the other's track on both rows.
ports = []
fold_low = min(sinks.tracks["foldp"], sinks.tracks["foldn"])
fold_high = max(pair.tracks["foldp"], pair.tracks["foldn"])
for side, net, other in ((-1, "foldp", ncasc1), (1, "foldn", ncasc2)):
    height = sinks.tracks[net]
    box(top, METAL2, min(other.right, sinks.x) if side < 0 else sinks.right, height - 0.25,
        sinks.x if side < 0 else other.x, height + 0.25)
    x = side * STRAP_FOLD
    wire(top, 3, x, fold_low, x, fold_high)
    via(top, x, height, 2, 3)
    via(top, x, pair.tracks[net], 2, 3)
    ports.append((net, 3, x, fold_low, "bottom"))

# OUTPUTS
# Mirror images from the lower cascode track to the top edge
out_low = min(ncasc1.tracks["outn"], ncasc2.tracks["outp"])
for side, net, low, high in ((-1, "outn", ncasc1, pcasc1), (1, "outp", ncasc2, pcasc2)):
    x = side * STRAP_OUT
    via(top, x, low.tracks[net], 2, 3)
    via(top, x, high.tracks[net], 2, 3)
    ports.append((net, 3, x, out_low, "top"))

# LOAD NODES
box(top, METAL2, pcasc1.right, loads.tracks["loadn"] - 0.25, loads.x, loads.tracks["loadn"] + 0.25)
box(top, METAL2, loads.right, loads.tracks["loadp"] - 0.25, pcasc2.x, loads.tracks["loadp"] + 0.25)

# CASCODE GATES
# Each pair of cascode bars is joined by a Metal2 line under its row.
lines = {}
for net, left, right, row_y in (("vbcn", ncasc1, ncasc2, Y_N), ("vbcp", pcasc1, pcasc2, Y_LOAD)):
    line_y = row_y - 1.2
    xs = []
    for device in (left, right):
        start, end, level = device.bars[net]
        x = (start + end) / 2
        box(top, METAL1, x - 0.13, line_y, x + 0.13, level)
        via(top, x, line_y, 1, 2)
        xs.append(x)
    wire(top, 2, xs[0], line_y, xs[1], line_y)
    lines[net] = line_y
via(top, 4, lines["vbcn"], 2, 3)
ports.append(("vbcn", 3, 4, lines["vbcn"], "bottom"))
via(top, 0, lines["vbcp"], 2, 3)
ports.append(("vbcp", 3, 0, lines["vbcp"], "top"))

# BIAS GATES
level = loads.bars["vbp"][2]
via(top, 4, level, 1, 3)
via(top, 4, tail.bars["vbp"][2], 1, 3)
ports.append(("vbp", 3, 4, level, "top"))
level = loads.bars["cmc"][2]
via(top, -4, level, 1, 3)
ports.append(("cmc", 3, -4, level, "top"))
level = sinks.bars["vbn"][2]
via(top, -4, level, 1, 3)
ports.append(("vbn", 3, -4, level, "bottom"))

# INPUTS
# Each gate bar rises at its outer end to Metal4, which runs to the pins at the height of the
# pair's middle. The two routes are images of each other through the pair's centre. The inn bar
# is drawn on past its last finger to reach the mirror of the inp riser.
middle = Y_PAIR + pair.width / 2
riser = -pair.gate_x(1)
start, end, level = pair.bars["inn"]
box(top, METAL1, end, level - 0.13, riser + 0.2, level + 0.13)
for side, net in ((-1, "inp"), (1, "inn")):
    level = pair.bars[net][2]
    x = side * riser
    via(top, x, level, 1, 4)
    wire(top, 4, x, level, x, middle)
    ports.append((net, 4, x, middle, "left" if side < 0 else "right"))

# TAIL
for side in (-1, 1):
    x = side * 8
    wire(top, 3, x, pair.tracks["tail"], x, tail.tracks["tail"])
    via(top, x, pair.tracks["tail"], 2, 3)
    via(top, x, tail.tracks["tail"], 2, 3)
    via(top, x, ring_side(pair_ring, "top"), 1, 3)

# SUPPLIES
for side in (-1, 1):
    x = side * 11
    bottom, top_y = ring_side(p_ring, "bottom"), ring_side(p_ring, "top")
    wire(top, 3, x, bottom, x, top_y)
    for height in (bottom, top_y):
        via(top, x, height, 1, 3)
    for device in (loads, tail):
        via(top, x, device.tracks["vdd"], 2, 3)
    ports.append(("vdd", 3, x, bottom, "top"))
    bottom, top_y = ring_side(n_ring, "bottom"), ring_side(n_ring, "top")
    wire(top, 3, x, bottom, x, top_y)
    for height in (bottom, top_y):
        via(top, x, height, 1, 3)
    via(top, x, sinks.tracks["vss"], 2, 3)
    ports.append(("vss", 3, x, top_y, "bottom"))

# PINS
pins(top, ports)

write(top, sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota.gds")
