import sys

import gdstk

from kit import (KIT_GDS, LI, MET1, MET2, MET3, POLY, PSDM, RES_HEAD, RES_MARK_OVERLAP, SD_LENGTH, TAP, label,
                 mcons, mos_row, poly_contact, rect, res_implants, res_stripe, ring_sides, snap, tap_ring,
                 via1s, via2s, well_ring, write)

PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

# PNP UNIT (the kit cell's own coordinates)
PNP_PITCH = 6.7
COLLECTOR_RING = 0.13            # outer edge of the collector p-tap ring
COLLECTOR_RING_INNER = 0.635
BASE_RING_INNER = 1.305          # inner edge of the base li ring
EMITTER_PAD = (1.825, 4.875)     # emitter metal 1, both axes
DUMMY_PLATE = 0.45               # wide metal 1 keeps 0.28 um from the guard ring

# Q1 centre, Q2 (A) and Q3 (B) point-symmetric about it, dummies (D) at corners and mid-edges
PNP_PATTERN = [
    "DADBD",
    "BAABA",
    "DB1BD",
    "ABAAB",
    "DBDAD",
]
PNP_NET = {"1": "VA", "A": "VE2", "B": "VQ3"}

# EMITTER TRACKS (metal 2, two a row, inside the pads' height)
TRACK_LOW = (1.875, 3.075)
TRACK_HIGH = (3.625, 4.825)
BUS_WIDTH = 1.2
VE2_BUS_X = -2.2                 # metal 3, left of the array
VQ3_BUS_X = 34.7                 # metal 3, right of the array
VA_STRAP_X = -4.6                # metal 3, from the mirror down to Q1's track

# R1 (res_high_po w 1.41 l 10.6, four units and two dummies)
R_WIDTH = 1.41
R_MARK = 10.6                    # the polyres marker is the extracted l
R_LENGTH = R_MARK - 2 * RES_MARK_OVERLAP + 2 * RES_HEAD
R_PITCH = 2.5
R_UNITS = ["D", "a", "b", "c", "d", "D"]
R1_RIGHT = VA_STRAP_X - 1.0
MIRROR_TO_R1 = 2.0               # n-well edge to R1's implant

# MIRROR PMOS (pfet_g5v0d10v5, four fingers of W 5 L 15 each)
GATE_L = 15.0
FINGER_W = 5.0
GATE_ENDCAP = 0.3
HEAD_DROP = 1.2                  # poly below the diffusion to the gate contacts
ROW_GAP = 3.0
BUS_PITCH = 2.0
BUS_OFFSET = 1.0                 # diffusion to first drain bus
# drain-sharing finger pairs, the second row mirrored for a 2-D common centroid
PMOS_ROWS = ["ABC", "CBA"]
ROW_LENGTH = 8 * GATE_L + 9 * SD_LENGTH    # dummy, six fingers, dummy
PMOS_NET = {"A": "VA", "B": "VB", "C": "VR"}
BUS_ORDER = ["VDDA", "VA", "VB", "VR"]
STRAP_LOCAL_X = {"VB": 48.0, "VR": 64.0}   # metal 3 joining the two rows' buses; VA's is outside
NTAP_WIDTH = 0.6
NTAP_GAP = 1.0
NWELL_ENCLOSURE = 0.4

# GUARD RING
GUARD_WIDTH = 0.6
GUARD_GAP = 1.0


