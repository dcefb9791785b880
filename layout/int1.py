# ============================================================================
# int1.py  layout of the first integrator, int1
# ============================================================================
# Writes build/gds/int1.gds and the plot doc/int1_layout.png.
# Run: $PYTHON_EXE layout/int1.py   (or make layout)

from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "int1.gds"
PNG = ROOT / "doc" / "int1_layout.png"

# ----------------------------------------------------------------------------
# Device sizes, um
# ----------------------------------------------------------------------------

UNIT_SIDE        = 7.75
INTEGRATING      = 45
LOAD             = 4
BRANCH           = 4
OWN              = 1
CROSS            = 1

TGATE_NFET       = (5.0, 0.5)
TGATE_PFET       = (12.0, 0.35)

# ringamp MOSFETs, w and l
INVERTER_NFET    = (8.0,  2.0)          # a finger
INVERTER_NFET_FINGERS = 2
INVERTER_PFET    = (8.0,  2.0)          # a finger
INVERTER_FINGERS = 4
CLAMP_NFET       = (1.5,  2.0)
CLAMP_PFET       = (3.0,  2.0)
SECOND_NFET      = (2.25, 1.125)        # 2.25 times the default area, for flicker
SECOND_PFET      = (3.0,  0.75)
HOLD_NFET        = (0.42, 1.4)
HOLD_PFET        = (1.2,  1.4)
SLEW_NFET        = (1.0,  0.5)
SLEW_PFET        = (8.0,  0.5)
SWITCH_NFET      = (2.0,  0.15)
SWITCH_PFET      = (8.0,  0.35)         # a finger
SWITCH_FINGERS   = 2

# ringamp res_high_po lengths at w = 0.35
RESISTOR_WIDTH   = 0.35
OUTER_P_LENGTH   = 24.0
BIAS_LENGTH      = 12.0
OUTER_N_LENGTH   = 10.0
LOAD_LENGTH      = 60.0

# slew = nor(p2b, rst) and slewb
NOR_NFET         = (1.0,  0.15)
NOR_PFET         = (4.0,  0.15)
NOT_NFET         = (2.0,  0.15)
NOT_PFET         = (4.0,  0.15)

# ringamp rows from the centre line out, as (kind, (w, l), drain, gate,
# source, fingers)
RINGAMP_PFETS = [
    ("pfetlvt", INVERTER_PFET, "x1",  "in",  "vdd", INVERTER_FINGERS),
    ("pfetlvt", CLAMP_PFET,    "x1",  "x1",  "vdd", 1),
    ("pfetlvt", SECOND_PFET,   "xps", "x1",  "vdd", 1),
    ("pfetlvt", SLEW_PFET,     "out", "xps", "sp",  1),
    ("pfetlvt", SWITCH_PFET,   "sp",  "onb", "vdd", SWITCH_FINGERS),
    ("pfetlvt", HOLD_PFET,     "out", "xp",  "vdd", 1),
]
RINGAMP_NFETS = [
    ("nfet",    INVERTER_NFET, "x1",  "in",  "vss", INVERTER_NFET_FINGERS),
    ("nfetlvt", CLAMP_NFET,    "x1",  "x1",  "vss", 1),
    ("nfetlvt", SECOND_NFET,   "xns", "x1",  "vss", 1),
    ("nfetlvt", SLEW_NFET,     "out", "xns", "sn",  1),
    ("nfetlvt", SWITCH_NFET,   "sn",  "on",  "vss", 1),
    ("nfetlvt", HOLD_NFET,     "out", "xn",  "vss", 1),
]

# res_high_po: length, top end, bottom end
RINGAMP_RESISTORS = [
    (LOAD_LENGTH,    "xps", "vdd"),
    (OUTER_P_LENGTH, "xps", "xp"),
    (BIAS_LENGTH,    "xp",  "xn"),
    (OUTER_N_LENGTH, "xn",  "xns"),
    (LOAD_LENGTH,    "xns", "vss"),
]

# Slew logic at the outer end of each half. The NOR's two legs are split one
# to a half, and the inverter's nfet and pfet too, so every slew net reaches
# both ends alike.
LOGIC_COLUMNS = {
    "p": [(("nfet", NOR_NFET, "slew", "p2b", "vss"), ("pfet", NOR_PFET, "slewm", "p2b", "vdd")),
          (("nfet", NOT_NFET, "slewb", "slew", "vss"), None)],
    "n": [(("nfet", NOR_NFET, "slew", "rst", "vss"), ("pfet", NOR_PFET, "slew", "rst", "slewm")),
          (None, ("pfet", NOT_PFET, "slewb", "slew", "vdd"))],
}

# Transmission gates of one half: a, b, on, onb. {h} is the half, {o} the
# other one. The top-plate switches sit next to the ringamp, the reset
# switch between them and the bottom-plate switches, and the ports' switches
# furthest out, so no bottom-plate net of one half runs beside a summing-side
# net. The switch from the other half's cross unit to this half's output is
# drawn here, so that outp and outn stay on their own sides and share one
# bus level.
TGATES = [
    ("top{h}",    "sum{h}",   "p2",  "p2b"),
    ("top{h}",    "vtop",     "p1",  "p1b"),
    ("cintop{h}", "vtop",     "p1",  "p1b"),
    ("cintop{h}", "sum{h}",   "p2",  "p2b"),
    ("cfbtop{h}", "sum{h}",   "p2",  "p2b"),
    ("cfbtop{h}", "vtop",     "p1",  "p1b"),
    ("sum{h}",    "out{h}",   "rst", "rstb"),
    ("own{h}",    "out{h}",   "p2d", "p2db"),
    ("cross{o}",  "out{h}",   "p2d", "p2db"),
    ("own{h}",    "vcm",      "p1d", "p1db"),
    ("cross{h}",  "vcm",      "p1d", "p1db"),
    ("cinbot{h}", "vin{h}",   "p1d", "p1db"),
    ("cfbbot{h}", "v2{o}",    "p1d", "p1db"),
]

