import sys

import gdstk

from kit import (HVI, LI, LICON, MET1, MET2, MET3, NSDM, NWELL, POLY, POLYRES, PSDM, RES_HEAD,
                 RES_MARK_OVERLAP, RES_SLOT, RES_SLOT_ENCLOSURE, RES_SLOT_SPACE, SD_LENGTH, SD_MET1, Channel,
                 cut_array, label, mcons, mos_chain, mos_row, poly_contact, rect, res_implants, tap_ring,
                 tap_strip, via1s, via2s, write)

# MIM LAYERS
CAPM = (89, 44)
VIA3 = (70, 44)
MET4 = (71, 20)

# MOS ROWS (5 V devices)
HEAD_DROP = 1.2
PAD = 0.33                       # height of a gate head's contact pad
STRAP_HALF = 0.2
TAP_GAP = 0.45
TAP_HEIGHT = 0.5
WELL_ENCLOSURE = 0.5
HEAD_WELL = 0.3
WELL_TO_NMOS = 1.5
CHAIN_GAP = 1.0
LOGIC_GAP = 0.8
ENDCAP = 0.25
BIAS_L = 15.0                    # the core mirror's length
TAB = 1.0                        # poly tab under each bias gate's contact

# CHANNEL (metal 2 tracks, metal 1 straps)
TRACK_WIDTH = 0.48
TRACK_PITCH = 0.8
CHANNEL_MARGIN = 0.8
# KICK and H share a height, at opposite ends of the block
TRACKS = {"READY": 0, "RB": 1, "ENB": 2, "EN": 3, "SB": 4, "D": 5, "Y": 6, "KICK": 7, "H": 7, "S": 8}

# RESISTOR BAND (res_high_po stripes lying along x)
NARROW_W = 0.35
NARROW_MARK = 100.0              # XRSD1 to XRSD4
NARROW_PITCH = 0.8
REPLICA_W = 1.0
REPLICA_MARK = 60.4              # XRRS1, XRRS2
REPLICA_PITCH = 1.5

# HEADROOM REPLICA (bottom right)
XMRI_W = 10.0                    # four fingers, the comparator input's width
XMRI_L = 4.0
XMRI_Y = 1.8
MIRROR_W = 2.0                   # XMRN, XMRM
LOCAL_TRACKS = {"HS": 0, "HD": 1}

# MIM (XCD, 40 x 40 um, bottom plate on VSS)
MIM_SIZE = 40.0
MIM_X = -0.5
PLATE_MARGIN = 0.14
PLATE_LEFT = 1.3                 # room for the plate's VSS cuts over the guard ring
CUT3 = 0.2
CUT3_MARGIN = 0.3
ISLAND_GAP = 1.5                 # top plate's landing, clear of the bottom plate
BIAS_X = MIM_X + MIM_SIZE + 2.5

# GUARD RING
GUARD_WIDTH = 0.6
GUARD_GAP = 1.2


# DEVICES AND CONTACTS

def res_across(cell, x0, y0, width, mark_length):
    # one res_high_po stripe from x0 to the right, heads on metal 1; returns the heads' left edges
    length = mark_length - 2 * RES_MARK_OVERLAP + 2 * RES_HEAD
    x1 = x0 + length
    rect(cell, POLY, x0, y0, x1, y0 + width)
    rect(cell, POLYRES, x0 + RES_HEAD - RES_MARK_OVERLAP, y0, x1 - RES_HEAD + RES_MARK_OVERLAP, y0 + width)
    slots = max(1, int((width - 2 * RES_SLOT_ENCLOSURE + RES_SLOT_SPACE) / (RES_SLOT + RES_SLOT_SPACE) + 1e-6))
    first = (width - slots * RES_SLOT - (slots - 1) * RES_SLOT_SPACE) / 2
    for head in (x0, x1 - RES_HEAD):
        for k in range(slots):
            slot = y0 + first + k * (RES_SLOT + RES_SLOT_SPACE)
            rect(cell, LICON, head + 0.08, slot, head + 2.08, slot + RES_SLOT)
        rect(cell, LI, head, y0, head + RES_HEAD, y0 + width)
        rect(cell, MET1, head, y0, head + RES_HEAD, y0 + width)
        mcons(cell, head, y0, head + RES_HEAD, y0 + width, margin=0.1)
    return x0, x1 - RES_HEAD


