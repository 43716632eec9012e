# Draw the isalow 16 x 16 bit cell array from the kit's PCells (klayout -zz -rd output=FILE -r THIS)

import pya

ROWS = 16
COLUMNS = 16
HALF = COLUMNS // 2

# cell pitch, centre channel and edge margin (um)
WIDTH = 6.71
HEIGHT = 2.6
CHANNEL = 2.0
MARGIN = 1.5

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

LAYERS = {
    "active": (1, 0), "poly": (5, 0), "contact": (6, 0), "metal1": (8, 0), "metal1_pin": (8, 2),
    "via1": (19, 0), "metal2": (10, 0), "metal2_pin": (10, 2), "via2": (29, 0), "metal3": (30, 0),
    "metal3_pin": (30, 2), "nwell": (31, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(cell, name, left, bottom, right, top):
    cell.shapes(layer[name]).insert(pya.DBox(left, bottom, right, top))


def pcell(cell, name, x, y, **params):
    device = layout.create_cell(name, "SG13_dev", {key: f"{value}u" if key in ("w", "l") else str(value)
                                                   for key, value in params.items()})
    # A PCell that raises inside KLayout still returns a cell, and KLayout exits 0 after a script raises.
    # Stop before the GDS is written, so that make finds none.
    if device is None or pya.Region(device.begin_shapes_rec(layer["contact"])).is_empty():
        raise SystemExit(f"the kit's PCell {name} {params} drew no device")
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x, y)))


def pin(cell, name, text, left, bottom, right, top):
    box(cell, name, left, bottom, right, top)
    cell.shapes(layer[name]).insert(pya.DText(text, pya.DTrans((left + right) / 2, (bottom + top) / 2)))


