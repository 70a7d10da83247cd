#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

# UNITS AND KIT
GRID = 200                      # Magic internal units per um
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"

# MIM UNIT (um)
MIM_SIDE = 1.85                 # cap_mim_m3_1 unit, the resonator's one capacitor unit
MIM_PLATE = 0.2                 # met3 around the plate on three sides
MIM_TAB = 0.45                  # met3 below the plate, room for a via2 or via3 outside the plate
MIM_CONTACT = 0.2               # mimcc inset from the plate edge
MIM_PITCH_X = 3.45              # keeps 1.34 between a plate and foreign met3 (capm.11)
MIM_PITCH_Y = 3.70
MIM_STRAP = 0.3                 # met4 between top plates, narrow because it couples to the plates below

# RES_HIGH_PO (um)
RES_CONTACT = 2.16              # poly contact length at each end of a res_high_po, as the kit draws it
RES_WIDTH = 0.35
RES_PITCH = 0.83                # two side by side, as the kit's generator spaces them

# BANKS
# X carries twice the units per bit of Y. A switch has a finger for every two
# units, 0.6 um of width a unit.
BANK_COLUMNS = 8                # active columns, one dummy column more on each side
BANK_UNITS_X = (2, 4, 8, 16, 32)
BANK_UNITS_Y = (1, 2, 4, 8, 16)
TRACK_PITCH = 0.45              # met2 tracks under a column, one per bit
SWITCH_UNIT_W = 0.6
BUS_PITCH = 0.6                 # met1 bit buses under the array
BUS_WIDTH = 0.3

# RESONATOR HALF, left to right (lucai_half): name, kind, fingers, total W, L, D, G, S, B
HALF_DEVICES = (
    ("M2", "nfetlvt", 4, 16, 0.15, "VDD", "Y", "X", "X"),    # alone in its p-well
    ("M1", "nfetlvt", 5, 10, 0.15, "Y", "G", "VSS", "VSS"),
    ("M5", "nfet", 18, 144, 1, "X", "NB", "VSS", "VSS"),
    ("M3", "pfet", 1, 4, 1, "X", "PB", "VDD", "VDD"),
    ("M6", "pfet", 1, 3.2, 1, "G", "PB", "VDD", "VDD"),
    ("M4", "pfet", 30, 60, 0.5, "Y", "PB", "VDD", "VDD"),
    ("M7", "pfet", 12, 24, 0.5, "Y", "PT", "VDD", "VDD"),
)
HALF_TRACKS = ("G", "VSS", "X", "VDD", "Y", "PB", "NB", "PT")  # G and X, X and Y kept apart by supplies
HALF_PORTS = ("VDD", "VSS", "PB", "NB", "PT", "X", "Y")
HALF_RF_Y = -5.0                 # dummy Rf; keeps the two halves' deep n-wells 6.3 um apart
# res_high_po under the row: left end, right end, length, x, y, riser inset from each end.
# RF lies at the edge that faces the other half's RF, its dummy between it and RLS.
HALF_RESISTORS = (
    ("G", "X", 17.0, 1.0, HALF_RF_Y - RES_PITCH, 0.5),           # RF
    ("VSS", "VSS", 17.0, 1.0, HALF_RF_Y, 1.6),                   # dummy of RF
    ("G", "VDD", 68.0, 3.0, HALF_RF_Y + RES_PITCH, 0.5),         # RLS
)
HALF_MIMS = (("X", 12, 3), ("Y", 5, 2))   # unit arrays: top net, columns, rows

# CROSS-COUPLED PAIR, left to right (lucai_pair)
# MA and MB alternate finger by finger, ABBA, with a shorted finger at each end.
PAIR_A = ("MA", "nfetlvt", 1, 4, 0.15, "YP", "YN", "S", "VSS")
PAIR_B = ("MB", "nfetlvt", 1, 4, 0.15, "YN", "YP", "S", "VSS")
PAIR_DUMMY = ("MD", "nfetlvt", 1, 4, 0.15, "S", "S", "S", "VSS")
PAIR_DEVICES = (
    ("MP", "pfet", 1, 2, 0.5, "PT", "PT", "VDD", "VDD"),
    ("MRS", "nfet", 1, 1, 0.15, "PT", "EN", "TR", "VSS"),
    ("MR", "nfet", 1, 4, 0.5, "TR", "TG", "VSS", "VSS"),    # one tail finger
    ("MT", "nfet", 24, 96, 0.5, "T", "TG", "VSS", "VSS"),
    ("MS", "nfet", 4, 8, 0.15, "S", "EN", "T", "VSS"),
    PAIR_DUMMY, *([PAIR_A, PAIR_B, PAIR_B, PAIR_A] * 3), PAIR_A, PAIR_B, PAIR_DUMMY,
)
PAIR_TRACKS = ("S", "YP", "VSS", "YN", "T", "TR", "PT", "TG", "EN", "VDD")  # VSS between YP and YN
PAIR_PORTS = ("YP", "YN", "VSS", "VDD", "TG", "EN", "PT")

# CORE (lucai_core): a met3 line a net in a column between the pair and the halves
CORE_PORTS = ("VDD", "VSS", "PB", "NB", "EN", "TG", "B0", "B1", "B2", "B3", "B4", "XP", "XN", "YP", "YN")
CORE_LINES = ("VSS", "XP", "VDD", "XN", "PB", "YP", "NB", "YN", "PT", "EN", "TG",
              "B0", "B1", "B2", "B3", "B4")
