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
MIM_PLATE = 0.14                # met3 around the plate on three sides
MIM_TAB = 0.45                  # met3 below the plate, room for a via2 or via3 outside the plate
MIM_CONTACT = 0.32              # mimcc side, one small contact at the plate's top edge
MIM_CONTACT_INSET = 0.1         # from the plate's top edge
MIM_PITCH_X = 3.45              # keeps 1.34 between a plate and foreign met3 (capm.11)
MIM_PITCH_Y = 3.70
MIM_STRAP = 0.3                 # met4 in the gap between two rows of plates

# RES_HIGH_PO (um)
RES_CONTACT = 2.16              # poly contact length at each end of a res_high_po, as the kit draws it
RES_WIDTH = 0.35
RES_PITCH = 0.83                # two side by side, as the kit's generator spaces them

# BANKS
# X carries about twice the units per bit of Y. A switch has a finger for every two
# units, 0.6 um of width a unit. Bits 2 to 4 on X and 3 to 4 on Y carry fewer units than binary, because
# an off bit's floating switch node keeps a fixed load to VSS that takes a larger
# share of a small bit's weight (the schematics of the banks give the figures).
BANK_COLUMNS = 8                # active columns, one dummy column more on each side
BANK_UNITS_X = (2, 4, 7, 14, 28)
BANK_UNITS_Y = (1, 2, 4, 7, 14)
TRACK_PITCH = 0.45              # sets the dummy ring's drop left of the first column
TRACK_SPAN = 0.9                # outermost track from the column centre, inside the tab
SWITCH_UNIT_W = 0.6
BUS_PITCH = 1.0                 # met1 bit buses under the array, a VSS line between two
BUS_WIDTH = 0.3

# A current source's drain on a resonator node is carried along each finger in
# li and meets met1 at the finger's top end only, because a met1 strip along the
# finger couples to the gates. The li puts up to about 100 ohms in series with
# a current source.
BIAS_GATES = ("PB", "NB", "PT")
RESONATOR_NETS = ("X", "Y")

# RESONATOR HALF, left to right (lucai_half): name, kind, fingers, total W, L, D, G, S, B
# M6, M8 and M1 come first, so that G is a short local wire at the row's left end.
# The devices on Y follow, next to the core's column, so that the Y track ends
# at M2, and M2 joins the Y group to the X group.
HALF_DEVICES = (
    ("M6", "pfet", 1, 3.2, 1, "G", "PB", "VDD", "VDD"),
    ("M8", "nfet", 1, 4, 1, "G", "PB", "VSS", "VSS"),
    ("M1", "nfetlvt", 5, 10, 0.15, "Y", "G", "VSS", "VSS"),
    ("M7", "pfet", 12, 24, 0.5, "Y", "PT", "VDD", "VDD"),
    ("M4", "pfet", 30, 60, 0.5, "Y", "PB", "VDD", "VDD"),
    ("M2", "nfetlvt", 4, 16, 0.15, "VDD", "Y", "X", "X"),    # alone in its p-well
    ("M3", "pfet", 1, 4, 1, "X", "PB", "VDD", "VDD"),
    ("M5", "nfet", 18, 144, 1, "X", "NB", "VSS", "VSS"),
)
# Y lowest, so that its many drain risers cross no track, and X next. The Y track
# ends where the X track begins, so neither crosses the other. None leaves a track free.
HALF_TRACKS = ("Y", None, "X", None, None, "VSS", "VDD", "PB", "NB", "PT")
# G has no track. A met2 line drops from M6's drain to the G heads of RF and RLS,
# and M1's gate contact joins it across the gap between the two, because every
# fF on G lowers the frequency several times more than one on X or Y.
HALF_WIRED = ("G",)
HALF_PORTS = ("VDD", "VSS", "PB", "NB", "PT", "X", "Y")
HALF_RF_Y = -5.0                 # dummy Rf; keeps the two halves' deep n-wells 6.3 um apart
# res_high_po under the row: left end, right end, length, x, y, riser inset from each end.
# A wired net for x puts the left end one inset left of that net's line, so that
# the G heads of RF and RLS sit right under the G line.
# RF lies at the edge that faces the other half's RF, its dummy between it and RLS.
HALF_RESISTORS = (
    ("G", "X", 17.0, "G", HALF_RF_Y - RES_PITCH, 0.5),           # RF
    ("VSS", "VSS", 17.0, "G", HALF_RF_Y, 1.9),                   # dummy of RF
    ("G", "VDD", 68.0, "G", HALF_RF_Y + RES_PITCH, 0.5),         # RLS
)
RES_HEAD_INSET = 0.5
# RF's X end is carried in met2 over RLS to M2's left edge before it rises, to
# keep the X track and its riser off the Y devices.
HALF_RES_DETOUR = {"X": "M2"}
# Fixed unit arrays: top net, units, rows, and the device that the array sits above.
# A count that fills no whole row leaves the last row short, and zero draws nothing.
HALF_MIMS = (("X", 6, 2, "M2"), ("Y", 0, 1, "M7"))
HALF_MIM_RING = True            # matches the edge units to the banks'; costs X about 2.6 fF
HALF_LOCAL = ("X",)             # reached from the X bank above, not from the core's column

