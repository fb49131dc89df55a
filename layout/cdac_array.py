import gdstk

from comparator import LAYER, box, cut, snap

# sizes in um
ARRAY = {
    "unit": 3.0,
    "bridge": 3.10,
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
    "bus_pitch": 0.9,
    "trunk": 0.4,
    # the TOP trunk runs outside the ring, left of the first dummy column
    "margin": 0.7,
}

# top row first; a digit is a bit, B the bridge, T the termination
# whole columns of one bit, so that no track runs under another bit's plate (reference charge);
# bits 6 to 4 share the middle columns with the bridge, for short buses
MSB_FLOOR = ["8 8 7 6 B 7 8 8",
             "8 8 7 6 5 7 8 8",
             "8 8 7 5 6 7 8 8",
             "8 8 7 4 6 7 8 8"]
LSB_FLOOR = ["3 2 T 3",
             "3 2 1 3",
             "3 1 2 3",
             "3 0 2 3"]

# bottom-plate pins in columns of the grid, between the tracks of two columns or under a dummy column
PINS = {"BP4": 3.5, "BP5": 4.5, "BP6": 5.5, "BP7": 6.5, "BP8": 8.5,
        "BPT": 10.5, "BP0": 11.5, "BP1": 12.5, "BP2": 13.5, "BP3": 14}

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


def side_of(kind):
    return ARRAY["bridge"] if kind == "bridge" else ARRAY["unit"]


# via2 and via3 are 0.2 um squares, larger than the cuts that cut() draws
def via(cell, layer, x, y):
    box(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def port(cell, pins, net, layer, x0, y0, x1, y1):
    box(cell, layer + "pin", x0, y0, x1, y1)
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=LAYER[layer + "label"][0],
                         texttype=LAYER[layer + "label"][1]))
    pins.setdefault(net, []).append((layer, snap(x0), snap(y0), snap(x1), snap(y1)))