# The two bottom-plate shorts take the last place of both halves, each
# split into its nfet in one half and its pfet in the other, so that both
# nets of a short run out to both ends. Each entry is source, drain, gate.
# Their gate stubs stand further off, because the drain next to a gate stub
# is a different net in the two halves.
SHORT_GATE_GAP = 2.0
SHORTS = {"p": (("cinbotp", "cinbotn", "p2d"), ("cfbbotp", "cfbbotn", "p2db")),
          "n": (("cfbbotn", "cfbbotp", "p2d"), ("cinbotn", "cinbotp", "p2db"))}

PORTS = ["vinp", "vinn", "v2p", "v2n", "outp", "outn", "vcm", "vtop",
         "p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db",
         "rst", "rstb", "vdd", "vss"]

# A port of one half runs out to that half's edge, the shared ports to both
PORT_SIDES = {"vinp": -1, "outp": -1, "v2n": -1, "vinn": 1, "outn": 1, "v2p": 1}

# nets drawn once a half, named by their base and p or n
HALF_BASES = {"sum", "out", "top", "cintop", "cinbot", "cfbtop", "cfbbot", "own", "cross",
              "vin", "v2", "x1", "xn", "xp", "xns", "xps", "sn", "sp"}


def twin(net):
    name, at, piece = net.partition("@")
    if name[:-1] in HALF_BASES and name[-1] in "pn":
        return name[:-1] + ("n" if name[-1] == "p" else "p") + at + piece
    return net

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44), "met3pin": (70, 16), "met3label": (70, 5),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("int1")
array_cell = layout.create_cell("int1_array")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
target = top


def nm(value):
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    target.shapes(index[layer]).insert(
        db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, side):
    x, y = nm(x) / 1000, nm(y) / 1000
    box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


class Half:
    """Draws in coordinates whose x runs away from the centre line."""

    def __init__(self, centre, sign):
        self.centre = centre
        self.sign = sign

    def x(self, local):
        return self.centre + self.sign * local

    def box(self, layer, x1, y1, x2, y2):
        box(layer, self.x(x1), y1, self.x(x2), y2)

    def square(self, layer, x, y, side):
        square(layer, self.x(x), y, side)


# ----------------------------------------------------------------------------
# Rows of the device strip, um
# ----------------------------------------------------------------------------

PTAP_Y      = 0.0
NFET_Y      = 2.0
ALL_COLUMNS = ([(n, None) for n in RINGAMP_NFETS] + [(None, p) for p in RINGAMP_PFETS]
               + LOGIC_COLUMNS["p"] + LOGIC_COLUMNS["n"])
NFET_TOP    = NFET_Y + max([n[1][0] for n, _ in ALL_COLUMNS if n] + [TGATE_NFET[0]])
LOCAL_Y     = NFET_TOP + 1.0
LOCAL_PITCH = 1.0
LOCAL_LEVELS = 4
NWELL_Y     = LOCAL_Y + LOCAL_LEVELS * LOCAL_PITCH
PFET_Y      = NWELL_Y + 0.5
PFET_TOP    = PFET_Y + max([q[1][0] for _, q in ALL_COLUMNS if q] + [TGATE_PFET[0]])
NTAP_Y      = PFET_TOP + 1.4
NWELL_TOP   = NTAP_Y + 0.6 + 0.4
BUS_Y       = NWELL_TOP + 1.0
TRACK_PITCH = 1.2

# The slew logic nets switch at the phase edges. They take the bus levels
# next to the supplies, far from the summing-node tracks, so that their
# coupling into sump and sumn stays small and alike.
BUS_FIRST   = ["vss", "vdd", "slew", "slewb", "slewm"]
QUIET       = {"vss", "vdd", "slew", "slewb", "slewm", "vcm", "vtop", "rst", "rstb",
               "p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db"}
ARRAY_PITCH = 1.4
TRACK_WIDTH = 0.4
STUB_WIDTH  = 0.3
RESISTOR_Y  = PTAP_Y - 1.6
HEAD_LENGTH = 2.3

# The ringamp's inner nets run on their own tracks between the nfet and pfet
# rows, so their stubs stay short and away from the summing node and output.
LOCAL_NETS = ["x1", "xn", "xp", "xns", "xps", "sn", "sp"]
LOCAL_NAMES = {net + half for net in LOCAL_NETS for half in "pn"}

stubs = []          # (net, x, y from) met2 up to the bus
local_stubs = []    # (net, x, y from) met2 to the tracks between the rows
drops = []          # (net, x, y from) met4 spines from the array


def stub(net, x, y):
    if net in LOCAL_NAMES:
        local_stubs.append((net, x, y))
    else:
        stubs.append((net, x, y))


def reaches(points):
    reach = {}
    for net, x, _ in points:
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))
    return reach


def distance(span):
    low, high = span
    return 0.0 if low <= centre <= high else min(abs(low - centre), abs(high - centre))


def mirrored(span):
    low, high = span
    return (2 * centre - high, 2 * centre - low)


