import math
import sys

import gdstk

# DEVICE SIZES
# Each entry matches one device of the schematic. A matched pair is split into
# equal fingers, and a resistor into equal segments joined in series by metal.
# Fingers are at most 15 um wide. Wider ones put p-diffusion beyond Magic's 15 um
# latch-up distance from the tap ring.
PAIR = dict(w=30, l=0.5)  # xpair_inp, xpair_inn
STEER_N = dict(w=20, l=0.15)  # xsteer_inp_*, xsteer_inn_*
STEER_P = dict(w=40, l=0.15)  # xsteer_return_*
RETURN = dict(w=240, l=1.5)  # xreturn_holdp, xreturn_holdn
CLAMP = dict(w=8, l=0.15)  # xclamp_holdp, xclamp_holdn
DEGENERATION = dict(w=1.41, l=146, segments=2)  # xdegeneration
RETURN_RES = dict(w=2.85, l=75, segments=2)  # xreturn_res_holdp, xreturn_res_holdn
HOLD = dict(w=30.2, l=30.2, units=16)  # xhold_holdp, xhold_holdn, top plate first

PORTS = ["INP", "INN", "SRC_INP", "SRC_INN", "HOLDP", "HOLDN", "VREF", "INT_N", "INT_NB", "INT_P", "INT_PB",
         "GATE", "VBP_RETURN", "VDDA", "VSSA"]

