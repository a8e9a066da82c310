import math
import os

import numpy as np
import pytest

from hootir import capacitance, inductor, stack
from hootir.capacitance import CapacitanceError, Mesh
from hootir.inductor import Segment, Spiral

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT = stack.read_itf(stack.kit_itf())
TOPMETAL2 = KIT.conductor("TopMetal2")
OXIDE = KIT.permittivity_between(0.0, TOPMETAL2.top_um)
LF = Spiral(10.0, 2.1, 167.5, 3)


def strip(length_um, width_um=10.0, layer="TopMetal2", start=(0.0, 0.0)):
    x, y = start
    return [Segment((x, y, 0.0), (x + length_um, y, 0.0), width_um, 3.0, layer)]


# CLOSED FORMS AGAINST FASTCAP2

def test_strip_against_microstrip_in_one_dielectric():
    # The closed form is per length, so the ends add about 2 % to an 800 um strip
    solved = capacitance.solve(strip(800.0), KIT, Mesh(along=96, across=8, through=3, plane=16),
                               oxide_everywhere=True)
    hand = capacitance.microstrip_per_length(10.0, TOPMETAL2.bottom_um, 3.0, OXIDE) * 800e-6
    print(f"strip: {solved.capacitance_f * 1e15:.3f} fF solved, {hand * 1e15:.3f} fF by "
          f"Hammerstad and Jensen")
    assert solved.capacitance_f == pytest.approx(hand, rel=0.05)


def test_plate_against_parallel_plate_with_edge_term():
    plate = stack.read_itf(CASES / "plate.itf")
    level = plate.conductor("Plate")
    solved = capacitance.solve([Segment((0.0, 0.0, 0.0), (300.0, 0.0, 0.0), 300.0, 0.05, "Plate")],
                               plate, Mesh(along=48, across=48, through=1, plane=16),
                               oxide_everywhere=True)
    hand = capacitance.plate_capacitance(300.0, level.bottom_um, 4.1)
    print(f"plate: {solved.capacitance_f * 1e15:.2f} fF solved, {hand * 1e15:.2f} fF by the parallel-plate form")
    assert solved.capacitance_f == pytest.approx(hand, rel=0.05)


def test_microstrip_closed_form_against_a_hand_value():
    # w/h = 1 in air at zero thickness: Z0 = 60 ln(6 + sqrt 5) = 126.4 ohm, and
    # C' = 1 / (c Z0) = 26.38 pF/m
    assert capacitance.microstrip_per_length(10.0, 10.0, 0.0, 1.0) == pytest.approx(26.38e-12,
                                                                                     rel=2e-3)
    # One dielectric scales it by its permittivity
    assert capacitance.microstrip_per_length(10.0, 10.0, 0.0, 4.1) == pytest.approx(
        4.1 * capacitance.microstrip_per_length(10.0, 10.0, 0.0, 1.0), rel=1e-12)


def test_plate_closed_form_against_a_hand_value():
    # 100 um square, 10 um up, permittivity 4.1: 36.30 fF of area and 20.55 fF of edges
    assert capacitance.plate_capacitance(100.0, 10.0, 4.1) == pytest.approx(56.86e-15, rel=1e-3)


@pytest.mark.parametrize("call", [
    lambda: capacitance.microstrip_per_length(0.0, 10.0, 0.0, 1.0),
    lambda: capacitance.microstrip_per_length(10.0, 10.0, -1.0, 1.0),
    lambda: capacitance.plate_capacitance(100.0, 0.0, 4.1),
])
def test_closed_forms_refuse_bad_dimensions(call):
    with pytest.raises(CapacitanceError):
        call()


# MESH

@pytest.mark.parametrize("counts", [{"along": 0}, {"across": -1}, {"through": 1.5},
                                    {"plane": True}])
def test_mesh_count_must_be_a_positive_integer(counts):
    with pytest.raises(CapacitanceError, match=f"mesh count {next(iter(counts))}"):
        Mesh(**counts)


def test_layer_the_stack_does_not_hold():
    with pytest.raises(CapacitanceError, match="holds no conductor 'nokit_metal'"):
        capacitance.solve(strip(50.0, layer="nokit_metal"), KIT)


