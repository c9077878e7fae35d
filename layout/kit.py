import os

import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
HVI = (75, 20)
POLY = (66, 20)
POLYRES = (66, 13)
RPM = (86, 20)
NPC = (95, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds")
GRID = 0.005

# CUTS (size, space, enclosure)
LICON_SIZE = 0.17
LICON_SPACE = 0.17
MCON_SIZE = 0.17
MCON_SPACE = 0.19
VIA1_SIZE = 0.15
VIA1_SPACE = 0.17
VIA1_ENCLOSURE = 0.085
VIA2_SIZE = 0.2
VIA2_SPACE = 0.2
VIA2_ENCLOSURE = 0.085

# THICK-OXIDE MARKER
HVI_ENCLOSURE = 0.18             # least enclosure of a diffusion or tap by hvi (hvdifftap.22)

# SOURCE AND DRAIN STRAPS (on a 0.9 um contacted diffusion)
SD_LENGTH = 0.9
SD_LI = (0.285, 0.615)
SD_MET1 = (0.25, 0.65)

# RES_HIGH_PO HEADS (0.19 x 2.0 um contact slots)
RES_HEAD = 2.16
RES_SLOT = 0.19
RES_SLOT_SPACE = 0.52
RES_SLOT_ENCLOSURE = 0.08
RES_MARK_OVERLAP = 0.08          # the polyres marker runs into each head; its length is the extracted l
RES_RPM_ENCLOSURE = 0.2
RES_PSDM_ENCLOSURE = 0.11
RES_NPC_ENCLOSURE = 0.095


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def cut_array(cell, layer, x0, y0, x1, y1, size, space, margin):
    pitch = size + space
    columns = max(1, int((x1 - x0 - 2 * margin + space) / pitch + 1e-6))
    rows = max(1, int((y1 - y0 - 2 * margin + space) / pitch + 1e-6))
    start_x = snap((x0 + x1 - columns * pitch + space) / 2)
    start_y = snap((y0 + y1 - rows * pitch + space) / 2)
    for i in range(columns):
        for j in range(rows):
            rect(cell, layer, start_x + i * pitch, start_y + j * pitch,
                 start_x + i * pitch + size, start_y + j * pitch + size)


def licons(cell, x0, y0, x1, y1, margin=0.08):
    cut_array(cell, LICON, x0, y0, x1, y1, LICON_SIZE, LICON_SPACE, margin)


def mcons(cell, x0, y0, x1, y1, margin=0.08):
    cut_array(cell, MCON, x0, y0, x1, y1, MCON_SIZE, MCON_SPACE, margin)


def via1s(cell, x0, y0, x1, y1):
    cut_array(cell, VIA1, x0, y0, x1, y1, VIA1_SIZE, VIA1_SPACE, VIA1_ENCLOSURE)


def via2s(cell, x0, y0, x1, y1):
    cut_array(cell, VIA2, x0, y0, x1, y1, VIA2_SIZE, VIA2_SPACE, VIA2_ENCLOSURE)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# CONTACTS

def sd_strap(cell, x, y0, y1):
    # li with its contacts down the middle of a 0.9 um source or drain region starting at x
    low, high = min(y0, y1), max(y0, y1)
    rect(cell, LI, x + SD_LI[0], low, x + SD_LI[1], high)
    licons(cell, x + SD_LI[0], low, x + SD_LI[1], high, margin=0.12)
    mcons(cell, x + SD_LI[0], low, x + SD_LI[1], high, margin=0.12)


def poly_contact(cell, x0, x1, y_out, y_in, metal=True):
    # gate head from y_out (away from the channel) to y_in (towards it); a gate under 0.73 um
    # keeps a 0.33 um pad of li and metal 1 centred on it
    centre = (x0 + x1) / 2
    half = max(x1 - x0 - 0.4, 0.33) / 2
    npc_half = max((x1 - x0) / 2 - 0.1, 0.2)
    sign = 1 if y_in > y_out else -1
    low, high = min(y_out, y_in), max(y_out, y_in)
    rect(cell, NPC, centre - npc_half, y_out - sign * 0.1, centre + npc_half, y_in + sign * 0.12)
    rect(cell, LI, centre - half, low, centre + half, high)
    licons(cell, centre - half, low, centre + half, high)
    if metal:
        mcons(cell, centre - half, low, centre + half, high)
        rect(cell, MET1, centre - half, low, centre + half, high)
    return centre


def mos_row(cell, x0, y0, width, gate_lengths, implant):
    # one diffusion with its implant and gates of the given lengths between contacted regions, a
    # strap in every region; returns the regions' and the gates' left edges. Every block's MOS
    # rows are drawn on this, whatever their gates' contacts.
    regions = []
    gates = []
    x = x0
    for k in range(len(gate_lengths) + 1):
        regions.append(x)
        x += SD_LENGTH
        if k < len(gate_lengths):
            gates.append(x)
            x += gate_lengths[k]
    rect(cell, DIFF, x0, y0, x, y0 + width)
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x + 0.125, y0 + width + 0.125)
    for region in regions:
        sd_strap(cell, region, y0, y0 + width)
    return regions, gates


