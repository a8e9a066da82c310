import math
import numbers
from dataclasses import dataclass, replace

import numpy as np
from scipy.constants import mu_0
from scipy.optimize import brentq

# KIT
MIN_WIDTH_UM = 2.0
MIN_SPACE_UM = 2.1
DRAW_GRID_UM = 0.01  # d and w of inductor2 are drawn on this grid
KIT_GRID_UM = 0.005  # the grid that the PCell snaps its own values to
KIT_EPSILON = 0.001  # rounding allowance of the PCell's snapping, in grid steps
PIN_Y_UM = -1.0  # lower end of the PCell's leads, where outside leads start
BASE_Y_UM = 30.0  # lower edge of the outer turn above that end

# Heights above the substrate from the kit's BEOL stack for the KLayout 2.5D view
# (TopMetal1 6.43 to 8.43 um, TopMetal2 11.23 to 14.23 um). The ITF stack puts both
# 0.4 um higher, because it counts from the bottom of the trench; L depends only on
# their distance, and hootir.capacitance takes its heights from the ITF stack.
LAYERS = {  # centre height and thickness, um
    "TopMetal2": (12.73, 3.0),
    "TopMetal1": (7.43, 2.0),
}

# Magic extraction rules of the kit, default style, topmetal2->subs and topmetal1->subs
AREA_CAP_F_UM2 = {"TopMetal2": 3.233e-18, "TopMetal1": 5.649e-18}
FRINGE_CAP_F_UM = {"TopMetal2": 31.175e-18, "TopMetal1": 37.383e-18}

# SG13G2 process specification, section 2.13 (TC1RSTM2); it gives no TC2
TOPMETAL2_TC1 = 3800e-6  # 1/K
REFERENCE_C = 27.0

# Octagonal coefficients of the current-sheet expression
SHEET_C1, SHEET_C2, SHEET_C3, SHEET_C4 = 1.07, 2.29, 0.0, 0.19

# Filaments of a rectangular segment; 6 lanes across the width and 2 through
# the thickness hold L of the 5 nH spiral within 0.05 % of a 12 x 4 split.
WIDTH_LANES = 6
THICKNESS_LANES = 2
RECTANGLE_GMD = 0.2235  # times (w + t)
ROUND_GMD = math.exp(-0.25)  # times the radius, with the internal inductance
ROUND_AMD = 128 / (45 * math.pi)  # times the radius
PARALLEL_SIN2 = 1e-10  # below this sin^2 two filaments are taken as parallel
JOIN_UM = 1e-6  # ends closer than this in x and y are one joint

# Opening search
INNER_LIMIT_UM = 300.0
TURN_CHOICES = (1, 2, 3, 4, 5)
DESIGN_TOLERANCE = 1e-3  # relative, on L by the sum
DESIGN_STEPS = 6

# Loss at the band
Q_DEFAULT = 10.0
F_DEFAULT_HZ = 5.25e9


class InductorError(Exception):
    """A spiral, lead or wanted value that the inductor2 model cannot take."""


# CHECKS

def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise InductorError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise InductorError(f"{name} must be a finite number, got {value!r}")
    return value


def _positive(name, value):
    value = _real(name, value)
    if value <= 0:
        raise InductorError(f"{name} must be greater than 0, got {value:g}")
    return value


