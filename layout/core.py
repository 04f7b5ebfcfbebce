# pocket-tick core layout

import math
import os
import struct
import sys
import zlib

import gdstk
import klayout.db as kdb

# comparator sizes, w and l in um
CMP_SINK = (2.0, 2.0)
CMP_SINK_CASCODE = (2.0, 2.0)
CMP_DIODE = (1.0, 1.0)
CMP_TAIL = (12.0, 1.0)
CMP_TAIL_FINGERS = 4
CMP_PAIR = (8.0, 1.0)
CMP_LOAD = (4.0, 2.0)
CMP_STAGE2 = (2.0, 2.0)
CMP_STAGE2_LOAD = (4.0, 1.0)
CMP_STAGE2_SWITCH = (2.0, 0.13)
CMP_OUT_P = (3.6, 0.18)
CMP_OUT_N = (1.2, 0.13)
CMP_EN_P = (0.5, 0.18)
CMP_EN_N = (0.3, 0.13)
CMP_CLAMP_P = (0.5, 0.13)
CMP_CLAMP_N = (0.3, 0.13)
CMP_INPUT_SWITCH = (0.5, 0.13)
CMP_STORE_SWITCH = (0.3, 0.13)
CMP_STORE_DUMMY = (0.15, 0.13)
CMP_DELAY = (0.3, 2.0)
CMP_STORE_CAP = 18.2
CMP_COUPLING_CAP = 11.5

# latch sizes
LOGIC_P = (0.6, 0.18)
LOGIC_N = (0.3, 0.13)
DELAY_P = (0.6, 0.18)
DELAY_N = (0.3, 0.13)
NAND_N = (0.6, 0.13)
DRIVE_P = (1.8, 0.18)
DRIVE_N = (0.9, 0.13)
DRIVE_NAND_N = (1.8, 0.13)
NOR2_P = (1.2, 0.18)
NOR3_P = (1.8, 0.18)
READY_PRECHARGE = (0.5, 0.18)
READY_SINK = (2.0, 2.0)
READY_ENABLE = (0.5, 0.13)
READY_CAP = 18.2
ENABLE_CAP = (2.0, 2.0)
READY_READ_P = (0.3, 1.0)
READY_READ_N = (2.0, 0.13)
CLK_P = (2.4, 0.18)
CLK_N = (1.2, 0.13)
WINDOW_PRECHARGE = (0.5, 0.18)
WINDOW_SWITCH = (1.0, 0.13)
WINDOW_READ = (0.3, 0.5)
WINDOW_CAP = 18.2
WINDOW_RES = (0.5, 15.7)
WINDOW_RES_SEGMENTS = 10
WINDOW_RES_PITCH = 2.0
TIMER_PRECHARGE = (0.3, 0.18)
TIMER_SINK = (0.3, 8.0)
TIMER_SWITCH = (0.5, 0.13)
TIMER_HOLD = (0.5, 0.18)
TIMER_CAP = 11.5

# core switches, R_x and timing capacitors
STEER = (1.0, 0.13)
RESET = (2.0, 0.13)
RX = (0.5, 1.52)
RX_SEGMENTS = 36
RX_GAP = 1.0
CT_UNIT = 25.8
CT_GAP = 3.0

# outputs; the picture is committed, and says in its comment chunk that this script made it
OUT_GDS = os.environ.get("CORE_GDS", "build/layout/core.gds")
OUT_PNG = os.environ.get("CORE_PNG", "doc/core_layout.png")

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0),
    "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
    "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0),
    "tm2": (134, 0), "nwell": (31, 0), "psd": (14, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
VIAS = {"m1": ("v1", 0.19), "m2": ("v2", 0.19), "m3": ("v3", 0.19), "m4": ("v4", 0.19),
        "m5": ("tv1", 0.42), "tm1": ("tv2", 0.9)}
PAD = {"m1": (0.29, 0.5), "m2": (0.29, 0.5), "m3": (0.29, 0.5), "m4": (0.29, 0.5),
       "m5": (0.62, 0.62), "tm1": (2.0, 2.0), "tm2": (2.0, 2.0)}

TRACK_PITCH = 0.5
TILE_GAP = 0.3
WELL_GAP = 3.2
JOG_PITCH = 1.0
JOG_STEP = 0.6
SPINE_PITCH = 2.0
MIDDLE_X = 5.0
MIDDLE_PITCH = 1.0
DRDY_X = 3.0
DW_X = 26.0
RW_X = 38.0
ENT_X = 72.0

# spines in the comparators' lower-row channel, from the axis outward: switching lines from
# the latch, risers to the coupling capacitor, and lines from the sequencer below
CHANNEL = ["SET", "CHG", "DMP", "AZ", "D2", "G2", "S1G", "AZB", "CL", "VDD", "VSS"]

top = gdstk.Cell("core")
pcells = {}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    layer, datatype = LAYER[layer]
    top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                            (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer, datatype=datatype))


