# SAR timer layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv

NAME = "sar_timer"
GAP = 0.3
PITCH = 0.5
NMOS_Y = 1.0
FINGER = 2.0       # tallest finger in either row
MIRROR_L = 4.0     # mirror length, for matching

N = "nfet_01v8"
P = "pfet_01v8"
PL = "pfet_01v8_lvt"

# Logic columns left to right, each an NMOS and a PMOS (or None): model, w, l, nf, nets left to right, gate
COLUMNS = [
    # tap decode and capacitor switches
    ((N, 0.42, 0.15, 1, ["TM0B", "VSS"], "TM0"), (P, 0.84, 0.15, 1, ["TM0B", "VDD"], "TM0")),          # XMD0
    ((N, 0.42, 0.15, 1, ["TM1B", "VSS"], "TM1"), (P, 0.84, 0.15, 1, ["TM1B", "VDD"], "TM1")),          # XMD1
    ((N, 0.42, 0.15, 1, ["TMZ", "VSS"], "TM1"), (P, 1.68, 0.15, 1, ["VDD", "TMZM"], "TM1")),           # XMDZN1, XMDZP1
    ((N, 0.42, 0.15, 1, ["VSS", "TMZ"], "TM0"), (P, 1.68, 0.15, 1, ["TMZM", "TMZ"], "TM0")),           # XMDZN0, XMDZP0
    ((N, 0.42, 0.15, 1, ["TMZB", "VSS"], "TMZ"), (P, 0.84, 0.15, 1, ["TMZB", "VDD"], "TMZ")),          # XMDB
    ((N, 0.84, 0.15, 1, ["CAPA", "VSS"], "TM0B"), None),                                               # XMSA
    ((N, 0.84, 0.15, 1, ["CAPB", "VSS"], "TM1B"), None),                                               # XMSB
    # clock phases and tap leg switches
    ((N, 1.68, 0.15, 1, ["CLKCB", "VSS"], "CLKC"), (P, 3.36, 0.15, 2, ["CLKCB", "VDD", "CLKCB"], "CLKC")),      # XMCI1
    ((N, 1.26, 0.15, 1, ["QONB", "QA1"], "CLKC"), (P, 1.68, 0.15, 1, ["QONB", "VDD"], "CLKC")),        # XMQA1
    ((N, 1.26, 0.15, 1, ["QA1", "QA2"], "TMZB"), (P, 0.84, 0.15, 1, ["VDD", "QONB"], "TMZB")),         # XMQA2
    ((N, 1.26, 0.15, 1, ["QA2", "VSS"], "DECB"), (P, 1.68, 0.15, 1, ["QONB", "VDD"], "DECB")),         # XMQA4
    ((N, 1.68, 0.15, 1, ["QON", "VSS"], "QONB"), (P, 1.68, 0.15, 1, ["QON", "VDD"], "QONB")),          # XMQA3
    ((N, 0.84, 0.15, 1, ["QOFFB", "QB1"], "QONB"), (P, 0.84, 0.15, 1, ["QOFFB", "VDD"], "QONB")),      # XMQB1
    ((N, 0.84, 0.15, 1, ["QB1", "VSS"], "TMZB"), (P, 0.84, 0.15, 1, ["VDD", "QOFFB"], "TMZB")),        # XMQB2
    ((N, 0.42, 0.15, 1, ["QOFF", "VSS"], "QOFFB"), (P, 0.84, 0.15, 1, ["QOFF", "VDD"], "QOFFB")),      # XMQB3
    # decision in test mode, beside the stack that it drives, so that the settle interlock keeps its short tracks
    ((N, 1.68, 0.15, 1, ["DECB", "RD1"], "RDY"), (P, 0.84, 0.15, 1, ["DECB", "VDD"], "RDY")),          # XMRD1
    ((N, 1.68, 0.15, 1, ["RD1", "RD2"], "TMZB"), (P, 0.84, 0.15, 1, ["VDD", "DECB"], "TMZB")),         # XMRD2
    ((N, 1.26, 0.15, 1, ["RD2", "VSS"], "EXPIREDB"), (P, 0.84, 0.15, 1, ["DECB", "VDD"], "EXPIREDB")),  # XMRD3
    ((N, 2.52, 0.15, 2, ["XT1", "VSS", "XT1"], "DECB"), (P, 1.68, 0.15, 1, ["VDD", "EXPIREDB"], "DECB")),     # XMT4
    # time-out output buffer
    ((N, 1.68, 0.15, 2, ["TOUT", "VSS", "TOUT"], "EXPIREDB"), (P, 3.36, 0.15, 2, ["TOUT", "VDD", "TOUT"], "EXPIREDB")),  # XMT3
    ((N, 2.52, 0.15, 2, ["EXPIREDB", "XT1", "EXPIREDB"], "EXPIRED"), (P, 1.68, 0.15, 1, ["EXPIREDB", "VDD"], "EXPIRED")),  # XMT2
    # tap select
    ((N, 1.26, 0.15, 1, ["SC1", "VSS"], "SELB"), (P, 1.68, 0.15, 1, ["VDD", "EXPIRED"], "SELB")),      # XMC2
    ((N, 1.26, 0.15, 1, ["EXPIRED", "SC1"], "SELA"), (P, 1.68, 0.15, 1, ["EXPIRED", "VDD"], "SELA")),  # XMC1
    ((N, 0.84, 0.15, 1, ["SA1", "VSS"], "TMZ"), (P, 0.84, 0.15, 1, ["VDD", "SELA"], "TMZ")),           # XMA2
    ((N, 0.84, 0.15, 1, ["SELA", "SA1"], "TEND"), (P, 0.84, 0.15, 1, ["SELA", "VDD"], "TEND")),        # XMA1
    ((N, 0.84, 0.15, 1, ["SB1", "VSS"], "QON"), (P, 0.84, 0.15, 1, ["VDD", "SELB"], "QON")),           # XMB2
    ((N, 0.84, 0.15, 1, ["SELB", "SB1"], "QEND"), (P, 0.84, 0.15, 1, ["SELB", "VDD"], "QEND")),        # XMB1
    # tap ramp stop
    ((N, 0.42, 0.15, 1, ["QSTOP", "VSS"], "SELB"), (P, 0.84, 0.15, 1, ["QSTOP", "VDD"], "SELB")),      # XMQC1
    ((N, 0.42, 0.15, 1, ["QSTOPB", "VSS"], "QSTOP"), (P, 0.84, 0.15, 1, ["QSTOPB", "VDD"], "QSTOP")),  # XMQC2
    # ramp detectors, ramps and leg steering, under the capacitors and next to the mirror
    # The settle ramp's columns come last, so that no tap net crosses the settle ramp's straps.
    ((N, 0.84, 0.15, 1, ["QEND", "VSS"], "RAMPQ"), (P, 0.84, 0.15, 1, ["QEND", "VDD"], "RAMPQ")),      # XMQ1
    ((N, 0.84, 0.15, 1, ["VDD", "LEGQ"], "QSTOP"), None),                                              # XMQX
    ((N, 0.84, 0.15, 1, ["LEGQ", "VDD"], "QOFF"), None),                                               # XMQD
    ((N, 0.84, 0.15, 1, ["LEGQ", "MIDQ"], "QSTOPB"), None),                                            # XMQE
    ((N, 0.84, 0.15, 1, ["MIDQ", "RAMPQ"], "QON"), (P, 0.84, 0.15, 1, ["VDD", "RAMPQ"], "QON")),       # XMQS, XMQP
    ((N, 0.42, 0.15, 1, ["TEND", "VSS"], "RAMPT"), (PL, 1, 0.35, 1, ["TEND", "VDD"], "RAMPT")),        # XMT1
    ((N, 2, 0.15, 1, ["VDD", "LEGT"], "EXPIRED"), None),                                               # XMTX
    ((N, 2, 0.15, 1, ["LEGT", "VDD"], "CLKCB"), None),                                                 # XMTD
    ((N, 2, 0.15, 1, ["LEGT", "MIDT"], "EXPIREDB"), None),                                             # XMTE
    ((N, 2, 0.15, 1, ["MIDT", "RAMPT"], "CLKC"), (P, 4, 0.15, 2, ["RAMPT", "VDD", "RAMPT"], "CLKC")),  # XMTS, XMTP
    ((N, 2, 0.15, 1, ["VDD", "SLEG"], "SDONE"), None),                                                 # XMSX
    ((N, 2, 0.15, 1, ["SLEG", "VDD"], "CLKC"), None),                                                  # XMSD
    ((N, 2, 0.15, 1, ["SLEG", "MIDS"], "SWAIT"), None),                                                # XMSE
    ((N, 2, 0.15, 1, ["MIDS", "RAMPS"], "CLKCB"), (P, 2, 0.15, 1, ["VDD", "RAMPS"], "CLKCB")),         # XMSS, XMSP
    ((N, 0.42, 0.15, 1, ["SDONE", "VSS"], "RAMPS"), (PL, 1, 0.35, 1, ["SDONE", "VDD"], "RAMPS")),      # XMS1
    ((N, 0.42, 0.5, 1, ["VSS", "RAMPS"], "SDONE"), None),                                              # XMSK
    # settle interlock beside its detector, so that SDONE and SWAIT stay short and apart
    ((N, 0.42, 0.15, 1, ["SWAIT", "VSS"], "SDONE"), (P, 0.84, 0.15, 1, ["SWAIT", "VDD"], "SDONE")),    # XMS2
    ((N, 0.42, 0.15, 1, ["SETTLED", "VSS"], "SWAIT"), (P, 1.68, 0.15, 1, ["VDD", "SETTLEDM"], "SWAIT")),      # XMS3
    ((N, 0.42, 0.15, 1, ["VSS", "SETTLED"], "EXPIRED"), (P, 1.68, 0.15, 1, ["SETTLEDM", "SETTLED"], "EXPIRED")),  # XMS4
]

