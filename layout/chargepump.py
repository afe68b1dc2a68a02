# ============================================================================
#  chargepump.py  drawn charge pump from the kit's cells
# ============================================================================

# klayout -zz -r layout/chargepump.py -rd gds=OUT.gds [-rd png=OUT.png]
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout.
#
# Devices stand in rows, sources down and drains up, every row flush against
# the right edge, where the pins face the loop filter. Every terminal rises on
# Metal2 to a Metal3 track of its net in the channel above its row. Nets that
# reach more than one channel meet on Metal4 trunks at the left, under the
# capacitors, except cp_out and the follower's own nodes, whose trunks stand
# between the rows and the pins.

import pya

# ----------------------------------------------------------------------------
#  Devices of circuits/chargepump.sp
# ----------------------------------------------------------------------------

# A transistor entry of a row holds its kit cell, w, l, ng and its drain,
# gate and source; a split device is the sum of its entries.
def mos(model, w, l, ng, drain, gate, source):
    return ("mos", model, w, l, ng, drain, gate, source)


# name     w (um)  l (um)  nets
RES = {
    "xr1": (1,     58.1,   ("sn", "vss")),
    "xr2": (1,     58.1,   ("vdd", "sp")),
}

# top plate first
# name     w (um)  l (um)  nets
CAP = {
    "xc1": (10,    10,     ("vcn", "vss")),
    "xc2": (10,    10,     ("vdd", "vcp")),
}

# Mirror units in two rows, the second the first reversed, so that every
# device of the array has its centroid at the array's centre. Each row holds
# half the units of each device, and a dummy on the rail at both ends.
# PMOS half unit 12u/2u ng=2 (source units are 24u/2u ng=4)
P_UNIT = {
    "A": ("mp",  "gpf"),        # xm80, 3 units
    "B": ("mp",  "gp0"),        # xm81, 1 unit
    "C": ("mp",  "gp1"),        # xm82, 2 units
    "D": ("mp",  "gp2"),        # xm83, 4 units
    "R": ("pr2", "vbp"),        # xm18, reference
    "d": ("vdd", "vdd"),        # dummy
}
P_ORDER = "dDACDBRDCADAd"

# NMOS single finger 5u/2u (sink units are 10u/2u ng=2)
N_UNIT = {
    "A": ("mn",  "gnf"),        # xm70, 3 units
    "B": ("mn",  "gn0"),        # xm71, 1 unit
    "C": ("mn",  "gn1"),        # xm72, 2 units
    "D": ("mn",  "gn2"),        # xm73, 4 units
    "R": ("nr2", "ib_cp"),      # xm12, sink reference
    "S": ("nr4", "ib_cp"),      # xm15, source reference
    "E": ("pd",  "ib_cp"),      # xm2
    "F": ("vcp", "ib_cp"),      # xm4
    "d": ("vss", "vss"),        # dummy
}
N_ORDER = "dDACDERBSFDCADAd"


def mirror_rows(units, order, model, w, l, ng, rail):
    rows = []
    for sequence in (order, order[::-1]):
        rows.append([mos(model, w, l, ng, *units[key], rail) for key in sequence])
    return rows


N_MIRROR = mirror_rows(N_UNIT, N_ORDER, "nmos", 5, 2, 1, "vss")
P_MIRROR = mirror_rows(P_UNIT, P_ORDER, "pmos", 12, 2, 2, "vdd")