def mos_chain(cell, x0, y0, width, terminals, gates, implant, heads_up, head_drop=1.2, endcap=0.25,
              landing_half=None):
    # a row whose every gate has a head on the side that heads_up names; returns the straps' and
    # heads' metal 1 spans with their nets, each head's span at most landing_half either side
    if len(terminals) != len(gates) + 1:
        raise ValueError(f"{len(terminals)} terminals for {len(gates)} gates")
    regions, gate_x = mos_row(cell, x0, y0, width, [length for _, length in gates], implant)
    if heads_up:
        y_out, y_in, y_end = y0 + width + head_drop, y0 + width + head_drop - 0.33, y0 - endcap
    else:
        y_out, y_in, y_end = y0 - head_drop, y0 - head_drop + 0.33, y0 + width + endcap
    straps = [(x + SD_MET1[0], x + SD_MET1[1], net) for x, net in zip(regions, terminals)]
    heads = []
    for x, (gate_net, gate_length) in zip(gate_x, gates):
        rect(cell, POLY, x, y_out, x + gate_length, y_end)
        centre = poly_contact(cell, x, x + gate_length, y_out, y_in)
        half = max(gate_length - 0.4, 0.33) / 2
        if landing_half is not None:
            half = min(half, landing_half)
        heads.append((centre - half, centre + half, gate_net))
    return {"x0": x0, "x1": regions[-1] + SD_LENGTH, "y0": y0, "y1": y0 + width, "straps": straps,
            "heads": heads, "head_out": y_out, "head_in": y_in}


# CHANNELS

class Channel:
    """Metal 2 tracks at fixed heights, reached by metal 1 straps that each drop a via."""

    def __init__(self, base, tracks, pitch, width, shared_vias=True):
        # shared_vias: a strap that meets a stretch of its track already reached takes no via
        self.base = base
        self.tracks = tracks
        self.pitch = pitch
        self.width = width
        self.shared_vias = shared_vias
        self.spans = {}
        self.straps = []

    def y(self, net):
        return self.base + self.tracks[net] * self.pitch

    def top(self):
        return self.base + max(self.tracks.values()) * self.pitch + self.width

    def reach(self, net, x0, x1):
        self.spans.setdefault(net, []).append((x0, x1))

    def land(self, cell, net, x0, x1, y_from):
        # metal 1 strap from y_from to the net's track, one via on the track
        y = self.y(net)
        y_end = y + self.width if y_from < y else y
        rect(cell, MET1, x0, y_from, x1, y_end)
        if not (self.shared_vias and any(a < x1 and x0 < b for a, b in self.spans.get(net, []))):
            via1s(cell, x0, y, x1, y + self.width)
        self.reach(net, x0, x1)
        self.straps.append((x0, x1, min(y_from, y_end), max(y_from, y_end), net))

    def draw(self, cell, extend=None):
        # each track from its first to its last reach, or on to extend[net]
        for net, spans in self.spans.items():
            x0 = min(a for a, _ in spans) - 0.2
            x1 = max(b for _, b in spans) + 0.2
            if extend and net in extend:
                x0, x1 = min(x0, extend[net][0]), max(x1, extend[net][1])
            rect(cell, MET2, x0, self.y(net), x1, self.y(net) + self.width)
            self.spans[net] = [(x0, x1)]

    def span(self, net):
        return self.spans[net][0]

    def check(self, name="channel"):
        # straps of different nets must not touch, nor tracks sharing a height
        for i, (a0, a1, b0, b1, net) in enumerate(self.straps):
            for c0, c1, d0, d1, other in self.straps[i + 1:]:
                if net != other and a0 < c1 + 0.14 and c0 < a1 + 0.14 and b0 < d1 + 0.14 and d0 < b1 + 0.14:
                    raise SystemExit(f"{name}: strap clash {net} / {other} at x {a0:.2f}, y {max(b0, d0):.2f}")
        nets = list(self.spans)
        for i, net in enumerate(nets):
            for other in nets[i + 1:]:
                if self.tracks[net] == self.tracks[other]:
                    (a0, a1), (c0, c1) = self.spans[net][0], self.spans[other][0]
                    if a0 < c1 + 0.3 and c0 < a1 + 0.3:
                        raise SystemExit(f"{name}: track clash {net} / {other}")