def test_joined_segments_mesh_as_one_bar():
    # Two pieces end to end on one layer leave no panel at their joint
    solids = capacitance.spiral_solids(strip(30.0) + strip(20.0, start=(30.0, 0.0)), KIT,
                                       Mesh(along=5, across=3, through=2))
    panels, _ = capacitance.conductor_panels(solids)
    area = sum(abs(np.linalg.norm(np.cross(quad[2] - quad[0], quad[3] - quad[1]))) / 2
               for quad in panels)
    thickness = TOPMETAL2.thickness_um
    assert area == pytest.approx(2 * (50 * 10 + 50 * thickness + 10 * thickness), rel=1e-9)


def test_via_column_stands_at_a_change_of_layer():
    path = [Segment((0.0, 0.0, 0.0), (40.0, 0.0, 0.0), 10.0, 2.0, "TopMetal1"),
            Segment((40.0, 0.0, 0.0), (80.0, 0.0, 0.0), 10.0, 3.0, "TopMetal2")]
    solids = capacitance.spiral_solids(path, KIT, Mesh(along=4, across=2, through=2))
    lower = KIT.conductor("TopMetal1")
    # The lower bar, the upper bar, the via and the pad over the landing
    assert len(solids) == 4
    via, pad = solids[2], solids[3]
    assert (via.bottom_um, via.top_um) == (lower.top_um, TOPMETAL2.bottom_um)
    assert (pad.bottom_um, pad.top_um) == (TOPMETAL2.bottom_um, TOPMETAL2.top_um)
    assert sorted(x for x, _ in via.corners) == pytest.approx([30.0, 30.0, 40.0, 40.0])


def test_hole_plane_and_metal_tops_tile_the_interface():
    mesh = Mesh()
    solids = capacitance.spiral_solids(inductor.segments(LF), KIT, mesh)
    height = TOPMETAL2.top_um
    finest = LF.width_um / mesh.across
    holes = capacitance.interface_cells(solids, height, finest, mesh, holes=True)
    whole = capacitance.interface_cells(solids, height, finest, mesh, holes=False)
    metal = sum(abs(capacitance._area(np.array(solid.corners))) for solid in solids
                if solid.top_um == height)
    cells = sum(abs(capacitance._area(cell)) for cell in holes)
    region = sum(abs(capacitance._area(cell)) for cell in whole)
    assert metal > 0
    assert cells + metal == pytest.approx(region, rel=1e-9)


def test_cell_beside_a_footprint_stays_whole():
    cell = np.array([(0.0, 0.0), (1.0, 0.0), (1.0, 1.0), (0.0, 1.0)])
    # The footprint's left edge, extended, crosses the cell, but the two do not meet
    footprint = np.array([(0.5, 10.0), (2.0, 10.0), (2.0, 12.0), (0.5, 12.0)])
    pieces = capacitance._subtract(cell, footprint)
    assert len(pieces) == 1 and pieces[0] is cell


def test_cutting_leaves_no_sliver():
    cell = np.array([(0.0, 0.0), (1.0, 0.0), (1.0, 1.0), (0.0, 1.0)])
    # A footprint that reaches 1e-9 um short of the cell's left side
    footprint = np.array([(1e-9, -1.0), (2.0, -1.0), (2.0, 2.0), (1e-9, 2.0)])
    assert capacitance._subtract(cell, footprint) == []
    # and one that leaves half of it
    halves = capacitance._subtract(cell, np.array([(0.5, -1.0), (2.0, -1.0), (2.0, 2.0),
                                                   (0.5, 2.0)]))
    assert len(halves) == 1 and abs(capacitance._area(halves[0])) == pytest.approx(0.5)


@pytest.mark.parametrize("inner_um", [150.115, 187.6, 300.0])
def test_cells_at_the_metal_have_the_finest_size_at_every_opening(inner_um):
    mesh = Mesh()
    spiral = Spiral(10.0, 2.1, inner_um, 3)
    solids = capacitance.spiral_solids(inductor.segments(spiral), KIT, mesh)
    finest = spiral.width_um / mesh.across
    cells = capacitance.interface_cells(solids, TOPMETAL2.top_um + 0.4, finest, mesh, holes=False)
    sizes = sorted({round(math.sqrt(abs(capacitance._area(cell))), 9) for cell in cells})
    assert sizes[0] == pytest.approx(finest)
    assert all(round(size / finest) == size / finest for size in sizes)