def draw_pnp_array(top, pnp):
    units = {}
    for row, pattern in enumerate(PNP_PATTERN):
        for column, kind in enumerate(pattern):
            x = column * PNP_PITCH
            y = (4 - row) * PNP_PITCH
            top.add(gdstk.Reference(pnp, (x, y)))
            units[(row, column)] = (kind, x, y)
    size = 5 * PNP_PITCH

    # collector and base rings of all units in one p-tap and li grid at VSS
    outline = gdstk.rectangle((COLLECTOR_RING, COLLECTOR_RING), (size - COLLECTOR_RING, size - COLLECTOR_RING))
    tap_holes = []
    li_holes = []
    for kind, x, y in units.values():
        inner = PNP_PITCH - COLLECTOR_RING_INNER
        tap_holes.append(gdstk.rectangle((x + COLLECTOR_RING_INNER, y + COLLECTOR_RING_INNER), (x + inner, y + inner)))
        inner = PNP_PITCH - BASE_RING_INNER
        li_holes.append(gdstk.rectangle((x + BASE_RING_INNER, y + BASE_RING_INNER), (x + inner, y + inner)))
    top.add(*gdstk.boolean(outline, tap_holes, "not", layer=TAP[0], datatype=TAP[1]))
    top.add(*gdstk.boolean(outline, li_holes, "not", layer=LI[0], datatype=LI[1]))

    # emitters
    pad_low, pad_high = EMITTER_PAD
    for (row, column), (kind, x, y) in units.items():
        if kind == "D":
            rect(top, MET1, x + DUMMY_PLATE, y + DUMMY_PLATE, x + PNP_PITCH - DUMMY_PLATE, y + PNP_PITCH - DUMMY_PLATE)
            for a, b, c, d in ring_sides(DUMMY_PLATE, DUMMY_PLATE, PNP_PITCH - DUMMY_PLATE, PNP_PITCH - DUMMY_PLATE, 0.75):
                mcons(top, x + a, y + b, x + c, y + d, margin=0.1)
            continue
        low, high = TRACK_LOW if PNP_NET[kind] in ("VA", "VE2") else TRACK_HIGH
        via1s(top, x + pad_low, y + low, x + pad_high, y + high)

    # tracks and buses
    for row, pattern in enumerate(PNP_PATTERN):
        y = (4 - row) * PNP_PITCH
        left_net = "VA" if "1" in pattern else "VE2"
        right_end = max(c for c, kind in enumerate(pattern) if PNP_NET.get(kind) == left_net)
        left_start = VA_STRAP_X if left_net == "VA" else VE2_BUS_X
        rect(top, MET2, left_start, y + TRACK_LOW[0], right_end * PNP_PITCH + pad_high, y + TRACK_LOW[1])
        left_end = min(c for c, kind in enumerate(pattern) if kind == "B")
        rect(top, MET2, left_end * PNP_PITCH + pad_low, y + TRACK_HIGH[0], VQ3_BUS_X + BUS_WIDTH, y + TRACK_HIGH[1])
        via2s(top, VQ3_BUS_X, y + TRACK_HIGH[0], VQ3_BUS_X + BUS_WIDTH, y + TRACK_HIGH[1])
        if left_net == "VE2":
            via2s(top, VE2_BUS_X, y + TRACK_LOW[0], VE2_BUS_X + BUS_WIDTH, y + TRACK_LOW[1])
        else:
            # Q1's lead widens where row 2 has no VQ3 track, to match Q2's eight parallel leads
            wide_end = left_end * PNP_PITCH + pad_low - 0.6
            rect(top, MET2, VA_STRAP_X, y + TRACK_LOW[0], wide_end, y + TRACK_HIGH[1])
            via2s(top, VA_STRAP_X, y + TRACK_LOW[0], VA_STRAP_X + BUS_WIDTH, y + TRACK_HIGH[1])
    rect(top, MET3, VE2_BUS_X, TRACK_LOW[0], VE2_BUS_X + BUS_WIDTH, 4 * PNP_PITCH + TRACK_LOW[1])
    rect(top, MET3, VQ3_BUS_X, TRACK_HIGH[0], VQ3_BUS_X + BUS_WIDTH, 4 * PNP_PITCH + TRACK_HIGH[1])
    label(top, MET3, "VQ3", VQ3_BUS_X + BUS_WIDTH / 2, 2 * PNP_PITCH + 3.35)
    return size


def draw_resistors(top):
    # top heads level with row 1's VE2 track, which runs on to unit d
    track_centre = 3 * PNP_PITCH + (TRACK_LOW[0] + TRACK_LOW[1]) / 2
    top_y = snap(track_centre + RES_HEAD / 2)
    bottom_y = snap(top_y - R_LENGTH)
    left_x = snap(R1_RIGHT - (len(R_UNITS) - 1) * R_PITCH - R_WIDTH)
    heads = {}
    for i, name in enumerate(R_UNITS):
        x = left_x + i * R_PITCH
        heads[name] = (x, *res_stripe(top, x, bottom_y, R_WIDTH, R_MARK))
    right_x = left_x + (len(R_UNITS) - 1) * R_PITCH + R_WIDTH
    res_implants(top, left_x, bottom_y, right_x, top_y)

    # series links a-b bottom, b-c top, c-d bottom
    for first, second, end in (("a", "b", 1), ("b", "c", 2), ("c", "d", 1)):
        x0 = heads[first][0]
        x1 = heads[second][0] + R_WIDTH
        y0 = heads[first][end]
        rect(top, MET1, x0, y0 + 0.4, x1, y0 + RES_HEAD - 0.4)

    # dummy heads on one metal 1 strip down to the guard ring
    for i, name in enumerate(R_UNITS):
        if name == "D":
            x = left_x + i * R_PITCH
            rect(top, MET1, x, 0.0, x + R_WIDTH, top_y)
    return left_x, heads