# RESISTORS

def res_stripe(cell, x, y0, width, mark_length):
    # one res_high_po stripe from y0 up, heads on metal 1; returns the heads' lower edges
    length = mark_length - 2 * RES_MARK_OVERLAP + 2 * RES_HEAD
    y1 = y0 + length
    rect(cell, POLY, x, y0, x + width, y1)
    rect(cell, POLYRES, x, y0 + RES_HEAD - RES_MARK_OVERLAP, x + width, y1 - RES_HEAD + RES_MARK_OVERLAP)
    slots = max(1, int((width - 2 * RES_SLOT_ENCLOSURE + RES_SLOT_SPACE) / (RES_SLOT + RES_SLOT_SPACE) + 1e-6))
    first = (width - slots * RES_SLOT - (slots - 1) * RES_SLOT_SPACE) / 2
    for head in (y0, y1 - RES_HEAD):
        for k in range(slots):
            slot = first + k * (RES_SLOT + RES_SLOT_SPACE)
            rect(cell, LICON, x + slot, head + 0.08, x + slot + RES_SLOT, head + 2.08)
        rect(cell, LI, x, head, x + width, head + RES_HEAD)
        rect(cell, MET1, x, head, x + width, head + RES_HEAD)
        mcons(cell, x, head, x + width, head + RES_HEAD, margin=0.1)
    return y0, y1 - RES_HEAD


def res_implants(cell, x0, y0, x1, y1):
    # poly resistor implant, p+ and NPC over a group of stripes
    rect(cell, RPM, x0 - RES_RPM_ENCLOSURE, y0 - RES_RPM_ENCLOSURE, x1 + RES_RPM_ENCLOSURE, y1 + RES_RPM_ENCLOSURE)
    rect(cell, PSDM, x0 - RES_PSDM_ENCLOSURE, y0 - RES_PSDM_ENCLOSURE, x1 + RES_PSDM_ENCLOSURE, y1 + RES_PSDM_ENCLOSURE)
    rect(cell, NPC, x0 - RES_NPC_ENCLOSURE, y0 - RES_NPC_ENCLOSURE, x1 + RES_NPC_ENCLOSURE, y1 + RES_NPC_ENCLOSURE)


# GUARD RINGS

def ring_sides(x0, y0, x1, y1, width):
    return [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
            (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]


def tap_strip(cell, x0, y0, x1, y1, implant, metal=True):
    # contacted tap in li, with metal 1 over it unless straps land on it one by one
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, LI, x0, y0, x1, y1)
    licons(cell, x0, y0, x1, y1, margin=0.12)
    if metal:
        rect(cell, MET1, x0, y0, x1, y1)
        mcons(cell, x0, y0, x1, y1, margin=0.1)
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)


def tap_ring(cell, x0, y0, x1, y1, width, implant):
    for side in ring_sides(x0, y0, x1, y1, width):
        tap_strip(cell, *side, implant)


def well_ring(cell, x0, y0, x1, y1, width, enclosure=0.4):
    # n-tap ring and its 5 V n-well; returns the well's outline
    tap_ring(cell, x0, y0, x1, y1, width, NSDM)
    well = (x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure)
    rect(cell, NWELL, *well)
    rect(cell, HVI, *well)
    return well


def write(cells, name, path):
    library = gdstk.Library(name)
    library.add(*cells)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)
