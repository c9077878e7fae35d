import math
import sys

import gdstk

from kit import (HVI, MET1, MET2, MET3, NSDM, NWELL, PSDM, RES_HEAD, RES_MARK_OVERLAP, Channel, cut_array,
                 label, mos_chain, rect, res_implants, res_stripe, snap, tap_ring, tap_strip, via1s, via2s,
                 write)

# LAYERS ABOVE METAL 3 (the MIM and its top-plate lead)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)

# MOS GEOMETRY (5 V devices)
HEAD_DROP = 1.2                  # diffusion edge to the far edge of a gate head
TAP_GAP = 0.45
TAP_HEIGHT = 0.5
WELL_ENCLOSURE = 0.5
WELL_SPACE = 2.0                 # 5 V n-wells on different nets
WELL_TO_NMOS = 1.5
CHAIN_GAP = 1.0
STRAP_HALF = 0.2                 # half width of a strap up from a gate head

# CHANNELS (metal 2 tracks, metal 1 straps, metal 3 risers between channels)
TRACK_WIDTH = 0.48
TRACK_PITCH = 0.8
CHANNEL_MARGIN = 0.8
RISER_WIDTH = 0.6
C1_LEVELS = {
    "KICK": 0, "TX": 0, "NBX": 0,
    "FB": 1, "NCX": 1, "NS": 1,
    "T": 2, "NB": 2,
    "NC": 3, "VBP": 4, "ND": 5, "LB": 6, "LA": 7,
}
C2_LEVELS = {"VDDA": 0, "VSS": 1, "KICK": 2, "FB": 3, "PB": 4, "VA": 5, "VB": 6}

# ROW 1, heads up: input pair, tail and its bias copy, leg NMOS, XMTC in its own well
PAIR_W = 10.0
PAIR_L = 5.0
# ABBA in two-finger units, a dummy at each end with every terminal on T
PAIR_TERMINALS = ["T", "T", "VBP", "T", "ND", "T", "ND", "T", "VBP", "T", "T"]
PAIR_GATES = ["T", "KICK", "KICK", "FB", "FB", "FB", "FB", "KICK", "KICK", "T"]
TAIL_W = 25.0
TAIL_PIECES = [(["TX", "T", "TX", "VSS"], [("NC", 2.0), ("NC", 2.0), ("NC", 10.0)]),
               (["VSS", "NCX", "NC", "NCX"], [("NC", 10.0), ("NC", 2.0), ("NC", 2.0)])]
LEG_W = 10.0
LEG_PIECES = [(["NBX", "NB", "NBX", "VSS"], [("NB", 2.0), ("NB", 2.0), ("NB", 10.0)])]
COPY_W = 20.0
COPY_L = 15.0
# one finger a piece, because a diffusion between two L 15 gates lies over 15 um from any tap
# (latch-up rule)
COPY_PIECES = [(["NS", "NC"], [("VBP", COPY_L)]), (["NC", "NS"], [("VBP", COPY_L)]),
               (["NS", "NC"], [("VBP", COPY_L)]), (["NC", "NS"], [("VBP", COPY_L)])]

# ROW 2, heads down: the load, B A A B in two-finger units about VBP, ND dummies at the ends
LOAD_W = 10.0
LOAD_L = 15.0
LOAD_TERMINALS = ["ND", "ND", "LB", "VDDA", "LA", "VBP", "LA", "VDDA", "LB", "ND", "ND"]
LOAD_X = 10.0

# ROW 3, heads down: followers A B B A, each half in its own well with a dummy at each end,
# then the leg diode and the follower current sources in one VDDA well
FOLLOWER_W = 15.0
FOLLOWER_L = 5.0
FOLLOWER_HALVES = [("KICK", "VA"), ("FB", "VB"), ("FB", "VB"), ("KICK", "VA")]
SOURCE_W = 15.0
SOURCE_PIECES = [(["VDDA", net, "VDDA"], [("PB", 10.0)] * 2) for net in ("KICK", "PB", "FB")]

