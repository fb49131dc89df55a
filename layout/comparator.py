import os

import gdstk

# model, total width and length in um, fingers
LATCH = {
    "mt": ("nfet_01v8", 4, 0.15, 4),  # four 1 um fingers share both tail diffusions
    "m1": ("nfet_01v8", 6, 0.15, 2),  # two 3 um fingers: small-device factor 1.67, against 1.52 for one device
    "m2": ("nfet_01v8", 6, 0.15, 2),
    "m3": ("nfet_01v8", 2, 0.15, 2),  # two fingers each, so the cross-coupled pairs can interleave
    "m4": ("nfet_01v8", 2, 0.15, 2),
    "m5": ("pfet_01v8", 2, 0.15, 2),
    "m6": ("pfet_01v8", 2, 0.15, 2),
    "r1": ("pfet_01v8", 1, 0.15, 1),  # reset and logic devices are single fingers, as in the schematic
    "r2": ("pfet_01v8", 1, 0.15, 1),
    "r3": ("pfet_01v8", 1, 0.15, 1),
    "r4": ("pfet_01v8", 1, 0.15, 1),
    "i1": ("pfet_01v8", 0.42, 0.15, 1),
    "i2": ("nfet_01v8", 1, 0.15, 1),
    "i3": ("pfet_01v8", 0.42, 0.15, 1),
    "i4": ("nfet_01v8", 1, 0.15, 1),
    "a1": ("pfet_01v8", 2, 0.15, 1),
    "a2": ("pfet_01v8", 2, 0.15, 1),
    "a3": ("nfet_01v8", 0.5, 0.15, 1),
    "a4": ("nfet_01v8", 0.5, 0.15, 1),
    "b1": ("pfet_01v8", 2, 0.15, 1),
    "b2": ("pfet_01v8", 2, 0.15, 1),
    "b3": ("nfet_01v8", 0.5, 0.15, 1),
    "b4": ("nfet_01v8", 0.5, 0.15, 1),
}

PREAMP = {
    "m1": ("nfet_01v8_lvt", 32, 0.5, 4),  # four 8 um fingers in an AABBBBAA row, so both drains get two diffusions
    "m2": ("nfet_01v8_lvt", 32, 0.5, 4),
    "mt": ("nfet_01v8_lvt", 15, 1, 3),  # three 5 um fingers, the width of the bias diode, so the mirror ratio holds
    "m8": ("nfet_01v8_lvt", 5, 1, 2),  # split across both ends of the tail row to keep it symmetric
    "m3": ("pfet_01v8_lvt", 3, 1.125, 1),
    "m4": ("pfet_01v8_lvt", 3, 1.125, 1),
    "m5": ("pfet_01v8_lvt", 4.5, 4, 1),
    "m6": ("pfet_01v8_lvt", 4.5, 4, 1),
    "m7": ("pfet_01v8_lvt", 4.2, 4, 2),  # split in two at the centre of the load row
}

# rows from the bottom: diffusion islands (net, device, net, ...), gates as device -> (net, bar side,
# side where the bar leaves for its column), and optionally the order of the met2 tracks, where a net
# may take two. A latch row that holds both halves is point-symmetric: rotated by 180 degrees with P
# and N exchanged, it maps onto itself, so the P bar leaves at the top to the left and the N bar at
# the bottom to the right. A mirror image about the centre line would make the bars of an
# interdigitated pair cross.
LATCH_FLOOR = {
    "nfet": [
        (["VSS mt TAIL mt VSS mt TAIL mt VSS"], {"mt": ("CLK", "top", "both")}),
        (["VSS dummy VSS", "DP m1 TAIL m2 DN", "DP m1 TAIL m2 DN", "VSS dummy VSS"],
         {"m1": ("INP", "top", "left"), "m2": ("INN", "bottom", "right")},
         ["VSS", "DP", "TAIL", "DN", "VSS"]),
        (["SP m3 DP", "DN m4 SN", "SP m3 DP", "DN m4 SN"],
         {"m3": ("SN", "top", "right"), "m4": ("SP", "bottom", "left")}),
        (["IP i2 VSS i4 IN"], {"i2": ("SP", "top", "left"), "i4": ("SN", "bottom", "right")}),
        (["VSS b3 OUTN b4 VSS a4 OUTP a3 VSS"],
         {"b3": ("IP", "top", "left"), "b4": ("OUTP", "bottom", "left"),
          "a4": ("OUTN", "top", "right"), "a3": ("IN", "bottom", "right")},
         ["OUTN", "VSS", "OUTP"]),
    ],
    "pfet": [
        (["OUTN b2 BX b1 VDDA a1 AX a2 OUTP"],
         {"b2": ("IP", "top", "left"), "b1": ("OUTP", "bottom", "left"),
          "a1": ("OUTN", "top", "right"), "a2": ("IN", "bottom", "right")}),
        (["IP i1 VDDA i3 IN"], {"i1": ("SP", "top", "left"), "i3": ("SN", "bottom", "right")}),
        (["SP m5 VDDA m6 SN", "SP m5 VDDA m6 SN"],
         {"m5": ("SN", "top", "right"), "m6": ("SP", "bottom", "left")}),
        (["DP r3 VDDA r1 SP", "SN r2 VDDA r4 DN"],
         {"r1": ("CLK", "top", "left"), "r3": ("CLK", "top", "left"),
          "r2": ("CLK", "bottom", "right"), "r4": ("CLK", "bottom", "right")},
         ["DP", "SP", "VDDA", "SN", "DN"]),
    ],
    # columns beside the rows, innermost first
    "left": ["OUTP", "IP", "SP", "DP", "TAIL", "CLK", "INP"],
    "right": ["OUTN", "IN", "SN", "DN", "TAIL", "CLK", "INN"],
    # rail strips between rows, and met2 tracks centred on each row
    "shields": True,
}

