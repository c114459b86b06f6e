# SAR comparator layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv

NAME = "sar_comparator"
GAP = 0.3          # footprint gap between neighbours in a row

# Rows and channel heights
RING = 0.41
NMOS_Y = 1.0
FINGER = 4.0       # tallest finger in either row
PITCH = 0.5
# Each P and N pair lies side by side between VSS shields, so both halves see the same neighbours.
# A stack of P tracks below N tracks gave 0.6 mV of systematic offset.
TRACKS = ["TAIL1", "CLKC", "SHIELD_1", "INP", "INN", "SHIELD_2", "FP", "FN", "SHIELD_3",
          "OUTP", "OUTN", "SHIELD_4", "CLKB", "TAIL2"]
SHIELDS = ["SHIELD_1", "SHIELD_2", "SHIELD_3", "SHIELD_4"]
CHANNEL_Y = NMOS_Y + FINGER + 0.42 + 0.58
PMOS_Y = CHANNEL_Y + PITCH * (len(TRACKS) - 1) + 0.58 + 0.42

# Devices from the centre outwards: model, w, l, nf, nets left to right, gate, mirror swaps P and N
# The input pair is ABBA in two-finger units, so its mirror keeps the net names.
NMOS = [
    ("nfet_01v8", 8, 0.25, 2, ["TAIL1", "FN", "TAIL1"], "INN", False),   # XMINN units
    ("nfet_01v8", 8, 0.25, 2, ["TAIL1", "FP", "TAIL1"], "INP", False),   # XMINP units
    ("nfet_01v8", 8, 0.25, 2, ["VSS", "VSS", "VSS"], "VSS", False),      # dummies
    ("nfet_01v8", 1.5, 0.15, 1, ["VSS", "TAIL1"], "CLKC", False),        # XMT1 halves
    ("nfet_01v8", 8, 0.3, 2, ["VSS", "OUTP", "VSS"], "FP", True),        # XMDP
    ("nfet_01v8_lvt", 4, 0.15, 1, ["VSS", "OUTP"], "OUTN", True),        # XMLNP
    ("nfet_01v8", 1, 0.15, 1, ["VSS", "OUTP"], "CLKB", True),            # XMZP
    ("nfet_01v8", 0.75, 0.15, 1, ["VSS", "CLKB"], "CLKC", False),        # XMCKN halves
]
PMOS = [
    ("pfet_01v8", 4, 0.15, 2, ["VDD", "TAIL2", "VDD"], "CLKB", False),   # XMT2 halves
    ("pfet_01v8_lvt", 8, 0.35, 2, ["TAIL2", "OUTP", "TAIL2"], "OUTN", True),  # XMLPP
    ("pfet_01v8", 2, 0.15, 1, ["VDD", "FP"], "CLKC", True),              # XMRP
    ("pfet_01v8", 1.5, 0.15, 1, ["VDD", "CLKB"], "CLKC", False),         # XMCKP halves
]