def pack(reach, first=()):
    """Track level for each net, shared by nets whose spans do not meet. Nets
    in first take the lowest levels, in that order, and the rest are placed
    from the centre line out. A net and its twin take one level, and a shared
    net keeps the mirror of its span clear, so the levels stay symmetric."""
    tracks = []
    level = {}

    def fits(spans, taken):
        return all(high + 1.0 < other_low or other_high + 1.0 < low
                   for low, high in spans for other_low, other_high in taken)

    rest = sorted((n for n in reach if n not in first),
                  key=lambda n: (distance(reach[n]), min(n, twin(n))))
    for net in [n for n in first if n in reach] + rest:
        if net in level:
            continue
        members = [net, twin(net)]
        if twin(net) == net or twin(net) not in reach or not fits([reach[net]], [reach[twin(net)]]):
            members = [net]
        spans = [reach[m] for m in members]
        if len(members) == 1:
            spans.append(mirrored(reach[net]))
        for i, taken in enumerate(tracks):
            if fits(spans, taken):
                break
        else:
            i = len(tracks)
            tracks.append([])
        tracks[i] += spans
        for member in members:
            level[member] = i
    return level, len(tracks)


def draw_local():
    reach = reaches(local_stubs)
    level, count = pack(reach)
    assert count <= LOCAL_LEVELS, count
    for net, (low, high) in reach.items():
        y = LOCAL_Y + level[net] * LOCAL_PITCH
        box("met3", low - 0.3, y - TRACK_WIDTH / 2, high + 0.3, y + TRACK_WIDTH / 2)
    for net, x, y_from in local_stubs:
        y = LOCAL_Y + level[net] * LOCAL_PITCH
        box("met2", x - STUB_WIDTH / 2, min(y_from - 0.16, y - 0.2),
            x + STUB_WIDTH / 2, max(y_from + 0.16, y + 0.2))
        square("via2", x, y, 0.2)


# ----------------------------------------------------------------------------
# MOSFET
# ----------------------------------------------------------------------------

def contacts_along(y0, length, pitch=0.5, margin=0.06):
    count = max(1, int((length - 2 * margin - 0.17) / pitch) + 1)
    span = (count - 1) * pitch
    first = y0 + length / 2 - span / 2
    return [first + k * pitch for k in range(count)]


def mosfet_stubs(x_source, kind, l, drain, gate, source, fingers=1, gate_gap=0.6):
    """Columns, stubs as (x, net) and the columns tied to the tap row."""
    upper = kind.startswith("p")
    # short gates get wider contact spacing to keep met1 columns 0.14 apart
    gap = max(0.15, (0.46 - l) / 2)
    columns = [x_source + k * (2 * gap + l) for k in range(fingers + 1)]
    x_gate_centre = columns[-2] + gap + l / 2
    supply = "vdd" if upper else "vss"

    # a supply source reaches its tap on met1 where it clears the gate strap
    tied = [x for k, x in enumerate(columns)
            if k % 2 == 0 and source == supply and x + 0.5 <= x_gate_centre]
    points = [(x, drain if k % 2 else source) for k, x in enumerate(columns) if x not in tied]
    points.append((columns[-1] + gate_gap, gate))
    return columns, points, tied


def mosfet(half, x_source, kind, w, l, drain, gate, source, fingers=1, gate_gap=0.6):
    """Vertical gates, source on the inner side, fingers sharing source and
    drain columns. Returns the outer edge."""
    upper = kind.startswith("p")
    y0 = PFET_Y if upper else NFET_Y
    gap = max(0.15, (0.46 - l) / 2)
    columns, points, tied = mosfet_stubs(x_source, kind, l, drain, gate, source, fingers, gate_gap)
    x_gate = columns[-2] + gap
    x_drain = columns[-1]
    x_gate_stub = x_drain + gate_gap

    half.box("diff", x_source - 0.17, y0, x_drain + 0.17, y0 + w)
    implant = "psdm" if upper else "nsdm"
    half.box(implant, x_source - 0.3, y0 - 0.125, x_drain + 0.3, y0 + w + 0.125)
    if kind.endswith("lvt"):
        half.box("lvtn", x_source - 0.35, y0 - 0.18, x_drain + 0.35, y0 + w + 0.18)

    # source and drain columns
    rows = contacts_along(y0, w)
    for k, x_column in enumerate(columns):
        net = drain if k % 2 else source
        for y in rows:
            half.square("licon", x_column, y, 0.17)
            half.square("mcon", x_column, y, 0.17)
        bottom = min(rows[0] - 0.165, y0 + w / 2 - 0.3)
        top_edge = max(rows[-1] + 0.165, y0 + w / 2 + 0.3)
        half.box("li", x_column - 0.085, bottom, x_column + 0.085, top_edge)
        if x_column in tied:
            if upper:
                top_edge = NTAP_Y + 0.5
            else:
                bottom = PTAP_Y + 0.1
        half.box("met1", x_column - 0.16, bottom, x_column + 0.16, top_edge)
        if x_column not in tied:
            half.square("via1", x_column, y0 + w / 2, 0.15)
            stub(net, half.x(x_column), y0 + w / 2)

    # gate and its head, below an nfet and above a pfet
    head = max(l, 0.4)
    x_centre = x_gate + l / 2
    y_head = y0 + w + 0.5 if upper else y0 - 0.5
    for x_column in columns[:-1]:
        if upper:
            half.box("poly", x_column + gap, y0 - 0.13, x_column + gap + l, y_head)
        else:
            half.box("poly", x_column + gap, y_head, x_column + gap + l, y0 + w + 0.13)
    if fingers > 1:
        half.box("poly", x_source + gap, y_head - 0.2, x_gate + l, y_head + 0.2)
    half.box("poly", x_centre - head / 2, y_head - 0.2, x_centre + head / 2, y_head + 0.2)
    half.square("licon", x_centre, y_head, 0.17)
    half.square("npc", x_centre, y_head, 0.37)
    half.square("li", x_centre, y_head, 0.33)
    half.square("mcon", x_centre, y_head, 0.17)
    half.box("met1", x_centre - 0.2, y_head - 0.16, x_gate_stub + 0.16, y_head + 0.16)
    half.square("via1", x_gate_stub, y_head, 0.15)
    stub(gate, half.x(x_gate_stub), y_head)
    return x_gate_stub