# Cascodes and switches beside their mirrors, then the bias cascodes. The
# switches stand at the right end of their rows, next to the pins, so that
# cp_out and the switch drives run short.
N_CASCODE = [
    mos("nmos", 5,    0.5,  1,  "vcn",    "vcn", "sn"),      # xm7
    mos("nmos", 5,    0.5,  1,  "ib_cp",  "vcn", "nr2"),     # xm10
    mos("nmos", 5,    0.5,  1,  "vbp",    "vcn", "nr4"),     # xm13
    mos("nmos", 30,   0.5,  6,  "cn",     "vcn", "mn"),      # xm76
    mos("nmos", 4,    0.13, 4,  "dum",    "dnb", "cn"),      # xm75
    mos("nmos", 4,    0.13, 4,  "cp_out", "dn",  "cn"),      # xm74
]
P_CASCODE = [
    mos("pmos", 12,   1,    2,  "pd",     "pd",  "vdd"),     # xm3
    mos("pmos", 12,   1,    2,  "vcn",    "pd",  "vdd"),     # xm5
    mos("pmos", 12,   0.5,  2,  "vcp",    "vcp", "sp"),      # xm8
    mos("pmos", 12,   0.5,  2,  "vbp",    "vcp", "pr2"),     # xm16
    mos("pmos", 72,   0.5,  12, "cpn",    "vcp", "mp"),      # xm86
    mos("pmos", 8,    0.13, 4,  "dum",    "up",  "cpn"),     # xm85
    mos("pmos", 8,    0.13, 4,  "cp_out", "upb", "cpn"),     # xm84
]

# Trim decoders and the gate switches of each segment, in two rows of each
# kind, with a bias resistor beside each NMOS row
N_LOGIC = [[
    mos("nmos", 0.3,  0.13, 1,  "enb",  "en",    "vss"),     # xm21
    mos("nmos", 0.5,  0.13, 1,  "gnf",  "en",    "ib_cp"),   # xm40
    mos("nmos", 0.5,  0.13, 1,  "gnf",  "enb",   "vss"),     # xm42
    mos("nmos", 0.5,  0.13, 1,  "gpf",  "en",    "vbp"),     # xm43
], []]
P_LOGIC = [[
    mos("pmos", 0.6,  0.13, 1,  "enb",  "en",    "vdd"),     # xm20
    mos("pmos", 0.5,  0.13, 1,  "gnf",  "enb",   "ib_cp"),   # xm41
    mos("pmos", 0.5,  0.13, 1,  "gpf",  "enb",   "vbp"),     # xm44
    mos("pmos", 0.5,  0.13, 1,  "gpf",  "en",    "vdd"),     # xm45
], []]
for bit in range(3):
    off, on, st, trim = f"off{bit}", f"on{bit}", f"st{bit}", f"trim{bit}"
    gn, gp = f"gn{bit}", f"gp{bit}"
    N_LOGIC[min(bit, 1)] += [
        mos("nmos", 0.6,  0.13, 1,  off,  trim,  st),        # xm24 xm30 xm36
        mos("nmos", 0.6,  0.13, 1,  st,   "en",  "vss"),     # xm25 xm31 xm37
        mos("nmos", 0.3,  0.13, 1,  on,   off,   "vss"),     # xm27 xm33 xm39
        mos("nmos", 0.5,  0.13, 1,  gn,   on,    "ib_cp"),   # xm46 xm52 xm58
        mos("nmos", 0.5,  0.13, 1,  gn,   off,   "vss"),     # xm48 xm54 xm60
        mos("nmos", 0.5,  0.13, 1,  gp,   on,    "vbp"),     # xm49 xm55 xm61
    ]
    P_LOGIC[min(bit, 1)] += [
        mos("pmos", 0.6,  0.13, 1,  off,  trim,  "vdd"),     # xm22 xm28 xm34
        mos("pmos", 0.6,  0.13, 1,  off,  "en",  "vdd"),     # xm23 xm29 xm35
        mos("pmos", 0.6,  0.13, 1,  on,   off,   "vdd"),     # xm26 xm32 xm38
        mos("pmos", 0.5,  0.13, 1,  gn,   off,   "ib_cp"),   # xm47 xm53 xm59
        mos("pmos", 0.5,  0.13, 1,  gp,   off,   "vbp"),     # xm50 xm56 xm62
        mos("pmos", 0.5,  0.13, 1,  gp,   on,    "vdd"),     # xm51 xm57 xm63
    ]
N_LOGIC[0].append(("res", "xr1"))
N_LOGIC[1].append(("res", "xr2"))