def stack(cell, x0, y0, x1, y1):
    # metal 1 up to metal 3 over one rectangle
    for layer in (MET1, MET2, MET3):
        rect(cell, layer, x0, y0, x1, y1)
    via1s(cell, x0, y0, x1, y1)
    via2s(cell, x0, y0, x1, y1)


def head_centre(head):
    return (head[0] + head[1]) / 2


def mim(cell, x0, y0, size):
    # capm with its metal 3 bottom plate and a via3 field under the metal 4 top plate; returns the plate
    rect(cell, CAPM, x0, y0, x0 + size, y0 + size)
    plate = (x0 - PLATE_LEFT, y0 - PLATE_MARGIN, x0 + size + PLATE_MARGIN, y0 + size + PLATE_MARGIN)
    rect(cell, MET3, *plate)
    cut_array(cell, VIA3, x0, y0, x0 + size, y0 + size, CUT3, CUT3, CUT3_MARGIN)
    rect(cell, MET4, x0 + 0.1, y0 + 0.1, x0 + size - 0.1, y0 + size - 0.1)
    return plate


def bias_chain(cell, x0, y1, width, terminals, gate_length):
    # PMOS fingers with every gate at VBP, each contacted on a narrow tab above the diffusion
    y0 = y1 - width
    regions, gates = mos_row(cell, x0, y0, width, [gate_length] * (len(terminals) - 1), PSDM)
    y_out, y_in = y1 + HEAD_DROP, y1 + HEAD_DROP - PAD
    straps = [(x + SD_MET1[0], x + SD_MET1[1], net) for x, net in zip(regions, terminals)]
    heads = []
    for x in gates:
        centre = x + gate_length / 2
        rect(cell, POLY, x, y0 - ENDCAP, x + gate_length, y1 + ENDCAP)
        rect(cell, POLY, centre - TAB / 2, y1, centre + TAB / 2, y_out)
        poly_contact(cell, centre - TAB / 2, centre + TAB / 2, y_out, y_in)
        heads.append((centre - TAB / 2, centre + TAB / 2, "VBP"))
    return {"x0": x0, "x1": regions[-1] + SD_LENGTH, "y0": y0, "y1": y1, "straps": straps,
            "heads": heads, "head_out": y_out, "head_in": y_in}


# ROWS

def place(cell, x, y, devices, implant, heads_up, gap):
    # chains side by side from x; y is the diffusion edge on the heads' side
    placed = []
    for width, terminals, gates in devices:
        y0 = y - width if heads_up else y
        device = mos_chain(cell, x, y0, width, terminals, gates, implant, heads_up, head_drop=HEAD_DROP)
        placed.append(device)
        x = device["x1"] + gap
    return placed


def wire_pmos(cell, device, channel, tap_y, skip=(), bar=None):
    # sources up to the n-tap, hopping on metal 2 over the bar, drains and heads down to the channel
    for x0, x1, net in device["straps"]:
        if net == "VDDA" and bar:
            low, high = bar[0] - 0.2, bar[1] + 0.2
            rect(cell, MET1, x0, device["y0"], x1, low)
            rect(cell, MET2, x0, low - 0.32, x1, high + 0.32)
            via1s(cell, x0, low - 0.32, x1, low)
            via1s(cell, x0, high, x1, high + 0.32)
            rect(cell, MET1, x0, high, x1, tap_y + TAP_HEIGHT)
        elif net == "VDDA":
            rect(cell, MET1, x0, device["y0"], x1, tap_y + TAP_HEIGHT)
        elif net in channel.tracks:
            channel.land(cell, net, x0, x1, device["y1"])
        else:
            rect(cell, MET1, x0, device["y0"], x1, device["y1"])
    land_heads(cell, device, channel, skip)


def land_heads(cell, device, channel, skip):
    for head in device["heads"]:
        if head[2] not in skip:
            centre = head_centre(head)
            channel.land(cell, head[2], centre - STRAP_HALF, centre + STRAP_HALF, device["head_in"])