# LAYERS
NWELL, DNWELL = (64, 20), (64, 18)
DIFF, TAP = (65, 20), (65, 44)
POLY, POLY_RES = (66, 20), (66, 13)
LICON, NPC = (66, 44), (95, 20)
LI, MCON = (67, 20), (67, 44)
MET1, VIA1 = (68, 20), (68, 44)
MET2, VIA2 = (69, 20), (69, 44)
MET3, VIA3 = (70, 20), (70, 44)
MET4, VIA4 = (71, 20), (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
NSDM, PSDM, LVTN, RPM = (93, 44), (94, 20), (125, 44), (86, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET5: (72, 5)}

GRID = 0.005
BUS_PITCH = 1.0
BUS_WIDTH = 0.5
TRUNK_PITCH = 1.2
TRUNK_WIDTH = 0.6
ROW_GAP = 8.0

cell = gdstk.Cell("camis_core")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def cuts(layer, size, space, x0, y0, x1, y1):
    """An array of square cuts centred in a box."""
    pitch = size + space
    nx, ny = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1), max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - (nx - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            box(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)


def via1(x, y, half=0.16):
    box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(MET1, x - half, y - 0.16, x + half, y + 0.16)
    box(MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(MET2, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box(MET3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def via3(x, y):
    box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(MET3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    box(MET4, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def via4(x, y):
    box(VIA4, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    box(MET4, x - 0.6, y - 0.6, x + 0.6, y + 0.6)
    box(MET5, x - 0.8, y - 0.8, x + 0.8, y + 0.8)


# DEVICES
def finger(x, y, w, l, source, gate, drain, mirrored):
    """One gate on its own diffusion, with its terminals on met1 columns."""
    width = 0.58 + l
    box(DIFF, x, y, x + width, y + w)
    box(POLY, x + 0.29, y - 0.15, x + 0.29 + l, y + w + 0.11)
    centre = x + width / 2
    pad = max(l, 0.33) / 2
    # The gate contact sits 0.25 um above the diffusion, for the p+ spacing of a PMOS.
    box(POLY, centre - pad, y + w + 0.11, centre + pad, y + w + 0.5)
    box(LICON, centre - 0.085, y + w + 0.25, centre + 0.085, y + w + 0.42)
    box(NPC, centre - 0.185, y + w + 0.15, centre + 0.185, y + w + 0.52)
    box(LI, centre - 0.165, y + w + 0.17, centre + 0.165, y + w + 0.5)
    box(MCON, centre - 0.085, y + w + 0.25, centre + 0.085, y + w + 0.42)
    columns = []
    # The li over each contact column widens outwards only, to keep its spacing across the gate.
    for left, outward in ((x + 0.06, -0.08), (x + width - 0.23, 0.08)):
        count = int((w - 0.2 - 0.17) / 0.34) + 1
        start = y + (w - (count - 1) * 0.34 - 0.17) / 2
        end = start + (count - 1) * 0.34 + 0.17
        for k in range(count):
            box(LICON, left, start + k * 0.34, left + 0.17, start + k * 0.34 + 0.17)
        box(LI, min(left, left + outward), start - 0.08, max(left + 0.17, left + 0.17 + outward), end + 0.08)
        cuts(MCON, 0.17, 0.19, left, start, left + 0.17, end)
        columns.append(left + 0.085)
    ends = [source, drain][::-1] if mirrored else [source, drain]
    return [(columns[0], ends[0]), (columns[1], ends[1])], (centre, gate), width


def resistor(x, y, w, l, bottom, top):
    """One straight res_high_po segment with contact heads at both ends."""
    head = 2.08
    box(POLY, x, y, x + w, y + 2 * head + l)
    box(POLY_RES, x, y + head, x + w, y + head + l)
    count = int((w - 0.53 + 0.5) / 0.69)
    step = (w - 0.53 - 0.19) / max(count - 1, 1)
    for y0 in (y + 0.08, y + head + l):
        for k in range(count):
            left = x + 0.265 + k * step
            box(LICON, left, y0, left + 0.19, y0 + 2.0)
    box(LI, x, y, x + w, y + head + 0.08)
    box(LI, x, y + head + l - 0.08, x + w, y + 2 * head + l)
    box(MET1, x + 0.02, y + 0.06, x + w - 0.02, y + head - 0.02)
    box(MET1, x + 0.02, y + head + l + 0.02, x + w - 0.02, y + 2 * head + l - 0.06)
    cuts(MCON, 0.17, 0.19, x + 0.1, y + 0.15, x + w - 0.1, y + head - 0.1)
    cuts(MCON, 0.17, 0.19, x + 0.1, y + head + l + 0.1, x + w - 0.1, y + 2 * head + l - 0.15)
    centre = x + w / 2
    return [(centre, y + 1.0, bottom)], [(centre, y + 2 * head + l - 1.0, top)]


def ring(x0, y0, x1, y1, implant, ties):
    """A tap ring on met1, tied where its net's buses cross its left side."""
    box(TAP, x0, y0, x1, y0 + 0.5)
    box(TAP, x0, y1 - 0.5, x1, y1)
    box(TAP, x0, y0, x0 + 0.5, y1)
    box(TAP, x1 - 0.5, y0, x1, y1)
    box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + 0.625)
    box(implant, x0 - 0.125, y1 - 0.625, x1 + 0.125, y1 + 0.125)
    box(implant, x0 - 0.125, y0 - 0.125, x0 + 0.625, y1 + 0.125)
    box(implant, x1 - 0.625, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    for layer in (LI, MET1):
        box(layer, x0, y0, x1, y0 + 0.5)
        box(layer, x0, y1 - 0.5, x1, y1)
        box(layer, x0, y0, x0 + 0.5, y1)
        box(layer, x1 - 0.5, y0, x1, y1)
    for cut, size, space in ((LICON, 0.17, 0.23), (MCON, 0.17, 0.23)):
        cuts(cut, size, space, x0 + 0.6, y0 + 0.08, x1 - 0.6, y0 + 0.42)
        cuts(cut, size, space, x0 + 0.6, y1 - 0.42, x1 - 0.6, y1 - 0.08)
        cuts(cut, size, space, x0 + 0.08, y0 + 0.6, x0 + 0.42, y1 - 0.6)
        cuts(cut, size, space, x1 - 0.42, y0 + 0.6, x1 - 0.08, y1 - 0.6)
    for y in ties:
        box(VIA1, x0 + 0.175, y - 0.075, x0 + 0.325, y + 0.075)


# FLOORPLAN
# Every row is a set of groups, each in its own guard ring. Terminals drop to met2
# buses below the devices, gates rise to buses above, and nets shared between rows
# run on met3 trunks at the left edge.
def abba(count, first, second):
    half = [first, second, second, first] * (count // 2)
    return half[: 2 * count]


MOST_FINGER_WIDTH = 15.0


def mos_group(kind, size, devices, dummy, mirror=True):
    """devices maps a letter to (source, gate, drain); the pattern is ABBA with a dummy at each end."""
    count = 2 * math.ceil(size["w"] / (2 * MOST_FINGER_WIDTH))
    pattern = ["dummy"] + abba(count, "A", "B") + ["dummy"]
    fingers = [(letter, devices.get(letter, (dummy, dummy, dummy))) for letter in pattern]
    return dict(kind="mos", type=kind, w=size["w"] / count, l=size["l"], fingers=fingers, mirror=mirror)


def res_group(size, chains, dummy):
    """chains lists each resistor's segments in order, as (position, name); ends are its two nets."""
    segments = {}
    for (first, last), positions in chains:
        nets = [first] + [f"{first}_{last}_{k}" for k in range(1, len(positions))] + [last]
        for k, position in enumerate(positions):
            low, high = nets[k], nets[k + 1]
            segments[position] = (low, high) if k % 2 == 0 else (high, low)
    total = max(segments) + 1
    order = [(dummy, dummy)] + [segments[k] for k in range(total)] + [(dummy, dummy)]
    return dict(kind="res", w=size["w"], l=size["l"] / size["segments"], segments=order)


def interleaved(count):
    a, b = [], []
    for k in range(count):
        (a if abba(count, 0, 1)[k] == 0 else b).append(k)
    return a, b


steer_p = mos_group("n", STEER_N, {"A": ("drain_inp", "INT_N", "HOLDN"), "B": ("drain_inp", "INT_NB", "VREF")}, "drain_inp")
steer_n = mos_group("n", STEER_N, {"A": ("drain_inn", "INT_N", "HOLDP"), "B": ("drain_inn", "INT_NB", "VREF")}, "drain_inn")
steer_p.update(lvt=True, well="drain_inp")
steer_n.update(lvt=True, well="drain_inn")

return_holdp, return_holdn = interleaved(2 * RETURN_RES["segments"])
degeneration = list(range(DEGENERATION["segments"]))

ROWS = [
    [mos_group("n", CLAMP, {"A": ("VREF", "GATE", "HOLDP"), "B": ("VREF", "GATE", "HOLDN")}, "VSSA")],
    [steer_p, steer_n],
    [mos_group("p", STEER_P, {"A": ("return_holdp", "INT_PB", "HOLDP"), "B": ("return_holdp", "INT_P", "VREF")}, "VDDA"),
     mos_group("p", STEER_P, {"A": ("return_holdn", "INT_PB", "HOLDN"), "B": ("return_holdn", "INT_P", "VREF")}, "VDDA")],
    [dict(mos_group("p", RETURN, {"A": ("return_top_holdp", "VBP_RETURN", "return_holdp"),
                                  "B": ("return_top_holdn", "VBP_RETURN", "return_holdn")}, "VDDA"), lvt=True)],
    [res_group(RETURN_RES, [(("VDDA", "return_top_holdp"), return_holdp),
                            (("VDDA", "return_top_holdn"), return_holdn)], "VSSA"),
     res_group(DEGENERATION, [(("SRC_INP", "SRC_INN"), degeneration)], "VSSA")],
    [mos_group("n", PAIR, {"A": ("SRC_INP", "INP", "drain_inp"), "B": ("SRC_INN", "INN", "drain_inn")}, "VSSA")],
]


def group_nets(group):
    if group["kind"] == "mos":
        return {net for _, ends in group["fingers"] for net in ends}
    return {net for ends in group["segments"] for net in ends}


row_nets = [set().union(*map(group_nets, row)) | {"VSSA", "VDDA"} for row in ROWS]
shared = {net for net in set().union(*row_nets) if sum(net in nets for nets in row_nets) > 1 or net in PORTS}
# Each pair of matched nets is kept apart by a quiet trunk, for less coupling between the sides.
TRUNKS = ["VREF", "HOLDP", "VSSA", "HOLDN", "GATE", "drain_inp", "VDDA", "drain_inn", "INT_N", "INT_NB", "return_holdp",
          "VBP_RETURN", "return_holdn", "INT_PB", "INT_P", "return_top_holdp", "SRC_INP", "return_top_holdn", "SRC_INN",
          "INP", "INN"]
assert shared <= set(TRUNKS), shared - set(TRUNKS)
trunk_x = {net: TRUNK_PITCH * k + TRUNK_WIDTH / 2 for k, net in enumerate(TRUNKS)}
trunk_span = {net: [] for net in TRUNKS}
left_edge = TRUNK_PITCH * len(TRUNKS) + 4.0


def tracks(requests):
    """Bus tracks for one side of a row: each trunk net its own, local nets packed."""
    order, spans = [], {}
    for x, net in requests:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    rows = []
    for net in sorted(spans, key=lambda n: (n not in TRUNKS, spans[n][0])):
        low, high = spans[net]
        if net in TRUNKS:
            low = trunk_x[net] - 0.5
        for k, used in enumerate(rows):
            if net not in TRUNKS and all(high + 1.0 < a or low - 1.0 > b for a, b in used):
                used.append((low, high))
                order.append((net, k, low, high))
                break
        else:
            rows.append([(low, high)])
            order.append((net, len(rows) - 1, low, high))
    return order, len(rows)


def draw_row(row, y0):
    # PLACEMENT
    x = left_edge + 3.0
    placed = []
    for group in row:
        start = x
        bottoms, tops, heights, items = [], [], [], []
        if group["kind"] == "mos":
            count = len(group["fingers"])
            for k, (letter, (source, gate, drain)) in enumerate(group["fingers"]):
                mirrored = group["mirror"] and k >= count / 2
                items.append(("finger", x, letter, source, gate, drain, mirrored))
                x += 0.58 + group["l"] + 0.5
            x -= 0.5
            height = group["w"]
        else:
            for low, high in group["segments"]:
                items.append(("segment", x, low, high))
                x += group["w"] + 1.0
            x -= 1.0
            height = group["l"] + 4.16
        placed.append((group, start, x, items, height))
        x += 16.0 if group.get("well") else 8.0

    # BUS TRACKS
    bottom_requests, top_requests = [], []
    for group, start, end, items, height in placed:
        for item in items:
            if item[0] == "finger":
                _, fx, _, source, gate, drain, mirrored = item
                width = 0.58 + group["l"]
                ends = [drain, source] if mirrored else [source, drain]
                bottom_requests += [(fx + 0.145, ends[0]), (fx + width - 0.145, ends[1])]
                top_requests.append((fx + width / 2, gate))
            else:
                _, sx, low, high = item
                bottom_requests.append((sx + group["w"] / 2, low))
                top_requests.append((sx + group["w"] / 2, high))
        ring_net = "VDDA" if group.get("type") == "p" or group.get("well") else "VSSA"
        bottom_requests.append((start - 2.0, ring_net))
        if group.get("well"):
            bottom_requests.append((start - 1.0, group["well"]))
    bottom, bottom_count = tracks(bottom_requests)
    top, top_count = tracks(top_requests)
    tallest = max(height for *_, height in placed)
    device_y = y0 + bottom_count * BUS_PITCH + 1.5
    top_y = device_y + tallest + 1.5
    bus_y = {}
    for side, base in ((bottom, y0), (top, top_y)):
        for net, k, low, high in side:
            y = base + k * BUS_PITCH + BUS_WIDTH / 2
            box(MET2, low, y - BUS_WIDTH / 2, high + 0.2, y + BUS_WIDTH / 2)
            bus_y.setdefault(net, []).append(y)
            if net in TRUNKS:
                via2(trunk_x[net], y)
                trunk_span[net].append(y)
    bottom_y = {net: y0 + k * BUS_PITCH + BUS_WIDTH / 2 for net, k, *_ in bottom}
    gate_y = {net: top_y + k * BUS_PITCH + BUS_WIDTH / 2 for net, k, *_ in top}
    row_top = top_y + top_count * BUS_PITCH

    # DEVICES AND DROPS
    for group, start, end, items, height in placed:
        for item in items:
            if item[0] == "finger":
                _, fx, _, source, gate, drain, mirrored = item
                columns, (gx, gnet), width = finger(fx, device_y, group["w"], group["l"], source, gate, drain, mirrored)
                for cx, net in columns:
                    box(MET1, cx - 0.145, bottom_y[net] - 0.16, cx + 0.145, device_y + group["w"] - 0.02)
                    via1(cx, bottom_y[net], 0.145)
                box(MET1, gx - 0.145, device_y + group["w"] + 0.19, gx + 0.145, gate_y[gnet] + 0.16)
                via1(gx, gate_y[gnet], 0.145)
            else:
                _, sx, low, high = item
                [(bx, by, bnet)], [(tx, ty, tnet)] = resistor(sx, device_y, group["w"], group["l"], low, high)
                box(MET1, bx - 0.25, bottom_y[bnet] - 0.16, bx + 0.25, by)
                via1(bx, bottom_y[bnet])
                box(MET1, tx - 0.25, ty, tx + 0.25, gate_y[tnet] + 0.16)
                via1(tx, gate_y[tnet])

        # IMPLANTS AND WELLS
        margin = 1.2
        x0, x1 = start - margin, end + margin
        if group["kind"] == "mos":
            implant = NSDM if group["type"] == "n" else PSDM
            box(implant, start - 0.125, device_y - 0.125, end + 0.125, device_y + group["w"] + 0.125)
            if group.get("lvt"):
                box(LVTN, start - 0.25, device_y - 0.4, end + 0.25, device_y + group["w"] + 0.6)
        else:
            box(RPM, start - 0.2, device_y - 0.2, end + 0.2, device_y + height + 0.2)
            box(PSDM, start - 0.11, device_y - 0.11, end + 0.11, device_y + height + 0.11)
            box(NPC, start - 0.095, device_y - 0.095, end + 0.095, device_y + height + 0.095)
        ry0, ry1 = y0 - 1.5, row_top + 1.0
        rx0 = x0 - 2.5
        if group.get("well"):
            ring(rx0, ry0, x1, ry1, PSDM, bus_y.get(group["well"], []))
            well = (rx0 - 1.6, ry0 - 1.6, x1 + 1.6, ry1 + 1.6)
            box(DNWELL, *well)
            outer = (well[0] - 0.4, well[1] - 0.4, well[2] + 0.4, well[3] + 0.4)
            inner = (well[0] + 1.03, well[1] + 1.03, well[2] - 1.03, well[3] - 1.03)
            box(NWELL, outer[0], outer[1], outer[2], inner[1])
            box(NWELL, outer[0], inner[3], outer[2], outer[3])
            box(NWELL, outer[0], outer[1], inner[0], outer[3])
            box(NWELL, inner[2], outer[1], outer[2], outer[3])
            ring(well[0] - 0.215, well[1] - 0.215, well[2] + 0.215, well[3] + 0.215, NSDM, bus_y.get("VDDA", []))
        elif group.get("type") == "p":
            ring(rx0, ry0, x1, ry1, NSDM, bus_y.get("VDDA", []))
            box(NWELL, rx0 - 0.5, ry0 - 0.5, x1 + 0.5, ry1 + 0.5)
        else:
            ring(rx0, ry0, x1, ry1, PSDM, bus_y.get("VSSA", []))
    return row_top + 2.0


# HOLD CAPACITORS
# Units of the two sides alternate by column as P N N P P N N P, so both centroids sit
# at the array's centre, and a ring of dummy units with both plates on VSSA surrounds them.
def hold_array(x0, y0):
    side = (HOLD["w"] * HOLD["l"] / HOLD["units"]) ** 0.5
    space = 2.0
    pitch = side + space
    columns, rows = 8 + 2, HOLD["units"] // 4 + 2
    width, height = columns * pitch - space, rows * pitch - space
    margin = 2.0
    box(MET3, x0 - margin, y0 - margin, x0 + width + margin, y0 + height + margin)
    order = ["HOLDP", "HOLDN", "HOLDN", "HOLDP", "HOLDP", "HOLDN", "HOLDN", "HOLDP"]
    for i in range(columns):
        for j in range(rows):
            ux, uy = x0 + i * pitch, y0 + j * pitch
            # The top plate is contacted by a narrow met4 strip only. Met4 over the
            # whole plate extracts about 6 fF more to the bottom plate for each unit.
            centre = ux + side / 2
            box(CAPM, ux, uy, ux + side, uy + side)
            box(MET4, centre - 0.6, uy + 0.195, centre + 0.6, uy + side - 0.195)
            cuts(VIA3, 0.2, 0.2, centre - 0.3, uy + 0.45, centre + 0.3, uy + side - 0.45)
            if i in (0, columns - 1) or j in (0, rows - 1):
                dx = -1 if i == 0 else 1 if i == columns - 1 else 0
                dy = -1 if j == 0 and dx == 0 else 1 if j == rows - 1 and dx == 0 else 0
                cx, cy = ux + side / 2 + dx * (side / 2 + 1.0), uy + side / 2 + dy * (side / 2 + 1.0)
                box(MET4, min(cx - 0.3, ux + side / 2), min(cy - 0.3, uy + side / 2),
                    max(cx + 0.3, ux + side / 2), max(cy + 0.3, uy + side / 2))
                box(VIA3, cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
    buses = {"HOLDP": y0 + 2 * pitch + side / 2, "HOLDN": y0 + 3 * pitch + side / 2}
    for i, net in enumerate(order, start=1):
        ux = x0 + i * pitch
        box(MET4, ux + side / 2 - 0.6, y0 + pitch + 0.195, ux + side / 2 + 0.6, y0 + (rows - 1) * pitch - space - 0.195)
        via4(ux + side / 2, buses[net])
    for net, y in buses.items():
        box(MET5, trunk_x[net] - 0.8, y - 0.8, x0 + 9 * pitch, y + 0.8)
        via4(trunk_x[net], y)
        via3(trunk_x[net], y)
        trunk_span[net].append(y)
    ground = y0 + height + margin - 1.0
    box(MET2, trunk_x["VSSA"] - 0.25, ground - 0.25, x0, ground + 0.25)
    via2(trunk_x["VSSA"], ground)
    cuts(VIA2, 0.2, 0.2, x0 - margin + 0.3, ground - 0.1, x0 - 0.5, ground + 0.1)
    box(MET2, x0 - margin, ground - 0.25, x0 - 0.3, ground + 0.25)
    trunk_span["VSSA"].append(ground)
    return y0 + height + margin


# ASSEMBLY
y = hold_array(left_edge + 3.0, 0.0) + ROW_GAP
for row in ROWS:
    y = draw_row(row, y) + ROW_GAP

for net, spans in trunk_span.items():
    if spans:
        x = trunk_x[net]
        box(MET3, x - TRUNK_WIDTH / 2, min(spans) - 0.3, x + TRUNK_WIDTH / 2, max(spans) + 0.3)
        if net in PORTS:
            cell.add(gdstk.Label(net, (x, max(spans)), layer=LABEL[MET3][0], texttype=LABEL[MET3][1]))

library = gdstk.Library("camis_core", unit=1e-6, precision=1e-9)
library.add(cell)
library.write_gds(sys.argv[1] if len(sys.argv) > 1 else "build/gds/camis_core.gds")