DRIVES = ["dn", "dnb", "up", "upb"]
PORTS = ["cp_out", "up", "upb", "dn", "dnb", "ib_cp", "en", "trim0", "trim1", "trim2", "vdd", "vss"]

# ----------------------------------------------------------------------------
#  Layers and rules
# ----------------------------------------------------------------------------

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
         1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT = {0: (6, 0), 1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
# cut above metal n: size, space, margin inside both metals
CUT_RULE = {0: (0.16, 0.20, 0.07), 1: (0.19, 0.29, 0.05), 2: (0.19, 0.29, 0.05),
            3: (0.19, 0.29, 0.05), 4: (0.19, 0.29, 0.05), 5: (0.42, 0.42, 0.42)}
LABEL = 25
PIN1  = (8, 2)
BODY  = (128, 0)
GRID  = 0.005

GAP_S   = 0.26      # Activ edge to source bar
GAP_D   = 0.76      # Activ edge to drain bar, over the gate strap
BAR     = 0.5
WIRE    = 0.3       # Metal2 riser and Metal3, Metal4 line width
PITCH   = 0.6       # riser, track and trunk pitch
REACH   = 0.55      # strip edge to the source or drain riser
SPREAD  = 0.6       # more reach on the source side of a switch
TAP_GAP = 0.4       # tap strip to source bar
MARGIN  = 2.0       # content to guard ring

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("chargepump")


def snap(value):
    return round(value / GRID) * GRID


def box(x0, y0, x1, y1):
    return pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def rect(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYER[layer])).insert(box(x0, y0, x1, y1))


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


def stack(x0, y0, x1, y1, low, high):
    """Metals low..high over one box with the cuts between them."""
    for level in range(low, high + 1):
        short = 0.15 / max(x1 - x0, 0.01) - (y1 - y0)
        if 1 < level < 6 and short > 0:
            # minimum area of the thin metals
            rect(level, x0, y0 - short / 2, x1, y1 + short / 2)
        rect(level, x0, y0, x1, y1)
        if level < high:
            cuts(level, x0, y0, x1, y1)


def label(text, level, x, y):
    top.shapes(layout.layer(LAYER[level][0], LABEL)).insert(pya.DText(text, snap(x), snap(y)))


CELLS = {}