def via_stack(cell, x, y, to_metal3):
    """Poly contact up to Metal2 (and Metal3), all centred on one point."""
    box(cell, "poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, "contact", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
    box(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "metal2", x - 0.195, y - 0.195, x + 0.195, y + 0.195)
    if to_metal3:
        box(cell, "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# Bit cell tile
#   VSS rail on the bottom edge and VDDA rail on the top edge, each shared with the mirrored row
#   beside it, as are the ptap, the ntap and the n-well band. Every gate runs vertically.
tile = layout.create_cell("isalow_bitcell_tile")

NMOS_Y = 0.45
PMOS_Y = 1.90
WELL_Y = 1.58

# x of each device's left active edge; a gate sits at +0.34..0.47, contacts at +0.07..0.23 and +0.58..0.74
PG_L, PD_L, PD_R, PG_R, RD_LOW, RD_ACC = 0.45, 1.47, 2.55, 3.57, 4.77, 5.79

pcell(tile, "nmos", PG_L, NMOS_Y, w=0.80, l=0.13, ng=1)
pcell(tile, "nmos", PD_L, NMOS_Y, w=0.50, l=0.13, ng=1)
pcell(tile, "nmos", PD_R, NMOS_Y, w=0.50, l=0.13, ng=1)
pcell(tile, "nmos", PG_R, NMOS_Y, w=0.80, l=0.13, ng=1)
pcell(tile, "nmos", RD_LOW, NMOS_Y, w=0.30, l=0.13, ng=1)
pcell(tile, "nmos", RD_ACC, NMOS_Y, w=0.30, l=0.13, ng=1)
# The pmos PCell puts its gate 0.03 um further right than the nmos one.
pcell(tile, "pmos", PD_L - 0.03, PMOS_Y, w=0.15, l=0.13, ng=1)
pcell(tile, "pmos", PD_R - 0.03, PMOS_Y, w=0.15, l=0.13, ng=1)

# ties, centred on the shared rails so that mirrored rows overlay them exactly
# The ptap sits between this cell's read gate and the next cell's pass gate, the one gap wide enough for
# the pSD area rule with 0.3 um from every NMOS gate.
pcell(tile, "ptap1", RD_ACC + 0.80, -0.18, w=0.58, l=0.36)
pcell(tile, "ntap1", RD_LOW + 0.49, HEIGHT - 0.26, w=1.0, l=0.52)

# rails and well
box(tile, "metal1", 0, -0.2, WIDTH, 0.2)
box(tile, "metal1", 0, HEIGHT - 0.2, WIDTH, HEIGHT + 0.2)
box(tile, "nwell", 0, WELL_Y, WIDTH, 2 * HEIGHT - WELL_Y)

# inverter gates, nmos to pmos
for left in (PD_L, PD_R):
    box(tile, "poly", left + 0.34, 0.9, left + 0.47, PMOS_Y)

# Q: PG_L and PD_L drains, PU_L drain, gate of the right inverter
box(tile, "metal1", PG_L + 0.58, 0.6, PD_L + 0.23, 0.8)
box(tile, "metal1", PD_L + 0.04, NMOS_Y, PD_L + 0.23, 2.18)
box(tile, "metal1", PD_L + 0.04, 1.15, PD_R + 0.34, 1.31)
box(tile, "poly", PD_R + 0.06, 1.08, PD_R + 0.47, 1.38)
box(tile, "contact", PD_R + 0.13, 1.15, PD_R + 0.29, 1.31)

# QB: PD_R and PG_R drains, PU_R drain, gates of the left inverter and of RDLOW
box(tile, "metal1", PD_R + 0.58, 0.6, PG_R + 0.23, 0.8)
box(tile, "metal1", PD_R + 0.58, NMOS_Y, PD_R + 0.77, 2.18)
box(tile, "metal1", PG_R + 0.07, NMOS_Y, PG_R + 0.23, 1.65)
box(tile, "metal1", PD_L + 0.48, 1.49, RD_LOW + 0.535, 1.65)
box(tile, "poly", PD_L + 0.34, 1.42, PD_L + 0.76, 1.72)
box(tile, "contact", PD_L + 0.53, 1.49, PD_L + 0.69, 1.65)
box(tile, "poly", RD_LOW + 0.34, 0.9, RD_LOW + 0.47, 1.72)
box(tile, "poly", RD_LOW + 0.255, 1.42, RD_LOW + 0.555, 1.72)
box(tile, "contact", RD_LOW + 0.325, 1.49, RD_LOW + 0.485, 1.65)

# sources to the rails
for left in (PD_L + 0.58, PD_R + 0.07):
    box(tile, "metal1", left, 0, left + 0.16, NMOS_Y + 0.5)
box(tile, "metal1", RD_LOW + 0.07, 0, RD_LOW + 0.23, NMOS_Y + 0.3)
for left in (PD_L - 0.03 + 0.64, PD_R - 0.03 + 0.07):
    box(tile, "metal1", left, PMOS_Y + 0.02, left + 0.16, HEIGHT)

# read stack: RDLOW drain to RDACC source
box(tile, "metal1", RD_LOW + 0.58, NMOS_Y, RD_ACC + 0.23, NMOS_Y + 0.3)

# Bitlines on Metal2, each over a jog from its terminal
box(tile, "metal1", 0.055, NMOS_Y, PG_L + 0.23, 0.74)
box(tile, "via1", 0.105, 0.5, 0.295, 0.69)
box(tile, "metal2", 0.10, 0, 0.30, HEIGHT)

box(tile, "metal1", PG_R + 0.58, NMOS_Y, PG_R + 1.065, 0.74)
box(tile, "via1", PG_R + 0.825, 0.5, PG_R + 1.015, 0.69)
box(tile, "metal2", PG_R + 0.82, 0, PG_R + 1.02, HEIGHT)

box(tile, "metal1", RD_ACC + 0.55, NMOS_Y, RD_ACC + 0.77, 0.87)
box(tile, "via1", RD_ACC + 0.565, 0.5, RD_ACC + 0.755, 0.69)
box(tile, "metal2", RD_ACC + 0.56, 0, RD_ACC + 0.76, HEIGHT)

# Wordline straps on Metal3; each pass gate and the read access gate reach theirs through a via stack
WWL_Y = 2.0
RWL_Y = 1.21
box(tile, "metal3", 0, WWL_Y - 0.15, WIDTH, WWL_Y + 0.15)
box(tile, "metal3", 0, RWL_Y - 0.15, WIDTH, RWL_Y + 0.15)
for left in (PG_L, PG_R):
    box(tile, "poly", left + 0.34, 1.3, left + 0.47, WWL_Y + 0.15)
    via_stack(tile, left + 0.405, WWL_Y, True)
# The RWL stack sits left of its gate to keep its Metal2 clear of RBL.
box(tile, "poly", RD_ACC + 0.34, 0.9, RD_ACC + 0.47, RWL_Y + 0.15)
box(tile, "poly", RD_ACC + 0.07, RWL_Y - 0.15, RD_ACC + 0.47, RWL_Y + 0.15)
via_stack(tile, RD_ACC + 0.07, RWL_Y, True)


# Array
top = layout.create_cell("isalow_array")


def column_x(column):
    return column * WIDTH + (CHANNEL if column >= HALF else 0)


RIGHT = column_x(COLUMNS - 1) + WIDTH
TOP = ROWS * HEIGHT

for row in range(ROWS):
    for column in range(COLUMNS):
        x = column_x(column)
        if row % 2:
            transform = pya.DTrans(pya.DTrans.M0, x, (row + 1) * HEIGHT)
        else:
            transform = pya.DTrans(pya.DTrans.R0, x, row * HEIGHT)
        top.insert(pya.DCellInstArray(tile.cell_index(), transform))


def row_y(row, local):
    return (row + 1) * HEIGHT - local if row % 2 else row * HEIGHT + local


# Rails, wells and wordlines across the edges and the channel
spans = [(-MARGIN, 0), (column_x(HALF - 1) + WIDTH, column_x(HALF)), (RIGHT, RIGHT + MARGIN)]
for left, right in spans:
    for boundary in range(ROWS + 1):
        box(top, "metal1", left, boundary * HEIGHT - 0.2, right, boundary * HEIGHT + 0.2)
    for boundary in range(1, ROWS, 2):
        box(top, "nwell", left, boundary * HEIGHT - (HEIGHT - WELL_Y), right, boundary * HEIGHT + (HEIGHT - WELL_Y))
for row in range(ROWS):
    for local in (WWL_Y, RWL_Y):
        y = row_y(row, local)
        box(top, "metal3", spans[1][0], y - 0.15, spans[1][1], y + 0.15)

# Dummy poly where a missing neighbour's nearest gate would be: the outer columns of each half then see
# the same poly on both sides as the inner ones. The rules ask for none.
for row in range(ROWS):
    low, high = sorted((row_y(row, NMOS_Y - 0.18), row_y(row, NMOS_Y + 0.8 + 0.18)))
    short_low, short_high = sorted((row_y(row, NMOS_Y - 0.18), row_y(row, NMOS_Y + 0.52)))
    for first in (0, HALF):
        x = column_x(first) - WIDTH + RD_ACC + 0.34
        box(top, "poly", x, short_low, x + 0.13, short_high)
        x = column_x(first + HALF - 1) + WIDTH + PG_L + 0.34
        box(top, "poly", x, low, x + 0.13, high)

# Supply straps on Metal2 at both edges and in the channel, with a via on each rail of their net
for left, right in spans:
    middle = (left + right) / 2
    for net, x, first in (("VSS", middle - 0.5, 0), ("VDDA", middle + 0.15, 1)):
        box(top, "metal2", x, -0.2, x + 0.4, TOP + 0.2)
        for boundary in range(first, ROWS + 1, 2):
            y = boundary * HEIGHT
            box(top, "via1", x + 0.105, y - 0.095, x + 0.295, y + 0.095)
        if left != spans[1][0]:
            pin(top, "metal2_pin", net, x, TOP / 2 - 0.5, x + 0.4, TOP / 2 + 0.5)

# Pins: write bitlines on the row 15 edge, read bitlines on the row 0 edge, wordlines in the channel
for column in range(COLUMNS):
    x = column_x(column)
    for name, left in (("WBL", 0.10), ("WBLB", PG_R + 0.82)):
        box(top, "metal2", x + left, TOP, x + left + 0.2, TOP + 0.4)
        pin(top, "metal2_pin", f"{name}{column}", x + left, TOP, x + left + 0.2, TOP + 0.4)
    left = RD_ACC + 0.56
    box(top, "metal2", x + left, -0.4, x + left + 0.2, 0)
    pin(top, "metal2_pin", f"RBL{column}", x + left, -0.4, x + left + 0.2, 0)
for row in range(ROWS):
    for name, local in (("WWL", WWL_Y), ("RWL", RWL_Y)):
        y = row_y(row, local)
        pin(top, "metal3_pin", f"{name}{row}", spans[1][0] + 0.5, y - 0.15, spans[1][1] - 0.5, y + 0.15)

try:
    output
except NameError:
    output = "build/gds/isalow_array.gds"
layout.write(output)
print(f"isalow_array: {RIGHT + 2 * MARGIN:.3f} x {TOP:.3f} um in {output}")
