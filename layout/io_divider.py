import sys

import gdstk

from kit import (HVI, LI, LICON, MCON, MET1, MET2, MET3, NPC, NSDM, NWELL, POLY, PSDM, RES_HEAD,
                 RES_MARK_OVERLAP, SD_LENGTH, SD_MET1, label, licons, mcons, mos_chain, mos_row, rect,
                 res_implants, res_stripe, snap, tap_ring, tap_strip, via1s, via2s, well_ring, write)

# RESISTOR ARRAY (res_high_po w 0.69 l 28, one row of vertical stripes)
R_WIDTH = 0.69
R_MARK = 28.0                    # the polyres marker is the extracted l
R_LENGTH = R_MARK - 2 * RES_MARK_OVERLAP + 2 * RES_HEAD
R_PITCH = 1.0
TOP_HEAD = R_LENGTH - RES_HEAD
STRIPES = 179

# Series order from VDDIO to VSS; a tuple is a group of stripes in parallel. Segment 0 is stripe 89,
# and every other segment is split into two equal halves mirrored about it, so each segment has its
# centroid on stripe 89 whether its switch is open or closed.
SEGMENTS = ([89, 88, 90, 91, 92, 87, 86, 85, 84, 83, 82, 93, 94, 95, 96]
            + list(range(97, 105)) + list(range(81, 73, -1)))
# R_FIXED and R_BOT lie in three runs on each side of the segments (T B T outwards, 15 38 21 stripes on
# the left, 22 33 19 on the right). A stripe in a group of n counts 1/n^2 towards its string's
# centroid, and the run lengths put both weighted centroids within 0.04 pitch of stripe 89.
FIXED = (list(range(73, 58, -1)) + list(range(20, -1, -1)) + list(range(178, 159, -1))
         + list(range(126, 110, -1)) + [(110, 109, 108), (107, 106, 105)])
BOTTOM = list(range(127, 160)) + list(range(58, 22, -1)) + [(22, 21)]
STRING = SEGMENTS + FIXED + BOTTOM

VDDIO_STRIPE = 89
VTAP_GROUP = (105, 107)
VSS_GROUP = (21, 22)
NODE_STRIPE = {"s1": 88, "s2": 90, "s3": 85, "s4": 96, "s5": 73}     # the lower head each node's riser takes

# CHANNELS (metal 2 tracks, counted outwards from the array)
TRACK_GAP = 0.6
TRACK_WIDTH = 0.5
TRACK_PITCH = 0.9
TRACK_SPACE = 0.4
METAL_SPACE = 0.14

# SWITCHES (pfet_g5v0d10v5 W 20 L 0.5 as two fingers of W 10)
FINGERS = 2
FINGER_W = 10.0
GATE_L = 0.5
GATE_ENDCAP = 0.3
GATE_BAR = (-0.8, -0.3)          # poly bar joining the gates below the diffusion
SOURCE_BAR = (1.0, 4.0)          # metal 2 across both sources and the ring's sides
DRAIN_BAR = (6.0, 9.0)           # foot of the drain's metal 2 riser, with cuts on the drain strap
DIFF_LENGTH = FINGERS * GATE_L + (FINGERS + 1) * SD_LENGTH
RING = (-1.5, -2.1, DIFF_LENGTH + 1.5, 11.6)   # outer edge of the n-tap ring
NTAP_WIDTH = 0.6
NWELL_ENCLOSURE = 0.4
PIN_WIDTH = 1.0
SOURCE_PIN = -1.5                # risers over the ring's left side and the drain
DRAIN_PIN = 1.35
GATE_LEAD = 1.35
PIN_Y = RING[3] + 0.35
SWITCH_PITCH = 9.5               # HV wells 2 um apart
# switch k: source node, drain node
SWITCHES = {0: ("VDDIO", "s1"), 1: ("s1", "s2"), 2: ("s2", "s3"), 3: ("s3", "s4"), 4: ("s4", "s5")}
SWITCH_ORDER = [4, 2, 0, 1, 3]   # left to right
M0_X = 90.35                     # m0's source pin lies under the VDDIO strap from stripe 89