def box(layer, x, y, width, height):
    rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def stack(x, y, low, high, pads=None):
    """Vias from metal low up to metal high at (x, y), with a pad on each metal in pads."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels if pads is None else pads:
        box(metal, x, y, *PAD[metal])
    for metal in levels[:-1]:
        via, size = VIAS[metal]
        box(via, x, y, size, size)


def wire(layer, x0, y0, x1, y1, width=0.2):
    half = width / 2
    rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


# Kit PCells, one at a time, copied into gdstk cells
def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key in pcells:
        return pcells[key]
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if cell is None or cell.bbox().empty():
        sys.exit(f"core.py: PCell {name} {params} drew nothing")
    label = "_".join([name] + [f"{k}{v}".replace(".", "p") for k, v in sorted(params.items())])
    copy = gdstk.Cell(label)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            trans = shapes.trans()
            if shape.is_text():
                text = shape.text.transformed(trans)
                copy.add(gdstk.Label(text.string, (text.x * 0.001, text.y * 0.001),
                                     layer=info.layer, texttype=info.datatype))
            elif shape.is_box() or shape.is_polygon() or shape.is_path():
                polygon = shape.polygon.transformed(trans)
                if polygon.holes():
                    sys.exit(f"core.py: PCell {name} has a polygon with holes on {info}")
                points = [(p.x * 0.001, p.y * 0.001) for p in polygon.each_point_hull()]
                copy.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
            shapes.next()
    pcells[key] = copy
    return copy


def load_kit():
    sys.modules["pya"] = kdb
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
    sys.path += [root, os.path.join(root, "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


def um(value):
    return f"{value:g}u"


# Tiles: a device with its pins brought to one side, drawn in local coordinates
class Tile:
    def __init__(self, cell, width, height, pins, shapes, well=None):
        self.cell = cell
        self.width = width
        self.height = height
        self.pins = pins
        self.shapes = shapes
        self.well = well


def mos_tile(kind, size, d, g, s):
    width, l = size
    cell = pcell(kind, w=um(width), l=um(l))

    # a channel narrower than the contacts sits in the middle of a 0.3 um diffusion
    w = max(width, 0.3)
    strips = sorted((p for p in cell.polygons if (p.layer, p.datatype) == LAYER["m1"]),
                    key=lambda p: p.bounding_box()[0][0])
    gate = next(p for p in cell.polygons if (p.layer, p.datatype) == LAYER["poly"])
    x_s = sum(strips[0].bounding_box()[i][0] for i in (0, 1)) / 2
    x_d = sum(strips[-1].bounding_box()[i][0] for i in (0, 1)) / 2
    (g0, _), (g1, _) = gate.bounding_box()
    x_g = (g0 + g1) / 2
    x_pin = x_d + 0.5
    shapes = []

    # source and drain pads at the channel end of each strip, grown towards the channel
    for x in (x_s, x_d):
        shapes += [("m1", x, w - 0.115, 0.29, 0.35), ("v1", x, w - 0.145, 0.19, 0.19),
                   ("m2", x, w - 0.04, 0.29, 0.5)]

    # gate contact below the channel and a Metal2 jog past the drain
    pad = max(0.3, g1 - g0)
    shapes += [("poly", x_g, -0.3, pad, 0.4), ("cont", x_g, -0.35, 0.16, 0.16),
               ("m1", x_g, -0.4, 0.29, 0.4), ("v1", x_g, -0.35, 0.19, 0.19),
               ("m2", (x_g + x_pin) / 2, -0.35, x_pin - x_g + 0.29, 0.29)]
    pins = [(s, x_s, w - 0.145), (d, x_d, w - 0.145), (g, x_pin, -0.35)]

    # diode: gate jog joined to the drain pad, which alone goes to the channel
    if d == g:
        shapes += [("m2", x_pin, w / 2 - 0.05, 0.2, w + 0.6),
                   ("m2", (x_d + x_pin) / 2, w + 0.1, x_pin - x_d + 0.29, 0.29)]
        pins.pop()
    return Tile(cell, x_pin + 0.45, w, pins, shapes)


def joined_tile(parts, nets):
    """Tiles side by side as one, with one stub, from the middle pad, for each net in nets; that
    net's source and drain pads are joined by a Metal1 band along the channel edge."""
    cells, shapes, pins = [], [], []
    x = 0.0
    for tile in parts:
        cells.append((tile.cell, x, 0.0))
        shapes += [(layer, x + sx, sy, w, h) for layer, sx, sy, w, h in tile.shapes]
        pins += [(net, x + px, py) for net, px, py in tile.pins]
        x += tile.width + TILE_GAP
    height = max(tile.height for tile in parts)
    for net in nets:
        xs = [px for name, px, py in pins if name == net and py > 0]
        if len(xs) > 1:
            shapes.append(("m1", (min(xs) + max(xs)) / 2, height - 0.115, max(xs) - min(xs) + 0.29, 0.35))
    kept = [pin for pin in pins if pin[0] not in nets or pin[2] < 0]
    for net in nets:
        pads = sorted((pin for pin in pins if pin[0] == net and pin[2] > 0), key=lambda pin: pin[1])
        kept.append(pads[len(pads) // 2])
    return Tile(cells, x - TILE_GAP, height, kept, shapes)


def tap_tile(kind, net, offset=0.0):
    size = 0.78 if kind == "ptap1" else 1.0
    cell = pcell(kind, w=um(size), l=um(size))
    x = 0.3 + size / 2
    y = offset + size / 2
    shapes = [("v1", x, y, 0.19, 0.19), ("m2", x, y, 0.29, 0.5)]
    return Tile((cell, 0.3, offset), size + 0.6, offset + size, [(net, x, y)], shapes)


def place(tile, x0, y_ref, flip, mirror):
    """Draw a tile with its left edge at x0; flip turns its pins down, mirror swaps left and right."""
    def at(x, y):
        return (x0 + tile.width - x if mirror else x0 + x), (y_ref - y if flip else y_ref + y)

    if tile.cell is None:
        return []
    rotation = math.pi if mirror else 0.0
    reflect = flip != mirror
    for cell, dx, dy in tile.cell if isinstance(tile.cell, list) else [(tile.cell, 0.0, 0.0)]:
        if isinstance(cell, tuple):
            cell, dx, dy = cell[0], dx + cell[1], dy + cell[2]
        origin = at(dx, dy)
        top.add(gdstk.Reference(cell, (snap(origin[0]), snap(origin[1])), rotation=rotation,
                                x_reflection=reflect))
    for layer, x, y, width, height in tile.shapes:
        cx, cy = at(x, y)
        box(layer, cx, cy, width, height)
    return [(net, *at(x, y)) for net, x, y in tile.pins]


# Rows and channel: one row reaches the channel on Metal2, the other on Metal4, and each
# net has a Metal3 track of its own, shared only with nets listed beside it
def positions(groups, x_start, keepout=()):
    """Left edges from x_start rightwards. Each group of tiles is placed whole at one pitch,
    stepping over the spines in keepout, and tiles in different wells are WELL_GAP apart."""
    edges = []
    x = x_start
    well = None
    for group in groups:
        if len({tile.well for tile in group}) > 1:
            sys.exit("core.py: a group of tiles spans two wells")
        if edges and group[0].well != well:
            x += WELL_GAP - TILE_GAP
        width = sum(tile.width + TILE_GAP for tile in group) - TILE_GAP
        hits = [k for k in keepout if x - 0.6 < k < x + width + 0.6]
        while hits:
            x = max(hits) + 0.6
            hits = [k for k in keepout if x - 0.6 < k < x + width + 0.6]
        for tile in group:
            edges.append(x)
            x += tile.width + TILE_GAP
        well = group[0].well
    return edges


def block_height(lower, upper, order):
    low_height = max(tile.height for tile, _, _ in lower)
    up_height = max(tile.height for tile, _, _ in upper)
    return 1.0 + low_height + 0.7 + (len(order) - 1) * TRACK_PITCH + 0.7 + up_height + 1.0


def block(name, y_bottom, lower, upper, order, extend, m4_row):
    """lower and upper are lists of (tile, x0, mirror); extend maps a net to x ends of its track.
    The row named m4_row brings its pins to the channel on Metal4, the other on Metal2."""
    low_height = max(tile.height for tile, _, _ in lower)
    up_height = max(tile.height for tile, _, _ in upper)
    y_low = y_bottom + 1.0
    y_track0 = y_low + low_height + 0.7
    shared = [entry for entry in order if isinstance(entry, tuple)]
    tracks = {net: y_track0 + i * TRACK_PITCH
              for i, entry in enumerate(order) if entry
              for net in (entry if isinstance(entry, tuple) else (entry,))}
    y_up = y_track0 + (len(order) - 1) * TRACK_PITCH + 0.7 + up_height

    pins = {"lower": [], "upper": []}
    for tile, x0, mirror in lower:
        pins["lower"] += place(tile, x0, y_low, False, mirror)
    for tile, x0, mirror in upper:
        pins["upper"] += place(tile, x0, y_up, True, mirror)

    # wells under the upper row, one for each run of tiles on one well net
    runs = []
    for tile, x0, _ in sorted(upper, key=lambda entry: entry[1]):
        if tile.cell is None:
            continue
        if runs and runs[-1][0] == tile.well:
            runs[-1][2] = x0 + tile.width
        else:
            runs.append([tile.well, x0, x0 + tile.width])
    for _, x0, x1 in runs:
        rect("nwell", x0 - 0.6, y_up - up_height - 0.31, x1 + 0.6, y_up + 0.31)
    x_lo = runs[0][1] - 0.6
    x_hi = runs[-1][2] + 0.6

    # stubs and tracks
    spans = {net: list(extend.get(net, [])) for net in tracks}
    for row, row_pins in pins.items():
        toward = 1 if row == "lower" else -1
        for net, x, y in row_pins:
            if net not in tracks:
                sys.exit(f"core.py: block {name} has no track for {net}")
            y_end = tracks[net] + toward * 0.045
            if row == m4_row:
                stack(x, y, "m2", "m4", pads=["m3", "m4"])
                wire("m4", x, y, x, y_end)
                box("v3", x, tracks[net], 0.19, 0.19)
            else:
                wire("m2", x, y, x, y_end)
                box("v2", x, tracks[net], 0.19, 0.19)
            spans[net].append(x)
    for nets in shared:
        ends = sorted((min(spans[net]), max(spans[net]), net) for net in nets)
        for (_, right, first), (left, _, second) in zip(ends, ends[1:]):
            if left - right < 0.8:
                sys.exit(f"core.py: block {name}: {first} and {second} overlap on their shared track: {ends}")
    for net, y in tracks.items():
        if not spans[net]:
            sys.exit(f"core.py: block {name} track {net} connects nothing")
        x0, x1 = min(spans[net]), max(spans[net])
        if x1 - x0 < 0.6:
            x1 = x0 + 0.6
        rect("m3", x0 - 0.145, y - 0.1, x1 + 0.145, y + 0.1)
    print(f"core.py: block {name}: {len(pins['lower']) + len(pins['upper'])} pins on {len(order)} tracks")
    x_min = min(x0 for _, x0, _ in lower + upper)
    x_max = max(x0 + tile.width for tile, x0, _ in lower + upper)
    return {"tracks": tracks, "top": y_up + 1.0, "bottom": y_bottom, "x": (min(x_lo, x_min), max(x_hi, x_max)),
            "pins": pins, "y_up": y_up}


# Device lists: (kind, size, drain, gate, source)
def comparator_rows(side):
    a = side + "."
    sense, out, steer, dump, charge, zero = (("SENSE_A", "SET", "CHG_A", "DMP_A", "ICH_A", "AZ_A") if side == "A"
                                             else ("SENSE_B", "RST", "CHG_B", "DMP_B", "ICH_B", "AZ_B"))
    tail = (CMP_TAIL[0] / CMP_TAIL_FINGERS, CMP_TAIL[1])
    pair = (CMP_PAIR[0] / 2, CMP_PAIR[1])
    load = (CMP_LOAD[0] / 2, CMP_LOAD[1])
    plus = ("pmos", pair, a + "D1", a + "GP", a + "TAIL")
    minus = ("pmos", pair, a + "D2", a + "GN", a + "TAIL")
    diode = ("nmos", load, a + "D1", a + "D1", "VSS")
    mirror = ("nmos", load, a + "D2", a + "D1", "VSS")

    # the pair's well is its tail, and its dummies are shorted to the tail, so that LVS drops them
    dummy_p = ("pmos", pair, a + "TAIL", a + "TAIL", a + "TAIL")
    dummy_n = ("nmos", load, "VSS", "VSS", "VSS")
    well_tap = ("ntap1", a + "TAIL")

    # the sense node touches only the steering switch and the input switch beside it
    lower = [
        ("nmos", STEER, charge, dump, "VSS"),
        ("nmos", STEER, sense, steer, charge),
        ("nmos", CMP_INPUT_SWITCH, a + "GP", a + "S1G", sense),
        ("nmos", CMP_INPUT_SWITCH, "VREF", zero, a + "GP"),
        ("ptap1", "VSS"),
        joined([("nmos", CMP_STORE_SWITCH, a + "GN", zero, a + "D2"),
                ("nmos", CMP_STORE_DUMMY, a + "GN", a + "AZB", a + "GN")], [a + "GN"]),
        ("ptap1", "VSS"),
        group([dummy_n, diode, mirror, mirror, diode, dummy_n]),
        ("ptap1", "VSS"),
        channel(len(CHANNEL)),
        ("nmos", CMP_CLAMP_N, a + "D2", a + "ENB", "VSS"),
        ("nmos", CMP_CLAMP_N, a + "OUTB", a + "ENB", "VSS"),
        ("nmos", CMP_STORE_SWITCH, a + "OUTB", zero, a + "G2"),
        ("nmos", CMP_STAGE2, a + "OUTB", a + "G2", a + "S2"),
        ("nmos", CMP_STAGE2_SWITCH, a + "S2", "ENI", "VSS"),
        ("nmos", CMP_OUT_N, out, a + "OUTB", "VSS"),
        ("nmos", LOGIC_N, out, a + "CL", "VSS"),
        ("ptap1", "VSS"),
        ("nmos", CMP_EN_N, a + "ENB", "ENI", "VSS"),
        ("nmos", CMP_SINK_CASCODE, a + "VBPC", "VBC", a + "SNK"),
        ("nmos", CMP_SINK, a + "SNK", "VBN", "VSS"),
        ("ptap1", "VSS"),
    ]
    upper = [
        group([well_tap, dummy_p, plus, minus, minus, plus, dummy_p, well_tap], a + "TAIL"),
        ("ntap1", "VDD"),
        group([("pmos", tail, a + "TAIL", a + "VBPC", "VDD")] * CMP_TAIL_FINGERS),
        ("pmos", CMP_DIODE, a + "VBPC", a + "VBPC", "VDD"),
        ("pmos", CMP_STAGE2_LOAD, a + "OUTB", a + "VBPC", "VDD"),
        ("pmos", CMP_OUT_P, out, a + "OUTB", a + "OM"),
        ("pmos", CMP_OUT_P, a + "OM", a + "CL", "VDD"),
        ("ntap1", "VDD"),
        ("pmos", CMP_CLAMP_P, a + "VBPC", "ENI", "VDD"),
        ("pmos", CMP_EN_P, a + "ENB", "ENI", "VDD"),
        ("ntap1", "VDD"),
    ]

    # switch sequence: slow delay chain, the input switch's NOR and the output clamp
    vdd, vss = a + "VDD", a + "VSS"
    chain = [zero, a + "AZB", a + "AZD1", a + "AZD1B", a + "AZD2"]
    seq_lower = [("ptap1", vss)]
    seq_upper = [("ntap1", vdd)]
    for node, following in zip(chain, chain[1:]):
        seq_lower.append(("nmos", CMP_DELAY, following, node, vss))
        seq_upper.append(("pmos", CMP_DELAY, following, node, vdd))
    seq_lower += [
        ("ptap1", vss),
        ("nmos", LOGIC_N, a + "S1G", zero, vss),
        ("nmos", LOGIC_N, a + "S1G", a + "AZD1", vss),
        ("nmos", LOGIC_N, a + "CLB", zero, vss),
        ("nmos", LOGIC_N, a + "CLB", a + "AZD2", vss),
        ("nmos", LOGIC_N, a + "CL", a + "CLB", vss),
        ("ptap1", vss),
    ]
    seq_upper += [
        ("pmos", LOGIC_P, a + "S1M", zero, vdd),
        ("pmos", LOGIC_P, a + "S1G", a + "AZD1", a + "S1M"),
        ("pmos", LOGIC_P, a + "CLM", zero, vdd),
        ("pmos", LOGIC_P, a + "CLB", a + "AZD2", a + "CLM"),
        ("pmos", LOGIC_P, a + "CL", a + "CLB", vdd),
        ("ntap1", vdd),
    ]
    return lower, upper, [group(seq_lower, None)], [group(seq_upper, vdd)]


def inv(a, y, p=LOGIC_P, n=LOGIC_N):
    return [("pmos", p, y, a, "VDD")], [("nmos", n, y, a, "VSS")]


def inv_stacked(a, y, mid):
    """Inverter whose NMOS is a stack of two, for an output that sits high in power-down."""
    return [("pmos", LOGIC_P, y, a, "VDD")], [("nmos", LOGIC_N, y, a, mid), ("nmos", LOGIC_N, mid, a, "VSS")]


def nand2(a, b, y, mid, p=LOGIC_P, n=NAND_N):
    return ([("pmos", p, y, a, "VDD"), ("pmos", p, y, b, "VDD")],
            [("nmos", n, y, a, mid), ("nmos", n, mid, b, "VSS")])


def nor2(a, b, y, mid):
    return ([("pmos", NOR2_P, mid, a, "VDD"), ("pmos", NOR2_P, y, b, mid)],
            [("nmos", LOGIC_N, y, a, "VSS"), ("nmos", LOGIC_N, y, b, "VSS")])


def nor3(a, b, c, y, mid1, mid2):
    return ([("pmos", NOR3_P, mid1, a, "VDD"), ("pmos", NOR3_P, mid2, b, mid1),
             ("pmos", NOR3_P, y, c, mid2)],
            [("nmos", LOGIC_N, y, a, "VSS"), ("nmos", LOGIC_N, y, b, "VSS"),
             ("nmos", LOGIC_N, y, c, "VSS")])


def window(reset, dw, rw, read, level):
    mid = rw.replace("RW", "RWM")
    return [([("pmos", WINDOW_PRECHARGE, dw, reset, "VDD")],
             [("nmos", WINDOW_SWITCH, rw, reset, mid), ("nmos", WINDOW_SWITCH, mid, reset, "VSS")]),
            inv(dw, read, WINDOW_READ, WINDOW_READ),
            inv(read, level)]


def latch_rows():
    # Q and QB reach phase A, the enable and CLK on either side of the latch pair,
    # so that their tracks stay short; each zeroing window sits at its own end
    zero_a = [nand2("ZAB", "HOLDB", "AZ_A", "ZA.M"), nand2("Q", "WDA", "ZAB", "ZAN.M")]
    zero_a += window("PBB", "DW_A", "RW_A", "WB_A", "WDA")[::-1]
    zero_b = window("PAB", "DW_B", "RW_B", "WB_B", "WDB")
    zero_b += [nand2("QB", "WDB", "ZBB", "ZBN.M"), nand2("ZBB", "HOLDB", "AZ_B", "ZB.M")]
    gates = zero_a + [
        ([("pmos", READY_PRECHARGE, "DRDY", "ENI", "VDD")],
         [("nmos", READY_SINK, "DRDY", "VBN", "RSX"), ("nmos", READY_ENABLE, "RSX", "ENI", "VSS")]),
        inv("DRDY", "RDY", READY_READ_P, READY_READ_N),
        nand2("ENI", "RDY", "HOLD", "HLD.M"),
        inv("HOLD", "HOLDB"),
        nand2("RST_A", "PAD", "CHG_A", "CA.M", DRIVE_P, DRIVE_NAND_N),
        inv("DAB", "DMP_A", DRIVE_P, DRIVE_N),
        nor2("RST_A", "PAD", "DAB", "DAN.M"),
        inv("PAD1", "PAD", DELAY_P, DELAY_N),
        inv("RST_A", "PAD1", DELAY_P, DELAY_N),
        inv("PAB", "RST_A", DRIVE_P, DRIVE_N),
        nor2("Q", "HOLD", "PAB", "PAN.M"),
        nor2("EN", "QB", "ENR", "ENR.M"),
        inv_stacked("EN", "ENX", "XNM"),
        ([("pmos", TIMER_PRECHARGE, "ENT", "ENX", "TPM"), ("pmos", TIMER_PRECHARGE, "TPM", "ENX", "VDD"),
          ("pmos", TIMER_HOLD, "DRDY", "ENT", "VDD")],
         [("nmos", TIMER_SINK, "ENT", "VBN", "TS"), ("nmos", TIMER_SWITCH, "TS", "ENX", "VSS"),
          ("nmos", TIMER_SWITCH, "ENT", "ENX", "TD"), ("nmos", TIMER_SWITCH, "TD", "ENIB", "VSS")]),
        # the timer's column lands beyond the middle spines, over 20 um from the taps before them
        "taps",
        inv_stacked("ENT", "ENTO", "RNM"),
        nor3("ENR", "ENLB", "ENTO", "ENL", "ENL.M1", "ENL.M2"),
        nor2("EN", "ENL", "ENLB", "ENLB.M"),
        ([("pmos", ENABLE_CAP, "VDD", "ENLB", "VDD")], []),
        nor2("ENL", "Q", "ENIB", "ENN.M"),
        inv("ENIB", "ENI", DRIVE_P, DRIVE_N),
        nor3("RST", "HOLD", "QB", "Q", "Q.M1", "Q.M2"),
        nor2("SET", "Q", "QB", "QB.M"),
        inv("Q", "CKB"),
        inv("CKB", "CLK", CLK_P, CLK_N),
        nor2("QB", "HOLD", "PBB", "PBN.M"),
        inv("PBB", "RST_B", DRIVE_P, DRIVE_N),
        inv("RST_B", "PBD1", DELAY_P, DELAY_N),
        inv("PBD1", "PBD", DELAY_P, DELAY_N),
        nor2("RST_B", "PBD", "DBB", "DBN.M"),
        inv("DBB", "DMP_B", DRIVE_P, DRIVE_N),
        nand2("RST_B", "PBD", "CHG_B", "CB.M", DRIVE_P, DRIVE_NAND_N),
    ] + zero_b
    taps = ([("ntap1", "VDD")], [("ptap1", "VSS")])
    columns = []
    count = 0
    for gate in gates:
        if gate == "taps":
            columns.append(taps)
            continue
        if count % 4 == 0:
            columns.append(taps)
        columns.append(gate)
        count += 1
    return columns + [taps]


def tiles(devices, ntap_offset=0.0, well="VDD"):
    made = []
    for device in devices:
        if device[0] == "joined":
            made.append(joined_tile([mos_tile(*part) for part in device[1]], device[2]))
        elif device[0] == "ptap1":
            made.append(tap_tile("ptap1", device[1]))
        elif device[0] == "ntap1":
            made.append(tap_tile("ntap1", device[1], ntap_offset))
        else:
            made.append(mos_tile(*device))
        if device[0] in ("pmos", "ntap1"):
            made[-1].well = well
    return made


def joined(devices, nets):
    """Devices drawn as one tile, with a single stub for each net in nets."""
    return ("joined", devices, nets)


def group(devices, well="VDD"):
    """Devices placed side by side at one pitch, with nothing between them."""
    return ("group", well, devices)


def channel(count):
    """An empty slot in a row for count spines at JOG_PITCH."""
    return ("channel", count)


def row_groups(devices, ntap_offset=0.0):
    made = []
    for device in devices:
        if device[0] == "group":
            made.append(tiles(device[2], ntap_offset, device[1]))
        elif device[0] == "channel":
            slot = Tile(None, (device[1] - 1) * JOG_PITCH + 0.6, 0.0, [], [])
            slot.spines = device[1]
            made.append([slot])
        else:
            made.append(tiles([device], ntap_offset))
    return made


# Halves of a mirrored row: lists from the axis outward, A on the left
def mirrored_rows(a_devices, b_devices, gap, ntap_offset=0.0, keepout=()):
    a_tiles = [tile for made in row_groups(a_devices, ntap_offset) for tile in made]
    b_groups = row_groups(b_devices, ntap_offset)
    b_tiles = [tile for made in b_groups for tile in made]
    edges = positions(b_groups, gap, keepout)
    if [tile.width for tile in a_tiles] != [tile.width for tile in b_tiles]:
        sys.exit("core.py: the halves of a mirrored row differ")
    return ([(tile, x0, False) for tile, x0 in zip(b_tiles, edges)]
            + [(tile, -x0 - tile.width, True) for tile, x0 in zip(a_tiles, edges)])


def channel_spines(row):
    """Spine positions in the channel slots of a placed row, B side, from the axis outward."""
    slots = sorted((x0, tile.spines) for tile, x0, flipped in row if tile.cell is None and not flipped)
    return [x0 + 0.3 + k * JOG_PITCH for x0, count in slots for k in range(count)]


def centred_columns(columns, ntap_offset=0.0, keepout=()):
    """Each gate's PMOS above its NMOS, the columns centred on the axis, stepping over the spines."""
    made = [(tiles(upper, ntap_offset), tiles(lower)) for upper, lower in columns]

    def arrange(x_start):
        placed = {"lower": [], "upper": []}
        x = x_start
        for upper, lower in made:
            width = max(sum(t.width + TILE_GAP for t in row) for row in (upper, lower) if row) - TILE_GAP
            hits = [k for k in keepout if x - 0.6 < k < x + width + 0.6]
            while hits:
                x = max(hits) + 0.6
                hits = [k for k in keepout if x - 0.6 < k < x + width + 0.6]
            for name, row in (("upper", upper), ("lower", lower)):
                edge = x
                for tile in row:
                    placed[name].append((tile, edge, False))
                    edge += tile.width + TILE_GAP
            x += width + TILE_GAP
        return placed, x - TILE_GAP - x_start

    _, width = arrange(0.0)
    placed, _ = arrange(-width / 2)
    return placed["lower"], placed["upper"]


def spine(x, ys, y_port=None):
    ends = ys + ([y_port] if y_port else [])
    rect("m4", x - 0.1, min(ends) - 0.15, x + 0.1, max(ends) + (0 if y_port else 0.15))
    for y in ys:
        box("v3", x, y, 0.19, 0.19)
        box("m3", x, y, 0.5, 0.2)


def capacitor_array(x0, y0):
    """C_A and C_B units AABB over BBAA in a ring of dummies; returns the x of each capacitor's
    risers and the height at which they leave the array. The plan keeps both centroids at the
    centre, and the left-right mirror swaps A and B, so each capacitor's wiring is the mirror
    image of the other's."""
    pitch = CT_UNIT + CT_GAP
    plan = ["DDDDDD", "DAABBD", "DBBAAD", "DDDDDD"]
    unit = pcell("cmim", w=um(CT_UNIT), l=um(CT_UNIT))
    middle = CT_UNIT / 2
    x1 = x0 + 5 * pitch + CT_UNIT
    y1 = y0 + 3 * pitch + CT_UNIT
    y_exit = y1 + 4.4

    def gap(index, origin):
        return origin + index * pitch + CT_UNIT + CT_GAP / 2

    # each unit leads to the row gap on its outer side, where a lane of its own capacitor runs
    # on that half, or else to the middle gap; each half of a capacitor has one riser
    outer = {1: 0, 2: 2}
    owner = {("left", 0): "A", ("left", 2): "B", ("right", 0): "B", ("right", 2): "A"}
    risers = {("left", "A"): 0, ("left", "B"): 1, ("right", "A"): 3, ("right", "B"): 4}
    lanes = {}
    for row, line in enumerate(plan):
        for column, kind in enumerate(line):
            ux, uy = x0 + column * pitch, y0 + row * pitch
            top.add(gdstk.Reference(unit, (snap(ux), snap(uy))))
            if kind in "AB":
                half = "left" if column < len(line) / 2 else "right"
                index = outer[row] if owner[(half, outer[row])] == kind else 1
                y_via = uy + (CT_UNIT - 1.25 if index == row else 1.25)
                box("tv2", ux + middle, y_via, 0.9, 0.9)
                # the stub covers the via by 0.55 um on every side (TV2.d asks 0.5 um)
                y_far = y_via + (-1.0 if gap(index, y0) > y_via else 1.0)
                rect("tm2", ux + middle - 1.0, y_far, ux + middle + 1.0, gap(index, y0))
                net, xs = lanes.setdefault((half, index), (kind, []))
                if net != kind:
                    sys.exit(f"core.py: capacitor array: C_A and C_B meet on one lane ({half}, gap {index})")
                xs.append(ux + middle)
                continue

            # dummy top plate to the Metal5 ground plate, outward
            if row in (0, len(plan) - 1):
                y_via = uy + (CT_UNIT + 1.8 if row else -1.8)
                rect("tm1", ux + middle - 1.5, uy + middle, ux + middle + 1.5, y_via + (0.8 if row else -0.8))
                box("tv1", ux + middle, y_via, 0.42, 0.42)
            else:
                x_via = ux + (CT_UNIT + 1.8 if column else -1.8)
                rect("tm1", ux + middle, uy + middle - 1.5, x_via + (0.8 if column else -0.8), uy + middle + 1.5)
                box("tv1", x_via, uy + middle, 0.42, 0.42)

    # ground plate under the whole array
    rect("m5", x0 - 3.0, y0 - 3.0, x1 + 3.0, y1 + 3.0)

    # lanes on TopMetal2 in the row gaps, risers up the column gaps to a stack down to Metal4
    bottoms = {}
    for (half, index), (kind, xs) in lanes.items():
        x_riser = gap(risers[(half, kind)], x0)
        y = gap(index, y0)
        rect("tm2", min(xs + [x_riser]) - 1.0, y - 1.0, max(xs + [x_riser]) + 1.0, y + 1.0)
        bottoms[(half, kind)] = min(y, bottoms.get((half, kind), y))
    exits = {"A": [], "B": []}
    for (half, kind), y in sorted(bottoms.items()):
        x = gap(risers[(half, kind)], x0)
        rect("tm2", x - 1.0, y, x + 1.0, y_exit)
        stack(x, y_exit, "m4", "tm2")
        exits[kind].append(x)
    return {"exits": exits, "y_exit": y_exit, "ground": (x0 - 2.0, gap(1, y0)),
            "top": y1, "x": (x0 - 3.0, x1 + 3.0)}


def resistors(y_route):
    """R_x pair side by side, each a column of short segments, a grounded dummy column at each end."""
    cell = pcell("rppd", w=um(RX[0]), l=um(RX[1]))
    pitch = RX[1] + 0.56 + RX_GAP
    y0 = y_route + 0.28
    feet = [y0 + i * pitch - 0.28 for i in range(RX_SEGMENTS)]
    heads = [y0 + i * pitch + RX[1] + 0.28 for i in range(RX_SEGMENTS)]
    for x_centre, role in ((-3.0, "dummy"), (-1.0, "TOP_A"), (1.0, "TOP_B"), (3.0, "dummy")):
        x0 = x_centre - RX[0] / 2
        for i in range(RX_SEGMENTS):
            top.add(gdstk.Reference(cell, (snap(x0), snap(y0 + i * pitch))))

        # link each head to the next foot on Metal1, so every junction has its contacts
        for head, foot in zip(heads[:-1], feet[1:]):
            rect("m1", x_centre - 0.15, head - 0.15, x_centre + 0.15, foot + 0.15)
        if role != "dummy":
            stack(x_centre, y_route, "m1", "m4", pads=["m2", "m3", "m4"])
            stack(x_centre, heads[-1], "m1", "m2", pads=["m2"])
            continue

        # dummy: every junction to a substrate tie beside it, so each segment is shorted
        outward = -1 if x_centre < 0 else 1
        x_strap = x_centre + outward * 0.7
        rect("m1", x_strap - 0.15, y0 - 2.5, x_strap + 0.15, heads[-1] + 0.15)
        for y in [feet[0]] + [(h + f) / 2 for h, f in zip(heads[:-1], feet[1:])] + [heads[-1]]:
            rect("m1", min(x_centre, x_strap), y - 0.15, max(x_centre, x_strap), y + 0.15)
        tie = pcell("ptap1", w=um(0.78), l=um(0.78))
        top.add(gdstk.Reference(tie, (snap(x_strap - 0.39), snap(y0 - 2.6))))
    return heads[-1]


def ready_capacitor(y0):
    """CRDY: VDD on its top plate, DRDY on its bottom plate."""
    cell = pcell("cmim", w=um(READY_CAP), l=um(READY_CAP))
    x0 = -READY_CAP / 2
    top.add(gdstk.Reference(cell, (snap(x0), snap(y0))))
    y = y0 + READY_CAP / 2
    rect("tm1", x0 - 4.6, y - 1.0, x0 + 1.0, y + 1.0)
    stack(x0 - 3.6, y, "m3", "tm1", pads=["m3", "m4", "m5"])
    stack(DRDY_X, y0 + READY_CAP + 0.3, "m3", "m5", pads=["m3", "m4"])
    return {"VDD": (x0 - 3.6, y), "DRDY": (DRDY_X, y0 + READY_CAP + 0.3), "top": y0 + READY_CAP + 0.6}


def mim(x0, y0, size):
    top.add(gdstk.Reference(pcell("cmim", w=um(size), l=um(size)), (snap(x0), snap(y0))))


def top_lead(x, y, x_plate, y_plate, low):
    """A TopMetal1 lead from a stack on metal low at (x, y) into a top plate at (x_plate, y_plate)."""
    rect("tm1", min(x, x_plate) - 1.0, min(y, y_plate) - 1.0, max(x, x_plate) + 1.0, max(y, y_plate) + 1.0)
    stack(x, y, low, "tm1")


def window_capacitors(y0):
    """CW of each zeroing window: DW on its top plate, led up to a spine, VSS on its bottom plate."""
    ends = {}
    for net, x in (("DW_A", -DW_X), ("DW_B", DW_X)):
        x0 = x - WINDOW_CAP / 2
        mim(x0, y0, WINDOW_CAP)
        y_lead = y0 + WINDOW_CAP + 1.5
        top_lead(x, y_lead, x, y0 + WINDOW_CAP / 2, "m3")
        stack(x, y0 - 0.3, "m3", "m5")
        ends[net] = y_lead
    return ends, y0 - 0.3


def window_resistors(y0, leads):
    """R_w of each zeroing window, segments side by side outward from RW_X, joined foot to foot and
    head to head, so that both ends are heads: the first is led over to DW's lead, the last is
    left for its spine to the switch."""
    cell = pcell("rppd", w=um(WINDOW_RES[0]), l=um(WINDOW_RES[1]))
    foot = y0 - 0.28
    head = y0 + WINDOW_RES[1] + 0.28
    ends = {}
    for net, sign in (("RW_A", -1), ("RW_B", 1)):
        xs = [sign * (RW_X + k * WINDOW_RES_PITCH) for k in range(WINDOW_RES_SEGMENTS)]
        for x in xs:
            top.add(gdstk.Reference(cell, (snap(x - WINDOW_RES[0] / 2), snap(y0))))
        for k, (x, x_next) in enumerate(zip(xs, xs[1:])):
            y = foot if k % 2 == 0 else head
            rect("m1", x - 0.15, y - 0.15, x_next + 0.15, y + 0.15)
        y_lead = leads[net.replace("RW", "DW")]
        stack(xs[0], head, "m1", "m3")
        wire("m3", xs[0], head, xs[0], y_lead)
        wire("m3", xs[0], y_lead, sign * DW_X, y_lead)
        stack(xs[-1], head, "m1", "m3")
        ends[net] = (xs[-1], head)
    return ends


def timer_capacitor(y0):
    """CT of the stop timer: ENT on its top plate, led up to its spine, VSS on its bottom plate,
    which is led up to the window capacitors' ground line at y_ground."""
    x0 = ENT_X - TIMER_CAP / 2
    mim(x0, y0, TIMER_CAP)
    y_lead = y0 + TIMER_CAP + 1.5
    top_lead(ENT_X, y_lead, ENT_X, y0 + TIMER_CAP / 2, "m3")
    stack(ENT_X, y0 - 0.3, "m3", "m5")
    return y_lead, y0 - 0.3


def tie_ring(x0, y0, x1, y1, width=0.6):
    """Substrate contact ring: Activ under pSD, a row of contacts and Metal1 along its middle."""
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    for a, b, c, d in sides:
        rect("activ", a, b, c, d)
        rect("psd", a - 0.1, b - 0.1, c + 0.1, d + 0.1)
        rect("m1", a, b, c, d)
    half = width / 2
    for x in range(int((x1 - x0 - width) / 0.5) + 1):
        for y in (y0 + half, y1 - half):
            box("cont", x0 + half + x * 0.5, y, 0.16, 0.16)
    for y in range(1, int((y1 - y0 - width) / 0.5)):
        for x in (x0 + half, x1 - half):
            box("cont", x, y0 + half + y * 0.5, 0.16, 0.16)


def render(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(props)
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 600, 800)

    # name the generator in a tEXt chunk after the header
    data = open(png, "rb").read()
    body = b"Comment\0drawn by layout/core.py from " + gds.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    open(png, "wb").write(data[:33] + chunk + data[33:])


def main():
    load_kit()
    ports = ["VDD", "VSS", "EN", "VBN", "VBC", "VREF", "ICH_A", "ICH_B", "CLK", "ENI"]

    # quiet and port nets on spines beside the array, index 0 innermost
    edge = 5 * (CT_UNIT + CT_GAP) / 2 + CT_UNIT / 2 + 6.0
    left = ["VBC", "VBN", "VSS", "EN", "VDD"]
    right = ["CLK", "ENI"]
    spine_x = {net: -edge - i * SPINE_PITCH for i, net in enumerate(left)}
    spine_x.update({net: edge + i * SPINE_PITCH for i, net in enumerate(right)})
    links = {net: [] for net in spine_x}

    # switching nets and TOP straight under the array, shielded by its ground plate; each TOP
    # rises from its reset switch at an end of the latch row
    middle = {"SET": -MIDDLE_X, "CHG_A": -MIDDLE_X - MIDDLE_PITCH, "DMP_A": -MIDDLE_X - 2 * MIDDLE_PITCH,
              "AZ_A": -MIDDLE_X - 3 * MIDDLE_PITCH, "RST": MIDDLE_X, "CHG_B": MIDDLE_X + MIDDLE_PITCH,
              "DMP_B": MIDDLE_X + 2 * MIDDLE_PITCH, "AZ_B": MIDDLE_X + 3 * MIDDLE_PITCH, "DRDY": DRDY_X,
              "DW_A": -DW_X, "DW_B": DW_X, "ENT": ENT_X}
    crossing = {net: [] for net in list(middle) + ["TOP_A", "TOP_B"]}
    drops = {"VREF": 0.0, "ICH_A": 1.0, "ICH_B": 2.0}

    # ready capacitor at the bottom
    print("core.py: drawing the ready capacitor")
    ready = ready_capacitor(2.0)
    x, y = ready["VDD"]
    wire("m3", x, y, spine_x["VDD"], y)
    links["VDD"].append(y)
    crossing["DRDY"].append(ready["DRDY"][1])

    # window capacitors beside it, grounded to the VSS spine, and their resistors beyond them
    print("core.py: drawing the zeroing windows' capacitors and resistors")
    leads, y_ground = window_capacitors(2.0)
    for net, y in leads.items():
        crossing[net].append(y)
    for net, (x, y) in window_resistors(2.5, leads).items():
        middle[net] = x
        crossing[net] = [y]
    y_timer, y_foot = timer_capacitor(1.0)
    crossing["ENT"] = [y_timer]
    wire("m3", ENT_X, y_foot, ENT_X, y_ground)
    wire("m3", ENT_X, y_ground, spine_x["VSS"], y_ground)
    links["VSS"].append(y_ground)

    # latch and drivers, with the reset switches mirrored at the ends of the row
    print("core.py: drawing the latch")
    # the row steps over the middle spines and, where it reaches them, the port spines
    lower, upper = centred_columns(latch_rows(), 0.7, sorted(list(middle.values()) + list(spine_x.values())))
    reset_a, reset_b = tiles([("nmos", RESET, "TOP_A", "RST_A", "VSS"), ("nmos", RESET, "TOP_B", "RST_B", "VSS")])
    # keep each TOP spine outside every port spine, whose sets differ left and right
    pin = next(x for net, x, _ in reset_b.pins if net == "TOP_B")
    x_clear = max(abs(x) for x in spine_x.values()) + SPINE_PITCH
    x_reset = max(max(max(x0 + tile.width, -x0) for tile, x0, _ in lower + upper) + TILE_GAP, x_clear - pin)
    lower += [(reset_a, -x_reset - reset_a.width, True), (reset_b, x_reset, False)]

    # tie the substrate beside each reset switch, which now sits beyond the row's ties
    tie_a, tie_b = tiles([("ptap1", "VSS"), ("ptap1", "VSS")])
    x_tie = x_reset + reset_b.width + TILE_GAP
    lower += [(tie_a, -x_tie - tie_a.width, True), (tie_b, x_tie, False)]
    x_drain = x_reset + pin
    middle.update({"TOP_A": -x_drain, "TOP_B": x_drain})
    # VBN takes the lowest track, beside VSS, which is still while the core runs: beside DW,
    # VBN took 6 fF from each window's 1.2 V swing and moved the bias current by 20% at every edge
    order2 = ["VBN", "VSS", "HOLDB", ("DW_A", "DW_B"), ("RW_A", "RW_B"), ("RWM_A", "RWM_B"), ("WB_A", "WB_B"), ("WDA", "WDB"),
              ("ZAN.M", "ZBN.M"), ("ZAB", "ZBB"), ("ZA.M", "ZB.M"), ("AZ_A", "AZ_B"),
              "EN", "ENR", "ENR.M", "ENX", "XNM", "ENT", "TPM", "TS", "TD", "ENTO", "RNM", "ENL", "ENL.M1", "ENL.M2", "ENLB", "ENLB.M", "ENIB", "ENN.M", "DRDY", "RSX", "RDY", "ENI", "HOLD", "HLD.M",
              "Q", "QB", "Q.M1", "Q.M2", "QB.M", "SET", "RST", "PAB", "PBB", ("PAN.M", "PBN.M"),
              ("RST_A", "RST_B"), ("PAD1", "PBD1"), ("PAD", "PBD"), ("DAB", "DBB"), ("DAN.M", "DBN.M"),
              "DMP_A", "DMP_B", "CHG_A", "CHG_B", ("CA.M", "CB.M"), ("TOP_A", "TOP_B"), "CKB", "VDD",
              "CLK"]
    extend = {net: [spine_x[net]] for net in spine_x}
    extend.update({net: [x] for net, x in middle.items()})
    latch = block("latch", ready["top"] + 3.0, lower, upper, order2, extend, "lower")
    for net in extend:
        if net in latch["tracks"]:
            (links if net in links else crossing)[net].append(latch["tracks"][net])

    # timing capacitors
    print("core.py: drawing the capacitor array")
    pitch = CT_UNIT + CT_GAP
    array = capacitor_array(-(5 * pitch + CT_UNIT) / 2, latch["top"] + 6.0)
    x, y = array["ground"]
    stack(x, y, "m3", "m5", pads=["m3", "m4"])
    wire("m3", x, y, spine_x["VSS"], y)
    links["VSS"].append(y)

    # R_x pair, its bottom ends on the top-plate risers: each capacitor's two risers are joined
    # on Metal3 across the axis, TOP_B's at the exit and TOP_A's one step above
    print("core.py: drawing R_x")
    y_exit = array["y_exit"]
    y_route = array["top"] + 7.0
    y_head = resistors(y_route)
    for net, x_rx, y in (("TOP_A", -1.0, y_exit + 1.4), ("TOP_B", 1.0, y_exit)):
        xs = array["exits"][net[-1]]
        for x, y_end in [(x, y_exit) for x in xs] + [(x_rx, y_route)]:
            wire("m4", x, y, x, y_end)
            stack(x, y, "m3", "m4", pads=["m4"])
        xs.append(middle[net])
        rect("m3", min(xs) - 0.145, y - 0.1, max(xs) + 0.145, y + 0.1)
        crossing[net].append(y)

    # comparators and steering switches
    print("core.py: drawing the comparators")
    lower_a, upper_a, seq_lower_a, seq_upper_a = comparator_rows("A")
    lower_b, upper_b, seq_lower_b, seq_upper_b = comparator_rows("B")

    # The input and store switches' gate lines take the lowest tracks, so that their stubs beside
    # the GN and GP stubs stay short, and the sense node lies just above them with CHG as its
    # neighbour on both sides. GN and GP take the highest tracks, next to VREF and the upper row,
    # so that only nodes that are back at their zeroing level when the comparator trips lie beside
    # them. VBN lies between VSS and VBC, away from the switching lines, whose edges kicked the bias
    # current by 11% through 1 fF each.
    order1 = [("AZ_A", "AZ_B"), ("A.AZB", "B.AZB"), ("A.S1G", "B.S1G"), ("SENSE_A", "SENSE_B"),
              ("CHG_A", "CHG_B"), "ICH_A", "ICH_B", ("DMP_A", "DMP_B"), ("SET", "RST"), ("A.CL", "B.CL"),
              ("A.OM", "B.OM"),
              ("A.S2", "B.S2"), ("A.ENB", "B.ENB"), "VSS", "VBN", "VBC", "ENI", ("A.SNK", "B.SNK"), "VDD",
              ("A.OUTB", "B.OUTB"), ("A.VBPC", "B.VBPC"), ("A.G2", "B.G2"), ("A.D2", "B.D2"), ("A.D1", "B.D1"),
              ("A.TAIL", "B.TAIL"), "VREF", ("A.GN", "B.GN"), ("A.GP", "B.GP")]
    order3 = [("A.VSS", "B.VSS"), ("AZ_A", "AZ_B"), ("A.AZB", "B.AZB"), ("A.AZD1", "B.AZD1"),
              ("A.AZD1B", "B.AZD1B"), ("A.AZD2", "B.AZD2"), ("A.S1G", "B.S1G"), ("A.S1M", "B.S1M"),
              ("A.CLB", "B.CLB"), ("A.CLM", "B.CLM"), ("A.CL", "B.CL"), ("A.VDD", "B.VDD")]
    extend = {net: [spine_x[net]] for net in spine_x}
    extend.update({net: [x] for net, x in middle.items()})
    extend.update({net: [x] for net, x in drops.items()})
    extend.update({"SENSE_A": [-1.0], "SENSE_B": [1.0]})

    # switching spines jog outward below the comparators and rise in a channel of the lower row,
    # clear of the input pairs and the mirror loads; the sequencer's lines and D2 and G2 share it
    lower = mirrored_rows(lower_a, lower_b, 2.0)
    channel_x = dict(zip(CHANNEL, channel_spines(lower)))
    side_nets = {"A": {"SET": "SET", "CHG": "CHG_A", "DMP": "DMP_A", "AZ": "AZ_A"},
                 "B": {"SET": "RST", "CHG": "CHG_B", "DMP": "DMP_B", "AZ": "AZ_B"}}
    risers = {}
    for side, sign in (("A", -1), ("B", 1)):
        for k, name in enumerate(CHANNEL):
            net = side_nets[side].get(name, f"{side}.{name}")
            risers[net] = sign * channel_x[name]
    y_jog = y_head + 2.0
    jogged = {net: (risers[net], y_jog + JOG_STEP * k)
              for side in "AB" for k, net in enumerate(side_nets[side].values())}
    extend.update({net: [x] for net, x in risers.items()})
    upper = mirrored_rows(upper_a, upper_b, 3.0, 1.5, list(channel_x.values()))

    # sequencers below the comparators, outside the ring, beyond the channel
    seq_lower = mirrored_rows(seq_lower_a, seq_lower_b, channel_x["VSS"] + 2.0)
    seq_upper = mirrored_rows(seq_upper_a, seq_upper_b, channel_x["VSS"] + 2.0, 0.7)
    seq_bottom = y_head + 1.0 - block_height(seq_lower, seq_upper, order3)
    sequencer = block("sequencers", seq_bottom, seq_lower, seq_upper, order3, extend, "upper")
    # the last jog passes a step below the lower row's gate lines
    y_bottom = y_jog + JOG_STEP * len(side_nets["A"]) + JOG_STEP
    sense = block("comparators", y_bottom, lower, upper, order1, extend, "upper")
    for net in extend:
        if net in links and net in sense["tracks"]:
            links[net].append(sense["tracks"][net])
    for net, (x, y) in jogged.items():
        crossing[net].append(y)
        ys = [y, sense["tracks"][net]] + ([sequencer["tracks"][net]] if net in sequencer["tracks"] else [])
        spine(x, ys)
        wire("m3", middle[net], y, x, y)
    for side in "AB":
        for name in ("S1G", "AZB", "CL", "VDD", "VSS"):
            net = f"{side}.{name}"
            spine(risers[net], [sequencer["tracks"][net], sense["tracks"][name if name in ("VDD", "VSS") else net]])
    for net, x in (("SENSE_A", -1.0), ("SENSE_B", 1.0)):
        y = sense["tracks"][net]
        wire("m2", x, y_head, x, y + 0.045)
        box("v2", x, y, 0.19, 0.19)
    for net, ys in crossing.items():
        spine(middle[net], ys)

    # substrate ring around the comparators, grounded where the VSS track crosses it
    x_lo, x_hi = sense["x"]
    ring = (x_lo - 2.5, sense["bottom"] - 1.5, x_hi + 2.5, sense["top"] + 2.0)
    tie_ring(*ring)
    stack(ring[0] + 0.3, sense["tracks"]["VSS"], "m1", "m3", pads=["m2"])

    # offset store over each pair and coupling capacitor over the channel, just above the ring
    print("core.py: drawing the zeroing capacitors")
    y_up = sense["y_up"]
    y_lead = y_up + 1.7
    y_cap = y_up + 3.4
    x_gn = min(x for net, x, _ in sense["pins"]["upper"] if net == "B.GN")
    x_d2, x_g2 = channel_x["D2"], channel_x["G2"]
    x_cc = x_d2 - 1.5
    x_store = 3.6
    if not x_store + 1.3 < x_gn < x_store + CMP_STORE_CAP - 1.3 or x_store + CMP_STORE_CAP + 1.8 > x_cc:
        sys.exit(f"core.py: the zeroing capacitors miss their leads (GN at {x_gn:.2f} um, D2 at {x_d2:.2f} um)")
    for side, sign in (("A", -1), ("B", 1)):
        def at(x, size=0.0):
            return x if sign > 0 else -x - size

        mim(at(x_store, CMP_STORE_CAP), y_cap, CMP_STORE_CAP)
        mim(at(x_cc, CMP_COUPLING_CAP), y_cap, CMP_COUPLING_CAP)

        # GN from the pair's gate pin, D2 and G2 from their tracks
        y_gate = y_up + 0.35
        wire("m4", at(x_gn), y_gate, at(x_gn), y_lead)
        top_lead(at(x_gn), y_lead, at(x_gn), y_cap + 1.5, "m4")
        y_d2 = sense["tracks"][f"{side}.D2"]
        wire("m4", at(x_d2), y_d2 - 0.045, at(x_d2), y_lead)
        box("v3", at(x_d2), y_d2, 0.19, 0.19)
        top_lead(at(x_d2), y_lead, at(x_d2), y_cap + 1.5, "m4")
        y_g2 = sense["tracks"][f"{side}.G2"]
        wire("m4", at(x_g2), y_g2 - 0.045, at(x_g2), y_cap + 1.0)
        box("v3", at(x_g2), y_g2, 0.19, 0.19)
        stack(at(x_g2), y_cap + 1.0, "m4", "m5")

        # the store's bottom plate to the ring below it
        stack(at(x_store + 1.0), ring[3] - 0.3, "m1", "m5", pads=["m2", "m3", "m4", "m5"])

    # ports on the top edge, in the schematic's order
    y_top = y_cap + CMP_STORE_CAP + 2.1
    for net in ports:
        if net in drops:
            x = drops[net]
            wire("m4", x, sense["tracks"][net] - 0.045, x, y_top)
            box("v3", x, sense["tracks"][net], 0.19, 0.19)
        else:
            x = spine_x[net]
        box("m4", x, y_top - 0.3, 0.3, 0.6)
        top.add(gdstk.Label(net, (snap(x), snap(y_top - 0.3)), layer=50, texttype=25))
    for net, ys in links.items():
        spine(spine_x[net], ys, y_top if net in ports else None)

    library = gdstk.Library("pocket_tick_core", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(OUT_GDS), exist_ok=True)
    library.write_gds(OUT_GDS)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"core.py: wrote {OUT_GDS}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    render(OUT_GDS, OUT_PNG)
    print(f"core.py: wrote {OUT_PNG}")


if __name__ == "__main__":
    main()