# Mirror row, each leg's pair placed symmetrically about the reference XMBIAS
MIRROR = [
    ("SLEG", False), ("LEGQ", False), ("LEGQ", False), ("LEGQ", False), ("LEGQ", False), ("LEGT", False),
    ("IBIAS", False), ("LEGT", True), ("LEGQ", True), ("LEGQ", True), ("LEGQ", True), ("LEGQ", True), ("SLEG", True),
]

# Ramp capacitors side by side over the ramp columns: name, w, l, top plate, bottom plate
CAPACITORS = [
    ("XCQA", 1.7, 1.7, "RAMPQ", "CAPA"),
    ("XCQB", 2.0, 2.0, "RAMPQ", "CAPB"),
    ("XCT", 2.2, 2.2, "RAMPT", "VSS"),
    ("XCS", 2.15, 2.15, "RAMPS", "VSS"),
]
RAMP_COLUMNS = 19
PORTS = ["CLKC", "RDY", "TM1", "TM0", "IBIAS", "TOUT", "SETTLED"]
PROBES = ["RAMPT", "RAMPQ", "RAMPS", "LEGT", "TEND", "EXPIRED"]
RAILS = {"n": {"VSS": 0.205}, "p": {}}


def place(cell, pmos_y):
    """Place the logic columns, then the mirror row to their right."""
    nmos, pmos = [], []
    x = 0.0
    for index, (lower, upper) in enumerate(COLUMNS):
        if index == len(COLUMNS) - RAMP_COLUMNS:
            ramp_left = x
        right = x
        if lower:
            model, w, l, nf, nets, gate = lower
            device = dv.mosfet(cell, x + 0.1, NMOS_Y, model, w, l, nf, nets, gate, "right", "up")
            nmos.append(device)
            right = max(right, device.right)
        if upper:
            model, w, l, nf, nets, gate = upper
            device = dv.mosfet(cell, x + 0.1, pmos_y, model, w, l, nf, nets, gate, "right", "down")
            pmos.append(device)
            right = max(right, device.right)
        x = right + GAP
    x += 1.0
    mirror = []
    for drain, flipped in MIRROR:
        nets = ["VSS", drain] if flipped else [drain, "VSS"]
        device = dv.mosfet(cell, x + 0.1, NMOS_Y, N, 2, MIRROR_L, 1, nets, "IBIAS", "right", "up")
        mirror.append(device)
        x = device.right + GAP
    return nmos, pmos, mirror, ramp_left, x - GAP


