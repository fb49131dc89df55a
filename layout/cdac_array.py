import gdstk

from comparator import LAYER, box, cut, snap

# sizes in um
ARRAY = {
    "unit": 3.0,
    # width along the row strap, and length
    "bridge": (3.145, 3.14),
    "units": {"BP8": 16, "BP7": 8, "BP6": 4, "BP5": 2, "BP4": 1, "BP3": 8, "BP2": 4, "BP1": 2, "BP0": 1, "BPT": 1},
    "pitch_x": 5.5,
    "pitch_y": 4.9,
    # 1.4 um between the columns of bottom plates, where bits face each other (1.0 um couples 1.4 fF more
    # between bottom plates in the array)
    "gap": 1.4,
    "surround": 0.14,
    # metal3 below every capm, for the via2 of a bit or the via3 of a dummy
    "tab": 0.45,
    # met4 over capm reads as plate capacitance in Magic, so every strap covers the same share of its capm
    "strap": 0.5 / 3,
    # narrow tracks and buses, well apart, for little coupling between bottom plates
    "track": 0.3,
    "track_pitch": 1.2,
    "bus": 0.3,
    # five buses a segment under the bottom dummies' metal3, which keeps them out of the TOP straps' fringe
    "bus_pitch": 0.6,
    "trunk": 0.4,
    # least room between the TOP trunk and the ring
    "margin": 2.0,
    # LSBTOP trunk centre right of the separating dummies' capm
    "lsb_trunk": 0.9,
    # length and spacing of the LSBTOP finger under the TOP run along the top edge
    "coupler": 6.0,
    "coupler_space": 0.3,
}

# top row first; a digit is a bit, B the bridge, T the termination
# whole columns of one bit but for the middle pair. bit 4 and the bridge take opposite corners, the bridge
# beside the LSBTOP trunk for a short link. of the common-centroid orders of the middle pair, this one puts
# the fewest plates of other bits over a track.
# the LSB segment reaches TOP through the bridge, which scales its errors down sixteen times, so it keeps no
# common centroid: bits 3 and 2 take whole columns, and the small bits share the column nearest their switches.
MSB_FLOOR = ["8 8 7 5 8 7 8 B",
             "8 8 7 6 6 7 8 8",
             "8 8 7 6 6 7 8 8",
             "4 8 7 8 5 7 8 8"]
LSB_FLOOR = ["3 3 2 1",
             "3 3 2 1",
             "3 3 2 0",
             "3 3 2 T"]

# bottom-plate pins in columns of the grid, near the switch of their bit: between the tracks of two columns,
# in the spare track slot of a middle column or under a dummy column. bit 4's pin stays left of bit 8's, so
# that nothing lies between it and the left edge.
SPARE = ARRAY["track_pitch"] / 2 / ARRAY["pitch_x"]
PINS = {"BP8": 0.5, "BP7": 2.5, "BP6": 4 - SPARE, "BP5": 5 - SPARE, "BP4": 0,
        "BP3": 10.5, "BP2": 11.5, "BP1": 12.5, "BPT": 13.5, "BP0": 14}

CAPM_SPACE = 1.34  # unrelated metal3 to capm, Magic's capm.11
CAPM_VIA = 0.15  # via2 and via3 outside a capm, and via3 inside it
VIA = 0.2


def floorplan():
    rows = len(MSB_FLOOR)
    msb = [line.split() for line in MSB_FLOOR]
    lsb = [line.split() for line in LSB_FLOOR]
    assert len(lsb) == rows
    first_lsb = len(msb[0]) + 2
    columns = first_lsb + len(lsb[0]) + 1
    sites = {}
    for row in range(rows + 2):
        for column in range(columns):
            sites[(row, column)] = ("dummy", "VSS", "VSS")
    for segment, first, top in ((msb, 1, "TOP"), (lsb, first_lsb, "LSBTOP")):
        for index, line in enumerate(segment):
            for offset, token in enumerate(line):
                place = (rows - index, first + offset)
                if token == "B":
                    sites[place] = ("bridge", "TOP", "LSBTOP")
                else:
                    sites[place] = ("unit", top, "BPT" if token == "T" else "BP" + token)

    # unit counts and centroids
    counts = {}
    for kind, _, bottom in sites.values():
        if kind == "unit":
            counts[bottom] = counts.get(bottom, 0) + 1
    assert counts == ARRAY["units"], counts
    centre = ((rows + 1) / 2, (1 + len(msb[0])) / 2)
    for net in ("BP8", "BP7", "BP6", "BP5"):
        places = [place for place, site in sites.items() if site[2] == net]
        assert all(abs(sum(p[axis] for p in places) / len(places) - centre[axis]) < 1e-9 for axis in (0, 1)), net
    return sites, rows, first_lsb


