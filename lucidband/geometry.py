"""Segments of every spiral: octagonal windings on TopMetal2 with TopMetal1 underpasses.

The layout draws these segments and the model sums their partial inductances, so both see the
same spiral. Coordinates are integers in nm on the 5 nm grid, the spiral centred on (0, 0) with
its pins below it.
"""
import math
from dataclasses import dataclass

from .errors import LucidbandError

GRID = 5                        # nm, the layout grid of every cell
TOP2 = "TopMetal2"
TOP1 = "TopMetal1"
CHAMFER = 2 - math.sqrt(2)      # corner cut of a regular octagon over its half-size
TOPVIA2_STACK = 2000            # square that holds the TopVia2 array at a layer change, nm
WIDE_TOPMETAL2 = 5000           # TM2.bR: above this width, long parallel runs need more space
WIDE_TOPMETAL2_SPACE = 5000
TOPMETAL1_SPACE = 1640          # TM1.b
SPREAD_MARGIN = 10000           # marker beyond the turns or spread pins of a spiral with spread leads


def snap(value):
    return int(round(value / GRID)) * GRID


@dataclass(frozen=True)
class Segment:
    start: tuple
    end: tuple
    width: int
    layer: str
    part: str               # "a", "b" for the windings, "lead_a", "lead_b", "lead_c" for the leads

    @property
    def length(self):
        return math.hypot(self.end[0] - self.start[0], self.end[1] - self.start[1])

    @property
    def direction(self):
        dx, dy = self.end[0] - self.start[0], self.end[1] - self.start[1]
        return (dx > 0) - (dx < 0), (dy > 0) - (dy < 0)


@dataclass(frozen=True)
class Via:
    centre: tuple
    size: int


@dataclass(frozen=True)
class Path:
    """A drawn run of one metal; its ends are extended by half a width where it meets a via."""
    points: tuple
    width: int
    layer: str
    part: str


def check_trace(spiral):
    """Rules every spiral shares: sizes on the grid, and the TopMetal2 wide-line space."""
    for name in ("outer", "width", "space", "lead"):
        value = getattr(spiral, name)
        if value <= 0 or value % GRID:
            raise LucidbandError(f"spiral {name} of {value} nm must be positive and on the {GRID} nm grid")
    if spiral.width % (2 * GRID):
        raise LucidbandError(f"spiral width {spiral.width} nm must be a multiple of {2 * GRID} nm")
    if spiral.width > WIDE_TOPMETAL2 and spiral.space < WIDE_TOPMETAL2_SPACE:
        raise LucidbandError(f"turns {spiral.width / 1000:g} um wide need {WIDE_TOPMETAL2_SPACE / 1000:g} um "
                             f"of space on TopMetal2, not {spiral.space / 1000:g} um (rule TM2.bR)")


class Octagonal:
    """Turn sizes shared by every octagonal spiral."""

    @property
    def pitch(self):
        return self.width + self.space

    def half(self, turn):
        """Half-size of the centreline of a turn, flat to flat."""
        return self.outer // 2 - self.width // 2 - turn * self.pitch

    def chamfer(self, turn):
        return snap(CHAMFER * self.half(turn))

    @property
    def edge(self):
        """Distance from the centre down to the pin edge of the marker."""
        return self.outer // 2 + self.lead

    @property
    def side(self):
        """Distance from the centre to the other three edges of the marker."""
        return self.edge

    def marker(self):
        """The inductor marker as (left, bottom, right, top) about the centre."""
        return -self.side, -self.edge, self.side, self.side