def pins(devices):
    """Each strap and gate pad of the devices as (x, net)."""
    found = []
    for device in devices:
        found += [(x, net) for x, net, low, high in device.straps]
        found.append((device.gate[0], device.gate[1]))
    return found


def assign_tracks(nmos, pmos, reach):
    """Give each net a track level, sharing a level where spans are apart.

    No NMOS strap may climb past a PMOS strap of another net at the same place, so such a
    PMOS net's track lies above the NMOS net's.
    """
    lower = [(x, net) for x, net in pins(nmos) if net not in RAILS["n"]]
    upper = [(x, net) for x, net in pins(pmos) if net != "VDD"]
    spans = {}
    for x, net in lower + upper + [(x, net) for net, xs in reach.items() for x in xs]:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    nets = sorted(spans)
    below = {net: set() for net in nets}
    for x1, net1 in lower:
        for x2, net2 in upper:
            if net1 != net2 and abs(x1 - x2) < dv.STRAP + 0.14:
                below[net2].add(net1)

    # topological order, then the lowest free level above every constraint
    order = []
    while len(order) < len(nets):
        ready = [net for net in nets if net not in order and below[net] <= set(order)]
        if not ready:
            raise RuntimeError(f"track order has a cycle among {sorted(set(nets) - set(order))}")
        order.append(min(ready, key=lambda net: spans[net][0]))
    level = {}
    for net in order:
        candidate = max([level[other] + 1 for other in below[net]], default=0)
        while any(level[other] == candidate and spans[other][0] < spans[net][1] + 0.8
                  and spans[net][0] < spans[other][1] + 0.8 for other in level):
            candidate += 1
        level[net] = candidate
    return ["|".join(net for net in nets if level[net] == height) for height in range(max(level.values()) + 1)]