def draw_pmos_row(top, x0, diff_y, pairs, flip):
    # gate heads face the middle of the mirror, source and drain straps face their buses
    sign = -1 if flip else 1
    gates = ["D"] + [kind for kind in pairs for _ in range(2)] + ["D"]
    diff_y1 = diff_y + sign * FINGER_W
    regions, _ = mos_row(top, x0, min(diff_y, diff_y1), FINGER_W, [GATE_L] * len(gates), PSDM)
    if abs(regions[-1] + SD_LENGTH - x0 - ROW_LENGTH) > 1e-6:
        raise SystemExit("mirror row length differs from ROW_LENGTH")

    # gates and their contact heads
    head_y0 = diff_y - sign * HEAD_DROP
    head_y1 = head_y0 + sign * 0.33
    for i, kind in enumerate(gates):
        gx = x0 + SD_LENGTH + i * (GATE_L + SD_LENGTH)
        rect(top, POLY, gx, head_y0, gx + GATE_L, diff_y1 + sign * GATE_ENDCAP)
        poly_contact(top, gx, gx + GATE_L, head_y0, head_y1, metal=kind != "D")
        if kind == "D":
            # dummy gate to the outer source strip in li
            outer = x0 + (0 if i == 0 else ROW_LENGTH - SD_LENGTH)
            rect(top, LI, outer + 0.285, head_y0, outer + 0.615, diff_y + sign * 0.2)
            link = (outer + 0.285, gx + 0.2) if i == 0 else (gx + GATE_L - 0.2, outer + 0.615)
            rect(top, LI, link[0], head_y0, link[1], head_y1)

    # source and drain straps
    bus_y = {net: diff_y1 + sign * (BUS_OFFSET + k * BUS_PITCH) for k, net in enumerate(BUS_ORDER)}
    for i in range(len(gates) + 1):
        sx = x0 + i * (GATE_L + SD_LENGTH)
        if 1 <= i <= len(gates) - 1 and i % 2 == 0:
            net = PMOS_NET[gates[i]]
        else:
            net = "VDDA"
        strap_end = bus_y[net] + sign * BUS_WIDTH
        rect(top, MET1, sx + 0.25, diff_y, sx + 0.65, strap_end)
        via1s(top, sx + 0.25, min(bus_y[net], strap_end), sx + 0.65, max(bus_y[net], strap_end))
    return bus_y, head_y1


def draw_mirror(top, x0, y_mid):
    half_gap = ROW_GAP / 2
    top_bus, top_head = draw_pmos_row(top, x0, y_mid + half_gap, PMOS_ROWS[0], False)
    bottom_bus, bottom_head = draw_pmos_row(top, x0, y_mid - half_gap, PMOS_ROWS[1], True)

    # gate plate shared by both rows' heads, between the dummies
    first_gate = x0 + SD_LENGTH + (GATE_L + SD_LENGTH)
    last_gate = x0 + ROW_LENGTH - 2 * (GATE_L + SD_LENGTH) + GATE_L
    rect(top, MET1, first_gate + 0.2, bottom_head, last_gate - 0.2, top_head)
    label(top, MET1, "VBP", (first_gate + last_gate) / 2, y_mid)

    # buses on metal 2
    ring_x0 = x0 - NTAP_GAP - NTAP_WIDTH
    ring_x1 = x0 + ROW_LENGTH + NTAP_GAP + NTAP_WIDTH
    for buses in (top_bus, bottom_bus):
        for net, y in buses.items():
            y1 = y + (BUS_WIDTH if buses is top_bus else -BUS_WIDTH)
            if net == "VDDA":
                rect(top, MET2, ring_x0, y, ring_x1, y1)
                via1s(top, ring_x0, min(y, y1), ring_x0 + NTAP_WIDTH, max(y, y1))
                via1s(top, ring_x1 - NTAP_WIDTH, min(y, y1), ring_x1, max(y, y1))
            else:
                rect(top, MET2, x0, y, x0 + ROW_LENGTH, y1)

    # n-tap ring, n-well and thick-oxide marker
    ring_y0 = bottom_bus["VR"] - BUS_WIDTH - NTAP_GAP - NTAP_WIDTH
    ring_y1 = top_bus["VR"] + BUS_WIDTH + NTAP_GAP + NTAP_WIDTH
    well = well_ring(top, ring_x0, ring_y0, ring_x1, ring_y1, NTAP_WIDTH, NWELL_ENCLOSURE)
    label(top, MET1, "VDDA", ring_x1 - NTAP_WIDTH / 2, y_mid)

    # straps joining the two rows' VB and VR buses
    for net, local_x in STRAP_LOCAL_X.items():
        strap = x0 + local_x
        rect(top, MET3, strap, bottom_bus[net] - BUS_WIDTH, strap + BUS_WIDTH, top_bus[net] + BUS_WIDTH)
        via2s(top, strap, bottom_bus[net] - BUS_WIDTH, strap + BUS_WIDTH, bottom_bus[net])
        via2s(top, strap, top_bus[net], strap + BUS_WIDTH, top_bus[net] + BUS_WIDTH)
    strap = x0 + STRAP_LOCAL_X["VR"]
    label(top, MET3, "VR", strap + BUS_WIDTH / 2, y_mid)
    return well, top_bus, bottom_bus