# ----------------------------------------------------------------------------
# res_high_po
# ----------------------------------------------------------------------------

def resistor(half, x, length, top_net, bottom_net):
    y_top = RESISTOR_Y
    y_body = y_top - HEAD_LENGTH
    y_end = y_body - length
    y_bottom = y_end - HEAD_LENGTH
    half.box("poly", x - RESISTOR_WIDTH / 2, y_bottom, x + RESISTOR_WIDTH / 2, y_top)
    half.box("polyres", x - RESISTOR_WIDTH / 2, y_end, x + RESISTOR_WIDTH / 2, y_body)
    half.box("npc", x - 0.27, y_bottom - 0.095, x + 0.27, y_top + 0.095)
    for y_head, net, outward in ((y_top - HEAD_LENGTH / 2, top_net, 0.0),
                                 (y_bottom + HEAD_LENGTH / 2, bottom_net, 0.6)):
        half.box("licon", x - 0.095, y_head - 1.0, x + 0.095, y_head + 1.0)
        half.box("li", x - 0.175, y_head - 1.08, x + 0.175, y_head + 1.08)
        for y in contacts_along(y_head - 1.0, 2.0):
            half.square("mcon", x, y, 0.17)
        half.box("met1", x - 0.175, y_head - 1.08, x + 0.175, y_head + 1.08)
        if outward:
            half.box("met1", x - 0.175, y_head - 0.16, x + outward + 0.16, y_head + 0.16)
        half.square("via1", x + outward, y_head, 0.15)
        stub(net, half.x(x + outward), y_head)
    return y_bottom


# ----------------------------------------------------------------------------
# One half of the device strip
# ----------------------------------------------------------------------------

def draw_columns(half, x, columns, net):
    """Each column an nfet, then a pfet beside it. Returns the outer edge."""
    for nfet, pfet in columns:
        x_column = x
        if nfet:
            kind, (w, l), d, g, s = nfet
            x_column = mosfet(half, x_column, kind, w, l, net(d), net(g), net(s)) + 0.6
        if pfet:
            kind, (w, l), d, g, s = pfet
            x = mosfet(half, x_column + 0.17, kind, w, l, net(d), net(g), net(s)) + 1.0
        else:
            x = x_column + 0.4
    return x


def clear_of(points, taken, taken_local):
    """Stubs from below to the bus must miss every pfet stub, and those to the
    inner tracks every pfet stub that also ends there."""
    for x, net in points:
        for t in (taken_local if net in LOCAL_NAMES else taken):
            if abs(x - t) < 0.45:
                return False
    return True


def draw_ringamp(half, x0, net):
    """The pfets, then the nfets and resistors beneath them, each row packed on
    its own. Stubs from below run up past the pfet row, so every nfet and
    resistor is moved out until its stubs miss the pfets' stubs. Returns the
    outer edge."""
    first = len(stubs), len(local_stubs)
    x = x0 + 0.17
    for kind, (w, l), d, g, s, fingers in RINGAMP_PFETS:
        x = mosfet(half, x, kind, w, l, net(d), net(g), net(s), fingers) + 1.17
    x_outer = x
    taken_local = [half.sign * (s[1] - half.centre) for s in local_stubs[first[1]:]]
    taken = taken_local + [half.sign * (s[1] - half.centre) for s in stubs[first[0]:]]

    x = x0
    for kind, (w, l), d, g, s, fingers in RINGAMP_NFETS:
        while not clear_of(mosfet_stubs(x, kind, l, net(d), net(g), net(s), fingers)[1],
                           taken, taken_local):
            x += 0.05
        x = mosfet(half, x, kind, w, l, net(d), net(g), net(s), fingers) + 1.17

    # resistors below the nfets, next to the second stage
    x += 0.3
    x_resistors = x
    bottom = 0.0
    for length, top_net, bottom_net in RINGAMP_RESISTORS:
        while not clear_of(((x, net(top_net)), (x + 0.6, net(bottom_net))), taken, taken_local):
            x += 0.05
        bottom = min(bottom, resistor(half, x, length, net(top_net), net(bottom_net)))
        x += 1.5
    half.box("rpm", x_resistors - 0.7, bottom - 0.3, x - 1.5 + 0.9, RESISTOR_Y + 0.3)
    half.box("psdm", x_resistors - 0.7, bottom - 0.3, x - 1.5 + 0.9, RESISTOR_Y + 0.3)
    return max(x_outer, x), bottom


