import sys

import gdstk

from kit import (LI, MET1, MET2, MET3, NPC, POLY, PSDM, RES_HEAD, RES_MARK_OVERLAP, SD_LENGTH, SD_MET1, label,
                 licons, mcons, mos_row, rect, res_implants, res_stripe, snap, tap_ring, via1s, via2s,
                 well_ring, write)

# RESISTOR ARRAY (res_high_po w 0.69 l 19, one row of vertical stripes)
R_WIDTH = 0.69
R_MARK = 19.0                    # the polyres marker is the extracted l
R_LENGTH = R_MARK - 2 * RES_MARK_OVERLAP + 2 * RES_HEAD
R_PITCH = 1.0
TOP_HEAD = R_LENGTH - RES_HEAD

# Bottom (B) and top (T) runs from left to right, one dummy at each end. The run lengths put the
# centroid of the 54 top stripes on that of the 120 bottom stripes, at stripe 86.5.
RUNS = [("B", 23), ("T", 15), ("B", 30), ("T", 16), ("B", 36), ("T", 23), ("B", 31)]
STRIPES = sum(count for _, count in RUNS)

# Series order of each string; a tuple is a group of stripes in parallel
TOP_STRING = list(range(23, 38)) + list(range(68, 84)) + list(range(120, 141)) + [(141, 142)]
BOTTOM_STRING = list(range(143, 174)) + list(range(119, 83, -1)) + list(range(67, 37, -1)) + list(range(22, -1, -1))

# SWITCHES (pfet_g5v0d10v5, six fingers of W 10 L 0.5 each)
FINGERS = 6
FINGER_W = 10.0
GATE_L = 0.5
GATE_ENDCAP = 0.3
GATE_BAR = (-0.8, -0.3)          # poly bar joining the gates below the diffusion
SOURCE_BAR = (1.0, 4.0)          # metal 2 across the fingers, each bar with cuts on its own straps
DRAIN_BAR = (6.0, 9.0)
DIFF_LENGTH = FINGERS * GATE_L + (FINGERS + 1) * SD_LENGTH
RING = (-1.5, -2.1, DIFF_LENGTH + 1.5, 11.6)   # outer edge of the n-tap ring
NTAP_WIDTH = 0.6
NWELL_ENCLOSURE = 0.4
PIN_WIDTH = 1.0
SOURCE_PIN = -1.5                # risers over the ring's left side and the drain bar
DRAIN_PIN = 6.0
PIN_Y = RING[3] + 0.35           # metal 1 pins start above the ring
SWITCH_X = [6.0, 21.1, 36.2, 51.3, 70.7]       # diffusion's left edge; HV wells 2 um apart
SWITCH_Y = -17.55

# SWITCH NODES (metal 2 tracks below the array, metal 1 risers)
TRACK_WIDTH = 1.0
TRACK_Y = {1: -1.6, 2: -3.0, 3: -4.4}           # lower edge of each track level
# node: track level, stripes whose bottom head it takes, switches it is the drain of, the source of
NODES = {
    "s1": (2, [23], [0], [1]),
    "s2": (1, [25], [1], [2]),
    "s3": (2, [29], [2], [3]),
    "s4": (3, [37, 68], [3], [4]),
    "s5": (1, [83, 120], [4], []),
}
VTAP_STRIPES = (141, 143)
VSS_STRIPE = 0
VCCD_STRIPE = 23
VCCD_Y = -4.4                    # metal 3 run from the array over to m0, clear of the node tracks

# GUARD RING
JUMPER_GAP = 0.4
JUMPER_WIDTH = 0.6
GUARD_WIDTH = 0.6
GUARD_GAP = 1.0


def stripe_x(i):
    return i * R_PITCH


def head_y(side):
    return 0.0 if side == "bottom" else TOP_HEAD


def head_link(top, first, last, side):
    y = head_y(side)
    rect(top, MET1, stripe_x(min(first, last)), y + 0.4, stripe_x(max(first, last)) + R_WIDTH, y + RES_HEAD - 0.4)


def wire_string(top, string, side):
    # links neighbouring stripes head to head; returns the jumps between runs as (side, from, to)
    jumps = []
    groups = [group if isinstance(group, tuple) else (group,) for group in string]
    for group in groups:
        if len(group) > 1:
            head_link(top, group[0], group[-1], "bottom")
            head_link(top, group[0], group[-1], "top")
    for previous, group in zip(groups, groups[1:]):
        side = "top" if side == "bottom" else "bottom"
        if min(group) == max(previous) + 1:
            head_link(top, max(previous), min(group), side)
        elif max(group) == min(previous) - 1:
            head_link(top, min(previous), max(group), side)
        else:
            jumps.append((side, previous[-1], group[0]))
    return jumps


