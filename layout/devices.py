# SKY130 layout devices

import os
import sys

import klayout.db as db

# GDS layers of the kit (sky130A.lyt and the Magic GDS map)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "boundary": (235, 4),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# Rules used below, in um
CONTACT = 0.17        # licon and mcon
SOURCE_DRAIN = 0.29   # contacted source or drain length, 0.055 to the gate each side
STRAP = 0.26          # met1 strap, wide enough to land a via1 with 0.055 each side
TRACK = 0.26          # met2 track
GATE_GAP = 0.15       # diffusion edge to the gate bar
BAR = 0.27            # gate bar height, one poly contact tall
IMPLANT = 0.125       # nsdm and psdm round diffusion
LOW_VT = 0.18         # lvtn round the gate

MODELS = {
    "nfet_01v8": ("n", False), "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False), "pfet_01v8_lvt": ("p", True),
}


def snap(value):
    """Round a length in um to the 5 nm grid, in database units."""
    return int(round(value * 200)) * 5


def grid(value):
    """Round a length in um to the 5 nm grid, in um."""
    return snap(value) / 1000


def box(cell, layer, x1, y1, x2, y2):
    """Draw one rectangle on a named layer, corners in um."""
    layout = cell.layout()
    index = layout.layer(*LAYERS[layer])
    left, right = sorted((snap(x1), snap(x2)))
    bottom, top = sorted((snap(y1), snap(y2)))
    cell.shapes(index).insert(db.Box(left, bottom, right, top))


def label(cell, layer, x, y, text):
    """Put a port or probe label on a metal layer at one point."""
    layout = cell.layout()
    for table in (TEXT, PIN):
        index = layout.layer(*table[layer])
        cell.shapes(index).insert(db.Text(text, db.Trans(snap(x), snap(y))))