def _turns(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise InductorError(f"turns must be a positive integer, got {value!r}")
    return int(value)


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise InductorError(f"{name} must be a positive integer, got {value!r}")
    return int(value)


def _checked(segment_list, name):
    if isinstance(segment_list, Segment) or not hasattr(segment_list, "__iter__"):
        raise InductorError(f"{name} must be a sequence of Segment, got {segment_list!r}")
    segment_list = list(segment_list)
    if not segment_list:
        raise InductorError(f"{name} holds no segments")
    for segment in segment_list:
        if not isinstance(segment, Segment):
            raise InductorError(f"{name} must hold Segment only, got {segment!r}")
    return segment_list


# DIAMETERS

def outer_diameter(inner_um, width_um, space_um, turns):
    """Outer diameter, flat to flat, of a spiral whose inner opening is inner_um."""
    inner = _positive("inner_um", inner_um)
    width = _positive("width_um", width_um)
    space = _positive("space_um", space_um)
    turns = _turns(turns)
    return inner + 2 * turns * width + 2 * (turns - 1) * space


def inner_diameter(outer_um, width_um, space_um, turns):
    """Inner opening (the kit's d) of a spiral whose outer diameter is outer_um."""
    outer = _positive("outer_um", outer_um)
    width = _positive("width_um", width_um)
    space = _positive("space_um", space_um)
    turns = _turns(turns)
    inner = outer - 2 * turns * width - 2 * (turns - 1) * space
    if inner <= 0:
        raise InductorError(f"an outer diameter of {outer:g} um leaves no opening "
                            f"for {turns} turns of {width:g} um at {space:g} um")
    return inner


def _grid_fix(value):
    return math.floor(value / KIT_GRID_UM + KIT_EPSILON) * KIT_GRID_UM


def min_inner_um(width_um, space_um, turns):
    """Smallest inner opening that the PCell draws for these turns."""
    width = _positive("width_um", width_um)
    space = _positive("space_um", space_um)
    turns = _turns(turns)
    root2 = math.sqrt(2)
    cross = _grid_fix(width / root2 + space / 2) + _grid_fix(space * 0.4143)
    if turns == 1:
        return _grid_fix((space + 2 * width) * (1 + root2) / 2 + 2 * DRAW_GRID_UM) * 2
    if turns == 2:
        return _grid_fix((cross + 0.02 + width) * 2 * (1 + root2) + 0.01)
    return _grid_fix((cross * 2 + 2 * space + 4 * width) * (1 + root2))


# SPIRAL AND SEGMENTS

@dataclass(frozen=True)
class Spiral:
    """The kit's two-terminal octagonal inductor2; inner_um is its d, flat to flat.

    Values are used as given. The PCell snaps w and d down to 0.01 um and s to
    0.005 um, so values on those grids describe the drawn cell exactly.
    """
    width_um: float
    space_um: float
    inner_um: float
    turns: int

    def __post_init__(self):
        turns = _turns(self.turns)
        width = _real("width_um", self.width_um)
        space = _real("space_um", self.space_um)
        inner = _real("inner_um", self.inner_um)
        if width < MIN_WIDTH_UM:
            raise InductorError(f"width_um must be at least {MIN_WIDTH_UM:g} um "
                                f"(kit minimum), got {width:g}")
        if space < MIN_SPACE_UM:
            raise InductorError(f"space_um must be at least {MIN_SPACE_UM:g} um "
                                f"(kit minimum), got {space:g}")
        least = min_inner_um(width, space, turns)
        if inner < least - 1e-9:
            raise InductorError(f"inner_um {inner:g} um cannot hold {turns} turns of "
                                f"{width:g} um at {space:g} um (the PCell needs at "
                                f"least {least:.3f} um)")
        for name, value in (("width_um", width), ("space_um", space),
                            ("inner_um", inner), ("turns", turns)):
            object.__setattr__(self, name, value)

    @property
    def outer_um(self):
        return outer_diameter(self.inner_um, self.width_um, self.space_um, self.turns)


def _point(name, value):
    if isinstance(value, (str, bytes)) or not hasattr(value, "__len__") or len(value) != 3:
        raise InductorError(f"{name} must be a point (x, y, z) in um, got {value!r}")
    return tuple(_real(f"{name} coordinate", coordinate) for coordinate in value)


@dataclass(frozen=True)
class Segment:
    """A straight piece of the current path, level in z.

    Points are in um with z at the centre of the metal. A round wire
    (section "round") has the diameter width_um and thickness_um alike.
    """
    start: tuple
    end: tuple
    width_um: float
    thickness_um: float
    layer: str = "TopMetal2"
    section: str = "rectangle"

    def __post_init__(self):
        start = _point("start", self.start)
        end = _point("end", self.end)
        width = _positive("width_um", self.width_um)
        thickness = _real("thickness_um", self.thickness_um)
        if thickness < 0:
            raise InductorError(f"thickness_um must not be negative, got {thickness:g}")
        if start[2] != end[2]:
            raise InductorError(f"a segment must be level, got z {start[2]:g} and {end[2]:g} um")
        if math.hypot(end[0] - start[0], end[1] - start[1]) <= JOIN_UM:
            raise InductorError(f"a segment needs a length, got {start} to {end}")
        if not isinstance(self.layer, str):
            raise InductorError(f"layer must be a name, got {self.layer!r}")
        if self.section not in ("rectangle", "round"):
            raise InductorError(f"section must be 'rectangle' or 'round', got {self.section!r}")
        if self.section == "round" and thickness != width:
            raise InductorError(f"a round wire has thickness_um equal to width_um, "
                                f"got {thickness:g} and {width:g}")
        for name, value in (("start", start), ("end", end), ("width_um", width),
                            ("thickness_um", thickness)):
            object.__setattr__(self, name, value)

    @property
    def length_um(self):
        return math.dist(self.start, self.end)


# GEOMETRY OF THE PCELL

def _lead_x(spiral):
    width, space, turns = spiral.width_um, spiral.space_um, spiral.turns
    if turns <= 2:
        return (width + space) / 2
    return _via_x(width, space) + space + 1.5 * width


def _via_x(width, space):
    """Inner end of the turns at the crossovers, x_via of the PCell."""
    grid = DRAW_GRID_UM
    return _grid_fix(width / math.sqrt(2) + space / 2) + _grid_fix(space * 0.4143) + 2 * grid


def pin_points(spiral):
    """Where the PCell's leads end (x, y in um); outside leads start here."""
    x = _lead_x(spiral)
    return {"LA": (-x, PIN_Y_UM), "LB": (x, PIN_Y_UM)}


def _pieces(spiral):
    """Centre-lines of the drawn metal as (layer, points, node, node).

    Points are the centre-lines of the PCell's polygons, whose own points are
    metal edges. Where TopMetal1 lies under a turn for its vias, the square
    belongs to the TopMetal1 piece and the turn stops at its edge.
    """
    width, space, turns = spiral.width_um, spiral.space_um, spiral.turns
    grid = DRAW_GRID_UM
    half = width / 2
    var = 1 + math.sqrt(2)
    corner = _grid_fix(width * 0.4143) + grid  # outer corner offset of a turn
    via_x = _via_x(width, space)
    lead_x = _lead_x(spiral)
    lead_end = lead_x if turns == 1 else lead_x + half
    inner_y = turns * width + (turns - 1) * space + BASE_Y_UM - width

    # Turns, innermost first
    rings = []
    y, opening = inner_y, spiral.inner_um
    for _ in range(turns):
        side = _grid_fix(opening / (2 * var)) * 2
        rings.append((y, opening, side, (opening - side) / 2))
        y -= width + space
        opening += 2 * (space + width + grid)

    def ends(index, right):
        """x of the bottom and top ends of one half turn, as a magnitude."""
        last = index == turns - 1
        if index == 0:
            bottom = lead_end
        elif index % 2 == 0:
            bottom = via_x if right else via_x + width
        elif last:
            bottom = via_x
        else:
            bottom = via_x + width + grid if right else via_x
        if index % 2 == 0:
            top = via_x if (not right or (last and turns % 2)) else via_x + width
        else:
            top = via_x if right else via_x + width
        return bottom, top

    pieces = []
    for index, (y, opening, side, cathetus) in enumerate(rings):
        for right in (True, False):
            sign = 1 if right else -1
            bottom, top = ends(index, right)
            points = [
                (bottom, y + half),
                (side / 2 + corner / 2, y + half),
                ((opening + width) / 2, y + width + cathetus - corner / 2),
                ((opening + width) / 2, y + width + cathetus + side + corner / 2),
                (side / 2 + corner / 2, y + opening + 1.5 * width),
                (top, y + opening + 1.5 * width),
            ]
            name = "R" if right else "L"
            pieces.append(("TopMetal2", [(sign * x, height) for x, height in points],
                           (name, index, "bottom"), (name, index, "top")))

    # Crossovers at the top
    for index in range(0, turns - 1, 2):
        y, opening = rings[index][:2]
        level_a = y + width + opening + half
        level_b = y + 2 * width + space + opening + 2 * grid + half
        pieces.append(("TopMetal2", [(-via_x, level_a), (-(width + space - grid) / 2, level_a),
                                     (half + space / 2 + 2.5 * grid, level_b), (via_x, level_b)],
                       ("L", index, "top"), ("R", index + 1, "top")))
        bend = (width + space + 2 * grid) / 2
        pieces.append(("TopMetal1", [(via_x + width, level_a), (bend, level_a),
                                     (-bend, level_b), (-(via_x + width), level_b)],
                       ("R", index, "top"), ("L", index + 1, "top")))

    # Crossovers at the bottom
    for index in range(2, turns, 2):
        y = rings[index][0]
        level_a = y + half
        level_b = y + 1.5 * width + space
        pieces.append(("TopMetal2", [(via_x, level_a), ((width + space + grid) / 2, level_a),
                                     (-(width + space - grid) / 2, level_b), (-via_x, level_b)],
                       ("R", index, "bottom"), ("L", index - 1, "bottom")))
        pieces.append(("TopMetal1", [(-(via_x + width), level_a),
                                     (-(width + space + grid) / 2, level_a),
                                     ((width + space - grid) / 2, level_b),
                                     (via_x + width + grid, level_b)],
                       ("L", index, "bottom"), ("R", index - 1, "bottom")))

    # Bar that closes the outer turn
    last = turns - 1
    y, opening = rings[last][:2]
    if turns % 2:
        level = y + width + opening + half
        pieces.append(("TopMetal2", [(-via_x, level), (via_x, level)],
                       ("L", last, "top"), ("R", last, "top")))
    else:
        pieces.append(("TopMetal2", [(via_x, y + half), (-via_x, y + half)],
                       ("R", last, "bottom"), ("L", last, "bottom")))

    # Leads to the pins
    layer = "TopMetal2" if turns == 1 else "TopMetal1"
    for pin, sign, name in (("LA", -1, "L"), ("LB", 1, "R")):
        points = [(sign * lead_x, PIN_Y_UM), (sign * lead_x, inner_y + half)]
        if turns > 1:
            points.append((sign * lead_end, inner_y + half))
        pieces.append((layer, points, ("pin", pin), (name, 0, "bottom")))
    return pieces


def _walk(pieces):
    """Pieces in the order of the current from LA to LB, each turned to suit."""
    unused = list(pieces)
    node = ("pin", "LA")
    path = []
    while node != ("pin", "LB"):
        for piece in unused:
            layer, points, first, second = piece
            if node in (first, second):
                break
        else:
            raise InductorError(f"the drawn path breaks off at {node}")
        unused.remove(piece)
        if node == second:
            points, first, second = points[::-1], second, first
        path.append((layer, points))
        node = second
    if unused:
        raise InductorError(f"{len(unused)} drawn pieces are not on the path from LA to LB")
    return path


def _collinear(first, second):
    if first.layer != second.layer or first.width_um != second.width_um:
        return False
    if first.thickness_um != second.thickness_um or first.section != second.section:
        return False
    if math.dist(first.end, second.start) > JOIN_UM:
        return False
    ax, ay = first.end[0] - first.start[0], first.end[1] - first.start[1]
    bx, by = second.end[0] - second.start[0], second.end[1] - second.start[1]
    return abs(ax * by - ay * bx) <= 1e-9 * math.hypot(ax, ay) * math.hypot(bx, by) \
        and ax * bx + ay * by > 0


def _merge(pieces):
    merged = []
    for segment in pieces:
        if merged and _collinear(merged[-1], segment):
            segment = replace(merged.pop(), end=segment.end)
        merged.append(segment)
    return merged


def _chain(pin, remaining):
    chain = []
    point = pin
    while True:
        for segment in remaining:
            if math.dist(segment.start[:2], point) <= JOIN_UM:
                break
        else:
            return chain
        remaining.remove(segment)
        chain.append(segment)
        point = segment.end[:2]


def segments(spiral, leads=()):
    """Straight segments of the current path from LA to LB.

    Every side of every turn, the crossovers with their TopMetal1 underpasses
    and the PCell's leads. Segments in leads run from the pins outward, each
    one starting where the last ended (see pin_points); those at LA are turned
    round to carry the current in.
    """
    if not isinstance(spiral, Spiral):
        raise InductorError(f"spiral must be a Spiral, got {spiral!r}")
    if isinstance(leads, Segment) or not hasattr(leads, "__iter__"):
        raise InductorError(f"leads must be a sequence of Segment, got {leads!r}")
    leads = list(leads)
    for lead in leads:
        if not isinstance(lead, Segment):
            raise InductorError(f"leads must hold Segment only, got {lead!r}")

    drawn = []
    for layer, points in _walk(_pieces(spiral)):
        z, thickness = LAYERS[layer]
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if math.hypot(x1 - x0, y1 - y0) > JOIN_UM:
                drawn.append(Segment((x0, y0, z), (x1, y1, z), spiral.width_um,
                                     thickness, layer))
    drawn = _merge(drawn)

    pins = pin_points(spiral)
    remaining = list(leads)
    inward = _chain(pins["LA"], remaining)
    outward = _chain(pins["LB"], remaining)
    if remaining:
        raise InductorError(f"lead segment from {remaining[0].start} does not continue "
                            f"a chain from pin LA {pins['LA']} or LB {pins['LB']}")
    inward = [replace(segment, start=segment.end, end=segment.start)
              for segment in reversed(inward)]
    return inward + drawn + outward


def turn_segments(spiral):
    """Segments of the turns alone, on TopMetal2, without crossovers, underpasses and
    leads. The bar that closes the outer turn counts as part of that turn."""
    if not isinstance(spiral, Spiral):
        raise InductorError(f"spiral must be a Spiral, got {spiral!r}")
    z, thickness = LAYERS["TopMetal2"]
    found = []
    for layer, points, first, second in _pieces(spiral):
        if layer != "TopMetal2" or first[0] == "pin" or first[1] != second[1]:
            continue
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if math.hypot(x1 - x0, y1 - y0) > JOIN_UM:
                found.append(Segment((x0, y0, z), (x1, y1, z), spiral.width_um, thickness,
                                     layer))
    return _merge(found)


def metal_area(segment_list):
    """Sum of length x width of the segments on each layer, um2."""
    areas = {}
    for segment in _checked(segment_list, "segments"):
        areas[segment.layer] = areas.get(segment.layer, 0.0) \
            + segment.length_um * segment.width_um
    return areas


def _outline(segment):
    """Corners of a segment's footprint in x and y."""
    (x0, y0, _), (x1, y1, _) = segment.start, segment.end
    length = math.hypot(x1 - x0, y1 - y0)
    nx, ny = -(y1 - y0) / length * segment.width_um / 2, (x1 - x0) / length * segment.width_um / 2
    return [(x0 + nx, y0 + ny), (x1 + nx, y1 + ny), (x1 - nx, y1 - ny), (x0 - nx, y0 - ny)]


def bounding_box(segment_list):
    """(left, bottom, right, top) in um of the footprints of the segments."""
    corners = [point for segment in _checked(segment_list, "segments")
               for point in _outline(segment)]
    xs, ys = [x for x, _ in corners], [y for _, y in corners]
    return min(xs), min(ys), max(xs), max(ys)


# FILAMENTS

def _filaments(segment_list):
    """Start, direction, length, weight and owner of every filament.

    Lanes across the width end on the bisector of each joint, so that they turn
    a corner without a gap or an overlap.
    """
    count = len(segment_list)
    start = np.array([segment.start for segment in segment_list])
    end = np.array([segment.end for segment in segment_list])
    length = np.linalg.norm(end - start, axis=1)
    direction = (end - start) / length[:, None]
    normal = np.stack([-direction[:, 1], direction[:, 0], np.zeros(count)], axis=1)

    # Bend at each joint, positive to the left
    half_tan_start = np.zeros(count)
    half_tan_end = np.zeros(count)
    for k in range(count - 1):
        if np.hypot(*(end[k, :2] - start[k + 1, :2])) > JOIN_UM:
            continue
        a, b = direction[k], direction[k + 1]
        bend = math.atan2(a[0] * b[1] - a[1] * b[0], a[0] * b[0] + a[1] * b[1])
        if abs(bend) >= math.radians(135):
            raise InductorError(f"the path folds back by {math.degrees(bend):.0f} degrees "
                                f"at {tuple(end[k])}")
        half_tan_end[k] = half_tan_start[k + 1] = math.tan(bend / 2)

    points, directions, lengths, weights, owners = [], [], [], [], []
    for k, segment in enumerate(segment_list):
        if segment.section == "round":
            across, through = np.zeros(1), np.zeros(1)
        else:
            lanes = WIDTH_LANES
            layers = THICKNESS_LANES if segment.thickness_um > 0 else 1
            across = ((np.arange(lanes) + 0.5) / lanes - 0.5) * segment.width_um
            through = ((np.arange(layers) + 0.5) / layers - 0.5) * segment.thickness_um
        u = np.repeat(across, len(through))
        v = np.tile(through, len(across))
        lane_start = (start[k] + u[:, None] * normal[k] + v[:, None] * np.array([0, 0, 1.0])
                      + (u * half_tan_start[k])[:, None] * direction[k])
        lane_length = length[k] - u * half_tan_start[k] - u * half_tan_end[k]
        if np.any(lane_length <= 0):
            raise InductorError(f"segment from {segment.start} is too short for its "
                                f"width at its corners")
        points.append(lane_start)
        directions.append(np.repeat(direction[k][None, :], len(u), axis=0))
        lengths.append(lane_length)
        weights.append(np.full(len(u), 1.0 / len(u)))
        owners.append(np.full(len(u), k))
    return (np.concatenate(points), np.concatenate(directions), np.concatenate(lengths),
            np.concatenate(weights), np.concatenate(owners))


def _x_log_x(x):
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(x > 0, x * np.log(np.where(x > 0, x, 1.0)), 0.0)


def _parallel(p, a, la, q, b, lb, sign):
    """Neumann double integral of 1/R for parallel filaments, um."""
    offset = q - p
    near = np.sum(offset * a, axis=1)
    far = near + lb * sign
    low, high = np.minimum(near, far), np.maximum(near, far)
    across_near = np.linalg.norm(offset - near[:, None] * a, axis=1)
    far_point = offset + (lb * sign)[:, None] * a
    across_far = np.linalg.norm(far_point - far[:, None] * a, axis=1)
    distance = (across_near + across_far) / 2

    spans = (la - low, la - high, -low, -high)
    signs = (1, -1, -1, 1)
    # On one line the ln(distance) parts cancel, unless the two overlap
    touching = distance < 1e-9
    if np.any(touching & (np.minimum(la, high) - np.maximum(0, low) > 1e-9)):
        raise InductorError("two segments overlap on one line")
    total = np.zeros(len(la))
    spread = np.where(touching, 1.0, distance)
    for span, weight in zip(spans, signs):
        x = np.abs(span)
        wide = x * np.arcsinh(x / spread) - np.sqrt(x * x + distance * distance)
        line = _x_log_x(x) - x
        total += weight * np.where(touching, line, wide)
    return total


def _log_plus(x, rest, radius):
    """ln(x + radius) where radius^2 = x^2 + rest, without cancellation."""
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(x >= 0, np.log(np.abs(x) + radius),
                        np.log(rest) - np.log(radius - x))


def _angled(p, a, la, q, b, lb, cosine):
    """Neumann double integral of 1/R for filaments at an angle, um."""
    sin2 = 1 - cosine * cosine
    sine = np.sqrt(sin2)
    offset = p - q
    along_a = np.sum(a * offset, axis=1)
    along_b = np.sum(b * offset, axis=1)
    foot_a = (cosine * along_b - along_a) / sin2
    foot_b = (along_b - cosine * along_a) / sin2
    gap = offset + foot_a[:, None] * a - foot_b[:, None] * b
    distance = np.linalg.norm(gap, axis=1)

    def primitive(s, t):
        radius = np.sqrt(np.maximum(s * s + t * t - 2 * s * t * cosine + distance ** 2, 0.0))
        with np.errstate(invalid="ignore"):
            first = np.where(s == 0, 0.0, s * _log_plus(t - s * cosine,
                                                         s * s * sin2 + distance ** 2, radius))
            second = np.where(t == 0, 0.0, t * _log_plus(s - t * cosine,
                                                          t * t * sin2 + distance ** 2, radius))
        twist = distance / sine * np.arctan2(s * t * sin2 + distance ** 2 * cosine,
                                             distance * sine * radius)
        return first + second - twist

    s1, s2 = -foot_a, la - foot_a
    t1, t2 = -foot_b, lb - foot_b
    return primitive(s2, t2) - primitive(s1, t2) - primitive(s2, t1) + primitive(s1, t1)


def _mutual(p, a, la, q, b, lb):
    """Mutual inductance of filament pairs, H, with the sign of a . b."""
    cosine = np.clip(np.sum(a * b, axis=1), -1.0, 1.0)
    result = np.zeros(len(cosine))
    parallel = 1 - cosine * cosine < PARALLEL_SIN2
    if np.any(parallel):
        k = parallel
        sign = np.sign(cosine[k])
        result[k] = sign * _parallel(p[k], a[k], la[k], q[k], b[k], lb[k], sign)
    if np.any(~parallel):
        k = ~parallel
        result[k] = cosine[k] * _angled(p[k], a[k], la[k], q[k], b[k], lb[k], cosine[k])
    return mu_0 / (4 * math.pi) * result * 1e-6


def _mean_distance(width, thickness):
    """Mean distance between two points of a width x thickness rectangle."""
    a, b = max(width, thickness), min(width, thickness)
    if b < 1e-3 * a:
        # The closed form cancels badly here, and a / 3 is within 1e-5 of it
        return a / 3
    d = math.hypot(a, b)
    return (a ** 3 / b ** 2 + b ** 3 / a ** 2 + d * (3 - a ** 2 / b ** 2 - b ** 2 / a ** 2)
            + 2.5 * (b ** 2 / a * math.log((a + d) / b) + a ** 2 / b * math.log((b + d) / a))) / 15


def _own(segment):
    """Partial self-inductance of one straight segment, H.

    Greenhouse's form, with the geometric mean distance of the section in the
    logarithm and its arithmetic mean distance as the end term. The end term
    matches what the filaments of two touching segments give, so a straight
    bar keeps its L when it is cut into segments.
    """
    length = segment.length_um
    if segment.section == "round":
        radius = segment.width_um / 2
        gmd, amd = ROUND_GMD * radius, ROUND_AMD * radius
    else:
        gmd = RECTANGLE_GMD * (segment.width_um + segment.thickness_um)
        amd = _mean_distance(segment.width_um, segment.thickness_um)
    value = length * math.asinh(length / gmd) - math.hypot(length, gmd) + amd
    return mu_0 / (2 * math.pi) * value * 1e-6


# INDUCTANCE

def partial_inductance(segment_list):
    """Low-frequency inductance of a path of segments, H, by a partial-inductance sum."""
    segment_list = _checked(segment_list, "segments")
    points, directions, lengths, weights, owners = _filaments(segment_list)
    first, second = np.triu_indices(len(lengths), 1)
    apart = owners[first] != owners[second]
    first, second = first[apart], second[apart]
    mutual = _mutual(points[first], directions[first], lengths[first],
                     points[second], directions[second], lengths[second])
    own = sum(_own(segment) for segment in segment_list)
    return own + 2 * float(np.sum(weights[first] * weights[second] * mutual))


def mutual_inductance(segments_a, segments_b):
    """Mutual inductance of two separate paths, H, positive when their currents agree."""
    segments_a = _checked(segments_a, "segments_a")
    segments_b = _checked(segments_b, "segments_b")
    points_a, directions_a, lengths_a, weights_a, _ = _filaments(segments_a)
    points_b, directions_b, lengths_b, weights_b, _ = _filaments(segments_b)
    first, second = np.meshgrid(np.arange(len(lengths_a)), np.arange(len(lengths_b)),
                                indexing="ij")
    first, second = first.ravel(), second.ravel()
    mutual = _mutual(points_a[first], directions_a[first], lengths_a[first],
                     points_b[second], directions_b[second], lengths_b[second])
    return float(np.sum(weights_a[first] * weights_b[second] * mutual))


def _thick(segment_list, thickness_um):
    if thickness_um is None:
        return segment_list
    thickness = _real("thickness_um", thickness_um)
    if thickness < 0:
        raise InductorError(f"thickness_um must not be negative, got {thickness:g}")
    return [replace(segment, thickness_um=thickness) for segment in segment_list]


def inductance(spiral, leads=(), thickness_um=None):
    """L of the drawn spiral and its leads by the sum, H.

    thickness_um replaces the metal thicknesses (TopMetal2 3 um, TopMetal1
    2 um) of every segment when given.
    """
    return partial_inductance(_thick(segments(spiral, leads), thickness_um))


def current_sheet(spiral):
    """L by the current-sheet expression for an octagonal spiral, H."""
    if not isinstance(spiral, Spiral):
        raise InductorError(f"spiral must be a Spiral, got {spiral!r}")
    inner, outer = spiral.inner_um, spiral.outer_um
    average = (inner + outer) / 2 * 1e-6
    fill = (outer - inner) / (outer + inner)
    return (mu_0 * spiral.turns ** 2 * average * SHEET_C1 / 2
            * (math.log(SHEET_C2 / fill) + SHEET_C3 * fill + SHEET_C4 * fill ** 2))


def _placed(segment_list, offset, rotation):
    cosine = round(math.cos(math.radians(rotation)))
    sine = round(math.sin(math.radians(rotation)))

    def move(point):
        x, y, z = point
        return (cosine * x - sine * y + offset[0], sine * x + cosine * y + offset[1], z)

    return [replace(segment, start=move(segment.start), end=move(segment.end))
            for segment in segment_list]


def coupling(spiral_a, spiral_b, offset_um, rotation_deg=0, leads_a=(), leads_b=(),
             thickness_um=None):
    """Coupling factor M / sqrt(La Lb) of two drawn spirals.

    Spiral b is turned by rotation_deg (a multiple of 90) about its own origin,
    the midpoint of its pins, and then moved by offset_um (dx, dy) from the
    origin of spiral a.
    """
    if isinstance(offset_um, (str, bytes)) or not hasattr(offset_um, "__len__") \
            or len(offset_um) != 2:
        raise InductorError(f"offset_um must be (dx, dy) in um, got {offset_um!r}")
    offset = tuple(_real("offset_um", value) for value in offset_um)
    rotation = _real("rotation_deg", rotation_deg)
    if rotation % 90:
        raise InductorError(f"rotation_deg must be a multiple of 90, got {rotation:g}")

    path_a = _thick(segments(spiral_a, leads_a), thickness_um)
    path_b = _placed(_thick(segments(spiral_b, leads_b), thickness_um), offset, rotation)
    box_a, box_b = bounding_box(path_a), bounding_box(path_b)
    if box_a[0] < box_b[2] and box_b[0] < box_a[2] and box_a[1] < box_b[3] and box_b[1] < box_a[3]:
        raise InductorError(f"the spirals overlap at offset {offset} um")
    mutual = mutual_inductance(path_a, path_b)
    return mutual / math.sqrt(partial_inductance(path_a) * partial_inductance(path_b))


# INVERSE

@dataclass(frozen=True)
class Design:
    spiral: Spiral
    l_sum_h: float  # by the sum, at the rounded opening
    l_sheet_h: float  # by the current-sheet expression
    steps: int  # sums taken by the secant search


def _sheet_opening(l_h, width, space, turns, low, high):
    """Inner opening at which the current-sheet expression gives l_h, within low to high."""
    def excess(inner):
        return current_sheet(Spiral(width, space, inner, turns)) - l_h

    if excess(low) >= 0:
        return low
    if excess(high) <= 0:
        return high
    return brentq(excess, low, high, xtol=1e-6)


def design(l_h, width_um, space_um, turns, max_steps=DESIGN_STEPS):
    """Pick the inner opening that gives l_h by the sum.

    With turns None the fewest of TURN_CHOICES that reach l_h within an
    opening of INNER_LIMIT_UM are taken. The current-sheet expression gives
    the first opening and secant steps on the sum settle it to within
    DESIGN_TOLERANCE of l_h. The opening is then rounded to the 0.01 um grid
    and L is given there.
    """
    target = _positive("l_h", l_h)
    width = _positive("width_um", width_um)
    space = _positive("space_um", space_um)
    max_steps = _count("max_steps", max_steps)

    if turns is None:
        for choice in TURN_CHOICES:
            if min_inner_um(width, space, choice) > INNER_LIMIT_UM:
                continue
            if inductance(Spiral(width, space, INNER_LIMIT_UM, choice)) >= target:
                turns = choice
                break
        else:
            raise InductorError(f"no spiral of {', '.join(map(str, TURN_CHOICES))} turns "
                                f"reaches {target * 1e9:.4g} nH within an inner opening "
                                f"of {INNER_LIMIT_UM:g} um")
    turns = _turns(turns)
    count = f"{turns} turn" if turns == 1 else f"{turns} turns"
    low = min_inner_um(width, space, turns)
    Spiral(width, space, low, turns)  # kit minimums of width and space
    if low > INNER_LIMIT_UM:
        raise InductorError(f"{count} need an inner opening of {low:.3f} um, "
                            f"above the limit of {INNER_LIMIT_UM:g} um")

    inner = _sheet_opening(target, width, space, turns, low, INNER_LIMIT_UM)
    fixed = turns * width + (turns - 1) * space  # average diameter less the opening
    history = []
    for step in range(1, max_steps + 1):
        value = inductance(Spiral(width, space, inner, turns))
        history.append((inner, value))
        if abs(value / target - 1) <= DESIGN_TOLERANCE:
            break
        if len(history) > 1 and history[-1][1] != history[-2][1]:
            (inner_0, value_0), (inner_1, value_1) = history[-2:]
            guess = inner_1 + (target - value_1) * (inner_1 - inner_0) / (value_1 - value_0)
        else:
            guess = (inner + fixed) * target / value - fixed
        if guess >= INNER_LIMIT_UM and inner == INNER_LIMIT_UM:
            raise InductorError(f"{count} give {value * 1e9:.4g} nH at the opening "
                                f"limit of {INNER_LIMIT_UM:g} um, short of "
                                f"{target * 1e9:.4g} nH")
        if guess <= low and inner == low:
            raise InductorError(f"{count} give {value * 1e9:.4g} nH at their "
                                f"smallest opening of {low:.3f} um, above "
                                f"{target * 1e9:.4g} nH")
        inner = min(max(guess, low), INNER_LIMIT_UM)
    else:
        last, value = history[-1]
        raise InductorError(f"the opening for {target * 1e9:.4g} nH did not settle within "
                            f"{DESIGN_TOLERANCE:.1%} in {max_steps} steps (last "
                            f"{last:.3f} um gave {value * 1e9:.4g} nH)")

    rounded = round(inner / DRAW_GRID_UM) * DRAW_GRID_UM
    if rounded < low:
        rounded += DRAW_GRID_UM
    if rounded > INNER_LIMIT_UM:
        rounded -= DRAW_GRID_UM
    spiral = Spiral(width, space, round(rounded, 2), turns)
    return Design(spiral, inductance(spiral), current_sheet(spiral), step)


# LOSS AND CAPACITANCE

def series_resistance(l_h, q=Q_DEFAULT, f_hz=F_DEFAULT_HZ):
    """Series resistance 2 pi f L / Q, ohm."""
    inductance_h = _positive("l_h", l_h)
    quality = _positive("q", q)
    frequency = _positive("f_hz", f_hz)
    return 2 * math.pi * frequency * inductance_h / quality


def resistance_at(r27_ohm, temp_c):
    """A TopMetal2 resistance given at 27 C, taken to temp_c."""
    resistance = _real("r27_ohm", r27_ohm)
    if resistance < 0:
        raise InductorError(f"r27_ohm must not be negative, got {resistance:g}")
    temperature = _real("temp_c", temp_c)
    if temperature < -273.15:
        raise InductorError(f"temp_c must be above absolute zero, got {temperature:g}")
    return resistance * (1 + TOPMETAL2_TC1 * (temperature - REFERENCE_C))


def clip_left(polygon, edge_start, edge_end):
    """Part of a convex polygon left of a directed edge."""
    (x0, y0), (x1, y1) = edge_start, edge_end

    def side(point):
        return (x1 - x0) * (point[1] - y0) - (y1 - y0) * (point[0] - x0)

    kept = []
    for here, there in zip(polygon, polygon[1:] + polygon[:1]):
        inside_here, inside_there = side(here) >= 0, side(there) >= 0
        if inside_here:
            kept.append(here)
        if inside_here != inside_there:
            share = side(here) / (side(here) - side(there))
            kept.append((here[0] + share * (there[0] - here[0]),
                         here[1] + share * (there[1] - here[1])))
    return kept


def _counter_clockwise(polygon):
    area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(polygon, polygon[1:] + polygon[:1]))
    return polygon if area > 0 else polygon[::-1]