# UP-SHIFTERS (one column under each switch, rows from the bottom)
SHIFTER_OFFSET = -4.5            # column's left edge from its switch's diffusion, so OUT meets the gate lead
VCCD_TAP = (0.0, 0.5)
MPI_Y = 1.1
INV_CONTACT_Y = 3.9
MNI_Y = 4.7
VSS_TAP = (6.2, 6.7)
INB_TRACK = (7.0, 7.5)
IN_TRACK = (7.8, 8.3)
MN_Y = 9.5
OUTB_TRACK = (11.8, 12.3)
OUT_TRACK = (12.6, 13.1)
MP_Y = 14.3
VDDIO_TAP = (15.32, 15.82)
WELL_ENCLOSURE = 0.4
COLUMN_WIDTH = 7.0
SHIFTER_TOP = VDDIO_TAP[1] + WELL_ENCLOSURE
WELL_SPACE = 2.0                 # 5 V n-wells on different nets
GATE_VIA = (-3.5, -3.0)          # OUT to the gate lead, between the shifter's well and the switch's

# GUARD RING
GUARD_WIDTH = 0.6
GUARD_GAP = 1.0


def stripe_x(i):
    return i * R_PITCH


def head_y(side):
    return 0.0 if side == "bottom" else TOP_HEAD


def head_link(top, first, last, side):
    y = head_y(side)
    rect(top, MET1, stripe_x(min(first, last)), y + 0.4, stripe_x(max(first, last)) + R_WIDTH, y + RES_HEAD - 0.4)


def other(side):
    return "top" if side == "bottom" else "bottom"


def walk(string):
    # joins each entry to the next, head to head where they are neighbours and by a jump otherwise, on
    # the side where the entry ends; the string enters its first stripe at the top
    groups = [group if isinstance(group, tuple) else (group,) for group in string]
    links = []
    jumps = []
    for group in groups:
        if len(group) > 1:
            links += [("bottom", min(group), max(group)), ("top", min(group), max(group))]
    side = "top"
    for previous, group in zip(groups, groups[1:]):
        side = other(side)
        if min(group) == max(previous) + 1:
            links.append((side, max(previous), min(group)))
        elif max(group) == min(previous) - 1:
            links.append((side, max(group), min(previous)))
        else:
            near = min(previous, key=lambda i: abs(i - group[0]))
            jumps.append((side, near, min(group, key=lambda i: abs(i - near))))
    return links, jumps


class Channel:
    # metal 2 tracks beside the array with metal 1 risers, from the heads on the near side and from
    # pins on the far side
    def __init__(self, edge, outward):
        self.edge = edge
        self.outward = outward
        self.ends = {}
        self.track = {}
        self.far_y = None                # where the pins on the far side start

    def add(self, net, x0, x1, y_from):
        # y_from None: a pin on the far side
        self.ends.setdefault(net, []).append((x0, x1, y_from))

    def span(self, net):
        return min(e[0] for e in self.ends[net]), max(e[1] for e in self.ends[net])

    def width(self, net):
        a, b = self.span(net)
        return b - a

    def assign(self, order):
        # first fit in the order given, so nets early in it sit nearest the array
        used = []
        for net in order:
            a, b = self.span(net)
            for k, spans in enumerate(used):
                if all(b + TRACK_SPACE <= c or d + TRACK_SPACE <= a for c, d in spans):
                    spans.append((a, b))
                    self.track[net] = k
                    break
            else:
                used.append([(a, b)])
                self.track[net] = len(used) - 1
        return len(used)

    def y(self, net):
        near = self.edge + self.outward * (TRACK_GAP + self.track[net] * TRACK_PITCH)
        far = near + self.outward * TRACK_WIDTH
        return min(near, far), max(near, far)

    def draw(self, cell):
        risers = []
        for net, ends in self.ends.items():
            y0, y1 = self.y(net)
            landed = []
            for x0, x1, y_from in ends:
                y_from = self.far_y if y_from is None else y_from
                low, high = min(y_from, y0), max(y_from, y1)
                rect(cell, MET1, x0, low, x1, high)
                # risers of one net that meet on the track from both sides share their vias
                if not any(a < x1 and x0 < b for a, b in landed):
                    via1s(cell, x0, y0, x1, y1)
                landed.append((x0, x1))
                risers.append((x0, x1, low, high, net))
            a, b = self.span(net)
            rect(cell, MET2, a, y0, b, y1)
        # risers of different nets must not touch
        for i, (a0, a1, b0, b1, net) in enumerate(risers):
            for c0, c1, d0, d1, net2 in risers[i + 1:]:
                if (net != net2 and a0 < c1 + METAL_SPACE and c0 < a1 + METAL_SPACE
                        and b0 < d1 + METAL_SPACE and d0 < b1 + METAL_SPACE):
                    raise SystemExit(f"riser clash {net} / {net2} at x {a0:.2f}")


