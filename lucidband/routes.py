import math
from dataclasses import dataclass, replace

import klayout.db as kdb

from . import layers, primitives, spiral
from .errors import LucidbandError
from .geometry import GRID, Segment
from .primitives import Box

# LAYERS
# Conductor names as the kit's ITF stack spells them, from the bottom up.
BY_NAME = {
    "Metal1": layers.METAL1,
    "Metal2": layers.METAL2,
    "Metal3": layers.METAL3,
    "Metal4": layers.METAL4,
    "Metal5": layers.METAL5,
    "TopMetal1": layers.TOPMETAL1,
    "TopMetal2": layers.TOPMETAL2,
}
ORDER = tuple(BY_NAME)
CUTS = {
    "Via1": layers.VIA1,
    "Via2": layers.VIA2,
    "Via3": layers.VIA3,
    "Via4": layers.VIA4,
    "TopVia1": layers.TOPVIA1,
    "TopVia2": layers.TOPVIA2,
}
PINS = ("LA", "LB", "LC")

# Quarter points of a segment on the 5 nm grid fall on a 1.25 nm grid, so the metal is
# scaled by four before a cross section is cut through it.
SCALE = 4


@dataclass(frozen=True)
class Piece:
    layer: str          # ITF conductor name, Metal1 to TopMetal2
    points: tuple       # centreline, nm
    width: int          # drawn width, nm


@dataclass(frozen=True)
class Route:
    name: str
    spiral: str         # placement of the spiral whose pin the route leaves, "" for none
    pin: str            # LA, LB or LC of that spiral, "" for none
    pieces: tuple       # from the pin outward, joined by a via stack where the layer changes
    bound_ph: float = 0.0   # highest inductance of a route that is no spiral lead, pH


@dataclass(frozen=True)
class Joint:
    point: tuple
    size: int           # side of the square the cuts are counted in, nm
    cuts: tuple         # (via, count) from the lower metal up
    resistance: float   # ohm at 27 C


@dataclass(frozen=True)
class Measured:
    route: Route
    segments: tuple     # Segments with the width found in the layout
    joints: tuple
    resistance: float   # ohm at 27 C
    tc1: float          # 1/K
    length_um: float


# ROUTE CHECKS
def check_route(route):
    name = route.name
    if not name:
        raise LucidbandError("a route needs a name")
    if route.pin not in PINS + ("",) or bool(route.spiral) != bool(route.pin):
        raise LucidbandError(f"route {name}: spiral {route.spiral!r} and pin {route.pin!r} must both be given, "
                             f"the pin one of {', '.join(PINS)}, or both be empty")
    if not math.isfinite(route.bound_ph) or route.bound_ph < 0:
        raise LucidbandError(f"route {name}: bound of {route.bound_ph} pH must be a positive number or 0")
    if not route.pieces:
        raise LucidbandError(f"route {name} has no pieces")
    for index, piece in enumerate(route.pieces, 1):
        where = f"route {name}, piece {index}"
        if piece.layer not in BY_NAME:
            raise LucidbandError(f"{where} is on {piece.layer!r}, not on one of {', '.join(ORDER)}")
        if not isinstance(piece.width, int) or piece.width <= 0 or piece.width % (2 * GRID):
            raise LucidbandError(f"{where} has width {piece.width!r} nm, not a positive multiple of {2 * GRID} nm")
        if len(piece.points) < 2:
            raise LucidbandError(f"{where} needs two points or more")
        for point in piece.points:
            if len(point) != 2 or not all(isinstance(value, int) and value % GRID == 0 for value in point):
                raise LucidbandError(f"{where} has the point {point}, not integer nm on the {GRID} nm grid")
        for start, end in zip(piece.points, piece.points[1:]):
            dx, dy = end[0] - start[0], end[1] - start[1]
            if (dx, dy) == (0, 0) or (dx and dy and abs(dx) != abs(dy)):
                raise LucidbandError(f"{where} steps {start} -> {end}, which is not at 0, 45 or 90 degrees")
    for index, (before, after) in enumerate(zip(route.pieces, route.pieces[1:]), 1):
        if before.points[-1] != after.points[0]:
            raise LucidbandError(f"route {name}: piece {index} ends at {before.points[-1]}, but piece {index + 1} "
                                 f"starts at {after.points[0]}")
    return route


