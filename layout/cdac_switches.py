import math

import gdstk

from comparator import LAYER, box, cut, cuts, label, place, snap

# bit widths in um, as on the xbit lines of cells/cdac.spice
BITS = {
    8: dict(wup=2, wsel=4, wlate=2, wcmb=8, wrpb=3, wrnb=1.5, wrngp=4, wrngn=2, win=6.72, wrp=9.6, wrn=6.72, wcm=24),
    7: dict(wup=2, wsel=2, wlate=1, wcmb=4, wrpb=1.5, wrnb=0.75, wrngp=2, wrngn=1, win=3.36, wrp=4.8, wrn=3.36, wcm=12),
    6: dict(wup=1, wsel=1, wlate=0.5, wcmb=2, wrpb=0.75, wrnb=0.42, wrngp=1, wrngn=0.5, win=1.68, wrp=2.4, wrn=1.68,
            wcm=6),
    5: dict(wup=1, wsel=0.5, wlate=0.42, wcmb=1, wrpb=0.42, wrnb=0.42, wrngp=0.5, wrngn=0.42, win=0.84, wrp=1.2,
            wrn=0.84, wcm=3),
    4: dict(wup=1, wsel=0.42, wlate=0.42, wcmb=1, wrpb=0.42, wrnb=0.42, wrngp=0.42, wrngn=0.42, win=0.42, wrp=0.6,
            wrn=0.42, wcm=1.5),
    3: dict(wup=2, wsel=2, wlate=1, wcmb=4, wrpb=1.5, wrnb=0.75, wrngp=2, wrngn=1, win=3.36, wrp=4.8, wrn=3.36, wcm=12),
    2: dict(wup=1, wsel=1, wlate=0.5, wcmb=2, wrpb=0.75, wrnb=0.42, wrngp=1, wrngn=0.5, win=1.68, wrp=2.4, wrn=1.68,
            wcm=6),
    1: dict(wup=1, wsel=0.5, wlate=0.42, wcmb=1, wrpb=0.42, wrnb=0.42, wrngp=0.5, wrngn=0.42, win=0.84, wrp=1.2,
            wrn=0.84, wcm=3),
    0: dict(wup=1, wsel=0.42, wlate=0.42, wcmb=1, wrpb=0.42, wrnb=0.42, wrngp=0.42, wrngn=0.42, win=0.42, wrp=0.6,
            wrn=0.42, wcm=1.5),
}

# blocks from the left: the TOP reset switch, the segment of TOP, the devices that serve both segments, the
# segment of LSBTOP and its termination, which is switched like bit 0. each reset switch lies under its own
# trunk, so that neither top plate runs beside a bottom-plate track.
ORDER = ["top", 8, 7, 6, 5, 4, "common", 3, 2, 1, 0, "T"]

# met3 buses from the bottom, net and width. SAMPLE_TOP and SAMPLE_TOPB reach both reset switches. SAMPLE_LATE
# comes last, so that the met4 strap of its capacitor, which sits on the end of the VSS bus, runs straight
# across onto it.
BUSES = [("SAMPLE_TOP", 0.4), ("SAMPLE_TOPB", 0.4), ("VREFN", 1.2), ("VIN", 0.8), ("BOOT", 0.6), ("VCM", 1.2),
         ("VREFP", 1.2), ("VDDA", 1.0), ("VSS", 1.0), ("SAMPLE_LATE", 0.4)]

# columns that get an empty slot either side: the charge nodes of the array, and SAMPLE_LATE, whose
# load sets the late-sample delay
QUIET = {"BP", "TOP", "LSBTOP", "SAMPLE_LATE"}

WMAX = 6.0
MARGIN = 1.3  # keeps the wells of neighbouring blocks 1.27 um apart
TAP = 0.41
TRACK = 0.26
TRACK_PITCH = 0.46
COLUMN = 0.3
STUB = 0.4
COLUMN_PITCH = 0.5
PAD = 0.4  # gate contact above the tallest diffusion of its row, clear of p+ diffusion by 0.235 um
BUS_GAP = 0.4
LATE_GAP = 1.0
CAP = 4.0


