# SAR ready detector layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv

NAME = "sar_ready"
GAP = 0.3
PITCH = 0.5
NMOS_Y = 1.0
FINGER = 2.5       # tallest finger in either row

# Tracks bottom up. P and N nets share a height, mirrored about the centre.
TRACKS = ["VDD", "SPM|EM|SNM", "OUTP|GM|OUTN", "OPB|ONB", "BP|RDY|BN", "EITHER", "READYB", "FORCE", "FORCEB"]
CHANNEL_Y = NMOS_Y + FINGER + 0.42 + 0.58
PMOS_Y = CHANNEL_Y + PITCH * (len(TRACKS) - 1) + 0.58 + 0.42

# Middle devices left to right: model, w, l, nf, nets left to right, gate
NMOS_MIDDLE = [
    ("nfet_01v8", 2, 0.15, 1, ["EITHER", "EM"], "OPB"),      # XMEN1
    ("nfet_01v8", 2, 0.15, 1, ["READYB", "GM"], "EITHER"),   # XMGN1
    ("nfet_01v8", 2, 0.15, 1, ["RDY", "VSS"], "READYB"),     # XMRDN
    ("nfet_01v8", 1.26, 0.15, 1, ["FORCEB", "VSS"], "FORCE"),  # XMFN
    ("nfet_01v8", 2, 0.15, 1, ["GM", "VSS"], "FORCEB"),      # XMGN2
    ("nfet_01v8", 2, 0.15, 1, ["EM", "VSS"], "ONB"),         # XMEN2
]
PMOS_MIDDLE = [
    ("pfet_01v8", 1, 0.15, 1, ["EITHER", "VDD"], "OPB"),     # XMEP1
    ("pfet_01v8", 2, 0.15, 1, ["READYB", "VDD"], "EITHER"),  # XMGP1
    ("pfet_01v8", 5, 0.15, 2, ["VDD", "RDY", "VDD"], "READYB"),  # XMRDP
    ("pfet_01v8", 2.52, 0.15, 1, ["FORCEB", "VDD"], "FORCE"),  # XMFP
    ("pfet_01v8", 2, 0.15, 1, ["READYB", "VDD"], "FORCEB"),  # XMGP2
    ("pfet_01v8", 1, 0.15, 1, ["VDD", "EITHER"], "ONB"),     # XMEP2
]
# P-side devices from the middle outwards, each mirrored to its N-side twin
NMOS_SIDES = [
    ("nfet_01v8", 1, 0.15, 1, ["SPM", "OPB"], "OUTP", True),     # XMSPN1
    ("nfet_01v8", 0.5, 0.3, 1, ["VSS", "SPM"], "OUTP", True),    # XMSPN2
    ("nfet_01v8", 2, 0.15, 1, ["SPM", "VDD"], "OPB", True),      # XMSPF
    ("nfet_01v8", 2.5, 0.15, 1, ["VSS", "BP"], "OPB", True),     # XMBPN
]
PMOS_SIDES = [
    ("pfet_01v8", 2, 0.15, 1, ["VDD", "OPB"], "OUTP", True),     # XMSPP
    ("pfet_01v8", 4, 0.15, 2, ["VDD", "BP", "VDD"], "OPB", True),  # XMBPP
]


def build():
    layout, cell = dv.new_cell(NAME)
    centre = 0.0

    # rows
    nmos, left, right = dv.place_row(cell, NMOS_Y, "up", centre, NMOS_MIDDLE, NMOS_SIDES, GAP)
    pmos, pleft, pright = dv.place_row(cell, PMOS_Y, "down", centre, PMOS_MIDDLE, PMOS_SIDES, GAP)
    x1 = min(left, pleft) - 1.0
    x2 = max(right, pright) + 1.0

    # rails, taps and well
    vdd_y = dv.frame(cell, x1, x2, NMOS_Y + FINGER, PMOS_Y, PMOS_Y + FINGER)

    # channel
    tracks = dv.track_heights(CHANNEL_Y, TRACKS, PITCH)
    rails = {"n": {"VSS": 0.205}, "p": {"VDD": vdd_y}}
    segments, spans = dv.wire(cell, nmos + pmos, tracks, rails)
    clashes = dv.check_shorts(segments, spans, tracks)

    # VDD track for the feedback drains, tied to the rail at both ends
    y = tracks["VDD"]
    dv.box(cell, "met2", x1 + 0.34, y - dv.TRACK / 2, x2 - 0.34, y + dv.TRACK / 2)
    dv.supply_track(cell, "VDD", x1 + 0.5, y, vdd_y)
    dv.supply_track(cell, "VDD", x2 - 0.5, y, vdd_y)

    # ports and probes
    for net in ["OUTP", "OUTN", "BP", "BN", "RDY", "FORCE", "OPB", "ONB", "EITHER", "READYB"]:
        dv.label(cell, "met2", min(spans[net]), tracks[net], net)
    dv.label(cell, "met1", x1 + 0.3, 0.205, "VSS")
    dv.label(cell, "met1", x1 + 0.3, vdd_y, "VDD")
    dv.box(cell, "boundary", x1 - 0.5, -0.2, x2 + 0.5, vdd_y + 0.7)
    return layout, clashes


if __name__ == "__main__":
    dv.main(NAME, build)