CORE_LINE_PITCH = 0.8
CORE_GAP = 2.5                  # between the column and the blocks either side
CORE_RF_GAP = 0.48              # between the two Rf, as the kit spaces a matched pair
CORE_BANK_GAP = 4.0             # between a half's MIMs and its banks, room for two met4 lines
CORE_BANK_SPACE = 2.0           # between an X bank and its Y bank

# MOSFET FINGER (um), copied from the kit's device generator
FINGER_PITCH = 0.48
SD_END = 0.31                   # diffusion beyond the outer gate
CONTACT = 0.17
CONTACT_END = 0.06              # diffusion beyond a contact along the finger
M1_STRIP = 0.23

# DEVICE ROW (um)
ROW_GAP = 0.4                   # between a block's diffusion and its neighbour's risers
TRACK_WIDTH = 0.3
TRACK_STEP = 0.6
TAP = (-0.85, -0.45)            # tap diffusion under the row
NWELL_MARGIN = 0.25
RING_INSIDE = 1.03              # nwell ring overlap of the deep n-well (nwell.6)
RING_OUTSIDE = 0.4              # nwell ring beyond the deep n-well (nwell.5)
HOLE_MARGIN = 0.5


def units(value):
    return int(round(value * GRID))


class Cell:
    """Paint and labels of one Magic cell, in um."""

    def __init__(self, name):
        self.name = name
        self.lines = []
        self.pins = {}              # net: rectangles in this cell's own um
        self.origin = (0.0, 0.0)
        self.flip = False           # mirror about the x axis before the move
        self.labels = True
        self.bbox = None            # local extent of the shapes since the last move

    def move(self, x, y, flip=False, labels=False):
        """Later shapes are drawn mirrored and moved, as one block of a flat parent."""
        self.origin, self.flip, self.labels = (x, y), flip, labels
        self.bbox = None

    def at(self, x1, y1, x2, y2):
        sign = -1 if self.flip else 1
        ox, oy = self.origin
        return (ox + x1, oy + sign * y1, ox + x2, oy + sign * y2)

    def rect(self, layer, x1, y1, x2, y2):
        box = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if self.bbox is None:
            self.bbox = box
        else:
            self.bbox = (min(self.bbox[0], box[0]), min(self.bbox[1], box[1]),
                         max(self.bbox[2], box[2]), max(self.bbox[3], box[3]))
        x1, y1, x2, y2 = self.at(x1, y1, x2, y2)
        xa, xb = sorted((units(x1), units(x2)))
        ya, yb = sorted((units(y1), units(y2)))
        self.lines.append(f"box values {xa} {ya} {xb} {yb}")
        self.lines.append(f"paint {layer}")

    def label(self, text, layer, x1, y1, x2, y2, port=None):
        x1, y1, x2, y2 = self.at(x1, y1, x2, y2)
        xa, xb = sorted((units(x1), units(x2)))
        ya, yb = sorted((units(y1), units(y2)))
        self.lines.append(f"box values {xa} {ya} {xb} {yb}")
        self.lines.append(f"label {text} c {layer}")
        if port is not None:
            self.lines.append(f"port make {port}")

    def pin(self, net, layer, x1, y1, x2, y2, port=None):
        """Records where a block's net can be reached, and labels it in a cell of its own."""
        xa, ya, xb, yb = self.at(x1, y1, x2, y2)
        self.pins.setdefault(net, []).append((layer, min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb)))
        if self.labels and port is not None:
            self.label(net, layer, x1, y1, x2, y2, port)

    def tcl(self):
        head = [f"load {self.name} -silent", "snap internal"]
        return "\n".join(head + self.lines + ["save"]) + "\n"


# MOSFET
def mosfet(cell, x0, y0, fingers, width, length, kind="nfet"):
    """Draws a row of fingers from the diffusion's lower left corner.

    Returns the x centres of the source and drain contacts, left to right,
    and the x span of the gates. Even contacts are sources.
    """
    diffusion = "ndiff" if kind.startswith("n") else "pdiff"
    contact = "ndiffc" if kind.startswith("n") else "pdiffc"
    pitch = length + FINGER_PITCH - 0.15
    total = 2 * SD_END + length + (fingers - 1) * pitch
    cell.rect(diffusion, x0, y0, x0 + total, y0 + width)

    gates = []
    for finger in range(fingers):
        gx = x0 + SD_END + finger * pitch
        gates.append((gx, gx + length))
        cell.rect(kind, gx, y0, gx + length, y0 + width)
        cell.rect("poly", gx, y0 + width, gx + length, y0 + width + 0.13)

    centres = [x0 + SD_END - 0.08 - CONTACT / 2 + i * pitch for i in range(fingers + 1)]
    for xc in centres:
        cell.rect(contact, xc - CONTACT / 2, y0 + CONTACT_END, xc + CONTACT / 2, y0 + width - CONTACT_END)
        cell.rect("li", xc - CONTACT / 2, y0 + CONTACT_END - 0.08, xc + CONTACT / 2, y0 + width - CONTACT_END + 0.08)
        cell.rect("mcon", xc - CONTACT / 2, y0 + CONTACT_END, xc + CONTACT / 2, y0 + width - CONTACT_END)
        cell.rect("m1", xc - M1_STRIP / 2, y0, xc + M1_STRIP / 2, y0 + width)
    return centres, gates