def wire_nmos(cell, device, channel, tap_y, skip=()):
    # heads up: sources down to the p-tap, drains and heads up to the channel
    for x0, x1, net in device["straps"]:
        if net == "VSS":
            rect(cell, MET1, x0, tap_y, x1, device["y1"])
            mcons(cell, x0, tap_y, x1, tap_y + TAP_HEIGHT)
        elif net in channel.tracks and net not in skip:
            channel.land(cell, net, x0, x1, device["y0"])
        else:
            rect(cell, MET1, x0, device["y0"], x1, device["y1"])
    land_heads(cell, device, channel, skip)


def draw(path):
    top = gdstk.Cell("startup")

    # RESISTOR BAND, bottom left
    # XRSD1 to XRSD4 in a serpentine from S (row 3) to SD (row 0), XRRS1 and XRRS2 below them
    replica_rows = [REPLICA_PITCH, 0.0]
    narrow_rows = [2 * REPLICA_PITCH + (3 - k) * NARROW_PITCH for k in range(4)]
    narrow_length = NARROW_MARK - 2 * RES_MARK_OVERLAP + 2 * RES_HEAD
    replica_length = REPLICA_MARK - 2 * RES_MARK_OVERLAP + 2 * RES_HEAD
    narrow = [res_across(top, 0.0, y, NARROW_W, NARROW_MARK) for y in narrow_rows]
    replica_x = narrow_length - replica_length
    for y in replica_rows:
        res_across(top, replica_x, y, REPLICA_W, REPLICA_MARK)
    res_implants(top, 0.0, replica_rows[-1], narrow_length, narrow_rows[0] + NARROW_W)
    right_head = narrow[0][1]

    def link(x, rows, width):
        rect(top, MET1, x, min(rows), x + RES_HEAD, max(rows) + width)

    link(0.0, narrow_rows[0:2], NARROW_W)                # SD3
    link(right_head, narrow_rows[1:3], NARROW_W)         # SD2
    link(0.0, narrow_rows[2:4], NARROW_W)                # SD1
    link(replica_x, replica_rows, REPLICA_W)             # HR1

    # HEADROOM REPLICA: XMRI in its own well at H, XMRN and XMRM beside it
    tap_x = narrow_length + 3.0
    xmri_x = tap_x + TAP_HEIGHT + TAP_GAP
    xmri = mos_chain(top, xmri_x, XMRI_Y, XMRI_W, ["HS", "HD", "HS", "HD", "HS"], [("VREF", XMRI_L)] * 4,
                     PSDM, False, head_drop=HEAD_DROP)
    xmri_well = (tap_x - WELL_ENCLOSURE, XMRI_Y - HEAD_DROP - HEAD_WELL,
                 xmri["x1"] + WELL_ENCLOSURE, XMRI_Y + XMRI_W + WELL_ENCLOSURE)
    tap_strip(top, tap_x, XMRI_Y, tap_x + TAP_HEIGHT, XMRI_Y + XMRI_W, NSDM)
    # a second n-tap on the far side holds every finger within 15 um of one
    far_tap = xmri["x1"] + TAP_GAP
    tap_strip(top, far_tap, XMRI_Y, far_tap + TAP_HEIGHT, XMRI_Y + XMRI_W, NSDM, metal=False)
    xmri_well = (xmri_well[0], xmri_well[1], far_tap + TAP_HEIGHT + WELL_ENCLOSURE, xmri_well[3])
    rect(top, NWELL, *xmri_well)

    # VREF: the four heads on one bar over the replica's own well
    heads = xmri["heads"]
    rect(top, MET1, heads[0][0], xmri["head_out"], heads[-1][1], xmri["head_in"])
    label(top, MET1, "VREF", head_centre(heads[1]), (xmri["head_out"] + xmri["head_in"]) / 2)

    local_base = XMRI_Y + XMRI_W + CHANNEL_MARGIN
    local = Channel(local_base, LOCAL_TRACKS, TRACK_PITCH, TRACK_WIDTH, shared_vias=False)
    for x0, x1, net in xmri["straps"]:
        local.land(top, net, x0, x1, XMRI_Y)

    # XMRN, XMRM: HD diode and its mirror into Y
    mirror_x = xmri_well[2] + WELL_TO_NMOS
    mirror_y1 = local_base + LOCAL_TRACKS["HD"] * TRACK_PITCH - CHANNEL_MARGIN - HEAD_DROP + PAD
    mirror = mos_chain(top, mirror_x, mirror_y1 - MIRROR_W, MIRROR_W, ["HD", "VSS", "Y"], [("HD", XMRI_L)] * 2,
                       NSDM, True, head_drop=HEAD_DROP)
    mirror_tap = mirror["y0"] - TAP_GAP - TAP_HEIGHT
    tap_strip(top, mirror["x0"], mirror_tap, mirror["x1"], mirror_tap + TAP_HEIGHT, PSDM, metal=False)
    for x0, x1, net in mirror["straps"]:
        if net == "HD":
            local.land(top, net, x0, x1, mirror["y0"])
        elif net == "VSS":
            rect(top, MET1, x0, mirror_tap, x1, mirror["y1"])
            mirror_vss = (x0, x1)
            mcons(top, x0, mirror_tap, x1, mirror_tap + TAP_HEIGHT)
        else:
            y_stack = local.y("HS")
            rect(top, MET1, x0, mirror["y0"], x1, y_stack)
            y_riser = (x0 - 0.1, y_stack - 0.2, x1 + 0.1, y_stack + 0.4)
    for head in mirror["heads"]:
        centre = head_centre(head)
        local.land(top, "HD", centre - STRAP_HALF, centre + STRAP_HALF, mirror["head_in"])
    stack(top, *y_riser)

    # HS from XRRS2's right head up to its track, on metal 2 beside the band
    hs_x = narrow_length + 0.3
    head_y = replica_rows[1]
    rect(top, MET1, right_head, head_y, hs_x + 0.5, head_y + REPLICA_W)
    via1s(top, hs_x, head_y, hs_x + 0.5, head_y + REPLICA_W)
    rect(top, MET2, hs_x, head_y, hs_x + 0.5, local.y("HS") + TRACK_WIDTH)
    local.reach("HS", hs_x + 0.2, hs_x + 0.3)

    # H from XRRS1's right head to the replica's n-tap
    head_y = replica_rows[0]
    rect(top, MET1, right_head, head_y, tap_x + TAP_HEIGHT, head_y + REPLICA_W)
    rect(top, MET1, tap_x, head_y, tap_x + TAP_HEIGHT, XMRI_Y + XMRI_W)
    local.draw(top)
    local.check()

    # NMOS ROW, heads up
    n_tap = max(local.top(), XMRI_Y + XMRI_W + WELL_ENCLOSURE) + 0.6
    n_y1 = n_tap + TAP_HEIGHT + TAP_GAP + 3.0
    # XMI1N, XMN1N, XMN2N and XMI2N on one diffusion, then XMI3N and XMI4N, then XMDIS
    logic_n = place(top, 0.6, n_y1, [
        (1.0, ["SB", "VSS", "EN", "VSS", "ENB"], [("S", 2.0), ("SB", 1.0), ("Y", 1.0), ("EN", 1.0)]),
        (1.0, ["RB", "VSS", "READY"], [("D", 4.0), ("RB", 0.5)]),
        (2.0, ["D", "VSS"], [("ENB", 1.0)]),
    ], NSDM, True, LOGIC_GAP)
    xmsd_length = 3 * 20.0 + 4 * SD_LENGTH
    xmsd = place(top, narrow_length - xmsd_length, n_y1,
                 [(1.0, ["VSS", "SN1", "SN2", "SD"], [("SD", 20.0)] * 3)], NSDM, True, 0)[0]
    # XMKV's drain rises through the gap between XMRC and XMSU in the row above
    gap_centre = BIAS_X + (BIAS_L + 2 * SD_LENGTH) + CHAIN_GAP + (3 * BIAS_L + 4 * SD_LENGTH) + CHAIN_GAP / 2
    xmkv_x = gap_centre - SD_LENGTH / 2
    xmkv = place(top, xmkv_x, n_y1,
                 [(3.0, ["VBP", "KV1", "VSS"], [("SB", 20.0)] * 2)], NSDM, True, 0)[0]
    n_x1 = xmkv["x1"]
    tap_strip(top, 0.6, n_tap, n_x1, n_tap + TAP_HEIGHT, PSDM, metal=False)

    # PMOS ROW, one n-well at VDDA over the channel
    # The logic's heads face the channel. The bias copies' heads face the n-tap, so that VBP's bar
    # lies between VDDA straps and no drain crosses it.
    channel = Channel(n_y1 + HEAD_DROP + CHANNEL_MARGIN, TRACKS, TRACK_PITCH, TRACK_WIDTH,
                      shared_vias=False)
    p_y0 = channel.top() + CHANNEL_MARGIN + HEAD_DROP
    logic_p = place(top, 16.5, p_y0, [
        (2.0, ["KICK", "VDDA", "EN1", "EN"], [("S", 2.0), ("SB", 1.0), ("Y", 1.0)]),    # XMLK, XMN1P, XMN2P
        (1.0, ["SB", "VDDA", "ENB"], [("S", 2.0), ("EN", 1.0)]),                       # XMI1P, XMI2P
        (3.0, ["RB", "VDDA"], [("D", 4.0)]),                                           # XMI3P
        (2.0, ["READY", "VDDA"], [("RB", 0.5)]),                                       # XMI4P
    ], PSDM, False, LOGIC_GAP)
    bias_y1 = channel.top() + CHANNEL_MARGIN + 4.0
    bias = []
    x = BIAS_X
    for width, terminals in ((2.0, ["D", "VDDA"]),                       # XMDC
                             (3.0, ["Y", "VDDA", "H", "VDDA"]),          # XMRP, XMRC
                             (4.0, ["VDDA", "S", "VDDA"])):              # XMSU
        bias.append(bias_chain(top, x, bias_y1, width, terminals, BIAS_L))
        x = bias[-1]["x1"] + CHAIN_GAP
    p_x1 = bias[-1]["x1"]
    p_tap = max(p_y0 + 3.0 + TAP_GAP, bias[0]["head_out"] + 0.5)
    tap_strip(top, logic_p[0]["x0"], p_tap, p_x1, p_tap + TAP_HEIGHT, NSDM)
    vbp_y = bias[0]["head_in"]
    for device in logic_p:
        wire_pmos(top, device, channel, p_tap)
    for device in bias:
        wire_pmos(top, device, channel, p_tap, skip=("VBP",), bar=(vbp_y, vbp_y + PAD))
    for device in logic_n:
        wire_nmos(top, device, channel, n_tap)

    # XMSD: the drain and the three heads on one bar, the drain down to XRSD4's head
    heads = xmsd["heads"]
    x0, x1, _ = xmsd["straps"][-1]
    rect(top, MET1, heads[0][0], xmsd["head_in"], x1, xmsd["head_out"])
    wire_nmos(top, xmsd, channel, n_tap, skip=("SD",))
    rect(top, MET1, x0, narrow_rows[0], x1, xmsd["head_out"])

    # XMKV: the drain up to the VBP bar, between XMRC and XMSU
    wire_nmos(top, xmkv, channel, n_tap, skip=("VBP",))
    x0, x1, _ = xmkv["straps"][0]
    rect(top, MET1, x0, xmkv["y0"], x1, vbp_y + PAD)
    channel.straps.append((x0, x1, xmkv["y0"], vbp_y, "VBP"))

    # VBP: one metal 1 bar through the bias gates' tabs
    vbp_heads = [head for device in bias for head in device["heads"]]
    rect(top, MET1, vbp_heads[0][0], vbp_y, vbp_heads[-1][1], vbp_y + PAD)
    label(top, MET1, "VBP", head_centre(vbp_heads[2]), vbp_y + PAD / 2)

    # RISERS ON METAL 3: S from XRSD1's head, H from the replica's tap, Y from XMRM
    s_y = narrow_rows[3]
    s_x = narrow_length + 0.95
    rect(top, MET1, right_head, s_y, s_x + 0.6, s_y + NARROW_W)
    stack(top, s_x, s_y - 0.125, s_x + 0.6, s_y + 0.475)
    h_x = tap_x - 0.05
    stack(top, h_x, XMRI_Y + XMRI_W - 0.6, h_x + 0.6, XMRI_Y + XMRI_W)
    risers = {"S": (s_x, s_y - 0.125), "H": (h_x, XMRI_Y + XMRI_W - 0.6), "Y": (y_riser[0], y_riser[1])}
    for net, (x, y) in risers.items():
        track = channel.y(net)
        rect(top, MET3, x, y, x + 0.6, track + TRACK_WIDTH)
        via2s(top, x, track, x + 0.6, track + TRACK_WIDTH)
        channel.reach(net, x, x + 0.6)

    # XCD, over the logic, with its top plate down to D's track right of it
    mim_y = (p_tap + TAP_HEIGHT + WELL_ENCLOSURE + replica_rows[-1]) / 2 - MIM_SIZE / 2
    plate = mim(top, MIM_X, mim_y, MIM_SIZE)
    island_x = plate[2] + ISLAND_GAP
    d_y = channel.y("D")
    rect(top, MET4, MIM_X + MIM_SIZE - 1.0, d_y - 0.2, island_x + 0.8, d_y + TRACK_WIDTH + 0.2)
    rect(top, MET3, island_x, d_y - 0.2, island_x + 0.8, d_y + TRACK_WIDTH + 0.2)
    cut_array(top, VIA3, island_x, d_y - 0.2, island_x + 0.8, d_y + TRACK_WIDTH + 0.2, CUT3, CUT3, 0.09)
    via2s(top, island_x, d_y, island_x + 0.8, d_y + TRACK_WIDTH)
    channel.reach("D", island_x, island_x + 0.8)

    channel.draw(top)
    channel.check()
    for net in ("KICK", "READY"):
        x0, x1 = channel.span(net)
        label(top, MET2, net, (x0 + x1) / 2, channel.y(net) + TRACK_WIDTH / 2)

    # WELLS AND THICK-OXIDE MARKER
    # The well reaches as far as the guard ring allows. Magic gives wiring near a well's edge a
    # share of fringe to the substrate, and VBP's bar runs beside the n-tap.
    right = max(p_x1 + WELL_ENCLOSURE, n_x1 + 0.5, mirror["x1"] + 0.5)
    well_top = max(p_tap + TAP_HEIGHT + WELL_ENCLOSURE, plate[3] - GUARD_WIDTH - GUARD_GAP)
    well = (0.0, n_y1 + WELL_TO_NMOS, right, well_top)
    rect(top, NWELL, *well)
    label(top, MET1, "VDDA", p_x1 - 1.0, p_tap + TAP_HEIGHT / 2)
    rect(top, HVI, 0.0, n_tap - 0.4, right, well[3])
    rect(top, HVI, tap_x - WELL_ENCLOSURE, xmri_well[1], right, n_tap - 0.4)

    # GUARD RING, with the MIM's bottom plate tied to its left side
    g_x0 = -GUARD_GAP - GUARD_WIDTH
    g_y0 = min(-GUARD_GAP - GUARD_WIDTH, plate[1])
    g_x1 = right + GUARD_GAP + GUARD_WIDTH
    g_y1 = max(well[3] + GUARD_GAP + GUARD_WIDTH, plate[3])
    tap_ring(top, g_x0, g_y0, g_x1, g_y1, GUARD_WIDTH, PSDM)
    label(top, MET1, "VSS", (g_x0 + g_x1) / 2, g_y0 + GUARD_WIDTH / 2)
    rect(top, MET1, g_x0, n_tap, 0.6 + 0.5, n_tap + TAP_HEIGHT)
    rect(top, MET1, mirror_vss[0], g_y0, mirror_vss[1], mirror_tap)
    mcons(top, 0.6, n_tap, 0.6 + 0.5, n_tap + TAP_HEIGHT)
    rect(top, MET2, g_x0, plate[1], g_x0 + GUARD_WIDTH, plate[3])
    via1s(top, g_x0, max(plate[1], g_y0), g_x0 + GUARD_WIDTH, min(plate[3], g_y1))
    via2s(top, g_x0, plate[1], g_x0 + GUARD_WIDTH, plate[3])

    write([top], "startup", path)
    box = top.bounding_box()
    print(f"startup {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/startup.gds")
