import os

import gdstk

from cdac_array import draw_array, port, via
from cdac_switches import draw_switches
from comparator import box, snap

# sizes in um
FLOOR = {
    # least room between a bottom-plate pin or rise and the column of either reset switch
    "clearance": 2.7,
    # tracks 1.4 um apart, for little coupling between bottom plates, and room for ten of them
    "channel": 18.0,
    "wire": 0.4,
    "track_pitch": 1.4,
    "first_track": -3.2,
    # metal3 at least 1.34 um below the lowest capm, which sits 0.45 um above the array's edge
    "vss_tie": -1.5,
}
BOTTOM_PLATES = ["BP8", "BP7", "BP6", "BP5", "BP4", "BP3", "BP2", "BP1", "BP0", "BPT"]
PORTS = ["VIN", "BOOT", "SAMPLE", "SAMPLE_TOP", "VREFP", "VREFN", "VCM", "VDDA", "VSS"]
PORTS += [f"{name}{bit}" for name in ("HI", "LO") for bit in [*range(8, -1, -1), "T"]]
INNER = BOTTOM_PLATES + ["LSBTOP", "SAMPLE_LATE"]


def centre(rects):
    layer, x0, _, x1, _ = rects[0]
    return layer, snap((x0 + x1) / 2)


def stack(cell, layers, x, y):
    # via stack
    order = ["met2", "met3", "met4"]
    low, high = sorted(order.index(layer) for layer in layers)
    for index in range(low, high + 1):
        # a lone met3 pad is 0.5 um square, for its minimum area
        half = 0.25 if order[index] == "met3" else FLOOR["wire"] / 2
        box(cell, order[index], x - half, y - half, x + half, y + half)
    for index in range(low, high):
        via(cell, ("via2", "via3")[index], x, y)


def vertical(cell, layer, x, y0, y1):
    half = FLOOR["wire"] / 2
    box(cell, layer, x - half, min(y0, y1) - half, x + half, max(y0, y1) + half)


def beside(net, other, array_x, switch_x):
    low = max(min(array_x[net], switch_x[net]), min(array_x[other], switch_x[other]))
    high = min(max(array_x[net], switch_x[net]), max(array_x[other], switch_x[other]))
    return max(0.0, high - low)


def track_order(array_x, switch_x):
    """Bottom-plate nets from the highest track down.

    A drop from the array must end above the rise from the switch row that it would meet in the same column.
    """
    clear = 1.0
    below = {net: {other for other in BOTTOM_PLATES
                   if other != net and abs(array_x[net] - switch_x[other]) < clear} for net in BOTTOM_PLATES}
    order = []
    while len(order) < len(BOTTOM_PLATES):
        ready = [net for net in BOTTOM_PLATES if net not in order
                 and not any(net in below[other] for other in BOTTOM_PLATES if other not in order)]
        if not ready:
            raise ValueError("the bottom-plate tracks have a cyclic column conflict")
        # of those, the one that runs for the shortest length beside the track above it
        order.append(min(ready, key=lambda net: beside(net, order[-1], array_x, switch_x) if order else 0))
    return order


def draw_cdac():
    switches, switch_pins = draw_switches()
    row_top = switches.bounding_box()[1][1]

    # both trunks straight above their reset switches, with the pins and rises of the top segment between them
    # and those of the LSB segment right of LSBTOP, so that no bottom-plate track crosses TOP or LSBTOP
    switch_top, switch_lsb = centre(switch_pins["TOP"])[1], centre(switch_pins["LSBTOP"])[1]
    array, array_pins = draw_array(switch_lsb - switch_top)
    left = snap(switch_top - centre(array_pins["TOP"])[1])
    for bit in range(4, 9):
        for x in (centre(array_pins[f"BP{bit}"])[1] + left, centre(switch_pins[f"BP{bit}"])[1]):
            assert switch_top + FLOOR["clearance"] <= x <= switch_lsb - FLOOR["clearance"]
    for net in ["BP3", "BP2", "BP1", "BP0", "BPT"]:
        for x in (centre(array_pins[net])[1] + left, centre(switch_pins[net])[1]):
            assert x >= switch_lsb + FLOOR["clearance"]
    assert abs(centre(array_pins["LSBTOP"])[1] + left - switch_lsb) < 0.01
    origin = (left, snap(row_top + FLOOR["channel"]))
    base = origin[1]

    cell = gdstk.Cell("cdac")
    cell.add(gdstk.Reference(switches, (0, 0)), gdstk.Reference(array, origin))
    pins = {}

    def array_x(net):
        return snap(centre(array_pins[net])[1] + origin[0])

    # bottom-plate channel
    drops = {net: array_x(net) for net in BOTTOM_PLATES}
    rises = {net: centre(switch_pins[net])[1] for net in BOTTOM_PLATES}
    for index, net in enumerate(track_order(drops, rises)):
        y = snap(base + FLOOR["first_track"] - index * FLOOR["track_pitch"])
        vertical(cell, "met2", drops[net], base, y)
        vertical(cell, "met2", rises[net], row_top, y)
        left, right = min(drops[net], rises[net]) - 0.2, max(drops[net], rises[net]) + 0.2
        if right - left < 1.4:
            box(cell, "met2", left, y - 0.2, right, y + 0.2)
            continue
        box(cell, "met3", left, y - 0.2, right, y + 0.2)
        for x in (drops[net], rises[net]):
            stack(cell, ("met2", "met3"), x, y)

    # dummies to the switch row's VSS bus, down between TOP and the nearest bottom-plate rise
    _, vss_x0, _, vss_x1, _ = array_pins["VSS"][0]
    _, _, bus_y0, _, bus_y1 = switch_pins["VSS"][0]
    strap = snap((bus_y0 + bus_y1) / 2)
    vss_x = snap((switch_top + min(centre(switch_pins[f"BP{bit}"])[1] for bit in range(4, 9))) / 2)
    tie = snap(base + FLOOR["vss_tie"])
    box(cell, "met3", origin[0] + vss_x0, tie - 0.2, origin[0] + vss_x1, base + 0.2)
    box(cell, "met3", min(vss_x, origin[0] + vss_x0) - 0.25, tie - 0.25, origin[0] + vss_x1, tie + 0.25)
    stack(cell, ("met3", "met4"), vss_x, tie)
    stack(cell, ("met3", "met4"), vss_x, strap)
    vertical(cell, "met4", vss_x, strap, tie)

    # both top plates straight down to their reset switches
    for x in (switch_top, switch_lsb):
        vertical(cell, "met4", x, base, row_top - 0.5)
        stack(cell, ("met2", "met4"), x, snap(row_top - 0.5))

    # ports and probed nets
    _, x0, y0, x1, y1 = array_pins["TOP"][0]
    port(cell, pins, "TOP", "met4", origin[0] + x0, base + 5, origin[0] + x1, base + 6)
    for net in PORTS + INNER:
        layer, x0, y0, x1, y1 = switch_pins[net][0]
        port(cell, pins, net, layer, x0, y0, x1, y1)
    return cell, pins


def main():
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
    cell, _ = draw_cdac()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(os.path.join(root, "build", "gds", "cdac.gds"))


if __name__ == "__main__":
    main()