# RESISTOR ARRAY

def draw_array(top):
    for i in range(-1, STRIPES + 1):
        res_stripe(top, stripe_x(i), 0.0, R_WIDTH, R_MARK)
    res_implants(top, stripe_x(-1), 0.0, stripe_x(STRIPES) + R_WIDTH, R_LENGTH)
    placed = sorted(i for group in STRING for i in (group if isinstance(group, tuple) else (group,)))
    if placed != list(range(STRIPES)):
        raise SystemExit("the string does not use every stripe once")

    links, jumps = walk(STRING)
    for side, first, last in links:
        head_link(top, first, last, side)
    return jumps


# SWITCH

def draw_switch(top, x0, y0):
    # two fingers in their own n-well, with an n-tap ring that the sources share; returns the well
    regions, gates = mos_row(top, x0, y0, FINGER_W, [GATE_L] * FINGERS, PSDM)

    # gates and their bar
    for gx in gates:
        rect(top, POLY, gx, y0 + GATE_BAR[0], gx + GATE_L, y0 + FINGER_W + GATE_ENDCAP)
    bar = (gates[0], y0 + GATE_BAR[0], gates[-1] + GATE_L, y0 + GATE_BAR[1])
    rect(top, POLY, *bar)
    rect(top, NPC, bar[0] - 0.1, bar[1] - 0.1, bar[2] + 0.1, bar[3] + 0.1)
    rect(top, LI, *bar)
    rect(top, MET1, *bar)
    licons(top, *bar)
    mcons(top, *bar)

    # source and drain straps
    for i, sx in enumerate(regions):
        rect(top, MET1, sx + SD_MET1[0], y0, sx + SD_MET1[1], y0 + FINGER_W)
        if i % 2:
            via1s(top, sx + SD_MET1[0], y0 + DRAIN_BAR[0], sx + SD_MET1[1], y0 + DRAIN_BAR[1])
        else:
            via1s(top, sx + SD_MET1[0], y0 + SOURCE_BAR[0], sx + SD_MET1[1], y0 + SOURCE_BAR[1])

    # n-tap ring at the source; the source bar lands on both sides
    ring = (x0 + RING[0], y0 + RING[1], x0 + RING[2], y0 + RING[3])
    well = well_ring(top, *ring, NTAP_WIDTH, NWELL_ENCLOSURE)
    rect(top, MET2, ring[0], y0 + SOURCE_BAR[0], ring[2], y0 + SOURCE_BAR[1])
    via1s(top, ring[0], y0 + SOURCE_BAR[0], ring[0] + NTAP_WIDTH, y0 + SOURCE_BAR[1])
    via1s(top, ring[2] - NTAP_WIDTH, y0 + SOURCE_BAR[0], ring[2], y0 + SOURCE_BAR[1])

    # source and drain risers on metal 2 over the ring, out to metal 1 pins
    for px, y in ((x0 + SOURCE_PIN, SOURCE_BAR[0]), (x0 + DRAIN_PIN, DRAIN_BAR[0])):
        rect(top, MET2, px, y0 + y, px + PIN_WIDTH, y0 + PIN_Y + PIN_WIDTH)
        rect(top, MET1, px, y0 + PIN_Y, px + PIN_WIDTH, y0 + PIN_Y + PIN_WIDTH)
        via1s(top, px, y0 + PIN_Y, px + PIN_WIDTH, y0 + PIN_Y + PIN_WIDTH)
    via1s(top, x0 + SOURCE_PIN, y0 + SOURCE_BAR[1], x0 + SOURCE_PIN + NTAP_WIDTH, ring[3])

    # gate out under the ring on metal 2, down to the shifter's output
    gx = x0 + GATE_LEAD
    via1s(top, gx, bar[1], gx + PIN_WIDTH, bar[3])
    rect(top, MET2, gx, y0 + GATE_VIA[0], gx + PIN_WIDTH, bar[3])
    return well


# UP-SHIFTER