PREAMP_FLOOR = {
    "nfet": [
        (["PB m8 VSS", "TAIL mt VSS mt TAIL mt VSS", "VSS m8 PB"],
         {"mt": ("NBIAS", "top", "both"), "m8": ("NBIAS", "top", "both")}),
        (["VSS dummy VSS",
          "TAIL m1 OUTN m1 TAIL m2 OUTP m2 TAIL m2 OUTP m2 TAIL m1 OUTN m1 TAIL",
          "VSS dummy VSS"],
         {"m1": ("INP", "top", "left"), "m2": ("INN", "bottom", "right")},
         ["OUTN", "TAIL", "OUTP", None, "VSS"]),
    ],
    "pfet": [
        (["OUTN m3 VDDA", "VDDA m5 OUTN", "VDDA m7 PB m7 VDDA", "OUTP m6 VDDA", "VDDA m4 OUTP"],
         {"m3": ("OUTN", "bottom", "left"), "m4": ("OUTP", "bottom", "right"),
          "m5": ("PB", "top", "both"), "m6": ("PB", "top", "both"), "m7": ("PB", "top", "both")},
         ["OUTN", "PB", "OUTP", None, "VDDA"]),
    ],
    "left": ["OUTN", "PB", "TAIL", "NBIAS", "INP"],
    "right": ["OUTP", "PB", "TAIL", "NBIAS", "INN"],
}

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "pin": (68, 16), "label": (68, 5), "hvtp": (78, 44), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
    "met2pin": (69, 16), "met2label": (69, 5), "met3pin": (70, 16), "met3label": (70, 5),
    "met4pin": (71, 16), "met4label": (71, 5),
}

GRID = 0.005
SD = 0.36  # diffusion beside a gate, wide enough that single-finger gate pads clear each other
ENDCAP = 0.13
BAR_GAP = 0.35  # clears the endcap of a finger that does not join the bar
BAR = 0.33
ISLAND_GAP = 0.3
PITCH = 0.5
TRACK = 0.3
ROW_GAP = 0.5
SHIELDED_ROW_GAP = 0.8
SHIELD = 0.2
TAP = 0.41
RAILS = ("VSS", "VDDA")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def cut(cell, layer, x, y):
    half = 0.075 if layer == "via" else 0.085
    x, y = snap(x), snap(y)
    box(cell, layer, x - half, y - half, x + half, y + half)


def cuts(cell, layer, x, y0, y1, space, along="y"):
    size = 0.17
    count = max(1, int((y1 - y0 - size) / (size + space) + 1e-6) + 1)
    first = snap((y0 + y1) / 2 - (count - 1) * (size + space) / 2)
    for index in range(count):
        position = first + index * (size + space)
        cut(cell, layer, *((x, position) if along == "y" else (position, x)))