def _overlap(first, second):
    """Common area (um2) and the length of first's long edges that lie over second."""
    lower = _counter_clockwise(_outline(second))
    shared = _counter_clockwise(_outline(first))
    for edge_start, edge_end in zip(lower, lower[1:] + lower[:1]):
        if not shared:
            return 0.0, 0.0
        shared = clip_left(shared, edge_start, edge_end)
    if len(shared) < 3:
        return 0.0, 0.0
    area = abs(sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1)
                   in zip(shared, shared[1:] + shared[:1]))) / 2

    covered = 0.0
    corners = _outline(first)
    for edge in ((corners[0], corners[1]), (corners[2], corners[3])):
        low, high = 0.0, 1.0
        (x0, y0), (x1, y1) = edge
        for (a0, b0), (a1, b1) in zip(lower, lower[1:] + lower[:1]):
            start_side = (a1 - a0) * (y0 - b0) - (b1 - b0) * (x0 - a0)
            end_side = (a1 - a0) * (y1 - b0) - (b1 - b0) * (x1 - a0)
            if start_side < 0 and end_side < 0:
                low, high = 1.0, 0.0
                break
            if start_side < 0 or end_side < 0:
                share = start_side / (start_side - end_side)
                if start_side < 0:
                    low = max(low, share)
                else:
                    high = min(high, share)
        covered += max(0.0, high - low) * math.dist(*edge)
    return area, covered


