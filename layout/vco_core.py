# ============================================================================
#  vco_core.py  drawn oscillator core from the kit's cells
# ============================================================================

# klayout -zz -r layout/vco_core.py -rd gds=OUT.gds [-rd png=OUT.png]
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout. The core is mirrored
# about x = 0: tank_p and its devices on the left, tank_n on the right.

import pya

# ----------------------------------------------------------------------------
#  Devices of circuits/vco_core.sp
# ----------------------------------------------------------------------------

# A transistor with pieces > 1 is drawn as that many equal rows in parallel.
# name     kit cell   w (um)  l (um)  ng    pieces
MOS = {
    "mb":   ("nmos",    2,     0.5,    1,    1),
    "mt":   ("nmos",    200,   0.5,    100,  4),
    "mn":   ("nmos",    56,    0.13,   7,    1),
    "mp":   ("pmos",    112,   0.13,   28,   2),
    "mr":   ("pmos",    2.52,  0.18,   7,    1),
    "ms":   ("nmos",    0.5,   10,     1,    1),
    "mv":   ("pmos",    240,   0.18,   60,   3),
    "ib1":  ("nmos",    1,     0.13,   1,    1),
    "ib2":  ("pmos",    2,     0.13,   1,    1),
    "ib3":  ("nmos",    2,     0.13,   1,    1),
    "ib4":  ("pmos",    4,     0.13,   1,    1),
    "ms0":  ("nmos",    84,    0.13,   42,   2),
    "ms1":  ("nmos",    168,   0.13,   84,   4),
    "ms2":  ("nmos",    336,   0.13,   168,  8),
}

# cbias is drawn as CBIAS_PLATES plates in parallel, since one MIM may hold at
# most 5625 um2 (MIM.g).
# name     w (um)  l (um)
CAP = {
    "c3":    (28.3,  28.3),
    "cbias": (74.9,  59.2),
    "cc":    (56,    20),
    "cm0":   (7,     6),
    "cm1":   (7,     12),
    "cm2":   (14,    12),
}
# A bent rppd is bends + 1 segments of length l, in the kit's cell and model alike.
# name     w (um)  l (um)  bends
RES = {
    "rf":    (0.5,   15.75,  11),
    "rg":    (0.5,   2,      0),
    "rs":    (0.5,   40,     0),
}
CBIAS_PLATES = 3

# ----------------------------------------------------------------------------
#  Floor plan (um)
# ----------------------------------------------------------------------------

HALF      = 30.2            # half width of the cell
BUS       = (12.8, 15.2)    # tank bus on TopMetal1, right side
VDD_TRUNK = (27.0, 28.4)    # Metal4 at both edges
VSS_TRUNK = (28.8, 30.2)    # Metal3 at both edges
CAP_X     = 14.0            # centre of the bank capacitors
CC_X      = 12.0            # centre of the coupling capacitors
RES_X     = 22.75           # first pull resistor, then every RES_PITCH outwards
RES_PITCH = 1.5

# ----------------------------------------------------------------------------
#  Layers and cuts
# ----------------------------------------------------------------------------

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
         1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT = {0: (6, 0), 1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
# cut above metal n: size, space, margin inside both metals
CUT_RULE = {0: (0.16, 0.20, 0.07), 1: (0.19, 0.29, 0.05), 2: (0.19, 0.29, 0.05),
            3: (0.19, 0.29, 0.05), 4: (0.19, 0.29, 0.05), 5: (0.42, 0.42, 0.42)}
LABEL = 25
PIN1  = (8, 2)      # Metal1 pins of a kit cell
BODY  = (128, 0)    # PolyRes, the body of an rppd
GRID  = 0.005

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vco_core")


def snap(value):
    return round(value / GRID) * GRID


def box(x0, y0, x1, y1):
    return pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def rect(layer, x0, y0, x1, y1, side=1):
    top.shapes(layout.layer(*LAYER[layer])).insert(box(side * x0, y0, side * x1, y1))


def cuts(level, x0, y0, x1, y1):
    """Fill the box with the cuts above metal level (0: contacts)."""
    size, space, margin = CUT_RULE[level]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    pitch = size + space
    nx = int((x1 - x0 - 2 * margin + space) / pitch + 1e-6)
    ny = int((y1 - y0 - 2 * margin + space) / pitch + 1e-6)
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for a cut {level} in ({x0}, {y0}; {x1}, {y1})")
    left = snap((x0 + x1 - nx * pitch + space) / 2)
    bottom = snap((y0 + y1 - ny * pitch + space) / 2)
    shapes = top.shapes(layout.layer(*CUT[level]))
    for i in range(nx):
        for j in range(ny):
            shapes.insert(box(left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size))


def stack(x0, y0, x1, y1, low, high, side=1, wide=None):
    """Metals low..high over one box with the cuts between them. wide is the
    box of Metal5 and TopMetal1, since a TopVia1 needs 1.26 um."""
    def area(level):
        return wide if wide and level >= 5 else (x0, y0, x1, y1)

    for level in range(low, high + 1):
        x0_, y0_, x1_, y1_ = area(level)
        short = 0.15 / max(x1_ - x0_, 0.01) - (y1_ - y0_)
        if 1 < level < 6 and short > 0:
            # minimum area of the thin metals
            rect(level, x0_, y0_ - short / 2, x1_, y1_ + short / 2, side=side)
        rect(level, *area(level), side=side)
        if level < high:
            a, b = area(level), area(level + 1)
            inner = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
            cuts(level, side * inner[0], inner[1], side * inner[2], inner[3])


def label(text, level, x, y):
    top.shapes(layout.layer(LAYER[level][0], LABEL)).insert(pya.DText(text, snap(x), snap(y)))


def place(cell, x, y, side=1, flip=False, turn=False):
    """Insert a kit cell with its origin at (x, y) on the right side, upside
    down for flip, a quarter turn for turn, mirrored about x = 0 for side -1."""
    trans = pya.DTrans(1 if turn else 0, flip, snap(x), snap(y))
    if side < 0:
        trans = pya.DTrans.M90 * trans
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


CELLS = {}


def kit(name, **params):
    """One cell for each kit device and set of parameters."""
    key = (name, tuple(sorted(params.items())))
    if key not in CELLS:
        CELLS[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return CELLS[key]


def piece(name):
    """Kit cell of one row of a transistor, its finger width and its length
    along the row."""
    model, w, l, ng, pieces = MOS[name]
    cell = kit(model, w=f"{w / pieces:g}u", l=f"{l:g}u", ng=ng // pieces)
    activ = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYER["activ"]))).bbox()
    return cell, w / ng, activ.width() * layout.dbu


