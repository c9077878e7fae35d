import sys

import gdstk

from kit import (MET1, MET2, MET3, PSDM, RES_HEAD, RES_MARK_OVERLAP, RES_RPM_ENCLOSURE, cut_array, label, rect,
                 res_implants, res_stripe, snap, tap_ring, via1s, via2s, write)

# LAYERS OF THE MIM
CAPM = (89, 44)
VIA3 = (70, 44)
MET4 = (71, 20)

# R2 (res_high_po w 1.41 l 10.6, R1's unit stripe at R1's pitch)
R_WIDTH = 1.41
R_MARK = 10.6                    # the polyres marker is the extracted l
R_LENGTH = R_MARK - 2 * RES_MARK_OVERLAP + 2 * RES_HEAD
R_PITCH = 2.5
ROW_UNITS = 21                   # an odd count, so each row leaves at the head facing the next row
ROWS = 2
ROW_GAP = 1.2                    # poly to poly between the rows

# HOLD MIM (cap_mim_m3_1, w = l = 66.8)
CAP_SIDE = 66.8
TOP_PLATE_INSET = 0.195
# Metal 4 lands on the capm along its lower edge only. Magic counts metal 4 over the bottom plate as
# wiring to VSS even under the capm that shields it (0.39 pF for a full sheet). The kit's model already
# holds that capacitance, and the extra load slowed VREF's start-up in the extracted monitor.
TOP_BAR = 2.0
BOTTOM_PLATE_MARGIN = 0.2
VIA3_SIZE = 0.2
VIA3_SPACE = 0.2
# The VR pad's metal 3 must keep 1.2 um from the bottom plate and 1.34 um from the capm edge.
CAP_TO_HEADS = 1.5

# GUARD RING
GUARD_WIDTH = 0.6
GUARD_GAP = 1.0
CAP_TO_GUARD = 0.6


def stripe_x(x0, column):
    return x0 + column * R_PITCH


def draw_rows(top, x0, strap_y):
    # Row 1 (upper) runs from VR to the right and row 0 back to VQ3. The first and last columns are
    # dummies, whose metal 1 strips run down to strap_y on the guard ring.
    columns = ROW_UNITS + 2
    heads = {}
    for row in range(ROWS):
        y0 = row * (R_LENGTH + ROW_GAP)
        for column in range(columns):
            heads[(row, column)] = res_stripe(top, stripe_x(x0, column), y0, R_WIDTH, R_MARK)
    top_y = (ROWS - 1) * (R_LENGTH + ROW_GAP) + R_LENGTH
    res_implants(top, x0, 0.0, stripe_x(x0, columns - 1) + R_WIDTH, top_y)

    def link(row, first, second, end):
        y = heads[(row, first)][end]
        rect(top, MET1, stripe_x(x0, first), y + 0.4, stripe_x(x0, second) + R_WIDTH, y + RES_HEAD - 0.4)

    # series links, alternating heads, row 0 out of step with row 1
    for row in range(ROWS):
        for column in range(1, ROW_UNITS):
            link(row, column, column + 1, (column + row) % 2)

    # row 1's last unit down to row 0's
    x = stripe_x(x0, ROW_UNITS)
    rect(top, MET1, x, heads[(0, ROW_UNITS)][1] + 0.4, x + R_WIDTH, heads[(1, ROW_UNITS)][0] + RES_HEAD - 0.4)

    # dummies of both rows on one metal 1 strip a side
    for column in (0, columns - 1):
        x = stripe_x(x0, column)
        rect(top, MET1, x, strap_y, x + R_WIDTH, top_y)
    return heads, top_y


def draw_mim(top, x0, y0):
    # capm and the metal 4 bar of its top plate, inset as in the kit's cell, with a via 3 field
    rect(top, CAPM, x0, y0, x0 + CAP_SIDE, y0 + CAP_SIDE)
    bar_y = y0 + TOP_PLATE_INSET
    bar = (x0 + TOP_PLATE_INSET, bar_y, x0 + CAP_SIDE - TOP_PLATE_INSET, bar_y + TOP_BAR)
    rect(top, MET4, *bar)
    cut_array(top, VIA3, *bar, VIA3_SIZE, VIA3_SPACE, 0.1)
    return bar


def draw(path):
    top = gdstk.Cell("vref_string")

    # R2 (centred under the MIM)
    ring_inner = -RES_RPM_ENCLOSURE - GUARD_GAP
    cap_x0 = ring_inner + CAP_TO_GUARD
    row_width = (ROW_UNITS + 1) * R_PITCH + R_WIDTH
    r_x0 = snap(cap_x0 + (CAP_SIDE - row_width) / 2)
    heads, rows_top = draw_rows(top, r_x0, ring_inner - GUARD_WIDTH / 2)

    # HOLD MIM
    cap_y0 = snap(rows_top + CAP_TO_HEADS)
    bar = draw_mim(top, cap_x0, cap_y0)

    # GUARD RING
    guard_x0 = ring_inner - GUARD_WIDTH
    guard_x1 = cap_x0 + CAP_SIDE + CAP_TO_GUARD + GUARD_WIDTH
    guard_y0 = ring_inner - GUARD_WIDTH
    guard_y1 = cap_y0 + CAP_SIDE + CAP_TO_GUARD + GUARD_WIDTH
    tap_ring(top, guard_x0, guard_y0, guard_x1, guard_y1, GUARD_WIDTH, PSDM)
    label(top, MET1, "VSS", (guard_x0 + guard_x1) / 2, guard_y0 + GUARD_WIDTH / 2)

    # bottom plate out over the ring's top and sides, and down onto it at VSS
    bottom = cap_y0 - BOTTOM_PLATE_MARGIN
    rect(top, MET3, guard_x0, bottom, guard_x1, guard_y1)
    sides = [(guard_x0, bottom, guard_x0 + GUARD_WIDTH, guard_y1 - GUARD_WIDTH),
             (guard_x1 - GUARD_WIDTH, bottom, guard_x1, guard_y1 - GUARD_WIDTH),
             (guard_x0, guard_y1 - GUARD_WIDTH, guard_x1, guard_y1)]
    for side in sides:
        rect(top, MET2, *side)
        via1s(top, *side)
        via2s(top, *side)

    # VR, from unit 1's top head straight up to the top plate's bar
    x = stripe_x(r_x0, 1)
    head = heads[(1, 1)][1]
    pad = (x, head, x + R_WIDTH, head + RES_HEAD)
    rect(top, MET2, *pad)
    rect(top, MET3, *pad)
    via1s(top, *pad)
    via2s(top, *pad)
    cut_array(top, VIA3, *pad, VIA3_SIZE, VIA3_SPACE, 0.1)
    rect(top, MET4, pad[0], pad[1], pad[2], bar[1])
    label(top, MET3, "VR", x + R_WIDTH / 2, head + RES_HEAD / 2)

    # VQ3, row 0's unit 1 at its bottom head
    label(top, MET1, "VQ3", x + R_WIDTH / 2, heads[(0, 1)][0] + RES_HEAD / 2)

    write([top], "vref_string", path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/vref_string.gds")