def oxide_capacitance(spiral, leads=(), fringe=True):
    """Capacitance of the spiral's metal to the substrate, F, at Magic's rates.

    Each layer counts its area and, with fringe, its perimeter. Where
    TopMetal2 crosses over TopMetal1 it faces TopMetal1, not the substrate,
    so that area and those edges are left out, as Magic does. The model splits
    the total between the two ends.
    """
    path = segments(spiral, leads)
    for segment in path:
        if segment.layer not in AREA_CAP_F_UM2:
            raise InductorError(f"no substrate capacitance is known for layer {segment.layer!r}")

    total = 0.0
    for segment in path:
        total += segment.length_um * segment.width_um * AREA_CAP_F_UM2[segment.layer]
        if fringe:
            total += 2 * segment.length_um * FRINGE_CAP_F_UM[segment.layer]

    # End edges of each run on one layer
    if fringe:
        for index, segment in enumerate(path):
            for other in (index - 1, index + 1):
                if not 0 <= other < len(path):
                    total += segment.width_um * FRINGE_CAP_F_UM[segment.layer]
                elif path[other].layer != segment.layer and path[other].start[2] > segment.start[2]:
                    # The lower metal's end under a via sees the substrate, the upper one's does not
                    total += segment.width_um * FRINGE_CAP_F_UM[segment.layer]

    # TopMetal2 over TopMetal1
    upper = [segment for segment in path if segment.layer == "TopMetal2"]
    lower = [segment for segment in path if segment.layer == "TopMetal1"]
    for top in upper:
        for bottom in lower:
            area, edges = _overlap(top, bottom)
            total -= area * AREA_CAP_F_UM2["TopMetal2"]
            if fringe:
                total -= edges * FRINGE_CAP_F_UM["TopMetal2"]
    return total