def capacitor_places(start):
    """Lower-left x of each capacitor and the x of its bottom-plate and top-plate vias."""
    places = []
    x = start
    for name, w, l, top, bottom in CAPACITORS:
        bottom_x = x - 0.14 - 0.6 + 0.25
        top_x = x + w + 0.14 + 1.34 + 0.25
        places.append((x, bottom_x, top_x))
        x = top_x + 0.25 + 1.4 + 0.74
    return places


def capacitor(cell, x, y, w, l, top_y, bottom_y):
    """Draw one MIM with a met3 tab down or up to its bottom-plate track and a met4 tab to its top-plate track."""
    dv.mim(cell, x, y, w, l)

    # bottom plate tab on the left
    tab = x - 0.14 - 0.6
    dv.box(cell, "met3", tab, min(y - 0.14, bottom_y - 0.25), x - 0.14 + 0.01, max(y + l + 0.14, bottom_y + 0.25))
    dv.via2(cell, tab + 0.25, bottom_y)

    # top plate tab on the right, to a met3 island 1.34 um clear of the capacitor
    column = x + w + 0.14 + 1.34 + 0.25
    middle = y + l / 2
    dv.box(cell, "met4", x + w - 0.5, middle - 0.25, column + 0.25, middle + 0.25)
    dv.box(cell, "met4", column - 0.25, min(middle, top_y) - 0.25, column + 0.25, max(middle, top_y) + 0.25)
    dv.via3(cell, column, top_y)
    dv.via2(cell, column, top_y)
    return tab + 0.25, column