def strips(name):
    """Source and drain strips of one row, left to right, in the cell's um."""
    cell, finger, _ = piece(name)
    metal = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYER[1]))).merged()
    found = sorted((p.bbox().to_dtype(layout.dbu) for p in metal.each()), key=lambda b: b.left)
    return [b for b in found if b.height() >= finger - 0.01]


# ----------------------------------------------------------------------------
#  Transistor rows
# ----------------------------------------------------------------------------

GAP_S = 0.26    # Activ edge to source bar
GAP_D = 0.76    # Activ edge to drain bar, over the gate strap
STRAP = (0.18, 0.50)


class Row:
    """One kit transistor whose gate fingers are joined by a poly strap above
    it. The strips on the strap's side (drains, or sources for gate "s") cross
    it to a bar beyond, the others meet in a bar below. For gate "sd" (source
    and drain on one net) every strip meets below and none crosses the strap.
    Coordinates are for the right side; side -1 mirrors them about x = 0. pads
    picks the strips below over which the strap is contacted (a step or
    indices), at adds contacts at local x where no strip is near."""

    def __init__(self, name, x, y, side=1, flip=False, sbar=0.5, dbar=0.5, pads=(0,), at=(), gate="d"):
        self.cell, wf, self.width = piece(name)
        self.w, self.x, self.y, self.side, self.flip = wf, x, y, side, flip
        found = strips(name)
        poly = pya.Region(self.cell.begin_shapes_rec(layout.layer(*LAYER["poly"]))).merged()
        fingers = sorted((p.bbox().to_dtype(layout.dbu) for p in poly.each()), key=lambda b: b.left)
        self.centres = [(b.left + b.right) / 2 for b in found]
        place(self.cell, x, y, side, flip)

        source, drain = found[0::2], found[1::2]
        clear, cross = {"d": (source, drain), "s": (drain, source), "sd": (found, [])}[gate]
        low, high = (dbar, sbar) if gate == "s" else (sbar, dbar)
        for b in clear:
            self.local(1, b.left, -GAP_S - low / 2, b.right, 0)
        for b in cross:
            self.local(1, b.left, wf, b.right, wf + GAP_D + high / 2)
        below = self.widened(clear[0].left, -GAP_S - low, clear[-1].right, -GAP_S)
        self.local(1, *below)
        above = below
        if cross:
            above = self.widened(cross[0].left, wf + GAP_D, cross[-1].right, wf + GAP_D + high)
            self.local(1, *above)
        self.sbar, self.dbar = (above, below) if gate == "s" else (below, above)

        # gate strap, contacted over the strips below
        if isinstance(pads, int):
            pads = range(0, len(clear), pads)
        spots = [(clear[i].left + clear[i].right) / 2 for i in pads] + list(at)
        left = min([fingers[0].left] + [c - 0.15 for c in spots])
        right = max([fingers[-1].right] + [c + 0.15 for c in spots])
        self.local("poly", left, wf + STRAP[0], right, wf + STRAP[1])
        self.pads = []
        for c in spots:
            self.local("cont", c - 0.08, wf + 0.26, c + 0.08, wf + 0.42)
            self.local(1, c - 0.15, wf + 0.19, c + 0.15, wf + 0.49)
            self.pads.append(self.world(c - 0.15, wf + 0.19, c + 0.15, wf + 0.49))

    @staticmethod
    def widened(u0, v0, u1, v1):
        grow = max(0.0, (0.30 - (u1 - u0)) / 2)
        return (u0 - grow, v0, u1 + grow, v1)

    def world(self, u0, v0, u1, v1):
        """Right-side box of a local box."""
        ys = [self.y - v0, self.y - v1] if self.flip else [self.y + v0, self.y + v1]
        return (self.x + u0, min(ys), self.x + u1, max(ys))

    def local(self, layer, u0, v0, u1, v1):
        rect(layer, *self.world(u0, v0, u1, v1), side=self.side)

    def bar(self, which):
        return self.world(*(self.sbar if which == "s" else self.dbar))

    def strip(self, index):
        return self.x + self.centres[index]

    def strap_line(self, level=2):
        """A metal line over all pads, with cuts down to them."""
        first, last = self.pads[0], self.pads[-1]
        rect(level, first[0], first[1], last[2], last[3], side=self.side)
        for pad in self.pads:
            cuts(1, self.side * pad[0], pad[1], self.side * pad[2], pad[3])
        return (first[0], first[1], last[2], last[3])