def draw(path):
    # the kit cell is copied as raw records: read_gds warns on every NODE record of the library
    pnp = gdstk.read_rawcells(KIT_GDS)[PNP_CELL]
    top = gdstk.Cell("ptat_core")

    # PNP ARRAY
    array_size = draw_pnp_array(top, pnp)

    # R1
    r_left, heads = draw_resistors(top)
    head_x, _, top_head = heads["d"]
    row1_track = 3 * PNP_PITCH
    rect(top, MET2, head_x, row1_track + TRACK_LOW[0], VE2_BUS_X, row1_track + TRACK_LOW[1])
    via1s(top, head_x, row1_track + TRACK_LOW[0], head_x + R_WIDTH, row1_track + TRACK_LOW[1])

    # MIRROR (left of R1)
    extent = NTAP_GAP + NTAP_WIDTH + NWELL_ENCLOSURE
    well_right = r_left - 0.2 - MIRROR_TO_R1
    mirror_x0 = snap(well_right - extent - ROW_LENGTH)
    half_height = ROW_GAP / 2 + FINGER_W + BUS_OFFSET + 3 * BUS_PITCH + BUS_WIDTH + extent
    mirror_mid = snap(COLLECTOR_RING + GUARD_GAP + half_height)
    well, top_bus, bottom_bus = draw_mirror(top, mirror_x0, mirror_mid)
    mirror_end = mirror_x0 + ROW_LENGTH

    # VA buses out to a strap onto Q1's track
    xa = VA_STRAP_X
    for y0, y1 in ((top_bus["VA"], top_bus["VA"] + BUS_WIDTH), (bottom_bus["VA"] - BUS_WIDTH, bottom_bus["VA"])):
        rect(top, MET2, mirror_end, y0, xa + BUS_WIDTH, y1)
        via2s(top, xa, y0, xa + BUS_WIDTH, y1)
    rect(top, MET3, xa, bottom_bus["VA"] - BUS_WIDTH, xa + BUS_WIDTH, top_bus["VA"] + BUS_WIDTH)
    label(top, MET3, "VA", xa + BUS_WIDTH / 2, 2 * PNP_PITCH + 1.0)

    # upper VB bus out over R1 and down onto unit a
    head_x = heads["a"][0]
    xb = head_x + R_WIDTH / 2 - BUS_WIDTH / 2
    rect(top, MET2, mirror_end, top_bus["VB"], xb + BUS_WIDTH, top_bus["VB"] + BUS_WIDTH)
    via2s(top, xb, top_bus["VB"], xb + BUS_WIDTH, top_bus["VB"] + BUS_WIDTH)
    rect(top, MET3, xb, top_head, xb + BUS_WIDTH, top_bus["VB"] + BUS_WIDTH)
    rect(top, MET2, head_x, top_head + 0.4, head_x + R_WIDTH, top_head + RES_HEAD - 0.4)
    via1s(top, head_x, top_head + 0.4, head_x + R_WIDTH, top_head + RES_HEAD - 0.4)
    via2s(top, xb, top_head + 0.4, xb + BUS_WIDTH, top_head + RES_HEAD - 0.4)
    label(top, MET3, "VB", xb + BUS_WIDTH / 2, top_head + RES_HEAD + 1.0)

    # GUARD RING (merges with the array's collector rings along the bottom)
    guard_x0 = well[0] - GUARD_GAP - GUARD_WIDTH
    guard_y0 = COLLECTOR_RING - GUARD_WIDTH
    guard_x1 = VQ3_BUS_X + BUS_WIDTH + GUARD_GAP + GUARD_WIDTH
    guard_y1 = max(well[3], array_size) + GUARD_GAP + GUARD_WIDTH
    tap_ring(top, guard_x0, guard_y0, guard_x1, guard_y1, GUARD_WIDTH, PSDM)
    label(top, MET1, "VSS", (guard_x0 + guard_x1) / 2, guard_y0 + GUARD_WIDTH / 2)

    write([top, pnp], "ptat_core", path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ptat_core.gds")