def draw_half(half, name):
    other = "n" if name == "p" else "p"

    def net(text):
        text = text.format(h=name, o=other)
        if text in LOCAL_NETS:
            return text + name
        local = {"in": "sum" + name, "out": "out" + name, "on": "slew", "onb": "slewb"}
        return local.get(text, text)

    # ringamp, its input inverter next to the centre line
    x, bottom = draw_ringamp(half, 0.8, net)
    x += 1.0

    # transmission gates, then the halves of the two shorts
    gates = [tuple(net(t) for t in gate) for gate in TGATES]
    gates = [((a, b, on), (a, b, onb)) for a, b, on, onb in gates] + [SHORTS[name]]
    for k, ((source, drain, on), (pfet_source, pfet_drain, onb)) in enumerate(gates):
        short = k == len(TGATES)
        fingers = 2 if short else 1
        gap = SHORT_GATE_GAP if short else 0.6
        (wn, ln), (wp, lp) = TGATE_NFET, TGATE_PFET
        x_pfet = mosfet(half, x, "nfetlvt", wn / fingers, ln, drain, on, source, fingers, gap) + 0.77
        x = mosfet(half, x_pfet, "pfetlvt", wp / fingers, lp, pfet_drain, onb, pfet_source, fingers, gap) + 1.0

    # slew logic
    x = draw_columns(half, x + 1.0, LOGIC_COLUMNS[name], net)
    return x + 2.0, bottom


def draw_taps(x1, x2):
    box("tap", x1, PTAP_Y, x2, PTAP_Y + 0.6)
    box("psdm", x1 - 0.125, PTAP_Y - 0.125, x2 + 0.125, PTAP_Y + 0.725)
    box("tap", x1, NTAP_Y, x2, NTAP_Y + 0.6)
    box("nsdm", x1 - 0.125, NTAP_Y - 0.125, x2 + 0.125, NTAP_Y + 0.725)
    box("nwell", x1 - 0.4, NWELL_Y, x2 + 0.4, NWELL_TOP)
    for y in (PTAP_Y + 0.3, NTAP_Y + 0.3):
        count = int((x2 - x1 - 0.8) / 0.5) + 1
        for k in range(count):
            xc = (x1 + x2) / 2 + (k - (count - 1) / 2) * 0.5
            square("licon", xc, y, 0.17)
            square("mcon", xc, y, 0.17)
        box("li", x1 + 0.1, y - 0.165, x2 - 0.1, y + 0.165)
        box("met1", x1 + 0.1, y - 0.2, x2 - 0.1, y + 0.2)
    for x, inward in ((x1 + 0.6, 0.7), (x2 - 0.6, -0.7)):
        square("via1", x, PTAP_Y + 0.3, 0.15)
        stub("vss", x, PTAP_Y + 0.3)
        square("via1", x + inward, NTAP_Y + 0.3, 0.15)
        stub("vdd", x + inward, NTAP_Y + 0.3)


# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------

ROWS, COLUMNS = 10, 12                   # inside the ring of dummies
CAP_PITCH_X = UNIT_SIDE + 3.2            # room for a vss met3 track 1.2 um off each bottom plate (capm.2b)

UNIT_NETS = {
    "A": ("sum{h}", "out{h}"), "L": ("out{h}", "vss"),
    "I": ("cintop{h}", "cinbot{h}"), "F": ("cfbtop{h}", "cfbbot{h}"),
    "O": ("top{h}", "own{h}"), "X": ("top{h}", "cross{h}"),
    "D": ("vss", "vss"),
}


TOP_PLATES = ("sum", "cintop", "cfbtop", "top")


def group(net):
    """Half and plate side of a net. Nets of different groups never run side
    by side without a vss track between them."""
    if net == "vss":
        return None
    return (net[-1], "top" if net[:-1] in TOP_PLATES else "bottom")


# a net's place within its group of tracks or spines, the same in both halves
PLATE_ORDER = ["out", "sum", "cintop", "cfbtop", "top", "cinbot", "cfbbot", "own", "cross"]


def plate_order(nets):
    return sorted(nets, key=lambda net: PLATE_ORDER.index(net[:-1]))


def swapped(groups):
    return [("n" if half == "p" else "p", side) for half, side in groups]


def shielded(nets, groups):
    """Nets in the given group order, vss between groups."""
    ordered = []
    for wanted in groups:
        members = plate_order(n for n in nets if group(n) == wanted)
        if members and ordered:
            ordered.append("vss")
        ordered += members
    return ordered


def array_plan():
    """Unit type and half for every place, dummy ring included.

    Each type takes groups of four places, mirrored about the centre line
    (P and N) and about the centre row, so P and N share one centroid. The
    odd units (one CA pair, own and cross) take the centre rows."""
    grid = [["D"] * (COLUMNS + 2) for _ in range(ROWS + 2)]
    halves = [[""] * (COLUMNS + 2) for _ in range(ROWS + 2)]
    spans = {0: "AAAAAA", 1: "AAAAAA", 2: "AAAAAA", 3: "ALAALA", 4: "IFbIFa"}
    assert spans[3].count("L") * 2 == LOAD and spans[4].count("I") * 2 == BRANCH
    for row, span in spans.items():
        for column, kind in enumerate(span):
            even = (row + column) % 2 == 0
            first = (row, column if even else COLUMNS - 1 - column)
            mirror = (row, COLUMNS - 1 - first[1])
            inverse = (ROWS - 1 - row, COLUMNS - 1 - first[1])
            mirror_inverse = (ROWS - 1 - row, first[1])
            if kind == "a":
                places = [(first, "A", "p"), (mirror, "A", "n"),
                          (inverse, "O", "p"), (mirror_inverse, "O", "n")]
            elif kind == "b":
                places = [(first, "X", "p"), (mirror, "X", "n"),
                          (inverse, "D", ""), (mirror_inverse, "D", "")]
            else:
                places = [(first, kind, "p"), (mirror, kind, "n"),
                          (inverse, kind, "p"), (mirror_inverse, kind, "n")]
            for (r, c), unit, half in places:
                grid[r + 1][c + 1] = unit
                halves[r + 1][c + 1] = half
    counts = {}
    for r in range(ROWS + 2):
        for c in range(COLUMNS + 2):
            key = grid[r][c] + halves[r][c]
            counts[key] = counts.get(key, 0) + 1
    expected = {"A": INTEGRATING, "L": LOAD, "I": BRANCH, "F": BRANCH, "O": OWN, "X": CROSS}
    for kind, count in expected.items():
        assert counts.get(kind + "p") == count and counts.get(kind + "n") == count, (kind, counts)
    return grid, halves