@dataclass(frozen=True)
class Spiral(Octagonal):
    """A tapped octagonal spiral.

    outer      outer edge to outer edge of the first turn, flat to flat (nm)
    width      trace width (nm)
    space      edge-to-edge space between turns (nm)
    quarters   length of the winding in quarter turns, LA end to LB end, a multiple of 4
    tap_q      position of the tap in quarter turns from the LA end
    lead       length of each lead from the outer edge of the spiral to its pin (nm)

    The winding starts on the bottom flat of the outer turn, left of centre, and runs clockwise.
    Each turn steps inward by a 45 degree jog on its bottom flat, and the jogs drift right by
    0.41 pitch per turn so that neighbouring jogs keep the pitch. Quarter mark 4k lies on the
    bottom flat of turn k one width past its jog, then come the middles of its left, top and
    right flats. All three pins sit on the bottom edge of the marker: the kit's deck measures d
    from the marker edges that no pin touches, and it orders the terminals by x, LA, LC, LB.
    """
    outer: int
    width: int
    space: int
    quarters: int
    tap_q: int
    lead: int = 20000

    def check(self):
        check_trace(self)
        if self.quarters < 4 or self.quarters % 4:
            raise LucidbandError(f"a winding of {self.quarters} quarter turns does not end on the bottom flat "
                                 "(4, 8, 12, ... quarters)")
        if not 0 < self.tap_q < self.quarters:
            raise LucidbandError(f"tap at {self.tap_q} quarter turns lies outside the ends (0 to {self.quarters})")
        last = self.turns - 1
        if self.end_x + self.width > self.half(last) - self.chamfer(last):
            raise LucidbandError(f"the inner turn of {2 * self.half(last) / 1000:.1f} um has no flat left for "
                                 "its end beyond the jogs")
        if self.lead < self.least_lead(self.width, self.space):
            raise LucidbandError(f"a lead of {self.lead / 1000:g} um leaves the tap's TopMetal2 pin stub shorter "
                                 f"than the {self.width / 1000:g} um width, which the deck would read as the width")
        columns = sorted([self.start_x, self.tap_x, self.end_x])
        if min(b - a for a, b in zip(columns, columns[1:])) < self.width + TOPMETAL1_SPACE:
            raise LucidbandError("the three leads are closer than the TopMetal1 space")
        return self

    @property
    def turns(self):
        return self.quarters // 4

    @staticmethod
    def least_lead(width, space):
        """Shortest lead that keeps the tap's TopMetal2 stub outside the turns at least a width long."""
        return space + 3 * width // 2

    @property
    def start_x(self):
        return -snap(0.35 * self.half(0))

    def jog_x(self, turn):
        """x where turn leaves its bottom flat for turn + 1."""
        first = self.start_x + snap(math.sqrt(2) * self.pitch) + self.width
        return first + turn * snap((math.sqrt(2) - 1) * self.pitch)

    def turn_start_x(self, turn):
        return self.start_x if turn == 0 else self.jog_x(turn - 1) - self.pitch

    @property
    def end_x(self):
        return self.jog_x(self.turns - 1) + self.width // 2

    def bottom_mark_x(self, turn):
        """Quarter mark 4 turn, one width along the flat from the jog so that a via there clears it."""
        return self.turn_start_x(turn) - self.width

    @property
    def tap_x(self):
        """x of the tap's pin. A tap off the bottom flat comes round the outside to the nearest column
        beside LA that keeps the TopMetal1 space, so that its pin stays clear of the core that stands on
        LB in the stage 1 floorplan."""
        if self.tap_q % 4 == 0:
            return self.bottom_mark_x(self.tap_q // 4)
        return -(-(self.start_x + self.width + TOPMETAL1_SPACE) // GRID) * GRID


# CENTRELINE
def centreline(spiral):
    """Points of the winding centreline from the LA end to the LB end, and the quarter-turn marks."""
    spiral.check()
    points = []
    marks = {}
    for turn in range(spiral.turns):
        h, c = spiral.half(turn), spiral.chamfer(turn)
        begin = spiral.turn_start_x(turn)
        marks.update({4 * turn: (spiral.bottom_mark_x(turn), -h), 4 * turn + 1: (-h, 0), 4 * turn + 2: (0, h),
                      4 * turn + 3: (h, 0)})
        points += [(begin, -h), (-h + c, -h), (-h, -h + c), (-h, 0), (-h, h - c), (-h + c, h), (0, h),
                   (h - c, h), (h, h - c), (h, 0), (h, -h + c), (h - c, -h)]
        if turn + 1 < spiral.turns:
            jog = spiral.jog_x(turn)
            points += [(jog, -h), (jog - spiral.pitch, -h + spiral.pitch)]
        else:
            points.append((spiral.end_x, -h))
    marks[spiral.quarters] = points[-1]
    return [point for index, point in enumerate(points) if index == 0 or point != points[index - 1]], marks


def _on_segment(point, start, end):
    (x, y), (x1, y1), (x2, y2) = point, start, end
    cross = (x2 - x1) * (y - y1) - (y2 - y1) * (x - x1)
    return cross == 0 and min(x1, x2) <= x <= max(x1, x2) and min(y1, y2) <= y <= max(y1, y2)


def split_at(points, mark):
    """Split a polyline at a point that lies on it."""
    for index in range(len(points) - 1):
        if _on_segment(mark, points[index], points[index + 1]):
            before = points[:index + 1] + ([mark] if mark != points[index] else [])
            after = ([mark] if mark != points[index + 1] else []) + points[index + 1:]
            return before, after
    raise LucidbandError(f"tap point {mark} is not on the winding")


def polyline_segments(points, width, layer, part):
    return [Segment(points[index], points[index + 1], width, layer, part)
            for index in range(len(points) - 1) if points[index] != points[index + 1]]


# LEADS
def leads(spiral, marks, points):
    """Lead paths from the winding ends and the tap down to the pins on the bottom edge of the marker.

    LA leaves the outer turn and LB runs out under the turns, both on TopMetal1. The tap runs out
    under the turns on TopMetal1 and rises to TopMetal2 just outside, so that its pin is on
    TopMetal2; a tap off the bottom flat comes round the outside on TopMetal2, crossing the other
    leads on another metal.
    """
    edge = spiral.outer // 2 + spiral.lead
    outside = spiral.outer // 2 + spiral.space + spiral.width
    below = -spiral.outer // 2 - spiral.lead // 2
    w = spiral.width
    start, end, tap = points[0], points[-1], marks[spiral.tap_q]
    side = spiral.tap_q % 4
    out_point = {0: (tap[0], -outside), 1: (-outside, 0), 2: (0, outside), 3: (outside, 0)}[side]
    around = {0: [],
              1: [(-outside, below), (spiral.tap_x, below)],
              2: [(outside, outside), (outside, below), (spiral.tap_x, below)],
              3: [(outside, below), (spiral.tap_x, below)]}[side]
    paths = [Path((start, (start[0], -edge)), w, TOP1, "lead_a"),
             Path((end, (end[0], -edge)), w, TOP1, "lead_b"),
             Path((tap, out_point), w, TOP1, "lead_c"),
             Path((out_point, *around, (spiral.tap_x, -edge)), w, TOP2, "lead_c")]
    vias = [Via(start, w), Via(end, w), Via(tap, w), Via(out_point, w)]
    pins = {"LA": (start[0], -edge), "LC": (spiral.tap_x, -edge), "LB": (end[0], -edge)}
    return paths, vias, pins


def tapped(spiral):
    """Segments, drawn paths, layer-change vias and pin points of a tapped spiral."""
    points, marks = centreline(spiral)
    winding_a, winding_b = split_at(points, marks[spiral.tap_q])
    lead_paths, vias, pins = leads(spiral, marks, points)
    if not pins["LA"][0] < pins["LC"][0] < pins["LB"][0]:
        raise LucidbandError(f"tap pin at x = {pins['LC'][0]} nm does not lie between the ends")
    segments = polyline_segments(winding_a, spiral.width, TOP2, "a")
    segments += polyline_segments(winding_b, spiral.width, TOP2, "b")
    for path in lead_paths:
        segments += polyline_segments(path.points, path.width, path.layer, path.part)
    paths = [Path(tuple(points), spiral.width, TOP2, "winding"), *lead_paths]
    return segments, paths, vias, pins


# CENTRE-TAPPED SYMMETRIC SPIRAL
@dataclass(frozen=True)
class Symmetric(Octagonal):
    """A centre-tapped symmetric octagonal spiral of two turns, for a differential load.

    The ends LA and LB sit either side of a gap in the bottom flat of the outer turn. The left half
    climbs the outer turn and crosses to the inner turn at the top on TopMetal2; the right half
    crosses back under it on TopMetal1. The centre tap, at the middle of the inner bottom flat,
    leaves straight down through the gap on TopMetal2. With spread set, LA and LB drop to two widths
    above the pin edge and run sideways below the turns to pins that far either side of the centre, and
    the marker reaches SPREAD_MARGIN beyond the turns or those pins on its other three edges.
    """
    outer: int
    width: int
    space: int
    lead: int = 20000
    spread: int = 0         # x of the LA and LB pins either side of the centre, 0 for straight leads

    def check(self):
        check_trace(self)
        if self.cross + self.width > self.half(1) - self.chamfer(1):
            raise LucidbandError(f"the inner turn of {2 * self.half(1) / 1000:.1f} um is too small for the crossing")
        if self.spread:
            if self.spread % GRID or self.spread <= self.gap + self.width + TOPMETAL1_SPACE:
                raise LucidbandError(f"LA and LB pins {self.spread / 1000:g} um either side of the centre must lie "
                                     f"on the grid and outside the {self.gap / 1000:g} um ends with a width and "
                                     "the TopMetal1 space to spare")
            if self.spread + self.width > self.outer // 2:
                raise LucidbandError(f"LA and LB pins {self.spread / 1000:g} um out come within a width of the "
                                     "turns' outer edge, where the deck would find no free edge to read d from")
            if self.jog_y + self.width // 2 + self.space > -self.outer // 2:
                raise LucidbandError(f"a lead of {self.lead / 1000:g} um leaves no room to carry the pins "
                                     "out below the turns")
        return self

    @property
    def jog_y(self):
        """Height of the run that carries LA and LB out to their pins, two widths above the pin edge."""
        return -self.edge + 2 * self.width

    @property
    def side(self):
        if not self.spread:
            return self.edge
        return max(self.outer // 2, self.spread + self.width // 2) + SPREAD_MARGIN

    @property
    def gap(self):
        """Half-width of the opening between the ends in the outer bottom flat."""
        return snap(1.5 * self.width + self.space)

    @property
    def cross(self):
        """Half-length of the underpass crossing at the top."""
        return snap(self.pitch / 2) + self.width + self.space


def symmetric(spiral):
    """Segments, drawn paths, layer-change vias and pin points of a centre-tapped symmetric spiral."""
    spiral.check()
    h0, h1 = spiral.half(0), spiral.half(1)
    c0, c1 = spiral.chamfer(0), spiral.chamfer(1)
    half_pitch, cross, gap, w = spiral.pitch // 2, spiral.cross, spiral.gap, spiral.width
    if spiral.pitch % (2 * GRID):
        raise LucidbandError(f"width plus space of {spiral.pitch} nm must be a multiple of {2 * GRID} nm")

    left = [(-gap, -h0), (-h0 + c0, -h0), (-h0, -h0 + c0), (-h0, h0 - c0), (-h0 + c0, h0), (-half_pitch, h0),
            (half_pitch, h1), (h1 - c1, h1), (h1, h1 - c1), (h1, -h1 + c1), (h1 - c1, -h1), (0, -h1)]
    inner = [(0, -h1), (-h1 + c1, -h1), (-h1, -h1 + c1), (-h1, h1 - c1), (-h1 + c1, h1), (-cross, h1)]
    under = [(-cross, h1), (-half_pitch, h1), (half_pitch, h0), (cross, h0)]
    right = [(cross, h0), (h0 - c0, h0), (h0, h0 - c0), (h0, -h0 + c0), (h0 - c0, -h0), (gap, -h0)]

    edge = spiral.edge
    if spiral.spread:
        out, jog = spiral.spread, spiral.jog_y
        lead_a = ((-gap, -h0), (-gap, jog), (-out, jog), (-out, -edge))
        lead_b = ((gap, -h0), (gap, jog), (out, jog), (out, -edge))
    else:
        out = gap
        lead_a, lead_b = ((-gap, -h0), (-gap, -edge)), ((gap, -h0), (gap, -edge))
    paths = [Path(tuple(left + inner[1:]), w, TOP2, "winding"),
             Path(tuple(under), w, TOP1, "winding"),
             Path(tuple(right), w, TOP2, "winding"),
             Path(lead_a, w, TOP1, "lead_a"),
             Path(lead_b, w, TOP1, "lead_b"),
             Path(((0, -h1), (0, -edge)), w, TOP2, "lead_c")]
    vias = [Via((-gap, -h0), w), Via((gap, -h0), w), Via((-cross, h1), w), Via((cross, h0), w)]
    segments = polyline_segments(left, w, TOP2, "a")
    segments += polyline_segments(inner, w, TOP2, "b")
    segments += polyline_segments(under, w, TOP1, "b")
    segments += polyline_segments(right, w, TOP2, "b")
    for path in paths[3:]:
        segments += polyline_segments(path.points, path.width, path.layer, path.part)
    pins = {"LA": (-out, -edge), "LC": (0, -edge), "LB": (out, -edge)}
    return segments, paths, vias, pins


# ROUTED SPIRAL
@dataclass(frozen=True)
class Routed:
    """A spiral with the routes that leave its pins, as the cell draws them.

    routes holds Segments in the spiral's own frame, pins below, with part route_a, route_b or
    route_c for the path of the pin each route leaves. resistances holds (path, ohm at 27 C, tc1)
    for each routed path. Every other attribute is the spiral's own.
    """
    shape: object
    routes: tuple = ()
    resistances: tuple = ()

    def __getattr__(self, name):
        if name.startswith("__"):
            raise AttributeError(name)
        return getattr(self.shape, name)

    def check(self):
        self.shape.check()
        for segment in self.routes:
            if segment.part not in ("route_a", "route_b", "route_c"):
                raise LucidbandError(f"route segment {segment.start} -> {segment.end} has part {segment.part!r}")
        return self


def base(shape):
    """The spiral without its routes."""
    return shape.shape if isinstance(shape, Routed) else shape
