# SAR capacitor array layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv

NAME = "sar_cdac"
UNIT = 1.5         # capm side, as in the schematic
# Bottom plates of different nets must stand 1.2 um apart (capm.2b), so the pitch is 1.78 + 1.22.
PITCH = 3.0
# Columns stand 3.4 um apart for each plate's via tab, which leaves the met5 strips over them 1.8 um apart.
X_PITCH = 3.4
COLUMNS = 32
ROWS = 17
PLATE = 0.14       # met3 round capm
# Tracks under a plate, 0.28 um wide at 0.42 um pitch, offsets from the plate's middle
# A track near the plate's edge picks up about 13 aF from each top-plate column that crosses the
# row gap beside it, so weights take the inner two. VCM takes an outer one, and so does the 1 weight,
# which sits at the west end where its track passes no column but its own.
INNER = (-0.21, 0.21)
OUTER = {"VCM": 0.63, "BOT0": -0.63}
COLLECTOR = 0.3    # met1 collector width
COLLECTOR_PITCH = 0.6

# Collectors west of the array, nearest first
NETS = ["BOT8", "BOT7", "BOT6", "BOT5", "BOT4", "BOT3", "BOT2", "BOT1", "BOT0", "VCM"]


def row_nets(row):
    """Bottom-plate net of each column of one row."""
    # 256, 128 and 64 in whole rows, paired about the middle row
    if 4 <= row <= 12 and row != 8:
        return ["BOT8"] * COLUMNS
    if row in (2, 3, 13, 14):
        return ["BOT7"] * COLUMNS
    if row in (1, 15):
        return ["BOT6"] * COLUMNS
    if row == 8:
        return ["BOT5"] * COLUMNS
    nets = ["VCM"] * COLUMNS
    if row == 0:
        # 8 in the middle, 16 each side of it, attenuation at the ends
        for column in range(12, 20):
            nets[column] = "BOT3"
        for column in list(range(4, 12)) + list(range(20, 28)):
            nets[column] = "BOT4"
    else:
        # 1, 2 and 4 at the west end, attenuation and the dummy after them
        # Centred in the row their tracks passed 17 columns, and the 4 and 2 weights stood 0.05 and
        # 0.04 LSB high. At the west end both stand within 0.01 LSB.
        for column in range(2, 6):
            nets[column] = "BOT2"
        nets[1] = nets[6] = "BOT1"
        nets[0] = "BOT0"
        # The east end holds nine blank places, a VCM plate without capm, since the drawn top plate's
        # 97 fF to VSS needed 9 attenuation units fewer. Spare units with both plates on the top plate
        # there added 0.1 LSB to the 64 weight beside them.
        for column in range(23, 32):
            nets[column] = "BLANK"
    return nets


def plan():
    """Net of every unit, checked against the schematic's unit counts."""
    grid = [row_nets(row) for row in range(ROWS)]
    counts = {}
    for nets in grid:
        for net in nets:
            counts[net] = counts.get(net, 0) + 1
    expected = {f"BOT{bit}": 2 ** bit for bit in range(9)}
    expected["VCM"] = 24   # attenuation 23 and the dummy
    expected["BLANK"] = 9
    if counts != expected:
        raise SystemExit(f"{NAME}: unit counts {counts} differ from {expected}")
    return grid