def unit_nets(kind, half):
    other = "n" if half == "p" else "p"
    return tuple(n.format(h=half, o=other) for n in UNIT_NETS[kind])


def draw_unit(x, y):
    box("capm", x, y, x + UNIT_SIDE, y + UNIT_SIDE)
    box("met3", x - 0.2, y - 0.2, x + UNIT_SIDE + 0.2, y + UNIT_SIDE + 0.2)
    box("met4", x + 0.1, y + 0.1, x + UNIT_SIDE - 0.1, y + UNIT_SIDE - 0.1)
    count = 9
    for i in range(count):
        for j in range(count):
            square("via3", x + 0.6 + i * (UNIT_SIDE - 1.2) / (count - 1),
                   y + 0.6 + j * (UNIT_SIDE - 1.2) / (count - 1), 0.2)


def draw_array(centre, y_base):
    """Rows from the top. Between two rows runs a channel: met4 tracks for the
    bottom plates of the row below, a vss track on met3 and met4, then met3
    tracks for the top plates of the row above. Every track runs out to its
    own half's spine field, P to the left and N to the right."""
    grid, halves = array_plan()
    rows, columns = len(grid), len(grid[0])
    x_left = centre - ((columns - 1) * CAP_PITCH_X + UNIT_SIDE) / 2
    column_x = [x_left + c * CAP_PITCH_X for c in range(columns)]
    x_right = column_x[-1] + UNIT_SIDE
    xc = [x + UNIT_SIDE / 2 for x in column_x]
    nets = [[unit_nets(grid[r][c], halves[r][c]) for c in range(columns)] for r in range(rows)]

    def order(values):
        return sorted(set(values), key=values.index)

    # Spine fields, from the array out: bottom-plate spines on met2, a vss
    # spine, top-plate spines on met4 and a vss spine. Top-plate tracks on
    # met3 then cross only met2 and met4 spines, bottom-plate tracks on met4
    # end before the first met4 spine, and the load's outp, which has tracks
    # on both layers, takes a met2 spine.
    every = order([n for row in nets for pair in row for n in pair if n != "vss"])
    spine = {}
    shield_x = {}
    for half, sign, edge in (("p", -1, x_left), ("n", 1, x_right)):
        mine = [n for n in every if group(n)[0] == half]
        bottoms = plate_order(n for n in mine if group(n)[1] == "bottom")
        tops = plate_order(n for n in mine if group(n)[1] == "top")
        places = [(n, "met2") for n in bottoms] + [("vss", "met4")] + [(n, "met4") for n in tops]
        places.append(("vss", "met4"))
        for i, (net, layer) in enumerate(places):
            x = edge + sign * (2.2 + i * 1.2)
            if net == "vss":
                shield_x.setdefault(half, []).append(x)
            else:
                spine[net] = (x, layer)
    inner = {half: xs[0] for half, xs in shield_x.items()}
    outer = {half: xs[-1] for half, xs in shield_x.items()}

    # Channel plan from the bottom up: channel k lies below row k - 1. The
    # rows of the upper half put their P tracks where the lower half puts
    # its N tracks, so each net meets the same neighbours as its twin.
    bottom_groups = [("n", "bottom"), ("p", "bottom")]
    top_groups = [("p", "bottom"), ("p", "top"), ("n", "top"), ("n", "bottom")]
    y = y_base
    row_y = {}
    divider_y = {}
    tracks = []                        # (net, y, layer, row of its stubs)
    for k in range(rows, -1, -1):
        if k < rows:
            row_y[k] = y
            y += UNIT_SIDE
        bottoms = order([nets[k][c][1] for c in range(columns)]) if k < rows else []
        tops = order([nets[k - 1][c][0] for c in range(columns)]) if k > 0 else []
        zones = []
        for values, groups, layer, row in ((bottoms, bottom_groups, "met4", k),
                                           (tops, top_groups, "met3", k - 1)):
            if not values:
                continue
            if 2 * row >= rows:
                groups = swapped(groups)
            # vss at the edge next to the row, so no track faces the plates;
            # the dummies' stubs reach that one alone
            members = shielded([n for n in values if n != "vss"], groups)
            entries = [(n, None if n == "vss" else row) for n in members]
            entries = [("vss", row)] + entries if layer == "met4" else entries + [("vss", row)]
            zones.append([(net, layer, stub_row) for net, stub_row in entries])
        if len(zones) == 2:
            zones.insert(1, [("vss", "both", None)])
        cursor = y + 1.6 if k < rows else y + 1.0
        for zone in zones:
            for net, layer, row in zone:
                tracks.append((net, cursor, layer, row))
                if layer == "both":
                    divider_y[k] = cursor
                cursor += ARRAY_PITCH
        y = cursor - ARRAY_PITCH + 0.2 + 1.5
    y_array_top = y

    # units
    for r in range(rows):
        for c in range(columns):
            draw_unit(column_x[c], row_y[r])

    # vss between neighbouring units, met3 up to the divider above and met4
    # down to the one below, so they cross only the other layer's tracks
    for r in range(1, rows - 1):
        for c in range(1, columns - 2):
            x = column_x[c] + UNIT_SIDE + (CAP_PITCH_X - UNIT_SIDE) / 2
            box("met3", x - 0.2, row_y[r] - 0.2, x + 0.2, divider_y[r] + 0.2)
            box("met4", x - 0.2, divider_y[r + 1] - 0.2, x + 0.2, row_y[r] + UNIT_SIDE + 0.2)

    # tracks and their stubs
    reach = {}
    for net, yc, layer, r in tracks:
        cells = []
        if r is not None:
            plate = 0 if layer == "met3" else 1
            cells = [c for c in range(columns) if nets[r][c][plate] == net]
        for c in cells:
            if layer == "met3":
                box("met4", xc[c] - 0.17, yc - 0.2, xc[c] + 0.17, row_y[r] + 0.5)
            else:
                box("met3", xc[c] - 0.17, row_y[r] + UNIT_SIDE - 0.5, xc[c] + 0.17, yc + 0.2)
            square("via3", xc[c], yc, 0.2)
        half_width = TRACK_WIDTH / 2
        if net == "vss":
            # met3 shields span both fields, met4 shields end on the inner
            # vss spines, short of the met4 top-plate spines
            if layer in ("met3", "both"):
                box("met3", outer["p"] - 0.3, yc - half_width, outer["n"] + 0.3, yc + half_width)
                for x in shield_x["p"] + shield_x["n"]:
                    square("via3", x, yc, 0.2)
            if layer in ("met4", "both"):
                box("met4", inner["p"] - 0.3, yc - half_width, inner["n"] + 0.3, yc + half_width)
            continue
        x, spine_layer = spine[net]
        if group(net)[0] == "p":
            box(layer, x - 0.3, yc - half_width, xc[max(cells)] + 0.3, yc + half_width)
        else:
            box(layer, xc[min(cells)] - 0.3, yc - half_width, x + 0.3, yc + half_width)
        if spine_layer == "met2":
            square("via2", x, yc, 0.2)
            if layer == "met4":
                square("met3", x, yc, 0.5)
                square("via3", x, yc, 0.2)
        else:
            square("via3", x, yc, 0.2)
        reach.setdefault(net, []).append(yc)

    # spines down to just above the array's base, then to the bus as met4,
    # each as high as its own or its twin's highest track
    for net, (x, layer) in spine.items():
        y_top = max(reach[net] + reach.get(twin(net), [])) + 0.3
        box(layer, x - 0.3, y_base - 1.0, x + 0.3, y_top)
        if layer == "met2":
            square("via2", x, y_base - 0.7, 0.2)
            square("met3", x, y_base - 0.7, 0.5)
            square("via3", x, y_base - 0.7, 0.2)
            box("met4", x - 0.3, y_base - 1.0, x + 0.3, y_base - 0.4)
        drops.append((net, x, y_base - 0.7))
    for x in shield_x["p"] + shield_x["n"]:
        box("met4", x - 0.3, y_base - 1.0, x + 0.3, y_array_top - 1.2)
        drops.append(("vss", x, y_base - 0.7))
    return outer["p"] - 0.3, y_base - 1.0, outer["n"] + 0.3, y_array_top


