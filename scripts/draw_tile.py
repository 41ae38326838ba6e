#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_tile.py  bitcell and 6 x 6 tile layout
# ----------------------------------------------------------------------------
"""Draw sram_cell and sram_tile into build/gds with gdstk.

The cell is placed 36 times, mirrored about every shared edge. Bitline
contacts sit on its bottom edge, and the array source, vdd and the NWell are
shared across its top edge. Bitlines, vdd and avss run up the tile on Metal2.
"""

import math
import pathlib
import sys

import gdstk

# ============================================================================
# Layers and devices
# ============================================================================

ACTIV   = (1, 0)
POLY    = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
PSD     = (14, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
NWELL   = (31, 0)
M1_TEXT = (8, 25)
M2_TEXT = (10, 25)

# drawn sizes, equal to cells/sram_cell.spice
PULLUP_WIDTH    = 0.15
PULLUP_LENGTH   = 0.40
DRIVER_WIDTH    = 0.42
DRIVER_LENGTH   = 0.13
ACCESS_WIDTH    = 0.20
ACCESS_LENGTH   = 0.13

CONTACT = 0.16
VIA     = 0.19
STRAP   = 0.50

# ============================================================================
# Cell frame
# ============================================================================
# x: avss edge, bl strip, NWell with both pull-ups, blb strip, avss edge.
# y: bitline contacts at 0, wordline, storage contacts, gates, supplies at HEIGHT.

WIDTH  = 3.88
HEIGHT = 1.89

LEFT_STRIP  = 0.70      # inner edge of the bl-side NMOS strip
RIGHT_STRIP = 3.18      # inner edge of the blb-side NMOS strip
LEFT_PMOS   = 1.33      # left edge of the q-side pull-up
RIGHT_PMOS  = 2.25      # left edge of the qb-side pull-up

WL_BOTTOM   = 0.22
GATE_TOP    = 1.67
DRAIN_Y     = 1.05      # storage contacts, centre
CROSS_Y     = 0.68      # q to right gate contact, centre
QB_GATE_Y   = 1.42      # qb to left gate contact, centre

BL_X  = LEFT_STRIP - 0.15
BLB_X = RIGHT_STRIP + 0.15
VDD_X = 1.94


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def draw_cell() -> gdstk.Cell:
    cell = gdstk.Cell("sram_cell")
    top = HEIGHT

    # ------------------------------------------------------------------------
    # Active
    # ------------------------------------------------------------------------
    # The strips narrow to the device width 0.07 um clear of each gate and
    # widen to 0.30 um around every contact.

    access_top = WL_BOTTOM + ACCESS_LENGTH + 0.07
    for inner, outward in ((LEFT_STRIP, -1), (RIGHT_STRIP, 1)):
        edges = sorted((inner, inner + outward * 0.30))
        box(cell, ACTIV, edges[0], -0.15, edges[1], 0.15)
        edges = sorted((inner, inner + outward * ACCESS_WIDTH))
        box(cell, ACTIV, edges[0], 0.15, edges[1], access_top)
        edges = sorted((inner, inner + outward * DRIVER_WIDTH))
        box(cell, ACTIV, edges[0], access_top, edges[1], top + 0.15)

    for left in (LEFT_PMOS, RIGHT_PMOS):
        box(cell, ACTIV, left, DRAIN_Y - 0.15, left + 0.30, DRAIN_Y + 0.15)
        box(cell, ACTIV, left, DRAIN_Y + 0.15, left + PULLUP_WIDTH, top - 0.15)
        box(cell, ACTIV, left, top - 0.15, left + 0.30, top + 0.15)

    # ------------------------------------------------------------------------
    # Wells and implant
    # ------------------------------------------------------------------------

    box(cell, NWELL, LEFT_PMOS - 0.31, 0, RIGHT_PMOS + 0.30 + 0.32, top + 0.46)
    box(cell, PSD, LEFT_PMOS - 0.31, DRAIN_Y - 0.33, RIGHT_PMOS + 0.48, top + 0.33)

    # ------------------------------------------------------------------------
    # Poly
    # ------------------------------------------------------------------------

    box(cell, POLY, 0, WL_BOTTOM, WIDTH, WL_BOTTOM + ACCESS_LENGTH)
    pullup_bottom = GATE_TOP - PULLUP_LENGTH

    # left inverter gate (qb), with the contact pad for the qb node
    driver_bottom = GATE_TOP - DRIVER_LENGTH
    box(cell, POLY, 0.10, driver_bottom, 0.80, GATE_TOP)
    box(cell, POLY, 0.80, pullup_bottom, 1.87, GATE_TOP)
    box(cell, POLY, 1.57, QB_GATE_Y - 0.15, 1.87, QB_GATE_Y + 0.15)

    # right inverter gate (q), dropping under the q-side pull-up to its contact
    box(cell, POLY, RIGHT_STRIP - 0.10, driver_bottom, WIDTH - 0.10, GATE_TOP)
    box(cell, POLY, 2.05, pullup_bottom, RIGHT_STRIP - 0.10, GATE_TOP)
    box(cell, POLY, 2.05, CROSS_Y - 0.15, 2.18, GATE_TOP)
    box(cell, POLY, LEFT_PMOS, CROSS_Y - 0.15, 2.18, CROSS_Y - 0.02)
    box(cell, POLY, LEFT_PMOS, CROSS_Y - 0.15, LEFT_PMOS + 0.30, CROSS_Y + 0.15)

    # ------------------------------------------------------------------------
    # Contacts
    # ------------------------------------------------------------------------

    pmos_left = LEFT_PMOS + 0.15
    pmos_right = RIGHT_PMOS + 0.15
    for x in (BL_X, BLB_X):
        square(cell, CONT, x, 0, CONTACT)
        square(cell, CONT, x, DRAIN_Y, CONTACT)
        square(cell, CONT, x, top, CONTACT)
    for x in (pmos_left, pmos_right):
        square(cell, CONT, x, DRAIN_Y, CONTACT)
        square(cell, CONT, x, top, CONTACT)
    square(cell, CONT, 1.72, QB_GATE_Y, CONTACT)
    square(cell, CONT, pmos_left, CROSS_Y, CONTACT)

    # ------------------------------------------------------------------------
    # Metal1
    # ------------------------------------------------------------------------

    for x in (BL_X, BLB_X):
        box(cell, METAL1, x - 0.13, -0.18, x + 0.13, 0.18)

    # q node
    box(cell, METAL1, BL_X - 0.13, DRAIN_Y - 0.08, pmos_left + 0.13, DRAIN_Y + 0.08)
    box(cell, METAL1, pmos_left - 0.08, CROSS_Y - 0.13, pmos_left + 0.08, DRAIN_Y + 0.08)

    # qb node
    box(cell, METAL1, 1.59, QB_GATE_Y - 0.08, pmos_right + 0.13, QB_GATE_Y + 0.08)
    box(cell, METAL1, pmos_right - 0.08, DRAIN_Y - 0.08, pmos_right + 0.08, QB_GATE_Y + 0.08)
    box(cell, METAL1, pmos_right - 0.13, DRAIN_Y - 0.08, BLB_X + 0.13, DRAIN_Y + 0.08)

    # supplies on the shared top edge
    box(cell, METAL1, pmos_left - 0.13, top - 0.11, pmos_right + 0.13, top + 0.11)
    box(cell, METAL1, -0.15, top - 0.11, BL_X + 0.13, top + 0.11)
    box(cell, METAL1, BLB_X - 0.13, top - 0.11, WIDTH + 0.15, top + 0.11)

    # ------------------------------------------------------------------------
    # Via1 and Metal2
    # ------------------------------------------------------------------------

    for x in (BL_X, BLB_X):
        square(cell, VIA1, x, 0, VIA)
        box(cell, METAL2, x - 0.10, -0.15, x + 0.10, top)
    for x in (0, VDD_X, WIDTH):
        square(cell, VIA1, x, top, VIA)
        box(cell, METAL2, x - 0.10, 0, x + 0.10, top + 0.15)
    return cell


# ============================================================================
# Tile
# ============================================================================

COUNT = 6

# ring offsets from the cell array, outward
AVSS_IN, AVSS_OUT = 0.38, 0.64
VDD_IN, VDD_OUT   = 0.95, 0.95 + STRAP
NTAP_IN, NTAP_OUT = 1.05, 1.35
WELL_IN, WELL_OUT = 0.81, 1.59
PTAP_IN, PTAP_OUT = 1.85, 2.15
VSS_IN, VSS_OUT   = 1.75, 1.75 + STRAP

WL_PAD_X = -0.55


def placement(row, column):
    """Origin, rotation and reflection that mirror a cell about its shared edges."""
    flip_x, flip_y = column % 2, row % 2
    origin = ((column + flip_x) * WIDTH, (row + flip_y) * HEIGHT)
    if flip_x and flip_y:
        return origin, math.pi, False
    if flip_x:
        return origin, math.pi, True
    return origin, 0, bool(flip_y)


def to_tile(row, column, x, y):
    """A point of cell (row, column) in tile coordinates."""
    tile_x = (column + 1) * WIDTH - x if column % 2 else column * WIDTH + x
    tile_y = (row + 1) * HEIGHT - y if row % 2 else row * HEIGHT + y
    return tile_x, tile_y


def ring(cell, layer, inner, outer, right, top, skip=()):
    """Rectangular ring between offsets inner and outer around the array."""
    box(cell, layer, -outer, -outer, right + outer, -inner)
    box(cell, layer, -outer, top + inner, right + outer, top + outer)
    box(cell, layer, right + inner, -outer, right + outer, top + outer)
    # left side, with gaps where the dummy wordlines pass
    edges = [-outer] + [value for y in skip for value in (y - 0.25, y + 0.25)] + [top + outer]
    for bottom, upper in zip(edges[0::2], edges[1::2]):
        box(cell, layer, -outer, bottom, -inner, upper)


def stitch(cell, layer, size, inner, outer, right, top, pitch, skip=()):
    """Row of cuts along the middle of a ring, clear of its corners and gaps."""
    middle = (inner + outer) / 2
    count_x = int((right + 2 * inner) // pitch)
    start_x = (right - (count_x - 1) * pitch) / 2
    for index in range(count_x):
        x = start_x + index * pitch
        square(cell, layer, x, -middle, size)
        square(cell, layer, x, top + middle, size)
    count_y = int((top + 2 * inner) // pitch)
    start_y = (top - (count_y - 1) * pitch) / 2
    for index in range(count_y):
        y = start_y + index * pitch
        square(cell, layer, right + middle, y, size)
        if all(abs(y - gap) > 0.45 for gap in skip):
            square(cell, layer, -middle, y, size)


def wordline_y(row):
    return to_tile(row, 0, 0, WL_BOTTOM + ACCESS_LENGTH / 2)[1]


def draw_tile(bitcell: gdstk.Cell) -> gdstk.Cell:
    tile = gdstk.Cell("sram_tile")
    right, top = COUNT * WIDTH, COUNT * HEIGHT
    for row in range(COUNT):
        for column in range(COUNT):
            origin, rotation, reflect = placement(row, column)
            tile.add(gdstk.Reference(bitcell, origin, rotation=rotation, x_reflection=reflect))

    # ------------------------------------------------------------------------
    # Wells and ties
    # ------------------------------------------------------------------------

    dummy_rows = [wordline_y(0), wordline_y(COUNT - 1)]
    ring(tile, NWELL, WELL_IN, WELL_OUT, right, top)
    ring(tile, ACTIV, NTAP_IN, NTAP_OUT, right, top, skip=dummy_rows)
    ring(tile, ACTIV, PTAP_IN, PTAP_OUT, right, top, skip=dummy_rows)
    ring(tile, PSD, PTAP_IN - 0.03, PTAP_OUT + 0.03, right, top)
    stitch(tile, CONT, CONTACT, NTAP_IN, NTAP_OUT, right, top, 0.50, skip=dummy_rows)
    stitch(tile, CONT, CONTACT, PTAP_IN, PTAP_OUT, right, top, 0.50, skip=dummy_rows)
    for column in range(COUNT):
        x0 = to_tile(0, column, LEFT_PMOS - 0.31, 0)[0]
        x1 = to_tile(0, column, RIGHT_PMOS + 0.62, 0)[0]
        box(tile, NWELL, min(x0, x1), -WELL_IN, max(x0, x1), 0)
        box(tile, NWELL, min(x0, x1), top, max(x0, x1), top + WELL_IN)

    # ------------------------------------------------------------------------
    # Supply straps
    # ------------------------------------------------------------------------

    for layer in (METAL1, METAL2):
        ring(tile, layer, VDD_IN, VDD_OUT, right, top)
        ring(tile, layer, VSS_IN, VSS_OUT, right, top)
    stitch(tile, VIA1, VIA, VDD_IN, VDD_OUT, right, top, 0.60)
    stitch(tile, VIA1, VIA, VSS_IN, VSS_OUT, right, top, 0.60)

    # avss straps above and below, fed by the avss lines on column edges
    box(tile, METAL1, -0.15, -AVSS_OUT, right + 0.15, -AVSS_IN)
    box(tile, METAL1, -0.15, top + AVSS_IN, right + 0.15, top + AVSS_OUT)
    middle = (AVSS_IN + AVSS_OUT) / 2
    for column in range(COUNT + 1):
        x = column * WIDTH
        box(tile, METAL2, x - 0.10, -AVSS_OUT - 0.02, x + 0.10, 0)
        box(tile, METAL2, x - 0.10, top, x + 0.10, top + AVSS_OUT + 0.02)
        square(tile, VIA1, x, -middle, VIA)
        square(tile, VIA1, x, top + middle, VIA)

    # vdd lines and the dummy columns' bitlines run on into the vdd straps
    for column in range(COUNT):
        lines = [VDD_X] + ([BL_X, BLB_X] if column in (0, COUNT - 1) else [])
        for x in lines:
            tile_x = to_tile(0, column, x, 0)[0]
            box(tile, METAL2, tile_x - 0.10, -VDD_IN, tile_x + 0.10, 0)
            box(tile, METAL2, tile_x - 0.10, top, tile_x + 0.10, top + VDD_IN)

    # ------------------------------------------------------------------------
    # Wordline ends
    # ------------------------------------------------------------------------
    # Live wordlines end in a contacted pad for their label. The dummy rows'
    # wordlines pass under the vdd strap, through gaps in both tie rings, to a
    # contact under the vss strap.

    tie_middle = (PTAP_IN + PTAP_OUT) / 2
    for row in range(COUNT):
        y = wordline_y(row)
        if row in (0, COUNT - 1):
            box(tile, POLY, -tie_middle - 0.15, y - ACCESS_LENGTH / 2, 0, y + ACCESS_LENGTH / 2)
            box(tile, POLY, -tie_middle - 0.15, y - 0.15, -tie_middle + 0.15, y + 0.15)
            square(tile, CONT, -tie_middle, y, CONTACT)
        else:
            box(tile, POLY, WL_PAD_X - 0.15, y - ACCESS_LENGTH / 2, 0, y + ACCESS_LENGTH / 2)
            box(tile, POLY, WL_PAD_X - 0.15, y - 0.15, WL_PAD_X + 0.15, y + 0.15)
            square(tile, CONT, WL_PAD_X, y, CONTACT)
            box(tile, METAL1, WL_PAD_X - 0.16, y - 0.16, WL_PAD_X + 0.16, y + 0.16)
            tile.add(gdstk.Label(f"wl{row - 1}", (WL_PAD_X, y), layer=M1_TEXT[0], texttype=M1_TEXT[1]))

    # ------------------------------------------------------------------------
    # Port labels
    # ------------------------------------------------------------------------

    def label(text, layer, point):
        tile.add(gdstk.Label(text, point, layer=layer[0], texttype=layer[1]))

    for column in range(1, COUNT - 1):
        label(f"bl{column - 1}", M2_TEXT, to_tile(2, column, BL_X, HEIGHT / 2))
        label(f"blb{column - 1}", M2_TEXT, to_tile(2, column, BLB_X, HEIGHT / 2))
    label("q", M1_TEXT, to_tile(2, 2, 1.00, DRAIN_Y))
    label("qb", M1_TEXT, to_tile(2, 2, 2.90, DRAIN_Y))
    label("vdd", M1_TEXT, (right / 2, -(VDD_IN + VDD_OUT) / 2))
    label("vss", M1_TEXT, (right / 2, -(VSS_IN + VSS_OUT) / 2))
    label("avss", M1_TEXT, (right / 2, -middle))
    return tile


# ============================================================================
# Lone cell
# ============================================================================
# Alone, the cell has no ties: its NWell and substrate are labelled as vdd and
# vss pieces that the tile's rings join, and its two avss lines are joined by
# the tile's avss straps.

def label_cell(cell: gdstk.Cell) -> gdstk.Cell:
    labels = [
        ("bl",   (10, 25), BL_X, HEIGHT / 2),
        ("blb",  (10, 25), BLB_X, HEIGHT / 2),
        ("wl",   POLY,     1.00, WL_BOTTOM + ACCESS_LENGTH / 2),
        ("q",    M1_TEXT,  1.00, DRAIN_Y),
        ("qb",   M1_TEXT,  2.90, DRAIN_Y),
        ("vdd",  M1_TEXT,  VDD_X, HEIGHT),
        ("vdd",  NWELL,    VDD_X, 0.30),
        ("avss", M1_TEXT,  0.20, HEIGHT),
        ("avss", M1_TEXT,  WIDTH - 0.20, HEIGHT),
        ("vss",  (46, 25), 0.20, 0.80),
    ]
    for text, layer, x, y in labels:
        cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))
    return cell


# ============================================================================
# Output
# ============================================================================

def main() -> int:
    root = pathlib.Path(__file__).resolve().parent.parent
    folder = root / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)

    bitcell = draw_cell()
    library = gdstk.Library("atalis_sram", unit=1e-6, precision=1e-9)
    library.add(bitcell, draw_tile(bitcell))
    library.write_gds(folder / "sram_tile.gds")

    lone = gdstk.Library("atalis_sram", unit=1e-6, precision=1e-9)
    lone.add(label_cell(draw_cell()))
    lone.write_gds(folder / "sram_cell.gds")
    print(f"wrote {folder.relative_to(root)}/sram_tile.gds and sram_cell.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