def draw_array(top):
    for i in range(-1, STRIPES + 1):
        res_stripe(top, stripe_x(i), 0.0, R_WIDTH, R_MARK)
    res_implants(top, stripe_x(-1), 0.0, stripe_x(STRIPES) + R_WIDTH, R_LENGTH)

    # top string enters at the top of its first stripe, the bottom string at the bottom of its first
    jumps = wire_string(top, TOP_STRING, "top")
    jumps += wire_string(top, BOTTOM_STRING, "bottom")

    # jumps of the bottom string over the top runs, on metal 1 above the array
    y0 = R_LENGTH + JUMPER_GAP
    for side, start, end in jumps:
        if side != "top":
            continue
        for i in (start, end):
            rect(top, MET1, stripe_x(i), TOP_HEAD, stripe_x(i) + R_WIDTH, y0 + JUMPER_WIDTH)
        rect(top, MET1, stripe_x(min(start, end)), y0, stripe_x(max(start, end)) + R_WIDTH, y0 + JUMPER_WIDTH)

    # dummies, with the bottom string's last head, at VSS
    for i in (-1, STRIPES):
        rect(top, MET1, stripe_x(i), 0.0, stripe_x(i) + R_WIDTH, R_LENGTH)
    head_link(top, -1, VSS_STRIPE, "bottom")

    # VTAP, the half unit's lower heads and the bottom string's first
    head_link(top, *VTAP_STRIPES, "bottom")
    label(top, MET1, "VTAP", (stripe_x(VTAP_STRIPES[0]) + stripe_x(VTAP_STRIPES[1]) + R_WIDTH) / 2, RES_HEAD / 2)
    return y0 + JUMPER_WIDTH


def draw_switch(top, x0, y0):
    # PMOS finger row in its own n-well, with an n-tap ring that the sources share; returns the well
    # and the top corner of the gate lead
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

    # source and drain straps, each set onto its own metal 2 bar
    for i, sx in enumerate(regions):
        low, high = DRAIN_BAR if i % 2 else SOURCE_BAR
        rect(top, MET1, sx + SD_MET1[0], y0, sx + SD_MET1[1], y0 + FINGER_W)
        via1s(top, sx + SD_MET1[0], y0 + low, sx + SD_MET1[1], y0 + high)
    drain_x0 = x0 + (GATE_L + SD_LENGTH) + SD_MET1[0]
    drain_x1 = x0 + (FINGERS - 1) * (GATE_L + SD_LENGTH) + SD_MET1[1]
    rect(top, MET2, drain_x0, y0 + DRAIN_BAR[0], drain_x1, y0 + DRAIN_BAR[1])

    # n-tap ring at the source; the source bar lands on both sides
    ring = (x0 + RING[0], y0 + RING[1], x0 + RING[2], y0 + RING[3])
    well = well_ring(top, *ring, NTAP_WIDTH, NWELL_ENCLOSURE)
    rect(top, MET2, ring[0], y0 + SOURCE_BAR[0], ring[2], y0 + SOURCE_BAR[1])
    via1s(top, ring[0], y0 + SOURCE_BAR[0], ring[0] + NTAP_WIDTH, y0 + SOURCE_BAR[1])
    via1s(top, ring[2] - NTAP_WIDTH, y0 + SOURCE_BAR[0], ring[2], y0 + SOURCE_BAR[1])

    # source and drain risers on metal 2 over the ring, out to metal 1 pins
    for px, y in ((x0 + SOURCE_PIN, SOURCE_BAR[0]), (x0 + DRAIN_PIN, DRAIN_BAR[0])):
        rect(top, MET2, px, y0 + y, px + PIN_WIDTH, y0 + PIN_Y + PIN_WIDTH)
        via1s(top, px, y0 + PIN_Y, px + PIN_WIDTH, y0 + PIN_Y + PIN_WIDTH)
    via1s(top, x0 + SOURCE_PIN, y0 + SOURCE_BAR[1], x0 + SOURCE_PIN + NTAP_WIDTH, ring[3])

    # gate out under the ring on metal 2
    gx = x0 + DIFF_LENGTH / 2 - PIN_WIDTH / 2
    via1s(top, gx, bar[1], gx + PIN_WIDTH, bar[3])
    return well, (gx, bar[3])