# ----------------------------------------------------------------------------
# Bus
# ----------------------------------------------------------------------------

# A net whose bus span meets its twin's (both reach the other half) is split
# at the centre line into a piece on its own side and one on the other. The
# two own-side pieces share a level, and so do the two far pieces, and the
# twins cross at the centre line: P on met2 below, N on met4 above.
CROSSOVER_X     = 0.6
CROSSOVER_PITCH = 1.2


def crossing_twins(reach):
    found = []
    for net in sorted(reach):
        other = twin(net)
        if other != net and net.endswith("p") and other in reach:
            (low, high), (other_low, other_high) = reach[net], reach[other]
            if low < other_high + 1.0 and other_low < high + 1.0:
                found.append(net)
    return found


def own_sign(net):
    return -1 if net.partition("@")[0].endswith("p") else 1


def piece(net, x, crossing):
    """Bus key of a stub of net at x."""
    if net not in crossing and twin(net) not in crossing:
        return net
    return net + ("@own" if (x - centre) * own_sign(net) > 0 else "@far")


def crossover_x(crossing, net):
    p_net = net if net in crossing else twin(net)
    return CROSSOVER_X + CROSSOVER_PITCH * crossing.index(p_net)


def bus_levels():
    """One met3 track level for each net, shared by nets whose spans do not
    meet. Returns the spans, levels, level count and the twisted P nets."""
    reach = reaches(stubs + drops)
    for net in PORTS:
        low, high = reach[net]
        side = PORT_SIDES.get(net, 0)
        reach[net] = (x_min if side <= 0 else low, x_max if side >= 0 else high)

    crossing = crossing_twins(reach)
    for net in crossing + [twin(n) for n in crossing]:
        del reach[net]
        sign = own_sign(net)
        gap = crossover_x(crossing, net)
        for name, x_piece in ((net + "@own", centre + sign * gap), (net + "@far", centre - sign * gap)):
            xs = [x for n, x, _ in stubs + drops if n == net and piece(n, x, crossing) == name]
            reach[name] = (min(xs + [x_piece]), max(xs + [x_piece]))
    level, count = pack(reach, BUS_FIRST)
    return reach, level, count, crossing