# BIAS RESISTORS (res_high_po w 0.69, rows along x above row 3)
R_WIDTH = 0.69
R_PITCH = 1.0
RB_MARK = 137.5                  # XRB1 to XRB4, two stripes each
RD_MARK = 47.5                   # XRD, two stripes
ROW3_TO_R = 1.5

# MIM (XCC, 63 x 63 um; metal 3 bottom plate on VDDA, capm top plate on VBP)
MIM_SIDE = 63.0
PLATE_MARGIN = 1.0               # metal 3 around the capm, room for VDDA's vias
MIM_GAP = 2.0                    # VBP's metal 3 landing to the capm
TOP_LEAD = 1.2                   # length of the via 3 patch on the top plate

# GUARD RING
GUARD_WIDTH = 0.6
GUARD_GAP = 1.2


def riser(cell, net, x, low, high):
    # metal 3 from a track of the lower channel to the same net's track in the upper one
    for channel in (low, high):
        y = channel.y(net)
        channel.reach(net, x, x + RISER_WIDTH)
        via2s(cell, x, y, x + RISER_WIDTH, y + TRACK_WIDTH)
    rect(cell, MET3, x, low.y(net), x + RISER_WIDTH, high.y(net) + TRACK_WIDTH)


def wire(cell, device, channel, tap_net, tap_y):
    # straps to the channel; the tap net's straps also to the tap strip
    up = channel.base > device["y1"]
    for x0, x1, net in device["straps"]:
        if net == tap_net:
            if up:
                rect(cell, MET1, x0, tap_y, x1, device["y1"])
            else:
                rect(cell, MET1, x0, device["y0"], x1, tap_y + TAP_HEIGHT)
        if net in channel.tracks:
            channel.land(cell, net, x0, x1, device["y0"] if up else device["y1"])
        elif net != tap_net:
            raise SystemExit(f"net {net} has no track")
    for x0, x1, net in device["heads"]:
        centre = (x0 + x1) / 2
        channel.land(cell, net, centre - STRAP_HALF, centre + STRAP_HALF, device["head_in"])


def group(cell, x0, y0, width, pieces, implant, heads_up, columns=True):
    # chains side by side in one well or one substrate region, with a tap strip along the side
    # away from the heads and, where columns is set, a tap column before, between and after them;
    # the columns keep every diffusion of a wide device within 15 um of a tap (latch-up rules)
    tap_implant = PSDM if implant == NSDM else NSDM
    tap_y = y0 - TAP_GAP - TAP_HEIGHT if heads_up else y0 + width + TAP_GAP
    x = x0
    column_x = []
    devices = []
    for terminals, gates in pieces:
        if columns:
            column_x.append(x)
            x += TAP_HEIGHT + TAP_GAP
        device = mos_chain(cell, x, y0, width, terminals, gates, implant, heads_up, head_drop=HEAD_DROP)
        devices.append(device)
        x = device["x1"] + (TAP_GAP if columns else CHAIN_GAP)
    if columns:
        column_x.append(x)
        x += TAP_HEIGHT
    else:
        x -= CHAIN_GAP
    tap_strip(cell, x0, tap_y, x, tap_y + TAP_HEIGHT, tap_implant)
    low, high = (tap_y + TAP_HEIGHT, y0 + width) if heads_up else (y0, tap_y)
    for cx in column_x:
        tap_strip(cell, cx, low, cx + TAP_HEIGHT, high, tap_implant)
    return {"devices": devices, "x0": x0, "x1": x, "tap_y": tap_y,
            "y0": min(tap_y, y0), "y1": max(tap_y + TAP_HEIGHT, y0 + width)}


def wire_group(cell, placed, channel, tap_net):
    for device in placed["devices"]:
        wire(cell, device, channel, tap_net, placed["tap_y"])


def well_around(placed):
    return (placed["x0"] - WELL_ENCLOSURE, placed["y0"] - WELL_ENCLOSURE,
            placed["x1"] + WELL_ENCLOSURE, placed["y1"] + WELL_ENCLOSURE)


