import sys

import gdstk

from draw import (METAL1, METAL2, METAL4, METAL5, NWELL, THICKGATEOX, TOPMETAL1, TOPVIA1, VIA4,
                  Mos, box, mos_request, pcells, pins, tie_ring, via, wire, write)

top = gdstk.Cell("cmfb")

# DEVICES
kit = pcells("cmfb", {
    "sense": {"pcell": "cmim", "params": {"w": "18.2u", "l": "18.2u"}},
    "refresh": {"pcell": "cmim", "params": {"w": "11.4u", "l": "11.4u"}},
    "nswitch": mos_request("nmosHV", 1.2, 0.45, 2),
    "pswitch": mos_request("pmosHV", 2.4, 0.4, 2),
    "psmall": mos_request("pmosHV", 1.2, 0.4, 2),
})

# CAPACITORS
# Refresh, sense, sense, refresh from the left. The sense capacitors share their cmc bottom plate,
# which is joined on Metal5 between them.
SENSE, REFRESH = 18.2, 11.4
caps = {
    "crp": (-34.4, REFRESH, "rtp", "rbp"),
    "csp": (-19.8, SENSE, "outp", "cmc"),
    "csn": (1.6, SENSE, "outn", "cmc"),
    "crn": (23.0, REFRESH, "rtn", "rbn"),
}
drops = {}
for name, (x, size, plate, bottom) in caps.items():
    cell = kit["sense" if size == SENSE else "refresh"]
    top.add(gdstk.Reference(cell, (x, 0)))
    centre = x + size / 2
    # Top plate: a TopMetal1 tab past the capacitor down to TopVia1 on a Metal5 pad of its own.
    tab_x = centre - size / 4 if x < 0 else centre + size / 4
    box(top, TOPMETAL1, tab_x - 1, 1.5, tab_x + 1, -5.1)
    box(top, TOPVIA1, tab_x - 0.21, -4.61, tab_x + 0.21, -4.19)
    box(top, METAL5, tab_x - 0.6, -4.9, tab_x + 0.6, -3.9)
    via(top, tab_x, -4.4, 4, 5)
    drops[plate] = (tab_x, -4.4)
    if bottom != "cmc":
        bottom_x = centre + size / 4 if x < 0 else centre - size / 4
        box(top, METAL5, bottom_x - 0.5, -0.3, bottom_x + 0.5, -3.0)
        via(top, bottom_x, -2.6, 4, 5)
        drops[bottom] = (bottom_x, -2.6)
box(top, METAL5, -1.3, 0, 1.3, SENSE)
box(top, METAL5, -0.5, 0, 0.5, -3.0)
via(top, 0, -2.6, 4, 5)
drops["cmc"] = (0, -2.6)

# SWITCHES
# Each pair of switches that shares a capacitor plate is one two-finger device, the first
# finger's gate joined under it and the second's above it. The right half mirrors the left.
Y_ROW = -22.0
switches = [
    ("nswitch", -12.5, 0.45, 0.6, ["p1", "p2"], ["vcm", "rtp", "outp"], "p1"),
    ("psmall", -6.12, 0.4, 0.6, ["p1b", "p2b"], ["cmref", "rbp", "cmc"], "p1b"),
    ("pswitch", -2.66, 0.4, 1.2, ["p1b", "p2b"], ["vcm", "rtp", "outp"], "p1b"),
    ("pswitch", 0.8, 0.4, 1.2, ["p2b", "p1b"], ["outn", "rtn", "vcm"], "p1b"),
    ("psmall", 4.26, 0.4, 0.6, ["p2b", "p1b"], ["cmc", "rbn", "cmref"], "p1b"),
    ("nswitch", 10.54, 0.45, 0.6, ["p2", "p1"], ["outn", "rtn", "vcm"], "p1"),
]
TRACKS = ["rtp", "rtn", "rbp", "rbn", "outp", "outn", "vcm", "cmref", "cmc"]
GATES = ["vss", "p1", "p2", "p1b", "p2b"]
track_y = {net: -7.0 - index for index, net in enumerate(TRACKS)}
gate_y = {net: Y_ROW - 4.0 - index for index, net in enumerate(GATES)}
reach = {net: [] for net in TRACKS + GATES}

