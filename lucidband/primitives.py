import math

import klayout.db as kdb

from . import layers, passives
from .errors import LucidbandError
from .geometry import GRID, snap

# FRONT-END RULES (nm)
GATE_EXTENSION = 180          # Gat.c
GATE_TO_ACTIV = 70            # Gat.d
CONTACT = 160                 # Cnt.a
CONTACT_SPACE = 180           # Cnt.b
CONTACT_ARRAY_SPACE = 200     # Cnt.b1
CONTACT_IN_ACTIV = 70         # Cnt.c
CONTACT_IN_POLY = 70          # Cnt.d
POLY_CONTACT_TO_ACTIV = 140   # Cnt.e
CONTACT_TO_GATE = 110         # Cnt.f
PSD_OVER_TIE = 30             # pSD.c1
PSD_TO_NFET_GATE = 300        # pSD.j
NWELL_OVER_TIE = 240          # NW.e

# BACK-END RULES (nm)
METAL1_WIDTH = 160
METAL1_SPACE = 180
METAL1_WIDE_SPACE = 220       # M1.e
METALN_WIDTH = 200
METALN_SPACE = 210
METALN_WIDE_SPACE = 240       # Mn.e
VIA = 190                     # V1.a, Vn.a
VIA_SPACE = 220
VIA_ARRAY_SPACE = 290         # V1.b1, Vn.b1
VIA_ENCLOSURE = 50            # endcap value, used on every side
TOPVIA1 = 420
TOPVIA1_SPACE = 420
TOPVIA1_IN_METAL5 = 100
TOPVIA1_IN_TOPMETAL1 = 420
TOPMETAL1_WIDTH = 1640
TOPVIA2 = 900
TOPVIA2_SPACE = 1060
TOPVIA2_ENCLOSURE = 500
TOPMETAL2_WIDTH = 2000

# VIA TABLE: cut layer, below, above, size, space in arrays, enclosure below, enclosure above
CUTS = [
    (layers.VIA1, layers.METAL1, layers.METAL2, VIA, VIA_ARRAY_SPACE, VIA_ENCLOSURE, VIA_ENCLOSURE),
    (layers.VIA2, layers.METAL2, layers.METAL3, VIA, VIA_ARRAY_SPACE, VIA_ENCLOSURE, VIA_ENCLOSURE),
    (layers.VIA3, layers.METAL3, layers.METAL4, VIA, VIA_ARRAY_SPACE, VIA_ENCLOSURE, VIA_ENCLOSURE),
    (layers.VIA4, layers.METAL4, layers.METAL5, VIA, VIA_ARRAY_SPACE, VIA_ENCLOSURE, VIA_ENCLOSURE),
    (layers.TOPVIA1, layers.METAL5, layers.TOPMETAL1, TOPVIA1, TOPVIA1_SPACE, TOPVIA1_IN_METAL5,
     TOPVIA1_IN_TOPMETAL1),
    (layers.TOPVIA2, layers.TOPMETAL1, layers.TOPMETAL2, TOPVIA2, TOPVIA2_SPACE, TOPVIA2_ENCLOSURE,
     TOPVIA2_ENCLOSURE),
]


def um(value):
    return snap(value * 1000)