def new_cell(name):
    """Start a layout with one top cell, database unit 1 nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def write(layout, path):
    """Write the layout to a GDS file."""
    layout.write(path)


def main(name, build):
    """Draw one cell into build/gds and fail on any strap clash."""
    os.makedirs("build/gds", exist_ok=True)
    print(f"{name}: drawing")
    layout, clashes = build()
    path = f"build/gds/{name}.gds"
    write(layout, path)
    print(f"{name}: wrote {path}, {clashes} strap clashes")
    sys.exit(1 if clashes else 0)


class Device:
    """Pins of one drawn transistor: its source and drain straps, its gate strap and its extents."""

    def __init__(self):
        self.straps = []      # (x, net, bottom, top) of each source or drain strap
        self.gate = None      # (x, net, y) of the gate contact
        self.bottom = 0.0
        self.top = 0.0
        self.left = 0.0
        self.right = 0.0


def contact_column(cell, x, y1, y2, cut="licon", pitch=0.34):
    """Draw a column of square cuts centred on x between y1 and y2."""
    count = max(1, int((y2 - y1 - CONTACT) / pitch) + 1)
    span = (count - 1) * pitch + CONTACT
    start = grid((y1 + y2) / 2 - span / 2)
    for index in range(count):
        y = start + index * pitch
        box(cell, cut, x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT)
    return start, start + span


def mosfet(cell, x, y, model, w, l, nf, nets, gate, gate_side="right", facing="up"):
    """Draw a multi-finger MOSFET with its lower-left diffusion corner at (x, y)."""
    polarity, low_vt = MODELS[model]
    finger = w / nf
    pitch = l + SOURCE_DRAIN
    length = nf * l + (nf + 1) * SOURCE_DRAIN
    assert len(nets) == nf + 1
    device = Device()

    # diffusion and implant
    box(cell, "diff", x, y, x + length, y + finger)
    implant = "nsdm" if polarity == "n" else "psdm"

    # gate bar above or below the diffusion
    if facing == "up":
        bar_low = y + finger + GATE_GAP
    else:
        bar_low = y - GATE_GAP - BAR
    bar_high = bar_low + BAR

    # fingers
    for index in range(nf):
        left = x + SOURCE_DRAIN + index * pitch
        if facing == "up":
            box(cell, "poly", left, y - 0.13, left + l, bar_high)
        else:
            box(cell, "poly", left, bar_low, left + l, y + finger + 0.13)

    # gate contact beyond the diffusion end
    if gate_side == "right":
        pad = x + length + 0.285
        bar_left, bar_right = x + SOURCE_DRAIN, pad + 0.165
    else:
        pad = x - 0.285
        bar_left, bar_right = pad - 0.165, x + length - SOURCE_DRAIN
    box(cell, "poly", bar_left, bar_low, bar_right, bar_high)
    middle = (bar_low + bar_high) / 2
    box(cell, "licon", pad - 0.085, middle - 0.085, pad + 0.085, middle + 0.085)
    box(cell, "npc", pad - 0.185, middle - 0.185, pad + 0.185, middle + 0.185)
    box(cell, "li", pad - 0.085, middle - 0.185, pad + 0.085, middle + 0.185)
    box(cell, "mcon", pad - 0.085, middle - 0.085, pad + 0.085, middle + 0.085)
    box(cell, "met1", pad - STRAP / 2, middle - 0.145, pad + STRAP / 2, middle + 0.145)
    device.gate = (pad, gate, middle)

    # source and drain contacts
    for index, net in enumerate(nets):
        centre = x + SOURCE_DRAIN / 2 + index * pitch
        low, high = contact_column(cell, centre, y + 0.08, y + finger - 0.08)
        box(cell, "li", centre - 0.085, low - 0.1, centre + 0.085, high + 0.1)
        low, high = contact_column(cell, centre, low - 0.1, high + 0.1, "mcon", 0.36)
        box(cell, "met1", centre - STRAP / 2, low - 0.06, centre + STRAP / 2, high + 0.06)
        device.straps.append((centre, net, low - 0.06, high + 0.06))

    # implant, threshold and extents
    device.left = min(x, bar_left) - 0.1
    device.right = max(x + length, bar_right) + 0.1
    device.bottom = min(y, bar_low)
    device.top = max(y + finger, bar_high)
    # The implant reaches half the 0.3 um device gap, so neighbours in a row merge.
    box(cell, implant, device.left - 0.15, y - IMPLANT, device.right + 0.15, y + finger + IMPLANT)
    if low_vt:
        box(cell, "lvtn", x - 0.05, min(y, bar_low) - LOW_VT,
            x + length + 0.05, max(y + finger, bar_high) + LOW_VT)
    device.polarity = polarity
    device.y = y
    device.finger = finger
    return device


def tap(cell, x1, y1, x2, y2, polarity):
    """Draw a substrate (p) or well (n) tap with contacts, li and met1 over it."""
    box(cell, "tap", x1, y1, x2, y2)
    implant = "psdm" if polarity == "p" else "nsdm"
    box(cell, implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    horizontal = (x2 - x1) >= (y2 - y1)
    if horizontal:
        middle = (y1 + y2) / 2
        count = max(1, int((x2 - x1 - 0.24 - CONTACT) / 0.34) + 1)
        start = grid((x1 + x2) / 2 - ((count - 1) * 0.34 + CONTACT) / 2)
        for index in range(count):
            left = start + index * 0.34
            box(cell, "licon", left, middle - 0.085, left + CONTACT, middle + 0.085)
        box(cell, "li", x1, middle - 0.085, x2, middle + 0.085)
        count = max(1, int((x2 - x1 - 0.12 - CONTACT) / 0.36) + 1)
        start = grid((x1 + x2) / 2 - ((count - 1) * 0.36 + CONTACT) / 2)
        for index in range(count):
            left = start + index * 0.36
            box(cell, "mcon", left, middle - 0.085, left + CONTACT, middle + 0.085)
        box(cell, "met1", x1, middle - 0.145, x2, middle + 0.145)
    else:
        middle = (x1 + x2) / 2
        count = max(1, int((y2 - y1 - 0.24 - CONTACT) / 0.34) + 1)
        start = grid((y1 + y2) / 2 - ((count - 1) * 0.34 + CONTACT) / 2)
        for index in range(count):
            bottom = start + index * 0.34
            box(cell, "licon", middle - 0.085, bottom, middle + 0.085, bottom + CONTACT)
        box(cell, "li", middle - 0.085, y1, middle + 0.085, y2)
        count = max(1, int((y2 - y1 - 0.12 - CONTACT) / 0.36) + 1)
        start = grid((y1 + y2) / 2 - ((count - 1) * 0.36 + CONTACT) / 2)
        for index in range(count):
            bottom = start + index * 0.36
            box(cell, "mcon", middle - 0.085, bottom, middle + 0.085, bottom + CONTACT)
        box(cell, "met1", middle - 0.145, y1, middle + 0.145, y2)


def guard_ring(cell, x1, y1, x2, y2, width=0.41):
    """Draw a p-tap ring whose outer edge is the given box, with li and met1 round its middle."""
    half = width / 2
    for bx1, by1, bx2, by2 in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                               (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
        box(cell, "tap", bx1, by1, bx2, by2)
    box(cell, "psdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y1 + width + IMPLANT)
    box(cell, "psdm", x1 - IMPLANT, y2 - width - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    box(cell, "psdm", x1 - IMPLANT, y1 - IMPLANT, x1 + width + IMPLANT, y2 + IMPLANT)
    box(cell, "psdm", x2 - width - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    left, right, bottom, top = x1 + half, x2 - half, y1 + half, y2 - half
    # li and met1 rings on the middle lines
    for layer, size in (("li", 0.085), ("met1", 0.145)):
        box(cell, layer, left - size, bottom - size, right + size, bottom + size)
        box(cell, layer, left - size, top - size, right + size, top + size)
        box(cell, layer, left - size, bottom - size, left + size, top + size)
        box(cell, layer, right - size, bottom - size, right + size, top + size)
    # cuts along each side, clear of the corners
    for cut, pitch in (("licon", 0.34), ("mcon", 0.36)):
        for a, b, fixed, horizontal in ((left + 0.4, right - 0.4, bottom, True), (left + 0.4, right - 0.4, top, True),
                                        (bottom + 0.4, top - 0.4, left, False), (bottom + 0.4, top - 0.4, right, False)):
            count = max(1, int((b - a - CONTACT) / pitch) + 1)
            start = grid((a + b) / 2 - ((count - 1) * pitch + CONTACT) / 2)
            for index in range(count):
                low = start + index * pitch
                if horizontal:
                    box(cell, cut, low, fixed - 0.085, low + CONTACT, fixed + 0.085)
                else:
                    box(cell, cut, fixed - 0.085, low, fixed + 0.085, low + CONTACT)


def via1(cell, x, y):
    """Draw a via1 at (x, y) with met1 and met2 landings."""
    box(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, "met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(cell, x, y):
    """Draw a via2 at (x, y) with met2 and met3 landings."""
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    box(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(cell, x, y):
    """Draw a via3 at (x, y) with met3 and met4 landings."""
    box(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box(cell, "met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via4(cell, x, y):
    """Draw a via4 at (x, y) with met4 and met5 landings."""
    box(cell, "via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    box(cell, "met4", x - 0.6, y - 0.6, x + 0.6, y + 0.6)
    box(cell, "met5", x - 0.8, y - 0.8, x + 0.8, y + 0.8)


def strap(cell, layer, x1, y1, x2, y2, width):
    """Draw a straight metal strap of a given width between two points on one axis."""
    if abs(x1 - x2) < 1e-6:
        box(cell, layer, x1 - width / 2, min(y1, y2) - width / 2, x1 + width / 2, max(y1, y2) + width / 2)
    else:
        box(cell, layer, min(x1, x2) - width / 2, y1 - width / 2, max(x1, x2) + width / 2, y1 + width / 2)


def mim(cell, x, y, w, l):
    """Draw a cap_mim_m3_1 of w by l with its lower-left corner at (x, y), top plate on met4."""
    box(cell, "capm", x, y, x + w, y + l)
    box(cell, "met3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    columns = max(1, int((w - 0.4) / 0.4))
    rows = max(1, int((l - 0.4) / 0.4))
    left = grid(x + (w - (columns * 0.4 - 0.2)) / 2)
    bottom = grid(y + (l - (rows * 0.4 - 0.2)) / 2)
    for column in range(columns):
        for row in range(rows):
            vx, vy = left + column * 0.4, bottom + row * 0.4
            box(cell, "via3", vx, vy, vx + 0.2, vy + 0.2)
    box(cell, "met4", x, y, x + w, y + l)


SWAP = {"OUTP": "OUTN", "OUTN": "OUTP", "FP": "FN", "FN": "FP", "INP": "INN", "INN": "INP",
        "OPB": "ONB", "ONB": "OPB", "SPM": "SNM", "SNM": "SPM", "BP": "BN", "BN": "BP"}


def length(l, nf):
    """Diffusion length of a device with nf fingers of length l."""
    return nf * l + (nf + 1) * SOURCE_DRAIN


def place_row(cell, y, facing, centre, middle, sides, gap=0.3, opening=0.0):
    """Place the middle devices left to right about the centre, then each side pair outwards as mirror images."""
    placed = []
    widths = [length(l, nf) + 0.75 for model, w, l, nf, nets, gate in middle]
    x = centre - (sum(widths) + gap * max(0, len(middle) - 1)) / 2 - opening / 2
    for (model, w, l, nf, nets, gate), width in zip(middle, widths):
        device = mosfet(cell, x + 0.1, y, model, w, l, nf, nets, gate, "right", facing)
        placed.append(device)
        x = device.right + gap
    left_edge = min(device.left for device in placed) - gap if placed else centre - opening / 2
    right_edge = max(device.right for device in placed) + gap if placed else centre + opening / 2
    for model, w, l, nf, nets, gate, swap in sides:
        size = length(l, nf)
        # left copy, gate pad on its left
        device = mosfet(cell, left_edge - 0.1 - size, y, model, w, l, nf, nets, gate, "left", facing)
        placed.append(device)
        left_edge = device.left - gap
        # right copy, gate pad on its right
        other = [SWAP.get(net, net) if swap else net for net in reversed(nets)]
        other_gate = SWAP.get(gate, gate) if swap else gate
        device = mosfet(cell, right_edge + 0.1, y, model, w, l, nf, other, other_gate, "right", facing)
        placed.append(device)
        right_edge = device.right + gap
    return placed, left_edge, right_edge


def wire(cell, devices, tracks, rails):
    """Drop each pin's met1 strap straight to its net's met2 track, or to its row's met1 rail."""
    segments = []
    spans = {}
    for device in devices:
        pins = [(x, net, low, high) for x, net, low, high in device.straps]
        x, net, middle = device.gate
        pins.append((x, net, middle - 0.145, middle + 0.145))
        for x, net, low, high in pins:
            if net in rails[device.polarity]:
                target = rails[device.polarity][net]
            else:
                target = tracks[net]
                near = [other for other in spans.get(net, []) if abs(other - x) < 0.5]
                if near:
                    # a strap of the same net from the other row lands here: share its via
                    box(cell, "met1", min(near[0], x) - STRAP / 2, target - 0.16, max(near[0], x) + STRAP / 2, target + 0.16)
                else:
                    via1(cell, x, target)
                spans.setdefault(net, []).append(x)
            bottom, top = min(low, target), max(high, target)
            box(cell, "met1", x - STRAP / 2, bottom, x + STRAP / 2, top)
            segments.append((x, bottom, top, net))
    for net, xs in spans.items():
        box(cell, "met2", min(xs) - 0.16, tracks[net] - TRACK / 2, max(xs) + 0.16, tracks[net] + TRACK / 2)
    return segments, spans