# CROSS-COUPLED PAIR, left to right (lucai_pair)
# MA and MB alternate finger by finger, ABBA, with a shorted finger at each end.
PAIR_A = ("MA", "nfetlvt", 1, 3, 0.15, "YP", "YN", "S", "VSS")
PAIR_B = ("MB", "nfetlvt", 1, 3, 0.15, "YN", "YP", "S", "VSS")
PAIR_DUMMY = ("MD", "nfetlvt", 1, 3, 0.15, "S", "S", "S", "VSS")
PAIR_DEVICES = (
    ("MP", "pfet", 1, 2, 0.5, "PT", "PT", "VDD", "VDD"),
    ("MRS", "nfet", 1, 1, 0.15, "PT", "EN", "TR", "VSS"),
    ("MR", "nfet", 1, 4, 0.5, "TR", "TG", "VSS", "VSS"),    # one tail finger
    ("MT", "nfet", 24, 96, 0.5, "T", "TG", "VSS", "VSS"),
    ("MS", "nfet", 4, 8, 0.15, "S", "EN", "T", "VSS"),
    PAIR_DUMMY, "chain", PAIR_DUMMY,
)
# The chain shares one diffusion. Turned end for end with A and B swapped, it is
# the same row.
PAIR_CHAIN = (PAIR_A, PAIR_B, PAIR_B, PAIR_A) * 3 + (PAIR_A, PAIR_B)
# YN is the lowest track over the chain and YP runs under it, each net on its own side
PAIR_TRACKS = ("YN", None, None, "S", "VSS", "T", "TR", "PT", "TG", "EN", "VDD")
PAIR_UNDER = 1.3                # YP track's top below the chain's diffusion
PAIR_PORTS = ("YP", "YN", "VSS", "VDD", "TG", "EN", "PT")

# CORE (lucai_core): a met3 line a net in a column between the pair and the halves.
# The Y banks sit left of the column beside the pair, the X banks beyond the halves.
CORE_PORTS = ("VDD", "VSS", "PB", "NB", "EN", "TG", "B0", "B1", "B2", "B3", "B4", "XP", "XN", "YP", "YN")
# YP and YN come first, nearest the pair and the Y banks. They share no height, so
# they do not couple.
CORE_LINES = ("YP", "YN", None, "VSS", "PT", "EN", "TG", "PB", "NB", "VDD",
              "B0", "B1", "B2", "B3", "B4")