def bit_devices(w):
    n, p, hvt = "nfet_01v8", "pfet_01v8", "pfet_01v8_hvt"
    devices = {
        "cmp1": (p, w["wup"], 0.15, "SAMPLE_LATE"), "cmp2": (p, w["wup"], 0.15, "LO"),
        "cmp3": (p, w["wup"], 0.15, "HI"), "cmp4": (p, w["wup"], 0.15, "RN"), "cmp5": (p, w["wup"], 0.15, "PON"),
        "cmn1": (n, w["wsel"], 0.15, "HI"), "cmn2": (n, w["wsel"], 0.15, "LO"),
        "cmn3": (n, w["wlate"], 0.15, "SAMPLE_LATE"), "cmn4": (n, 0.42, 0.15, "RN"), "cmn5": (n, 0.42, 0.15, "PON"),
        "cmbp": (hvt, w["wcmb"], 0.15, "CMON"), "cmbn": (n, 1, 0.15, "CMON"),
        "rpbp1": (p, 1, 0.15, "HI"), "rpbp2": (p, 1, 0.15, "CMONB"),
        "rpbn1": (n, w["wrpb"], 0.15, "HI"), "rpbn2": (n, w["wrpb"], 0.15, "CMONB"),
        "ponp": (hvt, 0.42, 0.15, "RPB"), "ponn": (n, 0.42, 0.15, "RPB"),
        "rnbp1": (p, 1, 0.15, "LO"), "rnbp2": (p, 1, 0.15, "CMONB"),
        "rnbn1": (n, w["wrnb"], 0.15, "LO"), "rnbn2": (n, w["wrnb"], 0.15, "CMONB"),
        "rngp": (hvt, w["wrngp"], 0.15, "RNB"), "rngn": (n, w["wrngn"], 0.15, "RNB"),
        "in": (n, w["win"], 0.15, "BOOT"), "rp": (p, w["wrp"], 0.15, "RPB"), "rn": (n, w["wrn"], 0.15, "RN"),
        "cmnl": ("nfet_01v8_lvt", w["wcm"], 0.35, "CMON"), "cmpl": ("pfet_01v8_lvt", w["wcm"], 0.35, "CMONB"),
    }
    # rows from the bottom as series chains. the two rows driven by SAMPLE_LATE meet at the well edge,
    # which keeps its column short.
    rows = [
        ["RPB rpbn1 RPS rpbn2 VSS", "PON ponn VSS", "RNB rnbn1 RNS rnbn2 VSS", "RN rngn VSS"],
        ["BP in VIN", "BP rn VREFN"],
        ["BP cmnl VCM"],
        ["CMON cmn1 VSS cmn2 CMON", "CMON cmn3 VSS", "CMON cmn4 VSS cmn5 CMON", "CMONB cmbn VSS"],
        ["CMON cmp5 CD cmp4 CC cmp3 CB cmp2 CA cmp1 VDDA"],
        ["BP cmpl VCM"],
        ["BP rp VREFP", "RPB rpbp1 VDDA rpbp2 RPB", "RNB rnbp1 VDDA rnbp2 RNB"],
        ["CMONB cmbp VDDA", "PON ponp VDDA", "RN rngp VDDA"],
    ]
    return devices, rows


