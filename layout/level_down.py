import sys

import gdstk

from kit import (HVI, HVI_ENCLOSURE, LI, LICON, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, SD_LENGTH,
                 SD_MET1, label, mos_row, rect, tap_ring, tap_strip, via1s, write)

# 5 V FINGERS (pfet and nfet_g5v0d10v5, L 0.5)
GATE_L = 0.5
PITCH = SD_LENGTH + GATE_L
GATE_ENDCAP = 0.3
IMPLANT_ENCLOSURE = 0.125
P_WIDTH = 2.0                    # every PMOS is 1, 2 or 4 fingers of W 2
N_WIDTH = 1.0                    # every NMOS is 1, 2 or 4 fingers of W 1

# Inverters A, B, C, E, D share one diffusion in each row, with sources shared between
# neighbours. Region nets ("S" is the rail) and gate nets, left to right.
REGIONS = ["NA", "S", "NB", "S", "BOD", "S", "BOD", "S", "RDY", "S", "RDY", "S", "RA"]
GATES = ["GOOD_A", "NA", "NA", "NB", "NB", "NB", "NB", "RA", "RA", "RA", "RA", "READY"]

# GAP BETWEEN THE ROWS (gate contacts and two metal 2 tracks)
ROW_GAP = 1.6
GATE_BAR = (0.3, 1.3)            # metal 1 over each gate contact, from the NMOS diffusion's top
CONTACT_HALF = 0.085
LI_HALF = 0.165
BAR_HALF = 0.15
TRACKS = {"low": (0.35, 0.65), "high": (0.95, 1.25)}
TRACK_OF = {"GOOD_A": "low", "NB": "low", "RA": "low",
            "NA": "high", "BOD": "high", "RDY": "high", "READY": "high"}
TRACK_OVERHANG = 0.2
PORTS = ["GOOD_A", "READY", "BOD", "RDY"]
PIN_EDGE = {"GOOD_A": "left", "READY": "right"}    # inputs run out over the guard ring

# WELL, TAP AND GUARD RING
NTAP_GAP = 0.6
NTAP_WIDTH = 0.5
NWELL_ENCLOSURE = 0.4
GUARD_WIDTH = 0.6
WELL_TO_GUARD = 1.0
NMOS_TO_GUARD = 0.8


def finger_row(cell, x0, y0, width, fingers, implant):
    # fingers on one diffusion, neighbours sharing a source or drain region
    return mos_row(cell, x0, y0, width, [GATE_L] * fingers, implant)


def gate_stripes(cell, gates, y0, y1):
    # vertical poly through both rows, with end caps
    for x in gates:
        rect(cell, POLY, x, y0 - GATE_ENDCAP, x + GATE_L, y1 + GATE_ENDCAP)


def gate_contact(cell, x, y, bar_y0, bar_y1):
    # one licon on the 0.5 um gate, lifted to a vertical metal 1 bar
    centre = x + GATE_L / 2
    rect(cell, LICON, centre - CONTACT_HALF, y - CONTACT_HALF, centre + CONTACT_HALF, y + CONTACT_HALF)
    rect(cell, LI, centre - LI_HALF, y - LI_HALF, centre + LI_HALF, y + LI_HALF)
    rect(cell, MCON, centre - CONTACT_HALF, y - CONTACT_HALF, centre + CONTACT_HALF, y + CONTACT_HALF)
    rect(cell, MET1, centre - BAR_HALF, bar_y0, centre + BAR_HALF, bar_y1)


def npc_strip(cell, x0, x1, y):
    # one nitride opening over a row of gate contacts
    rect(cell, NPC, x0, y - CONTACT_HALF - 0.1, x1, y + CONTACT_HALF + 0.1)


def sd_metal(cell, x, y0, y1):
    rect(cell, MET1, x + SD_MET1[0], y0, x + SD_MET1[1], y1)