def tap(kind, x0, y0, x1, y1, side=1):
    """A kit tap strip over the box, with Metal1 over all of it."""
    cell = kit(kind, w=f"{x1 - x0:g}u", l=f"{y1 - y0:g}u")
    place(cell, x0, y0, side)
    rect(1, x0, y0, x1, y1, side=side)


def cap_extent(name):
    """(x extent, y extent, turned) of a capacitor, turned when it is wide."""
    w, l = CAP[name]
    return (l, w, True) if w > 9 else (w, l, False)


def capacitor(name, x, y, side=1):
    """cap_cmim centred at (x, y); returns its Metal5 plate box."""
    w, l = CAP[name]
    dx, dy, turned = cap_extent(name)
    cell = kit("cmim", w=f"{w:g}u", l=f"{l:g}u")
    if turned:
        place(cell, x + dx / 2, y - dy / 2, side, turn=True)
    else:
        place(cell, x - dx / 2, y - dy / 2, side)
    return (x - dx / 2 - 0.6, y - dy / 2 - 0.6, x + dx / 2 + 0.6, y + dy / 2 + 0.6)


# Magic extracts every rppd body as a node of its own that only capacitors
# reach. The table of bodies lets the finger merge move that capacitance onto
# the two nets of the resistor instead of leaving a floating node.
BODIES = []


def resistor(name, x, y, nets, side=1):
    """rppd with its first segment centred on x and its body from y up,
    between the two named nets. Returns the Metal1 pins of the kit's cell,
    the one at the start of the body first."""
    w, l, bends = RES[name]
    cell = kit("rppd", w=f"{w:g}u", l=f"{l:g}u", b=bends)
    x0 = x - w / 2
    place(cell, x0, y, side)
    # Magic names a body by the lower left corner of its leftmost piece, which
    # for a bent body is a segment and not the corner of its bounding box.
    pieces = []
    shapes = cell.begin_shapes_rec(layout.layer(*BODY))
    while not shapes.at_end():
        piece_box = shapes.shape().dbbox().transformed(shapes.dtrans())
        left, right = sorted((side * (x0 + piece_box.left), side * (x0 + piece_box.right)))
        pieces.append((snap(left), snap(y + piece_box.bottom)))
        shapes.next()
    BODIES.append((*min(pieces), *nets))
    pins = pya.Region(cell.begin_shapes_rec(layout.layer(*PIN1))).merged()
    found = sorted((p.bbox().to_dtype(layout.dbu) for p in pins.each()), key=lambda b: (b.left, b.bottom))
    return [(x0 + b.left, y + b.bottom, x0 + b.right, y + b.top) for b in found]


def tank_stack(bar, side):
    """Drain bar up to the tank bus."""
    centre = (bar[1] + bar[3]) / 2
    stack(BUS[0], bar[1], BUS[1], bar[3], 1, 6, side, wide=(BUS[0], centre - 0.8, BUS[1], centre + 0.8))


# ----------------------------------------------------------------------------
#  Cross-coupled pairs
# ----------------------------------------------------------------------------

# PMOS rows end under the tank bus
PAIR_X = BUS[1] - piece("mp")[2]

# vdd rail with its well tap
stack(-HALF, -1.4, HALF, 0, 1, 2)
tap("ntap1", -26, -1.2, 26, -0.2)

# The pair's gate straps lie on the source side, so that a gate couples to
# vdd or the tail rather than to the other tank node.
wf = piece("mp")[1]
y_a = -1.4 - 0.5 - GAP_D - wf
pmos_a = [Row("mp", PAIR_X, y_a, side, dbar=0.8, pads=2, gate="s") for side in (1, -1)]
y_b = y_a - 2 * GAP_S - 0.8
pmos_b = [Row("mp", PAIR_X, y_b, side, flip=True, dbar=0.8, pads=2, gate="s") for side in (1, -1)]
rect("nwell", -26.5, y_b - wf - 0.4, 26.5, 0.1)