def draw_shifter(top, left, base, trim_y, gate_y, k):
    # VCCD inverter (MPI under MNI on one gate), the cross-coupled stage (MN1 and MN2, MP1 and MP2 on
    # VDDIO) and OUT running up to the switch's gate lead
    def y(value):
        return base + value

    # inverter, one poly gate through MPI and MNI, contacted between them
    mpi = (y(MPI_Y), y(MPI_Y) + 2.0)
    mni = (y(MNI_Y), y(MNI_Y) + 1.0)
    for (y0, y1), implant in ((mpi, PSDM), (mni, NSDM)):
        mos_row(top, left, y0, y1 - y0, [GATE_L], implant)
    gate = left + SD_LENGTH
    rect(top, POLY, gate, mpi[0] - GATE_ENDCAP, gate + GATE_L, mni[1] + GATE_ENDCAP)
    centre = gate + GATE_L / 2
    contact = y(INV_CONTACT_Y)
    rect(top, LICON, centre - 0.085, contact - 0.085, centre + 0.085, contact + 0.085)
    rect(top, MCON, centre - 0.085, contact - 0.085, centre + 0.085, contact + 0.085)
    rect(top, LI, centre - 0.165, contact - 0.165, centre + 0.165, contact + 0.165)
    rect(top, NPC, gate - 0.1, contact - 0.185, gate + GATE_L + 0.1, contact + 0.185)
    in_bar = (centre - 0.165, centre + 0.165)
    inverter_source = (left + SD_MET1[0], left + SD_MET1[1])
    inverter_drain = (left + SD_LENGTH + GATE_L + SD_MET1[0], left + SD_LENGTH + GATE_L + SD_MET1[1])

    # TRIMk on metal 2 from the block's lower edge to the gate contact
    rect(top, MET2, gate, trim_y, gate + GATE_L, contact + 0.25)
    via1s(top, in_bar[0], contact - 0.25, in_bar[1], contact + 0.25)
    label(top, MET2, f"TRIM{k}", centre, trim_y + GUARD_WIDTH / 2)

    # cross-coupled stage, gate heads facing down
    mn = mos_chain(top, left + 3.3, y(MN_Y), 2.0, ["OUTB", "VSS", "OUT"], [("IN", GATE_L), ("INB", GATE_L)],
                   NSDM, False)
    mp = mos_chain(top, left + 0.3, y(MP_Y), 0.42, ["OUTB", "VDDIO", "OUT"], [("OUT", 2.0), ("OUTB", 2.0)],
                   PSDM, False)
    for device in (mn, mp):
        for x0, x1, _ in device["straps"]:
            rect(top, MET1, x0, device["y0"], x1, device["y1"])
    for x0, x1 in (inverter_source, inverter_drain):
        for y0, y1 in (mpi, mni):
            rect(top, MET1, x0, y0, x1, y1)
    nmos_strap = {net: (x0, x1) for x0, x1, net in mn["straps"]}
    pmos_strap = {net: (x0, x1) for x0, x1, net in mp["straps"]}
    nmos_head = {net: (x0, x1) for x0, x1, net in mn["heads"]}
    pmos_head = {net: (x0, x1) for x0, x1, net in mp["heads"]}

    # metal 1 drops onto each net's metal 2 track
    tracks = {"IN": IN_TRACK, "INB": INB_TRACK, "OUTB": OUTB_TRACK, "OUT": OUT_TRACK}
    drops = {
        "IN": [(in_bar, contact - 0.25), (nmos_head["IN"], mn["head_out"])],
        "INB": [(inverter_drain, mpi[0]), (nmos_head["INB"], mn["head_out"])],
        "OUTB": [(nmos_strap["OUTB"], mn["y1"]), (pmos_strap["OUTB"], mp["y1"]), (pmos_head["OUTB"], mp["head_out"])],
        "OUT": [(pmos_head["OUT"], mp["head_out"]), (nmos_strap["OUT"], mn["y0"])],
    }
    for net, spans in drops.items():
        t0, t1 = y(tracks[net][0]), y(tracks[net][1])
        for (x0, x1), y_from in spans:
            rect(top, MET1, x0, min(y_from, t0), x1, max(y_from, t1))
            via1s(top, x0, t0, x1, t1)
        rect(top, MET2, min(x0 for (x0, _), _ in spans) - 0.1, t0, max(x1 for (_, x1), _ in spans) + 0.1, t1)

    # OUT runs on from MN2's drain through MP2's up to the gate lead
    x0, x1 = nmos_strap["OUT"]
    rect(top, MET1, x0, mn["y0"], x1, gate_y)
    via1s(top, x0, gate_y - 0.5, x1, gate_y)

    # rails: VCCD source onto its tap, VSS sources onto the p-tap, VDDIO source onto its tap
    rect(top, MET1, inverter_source[0], y(VCCD_TAP[0]), inverter_source[1], mpi[1])
    for (x0, x1), y_from in ((inverter_source, mni[0]), (nmos_strap["VSS"], mn["y0"])):
        rect(top, MET1, x0, min(y_from, y(VSS_TAP[0])), x1, max(y_from, y(VSS_TAP[1])))
        mcons(top, x0, y(VSS_TAP[0]), x1, y(VSS_TAP[1]))
        via1s(top, x0, y(VSS_TAP[0]), x1, y(VSS_TAP[1]))
    x0, x1 = pmos_strap["VDDIO"]
    rect(top, MET1, x0, mp["y0"], x1, y(VDDIO_TAP[1]))
    mcons(top, x0, y(VDDIO_TAP[0]), x1, y(VDDIO_TAP[1]))
    via1s(top, x0, y(VDDIO_TAP[0]), x1, y(VDDIO_TAP[1]))