def place(devices, islands):
    parsed = [text.split() for text in islands]
    for index, tokens in enumerate(parsed):
        if tokens[1] == "dummy":
            neighbour = parsed[index + 1] if index == 0 else parsed[index - 1]
            tokens[1] = "dummy:" + (neighbour[1] if index == 0 else neighbour[-2])

    row = []
    x = 0.0
    for tokens in parsed:
        model, total, length, fingers = devices[tokens[1].split(":")[-1]]
        island = {"x0": x, "model": model, "width": total / fingers, "regions": [], "fingers": []}
        for index, token in enumerate(tokens):
            if index % 2 == 0:
                island["regions"].append([token, x + SD / 2])
                x += SD
                continue
            model, total, length, fingers = devices[token.split(":")[-1]]
            assert abs(total / fingers - island["width"]) < 1e-6, f"{token} differs in width from its island"
            island["fingers"].append([token, x + length / 2, length])
            x += length
        island["x1"] = x
        row.append(island)
        x += ISLAND_GAP

    offset = snap(-(x - ISLAND_GAP) / 2)
    for island in row:
        island["x0"] = snap(island["x0"] + offset)
        island["x1"] = snap(island["x1"] + offset)
        for item in island["regions"] + island["fingers"]:
            item[1] = snap(item[1] + offset)
    return row


def track_offsets(row, order, contacted, centred):
    slots = list(order)
    for island in row:
        slots += [net for net, _ in island["regions"] if net in contacted and net not in slots]
    first = 0.2
    if centred:
        first = (max(island["width"] for island in row) - (len(slots) - 1) * PITCH) / 2
    offsets = {}
    for index, net in enumerate(slots):
        if net:
            offsets.setdefault(net, []).append(first + index * PITCH)
    return offsets


def below(row, gates, offsets):
    tied = any(island["fingers"][0][0].startswith("dummy") for island in row)
    bars = BAR_GAP + BAR if tied or any(side == "bottom" for _, side, _ in gates.values()) else ENDCAP
    lowest = min(min(ys) for ys in offsets.values()) if offsets else 0
    return max(bars, TRACK / 2 - lowest)


def bar(cell, x, length, y0, y1, contacts):
    half = max(length / 2, 0.135)
    box(cell, "poly", x - half, y0, x + half, y1)
    cut(cell, "licon", x, (y0 + y1) / 2)
    contacts.append(x)