CORE_LINE_PITCH = 0.8
CORE_GAP = 2.5                  # between the column and the blocks either side
CORE_RF_GAP = 0.48              # between the two Rf, as the kit spaces a matched pair
CORE_BANK_GAP = 4.0             # between a half's MIMs and its X bank, room for a met4 line
CORE_PAIR_GAP = 3.0             # between the pair and a Y bank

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
TRACK_CLEAR = 1.0               # from the tallest diffusion's top to the first track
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
def mosfet(cell, x0, y0, fingers, width, length, kind="nfet", bare=(), ends=()):
    """Draws a row of fingers from the diffusion's lower left corner. Contacts
    whose index is in bare get no met1, those in ends met1 at the top end only.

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
    for index, xc in enumerate(centres):
        cell.rect(contact, xc - CONTACT / 2, y0 + CONTACT_END, xc + CONTACT / 2, y0 + width - CONTACT_END)
        cell.rect("li", xc - CONTACT / 2, y0 + CONTACT_END - 0.08, xc + CONTACT / 2, y0 + width - CONTACT_END + 0.08)
        if index in ends:
            bottom = y0 + width - CONTACT_END - CONTACT
            cell.rect("mcon", xc - CONTACT / 2, bottom, xc + CONTACT / 2, y0 + width - CONTACT_END)
            cell.rect("m1", xc - M1_STRIP / 2, bottom - 0.06, xc + M1_STRIP / 2, y0 + width)
        elif index not in bare:
            cell.rect("mcon", xc - CONTACT / 2, y0 + CONTACT_END, xc + CONTACT / 2, y0 + width - CONTACT_END)
            cell.rect("m1", xc - M1_STRIP / 2, y0, xc + M1_STRIP / 2, y0 + width)
    return centres, gates


# TUNING BANK
def bank_positions(units_per_bit, columns):
    """Gives the largest bits whole outer columns in mirrored pairs, then
    spreads the other units about the array centre in mirrored pairs.

    Returns the grid as rows of bit numbers, with None for a spare unit.
    """
    total = sum(units_per_bit)
    rows = -(-total // columns)
    grid = [[None] * columns for _ in range(rows)]

    # whole outer columns to the largest bits in mirrored pairs
    counts = list(units_per_bit)
    left, right = 0, columns - 1
    for bit in reversed(range(len(counts))):
        while counts[bit] >= 2 * rows and right - left > 1:
            for row in range(rows):
                grid[row][left] = grid[row][right] = bit
            counts[bit] -= 2 * rows
            left, right = left + 1, right - 1

    centre_x, centre_y = (columns - 1) / 2, (rows - 1) / 2
    places = sorted(((c, r) for r in range(rows) for c in range(left, right + 1)),
                    key=lambda p: ((p[0] - centre_x) ** 2 + (p[1] - centre_y) ** 2, p[1], p[0]))
    pairs, seen = [], set()
    for place in places:
        if place in seen:
            continue
        mirror = (columns - 1 - place[0], rows - 1 - place[1])
        seen.update((place, mirror))
        pairs.append((place, mirror))

    queue = [place for pair in pairs for place in pair]
    spare = []
    for bit, count in enumerate(counts):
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


def mim_unit(cell, x, y, tab_via=None, short=False, strap=None, flip=False):
    """One unit with its plate's lower left corner at (x, y).

    Every met4 over the bottom plate couples to it, so the top plate is reached
    through one small contact at its top edge and a stub into the gap where the
    strap (its lower and upper y) runs. A turned-over unit has its contact at
    the bottom and its tab on top. tab_via is the x offset of a via2 in the tab,
    from the unit's centre. A shorted unit ties its top plate to its own met3
    through a via3 in the tab.
    """
    side, centre = MIM_SIDE, x + MIM_SIDE / 2
    half_contact = MIM_CONTACT / 2

    def span(low, high):
        return (y + side - high, y + side - low) if flip else (y + low, y + high)

    contact = span(side - MIM_CONTACT_INSET - MIM_CONTACT, side - MIM_CONTACT_INSET)
    cell.rect("mimcap", x, y, x + side, y + side)
    cell.rect("mimcc", centre - half_contact, contact[0], centre + half_contact, contact[1])
    pad = [contact[0] - 0.005, contact[1] + 0.005]
    if strap is not None:
        if flip:
            pad[0] = strap[1] - 0.01
        else:
            pad[1] = strap[0] + 0.01
    cell.rect("m4", centre - half_contact - 0.005, pad[0], centre + half_contact + 0.005, pad[1])
    plate = span(-MIM_TAB, side + MIM_PLATE)
    cell.rect("m3", x - MIM_PLATE, plate[0], x + side + MIM_PLATE, plate[1])
    if tab_via is not None:
        vx, via = centre + tab_via, span(-0.38, -0.10)
        cell.rect("via2", vx - 0.14, via[0], vx + 0.14, via[1])
    if short:
        via = span(-0.40, -0.08)
        cell.rect("via3", centre + 0.34, via[0], centre + 0.66, via[1])
        tie = span(-0.405, side - MIM_CONTACT_INSET - MIM_CONTACT)
        cell.rect("m4", centre - half_contact - 0.005, tie[0], centre + 0.70, tie[1])


def mim_rows(rows, row_y):
    """Straps and turns of a column of rows. Rows meet in pairs at one strap
    between them, the upper one turned over, which halves the strap length
    that every unit carries. Returns a (strap, flip) for each row."""
    placing = []
    for r in range(rows):
        lower = r - r % 2
        if lower + 1 < rows:
            gap = (row_y(lower) + MIM_SIDE + MIM_PLATE, row_y(lower + 1) - MIM_PLATE)
        else:
            gap = (row_y(r) + MIM_SIDE + MIM_PLATE, row_y(r) + MIM_PITCH_Y - MIM_TAB)
        middle = sum(gap) / 2
        placing.append(((middle - MIM_STRAP / 2, middle + MIM_STRAP / 2), r % 2 == 1))
    return placing


def bank(name, units_per_bit, columns=BANK_COLUMNS, cell=None, lines_from=None):
    """With lines_from, the ports also run out in met2 lines below the bank to that x."""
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

    # A column's tracks spread over the tab, with a VSS shield between two
    # neighbours, because a switch node left floating sees every other bit.
    offsets = {}
    for column in range(1, columns + 1):
        present = sorted({grid[row][column - 1] for row in range(rows)} - {None})
        for index, bit in enumerate(present):
            offsets[column, bit] = 0.0 if len(present) == 1 else TRACK_SPAN * (2 * index / (len(present) - 1) - 1)

    width = (columns + 2) * pitch_x

    # CAPACITOR ARRAY
    placing = [((None, None), False)] + mim_rows(rows, lambda r: unit_y(r + 1)) + [((None, None), False)]
    for row in range(rows + 2):
        strap, flip = placing[row]
        for column in range(columns + 2):
            ring = row in (0, rows + 1) or column in (0, columns + 1)
            bit = None if ring else grid[row - 1][column - 1]
            x, y = unit_x(column), unit_y(row)
            if ring:
                via = track(0) if (row, column) == (0, 0) else None
                mim_unit(cell, x, y, tab_via=via, short=True, flip=flip)
            elif bit is None:
                mim_unit(cell, x, y, short=True, strap=strap, flip=flip)
            else:
                mim_unit(cell, x, y, tab_via=offsets[column, bit], strap=strap, flip=flip)

    # Dummy ring plates joined in met3. The top row leaves out the join under
    # the N spine, since each part still meets a side column.
    top_row = rows + 1
    spine_column = columns - 1
    for column in range(columns + 1):
        for row in (0, top_row):
            if (row, column) == (top_row, spine_column):
                continue
            x, y = unit_x(column), unit_y(row)
            cell.rect("m3", x + MIM_SIDE, y - MIM_TAB, x + pitch_x - MIM_PLATE, y + MIM_SIDE + MIM_PLATE)
    for row in range(rows + 1):
        lower = unit_y(row) + MIM_SIDE + (MIM_TAB if placing[row][1] else MIM_PLATE)
        upper = unit_y(row + 1) - (MIM_PLATE if placing[row + 1][1] else MIM_TAB)
        for column in (0, columns + 1):
            x = unit_x(column)
            cell.rect("m3", x - MIM_PLATE, lower - 0.01, x + MIM_SIDE + MIM_PLATE, upper + 0.01)

    # top plates: met4 straps between the rows and a spine to the N pin
    straps = sorted({strap for strap, _ in placing[1:-1]})
    spine_x = boundary(spine_column)
    for low, high in straps:
        cell.rect("m4", centre_x(1) - 0.205, low, max(spine_x + 0.2, centre_x(columns) + 0.205), high)
    top = unit_y(top_row) + MIM_SIDE + MIM_PLATE
    cell.rect("m4", spine_x - 0.2, straps[0][0], spine_x + 0.2, top)
    cell.pin("N", "m4", spine_x - 0.2, top - 1.0, spine_x + 0.2, top, port=1)

    # met2 from the bit bus to the bottom dummy row, met1 on up the column,
    # because met2 under a foreign plate couples nearly three times as much
    drop_y = unit_y(0) + 0.6

    def via_stack_m1(x, y):
        cell.rect("m2", x - 0.18, y - 0.23, x + 0.18, y + 0.23)
        cell.rect("via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)
        cell.rect("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    for column in range(1, columns + 1):
        tops = []
        for bit in range(bits):
            members = [row for row in range(rows) if grid[row][column - 1] == bit]
            if not members:
                continue
            x = centre_x(column) + offsets[column, bit]
            y_top = unit_y(max(members) + 1) + (MIM_SIDE + 0.44 if placing[max(members) + 1][1] else -0.04)
            cell.rect("m2", x - 0.14, bus_y[bit] - 0.05, x + 0.14, bus_y[bit] + BUS_WIDTH + 0.05)
            cell.rect("m2", x - 0.07, bus_y[bit], x + 0.07, drop_y)
            cell.rect("via1", x - 0.13, bus_y[bit] + 0.02, x + 0.13, bus_y[bit] + 0.28)
            via_stack_m1(x, drop_y)
            cell.rect("m1", x - 0.07, drop_y, x + 0.07, y_top)
            for row in members:
                y, flip = unit_y(row + 1), placing[row + 1][1]
                middle = y + MIM_SIDE + 0.24 if flip else y - 0.24
                via_stack_m1(x, middle)
            tops.append((x, y_top))

        # shields from the dummy row's tab, which is on VSS
        tops.sort()
        for (x1, top1), (x2, top2) in zip(tops, tops[1:]):
            xs = (x1 + x2) / 2
            cell.rect("m2", xs - 0.15, unit_y(0) - 0.45, xs + 0.15, unit_y(0) - 0.03)
            cell.rect("via2", xs - 0.14, unit_y(0) - 0.38, xs + 0.14, unit_y(0) - 0.10)
            cell.rect("via1", xs - 0.13, unit_y(0) - 0.37, xs + 0.13, unit_y(0) - 0.11)
            cell.rect("m1", xs - 0.16, unit_y(0) - 0.40, xs + 0.16, unit_y(0) - 0.08)
            cell.rect("m1", xs - 0.07, unit_y(0) - 0.24, xs + 0.07, max(top1, top2))

    # dummy ring to VSS
    ring_x = centre_x(0) + track(0)
    cell.rect("m2", ring_x - 0.14, vss_bottom + 0.05, ring_x + 0.14, unit_y(0) - 0.04)
    cell.rect("via1", ring_x - 0.13, vss_bottom + 0.12, ring_x + 0.13, vss_bottom + 0.38)

    # SWITCHES
    bus_span = [[None, None] for _ in range(bits)]
    for column in range(1, columns + 1):
        for bit in range(bits):
            if any(grid[row][column - 1] == bit for row in range(rows)):
                x = centre_x(column) + offsets[column, bit]
                span = bus_span[bit]
                span[0] = x if span[0] is None else min(span[0], x)
                span[1] = x if span[1] is None else max(span[1], x)

    # Each switch goes as near its tracks as it can without its stub crossing
    # a lower bus, since a crossing couples two switch nodes.
    ptap_gaps = []
    taken, right_end = [], ring_x + 0.6
    for bit, (fingers, finger_w) in enumerate(switches):
        length = 2 * SD_END + 0.15 + (fingers - 1) * FINGER_PITCH
        choices = []
        for index in range(columns + 2 + 4 * bits):
            stub_x = boundary(index)
            left, right = stub_x - 0.625 - 0.63 - 0.4, stub_x - 0.625 + length + 0.4
            if left < ring_x + 1.0 or any(left < b and a < right for a, b in taken):
                continue
            crossings = sum(bus_span[lower][0] - 0.5 < stub_x < bus_span[lower][1] + 0.5 for lower in range(bit))
            low, high = bus_span[bit]
            choices.append((crossings, max(low - stub_x, stub_x - high, 0), index))
        index = min(choices)[2]
        stub_x = boundary(index)
        x0 = stub_x - 0.625
        centres, gates = mosfet(cell, x0, device_y, fingers, finger_w, 0.15, "nfet")
        taken.append((x0 - 0.63, x0 + length))
        right_end = max(right_end, x0 + length)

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
        cell.rect("m2", stub_x - 0.07, drain_bar[0], stub_x + 0.07, bus_y[bit])
        cell.rect("m2", stub_x - 0.15, bus_y[bit] - 0.05, stub_x + 0.15, bus_y[bit] + BUS_WIDTH + 0.05)
        cell.rect("via1", stub_x - 0.13, bus_y[bit] + 0.02, stub_x + 0.13, bus_y[bit] + 0.28)
        span = bus_span[bit]
        span[0], span[1] = min(span[0], stub_x), max(span[1], stub_x)

    for bit, (x1, x2) in enumerate(bus_span):
        cell.rect("m1", x1 - 0.2, bus_y[bit], x2 + 0.2, bus_y[bit] + BUS_WIDTH)

    # VSS lines between the buses, tied to the dummy ring's drop
    for bit in range(bits - 1):
        y = bus_y[bit] + (BUS_PITCH + BUS_WIDTH) / 2
        right = max(bus_span[bit][1], bus_span[bit + 1][1]) + 0.2
        cell.rect("m1", ring_x - 0.16, y - 0.07, right, y + 0.07)
        cell.rect("m1", ring_x - 0.16, y - 0.16, ring_x + 0.16, y + 0.16)
        cell.rect("via1", ring_x - 0.13, y - 0.13, ring_x + 0.13, y + 0.13)

    # SUBSTRATE TAP AND VSS
    width = max(width, right_end + 0.6)
    cell.rect("m1", ring_x - 0.3, vss_bottom, width - 0.3, vss_top)
    cell.pin("VSS", "m1", ring_x - 0.3, vss_bottom, ring_x + 0.3, vss_top, port=2)
    cell.rect("psubdiff", ring_x + 0.3, vss_bottom + 0.05, width - 0.4, vss_top - 0.05)
    edges = [ring_x + 0.45] + [x for gap in sorted(ptap_gaps) for x in gap] + [width - 0.55]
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
            y_line = -0.8 - index * BUS_PITCH
            xc = (x1 + x2) / 2
            xa, xb = min(lines_from, xc - 0.2), max(lines_from, xc + 0.2)
            cell.rect("m2", xa, y_line, xb, y_line + BUS_WIDTH)
            cell.pin("LINE_" + net, "m2", xa, y_line, xb, y_line + BUS_WIDTH)
            cell.rect("m1", x1, y_line + 0.02, x2, y_top - 0.05)
            cell.rect("via1", xc - 0.13, y_line + 0.02, xc + 0.13, y_line + 0.28)
            cell.rect("m1", xc - 0.16, y_line + 0.02, xc + 0.16, y_line + 0.28)
    return cell



# DEVICE ROWS
# A leaf cell is one row of transistors over taps, with one met2 track a net
# above the row. Every source, drain, gate and tap rises in met1 to its track.
class Row:
    def __init__(self, cell, nets, tallest, wired=()):
        self.cell = cell
        self.wired = {net: [] for net in wired}     # net: (x, y) of its contacts, joined by the caller
        self.tallest = tallest
        track_base = tallest + TRACK_CLEAR
        self.nets = list(nets)
        self.track_base = track_base
        self.x = 0.0
        self.risers = []            # (x1, x2, y_bottom, net)
        self.well_start = None
        self.last_kind, self.last_y0 = None, None
        self.taps = []              # (x, net) of met3 drops onto a track
        self.spans = {}             # device name: (left, right)
        self.m3 = []                # (net, box) of met3 drops

    def track_y(self, net):
        return self.track_base + self.nets.index(net) * TRACK_STEP

    def m3_clear(self, x, half_width, y1, y2, net):
        box = (x - half_width, min(y1, y2), x + half_width, max(y1, y2))
        return all(other == net or box[2] + 0.3 <= seen[0] or seen[2] + 0.3 <= box[0] or
                   box[3] + 0.3 <= seen[1] or seen[3] + 0.3 <= box[1] for other, seen in self.m3)

    def m3_vertical(self, x, half_width, y1, y2, net):
        """A met3 drop onto the tracks, refused where it would meet another net's."""
        assert self.m3_clear(x, half_width, y1, y2, net), f"met3 of {net} meets another net at x {x:.2f}"
        self.m3.append((net, (x - half_width, min(y1, y2), x + half_width, max(y1, y2))))
        self.cell.rect("m3", x - half_width, min(y1, y2), x + half_width, max(y1, y2))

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

    def device(self, kind, fingers, width, length, drain, gate, source, body, isolated=False, li_drain=False):
        cell = self.cell
        tap_high = self.tallest - width + TAP[1]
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
        tied = [i for i in range(fingers + 1) if (source if i % 2 == 0 else drain) == body]
        drains = [i for i in range(1, fingers + 1, 2) if li_drain and i not in tied]
        centres, gates = mosfet(cell, x0, y0, fingers, width, length, kind, bare=tied, ends=drains)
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
        if gate in self.wired:
            self.wired[gate].append((x0 - 0.465, (bar[0] + bar[1]) / 2))
        else:
            self.riser(x0 - 0.58, x0 - 0.35, bar[0] + 0.02, gate)

        # A source on the body net reaches the tap in li alone, because a met1
        # strip there would couple to the drain strips beside it.
        for i, xc in enumerate(centres):
            if i in tied:
                cell.rect("li", xc - CONTACT / 2, tap_high - 0.125, xc + CONTACT / 2, y0)
            elif i in drains:
                self.riser(xc - M1_STRIP / 2, xc + M1_STRIP / 2, y0 + width - CONTACT_END - CONTACT - 0.06, drain)
            elif (drain if i % 2 else source) in self.wired:
                self.wired[drain if i % 2 else source].append((xc, y0 + width / 2))
            else:
                self.riser(xc - M1_STRIP / 2, xc + M1_STRIP / 2, y0, drain if i % 2 else source)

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

    def chain(self, fingers):
        """Single fingers of two devices on one diffusion, each drain shared by
        two fingers of one device. The first finger's drain net, which is the
        other device's gate, leaves downwards, and the other net upwards. Every
        source meets a met2 strap across the middle of the diffusion. Returns
        the drops below, as (x, top), and the strap's box."""
        cell = self.cell
        _, kind, _, width, length, down, up, _, _ = fingers[0]
        y0 = self.tallest - width
        start = self.x + 0.8
        x0 = start + 1.2
        centres, gates = mosfet(cell, x0, y0, len(fingers), width, length, kind)
        end = centres[-1] + 0.145 + ROW_GAP

        # drains, and the gate contacts that sit where the drain leaves on the far side
        top_bar, bottom_bar = (y0 + width + 0.25, y0 + width + 0.58), (y0 - 0.58, y0 - 0.25)
        drops = []
        for index in range(0, len(centres), 2):
            xc = centres[index]
            near = [f for f in (index - 1, index) if 0 <= f < len(fingers)]
            drain = fingers[near[0]][5]
            bar = bottom_bar if drain == up else top_bar
            left = min(gates[f][0] for f in near)
            right = max(gates[f][1] for f in near)
            if len(near) == 1:
                left, right = min(left, xc - 0.2), max(right, xc + 0.2)
            cell.rect("poly", left, bar[0], right, bar[1])
            for f in near:
                gx1, gx2 = gates[f]
                if bar is top_bar:
                    cell.rect("poly", gx1, y0 + width, gx2, bar[0])
                    cell.rect("poly", gx1, y0 - 0.13, gx2, y0)
                else:
                    cell.rect("poly", gx1, bar[1], gx2, y0)
            cell.rect("polycont", xc - 0.085, bar[0] + 0.08, xc + 0.085, bar[1] - 0.08)
            cell.rect("li", xc - 0.085, bar[0], xc + 0.085, bar[1])
            cell.rect("mcon", xc - 0.085, bar[0] + 0.08, xc + 0.085, bar[1] - 0.08)
            if drain == down:
                self.riser(xc - M1_STRIP / 2, xc + M1_STRIP / 2, bar[0] + 0.02, up)
                drops.append((xc, y0 + 0.01))
            else:
                self.riser(xc - M1_STRIP / 2, xc + M1_STRIP / 2, y0, up)
                drops.append((xc, bar[1] - 0.02))

        # sources onto the strap
        strap = (y0 + width / 2 - 0.15, y0 + width / 2 + 0.15)
        for xc in centres[1::2]:
            cell.rect("via1", xc - 0.13, strap[0] + 0.02, xc + 0.13, strap[1] - 0.02)
            cell.rect("m1", xc - 0.16, strap[0] + 0.02, xc + 0.16, strap[1] - 0.02)
        cell.rect("m2", centres[0] - 0.16, strap[0], centres[-1] + 0.16, strap[1])

        self.x = end
        self.last_kind, self.last_y0 = kind, y0
        return drops, (centres[0] - 0.16, strap[0], centres[-1] + 0.16, strap[1])

    def finish(self, width=None, ports=(), side="left", local=()):
        """Draws the risers and the tracks. A track runs from the side that the
        cell is fed from only as far as its last connection, to keep the
        resonator nodes short. A local net's track spans its connections only,
        its port at the right end."""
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
        for net in self.nets:
            if net is None:
                continue
            yt = self.track_y(net)
            if net in local:
                x1, x2 = min(reach[net]) - 0.3, max(reach[net]) + 0.3
                label = (x2 - 1.0, x2)
            elif side == "left":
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
    row.m3_vertical(x, 0.165, y - 0.165, row.track_y(net) + TRACK_WIDTH / 2, net)
    track_via(cell, row, x, net)