def check_shorts(segments, spans=None, tracks=None):
    """Report met1 straps, or met2 tracks sharing a height, of different nets that come too close."""
    clashes = 0
    for index, (x1, low1, high1, net1) in enumerate(segments):
        for x2, low2, high2, net2 in segments[index + 1:]:
            if net1 == net2 or abs(x1 - x2) >= STRAP + 0.14:
                continue
            if low1 < high2 + 0.14 and low2 < high1 + 0.14:
                print(f"clash: {net1} at x {x1:.3f} and {net2} at x {x2:.3f}")
                clashes += 1
    names = sorted(spans or {})
    for index, net1 in enumerate(names):
        for net2 in names[index + 1:]:
            if abs(tracks[net1] - tracks[net2]) > 1e-6:
                continue
            if min(spans[net1]) < max(spans[net2]) + 0.5 and min(spans[net2]) < max(spans[net1]) + 0.5:
                print(f"clash: tracks {net1} and {net2} overlap")
                clashes += 1
    return clashes


def track_heights(bottom, order, pitch=0.5):
    """Give each net its track height from a bottom-up list of tracks, each a net or nets joined by |."""
    heights = {}
    for index, entry in enumerate(order):
        for net in entry.split("|"):
            heights[net] = bottom + index * pitch
    return heights