def nwell_with_tap(cell, x0, diff_y0, x1, tap_y0):
    # n-tap strip above a PMOS row, and the n-well round both
    tap_strip(cell, x0, tap_y0, x1, tap_y0 + NTAP_WIDTH, NSDM)
    well = (x0 - NWELL_ENCLOSURE, diff_y0 - NWELL_ENCLOSURE, x1 + NWELL_ENCLOSURE, tap_y0 + NTAP_WIDTH + NWELL_ENCLOSURE)
    rect(cell, NWELL, *well)
    return well


def draw(path):
    top = gdstk.Cell("level_down")
    fingers = len(GATES)

    # ROWS
    n_y0 = 0.0
    n_y1 = n_y0 + N_WIDTH
    p_y0 = n_y1 + ROW_GAP
    p_y1 = p_y0 + P_WIDTH
    regions, gates = finger_row(top, 0.0, n_y0, N_WIDTH, fingers, NSDM)
    finger_row(top, 0.0, p_y0, P_WIDTH, fingers, PSDM)
    gate_stripes(top, gates, n_y0, p_y1)
    row_end = regions[-1] + SD_LENGTH

    # WELL AND GUARD RING
    tap_y0 = p_y1 + NTAP_GAP
    well = nwell_with_tap(top, 0.0, p_y0, row_end, tap_y0)
    label(top, MET1, "VCCD", row_end / 2, tap_y0 + NTAP_WIDTH / 2)
    guard = (well[0] - WELL_TO_GUARD - GUARD_WIDTH, n_y0 - NMOS_TO_GUARD - GUARD_WIDTH,
             well[2] + WELL_TO_GUARD + GUARD_WIDTH, well[3] + WELL_TO_GUARD + GUARD_WIDTH)
    tap_ring(top, *guard, GUARD_WIDTH, PSDM)
    # The thick-oxide marker covers the guard ring as well, because the NMOS row needs it and a
    # tap must not straddle its edge; it reaches the kit's least enclosure past the ring.
    rect(top, HVI, guard[0] - HVI_ENCLOSURE, guard[1] - HVI_ENCLOSURE,
         guard[2] + HVI_ENCLOSURE, guard[3] + HVI_ENCLOSURE)
    label(top, MET1, "VSS", row_end / 2, guard[1] + GUARD_WIDTH / 2)

    # SOURCES TO THE RAILS, DRAINS ACROSS THE GAP
    for x, net in zip(regions, REGIONS):
        if net == "S":
            sd_metal(top, x, guard[1] + GUARD_WIDTH / 2, n_y1)
            sd_metal(top, x, p_y0, tap_y0 + NTAP_WIDTH / 2)
        else:
            sd_metal(top, x, n_y0, p_y1)

    # GATE CONTACTS
    contact_y = n_y1 + ROW_GAP / 2
    bar_y0, bar_y1 = n_y1 + GATE_BAR[0], n_y1 + GATE_BAR[1]
    for x in gates:
        gate_contact(top, x, contact_y, bar_y0, bar_y1)
    npc_strip(top, gates[0] - 0.3, gates[-1] + GATE_L + 0.3, contact_y)

    # NETS ON METAL 2 TRACKS
    drops = {}
    for x, net in zip(regions, REGIONS):
        if net != "S":
            drops.setdefault(net, []).append((x + SD_MET1[0], x + SD_MET1[1]))
    for x, net in zip(gates, GATES):
        centre = x + GATE_L / 2
        drops.setdefault(net, []).append((centre - BAR_HALF, centre + BAR_HALF))
    for net, spans in drops.items():
        low, high = TRACKS[TRACK_OF[net]]
        y0, y1 = n_y1 + low, n_y1 + high
        for x0, x1 in spans:
            via1s(top, x0, y0, x1, y1)
        left = min(x0 for x0, _ in spans) - TRACK_OVERHANG
        right = max(x1 for _, x1 in spans) + TRACK_OVERHANG
        if PIN_EDGE.get(net) == "left":
            left = guard[0]
        elif PIN_EDGE.get(net) == "right":
            right = guard[2]
        rect(top, MET2, left, y0, right, y1)
        if net in PORTS:
            label(top, MET2, net, (left + right) / 2, (y0 + y1) / 2)

    write([top], "level_down", path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/level_down.gds")