def bus_heights():
    """Height of each level, with a vss shield between two levels unless both
    carry only supplies, clocks and references. Returns the shields' heights
    and the top of the bus."""
    _, level, count, _ = bus_levels()
    quiet = [all(net in QUIET for net, at in level.items() if at == i) for i in range(count)]
    heights = []
    shields = []
    y = BUS_Y
    for i in range(count):
        if i and not (quiet[i - 1] and quiet[i]):
            shields.append(y)
            y += TRACK_PITCH
        heights.append(y)
        y += TRACK_PITCH
    return heights, shields, y - TRACK_PITCH


def draw_bus():
    reach, level, _, crossing = bus_levels()
    heights, shields, _ = bus_heights()
    for net, (low, high) in reach.items():
        y = heights[level[net]]
        box("met3", low - 0.3, y - TRACK_WIDTH / 2, high + 0.3, y + TRACK_WIDTH / 2)
        if net in PORTS:
            end = high + 0.3 - 0.8 if PORT_SIDES.get(net, 0) > 0 else low - 0.3
            box("met3pin", end, y - TRACK_WIDTH / 2, end + 0.8, y + TRACK_WIDTH / 2)
            top.shapes(index["met3label"]).insert(db.Text(net, db.Trans(nm(end + 0.4), nm(y))))
    for net, x, y_from in stubs:
        y = heights[level[piece(net, x, crossing)]]
        box("met2", x - STUB_WIDTH / 2, y_from - 0.16, x + STUB_WIDTH / 2, y + 0.2)
        square("via2", x, y, 0.2)
    for net, x, y_from in drops:
        y = heights[level[piece(net, x, crossing)]]
        box("met4", x - 0.3, y - 0.2, x + 0.3, y_from + 0.3)
        square("via3", x, y, 0.2)

    # crossovers of the twisted twins, whose level spans must not nest
    spans = []
    for net in crossing:
        y_own, y_far = (heights[level[net + at]] for at in ("@own", "@far"))
        assert level[net + "@own"] == level[twin(net) + "@own"], net
        low, high = min(y_own, y_far), max(y_own, y_far)
        assert all(high < other_low or other_high < low for other_low, other_high in spans), net
        spans.append((low, high))
        x = centre + crossover_x(crossing, net)
        x_mirror = 2 * centre - x
        square("via2", x_mirror, y_own, 0.2)
        box("met2", x_mirror - 0.2, y_own - STUB_WIDTH / 2, x + 0.2, y_own + STUB_WIDTH / 2)
        box("met2", x - STUB_WIDTH / 2, low - 0.2, x + STUB_WIDTH / 2, high + 0.2)
        square("via2", x, y_far, 0.2)
        square("via3", x, y_own, 0.2)
        box("met4", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
        box("met4", x_mirror - 0.2, y_far - 0.2, x + 0.2, y_far + 0.2)
        square("via3", x_mirror, y_far, 0.2)

    # shields, tied to the vss track by met2 beyond both ends
    y_vss = heights[level["vss"]]
    for x in (x_min - 1.2, x_max + 1.2):
        box("met3", x - 0.3, y_vss - TRACK_WIDTH / 2, x + 0.3, y_vss + TRACK_WIDTH / 2)
        box("met2", x - STUB_WIDTH / 2, y_vss - 0.2, x + STUB_WIDTH / 2, max(shields + [y_vss]) + 0.2)
        for y in [y_vss] + shields:
            square("via2", x, y, 0.2)
    box("met3", x_min - 1.5, y_vss - TRACK_WIDTH / 2, x_max + 1.5, y_vss + TRACK_WIDTH / 2)
    for y in shields:
        box("met3", x_min - 1.5, y - TRACK_WIDTH / 2, x_max + 1.5, y + TRACK_WIDTH / 2)


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

PLOT_COLOURS = [
    ("nwell", 0xd0d0d0), ("diff", 0x30a030), ("tap", 0x30a030), ("poly", 0xd03030),
    ("li", 0x8060c0), ("met1", 0x3060e0), ("met2", 0xe060e0), ("met3", 0x20b0b0),
    ("met4", 0xe0a020), ("capm", 0x805020),
]


def plot(path):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(GDS))
    view.clear_layers()
    for name, colour in PLOT_COLOURS:
        node = lay.LayerPropertiesNode()
        node.source = "%d/%d@1" % LAYERS[name]
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(path), 640, 980, 0, 0, 0, db.DBox(), False)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

centre = 0.0
left_end, _ = draw_half(Half(centre, -1), "p")
right_end, _ = draw_half(Half(centre, +1), "n")
x_min, x_max = centre - max(left_end, right_end), centre + max(left_end, right_end)
draw_taps(x_min, x_max)
draw_local()

# The array is drawn from y = 0 in its own cell, and moved above the bus
# once the bus height is known; its spine drops are moved with it.
target = array_cell
draw_array(centre, 0.0)
target = top
base = bus_heights()[2] + 2.0
drops[:] = [(net, x, y + base) for net, x, y in drops]
draw_bus()
top.insert(db.CellInstArray(array_cell.cell_index(), db.Trans(0, nm(base))))
top.flatten(True)

GDS.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(GDS))
bbox = top.dbbox()
print(f"int1: {bbox.width():.1f} um x {bbox.height():.1f} um, {bbox.width() * bbox.height():.0f} um2")
plot(PNG)