def draw_row(cell, row, gates, offsets, base, contacted, columns, rings, points):
    top = base + max(island["width"] for island in row)
    bars = {"bottom": (base - BAR_GAP - BAR, base - BAR_GAP), "top": (top + BAR_GAP, top + BAR_GAP + BAR)}
    track_y = {net: [base + offset for offset in ys] for net, ys in offsets.items()}
    tracks = list(track_y)
    stripes = {net: [] for net in tracks}
    groups = {}
    contacts = {"bottom": [], "top": []}

    # diffusion, source and drain stripes
    for island in row:
        y1 = base + island["width"]
        box(cell, "diff", island["x0"], base, island["x1"], y1)
        for net, x in island["regions"]:
            if net not in contacted:
                continue
            cuts(cell, "licon", x, base + 0.06, y1 - 0.06, 0.17)
            box(cell, "li", x - 0.085, base - 0.02, x + 0.085, y1 + 0.02)
            cuts(cell, "mcon", x, base, y1, 0.19)
            ys = track_y[net]
            box(cell, "met1", x - 0.13, min(base - 0.06, min(ys) - 0.17), x + 0.13, max(y1 + 0.06, max(ys) + 0.17))
            for y in ys:
                cut(cell, "via", x, y)
            stripes[net].append(x)
        for name, x, length in island["fingers"]:
            box(cell, "poly", x - length / 2, base - ENDCAP, x + length / 2, y1 + ENDCAP)
            if not name.startswith("dummy"):
                net, side, towards = gates[name]
                group = groups.setdefault((net, side), {"exit": towards, "fingers": []})
                group["fingers"].append((x, length, y1))

    # gate bars, leaving on li1 for their columns
    for (net, side), group in groups.items():
        y0, y1 = bars[side]
        xs = [x for x, _, _ in group["fingers"]]
        for x, length, edge in group["fingers"]:
            box(cell, "poly", x - length / 2, base if side == "bottom" else edge,
                x + length / 2, y1 if side == "top" else y0)
            bar(cell, x, length, y0, y1, contacts[side])
        half = max(max(length / 2, 0.135) for _, length, _ in group["fingers"])
        box(cell, "poly", min(xs) - half, y0, max(xs) + half, y1)
        left, right = min(xs) - 0.085, max(xs) + 0.085
        for towards in ("left", "right"):
            if group["exit"] in (towards, "both"):
                column = columns[towards][net]
                left, right = min(left, column - 0.2), max(right, column + 0.2)
                cut(cell, "mcon", column, (y0 + y1) / 2)
                points.setdefault((towards, net), []).append((y0 + y1) / 2)
        box(cell, "li", left, y0, right, y1)

    # dummies tie their gate to the outer diffusion on the side no bar leaves by
    for end, island in (("left", row[0]), ("right", row[-1])):
        if not island["fingers"][0][0].startswith("dummy"):
            continue
        side = next(side for side in ("bottom", "top")
                    if not any(s == side and group["exit"] in (end, "both") for (_, s), group in groups.items()))
        y0, y1 = bars[side]
        x, length = island["fingers"][0][1], island["fingers"][0][2]
        outer = island["regions"][0 if end == "left" else -1][1]
        edge = base if side == "bottom" else base + island["width"]
        box(cell, "poly", x - length / 2, edge, x + length / 2, y1 if side == "top" else y0)
        bar(cell, x, length, y0, y1, contacts[side])
        box(cell, "li", min(outer, x) - 0.085, y0, max(outer, x) + 0.085, y1)
        box(cell, "li", outer - 0.085, min(edge, y0), outer + 0.085, max(edge, y1))

    # one npc strip a side, since separate ones closer than 0.27 um must be merged
    for side, xs in contacts.items():
        if xs:
            middle = sum(bars[side]) / 2
            box(cell, "npc", min(xs) - 0.185, middle - 0.185, max(xs) + 0.185, middle + 0.185)

    # tracks out to the columns, or to the rings for the rails
    for net in tracks:
        ends = list(rings) if net in RAILS else [columns[side][net] for side in columns if net in columns[side]]
        xs = stripes[net] + ends
        for y in track_y[net]:
            for x in ends:
                cut(cell, "via", x, y)
            for side in ("left", "right"):
                if net in columns[side] and net not in RAILS:
                    points.setdefault((side, net), []).append(y)
            box(cell, "met2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)

    edges = [top + ENDCAP] + [bars["top"][1]] * bool(contacts["top"]) + [max(ys) + TRACK / 2 for ys in track_y.values()]
    return max(edges)


def ring(cell, kind, x0, y0, x1, y1, metal):
    sides = {"bottom": (x0, y0, x1, y0 + TAP), "top": (x0, y1 - TAP, x1, y1),
             "left": (x0, y0, x0 + TAP, y1), "right": (x1 - TAP, y0, x1, y1)}
    implant = "psdm" if kind == "ptap" else "nsdm"
    for name, (a, b, c, d) in sides.items():
        box(cell, "tap", a, b, c, d)
        box(cell, implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        if name in ("bottom", "top"):
            cuts(cell, "licon", (b + d) / 2, a + 0.1, c - 0.1, 0.17, along="x")
            box(cell, "li", a, (b + d) / 2 - 0.125, c, (b + d) / 2 + 0.125)
        else:
            cuts(cell, "licon", (a + c) / 2, y0 + TAP + 0.1, y1 - TAP - 0.1, 0.17)
            box(cell, "li", (a + c) / 2 - 0.125, b, (a + c) / 2 + 0.125, d)
        if name in metal:
            box(cell, "met1", a, b, c, d)
            if name in ("bottom", "top"):
                cuts(cell, "mcon", (b + d) / 2, a + 0.1, c - 0.1, 0.33, along="x")
            else:
                cuts(cell, "mcon", (a + c) / 2, y0 + TAP + 0.1, y1 - TAP - 0.1, 0.33)


# a rail strip between rows on poly, li1 and met2. Bars and tracks of neighbouring rows couple around a
# li1 strip alone, under it on poly and over it on met2.
def shield(cell, rings, y):
    box(cell, "li", rings[0] - 0.125, y - SHIELD / 2, rings[1] + 0.125, y + SHIELD / 2)
    box(cell, "met2", rings[0], y - SHIELD / 2, rings[1], y + SHIELD / 2)
    box(cell, "poly", rings[0] + 0.4, y - 0.19, rings[1] - 0.4, y + 0.19)
    for x in rings:
        box(cell, "met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        cut(cell, "via", x, y)
        inside = x + 0.6 if x < 0 else x - 0.6
        cut(cell, "licon", inside, y)
        box(cell, "npc", inside - 0.185, y - 0.185, inside + 0.185, y + 0.185)


def label(cell, net, x0, y0, x1, y1):
    box(cell, "pin", x0, y0, x1, y1)
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=LAYER["label"][0],
                         texttype=LAYER["label"][1]))


def draw_cell(name, devices, floor, ports):
    cell = gdstk.Cell(name)
    rows = {kind: [(place(devices, spec[0]), spec[1], spec[2] if len(spec) > 2 else []) for spec in floor[kind]]
            for kind in ("nfet", "pfet")}
    every = [row for kind in rows for row, _, _ in rows[kind]]
    half = max(max(-island["x0"], island["x1"]) for row in every for island in row)

    # nets seen once, on one diffusion and nowhere else, stay bare
    count = {}
    for row in every:
        for island in row:
            for net, _ in island["regions"]:
                count[net] = count.get(net, 0) + 1
    gate_nets = {net for kind in rows for _, gates, _ in rows[kind] for net, _, _ in gates.values()}
    contacted = {net for net in count if count[net] > 1 or net in ports or net in gate_nets}

    columns = {"left": {net: snap(-(half + 1.0 + index * PITCH)) for index, net in enumerate(floor["left"])},
               "right": {net: snap(half + 1.0 + index * PITCH) for index, net in enumerate(floor["right"])}}
    outer = snap(half + 1.0 + max(len(floor["left"]), len(floor["right"])) * PITCH + 0.3)
    rings = (-outer - TAP / 2, outer + TAP / 2)
    points = {}

    # nfet rows in the substrate ring, pfet rows above them in the well ring
    diffs = {"nfet": [], "pfet": []}
    spans = {}
    start = 0.0
    shields = floor.get("shields", False)
    gap = SHIELDED_ROW_GAP if shields else ROW_GAP
    margin = 0.9 if shields else 0.6  # keeps the outer shields clear of the rings on li1
    bands = {}
    for kind in ("nfet", "pfet"):
        y = start + TAP + margin
        for row, gates, order in rows[kind]:
            offsets = track_offsets(row, order, contacted, shields)
            base = snap(y + below(row, gates, offsets))
            if shields:
                shield(cell, rings, y - gap / 2)
            found = {}
            bottom = y
            y = draw_row(cell, row, gates, offsets, base, contacted, columns, rings, found) + gap
            for key, ys in found.items():
                points.setdefault(key, []).extend(ys)
                bands.setdefault(key, []).extend((bottom, y - gap))
            diffs[kind] += [(island["x0"], base, island["x1"], base + island["width"]) for island in row]
            lvt = [island for island in row if "lvt" in island["model"]]
            if lvt:
                box(cell, "lvtn", min(i["x0"] for i in lvt), base - 0.18, max(i["x1"] for i in lvt),
                    base + max(i["width"] for i in lvt) + 0.18)
        if shields:
            shield(cell, rings, y - gap / 2)
        y = snap(y - gap + margin)
        spans[kind] = (start, y + TAP)
        start = y + TAP + 0.8

    # implants and wells
    for kind, implant in (("nfet", "nsdm"), ("pfet", "psdm")):
        rects = diffs[kind]
        box(cell, implant, min(r[0] for r in rects) - 0.125, min(r[1] for r in rects) - 0.125,
            max(r[2] for r in rects) + 0.125, max(r[3] for r in rects) + 0.125)
    ring(cell, "ptap", -outer - TAP, spans["nfet"][0], outer + TAP, spans["nfet"][1], ("left", "right", "bottom"))
    ring(cell, "ntap", -outer - TAP, spans["pfet"][0], outer + TAP, spans["pfet"][1], ("left", "right", "top"))
    box(cell, "nwell", -outer - TAP - 0.18, spans["pfet"][0] - 0.18, outer + TAP + 0.18, spans["pfet"][1] + 0.18)

    # columns, which run through whole rows when shielded, so that a half turn of a row leaves
    # every column beside it in place
    for (side, net), ys in points.items():
        x = columns[side][net]
        if shields:
            box(cell, "met1", x - 0.15, min(bands[(side, net)]), x + 0.15, max(bands[(side, net)]))
        else:
            box(cell, "met1", x - 0.15, min(ys) - 0.25, x + 0.15, max(ys) + 0.25)

    # ports
    for net in ports:
        if net in RAILS:
            y0, y1 = spans["nfet" if net == "VSS" else "pfet"]
            label(cell, net, -outer - TAP, (y0 + y1) / 2 - 0.3, -outer, (y0 + y1) / 2 + 0.3)
            continue
        side = "left" if ("left", net) in points else "right"
        ys = points[(side, net)]
        x = columns[side][net]
        label(cell, net, x - 0.15, (min(ys) + max(ys)) / 2 - 0.3, x + 0.15, (min(ys) + max(ys)) / 2 + 0.3)
    return cell


def subckt_ports(root, name):
    with open(os.path.join(root, "cells", f"{name}.spice")) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                return line.split()[2:]
    raise ValueError(f"no subckt in cells/{name}.spice")


def main():
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
    for name, devices, floor in (("latch", LATCH, LATCH_FLOOR), ("preamp", PREAMP, PREAMP_FLOOR)):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(draw_cell(name, devices, floor, subckt_ports(root, name)))
        library.write_gds(os.path.join(root, "build", "gds", f"{name}.gds"))


if __name__ == "__main__":
    main()