def joint_layers(before, after):
    return tuple(sorted((before.layer, after.layer), key=ORDER.index))


# DRAWING
def draw(canvas, route):
    """Each piece as a path on its metal, and a via stack over the square of the narrower width at each joint."""
    check_route(route)
    for piece in route.pieces:
        canvas.polygon(BY_NAME[piece.layer], primitives.path_polygon(list(piece.points), piece.width))
    for before, after in zip(route.pieces, route.pieces[1:]):
        if before.layer == after.layer:
            continue
        x, y = before.points[-1]
        half = min(before.width, after.width) // 2
        lower, upper = joint_layers(before, after)
        primitives.via_stack(canvas, Box(x - half, y - half, x + half, y + half), BY_NAME[lower], BY_NAME[upper])


# MEASUREMENT
def flat_region(cell, layer):
    layout = cell.layout()
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def covered(route, layer, metal, start, end):
    """Stop unless the metal holds the whole centreline from start to end."""
    line = kdb.Edges(kdb.Edge(*start, *end))
    if (line & metal).is_empty():
        raise LucidbandError(f"route {route.name}: the layout holds no {layer} along {start} -> {end}")
    bare = list((line - metal).merged().each())
    if bare:
        gaps = ", ".join(f"({edge.p1.x}, {edge.p1.y}) -> ({edge.p2.x}, {edge.p2.y})" for edge in bare)
        raise LucidbandError(f"route {route.name}: the {layer} along {start} -> {end} stops short, "
                             f"with no metal from {gaps}")


def width_at(metal, point, across):
    """Extent along across of the metal that holds point, both scaled by SCALE; None where there is none."""
    x, y = point
    probe = kdb.Box(math.floor(x / SCALE) - 1, math.floor(y / SCALE) - 1,
                    math.ceil(x / SCALE) + 1, math.ceil(y / SCALE) + 1)
    near = metal.interacting(kdb.Region(probe)).transformed(kdb.ICplxTrans(float(SCALE)))
    if near.is_empty():
        return None
    bounds = near.bbox()
    reach = bounds.width() + bounds.height() + abs(x - bounds.center().x) + abs(y - bounds.center().y)
    cross = kdb.Edge(x - across[0] * reach, y - across[1] * reach, x + across[0] * reach, y + across[1] * reach)
    for edge in (kdb.Edges(cross) & near).merged().each():
        ends = [(edge.p1.x - x) * across[0] + (edge.p1.y - y) * across[1],
                (edge.p2.x - x) * across[0] + (edge.p2.y - y) * across[1]]
        if min(ends) <= 0 <= max(ends):
            return math.hypot(edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y) / SCALE
    return None


def least_width(route, layer, metal, start, end):
    """Narrowest cross section of the metal at the midpoint and the quarter points of a segment."""
    dx, dy = end[0] - start[0], end[1] - start[1]
    across = (-((dy > 0) - (dy < 0)), (dx > 0) - (dx < 0))
    found = []
    for quarter in (1, 2, 3):
        point = (SCALE * start[0] + quarter * dx, SCALE * start[1] + quarter * dy)
        width = width_at(metal, point, across)
        if width is None:
            raise LucidbandError(f"route {route.name}: no {layer} across {start} -> {end} at "
                                 f"({point[0] / SCALE:g}, {point[1] / SCALE:g})")
        found.append(width)
    return int(round(min(found)))


def joint_cuts(route, index, point, size, levels, cut_regions):
    x, y = point
    low = size // 2
    square = kdb.Region(kdb.Box(x - low, y - low, x - low + size, y - low + size))
    counts = []
    for via in levels:
        count = cut_regions[via].inside(square).count()
        if count == 0:
            raise LucidbandError(f"route {route.name}: joint {index} at {point} has no {via} cut within the "
                                 f"{size} nm square")
        counts.append((via, count))
    return tuple(counts)


