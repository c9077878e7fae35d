import sys

import gdstk

from kit import (HVI, MET1, MET2, NSDM, NWELL, PSDM, RES_HEAD, Channel, label, mcons, mos_chain, rect,
                 res_implants, res_stripe, tap_ring, tap_strip, via1s, write)

# MOS GEOMETRY (5 V devices, gate heads on the channel side)
HEAD_DROP = 1.2                  # diffusion edge to the far edge of a gate head
HEAD_HEIGHT = 0.33
ENDCAP = 0.25
HEAD_LANDING = 0.2
TAP_GAP = 0.45
TAP_HEIGHT = 0.5
WELL_ENCLOSURE = 0.5
CHAIN_GAP = 1.0
WELL_SPACE = 2.0                 # 5 V n-wells on different nets
WELL_TO_NMOS = 1.5
# The VDDA wells run on under the gate heads, and XMPT's well through the channel, so VBP's heads,
# straps and track load it towards VDDA and not towards VSS, where every femtofarad of VBP costs
# VREF's supply rejection.
HEAD_WELL = 0.3

# CHANNELS (metal 2 tracks, metal 1 straps down and up to them)
TRACK_WIDTH = 0.48
TRACK_PITCH = 0.8
CHANNEL_MARGIN = 0.8

# RESISTORS (res_high_po w 1, one row, all stripes vertical)
R_WIDTH = 1.0
R_PITCH = 1.5
RS_MARK = 14.8                   # R_S = 2 x 14.8 = 29.6
RH_MARK = 14.715                 # R_H = 27 x 14.715 = 397.3 each
RH_STRIPES = 27
RS_PATTERN = ["D", "D", "A", "B", "B", "A", "D"]

# GUARD RING
GUARD_WIDTH = 0.6
GUARD_GAP = 1.2

# TRACK ORDER, lowest first
# Track 7 is left empty, because G swings the whole of VDDA at each hysteresis change and BB is the
# bleeds' high-impedance gate.
C1_TRACKS = {"T": 0, "X": 0, "S1": 1, "S2": 2}
C2_TRACKS = {
    "VTAP": 0, "VREF": 1, "VBP": 1, "D1": 2, "VSS": 3, "O1": 4, "VDDA": 5, "BB": 6, "G": 8,
    "O2": 9, "PRB": 10, "Y": 11, "RB": 12, "Y1": 13, "GOOD_A": 14, "PRESET": 15, "READY": 16,
}
C1_NETS = set(C1_TRACKS)


# DEVICES

def chain(cell, x0, y0, width, terminals, gates, implant, heads_up):
    # a kit row with narrow landings, so that straps to neighbouring tracks keep apart
    return mos_chain(cell, x0, y0, width, terminals, gates, implant, heads_up, head_drop=HEAD_DROP,
                     endcap=ENDCAP, landing_half=HEAD_LANDING)


def tap_land(cell, x0, x1, y0):
    mcons(cell, x0, y0, x1, y0 + TAP_HEIGHT, margin=0.08)


def nwell(cell, x0, y0, x1, y1):
    rect(cell, NWELL, x0, y0, x1, y1)


# RESISTOR ROW

def draw_resistors(top, y0, channel):
    kinds = RS_PATTERN + ["H"] * (4 * RH_STRIPES) + ["D"]
    stripes = []
    for i, kind in enumerate(kinds):
        x = i * R_PITCH
        mark = RH_MARK if kind == "H" or i == len(kinds) - 1 else RS_MARK
        bottom, top_head = res_stripe(top, x, y0, R_WIDTH, mark)
        stripes.append((kind, x, bottom, top_head))
    x_end = (len(kinds) - 1) * R_PITCH + R_WIDTH
    y_top = max(s[3] for s in stripes) + RES_HEAD
    res_implants(top, 0, y0, x_end, y_top)

    def link(a, b, head, layer=MET1):
        y = stripes[a][2] if head == "bottom" else stripes[a][3]
        rect(top, layer, stripes[a][1], y + 0.4, stripes[b][1] + R_WIDTH, y + RES_HEAD - 0.4)

    def up(index, net):
        x = stripes[index][1]
        channel.land(top, net, x + 0.3, x + R_WIDTH - 0.3, stripes[index][3])

    # R_S, D D A B B A D, each as two series stripes joined at the bottom
    link(3, 4, "bottom")
    link(2, 5, "bottom", MET2)
    for index in (2, 5):
        y = stripes[index][2]
        via1s(top, stripes[index][1], y + 0.4, stripes[index][1] + R_WIDTH, y + RES_HEAD - 0.4)
    link(2, 3, "top")
    up(2, "T")
    up(5, "S1")
    up(4, "S2")

    # R_H, 108 stripes in series, S2 on the first top head and X on the last
    first = len(RS_PATTERN)
    for k in range(4 * RH_STRIPES - 1):
        link(first + k, first + k + 1, "bottom" if k % 2 == 0 else "top")
    up(first, "S2")
    up(first + 4 * RH_STRIPES - 1, "X")

    # dummies on one metal 1 strip down to the guard ring
    for kind, x, bottom, top_head in stripes:
        if kind == "D":
            rect(top, MET1, x, y0 - GUARD_GAP - GUARD_WIDTH / 2, x + R_WIDTH, top_head + RES_HEAD)
    return x_end, y_top