def common_devices():
    n, p, nlvt, plvt = "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"
    devices = {
        "sinvp": (p, 2, 0.15, "SAMPLE"), "sinvn": (n, 1, 0.15, "SAMPLE"),
        "tinvp": (p, 2, 0.15, "SAMPLE_TOP"), "tinvn": (n, 1, 0.15, "SAMPLE_TOP"),
        "latep": (p, 1, 0.15, "SAMPLEB"), "laten": (n, 0.42, 5.5, "SAMPLEB"),
        "rlsbn": (nlvt, 4, 0.35, "SAMPLE_TOP"), "rlsbp": (plvt, 4, 0.35, "SAMPLE_TOPB"),
    }
    # the reset drains face into the block. drawn the other way, LSBTOP couples 0.3 fF to bit 4's RNB, which
    # lowers the carries of bits 5 to 8 by about 0.05 LSB.
    rows = [
        ["SAMPLEB sinvn VSS tinvn SAMPLE_TOPB"],
        ["SAMPLE_LATE laten VSS"],
        ["VCM rlsbn LSBTOP"],
        ["VCM rlsbp LSBTOP"],
        ["SAMPLEB sinvp VDDA tinvp SAMPLE_TOPB", "SAMPLE_LATE latep VDDA"],
    ]
    return devices, rows


def top_devices():
    devices = {"rtopn": ("nfet_01v8_lvt", 8, 0.35, "SAMPLE_TOP"), "rtopp": ("pfet_01v8_lvt", 8, 0.35, "SAMPLE_TOPB")}
    # the drains face into the block. drawn the other way, TOP couples 0.02 fF to bit 8's CMONB, which raises
    # bit 8's carry by about 0.05 LSB.
    return devices, [["VCM rtopn TOP"], ["VCM rtopp TOP"]]


def fingers(width):
    return max(1, math.ceil(width / WMAX - 1e-9))


def expand(chain, devices):
    # fingers alternate in direction, so that neighbours share their end diffusions
    tokens = chain.split()
    out = tokens[:]
    for index in range(1, fingers(devices[tokens[1]][1])):
        out += (tokens[::-1] if index % 2 else tokens)[1:]
    return " ".join(out)


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def grid(cell, layer, size, space, x0, y0, x1, y1):
    columns = max(1, int((x1 - x0 - size) / (size + space) + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / (size + space) + 1e-6) + 1)
    left = (x0 + x1) / 2 - (columns - 1) * (size + space) / 2
    bottom = (y0 + y1) / 2 - (rows - 1) * (size + space) / 2
    for column in range(columns):
        for row in range(rows):
            square(cell, layer, left + column * (size + space), bottom + row * (size + space), size)


def strip(cell, kind, x0, x1, y):
    implant = "psdm" if kind == "ptap" else "nsdm"
    box(cell, "tap", x0, y - TAP / 2, x1, y + TAP / 2)
    box(cell, implant, x0 - 0.125, y - TAP / 2 - 0.125, x1 + 0.125, y + TAP / 2 + 0.125)
    cuts(cell, "licon", y, x0 + 0.1, x1 - 0.1, 0.17, along="x")
    box(cell, "li", x0, y - 0.125, x1, y + 0.125)
    cuts(cell, "mcon", y, x0 + 0.1, x1 - 0.1, 0.33, along="x")


def pin(cell, net, metal, x0, y0, x1, y1):
    if metal == "met1":
        label(cell, net, x0, y0, x1, y1)
        return
    layer, texttype = LAYER[metal + "label"]
    box(cell, metal + "pin", x0, y0, x1, y1)
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer, texttype=texttype))


def stack(start, nets):
    # two quiet nets never take neighbouring tracks
    ys, y, last = [], start, None
    for net in nets:
        if net in QUIET and last in QUIET:
            y += TRACK_PITCH
        ys.append(snap(y))
        y, last = y + TRACK_PITCH, net
    return ys