def measure(cell, route, stack=None, part="route"):
    """Segments, resistance and joints of a route as the flat metal of cell holds them."""
    check_route(route)
    stack = stack or spiral.read_stack()
    layout = cell.layout()
    if not math.isclose(layout.dbu, layers.DBU_UM):
        raise LucidbandError(f"route {route.name}: the layout's unit is {layout.dbu} um, not {layers.DBU_UM} um")

    # METAL AND SEGMENTS
    metals, pieces = {}, []
    for piece in route.pieces:
        if piece.layer not in metals:
            metals[piece.layer] = flat_region(cell, BY_NAME[piece.layer])
        metal = metals[piece.layer]
        found = []
        for start, end in zip(piece.points, piece.points[1:]):
            covered(route, piece.layer, metal, start, end)
            width = least_width(route, piece.layer, metal, start, end)
            found.append(Segment(tuple(start), tuple(end), width, piece.layer, part))
        pieces.append(found)
    segments = tuple(segment for found in pieces for segment in found)

    # METAL RESISTANCE
    shares = []
    for segment in segments:
        ohms = stack.sheet(segment.layer) * segment.length / segment.width
        shares.append((ohms, spiral.METALS[segment.layer].tc))

    # JOINTS
    # The kit gives no temperature coefficient for its vias, so each cut level takes that of the
    # metal below it, as the spiral model does for TopVia2.
    joints, cut_regions = [], {}
    for index, (before, after) in enumerate(zip(route.pieces, route.pieces[1:]), 1):
        if before.layer == after.layer:
            continue
        lower, upper = joint_layers(before, after)
        levels = []
        for below, above in zip(ORDER[ORDER.index(lower):ORDER.index(upper)],
                                ORDER[ORDER.index(lower) + 1:ORDER.index(upper) + 1]):
            via, rpv = stack.via(below, above)
            if via not in CUTS:
                raise LucidbandError(f"route {route.name}: the stack's via {via} has no GDS layer here")
            if via not in cut_regions:
                cut_regions[via] = flat_region(cell, CUTS[via])
            levels.append((via, rpv, spiral.METALS[below].tc))
        size = min(pieces[index - 1][-1].width, pieces[index][0].width)
        cuts = joint_cuts(route, index, before.points[-1], size, [via for via, _, _ in levels], cut_regions)
        ohms = 0.0
        for (via, rpv, tc), (_, count) in zip(levels, cuts):
            ohms += rpv / count
            shares.append((rpv / count, tc))
        joints.append(Joint(tuple(before.points[-1]), size, cuts, ohms))

    resistance = sum(ohms for ohms, _ in shares)
    tc1 = sum(ohms * tc for ohms, tc in shares) / resistance
    length_um = sum(segment.length for segment in segments) / 1000
    return Measured(route, segments, tuple(joints), resistance, tc1, length_um)


def drawn(route, part="route", stack=None):
    """The route measured as draw puts it in a cell of its own, before the whole cell exists."""
    layout = kdb.Layout()
    layout.dbu = layers.DBU_UM
    canvas = primitives.Canvas(layout, route.name)
    draw(canvas, route)
    return measure(canvas.cell, route, stack, part)


# INDUCTANCE
def inductance(segments, stack=None):
    """Partial self inductance (H) of segments that form one path, each carrying the current forward."""
    if not segments:
        raise LucidbandError("a route with no segments has no inductance")
    for before, after in zip(segments, segments[1:]):
        if tuple(before.end) != tuple(after.start):
            raise LucidbandError(f"segment {before.start} -> {before.end} is followed by {after.start} -> "
                                 f"{after.end}, so they are no single path")

    # partial_inductances accepts only the spiral's own parts, so every segment is passed as part a.
    path = [replace(segment, part="a") for segment in segments]
    return float(spiral.partial_inductances(path, stack).sum())


def in_frame(segments, trans, part):
    """The segments taken through trans, which maps the frame they were measured in to the new one,
    with part set, or kept where part is None.

    For the frame of a spiral placed by the instance transformation t, pass t.inverted().
    """
    if not isinstance(trans, kdb.Trans):
        raise LucidbandError(f"in_frame takes a klayout.db.Trans, not a {type(trans).__name__}")
    moved = []
    for segment in segments:
        start, end = trans * kdb.Point(*segment.start), trans * kdb.Point(*segment.end)
        moved.append(replace(segment, start=(start.x, start.y), end=(end.x, end.y),
                             part=segment.part if part is None else part))
    return tuple(moved)