@pytest.mark.parametrize("order", [1, -1])
def test_least_distance_to_footprints_in_both_orders(order):
    near = np.array([[(0.0, 0.0), (1.0, 0.0), (1.0, 1.0), (0.0, 1.0)]])
    far = near + 10.0
    footprints = np.concatenate([near, far][::order])
    assert capacitance._distance_to_footprints(np.array([[3.0, 0.5]]), footprints)[0] == \
        pytest.approx(2.0)
    assert capacitance._distance_to_footprints(np.array([[0.5, 0.5]]), footprints)[0] == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_depth_follows_the_largest_panel_in_both_orders(order):
    small = np.array([(0.0, 0.0, 1.0), (1.0, 0.0, 1.0), (1.0, 1.0, 1.0), (0.0, 1.0, 1.0)])
    large = np.array([(0.0, 0.0, 1.0), (8.0, 0.0, 1.0), (8.0, 8.0, 1.0), (0.0, 8.0, 1.0)]) + \
        np.array([56.0, 56.0, 0.0])
    shapes = [small, large][::order]
    # Cubes of a 64 um box at least half the 11.3 um diagonal: 64 / 2^3 = 8 um
    assert capacitance.partitioning_depth(shapes, 1.0) == 3


# SOLVER ANSWERS

def answer(matrix):
    return {"matrix": matrix, "depth": 5, "below": OXIDE, "conductor_panels": 10,
            "interface_panels": 0, "interfaces": []}


def test_answer_of_a_metal_and_its_image():
    result = capacitance.result_of(answer([[3e-15, -1e-15], [-1e-15, 3e-15]]))
    assert result.capacitance_f == pytest.approx(4e-15)


@pytest.mark.parametrize("share, fails", [(0.99, False), (1.01, True)])
def test_asymmetry_just_inside_and_past_its_limit(share, fails):
    own = 3e-15
    skew = own * capacitance.ASYMMETRY_LIMIT * share
    matrix = [[own + skew / 2, -1e-15], [-1e-15, own - skew / 2]]
    if fails:
        with pytest.raises(CapacitanceError, match="has not settled"):
            capacitance.result_of(answer(matrix))
    else:
        capacitance.result_of(answer(matrix))


@pytest.mark.parametrize("matrix", [
    [[3e-15, -1e-15], [-1e-15, float("nan")]],
    [[3e-15, 1e-15], [1e-15, 3e-15]],
    [[-3e-15, -1e-15], [-1e-15, -3e-15]],
    [[3e-15]],
])
def test_answer_that_is_no_capacitance_fails(matrix):
    with pytest.raises(CapacitanceError):
        capacitance.result_of(answer(matrix))


def _exit_badly():
    os._exit(3)


def _raise():
    raise RuntimeError("no convergence")


def _double(value):
    return 2 * value


def test_isolated_calls_keep_their_order():
    assert capacitance.isolated([(_double, (value,)) for value in (1, 2, 3)], jobs=2) == [2, 4, 6]


@pytest.mark.parametrize("function, message", [(_exit_badly, "exit code 3"),
                                               (_raise, "RuntimeError: no convergence")])
def test_solver_process_that_fails_voids_the_answer(function, message):
    with pytest.raises(CapacitanceError, match=message):
        capacitance.isolated([(_double, (1,)), (function, ())])


# HAND ESTIMATE OF THE TURNS

def test_turns_estimate_against_a_hand_value():
    # 3 turns of 10 um at 2.1 um make a band of 34.2 um, along the mean turn of d + band
    band = 34.2
    length = 8 * (167.5 + band) * math.tan(math.pi / 8)
    hand = capacitance.microstrip_per_length(band, TOPMETAL2.bottom_um, 3.0, OXIDE) * length * 1e-6
    assert capacitance.turns_estimate(LF, KIT) == pytest.approx(hand, rel=1e-12)
    assert length == pytest.approx(668.3, abs=0.1)