def sides_of(kind):
    return ARRAY["bridge"] if kind == "bridge" else (ARRAY["unit"], ARRAY["unit"])


# via2 and via3 are 0.2 um squares, larger than the cuts that cut() draws
def via(cell, layer, x, y):
    box(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def port(cell, pins, net, layer, x0, y0, x1, y1):
    box(cell, layer + "pin", x0, y0, x1, y1)
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=LAYER[layer + "label"][0],
                         texttype=LAYER[layer + "label"][1]))
    pins.setdefault(net, []).append((layer, snap(x0), snap(y0), snap(x1), snap(y1)))


def draw_array(span):
    sites, rows, first_lsb = floorplan()
    unit, surround, tab, gap = ARRAY["unit"], ARRAY["surround"], ARRAY["tab"], ARRAY["gap"]
    pitch_x, pitch_y = ARRAY["pitch_x"], ARRAY["pitch_y"]
    largest = max(unit, *ARRAY["bridge"])
    plate = pitch_x - gap
    assert (plate - largest) / 2 + gap >= CAPM_SPACE
    assert pitch_x - plate / 2 - unit / 2 >= CAPM_SPACE
    assert pitch_y - (unit + largest) / 2 - tab >= CAPM_SPACE

    # the TOP trunk at the left edge, and the ring where the LSBTOP trunk lands span um right of it
    margin = snap(ARRAY["trunk"] / 2 + span - (surround + unit + (first_lsb - 1) * pitch_x + ARRAY["lsb_trunk"]))
    assert margin >= ARRAY["margin"], "the reset switches are too close for the array"

    def centre(row, column):
        return (snap(margin + surround + unit / 2 + column * pitch_x), snap(tab + unit / 2 + row * pitch_y))

    cell = gdstk.Cell("cdac_array")
    pins = {}
    strap_unit = snap(ARRAY["strap"] * unit)
    trunk = ARRAY["trunk"]
    rows_of = {}

    # plates and straps
    for (row, column), (kind, top, bottom) in sites.items():
        x, y = centre(row, column)
        # an odd side in 5 nm steps is placed 2.5 nm off centre, so that both of its edges stay on the grid
        width, length = sides_of(kind)
        half = length / 2
        left = x - snap(width / 2)
        box(cell, "capm", left, y - half, left + width, y + half)
        if kind == "dummy":
            # top plate tie
            box(cell, "met3", x - half - surround, y - half - tab, x + half + surround, y + half + surround)
            corner = x - half + CAPM_VIA + VIA / 2
            via(cell, "via3", corner, y - half + CAPM_VIA + VIA / 2)
            via(cell, "via3", corner, y - half - CAPM_VIA - VIA / 2)
            box(cell, "met4", corner - 0.165, y - half - CAPM_VIA - VIA - 0.065,
                corner + 0.165, y - half + CAPM_VIA + VIA + 0.065)
            continue
        strap = snap(ARRAY["strap"] * length)
        box(cell, "met3", x - plate / 2, y - half - tab, x + plate / 2, y + half + surround)
        box(cell, "met4", x - plate / 2, y - strap / 2, x + plate / 2, y + strap / 2)
        count = int((width - 2 * CAPM_VIA - VIA) / 0.5 + 1e-6) + 1
        for index in range(count):
            via(cell, "via3", x + (index - (count - 1) / 2) * 0.5, y)
        rows_of.setdefault((top, row), []).append(x)

    # dummy plates joined on metal3
    for (row, column), site in sites.items():
        if site[0] != "dummy":
            continue
        x, y = centre(row, column)
        for other in ((row, column + 1), (row + 1, column)):
            if sites.get(other, ("",))[0] != "dummy":
                continue
            if other[0] == row:
                box(cell, "met3", x + unit / 2 + surround, y - unit / 2 - tab, x + pitch_x - unit / 2 - surround,
                    y + unit / 2 + surround)
            else:
                box(cell, "met3", x - unit / 2 - surround, y + unit / 2 + surround, x + unit / 2 + surround,
                    y + pitch_y - unit / 2 - tab)

    # trunks, TOP outside the ring and LSBTOP between the capm of the separating dummies and the LSB plates
    bridge = next(place for place, site in sites.items() if site[0] == "bridge")
    bridge_x, bridge_y = centre(*bridge)
    bridge_w, bridge_l = ARRAY["bridge"]
    link_y = snap(bridge_y + pitch_y / 2 - 0.15)
    top_trunk = trunk / 2
    lsb_trunk = snap(centre(0, first_lsb - 1)[0] + unit / 2 + ARRAY["lsb_trunk"])
    # clear of the top dummies' capm
    finger_y = snap(centre(rows + 1, 0)[1] + unit / 2 + 0.5)
    coupler_y = snap(finger_y + trunk + ARRAY["coupler_space"])
    box(cell, "met4", 0, 0, trunk, coupler_y + trunk / 2)
    port(cell, pins, "TOP", "met4", 0, 0, trunk, 1)
    box(cell, "met4", lsb_trunk - trunk / 2, 0, lsb_trunk + trunk / 2, finger_y + trunk / 2)
    port(cell, pins, "LSBTOP", "met4", lsb_trunk - trunk / 2, 0, lsb_trunk + trunk / 2, 1)

    # TOP along the top edge beside an LSBTOP finger. the wiring and junction load of LSBTOP does not follow
    # the MIM over the corners, and the fixed coupling of the finger balances it, so that the LSB segment keeps
    # its weight at every corner. its length was set on the extracted array at the four corners.
    box(cell, "met4", 0, coupler_y - trunk / 2, lsb_trunk + trunk / 2, coupler_y + trunk / 2)
    box(cell, "met4", lsb_trunk - ARRAY["coupler"], finger_y - trunk / 2, lsb_trunk + trunk / 2, finger_y + trunk / 2)

    # rows from their trunk to a stub that ends at the capm of the dummy beyond the last unit, so that the
    # plates at the ends of a row see the same strap over their outer gap as those inside it
    for (net, row), xs in rows_of.items():
        y = centre(row, 0)[1]
        start = top_trunk if net == "TOP" else lsb_trunk
        box(cell, "met4", start, y - strap_unit / 2, max(xs) + pitch_x - unit / 2, y + strap_unit / 2)

    # the bridge's bottom plate up into the lane above it and along that lane to the LSBTOP trunk
    link = snap(bridge_x + max(plate / 2 - 0.3, bridge_w / 2 + CAPM_VIA + VIA / 2))
    y = snap(bridge_y + bridge_l / 2 - 0.2)
    via(cell, "via3", link, y)
    box(cell, "met4", link - 0.2, y - 0.165, link + 0.2, link_y + trunk / 2)
    box(cell, "met4", link - 0.2, link_y - trunk / 2, lsb_trunk, link_y + trunk / 2)

    # one met2 track for each bit in a column, from its bus up to the bit's highest plate there, with a via2
    # from every plate of the bit that it passes. plates of one bit are joined under their metal3, out of the
    # TOP straps' fringe, and a track passes under no plate above its own. tracks take slots from the left in
    # the order of their highest plate, with a spare slot after the first where the column has one.
    # buses from the bottom. a bus whose run passes the tracks of other bits lies below their buses, so that
    # those tracks end above it.
    groups = (["BP8", "BP7", "BP4", "BP5", "BP6"], ["BP3", "BP2", "BP1", "BP0", "BPT"])
    bus_y = {net: snap(tab + ARRAY["bus_pitch"] * (index + 0.5)) for group in groups for index, net in enumerate(group)}
    width = ARRAY["track"]
    tracks = {}
    columns = sorted({column for (_, column), site in sites.items() if site[0] == "unit"})
    for column in columns:
        plates = [(row, sites[(row, column)][2]) for row in range(rows, 0, -1) if sites[(row, column)][0] == "unit"]
        bits = list(dict.fromkeys(bottom for _, bottom in plates))
        slots = list(range(len(bits)))
        if 1 < len(bits) < len(plates):
            slots = [0] + [slot + 1 for slot in slots[1:]]
        for slot, bottom in zip(slots, bits):
            x = snap(centre(0, column)[0] + (slot - (len(plates) - 1) / 2) * ARRAY["track_pitch"])
            own = [row for row, net in plates if net == bottom]
            for row in own:
                via(cell, "via2", x, snap(centre(row, column)[1] - unit / 2 - CAPM_VIA - VIA / 2))
            cut(cell, "via", x, bus_y[bottom])
            box(cell, "met2", x - width / 2, bus_y[bottom] - 0.2, x + width / 2,
                centre(max(own), column)[1] - unit / 2 - CAPM_VIA + 0.085)
            tracks.setdefault(bottom, []).append(x)

    # buses and pins
    for net, xs in tracks.items():
        x = snap(centre(0, 0)[0] + PINS[net] * pitch_x)
        box(cell, "met2", x - width / 2, 0, x + width / 2, bus_y[net] + 0.2)
        cut(cell, "via", x, bus_y[net])
        port(cell, pins, net, "met2", x - width / 2, 0, x + width / 2, 1)
        xs = xs + [x]
        box(cell, "met1", min(xs) - 0.2, bus_y[net] - ARRAY["bus"] / 2, max(xs) + 0.2, bus_y[net] + ARRAY["bus"] / 2)

    x = centre(0, 0)[0]
    port(cell, pins, "VSS", "met3", x, 0, x + 1, tab)
    return cell, pins