def heads_down_row(top, x, y, devices, implant, tap_net, placed):
    # devices side by side from x; returns the row's right end
    for width, terminals, gates in devices:
        device = chain(top, x, y, width, terminals, gates, implant, False)
        placed.append((device, tap_net))
        x = device["x1"] + CHAIN_GAP
    return x - CHAIN_GAP


# WIRING OF A ROW

def wire(top, device, row_up, channel_up, channel_down=None, tap=None):
    # row_up: the row sits below channel_up and its heads face it
    for x0, x1, net in device["straps"]:
        if net not in channel_up.tracks and net not in C1_NETS:
            rect(top, MET1, x0, device["y0"], x1, device["y1"])
            continue
        if row_up:
            if channel_down is not None and net in C1_NETS:
                channel_down.land(top, net, x0, x1, device["y1"])
            else:
                channel_up.land(top, net, x0, x1, device["y0"])
            if tap and net == tap[0]:
                rect(top, MET1, x0, tap[1], x1, device["y1"])
                tap_land(top, x0, x1, tap[1])
        else:
            # the upper NMOS sources reach VSS through their tap plate, which keeps them out of the channel
            if net != "VSS":
                channel_up.land(top, net, x0, x1, device["y1"])
            if tap and net == tap[0]:
                rect(top, MET1, x0, device["y0"], x1, tap[1] + TAP_HEIGHT)
                tap_land(top, x0, x1, tap[1])
    for x0, x1, net in device["heads"]:
        channel_up.land(top, net, x0, x1, device["head_in"])