def build():
    layout, cell = dv.new_cell(NAME)
    grid = plan()
    x0, y0 = 0.0, 0.0

    # units and their tracks
    tracks = {}    # (row, net) -> (y, east end)
    for row, nets in enumerate(grid):
        centre_y = y0 + row * PITCH + UNIT / 2
        if "BLANK" in nets and "VCM" not in nets:
            raise SystemExit(f"{NAME}: row {row} has blank places and no VCM track")
        inner = [net for net in NETS if net in nets and net not in OUTER]
        if len(inner) > len(INNER):
            raise SystemExit(f"{NAME}: row {row} needs {len(inner)} inner tracks")
        heights = {net: centre_y + INNER[index] for index, net in enumerate(inner)}
        heights.update({net: centre_y + offset for net, offset in OUTER.items() if net in nets})
        for column, net in enumerate(nets):
            x = x0 + column * X_PITCH
            y = y0 + row * PITCH
            if net == "BLANK":
                dv.box(cell, "met3", x - PLATE, y - PLATE, x + UNIT + PLATE, y + UNIT + PLATE)
                net = "VCM"
            else:
                dv.mim(cell, x, y, UNIT, UNIT)
            # Magic keeps via2 0.1 um clear of capm, so each plate has the same tab east of its capm,
            # and the tab stays 1.34 um from the next capm (capm.11).
            tab = x + UNIT + 0.25
            y = heights[net]
            dv.box(cell, "met3", x + UNIT, y - 0.165, tab + 0.165, y + 0.165)
            dv.box(cell, "via2", tab - 0.1, y - 0.1, tab + 0.1, y + 0.1)
            dv.box(cell, "met2", tab - 0.185, y - 0.14, tab + 0.185, y + 0.14)
            tracks[(row, net)] = (heights[net], tab)

    # top plate, a met4 column over each column of units, each under a met5 strip joined north of the ring
    # Columns end 1.2 um beyond the outer rows at both ends, so that every unit sees the same top-plate
    # metal round it. A met4 bus north of the array gave the last row metal that no other row saw, and
    # a met5 sheet over the array coupled to the bottom-plate tracks between the units.
    north = y0 + ROWS * PITCH + UNIT + PLATE + 1.0
    for column in range(COLUMNS):
        x = x0 + column * X_PITCH
        dv.box(cell, "met4", x, y0 - 1.2, x + UNIT, y0 + (ROWS - 1) * PITCH + UNIT + 1.2)
        dv.box(cell, "met5", x + UNIT / 2 - 0.8, y0 - 1.2, x + UNIT / 2 + 0.8, north)
        # in the gap beside the middle row, since Magic drops a capm's contact under a via4
        dv.via4(cell, x + UNIT / 2, y0 + (ROWS // 2) * PITCH + (UNIT + PITCH) / 2)
    east = x0 + (COLUMNS - 1) * X_PITCH + UNIT / 2 + 0.8
    dv.box(cell, "met5", x0 + UNIT / 2 - 0.8, north, east, north + 1.6)
    dv.label(cell, "met5", (x0 + east) / 2, north + 0.8, "TOP")

    # dummy ring, one unit wide, its plates joined on met3 and met4 and tied together
    ring_west = x0 - X_PITCH
    ring_east = x0 + COLUMNS * X_PITCH
    ring_south = y0 - PITCH
    ring_north = y0 + ROWS * PITCH
    ring = []
    for column in range(-1, COLUMNS + 1):
        ring.append((x0 + column * X_PITCH, ring_south))
        ring.append((x0 + column * X_PITCH, ring_north))
    for row in range(ROWS):
        ring.append((ring_west, y0 + row * PITCH))
        ring.append((ring_east, y0 + row * PITCH))
    for x, y in ring:
        dv.mim(cell, x, y, UNIT, UNIT)
    for layer, margin in (("met3", PLATE), ("met4", 0.0)):
        low, high = -margin, UNIT + margin
        dv.box(cell, layer, ring_west + low, ring_south + low, ring_east + high, ring_south + high)
        dv.box(cell, layer, ring_west + low, ring_north + low, ring_east + high, ring_north + high)
        dv.box(cell, layer, ring_west + low, ring_south + low, ring_west + high, ring_north + high)
        dv.box(cell, layer, ring_east + low, ring_south + low, ring_east + high, ring_north + high)
    # via3 between ring units, clear of every capm
    for column in range(-1, COLUMNS):
        for y in (ring_south, ring_north):
            x = x0 + column * X_PITCH + (UNIT + X_PITCH) / 2
            dv.box(cell, "via3", x - 0.1, y + UNIT / 2 - 0.1, x + 0.1, y + UNIT / 2 + 0.1)
    for row in range(-1, ROWS):
        for x in (ring_west, ring_east):
            y = y0 + row * PITCH + (UNIT + PITCH) / 2
            dv.box(cell, "via3", x + UNIT / 2 - 0.1, y - 0.1, x + UNIT / 2 + 0.1, y + 0.1)

    # bottom-plate collectors west of the ring, one met1 line a net, each row's track run to its own
    first = ring_west - PLATE - 1.0 - COLLECTOR / 2
    collector_x = {net: first - index * COLLECTOR_PITCH for index, net in enumerate(NETS)}
    spans = {}
    for (row, net), (y, end) in tracks.items():
        x = collector_x[net]
        dv.box(cell, "met2", x - 0.16, y - dv.TRACK / 2 - 0.01, end + 0.185, y + dv.TRACK / 2 + 0.01)
        dv.via1(cell, x, y)
        spans.setdefault(net, []).append(y)
    for net, ys in spans.items():
        x = collector_x[net]
        dv.box(cell, "met1", x - COLLECTOR / 2, min(ys) - 0.16, x + COLLECTOR / 2, max(ys) + 0.16)
        dv.label(cell, "met1", x, min(ys), net)

    # guard ring round it all, tied to the dummy ring at its east side
    west = collector_x[NETS[-1]] - COLLECTOR / 2 - 1.0
    x1, y1 = west - 0.41, ring_south - PLATE - 1.0 - 0.41
    x2, y2 = ring_east + UNIT + PLATE + 1.0 + 0.41, north + 1.6 + 1.0 + 0.41
    dv.guard_ring(cell, x1, y1, x2, y2)
    middle_y = y0 + (ROWS // 2) * PITCH + UNIT / 2
    tab = ring_east + UNIT + PLATE + 0.5
    dv.box(cell, "met3", ring_east + UNIT, middle_y - 0.25, tab + 0.25, middle_y + 0.25)
    dv.via2(cell, tab, middle_y)
    dv.via1(cell, tab, middle_y)
    dv.box(cell, "met1", tab - 0.13, middle_y - 0.16, x2 - 0.2, middle_y + 0.16)
    dv.label(cell, "met1", x1 + 0.2, (y1 + y2) / 2, "VSS")
    dv.box(cell, "boundary", x1, y1, x2, y2)
    print(f"{NAME}: {COLUMNS} by {ROWS} units and a ring of {len(ring)}, {x2 - x1:.1f} by {y2 - y1:.1f} um")
    return layout, 0


if __name__ == "__main__":
    dv.main(NAME, build)