class Box:
    __slots__ = ("x1", "y1", "x2", "y2")

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1, self.x2, self.y2 = min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def center(self):
        return ((self.x1 + self.x2) // 2, (self.y1 + self.y2) // 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    def __repr__(self):
        return f"Box({self.x1}, {self.y1}, {self.x2}, {self.y2})"


class Canvas:
    """A cell being drawn, with every vertex held to the 5 nm grid."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.extent = None

    def index(self, layer):
        return self.layout.layer(layer[0], layer[1])

    def rect(self, layer, box):
        for value in (box.x1, box.y1, box.x2, box.y2):
            if value % GRID:
                raise LucidbandError(f"off-grid vertex {value} nm on layer {layer} in {self.cell.name}")
        if box.width <= 0 or box.height <= 0:
            raise LucidbandError(f"empty shape {box} on layer {layer} in {self.cell.name}")
        self.cell.shapes(self.index(layer)).insert(kdb.Box(box.x1, box.y1, box.x2, box.y2))
        self.extent = box if self.extent is None else self.extent.union(box)
        return box

    def polygon(self, layer, polygon):
        for point in polygon.each_point_hull():
            if point.x % GRID or point.y % GRID:
                raise LucidbandError(f"off-grid vertex {point} on layer {layer} in {self.cell.name}")
        self.cell.shapes(self.index(layer)).insert(polygon)

    def label(self, layer, box, name):
        self.rect(layers.pin(layer), box)
        x, y = box.center
        text = kdb.Text(name, kdb.Trans(snap(x), snap(y)))
        text.size = 100
        self.cell.shapes(self.index(layers.text(layer))).insert(text)


def cut_positions(low, high, size, space):
    """Centres of as many cuts as fit between low and high, the group centred."""
    count = (high - low + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = snap(low + (high - low - used) / 2)
    return [start + index * (size + space) for index in range(count)]


def cut_array(canvas, layer, box, size, space):
    xs = cut_positions(box.x1, box.x2, size, space)
    ys = cut_positions(box.y1, box.y2, size, space)
    if not xs or not ys:
        raise LucidbandError(f"no {layer} cut fits in {box} of {canvas.cell.name}")
    for x in xs:
        for y in ys:
            canvas.rect(layer, Box(x, y, x + size, y + size))
    return len(xs) * len(ys)


def via_stack(canvas, box, bottom=layers.METAL1, top=layers.TOPMETAL2):
    """Metal and cut arrays from bottom to top over one footprint."""
    order = layers.METALS
    low, high = order.index(bottom), order.index(top)
    if low >= high:
        raise LucidbandError(f"via stack from {bottom} to {top} goes nowhere")
    widths = {layers.TOPMETAL1: TOPMETAL1_WIDTH, layers.TOPMETAL2: TOPMETAL2_WIDTH}
    for metal in order[low:high + 1]:
        if min(box.width, box.height) < widths.get(metal, METALN_WIDTH):
            raise LucidbandError(f"via stack footprint {box} is narrower than the least width of {metal}")
        canvas.rect(metal, box)
    for cut, below, above, size, space, enclosure_below, enclosure_above in CUTS:
        if order.index(below) >= low and order.index(above) <= high:
            margin = max(enclosure_below, enclosure_above)
            cut_array(canvas, cut, box.grown(-margin), size, space)
    return box


def contact_row(canvas, box, space=CONTACT_SPACE):
    return cut_array(canvas, layers.CONT, box, CONTACT, space)


def mos(canvas, kind, fingers, finger_width, length, x0, y0, strap_width=1000):
    """Multi-finger MOS with shared diffusion, gate contacts at both ends and source/drain buses on Metal2.

    Fingers run in y. Diffusion strips alternate source and drain from the left, so an even finger
    count puts source at both ends. The Metal1 gate straps above and below the fingers are joined
    by side bars at both ends, so the gate is fed from four corners. The Metal2 source bus covers
    the lower half of the fingers and the drain bus the upper half. Returns the boxes the caller
    wires to.
    """
    if kind not in ("nmos", "pmos"):
        raise LucidbandError(f"unknown MOS kind {kind}")
    if fingers < 1 or finger_width < 300 or length < 130:
        raise LucidbandError(f"MOS of {fingers} fingers, {finger_width} nm wide, {length} nm long is not drawable")
    if strap_width < 240 or strap_width % GRID:
        raise LucidbandError(f"gate strap of {strap_width} nm is narrower than its contacts or off the grid")
    strip = CONTACT + 2 * CONTACT_TO_GATE
    end = CONTACT_IN_ACTIV + CONTACT + CONTACT_TO_GATE
    pitch = length + strip
    activ = Box(x0, y0, x0 + 2 * end + fingers * length + (fingers - 1) * strip, y0 + finger_width)
    canvas.rect(layers.ACTIV, activ)

    # GATES AND GATE BARS
    bar_height = CONTACT + 2 * CONTACT_IN_POLY
    bar_low = activ.y1 - GATE_TO_ACTIV - 30 - bar_height
    bar_high = activ.y2 + GATE_TO_ACTIV + 30
    gates = []
    for index in range(fingers):
        x = activ.x1 + end + index * pitch
        gates.append(canvas.rect(layers.GATPOLY, Box(x, bar_low, x + length, bar_high + bar_height)))
    poly_bars = [Box(gates[0].x1, bar_low, gates[-1].x2, bar_low + bar_height),
                 Box(gates[0].x1, bar_high, gates[-1].x2, bar_high + bar_height)]

    # GATE STRAPS, widened away from the fingers
    reach = (activ.x1 - 900, activ.x2 + 900)
    straps = [Box(reach[0], poly_bars[0].y2 - 30 - strap_width, reach[1], poly_bars[0].y2 - 30),
              Box(reach[0], poly_bars[1].y1 + 30, reach[1], poly_bars[1].y1 + 30 + strap_width)]
    for bar, strap in zip(poly_bars, straps):
        canvas.rect(layers.GATPOLY, bar)
        contact_row(canvas, bar.grown(-CONTACT_IN_POLY))
        canvas.rect(layers.METAL1, strap)
    sides = [Box(reach[0], straps[0].y1, activ.x1 - 300, straps[1].y2),
             Box(activ.x2 + 300, straps[0].y1, reach[1], straps[1].y2)]
    for side in sides:
        canvas.rect(layers.METAL1, side)

    # SOURCE AND DRAIN STRIPS
    middle = snap((activ.y1 + activ.y2) / 2)
    gap = METALN_WIDE_SPACE + 60
    lower = Box(activ.x1, activ.y1, activ.x2, middle - gap // 2)
    upper = Box(activ.x1, middle + gap // 2, activ.x2, activ.y2)
    sources, drains = [], []
    for index in range(fingers + 1):
        left = activ.x1 + CONTACT_IN_ACTIV if index == 0 else gates[index - 1].x2 + CONTACT_TO_GATE
        contacts = Box(left, activ.y1 + 120, left + CONTACT, activ.y2 - 120)
        contact_row(canvas, contacts)
        metal = Box(left - 30, contacts.y1 - 50, left + CONTACT + 30, contacts.y2 + 50)
        canvas.rect(layers.METAL1, metal)
        bus = lower if index % 2 == 0 else upper
        window = Box(metal.x1 + 15, max(metal.y1, bus.y1) + VIA_ENCLOSURE,
                     metal.x2 - 15, min(metal.y2, bus.y2) - VIA_ENCLOSURE)
        cut_array(canvas, layers.VIA1, window, VIA, VIA_SPACE)
        (sources if index % 2 == 0 else drains).append(metal)
    canvas.rect(layers.METAL2, lower)
    canvas.rect(layers.METAL2, upper)

    # IMPLANT
    if kind == "pmos":
        canvas.rect(layers.PSD, activ.grown(300))
        canvas.rect(layers.NWELL, activ.grown(310 + 300))

    outline = Box(reach[0], straps[0].y1, reach[1], straps[1].y2)
    return {"activ": activ, "source_bus": lower, "drain_bus": upper, "gate_straps": straps,
            "gate_sides": sides, "outline": outline, "gates": gates}


def ring_polygon(inner, width):
    outer = inner.grown(width)
    region = kdb.Region(kdb.Box(outer.x1, outer.y1, outer.x2, outer.y2))
    region -= kdb.Region(kdb.Box(inner.x1, inner.y1, inner.x2, inner.y2))
    return next(iter(region.each()))


def tie_ring(canvas, inner, width=400, kind="ptap"):
    """Closed ring of substrate (ptap) or n-well (ntap) ties around the inner box."""
    if kind not in ("ptap", "ntap"):
        raise LucidbandError(f"unknown tie kind {kind}")
    canvas.polygon(layers.ACTIV, ring_polygon(inner, width))
    if kind == "ptap":
        canvas.polygon(layers.PSD, ring_polygon(inner.grown(-PSD_OVER_TIE - 70), width + 2 * (PSD_OVER_TIE + 70)))
    else:
        canvas.polygon(layers.NWELL, ring_polygon(inner.grown(-NWELL_OVER_TIE - 60), width + 2 * (NWELL_OVER_TIE + 60)))
    canvas.polygon(layers.METAL1, ring_polygon(inner, width))
    outer = inner.grown(width)
    inset = (width - CONTACT) // 2
    rows = [Box(outer.x1 + inset, outer.y1 + inset, outer.x2 - inset, inner.y1 - inset),
            Box(outer.x1 + inset, inner.y2 + inset, outer.x2 - inset, outer.y2 - inset)]
    columns = [Box(outer.x1 + inset, inner.y1 + CONTACT_SPACE, inner.x1 - inset, inner.y2 - CONTACT_SPACE),
               Box(inner.x2 + inset, inner.y1 + CONTACT_SPACE, outer.x2 - inset, inner.y2 - CONTACT_SPACE)]
    for box in rows + columns:
        contact_row(canvas, box)
    canvas.extent = canvas.extent.union(outer) if canvas.extent else outer
    return outer


def tie_row(canvas, box, kind="ntap"):
    """Straight row of well or substrate ties."""
    canvas.rect(layers.ACTIV, box)
    if kind == "ptap":
        canvas.rect(layers.PSD, box.grown(PSD_OVER_TIE + 70))
    else:
        canvas.rect(layers.NWELL, box.grown(NWELL_OVER_TIE + 60))
    canvas.rect(layers.METAL1, box)
    contact_row(canvas, box.grown(-(box.height - CONTACT) // 2 if box.height < box.width else -(box.width - CONTACT) // 2))
    return box


# PASSIVE SIZES
def drawn_length(name, value_um, least_um):
    """A device side in um as a whole number of nm on the grid, refused below least_um."""
    try:
        value = float(value_um)
    except (TypeError, ValueError):
        raise LucidbandError(f"{name} {value_um!r} is not a number of um") from None
    if not math.isfinite(value):
        raise LucidbandError(f"{name} {value_um!r} is not a number of um")
    length = round(value * 1000)
    if abs(value * 1000 - length) > 1e-6 or length % GRID:
        raise LucidbandError(f"{name} of {value:g} um is off the {GRID} nm grid")
    if length < round(least_um * 1000):
        raise LucidbandError(f"{name} of {value:g} um is below the least {least_um:g} um")
    return length


# MIM CAPACITOR (nm)
MIM = (36, 0)
METAL5_OVER_MIM = 600         # MIM.c
MIM_OVER_TOPVIA1 = 360        # MIM.d
# Cuts over the MIM are 0.84 um apart as in the kit's own cap_cmim, twice TV1.b. Magic reads each
# cut grown by 0.42 um, which joins an array at this pitch into one contact.
MIM_TOPVIA1_SPACE = 840


def mim_size(w_um, l_um):
    width = drawn_length("MIM width", w_um, passives.MIM_MIN_SIDE)
    length = drawn_length("MIM length", l_um, passives.MIM_MIN_SIDE)
    if width * length > round(passives.MIM_MAX_AREA * 1e6):
        raise LucidbandError(f"MIM of {width / 1000:g} by {length / 1000:g} um is above the "
                             f"{passives.MIM_MAX_AREA:g} um2 of one device (rule MIM.g)")
    return width, length


def mim(canvas, w_um, l_um, x0, y0):
    """cap_cmim with its lower left MIM corner at (x0, y0) in nm, w along x and l along y.

    The TopMetal1 top plate covers the MIM exactly, so every TopVia1 cut sits 0.42 um inside both.
    Returns the top plate (plus, TopMetal1) and the bottom plate (minus, Metal5).
    """
    width, length = mim_size(w_um, l_um)
    dielectric = canvas.rect(MIM, Box(x0, y0, x0 + width, y0 + length))
    bottom = canvas.rect(layers.METAL5, dielectric.grown(METAL5_OVER_MIM))
    top = canvas.rect(layers.TOPMETAL1, dielectric)
    margin = max(MIM_OVER_TOPVIA1, TOPVIA1_IN_TOPMETAL1)
    cut_array(canvas, layers.TOPVIA1, dielectric.grown(-margin), TOPVIA1, MIM_TOPVIA1_SPACE)
    return {"plus": top, "minus": bottom, "mim": dielectric}


def mim_values(w_um, l_um):
    """w, l (um), A (um2) and P (um) as the kit's LVS deck reads the MIM that mim draws.

    The deck takes w from the MIM edges along x and l from those along y, and A and P from both.
    """
    width, length = mim_size(w_um, l_um)
    w, l = width / 1000, length / 1000
    return {"w": w, "l": l, "A": w * l, "P": 2 * (w + l)}


# RPPD RESISTOR (nm)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
RPPD_LEAST_SIDE = 0.5         # um, Rppd.a for w, Rppd.e for l
SALBLOCK_OVER_POLY = 200      # Sal.c
SALBLOCK_TO_CONTACT = 200     # Rppd.c, at least and at most
IMPLANT_OVER_POLY = 200       # pSD 0.18 (Rppd.b), EXTBlock 0.18 (Rppd.d), drawn level with SalBlock
METAL1_ENDCAP = 50            # M1.c1


def rppd_size(w_um, l_um):
    return (drawn_length("rppd width", w_um, RPPD_LEAST_SIDE),
            drawn_length("rppd length", l_um, RPPD_LEAST_SIDE))


def rppd(canvas, w_um, l_um, x0, y0):
    """Straight rppd with its body's lower left corner at (x0, y0) in nm, w along x and l along y.

    The body is GatPoly under PolyRes and SalBlock. Each head is GatPoly as wide as the body, with
    one row of contacts 0.2 um from the SalBlock and a Metal1 strip over them. Returns the Metal1
    of the lower and the upper head, in that order.
    """
    width, length = rppd_size(w_um, l_um)
    body = Box(x0, y0, x0 + width, y0 + length)
    head = SALBLOCK_TO_CONTACT + CONTACT + CONTACT_IN_POLY
    poly = canvas.rect(layers.GATPOLY, Box(x0, y0 - head, x0 + width, y0 + length + head))
    # PolyRes must stop exactly where SalBlock does. PolyRes reaching into a head keeps its corners
    # off the deck's ports, and the deck then reads a bend (b = 1 and l grown by w).
    canvas.rect(POLYRES, body)
    canvas.rect(SALBLOCK, Box(body.x1 - SALBLOCK_OVER_POLY, body.y1, body.x2 + SALBLOCK_OVER_POLY, body.y2))
    canvas.rect(layers.PSD, poly.grown(IMPLANT_OVER_POLY))
    canvas.rect(EXTBLOCK, poly.grown(IMPLANT_OVER_POLY))

    # HEADS
    ends = []
    for edge, outward in ((body.y1, -1), (body.y2, 1)):
        near = edge + outward * SALBLOCK_TO_CONTACT
        row = Box(x0 + CONTACT_IN_POLY, near, x0 + width - CONTACT_IN_POLY, near + outward * CONTACT)
        contact_row(canvas, row)
        ends.append(canvas.rect(layers.METAL1, Box(x0, row.y1 - METAL1_ENDCAP, x0 + width, row.y2 + METAL1_ENDCAP)))
    return {"ends": ends, "body": body, "outline": poly.grown(IMPLANT_OVER_POLY)}


def rppd_values(w_um, l_um):
    """w, l (um), ps (um) and b as the kit's LVS deck reads the rppd that rppd draws.

    The deck takes w from the body edges that meet the heads and l from the body edges beside
    them. A straight body has no bend, so b and ps are 0.
    """
    width, length = rppd_size(w_um, l_um)
    return {"w": width / 1000, "l": length / 1000, "ps": 0.0, "b": 0}


# 0, 45 AND 90 DEGREE PATHS
def _direction(start, end):
    dx, dy = end[0] - start[0], end[1] - start[1]
    if dx and dy and abs(dx) != abs(dy):
        raise LucidbandError(f"path segment {start} -> {end} is not at 0, 45 or 90 degrees")
    return (dx > 0) - (dx < 0), (dy > 0) - (dy < 0)


def _offset_line(point, direction, offset):
    """Line a x + b y = c left of a segment by offset; a 45 degree offset is held to the grid."""
    a, b = -direction[1], direction[0]
    shift = offset if 0 in direction else snap(offset * 2 ** 0.5)
    return a, b, a * point[0] + b * point[1] + shift


def _meet(first, second):
    a1, b1, c1 = first
    a2, b2, c2 = second
    determinant = a1 * b2 - a2 * b1
    if determinant == 0:
        raise LucidbandError("parallel offset lines have no corner")
    x, rx = divmod(c1 * b2 - c2 * b1, determinant)
    y, ry = divmod(a1 * c2 - a2 * c1, determinant)
    if rx or ry or x % GRID or y % GRID:
        raise LucidbandError(f"path corner falls off the {GRID} nm grid")
    return x, y


def path_polygon(points, width, extend_start=False, extend_end=False):
    """Polygon of a 0/45/90 degree path with mitred corners, every vertex on the grid."""
    if width % (2 * GRID):
        raise LucidbandError(f"path width {width} nm must be a multiple of {2 * GRID} nm")
    kept = [points[0]]
    for point in points[1:]:
        if point == kept[-1]:
            continue
        if len(kept) >= 2 and _direction(kept[-2], kept[-1]) == _direction(kept[-1], point):
            kept[-1] = point
        else:
            kept.append(point)
    if len(kept) < 2:
        raise LucidbandError("a path needs two distinct points")
    directions = [_direction(kept[i], kept[i + 1]) for i in range(len(kept) - 1)]
    for end_direction in (directions[0], directions[-1]):
        if 0 not in end_direction:
            raise LucidbandError("a path must start and end on a straight (0 or 90 degree) segment")

    half = width // 2
    first, last = list(kept[0]), list(kept[-1])
    if extend_start:
        first = [first[0] - directions[0][0] * half, first[1] - directions[0][1] * half]
    if extend_end:
        last = [last[0] + directions[-1][0] * half, last[1] + directions[-1][1] * half]

    def cap(point, direction):
        return direction[0], direction[1], direction[0] * point[0] + direction[1] * point[1]

    sides = []
    for sign in (1, -1):
        lines = [_offset_line(kept[i], directions[i], sign * half) for i in range(len(directions))]
        chain = [_meet(cap(first, directions[0]), lines[0])]
        chain += [_meet(lines[i], lines[i + 1]) for i in range(len(lines) - 1)]
        chain.append(_meet(lines[-1], cap(last, directions[-1])))
        sides.append(chain)
    outline = sides[0] + sides[1][::-1]
    return kdb.Polygon([kdb.Point(x, y) for x, y in outline])
