import klayout.db as db

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("comparator")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METAL = {1: "m1", 2: "m2", 3: "m3", 4: "m4", 5: "m5", 6: "tm1"}
PIN = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126}
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


# drawing in the top cell, mirrored about x = 0 for the P half
class Canvas:
    def __init__(self, mirror=False):
        self.t = db.DTrans(db.DTrans.M90) if mirror else db.DTrans()

    def box(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        top.shapes(layer[name]).insert(self.t * db.DBox(x1, y1, x2, y2))

    def rect(self, name, x, y, width, height):
        self.box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hwire(self, name, x1, x2, y, width=0.2):
        self.box(name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, name, x, y1, y2, width=0.2):
        self.box(name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def place(self, pcell, x, y, **params):
        cell = layout.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
        top.insert(db.DCellInstArray(cell.cell_index(), self.t * db.DTrans(db.DVector(snap(x), snap(y)))))
        return cell

    def via(self, level, x, y, low=(0.29, 0.26)):
        cut = {1: "v1", 2: "v2", 3: "v3", 4: "v4"}[level]
        self.rect(cut, x, y, 0.19, 0.19)
        self.rect(METAL[level], x, y, *(low if level == 1 else (0.29, 0.29)))
        self.rect(METAL[level + 1], x, y, 0.29, 0.29)

    def stack(self, x, y, low, high, pad=(0.29, 0.26)):
        for level in range(low, high):
            self.via(level, x, y, pad)
        for level in range(low + 1, high):
            self.rect(METAL[level], x, y, 0.4, 0.4)

    def label(self, name, text, x, y, width=0.3, height=0.3, port=True):
        self.rect(name, x, y, width, height)
        if port:
            pin = layout.layer(PIN[name], 2)
            top.shapes(pin).insert(self.t * db.DBox(snap(x - width / 2), snap(y - height / 2), snap(x + width / 2), snap(y + height / 2)))
        top.shapes(layout.layer(PIN[name], 25)).insert(db.DText(text, self.t * db.DTrans(db.DVector(snap(x), snap(y)))))

    def switch(self, kind, x, y, w):
        # a single finger turned a quarter, with its gate along the row and x at its centre
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": "0.13u", "ng": "1"})
        turn = db.DTrans(db.DTrans.R90)
        activ = turn * db.Region(cell.begin_shapes_rec(layer["activ"])).bbox().to_dtype(layout.dbu)
        trans = db.DTrans(db.DTrans.R90, db.DVector(snap(x - activ.center().x), snap(y - activ.bottom)))
        top.insert(db.DCellInstArray(cell.cell_index(), self.t * trans))
        return Switch(cell, trans)

    def mos(self, kind, x, y, w, l, ng=1):
        cell = self.place(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        return Device(cell, x, y)

    def gate(self, device, fingers, side, span=None):
        edge = device.top if side == "n" else device.bottom
        sign = 1 if side == "n" else -1
        xs = [device.fingers[index] for index in fingers]
        near, far = edge + sign * 0.16, edge + sign * 0.46
        for index in fingers:
            self.box("poly", device.fingers[index] - device.length / 2, edge, device.fingers[index] + device.length / 2, near)
        left, right = span if span else (min(xs), max(xs))
        self.box("poly", left - 0.15, near, right + 0.15, far)
        middle = edge + sign * 0.31
        steps = max(1, round((right - left) / 0.4))
        contacts = [left + index * (right - left) / steps for index in range(steps + 1)] if span else xs
        for x in contacts:
            self.rect("cont", x, middle, 0.16, 0.16)
        self.box("m1", min(left, right) - 0.1, middle - 0.13, max(left, right) + 0.1, middle + 0.13)
        return middle

    def strap(self, device, strips, y):
        for index in strips:
            x = device.strips[index]
            self.box("m1", x - 0.08, y, x + 0.08, device.bottom + 0.1 if y < device.bottom else device.top - 0.1)

    def bar(self, device, strips, y):
        for index in strips:
            self.via(1, device.strips[index], y, (0.3, 0.3))
        xs = [device.strips[index] for index in strips]
        self.hwire("m2", min(xs), max(xs), y, 0.29)

    def pad(self, x, y, poly_x=None):
        self.rect("poly", x, y, 0.3, 0.3)
        if poly_x is not None and abs(poly_x - x) > 0.01:
            self.box("poly", x, y - 0.15, poly_x, y + 0.15)
        self.rect("cont", x, y, 0.16, 0.16)
        self.rect("m1", x, y, 0.26, 0.36)

    def poly_column(self, x, length, y1, y2):
        self.box("poly", x - length / 2, y1, x + length / 2, y2)


class Device:
    def __init__(self, cell, x, y):
        activ = db.Region(cell.begin_shapes_rec(layer["activ"])).bbox().to_dtype(layout.dbu)
        strips = [box.to_dtype(layout.dbu) for box in db.Region(cell.begin_shapes_rec(layer["m1"])).merged().each()]
        fingers = [box.to_dtype(layout.dbu) for box in db.Region(cell.begin_shapes_rec(layer["poly"])).merged().each()]
        self.strips = sorted(snap(x + box.bbox().center().x) for box in strips)
        self.fingers = sorted(snap(x + box.bbox().center().x) for box in fingers)
        self.length = fingers[0].bbox().width()
        self.left, self.right = snap(x + activ.left), snap(x + activ.right)
        self.bottom, self.top = snap(y + activ.bottom), snap(y + activ.top)
        self.middle = snap((self.bottom + self.top) / 2)


class Switch:
    def __init__(self, cell, trans):
        def boxes(name):
            region = db.Region(cell.begin_shapes_rec(layer[name])).merged()
            return sorted((trans * polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.bottom)

        self.strips = boxes("m1")
        self.poly = boxes("poly")[0]
        self.activ = trans * db.Region(cell.begin_shapes_rec(layer["activ"])).bbox().to_dtype(layout.dbu)


center = Canvas()
sides = {"n": Canvas(), "p": Canvas(mirror=True)}

# rows
VDD_LOW = (0.0, 1.0)
LOGIC_P = 1.9
TRACK = {"a": 3.0, 0: 3.5, 1: 4.0, 2: 4.5, 3: 5.0, 4: 5.5}
INPUT_Y = 6.05
LOGIC_N = 6.6
VSS_RAIL = (7.3, 8.1)
SWITCH_N = 8.5
SWITCH_P = 10.0
DIP_Y = 10.33
EXIT_Y = DIP_Y + 0.5
VDD_SWITCH = (11.3, 12.3)
PLATE_Y = 12.4
HALF = 61.2
SIDE = 7.5
INTEGRATION = 3.4

# core rows
PAIR_Y = 9.9
TAIL_Y = 8.75
RING = (3.6, 4.4, 12.7)
INPUT_X = 2.0
DIODE_X = 5.6
# right edge of the latch's n-well; each diode's bay starts 0.4 um inside it (0.3 um inside the
# well's left edge at -4.6 on the mirrored side)
LATCH_WELL_X = 4.9
DIODE_Y = 18.3
QUAD_Y = 13.85
NODE_Y, CROSS_P, CROSS_N, CLOCK_Y = 15.3, 15.8, 16.4, 16.9
LATCH_P = 17.4
HOLD_Y = 19.15
VDD_CORE = (20.25, 21.25)
SR_P, SR_N = 22.05, 25.55
SR_TRACK = {"lp": 24.05, "OUTP": 24.55, "OUTN": 25.05}
VSS_TOP = (26.45, 27.25)
TOP = 27.8

# supply rails
center.place("ntap1", -HALF, VDD_LOW[0], w=f"{2 * HALF:g}u", l="1u")
center.place("ptap1", -HALF, VSS_RAIL[0], w=f"{2 * HALF:g}u", l="0.8u")
center.box("nwell", -HALF - 0.24, VDD_LOW[0] - 0.24, HALF + 0.24, LOGIC_P + 0.6 + 0.31)


# gates
def inverter(canvas, x, input_y, output_y):
    p = canvas.mos("pmos", x, LOGIC_P, 0.6, 0.13)
    n = canvas.mos("nmos", x, LOGIC_N, 0.3, 0.13)
    canvas.strap(p, [0], VDD_LOW[1] - 0.2)
    canvas.strap(n, [0], VSS_RAIL[0] + 0.2)
    canvas.poly_column(p.fingers[0], p.length, p.top, n.bottom)
    canvas.box("m1", p.strips[1] - 0.08, p.top - 0.1, p.strips[1] + 0.08, n.bottom + 0.1)
    canvas.via(1, p.strips[1], output_y)
    input_x = p.fingers[0] - 0.4
    canvas.pad(input_x, input_y, p.fingers[0])
    canvas.stack(input_x, input_y, 1, 3)
    return input_x, p.strips[1]


def nor(canvas, x, p_y, n_y, wp, wn, a_y, b_y, vdd_y, vss_y):
    p = canvas.mos("pmos", x, p_y, 2 * wp, 0.13, 2)
    n = canvas.mos("nmos", x, n_y, 2 * wn, 0.13, 2)
    canvas.strap(p, [0], vdd_y)
    canvas.strap(n, [0, 2], vss_y)
    for index in (0, 1):
        canvas.poly_column(p.fingers[index], p.length, p.top, n.bottom)
    canvas.pad(p.fingers[0], a_y)
    canvas.via(1, p.fingers[0], a_y)
    canvas.pad(p.fingers[1], b_y)
    canvas.via(1, p.fingers[1], b_y)
    canvas.stack(n.strips[1], n.middle, 1, 3, (0.3, 0.3))
    canvas.stack(p.strips[2], p.middle, 1, 3, (0.3, 0.3))
    jog = p.top + 0.3
    canvas.vwire("m3", n.strips[1], n.middle, jog)
    canvas.hwire("m3", n.strips[1], p.strips[2], jog)
    canvas.vwire("m3", p.strips[2], jog, p.middle)
    return n.strips[1], n.middle


# trim input inverters
inverter_x = {4: -5.6, 3: -4.0, 2: -2.4, "a": -0.8, 1: 1.6, 0: 3.2}
trim_inputs = {}
for bit, x in inverter_x.items():
    input_x, output_x = inverter(center, x, INPUT_Y, TRACK[bit])
    trim_inputs[bit] = input_x
    center.vwire("m3", input_x, 0.3, INPUT_Y)
    center.label("m3", "TRIM5" if bit == "a" else f"TRIM{bit}", input_x, 0.3)
    if bit == "a":
        center.via(2, input_x, TRACK["a"])
        signb_x = output_x

# magnitude tracks, through the centre
for bit in range(5):
    center.hwire("m2", -HALF + 1.0, HALF - 1.0, TRACK[bit])

# sign tracks: TRIM5 to the P half, signb to the N half
center.hwire("m2", -HALF + 1.0, trim_inputs["a"] + 0.1, TRACK["a"])
center.hwire("m2", signb_x - 0.1, HALF - 1.0, TRACK["a"])

# trim switches, bank enables and capacitor banks, drawn for the N half and mirrored
UNIT_W = 1.14
# unit lengths a bit
# bits 1 to 4 are 45, 30, 15 and 5 nm over the least unit, so that each carry step also holds the
# couplings of 0.01 to 0.05 fF between neighbouring bits' bottom plates; bit 0 is longer still,
# because its plate is one row high and faces the VSSA dummy above it
UNIT_L = {0: 1.24, 1: 1.195, 2: 1.18, 3: 1.165, 4: 1.155}
PLATE_MARGIN = 0.6
# every unit owns a cell of plate, its MIM and the 0.6 um enclosure round it, so a bit's plate and
# its share of the TopMetal1 sheet grow with its units
# rows pitched for units up to 1.45 um long, so that tuning one bit leaves the others' plates alone
CELL_W = UNIT_W + 2 * PLATE_MARGIN
CELL_H = 1.45 + 2 * PLATE_MARGIN
# a strip in each gap between plates, so that no bit's plate couples to another's
# its lower part is tied to the node through the sheet and its upper part to VSSA; split 0.5 um
# above the rows' middle, a plate's edges then add to its bit about what they take from it, and
# the bit's fixed share is about 0.02 fF at every capacitor corner
STRIP_SPACE, STRIP_W = 0.6, 0.62
STRIP_SPLIT = CELL_H + 0.5
PLATE_GAP = 2 * STRIP_SPACE + STRIP_W


def half(canvas):
    # plate columns, one bottom plate a bit and a dummy column at each end
    columns = {"inner": 1, 0: 1, 1: 1, 2: 2, 3: 4, 4: 8, "outer": 1}
    lefts, widths = {}, {}
    left = SIDE + 1.2
    for key, count in columns.items():
        lefts[key] = left
        widths[key] = count * CELL_W
        left += widths[key] + PLATE_GAP
    bank_right = left - PLATE_GAP
    plate_top = PLATE_Y + 2 * CELL_H

    # one switch pair a bit, under the middle of its plate
    switch_gates = {}
    risers = {}
    strips = []
    for bit in range(5):
        x = lefts[bit] + widths[bit] / 2
        n = canvas.switch("nmos", x, SWITCH_N, 0.15 * 2 ** bit)
        p = canvas.switch("pmos", x, SWITCH_P, 0.15 * 2 ** bit)
        source, drain = n.strips
        canvas.box("m1", source.left, VSS_RAIL[1] - 0.2, source.right, source.top)
        canvas.box("m1", drain.left, drain.bottom, p.strips[0].right, p.strips[0].top)
        strips.append(p.strips[1])

        # gates joined by a poly column on the inner side, contacted between the rows
        column = n.poly.left
        gate_x, gate_y = column - 0.4, (n.activ.top + p.activ.bottom) / 2
        canvas.box("poly", column - 0.16, n.poly.bottom, column + 0.02, p.poly.top)
        canvas.pad(gate_x, gate_y, column - 0.07)
        canvas.stack(gate_x, gate_y, 1, 3)
        switch_gates[bit] = (gate_x, gate_y)

        risers[bit] = (x, (drain.bottom + p.strips[0].top) / 2)
        canvas.stack(*risers[bit], 1, 3)

    # dip strap and switch well
    strap = (min(box.bottom for box in strips), max(box.top for box in strips))
    canvas.box("m1", SIDE + 0.2, strap[0], max(box.right for box in strips), strap[1])
    canvas.box("m1", SIDE + 0.2, EXIT_Y - 0.13, SIDE + 0.8, strap[1])
    canvas.place("ntap1", SIDE, VDD_SWITCH[0], w=f"{HALF - SIDE:g}u", l="1u")
    canvas.box("nwell", SIDE, SWITCH_P - 0.31, HALF, VDD_SWITCH[1])

    # nor enables under each switch gate
    for bit in range(5):
        gate_x, bar_y = switch_gates[bit]
        out_x, out_y = nor(canvas, gate_x - 0.66, LOGIC_P, LOGIC_N, 0.6, 0.3, TRACK["a"], TRACK[bit], VDD_LOW[1] - 0.2, VSS_RAIL[0] + 0.2)
        canvas.vwire("m3", gate_x, out_y, bar_y)

    # capacitor banks, each bit on its own bottom plate
    row_y = [PLATE_Y + PLATE_MARGIN, PLATE_Y + CELL_H + PLATE_MARGIN]
    for bit in range(5):
        count = 2 ** bit
        left = lefts[bit]
        length = UNIT_L[bit]
        top = PLATE_Y + length + 2 * PLATE_MARGIN if bit == 0 else plate_top
        canvas.box("m5", left, PLATE_Y, left + widths[bit], top)
        for unit in range(count):
            column, row = unit % columns[bit], unit // columns[bit]
            canvas.place("cmim", left + column * CELL_W + PLATE_MARGIN, row_y[row], w=f"{UNIT_W:g}u", l=f"{length:g}u")
        riser_x, riser_y = risers[bit]
        canvas.vwire("m3", riser_x, riser_y, PLATE_Y + 0.3)
        canvas.stack(riser_x, PLATE_Y + 0.3, 3, 5)

    # dummy units on VSSA plates
    for key in ("inner", "outer"):
        canvas.box("m5", lefts[key], PLATE_Y, lefts[key] + CELL_W, plate_top + STRIP_SPACE)
        for row in range(2):
            canvas.place("cmim", lefts[key] + PLATE_MARGIN, row_y[row], w=f"{UNIT_W:g}u", l=f"{UNIT_L[4]:g}u")

    # one more above the bit-0 unit, whose plate would otherwise face only node-side strip halves
    bit0_top = PLATE_Y + UNIT_L[0] + 2 * PLATE_MARGIN
    canvas.box("m5", lefts[0], bit0_top + STRIP_SPACE, lefts[0] + CELL_W, plate_top + STRIP_SPACE)
    canvas.place("cmim", lefts[0] + PLATE_MARGIN, bit0_top + STRIP_SPACE + PLATE_MARGIN, w=f"{UNIT_W:g}u", l=f"{UNIT_L[4]:g}u")

    # gap strips, node below the split and VSSA above, and the bar that joins the VSSA parts to the
    # integration capacitor's plate
    for key in list(columns)[1:]:
        right = lefts[key] - STRIP_SPACE
        canvas.box("m5", right - STRIP_W, PLATE_Y, right, PLATE_Y + STRIP_SPLIT - 0.15)
        canvas.rect("tv1", right - STRIP_W / 2, PLATE_Y + CELL_H / 2 - 0.15, 0.42, 0.42)
        canvas.box("m5", right - STRIP_W, PLATE_Y + STRIP_SPLIT + 0.15, right, plate_top + STRIP_SPACE)
    canvas.box("m5", lefts["inner"], plate_top + STRIP_SPACE, bank_right, plate_top + 2 * STRIP_SPACE)

    # integration capacitor above the bank, bottom plate to VSSA down the column edge
    # its TopMetal1 stands 1.74 um above the sheet, over the 1.64 um notch rule
    cap_y = plate_top + 3 * PLATE_MARGIN
    cap_x = lefts["inner"] + PLATE_MARGIN
    canvas.place("cmim", cap_x, cap_y, w=f"{INTEGRATION:g}u", l=f"{INTEGRATION:g}u")
    canvas.box("m5", cap_x - PLATE_MARGIN, cap_y - PLATE_MARGIN, cap_x + INTEGRATION + PLATE_MARGIN, cap_y + INTEGRATION + PLATE_MARGIN)
    canvas.box("m5", SIDE - 0.7, cap_y - PLATE_MARGIN, cap_x, cap_y)
    canvas.via(4, SIDE - 0.5, cap_y - 0.3)
    canvas.vwire("m4", SIDE - 0.5, cap_y - 0.3, VSS_RAIL[0] + 0.4)
    canvas.stack(SIDE - 0.5, VSS_RAIL[0] + 0.4, 1, 4)

    # top plates: one TopMetal1 sheet over every plate cell, joined to the integration capacitor
    # over the inner dummy column alone
    # separate patches a unit would break the 1.64 um width and space rules of TopMetal1 at this pitch
    canvas.box("tm1", lefts["inner"], PLATE_Y, bank_right, plate_top)
    canvas.box("tm1", lefts["inner"], plate_top, lefts["inner"] + CELL_W, cap_y)
    canvas.box("tm1", cap_x - 0.06, cap_y - 0.06, cap_x + INTEGRATION + 0.06, cap_y + INTEGRATION + 0.06)

    # first-stage node up to the node half of the strip beside bit 0, and through it to the sheet
    riser_x = lefts[0] - STRIP_SPACE - STRIP_W / 2
    riser_y = PLATE_Y + 0.4
    canvas.via(1, SIDE + 0.5, EXIT_Y)
    canvas.via(1, riser_x, sum(strap) / 2)
    canvas.vwire("m2", riser_x, sum(strap) / 2, riser_y)
    canvas.stack(riser_x, riser_y, 2, 5)

    # switch well tie to the low VDDA rail at the outer edge
    canvas.via(1, HALF - 0.5, VDD_LOW[0] + 0.5)
    canvas.via(1, HALF - 0.5, (VDD_SWITCH[0] + VDD_SWITCH[1]) / 2)
    canvas.vwire("m2", HALF - 0.5, VDD_LOW[0] + 0.5, (VDD_SWITCH[0] + VDD_SWITCH[1]) / 2)


for canvas in sides.values():
    half(canvas)

# input pair, ABBA with dummies
# the dummies are tied to the tail node on all three terminals, so LVS drops them and their
# junctions load the tail rather than a first-stage node
pair = center.mos("nmos", -3.05, PAIR_Y, 20, 0.2, 10)
tail_strips = [0, 1, 3, 5, 7, 9, 10]
strap_y = pair.bottom - 0.31
center.strap(pair, tail_strips, strap_y)
center.box("m1", pair.strips[0] - 0.08, strap_y - 0.13, pair.strips[10] + 0.08, strap_y + 0.13)
for index in (0, 9):
    x = pair.fingers[index]
    center.box("poly", x - 0.1, strap_y, x + 0.1, pair.bottom)
    center.rect("poly", x, strap_y, 0.3, 0.3)
    center.rect("cont", x, strap_y, 0.16, 0.16)
center.bar(pair, [2, 8], DIP_Y)
center.bar(pair, [4, 6], DIP_Y + 1.0)
center.hwire("m2", pair.strips[6], pair.strips[8], DIP_Y + 1.0, 0.29)
inp_y = center.gate(pair, [1, 2], "n")
center.gate(pair, [3, 4, 5, 6], "n")
center.gate(pair, [7, 8], "n")
a_left = (pair.fingers[1] + pair.fingers[2]) / 2
for x in (a_left, -a_left):
    center.via(1, x, inp_y)
    center.vwire("m2", x, inp_y, inp_y + 0.69)
center.hwire("m2", a_left, -a_left, inp_y + 0.69)
center.stack(-0.6, inp_y + 0.69, 2, 4)
center.stack(0.6, inp_y, 1, 4)
center.vwire("m4", 0.6, inp_y, inp_y + 0.69)

# input columns 2 um off the axis, clear of the lp and ln risers at 0.51 um
for canvas, name in ((sides["p"], "INP"), (sides["n"], "INN")):
    canvas.hwire("m4", 0.6, INPUT_X, inp_y + 0.69)
    canvas.vwire("m4", INPUT_X, inp_y + 0.69, TOP - 0.3)
    canvas.label("m4", name, INPUT_X, TOP - 0.3)

    # antenna diode a side: the kit's p+ to n-well diode, in a bay of the latch's n-well (VDDA)
    # beside the latch pmos. The n+ to substrate diode (dantenna) made the whole-converter run
    # about eight times slower: its model's series resistances leave internal nodes with little
    # or no capacitance, which the transient's step control stalls on.
    diode_x, diode_y = DIODE_X, DIODE_Y
    canvas.place("dpantenna", diode_x - 0.39, diode_y - 0.39)
    canvas.box("nwell", LATCH_WELL_X - 0.4, diode_y - 0.7, diode_x + 0.7, diode_y + 0.7)
    canvas.rect("m1", diode_x, diode_y, 0.6, 0.6)
    canvas.stack(diode_x, diode_y, 1, 4, (0.3, 0.3))
    canvas.hwire("m4", INPUT_X, diode_x, diode_y)

# tail, clocked from below
tail = center.mos("nmos", -1.34, TAIL_Y, 0.5, 2)
tail_gate_y = center.gate(tail, [0], "s", span=(-0.6, 0.6))
center.strap(tail, [0], VSS_RAIL[1] - 0.2)
center.strap(tail, [1], strap_y)
center.stack(0, tail_gate_y, 1, 4)
center.vwire("m4", 0, 0.3, CLOCK_Y)
center.label("m4", "CLKC", 0, 0.3)

# substrate ring around the pair, closed by the VSSA rail
inner, outer, ring_top = RING
for x in (-outer, inner):
    center.place("ptap1", x, VSS_RAIL[1], w=f"{outer - inner:g}u", l=f"{ring_top - VSS_RAIL[1]:g}u")
    center.box("m1", x + 0.21, VSS_RAIL[0] + 0.1, x + outer - inner - 0.21, ring_top + 0.7)
center.place("ptap1", -outer, ring_top, w=f"{2 * outer:g}u", l="0.8u")

# second-stage pull-downs and latch nmos in one row: VSSA DIP lp ln VSSA lp ln DIN VSSA
quad = center.mos("nmos", -1.17, QUAD_Y, 4, 0.13, 4)
center.strap(quad, [0, 2, 4], ring_top + 0.6)
latch = center.mos("pmos", -0.66, LATCH_P, 2, 0.13, 2)
for index in (1, 2):
    center.poly_column(quad.fingers[index], quad.length, quad.top, latch.bottom)
for index, x in ((0, -1.015), (3, 1.015)):
    center.poly_column(quad.fingers[index], quad.length, quad.top, NODE_Y)
    center.pad(x, NODE_Y, quad.fingers[index])
    center.via(1, x, NODE_Y)
for index in (1, 3):
    x = quad.strips[index]
    center.via(1, x, quad.middle)
    center.vwire("m2", x, quad.middle, latch.middle)
    center.stack(x, latch.middle, 1, 3)
    center.vwire("m3", x, latch.middle, SR_TRACK["lp"])
    center.via(2, x, SR_TRACK["lp"])

# cross-coupling of the latch
for x_from, x_to, y in ((quad.strips[1], quad.fingers[2], CROSS_P), (quad.strips[3], quad.fingers[1], CROSS_N)):
    center.via(1, x_from, y)
    center.hwire("m1", x_from, x_to, y, 0.26)
    center.pad(x_to, y)
center.label("m3", "lp", quad.strips[1], 20.0, 0.2, 0.3, port=False)
center.label("m3", "ln", quad.strips[3], 20.0, 0.2, 0.3, port=False)

# latch tail switch
center.strap(latch, [1], HOLD_Y + 0.1)
hold = center.mos("pmos", -0.15, HOLD_Y, 0.15, 1)
hold_y = center.gate(hold, [0], "s", span=(0.65, 1.0))
center.box("psd", latch.left - 0.3, latch.top, hold.right + 0.18, hold.bottom)
center.strap(hold, [1], VDD_CORE[0] + 0.25)

# clock inverter for the latch tail, and its dummy mirrored on the DIP side
# the dummy switches with clkb and its output ends on a pad where the real one drops to the hold
# gate, so that both first-stage nodes see the same clock coupling
def clock_inverter(canvas, dummy=False):
    n = canvas.mos("nmos", 3.7, QUAD_Y, 0.5, 0.13)
    p = canvas.mos("pmos", 3.7, LATCH_P, 1, 0.13)
    canvas.strap(n, [0], ring_top + 0.6)
    canvas.strap(p, [0], VDD_CORE[0] + 0.25)
    canvas.poly_column(n.fingers[0], n.length, n.top, p.bottom)
    canvas.box("m1", n.strips[1] - 0.08, n.top - 0.1, n.strips[1] + 0.08, hold_y + 0.13)
    canvas.via(1, n.strips[1], hold_y)
    if dummy:
        canvas.rect("m2", 0.8, hold_y, 0.29, 0.29)
    else:
        canvas.via(1, 0.8, hold_y)
    canvas.hwire("m2", 0.8, n.strips[1], hold_y)
    canvas.pad(n.fingers[0] - 0.4, CLOCK_Y, n.fingers[0])
    canvas.stack(n.fingers[0] - 0.4, CLOCK_Y, 1, 3)
    return n


clock_n = clock_inverter(sides["n"])
clock_inverter(sides["p"], dummy=True)

# core supplies
center.place("ntap1", -6.6, VDD_CORE[0], w="11.5u", l="1u")
center.box("nwell", -4.6, LATCH_P - 0.31, LATCH_WELL_X, SR_P + 3.0 * 0.5 + 0.31)
center.place("ptap1", -4.0, VSS_TOP[0], w="10.6u", l="0.8u")
center.stack(-6.2, VDD_LOW[0] + 0.5, 1, 4)
center.stack(-6.2, (VDD_CORE[0] + VDD_CORE[1]) / 2, 1, 4)
center.vwire("m4", -6.2, VDD_LOW[0] + 0.5, (VDD_CORE[0] + VDD_CORE[1]) / 2)
center.stack(6.2, (VSS_RAIL[0] + VSS_RAIL[1]) / 2, 1, 4)
center.stack(6.2, (VSS_TOP[0] + VSS_TOP[1]) / 2, 1, 4)
center.vwire("m4", 6.2, (VSS_RAIL[0] + VSS_RAIL[1]) / 2, (VSS_TOP[0] + VSS_TOP[1]) / 2)
center.label("m1", "VDDA", -10.0, 0.5)
center.label("m1", "VSSA", -10.0, (VSS_RAIL[0] + VSS_RAIL[1]) / 2)

# clock track
center.hwire("m3", -(clock_n.fingers[0] - 0.4), clock_n.fingers[0] - 0.4, CLOCK_Y)
center.via(3, 0, CLOCK_Y)


# precharge, first-stage node wiring and one nor of the output latch
def core_half(canvas, node, output, other):
    canvas.vwire("m3", 5.4, EXIT_Y, NODE_Y)
    canvas.via(2, 5.4, EXIT_Y)
    canvas.via(2, 5.4, NODE_Y)
    canvas.hwire("m2", 1.015, 5.4, NODE_Y)

    precharge = canvas.mos("pmos", 2.2, LATCH_P, 0.5, 0.13)
    canvas.box("m1", precharge.strips[0] - 0.08, NODE_Y, precharge.strips[0] + 0.08, precharge.bottom + 0.1)
    canvas.via(1, precharge.strips[0], NODE_Y)
    canvas.strap(precharge, [1], VDD_CORE[0] + 0.25)
    canvas.poly_column(precharge.fingers[0], precharge.length, CLOCK_Y, precharge.bottom)
    canvas.pad(precharge.fingers[0] + 0.4, CLOCK_Y, precharge.fingers[0])
    canvas.stack(precharge.fingers[0] + 0.4, CLOCK_Y, 1, 3)

    out_x, _ = nor(canvas, 2.0, SR_P, SR_N, 1.5, 0.5, SR_TRACK["lp"], SR_TRACK[other], VDD_CORE[1] - 0.15, VSS_TOP[0] + 0.15)
    canvas.via(2, out_x, SR_TRACK[output])
    canvas.hwire("m2", 0.51, 2.405, SR_TRACK["lp"])
    canvas.hwire("m2", out_x, -2.915, SR_TRACK[output])
    canvas.label("m2", output, 1.5, SR_TRACK[output])
    canvas.label("m2", node, 6.6, EXIT_Y)


core_half(sides["n"], "DIN", "OUTP", "OUTN")
core_half(sides["p"], "DIP", "OUTN", "OUTP")

# first-stage nodes from the pair out to the switch straps, mirrored
# the two bars stay a track apart, so each exit jogs half a track to one shared exit row
for canvas, bar_y in ((sides["p"], DIP_Y), (sides["n"], DIP_Y + 1.0)):
    canvas.hwire("m2", pair.strips[8], 4.8, bar_y)
    canvas.vwire("m2", 4.8, bar_y, EXIT_Y)
    canvas.hwire("m2", 4.8, SIDE + 0.5, EXIT_Y)

# no timestamps, so that two builds of one script are byte-identical
saving = db.SaveLayoutOptions()
saving.gds2_write_timestamps = False
layout.write(output, saving)