def draw_array():
    sites, rows, first_lsb = floorplan()
    unit, surround, tab, gap = ARRAY["unit"], ARRAY["surround"], ARRAY["tab"], ARRAY["gap"]
    pitch_x, pitch_y = ARRAY["pitch_x"], ARRAY["pitch_y"]
    largest = max(unit, ARRAY["bridge"])
    plate = pitch_x - gap
    assert (plate - largest) / 2 + gap >= CAPM_SPACE
    assert pitch_x - plate / 2 - unit / 2 >= CAPM_SPACE
    assert pitch_y - (unit + largest) / 2 - tab >= CAPM_SPACE

    def centre(row, column):
        return (snap(ARRAY["margin"] + surround + unit / 2 + column * pitch_x), snap(tab + unit / 2 + row * pitch_y))

    def lane(row):
        return snap((centre(row, 0)[1] - unit / 2 - tab + centre(row - 1, 0)[1] + unit / 2 + surround) / 2)

    cell = gdstk.Cell("cdac_array")
    pins = {}
    strap_unit = snap(ARRAY["strap"] * unit)
    trunk = ARRAY["trunk"]
    rows_of = {}

    # plates and straps
    for (row, column), (kind, top, bottom) in sites.items():
        x, y = centre(row, column)
        half = side_of(kind) / 2
        box(cell, "capm", x - half, y - half, x + half, y + half)
        if kind == "dummy":
            # top plate tie
            box(cell, "met3", x - half - surround, y - half - tab, x + half + surround, y + half + surround)
            corner = x - half + CAPM_VIA + VIA / 2
            via(cell, "via3", corner, y - half + CAPM_VIA + VIA / 2)
            via(cell, "via3", corner, y - half - CAPM_VIA - VIA / 2)
            box(cell, "met4", corner - 0.165, y - half - CAPM_VIA - VIA - 0.065,
                corner + 0.165, y - half + CAPM_VIA + VIA + 0.065)
            continue
        strap = snap(ARRAY["strap"] * half * 2)
        box(cell, "met3", x - plate / 2, y - half - tab, x + plate / 2, y + half + surround)
        box(cell, "met4", x - plate / 2, y - strap / 2, x + plate / 2, y + strap / 2)
        count = int((half * 2 - 2 * CAPM_VIA - VIA) / 0.5 + 1e-6) + 1
        for index in range(count):
            via(cell, "via3", x + (index - (count - 1) / 2) * 0.5, y)
        rows_of.setdefault((top, row), []).append(x)

    # dummy plates joined on metal3, except under the LSBTOP trunk and the bridge's link
    bridge = next(place for place, site in sites.items() if site[0] == "bridge")
    skipped = {((0, first_lsb - 1), (0, first_lsb)), ((bridge[0], first_lsb - 1), (bridge[0] + 1, first_lsb - 1))}
    for (row, column), site in sites.items():
        if site[0] != "dummy":
            continue
        x, y = centre(row, column)
        for other in ((row, column + 1), (row + 1, column)):
            if sites.get(other, ("",))[0] != "dummy" or ((row, column), other) in skipped:
                continue
            if other[0] == row:
                box(cell, "met3", x + unit / 2 + surround, y - unit / 2 - tab, x + pitch_x - unit / 2 - surround,
                    y + unit / 2 + surround)
            else:
                box(cell, "met3", x - unit / 2 - surround, y + unit / 2 + surround, x + unit / 2 + surround,
                    y + pitch_y - unit / 2 - tab)

    # rows, the TOP ones across the first dummy column to a trunk outside the ring
    for (net, row), xs in rows_of.items():
        y = centre(row, 0)[1]
        xs = sorted(xs)
        for left, right in zip(xs, xs[1:]):
            box(cell, "met4", left + plate / 2, y - strap_unit / 2, right - plate / 2, y + strap_unit / 2)
        if net == "TOP":
            box(cell, "met4", trunk / 2, y - strap_unit / 2, xs[0] - plate / 2, y + strap_unit / 2)
    box(cell, "met4", 0, 0, trunk, centre(rows, 0)[1] + strap_unit / 2)
    port(cell, pins, "TOP", "met4", 0, 0, trunk, 1)

    # LSBTOP trunk over the outer edge of the first LSB column, clear of its tracks, up to the lane above the
    # bridge's row
    middle = lane(bridge[0] + 1)
    # kept 0.3 um clear of the bottom dummy's met4 tie
    x0 = centre(0, first_lsb)[0]
    x = snap(min(x0 - plate / 2 + 0.1, x0 - unit / 2 + CAPM_VIA + VIA / 2 - 0.165 - 0.3 - trunk))
    box(cell, "met4", x, 0, x + trunk, middle + trunk / 2)
    port(cell, pins, "LSBTOP", "met4", x, 0, x + trunk, 1)

    # the bridge's bottom plate to that trunk, through the lane above it, where no bottom plate is joined,
    # and across the separating dummy
    link = snap(centre(*bridge)[0] + max(plate / 2 - 0.3, ARRAY["bridge"] / 2 + CAPM_VIA + VIA / 2))
    y = snap(centre(*bridge)[1] + ARRAY["bridge"] / 2 - 0.2)
    via(cell, "via3", link, y)
    box(cell, "met4", link - 0.2, y - 0.165, link + 0.2, middle + trunk / 2)
    box(cell, "met4", link - 0.2, middle - trunk / 2, x + trunk, middle + trunk / 2)

    # plates of one bit that follow each other up a column join on metal3 across the lane between them,
    # and one met2 track leaves the lowest of them for its bus under the bottom dummy row
    # the short buses of the middle columns lie between the long ones of the whole columns
    groups = (["BP8", "BP6", "BP4", "BP5", "BP7"], ["BP3", "BP0", "BPT", "BP1", "BP2"])
    bus_y = {net: snap(tab + ARRAY["bus_pitch"] * (index + 0.5)) for group in groups for index, net in enumerate(group)}
    width = ARRAY["track"]
    tracks = {}
    columns = sorted({column for (_, column), site in sites.items() if site[0] == "unit"})
    for column in columns:
        runs = []
        for row in range(1, rows + 1):
            kind, _, bottom = sites[(row, column)]
            if kind != "unit":
                continue
            if runs and runs[-1][0] == bottom and runs[-1][2] == row - 1:
                runs[-1][2] = row
            else:
                runs.append([bottom, row, row])
        for index, (bottom, first, last) in enumerate(runs):
            x, y = centre(first, column)
            for row in range(first, last):
                box(cell, "met3", x - plate / 2, centre(row, column)[1] + unit / 2 + surround, x + plate / 2,
                    centre(row + 1, column)[1] - unit / 2 - tab)
            x = snap(x + (index - (len(runs) - 1) / 2) * ARRAY["track_pitch"])
            y = snap(y - unit / 2 - CAPM_VIA - VIA / 2)
            via(cell, "via2", x, y)
            cut(cell, "via", x, bus_y[bottom])
            box(cell, "met2", x - width / 2, bus_y[bottom] - 0.2, x + width / 2, y + VIA / 2 + 0.085)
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