def frame(cell, x1, x2, nmos_top, pmos_bottom, pmos_top, vss_y=0.205):
    """Draw the VSS tap rail, the VDD well tap above the PMOS row and the nwell, and return the VDD rail height."""
    tap(cell, x1, vss_y - 0.205, x2, vss_y + 0.205, "p")
    box(cell, "met1", x1, vss_y - 0.205, x2, vss_y + 0.205)
    vdd_y = pmos_top + 0.7
    tap(cell, x1, vdd_y - 0.205, x2, vdd_y + 0.205, "n")
    box(cell, "met1", x1, vdd_y - 0.205, x2, vdd_y + 0.205)
    box(cell, "nwell", x1 - 0.4, pmos_bottom - 0.8, x2 + 0.4, vdd_y + 0.505)
    return vdd_y


def supply_track(cell, net, x, y, rail_y):
    """Join a supply's met2 track to its met1 rail with a via1 and a met1 strap at x."""
    via1(cell, x, y)
    box(cell, "met1", x - STRAP / 2, min(y, rail_y), x + STRAP / 2, max(y, rail_y))


def place_columns(cell, nmos_y, pmos_y, nmos, pmos, gap=0.3):
    """Place NMOS and PMOS lists pairwise in shared columns, each pair starting at the same x."""
    placed_n, placed_p = [], []
    x = 0.0
    for (model_n, wn, ln, nfn, nets_n, gate_n), (model_p, wp, lp, nfp, nets_p, gate_p) in zip(nmos, pmos):
        lower = mosfet(cell, x + 0.1, nmos_y, model_n, wn, ln, nfn, nets_n, gate_n, "right", "up")
        upper = mosfet(cell, x + 0.1, pmos_y, model_p, wp, lp, nfp, nets_p, gate_p, "right", "down")
        placed_n.append(lower)
        placed_p.append(upper)
        x = max(lower.right, upper.right) + gap
    return placed_n, placed_p, 0.0, x - gap
