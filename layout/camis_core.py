import itertools
import json
import math
import sys
from pathlib import Path

import gdstk

# DEVICE SIZES
# Each entry matches one device of the schematic. A matched pair is split into
# equal fingers, and a resistor into equal segments joined in series by metal.
# Fingers are at most 15 um wide. Wider ones put p-diffusion beyond Magic's 15 um
# latch-up distance from the tap ring.
PAIR = dict(w=30, l=0.5)  # xpair_inp, xpair_inn
STEER_N = dict(w=3, l=0.15)  # xsteer_inp_*, xsteer_inn_*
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

# WELLS
# Each NMOS steering group sits in its own isolated p-well on its pair drain, with the
# deep n-well on VDDA. Ring and well are drawn around the devices only, so that the
# junction is no larger than the devices need, and the buses pass outside.
WELL_MARGIN = 0.6  # threshold implant to p-tap ring
DEEP_MARGIN = 1.6  # p-tap ring to deep n-well edge
NWELL_OUTSIDE, NWELL_INSIDE = 0.4, 1.03  # n-well ring over the deep n-well edge
WELL_GAP = 1.0  # n-well ring to the nearest bus
WELL_SPACE = 13.0  # between the devices of two wells, for 6.3 um between deep n-wells
wells = []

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


def ring(x0, y0, x1, y1, implant, ties=(), sides_only=False, contacts=(), right_ties=()):
    """A tap ring on met1, tied where its net's buses cross its left side, and its right side at right_ties.

    With sides_only, the top and bottom stay on li so that drops on met1 can cross them,
    and the ring meets its own net's drops through contacts at the given x on the bottom.
    """
    box(TAP, x0, y0, x1, y0 + 0.5)
    box(TAP, x0, y1 - 0.5, x1, y1)
    box(TAP, x0, y0, x0 + 0.5, y1)
    box(TAP, x1 - 0.5, y0, x1, y1)
    box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + 0.625)
    box(implant, x0 - 0.125, y1 - 0.625, x1 + 0.125, y1 + 0.125)
    box(implant, x0 - 0.125, y0 - 0.125, x0 + 0.625, y1 + 0.125)
    box(implant, x1 - 0.625, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    for layer in (LI, MET1):
        if layer == LI or not sides_only:
            box(layer, x0, y0, x1, y0 + 0.5)
            box(layer, x0, y1 - 0.5, x1, y1)
        box(layer, x0, y0, x0 + 0.5, y1)
        box(layer, x1 - 0.5, y0, x1, y1)
    for cut, size, space in ((LICON, 0.17, 0.23), (MCON, 0.17, 0.23)):
        if cut == LICON or not sides_only:
            cuts(cut, size, space, x0 + 0.6, y0 + 0.08, x1 - 0.6, y0 + 0.42)
            cuts(cut, size, space, x0 + 0.6, y1 - 0.42, x1 - 0.6, y1 - 0.08)
        cuts(cut, size, space, x0 + 0.08, y0 + 0.6, x0 + 0.42, y1 - 0.6)
        cuts(cut, size, space, x1 - 0.42, y0 + 0.6, x1 - 0.08, y1 - 0.6)
    for y in ties:
        box(VIA1, x0 + 0.175, y - 0.075, x0 + 0.325, y + 0.075)
    for y in right_ties:
        box(VIA1, x1 - 0.325, y - 0.075, x1 - 0.175, y + 0.075)
    for x in contacts:
        box(MCON, x - 0.085, y0 + 0.165, x + 0.085, y0 + 0.335)


# FLOORPLAN
# Every row is a set of groups, each in its own guard ring. Terminals drop to met2
# buses below the devices, gates rise to buses above, and nets shared between rows
# run on met3 trunks at the left edge.
def abba(count, first, second):
    half = [first, second, second, first] * (count // 2)
    return half[: 2 * count]


MOST_FINGER_WIDTH = 15.0


def mos_group(kind, size, devices, dummy, alternating=False):
    """devices maps a letter to (source, gate, drain); a dummy stands at each end.

    The pattern is ABBA with its second half mirrored. With alternating it is ABAB with
    every B mirrored, so that the group is its own mirror image with A and B exchanged.
    """
    count = 2 * math.ceil(size["w"] / (2 * MOST_FINGER_WIDTH))
    pattern = ["dummy"] + (["A", "B"] * count if alternating else abba(count, "A", "B")) + ["dummy"]
    fingers = [(letter, devices.get(letter, (dummy, dummy, dummy))) for letter in pattern]
    if alternating:
        mirrored = [letter == "B" for letter in pattern]
    else:
        mirrored = [k >= len(fingers) / 2 for k in range(len(fingers))]
    return dict(kind="mos", type=kind, w=size["w"] / count, l=size["l"], fingers=fingers, mirrored=mirrored)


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
    [mos_group("n", CLAMP, {"A": ("VREF", "GATE", "HOLDP"), "B": ("VREF", "GATE", "HOLDN")}, "VSSA", alternating=True)],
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

# HOLD ROUTING
# HOLDP and HOLDN are routed alike, so that their wiring to ground and to VREF agree.
# Each has a trunk and, in every row that reaches it, a track at the bottom of the bus,
# and both are flanked by VSSA on either side over their whole length. The shields are
# tracks and trunks of VSSA, tied at the hold array. The rows that carry the hold nets
# are their own mirror images with the sides exchanged, as draw_row describes.
HOLD_NETS = ["HOLDP", "HOLDN"]
SHIELDS = ["VSSA", "VSSA:between", "VSSA:outside"]


def hold_drops(row):
    return sum(net in HOLD_NETS for group in row if group["kind"] == "mos" for _, (source, _, drain) in group["fingers"]
               for net in (source, drain))


# The lower hold track's drops are longer and cross two more tracks, which adds about
# 0.2 fF to the net for each drop. The rows are shared out between the two hold nets so that each
# has as many drops on the lower track.
LOWER = min(itertools.product(HOLD_NETS, repeat=len(ROWS)),
            key=lambda choice: abs(sum(hold_drops(row) * (1 if net == HOLD_NETS[0] else -1)
                                       for row, net in zip(ROWS, choice))))

# Each pair of matched nets is kept apart by a quiet trunk, for less coupling between the sides.
TRUNKS = ["VSSA", "HOLDP", "VSSA:between", "HOLDN", "VSSA:outside", "VREF", "GATE", "drain_inp", "VDDA", "drain_inn",
          "INT_N", "INT_NB", "return_holdp", "VBP_RETURN", "return_holdn", "INT_PB", "INT_P", "return_top_holdp",
          "SRC_INP", "return_top_holdn", "SRC_INN", "INP", "INN"]
assert shared <= set(TRUNKS), shared - set(TRUNKS)
# One trunk place is left empty beside the shields.
places = [k if k < len(HOLD_NETS + SHIELDS) else k + 1 for k in range(len(TRUNKS))]
trunk_x = {net: TRUNK_PITCH * place + TRUNK_WIDTH / 2 for net, place in zip(TRUNKS, places)}
trunk_span = {net: [] for net in TRUNKS}
left_edge = max(trunk_x.values()) + TRUNK_WIDTH / 2 + 4.0


def tracks(requests, reach=None, lower=None):
    """Bus tracks for one side of a row: each trunk net its own, local nets packed.

    Given reach, every track runs on to it. Where the hold nets are among the requests,
    they and their shields take the lowest tracks, lower first, and one is left empty above.
    """
    spans = {}
    for x, net in requests:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    if reach is not None:
        spans = {net: (low, max(high, reach)) for net, (low, high) in spans.items()}
    order, rows = [], []
    stack = []
    if spans.keys() & set(HOLD_NETS):
        upper = next(net for net in HOLD_NETS if net != lower)
        stack = [SHIELDS[0], lower, SHIELDS[1], upper, SHIELDS[2]]
        start = min(trunk_x[net] for net in stack) - 0.5
        end = max(spans[net][1] for net in stack if net in spans)
        for net in stack:
            order.append((net, len(rows), start, end))
            rows.append([(-math.inf, math.inf)])
        rows.append([(-math.inf, math.inf)])
    # VREF takes the next track, so that no other drop runs beside a hold drop where it crosses VREF.
    for net in sorted(set(spans) - set(stack), key=lambda n: (n != "VREF", n not in TRUNKS, spans[n][0])):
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


def well_frame(start, end, bottom, top):
    """Rings and wells of an isolated p-well around diffusion from start to end and bottom to top."""
    inner = (start - 0.25 - WELL_MARGIN, bottom - 0.4 - WELL_MARGIN, end + 0.25 + WELL_MARGIN, top + 0.6 + WELL_MARGIN)
    tap = (inner[0] - 0.5, inner[1] - 0.5, inner[2] + 0.5, inner[3] + 0.5)
    deep = (tap[0] - DEEP_MARGIN, tap[1] - DEEP_MARGIN, tap[2] + DEEP_MARGIN, tap[3] + DEEP_MARGIN)
    outer = (deep[0] - NWELL_OUTSIDE, deep[1] - NWELL_OUTSIDE, deep[2] + NWELL_OUTSIDE, deep[3] + NWELL_OUTSIDE)
    hole = (deep[0] + NWELL_INSIDE, deep[1] + NWELL_INSIDE, deep[2] - NWELL_INSIDE, deep[3] - NWELL_INSIDE)
    guard = (deep[0] - 0.215, deep[1] - 0.215, deep[2] + 0.215, deep[3] + 0.215)
    return dict(tap=tap, deep=deep, outer=outer, hole=hole, guard=guard)


# Room between the diffusion of a well group and the buses below and above it
WELL_BELOW = -well_frame(0.0, 0.0, 0.0, 0.0)["outer"][1] + WELL_GAP
WELL_ABOVE = well_frame(0.0, 0.0, 0.0, 0.0)["outer"][3] + WELL_GAP


def draw_row(row, y0, lower):
    # PLACEMENT
    # In a row that carries the hold nets each ring leaves the same room on both sides, and
    # every track runs as far past the last ring as the first ring lies from the trunks, so
    # that the row is its own mirror image with the two sides exchanged.
    carries = any(net in HOLD_NETS for group in row for net in group_nets(group))
    room = 2.5 if carries else 0.0
    x = left_edge + 3.0
    placed = []
    for k, group in enumerate(row):
        if k:
            x += WELL_SPACE if group.get("well") or row[k - 1].get("well") else 8.0 + room
        start = x
        items = []
        if group["kind"] == "mos":
            for (letter, (source, gate, drain)), mirrored in zip(group["fingers"], group["mirrored"]):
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

    def ring_sides(group, start, end):
        if group.get("well"):
            return well_frame(start, end, 0.0, 0.0)["guard"][0::2]
        return start - 1.2 - 2.5, end + 1.2 + room

    first, last = ring_sides(*placed[0][:3]), ring_sides(*placed[-1][:3])
    reach = last[1] + first[0] - (max(trunk_x.values()) + TRUNK_WIDTH / 2) if carries else None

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
        if group.get("well"):
            # the guard ring's straps to VDDA drop from both its sides
            guard = well_frame(start, end, 0.0, 0.0)["guard"]
            bottom_requests += [(guard[0] + 0.25, "VDDA"), (guard[2] - 0.25, "VDDA")]
        else:
            bottom_requests.append((start - 2.0, "VDDA" if group.get("type") == "p" else "VSSA"))
    bottom, bottom_count = tracks(bottom_requests, reach, lower)
    top, top_count = tracks(top_requests, reach)
    tallest = max(height for *_, height in placed)
    isolated = any(group.get("well") for group in row)
    device_y = y0 + bottom_count * BUS_PITCH + (WELL_BELOW if isolated else 1.5)
    top_y = device_y + tallest + (WELL_ABOVE if isolated else 1.5)
    bus_y, bus_end = {}, {}
    for side, base in ((bottom, y0), (top, top_y)):
        for net, k, low, high in side:
            y = base + k * BUS_PITCH + BUS_WIDTH / 2
            box(MET2, low, y - BUS_WIDTH / 2, high + 0.2, y + BUS_WIDTH / 2)
            bus_y.setdefault(net, []).append(y)
            bus_end[net, y] = high
            if net in TRUNKS:
                via2(trunk_x[net], y)
                trunk_span[net].append(y)
    bottom_y = {net: y0 + k * BUS_PITCH + BUS_WIDTH / 2 for net, k, *_ in bottom}
    gate_y = {net: top_y + k * BUS_PITCH + BUS_WIDTH / 2 for net, k, *_ in top}
    row_top = top_y + top_count * BUS_PITCH
    # In a row that carries the hold nets every other drop runs down to the lowest of
    # the other tracks, so that each hold drop has the same neighbours in either group.
    floor = {net: y for net, y in bottom_y.items()}
    if carries:
        lowest = min(y for net, y in bottom_y.items() if net not in HOLD_NETS + SHIELDS)
        floor = {net: y if net in HOLD_NETS else min(y, lowest) for net, y in bottom_y.items()}

    # DEVICES AND DROPS
    for group, start, end, items, height in placed:
        drops = []
        for item in items:
            if item[0] == "finger":
                _, fx, _, source, gate, drain, mirrored = item
                columns, (gx, gnet), width = finger(fx, device_y, group["w"], group["l"], source, gate, drain, mirrored)
                for cx, net in columns:
                    box(MET1, cx - 0.145, floor[net] - 0.16, cx + 0.145, device_y + group["w"] - 0.02)
                    via1(cx, bottom_y[net], 0.145)
                    drops.append((cx, net))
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
        if group["kind"] == "mos":
            implant = NSDM if group["type"] == "n" else PSDM
            box(implant, start - 0.125, device_y - 0.125, end + 0.125, device_y + group["w"] + 0.125)
            if group.get("lvt"):
                box(LVTN, start - 0.25, device_y - 0.4, end + 0.25, device_y + group["w"] + 0.6)
        else:
            box(RPM, start - 0.2, device_y - 0.2, end + 0.2, device_y + height + 0.2)
            box(PSDM, start - 0.11, device_y - 0.11, end + 0.11, device_y + height + 0.11)
            box(NPC, start - 0.095, device_y - 0.095, end + 0.095, device_y + height + 0.095)
        (rx0, rx1), (ry0, ry1) = ring_sides(group, start, end), (y0 - 1.5, row_top + 1.0)
        if group.get("well"):
            frame = well_frame(start, end, device_y, device_y + group["w"])
            # The p-well ring meets the well's net where that net's drops cross it.
            ring(*frame["tap"], PSDM, sides_only=True, contacts=[cx for cx, net in drops if net == group["well"]])
            box(DNWELL, *frame["deep"])
            outer, hole = frame["outer"], frame["hole"]
            box(NWELL, outer[0], outer[1], outer[2], hole[1])
            box(NWELL, outer[0], hole[3], outer[2], outer[3])
            box(NWELL, outer[0], outer[1], hole[0], outer[3])
            box(NWELL, hole[2], outer[1], outer[2], outer[3])
            guard = frame["guard"]
            ring(*guard, NSDM, sides_only=True)
            for side in (guard[0], guard[2] - 0.5):
                box(MET1, side, floor["VDDA"] - 0.16, side + 0.5, guard[1] + 0.5)
                via1(side + 0.25, bottom_y["VDDA"], 0.25)
            across, along = hole[2] - hole[0], hole[3] - hole[1]
            wells.append(dict(net=group["well"], supply="VDDA", area_um2=round(across * along, 2),
                              perimeter_um=round(2 * (across + along), 2)))
        else:
            net, implant = ("VDDA", NSDM) if group.get("type") == "p" else ("VSSA", PSDM)
            ties = bus_y.get(net, [])
            ring(rx0, ry0, rx1, ry1, implant, ties, right_ties=[y for y in ties if bus_end[net, y] > rx1])
            if group.get("type") == "p":
                box(NWELL, rx0 - 0.5, ry0 - 0.5, rx1 + 0.5, ry1 + 0.5)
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
        box(MET5, min(trunk_x[name] for name in HOLD_NETS) - 0.8, y - 0.8, x0 + 9 * pitch, y + 0.8)
        via4(trunk_x[net], y)
        via3(trunk_x[net], y)
        trunk_span[net].append(y)
    ground = y0 + height + margin - 1.0
    box(MET2, trunk_x["VSSA"] - 0.25, ground - 0.25, x0, ground + 0.25)
    for net in SHIELDS:
        via2(trunk_x[net], ground)
        trunk_span[net].append(ground)
    cuts(VIA2, 0.2, 0.2, x0 - margin + 0.3, ground - 0.1, x0 - 0.5, ground + 0.1)
    box(MET2, x0 - margin, ground - 0.25, x0 - 0.3, ground + 0.25)
    return y0 + height + margin


# ASSEMBLY
y = hold_array(left_edge + 3.0, 0.0) + ROW_GAP
for row, lower in zip(ROWS, LOWER):
    y = draw_row(row, y, lower) + ROW_GAP

# The hold trunks and their shields all run the full height of either hold trunk.
hold_span = [y for net in HOLD_NETS + SHIELDS[1:] for y in trunk_span[net]]
for net in HOLD_NETS + SHIELDS:
    trunk_span[net] += [min(hold_span), max(hold_span)]

for net, spans in trunk_span.items():
    if spans:
        x = trunk_x[net]
        box(MET3, x - TRUNK_WIDTH / 2, min(spans) - 0.3, x + TRUNK_WIDTH / 2, max(spans) + 0.3)
        if net in PORTS:
            cell.add(gdstk.Label(net, (x, max(spans)), layer=LABEL[MET3][0], texttype=LABEL[MET3][1]))

library = gdstk.Library("camis_core", unit=1e-6, precision=1e-9)
library.add(cell)
gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/camis_core.gds")
library.write_gds(gds)

# WELL REPORT
# Area and perimeter of each isolated p-well, for its junction to the deep n-well
report = gds.with_name(gds.stem + "_wells.json")
report.write_text(json.dumps(wells, indent=1) + "\n")
for well in wells:
    print(f"p-well on {well['net']}: {well['area_um2']} um2, {well['perimeter_um']} um")