def mim_array(cell, row, x, y, count, rows, top, bottom, ring=False):
    """Unit MIMs filled column by column, each on its own met3 plate. The plates
    meet in met2 below the array, the top plates in a met4 spine left of it,
    which is recorded as the pin TOP_SPINE. A ring of shorted units on the
    bottom net encloses the array and fills a short last column. Returns the
    next free x."""
    rows = min(rows, count)
    columns = -(-count // rows)
    edge = 1 if ring else 0
    right = x + (columns + 2 * edge - 1) * MIM_PITCH_X + MIM_SIDE
    bar = (y - 2.0, y - 1.7)        # keeps the met3 drop 1.34 um from the plates (capm.11)
    placing = [(None, False)] * edge + mim_rows(rows, lambda r: y + (r + edge) * MIM_PITCH_Y) + [(None, False)] * edge
    for c in range(columns + 2 * edge):
        xc = x + c * MIM_PITCH_X + MIM_SIDE / 2
        height = len(placing) if ring else min(rows, count - c * rows)
        for r in range(height):
            strap, flip = placing[r]
            unit = (c - edge) * rows + r - edge
            live = 0 <= c - edge < columns and 0 <= r - edge < rows and unit < count
            mim_unit(cell, x + c * MIM_PITCH_X, y + r * MIM_PITCH_Y, tab_via=0.0,
                     short=not live, strap=strap if live else None, flip=flip)
        y_top = y + (height - 1) * MIM_PITCH_Y + (MIM_SIDE + 0.44 if placing[height - 1][1] else -0.04)
        cell.rect("m2", xc - 0.14, bar[0], xc + 0.14, y_top)
    cell.rect("m2", x + MIM_SIDE / 2 - 0.14, bar[0], right - MIM_SIDE / 2 + 0.14, bar[1])

    spine = x - 1.6
    far = x + (columns + edge - 1) * MIM_PITCH_X + MIM_SIDE / 2 + 0.205
    centres = sorted({(low + high) / 2 for (low, high), _ in placing[edge:len(placing) - edge]})
    for yc in centres:
        cell.rect("m4", spine - 0.2, yc - MIM_STRAP / 2, far, yc + MIM_STRAP / 2)
    cell.rect("m4", spine - 0.2, centres[0] - 0.2, spine + 0.2, centres[-1] + 0.2)
    cell.pin("TOP_SPINE", "m4", spine - 0.2, centres[0] - 0.2, spine + 0.2, centres[-1] + 0.2)
    cell.rect("via3", spine - 0.16, centres[0] - 0.16, spine + 0.16, centres[0] + 0.16)
    cell.rect("m4", spine - 0.2, centres[0] - 0.2, spine + 0.2, centres[0] + 0.2)
    row.m3_vertical(spine, 0.2, row.track_y(top), centres[0] + 0.2, top)
    track_via(cell, row, spine, top)

    # bottom plates down at the rightmost column whose drop meets no other net
    yb = (bar[0] + bar[1]) / 2
    drops = [x + c * MIM_PITCH_X + MIM_SIDE / 2 for c in reversed(range(columns))]
    drop = next((d for d in drops if row.m3_clear(d, 0.165, row.track_y(bottom), yb + 0.165, bottom)), drops[0])
    cell.rect("via2", drop - 0.14, yb - 0.14, drop + 0.14, yb + 0.14)
    cell.rect("m2", drop - 0.185, bar[0], drop + 0.185, bar[1])
    row.m3_vertical(drop, 0.165, row.track_y(bottom), yb + 0.165, bottom)
    track_via(cell, row, drop, bottom)
    return right + 3.0


def draw_row(row, devices):
    for entry in devices:
        if entry == "well":
            row.open_well()
        elif entry == "end":
            row.close_well()
        else:
            name, kind, fingers, total, length, drain, gate, source, body = entry
            start = row.x
            row.device(kind, fingers, total / fingers, length, drain, gate, source, body,
                       isolated=(body != "VSS" and kind.startswith("n") and row.well_start is None),
                       li_drain=(gate in BIAS_GATES and drain in RESONATOR_NETS))
            row.spans[name] = (start, row.x)


# RESONATOR HALF
def half(name, cell=None):
    cell = cell or Cell(name)
    row = Row(cell, HALF_TRACKS, max(entry[3] / entry[2] for entry in HALF_DEVICES), wired=HALF_WIRED)
    draw_row(row, HALF_DEVICES)
    width = row.x

    # a wired net's line drops from its first contact in the row
    lines = {}
    for net, points in row.wired.items():
        line_x = points[0][0]
        lines[net] = line_x
        for x, y in points[1:]:
            cell.rect("m2", min(x, line_x) - 0.16, y - 0.16, max(x, line_x) + 0.16, y + 0.16)

    ends = []
    for first, second, length, x, y, inset in HALF_RESISTORS:
        if isinstance(x, str):
            x = lines[x] - RES_HEAD_INSET
        left, right = resistor(cell, x, y, length)
        for net, xr, yr in ((first, x + inset, left[1]), (second, right[0] + RES_CONTACT / 2 - inset, right[1])):
            if net in row.wired:
                row.wired[net].append((xr, yr))
            elif net in HALF_RES_DETOUR:
                via_stack(cell, xr, yr, "m2")
                y_route = HALF_RF_Y + RES_PITCH + RES_WIDTH + 0.6
                x_rise = row.spans[HALF_RES_DETOUR[net]][0] - RES_HEAD_INSET
                cell.rect("m2", xr - 0.16, min(yr, y_route) - 0.16, xr + 0.16, max(yr, y_route) + 0.16)
                cell.rect("m2", min(xr, x_rise) - 0.16, y_route - 0.16, max(xr, x_rise) + 0.16, y_route + 0.16)
                m3_riser(cell, row, x_rise, y_route, net)
            else:
                m3_riser(cell, row, xr, yr, net)
        ends.append(right[0] + RES_CONTACT / 2)
    for net, points in row.wired.items():
        ys = [y for _, y in points]
        cell.rect("m2", lines[net] - 0.16, min(ys) - 0.16, lines[net] + 0.16, max(ys) + 0.16)
        for x, y in points:
            via_stack(cell, x, y, "m2")

    y_mim = row.track_y(HALF_TRACKS[-1]) + 3.0 + MIM_TAB
    right = width
    free = 0.0
    for net, count, rows, above in sorted(HALF_MIMS, key=lambda entry: row.spans[entry[3]][0]):
        if count:
            x = max(row.spans[above][0] + 3.0, free)
            free = mim_array(cell, row, x, y_mim, count, rows, net, "VSS", ring=HALF_MIM_RING) + 0.5
            right = max(right, free)
            if net in HALF_LOCAL:
                cell.pins[net + "_SPINE"] = cell.pins.pop("TOP_SPINE")
            else:
                cell.pins.pop("TOP_SPINE")
    row.finish(max([right] + ends), ports=HALF_PORTS, local=HALF_LOCAL)
    return cell


# CROSS-COUPLED PAIR
def pair(name, cell=None):
    cell = cell or Cell(name)
    devices = [entry for entry in PAIR_DEVICES if not isinstance(entry, str)]
    row = Row(cell, PAIR_TRACKS, max(entry[3] / entry[2] for entry in devices))
    split = PAIR_DEVICES.index("chain")
    draw_row(row, PAIR_DEVICES[:split])
    drops, strap = row.chain(PAIR_CHAIN)
    draw_row(row, PAIR_DEVICES[split + 1:])
    width = row.x

    # common source from the strap's left end up to its track
    source_net = PAIR_CHAIN[0][7]
    jog = strap[0] - 0.8
    left, bottom, _, top = strap
    cell.rect("m2", jog - 0.15, bottom, left + 0.01, top)
    cell.rect("m2", jog - 0.15, bottom, jog + 0.15, row.track_y(source_net) + TRACK_WIDTH)
    row.taps.append((jog, source_net))

    # YP track under the chain
    net = PAIR_CHAIN[0][5]
    y_track = row.tallest - PAIR_CHAIN[0][3] - PAIR_UNDER
    for xc, y_top in drops:
        cell.rect("m1", xc - M1_STRIP / 2, y_track - TRACK_WIDTH + 0.02, xc + M1_STRIP / 2, y_top)
        cell.rect("via1", xc - 0.13, y_track - TRACK_WIDTH + 0.02, xc + 0.13, y_track - 0.02)
        cell.rect("m1", xc - 0.16, y_track - TRACK_WIDTH + 0.02, xc + 0.16, y_track - 0.02)
    x1 = min(xc for xc, _ in drops) - 0.3
    cell.rect("m2", x1, y_track - TRACK_WIDTH, width + 0.5, y_track)
    cell.pin(net, "m2", x1, y_track - TRACK_WIDTH, width + 0.5, y_track)
    if cell.labels:
        cell.label(net, "m2", width - 0.5, y_track - TRACK_WIDTH, width + 0.5, y_track, PAIR_PORTS.index(net) + 1)
    row.finish(width, ports=PAIR_PORTS, side="right")
    return cell


# CORE
def core(name, units_x, units_y):
    cell = Cell(name)
    line_x = {net: CORE_LINE_PITCH * (index + 0.5) for index, net in enumerate(CORE_LINES) if net}
    column_right = CORE_LINE_PITCH * len(CORE_LINES)
    reach = []                  # (net, y) where a met2 line meets its column line
    feeds = []                  # (net, x1, y1, x2, y2) of the met2 into the column

    def into_column(net, rect, from_left):
        layer, x1, y1, x2, y2 = rect
        cell.move(0.0, 0.0)
        xl, yc = line_x[net], (y1 + y2) / 2
        box = (x2 - 0.1, y1, xl + 0.2, y2) if from_left else (xl - 0.2, y1, x1 + 0.1, y2)
        for other, *seen in feeds:
            apart = box[2] + 0.14 <= seen[0] or seen[2] + 0.14 <= box[0] or \
                box[3] + 0.14 <= seen[1] or seen[3] + 0.14 <= box[1]
            assert other == net or apart, f"{net} meets {other} in met2"
        feeds.append((net, *box))
        cell.rect("m2", *box)
        cell.rect("via2", xl - 0.14, yc - 0.14, xl + 0.14, yc + 0.14)
        reach.append((net, yc))

    def bank_to_column(net, sign):
        """The N spine turned in met4 to its column line, beside the array's edge."""
        spine = cell.pins.pop("N")[0]
        cell.move(0.0, 0.0)
        xs = (spine[1] + spine[3]) / 2
        end = spine[2] if sign > 0 else spine[4]
        y_line = end - sign * 1.0
        cell.rect("m4", xs - 0.2, end, xs + 0.2, y_line)
        cell.rect("m4", min(xs, line_x[net]) - 0.2, y_line - 0.2, max(xs, line_x[net]) + 0.2, y_line + 0.2)
        cell.rect("via3", line_x[net] - 0.16, y_line - 0.16, line_x[net] + 0.16, y_line + 0.16)
        reach.append((net, y_line))

    # pair left of the column, turned over so that YP faces the P half, its
    # YP and YN tracks equally far from the centre line
    probe = pair("probe")
    pair_right = probe.pins["VSS"][0][3]
    pair_middle = sum((r[2] + r[4]) / 2 for net in ("YP", "YN") for r in probe.pins[net]) / 2
    cell.move(-CORE_GAP - pair_right, pair_middle, flip=True)
    pair(name, cell)
    pair_reach = max(abs(cell.bbox[1] - pair_middle), abs(cell.bbox[3] - pair_middle))
    for net in ("YP", "YN", "VSS", "VDD", "TG", "EN", "PT"):
        into_column(net, cell.pins.pop(net)[0], from_left=True)
    cell.pins.clear()

    # halves mirrored about the centre line, Rf beside Rf
    half_x = column_right + CORE_GAP + 0.5
    half_y = CORE_RF_GAP / 2 - (HALF_RF_Y - RES_PITCH)
    half_top = 0.0
    spines = {}
    for side, flip in (("P", False), ("N", True)):
        cell.move(half_x, -half_y if flip else half_y, flip=flip)
        half(name, cell)
        half_top = max(half_top, cell.bbox[3] + half_y)
        for net in ("VSS", "VDD", "PB", "NB", "PT", "X", "Y"):
            rect = cell.pins.pop(net)[0]
            if net not in HALF_LOCAL:
                into_column(net + side if net in ("X", "Y") else net, rect, from_left=False)
        assert "X_SPINE" in cell.pins, "the X bank joins the X array, so X needs at least one unit"
        spines[side] = cell.pins.pop("X_SPINE")[0]
        cell.pins.clear()

    # banks, P above the centre line and turned over, N below
    extent = {units_per_bit: bank("probe", units_per_bit).bbox for units_per_bit in (units_x, units_y)}
    probe = bank("probe", units_x)
    bank_spine_x = (probe.pins["N"][0][1] + probe.pins["N"][0][3]) / 2
    for side, flip in (("P", True), ("N", False)):
        sign = 1 if flip else -1
        # X bank with its spine over the half's X array spine, joined to it in met4
        bank_top = extent[units_x][3]
        _, x1, y1, x2, y2 = spines[side]
        x = (x1 + x2) / 2 - bank_spine_x
        cell.move(x, sign * (half_top + CORE_BANK_GAP + bank_top), flip=flip)
        bank(name, units_x, cell=cell, lines_from=-x)
        spine = cell.pins.pop("N")[0]
        cell.move(0.0, 0.0)
        end = spine[2] if flip else spine[4]
        near = y2 if flip else y1
        cell.rect("m4", x1, min(end, near), x2, max(end, near))
        port = "X" + side
        cell.label(port, "m4", x1, min(end, near), x2, max(end, near), port=CORE_PORTS.index(port) + 1)
        for net in ("VSS", "B0", "B1", "B2", "B3", "B4"):
            into_column(net, cell.pins.pop("LINE_" + net)[0], from_left=False)
        cell.pins.clear()

        # Y bank left of the column, its array edge facing the pair
        _, _, bank_right, bank_top = extent[units_y]
        x = -CORE_GAP - bank_right
        cell.move(x, sign * (pair_reach + CORE_PAIR_GAP + bank_top), flip=flip)
        bank(name, units_y, cell=cell, lines_from=-x)
        bank_to_column("Y" + side, sign)
        for net in ("VSS", "B0", "B1", "B2", "B3", "B4"):
            into_column(net, cell.pins.pop("LINE_" + net)[0], from_left=True)
        cell.pins.clear()

    # column lines and the core's ports at their top ends
    cell.move(0.0, 0.0)
    for net in filter(None, CORE_LINES):
        ys = [y for n, y in reach if n == net]
        if not ys:
            continue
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