# TUNING BANK
def bank_positions(units_per_bit, columns):
    """Spreads each bit's units about the array centre in mirrored pairs.

    Returns the grid as rows of bit numbers, with None for a spare unit.
    """
    total = sum(units_per_bit)
    rows = -(-total // columns)
    centre_x, centre_y = (columns - 1) / 2, (rows - 1) / 2
    places = sorted(((c, r) for r in range(rows) for c in range(columns)),
                    key=lambda p: ((p[0] - centre_x) ** 2 + (p[1] - centre_y) ** 2, p[1], p[0]))
    pairs, seen = [], set()
    for place in places:
        if place in seen:
            continue
        mirror = (columns - 1 - place[0], rows - 1 - place[1])
        seen.update((place, mirror))
        pairs.append((place, mirror))

    queue = [place for pair in pairs for place in pair]
    grid = [[None] * columns for _ in range(rows)]
    spare = []
    for bit, count in enumerate(units_per_bit):
        taken = []
        if count % 2 and spare:
            taken.append(spare.pop(0))
            count -= 1
        for _ in range(count // 2):
            taken += [queue.pop(0), queue.pop(0)]
        if count % 2:
            # the mirror of an odd bit's last unit waits for the next odd bit
            taken.append(queue.pop(0))
            spare.append(queue.pop(0))
        for column, row in taken:
            grid[row][column] = bit
    return grid


def mim_unit(cell, x, y, tab_via=None, short=False):
    """One unit with its plate's lower left corner at (x, y).

    tab_via is the x offset of a via2 in the tab, from the unit's centre.
    A shorted unit ties its top plate to its own met3 through a via3 in the tab.
    """
    side, centre = MIM_SIDE, x + MIM_SIDE / 2
    cell.rect("mimcap", x, y, x + side, y + side)
    cell.rect("mimcc", x + MIM_CONTACT, y + MIM_CONTACT, x + side - MIM_CONTACT, y + side - MIM_CONTACT)
    cell.rect("m4", x + MIM_CONTACT - 0.005, y + MIM_CONTACT - 0.005,
              x + side - MIM_CONTACT + 0.005, y + side - MIM_CONTACT + 0.005)
    cell.rect("m3", x - MIM_PLATE, y - MIM_TAB, x + side + MIM_PLATE, y + side + MIM_PLATE)
    if tab_via is not None:
        vx = centre + tab_via
        cell.rect("via2", vx - 0.14, y - 0.38, vx + 0.14, y - 0.10)
    if short:
        cell.rect("via3", centre + 0.34, y - 0.40, centre + 0.66, y - 0.08)
        cell.rect("m4", centre + 0.30, y - 0.405, centre + 0.70, y + MIM_CONTACT)


def bank(name, units_per_bit, columns=BANK_COLUMNS, cell=None, lines_from=None, lines_below=0.0):
    """With lines_from, the ports also run out in met2 lines below the bank to that x,
    lines_below further down than the bank's own edge."""
    cell = cell or Cell(name)
    grid = bank_positions(units_per_bit, columns)
    rows = len(grid)
    bits = len(units_per_bit)
    pitch_x, pitch_y = MIM_PITCH_X, MIM_PITCH_Y

    # VERTICAL PLAN (um from the cell's bottom)
    pad_bottom, pad_top = 0.0, 0.4
    vss_bottom, vss_top = 0.6, 1.1
    device_y = 1.9
    switches = [(max(1, count // 2), SWITCH_UNIT_W * count / max(1, count // 2)) for count in units_per_bit]
    tallest = max(width for _, width in switches)
    drain_bar = (device_y + tallest + 0.25, device_y + tallest + 0.55)
    bus_y = [drain_bar[1] + 0.55 + bit * BUS_PITCH for bit in range(bits)]
    array_y = bus_y[-1] + BUS_WIDTH + 0.7 + MIM_TAB

    def unit_x(column):
        return column * pitch_x

    def unit_y(row):
        return array_y + row * pitch_y

    def centre_x(column):
        return unit_x(column) + MIM_SIDE / 2

    def track(bit):
        return (bit - (bits - 1) / 2) * TRACK_PITCH

    def boundary(index):
        return centre_x(index) + pitch_x / 2

    width = (columns + 2) * pitch_x

    # CAPACITOR ARRAY
    for row in range(rows + 2):
        for column in range(columns + 2):
            ring = row in (0, rows + 1) or column in (0, columns + 1)
            bit = None if ring else grid[row - 1][column - 1]
            x, y = unit_x(column), unit_y(row)
            if ring:
                via = track(0) if (row, column) == (0, 0) else None
                mim_unit(cell, x, y, tab_via=via, short=True)
            elif bit is None:
                mim_unit(cell, x, y, short=True)
            else:
                mim_unit(cell, x, y, tab_via=track(bit))

    # dummy ring plates joined in met3
    top_row = rows + 1
    for column in range(columns + 1):
        for row in (0, top_row):
            x, y = unit_x(column), unit_y(row)
            cell.rect("m3", x + MIM_SIDE, y - MIM_TAB, x + pitch_x - MIM_PLATE, y + MIM_SIDE + MIM_PLATE)
    for row in range(rows + 1):
        for column in (0, columns + 1):
            x, y = unit_x(column), unit_y(row)
            cell.rect("m3", x - MIM_PLATE, y + MIM_SIDE, x + MIM_SIDE + MIM_PLATE, y + pitch_y - MIM_TAB)

    # top plates: one met4 strap a row and a spine to the N pin
    for row in range(1, rows + 1):
        yc = unit_y(row) + MIM_SIDE / 2
        cell.rect("m4", centre_x(1), yc - MIM_STRAP / 2, centre_x(columns), yc + MIM_STRAP / 2)
    spine_x = boundary(columns // 2)
    top = unit_y(top_row) + MIM_SIDE + MIM_PLATE
    cell.rect("m4", spine_x - 0.5, unit_y(1), spine_x + 0.5, top)
    cell.pin("N", "m4", spine_x - 0.5, top - 1.0, spine_x + 0.5, top, port=1)

    # met2 tracks from each unit's tab to its bit bus
    for column in range(1, columns + 1):
        for bit in range(bits):
            members = [row for row in range(rows) if grid[row][column - 1] == bit]
            if not members:
                continue
            x = centre_x(column) + track(bit)
            y_top = unit_y(max(members) + 1) - 0.04
            cell.rect("m2", x - 0.14, bus_y[bit] - 0.05, x + 0.14, y_top)
            cell.rect("via1", x - 0.13, bus_y[bit] + 0.02, x + 0.13, bus_y[bit] + 0.28)

    # dummy ring to VSS
    ring_x = centre_x(0) + track(0)
    cell.rect("m2", ring_x - 0.14, vss_bottom + 0.05, ring_x + 0.14, unit_y(0) - 0.04)
    cell.rect("via1", ring_x - 0.13, vss_bottom + 0.12, ring_x + 0.13, vss_bottom + 0.38)

    # SWITCHES
    bus_span = [[None, None] for _ in range(bits)]
    for column in range(1, columns + 1):
        for bit in range(bits):
            if any(grid[row][column - 1] == bit for row in range(rows)):
                x = centre_x(column) + track(bit)
                span = bus_span[bit]
                span[0] = x if span[0] is None else min(span[0], x)
                span[1] = x if span[1] is None else max(span[1], x)

    ptap_gaps = []
    index, right_end = 0, ring_x + 0.6
    for bit, (fingers, finger_w) in enumerate(switches):
        while boundary(index) - 0.625 - 0.63 < right_end + 0.4:
            index += 1
        stub_x = boundary(index)
        x0 = stub_x - 0.625
        centres, gates = mosfet(cell, x0, device_y, fingers, finger_w, 0.15, "nfet")
        right_end = x0 + 2 * SD_END + 0.15 + (fingers - 1) * FINGER_PITCH

        # gate fingers to a poly bar, contact at the left into li down to the pad
        for gx1, gx2 in gates:
            cell.rect("poly", gx1, device_y - 0.5, gx2, device_y)
        cell.rect("poly", x0 - 0.63, device_y - 0.5, gates[-1][1], device_y - 0.17)
        cell.rect("polycont", x0 - 0.55, device_y - 0.42, x0 - 0.38, device_y - 0.25)
        cell.rect("li", x0 - 0.55, pad_bottom + 0.1, x0 - 0.38, device_y - 0.17)
        cell.rect("mcon", x0 - 0.55, pad_bottom + 0.115, x0 - 0.38, pad_bottom + 0.285)
        cell.rect("m1", x0 - 0.61, pad_bottom, x0 - 0.32, pad_top)
        cell.pin(f"B{bit}", "m1", x0 - 0.61, pad_bottom, x0 - 0.32, pad_top, port=3 + bit)
        ptap_gaps.append((x0 - 0.9, x0 - 0.03))

        # sources down to VSS, drains up to a met2 bar and a stub to the bus
        for i, xc in enumerate(centres):
            if i % 2 == 0:
                cell.rect("m1", xc - M1_STRIP / 2, vss_top - 0.01, xc + M1_STRIP / 2, device_y + finger_w)
            else:
                cell.rect("m1", xc - M1_STRIP / 2, device_y, xc + M1_STRIP / 2, drain_bar[1] - 0.02)
                cell.rect("via1", xc - 0.13, drain_bar[0] + 0.02, xc + 0.13, drain_bar[1] - 0.02)
                cell.rect("m1", xc - 0.16, drain_bar[0] + 0.02, xc + 0.16, drain_bar[1] - 0.02)
        drains = centres[1::2]
        cell.rect("m2", min(drains) - 0.16, drain_bar[0], max(drains) + 0.16, drain_bar[1])
        cell.rect("m2", stub_x - 0.15, drain_bar[0], stub_x + 0.15, bus_y[bit] + BUS_WIDTH + 0.05)
        cell.rect("via1", stub_x - 0.13, bus_y[bit] + 0.02, stub_x + 0.13, bus_y[bit] + 0.28)
        span = bus_span[bit]
        span[0], span[1] = min(span[0], stub_x), max(span[1], stub_x)
        index += 1

    for bit, (x1, x2) in enumerate(bus_span):
        cell.rect("m1", x1 - 0.2, bus_y[bit], x2 + 0.2, bus_y[bit] + BUS_WIDTH)

    # SUBSTRATE TAP AND VSS
    width = max(width, right_end + 0.6)
    cell.rect("m1", ring_x - 0.3, vss_bottom, width - 0.3, vss_top)
    cell.pin("VSS", "m1", ring_x - 0.3, vss_bottom, ring_x + 0.3, vss_top, port=2)
    cell.rect("psubdiff", ring_x + 0.3, vss_bottom + 0.05, width - 0.4, vss_top - 0.05)
    edges = [ring_x + 0.45] + [x for gap in ptap_gaps for x in gap] + [width - 0.55]
    for x1, x2 in zip(edges[0::2], edges[1::2]):
        if x2 - x1 < 0.5:
            continue
        cell.rect("psubdiffcont", x1, vss_bottom + 0.165, x2, vss_bottom + 0.335)
        cell.rect("li", x1 - 0.08, vss_bottom + 0.165, x2 + 0.08, vss_bottom + 0.335)
        cell.rect("mcon", x1, vss_bottom + 0.165, x2, vss_bottom + 0.335)

    if lines_from is not None:
        pads = {"VSS": (ring_x - 0.25, ring_x + 0.25, vss_top)}
        for bit, (gap_left, _) in enumerate(ptap_gaps):
            x0 = gap_left + 0.9
            pads[f"B{bit}"] = (x0 - 0.58, x0 - 0.35, pad_top)
        for index, (net, (x1, x2, y_top)) in enumerate(pads.items()):
            y_line = -0.8 - lines_below - index * BUS_PITCH
            cell.rect("m2", lines_from, y_line, width, y_line + BUS_WIDTH)
            cell.pin("LINE_" + net, "m2", lines_from, y_line, width, y_line + BUS_WIDTH)
            xc = (x1 + x2) / 2
            cell.rect("m1", x1, y_line + 0.02, x2, y_top - 0.05)
            cell.rect("via1", xc - 0.13, y_line + 0.02, xc + 0.13, y_line + 0.28)
            cell.rect("m1", xc - 0.16, y_line + 0.02, xc + 0.16, y_line + 0.28)
    return cell



# DEVICE ROWS
# A leaf cell is one row of transistors over taps, with one met2 track a net
# above the row. Every source, drain, gate and tap rises in met1 to its track.
class Row:
    def __init__(self, cell, nets, tallest):
        self.cell = cell
        self.tallest = tallest
        track_base = tallest + 1.5
        self.nets = list(nets)
        self.track_base = track_base
        self.x = 0.0
        self.risers = []            # (x1, x2, y_bottom, net)
        self.well_start = None
        self.last_kind, self.last_y0 = None, None
        self.taps = []              # (x, net) of met3 drops onto a track

    def track_y(self, net):
        return self.track_base + self.nets.index(net) * TRACK_STEP

    def riser(self, x1, x2, y_bottom, net):
        self.risers.append((x1, x2, y_bottom, net))

    def open_well(self):
        """Starts a p-well over deep n-well; the devices up to close_well() sit in it."""
        self.well_start = self.x
        self.well_top, self.well_bottom = -1e9, 1e9
        self.x += RING_OUTSIDE + RING_INSIDE + HOLE_MARGIN

    def close_well(self):
        cell = self.cell
        hole = (self.well_start + RING_OUTSIDE + RING_INSIDE, self.well_bottom - HOLE_MARGIN,
                self.x + HOLE_MARGIN, self.well_top + HOLE_MARGIN)
        deep = (hole[0] - RING_INSIDE, hole[1] - RING_INSIDE, hole[2] + RING_INSIDE, hole[3] + RING_INSIDE)
        cell.rect("dnwell", *deep)
        outer = (deep[0] - RING_OUTSIDE, deep[1] - RING_OUTSIDE, deep[2] + RING_OUTSIDE, deep[3] + RING_OUTSIDE)
        cell.rect("nwell", outer[0], outer[1], hole[0], outer[3])
        cell.rect("nwell", hole[2], outer[1], outer[2], outer[3])
        cell.rect("nwell", outer[0], outer[1], outer[2], hole[1])
        cell.rect("nwell", outer[0], hole[3], outer[2], outer[3])

        # ring tap along the left side, tied to VDD
        tx1, tx2 = outer[0] + 0.3, hole[0] - 0.3
        cell.rect("nsubdiff", tx1, outer[1] + 0.3, tx2, outer[3] - 0.3)
        cell.rect("nsubdiffcont", tx1 + 0.12, outer[1] + 0.42, tx2 - 0.12, outer[3] - 0.42)
        cell.rect("li", tx1 + 0.12, outer[1] + 0.34, tx2 - 0.12, outer[3] - 0.34)
        cell.rect("mcon", tx1 + 0.12, outer[1] + 0.42, tx2 - 0.12, outer[3] - 0.42)
        cell.rect("m1", tx1 + 0.09, outer[1] + 0.36, tx2 - 0.09, outer[3] - 0.36)
        self.riser(tx1 + 0.09, tx2 - 0.09, outer[3] - 0.4, "VDD")
        self.well_start = None
        self.x = outer[2]
        self.last_kind = None

    def device(self, kind, fingers, width, length, drain, gate, source, body, isolated=False):
        cell = self.cell
        joined = self.last_kind is not None and self.last_kind[0] == kind[0] == "p"
        before = self.x
        if isolated:
            self.open_well()
        elif self.last_kind is not None and self.last_kind[0] != kind[0]:
            # implants of unlike taps and diffusions leave slivers (nsdm.2) when closer
            self.x += 0.8
        # tops in line under the tracks, so short devices get short risers
        y0 = self.tallest - width
        if self.last_kind is not None and self.last_y0 != y0:
            # taps at two heights leave the same slivers
            self.x += 0.6
        self.last_kind, self.last_y0 = kind, y0
        start = self.x
        x0 = start + 1.2
        centres, gates = mosfet(cell, x0, y0, fingers, width, length, kind)
        end = centres[-1] + 0.145 + ROW_GAP

        # gates joined in poly above the row, contact at the left end
        bar = (y0 + width + 0.17, y0 + width + 0.50)
        for gx1, gx2 in gates:
            cell.rect("poly", gx1, y0 - 0.13, gx2, y0)
            cell.rect("poly", gx1, y0 + width, gx2, bar[0])
        cell.rect("poly", x0 - 0.63, bar[0], gates[-1][1], bar[1])
        cell.rect("polycont", x0 - 0.55, bar[0] + 0.08, x0 - 0.38, bar[1] - 0.08)
        cell.rect("li", x0 - 0.55, bar[0], x0 - 0.38, bar[1])
        cell.rect("mcon", x0 - 0.55, bar[0] + 0.08, x0 - 0.38, bar[1] - 0.08)
        self.riser(x0 - 0.58, x0 - 0.35, bar[0] + 0.02, gate)

        for i, xc in enumerate(centres):
            self.riser(xc - M1_STRIP / 2, xc + M1_STRIP / 2, y0, source if i % 2 == 0 else drain)

        # body tap under the device
        n_type = kind.startswith("n")
        tap, tap_contact = ("psubdiff", "psubdiffcont") if n_type else ("nsubdiff", "nsubdiffcont")
        tap_low, tap_high = y0 + TAP[0], y0 + TAP[1]
        cell.rect(tap, start + 0.2, tap_low, end - 0.2, tap_high)
        cell.rect(tap_contact, start + 0.32, tap_low + 0.115, end - 0.32, tap_high - 0.115)
        cell.rect("li", start + 0.24, tap_low + 0.115, end - 0.24, tap_high - 0.115)
        cell.rect("mcon", start + 0.32, tap_low + 0.115, end - 0.32, tap_high - 0.115)
        cell.rect("m1", start + 0.1, tap_low + 0.055, end - 0.26, tap_high - 0.055)
        self.riser(start + 0.1, start + 0.35, tap_low + 0.055, body)
        if not n_type:
            # one nwell over neighbouring pfets (nwell.2a)
            cell.rect("nwell", before if joined else start, tap_low - NWELL_MARGIN, end, bar[1] + NWELL_MARGIN)

        self.x = end
        if self.well_start is not None:
            self.well_top = max(self.well_top, bar[1])
            self.well_bottom = min(self.well_bottom, tap_low)
        if isolated:
            self.close_well()
        return centres

    def finish(self, width=None, ports=(), side="left"):
        """Draws the risers and the tracks. A track runs from the side that the
        cell is fed from only as far as its last connection, to keep the
        resonator nodes short."""
        cell = self.cell
        width = self.x if width is None else width
        reach = {}
        for x1, x2, _, net in self.risers:
            reach.setdefault(net, []).extend((x1, x2))
        for x, net in self.taps:
            reach.setdefault(net, []).extend((x - 0.2, x + 0.2))
        for x1, x2, y_bottom, net in self.risers:
            yt = self.track_y(net)
            cell.rect("m1", x1, y_bottom, x2, yt + TRACK_WIDTH - 0.02)
            xc = (x1 + x2) / 2
            cell.rect("via1", xc - 0.13, yt + 0.02, xc + 0.13, yt + 0.28)
            cell.rect("m1", xc - 0.16, yt + 0.02, xc + 0.16, yt + 0.28)
        for index, net in enumerate(self.nets):
            yt = self.track_y(net)
            if side == "left":
                x1, x2 = -0.5, max(reach[net]) + 0.3
                label = (x1, x1 + 1.0)
            else:
                x1, x2 = min(reach[net]) - 0.3, width + 0.5
                label = (x2 - 1.0, x2)
            cell.rect("m2", x1, yt, x2, yt + TRACK_WIDTH)
            port = ports.index(net) + 1 if net in ports else None
            cell.pin(net, "m2", x1, yt, x2, yt + TRACK_WIDTH)
            if port is not None and cell.labels:
                cell.label(net, "m2", label[0], yt, label[1], yt + TRACK_WIDTH, port)



# PASSIVES
def resistor(cell, x, y, length):
    """A horizontal res_high_po from its lower left corner. Returns the end pads' centres."""
    right = x + 2 * RES_CONTACT + length
    cell.rect("xpc", x, y, x + RES_CONTACT, y + RES_WIDTH)
    cell.rect("xhrpoly", x + RES_CONTACT, y, right - RES_CONTACT, y + RES_WIDTH)
    cell.rect("xpc", right - RES_CONTACT, y, right, y + RES_WIDTH)
    for x1 in (x, right - RES_CONTACT):
        cell.rect("mcon", x1 + 0.09, y + 0.08, x1 + RES_CONTACT - 0.085, y + RES_WIDTH - 0.08)
        cell.rect("m1", x1 + 0.03, y + 0.05, x1 + RES_CONTACT - 0.025, y + RES_WIDTH - 0.05)
    return (x + RES_CONTACT / 2, y + RES_WIDTH / 2), (right - RES_CONTACT / 2, y + RES_WIDTH / 2)


def via_stack(cell, x, y, top):
    """met1 to met2 or met3 at one point."""
    cell.rect("via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)
    cell.rect("m1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    cell.rect("m2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    if top == "m3":
        cell.rect("via2", x - 0.14, y - 0.14, x + 0.14, y + 0.14)
        cell.rect("m2", x - 0.185, y - 0.16, x + 0.185, y + 0.16)
        cell.rect("m3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


# TRACK TAPS
def track_via(cell, row, x, net):
    """met3 down to a net's met2 track."""
    row.taps.append((x, net))
    yt = row.track_y(net) + TRACK_WIDTH / 2
    cell.rect("via2", x - 0.14, yt - 0.14, x + 0.14, yt + 0.14)
    cell.rect("m2", x - 0.185, yt - 0.15, x + 0.185, yt + 0.15)
    cell.rect("m3", x - 0.165, yt - 0.165, x + 0.165, yt + 0.165)


def m3_riser(cell, row, x, y, net):
    """From a met1 pad at (x, y) up over the row to a track."""
    via_stack(cell, x, y, "m3")
    cell.rect("m3", x - 0.165, y - 0.165, x + 0.165, row.track_y(net) + TRACK_WIDTH / 2)
    track_via(cell, row, x, net)


def mim_array(cell, row, x, y, columns, rows, top, bottom):
    """Unit MIMs, each on its own met3 plate so that the met4 straps cross no
    met3 between units. The plates meet in met2 below the array. Returns the
    next free x."""
    right = x + (columns - 1) * MIM_PITCH_X + MIM_SIDE
    bar = (y - 2.0, y - 1.7)        # keeps the met3 drop 1.34 um from the plates (capm.11)
    for c in range(columns):
        xc = x + c * MIM_PITCH_X + MIM_SIDE / 2
        for r in range(rows):
            mim_unit(cell, x + c * MIM_PITCH_X, y + r * MIM_PITCH_Y, tab_via=0.0)
        cell.rect("m2", xc - 0.14, bar[0], xc + 0.14, y + (rows - 1) * MIM_PITCH_Y - 0.04)
    cell.rect("m2", x + MIM_SIDE / 2 - 0.14, bar[0], right - MIM_SIDE / 2 + 0.14, bar[1])

    spine = right + 1.6
    centres = [y + r * MIM_PITCH_Y + MIM_SIDE / 2 for r in range(rows)]
    for yc in centres:
        cell.rect("m4", x + MIM_SIDE / 2, yc - MIM_STRAP / 2, spine + 0.4, yc + MIM_STRAP / 2)
    cell.rect("m4", spine - 0.4, centres[0] - 0.4, spine + 0.4, centres[-1] + 0.4)
    cell.rect("via3", spine - 0.16, centres[0] - 0.16, spine + 0.16, centres[0] + 0.16)
    cell.rect("m3", spine - 0.2, row.track_y(top), spine + 0.2, centres[0] + 0.2)
    track_via(cell, row, spine, top)

    drop = x + MIM_SIDE / 2
    yb = (bar[0] + bar[1]) / 2
    cell.rect("via2", drop - 0.14, yb - 0.14, drop + 0.14, yb + 0.14)
    cell.rect("m2", drop - 0.185, bar[0], drop + 0.185, bar[1])
    cell.rect("m3", drop - 0.165, row.track_y(bottom), drop + 0.165, yb + 0.165)
    track_via(cell, row, drop, bottom)
    return spine + 3.0


def draw_row(row, devices):
    for entry in devices:
        if entry == "well":
            row.open_well()
        elif entry == "end":
            row.close_well()
        else:
            _, kind, fingers, total, length, drain, gate, source, body = entry
            row.device(kind, fingers, total / fingers, length, drain, gate, source, body,
                       isolated=(body != "VSS" and kind.startswith("n") and row.well_start is None))


# RESONATOR HALF
def half(name, cell=None):
    cell = cell or Cell(name)
    row = Row(cell, HALF_TRACKS, max(entry[3] / entry[2] for entry in HALF_DEVICES))
    draw_row(row, HALF_DEVICES)
    width = row.x

    ends = []
    for first, second, length, x, y, inset in HALF_RESISTORS:
        left, right = resistor(cell, x, y, length)
        m3_riser(cell, row, x + inset, left[1], first)
        m3_riser(cell, row, right[0] + RES_CONTACT / 2 - inset, right[1], second)
        ends.append(right[0] + RES_CONTACT / 2)

    y_mim = row.track_y(HALF_TRACKS[-1]) + 3.0 + MIM_TAB
    x_mim = HALF_RESISTORS[0][3] + 2 * RES_CONTACT + HALF_RESISTORS[0][2] + 3.0
    for net, columns, rows in HALF_MIMS:
        x_mim = mim_array(cell, row, x_mim, y_mim, columns, rows, net, "VSS")
    row.finish(max([width, x_mim] + ends), ports=HALF_PORTS)
    return cell


# CROSS-COUPLED PAIR
def pair(name, cell=None):
    cell = cell or Cell(name)
    devices = [entry for entry in PAIR_DEVICES if not isinstance(entry, str)]
    row = Row(cell, PAIR_TRACKS, max(entry[3] / entry[2] for entry in devices))
    draw_row(row, PAIR_DEVICES)
    row.finish(row.x, ports=PAIR_PORTS, side="right")
    return cell


# CORE
def core(name, units_x, units_y):
    cell = Cell(name)
    line_x = {net: CORE_LINE_PITCH * (index + 0.5) for index, net in enumerate(CORE_LINES)}
    column_right = CORE_LINE_PITCH * len(CORE_LINES)
    reach = []                  # (net, y) where a met2 line meets its column line

    def into_column(net, rect, from_left):
        layer, x1, y1, x2, y2 = rect
        cell.move(0.0, 0.0)
        xl, yc = line_x[net], (y1 + y2) / 2
        if from_left:
            cell.rect("m2", x2 - 0.1, y1, xl + 0.2, y2)
        else:
            cell.rect("m2", xl - 0.2, y1, x1 + 0.1, y2)
        cell.rect("via2", xl - 0.14, yc - 0.14, xl + 0.14, yc + 0.14)
        reach.append((net, yc))

    # pair left of the column, its tracks centred on the centre line
    probe = pair("probe")
    pair_right = probe.pins["VSS"][0][3]
    tracks = [rect for net in PAIR_TRACKS for rect in probe.pins[net]]
    pair_middle = (min(r[2] for r in tracks) + max(r[4] for r in tracks)) / 2
    cell.move(-CORE_GAP - pair_right, -pair_middle)
    pair(name, cell)
    for net in ("YP", "YN", "VSS", "VDD", "TG", "EN", "PT"):
        into_column(net, cell.pins.pop(net)[0], from_left=True)
    cell.pins.clear()

    # halves mirrored about the centre line, Rf beside Rf
    half_x = column_right + CORE_GAP + 0.5
    half_y = CORE_RF_GAP / 2 - (HALF_RF_Y - RES_PITCH)
    half_top = 0.0
    for side, flip in (("P", False), ("N", True)):
        cell.move(half_x, -half_y if flip else half_y, flip=flip)
        half(name, cell)
        half_top = max(half_top, cell.bbox[3] + half_y)
        for net in ("VSS", "VDD", "PB", "NB", "PT", "X", "Y"):
            rect = cell.pins.pop(net)[0]
            target = net + side if net in ("X", "Y") else net
            into_column(target, rect, from_left=False)
        cell.pins.clear()

    # banks beyond each half's MIMs, each N spine turned in met4 to its column line
    extent = {units_per_bit: bank("probe", units_per_bit).bbox for units_per_bit in (units_x, units_y)}
    edge = half_top + CORE_BANK_GAP
    for side, flip in (("P", True), ("N", False)):
        sign = 1 if flip else -1
        x = half_x
        for node, units_per_bit in (("X", units_x), ("Y", units_y)):
            bank_left, _, bank_right, bank_top = extent[units_per_bit]
            x -= bank_left
            cell.move(x, sign * (edge + bank_top), flip=flip)
            below = max(top for _, _, _, top in extent.values()) - bank_top
            bank(name, units_per_bit, cell=cell, lines_from=-x, lines_below=below)
            spine = cell.pins.pop("N")[0]
            cell.move(0.0, 0.0)
            xs = (spine[1] + spine[3]) / 2
            end = spine[2] if flip else spine[4]
            net = node + side
            y_line = end - sign * (1.0 if node == "X" else 2.2)
            cell.rect("m4", xs - 0.5, end, xs + 0.5, y_line - sign * 0.3)
            cell.rect("m4", line_x[net] - 0.2, y_line - 0.3, xs + 0.5, y_line + 0.3)
            cell.rect("via3", line_x[net] - 0.16, y_line - 0.16, line_x[net] + 0.16, y_line + 0.16)
            reach.append((net, y_line))
            x += bank_right + CORE_BANK_SPACE
        for net in ("VSS", "B0", "B1", "B2", "B3", "B4"):
            into_column(net, cell.pins.pop("LINE_" + net)[0], from_left=False)
        cell.pins.clear()

    # column lines and the core's ports at their top ends
    cell.move(0.0, 0.0)
    for net in CORE_LINES:
        ys = [y for n, y in reach if n == net]
        low, high = min(ys) - 0.4, max(ys) + 0.4
        cell.rect("m3", line_x[net] - 0.2, low, line_x[net] + 0.2, high)
        if net in CORE_PORTS:
            cell.label(net, "m3", line_x[net] - 0.2, high - 0.4, line_x[net] + 0.2, high,
                       port=CORE_PORTS.index(net) + 1)
    return cell


# MAGIC RUN
def magic_script(cells, out):
    lines = ["drc off", "crashbackups stop"]
    for cell in cells:
        lines.append(cell.tcl())
    for cell in cells:
        lines += [f"load {cell.name}", "select top cell",
                  f"gds write {out}/{cell.name}.gds"]
    lines += [f"set report [open {out}/drc.txt w]", "drc style drc(full)", "drc on"]
    for cell in cells:
        lines += [f"load {cell.name}", "select top cell", "drc check", "drc catchup",
                  f"puts $report \"{cell.name} [drc listall count total]\"",
                  f"foreach {{why boxes}} [drc listall why] {{puts $report \"  $why [llength $boxes] [lrange $boxes 0 2]\"}}"]
    lines += ["close $report", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--units-x", default=",".join(map(str, BANK_UNITS_X)))
    parser.add_argument("--units-y", default=",".join(map(str, BANK_UNITS_Y)))
    args = parser.parse_args()

    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    units_x = tuple(int(n) for n in args.units_x.split(","))
    units_y = tuple(int(n) for n in args.units_y.split(","))
    cells = [bank("lucai_bankx", units_x), bank("lucai_bank", units_y), half("lucai_half"),
             pair("lucai_pair"), core("lucai_core", units_x, units_y)]

    # Magic would load and paint over an old copy
    for old in out.glob("*.mag"):
        old.unlink()
    script = out / "draw.tcl"
    script.write_text(magic_script(cells, out))
    start = time.time()
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(script)],
                            cwd=out, capture_output=True, text=True)
    (out / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (out / "drc.txt").exists():
        sys.exit(f"magic failed, see {out}/magic.log")
    print((out / "drc.txt").read_text(), end="")
    print(f"magic took {time.time() - start:.1f} s")


if __name__ == "__main__":
    main()
