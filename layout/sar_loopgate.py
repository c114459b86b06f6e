# SAR loop gate layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv

NAME = "sar_loopgate"
GAP = 0.3
PITCH = 0.5
NMOS_Y = 1.0
FINGER = 3.0       # tallest finger in either row

N = "nfet_01v8"
P = "pfet_01v8"

# Devices left to right in the schematic's order: model, w, l, nf, nets left to right, gate.
# Each NMOS shares its column with the PMOS of the same gate, so their straps meet only on a common net.
NMOS = [
    (N, 0.42, 0.15, 1, ["ENB", "VSS"], "EN"),            # XMEN
    (N, 0.42, 0.15, 1, ["RDYB", "VSS"], "RDY"),          # XMRN
    (N, 1.26, 0.15, 1, ["SETB", "SN1"], "EN"),           # XMSN1
    (N, 1.26, 0.15, 1, ["SN1", "SN2"], "SETTLED"),       # XMSN2
    (N, 1.26, 0.15, 1, ["SN2", "VSS"], "RDYB"),          # XMSN3
    (N, 0.84, 0.15, 1, ["VSS", "RESB"], "RDY"),          # XMRSN1
    (N, 0.84, 0.15, 1, ["RESB", "VSS"], "TOUT"),         # XMRSN2
    (N, 0.84, 0.15, 1, ["VSS", "RESB"], "ENB"),          # XMRSN3
    (N, 0.84, 0.15, 1, ["CLKI", "QN1"], "SETB"),         # XMQN1
    (N, 0.84, 0.15, 1, ["QN1", "VSS"], "CLKQB"),         # XMQN2
    (N, 0.84, 0.15, 1, ["CLKQB", "BN1"], "RESB"),        # XMBN1
    (N, 0.84, 0.15, 1, ["BN1", "VSS"], "CLKI"),          # XMBN2
    (N, 1, 0.15, 1, ["CLKIB", "VSS"], "CLKI"),           # XMK1N
    (N, 3, 0.15, 2, ["CLKC", "VSS", "CLKC"], "CLKIB"),   # XMK2N
    (N, 0.42, 0.15, 1, ["VSS", "CYCB0"], "CLKC"),        # XMCN1
    (N, 0.42, 0.15, 1, ["CYCB0", "VSS"], "RDY"),         # XMCN2
    (N, 0.42, 0.15, 1, ["VSS", "CYCB0"], "TOUT"),        # XMCN3
    (N, 0.84, 0.15, 1, ["CYCB", "VSS"], "CYCB0"),        # XMC2N
    (N, 2, 0.15, 2, ["CYC", "VSS", "CYC"], "CYCB"),      # XMC3N
    (N, 1.26, 0.15, 1, ["FORCEB", "VSS"], "TFORCE"),     # XMFN1
    (N, 1.26, 0.15, 1, ["VSS", "FORCEB"], "TOUT"),       # XMFN2
    (N, 1.26, 0.15, 1, ["FORCE", "VSS"], "FORCEB"),      # XMFON
]
PMOS = [
    (P, 0.84, 0.15, 1, ["ENB", "VDD"], "EN"),            # XMEP
    (P, 0.84, 0.15, 1, ["RDYB", "VDD"], "RDY"),          # XMRP
    (P, 0.84, 0.15, 1, ["SETB", "VDD"], "EN"),           # XMSP1
    (P, 0.84, 0.15, 1, ["VDD", "SETB"], "SETTLED"),      # XMSP2
    (P, 0.84, 0.15, 1, ["SETB", "VDD"], "RDYB"),         # XMSP3
    (P, 2.52, 0.15, 1, ["VDD", "RP1"], "RDY"),           # XMRSP1
    (P, 2.52, 0.15, 1, ["RP1", "RP2"], "TOUT"),          # XMRSP2
    (P, 2.52, 0.15, 1, ["RP2", "RESB"], "ENB"),          # XMRSP3
    (P, 0.84, 0.15, 1, ["CLKI", "VDD"], "SETB"),         # XMQP1
    (P, 0.84, 0.15, 1, ["VDD", "CLKI"], "CLKQB"),        # XMQP2
    (P, 0.84, 0.15, 1, ["CLKQB", "VDD"], "RESB"),        # XMBP1
    (P, 0.84, 0.15, 1, ["VDD", "CLKQB"], "CLKI"),        # XMBP2
    (P, 2, 0.15, 1, ["CLKIB", "VDD"], "CLKI"),           # XMK1P
    (P, 6, 0.15, 2, ["CLKC", "VDD", "CLKC"], "CLKIB"),   # XMK2P
    (P, 1.26, 0.15, 1, ["VDD", "CP1"], "CLKC"),          # XMCP1
    (P, 1.26, 0.15, 1, ["CP1", "CP2"], "RDY"),           # XMCP2
    (P, 1.26, 0.15, 1, ["CP2", "CYCB0"], "TOUT"),        # XMCP3
    (P, 1.68, 0.15, 1, ["CYCB", "VDD"], "CYCB0"),        # XMC2P
    (P, 4, 0.15, 2, ["CYC", "VDD", "CYC"], "CYCB"),      # XMC3P
    (P, 2.52, 0.15, 1, ["VDD", "FP1"], "TFORCE"),        # XMFP1
    (P, 2.52, 0.15, 1, ["FP1", "FORCEB"], "TOUT"),       # XMFP2
    (P, 2.52, 0.15, 1, ["FORCE", "VDD"], "FORCEB"),      # XMFOP
]

# Tracks bottom up. Nets joined by | share a height over separate spans.
# Nets of the NMOS stacks alone lie lowest and those of the PMOS stacks highest, so no strap crosses another net's.
TRACKS = ["SN1|QN1|BN1", "SN2", "ENB|CLKI|CLKC|CYCB|FORCEB", "EN|SETTLED|RESB|CLKIB|CYCB0|CYC|TFORCE|FORCE",
          "RDYB|TOUT", "RDY", "SETB|CLKQB", "RP1|CP1|FP1", "RP2|CP2"]
CHANNEL_Y = NMOS_Y + FINGER + 0.42 + 0.58
PMOS_Y = CHANNEL_Y + PITCH * (len(TRACKS) - 1) + 0.58 + 0.42


def build():
    layout, cell = dv.new_cell(NAME)

    # rows
    nmos, pmos, left, right = dv.place_columns(cell, NMOS_Y, PMOS_Y, NMOS, PMOS, GAP)
    x1 = left - 1.0
    x2 = right + 1.0

    # rails, taps and well
    vdd_y = dv.frame(cell, x1, x2, NMOS_Y + FINGER, PMOS_Y, PMOS_Y + FINGER)

    # channel
    tracks = dv.track_heights(CHANNEL_Y, TRACKS, PITCH)
    rails = {"n": {"VSS": 0.205}, "p": {"VDD": vdd_y}}
    segments, spans = dv.wire(cell, nmos + pmos, tracks, rails)
    clashes = dv.check_shorts(segments, spans, tracks)

    # ports and probes
    for net in ["EN", "TFORCE", "RDY", "TOUT", "SETTLED", "CLKC", "CYC", "FORCE", "CLKI", "SETB", "RESB"]:
        dv.label(cell, "met2", min(spans[net]), tracks[net], net)
    dv.label(cell, "met1", x1 + 0.3, 0.205, "VSS")
    dv.label(cell, "met1", x1 + 0.3, vdd_y, "VDD")
    dv.box(cell, "boundary", x1 - 0.5, -0.2, x2 + 0.5, vdd_y + 0.7)
    return layout, clashes


if __name__ == "__main__":
    dv.main(NAME, build)