def res_row(cell, x0, y0, mark):
    # the kit's stripe turned to run along x; returns the x of both heads' left edges
    scratch = gdstk.Cell("scratch")
    res_stripe(scratch, 0, 0, R_WIDTH, mark)
    length = mark - 2 * RES_MARK_OVERLAP + 2 * RES_HEAD
    for polygon in scratch.polygons:
        polygon.rotate(-math.pi / 2)
        polygon.translate(x0, y0 + R_WIDTH)
        cell.add(gdstk.Polygon([(snap(x), snap(y)) for x, y in polygon.points],
                               layer=polygon.layer, datatype=polygon.datatype))
    return x0, x0 + length - RES_HEAD


def head_link(cell, x, y_low, y_high):
    # metal 1 across two neighbouring stripes' heads
    rect(cell, MET1, x + 0.4, y_low, x + RES_HEAD - 0.4, y_high + R_WIDTH)


def head_stack(cell, x, y, to_x):
    # metal 2 from a head out to to_x, with a via 1 on the head
    rect(cell, MET2, x + 0.4, y, to_x, y + R_WIDTH)
    via1s(cell, x + 0.4, y, x + RES_HEAD - 0.4, y + R_WIDTH)


def draw(path):
    top = gdstk.Cell("error_amp")
    wells = []

    # ROW 1
    guard_y1 = GUARD_WIDTH
    y1 = guard_y1 + GUARD_GAP + TAP_HEIGHT + TAP_GAP + TAIL_W
    pair = group(top, 0.0, y1 - PAIR_W, PAIR_W, [(PAIR_TERMINALS, [(g, PAIR_L) for g in PAIR_GATES])], NSDM,
                 True, columns=False)
    tail = group(top, pair["x1"] + CHAIN_GAP, y1 - TAIL_W, TAIL_W, TAIL_PIECES, NSDM, True)
    leg = group(top, tail["x1"] + CHAIN_GAP, y1 - LEG_W, LEG_W, LEG_PIECES, NSDM, True, columns=False)
    copy = group(top, leg["x1"] + WELL_TO_NMOS + WELL_ENCLOSURE, y1 - COPY_W, COPY_W, COPY_PIECES, PSDM, True)
    c1 = Channel(y1 + HEAD_DROP + CHANNEL_MARGIN, C1_LEVELS, TRACK_PITCH, TRACK_WIDTH)
    for placed, tap_net in ((pair, None), (tail, "VSS"), (leg, "VSS"), (copy, "NS")):
        wire_group(top, placed, c1, tap_net)
        if placed is not copy:
            # p-tap down to the guard ring
            middle = (placed["x0"] + placed["x1"]) / 2
            rect(top, MET1, middle - 0.5, 0.0, middle + 0.5, placed["tap_y"] + TAP_HEIGHT)

    # ROW 2
    y2 = c1.top() + CHANNEL_MARGIN + HEAD_DROP
    load = group(top, LOAD_X, y2, LOAD_W, [(LOAD_TERMINALS, [("ND", LOAD_L)] * 10)], PSDM, False, columns=False)
    wire_group(top, load, c1, "VDDA")

    # ROW 3
    c2 = Channel(load["tap_y"] + TAP_HEIGHT + CHANNEL_MARGIN, C2_LEVELS, TRACK_PITCH, TRACK_WIDTH)
    y3 = c2.top() + CHANNEL_MARGIN + HEAD_DROP
    x = WELL_ENCLOSURE
    for source, gate in FOLLOWER_HALVES:
        terminals = [source, source, "VSS", source, source]
        gates = [(source, FOLLOWER_L), (gate, FOLLOWER_L), (gate, FOLLOWER_L), (source, FOLLOWER_L)]
        half = group(top, x, y3, FOLLOWER_W, [(terminals, gates)], PSDM, False)
        wire_group(top, half, c2, source)
        wells.append(well_around(half))
        x = half["x1"] + 2 * WELL_ENCLOSURE + WELL_SPACE
    sources = group(top, x, y3, SOURCE_W, SOURCE_PIECES, PSDM, False)
    wire_group(top, sources, c2, "VDDA")
    wells.append(well_around(sources))
    row3_top = sources["y1"] + WELL_ENCLOSURE

    # load tap up to channel 2's VDDA track
    for x0 in (load["x0"] + 0.3, (load["x0"] + load["x1"]) / 2 - 0.3, load["x1"] - 0.9):
        c2.land(top, "VDDA", x0, x0 + 0.6, load["tap_y"])

    # BIAS RESISTORS (XRD lowest, then XRB1 to XRB4), right heads in line
    r_y0 = row3_top + ROW3_TO_R
    r_right = sources["x1"]
    stripes = []
    for i in range(10):
        mark = RD_MARK if i < 2 else RB_MARK
        length = mark - 2 * RES_MARK_OVERLAP + 2 * RES_HEAD
        y = r_y0 + i * R_PITCH
        stripes.append((y, *res_row(top, r_right - length, y, mark)))
    r_top = stripes[-1][0] + R_WIDTH
    res_implants(top, stripes[-1][1], r_y0, r_right, r_top)
    # series links: XRD's two stripes at the left, XRB's eight alternately left and right
    head_link(top, stripes[0][1], stripes[0][0], stripes[1][0])
    for i in range(2, 9):
        side = 1 if i % 2 == 0 else 2
        head_link(top, stripes[i][side], stripes[i][0], stripes[i + 1][0])
    right_head = stripes[0][2]
    # VDDA down from XRD's first head onto the current sources' tap
    rect(top, MET1, right_head + 0.4, sources["tap_y"], right_head + RES_HEAD - 0.4, stripes[0][0] + R_WIDTH)
    # NS (XRD), PB (first XRB stripe) and NB (last) down on metal 3
    riser_x = {"NS": r_right + 0.6, "PB": r_right + 1.5, "NB": r_right + 2.4}
    for net, index, channel in (("NS", 1, c1), ("PB", 2, c2), ("NB", 9, c1)):
        y = stripes[index][0]
        x = riser_x[net]
        head_stack(top, right_head, y, x + RISER_WIDTH)
        via2s(top, x, y, x + RISER_WIDTH, y + R_WIDTH)
        rect(top, MET3, x, channel.y(net), x + RISER_WIDTH, y + R_WIDTH)
        via2s(top, x, channel.y(net), x + RISER_WIDTH, channel.y(net) + TRACK_WIDTH)
        channel.reach(net, x, x + RISER_WIDTH)

    # KICK and FB down from channel 2 to the pair's gates
    pair_middle = (pair["x0"] + pair["x1"]) / 2
    riser(top, "KICK", pair_middle - 1.0, c1, c2)
    riser(top, "FB", pair_middle + 0.4, c1, c2)

    # MIM
    vbp_y = c1.y("VBP")
    landing_x = riser_x["NB"] + RISER_WIDTH + 0.6
    capm_x0 = landing_x + 1.0 + MIM_GAP
    capm_y0 = guard_y1 + GUARD_GAP + PLATE_MARGIN
    capm = (capm_x0, capm_y0, capm_x0 + MIM_SIDE, capm_y0 + MIM_SIDE)
    plate = (capm[0] - PLATE_MARGIN, capm[1] - PLATE_MARGIN, capm[2] + PLATE_MARGIN, capm[3] + PLATE_MARGIN)
    rect(top, MET3, *plate)
    rect(top, CAPM, *capm)
    # VBP's landing on metal 3, a short metal 4 lead onto a via 3 patch on the top plate. The lead
    # is kept short because Magic gives metal 4 over the MIM a capacitance to the substrate (2.7 fF
    # for a via column the height of the plate).
    lead = (landing_x, vbp_y - 0.26, capm[0] + 0.5 + TOP_LEAD, vbp_y + TRACK_WIDTH + 0.26)
    rect(top, MET3, landing_x, lead[1], landing_x + 1.0, lead[3])
    via2s(top, landing_x, vbp_y, landing_x + 1.0, vbp_y + TRACK_WIDTH)
    cut_array(top, VIA3, landing_x, lead[1], landing_x + 1.0, lead[3], 0.2, 0.2, 0.1)
    rect(top, MET4, *lead)
    cut_array(top, VIA3, capm[0] + 0.5, lead[1], lead[2], lead[3], 0.2, 0.2, 0.1)
    c1.reach("VBP", landing_x, landing_x + 1.0)
    # bottom plate to channel 2's VDDA track
    vdda_y = c2.y("VDDA")
    via2s(top, plate[0], vdda_y, capm[0] - 0.2, vdda_y + TRACK_WIDTH)
    c2.reach("VDDA", plate[0], capm[0] - 0.2)

    # N-WELLS UNDER VBP
    # VBP's heads, straps and track lie over wells at VDDA or NS rather than over the substrate,
    # because each 10 fF from VBP to VSS costs VREF about 0.5 dB of supply rejection. Magic counts
    # an edge's fringe up to 8 um out, so the wells reach well past VBP's metal.
    copy_well = well_around(copy)
    band_x1 = copy_well[0] - WELL_SPACE
    band_y1 = y2 - HEAD_DROP - 0.3
    ns_top = y2 - WELL_ENCLOSURE - WELL_SPACE
    # VDDA: channel 1 left of XMTC, merging into the load's well
    wells.append((pair["x0"] - WELL_ENCLOSURE, y1 + WELL_TO_NMOS, band_x1, band_y1))
    wells.append((load["x0"] - WELL_ENCLOSURE, band_y1 - 1.0, band_x1, load["y1"] + WELL_ENCLOSURE))
    wells.append((band_x1, ns_top + WELL_SPACE, load["x1"] + WELL_ENCLOSURE, load["y1"] + WELL_ENCLOSURE))
    # NS: XMTC's well, on up over channel 1 and right to the MIM's plate
    wells.append((copy_well[0], guard_y1 + GUARD_GAP, plate[0], ns_top))
    wells.append((load["x1"] + WELL_ENCLOSURE + WELL_SPACE, ns_top, plate[0], y3 - WELL_ENCLOSURE - WELL_SPACE))
    for well in wells:
        rect(top, NWELL, *well)

    # THICK-OXIDE MARKER over the three transistor rows
    rect(top, HVI, pair["x0"] - WELL_ENCLOSURE - 0.3, guard_y1 + 0.7, plate[0] + 0.3, row3_top + 0.3)

    # GUARD RING
    g_x0 = pair["x0"] - WELL_ENCLOSURE - GUARD_GAP - GUARD_WIDTH
    g_x1 = plate[2] + GUARD_GAP + GUARD_WIDTH
    g_y1 = max(r_top + 0.2, plate[3]) + GUARD_GAP + GUARD_WIDTH
    tap_ring(top, g_x0, 0.0, g_x1, g_y1, GUARD_WIDTH, PSDM)
    # follower drains out to the ring's left side
    c2.reach("VSS", g_x0, g_x0 + GUARD_WIDTH)
    via1s(top, g_x0, c2.y("VSS"), g_x0 + GUARD_WIDTH, c2.y("VSS") + TRACK_WIDTH)

    # TRACKS
    c1.draw(top)
    c2.draw(top)
    c1.check("channel 1")
    c2.check("channel 2")

    # PORTS
    label(top, MET1, "VSS", (g_x0 + g_x1) / 2, GUARD_WIDTH / 2)
    label(top, MET2, "VBP", c1.span("VBP")[0] + 1.0, vbp_y + TRACK_WIDTH / 2)
    for net in ("VDDA", "VA", "VB", "KICK"):
        label(top, MET2, net, c2.span(net)[0] + 1.0, c2.y(net) + TRACK_WIDTH / 2)

    write([top], "error_amp", path)
    box = top.bounding_box()
    print(f"error_amp {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/error_amp.gds")