def draw(path):
    top = gdstk.Cell("io_divider")

    # RESISTOR ARRAY
    jumps = draw_array(top)

    # CHANNELS: jumps above and below the array, switch nodes below it
    upper = Channel(R_LENGTH, 1)
    lower = Channel(0.0, -1)
    for side, start, end in jumps:
        channel, y_from = (upper, TOP_HEAD) if side == "top" else (lower, RES_HEAD)
        net = "VTAP" if VTAP_GROUP[0] <= start <= VTAP_GROUP[1] else f"j{start}"
        for i in (start, end):
            channel.add(net, stripe_x(i), stripe_x(i) + R_WIDTH, y_from)
    jump_nets = list(lower.ends)
    for name, i in NODE_STRIPE.items():
        lower.add(name, stripe_x(i), stripe_x(i) + R_WIDTH, RES_HEAD)
    switch_x = {k: M0_X + (SWITCH_ORDER.index(k) - SWITCH_ORDER.index(0)) * SWITCH_PITCH for k in SWITCHES}
    for k, (source, drain) in SWITCHES.items():
        for node, px in ((source, switch_x[k] + SOURCE_PIN), (drain, switch_x[k] + DRAIN_PIN)):
            if node != "VDDIO":
                lower.add(node, px, px + PIN_WIDTH, None)
    tracks = lower.assign(sorted(jump_nets, key=lower.width) + sorted(NODE_STRIPE, key=lower.width))
    upper_tracks = upper.assign(sorted(upper.ends, key=upper.width))

    # SWITCHES, pins just under the lowest track
    lowest = -(TRACK_GAP + (tracks - 1) * TRACK_PITCH + TRACK_WIDTH)
    switch_y = lowest - 0.3 - PIN_Y - PIN_WIDTH
    lower.far_y = switch_y + PIN_Y
    wells = [draw_switch(top, switch_x[k], switch_y) for k in SWITCHES]
    upper.draw(top)
    lower.draw(top)

    # UP-SHIFTERS, one column under each switch, in one VCCD well and one VDDIO well
    shifter_y = switch_y + RING[1] - NWELL_ENCLOSURE - WELL_SPACE - SHIFTER_TOP
    columns = {k: switch_x[k] + SHIFTER_OFFSET for k in SWITCHES}
    band = (min(columns.values()) - 0.1, max(columns.values()) + COLUMN_WIDTH + 0.1)
    guard_y0 = shifter_y + VCCD_TAP[0] - WELL_ENCLOSURE - GUARD_GAP - GUARD_WIDTH
    for k, left in columns.items():
        draw_shifter(top, left, shifter_y, guard_y0, switch_y + GATE_VIA[1], k)

    tap_strip(top, band[0], shifter_y + VCCD_TAP[0], band[1], shifter_y + VCCD_TAP[1], NSDM)
    label(top, MET1, "VCCD", (band[0] + band[1]) / 2, shifter_y + sum(VCCD_TAP) / 2)
    rect(top, NWELL, band[0] - WELL_ENCLOSURE, shifter_y + VCCD_TAP[0] - WELL_ENCLOSURE,
         band[1] + WELL_ENCLOSURE, shifter_y + MPI_Y + 2.0 + WELL_ENCLOSURE)
    tap_strip(top, band[0], shifter_y + VSS_TAP[0], band[1], shifter_y + VSS_TAP[1], PSDM, metal=False)
    tap_strip(top, band[0], shifter_y + VDDIO_TAP[0], band[1], shifter_y + VDDIO_TAP[1], NSDM, metal=False)
    rect(top, MET2, band[0], shifter_y + VDDIO_TAP[0], band[1], shifter_y + VDDIO_TAP[1])
    rect(top, NWELL, band[0] - WELL_ENCLOSURE, shifter_y + MP_Y - 0.5,
         band[1] + WELL_ENCLOSURE, shifter_y + VDDIO_TAP[1] + WELL_ENCLOSURE)

    # thick-oxide marker over the switches and shifters, clear of the guard ring
    hvi_x0 = min(band[0] - WELL_ENCLOSURE, min(well[0] for well in wells))
    hvi_x1 = max(band[1] + WELL_ENCLOSURE, max(well[2] for well in wells))
    rect(top, HVI, hvi_x0, shifter_y + VCCD_TAP[0] - WELL_ENCLOSURE, hvi_x1, max(well[3] for well in wells))

    # VDDIO, metal 3 from the upper head of stripe 89 down over m0's source pin to the shifters' rail
    strap_x = switch_x[0] + SOURCE_PIN
    head = (stripe_x(VDDIO_STRIPE), TOP_HEAD, stripe_x(VDDIO_STRIPE) + R_WIDTH, R_LENGTH)
    rect(top, MET2, *head)
    via1s(top, *head)
    via2s(top, *head)
    rect(top, MET3, strap_x, shifter_y + VDDIO_TAP[0], strap_x + PIN_WIDTH, R_LENGTH)
    via2s(top, strap_x, switch_y + PIN_Y, strap_x + PIN_WIDTH, switch_y + PIN_Y + PIN_WIDTH)
    via2s(top, strap_x, shifter_y + VDDIO_TAP[0], strap_x + PIN_WIDTH, shifter_y + VDDIO_TAP[1])
    label(top, MET3, "VDDIO", strap_x + PIN_WIDTH / 2, R_LENGTH / 2)

    # VTAP, the upper heads of the last fixed group
    label(top, MET1, "VTAP", (stripe_x(VTAP_GROUP[0]) + stripe_x(VTAP_GROUP[1]) + R_WIDTH) / 2,
          TOP_HEAD + RES_HEAD / 2)

    # GUARD RING
    guard_x0 = stripe_x(-1) - 0.2 - GUARD_GAP - GUARD_WIDTH
    guard_x1 = stripe_x(STRIPES) + R_WIDTH + 0.2 + GUARD_GAP + GUARD_WIDTH
    upper_edge = R_LENGTH + TRACK_GAP + (upper_tracks - 1) * TRACK_PITCH + TRACK_WIDTH
    guard_y1 = upper_edge + GUARD_GAP + GUARD_WIDTH
    tap_ring(top, guard_x0, guard_y0, guard_x1, guard_y1, GUARD_WIDTH, PSDM)
    label(top, MET1, "VSS", guard_x1 - GUARD_WIDTH / 2, R_LENGTH / 2)

    # dummies onto the ring's sides, the bottom string's last group up to its top side
    middle = snap(R_LENGTH / 2)
    for i in (-1, STRIPES):
        rect(top, MET1, stripe_x(i), 0.0, stripe_x(i) + R_WIDTH, R_LENGTH)
    rect(top, MET1, guard_x0, middle - 0.5, stripe_x(-1) + R_WIDTH, middle + 0.5)
    rect(top, MET1, stripe_x(STRIPES), middle - 0.5, guard_x1, middle + 0.5)
    rect(top, MET1, stripe_x(VSS_GROUP[0]), TOP_HEAD, stripe_x(VSS_GROUP[0]) + R_WIDTH, guard_y1)

    # shifters' VSS rail out to the ring's sides
    rect(top, MET2, guard_x0, shifter_y + VSS_TAP[0], guard_x1, shifter_y + VSS_TAP[1])
    for x in (guard_x0, guard_x1 - GUARD_WIDTH):
        via1s(top, x, shifter_y + VSS_TAP[0], x + GUARD_WIDTH, shifter_y + VSS_TAP[1])

    write([top], "io_divider", path)
    box = top.bounding_box()
    print(f"io_divider {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/io_divider.gds")