for kind, x, length, width, gates, strips, bottom in switches:
    device = Mos(top, kit[kind], x, Y_ROW, length, width, gates, strips, {}, bottom=bottom)
    for k, net in enumerate(strips):
        strip_x = device.strip_x(k)
        via(top, strip_x, Y_ROW + width / 2, 1, 2, pad=0.3)
        wire(top, 2, strip_x, Y_ROW + width / 2, strip_x, track_y[net], width=0.3)
        via(top, strip_x, track_y[net], 2, 3, pad=0.3)
        reach[net].append(strip_x)
    for net, (start, end, level) in device.bars.items():
        if net == bottom:
            stub_x = (start + end) / 2
        else:
            stub_x = device.right + 0.4 if x < 0 else device.x - 0.4
            box(top, METAL1, min(start, stub_x), level - 0.13, max(end, stub_x), level + 0.13)
        via(top, stub_x, level, 1, 2, pad=0.3)
        wire(top, 2, stub_x, level, stub_x, gate_y[net], width=0.3)
        via(top, stub_x, gate_y[net], 2, 3, pad=0.3)
        reach[net].append(stub_x)

# CAPACITOR DROPS
# The output drops run on to their pins at the bottom edge, so the two are mirror images and
# differ only in the heights of their track vias.
ports = []
for net, (x, y) in drops.items():
    if net in ("outp", "outn"):
        ports.append((net, 4, x, y, "bottom"))
    else:
        wire(top, 4, x, y, x, track_y[net])
    via(top, x, track_y[net], 3, 4)
    reach[net].append(x)
ports.append(("cmc", 5, 0, SENSE - 0.2, "top"))

# WELLS AND RINGS
box(top, THICKGATEOX, -12.5 - 0.62, Y_ROW - 0.62, -10.54 + 0.62, Y_ROW + 1.22)
box(top, THICKGATEOX, 10.54 - 0.62, Y_ROW - 0.62, 12.5 + 0.62, Y_ROW + 1.22)
box(top, THICKGATEOX, -6.12 - 0.62, Y_ROW - 0.62, 6.12 + 0.62, Y_ROW + 1.82)
box(top, NWELL, -6.12 - 0.62, Y_ROW - 0.62, 6.12 + 0.62, Y_ROW + 1.82)
p_ring = (-7.44, Y_ROW - 1.32, 7.44, Y_ROW + 2.52)
tie_ring(top, *p_ring, nwell=True)
for side in (-1, 1):
    inner, outer = sorted((side * 9.22, side * 13.82))
    tie_ring(top, inner, Y_ROW - 1.32, outer, Y_ROW + 1.92, nwell=False)
    x = side * 12.9
    via(top, x, Y_ROW - 1.12, 1, 3)
    reach["vss"].append(x)
    wire(top, 3, x, Y_ROW - 1.12, x, gate_y["vss"])
    via(top, x, gate_y["vss"], 3, 4)
    ports.append(("vss", 4, x, gate_y["vss"], "bottom"))
via(top, 0, Y_ROW + 2.32, 1, 4)
ports.append(("vdd", 4, 0, Y_ROW + 2.32, "bottom"))

# TRACKS
for net, xs in reach.items():
    y = track_y.get(net, gate_y.get(net))
    wire(top, 3, min(xs), y, max(xs), y)

# PINS
# Clock pins drop on Metal4 from their tracks, placed in pairs about the axis. vcm and cmref leave
# on their tracks at opposite sides, so each output drop crosses one quiet reference.
for net, x in (("p1", -9.5), ("p1b", -2.5), ("p2b", 2.5), ("p2", 9.5)):
    via(top, x, gate_y[net], 3, 4)
    ports.append((net, 4, x, gate_y[net], "bottom"))
ports.append(("vcm", 3, min(reach["vcm"]), track_y["vcm"], "left"))
ports.append(("cmref", 3, max(reach["cmref"]), track_y["cmref"], "right"))
pins(top, ports)

write(top, sys.argv[1] if len(sys.argv) > 1 else "build/gds/cmfb.gds")