def build():
    layout, cell = dv.new_cell(NAME)
    centre = 0.0

    # NMOS row, pair at the centre
    nmos, left, right = dv.place_row(cell, NMOS_Y, "up", centre, [], NMOS, GAP, GAP)

    # PMOS row, latch tail at the centre
    # The wider middle keeps the tail's gate straps clear of the INN gate straps below.
    pmos, pleft, pright = dv.place_row(cell, PMOS_Y, "down", centre, [], PMOS, GAP, 2.4)

    # extents
    x1 = min(left, pleft) - 1.0
    x2 = max(right, pright) + 1.0
    vdd_y = PMOS_Y + FINGER + 0.7
    well_top = vdd_y + 0.205 + 0.3
    ring_top = well_top + 0.6

    # well, well tap and rails
    dv.box(cell, "nwell", x1 + 0.6, PMOS_Y - 0.8, x2 - 0.6, well_top)
    dv.tap(cell, x1 + 1.0, vdd_y - 0.205, x2 - 1.0, vdd_y + 0.205, "n")
    dv.box(cell, "met1", x1 + 1.0, vdd_y - 0.205, x2 - 1.0, vdd_y + 0.205)
    dv.guard_ring(cell, x1, 0, x2, ring_top + RING, RING)
    dv.box(cell, "met1", x1, 0, x2, RING)

    # channel
    tracks = dv.track_heights(CHANNEL_Y, TRACKS, PITCH)
    rails = {"n": {"VSS": RING / 2}, "p": {"VDD": vdd_y}}
    segments, spans = dv.wire(cell, nmos + pmos, tracks, rails)
    clashes = dv.check_shorts(segments, spans, tracks)

    # P and N tracks extended to mirror each other, since the ABBA pair leaves their vias unequal
    for net_p, net_n in (("INP", "INN"), ("FP", "FN"), ("OUTP", "OUTN")):
        low = min(min(spans[net_p]), -max(spans[net_n]))
        high = max(max(spans[net_p]), -min(spans[net_n]))
        dv.box(cell, "met2", low - 0.16, tracks[net_p] - dv.TRACK / 2, high + 0.16, tracks[net_p] + dv.TRACK / 2)
        dv.box(cell, "met2", -high - 0.16, tracks[net_n] - dv.TRACK / 2, -low + 0.16, tracks[net_n] + dv.TRACK / 2)

    # shields, tied to the ring at both ends
    for name in SHIELDS:
        y = tracks[name]
        dv.box(cell, "met2", x1 + RING / 2 - 0.16, y - dv.TRACK / 2, x2 - RING / 2 + 0.16, y + dv.TRACK / 2)
        dv.via1(cell, x1 + RING / 2, y)
        dv.via1(cell, x2 - RING / 2, y)

    # integrating capacitors over the input pair, one met3 bottom plate on VSS
    side = 2.0
    cap_gap = 1.2
    cap_y = 1.2
    caps = {"FP": centre - cap_gap / 2 - side, "FN": centre + cap_gap / 2}
    dv.box(cell, "met3", caps["FP"] - 0.14, cap_y - 0.14, caps["FN"] + side + 0.14, cap_y + side + 0.14)
    for net, x in caps.items():
        dv.mim(cell, x, cap_y, side, side)
    # bottom plate down to the VSS rail
    for x in (caps["FP"] + 0.5, caps["FN"] + side - 0.5):
        dv.box(cell, "met3", x - 0.25, RING / 2 - 0.25, x + 0.25, cap_y)
        dv.via2(cell, x, RING / 2)
        dv.via1(cell, x, RING / 2)
    # top plates out to their tracks, the P plate leftwards and the N plate rightwards
    for net, x in caps.items():
        y = tracks[net]
        far = x - 1.0 if net == "FP" else x + side + 1.0
        near = x + 0.5 if net == "FP" else x + side - 0.5
        dv.box(cell, "met4", min(far, near) - 0.25, cap_y + side - 0.5, max(far, near) + 0.25, cap_y + side)
        dv.box(cell, "met4", far - 0.25, cap_y + side - 0.5, far + 0.25, y + 0.25)
        dv.via3(cell, far, y)
        dv.via2(cell, far, y)
        dv.box(cell, "met2", min(far, min(spans[net])), y - dv.TRACK / 2, max(far, max(spans[net])), y + dv.TRACK / 2)

    # ports and probes on the tracks and rails
    for net in ["INP", "INN", "CLKC", "OUTP", "OUTN", "FP", "FN", "CLKB", "TAIL1", "TAIL2"]:
        dv.label(cell, "met2", min(spans[net]), tracks[net], net)
    dv.label(cell, "met1", x1 + 0.3, RING / 2, "VSS")
    dv.label(cell, "met1", x1 + 1.3, vdd_y, "VDD")
    dv.box(cell, "boundary", x1, 0, x2, ring_top + RING)

    return layout, clashes


if __name__ == "__main__":
    dv.main(NAME, build)