# edges maps a net to the block edge that its column must reach ("top", "bottom"), or to "bus"
def plan_block(devices, chains, edges):
    sized = {key: (model, snap(total / fingers(total)) * fingers(total), length, fingers(total))
             for key, (model, total, length, _) in devices.items()}

    # islands, left-aligned at the margin
    rows = []
    for row_chains in chains:
        row = place(sized, [expand(chain, devices) for chain in row_chains])
        shift = MARGIN - row[0]["x0"]
        for island in row:
            island["x0"] = snap(island["x0"] + shift)
            island["x1"] = snap(island["x1"] + shift)
            for item in island["regions"] + island["fingers"]:
                item[1] = snap(item[1] + shift)
        rows.append(row)
    kinds = ["pfet" if "pfet" in row[0]["model"] else "nfet" for row in rows]
    assert kinds[0] == "nfet" and kinds[-1] == "pfet" and kinds == sorted(kinds), "nfet rows first, then pfet rows"
    x0 = MARGIN - 0.3
    x1 = max(island["x1"] for row in rows for island in row) + 0.3

    # a diffusion stays bare where its net is seen nowhere else
    seen = {}
    for row in rows:
        for island in row:
            for net, _ in island["regions"]:
                seen[net] = seen.get(net, 0) + 1
    gates = {devices[finger[0]][3] for row in rows for island in row for finger in island["fingers"]}
    contacted = {net for net in seen if seen[net] > 1 or net in gates or net in edges}

    # a source-drain channel and a gate channel a row, with one met1 track a net in each
    channels = []
    for row in rows:
        sd, gate = {}, {}
        for island in row:
            for net, x in island["regions"]:
                if net in contacted:
                    sd.setdefault(net, []).append(x)
            for finger, x, _ in island["fingers"]:
                gate.setdefault(devices[finger][3], []).append(x)
        channels.append((sd, gate))

    # tap strips below and above each kind of row. source-drain tracks may lie over the diffusion,
    # and gate tracks start at the gate contacts.
    tracks = {"VSS": [], "VDDA": []}
    strips = [("ptap", 0.7)]
    levels = []
    for index, (row, (sd, gate)) in enumerate(zip(rows, channels)):
        if index == 0 or kinds[index] != kinds[index - 1]:
            if index:
                strips += [("ptap", snap(end + 0.6)), ("ntap", snap(end + 2.0))]
            first = snap(strips[-1][1] + 0.55)
            floor = strips[-1][1] + 0.6
        tallest = max(island["width"] for island in row)
        base = snap(max(floor, stack(first, sd)[-1] + 0.105 - tallest))
        pad = snap(base + tallest + PAD)
        sd_y = dict(zip(sd, stack(first, sd)))
        gate_y = dict(zip(gate, stack(pad, gate)))
        for net, y in sd_y.items():
            tracks.setdefault(net, []).append((y, sd[net]))
        for net, y in gate_y.items():
            tracks.setdefault(net, []).append((y, gate[net]))
        levels.append((base, pad, sd_y, gate_y))
        end = stack(pad, gate)[-1]
        first = snap(end + TRACK_PITCH)
        floor = max(pad + 0.55, end + 0.3)
    strips.append(("ntap", snap(end + 0.6)))
    for kind, y in strips:
        tracks["VSS" if kind == "ptap" else "VDDA"].append((y, None))

    # met2 columns
    def centre(net):
        xs = [x for _, contacts in tracks[net] for x in contacts or [(x0 + x1) / 2]]
        return sum(xs) / len(xs)

    slots = []
    for net in sorted((net for net in tracks if len(tracks[net]) > 1 or net in edges), key=centre):
        quiet = net in QUIET
        if quiet and slots and slots[-1]:
            slots.append(None)
        slots.append(net)
        if quiet:
            slots.append(None)
    pitch = max(COLUMN_PITCH, (x1 - x0 - 0.6) / max(1, len(slots) - 1))
    columns = {net: snap(x0 + 0.3 + slot * pitch) for slot, net in enumerate(slots) if net}
    width = snap(max(x1, max(columns.values()) + 0.3) + MARGIN - 0.3)
    return {"rows": rows, "levels": levels, "tracks": tracks, "strips": strips, "columns": columns,
            "contacted": contacted, "devices": devices, "edges": edges, "x0": x0, "x1": x1, "width": width,
            "height": snap(strips[-1][1] + TAP / 2 + 0.5), "well": strips[-2][1] - 0.7}