def draw(path):
    top = gdstk.Cell("comparator")

    # RESISTOR ROW AND ITS CHANNEL
    r_y0 = 0.0
    rs_height = RS_MARK - 0.16 + 2 * RES_HEAD
    c1 = Channel(r_y0 + rs_height + CHANNEL_MARGIN, C1_TRACKS, TRACK_PITCH, TRACK_WIDTH)
    r_x1, _ = draw_resistors(top, r_y0, c1)

    # MIDDLE ROW: XMPT, the input pair ABBA, mirror load, bleeds, XM3
    y_m = c1.top() + CHANNEL_MARGIN + TAP_HEIGHT + TAP_GAP + WELL_ENCLOSURE
    tap_y = y_m - TAP_GAP - TAP_HEIGHT
    well_y0 = tap_y - WELL_ENCLOSURE
    middle = []
    wells = []

    x = WELL_ENCLOSURE
    xmpt = chain(top, x, y_m, 8.0, ["T", "VDDA", "T"], [("VBP", 15.0)] * 2, PSDM, True)
    middle.append((xmpt, ("VDDA", tap_y), NSDM))
    x = xmpt["x1"] + WELL_ENCLOSURE + WELL_SPACE + WELL_ENCLOSURE
    for source, gate, drain in (("S1", "VTAP", "D1"), ("S2", "VREF", "O1"), ("S2", "VREF", "O1"),
                                ("S1", "VTAP", "D1")):
        half = chain(top, x, y_m, 10.0, [source, drain, source], [(gate, 4.0)] * 2, PSDM, True)
        middle.append((half, (source, tap_y), NSDM))
        x = half["x1"] + WELL_ENCLOSURE + WELL_SPACE + WELL_ENCLOSURE
    x += WELL_TO_NMOS - WELL_SPACE - WELL_ENCLOSURE
    # the bleeds flank the mirror at its own drains, so O1 and D1 stay short
    for width, terminals, gates in ((0.42, ["VSS", "O1"], [("BB", 20.0)]),                # XMNB2
                                    (2.0, ["O1", "VSS", "D1"], [("D1", 8.0)] * 2),        # XMN2, XMN1
                                    (0.42, ["D1", "VSS"], [("BB", 20.0)])):               # XMNB3
        device = chain(top, x, y_m, width, terminals, gates, NSDM, True)
        middle.append((device, ("VSS", tap_y), PSDM))
        x = device["x1"] + CHAIN_GAP
    x += WELL_TO_NMOS - CHAIN_GAP + WELL_ENCLOSURE
    xm3 = chain(top, x, y_m, 10.0, ["X", "VSS", "X"], [("G", 4.0)] * 2, PSDM, True)
    middle.append((xm3, ("X", tap_y), NSDM))

    m_top = max(d["head_in"] + HEAD_HEIGHT for d, _, _ in middle)
    c2 = Channel(m_top + CHANNEL_MARGIN, C2_TRACKS, TRACK_PITCH, TRACK_WIDTH)
    y_u = c2.top() + CHANNEL_MARGIN + HEAD_DROP
    for device, tap, implant in middle:
        tap_strip(top, device["x0"], tap[1], device["x1"], tap[1] + TAP_HEIGHT, implant, metal=False)
        wire(top, device, True, c2, c1, tap)
        if implant == NSDM:
            well_y1 = device["y1"] + WELL_ENCLOSURE
            if tap[0] == "VDDA":
                # on through the channel to the upper VDDA well, under VBP's track and straps
                well_y1 = y_u - HEAD_DROP - HEAD_WELL
            wells.append((device["x0"] - WELL_ENCLOSURE, well_y0, device["x1"] + WELL_ENCLOSURE, well_y1))

    # UPPER ROW, heads down: the VDDA well, then the stage 2 and logic NMOS
    u_width = 4.0
    u_tap = y_u + u_width + TAP_GAP
    pmos = [
        (4.0, ["PRB", "VDDA", "Y"], [("VBP", 15.0)] * 2),                 # XMPPR, XMPY
        (0.6, ["BB", "VDDA"], [("VBP", 15.0)]),                            # XMPB
        (1.0, ["RB", "VDDA", "Y1"], [("READY", 1.0), ("Y", 1.0)]),         # XMPI2, XMPI3
        (2.0, ["GOOD_A", "VDDA"], [("Y1", 0.5)]),                          # XMPI4
        (1.0, ["G", "VDDA", "G"], [("O2", 1.0), ("PRB", 1.0)]),            # XMPG1, XMPG2
        (0.42, ["O2", "VDDA"], [("O1", 10.0)]),                            # XMP2
    ]
    nmos = [
        (1.0, ["O2", "VSS"], [("O1", 4.0)]),                               # XMN3
        (1.0, ["G", "NG", "VSS", "PRB"], [("O2", 1.0), ("PRB", 1.0), ("PRESET", 1.0)]),
        (1.0, ["Y", "VSS", "Y", "VSS", "RB"], [("O2", 1.0), ("RB", 1.0), ("PRESET", 1.0), ("READY", 1.0)]),
        (1.0, ["Y1", "VSS", "GOOD_A"], [("Y", 1.0), ("Y1", 0.5)]),         # XMNI3, XMNI4
        (0.42, ["VSS", "PRESET"], [("VDDA", 20.0)]),                       # XMNPD
        (0.42, ["VSS", "BB"], [("BB", 20.0)]),                             # XMNB1
    ]
    upper = []
    p_x1 = heads_down_row(top, WELL_ENCLOSURE, y_u, pmos, PSDM, "VDDA", upper)
    tap_strip(top, WELL_ENCLOSURE, u_tap, p_x1, u_tap + TAP_HEIGHT, NSDM, metal=False)
    u_well = (0.0, y_u - HEAD_DROP - HEAD_WELL, p_x1 + WELL_ENCLOSURE, u_tap + TAP_HEIGHT + WELL_ENCLOSURE)
    wells.append(u_well)
    x = u_well[2] + WELL_TO_NMOS
    n_x0 = x
    n_x1 = heads_down_row(top, x, y_u, nmos, NSDM, "VSS", upper)
    tap_strip(top, n_x0, u_tap, n_x1, u_tap + TAP_HEIGHT, PSDM, metal=False)
    for device, net in upper:
        wire(top, device, False, c2, None, (net, u_tap))
    for well in wells:
        nwell(top, *well)

    # upper NMOS sources reach VSS through their tap and a plate up to the guard ring
    rect(top, MET1, n_x0, u_tap, n_x1, u_well[3] + GUARD_GAP + GUARD_WIDTH / 2)

    # THICK-OXIDE MARKER over both transistor rows
    right = max(r_x1, n_x1 + 0.5, xm3["x1"] + WELL_ENCLOSURE)
    rect(top, HVI, -0.3, well_y0, right, m_top + 0.3)
    rect(top, HVI, -0.3, u_well[1] - 0.3, right, u_well[3])
    rect(top, HVI, -0.3, well_y0, xmpt["x1"] + WELL_ENCLOSURE + 0.3, u_well[3])

    # GUARD RING
    g_x0 = -GUARD_GAP - GUARD_WIDTH
    g_y0 = r_y0 - GUARD_GAP - GUARD_WIDTH
    g_x1 = right + GUARD_GAP + GUARD_WIDTH
    g_y1 = u_well[3] + GUARD_GAP + GUARD_WIDTH
    tap_ring(top, g_x0, g_y0, g_x1, g_y1, GUARD_WIDTH, PSDM)
    label(top, MET1, "VSS", (g_x0 + g_x1) / 2, g_y0 + GUARD_WIDTH / 2)

    # TRACKS, VSS out to the ring's right side
    c1.draw(top)
    c2.draw(top, extend={"VSS": (g_x1 - GUARD_WIDTH, g_x1)})
    y = c2.y("VSS")
    via1s(top, g_x1 - GUARD_WIDTH, y, g_x1, y + TRACK_WIDTH)
    c1.check()
    c2.check()
    for net in ("VDDA", "VBP", "VTAP", "VREF", "PRESET", "READY", "GOOD_A"):
        x0, x1 = c2.span(net)
        label(top, MET2, net, (x0 + x1) / 2, c2.y(net) + TRACK_WIDTH / 2)

    write([top], "comparator", path)
    box = top.bounding_box()
    print(f"comparator {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds")