def draw(path):
    top = gdstk.Cell("trim_divider")

    # RESISTOR ARRAY
    array_top = draw_array(top)

    # SWITCHES
    wells = []
    gate_leads = []
    for k, x0 in enumerate(SWITCH_X):
        well, lead = draw_switch(top, x0, SWITCH_Y)
        wells.append(well)
        gate_leads.append(lead)

    # SWITCH NODES
    for name, (level, stripes, drains, sources) in NODES.items():
        y0 = TRACK_Y[level]
        y1 = y0 + TRACK_WIDTH
        risers = [stripe_x(i) for i in stripes]
        for i in stripes:
            rect(top, MET1, stripe_x(i), y0, stripe_x(i) + R_WIDTH, RES_HEAD)
            via1s(top, stripe_x(i), y0, stripe_x(i) + R_WIDTH, y1)
        for k in drains + sources:
            px = SWITCH_X[k] + (DRAIN_PIN if k in drains else SOURCE_PIN)
            rect(top, MET1, px, SWITCH_Y + PIN_Y, px + PIN_WIDTH, y1)
            via1s(top, px, y0, px + PIN_WIDTH, y1)
            risers.append(px)
        rect(top, MET2, min(risers), y0, max(risers) + PIN_WIDTH, y1)

    # GUARD RING
    guard_x0 = stripe_x(-1) - 0.2 - GUARD_GAP - GUARD_WIDTH
    guard_x1 = stripe_x(STRIPES) + R_WIDTH + 0.2 + GUARD_GAP + GUARD_WIDTH
    guard_y0 = min(well[1] for well in wells) - GUARD_GAP - GUARD_WIDTH
    guard_y1 = array_top + GUARD_GAP + GUARD_WIDTH

    # VCCD
    # Metal 3 leaves the top head of stripe 23 upwards and runs round the array's left end
    # down to m0's pin, so that no stripe but the dummies has metal over its body.
    vx = stripe_x(VCCD_STRIPE) + R_WIDTH / 2
    rect(top, MET2, stripe_x(VCCD_STRIPE), TOP_HEAD, stripe_x(VCCD_STRIPE) + R_WIDTH, R_LENGTH)
    via1s(top, stripe_x(VCCD_STRIPE), TOP_HEAD, stripe_x(VCCD_STRIPE) + R_WIDTH, R_LENGTH)
    via2s(top, stripe_x(VCCD_STRIPE), TOP_HEAD, stripe_x(VCCD_STRIPE) + R_WIDTH, R_LENGTH)
    px = SWITCH_X[0] + SOURCE_PIN
    pad = (px, SWITCH_Y + PIN_Y, px + PIN_WIDTH, SWITCH_Y + PIN_Y + PIN_WIDTH)
    rect(top, MET1, *pad)            # m0's pin stays a pad under the VCCD stack
    via2s(top, *pad)
    run_y = array_top                # between the jumpers and the guard ring
    rect(top, MET3, vx - 0.5, TOP_HEAD, vx + 0.5, run_y + 1.0)
    rect(top, MET3, guard_x0, run_y, vx + 0.5, run_y + 1.0)
    rect(top, MET3, guard_x0, VCCD_Y, guard_x0 + 1.0, run_y + 1.0)
    rect(top, MET3, guard_x0, VCCD_Y, pad[2], VCCD_Y + 1.0)
    rect(top, MET3, pad[0], pad[1], pad[2], VCCD_Y + 1.0)
    label(top, MET3, "VCCD", guard_x0 + 0.5, R_LENGTH / 2)
    tap_ring(top, guard_x0, guard_y0, guard_x1, guard_y1, GUARD_WIDTH, PSDM)
    label(top, MET1, "VSS", guard_x1 - GUARD_WIDTH / 2, R_LENGTH / 2)

    # dummy strips onto the ring's sides
    middle = snap(R_LENGTH / 2)
    rect(top, MET1, guard_x0, middle - 0.5, stripe_x(-1) + R_WIDTH, middle + 0.5)
    rect(top, MET1, stripe_x(STRIPES), middle - 0.5, guard_x1, middle + 0.5)

    # TRIM gates out to the block's lower edge
    for k, (gx, y) in enumerate(gate_leads):
        rect(top, MET2, gx, guard_y0, gx + PIN_WIDTH, y)
        label(top, MET2, f"TRIM{k}", gx + PIN_WIDTH / 2, guard_y0 + GUARD_WIDTH / 2)

    write([top], "trim_divider", path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/trim_divider.gds")