def draw_block(name, plan, height, lift, buses):
    cell = gdstk.Cell(name)
    devices, contacted = plan["devices"], plan["contacted"]
    x0, x1 = plan["x0"], plan["x1"]

    # diffusion and straps
    for row, (base, pad, sd_y, gate_y) in zip(plan["rows"], plan["levels"]):
        base, pad = base + lift, pad + lift
        straps = []
        for island in row:
            top = base + island["width"]
            box(cell, "diff", island["x0"], base, island["x1"], top)
            straps += [(x, top, sd_y[net] + lift) for net, x in island["regions"] if net in contacted]
        for x, top, track in straps:
            cuts(cell, "licon", x, base + 0.06, top - 0.06, 0.17)
            box(cell, "li", x - 0.085, min(base - 0.02, track - 0.085), x + 0.085, max(top + 0.02, track + 0.085))
            cut(cell, "mcon", x, track)
        for finger, x, length in (finger for island in row for finger in island["fingers"]):
            track = gate_y[devices[finger][3]] + lift
            half = max(length / 2, 0.135)
            box(cell, "poly", x - length / 2, base - 0.13, x + length / 2, pad)
            box(cell, "poly", x - half, pad - 0.165, x + half, pad + 0.165)
            cut(cell, "licon", x, pad)
            box(cell, "li", x - 0.085, pad - 0.18, x + 0.085, max(pad + 0.18, track + 0.085))
            cut(cell, "mcon", x, track)
        xs = [finger[1] for island in row for finger in island["fingers"]]
        box(cell, "npc", min(xs) - 0.185, pad - 0.185, max(xs) + 0.185, pad + 0.185)
        model = row[0]["model"]
        marker = "lvtn" if "lvt" in model else "hvtp" if "hvt" in model else None
        if marker:
            box(cell, marker, row[0]["x0"] - 0.2, base - 0.2, row[-1]["x1"] + 0.2,
                base + max(island["width"] for island in row) + 0.2)

    # taps, implants and well
    ptaps = [y + lift for kind, y in plan["strips"] if kind == "ptap"]
    ntaps = [y + lift for kind, y in plan["strips"] if kind == "ntap"]
    for y in ptaps:
        strip(cell, "ptap", x0, x1, y)
    for y in ntaps:
        strip(cell, "ntap", x0, x1, y)
    edge = TAP / 2 + 0.125
    box(cell, "nsdm", x0 - 0.125, ptaps[0] + edge, x1 + 0.125, ptaps[1] - edge)
    box(cell, "psdm", x0 - 0.125, ntaps[0] + edge, x1 + 0.125, ntaps[1] - edge)
    box(cell, "nwell", x0 - 0.3, (ptaps[1] + ntaps[0]) / 2, x1 + 0.3, ntaps[1] + TAP / 2 + 0.3)

    # tracks and columns
    pins = {}
    for net, runs in plan["tracks"].items():
        column = plan["columns"].get(net)
        for y, xs in runs:
            low, high = (min(xs) - 0.145, max(xs) + 0.145) if xs else (x0, x1)
            if column is not None:
                low, high = min(low, column - 0.2), max(high, column + 0.2)
                cut(cell, "via", column, y + lift)
            box(cell, "met1", low, y + lift - TRACK / 2, high, y + lift + TRACK / 2)
    for net, x in plan["columns"].items():
        ys = [y + lift for y, _ in plan["tracks"][net]] + list(buses.get(net, ()))
        low, high = min(ys) - 0.2, max(ys) + 0.2
        side = plan["edges"].get(net)
        half = (STUB if side == "top" else COLUMN) / 2
        if side == "top":
            high = height
            pins[net] = [("met2", x - half, height - 1.0, x + half, height)]
        if side == "bottom":
            low = 0
            pins[net] = [("met2", x - half, 0, x + half, 1.0)]
        box(cell, "met2", x - half, low, x + half, high)
    return cell, pins