y_n = pmos_b[0].bar("s")[1] - 0.3 - 0.8 - GAP_S
nmos = [Row("mn", PAIR_X, y_n, side, flip=True, dbar=0.8, pads=2, gate="s") for side in (1, -1)]

for row in pmos_a + pmos_b + nmos:
    row.strap_line()

for i, side in enumerate((1, -1)):
    # sources of the lower PMOS row up to the rail, outside the row
    outer = PAIR_X + pmos_b[i].width + 0.35
    for row in (pmos_a[i], pmos_b[i]):
        bar = row.bar("s")
        rect(1, bar[2] - 0.1, bar[1], outer + 0.6, bar[3], side)
    rect(1, outer, pmos_b[i].bar("s")[1], outer + 0.6, -1.0, side)

    # drains to the tank bus, the shorter NMOS bar drawn on to it
    drain = nmos[i].bar("d")
    rect(1, drain[2] - 0.1, drain[1], BUS[1], drain[3], side)
    tank_stack(pmos_b[i].bar("d"), side)
    tank_stack(drain, side)

    # gate line over the inner pads
    line = (pmos_a[i].pads[0][0] + pmos_a[i].pads[0][2]) / 2
    bottom, upper = nmos[i].pads[0], pmos_a[i].pads[0]
    rect(3, line - 0.15, bottom[1], line + 0.15, upper[3], side)
    for row in (pmos_a[i], pmos_b[i], nmos[i]):
        pad = row.pads[0]
        cuts(2, side * pad[0], pad[1], side * pad[2], pad[3])

# Each gate line crosses over to the other side's bus on Metal5: the right
# (tank_p) line at the shared PMOS drain bar, the left one at the NMOS drain bar.
for side, bar in ((1, pmos_b[1].bar("d")), (-1, nmos[0].bar("d"))):
    line = (pmos_a[0].pads[0][0] + pmos_a[0].pads[0][2]) / 2
    centre = (bar[1] + bar[3]) / 2
    stack(line - 0.15, centre - 0.15, line + 0.15, centre + 0.15, 3, 5, side)
    rect(5, line - 0.15, centre - 0.3, -BUS[0], centre + 0.3, side)

# ----------------------------------------------------------------------------
#  Tail source and mirror diode
# ----------------------------------------------------------------------------

TAIL_X = 2.0
y_t1 = nmos[0].bar("s")[1] - piece("mt")[1] - GAP_D
tail_1 = [Row("mt", TAIL_X, y_t1, side, pads=()) for side in (1, -1)]
y_t2 = tail_1[0].bar("s")[1] - GAP_S
tail_2 = [Row("mt", TAIL_X, y_t2, side, flip=True, pads=()) for side in (1, -1)]
diode = Row("mb", -0.59, y_t1, pads=(0,))

# one strap for both rows, contacted at the diode and at the centre of row 2
for row in (tail_1[0], tail_2[0]):
    strap = row.world(0, row.w + STRAP[0], 0, row.w + STRAP[1])
    rect("poly", -TAIL_X - 0.5, strap[1], TAIL_X + 0.5, strap[3])
pad = diode.pads[0]
bar = diode.bar("d")
rect(1, pad[0], pad[1], bar[2], bar[3])
centre = tail_2[0].world(0, tail_2[0].w + 0.19, 0, tail_2[0].w + 0.49)
rect("cont", -0.08, centre[1] + 0.07, 0.08, centre[3] - 0.07)
rect(1, -0.15, centre[1], 0.15, centre[3])
ib_pad = (-0.15, centre[1], 0.15, centre[3])
stack(*ib_pad, 1, 4)
rect(3, -0.15, ib_pad[1], 0.15, bar[3])
stack(-0.15, bar[1], 0.15, bar[3], 1, 3)

for i, side in enumerate((1, -1)):
    # lower drain bar up to the tail node
    for strip in (3, 11, 19):
        x = tail_1[i].strip(strip)
        lower, upper = tail_2[i].bar("d"), tail_1[i].bar("d")
        rect(2, x - 0.15, lower[1], x + 0.15, upper[3], side)
        for bar in (lower, upper):
            cuts(1, side * (x - 0.15), bar[1], side * (x + 0.15), bar[3])

# both halves of the tail node meet on the lower drain bars, and the diode's
# source on the shared source bar
lower = tail_2[0].bar("d")
rect(1, -lower[0], lower[1], lower[0], lower[3])
shared = tail_1[0].bar("s")
rect(1, -shared[0], shared[1], shared[0], shared[3])

y_vss = tail_2[0].bar("d")[1] - 0.4
stack(-HALF, y_vss - 1.3, HALF, y_vss, 1, 2)
tap("ptap1", -24.5, y_vss - 0.95, 24.5, y_vss - 0.35)
for side in (1, -1):
    shared = tail_1[0].bar("s")
    outer = TAIL_X + tail_1[0].width + 0.35
    rect(1, shared[2] - 0.1, shared[1], outer + 0.6, shared[3], side)
    rect(1, outer, y_vss - 0.5, outer + 0.6, shared[3], side)