def build():
    layout, cell = dv.new_cell(NAME)
    x1 = -2.0

    # a first placement only to find the pins, then the real one with the channel sized
    scratch, draft = dv.new_cell(NAME)
    nmos, pmos, mirror, ramp_left, right = place(draft, 10.0)
    places = capacitor_places(ramp_left + 1.0)
    reach = {"VDD": [x1 + 0.34], "VSS": [x1 + 1.0]}
    for (name, w, l, top, bottom), (x, bottom_x, top_x) in zip(CAPACITORS, places):
        reach.setdefault(bottom, []).append(bottom_x)
        reach.setdefault(top, []).append(top_x)
    order = assign_tracks(nmos + mirror, pmos, reach)
    channel_y = NMOS_Y + FINGER + 0.42 + 0.58
    pmos_y = channel_y + PITCH * (len(order) - 1) + 0.58 + 0.42
    nmos, pmos, mirror, ramp_left, right = place(cell, pmos_y)
    x2 = max(right, places[-1][2]) + 1.0

    # one implant over each row, since columns leave uneven gaps between devices
    low = min(device.left for device in nmos + mirror) - 0.15
    high = max(device.right for device in nmos + mirror) + 0.15
    dv.box(cell, "nsdm", low, NMOS_Y - dv.IMPLANT, high, NMOS_Y + FINGER + dv.IMPLANT)
    low = min(device.left for device in pmos) - 0.15
    high = max(device.right for device in pmos) + 0.15
    dv.box(cell, "psdm", low, pmos_y - dv.IMPLANT, high, pmos_y + FINGER + dv.IMPLANT)

    # rails, taps and well
    vdd_y = dv.frame(cell, x1, x2, NMOS_Y + FINGER, pmos_y, pmos_y + FINGER)

    # channel
    tracks = dv.track_heights(channel_y, order, PITCH)
    rails = {"n": RAILS["n"], "p": {"VDD": vdd_y}}
    segments, spans = dv.wire(cell, nmos + mirror + pmos, tracks, rails)
    clashes = dv.check_shorts(segments, spans, tracks)

    # capacitors over the ramp columns, with their tracks run on to them
    for (name, w, l, top, bottom), (x, bottom_x, top_x) in zip(CAPACITORS, places):
        capacitor(cell, x, channel_y + 1.0, w, l, tracks[top], tracks[bottom])
    for net, xs in reach.items():
        ends = xs + spans.get(net, [])
        y = tracks[net]
        dv.box(cell, "met2", min(ends) - 0.185, y - dv.TRACK / 2, max(ends) + 0.185, y + dv.TRACK / 2)

    # supply tracks tied to their rails at the left end
    dv.supply_track(cell, "VDD", x1 + 0.5, tracks["VDD"], vdd_y)
    dv.supply_track(cell, "VSS", x1 + 1.2, tracks["VSS"], 0.205)

    # ports and probes
    for net in PORTS + PROBES:
        dv.label(cell, "met2", min(spans[net]), tracks[net], net)
    dv.label(cell, "met1", x1 + 0.3, 0.205, "VSS")
    dv.label(cell, "met1", x1 + 0.3, vdd_y, "VDD")
    dv.box(cell, "boundary", x1 - 0.5, -0.2, x2 + 0.5, vdd_y + 0.7)
    print(f"{NAME}: {len(order)} track levels, {x2 - x1:.1f} by {vdd_y + 0.9:.1f} um")
    return layout, clashes


if __name__ == "__main__":
    dv.main(NAME, build)
