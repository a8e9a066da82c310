import math
import numbers
from dataclasses import dataclass

import numpy as np
from scipy.constants import c as SPEED_OF_LIGHT
from scipy.constants import epsilon_0 as EPSILON_0
from scipy.constants import physical_constants

from hootir import inductor
from hootir.stack import StackError

UM = 1e-6
ETA_0 = physical_constants["characteristic impedance of vacuum"][0]
TOLERANCE_UM = 1e-6  # a panel centre this close to another solid of the net is inside it
GRADE = 1.0  # an interface cell is split while it lies closer to the metal than its size
MARGIN = 2.0  # interfaces reach this many times their height beyond the metal
ITERATION_TOLERANCE = 1e-4  # of FastCap2's GMRES
EXPANSION_ORDER = 4
# The metal and its image are mirrors, so their own terms agree once GMRES has
# settled, up to the cube partition, which is not symmetric about the ground plane.
# fastcap2 does not say when it stops short, so a difference above this voids the solve.
ASYMMETRY_LIMIT = 1e-2


class CapacitanceError(Exception):
    """A mesh or a solve that cannot give the capacitance of a spiral."""


# MESH

@dataclass(frozen=True)
class Mesh:
    """Panel counts. Along, across and through each solid; plane is the least number
    of coarse cells a side of each dielectric interface, which are split near the
    metal down to the least conductor width over across."""
    along: int = 16
    across: int = 4
    through: int = 2
    plane: int = 64

    def __post_init__(self):
        for name in ("along", "across", "through", "plane"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
                raise CapacitanceError(f"mesh count {name} must be a positive integer, "
                                       f"got {value!r}")

    def doubled(self):
        return Mesh(2 * self.along, 2 * self.across, 2 * self.through, 2 * self.plane)

    def as_dict(self):
        return {"along": self.along, "across": self.across, "through": self.through,
                "plane": self.plane}


def _graded(count):
    """count cells on 0 to 1, finer towards both ends, where the charge crowds."""
    return (1 - np.cos(np.pi * np.arange(count + 1) / count)) / 2


@dataclass(frozen=True)
class Solid:
    """A prism over a convex quadrilateral footprint.

    The corners run start-left, end-left, end-right, start-right, so that sides 0
    and 2 of the footprint run along the solid and sides 1 and 3 across it.
    """
    corners: tuple  # four (x, y), um
    bottom_um: float
    top_um: float
    along: int
    across: int
    through: int


def _solid_arrays(solids):
    corners = np.array([solid.corners for solid in solids], dtype=float)
    low = np.array([solid.bottom_um for solid in solids])
    high = np.array([solid.top_um for solid in solids])
    return corners, low, high


def _inside_footprints(points, corners):
    """(points, solids) array: the point lies in the footprint, edges included.

    Footprints are convex and turn either way, so the point must lie on one side
    of all four edges."""
    start = corners[None, :, :, :]
    end = np.roll(corners, -1, axis=1)[None, :, :, :]
    p = points[:, None, None, :]
    cross = ((end[..., 0] - start[..., 0]) * (p[..., 1] - start[..., 1])
             - (end[..., 1] - start[..., 1]) * (p[..., 0] - start[..., 0]))
    # A mitre can close one end of a short segment to a point, leaving a triangle
    lengths = np.maximum(np.hypot(end[..., 0] - start[..., 0], end[..., 1] - start[..., 1]),
                         1e-12)
    side = cross / lengths
    return np.all(side >= -TOLERANCE_UM, axis=2) | np.all(side <= TOLERANCE_UM, axis=2)


def _distance_to_footprints(points, corners):
    """Least distance in x and y from each point to any footprint, 0 inside."""
    best = np.full(len(points), np.inf)
    for chunk in range(0, len(points), 4096):
        p = points[chunk:chunk + 4096]
        inside = np.any(_inside_footprints(p, corners), axis=1)
        start = corners.reshape(-1, 2)
        end = np.roll(corners, -1, axis=1).reshape(-1, 2)
        edge = end - start
        span = np.maximum(np.sum(edge * edge, axis=1), 1e-30)
        offset = p[:, None, :] - start[None, :, :]
        share = np.clip(np.sum(offset * edge[None], axis=2) / span[None], 0.0, 1.0)
        nearest = start[None] + share[..., None] * edge[None]
        distance = np.min(np.hypot(*(p[:, None, :] - nearest).transpose(2, 0, 1)), axis=1)
        best[chunk:chunk + 4096] = np.where(inside, 0.0, distance)
    return best


def _face(p00, p10, p11, p01, count_u, count_v, graded_u=True):
    """Quads of a planar face, graded across v and, with graded_u, along u as well, as
    an (n, 4, 3) array."""
    u = _graded(count_u) if graded_u else np.linspace(0.0, 1.0, count_u + 1)
    v = _graded(count_v)
    corners = np.array([p00, p10, p11, p01], dtype=float)
    uu, vv = np.meshgrid(u, v, indexing="ij")
    weights = np.stack([(1 - uu) * (1 - vv), uu * (1 - vv), uu * vv, (1 - uu) * vv], axis=-1)
    grid = weights @ corners  # (count_u + 1, count_v + 1, 3)
    quads = np.stack([grid[:-1, :-1], grid[1:, :-1], grid[1:, 1:], grid[:-1, 1:]], axis=2)
    return quads.reshape(-1, 4, 3)


def _solid_faces(solid):
    """Panels of every face of a solid with each face's outward normal in z (+1 top,
    -1 bottom, 0 sides)."""
    (a, b, c, d) = [np.array(corner, dtype=float) for corner in solid.corners]
    low, high = solid.bottom_um, solid.top_um

    def at(point, z):
        return (point[0], point[1], z)

    # Along a solid the panels are even: its ends mostly join the next solid, and
    # even panels keep the largest one short for the cube partition
    faces = [
        (_face(at(a, high), at(b, high), at(c, high), at(d, high), solid.along, solid.across,
               False), 1),
        (_face(at(a, low), at(b, low), at(c, low), at(d, low), solid.along, solid.across,
               False), -1),
        (_face(at(a, low), at(b, low), at(b, high), at(a, high), solid.along, solid.through,
               False), 0),
        (_face(at(d, low), at(c, low), at(c, high), at(d, high), solid.along, solid.through,
               False), 0),
        (_face(at(a, low), at(d, low), at(d, high), at(a, high), solid.across, solid.through), 0),
        (_face(at(b, low), at(c, low), at(c, high), at(b, high), solid.across, solid.through), 0),
    ]
    return faces


def conductor_panels(solids):
    """Panels of the outer surface of a net of solids, and the z sense of each.

    A panel whose centre lies inside or on another solid of the net is inside the
    metal (a joint, a via landing) and is left out."""
    corners, low, high = _solid_arrays(solids)
    panels, senses = [], []
    for index, solid in enumerate(solids):
        for quads, sense in _solid_faces(solid):
            centres = quads.mean(axis=1)
            others = np.arange(len(solids)) != index
            within = _inside_footprints(centres[:, :2], corners[others])
            within &= (centres[:, None, 2] >= low[None, others] - TOLERANCE_UM)
            within &= (centres[:, None, 2] <= high[None, others] + TOLERANCE_UM)
            keep = ~np.any(within, axis=1)
            panels.append(quads[keep])
            senses.append(np.full(int(np.sum(keep)), sense))
    return np.concatenate(panels), np.concatenate(senses)


# SOLIDS OF A SPIRAL

def _bend_tangents(run):
    """Half-angle tangents of the bends at the start and end of each segment of a run."""
    count = len(run)
    start = np.zeros(count)
    end = np.zeros(count)
    for k in range(count - 1):
        first, second = run[k], run[k + 1]
        if math.dist(first.end[:2], second.start[:2]) > inductor.JOIN_UM:
            continue
        ax, ay = first.end[0] - first.start[0], first.end[1] - first.start[1]
        bx, by = second.end[0] - second.start[0], second.end[1] - second.start[1]
        bend = math.atan2(ax * by - ay * bx, ax * bx + ay * by)
        if abs(bend) >= math.radians(135):
            raise CapacitanceError(f"the path folds back by {math.degrees(bend):.0f} degrees "
                                   f"at {first.end}")
        end[k] = start[k + 1] = math.tan(bend / 2)
    return start, end


def _footprint(segment, start_tangent, end_tangent):
    (x0, y0, _), (x1, y1, _) = segment.start, segment.end
    length = math.hypot(x1 - x0, y1 - y0)
    ax, ay = (x1 - x0) / length, (y1 - y0) / length
    nx, ny = -ay, ax
    half = segment.width_um / 2

    def point(lateral, along):
        return (x0 + lateral * nx + along * ax, y0 + lateral * ny + along * ay)

    corners = [point(half, half * start_tangent), point(half, length - half * end_tangent),
               point(-half, length + half * end_tangent), point(-half, -half * start_tangent)]
    # A piece shorter than its mitres on one side ends in a point where its end lines
    # cross; the neighbour's footprint covers the rest
    for first, second, other_first, other_second in ((0, 1, 3, 2), (3, 2, 0, 1)):
        (px, py), (qx, qy) = corners[first], corners[second]
        if (qx - px) * ax + (qy - py) * ay >= 0:
            continue
        crossing = _crossing(corners[first], corners[other_first], corners[second],
                             corners[other_second])
        if crossing is None:
            raise CapacitanceError(f"segment from {segment.start} is too short for its width "
                                   f"at its corners")
        corners[first] = corners[second] = crossing
    if (corners[1][0] - corners[0][0]) * ax + (corners[1][1] - corners[0][1]) * ay < 0 or \
            (corners[2][0] - corners[3][0]) * ax + (corners[2][1] - corners[3][1]) * ay < 0:
        raise CapacitanceError(f"segment from {segment.start} is too short for its width at "
                               f"its corners")
    return tuple(corners)


def _crossing(a, b, c, d):
    """Where the line through a and b crosses the line through c and d; None if parallel."""
    (ax, ay), (bx, by), (cx, cy), (dx, dy) = a, b, c, d
    denominator = (bx - ax) * (dy - cy) - (by - ay) * (dx - cx)
    if abs(denominator) < 1e-12:
        return None
    share = ((cx - ax) * (dy - cy) - (cy - ay) * (dx - cx)) / denominator
    return (ax + share * (bx - ax), ay + share * (by - ay))


def _square(joint, segment, away):
    """The w by w square of a via landing, from the joint along the segment, forward
    (away = 1) or backward (away = -1)."""
    (x0, y0, _), (x1, y1, _) = segment.start, segment.end
    length = math.hypot(x1 - x0, y1 - y0)
    ax, ay = away * (x1 - x0) / length, away * (y1 - y0) / length
    nx, ny = -ay, ax
    half, width = segment.width_um / 2, segment.width_um
    x, y = joint
    return ((x + half * nx, y + half * ny), (x + half * nx + width * ax, y + half * ny + width * ay),
            (x - half * nx + width * ax, y - half * ny + width * ay), (x - half * nx, y - half * ny))


def spiral_solids(segment_list, stack, mesh):
    """The solids of a path of segments at the stack's heights.

    Joints on one layer are mitred. Where the path changes layer, a via column
    stands on the w by w landing of the lower metal next to the joint and is capped
    by a pad of the upper metal, as the PCell draws its via squares."""
    segment_list = list(segment_list)
    if not segment_list:
        raise CapacitanceError("no segments to mesh")
    levels = {}
    for segment in segment_list:
        if segment.layer not in levels:
            try:
                levels[segment.layer] = stack.conductor(segment.layer)
            except StackError as error:
                raise CapacitanceError(str(error)) from None

    # Runs on one layer
    runs, current = [], [segment_list[0]]
    for segment in segment_list[1:]:
        if segment.layer == current[-1].layer:
            current.append(segment)
        else:
            runs.append(current)
            current = [segment]
    runs.append(current)

    solids = []
    for run in runs:
        start_tangents, end_tangents = _bend_tangents(run)
        level = levels[run[0].layer]
        for segment, start_tangent, end_tangent in zip(run, start_tangents, end_tangents):
            solids.append(Solid(_footprint(segment, start_tangent, end_tangent),
                                level.bottom_um, level.top_um,
                                mesh.along, mesh.across, mesh.through))

    for before, after in zip(runs, runs[1:]):
        first, second = before[-1], after[0]
        if math.dist(first.end[:2], second.start[:2]) > inductor.JOIN_UM:
            continue
        joint = first.end[:2]
        if levels[first.layer].top_um < levels[second.layer].top_um:
            lower, upper, square = first, second, _square(joint, first, -1)
        else:
            lower, upper, square = second, first, _square(joint, second, 1)
        low, high = levels[lower.layer], levels[upper.layer]
        if low.top_um < high.bottom_um:
            solids.append(Solid(square, low.top_um, high.bottom_um, mesh.across, mesh.across,
                                mesh.through))
        solids.append(Solid(square, high.bottom_um, high.top_um, mesh.across, mesh.across,
                            mesh.through))
    return solids


# DIELECTRIC INTERFACES

def interface_cells(solids, height_um, finest_um, mesh, holes):
    """Cells of a dielectric interface at height_um, as polygons in x and y (um).

    A coarse grid of at least mesh.plane cells a side reaches MARGIN times the height
    beyond the metal, and a cell is split in four while it lies closer to the metal
    than its size and is larger than finest_um. With holes, the tops of the solids
    that end at this height are cut out: that is metal."""
    corners, low, high = _solid_arrays(solids)
    top = float(np.max(high))
    lowest = corners.reshape(-1, 2).min(axis=0)
    highest = corners.reshape(-1, 2).max(axis=0)
    middle = (lowest + highest) / 2
    half = float(np.max(highest - lowest)) / 2 + MARGIN * height_um
    # The coarse cell is finest_um times a power of two, so that the cells next to the
    # metal come out at finest_um for every spiral of a family
    size = finest_um * 2 ** max(0, math.floor(math.log2(2 * half / mesh.plane / finest_um)))
    count = math.ceil(2 * half / size - 1e-9)
    steps = (np.arange(count) + 0.5 - count / 2) * size
    grid_x, grid_y = np.meshgrid(steps + middle[0], steps + middle[1], indexing="ij")
    centres = np.stack([grid_x.ravel(), grid_y.ravel()], axis=1)
    rise = max(height_um - top, 0.0)

    done, done_sizes = [], []
    while len(centres):
        gap = _distance_to_footprints(centres, corners)
        distance = np.hypot(np.maximum(gap - size / math.sqrt(2), 0.0), rise)
        split = (distance < GRADE * size) & (size / 2 >= finest_um * (1 - 1e-9))
        done.append(centres[~split])
        done_sizes.append(np.full(int(np.sum(~split)), size))
        quarter = size / 4
        centres = np.concatenate([centres[split] + offset for offset in
                                  ((-quarter, -quarter), (quarter, -quarter),
                                   (quarter, quarter), (-quarter, quarter))])
        size /= 2
    centres = np.concatenate(done)
    sizes = np.concatenate(done_sizes)
    squares = [np.array([(x - size / 2, y - size / 2), (x + size / 2, y - size / 2),
                         (x + size / 2, y + size / 2), (x - size / 2, y + size / 2)])
               for (x, y), size in zip(centres, sizes)]
    if not holes:
        return squares
    capped = corners[np.abs(high - height_um) <= TOLERANCE_UM]
    if not len(capped):
        return squares

    # Cut the metal out of the cells that reach it, so that no interface panel lies
    # on a conductor panel
    near = _distance_to_footprints(centres, capped) < sizes / math.sqrt(2) + TOLERANCE_UM
    cells = []
    for square, close in zip(squares, near):
        if not close:
            cells.append(square)
            continue
        pieces = [square]
        for footprint in capped:
            pieces = [rest for piece in pieces for rest in _subtract(piece, footprint)]
        cells += pieces
    return cells


def _area(polygon):
    x, y = polygon[:, 0], polygon[:, 1]
    return 0.5 * float(np.sum(x * np.roll(y, -1) - np.roll(x, -1) * y))


def _keep_left(polygon, start, end):
    """Part of a convex polygon on the left of the line from start to end, or None."""
    kept = inductor.clip_left([tuple(point) for point in polygon], tuple(start), tuple(end))
    return np.array(kept) if len(kept) >= 3 else None


def _sliver(polygon):
    """A polygon narrower than TOLERANCE_UM, by twice its area over its perimeter."""
    perimeter = float(np.sum(np.linalg.norm(np.roll(polygon, -1, axis=0) - polygon, axis=1)))
    return 2 * abs(_area(polygon)) <= TOLERANCE_UM * perimeter


def _subtract(piece, footprint):
    """Convex pieces of a convex polygon outside a convex footprint, without slivers."""
    footprint = np.asarray(footprint, dtype=float)
    if _area(footprint) < 0:
        footprint = footprint[::-1]
    edges = [(footprint[k], footprint[(k + 1) % len(footprint)]) for k in range(len(footprint))]
    edges = [(start, end) for start, end in edges if np.hypot(*(end - start)) > TOLERANCE_UM]

    # A piece wholly outside one edge does not meet the footprint
    for start, end in edges:
        sides = ((end[0] - start[0]) * (piece[:, 1] - start[1])
                 - (end[1] - start[1]) * (piece[:, 0] - start[0]))
        if np.all(sides <= TOLERANCE_UM * np.hypot(*(end - start))):
            return [piece]

    rest, pieces = piece, []
    for start, end in edges:
        outside = _keep_left(rest, end, start)
        if outside is not None and not _sliver(outside):
            pieces.append(outside)
        rest = _keep_left(rest, start, end)
        if rest is None or _sliver(rest):
            return pieces
    return pieces  # what is left lies inside the footprint


def _cell_shapes(cells, height_um):
    """Panels of interface cells at height_um: quads and triangles, larger polygons as
    fans of triangles."""
    shapes = []
    for cell in cells:
        points = np.column_stack([cell, np.full(len(cell), height_um)])
        if len(points) <= 4:
            shapes.append(points)
        else:
            shapes += [points[[0, k, k + 1]] for k in range(1, len(points) - 1)]
    return shapes


# SOLVE

@dataclass(frozen=True)
class Result:
    capacitance_f: float  # to the ground plane
    conductor_panels: int  # of the metal, without its image
    interface_panels: int  # of the interfaces, without their images
    depth: int  # of FastCap2's cube partition
    asymmetry: float  # relative difference of the metal's and the image's own terms
    permittivity_below: float
    interfaces: tuple  # (height um, permittivity below, permittivity above)


def _shapes(quads):
    """Quads, with corners that coincide merged: a quad with two equal corners is a
    triangle, and one with less is no panel."""
    shapes = []
    for quad in quads:
        points = [quad[0]]
        for point in quad[1:]:
            if np.linalg.norm(point - points[-1]) > TOLERANCE_UM:
                points.append(point)
        if len(points) > 1 and np.linalg.norm(points[-1] - points[0]) <= TOLERANCE_UM:
            points.pop()
        if len(points) >= 3:
            shapes.append(np.array(points))
    return shapes


def partitioning_depth(shapes, top_um):
    """Deepest cube partition whose cubes are at least half the largest panel.

    The cubes divide the largest side of the box around every panel and its image."""
    points = np.concatenate(shapes)
    extent = max(float(np.max(np.ptp(points[:, :2], axis=0))),
                 2 * max(top_um, float(np.max(np.abs(points[:, 2])))))
    largest = max(2 * float(np.max(np.linalg.norm(shape - shape.mean(axis=0), axis=1)))
                  for shape in shapes)
    return max(1, int(math.floor(math.log2(2 * extent / largest))))


def _surface(fastcap2, shapes, sign, name=None):
    surface = fastcap2.Surface(name=name) if name else fastcap2.Surface()
    for shape in shapes:
        points = shape * UM
        points[:, 2] *= sign
        corners = [tuple(float(value) for value in point) for point in points]
        if len(corners) == 4:
            surface.add_quad(*corners)
        else:
            # Surface.add_tri of fastcap2 2.1 hands its three points to _add_quad and
            # fails, so the triangle goes to the core's own _add_tri
            fastcap2.Surface.__mro__[1]._add_tri(surface, *corners)
    return surface


def merged_stack(stack, top_um, oxide_everywhere=False):
    """The series permittivity from the substrate to top_um, the permittivity over the
    top, and the interfaces above it as (height, below, above), where it changes."""
    try:
        below = stack.permittivity_between(0.0, top_um)
        layers = [] if oxide_everywhere else stack.layers_above(top_um)
    except StackError as error:
        raise CapacitanceError(str(error)) from None
    interfaces, under = [], below
    for bottom, _, permittivity in layers:
        if permittivity != under:
            interfaces.append((bottom, under, permittivity))
        under = permittivity
    return below, (layers[0][2] if layers else below), interfaces


def problem_of(segment_list, stack, mesh, oxide_everywhere=False):
    """Panels of a solve: (conductor shapes by permittivity, interfaces as (height, below,
    above, shapes), the merged permittivity, the top of the metal)."""
    if not isinstance(mesh, Mesh):
        raise CapacitanceError(f"mesh must be a Mesh, got {mesh!r}")
    segment_list = list(segment_list)
    solids = spiral_solids(segment_list, stack, mesh)
    top = max(solid.top_um for solid in solids)
    below, over_top, heights = merged_stack(stack, top, oxide_everywhere)

    panels, senses = conductor_panels(solids)
    on_top = (senses == 1) & (np.abs(panels[:, 0, 2] - top) <= TOLERANCE_UM)
    permittivities = np.where(on_top, over_top, below)
    conductors = {float(value): _shapes(panels[permittivities == value])
                  for value in np.unique(permittivities)}

    finest = min(segment.width_um for segment in segment_list) / mesh.across
    interfaces = []
    for height, under, over in heights:
        cells = interface_cells(solids, height, finest, mesh,
                                holes=abs(height - top) <= TOLERANCE_UM)
        interfaces.append((height, under, over, _shapes(_cell_shapes(cells, height))))
    return conductors, interfaces, below, top


def _solve_here(segment_list, stack, mesh, oxide_everywhere):
    import fastcap2

    conductors, interfaces, below, top = problem_of(segment_list, stack, mesh, oxide_everywhere)
    problem = fastcap2.Problem(title="spiral")
    problem.iter_tol = ITERATION_TOLERANCE
    problem.expansion_order = EXPANSION_ORDER
    for name, sign in (("metal", 1), ("image", -1)):
        for permittivity, shapes in conductors.items():
            problem.add(_surface(fastcap2, shapes, sign, name), group="spiral",
                        outside_perm=permittivity)
    for height, under, over, shapes in interfaces:
        for sign in (1, -1):
            problem.add(_surface(fastcap2, shapes, sign), kind=problem.DIELEC,
                        outside_perm=float(under), inside_perm=float(over),
                        r=(0.0, 0.0, sign * (height + 1.0) * UM), ref_point_inside=True)
    every = [shape for shapes in conductors.values() for shape in shapes]
    every += [shape for *_, shapes in interfaces for shape in shapes]
    depth = partitioning_depth(every, top)
    problem.partitioning_depth = depth
    matrix = np.array(problem.solve(), dtype=float)
    return {"matrix": matrix.tolist(), "depth": depth, "below": below,
            "conductor_panels": sum(len(shapes) for shapes in conductors.values()),
            "interface_panels": sum(len(shapes) for *_, shapes in interfaces),
            "interfaces": [(height, under, over) for height, under, over, _ in interfaces]}


def _child(connection, function, arguments):
    try:
        connection.send(("done", function(*arguments)))
    except Exception as error:  # handed to the parent, which raises it
        connection.send(("failed", f"{type(error).__name__}: {error}"))
    connection.close()


def isolated(calls, jobs=1, labels=None):
    """Results of every (function, arguments) in calls, each in a forked process of its
    own, at most jobs at a time, in the order of calls. A failure names its call by
    its label.

    fastcap2 keeps state between solves in static memory and can leave the heap
    damaged, so every solve runs in its own process, and a process that does not
    end cleanly voids its answer. This process never loads fastcap2 itself."""
    import multiprocessing
    from multiprocessing.connection import wait

    if isinstance(jobs, bool) or not isinstance(jobs, numbers.Integral) or jobs < 1:
        raise CapacitanceError(f"jobs must be a positive integer, got {jobs!r}")
    context = multiprocessing.get_context("fork")
    calls = list(calls)
    results = [None] * len(calls)
    waiting = list(range(len(calls)))
    running = {}
    failure = None
    while (waiting or running) and failure is None:
        while waiting and len(running) < jobs:
            index = waiting.pop(0)
            receiving, sending = context.Pipe(duplex=False)
            function, arguments = calls[index]
            process = context.Process(target=_child, args=(sending, function, arguments))
            process.start()
            sending.close()
            running[receiving] = (index, process)
        for receiving in wait(list(running)):
            index, process = running.pop(receiving)
            try:
                answer = receiving.recv()
            except EOFError:
                answer = None
            receiving.close()
            process.join()
            if process.exitcode != 0:
                failure = f"the solver process ended with exit code {process.exitcode}"
            elif answer is None:
                failure = "the solver process ended without an answer"
            elif answer[0] != "done":
                failure = f"the solver failed: {answer[1]}"
            else:
                results[index] = answer[1]
            if failure and labels:
                failure = f"{labels[index]}: {failure}"
    for index, process in running.values():
        process.kill()
        process.join()
    if failure:
        raise CapacitanceError(failure)
    return results


def solve(segment_list, stack, mesh=None, oxide_everywhere=False):
    """Capacitance of a path of segments to a ground plane at the substrate, F.

    Every dielectric from the substrate to the top of the highest metal is merged
    into one of their series permittivity. The layers above it (the passivation and
    air of the kit's stack) are dielectric interfaces. With oxide_everywhere the
    merged dielectric fills all space. The ground plane is solved by images: the
    metal and every interface are mirrored at z = 0 and the image is the second
    conductor."""
    return solve_many([(segment_list, stack, mesh, oxide_everywhere)])[0]


def solve_many(cases, jobs=1, labels=None):
    """Results of solve for every (segments, stack, mesh, oxide_everywhere) in cases.
    A failure names the case by its label."""
    calls = []
    for segment_list, stack, mesh, oxide_everywhere in cases:
        mesh = mesh if mesh is not None else Mesh()
        if not isinstance(mesh, Mesh):
            raise CapacitanceError(f"mesh must be a Mesh, got {mesh!r}")
        segment_list = list(segment_list)
        spiral_solids(segment_list, stack, mesh)  # a bad layer or path stops here
        calls.append((_solve_here, (segment_list, stack, mesh, bool(oxide_everywhere))))
    labels = labels or [f"case {index + 1}" for index in range(len(calls))]
    results = []
    for label, answer in zip(labels, isolated(calls, jobs, labels)):
        try:
            results.append(result_of(answer))
        except CapacitanceError as error:
            raise CapacitanceError(f"{label}: {error}") from None
    return results


def result_of(answer):
    """Result of a solver's answer, with the checks that a 2 x 2 matrix of a metal and
    its image must pass."""
    matrix = np.array(answer["matrix"], dtype=float)
    if matrix.shape != (2, 2) or not np.all(np.isfinite(matrix)):
        raise CapacitanceError(f"FastCap2 gave no finite 2 x 2 matrix: {answer['matrix']!r}")
    own = (matrix[0, 0] + matrix[1, 1]) / 2
    mutual = (matrix[0, 1] + matrix[1, 0]) / 2
    capacitance = own - mutual
    if not own > 0 or not capacitance > 0 or not mutual < 0:
        raise CapacitanceError(f"FastCap2 gave a matrix that is not a capacitance: "
                               f"{matrix.tolist()}")
    asymmetry = max(abs(matrix[0, 0] - matrix[1, 1]), abs(matrix[0, 1] - matrix[1, 0])) / own
    if asymmetry > ASYMMETRY_LIMIT:
        raise CapacitanceError(f"the metal and its image differ by {asymmetry:.2e} of their own "
                               f"terms, above {ASYMMETRY_LIMIT:g}: the solve has not settled")
    return Result(float(capacitance), int(answer["conductor_panels"]),
                  int(answer["interface_panels"]), int(answer["depth"]), float(asymmetry),
                  float(answer["below"]),
                  tuple(tuple(float(value) for value in interface)
                        for interface in answer["interfaces"]))


# CLOSED FORMS

def microstrip_per_length(width_um, height_um, thickness_um, permittivity):
    """Capacitance per length (F/m) of a strip over a ground plane in one dielectric,
    by Hammerstad and Jensen, with their correction of the width for the thickness."""
    for name, value in (("width_um", width_um), ("height_um", height_um),
                        ("permittivity", permittivity)):
        if not value > 0:
            raise CapacitanceError(f"{name} must be greater than 0, got {value!r}")
    if not thickness_um >= 0:
        raise CapacitanceError(f"thickness_um must not be negative, got {thickness_um!r}")
    u = width_um / height_um
    t = thickness_um / height_um
    if t > 0:
        u += t / math.pi * math.log(1 + 4 * math.e / (t / math.tanh(math.sqrt(6.517 * u)) ** 2))
    f = 6 + (2 * math.pi - 6) * math.exp(-(30.666 / u) ** 0.7528)
    impedance = ETA_0 / (2 * math.pi) * math.log(f / u + math.sqrt(1 + (2 / u) ** 2))
    return permittivity / (SPEED_OF_LIGHT * impedance)


def plate_capacitance(side_um, height_um, permittivity):
    """Capacitance (F) of a thin square plate over a ground plane: the parallel-plate
    term and, along the perimeter, the edge term of Palmer's two-dimensional strip,
    (1 / pi) (1 + ln(pi a / h)) per edge."""
    if not side_um > 0 or not height_um > 0 or not permittivity > 0:
        raise CapacitanceError("side_um, height_um and permittivity must be greater than 0")
    edge = (1 + math.log(math.pi * side_um / height_um)) / math.pi
    return EPSILON_0 * permittivity * (side_um ** 2 / height_um + 4 * side_um * edge) * UM


def turns_estimate(spiral, stack, layer="TopMetal2"):
    """Hand estimate of the turns alone (F): one strip as wide as all turns with their
    gaps, along the mean turn, by the microstrip closed form in the merged oxide."""
    level = stack.conductor(layer)
    band = spiral.turns * spiral.width_um + (spiral.turns - 1) * spiral.space_um
    mean_diameter = spiral.inner_um + band
    length_um = 8 * mean_diameter * math.tan(math.pi / 8)
    permittivity = stack.permittivity_between(0.0, level.top_um)
    per_length = microstrip_per_length(band, level.bottom_um, level.thickness_um, permittivity)
    return per_length * length_um * UM