# ----------------------------------------------------------------------------
#  Band bank
# ----------------------------------------------------------------------------

# Switch drains go to the left plate (bank_p), sources to the right (bank_n).
# Rows alternate upside down so that neighbours share their bars.
GATE_STRIP  = (0, 4, 8)        # switch strip under each unit's gate line


def row_places(name, top_y):
    """[(y, upside down)] of a transistor's rows, 0.5 um bars shared by
    neighbours, from the top of the first drain bar; and the lowest bar's
    bottom."""
    finger = piece(name)[1]
    y, places = top_y - 0.5 - GAP_D - finger, []
    for r in range(MOS[name][4]):
        places.append((y, r % 2 == 1))
        bottom = y - GAP_S - 0.5 if r % 2 == 0 else y - finger - GAP_D - 0.5
        y -= 2 * GAP_S + 0.5 if r % 2 == 0 else 2 * (finger + GAP_D) + 0.5
    return places, bottom


y_unit = y_vss - 1.3 - 1.2
units = []
for unit in range(3):
    name = f"ms{unit}"
    _, dy, _ = cap_extent(f"cm{unit}")
    _, bottom = row_places(name, 0.0)
    height = max(-bottom, dy + 1.2)
    centre = y_unit - height / 2
    places, _ = row_places(name, centre - bottom / 2)
    width = piece(name)[2]
    rows = [Row(name, -width / 2, y, flip=flip, pads=2) for y, flip in places]
    plates = {side: capacitor(f"cm{unit}", CAP_X, centre, side) for side in (1, -1)}
    inner = plates[1][0]
    for row in rows:
        row.strap_line()
        pad = row.pads[GATE_STRIP[unit] // 4]
        cuts(2, pad[0], pad[1], pad[2], pad[3])
        drain, source = row.bar("d"), row.bar("s")
        stack(drain[0], drain[1], drain[0] + 1.0, drain[3], 1, 5)
        rect(5, -inner - 0.3, drain[1], drain[0] + 1.0, drain[3])
        stack(source[2] - 1.0, source[1], source[2], source[3], 1, 5)
        rect(5, source[2] - 1.0, source[1], inner + 0.3, source[3])

    # the end rows of a unit taller than its plates reach them along their inner edges
    drains, sources = [row.bar("d") for row in rows], [row.bar("s") for row in rows]
    rect(5, -inner - 0.3, min(b[1] for b in drains), -inner + 0.5, max(b[3] for b in drains))
    rect(5, inner - 0.5, min(b[1] for b in sources), inner + 0.3, max(b[3] for b in sources))
    units.append((rows, plates, centre))
    y_unit = centre - height / 2 - 1.0
    if unit == 1:
        # substrate tie within reach of every switch
        tap("ptap1", -7.5, y_unit - 0.9, 7.5, y_unit - 0.3)
        stack(-7.5, y_unit - 0.9, 7.5, y_unit - 0.3, 1, 2)
        rect(2, -HALF, y_unit - 0.9, HALF, y_unit - 0.3)
        for side in (1, -1):
            stack(VSS_TRUNK[0], y_unit - 0.9, VSS_TRUNK[1], y_unit - 0.3, 2, 3, side)
        y_unit -= 1.2
y_bank = y_unit

# Unit 2's switch rows stand 29 um tall, and the strip above them lies 42 um
# from the inverters' tie below, so a ptap1 column beside them on each side,
# 0.8 um out from their diffusion and joined on Metal1 to the strip, keeps
# every part of that diffusion within 6.3 um of a tie (LU.b allows 20 um). Its
# top stops 0.5 um below the strip's diffusion, so that the two pSD shapes
# stand 0.44 um apart (pSD.b asks 0.31).
COLUMN_X = (6.3, 6.9)
bars = [b for row in units[2][0] for b in (row.bar("d"), row.bar("s"))]
column_top, column_bottom = max(b[3] for b in bars), min(b[1] for b in bars)
for side in (1, -1):
    tap("ptap1", COLUMN_X[0], column_bottom, COLUMN_X[1], column_top - 0.2, side)
    rect(1, COLUMN_X[0], column_top, COLUMN_X[1], column_top + 0.6, side)

# pull resistors from each plate to the inverted band line
y_res = units[0][2]
res_pins = []
for unit, (rows, plates, centre) in enumerate(units):
    x = RES_X + unit * RES_PITCH
    pins = {}
    for side in (1, -1):
        nets = (f"bank{unit}_{'n' if side > 0 else 'p'}", f"bandb{unit}")
        low, high = resistor("rs", x, y_res - RES["rs"][1], nets, side)
        pins[side] = low
        stack(*high, 1, 5, side)
        rect(5, plates[1][2] - 0.3, centre - 0.25, x + 0.25, centre + 0.25, side)
        rect(5, x - 0.25, centre - 0.25, x + 0.25, high[3], side)
    res_pins.append(pins)

# ----------------------------------------------------------------------------
#  Band inverters
# ----------------------------------------------------------------------------

# Each unit's second inverter sits under its switch gate line, the first one
# mirrored across the axis. P rows hang from the vdd rail, N rows stand on vss.
y_top = y_bank - 0.5
tap("ntap1", -7.5, y_top - 1.0, 7.5, y_top)
p_finger = max(piece("ib2")[1], piece("ib4")[1])
n_finger = max(piece("ib1")[1], piece("ib3")[1])
y_p = y_top - 1.2 - GAP_S - 0.5 + 0.3
y_nrow = y_p - (p_finger + GAP_D + 0.5) - 0.6 - (n_finger + GAP_D + 0.5)
rect("nwell", -8.0, y_p - p_finger - 0.5, 8.0, y_top + 0.3)
y_nvss = y_nrow - GAP_S - 0.5 + 0.3
tap("ptap1", -7.5, y_nvss - 1.1, 7.5, y_nvss - 0.5)
rect(1, -HALF, y_top - 1.2, HALF, y_top)
rect(1, -HALF, y_nvss - 1.4, HALF, y_nvss)

BANDB = [y_nvss - 1.4 - 0.6 - 0.8 * unit for unit in range(3)]
BAND = [BANDB[-1] - 0.8 - 0.8 * unit for unit in range(3)]
for unit in range(3):
    line = units[unit][0][0].strip(GATE_STRIP[unit])
    for stage, x in ((1, -line), (2, line)):
        source, drain = [(b.left + b.right) / 2 for b in strips(f"ib{2 * stage}")]
        p = Row(f"ib{2 * stage}", x - drain, y_p, flip=True)
        n = Row(f"ib{2 * stage - 1}", x - drain, y_nrow)
        drains = (n.bar("d")[1], p.bar("d")[3])
        rect(1, x - 0.15, drains[0], x + 0.15, drains[1])
        gate = x - drain + source
        rect(2, gate - 0.15, n.pads[0][1], gate + 0.15, p.pads[0][3])
        for row in (n, p):
            cuts(1, *row.pads[0])
        if stage == 1:
            # output down to the inverted band line, input down to its port
            rect(2, x - 0.15, BANDB[unit] - 0.15, x + 0.15, drains[1] - 0.3)
            cuts(1, x - 0.15, drains[1] - 0.6, x + 0.15, drains[1] - 0.3)
            cuts(2, x - 0.15, BANDB[unit] - 0.15, x + 0.15, BANDB[unit] + 0.15)
            rect(2, gate - 0.15, BAND[unit] - 0.15, gate + 0.15, n.pads[0][1])
            rect(2, gate - 0.15, BAND[unit] - 0.15, HALF, BAND[unit] + 0.15)
            label(f"band{unit}", 2, HALF - 0.3, BAND[unit])
        else:
            # gate from the inverted band line, output up the switch gate line
            rect(2, gate - 0.15, BANDB[unit] - 0.15, gate + 0.15, n.pads[0][1])
            cuts(2, gate - 0.15, BANDB[unit] - 0.15, gate + 0.15, BANDB[unit] + 0.15)
            stack(x - 0.15, drains[1] - 0.6, x + 0.15, drains[1] - 0.3, 1, 3)
            pad = units[unit][0][0].pads[GATE_STRIP[unit] // 4]
            rect(3, x - 0.15, drains[1] - 0.6, x + 0.15, pad[3])

for unit, pins in enumerate(res_pins):
    x = RES_X + unit * RES_PITCH
    rect(3, -x - 0.25, BANDB[unit] - 0.15, x + 0.25, BANDB[unit] + 0.15)
    for side in (1, -1):
        stack(*pins[side], 1, 3, side)
        rect(3, x - 0.2, BANDB[unit] - 0.15, x + 0.2, pins[side][3], side)

# ----------------------------------------------------------------------------
#  Coupling capacitors, varactors and gate resistors
# ----------------------------------------------------------------------------

cc_top = BAND[-1] - 1.0
cc_centre = cc_top - 0.6 - cap_extent("cc")[1] / 2
for side in (1, -1):
    capacitor("cc", CC_X, cc_centre, side)
    rect(6, BUS[0], cc_centre, BUS[1], 0, side)

# Source and drain strips both go down to the bars on vctrl, so that no strip
# crosses the gate strap. The well tap below the rows lies within the 20 um
# that a tie may lie from any PMOS diffusion (LU.a).
var_top = cc_centre - cap_extent("cc")[1] / 2 - 0.6 - 2.1
places, var_bottom = row_places("mv", var_top)
var_width = piece("mv")[2]
var_x = CC_X - var_width / 2
for side in (1, -1):
    rows = [Row("mv", var_x, y, side, flip=flip, pads=2, gate="sd") for y, flip in places]
    for row in rows:
        row.strap_line()
        for pad in row.pads[1::2]:
            stack(*pad, 2, 5, side)
        bar = row.bar("s")
        rect(1, var_x - 0.9, bar[1], var_x + var_width + 0.9, bar[3], side)
    tap("ntap1", var_x, var_bottom - 1.5, var_x + var_width, var_bottom - 0.5, side)
    rect(1, var_x - 0.9, var_bottom - 1.5, var_x + var_width + 0.9, var_bottom - 0.5, side)
    bar_top = max(row.bar("s")[3] for row in rows)
    for x in (var_x - 0.9, var_x + var_width + 0.4):
        rect(1, x, var_bottom - 1.5, x + 0.5, bar_top, side)
    rect("nwell", var_x - 1.4, var_bottom - 1.8, var_x + var_width + 1.4, var_top, side)
    rect(5, 2.9, var_bottom - 0.3, var_x + var_width + 0.3, cc_centre, side)

y_vctrl = var_bottom - 1.0
rect(2, -(var_x - 0.4), y_vctrl - 0.2, var_x - 0.4, y_vctrl + 0.2)
for side in (1, -1):
    cuts(1, side * (var_x - 0.9), y_vctrl - 0.2, side * (var_x - 0.4), y_vctrl + 0.2)
label("vctrl", 2, 0, y_vctrl)

y_rg = var_bottom + 1.0
for side in (1, -1):
    low, high = resistor("rg", 3.5, y_rg, ("gate_n" if side > 0 else "gate_p", "vbias"), side)
    stack(*high, 1, 5, side)
    stack(*low, 1, 3, side)
rect(3, -3.75, y_rg - 0.43, 3.75, y_rg - 0.13)

# ----------------------------------------------------------------------------
#  Varactor bypass
# ----------------------------------------------------------------------------

# C3 lies under its varactor bank across the half width, over the supply
# trunks, and vss reaches the trunk through the plate's own Metal5. vctrl
# comes down from the bank's tap on Metal1 to a bar of every metal. The bar
# stays 4.2 um below the gate sheet, since at 1.5 um it added 1.3 fF from
# each gate to vctrl, against 0.5 fF now.
VCTRL_BAR = (var_x - 0.9, var_x + var_width + 0.9)
bar_top = var_bottom - 4.5
c3_x = HALF - 0.6 - cap_extent("c3")[0] / 2
c3_centre = bar_top - 2.2 - 0.6 - 0.6 - cap_extent("c3")[1] / 2
for side in (1, -1):
    rect(1, VCTRL_BAR[0], bar_top, VCTRL_BAR[1], var_bottom - 1.5, side)
    stack(VCTRL_BAR[0], bar_top - 2.2, VCTRL_BAR[1], bar_top, 1, 6, side)
    c3 = capacitor("c3", c3_x, c3_centre, side)
    rect(6, VCTRL_BAR[0], c3_centre, VCTRL_BAR[1], bar_top, side)
    stack(VSS_TRUNK[0], c3[1] + 1.0, VSS_TRUNK[1], c3[3] - 1.0, 3, 5, side)
c3_bottom = c3[1]

# ----------------------------------------------------------------------------
#  Varactor bias
# ----------------------------------------------------------------------------

# The six replica devices stand upside down in one column, each sharing its
# source bar with the drain bar of the one above: vrep at the foot beside the
# sink's drain, vmid at the top under the well tap. The filter resistor stands
# to the right with both heads at its foot, the vrep head on the left.
ms_width = piece("ms")[2]
_, mr_finger, mr_width = piece("mr")
col_x = ms_width / 2 + 2.2
rf_x = col_x + mr_width + 2.4
rf_top = kit("rppd", w=f"{RES['rf'][0]:g}u", l=f"{RES['rf'][1]:g}u", b=RES["rf"][2]).dbbox().top
y_rf = c3_bottom - 1.0 - rf_top
y_ms = y_rf - 1.9
sink = Row("ms", -ms_width / 2, y_ms, pads=(), at=(ms_width / 2,))
drain = sink.bar("d")
pitch = mr_finger + GAP_D + GAP_S + 0.5
first = drain[1] + mr_finger + GAP_D + 0.5
replica = [Row("mr", col_x, first + k * pitch, flip=True, pads=(0,)) for k in range(6)]

# vrep: sink drain, foot bar, filter head and every gate
foot = replica[0].bar("d")
rect(1, drain[0], drain[1], foot[2], drain[3])
rf_pins = resistor("rf", rf_x, y_rf, ("vrep", "vbias"))
rect(1, foot[2] - 0.1, foot[1], rf_pins[0][2], foot[3])
gate_line = replica[0].pads[0]
rect(2, gate_line[0], foot[1], gate_line[2], replica[-1].pads[0][3])
cuts(1, gate_line[0], foot[1], gate_line[2], foot[3])
for row in replica:
    cuts(1, *row.pads[0])

# well and top source bar on vmid
head = replica[-1].bar("s")
y_tap = head[3] + 0.3
tap("ntap1", col_x, y_tap, col_x + mr_width, y_tap + 1.0)
rect(1, head[0], head[1], col_x + mr_width, y_tap + 0.5)
rect("nwell", col_x - 1.1, replica[0].y - mr_finger - 0.5, col_x + mr_width + 1.1, y_tap + 1.3)
label("vmid", 1, col_x + mr_width / 2, y_tap + 0.5)

# sink gate on ib, source down to its rail
pad = sink.pads[0]
stack(*pad, 1, 4)
y_bias_vss = y_ms - 1.4
source = sink.bar("s")
rect(1, -ms_width / 2 - 1.2, source[1], source[2], source[3])
rect(1, -ms_width / 2 - 1.2, y_bias_vss - 0.5, -ms_width / 2 - 0.7, source[3])
rect(1, -HALF, y_bias_vss - 1.3, HALF, y_bias_vss)
tap("ptap1", -7.0, y_bias_vss - 0.95, 7.0, y_bias_vss - 0.35)

# ib from the mirror diode down the axis
rect(4, -0.15, pad[1], 0.15, ib_pad[3])
label("ib", 4, 0, (pad[1] + ib_pad[3]) / 2)

# Hold capacitor under the bias row, its plates on one Metal5 sheet across the
# cell. vbias lands on their joined top plates twice: from the gate resistors
# down the axis, and from the filter resistor's head.
_, cb_height, _ = cap_extent("cbias")
cb_top = y_bias_vss - 1.3 - 1.0 - 0.6
cb_centres = [cb_top - cb_height / 2 - k * (cb_height + 1.2) for k in range(CBIAS_PLATES)]
plates = [capacitor("cbias", 0, centre) for centre in cb_centres]
landing = plates[0][3] + 0.8
stack(0.4, landing, 1.6, landing + 1.2, 3, 6, wide=(-0.2, landing - 0.2, 2.2, landing + 1.4))
rect(6, -0.2, cb_centres[-1], 2.2, landing + 1.4)
rect(3, 0.85, landing, 1.15, y_rg - 0.13)
rf_head = (rf_pins[1][0] + rf_pins[1][2]) / 2
stack(*rf_pins[1], 1, 3)
stack(rf_head - 0.6, landing, rf_head + 0.6, landing + 1.2, 3, 6,
      wide=(rf_head - 1.2, landing - 0.2, rf_head + 1.2, landing + 1.4))
rect(3, rf_pins[1][0], landing, rf_pins[1][2], rf_pins[1][3])
rect(6, rf_head - 1.2, cb_top - 1.0, rf_head + 1.2, landing + 1.4)
y_bottom = plates[-1][1]

# ----------------------------------------------------------------------------
#  Supply trunks
# ----------------------------------------------------------------------------

# Nothing below the bias row takes vdd, so its trunk ends there.
for side in (1, -1):
    rect(4, VDD_TRUNK[0], y_bias_vss - 1.3, VDD_TRUNK[1], 0, side)
    rect(3, VSS_TRUNK[0], y_bottom, VSS_TRUNK[1], 0, side)
    stack(VDD_TRUNK[0], -1.4, VDD_TRUNK[1], 0, 2, 4, side)
    stack(VDD_TRUNK[0], y_top - 1.2, VDD_TRUNK[1], y_top, 1, 4, side)
    stack(VSS_TRUNK[0], y_vss - 1.3, VSS_TRUNK[1], y_vss, 2, 3, side)
    stack(VSS_TRUNK[0], y_nvss - 1.4, VSS_TRUNK[1], y_nvss, 1, 3, side)
    stack(VSS_TRUNK[0], y_bias_vss - 1.3, VSS_TRUNK[1], y_bias_vss, 1, 3, side)
    for centre in cb_centres:
        stack(VSS_TRUNK[0], centre - 2.0, VSS_TRUNK[1], centre + 2.0, 3, 5, side)

label("vdd", 2, 0, -0.7)
label("vss", 2, 0, y_vss - 0.65)
label("tank_p", 6, -(BUS[0] + BUS[1]) / 2, -0.7)
label("tank_n", 6, (BUS[0] + BUS[1]) / 2, -0.7)

# ----------------------------------------------------------------------------
#  Output
# ----------------------------------------------------------------------------

options = pya.SaveLayoutOptions()
options.gds2_write_timestamps = False
gds_path = globals().get("gds", "build/layout/vco_core.gds")
layout.write(gds_path, options)

# resistor bodies: lower left corner (um) and the two nets
with open(gds_path.rsplit(".", 1)[0] + ".bodies", "w") as table:
    for x, y, first, second in BODIES:
        table.write(f"{x:g} {y:g} {first} {second}\n")
print(f"vco_core: {2 * HALF:.1f} x {-y_bottom:.1f} um")

if "png" in globals():
    import os
    view = pya.LayoutView()
    view.load_layout(gds_path)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 420, 1000)