def kit(name, **params):
    """One cell for each kit device and set of parameters."""
    key = (name, tuple(sorted(params.items())))
    if key not in CELLS:
        CELLS[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return CELLS[key]


def boxes(cell, layer, trans=pya.DTrans()):
    """Merged boxes of a layer of a cell, left to right, in um."""
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    found = [p.bbox().to_dtype(layout.dbu).transformed(trans) for p in region.each()]
    return sorted(found, key=lambda b: (b.left, b.bottom))


def place(cell, trans):
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def tap(kind, x0, y0, x1, y1):
    """A kit tap strip over the box, with Metal1 over all of it."""
    place(kit(kind, w=f"{x1 - x0:g}u", l=f"{y1 - y0:g}u"), pya.DTrans(snap(x0), snap(y0)))
    rect(1, x0, y0, x1, y1)


# ----------------------------------------------------------------------------
#  Devices
# ----------------------------------------------------------------------------

# A riser is (net, x, box of its lowest cut), and rises on Metal2 from that box.
def transistor(entry, x, y, risers):
    """A kit transistor with its Activ from y up and its first strip near x,
    sources to a bar below, drains over the gate strap to a bar above, gate
    contacted over the first source. Returns the right end of its footprint."""
    _, model, w, l, ng, drain, gate, source = entry
    cell = kit(model, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    finger = w / ng
    strips = [b for b in boxes(cell, LAYER[1]) if b.height() >= finger - 0.01]
    fingers = boxes(cell, LAYER["poly"])
    reach = REACH + (SPREAD if gate in DRIVES else 0.0)
    x -= strips[0].left - reach - WIRE / 2
    place(cell, pya.DTrans(snap(x), snap(y)))
    sources, drains = strips[0::2], strips[1::2]
    s_x = x + strips[0].left - reach
    d_x = x + strips[-1].right + REACH

    s_bar = (s_x - WIRE / 2 - 0.05, y - GAP_S - BAR, x + sources[-1].right, y - GAP_S)
    d_bar = (x + drains[0].left, y + finger + GAP_D, d_x + WIRE / 2 + 0.05, y + finger + GAP_D + BAR)
    for b in sources:
        rect(1, x + b.left, y - GAP_S - BAR / 2, x + b.right, y)
    for b in drains:
        rect(1, x + b.left, y + finger, x + b.right, y + finger + GAP_D + BAR / 2)
    rect(1, *s_bar)
    rect(1, *d_bar)

    # gate strap, contacted over the first source
    pad_x = x + (sources[0].left + sources[0].right) / 2
    rect("poly", min(x + fingers[0].left, pad_x - 0.15), y + finger + 0.18, x + fingers[-1].right, y + finger + 0.5)
    rect("cont", pad_x - 0.08, y + finger + 0.26, pad_x + 0.08, y + finger + 0.42)
    pad = (pad_x - 0.15, y + finger + 0.19, pad_x + 0.15, y + finger + 0.49)
    rect(1, *pad)

    risers.append((source, s_x, (s_x - WIRE / 2, s_bar[1], s_x + WIRE / 2, s_bar[3])))
    risers.append((gate, pad_x, pad))
    risers.append((drain, d_x, (d_x - WIRE / 2, d_bar[1], d_x + WIRE / 2, d_bar[3])))
    return d_x + WIRE / 2, y + finger + GAP_D + BAR


# Magic extracts every rppd body as a node of its own that only capacitors
# reach. The table of bodies lets the finger merge move that capacitance onto
# the two nets of the resistor instead of leaving a floating node.
BODIES = []


def resistor(name, x, y, risers):
    """Straight rppd lying along x from x, its body from y up, a riser on
    each head. Returns the right end of its footprint and its top."""
    w, l, nets = RES[name]
    cell = kit("rppd", w=f"{w:g}u", l=f"{l:g}u", b=0)
    # a quarter turn puts the body along -x; shift it to start at x
    turn = pya.DTrans(1, False, 0, 0)
    extent = cell.dbbox().transformed(turn)
    trans = pya.DTrans(1, False, snap(x - extent.left), snap(y))
    place(cell, trans)
    body = boxes(cell, BODY, trans)[0]
    BODIES.append((snap(body.left), snap(body.bottom), *nets))
    for net, pin in zip(nets[::-1], boxes(cell, PIN1, trans)):
        centre = (pin.left + pin.right) / 2
        risers.append((net, centre, (pin.left, pin.bottom, pin.right, pin.top)))
    return x + extent.width(), y + extent.top


# ----------------------------------------------------------------------------
#  Rows and channels
# ----------------------------------------------------------------------------

ROWS = []           # (name, risers) of each row
CHANNELS = []       # {net: track y} of each row


def entry_width(entry):
    """Width of an entry's footprint, risers included."""
    if entry[0] == "res":
        w, l, _ = RES[entry[1]]
        return kit("rppd", w=f"{w:g}u", l=f"{l:g}u", b=0).dbbox().height()
    _, model, w, l, ng, _, gate, _ = entry
    cell = kit(model, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    strips = [b for b in boxes(cell, LAYER[1]) if b.height() >= w / ng - 0.01]
    return strips[-1].right - strips[0].left + 2 * REACH + WIRE + (SPREAD if gate in DRIVES else 0.0)


def row_width(entries):
    return sum(entry_width(entry) for entry in entries) + (PITCH + 0.3) * (len(entries) - 1) + 1.2


# n-well net of each kind of PMOS row
WELL = {"p": "vdd", "tp": "tp"}


def channel_nets(entries, kind):
    """Nets of a row's channel, bottom to top, None for a free track: the
    switch drives first, each with a free track above it, then the others in
    name order, and on top the row's rail and cp_out, so that cp_out and the
    drives have quiet neighbours."""
    nets = set()
    for entry in entries:
        nets.update(entry[5:8] if entry[0] == "mos" else RES[entry[1]][2])
    if kind in WELL:
        nets.add(WELL[kind])
    order = []
    for net in DRIVES:
        if net in nets:
            order += [net, None]
    tail = [net for net in (WELL.get(kind, "vss"), "cp_out") if net in nets]
    rest = sorted(nets - set(order) - set(tail))
    if kind == "tp":
        # tp moves with cp_out but is no rail, so a free track parts them
        tail.insert(1, None)
    return order + rest + tail


def row(name, entries, y, kind):
    """One row of devices ending at X_RIGHT, with its tap strip under it and
    its channel above. Returns the top of the channel."""
    risers = []
    height = max([e[2] / e[4] for e in entries if e[0] == "mos"] + [1.0])
    y_active = y + 0.6 + TAP_GAP + GAP_S + BAR + (0.4 if kind in WELL else 0.0)
    left = X_RIGHT - row_width(entries)
    x = left + 1.2
    right, top_y = x, y_active + height + GAP_D + BAR
    for entry in entries:
        if entry[0] == "mos":
            right, upper = transistor(entry, x, y_active, risers)
        else:
            right, upper = resistor(entry[1], x, y_active, risers)
        top_y = max(top_y, upper)
        x = right + PITCH + 0.3

    # tap strip, ntap in the row's well to its net, ptap joined to the ring
    tap_top = y_active - GAP_S - BAR - TAP_GAP
    if kind in WELL:
        tap("ntap1", left + 0.6, tap_top - 1.0, right, tap_top)
        risers.append((WELL[kind], left + 0.75, (left + 0.6, tap_top - 1.0, left + 0.9, tap_top)))
        rect("nwell", left + 0.2, tap_top - 1.4, right + 0.5, y_active + height + 0.5)
    else:
        tap("ptap1", RING_LEFT + 0.6, tap_top - 0.6, right, tap_top)

    nets = channel_nets(entries, kind)
    tracks = {net: top_y + 0.6 + index * PITCH for index, net in enumerate(nets) if net}
    ROWS.append((name, risers))
    CHANNELS.append(tracks)
    return top_y + 0.6 + len(nets) * PITCH + 0.3


def rows_from(y, plan):
    for name, entries, kind in plan:
        y = row(name, entries, y, kind)
    return y


# ----------------------------------------------------------------------------
#  Dummy-node follower
# ----------------------------------------------------------------------------

# Drawn in rows of its own above the mirrors, so it can be redrawn alone. The
# input devices stand at the right ends, next to the pins. The PMOS pair's
# bulk is its tail tp, so the pair has a row and an n-well of its own.
FOLLOWER_N = [
    mos("nmos", 60,   2,    12, "tn",   "gtn",    "vss"),    # xm90
    mos("nmos", 10,   2,    2,  "gtn",  "gtn",    "vss"),    # xm101
    mos("nmos", 2.5,  2,    1,  "gtp",  "ib_cp",  "vss"),    # xm102
    mos("nmos", 12,   1,    2,  "b1",   "b1",     "vss"),    # xm98
    mos("nmos", 12,   1,    2,  "dum",  "b1",     "vss"),    # xm99
    mos("nmos", 5,    0.5,  1,  "dum",  "vdd",    "n2"),     # xm104
    mos("nmos", 20,   0.5,  4,  "n2",   "dum",    "tn"),     # xm92
    mos("nmos", 20,   0.5,  4,  "a1",   "cp_out", "tn"),     # xm91
]
FOLLOWER_P = [
    mos("pmos", 96,   1,    16, "tp",   "gtp",    "vdd"),    # xm95
    mos("pmos", 12,   1,    2,  "gtp",  "gtp",    "vdd"),    # xm103
    mos("pmos", 3,    1,    1,  "gtn",  "pd",     "vdd"),    # xm100
    mos("pmos", 36,   1,    6,  "a1",   "a1",     "vdd"),    # xm93
    mos("pmos", 36,   1,    6,  "dum",  "a1",     "vdd"),    # xm94
    mos("pmos", 10,   0.5,  2,  "dum",  "vss",    "p2"),     # xm105
]
FOLLOWER_PAIR = [
    mos("pmos", 40,   0.5,  8,  "p2",   "dum",    "tp"),     # xm97
    mos("pmos", 40,   0.5,  8,  "b1",   "cp_out", "tp"),     # xm96
]
CAP["xc3"] = (20, 20, ("dum", "vss"))


def follower_rows():
    return [("follower_p", FOLLOWER_P, "p"), ("follower_pair", FOLLOWER_PAIR, "tp"),
            ("follower_n", FOLLOWER_N, "n")]


# ----------------------------------------------------------------------------
#  Floor plan
# ----------------------------------------------------------------------------

# Trunks at the left under the capacitors, rows flush against the right
# edge, so that the switch drives and cp_out reach their pins in a few um.
# cp_out and the follower's own nodes have their trunks at the right.
PLAN = [
    ("sink_b", N_MIRROR[1], "n"),
    ("sink_a", N_MIRROR[0], "n"),
    ("sink_cascode", N_CASCODE, "n"),
    ("logic_n0", N_LOGIC[0], "n"),
    ("logic_n1", N_LOGIC[1], "n"),
    ("logic_p0", P_LOGIC[0], "p"),
    ("logic_p1", P_LOGIC[1], "p"),
    ("source_cascode", P_CASCODE, "p"),
    ("source_a", P_MIRROR[0], "p"),
    ("source_b", P_MIRROR[1], "p"),
] + follower_rows()

count = {}
for _, entries, kind in PLAN:
    for net in filter(None, channel_nets(entries, kind)):
        count[net] = count.get(net, 0) + 1
# The nets of each capacitor side by side, so that one plate covers both
# trunks. cp_out and the follower's own nodes have their trunks at the right.
PLATE_NETS = ["dum", "vss", "vcn", "vdd", "vcp"]
elsewhere = {net for _, entries, kind in PLAN[:-len(follower_rows())] for net in channel_nets(entries, kind)}
# a free pitch beside the cp_out trunk
right_nets = ["cp_out", None] + sorted(net for net in count if count[net] > 1 and net not in elsewhere)
trunk_nets = PLATE_NETS + sorted(net for net in count if count[net] > 1 and net not in PLATE_NETS + right_nets)

X0 = 0.0
RING_LEFT = X0 - MARGIN
TRUNK = {net: X0 + 1.5 + index * PITCH for index, net in enumerate(trunk_nets)}
X_ROWS = X0 + max(len(trunk_nets) * PITCH, 22.0) + 1.5
X_RIGHT = X_ROWS + max(row_width(entries) for _, entries, _ in PLAN)
for index, net in enumerate(right_nets):
    if net is None:
        continue
    TRUNK[net] = X_RIGHT + 0.9 + index * PITCH
X_EDGE = X_RIGHT + 1.9 + len(right_nets) * PITCH
TRUNK_SPAN = {net: [] for net in TRUNK}

y_top = rows_from(0.0, PLAN)

# ----------------------------------------------------------------------------
#  Trunks and tracks
# ----------------------------------------------------------------------------

# risers up to their tracks, each port's highest track on to the right edge
PIN_TRACK = {net: max(tracks[net] for tracks in CHANNELS if net in tracks) for net in PORTS}
for (name, risers), tracks in zip(ROWS, CHANNELS):
    for net, x, low in risers:
        y_track = tracks[net]
        rect(2, x - WIRE / 2, low[1], x + WIRE / 2, y_track + WIRE / 2)
        cuts(1, max(low[0], x - WIRE / 2), low[1], min(low[2], x + WIRE / 2), low[3])
        cuts(2, x - WIRE / 2, y_track - WIRE / 2, x + WIRE / 2, y_track + WIRE / 2)

    # tracks, to the trunk or the edge
    for net, y_track in tracks.items():
        xs = [x for n, x, _ in risers if n == net]
        if net in TRUNK:
            xs.append(TRUNK[net])
            TRUNK_SPAN[net].append(y_track)
            cuts(3, TRUNK[net] - WIRE / 2, y_track - WIRE / 2, TRUNK[net] + WIRE / 2, y_track + WIRE / 2)
        if PIN_TRACK.get(net) == y_track:
            xs.append(X_EDGE - WIRE / 2)
            label(net, 3, X_EDGE - 0.3, y_track)
        rect(3, min(xs) - WIRE / 2, y_track - WIRE / 2, max(xs) + WIRE / 2, y_track + WIRE / 2)

# ----------------------------------------------------------------------------
#  Capacitors over the trunks
# ----------------------------------------------------------------------------

# The bottom plate (Metal5) meets its trunk through a column of cuts; the top
# plate reaches a landing above it on TopMetal1, whose Metal5 island meets
# the other trunk.
LAND = 1.8
cap_y = y_top
for name in ("xc3", "xc1", "xc2"):
    w, l, (upper, lower) = CAP[name]
    x_cap = X0
    cap_y -= LAND + 1.2 + l + 0.6
    place(kit("cmim", w=f"{w:g}u", l=f"{l:g}u"), pya.DTrans(snap(x_cap), snap(cap_y)))
    x_low = TRUNK[lower]
    cuts(4, x_low - WIRE / 2, cap_y - 0.4, x_low + WIRE / 2, cap_y + l + 0.4)
    TRUNK_SPAN[lower] += [cap_y - 0.4, cap_y + l + 0.4]
    x_up = TRUNK[upper]
    if not x_cap + LAND / 2 <= x_up <= x_cap + w - LAND / 2:
        raise ValueError(f"{name}: trunk of {upper} is not over the plate")
    land = cap_y + l + 0.6 + 0.6
    rect(6, x_up - LAND / 2, cap_y + l - 1.0, x_up + LAND / 2, land + LAND)
    stack(x_up - LAND / 2, land, x_up + LAND / 2, land + LAND, 5, 6)
    cuts(4, x_up - WIRE / 2, land, x_up + WIRE / 2, land + LAND)
    TRUNK_SPAN[upper] += [land, land + LAND]
    cap_y -= 2.0
y_bottom_caps = cap_y

# ----------------------------------------------------------------------------
#  Guard ring and trunks
# ----------------------------------------------------------------------------

ring = (RING_LEFT, min(0.0, y_bottom_caps) - MARGIN, X_EDGE - 0.6, y_top + MARGIN)
for x0, y0, x1, y1 in ((ring[0], ring[1], ring[2], ring[1] + 0.6),
                       (ring[0], ring[3] - 0.6, ring[2], ring[3]),
                       (ring[0], ring[1] + 0.6, ring[0] + 0.6, ring[3] - 0.6),
                       (ring[2] - 0.6, ring[1] + 0.6, ring[2], ring[3] - 0.6)):
    tap("ptap1", x0, y0, x1, y1)

x_vss = TRUNK["vss"]
stack(x_vss - WIRE / 2, ring[1], x_vss + WIRE / 2, ring[1] + 0.6, 1, 4)
TRUNK_SPAN["vss"].append(ring[1])

for net, x in TRUNK.items():
    low, high = min(TRUNK_SPAN[net]), max(TRUNK_SPAN[net])
    # minimum area of Metal4
    low, high = min(low, high - 0.3), max(high, low + 0.3)
    rect(4, x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2)

# ----------------------------------------------------------------------------
#  Output
# ----------------------------------------------------------------------------

options = pya.SaveLayoutOptions()
options.gds2_write_timestamps = False
gds_path = globals().get("gds", "build/layout/chargepump.gds")
layout.write(gds_path, options)

# resistor bodies: lower left corner (um) and the two nets
with open(gds_path.rsplit(".", 1)[0] + ".bodies", "w") as table:
    for x, y, first, second in BODIES:
        table.write(f"{x:g} {y:g} {first} {second}\n")
print(f"chargepump: {ring[2] - ring[0]:.1f} x {ring[3] - ring[1]:.1f} um")

if "png" in globals():
    import os
    view = pya.LayoutView()
    view.load_layout(gds_path)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 700, 700)
