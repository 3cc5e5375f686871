import klayout.db as db

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("dac_array")

LAYERS = {
    "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "vmim": (129, 0),
    "tv1": (125, 0), "tm1": (126, 0),
}
PIN = {"m3": 30, "m5": 67, "tm1": 126}
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layer[name]).insert(db.DBox(x1, y1, x2, y2))


def cut(name, x, y):
    # one 0.19 um via of Via3 or Via4 centred on x, y
    box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(name, text, x, y, width=1.0, height=1.0):
    shape = db.DBox(snap(x - width / 2), snap(y - height / 2), snap(x + width / 2), snap(y + height / 2))
    top.shapes(layer[name]).insert(shape)
    top.shapes(layout.layer(PIN[name], 2)).insert(shape)
    top.shapes(layout.layer(PIN[name], 25)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


variants = {}


def mim(x, y, width, length):
    key = (width, length)
    if key not in variants:
        variants[key] = layout.create_cell("cmim", "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u"})
    top.insert(db.DCellInstArray(variants[key].cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


# unit grid
# 6 x 6 um units at an 8 um pitch. Each bottom plate runs 0.88 um past its MIM, leaving gaps of
# 0.24 um, because the top plate sees the substrate through every gap.
UNIT = 6.0
PITCH = 8.0
MARGIN = 0.88
COLUMNS, ROWS = 15, 17
# the lsb columns sit right of the msb array; the second one is set 4 um further out to leave
# room for the bridge's bottom plate to reach the lsb node's TopMetal1 through a TopVia1
LSB_COLUMNS = (15, 16)
LSB_SHIFT = 4.0
# the lsb columns stand off the msb array, because their top plate's coupling to the msb top plate
# adds to the bridge a part that does not follow the cap corner
LSB_GAP = 4.0
# the bridge keeps the unit's width, and its length is set from the extracted lsb node
BRIDGE_L = 6.26
CENTRE = (7, 8)
# the dummy ring stands 6 um further out than the pitch, to make room for the guard below the
# sheet's edge (see the guard segments)
RING_OUT = 6.0


def origin(column, row):
    shift = LSB_GAP * (column >= LSB_COLUMNS[0]) + LSB_SHIFT * (column >= LSB_COLUMNS[1])
    x, y = column * PITCH + shift, row * PITCH
    x += RING_OUT * ((column > LSB_COLUMNS[1]) - (column < 0))
    y += RING_OUT * ((row >= ROWS) - (row < 0))
    return x, y


# common-centroid assignment of the msb units
# the even cells of a checkerboard take bit 11 and the odd cells with an even column bit 10; the
# rest, less the centre, form a grid of half the size that splits the same way for bits 9 and 8,
# and again for 7, 6 and 5. Every bit is symmetric about the centre cell, which takes bit 4.
def msb_bit(column, row):
    if (column, row) == CENTRE:
        return 4
    i, j = column, row
    for bit in (11, 9, 7):
        if (i + j) % 2 == 0:
            return bit
        if i % 2 == 0:
            return bit - 1
        i, j = (i - 1) // 2, j // 2
    return 5


nets = {(column, row): f"B{msb_bit(column, row)}" for column in range(COLUMNS) for row in range(ROWS)}

# bridge and lsb array beside the centre row, about the middle of the two lsb columns
# the quarter units take the outer column, where their wide TopMetal1 patch keeps clear of the
# msb top plate
lsb = {
    (15, 8): "bridge", (16, 8): "B0",
    (15, 7): "B1", (16, 9): "B1",
    (15, 9): "B2", (16, 7): "B2", (15, 6): "B2", (16, 10): "B2",
    (15, 5): "B3", (16, 11): "B3", (15, 10): "B3", (16, 6): "B3",
    (16, 4): "B3", (15, 12): "B3", (15, 11): "B3", (16, 5): "B3",
    (16, 12): "BQ", (15, 4): "BH",
}
for column in LSB_COLUMNS:
    for row in range(ROWS):
        nets[column, row] = lsb.get((column, row), "dummy")

# ring of dummy units
for column in range(-1, LSB_COLUMNS[1] + 2):
    for row in range(-1, ROWS + 1):
        if (column, row) not in nets:
            nets[column, row] = "dummy"

MSB_NETS = [f"B{bit}" for bit in range(11, 3, -1)]
LSB_NETS = ["B3", "B2", "B1", "B0", "BH", "BQ"]


def plate(cell):
    # net of the unit's top plate
    net = nets.get(cell)
    if net is None or net == "dummy":
        return "VSSA" if net else None
    return "TOP" if cell[0] < COLUMNS or net == "bridge" else "LSB"


# dummies
# drawn by hand with a small top-plate patch on the side away from the array, because the
# PCell's full patch beside an edge unit couples the top plate to VSSA by its sidewall
LAST = LSB_COLUMNS[1] + 1
TIE = 1.9


def outward(cell):
    column, row = cell
    if row < 0 or row >= ROWS:
        return (0, 1 if row >= 0 else -1)
    if column < 0 or column == LAST:
        return (1 if column >= 0 else -1, 0)
    return (0, 1 if row > ROWS // 2 else -1)


def dummy(cell, x, y):
    top.shapes(layout.layer(36, 0)).insert(db.DBox(snap(x), snap(y), snap(x + UNIT), snap(y + UNIT)))
    step = outward(cell)
    middle = UNIT / 2
    ring = cell[0] in (-1, LAST) or cell[1] in (-1, ROWS)
    # patch and its Vmim centred on the outer side, carried out past the MIM edge
    if step[1]:
        edge = 0.9 if step[1] < 0 else UNIT - 1.32
        box("vmim", x + middle - 0.21, y + edge, x + middle + 0.21, y + edge + 0.42)
        inner = y + edge + 0.42 + 0.64 if step[1] < 0 else y + edge - 0.64
        # the lsb columns' dummies chain onto the next dummy out
        if ring:
            outer = y - PITCH / 2 if step[1] < 0 else y + UNIT + PITCH / 2
        else:
            outer = origin(cell[0], cell[1] + step[1])[1] + (1.5 if step[1] < 0 else 4.5)
        box("tm1", x + middle - TIE / 2, inner, x + middle + TIE / 2, outer)
    else:
        edge = 0.9 if step[0] < 0 else UNIT - 1.32
        box("vmim", x + edge, y + middle - 0.21, x + edge + 0.42, y + middle + 0.21)
        inner = x + edge + 0.42 + 0.64 if step[0] < 0 else x + edge - 0.64
        outer = x - PITCH / 2 if step[0] < 0 else x + UNIT + PITCH / 2
        box("tm1", inner, y + middle - TIE / 2, outer, y + middle + TIE / 2)


def bottom_plate(cell):
    # a dummy keeps the least Metal5 margin toward a unit, to stay clear of the top-plate sheet
    x, y = origin(*cell)
    margins = [MARGIN] * 4
    if nets[cell] == "dummy":
        for index, step in enumerate(((-1, 0), (0, -1), (1, 0), (0, 1))):
            if nets.get((cell[0] + step[0], cell[1] + step[1]), "dummy") != "dummy":
                margins[index] = 0.6
    return x - margins[0], y - margins[1], x + UNIT + margins[2], y + UNIT + margins[3]


# capacitors
for cell, net in nets.items():
    x, y = origin(*cell)
    if net == "bridge":
        mim(x, y + (UNIT - BRIDGE_L) / 2, UNIT, BRIDGE_L)
    elif net == "BH":
        mim(x, y + UNIT / 4, UNIT, UNIT / 2)
    elif net == "BQ":
        # quarter unit low in its cell, the quarter-unit termination high, its plate on the dummy above
        mim(x, y, UNIT, UNIT / 4)
        mim(x, y + UNIT * 3 / 4, UNIT, UNIT / 4)
        # one TopMetal1 patch over both, past every MIM edge, since the quarter's own is too narrow
        box("tm1", x - 0.3, y - 0.3, x + UNIT + 0.3, y + UNIT + 0.3)
        box("m5", x - MARGIN, y - MARGIN, x + UNIT + MARGIN, y + UNIT / 4 + 0.6)
        box("m5", x - MARGIN, y + UNIT * 3 / 4 - 0.6, x + UNIT + MARGIN, y + PITCH)
    elif net == "dummy":
        dummy(cell, x, y)
    else:
        mim(x, y, UNIT, UNIT)
    if net not in ("bridge", "BQ"):
        box("m5", *bottom_plate(cell))

# msb top plate: one TopMetal1 sheet over the whole array, out to the edge of every bottom plate
# straps across the gaps would see the substrate through each gap, and a sheet also gives every
# unit, the edge units included, the same TopMetal1 over its plate margin
sheet_x = (COLUMNS - 1) * PITCH + UNIT + MARGIN
box("tm1", -MARGIN, -MARGIN, sheet_x, (ROWS - 1) * PITCH + UNIT + MARGIN)

# lsb top plates: 1.64 um straps across the gaps between units of the node
STRAP = 1.64


def patch(cell):
    # bottom and top of a cell's TopMetal1 patch, from its origin
    return {"BH": (1.74, 4.26), "BQ": (-0.3, UNIT + 0.3)}.get(nets[cell], (0.48, UNIT - 0.48))


for cell in nets:
    if plate(cell) != "LSB":
        continue
    x, y = origin(*cell)
    middle = UNIT / 2
    right, above = (cell[0] + 1, cell[1]), (cell[0], cell[1] + 1)
    if plate(right) == "LSB":
        box("tm1", x + UNIT - 1.0, y + middle - STRAP / 2, origin(*right)[0] + 1.0, y + middle + STRAP / 2)
    if plate(above) == "LSB":
        box("tm1", x + middle - STRAP / 2, y + patch(cell)[1] - 0.5, x + middle + STRAP / 2, origin(*above)[1] + patch(above)[0] + 0.5)

# bridge top plate joined to the sheet
bx, by = origin(15, 8)
box("tm1", sheet_x - 1.0, by + UNIT / 2 - STRAP / 2, bx + 1.0, by + UNIT / 2 + STRAP / 2)

# bridge bottom plate to the lsb node
# its Metal5 runs out into the wide gap, where the lsb node's TopMetal1 comes down on a TopVia1
# 1.64 um clear of the bridge's own top plate
landing = bx + UNIT + 1.6
box("m5", bx + UNIT, by + (UNIT - BRIDGE_L) / 2 - 0.6, landing + 0.62, by + (UNIT + BRIDGE_L) / 2 + 0.6)
box("tv1", landing, by + UNIT / 2 - 0.21, landing + 0.42, by + UNIT / 2 + 0.21)
lx, _ = origin(16, 8)
box("tm1", landing - 0.42, by + UNIT / 2 - STRAP / 2, lx + 1.0, by + UNIT / 2 + STRAP / 2)

# dummy bottom plates merged, and a VSSA frame outside the ring
for cell, net in nets.items():
    if plate(cell) != "VSSA":
        continue
    x, y = origin(*cell)
    for step in ((1, 0), (0, 1)):
        other = (cell[0] + step[0], cell[1] + step[1])
        if plate(other) == "VSSA":
            near, far = bottom_plate(cell), bottom_plate(other)
            if step == (1, 0):
                box("m5", near[0], max(near[1], far[1]), far[2], min(near[3], far[3]))
            else:
                box("m5", max(near[0], far[0]), near[1], min(near[2], far[2]), far[3])

# the frame's TopMetal1 keeps 0.6 um from every MIM, and a TopVia1 at each tie lands it on Metal5
low_x, low_y = origin(-1, -1)
high_x, high_y = origin(LAST, ROWS)
frame = (low_x - PITCH / 2 - 0.2, low_y - PITCH / 2 - 0.2, high_x + UNIT + PITCH / 2 + 0.2, high_y + UNIT + PITCH / 2 + 0.2)
inside = (low_x - 0.6 - 0.1, low_y - 0.6 - 0.1, high_x + UNIT + 0.6 + 0.1, high_y + UNIT + 0.6 + 0.1)
for name, grow in (("tm1", 0.0), ("m5", 0.3)):
    box(name, frame[0] - grow, frame[1] - grow, inside[0], frame[3] + grow)
    box(name, inside[2], frame[1] - grow, frame[2] + grow, frame[3] + grow)
    box(name, frame[0] - grow, frame[1] - grow, frame[2] + grow, inside[1])
    box(name, frame[0] - grow, inside[3], frame[2] + grow, frame[3] + grow)
for cell in nets:
    if plate(cell) != "VSSA" or not (cell[0] in (-1, LAST) or cell[1] in (-1, ROWS)):
        continue
    x, y = origin(*cell)
    step = outward(cell)
    if step[1]:
        cx, cy = x + UNIT / 2, (frame[1] + inside[1]) / 2 if step[1] < 0 else (frame[3] + inside[3]) / 2
    else:
        cx, cy = (frame[0] + inside[0]) / 2 if step[0] < 0 else (frame[2] + inside[2]) / 2, y + UNIT / 2
    box("tv1", cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)

# bottom-plate tracks
# one Metal4 track for each net in each column, under the plates; in the lsb columns a track
# never passes below a strap, so it crosses a gap only where no lsb top plate lies over it
SLOTS = [-0.4 + 0.42 * index for index in range(5)] + [UNIT + 0.4 - 0.42 * index for index in range(5)]
BUS_NETS = MSB_NETS + LSB_NETS
BUS_PITCH, BUS_W = 1.6, 1.0
bus_top = -PITCH - PITCH / 2 - 1.5 - RING_OUT
bus_y = {net: bus_top - BUS_W / 2 - index * BUS_PITCH for index, net in enumerate(BUS_NETS)}
bus_span = {}
track_x = {}

for column in range(LSB_COLUMNS[1] + 1):
    column_nets = sorted({nets[column, row] for row in range(ROWS)} & set(BUS_NETS), key=BUS_NETS.index)
    x0, _ = origin(column, 0)
    # an msb column has at most five nets, so its right slots stay free for the gap shields below
    assert column >= COLUMNS or len(column_nets) <= 5, (column, column_nets)
    for slot, net in zip(SLOTS, column_nets):
        x = x0 + slot
        track_x.setdefault(column, {})[net] = x
        vias = []
        for row in range(ROWS):
            if nets[column, row] != net:
                continue
            _, y = origin(column, row)
            if net == "BH":
                vias += [y + UNIT * 3 / 8, y + UNIT * 5 / 8]
            elif net == "BQ":
                vias += [y + UNIT / 8]
            else:
                vias += [y + UNIT / 4, y + UNIT * 3 / 4]
        box("m4", x - 0.1, bus_y[net] - 0.2, x + 0.1, max(vias) + 0.2)
        for via_y in vias:
            cut("v4", x, via_y)
        cut("v3", x, bus_y[net])
        low, high = bus_span.get(net, (x, x))
        bus_span[net] = (min(low, x), max(high, x))



# guard below the sheet's edge
# The fringe of the TopMetal1 sheet's outer edge reached the dummies and the substrate (about
# 18 fF to VSSA and 12 fF to the substrate on the extraction), a top-plate parasitic that costs
# gain. A Metal5 guard 0.24 um outside the edge units' bottom plates takes that fringe onto
# bottom-plate nets instead, where it is weight. It is 4.98 um wide, just under the wide-metal
# width, and keeps 1 um from the dummies. The guard is cut into segments, one bit each, with
# lengths set on the extraction so that every bit's fringe to the top plate stays in proportion
# to its units (within 0.12 fF of its share). The left side is bit 11, tied to column 0's bit-11
# track by a Metal4 spur; the top and bottom segments land on a Via4 over a track of their bit,
# the top ones on a track carried up through the top row. The side that faces the lsb columns
# has no guard, since it would couple to the lsb node.
GUARD_IN = MARGIN + 0.24
GUARD_W = 4.98
top_y = (ROWS - 1) * PITCH + UNIT
right_x = (COLUMNS - 1) * PITCH + UNIT
GUARD_SEGMENTS = {
    "top": [("B10", -MARGIN, 67.5), ("B11", 67.74, right_x + MARGIN)],
    "bottom": [
        ("B10", -MARGIN, 7.8), ("B8", 8.04, 12.0), ("B7", 12.24, 24.8), ("B9", 25.04, 56.3),
        ("B5", 56.54, 60.5), ("B9", 60.74, 76.5), ("B11", 76.74, 86.5), ("B6", 86.74, 91.5),
        ("B8", 91.74, 106.0), ("B10", 106.24, right_x + MARGIN),
    ],
}

left = (-GUARD_IN - GUARD_W, -GUARD_IN)
box("m5", left[0], -GUARD_IN - GUARD_W, left[1], top_y + GUARD_IN + GUARD_W)
spur_y = 8 * PITCH + UNIT / 2
box("m4", left[0] + 0.5, spur_y - 0.15, track_x[0]["B11"] + 0.1, spur_y + 0.15)
for index in range(3):
    cut("v4", left[0] + 1.0 + 0.5 * index, spur_y)

for name, (low, high) in (("bottom", (-GUARD_IN - GUARD_W, -GUARD_IN)), ("top", (top_y + GUARD_IN, top_y + GUARD_IN + GUARD_W))):
    middle = (low + high) / 2
    for net, start, end in GUARD_SEGMENTS[name]:
        box("m5", start, low, end, high)
        # the first column whose track of this bit lies inside the segment
        x = next(track_x[column][net] for column in sorted(track_x)
                 if net in track_x[column] and start + 0.3 <= track_x[column][net] <= end - 0.3)
        if name == "top":
            box("m4", x - 0.1, 0.0, x + 0.1, middle + 0.3)
        cut("v4", x, middle)

# gap shields
# Each 0.24 um gap between two msb bottom plates showed the sheet the substrate. Each unit owns the
# gap on its right, shielded by a Metal4 strip beside its unused right track slots, and the gap
# above it, shielded by a Metal3 strip that reaches its plate through a Metal4 landing in the
# trackless middle of the cell. The units of the top row and the right column have no such gap.
for column in range(COLUMNS):
    for row in range(ROWS):
        x0, y0 = origin(column, row)
        if column + 1 < COLUMNS:
            box("m4", x0 + 6.0, y0 - 1.0, x0 + 7.25, y0 + 6.76)
            cut("v4", x0 + 6.3, y0 + 3.0)
        if row + 1 < ROWS:
            box("m3", x0 - MARGIN + 0.12, y0 + 6.74, x0 + UNIT + MARGIN - 0.12, y0 + 7.26)
            box("m4", x0 + 2.8, y0 + 5.9, x0 + 3.2, y0 + 7.2)
            cut("v4", x0 + 3.0, y0 + 6.2)
            cut("v3", x0 + 3.0, y0 + 7.0)

# buses below the ring, each bit's pin at its left end
left_edge = -PITCH - PITCH / 2 - 0.5 - RING_OUT
for net, (low, high) in bus_span.items():
    box("m3", left_edge, bus_y[net] - BUS_W / 2, high + 0.5, bus_y[net] + BUS_W / 2)
    label("m3", net, left_edge + 0.5, bus_y[net], 0.8, 0.8)

# top-plate pins on TopMetal1 over their units, and VSSA on the ring
cx, cy = origin(*CENTRE)
label("tm1", "TOP", cx + UNIT / 2, cy + UNIT / 2, 2.0, 2.0)
lx, ly = origin(16, 8)
label("tm1", "LSB", lx + UNIT / 2, ly + UNIT / 2, 2.0, 2.0)
rx, ry = origin(-1, ROWS // 2)
label("m5", "VSSA", rx + UNIT / 2, ry + UNIT / 2, 2.0, 2.0)

# no timestamps, so that two builds of one script are byte-identical
saving = db.SaveLayoutOptions()
saving.gds2_write_timestamps = False
layout.write(output, saving)