def draw_switches():
    blocks = []
    for key in ORDER:
        if key == "common":
            devices, chains = common_devices()
            edges = {"LSBTOP": "top", "SAMPLE": "bottom", "SAMPLE_TOP": "bottom"}
            name, rename = "cdac_switches_common", {}
        elif key == "top":
            devices, chains = top_devices()
            edges = {"TOP": "top"}
            name, rename = "cdac_switches_top", {}
        else:
            devices, chains = bit_devices(BITS[0 if key == "T" else key])
            edges = {"BP": "top", "HI": "bottom", "LO": "bottom"}
            name, rename = f"cdac_switches_bit{key}", {net: f"{net}{key}" for net in edges}
        nets = {gate for *_, gate in devices.values()} | {net for chain in sum(chains, []) for net in chain.split()}
        edges.update({net: "bus" for net, _ in BUSES if net in nets and net not in edges})
        blocks.append((name, rename, plan_block(devices, chains, edges)))

    # shorter blocks are raised to the top edge, where their array nodes leave
    height = max(plan["height"] for _, _, plan in blocks)
    lifts = [snap(height - plan["height"]) for _, _, plan in blocks]
    wells = [plan["well"] + lift for (_, _, plan), lift in zip(blocks, lifts)]

    # buses centred on the well edge, where most of their columns end
    total = sum(size for _, size in BUSES) + BUS_GAP * (len(BUSES) - 2) + LATE_GAP
    y = snap(sum(wells) / len(wells) - total / 2)
    buses = {}
    for net, size in BUSES:
        if net == "SAMPLE_LATE":
            y = snap(y - BUS_GAP + LATE_GAP)
        buses[net] = (y, snap(y + size))
        y = snap(y + size + BUS_GAP)

    cell = gdstk.Cell("cdac_switches")
    pins = {}
    x = 0.0
    for (name, rename, plan), lift in zip(blocks, lifts):
        block, block_pins = draw_block(name, plan, height, lift, buses)
        cell.add(gdstk.Reference(block, (x, 0)))
        for net, rects in block_pins.items():
            pins[rename.get(net, net)] = [(layer, snap(x + a), b, snap(x + c), d) for layer, a, b, c, d in rects]
        for net, column in plan["columns"].items():
            if net in buses:
                grid(cell, "via2", 0.2, 0.2, x + column - 0.1, buses[net][0] + 0.1, x + column + 0.1,
                     buses[net][1] - 0.1)
        x = snap(x + plan["width"])
    width = x
    for net, (y0, y1) in buses.items():
        box(cell, "met3", 0, y0, width, y1)
        pins.setdefault(net, [("met3", 0, y0, 1.0, y1)])

    # late-sample capacitor on the end of the VSS bus, its top plate strapped on met4 to SAMPLE_LATE
    left = width + 2.0
    middle = sum(buses["VSS"]) / 2
    late = buses["SAMPLE_LATE"]
    box(cell, "met3", width, buses["VSS"][0], left, buses["VSS"][1])
    box(cell, "met3", left - 0.14, middle - CAP / 2 - 0.14, left + CAP + 0.14, middle + CAP / 2 + 0.14)
    box(cell, "capm", left, middle - CAP / 2, left + CAP, middle + CAP / 2)
    box(cell, "met4", width - 1.2, late[0], left + CAP - 0.1, late[1])
    grid(cell, "via3", 0.2, 0.2, left + 0.3, late[0] + 0.1, left + CAP - 0.3, late[1] - 0.1)
    grid(cell, "via3", 0.2, 0.2, width - 1.1, late[0] + 0.1, width - 0.3, late[1] - 0.1)

    for net, rects in pins.items():
        for rect in rects:
            pin(cell, net, *rect)
    return cell, pins
